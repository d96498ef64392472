# LIPCOM

LIPCOM is a per-channel trigger comparator with hysteresis and an on-chip offset trim for a
silicon-photomultiplier readout chip, in IHP SG13G2 at 1.2 V. It compares the negative-going
preamplifier pulse with a threshold and raises a CMOS trigger while the input is below it. A
sign-magnitude current DAC in the first-stage loads, set by a successive-approximation search,
trims the residual input offset to at most 1 mV.

```
 in  --[input switch]--> stage 1 --> stage 2 --> stage 3 --+-- cmp_n --> NOR --> trig (200 fF)
 vth -[RC]-'  ^           ^ rppd loads           ^         |             ^
              | trim_en   | trim_p, trim_n       | hysteresis off        | trim_en, stretched 100 ns
              |           |                      | in trim mode          |   on its falling edge
              |        current DAC <-- sgn, mag[4:0], half --+           |
              |                                              |     kit inverter (cmp)
              |                     trim search (SystemVerilog) <------+ <-- clk, rst_n, trim_en; --> done
 bias: constant-gm core (rppd R_b) --> stage tails; iref --> low-voltage cascode mirror --> DAC unit
```

The three stages form the usual continuous-time comparator with internal positive feedback:
two resistively loaded nMOS pairs, then a pair whose cross-coupled pMOS load gives the
hysteresis. The stage-1 pair runs in moderate inversion, so it carries the full-scale trim
imbalance without losing gain and stays saturated at the top of the input range; stage 2 and the
stage-3 pair run in weak inversion. The stage tails come from a self-biased constant-gm core whose
devices run at the stage-1 pair's current per square, so the pair's gm follows 1/R_b and every
gain is close to a ratio of rppd resistors. The stage-1 tail mirror is long (W/L 2/16) so that
its diode sits in the middle of the tail node's range over vth, and the pair's current stays
within 2.5 % of its share of the core current. The DAC unit is
a fixed fraction of iref, so one trim step (I_unit/gm1) moves mainly with the rppd sheet. Bit 0 of
the magnitude is one unit, and bits 1 to 4 are decoded into 15 thermometer segments of 2 units
(segment k is on when mag[4:1] >= k). The worst carry then swaps one segment for the bit-0 unit, 2
units against 1, which keeps the step inside its window over unit mismatch at the crossings of the
corners as well. In trim
mode both input gates see vth, the switched half of the cross-coupled load is off, and the
search reads the comparator through a kit inverter. Each of its six decisions waits 256 clocks
and is a majority vote over the last 127 of them.

## Results

Every figure below comes from one clean-clone `.ci/run` of commit 40ed91e with an empty HOME
(`make check`, which runs `signoff run` on signoff/lipcom.toml, signoff/lipcom8.toml,
signoff/lipcom_core.toml and signoff/lipcom_crossings.toml). Every configuration ended SIGNOFF
PASS, and the run took 37 min 19 s on 8 cores, against the 30-minute aim. An earlier clean-clone
run of 31881a8 gave the same figures, except that one hysteresis run (slow_cold, 1.32 V, vth
0.75 V) stopped there on a timestep too small at the iref node, before the hysteresis deck got
1 pF at iref as the command benches have. All four leaves
are the extracted layout (capacitance only) in every figure. Only the kit's standard cells (the
DAC's inverters and decoder gates, the read-back inverter and the benches' word buffers) stay
schematic, which is why signoff calls the figures "met on the schematic". Each row is the worst
value over tt, slow_cold and fast_hot and the supplies and thresholds that the row names. The trim
rows take 20 mismatch samples at each corner. doc/datasheet.md gives the same run as min, typical
and max, with its curves.

