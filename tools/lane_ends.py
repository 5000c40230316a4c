"""The transistor lane at both ends of the cable range (issue "Bring-up on every cable", part 6): runs
benches/lane.py closed loop from the model's trained state on the shortest cable at ff and the longest at ss, side by
side, and writes build/lane_ends/results.txt and the recorded copy doc/lane_ends.md (generated: edit this script,
not its output).

    python3 tools/lane_ends.py [--short channel/cable03.sp] [--long channel/cable18.sp] [--out build/lane_ends]
                               [--record doc/lane_ends.md] [--jobs 2] [--only ff|ss] [--record-only]

Each run's output is kept in OUT/CORNER_CABLE.out (the bench's figures, `name = number`) beside its folder, and
OUT/CORNER_CABLE.run holds its commit, channel, times and exit status. The record is written from the latest run of
each end found in OUT, so `--only` remakes one end and `--record-only` rewrites the record from the runs there. A
run that stops (a model stage with no trained state, a simulation that fails) or that the bench calls void is
recorded with its exit status and the reason it printed; the script exits non-zero when any end did not pass.
"""
import argparse
import datetime
import json
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# (figure, heading, format); a figure the run did not print is written as a dash
ROWS = [
    ("errors", "PRBS7 errors", "{:.0f}"),
    ("bits", "checked bits", "{:.0f}"),
    ("eye_mv", "eye height at the slicer inputs (mVppd)", "{:.2f}"),
    ("eye_ui", "eye width (UI)", "{:.4f}"),
    ("margin_ui", "sampling margin (UI)", "{:.4f}"),
    ("sampling_offset_ui", "sampling offset from the eye's centre (UI)", "{:.4f}"),
    ("model_eye_mv", "model eye height (mVppd)", "{:.2f}"),
    ("model_margin_ui", "model sampling margin (UI)", "{:.4f}"),
    ("agree_height_pct", "agreement, height (%)", "{:.2f}"),
    ("agree_margin_pct", "agreement, margin (%)", "{:.2f}"),
    ("e_share_pct", "e = 1 on the ones (%)", "{:.2f}"),
    ("code_drift", "interpolator code drift over the checked bits (codes)", "{:.2f}"),
    ("code_drift_expected", "drift +200 ppm needs (codes)", "{:.2f}"),
    ("boost_code", "boost code (model)", "{:.0f}"),
    ("dlev_code", "dlev code at the start (model)", "{:.0f}"),
    ("dlev_code_first", "dlev at the first checked bit", "{:.0f}"),
    ("dlev_code_last", "dlev at the last checked bit", "{:.0f}"),
    ("dlev_dac_lag_lsb", "threshold DAC's settled pair at dlev's last code less its pair at the end (LSB)", "{:.2f}"),
    ("cosim_behind_count", "d_cosim 'behind vtime' messages", "{:.0f}"),
    ("lock_runs", "model C bring-ups locked (of 32)", "{:.0f}"),
    ("cpu_s", "CPU (s)", "{:.1f}"),
    ("cpu_s_per_ui", "CPU-s a UI", "{:.3f}"),
]


def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout
    dirty = subprocess.run(["git", "diff", "--quiet", "HEAD", "--", "blocks", "benches", "model", "rtl", "sw",
                            "channel", "tools"], cwd=ROOT).returncode
    return head.strip() + (" with local changes" if dirty else "")


def run_one(corner, channel, out, python, label):
    name = f"{corner}_{Path(channel).stem}"
    folder = out / name
    log = out / f"{name}.out"
    started = datetime.datetime.now(datetime.timezone.utc)
    with log.open("w") as sink:
        done = subprocess.run([python, str(ROOT / "benches" / "lane.py"), "--corner", corner, "--channel",
                               str(Path(channel).resolve()), "--folder", str(folder)], cwd=ROOT, stdout=sink,
                              stderr=subprocess.STDOUT, text=True)
    ended = datetime.datetime.now(datetime.timezone.utc)
    stamp = {"corner": corner, "channel": str(channel), "commit": label, "status": done.returncode,
             "started": started.strftime("%Y-%m-%d %H:%M"), "ended": ended.strftime("%Y-%m-%d %H:%M")}
    (out / f"{name}.run").write_text(json.dumps(stamp, indent=1) + "\n")
    return read_run(out, name)


def read_run(out, name):
    stamp = json.loads((out / f"{name}.run").read_text())
    text = (out / f"{name}.out").read_text()
    figures = {m[1]: float(m[2]) for m in re.finditer(r"(?m)^(\w+) = ([-+0-9.eE]+|nan)$", text)}
    reasons = [line for line in text.splitlines()
               if re.match(r"(lane run void|model stage|lane bench stopped|FAIL|.*Error|.*failed|.*no trained state)",
                           line)]
    return dict(stamp, name=name, figures=figures, reason=reasons[-1][:300] if reasons else "")


