#!/usr/bin/env python3
"""Draw the Spordel comparator core (cc_core) on IHP SG13G2 with gdstk."""
import argparse
import os
import sys
import tempfile
from pathlib import Path

import gdstk

# DEVICE SIZES
# kind, total width (um), length (um), fingers; one line per device or group of equal units
SIZES = {
    "follower_n": ("nmos", 2.0, 0.13, 2),     # XFN0..9 and the NMOS dummies
    "follower_p": ("pmos", 2.0, 0.13, 2),     # XFP0..9 and the IN-well dummies
    "replica_n": ("nmos", 2.0, 0.13, 2),      # XRN1..4
    "replica_p": ("pmos", 2.0, 0.13, 2),      # XRP1..4 and the X-well dummies
    "input_p": ("pmos", 6.0, 0.2, 4),         # XPI
    "input_pe": ("pmos", 0.6, 0.13, 1),       # XPIE
    "input_n": ("nmos", 2.0, 0.2, 2),         # XNI
    "input_ne": ("nmos", 6.0, 0.13, 2),       # XNIE
    "inv_p": ("pmos", 3.0, 0.2, 2),           # XP1 of inv1, inv2a, inv2b
    "inv_pe": ("pmos", 0.3, 0.13, 1),         # XP2
    "inv_n": ("nmos", 1.0, 0.2, 1),           # XN1
    "inv_ne": ("nmos", 3.0, 0.13, 1),         # XN2
    "battery_p": ("pmos", 4.0, 0.5, 1),       # XPB
    "battery_n": ("nmos", 2.0, 1.0, 1),       # XNB
    "disable_gn": ("nmos", 0.3, 0.13, 1),     # XNGN
    "disable_gp": ("pmos", 0.3, 0.13, 1),     # XPGP
    "disable_in": ("nmos", 4.0, 0.13, 2),     # XNIN
    "range_p": ("pmos", 0.6, 0.13, 1),        # XPRB1, XPRB2, XPRO
    "range_n": ("nmos", 0.6, 0.13, 1),        # XNRB1, XNRB2
    "range_no": ("nmos", 0.3, 0.13, 1),       # XNRO, XNON
    "range_psn": ("pmos", 1.0, 0.13, 1),      # XPSN
    "range_nsp": ("nmos", 1.0, 0.13, 1),      # XNSP
    "range_pop": ("pmos", 0.3, 0.13, 1),      # XPOP
    "enable_p": ("pmos", 0.6, 0.13, 1),       # XPEN
    "enable_n": ("nmos", 0.3, 0.13, 1),       # XNEN
    "reference_n": ("nmos", 20.0, 1.0, 10),   # XNCAS, XNREF
    "pass_n": ("nmos", 1.0, 0.13, 1),         # XNPASS
    "park_n": ("nmos", 0.3, 0.13, 1),         # XNPARK
    "pline_n": ("nmos", 2.0, 1.0, 1),         # XNPREF, XNPC
    "reference_p": ("pmos", 4.0, 0.5, 1),     # XPREF
    "pass_p": ("pmos", 1.0, 0.13, 1),         # XPPASS
    "park_p": ("pmos", 0.3, 0.13, 1),         # XPPARK
    "restore1_p": ("pmos", 2.0, 0.13, 1),     # XPA1
    "restore1_n": ("nmos", 1.0, 0.13, 1),     # XNA1
    "restore2_p": ("pmos", 0.6, 0.13, 1),     # XPA2
    "restore2_n": ("nmos", 0.3, 0.13, 1),     # XNA2
    "hyst1_p": ("pmos", 0.6, 0.4, 1),         # XPH1
    "hyst1_n": ("nmos", 0.3, 1.0, 1),         # XNH1
    "hyst2_p": ("pmos", 5.4, 0.67, 1),        # XPH2
    "hyst2_n": ("nmos", 1.8, 0.7, 1),         # XNH2
    "steer_p": ("pmos", 0.3, 0.13, 1),        # XPS1, XPS2, XPR2
    "steer_n": ("nmos", 0.3, 0.13, 1),        # XNS1, XNS2, XNR2
    "brange_p": ("pmos", 0.6, 0.13, 1),       # XPRB
    "brange_n": ("nmos", 0.3, 0.13, 1),       # XNRB
}

# MIM capacitors: top plate net, bottom plate net, w, l (um)
CAPACITORS = {
    "xinput_xcn": ("X", "GN", 5.7, 5.7),
    "xinput_xcp": ("X", "GP", 5.7, 5.7),
    "xinput_xcm": ("X", "IN", 3.6, 3.6),
}

