#!/usr/bin/env python3
"""Draw the driver (analog/driver.sp) in SG13G2 and write build/gds/driver.gds.

The transistors, resistors and MIM capacitors are the kit's PCells, made through the klayout
module; placement, straps and vias are written out here for this block alone. Units are um.

Floor plan, top to bottom, symmetric about the pad axis x = 0 (txp left, txn right):
  pmos source array   8 rows: dummy, M, L, M, M, L, M, dummy (y common centroid), dummy groups at both row ends
  pmos switches       msb row, lsb row (lsb gate-load dummies on the centre side)
  middle              neutralising MIMs, back-termination rppd, vcm
  nmos switches       lsb row, msb row
  nmos source array   18 rows: dummy, M L M A1 M L M A2 | B2 M L M B1 M L M, dummy; A and B hold the
                      trim units in halves mirrored about the array centre, so each trim has its centroid there
  trim switches       one row each, beside the trim buses
To the right: the cmfb amplifier, the vdd/2 divider and the four 5 pF tap capacitors.

Current density from the kit's tech LEF (sg13g2_tech.lef, DCCURRENTDENSITY AVERAGE): Metal1 1 mA/um,
Metal2 to Metal5 2 mA/um, 0.4 mA per Via1 to Via4 cut. Segment currents: lsb 2.1 mA, msb 4.2 mA, 6.3 mA in all.
"""
import argparse
import atexit
import os
import shutil
import sys
import tempfile
from pathlib import Path

import gdstk

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/python"

# layer (number, datatype)
ACTIV, GATPOLY, CONT, PSD, NWELL = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0)
M1, M2, M3, M4, M5, TM1 = (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0)
V1, V2, V3, V4, TV1 = (19, 0), (29, 0), (49, 0), (66, 0), (125, 0)
TEXT = {M1: (8, 25), M2: (10, 25), M3: (30, 25), M4: (50, 25), TM1: (126, 25)}
METALS = [M1, M2, M3, M4, M5]
CUTS = [V1, V2, V3, V4]

GRID = 0.005


def snap(value):
    return round(round(value / GRID) * GRID, 4)


