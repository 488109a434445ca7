# Rails of the two-channel core

cc_core_dual places the drawn core twice, the valley channel as the mirror image of the peak channel about a horizontal axis. The bottom row of the core is the NMOS core row, whose VSS rail and substrate tie run along the cell's lower edge, so the two channels meet rail to rail at the axis.

## Failure

The first cut mirrored the core about the centre line of that rail, so that both channels shared one rail and one tie. LVS matched, and DRC failed with one V1.b and one V2.b error at (61.68, 0), the point where the rail meets its VSS trunk (`signoff run signoff/cc_core_dual.toml`).

The tap from the rail up to the Metal3 trunk has its Via1 below the rail's centre line and its Via2 above it. Mirrored about that line, each via lands 0.05 um from its own image, against 0.22 um for V1.b and V2.b. No other axis lets the rails share: the tie contacts sit on the centre line, so an axis that makes the two Via1 or the two Via2 coincide puts each contact 0.08 um from its image (Cnt.b asks for 0.18 um). We worked that out from the drawn coordinates and did not run it.

## Fix

- The channels are mirrored about an axis 0.15 um below the core's lower edge, which leaves 0.3 um between the two rails. The vias then lie 0.47 um from their images, and the two pSD strips of the ties 0.48 um apart.
- A Metal1 fill over the gap, along the whole length of the rails, joins them into one VSS rail 1.5 um wide.
- The VSS and VDD trunks are each carried across the axis to their images on Metal3. The VDD trunk starts at the core PMOS row, so its strap crosses the lanes of both NMOS core channels on the layer above them.

With this, `signoff run signoff/cc_core_dual.toml` gives zero DRC errors and an LVS match (178 devices and 12 ports).

Each figure of this note was run on the project as it stood when the figure was committed: 30e1ee5.
