#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import lane_codes, run_record  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="table of the logic's codes on the model by corner, from lane runs")
    parser.add_argument("logs", nargs="+", help="command.log of each lane run, one a corner, inside the run's folder")
    parser.add_argument("--run", required=True, help="folder of the signoff run, holding its run_record.json")
    parser.add_argument("--out", default=lane_codes.TABLE)
    args = parser.parse_args()
    try:
        # the commit comes from the run's own record, because HEAD may have moved since the run
        record = run_record.read(args.run)
        if not record["clean"]:
            raise lane_codes.CodesError(f"the run in {args.run} was made from a changed tree at {record['commit']}, "
                                        "so no commit gives its codes")
        folder = Path(args.run).resolve()
        outside = [path for path in args.logs if not Path(path).resolve().is_relative_to(folder)]
        if outside:
            raise lane_codes.CodesError(f"{', '.join(outside)} lie outside the run's folder {args.run}")
        runs = [lane_codes.lane_log(path) for path in args.logs]
        Path(args.out).write_text(lane_codes.table_text(runs, record["commit"]))
        lane_codes.read_table(args.out)
    except (lane_codes.CodesError, run_record.RunRecordError, OSError) as error:
        print(f"lane codes table: {error}", file=sys.stderr)
        return 1
    for corner, codes, _ in runs:
        print(f"{corner}: " + ", ".join(f"{name} {value}" for name, value in codes.items()))
    print(f"commit {record['commit']}, from {Path(args.run) / run_record.NAME}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
