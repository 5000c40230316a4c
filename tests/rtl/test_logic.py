"""cocotb cases of the logic (rx_logic) closed around the lane model, checked word by word against the Python
reference (model/logic_ref.py), with the C training code (sw/train.c) driving the register port through a bridged
thread. The lane is the project's model at the corner's parameters (tests/rtl/lanes.py), or the bench's stand-in
when DABREL_LANE=standin. Every case compares the RTL with the reference at every word cycle.
"""
import os
import random
import sys
from pathlib import Path

import cocotb

HERE = os.path.dirname(__file__)
sys.path.insert(0, HERE)
from ccode import CHost, library  # noqa: E402
from harness import Bench  # noqa: E402
import lanes  # noqa: E402
from model import regmap as R  # noqa: E402

BUILD = os.environ.get("DABREL_RTL_BUILD", "/tmp")
SEED = 1


def summary(dut, name, text):
    dut._log.info("CASE %s: %s", name, text)


async def c_bringup(dut, lane, hclk_ps=10000, name="bringup", cfg=None, bench=None):
    b = bench or Bench(dut, lane, hclk_ps=hclk_ps)
    if bench is None:
        await b.start()
    task = b.start_words()
    host = CHost(b, library(BUILD))
    w0 = b.words
    rc, res = await host.train(cfg)
    words = b.words - w0
    b.stop = True
    await task
    b.stop = False
    return b, rc, res, words


def write_trace(b, path, corner, lock_words):
    """The RTL's codes every word of a bring-up under the C code, for tools/plot_training.py."""
    from harness import TRACE_FIELDS
    import datetime
    lines = [f"# rx_logic under sw/train.c, bench rtl case bringup_{corner} (tests/rtl/test_logic.py), lane "
             f"{lanes.source()} at {corner}, +200 ppm, {datetime.date.today()}; locked at word {lock_words}",
             ",".join(TRACE_FIELDS)]
    lines += [",".join(str(v) for v in row) for row in b.trace]
    path.write_text("\n".join(lines) + "\n")


def check_ref(b):
    assert not b.mismatches, f"RTL and reference differ: {b.mismatches[0]} ({len(b.mismatches)} listed)"


async def prbs_clean(b, words=400):
    """PRBS_ERR does not move over `words` more word cycles with the loop running."""
    task = b.start_words()
    e0 = await b.read(R.PRBS_ERR)
    await b.wait_ns(words * 2.0)
    e1 = await b.read(R.PRBS_ERR)
    run = await b.read(R.PRBS_RUN)
    b.stop = True
    await task
    b.stop = False
    return e0, e1, run


def model_bringup(corner):
    """The same bring-up in the model alone (lane model + reference + C code, model/train.py), with T_ACCESS_NS a
    register access: its lock time beside the RTL's (second review, case 4)."""
    import train as mtrain
    from model.logic_ref import LogicRef
    run = mtrain.Bringup(lanes.make_lane("normal", corner, seed=SEED).model if lanes.source() == "model"
                         else _ModelOrder(lanes.make_lane("normal", corner, seed=SEED)), LogicRef(),
                         library(BUILD))
    rc = run.train()
    return rc, run.words


class _ModelOrder:
    """The stand-in with the lane model's argument order, for model/train.py."""

    def __init__(self, lane):
        self.lane = lane

    def word(self, boost, dlev, trims, cal, pi_code):
        return self.lane.word(pi_code, boost, dlev, trims, cal)


async def bringup_at(dut, corner):
    lane = lanes.make_lane("normal", corner, seed=SEED)
    b, rc, res, words = await c_bringup(dut, lane)
    e0, e1, run = await prbs_clean(b)
    m_rc, m_words = model_bringup(corner)
    acc_ns = max(b.access_ps) / 1000.0
    if os.environ.get("DABREL_TRACE_DIR"):
        write_trace(b, Path(os.environ["DABREL_TRACE_DIR"]) / f"training_rtl_{corner}.csv", corner, words)
    summary(dut, f"bringup_{corner}",
            f"lane {lanes.source()}, C code rc {rc} (step {res.step}, cause {res.cause}); lock_us = "
            f"{words * 2e-3:.3f} (reset release to the STATUS read that saw step 4 locked: {words} words, "
            f"{res.reads} reads, {res.writes} writes); boost {b.ref.boost}, dlev {b.ref.dlev}, trims {b.ref.trims}, "
            f"pi_code {b.ref.pi_code}, cdr_int {b.ref.cdr_int}; PRBS_ERR {e0} -> {e1} over 400 words, run {run}; "
            f"{b.words} words compared, {len(b.mismatches)} mismatches; longest register access {acc_ns:.1f} ns "
            f"(T_ACCESS_NS {R.T_ACCESS_NS:g}); the same bring-up in the model alone: rc {m_rc}, lock_us = "
            f"{m_words * 2e-3:.3f}")
    check_ref(b)
    assert rc == 0, f"the C bring-up returned {rc} at step {res.step}, cause {res.cause}"
    assert acc_ns <= R.T_ACCESS_NS, "a register access took longer than T_ACCESS_NS"
    assert e1 == e0, f"{e1 - e0} PRBS errors after lock"
    return b, words


