`timescale 1ps/1ps
// Test wrapper of rx_logic for the cocotb bench: the lane's bytes from 32-bit words that cocotb writes once a word
// cycle (tb_dword, tb_eword, bit 0 earliest), launched on clk2g rising as the lane's deserialiser launches them.
// A new word is taken at the clk2g rising edge on which the word clock falls, a word cycle's half after cocotb wrote
// it (cocotb writes 0.6 ns after the word clock rises).
module tb_rx_logic (
  input  wire        clk2g,
  input  wire        rst_n,
  input  wire [31:0] tb_dword,
  input  wire [31:0] tb_eword,
  input  wire        hclk,
  input  wire        hrst_n,
  input  wire        reg_req,
  input  wire        reg_we,
  input  wire [5:0]  reg_addr,
  input  wire [15:0] reg_wdata,
  output wire        reg_ack,
  output wire [15:0] reg_rdata,
  output wire        cal,
  output wire [3:0]  boost,
  output wire [7:0]  dlev,
  output wire [7:0]  trim_d0,
  output wire [7:0]  trim_d1,
  output wire [7:0]  trim_e0,
  output wire [7:0]  trim_e1,
  output wire        pi_sel_i,
  output wire        pi_sel_q,
  output wire [15:0] pi_th,
  output wire        clkw
);
  reg [7:0]  d, e;
  reg [31:0] dbuf, ebuf;
  reg [1:0]  k;

  rx_logic dut (.clk2g(clk2g), .rst_n(rst_n), .d(d), .e(e), .cal(cal), .boost(boost), .dlev(dlev),
                .trim_d0(trim_d0), .trim_d1(trim_d1), .trim_e0(trim_e0), .trim_e1(trim_e1), .pi_sel_i(pi_sel_i),
                .pi_sel_q(pi_sel_q), .pi_th(pi_th), .hclk(hclk), .hrst_n(hrst_n), .reg_req(reg_req),
                .reg_we(reg_we), .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_ack(reg_ack),
                .reg_rdata(reg_rdata));
  assign clkw = dut.clkw;

  always @(posedge clk2g or negedge rst_n)
    if (!rst_n) begin
      d <= 8'd0; e <= 8'd0; dbuf <= 32'd0; ebuf <= 32'd0;
    end else if (dut.u_capture.div == 2'd3) begin
      d <= tb_dword[7:0]; e <= tb_eword[7:0]; dbuf <= tb_dword; ebuf <= tb_eword;
    end else begin
      d <= dbuf[8 * (dut.u_capture.div + 1) +: 8];
      e <= ebuf[8 * (dut.u_capture.div + 1) +: 8];
    end
endmodule
