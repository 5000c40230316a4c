`timescale 1ps/1ps
// Second-order bang-bang loop filter and phase accumulator.
module cdr_filter #(
  parameter int F = dabrel_pkg::CDR_INT_FRAC,
  parameter int LIM = dabrel_pkg::CDR_INT_LIM
) (
  input  wire        clkw,
  input  wire        rst_n,
  input  wire [5:0]  init_code,
  input  wire [15:0] init_int,
  input  wire        run,
  input  wire        up,
  input  wire        dn,
  input  wire [3:0]  ki,
  input  wire        load_code,
  input  wire [5:0]  code_in,
  input  wire        load_int,
  input  wire [15:0] int_in,
  output wire [5:0]  pi_code,
  output wire [5:0]  code_up,
  output wire [5:0]  code_dn,
  output wire [5:0]  code_hold,
  output wire [15:0] cdr_int,
  output wire [15:0] phase
);
  localparam int W = 6 + F;
  reg  [W-1:0]       ph;
  reg  signed [15:0] integ;

  wire [3:0]         ki_c     = (ki > F[3:0]) ? F[3:0] : ki;
  wire signed [16:0] int_step = 17'sd1 <<< (F[4:0] - {1'b0, ki_c});
  wire [W-1:0]       half     = W'(1) << (F - 1);
  wire [W-1:0]       one      = W'(1) << F;
  wire [W-1:0]       ph_load  = {code_in, half[F-1:0]};
  wire [W-1:0]       integ_w  = W'(integ);
  wire [W-1:0]       step_w   = W'(int_step);

  // integral candidates, saturated at +-LIM
  // The rail checks compare the register with LIM less the step, beside the adders, not after them.
  wire signed [16:0] sum_up  = {integ[15], integ} + int_step;
  wire signed [16:0] sum_dn  = {integ[15], integ} - int_step;
  wire signed [16:0] room    = 17'(LIM) - int_step;
  wire               sat_up  = $signed({integ[15], integ}) > room;
  wire               sat_dn  = $signed({integ[15], integ}) < -room;
  wire [15:0]        int_up  = sat_up ? 16'(LIM) : sum_up[15:0];
  wire [15:0]        int_dn  = sat_dn ? 16'(-LIM) : sum_dn[15:0];

  // The step is pd plus the new integral, clamped to one code. Where it is not clamped the integral is not
  // saturated either, so that phase is summed from the registers, beside the clamp's range checks. The range
  // checks are bit patterns: a comparator would add a carry chain after the integral's.
  wire [W-1:0] ph_fwd  = ph + one;
  wire [W-1:0] ph_back = ph - one;
  // unclamped ranges: -2 one .. -1 (up), 1 .. 2 one (dn), -one .. one (hold)
  wire up_mid   = &sum_up[16:F+1];
  wire dn_pos   = !sum_dn[16] && (sum_dn[15:0] != 16'd0);
  wire dn_mid   = dn_pos && ((sum_dn[15:F+1] == '0) || (sum_dn[15:0] == 16'd1 << (F + 1)));
  wire hold_mid = (&integ[15:F]) || (integ[15:F] == '0) || (integ == 16'd1 << F);
  wire [W-1:0] ph_up   = up_mid   ? ph + one + integ_w + step_w : sum_up[16] ? ph_back : ph_fwd;
  wire [W-1:0] ph_dn   = dn_mid   ? ph - one + integ_w - step_w : dn_pos ? ph_fwd : ph_back;
  wire [W-1:0] ph_hold = hold_mid ? ph + integ_w : integ[15] ? ph_back : ph_fwd;

  // loads and run over the update
  wire          keep_ph   = load_code || !run;
  wire          keep_int  = load_int || !run;
  wire [W-1:0]  ph_keep   = load_code ? ph_load : ph;
  wire [15:0]   int_keep  = load_int ? int_in : integ;
  wire [W+15:0] next_up   = {keep_ph ? ph_keep : ph_up,   keep_int ? int_keep : int_up};
  wire [W+15:0] next_dn   = {keep_ph ? ph_keep : ph_dn,   keep_int ? int_keep : int_dn};
  wire [W+15:0] next_hold = {keep_ph ? ph_keep : ph_hold, keep_int ? int_keep : integ};

  // late select
  wire [W+15:0] next = up ? next_up : dn ? next_dn : next_hold;

  always @(posedge clkw or negedge rst_n)
    if (!rst_n) begin
      ph    <= {init_code, half[F-1:0]};
      integ <= init_int;
    end else begin
      ph    <= next[W+15:16];
      integ <= next[15:0];
    end

  assign pi_code   = ph[W-1:F];
  assign code_up   = next_up[W+15:F+16];
  assign code_dn   = next_dn[W+15:F+16];
  assign code_hold = next_hold[W+15:F+16];
  assign cdr_int   = integ;
  assign phase     = W'(ph);
endmodule
