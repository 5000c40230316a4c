`timescale 1ps/1ps
// Counting bench for the latency bench (benches/latency.py): how many clk2g cycles the logic's 8:32 capture
// (rtl/rx_capture.sv, ports as the interfaces' contract 2 gives them: clk2g, rst_n, d[7:0], e[7:0] in;
// clkw, dword[31:0], eword[31:0] out) takes from a byte's capture edge (clk2g falling) to the clkw rising edge
// that registers the word holding it, for each of the word's four byte positions.
// The lane launches each byte on clk2g rising (here 100 ps after it, the transistor run's order of magnitude);
// every byte carries its own serial number on d (and its complement on e), so a registered word names its bytes.
// Prints `cycles_byte<k> = N` (k = 0 the word's earliest byte, bits 7:0) and `words = N`; fails on a mismatch.
module latency_tb;
  localparam int T = 500;  // clk2g period, ps
  reg clk2g = 1'b0, rst_n = 1'b0;
  reg [7:0] d = 8'd0, e = 8'hff;
  wire clkw;
  wire [31:0] dword, eword;
  rx_capture dut (.clk2g(clk2g), .rst_n(rst_n), .d(d), .e(e), .clkw(clkw), .dword(dword), .eword(eword));

  always #(T / 2) clk2g = ~clk2g;

  // launch: a new serial number 100 ps after each clk2g rising edge
  reg [7:0] serial = 8'd0;
  always @(posedge clk2g) begin
    #100;
    serial <= serial + 8'd1;
    d <= serial + 8'd1;
    e <= ~(serial + 8'd1);
  end

  // capture time of each serial number: the clk2g falling edge at which the logic takes it
  longint cap_time [0:255];
  always @(negedge clk2g) cap_time[d] = $time;

  real cycles [0:3];
  int words = 0, bad = 0;
  reg [7:0] b;
  real c;
  initial begin
    for (int k = 0; k < 4; k++) cycles[k] = -1.0;
    #(3 * T + 37) rst_n = 1'b1;
  end

  always @(posedge clkw) begin
    #1;  // the registered value after this edge
    if (rst_n && $time > 12 * T) begin
      for (int k = 0; k < 4; k++) begin
        b = dword[8 * k +: 8];
        c = real'($time - 1 - cap_time[b]) / real'(T);
        if (eword[8 * k +: 8] !== ~b) bad++;
        if (k > 0 && b !== dword[8 * (k - 1) +: 8] + 8'd1) bad++;  // consecutive bytes, earliest in bits 7:0
        if (cycles[k] < 0) cycles[k] = c;
        else if (cycles[k] != c) bad++;
      end
      words++;
    end
  end

  initial begin
    #(60 * T);
    for (int k = 0; k < 4; k++) $display("cycles_byte%0d = %0.2f", k, cycles[k]);
    $display("words = %0d", words);
    $display("mismatches = %0d", bad);
    if (bad != 0 || words < 4) $fatal(1, "latency_tb: the capture did not register consecutive bytes as expected");
    $finish;
  end
endmodule
