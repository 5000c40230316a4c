#!/usr/bin/env python3
"""Crossed corners: run one block's bench once at a crossing that the specification's ranges allow.

Outside CI (the issue "Crossed corners"). The locked corners stay as they are; a crossing takes one of them and
moves its temperature, supply or passives inside the specification's ranges (0.7 V +-5 %, 0 to 100 C, R and C
+-15 %):

  ss_cold      ss devices, 0 C, 0.665 V, R and C +15 % (the ss corner made cold)
  ff_hot_lowv  ff devices, 100 C, 0.665 V, R and C -15 % (the ff corner made hot, at the low supply)
  rc_hi_ff     ff devices, 0 C, 0.735 V, R and C +15 % (passives slow, transistors fast)
  rc_lo_ss     ss devices, 100 C, 0.665 V, R and C -15 % (passives fast, transistors slow)

The locked corners tt, ss and ff are here too, for a reference run by hand. Every other corner parameter (wire load,
pad capacitance, termination, transmitter) is the locked file's, read from it.

  python3 benches/crossed.py CROSSING deck benches/ctle.sp [--folder DIR] [--wire-scale 2]
  python3 benches/crossed.py CROSSING command "python3 benches/pi_sweep.py" [--folder DIR]

A deck bench gets what signoff gives it: its title line, then the crossing's header (models, .temp, the .params),
then every leaf from blocks/, then the rest of the deck; a deck that carries its own corner lines (a model
.include, .param vdd, .temp, .include of blocks) has them left out. A command bench gets the header and the leaves as
files through $SIGNOFF_HEADER and $SIGNOFF_NETLIST, and SIGNOFF_CORNER, _PROCESS, _VDD, _TEMP, _<PARAM>;
SIGNOFF_CORNER is the locked corner whose devices the crossing uses (a bench that keys a figure by corner name gets
that corner's), and SIGNOFF_CROSSING names the crossing.
The run's output is printed whole; the exit status is the simulator's or the command's, and a deck run also fails
when its log shows an error or an aborted analysis.
"""
import argparse
import os
import re
import subprocess
import sys
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
from spice import LEAVES  # noqa: E402  (the leaves the lane bench and signoff list)
MODELS = {"tt": "7nm_TT.pm", "ss": "7nm_SS.pm", "ff": "7nm_FF.pm"}
# crossing: (process, vdd, temp, R and C scale)
CROSSINGS = {
    "ss_cold": ("ss", 0.665, 0, 1.15),
    "ff_hot_lowv": ("ff", 0.665, 100, 0.85),
    "rc_hi_ff": ("ff", 0.735, 0, 1.15),
    "rc_lo_ss": ("ss", 0.665, 100, 0.85),
}
BAD = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b|error:)|simulation\(s\) aborted|interrupted due to error|"
                 r"Timestep too small|timestep too small|no such command|^Undefined parameter|"
                 r"Unable to open input file|^Too (few|many) parameters for subcircuit|measure .* failed|"
                 r"out of interval")
OWN_CORNER = re.compile(r"(?i)^\s*(\.include\s+\S*(\.pm|blocks/\S+\.sp)\b|\.temp\b|\.param\s+vdd\s*=)")


def corner(name, wire_scale=1.0):
    """(process, vdd, temp, params) of a locked corner or a crossing."""
    limits = tomllib.loads((ROOT / "signoff" / "dabrel.limits.toml").read_text())
    locked = {c["name"]: c for c in limits["corner"]}
    if name in locked:
        c = locked[name]
        process, vdd, temp, params = c["process"], c["vdd"], c["temp"], dict(c["params"])
    else:
        process, vdd, temp, scale = CROSSINGS[name]
        params = dict(locked["tt"]["params"])
        params.update(res_scale=scale, cap_scale=scale)
    params["wire_scale"] = wire_scale
    return process, vdd, temp, {"vdd": vdd, **{k: float(v) for k, v in params.items()}}


def header(name, wire_scale=1.0):
    process, vdd, temp, params = corner(name, wire_scale)
    model = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7" / "models" / "ngspice" / MODELS[process]
    text = f"* crossing {name}: {process} devices, {temp} C, {vdd} V\n.include {model}\n.option seed=1\n.temp {temp}\n"
    return text + "".join(f".param {k}={v}\n" for k, v in params.items())


def leaves():
    return "\n".join((ROOT / "blocks" / f"{leaf}.sp").read_text() for leaf in LEAVES)


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("crossing", choices=sorted(CROSSINGS) + ["tt", "ss", "ff"])
    ap.add_argument("kind", choices=["deck", "command"])
    ap.add_argument("what", help="the deck's path, or the command")
    ap.add_argument("--folder", default=None, help="run folder (default /tmp/dabrel/frontend/crossed/...)")
    ap.add_argument("--wire-scale", type=float, default=1.0)
    args = ap.parse_args()
    tag = Path(args.what.split()[-1]).stem
    folder = Path(args.folder or f"/tmp/dabrel/frontend/crossed/{tag}_{args.crossing}")
    folder.mkdir(parents=True, exist_ok=True)
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    (folder / ".spiceinit").write_text(f"set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset sourcepath = ( {ROOT} )\n"
                                       f"osdi {pdk}/asap7/models/osdi/bsimcmg.osdi\n")
    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    hdr, lv = header(args.crossing, args.wire_scale), leaves()
    print(f"crossing = {args.crossing}; run at {time.strftime('%Y-%m-%d %H:%M UTC', time.gmtime())}; "
          f"folder {folder}", flush=True)
    t0 = os.times()
    if args.kind == "deck":
        src = (ROOT / args.what).read_text().splitlines()
        body = [line for line in src[1:] if not OWN_CORNER.match(line)]
        deck = folder / "deck.sp"
        deck.write_text("\n".join([src[0], hdr, lv] + body) + "\n")
        done = subprocess.run(["ngspice", "-b", str(deck)], cwd=ROOT, env=env, text=True,
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        out = done.stdout
        bad = [line for line in out.splitlines() if BAD.search(line)]
        status = 1 if done.returncode or bad else 0
    else:
        (folder / "header.sp").write_text(hdr)
        (folder / "netlist.sp").write_text(lv)
        process, vdd, temp, params = corner(args.crossing, args.wire_scale)
        env.update(SIGNOFF_HEADER=str(folder / "header.sp"), SIGNOFF_NETLIST=str(folder / "netlist.sp"),
                   SIGNOFF_DIR=str(folder), SIGNOFF_CORNER=process, SIGNOFF_CROSSING=args.crossing,
                   SIGNOFF_PROCESS=process,
                   SIGNOFF_VDD=str(vdd), SIGNOFF_TEMP=str(temp), SIGNOFF_SEED="1")
        env.update({f"SIGNOFF_{k.upper()}": str(v) for k, v in params.items()})
        done = subprocess.run(args.what, shell=True, cwd=ROOT, env=env, text=True,
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        out, bad, status = done.stdout, [], done.returncode
    (folder / "run.log").write_text(out)
    t1 = os.times()
    keep = [line for line in out.splitlines() if re.match(r"^\s*\w+ = \S+", line)]
    print("\n".join(keep))
    if bad:
        print("errors in the log:\n  " + "\n  ".join(bad[:5]))
    print(f"status = {status}")
    print(f"cpu_s = {t1.children_user + t1.children_system - t0.children_user - t0.children_system:.1f}")
    return status


if __name__ == "__main__":
    sys.exit(main())