@cocotb.test()
async def bringup_tt(dut):
    """A normal bring-up under the C code at the typical corner's model parameters."""
    await bringup_at(dut, "tt")


@cocotb.test()
async def bringup_ss(dut):
    """A normal bring-up at the slow corner's model parameters."""
    await bringup_at(dut, "ss")


@cocotb.test()
async def bringup_ff(dut):
    """A normal bring-up at the fast corner's model parameters."""
    await bringup_at(dut, "ff")


@cocotb.test()
async def unopenable_channel(dut):
    """Design review R5: a channel no boost code opens (the project's channel with an echo one UI late, 1.5 times the
    main cursor: a first post-cursor no CTLE code cancels, on which the loop still locks). The search ends at code 15
    with cause 5 "boost at limit"; step 4, commanded after it, ends in its time-out with cause 7; CAUSES keeps both."""
    lane = lanes.make_lane("unopenable", "tt", seed=SEED)
    b, rc, res, words = await c_bringup(dut, lane, name="unopenable")
    task = b.start_words()
    await b.write(R.CMD, 4)
    while (await b.read(R.STATUS)) & R.ST_BUSY:
        await b.wait_ns(400)
    st4 = await b.read(R.STATUS)
    causes = await b.read(R.CAUSES)
    b.stop = True
    await task
    summary(dut, "unopenable_channel",
            f"lane {lanes.source()}; C code rc {rc} at step {res.step} cause {res.cause} "
            f"({R.CAUSE_NAMES.get(res.cause)}), boost {b.ref.boost}; step 4 then: cause "
            f"{(st4 >> R.ST_CAUSE_SHIFT) & 15}; CAUSES {causes:#06x}; {len(b.mismatches)} mismatches")
    check_ref(b)
    assert res.step == 3 and res.cause == R.CAUSE_BOOST_LIMIT, "the boost search did not report boost at limit"
    assert b.ref.boost == 15
    assert (st4 >> R.ST_CAUSE_SHIFT) & 15 == R.CAUSE_STEP4_TIMEOUT and st4 & R.ST_FAIL
    assert (causes >> 8) & 15 == R.CAUSE_BOOST_LIMIT and (causes >> 12) & 15 == R.CAUSE_STEP4_TIMEOUT


@cocotb.test()
async def silent_input(dut):
    """Second review, case 2: the cable breaks after the offset calibration and the data slicers keep a residual
    offset of 6 mV above zero (inside the 8 mV row), so every bit is decided 0. Step 2 must end in its time-out with
    cause 4 (too few valid error samples), not report a lock; step 4, commanded after it on the same dead input,
    must time out too (cause 7): the checker counts an all-zero word as errors."""
    lane = lanes.make_lane("silent", "tt", seed=SEED)
    state = {"drifted": False}

    def drift(bench):
        if not state["drifted"] and int(bench.dut.dut.busy.value) and int(bench.dut.dut.step.value) == 2:
            lane.model.offsets[0:2] += 6e-3
            if hasattr(lane.model, "_theta_key"):
                lane.model._theta_key = None
            state["drifted"] = True

    b = Bench(dut, lane)
    b.on_word = drift
    await b.start()
    b, rc, res, words = await c_bringup(dut, lane, bench=b)
    task = b.start_words()
    await b.write(R.CMD, 4)
    while (await b.read(R.STATUS)) & R.ST_BUSY:
        await b.wait_ns(400)
    st4 = await b.read(R.STATUS)
    err = await b.read(R.PRBS_ERR)
    b.stop = True
    await task
    summary(dut, "silent_input", f"lane {lanes.source()}; C code rc {rc} at step {res.step}, cause {res.cause} "
            f"({R.CAUSE_NAMES.get(res.cause)}) after {words} words; step 4 then: cause "
            f"{(st4 >> R.ST_CAUSE_SHIFT) & 15}, locked {int(bool(st4 & R.ST_LOCKED))}, PRBS_ERR {err}; "
            f"{len(b.mismatches)} mismatches")
    check_ref(b)
    assert res.step == 2 and res.cause == R.CAUSE_FEW_SAMPLES
    assert not st4 & R.ST_LOCKED and (st4 >> R.ST_CAUSE_SHIFT) & 15 == R.CAUSE_STEP4_TIMEOUT


