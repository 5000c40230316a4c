`timescale 1ps/1ps
// pi_decode: interpolator code to the interpolator's controls, registered (Dabrel block
// interfaces, "Interpolator code").
//
// code = {q[1:0], k[3:0]}; n_q cells of 16 on the Q pair, th[j] = 1 for j < n_q:
//   q = 0: sel_i 0, sel_q 0, n_q = k        (+I at k = 0)
//   q = 1: sel_i 1, sel_q 0, n_q = 16 - k   (+Q)
//   q = 2: sel_i 1, sel_q 1, n_q = k        (-I)
//   q = 3: sel_i 0, sel_q 1, n_q = 16 - k   (-Q)
// Each code later by T/64 = 1.95 ps, through the wrap 63 -> 0.
// Glitch-free: every output is a flop on one clkw edge (no decoder logic after the flops), and it decodes the code
// that cdr_filter registers at the same edge (code_next), so the controls change with pi_code. A one-code step
// toggles one th bit; at a quadrant boundary also the sign of the pair that is empty at the boundary code.
// Reset: the controls of init_code.
module pi_decode (
  input  wire        clkw,
  input  wire        rst_n,
  input  wire [5:0]  init_code,
  input  wire [5:0]  code_next,
  output reg         pi_sel_i,
  output reg         pi_sel_q,
  output reg  [15:0] pi_th
);
  function automatic [17:0] decode(input [5:0] code);   // {sel_i, sel_q, th[15:0]}
    reg [1:0] q;
    reg [4:0] n_q;
    integer   j;
    begin
      q   = code[5:4];
      n_q = q[0] ? (5'd16 - {1'b0, code[3:0]}) : {1'b0, code[3:0]};
      for (j = 0; j < 16; j = j + 1) decode[j] = (j < n_q);
      decode[17] = q[0] ^ q[1];   // sel_i: quadrants 1 and 2
      decode[16] = q[1];          // sel_q: quadrants 2 and 3
    end
  endfunction

  always @(posedge clkw or negedge rst_n)
    if (!rst_n) {pi_sel_i, pi_sel_q, pi_th} <= decode(init_code);
    else        {pi_sel_i, pi_sel_q, pi_th} <= decode(code_next);
endmodule
