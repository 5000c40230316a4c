`timescale 1ps/1ps
// PRBS7 (x^7 + x^6 + 1) or PRBS31 (x^31 + x^28 + 1) on 32-bit words, bit 0 earliest in time.
module prbs_gen (
  input  wire        clkw,
  input  wire        rst_n,
  input  wire        prbs31,
  input  wire        load,
  input  wire [31:0] seed,
  output reg  [31:0] word
);
  function automatic [31:0] next_word(input [31:0] w, input p31);
    reg [63:0] h;    // h[31:0] the last word, h[32 + k] the new bit k
    integer k;
    begin
      h = {32'd0, w};
      for (k = 0; k < 32; k = k + 1)
        h[32 + k] = p31 ? (h[32 + k - 31] ^ h[32 + k - 28]) : (h[32 + k - 7] ^ h[32 + k - 6]);
      next_word = h[63:32];
    end
  endfunction

  always @(posedge clkw or negedge rst_n)
    if (!rst_n) word <= 32'd0;
    else        word <= next_word(load ? seed : word, prbs31);
endmodule
