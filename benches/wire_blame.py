"""Which nets move a figure at doubled wire loads: a block bench rerun with one group's wire loads doubled at a time.

The layout step on ASAP7 is every net's wire load doubled (wire_scale = 2). To say where a figure's movement comes
from, this runs a block bench (`pi`: benches/pi_sweep.py; `latency`: benches/latency.py; `deser`: the
deserialiser's chain run, benches/deser_chain.py) at one corner:
  - `none`: every wire load at wire_scale 1 (the bench as sign-off runs it at wire_scale 1);
  - one run a group: that group's wire-load capacitors doubled (2 x wire_cap x wire_scale x cap_scale), all others
    at wire_scale 1;
  - `all`: every wire load doubled (the bench at wire_scale 2, as sign-off runs the *_2x rows).
Each run is the unchanged bench on a copy of the project's tree in its own folder, in which only the chosen
capacitor lines are edited (no switch in the product). A group is a block's file (every line of it that carries
the wire factor), or named nets of a file (the interpolator's sections), or the bench's own nets between blocks.
Printed: each run's figures, their movement from `none`, and the sum of the groups' movements against `all`'s (where
the groups act independently the sum lands near the whole; a difference is their interaction or the bench's step
noise).

  python3 benches/wire_blame.py --bench pi --corner ss [-j 4] [--folder build/wire_blame/pi_ss]
  python3 benches/wire_blame.py --bench latency --corner ss
  python3 benches/wire_blame.py --bench deser --corner ss

A run that fails stops the tool with a non-zero exit (its figures are never taken as unchanged).
"""
import argparse
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
# as tests/test_wire_loads.py reads the factor (spaces allowed), so that no wire-load line of a group is passed over
FACTOR = re.compile(r"(?<![\w*])wire_cap\s*\*\s*wire_scale\s*\*\s*cap_scale")
DOUBLED = "2*wire_cap*wire_scale*cap_scale"
TREE = ["benches", "blocks", "model", "rtl", "signoff", "channel", "sw", "behav"]


def pi_nets(*names):
    """Lines of blocks/pi.sp whose wire-load capacitor sits on one of these nets (Cw_<net> <net> vss ...)."""
    return ("blocks/pi.sp", re.compile(r"^Cw_(" + "|".join(map(re.escape, names)) + r")\s"))


# The interpolator's nets by section (blocks/pi.sp): the quadrant select and the RC shaping of the chosen clocks;
# the mixer (its sixteen cells, their common nodes and the summing nodes); the output buffers to ck and ckb. The
# fourth group is the bench's own ck and ckb nets (the wire to the slicers and the divider).
PI_GROUPS = {
    "pi_select_and_shaping": [pi_nets("selib", "selqb", "ipr", "inr", "qpr", "qnr", "ipa", "ina", "qpa", "qna",
                                      "ipb", "inb", "qpb", "qnb", "ip", "in", "qp", "qn")],
    "pi_mixer": [pi_nets("vcm", "vx", "op", "on", "si", "sq", "thd0", "thd15", "thb", "nt")],
    "pi_output_buffers": [pi_nets("vtrip", "xp", "xn", "y1p", "y1n", "y2p", "y2n", "y3p", "y3n")],
    "bench_ck_ckb": [("benches/pi_sweep.py", re.compile(r"^Cckb? "))],
}

# Every leaf the latency bench holds, one group each (all its wire-load lines), then the nets between blocks: the
# deserialiser's level (blocks/deser_1to8.sp) and the bench's own wiring of the receive path (benches/latency.py).
LATENCY_GROUPS = {
    **{leaf: [(f"blocks/{leaf}.sp", None)] for leaf in ("rx_term", "ctle_stage", "gain_buf", "slicer", "pi", "div2",
                                                         "deser_1to2", "retime_latch")},
    "between_blocks": [("blocks/deser_1to8.sp", None), ("benches/latency.py", re.compile(r"^WIRE = "))],
}

# The deserialiser's chain run (review F1): its leaves, then the nets between them (the level and the bench's wiring).
DESER_GROUPS = {
    **{leaf: [(f"blocks/{leaf}.sp", None)] for leaf in ("slicer", "retime_latch", "div2", "deser_1to2")},
    "between_blocks": [("blocks/deser_1to8.sp", None), ("benches/deser_chain.py", re.compile(r"^WIRE = "))],
}

