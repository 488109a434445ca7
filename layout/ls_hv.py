#!/usr/bin/env python3
"""Draw the Spordel level shifter (ls_hv) on IHP SG13G2 with gdstk."""
import argparse
from pathlib import Path

from cc_core import (GATPOLY, METAL1, METAL2, METAL3, NWELL, VIA2, draw_png, merged_wells, snap, well_at,
                     write_wells)
from drv_hv import METAL1_LABEL, METAL3_LABEL, RAIL, THICK_OXIDE, TIE, Drawing, row_ties

# DEVICES
# name, kind, total width, length, fingers, gate net, drain net, role. Roles: "mos" has its source on the
# row's rail, "cap" has source and drain on the rail, "diode" ties gate to drain.
LOW_N = ("xminvn", "nmos", 1, 0.13, 1, "A", "a_n", "mos")
LOW_P = ("xminvp", "pmos", 2, 0.13, 1, "A", "a_n", "mos")
# One column per NMOS and PMOS pair, left to right, both left-aligned and sharing the column's drain drop.
# The VDD-good pair, XMlowcap and the first hold inverter stand in that order at the end of the rows, so
# vdd_low, whose every femtofarad slows the brown-out hold, spans only three neighbouring columns.
COLUMNS = [
    (("xmn1", "nmosHV", 8, 0.45, 4, "A", "y_n", "mos"),              # the matched pull-downs side by side,
     ("xmp1", "pmosHV", 1, 0.45, 1, "y_latch", "y_n", "mos")),       # under the latch pair
    (("xmn2", "nmosHV", 8, 0.45, 4, "a_n", "y_latch", "mos"),
     ("xmp2", "pmosHV", 1, 0.45, 1, "y_n", "y_latch", "mos")),
    (("xmhold", "nmosHV", 2, 0.45, 1, "hold", "y_n", "mos"),
     ("xmcap", "pmosHV", 2, 0.45, 1, "y_latch", None, "cap")),
    (("xmon", "nmosHV", 1, 0.45, 1, "y_n", "Y", "mos"),
     ("xmop", "pmosHV", 2, 0.45, 1, "y_n", "Y", "mos")),
    (None,
     ("xmycap", "pmosHV", 2, 1.5, 1, "Y", None, "cap")),
    (("xmholdn", "nmosHV", 0.3, 0.45, 1, "vdd_good", "hold", "mos"),
     ("xmholdp", "pmosHV", 1.2, 0.45, 1, "vdd_good", "hold", "mos")),
    (("xmgoodcap", "nmosHV", 1, 0.45, 1, "vdd_good", None, "cap"),
     ("xmholdcap", "pmosHV", 1, 0.45, 1, "hold", None, "cap")),
    (("xmcompare", "nmosHV", 0.9, 2.5, 2, "vdd_ref", "mirror", "mos"),   # the VDD-good pair side by side,
     ("xmmirror1", "pmosHV", 1, 3, 1, "mirror", "mirror", "diode")),     # under the mirror's units
    (("xmsense", "nmosHV", 1.8, 2.8, 2, "VDD", "vdd_low", "mos"),
     ("xmmirror2", "pmosHV", 2, 3, 2, "mirror", "vdd_low", "mos")),
    (None,
     ("xmlowcap", "pmosHV", 0.5, 0.45, 1, "vdd_low", None, "cap")),
    (("xmgoodn", "nmosHV", 0.8, 0.45, 1, "vdd_low", "vdd_good", "mos"),
     ("xmgoodp", "pmosHV", 0.3, 0.9, 1, "vdd_low", "vdd_good", "mos")),
]
# The VDD-good reference: four equal diodes in one orientation at the end of the PMOS row, the first on
# the VDDH well, each of the others on a well of its own tied to its source, the drain of the one before.
LADDER = [
    ("xmref1", "pmosHV", 1.2, 6, 1, "ref_1", "ref_1", "VDDH"),
    ("xmref2", "pmosHV", 1.2, 6, 1, "ref_2", "ref_2", "ref_1"),
    ("xmref3", "pmosHV", 1.2, 6, 1, "vdd_ref", "vdd_ref", "ref_2"),
    ("xmref4", "pmosHV", 1.2, 6, 1, "VSS", "VSS", "vdd_ref"),
]
# Rest bias of each ladder well against VSS: the four diodes split VDDH in equal steps.
LADDER_BIAS = {"ref_1": "3*vddh/4", "ref_2": "vddh/2", "vdd_ref": "vddh/4"}

