"""The C training code (sw/train.c) on rx_logic (top tb_rx_logic), closed around the lane model at tt, with the
reference (model/logic_ref.py) compared at every word. Each case is judged through the register port against the
register map (STATUS, CAUSES, ACC_ERR, CTRL, the trims) and the cal pin, not only against the reference. The lane is
always the project's model (a case's channel or disturbance is built on its parameters).
"""
import os
import sys

import cocotb

HERE = os.path.dirname(__file__)
sys.path.insert(0, HERE)
from ccode import CHost, library  # noqa: E402
from harness import Bench  # noqa: E402
import lanes  # noqa: E402
import lane_model  # noqa: E402  model/lane_model.py
from model import regmap as R  # noqa: E402
import train as mtrain  # noqa: E402  model/train.py

BUILD = os.environ.get("DABREL_RTL_BUILD", "/tmp")
SEED = 1
E_STEP, E_HANG, E_RESET = -7, -8, -10
LOCK_US = 5.0
SHORT_CABLE_DB = 10.0  # lanes.less_loss until the cable's parameters are in the tree: code 0 reached at tt
TRAINED = R.CTRL_RUN | R.CTRL_LOOP_EN | R.CTRL_DLEV_EN | R.CTRL_CHECKER_EN


def summary(dut, name, text):
    dut._log.info("CASE %s: %s", name, text)


def lane_of(params=None, ppm=200.0, offsets=lanes.OFFSETS_V):
    return lanes.ModelLane(params if params is not None else lanes.params("tt"), ppm=ppm, seed=SEED,
                           offsets_v=offsets)


fields, cause_of, signed16 = R.status_fields, R.step_cause, R.signed16


class Run:
    """One bench with its words running, and the C host on it."""

    def __init__(self, dut, lane):
        self.dut, self.b = dut, Bench(dut, lane)
        self.host = CHost(self.b, library(BUILD))
        self.task = None

    async def start(self):
        await self.b.start()
        self.task = self.b.start_words()
        return self

    async def train(self, cfg=None):
        w0 = self.b.words
        rc, res = await self.host.train(cfg)
        lock_us = (self.host.lock_words - w0) * R.WORD_NS * 1e-3 if self.host.lock_words is not None else None
        return rc, res, lock_us

    async def stop(self):
        self.b.stop = True
        await self.task
        self.b.stop = False

    def cal(self):
        return int(self.dut.dut.cal.value)


async def check_locked(run, rc, res, lock_us, ctrl_kept=0):
    """Locked within the lock row, CTRL = the trained bits and the host's, nothing refused, cal low."""
    b = run.b
    status = fields(await b.read(R.STATUS))
    ctrl, acc, boost = await b.read(R.CTRL), await b.read(R.ACC_ERR), await b.read(R.BOOST)
    problems = []
    if rc != 0:
        problems.append(f"rc {rc} ({mtrain.ERRORS.get(rc)}) at step {res.step}, cause {res.cause}")
    if not (status["locked"] and status["done"] and status["step"] == 4 and not status["busy"]):
        problems.append(f"STATUS {status}")
    if ctrl != TRAINED | ctrl_kept:
        problems.append(f"CTRL {ctrl:#x}")
    if acc:
        problems.append(f"ACC_ERR {acc}")
    if run.cal():
        problems.append("cal high")
    if lock_us is None or lock_us > LOCK_US:
        problems.append(f"lock_us {lock_us}")
    if res.boost != boost or res.lost or status["lost"]:
        problems.append(f"result boost {res.boost} (BOOST {boost}), lost {res.lost}")
    return problems


async def prbs_errors(b, words):
    e0 = await b.read(R.PRBS_ERR)
    await b.wait_ns(words * 2.0)
    return (await b.read(R.PRBS_ERR)) - e0


def finish(dut, name, run, problems, text):
    problems = list(problems) + [f"RTL and reference differ: {m}" for m in run.b.mismatches[:3]]
    summary(dut, name, f"{text}; {run.b.words} words, {len(run.b.mismatches)} mismatches; "
            f"{'pass' if not problems else 'FAIL: ' + '; '.join(problems)}")
    assert not problems, "; ".join(problems)