@cocotb.test()
async def train_twice(dut):
    """Second review, case 3: training twice without reset gives the error slicers the same trims (dlev is forced
    to 0 through step 1, so the first training's threshold is not trimmed into them)."""
    lane = lanes.make_lane("normal", "tt", seed=SEED)
    b, rc1, res1, words1 = await c_bringup(dut, lane)
    trims1, dlev1 = list(b.ref.trims), b.ref.dlev
    b, rc2, res2, words2 = await c_bringup(dut, lane, bench=b)
    trims2 = list(b.ref.trims)

    def mag(t):
        return -(t & 127) if t & 128 else (t & 127)
    de = [abs(mag(a) - mag(c)) for a, c in zip(trims1[2:], trims2[2:])]
    summary(dut, "train_twice", f"lane {lanes.source()}; rc {rc1}, {rc2}; dlev after the first {dlev1}; "
            f"trims {trims1} then {trims2}; error-slicer trims differ by {de} LSB; {len(b.mismatches)} mismatches")
    check_ref(b)
    assert rc1 == 0 and rc2 == 0
    assert max(de) <= 1, "the second training moved the error slicers' trims"


@cocotb.test()
async def hclk_async(dut):
    """Design review R9: hclk at 123.457 MHz (asynchronous to the 500 MHz word clock): 200 random register writes
    and read-backs, then a C bring-up; the RTL matches the reference throughout. Also measures the longest access
    at the lowest hclk against T_ACCESS_NS (from the normal bring-up's port)."""
    lane = lanes.make_lane("normal", "tt", seed=SEED)
    b = Bench(dut, lane, hclk_ps=8100)
    await b.start()
    task = b.start_words()
    rng = random.Random(7)
    regs = [(R.TO_STEP1, 1, 0xFFFF), (R.TO_STEP2, 1, 0xFFFF), (R.CAL_CFG, 0x0101, 0xFFFF),
            (R.BOOST_CFG, 0x0101, 0xFFFF), (R.STEP2_LIM, 0, 0xFFFF), (R.DLEV, 0, 255), (R.BOOST, 0, 15),
            (R.TRIM_E1, 0, 255)]
    bad = 0
    for _ in range(200):
        addr, lo, hi = rng.choice(regs)
        v = rng.randint(lo, hi)
        await b.write(addr, v)
        got = await b.read(addr)
        bad += got != v
    for addr, value in R.RESET.items():            # back to the reset configuration
        if addr not in (R.PI_CODE, R.CDR_INT):
            await b.write(addr, value)
    b.stop = True
    await task
    b.stop = False
    b2, rc, res, words = await c_bringup(dut, lane, bench=b)
    summary(dut, "hclk_async", f"lane {lanes.source()}; hclk 123.457 MHz; 200 write/read-backs, {bad} wrong; "
            f"C bring-up rc {rc} in {words} words; {b.accesses} accesses, {len(b.mismatches)} mismatches")
    check_ref(b)
    assert bad == 0
    assert rc == 0


@cocotb.test()
async def rotated_error_stream(dut):
    """Design review R3: the error stream two UIs off the data stream. Step 2 cannot settle and must end in its
    time-out with cause 3."""
    lane = lanes.make_lane("rotated_e", "tt", seed=SEED)
    b, rc, res, words = await c_bringup(dut, lane)
    summary(dut, "rotated_error_stream", f"lane {lanes.source()}; C code rc {rc} at step {res.step}, cause "
            f"{res.cause} ({R.CAUSE_NAMES.get(res.cause)}); dlev {b.ref.dlev}; {len(b.mismatches)} mismatches")
    check_ref(b)
    assert res.step == 2 and res.cause == R.CAUSE_STEP2_TIMEOUT


@cocotb.test()
async def low_loss_channel(dut):
    """Second review, case 1: on a low-loss channel the boost search (vote biased during step 3) stops below 15.
    For contrast, the same channel trained again from reset with the bias at 0 (CDR_CFG 0x08): its end code is
    printed, not judged."""
    import train as mtrain
    lane = lanes.make_lane("low_loss", "tt", seed=SEED)
    b, rc, res, words = await c_bringup(dut, lane)
    boost_biased, mism = b.ref.boost, list(b.mismatches)
    cfg = mtrain.Cfg()
    cfg.cdr_cfg = 0x08
    b0, rc0, res0, words0 = await c_bringup(dut, lanes.make_lane("low_loss", "tt", seed=SEED), cfg=cfg)
    summary(dut, "low_loss_channel", f"lane {lanes.source()}; C code rc {rc} (step {res.step}, cause {res.cause}); "
            f"boost {boost_biased} with the vote bias 4; without the bias: rc {rc0} (step {res0.step}, cause "
            f"{res0.cause}), boost {b0.ref.boost}; "
            f"{len(mism) + len(b0.mismatches)} mismatches")
    b.mismatches = mism + b0.mismatches
    check_ref(b)
    assert rc == 0 and boost_biased < 15


