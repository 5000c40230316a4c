"""Tests of the model and the C training code that need no simulator (a few CPU-seconds).

- The C code refuses writes to read-only registers, unknown addresses and out-of-range values without writing
  anything, and returns each step's failure with its cause (and a hang as a hang).
- The lane model decides PRBS7 right through an open synthetic channel, its error slicers equal its data slicers at
  dlev 0, a frequency offset makes the right phase drift, and each register access costs the model its time.
"""
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import lane_model  # noqa: E402
import train  # noqa: E402

UI = 62.5e-12
T = 2 * UI


def synthetic_params(main=0.3, h1=0.03, delay=3.4e-9):
    """A smooth symbol response (main cursor `main`, first post-cursor `h1`), ideal interpolator, linear DACs."""
    dt = 1e-12
    t = np.arange(0, 40 * UI, dt)
    peak = 6 * UI
    pulse = main * np.exp(-0.5 * ((t - peak) / (0.35 * UI)) ** 2) + h1 * np.exp(-0.5 * ((t - peak - UI) / (0.35 * UI)) ** 2)
    return {
        "corner": "synthetic", "ui_s": UI, "period_s": T, "dt_s": dt, "pulse_t0_s": delay - peak,
        "pulse": {b: pulse for b in range(16)}, "pulse_cal": 0.01 * pulse,
        "pi_delay_ck": np.array([(60e-12 + c * T / 64) % T for c in range(64)]),
        "pi_delay_ckb": np.array([(60e-12 + T / 2 + c * T / 64) % T for c in range(64)]),
        "dlev": np.arange(256) * 1.5e-3, "trim_curve": {-127: -0.3, 0: 0.0, 127: 0.3}, "slicer_offset_v": 0.0,
        "aperture_s": 5e-12, "aperture_width_s": 4e-12, "v_meta": 1e-6, "tau_reg_s": 3e-12, "compress_v": 0.0,
        "pad_to_slicer_s": 0.0, "slicer_cm_v": 0.5, "clock_start_s": 20e-12,
    }


def selfsync_errors(bits):
    b = np.asarray(bits)
    return int(np.count_nonzero(b[7:] != (b[:-7] ^ b[1:-6])))


def run_words(lane, code, words, dlev=0):
    d_bits, e_bits = [], []
    for _ in range(words):
        d, e = lane.word(8, dlev, [0, 0, 0, 0], 0, code)
        d_bits += [(d >> k) & 1 for k in range(32)]
        e_bits += [(e >> k) & 1 for k in range(32)]
    return d_bits, e_bits


def best_code(params):
    """The code whose sampling instant lands on the synthetic pulse's peak (phase 0 of the transmitter)."""
    lane = lane_model.LaneModel(params, ppm=0, sigma_n_v=0, sigma_rj_ui=0)
    peak = params["pulse_t0_s"] + int(np.argmax(params["pulse"][8])) * params["dt_s"]
    return min(range(64), key=lambda c: abs(((lane.phase_ui(params["clock_start_s"] + params["aperture_s"]
                                                            + lane.d_ck[c]) - peak / UI % 1) + 0.5) % 1 - 0.5))


def test_lane_model_decides_prbs7():
    params = synthetic_params()
    code = best_code(params)
    lane = lane_model.LaneModel(params, ppm=0)
    d_bits, e_bits = run_words(lane, code, 12)
    assert selfsync_errors(d_bits[64:]) == 0
    assert d_bits == e_bits                                      # dlev 0: the error slicers decide as data
    lane = lane_model.LaneModel(params, ppm=0)
    d_bits, e_bits = run_words(lane, (code + 16) % 64, 12)      # half a UI off: on the crossing, errors
    assert selfsync_errors(d_bits[64:]) > 0


def test_frequency_offset_drifts_the_phase():
    params = synthetic_params()
    lane = lane_model.LaneModel(params, ppm=200, sigma_n_v=0, sigma_rj_ui=0)
    lane.word(8, 0, [0] * 4, 0, 0)
    first = lane.phase_ui(lane.last_t[0])
    for _ in range(99):
        lane.word(8, 0, [0] * 4, 0, 0)
    drift = (lane.phase_ui(lane.last_t[0]) - first) % 1.0
    assert abs(drift - 99 * 32 * 200e-6) < 1e-3                 # +200 ppm: 0.0064 UI a word


def test_trim_curve_sign():
    curve = {-127: -0.3, 0: 0.0, 127: 0.3}
    assert lane_model.trim_volts(curve, 0x00 | 10) > 0           # sgn = 0 raises the threshold
    assert lane_model.trim_volts(curve, 0x80 | 10) < 0


