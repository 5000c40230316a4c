"""Bench `reach`: the C bring-ups on the shortest and the longest cable of the set, at one corner.

Run by signoff (`python3 benches/reach.py`, one corner a run) or by hand: `python3 benches/reach.py --corner ss`.

What it runs, at the corner of $SIGNOFF_HEADER (the plan's section 10, "Channel range"; design review T3 and C4):
  1. The model stage's block runs once (model/blockruns.py, run_all) on the shortest cable, channel/cable03.sp.
  2. For the longest cable, channel/cable18.sp, only what the model takes from the channel (run_channel): the
     symbol response at the slicer inputs for each of the 16 boost codes and the isolated input's residual, from
     one .ac run. The interpolator's delays, the thresholds, the trims and the slicers' dynamics do not see the
     channel (it is AC-coupled; the slicers' common mode is checked unchanged) and are kept. So are the front end's
     own figures from the transient through the short cable: its compression (v = V_c tanh(v_lin / V_c) at the
     slicer inputs, fitted where the swing is largest), its pad-to-slicer delay and the .ac pulse check. Rerun
     through the long cable that transient cost 323 CPU-s at ss (41 ns at 1 ps, most of it the cable's delay;
     model/params.py, 2026-12-21).
  3. On each cable the C bring-ups (sw/train.c through model/train.py) on the model, as bench `model` runs them:
     16 start phases x both signs of freq_offset_ppm, each run with its own seeded slicer offsets. A run that fails
     counts against the lock count, never as a time.
  4. On each cable the state trained at +freq_offset_ppm from phase 0 without mismatch, and the model's eye and
     sampling margin there after 256 more words with the loop running (as bench `model` prints them).
Printed per cable (cable03, cable18): the lock count and the longest and median lock time, the slowest run's word
cycles before and in each step (design review C4), the boost codes chosen by the runs that locked (a failed run's is
on its line), the runs that end with STATUS boost_end set (and the C result's flag, where its result reports it),
the failures by cause, the pulse's main cursor and h1 at codes 0, 8 and 15, and the trained state's boost, eye and
margin. Overall: reach_lock_runs, the smaller lock count of the two cables (of 32 each), and reach_lock_us, the
longest lock time over both. A figure that cannot be computed (no run locked; no trained state) is not printed. A
failed simulation exits non-zero. Fixed seeds throughout; cpu_s at the end.
"""
import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
from spice import ROOT, Setup, SimFailed, cpu_seconds  # noqa: E402
import blockruns  # noqa: E402
import lane_model  # noqa: E402
import train  # noqa: E402
from bench import PHASES, ModelFailed, bringup, margins, offsets, pulse_cursors, sampling_phases  # noqa: E402
from regmap import ST_BOOST_END, ST_LOST  # noqa: E402

CABLES = {"cable03": ROOT / "channel" / "cable03.sp", "cable18": ROOT / "channel" / "cable18.sp"}
EYE_WORDS = 256


def fail(message):
    """Leave with a non-zero exit: the bench's figures are void."""
    print(f"reach bench stopped: {message}", file=sys.stderr)
    raise SystemExit(1)


def step_words(run):
    """Word cycles of a locked bring-up: before CMD 1, from each CMD n to the next, and from CMD 4 to the lock read
    (the STATUS read that saw locked)."""
    starts = [w for w, _ in run.steps]
    ends = starts[1:] + [run.lock_words]
    return [starts[0] - run.start_words] + [b - a for a, b in zip(starts, ends)]


