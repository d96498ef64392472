# LIPCOM trigger comparator datasheet

LIPCOM compares the negative-going pulse of a silicon-photomultiplier preamplifier with a
threshold and raises a CMOS trigger while the input is below it. It is built in IHP SG13G2 at
1.2 V, one instance per channel. Hysteresis is made inside the comparator (a cross-coupled load in
its third stage), so the output never toggles while the input stays inside the band. A
sign-magnitude current DAC in the first-stage loads trims the input offset, and an on-chip
successive-approximation search sets its six-bit word with the input disconnected and both gates
at the threshold. After trim the residual offset is at most 1 mV.

## Operation

### Power-up and reset
The bias is a self-biased constant-gm core with its own start-up circuit, and needs no enable. It
settles within 5 us of the supply reaching 90 % of its value (start-up bench, worst case 4.80 us at
slow_cold with a 100 us ramp). The DAC reference (vbu) is charged by iref alone through every DAC
sink gate and takes longer, at most 7.75 us (tt, 1 us ramp). `rst_n` is asynchronous and active low. It clears the trim word to
sign 0, magnitude 0 and half off, which leaves the DAC off, and clears `done`. Hold it low until
the supply is in range. Its inputs may be unknown before and during reset, and every output of
the search is defined on the first clock after the release (logic bench, reset test).

Without a search the comparator works untrimmed, with the offset spread given below.

### Trim sequence
1. Raise `trim_en` at least 5 us after power-up, with `clk` running (40 MHz at most). The first
   decision that uses the DAC votes from 9.7 us after the rise at 40 MHz, by when the DAC
   reference has settled. From then
   on `in` is disconnected, both input gates see `vth`, hysteresis is off and `trig` is held low.
   The preamplifier may keep running.
2. The search starts three clocks after the rise (two synchroniser stages and the edge register).
   It takes six decisions of 256 clocks each: the sign with the DAC off, then magnitude bits 4 to 0.
   Each decision is a majority vote over the comparator's last 127 readings of the 256.
3. `done` rises about 1540 clocks after `trim_en` (38.5 us at 40 MHz). The word is then held,
   with the half-unit cell on, so the trimmed level lies within half a step of the offset.
4. Lower `trim_en`. `trig` stays low for a further 90 to 127 ns (the stretch of the output gate,
   model bench at the three corners) while the comparator resettles, and is valid after that.

A slower clock gives each decision more time and is allowed. The clock may also stop during a
search and restart, and the search carries on where it stopped. A new rise of `trim_en` starts a
new search from the DAC-off state.

If `trim_en` falls before `done`, the search aborts at once, without waiting for a clock. The bit
under trial is dropped, the half cell turns on, the decided bits are held and `done` stays low. A
decision commits only while `trim_en` itself is still high, so a fall even one clock before the end
of a decision leaves the word as it was, at any clock from 1 to 40 MHz (logic bench).

### Normal mode
`trig` is high while `in` is below the trigger point and returns low once `in` rises above the
release point:

| Trip point | Level |
|---|---|
| trigger (in falling) | vth + offset - hysteresis |
| release (in rising) | vth + offset + hysteresis |

Hysteresis is half the distance between the two trip points, as the specification defines it.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| in | analog in | 0.72 to 1.03 V | preamplifier pulse on a 1.0 V baseline, 2 kOhm source |
| vth | analog in | 0.75 to 1.0 V | threshold |
| iref | current in | 1 uA into the pin | reference of the trim DAC |
| clk | digital in | 40 MHz at most | clock of the trim search |
| rst_n | digital in | active low, asynchronous | clears the trim word and the search |
| trim_en | digital in | high = trim mode | a rising edge starts the search, a fall ends trim mode and aborts an unfinished search |
| trig | digital out | CMOS, up to 200 fF | high while in is below the threshold, with hysteresis |
| done | digital out | CMOS | high once a search has completed its six decisions |
| vdd, vss | supply | 1.08 to 1.32 V | one supply, -20 to 85 C |

## Electrical characteristics

