"""cocotb cases of the logic (rx_logic) closed around the lane model, checked word by word against the Python
reference (model/logic_ref.py). The first cases drive the register port with the C training code (sw/train.c)
through a bridged thread; the register-level cases after them drive it with plain accesses and judge the outcome
against the register map too. The lane is the project's model at the corner's parameters (tests/rtl/lanes.py), or
the bench's stand-in when DABREL_LANE=standin. Every case compares the RTL with the reference at every word cycle.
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


def field_cause(st):
    return (st >> R.ST_CAUSE_SHIFT) & R.ST_CAUSE_MASK


def field_step(st):
    return (st >> R.ST_STEP_SHIFT) & R.ST_STEP_MASK


def signed16(v):
    return v - 0x10000 if v & 0x8000 else v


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
    """Design review R5 and review T3: a channel no boost code opens (the project's channel with an echo one UI late,
    1.5 times the main cursor: a first post-cursor no CTLE code cancels, on which the loop still locks). The search
    stops at code 15 and step 3 ends done with STATUS.boost_end; training goes on and step 4 ends in its time-out
    (cause 7) with boost_end still set. Until review T3 step 3 ended here with cause 5, which is no longer produced."""
    lane = lanes.make_lane("unopenable", "tt", seed=SEED)
    b, rc, res, words = await c_bringup(dut, lane, name="unopenable")
    task = b.start_words()
    st = await b.read(R.STATUS)
    causes = await b.read(R.CAUSES)
    boost = await b.read(R.BOOST)
    b.stop = True
    await task
    summary(dut, "unopenable_channel",
            f"lane {lanes.source()}; C code rc {rc} at step {res.step} cause {res.cause} "
            f"({R.CAUSE_NAMES.get(res.cause)}); STATUS {st:#06x}: step {field_step(st)}, cause {field_cause(st)}, "
            f"boost_end {int(bool(st & R.ST_BOOST_END))}; BOOST {boost}; CAUSES {causes:#06x}; "
            f"{len(b.mismatches)} mismatches")
    check_ref(b)
    assert field_step(st) == 4 and st & R.ST_FAIL and field_cause(st) == R.CAUSE_STEP4_TIMEOUT
    assert st & R.ST_BOOST_END and not st & R.ST_LOCKED, "boost_end not set, or locked, after step 4's time-out"
    assert boost == 15
    assert (causes >> 8) & 15 == R.CAUSE_NONE and (causes >> 12) & 15 == R.CAUSE_STEP4_TIMEOUT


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
    # time-outs long enough for any window, so that no write pairs a time-out with a step it cannot finish
    regs = [(R.TO_STEP1, 287, 0xFFFF), (R.TO_STEP2, 128, 0xFFFF), (R.CAL_CFG, 0x0101, 0xFFFF),
            (R.BOOST_CFG, 0x0101, 0xFFFF), (R.STEP2_LIM, 0, 0xFFFF), (R.DLEV, 0, 255), (R.BOOST, 0, 15),
            (R.TRIM_E1, 0, 255)]
    await b.write(R.TO_STEP1, 0xFFFF)
    await b.write(R.TO_STEP2, 0xFFFF)
    bad = 0
    for _ in range(200):
        addr, lo, hi = rng.choice(regs)
        v = rng.randint(lo, hi)
        await b.write(addr, v)
        got = await b.read(addr)
        bad += got != v
    for addr, value in R.RESET.items():            # back to the reset configuration, windows before time-outs
        if addr not in (R.PI_CODE, R.CDR_INT, R.TO_STEP1, R.TO_STEP2, R.TO_STEP3, R.TO_STEP4):
            await b.write(addr, value)
    for addr in (R.TO_STEP1, R.TO_STEP2, R.TO_STEP3, R.TO_STEP4):
        await b.write(addr, R.RESET[addr])
    restored = [await b.read(a) == v for a, v in R.RESET.items() if a not in (R.PI_CODE, R.CDR_INT)]
    b.stop = True
    await task
    b.stop = False
    b2, rc, res, words = await c_bringup(dut, lane, bench=b)
    summary(dut, "hclk_async", f"lane {lanes.source()}; hclk 123.457 MHz; 200 write/read-backs, {bad} wrong; "
            f"C bring-up rc {rc} in {words} words; {b.accesses} accesses, {len(b.mismatches)} mismatches")
    check_ref(b)
    assert bad == 0
    assert all(restored), "the reset configuration was not restored"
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
    """A lane that sends a fixed bit sequence on d and e whatever the controls: the checker's own test. `flips`
    holds absolute bit positions sent inverted once (planted bit errors); from `zero_word`, two words are sent as
    zeros (the logic's words sit two bytes off the lane's words in this wrapper)."""

    def __init__(self, bits):
        self.bits, self.k = bits, 0
        self.flips, self.zero_word = set(), None

    def word(self, pi_code, boost, dlev, trims, cal):
        w = 0
        for i in range(32):
            w |= (self.bits[(self.k + i) % len(self.bits)] ^ ((self.k + i) in self.flips)) << i
        if self.zero_word is not None and 0 <= self.k // 32 - self.zero_word <= 1:
            w = 0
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
    the first words, a run of error-free words. PRBS_ERR counts bit errors (the register map): one planted bit error
    adds exactly 1, at bit 5 of a word and again at bit 30 (where a self-synchronising checker would carry it into
    the next word's prediction); an all-zero word still adds 32 or more. Each compared with the reference."""
    results = []
    for name, n, taps, ctrl in (("PRBS7", 7, 6, 0x11), ("PRBS31", 31, 28, 0x13)):
        bits = _serial_prbs(n, taps, 32 * 900 if n == 31 else 127 * 32, seed=0x5A5A5A5)
        b = Bench(dut, _Pattern(bits))
        await b.start()
        task = b.start_words()
        await b.write(R.CTRL, ctrl & ~0x10)
        await b.write(R.CTRL, ctrl)                  # checker_en rising: counts clear
        await b.wait_ns(300 * 2.0)
        err, run = await b.read(R.PRBS_ERR), await b.read(R.PRBS_RUN)
        b.lane.flips.add(b.lane.k + 64 * 32 + 5)     # one bit error ahead
        await b.wait_ns(200 * 2.0)
        err1 = await b.read(R.PRBS_ERR)
        b.lane.flips.add(b.lane.k + 64 * 32 + 30)    # another, near a word's end
        await b.wait_ns(200 * 2.0)
        err2 = await b.read(R.PRBS_ERR)
        b.lane.zero_word = b.lane.k // 32 + 64       # two dead lane words: one whole logic word at least
        await b.wait_ns(200 * 2.0)
        err3 = await b.read(R.PRBS_ERR)
        b.stop = True
        await task
        results.append((name, err, run, err1, err2, err3, len(b.mismatches)))
        check_ref(b)
    summary(dut, "checker_prbs7_prbs31", "; ".join(f"{nm}: PRBS_ERR {e} with run {r} after 300 words, {e1} after "
                                                     f"one planted bit error, {e2} after a second, {e3} after an "
                                                     f"all-zero word, {m} mismatches"
                                                     for nm, e, r, e1, e2, e3, m in results))
    for name, err, run, err1, err2, err3, m in results:
        assert err == 0 and run >= 250, f"{name}: errors on a clean sequence"
        assert err1 == 1, f"{name}: one bit error counted {err1}"
        assert err2 == 2, f"{name}: the second bit error counted {err2 - err1}"
        assert err3 >= err2 + 32, f"{name}: an all-zero word counted {err3 - err2}"