# ROWS
# A device is (cell name, size, inner strips, gate, outer strips). The outer strips are the
# source side and join the rail when they carry the rail net. Rows are listed bottom to top,
# and a flipped row faces its gates down into the channel below it.
FOLLOWER_N = [
    ("dummy_n_left", "follower_n", "VSS", "VSS", "VSS"),
    ("xpp_xfn1", "follower_n", "IN", "GNU", "VDD"),
    ("xpp_xfn2", "follower_n", "IN", "GNU", "VDD"),
    ("xpp_xfn3", "follower_n", "IN", "GNU", "VDD"),
    ("xinput_xrn1", "replica_n", "GN", "GN", "X"),
    ("xpp_xfn4", "follower_n", "IN", "GNU", "VDD"),
    ("xinput_xrn2", "replica_n", "GN", "GN", "X"),
    ("xpp_xfn0", "follower_n", "IN", "GN", "VDD"),
    ("xpp_xfn5", "follower_n", "IN", "GNU", "VDD"),
    ("xinput_xrn3", "replica_n", "GN", "GN", "X"),
    ("xpp_xfn6", "follower_n", "IN", "GNU", "VDD"),
    ("xinput_xrn4", "replica_n", "GN", "GN", "X"),
    ("xpp_xfn7", "follower_n", "IN", "GNU", "VDD"),
    ("xpp_xfn8", "follower_n", "IN", "GNU", "VDD"),
    ("xpp_xfn9", "follower_n", "IN", "GNU", "VDD"),
    ("dummy_n_right", "follower_n", "VSS", "VSS", "VSS"),
]

# VSS takes the inner strips of the PMOS followers. Drain and body are both on IN, so the
# junction that loads IN is the one to VSS, and the inner strip has the smaller one.
FOLLOWER_P = [
    ("dummy_p_left", "follower_p", "IN", "IN", "IN"),
    ("xpp_xfp1", "follower_p", "VSS", "GPU", "IN"),
    ("xpp_xfp2", "follower_p", "VSS", "GPU", "IN"),
    ("xpp_xfp3", "follower_p", "VSS", "GPU", "IN"),
    ("xpp_xfp4", "follower_p", "VSS", "GPU", "IN"),
    ("xpp_xfp0", "follower_p", "VSS", "GP", "IN"),
    ("xpp_xfp5", "follower_p", "VSS", "GPU", "IN"),
    ("xpp_xfp6", "follower_p", "VSS", "GPU", "IN"),
    ("xpp_xfp7", "follower_p", "VSS", "GPU", "IN"),
    ("xpp_xfp8", "follower_p", "VSS", "GPU", "IN"),
    ("xpp_xfp9", "follower_p", "VSS", "GPU", "IN"),
    ("dummy_p_right", "follower_p", "IN", "IN", "IN"),
]

REPLICA_P = [
    ("dummy_x_left", "replica_p", "X", "X", "X"),
    ("xinput_xrp1", "replica_p", "GP", "GP", "X"),
    ("xinput_xrp2", "replica_p", "GP", "GP", "X"),
    ("xinput_xrp3", "replica_p", "GP", "GP", "X"),
    ("xinput_xrp4", "replica_p", "GP", "GP", "X"),
    ("dummy_x_right", "replica_p", "X", "X", "X"),
]

BIAS_N = [
    ("xbias_xnpark", "park_n", "VBN", "ENB", "VSS"),
    ("xbias_xnpass", "pass_n", "VBN", "EN", "REF"),
    ("xbias_xnpc", "pline_n", "PREF", "IBIAS", "PC"),
    ("xbias_xnpref", "pline_n", "PC", "VBN", "VSS"),
    ("xbias_xncas", "reference_n", "IBIAS", "IBIAS", "REF"),
    ("xbias_xnref", "reference_n", "REF", "REF", "VSS"),
    ("xinput_xnb", "battery_n", "GP", "VBN", "VSS"),
    ("xinput_xngn", "disable_gn", "GN", "ENB", "VSS"),
    ("xbias_xnen", "enable_n", "ENB", "EN", "VSS"),
    ("xpp_xnrb2", "range_n", "NRB", "EN", "VSS"),
    ("xpp_xnrb1", "range_n", "RB", "RANGE", "NRB"),
    ("xpp_xnro", "range_no", "RON", "RB", "VSS"),
    ("xpp_xnon", "range_no", "GNU", "RB", "VSS"),
    ("xpp_xnsp", "range_nsp", "GPU", "RON", "GP"),
]

BIAS_P = [
    ("xbias_xppark", "park_p", "VBP", "EN", "VDD"),
    ("xbias_xppass", "pass_p", "VBP", "ENB", "PREF"),
    ("xbias_xpref", "reference_p", "PREF", "PREF", "VDD"),
    ("xinput_xpb", "battery_p", "GN", "VBP", "VDD"),
    ("xinput_xpgp", "disable_gp", "GP", "EN", "VDD"),
    ("xbias_xpen", "enable_p", "ENB", "EN", "VDD"),
    ("xpp_xprb2", "range_p", "RB", "EN", "VDD"),
    ("xpp_xprb1", "range_p", "RB", "RANGE", "VDD"),
    ("xpp_xpro", "range_p", "RON", "RB", "VDD"),
    ("xpp_xpop", "range_pop", "GPU", "RON", "VDD"),
    ("xpp_xpsn", "range_psn", "GNU", "RB", "GN"),
]