def verdict(run):
    f = run["figures"]
    if run["status"] != 0:
        return "void" if f.get("lane_void") == 1 else f"stopped (exit {run['status']})"
    return "error-free, loop valid" if f.get("errors") == 0 and f.get("bits", 0) >= 1016 else "errors"


def title(channel):
    """The channel netlist's first line, which names its cable and loss."""
    path = Path(channel)
    return path.read_text().splitlines()[0].lstrip("* ").strip() if path.exists() else f"{path.name} (not found)"


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--short", default="channel/cable03.sp", help="the shortest cable, run at ff")
    ap.add_argument("--long", default="channel/cable18.sp", help="the longest cable, run at ss")
    ap.add_argument("--out", default="build/lane_ends")
    ap.add_argument("--record", default="doc/lane_ends.md")
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("--python", default=sys.executable)
    ap.add_argument("--only", choices=("ff", "ss"), help="run this end alone (the other is read from OUT)")
    ap.add_argument("--record-only", action="store_true", help="write the record from the runs in OUT, run none")
    args = ap.parse_args()
    out = (ROOT / args.out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    label = commit()
    plan = [("ff", args.short), ("ss", args.long)]
    names = [f"{corner}_{Path(channel).stem}" for corner, channel in plan]
    todo = [] if args.record_only else [job for job in plan if args.only in (None, job[0])]
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        list(pool.map(lambda job: run_one(job[0], job[1], out, args.python, label), todo))
    missing = [name for name in names if not (out / f"{name}.run").exists()]
    if missing:
        sys.exit(f"no run of {', '.join(missing)} in {out}")
    runs = [read_run(out, name) for name in names]

    lines = []
    for run in runs:
        lines.append(f"[{run['name']}] channel {run['channel']}, commit {run['commit']}, {run['started']} to "
                     f"{run['ended']} UTC, {verdict(run)}, exit {run['status']}")
        lines += [f"{run['name']}.{key} = {value:g}" for key, value in run["figures"].items()]
    (out / "results.txt").write_text("\n".join(lines) + "\n")

    md = ["# The transistor lane at both ends of the cable range", "",
          "<!-- generated by tools/lane_ends.py (make lane-ends) from the runs named below: do not edit -->",
          "These runs are bench lane (`benches/lane.py`) by hand, made by `make lane-ends`. Each is the whole "
          "transistor lane closed loop at +200 ppm through the logic's phase detector, loop filter, decoder and "
          "dlev_adapt, started from the state that the model stage trained on the same cable at the same corner. A "
          "run whose error slicers read alike on the ones (e share outside 10 to 90 %) is void, and a run without a "
          "trained state stops before its lane.", "",
          "| figure | " + " | ".join(f"{r['corner']}, {Path(r['channel']).name}" for r in runs) + " |",
          "|---|" + "---|" * len(runs),
          "| run | " + " | ".join(f"commit {r['commit']}, {r['started']} to {r['ended'][-5:]} UTC" for r in runs)
          + " |",
          "| result | " + " | ".join(verdict(r) for r in runs) + " |"]
    for key, heading, fmt in ROWS:
        cells = [fmt.format(r["figures"][key]) if key in r["figures"] else "-" for r in runs]
        md.append(f"| {heading} | " + " | ".join(cells) + " |")
    md.append("")
    md.append("The channels: " + "; ".join(f"{Path(r['channel']).name}, \"{title(r['channel'])}\"" for r in runs)
              + ". The agreement rows' limit is 20 % (on the project's channel).")
    md.append("")
    for run in runs:
        if run["reason"]:
            md.append(f"The run at {run['corner']} on {Path(run['channel']).name} printed: \"{run['reason']}\".")
    earlier = sorted((out / "earlier").glob("*.run")) if (out / "earlier").exists() else []
    if earlier:
        md += ["", "Earlier runs of an end, kept in OUT/earlier:", ""]
        for stamp in earlier:
            run = read_run(out / "earlier", stamp.stem)
            md.append(f"- {run['corner']} on {Path(run['channel']).name}, commit {run['commit']}, {run['started']} "
                      f"to {run['ended'][-5:]} UTC: {verdict(run)}"
                      + (f", \"{run['reason']}\"" if run["reason"] else "") + ".")
    text = re.sub(r"\n{3,}", "\n\n", "\n".join(md)).rstrip() + "\n"
    (ROOT / args.record).write_text(text)
    print((out / "results.txt").read_text(), end="")
    sys.exit(0 if all(verdict(r).startswith("error-free") for r in runs) else 1)


if __name__ == "__main__":
    main()