# ---------------------------------------------------------------------------------------------------------------
# Register-level cases: a host sequence of plain register accesses (no C code), each judged against the register
# map ("Dabrel register map and training interface") as well as word by word against the reference.

async def host_step(b, n, poll_ns=64.0):
    """CMD n, checked through ACC_ERR; then STATUS polled until busy falls. Returns STATUS."""
    await b.write(R.CMD, n)
    err = await b.read(R.ACC_ERR)
    assert err == R.ERR_NONE, f"CMD {n} refused with ACC_ERR {err}"
    while True:
        st = await b.read(R.STATUS)
        if not st & R.ST_BUSY:
            return st
        await b.wait_ns(poll_ns)


async def host_train(b, steps=(1, 2, 3, 4)):
    """Steps in order until one fails. Returns {step: STATUS at its end}."""
    out = {}
    for n in steps:
        st = await host_step(b, n)
        out[n] = st
        if st & R.ST_FAIL:
            break
    return out


async def read_trims(b):
    return [await b.read(a) for a in (R.TRIM_D0, R.TRIM_D1, R.TRIM_E0, R.TRIM_E1)]


async def until_word(b, pred, limit=20000):
    """Wait (word by word, the words running in the background) until pred(bench) holds."""
    w0 = b.words
    while not pred(b):
        await b.wait_ns(2.0)
        assert b.words - w0 < limit, "waited too long"


