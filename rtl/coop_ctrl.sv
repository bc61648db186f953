// Refresh controller and port arbiter of the Coop eDRAM macro.
//
// Every select that reaches the array (a write row, a read row or read_go) comes
// from its own kit clock gate, so a selected line is high for exactly the high
// half of the cycle. The refresh walker reads a row on the read port, captures
// the sense latches at the next rising edge and writes the word back on the write
// port, yielding to the host on either port and queueing its requests meanwhile.
// Its own requests leave falling-edge registers, so no gate enable moves near a
// rising edge, even in a zero-delay simulation.
//
// With refresh_track and refresh_enable high the walker stops and the controller
// checks the monitor rows (16 holds ones, 17 zeros) every check period instead,
// or every StandbyMultiple periods with no WBL low since the last check, when only
// row 17 can decay. A wrong bit trips a rewrite of both monitor rows and then a
// sweep of the 16 rows through the walker's read and write back path.

module coop_ctrl #(
  parameter int StandbyMultiple = 16
) (
  input  logic        clk,
  input  logic        reset_n,
  input  logic        write_enable,
  input  logic [3:0]  write_address,
  input  logic [15:0] write_data,
  input  logic        read_enable,
  input  logic [3:0]  read_address,
  input  logic        refresh_enable,
  input  logic        refresh_track,
  input  logic [15:0] refresh_interval,
  input  logic [15:0] sense_data,
  output logic [15:0] read_data,
  output logic        busy,
  output logic [17:0] write_row,
  output logic [17:0] read_row,
  output logic        read_go,
  output logic [15:0] wbl_data
);

  localparam logic [16:0] ShortestInterval = 17'd32;
  localparam logic [16:0] RowsPerCycle = 17'd16;
  localparam logic [3:0]  LastPeriod = 4'(StandbyMultiple - 1);

  // Rows 16 and 17 are the monitor rows, told apart by the lowest bit.
  localparam logic [4:0]  MonitorRows = 5'b10000;

  if (StandbyMultiple < 1 || StandbyMultiple > 16)
    $error("StandbyMultiple must be 1 to 16");

  // walker state, rising edge
  logic [16:0] phase;
  logic [4:0]  owed;
  logic [3:0]  pointer;
  logic [4:0]  refresh_row;
  logic        sensing;
  logic        waiting;
  logic [15:0] held_word;

  // requests for the next cycle, falling edge
  logic       fetch_request;
  logic [4:0] fetch_row;
  logic       restore_request;
  logic [4:0] restore_row;

  // tracking state, rising edge
  logic       tracking;
  logic       tracking_before;
  logic       checking;
  logic       tripped;
  logic [1:0] rewrite_owed;
  logic [1:0] check_owed;
  logic [3:0] sweep_row;
  logic [3:0] periods;
  logic       low_seen;
  logic       wrong_word;
  logic       low_now;
  logic       check_due;
  logic       trip;
  logic       tripped_next;
  logic [1:0] checked;
  logic [1:0] rewritten;

  // host read pipeline
  logic host_reading;
  logic bypass;

  // arbitration
  logic        restore_go;
  logic        fetch_go;
  logic        fetch_overwritten;
  logic [17:0] write_select;
  logic [17:0] read_select;
  logic        go_select;

  always_comb begin
    tracking = refresh_enable && refresh_track;
    restore_go = restore_request && !write_enable;
    fetch_go = fetch_request && !read_enable && !(restore_request && write_enable);
    fetch_overwritten = write_enable && {1'b0, write_address} == fetch_row;

    for (int row = 0; row < 18; row++) begin
      write_select[row] = reset_n && ((write_enable && write_address == row)
                                      || (restore_go && restore_row == row));
      read_select[row] = reset_n && ((read_enable && read_address == row)
                                     || (fetch_go && fetch_row == row));
    end
    go_select = reset_n && (read_enable || fetch_go);
  end

  // clock gates
  for (genvar row = 0; row < 18; row++) begin : gates
    sky130_fd_sc_hd__dlclkp_1 write_gate (.CLK(clk), .GATE(write_select[row]), .GCLK(write_row[row]));
    sky130_fd_sc_hd__dlclkp_1 read_gate (.CLK(clk), .GATE(read_select[row]), .GCLK(read_row[row]));
  end

  sky130_fd_sc_hd__dlclkp_1 go_gate (.CLK(clk), .GATE(go_select), .GCLK(read_go));

  // refresh walker
  logic [16:0] effective_interval;
  logic [16:0] next_phase;
  logic        due;

  // In tracking mode the phase counts cycles of the check period.
  always_comb begin
    effective_interval = refresh_interval < ShortestInterval ? ShortestInterval
                                                             : {1'b0, refresh_interval};
    next_phase = phase + (tracking ? 17'd1 : RowsPerCycle);
    due = next_phase >= effective_interval;
  end

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      phase <= '0;
      owed <= '0;
      pointer <= '0;
    end else begin
      if (!refresh_enable || tracking != tracking_before) begin
        phase <= '0;
        owed <= '0;
      end else if (tracking) begin
        // Held from the cycle after a trip to the one after the sweep's last
        // read, and not by tripped_next, which waits on the host's pins.
        phase <= tripped ? '0 : due ? next_phase - effective_interval : next_phase;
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

  // monitor checks
  assign wrong_word = refresh_row[0] ? sense_data != '0 : sense_data != '1;
  assign low_now = low_seen || wbl_data != '1;
  assign check_due = tracking && due && (low_now || periods == LastPeriod);
  assign trip = tracking && (!tracking_before || (checking && wrong_word && !tripped));
  assign tripped_next = tracking && (trip || (tripped && !(fetch_go && fetch_row == 5'd15)));
  assign checked = fetch_go && fetch_row[4] ? (fetch_row[0] ? 2'b10 : 2'b01) : 2'b00;
  assign rewritten = restore_go && restore_row[4] ? (restore_row[0] ? 2'b10 : 2'b01) : 2'b00;

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      tracking_before <= 1'b0;
      checking <= 1'b0;
      tripped <= 1'b0;
      rewrite_owed <= '0;
      check_owed <= '0;
      sweep_row <= '0;
      periods <= '0;
      low_seen <= 1'b0;
    end else begin
      tracking_before <= tracking;
      checking <= fetch_go && fetch_row[4];
      tripped <= tripped_next;

      if (!tracking)
        rewrite_owed <= '0;
      else if (trip)
        rewrite_owed <= 2'b11;
      else
        rewrite_owed <= rewrite_owed & ~rewritten;

      // A sweep runs from row 0, whatever the walker's pointer.
      if (trip)
        sweep_row <= '0;
      else if (fetch_go && tripped && !fetch_row[4])
        sweep_row <= sweep_row + 1'b1;

      if (!tracking || trip)
        check_owed <= '0;
      else
        check_owed <= (check_owed & ~checked) | (check_due ? {1'b1, low_now} : 2'b00);

      if (!tracking || tripped)
        periods <= '0;
      else if (due)
        periods <= check_due ? '0 : periods + 1'b1;

      low_seen <= tracking && (check_due ? 1'b0 : low_now);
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
      sensing <= fetch_go && !fetch_row[4] && !fetch_overwritten;
      waiting <= restore_request && !restore_row[4] && write_enable
                 && write_address != restore_row[3:0];
      if (sensing)
        held_word <= sense_data;
      // The same as fetch_go || restore_request || tripped_next, because the
      // sweep's last read is a fetch_go, but off the longer path through tripped_next.
      busy <= fetch_go || restore_request || (tracking && (trip || tripped));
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
      // A trip's sweep starts once both monitor rows are rewritten.
      if (tracking) begin
        fetch_request <= tripped ? rewrite_owed == '0 : check_owed != '0;
        fetch_row <= tripped ? {1'b0, sweep_row} : {MonitorRows[4:1], !check_owed[0]};
      end else begin
        fetch_request <= refresh_enable && owed != '0;
        fetch_row <= {1'b0, pointer};
      end

      if (!sensing && !waiting && tracking && rewrite_owed != '0) begin
        restore_request <= 1'b1;
        restore_row <= {MonitorRows[4:1], !rewrite_owed[0]};
      end else begin
        restore_request <= sensing || waiting;
        restore_row <= refresh_row;
      end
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
    else if (restore_request && restore_row[4])
      wbl_data <= {16{!restore_row[0]}};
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
      // The row compares stand in for write_select[read_address], whose decode
      // and 16-way mux miss the half cycle from the falling-edge registers.
      bypass <= read_enable && ((write_enable && write_address == read_address)
                                || (restore_go && restore_row == {1'b0, read_address}));
      if (host_reading)
        read_data <= bypass ? wbl_data : sense_data;
    end
  end

endmodule
