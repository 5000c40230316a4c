"""The channel's pulse response two ways, for channel/channel.sp and the cable set (channel/cable*.sp): a transient
of the netlist, and the FFT of its .ac S21.

A one-UI differential pulse at 16 Gb/s (UI 62.5 ps) with 15 ps 10-90 % edges goes from a 50 ohm source on each side
through channel/channel.sp into 50 ohm loads. Each side's EMF is +-0.4 V, so a matched load would see 0.4 V
differential: one bit's share of the bench transmitter's 0.8 Vppd. The cursors are printed for this pulse, for the
bench transmitter's pulse (its post-cursor tap applied to it), and for the same with the receiver's pad capacitance.

(a) ngspice .tran of the netlist.
(b) ngspice .ac of the same netlist on the FFT grid f_k = k / T_W, times the pulse's own spectrum, inverse FFT.
Where the two agree, the netlist's transient is the causal response of its S21 (no integration or T line
artefact), and the lane bench sees the channel that the loss row measures. The set's members run the same two
ways in a window that holds their delay and, for cable_refl, its connectors' echoes; the pad-capacitance transient
is run for channel.sp only.
"""
import os
import re
import subprocess
import tomllib
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CHANNEL = ROOT / "channel" / "channel.sp"
# netlist: (loss at 8 GHz it must show, FFT window). The set's window holds the delay (up to 18.7 ns) and its tail;
# cable_refl's the second pass of its connectors' echo (11.8 ns a round trip of the cable).
CHANNELS = {"channel": ((15.0, 15.6), 20.48e-9), "cable03": ((2.8, 3.2), 20.48e-9), "cable07": ((6.8, 7.2), 20.48e-9),
            "cable11": ((10.8, 11.2), 40.96e-9), "cable15": ((14.8, 15.2), 40.96e-9),
            "cable18": ((17.8, 18.2), 40.96e-9), "cable_refl": ((7.0, 8.0), 40.96e-9)}

# The specification's fixed conditions, from the typical corner of the locked limits (never restated here).
FIXED = next(c["params"] for c in tomllib.loads((ROOT / "signoff" / "dabrel.limits.toml").read_text())["corner"]
             if c["name"] == "tt")
UI = 1 / FIXED["data_rate"]          # s, 62.5 ps
RAMP = FIXED["tx_edge"] / 0.8        # s, 0-100 % of a linear ramp with 15 ps 10-90 %
EMF = FIXED["tx_vppd"] / 2           # V a side: 0.4 V differential at a matched load, one bit without the tap
POST = FIXED["tx_post"]              # the bench transmitter's post-cursor tap, for the equalised cursors printed
PAD_CAP = FIXED["pad_cap"]           # F, the receiver's pad and ESD, for the cursors printed at the pads
DELAY = 1e-9             # s, the pulse's start
STEP = 1e-12             # s, transient step: the lane's (ASAP7 wants 1 ps or less)
F_MAX = 80e9             # Hz, top of the .ac grid (the pulse holds nothing there)
DT_FFT = 0.625e-12       # s, time step of the FFT (2 ** 15 points in the 20.48 ns window: grid step 48.8 MHz)
# Largest difference allowed between (a) and (b), in % of the pulse's peak. Seen: 0.033 % peak, 0.003 % rms at a
# 1 ps step (0.005 % at 0.25 ps); a 1 ps misalignment alone would give about 3 %.
LIMIT_PEAK = 0.5
LIMIT_RMS = 0.1

PORTS = """\
.include {channel}
Rsp sp txp 50
Rsn sn txn 50
Xchannel txp txn rxp rxn {name}
Rlp rxp 0 50
Rln rxn 0 50
"""
PADS = """\
Cpp rxp 0 {pad_cap}
Cpn rxn 0 {pad_cap}
"""


