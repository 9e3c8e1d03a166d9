#!/usr/bin/env python3
import argparse
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

STEP_NAMES = ("idle", "offset", "lock", "level", "scan")
COLUMNS = ("words", "step", "trim_msb", "trim_lsb", "ofs_trim", "thr_code", "mon_phase", "cal_en")


def read_trace(path):
    try:
        data = json.loads(Path(path).read_text())
        rows = data["trace"]
    except (OSError, ValueError, KeyError) as error:
        raise ValueError(f"{path}: no readable trace ({error})") from error
    if not rows or any(len(row) != len(COLUMNS) for row in rows):
        raise ValueError(f"{path}: the trace is empty or its rows are not {len(COLUMNS)} wide")
    columns = {name: [row[i] for row in rows] for i, name in enumerate(COLUMNS)}
    if any(b < a for a, b in zip(columns["words"], columns["words"][1:])):
        raise ValueError(f"{path}: word clocks run backwards")
    return data, columns


def staircase(words, values, end):
    x, y = [], []
    for i, value in enumerate(values):
        stop = words[i + 1] if i + 1 < len(words) else end
        x += [words[i], stop]
        y += [value, value]
    return x, y


def main():
    parser = argparse.ArgumentParser(description="trim and offset codes against word clocks in one self-test")
    parser.add_argument("trace", help="trace_nominal.json from make trim")
    parser.add_argument("--out", default="doc/training_trace.png")
    parser.add_argument("--run", default="make trim CORNER=tt, case nominal")
    args = parser.parse_args()
    try:
        data, columns = read_trace(args.trace)
    except ValueError as error:
        print(f"plot_training: {error}", file=sys.stderr)
        return 1

    words = columns["words"]
    steps = data.get("steps", {})
    end = words[-1] + 1

    # offset calibration and level trim only, the scan has its own figure
    level_end = next((w for w, s in zip(words, columns["step"]) if s == STEP_NAMES.index("scan")), end)
    figure, axes = plt.subplots(3, 1, figsize=(7.0, 6.0), dpi=120, sharex=True)
    for name, axis in (("trim_msb", axes[0]), ("trim_lsb", axes[0]), ("ofs_trim", axes[1]), ("thr_code", axes[2])):
        x, y = staircase(words, columns[name], end)
        keep = [i for i, value in enumerate(x) if value <= level_end]
        axis.plot([x[i] for i in keep], [y[i] for i in keep], linewidth=0.8, label=name)
    axes[0].set_ylabel("trim code")
    axes[0].legend(loc="upper right", fontsize=8)
    axes[1].set_ylabel("ofs_trim")
    axes[2].set_ylabel("thr_code")
    axes[2].set_xlabel("word clocks from the start of the self-test")
    for axis in axes:
        axis.grid(alpha=0.3)
    spent = ", ".join(f"{name} {count}" for name, count in steps.items())
    figure.suptitle(f"self-test on the model at {data.get('corner', '?')} ({args.run}), model\n"
                    f"word clocks by step: {spent}", fontsize=9)
    figure.tight_layout()
    figure.savefig(args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
