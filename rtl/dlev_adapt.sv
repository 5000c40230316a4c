`timescale 1ps/1ps
// dlev_adapt: sign-sign LMS on the error slicers' threshold code dlev[7:0] (dabrel_pkg::DLEV_BITS, review F2).
//
// An error sample counts only where its bit was decided 1 (it compares the slicer input with +dlev): per word
//   s = #(d_k = 1, e_k = 1) - #(d_k = 1, e_k = 0)
// and over a window of 4 words dlev moves one code on the sign of the summed s, within 0..255. One code a 4-word
// window keeps the step's dither near one code with the lane's few words of latency from dlev to the captured e.
// force0 (step 1 running) holds dlev at 0 and the window empty (second review, case 3); with run = 0 dlev holds and
// the window empties. A host write (wr_dlev) or the start of step 1 (clear) sets dlev at this edge, over the rest.
module dlev_adapt (
  input  wire        clkw,
  input  wire        rst_n,
  input  wire        force0,
  input  wire        run,
  input  wire        clear,
  input  wire        wr_dlev,
  input  wire [7:0]  wr_data,
  input  wire [31:0] dword,
  input  wire [31:0] eword,
  output reg  [7:0]  dlev,
  output wire [7:0]  dlev_next
);
  reg  signed [7:0] acc;   // three words of s: -96..96
  reg  [1:0]        cnt;

  function automatic [5:0] popcount32(input [31:0] x);
    integer i;
    begin
      popcount32 = 6'd0;
      for (i = 0; i < 32; i = i + 1) popcount32 = popcount32 + {5'd0, x[i]};
    end
  endfunction

  wire signed [7:0] s   = $signed({2'b00, popcount32(dword & eword)}) - $signed({2'b00, popcount32(dword & ~eword)});
  wire signed [8:0] tot = {acc[7], acc} + {s[7], s};
  wire [7:0] stepped = (tot > 9'sd0) ? ((dlev == dabrel_pkg::DLEV_MAX) ? dlev : dlev + 8'd1)
                     : (tot < 9'sd0) ? ((dlev == 8'd0) ? dlev : dlev - 8'd1)
                     : dlev;
  wire upd = run && !force0 && (cnt == 2'd3);

  assign dlev_next = (clear || force0) ? 8'd0 : wr_dlev ? wr_data : upd ? stepped : dlev;

  always @(posedge clkw or negedge rst_n)
    if (!rst_n) begin
      dlev <= 8'd0;
      acc  <= 8'sd0;
      cnt  <= 2'd0;
    end else begin
      dlev <= dlev_next;
      if (force0 || !run || cnt == 2'd3) begin
        acc <= 8'sd0;
        cnt <= 2'd0;
      end else begin
        acc <= acc + s;
        cnt <= cnt + 2'd1;
      end
    end
endmodule
