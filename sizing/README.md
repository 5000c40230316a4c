# Sizing tables

The gm/ID, current-density, fT and gain tables of the ASAP7 devices, and the FO4 and latch figures, that the
blocks of Dabrel are sized from. `sweep.py` writes every file under `tables/` (each says so in its first line,
with the corner, the date and the repository commit of its run); do not edit them by hand.

Rebuild (each corner takes a few seconds, one single-threaded ngspice at a time):

    python3 sizing/sweep.py --corner tt      # also --corner ss, --corner ff
    python3 sizing/sweep.py --corner tt --scratch /tmp/somewhere   # decks, logs and waveforms (default build/sizing/<corner>)

| corner | vdd | temperature | models |
|---|---|---|---|
| tt | 0.700 V | 25 C | 7nm_TT.pm |
| ss | 0.665 V | 100 C | 7nm_SS.pm |
| ff | 0.735 V | 0 C | 7nm_FF.pm |

## What the tables hold

`tables/<corner>/gmid_<flavour>.csv`, for nmos/pmos in lvt, slvt and rvt: one fin at the kit's fixed gate length
(21 nm drawn), source and bulk tied, |Vgs| from 0 to vdd in 10 mV steps at |Vds| = 0.15, 0.25, 0.35 and 0.50 V.
Columns:

| column | meaning |
|---|---|
| vgs_v, vds_v | bias; magnitudes for pmos (the pmos is swept with negative gate and drain, which is the same device as one with its source at vdd) |
| id_ua_per_fin | drain current per fin, uA |
| gm_us, gds_us | transconductance and output conductance per fin, uS |
| gm_id | gm/ID, 1/V |
| ft_ghz | gm / (2 pi Cgg), GHz: the device alone, no wiring |
| cgg_af | total gate capacitance per fin (overlap and fringe included), aF |
| gm_gds | intrinsic gain gm/gds |
| vth_v | the model's threshold at that bias (it moves with Vds, not with Vgs) |

ID, gm, gds, Cgg and Vth are the BSIM-CMG (OSDI) device's own operating-point quantities (`@n1[ids]`, `@n1[gm]`,
`@n1[gds]`, `@n1[cgg]`, `@n1[vth]`), saved along the DC sweep; no finite differences. (Checked once at tt: gm
from a finite difference of the ID column agrees within 0.05 %.)

`tables/<corner>/gmid_summary.csv`: the same columns read at gm/ID = 5, 8, 10, 12, 15, 18, 20 1/V and
|Vds| = 0.35 V for every flavour, interpolated on the strong-inversion side of the gm/ID peak, plus
vov_v = |Vgs| - |Vth|.

`tables/<corner>/delay.csv`, one figure a row (`quantity, flavour, nfin_n, nfin_p, wire_ff, extra_load_ff,
value_ps`):
- `fo4_rise`, `fo4_fall`, `fo4_avg`: 50-50 % delay of a 2+2-fin inverter (nmos_<fl>/pmos_<fl>) for a rising and a
  falling output, and their mean, driving four copies of itself that are each loaded 4x again, with its input edge
  from a like FO4 stage. `fo4_slew_*`: the 20-80 % output transition.
  `wire_ff` is the capacitance added on the inverter's input net and on its output net: 0 (devices only),
  0.15 fF (one `wire_cap`) and 0.30 fF (the doubled wire load of the layout step).
- `latch_tau`: regeneration time constant of two 2+2-fin inverters back to back, each node loaded by its own
  devices plus 1 fF. The latch starts at its trip point with 1 mV of imbalance; tau is the reciprocal slope of
  ln|V(a) - V(b)| while the imbalance grows from 5 to 50 mV (the run stops if that is not a straight line).

## How to read them

Pick gm/ID for the job (about 15-20 for a low-power, high-gain input pair; 8-12 where speed matters; 5 or less
for a switch or a current source that must stay saturated with little headroom), read ID per fin and fT at the Vds
the device will see, and take `nfin = ID / (ID per fin)`. Cite the row in the device's comment, e.g.
`* gm/ID 12 at |Vds| 0.35 V: 6.6 uA/fin, 290 GHz (sizing/tables/tt/gmid_nmos_lvt.csv)`.
Delays of a digital stage scale from the FO4 figure; a slicer's regeneration from `latch_tau` and the ratio of
its own load to the 1 fF here.

