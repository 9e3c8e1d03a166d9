import math
import re
import tomllib
from pathlib import Path

TABLE = Path(__file__).resolve().parent.parent / "benches/monitor_instant.toml"
HALF_UI_PS = 200.0
NOTE = "# written by scripts/monitor_instant.py from lane bench logs, so run it again rather than edit this file"


class InstantError(ValueError):
    pass


def read_table(path=None):
    """Monitor sampling instant from the pad UI centre in ps, by corner."""
    path = Path(TABLE if path is None else path)
    if not path.is_file():
        raise InstantError(f"{path} does not exist")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise InstantError(f"{path} is garbled: {error}") from None
    table = {}
    for corner, entry in data.items():
        value = entry.get("instant_ps") if isinstance(entry, dict) else None
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise InstantError(f"{path}: corner {corner} holds no finite instant_ps")
        if abs(value) >= HALF_UI_PS:
            raise InstantError(f"{path}: corner {corner} has an instant of {value} ps, outside half a UI")
        table[corner] = float(value)
    if not table:
        raise InstantError(f"{path} holds no corner")
    return table


def instant_ps(corner, path=None):
    path = Path(TABLE if path is None else path)
    table = read_table(path)
    if corner not in table:
        raise InstantError(f"{path} holds no monitor instant for corner {corner} (it holds {', '.join(table)}); "
                           "run the lane there and write the table again with scripts/monitor_instant.py")
    return table[corner]


def lane_log(path):
    """Corner, sampling instant and first line of one lane bench log on transistors."""
    path = Path(path)
    if not path.is_file():
        raise InstantError(f"{path} does not exist")
    text = path.read_text()
    header = re.search(r"(?m)^lane on (.+), corner (\S+), ngspice cpu time .*$", text)
    if not header:
        raise InstantError(f"{path} is no lane bench log")
    if not header.group(1).startswith("transistors"):
        raise InstantError(f"{path} is a lane on {header.group(1)}, not on transistors")
    values = re.findall(r"(?m)^sample_instant_ps = (\S+)$", text)
    if len(values) != 1:
        raise InstantError(f"{path} holds {len(values)} sample_instant_ps lines, one expected")
    try:
        value = float(values[0])
    except ValueError:
        raise InstantError(f"{path}: sample_instant_ps = {values[0]} is no number") from None
    if not math.isfinite(value) or abs(value) >= HALF_UI_PS:
        raise InstantError(f"{path}: sample_instant_ps = {values[0]} is not within half a UI")
    return header.group(2), value, header.group(0)


def table_text(runs, commit):
    """Table of lane runs given as (corner, instant_ps, first line), one run a corner."""
    if not re.fullmatch(r"[0-9a-f]{7,40}", commit):
        raise InstantError(f"commit {commit!r} is no git hash")
    corners = [corner for corner, _, _ in runs]
    if not runs or len(set(corners)) != len(corners):
        raise InstantError(f"expected one lane run a corner, got {', '.join(corners) or 'none'}")
    lines = [NOTE, ""]
    for corner, value, header in runs:
        if not re.fullmatch(r"[A-Za-z0-9_]+", corner):
            raise InstantError(f"corner {corner!r} cannot be a table key")
        lines += [f"[{corner}]",
                  f"instant_ps = {value:.1f}",
                  f"commit = \"{commit}\"",
                  "run = \"" + header.replace("\\", "\\\\").replace('"', '\\"') + "\"",
                  ""]
    return "\n".join(lines)
