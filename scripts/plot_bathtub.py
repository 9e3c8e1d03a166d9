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

from model.bathtub import TARGET_LOG10, BathtubError, best_phase, read_bathtub, width  # noqa: E402


def draw(record, out, title, floor):
    phases, rate = record["phase_ps"], record["log10_ber"]
    best, lowest = best_phase(phases, rate)
    span = width(phases, rate)

    figure, axis = plt.subplots(figsize=(6, 4))
    label = f"{record['label']}, {record['noise_mv']:g} mV rms noise, {record['jitter_ps']:g} ps rms jitter"
    axis.plot(phases, np.maximum(rate, floor), color="C0", label=label)
    axis.axhline(TARGET_LOG10, color="C3", linestyle="--", linewidth=0.8,
                 label=f"1e{TARGET_LOG10:g}, width {span:.0f} ps")
    axis.plot([best], [max(lowest, floor)], "o", color="C1", label=f"best phase {best:g} ps, 1e{lowest:.1f}")
    axis.set_xlabel("sampling phase from the far-end symbol boundary (ps)")
    axis.set_ylabel(f"log10 bit error rate (shown down to {floor:g})")
    axis.set_ylim(floor - 1, 0.5)
    axis.set_title(title, fontsize=9)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=7, loc="upper center", bbox_to_anchor=(0.5, -0.16))
    figure.tight_layout()
    figure.savefig(out, dpi=120, bbox_inches="tight")
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description="far-end bathtub, estimated error rate against sampling phase")
    parser.add_argument("record", help="bathtub.json left in a model bench run folder")
    parser.add_argument("--out", required=True)
    parser.add_argument("--title", required=True, help="names the run and says model, schematic or extracted")
    parser.add_argument("--floor", type=float, default=-40.0, help="lowest log10 drawn")
    args = parser.parse_args()
    try:
        draw(read_bathtub(args.record), args.out, args.title, args.floor)
    except (BathtubError, OSError) as error:
        print(f"plot_bathtub: {error}", file=sys.stderr)
        return 1
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
