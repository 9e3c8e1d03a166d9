#!/usr/bin/env python3
import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import instant as monitor  # noqa: E402
from measure import lane as lane_measure  # noqa: E402
from measure import levels as measure  # noqa: E402
from measure import ngspice as spice  # noqa: E402
from measure.prbs import prbs13, segment_controls  # noqa: E402
from model.loops import run_level_loop  # noqa: E402

UI = 400e-12
EDGE = 50e-12
START = 1e-9
LEAD = 8
FITTED = 72
PRE, POST = 3, 8
TAIL_TIME = 1.3e-9
TSTEP, TMAX = 10e-12, 20e-12
SUBSTEPS = 4

# 400 ohm is about the on resistance of the mux's 3u/4u output inverter, 1 kohm that of a logic cell
DATA_OHMS = 400
TRIM_OHMS = 1000

SAMPLER_OFFSET_MV = 15.0
THRESHOLD_STEP_MV = 6.25
THRESHOLD_ZERO = 64
OFFSET_TRIM_STEP_MV = 2.0

# (msb, lsb) of the levels -3, -1, +1, +3
SYMBOLS = ((0, 0), (0, 1), (1, 0), (1, 1))
NOMINAL = (measure.TRIM_NOMINAL, measure.TRIM_NOMINAL)
CHECK_POINTS = ((0, 0), (31, 31), (0, 31), (31, 0))
REPEAT_LIMIT_V = 50e-6

SOURCES = ("xsrcp_l", "xsrcp_ma", "xsrcp_mb")   # the schematic's; an extracted driver names its own


def margin_vectors(sources):
    return [f"@n.xdrv.{name}.nsg13_lv_pmos[{p}]" for name in sources for p in ("vds", "vdss")]


def dc_vectors(sources):
    return ["v(index)", "v(txp)", "v(txn)", "i(vvdd_drv)", "i(vvdd_bias)"] + margin_vectors(sources)


DC_VECTORS = dc_vectors(SOURCES)


def source_devices(text):
    """Instance names of the driver's pmos current sources (gate on pgate, one end on vdd), lower case.

    The schematic has three; Magic renumbers the devices of an extracted driver, so they are found
    by their nets."""
    found, inside = [], False
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt":
            inside = len(words) > 1 and words[1].lower() == "driver"
        elif head == ".ends":
            inside = False
        elif inside and head.startswith("x") and "sg13_lv_pmos" in [w.lower() for w in words]:
            if len(words) < 6:
                raise BenchError(f"short transistor line in the driver: {line.strip()}")
            drain, gate, source = (w.lower() for w in words[1:4])
            if gate == "pgate" and "vdd" in (drain, source) and drain != source:
                found.append(head)
    if not found:
        raise BenchError("the driver subcircuit has no pmos source with its gate on pgate")
    return tuple(found)
TRAN_VECTORS = ["v(txp)", "v(txn)", "v(farp)", "v(farn)"]


class BenchError(RuntimeError):
    pass


def setting():
    names = {"header": "SIGNOFF_HEADER", "netlist": "SIGNOFF_NETLIST", "folder": "SIGNOFF_DIR", "vdd": "SIGNOFF_VDD"}
    missing = [variable for variable in names.values() if not os.environ.get(variable)]
    if missing:
        raise BenchError(f"environment variable {', '.join(missing)} is not set")
    found = {key: os.environ[variable] for key, variable in names.items()}
    found["folder"] = Path(found["folder"]).resolve()
    found["vdd"] = float(found["vdd"])
    found["corner"] = os.environ.get("SIGNOFF_CORNER", "unnamed")
    for key in ("header", "netlist"):
        if not Path(found[key]).is_file():
            raise BenchError(f"{found[key]} does not exist")
    return found


def ideal_elements(text):
    """Element lines inside subcircuits that are no kit device, resistor or capacitor."""
    found = []
    inside = None
    for line in text.splitlines():
        words = line.split()
        word = words[0].lower() if words else ""
        if word == ".subckt":
            inside = words[1]
        elif word.startswith(".ends"):
            inside = None
        elif inside and word and word[0] in "abefghiostuvw":
            found.append(f"{inside}: {line.strip()}")
    return found


SURROUNDINGS = ("predrv", "bias", "pad_esd")


