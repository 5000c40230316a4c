# Crossed corners

The issue "Crossed corners" (and part 9 of "Logic, model and corners"): each block's shortest bench run once, outside
CI, at the crossings that the specification's ranges allow (0.7 V +-5 %, 0 to 100 C, ideal R and C +-15 %). The
locked corners (tt, ss, ff) stay as they are; the crossings are:

| Crossing | Devices | Temperature | Supply | R and C |
|---|---|---|---|---|
| ss_cold | ss | 0 C | 0.665 V | +15 % (as ss) |
| ff_hot_lowv | ff | 100 C | 0.665 V | -15 % (as ff) |
| rc_hi_ff (passives against the transistors) | ff | 0 C | 0.735 V | +15 % |
| rc_lo_ss (passives against the transistors) | ss | 100 C | 0.665 V | -15 % |

Every other corner parameter (wire load, pad capacitance, termination, transmitter, data rate) is the locked
file's. Each run is `python3 benches/crossed.py CROSSING deck|command BENCH`, which writes the crossing's header
(the kit's model file for the devices, `.temp`, `.param vdd` and the parameters) and hands the leaves from
`blocks/` to the bench as signoff would (a deck: title, header, leaves, deck; a command: `$SIGNOFF_HEADER`,
`$SIGNOFF_NETLIST`, with `SIGNOFF_CORNER` set to the locked corner whose devices the crossing uses). One ngspice at a
time, one thread, in /tmp/dabrel/frontend/crossed/. The limits are the locked rows' where a row exists; where a bench
has no row, the column says what the figure is held against and why.

## Results

RESULTS_PLACEHOLDER
