`timescale 1ps/1ps
// cdr_cosim: the lane bench's co-simulation top (ngspice d_cosim on Icarus): rx_capture + mm_pd + cdr_filter +
// pi_decode, the logic's CDR path and nothing else; dlev and boost stay as the model trained them.
//
// One input and one output vector (d_cosim):
//   cin[0] clk2g; cin[1] rst (high: hold, and load the initial state); cin[9:2] d[7:0]; cin[17:10] e[7:0];
//   cin[23:18] init_code[5:0]; cin[39:24] init_int[15:0] (CDR_INT format, dabrel_pkg::CDR_INT_FRAC fractional bits)
//   cout[0] pi_sel_i; cout[1] pi_sel_q; cout[17:2] pi_th[15:0]; cout[23:18] pi_code[5:0]
// The bytes are captured on clk2g falling (rx_capture). While rst is high the word clock stops and the controls
// hold those of init_code; the loop runs from the first word after rst falls, with the integral gain at its reset
// value (CDR_CFG, dabrel_pkg::KI_DEFAULT) and no vote bias (the bias belongs to step 3 only).
//
// Two limits of ngspice 45's d_cosim met here (runs in the logic's design notes, 2026-12-20):
// - Icarus (simulation="ivlng") passes only bits 31:0 of a port: cin[39:32], init_int[15:8], arrived as 00xxzz0z.
//   Under Icarus, set the initial integral by parameter instead: iverilog -Pcdr_cosim.INIT_INT_BY_PARAM=1
//   -Pcdr_cosim.INIT_INT=<16-bit value> (init_code, cin[23:18], still comes in by the port). Verilator (vlnggen)
//   passes all 40 bits.
// - Each d_cosim vector is listed MSB first: the first node of the input list is cin[39], the first of the output
//   list cout[23] (found with Icarus; check the order under Verilator, which the trap list says reorders ports).
// - Verilator does not run an asynchronous reset that is already asserted at time 0 (no edge): start rst low and
//   raise it after the first time step, then release it.
module cdr_cosim #(
  parameter bit          INIT_INT_BY_PARAM = 1'b0,
  parameter logic [15:0] INIT_INT          = 16'd0
) (
  input  wire [39:0] cin,
  output wire [23:0] cout
);
  wire        clk2g     = cin[0];
  wire        rst_n     = ~cin[1];
  wire [7:0]  d         = cin[9:2];
  wire [7:0]  e         = cin[17:10];
  wire [5:0]  init_code = cin[23:18];
  wire [15:0] init_int  = INIT_INT_BY_PARAM ? INIT_INT : cin[39:24];

  wire        clkw;
  wire [31:0] dword, eword;
  wire        up, dn;
  wire signed [7:0] vote;
  wire signed [6:0] h1;       // the boost search's sum: not used here
  wire [5:0]  pi_code, code_next;
  wire [15:0] cdr_int, phase;
  wire        pi_sel_i, pi_sel_q;
  wire [15:0] pi_th;

  rx_capture u_capture (.clk2g(clk2g), .rst_n(rst_n), .d(d), .e(e), .clkw(clkw), .dword(dword), .eword(eword));

  mm_pd u_pd (.clkw(clkw), .rst_n(rst_n), .dword(dword), .eword(eword), .bias(4'd0),
              .up(up), .dn(dn), .vote(vote), .h1(h1));

  cdr_filter u_filter (.clkw(clkw), .rst_n(rst_n), .init_code(init_code), .init_int(init_int), .run(1'b1),
                       .up(up), .dn(dn), .ki(dabrel_pkg::KI_DEFAULT), .load_code(1'b0), .code_in(6'd0),
                       .load_int(1'b0), .int_in(16'd0), .pi_code(pi_code), .code_next(code_next),
                       .cdr_int(cdr_int), .phase(phase));

  pi_decode u_decode (.clkw(clkw), .rst_n(rst_n), .init_code(init_code), .code_next(code_next),
                      .pi_sel_i(pi_sel_i), .pi_sel_q(pi_sel_q), .pi_th(pi_th));

  assign cout = {pi_code, pi_th, pi_sel_q, pi_sel_i};
endmodule
