"""The C training code (sw/train.c) on the model: the lane model at a corner's parameters and the logic's Python
reference, each case judged through the register port against the register map (STATUS, CAUSES, ACC_ERR, CTRL,
the trims) and the cal pin, as "Dabrel register map and training interface" and the bring-up contract state them.
"""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "tests" / "rtl"))
sys.path.insert(0, str(ROOT))
import bench  # noqa: E402  model/bench.py
import lane_model  # noqa: E402
import lanes  # noqa: E402  tests/rtl/lanes.py
import regmap as R  # noqa: E402
import train  # noqa: E402
from logic_ref import LogicRef  # noqa: E402

E_STEP, E_HANG, E_RESET, E_RANGE = -7, -8, -10, -3
LOCK_US = 5.0                       # the specification's lock row
SHORT_CABLE_DB = 10.0               # lanes.less_loss until the cable's parameters are in the tree
TRAINED = R.CTRL_RUN | R.CTRL_LOOP_EN | R.CTRL_DLEV_EN | R.CTRL_CHECKER_EN


@pytest.fixture(scope="module")
def lib(tmp_path_factory):
    return train.build_library(tmp_path_factory.mktemp("sw"))


@pytest.fixture(scope="module")
def tt():
    return lanes.params("tt")


def new_run(lib, params, ppm=200.0, offsets=lanes.OFFSETS_V, seed=1):
    """A fresh lane and logic at reset release, as bench `model` builds them."""
    lane = lane_model.LaneModel(params, ppm=ppm, sigma_n_v=bench.SIGMA_N_V, sigma_rj_ui=bench.SIGMA_RJ_UI,
                                offsets_v=offsets, seed=seed, loop_delay_ui=bench.LOOP_DELAY_UI)
    return train.Bringup(lane, LogicRef(), lib, max_words=60000)


fields, cause_of, signed16 = R.status_fields, R.step_cause, R.signed16


def assert_locked(run, rc, ctrl_kept=0):
    """Locked within the lock row, CTRL = the trained bits and the host's, the loop's flags reported."""
    status = fields(run.read(R.STATUS))
    assert rc == 0, f"{train.ERRORS.get(rc)} at step {run.result.step}, cause {run.result.cause}"
    assert status["locked"] and status["done"] and status["step"] == 4 and not status["busy"]
    assert run.read(R.CTRL) == TRAINED | ctrl_kept
    assert run.read(R.ACC_ERR) == R.ERR_NONE
    assert run.logic.cal == 0
    assert run.lock_us is not None and run.lock_us <= LOCK_US, f"lock_us = {run.lock_us}"
    assert run.result.boost == run.read(R.BOOST)
    assert run.result.lost == 0 and not status["lost"]


def prbs_errors(run, words):
    """PRBS_ERR's rise over `words` word cycles with the loop running."""
    e0 = run.read(R.PRBS_ERR)
    run.wait(words)
    return run.read(R.PRBS_ERR) - e0


def test_run_cleared_before_training(lib, tt):
    """The host cleared CTRL.run before training: the C code sets it again, keeping nothing else, and locks."""
    run = new_run(lib, tt)
    run.write(R.CTRL, 0)
    assert_locked(run, run.train())


class ClearRun:
    """A second host clears CTRL.run once step `step` has run `after` word cycles (as the C code starts a wait)."""

    def __init__(self, step, after=30):
        self.step, self.after, self.word, self.trims = step, after, None, None

    def __call__(self, run, words):
        if self.word is None and run.steps and run.steps[-1][1] == self.step:
            if run.words - run.steps[-1][0] >= self.after:
                run.write(R.CTRL, run.read(R.CTRL) & ~R.CTRL_RUN)
                self.word = run.words
                self.trims = list(run.logic.trims)          # the search stands still from here


