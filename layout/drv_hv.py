#!/usr/bin/env python3
"""Draw the Spordel gate driver (drv_hv) on IHP SG13G2 with gdstk."""
import argparse
from pathlib import Path

import gdstk

from cc_core import (ACTIV, CONT, GATPOLY, METAL1, METAL2, METAL3, NWELL, PSD, VIA1, VIA2, Kit, boxes, draw_png,
                     snap)

THICK_OXIDE = (44, 0)
METAL1_LABEL = (8, 25)
METAL3_LABEL = (30, 25)

# STAGES
# name, kind, total width, length, fingers; one column per inverter, Y entering on the left
STAGES = [
    (("xmn1", "nmosHV", 0.6, 0.45, 1), ("xmp1", "pmosHV", 1.5, 0.45, 1)),
    (("xmn2", "nmosHV", 2.5, 0.45, 1), ("xmp2", "pmosHV", 6.0, 0.45, 2)),
    (("xmn3", "nmosHV", 10.0, 0.45, 4), ("xmp3", "pmosHV", 24.0, 0.45, 8)),  # GATE on the inner strips
]
RINGED = ("xmn3", "xmp3")

# GEOMETRY
# Row coordinates in um: the NMOS row is drawn upwards from its VSS rail and the PMOS row, mirrored,
# downwards from its VDDH rail, so both face their gates into the channel between them.
RAIL = (-1.72, -0.72)          # Metal1 rail, 1 um for the gate current
TIE = (-1.40, -1.04)           # tie Activ under the rail
TIE_WIDTH = 0.36
RING_GAP_SIDE = 0.6            # device Activ to ring Activ, beside the device
RING_GAP_GATE = 0.8            # device Activ to ring Activ, past the gate bar and its pickup
DROP_OFFSET = 0.35             # drain strap beside the Activ
OUTPUT_DROP = 1.6              # GATE strap, outside the rings
COLUMN_GAP = 1.0
BAR = 1.0                      # drain strap height where the fingers allow
CHANNEL = 1.4                  # ring tie to ring tie across the channel: NW.f1 and NW.e1, 0.62 um each
WELL_MARGIN = 0.7              # n-well beyond the PMOS row's ties, NW.e1 inside the thick oxide
STRAP = 1.0                    # GATE strap on Metal3
LEFT = 0.8


class Drawing:
    def __init__(self, name):
        self.kit = Kit()
        self.library = gdstk.Library(unit=1e-6, precision=1e-9)
        self.top = self.library.new_cell(name)
        self.names = {name}

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.top.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def label(self, net, layer, x, y):
        self.top.add(gdstk.Label(net, (snap(x), snap(y)), layer=layer[0], texttype=layer[1]))

    def via1(self, x, y):
        self.rect(VIA1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)

    def via2(self, x, y):
        self.rect(VIA2, x - 0.095, y - 0.095, x + 0.095, y + 0.095)

    def contacts(self, x0, x1, y):
        """A row of contacts along a tie strip."""
        x = x0 + 0.12
        while x + 0.16 <= x1 - 0.12:
            self.rect(CONT, x, y - 0.08, x + 0.16, y + 0.08)
            x += 0.36

    def device(self, name, kind, width, length, fingers, left, base, flipped):
        if name in self.names:
            raise SystemExit(f"cell name {name} used twice")
        self.names.add(name)
        return Device(self, name, kind, width, length, fingers, left, base, flipped)


