#!/usr/bin/env python3
import argparse
import contextlib
import json
import os
import re
import resource
import signal
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import instant  # noqa: E402
from measure import lane as measure  # noqa: E402
from measure import lane_codes  # noqa: E402
from measure import ngspice  # noqa: E402
from measure.levels import rlm  # noqa: E402
from measure import supply as supply_measure  # noqa: E402
from measure.prbs import levels_from_controls, rail_bits  # noqa: E402

UI = 400e-12
CYCLE = 3.2e-9
PHASE_PERIOD = 1.6e-9
EDGE = 50e-12
LAUNCH = 0.5e-9
FIRST_EDGE = 1.0e-9
# the logic's codes from the operating point on, through the preamble and the segment; the tail
# carries the far end's last segment symbols and the monitor's decisions of the segment's last byte
PREAMBLE = 64
SEGMENT = 128
TAIL = 16
SYMBOLS = PREAMBLE + SEGMENT + TAIL
CYCLES = SYMBOLS // 8
FIRST = PREAMBLE
TSTOP = FIRST_EDGE + CYCLES * CYCLE + 3.8e-9
MID_CODE = 64
PRBS_SEED = 0x1FFF
TSTEP = 5e-12
TMAX = 10e-12

SUPPLIES = {
    "vdd_drv": "p_driver_mw",
    "vdd_ser": "p_serializer_mw",
    "vdd_clk": "p_clock_mw",
    "vdd_smp": "p_sampler_mw",
    "vdd_bias": "p_bias_mw",
}
WAVEFILE = "lane.dat"

# package of every rail and of the die ground, assumed until the package is drawn
PACKAGE_INDUCTANCE = 0.5e-9
PACKAGE_RESISTANCE = 0.1
DIE_GROUND = "vss_die"
# decap layout beyond the drawn gate: diffusion contacts, poly ends, substrate ties and spacing
DECAP_ALLOWANCE = 0.5


class BenchError(RuntimeError):
    pass


def lane_ports(path):
    text = Path(path).read_text()
    match = re.search(r"(?im)^\.subckt\s+lane\b(.*(?:\n\+.*)*)", text)
    if not match:
        raise BenchError(f"{path} holds no .subckt lane")
    return match.group(1).replace("\n+", " ").split()


def ideal_elements(path):
    """Element lines inside subcircuits that are no kit device, resistor or capacitor."""
    found = []
    inside = None
    for line in Path(path).read_text().splitlines():
        word = line.split()[0].lower() if line.split() else ""
        if word == ".subckt":
            inside = line.split()[1]
        elif word.startswith(".ends"):
            inside = None
        elif inside and word and word[0] in "abefghiostuvw":
            found.append(f"{inside}: {line.strip()}")
    return found


def supply_voltage(header):
    match = re.search(r"(?im)^\.param\s+.*\bvdd\s*=\s*\{?\s*([0-9.eE+-]+)", Path(header).read_text())
    if match:
        return float(match.group(1))
    if os.environ.get("SIGNOFF_VDD"):
        return float(os.environ["SIGNOFF_VDD"])
    raise BenchError(f"{header} sets no .param vdd, and SIGNOFF_VDD is not set")


def clock_source(name, delay, period, reference="0"):
    # start each clock in the state it has when running, because with every phase
    # low no 4:1 window is open, both outputs sit low and the operating point is
    # a dead H-bridge that the CMFB needs microseconds to leave
    width = period / 2 - EDGE
    fall = (delay + period / 2) % period
    rise = delay % period
    if fall < rise:
        shape = f"{{vdd}} 0 {fall:.6g}"
    else:
        shape = f"0 {{vdd}} {rise:.6g}"
    return (f"v{name} {name}_src {reference} pulse({shape} {EDGE:.3g} {EDGE:.3g} {width:.6g} {period:.6g})\n"
            f"r{name} {name}_src {name} 50\n")


