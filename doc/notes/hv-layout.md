# Layout of the level shifter and the driver

ls_hv and drv_hv are drawn by `layout/ls_hv.py` and `layout/drv_hv.py` with the kit's PCells (nmosHV and pmosHV, and nmos and pmos for the level shifter's VDD-side inverter). Each script places its devices and writes out every wire itself. Both cells use one arrangement: an NMOS row grows up from a VSS rail, a PMOS row hangs mirrored from a VDDH rail, both face their gates into the channel between them, and each rail has its tie Activ under it along the whole row. `make layout` writes both GDS files, and `signoff run signoff/ls_hv.toml` and `signoff run signoff/drv_hv.toml` check each with the kit's DRC deck (antenna rules not run, density rules not run on these cells) and LVS in netgen.

![ls_hv](../img/ls_hv_layout.png)

## Level shifter

ls_hv is 89.0 um by 17.1 um. It was 61.7 um wide until the VDD-good detector was resized for the spread of its hold (note on the spread of the hold); the rails, A and Y kept their heights.

- The NMOS and PMOS of each pair share a column and its drain drop: the matched pull-downs XMn1 and XMn2 sit side by side under the latch pair XMp1 and XMp2, and the VDD-good pair XMsense and XMcompare under the mirror pair XMmirror2 and XMmirror1. All are in one orientation.
- Each net has one Metal3 lane in the channel, and Metal2 drops come to it from gate pickups and drain straps. Where two gate pickups of a column fall within one drop of each other, the NMOS gate's lane lies below the PMOS gate's. vdd_low has a lane whose neighbours end before it begins. The script stops if two drops of different nets would touch.
- The VDD-side inverter (XMinvn, XMinvp) sits at the left end, outside the thick oxide. Its PMOS has an n-well and a VDD rail of its own, 1.9 um from the VDDH well (NW.b1 asks 1.8 um), and the VSS tie is split where the thick oxide begins.
- The four ladder diodes sit at the right end in one orientation. XMref1 is on the VDDH well, and XMref2 to XMref4 each have a well of their own, 1.8 um apart, whose tie and rail segment carry the source. Each diode's drain joins the next rail segment on Metal2 across the gap. XMref4's gate and drain go straight down to the VSS rail past the end of the NMOS row.
- The MOS capacitors (XMcap, XMycap, XMholdcap, XMlowcap to VDDH, XMgoodcap to VSS) have both strips on their rail.
- A enters on the left and Y leaves on the right, on Metal3 lanes. ls_hv and drv_hv do not abut as drawn, and are wired between Y, VDDH and VSS until the macro is drawn (DR22).

The three ladder wells float at about 3/4, 1/2 and 1/4 of VDDH. `layout/ls_hv.py --wells` writes them to `bench/ls_hv_wells.spice` as capacitors, in the manner of the core's wells (note on the well loads), and the chain's benches hang them on the ladder nodes.

## Driver

drv_hv is 20.2 um by 13.6 um, three inverter columns with Y entering on Metal3 at the left edge.

- The output devices XMn3 (4 fingers) and XMp3 (8 fingers) are fingered so that GATE takes the inner strips, and each has a tie ring of its own.
- The VSS and VDDH rails are 1 um of Metal1, and GATE leaves on a 1 um Metal3 strap outside the rings, for gate-current peaks of several mA.
- The n-well and the thick oxide cover the whole cell.

## Figures

From `signoff run signoff/ls_hv.toml` and `signoff run signoff/drv_hv.toml` at 132b609, each cell extracted alone. The ls_hv row is the cell as drawn then; the redrawn cell's rows are in the note on the spread of the hold.

| Cell | Area | DRC | LVS | Own rows |
|---|---|---|---|---|
| ls_hv | 1053 um2 | 0 errors | match | 0 hold events at tt, ss_cold, ss_hot and ff_hot, Y into a copy of the driver's first stage |
| drv_hv | 274.9 um2 | 0 errors | match | GATE edge 0.41 ns to 0.55 ns and delay 0.51 ns to 0.66 ns at 3.0 V into the switch, at tt, ss_cold, ss_hot and ff_hot |

The first drawn ls_hv held GATE high too long in a brown-out, because its layout loaded vdd_low. The cause and the fix are in the note on the brown-out hold of the drawn level shifter.
