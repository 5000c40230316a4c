`timescale 1ps/1ps
// rx_capture: the lane's bytes to 32-bit words (8:32), and the word clock.
//
// Ports: clk2g, rst_n (asynchronous, low active), d[7:0], e[7:0] in; clkw, dword[31:0], eword[31:0] out.
// d[k], e[k] hold UI k of a byte, d[0] the earliest (the deserialiser's q0). The lane launches every byte on clk2g
// rising; this block captures it on clk2g FALLING, half a 2 GHz cycle (250 ps) later, so the lane's output delay
// and the clock-tree skew sit inside a half-cycle window (architecture, section 3).
//
// Word clock: clkw = clk2g / 4, bit 1 of a two-bit counter on clk2g rising (a clock generated from clk2g, one
// domain). rst_n low holds clkw low; clkw first rises on the second clk2g rising edge after rst_n is released.
//
// Word: four bytes captured on the four clk2g falling edges before a clkw rising edge, earliest byte in bits 7:0,
// so word bit 0 is the earliest UI. dword and eword are registered on clkw rising.
//
// Latency, in clk2g cycles from a byte's capture (clk2g falling) to the clkw rising edge that registers its word:
//   byte 0 (bits 7:0, the word's earliest UI): 3.5 cycles    byte 2 (bits 23:16): 1.5 cycles
//   byte 1 (bits 15:8):                        2.5 cycles    byte 3 (bits 31:24): 0.5 cycles
// plus the divider flop's clock-to-output delay on clkw. The worst bit of a word is bit 0: 3.5 cycles = 1.75 ns.
module rx_capture (
  input  wire        clk2g,
  input  wire        rst_n,
  input  wire [7:0]  d,
  input  wire [7:0]  e,
  output wire        clkw,
  output reg  [31:0] dword,
  output reg  [31:0] eword
);
  reg [1:0]  div;        // clk2g rising: 0, 1, 2, 3; clkw = div[1] rises on 1 -> 2
  reg [31:0] dsh, esh;   // byte shift registers on clk2g falling: the newest byte enters at bits 31:24

  always @(posedge clk2g or negedge rst_n)
    if (!rst_n) div <= 2'd0;
    else        div <= div + 2'd1;

  assign clkw = div[1];

  always @(negedge clk2g or negedge rst_n)
    if (!rst_n) begin
      dsh <= 32'd0;
      esh <= 32'd0;
    end else begin
      dsh <= {d, dsh[31:8]};
      esh <= {e, esh[31:8]};
    end

  always @(posedge clkw or negedge rst_n)
    if (!rst_n) begin
      dword <= 32'd0;
      eword <= 32'd0;
    end else begin
      dword <= dsh;
      eword <= esh;
    end
endmodule