@pytest.mark.parametrize("step", [1, 2, 3, 4])
def test_run_cleared_in_a_step(lib, tt, step):
    """CTRL.run cleared in the middle of step n: the step stalls, the C code gives up within the budget it read from
    TO_STEPn, aborts (cause 8, busy low, cal low) and returns a hang; the trims of step 1 keep their best code. A
    second training after it (run still cleared) sets run again and locks."""
    run = new_run(lib, tt)
    hook = ClearRun(step)
    run.on_wait = hook
    rc = run.train()
    res = run.result
    run.on_wait = None
    assert hook.word is not None, "run was never cleared"
    assert rc == E_HANG and res.step == step and res.aborts == 1
    timeout = run.read(R.TO_STEP1 + step - 1)
    assert res.budget_words == timeout * 16 * 5 // 4 + 16 * 16
    cmd_word = run.steps[-2][0]
    assert run.steps[-1][1] == 0, "the last command is not the abort"
    abort_word = run.steps[-1][0]
    polls = res.polls[step - 1]
    # waited words past the budget by at most one poll; each poll's handshake adds its own time
    assert abort_word - cmd_word <= res.budget_words + 16 + (polls + 1) * train.access_words() + 2 * 20
    status = fields(run.read(R.STATUS))
    assert not status["busy"] and status["fail"] and status["cause"] == R.CAUSE_ABORTED and status["step"] == step
    assert cause_of(run.read(R.CAUSES), step) == R.CAUSE_ABORTED
    assert run.logic.cal == 0, "the input is left isolated"
    assert run.read(R.CTRL) & R.CTRL_RUN == 0
    if step == 1:
        # the bit under test (the lowest set magnitude bit of a trial code) cleared, the decided bits kept
        want = []
        for t in hook.trims:
            mag = t & 0x7F
            want.append(t & ~(mag & -mag) if mag not in (0, 0x7F) else t)
        assert [run.read(a) for a in (R.TRIM_D0, R.TRIM_D1, R.TRIM_E0, R.TRIM_E1)] == want
    assert_locked(run, run.train())
    assert run.result.aborts == 0


@pytest.mark.parametrize("step", [1, 2, 3, 4])
def test_reset_in_a_step(lib, tt, step):
    """rst_n in the middle of step n: the C code sees STATUS no longer show its step and returns the reset error,
    not a hang; the lane is at its reset state (cal low, CTRL 0x0001); training again locks."""
    run = new_run(lib, tt)
    state = {"done": False}

    def reset(r):
        if not state["done"] and r.steps and r.steps[-1][1] == step and r.words - r.steps[-1][0] >= 40:
            r.logic.reset()
            state["done"] = True
    run.on_word = reset
    rc = run.train()
    run.on_word = None
    assert state["done"]
    assert rc == E_RESET and run.result.step == step and run.result.aborts == 0
    assert run.read(R.STATUS) == 0 and run.read(R.CTRL) == R.RESET[R.CTRL] and run.logic.cal == 0
    assert_locked(run, run.train())


def test_step_left_running(lib, tt):
    """A step left running by an earlier host (CMD 2 with run cleared): the C code aborts it first and trains."""
    run = new_run(lib, tt)
    run.write(R.CTRL, 0)
    run.write(R.CMD, 2)
    assert fields(run.read(R.STATUS))["busy"]
    rc = run.train()
    assert run.result.aborts == 1
    assert_locked(run, rc)