def st_text(st):
    return (f"{st:#06x} (busy {st & 1}, done {st >> 1 & 1}, fail {st >> 2 & 1}, cause {field_cause(st)}, step "
            f"{field_step(st)}, locked {st >> 10 & 1}, boost_end {st >> 11 & 1}, lost {st >> 12 & 1})")


def aborted(st, step):
    return (not st & R.ST_BUSY and st & R.ST_FAIL and not st & R.ST_DONE and field_cause(st) == R.CAUSE_ABORTED and
            field_step(st) == step and not st & R.ST_LOCKED)


@cocotb.test()
async def abort_each_step(dut):
    """Review T1 and contract item 5: CMD 0 in each of steps 1 to 4. Each ends fail, cause 8, not locked, with cal
    low (the input connected); in step 1 every trim is left at its best code so far (its sign and the magnitude bits
    already decided as a full calibration decides them, the bit under test and those below it 0: no trial code); in
    steps 2 to 4 the trims keep step 1's result. After each abort the step runs again to its end, and the training
    ends locked."""
    b = Bench(dut, lanes.make_lane("normal", "tt", seed=SEED))
    await b.start()
    task = b.start_words()
    u = dut.dut
    notes, ok = [], []
    st = await host_step(b, 1)
    full = await read_trims(b)
    ok.append(st & R.ST_DONE)
    # step 1, stopped in its fifth decision (magnitude bit 3 under test)
    await b.write(R.CMD, 1)
    await until_word(b, lambda x: int(u.u_offset.phase.value) == 4 and int(u.u_offset.cnt.value) == 6)
    await b.write(R.CMD, 0)
    st = await b.read(R.STATUS)
    p = int(u.u_offset.phase.value)
    trims = await read_trims(b)
    decided = 0x7F & ~((1 << (8 - p)) - 1)
    want = [(t & 0x80) | (t & decided) for t in full]
    notes.append(f"step 1 aborted in phase {p}: STATUS {st_text(st)}, cal {int(u.cal.value)}, trims "
                 f"{[hex(t) for t in trims]} (full calibration {[hex(t) for t in full]}, expected {[hex(t) for t in want]})")
    ok += [aborted(st, 1), int(u.cal.value) == 0, trims == want]
    st = await host_step(b, 1)
    full = await read_trims(b)
    ok.append(st & R.ST_DONE)
    for n, words in ((2, 100), (3, 30), (4, 60)):
        await b.write(R.CMD, n)
        await b.wait_ns(2.0 * words)
        await b.write(R.CMD, 0)
        st = await b.read(R.STATUS)
        trims = await read_trims(b)
        notes.append(f"step {n} aborted after about {words} words: STATUS {st_text(st)}, cal {int(u.cal.value)}, "
                     f"trims kept {trims == full}")
        ok += [aborted(st, n), int(u.cal.value) == 0, trims == full]
        st = await host_step(b, n)
        notes.append(f"step {n} again: STATUS {st_text(st)}")
        ok.append(bool(st & R.ST_DONE))
    ok.append(bool(st & R.ST_LOCKED))
    b.stop = True
    await task
    summary(dut, "abort_each_step", f"lane {lanes.source()}; " + "; ".join(notes) + f"; {len(b.mismatches)} "
            "mismatches")
    check_ref(b)
    assert all(ok), f"checks {ok}"


