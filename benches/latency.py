"""Bench `latency`: pad to registered 32-bit word, worst bit of a word (rows latency and latency_2x).

The specification's definition: for the worst bit of a word, from the start of its UI at the pad to the 500 MHz edge
that registers the 32-bit word holding it. Two parts, added:

1. Transistors, pad to the logic's capture edge. A short run of the lane's receive path at the corner, as rx_lane
   wires it: rx_term, both CTLE stages (boost code 8, the middle), gain_buf, the four slicers (D0, E0 on ck; D1, E1 on
   ckb; data thresholds at the buffer's output common mode, sensed by two 20 kOhm resistors, since the threshold is a
   static level and the threshold DAC plays no part in the delay), the even slicers' retiming latches, the
   interpolator on the bench's quadrature 8 GHz clocks, the divider chain and ONE deser_1to8 (the d tree; the e
   tree's clock gates as a capacitance, 54 aF a gate fin); the bias leaf on the bench's 20 uA; 1 fF on each output
   and 2 fF on clk2g; every net between blocks carries {wire_cap*wire_scale*cap_scale}, so the row latency_2x
   (wire_scale = 2) doubles them with the leaves' own. The trim DACs are left out: each slicer's trim pair has its
   gates at vmid, as the trim DAC's code 0 leaves them (trp = trn); the error slicers keep their 2:1 threshold pair
   (nth = 8), at vmid too. The bench transmitter drives the pads directly through its 50 Ohm (the
   channel is before the pad and not part of the latency): electrical idle, then PRBS7; the run starts from rest
   (uic, supply ramp), as the lane bench does, and lasts 11.5 ns, since the interpolator's clocks start only after
   3.2 ns (ff) to 7.8 ns (ss); every byte captured once the divider chain runs and after SETTLE_S (5 ns, the front
   end's settling from rest) is checked, at least MIN_BYTES of them.
   The bytes are read at clk2g falling (the logic's capture) and aligned to the bits sent; every bit sent has a start
   time at the pad: its transmitter boundary plus the delay to the pads' differential zero crossing, measured in the
   run (pad_delay_ps). For each checked byte: analog = capture edge - start of its q0 bit at the pad (q0 is the
   byte's earliest bit, so the worst). The sampling phase is where this run's interpolator code and transmitter start
   put it; the CDR holds its sampling phase near the eye's centre instead, and every clock edge after the sampling moves with the phase, so
   the figure is referred to the middle of the bit's UI at the slicer inputs (the slicer inputs' zero crossing after
   each pad crossing, pad_to_slicer_ps, plus half a UI) by taking off the sampling edge's offset from it (printed,
   sample_offset_ps, positive when this run samples late); every checked byte must be decided right at the phase that
   ran. When the first run samples more than a quarter UI from the centre, or decides a byte wrong, a second run
   moves the transmitter by the measured offset (tx_shift_ps), as the CDR would move the clocks; only that run
   counts (the first run's offset and errors are printed).
2. RTL, the capture edge to the registering edge: rtl/rx_capture.sv (contract 2's ports) in Icarus with
   benches/latency_tb.sv, which counts the clk2g cycles from each byte's capture (clk2g falling) to the clkw rising
   edge that registers its word, per byte position; byte 0 (bits 7:0, the earliest) waits longest.

total_ns = worst analog (eye-centred) + rtl_cycles(byte 0) x the clk2g period of the run. The clkw divider flop's
clock-to-output and the logic's clock tree belong to the flow's timing and are not counted here.
Printed (name = number): total_ns, analog_ns, pad_to_sample_ns (to the eye's centre), sample_to_launch_ns (to the
clk2g rising edge that launches the byte), launch_to_capture_ns, rtl_cycles, rtl_ns, sample_offset_ps,
pad_delay_ps, pad_to_slicer_ps, bytes_checked, byte_errors, marginal_bits, capture_setup_ps (clk2g falling less the
latest settling of a q output), cpu_s; the worst byte for each part. Exits non-zero if a simulation fails or a
checked byte is wrong.

Run by signoff (command bench, $SIGNOFF_HEADER / $SIGNOFF_NETLIST / $SIGNOFF_DIR) or by hand:
  python3 benches/latency.py --corner ss [--wire-scale 2] [--folder /tmp/dabrel/deser/lat]
"""
import argparse
import hashlib
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from spice import ROOT, Setup, SimFailed, crossings, cpu_seconds, read_raw  # noqa: E402
import transmitter  # noqa: E402
from model.blockruns import bias_vbn, clock_sources  # noqa: E402  (the bench's quadrature clocks, as the lane's)