@pytest.mark.parametrize("rail", [+R.CDR_INT_LIM, -R.CDR_INT_LIM])
def test_integral_at_its_rail(lib, tt, rail):
    """CDR_INT written at +-CDR_INT_LIM (accepted), a write beyond it refused (ACC_ERR 3, the value kept), the
    integral cleared as step 1 starts, and the training locked within the lock row."""
    run = new_run(lib, tt)
    rd, wr, _ = run.callbacks()
    res = train.Result()
    assert lib.dabrel_write_checked(rd, wr, R.CDR_INT, rail & 0xFFFF, res) == 0
    assert signed16(run.read(R.CDR_INT)) == rail
    beyond = (rail + (1 if rail > 0 else -1)) & 0xFFFF
    assert lib.dabrel_write_checked(rd, wr, R.CDR_INT, beyond, res) == E_RANGE      # refused before the port
    for value in (beyond, 0x7FFF if rail > 0 else 0x8000):
        run.write(R.CDR_INT, value)
        assert run.read(R.ACC_ERR) == R.ERR_RANGE
        assert signed16(run.read(R.CDR_INT)) == rail
    seen = []

    def in_step1(r, words):
        if r.steps and r.steps[-1][1] == 1 and not seen:
            seen.append(signed16(r.read(R.CDR_INT)))
    run.on_wait = in_step1
    rc = run.train()
    assert seen == [0], f"CDR_INT in step 1 reads {seen}"
    assert_locked(run, rc)


def test_prbs31_bringup(lib, tt):
    """CTRL.prbs31 set by the host before training, the transmitter sending PRBS31: kept by the C code (step 4 and
    the checker run on PRBS31), locked, and no checker errors over 2,000 words after it."""
    run = new_run(lib, tt)
    run.lane.seq = lane_model.prbs31_pm1(1 << 18)          # 8,192 words, more than the run uses
    run.write(R.CTRL, R.CTRL_RUN | R.CTRL_PRBS31)
    assert_locked(run, run.train(), ctrl_kept=R.CTRL_PRBS31)
    assert prbs_errors(run, 2000) == 0
    assert not fields(run.read(R.STATUS))["lost"]


def test_minus_200_ppm(lib, tt):
    """The bench transmitter at -200 ppm: locked within the lock row, no checker errors after it."""
    run = new_run(lib, tt, ppm=-200.0)
    assert_locked(run, run.train())
    assert prbs_errors(run, 400) == 0


def test_non_default_ki(lib, tt):
    """CDR_CFG with ki 9 (half the reset gain) written by the C code through ACC_ERR: kept, and locked."""
    run = new_run(lib, tt)
    cfg = train.Cfg()
    cfg.cdr_cfg = 0x49
    assert_locked(run, run.train(cfg))
    assert run.read(R.CDR_CFG) == 0x49
    assert prbs_errors(run, 400) == 0


def test_configuration_pairs(lib, tt):
    """A time-out lowered with its step's window (TO_STEP1 6, CAL_CFG 0x0204): refused against the old window
    (ACC_ERR 3), the C code writes it again after the window and trains. A time-out no window allows (TO_STEP2 1,
    below step 2's 192-word window) is refused by the logic, the C code returns the access error with ACC_ERR 3 and
    starts no step; TO_STEP4 below 16 is refused by the C code before the port."""
    run = new_run(lib, tt)
    cfg = train.Cfg()
    cfg.to_step[0], cfg.cal_cfg = 6, 0x0204
    assert_locked(run, run.train(cfg))
    assert (run.read(R.TO_STEP1), run.read(R.CAL_CFG)) == (6, 0x0204)
    run = new_run(lib, tt)
    cfg = train.Cfg()
    cfg.to_step[1] = 1
    assert run.train(cfg) == -6 and run.result.acc_err == R.ERR_RANGE
    assert run.read(R.TO_STEP2) == R.RESET[R.TO_STEP2] and run.read(R.STATUS) == 0 and not run.steps
    cfg = train.Cfg()
    cfg.to_step[3] = 15
    assert run.train(cfg) == E_RANGE and run.result.writes == 0 and run.read(R.TO_STEP4) == R.RESET[R.TO_STEP4]


