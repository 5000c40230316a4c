"""Bench `rtl`: the logic's tests, at no corner (RTL simulation has no transistor corner).

    python3 benches/rtl.py [--folder DIR] [--lane model|standin]

Runs, each in Icarus Verilog 13:
  1. the reset test (tests/rtl/tb_reset.sv): every output of rx_logic and of the co-simulation top known after reset;
  2. cocotb on the co-simulation top (tests/rtl/test_cdr_path.py): the CDR path locks and tracks +200 ppm on the
     bench's stand-in lane; a word's vote reaches the interpolator's controls within design review R6's two words;
  3. cocotb on rx_logic around the lane model (tests/rtl/test_logic.py), each case compared word by word with the
     reference (model/logic_ref.py): with the C training code, bring-ups at the three corners' model parameters,
     the unopenable channel, the silent input, training twice, hclk asynchronous, the rotated error stream and the
     low-loss channel; with plain register accesses, judged against the register map, access errors, the checker
     on PRBS7 and PRBS31 (one count a bit error), an abort in each step and at a step's own end, a reset during a
     step, the integral at its rail, -200 ppm, a non-default ki, loss of lock, settings that can never succeed, an
     offset beyond the trim range, and the shortest cable of the set at ff (the boost search's lower end, and step
     2 at code 8). The short cable's cases read model/params/ff_cable03.json.
Prints each case and `failures = N`, `tests = N`, `cpu_s = N`. A case that fails is listed and counted; the bench
exits 0 when the tests ran, non-zero only when they could not run (a build that fails, a simulator that stops
without its results).
"""
import argparse
import os
import subprocess
import sys
import time
import xml.etree.ElementTree as ET
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl"
TESTS = ROOT / "tests" / "rtl"


def cpu_children():
    t = os.times()
    return t.children_user + t.children_system


def run(cmd, cwd, env=None, timeout=900):
    return subprocess.run(cmd, cwd=cwd, env=env, capture_output=True, text=True, timeout=timeout)


def reset_test(folder):
    files = [str(ROOT / f) for f in (RTL / "rx_logic.f").read_text().split()] + \
            [str(RTL / "cdr_cosim.sv"), str(TESTS / "tb_reset.sv")]
    out = folder / "reset.vvp"
    build = run(["iverilog", "-g2012", "-s", "tb_reset", "-o", str(out), *files], cwd=folder)
    if build.returncode:
        raise RuntimeError(f"reset test: iverilog failed:\n{build.stderr}")
    sim = run(["vvp", "-n", str(out)], cwd=folder)
    text = sim.stdout
    if "reset_unknown = " not in text:
        raise RuntimeError(f"reset test: the simulation ended without its result:\n{text}\n{sim.stderr}")
    unknown = int(text.split("reset_unknown = ")[1].split()[0])
    checks = int(text.split("reset_checks = ")[1].split()[0])
    ok = unknown == 0 and sim.returncode == 0
    print(f"case reset: {'pass' if ok else 'FAIL'}: {checks} checks of every output, {unknown} with an unknown bit")
    return [("reset", ok)]


def cocotb_run(top, module, folder, lane):
    build = folder / f"b_{module}"
    env = dict(os.environ, DABREL_LANE=lane, DABREL_RTL_BUILD=str(folder),
               PYTHONPATH=os.pathsep.join([str(TESTS), str(ROOT), os.environ.get("PYTHONPATH", "")]))
    results = build / "results.xml"
    if results.exists():
        results.unlink()
    proc = run([sys.executable, str(TESTS / "runner.py"), top, module, str(build)], cwd=ROOT, env=env,
               timeout=1800)
    (folder / f"{module}.log").write_text(proc.stdout + proc.stderr)
    for line in (proc.stdout + proc.stderr).splitlines():
        if "CASE " in line:
            print("  " + line.split("CASE ", 1)[1])
    if not results.exists():
        raise RuntimeError(f"{module}: cocotb ended without results (log {folder / (module + '.log')}):\n"
                           f"{proc.stderr[-3000:]}")
    cases = []
    for case in ET.parse(results).getroot().iter("testcase"):
        failed = case.find("failure") is not None or case.find("error") is not None
        name = case.get("name")
        cases.append((name, not failed))
        reason = ""
        if failed:
            node = case.find("failure") if case.find("failure") is not None else case.find("error")
            reason = ": " + (node.get("message") or "").strip().splitlines()[0][:200] if node is not None else ""
        print(f"case {name}: {'pass' if not failed else 'FAIL' + reason}")
    return cases


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "/tmp/dabrel/rtl/bench"))
    ap.add_argument("--lane", default="model", choices=["model", "standin"])
    args = ap.parse_args()
    folder = Path(args.folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    t0, c0 = time.process_time(), cpu_children()
    try:
        cases = reset_test(folder)
        cases += cocotb_run("tb_cdr_cosim", "test_cdr_path", folder, args.lane)
        cases += cocotb_run("tb_rx_logic", "test_logic", folder, args.lane)
    except (RuntimeError, subprocess.TimeoutExpired, OSError) as error:
        print(f"rtl bench could not run: {error}")
        print(f"cpu_s = {time.process_time() - t0 + cpu_children() - c0:.0f}")
        sys.exit(2)
    failed = [name for name, ok in cases if not ok]
    print(f"lane: {args.lane} (the lane the cocotb cases ran on)")
    if failed:
        print("failing cases: " + ", ".join(failed))
    print(f"failures = {len(failed)}")
    print(f"tests = {len(cases)}")
    print(f"cpu_s = {time.process_time() - t0 + cpu_children() - c0:.0f}")


if __name__ == "__main__":
    main()
