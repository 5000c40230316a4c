`timescale 1ps/1ps
// rx_capture: the lane's bytes to 32-bit words, the word's first half held for the vote, and the word clock.
module rx_capture (
  input  wire        clk2g,
  input  wire        rst_n,
  input  wire [7:0]  d,
  input  wire [7:0]  e,
  output wire        clkw,
  output reg  [31:0] dword,
  output reg  [31:0] eword,
  output reg  [16:0] dhalf,
  output reg  [16:0] ehalf,
  output reg         half_sum
);
  reg [1:0]  div;
  reg [31:0] dsh, esh;
  reg        half_load;

  // word clock divider
  always @(posedge clk2g or negedge rst_n)
    if (!rst_n) div <= 2'd0;
    else        div <= div + 2'd1;

  // The flow defines clkw on this buffer's output: a generated clock on the divider flop itself crashes the
  // clock-tree builder.
`ifdef SYNTHESIS
  BUFx4_ASAP7_75t_R u_clkw_buf (.A(div[1]), .Y(clkw));
`else
  assign clkw = div[1];
`endif

  // byte capture, no logic ahead of these flops
  always @(negedge clk2g or negedge rst_n)
    if (!rst_n) begin
      dsh <= 32'd0;
      esh <= 32'd0;
    end else begin
      dsh <= {d, dsh[31:8]};
      esh <= {e, esh[31:8]};
    end

  // word register
  always @(posedge clkw or negedge rst_n)
    if (!rst_n) begin
      dword <= 32'd0;
      eword <= 32'd0;
    end else begin
      dword <= dsh;
      eword <= esh;
    end

  // First half: bytes 0 and 1 and the bit before them, held from the falling edge after byte 1's capture for
  // four cycles. Multicycle: mm_pd sums them over two cycles, at the edge where half_sum is high.
  always @(negedge clk2g or negedge rst_n)
    if (!rst_n) begin
      half_load <= 1'b0;
      half_sum  <= 1'b0;
      dhalf     <= 17'd0;
      ehalf     <= 17'd0;
    end else begin
      half_load <= (div == 2'd3);
      half_sum  <= (div == 2'd1);
      if (half_load) begin
        dhalf <= dsh[31:15];
        ehalf <= esh[31:15];
      end
    end
endmodule
