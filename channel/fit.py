#!/usr/bin/env python3
"""Fit the package route's RLGC ladder and write channel/channel.sp, or a longer route of the same line."""

import argparse
import math
import pathlib

import numpy as np

IMPEDANCE = 50.0
DELAY = 650e-12
DC_RESISTANCE = 5.0
LOSS_TANGENT = 0.02
TARGET_LOSS_DB = 3.0
TARGET_FREQUENCY = 1.25e9

# the line is fitted on the 100 mm route, and a longer route takes more of its sections
LENGTH_MM = 100

# 96 lc sections of 6.8 ps, one loss block after every 6
SECTIONS = 96
SECTIONS_PER_LOSS = 6

SKIN_CORNERS = np.array([40e6, 200e6, 1e9, 5e9, 25e9])
DIELECTRIC_CORNERS = np.array([150e6, 800e6, 4e9, 20e9])
FIT_BAND = (10e6, 20e9)

HERE = pathlib.Path(__file__).resolve().parent


def fit_band():
    return np.geomspace(*FIT_BAND, 200)


def skin_branches(scale):
    """Parallel R-L branches in series for the conductor's internal impedance.

    The target is rdc * (sqrt(1 + j omega / onset) - 1), which tends to scale * sqrt(f) * (1 + j)
    well above the onset, and holds the internal inductance finite at dc.
    """
    onset = math.pi * DC_RESISTANCE**2 / scale**2
    freq = fit_band()
    omega = 2 * np.pi * freq
    target = DC_RESISTANCE * (np.sqrt(1 + 1j * omega / onset) - 1)
    ratio = 1j * omega[:, None] / (2 * np.pi * SKIN_CORNERS[None, :])
    basis = ratio / (1 + ratio) / np.abs(target)[:, None]
    goal = target / np.abs(target)
    system = np.vstack([basis.real, basis.imag])
    resistance = np.linalg.lstsq(system, np.concatenate([goal.real, goal.imag]), rcond=None)[0]
    if np.any(resistance <= 0):
        raise SystemExit("skin fit gave a negative branch, move the corners")
    return resistance, resistance / (2 * np.pi * SKIN_CORNERS)


def dielectric_branches(capacitance):
    """Series R-C branches whose shunt conductance follows omega * C * tan(delta)."""
    freq = fit_band()
    omega = 2 * np.pi * freq
    target = omega * capacitance * LOSS_TANGENT
    tau = 1 / (2 * np.pi * DIELECTRIC_CORNERS)
    basis = (omega[:, None] ** 2 * tau) / (1 + (omega[:, None] * tau) ** 2) / target[:, None]
    branch_cap = np.linalg.lstsq(basis, np.ones_like(target), rcond=None)[0]
    if np.any(branch_cap <= 0):
        raise SystemExit("dielectric fit gave a negative branch, move the corners")
    return tau / branch_cap, branch_cap


def line_elements(scale):
    """Element totals for one line."""
    omega = 2 * np.pi * TARGET_FREQUENCY
    skin_r, skin_l = skin_branches(scale)
    diel_r, diel_c = dielectric_branches(DELAY / IMPEDANCE)

    # the branches' own reactance at the fit frequency is taken out of l and c
    skin_reactance = np.sum(skin_r * 1j * omega * skin_l / (skin_r + 1j * omega * skin_l)).imag
    diel_susceptance = np.sum(1j * omega * diel_c / (1 + 1j * omega * diel_r * diel_c)).imag
    return dict(
        rdc=DC_RESISTANCE,
        l=IMPEDANCE * DELAY - skin_reactance / omega,
        c=DELAY / IMPEDANCE - diel_susceptance / omega,
        skin_r=skin_r,
        skin_l=skin_l,
        diel_r=diel_r,
        diel_c=diel_c,
    )


def scaled(elements, ratio):
    """Element totals of the same line made `ratio` times as long."""
    longer = {name: elements[name] * ratio for name in ("rdc", "l", "c", "skin_r", "skin_l", "diel_c")}
    longer["diel_r"] = elements["diel_r"] / ratio
    return longer


