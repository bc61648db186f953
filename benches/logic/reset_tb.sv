// Reset test of coop_ctrl: every output judged in and after reset, for the RTL or the routed netlist.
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
  logic        refresh_track = 1'b0;
  logic [15:0] refresh_interval = 16'd32;
  logic [15:0] sense_data = 16'h0000;
  logic [15:0] read_data;
  logic        busy;
  logic [17:0] write_row;
  logic [17:0] read_row;
  logic        read_go;
  logic [15:0] wbl_data;

  coop_ctrl dut (.*);

  // array, with the monitor rows at their levels
  logic [15:0] cells [18];
  logic [15:0] words [18];

  function automatic logic [15:0] first_word(input int row);
    first_word = 16'h5a5a ^ (16'h1111 * row);
  endfunction

  initial begin
    for (int row = 0; row < 16; row++) begin
      cells[row] = first_word(row);
      words[row] = first_word(row);
    end
    for (int row = 16; row < 18; row++) begin
      cells[row] = row == 16 ? 16'hffff : 16'h0000;
      words[row] = cells[row];
    end
  end

  for (genvar row = 0; row < 18; row++) begin : array_rows
    always @(negedge write_row[row])
      cells[row] = wbl_data;
  end

  always @(posedge read_go) begin
    #5;
    sense_data = 'x;
    for (int row = 0; row < 18; row++)
      if (read_row === 18'b1 << row && write_row[row] === 1'b0)
        sense_data = cells[row];
  end

  // judgement
  // Each output is judged by name: unknown or floating bits, and values that
  // differ from the datasheet's.
  localparam int Outputs = 6;
  string names [Outputs] = '{"busy", "read_go", "write_row", "read_row", "wbl_data", "read_data"};
  int unknown_bits [Outputs];
  int wrong [Outputs];
  int samples = 0;
  bit sampling = 1'b0;

  function automatic int unknown_in(input logic [17:0] value);
    unknown_in = 0;
    for (int bit_index = 0; bit_index < 18; bit_index++)
      if (value[bit_index] !== 1'b0 && value[bit_index] !== 1'b1)
        unknown_in++;
  endfunction

  function automatic bit one_row_or_none(input logic [17:0] select);
    one_row_or_none = select == 0 || $countones(select) == 1;
  endfunction

  task automatic judge(input int index, input logic [17:0] value, input bit right);
    int count;
    count = unknown_in(value);
    unknown_bits[index] += count;
    if (count == 0 && !right)
      wrong[index]++;
    if ((count > 0 || !right) && wrong[index] + unknown_bits[index] < 20)
      $display("reset_tb: %s %h %s at %0.1f ns", names[index], value,
               count > 0 ? "unknown" : "wrong", $realtime);
  endtask

  // state that the sample needs
  bit          asserted_in_high_half = 1'b0;
  bit          edge_since_assert = 1'b1;
  logic [17:0] held_write_row;
  logic [17:0] held_read_row;
  logic        held_read_go;
  logic [15:0] held_wbl;

  always @(negedge reset_n) begin
    asserted_in_high_half = clk;
    edge_since_assert = 1'b0;
    held_write_row = write_row;
    held_read_row = read_row;
    held_read_go = read_go;
    held_wbl = wbl_data;
  end

  // host accesses at each rising edge, for the read word one edge later
  bit          read_at [2];
  bit          reset_at [2];
  logic [15:0] read_word_at [2];
  logic [3:0]  read_from_at [2];
  bit          write_at [2];
  logic [3:0]  write_to_at [2];

  always @(posedge clk) begin
    edge_since_assert = 1'b1;
    for (int stage = 1; stage > 0; stage--) begin
      read_at[stage] = read_at[stage - 1];
      reset_at[stage] = reset_at[stage - 1];
      read_word_at[stage] = read_word_at[stage - 1];
      read_from_at[stage] = read_from_at[stage - 1];
      write_at[stage] = write_at[stage - 1];
      write_to_at[stage] = write_to_at[stage - 1];
    end
    read_at[0] = read_enable === 1'b1;
    reset_at[0] = reset_n !== 1'b1;
    read_from_at[0] = read_address;
    write_at[0] = write_enable === 1'b1;
    write_to_at[0] = write_address;
    read_word_at[0] = write_enable && write_address == read_address ? write_data
                                                                    : words[read_address];
    if (reset_n === 1'b1 && write_enable)
      words[write_address] = write_data;
  end

  // A sample 1 ns after each edge.
  task automatic sample(input bit rising);
    bit in_reset;
    bit held;
    in_reset = reset_n !== 1'b1;
    held = in_reset && rising && asserted_in_high_half && !edge_since_assert;
    samples++;

    judge(0, busy, in_reset ? busy === 1'b0 : 1'b1);
    if (held) begin
      // Reset fell in this high half, so the open pulse and its WBL run on.
      judge(1, read_go, read_go === held_read_go);
      judge(2, write_row, write_row === held_write_row);
      judge(3, read_row, read_row === held_read_row);
      judge(4, wbl_data, wbl_data === held_wbl);
    end else if (in_reset || !rising) begin
      judge(1, read_go, read_go === 1'b0);
      judge(2, write_row, write_row === '0);
      judge(3, read_row, read_row === '0);
      if (in_reset)
        judge(4, wbl_data, edge_since_assert ? wbl_data === '1 : wbl_data === held_wbl);
      else
        judge(4, wbl_data, 1'b1);
    end else begin
      judge(1, read_go, read_go === (read_row != 0));
      judge(2, write_row, one_row_or_none(write_row)
                          && (!write_at[0] || write_row === 18'b1 << write_to_at[0]));
      judge(3, read_row, one_row_or_none(read_row)
                         && (!read_at[0] || read_row === 18'b1 << read_from_at[0]));
      judge(4, wbl_data, write_row != 0 || wbl_data === '1);
    end

    if (in_reset)
      judge(5, read_data, read_data === '0);
    else if (rising && read_at[1] && !reset_at[1] && !reset_at[0])
      judge(5, read_data, read_data === read_word_at[1]);
    else
      judge(5, read_data, 1'b1);
  endtask

  always @(posedge clk) begin
    #1;
    if (sampling)
      sample(1'b1);
  end

  always @(negedge clk) begin
    #1;
    if (sampling)
      sample(1'b0);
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
  int unknown_total;
  int wrong_total;
  int mismatched_rows;
  realtime offsets [8] = '{0.6, 3.0, 9.5, 10.5, 14.0, 19.0, 5.0, 12.0};

  initial begin
    // Power-up: reset_n comes up unknown and falls at 0.2 ns, an edge that the
    // asynchronous resets see. The WBL register has a synchronous clear only,
    // so wbl_data is unknown until the first rising edge under reset, which the
    // datasheet's reset rule covers. At 1 ns every other output must already
    // be known and at its reset value, and is judged; the unknown WBL bits are
    // counted and printed apart.
    #0.2;
    reset_n = 1'b0;
    #0.8;
    early_unknown = unknown_in(wbl_data);
    $display("reset_tb: unknown wbl_data bits before the first rising edge = %0d",
             early_unknown);
    samples++;
    judge(0, busy, busy === 1'b0);
    judge(1, read_go, read_go === 1'b0);
    judge(2, write_row, write_row === '0);
    judge(3, read_row, read_row === '0);
    judge(5, read_data, read_data === '0);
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
    refresh_enable = 1'b1;
    traffic(80);

    // tracking mode, reset in its checks, rewrites and sweeps
    refresh_track = 1'b1;
    traffic(60);
    for (int pass = 0; pass < 8; pass++) begin
      traffic(3 + 7 * pass);
      pulse_reset(offsets[pass], 1 + pass % 2);
      traffic(30);
    end
    refresh_track = 1'b0;
    traffic(30);
    refresh_track = 1'b1;
    traffic(40);
    refresh_enable = 1'b0;
    traffic(10);
    refresh_enable = 1'b1;
    traffic(80);
    @(posedge clk);
    #12;

    // words kept through the resets
    mismatched_rows = 0;
    for (int row = 0; row < 18; row++)
      if (cells[row] !== words[row]) begin
        mismatched_rows++;
        $display("reset_tb: row %0d holds %h, expected %h", row, cells[row], words[row]);
      end

    unknown_total = 0;
    wrong_total = mismatched_rows;
    for (int index = 0; index < Outputs; index++) begin
      $display("reset_tb: %s: %0d unknown bits, %0d wrong values", names[index],
               unknown_bits[index], wrong[index]);
      unknown_total += unknown_bits[index];
      wrong_total += wrong[index];
    end
    $display("reset_tb: rows that lost their word = %0d", mismatched_rows);
    $display("reset_tb: samples = %0d, unknown bits = %0d, wrong values = %0d", samples,
             unknown_total, wrong_total);
    $display("reset_tb: done");
    $finish;
  end

endmodule
