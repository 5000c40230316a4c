`timescale 1ps/1ps
// Test wrapper of the co-simulation top: separate pins for cocotb, packed into cin as the lane bench packs them.
module tb_cdr_cosim (
  input  wire        clk2g,
  input  wire        rst,
  input  wire [7:0]  d,
  input  wire [7:0]  e,
  input  wire [5:0]  init_code,
  input  wire [15:0] init_int,
  input  wire [7:0]  init_dlev,
  output wire        pi_sel_i,
  output wire        pi_sel_q,
  output wire [15:0] pi_th,
  output wire [5:0]  pi_code,
  output wire [7:0]  dlev
);
  wire [31:0] cout;
  cdr_cosim dut (.cin({init_dlev, init_int, init_code, e, d, rst, clk2g}), .cout(cout));
  assign {dlev, pi_code, pi_th, pi_sel_q, pi_sel_i} = cout;
endmodule