class FakeLogic:
    """Register file with doc/registers.md's access rules and a scripted sequencer."""

    def __init__(self, fail_step=None, cause=0, hang=False):
        self.regs = {a: 0 for a in list(range(0x18)) + [0x3F]}
        self.regs[0x00] = 0xDAB7
        for a in (0x0D, 0x0E, 0x0F, 0x10):
            self.regs[a] = 8
        self.fail_step, self.cause, self.hang = fail_step, cause, hang
        self.step, self.busy_words, self.status = 0, 0, 0
        self.writes = []
        self.boost, self.dlev, self.trims, self.cal, self.pi_code, self.cdr_int = 8, 0, [0] * 4, 0, 0, 0

    def word(self, d, e, write=None):
        if write is not None:
            self.reg_write(*write)
        if self.busy_words > 0 and not self.hang:
            self.busy_words -= 1
            if self.busy_words == 0:
                fail = self.step == self.fail_step
                self.status = ((2 if not fail else 4) | (self.cause << 3 if fail else 0) | (self.step << 7)
                               | (1 << 10 if self.step == 4 and not fail else 0))

    def reg_read(self, addr):
        return (self.status | (1 if self.busy_words else 0)) if addr == 0x03 else self.regs[addr]

    def reg_write(self, addr, value):
        self.writes.append((addr, value))
        if addr == 0x02:
            self.step, self.busy_words, self.status = value, 20, value << 7
        else:
            self.regs[addr] = value


class FakeLane:
    def word(self, *controls):
        return 0, 0


@pytest.fixture(scope="module")
def lib(tmp_path_factory):
    return train.build_library(tmp_path_factory.mktemp("sw"))


def bringup(lib, logic, monkeypatch):
    monkeypatch.setattr(train, "access_words", lambda: 20)
    return train.Bringup(FakeLane(), logic, lib)


def test_c_refuses_bad_writes(lib, monkeypatch):
    logic = FakeLogic()
    run = bringup(lib, logic, monkeypatch)
    rd, wr, _ = run.callbacks()
    res = train.Result()
    assert lib.dabrel_write_checked(rd, wr, 0x03, 1, res) == -4          # STATUS is read-only
    assert lib.dabrel_write_checked(rd, wr, 0x04, 16, res) == -3         # boost 16 is out of range
    assert lib.dabrel_write_checked(rd, wr, 0x05, 256, res) == -3        # dlev 256 (dlev[7:0])
    assert lib.dabrel_write_checked(rd, wr, 0x20, 0, res) == -5          # no register
    assert logic.writes == []                                            # nothing written
    assert lib.dabrel_write_checked(rd, wr, 0x04, 9, res) == 0
    assert logic.writes == [(0x04, 9)]
    assert run.words == 2 * 20                                           # the write and the ACC_ERR read


def test_c_trains_and_reports(lib, monkeypatch):
    logic = FakeLogic()
    run = bringup(lib, logic, monkeypatch)
    assert run.train() == 0
    assert [v for a, v in logic.writes if a == 0x02] == [1, 2, 3, 4]      # the specification's order
    assert logic.writes[-1] == (0x01, 0x1D)                              # loops on once trained, PRBS7
    assert run.lock_us is not None and run.lock_us > 0


@pytest.mark.parametrize("step,cause", [(1, 2), (2, 4), (3, 5), (4, 7)])
def test_c_returns_step_failure(lib, monkeypatch, step, cause):
    logic = FakeLogic(fail_step=step, cause=cause)
    run = bringup(lib, logic, monkeypatch)
    assert run.train() == -7
    assert (run.result.step, run.result.cause) == (step, cause)
    assert [v for a, v in logic.writes if a == 0x02] == list(range(1, step + 1))   # stops at the failing step


def test_c_reports_a_hang(lib, monkeypatch):
    logic = FakeLogic(hang=True)
    logic.regs[0x0D] = 2
    run = bringup(lib, logic, monkeypatch)
    cfg = train.Cfg()
    cfg.to_step[0] = 2
    assert run.train(cfg) == -8
    assert run.result.step == 1


def test_block_run_helpers():
    import blockruns
    assert blockruns.channel_subckt(ROOT / "channel" / "channel.sp") == "channel"
    # doc/interfaces.md, Interpolator code: quadrant 1 at step 0 has all 16 cells on Q, sel_i = 1
    assert blockruns.pi_bits(16) == (1, 0, [1] * 16)
    assert blockruns.pi_bits(3) == (0, 0, [0] * 13 + [1] * 3)
    assert blockruns.code_nodes(4, 0b1010) == "vdd 0 vdd 0"