IDLE_UI = 16        # electrical idle before the first bit
RUN_UI = 168        # PRBS7 bits sent: from rest the interpolator's clocks start late (first clk2g falling edge at
                    # 4.50 ns at tt and 7.77 ns at ss, this bench, 2026-12-20), so the run lasts 11.5 ns and checks
                    # every byte captured once the divider chain runs (from its third clk2g falling edge on)
MIN_BYTES = 4       # fewer checked bytes than this: the run proves nothing, the bench fails
SETTLE_S = 5.0e-9   # no byte captured before this is checked: from rest the front end and the slicers settle in
                    # about 4.7 ns (ff: the clocks run from 3.2 ns on, the bytes are right from 4.73 ns, 2026-12-20)
STEP_CAP = "2p"     # largest time step: total_ns within 4 ps of a 1 ps run at tt (doc/notes.md)
# at ff the 2 ps cap stopped with "timestep too small" at the bias node iref (6.2 ns in the CI run of commit 429bbdb;
# 7.07 ns with the bias started at its operating point, with or without KLU): ff runs at 1 ps, which runs through
# (bench latency by hand at ff, 2026-12-20 20:05 UTC; doc/notes.md)
STEP_CAP_BY_CORNER = {"ff": "1p"}
BOOST = 8           # the middle boost code
PI_CODE = 0
CLOCK_START = 20e-12
GATE_FIN = 54e-18   # gate capacitance of one lvt fin (slicer header, sizing/tables/tt/gmid_summary.csv)
WIRE = "{wire_cap*wire_scale*cap_scale}"


def pi_controls(code):
    """sel_i, sel_q, th15..th0 as node names for a code (doc/interfaces.md, 'Interpolator code')."""
    quadrant, step = code >> 4, code & 15
    sel_i, sel_q = [(0, 0), (1, 0), (1, 1), (0, 1)][quadrant]
    on_q = step if quadrant in (0, 2) else 16 - step
    node = lambda b: "vdd" if b else "0"  # noqa: E731
    return " ".join([node(sel_i), node(sel_q)] + [node(j < on_q) for j in range(15, -1, -1)])


def receive_path():
    """The lane's receive path as rx_lane wires it, with one deserialiser tree."""
    boost = " ".join("vdd" if (BOOST >> b) & 1 else "0" for b in (3, 2, 1, 0))
    lines = [
        "Xbias iref vbn vdd 0 bias",
        "Xterm padp padn 0 tp tn vdd 0 rx_term",
        f"Xc1 tp tn c1p c1n {boost} vbn vdd 0 ctle_stage",
        f"Xc2 c1p c1n c2p c2n {boost} vbn vdd 0 ctle_stage",
        "Xbuf c2p c2n sp sn vbn vdd 0 gain_buf",
        "Rcm1 sp vmid {20e3*res_scale}", "Rcm2 sn vmid {20e3*res_scale}",
        "Xsd0 sp sn vmid vmid ck sd0 sd0b vmid vmid vdd 0 slicer",
        "Xsd1 sp sn vmid vmid ckb sd1 sd1b vmid vmid vdd 0 slicer",
        "Xse0 sp sn vmid vmid ck se0 se0b vmid vmid vdd 0 slicer nth=8",
        "Xse1 sp sn vmid vmid ckb se1 se1b vmid vmid vdd 0 slicer nth=8",
        f"Xpi cki ckib ckq ckqb {pi_controls(PI_CODE)} ck ckb vbn vdd 0 pi",
        "Xdv4 ck ckb ck4 ck4b vdd 0 div2",
        "Xdv2 ck4 ck4b clk2g clk2gb vdd 0 div2",
        "Xrd0 sd0b ck ckb sd0r vdd 0 retime_latch",
        "Xre0 se0b ck ckb se0r vdd 0 retime_latch",
        "Xdd sd0r sd1 ck4 ck4b clk2g clk2gb d7 d6 d5 d4 d3 d2 d1 d0 vdd 0 deser_1to8",
        # the e tree's clock gates (12 fins on each ck4 phase, 24 on each clk2g phase) and its two stream inputs
        f"Cte1 ck4 0 {12 * GATE_FIN:.4e}", f"Cte2 ck4b 0 {12 * GATE_FIN:.4e}",
        f"Cte3 clk2g 0 {24 * GATE_FIN:.4e}", f"Cte4 clk2gb 0 {24 * GATE_FIN:.4e}",
        f"Cte5 se0r 0 {4 * GATE_FIN:.4e}", f"Cte6 se1 0 {4 * GATE_FIN:.4e}",
        *[f"Cld{k} d{k} 0 1f" for k in range(8)], "Cclk clk2g 0 2f",
    ]
    nets = ["vbn", "tp", "tn", "c1p", "c1n", "c2p", "c2n", "sp", "sn", "vmid", "sd0", "sd1", "se0", "se1", "sd0b",
            "sd1b", "se0b", "se1b", "ck", "ckb",
            "ck4", "ck4b", "clk2g", "clk2gb", "sd0r", "se0r"]
    lines += [f"Cw_{n} {n} 0 {WIRE}" for n in nets]
    return "\n".join(lines)


