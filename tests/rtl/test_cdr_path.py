"""cocotb: the CDR path alone (rtl/cdr_cosim.sv, contract of the lane's co-simulation) around the stand-in lane.

The loop must lock from a far start phase and track the transmitter at +200 ppm: after the lock preamble every data
word is PRBS7 (self-synchronised check), the code moves by at most one a word cycle, and the integral holds the
frequency offset (the edge moves earlier by 0.2 code a word: -205 LSB). dlev_adapt runs in the loop from a start
below the stand-in's main cursor, and its dlev drives the stand-in's error slicers, so the phase detector sees phase
only while dlev follows the main cursor (review T9).
"""
import os
import sys

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import RisingEdge

sys.path.insert(0, os.path.dirname(__file__))
from standin import StandIn  # noqa: E402


def prbs7_errors(bits):
    return sum(1 for n in range(7, len(bits)) if bits[n] != bits[n - 6] ^ bits[n - 7])


async def run_path(dut, init_code, init_int, ppm, words, seed=3, init_dlev=160):
    lane = StandIn(ppm=ppm, offsets_mv=(0, 0, 0, 0), noise_mv=1.0, seed=seed)
    dut.rst.value = 1
    dut.d.value = 0
    dut.e.value = 0
    dut.init_code.value = init_code
    dut.init_int.value = init_int & 0xFFFF
    dut.init_dlev.value = init_dlev
    cocotb.start_soon(Clock(dut.clk2g, 500, unit="ps").start())
    queue, codes, dbits, ints, dlevs, shares = [], [], [], [], [], []
    for _ in range(8):
        await RisingEdge(dut.clk2g)
    assert int(dut.pi_code.value) == init_code, "reset did not load init_code"
    assert int(dut.dlev.value) == init_dlev, "reset did not hold dlev at init_dlev"
    dut.rst.value = 0
    for _ in range(words * 4):
        await RisingEdge(dut.clk2g)
        if not queue:
            code, dlev = int(dut.pi_code.value), int(dut.dlev.value)
            codes.append(code)
            dlevs.append(dlev)
            ints.append(dut.dut.u_filter.cdr_int.value.to_signed())
            dw, ew = lane.word(code, boost=10, dlev=dlev, trims=[0, 0, 0, 0], cal=0)
            dbits += [(dw >> k) & 1 for k in range(32)]
            shares.append((bin(dw & ew).count("1"), bin(dw).count("1")))
            queue = [((dw >> (8 * b)) & 255, (ew >> (8 * b)) & 255) for b in range(4)]
        byte_d, byte_e = queue.pop(0)
        dut.d.value = byte_d
        dut.e.value = byte_e
    return codes, ints, dbits, dlevs, shares


@cocotb.test()
async def lock_and_track(dut):
    """Start half a period away (code 32), integral 0, +200 ppm: lock, then zero errors and the integral at 0.2."""
    words, preamble = 1500, 500
    codes, ints, bits, dlevs, shares = await run_path(dut, init_code=32, init_int=0, ppm=200.0, words=words)
    steps = [((b - a + 32) % 64) - 32 for a, b in zip(codes, codes[1:])]
    errors = prbs7_errors(bits[preamble * 32:])
    mean_int = sum(ints[preamble:]) / len(ints[preamble:])
    e_share = 100.0 * sum(a for a, _ in shares[preamble:]) / max(1, sum(b for _, b in shares[preamble:]))
    dut._log.info("CASE lock_and_track: %d PRBS7 errors over %d bits after a 500-word preamble; largest step %d code; "
                  "mean integral %.1f LSB; codes after the preamble %d..%d; dlev %d to %d (%d..%d after the "
                  "preamble); e share on the ones %.2f %%",
                  errors, len(bits) - preamble * 32, max(abs(s) for s in steps), mean_int,
                  min(codes[preamble:]), max(codes[preamble:]), dlevs[0], dlevs[-1], min(dlevs[preamble:]),
                  max(dlevs[preamble:]), e_share)
    assert max(abs(s) for s in steps) <= 1, "the code moved by more than one code in a word cycle"
    assert errors == 0, f"{errors} PRBS7 errors after the preamble"
    assert 10.0 <= e_share <= 90.0, f"e share {e_share:.2f} % on the ones: dlev does not follow the main cursor"
    # the transmitter is faster: the sampling edge must move earlier, 0.2 code a word = -205 LSB
    # (the one-code clamp of the phase step and the ties of the vote bias the mean past -205: I = -0.2 / (1 - p_up))
    assert -512 < mean_int < -150, f"integral {mean_int:.0f} LSB does not hold +200 ppm (-205 LSB or beyond)"


@cocotb.test()
async def word_to_code_latency(dut):
    """Design review R6: from the capture of a word's last byte to the new code at the interpolator's controls.
    Zeros (no vote), then one word whose vote is +8, then zeros: the code must step up by one at the first word-clock
    edge after the word is registered, 0.5 + 4 clk2g cycles (2.25 ns) after its last byte's capture; R6 allows two
    word cycles (4 ns)."""
    from cocotb.triggers import Edge
    from cocotb.utils import get_sim_time
    d_word, e_word = 0x79F248B0, 0x65AA9C82          # vote +8 (model/logic_ref.vote), zeros around it give 0
    dut.rst.value = 1
    dut.d.value = 0
    dut.e.value = 0
    dut.init_code.value = 20
    dut.init_int.value = 0
    dut.init_dlev.value = 0
    cocotb.start_soon(Clock(dut.clk2g, 500, unit="ps").start())
    seen = {}

    async def watch_word():
        while True:
            await Edge(dut.dut.dword)
            if "word" not in seen and int(dut.dut.dword.value) == d_word:
                seen["word"] = get_sim_time(unit="ps")

    async def watch_code():
        await Edge(dut.pi_code)
        seen["code"] = (get_sim_time(unit="ps"), int(dut.pi_code.value), int(dut.pi_th.value))

    for _ in range(8):
        await RisingEdge(dut.clk2g)
    dut.rst.value = 0
    cocotb.start_soon(watch_word())
    cocotb.start_soon(watch_code())
    queue, t_last = [], None
    for n in range(120):
        await RisingEdge(dut.clk2g)
        if t_last is None and n > 40 and int(dut.dut.u_capture.div.value) == 1:
            # launched at this edge (after which the divider reads 2): byte 0 of a word; byte 3 is launched three
            # cycles later and captured on the falling edge after that
            queue = [((d_word >> (8 * b)) & 255, (e_word >> (8 * b)) & 255) for b in range(4)]
            t_last = get_sim_time(unit="ps") + 3 * 500 + 250
        byte_d, byte_e = queue.pop(0) if queue else (0, 0)
        dut.d.value = byte_d
        dut.e.value = byte_e
    t_code, code, th = seen.get("code", (None, None, None))
    dut._log.info("CASE word_to_code_latency: code 20 -> %s (th %s); word registered %s ps after its last byte's "
                  "capture; new code at the controls %s ps after it (R6 allows 4000 ps)", code,
                  None if th is None else hex(th), None if "word" not in seen else seen["word"] - t_last,
                  None if t_code is None else t_code - t_last)
    assert "word" in seen, "the pattern did not register as one word (alignment)"
    assert code == 21 and th == 0x7FF, "the code did not step up by one for a vote of +8"   # q 1, k 5: 11 cells on Q
    assert t_code - t_last <= 4000