def surroundings(text):
    """Schematics of the pre-drivers, bias and pads that the netlist does not hold. The driver's own
    configuration (signoff/driver.toml) hands the bench the driver alone, and the bench then takes
    its surroundings from analog/, as the lane sends them."""
    return [ROOT / "analog" / f"{cell}.sp" for cell in SURROUNDINGS
            if not re.search(rf"(?im)^\.subckt\s+{cell}\b", text)]


def check_netlist(header, netlist):
    """What the run is made of, refused unless it is the kit's transistors at a named corner."""
    text = Path(netlist).read_text()
    text += "".join("\n" + path.read_text() for path in surroundings(text))
    for cell in ("predrv", "driver", "bias", "pad_esd"):
        if not re.search(rf"(?im)^\.subckt\s+{cell}\b", text):
            raise BenchError(f"{netlist} holds no subcircuit {cell}")
    if not re.search(r"(?i)\bsg13_lv_[np]mos\b", text):
        raise BenchError(f"{netlist} holds no sg13_lv transistor")
    ideal = ideal_elements(text)
    if ideal:
        raise BenchError("the netlist holds ideal elements, so it is no transistor driver:\n" + "\n".join(ideal[:10]))
    header_text = Path(header).read_text()
    corner = re.search(r"(?im)cornerMOSlv\.lib\s+(mos_\w+)", header_text)
    if not corner:
        raise BenchError(f"{header} selects no sg13g2 MOS corner")
    seed = re.search(r"(?im)^\.option\s+seed\s*=\s*(\d+)", header_text)
    mismatch = corner.group(1).endswith("_mismatch")
    return corner.group(1), (f"mismatch seed {seed.group(1)}" if mismatch and seed else
                             "mismatch, seed not given" if mismatch else "no mismatch")


def code_bits(code):
    return [(code >> bit) & 1 for bit in range(5)]


def index_table(values):
    """pwl pairs of one bit over the sweep index, one point per code pair."""
    return ", ".join(f"{k}, {value}" for k, value in enumerate(values))


def pwl(bits):
    pairs = [f"0 {{vdd*{bits[0]}}}"]
    for n in range(1, len(bits)):
        if bits[n] != bits[n - 1]:
            edge = START + n * UI
            pairs.append(f"{edge - EDGE / 2:.6g} {{vdd*{bits[n - 1]}}}")
            pairs.append(f"{edge + EDGE / 2:.6g} {{vdd*{bits[n]}}}")
    return "pwl(" + " ".join(pairs) + ")"


def pattern():
    count = LEAD + FITTED + PRE
    msb, lsb = segment_controls(prbs13(2 * count))
    return msb.astype(int), lsb.astype(int)


def sweep_points(points, transient_trims):
    """Sweep index rows (msb, lsb, trim_msb, trim_lsb), symbol by symbol, then one row for the transient.

    The transient row holds every data leg low, so that the pattern's own sources set the data.
    """
    rows = [(m, l, *point) for m, l in SYMBOLS for point in points]
    return rows + [(None, None, *transient_trims)]


