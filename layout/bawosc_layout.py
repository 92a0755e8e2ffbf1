# ----------------------------------------------------------------------------
# bawosc_layout.py: core and bias layout from the kit's PCells
# ----------------------------------------------------------------------------

import atexit
import os
import shutil
import sys
import tempfile

# The kit's PCell library writes and deletes fixed file names in the temp
# folder while it loads, so two layout builds at once break each other. Each
# run loads it from a folder of its own.
tempfile.tempdir = tempfile.mkdtemp(prefix="bawosc_layout_")
atexit.register(shutil.rmtree, tempfile.tempdir, True)

PDK_PYTHON = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path += [PDK_PYTHON, os.path.join(PDK_PYTHON, "pycell4klayout-api", "source", "python")]

import pya  # noqa: E402,F401  (the PCell library needs it loaded first)
import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

# ----------------------------------------------------------------------------
# Drawn sizes
# ----------------------------------------------------------------------------

CORE = {
    "pmos_finger_w":  2.33,    # MP1, MP2: 6 fingers each, 14 um
    "pmos_fingers":   6,
    "nmos_finger_w":  1.5,     # MN1, MN2: 4 fingers each, 6 um
    "nmos_fingers":   4,
    "tail_finger_w":  2.0,     # bias unit, w=2u l=1u
    "tail_l":         1.0,
    "tail_rows":      5,       # 15 fingers a row: 5 nominal, 10 boost
    "cp_side":        8.0,     # CP1, CP2 cap_cmim
    "cn_side":        6.0,     # CN1, CN2 cap_cmim
    "rp_l":           5.0,     # RP1, RP2 rppd w=0.5u
    "rn_l":           10.0,    # RN1, RN2 rppd w=0.5u
    "rc_l":           16.0,    # RC1, RC2 rhigh w=0.5u
    "r_w":            0.5,
}

BIAS = {
    "logic_n_w":      0.3,     # inverter NMOS
    "logic_n2_w":     0.6,     # NAND NMOS
    "logic_p_w":      0.6,     # logic PMOS, l=0.5u
    "logic_p_l":      0.5,
    "sref_w":         6.0,     # IREF series switches
    "unit_w":         2.0,     # VT diode and dummies, l=1u
    "unit_l":         1.0,
    "off_w":          0.5,     # pull-downs and PG pull-up
    "tg_w":           2.0,     # boost switch
    "mref_w":         1.0,     # replica reference and footer
    "mirror_w":       2.0,     # PMOS mirror, l=1u
    "rpl_w":          0.5,     # replica pair device
    "rt_l":           22.0,    # RT rhigh w=0.5u
    "cvbn_side":      10.0,    # CVBN cap_cmim
}

# ----------------------------------------------------------------------------
# Layers
# ----------------------------------------------------------------------------

ACTIV, POLY, CONT, PSD, NWELL = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 5: (125, 0)}
TEXT_DATATYPE = 25

GRID = 0.005


def snap(value):
    return round(value / GRID) * GRID


