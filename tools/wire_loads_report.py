"""Writes doc/wire_loads.md from the runs of `make wire-loads` (generated file: edit this generator, not its output).

Reads, under the folder the make target fills (default build/wire_loads):
  signoff/spec/{lane,pi,latency}/CORNER_wire_scale_{1.0,2.0}/command.log   `signoff sim` of the three benches
  deser/CORNER_ws{1,2}.log                                                benches/deser_chain.py (review F1)
  blame_{pi,latency,deser}_ss.log                                        benches/wire_blame.py
  run.txt                                                                 the commit and the date of the runs
and copies the lane's eye at ss with doubled wire loads to doc/plots/eye_ss_2x.png, with a caption line. A figure that a run did not
print is written as 'missing' and the tool exits non-zero at the end, so that a report is never silently short.
"""
import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ("tt", "ss", "ff")
SCALES = ("1", "2")
missing = []


def figures(path):
    if not path.exists():
        missing.append(str(path))
        return {}
    return {m[1]: float(m[2]) for m in re.finditer(r"(?m)^(\w+) = ([-+0-9.eE]+|nan)$", path.read_text())}


def load(folder):
    runs = {}
    for corner in CORNERS:
        for ws in SCALES:
            spec = folder / "signoff" / "spec"
            runs[corner, ws] = {
                "lane": figures(spec / "lane" / f"{corner}_wire_scale_{ws}.0" / "command.log"),
                "pi": figures(spec / "pi" / f"{corner}_wire_scale_{ws}.0" / "command.log"),
                "latency": figures(spec / "latency" / f"{corner}_wire_scale_{ws}.0" / "command.log"),
                "deser": figures(folder / "deser" / f"{corner}_ws{ws}.log"),
            }
    return runs


def cell(runs, corner, ws, bench, name, fmt):
    value = runs[corner, ws][bench].get(name)
    if value is None:
        missing.append(f"{bench}.{name} at {corner} wire_scale {ws}")
        return "missing"
    return fmt.format(value)


def delta(runs, corner, bench, name, fmt):
    a, b = runs[corner, "1"][bench].get(name), runs[corner, "2"][bench].get(name)
    if a is None or b is None:
        return "missing"
    pct = f" ({100 * (b - a) / abs(a):+.1f} %)" if a else ""
    return ("{:+" + fmt[2:]).format(b - a) + pct


ROWS = [
    # (section, label, bench, figure, format)
    ("Eye at the slicer inputs (bench lane, closed loop, 1016 checked bits)", "eye height, mVppd", "lane", "eye_mv", "{:.1f}"),
    (None, "eye width, UI", "lane", "eye_ui", "{:.3f}"),
    (None, "bit errors in 1016", "lane", "errors", "{:.0f}"),
    (None, "sampling margin, UI", "lane", "margin_ui", "{:.3f}"),
    (None, "energy, pJ/bit", "lane", "energy_pj", "{:.4f}"),
    ("Interpolator (bench pi, code walk 0..63, 0)", "largest step, ps", "pi", "max_step_ps", "{:.3f}"),
    (None, "smallest step, ps", "pi", "min_step_ps", "{:.3f}"),
    (None, "delay at code 0, ps (bench I edge to ck)", "pi", "delay_ps_00", "{:.2f}"),
    (None, "ck duty error, %", "pi", "duty_pct_max_err", "{:.2f}"),
    (None, "ck to ckb skew, ps", "pi", "skew_ps_max", "{:.3f}"),
    ("Latency, pad to registered word (bench latency)", "total, ns", "latency", "total_ns", "{:.4f}"),
    (None, "analog: pad to the 1:8 output's capture, ns", "latency", "analog_ns", "{:.4f}"),
    (None, "  pad to the sampling instant, ns", "latency", "pad_to_sample_ns", "{:.4f}"),
    (None, "  sampling instant to the byte's launch, ns", "latency", "sample_to_launch_ns", "{:.4f}"),
    (None, "  launch to the logic's capture (clk2g falling), ns", "latency", "launch_to_capture_ns", "{:.4f}"),
    (None, "RTL: clk2g cycles, capture to registering edge", "latency", "rtl_cycles", "{:.2f}"),
    (None, "RTL part, ns", "latency", "rtl_ns", "{:.3f}"),
    (None, "capture setup at the logic (clk2g falling less the latest q), ps", "latency", "capture_setup_ps", "{:.1f}"),
    ("Deserialiser retiming margins (benches/deser_chain.py, review F1)", "first stage: setup margin, ps", "deser", "margin_s1_setup_ps", "{:.1f}"),
    (None, "first stage: hold margin, ps", "deser", "margin_s1_hold_ps", "{:.1f}"),
    (None, "second stage: setup window, ps", "deser", "setup_s2_ps", "{:.1f}"),
    (None, "second stage: hold window, ps", "deser", "hold_s2_ps", "{:.1f}"),
    (None, "output to clk2g falling: setup, ps", "deser", "setup_out_ps", "{:.1f}"),
    (None, "output to clk2g falling: hold, ps", "deser", "hold_out_ps", "{:.1f}"),
    (None, "ck rising to the first stage's ck4 edge (divider chain), ps", "deser", "ck_to_ck4_ps", "{:.1f}"),
    (None, "byte errors", "deser", "byte_errors", "{:.0f}"),
    ("The model against the transistors (bench lane)", "eye height: model, mVppd", "lane", "model_eye_mv", "{:.1f}"),
    (None, "eye height agreement, %", "lane", "agree_height_pct", "{:.2f}"),
    (None, "sampling margin: model, UI", "lane", "model_margin_ui", "{:.3f}"),
    (None, "sampling margin agreement, %", "lane", "agree_margin_pct", "{:.2f}"),
]


