#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import instant  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="table of the monitor's sampling instant by corner, from lane runs")
    parser.add_argument("logs", nargs="+", help="command.log of each lane run, one a corner")
    parser.add_argument("--commit", required=True, help="commit that the lane runs were made at")
    parser.add_argument("--out", default=instant.TABLE)
    args = parser.parse_args()
    try:
        runs = [instant.lane_log(path) for path in args.logs]
        text = instant.table_text(runs, args.commit)
        Path(args.out).write_text(text)
        instant.read_table(args.out)
    except (instant.InstantError, OSError) as error:
        print(f"monitor instant table: {error}", file=sys.stderr)
        return 1
    for corner, value, _ in runs:
        print(f"{corner}: {value:+.1f} ps")
    return 0


if __name__ == "__main__":
    sys.exit(main())
