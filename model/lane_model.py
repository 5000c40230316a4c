"""Bit-by-bit model of the Dabrel lane: what the slicers decide, word by word, for the controls the logic sets.

API (small on purpose; the cocotb bench and the model bench both drive it):

    lane = LaneModel(params, ppm=200, sj_uipp=0.0, sj_hz=4e6, start_ui=0.0, seed=1)
    d_word, e_word = lane.word(boost, dlev, trims, cal, pi_code)    # one word cycle (32 UI), ints, bit 0 earliest
    lane.time_s                                                     # model time at the end of the last word

`params` is the dict of a corner's block runs (`from_blocks`) or a file model/params/<corner>.json
(`load_params`). The controls are the codes on the lane's pins during that word: boost 0..15, dlev 0..255, trims a
list of four 8-bit sign-magnitude codes (D0, D1, E0, E1; bit 7 sgn, sgn = 0 raises the threshold), cal 0/1,
pi_code 0..63. Noise, random jitter and slicer offsets are stated inputs (keyword arguments), printed by the
benches that use them.

The equations, in the datasheet's symbols:
  TX:        bit n (b_n = +-1, PRBS7 without pause) starts at the EMF at t_n = t_0 + n UI_tx,
             UI_tx = UI / (1 + ppm 1e-6); sinusoidal jitter moves every edge by  A/2 sin(2 pi f_sj t)  (A in UIpp).
  Channel, front end: the symbol response p_B(t) at the slicer inputs for boost code B (block runs: channel .ac
             netlist, rx_term, two CTLE stages, buffer, four slicers as loads), and with cal = 1 the isolated
             input's residual response p_cal(t) (design review R1);
             v(t) = V_c tanh( sum_n b_n p_B(t - t_n) / V_c ) + n(t),     n ~ N(0, sigma_n)
             (V_c the front end's compression, fitted to a transient through it; inf when not measured).
  Clock:     ck edge j (j counts the bench's 8 GHz periods) at  t_j = t_I + j T + D_ck(u) + t_ap + r_j,
             ckb at  t_I + j T + D_ckb(u) + t_ap + r_j,  u the interpolator code unwrapped over turns
             (D(u + 64) = D(u) + T), D from the bench's I edge to the slicer clock pins (block runs, R4),
             t_ap the slicer's aperture (effective sampling instant after its clock pin), r_j ~ N(0, sigma_rj).
             Word w holds ck edges 16w .. 16w+15: bit 2i on ck edge 16w+i (D0, E0), bit 2i+1 on ckb (D1, E1).
  Slicer s:  q = 1 when  v_a(t_s) > theta_s,  v_a the input averaged over the aperture window (weights 1:2:1 at
             -w/2, 0, +w/2), theta_s = V_off + o_s + V_trim(code_s) (+ dlev(code) for E0, E1);
             when |v_a - theta_s| < V_meta (the regeneration's metastability window at T/2) q keeps its last value.
"""
import json
import math
from pathlib import Path

import numpy as np
from numba import njit

PERIOD_CODES = 64
_WEIGHTS = np.int64(1) << np.arange(32, dtype=np.int64)


def prbs7_pm1(count=127, seed=0x7F):
    """PRBS7 (x^7 + x^6 + 1) as +-1, the transmitter's sequence (benches/transmitter.py's generator)."""
    state, out = seed & 0x7F or 0x7F, np.empty(count)
    for k in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        out[k] = 2.0 * bit - 1.0
    return out


def prbs31_pm1(count):
    """PRBS31 (x^31 + x^28 + 1) as +-1: b[k] = b[k - 31] ^ b[k - 28], the checker's recurrence, from all ones."""
    b = np.zeros(count + 31, dtype=np.int8)
    b[:31] = 1
    for k in range(31, count + 31):
        b[k] = b[k - 31] ^ b[k - 28]
    return 2.0 * b[31:] - 1.0


