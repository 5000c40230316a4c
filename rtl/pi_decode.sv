`timescale 1ps/1ps
// pi_decode: interpolator code to the interpolator's controls, registered.
module pi_decode (
  input  wire        clkw,
  input  wire        rst_n,
  input  wire [5:0]  init_code,
  input  wire [5:0]  code_up,
  input  wire [5:0]  code_dn,
  input  wire [5:0]  code_hold,
  input  wire        up,
  input  wire        dn,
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

  // decode the three candidates, select late
  wire [17:0] ctl_up   = decode(code_up);
  wire [17:0] ctl_dn   = decode(code_dn);
  wire [17:0] ctl_hold = decode(code_hold);

  always @(posedge clkw or negedge rst_n)
    if (!rst_n)   {pi_sel_i, pi_sel_q, pi_th} <= decode(init_code);
    else if (up)  {pi_sel_i, pi_sel_q, pi_th} <= ctl_up;
    else if (dn)  {pi_sel_i, pi_sel_q, pi_th} <= ctl_dn;
    else          {pi_sel_i, pi_sel_q, pi_th} <= ctl_hold;
endmodule
