import re

import numpy as np

from measure.lane import MeasureError, check_trace

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?$")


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


def subcircuits(text):
    """Statements of every subcircuit by lower-case name."""
    cells = {}
    inside = None
    for words in statements(text):
        keyword = words[0].lower()
        if keyword == ".subckt":
            if inside is not None:
                raise MeasureError(f"subcircuit {inside} has no .ends")
            if len(words) < 2:
                raise MeasureError("a .subckt line without a name")
            inside = words[1].lower()
            cells[inside] = []
        elif keyword.startswith(".ends"):
            inside = None
        elif inside is not None:
            cells[inside].append(words)
    if inside is not None:
        raise MeasureError(f"subcircuit {inside} has no .ends")
    return cells


def device_area(text, cell):
    """Drawn area in um^2 of the MOS gates, MIM plates and resistor bodies in cell and the cells below it."""
    cells = subcircuits(text)

    def area(name, path):
        if name not in cells:
            raise MeasureError(f"no subcircuit {name} in the netlist")
        if name in path:
            raise MeasureError(f"subcircuit {name} instantiates itself")
        total = 0.0
        for words in cells[name]:
            line = " ".join(words)
            if not words[0].lower().startswith("x"):
                raise MeasureError(f"{name}: {line} is no kit device or cell instance")
            nodes = [word.lower() for word in words[1:] if "=" not in word]
            values = dict(word.lower().split("=", 1) for word in words if "=" in word)
            if nodes and re.match(r"^(sg13_lv_[np]mos|cap_cmim|rsil|rppd)$", nodes[-1]):
                if "w" not in values or "l" not in values:
                    raise MeasureError(f"{name}: {line} gives no w and l")
                count = spice_number(values.get("m", "1"))
                total += 1e12 * spice_number(values["w"]) * spice_number(values["l"]) * count
            elif nodes:
                total += area(nodes[-1], path + (name,))
        if total <= 0:
            raise MeasureError(f"subcircuit {name} holds no devices")
        return total

    return area(cell.lower(), ())


def instance_cells(text, parent):
    """Cell names of the subcircuit instances inside parent, in order."""
    cells = subcircuits(text)
    if parent.lower() not in cells:
        raise MeasureError(f"no subcircuit {parent} in the netlist")
    return [[word.lower() for word in words[1:] if "=" not in word][-1]
            for words in cells[parent.lower()] if words[0].lower().startswith("x")]