def write_deck(path, header, netlist, points, transient_trims, msb, lsb, sources=SOURCES):
    rows = sweep_points(points, transient_trims)
    extra = surroundings(Path(netlist).read_text())
    lines = ["* nelquo driver levels, dc table and sent levels",
             f".include {Path(header).resolve()}",
             f".include {Path(netlist).resolve()}",
             *[f".include {path}" for path in extra],
             f".include {ROOT / 'channel/channel.sp'}",
             f".include {ROOT / 'channel/far_end.sp'}",
             "",
             "* supplies",
             "vvdd_drv vdd_drv 0 {vdd}",
             "vvdd_pre vdd_pre 0 {vdd}",
             "vvdd_bias vdd_bias 0 {vdd}",
             "vvdd_far vdd_far 0 {vdd}",
             "iiref 0 iref 50u",
             "riref iref 0 1meg",
             "",
             "* sweep index, inputs ramp between its points",
             f"vindex index 0 dc {len(rows) - 1}",
             "",
             "* data into the pre-drivers"]
    # Each leg is the pattern source in series with a sweep source that is zero at the
    # transient row. ngspice takes a source's dc value for the transient's operating point,
    # so that value is the pattern's first bit and the sweep source subtracts it.
    legs = {"dmp": (msb, lambda m, l: m), "dmn": (1 - msb, lambda m, l: 1 - m),
            "dlp": (lsb, lambda m, l: l), "dln": (1 - lsb, lambda m, l: 1 - l)}
    for name, (bits, level) in legs.items():
        values = [0 if row[0] is None else level(row[0], row[1]) - bits[0] for row in rows]
        lines.append(f"b{name} {name}_d 0 v = {{vdd}}*pwl(v(index), {index_table(values)})")
        lines.append(f"v{name} {name}_s {name}_d dc {{vdd*{bits[0]}}} {pwl(bits)}")
        lines.append(f"r{name} {name}_s {name} {DATA_OHMS}")
    lines += ["xpmp dmp gp_mp gn_mp vdd_pre 0 predrv",
              "xpmn dmn gp_mn gn_mn vdd_pre 0 predrv",
              "xplp dlp gp_lp gn_lp vdd_pre 0 predrv",
              "xpln dln gp_ln gn_ln vdd_pre 0 predrv",
              "",
              "* trim codes"]
    for prefix, column in (("tm", 2), ("tl", 3)):
        for bit in range(5):
            values = [code_bits(row[column])[bit] for row in rows]
            lines.append(f"b{prefix}{bit} {prefix}{bit}_s 0 v = {{vdd}}*pwl(v(index), {index_table(values)})")
            lines.append(f"r{prefix}{bit} {prefix}{bit}_s {prefix}{bit} {TRIM_OHMS}")
    lines += ["",
              "* driver, pads, channel and far end",
              "xdrv txp txn gp_mp gn_mp gp_mn gn_mn gp_lp gn_lp gp_ln gn_ln",
              "+ tm0 tm1 tm2 tm3 tm4 tl0 tl1 tl2 tl3 tl4 vbn vbc vdd_drv 0 driver",
              "xbias iref vbn vbc vbs vdd_bias 0 bias",
              "xpadp txp vdd_drv 0 pad_esd",
              "xpadn txn vdd_drv 0 pad_esd",
              "xch txp txn farp farn channel",
              "xfar farp farn vdd_far 0 far_end",
              "",
              ".control",
              "set num_threads=1",
              "set wr_singlescale",
              "set wr_vecnames",
              "option numdgt=8",
              "save " + " ".join(sorted(set(dc_vectors(sources) + TRAN_VECTORS))),
              f"dc vindex 0 {len(rows) - 2} {1 / SUBSTEPS:g}",
              "wrdata dc.txt " + " ".join(dc_vectors(sources)),
              f"tran {TSTEP:.3g} {stop_time():.6g} 0 {TMAX:.3g}",
              "linearize",
              "wrdata tran.txt " + " ".join(TRAN_VECTORS),
              "quit",
              ".endc",
              ".end",
              ""]
    Path(path).write_text("\n".join(lines))


def stop_time():
    return START + (LEAD + FITTED + PRE) * UI + TAIL_TIME


def run(folder, name):
    for stale in (folder / "dc.txt", folder / "tran.txt"):
        stale.unlink(missing_ok=True)
    try:
        return spice.run(folder, name)[1]
    except spice.SimulationError as error:
        raise BenchError(str(error)) from None


def dc_rows(folder, count, sources=SOURCES):
    """Rows at each whole sweep index, as arrays over (code pair, symbol)."""
    columns = measure.read_columns(folder / "dc.txt", dc_vectors(sources))
    pick = {name: measure.at_points(columns["v(index)"], values, range(count * len(SYMBOLS))).reshape(len(SYMBOLS), count).T
            for name, values in columns.items()}
    margin = np.min([pick[f"@n.xdrv.{name}.nsg13_lv_pmos[vds]"] - pick[f"@n.xdrv.{name}.nsg13_lv_pmos[vdss]"]
                     for name in sources], axis=0)
    return {"level": pick["v(txp)"] - pick["v(txn)"],
            "common": (pick["v(txp)"] + pick["v(txn)"]) / 2,
            "driver_current": -pick["i(vvdd_drv)"],
            "bias_current": -pick["i(vvdd_bias)"],
            "margin": margin}


