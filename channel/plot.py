#!/usr/bin/env python3
"""Plot the channel's differential insertion loss, 0 to 20 GHz, into doc/plots/channel_loss.png.

    python3 channel/plot.py            (from the project root)
    python3 channel/plot.py --set [--out PNG]   the cable set instead (doc/plots/cable_set_loss.png)

The solid curve is ngspice's .ac of channel/channel.sp between 50 ohm ports (what the benches simulate); the dashed
one is the physical RLGC model that channel/fit.py fitted it to. The 8 GHz point is the row channel_loss.
"""
import os
import subprocess
import sys
import tempfile
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import fit  # noqa: E402  (the physical model)

ROOT = HERE.parent
OUT = ROOT / "doc" / "plots" / "channel_loss.png"
OUT_SET = ROOT / "doc" / "plots" / "cable_set_loss.png"
SET = ["cable03", "cable07", "cable11", "cable15", "cable18", "cable_refl"]

DECK = """* channel loss for the plot
.include {channel}
Vsp sp 0 dc 0 ac 1
Vsn sn 0 dc 0 ac 1 180
Rsp sp txp 50
Rsn sn txn 50
Xchannel txp txn rxp rxn {name}
Rlp rxp 0 50
Rln rxn 0 50
.control
set num_threads=1
ac lin 400 50e6 20e9
let loss = -db(v(rxp) - v(rxn))
wrdata {out} loss
ac lin 1 8e9 8e9
let loss = -db(v(rxp) - v(rxn))
wrdata {out8} loss
echo channel_end_of_run
.endc
.end
"""


def simulate(name="channel"):
    """ngspice's loss of the netlist: (f, loss_db) and the loss at 8 GHz."""
    with tempfile.TemporaryDirectory() as tmp:
        tmp = Path(tmp)
        (tmp / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n")
        (tmp / "plot.sp").write_text(DECK.format(channel=HERE / f"{name}.sp", name=name, out=tmp / "ac.txt", out8=tmp / "ac8.txt"))
        done = subprocess.run(["ngspice", "-b", "plot.sp"], cwd=tmp, text=True, stdout=subprocess.PIPE,
                              stderr=subprocess.STDOUT, env=dict(os.environ, SPICE_USERINIT_DIR=str(tmp)))
        if done.returncode != 0 or "channel_end_of_run" not in done.stdout or "rror" in done.stdout:
            raise SystemExit(f"ngspice failed:\n{done.stdout[-2000:]}")
        f, loss = np.loadtxt(tmp / "ac.txt", unpack=True)
        return f, loss, np.loadtxt(tmp / "ac8.txt")[1]


def plot_set(out):
    fig, ax = plt.subplots(figsize=(6, 4), dpi=100)
    for k, name in enumerate(SET):
        f, loss, loss8 = simulate(name)
        ax.plot(f / 1e9, loss, lw=1.2 if name == "cable_refl" else 1.6, ls=":" if name == "cable_refl" else "-",
                color="0.2" if name == "cable_refl" else f"C{k}", label=f"{name}: {loss8:.2f} dB at 8 GHz")
    ax.axvline(8, color="0.6", lw=0.8, ls=":")
    ax.set(xlim=(0, 20), ylim=(0, 45), xlabel="frequency (GHz)", ylabel="differential insertion loss (dB)",
           title="Dabrel cable set: 25 mm traces, 0.22 to 4.35 m of cable")
    ax.grid(alpha=0.3)
    ax.legend(loc="upper left", fontsize=8)
    fig.tight_layout()
    out.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(out)
    print(f"wrote {out}")


def main():
    if "--set" in sys.argv:
        out = Path(sys.argv[sys.argv.index("--out") + 1]) if "--out" in sys.argv else OUT_SET
        plot_set(out)
        return
    f, loss, loss8 = simulate()
    trace_m = fit.solve_trace_length()
    model = fit.loss_db(fit.s21(fit.physical(f, trace_m)[0]))
    fig, ax = plt.subplots(figsize=(6, 4), dpi=100)
    ax.plot(f / 1e9, loss, lw=1.8, label="netlist (ngspice .ac)")
    ax.plot(f / 1e9, model, "--", lw=1.2, label="RLGC model (fit target)")
    ax.plot([8], [loss8], "o", color="C3")
    ax.annotate(f"{loss8:.2f} dB at 8 GHz", (8, loss8), xytext=(10, loss8 - 5), color="C3",
                arrowprops=dict(arrowstyle="-", color="C3"))
    ax.axhline(15, color="0.6", lw=0.8, ls=":")
    ax.set(xlim=(0, 20), ylim=(0, 35), xlabel="frequency (GHz)", ylabel="differential insertion loss (dB)",
           title="Dabrel channel: cable plus board traces, 50 ohm ports")
    ax.grid(alpha=0.3)
    ax.legend(loc="upper left")
    fig.tight_layout()
    OUT.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(OUT)
    print(f"loss at 8 GHz = {loss8:.3f} dB (ngspice .ac of channel/channel.sp); wrote {OUT.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
