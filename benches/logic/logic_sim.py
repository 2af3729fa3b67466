# ==========================================================================
# logic_sim.py  Icarus build and one case of the logic bench
# ==========================================================================

import json
import sys
from pathlib import Path

from cocotb_tools.runner import get_runner

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
TOP = "logic_tb"
TIMESCALE = ("1ps", "1fs")

# The runner hands this process's sys.path to the simulator's Python
for folder in (ROOT, HERE):
    if str(folder) not in sys.path:
        sys.path.insert(0, str(folder))


class BenchError(RuntimeError):
    pass


def sources():
    files = sorted((ROOT / "rtl").glob("*.sv"))
    if not files:
        raise BenchError(f"no SystemVerilog sources in {ROOT / 'rtl'}")
    return files + [HERE / "logic_tb.sv"]


def build(folder, rtl_sources=None):
    """Compile the logic and its testbench shell into folder/sim_build."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    runner = get_runner("icarus")
    try:
        runner.build(sources=rtl_sources or sources(), hdl_toplevel=TOP,
                     build_dir=folder / "sim_build", timescale=TIMESCALE, always=True,
                     log_file=folder / "build.log")
    except (SystemExit, Exception) as error:
        raise BenchError(f"Icarus build failed, see {folder / 'build.log'}: {error}") from None
    return folder / "sim_build"


def simulate(spec, folder, build_dir):
    """Run one case; returns its result, or raises when the simulation gives none."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    result_path = folder / "result.json"
    if result_path.exists():
        result_path.unlink()
    runner = get_runner("icarus")
    try:
        runner.test(test_module="logic_cases", hdl_toplevel=TOP, hdl_toplevel_lang="verilog",
                    build_dir=build_dir,
                    test_dir=folder, results_xml=str(folder / "results.xml"),
                    log_file=folder / "sim.log", timescale=TIMESCALE,
                    extra_env={"LOGIC_CASE": json.dumps(spec), "LOGIC_RESULT": str(result_path)})
    except (SystemExit, Exception):
        pass
    if not result_path.is_file():
        raise BenchError(f"case {spec['name']} gave no result, see {folder / 'sim.log'}")
    try:
        return json.loads(result_path.read_text())
    except json.JSONDecodeError as error:
        raise BenchError(f"case {spec['name']}: unreadable result: {error}") from None
