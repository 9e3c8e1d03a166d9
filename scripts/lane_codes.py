#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import lane_codes  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="table of the logic's codes on the model by corner, from lane runs")
    parser.add_argument("logs", nargs="+", help="command.log of each lane run, one a corner")
    parser.add_argument("--commit", required=True, help="commit that the lane runs were made at")
    parser.add_argument("--out", default=lane_codes.TABLE)
    args = parser.parse_args()
    try:
        runs = [lane_codes.lane_log(path) for path in args.logs]
        Path(args.out).write_text(lane_codes.table_text(runs, args.commit))
        lane_codes.read_table(args.out)
    except (lane_codes.CodesError, OSError) as error:
        print(f"lane codes table: {error}", file=sys.stderr)
        return 1
    for corner, codes, _ in runs:
        print(f"{corner}: " + ", ".join(f"{name} {value}" for name, value in codes.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