def section_count(length_mm):
    sections = SECTIONS * length_mm / LENGTH_MM
    if sections != int(sections) or sections % SECTIONS_PER_LOSS:
        step = LENGTH_MM * SECTIONS_PER_LOSS / SECTIONS
        raise SystemExit(f"a route of {length_mm:g} mm is not a whole number of loss blocks of {step:g} mm")
    return int(sections)


def skin_impedance(elements, freq):
    omega = 2 * np.pi * np.asarray(freq, dtype=float)[:, None]
    r, l = elements["skin_r"], elements["skin_l"]
    return elements["rdc"] + (r * 1j * omega * l / (r + 1j * omega * l)).sum(axis=1)


def dielectric_admittance(elements, freq):
    omega = 2 * np.pi * np.asarray(freq, dtype=float)[:, None]
    r, c = elements["diel_r"], elements["diel_c"]
    return (1j * omega * c / (1 + 1j * omega * r * c)).sum(axis=1)


def stages(sections=SECTIONS):
    """Order of the ladder: ('c', share), ('l', share) or ('loss', share)."""
    blocks = sections // SECTIONS_PER_LOSS
    order = [("c", 0.5 / sections)]
    for index in range(sections):
        order.append(("l", 1 / sections))
        order.append(("c", (0.5 if index == sections - 1 else 1) / sections))
        if index % SECTIONS_PER_LOSS == SECTIONS_PER_LOSS // 2 - 1:
            order.append(("loss", 1 / blocks))
    return order


def ladder_s21(elements, freq, reference=IMPEDANCE, sections=SECTIONS):
    """S21 of the generated ladder between matched references, by ABCD cascade."""
    freq = np.asarray(freq, dtype=float)
    omega = 2 * np.pi * freq
    skin = skin_impedance(elements, freq)
    diel = dielectric_admittance(elements, freq)
    a, b, c, d = np.ones_like(skin), np.zeros_like(skin), np.zeros_like(skin), np.ones_like(skin)

    def series(z):
        return a, a * z + b, c, c * z + d

    def shunt(y):
        return a + b * y, b, c + d * y, d

    for kind, share in stages(sections):
        if kind == "l":
            a, b, c, d = series(1j * omega * elements["l"] * share)
        elif kind == "c":
            a, b, c, d = shunt(1j * omega * elements["c"] * share)
        else:
            a, b, c, d = series(skin * share)
            a, b, c, d = shunt(diel * share)
    return 2 / (a + b / reference + c * reference + d)


def line_s21(elements, freq, reference=IMPEDANCE):
    """S21 of the continuous line with the same totals."""
    omega = 2 * np.pi * np.asarray(freq, dtype=float)
    z = skin_impedance(elements, freq) + 1j * omega * elements["l"]
    y = dielectric_admittance(elements, freq) + 1j * omega * elements["c"]
    gamma = np.sqrt(z * y)
    z0 = np.sqrt(z / y)
    a = np.cosh(gamma)
    return 2 / (2 * a + np.sinh(gamma) * (z0 / reference + reference / z0))


def loss_db(elements, freq=TARGET_FREQUENCY, sections=SECTIONS):
    return float(-20 * np.log10(np.abs(ladder_s21(elements, [freq], sections=sections)[0])))


def fit_scale():
    low, high = 2e-4, 3e-3
    for _ in range(60):
        middle = math.sqrt(low * high)
        if loss_db(line_elements(middle)) > TARGET_LOSS_DB:
            high = middle
        else:
            low = middle
    return math.sqrt(low * high)


def value(number):
    return f"{number:.6g}"


def route_name(length_mm):
    return "channel" if length_mm == LENGTH_MM else f"channel_{length_mm:g}mm"


