"""Bench `thresh`: the error threshold dlev measured through the slicer, at one corner (F2).

Run by signoff (one corner a run, leaves from $SIGNOFF_NETLIST) or by hand:
`python3 benches/thresh.py --corner tt [--folder DIR]`.

1. The threshold DAC with its bias at every one of the 64 codes (.op): vthp, vthn and vmid per code.
2. Sixty-four error slicers (threshold pair of 8 fins, as rx_lane instantiates them), one for each code, their
   threshold pairs on ideal sources at that code's vthp and vthn (so that no slicer's kickback reaches another
   through the shared ladder), their trim pairs on vmid (trim zero), all clocked together. Each slicer's threshold
   is found by bisection on a DC differential input about vmid (the replica of the buffer's common mode that the
   slicers see in the lane): one transient per bisection step, the decision taken on the second clock edge after a
   first decision of 0 at -100 mV (the slicer's decision memory makes the previous decision part of the threshold,
   so every code is measured after a 0), 11 steps over a window set from the code's DAC voltage. A slicer still undecided a period after its edge has its input
   inside its metastable window: that input is taken as its threshold.
   The bracket is checked: the window's top must decide 1 and its bottom 0 for every code.
3. dlev(code) = threshold(code) - threshold(0), in slicer-input mV.

Prints (name = number): dlev_max_mv (dlev at code 63), dlev_lsb_mv (dlev_max / 63), dlev_lsb_max_mv and
dlev_lsb_min_mv (the largest and smallest step between adjacent codes), dlev_monotonic (1 when every step is
positive, else 0), dlev_offset_mv (the threshold at code 0), dlev_dac_max_mv (vthp - vthn at code 63, the DAC alone),
vmid_v, and cpu_s. Exits non-zero when a simulation fails or a bracket does not hold.
"""
import argparse
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from spice import ROOT, Setup, SimFailed, cpu_seconds  # noqa: E402

CODES = 64
STEPS = 11           # bisection steps after the bracket check: the window / 2^11 (under 0.07 mV at code 63)
NTH = 8              # the error slicers' threshold pair (rx_lane: Xse0, Xse1 nth=8)
WIRE = "{wire_cap*wire_scale*cap_scale}"


def bits(code):
    """dlev[5:0] as vdd / 0 nodes, d5 first."""
    return " ".join("vdd" if (code >> b) & 1 else "0" for b in range(5, -1, -1))


def dac_levels(setup):
    """(vthp, vthn, vmid) at every code from the DAC's own .op (with its bias)."""
    body = ["Vdd vdd 0 {vdd}", "Iref vdd iref 20u", "Xbias iref vbn vdd 0 bias"]
    body += [f"Vd{k} d{k} 0 dc 0" for k in range(6)]
    body += ["Xth d5 d4 d3 d2 d1 d0 vthp vthn vmid vbn vdd 0 thresh_dac",
             f"Cw1 vthp 0 {WIRE}", f"Cw2 vthn 0 {WIRE}", f"Cw3 vmid 0 {WIRE}", ".control",
             f"let vpv = vector({CODES})", f"let vnv = vector({CODES})", f"let vmv = vector({CODES})"]
    vdd = setup.params["vdd"]
    for code in range(CODES):
        for k in range(6):
            body.append(f"alter vd{k} dc={vdd if (code >> k) & 1 else 0}")
        body += ["op", f"let vpv[{code}] = v(vthp)", f"let vnv[{code}] = v(vthn)", f"let vmv[{code}] = v(vmid)"]
    # printed after every .op, so that no solver note falls inside a line
    body += ["let c = 0", f"while c < {CODES}", "let vp = vpv[c]", "let vn = vnv[c]", "let vm = vmv[c]",
             "echo dac_$&c $&vp $&vn $&vm", "let c = c + 1", "end", "echo dabrel_end_of_run", ".endc"]
    log = setup.run("thresh_dac_op", setup.deck("threshold DAC per code", "\n".join(body), levels=False))
    levels = {}
    for m in re.finditer(r"^dac_(\d+) (\S+) (\S+) (\S+)$", log, re.M):
        levels[int(m[1])] = (float(m[2]), float(m[3]), float(m[4]))
    if len(levels) != CODES:
        raise SimFailed(f"threshold DAC .op: {len(levels)} of {CODES} codes printed")
    return levels