@cocotb.test()
async def abort_at_step_end(dut):
    """Contract item 3: CMD 0 served at the very word edge at which step 4 ends locked by itself. The abort wins:
    STATUS shows fail with cause 8 and locked 0, never cause 8 with locked 1. The write is toggled into the port
    directly, three word edges ahead of the edge the checker's run reaches 256 (rtl/regs.sv serves a request at the
    third word edge after its toggle)."""
    b = Bench(dut, lanes.make_lane("normal", "tt", seed=SEED))
    await b.start()
    task = b.start_words()
    u = dut.dut
    sts = await host_train(b, (1, 2, 3))
    await b.write(R.CMD, 4)
    served = {}

    def aim(bench):
        if "toggled" not in served and int(u.busy.value) and int(u.step.value) == 4 and \
                int(u.run_cnt.value) == R.LOCK_RUN_WORDS - 3:
            d = bench.dut
            d.reg_we.value = 1
            d.reg_addr.value = R.CMD
            d.reg_wdata.value = 0
            bench.req ^= 1
            d.reg_req.value = bench.req
            served["toggled"] = bench.words
        elif "toggled" in served and "at" not in served and \
                int(u.u_regs.ack_w.value) == bench.req:
            served["at"] = bench.words
            served["run"] = int(u.run_cnt.value)
    b.on_word = aim
    await until_word(b, lambda x: "at" in served)
    b.on_word = None
    while int(dut.reg_ack.value) != b.req:
        await b.wait_ns(2.0)
    st = await b.read(R.STATUS)
    b.stop = True
    await task
    summary(dut, "abort_at_step_end", f"lane {lanes.source()}; steps 1 to 3 {[st_text(v) for v in sts.values()]}; "
            f"CMD 0 toggled after word {served.get('toggled')}, served at word {served.get('at')} where the run "
            f"became {served.get('run')}; STATUS then {st_text(st)}; {len(b.mismatches)} mismatches")
    check_ref(b)
    assert served.get("run") == R.LOCK_RUN_WORDS, "the abort was not served at the edge step 4 ended by itself"
    assert aborted(st, 4), "cause 8 with locked, or not aborted"


@cocotb.test()
async def reset_during_step(dut):
    """rst_n pulsed during step 1 (cal high) and again during step 3: every register returns to its reset value
    (STATUS 0, CAUSES 0, BOOST 8, DLEV 0, trims 0, CDR_INT 0, cal low), the register port still answers (hrst_n
    untouched), and a training from there locks."""
    b = Bench(dut, lanes.make_lane("normal", "tt", seed=SEED))
    await b.start()
    task = b.start_words()
    u = dut.dut
    notes, ok = [], []
    want = {R.STATUS: 0, R.CAUSES: 0, R.BOOST: 8, R.DLEV: 0, R.TRIM_D0: 0, R.TRIM_D1: 0, R.TRIM_E0: 0,
            R.TRIM_E1: 0, R.CDR_INT: 0, R.CTRL: R.RESET[R.CTRL], R.TO_STEP1: R.RESET[R.TO_STEP1]}
    for n, words in ((1, 50), (3, 40)):
        await b.write(R.TO_STEP1, 100)                  # a setting the reset must undo
        if n == 3:
            await host_train(b, (1, 2))
        await b.write(R.CMD, n)
        await b.wait_ns(2.0 * words)
        cal_before = int(u.cal.value)
        await b.lane_reset()
        got = {a: await b.read(a) for a in want}
        bad = {R.NAMES[a]: v for a, v in got.items() if v != want[a]}
        notes.append(f"reset in step {n} (cal {cal_before} before it): registers off their reset value {bad}, "
                     f"cal {int(u.cal.value)}")
        ok += [not bad, int(u.cal.value) == 0]
    sts = await host_train(b)
    st = sts[max(sts)]
    notes.append(f"training after it: {st_text(st)}")
    ok.append(bool(st & R.ST_LOCKED))
    b.stop = True
    await task
    summary(dut, "reset_during_step", f"lane {lanes.source()}; " + "; ".join(notes) + f"; {len(b.mismatches)} "
            "mismatches")
    check_ref(b)
    assert all(ok), f"checks {ok}"


