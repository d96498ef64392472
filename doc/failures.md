# Design failures

Each entry is a failure met while building the first cut, with its cause and the fix, or the
reason it is still open.

## Search ran to full scale with the read-back inverter reversed
The kit inverter was instantiated as `sg13g2_inv_1 A Y` in the analog top, so `cmp` was tied to
cmp_n's input side and sat at mid-rail. The search then read the same value at every trial and
ended at sgn 0, mag 31. Cause: the kit cell's ports are `Y A VDD VSS`. Fix: the ports were put
in the kit's order. The whole-circuit bench catches this as a search that ends far from the
offset.

## Bias current followed the supply
The first beta multiplier moved ib by 9 % between 1.08 and 1.32 V. Cause: the kit's nMOS gains 4
to 5 % of drain current per 100 mV of drain voltage, even at long L, and the 4x device of the
core saw the supply change. Fix: the 4x device is cascoded so its drain sits close to the drain
of the diode. ib now moves 0.7 % over the supply range.

## Hysteresis spread with a fixed bias
An early core with stage currents fixed at 2 uA at every corner gave 3.4 to 15 mV of input
hysteresis. Cause: with fixed tails in weak inversion each stage gain falls as 1/T while the
stage-3 trip voltage rises as T. Fix: the tails come from the constant-gm core, as planned, and
the stage-3 switched cross-coupled part was re-sized for the measured A1·A2.

## A1 below its target
Stage 1 gives A1 = 2.40 instead of 2.8 with the drop at rest held at 94 mV. Cause: the output
conductance of the short input pair at the low drain voltage. Fix: stage 3 runs at k = 2 instead
of about 3.4 so the input hysteresis is back at about 6 mV. The hysteresis window is then close
to its limits at both extreme corners (4.16 mV at slow_cold, 8.48 mV at fast_hot).

## Stage-3 pair out of saturation at slow_cold
The stage-2 output common mode left too little drain voltage for the stage-3 pair under its
diode loads. Fix: a shared rppd above the stage-2 loads lowers their common mode by about 50 mV.

## Command benches ran without device models
The step and trim benches load ngspice as a shared library, which does not read the start-up
file that batch ngspice reads, so the PSP model (OSDI) was unknown. Fix: the benches give each
line of the start-up file that signoff writes as a command before loading the deck.

## Measures lost in control mode
`.meas` results of a netlist `.tran` run from a `.control` block were not vectors there, so the
figures computed from them failed. Fix: the benches run `tran` and `meas` from the control block.

## Step bench too slow
The first step bench swept the input over +-45 mV at each of the 64 levels and took 2 min 44 s
for two runs. Cause: every DC sweep starts from a fresh operating point, which needs gmin
stepping in this circuit. Fix: after the first level, each sweep covers only +-2 mV about the
point one step on from the last, which halved the run.

## Trim step window missed at the extreme corners
The step moves with the rppd corner (R_b), 1.22:1 between the resistor corners, and at the cold
corner the input pair, which carries the whole trim imbalance at the trip point, is about 1.3
times less sensitive at full scale than at the centre (weak inversion, tanh law). The ratio of
the widest step at slow_cold to the narrowest at fast_hot is then about 1.6, wider than the
window of 0.65 to 1.0 mV (1.54), so re-centring the unit current cannot meet both ends.

| Attempt | DAC unit | Narrowest step (fast_hot) | Widest step (slow_cold) | trim_range at fast_hot |
|---|---|---|---|---|
| 1 | 2/23 of iref, 87 nA | 0.626 mV, missed | 1.005 mV, missed | 19.3 mV, missed |
| 2 | 2/22 of iref, 91 nA | 0.654 mV | 1.077 mV, missed | 20.2 mV |

| 3 | 2/17 of iref, 118 nA, pair 12/1.5 um in moderate inversion | 0.726 mV | 0.944 mV | |
| 4 | 2/17 of iref, pair 8/1 um in moderate inversion, R_b 108 um | 0.716 mV | 0.917 mV | 22.0 mV |

Attempts 1 to 3 are `signoff sim` runs of the step and trim benches at every corner on the
schematic; the figures of attempt 4 come from the clean-clone `make check` run of dda29b3, with
the core extracted. Attempts 1 and 2 kept the weak-inversion pair. Attempt 3 moved the pair to moderate
inversion (case 12 of the design review) and met the window, but left stage 1 only 25 mV of
Vds - Vdsat at fast_hot (see below). Attempt 4 is the design now: the top step is within 1.03 of
the centre step at every corner, and the row is met.

