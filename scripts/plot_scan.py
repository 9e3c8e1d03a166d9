#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from model.compare import EYES, CompareError, read_scan  # noqa: E402


def draw(records, out, title):
    figure, axis = plt.subplots(figsize=(7, 4.5))
    styles = ("-", "--", ":")
    for record, style in zip(records, styles):
        openings = ", ".join(f"{value:.0f}" for value in record["openings_mv"])
        for eye, errors, colour in zip(EYES, record["errors"], ("C0", "C1", "C2")):
            # a clean code is drawn at half a count so that it shows on the log axis
            shown = np.where(errors > 0, errors, 0.5)
            label = f"{record['label']}, {eye} eye" + (f" (openings {openings} mV)" if eye == "upper" else "")
            axis.step(record["threshold_mv"], shown, where="mid", linestyle=style, color=colour, label=label)
    axis.set_yscale("log")
    axis.set_xlabel("threshold (mV, differential at the pad)")
    axis.set_ylabel("mismatches per code under each eye (clean at 0.5)")
    axis.set_title(title)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=7, loc="upper center", bbox_to_anchor=(0.5, -0.2), ncol=1)
    figure.tight_layout()
    figure.savefig(out, dpi=120, bbox_inches="tight")
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description="margin scan, mismatches against threshold code")
    parser.add_argument("records", nargs="+", help="scan records (scan_*.json) left in a run folder, at most three")
    parser.add_argument("--out", default=ROOT / "doc/margin_scan.png")
    parser.add_argument("--title", required=True, help="names the run and says model, schematic or extracted")
    args = parser.parse_args()
    try:
        if len(args.records) > 3:
            raise CompareError("at most three scan records fit one plot")
        records = [read_scan(path) for path in args.records]
        draw(records, args.out, args.title)
    except (CompareError, OSError) as error:
        print(f"plot_scan: {error}", file=sys.stderr)
        return 1
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
