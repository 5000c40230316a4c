"""First-light review F1: the deserialiser's first stage is retimed by logic (the even slicers' retiming latch), not
by inverter delay. The chain run (benches/deser_chain.py: two data slicers, the retiming latch, the divider chain and
one deser_1to8 on ideal ck/ckb, PRBS7 of mixed amplitudes) at the corner where first light failed, ss with doubled
wire loads; the bench exits non-zero on any wrong byte, marginal capture or failed simulation, and prints the
window margins. The other corners and wire scales are runs by hand (doc/notes.md, deserialiser)."""
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def test_chain_run_ss_doubled_wires(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "deser_chain.py"), "--corner", "ss",
                           "--wire-scale", "2", "--folder", str(tmp_path)],
                          cwd=ROOT, text=True, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, timeout=1800)
    print(done.stdout)
    assert done.returncode == 0, "the chain run failed (see its output above)"
    figures = dict(line.split(" = ", 1) for line in done.stdout.splitlines() if " = " in line)
    assert int(float(figures["byte_errors"])) == 0
    assert int(float(figures["bytes_checked"])) > 0
