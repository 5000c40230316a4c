"""A small stand-in for the lane, for the logic's bench: bits in, d and e words out, one 32-bit word at a time.

It is not the project's model (model/lane_model.py); the cocotb bench uses it where a case needs a channel the model
does not give (and ran on it before the model landed). Pulse at the slicers: a one-UI bit through a Gaussian edge
filter, plus a first-order tail whose size follows the boost code,
    p(t) = A [Phi(t / s) - Phi((t - UI) / s)] + rho(boost) A exp(-(t - UI) / tau) [t > UI]
    rho(boost) = rho_per_code (b_open - boost),
so b_open is the code that opens the eye best. Slicers decide y > threshold, threshold = offset + trim (+ dlev for
the error slicers); trim sgn = 0 raises the threshold by magnitude x trim_lsb. cal = 1 replaces the signal by
noise alone. The transmitter's UI is UI / (1 + ppm 1e-6); the interpolator code is unwrapped, one code = T / 64.
"""
import math

import numpy as np
from scipy.special import erf

UI = 62.5e-12
T = 2 * UI
CODE = T / 64


def prbs7_bits(count, seed=0x7F):
    state, out = seed & 0x7F or 0x7F, np.empty(count, dtype=np.int8)
    for k in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        out[k] = bit
    return out


class StandIn:
    def __init__(self, main_mv=300.0, edge_ui=0.2, tail_ui=1.0, rho_per_code=0.04, b_open=10, ppm=200.0,
                 delay_ps=37.0, noise_mv=1.0, offsets_mv=(12.0, -9.0, 7.0, -15.0), trim_lsb_mv=2.5,
                 dlev_lsb_mv=1.5, seed=1, rotate_e=0, silent=False, bits=None):
        self.a = main_mv * 1e-3
        self.s = edge_ui * UI
        self.tau = tail_ui * UI
        self.rho_per_code = rho_per_code
        self.b_open = b_open
        self.ui_tx = UI / (1 + ppm * 1e-6)
        self.delay = delay_ps * 1e-12
        self.noise = noise_mv * 1e-3
        self.offsets = np.array(offsets_mv) * 1e-3   # D0, D1, E0, E1
        self.trim_lsb = trim_lsb_mv * 1e-3
        self.dlev_lsb = dlev_lsb_mv * 1e-3
        self.rng = np.random.default_rng(seed)
        self.rotate_e = rotate_e                      # R3: e stream rotated by this many UIs
        self.silent = silent
        self.bits = prbs7_bits(1 << 16) if bits is None else bits
        self.j = 0                                    # next sample index (receiver UIs)
        self.phase = 0.0                              # unwrapped interpolator phase, seconds
        self.code = None
        self.e_hist = np.zeros(8)                     # last e samples for the rotation
        self._pulses = {}

    def pulse(self, boost, t):
        rho = self.rho_per_code * (self.b_open - boost)
        phi = lambda x: 0.5 * (1 + erf(x / math.sqrt(2)))   # noqa: E731
        p = self.a * (phi(t / self.s) - phi((t - UI) / self.s))
        tail = np.where(t > UI, rho * self.a * np.exp(-np.clip(t - UI, 0, None) / self.tau), 0.0)
        return p + tail

    def word(self, pi_code, boost, dlev, trims, cal):
        """The next 32 samples at the given controls: (dword, eword) as ints, bit 0 earliest."""
        if self.code is None:
            self.code = pi_code
        step = ((pi_code - self.code + 32) % 64) - 32
        self.phase += step * CODE
        self.code = pi_code
        j = self.j + np.arange(32)
        t = j * UI + self.phase                        # sampling instants (half-rate: even on ck, odd on ckb)
        if cal or self.silent:
            y = np.zeros(32)
        else:
            n0 = np.floor((t - self.delay) / self.ui_tx).astype(int)
            y = np.zeros(32)
            for m in range(-3, 12):                    # cursors -3 .. +11 around the bit in flight
                n = n0 - m
                tt = t - self.delay - n * self.ui_tx
                bit = 2.0 * self.bits[n % len(self.bits)] - 1.0
                y += bit * self.pulse(boost, tt)
        y = y + self.noise * self.rng.standard_normal(32)
        y_e = y + self.noise * self.rng.standard_normal(32)
        trim_v = np.array([(-1 if (t8 >> 7) & 1 else 1) * (t8 & 127) * self.trim_lsb for t8 in trims])
        thr = self.offsets + trim_v
        par = j & 1
        d = (y > thr[par]).astype(int)
        e = (y_e > thr[2 + par] + dlev * self.dlev_lsb).astype(int)
        if self.rotate_e:
            full = np.concatenate([self.e_hist, e])
            e = full[8 - self.rotate_e: 8 - self.rotate_e + 32]
            self.e_hist = full[-8:]
        self.j += 32
        return int(sum(int(b) << k for k, b in enumerate(d))), int(sum(int(b) << k for k, b in enumerate(e)))
