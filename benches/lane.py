"""Benches `model` and `lane`: the model stage, then the whole receive lane in transistors, closed loop.

Run by signoff (bench `model`: `python3 benches/lane.py --bench model`; bench `lane`: `python3 benches/lane.py`, one
corner a run) or by hand: `python3 benches/lane.py --corner tt [--checked N] [--channel FILE] [--plot PNG]`.

The specification's run (the review of first light, F5):
  1. The model stage (model/bench.py, `model_stage`): block runs at the corner, the model, the C bring-ups, and
     the state that the logic trained on the model at +freq_offset_ppm from start phase 0: boost, dlev, the four
     trims, the interpolator code and the loop's integral, with the model's eye and sampling margin for that
     state. Bench `model` stops here. Until the model stage exists, bench `lane` chooses its own start state from
     block runs (model/blockruns.py): the boost code with the widest peak-distortion opening, the interpolator code
     whose edge lands on the pulse's best phase, the dlev code nearest the main cursor, trims 0, integral 0; it
     says so, and prints no agreement figures.
  2. The channel's delay, from a short transient of the channel netlist alone (its peak of one symbol), which sets
     the run's length: electrical idle, a settling preamble, the checked bits, and a tail of the channel's delay
     plus LANE_ALLOWANCE_UI for the lane (pad to the 1:8 output and the logic's capture) (F6).
  3. The transistor lane: the transmitter at +freq_offset_ppm from the bench clocks, the CDR closed through the
     logic's rx_capture, mm_pd, cdr_filter and pi_decode (rtl/cdr_cosim.sv in benches/lane_cosim.sv) by ngspice's
     d_cosim with Icarus, and dlev_adapt in the same loop driving the threshold DAC's code pins (review T9); the
     loop is held at the start state until the first preamble bits reach the 1:8 output.
  4. From the run: the bytes at clk2g falling (where the logic captures them), aligned to the transmitted
     sequence, errors over the checked bits with a marginal capture (between 20 and 80 % of vdd) counted as an
     error; the e bytes against the d bytes (e = 1 only where d = 1) with dlev; the latency measured (printed);
     the interpolator code's trajectory (span, peak to peak after the preamble); the eye at the slicer inputs
     folded on the transmitter's UI over the checked bits, at the pad-to-slicer delay measured in the run
     (height at the best phase, width at zero threshold); the sampling margin from the phase the CDR holds (the ck
     and ckb edges at the slicer clock pins over the checked bits); energy over the checked bits; the agreement
     with the model (|model - transistors| / transistors, %); the share of e = 1 on the ones, dlev's codes, the
     code's drift against the drift +freq_offset_ppm needs, and d_cosim's "behind vtime" messages.
Figures are printed as `name = number`; a failed simulation exits non-zero and prints no figure from it. A run whose
error slicers read alike on nearly every one (e share outside E_SHARE_VALID) carries no phase: it is void, prints
why and exits non-zero.
"""
import argparse
import datetime
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from spice import ROOT, Setup, SimFailed, crossings, cpu_seconds, device_counts, fail, read_raw  # noqa: E402
import transmitter  # noqa: E402
from model import blockruns  # noqa: E402

CHANNEL = ROOT / "channel" / "channel.sp"
IDLE_UI = 16            # electrical idle before the first bit (R10)
PREAMBLE_UI = 112       # settling preamble of PRBS7 before the checked bits
CHECKED_UI = 1016       # eight whole PRBS7 periods
LANE_ALLOWANCE_UI = 24  # pad -> capture at the 1:8 output: 15.8 UI measured at tt (2026-12-20, no channel, the
                        # bench's solver study), plus a byte; the run prints the latency it measured and the tail
                        # left after the last checked bit's capture, and a bit not captured counts as an error
E_SHARE_VALID = (10.0, 90.0)  # % of e = 1 on the ones for a vote that carries phase (review T9)
BEHIND = "XSPICE time is behind vtime"
CLOCK_START = blockruns.CLOCK_START  # first rising edge of the bench's I clock at vdd/2 (the model's reference too)
# Solver (the lane bench's solver studies, doc/notes.md): gear with KLU, a 2 ps step cap, and the transient's own
# truncation tolerance (trtol 7) kept with the logic's XSPICE devices in the deck (ngspice otherwise drops it to 1).
# The bench's clocks and transmitter are B-sources of time (no breakpoints), and the bias starts at its operating
# point. Against a 1 ps cap on the same deck (tt, interpolator code held, 16 ns): the same d decisions, the ck edges
# within 0.36 ps, the slicer inputs at the ck edges within 1.8 mV, the supply charge within 0.07 %, for 53 % fewer
# time points. A 3 ps cap (and 2.5 ps) stopped with "timestep too small" at ff at a ck edge, with or without the
# logic's co-simulation in the deck, so every corner runs at 2 ps (at ff, 1 ps before the bias started at its
# operating point). A run that stops so is made again at 1 ps, and the stop stays in its output for sign-off to see.
SOLVER = ".options method=gear klu xtrtol=7"
TMAX = 2e-12
TMAX_BY_CORNER = {}


def bus(name, width, value):
    """Nodes that tie a bus to a code: MSB first, 1 -> vdd, 0 -> 0."""
    return " ".join("vdd" if (value >> bit) & 1 else "0" for bit in range(width - 1, -1, -1))


def pi_bits(code):
    """Interpolator controls for a code (doc/interfaces.md): sel_i, sel_q and th[15:0] as 0/1, th15 first."""
    quadrant, step = code >> 4, code & 15
    sel_i, sel_q = [(0, 0), (1, 0), (1, 1), (0, 1)][quadrant]
    on_q = step if quadrant in (0, 2) else 16 - step
    return sel_i, sel_q, [1 if j < on_q else 0 for j in range(15, -1, -1)]