class Drawing:
    """One top cell, drawn in um."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.pcells = {}
        self.contacts = set()

    def box(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*layer)
        left, right = sorted((snap(x1), snap(x2)))
        bottom, top = sorted((snap(y1), snap(y2)))
        self.cell.shapes(index).insert(db.DBox(left, bottom, right, top))

    def label(self, metal, text, x, y):
        index = self.layout.layer(METAL[metal][0], TEXT_DATATYPE)
        self.cell.shapes(index).insert(db.DText(text, db.DTrans(db.DVector(snap(x), snap(y)))))

    def pcell(self, name, params, x, y, rotation=db.DTrans.R0):
        """Place one kit PCell with its origin at (x, y)."""
        key = (name, tuple(sorted(params.items())))
        if key not in self.pcells:
            self.pcells[key] = self.layout.create_cell(name, "SG13_dev", params)
        trans = db.DTrans(rotation, db.DVector(snap(x), snap(y)))
        self.cell.insert(db.DCellInstArray(self.pcells[key].cell_index(), trans))
        return self.pcells[key]

    # vias and contacts

    def cut(self, layer, x, y, size):
        if layer == CONT:
            # Tap strips overlap at ring corners, and two contacts that
            # overlap there would read as a contact bar.
            key = (round(x / GRID), round(y / GRID))
            near = 0.34 / GRID
            if key not in self.contacts and any(abs(key[0] - other[0]) < near and abs(key[1] - other[1]) < near
                                                for other in self.contacts):
                return
            self.contacts.add(key)
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def via(self, low, high, x, y, w=0.3, h=0.3):
        """Stack from Metal low to Metal high at (x, y), with pads of w by h."""
        for metal in range(low, high):
            self.cut(VIA[metal], x, y, 0.19)
        for metal in range(low, high + 1):
            pad_w, pad_h = (w, h) if metal == 1 or w * h >= 0.144 else (max(w, 0.4), max(h, 0.4))
            self.box(METAL[metal], x - pad_w / 2, y - pad_h / 2, x + pad_w / 2, y + pad_h / 2)

    def via_array(self, metal, x1, y1, x2, y2, pitch=0.5):
        """Via from Metal metal to the one above over a rectangle both metals cover."""
        columns = max(1, int((x2 - x1 - 0.19 - 0.1) / pitch) + 1)
        rows = max(1, int((y2 - y1 - 0.19 - 0.1) / pitch) + 1)
        x0 = (x1 + x2) / 2 - (columns - 1) * pitch / 2
        y0 = (y1 + y2) / 2 - (rows - 1) * pitch / 2
        for column in range(columns):
            for row in range(rows):
                self.cut(VIA[metal], x0 + column * pitch, y0 + row * pitch, 0.19)

    def poly_contact(self, x, y, m1_w=0.29, m1_h=0.32):
        """Poly pad 0.3 um square with one contact and a Metal1 pad."""
        self.box(POLY, x - 0.15, y - 0.15, x + 0.15, y + 0.15)
        self.cut(CONT, x, y, 0.16)
        self.box(METAL[1], x - m1_w / 2, y - m1_h / 2, x + m1_w / 2, y + m1_h / 2)

    def contact_row(self, x1, y1, x2, y2):
        """Contacts along a strip of Activ or poly, 0.36 um apart."""
        length = max(x2 - x1, y2 - y1)
        count = max(1, int((length - 0.16 - 0.2) / 0.36) + 1)
        for index in range(count):
            offset = (index - (count - 1) / 2) * 0.36
            if x2 - x1 >= y2 - y1:
                self.cut(CONT, (x1 + x2) / 2 + offset, (y1 + y2) / 2, 0.16)
            else:
                self.cut(CONT, (x1 + x2) / 2, (y1 + y2) / 2 + offset, 0.16)

    # substrate and well ties

    def tap_strip(self, x1, y1, x2, y2, p_type):
        self.box(ACTIV, x1, y1, x2, y2)
        if p_type:
            self.box(PSD, x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1)
        self.box(METAL[1], x1, y1, x2, y2)
        self.contact_row(x1, y1, x2, y2)

    def ring(self, x1, y1, x2, y2, width, p_type, sides="lrbt"):
        """Tap ring whose inner edge is the rectangle given."""
        if "b" in sides:
            self.tap_strip(x1 - width, y1 - width, x2 + width, y1, p_type)
        if "t" in sides:
            self.tap_strip(x1 - width, y2, x2 + width, y2 + width, p_type)
        if "l" in sides:
            self.tap_strip(x1 - width, y1 - width, x1, y2 + width, p_type)
        if "r" in sides:
            self.tap_strip(x2, y1 - width, x2 + width, y2 + width, p_type)


# ----------------------------------------------------------------------------
# MOS rows
# ----------------------------------------------------------------------------

def finger_pitch(length):
    return length + 0.38


def gate_left(x0, length, index):
    return x0 + 0.34 + index * finger_pitch(length)


def strip_center(x0, length, index):
    return x0 + index * finger_pitch(length) + 0.15


def row_width(length, fingers):
    return 0.68 + fingers * length + (fingers - 1) * 0.38


def mos_row(drawing, kind, x0, y0, finger_w, length, fingers, mirrored=False):
    """One multi-finger PCell with its Activ from (x0, y0), mirrored in x if asked."""
    params = {"w": f"{finger_w * fingers:.4f}u", "l": f"{length:g}u", "ng": str(fingers)}
    width = row_width(length, fingers)
    if mirrored:
        drawing.pcell(kind, params, x0 + width, y0, db.DTrans.M90)
    else:
        drawing.pcell(kind, params, x0, y0)
    return width


def strip_via(drawing, x, y, height=0.29):
    """Via1 on a 0.16 um source or drain strip."""
    drawing.box(METAL[1], x - 0.105, y - height / 2, x + 0.105, y + height / 2)
    drawing.cut(VIA[1], x, y, 0.19)


def thin_gate_contact(drawing, x_gate, length, y_edge, direction):
    """Contact on a short finger beyond the Activ edge at y_edge (direction +1 above, -1 below)."""
    return gate_pad(drawing, x_gate, length, y_edge, direction, reach=0.38)


def crossing(drawing, y_left, y_right, width):
    """Two line pairs trading places on the axis.

    The line that ends at -0.45 um at y_left joins the one that starts at
    +0.45 um at y_right through a Metal2 jog on the axis. The other two ends
    join on Metal3 over that jog, from vias 0.6 um off the axis.
    """
    half = width / 2
    low, high = sorted((y_left, y_right))
    drawing.box(METAL[2], -0.45, y_left - half, 0.15, y_left + half)
    drawing.box(METAL[2], -0.15, low, 0.15, high)
    drawing.box(METAL[2], -0.15, y_right - half, 0.45, y_right + half)
    drawing.box(METAL[3], -0.75, y_right - half, 0.15, y_right + half)
    drawing.box(METAL[3], -0.15, low, 0.15, high)
    drawing.box(METAL[3], -0.15, y_left - half, 0.75, y_left + half)
    drawing.cut(VIA[2], -0.6, y_right, 0.19)
    drawing.cut(VIA[2], 0.6, y_left, 0.19)


# ----------------------------------------------------------------------------
# Core
# ----------------------------------------------------------------------------

def draw_core(layout):
    """bawosc_core, mirror-symmetric about x = 0."""
    d = Drawing(layout, "bawosc_core")
    s = CORE

    # tail array
    # Seven rows of 17 fingers: a dummy finger at each end of every row and a
    # dummy row above and below. Rows alternate in mirror image, so the gap
    # between two rows holds the gate contacts of one group only.
    tail_l = s["tail_l"]
    tail_w = s["tail_finger_w"]
    row_fingers = 17
    tail_width = row_width(tail_l, row_fingers)
    tx0 = -tail_width / 2
    inner_gap, outer_gap = 0.8, 1.0
    rows = s["tail_rows"]
    row_y = [0.0]
    row_y.append(tail_w + outer_gap)
    for _ in range(rows - 1):
        row_y.append(row_y[-1] + tail_w + inner_gap)
    row_y.append(row_y[-1] + tail_w + outer_gap)
    for y in row_y:
        mos_row(d, "nmos", tx0, y, tail_w, tail_l, row_fingers)
    nominal = {1, 4, 7, 10, 13}
    tail_top = row_y[-1] + tail_w

    ring_gap, ring_w = 0.6, 0.6
    tail_ring = (tx0 - ring_gap, -ring_gap - 0.4, -tx0 + ring_gap, tail_top + ring_gap + 0.4)
    d.ring(*tail_ring, ring_w, p_type=True)

    # dummy rows: gates and diffusions all on the ring
    for y, direction in ((row_y[0], -1), (row_y[-1] + tail_w, +1)):
        for index in range(row_fingers):
            x = gate_left(tx0, tail_l, index)
            d.box(POLY, x, y, x + tail_l, y + direction * 0.55)
            for offset in (0.33, 0.67):
                d.cut(CONT, x + offset * tail_l, y + direction * 0.4, 0.16)
        for index in range(row_fingers + 1):
            xs = strip_center(tx0, tail_l, index)
            d.box(METAL[1], xs - 0.08, y, xs + 0.08, y + direction * 0.3)
        edge = tail_ring[1] if direction < 0 else tail_ring[3]
        d.box(METAL[1], tail_ring[0], y + direction * 0.23, tail_ring[2], edge)

    # active rows: gate contacts in the gaps, sources and drains on Metal2
    gate_lines = {"VT": [], "VTB": []}
    sd_lines = {"VSS": [], "TAIL": []}
    for k in range(rows):
        y = row_y[k + 1]
        nominal_up = k % 2 == 0
        for index in range(row_fingers):
            x = gate_left(tx0, tail_l, index)
            dummy = index in (0, row_fingers - 1)
            is_nominal = (index - 1) in nominal
            for direction in (+1, -1):
                up = direction > 0
                group_here = "VT" if up == nominal_up else "VTB"
                if not dummy and group_here != ("VT" if is_nominal else "VTB"):
                    continue
                edge = y + tail_w if up else y
                last = (k == rows - 1 and up) or (k == 0 and not up)
                gap = outer_gap if last else inner_gap
                reach = 0.55 if last else gap
                d.box(POLY, x, edge, x + tail_l, edge + direction * reach)
                center = edge + direction * 0.4
                for offset in (0.33, 0.67):
                    d.cut(CONT, x + offset * tail_l, center, 0.16)
                d.box(METAL[1], x + 0.2, center - 0.16, x + 0.8, center + 0.16)
                if dummy and index == 0:
                    d.box(METAL[1], x + 0.5, center - 0.16, tail_ring[0], center + 0.16)
                elif dummy:
                    # The last diffusion is TAIL, so this dummy is tied to
                    # TAIL on all three terminals.
                    xs = strip_center(tx0, tail_l, row_fingers)
                    d.box(METAL[1], x + 0.5, center - 0.16, xs + 0.08, center + 0.16)
                    d.box(METAL[1], xs - 0.08, edge, xs + 0.08, center)
                else:
                    d.cut(VIA[1], x + 0.5, center, 0.19)
        # gate lines in the gap above and below
        for up in (True, False):
            edge = y + tail_w if up else y
            center = round(edge + (0.4 if up else -0.4), 3)
            group = "VT" if up == nominal_up else "VTB"
            if center not in gate_lines[group]:
                gate_lines[group].append(center)
        # sources and drains
        for index in range(row_fingers + 1):
            xs = strip_center(tx0, tail_l, index)
            net = "VSS" if (index % 2 == 1 or index == 0) and index != row_fingers else "TAIL"
            strip_via(d, xs, y + (0.45 if net == "VSS" else 1.55))
        sd_lines["VSS"].append(y + 0.45)
        sd_lines["TAIL"].append(y + 1.55)
    line_x = (tx0 + 0.05, -tx0 - 0.05)
    for centers in gate_lines.values():
        for center in centers:
            d.box(METAL[2], line_x[0], center - 0.15, line_x[1], center + 0.15)
    for centers in sd_lines.values():
        for center in centers:
            d.box(METAL[2], line_x[0], center - 0.3, line_x[1], center + 0.3)

    # straps over the array
    # straps in mirrored pairs
    strap = {"VT": (1.0, 0.6), "VTB": (2.15, 0.6), "TAIL": (3.3, 0.8), "VSS": (8.0, 0.8)}
    bottom_edge = tail_ring[1] - ring_w - 0.1
    pair_y = tail_ring[3] + ring_w + 0.4
    for net, (x, width) in strap.items():
        for sign in (-1, 1):
            xc = sign * x
            lines = gate_lines.get(net) or sd_lines[net]
            top = max(lines) + 0.3
            bottom = min(lines) - 0.3
            if net in ("VT", "VTB"):
                bottom = bottom_edge
            if net == "TAIL":
                top = pair_y + 0.17 + 0.15
            if net == "VSS":
                bottom = tail_ring[1] - ring_w / 2 - 0.3
                d.via(1, 3, xc, tail_ring[1] - ring_w / 2, 0.6, 0.4)
            d.box(METAL[3], xc - width / 2, bottom, xc + width / 2, top)
            if net == "TAIL":
                for dx in (-0.21, 0.21):
                    d.cut(VIA[2], xc + dx, pair_y + 0.17, 0.19)
            for center in lines:
                for dx in ((-0.21, 0.21) if width > 0.7 else (0.0,)):
                    d.cut(VIA[2], xc + dx, center, 0.19)
    d.label(3, "VT", -1.0, bottom_edge + 0.2)
    d.label(3, "VTB", -2.15, bottom_edge + 0.2)
    d.label(1, "VSS", 0.0, tail_ring[1] - ring_w / 2)

    # NMOS pair
    # ABBA on the left and BAAB on the right, each half on its own diffusion,
    # so the row maps onto itself when XP and XN trade places and A and B keep
    # one centroid. On each side the pad's own drains take the top track and
    # the other drain the middle one. The two drain nets and the two gate
    # nets change sides in a crossing on the axis, where one net stays on
    # Metal2 and the other climbs to Metal3 over it.
    n_w, n_l = s["nmos_finger_w"], 0.13
    n_half = row_width(n_l, s["nmos_fingers"])
    n_gap = 1.0
    n_top = pair_y + n_w
    track = {"TAIL": pair_y + 0.17, "middle": pair_y + 0.75, "top": pair_y + n_w - 0.17}
    g_near, g_far = n_top + 0.38, n_top + 1.48
    n_sides = {-1: -n_gap / 2 - n_half, 1: n_gap / 2}
    for sign, x0 in n_sides.items():
        mos_row(d, "nmos", x0, pair_y, n_w, n_l, s["nmos_fingers"], sign > 0)
        for index, net in enumerate(("top", "TAIL", "middle", "TAIL", "top")):
            strip_via(d, strip_center(x0, n_l, index), track[net])
        for index in range(s["nmos_fingers"]):
            x = gate_left(x0, n_l, index)
            center = thin_gate_contact(d, x, n_l, n_top, +1)
            if index in (0, 3):
                d.cut(VIA[1], x + n_l / 2, g_near, 0.19)
            else:
                d.box(METAL[1], x + n_l / 2 - 0.145, center, x + n_l / 2 + 0.145, g_far + 0.2)
                d.cut(VIA[1], x + n_l / 2, g_far, 0.19)
    island = row_width(n_l, 1)
    pair_ring = (-4.6, tail_ring[3] + ring_w, 4.6, n_top + 2.0)
    for sign in (-1, 1):
        x0 = sign * (n_gap / 2 + n_half + 0.3) - (island if sign < 0 else 0)
        mos_row(d, "nmos", x0, pair_y, n_w, n_l, 1, sign > 0)
        x = gate_left(x0, n_l, 0)
        center = thin_gate_contact(d, x, n_l, n_top, +1)
        for index in (0, 1):
            xs = strip_center(x0, n_l, index)
            d.box(METAL[1], xs - 0.08, n_top, xs + 0.08, center)
        outer = pair_ring[0] if sign < 0 else pair_ring[2]
        inner = x0 + island - 0.07 if sign < 0 else x0 + 0.07
        d.box(METAL[1], outer, center - 0.16, inner, center + 0.16)
    d.ring(*pair_ring, ring_w, p_type=True, sides="lrt")
    # The TAIL track stops short of the axis, so the crossing above it sees
    # no TAIL on either layer.
    for sign in (-1, 1):
        d.box(METAL[2], sign * 0.9, track["TAIL"] - 0.17, sign * 3.7, track["TAIL"] + 0.17)
    # The caps keep their inner edges, so a larger cap grows outward and the
    # pad buses move with it.
    cap_inner = {"cn": 9.1, "cp": 7.1}
    outer = max(cap_inner["cn"] + s["cn_side"], cap_inner["cp"] + s["cp_side"]) + 0.6
    bus_x = outer - 0.6
    landing_n = 4.88
    far_end = strip_center(n_sides[1], n_l, 2) + 0.2
    near_end = gate_left(n_sides[1], n_l, 3) + n_l / 2 + 0.2
    for sign in (-1, 1):
        d.box(METAL[2], sign * 0.45, track["middle"] - 0.17, sign * far_end, track["middle"] + 0.17)
        d.box(METAL[2], sign * 0.45, g_near - 0.15, sign * near_end, g_near + 0.15)
        d.box(METAL[2], sign * 0.45, g_far - 0.15, sign * (landing_n + 0.31), g_far + 0.15)
        d.box(METAL[2], sign * 0.45, track["top"] - 0.17, sign * (bus_x + 0.3), track["top"] + 0.17)
    crossing(d, track["middle"], track["top"], 0.34)
    crossing(d, g_near, g_far, 0.3)
    d.via(2, 4, -bus_x, track["top"], 0.5, 0.34)
    d.via(2, 4, bus_x, track["top"], 0.5, 0.34)

    # PMOS pair
    # AABBBB on the left and AAAABB on the right, sources on the ntap ring
    # above and gates contacted below. The inner fingers sit 1.5 finger
    # pitches off the axis, which puts both centroids on it. Each side's pad
    # drain takes the low track and the near gate line carries the gate of
    # the other drain, and both swap sides in a crossing as in the NMOS row.
    p_w, p_l = s["pmos_finger_w"], 0.13
    p_half = row_width(p_l, s["pmos_fingers"])
    p_gap = 2 * (1.5 * finger_pitch(p_l) - p_l / 2 - 0.34)
    resistor_y = pair_ring[3] + ring_w + 1.6
    rp_y = resistor_y + s["rn_l"] + 1.6
    rp_top = rp_y + s["rp_l"]
    py0 = rp_top + 4.0
    p_top = py0 + p_w
    nwell_ring = (-5.5, py0 - 2.1, 5.5, p_top + 0.6)
    d.ring(*nwell_ring, ring_w, p_type=False)
    d.box(NWELL, nwell_ring[0] - ring_w - 0.24, nwell_ring[1] - ring_w - 0.24,
          nwell_ring[2] + ring_w + 0.24, nwell_ring[3] + ring_w + 0.24)
    ptrack = {"low": py0 + 0.4, "high": py0 + 1.9}
    p_near, p_far = py0 - 0.38, py0 - 1.48
    # left side, from the outside in
    p_drains = ("low", "high", "high")
    p_gates = ("far", "far", "near", "near", "near", "near")
    p_sides = {-1: -p_gap / 2 - p_half, 1: p_gap / 2}
    for sign, x0 in p_sides.items():
        mos_row(d, "pmos", x0, py0, p_w, p_l, 2 * len(p_drains), sign > 0)
        drains = p_drains if sign < 0 else p_drains[::-1]
        gates = p_gates if sign < 0 else p_gates[::-1]
        for index in range(2 * len(p_drains) + 1):
            xs = strip_center(x0, p_l, index)
            if index % 2 == 0:
                d.box(METAL[1], xs - 0.08, p_top, xs + 0.08, nwell_ring[3])
            else:
                strip_via(d, xs, ptrack[drains[index // 2]])
        for index, line in enumerate(gates):
            x = gate_left(x0, p_l, index)
            center = thin_gate_contact(d, x, p_l, py0, -1)
            if line == "near":
                d.cut(VIA[1], x + p_l / 2, p_near, 0.19)
            else:
                d.box(METAL[1], x + p_l / 2 - 0.145, p_far - 0.2, x + p_l / 2 + 0.145, center)
                d.cut(VIA[1], x + p_l / 2, p_far, 0.19)
    for sign in (-1, 1):
        x0 = sign * (p_gap / 2 + p_half + 0.3) - (island if sign < 0 else 0)
        mos_row(d, "pmos", x0, py0, p_w, p_l, 1, sign > 0)
        x = gate_left(x0, p_l, 0)
        center = thin_gate_contact(d, x, p_l, py0, -1)
        d.box(METAL[1], x + p_l / 2 - 0.145, nwell_ring[1], x + p_l / 2 + 0.145, center)
        for index in (0, 1):
            xs = strip_center(x0, p_l, index)
            d.box(METAL[1], xs - 0.08, p_top, xs + 0.08, nwell_ring[3])
    landing_p = 5.9
    high_end = strip_center(p_sides[1], p_l, 3) + 0.3
    far_end = gate_left(p_sides[1], p_l, 5) + p_l / 2 + 0.2
    for sign in (-1, 1):
        d.box(METAL[2], sign * 0.45, ptrack["low"] - 0.3, sign * (bus_x + 0.3), ptrack["low"] + 0.3)
        d.box(METAL[2], sign * 0.45, ptrack["high"] - 0.3, sign * high_end, ptrack["high"] + 0.3)
        d.box(METAL[2], sign * 0.45, p_near - 0.15, sign * (landing_p + 0.31), p_near + 0.15)
        d.box(METAL[2], sign * 0.45, p_far - 0.15, sign * far_end, p_far + 0.15)
    crossing(d, ptrack["low"], ptrack["high"], 0.6)
    crossing(d, p_far, p_near, 0.3)
    # A VDD plate on Metal4 over the drain crossing gives the Metal3 half the
    # capacitance that the Metal2 half takes from the NWell below.
    plate_x = 0.2
    d.box(METAL[4], -plate_x, ptrack["low"] - 0.3, plate_x, nwell_ring[3] + ring_w / 2 + 0.2)
    d.via(1, 4, 0.0, nwell_ring[3] + ring_w / 2, 0.6, 0.4)
    d.via(2, 4, -bus_x, ptrack["low"], 0.5, 0.6)
    d.via(2, 4, bus_x, ptrack["low"], 0.5, 0.6)
    d.label(1, "VDD", 0.0, nwell_ring[3] + ring_w / 2)

    # coupling capacitors
    # The top plate is on the gate, so the bottom plate's substrate
    # capacitance loads the pad instead of the divider.
    left_edge = -outer
    cn_center, cp_center = (pair_y + n_top + 2.0) / 2, (p_far + p_near) / 2 + 0.3
    caps = []
    # Both halves reach their cap on the same gate line, since the lines
    # trade places on the axis.
    for side, inner_x, center, landing, gate_y in (
            (s["cn_side"], cap_inner["cn"], cn_center, landing_n, g_far),
            (s["cp_side"], cap_inner["cp"], cp_center, landing_p, p_near)):
        for sign in (-1, 1):
            mim_x = -(inner_x + side) if sign < 0 else inner_x
            mim_y = center - side / 2
            d.pcell("cmim", {"w": f"{side:g}u", "l": f"{side:g}u"}, mim_x, mim_y)
            caps.append((mim_x, mim_y, side))
            if outer > inner_x + side + 0.6:
                d.box(METAL[5], sign * (inner_x + side + 0.6), mim_y - 0.6, sign * outer, mim_y + side + 0.6)
            inner = mim_x + side - 0.5 if sign < 0 else mim_x + 0.5
            reach = sign * (landing - 0.82)
            d.box(METAL[6], inner, gate_y - 0.82, reach, gate_y + 0.82)
            x = sign * landing
            d.cut(VIA[5], x, gate_y, 0.42)
            d.box(METAL[5], x - 0.31, gate_y - 0.31, x + 0.31, gate_y + 0.31)
            d.via(2, 5, x, gate_y, 0.31 * 2, 0.34)

    # pad buses on Metal4 under the bottom plates
    bus_bottom = cn_center - s["cn_side"] / 2 - 0.6
    bus_top = cp_center + s["cp_side"] / 2 + 0.6
    for sign, name in ((-1, "XP"), (1, "XN")):
        x1, x2 = sorted((sign * -left_edge, sign * (-left_edge - 1.2)))
        d.box(METAL[4], x1, bus_bottom, x2, bus_top)
        for mim_x, mim_y, side in caps:
            if (mim_x < 0) == (sign < 0):
                d.via_array(4, x1, mim_y - 0.4, x2, mim_y + side + 0.4)
        d.label(4, name, (x1 + x2) / 2, (bus_bottom + bus_top) / 2)

    # resistors
    # Each pair is mirrored about the axis. RN take the gate end next to the
    # NMOS pair and RP next to the PMOS pair.
    r_w = s["r_w"]
    columns = {"RC": 0.425, "RN": 2.025, "RP": 2.875, "DUMMY": 3.725}
    for sign in (-1, 1):
        for name, x in columns.items():
            xc = sign * x
            kind = "rhigh" if name == "RC" else "rppd"
            length = {"RC": s["rc_l"], "RN": s["rn_l"]}.get(name, s["rp_l"])
            y0 = rp_y if name in ("RP", "DUMMY") else resistor_y
            d.pcell(kind, {"w": f"{r_w:g}u", "l": f"{length:g}u", "b": "0"}, xc - r_w / 2, y0)
    low = resistor_y - 0.28
    rp_low, rp_high = rp_y - 0.28, rp_top + 0.28
    rn_high = resistor_y + s["rn_l"] + 0.28
    rc_high = resistor_y + s["rc_l"] + 0.28
    gate_n, gate_p = g_far, p_near
    for sign in (-1, 1):
        rc, rn, rp, dummy = (sign * columns[name] for name in ("RC", "RN", "RP", "DUMMY"))
        # pad end of RC
        d.cut(VIA[1], rc, low, 0.19)
        x1, x2 = sorted((rc + sign * -0.15, sign * (bus_x + 0.3)))
        d.box(METAL[2], x1, low - 0.15, x2, low + 0.15)
        d.via(2, 4, sign * bus_x, low, 0.5, 0.3)
        # gate end of RN, down to its NMOS gate line
        d.box(METAL[1], rn - 0.145, low - 0.87, rn + 0.145, low)
        d.via(1, 3, rn, low - 0.72, 0.3, 0.3)
        d.box(METAL[3], rn - 0.15, gate_n - 0.15, rn + 0.15, low - 0.57)
        d.cut(VIA[2], rn, gate_n, 0.19)
        # gate end of RP, up to its PMOS gate line
        d.via(1, 3, rp, rp_high, 0.3, 0.3)
        d.box(METAL[3], rp - 0.15, rp_high, rp + 0.15, gate_p + 0.15)
        d.cut(VIA[2], rp, gate_p, 0.19)
        # CM: RC top to RP bottom through the free column above RN
        d.cut(VIA[1], rc, rc_high, 0.19)
        d.via(2, 3, rn, rc_high, 0.3, 0.3)
        d.box(METAL[3], rn - 0.15, rp_low - 0.15, rn + 0.15, rc_high + 0.15)
        d.via(2, 3, rn, rp_low, 0.3, 0.3)
        d.cut(VIA[1], rp, rp_low, 0.19)
        x1, x2 = sorted((rp, rn))
        d.box(METAL[2], x1 - 0.15, rp_low - 0.15, x2 + 0.15, rp_low + 0.15)
        # VBN end of RN
        d.cut(VIA[1], rn, rn_high, 0.19)
        # dummy: both ends on the ntap ring
        x1, x2 = sorted((dummy + sign * 0.25, dummy + sign * 0.55))
        d.box(METAL[1], x1, rp_low - 0.15, x2, nwell_ring[1] - ring_w + 0.01)
        d.box(METAL[1], min(x1, dummy), rp_low - 0.15, max(x2, dummy), rp_low + 0.15)
        d.box(METAL[1], min(x1, dummy), rp_high - 0.15, max(x2, dummy), nwell_ring[1] - ring_w + 0.01)
    d.box(METAL[2], -columns["RC"] - 0.15, rc_high - 0.15, columns["RC"] + 0.15, rc_high + 0.15)
    for sign in (-1, 1):
        x1, x2 = sorted((sign * columns["RC"], sign * columns["RN"]))
        d.box(METAL[2], x1 - 0.15, rc_high - 0.15, x2 + 0.15, rc_high + 0.15)
    d.box(METAL[2], -columns["RN"] - 0.15, rn_high - 0.15, columns["RN"] + 0.15, rn_high + 0.15)
    d.via(2, 4, 0.0, rn_high, 0.6, 0.3)
    # VBN forks round the NMOS row, because on the axis it would lie over the
    # Metal3 half of each crossing and load one side only.
    fork_low, fork_high = pair_y - 0.7, pair_ring[3] + ring_w + 0.5
    leg_x = 2.4
    d.box(METAL[4], -0.3, bottom_edge, 0.3, fork_low + 0.15)
    d.box(METAL[4], -leg_x - 0.3, fork_low - 0.15, leg_x + 0.3, fork_low + 0.15)
    d.box(METAL[4], -leg_x - 0.3, fork_high - 0.15, leg_x + 0.3, fork_high + 0.15)
    for sign in (-1, 1):
        d.box(METAL[4], sign * (leg_x - 0.3), fork_low - 0.15, sign * (leg_x + 0.3), fork_high + 0.15)
    d.box(METAL[4], -0.3, fork_high - 0.15, 0.3, rn_high + 0.15)
    d.label(4, "VBN", 0.0, bottom_edge + 0.2)
    return d.cell


# ----------------------------------------------------------------------------
# Bias
# ----------------------------------------------------------------------------

# Each group is one PCell: (name, finger w, l, diffusion nets, gate nets).
# Sources on VSS run to the ptap ring and sources on VDD to the ntap ring;
# every other terminal climbs to its own Metal3 track in the channel.

def bias_groups(s):
    unit_w, unit_l = s["unit_w"], s["unit_l"]
    nmos = [
        # VT diode with a dummy on each side; the left one is all VT
        ("diode",  unit_w, unit_l, ["VT", "VT", "VSS", "VSS"], ["VT", "VT", "VSS"]),
        ("mref",   s["mref_w"], unit_l, ["MREF", "PG"], ["VT"]),
        ("mfoot",  s["mref_w"], 0.13, ["VSS", "MREF"], ["EN"]),
        # XSREF1 and XSREF2 on a shared SREF. Each keeps its single 6 um
        # finger, because three 2 um fingers conduct less at the slow corner,
        # where this switch is barely on.
        ("sref",   s["sref_w"], 0.13, ["IREF", "SREF", "VT"], ["EN"] * 2),
        ("vtoff",  s["off_w"], 0.13, ["VSS", "VT"], ["ENB"]),
        ("tgn",    s["tg_w"], 0.13, ["VT", "VTB"], ["ON"]),
        ("vtboff", s["off_w"], 0.13, ["VSS", "VTB"], ["ONB"]),
        ("rpl",    s["rpl_w"], 0.13, ["RT", "VBN"], ["VBN"]),
        ("vbnoff", s["off_w"], 0.13, ["VSS", "VBN"], ["ENB"]),
        ("ien",    s["logic_n_w"], 0.13, ["VSS", "ENB"], ["EN"]),
        ("nan2",   s["logic_n2_w"], 0.13, ["VSS", "NAS"], ["BOOST"]),
        ("nan1",   s["logic_n2_w"], 0.13, ["NAS", "ONB"], ["EN"]),
        ("ion",    s["logic_n_w"], 0.13, ["VSS", "ON"], ["ONB"]),
    ]
    mirror_finger = s["mirror_w"] / 2
    pmos = [
        # XPDIO and XPOUT as ABBA, two 1 um fingers each, dummies on PG
        ("mirror", mirror_finger, unit_l, ["PG", "PG", "VDD", "VBN", "VDD", "PG", "PG"], ["PG"] * 6),
        ("pgoff",  s["off_w"], 0.13, ["VDD", "PG"], ["EN"]),
        ("tgp",    s["tg_w"], 0.13, ["VT", "VTB"], ["ONB"]),
        ("iep",    s["logic_p_w"], s["logic_p_l"], ["VDD", "ENB"], ["EN"]),
        ("nap1",   s["logic_p_w"], s["logic_p_l"], ["VDD", "ONB"], ["EN"]),
        ("nap2",   s["logic_p_w"], s["logic_p_l"], ["VDD", "ONB"], ["BOOST"]),
        ("iop",    s["logic_p_w"], s["logic_p_l"], ["VDD", "ON"], ["ONB"]),
    ]
    return nmos, pmos


TRACKS = ["IREF", "EN", "BOOST", "ENB", "NAS", "ONB", "ON", "SREF", "MREF", "PG", "RT", "VT", "VTB", "VBN"]
TRACK_PITCH = 0.55


def gate_pad(d, x_gate, length, y_edge, direction, reach=0.42):
    """Gate contact reach um beyond the Activ edge."""
    center = y_edge + direction * reach
    d.box(POLY, x_gate, y_edge, x_gate + length, center + direction * 0.15)
    d.poly_contact(x_gate + length / 2, center)
    return center


def draw_bias(layout):
    """bawosc_bias: NMOS row, Metal3 channel, PMOS row, RT below, CVBN beside."""
    d = Drawing(layout, "bawosc_bias")
    s = BIAS
    nmos, pmos = bias_groups(s)
    group_gap = 1.0
    ring_w = 0.6

    n_top = max(group[1] for group in nmos)
    channel_y = n_top + 2.4
    track_y = {net: channel_y + index * TRACK_PITCH for index, net in enumerate(TRACKS)}
    py0 = track_y[TRACKS[-1]] + 2.15
    verticals = []

    def climb(x, y_from, net, pmos_side):
        """Vertical from a pickup to the track of net, Metal2 below the channel and Metal4 above."""
        y_to = track_y[net]
        if pmos_side:
            d.box(METAL[4], x - 0.11, y_to - 0.2, x + 0.11, y_from + 0.33)
            d.cut(VIA[3], x, y_to, 0.19)
            d.box(METAL[4], x - 0.11, y_to - 0.2, x + 0.11, y_to + 0.2)
        else:
            d.box(METAL[2], x - 0.11, y_from - 0.33, x + 0.11, y_to + 0.2)
            d.cut(VIA[2], x, y_to, 0.19)
        verticals.append((pmos_side, x, net))

    def pickup(x, y, pmos_side):
        """Via1 on a strip, and up to Metal4 on the PMOS side."""
        strip_via(d, x, y, 0.45)
        if pmos_side:
            for metal in (2, 3):
                d.box(METAL[metal], x - 0.11, y - 0.33, x + 0.11, y + 0.33)
            d.cut(VIA[2], x, y, 0.19)
            d.cut(VIA[3], x, y, 0.19)

    def place(groups, kind, y0, pmos_side, supply, ring_edge):
        x = 0.0
        direction = -1 if pmos_side else 1
        for name, finger_w, length, diffusions, gates in groups:
            fingers = len(gates)
            width = mos_row(d, kind, x, y0, finger_w, length, fingers)
            top = y0 + finger_w
            gate_edge = y0 if pmos_side else top
            centers = [gate_pad(d, gate_left(x, length, index), length, gate_edge, direction)
                       for index in range(fingers)]
            center = centers[0]

            # gates: one bar over the leading run of equal nets, climbing left of the group
            first_net = gates[0]
            run_end = 0
            while run_end + 1 < fingers and gates[run_end + 1] == first_net:
                run_end += 1
            right = gate_left(x, length, run_end) + length / 2 + 0.145
            column = x - 0.5
            d.box(METAL[1], column - 0.11, center - 0.16, right, center + 0.16)
            d.cut(VIA[1], column, center, 0.19)
            if pmos_side:
                for metal in (2, 3):
                    d.box(METAL[metal], column - 0.11, center - 0.33, column + 0.11, center + 0.33)
                d.cut(VIA[2], column, center, 0.19)
                d.cut(VIA[3], column, center, 0.19)
            climb(column, center, first_net, pmos_side)
            for index in range(run_end + 1, fingers):
                # only the diode's outer dummy is left, tied to its VSS diffusion
                xs = strip_center(x, length, index + 1)
                xg = gate_left(x, length, index) + length / 2
                d.box(METAL[1], xg - 0.145, centers[index] - 0.16, xs + 0.08, centers[index] + 0.16)
                d.box(METAL[1], xs - 0.08, top, xs + 0.08, centers[index])

            # diffusions
            for index, net in enumerate(diffusions):
                xs = strip_center(x, length, index)
                if net == supply:
                    d.box(METAL[1], xs - 0.08, top if pmos_side else y0, xs + 0.08, ring_edge)
                else:
                    y_pick = y0 + finger_w / 2
                    pickup(xs, y_pick, pmos_side)
                    climb(xs, y_pick, net, pmos_side)
            x += width + group_gap
        return x - group_gap

    n_end = place(nmos, "nmos", 0.0, False, "VSS", -0.8)
    p_end = place(pmos, "pmos", py0, True, "VDD", py0 + 2.0 + 0.8)

    # Metal2 and Metal4 never meet, but two climbs on one layer must not overlap.
    for side in (False, True):
        columns = sorted(x for pmos_side, x, _ in verticals if pmos_side == side)
        for left, right in zip(columns, columns[1:]):
            if right - left < 0.43:
                raise SystemExit(f"bias climbs at {left:.3f} and {right:.3f} are too close")

    # rings
    width = max(n_end, p_end)
    d.ring(-1.4, -0.8, n_end + 0.8, n_top + 1.0, ring_w, p_type=True)
    nwell_ring = (-1.4, py0 - 1.0, p_end + 0.8, py0 + 2.0 + 0.8)
    d.ring(*nwell_ring, ring_w, p_type=False)
    d.box(NWELL, nwell_ring[0] - ring_w - 0.24, nwell_ring[1] - ring_w - 0.24,
          nwell_ring[2] + ring_w + 0.24, nwell_ring[3] + ring_w + 0.24)
    d.label(1, "VSS", 0.0, -1.1)
    d.label(1, "VDD", 0.0, nwell_ring[3] + ring_w / 2)

    # RT below the ptap ring, turned to run along x
    rt_l = s["rt_l"]
    rt_right = n_end + 0.6
    rt_y = -2.6
    d.pcell("rhigh", {"w": "0.5u", "l": f"{rt_l:g}u", "b": "0"}, rt_right, rt_y, db.DTrans.R90)
    vss_end = rt_right - rt_l - 0.28
    rt_end = rt_right + 0.28
    d.box(METAL[1], vss_end - 0.15, rt_y + 0.25, vss_end + 0.15, -1.4)
    d.cut(VIA[1], rt_end, rt_y + 0.25, 0.19)
    climb(rt_end, rt_y + 0.25, "RT", False)

    # tracks, ports on the left
    track_end = width + 1.2
    for net, y in track_y.items():
        d.box(METAL[3], -2.2, y - 0.15, track_end, y + 0.15)
    for net in ("IREF", "EN", "BOOST", "VT", "VTB", "VBN"):
        d.label(3, net, -2.0, track_y[net])

    # VBN decoupling: top plate on VBN, bottom plate down to the ptap ring
    side = s["cvbn_side"]
    mim_x = track_end + 1.6
    y = track_y["VBN"]
    mim_y = y - side / 2
    d.pcell("cmim", {"w": f"{side:g}u", "l": f"{side:g}u"}, mim_x, mim_y)
    d.box(METAL[5], mim_x - 0.6, 0.5, mim_x + 0.4, mim_y)
    landing = track_end - 0.6
    d.box(METAL[6], landing - 0.82, y - 0.82, mim_x + 0.5, y + 0.82)
    d.cut(VIA[5], landing, y, 0.42)
    d.box(METAL[5], landing - 0.31, y - 0.31, landing + 0.31, y + 0.31)
    d.via(3, 5, landing, y, 0.62, 0.3)
    tie_x = n_end + 0.8 + ring_w / 2
    d.box(METAL[1], tie_x - 0.3, 0.5, mim_x, 1.5)
    d.via(1, 5, mim_x - 0.3, 1.0, 0.5, 0.8)
    return d.cell


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def write(cell_name, draw, folder):
    layout = db.Layout()
    layout.dbu = 0.001
    draw(layout)
    path = os.path.join(folder, f"{cell_name}.gds")
    layout.write(path)
    print(f"wrote {path}")


def main():
    folder = sys.argv[1] if len(sys.argv) > 1 else "build/gds"
    os.makedirs(folder, exist_ok=True)
    write("bawosc_core", draw_core, folder)
    write("bawosc_bias", draw_bias, folder)


if __name__ == "__main__":
    main()