def rail_source(node, values, reference="0"):
    """PWL of one rail bit, each cycle's value launched 0.5 ns after its clk312 edge."""
    points = ["0 0"]
    old = 0
    for cycle, value in enumerate(values):
        if value == old:
            continue
        launch = FIRST_EDGE + EDGE / 2 + cycle * CYCLE + LAUNCH
        level = "{vdd}"
        points.append(f"{launch - EDGE / 2:.6g} {level if old else 0}")
        points.append(f"{launch + EDGE / 2:.6g} {level if value else 0}")
        old = value
    return f"v{node} {node}_src {reference} pwl({' '.join(points)})\nr{node} {node}_src {node} 1k\n"


def stimulus(rail_msb, rail_lsb):
    """Sent levels of the rail bytes, rail bit k being the k-th symbol of its cycle."""
    rail_msb = np.asarray(rail_msb, dtype=int)
    rail_lsb = np.asarray(rail_lsb, dtype=int)
    if rail_msb.shape != (CYCLES,) or rail_lsb.shape != (CYCLES,):
        raise BenchError(f"the logic gave {rail_msb.size} and {rail_lsb.size} rail bytes, the lane needs {CYCLES}")
    msb_bits, lsb_bits = rail_bits(rail_msb), rail_bits(rail_lsb)
    return levels_from_controls(msb_bits.ravel(), lsb_bits.ravel()), msb_bits, lsb_bits


def register_latency(phase):
    from model.blocks import read_latency

    values, source = read_latency(ROOT / "rtl/nelquo_pkg.sv")
    if not source.startswith("LATENCY_PH"):
        raise BenchError(f"no latency register values: {source}")
    return values[phase]


def read_rails(path):
    pairs = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        words = line.split()
        if len(words) != 2:
            raise BenchError(f"{path}:{number}: expected 'msb lsb' in hex, got {line!r}")
        pairs.append([int(word, 16) for word in words])
    if not pairs:
        raise BenchError(f"{path} holds no rail bytes")
    return np.array(pairs).T


def code_bits(codes):
    """Final value of every static code port; ofs_trim is two's complement."""
    bits = {}
    fields = (("tm", "trim_msb", 5), ("tl", "trim_lsb", 5), ("th", "thr_code", 7), ("of", "ofs_trim", 6),
              ("mp", "mon_phase", 2))
    for prefix, name, width in fields:
        value = int(codes[name]) & ((1 << width) - 1)
        for bit in range(width):
            bits[f"{prefix}{bit}"] = (value >> bit) & 1
    bits["cal_en"] = 0
    return bits


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


@contextlib.contextmanager
def timed(parts, name):
    """Wall and child cpu seconds of one part of the run, kept in parts under its name."""
    start, cpu = time.monotonic(), child_cpu()
    yield
    parts[name] = (time.monotonic() - start, child_cpu() - cpu)


def logic_rails(folder):
    sys.path.insert(0, str(ROOT / "tb"))
    from runs import LogicRunError, rail_stream

    try:
        return np.array(rail_stream(CYCLES, PRBS_SEED, folder / "rails"))
    except LogicRunError as error:
        raise BenchError(str(error)) from None


def logic_codes(folder, header, netlist, corner, parts):
    """Block runs at the corner, then the logic's self-test on the model, and the codes it found."""
    sys.path.insert(0, str(ROOT / "tb"))
    from model import blocks
    from runs import LogicRunError, run_selftest

    garbled = f"the self-test's result in {folder / 'selftest'} is garbled"
    try:
        with timed(parts, "block runs"):
            params = blocks.block_runs(header, netlist, folder / "blocks", corner)
        params_path = folder / "params.json"
        params_path.write_text(json.dumps(params, indent=1) + "\n")
        with timed(parts, "self-test"):
            try:
                found = run_selftest(params_path, folder / "selftest", corner)
            except (ValueError, KeyError, TypeError, AttributeError) as error:
                raise BenchError(f"{garbled}: {error!r}") from None
    except (blocks.BlockError, LogicRunError) as error:
        raise BenchError(str(error)) from None
    try:
        codes = lane_codes.check(found, "its codes")
    except lane_codes.CodesError as error:
        raise BenchError(f"{garbled}: {error}") from None
    if not isinstance(found.get("passed"), bool) or not isinstance(found.get("flags"), dict):
        raise BenchError(f"{garbled}: no passed or flags")
    return dict(codes, thr_code=MID_CODE), params, found


