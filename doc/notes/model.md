## Model, block runs and training code (model/, sw/)

Runs named here are hand runs in /tmp/dabrel/model at tt (2026-12-20) of the functions in model/blockruns.py,
unless they say otherwise.

- **The front end compresses a full-swing symbol; the .ac pulse alone overstates the eye.** F7's check (a lone
  symbol through channel and front end by transient, code 8) first gave a 231 mV peak against 281.5 mV from the
  .ac pulse, a 50 mV miss. At a tenth of the swing the two agree within 0.5 mV over all cursors (281.0 against
  281.5 mV main, -43.8 both for h1), so the .ac pulse and its new DC bin (F7's fix: a 15.6 MHz grid and the DC bin
  from a 1 MHz point, past the board's 16 kHz coupling corner) are right, and the difference is the front end's
  large-signal compression. Cause: superposition assumes a linear front end; with 0.8 Vppd into the channel the
  CTLE chain and buffer compress the peaks by some 18 %. Fix: the check runs at a tenth of the swing (F7's row in
  the review), and the same transient sends a full-swing PRBS7 burst whose samples fit a compression
  v = V_c tanh(v_lin / V_c) that the model applies at the slicer input (printed: model_compress_v and the rms error
  with and without it).
- **The interpolator delay walk cost 6 CPU-minutes.** One transient walking 64 codes (held 2 periods, 4 at the
  polarity flips, 0.5 ps step) with four slicers on ck/ckb was stopped after more than 6 CPU-minutes at tt; eight
  codes took 108 CPU-s (3.6 CPU-s a period). Causes: the slicer loads sat with balanced inputs (metastable every
  cycle, though this did not change the delays) and the 0.5 ps step. Fix: 1 ps step (the delays moved by at most
  0.06 ps against 0.5 ps, eight codes), and each code held 1.5 periods (3 at the flips) with the edges measured in
  the window from 55 ps after the change to the next change: that window is longer than a period, so it holds a ck
  and a ckb edge of that code alone, wherever the delay puts them (at most 0.18 ps from the 2-period hold, eight
  codes). The slicers decide a 50 mV input, with their operating point taken balanced (an unbalanced StrongARM on a
  clock at its trip point has no operating point that ngspice finds: "timestep too small" in the transient op).
- **The first slicer-threshold search read a wrong trim curve.** A bisection on a DC input, one decision on the
  first clock edge after the operating point, gave a non-monotonic curve (code 8: +17.1 mV, code 16: +10.1 mV) and
  6.6 mV at code 0. Cause: the first decision after the operating point is not settled (the trim DAC's inner
  nodes and the slicer's precharge start from the .op). Fix: the decision on the third clock edge: -0.8 mV at
  code 0, +39.8 / -39.8 mV at +-32, +88 / -93 mV at +-64, +246 / -280 mV at +-127.
- **ngspice's notes split a figure line.** The threshold DAC's .op per code echoed `dlev_code_N vp vn vm`; one of
  64 lines came out as `dlev_code_Note: Starting dynamic gmin stepping` (stderr, unbuffered, merged into the piped
  stdout in the middle of the line), and the parse stopped. Fix: every block-run deck appends its figures to its own
  file (`echo ... >> name.fig`) and the parse reads that file.
- **The block runs cost 6.5 to 7 CPU-minutes a corner, against about 3 asked.** Measured at tt on the loaded
  machine (eight workers on eight cores, 20 Dec): .ac over 16 codes 22 CPU-s, the front-end transient 38, the
  interpolator walk 208, the slicer thresholds 98 to 117 (11 bisection steps of 11 slicer copies, each with its
  trim DAC), the slicer's aperture and regeneration 22, the DAC ladder 5. Cause: every interpolator period costs
  about 1.5 CPU-s here (235 devices plus four slicers at a 1 ps step) and the walk needs 112 periods for 64 codes;
  a 2 ps step saved only 23 % and moved every delay by +0.2 ps, so it was not taken. Not fixed: the model bench
  stays over its CPU share (listed in the report's pending rows); cheaper ways left open are capacitor loads for
  the slicer clocks (a quarter of the devices) and fewer trim codes.
- **The slicer leaves changed under the block runs (slicer, trim_dac, thresh_dac).** The error slicers now refer
  the threshold pair 2:1 (nth = 8), the trim DAC drives a trim pair around vmid (new port vmid) and the threshold
  DAC takes vbn (its vmid is a replica of the buffer's common mode). A single dlev ratio fitted through zero no
  longer holds (the 2:1 referral compresses at the top codes: 150.6, 284.2, 396.7, 490.4 mV at codes 16, 32, 48,
  63, tt, against a ladder that is linear), and at +-0.35 V the bisection could not bracket code 48. Fix: dlev is
  measured through an error slicer (nth = 8) at codes 16, 32, 48 and 63 over +-0.6 V and the referral is
  interpolated per code; the trim curve at 0, +-32, +-64, +-127 (tt: -0.6, +-55.7, +102.5 / -100.2, +-174 mV).
- **The pad-to-slicer delay came out negative.** Taken first as the lone symbol's peak at the slicers less its peak
  at the pads (-8 ps), then as the same for the rising edges at half the peak (-2.9 ps), tt, code 8. Cause: the
  CTLE's zero leads the phase below a few GHz (group delay -22 ps at 1 GHz, -14 ps at 2 GHz, +5 ps at 4 GHz,
  +21 ps at 8 GHz, from the same run's spectra), so an equalised pulse's peak and edges move earlier than the
  front end's delay. Fix: the printed figure is the front end's group delay at 8 GHz from the lone symbol's spectra
  at the pads and at the slicer inputs. The model never needed it for its timing: its symbol response runs from the
  transmitter's EMF to the slicer inputs, so channel, pad and front end delays are all in it (R4).
- **The planted isolation fault stopped the block runs instead of failing the lock row.** With
  tests/faults/rx_term_gate_phase.patch applied (series gates on the wrong phase of cal) the .ac symbol response
  stopped at a check that H(1 MHz) stays within 5 degrees ("turned by -90.0 deg", tt): the faulty front end
  couples only through the open gates' capacitance. Cause: a sanity check written for the healthy front end made a
  designer's fault look like a bench failure. Fix: the DC bin is Re H(1 MHz) (for the healthy lane the channel's
  delay turns it by about 1.2 degrees, 0.03 % from |H|) and the largest phase over the codes is printed
  (model_dc_phase_deg). Rerun (model stage at tt on a patched copy, 20 Dec): every one of the 32 bring-ups fails,
  in step 1 with cause 2 (input not quiet: with cal high the gates now pass the neighbour's data) or in step 2 with
  cause 4 (too few valid error samples: the input is dead outside cal), lock_runs = 0, and the bench stops because
  lock_us cannot be computed.
- **The faster interpolator walk read false steps at ss.** With each code held 1.5 periods and measured from 55 ps
  after the change, the ss model stage printed steps from -4.2 to +8.3 ps, alternating code by code over quadrants
  0 and 2 (walk of 20 Dec 12:13, new pi.sp), where tt and ff read 0.7 to 3.9 ps. Cause: the measurement, not the
  interpolator: at ss a code change settles over well above 55 ps (codes 0 to 8 held 3 periods: 2.0 to 2.9 ps steps,
  monotonic; held 1.5: 87.6, 91.1, 91.9, 88.4, 96.7 ps), and with a 1.5-period hold every other code's last edge
  fell early in its window. Fix: hold 2 periods (3 at the polarity flips) and measure from 120 ps after the change
  (the window is still longer than a period, so it holds one ck and one ckb edge): codes 0 to 8 at ss then within
  0.75 ps of the 3-period hold, monotonic, for 27 % more periods (142 for the 64 codes).