# CHANNEL
# One Metal3 lane per net between the rows, numbered up from the NMOS row; a net is brought to its lane
# by a Metal2 drop from each gate pickup and drain strap. The ladder's own nodes stay inside the ladder.
# Where a column's two gate pickups fall within one drop of each other, the NMOS gate's lane lies below
# the PMOS gate's: vdd_good under hold under y_latch, VDD and vdd_ref under mirror. vdd_low takes a lane
# whose neighbours end before it begins, because every femtofarad there slows the brown-out hold.
LANES = {"A": 0, "a_n": 1, "vdd_good": 2, "hold": 3, "vdd_low": 4, "y_n": 5, "Y": 6, "y_latch": 7,
         "VDD": 8, "vdd_ref": 9, "mirror": 10}

# GEOMETRY
# Coordinates in um. The NMOS row is drawn upwards from its VSS rail at y = 0, the PMOS row, mirrored,
# downwards from its VDDH rail, so both rows face their gates into the channel.
LEFT = 0.8
DROP_OFFSET = 0.35             # drain drop beside the Activ
VDD_GOOD_CLEAR = 1.0           # extra room between the vdd_good drop and the vdd_low gate drops beside it
COLUMN_GAP = 1.0               # drain drop to the next device's Activ
LANE_PITCH = 0.6
LANE_CLEAR = 0.6               # gate pickup to the nearest lane
LOW_WELL = 0.31                # NW.c and NW.e outside the thick oxide: n-well around the VDD-side PMOS
HV_WELL = 0.7                  # NW.c1 and NW.e1, 0.62 um inside the thick oxide
WELL_SPACE = 1.8               # NW.b1: wells on different nets
OXIDE_EDGE = 0.4               # tie Activ to the thick oxide edge on either side, over TGO.a and TGO.b
SPACE = 0.52                   # Metal2 drops of different nets, centre to centre: 0.3 um wide, M2.b 0.21 um apart


def poly_pad(device, x):
    """Widen a thin-oxide gate bar under its pickup contact, which is wider than a 0.13 um gate."""
    top = device.height
    device.rect(GATPOLY, x - 0.15, top + 0.11, x + 0.15, top + 0.41)


class Cell:
    def __init__(self):
        self.drawing = Drawing("ls_hv")
        self.drops = []            # (net, x, y0, y1) of every vertical Metal2 run in the channel
        self.ends = {}             # net: x of each drop, for the lane's extent

    def rect(self, layer, x0, y0, x1, y1):
        self.drawing.rect(layer, x0, y0, x1, y1)

    def place(self, spec, left, base, flipped):
        name, kind, width, length, fingers, *_ = spec
        return self.drawing.device(name, kind, width, length, fingers, left, base, flipped)

    def drop(self, net, x, start, lane_y, back=0.0):
        """Metal2 from a pickup at start (reaching back into it by `back`) to the net's lane, with its via."""
        up = 1 if lane_y > start else -1
        y0, y1 = sorted((start - up * back, lane_y + up * 0.15))
        self.rect(METAL2, x - 0.15, y0, x + 0.15, y1)
        # one via where two drops of a net land within a via's spacing of each other (V2.b)
        if all(abs(x - other) >= 0.45 for other in self.ends.get(net, [])):
            self.rect(VIA2, x - 0.095, lane_y - 0.095, x + 0.095, lane_y + 0.095)
        self.drops.append((net, x, y0, y1))
        self.ends.setdefault(net, []).append(x)

    def drain(self, device, out):
        """The drain strap, with its Metal1 pad widened on a narrow finger to reach M1.d's 0.09 um2."""
        middle, half = device.drain(out)
        if device.height < 0.4:
            for strip in device.strips[1::2]:
                self.rect(METAL1, strip - 0.165, middle - half, strip + 0.165, middle + half)
        return middle, half

    def all_strips(self, device):
        """Every strip to the rail, for a MOS capacitor."""
        for strip in device.strips:
            device.rect(METAL1, strip - 0.08, RAIL[1] - 0.1, strip + 0.08, 0.0)

    def diode(self, device, pickup, stub, out):
        """Gate pickup joined to the drain strap on Metal2; the strap carried on to x = out."""
        middle, half = self.drain(device, out)
        strip = device.strips[1]
        self.rect(METAL2, min(pickup, strip) - 0.15, middle - 0.145, max(pickup, strip) + 0.15, middle + 0.145)
        self.rect(METAL2, pickup - 0.15, min(middle, stub), pickup + 0.15, max(middle, stub))
        return middle

    def check(self):
        """No two drops of different nets may touch."""
        for index, (net, x, y0, y1) in enumerate(self.drops):
            for other, ox, oy0, oy1 in self.drops[index + 1:]:
                if net != other and abs(x - ox) < SPACE and y0 < oy1 + 0.21 and oy0 < y1 + 0.21:
                    raise SystemExit(f"drops of {net} at {x:.2f} and {other} at {ox:.2f} collide")


