"""Bench `thresh`: the error threshold dlev measured through the slicer, at one corner (first-light review F2).

Run by signoff (one corner a run, leaves from $SIGNOFF_NETLIST) or by hand:
`python3 benches/thresh.py --corner tt [--folder DIR]`.

1. The threshold DAC with its bias at every one of the 256 codes (.op, model/blockruns.dlev_levels: each .op
   started from the replica's taps at code 0, a false operating point stops the run): vthp, vthn and vmid per code;
   the DAC's own steps and DNL.
2. Error slicers (threshold pair of 8 fins, as rx_lane instantiates them), one for each measured code, their
   threshold pairs on ideal sources at that code's vthp and vthn (so that no slicer's kickback reaches another
   through the shared ladder), their trim pairs on vmid (trim zero), all clocked together. The measured codes:
   every eighth code and 255 (33), and both codes of the DAC's six smallest and six largest steps (where
   monotonicity and the largest step are decided).
   Each slicer's threshold is found by bisection on a DC differential input about vmid (the replica of the buffer's
   common mode that the slicers see in the lane): one transient per bisection step, the decision taken on the
   second clock edge after a first decision of 0 at -100 mV (the slicer's decision memory makes the previous
   decision part of the threshold, so every code is measured after a 0), 11 steps over a window set from the
   code's DAC voltage (0.12 mV at code 255). A slicer still undecided a period after its edge has its input inside
   its metastable window: that input is taken as its threshold. The bracket is checked: the window's top must
   decide 1 and its bottom 0 for every code.
3. dlev(code) = threshold(code) - threshold(0), in slicer-input mV, at the measured codes. The steps: the twelve
   pairs measured directly (the DAC's six smallest and six largest steps through the slicer); and an estimate for
   every code, the slicer's transfer (threshold against vthp - vthn, monotone cubic through every eighth code) at
   each code's vthp - vthn. The estimate overstates the DAC's unevenness: the ladders' loading that makes it moves
   the pair's common mode with it, which the slicer refers back (at tt the six smallest DAC steps came out 1.50 to
   1.61 mV measured, 1.1 to 1.2 mV estimated; 2026-12-20). Monotonic at every code: every DAC step positive (.op
   of all 256), the transfer increasing over every eighth code, and the smallest steps positive through the slicer.

Prints (name = number): dlev_max_mv (dlev at code 255), dlev_lsb_mv (dlev_max / 255), dlev_lsb_max_mv and
dlev_lsb_min_mv (the largest step: the larger of the directly measured ones and the estimate's, which overstates it;
the smallest: the smallest of the twelve measured directly, at the DAC's smallest steps), dlev_lsb_est_max_mv and
dlev_lsb_est_min_mv (the estimate's, over every code), dlev_lsb_main_max_mv (the estimate's largest step over the
codes whose dlev lies in the main cursor's span, 266 to 353 mV, against 1 % of it: 2.66 mV), dlev_monotonic (1 when
every DAC step, every step over the measured grid and every directly measured step is positive), dlev_offset_mv (the
threshold at code 0), dlev_dac_max_mv (vthp - vthn at code 255, the DAC alone), dlev_dac_dnl_min_lsb and
dlev_dac_dnl_max_lsb, vmid_v, and cpu_s. Exits non-zero when a simulation fails or a bracket does not hold.
"""
import argparse
import re
import sys
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from spice import ROOT, Setup, SimFailed, cpu_seconds  # noqa: E402
from model import blockruns  # noqa: E402

CODES = blockruns.DLEV_N     # 256
STEPS = 11           # bisection steps after the bracket check: the window / 2^11 (0.12 mV at code 255)
NTH = 8              # the error slicers' threshold pair (rx_lane: Xse0, Xse1 nth=8)
WORST = 6            # the DAC's smallest and largest steps measured directly through the slicer (both codes)
MAIN_MV = (266.0, 353.0)  # the pulse's main cursor at the slicer inputs over the boost codes and corners (review F2)
WIRE = "{wire_cap*wire_scale*cap_scale}"