def pad_cm(setup):
    """The receiver pads' common mode (.op of rx_term): the transmitter's EMFs sit there, so nothing flows at idle."""
    body = ["Vdd vdd 0 {vdd}", "Xterm padp padn 0 tp tn vdd 0 rx_term", ".control", "op",
            "let cm = v(padp)", "echo pad_cm $&cm", "echo dabrel_end_of_run", ".endc"]
    log = setup.run("pad_cm", setup.deck("pad common mode", "\n".join(body), levels=False))
    return float(next(line.split()[1] for line in log.splitlines() if line.startswith("pad_cm ")))


def rtl_cycles(folder):
    """clk2g cycles from a byte's capture to the edge that registers its word, per byte position (Icarus)."""
    src = ROOT / "rtl" / "rx_capture.sv"
    if not src.exists():
        raise SimFailed("rtl/rx_capture.sv does not exist: the RTL part cannot be counted")
    vvp = Path(folder) / "latency_tb.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-o", str(vvp), str(ROOT / "benches" / "latency_tb.sv"), str(src)],
                          text=True, capture_output=True)
    if done.returncode:
        raise SimFailed(f"iverilog: {done.stderr.strip()[:300]}")
    done = subprocess.run(["vvp", "-n", str(vvp)], text=True, capture_output=True)
    found = dict(re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout))
    if done.returncode or "cycles_byte0" not in found or int(found.get("mismatches", 1)) != 0:
        raise SimFailed(f"latency_tb: exit {done.returncode}; {done.stdout.strip()[-300:]}")
    return [float(found[f"cycles_byte{k}"]) for k in range(4)]


def transient(setup, cm, shift, name, reuse=False):
    """The receive path's run with the transmitter's start moved by `shift` (s); returns raw, bits, start."""
    p = setup.params
    ui = 1.0 / p["data_rate"]
    bits = transmitter.prbs7(RUN_UI)
    start = IDLE_UI * ui + shift
    stop = IDLE_UI * ui + RUN_UI * ui
    saved = " ".join(["v(padp)", "v(padn)", "v(sp)", "v(sn)", "v(ck)", "v(ckb)", "v(clk2g)"] +
                     [f"v(d{k})" for k in range(8)])
    # the bias starts at its operating point, as in the lane bench: from rest its 200 fF filter charges on the
    # 20 uA for about 6 ns, and at ff the run stopped at 6.2 ns with "timestep too small" at iref (CI run of
    # commit 429bbdb; doc/notes.md)
    vbn = bias_vbn(setup)
    body = ["Vdd vdd 0 pwl(0 0 100p {vdd})", "Iref vdd iref 20u",
            transmitter.sources(bits, ui, start, p, cm=cm), "Rpadp txp padp 0.001", "Rpadn txn padn 0.001",
            clock_sources(p), receive_path(), f".ic v(iref)={vbn:.4f} v(vbn)={vbn:.4f}", ".options method=gear",
            ".control", "set filetype=binary",
            f"save {saved}", f"tran 0.5p {stop:.6e} 0 {STEP_CAP_BY_CORNER.get(setup.corner, STEP_CAP)} uic",
            f"write {name}.raw {saved}",
            "echo dabrel_end_of_run", ".endc"]
    level = (ROOT / "blocks" / "deser_1to8.sp").read_text()  # the one level it needs (rx_lane is not instantiated)
    if not reuse:
        setup.run(name, setup.deck("latency: pad to the 1:8 output", level + "\n" + "\n".join(body), levels=False),
                  minutes=30)
    return read_raw(setup.folder / f"{name}.raw"), bits, start