class StepWatch:
    """The bench word at which each step started (busy rising with that step), from the RTL's own STATUS bits."""

    def __init__(self):
        self.start = {}
        self.prev = (0, 0)

    def __call__(self, b):
        u = b.dut.dut
        now = (int(u.busy.value), int(u.step.value))
        if now[0] and now != self.prev:
            self.start[now[1]] = b.words
        self.prev = now


@cocotb.test()
async def run_cleared_before(dut):
    """CTRL.run cleared by the host before training: the C code sets it again and locks."""
    run = await Run(dut, lane_of()).start()
    await run.b.write(R.CTRL, 0)
    rc, res, lock_us = await run.train()
    problems = await check_locked(run, rc, res, lock_us)
    await run.stop()
    finish(dut, "run_cleared_before", run, problems, f"rc {rc}, lock_us {lock_us}, {res.reads} reads, "
           f"{res.writes} writes")


# time-outs the host sets for the step it stalls: the C code's budget must follow them (and the case costs less)
HOST_TIMEOUT = {1: 16, 2: 64, 3: 32, 4: 32}


async def run_cleared_in(dut, step):
    run = await Run(dut, lane_of()).start()
    await run.b.write(R.TO_STEP1 + step - 1, HOST_TIMEOUT[step])
    watch = StepWatch()
    run.b.on_word = watch
    seen = {}

    async def clear_run(b, words):
        if "word" not in seen and step in watch.start and b.words - watch.start[step] >= 30:
            await b.write(R.CTRL, (await b.read(R.CTRL)) & ~R.CTRL_RUN)
            seen["word"] = b.words
            seen["trims"] = [await b.read(a) for a in (R.TRIM_D0, R.TRIM_D1, R.TRIM_E0, R.TRIM_E1)]
    run.host.on_wait = clear_run
    rc, res, _ = await run.train()
    run.host.on_wait = None
    problems = []
    if "word" not in seen:
        problems.append("run was never cleared")
    if not (rc == E_HANG and res.step == step and res.aborts == 1):
        problems.append(f"rc {rc} at step {res.step}, {res.aborts} aborts")
    timeout = await run.b.read(R.TO_STEP1 + step - 1)
    if timeout != HOST_TIMEOUT[step] or res.budget_words != timeout * 16 * 5 // 4 + 16 * 16:
        problems.append(f"budget {res.budget_words} words, TO_STEP{step} {timeout}")
    cmds = run.host.steps
    given_up = cmds[-1][0] - cmds[-2][0] if len(cmds) >= 2 and cmds[-1][1] == 0 else None
    if given_up is None or given_up > res.budget_words + 16 + (res.polls[step - 1] + 3) * R.T_ACCESS_WORDS:
        problems.append(f"gave up {given_up} words after CMD {step}")
    status = fields(await run.b.read(R.STATUS))
    if status["busy"] or not status["fail"] or status["cause"] != R.CAUSE_ABORTED or status["step"] != step:
        problems.append(f"after the abort STATUS {status}")
    if cause_of(await run.b.read(R.CAUSES), step) != R.CAUSE_ABORTED:
        problems.append("CAUSES does not show the abort")
    if run.cal():
        problems.append("cal high after the abort")
    trims = [await run.b.read(a) for a in (R.TRIM_D0, R.TRIM_D1, R.TRIM_E0, R.TRIM_E1)]
    if step == 1 and "trims" in seen:
        want = [t & ~((t & 0x7F) & -(t & 0x7F)) if (t & 0x7F) not in (0, 0x7F) else t for t in seen["trims"]]
        if trims != want:
            problems.append(f"trims {trims} after the abort, {want} wanted (trial {seen['trims']})")
    rc2, res2, lock2 = await run.train()
    problems += [f"second training: {p}" for p in await check_locked(run, rc2, res2, lock2)]
    await run.stop()
    finish(dut, f"run_cleared_step{step}", run, problems,
           f"run cleared at word {seen.get('word')}; rc {rc} ({mtrain.ERRORS.get(rc)}), gave up {given_up} words "
           f"after CMD {step} (budget {res.budget_words} waited words, {res.polls[step - 1]} polls), STATUS "
           f"{status}; trims {trims}; second training rc {rc2}, lock_us {lock2}")