def lane_instance(boost, dlev, code, trims=(0, 0, 0, 0), clocks=True, cosim=False):
    """The rx_lane instance with its controls tied to codes; with cosim the interpolator's controls are the nets
    pi_sel_i, pi_sel_q, pi_th15..pi_th0 and the threshold code the nets dlev7..dlev0 that the logic drives."""
    nodes = lambda bits: " ".join("vdd" if b else "0" for b in bits)  # noqa: E731
    if cosim:
        pi = "pi_sel_i pi_sel_q " + " ".join(f"pi_th{j}" for j in range(15, -1, -1))
    else:
        sel_i, sel_q, th = pi_bits(code)
        pi = f"{nodes([sel_i, sel_q])} {nodes(th)}"
    ck = "cki ckib ckq ckqb" if clocks else "0 vdd 0 vdd"
    trim = " ".join(bus("t", 8, t) for t in trims)
    thresh = " ".join(f"dlev{j}" for j in range(7, -1, -1)) if cosim else bus("d", 8, dlev)
    return (f"Xlane padp padn {ck} iref 0 {bus('b', 4, boost)} {thresh} {trim} {pi} "
            f"d7 d6 d5 d4 d3 d2 d1 d0 e7 e6 e5 e4 e3 e2 e1 e0 clk2g vdd 0 rx_lane")


def supply_and_channel(channel=True, channel_path=CHANNEL):
    """Supply, bias reference and channel (or none: the transmitter on the pads)."""
    lines = ["Vdd vdd 0 {vdd}", "Iref vdd iref 20u"]  # the bias reference is drawn from the lane's supply
    if channel:
        lines += [f".include {Path(channel_path).resolve()}",
                  f"Xch txp txn padp padn {blockruns.channel_subckt(channel_path)}"]
    else:
        lines += ["Rchp txp padp 0.001", "Rchn txn padn 0.001"]
    return "\n".join(lines)


def capture_loads():
    """The logic's capture flip-flop inputs on d, e and clk2g."""
    return "\n".join([*[f"Cld{k} d{k} 0 1f\nCle{k} e{k} 0 1f" for k in range(8)], "Cclk clk2g 0 2f"])


def channel_delay(setup, channel_path=CHANNEL):
    """Delay of the channel netlist alone: one symbol of the bench transmitter's EMF (behind 50 ohm a side) into
    50 ohm and the pad capacitance a side; from the symbol's centre to the peak at the far end."""
    p = setup.params
    ui = 1.0 / p["data_rate"]
    ramp = p["tx_edge"] / 0.8
    t0, stop = 100e-12, 40e-9
    pts = [(0, 0), (t0 - ramp / 2, 0), (t0 + ramp / 2, 0.4), (t0 + ui - ramp / 2, 0.4), (t0 + ui + ramp / 2, 0)]
    card = lambda name, node, s: f"{name} {node} 0 pwl(" + " ".join(  # noqa: E731
        f"{t:.6e} {s * v:.6e}" for t, v in pts) + ")"
    body = [f".include {Path(channel_path).resolve()}",
            f"Xch txp txn rxp rxn {blockruns.channel_subckt(channel_path)}",
            card("Vtxp", "txep", 1), card("Vtxn", "txen", -1), "Rtxp txep txp 50", "Rtxn txen txn 50",
            "Rrxp rxp 0 {term_res*res_scale}", "Rrxn rxn 0 {term_res*res_scale}",
            "Crxp rxp 0 {pad_cap*cap_scale}", "Crxn rxn 0 {pad_cap*cap_scale}",
            ".control", "set filetype=binary", f"tran 1p {stop:.4e} 0 2p", "write channel_delay.raw v(rxp) v(rxn)",
            "echo dabrel_end_of_run", ".endc"]
    setup.run("channel_delay", setup.deck("channel delay", "\n".join(body), levels=False))
    raw = read_raw(setup.folder / "channel_delay.raw")
    v = raw["v(rxp)"] - raw["v(rxn)"]
    k = int(np.argmax(v))
    if k >= len(v) - 2 or v[k] <= 0:
        raise SimFailed("channel_delay: no peak of the symbol inside the 40 ns window")
    return float(raw["time"][k] - (t0 + ui / 2))


# ---- the bench's own start state (until the model stage exists) ----------------------------------------------

def peak_distortion(resp, dt, ui):
    """Best phase and worst-case half-opening (main cursor minus the sum of |ISI|) of a +-1 pulse response."""
    step = int(round(ui / dt))
    best = (-np.inf, 0, 0.0)
    peak = int(np.argmax(resp))
    for k in range(max(step, peak - step), min(len(resp) - step, peak + step)):
        cursors = resp[k % step::step]
        main = resp[k]
        opening = main - (np.sum(np.abs(cursors)) - abs(main))
        if opening > best[0]:
            best = (opening, k, main)
    return best[0], best[1] * dt, best[2]


def code_for_phase(delays, t_best, ui, idle=IDLE_UI, aperture=0.0):
    """The interpolator code whose ck edge lands on the pulse's best phase: TX bits start at idle * UI (the
    symbol response's time origin), ck edges at CLOCK_START + delay(code) + k UI (ck and ckb together), and the
    slicer samples `aperture` after its clock pin's edge."""
    want = (idle * ui + t_best - aperture - CLOCK_START) % ui
    miss = lambda c: abs(((delays[c] - want) + ui / 2) % ui - ui / 2)  # noqa: E731
    return min(delays, key=miss)


