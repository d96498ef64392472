# Crossings of the ranges

The three signed-off corners put slow devices with cold, high-value passives and fast devices
with hot, low-value passives, both at the low supply. The crossings below pull the other way, and
each block's shortest bench was run there once, outside CI and without mismatch, with
`make crossings JOBS=8` on the netlists of dfb0b59. The corners are defined in
crossings/lipcom.toml. All four leaves are the extracted layout.

| Crossing | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ss_hot_high | ss | 1.32 V | 85 C | wcs |
| ff_cold_high | ff | 1.32 V | -20 C | bcs |
| ss_passives_low | ss | 1.08 V | -20 C | bcs |
| ff_passives_high | ff | 1.08 V | 85 C | wcs |

## Results

Delay is at 30 mV overdrive and 1.0 V common mode. Hysteresis and the trim steps are at vth 0.75
and 1.0 V, and the step columns give the smallest and largest of the 63 steps over both. Start-up
is the worse of the ramp start and the start from the zero-current state, for 1 and 100 us ramps.

| Crossing | Delay (ns) | Hysteresis (mV) | Smallest step (mV) | Largest step (mV) | Start-up (us) | Bias loop gain | DAC reference settling (us) |
|---|---|---|---|---|---|---|---|
| ss_hot_high | 17.44 | 7.11 to 7.17 | 0.874 | 0.922 | 1.28 | 0.503 | 8.53 |
| ff_cold_high | 14.69 | 5.37 to 5.38 | 0.670 | 0.710 | 0.96 | 0.501 | 6.11 |
| ss_passives_low | 17.52 | 5.40 to 5.49 | 0.702 | 0.753 | 5.75 | 0.512 | 6.55 |
| ff_passives_high | 16.22 | 7.62 to 7.63 | 0.849 | 0.900 | 2.59 | 0.499 | 7.77 |
| limit | at most 25 | 4 to 9 | at least 0.65 | at most 1.0 | at most 20 | at most 0.75 | at most 14.7 |

Every figure is inside its limit, so no block was mended and no crossing became a row of its own.
The thinnest margin is the smallest trim step at ff_cold_high, 0.670 mV against 0.65 mV: there
the step follows the low resistor corner (the unit current is a fixed part of iref, and R_b is at
bcs) while the cold pair is at its most sensitive. Over mismatch the signed-off corners lose up to
5 % of a step at the carries, which could take this crossing below 0.65 mV, so it is the
first place to look if the step window is ever widened to the crossings. The trim rows with
mismatch (offset after trim, trim range, the step over mismatch) and the whole-circuit runs were
not taken at the crossings.
