`timescale 1ps/1ps
// Boost search of training step 3, and the boost register of both CTLE stages.
module boost_search (
  input  wire              clkw,
  input  wire              rst_n,
  input  wire              start2,
  input  wire              start3,
  input  wire              active,
  input  wire signed [6:0] h1,
  input  wire [7:0]        words,
  input  wire [7:0]        settle,
  input  wire              wr_boost,
  input  wire [3:0]        wr_data,
  output reg  [3:0]        boost,
  output wire              end_ok,
  output wire              end_limit    // stopped at code 0 or 15 with the sign unchanged
);
  reg  signed [15:0] acc;     // up to 255 words x +-32
  reg  [8:0]         cnt;
  reg                first;
  reg                dir_up;  // the direction found in the first window

  wire               in_meas = ({1'b0, cnt} >= {2'b00, settle});
  wire [9:0]         last    = {2'b00, settle} + {2'b00, words} - 10'd1;
  wire               at_last = ({1'b0, cnt} == last);
  wire signed [15:0] acc_n   = acc + (in_meas ? {{9{h1[6]}}, h1} : 16'sd0);
  wire               pos = (acc_n > 16'sd0), neg = (acc_n < 16'sd0);
  wire               up_now  = first ? pos : dir_up;          // the direction of this window's step
  wire               stop    = first ? !(pos || neg) : (dir_up ? !pos : !neg);
  wire               limit   = up_now ? (boost == 4'd15) : (boost == 4'd0);

  assign end_ok    = active && at_last && stop;
  assign end_limit = active && at_last && !stop && limit;

  always @(posedge clkw or negedge rst_n)
    if (!rst_n) begin
      boost  <= 4'd8;
      acc    <= 16'sd0;
      cnt    <= 9'd0;
      first  <= 1'b0;
      dir_up <= 1'b0;
    end else if (start2) begin
      boost <= 4'd8;
    end else if (start3) begin
      acc    <= 16'sd0;
      cnt    <= 9'd0;
      first  <= 1'b1;
      dir_up <= 1'b0;
    end else if (wr_boost) begin
      boost <= wr_data;
    end else if (active) begin
      if (at_last) begin
        acc <= 16'sd0;
        cnt <= 9'd0;
        if (first && !stop) begin
          first  <= 1'b0;
          dir_up <= pos;
        end
        if (!stop && !limit) boost <= up_now ? boost + 4'd1 : boost - 4'd1;
      end else begin
        acc <= acc_n;
        cnt <= cnt + 9'd1;
      end
    end
endmodule
