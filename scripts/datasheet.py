#!/usr/bin/env python3
import argparse
import csv
import re
import subprocess
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import run_record  # noqa: E402

CORNERS = ("tt", "ss", "ff")

# paths that no sign-off run reads, as git pathspecs; every other tracked file counts as a source of the
# run's figures (tests/cases and tests/faults are read by benches and faults, doc/attempts by a release run)
NOT_SIMULATED = ("doc/*", "README.md", "signoff/pending", "scripts/datasheet.py", "tests/*.py", "pytest.ini",
                 ".ci/*")

# the run that the first paragraph names, read back by --expect-commit-of
RUN_LINE = re.compile(r"the `signoff run [^`]+` at commit ([0-9a-f]{4,40})( with uncommitted changes)?")

# what each bench simulates: the benches that hold the driver take its extraction
LABELS = {
    "lane": "extracted", "driver": "extracted", "cmfb": "extracted", "startup": "extracted",
    "model": "model", "logic": "model, Icarus", "flow": "OpenROAD, routed",
    "sampler": "schematic", "sampler_timing": "schematic", "serializer": "schematic", "dac_step": "schematic",
    "pad": "schematic", "channel": "model of the route",
}

# electrical table: heading, then (quantity, rows of spec/values.csv, unit)
ELECTRICAL = [
    ("Data and eyes", [
        ("symbol errors on the 128-symbol PRBS13 segment", ["prbs"], ""),
        ("bits compared", ["bits"], ""),
        ("smallest far-end eye, best phase, no noise", ["eye_far"], "mV"),
        ("smallest far-end eye of the model over the whole PRBS13", ["model_eye"], "mV"),
    ]),
    ("Levels", [
        ("pad level -3 after trim", ["lane_level_m3"], "mV"),
        ("pad level -1 after trim", ["lane_level_m1"], "mV"),
        ("pad level +1 after trim", ["lane_level_p1"], "mV"),
        ("pad level +3 after trim", ["lane_level_p3"], "mV"),
        ("RLM at the pad UI centre after trim", ["lane_rlm_pad"], ""),
        ("RLM at the far end after trim", ["lane_rlm_far"], ""),
        ("RLM after trim, driver bench, 16 mismatch samples", ["rlm"], ""),
        ("RLM before trim, driver bench, 16 mismatch samples", ["rlm_untrimmed"], ""),
    ]),
    ("Common mode", [
        ("lowest pad common mode at symbol centre", ["vcm_low"], "V"),
        ("highest pad common mode at symbol centre", ["vcm_high"], "V"),
        ("CMFB phase margin", ["cmfb_margin"], "deg"),
        ("CMFB loop gain at dc", ["cmfb_gain"], "dB"),
    ]),
    ("Energy", [
        ("energy per bit, clock buffers included, logic excluded", ["energy"], "pJ/bit"),
        ("power of the driver", ["lane_power_driver"], "mW"),
        ("power of the serializer and pre-drivers", ["lane_power_serializer"], "mW"),
        ("power of the clock buffers", ["lane_power_clock"], "mW"),
        ("power of the sampler and threshold DAC", ["lane_power_sampler"], "mW"),
        ("power of the bias", ["lane_power_bias"], "mW"),
    ]),
    ("Supply", [
        ("vdd_drv ripple at the die, peak to peak", ["ripple_vdd_drv"], "mV"),
        ("vdd_ser ripple at the die, peak to peak", ["ripple_vdd_ser"], "mV"),
        ("vdd_clk ripple at the die, peak to peak", ["ripple_vdd_clk"], "mV"),
        ("vdd_smp ripple at the die, peak to peak", ["ripple_vdd_smp"], "mV"),
        ("vdd_bias ripple at the die, peak to peak", ["ripple_vdd_bias"], "mV"),
        ("die ground against board ground, peak to peak", ["ripple_ground"], "mV"),
        ("decoupling area, with half again for its layout", ["decap_area"], "um^2"),
    ]),
    ("Monitor and self-test", [
        ("sampler offset after calibration, 16 mismatch samples", ["offset"], "mV"),
        ("sampler offset before calibration, 16 mismatch samples", ["offset_untrimmed"], "mV"),
        ("monitor sampling instant from the pad UI centre", ["sample_instant"], "ps"),
        ("monitor threshold at code 64, no mismatch", ["monitor_zero"], "mV"),
        ("monitor threshold less the model's at codes 16, 48, 80, 112, -40 and 105 C, pads at vdd/2 "
         "(at the lane's common mode open, `monitor:far_threshold`)", ["dac_far_threshold"], "mV"),
        ("threshold DAC settle margin after a move of 96 codes, -40 and 105 C", ["dac_settle"], "ns"),
        ("self-test length", ["selftest"], "word clocks"),
        ("trim_msb, trim_lsb and ofs_trim found on the model", ["model_trim_msb", "model_trim_lsb",
                                                                "model_ofs_trim"], ""),
    ]),
    ("Error-rate estimate at the far end", [
        ("best sampling phase from the far-end symbol boundary", ["model_ber_phase"], "ps"),
        ("log10 error rate at the best phase", ["model_ber"], ""),
        ("log10 error rate at the phase of the largest eye without noise", ["model_ber_eye_phase"], ""),
        ("bathtub width at 1e-12", ["model_bathtub_width"], "ps"),
    ]),
]