@njit(cache=True)
def _sum_pulse(t, pulse, p_t0, dt, t_tx0, ui_tx, seq):
    """sum_n b_n p(t - t_tx0 - n ui_tx) over the n whose symbol response covers t (p zero outside its window)."""
    n_len = pulse.shape[0]
    span = (n_len - 1) * dt
    rel = t - t_tx0 - p_t0
    n_hi = int(math.floor(rel / ui_tx))
    n_lo = int(math.ceil((rel - span) / ui_tx))
    acc = 0.0
    period = seq.shape[0]
    for n in range(n_lo, n_hi + 1):
        x = (rel - n * ui_tx) / dt
        k = int(math.floor(x))
        if k < 0 or k >= n_len - 1:
            continue
        f = x - k
        acc += seq[n % period] * (pulse[k] * (1.0 - f) + pulse[k + 1] * f)
    return acc


@njit(cache=True)
def _sample_word(times, pulse, p_t0, dt, t_tx0, ui_tx, seq, width, vc):
    out = np.empty(times.shape[0])
    for i in range(times.shape[0]):
        t = times[i]
        a = _sum_pulse(t - 0.5 * width, pulse, p_t0, dt, t_tx0, ui_tx, seq)
        b = _sum_pulse(t, pulse, p_t0, dt, t_tx0, ui_tx, seq)
        c = _sum_pulse(t + 0.5 * width, pulse, p_t0, dt, t_tx0, ui_tx, seq)
        v = 0.25 * a + 0.5 * b + 0.25 * c
        if vc > 0:
            v = vc * math.tanh(v / vc)
        out[i] = v
    return out


def load_params(path):
    """A corner's parameters from model/params/<corner>.json (written by model/params.py)."""
    data = json.loads(Path(path).read_text())
    return _arrays(data)


def _arrays(d):
    d = dict(d)
    d["pulse"] = {int(k): np.asarray(v, dtype=float) for k, v in d["pulse"].items()}
    d["pulse_cal"] = np.asarray(d["pulse_cal"], dtype=float)
    d["trim_curve"] = {int(k): float(v) for k, v in d["trim_curve"].items()}
    for key in ("pi_delay_ck", "pi_delay_ckb", "dlev"):
        d[key] = np.asarray(d[key], dtype=float)
    return d


def from_blocks(blocks, keep_before_ui=3, keep_after_ui=64, dt_model=2e-12):
    """Model parameters from model/blockruns.run_all's result: the symbol responses cut to their window (3 UI before
    the first onset, 64 UI after the latest peak: the cursors beyond it, to 500 UI, sum to 3.3 to 4.7 mV in magnitude at tt, against
    5 to 6 mV beyond 32 UI; the .ac run of 20 Dec at tt) and put on a 2 ps grid
    (linear interpolation on it stays within 0.32 mV of the 0.25 ps pulse at code 15, tt), the rest as measured."""
    dt, ui = blocks["dt"], blocks["ui"]
    peak = max(int(np.argmax(np.abs(blocks["pulse"][c]))) for c in range(16))
    onset = min(int(np.argmax(np.abs(blocks["pulse"][c]) > 1e-3 * np.max(np.abs(blocks["pulse"][c]))))
                for c in range(16))
    i0 = max(0, onset - int(keep_before_ui * ui / dt))
    i1 = min(len(blocks["pulse"][0]), peak + int(keep_after_ui * ui / dt))
    grid = np.arange(i0 * dt, i1 * dt, dt_model)
    resample = lambda p: np.interp(grid, np.arange(len(p)) * dt, p)  # noqa: E731
    period = 2 * ui
    ck = np.asarray(blocks["pi_delay_ck"], dtype=float)
    ckb = np.asarray(blocks["pi_delay_ckb"], dtype=float)
    ckb = ck + np.mod(ckb - ck, period)          # ckb's rising edge is the one after ck's
    return {
        "corner": blocks["corner"], "ui_s": ui, "period_s": period, "dt_s": dt_model, "pulse_t0_s": i0 * dt,
        "pulse": {c: resample(blocks["pulse"][c]) for c in range(16)},
        "pulse_cal": resample(blocks["pulse_cal"]) if "pulse_cal" in blocks else np.zeros(len(grid)),
        "pi_delay_ck": ck, "pi_delay_ckb": ckb, "dlev": np.asarray(blocks["dlev"], dtype=float),
        "trim_curve": dict(blocks["trim_curve"]), "slicer_offset_v": blocks["slicer_offset"],
        "aperture_s": blocks["aperture_s"], "aperture_width_s": blocks["aperture_width_s"],
        "v_meta": blocks["v_meta"], "tau_reg_s": blocks["tau_reg_s"], "compress_v": blocks.get("compress_v", 0.0),
        "pad_to_slicer_s": blocks["pad_to_slicer_s"], "slicer_cm_v": blocks["slicer_cm"],
        "clock_start_s": blocks.get("clock_start_s", 20e-12),
    }