def draw(cell):
    drawing = cell.drawing
    n_height = max(spec[2] / spec[4] for spec in [pair[0] for pair in COLUMNS if pair[0]] + [LOW_N])
    p_height = max(spec[2] / spec[4] for spec in [pair[1] for pair in COLUMNS] + LADDER + [LOW_P])
    first_lane = n_height + 0.725 + LANE_CLEAR
    lanes = {net: snap(first_lane + index * LANE_PITCH) for net, index in LANES.items()}
    last_lane = max(lanes.values())
    p_base = snap(last_lane + LANE_CLEAR + 0.725 + p_height)

    # VDD-SIDE INVERTER
    # Its own island outside the thick oxide: the NMOS on the VSS rail, the PMOS on a VDD rail of its own.
    low_n = cell.place(LOW_N, LEFT, 0.0, False)
    low_p = cell.place(LOW_P, LEFT, p_base, True)
    pickup = snap((low_n.gates[0] + low_n.gates[-1]) / 2)
    for device in (low_n, low_p):
        stub = device.gate(pickup)
        poly_pad(device, pickup)
        device.sources()
        cell.drop("A", pickup, stub, lanes["A"], back=0.3)
        middle, half = cell.drain(device, low_n.right + DROP_OFFSET)
        cell.drop("a_n", low_n.right + DROP_OFFSET, middle, lanes["a_n"])
    vdd_drop = snap(low_p.right + DROP_OFFSET + 0.7)
    low_well = (LEFT - 0.6, snap(low_p.right + DROP_OFFSET + 0.15))
    row_ties(drawing, low_well[0] + LOW_WELL, low_well[1] - LOW_WELL, p_base, True, "p")
    rail_mid = p_base - (RAIL[0] + RAIL[1]) / 2
    cell.rect(METAL1, low_well[0] + LOW_WELL, p_base - RAIL[0], vdd_drop + 0.25, p_base - RAIL[1])
    drawing.via1(vdd_drop, rail_mid)
    cell.drop("VDD", vdd_drop, rail_mid, lanes["VDD"], back=0.3)
    cell.rect(NWELL, low_well[0], p_base - low_p.height - LOW_WELL, low_well[1], p_base - TIE[0] + LOW_WELL)
    drawing.label("VDD", METAL1_LABEL, low_well[0] + 0.6, rail_mid)
    oxide = snap(low_well[1] + WELL_SPACE - HV_WELL + 0.3)

    # COLUMNS
    x = oxide + 1.2
    well_start = x - HV_WELL
    n_end = x
    for pair in COLUMNS:
        placed = [(spec, cell.place(spec, x, base, flipped)) for spec, base, flipped
                  in zip(pair, (0.0, p_base), (False, True)) if spec is not None]
        out = snap(max(device.right for _, device in placed) + DROP_OFFSET)
        # vdd_good falls as vdd_low rises, so coupling between their drops slows the brown-out hold
        if any(spec[6] == "vdd_good" for spec, _ in placed):
            out = snap(out + VDD_GOOD_CLEAR)
        for (name, kind, width, length, fingers, gate, drain, role), device in placed:
            pickup = snap((device.gates[0] + device.gates[-1]) / 2)
            stub = device.gate(pickup)
            cell.drop(gate, pickup, stub, lanes[gate], back=0.3)
            if role == "cap":
                cell.all_strips(device)
            elif role == "diode":
                device.sources()
                cell.diode(device, pickup, stub, pickup)
            else:
                device.sources()
                middle, half = cell.drain(device, out)
                cell.drop(drain, out, middle, lanes[drain])
        if pair[0] is not None:
            n_end = out
        x = snap(out + COLUMN_GAP)

    # LADDER
    wells = []
    link = None
    for index, spec in enumerate(LADDER):
        name, kind, width, length, fingers, gate, drain, well = spec
        device = cell.place(spec, x, p_base, True)
        device.sources()
        pickup = snap((device.gates[0] + device.gates[-1]) / 2)
        stub = device.gate(pickup)
        well_x0, well_x1 = snap(x - HV_WELL), snap(device.right + HV_WELL)
        last = index == len(LADDER) - 1
        out = pickup if last else snap(well_x1 + WELL_SPACE / 2)
        middle = cell.diode(device, pickup, stub, out)
        if gate in lanes:
            cell.drop(gate, pickup, stub, lanes[gate], back=0.3)
        if well == "VDDH":
            well_end = well_x1
        else:
            # the well's own tie and rail, fed from the drain of the diode before it at `link`
            row_ties(drawing, well_x0 + 0.62, well_x1 - 0.62, p_base, True, "p")
            cell.rect(METAL1, link - 0.25, p_base - RAIL[0], well_x1 - 0.3, p_base - RAIL[1])
            drawing.via1(link, rail_mid)
            cell.rect(NWELL, well_x0, p_base - device.height - HV_WELL, well_x1, p_base - TIE[0] + HV_WELL)
            wells.append((well, name, well_x0, well_x1))
        if last:
            # VSS: straight down past the end of the NMOS row to its rail
            if pickup < n_end + 1.0:
                raise SystemExit(f"{name} at {pickup:.2f} is over the NMOS row, which ends at {n_end:.2f}")
            low = (RAIL[0] + RAIL[1]) / 2
            cell.rect(METAL2, pickup - 0.15, low - 0.15, pickup + 0.15, stub)
            drawing.via1(pickup, low)
            cell.drops.append(("VSS", pickup, low - 0.15, stub))
        else:
            link = out
            cell.rect(METAL2, link - 0.15, middle, link + 0.15, rail_mid + 0.15)
        x = snap(well_x1 + WELL_SPACE + HV_WELL)
    width = snap(well_x1 + 0.6)

    # RAILS, TIES AND WELLS
    row_ties(drawing, LEFT - 0.6, oxide - OXIDE_EDGE, 0.0, False, "n")
    row_ties(drawing, oxide + OXIDE_EDGE, width, 0.0, False, "n")
    cell.rect(METAL1, 0.0, RAIL[0], width, RAIL[1])
    row_ties(drawing, well_start + 0.62, well_end - 0.62, p_base, True, "p")
    cell.rect(NWELL, well_start, p_base - p_height - HV_WELL, well_end, p_base - TIE[0] + HV_WELL)
    cell.rect(THICK_OXIDE, oxide, RAIL[0] - 0.3, width + 1.0, p_base - TIE[0] + 1.0)

    # LANES
    cell.check()
    for net, y in lanes.items():
        xs = cell.ends[net]
        x0, x1 = min(xs), max(xs)
        if net == "A":
            x0 = 0.15
        if net == "Y":
            x1 = width
        cell.rect(METAL3, x0 - 0.15, y - 0.15, x1 + 0.15, y + 0.15)

    # PORTS
    drawing.label("A", METAL3_LABEL, 0.15, lanes["A"])
    drawing.label("Y", METAL3_LABEL, width - 0.15, lanes["Y"])
    drawing.label("VSS", METAL1_LABEL, width / 2, (RAIL[0] + RAIL[1]) / 2)
    drawing.label("VDDH", METAL1_LABEL, (well_start + well_end) / 2, rail_mid)
    return cell, wells, p_base


