"""The model's datasheet plots: the bathtub (doc/plots/bathtub_ss.png) and the jitter-tolerance curve
(doc/plots/jtol_curve.png), with their figures printed as `name = number`.

    python3 tools/plot_model.py                                   # both plots at ss, tt and ff
    python3 tools/plot_model.py --bathtub ss --jtol tt --jobs 3 --folder /tmp/plot_model

One model build a corner, reused by every point of both plots: the block runs of model/blockruns.py (the transistor
leaves of blocks/ at that corner, a few CPU-minutes), the model from them (model/lane_model.py), and the C training
code's bring-up on it that bench model hands to the lane (model/bench.py bringup: +freq_offset_ppm, start phase 0,
seed 1, no slicer mismatch). Stated inputs, as bench model has them: input-referred noise SIGMA_N_V (1 mV rms) and
random jitter SIGMA_RJ_UI (0.01 UI rms) from model/bench.py. Nothing is cached between runs.

Bathtub. The estimated bit-error ratio of the data slicers against a fixed sampling phase across one UI, with the
statistics of model/bench.py ber_estimate: for each PRBS7 bit b_n and each data slicer s (D0, D1, each at its trained
trim), P = Q(b_n (v - theta_s) / sqrt(sigma_n^2 + (dv/dt sigma_rj)^2)), v the model's noise-free slicer input at the
effective sampling instant (the trained boost code, aperture and compression included), averaged over the 127 bits
and both slicers. ber_estimate takes the instants that the loop sets; here every bit is sampled at one phase, with the
transmitter at the bench clocks' frequency. The phase is the transmitter's UI from its bit start (LaneModel.phase_ui),
drawn from the centre of the opening at 1e-12. The phases that the trained loop holds are those of the 256 words
after training that bench model takes its sampling margin over (bench.sampling_phases, ck and ckb); bench model's
own estimate over those words (ber_estimate) is printed beside.

Jitter tolerance. For each sinusoidal-jitter frequency, the largest amplitude (UIpp) at which the estimated BER stays
at or below 1e-12, the estimate of the stretch row jtol (model/bench.py): the trained lane takes the jitter up for
half an SJ period, then ber_estimate runs over two SJ periods, here never fewer than 250 words (two periods at
4 MHz) so that a fast jitter still meets 8000 bits. Bench model trains anew for every trial amplitude; its bring-up is
deterministic (fixed seeds), so this script trains once a corner and copies the trained state for each trial. The
amplitude search is a bisection on multiples of 1/64 UIpp (bench model's grid) up to a cap of CAP_UIPP = 8 UIpp
(bench model stops at 2): 9 halvings after the cap and zero. A point at the cap means "at least 8 UIpp".

Outside the walls the estimate counts each sample against the transmitter bit whose main cursor is nearest, as
ber_estimate does, so about half a UI from the centre, where that choice flips to the neighbouring bit, it reads
above 0.5; only the walls and the floor between them carry meaning.

Cost (run of 2026-12-21 at --jobs 2, every corner and frequency of the defaults): the block runs 186 to 211 CPU-s a
corner, the bathtub 1.3 CPU-s a corner, a jitter point 3 to 17 CPU-s (11 trials, or 1 at the cap; the most at
1 MHz): 783 CPU-s and 9 minutes of wall time in all. The run's CPU is printed (cpu_s, and for each part).
"""
import argparse
import copy
import datetime
import math
import multiprocessing
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy.special import erfc

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
import bench  # noqa: E402  (model/bench.py)
import blockruns  # noqa: E402
import lane_model  # noqa: E402
import train  # noqa: E402
from spice import Setup, cpu_seconds, locked_corners  # noqa: E402

