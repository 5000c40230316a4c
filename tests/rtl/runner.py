"""Build the logic with Icarus and run cocotb test modules on it (used by benches/rtl.py)."""
import os
import sys
from pathlib import Path

from cocotb_tools.runner import get_runner

ROOT = Path(__file__).resolve().parents[2]
RTL = ROOT / "rtl"
HERE = Path(__file__).resolve().parent


def sources(top):
    if top == "tb_cdr_cosim":
        files = [ROOT / line.strip() for line in (RTL / "cdr_cosim.f").read_text().split() if line.strip()]
        return files + [HERE / "tb_cdr_cosim.sv"]
    files = [ROOT / line.strip() for line in (RTL / "rx_logic.f").read_text().split() if line.strip()]
    return files + [HERE / "tb_rx_logic.sv"]


def run(top, module, build_dir, testcase=None, extra_env=None, results=None):
    runner = get_runner("icarus")
    runner.build(verilog_sources=sources(top), hdl_toplevel=top, build_dir=build_dir, always=True,
                 build_args=["-g2012"], timescale=("1ps", "1ps"))
    return runner.test(hdl_toplevel=top, test_module=module, build_dir=build_dir, test_dir=build_dir,
                       testcase=testcase, extra_env=extra_env or {}, results_xml=results,
                       test_filter=os.environ.get("COCOTB_TEST_FILTER"))


if __name__ == "__main__":
    top, module, build = sys.argv[1], sys.argv[2], sys.argv[3]
    sys.path.insert(0, str(HERE))
    os.environ["PYTHONPATH"] = os.pathsep.join([str(HERE), str(ROOT), os.environ.get("PYTHONPATH", "")])
    run(top, module, build, testcase=sys.argv[4] if len(sys.argv) > 4 else None)