def ladder_wells(cell, wells, p_base):
    """Net, place, area and perimeter of each ladder well, from the drawn (merged) n-well."""
    merged = merged_wells(cell.drawing.top)
    found = []
    for net, name, x0, x1 in wells:
        well = well_at(merged, (x0 + x1) / 2, p_base - (TIE[0] + TIE[1]) / 2, name)
        found.append((net, f"well of {name}", well.area(), well.perimeter(), LADDER_BIAS[net]))
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/gds/ls_hv.gds")
    parser.add_argument("--png", help="also draw the layout into this PNG")
    parser.add_argument("--wells", help="also write the n-wells on signal nets into this SPICE file")
    options = parser.parse_args()

    cell, wells, p_base = draw(Cell())
    Path(options.out).parent.mkdir(parents=True, exist_ok=True)
    cell.drawing.library.write_gds(options.out)
    (x0, y0), (x1, y1) = cell.drawing.top.bounding_box()
    print(f"{options.out}: ls_hv {x1 - x0:.2f} um by {y1 - y0:.2f} um")
    if options.wells:
        write_wells(options.wells, "ls_hv", ladder_wells(cell, wells, p_base), "layout/ls_hv.py --wells")
        print(f"{options.wells}: wells of ls_hv")
    if options.png:
        draw_png(options.out, options.png)
        print(f"{options.png}: drawn from {options.out}")


if __name__ == "__main__":
    main()
