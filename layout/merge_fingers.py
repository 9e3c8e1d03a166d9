#!/usr/bin/env python3
"""Join the parallel fingers of Magic's extracted netlist into multi-finger transistors.

Magic writes one transistor a finger: the drawn driver comes out as about 1,500 instances where the
schematic has 50, and a lane on it would cost several times the schematic lane. Fingers that share
model, length, finger width, gate, bulk and the pair of source/drain nets are one device: they
become one instance with w = n * finger, ng = n, and the drain and source areas and perimeters
summed net by net. Resistors, capacitors and every extracted wiring capacitor pass unchanged.

    python3 layout/merge_fingers.py build/magic/driver.spice --out build/extracted/driver_merged.spice
"""
import argparse
import re
import sys
from collections import OrderedDict
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure.lane import MeasureError  # noqa: E402
from measure.supply import spice_number  # noqa: E402

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")


class NetlistError(ValueError):
    pass


def value(text):
    try:
        return spice_number(text)
    except MeasureError:
        raise NetlistError(f"not a number: {text!r}") from None


def parse_mos(line):
    fields = line.split()
    if len(fields) < 6 or fields[5] not in MOS_MODELS:
        raise NetlistError(f"not a transistor line: {line!r}")
    params = {}
    for item in fields[6:]:
        if "=" not in item:
            raise NetlistError(f"parameter without a value in {line!r}")
        key, text = item.split("=", 1)
        params[key.lower()] = text
    for key in ("w", "l"):
        if key not in params:
            raise NetlistError(f"no {key} in {line!r}")
    if params.get("ng", "1") not in ("1", "1.0") or params.get("m", "1") not in ("1", "1.0"):
        raise NetlistError(f"already a multi-finger device: {line!r}")
    return {"name": fields[0], "d": fields[1], "g": fields[2], "s": fields[3], "b": fields[4],
            "model": fields[5], "params": params}


def merge(lines):
    """Return the netlist's lines with parallel fingers joined; raises NetlistError on lines it does not know."""
    out, groups = [], OrderedDict()
    inside = False
    for number, raw in enumerate(lines, 1):
        line = raw.rstrip("\n")
        stripped = line.strip()
        head = stripped.split()[0].lower() if stripped else ""
        if not stripped or stripped.startswith("*"):
            out.append(line)
        elif head == ".subckt":
            if inside:
                raise NetlistError(f"line {number}: nested .subckt")
            inside = True
            out.append(line)
        elif head == ".ends":
            if not inside:
                raise NetlistError(f"line {number}: .ends without .subckt")
            out.extend(write_groups(groups))
            groups.clear()
            inside = False
            out.append(line)
        elif stripped.startswith("+"):
            raise NetlistError(f"line {number}: continuation lines are not expected")
        elif head.startswith("x") and any(model in stripped.split() for model in MOS_MODELS):
            device = parse_mos(stripped)
            p = device["params"]
            key = (device["model"], device["g"], device["b"], tuple(sorted((device["d"], device["s"]))),
                   round(value(p["l"]), 12), round(value(p["w"]), 12), p.get("pre_layout"))
            groups.setdefault(key, []).append(device)
        elif head.startswith("x") or head.startswith("c") or head.startswith("r"):
            out.append(line)
        else:
            raise NetlistError(f"line {number}: unexpected {stripped!r}")
    if inside:
        raise NetlistError("no .ends")
    if groups:
        raise NetlistError("transistors outside a .subckt")
    return out


def write_groups(groups):
    lines = []
    for index, (key, fingers) in enumerate(groups.items()):
        model, gate, bulk, (net_a, net_b), length, finger, pre_layout = key
        area = {net_a: 0.0, net_b: 0.0}
        perimeter = {net_a: 0.0, net_b: 0.0}
        for device in fingers:
            p = device["params"]
            for terminal, a, pe in (("d", "ad", "pd"), ("s", "as", "ps")):
                area[device[terminal]] += value(p.get(a, "0"))
                perimeter[device[terminal]] += value(p.get(pe, "0"))
        n = len(fingers)
        if net_a == net_b:
            # source and drain on one net (a dummy): split its junction evenly
            ad = as_ = area[net_a] / 2
            pd = ps = perimeter[net_a] / 2
        else:
            ad, as_, pd, ps = area[net_a], area[net_b], perimeter[net_a], perimeter[net_b]
        extra = f" pre_layout={pre_layout}" if pre_layout is not None else ""
        lines.append(f"XM{index} {net_a} {gate} {net_b} {bulk} {model} w={n * finger:.6g} l={length:.6g} ng={n} "
                     f"ad={ad:.6g} as={as_:.6g} pd={pd:.6g} ps={ps:.6g}{extra}")
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist")
    parser.add_argument("--out", required=True)
    args = parser.parse_args()
    try:
        text = Path(args.netlist).read_text().splitlines()
        merged = merge(text)
    except (OSError, NetlistError) as error:
        sys.exit(f"merge_fingers: {error}")
    before = sum(1 for line in text if any(model in line.split() for model in MOS_MODELS))
    after = sum(1 for line in merged if any(model in line.split() for model in MOS_MODELS))
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text("* written by layout/merge_fingers.py from " + args.netlist + "\n" + "\n".join(merged) + "\n")
    print(f"{args.out}: {before} fingers joined into {after} transistors")


if __name__ == "__main__":
    main()