class DatasheetError(RuntimeError):
    pass


def read_values(path):
    """Rows of spec/values.csv as {row: {where: value}} with the bench of each row."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"no values file {path}: run signoff first (make test)")
    values = defaultdict(dict)
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise DatasheetError(f"{path}: expected the columns row, where, value")
        for number, record in enumerate(reader, start=2):
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise DatasheetError(f"{path}, line {number}: value {record['value']!r} is not a number") from None
            values[record["row"]][record["where"]] = value
    if not values:
        raise DatasheetError(f"{path} holds no rows")
    return values


def read_rows(config):
    """Figure and unit of every [[spec]] row in the configuration and the files it includes."""
    rows = {}

    def load(path):
        data = tomllib.loads((ROOT / path).read_text())
        for include in ([data["include"]] if isinstance(data.get("include"), str) else data.get("include", [])):
            load(include)
        for spec in data.get("spec", []):
            rows[spec["name"]] = spec

    load(config)
    return rows


def corner_of(where):
    for part in re.split(r"[^a-z0-9_]+", where.lower()):
        if part in CORNERS:
            return part
    raise DatasheetError(f"no corner in the place {where!r}")


def number(value):
    if float(value).is_integer() and abs(value) >= 1000:
        return f"{value:,.0f}"
    return f"{value:.4g}"


def cell(places):
    if not places:
        return ""
    low, high = min(places), max(places)
    return number(low) if low == high else f"{number(low)} to {number(high)}"


def label(name, spec):
    if spec["figure"].endswith("area_um2"):
        return "schematic devices"
    bench = spec["figure"].split(".")[0]
    if bench not in LABELS:
        raise DatasheetError(f"row {name}: no label for the bench {bench}")
    return LABELS[bench]


WORD_CLOCK_NS = 6.4


def selftest_text(values):
    words = values.get("selftest", {})
    if not words:
        raise DatasheetError("row selftest has no value in the run")
    longest = max(words.values())
    milliseconds = longest * WORD_CLOCK_NS * 1e-6
    return (f"The self-test takes at most {longest:,.0f} word clocks, {milliseconds:.2f} ms at {WORD_CLOCK_NS} ns a "
            "word clock, from a start to its result.")


def pending_rows(pending):
    """Rows of the configuration that the pending list holds as nelquo:spec:ROW."""
    keys = (raw.split()[0] for raw in Path(pending).read_text().splitlines() if raw.strip())
    return {key.split(":", 2)[2] for key in keys if key.startswith("nelquo:spec:")}


def electrical_lines(values, rows, unmeasured=frozenset()):
    """The electrical tables; a row without a value must stand in unmeasured, the pending list's rows."""
    lines = []
    for heading, entries in ELECTRICAL:
        lines += [f"### {heading}", "", "| quantity | unit | tt | ss | ff | limit | kind |",
                  "|---|---|---|---|---|---|---|"]
        for quantity, names, unit in entries:
            columns = {corner: [] for corner in CORNERS}
            limits, kinds = [], []
            for name in names:
                if name not in rows:
                    raise DatasheetError(f"row {name} is not in the configuration")
                if name not in values and name not in unmeasured:
                    raise DatasheetError(f"row {name} has no value in the run")
                if name not in values:
                    kinds.append(f"not measured, `nelquo:spec:{name}` in `signoff/pending`")
                    limits.append(limit_text(rows[name]))
                    continue
                for where, value in values[name].items():
                    columns[corner_of(where)].append(value)
                kinds.append(label(name, rows[name]))
                limits.append(limit_text(rows[name]))
            if len(names) > 1:
                text = {corner: ", ".join(number(v) for v in columns[corner]) for corner in CORNERS}
            else:
                text = {corner: cell(columns[corner]) for corner in CORNERS}
            limit = "; ".join(dict.fromkeys(part for part in limits if part)) or "printed"
            lines.append(f"| {quantity} | {unit} | {text['tt']} | {text['ss']} | {text['ff']} | {limit} "
                         f"| {', '.join(dict.fromkeys(kinds))} |")
        lines.append("")
    return lines