The kit's model cards carry four parameters that the OSDI BSIM-CMG does not know (`version`, `coremod`, `capmod`,
`nseg`); ngspice ignores them with a warning. Every bench on this machine sees the same.

## Key numbers at tt

From `python3 sizing/sweep.py --corner tt` (0.70 V, 25 C), tables of 2026-12-19.

nmos_lvt, one fin, |Vds| = 0.35 V (`gmid_summary.csv`):

| gm/ID (1/V) | Vgs (V) | Vov (V) | ID per fin (uA) | gm (uS) | fT (GHz) | gm/gds |
|---|---|---|---|---|---|---|
| 5 | 0.502 | 0.21 | 19.9 | 99.5 | 292 | 11 |
| 10 | 0.385 | 0.10 | 8.7 | 86.7 | 304 | 29 |
| 15 | 0.331 | 0.04 | 4.5 | 66.7 | 263 | 41 |
| 20 | 0.295 | 0.01 | 2.4 | 47.9 | 210 | 49 |

The other flavours at gm/ID = 10, |Vds| = 0.35 V: nmos_slvt 8.7 uA/fin at Vgs 0.322 V (304 GHz);
nmos_rvt 8.5 uA/fin at 0.455 V (299 GHz); pmos_lvt 6.5 uA/fin at 0.390 V (217 GHz); pmos_slvt 6.6 uA/fin at
0.329 V (221 GHz); pmos_rvt 6.2 uA/fin at 0.449 V (207 GHz). Thresholds at |Vds| = 0.35 V: nmos lvt/slvt/rvt
0.290/0.230/0.355 V, pmos 0.261/0.201/0.318 V. At the same gm/ID the flavours differ little but in Vgs: their current
density and fT agree within 2 % (nmos) and 7 % (pmos) at gm/ID 10. Peak fT of nmos_lvt is 311 GHz near Vgs 0.42 V; Cgg is about
45 aF per fin at gm/ID 10.

FO4 of a 2+2-fin inverter (`delay.csv`):

| flavour | wire per net | rise (ps) | fall (ps) | average (ps) |
|---|---|---|---|---|
| lvt | 0 | 7.04 | 6.89 | 6.96 |
| lvt | 0.15 fF | 8.30 | 8.08 | 8.19 |
| lvt | 0.30 fF | 9.55 | 9.26 | 9.40 |
| slvt | 0 | 6.28 | 6.01 | 6.15 |
| slvt | 0.15 fF | 7.33 | 6.97 | 7.15 |
| slvt | 0.30 fF | 8.37 | 7.92 | 8.14 |

Latch regeneration tau, 2+2-fin inverters back to back, 1 fF on each node: lvt 5.50 ps, slvt 4.40 ps (trip points
0.337 V and 0.332 V).

## Across corners

From `python3 sizing/sweep.py --corner ss` and `--corner ff`, the same day. One fin at |Vds| = 0.35 V; inverters
of 2+2 fins.

| corner | nmos_lvt uA/fin at gm/ID 10 / 15 / 20 | nmos_lvt Vgs, fT at gm/ID 10 | pmos_lvt uA/fin, Vgs at gm/ID 10 | FO4 lvt, no wire / 0.30 fF (ps) | FO4 slvt (ps) | tau lvt / slvt (ps) |
|---|---|---|---|---|---|---|
| tt | 8.7 / 4.5 / 2.4 | 0.385 V, 304 GHz | 6.5, 0.390 V | 6.96 / 9.40 | 6.15 | 5.50 / 4.40 |
| ss | 5.9 / 2.8 / 1.3 | 0.366 V, 245 GHz | 3.6, 0.337 V | 8.85 / 12.36 | 7.62 | 8.09 / 6.53 |
| ff | 11.5 / 6.0 / 3.4 | 0.388 V, 340 GHz | 9.4, 0.407 V | 5.95 / 7.71 | 5.40 | 3.91 / 3.28 |

At a fixed gm/ID the current density of nmos_lvt falls by about a third at ss and rises by a third at ff; that of
pmos_lvt falls by 44 % at ss and rises by 45 % at ff. The hot ss corner lowers the thresholds (|Vth| of nmos_lvt /
pmos_lvt at |Vds| 0.35 V: 0.290 / 0.261 V at tt, 0.286 / 0.222 V at ss, 0.292 / 0.277 V at ff), so Vgs at a given
gm/ID is lower there, not higher.