JUDGED = ("eye_mv", "eye_ui", "energy_pj", "max_step_ps", "min_step_ps", "total_ns", "margin_s1_setup_ps",
          "margin_s1_hold_ps", "setup_s2_ps", "hold_s2_ps", "setup_out_ps", "hold_out_ps")


def table(runs):
    out = []
    head = "| figure | " + " | ".join(f"{c} x1 | {c} x2 | {c} move" for c in CORNERS) + " |"
    rule = "|---|" + "---|---|---|" * len(CORNERS)
    for section, label, bench, name, fmt in ROWS:
        if section:
            out += ["", f"**{section}**", "", head, rule]
        cells = []
        for c in CORNERS:
            cells += [cell(runs, c, "1", bench, name, fmt), cell(runs, c, "2", bench, name, fmt),
                      delta(runs, c, bench, name, fmt)]
        out.append(f"| {label} | " + " | ".join(cells) + " |")
    return out


def blame(path):
    """The wire_blame tool's printed table, as it printed it, and its summary lines."""
    if not path.exists():
        missing.append(str(path))
        return ["(missing)"], {}
    text = path.read_text().splitlines()
    rows = [line for line in text if line.count("|") >= 3]
    tops = {m[1]: (m[2], m[3], m[4], m[5]) for line in text
            if (m := re.match(r"^(\w+): groups sum (\S+), all doubled (\S+), largest (\w+) \((\S+)\)$", line))}
    if not rows or not tops:
        missing.append(f"{path}: no table")
    md = []
    for k, line in enumerate(rows):
        md.append("| " + " | ".join(part.strip() for part in line.split("|")) + " |")
        if k == 0:
            md.append("|" + "---|" * (line.count("|") + 1))
    return md, tops