BER_TARGET = bench.BER_TARGET
CAP_UIPP = 8.0
GRID_UIPP = 1.0 / 64            # bench model's resolution: 2 UIpp over 7 halvings
MIN_WORDS = 250                 # ber_estimate's words at 4 MHz (two SJ periods)
SJ_MHZ = (0.2, 0.5, 1, 2, 4, 10, 20, 40, 100)
FLOOR = 1e-30                   # the bathtub's floor on the plot (the estimate goes far below it)
PHASES = 400                    # bathtub phases across one UI
HELD_WORDS = 256                # bench model's margin run after training
PATHS = ("blocks", "benches", "model", "sw", "rtl", "channel")   # what the figures rest on


def tree_state(paths=PATHS):
    """Short commit, and the folders among `paths` whose files differ from it."""
    git = lambda *a: subprocess.run(["git", *a], cwd=ROOT, text=True, capture_output=True).stdout  # noqa: E731
    head = git("rev-parse", "--short", "HEAD").strip() or "no commit"
    status = git("status", "--porcelain", "--untracked-files=no", "--", *paths)
    changed = sorted({line[3:].split("/")[0] + "/" for line in status.splitlines()})
    return head + (f" with local changes in {', '.join(changed)}" if changed else "")


# ---- one model build a corner -------------------------------------------------------------------------------------

def build(task):
    """Block runs at a corner (a worker): returns (corner, blocks, CPU-s)."""
    corner, folder, channel = task
    start = cpu_seconds()
    setup = Setup.from_environment(corner, folder=Path(folder) / corner)
    blocks = blockruns.run_all(setup, channel)
    return corner, blocks, cpu_seconds() - start


_WORKER = {}


def _init(blocks_by_corner, folder):
    _WORKER.update(blocks=blocks_by_corner, folder=Path(folder), trained={}, lib=None)


def trained(corner):
    """(params, lib, trained Bringup) of a corner, trained once in this worker."""
    w = _WORKER
    if w["lib"] is None:
        sw = w["folder"] / f"sw_{multiprocessing.current_process().pid}"
        sw.mkdir(parents=True, exist_ok=True)
        w["lib"] = train.build_library(sw)
    if corner not in w["trained"]:
        params = lane_model.from_blocks(w["blocks"][corner])
        ppm = float(locked_corners()[corner][3]["freq_offset_ppm"])
        run = bench.bringup(params, w["lib"], ppm, start_ui=0.0, seed=1)
        if run.rc != 0:
            raise bench.ModelFailed(f"{corner}: the bring-up at +{ppm:g} ppm from phase 0 did not lock "
                                    f"({train.ERRORS.get(run.rc)}, step {run.result.step}, cause {run.result.cause})")
        w["trained"][corner] = (params, ppm, run)
    params, ppm, run = w["trained"][corner]
    return params, ppm, run, w["lib"]


def fresh_copy(run, lib):
    """A Bringup on a copy of a trained lane and logic: the state bench model's fresh bring-up reaches."""
    return train.Bringup(copy.deepcopy(run.lane), copy.deepcopy(run.logic), lib)


# ---- bathtub ------------------------------------------------------------------------------------------------------

def ber_at_phase(lane, boost, trims, phases):
    """ber_estimate's statistics with every PRBS7 bit sampled at each phase (UI from the transmitter's bit start)."""
    p = lane.p
    lane.last_boost = boost
    theta = [p["slicer_offset_v"] + lane.offsets[s] + lane_model.trim_volts(p["trim_curve"], int(trims[s]))
             for s in range(2)]
    # bit starts late enough that every bit sees the whole symbol response before it
    n = 127 * (1 + int(math.ceil((p["pulse_t0_s"] + len(p["pulse"][boost]) * p["dt_s"]) / (127 * lane.ui_tx))))
    n = n + np.arange(127)
    out = np.empty(len(phases))
    for i, phase in enumerate(phases):
        t = lane.t_tx0 + (n + phase) * lane.ui_tx
        v = lane.signal(t, boost)
        dv = (lane.signal(t + 0.5e-12, boost) - lane.signal(t - 0.5e-12, boost)) / 1e-12
        sigma = np.sqrt(lane.sigma_n ** 2 + (dv * lane.sigma_rj) ** 2)
        bits = lane.bits_at(t)
        out[i] = np.mean([0.5 * erfc((v - th) * bits / sigma / math.sqrt(2)) for th in theta])
    return out


