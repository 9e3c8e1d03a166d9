import json
import os
import re
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

from cocotb.triggers import FallingEdge, RisingEdge

ROOT = Path(__file__).resolve().parent.parent
TOP = "nelquo_harness"
PERIOD_PS = 3200

# register map, as in rtl/nelquo_pkg.sv
CONTROL = 0x00
STATUS = 0x01
FLAGS = 0x02
TRIM = 0x03
OFFSET = 0x04
THRESHOLD = 0x05
PHASE = 0x06
LATENCY = 0x07
DWELL = 0x08
WORDS_LOW = 0x09
WORDS_HIGH = 0x0A
EYE_LOWER = 0x0B
EYE_MIDDLE = 0x0C
EYE_UPPER = 0x0D
FLIPS_OUTER = 0x0E
FLIPS_INNER = 0x0F
PRBS_SEED = 0x10
IDENTITY = 0x3F

FLAG_NAMES = ("offset_range", "lock_timeout", "check_error", "trim_range", "level_order",
              "eye_closed", "step_timeout")
STEP_NAMES = ("idle", "offset", "lock", "level", "scan")


def sources():
    listed = (ROOT / "rtl" / "files.f").read_text().split()
    return [ROOT / name for name in listed] + [ROOT / "tb" / "nelquo_harness.sv"]


class IcarusError(RuntimeError):
    pass


def icarus(top, folder, plusargs=()):
    """Build tb/<top>.sv over the RTL with Icarus and run it in folder; returns the vvp result."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    commands = folder / f"{top}.f"
    commands.write_text("+timescale+1ps/1ps\n" + "".join(f"{path}\n" for path in sources()[:-1])
                        + f"{ROOT / 'tb' / (top + '.sv')}\n")
    image = folder / f"{top}.vvp"
    build_run = subprocess.run(["iverilog", "-g2012", "-s", top, "-o", str(image), "-c", str(commands)],
                               capture_output=True, text=True)
    if build_run.returncode:
        raise IcarusError(f"iverilog failed on {top}: {build_run.stderr.strip()}")
    return subprocess.run(["vvp", "-n", str(image), *plusargs], capture_output=True, text=True, cwd=folder)


def build(folder):
    from cocotb_tools.runner import get_runner
    runner = get_runner("icarus")
    runner.build(sources=sources(), hdl_toplevel=TOP, build_args=["-g2012"], build_dir=folder, always=True,
                 timescale=("1ps", "1ps"), log_file=Path(folder) / "build.log")
    return runner


def run(runner, module, folder, testcase=None, extra_env=None, log_name="sim.log"):
    """Run cocotb tests of module; returns {test name: passed}."""
    folder = Path(folder).resolve()
    # the runner passes sys.path on as PYTHONPATH
    for path in (str(ROOT), str(ROOT / "tb")):
        if path not in sys.path:
            sys.path.insert(0, path)
    env = dict(extra_env or {})
    xml = folder / f"{module}_results.xml"
    if xml.exists():
        xml.unlink()
    runner.test(test_module=module, hdl_toplevel=TOP, build_dir=folder, test_dir=folder,
                testcase=testcase, extra_env=env, results_xml=str(xml), log_file=folder / log_name)
    return read_results(xml)


def read_results(xml):
    if not Path(xml).exists():
        raise RuntimeError(f"no cocotb results in {xml}, the simulation did not finish")
    results = {}
    for case in ElementTree.parse(xml).getroot().iter("testcase"):
        failed = case.find("failure") is not None or case.find("error") is not None
        results[case.get("name")] = not failed
    return results


async def reset(dut, cycles=4):
    await FallingEdge(dut.clk312)
    dut.rst_n.value = 0
    for _ in range(cycles):
        await FallingEdge(dut.clk312)
    dut.rst_n.value = 1


async def write_register(dut, address, value):
    await FallingEdge(dut.clk312)
    dut.reg_addr.value = address
    dut.reg_wdata.value = value
    dut.reg_wr.value = 1
    await FallingEdge(dut.clk312)
    dut.reg_wr.value = 0


async def read_register(dut, address):
    await FallingEdge(dut.clk312)
    dut.reg_addr.value = address
    await RisingEdge(dut.clk312)
    await FallingEdge(dut.clk312)
    return int(dut.reg_rdata.value)


def unpack(probe):
    """Fields of the harness probe word."""
    return {
        "cal_en": probe & 1,
        "mon_phase": (probe >> 1) & 3,
        "ofs_trim": signed6((probe >> 3) & 0x3F),
        "thr_code": (probe >> 9) & 0x7F,
        "trim_lsb": (probe >> 16) & 0x1F,
        "trim_msb": (probe >> 21) & 0x1F,
        "rail_lsb": (probe >> 26) & 0xFF,
        "rail_msb": (probe >> 34) & 0xFF,
        "busy": (probe >> 42) & 1,
        "step": (probe >> 43) & 7,
    }


def signed6(code):
    return code - 64 if code & 0x20 else code


def reset_latency():
    """Latency register at reset, from the LATENCY_PH constants of the package."""
    text = (ROOT / "rtl" / "nelquo_pkg.sv").read_text()
    value = 0
    for phase in range(4):
        match = re.search(rf"LATENCY_PH{phase}\s*=\s*(\d+)\s*;", text)
        if not match:
            raise RuntimeError(f"rtl/nelquo_pkg.sv sets no LATENCY_PH{phase}")
        value |= int(match.group(1)) << (4 * phase)
    return value


def record(name, passed, line, data=None):
    """Write a case's result for the bench when NELQUO_OUT is set, then fail the test on a miss."""
    folder = os.environ.get("NELQUO_OUT")
    if folder:
        Path(folder).mkdir(parents=True, exist_ok=True)
        entry = {"case": name, "passed": bool(passed), "line": line, "data": data or {}}
        (Path(folder) / f"case_{name}.json").write_text(json.dumps(entry, indent=1, default=str))
    assert passed, line
