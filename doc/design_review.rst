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
     - ``rtl/chirp.sv`` and ``rtl/replica.sv`` with their unit benches, the sawtooth case of the logic bench, and row relock of bench model. The replica starts at the tune path's delay with the running core on vtune, to whose step bench model fits the model's poles.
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
     - The settling run uses KLU. The CPU time of each corner is printed as ``settling_cpu_s`` and given in the Results. The tune DAC's drive is unchanged.
   * - G
     - The README opened with a history of runs.
     - minor
     - The results table first, every figure from one named run, the history in the failure notes.
     - The README opens with one table of the rows, each naming its run, and the Results hold the detail of each run.
   * - H
     - The schematics were grids of symbols joined by labels alone.
     - minor
     - Draw the oscillator core, the block that is laid out, with wires, and the rest as they are reworked.
     - ``cells/vco_core.sch`` and the layout's LVS against it in ``signoff run signoff/vco_core.toml``.

Review of the third landing
---------------------------

The third landing was reviewed as built, from its settling decks, the ten-cycle run's code, the divider, TDC and oscillator netlists, the drawn core and its extraction, the sequencer and LMS, and the waveforms of one clean CI run. It found that the loop was shown only with a behavioural oscillator and divider.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 26 36

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - I
     - Driven through cml_buf at 2.78 GHz at ss_hot, the divider's first 2/3 cell missed its swallow in 18 of 19 cycles, because the swallow enable came back round the level shift, cell 1's flip-flop and cell 0's NAND after the decision edge.
     - blocker
     - Keep cell 0's swallow loop fast, with cell 1 in CML too and the level shift after it.
     - Bench divider drives the chain through cml_buf at 2.73, 2.80 and 2.87 GHz, with the modulus through register delays from 1 ps to 3 ns in turn, and prints the count errors and the swallow's setup: no error and at least 345 ps at tt, ss_hot and ff_cold and at the four crossings, with the CML tails set from the supply. ``count_error`` of bench ten_cycle judges the whole loop's cycles by their length in oscillator periods at every corner in CI.
   * - J
     - The detector kept pumping into the held TDC, which left its reset with its first integrator at -391 mV at tt and +660 mV at ff_cold.
     - blocker
     - Hold the PFD and the cancellation window with the TDC, release all three on one reference cycle, widen the first integrator's reset switches, read each decision before the next edge, and start in lock in frequency too.
     - The TDC's reset holds the PFD through a latch to the next falling edge, so each release reads the divider against the nearer reference edge. Bench pfd_cp prints that release, and its first charge with the divider late and early. Bench tdc slides the divider 0.3 ns a cycle against a held detector and prints the first integrator 4 ns after release: -26.2, -23.1 and -28.4 mV, against +527, +791 and +466 mV without the hold. Bench ten_cycle prints the first integrator's state at release as ``release_state_mv``, reads each bit 0.2 ns before the next rising edge, and sets the preset's tune code from runs of the oscillator with vtune behind the tune DAC.
   * - K
     - vtune carries the tank's second harmonic, 123 to 189 mV peak to peak behind the tune DAC, and the oscillator runs 4 to 10 MHz from its curve fitted through 50 Ohm.
     - serious
     - A decoupling capacitor on vtune at the varactors, with the tune DAC's second resistor scaled to keep its poles.
     - Not yet covered: the core is unchanged. Bench ten_cycle works round the effect on its start, and its alignment runs give the loop's own tuning curve near the preset.
   * - L
     - The lock detector's settled test checks only the four blocks' total, so a false flag stops bench model at ss_hot.
     - serious
     - Each block within its bound, the x16 gain in acquire only, settling time before each trim window, and an acquire preset measured by a count.
     - ``rtl/lock_detect.sv`` needs each block within a bit mean of 0.5 and no overload reset in the window, the x16 gain acts in the acquire alone, every trim window settles, and the acquire's preset comes from a count at the middle code. The logic bench's case ``saturated_block`` must not raise the flag, and its unit bench covers both bounds. Bench model prints every row at every corner.
   * - M
     - The LMS compares the bit with the error one cycle back, while the modulator's signal transfer peaks at a lag of 6 cycles, so it holds its start.
     - serious
     - Correlate through a low pass that matches the signal transfer, with a unit bench whose plant has that transfer.
     - ``rtl/lms.sv`` correlates through three poles of 1/4, and its unit bench's plant is the TDC modulator's sampled model. Bench model starts the LMS 30% below and 30% above the matched gain at every corner and prints the trained gain against it (Results).
   * - N
     - No 3-bit size code gives 0.8 to 1.5 MHz at ff_cold.
     - serious
     - Trim the size code and the number of live taps together.
     - The trim chooses the size code with five to eight live taps. Rows bandwidth_low, bandwidth_high and peaking at ff_cold, over bench model's four cases, and the rows at the edges of the size step's choices.
   * - O
     - Capacitance-only extraction leaves out 9 to 30 Ohm of bank wiring in series with switches of 15 to 118 Ohm, and the rings reach ground through the tail's strap.
     - serious
     - Widen the bank's tracks with via arrays, tie the rings on their own, and make the coil buses equal.
     - Not yet covered: the layout is unchanged.
   * - P
     - The licon.16 row's reason names the wrong cause.
     - minor
     - Correct the reason, and check in the stand-in test that every tap holds a licon.
     - Not yet covered.
   * - Q
     - The in-band phase noise is one bin of one periodogram on an unexplained hump below 150 kHz.
     - minor
     - Average segments of a long run and trace the hump.
     - The TDC side's density is a Welch average of Hann segments of 4,096 cycles over a run of 16,384 cycles or more, with tones taken out first and reported as ``tone_dbc``. The hump was traced to the cancellation code's rounding (Design failures, Logic and model), whose fix is not built and stands in ``signoff/pending``.
   * - R
     - The PLL existed only as strings in the loop bench, and the sequencer and register map were not split as a chip team would keep them.
     - serious
     - One subcircuit of the whole analog PLL, included by every transistor deck, the sequencer split, and the register map from one source.
     - ``spice/madrona.spice`` holds the PLL as subcircuit madrona, of a synthesizer half and a detector half, with separate supplies for each block group. Bench ten_cycle runs it whole and runs its halves for the operating points and the placement run. The settling run keeps its phase-domain stand-ins. The sequencer's split and the register map's single source are not yet covered.
   * - S
     - The bias cell gives 0.59 to 2.0 times its typical current at the crossings, while every block bench there was fed a fixed 20 uA.
     - serious
     - Rerun the consuming benches at the crossings from the bias cell, and trim or cancel where an absolute current matters.
     - The divider's CML tails are set from the supply through resistors of their loads' type, and bench divider, its buffer fed by the bias cell, counts at every corner and crossing. Benches vco, vco_tune, pfd_cp, cancel_dac and tdc define their 20 uA fixtures as subcircuits, which ``benches/crossings_bias.spice`` replaces with the bias cell in ``benches/crossings.toml`` alone, and ran at the crossings with it (``doc/crossings.rst``). The blocks that stop or miss there are not mended: the corner_crossings item of ``signoff/pending`` lists them.
   * - T
     - The PFD's trailing output is slower than its leading one, so cycles in which the divider leads read about 15 ps earlier than cycles in which it lags.
     - serious
     - Measure it against the spur row, and keep the detector in one polarity or make both reset paths identical if the row is short.
     - Each flip-flop reaches the reset gate through a buffer of its own, and bench pfd_cp prints the detector's delay against the order of its inputs and the step between the lead and lag lines, -0.15, 0.55 and -1.71 ps. The spur row waits for the spur bench.