@cocotb.test()
async def integral_rail(dut):
    """Review T2: CDR_INT written at +-CDR_INT_LIM is accepted and reads back; one beyond either way, 0x7FFF and
    0x8000 are refused with ACC_ERR 3 and change nothing. Written at the rail, the integral is cleared when step 1
    starts and again (written at the other rail after step 1) when step 2 starts; the training from there locks
    within the lock row's 5 us. Then on a lane at +700 ppm, whose loop wants more than the bound, the integral
    saturates at -CDR_INT_LIM exactly and the loop still holds the lane error-free."""
    lim = R.CDR_INT_LIM
    b = Bench(dut, lanes.make_lane("normal", "tt", seed=SEED))
    await b.start()
    task = b.start_words()
    got = []
    for value, want_err, want_read in ((lim, 0, lim), (-lim, 0, -lim), (lim + 1, 3, -lim), (-lim - 1, 3, -lim),
                                       (0x7FFF, 3, -lim), (0x8000, 3, -lim)):
        await b.write(R.CDR_INT, value & 0xFFFF)
        err = await b.read(R.ACC_ERR)
        back = signed16(await b.read(R.CDR_INT))
        got.append((value, err, back, err == want_err and back == want_read))
    await b.write(R.CDR_INT, lim)
    w0 = b.words
    await b.write(R.CMD, 1)
    in1 = signed16(await b.read(R.CDR_INT))
    while (await b.read(R.STATUS)) & R.ST_BUSY:
        await b.wait_ns(64.0)
    await b.write(R.CDR_INT, (-lim) & 0xFFFF)
    err2 = await b.read(R.ACC_ERR)
    n2 = len(b.trace)
    sts = await host_train(b, (2, 3, 4))
    lock_words = b.words - w0
    start2 = next(row for row in b.trace[n2:] if row[4] and row[5] == 2)
    st = sts[max(sts)]
    b.stop = True
    await task
    check_ref(b)
    mism = len(b.mismatches)

    # the rail in use: +700 ppm
    b2 = Bench(dut, lanes.make_lane("normal", "tt", seed=SEED, ppm=700.0))
    await b2.start()
    task = b2.start_words()
    sts2 = await host_train(b2)
    ctrl = await b2.read(R.CTRL)
    await b2.write(R.CTRL, ctrl | R.CTRL_LOOP_EN | R.CTRL_DLEV_EN | R.CTRL_CHECKER_EN)
    await b2.write(R.CDR_INT, 0x7FFF)
    order = await b2.read(R.ACC_ERR)
    n0 = len(b2.trace)
    await b2.wait_ns(2.0 * 1000)
    errs = await b2.read(R.PRBS_ERR)
    ints = [row[6] for row in b2.trace[n0:]]
    st2 = sts2[max(sts2)]
    b2.stop = True
    await task
    summary(dut, "integral_rail", f"lane {lanes.source()}; CDR_INT_LIM {lim}; writes (value, ACC_ERR, read back, as "
            f"the map says): {got}; read in step 1 {in1}; -LIM written after step 1: ACC_ERR {err2}; integral at the "
            f"word step 2 started {start2[6]}; training {st_text(st)} in {lock_words} words ({lock_words * 2e-3:.3f} "
            f"us from CMD 1); at +700 ppm: training {st_text(st2)}, integral over 1000 words {min(ints)} to "
            f"{max(ints)}, {sum(1 for v in ints if v == -lim)} words at the rail, PRBS_ERR {errs}, 0x7FFF written "
            f"while the loop runs: ACC_ERR {order}; "
            f"{mism + len(b2.mismatches)} mismatches")
    check_ref(b2)
    assert all(g[3] for g in got), "a write of CDR_INT was not judged as the map says"
    assert in1 == 0 and err2 == 0 and start2[6] == 0, "the integral was not cleared at the start of step 1 or 2"
    assert st & R.ST_LOCKED and lock_words <= 2500, "no lock within 5 us after the integral's rail"
    assert st2 & R.ST_LOCKED and min(ints) == -lim and errs == 0, "the rail at +700 ppm"
    assert order == R.ERR_BUSY, "the busy check (4) must come before the range check (3)"