def cable_runs(tag, blocks, ppm, lib):
    """The bring-ups and the trained state's eye on one cable; prints its figures and returns (lock times, runs)."""
    params = lane_model.from_blocks(blocks)
    ui = params["ui_s"]
    for code, main_v, h1_v in pulse_cursors(blocks, ui):
        print(f"reach_{tag}_pulse_b{code}_main_mv = {1e3 * main_v:.2f}")
        print(f"reach_{tag}_pulse_b{code}_h1_mv = {1e3 * h1_v:.2f}")
    print(f"reach_{tag}_compress_v = {blocks['compress_v']:.4f}")

    times, boosts, causes, flags, c_flags, lost = [], [], {}, 0, [], 0
    slowest = None
    for sign in (+1, -1):
        for k in range(PHASES):
            seed = k + (0 if sign > 0 else PHASES)
            run = bringup(params, lib, sign * ppm, start_ui=2.0 * k / PHASES, seed=1 + seed, offsets_v=offsets(seed))
            flags += bool(run.logic.status & ST_BOOST_END)
            lost += bool(run.logic.status & ST_LOST)
            if hasattr(run.result, "boost_end"):
                c_flags.append(int(run.result.boost_end))
            if run.rc != 0:
                cause = int(run.result.cause)
                causes[cause] = causes.get(cause, 0) + 1
                print(f"reach_{tag}_bringup_fail = {sign * ppm:+.0f} ppm phase {k}: {train.ERRORS.get(run.rc)} step "
                      f"{run.result.step} cause {cause} ({train.CAUSES.get(cause)}) boost {run.logic.boost}")
                continue
            times.append(run.lock_us)
            boosts.append(run.logic.boost)
            if slowest is None or run.lock_us > slowest[0]:
                slowest = (run.lock_us, sign * ppm, k, step_words(run))
    print(f"reach_{tag}_lock_runs = {len(times)}")
    print(f"reach_{tag}_lock_failures = {32 - len(times)}")
    for cause in sorted(causes):
        print(f"reach_{tag}_cause{cause}_runs = {causes[cause]}")
    if times:
        print(f"reach_{tag}_lock_us = {max(times):.4f}")
        print(f"reach_{tag}_lock_us_median = {float(np.median(times)):.4f}")
        print(f"reach_{tag}_slowest_ppm = {slowest[1]:+.0f}")
        print(f"reach_{tag}_slowest_phase = {slowest[2]}")
        for name, words in zip(("before", "step1", "step2", "step3", "step4"), slowest[3]):
            print(f"reach_{tag}_slowest_{name}_words = {words}")
    if boosts:
        print(f"reach_{tag}_boost_min = {min(boosts)}")
        print(f"reach_{tag}_boost_max = {max(boosts)}")
    print(f"reach_{tag}_boost_end_runs = {flags}")
    print(f"reach_{tag}_lost_runs = {lost}")
    if c_flags:
        print(f"reach_{tag}_c_boost_end_runs = {sum(c_flags)}")

    trained = bringup(params, lib, ppm, start_ui=0.0, seed=1)
    if trained.rc != 0:
        print(f"reach {tag}: the bring-up at +{ppm:.0f} ppm from phase 0 without mismatch did not lock "
              f"({train.ERRORS.get(trained.rc)}, step {trained.result.step}, cause {trained.result.cause}): "
              f"no trained state, so no eye or margin", file=sys.stderr)
        return times
    boost = trained.logic.boost
    print(f"reach_{tag}_boost = {boost}")
    print(f"reach_{tag}_boost_end = {int(bool(trained.logic.status & ST_BOOST_END))}")
    ph_eye, lo1, hi0 = lane_model.eye(params, boost)
    phases, _ = sampling_phases(trained, EYE_WORDS)
    m, (lo_edge, hi_edge) = margins(phases.ravel(), ph_eye, lo1, hi0)
    print(f"reach_{tag}_eye_mv = {1e3 * float(np.max(lo1 - hi0)):.2f}")
    print(f"reach_{tag}_eye_ui = {hi_edge - lo_edge:.4f}")
    print(f"reach_{tag}_margin_ui = {float(np.min(m)):.4f}")
    return times


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--folder", help="run folder when run by hand (default build/reach/CORNER)")
    args = ap.parse_args()
    setup = Setup.from_environment(args.corner, folder=args.folder or ROOT / "build" / "reach" / args.corner)
    ppm = float(setup.params["freq_offset_ppm"])
    counts, worst = [], []
    try:
        lib = train.build_library(setup.folder)
        blocks = None
        for tag, path in CABLES.items():
            if blocks is None:
                blocks = blockruns.run_all(setup, path, log=print)
                cable_blocks = blocks
            else:
                cable_blocks = blockruns.run_channel(setup, blocks, path, log=print, front_end=False)
            print(f"reach_{tag}_blocks_cpu_s = {cable_blocks['cpu_s']:.1f}")
            times = cable_runs(tag, cable_blocks, ppm, lib)
            counts.append(len(times))
            worst += times
    except SimFailed as error:
        fail(str(error))
    except (ModelFailed, RuntimeError) as error:      # the model's own failure, or a model access that failed
        fail(f"{type(error).__name__}: {error}")
    print(f"reach_lock_runs = {min(counts)}")
    if all(counts):
        print(f"reach_lock_us = {max(worst):.4f}")
    else:
        print("reach: a cable with no locked run has no lock time, so reach_lock_us is not printed", file=sys.stderr)
    print(f"cpu_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    main()