def opening(phases, ber, target=BER_TARGET):
    """The span of phases about the lowest BER where BER <= target, edges interpolated in log10(BER); phases is
    one UI (periodic). Returns (left, right) in the same units, right > left, or None."""
    n = len(phases)
    best = int(np.argmin(ber))
    if ber[best] > target:
        return None
    lg, lt = np.log10(np.maximum(ber, 1e-300)), math.log10(target)
    step = phases[1] - phases[0]

    def edge(direction):
        k = best
        for _ in range(n):
            j = k + direction
            if ber[j % n] > target:
                f = (lt - lg[k % n]) / (lg[j % n] - lg[k % n])
                return phases[best] + (k - best + direction * f) * step
            k = j
        return None
    left, right = edge(-1), edge(+1)
    return None if left is None or right is None else (left, right)


def bathtub(corner):
    """The bathtub at a corner (a worker): phases, BER, the opening at 1e-12, the phases the loop holds."""
    start = cpu_seconds()
    params, ppm, run, lib = trained(corner)
    lg = run.logic
    boost, trims, dlev, code = lg.boost, list(lg.trims), lg.dlev, lg.pi_code
    # the phases the trained loop holds (bench model's margin run) and bench model's estimate over them
    held_run = fresh_copy(run, lib)
    held, _ = bench.sampling_phases(held_run, HELD_WORDS)
    loop_run = fresh_copy(run, lib)
    ber_loop = bench.ber_estimate(loop_run, HELD_WORDS)
    lane = lane_model.LaneModel(params, ppm=0.0, start_ui=0.0, sigma_n_v=bench.SIGMA_N_V,
                                sigma_rj_ui=bench.SIGMA_RJ_UI)
    grid = np.arange(PHASES) / PHASES
    ber = ber_at_phase(lane, boost, trims, grid)
    span = opening(grid, ber)
    if span is None:
        raise bench.ModelFailed(f"{corner}: the bathtub does not reach {BER_TARGET:g}")
    centre = (span[0] + span[1]) / 2
    rel = lambda x: ((np.asarray(x) - centre + 0.5) % 1.0) - 0.5  # noqa: E731
    held_rel = rel(held.ravel())
    half = (span[1] - span[0]) / 2
    margin = float(np.min(half - np.abs(held_rel)))
    mean_rel = float(np.mean(held_rel))
    ber_held = ber_at_phase(lane, boost, trims, [centre + mean_rel, centre + held_rel.min(), centre + held_rel.max()])
    order = np.argsort(rel(grid))
    return {"corner": corner, "x": rel(grid)[order], "ber": ber[order], "open_ui": 2 * half, "centre": centre,
            "held": held_rel, "held_mean": mean_rel, "margin": margin, "ber_held": ber_held, "ber_loop": ber_loop,
            "boost": boost, "trims": trims, "dlev": dlev, "code": code, "ppm": ppm, "ui_s": params["ui_s"],
            "best_ber": float(ber.min()), "cpu_s": cpu_seconds() - start}


# ---- jitter tolerance ---------------------------------------------------------------------------------------------

def sj_words(f):
    """(warm-up, measured) words of one trial at SJ frequency f: half a period, then two periods (at least 250)."""
    period_words = 1 / (f * train.WORD_NS * 1e-9)
    return int(period_words / 2), max(MIN_WORDS, int(2 * period_words))