## Stage 1 leaves saturation at fast_hot with full-scale trim
With in at 1.03 V, vdd 1.08 V and 3 uA of trim current on one side, the input-side drain is
only 75 to 92 mV above the source at fast_hot, and A1 falls to 1.96 there. Cause: the load drop
grows with the constant-gm tail at 85 C while the pair's Vgs is only about 0.2 V at ff. The
trigger and trim-range rows still passed at fast_hot, but the margin was small. Fix: the
moderate-inversion pair with its higher Vgs; the headroom row now shows at least 33.5 mV of
Vds - Vdsat on every pair and tail device at fast_hot (clean-clone run of dda29b3, core
extracted).

## Hysteresis under mismatch at slow_cold
The trim bench, which also measures the hysteresis of the trimmed word, finds 3.54 mV on one of
20 mismatch samples at slow_cold (limit 4 mV). The hysteresis row itself runs without mismatch
and finds 4.16 mV at its worst, so the window is too narrow at the cold end. Cause: A1 below its
target, which moved stage 3 to k = 2 and left the cold corner close to the limit. Fix: the
re-sized core below; the hysteresis_seeds row gives 4.54 mV at the lowest sample at slow_cold.

## Ramp stopped at the iref node
One mismatch sample at tt stopped the trim bench's ramp with a timestep too small at the iref
node, which an ideal current source drove with nothing else on the bench side. Fix: the bench's
reference source has 100 fF of output capacitance, as a real one has, and all 20 samples run.

## Step bench stopped on a recoverable warning
The first narrow-window step bench failed at tt because ngspice printed "singular matrix" at the
start of one DC sweep, which the bench took as an error. Cause: ngspice prints that warning
before it falls back to gmin stepping, which then converged. Fix: only errors, aborted analyses
and timestep failures stop a bench, and a sweep that really fails still ends in one of those.

## Edge counts that were not whole numbers
The trigger bench counted trig edges as the mean of a 0/1 difference times its length and
printed 8.9e-16 errors where there were none. Fix: the count is rounded to the nearest integer
in the trigger and chatter benches.

## Core layout: DRC on the generated devices
The first run of the core layout script gave 78 M2.b errors, because the kit generator draws a
gate bar on one-finger devices too, 0.15 um from the source and drain wiring of the 0.5/4 um
tail units. Fix: conn_gates is set only for devices of more than one finger. On the 0.5/0.13 um
trim_en inverter the generator's gate via sat 0.118 um from the source and drain vias (M2.b), so
that gate is lifted on Metal1 to a via of the script's own. A Via1 on the 0.16 um Metal1 of a
guard ring failed V1.c, V1.c1 and M2.c1, and now lands on a 0.3 um Metal1 pad with a full
Metal2 end cap. The 24 um level-shift resistor drawn 0.36 um from the 107 um stage-2 loads failed
Sal.d, so resistors of different cells are 1.0 um apart.

## Core layout: shorts between the two columns
With the blocks in two columns, Metal3 tracks from both sides overlapped between the supply and
signal spines and shorted ib2 to trim_n and ib3 to vss (M3.b, V3.b, and an LVS mismatch). Fix:
the tracks of the right column climb to Metal5 at the block edge and cross the left column's
tracks there.

## Extracted core twice as slow as the schematic
The first extracted core gave 21.3 ns of delay at tt against 11.3 ns on the schematic without
wire loads. Cause: 95 to 126 fF on trim_n, out2n and the stage-3 nodes, mostly side-wall
coupling between spines and tracks 0.3 um apart and up to 250 um long. Fix: the rows are aligned
to the spines, signal spines alternate with quiet ones at 1.5 um pitch, signal tracks sit 1.4 um
apart, and each source or drain leaves its device through one via at the exit end instead of a
full-length Metal2 strap. The nodes now carry about 27 fF and the delay at tt is 14.7 ns
(`signoff run signoff/lipcom_core.toml`, extracted core).

## Lost via anchor in the layout script
A via placed with the coverage "+1" lost its anchor because `expr` turned the string into the
number 1, which left one net open at LVS. Fix: the string is passed on unchanged.

## Reference start left the core off at slow_cold
The start-up bench starts the core a third time with a 1 uA kick from the bench, to give the
final currents that the ramp start and the held start are judged against. The kick first went
into vbn, and at slow_cold the core stayed off (0.3 nA). Cause: the kick raised the gates of
xm1 and xm2, but the xm2 cascode xmc2 had no gate drive, so no current reached the pMOS mirror.
Fix: the kick enters at vbnc, the top of the stacked diode.

