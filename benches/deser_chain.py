"""Chain run of the deserialiser (first-light review F1): retiming by logic, shown at a corner and a wire scale.

The deck: two data slicers (D0 on ck, D1 on ckb) on one differential input, the even slicer's retiming latch, the
divider chain (ck -> ck4 -> clk2g) and one deser_1to8, wired as rx_lane wires them; ideal complementary 8 GHz ck/ckb
with the bench's 15 ps edges (tx_edge); the second tree's clock gates as a capacitance on ck4, ck4b, clk2g, clk2gb
(54 aF a gate fin, the fins counted from deser_1to2's netlist); 1 fF on each output and 2 fF on clk2g (the logic's
capture inputs, as the lane bench loads them); every net between blocks with its wire load.
The input is PRBS7 at 16 Gb/s, each bit centred on its sampling edge, its amplitude drawn per bit (fixed seed) from
+-5, +-35 and +-300 mV, so that slow decisions (a few mV, near metastability) sit next to fast ones, which is what
narrows the window between the two streams. The run starts from rest (uic, supply ramp) and checks every byte
captured at clk2g falling after the start-up against the bits sent (one alignment for the whole run).
Clock stop (design review T5): after the checked bytes the clocks stop, ck low and ckb high, late in the first ck
low phase (past the last rising edge's effects) in which clk2g is low, and stay stopped for --stop-ns (20 ns). A
bench-only latch (a behavioural current source into 1 fF) holds the stop. At the stop's end the bench prints each
output's distance from its nearer rail (q0..q7 and clk2g: stop_rail_dist_*_mv, the largest stop_rail_dist_max_mv,
the limit of 10 % of vdd stop_rail_limit_mv), the same for the divider chain's other outputs (ck4, ck4b, clk2gb:
stop_rail_dist_divider_max_mv), how many of these changed during the stop, how many outputs held a 1 (the data
run on past the stop, so that the held byte has both levels; a byte of one level fails the run), and the stop's
length.
--stop-high stops with clk2g high instead (figures only: the outputs are kept while clk2g is low).

Printed (name = number): bytes checked and byte errors; at the first stage, the distance from the last change of
either stream (50 %) to the sampling edge (the mean of the ck4/ck4b 50 % crossings) and from it to the next change,
the smallest over the run (setup_s1_ps, hold_s1_ps); the same at the second stage (inputs against clk2g edges) and at
the output (q[7:0] against clk2g falling, where the logic captures); the dynamic nodes of four cells and the
outputs of latch E over their hold times: the largest change of a held level (droop_mv, leakage and input coupling;
the check at ss, 100 C) and the smallest distance of a held level from vdd/2 (held_from_trip_mv); the clock stop's
figures; transistor counts; cpu_s. Every figure but the stop's is taken before the stop.
These distances are window margins. A second, short deck measures the sampling latches' own setup and hold (one
deser_1to2 at 4 GHz, din's change swept across ck's edges in 1 ps steps: latch_setup_ps, latch_hold_ps; a negative
hold means the old value is kept even when din changes that long before the edge), and the first stage's true
margins are printed as margin_s1_setup_ps = setup_s1_ps - latch_setup_ps and margin_s1_hold_ps likewise.

Run by hand: python3 benches/deser_chain.py --corner ss --wire-scale 2 [--folder /tmp/dabrel/deser/x] [--reuse]
(--reuse reads the folder's last chain.raw again instead of running the chain; the aperture deck always runs).
Exits non-zero when a simulation fails, a byte is wrong, a bit is marginal at its capture, or an output ends the
clock stop farther than 10 % of vdd from its rail, changed during it, or held a byte of one level.
"""
import argparse
import hashlib
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from spice import ROOT, Setup, SimFailed, crossings, cpu_seconds, device_counts, read_raw  # noqa: E402
import transmitter  # noqa: E402

