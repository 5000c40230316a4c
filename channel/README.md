# Channel

The specification's channel: "our own RLGC model of cable plus board traces, with skin and dielectric loss, 15 dB
at 8 GHz". Channel loss is the differential insertion loss of the channel alone between 50 Ω ports at 8 GHz (row
`channel_loss`, at least 15 dB, the same at every corner: the channel is passive and off-chip, so no corner
parameter acts on it).

| file | what |
|---|---|
| `fit.py` | the physical RLGC model, the fit, and the writer of `channel.sp` |
| `channel.sp` | written by `fit.py`: `.subckt channel txp txn rxp rxn` (transmitter side, receiver pads; ground is node 0) |
| `cable03.sp` .. `cable18.sp`, `cable_refl.sp` | the cable set, written by `fit.py --set`: the same model at 3 to 18 dB, and 7 dB with connectors (below) |
| `plot.py` | `doc/plots/channel_loss.png` from ngspice's `.ac` of `channel.sp`, with the model dashed |
| `../benches/channel.sp` | the signoff bench: 50 Ω ports, `.ac`, prints `loss_db` at 8 GHz |
| `../tests/test_channel.py` | the pulse response by transient against the FFT of the netlist's S21 |

## The model

Per side (p and n are uncoupled 50 Ω lines, 100 Ω differential, so Sdd21 is one line's S21):

```
TX ─┤├─ trace on the TX board ── twinax cable ── trace on the RX board ─ RX pads
  100 nF AC coupling (at the transmitter end)
```

Each piece is a uniform line with, per metre, `Z = R0·sqrt(1 + j f/fc) + jωL` (R0 at DC, `(1+j)·Rs·sqrt(f)` above
`fc = R0²/(2 Rs²)`: skin effect with its internal inductance) and `Y = jωC·ε(f)/εr` (Djordjevic-Sarkar permittivity:
loss tangent nearly flat, causal), with `L = sqrt(εr)·Z0/c0`, `C = sqrt(εr)/(c0·Z0)`, Z0 = 50 Ω.

| piece | length | εr, tan δ at 1 GHz | R0 | Rs | loss at 8 GHz |
|---|---|---|---|---|---|
| board trace, 100 µm stripline, 17.5 µm copper, FR-4 class | 162.4 mm each board | 4.0, 0.020 | 9.83 Ω/m | 1.95 mΩ/(m·√Hz) | 1.1 dB/inch |
| cable, 30 AWG twinax, foamed dielectric | 300 mm | 1.6, 0.0004 | 0.34 Ω/m | 0.42 mΩ/(m·√Hz) | 3.7 dB/m |

The cable length is fixed; the trace length on each board is solved so that the model loses 15.30 dB at 8 GHz
(0.3 dB above the row's limit, so the row holds with margin and the channel is not harder than specified).
Delay: 3.36 ns at infinite frequency, of which the cable is 1.27 ns. DC resistance 3.29 Ω a side; the true DC is
blocked by the coupling capacitors (corner 16 kHz into 100 Ω).

## The netlist

Lumped sections cannot carry 3.4 ns of line up to 20 GHz without hundreds of them, so the fit takes the delay out:
`S21 = exp(-jω·td)·exp(-X(f))`. A lossless T line (`rel=10`) holds td; a 24-section ladder holds the excess X(f),
all the loss and the dispersion that goes with it. One section:

- series: `Ls` (2 ps of 50 Ω line) + `Rdc` (1/24 of the DC resistance) + one skin rung `Rk ∥ Lk`, inductive below
  its corner `f_k = Rk/(2π·Lk)` and resistive above;
- shunt: `Cs` (split half at each end) + the rung's dual G-C branch, `Z0²/Rk` in series with `Lk/Z0²` (a Debye term).

Each dual pair keeps the section's image impedance at Z0 at every frequency (Z = Z0²·Y, the Heaviside condition), so
the ladder's loss does not depend on how short it is. The series rungs and the shunt branches carry the conductor and
the dielectric loss together, half each; the DC resistance is series only, so the channel has no DC path to ground.
Six rungs, corners 30 MHz to 80 GHz about 0.7 decade apart, take turns over the 24 sections. Their resistances are
solved by non-negative least squares on X(f), then refined on the netlisted ladder itself (lumping and coupling
capacitors included) against the model's S21 in magnitude and phase from 10 MHz to 25 GHz, with 8 GHz held hard.
Only R, L, C and lossless T lines: LTRA stalls, and TXL and CPL give no valid `.ac` in ngspice.

Size: per side 24 sections of 4 nodes and 2 inductors, about 300 unknowns for the channel. A transient of 80 ns of
PRBS7 from the bench transmitter through the channel into the pads takes 5.7 CPU s at a 1 ps step (0.8 s of which
is the same run with the channel shorted): under 1 % of a transistor lane run of the same length.

## Figures

| figure | value | run |
|---|---|---|
| loss at 8 GHz | **15.297 dB** (model 15.300) | `signoff sim signoff/dabrel.toml channel --corner tt` (prints `loss_db = 15.2965`) |
| loss at 1 MHz (flat, above the coupling corner) | 0.283 dB | `tests/test_channel.py` |
| netlist against model, 50 MHz to 20 GHz | within 0.13 dB | ngspice `.ac` of `channel.sp` against `fit.py`'s model |
| pulse, one bit of 0.4 V into 50 Ω | main 155.9 mV, pre 18.4, post1 77.4, post2 36.7 mV | `tests/test_channel.py` |
| the same with the bench transmitter's 0.2 post tap | main 127.1 mV, pre 12.6, post1 40.3, post2 18.0 mV | `tests/test_channel.py` |
| transient against FFT of S21 | 0.033 % of the peak at worst, 0.003 % rms (1 ps step) | `tests/test_channel.py` |

The cursors are read at the pulse's peak and whole UIs (62.5 ps) from it. With the receiver's 150 fF pad capacitance
on the 50 Ω loads they barely move (main 155.0 mV, post1 76.9 mV).

## The cable set

The lane serves the cables its users plug in, from 3 to 18 dB at 8 GHz (the plan's section 10, "Channel range").
The set is the same physical model with the same board traces on every member and only the cable's length changed.
Today's traces (162.4 mm a board) alone lose about 14 dB, so the set takes a trace of 25.0 mm on each board (one
inch of breakout, 1.1 dB at 8 GHz a board), short enough for the 3 dB member, and solves the cable's length for
each member's loss. Each netlist is written by `python3 channel/fit.py --set`, which says so in its first lines.
The subcircuits are named after their files (`.subckt cable07 txp txn rxp rxn`, the ports of `channel.sp`), so
`--channel channel/cable07.sp` works wherever a bench takes a channel.

| netlist | cable | trace a board | loss at 8 GHz | loss at 1 MHz | delay | fit error |
|---|---|---|---|---|---|---|
| `cable03.sp` | 223.0 mm | 25.0 mm | 2.999 dB | 0.050 dB | 1.263 ns | 0.037 dB |
| `cable07.sp` | 1322.2 mm | 25.0 mm | 6.999 dB | 0.083 dB | 5.898 ns | 0.079 dB |
| `cable11.sp` | 2422.1 mm | 25.0 mm | 10.998 dB | 0.115 dB | 10.536 ns | 0.142 dB |
| `cable15.sp` | 3521.8 mm | 25.0 mm | 14.997 dB | 0.147 dB | 15.172 ns | 0.201 dB |
| `cable18.sp` | 4346.6 mm | 25.0 mm | 17.996 dB | 0.171 dB | 18.650 ns | 0.244 dB |
| `cable_refl.sp` | 1322.2 mm | 25.0 mm | 7.483 dB | 0.083 dB | 5.978 ns | 0.105 dB |

Losses are ngspice's `.ac` of each netlist between 50 Ω ports (`tests/test_channel.py`); the delay is the model's
at infinite frequency; the fit error is the largest difference in dB between the netlist and the model from 10 MHz
to 25 GHz. The long members miss the model most near 25 GHz, where they lose over 30 dB.

**Reflections.** `cable_refl.sp` is the 7 dB member (the class of the short cable on which design review T3 was
found) with a connector at each end of its cable. Each connector is 40 ps of 40 Ω line, a capacitive connector with
its launch pads, about 8 mm at εr 3.5, reflecting −0.111 at each of its edges. Every piece is fitted alone (each
trace a 12-section ladder and its T line, the cable a 24-section ladder and its T line) and the connectors sit
between them as lossless lines, so each echo travels the loss that lies between its steps. The connectors add
0.48 dB at 8 GHz. The echo between the two connectors arrives one round trip of the cable later (11.8 ns), and the
receiver's pad capacitance against the RX board's connector gives an echo about 5 UI after the main cursor
(one round trip of the 25 mm trace).

| pulse, one bit of 0.4 V into 50 Ω (bench transmitter's 0.2 post tap applied) | main | pre | post1 | post2 |
|---|---|---|---|---|
| `cable03.sp` | 284.0 mV | 1.2 | −36.1 | 2.9 |
| `cable07.sp` | 214.6 mV | 2.7 | −2.0 | 8.3 |
| `cable11.sp` | 159.0 mV | 4.4 | 19.7 | 13.4 |
| `cable15.sp` | 117.0 mV | 6.2 | 30.6 | 17.3 |
| `cable18.sp` | 93.1 mV | 7.3 | 33.9 | 19.4 |
| `cable_refl.sp` | 208.4 mV | 3.3 | 2.9 | 8.6 |

The transmitter's post-cursor tap over-equalises the short members (h1 −36 mV on the 3 dB cable): there the CTLE
must sit at or near its flattest code. The transient and the FFT of S21 agree within 0.39 % of the peak at worst
(`cable03.sp`, where more of the edge passes and the 1 ps step's own error shows: 0.22 % at 0.5 ps) and 0.012 % rms.
The set's part of the test costs about 32 CPU-s.

Bench `reach` (`benches/reach.py`, rows reach_lock_runs and reach_lock_us) brings the lane up on the model through
`cable03.sp` and `cable18.sp` at each corner. `model/params.py --channel FILE` writes the model's parameters for a
member (`model/params/<corner>_<member>.json`) for the logic's cocotb cases.

## Rebuild

```
python3 channel/fit.py --set  # writes the cable set, prints its table
python3 channel/fit.py        # writes channel/channel.sp, prints the fit
python3 channel/plot.py       # writes doc/plots/channel_loss.png
python3 -m pytest tests/test_channel.py -s
```

Rebuilding `channel.sp` today gives a file that differs from the committed one in rung 0's seventh digit (0.3775076
against 0.3775078 ohm, the 30 MHz rung, which the fit barely constrains). The committed file is kept as it is, since
the specification's rows were measured on it.