def unwrap_delays(d, period):
    """Delays per code folded into one period -> increasing over codes 0..63 (the edge moves later with the code)."""
    d = np.asarray(d, dtype=float)
    return d[0] + np.unwrap((d - d[0]) * 2 * np.pi / period) * period / (2 * np.pi)


def trim_volts(curve, code):
    """Threshold shift (V) of an 8-bit sign-magnitude trim code: sgn = 0 raises it; interpolated over the codes
    measured through the slicer (block runs)."""
    mag, sgn = code & 0x7F, (code >> 7) & 1
    signed = -mag if sgn else mag
    keys = sorted(curve)
    return float(np.interp(signed, keys, [curve[k] for k in keys]))


class LaneModel:
    """The lane from pads (through the channel) to the four slicers' decisions, one word cycle a call."""

    def __init__(self, params, ppm=200.0, sj_uipp=0.0, sj_hz=4e6, start_ui=0.0, sigma_n_v=1.0e-3,
                 sigma_rj_ui=0.01, offsets_v=(0.0, 0.0, 0.0, 0.0), seed=1, loop_delay_ui=0):
        """loop_delay_ui: the UI, counted from the start of the word after the one the logic has just consumed, at
        which the code it then sets reaches the slicers' clocks (0: at that word's first bit). A logic reference
        with no pipeline of its own (model/logic_ref.py) needs the lane's: see model/bench.py, LOOP_DELAY_UI; a
        bench around the RTL, whose registers are the pipeline, leaves it 0."""
        p = params
        self.p = p
        self.ui = p["ui_s"]
        self.T = p["period_s"]
        self.ui_tx = self.ui / (1 + ppm * 1e-6)
        self.ppm, self.sj_uipp, self.sj_hz = ppm, sj_uipp, sj_hz
        self.t_tx0 = start_ui * self.ui
        self.sigma_n, self.sigma_rj = sigma_n_v, sigma_rj_ui * self.ui
        self.offsets = np.asarray(offsets_v, dtype=float)
        self.rng = np.random.default_rng(seed)
        self.seq = prbs7_pm1()
        self.d_ck = unwrap_delays(p["pi_delay_ck"], self.T)
        self.d_ckb = self.d_ck + np.mod(np.asarray(p["pi_delay_ckb"]) - self.d_ck, self.T)
        self.u = None            # unwrapped interpolator code
        self.loop_delay = int(loop_delay_ui)
        self.pending = []        # (absolute bit index from which it holds, code): codes on their way to the clocks
        self.w = 0               # words done
        self.time_s = 0.0
        self.last_q = [0, 0, 0, 0]   # each slicer's last decision (a metastable decision keeps it)
        self.last_t = None
        self.last_boost = 8
        self._theta_key = None
        self.trace = None        # set to a list to record (time, code, sampling phase) per word

    # -- timing ------------------------------------------------------------------------------------------------
    def delay(self, table, u):
        return table[u % PERIOD_CODES] + (u // PERIOD_CODES) * self.T

    def _advance_code(self, code):
        if self.u is None:
            self.u = code
        else:
            step = ((code - self.u % PERIOD_CODES + 32) % PERIOD_CODES) - 32
            self.u += step

    def sample_times(self, code):
        """Effective sampling instants of the next word's 32 bits (even on ck, odd on ckb), before random jitter.
        `code` is the logic's code after the last word; it reaches the clocks loop_delay UI after this word's first
        bit, which may fall in a later word (44 UI: the next word's bit 12), and at once on the first call (the start
        state)."""
        first = 32 * self.w
        if self.u is None or not self.loop_delay:
            self._advance_code(code)
            us = np.full(32, self.u)
        else:
            self.pending.append((first + self.loop_delay, code))
            us = np.empty(32, dtype=np.int64)
            for i in range(32):
                while self.pending and self.pending[0][0] <= first + i:
                    self._advance_code(self.pending.pop(0)[1])
                us[i] = self.u
        j = 16 * self.w + np.arange(16)
        base = self.p["clock_start_s"] + j * self.T + self.p["aperture_s"]
        t = np.empty(32)
        t[0::2] = base + self.delay(self.d_ck, us[0::2])
        t[1::2] = base + self.delay(self.d_ckb, us[1::2])
        return t

    def sj(self, t):
        """The transmitter's sinusoidal jitter at time t (s): its edges move by sj(t)."""
        if not self.sj_uipp:
            return 0.0
        return 0.5 * self.sj_uipp * self.ui * np.sin(2 * np.pi * self.sj_hz * t)

    def signal(self, t, boost, cal=0):
        """Noise-free slicer input (V) at times t."""
        t = np.atleast_1d(np.asarray(t, dtype=float))
        pulse = self.p["pulse_cal"] if cal else self.p["pulse"][boost]
        return _sample_word(t - self.sj(t), pulse, self.p["pulse_t0_s"], self.p["dt_s"], self.t_tx0, self.ui_tx,
                            self.seq, self.p["aperture_width_s"], self.p["compress_v"])

    # -- one word ----------------------------------------------------------------------------------------------
    def word(self, boost, dlev, trims, cal, pi_code):
        """Decisions of one word cycle: (d_word, e_word), 32-bit ints, bit k = UI k of the word, bit 0 earliest."""
        t = self.sample_times(int(pi_code))
        t_j = t + self.rng.normal(0.0, self.sigma_rj, 32) if self.sigma_rj else t
        v = self.signal(t_j, int(boost), int(cal)) + self.rng.normal(0.0, self.sigma_n, 32)
        key = (tuple(int(x) for x in trims), int(dlev))
        if key != self._theta_key:
            self._theta_key = key
            theta = np.array([self.p["slicer_offset_v"] + self.offsets[s] + trim_volts(self.p["trim_curve"], key[0][s])
                              for s in range(4)])
            theta[2:] += float(self.p["dlev"][key[1]])
            # per bit k: D0 / E0 on even bits, D1 / E1 on odd bits
            self._theta = (np.resize(theta[0:2], 32), np.resize(theta[2:4], 32))
        d_word = self._decide(v - self._theta[0], 0)
        e_word = self._decide(v - self._theta[1], 2)
        self.w += 1
        self.last_t = t
        self.last_boost = int(boost)
        self.time_s = t[-1]
        if self.trace is not None:
            self.trace.append((self.time_s, int(pi_code), self.phase_ui(t[0])))
        return d_word, e_word

    def _decide(self, x, first):
        """Pack the decisions x > 0 of slicers first (even bits) and first + 1 (odd bits); an input within the
        metastability window keeps that slicer's last decision."""
        q = x > 0
        meta = np.abs(x) < self.p["v_meta"]
        if meta.any():
            for k in range(32):
                s = first + (k & 1)
                if meta[k]:
                    q[k] = self.last_q[s]
                self.last_q[s] = int(q[k])
        else:
            self.last_q[first], self.last_q[first + 1] = int(q[30]), int(q[31])
        return int(np.dot(q.astype(np.int64), _WEIGHTS))

    def sample_times_of_last(self):
        """The last word's 32 sampling instants (before random jitter)."""
        return self.last_t

    def bits_at(self, t):
        """+-1: the transmitter bit that each instant t decides (the one whose main cursor is nearest)."""
        pulse = self.p["pulse"][self.last_boost]
        t_pk = self.p["pulse_t0_s"] + int(np.argmax(pulse)) * self.p["dt_s"]
        t = np.asarray(t, dtype=float)
        n = np.round((t - np.array([self.sj(x) for x in t]) - self.t_tx0 - t_pk) / self.ui_tx).astype(np.int64)
        return self.seq[n % len(self.seq)]

    def phase_ui(self, t):
        """Where an instant t falls in the transmitter's UI (0..1), counted from the EMF's bit starts, SJ included."""
        return ((t - self.sj(t) - self.t_tx0) / self.ui_tx) % 1.0


# -- the eye as the specification defines it -------------------------------------------------------------------

def eye(params, boost, phases=400, compress=True):
    """Eye of PRBS7 at the slicer inputs folded on the UI (no noise): per phase (0..1 UI from the EMF's bit start,
    after the channel's delay) the lowest 1 and the highest 0 over the 127 bits. Returns (phases_ui, lo1, hi0).

    Height = max(lo1 - hi0); width = the span of phases where lo1 > 0 > hi0 (zero threshold)."""
    seq = prbs7_pm1()
    pulse = params["pulse"][boost]
    dt, ui = params["dt_s"], params["ui_s"]
    vc = params["compress_v"] if compress else 0.0
    t_peak = params["pulse_t0_s"] + int(np.argmax(pulse)) * dt
    base = math.floor(t_peak / ui) * ui + 127 * ui * 2      # a bit start late enough that the sum sees 2 periods
    ph = np.arange(phases) / phases
    lo1 = np.empty(phases)
    hi0 = np.empty(phases)
    times = np.empty(127)
    for i, f in enumerate(ph):
        for n in range(127):
            times[n] = base + (n + f) * ui
        v = _sample_word(times, pulse, params["pulse_t0_s"], dt, 0.0, ui, seq, 0.0, vc)   # no aperture: pin voltage
        # v at bit (n + f): the bit it decides is the one whose main cursor is at that time
        n_main = np.floor((times - params["pulse_t0_s"] - int(np.argmax(pulse)) * dt) / ui + 0.5).astype(int)
        bits = seq[n_main % 127]
        lo1[i] = np.min(v[bits > 0])
        hi0[i] = np.max(v[bits < 0])
    return ph, lo1, hi0


def eye_figures(params, boost, phase_ui=None):
    """(height V, width UI, best phase UI, margin UI at phase_ui or None). The phase axis is the UI counted from the
    transmitter's bit start plus the time of flight to the slicer inputs; margin = the smaller distance from the
    sampling phase to the width's left or right edge (negative outside the eye)."""
    ph, lo1, hi0 = eye(params, boost)
    opening = lo1 - hi0
    best = int(np.argmax(opening))
    good = (lo1 > 0) & (hi0 < 0)
    n = len(ph)
    if not good[best]:
        return float(opening[best]), 0.0, float(ph[best]), None
    left = right = best
    while good[(left - 1) % n] and (best - left) < n:
        left -= 1
    while good[(right + 1) % n] and (right - best) < n:
        right += 1
    width = (right - left + 1) / n
    margin = None
    if phase_ui is not None:
        x = ((phase_ui - ph[best] + 0.5) % 1.0) - 0.5 + ph[best]          # unwrapped around the best phase
        margin = min(x - left / n, (right + 1) / n - x)
    return float(opening[best]), float(width), float(ph[best]), margin