class Drawing:
    def __init__(self):
        self.lib = gdstk.Library(unit=1e-6, precision=1e-9)
        self.top = self.lib.new_cell("driver")
        self.pcells = {}
        self.kit = None

    # --- kit devices -------------------------------------------------------------------
    def pcell(self, name, params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.pcells:
            if self.kit is None:
                sys.path[:0] = [str(KIT), str(KIT / "pycell4klayout-api/source/python")]
                import klayout.db as pya
                sys.modules["pya"] = pya
                # the kit's library writes and deletes one fixed file in the temp folder while it loads, so two
                # builds side by side (the faults of one signoff run) can delete each other's copy
                tempfile.tempdir = tempfile.mkdtemp(prefix="driver-pcells-")
                atexit.register(shutil.rmtree, tempfile.tempdir, True)
                import sg13g2_pycell_lib  # noqa: F401  (registers the SG13_dev library)
                self.kit = pya.Layout()
                self.kit.dbu = 0.001
            cell = self.kit.create_cell(name, "SG13_dev", params)
            flat = gdstk.Cell(f"{name}_{len(self.pcells)}")
            for index in self.kit.layer_indexes():
                info = self.kit.get_info(index)
                shapes = cell.begin_shapes_rec(index)
                while not shapes.at_end():
                    shape = shapes.shape()
                    if shape.is_box() or shape.is_polygon() or shape.is_path():
                        poly = shape.polygon.transformed(shapes.trans())
                        points = [(p.x * 0.001, p.y * 0.001) for p in poly.each_point_hull()]
                        flat.add(gdstk.Polygon(points, layer=info.layer, datatype=info.datatype))
                    shapes.next()
            self.lib.add(flat)
            self.pcells[key] = flat
        return self.pcells[key]

    def place(self, cell, x, y, rotation=0, mirror=False):
        self.top.add(gdstk.Reference(cell, (snap(x), snap(y)), rotation=rotation, x_reflection=mirror))

    # --- plain shapes ---------------------------------------------------------------
    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.top.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def label(self, layer, text, x, y):
        tl = TEXT[layer]
        self.top.add(gdstk.Label(text, (snap(x), snap(y)), layer=tl[0], texttype=tl[1]))

    def cuts(self, cut, x0, y0, x1, y1, margin=0.06):
        """Fill a box with cuts of 0.19 um at a 0.48 um pitch (the 0.29 um space of a via array)."""
        size, pitch = 0.19, 0.48
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        nx = max(1, int((x1 - x0 - 2 * margin - size) // pitch) + 1)
        ny = max(1, int((y1 - y0 - 2 * margin - size) // pitch) + 1)
        sx = x0 + (x1 - x0 - (nx - 1) * pitch - size) / 2
        sy = y0 + (y1 - y0 - (ny - 1) * pitch - size) / 2
        for i in range(nx):
            for j in range(ny):
                self.box(cut, sx + i * pitch, sy + j * pitch, sx + i * pitch + size, sy + j * pitch + size)

    def via(self, low, high, x0, y0, x1, y1):
        """Via stack from metal index low to high (1 = Metal1) over a box, with 0.06 um enclosure."""
        for level in range(low, high):
            self.box(METALS[level - 1], x0, y0, x1, y1)
            self.box(METALS[level], x0, y0, x1, y1)
            self.cuts(CUTS[level - 1], x0, y0, x1, y1)


D = Drawing()

# --- transistor rows -------------------------------------------------------------------------


class Row:
    """One PCell transistor with its fingers side by side, the gate joined above the active area.

    Stripe i of the PCell (i = 0..ng) is Metal1 over source/drain i; even stripes are the
    device's first terminal (here always the source), odd ones the second.
    """

    def __init__(self, kind, finger, length, ng, x, y):
        self.finger, self.length, self.ng = finger, length, ng
        self.pitch = length + 0.38  # the PCell's finger pitch
        self.width = ng * self.pitch + 0.3
        self.x, self.y = snap(x), snap(y)
        cell = D.pcell(kind, {"w": f"{finger * ng:.4f}u", "l": f"{length}u", "ng": ng})
        drawn = max(p.bounding_box()[1][1] for p in cell.polygons if (p.layer, p.datatype) == ACTIV)
        if abs(drawn - finger) > 1e-6:
            raise SystemExit(f"the {kind} PCell drew {drawn} um fingers for {finger} um")
        D.place(cell, self.x, self.y)
        top = self.y + finger
        # poly bar over the finger ends, one contact above each finger, Metal1 bar over the contacts
        c0 = self.x + 0.34 + length / 2
        c1 = c0 + (ng - 1) * self.pitch
        D.box(GATPOLY, min(self.x + 0.34, c0 - 0.15), top + 0.18, max(c1 + length / 2, c1 + 0.15), top + 0.56)
        for i in range(ng):
            cx = self.x + 0.34 + i * self.pitch + length / 2
            D.box(CONT, cx - 0.08, top + 0.29, cx + 0.08, top + 0.45)
        self.gate_y = (top + 0.24, top + 0.50)
        D.box(M1, self.x + 0.34 + length / 2 - 0.13, top + 0.24,
              self.x + 0.34 + (ng - 1) * self.pitch + length / 2 + 0.13, top + 0.50)

    def stripe(self, i):
        return self.x + 0.07 + i * self.pitch, self.x + 0.23 + i * self.pitch

    @property
    def left(self):
        return self.x

    @property
    def right(self):
        return self.x + self.width

    def gate_bar(self, x0, x1):
        """Extend the gate's Metal1 bar to span x0..x1."""
        D.box(M1, x0, self.gate_y[0], x1, self.gate_y[1])

    def strap(self, parity, y0, y1, x0=None, x1=None):
        """Metal2 strap over the row from y0 to y1 (relative to the active area), with a Via1
        on every stripe of the given parity (0 source, 1 drain, None every stripe)."""
        x0 = self.left - 0.2 if x0 is None else x0
        x1 = self.right + 0.2 if x1 is None else x1
        D.box(M2, x0, self.y + y0, x1, self.y + y1)
        for i in range(self.ng + 1):
            if parity is not None and i % 2 != parity:
                continue
            s0, s1 = self.stripe(i)
            cy = self.y + (y0 + y1) / 2
            D.box(M1, s0 - 0.025, cy - 0.145, s1 + 0.025, cy + 0.145)
            D.box(V1, s0 - 0.015, cy - 0.095, s1 + 0.015, cy + 0.095)

    def tie_gate_to_source(self):
        """A dummy: stripe 0 (source) runs up into the gate bar."""
        s0, s1 = self.stripe(0)
        top = self.y + self.finger
        D.box(M1, s0, top, s1, self.gate_y[1])
        D.box(M1, s0, self.gate_y[0], self.x + 0.34 + self.length, self.gate_y[1])

    def drain_down(self, depth):
        """Run every drain stripe down to depth below the active area and put a Via1 there."""
        for i in range(1, self.ng + 1, 2):
            s0, s1 = self.stripe(i)
            D.box(M1, s0, self.y - depth - 0.145, s1, self.y)
            D.box(M1, s0 - 0.025, self.y - depth - 0.145, s1 + 0.025, self.y - depth + 0.145)
            D.box(V1, s0 - 0.015, self.y - depth - 0.095, s1 + 0.015, self.y - depth + 0.095)


# --- floor plan --------------------------------------------------------------------------------
CENTRE_LSB = (-1.0, 1.0)                  # top_lsb, bottom_lsb on the pad axis: 2 um of Metal3 for 2.1 mA
CENTRE_MSB = ((-4.5, -2.0), (2.0, 4.5))   # top_msb, bottom_msb split about the axis: 2 x 2.5 um for 4.2 mA
GATE_BUS = (25.8, 26.8)                   # pgate (right), vbn (left): no dc current, 1 um lands a Via2 array
RAIL = (27.4, 30.4)                       # vdd, vss each side: 3 um of Metal3 for the 3.15 mA of one side
TAP = (28.4, 29.4)                        # well and substrate ties under the rails
TXBUS = (21.7, 25.5)                      # txp (x < 0), txn (x > 0): 3.8 um of Metal3 for the 6.3 mA peak (7.6 allowed)
TRIM_BUS0, TRIM_BUS_PITCH, TRIM_BUS_W = -31.8, 0.9, 0.5   # 0.5 um of Metal3 for at most 0.66 mA (m4)

# pmos source rows: drain net, finger (um), fingers. Two lsb rows of 42 x 9.97 um make 837 um; four msb
# rows of 41 x 10.05 um make 2 x 824 um, so the lsb stays 1.5 % over an msb unit (the lsb weight notes).
P_ROWS = [("dummy", 10.0, 42), ("top_msb", 10.05, 41), ("top_lsb", 9.97, 42), ("top_msb", 10.05, 41),
          ("top_msb", 10.05, 41), ("top_lsb", 9.97, 42), ("top_msb", 10.05, 41), ("dummy", 10.0, 42)]
P_PITCH = 12.4                            # a row, its gate bar and a well tie strip
P_STRAPS_S = ((0.4, 1.9), (6.0, 7.5))     # vdd, 2 x 1.5 um of Metal2: a row carries at most 1.05 mA
P_STRAPS_D = ((2.4, 3.9), (8.1, 9.6))     # drain, the same
END_FINGERS = 2                           # each row-end dummy

# nmos source rows: drain net or trim row, finger, fingers. Four lsb rows of 45 x 1.97 um make 355 um; eight
# msb rows of 43 x 2.025 um make 2 x 348 um. Trim units are 2.125 um fingers, 6 % over the msb ones.
TRIMS_A1 = [("trim_m4", 32), ("trim_l3", 8), ("trim_l2", 4), ("trim_m0", 2), ("trim_l0", 1)]
TRIMS_A2 = [("trim_l4", 16), ("trim_m3", 16), ("trim_m2", 8), ("trim_m1", 4), ("trim_l1", 2)]
TRIM_NETS = ["trim_l0", "trim_l1", "trim_l2", "trim_l3", "trim_l4", "trim_m0", "trim_m1", "trim_m2", "trim_m3", "trim_m4"]
MAIN_M, MAIN_L, DUMMY_N = ("bottom_msb", 2.025, 43), ("bottom_lsb", 1.97, 45), ("dummy", 2.0, 45)
N_ROWS = [DUMMY_N, MAIN_M, MAIN_L, MAIN_M, ("A1",), MAIN_M, MAIN_L, MAIN_M, ("A2",),
          ("B2",), MAIN_M, MAIN_L, MAIN_M, ("B1",), MAIN_M, MAIN_L, MAIN_M, DUMMY_N]
TIES_BEFORE = (0, 4, 9, 14)               # substrate ties across the array, symmetric about its centre (LU.b)
N_STRAP_S = (0.1, 0.85)                   # vss, 0.75 um of Metal2: a row carries at most 0.53 mA
N_STRAP_D = (1.15, 1.9)
TRACK0, TRACK_PITCH, TRACK_W = -0.55, 0.8, 0.4   # trim tracks below a trim row: 0.4 um Metal2 for 0.33 mA a half

SW_FINGER = 5.0
# switch bands: 5 um fingers hold a source band, a drain band and a third band. A switch carries its
# segment's current for half the symbols of random data; the kit's limit is on the average current.
SW_MSB_S, SW_MSB_D = (0.25, 1.95), (2.35, 4.75)   # 1.7 and 2.4 um of Metal2: 2.1 mA average (4.2 mA on) against 3.4 and 4.8
SW_LSB_S, SW_LSB_D, SW_LSB_R = (0.2, 1.3), (1.65, 3.25), (3.6, 4.8)   # 1.1 and 1.6 um: 1.05 mA average (2.1 on) against 2.2 and 3.2; R: rail for the dummies


def tx_vias(y0, y1):
    for side in (-1, 1):
        D.cuts(V2, side * TXBUS[0], y0, side * TXBUS[1], y1)


def row_gate_to_bus(row, side):
    """Via1 at one end of the gate bar and Metal2 over the end dummy to the gate bus on that side."""
    gy0, gy1 = row.gate_y
    xe = row.right - 0.34 - 0.3 if side > 0 else row.left + 0.34 + 0.3
    bus = GATE_BUS if side > 0 else mirror(GATE_BUS)
    D.box(V1, xe - 0.095, (gy0 + gy1) / 2 - 0.095, xe + 0.095, (gy0 + gy1) / 2 + 0.095)
    D.box(M2, xe - side * 0.15, gy0 - 0.02, bus[1] if side > 0 else bus[0], gy1 + 0.02)
    D.box(M2, bus[0], gy0 - 0.2, bus[1], gy1 + 0.2)
    D.cuts(V2, bus[0], gy0 - 0.2, bus[1], gy1 + 0.2)


def mirror(span):
    return (-span[1], -span[0])


def end_dummies(kind, finger, length, y, left, right, straps):
    width = END_FINGERS * (length + 0.38) + 0.3
    ends = [Row(kind, finger, length, END_FINGERS, left - 0.6 - width, y), Row(kind, finger, length, END_FINGERS, right + 0.6, y)]
    for end in ends:
        for strap in straps:
            end.strap(None, *strap)
        end.tie_gate_to_source()
    return 2 * END_FINGERS * finger


def rail_vias(y0, y1, tap=True):
    for side in (-1, 1):
        D.cuts(V2, side * RAIL[0], y0, side * RAIL[1], y1)
        if tap:
            D.cuts(V1, side * TAP[0], y0, side * TAP[1], y1)


def pmos_array(y_top):
    dummy_w = 0.0
    for k, (net, finger, ng) in enumerate(P_ROWS):
        y = y_top - k * P_PITCH
        width = ng * 0.88 + 0.3
        row = Row("pmos", finger, 0.5, ng, -width / 2, y)
        dummy_w += end_dummies("pmos", 10.0, 0.5, y, row.left, row.right, P_STRAPS_S)
        D.box(PSD, -24.0, y - 0.3, 24.0, y + finger + 0.3)
        for strap in P_STRAPS_S:
            D.box(M2, -RAIL[1], y + strap[0], RAIL[1], y + strap[1])
            row.strap(None if net == "dummy" else 0, *strap)
            rail_vias(y + strap[0], y + strap[1])
        if net == "dummy":
            row.tie_gate_to_source()
            dummy_w += ng * finger
            continue
        for strap in P_STRAPS_D:
            row.strap(1, *strap)
            for bus in ([CENTRE_LSB] if net == "top_lsb" else CENTRE_MSB):
                D.cuts(V2, bus[0], y + strap[0], bus[1], y + strap[1])
        row_gate_to_bus(row, +1)
    for k in range(len(P_ROWS) - 1):
        y = y_top - (k + 1) * P_PITCH
        well_tie(y + 10.12 + 0.86)
    return dummy_w


def well_tie(y0):
    """Horizontal n-well tie across the array, joined to the side ties: no p+ area lies more
    than 20 um from a tie (LU.a)."""
    tie_across(y0, p_type=False)


def substrate_tie(y0):
    tie_across(y0, p_type=True)


def tie_across(y0, p_type):
    """A tie from one side column to the other; its contacts stop short of the columns' own."""
    tap_strip(-TAP[0] + 0.4, TAP[0] - 0.4, y0, y0 + 0.42, p_type)
    for side in (-1, 1):
        x0, x1 = sorted((side * (TAP[0] - 0.6), side * TAP[1]))
        D.box(ACTIV, x0, y0, x1, y0 + 0.42)
        D.box(M1, x0, y0 + 0.05, x1, y0 + 0.37)
        if p_type:
            D.box(PSD, x0, y0 - 0.1, x1, y0 + 0.52)


def pmos_switches(y_msb, y_lsb):
    """msb row: switch on each side of the axis; lsb row: switch outside, gate-load dummy inside."""
    n = 40
    w = n * 0.51 + 0.3
    well_tie(y_msb + SW_FINGER + 0.98)
    for y in (y_msb, y_lsb):
        D.box(PSD, -21.6, y - 0.3, 21.6, y + SW_FINGER + 0.3)
        well_tie(y - 1.42)
    for side, gate in ((-1, "gp_mp"), (1, "gp_mn")):
        x0 = -0.6 - w if side < 0 else 0.6
        sw = Row("pmos", SW_FINGER, 0.13, n, x0, y_msb)
        sw.strap(0, *SW_MSB_S)
        d_x = (-TXBUS[1], sw.right) if side < 0 else (sw.left, TXBUS[1])
        sw.strap(1, *SW_MSB_D, *d_x)
        bus = CENTRE_MSB[0] if side < 0 else CENTRE_MSB[1]
        D.cuts(V2, bus[0], y_msb + SW_MSB_S[0], bus[1], y_msb + SW_MSB_S[1])
        D.label(M1, gate, (sw.left + sw.right) / 2, sum(sw.gate_y) / 2)
    tx_vias(y_msb + SW_MSB_D[0], y_msb + SW_MSB_D[1])
    lsb_switch_row("pmos", y_lsb, ("gp_lp", "gp_ln"), 20, 18, dummy_on_axis=True)


def lsb_switch_row(kind, y, gates, sw_ng, dm_ng, dummy_on_axis):
    """lsb switches at the row ends, their gate-load dummies (drain, source and bulk on the rail) beside
    them; the segment node's band crosses the axis and the rail band runs from rail to rail."""
    D.box(M2, -21.3, y + SW_LSB_S[0], 21.3, y + SW_LSB_S[1])
    D.box(M2, -RAIL[1], y + SW_LSB_R[0], RAIL[1], y + SW_LSB_R[1])
    rail_vias(y + SW_LSB_R[0], y + SW_LSB_R[1])
    D.cuts(V2, CENTRE_LSB[0], y + SW_LSB_S[0], CENTRE_LSB[1], y + SW_LSB_S[1])
    sw_w, dm_w = sw_ng * 0.51 + 0.3, dm_ng * 0.51 + 0.3
    for side, gate in zip((-1, 1), gates):
        sw_x = -21.3 if side < 0 else 21.3 - sw_w
        if dummy_on_axis:
            dm_x = -0.72 - dm_w if side < 0 else 0.72
        else:
            dm_x = -21.3 + sw_w + 0.6 if side < 0 else 21.3 - sw_w - 0.6 - dm_w
        sw = Row(kind, SW_FINGER, 0.13, sw_ng, sw_x, y)
        dm = Row(kind, SW_FINGER, 0.13, dm_ng, dm_x, y)
        sw.strap(0, *SW_LSB_S)
        d_x = (-TXBUS[1], sw.right) if side < 0 else (sw.left, TXBUS[1])
        sw.strap(1, *SW_LSB_D, *d_x)
        dm.strap(None, *SW_LSB_R)
        lo, hi = min(sw.left, dm.left), max(sw.right, dm.right)
        D.box(M1, lo + 0.34, sw.gate_y[0], hi - 0.34, sw.gate_y[1])
        D.label(M1, gate, (sw.left + sw.right) / 2, sum(sw.gate_y) / 2)
    tx_vias(y + SW_LSB_D[0], y + SW_LSB_D[1])


def nmos_switches(y_lsb, y_msb):
    """lsb row: switch outside, gate-load dummy beside it; msb row: switch on each side of the axis."""
    lsb_switch_row("nmos", y_lsb, ("gn_lp", "gn_ln"), 8, 7, dummy_on_axis=False)
    n = 16
    w = n * 0.51 + 0.3
    for side, gate in ((-1, "gn_mp"), (1, "gn_mn")):
        x0 = -21.3 if side < 0 else 21.3 - w
        sw = Row("nmos", SW_FINGER, 0.13, n, x0, y_msb)
        bus = CENTRE_MSB[0] if side < 0 else CENTRE_MSB[1]
        s_x = (sw.left, bus[1]) if side < 0 else (bus[0], sw.right)
        sw.strap(0, *SW_MSB_S, *s_x)
        D.cuts(V2, bus[0], y_msb + SW_MSB_S[0], bus[1], y_msb + SW_MSB_S[1])
        d_x = (-TXBUS[1], sw.right) if side < 0 else (sw.left, TXBUS[1])
        sw.strap(1, *SW_MSB_D, *d_x)
        D.label(M1, gate, (sw.left + sw.right) / 2, sum(sw.gate_y) / 2)
    tx_vias(y_msb + SW_MSB_D[0], y_msb + SW_MSB_D[1])


def trim_bus_x(net):
    x1 = TRIM_BUS0 - TRIM_NETS.index(net) * TRIM_BUS_PITCH
    return x1 - TRIM_BUS_W, x1


def trim_row(groups, y, mirrored):
    """Trim units in one row; each drain runs down to its own Metal2 track and the track runs left
    to that trim's bus. The B rows hold the same units mirrored about the axis."""
    finger = 2.125
    widths = [ng * 0.88 + 0.3 for _, ng in groups]
    total = sum(widths) + 0.6 * (len(groups) - 1)
    order = list(zip(groups, widths))
    x = -total / 2
    placed = []
    if mirrored:
        order = order[::-1]
    for (net, ng), w in order:
        row = Row("nmos", finger, 0.5, ng, x, y)
        placed.append((net, row))
        x += w + 0.6
    left, right = placed[0][1].left, placed[-1][1].right
    for k, (net, _) in enumerate(groups):
        row = dict(placed)[net]
        depth = -(TRACK0 - k * TRACK_PITCH - TRACK_W / 2)
        row.drain_down(depth)
        bus = trim_bus_x(net)
        D.box(M2, bus[0], y - depth - TRACK_W / 2, row.right + 0.2, y - depth + TRACK_W / 2)
        D.cuts(V2, bus[0], y - depth - TRACK_W / 2, bus[1], y - depth + TRACK_W / 2, margin=0.0)
    for _, row in placed:
        row.strap(0, *N_STRAP_S)
    D.box(M1, left + 0.34, placed[0][1].gate_y[0], right - 0.34, placed[0][1].gate_y[1])
    return left, right, placed[0][1]


def nmos_array(y_top):
    """Rows top to bottom; returns the bottom and the dummy width."""
    dummy_w = 0.0
    y = y_top
    bottom = y_top
    for k, spec in enumerate(N_ROWS):
        if k in TIES_BEFORE:
            substrate_tie(y - 0.3 - 0.42)
            y -= 0.3 + 0.42 + 0.3
        trim = len(spec) == 1
        finger = 2.125 if trim else spec[1]
        y -= finger + 0.56          # this row's gate bar sits above its fingers
        if trim:
            groups = TRIMS_A1 if spec[0][1] == "1" else TRIMS_A2
            left, right, row = trim_row(groups, y, spec[0][0] == "B")
            below = -(TRACK0 - (len(groups) - 1) * TRACK_PITCH - TRACK_W)
        else:
            net, _, ng = spec
            width = ng * 0.88 + 0.3
            row = Row("nmos", finger, 0.5, ng, -width / 2, y)
            left, right = row.left, row.right
            row.strap(None if net == "dummy" else 0, *N_STRAP_S)
            if net == "dummy":
                row.tie_gate_to_source()
                dummy_w += ng * finger
            else:
                row.strap(1, *N_STRAP_D)
                for bus in ([CENTRE_LSB] if net == "bottom_lsb" else CENTRE_MSB):
                    D.cuts(V2, bus[0], y + N_STRAP_D[0], bus[1], y + N_STRAP_D[1])
            below = 0.18
        dummy_w += end_dummies("nmos", 2.0, 0.5, y, left, right, [N_STRAP_S])
        D.box(M2, -RAIL[1], y + N_STRAP_S[0], RAIL[1], y + N_STRAP_S[1])
        rail_vias(y + N_STRAP_S[0], y + N_STRAP_S[1])
        if not (not trim and spec[0] == "dummy"):
            row_gate_to_bus(row, -1)
        y -= below + 0.6
    substrate_tie(y - 0.42)
    return y - 0.42 - 0.6, dummy_w


# trim switches: gate port, trim net, segment node, fingers of 2 um at l = 0.13 um (10 mV drop, scaled with the bit)
STEERS = [("tl0", "trim_l0", "bottom_lsb", 1), ("tl1", "trim_l1", "bottom_lsb", 2), ("tl2", "trim_l2", "bottom_lsb", 4),
          ("tl3", "trim_l3", "bottom_lsb", 8), ("tl4", "trim_l4", "bottom_lsb", 16),
          ("tm0", "trim_m0", "bottom_msb", 2), ("tm1", "trim_m1", "bottom_msb", 4), ("tm2", "trim_m2", "bottom_msb", 8),
          ("tm3", "trim_m3", "bottom_msb", 16), ("tm4", "trim_m4", "bottom_msb", 32)]


def steering(y_top):
    """One row a switch: drain band left to the trim bus, source band right to the segment's centre bus."""
    y = y_top
    for gate, net, node, ng in STEERS:
        y -= 2.0 + 0.56
        sw = Row("nmos", 2.0, 0.13, ng, -24.5, y)
        bus = trim_bus_x(net)
        sw.strap(1, *N_STRAP_D, bus[0], sw.right)
        D.cuts(V2, bus[0], y + N_STRAP_D[0], bus[1], y + N_STRAP_D[1])
        centre = CENTRE_LSB if node == "bottom_lsb" else CENTRE_MSB[0]
        sw.strap(0, *N_STRAP_S, sw.left, centre[1])
        D.cuts(V2, centre[0], y + N_STRAP_S[0], centre[1], y + N_STRAP_S[1])
        sw.gate_bar(sw.left + 0.3, max(sw.right - 0.3, sw.left + 1.2))
        D.label(M1, gate, sw.left + 0.6, sum(sw.gate_y) / 2)
        y -= 0.18 + 0.7
    substrate_tie(y - 0.42)
    return y - 0.42


# neutralising capacitors, side of the square cap_cmim (um) as in analog/driver.sp
NEUT = {"nl": 10.6, "nm": 15.0, "pl": 14.8, "pm": 21.0}


def mim(size, x, y):
    """A kit cap_cmim with its lower left MIM corner at (x, y)."""
    D.place(D.pcell("cmim", {"w": f"{size}u", "l": f"{size}u"}), x, y)


def stack(low, high, x0, y0, x1, y1):
    D.via(low, high, x0, y0, x1, y1)


def top_via(x0, y0, x1, y1):
    """Metal5 to TopMetal1: 0.42 um cuts at 0.84 um pitch, 0.1 um in Metal5 and 0.42 um in TopMetal1."""
    D.box(M5, x0, y0, x1, y1)
    D.box(TM1, x0, y0, x1, y1)
    x, size, pitch = x0 + 0.45, 0.42, 0.84
    while x + size <= x1 - 0.45:
        yy = y0 + 0.45
        while yy + size <= y1 - 0.45:
            D.box(TV1, x, yy, x + size, yy + size)
            yy += pitch
        x += pitch


def middle(y_top):
    """Neutralising capacitors for vbn (top row) and pgate (bottom row), back-termination between them.
    Each capacitor's Metal5 plate runs out to a tab over its centre bus, where a via stack lands it."""
    plates = {}
    # vbn capacitors: top plate vbn, bottom plate top_lsb (0.17 pF) and top_msb (0.34 pF)
    y = y_top - 2.4
    nl, nm, pl, pm = (NEUT[name] for name in ("nl", "nm", "pl", "pm"))
    mim(nl, -12.5, y - nl)
    mim(nm, 2.2, y - nm)
    D.box(M5, -13.1, y - 1.0, 1.0, y + 2.4)
    D.box(M5, 1.6, y - 1.0, 17.8, y + 2.4)
    stack(3, 5, -0.9, y + 0.4, 0.9, y + 2.0)
    stack(3, 5, 2.1, y + 0.4, 4.4, y + 2.0)
    D.box(TM1, -12.0, y - 8.0, 16.7, y - 5.0)
    plates["vbn"] = (y - 8.0, y - 5.0)
    bus_ends = {"top_lsb": y + 0.4, "top_msb": y + 0.4}
    # back-termination: rppd 10 x 1.65 um turned so that the heads face txp/txn and vcm
    yr = y - nm - 0.6 - 1.0 - 10.0
    rterm = D.pcell("rppd", {"w": "10u", "l": "1.65u", "b": 0})
    D.place(rterm, -19.0, yr, rotation=1.5707963267948966)
    D.place(rterm, 19.0, yr + 10.0, rotation=-1.5707963267948966)
    for side in (-1, 1):
        # outer head to the tx bus: 9 um of Metal1 for the back-termination's share of the 6.3 mA, at most about 3 mA
        D.box(M1, side * TXBUS[1] + (0.1 if side < 0 else -0.1), yr + 0.5, side * 20.78, yr + 9.5)
        lo, hi = sorted((side * TXBUS[0], side * TXBUS[1]))
        stack(1, 3, lo + 0.1, yr + 0.5, hi - 0.1, yr + 9.5)
    D.box(M1, -18.87, yr + 3.0, 18.87, yr + 7.0)   # vcm: no dc current, wide for a low-resistance tap
    stack(1, 2, -1.0, yr + 4.0, 1.0, yr + 6.0)
    vcm_y = (yr + 4.0, yr + 6.0)
    # pgate capacitors: top plate pgate, bottom plate bottom_lsb (0.33 pF) and bottom_msb (0.66 pF)
    y2 = yr - 1.0
    mim(pl, -16.7, y2 - pl)
    mim(pm, 2.2, y2 - pm)
    D.box(M5, -17.3, y2 - pl - 2.4, 1.0, y2 - pl + 1.0)
    D.box(M5, 1.6, y2 - pm - 2.4, 23.8, y2 - pm + 1.0)
    stack(3, 5, -0.9, y2 - pl - 2.0, 0.9, y2 - pl - 0.4)
    stack(3, 5, 2.1, y2 - pm - 2.0, 4.4, y2 - pm - 0.4)
    D.box(TM1, -16.2, y2 - 12.0, 22.7, y2 - 9.0)
    plates["pgate"] = (y2 - 12.0, y2 - 9.0)
    bus_ends.update({"bottom_lsb": y2 - pl - 0.4, "bottom_msb": y2 - pm - 0.4})
    return y2 - pm - 2.4, bus_ends, plates, vcm_y


def tap_strip(x0, x1, y0, y1, p_type):
    """Substrate (p) or well (n) tie: active area, a column of contacts and Metal1."""
    D.box(ACTIV, x0, y0, x1, y1)
    if p_type:
        D.box(PSD, x0 - 0.1, y0 - 0.1, x1 + 0.1, y1 + 0.1)
    D.box(M1, x0 + 0.05, y0 + 0.05, x1 - 0.05, y1 - 0.05)
    if y1 - y0 >= x1 - x0:
        cx, y = (x0 + x1) / 2, y0 + 0.12
        while y + 0.16 <= y1 - 0.12:
            D.box(CONT, cx - 0.08, y, cx + 0.08, y + 0.16)
            y += 0.4
    else:
        cy, x = (y0 + y1) / 2, x0 + 0.12
        while x + 0.16 <= x1 - 0.12:
            D.box(CONT, x, cy - 0.08, x + 0.16, cy + 0.08)
            x += 0.4


def cmfb(y_top, vcm_y, vdd_y):
    """Common-mode amplifier right of the middle: pmos mirror in its own well above the nmos trio."""
    yp = y_top - 8.0
    yn = yp - 7.0
    D.box(NWELL, 35.5, yp - 0.6, 45.5, yp + 2.0 + 0.9)
    tap_strip(36.0, 36.7, yp, yp + 2.0, p_type=False)
    load = Row("pmos", 2.0, 2.4, 1, 38.0, yp)
    out = Row("pmos", 2.0, 2.4, 1, 42.0, yp)
    # vdd: both sources and the well tie on one Metal2 strap, fed by Metal4 from the right vdd rail
    load.strap(0, 0.1, 0.85, 31.0, out.left + 0.5)
    out.strap(0, 0.1, 0.85, 31.0, out.left + 0.5)
    D.cuts(V1, 36.05, yp + 0.1, 36.65, yp + 0.85)
    stack(2, 4, 31.0, yp - 0.2, 32.6, yp + 0.85)
    D.box(M4, 31.0, yp - 0.2, 32.6, vdd_y + 1.4)
    D.box(M4, RAIL[0], vdd_y, 32.6, vdd_y + 1.4)
    D.cuts(V3, RAIL[0], vdd_y, RAIL[1], vdd_y + 1.4)
    # load: diode, its gate bar runs on over the output device's gate
    D.box(M1, load.stripe(1)[0], yp + 2.0, load.stripe(1)[1], load.gate_y[1])
    D.box(M1, load.left + 0.34, load.gate_y[0], out.right - 0.34, load.gate_y[1])
    sense = Row("nmos", 4.0, 4.0, 1, 36.5, yn)
    ref = Row("nmos", 4.0, 4.0, 1, 42.0, yn)
    tail = Row("nmos", 1.0, 1.0, 1, 47.8, yn)
    # tail node: both sources and the tail drain
    sense.strap(0, 0.1, 0.85, 36.3, 49.6)
    ref.strap(0, 0.1, 0.85, 36.3, 49.6)
    tail.strap(1, 0.1, 0.85, 36.3, 49.6)
    # load (sense drain to load drain) and pgate (ref drain to out drain) in Metal3, Via1 at 1.5 um on each drain
    for row, x0, x1, y_end in ((sense, 40.6, 41.4, yp), (ref, 46.1, 47.0, yp)):
        D.box(M3, x0, yn + 1.2, x1, y_end + 1.8)
    for row, x0, x1, y0 in ((sense, 40.6, 41.4, yn), (ref, 46.1, 47.0, yn), (load, 40.6, 41.4, yp), (out, 44.6, 47.0, yp)):
        s0, s1 = row.stripe(1)
        cy = y0 + 1.5
        D.box(M1, s0 - 0.025, cy - 0.145, s1 + 0.025, cy + 0.145)
        D.box(V1, s0 - 0.015, cy - 0.095, s1 + 0.015, cy + 0.095)
        D.box(M2, min(x0, s0 - 0.2), cy - 0.3, max(x1, s1 + 0.2), cy + 0.3)
        if row is not out:
            D.cuts(V2, x0, cy - 0.3, x1, cy + 0.3, margin=0.0)
    D.cuts(V2, 46.1, yp + 1.2, 47.0, yp + 1.8, margin=0.0)
    # pgate: up from the ref/out vertical to Metal4, and along Metal4 to the TopMetal1 pgate route at x 33..35
    D.box(M3, 46.1, yp + 1.2, 47.0, yp + 4.0)
    stack(3, 4, 46.1, yp + 2.8, 47.0, yp + 4.0)
    D.box(M4, 33.1, yp + 2.8, 47.0, yp + 4.0)
    stack(4, 5, 33.1, yp + 2.1, 34.9, yp + 4.0)
    top_via(33.1, yp + 2.1, 34.9, yp + 4.0)
    # gates: sense on vcm, ref on vref, tail on the vbc port
    sense.gate_bar(37.0, 40.5)
    D.box(V1, 37.505, sense.gate_y[0] + 0.035, 37.695, sense.gate_y[1] - 0.035)
    D.box(M2, 37.2, sense.gate_y[0] - 0.2, 38.0, sense.gate_y[1] + 0.2)
    D.cuts(V2, 37.2, sense.gate_y[0] - 0.2, 38.0, sense.gate_y[1] + 0.2, margin=0.0)
    D.box(M3, 37.2, vcm_y[0], 38.0, sense.gate_y[1] + 0.2)
    D.cuts(V3, 37.2, vcm_y[0], 38.0, vcm_y[1])
    ref.gate_bar(42.5, 46.0)
    D.box(V1, 45.005, ref.gate_y[0] + 0.035, 45.195, ref.gate_y[1] - 0.035)
    D.box(M2, 44.8, ref.gate_y[0] - 0.02, 52.9, ref.gate_y[1] + 0.02)
    tail.gate_bar(tail.left + 0.2, tail.right - 0.2)
    D.label(M1, "vbc", (tail.left + tail.right) / 2, sum(tail.gate_y) / 2)
    # vss: the tail source runs down to a substrate tie, which a Metal2 line joins to the right vss rail
    tap_strip(36.0, 50.0, yn - 2.0, yn - 1.4, p_type=True)
    D.box(M1, tail.stripe(0)[0], yn - 1.45, tail.stripe(0)[1], yn)
    D.box(M2, RAIL[0], yn - 2.0, 40.0, yn - 1.4)
    D.cuts(V1, 36.1, yn - 2.0, 40.0, yn - 1.4, margin=0.05)
    D.cuts(V2, RAIL[0], yn - 2.0, RAIL[1], yn - 1.4, margin=0.05)
    return ref.gate_y, yn - 2.0


def divider(ref_gate_y):
    """vdd/2 reference: two rppd 1 x 77 um in a column, joined at vref."""
    res = D.pcell("rppd", {"w": "1u", "l": "77u", "b": 0})
    D.place(res, 52.0, -97.0)
    D.place(res, 52.0, -176.0)
    D.box(M1, 52.02, -98.87, 52.98, -97.13)          # vref: lower head of the upper, upper head of the lower
    stack(1, 2, 52.05, -98.87, 52.95, -97.13)
    D.box(M2, 52.05, ref_gate_y[0] - 0.02, 52.95, -97.13)
    D.box(M1, 52.02, -19.87, 52.98, -18.3)           # vdd at the top
    stack(1, 4, 52.05, -19.3, 52.95, -18.4)
    D.box(M4, RAIL[0], -19.3, 52.95, -18.4)
    D.cuts(V3, RAIL[0], -19.3, RAIL[1], -18.4)
    D.box(M1, 52.02, -177.7, 52.98, -176.13)         # vss at the bottom
    stack(1, 4, 52.05, -177.6, 52.95, -176.7)
    D.box(M4, RAIL[0], -177.6, 52.95, -176.7)
    D.cuts(V3, RAIL[0], -177.6, RAIL[1], -176.7)


def tap_capacitors(vcm_y):
    """Four 5 pF cap_cmim in a column, Metal5 plates joined to vss, TopMetal1 plates joined to vcm."""
    x0, size, gap = 57.0, 57.7, 2.0
    tops = [0.0 - i * (size + gap) for i in range(4)]
    for top in tops:
        mim(size, x0, top - size)
    D.box(M5, x0 - 0.6, tops[-1] - size - 0.6, x0 + size + 0.6, tops[0] + 0.6)
    D.box(TM1, x0 + 3.0, tops[-1] - size + 1.0, x0 + 5.0, tops[0] - 1.0)
    stack(4, 5, 53.5, vcm_y[0] - 0.5, 55.5, vcm_y[1] + 0.5)
    top_via(53.5, vcm_y[0] - 0.5, 55.5, vcm_y[1] + 0.5)
    D.box(TM1, 53.5, vcm_y[0] - 0.5, x0 + 5.0, vcm_y[1] + 0.5)
    # vss to the Metal5 plates from the right vss rail
    D.box(M4, RAIL[0], -230.0, x0 + 1.5, -228.0)
    D.cuts(V3, RAIL[0], -230.0, RAIL[1], -228.0)
    D.cuts(V4, x0 - 0.5, -230.0, x0 + 1.5, -228.0)
    return x0 + size + 0.6, tops[-1] - size - 0.6


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", default="build/gds/driver.gds")
    args = parser.parse_args()

    y_top = 0.0
    p_dummy = pmos_array(y_top)
    y_smp = y_top - (len(P_ROWS) - 1) * P_PITCH - 7.4
    y_slp = y_smp - 7.4
    pmos_switches(y_smp, y_slp)
    nw_bottom = y_slp - 1.8
    mid_top = nw_bottom - 1.6
    mid_bottom, bus_ends, plates, vcm_y = middle(mid_top)
    y_sln = mid_bottom - 1.0 - 5.0 - 0.56
    y_smn = y_sln - 7.0
    nmos_switches(y_sln, y_smn)
    n_top = y_smn - 0.18 - 0.6
    n_bottom, n_dummy = nmos_array(n_top)
    s_bottom = steering(n_bottom)

    # wells and ties
    p_top = y_top + 10.12 + 0.56 + 0.5
    D.box(NWELL, -31.4, nw_bottom, 31.4, p_top + 0.3)
    ref_gate_y, cmfb_tie_y = cmfb(mid_top, vcm_y, nw_bottom + 0.2)
    for side in (-1, 1):
        x0, x1 = sorted((side * TAP[0], side * TAP[1]))
        tap_strip(x0, x1, y_slp - 1.42, p_top, p_type=False)
        tap_strip(x0, x1, s_bottom, y_sln + 5.0, p_type=True)
        r0, r1 = sorted((side * RAIL[0], side * RAIL[1]))
        D.box(M3, r0, nw_bottom + 0.2, r1, p_top)                       # vdd
        D.box(M3, r0, s_bottom, r1, (cmfb_tie_y + 0.8 if side > 0 else y_sln + 5.0))   # vss; the right one up to the cmfb tie

    # centre buses
    D.box(M3, CENTRE_LSB[0], bus_ends["top_lsb"], CENTRE_LSB[1], p_top - 0.5)
    D.box(M3, CENTRE_MSB[0][0], y_smp, CENTRE_MSB[0][1], p_top - 0.5)
    D.box(M3, CENTRE_MSB[1][0], bus_ends["top_msb"], CENTRE_MSB[1][1], p_top - 0.5)
    D.box(M3, CENTRE_LSB[0], s_bottom, CENTRE_LSB[1], bus_ends["bottom_lsb"])
    D.box(M3, CENTRE_MSB[0][0], s_bottom, CENTRE_MSB[0][1], y_smn + 2.0)
    D.box(M3, CENTRE_MSB[1][0], n_bottom, CENTRE_MSB[1][1], bus_ends["bottom_msb"])
    for side, name in ((-1, "txp"), (1, "txn")):
        x0, x1 = sorted((side * TXBUS[0], side * TXBUS[1]))
        D.box(M3, x0, y_smn + 2.0, x1, y_smp + 5.0)
        D.label(M3, name, (x0 + x1) / 2, (y_smn + y_smp) / 2)
    D.box(M3, GATE_BUS[0], y_smp + 7.0, GATE_BUS[1], p_top - 0.5)    # pgate
    D.box(M3, -GATE_BUS[1], n_bottom + 1.0, -GATE_BUS[0], n_top)     # vbn
    D.label(M3, "vbn", -(GATE_BUS[0] + GATE_BUS[1]) / 2, n_top - 10.0)
    for net in TRIM_NETS:
        x0, x1 = trim_bus_x(net)
        D.box(M3, x0, s_bottom + 0.5, x1, n_top - 16.0)
    D.label(M3, "vdd", -(RAIL[0] + RAIL[1]) / 2, -40.0)
    D.label(M3, "vss", -(RAIL[0] + RAIL[1]) / 2, n_top - 20.0)

    # TopMetal1 routes of the neutralising capacitors' top plates
    vb0, vb1 = plates["vbn"]
    D.box(TM1, -47.0, vb0, -11.0, vb1)
    y_vbn = n_top - 30.0
    D.box(TM1, -47.0, y_vbn - 1.0, -45.0, vb1)
    D.box(TM1, -47.0, y_vbn - 1.0, -25.6, y_vbn + 1.0)
    stack(3, 5, -27.0, y_vbn - 1.0, -25.6, y_vbn + 1.0)
    top_via(-27.0, y_vbn - 1.0, -25.6, y_vbn + 1.0)
    pg0, pg1 = plates["pgate"]
    D.box(TM1, 21.0, pg0, 35.0, pg1)
    D.box(TM1, 33.0, pg0, 35.0, -39.0)
    D.box(TM1, 25.6, -41.0, 35.0, -39.0)
    stack(3, 5, 25.6, -41.0, 27.0, -39.0)
    top_via(25.6, -41.0, 27.0, -39.0)

    # vcm: Metal4 from the centre of the back-termination to the cmfb and the tap capacitors
    stack(2, 4, -1.0, vcm_y[0], 1.0, vcm_y[1])
    D.box(M4, -1.0, vcm_y[0], 55.5, vcm_y[1])
    divider(ref_gate_y)
    tap_capacitors(vcm_y)

    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    D.lib.write_gds(str(out))
    bbox = D.top.bounding_box()
    print(f"wrote {out}: {bbox[1][0] - bbox[0][0]:.1f} x {bbox[1][1] - bbox[0][1]:.1f} um; "
          f"pmos dummies {p_dummy:.2f} um, nmos dummies {n_dummy:.2f} um of gate width")


if __name__ == "__main__":
    main()