## Device names in an ngspice loop
A foreach loop over the devices of the constant-gm core built probes such as
`@n.xdut.xbias.$device.nsg13_lv_nmos[gm]`, which ngspice does not expand, since it reads the
dot after the variable as part of its name. Fix: the sums over xm2a to xm2d are written out.

## Start-up on leakage alone
With the start-up device disconnected, the core still started from the zero-current state at tt
(6.6 us) and fast_hot (0.6 us), on about 15 nA of subthreshold current through xmc2 and the four
xm2 devices at zero gate voltage. Only slow_cold stays off (and its 1 us ramp start takes 9.2
us), so the planted fault startup_device_open fails the startup row there alone. Nothing was
changed to make the leakage start harder; the start-up device is what makes the start certain
at every corner.

## Stage-1 pair at L = 1.5 um
A 12/1.5 um stage-1 pair in moderate inversion met the trim-step window but left stage 1 only
25 mV of Vds - Vdsat at fast_hot (vth 1.0 V, level -31.5), against the headroom row's 30 mV.
Cause: at the longer L the threshold is lower, so the same gm/Id comes at a lower Vgs. Fix: 8/1
um, same area, which gives about 20 mV more Vgs - Vdsat and 36 mV of margin there.

## Stage 3 with a weak-inversion pair and small loads
An 8/0.8 um stage-3 pair under 4/0.2 um loads gave 1.08, 2.95 and 4.52 mV of hysteresis at
slow_cold, tt and fast_hot, because the pair device on the latched side went deep into triode.
Fix: a short-L pair (6/0.4 um) that holds its Vgs up, and loads of L = 0.3 um for a lower Vsg.

## Hysteresis not monotonic in the cross-coupled ratio
With the 8/0.4 um pair and 6/0.3 um loads the hysteresis peaked near k = 3.6 and fell steeply
beyond it: a switched width of 16.8 um gave 4.60 mV at slow_cold and 20 um gave 2.59 mV. Fix: k
stays on the rising side at 3.1 (12.6 um switched devices).

## Bias core too small for matching
With 2/1 um devices in the constant-gm core, a threshold mismatch of about 3 mV between xm1 and
xm2 moved every stage current by about 5 %. The gain to stage 2 then spread with a sigma of 0.54,
and the lowest sample hysteresis at slow_cold fell to 4.18 mV. Fix: 6/3 um devices at the same
current per square, which brought that sigma to 0.26 and the lowest sample to 4.57 mV on the
schematic after the last adjustment of k and R_b (4.54 mV with the core extracted).

## A raw offset taken from a transient operating point
One mismatch sample at fast_hot gave a trim range of 20.57 mV, while its found word of +3.5
pointed to a raw offset near 2.9 mV. Cause: at one point of the DC sweep near the trip point,
gmin and source stepping failed and ngspice fell back to a transient operating point with only a
note, which flipped the latch early and read a raw offset of 0.07 mV. The same sweep run alone
read 2.9 mV. Fix: the bench counts these fallbacks, and where a trip-point sweep had one it takes
the trip points from a 2 mV/us ramp instead.

## LU.b missed with the re-sized stage-1 tail
The nine 4/8 um tail-mirror devices of stage 1 in rows of three, with a dummy at each end, made
the block 46 um wide inside its ring, and N+ in the middle rows lay 24.0 um from a substrate tie
(limit 20). Found by `make rules`. Fix: rows of two with the diode on a row of its own in the
middle, which keeps it at the centre of the units; the farthest N+ is now 19.0 um from a tie.

## Ramp stopped at the iref node again
With the extracted core, one of 60 samples of the clean-clone sign-off run (tt, sample 10) stopped
the trimmed-word ramp of the trim bench with a timestep too small at the iref node, although the
bench source there had 100 fF of output capacitance. Fix: 1 pF, which a pad and a real bench
source present anyway. The same ten samples at tt then ran through (`signoff sim
signoff/lipcom.toml trim --corner tt --samples 10`).

## Model trip points at half the hysteresis
The first model put its trip points at the centre plus and minus half the hysteresis, while the
parameter file and the specification take hysteresis as half the distance between the two trip
points. The first model-bench run at tt gave 6.0 mV between the model's trip points against
12.05 mV on the extracted core, and every point of the first S-curve scan triggered 400 times in
400. Fix: the model trips at the centre plus and minus the hysteresis.

## S-curve pulses drifted across the noise updates
The S-curve testbench laid its pulses on a grid of 7.1207 ns, the model's noise interval, but the
model waits whole picoseconds (7.121 ns), so the pulses slid across the noise updates. The counts
went non-monotonic (227, 198, 331, 296) and the fit gave 0.193 mV of noise against 0.204 mV given.
Fix: each pulse waits for the model's own noise update. The fit then gave 0.202 mV.

