# Crossings of the ranges

The three signed-off corners put slow devices with cold, high-value passives and fast devices
with hot, low-value passives, both at the low supply. The crossings below pull the other way, and
each block's shortest bench was run there once, outside CI, with `make crossings JOBS=6`. The
corners are defined in crossings/lipcom.toml. The core is the extracted layout; the bias, the DAC
and the output gate are schematics.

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

| Crossing | Delay (ns) | Hysteresis (mV) | Smallest step (mV) | Largest step (mV) | Start-up (us) | Bias loop gain |
|---|---|---|---|---|---|---|
| ss_hot_high | 15.91 | 7.02 to 7.08 | 0.864 | 0.911 | 1.60 | 0.504 |
| ff_cold_high | 13.54 | 5.29 to 5.32 | 0.667 | 0.707 | 0.84 | 0.502 |
| ss_passives_low | 16.34 | 5.34 to 5.39 | 0.708 | 0.760 | 5.88 | 0.513 |
| ff_passives_high | 14.73 | 7.53 to 7.54 | 0.846 | 0.897 | 2.25 | 0.500 |
| limit | at most 25 | 4 to 9 | at least 0.65 | at most 1.0 | at most 20 | at most 0.75 |

Every figure is inside its limit, so no block was mended and no crossing became a row of its own.
The thinnest margin is the smallest trim step at ff_cold_high, 0.667 mV against 0.65 mV: there
the step follows the low resistor corner (the unit current is a fixed part of iref, and R_b is at
bcs) while the cold pair is at its most sensitive. The trim rows with mismatch (offset after
trim, trim range) and the whole-circuit runs were not taken at the crossings.
