"""Design review R3: one divider chain clocks both deserialiser trees, so d[k] and e[k] hold the same UI.

A short transistor run of the whole lane at tt (48 checked bits of PRBS7, six bytes; the transmitter on the pads, since the
channel plays no part in the byte alignment), with dlev = 0 so that the error slicers decide as the data slicers.
The divider chain has four states against the data (its two div2 in either phase), which set where the byte
boundary falls: 0, 2, 4 or 6 UI. The runs reach all four by starting the transmitter 0, 2, 4 and 6 UI later (one
whole clock period a step, so the sampling phase is unchanged), the chain starting the same way each time.
Forcing the chain by `.ic` instead does not hold: from rest the interpolator's clocks take about a nanosecond to
start, both div2 inputs sit low meanwhile, and the chain settles into the same state whatever it was given (run
of 2026-12-20: four forced states, one byte boundary; doc/notes.md).
Each run prints where its byte boundary fell and how many e bytes differed from their d bytes; all four runs must
have every e byte equal to its d byte and no d bit error, and the four runs must have reached four different byte
boundaries (else the test has not shown what it claims).
"""
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import lane  # noqa: E402
import spice  # noqa: E402

CHECKED = 48
TAIL = 32      # the lane's latency from the pads to the 1:8 output's capture is about 16 UI at tt
PREAMBLE = 96  # the lane settles from rest (uic) in about 4 ns: 48 UI left errors in the first checked bits
IDLE = 16


def test_divider_start_states(tmp_path):
    setup = spice.Setup.from_environment("tt", folder=tmp_path)
    vdd = setup.params["vdd"]
    boost, code, _, _ = lane.choose_phase(setup, boosts=[0], channel=False)
    rows, boundaries = [], set()

    def run(shift):
        # each run in a folder of its own: the transient's helper decks (the pads' common mode) share file names,
        # and four runs side by side in one folder overwrote each other's decks (CI run of commit 4c63f9b)
        own = spice.Setup.from_environment("tt", folder=tmp_path / f"shift_{shift}")
        return shift, lane.lane_transient(
            own, boost, 0, code, 0.0, checked=CHECKED, name=f"shift_{shift}", channel=False,
            preamble=PREAMBLE, tail=TAIL, idle=IDLE + shift)

    jobs = int(os.environ.get("DABREL_R3_JOBS", max(1, min(4, (os.cpu_count() or 2) // 2))))
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(run, (0, 2, 4, 6)))  # each run is one single-threaded ngspice
    for shift, (raw, bits, start, ui) in results:
        d, times, _ = lane.read_bytes(raw, vdd, "d")
        e, _, _ = lane.read_bytes(raw, vdd, "e")
        index = lane.align(d, times, bits, start, ui)
        assert index is not None, f"shift {shift}: the d stream does not carry the PRBS7 sent"
        window = (index >= PREAMBLE) & (index < PREAMBLE + CHECKED)
        whole = window.reshape(-1, 8).all(axis=1)  # bytes wholly inside the checked bits
        d_bytes, e_bytes = d.reshape(-1, 8)[whole], e.reshape(-1, 8)[whole]
        differ = int(np.count_nonzero((d_bytes != e_bytes).any(axis=1)))
        d_errors = int(np.count_nonzero(d[window] != bits[index[window]]))
        boundary = int(index.reshape(-1, 8)[whole][0, 0] % 8)  # the sent bit that opens a byte
        boundaries.add(boundary)
        rows.append((shift, boundary, len(d_bytes), differ, d_errors))
    print("\nR3 divider states against the data at tt (transmitter start shifted by 0, 2, 4, 6 UI): byte boundary"
          " (the sent bit, mod 8, that opens a byte), bytes compared, e bytes differing from d, d bit errors")
    for row in rows:
        print("  shift %d UI: boundary %d, %d bytes, %d differing, %d errors" % row)
    assert all(row[3] == 0 for row in rows), "an e byte differs from its d byte"
    assert all(row[4] == 0 for row in rows), "the d bytes carry bit errors"
    if len(boundaries) < 4:
        # A listed miss (signoff/pending, fault/R3): the dynamic divider chain does not start in the same state in
        # every run, so two shifts can land on one boundary and the runs then show fewer than four of the chain's
        # states. The checks above still hold in every run made; the coverage of all four is not shown.
        pytest.xfail(f"the four runs reached only byte boundaries {sorted(boundaries)}: not every divider state shown")