| Row | Limit | Worst | Where | Netlist | Status |
|---|---|---|---|---|---|
| delay at 30 mV overdrive, 1.0 V common mode, into 200 fF | at most 25 ns | 22.03 ns | slow_cold, 1.08 V | extracted | met |
| hysteresis, vth 0.75 and 1.0 V, 1.08 to 1.32 V | 4 to 9 mV | 4.77 mV (greatest 8.06 mV) | slow_cold, 1.32 V, vth 0.75 V | extracted | met |
| trigger errors at 30 mV overdrive over the threshold range | 0 | 0 | every corner | extracted | met |
| offset after trim | at most 1.0 mV | 0.68 mV | tt, sample 2 | extracted | met |
| trim range | at least 20 mV | 22.83 mV | fast_hot, sample 14 | extracted | met |
| power with full-scale trim, trig low | at most 140 uW | 69.8 uW | tt | extracted | met |
| model trip points against the transistors | within 0.5 mV | 0.025 mV | tt | model against extracted | met |
| smallest trim step | at least 0.65 mV | 0.737 mV | fast_hot, vth 1.0 V | extracted | met |
| largest trim step | at most 1.0 mV | 0.900 mV | slow_cold, vth 0.75 V | extracted | met |
| chatter, toggles with +-3 mV noise inside the band | 0 | 0 | every corner | extracted | met |
| start-up settling, 1 and 100 us ramps and from zero current | at most 20 us | 4.98 us | slow_cold, 100 us ramp | extracted | met |
| whole circuit with the search in the loop | 0 errors | 0 | every corner | extracted | met |
| logic bench of the search, failed checks (RTL) | 0 | 0 of 3953 | 164 runs | RTL | met |
| outputs unknown after reset (RTL) | 0 | 0 | | RTL | met |
| routing and DRC violations of the search in the OpenROAD flow | 0 | 0 | | routed search (flow) | met |
| setup slack at 40 MHz, slow and fast, 5 % derate | at least 0 | 13.39 ns | | routed search (flow) | met |
| hold slack, slow and fast, 5 % derate | at least 0 | 0.096 ns | | routed search (flow) | met |
| offset sigma before trim (stretch) | at most 3 mV | 2.64 mV (20 samples) | tt | extracted | met |
| input-referred noise from .noise (stretch) | at most 0.3 mV | 0.189 mV | fast_hot | extracted | met |
| core delay, signoff/lipcom_core.toml | at most 25 ns | 21.98 ns | slow_cold | extracted core, lipcom_core.toml | met |

While trig is high, stage 3's output mirror carries about the stage-3 tail current, so the supply
power is higher than the power row's figure: 89.2 uW at tt with the word at level +31.5. That
figure alone comes from another run, outside CI, which doc/datasheet.md names under Electrical
characteristics.

Since the last landing the channel has a threshold filter (100 kOhm and 2 pF) in front of its
vth gate, and its blocks sit one level down, in lipcom_channel. The delay at slow_cold rose by
0.1 ns and the hysteresis moved by at most 0.02 mV. The smallest clean pulse with 30 and 50 ns
recovery rose by 3 to 4 mV (doc/datasheet.md, Application limits). The mismatch rows are a new draw of the same seeds on these netlists
(offset sigma 2.64 mV against 2.62 mV, smallest step over mismatch at slow_cold and fast_hot
0.715 mV against 0.723 mV). The model row at fast_hot rose from 0.034 to 0.069 mV, still well
inside 0.5 mV, and its cause was not traced. `make sigma` was not run again on these netlists.

Rows of the project's own, from the same run:

| Row | Limit | Worst | Where | Netlist |
|---|---|---|---|---|
| model trip points at the extreme corners | within 0.5 mV | 0.069 mV | fast_hot (0.032 mV at slow_cold) | model against extracted |
| late trim decisions | 0 | 0 | every corner and sample | extracted |
| headroom, smallest Vds - Vdsat of the pairs, tail mirrors, DAC units, reference legs and bias mirror legs | at least 30 mV | 38.5 mV | fast_hot, 1.08 V, vth 1.0 V | extracted |
| hysteresis of every mismatch sample | 4 to 9 mV | 4.68 to 8.33 mV | slow_cold and fast_hot | extracted |
| loop gain of the constant-gm core | at most 0.75 | 0.513 | fast_hot | extracted |
| DAC reference (vbu) settled after power-up | at most 14.7 us | 7.73 us | fast_hot, 1 us ramp | extracted |
| smallest trim step over 5 mismatch samples, slow_cold and fast_hot, vth 0.75 and 1.0 V | at least 0.65 mV | 0.715 mV | fast_hot, vth 1.0 V, sample 1 | extracted |
| largest trim step over 5 mismatch samples, slow_cold and fast_hot, vth 0.75 and 1.0 V | at most 1.0 mV | 0.938 mV | slow_cold, vth 0.75 V, sample 2 | extracted |
| smallest trim step over 5 mismatch samples, ff_cold_high and ss_hot_high (1.32 V), vth 0.75 and 1.0 V | at least 0.65 mV | 0.659 mV | ff_cold_high, vth 1.0 V, sample 1 | extracted |
| largest trim step over 5 mismatch samples, ff_cold_high and ss_hot_high (1.32 V), vth 0.75 and 1.0 V | at most 1.0 mV | 0.951 mV | ss_hot_high, vth 0.75 V, sample 2 | extracted |
| whole circuit with three mismatch samples at tt | 0 errors | 0 | | extracted |
| photomultiplier pulses, 10 to 250 mV deep, 20, 30 and 50 ns recovery, vth 20 mV below the baseline | 0 errors | 0 | every corner | extracted |
| smallest clean pulse past vth (stretch) | at most 30 mV | 30 mV (16 to 23 mV at 30 and 50 ns) | slow_cold, 20 ns recovery | extracted |
| signed residual after trim, mean plus and minus 3 sigma (stretch) | within 1.0 mV | -0.89 to 0.84 mV | tt and fast_hot | extracted |