## Transient operating point in a model-bench sweep
At fast_hot, vth 1.0 V and the DAC off, one point of the up sweep was solved as a transient and
gave an up trip at 0.99395 V where ramps give 1.00895 V. A slow ramp centred on that guess then
missed the trip. Fix: after any fallback both trip points come from a 2 mV/us ramp, refined by a
0.2 mV/us ramp across 0.5 mV on each side, and a trip outside the slow part fails the bench.

## .noise spectrum under another plot name
After other analyses in the same ngspice session, the .noise spectrum of the model bench landed in
plot noise(N-1), not noise1, so the first read found no vector. Fix: the bench reads the name of
the current plot.

## Logic bench ran the wrong scenario
A `case` statement on a `string` does not work in Icarus 13: vvp printed "%cmp/u operand width
mismatch", exited 0, and the `vote` run silently ran the `search` scenario. Fix: an if/else chain,
and the runner fails any run that writes to stderr.

## Logic stress noise too small to matter
At 1.5 mV rms the stress cases never caught a search that decides on a single reading: all ten
noise cases stayed within one step. At 3.0 mV rms two of ten fail that way, while the 127-reading
vote still passes, so the stress cases run at 3.0 mV.

## Flow: global density rules on a block
The first flow run left 15 markers of the kit's KLayout deck, all of them global density and
fill-coverage rules. With metal fill on, the two TopMetal markers cleared and 13 remained
(Activ, GatPoly and Metal1 to Metal5 density, and the 800 um fill-coverage tiles). These rules
hold for a whole chip after its fill, and a 125 um block with no Activ or GatPoly fill cannot meet
them alone (Activ 15 %, GatPoly 10 %, Metal1 15 %). The flow bench prints them as
`density_rule_markers` and leaves them out of `violations`.

## Flow: slack hook called a missing command
The first hook that writes the slack of each corner called `sta::worst_slack_corner`, which this
OpenROAD does not have. Fix: `sta::worst_slack -max|-min -corner NAME`.

## Sign-off run over 30 minutes
The first clean-clone run with the model bench (286219f) took 33.7 minutes on 8 cores. The model
bench also ran at slow_cold and fast_hot for a printed row, and those two runs of about 7 minutes
each started last and made the tail of the spec stage. Fix: the model bench runs at tt only, where
the specification compares the model. The next clean-clone run (145671c) took 26 minutes with the
same figures.

## Trim bench too slow for three more extracted leaves
A trim sample took 72 s at tt and up to 2.3 minutes at the extreme corners, 83 of the 160
CPU-minutes of a sign-off run. Cause: the full-scale mid-points swept +-55 mV at 0.25 mV, and the
trimmed word was ramped over +-12 mV at 2 mV/us throughout. Fix: the full-scale sweeps cover
+-16 mV about the point that a step of 0.82 mV predicts (the whole span only if that misses), the
raw sweep takes 0.2 mV steps, and the ramp runs at 2 mV/us only from 2 to 11 mV either side of
vth. One sample now takes 46 s at tt and about 69 s at slow_cold (two samples on two cores).

## Untrimmed sigma differs between the views
Three draws of 100 samples at tt (`make sigma`, seeds 1 and 2, and the default draw) give 2.00,
2.31 and 2.27 mV with the core extracted and 2.45, 2.71 and 2.45 mV on the schematic; pooled, 2.20
mV (95 % interval 2.04 to 2.40) against 2.54 mV (2.35 to 2.76), so the gap is not statistics alone.
The kit's mismatch model gives every device instance an absolute width and length error besides
its area-scaled threshold term, and the drawn pairs and loads are split into more instances than
the schematic's. For the stage-2 pair device, 200 instances gave 5.58 % current sigma as one
24/0.2 um device with two fingers against 5.05 % as four 6/0.2 um devices. Resistor mismatch was
shown not to depend on the segmentation. The rest of the gap is not traced yet.
With all four leaves drawn, `make sigma SIGMA_SEED=1` gave 2.32 mV (2.03 to 2.69) extracted and
2.71 mV (2.38 to 3.15) on the schematic, a ratio of 0.855 with a probability of 0.12 for one
population.

## DAC reference cascode in triode
At fast_hot, 1.08 V, full scale, vbuc - vbu was 48 mV and the unit sink sat at Vds - Vdsat =
-62 mV, the reference sink at -70 mV. Cause: vbuc was taken from iref through one wide diode above
the legs. Fix: the reference legs are stacked diodes, and vbuc comes from its own leg of the core
current through 24 unit cascodes and about 5 R_b. The reference sink now keeps 53.6 mV and its
cascode 40.8 mV at fast_hot, 1.08 V (schematic operating points).