START_UI = 24      # the divider chain and the first bytes settle (ideal clocks from t = 0)
BITS = 200         # PRBS7 bits sent after START_UI
MORE_BITS = 64     # PRBS7 sent on, unchecked, past the clock stop's request: the byte held in the stop has 0s and 1s
AMPS = (0.005, 0.035, 0.300)  # half the differential input, V
# slicer input common mode: gain_buf's output common mode at the corner (an own op of rx_term, two
# ctle_stage and gain_buf, 2026-12-20: 0.498 V tt, 0.444 V ss, 0.557 V ff)
CM = {"tt": 0.498, "ss": 0.444, "ff": 0.557}
GATE_FIN = 54e-18  # gate capacitance of one lvt fin (slicer header, sizing/tables/tt/gmid_summary.csv)
WIRE = "{wire_cap*wire_scale*cap_scale}"
STOP_NS = 20.0     # clock stop (design review T5)
RAIL_SHARE = 0.10  # an output ends the stop within this share of vdd from its rail


def clock_fins(leaves):
    """Gate fins of one deser_1to2 on its ck and on its ckb port: {'ck': n, 'ckb': n}."""
    fins, inside = {"ck": 0, "ckb": 0}, False
    for line in leaves.splitlines():
        words = line.split("$")[0].split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = words[1].lower() == "deser_1to2"
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "nN" and words[2] in fins:
            fins[words[2]] += int(next(w for w in words if w.startswith("nfin=")).split("=")[1])
    return fins


def deck_body(p, bits, amps, ui, t0, stop, cm, fins, stop_request, stop_high=False):
    """Sources, the chain and the loads."""
    period = 2 * ui
    ramp = p["tx_edge"] / 0.8
    width = period / 2 - ramp
    # ck rises at t0 + n*period (the even bits' sampling edges), ckb half a period later
    ck = f"Vckr ckr 0 pulse(0 {{vdd}} {t0 - ramp / 2:.6e} {ramp:.6e} {ramp:.6e} {width:.6e} {period:.6e})"
    ckb = f"Vckbr ckbr 0 pulse({{vdd}} 0 {t0 - ramp / 2:.6e} {ramp:.6e} {ramp:.6e} {width:.6e} {period:.6e})"
    # clock stop: the latch sets in the window 0.8 to 0.9 of a period (ck fully low, the last rising edge's effects
    # past) once clk2g is low, after stop_request; ck then stays low and ckb high
    phase = f"((time-{t0:.6e})/{period:.6e}-floor((time-{t0:.6e})/{period:.6e}))"
    stop_lines = [
        ck, ckb, "Cstop stopped 0 1f",
        f"Bstop 0 stopped I=(((time>{stop_request:.6e})&&(v(clk2g){'>' if stop_high else '<'}{{vdd}}/2)&&({phase}>0.8)&&({phase}<0.9))"
        "||(v(stopped)>0.5)) ? 1e-3*(1-v(stopped)) : -1e-4*v(stopped)",
        "Bck ck 0 V=v(ckr)*(1-v(stopped))",
        "Bckb ckb 0 V=v(ckbr)+({vdd}-v(ckbr))*v(stopped)",
    ]
    # bit n is sampled at t0 + (START_UI + n)*ui: the differential input holds it from half a UI before to half after
    edge = 20e-12
    pts = [(0.0, 0.0)]
    last = 0.0
    for n, (b, a) in enumerate(zip(bits, amps)):
        level = a if b else -a
        tb = t0 + (START_UI + n) * ui - ui / 2
        pts += [(tb - edge / 2, last), (tb + edge / 2, level)]
        last = level
    pwl_p = " ".join(f"{t:.6e} {cm + v / 2:.6e}" for t, v in pts)
    pwl_n = " ".join(f"{t:.6e} {cm - v / 2:.6e}" for t, v in pts)
    lines = [
        "Vdd vdd 0 pwl(0 0 50p {vdd})", *stop_lines,
        f"Vinp inp 0 pwl({pwl_p})", f"Vinn inn 0 pwl({pwl_n})", f"Vth vth 0 {cm}",
        "Xsd0 inp inn vth vth ck sd0 sd0b vth vth vdd 0 slicer",
        "Xsd1 inp inn vth vth ckb sd1 sd1b vth vth vdd 0 slicer",
        "Xrd0 sd0b ck ckb sd0r vdd 0 retime_latch",
        "Xdv4 ck ckb ck4 ck4b vdd 0 div2",
        "Xdv2 ck4 ck4b clk2g clk2gb vdd 0 div2",
        "Xt sd0r sd1 ck4 ck4b clk2g clk2gb q7 q6 q5 q4 q3 q2 q1 q0 vdd 0 deser_1to8",
        *[f"Cld{k} q{k} 0 1f" for k in range(8)], "Cclk clk2g 0 2f",
        # the second tree: stage 1's two cells take ck4 on ckb and ck4b on ck, stage 2's four clk2g on ck
        f"Ct2a ck4 0 {2 * fins['ckb'] * GATE_FIN:.4e}", f"Ct2b ck4b 0 {2 * fins['ck'] * GATE_FIN:.4e}",
        f"Ct2c clk2g 0 {4 * fins['ck'] * GATE_FIN:.4e}", f"Ct2d clk2gb 0 {4 * fins['ckb'] * GATE_FIN:.4e}",
        # the error slicers' retiming latch on ck, ckb (two gate fins each) and the lane's other loads are the
        # interpolator's business; each slicer's threshold and trim pairs have their gates at the input common mode
        *[f"Cw_{n} {n} 0 {WIRE}" for n in ("ck", "ckb", "sd0", "sd0b", "sd1", "sd1b", "sd0r", "ck4", "ck4b",
                                           "clk2g", "clk2gb", "inp", "inn")],
    ]
    dyn = [f"v(xt.{c}.{n})" for c in ("xs1a", "xs1b", "xs2a0", "xs2b1") for n in ("a", "b", "c", "d")]
    saved = " ".join(["v(ck)", "v(ckb)", "v(stopped)", "v(ck4)", "v(ck4b)", "v(clk2g)", "v(clk2gb)", "v(sd0r)", "v(sd1)",
                      "v(xt.s1a0)", "v(xt.s1a1)", "v(xt.s1b0)", "v(xt.s1b1)"] +
                     [f"v(q{k})" for k in range(8)] + dyn)
    lines += [".options method=gear", ".control", "set filetype=binary", f"save {saved}",
              f"tran 0.5p {stop:.6e} 0 1p uic", f"write chain.raw {saved}", "echo dabrel_end_of_run", ".endc"]
    return "\n".join(lines)


