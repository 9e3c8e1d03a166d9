#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import lane as bench  # noqa: E402
from measure import lane as measure  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="far-end eye diagram of a lane run")
    parser.add_argument("folder", help="lane run folder, or a signoff output folder holding one")
    parser.add_argument("--out", default="doc/eye_tt.png")
    parser.add_argument("--title", default="far-end eye, 128-symbol segment")
    parser.add_argument("--rails", help="rail bytes the run applied (default: rails.txt beside the waveforms)")
    args = parser.parse_args()

    # a signoff output folder holds the run folder a few levels down
    path = Path(args.folder) / bench.WAVEFILE
    if not path.exists():
        found = sorted(Path(args.folder).glob(f"**/{bench.WAVEFILE}"))
        path = found[0] if len(found) == 1 else path

    try:
        rails = Path(args.rails) if args.rails else path.parent / "rails.txt"
        if not rails.is_file():
            raise measure.MeasureError(f"no rail file {rails}")
        sent = bench.stimulus(*bench.read_rails(rails))[0]
        waves = measure.read_waveforms(path)
        for name in ("time", "v(farp)", "v(farn)"):
            if name not in waves:
                raise measure.MeasureError(f"{bench.WAVEFILE} lacks {name}")
    except (measure.MeasureError, bench.BenchError, ValueError) as error:
        print(f"plot_eye: {error}", file=sys.stderr)
        return 1

    time = waves["time"]
    far = waves["v(farp)"] - waves["v(farn)"]
    start = bench.FIRST_EDGE + bench.EDGE / 2
    segment = (bench.FIRST, bench.FIRST + bench.SEGMENT)
    try:
        delay = measure.latency(time, far, sent, start)
        eye = measure.eye_scan(time, far, sent, start + delay, segment)
    except measure.MeasureError as error:
        print(f"plot_eye: {error}", file=sys.stderr)
        return 1

    # two UI around each segment symbol, best phase in the middle
    ui = bench.UI
    span = np.linspace(-ui, ui, 161)
    figure, axes = plt.subplots(figsize=(4.8, 3.4), dpi=120)
    for n in range(*segment):
        instants = eye.centre(n) + span
        if instants[0] < time[0] or instants[-1] > time[-1]:
            continue
        axes.plot(1e12 * span, 1e3 * np.interp(instants, time, far), color="tab:blue", linewidth=0.5, alpha=0.4)
    axes.axvline(0, color="tab:red", linewidth=0.8, linestyle="--", label="best phase")
    axes.set_xlabel("time from best phase (ps)")
    axes.set_ylabel("differential voltage (mV)")
    axes.set_title(f"{args.title}\nsmallest eye {1e3 * eye.minimum:.1f} mV", fontsize=9)
    axes.grid(alpha=0.3)
    axes.legend(loc="upper right", fontsize=8)
    figure.tight_layout()
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.out)

    # a 64-colour palette keeps the committed plot small
    from PIL import Image
    Image.open(args.out).convert("RGB").quantize(64).save(args.out, optimize=True)
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
