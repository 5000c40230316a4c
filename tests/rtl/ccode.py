"""The C training code (sw/train.c, built by model/train.py's build_library) against the RTL: the C code runs in a
thread that cocotb bridges to the simulator; its read, write and wait callbacks reach the register port on hclk."""
import ctypes
import sys
from pathlib import Path

from cocotb.task import bridge, resume

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "model"))
import train as mtrain  # noqa: E402  model/train.py

_LIB = None


def library(folder):
    global _LIB
    if _LIB is None:
        _LIB = mtrain.build_library(folder)
    return _LIB


class CHost:
    """on_wait: an optional coroutine function (bench, words) awaited as the C code starts each wait (a second host's
    accesses, between the C code's own). lock_words: the bench's word count at the STATUS read that saw step 4 end
    locked after the last CMD 4."""

    def __init__(self, bench, lib, on_wait=None):
        self.bench, self.lib = bench, lib
        self.on_wait = on_wait
        self.error = None
        self.lock_words = None
        self.steps = []          # (bench word, value) at each CMD write

    async def _wait(self, words):
        if self.on_wait is not None:
            await self.on_wait(self.bench, words)
        await self.bench.wait_ns(words * 2.0)

    async def train(self, cfg=None):
        """dabrel_train through the RTL. Returns (rc, result)."""
        b = self
        rd_c, wr_c, wt_c = resume(self.bench.read), resume(self.bench.write), resume(self._wait)
        armed = [False]
        self.lock_words = None

        def rd(addr):
            try:
                value = rd_c(addr)
                if addr == mtrain.STATUS and value & mtrain.ST_LOCKED and armed[0]:
                    b.lock_words, armed[0] = b.bench.words, False
                return value
            except Exception as error:  # noqa: BLE001 - reported to the C code as a failed access
                b.error = error
                return -1

        def wr(addr, value):
            try:
                wr_c(addr, value)
                if addr == mtrain.CMD:
                    b.steps.append((b.bench.words, value))
                    armed[0] = value == 4
                return 0
            except Exception as error:  # noqa: BLE001
                b.error = error
                return -1

        def wt(words):
            try:
                wt_c(words)
                return 0
            except Exception as error:  # noqa: BLE001
                b.error = error
                return -1

        cfg = cfg or mtrain.Cfg()
        result = mtrain.Result()
        callbacks = (mtrain.READ_FN(rd), mtrain.WRITE_FN(wr), mtrain.WAIT_FN(wt))

        def blocking():
            return self.lib.dabrel_train(*callbacks, ctypes.byref(cfg), ctypes.byref(result))

        rc = await bridge(blocking)()
        if self.error is not None:
            raise RuntimeError(f"register access failed under the C code: {self.error}") from self.error
        return rc, result