def netlist(elements, length_mm=LENGTH_MM):
    sections = section_count(length_mm)
    blocks = sections // SECTIONS_PER_LOSS
    name = route_name(length_mm)
    command = "channel/fit.py" if length_mm == LENGTH_MM else f"channel/fit.py --length {length_mm:g}"
    lines = [
        f"* package route, {length_mm:g} mm differential, two uncoupled 50 ohm lines",
        f"* generated by {command}, so edit and rerun the script rather than this file",
        "",
        f".subckt {name}_line a b",
    ]
    node = "a"
    count = {"l": 0, "c": 0, "loss": 0}
    order = stages(sections)
    last = len(order) - 1
    for position, (kind, share) in enumerate(order):
        count[kind] += 1
        tag = count[kind]
        if kind == "c":
            lines.append(f"c{tag} {node} 0 {value(elements['c'] * share)}")
        elif kind == "l":
            following = "b" if position == last - 1 else f"n{tag}"
            lines.append(f"l{tag} {node} {following} {value(elements['l'] * share)}")
            node = following
        else:
            lines.append(f"* loss block {tag} of {blocks}")
            inner = f"k{tag}_0"
            lines.append(f"rk{tag} {node} {inner} {value(elements['rdc'] * share)}")
            branches = len(elements["skin_r"])
            for k, (r, l) in enumerate(zip(elements["skin_r"], elements["skin_l"])):
                following = f"k{tag}_{k + 1}" if k < branches - 1 else f"m{tag}"
                lines.append(f"rs{tag}_{k} {inner} {following} {value(r * share)}")
                lines.append(f"ls{tag}_{k} {inner} {following} {value(l * share)}")
                inner = following
            node = inner
            for k, (r, c) in enumerate(zip(elements["diel_r"], elements["diel_c"])):
                lines.append(f"rg{tag}_{k} {node} g{tag}_{k} {value(r / share)}")
                lines.append(f"cg{tag}_{k} g{tag}_{k} 0 {value(c * share)}")
    lines += [
        f".ends {name}_line",
        "",
        f".subckt {name} inp inn outp outn",
        f"xp inp outp {name}_line",
        f"xn inn outn {name}_line",
        f".ends {name}",
        "",
    ]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--length", default=LENGTH_MM, type=float,
                        help=f"route length in mm, of the line fitted to {TARGET_LOSS_DB:g} dB over {LENGTH_MM} mm")
    parser.add_argument("--out", type=pathlib.Path)
    args = parser.parse_args()
    sections = section_count(args.length)
    ratio = args.length / LENGTH_MM
    out = args.out or HERE / f"{route_name(args.length)}.sp"

    scale = fit_scale()
    elements = scaled(line_elements(scale), ratio)

    # ladder against the continuous line
    for freq in (1.25e9, 2.5e9, 5e9, 10e9):
        ladder = ladder_s21(elements, [freq], sections=sections)[0]
        line = line_s21(elements, [freq])[0]
        print(f"{freq / 1e9:5.2f} GHz: loss {-20 * np.log10(abs(ladder)):6.3f} dB, "
              f"off the line by {20 * np.log10(abs(ladder / line)):+.3f} dB "
              f"and {np.degrees(np.angle(ladder / line)):+.1f} deg")

    print(f"skin coefficient = {scale * ratio * 1e3:.4f} mohm/sqrt(Hz) per line")
    print(f"series l = {elements['l'] * 1e9:.3f} nH, shunt c = {elements['c'] * 1e12:.3f} pF per line")
    low_cap = 2 * (elements["c"] + elements["diel_c"].sum())
    print(f"common-mode capacitance = {low_cap * 1e12:.2f} pF at low frequency, "
          f"{2 * ratio * DELAY / IMPEDANCE * 1e12:.2f} pF at {TARGET_FREQUENCY / 1e9:g} GHz")

    out.write_text(netlist(elements, args.length))
    total = sum(1 for text in out.read_text().splitlines() if text[:1] in ("r", "l", "c"))
    print(f"wrote {out}, {total} elements per line")


if __name__ == "__main__":
    main()
