import json
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT / "tb") not in sys.path:
    sys.path.insert(0, str(ROOT / "tb"))

import harness  # noqa: E402


class LogicRunError(RuntimeError):
    pass


def run_selftest(params_path, folder, corner):
    """Full self-test of the RTL closed around the lane model, 2,048 word clocks a scan code.

    Returns a dict: trim_msb, trim_lsb, ofs_trim, mon_phase, flags (name: bool),
    passed, selftest_words (counted by the RTL), step_words (word clocks a step),
    eyes (lower, middle, upper: first and last clean threshold code, or None),
    flips (last flip of each level in ofs_trim codes) and trace, a list of
    (word clock, step, trim_msb, trim_lsb, ofs_trim, thr_code, mon_phase, cal_en)
    at every change of the codes.
    """
    params_path = Path(params_path).resolve()
    if not params_path.exists():
        raise LogicRunError(f"no model parameters at {params_path}")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    result = folder / "selftest.json"
    if result.exists():
        result.unlink()
    runner = harness.build(folder)
    env = {"NELQUO_CORNER": corner, "NELQUO_PARAMS": str(params_path), "NELQUO_OUT": str(folder)}
    passed = harness.run(runner, "test_trim", folder, testcase="selftest_run", extra_env=env)
    if not passed.get("selftest_run") or not result.exists():
        raise LogicRunError(f"the self-test run did not finish, see {folder / 'sim.log'}")
    found = json.loads(result.read_text())
    found["flips"] = {int(level): code for level, code in found["flips"].items()}
    found["eyes"] = {name: tuple(eye) if eye else None for name, eye in found["eyes"].items()}
    found["trace"] = [tuple(entry) for entry in found["trace"]]
    found.pop("steps", None)
    return found


def rail_stream(cycles, seed, folder):
    """Rail bytes of the RTL gearbox and PRBS13 generator from reset in PRBS mission mode.

    seed is the 13-bit PRBS13 seed, b[0] in bit 12 (0x1FFF is the reset seed).
    Returns (rail_msb, rail_lsb), two lists of ints, one byte a clk312 cycle,
    starting with the first half of the word that begins with the seed.
    """
    cycles, seed = int(cycles), int(seed)
    if cycles <= 0:
        raise LogicRunError(f"rail_stream: cycles must be positive, got {cycles}")
    if not 0 < seed < 1 << 13:
        raise LogicRunError(f"rail_stream: seed must be a non-zero 13-bit value, got {seed:#x}")
    try:
        run = harness.icarus("rail_stream", folder, [f"+cycles={cycles}", f"+seed={seed}"])
    except harness.IcarusError as error:
        raise LogicRunError(f"rail_stream: {error}") from None
    found = re.findall(r"^rails ([0-9a-f]{2}) ([0-9a-f]{2})$", run.stdout, re.M)
    if run.returncode or len(found) != cycles:
        raise LogicRunError(f"rail_stream: vvp gave {len(found)} of {cycles} cycles: {run.stderr.strip()}")
    return [int(m, 16) for m, _ in found], [int(l, 16) for _, l in found]


def word_rails(word_list, folder):
    """Rail bytes of the RTL for words given on the word port after reset, with the PRBS13 off.

    Returns (rail_msb, rail_lsb), two lists of ints, two clk312 cycles a word:
    the first half of each word, then its second half.
    """
    word_list = [int(word) for word in word_list]
    if not word_list or len(word_list) > 4096:
        raise LogicRunError(f"word_rails: 1 to 4,096 words are needed, got {len(word_list)}")
    if any(not 0 <= word < 1 << 32 for word in word_list):
        raise LogicRunError("word_rails: a word does not fit in 32 bits")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    listing = folder / "words.hex"
    listing.write_text("".join(f"{word:08x}\n" for word in word_list))
    try:
        run = harness.icarus("rail_stream", folder, [f"+words={listing}", f"+count={len(word_list)}"])
    except harness.IcarusError as error:
        raise LogicRunError(f"word_rails: {error}") from None
    (folder / "rail_stream.log").write_text(run.stdout + run.stderr)
    found = re.findall(r"^rails ([0-9a-f]{2}) ([0-9a-f]{2})$", run.stdout, re.M)
    if run.returncode or len(found) != 2 * len(word_list):
        raise LogicRunError(f"word_rails: vvp gave {len(found)} of {2 * len(word_list)} cycles: "
                            f"{run.stdout[-300:]} {run.stderr.strip()}")
    return [int(m, 16) for m, _ in found], [int(l, 16) for _, l in found]
