import re

import numpy as np

from measure.lane import MeasureError, check_trace

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?[a-z]*$")


def ripple(time, rail, ground, start, stop):
    """Peak-to-peak of rail less ground over [start, stop]."""
    time, rail, ground = check_trace(time, rail, ground, name="ripple")
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"ripple: window {start:.4g} to {stop:.4g} s is empty or outside the trace "
                           f"{time[0]:.4g} to {time[-1]:.4g} s")
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"ripple: fewer than two points between {start:.4g} and {stop:.4g} s")
    difference = rail[inside] - ground[inside]
    return float(difference.max() - difference.min())


def spice_number(text):
    match = NUMBER.match(text.strip().lower())
    if not match:
        raise MeasureError(f"not a spice number: {text!r}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def statements(text):
    """Element and dot lines split into words, continuations joined and comments dropped."""
    for line in text.replace("\n+", " ").splitlines():
        words = line.split("$", 1)[0].split()
        if words and not words[0].startswith("*"):
            yield words


def device_area(text, prefix):
    """Drawn area in um^2 of the MOS gates, MIM plates and resistor bodies in every subcircuit whose name
    starts with prefix."""
    area = {}
    inside = None
    for words in statements(text):
        line = " ".join(words)
        keyword = words[0].lower()
        if keyword == ".subckt":
            if inside is not None:
                raise MeasureError(f"subcircuit {inside} has no .ends")
            name = words[1].lower() if len(words) > 1 else ""
            inside = name if name.startswith(prefix) else None
            if inside is not None:
                area[inside] = 0.0
        elif keyword.startswith(".ends"):
            inside = None
        elif inside is not None and keyword.startswith("x"):
            model = next((word.lower() for word in words[1:] if "=" not in word and re.match(
                r"^(sg13_lv_[np]mos|cap_cmim|rsil|rppd)$", word.lower())), None)
            if model is None:
                raise MeasureError(f"{inside}: {line} is no MOS or MIM capacitor or resistor")
            values = dict(word.lower().split("=", 1) for word in words if "=" in word)
            if "w" not in values or "l" not in values:
                raise MeasureError(f"{inside}: {line} gives no w and l")
            count = spice_number(values.get("m", "1"))
            area[inside] += 1e12 * spice_number(values["w"]) * spice_number(values["l"]) * count
    if inside is not None:
        raise MeasureError(f"subcircuit {inside} has no .ends")
    if not area:
        raise MeasureError(f"no subcircuit named {prefix}* in the netlist")
    empty = [name for name, value in area.items() if value <= 0]
    if empty:
        raise MeasureError(f"subcircuits without devices: {', '.join(empty)}")
    return area


def instance_cells(text, parent):
    """Cell names of the subcircuit instances inside parent, in order."""
    cells = []
    inside = False
    found = False
    for words in statements(text):
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1].lower() == parent.lower()
            found = found or inside
        elif keyword.startswith(".ends"):
            inside = False
        elif inside and keyword.startswith("x"):
            names = [word for word in words[1:] if "=" not in word]
            cells.append(names[-1].lower())
    if not found:
        raise MeasureError(f"no subcircuit {parent} in the netlist")
    return cells