def decide(setup, levels, vmid, vin, tag):
    """One transient: slicer c sees the differential input vin[c] about vmid; returns its decisions (True = 1)."""
    p = setup.params
    period = 2.0 / p["data_rate"]
    body = ["Vdd vdd 0 {vdd}", f"Vmid vm 0 {vmid:.6f}",
            f"Vclk clk 0 pulse(0 {{vdd}} 100p 15p 15p {period / 2 - 15e-12:.4e} {period:.4e})", f"Cwc clk 0 {WIRE}"]
    for c in range(CODES):
        vp, vn, _ = levels[c]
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
             for c in range(CODES)]
    body += ["echo dabrel_end_of_run", ".endc"]
    log = setup.run(f"thresh_{tag}", setup.deck(f"error slicers, bisection {tag}", "\n".join(body), levels=False))
    dec = {int(m[1]): float(m[2]) for m in re.finditer(r"^dec_(\d+) (\S+)$", log, re.M)}
    if len(dec) != CODES:
        raise SimFailed(f"bisection {tag}: {len(dec)} of {CODES} decisions printed")
    # a slicer still between its states a period after its edge has its input inside its metastable window: the
    # input is its threshold (returned as None for that code)
    return [None if abs(dec[c]) < 0.8 * p["vdd"] else dec[c] > 0 for c in range(CODES)]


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
        levels = dac_levels(setup)
        vmid = levels[0][2]
        dac = np.array([levels[c][0] - levels[c][1] for c in range(CODES)])
        # window: the 2:1 referral compresses at the top (1.5:1 at 0.25 V on the pair at every corner, own runs),
        # so [1.2 x dac - 5 mV, 2.1 x dac + 5 mV] brackets every code
        lo = 1.2 * dac - 5e-3
        hi = 2.1 * dac + 5e-3
        top = decide(setup, levels, vmid, hi, "top")
        if any(d is not True for d in top):
            fail(f"codes {[c for c in range(CODES) if top[c] is not True]} do not decide 1 at the window's top")
        bottom = decide(setup, levels, vmid, lo, "bottom")
        if any(d is not False for d in bottom):
            fail(f"codes {[c for c in range(CODES) if bottom[c] is not False]} do not decide 0 at the window's bottom")
        for step in range(STEPS):
            mid = (lo + hi) / 2
            for c, d in enumerate(decide(setup, levels, vmid, mid, f"step{step}")):
                if d is None:
                    lo[c] = hi[c] = mid[c]
                elif d:
                    hi[c] = mid[c]
                else:
                    lo[c] = mid[c]
    except SimFailed as err:
        fail(str(err))
    thr = (lo + hi) / 2
    dlev = (thr - thr[0]) * 1e3
    steps = np.diff(dlev)
    print(f"thresholds through the slicer at {setup.corner} (mV, codes 0..63):")
    for row in range(0, CODES, 16):
        print("  " + " ".join(f"{x:7.2f}" for x in dlev[row:row + 16]))
    print(f"vmid_v = {vmid:.4f}")
    print(f"dlev_dac_max_mv = {dac[-1] * 1e3:.2f}")
    print(f"dlev_offset_mv = {thr[0] * 1e3:.3f}")
    print(f"dlev_max_mv = {dlev[-1]:.2f}")
    print(f"dlev_lsb_mv = {dlev[-1] / (CODES - 1):.3f}")
    print(f"dlev_lsb_max_mv = {steps.max():.3f}")
    print(f"dlev_lsb_min_mv = {steps.min():.3f}")
    print(f"dlev_monotonic = {int((steps > 0).all())}")
    print(f"cpu_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    main()