def changes(t, v, level):
    """Times at which v crosses level, either way, sorted."""
    return np.sort(np.concatenate([crossings(t, v, level, True), crossings(t, v, level, False)]))


def window(change_sets, edges):
    """Smallest distance from the last change (any of the nets) to each edge, and from each edge to the next."""
    allc = np.sort(np.concatenate(change_sets))
    setup, hold = [], []
    for e in edges:
        before, after = allc[allc < e], allc[allc >= e]
        if len(before):
            setup.append(e - before[-1])
        if len(after):
            hold.append(after[0] - e)
    return min(setup), min(hold)


def pair_edges(t, v, vb, level):
    """The clock's edges at a cell that takes both phases: each crossing of v with the nearest crossing of vb, averaged."""
    e, eb = changes(t, v, level), changes(t, vb, level)
    near = eb[np.clip(np.searchsorted(eb, e), 1, len(eb) - 1) - 1]
    near2 = eb[np.clip(np.searchsorted(eb, e), 0, len(eb) - 1)]
    pick = np.where(np.abs(near - e) < np.abs(near2 - e), near, near2)
    return (e + pick) / 2


def droop(t, v, edges_open, edges_close, vdd):
    """A dynamic node over the times it holds (30 ps after the edge that closes it, past its clock feedthrough, to
    10 ps before the edge that opens it; its clock edges last about 10 ps): the largest change of a settled level
    (leakage and coupling from its input), and the smallest distance of the held level from vdd/2."""
    worst, closest = 0.0, vdd / 2
    for c in edges_close:
        later = edges_open[edges_open > c + 40e-12]
        if not len(later):
            continue
        span = (t >= c + 30e-12) & (t <= later[0] - 10e-12)
        if not span.any():
            continue
        a, b = np.interp([c + 30e-12, later[0] - 10e-12], t, v)
        if min(a, b) > 0.8 * vdd or max(a, b) < 0.2 * vdd:  # only settled levels
            worst = max(worst, abs(b - a))
        held = v[span]
        closest = min(closest, float(np.min(np.abs(held - vdd / 2))))
    return worst, closest