def ngspice(folder, name, text):
    """Run a deck in folder with its own .spiceinit (one thread); return the log, or fail the test."""
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n")
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=env, text=True,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, timeout=300)
    log = done.stdout
    assert done.returncode == 0 and "channel_end_of_run" in log, log[-2000:]
    assert not re.search(r"(?mi)^\s*error|timestep too small|aborted", log), log[-2000:]
    return log


def pulse_spectrum(f):
    """Fourier transform of the trapezoid: a UI-wide rectangle of height EMF convolved with a unit-area RAMP-wide
    rectangle (linear edges), centred at DELAY + RAMP/2 + UI/2."""
    centre = DELAY + RAMP / 2 + UI / 2
    return EMF * UI * np.sinc(f * UI) * np.sinc(f * RAMP) * np.exp(-2j * np.pi * f * centre)



@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    done = {}

    def get(name):
        if name not in done:
            done[name] = measure(tmp_path_factory.mktemp(name), name)
        return done[name]
    return get


def measure(folder, name):
    T_W = CHANNELS[name][1]
    N_FFT = int(round(T_W / DT_FFT))
    ports = PORTS.format(channel=CHANNEL.parent / f"{name}.sp", name=name)
    pw = UI - RAMP  # PULSE's flat top: 50 % to 50 % is one UI

    def tran(name, pad_cap):
        cpu0 = os.times().children_user + os.times().children_system
        ngspice(folder, name, f"""* channel pulse response, transient
Vsp sp 0 pulse(0 {EMF} {DELAY} {RAMP} {RAMP} {pw} 1)
Vsn sn 0 pulse(0 {-EMF} {DELAY} {RAMP} {RAMP} {pw} 1)
{ports}{PADS.format(pad_cap=pad_cap) if pad_cap else ""}
.control
set num_threads=1
tran {STEP} {T_W} 0 {STEP}
let vd = v(rxp) - v(rxn)
wrdata {folder}/{name}.txt vd
echo channel_end_of_run
.endc
.end
""")
        return np.loadtxt(folder / f"{name}.txt", unpack=True), \
            os.times().children_user + os.times().children_system - cpu0

    (t_tran, v_tran), cpu_tran = tran("tran", 0)
    (t_pad, v_pad), _ = tran("tran_pad", PAD_CAP) if name == "channel" else ((t_tran, None), 0)

    df = 1 / T_W
    k_max = int(round(F_MAX / df))
    ac = f"""* channel S21 on the FFT grid
Vsp sp 0 dc 0 ac 1
Vsn sn 0 dc 0 ac 1 180
{ports}
.control
set num_threads=1
ac lin {k_max} {df} {k_max * df}
let sdd21 = v(rxp) - v(rxn)
wrdata {folder}/ac.txt real(sdd21) imag(sdd21)
ac lin 1 1e6 1e6
let sdd21 = v(rxp) - v(rxn)
wrdata {folder}/ac_low.txt real(sdd21) imag(sdd21)
ac lin 1 8e9 8e9
let loss = -db(v(rxp) - v(rxn))
wrdata {folder}/ac_8g.txt loss
echo channel_end_of_run
.endc
.end
"""
    ngspice(folder, "ac", ac)

    a = np.loadtxt(folder / "ac.txt")
    f_ac, s_ac = a[:, 0], a[:, 1] + 1j * a[:, 3]
    low = np.loadtxt(folder / "ac_low.txt")
    loss_8g = np.loadtxt(folder / "ac_8g.txt")[1]
    assert np.allclose(f_ac, df * np.arange(1, k_max + 1), rtol=1e-6)  # wrdata prints 9 digits

    # The DC bin: the coupling capacitors' corner (16 kHz) lies far below the grid's first step, and the window is
    # far shorter than their time constant, so the window sees S21 just above the corner: take it at 1 MHz.
    s = np.concatenate([[abs(low[1] + 1j * low[3])], s_ac])
    f = df * np.arange(k_max + 1)
    spectrum = np.zeros(N_FFT // 2 + 1, complex)
    spectrum[:k_max + 1] = pulse_spectrum(f) * s
    t = np.arange(N_FFT) * T_W / N_FFT
    v_fft = np.fft.irfft(spectrum, N_FFT) * N_FFT / T_W
    v_tr = np.interp(t, t_tran, v_tran)
    return dict(t=t, tran=v_tr, fft=v_fft, pad=None if v_pad is None else np.interp(t, t_pad, v_pad),
                loss_8g=loss_8g, low_db=-20 * np.log10(abs(s[0])), cpu_tran=cpu_tran)


def cursors(t, v):
    """Main cursor (the peak), one UI before and the first two UIs after."""
    i = int(np.argmax(v))
    at = lambda dt: float(np.interp(t[i] + dt, t, v))
    return t[i], v[i], at(-UI), at(UI), at(2 * UI)


def show(label, t, v):
    """Print the cursors of a pulse, and of the bench transmitter's pulse: (h[n] - POST h[n-1]) / (1 + POST)."""
    t_pk, h0, hm1, h1, h2 = cursors(t, v)
    eq = np.interp(t - UI, t, v, left=0.0)
    _, e0, em1, e1, e2 = cursors(t, (v - POST * eq) / (1 + POST))
    print(f"{label}: peak {h0 * 1e3:.1f} mV at {t_pk * 1e9:.4f} ns; pre {hm1 * 1e3:.1f}, post1 {h1 * 1e3:.1f}, "
          f"post2 {h2 * 1e3:.1f} mV;  with the TX tap: main {e0 * 1e3:.1f}, pre {em1 * 1e3:.1f}, "
          f"post1 {e1 * 1e3:.1f}, post2 {e2 * 1e3:.1f} mV")


@pytest.mark.parametrize("name", CHANNELS)
def test_pulse_matches_fft_of_s21(measured, name):
    r = measured(name)
    peak = r["fft"].max()
    diff = r["tran"] - r["fft"]
    worst, rms = 100 * np.abs(diff).max() / peak, 100 * np.sqrt(np.mean(diff ** 2)) / peak
    print(f"\n{name}: loss at 8 GHz (ngspice .ac) = {r['loss_8g']:.3f} dB; at 1 MHz = {r['low_db']:.3f} dB")
    show(f"pulse of {EMF * 1e3:.0f} mV (one bit) into 50 ohm", r["t"], r["tran"])
    if r["pad"] is not None:
        show(f"the same into 50 ohm and {PAD_CAP * 1e15:.0f} fF", r["t"], r["pad"])
    print(f"transient vs FFT of S21: peak difference {worst:.3f} %, rms {rms:.4f} % of the pulse peak "
          f"(limits {LIMIT_PEAK} %, {LIMIT_RMS} %); transient {r['cpu_tran']:.1f} CPU s")
    assert worst < LIMIT_PEAK and rms < LIMIT_RMS


@pytest.mark.parametrize("name", CHANNELS)
def test_loss_at_8ghz(measured, name):
    # channel.sp: the row's limit is 15 dB, the fit aims at 15.3 dB, not far above; the set: its nominal loss
    low, high = CHANNELS[name][0]
    assert low <= measured(name)["loss_8g"] <= high


@pytest.mark.parametrize("name", [n for n in CHANNELS if n != "channel"])
def test_set_member_is_a_channel(name):
    # a bench's --channel finds the member's four-port subcircuit, named after its file, and the file says who wrote it
    import sys
    sys.path.insert(0, str(ROOT / "model"))
    import blockruns
    text = (CHANNEL.parent / f"{name}.sp").read_text()
    assert blockruns.channel_subckt(CHANNEL.parent / f"{name}.sp") == name
    assert f".subckt {name} txp txn rxp rxn" in text and "WRITTEN BY channel/fit.py --set" in text.splitlines()[1]
