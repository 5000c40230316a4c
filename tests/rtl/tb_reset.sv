`timescale 1ps/1ps
// Reset test (Icarus): every output of rx_logic, and of the co-simulation top cdr_cosim, is known (no x, no z) from
// the first check after rst_n falls and at every check after its release, with the lane's bytes unknown (x) until
// reset ends and random afterwards. Prints reset_checks and reset_unknown; exits with $fatal on any unknown.
module tb_reset;
  reg        clk2g = 1'b0, hclk = 1'b0, rst_n = 1'b1, hrst_n = 1'b1;
  reg  [7:0] d = 8'bx, e = 8'bx;
  wire       cal, pi_sel_i, pi_sel_q, reg_ack;
  wire [3:0] boost;
  wire [7:0] dlev;
  wire [7:0] trim_d0, trim_d1, trim_e0, trim_e1;
  wire [15:0] pi_th, reg_rdata;
  wire [31:0] cout;

  rx_logic dut (.clk2g(clk2g), .rst_n(rst_n), .d(d), .e(e), .cal(cal), .boost(boost), .dlev(dlev),
                .trim_d0(trim_d0), .trim_d1(trim_d1), .trim_e0(trim_e0), .trim_e1(trim_e1), .pi_sel_i(pi_sel_i),
                .pi_sel_q(pi_sel_q), .pi_th(pi_th), .hclk(hclk), .hrst_n(hrst_n), .reg_req(1'b0), .reg_we(1'b0),
                .reg_addr(6'd0), .reg_wdata(16'd0), .reg_ack(reg_ack), .reg_rdata(reg_rdata));
  cdr_cosim cosim (.cin({8'd90, 16'd300, 6'd41, e, d, ~rst_n, clk2g}), .cout(cout));

  always #250 clk2g = ~clk2g;
  always #5000 hclk = ~hclk;

  wire [112:0] outs = {cal, boost, dlev, trim_d0, trim_d1, trim_e0, trim_e1, pi_sel_i, pi_sel_q, pi_th, reg_ack,
                       reg_rdata, cout};
  integer checks = 0, unknown = 0, k;
  task check;
    begin
      checks = checks + 1;
      if ((^outs) === 1'bx) begin
        unknown = unknown + 1;
        $display("unknown output at %0t ps: %b", $time, outs);
      end
    end
  endtask

  initial begin
    #1000 rst_n = 1'b0; hrst_n = 1'b0;
    #100 check;
    #20000 check;
    rst_n = 1'b1; hrst_n = 1'b1;
    for (k = 0; k < 400; k = k + 1) begin
      @(posedge clk2g);
      d = $random; e = $random;
      #100 check;
    end
    $display("reset_checks = %0d", checks);
    $display("reset_unknown = %0d", unknown);
    if (unknown != 0) $fatal(1, "unknown outputs after reset");
    $finish;
  end
endmodule