Review of the fourth landing
----------------------------

The fourth landing was reviewed as built, at the state that put the ten-cycle run in CI: the oscillator core's netlist and the model's noise decks, the sequencer, the chirp generator and the logic's crossings, the ten-cycle run's code and its per-cycle log, and the run folders of one clean CI run. It found that the oscillator on which the noise, the trim and the presets are built is not the one in the loop, and that the trim reads unsettled windows.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 26 36

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - U
     - The oscillator's tail mirrors a bias diode 210 times with only about 0.2 pF on the gate node, so the diode's noise and the bias cell's reach the loop's band, and the estimate leaves the bias cell's noise out.
     - serious
     - A low-pass filter between the diode and the tail's gates in the schematic and the drawn core, and the bias cell's noise in the estimate.
     - Not yet covered. Row jitter stands in ``signoff/pending``.
   * - V
     - The oscillator's noise is estimated at another band, vtune and source impedance than the loop runs, the pushing is read before it settles, and the jitter is taken through another trimmed loop than the bandwidth rows.
     - serious
     - Run the noise at the trim's operating point with vtune behind the tune DAC, take the pushing from two settled runs, and take the jitter through the same trimmed loops as the bandwidth rows.
     - Jitter and phase noise are taken through each of bench model's four trimmed loops, with the codes of the bandwidth rows, and the rows take the worst case, each case's figures printed beside them. The noise runs still sit at a fixed band and vtune through 50 Ohm with the pushing read as before, which is not yet covered, and row jitter stands in ``signoff/pending``.
   * - W
     - A decoupling capacitor on vtune behind the tune DAC's 7.5 kOhm puts a pole inside the loop's band, and the fits' 50 Ohm does not hold vtune either.
     - serious
     - Decoupling sized for twice the carrier with a low-impedance DAC output, and every tuning fit with vtune behind the real DAC.
     - Not yet covered.
   * - X
     - The bank's rectifying pull-ups make the oscillator drift by 12 to 16 kHz a reference cycle after a start or a band switch, faster than the integral path follows.
     - serious
     - A linear bias of the bank's off nodes, and a bench of at least 2 us after a band switch.
     - Not yet covered. The bank_bias item of ``signoff/pending``.
   * - Y
     - The trim reads windows that have not settled, the base window with no settling at all, and picks size code 7 in the triangle and code 3 in CW at ss_hot, while the rows looked only at the triangle.
     - blocker
     - Every window settled, readings corrected for the live taps' bit mean, the size code and the live taps chosen together from the step ratio and the TDC's full scale, the integral gain set for the code, and the rows taken over every case.
     - The trim settles every window, corrects its readings for the windows' count of ones, and chooses the size code and the live taps together, with the integral gain set from the chosen path. Rows bandwidth_low, bandwidth_high and peaking of bench model are the worst over CW starts at 2.76, 2.80 and 2.84 GHz and the triangle, each case's codes printed, and the sequencer's unit bench checks the chosen code and live taps.
   * - Z
     - The cold start spends most of its cycles in a fixed search and in an acquire from tt's shape table, 43 to 52 us at ss_hot over the CW starts.
     - serious
     - A count at a middle band, a predicted band with counts at its end codes, a preset measured by a count, and an acquire that exits after 128 cycles and two aligned blocks.
     - The search counts band 8, the band it predicts at both end codes and then that band's middle code, from which the acquire's preset comes. A sweep of the divider toward the reference edge comes before an acquire that exits after 128 cycles and two aligned blocks, and the fractional step ends after two calm blocks. Row cold_start takes the worst of bench model's four cases, 36.3 to 36.8 us in development runs at the three corners (Results, Loop model), within the row's 40 us but above the aim of 35 us, and bench model prints acquire_cycles against the limit of 3,000.
   * - AA
     - The logic misses timing at the slow corner by 19.9 ns after global routing in the kit's stock flow, and is four times the planned size.
     - blocker
     - Fast adders, a pipelined modulator, shared serial arithmetic, truncated products and clock gating.
     - Not yet covered. The flow, slack and logic_size items of ``signoff/pending``.
   * - AB
     - The slip changes the word's integer part for one cycle, and the word crosses to the divider clock at any phase, so the modulator can take a torn integer.
     - serious
     - The slip as one toggle through a two-flop synchroniser that moves the modulus for one divider cycle, and the word's crossing held to the aligned window.
     - ``rtl/slip_sync.sv`` carries each slip as a toggle through two flops into the divider clock, where it moves the modulus for one divider cycle, and the word crosses only once the acquire has ended. The unit bench ``tests/rtl/slip_sync_test.sv`` runs 48 phases of the divider against the reference, with the divider 0.2% long or short, 3,120 slips in all, and checks that every slip is taken once, moves its own cycle by one period, and that the word never changes within 1 ns of a divider edge.
   * - AC
     - The settling run's lock-window figures and the model's chirp figure move between hosts, because the one-bit loop amplifies floating-point differences.
     - minor
     - Give these figures from the named run and say that they move between hosts.
     - ``doc/results.rst`` says so at the closed-loop and model tables, and the README's table names the run of each figure.
   * - AD
     - The ten-cycle figure free_running_offset_mhz is zero by construction.
     - minor
     - Drop it.
     - Bench ten_cycle no longer prints it.
   * - AE
     - The spur row's likeliest miss is a near-integer fractional spur that no bench runs.
     - serious
     - A spur bench at near-integer words with dither on and the mismatch samples.
     - Not yet covered. Row reference_spur stands in ``signoff/pending``.