def analyse(setup, raw, bits, start):
    """Bytes, their alignment and the parts of the latency for each checked byte (see the module's text);
    None when fewer than MIN_BYTES bytes were captured after the clocks started."""
    vdd = setup.params["vdd"]
    ui = 1.0 / setup.params["data_rate"]
    nbits = len(bits)
    t = raw["time"]
    half = vdd / 2

    # start of each bit's UI at the pad: transmitter boundary + the delay to the pads' differential zero crossing
    vpad = raw["v(padp)"] - raw["v(padn)"]
    zc = np.sort(np.concatenate([crossings(t, vpad, 0.0, True), crossings(t, vpad, 0.0, False)]))
    n_tr = np.nonzero(bits[1:] != bits[:-1])[0] + 1  # bit n differs from bit n-1: a crossing at its start
    bounds = start + n_tr * ui
    near = [zc[np.argmin(np.abs(zc - b))] - b for b in bounds if np.min(np.abs(zc - b)) < ui / 2]
    pad_delay = float(np.median(near))

    # bytes at clk2g falling, aligned to the bits sent
    cap = crossings(t, raw["v(clk2g)"], half, rising=False)
    cap = cap[2:]                                  # the divider chain's first edges
    cap = cap[cap > start + 16 * ui]               # the first bits have reached the 1:8 output
    cap = cap[cap > SETTLE_S]                      # the lane has settled from rest
    vals = np.array([[np.interp(e, t, raw[f"v(d{k})"]) for k in range(8)] for e in cap])
    got = (vals > half).astype(np.int8)
    marginal = int(np.count_nonzero((vals > 0.2 * vdd) & (vals < 0.8 * vdd)))
    # consecutive captures hold consecutive bytes: byte k holds bits base + 8k ... base + 8k + 7 (the capture times
    # alone cannot name them: the clocks still drift while the interpolator settles)
    best = None
    for base in range(-8 * len(cap), nbits):
        first = base + 8 * np.arange(len(cap))
        ok = (first >= 0) & (first + 8 <= nbits)
        if ok.sum() < MIN_BYTES:
            continue
        lat = cap[ok] - (start + first[ok] * ui)
        if lat.min() <= 0 or lat.max() >= 64 * ui:  # PRBS7 repeats every 127 UI: the latency lies in (0, 64 UI)
            continue
        want = np.array([bits[f:f + 8] for f in first[ok]])
        err = int(np.count_nonzero((want != got[ok]).any(axis=1)))
        if best is None or err < best[0] or (err == best[0] and ok.sum() > best[2].sum()):
            best = (err, base, ok)
    if best is None:
        return None
    errors, base, ok = best
    first = base + 8 * np.arange(len(cap))

    # pad to slicer inputs: the differential zero crossing at the slicer inputs that follows each pad crossing
    vs = raw["v(sp)"] - raw["v(sn)"]
    t0, t1 = start + first[ok].min() * ui, start + (first[ok].max() + 8) * ui
    zs = np.sort(np.concatenate([crossings(t, vs, 0.0, True), crossings(t, vs, 0.0, False)]))
    zp = zc[(zc > t0) & (zc < t1)]
    lags = [zs[zs > z][0] - z for z in zp if np.any(zs > z)]
    front = float(np.median(lags))

    # per checked byte: its q0 bit's start at the pad, the edge that sampled it (the ck or ckb edge inside its UI at
    # the slicer inputs), its launch (clk2g rising) and its capture (clk2g falling)
    edges = np.sort(np.concatenate([crossings(t, raw["v(ck)"], half, True), crossings(t, raw["v(ckb)"], half, True)]))
    rise = crossings(t, raw["v(clk2g)"], half, rising=True)
    qs = [raw[f"v(d{k})"] for k in range(8)]
    rows = []
    for e, f in zip(cap[ok], first[ok]):
        t_pad = start + f * ui + pad_delay
        centre = t_pad + front + ui / 2           # the middle of the bit's UI at the slicer inputs
        sample = edges[np.argmin(np.abs(edges - centre))]
        launch = rise[rise < e][-1]
        span = (t > launch) & (t < e)
        settle = launch
        for v in qs:
            flips = np.nonzero(np.diff((v[span] > half).astype(np.int8)))[0]
            if len(flips):
                settle = max(settle, t[span][flips[-1] + 1])
        offset = sample - centre                   # positive: this run samples later than the eye's centre
        rows.append((e - t_pad - offset, sample - t_pad - offset, launch - sample, e - launch, e - settle, offset))
    rows = np.array(rows)
    return {"pad_delay": pad_delay, "front": front, "errors": errors, "marginal": marginal, "bytes": int(ok.sum()),
            "rows": rows}


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--wire-scale", type=float, default=None)
    ap.add_argument("--folder", default=None)
    ap.add_argument("--reuse", action="store_true", help="analyse the folder's last runs again (no simulation)")
    args = ap.parse_args()
    setup = Setup.from_environment(args.corner, folder=args.folder or f"/tmp/dabrel/deser/latency_{args.corner}")
    if args.wire_scale is not None:
        setup.header = re.sub(r"(?m)^\.param wire_scale=\S+$", f".param wire_scale={args.wire_scale:g}", setup.header)
        setup.params["wire_scale"] = args.wire_scale
    p = setup.params
    ui = 1.0 / p["data_rate"]
    level = (ROOT / "blocks" / "deser_1to8.sp").read_text()
    try:
        cycles = rtl_cycles(setup.folder)
        cm = pad_cm(setup)
        # first run: the transmitter's start as it falls; if its sampling edges lie more than a quarter UI from the
        # eye's centre or a byte is wrong, a second run moves the transmitter by the measured offset, as the CDR
        # would move the clocks, and only the second run counts
        shift = 0.0
        res = analyse(setup, *transient(setup, cm, shift, "latency", args.reuse))
        if res is None or res["errors"] or res["marginal"] or abs(res["rows"][:, 5].mean()) > ui / 4:
            if res is not None:
                print(f"first_run_offset_ps = {res['rows'][:, 5].mean() * 1e12:.1f}")
                print(f"first_run_byte_errors = {res['errors']}")
                shift = float(np.round(res["rows"][:, 5].mean() * 2e12) / 2e12)
            else:
                shift = ui / 2
            saved_shift = setup.folder / "latency_centred.shift"   # --reuse analyses the run with the shift it had
            if args.reuse and saved_shift.exists():
                shift = float(saved_shift.read_text())
            elif not args.reuse:
                saved_shift.write_text(f"{shift:.6e}\n")
            res = analyse(setup, *transient(setup, cm, shift, "latency_centred", args.reuse))
    except SimFailed as err:
        print(f"latency bench stopped: {err}", file=sys.stderr)
        raise SystemExit(1)
    if res is None:
        print(f"latency bench stopped: fewer than {MIN_BYTES} bytes captured after the clocks started", file=sys.stderr)
        raise SystemExit(1)
    rows, errors, marginal = res["rows"], res["errors"], res["marginal"]
    worst = float(rows[:, 0].max())
    rtl_ns = cycles[0] * (8 * ui) * 1e9            # the clk2g period is 8 UI
    print(f"corner = {setup.corner}")
    print(f"netlist_sha1 = {hashlib.sha1((setup.leaves + level).encode()).hexdigest()[:12]}")
    print(f"wire_scale = {p['wire_scale']:g}")
    print(f"tx_shift_ps = {shift * 1e12:.1f}")
    print(f"bytes_checked = {res['bytes']}")
    print(f"byte_errors = {errors}")
    print(f"marginal_bits = {marginal}")
    print(f"pad_delay_ps = {res['pad_delay'] * 1e12:.1f}")
    print(f"pad_to_slicer_ps = {res['front'] * 1e12:.1f}")
    print(f"sample_offset_ps = {rows[:, 5].mean() * 1e12:.1f}")
    print(f"pad_to_sample_ns = {rows[:, 1].max() * 1e9:.4f}")
    print(f"sample_to_launch_ns = {rows[:, 2].max() * 1e9:.4f}")
    print(f"launch_to_capture_ns = {rows[:, 3].max() * 1e9:.4f}")
    print(f"capture_setup_ps = {rows[:, 4].min() * 1e12:.1f}")
    print(f"analog_ns = {worst * 1e9:.4f}")
    print(f"rtl_cycles = {cycles[0]:.2f}")
    print(f"rtl_ns = {rtl_ns:.4f}")
    print(f"total_ns = {worst * 1e9 + rtl_ns:.4f}")
    print(f"cpu_s = {cpu_seconds():.1f}")
    if errors or marginal:
        print(f"latency bench: {errors} checked bytes wrong, {marginal} marginal bits", file=sys.stderr)
        raise SystemExit(1)


if __name__ == "__main__":
    main()
