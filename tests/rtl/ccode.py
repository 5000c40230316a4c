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
    def __init__(self, bench, lib):
        self.bench, self.lib = bench, lib
        self.error = None

    async def _wait(self, words):
        await self.bench.wait_ns(words * 2.0)

    async def train(self, cfg=None):
        """dabrel_train through the RTL. Returns (rc, result)."""
        b = self
        rd_c, wr_c, wt_c = resume(self.bench.read), resume(self.bench.write), resume(self._wait)

        def rd(addr):
            try:
                return rd_c(addr)
            except Exception as error:  # noqa: BLE001 - reported to the C code as a failed access
                b.error = error
                return -1

        def wr(addr, value):
            try:
                wr_c(addr, value)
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