class Device:
    """A kit transistor placed with its source side on the row's rail and its gates towards the channel."""

    def __init__(self, drawing, name, kind, width, length, fingers, left, base, flipped):
        self.drawing = drawing
        self.name = name
        self.length = length
        self.base = base
        self.flipped = flipped
        shapes = drawing.kit.shapes(kind, w=f"{width:g}u", l=f"{length:g}u", ng=fingers)
        activ = boxes(shapes, ACTIV)
        x0 = min(box[0] for box in activ)
        self.height = max(box[3] for box in activ)
        self.left = left
        self.right = left + max(box[2] for box in activ) - x0
        self.strips = [left + (box[0] + box[2]) / 2 - x0 for box in boxes(shapes, METAL1)
                       if abs(box[1]) < 1e-6 and abs(box[3] - self.height) < 1e-6]
        self.gates = [left + (box[0] + box[2]) / 2 - x0 for box in boxes(shapes, GATPOLY)]
        if len(self.strips) != fingers + 1 or len(self.gates) != fingers:
            raise SystemExit(f"{name}: PCell gave {len(self.strips)} strips and {len(self.gates)} gates")
        cell = drawing.library.new_cell(name)
        for (layer, datatype), points in shapes:
            cell.add(gdstk.Polygon(points, layer=layer, datatype=datatype))
        drawing.top.add(gdstk.Reference(cell, (left - x0, base), x_reflection=flipped))

    def y(self, local):
        return self.base - local if self.flipped else self.base + local

    def rect(self, layer, x0, y0, x1, y1):
        self.drawing.rect(layer, x0, self.y(y0), x1, self.y(y1))

    def gate(self, x):
        """Poly bar over the finger ends with its contacts, and a Metal2 pickup at x; gives the pickup's end."""
        top = self.height
        half = self.length / 2
        self.rect(GATPOLY, self.gates[0] - half, top + 0.11, self.gates[-1] + half, top + 0.41)
        for centre in self.gates:
            self.rect(CONT, centre - 0.08, top + 0.18, centre + 0.08, top + 0.34)
        self.rect(METAL1, self.gates[0] - 0.13, top + 0.18, self.gates[-1] + 0.13, top + 0.34)
        if not self.gates[0] - 0.2 <= x <= self.gates[-1] + 0.2:
            raise SystemExit(f"{self.name}: gate pickup at {x:.3f} is off the bar")
        self.rect(METAL1, x - 0.16, top + 0.18, x + 0.16, top + 0.5)
        self.rect(VIA1, x - 0.095, top + 0.23, x + 0.095, top + 0.42)
        self.rect(METAL2, x - 0.15, top + 0.225, x + 0.15, top + 0.725)
        return self.y(top + 0.725)

    def drain(self, x):
        """Inner strips joined on Metal2 at mid-height and carried out to x; gives the strap's centre."""
        middle = self.height / 2
        half = min(BAR, self.height - 0.2) / 2
        half = max(half, 0.145)
        inner = self.strips[1::2]
        for strip in inner:
            self.rect(METAL1, strip - 0.15, middle - half, strip + 0.15, middle + half)
            count = max(1, int((2 * half - 0.1 + 0.22) / 0.41))
            first = middle - (count - 1) * 0.41 / 2
            for index in range(count):
                self.drawing.via1(strip, self.y(first + index * 0.41))
        self.rect(METAL2, min(inner[0], x) - 0.15, middle - half, max(inner[-1], x) + 0.15, middle + half)
        return self.y(middle), half

    def sources(self):
        """Outer strips down (or up) to the rail."""
        for strip in self.strips[0::2]:
            self.rect(METAL1, strip - 0.08, RAIL[1] - 0.1, strip + 0.08, 0.0)


def row_ties(drawing, x0, x1, y, flipped, kind):
    """Rail with its tie Activ along the row; y is the row's Activ edge on the rail side."""
    def world(local):
        return y - local if flipped else y + local
    drawing.rect(METAL1, x0, world(RAIL[0]), x1, world(RAIL[1]))
    drawing.rect(ACTIV, x0, world(TIE[0]), x1, world(TIE[1]))
    drawing.contacts(x0, x1, world((TIE[0] + TIE[1]) / 2))
    if kind == "n":
        drawing.rect(PSD, x0 - 0.03, world(TIE[0] - 0.03), x1 + 0.03, world(TIE[1] + 0.03))


def ring(drawing, device, kind):
    """Tie ring around one output device: its rail side is the row's tie, the other three are drawn here."""
    inner_x0 = device.left - RING_GAP_SIDE
    inner_x1 = device.right + RING_GAP_SIDE
    far = device.height + RING_GAP_GATE
    outer_x0, outer_x1 = inner_x0 - TIE_WIDTH, inner_x1 + TIE_WIDTH
    sides = [
        (outer_x0, TIE[1], inner_x0, far + TIE_WIDTH),       # left
        (inner_x1, TIE[1], outer_x1, far + TIE_WIDTH),       # right
        (outer_x0, far, outer_x1, far + TIE_WIDTH),          # gate side
    ]
    for x0, y0, x1, y1 in sides:
        device.rect(ACTIV, x0, y0, x1, y1)
        device.rect(METAL1, x0, y0, x1, y1)
        if kind == "n":
            device.rect(PSD, x0 - 0.03, y0 - 0.03, x1 + 0.03, y1 + 0.03)
    drawing.contacts(outer_x0, outer_x1, device.y(far + TIE_WIDTH / 2))
    for x in (outer_x0 + TIE_WIDTH / 2, outer_x1 - TIE_WIDTH / 2):
        y = TIE[1] + 0.3
        while y + 0.16 <= far - 0.1:
            device.rect(CONT, x - 0.08, y, x + 0.08, y + 0.16)
            y += 0.36
    return outer_x0, outer_x1, far + TIE_WIDTH


