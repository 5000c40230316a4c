`timescale 1ps/1ps
// Constants shared by the logic and its co-simulation top; model/regmap.py holds the same values.
package dabrel_pkg;
  localparam int CDR_INT_FRAC = 10;
  localparam int CDR_INT_LIM = 768;
  localparam logic [3:0] KI_DEFAULT = 4'd8;
  localparam logic [3:0] BIAS_DEFAULT = 4'd4;
  localparam int DLEV_BITS = 8;
  localparam logic [DLEV_BITS-1:0] DLEV_MAX = '1;
endpackage