def tabled_codes(corner):
    """The table's codes at the corner, or None and the reason where it gives none."""
    try:
        table = lane_codes.read_table()
    except lane_codes.CodesError as error:
        return None, str(error)
    if corner not in table:
        return None, f"{lane_codes.TABLE.name} holds no codes for corner {corner}"
    return dict(table[corner], thr_code=MID_CODE), None


def model_comparison(params, sent, codes, figures):
    """Model eyes on exactly the symbols the lane sent, at the lane's codes, against the transistors'."""
    from model.compare import CompareError, compare_lane

    segment = (FIRST, FIRST + SEGMENT)
    far = [figures[f"eye_{name}_mv"] for name in ("upper", "mid", "lower")]
    pad = [figures[f"pad_instant_{name}_mv"] for name in ("upper", "mid", "lower")]
    try:
        compared = compare_lane(params, sent, segment, (codes["trim_msb"], codes["trim_lsb"]), far, pad,
                                ofs_trim=codes["ofs_trim"])[0]
    except CompareError as error:
        raise BenchError(str(error)) from None
    return compared


def write_deck(folder, header, netlist, lane, channel, far_end, rails, codes):
    ports = lane_ports(lane)
    sent, msb_bits, lsb_bits = stimulus(*rails)

    lines = ["* nelquo lane, parallel word to far-end termination",
             f".include {Path(header).resolve()}",
             f".include {Path(netlist).resolve()}",
             f".include {Path(lane).resolve()}",
             f".include {Path(channel).resolve()}",
             f".include {Path(far_end).resolve()}",
             ""]

    # nodes that only leakage defines (dynamic latches, the double-tail sampler) stop the operating
    # point at the pad's esd diode; 1 gohm from every node defines them and draws under 1.2 na
    lines.append(".option rshunt=1e9")
    # the pads start from half the supply: from the default guess the operating point of the lane on the
    # extracted driver failed at the pad's esd diode at tt (timestep too small at the first time point)
    lines.append(".nodeset v(txp)={vdd/2} v(txn)={vdd/2}")
    lines.append("")

    lines.append("* board supplies and package")
    for supply in SUPPLIES:
        lines.append(f"v{supply} {supply}_board 0 {{vdd}}")
        lines.append(f"rpackage_{supply} {supply}_board {supply}_package {PACKAGE_RESISTANCE:g}")
        lines.append(f"lpackage_{supply} {supply}_package {supply} {PACKAGE_INDUCTANCE:g}")
    lines.append(f"rpackage_vss 0 vss_package {PACKAGE_RESISTANCE:g}")
    lines.append(f"lpackage_vss vss_package {DIE_GROUND} {PACKAGE_INDUCTANCE:g}")
    lines.append("vvdd_far vdd_far 0 {vdd}")
    lines.append("")

    # the clocks, the logic and the reference sit on the same die, so their sources return to die ground
    lines.append("* clocks")
    text = clock_source("clk312", FIRST_EDGE, CYCLE, DIE_GROUND)
    for k, name in enumerate(("ph0", "ph90", "ph180", "ph270")):
        text += clock_source(name, FIRST_EDGE + k * UI, PHASE_PERIOD, DIE_GROUND)
    lines.append(text)

    # 1 kohm is about the output resistance of the small logic cell that drives a rail
    lines.append("* rails")
    text = ""
    for k in range(8):
        text += rail_source(f"rm{k}", msb_bits[:, k], DIE_GROUND)
        text += rail_source(f"rl{k}", lsb_bits[:, k], DIE_GROUND)
    lines.append(text)

    lines.append("* reference current")
    lines.append(f"iiref {DIE_GROUND} iref 50u")
    lines.append(f"riref iref {DIE_GROUND} 1meg")
    lines.append("")

    lines.append("* static codes")
    lines.append(f"vstatic_lo static_lo {DIE_GROUND} 0")
    lines.append(f"vstatic_hi static_hi {DIE_GROUND} {{vdd}}")
    final = code_bits(codes)
    static = [p for p in ports if re.fullmatch(r"(tm|tl)[0-4]|th[0-6]|of[0-5]|mp[01]|cal_en", p)]
    if sorted(static) != sorted(final):
        raise BenchError(f"{lane} code ports {sorted(static)} differ from {sorted(final)}")
    lines.append("".join(f"rs_{port} {'static_hi' if final[port] else 'static_lo'} {port} 1k\n" for port in static))

    lines.append("* lane, channel and far end")
    nodes = [DIE_GROUND if port == "vss" else port for port in ports]
    lines.append("xl " + " ".join(nodes) + " lane")
    lines.append("xch txp txn farp farn channel")
    lines.append("xfar farp farn vdd_far 0 far_end")
    lines.append(f"cmon0 mon_dec0 {DIE_GROUND} 5f")
    lines.append(f"cmon1 mon_dec1 {DIE_GROUND} 5f")
    lines.append("")

    saved = ["v(txp)", "v(txn)", "v(farp)", "v(farn)", "v(clk312)", "v(mon_dec0)", "v(mon_dec1)", "v(xl.xsmp.sclk)"]
    saved += [f"v({supply})" for supply in SUPPLIES] + [f"v({DIE_GROUND})"]
    charges = [f"q_{supply}" for supply in SUPPLIES]
    lines += [".control",
              "set num_threads=1",
              "set wr_singlescale",
              "set wr_vecnames",
              "option numdgt=7",
              "save " + " ".join(saved + [f"i(v{supply})" for supply in SUPPLIES]),
              f"tran {TSTEP:.3g} {TSTOP:.4g} 0 {TMAX:.3g}",
              "rusage all"]
    for supply in SUPPLIES:
        lines.append(f"let q_{supply} = integ(-i(v{supply}))")
    lines += ["linearize",
              f"wrdata {WAVEFILE} " + " ".join(saved + charges),
              "quit",
              ".endc",
              ".end",
              ""]
    (folder / "lane.sp").write_text("\n".join(lines))
    return sent