@cocotb.test()
async def run_cleared_step1(dut):
    """CTRL.run cleared by a second host in step 1: the C code gives up within the budget it reads from TO_STEP1
    (which that host set to 16), aborts (cause 8), cal is low, the trims keep their best code; a second training
    locks."""
    await run_cleared_in(dut, 1)


@cocotb.test()
async def run_cleared_step2(dut):
    """The same in step 2."""
    await run_cleared_in(dut, 2)


@cocotb.test()
async def run_cleared_step3(dut):
    """The same in step 3."""
    await run_cleared_in(dut, 3)


@cocotb.test()
async def run_cleared_step4(dut):
    """The same in step 4."""
    await run_cleared_in(dut, 4)


async def reset_in(dut, step):
    run = await Run(dut, lane_of()).start()
    watch = StepWatch()
    state = {}

    def on_word(b):
        watch(b)
        if "word" not in state and step in watch.start and b.words - watch.start[step] >= 40:
            state["word"] = b.words
            cocotb.start_soon(b.lane_reset())
    run.b.on_word = on_word
    rc, res, _ = await run.train()
    run.b.on_word = None
    problems = []
    if "word" not in state:
        problems.append("no reset")
    if not (rc == E_RESET and res.step == step and res.aborts == 0):
        problems.append(f"rc {rc} ({mtrain.ERRORS.get(rc)}) at step {res.step}, {res.aborts} aborts")
    status, ctrl = await run.b.read(R.STATUS), await run.b.read(R.CTRL)
    if status != 0 or ctrl != R.RESET[R.CTRL] or run.cal():
        problems.append(f"after the reset STATUS {status:#x}, CTRL {ctrl:#x}, cal {run.cal()}")
    rc2, res2, lock2 = await run.train()
    problems += [f"training again: {p}" for p in await check_locked(run, rc2, res2, lock2)]
    await run.stop()
    finish(dut, f"reset_step{step}", run, problems, f"reset at word {state.get('word')}; rc {rc} "
           f"({mtrain.ERRORS.get(rc)}); training again rc {rc2}, lock_us {lock2}")


@cocotb.test()
async def reset_step1(dut):
    """rst_n in step 1: the C code returns the reset error, not a hang; the lane is at reset; training again locks."""
    await reset_in(dut, 1)


@cocotb.test()
async def reset_step3(dut):
    """The same in step 3."""
    await reset_in(dut, 3)


@cocotb.test()
async def step_left_running(dut):
    """A step left running (CMD 2 with run cleared): the C code aborts it first, then trains and locks."""
    run = await Run(dut, lane_of()).start()
    await run.b.write(R.CTRL, 0)
    await run.b.write(R.CMD, 2)
    busy = fields(await run.b.read(R.STATUS))["busy"]
    rc, res, lock_us = await run.train()
    problems = await check_locked(run, rc, res, lock_us)
    if not busy or res.aborts != 1:
        problems.append(f"busy {busy} before, {res.aborts} aborts")
    await run.stop()
    finish(dut, "step_left_running", run, problems, f"rc {rc}, {res.aborts} abort, lock_us {lock_us}")


