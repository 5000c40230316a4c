`timescale 1ps/1ps
// Bench wrapper of the lane bench (benches/lane.py): the logic's co-simulation top cdr_cosim (rx_capture, mm_pd,
// cdr_filter, pi_decode; rtl/cdr_cosim.sv) between ngspice's d_cosim and the transistor lane.
//
// Why a wrapper: ngspice 45's Icarus bridge (ivlng) carries a port of up to 32 bits, each port MSB first in the
// instance's node list; cdr_cosim's 40-bit input port lost bits 39:32 (bench of 2026-12-20, doc/notes.md). Here
// every port is at most 16 bits wide, and the constant inputs are parameters, set at compile time by the bench:
//   INIT_CODE, INIT_INT  the loop's initial state (pi_code, CDR_INT in rtl/cdr_filter.sv's format)
//   RELEASE_PS           the time at which rst falls (the loop is held, at its initial state, until then)
// The bench reads the interpolator code's trajectory from the lines this module prints.
module lane_cosim #(parameter [5:0] INIT_CODE = 6'd0, parameter [15:0] INIT_INT = 16'd0,
                    parameter integer RELEASE_PS = 1000) (
    input  wire        clk2g,
    input  wire [7:0]  d,
    input  wire [7:0]  e,
    output wire        pi_sel_i,
    output wire        pi_sel_q,
    output wire [15:0] pi_th,
    output wire [5:0]  pi_code);

  // rst rises at 1 ps (the logic's reset is asynchronous: it takes an edge) and falls at RELEASE_PS
  reg rst = 1'b0;
  initial begin
    #1 rst = 1'b1;
    #(RELEASE_PS - 1) rst = 1'b0;
  end

  wire [23:0] cout;
  cdr_cosim logic_top (.cin({INIT_INT, INIT_CODE, e, d, rst, clk2g}), .cout(cout));
  assign pi_sel_i = cout[0];
  assign pi_sel_q = cout[1];
  assign pi_th = cout[17:2];
  assign pi_code = cout[23:18];

  always @(pi_code) $display("dabrel_pi_code %0t %0d", $time, pi_code);
endmodule