def aperture(setup, name="aperture"):
    """The sampling latches' own setup and hold (la samples at ck falling, ld at ck rising) in ONE deser_1to2 at 4 GHz
    with the first stage's loads: ideal ck/ckb with 10 ps edges (10-90 %), din with 20 ps edges. At each clock edge k
    din toggles at edge_k + offset_k; the offsets sweep from -40 to +30 ps in 1 ps steps, and the held level of la's
    or ld's node 60 ps after the edge says which value was taken. Returns (setup, hold) in seconds, the worse of the
    two latches: setup = how long before the edge the latest change still taken lies (every earlier one is taken too),
    hold = how long after the edge the earliest change not taken lies (no later one is taken); either may be negative."""
    period, ramp, dramp = 250e-12, 10e-12 / 0.8, 20e-12 / 0.8
    offsets = np.arange(-40e-12, 30.5e-12, 1e-12)
    t0 = 500e-12
    # edge k at t0 + k*period/2: k even = ck rising (ld), k odd = ck falling (la)
    ck = f"Vck ck 0 pulse(0 {{vdd}} {t0 - ramp / 2:.6e} {ramp:.6e} {ramp:.6e} {period / 2 - ramp:.6e} {period:.6e})"
    ckb = f"Vckb ckb 0 pulse({{vdd}} 0 {t0 - ramp / 2:.6e} {ramp:.6e} {ramp:.6e} {period / 2 - ramp:.6e} {period:.6e})"
    edges = t0 + np.arange(2 * len(offsets)) * period / 2
    offs = np.repeat(offsets, 2)             # each offset once at a rising and once at a falling edge
    pts, level = [(0.0, 0.0)], 0.0
    for e, o in zip(edges, offs):
        tc = e + o
        new = 0.0 if level else 1.0
        pts += [(tc - dramp / 2, level), (tc + dramp / 2, new)]
        level = new
    pwl = " ".join(f"{t:.6e} {v:.3f}" for t, v in pts)
    stop = edges[-1] + period
    body = ["Vdd vdd 0 {vdd}", ck, ckb, f"Bdin din 0 V=v(dn)*{{vdd}}", f"Vdn dn 0 pwl({pwl})",
            "Xc din ck ckb q0 q1 vdd 0 deser_1to2", "Cq0 q0 0 1f", "Cq1 q1 0 1f",
            *[f"Cw_{n} {n} 0 {WIRE}" for n in ("ck", "ckb", "din")],
            ".options method=gear", ".control", "set filetype=binary", "save v(xc.a) v(xc.d) v(din)",
            f"tran 0.5p {stop:.6e} 0 1p uic", f"write {name}.raw v(xc.a) v(xc.d) v(din)", "echo dabrel_end_of_run",
            ".endc"]
    setup.run(name, setup.deck("sampling latch aperture", "\n".join(body), levels=False), minutes=10)
    raw = read_raw(setup.folder / f"{name}.raw")
    t, vdd = raw["time"], setup.params["vdd"]
    took = {0: {}, 1: {}}                    # edge kind (0 rising: ld, 1 falling: la) -> offset -> new value taken
    before = 0.0
    for k, (e, o) in enumerate(zip(edges, offs)):
        after = 0.0 if before else 1.0      # din before and after this edge's toggle
        node = raw["v(xc.d)"] if k % 2 == 0 else raw["v(xc.a)"]
        held = 0.0 if np.interp(e + 60e-12, t, node) > vdd / 2 else 1.0   # the node holds not din
        if k >= 4:                            # past the start-up
            took[k % 2][round(o * 1e12)] = held == after
        before = after
    setup_t, hold_t = -np.inf, -np.inf
    for kind in (0, 1):
        offs_ps = sorted(took[kind])
        # setup: the latest change (largest offset) up to which every change is taken
        last_new = max(o for o in offs_ps if all(took[kind][p] for p in offs_ps if p <= o))
        # hold: the earliest change (smallest offset) from which no change is taken
        first_old = min(o for o in offs_ps if not any(took[kind][p] for p in offs_ps if p >= o))
        setup_t, hold_t = max(setup_t, -last_new * 1e-12), max(hold_t, first_old * 1e-12)
    return setup_t, hold_t


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--wire-scale", type=float, default=None)
    ap.add_argument("--folder", default=None)
    ap.add_argument("--reuse", action="store_true", help="analyse the folder's last chain.raw again (no simulation)")
    ap.add_argument("--stop-ns", type=float, default=STOP_NS, help="the clock stop's length after the checked bytes")
    ap.add_argument("--stop-high", action="store_true",
                    help="stop with clk2g high instead of low (a case outside T5's test: figures only)")
    args = ap.parse_args()
    setup = Setup.from_environment(args.corner, folder=args.folder or f"/tmp/dabrel/deser/chain_{args.corner}")
    if args.wire_scale is not None:
        setup.header = re.sub(r"(?m)^\.param wire_scale=\S+$", f".param wire_scale={args.wire_scale:g}", setup.header)
        setup.params["wire_scale"] = args.wire_scale
    p = setup.params
    vdd = p["vdd"]
    ui = 1.0 / p["data_rate"]
    rng = np.random.default_rng(7)
    bits = transmitter.prbs7(BITS + MORE_BITS)
    amps = np.concatenate([rng.choice(AMPS, size=BITS), rng.choice(AMPS, size=MORE_BITS)])
    t0 = 40e-12
    stop_request = t0 + (START_UI + BITS + 24) * ui
    stop = stop_request + 4 * 2 * ui + args.stop_ns * 1e-9  # the stop sets within four ck periods of the request
    level = (ROOT / "blocks" / "deser_1to8.sp").read_text()  # the one level it needs (rx_lane is not instantiated)
    fins = clock_fins(setup.leaves)
    text = setup.deck(f"deserialiser chain run, wire_scale {p['wire_scale']:g}",
                      level + "\n" + deck_body(p, bits, amps, ui, t0, stop, CM[setup.corner], fins, stop_request,
                                                     args.stop_high),
                      levels=False)
    try:
        if not args.reuse:
            setup.run("chain", text, minutes=30)
    except SimFailed as err:
        print(f"deser chain stopped: {err}", file=sys.stderr)
        raise SystemExit(1)
    whole = read_raw(setup.folder / "chain.raw")
    half = vdd / 2
    set_at = crossings(whole["time"], whole["v(stopped)"], 0.5, True)
    if not len(set_at):
        print("deser chain: the clock stop never set", file=sys.stderr)
        raise SystemExit(1)
    t_stop = set_at[0]
    # every figure but the stop's from the run before the stop
    raw = {k: v[whole["time"] <= t_stop] for k, v in whole.items()}
    t = raw["time"]

    # bytes at clk2g falling; bit n (sent) is sampled at t0 + (START_UI + n) ui
    cap = crossings(t, raw["v(clk2g)"], half, rising=False)
    cap = cap[cap > t0 + (START_UI + 16) * ui]
    got = np.array([[np.interp(e, t, raw[f"v(q{k})"]) > half for k in range(8)] for e in cap], dtype=np.int8)
    marginal = sum(int(np.count_nonzero((np.interp(e, t, raw[f"v(q{k})"]) > 0.2 * vdd) &
                                        (np.interp(e, t, raw[f"v(q{k})"]) < 0.8 * vdd))) for e in cap for k in range(8))
    # the byte captured at edge e holds 8 bits sampled before it; find the sent index of its q0 (one offset for all)
    best = None
    for lag in range(8, 64):
        first = np.round((cap - t0) / ui).astype(int) - START_UI - lag
        ok = (first >= 0) & (first + 8 <= BITS)
        if ok.sum() < 8:
            continue
        want = np.array([bits[f:f + 8] for f in first[ok]])
        err = int(np.count_nonzero((want != got[ok]).any(axis=1)))
        if best is None or err < best[0]:
            best = (err, lag, int(ok.sum()))
    errors, lag, nbytes = best
    print(f"corner = {setup.corner}")
    print(f"netlist_sha1 = {hashlib.sha1((setup.leaves + level).encode()).hexdigest()[:12]}")
    print(f"wire_scale = {p['wire_scale']:g}")
    print(f"bytes_checked = {nbytes}")
    print(f"byte_errors = {errors}")
    print(f"marginal_bits = {marginal}")
    print(f"latency_to_capture_ui = {lag}")

    # first stage: both streams against the ck4 edges at the cells (mean of the ck4 and ck4b crossings)
    late = t0 + (START_UI + 4) * ui
    edges1 = pair_edges(t, raw["v(ck4)"], raw["v(ck4b)"], half)
    edges1 = edges1[(edges1 > late) & (edges1 < t[-1] - 4 * ui)]
    streams = [changes(t, raw["v(sd0r)"], half), changes(t, raw["v(sd1)"], half)]
    s1 = window(streams, edges1)
    # second stage: the four stage-1 outputs against clk2g edges
    edges2 = pair_edges(t, raw["v(clk2g)"], raw["v(clk2gb)"], half)
    edges2 = edges2[(edges2 > late + 8 * ui) & (edges2 < t[-1] - 8 * ui)]
    s2 = window([changes(t, raw[f"v(xt.{s})"], half) for s in ("s1a0", "s1a1", "s1b0", "s1b1")], edges2)
    # output: q[7:0] against clk2g falling (the logic's capture)
    cap2 = cap[cap < t[-1] - 8 * ui]
    so = window([changes(t, raw[f"v(q{k})"], half) for k in range(8)], cap2)
    for name, (su, ho) in (("s1", s1), ("s2", s2), ("out", so)):
        print(f"setup_{name}_ps = {su * 1e12:.1f}")
        print(f"hold_{name}_ps = {ho * 1e12:.1f}")
    try:
        lsu, lho = aperture(setup)
    except SimFailed as err:
        print(f"deser chain stopped: {err}", file=sys.stderr)
        raise SystemExit(1)
    print(f"latch_setup_ps = {lsu * 1e12:.1f}")
    print(f"latch_hold_ps = {lho * 1e12:.1f}")
    print(f"margin_s1_setup_ps = {(s1[0] - lsu) * 1e12:.1f}")
    print(f"margin_s1_hold_ps = {(s1[1] - lho) * 1e12:.1f}")
    # stream timing behind the first-stage window: changes after ckb rising
    ckb_r = crossings(t, raw["v(ckb)"], half, True)
    for name, ch in (("even_retimed", streams[0]), ("odd", streams[1])):
        ch = ch[ch > late]
        d = np.array([c - ckb_r[ckb_r <= c][-1] for c in ch if np.any(ckb_r <= c)])
        print(f"{name}_after_ckb_ps_min = {d.min() * 1e12:.1f}")
        print(f"{name}_after_ckb_ps_max = {d.max() * 1e12:.1f}")
    ck_r = crossings(t, raw["v(ck)"], half, True)
    d1 = np.array([e - ck_r[ck_r <= e][-1] for e in edges1])
    print(f"ck_to_ck4_ps = {d1.mean() * 1e12:.1f}")

    # dynamic nodes: droop over the hold time (each latch holds while its clock is in the other phase)
    c4r, c4f = crossings(t, raw["v(ck4b)"], half, True), crossings(t, raw["v(ck4b)"], half, False)
    cgr, cgf = crossings(t, raw["v(clk2g)"], half, True), crossings(t, raw["v(clk2g)"], half, False)
    worst, closest = 0.0, vdd / 2
    for cell, (rise, fall) in (("xs1a", (c4r, c4f)), ("xs1b", (c4r, c4f)), ("xs2a0", (cgr, cgf)),
                               ("xs2b1", (cgr, cgf))):
        # a and c are transparent while the cell's ck is high (they hold from ck falling to ck rising); b and d the other way
        for node, close, opn in (("a", fall, rise), ("c", fall, rise), ("b", rise, fall), ("d", rise, fall)):
            v = raw[f"v(xt.{cell}.{node})"]
            w, c = droop(t, v, opn[opn > late], close[close > late], vdd)
            worst, closest = max(worst, w), min(closest, c)
    # the outputs q4 to q7 are latch E's nodes of the second stage (kept while clk2g is low): from clk2g falling to rising
    for k in (4, 5, 6, 7):
        w, c = droop(t, raw[f"v(q{k})"], cgr[cgr > late], cgf[cgf > late], vdd)
        worst, closest = max(worst, w), min(closest, c)
    print(f"droop_mv = {worst * 1e3:.1f}")
    print(f"held_from_trip_mv = {closest * 1e3:.1f}")

    # clock stop: each output's distance from its nearer rail at the stop's end, and bits that changed during it
    tw = whole["time"]
    stop_fail = 0
    # the held byte: as it stands 150 ps after the stop (a stop with clk2g high may fall on its launch)
    t_held = t_stop + 150e-12
    print(f"stop_ns = {(tw[-1] - t_stop) * 1e9:.2f}")
    dist, changed = {}, 0
    for name in [f"q{k}" for k in range(8)] + ["clk2g"]:
        v = whole[f"v({name})"]
        end = float(v[-1])
        dist[name] = min(abs(end), abs(vdd - end))
        at_stop = float(np.interp(t_held, tw, v)) > half
        changed += int((end > half) != at_stop or len(changes(tw[tw > t_held], v[tw > t_held], half)) > 0)
        print(f"stop_rail_dist_{name}_mv = {dist[name] * 1e3:.2f}")
    # the divider chain's other outputs (inside the lane): div2 holds its state
    inner = {}
    for name in ("ck4", "ck4b", "clk2gb"):
        end = float(whole[f"v({name})"][-1])
        inner[name] = min(abs(end), abs(vdd - end))
        changed += int(len(changes(tw[tw > t_held], whole[f"v({name})"][tw > t_held], half)) > 0)
        print(f"stop_rail_dist_{name}_mv = {inner[name] * 1e3:.2f}")
    ones = sum(int(np.interp(t_held, tw, whole[f"v(q{k})"]) > half) for k in range(8))
    print(f"stop_ones_held = {ones}")
    print(f"stop_clk2g_level = {int(whole['v(clk2g)'][-1] > half)}")
    print(f"stop_rail_dist_max_mv = {max(dist.values()) * 1e3:.2f}")
    print(f"stop_rail_dist_divider_max_mv = {max(inner.values()) * 1e3:.2f}")
    print(f"stop_rail_limit_mv = {RAIL_SHARE * vdd * 1e3:.1f}")
    print(f"stop_bits_changed = {changed}")
    if (max(dist.values()) > RAIL_SHARE * vdd or max(inner.values()) > RAIL_SHARE * vdd or changed
            or (whole["v(clk2g)"][-1] > half) != args.stop_high or ones in (0, 8)):
        stop_fail = 1

    counts = device_counts(setup.leaves + "\n" + (ROOT / "blocks" / "deser_1to8.sp").read_text() +
                           "\n.subckt chain_top\nXa deser_1to8\nXb retime_latch\nXc div2\n.ends\n", "chain_top")
    print(f"transistors_deser_1to8 = {counts.get('deser_1to8', 0)}")
    print(f"transistors_retime_latch = {counts.get('retime_latch', 0)}")
    print(f"transistors_div2 = {counts.get('div2', 0)}")
    print(f"transistors_lane_share = {2 * counts.get('deser_1to8', 0) + 2 * counts.get('retime_latch', 0) + 2 * counts.get('div2', 0)}")
    print(f"cpu_s = {cpu_seconds():.1f}")
    if errors or marginal or stop_fail:
        raise SystemExit(1)


if __name__ == "__main__":
    main()