async def integral_at(dut, rail, name):
    run = await Run(dut, lane_of()).start()
    b = run.b
    problems = []
    await b.write(R.CDR_INT, rail & 0xFFFF)
    acc, got = await b.read(R.ACC_ERR), signed16(await b.read(R.CDR_INT))
    if acc or got != rail:
        problems.append(f"write of {rail}: ACC_ERR {acc}, CDR_INT {got}")
    for value in ((rail + (1 if rail > 0 else -1)) & 0xFFFF, 0x7FFF if rail > 0 else 0x8000):
        await b.write(R.CDR_INT, value)
        acc, got = await b.read(R.ACC_ERR), signed16(await b.read(R.CDR_INT))
        if acc != R.ERR_RANGE or got != rail:
            problems.append(f"write of {signed16(value)}: ACC_ERR {acc}, CDR_INT {got}")
    seen = []

    async def in_step1(bench, words):
        if run.host.steps and run.host.steps[-1][1] == 1 and not seen:
            seen.append(signed16(await bench.read(R.CDR_INT)))
    run.host.on_wait = in_step1
    rc, res, lock_us = await run.train()
    if seen != [0]:
        problems.append(f"CDR_INT in step 1 reads {seen}")
    problems += await check_locked(run, rc, res, lock_us)
    await run.stop()
    finish(dut, name, run, problems, f"rc {rc}, CDR_INT in step 1 {seen}, lock_us {lock_us}")


@cocotb.test()
async def integral_at_plus_rail(dut):
    """CDR_INT written at +CDR_INT_LIM (accepted), beyond it refused with ACC_ERR 3 (0x7FFF too), cleared as step 1
    starts; the training locks within the lock row."""
    await integral_at(dut, R.CDR_INT_LIM, "integral_at_plus_rail")


@cocotb.test()
async def integral_at_minus_rail(dut):
    """The same at -CDR_INT_LIM."""
    await integral_at(dut, -R.CDR_INT_LIM, "integral_at_minus_rail")


@cocotb.test()
async def prbs31_bringup(dut):
    """CTRL.prbs31 set by the host before training, the lane sending PRBS31: the C code keeps it, locks, and the
    checker counts no error over 2,000 words after it."""
    lane = lane_of()
    lane.model.seq = lane_model.prbs31_pm1(1 << 18)
    run = await Run(dut, lane).start()
    await run.b.write(R.CTRL, R.CTRL_RUN | R.CTRL_PRBS31)
    rc, res, lock_us = await run.train()
    problems = await check_locked(run, rc, res, lock_us, ctrl_kept=R.CTRL_PRBS31)
    errors = await prbs_errors(run.b, 2000)
    lost = fields(await run.b.read(R.STATUS))["lost"]
    if errors or lost:
        problems.append(f"{errors} checker errors over 2,000 words, lost {lost}")
    await run.stop()
    finish(dut, "prbs31_bringup", run, problems, f"rc {rc}, lock_us {lock_us}; PRBS_ERR +{errors} over 2,000 "
           f"words")


@cocotb.test()
async def minus_200_ppm(dut):
    """The transmitter at -200 ppm: locked within the lock row, no checker error over 400 words after it."""
    run = await Run(dut, lane_of(ppm=-200.0)).start()
    rc, res, lock_us = await run.train()
    problems = await check_locked(run, rc, res, lock_us)
    errors = await prbs_errors(run.b, 400)
    if errors:
        problems.append(f"{errors} checker errors")
    await run.stop()
    finish(dut, "minus_200_ppm", run, problems, f"rc {rc}, lock_us {lock_us}, cdr_int {run.b.ref.cdr_int}; "
           f"PRBS_ERR +{errors} over 400 words")


@cocotb.test()
async def non_default_ki(dut):
    """CDR_CFG 0x49 (ki 9) written by the C code and checked through ACC_ERR: kept, and locked."""
    run = await Run(dut, lane_of()).start()
    cfg = mtrain.Cfg()
    cfg.cdr_cfg = 0x49
    rc, res, lock_us = await run.train(cfg)
    problems = await check_locked(run, rc, res, lock_us)
    cdr_cfg = await run.b.read(R.CDR_CFG)
    errors = await prbs_errors(run.b, 400)
    if cdr_cfg != 0x49 or errors:
        problems.append(f"CDR_CFG {cdr_cfg:#x}, {errors} checker errors")
    await run.stop()
    finish(dut, "non_default_ki", run, problems, f"rc {rc}, lock_us {lock_us}, CDR_CFG {cdr_cfg:#x}")


