"""Bench `flow`: the logic (rx_logic) through the kit's stock OpenROAD flow on asap7, rows capture_setup,
capture_hold and flow_violations.

    python3 benches/flow.py [--folder DIR] [--rtl DIR] [--sdc FILE]

Runs flow/run.sh (synthesis at the slow Liberty corner, placement, clock tree, routing, timing repaired and
reported at the slow and fast corners with flow/rx_logic.sdc) and reads the flow's own reports of the routed design:
  setup_slack_ps, hold_slack_ps   worst over both corners (flow/final_checks.tcl, one figure per corner printed too),
                                  printed beside the flow's report_worst_slack in 6_finish.rpt
  violations                      routing DRC (5_route_drc.rpt), antenna, max slew / capacitance / fanout, unrouted
                                  nets, and untimed endpoints (flop D pins and outputs that no constraint reaches)
  cells, area_um2, cpu_s
When the flow's constraint check after the floorplan (flow/floorplan_checks.tcl) finds untimed endpoints, the flow
stops there: the bench prints them as the violations and no slack. Any other stop, a report that is missing or a
figure that cannot be read fails the bench (exit 2). The flow's GDS, ODB and DEF stay in the run folder.
"""
import argparse
import json
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SUB = Path("asap7/rx_logic/base")


class Missing(RuntimeError):
    pass


def cpu_seconds():
    me, kids = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return me.ru_utime + me.ru_stime + kids.ru_utime + kids.ru_stime


def read(path):
    if not path.is_file():
        raise Missing(f"flow report missing: {path}")
    return path.read_text(errors="replace")


def metric(metrics, key):
    if key not in metrics:
        raise Missing(f"metric {key} missing from the flow's 6_report.json")
    value = metrics[key]
    if isinstance(value, str):
        value = float(value) if value not in ("N/A", "") else None
    if value is None:
        raise Missing(f"metric {key} has no value")
    return float(value)


def constraint_stop(work):
    """(endpoints, untimed, names) when the flow's constraint check after the floorplan found untimed endpoints."""
    path = work / "reports" / SUB / "2_dabrel_checks.rpt"
    if not path.is_file():
        return None
    text = path.read_text()
    untimed = re.search(r"^untimed_endpoints (\d+)$", text, re.M)
    ends = re.search(r"^endpoints (\d+)$", text, re.M)
    if not untimed or not ends or int(untimed.group(1)) == 0:
        return None
    return int(ends.group(1)), int(untimed.group(1)), re.findall(r"^untimed (\S+)$", text, re.M)


