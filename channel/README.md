# Channel

The specification's channel: "our own RLGC model of cable plus board traces, with skin and dielectric loss, 15 dB
at 8 GHz". Channel loss is the differential insertion loss of the channel alone between 50 Ω ports at 8 GHz (row
`channel_loss`, at least 15 dB, the same at every corner: the channel is passive and off-chip, so no corner
parameter acts on it).

| file | what |
|---|---|
| `fit.py` | the physical RLGC model, the fit, and the writer of `channel.sp` |
| `channel.sp` | written by `fit.py`: `.subckt channel txp txn rxp rxn` (transmitter side, receiver pads; ground is node 0) |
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

## Rebuild

```
python3 channel/fit.py        # writes channel/channel.sp, prints the fit
python3 channel/plot.py       # writes doc/plots/channel_loss.png
python3 -m pytest tests/test_channel.py -s
```