async def bringup_ppm_ki(dut, name, ppm, cdr_cfg=None):
    b = Bench(dut, lanes.make_lane("normal", "tt", seed=SEED, ppm=ppm))
    await b.start()
    task = b.start_words()
    if cdr_cfg is not None:
        await b.write(R.CDR_CFG, cdr_cfg)
        assert await b.read(R.ACC_ERR) == 0
    sts = await host_train(b)
    st = sts[max(sts)]
    lock_words = b.words
    ctrl = await b.read(R.CTRL)
    await b.write(R.CTRL, ctrl | R.CTRL_LOOP_EN | R.CTRL_DLEV_EN | R.CTRL_CHECKER_EN)
    n0 = len(b.trace)
    await b.wait_ns(2.0 * 600)
    errs = await b.read(R.PRBS_ERR)
    ints = [row[6] for row in b.trace[n0:]]
    b.stop = True
    await task
    summary(dut, name, f"lane {lanes.source()} at {ppm:+.0f} ppm, CDR_CFG {cfg_text(cdr_cfg)}; training "
            f"{st_text(st)} at word {lock_words} ({lock_words * 2e-3:.3f} us); then 600 words: integral "
            f"{min(ints)} to {max(ints)} (mean {sum(ints) / len(ints):.0f}), PRBS_ERR {errs}; "
            f"{len(b.mismatches)} mismatches")
    check_ref(b)
    return st, ints, errs, lock_words


def cfg_text(v):
    return "reset" if v is None else f"{v:#06x}"


@cocotb.test()
async def minus_200ppm(dut):
    """The transmitter 200 ppm slow (the lane model at -200 ppm) inside rx_logic: training locks, the integral
    settles positive inside +-CDR_INT_LIM, and the checker counts no error over 600 words."""
    st, ints, errs, words = await bringup_ppm_ki(dut, "minus_200ppm", -200.0)
    assert st & R.ST_LOCKED and errs == 0
    assert 0 < min(ints) and max(ints) < R.CDR_INT_LIM


@cocotb.test()
async def nondefault_ki(dut):
    """The integral gain one step faster than reset (CDR_CFG 0x47: ki 7, 2^-7 code a word per word) at +200 ppm:
    training locks, the integral settles negative inside the bound, no checker error over 600 words."""
    st, ints, errs, words = await bringup_ppm_ki(dut, "nondefault_ki", 200.0, cdr_cfg=0x47)
    assert st & R.ST_LOCKED and errs == 0
    assert -R.CDR_INT_LIM < min(ints) and max(ints) < 0


class _Flip:
    """A lane wrapper that inverts one bit of d (bit 5) in the next `n` words when armed."""

    def __init__(self, lane):
        self.lane, self.n = lane, 0

    def word(self, pi_code, boost, dlev, trims, cal):
        d, e = self.lane.word(pi_code, boost, dlev, trims, cal)
        if self.n:
            self.n -= 1
            d ^= 1 << 5
        return d, e