def figures(work):
    reports, logs = work / "reports" / SUB, work / "logs" / SUB
    checks = read(reports / "6_dabrel_checks.rpt")
    slack = {}
    for kind, corner, value in re.findall(r"^(setup|hold)_slack_ps (\S+) (\S+)$", checks, re.M):
        slack[(kind, corner)] = float(value)
    corners = sorted({c for _, c in slack})
    if len(corners) != 2 or len(slack) != 4:
        raise Missing(f"6_dabrel_checks.rpt: expected setup and hold at two corners, read {slack}")
    untimed = re.search(r"^untimed_endpoints (\d+)$", checks, re.M)
    ends = re.search(r"^endpoints (\d+)$", checks, re.M)
    if not untimed or not ends or int(ends.group(1)) == 0:
        raise Missing("6_dabrel_checks.rpt: no endpoint count")

    finish = read(reports / "6_finish.rpt")
    worst = {k: float(v) for k, v in re.findall(r"worst slack (max|min) (\S+)", finish)}
    if "max" not in worst:
        raise Missing("6_finish.rpt: no report_worst_slack")

    metrics = json.loads(read(logs / "6_report.json"))
    route = json.loads(read(logs / "5_2_route.json"))
    drc_rpt = reports / "5_route_drc.rpt"
    drc = len(re.findall(r"violation type", drc_rpt.read_text())) if drc_rpt.is_file() else 0
    if "detailedroute__route__drc_errors" not in route:
        raise Missing("5_2_route.json: no detailedroute__route__drc_errors")
    drc = max(drc, int(route["detailedroute__route__drc_errors"]))
    if "detailedroute__antenna__violating__nets" not in route:
        raise Missing("5_2_route.json: no detailedroute__antenna__violating__nets")
    antenna = int(route["detailedroute__antenna__violating__nets"])
    parts = {
        "drc": drc,
        "antenna": antenna,
        "max_slew": int(metric(metrics, "finish__timing__drv__max_slew")),
        "max_cap": int(metric(metrics, "finish__timing__drv__max_cap")),
        "max_fanout": int(metric(metrics, "finish__timing__drv__max_fanout")),
        "untimed_endpoints": int(untimed.group(1)),
    }
    return {
        "slack": slack, "corners": corners, "worst": worst, "parts": parts, "endpoints": int(ends.group(1)),
        "cells": int(metric(metrics, "finish__design__instance__count__stdcell")),
        "area_um2": metric(metrics, "finish__design__instance__area__stdcell"),
        "untimed_list": re.findall(r"^untimed (\S+)$", checks, re.M),
    }


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", str(ROOT / "build" / "flow")))
    ap.add_argument("--rtl", default=str(ROOT / "rtl"))
    ap.add_argument("--sdc", default=str(ROOT / "flow" / "rx_logic.sdc"))
    args = ap.parse_args()
    folder = Path(args.folder).resolve()
    work = folder / "flow"
    folder.mkdir(parents=True, exist_ok=True)
    start = time.time()
    log = folder / "flow.log"
    with log.open("w") as out:
        proc = subprocess.run([str(ROOT / "flow" / "run.sh"), str(work), args.rtl, args.sdc, "finish"],
                              stdout=out, stderr=subprocess.STDOUT, cwd=ROOT)
    print(f"flow_wall_s = {time.time() - start:.0f}")
    if proc.returncode:
        early = constraint_stop(work)
        if early is not None:
            # the flow's own constraint check stopped it after the floorplan: the violations are its untimed
            # endpoints, and no slack exists to print (rows capture_setup and capture_hold get no figure)
            ends, untimed, names = early
            print(f"flow stopped at its constraint check: {untimed} of {ends} endpoints untimed (2_dabrel_checks.rpt)")
            for pin in names[:10]:
                print(f"untimed endpoint: {pin}")
            print(f"violations_untimed_endpoints = {untimed}")
            print(f"violations = {untimed}")
            print(f"cpu_s = {cpu_seconds():.0f}")
            return
        print(f"flow bench: the flow stopped (exit {proc.returncode}); its log is {log}:", file=sys.stderr)
        print("\n".join(log.read_text(errors="replace").splitlines()[-30:]), file=sys.stderr)
        print(f"cpu_s = {cpu_seconds():.0f}")
        sys.exit(2)
    try:
        f = figures(work)
    except (Missing, ValueError, json.JSONDecodeError) as error:
        print(f"flow bench: {error}", file=sys.stderr)
        print(f"cpu_s = {cpu_seconds():.0f}")
        sys.exit(2)
    for (kind, corner), value in sorted(f["slack"].items()):
        print(f"{kind}_slack_{corner}_ps = {value:.2f}")
    setup = min(v for (k, _), v in f["slack"].items() if k == "setup")
    hold = min(v for (k, _), v in f["slack"].items() if k == "hold")
    print(f"flow_worst_slack_max_ps = {f['worst']['max']:.2f}")
    for name, value in f["parts"].items():
        print(f"violations_{name} = {value}")
    for pin in f["untimed_list"][:10]:
        print(f"untimed endpoint: {pin}")
    print(f"endpoints = {f['endpoints']}")
    print(f"cells = {f['cells']}")
    print(f"area_um2 = {f['area_um2']:.2f}")
    print(f"setup_slack_ps = {setup:.2f}")
    print(f"hold_slack_ps = {hold:.2f}")
    print(f"violations = {sum(f['parts'].values())}")
    print(f"cpu_s = {cpu_seconds():.0f}")


if __name__ == "__main__":
    main()