def sent_levels(folder, msb, lsb, offset):
    """Pad and far-end levels at symbol centre with the ISI fitted out, the pad levels at offset from
    the centre, and the pad common mode at the centre."""
    waves = measure.read_columns(folder / "tran.txt", ["time"] + TRAN_VECTORS)
    time = waves["time"]
    sent = measure.symbols(msb, lsb)
    count = LEAD + FITTED + PRE
    found = {}
    for place, positive, negative in (("pad", "v(txp)", "v(txn)"), ("far", "v(farp)", "v(farn)")):
        wave = waves[positive] - waves[negative]
        delay = lane_measure.latency(time, wave, sent, START, max_delay=3e-9)
        centre = measure.symbol_centre(time, wave, sent, START + delay, UI)
        instants = centre + np.arange(count) * UI
        samples = lane_measure.sample(time, wave, instants)
        found[place], found[f"{place}_residual"] = measure.fit_levels(samples, msb, lsb, PRE, POST)
        if place == "pad":
            samples = lane_measure.sample(time, wave, instants + offset)
            found["instant"], found["instant_residual"] = measure.fit_levels(samples, msb, lsb, PRE, POST)
            common = lane_measure.sample(time, (waves[positive] + waves[negative]) / 2, instants[POST:count - PRE])
            found["common"] = (common.min(), common.max())
    return found


def measure_draw(where, offset):
    folder = where["folder"]
    folder.mkdir(parents=True, exist_ok=True)
    msb, lsb = pattern()
    vdd = where["vdd"]
    sources = source_devices(Path(where["netlist"]).read_text())

    # dc table from one sweep of each trim, sent levels at code 16
    points = ([(code, measure.TRIM_NOMINAL) for code in range(measure.TRIM_CODES)]
              + [(measure.TRIM_NOMINAL, code) for code in range(measure.TRIM_CODES)]
              + list(CHECK_POINTS))
    write_deck(folder / "table.sp", where["header"], where["netlist"], points, NOMINAL, msb, lsb, sources)
    cpu = run(folder, "table.sp")
    table_dc = dc_rows(folder, len(points), sources)
    levels_dc = 1e3 * table_dc["level"]
    table = measure.superposed(levels_dc[:32], levels_dc[32:64])
    corner_error = max(np.abs(levels_dc[64 + k] - table[code]).max() for k, code in enumerate(CHECK_POINTS))
    untrimmed = sent_levels(folder, msb, lsb, offset)
    nominal = measure.TRIM_NOMINAL
    nominal_dc = levels_dc[nominal]

    # level loop on the table as the monitor sees it
    scaled = table * 1e3 * untrimmed["instant"] / nominal_dc
    result = run_level_loop(lambda trim_msb, trim_lsb: scaled[trim_msb, trim_lsb],
                            lambda code: THRESHOLD_STEP_MV * (code - THRESHOLD_ZERO),
                            lambda code: OFFSET_TRIM_STEP_MV * code,
                            SAMPLER_OFFSET_MV)
    trims = (result.trim_msb, result.trim_lsb)

    # same draw at the trimmed codes, code 16 repeated to prove it
    write_deck(folder / "trimmed.sp", where["header"], where["netlist"], [NOMINAL, trims], trims, msb, lsb, sources)
    cpu += run(folder, "trimmed.sp")
    check_dc = dc_rows(folder, 2, sources)
    repeat = np.abs(check_dc["level"][0] - table_dc["level"][nominal]).max()
    if repeat > REPEAT_LIMIT_V:
        raise BenchError(f"run 2 gives levels {1e6 * repeat:.0f} uV away from run 1 at code 16, "
                         "so the two runs do not hold one mismatch draw")
    trimmed_dc = 1e3 * check_dc["level"][1]
    trimmed = sent_levels(folder, msb, lsb, offset)
    centred = table[trims] * 1e3 * untrimmed["pad"] / nominal_dc

    figures = {
        "rlm_trimmed": measure.rlm(trimmed["pad"]),
        "rlm_untrimmed": measure.rlm(untrimmed["pad"]),
        "rlm_trimmed_table": measure.rlm(centred),
        "rlm_instant_trimmed": measure.rlm(trimmed["instant"]),
        "rlm_instant_untrimmed": measure.rlm(untrimmed["instant"]),
        "rlm_far_trimmed": measure.rlm(trimmed["far"]),
        "rlm_far_untrimmed": measure.rlm(untrimmed["far"]),
        "rlm_dc_untrimmed": measure.rlm(nominal_dc),
        "rlm_dc_trimmed": measure.rlm(trimmed_dc),
        "trim_msb": trims[0],
        "trim_lsb": trims[1],
        "trim_range_flag": int(result.range_flag),
        "trim_level_flag": int(result.level_flag),
        "table_error_mv": np.abs(trimmed_dc - table[trims]).max(),
        "table_corner_error_mv": corner_error,
        "centre_ratio_outer": measure.spread_ratio(1e3 * untrimmed["pad"], nominal_dc, 0, 3),
        "centre_ratio_inner": measure.spread_ratio(1e3 * untrimmed["pad"], nominal_dc, 1, 2),
        "centre_ratio_trimmed_outer": measure.spread_ratio(1e3 * trimmed["pad"], trimmed_dc, 0, 3),
        "centre_ratio_trimmed_inner": measure.spread_ratio(1e3 * trimmed["pad"], trimmed_dc, 1, 2),
        "fit_residual_mv": 1e3 * max(untrimmed["pad_residual"], trimmed["pad_residual"],
                                     untrimmed["instant_residual"], trimmed["instant_residual"]),
        "monitor_instant_ps": 1e12 * offset,
        "vcm_min_v": min(table_dc["common"][nominal].min(), check_dc["common"][1].min()),
        "vcm_max_v": max(table_dc["common"][nominal].max(), check_dc["common"][1].max()),
        "vcm_centre_min_v": min(untrimmed["common"][0], trimmed["common"][0]),
        "vcm_centre_max_v": max(untrimmed["common"][1], trimmed["common"][1]),
        "pmos_margin_mv": 1e3 * min(table_dc["margin"][nominal][3], check_dc["margin"][1][3]),
        "pmos_margin_code31_mv": 1e3 * table_dc["margin"][64 + CHECK_POINTS.index((31, 31))][3],
        "driver_power_mw": 1e3 * vdd * table_dc["driver_current"][nominal].mean(),
        "bias_power_mw": 1e3 * vdd * table_dc["bias_current"][nominal].mean(),
    }
    for k, name in enumerate(("m3", "m1", "p1", "p3")):
        figures[f"level_{name}_mv"] = 1e3 * trimmed["pad"][k]
        figures[f"level_dc_{name}_mv"] = nominal_dc[k]
    unmeasured = [name for name, value in figures.items() if not np.isfinite(value)]
    if unmeasured:
        raise BenchError(f"no finite value for {', '.join(unmeasured)}")
    return figures, trims, cpu


