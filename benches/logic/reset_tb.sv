// Reset test of coop_ctrl: counts unknown and floating output bits, for the RTL or a netlist.
`timescale 1ns/1ps

module reset_tb;

  logic clk = 1'b0;
  always #10 clk = ~clk;

  logic        reset_n;
  logic        write_enable = 1'b0;
  logic [3:0]  write_address = '0;
  logic [15:0] write_data = '0;
  logic        read_enable = 1'b0;
  logic [3:0]  read_address = '0;
  logic        refresh_enable = 1'b1;
  logic [15:0] refresh_interval = 16'd32;
  logic [15:0] sense_data = 16'h0000;
  logic [15:0] read_data;
  logic        busy;
  logic [15:0] write_row;
  logic [15:0] read_row;
  logic        read_go;
  logic [15:0] wbl_data;

  coop_ctrl dut (.*);

  // array
  logic [15:0] cells [16];

  initial
    for (int row = 0; row < 16; row++)
      cells[row] = 16'h5a5a ^ (16'h1111 * row);

  for (genvar row = 0; row < 16; row++) begin : array_rows
    always @(negedge write_row[row])
      cells[row] = wbl_data;
  end

  always @(posedge read_go) begin
    #5;
    sense_data = 'x;
    for (int row = 0; row < 16; row++)
      if (read_row === 16'b1 << row && write_row[row] === 1'b0)
        sense_data = cells[row];
  end

  // unknown output bits
  int samples = 0;
  int unknown_bits = 0;
  bit sampling = 1'b0;

  function automatic int unknown(input logic [65:0] outputs);
    unknown = 0;
    for (int bit_index = 0; bit_index < 66; bit_index++)
      if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1)
        unknown++;
  endfunction

  task automatic sample();
    int count;
    count = unknown({busy, read_go, write_row, read_row, wbl_data, read_data});
    samples++;
    if (count > 0 && unknown_bits < 200)
      $display("reset_tb: %0d unknown bits at %0.1f ns: busy %b read_go %b write_row %b %s",
               count, $realtime, busy, read_go, write_row,
               $sformatf("read_row %b wbl_data %b read_data %b", read_row, wbl_data, read_data));
    unknown_bits += count;
  endtask

  always @(posedge clk) begin
    #1;
    if (sampling)
      sample();
  end

  always @(negedge clk) begin
    #1;
    if (sampling)
      sample();
  end

  // host
  logic [15:0] lfsr = 16'hace1;

  function automatic logic [15:0] next_word(input logic [15:0] word);
    next_word = {word[14:0], word[15] ^ word[13] ^ word[12] ^ word[10]};
  endfunction

  task automatic access(input bit write, input bit read);
    lfsr = next_word(lfsr);
    write_enable = write;
    write_address = lfsr[3:0];
    write_data = next_word(lfsr);
    read_enable = read;
    read_address = lfsr[7:4];
    @(posedge clk);
    #0.5;
  endtask

  task automatic traffic(input int cycles);
    for (int step = 0; step < cycles; step++)
      access(lfsr[8] && lfsr[9], lfsr[10] && lfsr[11]);
    access(0, 0);
  endtask

  // Reset asserted at a time into the cycle, held over some rising edges and
  // released 0.5 ns after the last of them.
  task automatic pulse_reset(input realtime into_cycle, input int edges);
    #(into_cycle - 0.5);
    reset_n = 1'b0;
    write_enable = 1'b0;
    read_enable = 1'b0;
    repeat (edges) @(posedge clk);
    #0.5;
    reset_n = 1'b1;
  endtask

  int early_unknown;
  realtime offsets [8] = '{0.6, 3.0, 9.5, 10.5, 14.0, 19.0, 5.0, 12.0};

  initial begin
    // Power-up: reset_n comes up unknown and falls at 0.2 ns, an edge that
    // the asynchronous resets see. The WBL register has a synchronous clear
    // only, so it is unknown until the first rising edge under reset, and
    // counting starts there.
    #0.2;
    reset_n = 1'b0;
    #0.8;
    early_unknown = unknown({busy, read_go, write_row, read_row, wbl_data, read_data});
    $display("reset_tb: unknown bits before the first rising edge = %0d", early_unknown);
    @(posedge clk);
    sampling = 1'b1;
    #0.5;
    reset_n = 1'b1;

    for (int row = 0; row < 16; row++) begin
      write_enable = 1'b1;
      write_address = row;
      write_data = next_word(16'h1000 + row);
      @(posedge clk);
      #0.5;
    end
    access(0, 0);
    traffic(80);

    for (int pass = 0; pass < 16; pass++) begin
      if (pass % 4 == 3)
        for (int step = 0; step < 20; step++)
          access(0, 1);
      else
        traffic(10 + 3 * pass);
      pulse_reset(offsets[pass % 8], 1 + pass % 3);
      traffic(40);
    end

    refresh_enable = 1'b0;
    traffic(20);
    pulse_reset(4.0, 2);
    traffic(20);

    $display("reset_tb: samples = %0d, unknown bits = %0d", samples, unknown_bits);
    $display("reset_tb: done");
    $finish;
  end

endmodule