async def step1_fails(dut, run, name, slicer_trim=None):
    rc, res, _ = await run.train()
    b = run.b
    status = fields(await b.read(R.STATUS))
    causes = await b.read(R.CAUSES)
    trim = await b.read(R.TRIM_D0)
    cal = []
    b.on_word = lambda bench: cal.append(int(bench.dut.dut.cal.value))
    await b.wait_ns(200 * 2.0)
    b.on_word = None
    problems = []
    if not (rc == E_STEP and res.step == 1 and res.cause == R.CAUSE_NOT_QUIET):
        problems.append(f"rc {rc} at step {res.step}, cause {res.cause}")
    if not (status["fail"] and status["cause"] == R.CAUSE_NOT_QUIET and status["step"] == 1 and not status["busy"]):
        problems.append(f"STATUS {status}")
    if cause_of(causes, 1) != R.CAUSE_NOT_QUIET:
        problems.append(f"CAUSES {causes:#x}")
    if slicer_trim is not None and trim != slicer_trim:
        problems.append(f"TRIM_D0 {trim:#x}")
    if any(cal) or run.cal():
        problems.append("cal high after step 1 ended")
    await run.stop()
    finish(dut, name, run, problems, f"rc {rc} step {res.step} cause {res.cause}; TRIM_D0 {trim:#x}; cal low over "
           f"the 200 words after it: {not any(cal)}")


@cocotb.test()
async def offset_beyond_trim(dut):
    """D0's offset 40 mV beyond the trims' reach: step 1 ends with cause 2, the C code returns it, D0's trim at full
    magnitude lowering the threshold, cal low (the lane left connected)."""
    p = lanes.params("tt")
    offsets = list(lanes.OFFSETS_V)
    offsets[0] = p["trim_curve"][127] + 0.040 - p["slicer_offset_v"]
    run = await Run(dut, lane_of(p, offsets=offsets)).start()
    await step1_fails(dut, run, "offset_beyond_trim", slicer_trim=0xFF)


@cocotb.test()
async def input_not_quiet(dut):
    """0.40 V reaches every slicer while cal isolates the input (beyond the trims' 0.285 V): step 1 ends with
    cause 2, the C code returns it, cal low."""
    lane = lane_of()
    model = lane.model
    base = model.signal

    def disturbed(t, boost, cal=0):
        v = base(t, boost, cal)
        return v + 0.40 if cal else v
    model.signal = disturbed
    run = await Run(dut, lane).start()
    await step1_fails(dut, run, "input_not_quiet")


def short_cable(corner):
    """The 3 dB cable's parameters at the corner when they are in the tree, else the channel given back 10 dB."""
    path = lanes.PARAMS / f"{corner}_{lanes.SHORT_CABLE}.json"
    if path.exists():
        return lanes.cable_params(corner, lanes.SHORT_CABLE), path.name
    return lanes.less_loss(lanes.params(corner), SHORT_CABLE_DB), f"{corner}.json given back {SHORT_CABLE_DB:g} dB"


@cocotb.test()
async def short_cable_boost_end(dut):
    """On the short cable the search reaches code 0 with h1's sign unchanged: step 3 ends done with boost_end, the
    training locks, and the C code reports boost_end and code 0."""
    params, source = short_cable("tt")
    run = await Run(dut, lane_of(params)).start()
    rc, res, lock_us = await run.train()
    problems = await check_locked(run, rc, res, lock_us)
    status = fields(await run.b.read(R.STATUS))
    boost = await run.b.read(R.BOOST)
    causes = await run.b.read(R.CAUSES)
    if not (status["boost_end"] and res.boost_end == 1 and boost == 0 and res.boost == 0):
        problems.append(f"boost_end {status['boost_end']} (result {res.boost_end}), BOOST {boost}")
    if cause_of(causes, 3) != R.CAUSE_NONE:
        problems.append(f"CAUSES {causes:#x}")
    await run.stop()
    finish(dut, "short_cable_boost_end", run, problems, f"cable {source}; rc {rc} (step {res.step}, cause "
           f"{res.cause}), boost {boost}, boost_end {int(status['boost_end'])}, lock_us {lock_us}")