class TransistorRun:
    """ngspice on the lane deck of the folder, started at once in its own session; leaving the
    context stops it unless it has ended."""

    going = set()

    def __init__(self, folder):
        self.folder, self.start = folder, time.monotonic()
        (folder / WAVEFILE).unlink(missing_ok=True)
        try:
            self.run = ngspice.Run(folder, "lane.sp", nice=0, session=True)
        except ngspice.SimulationError as error:
            raise BenchError(str(error)) from None
        TransistorRun.going.add(self)

    def __enter__(self):
        return self

    def __exit__(self, *raised):
        self.stop()

    def stop(self):
        """Stop the run and return the cpu seconds it had taken."""
        TransistorRun.going.discard(self)
        if self.run.process.returncode is None:
            self.run.stop()
            try:
                self.run.wait()
            except ngspice.SimulationError:
                pass
        return self.run.cpu

    def wait(self, parts):
        try:
            log, cpu = self.run.wait()
        except ngspice.SimulationError as error:
            raise BenchError(str(error)) from None
        finally:
            TransistorRun.going.discard(self)
        parts["transistor run"] = (time.monotonic() - self.start, cpu)
        counts = [re.search(rf"(?m)^{name} = (\d+)", log) for name in
                  ("Transient timepoints", "Rejected timepoints", "Transient iterations")]
        self.statistics = None if None in counts else tuple(int(count.group(1)) for count in counts)
        if not (self.folder / WAVEFILE).is_file():
            raise BenchError(f"ngspice wrote no {WAVEFILE} in {self.folder}")
        return cpu


