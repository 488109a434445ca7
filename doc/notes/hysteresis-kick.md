# Hysteresis switch kick on the drawn core

With the core drawn and extracted, the function row failed on the 20 uA range at ff_cold (3 wrong periods) and ff_hot (1), where the schematic had none (`signoff sim signoff/spordel.toml function --corner ff_cold,ff_hot`, extracted, and the same with `--schematic` at ff_cold). The 200 uA range passed at both corners. GATE made three edges within about 1.3 ns at a crossing: on the fast sawtooth ramp at 0.96 us and on the slow crossing that the bench runs at 0.5 nA/ns.

## Cause

The hysteresis switches XPS1, XNS1, XPS2 and XNS2 had their drains on IN and their gates on AH, which swings the full core supply when the decision changes. A probe of the extracted run at ff_cold (the same deck with IN, X, X1, A, AH, VBN and VBP written out around the crossing) showed:

- As A rose through its trip, AH rose and IN jumped up by 7 mV, the wrong way for the new decision. X fell 20 mV, A fell back, and GATE followed.
- The extraction had added 0.67 fF of wiring from AH to IN, 0.28 fF from AH to X and 0.92 fF from AH to VBN, on top of the switches' own overlap. The drops of the switches' gates crossed the lane of IN, and the lane of AH ran beside that of VBN.
- A dip of VBN and VBP of 6 mV to 9 mV at the switching moved the battery currents by a few hundred nanoamps for about a nanosecond, and their difference flowed into X (see the note on the battery balance), against the new decision.

Runs on copies of the extracted netlist at ff_cold, 20 uA range, each with one change:

| Change to the extracted netlist | Wrong periods |
|---|---|
| none | 3 |
| 0.7 fF from AB to IN added, which cancels the AH kick on IN | 0 |
| 1.5 fF from AB to IN added | 0 |
| AH to VBN wiring removed | 3 |
| AH to VBN and AH to IN wiring removed | 0 |

## Fix

- cc_bias: each switch now sits on the rail side of its current source (VDD, XPS1, XPH1, IN and IN, XNH1, XNS1, VSS, and the same for the 200 uA extra with its range switch between). IN sees only the drains of the current sources, whose gates are on the quiet bias lines, and AH kicks only the small nodes between switch and source.
- layout: the switches and the range switches of the hysteresis sit at the left end of the core rows, beside the restoring inverters that drive AH. The lane of AH then ends before the lanes of IN, X, VBN and VBP begin, and no drop of AH crosses them. The extraction now shows no coupling from AH to IN, X, VBN or VBP.

The circuit change alone, with the old placement, still failed once at each ff corner on the slow crossing, through the AH to VBN wiring and the remaining AH to IN and AH to X wiring. With both changes the function bench gives 0 wrong periods in both ranges at ff_cold and ff_hot on the extracted core (`signoff sim signoff/spordel.toml function --corner ff_cold,ff_hot`), and the core's sign-off passes DRC, LVS and its delay row (`signoff run signoff/cc_core.toml`).

The inv2 enable fault patch was regenerated for the new row order.

Each figure of this note was run on the project as it stood when the figure was committed: c5c9fde.
