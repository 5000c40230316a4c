# Slicer, threshold DAC and trim DAC: notes (slicer helper)

## Ports (decided 2026-12-20 11:25 UTC; every instance line in the repository is edited with the blocks)

- `slicer inp inn thp thn clk q qb trp trn vdd vss`, parameters `dvtp=0 dvtn=0 nth=4`. The port list is
  unchanged, but `trp`, `trn` are now the gates of a trim pair (voltages), not current inputs into the integrating
  nodes: q = 1 when (inp - inn) > g*(thp - thn) + (trp - trn). They must be driven (by a trim_dac, or tied to vmid
  or to each other); a floating trp/trn is a floating gate. `nth` is the threshold pair's fins: 4 for the data
  slicers (thp = thn = vmid), 8 for the error slicers (dlev referred 2:1, g = 2).
- `trim_dac t6 t5 t4 t3 t2 t1 t0 sgn vmid trp trn vbn vdd vss`: one port added (`vmid`, the reference of its
  outputs). trp = vmid + Vt/2, trn = vmid - Vt/2 with Vt = code x step for sgn = 0 (threshold up), the opposite for
  sgn = 1. No current reaches the slicer at all (F3): the DAC's current flows in its own resistors to vmid.
- `thresh_dac d5 d4 d3 d2 d1 d0 vthp vthn vmid vbn vdd vss`: `vbn` added, for the replica of the gain buffer's
  output common mode that sets vmid.
