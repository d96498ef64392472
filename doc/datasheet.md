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
settles within 5 us of the supply reaching 90 % of its value (start-up bench, worst case 4.96 us at
slow_cold with a 100 us ramp). `rst_n` is asynchronous and active low. It clears the trim word to
sign 0, magnitude 0 and half off, which leaves the DAC off, and clears `done`. Hold it low until
the supply is in range. Its inputs may be unknown before and during reset, and every output of
the search is defined on the first clock after the release (logic bench, reset test).

Without a search the comparator works untrimmed, with the offset spread given below.

### Trim sequence
1. Raise `trim_en` at least 5 us after power-up, with `clk` running (40 MHz at most). From then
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

All figures come from one `make check` run on a clean clone of commit 286219f. Corners are tt
(1.2 V, 27 C), slow_cold (ss, 1.08 V, -20 C, resistors and capacitors high) and fast_hot (ff,
1.08 V, 85 C, low). Where a row names supplies or thresholds, min and max are taken over those as
well, and typical is tt at 1.2 V. Stages one to three are the extracted layout (capacitance only);
the bias, DAC, output gate and kit cells are schematics with estimated wire loads.

| Parameter | Conditions | Min | Typ | Max | Unit | Netlist |
|---|---|---|---|---|---|---|
| Delay, in crossing vth to trig | 30 mV overdrive, vth 1.0 V, 200 fF, 1.08 to 1.32 V | 12.1 | 15.1 | 19.4 | ns | core extracted |
| Hysteresis | vth 0.75 and 1.0 V, 1.08 to 1.32 V | 4.74 | 6.19 to 6.23 | 7.99 | mV | core extracted |
| Hysteresis over mismatch | vth 0.98 V, 20 samples a corner | 4.54 | | 8.74 | mV | core extracted |
| Offset before trim, sigma | tt, 20 samples | | 1.73 | | mV | core extracted |
| Offset after trim | vth 0.98 V, 20 samples a corner | | 0.50 (tt, worst) | 0.64 | mV | core extracted |
| Signed residual after trim, mean plus and minus 3 sigma | 20 samples a corner | -0.93 | | 0.87 | mV | core extracted |
| Trim range, each sample | 20 samples a corner | 22.0 | 23.4 (tt, least) | 28.2 | mV | core extracted |
| Trim step, over the 63 steps | vth 0.75 and 1.0 V | 0.716 | 0.761 to 0.808 | 0.917 | mV | core extracted |
| Supply power, trim at full scale | tt | | 67.8 | | uW | core extracted |
| Input-referred noise (estimate from .noise) | normal mode, 2 kOhm source | 0.164 | 0.185 | 0.209 | mV rms | core extracted |
| Noise seen by a trim decision (estimate from .noise) | trim mode | 0.154 | 0.172 | 0.194 | mV rms | core extracted |
| Start-up settling | 1 and 100 us supply ramps, and from zero current | 0.34 | 1.94 | 4.96 | us | schematic bias |
| Output stretch after trim_en falls | | 90 | 103 | 127 | ns | schematic output gate |
| Smallest clean photomultiplier pulse | vth 20 mV below the baseline | | 40 | | mV deep | core extracted |
| Model trip points against the transistors | held-out thresholds and words | | 0.40 (tt) | 0.70 (slow_cold) | mV | model and core extracted |

The noise figures are estimates: ngspice has no periodic noise analysis and its devices are
silent in transient, so both come from .noise at the stage-2 output referred to the input. The
model-agreement figures at slow_cold (0.70 mV) and fast_hot (0.35 mV) come from the same run,
which still ran the model bench at the extreme corners. The specification compares the model at
tt only, where it is within its 0.5 mV. The model's parameter file has no change of the trim step
with vth and none of the hysteresis with the trim level, and those two leave the largest
differences at slow_cold.

The trim search (rtl/lipcom_trim.sv) runs at 40 MHz through the kit's OpenROAD flow, routed with
no violation. The worst setup slack is 13.50 ns and the worst hold slack 0.093 ns over the slow and
fast corners with a 5 % derate. It takes 242 standard cells on a die of 15,728 um² (flow bench).
The drawn core is 15,498 um².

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
noise on, and the error function fitted to it. The fit returns 0.202 mV of noise where the model
was given 0.204 mV, and an offset 0.003 mV from the given one:

![S-curve](datasheet_scurve.png)

Offset of each mismatch sample before trim (DAC off) and the signed residual after trim (trim
bench):

![Offsets](datasheet_offsets.png)

Photomultiplier pulses of rising depth, with the threshold 20 mV below the baseline (pulse bench):

![Pulses](datasheet_pulses.png)

Core layout (stages one to three, input switch):

![Core layout](lipcom_core_layout.png)

## Application limits

The release point lies up to 9.4 mV above `vth`: the largest hysteresis over the mismatch samples
(8.74 mV) plus the largest residual offset (0.64 mV). With five sigma of input noise (1.05 mV at
fast_hot) on top, `vth` must sit at least 10.5 mV below the input's baseline. With less, `trig`
can stay high after a pulse, since the input never returns above the release point, or toggle on
the noise of the baseline.

A pulse must reach past the trigger point for long enough to flip the comparator. With a 2 ns
fall and a 30 ns exponential recovery and `vth` 20 mV below the baseline, pulses 40 mV deep (20 mV
past vth) and deeper trigger once and release cleanly at every corner, and pulses 36 mV deep or
less do not trigger (pulse bench, depths 10 to 250 mV). No pulse chattered.

The trim step scales with `iref`. The steps lie between 0.716 and 0.917 mV at 1 uA, so `iref`
must stay within about 0.91 to 1.09 uA to keep every step inside the specification's 0.65 to
1.0 mV window. This range is scaled from the step bench and was not simulated.

The headroom bench keeps every pair and tail mirror of the core at least 30 mV inside saturation
at vth 0.75 and 1.0 V with the trim at full scale (33.5 mV at worst, fast_hot). No run was made
with `in` outside 0.72 to 1.03 V.