def choose_phase(setup, boosts=range(16), channel=True, channel_path=CHANNEL):
    """Boost (widest peak-distortion opening), the interpolator code at the pulse's best phase, main cursor, opening."""
    responses, dt, ui = blockruns.pulse_responses(setup, list(boosts), channel, channel_path)
    scored = {code: peak_distortion(r, dt, ui) for code, r in responses.items()}
    boost = max(scored, key=lambda c: scored[c][0])
    opening, t_best, main_cursor = scored[boost]
    delays = blockruns.pi_delays(setup, list(range(0, 64, 2)))
    return boost, code_for_phase(delays, t_best, ui), main_cursor, opening


def choose(setup, boosts=range(16), channel=True, channel_path=CHANNEL):
    """The bench's own start state from block runs: boost, interpolator code, dlev code, main cursor, opening."""
    boost, code, main_cursor, opening = choose_phase(setup, boosts, channel, channel_path)
    table = blockruns.dlev_table(setup)  # the error threshold per code, referred through an error slicer
    dlev = min(table, key=lambda c: abs(table[c] - main_cursor))
    return boost, code, dlev, main_cursor, opening


# ---- the lane transient -------------------------------------------------------------------------------------------

def cosim_lines(setup, init_code, init_int, init_dlev, release, rtl_dir):
    """The logic by d_cosim: compile benches/lane_cosim.sv with the RTL, and the bridges to and from the lane."""
    p = setup.params
    listing = Path(rtl_dir) / "cdr_cosim.f"  # the logic's own file list for its co-simulation top (contract 8)
    if not listing.exists():
        raise SimFailed(f"{listing} is missing: the logic's co-simulation top is not built")
    names = [Path(line.strip()).name for line in listing.read_text().splitlines() if line.strip()]
    files = [ROOT / "benches" / "lane_cosim.sv"] + [Path(rtl_dir) / name for name in names]
    missing = [str(f) for f in files if not f.exists()]
    if missing:
        raise SimFailed(f"the logic's co-simulation sources are missing: {missing}")
    vvp = setup.folder / "lane_cosim.vvp"
    cmd = ["iverilog", "-g2012", "-s", "lane_cosim", "-o", str(vvp),
           f"-Plane_cosim.INIT_CODE={init_code}", f"-Plane_cosim.INIT_INT={init_int & 0xFFFF}",
           f"-Plane_cosim.INIT_DLEV={init_dlev}",
           f"-Plane_cosim.RELEASE_PS={int(round(release * 1e12))}", *map(str, files)]
    done = subprocess.run(cmd, cwd=setup.folder, text=True, capture_output=True)
    if done.returncode != 0:
        raise SimFailed(f"iverilog: {done.stderr.strip()[:400]}")
    half = p["vdd"] / 2
    dlev = [f"dlev{j}" for j in range(7, -1, -1)]
    outs = (["pi_sel_i", "pi_sel_q"] + [f"pi_th{j}" for j in range(15, -1, -1)]
            + [f"pi_code{j}" for j in range(5, -1, -1)] + dlev)
    lines = [
        # XSPICE bridges default to 1 ns delays (known traps): every one gets its own. The logic samples the bytes
        # at clk2g falling, half a byte period after they launch, so the bridge's time-step jitter does not matter.
        f".model adcb adc_bridge(in_low={half:.4f} in_high={half:.4f} rise_delay=1e-12 fall_delay=1e-12)",
        f".model dacb dac_bridge(out_low=0 out_high={p['vdd']:.4f} t_rise=10e-12 t_fall=10e-12)",
        # the threshold code's own bridge: static CMOS levels into the DAC's code inverters, the logic's 20 ps edge
        f".model dacl dac_bridge(out_low=0 out_high={p['vdd']:.4f} t_rise=20e-12 t_fall=20e-12)",
        # ngspice lowercases the model line, so sim_args names the vvp relative to the run folder (ngspice's cwd)
        f'.model logic d_cosim simulation="ivlng" sim_args=["{vvp.name}"] delay=1e-12',
        *[f"aadc_{n} [{n}] [x_{n}] adcb" for n in ["clk2g"] + [f"d{k}" for k in range(8)] + [f"e{k}" for k in range(8)]],
        "alogic [x_clk2g " + " ".join(f"x_d{k}" for k in range(7, -1, -1)) + " "
        + " ".join(f"x_e{k}" for k in range(7, -1, -1)) + "] [" + " ".join(f"x_{n}" for n in outs) + "] logic",
        *[f"adac_{n} [x_{n}] [{n}] {'dacl' if n in dlev else 'dacb'}" for n in outs],
        *[f"Rl_{n} {n} 0 1meg" for n in outs],
    ]
    return "\n".join(lines)


