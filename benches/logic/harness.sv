// Top of the controller's cocotb bench: the clock, a behavioural array and hazard monitors.
`timescale 1ns/1ps

module logic_harness;

  // 50 MHz, rising edges at 10, 30, 50 ns
  localparam realtime HalfPeriod = 10.0;
  localparam realtime SenseTime = 5.0;

  logic clk = 1'b0;
  always #(HalfPeriod) clk = ~clk;

  // Host pins, packed so that the bench sets a whole access in one write:
  // {write_enable, write_address, write_data, read_enable, read_address}.
  logic [25:0] host = '0;
  logic        reset_n = 1'b0;
  logic        refresh_enable = 1'b0;
  logic        refresh_track = 1'b0;
  logic [15:0] refresh_interval = 16'd64;

  logic        write_enable;
  logic [3:0]  write_address;
  logic [15:0] write_data;
  logic        read_enable;
  logic [3:0]  read_address;
  logic [15:0] sense_data;
  logic [15:0] read_data;
  logic        busy;
  logic [17:0] write_row;
  logic [17:0] read_row;
  logic        read_go;
  logic [15:0] wbl_data;

  assign {write_enable, write_address, write_data, read_enable, read_address} = host;

  coop_ctrl #(.StandbyMultiple(`STANDBY_MULTIPLE)) dut (.*);

  // outputs, read in one access
  logic [69:0] observed;
  assign observed = {busy, read_go, write_row, read_row, wbl_data, read_data};

  // array
  // A row is written with WBL as its gate closes. A read returns the row
  // SenseTime after read_go rises and the latches hold it until the next
  // read. A read of no row, of two rows, or of a row that is written in the
  // same cycle returns an unknown word.
  logic [15:0]  cells [18];
  logic [287:0] array_words;

  initial begin
    sense_data = 16'h0000;
    for (int row = 0; row < 16; row++)
      cells[row] = 16'h5a5a ^ (16'h1111 * row);
    cells[16] = 16'hffff;
    cells[17] = 16'h0000;
  end

  // monitor decay
  // The bench sets a column and two thresholds (0 never decays). Row 16 loses
  // that column's 1 once the column's WBL has been low in one_threshold cycles
  // since the row's last write, and row 17 gains a 1 there once zero_threshold
  // cycles have passed since its last write. Both are counted 1 ns after each
  // falling edge, after a write's gate has closed.
  int decay_column = 0;
  int one_threshold = 0;
  int zero_threshold = 0;
  int one_low_cycles = 0;
  int zero_age = 0;

  always @(negedge clk) begin
    #1;
    if (wbl_data[decay_column] === 1'b0)
      one_low_cycles++;
    zero_age++;
    if (one_threshold > 0 && one_low_cycles >= one_threshold)
      cells[16][decay_column] = 1'b0;
    if (zero_threshold > 0 && zero_age >= zero_threshold)
      cells[17][decay_column] = 1'b1;
  end

  for (genvar row = 0; row < 18; row++) begin : array_rows
    always @(negedge write_row[row]) begin
      cells[row] = wbl_data;
      if (row == 16)
        one_low_cycles = 0;
      if (row == 17)
        zero_age = 0;
    end
    assign array_words[16 * row +: 16] = cells[row];
  end

  function automatic int row_of(input logic [17:0] select);
    row_of = -1;
    for (int row = 0; row < 18; row++)
      if (select[row] === 1'b1)
        row_of = row;
  endfunction

  always @(posedge read_go) begin
    #(SenseTime);
    if ($countones(read_row) != 1 || (read_row & write_row) != 0)
      sense_data = 'x;
    else
      sense_data = cells[row_of(read_row)];
  end

  // hazard monitors, counted and read by the bench
  // An edge is told by the time alone, so the result does not depend on the
  // order in which the simulator runs processes of one time step.
  int enable_at_edge = 0;
  int wbl_under_gate = 0;
  int select_in_low_half = 0;

  function automatic bit at_rising_edge();
    longint picoseconds;
    picoseconds = longint'($realtime * 1000.0);
    at_rising_edge = picoseconds % longint'(2000.0 * HalfPeriod) == longint'(1000.0 * HalfPeriod);
  endfunction

  always @(dut.write_select or dut.read_select or dut.go_select)
    if (at_rising_edge())
      enable_at_edge++;

  always @(wbl_data)
    if (write_row != 0 && !at_rising_edge())
      wbl_under_gate++;

  // An unknown select counts as high.
  always @(negedge clk) begin
    #0.5;
    if (write_row !== '0 || read_row !== '0 || read_go !== 1'b0)
      select_in_low_half++;
  end

endmodule