def jtol_point(task):
    """Largest SJ amplitude with the estimated BER <= 1e-12 at one corner and frequency (a worker)."""
    corner, f = task
    start = cpu_seconds()
    params, ppm, run, lib = trained(corner)
    warm, words = sj_words(f)
    trials = []

    def ber_at(a):
        r = fresh_copy(run, lib)
        r.lane.sj_hz, r.lane.sj_uipp = f, a
        r.step(warm)
        ber = bench.ber_estimate(r, words)
        trials.append((a, ber))
        return ber

    if ber_at(CAP_UIPP) <= BER_TARGET:
        tol, capped = CAP_UIPP, True
    else:
        if ber_at(0.0) > BER_TARGET:
            raise bench.ModelFailed(f"{corner}, {f / 1e6:g} MHz: BER above 1e-12 with no sinusoidal jitter")
        lo, hi = 0.0, CAP_UIPP
        while hi - lo > GRID_UIPP * 1.5:
            mid = (lo + hi) / 2
            lo, hi = (mid, hi) if ber_at(mid) <= BER_TARGET else (lo, mid)
        tol, capped = lo, False
    return {"corner": corner, "f": f, "ppm": ppm, "jtol": tol, "capped": capped, "trials": trials, "warm": warm,
            "words": words, "cpu_s": cpu_seconds() - start}


# ---- plots --------------------------------------------------------------------------------------------------------

def save(fig, path, note):
    """The run's note as a footer and in the PNG's metadata."""
    import matplotlib.pyplot as plt
    fig.text(0.01, 0.01, note, fontsize=6, color="dimgrey")
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    fig.savefig(path, metadata={"Description": note, "Software": "tools/plot_model.py"})
    plt.close(fig)


def plot_bathtub(path, tubs, note):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(8, 4.8), dpi=100)
    colours = {"ss": "C3", "tt": "C0", "ff": "C2"}
    main = tubs.get("ss") or next(iter(tubs.values()))
    for corner, b in sorted(tubs.items(), key=lambda kv: kv[0] != main["corner"]):
        bold = corner == main["corner"]
        ax.semilogy(b["x"], np.maximum(b["ber"], FLOOR), color=colours.get(corner, "C1"), lw=1.8 if bold else 0.9,
                    alpha=1 if bold else 0.7,
                    label=f"{corner}: boost {b['boost']}, open {b['open_ui']:.3f} UI at 1e-12, "
                          f"held mean {b['held_mean']:+.3f} UI, margin {b['margin']:.3f} UI")
        lo, hi = b["held"].min(), b["held"].max()
        ax.axvspan(lo, hi if hi > lo else lo + 0.002, color=colours.get(corner, "C1"), alpha=0.25 if bold else 0.12)
        ax.axvline(b["held_mean"], color=colours.get(corner, "C1"), lw=0.8, ls="-.")
    half = main["open_ui"] / 2
    ax.axhline(BER_TARGET, color="k", ls="--", lw=0.8)
    ax.annotate("", xy=(-half, BER_TARGET), xytext=(half, BER_TARGET),
                arrowprops=dict(arrowstyle="<->", color="k", lw=1.0))
    ps = 1e12 * main["open_ui"] * main["ui_s"]
    ax.text(0, BER_TARGET * 30, f"{main['corner']}: {main['open_ui']:.3f} UI ({ps:.1f} ps) open at 1e-12", ha="center",
            fontsize=8)
    ax.set_xlim(-0.5, 0.5)
    ax.set_ylim(FLOOR, 2)
    ax.set_xlabel("sampling phase from the centre of the opening at 1e-12 (UI); band: phases the trained loop holds")
    ax.set_ylabel("estimated BER, data slicers")
    ax.set_title(f"Bathtub of the model at {', '.join(tubs)}: PRBS7 through the project's channel, trained boost and "
                 "trims\n"
                 f"stated noise sigma_n = {1e3 * bench.SIGMA_N_V:.1f} mV rms, random jitter sigma_rj = "
                 f"{bench.SIGMA_RJ_UI:.3f} UI rms ({1e12 * bench.SIGMA_RJ_UI * main['ui_s']:.3f} ps)\n"
                 f"statistics of model/bench.py ber_estimate at fixed phases; below {FLOOR:g} drawn at {FLOOR:g}",
                 fontsize=8.5)
    ax.grid(alpha=0.3, which="both")
    ax.legend(fontsize=7, loc="lower center")
    save(fig, path, note)