## Trim step over mismatch at the binary carries
Five samples with the bias as a schematic gave a smallest step of 0.609 mV at fast_hot, vth 1.0 V,
at the carries 15.5 to 16.5 and 7.5 to 8.5. Cause: unit mismatch between the bit groups. Sinks of
0.3/40 um gave 0.638 mV; 0.3/40 um with 16 reference legs gave 0.706 mV but a largest step of
1.028 mV at slow_cold. The 0.3/20 um legs were kept. With the bias extracted the same seeds give
0.689 and 0.995 mV, a different draw, so the rows step_seeds_min and step_seeds_max stand met but
marginal; unit matching about 2.5 times better, or segmented top bits, would close them.

## Abort landing after the fall of trim_en
With a 1 MHz clock a fall of trim_en two clocks before a decision let that decision land 2 us
later, after the output gate had released trig; the new logic-bench cases gave 109 failures.
Cause: the commit waited only for the synchronised stop. Fix: a decision commits only while the raw
trim_en is high.

## Leaf layouts: narrow devices, rings and pads
The 0.3 um generator devices of the DAC failed 564 Metal1 area and 1128 Metal1 spacing checks,
because the generator puts its via beside the gate contact; `mos` now places their vias outside
the diffusion. The output gate's first LVS shorted vdd to vss, because the kit's guard ring paints
its substrate type over its whole box and the outer psub ring was drawn after the nwell ring; the
outer ring is now drawn first. Small Metal1 and Metal2 pads on the output gate and DAC were grown
to the minimum area.

## Trim step over mismatch in the clean-clone run
With all four leaves extracted, the clean-clone sign-off missed step_seeds_min with 0.6446 mV at
fast_hot, sample 2, at the carries 15.5 to 16.5 and -16.5 to -15.5 (the same units on both
signs). Cause: the unit current spread of the 0.3/20 um sinks, about 2.1 % a leg at 59 nA, which
the 31 units of a top-bit carry add up. The kit's mismatch has a large width term, so doubling
the length alone (0.3/40 um, the earlier attempt) gained little. Fix, in two parts: sinks and
reference legs of 0.6/40 um (1.1 % a leg), which gave 0.6543 mV on the same sample with the DAC as
schematic, still marginal; then bits 3 and 4 as three thermometer segments of 8 units, after which
the five samples gave 0.679 to 0.717 mV at fast_hot and at most 0.942 mV at slow_cold (DAC as
schematic, core and bias extracted). The worst step is now at the carry of bit 2 (3.5 to 4.5). With
the DAC drawn and extracted, the clean-clone run of dfb0b59 gave 0.688 mV (fast_hot, sample 3)
and 0.946 mV (slow_cold, sample 4). The segmented map, with its two gates, more end dummies and
spines, takes 13 % more area than the binary map of the same sinks (69,119 against 61,295 um2).

## Step bench guessed two steps back
The step bench's guess for the next balance point was the point before the last, not one step on,
and only its 4 mV window hid this. Found when the window was narrowed to 1 mV: 60 of 62 narrow
sweeps missed. Fix: the guess extrapolates from the last two points; the narrow sweep also runs 20
uV past its span, since its limits reach ngspice rounded to 10 uV and could lose the last point.
With a 3-point sweep a level the bench took 117 s at tt against 130 s before; it now takes 2 points a level.

## CI over its 30 minutes with every leaf extracted
The clean-clone CI took 37 min (2222 s) once the bias, the DAC and the output gate were extracted,
and a spec-only run of signoff/lipcom.toml at six jobs took 35 min 52 s on 12,700 CPU-seconds,
with every core busy throughout. The extracted leaves made every run slower, led by the 60 trim
samples (3,840 s), the trigger (1,590 s) and step (2,190 s) benches. Fixes: the delay and trigger
benches move their input 0.5 us after the operating point instead of 2 us, the trigger, pulse and
hysteresis transients take their largest step from the events that they measure (2, 1 and 20 ns),
and every bench except the two that run .noise uses the KLU solver. KLU gave the same figures to
0.1 uV and took the step bench from 141 to 55 s and a trim sample from 80 to 64 s at one corner.
The clean-clone CI of c63f900, with the step over mismatch at both corners and both thresholds and
the pulses at three recoveries, then took 26 min 41 s, and that of 913edd1 23 min 40 s.

