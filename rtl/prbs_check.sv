`timescale 1ps/1ps
// PRBS7 / PRBS31 checker on the received data words, counting bit errors.
module prbs_check (
  input  wire        clkw,
  input  wire        rst_n,
  input  wire        prbs31,
  input  wire        count_en,
  input  wire        clear,
  input  wire [31:0] dword,
  output reg  [15:0] err_cnt,
  output reg  [15:0] run_cnt,
  output wire [15:0] run_next,
  output wire        word_err
);
  // The generator follows its own sequence while a word has at most 8 errors, so that a bit error is counted once;
  // above that (a slip, a flat word, the first word) it re-seeds from the received word.
  wire [31:0] pred;
  wire        resync;
  prbs_gen u_gen (.clkw(clkw), .rst_n(rst_n), .prbs31(prbs31), .load(resync), .seed(dword), .word(pred));

  function automatic [5:0] popcount32(input [31:0] x);
    integer i;
    begin
      popcount32 = 6'd0;
      for (i = 0; i < 32; i = i + 1) popcount32 = popcount32 + {5'd0, x[i]};
    end
  endfunction

  wire        flat   = (dword == 32'd0) || (dword == 32'hFFFF_FFFF);
  wire [5:0]  errors = flat ? 6'd32 : popcount32(dword ^ pred);
  assign      resync = (errors > 6'd8);
  assign      word_err = count_en && (errors != 6'd0);
  wire [16:0] err_sum = {1'b0, err_cnt} + {11'd0, errors};
  wire [15:0] err_next = clear ? 16'd0 : !count_en ? err_cnt : err_sum[16] ? 16'hFFFF : err_sum[15:0];
  assign run_next = clear ? 16'd0 : !count_en ? run_cnt : (errors != 6'd0) ? 16'd0
                  : (run_cnt == 16'hFFFF) ? run_cnt : run_cnt + 16'd1;

  always @(posedge clkw or negedge rst_n)
    if (!rst_n) begin
      err_cnt <= 16'd0;
      run_cnt <= 16'd0;
    end else begin
      err_cnt <= err_next;
      run_cnt <= run_next;
    end
endmodule