def test_offset_beyond_trim_range(lib, tt):
    """D0's offset 40 mV beyond the trim's reach: step 1 ends fail with cause 2, the C code returns the step's
    error, cal is low and stays low (the lane left connected), and D0's trim is at its full magnitude, lowering the
    threshold."""
    offsets = list(lanes.OFFSETS_V)
    offsets[0] = tt["trim_curve"][127] + 0.040 - tt["slicer_offset_v"]
    run = new_run(lib, tt, offsets=offsets)
    rc = run.train()
    assert rc == E_STEP and (run.result.step, run.result.cause) == (1, R.CAUSE_NOT_QUIET)
    status = fields(run.read(R.STATUS))
    assert status["fail"] and status["cause"] == R.CAUSE_NOT_QUIET and status["step"] == 1 and not status["busy"]
    assert cause_of(run.read(R.CAUSES), 1) == R.CAUSE_NOT_QUIET
    assert run.read(R.TRIM_D0) == 0x80 | 0x7F
    cal = []
    run.on_word = lambda r: cal.append(r.logic.cal)
    run.wait(200)
    assert run.logic.cal == 0 and not any(cal)


class Disturbed(lane_model.LaneModel):
    """While cal isolates the input, a disturbance of `volts` the isolation does not stop reaches every slicer."""

    volts = 0.0

    def signal(self, t, boost, cal=0):
        v = super().signal(t, boost, cal)
        return v + self.volts if cal else v


def test_input_not_quiet(lib, tt):
    """0.40 V reaches the slicers while cal isolates the input, beyond the trims' reach (0.285 V at tt): no trim code
    changes a decision, step 1 ends with cause 2, the C code returns the step's error, and cal is low."""
    run = new_run(lib, tt)
    lane = Disturbed.__new__(Disturbed)
    lane.__dict__.update(run.lane.__dict__)
    lane.volts = 0.40
    run.lane = lane
    rc = run.train()
    assert rc == E_STEP and (run.result.step, run.result.cause) == (1, R.CAUSE_NOT_QUIET)
    status = fields(run.read(R.STATUS))
    assert status["fail"] and status["cause"] == R.CAUSE_NOT_QUIET and not status["busy"]
    assert run.logic.cal == 0


def short_cable(corner):
    """The 3 dB cable's parameters at the corner when they are in the tree, else the 15.3 dB channel given back
    10 dB (a first-order shelf), on which the search also reaches code 0 at tt."""
    if (lanes.PARAMS / f"{corner}_{lanes.SHORT_CABLE}.json").exists():
        return lanes.cable_params(corner, lanes.SHORT_CABLE)
    return lanes.less_loss(lanes.params(corner), SHORT_CABLE_DB)


def test_short_cable_boost_end(lib):
    """On the short cable the search walks down to code 0 with h1's sign unchanged: step 3 ends done with
    STATUS.boost_end, training goes on and locks, and the C code reports boost_end and code 0."""
    run = new_run(lib, short_cable("tt"))
    rc = run.train()
    assert_locked(run, rc)
    status = fields(run.read(R.STATUS))
    assert status["boost_end"] and run.result.boost_end == 1
    assert run.read(R.BOOST) == 0 and run.result.boost == 0
    assert cause_of(run.read(R.CAUSES), 3) == R.CAUSE_NONE


def test_unopenable_boost_end(lib, tt):
    """The unopenable channel (an echo 1.5 times the main cursor one UI late): step 3 stops at code 15 with
    boost_end and ends done, step 4 ends in its time-out (cause 7) with boost_end still set."""
    run = new_run(lib, lanes.echo(tt, lanes.UNOPENABLE_ECHO))
    rc = run.train()
    assert rc == E_STEP and (run.result.step, run.result.cause) == (4, R.CAUSE_STEP4_TIMEOUT)
    status = fields(run.read(R.STATUS))
    assert status["boost_end"] and run.result.boost_end == 1 and run.read(R.BOOST) == 15
    causes = run.read(R.CAUSES)
    assert cause_of(causes, 3) == R.CAUSE_NONE and cause_of(causes, 4) == R.CAUSE_STEP4_TIMEOUT
    assert run.logic.cal == 0
