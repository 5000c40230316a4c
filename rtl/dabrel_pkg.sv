`timescale 1ps/1ps
// dabrel_pkg: constants shared by the logic and its co-simulation top.
// The register map's reset values are in "Dabrel register map and training interface" and model/regmap.py; these
// must agree with them.
package dabrel_pkg;
  // Fractional bits of the loop's integral path and phase accumulator (design review R6 asks at least 8).
  // CDR_INT is signed 16-bit in codes per word: 1 LSB = 2^-10 code per word = 1.9 fs per 2 ns word;
  // +-200 ppm is 0.2 code per word = 205 LSB, the range is +-32 codes per word.
  localparam int CDR_INT_FRAC = 10;
  // Integral gain as a right shift: the integral moves 2^-KI codes per word per word of pd.
  // 8: 1/256 code per word per word; 200 ppm (0.2 code per word) is reached after about 51 words of one sign.
  localparam logic [3:0] KI_DEFAULT = 4'd8;
  // Vote bias of the phase detector during step 3 (second review, case 1), in votes (one vote = one pair term).
  localparam logic [3:0] BIAS_DEFAULT = 4'd4;
  // Width of the error-threshold code dlev (first-light review F2: 8 bits, about 2 mV a code at the slicer input;
  // six bits gave 7 to 8.3 mV). rx_lane's ports dlev7..dlev0, register DLEV [7:0], dlev_adapt, train_seq.
  localparam int DLEV_BITS = 8;
  localparam logic [DLEV_BITS-1:0] DLEV_MAX = '1;   // 255
endpackage
