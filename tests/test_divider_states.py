"""Design review R3: one divider chain clocks both deserialiser trees, so d[k] and e[k] hold the same UI.

A short transistor run of the whole lane at tt (48 checked bits of PRBS7, six bytes; the transmitter on the pads,
since the channel plays no part in the byte alignment), with dlev = 0 so that the error slicers decide as the data
slicers. The divider chain (two div2: ck -> ck4 -> clk2g) has four states against the data, its two div2 in either
phase, which set where the byte boundary falls (four boundaries two UI apart). Four runs, the transmitter starting
at the same time in each, start the chain in each of its states by a bench-only forcing of the div2 state nodes:
voltage-controlled switches (`sw`, 100 ohm closed, 1e12 ohm open) from s, sb and m of each div2 to a rail hold the
state from t = 0 (force_lines says which levels), and all six open together at the release. The product circuit is
untouched: the switches, their model and their control source are lines of this deck alone, on the div2 instances'
own nodes (passed through lane_transient's `ic` lines).
Why switches, and why a release: forcing by `.ic` from rest did not hold. From rest the interpolator's clocks take
time to start (the first full-swing ck edges at 4.16 ns in these runs at tt), the div2 clocks sit at a rail
meanwhile with one side of both C2MOS halves open, and the chain settled into the same state whatever it was given
(run of 2026-12-20: four forced states, one byte boundary; doc/notes.md). Shifting the transmitter's start by 0, 2,
4 and 6 UI instead reached only three boundaries (the chain's own start from rest is not the same in every run).
So the switches hold the state until the clocks run and let go mid-way through a low half of ck, about 1.3 ns after
the clocks start; the chain then toggles on from the state given. Holding m and s alone was not enough (the state's
sb was left to the clocked slave, which made ck4 equal to ck4b while held, and two states gave one boundary; run of
2026-12-20): sb is held too. The release is placed from the interpolator's delay at the chosen code (its block run),
and each run checks that the forcing did what it claims: clk2g made no edge in the nanosecond before the release
(the chain was held), ck crossed vdd/2 at least 15 times in that nanosecond (16 when running: the clocks ran), and
no ck edge came within 15 ps of the release.
Each run prints its state, its byte boundary, the bytes compared, how many e bytes differed from their d bytes, the d
bit errors and its cpu_s; every e byte must equal its d byte with no d bit error in all four runs, and the four runs
must reach four different byte boundaries (else the test has not shown what it claims).
"""
import multiprocessing
import os
import resource
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))
import lane  # noqa: E402
import spice  # noqa: E402
from model import blockruns  # noqa: E402

CHECKED = 48
TAIL = 32      # the lane's latency from the pads to the 1:8 output's capture is about 16 UI at tt
PREAMBLE = 96  # the lane settles from rest (uic) in about 4 ns: 48 UI left errors in the first checked bits
IDLE = 16
RELEASE_NEAR = 5.5e-9  # ck runs at full swing from 4.16 ns at tt (these runs): the release comes 1.3 ns later
STATES = ((0, 0), (0, 1), (1, 0), (1, 1))  # forced s of the first div2 (on ck) and of the second (on ck4)
CLEAR = 15e-12  # the release must be at least this far from any ck edge (a quarter period is 31 ps)


def force_lines(state, release):
    """Bench-only deck lines: switches that hold the chain in `state` (s of the first div2, s of the second) until
    `release`, then open. Each div2 is held in a state it really takes: sb = not s (so ck4 and ck4b, and clk2g and
    clk2gb, stay complementary), and m as the master leaves it in the half period at hand: the release falls in a low
    half of ck, where the first div2's master is open (m = not s); the second div2's clock ck4 = q = sb is held at
    not S1, so its master is open (m = not s) when S1 = 1 and its slave is open (m = s) when S1 = 0."""
    rail = lambda bit: "vdd" if bit else "0"  # noqa: E731
    s1, s2 = state
    lines = [".model r3_hold sw vt=0.5 vh=0.1 ron=100 roff=1e12",  # closed above 0.6 V, open below 0.4 V of r3_ctl
             f"Vr3_ctl r3_ctl 0 pwl(0 1 {release:.6e} 1 {release + 10e-12:.6e} 0)"]
    for div, s, m in (("xdv4", s1, 1 - s1), ("xdv2", s2, 1 - s2 if s1 else s2)):
        lines += [f"Sr3_s_{div} xlane.{div}.s {rail(s)} r3_ctl 0 r3_hold",
                  f"Sr3_sb_{div} xlane.{div}.sb {rail(1 - s)} r3_ctl 0 r3_hold",
                  f"Sr3_m_{div} xlane.{div}.m {rail(m)} r3_ctl 0 r3_hold"]
    return "\n".join(lines)


