// Host and checker of the whole-macro pattern bench, run in d_cosim.
`timescale 1ns/10ps

module pattern_host (
  input  logic        clk,
  input  logic [15:0] sense_data,
  output logic [17:0] write_row,
  output logic [17:0] read_row,
  output logic [15:0] wbl_data,
  output logic        read_go
);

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
    .refresh_track(1'b0),
    .refresh_interval(16'd64),
    .sense_data,
    .read_data,
    .busy,
    .write_row,
    .read_row,
    .read_go,
    .wbl_data
  );

  logic [15:0] expected [16];
  int          errors = 0;
  int          reads = 0;
  bit          read_pending = 1'b0;
  logic [3:0]  read_pending_row;
  logic [15:0] read_expected;

  function automatic logic [15:0] board(input int row);
    board = row % 2 == 0 ? 16'haaaa : 16'h5555;
  endfunction

  // Sets the host pins for the coming cycle 1 ns after a rising edge, then
  // checks the read of the cycle before, whose word is valid from this edge.
  task automatic access(input bit write, input int write_to, input logic [15:0] word,
                        input bit read, input int read_from);
    bit          this_read;
    logic [3:0]  this_row;
    logic [15:0] this_expected;

    this_read = read;
    this_row = read_from;
    this_expected = write && write_to == read_from ? word : expected[read_from];
    if (write)
      expected[write_to] = word;
    write_enable = write;
    write_address = write_to;
    write_data = word;
    read_enable = read;
    read_address = read_from;

    @(posedge clk);
    #1;
    if (read_pending) begin
      reads++;
      if (read_data !== read_expected) begin
        errors++;
        $display("mismatch: row %0d read %h, expected %h, at %0.1f ns",
                 read_pending_row, read_data, read_expected, $realtime);
      end
    end
    read_pending = this_read;
    read_pending_row = this_row;
    read_expected = this_expected;
  endtask

  task automatic write_only(input int row, input logic [15:0] word);
    access(1, row, word, 0, 0);
  endtask

  task automatic read_only(input int row);
    access(0, 0, 0, 1, row);
  endtask

  // An idle cycle lets the walker read a row and write back the one before.
  task automatic pause();
    access(0, 0, 0, 0, 0);
  endtask

  initial begin
    for (int row = 0; row < 16; row++)
      expected[row] = 'x;

    repeat (2) @(posedge clk);
    #1;
    reset_n = 1'b1;

    // checkerboard, odd rows first
    for (int row = 1; row < 16; row += 2) begin
      write_only(row, board(row));
      if (row == 7)
        pause();
    end

    // Even rows go in while each odd row is read, right after a write of the
    // opposite word and beside another.
    write_only(0, board(0));
    for (int row = 2; row < 16; row += 2) begin
      access(1, row, board(row), 1, row - 1);
      if (row % 6 == 4)
        pause();
    end
    read_only(15);

    // even rows read back beside inverse writes of their neighbours
    read_only(0);
    for (int row = 2; row < 16; row += 2) begin
      access(1, row - 2, ~board(row - 2), 1, row);
      if (row % 6 == 4)
        pause();
    end
    write_only(14, ~board(14));
    pause();

    // odd rows inverted while the even inverse is read
    for (int row = 0; row < 16; row += 2) begin
      access(1, row + 1, ~board(row + 1), 1, row);
      if (row % 6 == 4)
        pause();
    end

    // odd inverse read back
    for (int row = 1; row < 16; row += 2)
      read_only(row);

    // a read and a write of one row in one cycle, then the row on its own
    access(1, 6, board(6), 1, 6);
    read_only(6);
    pause();
    pause();

    $display("errors = %0d", errors);
    $display("reads = %0d", reads);
  end

endmodule