def plot_jtol(path, points, note):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(8, 4.8), dpi=100)
    colours = {"ss": "C3", "tt": "C0", "ff": "C2"}
    for corner in sorted({p["corner"] for p in points}, key=lambda c: ("tt", "ss", "ff").index(c)):
        pts = sorted((p for p in points if p["corner"] == corner), key=lambda p: p["f"])
        f = np.array([p["f"] for p in pts]) / 1e6
        a = np.array([p["jtol"] for p in pts])
        capped = np.array([p["capped"] for p in pts])
        at4 = [p["jtol"] for p in pts if abs(p["f"] - 4e6) < 1]
        ax.loglog(f, a, "o-", color=colours.get(corner, "C1"), lw=1.2, ms=4,
                  label=f"{corner}" + (f": {at4[0]:.2f} UIpp at 4 MHz" if at4 else ""))
        if capped.any():
            ax.plot(f[capped], a[capped], "^", color=colours.get(corner, "C1"), ms=9, mfc="none")
    fs = [p["f"] / 1e6 for p in points]
    f = np.logspace(np.log10(min(fs)), np.log10(max(fs)), 100)
    slew = 1.0 / (32 * train.WORD_NS * 1e-9 * math.pi * f * 1e6)
    ax.loglog(f, slew, ":", color="grey", lw=1.0, label="loop slew bound: one code a word, 1 / (32 x 2 ns x pi f)")
    ax.plot([4], [0.3], "*", color="k", ms=13, zorder=5, label="stretch row jtol: 0.3 UIpp at 4 MHz")
    ax.axhline(CAP_UIPP, color="grey", lw=0.6, ls="--")
    ax.text(min(fs) * 1.1, CAP_UIPP * 1.08, f"search cap {CAP_UIPP:g} UIpp (triangle: at the cap)", fontsize=7)
    ax.set_xlabel("sinusoidal jitter frequency (MHz)")
    ax.set_ylabel("tolerated SJ at estimated BER 1e-12 (UIpp)")
    ax.set_ylim(0.1, CAP_UIPP * 1.6)
    ppm = points[0]["ppm"]
    ax.set_title(f"Jitter tolerance of the model: loop running, transmitter at {ppm:+g} ppm, PRBS7, project channel\n"
                 f"stated noise sigma_n = {1e3 * bench.SIGMA_N_V:.1f} mV rms, random jitter sigma_rj = "
                 f"{bench.SIGMA_RJ_UI:.3f} UI rms\nBER by model/bench.py ber_estimate over two SJ periods (at least "
                 f"{MIN_WORDS} words) after half a period, as the stretch row jtol", fontsize=8)
    ax.grid(alpha=0.3, which="both")
    ax.legend(fontsize=7, loc="upper right")
    save(fig, path, note)


