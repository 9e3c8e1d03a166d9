import json
import re

CHECKS = {"setup": "max", "hold": "min"}
CORNERS = ("slow", "fast")

NUMBER = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"
SECTION = re.compile(r"^=== (\S+) (\S+)\s*$")
SLACK = re.compile(rf"^\s*({NUMBER})\s+slack \((MET|VIOLATED)\)\s*$")
CORNER = re.compile(r"^Corner: (\S+)\s*$")
PATH_TYPE = re.compile(r"^Path Type: (\S+)\s*$")


class ReportError(ValueError):
    pass


def corner_slacks(text):
    """Worst setup and hold slack at each corner from the flow's corner report, as
    {(check, corner): ns}, for every check in CHECKS and every corner in CORNERS."""
    sections = {}
    current = None
    for number, line in enumerate(text.splitlines(), 1):
        heading = SECTION.match(line)
        if heading:
            current = heading.groups()
            if current[0] not in CHECKS or current[1] not in CORNERS:
                raise ReportError(f"line {number}: unknown section '{line.strip()}'")
            if current in sections:
                raise ReportError(f"line {number}: section '{line.strip()}' appears twice")
            sections[current] = {"slacks": [], "corners": set(), "types": set()}
            continue
        if current is None:
            continue
        section = sections[current]
        if "slack (" in line:
            found = SLACK.match(line)
            if not found:
                raise ReportError(f"line {number}: slack line not understood: '{line.strip()}'")
            section["slacks"].append(float(found.group(1)))
        elif CORNER.match(line):
            section["corners"].add(CORNER.match(line).group(1))
        elif PATH_TYPE.match(line):
            section["types"].add(PATH_TYPE.match(line).group(1))

    slacks = {}
    for check in CHECKS:
        for corner in CORNERS:
            name = f"{check} {corner}"
            if (check, corner) not in sections:
                raise ReportError(f"section '=== {name}' is missing")
            section = sections[(check, corner)]
            if not section["slacks"]:
                raise ReportError(f"section '=== {name}' holds no path with a slack")
            if section["corners"] != {corner}:
                raise ReportError(f"section '=== {name}' reports corners {sorted(section['corners'])}")
            if section["types"] != {CHECKS[check]}:
                raise ReportError(f"section '=== {name}' reports path types {sorted(section['types'])}")
            slacks[(check, corner)] = min(section["slacks"])
    return slacks


def route_violations(log):
    """Detailed-routing violations and antenna nets at the end of the route log, as (drc, antenna)."""
    if "Complete detail routing." not in log:
        raise ReportError("the route log does not show the end of detailed routing")
    drc = re.findall(r"Number of violations = (\S+?)\.?\s*$", log, re.M)
    antenna = re.findall(r"ANT-0002\] Found (\S+) net violations\.", log)
    if not drc:
        raise ReportError("the route log has no count of violations")
    if not antenna:
        raise ReportError("the route log has no antenna check")
    counts = []
    for text in (drc[-1], antenna[-1]):
        if not re.fullmatch(r"\d+", text):
            raise ReportError(f"violation count '{text}' is not a whole number")
        counts.append(int(text))
    return tuple(counts)


def _derate_line(line):
    """(side, types, edges, paths, factor) of a global derate, None for one on named objects."""
    words = line.split()
    if any(word.startswith("[") for word in words):
        return None
    side = None
    types, edges, paths, values = [], [], [], []
    for word in words[1:]:
        if word in ("-early", "-late"):
            if side is not None:
                raise ReportError(f"derate gives both -early and -late: '{line}'")
            side = word[1:]
        elif word in ("-cell_delay", "-net_delay", "-cell_check"):
            types.append(word[1:])
        elif word in ("-rise", "-fall"):
            edges.append(word[1:])
        elif word in ("-clock", "-data"):
            paths.append(word[1:])
        elif re.fullmatch(NUMBER, word):
            values.append(float(word))
        else:
            raise ReportError(f"derate not understood: '{line}'")
    if side is None or len(values) != 1:
        raise ReportError(f"derate not understood: '{line}'")
    return side, types or ["cell_delay", "net_delay"], edges or ["rise", "fall"], paths or ["clock", "data"], values[0]


def derate_pct(sdc):
    """Smallest derate in percent that the SDC applies everywhere, early and late, to cell and net
    delays of rising and falling clock and data edges. Derates on named objects count for nothing."""
    factors = {}
    for line in sdc.splitlines():
        if not line.strip().startswith("set_timing_derate"):
            continue
        parsed = _derate_line(line.strip())
        if parsed is None:
            continue
        side, types, edges, paths, value = parsed
        for kind in types:
            for edge in edges:
                for path in paths:
                    factors[(side, kind, edge, path)] = value
    margins = []
    for side in ("early", "late"):
        for kind in ("cell_delay", "net_delay"):
            for edge in ("rise", "fall"):
                for path in ("clock", "data"):
                    key = (side, kind, edge, path)
                    if key not in factors:
                        raise ReportError(f"no {side} derate on {kind} of {edge} {path} edges")
                    value = factors[key]
                    margins.append((1 - value if side == "early" else value - 1) * 100)
    return min(margins)


def block_size(metrics):
    """Standard cells and their area in um2 after the flow, from its final metrics (JSON text)."""
    try:
        values = json.loads(metrics)
    except json.JSONDecodeError as error:
        raise ReportError(f"final metrics are not JSON: {error}") from None
    found = []
    for key in ("finish__design__instance__count__stdcell", "finish__design__instance__area__stdcell"):
        if key not in values:
            raise ReportError(f"final metrics have no {key}")
        value = values[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
            raise ReportError(f"final metric {key} is {value!r}")
        found.append(value)
    if found[0] != int(found[0]):
        raise ReportError(f"cell count {found[0]} is not whole")
    return int(found[0]), float(found[1])
