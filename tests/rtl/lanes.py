"""Lanes for the logic's cocotb bench: the project's bit-by-bit model (model/lane_model.py) at a corner's parameters
(model/params/<corner>.json), and the cases built on it.

Each lane has word(pi_code, boost, dlev, trims, cal) -> (dword, eword), the harness's interface.

Cases made from the model's own symbol responses (the channel and front end of the corner's block runs):
  - echo(params, ratio): every symbol response plus `ratio` times itself one UI later: a first post-cursor larger
    than the main cursor, which no boost code cancels, while the loop still locks (design review R5);
  - less_loss(params, db): through a first-order shelf that gives back `db` at 8 GHz (gain 1 at DC): a shorter
    cable, on which the boost search must stop below code 15 (second review, case 1);
  - silent(params): the transmitter silent (no symbol response at all), noise only (second review, case 2);
  - RotatedE: the error stream rotated by two UIs against the data stream (design review R3).
"""
import copy
import math
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT))
import lane_model  # noqa: E402

PARAMS = ROOT / "model" / "params"


def params(corner):
    path = PARAMS / f"{corner}.json"
    if not path.exists():
        raise FileNotFoundError(f"{path.relative_to(ROOT)} is missing: the model's parameters at {corner} "
                                "(python3 model/params.py --corner {corner}) have not been written")
    return lane_model.load_params(path)


class ModelLane:
    """LaneModel with the harness's argument order; keyword arguments go to LaneModel (ppm, noise, offsets...)."""

    def __init__(self, p, **kw):
        self.model = lane_model.LaneModel(p, **kw)
        self.after_word = None

    def word(self, pi_code, boost, dlev, trims, cal):
        out = self.model.word(boost, dlev, trims, cal, pi_code)
        if self.after_word:
            self.after_word(self)
        return out


class RotatedE:
    """The error bits two UIs late against the data bits (e_k holds UI k - 2), as a deserialiser tree started two
    bits off would give them."""

    def __init__(self, lane, bits=2):
        self.lane, self.bits, self.hist = lane, bits, 0

    def word(self, pi_code, boost, dlev, trims, cal):
        d, e = self.lane.word(pi_code, boost, dlev, trims, cal)
        full = (e << self.bits) | self.hist
        self.hist = e >> (32 - self.bits)
        return d, full & 0xFFFFFFFF


def _lowpass(x, tau, dt):
    a = dt / (tau + dt)
    y = np.empty_like(x)
    acc = 0.0
    for n, v in enumerate(x):
        acc += a * (v - acc)
        y[n] = acc
    return y


def _shaped(p, kind, db, f=8e9):
    q = copy.deepcopy(p)
    dt = p["dt_s"]
    g = 10 ** (db / 20)
    if kind == "less":
        # shelf (1 + s tz) / (1 + s tp) with tz = 4 tp and |H(f)| = g (g < 4)
        r = 4.0
        # |H|^2 = (1 + (w tz)^2) / (1 + (w tp)^2) = g^2  ->  (w tp)^2 (r^2 - g^2) = g^2 - 1
        w = 2 * math.pi * f
        tp = math.sqrt((g * g - 1) / (r * r - g * g)) / w
        filt = lambda x: r * x + (1 - r) * _lowpass(x, tp, dt)  # noqa: E731
    q["pulse"] = {c: filt(np.asarray(v)) for c, v in p["pulse"].items()}
    return q


def echo(p, ratio, delay_ui=1):
    """Every symbol response plus `ratio` times itself `delay_ui` UIs later: a first post-cursor larger than the main
    cursor (ratio > 1), which no CTLE code cancels; the loop still locks on it (h1 and h-1 stay distinct)."""
    q = copy.deepcopy(p)
    shift = int(round(delay_ui * p["ui_s"] / p["dt_s"]))
    def add(x):
        x = np.asarray(x)
        y = np.concatenate([x, np.zeros(shift)])
        y[shift:] += ratio * x
        return y
    q["pulse"] = {c: add(v) for c, v in p["pulse"].items()}
    return q


def less_loss(p, db):
    return _shaped(p, "less", db)


def silent(p):
    q = copy.deepcopy(p)
    q["pulse"] = {c: np.zeros_like(np.asarray(v)) for c, v in p["pulse"].items()}
    q["pulse_cal"] = np.zeros_like(np.asarray(p["pulse_cal"]))
    return q


def cable_params(corner, cable):
    """The model's parameters on one cable of the set, model/params/<corner>_<cable>.json of this tree (written by
    model/params.py with that cable's netlist); a missing file fails the case that needs it."""
    path = PARAMS / f"{corner}_{cable}.json"
    if not path.exists():
        raise FileNotFoundError(f"{path.relative_to(ROOT)} is missing: the model's parameters on {cable} at {corner} "
                                "have not been written")
    return lane_model.load_params(path)


def available():
    return {c: (PARAMS / f"{c}.json").exists() for c in ("tt", "ss", "ff")}


if __name__ == "__main__":
    print(available(), os.getcwd())


# ---------------------------------------------------------------------------------------------------- cases
class _StandInLane:
    def __init__(self, **kw):
        from standin import StandIn
        self.model = StandIn(**kw)
        self.after_word = None

    def word(self, pi_code, boost, dlev, trims, cal):
        out = self.model.word(pi_code, boost, dlev, trims, cal)
        if self.after_word:
            self.after_word(self)
        return out


def source():
    """'model' (the project's model at the corner's parameters; the default) or 'standin' (tests/rtl/standin.py,
    set DABREL_LANE=standin): which lane the cases run on."""
    return os.environ.get("DABREL_LANE", "model")


def make_lane(case, corner="tt", seed=1, ppm=200.0):
    """The lane of a case: normal, unopenable, low_loss, short (the 3 dB cable), silent, rotated_e."""
    if source() == "standin":
        kw = dict(ppm=ppm, seed=seed)
        if case == "unopenable":
            kw.update(b_open=40, rho_per_code=0.024)
        elif case == "low_loss":
            kw.update(b_open=10)
        elif case == "short":
            kw.update(b_open=-4)
        elif case == "silent":
            kw.update(silent=True)
        elif case == "rotated_e":
            kw.update(rotate_e=2)
        else:
            kw.update(b_open=13)
        return _StandInLane(**kw)
    kw = dict(ppm=ppm, seed=seed, offsets_v=OFFSETS_V)
    if case == "short":
        return ModelLane(cable_params(corner, SHORT_CABLE), **kw)
    p = params(corner)
    if case == "unopenable":
        return ModelLane(echo(p, UNOPENABLE_ECHO), **kw)
    if case == "low_loss":
        return ModelLane(less_loss(p, LOW_LOSS_DB), **kw)
    if case == "silent":
        return ModelLane(silent(p), **kw)
    if case == "rotated_e":
        return RotatedE(ModelLane(p, **kw))
    return ModelLane(p, **kw)


# Input-referred slicer offsets given to the model lane (D0, D1, E0, E1), of the order of the architecture's 40 to
# 55 mV total: fixed, so that the offset search has work to do and the train-twice case compares real trims.
OFFSETS_V = (0.021, -0.014, 0.009, -0.027)
UNOPENABLE_ECHO = 1.5   # a first post-cursor 1.5 times the main cursor
LOW_LOSS_DB = 4.0       # loss given back at 8 GHz
SHORT_CABLE = "cable03" # the shortest cable of the set, about 3 dB at 8 GHz (model/params/<corner>_cable03.json)
