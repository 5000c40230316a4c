`timescale 1ps/1ps
// mm_pd: sign-sign Mueller-Muller phase detector, the word's first half summed while its second half arrives.
module mm_pd (
  input  wire              clk2g,
  input  wire              rst_n,
  input  wire [16:0]       dhalf,
  input  wire [16:0]       ehalf,
  input  wire              half_sum,
  input  wire [31:0]       dword,
  input  wire [31:0]       eword,
  input  wire [3:0]        bias,
  output wire              up,
  output wire              dn,
  output wire signed [7:0] vote,
  output wire signed [6:0] h1
);
  // Pair terms offset to be unsigned, so that the carry-save trees need no sign extension: a pair's vote plus 2
  // (0..4) and its h1 term plus 1 (0..2), for 16 pairs, bit 0 of d and e the bit before the first pair.
  function automatic [127:0] vote_terms(input [16:0] d, input [16:0] e);
    integer j;
    reg dk, dp, ek, ep;
    begin
      for (j = 0; j < 16; j = j + 1) begin
        dk = d[j + 1]; dp = d[j]; ek = e[j + 1]; ep = e[j];
        vote_terms[8 * j +: 8] = {5'd0,
                                  dk & dp & ek & !ep,                                                  // +2
                                  (dk ~^ dp) & (!dk | (ek ~^ ep)) | (dk & !dp & !ek) | (!dk & dp & ep), // 0, +1
                                  dk ^ dp};                                                            // -1, +1
      end
    end
  endfunction

  function automatic [127:0] h1_terms(input [16:0] d, input [16:0] e);
    integer j;
    begin
      for (j = 0; j < 16; j = j + 1)
        h1_terms[8 * j +: 8] = {6'd0, d[j + 1] & (e[j + 1] ~^ d[j]), !d[j + 1]};                    // +1, 0
    end
  endfunction

  // carry-save adder: {carry, sum} of three vectors
  function automatic [15:0] csa(input [7:0] a, input [7:0] b, input [7:0] c);
    reg [7:0] carry;
    begin
      carry = (a & b) | (a & c) | (b & c);
      csa   = {carry[6:0], 1'b0, a ^ b ^ c};
    end
  endfunction

  // 19 vectors to {carry, sum} in six carry-save levels
  function automatic [15:0] sum19(input [151:0] x);
    reg [7:0] a [0:18];
    reg [7:0] b [0:12];
    reg [7:0] c [0:8];
    reg [7:0] f [0:5];
    reg [7:0] g [0:3];
    reg [7:0] h [0:2];
    integer i;
    begin
      for (i = 0; i < 19; i = i + 1) a[i] = x[8 * i +: 8];
      for (i = 0; i < 6; i = i + 1) {b[2 * i + 1], b[2 * i]} = csa(a[3 * i], a[3 * i + 1], a[3 * i + 2]);
      b[12] = a[18];
      for (i = 0; i < 4; i = i + 1) {c[2 * i + 1], c[2 * i]} = csa(b[3 * i], b[3 * i + 1], b[3 * i + 2]);
      c[8] = b[12];
      for (i = 0; i < 3; i = i + 1) {f[2 * i + 1], f[2 * i]} = csa(c[3 * i], c[3 * i + 1], c[3 * i + 2]);
      for (i = 0; i < 2; i = i + 1) {g[2 * i + 1], g[2 * i]} = csa(f[3 * i], f[3 * i + 1], f[3 * i + 2]);
      {h[1], h[0]} = csa(g[0], g[1], g[2]);
      h[2] = g[3];
      sum19 = csa(h[0], h[1], h[2]);
    end
  endfunction

  // first half: bytes 0 and 1, summed in the two clk2g cycles before the word clock edge
  wire [15:0] vfirst = sum19({24'd0, vote_terms(dhalf, ehalf)});
  wire [15:0] hfirst = sum19({24'd0, h1_terms(dhalf, ehalf)});
  reg  [15:0] vhalf, hhalf;   // {carry, sum}
  always @(negedge clk2g or negedge rst_n)
    if (!rst_n) begin
      vhalf <= 16'd32;        // the sums of a zero half
      hhalf <= 16'd16;
    end else if (half_sum) begin
      vhalf <= vfirst;
      hhalf <= hfirst;
    end

  // Multicycle: vhalf and hhalf change 250 ps after a clkw rising edge and are read at the next one, 1,750 ps
  // later (setup 4, hold 3 clk2g cycles in the SDC).
  // second half: bytes 2 and 3 of the registered word, with the first half, the bias and the offsets (32 pairs:
  // less 64 for the vote, less 32 for h1)
  wire [15:0] vsum = sum19({{4'b1100, bias}, vhalf, vote_terms(dword[31:15], eword[31:15])});
  wire [15:0] hsum = sum19({8'hE0, hhalf, h1_terms(dword[31:15], eword[31:15])});
  wire [7:0]  h1_8 = hsum[15:8] + hsum[7:0];
  assign vote = vsum[15:8] + vsum[7:0];
  assign h1   = h1_8[6:0];
  assign up   = (vote > 8'sd0);
  assign dn   = (vote < 8'sd0);
endmodule
