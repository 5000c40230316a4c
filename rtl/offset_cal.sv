`timescale 1ps/1ps
// Offset search of training step 1 on all four slicers at once, and the trim registers.
module offset_cal (
  input  wire        clkw,
  input  wire        rst_n,
  input  wire        start,
  input  wire        active,
  input  wire        stop,
  input  wire [31:0] dword,
  input  wire [31:0] eword,
  input  wire [7:0]  words,
  input  wire [7:0]  settle,
  input  wire [3:0]  wr_trim,        // D0, D1, E0, E1
  input  wire [7:0]  wr_data,
  output wire [7:0]  trim_d0,
  output wire [7:0]  trim_d1,
  output wire [7:0]  trim_e0,
  output wire [7:0]  trim_e1,
  output wire        end_ok,
  output wire        end_fail
);
  reg  [7:0]  trim [0:3];
  reg  [6:0]  mag  [0:3];
  reg  [11:0] acc  [0:3];            // up to 255 words x 16 samples
  reg  [3:0]  m;
  reg  [3:0]  phase;
  reg  [8:0]  cnt;

  function automatic [4:0] popcount16(input [15:0] x);
    integer i;
    begin
      popcount16 = 5'd0;
      for (i = 0; i < 16; i = i + 1) popcount16 = popcount16 + {4'd0, x[i]};
    end
  endfunction

  function automatic [15:0] even(input [31:0] x);
    integer i;
    begin
      for (i = 0; i < 16; i = i + 1) even[i] = x[2 * i];
    end
  endfunction

  function automatic [15:0] odd(input [31:0] x);
    integer i;
    begin
      for (i = 0; i < 16; i = i + 1) odd[i] = x[2 * i + 1];
    end
  endfunction

  wire [4:0] ones [0:3];
  assign ones[0] = popcount16(even(dword));
  assign ones[1] = popcount16(odd(dword));
  assign ones[2] = popcount16(even(eword));
  assign ones[3] = popcount16(odd(eword));

  wire        in_meas = ({1'b0, cnt} >= {2'b00, settle});
  wire [9:0]  last    = {2'b00, settle} + {2'b00, words} - 10'd1;
  wire        at_last = ({1'b0, cnt} == last);
  wire [11:0] acc_n [0:3];
  wire [3:0]  dec, notq;
  genvar g;
  generate
    for (g = 0; g < 4; g = g + 1) begin : slicer
      assign acc_n[g] = acc[g] + (in_meas ? {7'd0, ones[g]} : 12'd0);
      assign dec[g]   = ({acc_n[g], 1'b0} > {1'b0, words, 4'd0});    // 2 acc > 16 words
      assign notq[g]  = (dec[g] == m[g]);
    end
  endgenerate

  assign end_ok   = active && at_last && (phase == 4'd8) && (notq == 4'd0);
  assign end_fail = active && at_last && (phase == 4'd8) && (notq != 4'd0);

  // the trial trim after a decision in this phase
  function automatic [7:0] next_trim(input [7:0] t, input [3:0] p, input dc, input mm, input [6:0] found);
    reg [6:0] bit_;
    begin
      next_trim = t;
      if (p == 4'd0) begin
        next_trim = {~dc, 7'h40};
      end else if (p <= 4'd7) begin
        bit_ = 7'h40 >> (p - 4'd1);
        if (dc != mm) next_trim = t & ~{1'b0, bit_};
        if (p < 4'd7) next_trim = next_trim | {1'b0, bit_ >> 1};
        else          next_trim = next_trim | 8'h7F;
      end else begin
        next_trim = {t[7], found};
      end
    end
  endfunction

  // the magnitude found, saved when bit 0 has been decided (phase 7)
  function automatic [6:0] found_mag(input [7:0] t, input dc, input mm);
    begin
      found_mag = (dc != mm) ? (t[6:0] & 7'h7E) : t[6:0];
    end
  endfunction

  // the best code so far: the bit under test cleared, or the magnitude found in the last phase
  function automatic [7:0] best_trim(input [7:0] t, input [3:0] p, input [6:0] found);
    begin
      if (p == 4'd0)       best_trim = t;
      else if (p <= 4'd7)  best_trim = t & ~(8'h80 >> p);
      else                 best_trim = {t[7], found};
    end
  endfunction

  // this edge's search step
  reg [7:0] t_n [0:3];
  reg [6:0] mag_n [0:3];
  reg [3:0] phase_n;
  integer c;
  always @(*) begin
    phase_n = phase;
    for (c = 0; c < 4; c = c + 1) begin
      t_n[c] = trim[c];
      mag_n[c] = mag[c];
      if (active && at_last) begin
        t_n[c] = next_trim(trim[c], phase, dec[c], m[c], mag[c]);
        if (phase == 4'd7) mag_n[c] = found_mag(trim[c], dec[c], m[c]);
      end
    end
    if (active && at_last) phase_n = phase + 4'd1;
  end

  integer s;

  always @(posedge clkw or negedge rst_n)
    if (!rst_n) begin
      for (s = 0; s < 4; s = s + 1) begin
        trim[s] <= 8'd0;
        mag[s]  <= 7'd0;
        acc[s]  <= 12'd0;
      end
      m     <= 4'd0;
      phase <= 4'd0;
      cnt   <= 9'd0;
    end else if (start) begin
      for (s = 0; s < 4; s = s + 1) begin
        trim[s] <= 8'd0;
        acc[s]  <= 12'd0;
      end
      phase <= 4'd0;
      cnt   <= 9'd0;
    end else begin
      for (s = 0; s < 4; s = s + 1) begin
        trim[s] <= stop ? best_trim(t_n[s], phase_n, mag_n[s]) : t_n[s];
        mag[s]  <= mag_n[s];
      end
      phase <= phase_n;
      if (active) begin
        if (at_last) begin
          for (s = 0; s < 4; s = s + 1) acc[s] <= 12'd0;
          if (phase == 4'd0) m <= dec;
          cnt   <= 9'd0;
        end else begin
          for (s = 0; s < 4; s = s + 1) acc[s] <= acc_n[s];
          cnt <= cnt + 9'd1;
        end
      end
      for (s = 0; s < 4; s = s + 1)
        if (wr_trim[s]) trim[s] <= wr_data;
    end

  assign trim_d0 = trim[0];
  assign trim_d1 = trim[1];
  assign trim_e0 = trim[2];
  assign trim_e1 = trim[3];
endmodule
