// Host of the retention-power bench, run in d_cosim: refresh only, no port traffic.
`timescale 1ns/10ps

module power_host (
  input  logic        clk,
  input  logic [15:0] sense_data,
  output logic [17:0] write_row,
  output logic [17:0] read_row,
  output logic [15:0] wbl_data,
  output logic        read_go
);

  logic        reset_n = 1'b0;
  logic [15:0] read_data;
  logic        busy;

  coop_ctrl controller (
    .clk,
    .reset_n,
    .write_enable(1'b0),
    .write_address(4'd0),
    .write_data(16'd0),
    .read_enable(1'b0),
    .read_address(4'd0),
    .refresh_enable(1'b1),
    .refresh_track(1'b0),
    .refresh_interval(16'd250),
    .sense_data,
    .read_data,
    .busy,
    .write_row,
    .read_row,
    .read_go,
    .wbl_data
  );

  initial begin
    repeat (2) @(posedge clk);
    #1;
    reset_n = 1'b1;
  end

endmodule