def read_status(path):
    """Status of each row of spec/table.md, by the row's words as the table prints them."""
    status = {}
    lines = Path(path).read_text().splitlines()
    if not lines or not lines[0].startswith("| Row |"):
        raise DatasheetError(f"{path} does not start with the row table's header")
    columns = [part.strip() for part in lines[0].strip("|").split("|")]
    if "Status" not in columns:
        raise DatasheetError(f"{path} has no Status column")
    for line in lines[2:]:
        if not line.startswith("|"):
            continue
        parts = [part.strip() for part in line.strip().strip("|").split("|")]
        if len(parts) != len(columns):
            raise DatasheetError(f"{path}: a row has {len(parts)} cells for {len(columns)} columns: {line}")
        status.setdefault(parts[0], []).append(parts[columns.index("Status")])
    return status


# rows met only under a condition that the lane does not hold, and the pending key that holds the rest open
CONDITIONS = {
    "dac_far_threshold": ("with the pads at vdd/2 only", "monitor:far_threshold"),
}


def pending_keys(path):
    return {raw.split()[0] for raw in Path(path).read_text().splitlines() if raw.strip()}


def all_rows_lines(values, rows, status, pending=None):
    open_keys = pending_keys(pending) if pending else set()
    lines = ["| row | quantity | tt | ss | ff | limit | kind | status |", "|---|---|---|---|---|---|---|---|"]
    for name, spec in rows.items():
        words = spec.get("about", name)
        columns = {corner: [] for corner in CORNERS}
        for where, value in values.get(name, {}).items():
            columns[corner_of(where)].append(value)
        kind = label(name, spec)
        found = status.get(words, status.get(name))
        # signoff calls a run with any block from its schematic "schematic"; the kind column says more
        found = [re.sub(r" on the schematic", "", state) for state in found or []]
        state = ", ".join(dict.fromkeys(found)) if found else ("not run" if name not in values else "")
        if name in CONDITIONS:
            condition, key = CONDITIONS[name]
            if key not in open_keys:
                raise DatasheetError(f"row {name} is met {condition}, but {key} is not in the pending list")
            state += f" {condition}, open as `{key}`"
        lines.append(f"| `{name}` | {words} | {cell(columns['tt'])} | {cell(columns['ss'])} | {cell(columns['ff'])} "
                     f"| {limit_text(spec) or 'printed'} | {kind} | {state} |")
    return lines


def limit_text(spec):
    if spec.get("stretch"):
        if "min" in spec or "max" in spec:
            return "stretch " + bounds(spec)
        return ""
    return bounds(spec)


def bounds(spec):
    if "min" in spec and "max" in spec:
        return f"{number(spec['min'])} to {number(spec['max'])}"
    if "min" in spec:
        return f"at least {number(spec['min'])}"
    if "max" in spec:
        return f"at most {number(spec['max'])}"
    return ""


def section(readme, heading):
    """One section of the README, from its heading to the next of the same level."""
    level = heading.split(" ")[0]
    lines = readme.splitlines()
    try:
        start = lines.index(heading)
    except ValueError:
        raise DatasheetError(f"the README has no section {heading!r}") from None
    body = []
    for line in lines[start + 1:]:
        if re.match(r"#{1,%d} " % len(level), line):
            break
        body.append(line)
    return "\n".join(body).strip()


def pending_lines(path):
    lines = []
    for raw in Path(path).read_text().splitlines():
        if not raw.strip():
            continue
        key, _, reason = raw.partition(" ")
        lines.append(f"| `{key}` | {reason.strip()} |")
    return lines


def open_items(pending):
    """Keys of the pending list without a colon, the parts and rows not done, any of which bars a release."""
    keys = []
    for raw in Path(pending).read_text().splitlines():
        if raw.strip() and ":" not in raw.split()[0]:
            keys.append(raw.split()[0])
    return keys


