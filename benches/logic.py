import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tb"))
sys.path.insert(0, str(ROOT))

import harness  # noqa: E402
import trim  # noqa: E402


# the three groups side by side
JOBS = 3


class BenchError(RuntimeError):
    pass


def reset_test(folder):
    """Icarus reset test; returns the count of outputs that were x or z after reset."""
    folder.mkdir(parents=True, exist_ok=True)
    commands = folder / "reset_test.f"
    commands.write_text("+timescale+1ps/1ps\n" + "".join(f"{path}\n" for path in harness.sources()[:-1])
                        + f"{ROOT / 'tb' / 'reset_test.sv'}\n")
    image = folder / "reset_test.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-s", "reset_test", "-o", str(image), "-c", str(commands)],
                           capture_output=True, text=True)
    if build.returncode:
        raise BenchError(f"iverilog failed on the reset test: {build.stderr.strip()}")
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=folder)
    (folder / "reset_test.log").write_text(run.stdout + run.stderr)
    checked = re.search(r"^reset_outputs_checked = (\d+)$", run.stdout, re.M)
    unknown = re.search(r"^reset_unknown_outputs = (\d+)$", run.stdout, re.M)
    if run.returncode or not checked or not unknown or int(checked.group(1)) == 0:
        raise BenchError(f"the reset test did not finish: {run.stdout[-400:]} {run.stderr[-400:]}")
    return int(unknown.group(1)), int(checked.group(1))


def main():
    """Runs every case and the reset test; returns the exit status once the figures are printed.

    Failed cases are a figure, not an error. Anything that stops the cases or the reset test
    from finishing raises, so the bench exits non-zero without figures.
    """
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "bench" / "logic")).resolve()
    print("logic: RTL in Icarus 13 under cocotb, loops closed around the lane model with "
          "tests/cases/model_tt.json (model figures, no corner applies to the logic simulation)")
    found = trim.run_cases("tt", folder / "trim", jobs=JOBS)
    unknown, checked = reset_test(folder / "reset")
    trim.report(found)
    print(f"reset test: {checked} outputs checked after reset with mon_dec and word unknown")
    print(f"reset_unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, trim.TrimError, RuntimeError, OSError, ValueError) as error:
        print(f"logic: {error}", file=sys.stderr)
        sys.exit(1)
