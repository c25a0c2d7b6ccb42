Design review
=============

The plan was reviewed before design work against the requirements alone. Each finding below came with a failing case worked in numbers. The table keeps the fix that the plan carries and the test or run of this project that covers it. A finding whose part is not built yet says so.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 26 36

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The cancellation code was registered on the divider clock, whose edge lies within 357 ps of the reference edge that opens the 2 ns window, so two codes fell into every window and left 26 to 145 ps rms at the TDC input.
     - blocker
     - The code is registered on the reference's falling edge from the modulator state of the previous divider cycle.
     - ``rtl/cancel.sv`` registers on the falling edge. The settling run of bench loop runs at N = 27.8 with the logic's code and prints the residual at the quantizer input as ``settling_residual_ps``.
   * - 2
     - The 1.1 MHz bandwidth was the crossover, which gives a closed-loop -3 dB point of 1.55 to 2.1 MHz after trim and chirp spread.
     - blocker
     - Crossover near 0.77 MHz, proportional step 2.3 MHz peak to peak at the middle code, accumulator about 10 kHz a cycle, trim aimed at the -3 dB point.
     - Rows bandwidth_low, bandwidth_high and peaking of bench model, after the logic's trim. In the model the plan's targets gave 1.8 to 2.7 MHz, so the trim aims at 1.4 MHz peak to peak and 5 kHz a cycle.
   * - 3
     - With four taps the TDC side of the jitter budget integrates to 1.25 to 1.6 ps.
     - serious
     - Eight taps, each a varactor switched between two ladder voltages.
     - ``rtl/prop_fir.sv`` has eight taps and its unit bench checks each delay. The oscillator has eight proportional varactors, and bench vco prints the step of all eight. The jitter row waits for the model.
   * - 4
     - Idle tones of the modulator at 9.4, 12.5 and 15.6 MHz pass a four-tap filter at -37 to -41 dBc.
     - serious
     - Eight-tap filter with nulls every 12.5 MHz, and a PRBS dither of 0.1 of full scale at the quantizer input.
     - ``rtl/prbs.sv`` and the dither input of the quantizer are in the loop. The spur row waits for the spur bench.
   * - 5
     - A sawtooth flyback through a first-order replica leaves 71 to 107 ps at the TDC at ss_hot.
     - serious
     - A replica of the whole DAC path fitted at trim and refined after each flyback, wide mode for 1 us, loss of lock blanked.
     - ``rtl/chirp.sv`` and ``rtl/replica.sv`` with their unit benches, the sawtooth case of the logic bench, and row relock of bench model.
   * - 6
     - The word could change only with the lock flag set, but the trim steps come before the flag.
     - serious
     - The crossing is gated on phase alignment after acquire, and every word step comes with an accumulator preset.
     - ``rtl/sequencer.sv`` and its unit bench, and the cold start and chirp cases of the logic bench.
   * - 7
     - A band search at mid code could choose a band that reaches only 2.76 to 2.77 GHz.
     - serious
     - Search at the lowest-frequency code, then count the other end and raise cal_fail if short.
     - The case of the logic bench with a target outside every band, which must raise cal_fail. The search keeps 40 MHz from each band end, because the tuning curve is flat near both.
   * - 8
     - Reading the proportional step from one unit misreads the path by 24 to 53%.
     - serious
     - Read the whole path from the accumulator difference.
     - ``rtl/sequencer.sv``, whose trim forces two taps (case 1 of the second review), and the bandwidth rows of bench model after trim.
   * - 9
     - The trim ran at fractional N before the cancellation was trained.
     - serious
     - Acquire at integer N, apply the fractional word, train the LMS, then trim.
     - ``rtl/sequencer.sv`` and ``rtl/lms.sv`` with their unit benches, and row cold_start of bench model. The LMS does not train in the model, which stands in the pending list.
   * - 10
     - The simulation cost per device was taken as 8 us a step, not the 12 to 21 us timed.
     - minor
     - Budget 20 us, oscillator and divider in the phase domain for the settling run, parallel jobs.
     - ``.ci/run`` prints the wall time of every step, and bench loop prints the CPU time of each of its runs.
   * - 11
     - With the tank at the supply, the tuning varactor could see about 2.14 V.
     - minor
     - Varactors AC-coupled through MIM, and the rule applies to every device across its oxide and channel.
     - Bench vco prints ``max_device_v`` over every band and both ends of vtune.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 26 36

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Forcing all eight taps during the trim leaves two integrators and no zero, so the accumulator swings between zero and twice the step and the size code is set from a wrong reading.
     - serious
     - Force two taps high and then low while the other six carry the bit, and scale the settled accumulator difference by four.
     - ``rtl/sequencer.sv`` forces two taps and scales by four, and the cold start case of the logic bench checks the trimmed size code against the model's best.
   * - 2
     - Loss of lock never repeats the band search, so a drift of 0.2% after a cold start can push the ramp's end out of the chosen band for good.
     - serious
     - Rerun the band search on loss of lock, before acquire, with a logic case that shifts the tuning curve after lock.
     - The loss-of-lock case of the logic bench shifts the tuning curve by 60 MHz after lock and checks the new band search and relock.
   * - 3
     - The first sawtooth ramp needs a bit mean of -0.89 when the tuning gain in mid-chirp is 1.8 times the trimmed value, past the loss-of-lock limit, so learning never begins.
     - serious
     - Run one learning ramp at the triangle's slope before the first sawtooth and scale its segments, and test with the chirp start at the band's edge.
     - ``rtl/chirp.sv`` runs one learning ramp before the first sawtooth, and the sawtooth case of the logic bench starts at 2.75 GHz.
   * - 4
     - The two half-cycle paths between the reference and divider clocks have 4 ns each, and asynchronous clock groups would drop them from the slack rows.
     - serious
     - Constrain both crossings to 4 ns less the clock-tree skew, with hold checks, and allow no asynchronous group or false path on them.
     - Not built yet. The rule stands in the clock_crossings item of the pending list.

