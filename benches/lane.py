"""Bench `lane`: the whole receive lane in transistors, PRBS7 at 16 Gb/s through the channel, checked at the 1:8 output.

Run by signoff (bench `lane`, one corner a run) or by hand: `python3 benches/lane.py --corner tt [--behav]`.

First light (the architecture's order of work, step 1): the bench clocks are locked to the transmitter and the
interpolator code is held fixed; the closed-loop run through the logic comes with the logic. The settings are chosen
from block runs of this corner, before the long run, so that the choice is repeatable and costs little:
  1. boost: an .ac run of the whole lane (clocks stopped) from the transmitter's EMF to the slicer inputs, through
     the channel, at all 16 codes; with the transmitter's two taps this gives the pulse response at each code, and
     the code with the widest worst-case (peak-distortion) opening at its best phase is taken;
  2. interpolator code: a transient of the interpolator leaf with the lane's loads at 64 codes gives the delay from
     the bench's I edge to ck; the code whose edge lands nearest the pulse response's best phase is taken;
  3. dlev: the threshold DAC's .op at every code; the code nearest the pulse response's main cursor is taken
     (the error slicers' threshold of the Mueller-Muller loop; the e bytes are not checked here);
  4. trims: zero (this run has no mismatch).
Then the transient: electrical idle, a settling preamble of PRBS7, and 1016 checked bits (eight PRBS7 periods).
The bytes are read at clk2g falling (where the logic captures them), aligned to the transmitted sequence, and the
errors counted; the eye is folded on the transmitter's UI over every checked bit; energy is the charge drawn from
the lane's supply (the bias reference included, the bench's clock sources excluded) over the checked bits.
Figures are printed as `name = number`; a failed simulation exits non-zero.
"""
import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from spice import ROOT, Setup, SimFailed, crossings, cpu_seconds, fail, read_raw  # noqa: E402
import transmitter  # noqa: E402

IDLE_UI = 16          # electrical idle before the first bit (R10)
PREAMBLE_UI = 112     # settling preamble of PRBS7 before the checked bits
CHECKED_UI = 1016     # eight whole PRBS7 periods
TAIL_UI = 96          # the lane's latency and the last byte's capture
CLOCK_START = 20e-12  # first rising edge of the bench's I clock (ramp midpoint)


def bus(name, width, value):
    """Nodes that tie a bus to a code: MSB first, 1 -> vdd, 0 -> 0."""
    return " ".join("vdd" if (value >> bit) & 1 else "0" for bit in range(width - 1, -1, -1))


def pi_bits(code):
    """Interpolator controls for a code (doc/interfaces.md): sel_i, sel_q and th[15:0] as 0/1, th15 first."""
    quadrant, step = code >> 4, code & 15
    sel_i, sel_q = [(0, 0), (1, 0), (1, 1), (0, 1)][quadrant]
    on_q = step if quadrant in (0, 2) else 16 - step
    return sel_i, sel_q, [1 if j < on_q else 0 for j in range(15, -1, -1)]


def lane_instance(boost, dlev, code, clocks=True):
    """The rx_lane instance with its controls tied to codes (boost may be given as nodes); trims zero."""
    sel_i, sel_q, th = pi_bits(code)
    nodes = lambda bits: " ".join("vdd" if b else "0" for b in bits)  # noqa: E731
    trims = " ".join([bus("t", 8, 0)] * 4)
    ck = "cki ckib ckq ckqb" if clocks else "0 vdd 0 vdd"
    boost = boost if isinstance(boost, str) else bus("b", 4, boost)
    return (f"Xlane padp padn {ck} iref 0 {boost} {bus('d', 6, dlev)} {trims} "
            f"{nodes([sel_i, sel_q])} {nodes(th)} d7 d6 d5 d4 d3 d2 d1 d0 e7 e6 e5 e4 e3 e2 e1 e0 clk2g vdd 0 rx_lane")