def run_record_of(run, allow_dirty=False):
    """The record that make signoff or make release leaves beside the run's report."""
    try:
        record = run_record.read(run)
    except run_record.RunRecordError as error:
        raise DatasheetError(str(error)) from None
    if not record["clean"] and not allow_dirty:
        raise DatasheetError(f"the run in {run} started from {record['commit']} with uncommitted changes: commit "
                             "them and run it again, or name the run as such with --allow-dirty "
                             "(make datasheet DIRTY=1)")
    return record


def run_name(record):
    return record["commit"] if record["clean"] else f"{record['commit']} with uncommitted changes"


def changed_since(commit, root=ROOT):
    """Tracked files that a run reads and that differ between commit and the working tree."""
    pathspec = [".", *(f":(exclude,glob){path}" for path in NOT_SIMULATED)]
    result = subprocess.run(["git", "diff", "--name-only", commit, "--", *pathspec], cwd=root,
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise DatasheetError(f"git cannot compare the sources with {commit}: {result.stderr.strip()}")
    return result.stdout.split()


def listed(paths, most=5):
    more = f" and {len(paths) - most} more" if len(paths) > most else ""
    return ", ".join(paths[:most]) + more


def expected_commit(path):
    """The run that a committed datasheet names, which must have started from a clean tree."""
    match = RUN_LINE.search(Path(path).read_text())
    if match is None:
        raise DatasheetError(f"{path} names no signoff run at a commit: build it again with make datasheet")
    if match.group(2):
        raise DatasheetError(f"{path} comes from a run at {match.group(1)} with uncommitted changes: build it "
                             "from a run of a clean tree")
    return match.group(1)


def check_sources(record, expect_of=None, root=ROOT):
    """The commit to name: the run's own, or with expect_of the one the committed datasheet names, whose
    sources must equal the run's."""
    if not record["clean"]:
        if expect_of is not None:
            raise DatasheetError("a run with uncommitted changes cannot be compared with a committed datasheet")
        return run_name(record)
    changed = changed_since(record["commit"], root)
    if changed:
        raise DatasheetError(f"files that the run reads differ from its commit {record['commit']} "
                             f"({listed(changed)}): run make signoff again before make datasheet")
    if expect_of is None:
        return record["commit"]
    commit = expected_commit(expect_of)
    changed = changed_since(commit, root)
    if changed:
        raise DatasheetError(f"{expect_of} comes from the run at {commit}, and files that the run reads changed "
                             f"since ({listed(changed)}): rebuild it from a new run (make signoff, then "
                             "make datasheet)")
    return commit


def header_lines(config, commit, pending):
    keys = open_items(pending)
    if keys:
        stage = "the release candidate"
        reason = (" It is not a release, because `signoff/pending` holds parts or rows not done ("
                  + ", ".join(f"`{key}`" for key in keys) + ").")
    else:
        stage, reason = "the release", ""
    return [f"Generated by `scripts/datasheet.py` (`make datasheet`) from {stage}, the `signoff run {config}` at "
            f"commit {commit}.{reason} Edit the generator or the README, not this file."]


def package_model():
    sys.path.insert(0, str(ROOT / "benches"))
    import lane
    return 1e9 * lane.PACKAGE_INDUCTANCE, lane.PACKAGE_RESISTANCE


def corner_lines(config):
    data = tomllib.loads((ROOT / config).read_text())
    limits = tomllib.loads((ROOT / data["include"]).read_text())
    lines = ["| corner | devices | supply (V) | temperature (C) | resistors, capacitors |", "|---|---|---|---|---|"]
    for corner in limits["corner"]:
        lines.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']:.2f} | {corner['temp']} "
                     f"| {corner['res']}, {corner['cap']} |")
    return lines


def run_file(run, bench, marker, corner=None):
    """The one file of a bench's run folder, at a corner where given."""
    found = sorted((Path(run) / "spec" / bench).rglob(marker))
    if corner is not None:
        found = [path for path in found if corner in path.relative_to(Path(run) / "spec" / bench).parts]
    if len(found) != 1:
        where = f" at {corner}" if corner else ""
        raise DatasheetError(f"expected one {marker} in the {bench} runs{where} of {run}, found {len(found)}")
    return found[0]