def lane_transient(setup, boost, dlev, code, tx_ppm, checked=CHECKED_UI, name="lane", ic="", channel=True,
                   preamble=PREAMBLE_UI, tail=None, ramp=True, idle=IDLE_UI, trims=(0, 0, 0, 0), cdr=None,
                   channel_path=CHANNEL, solver=SOLVER, tmax=None, minutes=105):
    """The transistor lane: idle, preamble, `checked` bits and a tail; returns the raw vectors and what was sent.

    cdr: None holds the interpolator code (the R3 test); else a dict(init_int, release, rtl_dir) closes the loop
    through the logic from `code`. tail: UIs after the checked bits (default: measured channel delay + allowance).
    ramp: the supply rises in 100 ps from 0; without it the supply is up at t = 0. idle: UIs of electrical idle
    before the first bit (a later start moves the data against the lane's clocks by whole UIs)."""
    p = setup.params
    if tmax is None:
        tmax = TMAX_BY_CORNER.get(setup.corner, TMAX)
    ui_tx = 1.0 / (p["data_rate"] * (1 + tx_ppm * 1e-6))
    if tail is None:
        tail = math.ceil(channel_delay(setup, channel_path) / ui_tx) + LANE_ALLOWANCE_UI if channel else 48
    nbits = preamble + checked + tail
    bits = transmitter.prbs7(nbits)
    start = idle * ui_tx
    stop = start + nbits * ui_tx
    saved = ["v(xlane.sp)", "v(xlane.sn)", "v(xlane.ck)", "v(xlane.ckb)", "v(clk2g)", "i(vdd)"]
    saved += [f"v(d{k})" for k in range(8)] + [f"v(e{k})" for k in range(8)]
    if cdr is not None:
        saved += ["v(xlane.vthp)", "v(xlane.vthn)"] + [f"v(dlev{k})" for k in range(8)]
    # The lane starts from rest (uic): its many latches leave ngspice no operating point it finds reliably. The
    # supply rises in 100 ps at t = 0; the transmitter idles at the pads' own common mode, so the board's coupling
    # capacitors start uncharged; idle and preamble cover the start-up.
    supply = supply_and_channel(channel, channel_path)
    if ramp:
        supply = supply.replace("Vdd vdd 0 {vdd}", "Vdd vdd 0 pwl(0 0 100p {vdd})")
    # The bias reference starts at its operating point (the bias leaf's .op at the corner): from rest its 200 fF
    # filter took about 6 ns to charge on the 20 uA, the front end's tails starved meanwhile, and the slicers' first
    # decisions met inputs near vdd (a 2 ps cap stopped there at ff; doc/notes.md).
    vbn = blockruns.bias_vbn(setup)
    ic = f".ic v(iref)={vbn:.4f} v(xlane.vbn)={vbn:.4f}\n" + ic
    logic = ""
    if cdr is not None:
        logic = cosim_lines(setup, code, cdr["init_int"], dlev, cdr["release"], cdr.get("rtl_dir", ROOT / "rtl"))
    body = [supply, capture_loads(),
            transmitter.sources(bits, ui_tx, start, p, cm=blockruns.pad_cm(setup)), blockruns.clock_sources(p),
            lane_instance(boost, dlev, code, trims, cosim=cdr is not None), logic, ic,
            # the threshold DAC's outputs start at its operating point for this dlev code: its decoupling (review F2's
            # ripple fix) settles in about 31 ns at tt, longer than idle and preamble (blockruns.dlev_start)
            blockruns.dlev_start(setup, dlev), solver, ".control",
            "set filetype=binary", f"save {' '.join(saved)}", f"tran 0.5p {stop:.6e} 0 {tmax:.3e} uic",
            f"write {name}.raw {' '.join(saved)}", "echo dabrel_end_of_run", ".endc"]
    deck = setup.deck("lane transient, PRBS7", "\n".join(body))
    try:
        log = setup.run(name, deck, minutes=minutes)
    except SimFailed as error:
        # A 2 ps cap stopped the ff lane at 2.98 ns in its start from rest ("Timestep too small"; a 1 ps cap ran
        # on, doc/notes.md): the run is made again with the solver study's reference cap, 1 ps, and says so.
        if "Timestep too small" not in str(error) or tmax <= 1e-12:
            raise
        print(f"lane transient retried with a 1 ps cap: {str(error)[:120]}", file=sys.stderr)
        print("lane_retry = 1")
        first, tmax = tmax, 1e-12
        log = setup.run(name, deck.replace(f" 0 {first:.3e} uic", f" 0 {tmax:.3e} uic"), minutes=minutes)
    print(f"tmax_ps = {1e12 * tmax:g}")
    raw = read_raw(setup.folder / f"{name}.raw")
    if abs(raw["time"][-1] - stop) > 1e-12:
        raise SimFailed(f"{name}: the transient ended at {raw['time'][-1]:.4e} s, not {stop:.4e} s")
    raw["trajectory"] = [(int(m[1]) * 1e-12, int(m[2])) for m in re.finditer(r"(?m)^dabrel_pi_code (\d+) (\d+)", log)]
    raw["dlev_trajectory"] = [(int(m[1]) * 1e-12, int(m[2])) for m in re.finditer(r"(?m)^dabrel_dlev (\d+) (\d+)", log)]
    raw["behind"] = log.count(BEHIND)
    return raw, bits, start, ui_tx


# ---- reading the run ---------------------------------------------------------------------------------------------

def read_bytes(raw, vdd, bus="d"):
    """The bits at each clk2g falling edge (the logic's capture), q0 first in time; their capture times; and a flag
    for each bit captured between 20 and 80 % of vdd (marginal). Returns (stream, times, marginal count) for the
    older callers; read_bytes_flags gives the flags."""
    stream, times, flags = read_bytes_flags(raw, vdd, bus)
    return stream, times, int(flags.sum())


def read_bytes_flags(raw, vdd, bus="d"):
    t = raw["time"]
    edges = crossings(t, raw["v(clk2g)"], vdd / 2, rising=False)
    v = np.array([np.interp(edges, t, raw[f"v({bus}{k})"]) for k in range(8)]).T.reshape(-1)
    return ((v > vdd / 2).astype(np.int8), np.repeat(edges, 8),
            ((v > 0.2 * vdd) & (v < 0.8 * vdd)))