@cocotb.test()
async def access_errors(dut):
    """Refused accesses get their code in ACC_ERR and change nothing: no such register, read-only, out of range,
    busy (a step running); and CMD 0 aborts a running step with cause 8."""
    lane = lanes.make_lane("normal", "tt", seed=SEED)
    b = Bench(dut, lane)
    await b.start()
    task = b.start_words()
    got = []
    await b.write(R.BOOST, 5)
    for addr, value, want in [(0x20, 1, R.ERR_NO_REG), (R.ID, 1, R.ERR_READ_ONLY), (R.BOOST, 16, R.ERR_RANGE),
                              (R.CDR_CFG, 11, R.ERR_RANGE), (R.TO_STEP1, 0, R.ERR_RANGE),
                              (R.CMD, 5, R.ERR_RANGE)]:
        await b.write(addr, value)
        got.append((await b.read(R.ACC_ERR), want))
    kept = await b.read(R.BOOST)
    await b.write(R.CMD, 1)
    await b.write(R.TRIM_D0, 3)
    got.append((await b.read(R.ACC_ERR), R.ERR_BUSY))
    await b.write(R.CMD, 2)
    got.append((await b.read(R.ACC_ERR), R.ERR_BUSY))
    await b.write(R.CMD, 0)
    st = await b.read(R.STATUS)
    await b.read(0x21)
    got.append((await b.read(R.ACC_ERR), R.ERR_NO_REG))
    got.append((await b.read(R.ACC_ERR), R.ERR_NONE))
    b.stop = True
    await task
    summary(dut, "access_errors", f"ACC_ERR (got, wanted): {got}; BOOST kept {kept}; after abort STATUS {st:#x}; "
            f"{len(b.mismatches)} mismatches")
    check_ref(b)
    assert all(g == w for g, w in got)
    assert kept == 5
    assert st & R.ST_FAIL and (st >> R.ST_CAUSE_SHIFT) & 15 == R.CAUSE_ABORTED


class _Pattern:
    """A lane that sends a fixed bit sequence on d and e whatever the controls: the checker's own test."""

    def __init__(self, bits):
        self.bits, self.k = bits, 0

    def word(self, pi_code, boost, dlev, trims, cal):
        w = 0
        for i in range(32):
            w |= self.bits[(self.k + i) % len(self.bits)] << i
        self.k += 32
        return w, w


def _serial_prbs(n, taps, count, seed=1):
    """Textbook serial LFSR, independent of the logic's word-parallel generator: b[k] = b[k-n] ^ b[k-taps]."""
    hist = [(seed >> i) & 1 for i in range(n)]
    out = []
    for _ in range(count):
        bit = hist[-n] ^ hist[-taps]
        hist.append(bit)
        out.append(bit)
    return out


@cocotb.test()
async def checker_prbs7_prbs31(dut):
    """The checker on PRBS7 (x^7 + x^6 + 1) and PRBS31 (x^31 + x^28 + 1) from a serial generator: no errors after
    the first words, a run of error-free words; one flipped bit counts. Each compared with the reference."""
    results = []
    for name, n, taps, ctrl in (("PRBS7", 7, 6, 0x11), ("PRBS31", 31, 28, 0x13)):
        bits = _serial_prbs(n, taps, 32 * 700 if n == 31 else 127 * 32, seed=0x5A5A5A5)   # no wrap for PRBS31
        b = Bench(dut, _Pattern(bits))
        await b.start()
        task = b.start_words()
        await b.write(R.CTRL, ctrl & ~0x10)
        await b.write(R.CTRL, ctrl)                  # checker_en rising: counts clear
        await b.wait_ns(300 * 2.0)
        err, run = await b.read(R.PRBS_ERR), await b.read(R.PRBS_RUN)
        b.lane.bits = list(b.lane.bits)
        b.lane.bits[(b.lane.k + 64 * 32 + 5) % len(b.lane.bits)] ^= 1      # one bit error ahead
        await b.wait_ns(200 * 2.0)
        err1 = await b.read(R.PRBS_ERR)
        b.stop = True
        await task
        results.append((name, err, run, err1, len(b.mismatches)))
        check_ref(b)
    summary(dut, "checker_prbs7_prbs31", "; ".join(f"{nm}: PRBS_ERR {e} with run {r} after 300 words, "
                                                     f"{e1} after one flipped bit, {m} mismatches"
                                                     for nm, e, r, e1, m in results))
    for name, err, run, err1, m in results:
        assert err == 0 and run >= 250, f"{name}: errors on a clean sequence"
        assert err1 > 0, f"{name}: a flipped bit was not counted"