def measure_run(folder, sent, vdd, phase):
    waves = measure.read_waveforms(folder / WAVEFILE)
    needed = ["time", "v(txp)", "v(txn)", "v(farp)", "v(farn)", "v(clk312)", "v(mon_dec0)", "v(mon_dec1)",
              "v(xl.xsmp.sclk)"]
    needed += [f"q_{supply}" for supply in SUPPLIES]
    needed += [f"v({supply})" for supply in SUPPLIES] + [f"v({DIE_GROUND})"]
    missing = [name for name in needed if name not in waves]
    if missing:
        raise BenchError(f"{WAVEFILE} lacks {', '.join(missing)}")
    time = waves["time"]
    pad = waves["v(txp)"] - waves["v(txn)"]
    far = waves["v(farp)"] - waves["v(farn)"]
    start = FIRST_EDGE + EDGE / 2
    segment = (FIRST, FIRST + SEGMENT)
    settled = slice(FIRST - PREAMBLE // 2, FIRST)
    figures = {}

    # eyes and decisions at the far end
    pad_delay = measure.latency(time, pad, sent, start)
    far_delay = measure.latency(time, far, sent, start)
    pad_eye = measure.eye_scan(time, pad, sent, start + pad_delay, segment)
    far_eye = measure.eye_scan(time, far, sent, start + far_delay, segment)
    symbols = np.arange(len(sent))
    samples = measure.sample(time, far, far_eye.centre(symbols[:segment[1]]))
    decisions = measure.slice_symbols(samples[segment[0]:], sent[segment[0]:segment[1]],
                                      samples[settled], sent[settled])
    figures["symbols"] = decisions.symbols
    figures["bits"] = decisions.bits
    figures["errors"] = decisions.symbol_errors
    figures["bit_errors"] = decisions.bit_errors
    figures["eye_upper_mv"] = 1e3 * far_eye.upper
    figures["eye_mid_mv"] = 1e3 * far_eye.mid
    figures["eye_lower_mv"] = 1e3 * far_eye.lower
    figures["eye_min_mv"] = 1e3 * far_eye.minimum

    # pad common mode at symbol centre
    # the pad eye's best phase sits late in the UI on a lossy line, so the centre comes from crossings
    centre = measure.ui_centre(time, pad, sent, pad_eye, segment)
    figures["vcm_min_v"], figures["vcm_max_v"] = measure.common_mode(
        time, waves["v(txp)"], waves["v(txn)"], centre + symbols[segment[0]:segment[1]] * UI)

    # energy over the segment at the pad
    window = (centre + (segment[0] - 0.5) * UI, centre + (segment[1] - 0.5) * UI)
    total = 0.0
    for supply, name in SUPPLIES.items():
        energy = measure.supply_energy(time, waves[f"q_{supply}"], vdd, *window)
        figures[name] = 1e3 * energy / (window[1] - window[0])
        total += energy
    figures["energy_pj_per_bit"] = 1e12 * total / (2 * SEGMENT)

    # supply ripple at the die over the same window
    ground = waves[f"v({DIE_GROUND})"]
    for supply in SUPPLIES:
        figures[f"ripple_{supply}_mv"] = 1e3 * supply_measure.ripple(time, waves[f"v({supply})"], ground, *window)
    figures["ripple_ground_mv"] = 1e3 * supply_measure.ripple(time, ground, np.zeros_like(ground), *window)

    # sampler clock and monitor decisions
    # the comparator evaluates on the falling edge of sclk
    sampler_edges = measure.edges(time, waves["v(xl.xsmp.sclk)"], vdd / 2, rising=False)
    figures["sample_instant_ps"] = 1e12 * measure.sample_instant(sampler_edges, centre, window)
    instant_eye = measure.eye_heights(measure.sample(time, pad, centre + symbols[segment[0]:segment[1]] * UI
                                                     + 1e-12 * figures["sample_instant_ps"]),
                                      sent[segment[0]:segment[1]])
    for name, value in zip(("upper", "mid", "lower"), instant_eye):
        figures[f"pad_instant_{name}_mv"] = 1e3 * value
    # mon_dec0 carries position mon_phase and mon_dec1 position mon_phase + 4 of each rail byte
    monitor = measure.monitor_check(time, waves["v(mon_dec0)"], waves["v(mon_dec1)"], waves["v(clk312)"], vdd, sent,
                                    FIRST_EDGE + EDGE / 2, segment, phase=phase, align_from=FIRST - PREAMBLE // 2)
    # two decisions a byte, and the last byte's come out of the monitor in the tail
    if monitor.decisions != SEGMENT // 4:
        raise BenchError(f"the monitor gave {monitor.decisions} decisions on the segment, where its {SEGMENT // 8} "
                         f"bytes give {SEGMENT // 4}: the run ends before the last ones")
    figures["monitor_decisions"] = monitor.decisions
    figures["monitor_errors"] = monitor.errors
    figures["monitor_latency"] = monitor.latency

    # levels as sent at the logic's trims, intersymbol interference fitted out
    # the level loop trims the levels at the monitor's instant, so the pad is read there as well
    read = symbols[16:FIRST + SEGMENT]
    instants = {"pad": centre + read * UI, "far": far_eye.centre(read)}
    instants["instant"] = instants["pad"] + 1e-12 * figures["sample_instant_ps"]
    for place, wave in (("pad", pad), ("far", far), ("instant", pad)):
        means = measure.fitted_levels(measure.sample(time, wave, instants[place]), sent[read])
        figures[f"rlm_{place}_trimmed"] = rlm(means)
        if place == "pad":
            for level, value in zip(("m3", "m1", "p1", "p3"), means):
                figures[f"level_trimmed_{level}_mv"] = 1e3 * value

    figures["latency_ns"] = 1e9 * far_delay
    reached = int(np.sum(far_eye.centre(symbols) + UI / 2 <= time[-1]))
    figures["bits_simulated"] = 2 * reached

    unmeasured = [name for name, value in figures.items() if not np.isfinite(value)]
    if unmeasured:
        raise BenchError(f"no finite value for {', '.join(unmeasured)}")
    return figures


def instant_drift(corner, measured):
    """Measured sampling instant less the driver bench's table, None where the table lacks the corner."""
    table = instant.read_table()
    return measured - table[corner] if corner in table else None


def terminated(number, frame):
    # the unwinding waits for the block runs in their pool, so the transistor runs are killed first
    for run in list(TransistorRun.going):
        with contextlib.suppress(ProcessLookupError):
            run.run.stop()
    raise SystemExit(f"lane bench stopped by signal {number}")


def main():
    # a time-out's SIGTERM unwinds the bench, so a transistor run it started is stopped on the way out
    signal.signal(signal.SIGTERM, terminated)

    parser = argparse.ArgumentParser(description="whole lane in ngspice, from the parallel word to the far end")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--lane", default=ROOT / "analog/lane.sp")
    parser.add_argument("--channel", default=ROOT / "channel/channel.sp")
    parser.add_argument("--far-end", default=ROOT / "channel/far_end.sp")
    parser.add_argument("--behavioural", action="store_true", help="accept behavioural stand-ins (tests only)")
    parser.add_argument("--rails", help="rail bytes, one 'msb lsb' hex pair a line, in place of the logic's (tests only)")
    parser.add_argument("--codes", help="json of the codes, in place of those the logic finds on the model (tests only)")
    args = parser.parse_args()

    try:
        for name in ("header", "netlist", "out"):
            if not getattr(args, name):
                raise BenchError(f"no --{name} given and its SIGNOFF_ variable is not set")
        for path in (args.header, args.netlist, args.lane, args.channel, args.far_end):
            if not Path(path).is_file():
                raise BenchError(f"{path} does not exist")
        folder = Path(args.out).resolve()
        folder.mkdir(parents=True, exist_ok=True)

        ideal = ideal_elements(args.netlist)
        if ideal and not args.behavioural:
            raise BenchError("the netlist holds ideal elements, so it is no transistor lane:\n" + "\n".join(ideal[:10]))
        if not ideal and not re.search(r"(?i)\bsg13_lv_[np]mos\b", Path(args.netlist).read_text()):
            raise BenchError(f"{args.netlist} holds no sg13_lv device")

        vdd = supply_voltage(args.header)
        if bool(args.rails) != bool(args.codes):
            raise BenchError("--rails and --codes go together")
        corner = os.environ.get("SIGNOFF_CORNER", "by hand")
        if "decap" not in supply_measure.instance_cells(Path(args.lane).read_text(), "lane"):
            raise BenchError(f"{args.lane} holds no decap")
        netlist_text = Path(args.netlist).read_text()
        decap = {cell: supply_measure.device_area(netlist_text, cell) for cell in
                 supply_measure.instance_cells(netlist_text, "decap")}
        decap_area = supply_measure.device_area(netlist_text, "decap")

        def deck(codes):
            return write_deck(folder, args.header, args.netlist, args.lane, args.channel, args.far_end, rails, codes)

        params = found = guess = None
        parts, begun = {}, time.monotonic()
        with contextlib.ExitStack() as runs:
            if args.rails:
                rails, codes = read_rails(args.rails), json.loads(Path(args.codes).read_text())
                sent, transistors = deck(codes), None
            else:
                # the transistor run starts with the table's codes beside the block runs and the self-test, and
                # is kept only where the self-test finds the same codes
                rails, (guess, unread) = logic_rails(folder), tabled_codes(corner)
                transistors = None
                if guess is not None:
                    sent = deck(guess)
                    transistors = runs.enter_context(TransistorRun(folder))
                codes, params, found = logic_codes(folder, args.header, args.netlist, corner, parts)
                if transistors and codes != guess:
                    parts["stopped transistor run"] = (time.monotonic() - transistors.start, transistors.stop())
                    transistors = None
                if transistors is None:
                    sent = deck(codes)
            (folder / "rails.txt").write_text("".join(f"{m:02x} {l:02x}\n" for m, l in zip(*rails)))
            transistors = transistors or runs.enter_context(TransistorRun(folder))
            cpu = transistors.wait(parts)
        parts["whole bench"] = (time.monotonic() - begun, child_cpu())
        figures = measure_run(folder, sent, vdd, int(codes["mon_phase"]))
        figures["monitor_latency_error"] = figures["monitor_latency"] - register_latency(int(codes["mon_phase"]))
        drift = instant_drift(corner, figures["sample_instant_ps"])
        if drift is not None:
            figures["sample_instant_drift_ps"] = drift
        figures["decap_area_um2"] = (1 + DECAP_ALLOWANCE) * decap_area
        if params is not None:
            figures.update(model_comparison(params, sent, codes, figures))
            figures["selftest_passed"] = int(bool(found["passed"]))
        if found is not None:
            figures["codes_tabled"] = int(guess == codes)
    except (BenchError, measure.MeasureError, OSError, ValueError) as error:
        print(f"lane bench failed: {error}", file=sys.stderr)
        return 1

    kind = "behavioural stand-ins" if ideal else f"transistors ({ngspice.views(Path(args.netlist).read_text())})"
    print(f"lane on {kind}, corner {corner}, ngspice cpu time {cpu:.0f} s")
    print("time of each part: " + "; ".join(f"{name} {wall:.0f} s wall, {used:.0f} s cpu"
                                             for name, (wall, used) in parts.items()))
    if transistors.statistics:
        print("transistor run: {:,} time points, {:,} of them rejected, {:,} Newton iterations".format(
            *transistors.statistics))
    print(f"package: {1e9 * PACKAGE_INDUCTANCE:g} nH in series with {PACKAGE_RESISTANCE:g} ohm from the board to each of "
          f"{', '.join(SUPPLIES)} and to the die ground; channel and far end on board ground")
    print("decap device area (um^2): " + ", ".join(f"{cell} {value:.0f}" for cell, value in decap.items())
          + f", with {100 * DECAP_ALLOWANCE:.0f} % added for layout in decap_area_um2")
    if found is None:
        print("rails and codes given by hand, so the logic and the model were not run")
    elif guess is None:
        print(f"{unread}, so the transistor run followed the self-test and codes_tabled is 0")
    elif guess == codes:
        print(f"the transistor run started with the codes of {lane_codes.TABLE.name} beside the block runs and the "
              "self-test, which found the same")
    else:
        print(f"the self-test found other codes than {lane_codes.TABLE.name} ("
              + ", ".join(f"{name} {guess[name]}" for name in lane_codes.RANGES)
              + "), so the transistor run started with them was stopped and run again after the self-test, and "
              "codes_tabled is 0; write the table again with make lane-codes")
    if found is not None:
        print(f"rails from the RTL gearbox and PRBS13 generator in Icarus; codes from the RTL's self-test on the model "
              f"at {corner} (passed {bool(found['passed'])}, flags {', '.join(k for k, v in found['flags'].items() if v) or 'none'}): "
              f"trim_msb {codes['trim_msb']}, trim_lsb {codes['trim_lsb']}, ofs_trim {codes['ofs_trim']}, "
              f"mon_phase {codes['mon_phase']}")
    if drift is None:
        print(f"{instant.TABLE} holds no instant for corner {corner}, so sample_instant_drift_ps "
              "is not printed")
    for name, value in figures.items():
        if isinstance(value, (int, np.integer)):
            print(f"{name} = {value}")
        else:
            print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