def align(stream, times, bits, start, ui, min_latency=0.0):
    """TX index of each received bit: the shift that matches PRBS7 over the stream's last 512 bits (or its later
    half), with the latency from the TX (bit start to capture) in (min_latency, min_latency + 127 UI]."""
    period = 127
    # PRBS7 continued period by period: np.resize would restart the sequence at len(bits), not a multiple of 127
    ref = bits[np.arange(len(bits) + 2 * period) % period]
    tail = slice(len(stream) - min(512, len(stream) // 2), len(stream))
    best = None
    for shift in range(period):
        idx = np.arange(len(stream))[tail] + shift
        ok = idx < len(ref)
        miss = np.count_nonzero(stream[tail][ok] != ref[idx[ok]])
        if best is None or miss < best[0]:
            best = (miss, shift)
    miss, shift = best
    if miss > 0.25 * 512:
        return None
    index = np.arange(len(stream)) + shift
    latency = times - (start + index * ui)
    k = np.floor((latency[-1] - min_latency) / (period * ui))
    return index + int(k) * period


def slicer_delay(t, v, bits, start, ui, indices, lo, hi):
    """Pad... TX-to-slicer delay measured in the run: the lag in [lo, hi] that best correlates the slicer input with
    the transmitted symbols over the given bits (the main cursor's position, at 0.25 ps)."""
    b = 2.0 * bits[indices] - 1.0
    lags = np.arange(lo, hi, 1e-12)
    score = np.array([np.dot(b, np.interp(start + indices * ui + lag, t, v)) for lag in lags])
    coarse = lags[int(np.argmax(score))]
    fine = np.arange(coarse - 1e-12, coarse + 1e-12, 0.25e-12)
    score = np.array([np.dot(b, np.interp(start + indices * ui + lag, t, v)) for lag in fine])
    return float(fine[int(np.argmax(score))])


def eye(t, v, bits, start, ui, indices, centre, step=0.25e-12):
    """Eye at the slicer inputs folded on the TX UI over the given bits, phases centre +- 1 UI: height (V) at the best
    phase, width (UI) at zero threshold, the best phase, and the eye's left and right edges (absolute lags)."""
    ones, zeros = indices[bits[indices] == 1], indices[bits[indices] == 0]
    taus = centre + np.arange(-ui, ui, step)
    lo1 = np.array([np.min(np.interp(start + ones * ui + tau, t, v)) for tau in taus])
    hi0 = np.array([np.max(np.interp(start + zeros * ui + tau, t, v)) for tau in taus])
    opening = lo1 - hi0
    best = int(np.argmax(opening))
    good = (lo1 > 0) & (hi0 < 0)
    left = right = best
    if good[best]:
        while left > 0 and good[left - 1]:
            left -= 1
        while right < len(good) - 1 and good[right + 1]:
            right += 1
        width = (right - left + 1) * step / ui
    else:
        width = 0.0
    return float(opening[best]), float(width), float(taus[best]), float(taus[left]), float(taus[right] + step)


def sampling(raw, vdd, start, ui, t0, t1, left, right, aperture=0.0):
    """Where the slicers sample in the eye over [t0, t1]: the ck and ckb edges at the slicer clock pins plus the
    slicer's aperture (its effective sampling instant after the pin's edge, from the block runs). Returns the mean
    distance (UI) from the eye centre (positive: late), the margin (UI) of that mean phase to the nearer eye edge,
    the phase's peak-to-peak wander (UI) over the window, and the sampling margin: the smallest distance of any
    sampling instant in the window to the nearer eye edge (negative: outside the eye), the loop's dither included,
    as the model states its margin over the phases its loop holds."""
    t = raw["time"]
    edges = aperture + np.concatenate([crossings(t, raw["v(xlane.ck)"], vdd / 2),
                                       crossings(t, raw["v(xlane.ckb)"], vdd / 2)])
    edges = edges[(edges > t0) & (edges < t1)]
    centre = (left + right) / 2
    offset = ((edges - start - centre) / ui + 0.5) % 1 - 0.5
    mean = float(np.mean(offset))
    half = (right - left) / ui / 2
    return (mean, float(half - abs(mean)), float(np.max(offset) - np.min(offset)),
            float(half - np.max(np.abs(offset))))


def held_at(trajectory, times, values=None):
    """The value of a logic output (its trajectory of changes) held at each of `times`."""
    when = np.array([x for x, _ in trajectory])
    values = np.array([c for _, c in trajectory], dtype=float) if values is None else values
    return values[np.clip(np.searchsorted(when, times, side="right") - 1, 0, len(when) - 1)]


def code_drift(trajectory, t0, t1, step=0.5e-9):
    """The interpolator code's drift over [t0, t1] in codes: the slope of a straight line through the unwrapped code
    held on a 0.5 ns grid, times the window (the loop's one-code dither averages out)."""
    grid = np.arange(t0, t1, step)
    codes = held_at(trajectory, grid, unwrap_codes(trajectory))
    return float(np.polyfit(grid - t0, codes, 1)[0] * (t1 - t0))


def bridge_misses(raw, vdd, trajectory, t_first):
    """The threshold code read at the DAC's pins (the dac_bridges' nodes) against the logic's dlev, at the middle of
    every interval between two changes after t_first: the count of intervals where they differ."""
    t = raw["time"]
    when = [x for x, _ in trajectory] + [t[-1]]
    misses = 0
    for (x, code), nxt in zip(trajectory, when[1:]):
        if nxt <= t_first or nxt - x < 40e-12:
            continue
        mid = (max(x, t_first) + nxt) / 2
        pins = sum(int(np.interp(mid, t, raw[f"v(dlev{k})"]) > vdd / 2) << k for k in range(8))
        misses += int(pins != code)
    return misses


def unwrap_codes(trajectory):
    """Codes with the wrap 63 -> 0 unwrapped (a one-code step per word at most)."""
    codes = np.array([c for _, c in trajectory], dtype=float)
    return codes[0] + np.unwrap((codes - codes[0]) * 2 * np.pi / 64) * 64 / (2 * np.pi)


def plot_eye(path, trace, start, ui, tau, indices, title, trajectory=None):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    t, v = trace
    panels = 2 if trajectory else 1
    fig, axes = plt.subplots(1, panels, figsize=(6 * panels, 4), dpi=100, squeeze=False)
    ax = axes[0][0]
    grid = np.linspace(-ui, ui, 161)
    for n in indices[::2]:
        ax.plot(grid / ui, 1e3 * np.interp(start + n * ui + tau + grid, t, v), color="C0", lw=0.3, alpha=0.25)
    ax.set_xlabel("time from the best phase (UI)")
    ax.set_ylabel("slicer input (mV, differential)")
    ax.set_title(title, fontsize=9)
    ax.grid(alpha=0.3)
    if trajectory:
        ax = axes[0][1]
        times = np.array([x for x, _ in trajectory])
        ax.step(1e9 * times, unwrap_codes(trajectory), where="post")
        ax.set_xlabel("time (ns)")
        ax.set_ylabel("interpolator code (unwrapped)")
        ax.set_title("CDR loop through the logic (d_cosim)", fontsize=9)
        ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def lane_devices(setup):
    """Transistors per block of the lane (each rx_lane instance line, expanded), for R7's cost accounting."""
    text = setup.leaves + "\n" + "\n".join(level.read_text() for level in (ROOT / "blocks" / "deser_1to8.sp",
                                                                           ROOT / "blocks" / "rx_lane.sp"))
    return device_counts(text, "rx_lane")


def start_code(state, p, release):
    """The model's trained interpolator code referred to this run's start. The model trains at +freq_offset_ppm
    for t_end_s of its own time (its clocks start at CLOCK_START, its transmitter's bit grid at 0 for start phase
    0, as here); the transmitter's grid slides against the clocks by eps = ppm * 1e-6 UI every UI, so the phase the
    loop holds at t_end_s is the phase that a code 32 * eps * (t_end_s - release) / UI higher holds at this run's
    release (modulo one UI, 32 codes: ck and ckb trade the even and odd bits, as the logic allows)."""
    code = int(state["pi_code"])
    if "t_end_s" not in state:
        return code
    ui = 1.0 / p["data_rate"]
    shift = 32.0 * p["freq_offset_ppm"] * 1e-6 * (float(state["t_end_s"]) - release) / ui
    return (code + int(round(shift)) % 32) % 64


def model_state(setup, channel_path, bench="lane"):
    """The model stage's results, or None while model/bench.py does not exist."""
    try:
        from model.bench import model_stage
    except ImportError as error:
        if "model.bench" in str(error) or "model/bench" in str(error) or "No module named 'model.bench'" in str(error):
            return None
        raise
    from model.bench import NoLock
    try:
        return model_stage(setup, channel_path)
    except SimFailed:
        raise
    except NoLock as error:
        if bench == "model":
            # the model bench ran; its lock rows fail on lock_runs = 0 and the missing lock_us (never printed as 0)
            print(f"model stage: {error}", file=sys.stderr)
            print(f"cpu_s = {cpu_seconds():.1f}")
            raise SystemExit(0)
        raise SimFailed(f"model stage: no trained state to start the lane from: {error}") from None
    except Exception as error:  # the model stage's own failure (ModelFailed): no trained state, no lane run
        raise SimFailed(f"model stage: {type(error).__name__}: {error}") from None


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--bench", choices=("model", "lane"), default="lane",
                    help="model: the model stage only (bench model); lane: then the transistor lane (bench lane)")
    ap.add_argument("--channel", default=str(CHANNEL), help="channel netlist with channel/channel.sp's ports")
    ap.add_argument("--plot", help="also write the eye plot here")
    ap.add_argument("--checked", type=int, default=CHECKED_UI,
                    help="checked bits (a shorter run while working; sign-off runs the default 1016)")
    ap.add_argument("--folder", help="run folder when run by hand (default build/lane/CORNER)")
    ap.add_argument("--rtl", default=str(ROOT / "rtl"), help="folder of the logic's sources (cdr_cosim and below)")
    ap.add_argument("--start", choices=("model", "bench"), default="model",
                    help="by hand only: 'bench' skips the model stage and starts from the bench's own choice")
    args = ap.parse_args()
    # ngspice runs in the folder on a deck named by its path, so a relative folder would not be found there
    setup = Setup.from_environment(args.corner, folder=str(Path(args.folder).resolve()) if args.folder else None)
    p = setup.params
    ppm = p["freq_offset_ppm"]
    try:
        if args.start == "bench" and setup.env.get("SIGNOFF_HEADER"):
            fail("--start bench is for runs by hand; sign-off's lane starts from the model's trained state")
        state = model_state(setup, args.channel, args.bench) if args.start == "model" else None
        if args.bench == "model":
            if state is None:
                fail("the model stage (model/bench.py) is not built")
            print(f"cpu_s = {cpu_seconds():.1f}")
            return
        t_channel = channel_delay(setup, args.channel)
        ui_tx = 1.0 / (p["data_rate"] * (1 + ppm * 1e-6))
        tail = math.ceil(t_channel / ui_tx) + LANE_ALLOWANCE_UI
        release = IDLE_UI * ui_tx + t_channel + LANE_ALLOWANCE_UI * ui_tx
        if state is None:
            # no model stage (not built, or --start bench by hand): the bench's own choice, no agreement figures
            print("start_state_from_model = 0")
            boost, code, dlev, _, _ = choose(setup, channel_path=args.channel)
            state = {"boost": boost, "dlev": dlev, "trims": [0, 0, 0, 0], "pi_code": code, "cdr_int": 0}
            from_model, code0, estimate = False, code, code
        else:
            from_model = True
            print("start_state_from_model = 1")
            code0 = start_code(state, p, release)
            blocks = state["blocks"]
            resp = blocks["pulse"][state["boost"]]
            _, t_best, _ = peak_distortion(resp, blocks["dt"], blocks["ui"])
            estimate = code_for_phase(dict(enumerate(blocks["pi_delay_ck"])), t_best, 1.0 / p["data_rate"],
                                      aperture=blocks.get("aperture_s", 0.0))
        cdr = {"init_int": int(state["cdr_int"]), "release": release, "rtl_dir": args.rtl}
        raw, bits, start, ui_tx = lane_transient(
            setup, state["boost"], state["dlev"], code0, ppm, checked=args.checked, tail=tail,
            trims=state["trims"], cdr=cdr, channel_path=args.channel)
    except SimFailed as error:
        fail(str(error))
    vdd = p["vdd"]
    t = raw["time"]
    n_checked = args.checked
    first, last = PREAMBLE_UI, PREAMBLE_UI + n_checked

    # bits and errors at the 1:8 output
    d, times, marginal = read_bytes_flags(raw, vdd, "d")
    e, _, e_marginal = read_bytes_flags(raw, vdd, "e")
    index = align(d, times, bits, start, ui_tx, min_latency=t_channel)
    if index is None:
        errors, checked, latency, spare = n_checked, 0, float("nan"), float("nan")
        e_d0_ones, e_d1_pct, e_marg, n_ones = 0, float("nan"), 0, 0
    else:
        window = (index >= first) & (index < last)
        checked = int(np.count_nonzero(window))
        wrong = (d[window] != bits[index[window]]) | marginal[window]
        errors = int(np.count_nonzero(wrong)) + (n_checked - checked)
        latency = float(np.max(times[window] - (start + index[window] * ui_tx))) if checked else float("nan")
        spare = (t[-1] - np.max(times[window])) / ui_tx if checked else float("nan")
        ones = window & (d == 1)
        e_d0_ones = int(np.count_nonzero(window & (d == 0) & (e == 1)))
        n_ones = int(np.count_nonzero(ones))
        e_d1_pct = 100.0 * np.count_nonzero(ones & (e == 1)) / max(1, n_ones)
        e_marg = int(np.count_nonzero(window & e_marginal))

    # the eye at the slicer inputs, at the TX-to-slicer delay measured in the run, over the checked bits
    v = raw["v(xlane.sp)"] - raw["v(xlane.sn)"]
    indices = np.arange(first, last)
    lag = slicer_delay(t, v, bits, start, ui_tx, indices[: min(256, len(indices))], t_channel - 0.2e-9,
                       t_channel + 0.5e-9)
    inside = start + indices * ui_tx + lag + ui_tx <= t[-1]
    indices = indices[inside]
    height, width, tau, left, right = eye(t, v, bits, start, ui_tx, indices, lag)
    t0, t1 = start + first * ui_tx + left, start + (indices[-1] + 1) * ui_tx + left
    aperture = float(state.get("blocks", {}).get("aperture_s", 0.0))
    offset, margin_mean, offset_pp, margin = sampling(raw, vdd, start, ui_tx, t0, t1, left, right, aperture)

    # energy over the checked bits as they pass the slicers
    sel = (t >= t0) & (t <= t1)
    charge = -np.trapezoid(raw["i(vdd)"][sel], t[sel])
    energy = vdd * charge / len(indices)

    # the interpolator code's trajectory
    traj = raw["trajectory"]
    if traj:
        codes = unwrap_codes(traj)
        when = np.array([x for x, _ in traj])
        held = codes[when >= t0] if np.any(when >= t0) else codes[-1:]
        span, pp = float(codes.max() - codes.min()), float(held.max() - held.min())
        np.savetxt(setup.folder / "pi_code_trajectory.txt", np.array(traj), fmt=["%.4e", "%d"],
                   header="time_s pi_code (each change of the logic's pi_code)")
        drift = code_drift(traj, t0, t1)
    else:
        span = pp = drift = float("nan")
    drift_expected = -32.0 * ppm * 1e-6 * (t1 - t0) * p["data_rate"]  # ck and ckb: 32 codes a UI, earlier if faster

    # dlev_adapt in the loop: its code over the checked bits, the code at the DAC's pins, the DAC's settling
    dtraj = raw["dlev_trajectory"]
    if dtraj:
        over = held_at(dtraj, np.arange(t0, t1, 0.5e-9))
        dlev_first, dlev_last = int(held_at(dtraj, [t0])[0]), int(held_at(dtraj, [t1])[0])
        dlev_span = int(over.max() - over.min())
        dlev_end = int(dtraj[-1][1])
        pin_misses = bridge_misses(raw, vdd, dtraj, 0.2e-9)
        np.savetxt(setup.folder / "dlev_trajectory.txt", np.array(dtraj), fmt=["%.4e", "%d"],
                   header="time_s dlev (each change of the logic's dlev)")
        dac_end = float(raw["v(xlane.vthp)"][-1] - raw["v(xlane.vthn)"][-1])
        try:
            levels = blockruns.dlev_levels(setup, sorted({dlev_end, min(dlev_end + 1, 255), max(dlev_end - 1, 0)}))
        except SimFailed as error:
            fail(f"the threshold DAC's levels at the last dlev code: {error}")
        pair = {c: v[0] - v[1] for c, v in levels.items()}
        lsb = (max(pair.values()) - min(pair.values())) / max(1, len(pair) - 1)
        dac_settled = pair[dlev_end]
    else:
        fail("the logic printed no dlev: dlev_adapt is not in the co-simulated loop")

    png = setup.folder / "eye.png"
    plot_eye(png, (t, v), start, ui_tx, tau, indices,
             f"bench lane, {setup.corner}" + (f", wire_scale {p['wire_scale']:g}" if p.get("wire_scale", 1) != 1 else "")
             + f", {datetime.date.today()}: +{ppm:g} ppm, CDR closed, boost {state['boost']},\n"
             f"{len(indices)} bits, eye {1e3 * height:.0f} mV x {width:.2f} UI, errors {errors}", traj)
    if args.plot:
        Path(args.plot).write_bytes(png.read_bytes())

    counts = lane_devices(setup)
    total_ui = len(bits) + IDLE_UI
    print(f"freq_offset_ppm = {ppm:g}")
    print(f"boost_code = {state['boost']}")
    print(f"dlev_code = {state['dlev']}")
    for name, trim in zip(("d0", "d1", "e0", "e1"), state["trims"]):
        print(f"trim_{name} = {trim}")
    print(f"pi_code_model = {state['pi_code']}")
    print(f"pi_code_start = {code0}")
    print(f"pi_code_bench_estimate = {estimate}")
    print(f"cdr_int_start = {state['cdr_int']}")
    print(f"channel_delay_ns = {1e9 * t_channel:.4f}")
    print(f"tx_to_slicer_ns = {1e9 * lag:.4f}")
    print(f"latency_tx_to_capture_ns = {1e9 * latency:.4f}")
    print(f"latency_pad_to_capture_ns = {1e9 * (latency - t_channel):.4f}")
    print(f"tail_ui = {tail}")
    print(f"tail_spare_ui = {spare:.1f}")
    print(f"errors = {errors}")
    print(f"bits = {checked}")
    print(f"marginal_captures = {int(np.count_nonzero(marginal[(index >= first) & (index < last)])) if index is not None else 0}")
    print(f"e_ones_where_d0 = {e_d0_ones}")
    print(f"e_ones = {n_ones}")
    print(f"e_share_pct = {e_d1_pct:.2f}")
    print(f"e_marginal_captures = {e_marg}")
    print(f"eye_mv = {1e3 * height:.2f}")
    print(f"eye_ui = {width:.4f}")
    print(f"eye_bits = {len(indices)}")
    print(f"aperture_ps = {1e12 * aperture:.3f}")
    print(f"sampling_offset_ui = {offset:.4f}")
    print(f"sampling_offset_pp_ui = {offset_pp:.4f}")
    print(f"margin_mean_phase_ui = {margin_mean:.4f}")
    print(f"margin_ui = {margin:.4f}")
    print(f"pi_code_span = {span:g}")
    print(f"pi_code_pp_checked = {pp:g}")
    print(f"pi_code_end = {traj[-1][1] if traj else state['pi_code']}")
    print(f"code_drift = {drift:.2f}")
    print(f"code_drift_expected = {drift_expected:.2f}")
    print(f"dlev_code_first = {dlev_first}")
    print(f"dlev_code_last = {dlev_last}")
    print(f"dlev_span = {dlev_span}")
    print(f"dlev_code_end = {dlev_end}")
    print(f"dlev_changes = {len(dtraj) - 1}")
    print(f"dlev_pin_misses = {pin_misses}")
    print(f"dlev_dac_end_mv = {1e3 * dac_end:.2f}")
    print(f"dlev_dac_settled_mv = {1e3 * dac_settled:.2f}")
    print(f"dlev_dac_lag_lsb = {(dac_settled - dac_end) / lsb:.2f}")
    print(f"cosim_behind_count = {raw['behind']}")
    print(f"energy_pj = {1e12 * energy:.4f}")
    if from_model:
        print(f"model_eye_mv = {state['eye_mv']:.2f}")
        print(f"model_margin_ui = {state['margin_ui']:.4f}")
        if "sampling_offset_ui" in state:
            print(f"model_sampling_offset_ui = {state['sampling_offset_ui']:.4f}")
        print(f"agree_height_pct = {100 * abs(state['eye_mv'] - 1e3 * height) / (1e3 * height):.2f}")
        if margin > 0:  # a margin at or below zero has no relative agreement: the figure is left out (row fails)
            print(f"agree_margin_pct = {100 * abs(state['margin_ui'] - margin) / margin:.2f}")
    for block, count in counts.items():
        print(f"transistors_{block} = {count}")
    print(f"transistors = {sum(counts.values())}")
    print(f"run_ui = {total_ui}")
    cpu = cpu_seconds()
    print(f"cpu_s_per_ui = {cpu / total_ui:.3f}")
    print(f"cpu_s = {cpu:.1f}")
    if not (E_SHARE_VALID[0] <= e_d1_pct <= E_SHARE_VALID[1]):
        # a void run: its vote carried no phase, so its bits show only that the start state was good
        print(f"lane run void: e = 1 on {e_d1_pct:.2f} % of the {n_ones} checked ones, outside "
              f"{E_SHARE_VALID[0]:g} to {E_SHARE_VALID[1]:g} %: the error slicers read alike on the ones, so the "
              "sign-sign vote carried no phase", file=sys.stderr)
        print("lane_void = 1")
        sys.exit(3)
    print("lane_void = 0")


if __name__ == "__main__":
    main()