The trim step keeps inside its window over the seven corners and the mismatch samples, with
1.4 % left at the low end on this draw (0.659 mV at ff_cold_high, against 0.667 mV on the last
landing's draw) and 4.9 % at the top. Three changes of the last landing got it there: the stage-1 tail mirror at W/L 2/16, which holds the pair's current to its share of the core
current within 2.5 % over vth, the DAC's magnitude bits 1 to 4 as 15 thermometer segments of 2
units, so that the worst carry compares 2 units with 1, and R_b trimmed to centre the step. The
rppd corner still moves the step by a factor of 1.24 between the crossings, since the unit
current is a fixed part of iref while gm1 follows 1/R_b. doc/crossings.md has the other crossings.

The same run gives LVS matched and zero DRC errors for all four leaves: the core (19,838 um2), the
DAC (68,275 um2), the bias (28,782 um2) and the output gate (1,042 um2). Our own measurement of
LU.b and of the wide-metal spacing finds no violation on any leaf. The six planted faults are
caught:

| Fault | Kind | Caught by |
|---|---|---|
| stage-3 switched load wired as diodes (schematic and layout) | circuit | row hysteresis |
| start-up device left open (schematic and bias layout) | circuit | row startup, at slow_cold, the only corner where the core does not start on leakage |
| one unit missing from the DAC's segment 8 of 2 units (schematic and layout) | circuit, moves the model's step table | row trim_step_min |
| a dummy's gate on a signal net | layout | LVS |
| the trial bit kept in the registered word on an abort | logic | row logic_bench |
| the array search's settle wait cut to the single channel's 310 clocks (signoff/lipcom8.toml) | logic | row array_logic |

The model bench fits the model's parameter file from the extracted transistors at its corner
(DAC-off trip points at five thresholds, the trip-centre shift and hysteresis of all 64 levels at
0.875 V and of four levels at the other thresholds, the trim-mode offset, delay at four
overdrives, the output stretch and the noise from .noise) and compares the model with the
transistors at thresholds of 0.78 and 0.97 V and five words with half off, none of them used for
the fit. It runs at tt for the specification's row and at slow_cold and fast_hot for the project
row model_corners, and took 421 to 447 s a corner in the CI run. Its S-curve scan with
the model's noise on returns 0.182 mV of noise and 0.004 mV of offset at tt, where the model was
given 0.185 mV and 0 mV.

The search (rtl/lipcom_trim.sv) goes through the stock OpenROAD flow at 40 MHz in 252 standard
cells (3,671 um2 of cells) on a die of 15,942 um2 with a core of 7,887 um2. The violation count
holds the detailed router's markers, nets that fail the antenna check, and the markers of the
kit's KLayout deck. It leaves out the deck's 13 global density and fill-coverage markers (Activ,
GatPoly, Metal1 to Metal5 and the 800 um tiles), which the flow bench prints as
`density_rule_markers`. Those rules hold for a whole chip after its fill, and a block of 125 um
with no Activ or GatPoly fill cannot meet them alone. The kit's own DRC runner keeps them apart in
the same way (`--no_density`). The flow's own `make lvs` fails as installed and is not run, so the
search has no LVS of its own.

The signed residual after trim splits into the trim-mode offset that the search leaves (within
half a step, at most 0.37 mV) and the difference between the trim-mode and normal-mode offsets,
which has a sigma of 0.16 to 0.18 mV over the samples of each corner. The trim bench prints both
for every sample (`trim_mode_mv`, `mode_difference_mv`).

The noise figure is an estimate from .noise (ngspice has no periodic noise analysis and its
devices are silent in transient). It is the output noise at the stage-2 output from 1 kHz to
10 GHz over the low-frequency gain to that node, with the 2 kOhm source resistor kept silent.
The same bench prints the noise that a trim decision sees (`trim_noise_mv`, 0.14 to 0.18 mV).
The rppd model was checked to make thermal noise in .noise (19.5 nV/rtHz for 23 kOhm, as 4kTR
gives).

The 20-sample sigma of the offset row is a small draw. `make sigma` runs 100 samples at tt in the
extracted and the schematic view and prints each sigma with its 95 % interval; doc/datasheet.md
records its last run and doc/failures.md the earlier draws.

Everything that is not met yet stands in `signoff/pending` with its figure and reason (at this
commit it holds only parts not built yet: the compact DAC, the array's drawn channel tile and its
drawn shared references), and
`doc/failures.md` keeps the design failures met on the way. The crossings of the ranges are in
doc/crossings.md, with every leaf drawn.

## Layout

Every leaf is drawn by its own short Magic script from the kit's device generators, and the
shared geometry helpers (units, rectangles, vias, the device cells) are in layout/geometry.tcl.

| Leaf | Script | Size | Matching |
|---|---|---|---|
| lipcom_core | layout/lipcom_core.tcl | 130.1 x 152.5 um | stage-1 and stage-2 pairs as common-centroid quads with dummies, rppd loads interdigitated in four segments with dummy ends, stage 3's diode and cross-coupled loads in one common-centroid row, the stage-1 tail mirror (W/L 2/16) with its diode in the middle of its rows, every block in its own ring |
| lipcom_dac | layout/lipcom_dac.tcl | 318.5 x 214.4 um | 16 rows of two unit slots. The two units of every segment sit point-symmetric about the array centre, segments k and 16 - k share a row pair, and bit 0 and the half cell sit on either side of the centre. Every row ends in dummy sinks, and the decoder's kit cells sit in one row under the array |
| lipcom_bias | layout/lipcom_bias.tcl | 291.5 x 98.7 um | the constant-gm pair in one common-centroid row with dummies, R_b with dummy ends, the pMOS mirror and cascode legs in rows with dummies, and the 17 iref legs in four rows drawn with the DAC unit's own device calls |
| lipcom_nor | layout/lipcom_nor.tcl | 31.3 x 33.3 um | NOR and stretch inverters of own transistors, with the stretch rppd and MOS capacitor |

The DAC places the kit's inverter, NOR2, NAND2 and AOI21 cells as they are, so LVS compares them
with the kit's own netlist. The wiring between leaves is not drawn. spice/lipcom_channel.sp
carries it as cparasitic loads from a floorplan with the DAC beside stage 1, the bias below both and
the output gate on the right of the core, at 0.1 fF/um of route. The channel's threshold filter
(100 kOhm of rppd and 2 pF of MIM capacitor in front of the vth gate and both trim-mode switches)
is not drawn either and is simulated on its schematic. `make datasheet` draws the pictures
of the leaves (layout/render.py) into doc/.

![Core layout](doc/lipcom_core_layout.png)

## Eight-channel array

LIPCOM8 (spice/lipcom8.sp) puts eight channels on one threshold pin and one set of shared
references. A channel (spice/lipcom_channel.sp) is the core, the DAC, the output gate, the
read-back inverter and a local threshold filter of 100 kOhm rppd and 2 pF MIM capacitor, which
carries the vth gate and both trim-mode switches. The single channel `lipcom` is that channel with
its own bias and stays the product that the specification signs off. The shared references are
one constant-gm core with its start-up and 24 tail-current legs (spice/lipcom8_bias.sp) and one
iref mirror whose vbu and vbuc run to all eight DACs (spice/lipcom8_iref.sp). The DAC sinks and
the reference legs return on a ground line of their own (vssd), and the output gates and
read-back inverters on their own supply lines (vddo, vsso). All three meet the main supply only at
the pads, in the middle of the row. The array search rtl/lipcom8_trim.sv trims all eight channels
at once on one clock and decision counter, after a settle wait of 2,400 clocks for the shared vbu.
doc/datasheet.md has more on the threshold filter, the floorplan and the trim sequence.

```
          iref --> iref mirror (17 legs) --vbu, vbuc, on vssd-----------+-----------+--- ... ---+
 constant-gm core + start-up --> 24 tail currents, one line each ------+-|----------+-|-- ... ---+
 vth pin --> shared line --> [100 kOhm, 2 pF] in every channel --> vthl -+-|-|--------+-|-|- ... --+
                                                                         v v v        v v v       v
   in[0] --> [ channel 0: core, DAC, output gate ] --> trig[0]   ...   in[7] --> [ channel 7 ] --> trig[7]
                 cmp[7:0] --> lipcom8_trim (one clock and decision counter, eight votes and words) --> done
```

| Pin | Direction | Level | Function |
|---|---|---|---|
| in[7:0] | analog in | 0.72 to 1.03 V | one preamplifier pulse a channel, 1.0 V baseline, 2 kOhm source |
| vth | analog in | 0.75 to 1.0 V | one threshold for every channel, 2 kOhm source |
| iref | current in | 1 uA into the pin | the one reference of the eight DACs |
| clk, rst_n, trim_en | digital in | as in the single channel | one rise of trim_en trims all eight channels |
| trig[7:0] | digital out | CMOS, up to 200 fF each | one trigger a channel |
| done | digital out | CMOS | high once every channel has its word |
| vdd, vss | supply | 1.08 to 1.32 V | one supply, -20 to 85 C |

The channels stand at a 330 um pitch with the references and pads in the middle of the row, and
spice/lipcom8.sp carries the shared lines of this floorplan as resistors and loads:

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

A trim of the whole array takes 3,939 clocks, 98.5 us at 40 MHz and 3.94 ms at 1 MHz, of which
2,400 clocks are the settle wait before the first decision.

signoff/lipcom8.toml holds the array's own rows at its three corners (tt, slow_cold and fast_hot,
from the locked signoff/lipcom8.limits.toml). The core, the DAC and the output gate are the
extracted layout, and the shared references, the threshold filter and the wiring between blocks
are schematic (the wiring as resistors and cparasitic loads from the floorplan).

