"""Block runs at one corner: the transistor figures that the bit-by-bit model is built from.

Each run is a short ngspice deck of the leaves as $SIGNOFF_NETLIST gives them (blocks/ by hand), at the corner of
`setup` (benches/spice.py). Nothing is cached: every bench that needs these figures runs them again.

  pulse_responses  symbol response p_B(t) at the slicer inputs, TX EMF -> channel -> rx_term -> CTLE x2 -> buffer,
                   for each boost code B, from an .ac run on a 15.6 MHz grid to 64 GHz (a 64 ns window) with its DC
                   bin the real part of H at 1 MHz, where the board's coupling capacitors (corner about 16 kHz) have
                   long passed and the channel's delay turns the phase by about 1.2 degrees (the review of first
                   light, F7); and the isolated input's residual (cal high) at code 8 (R1)
  front_end_check  one transient through the same channel and front end at one code: a small lone symbol against
                   the .ac pulse over the cursors (F7's check), the delay from the pads to the slicer inputs (the
                   front end's group delay at 8 GHz), and the front end's large-signal compression from a full-swing
                   PRBS7 burst against the superposition of the .ac pulse (v = V_c tanh(v_lin / V_c))
  pi_delays        delay from the bench's I rising edge to ck (and ckb) rising at the slicer clock pins for each
                   code, from ONE transient walking the codes (as benches/pi_sweep.py does), each edge measured from
                   a time, never from an edge count (F4)
  dlev_levels      the threshold DAC's vthp, vthn, vmid by .op at all 256 codes (dlev_ladder: vthp - vthn; the model
                   takes every eighth code and 255, dlev_levels_model); dlev_table refers dlev to the slicer input
                   by the ratio measured through an error slicer (nth = 8, its trim pair on vmid) at DLEV_CODES,
                   interpolated per code (dlev_referred); dlev_start: the .ic line that starts a lane transient's
                   thresholds at the DAC's operating point
  slicer_thresholds  data slicer: offset at trim 0 and the trim curve (threshold per trim code, both signs, by
                   bisection over +-0.6 V in 10 steps, +-0.6 mV, all codes in one deck); error slicer: threshold
                   at DLEV_CODES
  slicer_dynamics  the aperture (effective sampling instant after the clock pin's edge, and its 25-75 % width, both
                   on a 2 ps scan) and the regeneration (clk-to-q against input, tau and the metastability window
                   at the half period)
  pad_cm           the pads' common mode (.op of rx_term)

run_all runs them all on one channel; run_channel reruns only the two that see the channel (pulse_responses and
front_end_check) for another channel, keeping the rest (bench reach).

Times are seconds, voltages volts (differential at the slicer inputs unless named otherwise).
"""
import math
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
from spice import SimFailed, crossings, read_raw  # noqa: E402

CHANNEL = ROOT / "channel" / "channel.sp"
CLOCK_START = 20e-12      # first rising edge of the bench's I clock at vdd/2 (as the lane bench places it)
WIRE = "{wire_cap*wire_scale*cap_scale}"
TRIM_CODES = (0, 32, 64, 127)      # magnitudes measured through the slicer, both signs (interpolated between)
DLEV_BITS = 8                      # dlev[7:0] (first-light review F2)
DLEV_N = 1 << DLEV_BITS
DLEV_CODES = (64, 128, 192, 255)   # codes measured through an error slicer (the referral interpolated between)
DLEV_OP_CODES = tuple(range(0, 256, 8)) + (255,)   # the model's DAC .op codes (interpolated between)


def channel_subckt(path):
    """The channel's subcircuit name in a netlist with channel/channel.sp's ports (txp txn rxp rxn)."""
    names = re.findall(r"(?im)^\.subckt\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$", Path(path).read_text())
    names = [n[0] for n in names]
    if not names:
        raise SimFailed(f"{path}: no four-port subcircuit (txp txn rxp rxn)")
    return "channel" if "channel" in [n.lower() for n in names] else names[-1]


def code_nodes(width, value):
    """Nodes tying a bus to a code, MSB first: 1 -> vdd, 0 -> 0."""
    return " ".join("vdd" if (value >> bit) & 1 else "0" for bit in range(width - 1, -1, -1))


def pi_bits(code):
    """Interpolator controls (doc/interfaces.md, Interpolator code): sel_i, sel_q, th[j] for j = 15 .. 0."""
    quadrant, step = code >> 4, code & 15
    sel_i, sel_q = [(0, 0), (1, 0), (1, 1), (0, 1)][quadrant]
    on_q = step if quadrant in (0, 2) else 16 - step
    return sel_i, sel_q, [1 if j < on_q else 0 for j in range(15, -1, -1)]


def clock_sources(p, start=CLOCK_START):
    """The bench's quadrature 8 GHz clocks, rail to rail, Q a quarter period after I:

        v(t) = vdd / 2 * (1 + tanh(a * sin(2 pi f (t - t_rise)))),   a = atanh(0.8) / sin(pi f tx_edge),

    so each edge lasts tx_edge from 10 to 90 % (as the transmitter's), rising at vdd/2 at t_rise = start + m T (I)
    and start + T/4 + m T (Q); the complements are the mirror image. Written as B-sources of time: a smooth clock
    sets no breakpoints, where a PULSE source's four corners a period each forced time points and cut the steps
    after them (design review R7: 17 % of the lane transient's CPU; doc/notes.md). The interpolator's input stage
    AC-couples and slows each clock (architecture, block table), so the clock's shape between its edges does not
    reach the mixer. The clocks run from t = 0; every bench measures edges in windows of time (F4)."""
    f = p["data_rate"] / 2.0
    a = math.atanh(0.8) / math.sin(math.pi * f * p["tx_edge"])
    lines = []
    for name, node, delay, sign in (("Bcki", "cki", 0, "+"), ("Bckib", "ckib", 0, "-"),
                                    ("Bckq", "ckq", 0.25 / f, "+"), ("Bckqb", "ckqb", 0.25 / f, "-")):
        lines.append(f"{name} {node} 0 V={{vdd}}/2*(1{sign}tanh({a:.6f}*sin({2 * math.pi * f:.6e}*"
                     f"(time-{start + delay:.6e}))))")
    return "\n".join(lines)


def _ends(log, key):
    return [line.split() for line in log.splitlines() if line.startswith(key)]


