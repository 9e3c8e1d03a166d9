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


def draw(records, out, title, floor):
    figure, axis = plt.subplots(figsize=(6, 4))
    for colour, record in zip(("C0", "C1", "C2"), records):
        phases, rate = record["phase_ps"], record["log10_ber"]
        best, lowest = best_phase(phases, rate)
        span = width(phases, rate)
        label = (f"{record['label']}: best {best:g} ps, 1e{lowest:.1f}, {span:.0f} ps wide at 1e{TARGET_LOG10:g}")
        axis.plot(phases, np.maximum(rate, floor), color=colour, label=label)
        axis.plot([best], [max(lowest, floor)], "o", color=colour)
    noise = {record["noise_mv"] for record in records}
    jitter = {record["jitter_ps"] for record in records}
    axis.axhline(TARGET_LOG10, color="C3", linestyle="--", linewidth=0.8,
                 label=f"1e{TARGET_LOG10:g}; {', '.join(f'{n:g}' for n in sorted(noise))} mV rms noise, "
                       f"{', '.join(f'{j:g}' for j in sorted(jitter))} ps rms jitter")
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
    parser.add_argument("records", nargs="+", help="bathtub.json left in model bench run folders, at most three")
    parser.add_argument("--out", required=True)
    parser.add_argument("--title", required=True, help="names the run and says model, schematic or extracted")
    parser.add_argument("--floor", type=float, default=-40.0, help="lowest log10 drawn")
    args = parser.parse_args()
    try:
        if len(args.records) > 3:
            raise BathtubError("at most three records fit one plot")
        draw([read_bathtub(path) for path in args.records], args.out, args.title, args.floor)
    except (BathtubError, OSError) as error:
        print(f"plot_bathtub: {error}", file=sys.stderr)
        return 1
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