def decide(setup, levels, codes, vmid, vin, tag):
    """One transient: slicer i (code codes[i]) sees the differential input vin[i] about vmid; returns its decisions
    (True = 1, None = undecided)."""
    p = setup.params
    period = 2.0 / p["data_rate"]
    body = ["Vdd vdd 0 {vdd}", f"Vmid vm 0 {vmid:.6f}",
            f"Vclk clk 0 pulse(0 {{vdd}} 100p 15p 15p {period / 2 - 15e-12:.4e} {period:.4e})", f"Cwc clk 0 {WIRE}"]
    for c, code in enumerate(codes):
        vp, vn, _ = levels[code]
        body += [f"Vtp{c} tp{c} 0 {vp:.7f}", f"Vtn{c} tn{c} 0 {vn:.7f}",
                 f"Vip{c} ip{c} 0 pwl(0 {vmid - 0.05:.7f} 180p {vmid - 0.05:.7f} 181p {vmid + vin[c] / 2:.7f})",
                 f"Vin{c} in{c} 0 pwl(0 {vmid + 0.05:.7f} 180p {vmid + 0.05:.7f} 181p {vmid - vin[c] / 2:.7f})",
                 f"Xs{c} ip{c} in{c} tp{c} tn{c} clk q{c} qb{c} vm vm vdd 0 slicer nth={NTH}",
                 f"Cq{c} q{c} 0 1f", f"Cqb{c} qb{c} 0 1f"]
    # the first edge decides -100 mV (a 0: the operating point leaves the NAND latch between its states, and the
    # slicer's decision memory of 1 to 4 mV makes the previous decision part of the threshold); the input steps to
    # its test value in the precharge after it, and the second edge's decision (50 % at 107.5 ps + one period) is
    # read 10 ps before the third edge, while the NAND latch holds it
    stop = 107.5e-12 + period * 2 - 10e-12
    body += [".control", f"tran 1p {stop:.4e} 0 1p"]
    body += [f"let x{c} = v(q{c})[length(v(q{c}))-1] - v(qb{c})[length(v(qb{c}))-1]\necho dec_{c} $&x{c}"
             for c in range(len(codes))]
    body += ["echo dabrel_end_of_run", ".endc"]
    log = setup.run(f"thresh_{tag}", setup.deck(f"error slicers, bisection {tag}", "\n".join(body), levels=False))
    dec = {int(m[1]): float(m[2]) for m in re.finditer(r"^dec_(\d+) (\S+)$", log, re.M)}
    if len(dec) != len(codes):
        raise SimFailed(f"bisection {tag}: {len(dec)} of {len(codes)} decisions printed")
    # a slicer still between its states a period after its edge has its input inside its metastable window: the
    # input is its threshold (returned as None for that code)
    return [None if abs(dec[c]) < 0.8 * p["vdd"] else dec[c] > 0 for c in range(len(codes))]


