"""Interpolator step per code at tt, ss and ff (doc/plots/pi_steps.png), from bench pi's printed step_ps_NN lines.

    python3 tools/plot_pi_steps.py                         # runs `signoff sim signoff/dabrel.toml pi --corner tt,ss,ff`
    python3 tools/plot_pi_steps.py --run /tmp/helperC/pi   # reads an earlier run folder of that command

Bench pi (benches/pi_sweep.py) walks the codes 0 to 63 and back to 0 in one transient a corner and prints
step_ps_NN = delay(NN + 1) - delay(NN), step_ps_63 being the wrap 63 -> 0. This script reads those 64 lines of each
corner (wire_scale 1) from the run folder's spec/pi/<corner>/command.log, prints the largest and smallest step and the
wrap of each corner, and draws the steps with the row's 4 ps limit and the nominal 125 ps / 64 = 1.95 ps. The figure's
footer names the run: its folder and date, and whether the pi and bias netlists it ran equal blocks/pi.sp and
blocks/bias.sp of the tree the plot is made in (their device lines, comments aside). Cost: the signoff run took 97 to
106 CPU-s a corner, and as much again for the row pi_step_2x's runs at wire_scale 2, which that command also makes:
about 10 CPU-minutes in all, 3.5 minutes of wall time at -j 3 (2026-12-21); the plot itself takes about 2 CPU-s.
"""
import argparse
import datetime
import os
import re
import subprocess
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ("tt", "ss", "ff")
LIMIT_PS = 4.0
NOMINAL_PS = 1e12 / 8e9 / 64
PATHS = ("blocks", "benches/pi_sweep.py", "model/blockruns.py")   # what the figures rest on


def tree_state(paths=("blocks", "benches", "model", "sw", "rtl", "channel")):
    """Short commit, and the folders among `paths` whose files differ from it."""
    git = lambda *a: subprocess.run(["git", *a], cwd=ROOT, text=True, capture_output=True).stdout  # noqa: E731
    head = git("rev-parse", "--short", "HEAD").strip() or "no commit"
    changed = sorted({line[3:].split("/")[0] + "/" for line in git("status", "--porcelain", "--", *paths).splitlines()})
    return head + (f" with local changes in {', '.join(changed)}" if changed else "")


def device_lines(text):
    """A netlist's element and subcircuit lines, comments and spacing taken out, sorted (signoff reorders them)."""
    out = []
    for line in text.splitlines():
        line = re.split(r"\$ |;", line)[0].strip()
        if line and not line.startswith("*"):
            out.append(" ".join(line.split()).lower())
    return sorted(out)


def read_steps(run, corner):
    log = Path(run) / "spec" / "pi" / corner / "command.log"
    found = dict(re.findall(r"(?m)^step_ps_(\d\d) = (\S+)$", log.read_text()))
    if len(found) != 64:
        raise SystemExit(f"{log}: {len(found)} of 64 step_ps lines")
    return np.array([float(found[f"{c:02d}"]) for c in range(64)]), log


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--run", help="folder of an earlier `signoff sim ... pi --corner tt,ss,ff --out FOLDER`")
    ap.add_argument("--folder", default=str(ROOT / "build" / "pi_steps"), help="run folder when this script runs it")
    ap.add_argument("--out", default=str(ROOT / "doc" / "plots" / "pi_steps.png"))
    ap.add_argument("--jobs", type=int, default=3, help="signoff's cores when this script runs it")
    args = ap.parse_args()
    if args.run:
        run = Path(args.run)
        made = f"read from the run folder {run}"
    else:
        run = Path(args.folder)
        cmd = ["signoff", "sim", "signoff/dabrel.toml", "pi", "--corner", ",".join(CORNERS), "-j", str(args.jobs),
               "--out", str(run)]
        print(" ".join(cmd), flush=True)
        subprocess.run(cmd, cwd=ROOT, check=True)
        made = f"run by this script into {run}"
    steps, stamp, same = {}, [], []
    for corner in CORNERS:
        steps[corner], log = read_steps(run, corner)
        stamp.append(datetime.datetime.fromtimestamp(os.path.getmtime(log), datetime.timezone.utc))
        cells = log.parent / "cells.spice"
        mine = "\n".join((ROOT / "blocks" / f"{b}.sp").read_text() for b in ("bias", "pi"))
        same.append(cells.exists() and device_lines(cells.read_text()) == device_lines(mine))
    when = max(stamp).strftime("%Y-%m-%d %H:%M UTC")
    netlists = ("equal to" if all(same) else "NOT equal to") + " blocks/pi.sp and blocks/bias.sp"
    print(f"run = {run} ({made}), {when}; its pi and bias netlists {netlists} of tree {tree_state(PATHS)}")
    for corner in CORNERS:
        s = steps[corner]
        print(f"pi_{corner}_max_step_ps = {s.max():.3f}")
        print(f"pi_{corner}_max_step_code = {int(np.argmax(s))}")
        print(f"pi_{corner}_min_step_ps = {s.min():.3f}")
        print(f"pi_{corner}_wrap_step_ps = {s[63]:.3f}")
        print(f"pi_{corner}_mean_step_ps = {s.mean():.4f}")

    fig, ax = plt.subplots(figsize=(8, 4.2), dpi=100)
    codes = np.arange(64)
    for corner, colour in zip(CORNERS, ("C0", "C3", "C2")):
        s = steps[corner]
        ax.plot(codes[:63], s[:63], "o-", ms=2.5, lw=0.9, color=colour,
                label=f"{corner}: {s.min():.2f} to {s.max():.2f} ps, wrap {s[63]:.2f} ps")
        ax.plot([63], [s[63]], "s", ms=6, mfc="none", color=colour)
    ax.axhline(LIMIT_PS, color="k", ls="--", lw=1.0, label="row pi_step: at most 4 ps")
    ax.axhline(NOMINAL_PS, color="grey", ls=":", lw=1.0, label=f"nominal 125 ps / 64 = {NOMINAL_PS:.2f} ps")
    for q in (16, 32, 48):
        ax.axvline(q - 0.5, color="grey", lw=0.4, alpha=0.5)
    ax.set_xlim(-1, 64)
    ax.set_ylim(0, LIMIT_PS + 1.5)
    ax.set_xlabel("code NN (step from NN to NN + 1; square: the wrap 63 -> 0)")
    ax.set_ylabel("step (ps)")
    ax.set_title("Interpolator step per code, bench pi (transistors), wire_scale 1", fontsize=10)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=7.5, loc="upper center", ncol=2)
    note = (f"tools/plot_pi_steps.py from `signoff sim signoff/dabrel.toml pi --corner tt,ss,ff` ({run}, {when}); "
            f"netlists {netlists} of {tree_state(PATHS)}")
    fig.text(0.01, 0.01, note, fontsize=6, color="dimgrey")
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    fig.savefig(args.out, metadata={"Description": note, "Software": "tools/plot_pi_steps.py"})
    plt.close(fig)
    print(f"wrote {args.out}")


if __name__ == "__main__":
    sys.exit(main())
