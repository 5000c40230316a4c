"""First-light review F1 and design review T5: the deserialiser's first stage is retimed by logic (the even slicers'
retiming latch), not by inverter delay, and every output holds its level with the clocks stopped. The chain run
(benches/deser_chain.py: two data slicers, the retiming latch, the divider chain and one deser_1to8 on ideal ck/ckb,
PRBS7 of mixed amplitudes, then ck stopped low with clk2g low for 20 ns) at the corner where first light failed and
leakage is largest, ss with doubled wire loads; the bench exits non-zero on any wrong byte, marginal capture, failed
simulation or output that leaves its rail during the stop, and prints the window margins. The other corners and
wire scales are runs by hand (design notes, deserialiser)."""
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def test_chain_run_ss_doubled_wires(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "deser_chain.py"), "--corner", "ss",
                           "--wire-scale", "2", "--folder", str(tmp_path)],
                          cwd=ROOT, text=True, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, timeout=2400)
    print(done.stdout)
    figures = dict(line.split(" = ", 1) for line in done.stdout.splitlines() if " = " in line)
    assert int(float(figures["byte_errors"])) == 0
    assert int(float(figures["bytes_checked"])) > 0
    # T5: clk2g stopped low for 20 ns, every output within 10 % of vdd of its rail, no bit changed
    assert float(figures["stop_ns"]) >= 20.0
    assert int(float(figures["stop_clk2g_level"])) == 0
    assert float(figures["stop_rail_dist_max_mv"]) <= float(figures["stop_rail_limit_mv"])
    assert float(figures["stop_rail_dist_divider_max_mv"]) <= float(figures["stop_rail_limit_mv"])
    assert int(float(figures["stop_bits_changed"])) == 0
    assert 0 < int(float(figures["stop_ones_held"])) < 8, "the held byte must carry both levels"
    assert done.returncode == 0, "the chain run failed (see its output above)"