The array's rows, from the signoff/lipcom8.toml part of the same clean-clone run of 40ed91e
(SIGNOFF PASS, 418 s of its 37 min 19 s):

| Row | Limit | Worst | Where | Netlist |
|---|---|---|---|---|
| crosstalk, six aggressors to 0.72 V, victims 1 mV inside their band: toggles plus aggressors that did not fire | 0 | 0 | every corner, vth 0.75 and 0.97 V | core, DAC, output gate extracted; references, filter, wiring schematic |
| crosstalk shift of a victim's v(in) - v(vthl) | at most 0.2 mV | 0.149 mV | fast_hot, vth 0.75 V | core, DAC, output gate extracted; references, filter, wiring schematic |
| delay with all eight firing at 30 mV overdrive | at most 25 ns | 21.77 ns | slow_cold | core, DAC, output gate extracted; references, filter, wiring schematic |
| power a channel, shared references counted in, every trim at full scale, every trig low | at most 64 uW | 62.92 uW | tt | core, DAC, output gate extracted; references, filter, wiring schematic |
| trim step of the far channels 0 and 7 | 0.65 to 1.0 mV | 0.716 to 0.885 mV | fast_hot, vth 1.0 V and slow_cold, vth 0.75 V | DACs and one core extracted; references and stand-ins schematic |
| far DAC current error at the first DAC decision, 1 and 100 us ramps | at most 1 % | 0.106 % | fast_hot, 1 us ramp | DACs extracted; references and stand-ins schematic |
| array logic bench, eight real-number models (RTL) | 0 failures | 0 of 5,334 checks | 14 runs | RTL and real-number model |
| largest residual in the array logic bench | at most 1 mV | 0.400 mV | | RTL and real-number model |
| outputs unknown after reset (RTL) | 0 | 0 | | RTL |
| array search in the OpenROAD flow at 40 MHz: violations, setup and hold slack | 0, at least 0, at least 0 | 0, 12.24 ns, 0.100 ns | slow and fast, 5 % derate | routed search (flow) |

