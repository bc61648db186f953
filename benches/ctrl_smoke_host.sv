// Host of the controller smoke bench, run in d_cosim against a stand-in core
// whose sense outputs follow the buffered write bitlines.
`timescale 1ns/10ps

module ctrl_smoke_host (
  input  logic        clk,
  input  logic [15:0] sense_data,
  output logic [15:0] write_row,
  output logic [15:0] read_row,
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

  // The harness has no monitor rows yet, and with tracking off the controller
  // never selects rows 16 and 17.
  logic [17:0] controller_write_row;
  logic [17:0] controller_read_row;

  assign write_row = controller_write_row[15:0];
  assign read_row = controller_read_row[15:0];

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
    .refresh_interval(16'd32),
    .sense_data,
    .read_data,
    .busy,
    .write_row(controller_write_row),
    .read_row(controller_read_row),
    .read_go,
    .wbl_data
  );

  int          mismatches = 0;
  int          reads = 0;
  int          refreshes = 0;
  bit          read_pending = 1'b0;
  logic [15:0] read_expected;

  // A read returns the word on the write bitlines in its own cycle, which is
  // the stand-in's whole behaviour.
  task automatic access(input bit write, input logic [3:0] write_to, input logic [15:0] word,
                        input bit read, input logic [3:0] read_from);
    write_enable = write;
    write_address = write_to;
    write_data = word;
    read_enable = read;
    read_address = read_from;

    @(posedge clk);
    #1;
    if (read_go && !read_enable)
      refreshes++;
    if (read_pending) begin
      reads++;
      if (read_data !== read_expected) begin
        mismatches++;
        $display("mismatch: read %h, expected %h, at %0.1f ns", read_data, read_expected, $realtime);
      end
    end
    read_pending = read;
    read_expected = wbl_data;
  endtask

  initial begin
    repeat (2) @(posedge clk);
    #1;
    reset_n = 1'b1;

    for (int row = 0; row < 8; row++)
      access(1, row, {row[3:0], ~row[3:0], row[3:0] ^ 4'h5, row[3:0] ^ 4'ha}, 1, row + 8);
    access(0, 0, 0, 1, 3);
    access(0, 0, 0, 0, 0);
    access(0, 0, 0, 1, 12);
    access(0, 0, 0, 0, 0);
    access(0, 0, 0, 0, 0);

    $display("mismatches = %0d", mismatches);
    $display("reads = %0d", reads);
    $display("refreshes = %0d", refreshes);
  end

endmodule
