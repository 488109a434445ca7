# Duty bench period alignment

The first whole run scored 100 points on duty_200u at ff_cold with 90 % duty, although GATE switched once per period with the right width.

- Cause: the sawtooth fell back between 499 ns and 500 ns of each period, so the input crossed zero up to 0.9 ns before the period boundary at which the duty meter starts a new period. At ff_cold the 200 uA chain needs only 0.88 ns, and GATE rose at 499.98 ns. The rising edge was scored in the period before, which then held two edges and the next period only one.
- Fix: the fall now starts on the period boundary (500 ns to 501 ns), so the input crossing, and every GATE edge that answers it, lies inside the period that the meter scores. The ramp and the limits are unchanged.

After the fix, `signoff sim signoff/spordel.toml duty200 --corner ff_cold --at duty=90` gives 0.93 points on the schematic.

Each figure of this note was run on the project as it stood when the figure was committed: a3e8ced.
