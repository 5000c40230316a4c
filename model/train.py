"""The C training code (sw/train.c) through ctypes, against the model: lane model + the logic's Python reference.

    lib = build_library()                       # gcc into a fresh temporary folder (benches keep no cache)
    run = Bringup(lane, logic, lib)             # lane: LaneModel; logic: LogicRef (model/logic_ref.py)
    rc = run.train(cfg)                         # the whole bring-up; run.lock_us, run.trace, run.result
    run.on_word = f                             # f(run) after every word cycle (a reset, a drift)
    run.on_wait = g                             # g(run, words) as the C code starts a wait (a second host's access)

Model time: every word cycle is one LaneModel.word + one LogicRef.word. The C code's wait(words) runs that many
word cycles; each register read or write takes ceil(T_ACCESS_NS / 2 ns) word cycles (the handshake's worst case at
the lowest hclk, model/regmap.py; second review, case 4) and is served at the last of their word edges.
"""
import ctypes
import math
import subprocess
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
WORD_NS = 2.0
CMD, STATUS, ST_LOCKED = 0x02, 0x03, 0x400          # doc/registers.md

ERRORS = {0: "ok", -1: "bus", -2: "id", -3: "range", -4: "read-only", -5: "no register", -6: "access error",
          -7: "step failed", -8: "step hung (aborted)", -9: "argument", -10: "reset during a step"}
CAUSES = {0: "none", 1: "step 1 time-out", 2: "input not quiet", 3: "step 2 time-out", 4: "too few error samples",
          5: "not used", 6: "step 3 time-out", 7: "step 4 time-out", 8: "aborted"}

READ_FN = ctypes.CFUNCTYPE(ctypes.c_int32, ctypes.c_uint32)
WRITE_FN = ctypes.CFUNCTYPE(ctypes.c_int32, ctypes.c_uint32, ctypes.c_uint32)
WAIT_FN = ctypes.CFUNCTYPE(ctypes.c_int32, ctypes.c_uint32)


class Cfg(ctypes.Structure):
    _fields_ = [("to_step", ctypes.c_uint16 * 4), ("cal_cfg", ctypes.c_uint16), ("boost_cfg", ctypes.c_uint16),
                ("step2_cfg", ctypes.c_uint16), ("cdr_cfg", ctypes.c_uint16), ("poll_words", ctypes.c_uint16)]


class Result(ctypes.Structure):
    _fields_ = [("step", ctypes.c_int32), ("cause", ctypes.c_int32), ("status", ctypes.c_int32),
                ("acc_err", ctypes.c_int32), ("reads", ctypes.c_int32), ("writes", ctypes.c_int32),
                ("waited_words", ctypes.c_int64), ("polls", ctypes.c_int32 * 4), ("budget_words", ctypes.c_int64),
                ("aborts", ctypes.c_int32), ("boost_end", ctypes.c_int32), ("lost", ctypes.c_int32),
                ("boost", ctypes.c_int32)]


def build_library(folder=None):
    """Compile sw/train.c with gcc into a shared library in `folder` (a fresh temporary folder by default)."""
    folder = Path(folder or tempfile.mkdtemp(prefix="dabrel_sw_"))
    out = folder / "libdabrel_train.so"
    subprocess.run(["gcc", "-O2", "-Wall", "-std=c11", "-fPIC", "-shared", "-o", str(out),
                    str(ROOT / "sw" / "train.c")], check=True, cwd=ROOT / "sw")
    lib = ctypes.CDLL(str(out))
    lib.dabrel_train.argtypes = [READ_FN, WRITE_FN, WAIT_FN, ctypes.POINTER(Cfg), ctypes.POINTER(Result)]
    lib.dabrel_train.restype = ctypes.c_int32
    lib.dabrel_write_checked.argtypes = [READ_FN, WRITE_FN, ctypes.c_uint32, ctypes.c_uint32, ctypes.POINTER(Result)]
    lib.dabrel_write_checked.restype = ctypes.c_int32
    lib.dabrel_error_text.restype = ctypes.c_char_p
    lib.dabrel_cause_text.restype = ctypes.c_char_p
    return lib