def _run(setup, name, title, body):
    """Run a deck whose figures are echoed into <name>.fig (`echo ... >> name.fig`: ngspice's notes on stderr can
    split a line of its piped stdout); returns that file's text."""
    fig = setup.folder / f"{name}.fig"
    if fig.exists():
        fig.unlink()
    setup.run(name, setup.deck(title, body.replace("@FIG", f"{name}.fig"), levels=False))
    if not fig.exists():
        raise SimFailed(f"{name}: no figures written")
    return fig.read_text()


# ---- front end: pulse per boost code ------------------------------------------------------------------------------

def front_end(channel=True, channel_path=CHANNEL, vmid="vmid"):
    """Channel (or none), rx_term, two CTLE stages on the boost nodes vb3..vb0, the buffer, four slicers as loads.

    The slicers' clocks are held low and their thresholds on a source at vmid (the threshold DAC is static and
    off the signal path); the deck keeps rx_lane's wiring and its wire loads between blocks."""
    lines = ["Vdd vdd 0 {vdd}", "Iref vdd iref 20u", "Xbias iref vbn vdd 0 bias"]
    if channel:
        lines += [f".include {Path(channel_path).resolve()}", f"Xch txp txn padp padn {channel_subckt(channel_path)}"]
    else:
        lines += ["Rchp txp padp 0.001", "Rchn txn padn 0.001"]
    lines += ["Vcal vcal 0 dc 0", "Xterm padp padn vcal tp tn vdd 0 rx_term",
              "Xc1 tp tn c1p c1n vb3 vb2 vb1 vb0 vbn vdd 0 ctle_stage",
              "Xc2 c1p c1n c2p c2n vb3 vb2 vb1 vb0 vbn vdd 0 ctle_stage",
              "Xbuf c2p c2n sp sn vbn vdd 0 gain_buf",
              f"Vmid vmid 0 {{{0.5 / 0.7}*vdd}}"]
    for k in range(4):     # D0, D1 (threshold pair nth = 4), E0, E1 (nth = 8), as rx_lane has them
        lines.append(f"Xs{k} sp sn {vmid} {vmid} 0 q{k} qb{k} {vmid} {vmid} vdd 0 slicer" + (" nth=8" if k >= 2 else ""))
    lines += [f"Cw{n} {n} 0 {WIRE}" for n in ("vbn", "tp", "tn", "c1p", "c1n", "c2p", "c2n", "sp", "sn")]
    return "\n".join(lines)


def tx_symbol_spectrum(p, f):
    """Spectrum of one +1 symbol of the two-tap bench transmitter (EMF, differential, tx_vppd on a transition):
    X(f) = tx_vppd * UI sinc(f UI) sinc(f t_r) e^{-j pi f UI} (1 - a e^{-j 2 pi f UI}) / (1 + a)."""
    ui = 1.0 / p["data_rate"]
    ramp = p["tx_edge"] / 0.8
    a = p["tx_post"]
    return (p["tx_vppd"] * ui * np.sinc(f * ui) * np.sinc(f * ramp) * np.exp(-1j * np.pi * f * ui)
            * (1 - a * np.exp(-2j * np.pi * f * ui)) / (1 + a))


