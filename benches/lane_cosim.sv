`timescale 1ps/1ps
// lane_cosim: the lane bench's wrapper of cdr_cosim, with ports of at most 16 bits for ngspice's Icarus bridge.
module lane_cosim #(parameter [5:0] INIT_CODE = 6'd0, parameter [15:0] INIT_INT = 16'd0,
                    parameter [7:0] INIT_DLEV = 8'd0, parameter integer RELEASE_PS = 1000) (
    input  wire        clk2g,
    input  wire [7:0]  d,
    input  wire [7:0]  e,
    output wire        pi_sel_i,
    output wire        pi_sel_q,
    output wire [15:0] pi_th,
    output wire [5:0]  pi_code,
    output wire [7:0]  dlev);

  // reset edge at 1 ps, release at RELEASE_PS
  reg rst = 1'b0;
  initial begin
    #1 rst = 1'b1;
    #(RELEASE_PS - 1) rst = 1'b0;
  end

  wire [31:0] cout;
  cdr_cosim logic_top (.cin({INIT_DLEV, INIT_INT, INIT_CODE, e, d, rst, clk2g}), .cout(cout));
  assign pi_sel_i = cout[0];
  assign pi_sel_q = cout[1];
  assign pi_th = cout[17:2];
  assign pi_code = cout[23:18];
  assign dlev = cout[31:24];

  // trajectories for the bench
  always @(pi_code) $display("dabrel_pi_code %0t %0d", $time, pi_code);
  always @(dlev) $display("dabrel_dlev %0t %0d", $time, dlev);
endmodule
