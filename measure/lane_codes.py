import re
import tomllib
from pathlib import Path

TABLE = Path(__file__).resolve().parent.parent / "benches/lane_codes.toml"
NOTE = "# written by scripts/lane_codes.py from lane bench logs, so run it again rather than edit this file"
RANGES = {"trim_msb": range(32), "trim_lsb": range(32), "ofs_trim": range(-32, 32), "mon_phase": range(4)}


class CodesError(ValueError):
    pass


def check(codes, where):
    for name, allowed in RANGES.items():
        value = codes.get(name)
        if isinstance(value, bool) or not isinstance(value, int) or value not in allowed:
            raise CodesError(f"{where}: {name} = {value!r} is no code from {allowed.start} to {allowed.stop - 1}")
    return {name: codes[name] for name in RANGES}


def read_table(path=None):
    """The logic's codes on the model by corner, as the lane bench last found them."""
    path = Path(TABLE if path is None else path)
    if not path.is_file():
        raise CodesError(f"{path} does not exist")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise CodesError(f"{path} is garbled: {error}") from None
    table = {corner: check(entry if isinstance(entry, dict) else {}, f"{path}, corner {corner}")
             for corner, entry in data.items()}
    if not table:
        raise CodesError(f"{path} holds no corner")
    return table


def lane_log(path):
    """Corner, codes and first line of one lane bench log on transistors with the logic's codes."""
    path = Path(path)
    if not path.is_file():
        raise CodesError(f"{path} does not exist")
    text = path.read_text()
    header = re.search(r"(?m)^lane on (.+), corner (\S+), ngspice cpu time .*$", text)
    if not header:
        raise CodesError(f"{path} is no lane bench log")
    if not header.group(1).startswith("transistors"):
        raise CodesError(f"{path} is a lane on {header.group(1)}, not on transistors")
    found = re.findall(r"(?m)^rails from .* codes from the RTL's self-test on the model at (\S+) .*: "
                       r"trim_msb (-?\d+), trim_lsb (-?\d+), ofs_trim (-?\d+), mon_phase (-?\d+)$", text)
    if len(found) != 1:
        raise CodesError(f"{path} holds {len(found)} lines of the self-test's codes, one expected")
    corner, *values = found[0]
    if corner != header.group(2):
        raise CodesError(f"{path}: the codes are of corner {corner}, the run of corner {header.group(2)}")
    return corner, check(dict(zip(RANGES, map(int, values))), str(path)), header.group(0)


def table_text(runs, commit):
    """Table of lane runs given as (corner, codes, first line), one run a corner."""
    if not re.fullmatch(r"[0-9a-f]{7,40}", commit):
        raise CodesError(f"commit {commit!r} is no git hash")
    corners = [corner for corner, _, _ in runs]
    if not runs or len(set(corners)) != len(corners):
        raise CodesError(f"expected one lane run a corner, got {', '.join(corners) or 'none'}")
    lines = [NOTE, ""]
    for corner, codes, header in runs:
        if not re.fullmatch(r"[A-Za-z0-9_]+", corner):
            raise CodesError(f"corner {corner!r} cannot be a table key")
        lines += [f"[{corner}]", *(f"{name} = {value}" for name, value in check(codes, corner).items()),
                  f"commit = \"{commit}\"",
                  "run = \"" + header.replace("\\", "\\\\").replace('"', '\\"') + "\"",
                  ""]
    return "\n".join(lines)
