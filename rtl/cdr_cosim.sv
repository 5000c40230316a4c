`timescale 1ps/1ps
// cdr_cosim: the lane bench's co-simulation top, the logic's CDR path and dlev_adapt, one input and one output vector.
module cdr_cosim #(
  parameter bit          INIT_BY_PARAM = 1'b0,
  parameter logic [15:0] INIT_INT      = 16'd0,
  parameter logic [7:0]  INIT_DLEV     = 8'd0
) (
  input  wire [47:0] cin,
  output wire [31:0] cout
);
  wire        clk2g     = cin[0];
  wire        rst_n     = ~cin[1];
  wire [7:0]  d         = cin[9:2];
  wire [7:0]  e         = cin[17:10];
  wire [5:0]  init_code = cin[23:18];
  // Icarus under d_cosim passes only cin[31:0]: there the initial integral and dlev come by parameter.
  wire [15:0] init_int  = INIT_BY_PARAM ? INIT_INT : cin[39:24];
  wire [7:0]  init_dlev = INIT_BY_PARAM ? INIT_DLEV : cin[47:40];

  wire        clkw;
  wire [31:0] dword, eword;
  wire [16:0] dhalf, ehalf;
  wire        half_sum;
  wire        up, dn;
  wire signed [7:0] vote;
  wire signed [6:0] h1;
  wire [5:0]  pi_code, code_up, code_dn, code_hold;
  wire [15:0] cdr_int, phase;
  wire        pi_sel_i, pi_sel_q;
  wire [15:0] pi_th;
  wire [7:0]  dlev_reg, dlev_next, dlev;
  reg         loaded;

  rx_capture u_capture (.clk2g(clk2g), .rst_n(rst_n), .d(d), .e(e), .clkw(clkw), .dword(dword), .eword(eword),
                        .dhalf(dhalf), .ehalf(ehalf), .half_sum(half_sum));

  // no vote bias outside training step 3
  mm_pd u_pd (.clk2g(clk2g), .rst_n(rst_n), .dhalf(dhalf), .ehalf(ehalf), .half_sum(half_sum), .dword(dword),
              .eword(eword), .bias(4'd0), .up(up), .dn(dn), .vote(vote), .h1(h1));

  cdr_filter u_filter (.clkw(clkw), .rst_n(rst_n), .init_code(init_code), .init_int(init_int), .run(1'b1),
                       .up(up), .dn(dn), .ki(dabrel_pkg::KI_DEFAULT), .load_code(1'b0), .code_in(6'd0),
                       .load_int(1'b0), .int_in(16'd0), .pi_code(pi_code), .code_up(code_up),
                       .code_dn(code_dn), .code_hold(code_hold), .cdr_int(cdr_int), .phase(phase));

  pi_decode u_decode (.clkw(clkw), .rst_n(rst_n), .init_code(init_code), .code_up(code_up), .code_dn(code_dn),
                      .code_hold(code_hold), .up(up), .dn(dn), .pi_sel_i(pi_sel_i), .pi_sel_q(pi_sel_q),
                      .pi_th(pi_th));

  // dlev from init_dlev
  // dlev_adapt resets to 0, so init_dlev drives the output until the first word edge after reset writes it in.
  always @(posedge clkw or negedge rst_n)
    if (!rst_n) loaded <= 1'b0;
    else        loaded <= 1'b1;

  dlev_adapt u_dlev (.clkw(clkw), .rst_n(rst_n), .force0(1'b0), .run(loaded), .clear(1'b0), .wr_dlev(!loaded),
                     .wr_data(init_dlev), .dword(dword), .eword(eword), .dlev(dlev_reg), .dlev_next(dlev_next));

  assign dlev = loaded ? dlev_reg : init_dlev;

  assign cout = {dlev, pi_code, pi_th, pi_sel_q, pi_sel_i};
endmodule