BENCHES = {
    "pi": {"script": "benches/pi_sweep.py", "groups": PI_GROUPS,
           "figures": ["delay_ps_00", "max_step_ps", "min_step_ps", "skew_ps_max", "duty_pct_max_err"]},
    "latency": {"script": "benches/latency.py", "groups": LATENCY_GROUPS,
                "figures": ["total_ns", "analog_ns", "pad_to_sample_ns", "sample_to_launch_ns",
                            "launch_to_capture_ns", "pad_to_slicer_ps"]},
    "deser": {"script": "benches/deser_chain.py", "groups": DESER_GROUPS,
              "figures": ["margin_s1_setup_ps", "margin_s1_hold_ps", "setup_s2_ps", "hold_s2_ps", "setup_out_ps",
                          "hold_out_ps", "ck_to_ck4_ps"]},
}


def make_tree(where, edits):
    """A copy of the project's tree with the wire factor doubled on the chosen lines; returns how many lines."""
    if where.exists():
        shutil.rmtree(where)
    where.mkdir(parents=True)
    for part in TREE:
        if (ROOT / part).exists():
            shutil.copytree(ROOT / part, where / part, ignore=shutil.ignore_patterns("__pycache__", "sim_build"))
    changed = 0
    for rel, pattern in edits:
        path = where / rel
        lines = path.read_text().splitlines(keepends=True)
        for k, line in enumerate(lines):
            if line.lstrip().startswith("*") or not FACTOR.search(line):
                continue
            if pattern is None or pattern.search(line):
                lines[k] = FACTOR.sub(DOUBLED, line)
                changed += 1
        path.write_text("".join(lines))
    return changed


def run(name, bench, corner, folder, edits, wire_scale=1):
    """One run of the bench on its tree; its printed figures as {name: value}."""
    tree = folder / name / "tree"
    changed = make_tree(tree, edits)
    if edits and changed == 0:
        raise SystemExit(f"wire_blame: group {name} matched no wire-load line")
    work = folder / name / "run"
    work.mkdir(parents=True, exist_ok=True)
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    env["TMPDIR"] = str(work)
    cmd = [sys.executable, str(tree / BENCHES[bench]["script"]), "--corner", corner, "--wire-scale", str(wire_scale)]
    if bench in ("latency", "deser"):
        cmd += ["--folder", str(work)]
    done = subprocess.run(cmd, cwd=tree, env=env, text=True, capture_output=True)
    (folder / name / "bench.log").write_text(done.stdout + "\n---- stderr ----\n" + done.stderr)
    if done.returncode != 0:
        raise SystemExit(f"wire_blame: the {bench} bench failed for group {name} (exit {done.returncode}); "
                         f"see {folder / name / 'bench.log'}")
    figures = {m[1]: float(m[2]) for m in re.finditer(r"(?m)^(\w+) = ([-+0-9.eE]+)$", done.stdout)}
    missing = [f for f in BENCHES[bench]["figures"] if f not in figures]
    if missing:
        raise SystemExit(f"wire_blame: group {name} printed no {missing}; see {folder / name / 'bench.log'}")
    return changed, figures


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--bench", choices=sorted(BENCHES), required=True)
    ap.add_argument("--corner", default="ss")
    ap.add_argument("-j", type=int, default=2, help="runs at once (one ngspice each)")
    ap.add_argument("--folder", help="default build/wire_blame/BENCH_CORNER")
    args = ap.parse_args()
    folder = Path(args.folder or ROOT / "build" / "wire_blame" / f"{args.bench}_{args.corner}").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    spec = BENCHES[args.bench]
    jobs = {"none": ([], 1), **{g: (e, 1) for g, e in spec["groups"].items()}, "all": ([], 2)}
    with ThreadPoolExecutor(max_workers=args.j) as pool:
        futures = {name: pool.submit(run, name, args.bench, args.corner, folder, edits, ws)
                   for name, (edits, ws) in jobs.items()}
        results = {name: f.result() for name, f in futures.items()}
    base = results["none"][1]
    figs = spec["figures"]
    print(f"bench = {args.bench}")
    print(f"corner = {args.corner}")
    print("group | wire lines doubled | " + " | ".join(figs) + " | cpu_s")
    for name, (changed, f) in results.items():
        cells = [f"{f[k]:.4g} ({f[k] - base[k]:+.4g})" if name != "none" else f"{f[k]:.4g}" for k in figs]
        lines = "every" if name == "all" else str(changed)
        print(f"{name} | {lines} | " + " | ".join(cells) + f" | {f.get('cpu_s', float('nan')):.0f}")
    groups = list(spec["groups"])
    for k in figs:
        parts = sum(results[g][1][k] - base[k] for g in groups)
        whole = results["all"][1][k] - base[k]
        top = max(groups, key=lambda g: abs(results[g][1][k] - base[k]))
        print(f"{k}: groups sum {parts:+.4g}, all doubled {whole:+.4g}, largest {top} "
              f"({results[top][1][k] - base[k]:+.4g})")


if __name__ == "__main__":
    main()