Review of the first loop
------------------------

The first loop was reviewed as built, from its cells, benches and logic and the waveforms of one clean CI run, in which no settling run held lock. Findings A and B held the lock back.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 26 36

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - A
     - The settling run's operating point failed, and ngspice fell back to a transient operating point whose start depended on incidental settings, so two runs of the same deck at tt gave opposite lock verdicts.
     - blocker
     - A DC path for the phase model's node, the chip's reset on the TDC's reset in the operating point, the TDC released only within 0.5 mV of the preset tune voltage, and a bench that fails on a fallback start.
     - The settling run of bench loop at every corner fails on failed gmin or source stepping and on a release error above 0.5 mV, and prints ``settling_release_vtune_mv``. Runs of the tt deck in CI and outside it gave the same verdict.
   * - B
     - In the loop the pump gave 13 to 18% more charge per unit modulator error than the cancellation removed, a residual of 37 ps rms.
     - blocker
     - Bench the detector side into its real load with the modulator's pulses, and set the cancellation's gain from it at each corner until the LMS takes over.
     - Bench tdc_fractional prints the pump's and the cancellation's charge per unit error and the matched gain. The logic's cancellation has a gain register, the loop bench sets it per corner, and the settling run prints the residual as ``settling_residual_ps``.
   * - C
     - The TDC overloaded at -80 ps and its bit lagged about 10 cycles after a step, and its stable input with the modulator's error present was never measured.
     - serious
     - Measure the stable input and the recovery at each corner, keep headroom for the loop's residual and phase error, and reset the integrators on overload.
     - Bench tdc_fractional prints ``stable_input_ps`` and ``recovery_cycles``. The logic resets the TDC's integrators for one cycle after 24 equal bits (``rtl/overload.sv``, with K from ``model/overload.py``), tested in ``tests/rtl/overload_test.sv`` and the loop's own bench.
   * - D
     - The failure notes gave a 54 ps offset inside the TDC, from a 20-cycle charge compared with a 50-cycle bit mean.
     - serious
     - Replace the entry with what the charge balance over one window and findings A to C show.
     - ``doc/failures.rst`` and ``signoff/pending``.
   * - E
     - The ten-cycle and whole transistor runs stopped in their operating point, so they printed nothing.
     - serious
     - Start from the settled state with initial conditions taken from the parts.
     - Bench loop_ten_cycle, outside CI, started with ``uic`` from the operating points of the oscillator side and the detector side. Two runs at tt gave the same figures, given in the README. The whole transistor settling run was not run.
   * - F
     - The loop bench took 52 of CI's 53 minutes.
     - serious
     - A cheaper tune DAC drive, a settling run no longer than lock needs, and KLU once the start is mended.
     - The settling run uses KLU. The CPU time of each corner is printed as ``settling_cpu_s`` and given in the README. The tune DAC's drive is unchanged.
   * - G
     - The README opened with a history of runs.
     - minor
     - The results table first, every figure from one named run, the history in the failure notes.
     - The README.
   * - H
     - The schematics were grids of symbols joined by labels alone.
     - minor
     - Draw the oscillator core, the block that is laid out, with wires, and the rest as they are reworked.
     - ``cells/vco_core.sch`` and the layout's LVS against it in ``signoff run signoff/vco_core.toml``.
