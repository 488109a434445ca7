# Kit diode as the well load

The first cut of the well loads hung the kit's own n-well junction diode on IN and X, the isolation-box model ddnwpsub of the diode library scaled to the drawn area and perimeter of each well. The -FS power-up bench then stopped with ngspice's "timestep too small" as the core powered up.

## Cause

While the core is unpowered, the source network pulls IN below VSS, so the diode, whose anode is VSS, is forward biased. IN is then held only by that junction, the unpowered core's junctions and the 100 kOhm source, and ngspice found no time step that converged there.

## Fix

Each well is written as a kit `cparasitic` capacitor whose value is the same junction's capacitance as an expression of the well's rest bias (VDD/2 for IN and X), with the area, perimeter and corner terms and their grading taken from ddnwpsub. The capacitance is exact at rest and grows by about a quarter towards zero bias (note on the well loads). The capacitor leaves out the well's forward conduction below VSS.

Runs: the -FS power-up bench, `signoff sim signoff/spordel.toml powerup_negative --corner tt`, with the diodes (stopped) and with the capacitors (0 events). Both were made on the working tree between c5f3239 and 0af096f, which held the diodes in no commit.