All figures come from one clean-clone `.ci/run` of commit 440d2df. Corners are tt (1.2 V, 27 C),
slow_cold (ss, 1.08 V, -20 C, resistors and capacitors high) and fast_hot (ff, 1.08 V, 85 C, low).
Where a row names supplies or thresholds, min and max are taken over those as well, and typical is
tt at 1.2 V. The core, the bias, the DAC and the output gate are the extracted layout (capacitance
only), and the kit's standard cells are their schematics.

| Parameter | Conditions | Min | Typ | Max | Unit |
|---|---|---|---|---|---|
| Delay, in crossing vth to trig | 30 mV overdrive, vth 1.0 V, 200 fF, 1.08 to 1.32 V | 14.1 | 17.3 | 21.9 | ns |
| Hysteresis | vth 0.75 and 1.0 V, 1.08 to 1.32 V | 4.76 | 6.21 to 6.26 | 8.04 | mV |
| Hysteresis over mismatch | vth 0.98 V, 20 samples a corner | 4.43 | | 8.43 | mV |
| Offset before trim, sigma | tt, 100 samples (`make sigma`) | | see below | | mV |
| Offset after trim | vth 0.98 V, 20 samples a corner | | | 0.64 | mV |
| Signed residual after trim, mean plus and minus 3 sigma | 20 samples a corner | -0.98 | | 0.90 | mV |
| Trim range, each sample | 20 samples a corner | 23.0 | | 28.5 | mV |
| Trim step, over the 63 steps | vth 0.75 and 1.0 V | 0.737 | 0.781 to 0.817 | 0.900 | mV |
| Trim step over mismatch, every step of 5 samples | slow_cold and fast_hot, vth 0.75 and 1.0 V | 0.723 | | 0.972 | mV |
| Trim step over mismatch, every step of 5 samples | ff_cold_high and ss_hot_high (1.32 V), vth 0.75 and 1.0 V | 0.667 | | 0.972 | mV |
| Supply power, trim at full scale | tt | | 69.8 | | uW |
| Input-referred noise (estimate from .noise) | normal mode, 2 kOhm source | 0.149 | 0.167 | 0.189 | mV rms |
| Noise seen by a trim decision (estimate from .noise) | trim mode | 0.140 | 0.156 | 0.176 | mV rms |
| Start-up settling of the stage bias | 1 and 100 us supply ramps, and from zero current | 0.39 | 1.78 | 4.96 | us |
| DAC reference settling | 1 us supply ramp | | 7.73 | | us |
| Output stretch after trim_en falls | tt | | 109 | | ns |
| Smallest clean photomultiplier pulse | vth 20 mV below the baseline, 20 ns recovery | | 46 | 50 | mV deep |
| Smallest clean photomultiplier pulse | vth 20 mV below the baseline, 30 ns recovery | | 40 | 43 | mV deep |
| Smallest clean photomultiplier pulse | vth 20 mV below the baseline, 50 ns recovery | | 36 | 40 | mV deep |
| Model trip points against the transistors | thresholds and words not used for the fit | | 0.025 (tt) | 0.034 | mV |

The noise figures are estimates: ngspice has no periodic noise analysis and its devices are
silent in transient, so both come from .noise at the stage-2 output referred to the input. The
specification compares the model at tt, and the project row model_corners holds it to the same
0.5 mV at slow_cold (0.032 mV in this run) and fast_hot (0.034 mV). The model carries the change of
the trim step with vth and that of the hysteresis with the trim level.

The offset sigma before trim in the sign-off run is 2.62 mV from 20 samples at tt, which carries a
standard error of about 16 %. `make sigma` gives the figure from 100 samples a view. It was not run
again after the core and the DAC were redrawn, so the table below is from the earlier leaves, with
the same stage-1 pair:

| View | Samples | Mean | Sigma | 95 % interval of sigma |
|---|---|---|---|---|
| all four leaves extracted | 100 | -0.21 mV | 2.32 mV | 2.03 to 2.69 mV |
| schematic | 100 | +0.14 mV | 2.71 mV | 2.38 to 3.15 mV |

