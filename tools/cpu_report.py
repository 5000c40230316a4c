"""CPU seconds per bench run of a sign-off run, and their total (design review R7).

Reads the logs that `signoff run` leaves under build/signoff/dabrel/spec/BENCH/POINT/ and lists each run's printed
`cpu_s`. A run that printed no cpu_s (the plain decks: ngspice prints no CPU time there) is listed as such, never
counted as zero; the total is over the runs that printed one.
"""
import re
import sys
from pathlib import Path


def main(folder):
    spec = Path(folder) / "spec"
    if not spec.is_dir():
        print(f"cpu report: {spec} is missing (the sign-off run did not leave its benches' logs)")
        return 1
    total, rows = 0.0, []
    for run in sorted(p for p in spec.glob("*/*") if p.is_dir()):
        found, per_ui = None, None
        for log in run.glob("*.log"):
            text = log.read_text(errors="replace")
            for match in re.finditer(r"(?m)^cpu_s = ([0-9.eE+-]+)$", text):
                found = float(match[1])
            for match in re.finditer(r"(?m)^cpu_s_per_ui = ([0-9.eE+-]+)$", text):
                per_ui = float(match[1])  # the lane bench: CPU seconds a simulated UI, all in (R7: at most 1)
        rows.append((f"{run.parent.name}/{run.name}", found, per_ui))
        total += found or 0.0
    print("CPU seconds per bench run (design review R7: the whole CI run stays within 200 CPU-minutes):")
    for name, value, per_ui in rows:
        print(f"  {name}: " + (f"{value:.0f} s" if value is not None else "no cpu_s printed")
              + (f" ({per_ui:.2f} CPU-s a UI)" if per_ui is not None else ""))
    print(f"  total of the runs that printed cpu_s: {total:.0f} s ({total / 60:.1f} CPU-minutes)")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/dabrel"))