def supply_and_channel(channel=True):
    """Supply, bias reference and channel (or none: the transmitter on the pads)."""
    return "\n".join([
        "Vdd vdd 0 {vdd}",
        "Iref vdd iref 20u",  # the bias reference, drawn from the lane's supply (counted in energy)
        *([f".include {ROOT / 'channel' / 'channel.sp'}", "Xch txp txn padp padn channel"] if channel else
          ["Rchp txp padp 0.001", "Rchn txn padn 0.001"]),
    ])


def capture_loads():
    """The logic's capture flip-flop inputs on d, e and clk2g."""
    return "\n".join([*[f"Cld{k} d{k} 0 1f\nCle{k} e{k} 0 1f" for k in range(8)], "Cclk clk2g 0 2f"])


def clock_sources(p):
    """The bench's quadrature 8 GHz clocks: rail to rail, 15 ps edges (10-90 %), Q a quarter period after I; each
    complement is the same edge inverted, so the pairs are complementary from t = 0."""
    period = 2.0 / p["data_rate"]
    ramp = p["tx_edge"] / 0.8
    width = period / 2 - ramp
    lines = []
    for name, node, delay, low, high in (("Vcki", "cki", 0, "0", "{vdd}"), ("Vckib", "ckib", 0, "{vdd}", "0"),
                                         ("Vckq", "ckq", period / 4, "0", "{vdd}"),
                                         ("Vckqb", "ckqb", period / 4, "{vdd}", "0")):
        start = CLOCK_START + delay - ramp / 2
        lines.append(f"{name} {node} 0 pulse({low} {high} {start:.6e} {ramp:.6e} {ramp:.6e} {width:.6e} {period:.6e})")
    return "\n".join(lines)


# ---- 1. boost from an .ac run of the whole lane -------------------------------------------------------------------

def front_end(channel=True):
    """The lane's front end for .ac: channel, rx_term, two CTLE stages, the buffer and its four slicers as loads.

    The whole lane has no operating point that ngspice finds reliably (its many latches, see doc/notes.md), and
    none of the blocks behind the slicers bears on the small-signal path, so this deck keeps rx_lane's front end
    as rx_lane wires it (same leaves, same wire loads), with the slicers' clocks held low."""
    wire = "{wire_cap*wire_scale*cap_scale}"
    lines = [supply_and_channel(channel),
             "Xbias iref vbn vdd 0 bias",
             "Xterm padp padn 0 tp tn vdd 0 rx_term",
             "Xc1 tp tn c1p c1n vb3 vb2 vb1 vb0 vbn vdd 0 ctle_stage",
             "Xc2 c1p c1n c2p c2n vb3 vb2 vb1 vb0 vbn vdd 0 ctle_stage",
             "Xbuf c2p c2n sp sn vbn vdd 0 gain_buf",
             "Xth 0 0 0 0 0 0 vthp vthn vmid vdd 0 thresh_dac"]
    for k, (thp, thn) in enumerate([("vmid", "vmid")] * 2 + [("vthp", "vthn")] * 2):
        lines.append(f"Xs{k} sp sn {thp} {thn} 0 q{k} qb{k} tp{k} tn{k} vdd 0 slicer")
    lines += [f"Cw{n} {n} 0 {wire}" for n in ("vbn", "tp", "tn", "c1p", "c1n", "c2p", "c2n", "sp", "sn")]
    return "\n".join(lines)


