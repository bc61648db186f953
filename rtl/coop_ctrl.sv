// Refresh controller and port arbiter of the Coop eDRAM macro.
//
// Every select that reaches the array (a write row, a read row or read_go) comes
// from its own kit clock gate, so a selected line is high for exactly the high
// half of the cycle. The refresh walker reads a row on the read port, captures
// the sense latches at the next rising edge and writes the word back on the write
// port, yielding to the host on either port and queueing its requests meanwhile.
// Its own requests leave falling-edge registers, so no gate enable moves near a
// rising edge, even in a zero-delay simulation.

module coop_ctrl (
  input  logic        clk,
  input  logic        reset_n,
  input  logic        write_enable,
  input  logic [3:0]  write_address,
  input  logic [15:0] write_data,
  input  logic        read_enable,
  input  logic [3:0]  read_address,
  input  logic        refresh_enable,
  input  logic [15:0] refresh_interval,
  input  logic [15:0] sense_data,
  output logic [15:0] read_data,
  output logic        busy,
  output logic [15:0] write_row,
  output logic [15:0] read_row,
  output logic        read_go,
  output logic [15:0] wbl_data
);

  localparam logic [16:0] ShortestInterval = 17'd32;
  localparam logic [16:0] RowsPerCycle = 17'd16;

  // walker state, rising edge
  logic [16:0] phase;
  logic [4:0]  owed;
  logic [3:0]  pointer;
  logic [3:0]  refresh_row;
  logic        sensing;
  logic        waiting;
  logic [15:0] held_word;

  // requests for the next cycle, falling edge
  logic       fetch_request;
  logic [3:0] fetch_row;
  logic       restore_request;
  logic [3:0] restore_row;

  // host read pipeline
  logic host_reading;
  logic bypass;

  // arbitration
  logic        restore_go;
  logic        fetch_go;
  logic        fetch_overwritten;
  logic [15:0] write_select;
  logic [15:0] read_select;
  logic        go_select;

  always_comb begin
    restore_go = restore_request && !write_enable;
    fetch_go = fetch_request && !read_enable && !(restore_request && write_enable);
    fetch_overwritten = write_enable && write_address == fetch_row;

    for (int row = 0; row < 16; row++) begin
      write_select[row] = reset_n && ((write_enable && write_address == row)
                                      || (restore_go && restore_row == row));
      read_select[row] = reset_n && ((read_enable && read_address == row)
                                     || (fetch_go && fetch_row == row));
    end
    go_select = reset_n && (read_enable || fetch_go);
  end

  // clock gates
  for (genvar row = 0; row < 16; row++) begin : gates
    sky130_fd_sc_hd__dlclkp_1 write_gate (.CLK(clk), .GATE(write_select[row]), .GCLK(write_row[row]));
    sky130_fd_sc_hd__dlclkp_1 read_gate (.CLK(clk), .GATE(read_select[row]), .GCLK(read_row[row]));
  end

  sky130_fd_sc_hd__dlclkp_1 go_gate (.CLK(clk), .GATE(go_select), .GCLK(read_go));

  // refresh walker
  logic [16:0] effective_interval;
  logic [16:0] next_phase;
  logic        due;

  always_comb begin
    effective_interval = refresh_interval < ShortestInterval ? ShortestInterval
                                                             : {1'b0, refresh_interval};
    next_phase = phase + RowsPerCycle;
    due = next_phase >= effective_interval;
  end

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      phase <= '0;
      owed <= '0;
      pointer <= '0;
    end else begin
      if (!refresh_enable) begin
        phase <= '0;
        owed <= '0;
      end else begin
        phase <= due ? next_phase - effective_interval : next_phase;
        if (due && !fetch_go && owed != '1)
          owed <= owed + 1'b1;
        else if (fetch_go && !due)
          owed <= owed - 1'b1;
      end

      if (fetch_go)
        pointer <= pointer + 1'b1;
    end
  end

  // word in flight
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      refresh_row <= '0;
      sensing <= 1'b0;
      waiting <= 1'b0;
      held_word <= '0;
      busy <= 1'b0;
    end else begin
      if (fetch_go)
        refresh_row <= fetch_row;
      sensing <= fetch_go && !fetch_overwritten;
      waiting <= restore_request && write_enable && write_address != restore_row;
      if (sensing)
        held_word <= sense_data;
      busy <= fetch_go || restore_request;
    end
  end

  // next-cycle requests
  always_ff @(negedge clk or negedge reset_n) begin
    if (!reset_n) begin
      fetch_request <= 1'b0;
      fetch_row <= '0;
      restore_request <= 1'b0;
      restore_row <= '0;
    end else begin
      fetch_request <= refresh_enable && owed != '0;
      fetch_row <= pointer;
      restore_request <= sensing || waiting;
      restore_row <= refresh_row;
    end
  end

  // write bitline data
  // A synchronous clear only, so an asynchronous reset in the high half of a
  // write leaves WBL steady until the gate has closed.
  always_ff @(posedge clk) begin
    if (!reset_n)
      wbl_data <= '1;
    else if (write_enable)
      wbl_data <= write_data;
    else if (restore_request)
      wbl_data <= sensing ? sense_data : held_word;
    else
      wbl_data <= '1;
  end

  // host read data
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      host_reading <= 1'b0;
      bypass <= 1'b0;
      read_data <= '0;
    end else begin
      host_reading <= read_enable;
      bypass <= read_enable && write_select[read_address];
      if (host_reading)
        read_data <= bypass ? wbl_data : sense_data;
    end
  end

endmodule