# The input inverter and inv1 sit side by side in both rows, in one orientation. The hysteresis switches sit at
# the left end, beside the restoring inverters, so the lane of AH ends before the lanes of IN, X and the bias
# lines begin, and no drop of AH crosses them.
CORE_N = [
    ("xbias_xnrb", "brange_n", "RBB", "RANGE", "VSS"),
    ("xbias_xna2", "restore2_n", "AH", "AB", "VSS"),
    ("xbias_xna1", "restore1_n", "AB", "A", "VSS"),
    ("xbias_xns1", "steer_n", "HN1", "AH", "VSS"),
    ("xbias_xns2", "steer_n", "HN3", "AH", "VSS"),
    ("xbias_xnr2", "steer_n", "HN2", "RANGE", "HN3"),
    ("xinv2b_xn2", "inv_ne", "M2B", "EN", "VSS"),
    ("xinv2b_xn1", "inv_n", "A", "X1", "M2B"),
    ("xinv2a_xn2", "inv_ne", "M2A", "EN", "VSS"),
    ("xinv2a_xn1", "inv_n", "A", "X1", "M2A"),
    ("xinv1_xn2", "inv_ne", "M1", "EN", "VSS"),
    ("xinv1_xn1", "inv_n", "X1", "X", "M1"),
    ("xinput_xni", "input_n", "X", "IN", "MI"),
    ("xinput_xnie", "input_ne", "MI", "EN", "VSS"),
    ("xinput_xnin", "disable_in", "IN", "ENB", "VSS"),
    ("xbias_xnh1", "hyst1_n", "IN", "VBN", "HN1"),
    ("xbias_xnh2", "hyst2_n", "IN", "VBN", "HN2"),
]

CORE_P = [
    ("xbias_xprb", "brange_p", "RBB", "RANGE", "VDD"),
    ("xbias_xpa2", "restore2_p", "AH", "AB", "VDD"),
    ("xbias_xpa1", "restore1_p", "AB", "A", "VDD"),
    ("xbias_xps1", "steer_p", "HP1", "AH", "VDD"),
    ("xbias_xps2", "steer_p", "HP3", "AH", "VDD"),
    ("xbias_xpr2", "steer_p", "HP2", "RBB", "HP3"),
    ("xinv2b_xp2", "inv_pe", "A", "EN", "VDD"),
    ("xinv2b_xp1", "inv_p", "A", "X1", "VDD"),
    ("xinv2a_xp2", "inv_pe", "A", "EN", "VDD"),
    ("xinv2a_xp1", "inv_p", "A", "X1", "VDD"),
    ("xinv1_xp2", "inv_pe", "X1", "EN", "VDD"),
    ("xinv1_xp1", "inv_p", "X1", "X", "VDD"),
    ("xinput_xpi", "input_p", "X", "IN", "VDD"),
    ("xinput_xpie", "input_pe", "X", "EN", "VDD"),
    ("xbias_xph1", "hyst1_p", "IN", "VBP", "HP1"),
    ("xbias_xph2", "hyst2_p", "IN", "VBP", "HP2"),
]

# name, kind, flipped, rail net, devices, lanes of its half channel from the devices outwards, extra space
# below (um). An empty lane is a spacer. The outermost lanes of the two halves of a channel face each
# other, and both rows reach them.
ROWS = [
    ("core_n", "n", False, "VSS", CORE_N,
     [["IN"], ["HN3", "M2B", "M2A", "M1", "MI"], ["HN1"], ["HN2"], ["A"], ["ENB"], ["X1"], ["EN"], ["AB"], ["VBN"],
      ["AH"], ["RANGE"], ["RBB"], [], ["X"]], 0.0),
    ("core_p", "p", True, "VDD", CORE_P,
     [["IN"], ["HP3"], ["HP1"], ["HP2"], ["A"], ["VBP"], ["X1"], ["EN"], ["AB"], ["AH"], ["RANGE"], ["RBB"], []], 0.0),
    ("follower_n", "n", False, "VSS", FOLLOWER_N, [["IN"], ["VSS"], ["VDD"], ["GNU"], ["GN"], [], ["X"]], 0.0),
    ("follower_p", "p", True, "IN", FOLLOWER_P, [["IN"], ["GPU"], ["VSS"], ["GP"], []], 0.0),
    ("replica_p", "p", True, "X", REPLICA_P, [["GP"], ["X"]], 0.3),
    ("bias_n", "n", False, "VSS", BIAS_N,
     [["NRB"], ["IBIAS"], ["REF"], ["PC"], ["VBN"], ["PREF"], ["RB"], ["RON"], ["RANGE"], ["GPU"], ["GNU"], ["ENB"], ["GP"],
      ["EN"]], 0.0),
    ("bias_p", "p", True, "VDD", BIAS_P,
     [["VBP"], ["PREF"], ["RB"], ["RON"], ["RANGE"], ["GPU"], ["GNU"], ["ENB"], ["GP"], [], ["GN"]], 0.0),
]