def plot_commands(run, folder, commit):
    """Every plot of the datasheet from the run's folders, the GDS and the channel model."""
    python = sys.executable
    scripts = ROOT / "scripts"
    commands = [[python, scripts / "plot_channel.py", "--out", folder / "channel_loss.png",
                 "--run", f"ngspice ac of channel/ of the signoff run of {commit}"]]
    for corner in CORNERS:
        wave = run_file(run, "lane", "lane.dat", corner)
        commands.append([python, scripts / "plot_eye.py", wave.parent, "--out", folder / f"eye_{corner}.png",
                         "--title", f"far-end eye at {corner}, extracted, signoff run of {commit}"])
    scans = [run_file(run, "model", "scan_model.json", corner) for corner in CORNERS]
    commands.append([python, scripts / "plot_scan.py", *scans, "--out", folder / "margin_scan.png",
                     "--title", f"margin scan on the model at tt, ss and ff, signoff run of {commit}"])
    tubs = [run_file(run, "model", "bathtub.json", corner) for corner in CORNERS]
    commands.append([python, scripts / "plot_bathtub.py", *tubs, "--out", folder / "bathtub.png",
                     "--title", f"far-end bathtub, model estimate, signoff run of {commit}"])
    commands.append([python, scripts / "plot_training.py", run_file(run, "logic", "trace_nominal.json"),
                     "--out", folder / "training_trace.png", "--run", f"logic bench of the signoff run of {commit}"])
    commands.append([python, scripts / "plot_layout.py", ROOT / "build" / "gds" / "driver.gds",
                     "--out", folder / "driver_layout.png"])
    return commands


def draw(run, folder, commit):
    for command in plot_commands(run, folder, commit):
        result = subprocess.run([str(part) for part in command], cwd=ROOT, capture_output=True, text=True)
        if result.returncode != 0:
            raise DatasheetError(f"{Path(command[1]).name} failed: {(result.stderr or result.stdout).strip()}")


