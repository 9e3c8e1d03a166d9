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

# each side swings 0.5 V, so the differential emf is 1 V and the incident wave 0.5 V
DECK = """channel s21 and pulse response
.include {channel}

* differential path, 50 ohm each side
vp sp 0 dc 0 ac 0.5 pulse(0 0.5 {delay} {edge} {edge} {flat} 1)
vn sn 0 dc 0 ac -0.5 pulse(0 -0.5 {delay} {edge} {edge} {flat} 1)
rsp sp inp 50
rsn sn inn 50
xch inp inn outp outn channel
rlp outp 0 50
rln outn 0 50

* common mode, far end open
vcm cm 0 dc 0 ac 1
xcm cm cm cmp cmn channel

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac lin {points} 0 {top}
let s21 = 2 * (v(outp) - v(outn))
wrdata s21.txt s21
ac lin 991 10meg 1g
let ycm = -i(vcm)
wrdata cm.txt ycm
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


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        fail("SIGNOFF_DIR is not set")
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    deck = DECK.format(
        channel=ROOT / "channel" / "channel.sp",
        delay=PULSE_DELAY - EDGE / 2, edge=EDGE, flat=UI - EDGE,
        points=SWEEP_POINTS, top=SWEEP_TOP, step=STEP, stop=STOP,
    )
    (folder / "channel.sp").write_text(deck)
    for name in ("s21.txt", "cm.txt", "pulse.txt"):
        (folder / name).unlink(missing_ok=True)

    try:
        ngspice.run(folder, "channel.sp")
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
        fail(str(error))
    cm_cap = np.interp(CM_FREQUENCY, cm_freq, cm_admittance.imag) / (2 * np.pi * CM_FREQUENCY)
    resonance = cm_freq[np.argmax(np.abs(cm_admittance))]

    # pulse through S21 against the transient
    grid = np.arange(0, STOP, STEP)
    try:
        expected = measure.pulse_response(freq, s21, incident_pulse(grid), STEP)
        error = measure.pulse_error_pct(grid, expected, transient[:, 0], transient[:, 1])
    except ValueError as problem:
        fail(str(problem))
    peak = np.max(np.abs(transient[:, 1]))

    print(f"loss_db = {loss:.4f}")
    print(f"pulse_error_pct = {error:.3f}")
    print(f"delay_ps = {delay * 1e12:.1f}")
    print(f"pulse_peak_pct = {100 * peak / 0.5:.2f}")
    print(f"cm_cap_pf = {cm_cap * 1e12:.2f}")
    print(f"cm_resonance_mhz = {resonance / 1e6:.0f}")


if __name__ == "__main__":
    main()
