import argparse
import json
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from measure import lane as measure  # noqa: E402
from measure.prbs import levels_from_controls  # noqa: E402
from model.compare import (EYES, LANE_SEGMENT, CompareError, compare_lane, pad_eye_at_instant,  # noqa: E402
                           transistor_scan, write_scan)
from model import blocks  # noqa: E402
from model.lane_model import ParamsError, load_params, scan_openings  # noqa: E402
from measure.prbs import levels as prbs_levels, prbs13, segment_controls  # noqa: E402

UI = 400e-12
CYCLE = 3.2e-9
FIRST_EDGE = 1.0e-9
LAUNCH = 0.5e-9
START = FIRST_EDGE + 25e-12


def deck_stimulus(deck):
    """Sent levels and final codes of a lane deck, read back from its rail and code sources.

    Rail bit k of cycle c is the rail source's value just after its launch at
    FIRST_EDGE + c CYCLE + LAUNCH, as the lane bench writes it. The sources may return to any node
    (the lane bench returns them to die ground).
    """
    text = Path(deck).read_text()
    stop = re.search(r"(?m)^tran\s+\S+\s+(\S+)", text)
    if not stop:
        raise CompareError(f"{deck} holds no tran line")
    cycles = int((float(stop.group(1)) - FIRST_EDGE - LAUNCH) // CYCLE)
    bits = {}
    for rail in ("rm", "rl"):
        columns = []
        for k in range(8):
            match = re.search(rf"(?m)^v{rail}{k}\s+\S+\s+\S+\s+pwl\((.*)\)", text)
            if not match:
                raise CompareError(f"{deck} holds no pwl source for {rail}{k}")
            words = match.group(1).replace("{vdd}", "1").split()
            times = np.array(words[0::2], dtype=float)
            values = np.array(words[1::2], dtype=float)
            at = FIRST_EDGE + np.arange(cycles) * CYCLE + LAUNCH + 0.1e-9
            columns.append(values[np.searchsorted(times, at, side="right") - 1] > 0.5)
        bits[rail] = np.stack(columns, axis=1).ravel().astype(int)
    sent = levels_from_controls(bits["rm"], bits["rl"])

    codes = {}
    for prefix, name, width in (("tm", "trim_msb", 5), ("tl", "trim_lsb", 5), ("of", "ofs_trim", 6)):
        value = 0
        for bit in range(width):
            static = re.search(rf"(?m)^rs_{prefix}{bit}\s+static_(hi|lo)\s", text)
            moved = re.search(rf"(?m)^vs_{prefix}{bit}\s+\S+\s+\S+\s+pwl\((.*)\)", text)
            if static:
                value |= (static.group(1) == "hi") << bit
            elif moved:
                value |= (moved.group(1).split()[-1] != "0") << bit
            else:
                raise CompareError(f"{deck} sets no {prefix}{bit}")
        codes[name] = value - (1 << width) if name == "ofs_trim" and value >> (width - 1) else value
    return sent, codes


OWN_PREAMBLE = 64
OWN_TAIL = 16


def own_run(header, netlist, folder):
    """A short transistor lane run of the model's own: PRBS13 from its seed, trims at 16, no logic.

    Returns the folder holding lane.dat, the sent levels and the compared segment.
    """
    bits = prbs13(2 * (OWN_PREAMBLE + LANE_SEGMENT + OWN_TAIL))
    msb, lsb = segment_controls(bits)
    msb = np.concatenate((msb, np.full(-msb.size % 8, msb[-1]))).astype(int)
    lsb = np.concatenate((lsb, np.full(-lsb.size % 8, lsb[-1]))).astype(int)
    tstop = FIRST_EDGE + msb.size // 8 * CYCLE + LAUNCH + 5e-9
    ports = blocks.subckt_ports(ROOT / "analog/lane.sp", "lane")
    lines = blocks.lane_deck(header, netlist, ROOT / "analog/lane.sp", ROOT / "channel/channel.sp",
                             ROOT / "channel/far_end.sp", ports, msb, lsb, tstop, "lane.dat", blocks.STEP_TMAX,
                             "PRBS13 through the lane for the scan comparison")
    blocks.simulate(Path(folder), "lane", lines)
    segment = (OWN_PREAMBLE, OWN_PREAMBLE + LANE_SEGMENT)
    return Path(folder), prbs_levels(bits), segment


def transistor_eyes(wavefile, vdd, sent, segment):
    """Far-end eyes at best phase, pad eyes and samples at the sampling instant, from a lane run."""
    waves = measure.read_waveforms(wavefile)
    needed = ["time", "v(txp)", "v(txn)", "v(farp)", "v(farn)", "v(xl.xsmp.sclk)"]
    missing = [name for name in needed if name not in waves]
    if missing:
        raise CompareError(f"{wavefile} lacks {', '.join(missing)}")
    time = waves["time"]
    pad = waves["v(txp)"] - waves["v(txn)"]
    far = waves["v(farp)"] - waves["v(farn)"]
    pad_eye = measure.eye_scan(time, pad, sent, START + measure.latency(time, pad, sent, START), segment)
    far_eye = measure.eye_scan(time, far, sent, START + measure.latency(time, far, sent, START), segment)
    centre = measure.ui_centre(time, pad, sent, pad_eye, segment)
    # symbol 0's centre lies within the UI that ends at its best sampling instant
    centre -= UI * np.floor((centre - pad_eye.centre(0) + UI) / UI)
    window = (centre + (segment[0] - 0.5) * UI, centre + (segment[1] - 0.5) * UI)
    edges = measure.edges(time, waves["v(xl.xsmp.sclk)"], vdd / 2, rising=False)
    instant = measure.sample_instant(edges, centre, window)
    at_instant = pad_eye_at_instant(time, pad, sent, centre, instant, segment)
    symbols = np.arange(*segment)
    samples = measure.sample(time, pad, centre + symbols * UI + instant)
    far_heights = (far_eye.upper, far_eye.mid, far_eye.lower)
    return {"far": 1e3 * np.asarray(far_heights), "pad": 1e3 * np.asarray(at_instant), "instant_ps": instant * 1e12,
            "samples_mv": 1e3 * samples, "levels": sent[segment[0]:segment[1]]}


def main():
    parser = argparse.ArgumentParser(description="threshold scan on the model against the transistor pad eye")
    parser.add_argument("--params", required=True, help="params.json of a model bench run at the corner")
    parser.add_argument("--lane", help="run folder of a lane bench run at the same corner")
    parser.add_argument("--tail", type=int, default=16, help="symbols the lane bench sent after the compared segment")
    parser.add_argument("--header", help="with --netlist, make a transistor run of our own instead of --lane")
    parser.add_argument("--netlist")
    parser.add_argument("--out", required=True, help="folder for the scan records and the plot")
    parser.add_argument("--corner", required=True)
    args = parser.parse_args()
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    try:
        params = load_params(args.params)
        if args.header and args.netlist:
            lane_folder, sent, segment = own_run(args.header, args.netlist, out / "lane")
            codes = {"trim_msb": blocks.TRIM_NOMINAL, "trim_lsb": blocks.TRIM_NOMINAL, "ofs_trim": 0}
            source = f"a transistor run of our own in {lane_folder} (PRBS13, trims 16, no logic)"
        elif args.lane:
            lane_folder = Path(args.lane)
            sent, codes = deck_stimulus(lane_folder / "lane.sp")
            segment = (sent.size - args.tail - LANE_SEGMENT, sent.size - args.tail)
            source = f"the lane bench run in {lane_folder}"
        else:
            raise CompareError("give --lane, or --header and --netlist for a run of our own")
        trims = (codes["trim_msb"], codes["trim_lsb"])
        found = transistor_eyes(lane_folder / "lane.dat", float(params.get("vdd", 1.2)), sent, segment)
        figures, thresholds, errors, openings = compare_lane(params, sent, segment, trims, found["far"], found["pad"],
                                                             codes["ofs_trim"])
        write_scan(out / "scan_model.json", thresholds, errors, openings,
                   f"model at {args.corner}, trims {trims[0]}/{trims[1]}")
        measured = transistor_scan(found["samples_mv"], found["levels"], thresholds)
        write_scan(out / "scan_lane.json", thresholds, measured, scan_openings(measured, params["threshold_dac_mv"]),
                   f"schematic lane at {args.corner}, pad samples at the sampling instant")
    except (CompareError, ParamsError, blocks.BlockError, measure.MeasureError, OSError, ValueError) as error:
        print(f"scan failed: {error}", file=sys.stderr)
        return 1
    print(f"scan at {args.corner}: model from {args.params}, transistor pad eye (schematic) from {source}, "
          f"both on the lane's symbols {segment[0]} to {segment[1] - 1} at trims {trims[0]}/{trims[1]}, "
          f"ofs_trim {codes['ofs_trim']}")
    print(f"transistor sampling instant {found['instant_ps']:.1f} ps from the pad ui centre")
    for name, value in zip(EYES, found["pad"]):
        print(f"lane_pad_{name}_mv = {value:.4g}")
    for name, value in zip(EYES, found["far"]):
        print(f"lane_far_{name}_mv = {value:.4g}")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    (out / "scan.json").write_text(json.dumps(figures, indent=1) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
