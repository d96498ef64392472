# Crossings of the ranges

The three signed-off corners put slow devices with cold, high-value passives and fast devices
with hot, low-value passives, both at the low supply. The crossings below pull the other way, and
each block's shortest bench and the headroom bench were run there once, outside CI and without
mismatch, by the first loop of `make crossings JOBS=5` on the netlists of 2b03801. The corners
are defined in crossings/lipcom.toml. All four leaves are the extracted layout.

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
Headroom is the smallest Vds - Vdsat over the devices of the project's headroom row, at vth 0.75
and 1.0 V and the crossing's own supply.

| Crossing | Delay (ns) | Hysteresis (mV) | Smallest step (mV) | Largest step (mV) | Start-up (us) | Bias loop gain | DAC reference settling (us) | Headroom (mV) |
|---|---|---|---|---|---|---|---|---|
| ss_hot_high | 18.36 | 6.99 to 7.02 | 0.885 | 0.923 | 1.27 | 0.504 | 8.57 | 45.8 |
| ff_cold_high | 15.54 | 5.37 to 5.42 | 0.687 | 0.717 | 0.98 | 0.502 | 6.08 | 53.3 |
| ss_passives_low | 18.55 | 5.36 to 5.40 | 0.712 | 0.749 | 5.86 | 0.513 | 6.56 | 49.8 |
| ff_passives_high | 17.09 | 7.52 to 7.59 | 0.870 | 0.912 | 2.63 | 0.500 | 7.77 | 30.2 |
| limit | at most 25 | 4 to 9 | at least 0.65 | at most 1.0 | at most 20 | at most 0.75 | at most 14.7 | at least 30 |

The headroom at ff_passives_high is the stage-1 pair at vth 1.0 V and level -31.5, 30.2 mV. It
was 26.6 mV in the stage-2 pair before the stage-2 level shift went from 6.3 to 4.2 kOhm, and it
has little margin left. The other three crossings keep 45 mV or more.

## Trim step over mismatch

The step over five mismatch samples at ff_cold_high and ss_hot_high, where the nominal step is
smallest and largest, is a pair of rows that gates CI (signoff/lipcom_crossings.toml). The other
two crossings were run outside CI, with the bench and sample count of the second loop of
`make crossings`, as `signoff sim crossings/lipcom.toml step --corner
slow_cold,fast_hot,ss_passives_low,ff_passives_high -j 5` on the netlists of b4dd6dc, whose
leaves are those of 2b03801.

| Corner | vth (V) | Smallest step (mV) | Largest step (mV) |
|---|---|---|---|
| ss_passives_low | 0.75 | 0.702 | 0.800 |
| ss_passives_low | 1.0 | 0.692 | 0.787 |
| ff_passives_high | 0.75 | 0.869 | 0.963 |
| ff_passives_high | 1.0 | 0.852 | 0.943 |
| slow_cold | 0.75 | 0.823 | 0.972 |
| slow_cold | 1.0 | 0.812 | 0.954 |
| fast_hot | 0.75 | 0.735 | 0.800 |
| fast_hot | 1.0 | 0.723 | 0.785 |

The largest step over all seven corners is 0.972 mV at slow_cold and the smallest 0.666 mV at
ff_cold_high (README), so about 2.5 % of the window is left at each end. The step's spread
between the crossings is set by the rppd corner (a factor of 1.24, since the unit current is a
fixed part of iref while gm1 follows 1/R_b), the end steps (3 % above the centre step, from the
pair's gm at full-scale imbalance) and unit mismatch at the carries.