This is `make sigma SIGMA_SEED=1` on the netlists of dfb0b59. The extracted view is 0.855 of the
schematic's, and a test of the ratio gives a probability of 0.12 that both come from one
population, so this draw alone does not separate the views. Three earlier draws, made when only
the core was drawn, did separate them when pooled (doc/failures.md). Both estimates are below the
specification's stretch limit of 3 mV, though the schematic's interval reaches 3.15 mV.

The trim search (rtl/lipcom_trim.sv) runs at 40 MHz through the kit's OpenROAD flow, routed with
no violation. The worst setup slack is 13.39 ns and the worst hold slack 0.096 ns over the slow and
fast corners with a 5 % derate. It takes 252 standard cells on a die of 15,942 um² (flow bench).
The drawn leaves take 19,838 um² (core), 68,275 um² (DAC), 28,782 um² (bias) and 1,042 um²
(output gate).

## Curves

Trip points at the three corners and three supplies, against the threshold (hysteresis bench, word
at level +1/2):

![Trip points](datasheet_trip_points.png)

The input that balances stage 1 at each of the 64 trim levels, and the step between adjacent
levels (step bench). The two grey lines are the specification's step window:

![Trim levels](datasheet_trim_levels.png)

Delay against overdrive, taken on the transistors for the model's parameter file (model bench):

![Delay](datasheet_delay.png)

Trigger probability as the model's threshold is scanned across its trigger point with its input
noise on, and the error function fitted to it. The fit returns 0.187 mV of noise where the model
was given 0.189 mV, and an offset within 0.001 mV of the given one:

![S-curve](datasheet_scurve.png)

Offset of each mismatch sample before trim (DAC off) and the signed residual after trim (trim
bench):

![Offsets](datasheet_offsets.png)

Photomultiplier pulses of rising depth, with the threshold 20 mV below the baseline and 20 ns
recovery (pulse bench):

![Pulses](datasheet_pulses.png)

Layouts of the four leaves: the core (stages one to three and the input switch), the DAC, the
bias and the output gate, each to its own scale:

![Core layout](lipcom_core_layout.png)

![DAC layout](lipcom_dac_layout.png)

![Bias layout](lipcom_bias_layout.png)

![Output gate layout](lipcom_nor_layout.png)

## Application limits

The release point lies up to 9.3 mV above `vth`: the largest hysteresis over the mismatch samples
(8.68 mV) plus the largest residual offset (0.58 mV). With five sigma of input noise (0.96 mV at
fast_hot) on top, `vth` must sit at least 10.3 mV below the input's baseline. With less, `trig`
can stay high after a pulse, since the input never returns above the release point, or toggle on
the noise of the baseline.

A pulse must reach past the trigger point for long enough to flip the comparator, and the 13 to
21 ns delay sets how far. With a 2 ns fall and `vth` 20 mV below the baseline, every pulse from
46 mV deep (26 mV past vth) triggers once and releases cleanly at every corner with a 20 ns
exponential recovery. With a 30 ns recovery the same holds from 40 mV deep (20 mV past vth) at tt
and fast_hot and from 43 mV at slow_cold, and with a 50 ns recovery from 36 mV deep (16 mV past
vth) at tt and slow_cold and from 40 mV at fast_hot (pulse bench, depths 10 to 250 mV). No pulse
chattered.

The trim step scales with `iref`. The steps lie between 0.723 and 0.903 mV at 1 uA without
mismatch and between 0.688 and 0.946 mV over the mismatch samples, so `iref` must stay within
about 0.95 to 1.05 uA to keep every step inside the specification's 0.65 to 1.0 mV window. This
range is scaled from the step bench and was not simulated.

The headroom bench keeps the core's pairs and tail mirrors, the DAC's unit sinks and cascodes,
the iref reference legs and the bias mirror legs at least 30 mV inside saturation at vth 0.75 and
1.0 V and 1.08 to 1.32 V, with the trim at full scale and at plus and minus 1/2 (35.4 mV at
worst, a pair device of stage 1 or 2 at fast_hot, 1.08 V, level -31.5). No run was made
with `in` outside 0.72 to 1.03 V.
