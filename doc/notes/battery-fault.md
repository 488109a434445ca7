# Planted battery fault

The planted circuit fault that the model must see is a battery source at the wrong ratio. Our first choice was XPB drawn at half its length (0.25 um for 0.5 um). On the extracted core at tt the model bench gave an offset of -0.136 uA against -0.076 uA without the fault, inside the model_offset row's 0.2 uA, so the fault went unseen.

## Cause

A battery source that is too strong does two things that nearly cancel on the 20 uA range. The replica diodes carry the extra current, so GN rises and the NMOS follower carries more than its quiescent current (0.55 uA for 0.47 uA). The surplus also flows into X through the replicas, and the input inverter must sink it, which moves IN and so the follower drive back the other way. At half length XPB gave only about 20 % more current in weak inversion, and what was left after the inverter's share moved the offset by 60 nA. The 200 uA range, where ten units conduct, moved from -0.26 uA to -0.87 uA.

## Fix

We screened four slips on the schematic with the model's static tables alone (XPB at twice the width, XNB at twice the width, and two of the four PMOS or NMOS replicas left out). XPB at 8 um (twice XPREF) moved the offset to -0.33 uA and XNB at 4 um to +0.28 uA. We planted XPB at 8 um in the schematic and the layout alike (battery-ratio patch). In the fault check of the CI run of 5f9323e the model bench gives an offset of -0.328 uA and an NMOS quiescent current of 0.84 uA on the extracted core at tt, so model_offset fails. model_agreement barely moves (6.2 % with the fault, 3.9 % without), because the model reads its tables from the same faulty netlist.

Runs: model bench on the extracted core at tt (`signoff sim signoff/spordel.toml model --corner tt`) with each candidate patch, on the model as it was before its IN grid was widened, and the fault check of the CI run of 5f9323e.