@cocotb.test()
async def loss_of_lock(dut):
    """Contract item 2: after training, a bit error while the checker does not count (checker_en 0) leaves locked;
    with checker_en set, one bit error raises STATUS.lost and drops locked at the same edge, PRBS_ERR counts 1; both
    stay until a step starts, which clears them."""
    lane = _Flip(lanes.make_lane("normal", "tt", seed=SEED))
    b = Bench(dut, lane)
    await b.start()
    task = b.start_words()
    sts = await host_train(b)
    st0 = sts[max(sts)]
    await b.write(R.CTRL, R.CTRL_RUN | R.CTRL_LOOP_EN | R.CTRL_DLEV_EN)
    lane.n = 1
    await b.wait_ns(2.0 * 100)
    st1 = await b.read(R.STATUS)
    ctrl = await b.read(R.CTRL)
    await b.write(R.CTRL, ctrl | R.CTRL_CHECKER_EN)
    await b.wait_ns(2.0 * 100)
    st2 = await b.read(R.STATUS)
    lane.n = 1
    n0 = len(b.trace)
    await b.wait_ns(2.0 * 100)
    st3 = await b.read(R.STATUS)
    errs = await b.read(R.PRBS_ERR)
    rows = b.trace[n0:]
    await b.write(R.CMD, 1)
    st4 = await b.read(R.STATUS)
    await b.write(R.CMD, 0)
    b.stop = True
    await task
    summary(dut, "loss_of_lock", f"lane {lanes.source()}; trained {st_text(st0)}; error with the checker off: "
            f"{st_text(st1)}; checker on: {st_text(st2)}; one error then: {st_text(st3)}, PRBS_ERR {errs}; after "
            f"CMD 1: {st_text(st4)}; {len(b.mismatches)} mismatches")
    check_ref(b)
    assert st0 & R.ST_LOCKED and st1 & R.ST_LOCKED and not st1 & R.ST_LOST
    assert st2 & R.ST_LOCKED and not st2 & R.ST_LOST
    assert st3 & R.ST_LOST and not st3 & R.ST_LOCKED and errs == 1
    assert not st4 & (R.ST_LOST | R.ST_LOCKED)


@cocotb.test()
async def impossible_settings(dut):
    """Contract item 7: settings that can never succeed are refused with ACC_ERR 3 and change nothing, judged on
    the registers before the edge, from either register of a pair; the settings just possible are accepted."""
    b = Bench(dut, lanes.make_lane("normal", "tt", seed=SEED))
    await b.start()
    task = b.start_words()
    # (address, value, ACC_ERR the map gives): from the reset values (CAL_CFG 0x0408: 9 x 12 = 108 words;
    # STEP2_CFG 0x1840: a 192-word window; BOOST_CFG 0x1020: 48 words)
    seq = [(R.TO_STEP4, 15, 3), (R.TO_STEP4, 16, 0),
           (R.TO_STEP2, 11, 3), (R.TO_STEP2, 12, 0), (R.STEP2_CFG, 0x1940, 3), (R.STEP2_CFG, 0x1840, 0),
           (R.TO_STEP1, 6, 3), (R.TO_STEP1, 7, 0), (R.CAL_CFG, 0x0409, 3), (R.CAL_CFG, 0x0308, 0),
           (R.TO_STEP3, 2, 3), (R.TO_STEP3, 3, 0), (R.BOOST_CFG, 0x1021, 3), (R.BOOST_CFG, 0x0F21, 0)]
    got = []
    for addr, value, want in seq:
        before = await b.read(addr)
        await b.write(addr, value)
        err = await b.read(R.ACC_ERR)
        after = await b.read(addr)
        good = err == want and after == (before if want else value)
        got.append((R.NAMES[addr], hex(value), err, good))
    b.stop = True
    await task
    summary(dut, "impossible_settings", f"(register, value, ACC_ERR, as the map says): {got}; "
            f"{len(b.mismatches)} mismatches")
    check_ref(b)
    assert all(g[3] for g in got)


@cocotb.test()
async def boost_end_short_cable(dut):
    """Review T3: on the shortest cable of the set (about 3 dB at 8 GHz, model/params/ff_cable03.json) at ff the
    boost search wants less than code 0: it stops at code 0, step 3 ends done (cause 0) with STATUS.boost_end, and
    training goes on to lock in step 4; boost_end stays set after step 4."""
    b = Bench(dut, lanes.make_lane("short", "ff", seed=SEED))
    await b.start()
    task = b.start_words()
    sts = await host_train(b)
    train_words = b.words
    boost = await b.read(R.BOOST)
    causes = await b.read(R.CAUSES)
    await b.write(R.CMD, 3)
    st3 = await b.read(R.STATUS)
    await b.write(R.CMD, 0)
    b.stop = True
    await task
    summary(dut, "boost_end_short_cable", f"lane {lanes.source()} {lanes.SHORT_CABLE} at ff; "
            + "; ".join(f"step {n}: {st_text(v)}" for n, v in sts.items())
            + f"; BOOST {boost}; CAUSES {causes:#06x}; training from reset release to the STATUS read that saw step "
            f"4 end: {train_words} words, {train_words * 2e-3:.3f} us; step 3 started again: {st_text(st3)}; "
            f"{len(b.mismatches)} mismatches")
    check_ref(b)
    assert 3 in sts and sts[3] & R.ST_DONE and field_cause(sts[3]) == 0 and sts[3] & R.ST_BOOST_END
    assert boost == 0
    assert 4 in sts and sts[4] & R.ST_LOCKED and sts[4] & R.ST_BOOST_END
    assert st3 & R.ST_BUSY and not st3 & R.ST_BOOST_END, "boost_end not cleared when step 3 started"


