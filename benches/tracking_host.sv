// Host and checker of the whole-macro tracking bench, run in d_cosim.
`timescale 1ns/10ps

module tracking_host (
  input  logic        clk,
  input  logic [15:0] sense_data,
  output logic [17:0] write_row,
  output logic [17:0] read_row,
  output logic [15:0] wbl_data,
  output logic        read_go
);

  // The shortest check period keeps the run short.
  localparam logic [15:0] CheckPeriod = 16'd32;

  // The deck's switch holds the monitor nodes past their level from PullStart
  // to PullEnd. These two times must match pull_start and pull_end there.
  localparam realtime PullStart = 860.0;
  localparam realtime PullEnd = 880.0;

  // longest wait for any one event, in cycles
  localparam int Patience = 200;

  logic        reset_n = 1'b0;
  logic        write_enable = 1'b0;
  logic [3:0]  write_address = '0;
  logic [15:0] write_data = '0;
  logic        read_enable = 1'b0;
  logic [3:0]  read_address = '0;
  logic [15:0] read_data;
  logic        busy;

  coop_ctrl controller (
    .clk,
    .reset_n,
    .write_enable,
    .write_address,
    .write_data,
    .read_enable,
    .read_address,
    .refresh_enable(1'b1),
    .refresh_track(1'b1),
    .refresh_interval(CheckPeriod),
    .sense_data,
    .read_data,
    .busy,
    .write_row,
    .read_row,
    .read_go,
    .wbl_data
  );

  function automatic logic [15:0] board(input int row);
    board = row % 2 == 0 ? 16'haaaa : 16'h5555;
  endfunction

  // monitor rows seen on the controller's outputs, 5 ns into each high half
  int rewrites = 0;
  int full_checks = 0;
  int zero_checks = 0;
  int quiet = 0;

  always @(posedge clk) begin
    #5;
    if (write_row[17])
      rewrites++;
    if (read_row[16])
      full_checks++;
    else if (read_row[17])
      zero_checks++;
    quiet = busy ? 0 : quiet + 1;
  end

  int failures = 0;
  int errors = 0;
  int reads = 0;
  int forced_trips = 0;
  int check_trips = 0;
  int fresh_trips = 0;

  task automatic fail(input string text);
    failures++;
    $display("failure: %s at %0.1f ns", text, $realtime);
  endtask

  // Sets the host pins for the coming cycle 1 ns after a rising edge.
  task automatic access(input bit write, input int write_to, input logic [15:0] word,
                        input bit read, input int read_from);
    write_enable = write;
    write_address = write_to;
    write_data = word;
    read_enable = read;
    read_address = read_from;
    @(posedge clk);
    #1;
    write_enable = 1'b0;
    read_enable = 1'b0;
  endtask

  task automatic idle(input int cycles);
    repeat (cycles) @(posedge clk);
    #1;
  endtask

  // until the controller has had nothing in flight for four cycles
  task automatic settle(input string what);
    int waited = 0;
    while (quiet < 4 && waited < Patience) begin
      @(posedge clk);
      #6;
      waited++;
    end
    if (quiet < 4)
      fail({"no quiet after ", what});
  endtask

  // until a check after the given counts has been captured, then whether it tripped
  task automatic await_check(input int checks_before, input int rewrites_before, input string what,
                             output bit tripped);
    int waited = 0;
    while (full_checks + zero_checks == checks_before && waited < Patience) begin
      @(posedge clk);
      #6;
      waited++;
    end
    if (full_checks + zero_checks == checks_before)
      fail({"no check ", what});
    idle(8);
    tripped = rewrites != rewrites_before;
    settle(what);
  endtask

  task automatic next_check(input string what, output bit tripped);
    await_check(full_checks + zero_checks, rewrites, what, tripped);
  endtask

  bit tripped;
  int checks_before;
  bit read_pending;
  int rewrites_before;

  initial begin
    repeat (2) @(posedge clk);
    #1;
    reset_n = 1'b1;

    // the trip at reset release
    idle(2);
    settle("the trip at reset release");
    forced_trips = rewrites;
    if (forced_trips != 1)
      fail($sformatf("%0d monitor rewrites after reset release", forced_trips));

    // The checkerboard drives WBL low, so a check falls due within one period.
    // The switch pulls the monitors past their level before it.
    for (int row = 0; row < 16; row++)
      access(1, row, board(row), 0, 0);
    if (full_checks + zero_checks != 0)
      fail("a check came before the pull");
    if ($realtime > PullStart)
      fail("the host was late for the pull");
    while ($realtime < PullEnd)
      @(posedge clk);
    #1;
    $display("sweep_start_ns = %0.1f", $realtime);
    next_check("after the pull", tripped);
    check_trips = tripped;
    if (!tripped)
      fail("the check after the pull did not trip");
    $display("sweep_end_ns = %0.1f", $realtime);

    // The sweep's write backs drove WBL low, so a check on fresh monitors falls
    // due within one period, after the checkerboard is read back.
    checks_before = full_checks + zero_checks;
    rewrites_before = rewrites;
    read_pending = 1'b0;
    for (int row = 0; row <= 16; row++) begin
      if (row < 16)
        access(0, 0, 0, 1, row);
      else
        idle(1);
      if (read_pending) begin
        reads++;
        if (read_data !== board(row - 1)) begin
          errors++;
          $display("mismatch: row %0d read %h, expected %h, at %0.1f ns", row - 1, read_data, board(row - 1),
                   $realtime);
        end
      end
      read_pending = row < 16;
    end
    $display("readback_end_ns = %0.1f", $realtime);
    await_check(checks_before, rewrites_before, "on fresh monitors", tripped);
    fresh_trips = tripped;
    if (tripped)
      fail("the check on fresh monitors tripped");

    $display("errors = %0d", errors);
    $display("reads = %0d", reads);
    $display("forced_trips = %0d", forced_trips);
    $display("check_trips = %0d", check_trips);
    $display("fresh_trips = %0d", fresh_trips);
    $display("full_checks = %0d", full_checks);
    $display("zero_checks = %0d", zero_checks);
    $display("host_failures = %0d", failures);
    $display("end_ns = %0.1f", $realtime);
  end

endmodule
