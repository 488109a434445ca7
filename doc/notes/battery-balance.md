# Battery current balance

The two battery sources of cc_input, XPB into GN and XNB out of GP, must carry the same current. Whatever they differ by has nowhere to go but X, through the replica units and the input inverter's output resistance, so X settles away from the input inverter's trip and inv1 sees it as an offset.

In the first cut they did not match. An operating point of the chain at tt and zero input (ngspice `op` with the typical models, schematic, device currents printed from a scratch deck that is not part of the project) gave:

| Temperature | XPB, first cut | XNB, first cut | XPB, now | XNB, now |
|---|---|---|---|---|
| -20 C | 1.84 uA | 1.33 uA | 0.933 uA | 0.925 uA |
| 27 C | 2.01 uA | 1.46 uA | 0.972 uA | 0.974 uA |
| 110 C | 2.24 uA | 1.71 uA | 1.002 uA | 1.121 uA |

Both were meant to be 2 uA.

- Cause: two effects of the lv NMOS at L = 1 um in weak inversion, which the sizing tables (built from 1 um wide single-finger devices) did not show. Its current per micron rises by about a third from 1 um to 10 um fingers, and XNREF had 5 um fingers while XNB and XNPREF had 2 um. Its current also rises by about a third from 0.3 V to 0.8 V of VDS, and XNPREF, which feeds the PMOS line, sat at a VDS near 0.8 V while XNREF sat at its own VGS of about 0.3 V.
- Fix: every NMOS mirror of cc_bias and the battery is now built from one unit of 2 um by 1 um per finger. XNREF is ten such fingers at 1 uA each, and XNCAS, ten more fingers stacked on it, gives a gate one VGS above REF. XNPC, a cascode on XNPREF driven from that gate, holds XNPREF at the VDS of XNREF, so the PMOS line copies the reference at the same bias as XNB. The currents now agree within 10 nA at -20 C and 27 C and within 0.12 uA at 110 C.

The same change halved the battery current to 1 uA, so Iq is 0.25 uA per follower unit (see the note on the follower quiescent current).

Each figure of this note was run on the project as it stood when the figure was committed: f282a1d.