@cocotb.test()
async def step2_ff_short_cable(dut):
    """The change review's smaller point: step 2 at ff on the 3 dB cable, where code 8 over-equalises by some 15 dB.
    Recorded: how step 2 ends, dlev, the integral, the share of e = 1 on the ones and the vote's shares over step 2.
    Passes if step 2 ends done or with a step-2 cause (3 or 4)."""
    from model.logic_ref import vote
    b = Bench(dut, lanes.make_lane("short", "ff", seed=SEED))
    await b.start()
    rec = []

    def grab(bench):
        u = bench.dut.dut
        if int(u.busy.value) and int(u.step.value) == 2:
            rec.append((int(u.dword.value), int(u.eword.value)))
    b.on_word = grab
    task = b.start_words()
    sts = await host_train(b, (1, 2))
    dlev = await b.read(R.DLEV)
    integ = signed16(await b.read(R.CDR_INT))
    b.stop = True
    await task
    ones = sum(bin(d).count("1") for d, _ in rec)
    e_on_ones = sum(bin(d & e).count("1") for d, e in rec)
    votes, last = [], (0, 0)
    for d, e in rec:
        votes.append(vote(d, e, last[0] >> 31, last[1] >> 31))
        last = (d, e)
    n = max(1, len(votes))
    st = sts.get(2, 0)
    summary(dut, "step2_ff_short_cable", f"lane {lanes.source()} {lanes.SHORT_CABLE} at ff, boost 8; step 2: "
            f"{st_text(st)} after {len(rec)} words; dlev {dlev}; integral {integ}; e = 1 on "
            f"{100.0 * e_on_ones / max(1, ones):.2f} % of the ones; vote up {100.0 * sum(v > 0 for v in votes) / n:.1f} %, "
            f"down {100.0 * sum(v < 0 for v in votes) / n:.1f} %, zero {100.0 * sum(v == 0 for v in votes) / n:.1f} % "
            f"of the words; {len(b.mismatches)} mismatches")
    check_ref(b)
    assert st & R.ST_DONE or field_cause(st) in (R.CAUSE_STEP2_TIMEOUT, R.CAUSE_FEW_SAMPLES)


@cocotb.test()
async def offset_beyond_trim(dut):
    """Contract item 5 and the issue's case: error slicer E1 with an offset of 0.4 V, beyond the trim's +-0.285 V.
    No code changes its decision, so step 1 ends fail with cause 2 "input not quiet", cal is low (the lane left
    connected), and E1's trim ends at its sign with every magnitude bit kept (127); the other three trims are
    found as usual."""
    lane = lanes.make_lane("normal", "tt", seed=SEED)
    lane.model.offsets[3] = 0.4
    b = Bench(dut, lane)
    await b.start()
    task = b.start_words()
    st = await host_step(b, 1)
    trims = await read_trims(b)
    cal = int(dut.dut.cal.value)
    b.stop = True
    await task
    summary(dut, "offset_beyond_trim", f"lane {lanes.source()}; E1 offset 0.4 V; step 1: {st_text(st)}; cal {cal}; "
            f"trims {[hex(t) for t in trims]}; {len(b.mismatches)} mismatches")
    check_ref(b)
    assert st & R.ST_FAIL and field_step(st) == 1 and field_cause(st) == R.CAUSE_NOT_QUIET
    assert cal == 0
    assert trims[3] & 0x7F == 0x7F and all(t & 0x7F < 0x7F for t in trims[:3])