def log10(x):
    """log10 of a BER, floored at -300 (Q underflows the double there: read -300 as "below 1e-300")."""
    return max(-300.0, math.log10(x)) if x > 0 else -300.0


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--bathtub", default="ss,tt,ff", help="corners of the bathtub ('' for none); ss is drawn bold")
    ap.add_argument("--jtol", default="tt,ss,ff", help="corners of the jitter-tolerance curve ('' for none)")
    ap.add_argument("--sj-mhz", default=",".join(f"{f:g}" for f in SJ_MHZ))
    ap.add_argument("--jobs", type=int, default=3, help="worker processes (one ngspice each)")
    ap.add_argument("--folder", default=str(ROOT / "build" / "plot_model"))
    ap.add_argument("--channel", default=str(blockruns.CHANNEL))
    ap.add_argument("--bathtub-png", default=str(ROOT / "doc" / "plots" / "bathtub_ss.png"))
    ap.add_argument("--jtol-png", default=str(ROOT / "doc" / "plots" / "jtol_curve.png"))
    args = ap.parse_args()
    tub_corners = [c for c in args.bathtub.split(",") if c]
    jtol_corners = [c for c in args.jtol.split(",") if c]
    freqs = [float(x) * 1e6 for x in args.sj_mhz.split(",") if x]
    corners = list(dict.fromkeys(tub_corners + jtol_corners))
    if not corners:
        raise SystemExit("no corner to run: give --bathtub or --jtol")
    folder = Path(args.folder)
    folder.mkdir(parents=True, exist_ok=True)
    state = tree_state()
    started = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    print(f"run = tools/plot_model.py, tree {state}, started {started}, folder {folder}", flush=True)
    print(f"model_sigma_n_mv = {1e3 * bench.SIGMA_N_V:.3f}")
    print(f"model_sigma_rj_ui = {bench.SIGMA_RJ_UI:.4f}")

    with multiprocessing.Pool(min(args.jobs, len(corners))) as pool:
        built = pool.map(build, [(c, folder, args.channel) for c in corners], chunksize=1)
    blocks = {c: b for c, b, _ in built}
    for c, _, cpu in built:
        print(f"{c}_block_runs_cpu_s = {cpu:.1f}", flush=True)

    tasks = [("jtol", (c, f)) for f in sorted(freqs) for c in jtol_corners] + [("tub", c) for c in tub_corners]
    with multiprocessing.Pool(args.jobs, initializer=_init, initargs=(blocks, folder)) as pool:
        results = pool.map(_dispatch, tasks, chunksize=1)
        pool.close()
        pool.join()
    tubs = {r["corner"]: r for kind, r in results if kind == "tub"}
    points = [r for kind, r in results if kind == "jtol"]

    for c, b in tubs.items():
        print(f"bathtub_{c}_boost = {b['boost']}")
        print(f"bathtub_{c}_trims = {' '.join(map(str, b['trims']))}")
        print(f"bathtub_{c}_dlev = {b['dlev']}")
        print(f"bathtub_{c}_pi_code = {b['code']}")
        print(f"bathtub_{c}_open_ui_1e12 = {b['open_ui']:.4f}")
        print(f"bathtub_{c}_open_ps_1e12 = {1e12 * b['open_ui'] * b['ui_s']:.2f}")
        print(f"bathtub_{c}_best_log10_ber = {log10(b['best_ber']):.1f}")
        print(f"bathtub_{c}_held_mean_ui = {b['held_mean']:+.4f}")
        print(f"bathtub_{c}_held_pp_ui = {float(np.ptp(b['held'])):.4f}")
        print(f"bathtub_{c}_margin_1e12_ui = {b['margin']:.4f}")
        print(f"bathtub_{c}_log10_ber_held_mean = {log10(b['ber_held'][0]):.1f}")
        print(f"bathtub_{c}_log10_ber_held_worst = {log10(max(b['ber_held'][1:])):.1f}")
        print(f"bathtub_{c}_log10_ber_loop_estimate = {log10(b['ber_loop']):.1f}")
        print(f"bathtub_{c}_cpu_s = {b['cpu_s']:.1f}")
    for p in sorted(points, key=lambda p: (p["corner"], p["f"])):
        name = f"jtol_{p['corner']}_{p['f'] / 1e6:g}mhz".replace(".", "p")
        print(f"{name}_uipp = {p['jtol']:.3f}{' (cap)' if p['capped'] else ''}")
        print(f"{name}_trials = {len(p['trials'])}")
        print(f"{name}_words_per_trial = {p['warm']} + {p['words']}")
        print(f"{name}_cpu_s = {p['cpu_s']:.1f}")

    note = f"tools/plot_model.py, run of {started}, tree {state}; block runs at each corner in {folder}"
    if tubs:
        plot_bathtub(args.bathtub_png, tubs, note)
        print(f"wrote {args.bathtub_png}")
    if points:
        plot_jtol(args.jtol_png, points, note)
        print(f"wrote {args.jtol_png}")
    print(f"cpu_s = {cpu_seconds():.1f}")


def _dispatch(task):
    kind, arg = task
    return kind, (jtol_point(arg) if kind == "jtol" else bathtub(arg))


if __name__ == "__main__":
    main()
