"""The cocotb bench's harness: rx_logic (through tests/rtl/tb_rx_logic.sv) closed around a lane model, a host on
its own clock driving the register port, and the Python reference of the logic (model/logic_ref.py) checked word by
word against the RTL.

Timing: the word clock's rising edge n + 1 consumes the word registered at edge n. 0.6 ns after each rising edge
(between clk2g edges) the harness reads the RTL's state and the newly registered word, steps the reference by one
word (with any register access the RTL served at that edge), compares, and hands the lane model's next 32 samples,
taken at the controls now on the pins, to the wrapper. The lane model is any object with
    word(pi_code, boost, dlev, trims, cal) -> (dword, eword)
(the project's model through tests/rtl/lanes.py, or the stand-in of tests/rtl/standin.py).
"""
import os
import sys

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ReadOnly, RisingEdge, Timer
from cocotb.utils import get_sim_time

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
sys.path.insert(0, ROOT)
from model import regmap as R  # noqa: E402
from model.logic_ref import LogicRef  # noqa: E402

TRACE_FIELDS = ("word", "pi_code", "boost", "dlev", "busy", "step", "cdr_int", "cal", "trim_d0", "trim_d1",
                "trim_e0", "trim_e1", "locked")
FIELDS = ("boost", "dlev", "trims", "cal", "pi_code", "cdr_int", "status", "err_cnt", "run_cnt")


def pi_bits(code):
    """sel_i, sel_q, th[15:0] of a code (Dabrel block interfaces, "Interpolator code")."""
    q, k = code >> 4, code & 15
    sel_i, sel_q = [(0, 0), (1, 0), (1, 1), (0, 1)][q]
    n_q = k if q in (0, 2) else 16 - k
    return sel_i, sel_q, (1 << n_q) - 1


_CLOCKS = []