def run_state(folder, boost, code, state, release):
    """One lane run with the chain forced into `state` until `release`; what it decided and its CPU seconds."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    name = "state_%d%d" % state
    # each run in a folder of its own: the transient's helper decks (the pads' common mode) share file names,
    # and four runs side by side in one folder overwrote each other's decks (CI run of commit 4c63f9b)
    own = spice.Setup.from_environment("tt", folder=Path(folder) / name)
    result = lane.lane_transient(own, boost, 0, code, 0.0, checked=CHECKED, name=name, channel=False,
                                 preamble=PREAMBLE, tail=TAIL, idle=IDLE, ic=force_lines(state, release))
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    return state, result, cpu


# The phase comes from the no-channel pulse at boost 0. Before the CTLE's code 0 was made flat that pulse was a
# doublet (opening 0.8 mV at tt), its best phase fell on the data's transitions and every state read 10 to 12 d
# errors in 40 bits (CI run of commit 429bbdb, a listed miss then); with code 0 flat the test chose code 52 and
# passed (CI run of commit 3740516).
def test_divider_start_states(tmp_path):
    cpu0 = spice.cpu_seconds()
    setup = spice.Setup.from_environment("tt", folder=tmp_path)
    vdd = setup.params["vdd"]
    boost, code, _, _ = lane.choose_phase(setup, boosts=[0], channel=False)
    period = 2.0 / setup.params["data_rate"]
    ck_rise = blockruns.CLOCK_START + blockruns.pi_delays(setup, [code])[code]  # + whole periods
    release = ck_rise + round((RELEASE_NEAR - ck_rise) / period) * period - period / 4  # mid-way through ck low

    jobs = int(os.environ.get("DABREL_R3_JOBS", max(1, min(4, (os.cpu_count() or 2) // 2))))
    # each run is one single-threaded ngspice in a process of its own, which counts its CPU
    with ProcessPoolExecutor(jobs, mp_context=multiprocessing.get_context("fork")) as pool:
        results = list(pool.map(run_state, *zip(*[(tmp_path, boost, code, s, release) for s in STATES])))
    rows, boundaries, faults = [], set(), []
    for state, (raw, bits, start, ui), cpu in results:
        t, ck = raw["time"], raw["v(xlane.ck)"]
        ck_edges = np.concatenate([spice.crossings(t, ck, vdd / 2), spice.crossings(t, ck, vdd / 2, rising=False)])
        c2g = [spice.crossings(t, raw["v(clk2g)"], vdd / 2, rising=r) for r in (True, False)]
        held = int(sum(np.count_nonzero((c > release - 1e-9) & (c < release)) for c in c2g))
        running = np.count_nonzero((ck_edges > release - 1e-9) & (ck_edges < release))
        clear = float(np.min(np.abs(ck_edges - release)))
        if held or running < 15 or clear < CLEAR:
            faults.append(f"state {state}: clk2g edges in the ns before the release {held}, ck edges in that ns "
                          f"{running} (16 expected), nearest ck edge {clear * 1e12:.1f} ps")
        d, times, _ = lane.read_bytes(raw, vdd, "d")
        e, _, _ = lane.read_bytes(raw, vdd, "e")
        index = lane.align(d, times, bits, start, ui)
        assert index is not None, f"state {state}: the d stream does not carry the PRBS7 sent"
        window = (index >= PREAMBLE) & (index < PREAMBLE + CHECKED)
        whole = window.reshape(-1, 8).all(axis=1)  # bytes wholly inside the checked bits
        d_bytes, e_bytes = d.reshape(-1, 8)[whole], e.reshape(-1, 8)[whole]
        differ = int(np.count_nonzero((d_bytes != e_bytes).any(axis=1)))
        d_errors = int(np.count_nonzero(d[window] != bits[index[window]]))
        boundary = int(index.reshape(-1, 8)[whole][0, 0] % 8)  # the sent bit that opens a byte
        boundaries.add(boundary)
        rows.append((*state, boundary, len(d_bytes), differ, d_errors, 1e12 * clear, cpu))
    print(f"\nR3 divider states against the data at tt (code {code}, chain forced until {release * 1e9:.4f} ns): "
          "forced s of the two div2, byte boundary (the sent bit, mod 8, that opens a byte), bytes compared, "
          "e bytes differing from d, d bit errors, release to the nearest ck edge, CPU")
    for row in rows:
        print("  state %d%d: boundary %d, %d bytes, %d differing, %d errors, release %.1f ps from ck, cpu_s = %.1f"
              % row)
    print(f"cpu_s = {spice.cpu_seconds() - cpu0:.1f} (the test in all: phase choice, interpolator delay, four runs)")
    assert not faults, "the forcing did not do what it claims: " + "; ".join(faults)
    assert all(row[4] == 0 for row in rows), "an e byte differs from its d byte"
    assert all(row[5] == 0 for row in rows), "the d bytes carry bit errors"
    assert len(boundaries) == 4, f"the four forced states reached only byte boundaries {sorted(boundaries)}"
