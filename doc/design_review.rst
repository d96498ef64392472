Design review
=============

The plan was read by reviewers who had only the specification and the plan, and each finding
below was worked through by hand before any circuit existed. The table keeps what was found, how
the design answers it, and the test or run in this project that covers it. Cases 10 and 11 come
from a second reading of the plan and were checked with the first-cut circuit. Cases 12 to 20
come from a reading of the first cut and of its clean-clone sign-off run, block by block. Cases
21 to 28 come from a reading of the second landing, with more mismatch draws, 100-sample offset
runs in both views, the DAC's operating points at 1.08 V and pulses near the application limit.
Cases 29 to 32 come from a reading of the array plan, and cases 33 to 37 from a reading of the
drawn leaves, with the step over mismatch and the headroom bench run at the crossings of the ranges
and another draw of the trim rows. Cases 38 to 41 come from a second reading of the array plan,
with its budgets worked on operating points of the landed netlists. The array's rows are in
signoff/lipcom8.toml.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 26 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Stage tails from a Widlar branch on the fixed iref keep gm·R_b = ln(K·Iref/Iout), which
       moves with temperature and the rppd corner. With K = 4 the gain A1·A2 rises 1.23 times at
       slow_cold and falls to 0.79 at fast_hot, so the input hysteresis spans 4.1 to 9.1 mV.
     - serious
     - Tails come from a self-biased constant-gm core with one rppd R_b and a start-up circuit.
       iref feeds only the DAC unit.
     - rows ``hysteresis`` (every corner, 1.08 to 1.32 V, vth 0.75 and 1.0 V) and ``startup``
       (1 and 100 us supply ramps)
   * - 2
     - In trim mode trig is NOR(cmp_n, 1) = 0, so a search that reads trig always sees 0 and
       runs the word to full scale.
     - serious
     - The search reads cmp_n through a kit inverter (``cmp``). The trim bench's operating
       points read the same node.
     - rows ``function_tt``, ``function``, ``offset_trimmed``
   * - 3
     - Sign and magnitude give 64 words but 63 levels, with a 0 mV step from -0 to +0.
     - serious
     - A half-unit cell is on in normal use and steered by sgn, so the levels run from -31.5 to
       +31.5 steps. It is off during the trials, which then compare against mid-points.
     - rows ``trim_step_min``, ``trim_step_max`` over all 63 steps, ``offset_trimmed``
   * - 4
     - Step and noise benches in trim mode find no trip point and no input path, since in is
       disconnected there.
     - serious
     - Both benches run in normal mode. The step bench sets the word itself, the noise source
       sits at in through 2 kOhm.
     - benches ``step`` and ``noise``
   * - 5
     - When trim_en falls, cmp_n still shows the last residual at 66 dB of gain, so trig pulses
       for 10 to 20 ns on about half of all channels.
     - serious
     - trig is masked by trim_en stretched by about 100 ns on its falling edge (rppd, MOS
       capacitor, Schmitt inverter, no clock).
     - row ``function``: the whole bench counts any trig edge after trim_en falls
   * - 6
     - trim_en held for 50 us with a 1 MHz clock leaves the search running in normal mode, keeps
       every magnitude bit and ends at word 31 (about -22 mV).
     - serious
     - A fall of trim_en aborts at once, without a clock: the trial bit is dropped, half turns on,
       decided bits are held. ``done`` shows completion.
     - row ``logic_bench``: the logic bench drops trim_en at four clocks of each of the six
       decisions and checks the word at once and for 300 clocks after; planted fault
       ``abort_keeps_trial``
   * - 7
     - The decision wait was sized for 10 MHz, but the clock may run at 40 MHz, which leaves about
       0.6 mV of decision resolution.
     - serious
     - 256 clocks a decision (6.4 us at 40 MHz). The trim bench takes the last two decisions again
       as 6.4 us transients on every sample.
     - project row ``late_decisions`` (held at 0 on 20 samples at each corner)
   * - 8
     - The power table booked 5 uA of DAC current, which would mean a 1.6 mV step.
     - minor
     - The unit is sized from the step (87 nA, 2.7 uA at full scale).
     - rows ``power``, ``trim_step_max``
   * - 9
     - With a constant-gm core the stage-1 tail grows with temperature, so a 120 mV load drop at
       27 C becomes about 210 mV with full-scale trim at 85 C and the pair leaves saturation.
     - minor
     - The drop at rest is held to 95 mV at 27 C, and both extreme corners sit at 1.08 V.
     - rows ``trigger`` and ``hysteresis`` at vth 1.0 V and 1.08 V at fast_hot, ``trim_range``
       at fast_hot
   * - 10
     - Each trim decision is one noisy sample. With 0.12 to 0.2 mV rms of input noise in trim mode a
       raw offset close to a trial level is decided wrongly often enough to hold a word with up to
       1.25 mV of residual, and the operating points and transients of the trim bench are silent.
     - serious
     - Each decision is a majority vote over the last 127 clocks of its 256-clock wait. The noise
       seen by a decision is computed from .noise in trim mode (``noise.trim_noise_mv``). The vote
       divides it by about 11 for the budget (127 nearly independent samples at 40 MHz).
     - ``noise.trim_noise_mv`` at every corner; row ``logic_bench``, whose noise cases put the
       offset a tenth of a step from ten trial levels at 0.2 and 3.0 mV rms and whose vote cases
       drive bursts of 63 and 64 readings
   * - 11
     - A step bench that divides by a fixed A1 prints nearly equal steps, while at the real trip
       point the pair carries the trim imbalance and its gm falls. At level 31 the true step is
       about 1.3 times the centre step, so a printed 0.88 mV can hide 1.14 mV.
     - serious
     - The step bench solves, for every one of the 64 levels, the input that balances the
       stage-1 outputs, and takes all 63 steps from these. The centre step is set near 0.73 mV.
     - rows ``trim_step_min`` and ``trim_step_max``
   * - 12
     - Stage 1 in weak inversion. At fast_hot, 1.08 V, in at 1.03 V, vth 1.0 V and full-scale trim
       the input device had 72 mV of Vds against 139 mV of Vdsat and A1 fell to 1.96. At slow_cold
       the pair carried about half its tail as trim imbalance at level +31, so the top step was
       1.3 times the centre step (1.077 mV).
     - serious
     - The pair moved to moderate inversion (W/L 8, 8 um2 a device, 9 uA tail) with a 133 mV load
       drop, the constant-gm core's devices run at the pair's current per square, the stage-1 tail
       mirror is built of 4/8 um devices, and the DAC unit is 2/17 of iref. Stage 2 is unchanged.
     - rows ``trim_step_min`` and ``trim_step_max`` at vth 0.75 and 1.0 V; project row
       ``headroom``
   * - 13
     - Hysteresis of the mismatch samples: 7 of 60 outside 4 to 9 mV, while the hysteresis row,
       which runs without mismatch, passed at 4.16 mV.
     - serious
     - Case 12 narrows the gain spread; stage 3 keeps its pair in weak inversion (6/0.4 um) and
       its switched cross-coupled part is set to k = 3.1, which centres the samples.
     - project row ``hysteresis_seeds`` (``trim.hysteresis_mv``, 20 samples at every corner)
   * - 14
     - Offset after trim reached 0.93 mV, of which half a step gave at most 0.54 mV and the rest
       was the difference between the offset that the search sees in trim mode and the offset in
       normal mode.
     - serious
     - Smaller largest step (case 12). The trim bench prints, for every sample, the signed residual
       (``residual_mv``), the trim-mode offset at the held word (``trim_mode_mv``) and their
       difference (``mode_difference_mv``).
     - row ``offset_trimmed``; stretch project row ``residual_sigma`` (3 sigma of the signed
       residual)
   * - 15
     - The start-up bench could not fail, since the core also started on leakage with its start-up
       device removed.
     - serious
     - The bench also starts the core from the zero-current state (gates held, then released) and
       prints the core's loop gain from its devices' gm and R_b, checked against a small-signal
       step. The fault ``startup_device_open`` disconnects the start-up device. The core still
       starts on leakage at tt and fast_hot, so the fault is caught at slow_cold only.
     - row ``startup``; project row ``bias_loop_gain``; fault ``startup_device_open``
   * - 16
     - The whole-circuit run at nominal tt ends at plus or minus half a step, so the search was
       tried only near zero.
     - minor
     - Three mismatch samples at tt run through the whole circuit, and the bench prints the level
       that each finds.
     - project row ``function_seeds``
   * - 17
     - Untrimmed offset sigma 3.15 mV (stretch 3 mV) with 53 uW of 140 uW spent.
     - minor
     - A larger stage-3 pair (6/0.4 um in place of 2/0.8 um) and larger loads; the stage-1 pair
       keeps 8 um2 a device. 2.53 to 2.57 mV on the schematic and 1.73 mV at tt with the core
       extracted, 20 samples a corner.
     - stretch row ``offset_sigma``
   * - 18
     - SPICE comments mixed ``$`` and ``;``. netgen reads neither as a comment: it takes the words
       behind them as device parameters, and ``k = 1`` in a comment became a property.
     - minor
     - Every comment stands on a line of its own behind ``*``, which ngspice and netgen both read.
     - LVS of the drawn core (``signoff run signoff/lipcom_core.toml``)
   * - 19
     - Carrying the lost A1 in stage 2 instead (A2 of 3.6 to 5.4) leaves the stage-2 pair 15 to 55
       mV of Vds at fast_hot, 1.08 V, small trim.
     - serious
     - A1 is kept in stage 1; stage 2's gain and common mode are unchanged.
     - project row ``headroom``, which also runs at levels of plus and minus 1/2
   * - 20
     - With a moderate-inversion pair the stage-1 tail node falls to about 0.25 V at slow_cold,
       vth 0.75 V, where the 0.5/4 um tail-mirror devices need 0.23 to 0.25 V.
     - serious (to check)
     - The stage-1 tail mirror is built of 4/8 um devices (W/L 0.5, low Vdsat).
     - project row ``headroom`` at slow_cold, vth 0.75 V
   * - 21
     - The core-delay row of signoff/lipcom_core.toml was pending as a tool limit, but signoff only
       keeps a row of a drawn configuration "met on the schematic" while its bench holds undrawn
       leaves.
     - minor
     - The bias, the DAC and the output gate are drawn (layout/lipcom_bias.tcl, lipcom_dac.tcl,
       lipcom_nor.tcl), and every bench simulates all four leaves extracted.
     - signoff/lipcom_core.toml ends SIGNOFF PASS; row ``delay`` on the extracted leaves
   * - 22
     - The DAC's low-voltage cascode collapses at fast_hot, 1.08 V, full scale: the unit sink at
       Vds - Vdsat = -62 mV, the reference sink at -70 mV and the reference cascode at -21 mV.
     - serious
     - The reference legs are stacked diodes (cascode diode on the sink diode), and vbuc comes from
       its own leg of the core current through 24 unit cascodes and about 5 R_b, so the unit
       sinks sit at 0.23 V (slow_cold) to 0.41 V (fast_hot). On the schematic at fast_hot, 1.08 V,
       full scale the smallest margins were 53.6 mV (reference sink), 40.8 mV (reference cascode),
       203 mV (unit sink) and 112 mV (unit cascode).
     - project row ``headroom``, now over the DAC unit, the reference legs and the stage-tail
       mirror legs at 1.08, 1.2 and 1.32 V and vth 0.75 and 1.0 V
   * - 23
     - With mismatch, the step at the carries of the top bits leaves the window: 0.654 mV at
       fast_hot over six samples, and 0.645 mV in a clean-clone sign-off run.
     - serious
     - The unit sinks (and the reference legs) went from 0.3/20 to 0.6/40 um, which halves the
       unit's current spread (2.1 % to 1.1 % a leg at 59 nA over 100 devices, in a scratch run
       that is not kept). Magnitude bits 3 and 4 drive three thermometer segments of 8 units, so a
       carry of the top bits swaps 8 units for 7 instead of 16 for 15. In a scratch run of the DAC
       alone over 30 seeds at fast_hot, the worst step was 0.935 of the mean with segments and
       0.899 with binary bits of the same size.
     - project rows ``step_seeds_min`` and ``step_seeds_max`` at slow_cold and fast_hot, vth 0.75
       and 1.0 V, 5 samples each, every step of every sample
   * - 24
     - The datasheet's untrimmed sigma (1.73 mV from 20 samples) was a low draw.
     - minor
     - ``make sigma`` runs 100 samples in each view and prints sigma with its chi-square interval
       and a test of the ratio. Pooled over three draws of 100, the core extracted gave 2.20 mV
       (2.04 to 2.40) and the schematic 2.54 mV (2.35 to 2.76). Part of the difference is the kit's
       mismatch per instance, which the schematic's single wide stage-2 devices draw once where the
       layout draws four fingers; the rest is not traced.
     - ``make sigma``, recorded in doc/datasheet.md and doc/failures.md
   * - 25
     - With a 1 MHz clock, trim_en falling within two clocks of a decision let that decision land
       after trig was released.
     - serious
     - A decision commits only while the raw trim_en is high, so a fall stops the word at once.
     - row ``logic_bench`` with falls one and two clocks before each decision at 1 and 40 MHz;
       fault ``abort_keeps_trial``
   * - 26
     - Pulses that pass vth by 18 mV and recover in 20 ns never trigger, while a 50 ns recovery
       does.
     - minor
     - The datasheet states the smallest clean pulse against its recovery time.
     - project row ``pulses`` and stretch row ``pulse_depth`` at 20, 30 and 50 ns recovery
   * - 27
     - The model holds 0.40 mV at tt but 0.70 mV at slow_cold, and has no change of the step with
       vth and none of the hysteresis with the trim level.
     - minor
     - The model scales its hysteresis by a table over the trim levels, and its level tables have
       rows at five thresholds, interpolated in vth. The model bench runs at tt, slow_cold and
       fast_hot. See case 35 for the trace.
     - locked row ``model`` at tt and project row ``model_corners`` at slow_cold and fast_hot
   * - 28
     - CI took 27 min 48 s before three more leaves were extracted.
     - serious
     - The trim bench sweeps coarse to fine about the expected trip points (46 s a sample at tt,
       from 72 s), and the step bench sweeps 1 mV about each expected balance point.
     - clean-clone ``.ci/run``: 23 min 40 s on 8 cores (913edd1)
   * - 29
     - Eight channels share one threshold line (2 kOhm, about 1.3 pF). Each firing channel pulls
       3 to 5 fC from vth, so seven firing together dip it by 16 to 27 mV, and 3 to 10 mV reaches a
       victim held 1 mV inside its band. On eight of the landed channels with six firing 250 mV
       pulses, a triggered victim 1 mV below its release point released at every corner.
     - serious
     - Each channel has a local threshold filter, 100 kOhm of rppd and 2 pF of MIM capacitor,
       which carries the vth gate and both trim-mode switches. The crosstalk bench then found the
       victims' v(in) - v(vthl) moving by up to 0.32 mV from the ground bounce of six output edges
       through the filter capacitor, so the output gates and read-back inverters got supply lines
       of their own (vddo, vsso).
     - rows ``crosstalk``, ``crosstalk_shift`` (six aggressors, vth 0.75 and 0.97 V, every corner)
       and ``array_delay`` (all eight firing); one aggressor in ``make crosstalk8``, recorded in
       doc/datasheet.md
   * - 30
     - 60 uW a channel cannot be met, since only about 5.3 uA of the bias can be shared and a
       channel needs about 52 uA.
     - serious
     - The array is budgeted at 64 uW a channel, with three tail legs a channel.
     - row ``array_power``
   * - 31
     - Searching the eight channels in turn takes 308 us of simulated time on about 2,900 devices.
     - serious
     - rtl/lipcom8_trim.sv runs all eight searches on one clock and decision counter, with a
       synchroniser, vote counter and word for each channel: 3,939 clocks with the settle wait.
     - rows ``array_logic``, ``array_residual``, ``array_reset`` and the array flow rows; the whole
       array with the search in the loop in ``make whole8``, recorded in doc/datasheet.md
   * - 32
     - The shared vbu carries the sink gates of eight DACs and only iref charges it, so a search
       started soon after power-up takes its first DAC decision with a unit current several %
       short.
     - minor
     - The search waits 2,400 clocks before its first decision (case 38).
     - row ``array_startup``; planted fault ``settle_wait_short``
   * - 33
     - At ff_cold_high (ff, 1.32 V, -20 C, low-value passives) the smallest step over five mismatch
       samples is 0.636 mV. The nominal step runs from 0.670 mV there to 0.922 mV at ss_hot_high,
       where the rppd corner and the temperature push the same way.
     - serious
     - The stage-1 tail mirror is W/L 2/16, which holds the pair's current to the core's within
       2.5 % over vth and corners (it was up to 8.5 % high). Bits 1 to 4 of the DAC drive 15
       thermometer segments of 2 units, so the worst carry compares 2 units with 1. R_b centres
       the step. The rppd corner (a factor of 1.24 on the step, since I_unit is a fixed part of
       iref) is left, because only a unit current that follows 1/R_b without a temperature term
       would remove it.
     - rows ``step_crossings_min`` and ``step_crossings_max`` of signoff/lipcom_crossings.toml
       (ff_cold_high and ss_hot_high, 5 samples, vth 0.75 and 1.0 V); the step over mismatch at
       ss_passives_low and ff_passives_high in ``make crossings``
   * - 34
     - At ff_passives_high (ff, 1.08 V, 85 C, high-value passives) the stage-2 pair has 24 to 27 mV
       of Vds - Vdsat against the project's 30 mV.
     - minor
     - The stage-2 level shift went from 6.3 to 4.2 kOhm. The worst point is now the stage-1
       pair at vth 1.0 V.
     - headroom bench at the four crossings in ``make crossings``, recorded in doc/crossings.md
   * - 35
     - The model row rose from 0.399 to 0.449 mV at tt when the DAC and the bias were drawn, with
       the cause untraced, while case 27 was still open.
     - serious
     - Every check point's error is printed. The worst sat at vth 0.78 V, level +31, down trip, at
       every corner, where the step at 0.78 V exceeds that of the 0.875 V table (1.3 to 1.6 % on
       5034f48, 0.7 to 0.9 % on d0c252a) and the hysteresis at full scale exceeds the DAC-off one
       (2 % at tt, 5.6 % at slow_cold). Both terms are now in the model, fitted from stage-2
       sweeps against stage 3's switching levels.
       ``signoff sim`` gives 0.025, 0.032 and 0.034 mV at tt, slow_cold and fast_hot.
     - rows ``model`` and ``model_corners``
   * - 36
     - The stretch row on the residual (3 sigma at most 1.0 mV) misses on two draws that CI never
       ran, 1.01 and 1.10 mV on 10 samples.
     - minor (stretch)
     - Open. Half a step is 0.36 to 0.46 mV, and the rest is the difference between the
       trim-mode and the normal-mode offset.
     - stretch row ``residual_sigma`` on 20 samples; open
   * - 37
     - The drawn DAC is 320 by 216 um at about 4.5 % gate density, wider than a 200 um channel
       column of the array.
     - serious (for the array's tile)
     - Open. The segmented DAC of case 33 is 318.5 by 214.4 um and still needs a compact redraw
       before the channel tile is drawn.
     - none yet
   * - 38
     - vbu carries 521 sink gates (about 89 pF) behind a reference diode of about 11.5 uS, so it
       takes about 60 us to settle to 0.4 mV, and a search with its wait takes 3,500 to 3,900
       clocks.
     - minor
     - The array start-up bench gives 42.0 us at tt and 46.7 us at fast_hot (1 us ramp) for the far
       DACs' current to stay within 1 %. The wait of 2,400 clocks puts the first DAC decision at
       69.7 us at 40 MHz, 1.49 times the slowest, where the error is 0.11 %. The datasheet gives
       the trim time at 1 and 40 MHz.
     - row ``array_startup`` (every corner, 1 and 100 us ramps); ``make whole8``
   * - 39
     - The unit current moves 0.95 to 1.35 %/mV of ground difference between the reference legs
       and a DAC, and the gates on vbu leak about 21 nA of iref at fast_hot with eight DACs, while
       the worst steps over mismatch leave about 5.5 % of the window.
     - serious
     - The DAC sinks and the reference legs return on vssd, which carries only their current and
       meets vss at the references. The far DACs sit 0.23 to 0.25 mV above the reference legs,
       and the gate current on vbu is 20.4 nA at fast_hot, both in the step rows' runs.
     - rows ``array_step_min`` (fast_hot, vth 1.0 V) and ``array_step_max`` (slow_cold, vth
       0.75 V) on channels 0 and 7, without mismatch
   * - 40
     - The array's CI slice as planned does not fit in about 50 CPU-minutes: the step at two far
       channels at three corners alone costs 48 to 74.
     - serious
     - The far channels' step comes from a reduced array (all eight DACs and the shared references,
       one whole channel and seven stand-ins without a core) in one transient whose servo finds
       the balance of each level. Only the six-aggressor crosstalk runs in CI, and every array
       bench runs under KLU.
     - clean-clone ``.ci/run`` of 40ed91e: 37 min 19 s on 8 cores, of which the array's
       configuration took 418 s; the 30-minute aim is not met
   * - 41
     - At vth 0.75 V a 250 mV pulse from the 1.0 V baseline never reaches the trigger point, so no
       aggressor fires and the crosstalk row tests nothing there.
     - serious
     - Aggressors are driven to 0.72 V at both thresholds, and the bench checks that each one's
       trigger rose and fell. A 30 ns exponential recovery alone left them under 0.75 V for about
       4 ns, so each pulse holds its depth for 25 ns first.
     - row ``crosstalk`` (``aggressors_fired``)
