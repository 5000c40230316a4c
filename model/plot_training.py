"""doc/plots/training_tt.png: the codes over time in one bring-up under the C training code, on the model at tt.

    python3 model/plot_training.py [--params model/params/tt.json] [--out doc/plots/training_tt.png]

The model is built from model/params/tt.json (the block runs at tt, written by model/params.py); the transmitter runs
at +freq_offset_ppm (200) from start phase 0, with the model's stated noise and jitter and the slicer offsets of
the first lock run (model/bench.py: seeded, 45 mV sigma). The logic is model/logic_ref.py; sw/train.c runs through ctypes. Shown: boost and dlev codes, the
interpolator code (unwrapped), the four trim codes (signed), the training steps' starts and the lock.
"""
import argparse
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import bench  # noqa: E402
import lane_model  # noqa: E402
import train  # noqa: E402


def signed(code):
    return -(code & 0x7F) if code & 0x80 else code & 0x7F


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--params", default=str(HERE / "params" / "tt.json"))
    ap.add_argument("--out", default=str(HERE.parent / "doc" / "plots" / "training_tt.png"))
    ap.add_argument("--ppm", type=float, default=200.0)
    args = ap.parse_args()
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    params = lane_model.load_params(args.params)
    lib = train.build_library()
    run = bench.bringup(params, lib, args.ppm, start_ui=0.0, seed=1, record=True, offsets_v=bench.offsets(0))
    if run.rc != 0:
        raise SystemExit(f"bring-up failed: {train.ERRORS.get(run.rc)}, step {run.result.step}, "
                         f"cause {run.result.cause}")
    tr = np.array(run.trace)
    t_us = tr[:, 0] * train.WORD_NS * 1e-3
    fig, axes = plt.subplots(3, 1, figsize=(7, 6.5), dpi=100, sharex=True)
    code = np.unwrap(tr[:, 3] * 2 * np.pi / 64) * 64 / (2 * np.pi)
    axes[0].plot(t_us, code, lw=0.8, label="interpolator code (unwrapped)")
    axes[0].set_ylabel("PI code")
    axes[1].plot(t_us, tr[:, 1], lw=1.2, label="boost")
    axes[1].plot(t_us, tr[:, 2], lw=1.2, label="dlev")
    axes[1].set_ylabel("code")
    for k, name in enumerate(("D0", "D1", "E0", "E1")):
        axes[2].plot(t_us, [signed(int(c)) for c in tr[:, 5 + k]], lw=1.0, label=f"trim {name}")
    axes[2].set_ylabel("trim (signed)")
    axes[2].set_xlabel("time from reset release (us, model time; register accesses included)")
    for ax in axes:
        for word, step in run.steps:
            ax.axvline(word * train.WORD_NS * 1e-3, color="0.6", lw=0.6, ls="--")
        ax.axvline(run.lock_us, color="C3", lw=1.0)
        ax.grid(alpha=0.3)
        ax.legend(fontsize=7, loc="best")
    for word, step in run.steps:
        axes[0].text(word * train.WORD_NS * 1e-3, axes[0].get_ylim()[1], f" step {step}", fontsize=7, va="top")
    axes[0].set_title(f"Dabrel bring-up under sw/train.c, model at {params['corner']}, +{args.ppm:.0f} ppm: "
                      f"locked at {run.lock_us:.2f} us", fontsize=9)
    fig.tight_layout()
    fig.savefig(args.out)
    print(f"lock_us = {run.lock_us:.4f}")
    print(f"boost = {run.logic.boost}\ndlev = {run.logic.dlev}\npi_code = {run.logic.pi_code}")


if __name__ == "__main__":
    main()