The planted fault `settle_wait_short` (the search waits only the single channel's 310 clocks) is
caught by the array logic bench, which holds the first DAC decision to the 46.7 us that the far
DACs' current needs at fast_hot. The array search takes 1,193 standard cells on a die of 55,352 um2.

## Commands

| Command | What it does |
|---|---|
| `make` | compiles the search for d_cosim and runs the whole circuit at the typical corner: power-up, reset, the trim search, then pulses on the input; prints the trim word found and the error count |
| `make check` | builds everything from source (both searches and the four leaf layouts), measures LU.b and the wide-metal spacing on every leaf, runs the measurement tests, runs `signoff run` on every configuration in `signoff/` (lipcom, lipcom8, lipcom_core and lipcom_crossings, which also run the model, logic and flow benches), then prints `signoff/pending` |

`make layout` and `make rules` run the layout steps alone. `make model` runs the model bench at tt
and leaves the parameter file at build/model/lipcom_model.txt, where rtl/lipcom_model.sv looks for
it by default. `make flow` runs the OpenROAD flow alone, `make datasheet` draws the datasheet's
plots from the last sign-off run (it needs matplotlib) and the leaf pictures, `make sigma` gives
the untrimmed sigma from 100 samples in each view, and `make crossings` runs each block's
shortest bench and the headroom bench at the four crossing corners, then the step over mismatch at
the two crossings that CI leaves out (doc/crossings.md).

For the array, `make logic8` and `make flow8` run the array search's logic bench and its flow
alone, `make crosstalk8` runs the crosstalk bench with a single aggressor at the three corners
and both thresholds, and `make whole8` runs the whole array with the array search in the loop at
tt on two mismatch samples. Neither of the last two is part of CI, and doc/datasheet.md records
both (the one run of `make whole8` did not finish in 2 h 29 min).

CI (`.ci/run`) installs what it uses and calls `make check`.

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| in | analog in | 0.72 to 1.03 V | preamplifier pulse on a 1.0 V baseline |
| vth | analog in | 0.75 to 1.0 V | threshold |
| iref | current in | 1 uA into the pin | reference of the trim DAC |
| clk | digital in | 40 MHz at most | clock of the trim search |
| rst_n | digital in | active low | clears the trim word and the search |
| trim_en | digital in | high = trim mode | a rising edge starts the search; while high, in is disconnected, hysteresis is off and trig is low; a fall aborts an unfinished search |
| trig | digital out | CMOS, 200 fF | high while in is below the threshold, with hysteresis |
| done | digital out | CMOS | high once a search has completed its six decisions |
| vdd, vss | supply | 1.08 to 1.32 V | one supply, -20 to 85 C |

The analog top `lipcom` (spice/lipcom.sp) brings out the DAC word (sgn, mag0 to mag4, half) and
the read-back `cmp`; the search `lipcom_trim` (rtl/lipcom_trim.sv) drives the word from clk,
rst_n, trim_en and cmp.

| File | Contents |
|---|---|
| spice/lipcom_core.sp, lipcom_stage1.sp, lipcom_stage2.sp, lipcom_stage3.sp | stages one to three with the trim-mode input switch |
| spice/lipcom_bias.sp | constant-gm core, start-up, stage bias mirrors, iref mirror |
| spice/lipcom_dac.sp | one unit for bit 0, 15 thermometer segments of 2 units for bits 1 to 4 with their decoder, and the half cell, steered by sgn |
| spice/lipcom_nor.sp | output NOR with the trim_en stretch |
| spice/lipcom_channel.sp | one channel: core, DAC, output gate, read-back inverter and threshold filter |
| spice/lipcom.sp | the single-channel analog top, a channel with its own bias |
| spice/lipcom8.sp, lipcom8_bias.sp, lipcom8_iref.sp | the eight-channel array with its shared lines, the shared constant-gm core with 24 tail legs, the shared iref mirror |
| rtl/lipcom_trim.sv | trim search |
| rtl/lipcom8_trim.sv | array search, eight channels on one clock and decision counter |
| rtl/lipcom_model.sv | real-number model of the analog top, read from a parameter file |
| flow/ | both searches' OpenROAD settings and constraints, and the run script (`sh flow/run.sh lipcom8` for the array) |
| layout/lipcom_core.tcl, lipcom_dac.tcl, lipcom_bias.tcl, lipcom_nor.tcl, geometry.tcl | Magic scripts that draw the four leaves from the kit's device generators (`make layout`) |
| layout/add_extblock.py, layout/render.py | EXTBlock over the rppd bodies, which Magic leaves out; the picture below |
| benches/ | plain ngspice decks, one per row, and the Icarus testbenches of the logic and model benches |
| scripts/ | the step, trim, headroom, model, logic and flow benches, the array's step, start-up, crosstalk and logic benches with the reduced array of scripts/array_fixture.py, their measurements (trip points, error-function fit, flow reports), our own measurement of two layout rules, and the datasheet plots |
| crossings/lipcom.toml | the four crossing corners of `make crossings` |
| records/lipcom.toml, records/lipcom8.toml | the benches of `make sigma` and `make whole8`, outside CI |
| doc/ | datasheet and its plots, design review, design failures, crossings record, core layout picture |

## Tools

The project needs ngspice 45 with libngspice and the XSPICE code models, Icarus Verilog (with
ngspice's ivlng shim for d_cosim), OpenROAD-flow-scripts under `$FLOW_HOME` with Yosys (read_slang)
and KLayout, Python 3 with pytest (matplotlib for `make datasheet` only), the IHP SG13G2 PDK under `$PDK_ROOT`,
and `signoff`, the sign-off command installed on the machine. Only a last line of SIGNOFF PASS
from `signoff run` is signed off. SIGNOFF OPEN means that every failure is on the pending list.

Every bench runs ngspice's KLU solver, which takes the extracted leaves two to three times faster
than the default, except the noise bench and the model bench's noise run, which keep the default
solver because .noise gives wrong results under KLU. The model bench starts that run as a second
ngspice, since a loaded circuit cannot change its solver.

The whole-circuit bench clocks the search with an XSPICE digital oscillator (d_osc) rather than an
analog source through a resistor. The clock reaches only the logic, never an analog node, and an
analog clock made the transistor run about ten times longer than its four-minute budget.