def draw(drawing):
    # ROWS
    # NMOS Activ starts at y = 0 on the VSS side; the PMOS row's Activ ends at p_base on the VDDH side.
    n_height = max(size[2] / size[4] for (size, _) in STAGES)
    p_height = max(size[2] / size[4] for (_, size) in STAGES)
    n_far = n_height + RING_GAP_GATE + TIE_WIDTH
    p_near = n_far + CHANNEL
    p_base = p_near + TIE_WIDTH + RING_GAP_GATE + p_height

    x = LEFT
    columns = []
    for (n_name, *n_size), (p_name, *p_size) in STAGES:
        ringed = n_name in RINGED
        if ringed:
            x += RING_GAP_SIDE + TIE_WIDTH
        nmos = drawing.device(n_name, *n_size, left=x, base=0.0, flipped=False)
        pmos = drawing.device(p_name, *p_size, left=x, base=p_base, flipped=True)
        right = max(nmos.right, pmos.right)
        drop = right + (RING_GAP_SIDE + TIE_WIDTH + OUTPUT_DROP if ringed else DROP_OFFSET)
        columns.append((nmos, pmos, drop, ringed))
        x = drop + COLUMN_GAP
    width = snap(columns[-1][2] + STRAP / 2 + 0.6)

    row_ties(drawing, 0.0, width, 0.0, False, "n")
    row_ties(drawing, 0.0, width, p_base, True, "p")

    # WELL AND THICK OXIDE
    drawing.rect(NWELL, -WELL_MARGIN, p_near - WELL_MARGIN, width + WELL_MARGIN, p_base - TIE[0] + WELL_MARGIN)
    drawing.rect(THICK_OXIDE, -1.0, RAIL[0] - 0.3, width + 1.0, p_base - TIE[0] + 1.0)

    # INVERTERS
    link = snap((n_far + p_near) / 2)
    previous = None
    for nmos, pmos, drop, ringed in columns:
        narrow = nmos if nmos.right - nmos.left <= pmos.right - pmos.left else pmos
        pickup = snap((narrow.gates[0] + narrow.gates[-1]) / 2)
        low = nmos.gate(pickup)
        high = pmos.gate(pickup)
        drawing.rect(METAL2, pickup - 0.15, low - 0.3, pickup + 0.15, high + 0.3)
        nmos.sources()
        pmos.sources()
        if ringed:
            ring(drawing, nmos, "n")
            ring(drawing, pmos, "p")

        # drains, joined on Metal3 at the column's right
        n_mid, n_half = nmos.drain(drop)
        p_mid, p_half = pmos.drain(drop)
        strap = STRAP if ringed else 0.3
        for middle, half in ((n_mid, n_half), (p_mid, p_half)):
            for offset in ((-0.21, 0.21) if ringed and half > 0.3 else (0.0,)):
                drawing.via2(drop, middle + offset)
        drawing.rect(METAL3, drop - strap / 2, n_mid - n_half, drop + strap / 2, p_mid + p_half)

        # input: from the previous drain on Metal3 across the channel, or from the cell's left edge
        start = previous if previous is not None else 0.0
        drawing.rect(METAL3, start - (0.15 if previous is not None else 0.0), link - 0.15, pickup + 0.15, link + 0.15)
        drawing.via2(pickup, link)
        previous = drop
        if ringed:
            drawing.label("GATE", METAL3_LABEL, drop, snap((n_mid + p_mid) / 2))

    # PORTS
    drawing.label("Y", METAL3_LABEL, 0.15, link)
    drawing.label("VSS", METAL1_LABEL, width / 2, (RAIL[0] + RAIL[1]) / 2)
    drawing.label("VDDH", METAL1_LABEL, width / 2, p_base - (RAIL[0] + RAIL[1]) / 2)
    return drawing


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/gds/drv_hv.gds")
    parser.add_argument("--png", help="also draw the layout into this PNG")
    options = parser.parse_args()

    drawing = draw(Drawing("drv_hv"))
    Path(options.out).parent.mkdir(parents=True, exist_ok=True)
    drawing.library.write_gds(options.out)
    (x0, y0), (x1, y1) = drawing.top.bounding_box()
    print(f"{options.out}: drv_hv {x1 - x0:.2f} um by {y1 - y0:.2f} um")
    if options.png:
        draw_png(options.out, options.png)
        print(f"{options.png}: drawn from {options.out}")


if __name__ == "__main__":
    main()