def fail(message):
    """Leave with a non-zero exit: the bench's figures are void."""
    print(f"thresh bench stopped: {message}", file=sys.stderr)
    raise SystemExit(1)


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--folder", default=None, help="run folder when run by hand (default build/thresh/CORNER)")
    args = ap.parse_args()
    folder = args.folder or ROOT / "build" / "thresh" / args.corner
    setup = Setup.from_environment(args.corner, folder=folder)
    try:
        levels = blockruns.dlev_levels(setup)
        vmid = levels[0][2]
        dac = np.array([levels[c][0] - levels[c][1] for c in range(CODES)])
        dac_steps = np.diff(dac)
        order = np.argsort(dac_steps)
        worst = sorted(int(k) for k in order[:WORST])          # step k: code k -> k + 1
        widest = sorted(int(k) for k in order[-WORST:])
        pairs = sorted(worst + widest)
        codes = sorted(set(range(0, CODES, 8)) | {CODES - 1} | {k for w in pairs for k in (w, w + 1)})
        sel = np.array([dac[c] for c in codes])
        # window: the 2:1 referral compresses at the top (1.5:1 at 0.25 V on the pair at every corner, own runs),
        # so [1.2 x dac - 5 mV, 2.1 x dac + 5 mV] brackets every code
        lo = 1.2 * sel - 5e-3
        hi = 2.1 * sel + 5e-3
        top = decide(setup, levels, codes, vmid, hi, "top")
        if any(d is not True for d in top):
            fail(f"codes {[codes[i] for i, d in enumerate(top) if d is not True]} do not decide 1 at the window's top")
        bottom = decide(setup, levels, codes, vmid, lo, "bottom")
        if any(d is not False for d in bottom):
            fail(f"codes {[codes[i] for i, d in enumerate(bottom) if d is not False]} do not decide 0 at the window's bottom")
        for step in range(STEPS):
            mid = (lo + hi) / 2
            for i, d in enumerate(decide(setup, levels, codes, vmid, mid, f"step{step}")):
                if d is None:
                    lo[i] = hi[i] = mid[i]
                elif d:
                    hi[i] = mid[i]
                else:
                    lo[i] = mid[i]
    except SimFailed as err:
        fail(str(err))
    thr = dict(zip(codes, (lo + hi) / 2))
    grid = [c for c in codes if c % 8 == 0 or c == CODES - 1]
    measured = np.array([(thr[c] - thr[0]) * 1e3 for c in grid])
    mono_measured = bool((np.diff(measured) > 0).all())
    # the slicer's transfer: threshold against vthp - vthn through the measured grid (monotone cubic)
    transfer = PchipInterpolator(dac[grid], measured)
    dlev = transfer(dac) if (np.diff(dac) > 0).all() else np.full(CODES, np.nan)
    steps = np.diff(dlev)
    direct = np.array([(thr[w + 1] - thr[w]) * 1e3 for w in pairs])
    lsb = dac[-1] / (CODES - 1)
    dnl = dac_steps / lsb - 1
    in_main = [k for k in range(CODES - 1) if MAIN_MV[0] <= dlev[k] <= MAIN_MV[1]]
    print(f"thresholds through the slicer at {setup.corner} (mV, codes {grid[0]}, {grid[1]}, .. {grid[-1]}):")
    for row in range(0, len(grid), 11):
        print("  " + " ".join(f"{x:7.2f}" for x in measured[row:row + 11]))
    print("the DAC's smallest and largest steps through the slicer (code -> code + 1: DAC mV, slicer mV): "
          + ", ".join(f"{w}: {1e3 * dac_steps[w]:.3f} {d:.3f}" for w, d in zip(pairs, direct)))
    print(f"vmid_v = {vmid:.4f}")
    print(f"dlev_dac_max_mv = {dac[-1] * 1e3:.2f}")
    print(f"dlev_dac_dnl_min_lsb = {dnl.min():.3f}")
    print(f"dlev_dac_dnl_max_lsb = {dnl.max():.3f}")
    print(f"dlev_offset_mv = {thr[0] * 1e3:.3f}")
    print(f"dlev_max_mv = {dlev[-1]:.2f}")
    print(f"dlev_lsb_mv = {dlev[-1] / (CODES - 1):.3f}")
    print(f"dlev_lsb_max_mv = {max(direct.max(), steps.max()):.3f}")
    print(f"dlev_lsb_min_mv = {direct.min():.3f}")
    print(f"dlev_lsb_est_max_mv = {steps.max():.3f}")
    print(f"dlev_lsb_est_min_mv = {steps.min():.3f}")
    if in_main:
        print(f"dlev_lsb_main_max_mv = {steps[in_main].max():.3f}")
        print(f"dlev_main_codes = {in_main[0]}..{in_main[-1] + 1}")
    print(f"dlev_monotonic = {int(mono_measured and (dac_steps > 0).all() and (direct > 0).all())}")
    print(f"cpu_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    main()