## Compact bias layout: spacing, area and substrate
The first hand-placed draw of the bias failed M2.b at every active reference leg (0.20 um against
0.21 um), because the sink drains were brought up to a vbu bus above the row while the
generator's Metal2 gate strap runs the whole 40 um of the sink and ends 0.2 um from the drain
pad. Fix: the sink drains drop to a second vbu bus over the row's vss tie strip. Three
single-terminal buses (ib1 to ib3) then failed M3.d at 0.06 um2 against 0.144 um2; every bus is
now at least 0.8 um long. The first LVS found an untied substrate (9 nMOS bodies, 2 rppd ends),
because the via stacks from the psub strips to the vss spine had no via3; the stack now includes
via3 where it lands on a spine.

## Segmented DAC layout: a pin off the grid
The first LVS of the segmented DAC found 153 nets against 152 and the sgn inverter's input off
the sgn port. Cause: the inverter's A pin point from the LEF (0.4675 um) fell off the 5 nm grid
once the cell row moved, the 0.2 um via box rounded to 0.195 um, and Magic wrote no via1 cut for
it. Fix: pin points on the 5 nm grid (A at 0.47 um).

## Datasheet plots after the mismatch rows grew
`make datasheet` drew every mismatch sample of the step rows as a nominal trim-level curve, with
wrong labels, and found no pulse run once the pulse folders carried the recovery in their names.
Cause: both plots matched run folders by corner alone. Fix: the trim-level plot skips sample
folders and the pulse plot reads the 20 ns runs.

## Trim step over mismatch at the crossings
At ff_cold_high (ff, 1.32 V, -20 C, low-value passives) the smallest step over five mismatch
samples was 0.636 mV, and the nominal steps ran from 0.670 mV there to 0.922 mV at ss_hot_high.
The step is I_unit/gm1, with I_unit a fixed part of iref and gm1 following 1/R_b, so the rppd
corner alone gives a factor of 1.24 between these two crossings. Operating points at the seven
corners split the rest: the stage-1 tail mirror put 0.99 to 1.085 times the core current into
the pair, because its W/L 4/8 devices gain 2.5 % of current per 100 mV and the tail node follows
vth from 0.36 to 0.69 V while the diode sat at 0.30 to 0.38 V. That moved gm1 by up to 6 %, at
its largest at vth 1.0 V in the fast corners. Fix: the tail devices are W/L 2/16, whose diode sits
at 0.45 to 0.58 V, in the middle of the tail's range, with 1 % per 100 mV. The ratio now stays
within 0.98 to 1.024, and the nominal spread between the two crossings fell from 1.376 (extracted,
last landing) to 1.348 in a `signoff sim` run of the step bench on the schematic.
The DAC mirror (0.977 to 1.017 of 2/17 iref) was left as it is, because its error lowers the
step at slow_cold and raises it at fast_hot, where the resistor corner pushes the other way.

## Stage-2 pair short of headroom at ff_passives_high
At ff_passives_high (ff, 1.08 V, 85 C, high-value passives) the stage-2 pair had 24 to 27 mV of
Vds - Vdsat against the project's 30 mV, and the smaller stage-1 current of the new tail mirror
took away a few mV more at vth 0.75 V. Cause: the pair's drain sits below vdd by the shared
level-shift resistor and its load, both of which grow with the hot current and the high sheet,
while its source follows the stage-1 outputs down by a small hot Vgs. Fix: the level shift went
from 6.3 to 4.2 kOhm (about 35 mV), which left 33 mV at the worst point, now the stage-1 pair at
vth 1.0 V. Hysteresis and delay at slow_cold, where the shift keeps the stage-3 pair saturated,
stayed at 4.81 mV and 15.1 ns on the schematic.

## Step sweep without a first point
One step run at ff_cold_high stopped on "Transient op failed, timestep too small" at the first
point of a 1 mV sweep after a word change. Cause: every DC sweep starts from a new operating
point, and gmin and source stepping both failed at that word. Fix: a sweep that fails is tried
again over the next, wider span, which starts from another input. The run then finished.

## Trim step mismatch at the DAC carries
The nominal step moves by about 1.34 times between the crossing corners ff_cold_high and
ss_hot_high (1.32 V), so the carries' unit mismatch has little of the 0.65 to 1.0 mV window left.
One extracted sample lost 6.5 % of a step at a carry of bit 2, where 4 units were swapped for 3.
Cause: the step at a carry is the difference of the groups that switch, so its mismatch grows with
the units that change (7 at a bit-2 carry, 15 at a carry of the 8-unit segments). Fix: bit 0 stays
one unit and bits 1 to 4 are decoded into 15 thermometer segments of 2 units, so the worst carry
compares 2 units with 1 and switches 3. The decoder is made of kit NOR2, AOI21 and NAND2 cells,
each with an inverter for the true enable. Each row now holds two segments and needs four enable
tracks instead of six, so the DAC shrank to 318.5 by 214.4 um (68,275 against 69,119 um2).
With the DAC extracted, the step bench over five mismatch samples at vdd 1.32 V gave:

| Corner | vth | Smallest step | Largest step |
|---|---|---|---|
| ff_cold_high | 0.75 V | 0.670 mV | 0.767 mV |
| ff_cold_high | 1.0 V | 0.666 mV (sample 2, level 1.5 to 2.5) | 0.761 mV |
| ss_hot_high | 0.75 V | 0.876 mV | 0.969 mV (sample 4, level 30.5 to 31.5) |
| ss_hot_high | 1.0 V | 0.862 mV | 0.953 mV |

The nominal circuit at tt gave 0.781 to 0.817 mV.

## Model error at large trim levels
The model row rose to 0.449 mV at tt on the netlists of 5034f48, and the same bench gave 0.701 mV
at slow_cold. The model bench was run at each corner with `signoff sim`, and the error of every
check point, which the bench now writes to its model_trips.txt and its log, gives this trace:

| Netlists | Corner | Worst | Where | From the centre | From the hysteresis |
|---|---|---|---|---|---|
| 5034f48 | tt | 0.449 mV | vth 0.78 V, level +31, down trip | 0.325 mV | 0.124 mV |
| 5034f48 | slow_cold | 0.701 mV | vth 0.78 V, level +31, down trip | 0.425 mV | 0.276 mV |
| d0c252a | tt | 0.301 mV | vth 0.78 V, level +31, down trip | 0.175 mV | 0.126 mV |
| d0c252a | slow_cold | 0.451 mV | vth 0.78 V, level +31, down trip | 0.200 mV | 0.251 mV |
| d0c252a | fast_hot | 0.251 mV | vth 0.78 V, level +31, down trip | 0.200 mV | 0.051 mV |

The words of levels -27 and +31 carried the error at both check thresholds, while levels +4 and -9
stayed within 0.1 mV. Two terms that the model left out add up on that down trip. The trim step
grows as vth falls, because the stage-1 tail mirror loses current as its drain follows vth down and
the pair's gm follows the tail current. The step table was taken at 0.875 V only, and its step fell
1.3 to 1.6 % short of the step at 0.78 V on 5034f48, and 0.7 to 0.9 % on d0c252a, whose longer tail
mirror about halved that term. The input hysteresis also grows towards full scale, because the trim
imbalance of the stage-1 pair lowers its gm and so A1. At level 31.5 it is 2.1 % above the DAC-off
hysteresis at tt, 5.6 % at slow_cold and up to 1.1 % at fast_hot, and the model used the DAC-off
figure at every level. The half-off interpolation was not a cause, since level +4 sits at the carry
of bit 2 and was within 0.05 mV, and neither was DAC settling or the bench's probe source, since
every trip point comes from DC sweeps. Runs of the netlists from before the DAC and the bias were
drawn (0.399 mV) were not made.

Fix: the model now scales the DAC-off hysteresis by a table over the levels, and both level tables
have rows at the five fit thresholds, interpolated in vth. The bench takes all 64 levels at 0.875 V
and levels -31.5, -15.5, +15.5 and +31.5 at the other thresholds, whose difference from the 0.875 V
row is spread linearly over the levels. Each level comes from one DC sweep of the stage-2 output,
which does not depend on the latch. Stage 3 switches where that output reaches its own trip levels,
and the DAC-off trip sweeps give those levels at each threshold. At tt this put the trip points of
five words within 0.03 mV of latch sweeps, which take three to six times as long. A first try
scaled the hysteresis by the stage-1 gain at each balance point, and it gave 3.1 % at full scale
against the 2.1 % of the trip points, because these lie 6 mV from the balance point on a curved
transfer.

With both terms the model bench gives 0.025 mV at tt, 0.032 mV at slow_cold and 0.034 mV at fast_hot
on d0c252a, which is the resolution of the 0.05 mV sweep steps. The bench also got cheaper, from 381
to 404 CPU seconds a corner to 257 (tt), 293 (slow_cold) and 273 s (fast_hot). It runs under KLU,
with its .noise in a second ngspice under the default solver. Its trip-point sweeps start 1 mV
outside the expected band instead of 2.5 mV, with a wider sweep if a trip point lies outside, and
the stretch and trim-delay transients last 0.5 us instead of 1 us. The project row model_corners
holds the model within 0.5 mV at slow_cold and fast_hot, and it has not been through a clean-clone
CI run yet.