# rows whose unit arrays share one vertical axis
CENTERED = ("follower_n", "follower_p", "replica_p")

# Metal3 trunks, left to right, right of the rows; None keeps a track free beside a sensitive net
TRUNKS = ["IN", None, "X", None, "GN", None, "GP", "VSS", "VDD", "GNU", "GPU", "VBN", "VBP", "RANGE", "ENB", "EN"]

# Metal3 links left of the rows, for nets that stay within one channel but use both of its halves
LINKS = ["PREF", "RB", "RON", "X1", "AB", "AH", "RBB", "A"]

PORTS = ["IN", "RANGE", "EN", "IBIAS", "A", "VDD", "VSS"]


# LAYERS
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
PSD = (14, 0)
VIA1 = (19, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
METAL2_LABEL = (10, 25)
METAL3_LABEL = (30, 25)

# LATCH-UP AND WIDE METAL
# Every NMOS row has a substrate tie along its whole rail, so each N+ area lies within one device height of
# a tie, far inside the 20 um of LU.b. Lines wider than 0.3 um on Metal1 (the rails) and 0.39 um above (the
# supply trunks and the MIM plates) keep at least 0.22 um and 0.24 um of space, and none reaches the 10 um of
# width that asks for 0.6 um. The sign-off's DRC runs the kit's deck, which holds both rules.

# GEOMETRY
# Local row coordinates in um: y = 0 is the bottom of the tallest Activ of the row, every Activ ends at
# the row height and the gates point to +y.
GRID = 0.005
RAIL = (-1.32, -0.72)          # Metal1 rail
TIE = (-1.20, -0.84)           # tie Activ under the rail
SOURCE_BAR = (-0.47, -0.18)    # Metal1 bar joining the outer strips when they leave the row
DROP_OFFSET = 0.35             # source and drain drops beside the Activ
GAP = 0.85                     # Activ to Activ
GAP_SOURCE = 1.25              # Activ to Activ where the right device has a source drop
ROW_END = 0.7
LANE_START = 1.1               # first lane above the tallest Activ
LANE_PITCH = 0.6
HALF_GAP = 0.8                 # lane to lane across the middle of a shared channel
RAIL_SPACE = 0.5
TRUNK_MARGIN = 1.0
TRUNK_PITCH = 0.8
TRUNK_WIDTH = 0.3
SUPPLY_TRUNK_WIDTH = 0.6
CAP_MARGIN = 2.0
CAP_SPACE = 2.5


def snap(value):
    return round(round(value / GRID) * GRID, 4)


# KIT DEVICES

class Kit:
    def __init__(self):
        root = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "python"
        sys.path[:0] = [str(root), str(root / "pycell4klayout-api" / "source" / "python")]
        # The PCell library writes and removes a file in the temporary folder while it loads,
        # so each run takes a folder of its own to avoid colliding with a parallel run.
        os.environ["TMPDIR"] = tempfile.mkdtemp(prefix="cc_core_")
        tempfile.tempdir = None
        import klayout.db as db
        import sg13g2_pycell_lib  # noqa: F401

        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cache = {}

    def shapes(self, kind, **params):
        key = (kind, tuple(sorted(params.items())))
        if key not in self.cache:
            cell = self.layout.create_cell(kind, "SG13_dev", params)
            if cell is None:
                raise SystemExit(f"PCell {kind} {params} not found")
            found = set()
            for index in self.layout.layer_indexes():
                info = self.layout.get_info(index)
                if info.datatype != 0 or info.layer == 63:
                    continue
                for shape in cell.shapes(index).each():
                    if shape.is_text():
                        continue
                    points = tuple((point.x / 1000, point.y / 1000) for point in shape.polygon.each_point_hull())
                    found.add(((info.layer, info.datatype), points))
            self.cache[key] = sorted(found)
        return self.cache[key]


def boxes(shapes, layer):
    found = []
    for shape_layer, points in shapes:
        if shape_layer == layer:
            xs = [point[0] for point in points]
            ys = [point[1] for point in points]
            found.append((min(xs), min(ys), max(xs), max(ys)))
    return sorted(set(found))


class Mos:
    """A kit transistor with its Activ, source/drain strips and gate fingers."""

    def __init__(self, kit, size):
        kind, width, length, fingers = SIZES[size]
        self.shapes = kit.shapes(kind, w=f"{width:g}u", l=f"{length:g}u", ng=fingers)
        activ = boxes(self.shapes, ACTIV)
        self.x0 = min(box[0] for box in activ)
        self.width = max(box[2] for box in activ) - self.x0
        self.height = max(box[3] for box in activ)
        self.strips = [(box[0] - self.x0, box[2] - self.x0) for box in boxes(self.shapes, METAL1)
                       if abs(box[1]) < 1e-6 and abs(box[3] - self.height) < 1e-6]
        self.gates = [((box[0] + box[2]) / 2 - self.x0) for box in boxes(self.shapes, GATPOLY)]
        if len(self.strips) != fingers + 1 or len(self.gates) != fingers:
            raise SystemExit(f"{size}: PCell gave {len(self.strips)} strips and {len(self.gates)} gates")


# DRAWING

class Core:
    def __init__(self, name, kit):
        self.kit = kit
        self.library = gdstk.Library(unit=1e-6, precision=1e-9)
        self.top = self.library.new_cell(name)
        self.names = {name}
        self.lanes = []
        self.vias = {}

    def cell(self, name, shapes):
        if name in self.names:
            raise SystemExit(f"cell name {name} used twice")
        self.names.add(name)
        cell = self.library.new_cell(name)
        for (layer, datatype), points in shapes:
            cell.add(gdstk.Polygon(points, layer=layer, datatype=datatype))
        return cell

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.top.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def via(self, layer, x, y, size=0.19):
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


class Row:
    def __init__(self, core, name, kind, flipped, rail, devices, lanes, space):
        self.core = core
        self.name = name
        self.kind = kind
        self.flipped = flipped
        self.rail = rail
        self.lanes = lanes
        self.space = space
        self.devices = [(item, Mos(core.kit, item[1])) for item in devices]
        self.height = max(mos.height for _, mos in self.devices)
        self.drops = []
        self.partner = None

        # PLACEMENT ALONG THE ROW
        self.positions = []
        cursor = 0.5
        for (name, size, inner, gate, outer), mos in self.devices:
            cursor += (GAP_SOURCE if outer != rail else GAP) if self.positions else (0.5 if outer != rail else 0.0)
            self.positions.append(snap(cursor))
            cursor += mos.width
        self.length = snap(cursor + ROW_END)
        self.shift = 0.0

    # world coordinates
    def y(self, local):
        return self.origin - local if self.flipped else self.origin + local

    def local(self, world):
        return self.origin - world if self.flipped else world - self.origin

    def rect(self, layer, x0, y0, x1, y1):
        self.core.rect(layer, x0 + self.shift, self.y(y0), x1 + self.shift, self.y(y1))

    def via(self, layer, x, y, size=0.19):
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def lane_y(self, net):
        for index, lane in enumerate(self.lanes):
            if net in lane:
                return self.lane_world[index]
        if self.partner is not None and net in self.partner.lanes[-1]:
            return self.partner.lane_world[-1]
        raise SystemExit(f"row {self.name}: no lane for {net}")

    # DEVICES
    # Devices are aligned on their gate side, so short devices have short drops to the lanes.
    def draw_devices(self):
        for ((name, size, inner, gate, outer), mos), left in zip(self.devices, self.positions):
            base = self.height - mos.height
            cell = self.core.cell(name, mos.shapes)
            self.core.top.add(gdstk.Reference(cell, (left - mos.x0 + self.shift, self.y(base)),
                                              x_reflection=self.flipped))
            self.draw_gate(mos, left, gate)
            self.draw_inner(mos, left, base, inner)
            self.draw_outer(mos, left, base, outer)

    def draw_gate(self, mos, left, net):
        top = self.height
        centres = [left + gate for gate in mos.gates]
        self.rect(GATPOLY, centres[0] - 0.15, top + 0.11, centres[-1] + 0.15, top + 0.41)
        for centre in centres:
            self.rect(CONT, centre - 0.08, top + 0.18, centre + 0.08, top + 0.34)
        self.rect(METAL1, centres[0] - 0.13, top + 0.18, centres[-1] + 0.13, top + 0.34)

        x = snap(left + mos.width / 2)
        self.rect(METAL1, x - 0.16, top + 0.18, x + 0.16, top + 0.5)
        self.rect(VIA1, x - 0.095, top + 0.23, x + 0.095, top + 0.42)
        self.rect(METAL2, x - 0.15, top + 0.225, x + 0.15, top + 0.725)
        self.rect(VIA2, x - 0.095, top + 0.48, x + 0.095, top + 0.67)
        self.drops.append((net, x, top + 0.43))

    def draw_inner(self, mos, left, base, net):
        middle = snap(base + mos.height / 2)
        inner = [left + (x0 + x1) / 2 for x0, x1 in mos.strips[1::2]]
        for x in inner:
            self.rect(METAL1, x - 0.2, middle - 0.145, x + 0.2, middle + 0.145)
            self.via(VIA1, x, middle)
        x = snap(left + mos.width + DROP_OFFSET)
        self.rect(METAL2, inner[0] - 0.145, middle - 0.13, x + 0.145, middle + 0.13)
        self.via(VIA2, x, middle)
        self.drops.append((net, x, middle - 0.145))

    def draw_outer(self, mos, left, base, net):
        outer = [(left + x0, left + x1) for x0, x1 in mos.strips[0::2]]
        if net == self.rail:
            for x0, x1 in outer:
                self.rect(METAL1, x0, RAIL[1] - 0.1, x1, base)
            return
        bar = (base + SOURCE_BAR[0], base + SOURCE_BAR[1])
        for x0, x1 in outer:
            self.rect(METAL1, x0, bar[0], x1, base)
        x = snap(left - DROP_OFFSET)
        self.rect(METAL1, x - 0.145, bar[0], outer[-1][1], bar[1])
        self.rect(VIA1, x - 0.095, bar[0] + 0.05, x + 0.095, bar[1] - 0.05)
        self.rect(METAL2, x - 0.15, base - 0.43, x + 0.15, base + 0.07)
        self.rect(VIA2, x - 0.095, base - 0.125, x + 0.095, base + 0.065)
        self.drops.append((net, x, base - 0.175))

    # RAIL, TIES AND WELL
    def draw_rail(self, trunk_x):
        end = self.length if trunk_x is None else trunk_x - self.shift + 0.25
        self.rect(METAL1, 0.0, RAIL[0], end, RAIL[1])
        self.rect(ACTIV, 0.0, TIE[0], self.length, TIE[1])
        x = 0.12
        while x + 0.16 <= self.length - 0.1:
            self.rect(CONT, x, -1.10, x + 0.16, -0.94)
            x += 0.36
        if self.kind == "n":
            self.rect(PSD, -0.03, TIE[0] - 0.03, self.length + 0.03, TIE[1] + 0.03)
        else:
            self.rect(NWELL, -0.24, TIE[0] - 0.24, self.length + 0.24, self.height + 0.31)
        if trunk_x is not None:
            x = trunk_x - self.shift
            centre = (RAIL[0] + RAIL[1]) / 2
            self.rect(VIA1, x - 0.095, centre - 0.215, x + 0.095, centre - 0.025)
            self.rect(METAL2, x - 0.15, centre - 0.27, x + 0.15, centre + 0.27)
            self.rect(VIA2, x - 0.095, centre + 0.025, x + 0.095, centre + 0.215)
            return self.y(centre)
        return None

    # CHANNEL
    def draw_lanes(self, trunks, links):
        """Drops to the lanes, and lanes to their trunks or links; gives the trunk and link taps."""
        spans = {}
        for net, x, start in self.drops:
            world = self.lane_y(net)
            lane = self.local(world)
            self.rect(METAL3, x - 0.1, start, x + 0.1, lane + 0.145)
            # A drop from the partner row may already land beside this one on a shared lane.
            near = [(other, other_net) for other, other_net in self.core.vias.get(world, [])
                    if abs(other - (x + self.shift)) < 0.45]
            if near and any(other_net != net for _, other_net in near):
                raise SystemExit(f"row {self.name}: drop of {net} at {x:.3f} lands beside another net")
            if near:
                other = near[0][0] - self.shift
                self.rect(METAL3, min(x, other) - 0.1, lane - 0.145, max(x, other) + 0.1, lane + 0.145)
            else:
                self.via(VIA2, x, lane)
                self.core.vias.setdefault(world, []).append((x + self.shift, net))
            spans.setdefault((net, world), []).append(x)

        taps = []
        segments = {}
        for (net, world), xs in spans.items():
            x0, x1 = min(xs) - 0.145, max(xs) + 0.145
            if net in trunks:
                x1 = trunks[net] - self.shift + 0.145
                self.via(VIA2, trunks[net] - self.shift, self.local(world))
                taps.append((net, world))
            if net in links:
                x0 = links[net] - self.shift - 0.145
                self.via(VIA2, links[net] - self.shift, self.local(world))
                taps.append((net, world))
            segments.setdefault(world, []).append((x0, x1, net))
        for world, found in segments.items():
            found.sort()
            for (a0, a1, first), (b0, b1, second) in zip(found, found[1:]):
                if b0 - a1 < 0.3:
                    raise SystemExit(f"row {self.name}: lane of {first} runs into {second}")
            for x0, x1, net in found:
                self.core.rect(METAL2, x0 + self.shift, world - 0.1, x1 + self.shift, world + 0.1)
                self.core.lanes.append((net, x0 + self.shift, world))
        return taps


# FLOORPLAN

def stack(rows):
    y = 0.0
    previous = None
    for row in rows:
        count = len(row.lanes)
        if not row.flipped:
            row.origin = snap(y + row.space - RAIL[0])
            first = row.origin + row.height + LANE_START
            row.lane_world = [snap(first + index * LANE_PITCH) for index in range(count)]
            y = row.lane_world[-1] + HALF_GAP
        else:
            if previous is not None and not previous.flipped:
                row.partner, previous.partner = previous, row
            top = snap(y + row.space + (count - 1) * LANE_PITCH)
            row.lane_world = [snap(top - index * LANE_PITCH) for index in range(count)]
            row.origin = snap(top + LANE_START + row.height)
            y = row.origin - RAIL[0] + RAIL_SPACE
        previous = row


def place_trunks(left, nets):
    positions = {}
    x = left
    for net in nets:
        if net is None:
            x += TRUNK_PITCH
            continue
        width = SUPPLY_TRUNK_WIDTH if net in ("VDD", "VSS") else TRUNK_WIDTH
        positions[net] = snap(x + width / 2)
        x += width + TRUNK_PITCH - TRUNK_WIDTH
    return positions, x


def draw_capacitors(core, capacitors, x, y, trunks):
    taps = []
    for name, (top_net, bottom_net, width, length) in capacitors.items():
        shapes = core.kit.shapes("cmim", w=f"{width:g}u", l=f"{length:g}u")
        core.top.add(gdstk.Reference(core.cell(name, shapes), (x, y)))
        middle = snap(y + length / 2)

        # bottom plate: Metal5 widened to the left, then Metal4 to its trunk
        core.rect(METAL5, x - 1.5, y - 0.6, x - 0.5, y + length + 0.6)
        core.via(VIA4, x - 1.0, middle - 0.6)
        core.rect(METAL4, trunks[bottom_net] - 0.15, middle - 0.75, x - 1.0 + 0.145, middle - 0.45)
        core.via(VIA3, trunks[bottom_net], middle - 0.6)
        taps.append((bottom_net, middle - 0.6))

        # top plate: TopMetal1 out to a Metal5 island, then Metal4 back under the plate to its trunk
        island = x + width + 1.2
        core.rect(TOPMETAL1, x + width - 1.0, middle - 0.9, island + 1.9, middle + 0.9)
        core.rect(METAL5, island, middle - 0.9, island + 1.8, middle + 0.9)
        core.via(TOPVIA1, island + 1.2, middle, size=0.42)
        core.via(VIA4, island + 0.3, middle + 0.6)
        core.rect(METAL4, trunks[top_net] - 0.15, middle + 0.45, island + 0.3 + 0.145, middle + 0.75)
        core.via(VIA3, trunks[top_net], middle + 0.6)
        taps.append((top_net, middle + 0.6))

        y += length + CAP_SPACE + 1.2
    return taps


def build(name, row_specs, trunk_nets, link_nets, capacitors, ports, kit):
    core = Core(name, kit)
    rows = core.rows = [Row(core, *spec) for spec in row_specs]
    stack(rows)

    # COMMON AXIS
    centred = [row for row in rows if row.name in CENTERED]
    if centred:
        axis = max(row.length for row in centred) / 2
        for row in centred:
            row.shift = snap(axis - row.length / 2)

    trunks, right = place_trunks(max(row.shift + row.length for row in rows) + TRUNK_MARGIN, trunk_nets)
    links = {net: snap(-TRUNK_MARGIN - index * TRUNK_PITCH) for index, net in enumerate(link_nets)}

    # ROWS
    taps = []
    link_taps = []
    for row in rows:
        row.draw_devices()
        rail = row.draw_rail(trunks.get(row.rail))
        if rail is not None:
            taps.append((row.rail, rail))
        for net, y in row.draw_lanes(trunks, links):
            (link_taps if net in links else taps).append((net, y))

    # LINKS
    for net, x in links.items():
        ys = [y for tap_net, y in link_taps if tap_net == net]
        if len(ys) > 1:
            core.rect(METAL3, x - 0.1, min(ys) - 0.145, x + 0.1, max(ys) + 0.145)

    # CAPACITORS
    bottom = next(row for row in rows if row.name == "follower_n").origin + RAIL[0]
    taps += draw_capacitors(core, capacitors, right + CAP_MARGIN + 1.5, bottom, trunks)

    # TRUNKS AND PORTS
    for net, x in trunks.items():
        ys = [y for tap_net, y in taps if tap_net == net]
        if not ys:
            raise SystemExit(f"trunk {net} has no connection")
        width = SUPPLY_TRUNK_WIDTH if net in ("VDD", "VSS") else TRUNK_WIDTH
        core.rect(METAL3, x - width / 2, min(ys) - 0.3, x + width / 2, max(ys) + 0.3)
        if net in ports:
            core.top.add(gdstk.Label(net, (x, snap((min(ys) + max(ys)) / 2)), layer=METAL3_LABEL[0],
                                     texttype=METAL3_LABEL[1]))
    for net in ports:
        if net in trunks:
            continue
        lane = next((lane for lane in core.lanes if lane[0] == net), None)
        if lane is None:
            raise SystemExit(f"port {net} has neither trunk nor lane")
        core.top.add(gdstk.Label(net, (snap(lane[1] + 0.1), lane[2]), layer=METAL2_LABEL[0],
                                 texttype=METAL2_LABEL[1]))
    return core


# WELL LOADS
# The kit's Magic extraction carries no well-to-substrate capacitance, so each n-well on a signal net is
# written out as a capacitor for the benches to hang on that net. The kit has no model of a plain n-well
# junction; the figures are those of the n-well to substrate junction in its isolation-box model (ddnwpsub
# in the diode library): area, perimeter and a fixed corner term, each graded from its zero-bias value.
# The diode itself is not used, because its forward bias on IN below VSS stops ngspice's transient at
# power-up. Its temperature dependence is left out.
WELL_JUNCTION = {                # per um2 or um, F; grading voltage, V; exponent
    "area": (70.13e-18, 0.3357, 0.3874),
    "perimeter": (471.3e-18, 0.6372, 0.2843),
    "corner": (14.4 * 389.8e-18, 0.51, 0.3029),   # 14.4 um of corner perimeter in every well
}


def merged_wells(top):
    """The drawn n-well of a cell, its shapes merged as the fab sees them."""
    flat = top.copy(top.name + "_wells").flatten()
    drawn = [polygon for polygon in flat.polygons if (polygon.layer, polygon.datatype) == NWELL]
    return gdstk.boolean(drawn, [], "or")


def well_at(merged, x, y, where):
    """The one merged well under a point, for its area and perimeter."""
    hits = [polygon for polygon in merged if polygon.contain(x, y)]
    if len(hits) != 1:
        raise SystemExit(f"{where}: {len(hits)} wells under its tie")
    return hits[0]


def signal_wells(core, rows):
    """Net, row, area (um2) and perimeter (um) of every drawn n-well that is not on VDD."""
    merged = merged_wells(core.top)
    found = []
    for row in rows:
        if row.kind != "p" or row.rail == "VDD":
            continue
        well = well_at(merged, row.shift + row.length / 2, row.y(-0.5), f"row {row.name}")
        found.append((row.rail, row.name, well.area(), well.perimeter()))
    return found


def well_capacitance(area, perimeter, bias):
    """Junction capacitance as an ngspice expression of the reverse bias."""
    terms = []
    for name, scale in (("area", area), ("perimeter", perimeter), ("corner", 1.0)):
        per, grading, exponent = WELL_JUNCTION[name]
        terms.append(f"{scale * per:.5g}/pow(1+({bias})/{grading},{exponent})")
    return "{" + " + ".join(terms) + "}"


def write_wells(path, name, wells, generator):
    """One capacitor per well to VSS, at the well's rest bias (each entry gives it in terms of vdd or vddh)."""
    nets = [net for net, *_ in wells]
    lines = [f"* Generated by {generator} from the drawn n-wells; do not edit by hand.",
             f".subckt {name}_wells {' '.join(nets)} VSS"]
    for net, where, area, perimeter, bias in wells:
        lines.append(f"* {where}, {area:.2f} um2, {perimeter:.2f} um, rest at {bias}")
        lines.append(f"XW{net} {net} VSS cparasitic c={well_capacitance(area, perimeter, bias)}")
    lines += [f".ends {name}_wells", ""]
    Path(path).write_text("\n".join(lines))


def draw_png(gds, png):
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    properties = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
    view.load_layer_props(str(properties))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), 900, 900)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/gds/cc_core.gds")
    parser.add_argument("--png", help="also draw the layout into this PNG")
    parser.add_argument("--wells", help="also write the n-wells on signal nets into this SPICE file")
    options = parser.parse_args()

    core = build("cc_core", ROWS, TRUNKS, LINKS, CAPACITORS, PORTS, Kit())
    Path(options.out).parent.mkdir(parents=True, exist_ok=True)
    core.library.write_gds(options.out)
    (x0, y0), (x1, y1) = core.top.bounding_box()
    print(f"{options.out}: cc_core {x1 - x0:.2f} um by {y1 - y0:.2f} um")
    if options.wells:
        # IN and X both rest near VDD/2.
        wells = [(net, f"{row} row", area, perimeter, "vdd/2") for net, row, area, perimeter in signal_wells(core, core.rows)]
        write_wells(options.wells, "cc_core", wells, "layout/cc_core.py --wells")
        print(f"{options.wells}: wells of cc_core")
    if options.png:
        draw_png(options.out, options.png)
        print(f"{options.png}: drawn from {options.out}")


if __name__ == "__main__":
    main()