def access_words():
    """Word cycles one register access takes: ceil(T_ACCESS_NS / 2 ns)."""
    from regmap import T_ACCESS_NS  # model/regmap.py (the logic's register map)
    return int(math.ceil(T_ACCESS_NS / WORD_NS))


class Bringup:
    """Couples the lane model and the logic reference word by word, and hands the C code its callbacks."""

    def __init__(self, lane, logic, lib, record=False, max_words=200000):
        self.lane, self.logic, self.lib = lane, logic, lib
        self.words = 0
        self.acc = access_words()
        self.max_words = max_words
        self.trace = [] if record else None
        self.lock_words = None
        self.error = None
        self.steps = []          # (word, step) at each CMD write: where each training step starts
        self.on_word = None
        self.on_wait = None
        self._armed = False      # a CMD 4 written: the next STATUS read with locked is the lock

    def step(self, n=1, write=None):
        """n word cycles; `write` = (addr, value) is served at the last word edge (model/logic_ref.py's timing)."""
        lg = self.logic
        for k in range(n):
            d, e = self.lane.word(lg.boost, lg.dlev, lg.trims, lg.cal, lg.pi_code)
            if write is not None and k == n - 1:
                lg.word(d, e, write=write)
            else:
                lg.word(d, e)
            self.words += 1
            if self.on_word is not None:
                self.on_word(self)
            if self.trace is not None:
                self.trace.append((self.words, lg.boost, lg.dlev, lg.pi_code, lg.cdr_int, *lg.trims, lg.cal))
        if self.words > self.max_words:
            raise RuntimeError(f"model bring-up ran past {self.max_words} word cycles")

    def read(self, addr):
        """The access's handshake runs acc word cycles; the read is served at the last edge (values from before it)."""
        try:
            self.step(self.acc - 1)
            value = int(self.logic.reg_read(addr)) & 0xFFFF
            self.step(1)
            if addr == STATUS and value & ST_LOCKED and self._armed:
                self.lock_words = self.words          # the read that sees step 4 end locked: lock time
                self._armed = False
            return value
        except Exception as error:  # noqa: BLE001 - a failed access is reported to the C code as -1
            self.error = error
            return -1

    def write(self, addr, value):
        try:
            self.step(self.acc, write=(addr, value))
            if addr == CMD:
                self.steps.append((self.words, int(value)))
                self._armed = int(value) == 4
            return 0
        except Exception as error:  # noqa: BLE001
            self.error = error
            return -1

    def wait(self, words):
        try:
            if self.on_wait is not None:
                self.on_wait(self, int(words))
            self.step(int(words))
            return 0
        except Exception as error:  # noqa: BLE001
            self.error = error
            return -1

    def callbacks(self):
        self._cb = (READ_FN(self.read), WRITE_FN(self.write), WAIT_FN(self.wait))
        return self._cb

    def train(self, cfg=None):
        """The C bring-up from here (reset release when it is the first). Returns the C code's return value;
        self.result holds its result, self.lock_us the model time from this call to the end of the STATUS read that
        saw step 4 end locked (the accesses that follow it are not counted)."""
        cfg = cfg or Cfg()
        self.result = Result()
        self.start_words, self.lock_words, self._armed = self.words, None, False
        rd, wr, wt = self.callbacks()
        rc = self.lib.dabrel_train(rd, wr, wt, ctypes.byref(cfg), ctypes.byref(self.result))
        if self.error is not None:
            raise RuntimeError(f"model access failed: {self.error}") from self.error
        self.rc = rc
        self.lock_us = ((self.lock_words - self.start_words) * WORD_NS * 1e-3
                        if rc == 0 and self.lock_words is not None else None)
        if rc == 0 and self.lock_us is None:
            raise RuntimeError("the C code returned locked, but no STATUS read saw the locked bit")
        return rc
