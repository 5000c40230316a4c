"""The offset bench runs the logic's offset search (contract 5): the same trims and the same "input not quiet".

benches/offset.py drives each transistor slicer with a generator (`search`) that yields a trim word for every
decision; the logic's cycle-accurate reference (model/logic_ref.py, the RTL's twin) runs step 1 on words of slicer
decisions. Both are fed the same synthetic slicers (a threshold that moves with the signed trim code, monotonic or
not, inside or beyond the trim range) and must end on the same four trims and the same verdict. No simulator runs.
"""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import offset  # noqa: E402
from model import regmap as R  # noqa: E402
from model.logic_ref import LogicRef  # noqa: E402


def signed(word):
    return -(word & 127) if word >> 7 else word & 127


def slicer(t0_mv, lsb_mv=1.3, glitch=None):
    """A slicer at zero input: q = 1 when its threshold (t0 + lsb x signed code, sgn 0 raising it) is below 0.
    glitch: (code, mV) adds a step at one code (a non-monotonic DAC)."""
    def decide(word):
        t = t0_mv + lsb_mv * signed(word)
        if glitch and signed(word) >= glitch[0]:
            t += glitch[1]
        return int(0 > t)
    return decide


def bench_search(decide):
    gen = offset.search()
    word = next(gen)[0]
    try:
        while True:
            word = gen.send(decide(word))[0]
    except StopIteration as done:
        return done.value


def logic_search(decides):
    ref = LogicRef()
    ref.reg_write(R.CMD, 1)                         # step 1: offset calibration
    for _ in range(20000):
        t = ref.trims
        dec = [decides[k](t[k]) for k in range(4)]
        d = sum((dec[0] << 2 * i) | (dec[1] << 2 * i + 1) for i in range(16))
        e = sum((dec[2] << 2 * i) | (dec[3] << 2 * i + 1) for i in range(16))
        ref.word(d, e)
        if not ref.busy:
            break
    status = ref.reg_read(R.STATUS)
    cause = (status >> R.ST_CAUSE_SHIFT) & R.ST_CAUSE_MASK
    return ref.trims, cause


CASES = [
    [slicer(-20.0), slicer(33.3), slicer(0.4), slicer(-0.4)],                     # both signs, near zero
    [slicer(-120.0), slicer(150.0), slicer(-2.0, 2.9), slicer(5.0, 0.7)],         # near and beyond the range
    [slicer(-30.0, 1.0, (24, -3.0)), slicer(12.0, 1.0, (-8, 4.0)), slicer(0.0), slicer(-64.0, 1.0)],
    [slicer(400.0), slicer(-400.0), slicer(1.0), slicer(-1.0)],                   # two cannot be trimmed
]


@pytest.mark.parametrize("case", range(len(CASES)))
def test_bench_search_is_the_logics(case):
    decides = CASES[case]
    results = [bench_search(f) for f in decides]
    trims, cause = logic_search(decides)
    assert [w for w, _ in results] == trims
    not_quiet = any(not quiet for _, quiet in results)
    assert cause == (R.CAUSE_NOT_QUIET if not_quiet else R.CAUSE_NONE)


def test_threshold_brackets():
    """The bench's threshold finder brackets a step function's edge to its stated width."""
    for edge in (-7.3e-3, -0.2e-3, 0.0, 0.6e-3, 4.1e-3):
        gen = offset.threshold(0, 0.0, 1e-3, 10)
        x = next(gen)[1]
        try:
            while True:
                x = gen.send(int(x > edge))[1]
        except StopIteration as done:
            lo, hi = done.value
        assert lo is not None and hi is not None and lo <= edge <= hi and hi - lo <= 0.5e-3


def test_early_step_is_the_counted_rule():
    """A step that ends at its first counted 0 (--early 1) decides as the step that takes all its counted decisions
    (1 only if all are 1), for every sequence of decisions, and never takes more of them."""
    import itertools
    for settle, count in itertools.product((0, 1, 2), (1, 2, 3)):
        for seq in itertools.product((0, 1), repeat=settle + count):
            full = offset.step_decision(list(seq), settle, count, False)
            seen = []
            for d in seq:
                seen.append(d)
                early = offset.step_decision(seen, settle, count, True)
                if early is not None:
                    break
            assert early == full and len(seen) <= len(seq)
            if 0 in seq[settle:]:
                assert len(seen) == settle + seq[settle:].index(0) + 1