def main():
    parser = argparse.ArgumentParser(description="driver levels as sent, trimmed by the level loop's algorithm")
    parser.add_argument("--instant-ps", type=float,
                        help="monitor instant from the pad UI centre, in place of the table's (runs by hand)")
    args = parser.parse_args()
    try:
        where = setting()
        corner_lib, draw = check_netlist(where["header"], where["netlist"])
        if args.instant_ps is None:
            offset_ps = monitor.instant_ps(where["corner"])
            source = f"{monitor.TABLE.relative_to(ROOT)} at {where['corner']}"
        else:
            offset_ps = args.instant_ps
            source = "given by hand"
        if not np.isfinite(offset_ps) or abs(offset_ps) >= monitor.HALF_UI_PS:
            raise BenchError(f"a monitor instant of {offset_ps} ps is not within half a UI")
        figures, trims, cpu = measure_draw(where, 1e-12 * offset_ps)
    except (BenchError, measure.LevelError, lane_measure.MeasureError, OSError, ValueError) as error:
        print(f"driver bench failed: {error}", file=sys.stderr)
        return 1

    print(f"driver bench on transistors ({spice.views(Path(where['netlist']).read_text())}; pre-drivers, driver, "
          f"bias, pads, channel, far end), "
          f"corner {where['corner']} ({corner_lib}), {draw}, ngspice cpu time {cpu:.0f} s")
    print(f"level loop trims {trims[0]} and {trims[1]}, found on dc levels scaled by the sent-level ratio of one "
          f"transient at the monitor's instant ({offset_ps:+.1f} ps from the pad UI centre, {source}) with a "
          f"{SAMPLER_OFFSET_MV:g} mV sampler offset; rlm figures at the UI centre, rlm_trimmed from a transient "
          "at those trims")
    for name, value in figures.items():
        if isinstance(value, (int, np.integer)):
            print(f"{name} = {value}")
        else:
            print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
