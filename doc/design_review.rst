Design review
=============

The plan was read by reviewers who had only the specification and the plan, and each finding
below was worked through by hand before any circuit existed. The table keeps what was found, how
the design answers it, and the test or run in this project that covers it. Cases 10 and 11 come
from a second reading of the plan and were checked with the first-cut circuit.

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
     - pending: logic bench (``logic_bench``); the abort was simulated in Icarus outside CI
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
     - ``noise.trim_noise_mv`` at every corner; the vote itself is pending with the logic bench
   * - 11
     - A step bench that divides by a fixed A1 prints nearly equal steps, while at the real trip
       point the pair carries the trim imbalance and its gm falls. At level 31 the true step is
       about 1.3 times the centre step, so a printed 0.88 mV can hide 1.14 mV.
     - serious
     - The step bench solves, for every one of the 64 levels, the input that balances the
       stage-1 outputs, and takes all 63 steps from these. The centre step is set near 0.73 mV.
     - rows ``trim_step_min`` and ``trim_step_max``
