`timescale 1ps/1ps
// cdr_filter: second-order bang-bang loop filter and phase accumulator (design review R6).
//
// Units: the phase accumulator is 6 + F bits (F = CDR_INT_FRAC = 10 fractional bits), in interpolator codes, and
// wraps mod 64 codes (one 8 GHz period, 64 x 1.95 ps). The integral cdr_int is signed 16-bit, codes per word with
// F fractional bits (1 LSB = 2^-10 code per word; range +-32 codes per word).
//
// Each word cycle with run = 1, pd = +1 (up), -1 (dn) or 0:
//   cdr_int' = sat16(cdr_int + pd * 2^(F - ki))                        integral: 2^-ki code per word per word
//   step     = clamp(pd * 2^F + cdr_int', -2^F, +2^F)                  proportional: one code, plus the integral
//   phase'   = phase + step   (mod 64 * 2^F)
//   pi_code  = phase'[F+5:F]                                           its integer part
// The clamp keeps the phase's move within one code a word cycle, so pi_code changes by at most one code (the
// capture's clock uncertainty is one step, 1.95 ps; architecture, section 3): at +-200 ppm the integral's 0.2 code
// a word rides on the proportional step, and a step of 1.2 codes is taken as 1.0.
// ki above F is taken as F (one LSB). With run = 0 both hold.
// Loads (host writes, priority over the update): load_code sets the phase to code + 1/2 (so that a small integral
// of either sign keeps the code); load_int sets cdr_int. Reset loads init_code + 1/2 and init_int (constants in
// the product; the co-simulation top drives them from the bench and holds them while rst_n is low).
//
// Timing: mm_pd is combinational on the word registered at clkw edge n; this block registers the new code at
// edge n + 1, and pi_decode registers the interpolator controls of that same code (code_next) at the same edge.
// From the capture of a word's last byte (clk2g falling) to the interpolator controls: 0.5 + 4 clk2g cycles =
// 2.25 ns = 1.125 word cycles (R6 asks at most two).
module cdr_filter #(
  parameter int F = dabrel_pkg::CDR_INT_FRAC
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
  output wire [5:0]  code_next,
  output wire [15:0] cdr_int,
  output wire [15:0] phase
);
  localparam int W = 6 + F;
  reg  [W-1:0]       ph;
  reg  signed [15:0] integ;

  wire [3:0]         ki_c     = (ki > F[3:0]) ? F[3:0] : ki;
  wire signed [16:0] int_step = 17'sd1 <<< (F[4:0] - {1'b0, ki_c});
  wire signed [16:0] int_sum  = up ? ({integ[15], integ} + int_step)
                              : dn ? ({integ[15], integ} - int_step)
                              :      {integ[15], integ};
  wire signed [15:0] int_sat  = (int_sum > 17'sd32767)  ? 16'sh7FFF
                              : (int_sum < -17'sd32768) ? 16'sh8000
                              :  int_sum[15:0];
  wire signed [17:0] one      = 18'sd1 <<< F;
  wire signed [17:0] step_raw = (up ? one : dn ? -one : 18'sd0) + {{2{int_sat[15]}}, int_sat};
  wire signed [17:0] step     = (step_raw > one) ? one : (step_raw < -one) ? -one : step_raw;
  wire [W-1:0]       ph_upd   = ph + step[W-1:0];
  wire [W-1:0]       half     = W'(1) << (F - 1);

  wire [W-1:0] ph_next  = load_code ? {code_in, half[F-1:0]} : run ? ph_upd : ph;
  wire [15:0]  int_next = load_int ? int_in : run ? int_sat : integ;

  always @(posedge clkw or negedge rst_n)
    if (!rst_n) begin
      ph    <= {init_code, half[F-1:0]};
      integ <= init_int;
    end else begin
      ph    <= ph_next;
      integ <= int_next;
    end

  assign pi_code   = ph[W-1:F];
  assign code_next = ph_next[W-1:F];
  assign cdr_int   = integ;
  assign phase     = W'(ph);
endmodule