## Sign-off run over 30 minutes with the model at three corners
The clean-clone run of fdf3a94 took 31 min 55 s. Cause: signoff queues runs in row order, the
project's rows after the locked ones, and the new model row at slow_cold and fast_hot stood last,
so its two runs of about six minutes started at minute 18 and ran alone for the last six minutes.
The crossing rows also ran at their first corner only, because a sample row without a corner list
runs at the first corner alone. Fix: the model row comes first among the project's rows, and the
crossing rows name both corners. The clean-clone run of 440d2df took 29 min 56 s, with ten more
step runs. Continuation sweeps of the step bench (the word stepped through B sources inside one DC
sweep) were tried outside the product to save the operating point that every new word costs, but
a continued point took 0.14 s against about 1 s for a new one, so 8 points a level were no faster
and the bench was left as it is.

## Stage-1 tail mirror beyond LU.b
With the tail devices at W/L 2/16 the stage-1 nMOS block grew to about 70 by 70 um inside one
ring, and our own LU.b measurement found N+ 34.5 um from a substrate tie, where 20 um is the limit.
Cause: the long tail rows widened the block, and its centre lay far from the ring. Fix: the tail
mirror is a block of its own with its own ring; the farthest N+ is now 18.5 um from a tie, and LVS
and DRC are clean. The core grew from 15,498 to 19,838 um2.

## Array crosstalk through the output edges
With all eight channels on one vth line and the output gates on the analog supply, six aggressors
releasing together moved a victim's v(in) - v(vthl) by 0.321 mV at tt and 0.271 mV at fast_hot
(the project's limit is 0.2 mV), although no victim toggled. Cause: the six trig loads (200 fF each)
discharge through the shared vss line within a nanosecond, the victim's local vss bounces by about
0.4 mV, and the 2 pF filter capacitor, held against that vss, carries the bounce onto vthl. Fix:
the output gate and the read-back inverter of each channel take their own supply lines (vddo and
vsso), which meet vdd and vss only at the pads. The shift fell to 0.089 to 0.106 mV at tt.

## No aggressor fired at vth 0.75 V
A pulse from the 1.0 V baseline to 0.72 V with a 2 ns fall and a 30 ns exponential recovery is
under a 0.75 V threshold for about 4 ns, while the comparator needs about 17 ns at 30 mV overdrive,
so none of the six aggressors fired and the crosstalk row could not test that threshold. Fix: each
aggressor pulse holds its depth for 25 ns, the delay limit, before it recovers.

## Array operating point at slow_cold
At slow_cold neither gmin nor source stepping found the operating point of the eight-channel array,
and ngspice's transient fallback, at its 100 ns default step, stopped on a timestep too small. The
array at tt needed source stepping. Fix: the array decks set `optran 1 1 1 1n 2u 0`, a 1 ns step
over 2 us, which settles the array with every latch well away from its trip point.

## Hysteresis run stopped at the iref node
With the threshold filter in the channel, the hysteresis deck at slow_cold, 1.32 V, vth 0.75 V
stopped 26 us into its ramp on a timestep too small at the iref node, in the clean-clone run of
31881a8. Cause: the deck drove iref from an ideal current source with nothing else on the node, as
the command benches had stopped doing (scripts/fixture.py puts 1 pF there). Fix: the deck has
1 pF at iref too, for a pad and a real source. The run then gave 4.773 mV. The array's crosstalk
bench needed 10 pF at iref for the same trouble at slow_cold. The far-channel step bench, which
stopped the same way at slow_cold with vth 1.0 V, has 10 pF too; that run is not part of CI and
was not repeated.

## Far-channel step from operating points
The far-channel step bench first took each level's balance from DC sweeps on the reduced array
(all eight DACs, the shared references, one whole channel), with the core-less channels' pair
current as two ideal sinks. Under KLU the operating point failed gmin and source stepping, the
transient fallback took 70 to 230 s when it worked, and sweep points after a word change fell back
to full operating points. The ideal sinks also took about 30 Newton iterations a time point during
start-up, since they pull the load nodes without bound. Fix: the stand-ins keep stage 1's own pair
with both gates on vth and its tail mirror, and the bench runs one transient in which a servo moves
channel 7's input to balance its stage-1 outputs at each of the 64 levels.

## Whole-array run did not finish
`make whole8` (extracted, tt, two mismatch samples) ran for 2 h 29 min on one thread a sample and
was stopped with no result. Cause: eight extracted channels over 135 us of simulated time cost far
more than the estimate scaled from the single channel's whole run, and about 40 minutes of it ran
at the lowest priority beside CI. Not fixed yet; the schematic view is the next attempt.
