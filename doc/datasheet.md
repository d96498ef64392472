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
settles within 5 us of the supply reaching 90 % of its value (start-up bench, worst case 4.98 us at
slow_cold with a 100 us ramp). The DAC reference (vbu) is charged by iref alone through every DAC
sink gate and takes longer, at most 7.73 us (fast_hot, 1 us ramp). `rst_n` is asynchronous and active low. It clears the trim word to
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
4. Lower `trim_en`. `trig` stays low for a further 95 to 133 ns (the stretch of the output gate,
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

The threshold reaches the comparator through a filter of 100 kOhm rppd and 2 pF MIM capacitor,
so a step on `vth` settles to 0.3 mV within about 1 us. The filter keeps the charge that a firing
comparator pulls from its vth side on its own capacitor, which matters when several channels
share one threshold line (see the eight-channel array below).

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| in | analog in | 0.72 to 1.03 V | preamplifier pulse on a 1.0 V baseline, 2 kOhm source |
| vth | analog in | 0.75 to 1.0 V | threshold, through an on-chip filter of 100 kOhm and 2 pF (200 ns) to the vth gate and both trim-mode switches |
| iref | current in | 1 uA into the pin | reference of the trim DAC |
| clk | digital in | 40 MHz at most | clock of the trim search |
| rst_n | digital in | active low, asynchronous | clears the trim word and the search |
| trim_en | digital in | high = trim mode | a rising edge starts the search, a fall ends trim mode and aborts an unfinished search |
| trig | digital out | CMOS, up to 200 fF | high while in is below the threshold, with hysteresis |
| done | digital out | CMOS | high once a search has completed its six decisions |
| vdd, vss | supply | 1.08 to 1.32 V | one supply, -20 to 85 C |

## Electrical characteristics

All figures come from one clean-clone `.ci/run` of commit 40ed91e, in which every configuration ended SIGNOFF PASS. Corners are tt (1.2 V, 27 C),
slow_cold (ss, 1.08 V, -20 C, resistors and capacitors high) and fast_hot (ff, 1.08 V, 85 C, low).
Where a row names supplies or thresholds, min and max are taken over those as well, and typical is
tt at 1.2 V. The core, the bias, the DAC and the output gate are the extracted layout (capacitance
only), and the kit's standard cells are their schematics.

| Parameter | Conditions | Min | Typ | Max | Unit |
|---|---|---|---|---|---|
| Delay, in crossing vth to trig | 30 mV overdrive, vth 1.0 V, 200 fF, 1.08 to 1.32 V | 14.3 | 17.5 | 22.0 | ns |
| Hysteresis | vth 0.75 and 1.0 V, 1.08 to 1.32 V | 4.77 | 6.22 to 6.27 | 8.06 | mV |
| Hysteresis over mismatch | vth 0.98 V, 20 samples a corner | 4.68 | | 8.33 | mV |
| Offset before trim, sigma | tt, 100 samples (`make sigma`) | | see below | | mV |
| Offset after trim | vth 0.98 V, 20 samples a corner | | | 0.68 | mV |
| Signed residual after trim, mean plus and minus 3 sigma | 20 samples a corner | -0.89 | | 0.84 | mV |
| Trim range, each sample | 20 samples a corner | 22.8 | | 28.0 | mV |
| Trim step, over the 63 steps | vth 0.75 and 1.0 V | 0.737 | 0.781 to 0.817 | 0.900 | mV |
| Trim step over mismatch, every step of 5 samples | slow_cold and fast_hot, vth 0.75 and 1.0 V | 0.715 | | 0.938 | mV |
| Trim step over mismatch, every step of 5 samples | ff_cold_high and ss_hot_high (1.32 V), vth 0.75 and 1.0 V | 0.659 | | 0.951 | mV |
| Supply power, trim at full scale | tt, trig low | | 69.8 | | uW |
| Input-referred noise (estimate from .noise) | normal mode, 2 kOhm source | 0.149 | 0.167 | 0.189 | mV rms |
| Noise seen by a trim decision (estimate from .noise) | trim mode | 0.140 | 0.156 | 0.176 | mV rms |
| Start-up settling of the stage bias | 1 and 100 us supply ramps, and from zero current | 0.39 | 1.78 | 4.98 | us |
| DAC reference settling | 1 us supply ramp | | 7.73 | | us |
| Output stretch after trim_en falls | tt | | 109 | | ns |
| Smallest clean photomultiplier pulse | vth 20 mV below the baseline, 20 ns recovery | | 46 | 50 | mV deep |
| Smallest clean photomultiplier pulse | vth 20 mV below the baseline, 30 ns recovery | | 43 | 43 | mV deep |
| Smallest clean photomultiplier pulse | vth 20 mV below the baseline, 50 ns recovery | | 40 | 40 | mV deep |
| Model trip points against the transistors | thresholds and words not used for the fit | | 0.025 (tt) | 0.069 | mV |

While trig is high, stage 3's output mirror carries about the stage-3 tail current, so the supply
power is higher than the power row's figure: 89.2 uW at tt with the word at level +31.5 and in 60 mV below
vth. That figure is from one run outside CI, `signoff sim signoff/lipcom.toml power --corner tt
--at vth=0.98,1.06` on commit a7e7ceb, whose netlists are those of 40ed91e (core, DAC, bias and
output gate extracted). The power deck holds in at 1.0 V; the same run gives 69.8 uW at vth 0.98 V,
and trig stayed low and high in the two runs (a measure added to a copy of each run's deck).

The noise figures are estimates: ngspice has no periodic noise analysis and its devices are
silent in transient, so both come from .noise at the stage-2 output referred to the input. The
specification compares the model at tt, and the project row model_corners holds it to the same
0.5 mV at slow_cold (0.032 mV in this run) and fast_hot (0.069 mV). The model carries the change of
the trim step with vth and that of the hysteresis with the trim level.

The offset sigma before trim in the sign-off run is 2.64 mV from 20 samples at tt, which carries a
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
noise on, and the error function fitted to it. The fit returns 0.182 mV of noise where the model
was given 0.185 mV, and an offset within 0.004 mV of the given one (tt):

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

The release point lies up to 9.0 mV above `vth`: the largest hysteresis over the mismatch samples
(8.33 mV) plus the largest residual offset (0.68 mV). With five sigma of input noise (0.94 mV at
fast_hot) on top, `vth` must sit at least 10.0 mV below the input's baseline. With less, `trig`
can stay high after a pulse, since the input never returns above the release point, or toggle on
the noise of the baseline.

A pulse must reach past the trigger point for long enough to flip the comparator, and the 14 to
22 ns delay sets how far. With a 2 ns fall and `vth` 20 mV below the baseline, every pulse from
46 mV deep (26 mV past vth) triggers once and releases cleanly at every corner with a 20 ns
exponential recovery. With a 30 ns recovery the same holds from 43 mV deep (23 mV past vth), and
with a 50 ns recovery from 40 mV deep (20 mV past vth), at every corner (pulse bench, depths 10 to
250 mV). No pulse chattered. Before the threshold filter was added the channel caught pulses
from 40 mV (30 ns) and 36 mV (50 ns) at tt, in the clean-clone run of 440d2df. The cause of the
3 to 4 mV was not traced. A likely one is the charge that the moving stage-1 tail pulls from the
filtered threshold while the comparator has not yet flipped.

The trim step scales with `iref`. The steps lie between 0.738 and 0.900 mV at 1 uA without
mismatch, between 0.715 and 0.938 mV over the mismatch samples at slow_cold and fast_hot and
between 0.659 and 0.951 mV at the crossings ff_cold_high and ss_hot_high, so `iref` must stay within
about 0.99 to 1.05 uA to keep every step inside the specification's 0.65 to 1.0 mV window. This
range is scaled from the step bench and was not simulated.

The headroom bench keeps the core's pairs and tail mirrors, the DAC's unit sinks and cascodes,
the iref reference legs and the bias mirror legs at least 30 mV inside saturation at vth 0.75 and
1.0 V and 1.08 to 1.32 V, with the trim at full scale and at plus and minus 1/2 (38.5 mV at
worst, a pair device at fast_hot, 1.08 V, vth 1.0 V, level -31.5). No run was made
with `in` outside 0.72 to 1.03 V.

## Eight-channel array (LIPCOM8)

LIPCOM8 holds eight channels and one set of shared references, with one threshold pin for all of
them and one trim search that trims every channel at once. A channel (spice/lipcom_channel.sp) is
the single channel's core, DAC, output gate and read-back inverter, plus a local threshold filter.
The shared references are one constant-gm core with its start-up, which hands every channel its
three stage tail currents (spice/lipcom8_bias.sp), and one iref mirror whose vbu and vbuc run to
all eight DACs (spice/lipcom8_iref.sp). The single channel `lipcom` is the same channel with its
own bias, and its figures above are those of that top.

```
          iref --> iref mirror (17 legs) --vbu, vbuc, on vssd-----------+-----------+--- ... ---+
 constant-gm core + start-up --> 24 tail currents, one line each ------+-|----------+-|-- ... ---+
 vth pin --> shared line --> [100 kOhm, 2 pF] in every channel --> vthl -+-|-|--------+-|-|- ... --+
                                                                         v v v        v v v       v
   in[0] --> [ channel 0: core, DAC, output gate ] --> trig[0]   ...   in[7] --> [ channel 7 ] --> trig[7]
                 cmp[7:0] --> lipcom8_trim (one clock and decision counter, eight votes and words) --> done
```

### Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| in[7:0] | analog in | 0.72 to 1.03 V | one preamplifier pulse a channel, 1.0 V baseline, 2 kOhm source |
| vth | analog in | 0.75 to 1.0 V | one threshold for every channel, 2 kOhm source |
| iref | current in | 1 uA into the pin | the one reference of the eight DACs |
| clk, rst_n, trim_en | digital in | as in the single channel | one rise of trim_en trims all eight channels |
| trig[7:0] | digital out | CMOS, up to 200 fF each | one trigger a channel |
| done | digital out | CMOS | high once every channel has its word |
| vdd, vss | supply | 1.08 to 1.32 V | one supply, -20 to 85 C |

### Threshold filter
Each channel's vth gate and both trim-mode switches sit behind 100 kOhm of rppd with 2 pF of MIM
capacitor to ground (a 200 ns pole). A firing channel pulls 3 to 5 fC out of the vth side of its
pair, and the filter keeps that charge on the channel's own capacitor instead of the shared line.
The channel then sees its own threshold dip by about 1.6 mV (by hand) while it is triggered
anyway, and the shared line dipped by 0.46 to 0.78 mV at the far taps with six channels firing
(crosstalk bench). A step on the vth pin settles within about 1 us to 0.3 mV. By hand the filter
adds a kT/C of about 45 uV rms at the vth gate. The .noise figure at tt stayed at 0.167 mV to three
digits, where 45 uV would add about 6 uV, and that was not traced.

### Floorplan
The channels stand side by side at a 330 um pitch (the drawn DAC is 318.5 um wide) with the
references and the pads in the middle of the row, between channels 3 and 4. Channels 0 and 7 are
farthest from the references, 1,230 um away. The shared lines run along the row:

```
  <--- 330 um --->                          <- 150 ->
 +---------------+-------+-------+-------+-----------+-------+-------+-------+---------------+
 |   channel 0   |  ch1  |  ch2  |  ch3  |references |  ch4  |  ch5  |  ch6  |   channel 7   |
 | DAC, core,    |       |       |       | bias, iref|       |       |       |               |
 | output gate,  |       |       |       | pads, star|       |       |       |               |
 | filter        |       |       |       |           |       |       |       |               |
 +---------------+-------+-------+-------+-----------+-------+-------+-------+---------------+
 == vdd, vss, vddo, vsso: TopMetal1 10 um (0.59 Ohm a pitch) ================================
 -- vssd, DAC sinks and reference legs: Metal5 4 um (7.3 Ohm a pitch), meets vss at the star --
 -- vth: Metal3 1 um; vbu, vbuc: Metal3 0.5 um; trim_en: Metal2 0.3 um ----------------------
 -- 24 tail-current lines, Metal2 0.3 um, from the references to each channel --------------
```

spice/lipcom8.sp carries these lines as resistors between the channel taps and as cparasitic
loads, from the kit's sheet resistance at 27 C (TopMetal1 18, Metal2 to Metal5 88 mOhm/sq). The
DAC sinks and the reference legs return on vssd, which carries no other current, so the ground
difference between the reference legs and the farthest DAC stays small. The output gates and
read-back inverters take their own lines (vddo, vsso), since the edges of six triggers switching
together bounced the analog ground by about 0.4 mV when they shared it, and a quiet channel's
filter capacitor is held against that ground. The wiring is estimated and not drawn.

### Trim sequence
The array search (rtl/lipcom8_trim.sv) runs the single channel's six decisions on one clock and
decision counter, with a synchroniser, vote counter and word for each channel. Before the first
decision it waits 2,400 clocks, because vbu carries 521 sink gates (about 89 pF) and only iref
charges it after power-up. The wait is counted on every rise of trim_en, so a trim always takes
the same time:

| Clock | Settle wait | First DAC decision votes from | done |
|---|---|---|---|
| 40 MHz | 60.0 us | 69.7 us | 98.5 us (3,939 clocks) |
| 1 MHz | 2.40 ms | 2.79 ms | 3.94 ms |

An abort is safe at every clock from 1 to 40 MHz, as in the single channel, during the wait too.
The array logic bench checks this with eight real-number models.

The wait comes from the array start-up bench, which ramps the supply with all eight DACs at the
trial word of magnitude bit 4 and follows the current of the far DACs (channels 0 and 7). That
current stays within 1 % of its final value from 42.0 us after the supply reaches 90 % at tt,
33.7 us at slow_cold and 46.7 us at fast_hot with a 1 us ramp, and from 16 to 27 us with a 100 us
ramp. The first DAC decision at 69.7 us leaves a factor of 1.49 over the slowest, and the unit
current is then at most 0.11 % from its final value. The array logic bench holds the search to
that 46.7 us.

### Results

Every figure below comes from the signoff/lipcom8.toml part of the clean-clone `.ci/run` of
commit 40ed91e with an empty HOME, which ended SIGNOFF PASS for the array (its rows took 415 s on
8 cores and its planted fault 3 s). The core, the DAC and the output gate are the
extracted layout in every transistor row. The shared references, the threshold filter, the wiring
and the kit's standard cells are schematic.

| Row | Conditions | Limit | Result | Where |
|---|---|---|---|---|
| crosstalk: victim toggles plus aggressors that did not fire | six aggressors to 0.72 V (2 ns fall, 25 ns at depth, 30 ns recovery), victims 1 mV inside their band, vth 0.75 and 0.97 V, every corner | 0 | 0 | every run, all six aggressors fired |
| crosstalk shift: largest move of a victim's v(in) - v(vthl) | same runs | at most 0.2 mV | 0.149 mV | fast_hot, vth 0.75 V (0.076 to 0.117 mV elsewhere) |
| delay, all eight inputs stepping 30 mV across vth together | vth 1.0 V, 200 fF each, worst of 16 edges | at most 25 ns | 21.77 ns | slow_cold (17.15 ns at tt, 14.48 ns at fast_hot) |
| power a channel, shared references counted in | tt, 1.2 V, every trim at full scale, every trig low | at most 64 uW | 62.92 uW | tt (503.4 uW for the array) |
| largest trim step of channels 0 and 7 | slow_cold, vth 0.75 V, other words at full scale | at most 1.0 mV | 0.885 mV | both channels |
| smallest trim step of channels 0 and 7 | fast_hot, vth 1.0 V, other words at full scale | at least 0.65 mV | 0.716 mV | both channels |
| far DAC current error at the first DAC decision | 1 and 100 us supply ramps, every corner | at most 1 % | 0.106 % | fast_hot, 1 us ramp |
| array logic bench, failed checks | 14 runs, eight real-number models, aborts at 1 and 40 MHz, power-up with trim_en high, clock stopped | 0 | 0 of 5,334 | |
| largest residual in the array logic bench | ideal comparators with offsets over the trim range | at most 1 mV | 0.400 mV | |
| outputs unknown after reset (RTL) | | 0 | 0 | |
| routing and DRC violations of the array search in the OpenROAD flow | 40 MHz | 0 | 0 | |
| setup and hold slack, slow and fast, 5 % derate | 40 MHz | at least 0 | 12.24 ns, 0.100 ns | |

The step rows run without mismatch. On the same corners the single channel's step is 0.738 to
0.900 mV without mismatch and 0.715 to 0.938 mV over five mismatch samples, so the array takes
about 2.9 % off the narrowest step at fast_hot (0.716 against 0.738 mV) and 1.6 % off the widest
at slow_cold (0.885 against 0.900 mV). At fast_hot 20.4 nA of iref goes into the 521 gates on vbu
instead of the reference legs (1.5 nA at slow_cold), which takes about 2 % off every unit, and the
far DACs' vssd sits 0.23 to 0.25 mV above the reference legs. Scaled by those factors, which was
not simulated, the single channel's mismatch extremes would become about 0.694 and 0.923 mV.

The planted fault `settle_wait_short` (a settle wait of 310 clocks, the single channel's vbu
settling) is caught by the array logic bench. In the array start-up bench it leaves the far DAC
current 19.6 % short at its first decision at fast_hot.

With one aggressor (`make crosstalk8`, on commit cc85df4, which has the same netlists and crosstalk
bench) no victim toggled at any corner or threshold, the aggressor fired every time, and the shift
was 0.025 to 0.042 mV with the shared line dipping 0.08 to 0.13 mV at the victims' taps.

### Whole array with the search in the loop
`make whole8` runs benches/whole8.sp: the whole array with the array search in Icarus through
d_cosim, at tt, two mismatch samples (seed 1), with the core, the DAC and the output gate
extracted. The supply ramps from zero in 1 us, trim_en is high from 3 to 103 us, and every input
is then ramped 15 mV either side of vth at 2 mV/us to find each channel's trip points. It prints
each channel's trim level and its residual, the centre of its two trip points less vth.

The one run made so far, on the netlists of cc85df4 (the same as those of 40ed91e), did not
finish. Its two samples ran for 2 h 29 min on one thread each, about 40 minutes of it at the
lowest priority beside a CI run, and were then stopped, so no word or residual was recorded. An
earlier start on the netlists before the output gates got their own supply lines was stopped
after 33 minutes for the same reason. The schematic view (`--schematic`) is the one to try next,
since an eight-channel transient ran about 1.5 times faster on the schematics than extracted.