def caption(src, dst, text):
    """The lane bench's eye plot with a line above it that names the run's wire scale."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.image as mpimg
    import matplotlib.pyplot as plt
    img = mpimg.imread(src)
    h, w = img.shape[:2]
    fig = plt.figure(figsize=(w / 100, h / 100 + 0.3), dpi=100)
    ax = fig.add_axes([0, 0, 1, h / (h + 30)])
    ax.imshow(img)
    ax.axis("off")
    fig.text(0.5, 1 - 15 / (h + 30), text, ha="center", va="center", fontsize=10)
    fig.savefig(dst, dpi=100)
    plt.close(fig)


def group_moves(path, figure):
    """{group: movement of the figure} from a wire_blame log (the groups, not none or all)."""
    if not path.exists():
        return {}
    rows = [[c.strip() for c in line.split("|")] for line in path.read_text().splitlines() if line.count("|") >= 3]
    if not rows or figure not in rows[0]:
        return {}
    k = rows[0].index(figure)
    out = {}
    for row in rows[1:]:
        m = re.search(r"\(([-+0-9.eE]+)\)", row[k])
        if row[0] not in ("none", "all") and m:
            out[row[0]] = float(m[1])
    return out


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--runs", default=str(ROOT / "build" / "wire_loads"))
    ap.add_argument("--out", default=str(ROOT / "doc" / "wire_loads.md"))
    args = ap.parse_args()
    folder = Path(args.runs)
    meta = (folder / "run.txt").read_text().strip() if (folder / "run.txt").exists() else None
    if meta is None:
        missing.append(str(folder / "run.txt"))
        meta = "unknown runs"
    runs = load(folder)
    blames = {bench: blame(folder / f"blame_{bench}_ss.log") for bench in ("pi", "latency", "deser")}

    def mover():
        """Of the figures that the specification limits (eye, interpolator steps, latency, energy) and the
        deserialiser's retiming margins (review F1), the one whose relative movement is largest at any corner."""
        best = None
        for _, label, bench, name, _ in ROWS:
            if name not in JUDGED:
                continue
            for c in CORNERS:
                a, b = runs[c, "1"][bench].get(name), runs[c, "2"][bench].get(name)
                if a and b is not None:
                    rel = abs(b - a) / abs(a)
                    if best is None or rel > best[0]:
                        best = (rel, label.strip(), c, a, b, bench, name)
        return best

    top = mover()
    lines = [
        "# Doubled wire loads: how the eye, the interpolator step and the latency move",
        "",
        "Generated by `tools/wire_loads_report.py` from the runs of `make wire-loads`; do not edit by hand.",
        f"Runs: {meta}.",
        "",
        "On ASAP7 nothing analog is drawn: the layout step is every net's wire load doubled (`wire_scale = 2`: each",
        "net's capacitor of `wire_cap x wire_scale x cap_scale`, 0.15 fF at `wire_scale = 1`, to 0.30 fF;",
        "tests/test_wire_loads.py holds that every net in blocks/ carries one). Columns: each corner at `wire_scale`",
        "1 (x1) and 2 (x2), and the movement from x1 to x2. The lane, interpolator and latency figures are",
        "`signoff sim signoff/dabrel.toml lane pi latency --corner tt,ss,ff --at wire_scale=1,2` (the sign-off",
        "benches, each run a folder); the lane at x2 starts from the codes that the logic trained on the model whose",
        "block runs are at x2 too. The deserialiser's margins are benches/deser_chain.py at each corner and scale.",
        "Energy is the specification's at tt; the other corners are shown for the trend.",
    ]
    lines += table(runs)
    lines += ["", "## Where the movement comes from", ""]
    if top:
        rel, label, c, a, b, bench, name = top
        lines += [f"Of the figures that the specification limits (eye, interpolator step, latency, energy) and the "
                  f"deserialiser's retiming margins, the one that moves most: {label} at {c}, {a:.4g} to {b:.4g} "
                  f"({100 * (b - a) / abs(a):+.1f} %)."]
        moves = group_moves(folder / f"blame_{bench}_ss.log", name)
        hit = blames.get(bench, ([], {}))[1].get(name)
        if hit and moves:
            order = sorted(moves.items(), key=lambda kv: -abs(kv[1]))
            lines += [f"Its bench rerun at ss with one group's wire loads doubled at a time (below): the groups add to "
                      f"{hit[0]} against {hit[1]} with every wire doubled; by size: "
                      + ", ".join(f"{g} {v:+.4g}" for g, v in order if v) + "."]
        else:
            missing.append(f"no per-group rerun of {bench}.{name}")
        lines += [""]
    lines += [
        "Each block bench was rerun at ss with only one group's wire loads doubled (benches/wire_blame.py: the",
        "unchanged bench on a copy of the tree in which only that group's wire-load lines are doubled; `none` is",
        "every wire at x1, `all` every wire at x2). Each cell: the figure, and in brackets its movement from `none`.",
        "A leaf's group is every wire-load line of its file; `between_blocks` is the level blocks/deser_1to8.sp and",
        "the bench's own `WIRE` line, which loads each net the bench wires between blocks (26 nets in the latency",
        "bench, 10 in the chain run).",
        "",
    ]
    titles = {
        "pi": "Interpolator (bench pi at ss; its groups are the interpolator's sections and the bench's ck and ckb nets)",
        "latency": "Latency (bench latency at ss; one group a leaf, then the nets between blocks)",
        "deser": "Deserialiser retiming (the chain run, benches/deser_chain.py, at ss; one group a leaf, then the nets "
                 "between blocks)",
    }
    for bench, (md, tops) in blames.items():
        lines += [titles[bench] + ":", "", *md, ""]
        lines += [f"- {k}: the groups' movements add to {v[0]} against {v[1]} with every wire doubled; the largest is "
                  f"{v[2]} ({v[3]})." for k, v in tops.items()]
        lines += [""]
    eye = folder / "signoff" / "spec" / "lane" / "ss_wire_scale_2.0" / "eye.png"
    if eye.exists():
        caption(eye, ROOT / "doc" / "plots" / "eye_ss_2x.png",
                f"doubled wire loads (wire_scale = 2); {meta.split(':')[0]}, signoff sim, bench lane at ss")
        lines += ["The lane's eye at ss with doubled wire loads, from the run above: `doc/plots/eye_ss_2x.png`.", ""]
    else:
        missing.append(str(eye))
    if missing:
        lines += ["Missing from the runs: " + "; ".join(missing), ""]
    Path(args.out).write_text("\n".join(lines))
    print(f"wrote {args.out}")
    if missing:
        print("missing: " + "; ".join(missing), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