def build(run, config, readme_path, pending, out, commit):
    run = Path(run)
    values = read_values(run / "spec" / "values.csv")
    if not (run / "spec" / "table.md").is_file():
        raise DatasheetError(f"no table {run / 'spec' / 'table.md'}")
    rows = read_rows(config)
    readme = Path(readme_path).read_text()
    inductance, resistance = package_model()
    plots = {
        "channel": "channel_loss.png", "eye_tt": "eye_tt.png", "eye_ss": "eye_ss.png", "eye_ff": "eye_ff.png",
        "scan": "margin_scan.png", "bathtub": "bathtub.png", "training": "training_trace.png",
        "layout": "driver_layout.png",
    }
    for name in plots.values():
        if not (Path(out).parent / name).is_file():
            raise DatasheetError(f"plot {name} is missing beside {out}")

    text = [
        "# Nelquo PAM4 transmitter slice",
        "",
        *header_lines(config, commit, pending),
        "",
        "Nelquo is a PAM4 transmitter slice for 2.5 GBd (5 Gb/s) in IHP SG13G2, built from the 1.2 V core devices. "
        "It takes 32-bit words on a 312.5 MHz clock and four 625 MHz quadrature phases, and drives a 100 ohm "
        "differential package route through a current-mode H-bridge with MSB and LSB segments weighted 2:1, a "
        "100 ohm back-termination and common-mode feedback. It trains itself: a monitor sampler on the pad with a "
        "7-bit threshold DAC, a PRBS13 checker, an offset loop, a level trim loop and a 128-code voltage-margin scan "
        "run after each start.",
        "",
        "Each figure is labelled by what was simulated. Extracted figures come from benches that hold the drawn "
        "driver's extraction (capacitance only) with the other blocks from their schematics and estimated wire loads. "
        "Model figures come from the Python model on parameters from block runs at the same corner. The lane carries "
        "no noise, so zero errors over its bits shows that it carries data and proves no error rate. An error rate "
        "is an estimate from the model.",
        "",
        "## Block diagram",
        "",
        section(readme, "## Block diagram"),
        "",
        "## Pins",
        "",
        section(readme, "### Ports"),
        "",
        "The analog pins are `txp` and `txn` (the pads), `ph0`, `ph90`, `ph180` and `ph270` (625 MHz phases), "
        "`iref` (50 uA reference into the bias), and the rails `vdd_drv` (driver and pads), `vdd_ser` (serializer "
        "and pre-drivers), `vdd_clk` (clock receivers), `vdd_smp` (sampler and threshold DAC), `vdd_bias` and `vss`. "
        "`ph0` rises with every edge of `clk312` within 50 ps, and `ph90`, `ph180` and `ph270` follow it by 400, 800 "
        "and 1,200 ps.",
        "",
        "## Registers",
        "",
        section(readme, "### Registers"),
        "",
        "## Operating conditions",
        "",
        "The supply is 1.2 V +-5 % on every rail and the junction runs from -40 to 105 C. The rows hold at the "
        "three corners below, and the monitor and DAC rows also at -40 and 105 C at each corner. Each supply must "
        "rise to its value in 10 ns or longer, because a faster ramp rings the package against the decoupling past "
        "the thin oxide's 1.65 V (design notes, gate-oxide stress on the decoupling).",
        "",
        *corner_lines(config),
        "",
        f"Package model assumed: each rail and die ground reach the board through {inductance:g} nH in series with "
        f"{resistance:g} ohm, with the on-die decoupling of `analog/decap.sp` on each rail. The channel is the "
        "project's model of a 100 mm route with 3 dB of loss at 1.25 GHz and 200 fF of pad and ESD capacitance "
        "at each end, into 100 ohm.",
        "",
        "## Electrical characteristics",
        "",
        *electrical_lines(values, rows, pending_rows(pending)),
        selftest_text(values),
        "",
        "The error-rate estimate assumes independent Gaussian noise of 2 mV rms and Gaussian jitter of 5 ps rms at "
        "the far end, with no other impairment. The jitter is integrated over the model's interpolated waveform "
        "over the whole PRBS13, and the phase is counted from the 50 % point of the far-end MSB step.",
        "",
        "## Every row",
        "",
        "Each row of `signoff/nelquo.toml` with its figures at each corner (the range over mismatch samples and "
        "temperatures where a row has them), its limit and its status in the run. A stretch row is printed and "
        "gates nothing. `startup_settle` is timed from the first data, which the start-up bench sends after 2 us "
        "with the H-bridge dead, counted from the end of its 1 us supply ramp. A longer dead time gives a longer "
        "settle.",
        "",
        *all_rows_lines(values, rows, read_status(run / "spec" / "table.md"), pending),
        "",
        "## Plots",
        "",
        f"![channel loss]({plots['channel']})",
        "",
        f"Insertion loss of the channel routes (model of the route, ngspice ac of channel/ of the signoff run of "
        f"{commit}).",
        "",
        f"![far-end eye at tt]({plots['eye_tt']}) ![far-end eye at ss]({plots['eye_ss']}) "
        f"![far-end eye at ff]({plots['eye_ff']})",
        "",
        f"Far-end eyes at tt, ss and ff on the 128-symbol segment (extracted, signoff run of {commit}).",
        "",
        f"![margin scan]({plots['scan']})",
        "",
        f"Margin scan at tt, ss and ff (model, signoff run of {commit}).",
        "",
        f"![bathtub]({plots['bathtub']})",
        "",
        f"Error-rate bathtub at the far end (model estimate, signoff run of {commit}).",
        "",
        f"![training trace]({plots['training']})",
        "",
        f"Codes of the self-test against word clocks at tt (model, logic bench of the signoff run of {commit}).",
        "",
        f"![layout]({plots['layout']})",
        "",
        "The drawn driver (`layout/driver.py`).",
        "",
        "## Deviations and open items",
        "",
        section(readme, "## Deviations from the specification"),
        "",
        "Every item below is open in `signoff/pending`, with its reason and best figure.",
        "",
        "| item | reason |",
        "|---|---|",
        *pending_lines(pending),
        "",
    ]
    Path(out).write_text("\n".join(text))


def main():
    parser = argparse.ArgumentParser(description="the datasheet from the last signoff run")
    parser.add_argument("--run", default=ROOT / "build" / "signoff" / "nelquo", type=Path)
    parser.add_argument("--config", default="signoff/nelquo.toml")
    parser.add_argument("--readme", default=ROOT / "README.md", type=Path)
    parser.add_argument("--pending", default=ROOT / "signoff" / "pending", type=Path)
    parser.add_argument("--out", default=ROOT / "doc" / "datasheet.md", type=Path)
    parser.add_argument("--no-plots", action="store_true", help="keep the plots beside the datasheet as they are")
    parser.add_argument("--allow-dirty", action="store_true",
                        help="take a run from a tree with uncommitted changes and name it as such")
    parser.add_argument("--expect-commit-of", type=Path, metavar="DATASHEET",
                        help="name the run of this committed datasheet, whose sources must equal the run's")
    args = parser.parse_args()
    try:
        record = run_record_of(args.run, args.allow_dirty)
        commit = check_sources(record, args.expect_commit_of)
        if not args.no_plots:
            draw(args.run, args.out.parent, commit)
        build(args.run, args.config, args.readme, args.pending, args.out, commit)
    except (DatasheetError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    print(f"datasheet written to {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
