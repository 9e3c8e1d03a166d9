#!/usr/bin/env python3
import os
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import channel as measure  # noqa: E402
from measure import ngspice  # noqa: E402

UI = 400e-12
EDGE = 50e-12
PULSE_DELAY = 200e-12
STEP = 1e-12
STOP = 12e-9
SWEEP_TOP = 50e9
SWEEP_POINTS = 2001
LOSS_FREQUENCY = 1.25e9
CM_FREQUENCY = 10e6

# the far end must be back within 1 % of its peak over the last ns of the record
SETTLE_WINDOW = 1e-9
SETTLE_PCT = 1.0

# route: length, netlist, subcircuit and the tag in its figures' names
ROUTES = [
    ("100 mm", "channel.sp", "channel", ""),
    ("200 mm", "channel_200mm.sp", "channel_200mm", "200mm"),
]

# each side swings 0.5 V, so the differential emf is 1 V and the incident wave 0.5 V
DIFFERENTIAL = """* differential path, 50 ohm each side
vp sp 0 dc 0 ac 0.5 pulse(0 0.5 {delay} {edge} {edge} {flat} 1)
vn sn 0 dc 0 ac -0.5 pulse(0 -0.5 {delay} {edge} {edge} {flat} 1)
rsp sp inp 50
rsn sn inn 50
xch inp inn outp outn {name}
rlp outp 0 50
rln outn 0 50
"""

SWEEP_DECK = """{name} s21 and common-mode admittance
.include {channel}

{differential}
* common mode, far end open
vcm cm 0 dc 0 ac 1
xcm cm cm cmp cmn {name}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save outp outn vcm#branch
ac lin {points} 0 {top}
let s21 = 2 * (v(outp) - v(outn))
wrdata s21.txt s21
ac lin 991 10meg 1g
let ycm = -i(vcm)
wrdata cm.txt ycm
quit
.endc
.end
"""

# the common-mode copy would double the transient's cost, so the pulse has a deck of its own, and
# each deck saves only the nodes it writes because storing every ladder node costs as much again
PULSE_DECK = """{name} pulse response
.include {channel}

{differential}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save outp outn
tran {step} {stop} 0 {step}
let vout = v(outp) - v(outn)
wrdata pulse.txt vout
quit
.endc
.end
"""


def fail(message):
    print(f"channel bench: {message}", file=sys.stderr)
    sys.exit(1)


def load(path, columns):
    if not path.exists():
        fail(f"ngspice wrote no {path.name}")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        fail(f"{path.name} is unreadable: {error}")
    if data.shape[1] != columns or data.shape[0] < 2:
        fail(f"{path.name} has shape {data.shape}, expected {columns} columns")
    return data


def incident_pulse(time):
    """The incident wave of the sources' pulse, 0.5 V differential."""
    start = PULSE_DELAY - EDGE / 2
    rise = np.clip((time - start) / EDGE, 0, 1)
    fall = np.clip((time - start - UI) / EDGE, 0, 1)
    return 0.5 * (rise - fall)


def simulate(folder, netlist, name):
    """Figures of one route from its own ngspice runs in `folder`."""
    folder.mkdir(parents=True, exist_ok=True)
    route = dict(
        channel=ROOT / "channel" / netlist, name=name,
        differential=DIFFERENTIAL.format(name=name, delay=PULSE_DELAY - EDGE / 2, edge=EDGE, flat=UI - EDGE),
    )
    decks = {
        "sweep.sp": SWEEP_DECK.format(**route, points=SWEEP_POINTS, top=SWEEP_TOP),
        "pulse.sp": PULSE_DECK.format(**route, step=STEP, stop=STOP),
    }
    for result in ("s21.txt", "cm.txt", "pulse.txt"):
        (folder / result).unlink(missing_ok=True)

    seconds = 0
    for deck, text in decks.items():
        (folder / deck).write_text(text)
        try:
            seconds += ngspice.run(folder, deck)[1]
        except ngspice.SimulationError as error:
            fail(str(error))

    sweep = load(folder / "s21.txt", 3)
    freq, s21 = sweep[:, 0], sweep[:, 1] + 1j * sweep[:, 2]
    common = load(folder / "cm.txt", 3)
    cm_freq, cm_admittance = common[:, 0], common[:, 1] + 1j * common[:, 2]
    transient = load(folder / "pulse.txt", 2)

    # ac figures
    try:
        loss = measure.insertion_loss_db(freq, s21, LOSS_FREQUENCY)
        delay = measure.delay(freq, s21)
    except ValueError as error:
        fail(f"{name}: {error}")
    cm_cap = np.interp(CM_FREQUENCY, cm_freq, cm_admittance.imag) / (2 * np.pi * CM_FREQUENCY)
    resonance = cm_freq[np.argmax(np.abs(cm_admittance))]

    # pulse through S21 against the transient
    grid = np.arange(0, STOP, STEP)
    try:
        tail = measure.tail_pct(transient[:, 0], transient[:, 1], SETTLE_WINDOW)
        expected = measure.pulse_response(freq, s21, incident_pulse(grid), STEP)
        error = measure.pulse_error_pct(grid, expected, transient[:, 0], transient[:, 1])
    except ValueError as problem:
        fail(f"{name}: {problem}")
    if tail > SETTLE_PCT:
        fail(f"{name}: the far end is still at {tail:.2f} % of its peak in the last "
             f"{SETTLE_WINDOW * 1e9:g} ns, lengthen the record")
    peak = np.max(np.abs(transient[:, 1]))

    figures = [
        ("loss", "db", f"{loss:.4f}"),
        ("pulse", "error_pct", f"{error:.3f}"),
        ("delay", "ps", f"{delay * 1e12:.1f}"),
        ("pulse_peak", "pct", f"{100 * peak / 0.5:.2f}"),
        ("cm_cap", "pf", f"{cm_cap * 1e12:.2f}"),
        ("cm_resonance", "mhz", f"{resonance / 1e6:.0f}"),
    ]
    return figures, seconds


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        fail("SIGNOFF_DIR is not set")
    folder = pathlib.Path(folder)

    # each route in its own folder, the 100 mm one at the top
    for length, netlist, name, tag in ROUTES:
        figures, seconds = simulate(folder / tag if tag else folder, netlist, name)
        print(f"{length} route ({name}), model of the route, ngspice cpu time {seconds:.1f} s")
        for quantity, unit, text in figures:
            print(f"{'_'.join(part for part in (quantity, tag, unit) if part)} = {text}")


if __name__ == "__main__":
    main()
