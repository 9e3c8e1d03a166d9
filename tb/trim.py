import argparse
import json
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tb"))
sys.path.insert(0, str(ROOT))

import harness  # noqa: E402

CORNERS = ("tt", "ss", "ff")

# cases in groups that run side by side, each group one simulator at a time
GROUPS = (
    ("nominal", "results_cleared_at_new_start"),
    ("offset_out_of_range", "mon_dec_stuck_low", "slot_swap", "slot_late", "position_stuck",
     "lock_step_timeout", "offset_during_level_trim", "offset_effect_on_level_trim", "ss_convergence"),
    ("reset_mid_sequence", "python_twin", "prbs_known_answer", "gearbox_order", "registers_read_and_write",
     "reset_values"),
)
CASES = tuple(name for group in GROUPS for name in group)

# cases that need no model; the last four run only when named, on a level table in place of the model
EXTRA = ("loops_against_twin", "level_flags_on_a_level_table", "offset_flag_with_decisions_low",
         "lock_timeout_with_decisions_low")
WITHOUT_MODEL = ("prbs_known_answer", "gearbox_order", "registers_read_and_write", "reset_values") + EXTRA


class TrimError(RuntimeError):
    pass


def params_path(corner):
    path = ROOT / "tests" / "cases" / f"model_{corner}.json"
    if not path.exists():
        raise TrimError(f"{path.relative_to(ROOT)} is missing, the model's parameters at {corner}")
    return path


def run_group(corner, params, cases, folder):
    """Run cases in one simulator; returns {case: passed}."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    runner = harness.build(folder)
    env = {"NELQUO_CORNER": corner, "NELQUO_PARAMS": str(params), "NELQUO_OUT": str(folder)}
    passed = {}
    for module, names in (("test_trim", [c for c in cases if c not in WITHOUT_MODEL]),
                          ("test_logic", [c for c in cases if c in WITHOUT_MODEL])):
        if names:
            passed.update(harness.run(runner, module, folder, testcase=names, extra_env=env,
                                      log_name=f"{module}.log"))
    return passed


def run_cases(corner, out, cases=CASES, jobs=3, params=None):
    """Run the trim cases at a corner; returns a list of (case, passed, line)."""
    params = Path(params).resolve() if params else params_path(corner)
    if "ss_convergence" in cases:
        params_path("ss")
    out = Path(out).resolve()
    groups = [[name for name in group if name in cases] for group in GROUPS]
    groups.append([name for name in cases if name in EXTRA])
    groups = [group for group in groups if group]
    commands = []
    for index, group in enumerate(groups):
        folder = out / f"group{index}"
        commands.append((folder, [sys.executable, str(Path(__file__).resolve()), "--worker", "--corner", corner,
                                  "--params", str(params), "--cases", ",".join(group), "--out", str(folder)]))

    def launch(item):
        folder, command = item
        folder.mkdir(parents=True, exist_ok=True)
        with open(folder / "worker.log", "w") as log:
            return subprocess.run(command, stdout=log, stderr=subprocess.STDOUT).returncode

    with ThreadPoolExecutor(max_workers=max(1, min(jobs, 3))) as pool:
        codes = list(pool.map(launch, commands))

    found = []
    for (folder, _), group, code in zip(commands, groups, codes):
        if code:
            raise TrimError(f"the simulator of {', '.join(group)} did not finish (see {folder / 'worker.log'})")
        passed = json.loads((folder / "results.json").read_text())
        for name in group:
            entry = folder / f"case_{name}.json"
            if name not in passed:
                raise TrimError(f"case {name} has no result in {folder}")
            if not entry.exists():
                found.append((name, False, f"{name}: did not reach its check (see the logs in {folder})"))
                continue
            data = json.loads(entry.read_text())
            found.append((name, passed[name] and data["passed"], data["line"]))
    return found


def report(found):
    failures = sum(1 for _, passed, _ in found if not passed)
    for name, passed, line in found:
        print(f"case {name}: {'pass' if passed else 'MISS'}: {line}")
    print(f"failures = {failures}")
    print(f"cases = {len(found)}")
    return failures


def main():
    parser = argparse.ArgumentParser(description="level and offset loops of the logic under cocotb on the model")
    parser.add_argument("--corner", default="tt", choices=CORNERS)
    parser.add_argument("--out", default=None)
    parser.add_argument("--cases", default=",".join(CASES))
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--params", help="model parameters, default tests/cases/model_CORNER.json")
    parser.add_argument("--worker", action="store_true", help=argparse.SUPPRESS)
    args = parser.parse_args()
    cases = [name for name in args.cases.split(",") if name]
    unknown = [name for name in cases if name not in CASES + EXTRA and name != "selftest_run"]
    if unknown:
        raise TrimError(f"unknown cases: {', '.join(unknown)}")
    out = Path(args.out or ROOT / "build" / "trim" / args.corner)

    if args.worker:
        params = Path(args.params) if args.params else params_path(args.corner)
        passed = run_group(args.corner, params, cases, out)
        (out / "results.json").write_text(json.dumps(passed))
        return

    print(f"trim: logic RTL in Icarus under cocotb, closed around the lane model with the parameters "
          f"of tests/cases/model_{args.corner}.json (model figures)")
    report(run_cases(args.corner, out, cases, args.jobs, args.params))


if __name__ == "__main__":
    try:
        main()
    except (TrimError, RuntimeError, OSError, ValueError) as error:
        print(f"trim: {error}", file=sys.stderr)
        sys.exit(1)
