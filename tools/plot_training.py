"""Plot a training trace of the RTL under the C code (the cocotb bench's CSV) as a PNG.

    DABREL_TRACE_DIR=DIR python3 benches/rtl.py ...     # writes DIR/training_rtl_<corner>.csv (case bringup_<corner>)
    python3 tools/plot_training.py DIR/training_rtl_tt.csv doc/plots/training_rtl_tt.png
"""
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def main(src, out):
    lines = open(src).read().splitlines()
    title = lines[0].lstrip("# ")
    names = lines[1].split(",")
    data = np.array([[int(v) for v in ln.split(",")] for ln in lines[2:]])
    col = {n: data[:, k] for k, n in enumerate(names)}
    t_us = col["word"] * 2e-3
    fig, ax = plt.subplots(4, 1, figsize=(8, 7), sharex=True)
    ax[0].plot(t_us, col["pi_code"], lw=0.8)
    ax[0].set_ylabel("pi_code")
    ax[1].plot(t_us, col["cdr_int"] / 1024.0, lw=0.8)
    ax[1].set_ylabel("integral\n(codes/word)")
    ax[2].plot(t_us, col["dlev"], lw=0.8, label="dlev")
    ax[2].plot(t_us, col["boost"], lw=0.8, label="boost")
    ax[2].legend(loc="right", fontsize=8)
    ax[2].set_ylabel("code")
    ax[3].plot(t_us, col["step"] * col["busy"], lw=0.8, label="step running")
    ax[3].plot(t_us, col["locked"] * 4.5, lw=0.8, label="locked")
    ax[3].plot(t_us, col["cal"] * 0.5, lw=0.8, label="cal")
    ax[3].legend(loc="right", fontsize=8)
    ax[3].set_ylabel("sequencer")
    ax[3].set_xlabel("time from reset release (us)")
    fig.suptitle(title, fontsize=8)
    fig.tight_layout()
    fig.savefig(out, dpi=90)
    print(f"wrote {out}")


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