def pulse_responses(setup, codes, channel=True, channel_path=CHANNEL):
    """Symbol response at the slicer inputs for each boost code: {code: p(t)} on a dt grid from the EMF's symbol
    start, dt and UI. p(t) = irfft(H(f) X(f)) / dt, H from the .ac run, X the transmitter's symbol spectrum.
    Also sets setup.slicer_cm (the buffer's output common mode), setup.pulse_cal (the response with cal high at
    code 8, design review R1) and setup.dc_phase_deg (the largest phase of H(1 MHz) over the codes)."""
    p = setup.params
    ui = 1.0 / p["data_rate"]
    window, fmax, f_dc = 64e-9, 64e9, 1e6
    df = 1.0 / window
    npts = int(round(fmax / df))
    body = [front_end(channel, channel_path), "Vtxp txep 0 dc 0 ac 0.5", "Vtxn txen 0 dc 0 ac -0.5",
            "Rtxp txep txp 50", "Rtxn txen txn 50", *[f"Vb{bit} vb{bit} 0 dc 0" for bit in range(4)],
            ".control", "set filetype=binary", "op", "let cm = (v(sp)+v(sn))/2", "echo slicer_cm $&cm >> @FIG"]
    for code in codes:
        for bit in range(4):
            body.append(f"alter vb{bit} dc={p['vdd'] if (code >> bit) & 1 else 0}")
        body += [f"ac lin {npts} {df:.6e} {fmax:.6e}", f"write ac_{code}.raw v(sp) v(sn)",
                 f"ac lin 3 {f_dc:.6e} {2 * f_dc:.6e}", f"write acdc_{code}.raw v(sp) v(sn)"]
    # the isolated input (cal high) at the middle code: the residual that reaches the slicers (design review R1)
    body += [f"alter vcal dc={p['vdd']}", *[f"alter vb{bit} dc={p['vdd'] if (8 >> bit) & 1 else 0}" for bit in range(4)],
             f"ac lin {npts} {df:.6e} {fmax:.6e}", "write ac_cal.raw v(sp) v(sn)",
             f"ac lin 3 {f_dc:.6e} {2 * f_dc:.6e}", "write acdc_cal.raw v(sp) v(sn)"]
    body += ["echo dabrel_end_of_run", ".endc"]
    log = _run(setup, "ac_boost", "front end .ac over boost codes", "\n".join(body))
    setup.slicer_cm = float(_ends(log, "slicer_cm")[0][1])
    f = np.arange(1, npts + 1) * df
    dt = 0.25e-12
    n = int(round(window / dt))
    fk = np.arange(n // 2 + 1) / (n * dt)
    out = {}
    for code in list(codes) + ["cal"]:
        raw = read_raw(setup.folder / f"ac_{code}.raw")
        h = raw["v(sp)"] - raw["v(sn)"]
        low = read_raw(setup.folder / f"acdc_{code}.raw")
        h0 = low["v(sp)"][0] - low["v(sn)"][0]
        if code != "cal":
            setup.dc_phase_deg = max(getattr(setup, "dc_phase_deg", 0.0), abs(float(np.degrees(np.angle(h0)))))
        hk = np.zeros(len(fk), dtype=complex)
        hk[1:] = np.interp(fk[1:], f, h.real) + 1j * np.interp(fk[1:], f, h.imag)
        hk[0] = h0.real          # the channel's delay turns H(1 MHz) by about 1.2 degrees: Re H = |H| within 0.03 %
        hk[fk > fmax] = 0
        out[code] = np.fft.irfft(hk * tx_symbol_spectrum(p, fk), n) / dt
    setup.pulse_cal = out.pop("cal")     # the isolated input's residual (cal high, code 8): kept beside, not a code
    return out, dt, ui


def _symbol_source(p, bits, t0, scale=1.0):
    """Transmitter EMF cards for `bits` (0/1) from electrical idle at t0, two taps, scaled (benches/transmitter)."""
    sys.path.insert(0, str(ROOT / "benches"))
    import transmitter
    t, e = transmitter.pwl(np.asarray(bits, dtype=np.int8), 1.0 / p["data_rate"], t0, p["tx_vppd"] * scale,
                           p["tx_post"], p["tx_edge"])
    card = lambda name, node, s: f"{name} {node} 0 pwl(" + " ".join(  # noqa: E731
        f"{a:.6e} {s * b / 2:.6e}" for a, b in zip(t, e)) + ")"
    return "\n".join([card("Vtxp", "txep", 1), card("Vtxn", "txen", -1), "Rtxp txep txp 50", "Rtxn txen txn 50"])


def _front_end_tran(setup, name, source, code, stop, channel_path):
    p = setup.params
    body = [front_end(True, channel_path), source,
            *[f"Vb{bit} vb{bit} 0 dc {p['vdd'] if (code >> bit) & 1 else 0}" for bit in range(4)],
            ".control", "set filetype=binary", f"tran 0.5p {stop:.4e} 0 1p",
            f"write {name}.raw v(sp) v(sn) v(padp) v(padn)", "echo dabrel_end_of_run", ".endc"]
    setup.run(name, setup.deck(f"{name}: transient through the front end", "\n".join(body), levels=False))
    raw = read_raw(setup.folder / f"{name}.raw")
    vs = raw["v(sp)"] - raw["v(sn)"]
    vp = raw["v(padp)"] - raw["v(padn)"]
    return raw["time"], vs - vs[0], vp - vp[0]


def linear_response(pulse, dt, bits, t0, ui, times):
    """Superposition of the symbol response over +-1 bits sent from t0 (idle before: no symbols before bit 0)."""
    b = 2.0 * np.asarray(bits, dtype=float) - 1.0
    out = np.zeros_like(times)
    grid = np.arange(len(pulse)) * dt
    for n, bn in enumerate(b):
        out += bn * np.interp(times - t0 - n * ui, grid, pulse, left=0.0, right=0.0)
    return out


def front_end_check(setup, pulses, dt, code=8, channel_path=CHANNEL, scale=0.1, nbits=48):
    """One transient through the same channel and front end at one boost code, two parts:

    1. F7's check: a lone +1 symbol from electrical idle at `scale` of the transmitter's swing (so that the front
       end stays linear) against the .ac symbol response: the largest difference over the cursors within +-8 UI of
       the peak, referred to full swing; and the pad-to-slicer delay (the front end's group delay at 8 GHz, from the
       lone symbol's spectra at the pads and at the slicer inputs).
    2. the front end's large-signal compression: PRBS7 at full swing (from 5 ns, or later on a channel of more
       delay, when the symbol has passed)
       against the superposition of the .ac symbol response, fitted as v = V_c tanh(v_lin / V_c) over seven
       phases of every UI around its main cursor.
    Returns a dict: pulse_check_v, pad_to_slicer_s, compress_v, compress_rms_v, linear_rms_v."""
    import transmitter  # benches/transmitter.py
    p = setup.params
    ui = 1.0 / p["data_rate"]
    ramp = p["tx_edge"] / 0.8
    a, v = p["tx_post"], scale * p["tx_vppd"] / (1 + p["tx_post"])
    ref = pulses[code]
    k = int(np.argmax(ref))
    t_pk = k * dt
    # the PRBS part starts when the lone symbol's window (+-8 UI about its peak at the slicers) has passed: 5 ns on
    # the project's channel, later on a channel of more delay (F6: no window is fixed for one channel)
    t0 = 100e-12
    t1 = max(5e-9, t0 + t_pk + 10 * ui)
    # one +1 symbol from idle: +v for a UI, the post-cursor -a v for a UI, then idle (differential EMF)
    pts = [(0, 0), (t0 - ramp / 2, 0), (t0 + ramp / 2, v), (t0 + ui - ramp / 2, v), (t0 + ui + ramp / 2, -a * v),
           (t0 + 2 * ui - ramp / 2, -a * v), (t0 + 2 * ui + ramp / 2, 0)]
    bits = transmitter.prbs7(nbits)
    tb, eb = transmitter.pwl(bits, ui, t1, p["tx_vppd"], p["tx_post"], p["tx_edge"])
    pts += [(x, y) for x, y in zip(tb[1:], eb[1:])]
    card = lambda name, node, s: f"{name} {node} 0 pwl(" + " ".join(  # noqa: E731
        f"{x:.6e} {s * y / 2:.6e}" for x, y in pts) + ")"
    source = "\n".join([card("Vtxp", "txep", 1), card("Vtxn", "txen", -1), "Rtxp txep txp 50", "Rtxn txen txn 50"])
    stop = t1 + t_pk + (nbits + 1) * ui
    t, vs, vp = _front_end_tran(setup, "front_end_tran", source, code, stop, channel_path)
    step = int(round(ui / dt))
    sel = np.arange(max(0, k - 8 * step), min(len(ref), k + 8 * step), step)
    grid = t0 + sel * dt
    if grid[-1] > t1:
        raise SimFailed("front_end_check: the symbol's window runs into the PRBS part")
    check = float(np.max(np.abs(np.interp(grid, t, vs) / scale - ref[sel])))

    # the front end's group delay at 8 GHz (Nyquist), from the lone symbol at the pads and at the slicer inputs:
    # H(f) = V_slicer(f) / V_pads(f); the CTLE's zero leads the phase below a few GHz, so the time-domain edges of
    # an equalised pulse are no measure of it
    grid = np.arange(0.0, t1, 0.25e-12)
    sp_f = np.fft.rfft(np.interp(grid, t, vs))
    pd_f = np.fft.rfft(np.interp(grid, t, vp))
    f = np.fft.rfftfreq(len(grid), 0.25e-12)
    k = int(np.argmin(abs(f - p["data_rate"] / 2)))
    phase = np.unwrap(np.angle(sp_f[k - 2:k + 3] / pd_f[k - 2:k + 3]))
    delay = -(phase[3] - phase[1]) / (2 * np.pi * (f[k + 1] - f[k - 1]))
    times = (t1 + t_pk + np.arange(4, nbits - 2) * ui + np.linspace(-0.3, 0.3, 7)[:, None] * ui).ravel()
    lin = linear_response(ref, dt, bits, t1, ui, times)
    tran = np.interp(times, t, vs)
    lin_rms = float(np.sqrt(np.mean((tran - lin) ** 2)))
    best, err = 0.0, lin_rms
    for vc in np.linspace(0.1, 2.0, 381):
        e = float(np.sqrt(np.mean((vc * np.tanh(lin / vc) - tran) ** 2)))
        if e < err:
            best, err = float(vc), e
    return {"pulse_check_v": check, "pad_to_slicer_s": float(delay), "compress_v": best, "compress_rms_v": err,
            "linear_rms_v": lin_rms}


# ---- interpolator: one transient walking the codes ----------------------------------------------------------------

def _slicer_clock_load(setup):
    """Capacitance at the clock pin of a data slicer and of an error slicer (nth = 8), each deciding a clear 50 mV
    input as in pi_delays: the charge its pin draws from the bench's I clock (clock_sources) over the first half of
    a rising edge, from the middle of the low half to the crossing at vdd/2, over that rise of the pin's voltage
    (the charge that the driver must deliver before its output crosses vdd/2, where the delay is measured); one short
    transient of four periods. Returns (C_data, C_error) in farads."""
    p = setup.params
    period = 2.0 / p["data_rate"]
    edge = CLOCK_START + 3 * period                     # the third rising edge of cki at vdd/2
    body = ["Vdd vdd 0 {vdd}", clock_sources(p), f"Vmid vmid 0 {{{0.5 / 0.7}*vdd}}",
            f"Vsig vsig 0 pwl(0 {{{0.5 / 0.7}*vdd}} 20p {{{0.5 / 0.7}*vdd + 0.05}})",
            "Vpd cki ckd 0", "Vpe cki cke 0",
            "Xsd vsig vmid vmid vmid ckd qd qbd vmid vmid vdd 0 slicer",
            "Xse vmid vsig vmid vmid cke qe qbe vmid vmid vdd 0 slicer nth=8",
            "Cqd qd 0 1f", "Cqbd qbd 0 1f", "Cqe qe 0 1f", "Cqbe qbe 0 1f",
            ".control", f"tran 0.25p {edge + period / 2:.6e} 0 0.25p",
            f"meas tran qd integ i(vpd) from={edge - period / 4:.6e} to={edge:.6e}",
            f"meas tran qe integ i(vpe) from={edge - period / 4:.6e} to={edge:.6e}",
            f"meas tran v0 find v(cki) at={edge - period / 4:.6e}", f"meas tran v1 find v(cki) at={edge:.6e}",
            "let dv = v1 - v0", "echo slicer_clk_q $&qd $&qe $&dv >> @FIG", "echo dabrel_end_of_run", ".endc"]
    words = _ends(_run(setup, "pi_clk_load", "slicer clock-pin charge", "\n".join(body)), "slicer_clk_q")[0]
    return abs(float(words[1])) / float(words[3]), abs(float(words[2])) / float(words[3])


def pi_delays(setup, codes=range(64), hold=2.0, hold_flip=3.0, start_periods=10, settle=120e-12, both=False,
              step=1.5e-12, slicers=False):
    """Delay from the bench I rising edge (vdd/2) to ck rising (vdd/2) at the slicer clock pins, per code, folded
    into one period, from one transient that walks the codes in the order given (F4: every edge is found in a
    window of time, never counted from the operating point). Code i is set at a fixed time and held `hold`
    periods (`hold_flip` where sel_i or sel_q flips, whose input path then settles); the window from `settle`
    after the change to the next change is longer than a period, so it holds a ck and a ckb edge of that code
    alone, and the last of each is measured. With both=True also returns the ckb delays.

    The interpolator drives the lane's clock loads on ck and on ckb: a data slicer's and an error slicer's clock
    pins, each as the capacitance of the charge it draws up to vdd/2 on a rising edge while deciding a 50 mV input
    (_slicer_clock_load, at the corner), the wire, and the div2 input as 1 fF (the div2 itself has no operating
    point with its clocks at rest). slicers=True hangs the four slicers themselves there instead (deciding a 50 mV
    input), the check of those capacitances: at tt they moved no delay by more than 0.03 ps and no step by more than
    0.02 ps (1 ps step cap, 2026-12-20; Design notes, Interpolator). Cost (design review R7): the slicers were 92 of
    the walk's 236 transistors; a 1.5 ps step cap (the old 1 ps cost twice the CPU; at 2 ps the steps at ff
    scattered by up to 0.13 ps against it, at 1.5 ps by 0.06 ps) and KLU: about 45 CPU-s a corner, from 141 (tt,
    2026-12-20).
    Known limit (not changed here): at ss two periods a code do not settle; against a walk of six periods a code the
    delays read up to 2 ps and the steps up to 0.9 ps off, the old walk's alike (Design notes, Interpolator)."""
    p = setup.params
    period = 2.0 / p["data_rate"]
    codes = list(codes)
    dec = [pi_bits(c) for c in codes]
    holds = [hold_flip if i == 0 or dec[i][:2] != dec[i - 1][:2] else hold for i in range(len(codes))]
    starts = [CLOCK_START + (start_periods + sum(holds[:i])) * period + period / 4 for i in range(len(codes))]
    ends = starts[1:] + [starts[-1] + holds[-1] * period]
    stop = ends[-1] + 5e-12
    if hold * period - settle < period:
        raise SimFailed("pi_delays: the clean window after a change must be longer than a period")

    def pwl(levels):
        pts = [(0.0, levels[0])]
        for i in range(1, len(levels)):
            if levels[i] != levels[i - 1]:
                pts += [(starts[i], levels[i - 1]), (starts[i] + 10e-12, levels[i])]
        return "pwl(" + " ".join(f"{t:.6e} {{{v}*vdd}}" for t, v in pts) + ")"

    ctl = [[d[0] for d in dec], [d[1] for d in dec]] + [[d[2][j] for d in dec] for j in range(16)]
    names = ["sel_i", "sel_q"] + [f"th{j}" for j in range(15, -1, -1)]
    body = ["Vdd vdd 0 {vdd}", "Vddb vddb 0 {vdd}", "Iref vddb iref 20u", "Xb iref vbn vddb 0 bias",
            clock_sources(p)]
    body += [f"V{n} {n} 0 {pwl(levels)}" for n, levels in zip(names, ctl)]
    body += [f"Xpi cki ckib ckq ckqb {' '.join(names)} ck ckb vbn vdd 0 pi"]
    if slicers:
        body += [f"Vmid vmid 0 {{{0.5 / 0.7}*vdd}}",
                 f"Vsig vsig 0 pwl(0 {{{0.5 / 0.7}*vdd}} 20p {{{0.5 / 0.7}*vdd + 0.05}})",
                 # the slicers decide a clear 50 mV input (balanced, they would sit metastable every cycle; the op is
                 # taken balanced, as the op of an unbalanced StrongARM on a clock at its trip point is not found)
                 "Xs0 vsig vmid vmid vmid ck q0 qb0 vmid vmid vdd 0 slicer",
                 "Xs1 vmid vsig vmid vmid ck q1 qb1 vmid vmid vdd 0 slicer nth=8",
                 "Xs2 vsig vmid vmid vmid ckb q2 qb2 vmid vmid vdd 0 slicer",
                 "Xs3 vmid vsig vmid vmid ckb q3 qb3 vmid vmid vdd 0 slicer nth=8",
                 f"Cwck ck 0 {{1f + {WIRE[1:-1]}}}", f"Cwckb ckb 0 {{1f + {WIRE[1:-1]}}}"]
    else:
        c_data, c_error = _slicer_clock_load(setup)
        load = f"{{{c_data + c_error:.4e} + 1f + {WIRE[1:-1]}}}"
        body += [f"Cwck ck 0 {load}", f"Cwckb ckb 0 {load}"]
    # KLU: the same delays as the default solver's to 0.001 ps, at 75 % of its CPU (tt, 2026-12-20)
    body += [".options klu", ".control", "set filetype=binary", f"tran {step:.3e} {stop:.6e} 0 {step:.3e}",
             "write pi_walk.raw v(ck) v(ckb)", "echo dabrel_end_of_run", ".endc"]
    setup.run("pi_walk", setup.deck("interpolator code walk", "\n".join(body), levels=False))
    raw = read_raw(setup.folder / "pi_walk.raw")
    t = raw["time"]
    rise = crossings(t, raw["v(ck)"], p["vdd"] / 2)
    riseb = crossings(t, raw["v(ckb)"], p["vdd"] / 2)
    delays, delays_b = {}, {}
    for i, code in enumerate(codes):
        for edges, table in ((rise, delays), (riseb, delays_b)):
            e = edges[(edges >= starts[i] + settle) & (edges < ends[i])]
            if len(e) == 0:
                raise SimFailed(f"pi_delays: no clock edge in code {code}'s window")
            # fold on the bench I edges (CLOCK_START + m T)
            table[code] = float((e[-1] - CLOCK_START) % period)
    return (delays, delays_b) if both else delays

# ---- threshold DAC and slicer -------------------------------------------------------------------------------------

def dlev_ladder(setup):
    """vthp - vthn at each of the 256 threshold codes (.op of the DAC), {code: V}: the ladder alone; the error
    slicers refer it 2:1 and compress at the top (dlev_table refers it through the slicer)."""
    return {c: vp - vn for c, (vp, vn, _) in dlev_levels(setup).items()}


def _dlev_deck(setup, codes, nodeset=""):
    """The DAC with its bias, an .op at each code; figures `dlev_code_N vthp vthn vmid` into @FIG."""
    p = setup.params
    body = ["Vdd vdd 0 {vdd}"] + [f"Vd{k} dn{k} 0 dc 0" for k in range(DLEV_BITS)]
    body += ["Iref vdd iref 20u\nXbias iref vbn vdd 0 bias\nXth "
             + " ".join(f"dn{k}" for k in range(DLEV_BITS - 1, -1, -1)) + " vthp vthn vmid vbn vdd 0 thresh_dac",
             nodeset, ".control"]
    prev = None
    for code in codes:
        for k in range(DLEV_BITS):
            if prev is None or ((code ^ prev) >> k) & 1:
                body.append(f"alter vd{k} dc={p['vdd'] if (code >> k) & 1 else 0}")
        prev = code
        body += ["op", "let vp = v(vthp)", "let vn = v(vthn)", "let vm = v(vmid)",
                 f"echo dlev_code_{code} $&vp $&vn $&vm >> @FIG"]
    body += ["echo dabrel_end_of_run", ".endc"]
    log = _run(setup, "dlev", "threshold DAC per code", "\n".join(body))
    return {int(w[0][10:]): (float(w[1]), float(w[2]), float(w[3])) for w in _ends(log, "dlev_code_")}


def dlev_levels(setup, codes=None):
    """(vthp, vthn, vmid) at each threshold code (.op of the DAC; all 256 unless `codes` is given).

    An .op at code 0 first; the sweep then starts every .op from that code's replica taps (.nodeset): without it
    one .op in 256 at ff (code 241) converged to a false point, the replica's taps 18 mV low and 15 uA more from
    the supply, which a transient from it left at once (doc/notes.md). A code whose vmid still strays more than
    2 mV from code 0's is taken again from a transient (_dlev_relaxed); one that strays after that stops the run."""
    codes = list(range(DLEV_N)) if codes is None else list(codes)
    body = ["Vdd vdd 0 {vdd}", "Iref vdd iref 20u\nXbias iref vbn vdd 0 bias\nXth "
            + " ".join("0" for _ in range(DLEV_BITS)) + " vthp vthn vmid vbn vdd 0 thresh_dac", ".control", "op",
            "let hp = v(xth.vhp)", "let hn = v(xth.vhn)", "let vm = v(vmid)", "echo dlev_taps $&hp $&hn $&vm >> @FIG",
            "echo dabrel_end_of_run", ".endc"]
    tap = _ends(_run(setup, "dlev_taps", "threshold DAC taps at code 0", "\n".join(body)), "dlev_taps")
    if not tap:
        raise SimFailed("dlev: no operating point at code 0")
    vhp, vhn, vm0 = (float(x) for x in tap[0][1:4])
    nodeset = f".nodeset v(xth.vhp)={vhp:.6f} v(vmid)={vm0:.6f} v(xth.vhn)={vhn:.6f}"
    table = _dlev_deck(setup, codes, nodeset)
    if len(table) != len(codes):
        raise SimFailed(f"dlev: {len(table)} of {len(codes)} codes measured")
    for c in [c for c in codes if abs(table[c][2] - vm0) > 2e-3]:
        table[c] = _dlev_relaxed(setup, c, nodeset)
    stray = [c for c in codes if abs(table[c][2] - vm0) > 2e-3]
    if stray:
        raise SimFailed(f"dlev: vmid strays from code 0's at codes {stray[:8]} (a false operating point)")
    return table


def _dlev_relaxed(setup, code, nodeset):
    """(vthp, vthn, vmid) at one code from a 2 us transient that starts at its .op: the way out of a false operating
    point (one code of 256 at ff_hot_lowv, code 7, even with the .nodeset: vmid 10 mV low; a transient leaves such
    a point at once). 2 us is about a hundred of the DAC's output time constants."""
    p = setup.params
    body = ["Vdd vdd 0 {vdd}"] + [f"Vd{k} dn{k} 0 dc {p['vdd'] if (code >> k) & 1 else 0}" for k in range(DLEV_BITS)]
    body += ["Iref vdd iref 20u\nXbias iref vbn vdd 0 bias\nXth "
             + " ".join(f"dn{k}" for k in range(DLEV_BITS - 1, -1, -1)) + " vthp vthn vmid vbn vdd 0 thresh_dac",
             nodeset, ".control", "tran 2n 2u 0 2n",
             "let vp = v(vthp)[length(time)-1]", "let vn = v(vthn)[length(time)-1]", "let vm = v(vmid)[length(time)-1]",
             f"echo dlev_code_{code} $&vp $&vn $&vm >> @FIG", "echo dabrel_end_of_run", ".endc"]
    log = _run(setup, "dlev_relax", "threshold DAC at one code, relaxed", "\n".join(body))
    got = {int(w[0][10:]): (float(w[1]), float(w[2]), float(w[3])) for w in _ends(log, "dlev_code_")}
    if code not in got:
        raise SimFailed(f"dlev: no relaxed levels at code {code}")
    return got[code]


def dlev_levels_model(setup):
    """(vthp, vthn, vmid) at every code for the model: the DAC's .op at DLEV_OP_CODES (every eighth code and 255),
    linear between. This leaves out the ladder's DNL (at most 0.31 LSB, 0.36 mV of vthp - vthn at tt, ss, ff:
    benches/thresh.py, which takes all 256 codes) for an eighth of the .op runs (about 4 CPU-s against 32)."""
    table = dlev_levels(setup, DLEV_OP_CODES)
    known = list(DLEV_OP_CODES)
    cols = [[table[c][j] for c in known] for j in range(3)]
    return {c: tuple(float(np.interp(c, known, col)) for col in cols) for c in range(DLEV_N)}


def dlev_start(setup, code, instance="xlane"):
    """The .ic line that starts a transient's vthp and vthn (inside `instance`) at the DAC's operating point for
    `code`: the DAC's decoupling (tens of fF behind its 800 kOhm ladders, about 31 ns at tt) would otherwise still be
    charging from 0 V when a lane transient started from rest reaches its checked bits."""
    vp, vn, _ = dlev_levels(setup, [code])[code]
    return f".ic v({instance}.vthp)={vp:.6f} v({instance}.vthn)={vn:.6f}"


def _threshold_search(setup, configs, cm, vmid, span=0.6, iterations=10, edges=2):
    """Thresholds of several slicer set-ups at once by bisection on a DC differential input, one short transient
    per step (the decision on the `edges`-th clock edge, the DACs settled). configs: list of (name, lines using inp_X/inn_X/q_X).
    Returns {name: threshold in V}."""
    p = setup.params
    lo = {name: -span for name, _ in configs}
    hi = {name: span for name, _ in configs}
    period = 2.0 / p["data_rate"]
    for it in range(iterations + 1):
        mid = {n: (lo[n] + hi[n]) / 2 if it else hi[n] for n in lo}
        body = ["Vdd vdd 0 {vdd}", "Iref vdd iref 20u", "Xbias iref vbn vdd 0 bias",
                f"Vclk clk 0 pulse(0 {{vdd}} 100p 15p 15p {period / 2 - 15e-12:.4e} {period:.4e})",
                f"Vmid vmid 0 {vmid:.6f}"]
        for name, lines in configs:
            body += [f"Vinp_{name} inp_{name} 0 {cm + mid[name] / 2:.6f}",
                     f"Vinn_{name} inn_{name} 0 {cm - mid[name] / 2:.6f}", lines,
                     f"Cq_{name} q_{name} 0 1f", f"Cqb_{name} qb_{name} 0 1f"]
        body += [".control", f"tran 1p {100e-12 + (edges - 1 + 0.9) * period:.4e} 0 1p"]
        body += [f"let x_{n} = v(q_{n})[length(v(q_{n}))-1]\necho thr_{n} $&x_{n} >> @FIG" for n, _ in configs]
        body += ["echo dabrel_end_of_run", ".endc"]
        log = _run(setup, "thr_search", "slicer thresholds by bisection", "\n".join(body))
        q = {w[0][4:]: float(w[1]) > p["vdd"] / 2 for w in _ends(log, "thr_")}
        if it == 0:
            low_ok = [n for n in q if not q[n]]
            if low_ok:
                raise SimFailed(f"threshold search: {low_ok} do not decide 1 at +{span} V")
            continue
        for n in lo:
            if q[n]:
                hi[n] = mid[n]
            else:
                lo[n] = mid[n]
    return {n: (lo[n] + hi[n]) / 2 for n in lo}


def slicer_thresholds(setup, cm, ladder):
    """The data slicer's threshold at each trim code in TRIM_CODES (both signs) and the error slicer's threshold at
    DLEV_CODES, through the slicer. The threshold pairs take the ladder's own levels (vthp, vthn, vmid by .op,
    `ladder` from dlev_levels) from ideal sources: the slicer's referral is what is measured here.
    Returns ({signed trim code: V}, {dlev code: V})."""
    configs = []
    for mag in TRIM_CODES:
        for sgn in ((0,) if mag == 0 else (0, 1)):
            name = f"t{'m' if sgn else 'p'}{mag}"
            configs.append((name, f"Xt_{name} {code_nodes(7, mag)} {'vdd' if sgn else '0'} vmid trp_{name} trn_{name} "
                                  f"vbn vdd 0 trim_dac\nXs_{name} inp_{name} inn_{name} vmid vmid clk q_{name} "
                                  f"qb_{name} trp_{name} trn_{name} vdd 0 slicer\n"
                                  f"Cwt_{name} trp_{name} 0 {WIRE}\nCwn_{name} trn_{name} 0 {WIRE}"))
    for code in DLEV_CODES:
        name = f"d{code}"
        vp, vn, _ = ladder[code]
        # the trim pair on vmid (the trim DAC at code 0 puts both outputs there): no trim DAC, 33 devices fewer
        # a copy (review F2's cheaper block run)
        configs.append((name, f"Vthp_{name} vthp_{name} 0 {vp:.6f}\nVthn_{name} vthn_{name} 0 {vn:.6f}\n"
                              f"Xs_{name} inp_{name} inn_{name} vthp_{name} vthn_{name} clk q_{name} qb_{name} "
                              f"vmid vmid vdd 0 slicer nth=8"))
    thr = _threshold_search(setup, configs, cm, ladder[0][2])
    trims = {}
    for mag in TRIM_CODES:
        trims[mag] = thr[f"tp{mag}"]
        if mag:
            trims[-mag] = thr[f"tm{mag}"]
    return trims, {code: thr[f"d{code}"] for code in DLEV_CODES}


def slicer_dynamics(setup, cm, vmid):
    """Aperture and regeneration of a data slicer (trim DAC at 0, thresholds on vmid), one transient.

    Aperture: on clock edges 1..3*n a differential step from -a+delta to +a+delta crosses at tau before or after the
    clock pin's rising edge (tau scanned in 2 ps steps); the decision is 1 when the weighted input is positive, so
    with delta = 0, -a/2, +a/2 its flip gives the window's median, 25 % and 75 % points.
    Regeneration: clk-to-q (pin vdd/2 to q or qb vdd/2) for inputs of 0.5 to 100 mV held over the edge; fitted as
    t_cq = t0 + tau ln(1 V / |v|); the metastability window is the |v| at which t_cq reaches the half period."""
    p = setup.params
    period = 2.0 / p["data_rate"]
    t_clk0 = 100e-12 + 7.5e-12          # first clock pin edge at vdd/2 (15 ps linear ramp)
    a = 0.05
    taus = np.arange(-16e-12, 16.1e-12, 2e-12)
    deltas = (0.0, -a / 2, a / 2)
    amps = [0.5e-3, 1e-3, 2e-3, 5e-3, 20e-3, 100e-3]
    pts, k = [(0.0, -a)], 1
    edges_ap = []
    for delta in deltas:
        for tau in taus:
            te = t_clk0 + k * period
            # before the step: -a + delta; step (1 ps) at te + tau; back to -a + delta at the next precharge
            pts += [(te - period / 2, -a + delta), (te + tau, -a + delta), (te + tau + 1e-12, a + delta),
                    (te + period / 2 - 5e-12, a + delta), (te + period / 2 - 4e-12, -a + delta)]
            edges_ap.append((delta, tau, te))
            k += 1
    edges_reg = []
    for i, amp in enumerate(amps):
        sign = 1 if i % 2 == 0 else -1
        # the opposite sign on the clock before, so that q must change
        te0, te = t_clk0 + k * period, t_clk0 + (k + 1) * period
        pts += [(te0 - period / 2, -sign * 0.05), (te0 + period / 2 - 5e-12, -sign * 0.05),
                (te0 + period / 2 - 4e-12, sign * amp), (te + period / 2 - 5e-12, sign * amp)]
        edges_reg.append((sign * amp, te))
        k += 2
    stop = t_clk0 + k * period
    pts.sort()
    card = "pwl(" + " ".join(f"{t:.6e} {v:.6e}" for t, v in pts) + ")"
    body = ["Vdd vdd 0 {vdd}", "Iref vdd iref 20u", "Xbias iref vbn vdd 0 bias",
            f"Vclk clk 0 pulse(0 {{vdd}} 100p 15p 15p {period / 2 - 15e-12:.4e} {period:.4e})",
            f"Vdif dif 0 {card}", f"Einp inp 0 vol='{cm}+v(dif)/2'", f"Einn inn 0 vol='{cm}-v(dif)/2'",
            f"Vmid vmid 0 {vmid:.6f}",
            "Xt 0 0 0 0 0 0 0 0 vmid trp trn vbn vdd 0 trim_dac", "Xs inp inn vmid vmid clk q qb trp trn vdd 0 slicer",
            f"Cwp trp 0 {WIRE}", f"Cwn trn 0 {WIRE}", "Cq q 0 1f", "Cqb qb 0 1f",
            ".control", "set filetype=binary", f"tran 0.5p {stop:.6e} 0 0.5p", "write slicer_dyn.raw v(clk) v(q) v(qb)",
            "echo dabrel_end_of_run", ".endc"]
    setup.run("slicer_dyn", setup.deck("slicer aperture and regeneration", "\n".join(body), levels=False))
    raw = read_raw(setup.folder / "slicer_dyn.raw")
    t, vq = raw["time"], raw["v(q)"]
    half = p["vdd"] / 2
    q_at = lambda te: np.interp(te + period * 0.9, t, vq) > half  # noqa: E731
    points = {}
    for delta in deltas:
        row = [(tau, q_at(te)) for d, tau, te in edges_ap if d == delta]
        flips = [(row[i][0] + row[i + 1][0]) / 2 for i in range(len(row) - 1) if row[i][1] != row[i + 1][1]]
        # a step after the sampling instant is not seen (decision 0), before it is (1): one flip from 1 to 0
        if len(flips) != 1 or not row[0][1] or row[-1][1]:
            raise SimFailed(f"slicer aperture: decisions {[int(r[1]) for r in row]} at delta {delta}")
        points[delta] = flips[0]
    t_ap = points[0.0]
    width = abs(points[-a / 2] - points[a / 2])
    clk_edges = crossings(t, raw["v(clk)"], half)
    tcq = []
    for v, te in edges_reg:
        pin = clk_edges[np.argmin(abs(clk_edges - te))]
        node = vq if v > 0 else raw["v(qb)"]
        out = crossings(t, node, half)
        out = out[(out > pin) & (out < pin + period)]
        if len(out) == 0 or q_at(te) != (v > 0):
            raise SimFailed(f"slicer regeneration: no decision for {1e3 * v:+.1f} mV")
        tcq.append((abs(v), out[0] - pin))
    x = np.array([np.log(1.0 / v) for v, _ in tcq])
    y = np.array([d for _, d in tcq])
    tau, t0 = np.polyfit(x, y, 1)
    v_meta = float(np.exp(-(period / 2 - t0) / tau))
    return {"aperture_s": float(t_ap), "aperture_width_s": float(width), "tau_reg_s": float(tau),
            "t_cq0_s": float(t0), "v_meta": v_meta, "tcq": [(float(v), float(d)) for v, d in tcq]}


def pad_cm(setup):
    """The receiver pads' common mode (.op of rx_term)."""
    body = ["Vdd vdd 0 {vdd}", "Xterm padp padn 0 tp tn vdd 0 rx_term", ".control", "op",
            "let cm = v(padp)", "echo pad_cm $&cm >> @FIG", "echo dabrel_end_of_run", ".endc"]
    log = _run(setup, "pad_cm", "pad common mode", "\n".join(body))
    return float(_ends(log, "pad_cm ")[0][1])


def bias_vbn(setup):
    """The bias leaf's output vbn at the bench's 20 uA (.op of the bias leaf alone; no current flows in its filter
    resistor, so vbn is the diode's gate voltage). A lane run from rest starts vbn here: the leaf's 90 MHz filter
    (200 fF) on the 20 uA would otherwise take about 6 ns to charge, with the front end's tails starved meanwhile."""
    body = ["Vdd vdd 0 {vdd}", "Iref vdd iref 20u", "Xbias iref vbn vdd 0 bias", ".control", "op",
            "let v = v(vbn)", "echo bias_vbn $&v >> @FIG", "echo dabrel_end_of_run", ".endc"]
    log = _run(setup, "bias_vbn", "bias reference", "\n".join(body))
    return float(_ends(log, "bias_vbn ")[0][1])


def dlev_referred(ladder, through, offset):
    """dlev at the slicer input per code: the ladder's vthp - vthn times the referral (threshold through the error
    slicer, less its offset, over the ladder's difference) measured at DLEV_CODES and interpolated over the codes
    (the referral compresses at the top codes: the signal pair's own compression)."""
    codes = list(DLEV_CODES)
    ratio = [(through[c] - offset) / (ladder[c][0] - ladder[c][1]) for c in codes]
    return {c: float(np.interp(c, codes, ratio)) * (ladder[c][0] - ladder[c][1]) for c in range(DLEV_N)}


def dlev_table(setup, cm=None):
    """The error threshold per dlev code at the slicer input, {code: V} (the lane bench's name for it)."""
    ladder = dlev_levels_model(setup)
    cm = cm if cm is not None else getattr(setup, "slicer_cm", ladder[0][2])
    trims, through = slicer_thresholds(setup, cm, ladder)
    return dlev_referred(ladder, through, trims[0])


def _cpu_lap(out, log):
    """lap(name): the CPU seconds since the last lap, kept in out["cpu_runs"][name] and logged."""
    from spice import cpu_seconds
    clock = [cpu_seconds()]

    def lap(name):
        now = cpu_seconds()
        out["cpu_runs"][name] = now - clock[0]
        clock[0] = now
        if log:
            log(f"model_cpu_{name}_s = {out['cpu_runs'][name]:.1f}")
    return lap


def _channel_part(setup, channel_path, out, lap, front_end=True):
    """The runs that see the channel: the pulses over the codes (and the isolated input's residual) and the front
    end's transient through it (pulse check, pad-to-slicer delay, compression)."""
    setup.dc_phase_deg = 0.0
    pulses, dt, ui = pulse_responses(setup, range(16), True, channel_path)
    out.update(pulse={c: pulses[c] for c in range(16)}, dt=dt, ui=ui, slicer_cm=setup.slicer_cm,
               dc_phase_deg=setup.dc_phase_deg)
    out["pulse_cal"] = setup.pulse_cal
    lap("ac")
    if not front_end:
        return
    fe = front_end_check(setup, pulses, dt, 8, channel_path)
    out.update(pulse_check_mv=1e3 * fe["pulse_check_v"], pad_to_slicer_s=fe["pad_to_slicer_s"],
               compress_v=fe["compress_v"], compress_rms_mv=1e3 * fe["compress_rms_v"],
               linear_rms_mv=1e3 * fe["linear_rms_v"])
    lap("front_end_tran")


def run_channel(setup, blocks, channel_path, log=None, front_end=True):
    """The block runs of another channel for a model already built on one (run_all): only the runs that see the
    channel run again, the rest of `blocks` is kept. The channel is AC-coupled, so the front end's operating point
    (the slicers' common mode, on which the thresholds were measured) must not move; it is checked. With front_end
    False the front end's transient is not rerun: its compression, pad-to-slicer delay and pulse check are the
    front end's own and are kept from `blocks` (bench reach: measured on its shortest cable, the largest swing).
    Returns a new dict with the channel's entries, its runs' CPU seconds under cpu_runs and their sum under cpu_s."""
    out = {**blocks, "cpu_runs": {}}
    _channel_part(setup, channel_path, out, _cpu_lap(out, log), front_end)
    if abs(out["slicer_cm"] - blocks["slicer_cm"]) > 1e-6:
        raise SimFailed(f"run_channel: the slicers' common mode moved with the channel ({blocks['slicer_cm']:.6f} -> "
                        f"{out['slicer_cm']:.6f} V): the block runs are not the channel's")
    out["cpu_s"] = sum(out["cpu_runs"].values())
    return out


def run_all(setup, channel_path=CHANNEL, log=None):
    """Every block run at the corner; returns the dict that the model is built from (seconds, volts), with the CPU
    seconds of each run under cpu_runs and their sum under cpu_s."""
    out = {"corner": setup.corner, "cpu_runs": {}}
    lap = _cpu_lap(out, log)
    _channel_part(setup, channel_path, out, lap)
    d_ck, d_ckb = pi_delays(setup, range(64), both=True)
    out.update(pi_delay_ck=[d_ck[c] for c in range(64)], pi_delay_ckb=[d_ckb[c] for c in range(64)])
    lap("pi_walk")
    ladder = dlev_levels_model(setup)
    trims, through = slicer_thresholds(setup, setup.slicer_cm, ladder)
    table = dlev_referred(ladder, through, trims[0])
    out.update(dlev=[table[c] for c in range(DLEV_N)], dlev_through={c: through[c] for c in DLEV_CODES})
    out.update(slicer_offset=trims[0], trim_curve={c: trims[c] - trims[0] for c in trims})
    lap("thresholds")
    out.update(slicer_dynamics(setup, setup.slicer_cm, ladder[0][2]))
    out["pad_cm"] = pad_cm(setup)
    lap("slicer_dynamics")
    out["cpu_s"] = sum(out["cpu_runs"].values())
    return out
