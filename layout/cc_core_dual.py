#!/usr/bin/env python3
"""Draw the two-channel comparator core (cc_core_dual) on IHP SG13G2 with gdstk."""
import argparse
from pathlib import Path

import gdstk

import cc_core

SUPPLIES = ("VDD", "VSS")
RAIL_GAP = 0.3  # between the VSS rails of the two channels


def find(cell, layer, x, y):
    """The box on a layer that holds the point, in the cell's own coordinates."""
    for polygon in cell.polygons:
        if (polygon.layer, polygon.datatype) != layer:
            continue
        (x0, y0), (x1, y1) = polygon.bounding_box()
        if x0 <= x <= x1 and y0 <= y <= y1:
            return x0, y0, x1, y1
    raise SystemExit(f"nothing on layer {layer} at ({x:.3f}, {y:.3f})")


def build(kit):
    channel = cc_core.build("cc_core_channel", cc_core.ROWS, cc_core.TRUNKS, cc_core.LINKS, cc_core.CAPACITORS,
                            cc_core.PORTS, kit)
    cell = channel.top
    library = channel.library

    # The core's labels move up to the top cell, because a label inside a placed cell is no port, and two
    # copies of it would give the nets of both channels one name.
    labels = {label.text: label for label in cell.labels}
    cell.remove(*cell.labels)

    # MIRROR AXIS
    # The bottom row of the core is an NMOS row whose VSS rail and substrate tie run along the cell's lower
    # edge, so the two channels meet rail to rail. The rails are kept apart and joined by a Metal1 fill,
    # because the via stack of the rail's trunk tap is not symmetric about the rail and would land 0.05 um
    # from its own image.
    (_, bottom), _ = cell.bounding_box()
    rail = find(cell, cc_core.METAL1, 0.0, bottom)
    if abs(rail[1] - bottom) > 1e-6 or abs(rail[3] - rail[1] - (cc_core.RAIL[1] - cc_core.RAIL[0])) > 1e-6:
        raise SystemExit("the core's lowest shape is not its VSS rail")
    shift = cc_core.snap(RAIL_GAP / 2 - bottom)

    top = library.new_cell("cc_core_dual")
    top.add(gdstk.Reference(cell, (0, shift)))                       # peak channel
    top.add(gdstk.Reference(cell, (0, -shift), x_reflection=True))  # valley channel
    metal1 = {"layer": cc_core.METAL1[0], "datatype": cc_core.METAL1[1]}
    metal3 = {"layer": cc_core.METAL3[0], "datatype": cc_core.METAL3[1]}
    top.add(gdstk.rectangle((rail[0], -RAIL_GAP / 2), (rail[2], RAIL_GAP / 2), **metal1))

    # SUPPLY STRAPS
    # Each supply trunk is carried across the axis to its image on Metal3, over the lanes of the bottom channels.
    for name in SUPPLIES:
        x0, y0, x1, _ = find(cell, cc_core.METAL3, *labels[name].origin)
        top.add(gdstk.rectangle((x0, -(y0 + shift)), (x1, y0 + shift), **metal3))

    # PORTS
    for name, label in labels.items():
        x, y = label.origin
        places = [("", y + shift)] if name in SUPPLIES else [("1", y + shift), ("2", -(y + shift))]
        for suffix, place in places:
            top.add(gdstk.Label(name + suffix, (x, cc_core.snap(place)), layer=label.layer, texttype=label.texttype))
    return library, top


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/gds/cc_core_dual.gds")
    parser.add_argument("--png", help="also draw the layout into this PNG")
    options = parser.parse_args()

    library, top = build(cc_core.Kit())
    Path(options.out).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(options.out)
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"{options.out}: cc_core_dual {x1 - x0:.2f} um by {y1 - y0:.2f} um")
    if options.png:
        cc_core.draw_png(options.out, options.png)
        print(f"{options.png}: drawn from {options.out}")


if __name__ == "__main__":
    main()
