`timescale 1ps/1ps
// mm_pd: sign-sign Mueller-Muller phase detector over a word's 32 pairs (k-1, k), baud-rate.
//
// With d, e as +-1 and an error sample valid only where its bit was decided 1 (it compares with +dlev):
//   vote = sum_k [d_k = 1] e_k d_(k-1)  -  [d_(k-1) = 1] e_(k-1) d_k   (+ bias)
// The first term estimates the sign of h1, the second that of h-1. The pair k = 0 takes the previous word's last
// bit, held here in two flops. pd = sign(vote): up = 1 means sampling early (h1 > h-1), so the interpolator code
// goes up (a later edge). The vote spans -64..+64; bias (0..15, unsigned) is added during the boost search so that
// lock holds h1 below h-1 and the sign of h1 can change there (second review, case 1).
// Combinational from the registered word to up/dn; cdr_filter registers the result (one word cycle, R6).
// h1 is the first term's sum alone, sum [d_k = 1] e_k d_(k-1): the residual first post-cursor's sign (boost_search).
module mm_pd (
  input  wire              clkw,
  input  wire              rst_n,
  input  wire [31:0]       dword,
  input  wire [31:0]       eword,
  input  wire [3:0]        bias,
  output wire              up,
  output wire              dn,
  output wire signed [7:0] vote,
  output wire signed [6:0] h1        // sum of the first term alone: the sign of h1, for the boost search
);
  reg d_last, e_last;  // bit 31 of the previous word
  always @(posedge clkw or negedge rst_n)
    if (!rst_n) begin
      d_last <= 1'b0;
      e_last <= 1'b0;
    end else begin
      d_last <= dword[31];
      e_last <= eword[31];
    end

  wire [31:0] dp = {dword[30:0], d_last};   // d_(k-1)
  wire [31:0] ep = {eword[30:0], e_last};   // e_(k-1)
  // First term, e_k d_(k-1) where d_k = 1: +1 when e_k equals d_(k-1), -1 otherwise.
  wire [31:0] t1_pos = dword & ~(eword ^ dp);
  wire [31:0] t1_neg = dword &  (eword ^ dp);
  // Second term, e_(k-1) d_k where d_(k-1) = 1 (subtracted): +1 when e_(k-1) equals d_k, -1 otherwise.
  wire [31:0] t2_pos = dp & ~(ep ^ dword);
  wire [31:0] t2_neg = dp &  (ep ^ dword);

  function automatic [5:0] popcount32(input [31:0] x);
    integer i;
    begin
      popcount32 = 6'd0;
      for (i = 0; i < 32; i = i + 1) popcount32 = popcount32 + {5'd0, x[i]};
    end
  endfunction

  wire [6:0] n_plus  = {1'b0, popcount32(t1_pos)} + {1'b0, popcount32(t2_neg)};
  wire [6:0] n_minus = {1'b0, popcount32(t1_neg)} + {1'b0, popcount32(t2_pos)};
  assign vote = $signed({1'b0, n_plus}) - $signed({1'b0, n_minus}) + $signed({4'd0, bias});
  assign h1 = $signed({1'b0, popcount32(t1_pos)}) - $signed({1'b0, popcount32(t1_neg)});
  assign up = (vote > 8'sd0);
  assign dn = (vote < 8'sd0);
endmodule