def pulse_responses(setup, codes, channel=True):
    """Pulse response at the slicer inputs for each boost code: .ac from the TX EMF, times one UI of the 2-tap TX."""
    p = setup.params
    ui = 1.0 / p["data_rate"]
    window, fmax = 16e-9, 64e9
    df = 1.0 / window
    npts = int(round(fmax / df))
    body = [front_end(channel), "Vtxp txep 0 dc 0 ac 0.5", "Vtxn txen 0 dc 0 ac -0.5", "Rtxp txep txp 50",
            "Rtxn txen txn 50", *[f"Vb{bit} vb{bit} 0 dc 0" for bit in range(4)], ".control", "set filetype=binary"]
    for code in codes:
        for bit in range(4):
            body.append(f"alter vb{bit} dc={p['vdd'] if (code >> bit) & 1 else 0}")
        body += [f"ac lin {npts} {df:.6e} {fmax:.6e}", f"write ac_{code}.raw v(sp) v(sn)"]
    body += ["echo dabrel_end_of_run", ".endc"]
    setup.run("ac_boost", setup.deck("lane front end .ac over boost codes", "\n".join(body), levels=False))
    f = np.arange(1, npts + 1) * df
    # One UI of the TX: a unit pulse of length UI with linear ramps of tx_edge/0.8; its spectrum, then the taps
    ramp = p["tx_edge"] / 0.8
    pulse = ui * np.sinc(f * ui) * np.sinc(f * ramp) * np.exp(-1j * np.pi * f * ui)
    taps = (1 - p["tx_post"] * np.exp(-2j * np.pi * f * ui)) / (1 + p["tx_post"])
    out = {}
    dt = 0.25e-12
    n = int(round(window / dt))
    for code in codes:
        raw = read_raw(setup.folder / f"ac_{code}.raw")
        h = raw["v(sp)"] - raw["v(sn)"]
        spectrum = np.zeros(n // 2 + 1, dtype=complex)
        fk = np.arange(n // 2 + 1) / (n * dt)
        spectrum[1:] = np.interp(fk[1:], f, h.real) + 1j * np.interp(fk[1:], f, h.imag)
        spectrum[1:] *= (np.interp(fk[1:], f, (pulse * taps).real) + 1j * np.interp(fk[1:], f, (pulse * taps).imag))
        spectrum[fk > fmax] = 0
        # The board's coupling capacitors put H's zero far below df; the bin at DC takes H(df), as a long run sees it
        spectrum[0] = h[0].real * ui * (1 - p["tx_post"]) / (1 + p["tx_post"])
        # A +1 symbol's differential EMF is tx_vppd (twice its level at a matched load); x(t) = irfft(X) / dt
        out[code] = p["tx_vppd"] * np.fft.irfft(spectrum, n) / dt
    return out, dt, ui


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


# ---- 2. interpolator delays ---------------------------------------------------------------------------------------

def pi_delays(setup, codes):
    """Delay from the bench I rising edge to ck rising, folded into one period, at each of the given codes.

    The interpolator leaf drives the lane's clock loads: two slicers on each of ck and ckb, their wires, and the
    div2 input taken as 1 fF (nine clock gates of one or two fins at about 45 aF a fin, sizing/tables/tt, and its
    wire); the div2 itself is left out because its toggle loop has no operating point with the clocks at rest.
    The run starts from the operating point, so the interpolator's AC coupling settles for 19 periods first."""
    p = setup.params
    period = 2.0 / p["data_rate"]
    body = ["Vdd vdd 0 {vdd}", "Iref vdd iref 20u", "Xb iref vbn vdd 0 bias", clock_sources(p)]
    body += [f"Vpi{k} pin{k} 0 dc 0" for k in range(18)]
    pins = " ".join(f"pin{k}" for k in range(18))
    body += [f"Xpi cki ckib ckq ckqb {pins} ck ckb vbn vdd 0 pi",
             "Xs0 vmid vmid vmid vmid ck q0 qb0 tp0 tn0 vdd 0 slicer", "Xs1 vmid vmid vmid vmid ck q1 qb1 tp1 tn1 vdd 0 slicer",
             "Xs2 vmid vmid vmid vmid ckb q2 qb2 tp2 tn2 vdd 0 slicer", "Xs3 vmid vmid vmid vmid ckb q3 qb3 tp3 tn3 vdd 0 slicer",
             "Vmid vmid 0 {vdd*0.7}",
             "Cwck ck 0 {1f + wire_cap*wire_scale*cap_scale}", "Cwckb ckb 0 {1f + wire_cap*wire_scale*cap_scale}",
             ".options method=gear", ".control"]
    stop = 21 * period
    for code in codes:
        sel_i, sel_q, th = pi_bits(code)
        for k, bit in enumerate([sel_i, sel_q] + th):
            body.append(f"alter vpi{k} dc={p['vdd'] if bit else 0}")
        body += [f"tran 0.5p {stop:.4e} 0 0.5p",
                 f"meas tran tcki{code} when v(cki)={{vdd/2}} rise=19",
                 f"meas tran tck{code} when v(ck)={{vdd/2}} rise=19",
                 f"echo pi_code_{code} $&tck{code} $&tcki{code}"]
    body += ["echo dabrel_end_of_run", ".endc"]
    log = setup.run(f"pi_delays_{min(codes)}", setup.deck("interpolator delay per code", "\n".join(body), levels=False))
    delays = {}
    for line in log.splitlines():
        if line.startswith("pi_code_"):
            name, tck, tcki = line.split()
            delays[int(name[8:])] = (float(tck) - float(tcki)) % period
    if len(delays) != len(codes):
        raise SimFailed(f"pi_delays: {len(delays)} of {len(codes)} codes measured")
    return delays


# ---- 3. threshold DAC ----------------------------------------------------------------------------------------------

def dlev_table(setup):
    """vthp - vthn at each of the 64 threshold codes (.op of the DAC)."""
    p = setup.params
    body = ["Vdd vdd 0 {vdd}"] + [f"Vd{k} dn{k} 0 dc 0" for k in range(6)]
    body += ["Xth dn5 dn4 dn3 dn2 dn1 dn0 vthp vthn vmid vdd 0 thresh_dac", ".control"]
    for code in range(64):
        for k in range(6):
            body.append(f"alter vd{k} dc={p['vdd'] if (code >> k) & 1 else 0}")
        body += ["op", "let vp = v(vthp)", "let vn = v(vthn)", f"echo dlev_code_{code} $&vp $&vn"]
    body += ["echo dabrel_end_of_run", ".endc"]
    log = setup.run("dlev", setup.deck("threshold DAC per code", "\n".join(body), levels=False))
    table = {}
    for line in log.splitlines():
        if line.startswith("dlev_code_"):
            name, vp, vn = line.split()
            table[int(name[10:])] = float(vp) - float(vn)
    if len(table) != 64:
        raise SimFailed(f"dlev: {len(table)} of 64 codes measured")
    return table


def pad_cm(setup):
    """The receiver pads' common mode (.op of rx_term): the transmitter's EMFs sit there (see transmitter.sources)."""
    body = ["Vdd vdd 0 {vdd}", "Xterm padp padn 0 tp tn vdd 0 rx_term", ".control", "op",
            "let cm = v(padp)", "echo pad_cm $&cm", "echo dabrel_end_of_run", ".endc"]
    log = setup.run("pad_cm", setup.deck("pad common mode", "\n".join(body), levels=False))
    return float(next(line.split()[1] for line in log.splitlines() if line.startswith("pad_cm ")))


# ---- 4. the lane transient ----------------------------------------------------------------------------------------

def lane_transient(setup, boost, dlev, code, tx_ppm, checked=CHECKED_UI, name="lane", ic="", channel=True,
                   preamble=PREAMBLE_UI, tail=TAIL_UI, ramp=True, idle=IDLE_UI):
    """The transistor lane: idle, preamble, `checked` bits and a tail; returns the raw vectors and what was sent.

    ramp: the supply rises in 100 ps from 0; without it the supply is up at t = 0. idle: UIs of electrical idle
    before the first bit (a later start moves the data against the lane's clocks by whole UIs)."""
    p = setup.params
    ui_tx = 1.0 / (p["data_rate"] * (1 + tx_ppm * 1e-6))
    nbits = preamble + checked + tail
    bits = transmitter.prbs7(nbits)
    start = idle * ui_tx
    stop = start + nbits * ui_tx
    saved = " ".join(["v(xlane.sp)", "v(xlane.sn)", "v(xlane.ck)", "v(clk2g)", "i(vdd)"] +
                     [f"v(d{k})" for k in range(8)] + [f"v(e{k})" for k in range(8)])
    # The lane starts from rest (uic): its many latches leave ngspice no operating point it finds reliably. The
    # supply rises in 100 ps at t = 0; the transmitter idles at the pads' own common mode, so the board's coupling
    # capacitors start uncharged; idle and preamble cover the start-up (the channel's delay alone is 3.4 ns).
    supply = supply_and_channel(channel)
    if ramp:
        supply = supply.replace("Vdd vdd 0 {vdd}", "Vdd vdd 0 pwl(0 0 100p {vdd})")
    body = [supply, capture_loads(),
            transmitter.sources(bits, ui_tx, start, p, cm=pad_cm(setup)), clock_sources(p),
            lane_instance(boost, dlev, code), ic, ".options method=gear", ".control", "set filetype=binary",
            f"save {saved}", f"tran 0.5p {stop:.6e} 0 1p uic", f"write {name}.raw {saved}",
            "echo dabrel_end_of_run", ".endc"]
    setup.run(name, setup.deck("lane transient, PRBS7", "\n".join(body)), minutes=105)
    return read_raw(setup.folder / f"{name}.raw"), bits, start, ui_tx


def choose(setup, boosts=range(16), channel=True):
    """First light's settings from block runs: boost, interpolator code, dlev code, and the pulse's main cursor."""
    responses, dt, ui = pulse_responses(setup, boosts, channel)
    scored = {code: peak_distortion(r, dt, ui) for code, r in responses.items()}
    boost = max(scored, key=lambda c: scored[c][0])
    opening, t_best, main_cursor = scored[boost]
    # The wanted ck edge: a TX bit boundary (TX bits start at IDLE_UI*UI) plus the best phase, mod one UI;
    # every fourth code first, then the codes around the nearest
    want = (IDLE_UI * ui + t_best - CLOCK_START) % ui
    def miss(delay):
        return abs(((delay - want) + ui / 2) % ui - ui / 2)
    delays = pi_delays(setup, list(range(0, 64, 4)))
    near = min(delays, key=lambda c: miss(delays[c]))
    delays.update(pi_delays(setup, [(near + k) % 64 for k in (-3, -2, -1, 1, 2, 3)]))
    code = min(delays, key=lambda c: miss(delays[c]))
    table = dlev_table(setup)
    dlev = min(table, key=lambda c: abs(table[c] - main_cursor))
    return boost, code, dlev, main_cursor, opening


def read_bytes(raw, vdd, bus="d"):
    """The bytes at each clk2g falling edge (the logic's capture), q0 first in time; and how many were marginal."""
    t = raw["time"]
    edges = crossings(t, raw["v(clk2g)"], vdd / 2, rising=False)
    stream, marginal = [], 0
    for edge in edges:
        for k in range(8):
            v = np.interp(edge, t, raw[f"v({bus}{k})"])
            marginal += 0.2 * vdd < v < 0.8 * vdd
            stream.append(1 if v > vdd / 2 else 0)
    return np.array(stream, dtype=np.int8), np.repeat(edges, 8), marginal


def align(stream, times, bits, start, ui):
    """TX index of each received bit: the shift that matches PRBS7 over the stream's last 512 bits (or its later half),
    with the latency in (0, 127 UI]."""
    period = 127
    ref = np.resize(bits, len(bits) + 2 * period)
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
    # choose the representative of shift mod 127 whose implied latency lies in (0, 127 UI]
    index = np.arange(len(stream)) + shift
    latency = times - (start + index * ui)
    k = np.floor(latency[-1] / (period * ui))
    return index + int(k) * period


def eye(raw, bits, start, ui, indices):
    """Height (V) at the best phase and width (UI) at zero threshold, folded on the TX UI over the given bits."""
    t, v = raw["time"], raw["v(xlane.sp)"] - raw["v(xlane.sn)"]
    ones, zeros = indices[bits[indices] == 1], indices[bits[indices] == 0]
    taus = np.arange(0, 8e-9, 0.25e-12)
    lo1 = np.array([np.min(np.interp(start + ones * ui + tau, t, v)) for tau in taus])
    hi0 = np.array([np.max(np.interp(start + zeros * ui + tau, t, v)) for tau in taus])
    opening = lo1 - hi0
    best = int(np.argmax(opening))
    good = (lo1 > 0) & (hi0 < 0)
    width = 0
    if good[best]:
        left, right = best, best
        while left > 0 and good[left - 1]:
            left -= 1
        while right < len(good) - 1 and good[right + 1]:
            right += 1
        width = (right - left + 1) * 0.25e-12 / ui
    return opening[best], width, taus[best], (t, v)


def plot_eye(path, trace, start, ui, tau, indices, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    t, v = trace
    fig, ax = plt.subplots(figsize=(6, 4), dpi=100)
    grid = np.linspace(-ui, ui, 161)
    for n in indices[::2]:
        ax.plot(grid / ui, 1e3 * np.interp(start + n * ui + tau + grid, t, v), color="C0", lw=0.3, alpha=0.25)
    ax.set_xlabel("time from the best phase (UI)")
    ax.set_ylabel("slicer input (mV, differential)")
    ax.set_title(title, fontsize=9)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--behav", action="store_true", help="leaves from behav/ (first light on behavioural views)")
    ap.add_argument("--tx-ppm", type=float, default=0.0,
                    help="transmitter frequency offset; first light locks the bench clocks to the transmitter (0)")
    ap.add_argument("--plot", help="also write the eye plot here")
    ap.add_argument("--checked", type=int, default=CHECKED_UI,
                    help="checked bits (a shorter run while working; sign-off runs the default 1016)")
    args = ap.parse_args()
    setup = Setup.from_environment(args.corner, args.behav)
    p = setup.params
    try:
        boost, code, dlev, main_cursor, opening = choose(setup)
        raw, bits, start, ui_tx = lane_transient(setup, boost, dlev, code, args.tx_ppm, checked=args.checked)
    except SimFailed as error:
        fail(str(error))
    n_checked = args.checked
    stream, times, marginal = read_bytes(raw, p["vdd"])
    tx_index = align(stream, times, bits, start, ui_tx)
    if tx_index is None:
        errors, checked, indices = n_checked, 0, np.arange(PREAMBLE_UI, PREAMBLE_UI + n_checked)
    else:
        window = (tx_index >= PREAMBLE_UI) & (tx_index < PREAMBLE_UI + n_checked)
        indices = tx_index[window]
        checked = len(indices)
        errors = int(np.count_nonzero(stream[window] != bits[indices])) + (n_checked - checked)
    height, width, tau, trace = eye(raw, bits, start, ui_tx, np.arange(PREAMBLE_UI, PREAMBLE_UI + n_checked))
    # energy over the checked bits at the slicer inputs
    t = raw["time"]
    t0 = start + PREAMBLE_UI * ui_tx + tau
    t1 = t0 + n_checked * ui_tx
    inside = (t >= t0) & (t <= t1)
    charge = -np.trapezoid(raw["i(vdd)"][inside], t[inside])
    energy = p["vdd"] * charge / n_checked
    # where the ck edges sit against the eye's best phase (the slicer's aperture lies between the two)
    edges = crossings(t, raw["v(xlane.ck)"], p["vdd"] / 2)
    edges = edges[(edges > t0) & (edges < t1)]
    offset = ((edges - (start + tau)) / ui_tx + 0.5) % 1 - 0.5
    png = setup.folder / "eye.png"
    plot_eye(png, trace, start, ui_tx, tau, np.arange(PREAMBLE_UI, PREAMBLE_UI + n_checked),
             f"Dabrel lane at {setup.corner}: boost {boost}, PI code {code}, {n_checked} bits, "
             f"eye {1e3 * height:.0f} mV x {width:.2f} UI")
    if args.plot:
        Path(args.plot).write_bytes(png.read_bytes())
    print(f"boost_code = {boost}")
    print(f"pi_code = {code}")
    print(f"dlev_code = {dlev}")
    print(f"pulse_main_mv = {1e3 * main_cursor:.2f}")
    print(f"pulse_opening_mv = {2e3 * opening:.2f}")
    print(f"errors = {errors}")
    print(f"bits = {checked}")
    print(f"marginal_samples = {marginal}")
    print(f"eye_mv = {1e3 * height:.2f}")
    print(f"eye_ui = {width:.4f}")
    print(f"ck_offset_ui = {np.mean(offset) if len(offset) else float('nan'):.4f}")
    print(f"energy_pj = {1e12 * energy:.4f}")
    print(f"cpu_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    main()