class Bench:
    """One DUT, one lane, one reference. Start with `await bench.start()`; drive words with `bench.run_words(n)` or
    let them run in the background while a host sequence runs (`bench.start_words()`)."""

    def __init__(self, dut, lane, hclk_ps=10000, clk2g_ps=500, compare=True, log_every=0):
        self.dut, self.lane = dut, lane
        self.hclk_ps, self.clk2g_ps = hclk_ps, clk2g_ps
        self.compare = compare
        self.ref = LogicRef()
        self.words = 0
        self.mismatches = []
        self.trace = []                       # every word: TRACE_FIELDS

        self.log_every = log_every
        self.prev_w = (0, 0)
        self.prev_ack = 0
        self.accesses = 0
        self.host_busy = False
        self.stop = False
        self.on_word = None                   # optional callback(bench) after every word
        self.access_ps = []                   # each access: toggle to the hclk edge the next one may start at

    async def start(self):
        d = self.dut
        d.rst_n.value = 0
        d.hrst_n.value = 0
        d.tb_dword.value = 0
        d.tb_eword.value = 0
        d.reg_req.value = 0
        d.reg_we.value = 0
        d.reg_addr.value = 0
        d.reg_wdata.value = 0
        while _CLOCKS:                        # a second bench in one case: stop the first one's clocks
            try:
                _CLOCKS.pop().stop()
            except Exception:  # noqa: BLE001 - a clock of an earlier case, already stopped with it
                pass
        for sig, period in ((d.clk2g, self.clk2g_ps), (d.hclk, self.hclk_ps)):
            clock = Clock(sig, period, unit="ps")
            clock.start()
            _CLOCKS.append(clock)
        await Timer(3 * self.hclk_ps, unit="ps")
        d.rst_n.value = 1
        d.hrst_n.value = 1
        self.req = 0

    # ------------------------------------------------------------------ words
    def _state(self):
        u = self.dut.dut
        return {
            "boost": int(u.boost.value), "dlev": int(u.dlev.value),
            "trims": [int(u.trim_d0.value), int(u.trim_d1.value), int(u.trim_e0.value), int(u.trim_e1.value)],
            "cal": int(u.cal.value), "pi_code": int(u.pi_code.value), "cdr_int": u.cdr_int.value.to_signed(),
            "err_cnt": int(u.err_cnt.value), "run_cnt": int(u.run_cnt.value),
        }

    def _ref_state(self):
        r = self.ref
        return {"boost": r.boost, "dlev": r.dlev, "trims": r.trims, "cal": r.cal, "pi_code": r.pi_code,
                "cdr_int": r.cdr_int, "status": r.status, "err_cnt": r.err_cnt, "run_cnt": r.run_cnt}

    def rtl_status(self):
        u = self.dut.dut
        return (int(u.busy.value) | int(u.done.value) << 1 | int(u.fail.value) << 2 | int(u.cause.value) << 3 |
                int(u.step.value) << 7 | int(u.locked.value) << 10 | int(u.boost_end.value) << 11 |
                int(u.lost.value) << 12)

    async def word_cycle(self):
        d, u = self.dut, self.dut.dut
        await RisingEdge(d.clkw)
        await Timer(600, unit="ps")
        self.words += 1
        ack = int(u.u_regs.ack_w.value)
        access = None
        if ack != self.prev_ack:
            access = (int(d.reg_we.value), int(d.reg_addr.value), int(d.reg_wdata.value))
            self.accesses += 1
        self.prev_ack = ack
        if self.compare:
            write = None
            if access is not None:
                we, addr, data = access
                if we:
                    write = (addr, data)
                else:
                    ref_v = self.ref.reg_read(addr)
                    rtl_v = int(u.u_regs.rdata_w.value)
                    if ref_v != rtl_v:
                        self._mismatch(f"read of {R.NAMES.get(addr, hex(addr))}: RTL {rtl_v:#x}, reference {ref_v:#x}")
            self.ref.word(*self.prev_w, write=write)
            rtl = self._state()
            ref = self._ref_state()
            rtl["status"] = self.rtl_status()
            for f in FIELDS:
                if rtl[f] != ref[f]:
                    self._mismatch(f"{f}: RTL {rtl[f]}, reference {ref[f]}")
            sel_i, sel_q, th = pi_bits(rtl["pi_code"])
            if (int(d.pi_sel_i.value), int(d.pi_sel_q.value), int(d.pi_th.value)) != (sel_i, sel_q, th):
                self._mismatch(f"interpolator controls do not decode pi_code {rtl['pi_code']}")
        else:
            rtl = self._state()
        self.prev_w = (int(u.dword.value), int(u.eword.value))
        trims = rtl["trims"]
        dw, ew = self.lane.word(rtl["pi_code"], rtl["boost"], rtl["dlev"], trims, rtl["cal"])
        d.tb_dword.value = dw
        d.tb_eword.value = ew
        self.trace.append((self.words, rtl["pi_code"], rtl["boost"], rtl["dlev"], int(u.busy.value),
                           int(u.step.value), rtl["cdr_int"], rtl["cal"], *rtl["trims"], int(u.locked.value)))
        if self.on_word:
            self.on_word(self)

    def _mismatch(self, text):
        if len(self.mismatches) < 20:
            self.mismatches.append(f"word {self.words}: {text}")
            self.dut._log.error("mismatch at word %d: %s", self.words, text)

    async def run_words(self, n):
        for _ in range(n):
            await self.word_cycle()

    def start_words(self):
        async def loop():
            while not self.stop:
                await self.word_cycle()
        return cocotb.start_soon(loop())

    async def lane_reset(self, hclk_cycles=3):
        """rst_n low for a few hclk cycles between word edges, then released; the reference is reset with it (the
        word clock stops while rst_n is low, and the first word after it is the reset word register's zero)."""
        d = self.dut
        await RisingEdge(d.clkw)
        await Timer(1000, unit="ps")
        d.rst_n.value = 0
        await Timer(hclk_cycles * self.hclk_ps, unit="ps")
        self.ref.reset()
        self.prev_w = (0, 0)
        self.prev_ack = int(self.dut.dut.u_regs.ack_w.value)
        d.rst_n.value = 1

    # ------------------------------------------------------------------ register port (host on hclk)
    async def access(self, we, addr, data=0):
        d = self.dut
        await RisingEdge(d.hclk)
        d.reg_we.value = we
        d.reg_addr.value = addr
        d.reg_wdata.value = data & 0xFFFF
        self.req ^= 1
        d.reg_req.value = self.req
        t0 = get_sim_time(unit="ps")
        while True:
            await RisingEdge(d.hclk)
            await ReadOnly()
            if int(d.reg_ack.value) == self.req:
                value = int(d.reg_rdata.value)
                break
        # from the toggle to the hclk edge at which the host may toggle again (the next edge after it saw the ack)
        self.access_ps.append(get_sim_time(unit="ps") - t0 + self.hclk_ps)
        return value

    async def read(self, addr):
        return await self.access(0, addr)

    async def write(self, addr, value):
        await self.access(1, addr, value)

    async def wait_ns(self, ns):
        await Timer(int(ns * 1000), unit="ps")

    def time_us(self):
        return self.words * R.WORD_NS * 1e-3
