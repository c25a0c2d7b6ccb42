Results
=======

These are the figures of each bench by corner, behind the README's table of the specification's rows. Every figure names its run and its source. The schematic figures come from the benches in ``benches/``, run by ``signoff sim`` or ``signoff run``. The oscillator core is the one drawn block, and every oscillator figure comes from its extracted netlist.

Closed loop
-----------

The loop locks at every corner in the lock run of bench loop. The figures below come from the clean run of ``.ci/run`` named in the README (settling run: oscillator and divider in the phase domain, fitted to the extracted core's runs at that corner, every other block on its schematic, the logic in Icarus through ``d_cosim``).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - lock held over the last 0.5 us
     - 1
     - 1
     - 1
   * - bit mean over the last 0.5 us
     - 0.04
     - 0.10
     - 0.06
   * - mean phase error over the last 0.5 us (ps)
     - 4.7
     - 7.0
     - 8.6
   * - phase error swing, rms over the last 0.5 us (ps)
     - 10.1
     - 11.4
     - 6.2
   * - settling time to within 20 ps of the final phase (us)
     - 0.36
     - 0.35
     - 0.26
   * - residual at the modulator input, rms (ps)
     - 11.3
     - 17.7
     - 7.7
   * - vtune at the TDC's release, from its preset (mV)
     - 0.05
     - -0.20
     - 0.02
   * - preset band and proportional size code
     - 4, 4
     - 4, 7
     - 5, 3
   * - preset vtune (V) and accumulator gain (26-bit LSB a cycle)
     - 0.894, 1020
     - 0.928, 1994
     - 0.971, 1096
   * - cancellation gain (256 for one)
     - 185
     - 142
     - 252
   * - CPU time of the lock run beside the other benches (minutes)
     - 36.7
     - 35.3
     - 37.9


The bit mean, mean phase, swing and residual over the lock window come from the one-bit loop, which amplifies the host's floating-point differences, so they move between hosts while the preset figures do not. The README's table gives the lock of the run at this state.

The fit's oscillator runs are one ngspice session, which chooses the band and size code from two runs at band 8 and then takes five points of the chosen band and both tap states. The CPU times were taken with the other benches sharing the cores.

The bench first finds the preset codes at the corner: a band and a proportional size code from one session of oscillator runs, and the tune DAC code from two operating points of the tune DAC. The settling run starts at N = 27.8 with a phase error of 30 ps from a converged operating point, in which the chip's reset holds the TDC in reset. The logic holds the loop until 135 ns, and the bench fails when vtune is then more than 0.5 mV from its preset or when the operating point fell back. Lock is held when, over the last 0.5 us of the 0.8 us run, the bit mean is within 0.25 and the phase stays within 56 ps of its mean.

The cancellation's gain comes from bench tdc_fractional (``benches/tdc_fractional.py``), which runs the detector side of the settling deck with the oscillator frozen at a fixed phase offset and measures the pump's and the cancellation's charge per unit modulator error apart over the same cycles. The gains below are from its runs at zero offset (``--offsets 0 --no-step``) through ``signoff sim`` at each corner, at gains of 196, 145 and 250, with the detector hold, the buffered reset gate, the window's delay cells and the TDC's wider reset switches of this state, in development runs made before the logic's outputs took their clock to output (schematic). The loop uses 185, 142 and 252. The virtual ground swings by about 120 mV under the pump's pulse, and the residual left at matched gain comes from the code's truncation and the two charges' different timing.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - pump charge per unit modulator error (fC)
     - 83.2
     - 84.7
     - 82.4
   * - matched cancellation gain (256 for one)
     - 185.5
     - 142.2
     - 251.9
   * - residual per cycle at the gain run, rms (ps)
     - 13.7
     - 14.7
     - 4.2
   * - peak swing of the virtual ground (mV)
     - 118
     - 113
     - 121


The full sweep of the same bench, ``signoff sim signoff/madrona.toml tdc_fractional --corner CORNER`` with ``TDC_FRACTIONAL_ARGS`` giving gains of 192, 176 and 251, holds static offsets from -80 to +80 ps and steps the offset from +100 to -40 ps. The stable input is the largest offset at which the bit mean follows its line and no state sits at its clamp. It is 60 ps at every corner, against the plan's 56 ps, and it holds the settling run's residual and phase swing with margin.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - bit mean at -80, -40, 0, +40, +80 ps
     - -1.0, -0.5, -0.1, 0.3, 0.8
     - -0.8, -0.3, -0.1, 0.3, 0.7
     - -1.0, -0.5, -0.1, 0.4, 0.8
   * - stable input (ps)
     - 60
     - 60
     - 60
   * - cycles to recover after the step
     - 6
     - 10
     - 5
   * - largest state at -80 ps (V)
     - 0.52
     - 0.55
     - 0.74
   * - CPU time of the sweep (minutes)
     - 51
     - 43
     - 58


The ten-cycle run (bench ten_cycle, ``benches/ten_cycle.py``, ``make ten-cycle`` at tt) holds every block on transistors through ``spice/madrona.spice`` for ten judged reference cycles, in CI at every corner. It first sets the preset's tune code with vtune behind the tune DAC on transistors, as in the loop. Two short runs of the oscillator, its buffers and the tune DAC at the logic's hold levels, the first at the preset's code, read the frequency over the same window 15 to 20 ns after the start and give the code that lies half a code below N times the reference and the tuning gain between the two codes. Every run of the bench starts the tank with a current pulse of 20 mA for 40 ps between the coil nodes, which leaves the charge of every capacitor coupled to the tank as it was. The tank's start moves about 47 mV onto vtune at tt, which drains through the tune DAC's filter for tens of ns, so the first run also measures that offset and the later runs hold vtune below its level by it. A run of the oscillator side with the divider and the logic, from the same operating point as the whole loop, then measures the frequency while the logic holds the loop and gives the divider edge that the first judged reference edge meets. A second process runs the first such deck on, with the loop open, to the last judged cycle, beside the runs that follow. The code and the accumulator's fraction that put the loop's mean frequency on N times the reference follow from it. Where that moves the code by up to 1.5 MHz, every divider edge is moved by its share of the change since the start, and a larger move takes a second run, which ends at the first judged edge. The whole loop then starts from the operating points of its two halves with ``uic``, and its reference edges move while the logic still holds the loop, so that the TDC and the detector leave their hold in the cycle before the first judged edge, which meets the divider edge 45 ps late. Each bit is read 0.2 ns before the next rising edge, the taps, the code and the accumulator just after it, and the detector, the proportional path and the integral path are judged from the third cycle on, after the modulator's delay. The oscillator is judged by its change in frequency from the 20 ns before the first judged edge to the last three cycles, less its change over the same two windows in that open run, so that the oscillator's own drift after the start (see ``doc/failures.rst``, Transistor loop) and the code between the two runs drop out. The logic's outputs move one flip-flop's clock to output after its clock edge, 0.27, 0.57 and 0.17 ns at tt, ss_hot and ff_cold from the kit's Liberty, in this bench and in every deck that ``benches/loop.py`` builds, so in the settling run and bench tdc_fractional too. The smoke deck ``benches/cosim_smoke.sp`` keeps 1 ps. With these delays the TDC leaves its reset 0.58, 1.00 and 0.40 ns after the reference edge in the clean run's ten-cycle runs, and the detector leaves its hold after the falling edge that follows (Blocks). After the ten cycles a rising triangular chirp of 10 kHz a cycle starts, and the power is taken over its three cycles. Every run of the bench takes a 10 ps step, which in development runs at tt gave the same bits and taps, and phases within 3.0 ps, as a 7 ps step and cut the whole loop's CPU time by 27%.

The figures below come from bench ten_cycle in the clean run of ``.ci/run`` named in the README (``signoff run signoff/madrona.toml``, every block on transistors on the schematic, the oscillator core extracted), with the other benches sharing the cores. Every corner counts right, and the detector, the proportional path, the integral path and the oscillator correct the right way at every corner, so cycle_count and correction_sign are met. Over the same windows the open placement run drifted up by 0.84 to 1.15 MHz, which the closed run's change is judged against. The detector side's operating point starts the TDC's integrators at half the supply, because without that it reached a false solution at ss_hot (``doc/failures.rst``, Transistor loop).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - count error over the ten cycles
     - 0
     - 0
     - 0
   * - phase error of the first and the last judged cycle (ps)
     - 42.4, 25.8
     - 39.3, 13.0
     - 44.6, 28.3
   * - first integrator at the release (mV)
     - -6.5
     - -13.8
     - -1.9
   * - bit mean and taps mean from the third cycle
     - 0.50, 4.62
     - 0.25, 4.38
     - 0.50, 4.75
   * - accumulator's change over the ten cycles, less the chirp's first step (codes)
     - 0.063
     - 0.063
     - 0.077
   * - oscillator's change against the open run over the same windows (kHz)
     - +58
     - +142
     - +78
   * - open run's own change over those windows (kHz)
     - +844
     - +1078
     - +1148
   * - checks that fail
     - none
     - none
     - none
   * - CPU time of the bench and of the whole loop's run (minutes)
     - 49.4, 20.9
     - 40.6, 21.8
     - 49.0, 20.7


.. list-table::
   :header-rows: 1

   * - Cycle
     - tt phase (ps), bit, taps, code
     - ss_hot phase (ps), bit, taps, code
     - ff_cold phase (ps), bit, taps, code
   * - 0
     - 42.4, 1, 4, 524
     - 39.3, 1, 4, 632
     - 44.6, 1, 4, 518
   * - 1
     - 55.7, 0, 4, 524
     - 54.9, 0, 4, 632
     - 57.9, 0, 4, 517
   * - 2
     - 46.3, 1, 4, 524
     - 43.3, 1, 4, 633
     - 49.9, 1, 4, 518
   * - 3
     - 56.4, 0, 4, 524
     - 54.3, 0, 4, 632
     - 58.1, 1, 5, 517
   * - 4
     - 45.2, 1, 4, 524
     - 40.0, 1, 4, 633
     - 48.4, 0, 4, 517
   * - 5
     - 38.9, 1, 5, 524
     - 31.4, 1, 5, 632
     - 42.3, 1, 5, 518
   * - 6
     - 49.1, 0, 4, 525
     - 42.4, 0, 4, 633
     - 51.0, 0, 4, 517
   * - 7
     - 37.6, 1, 5, 524
     - 28.0, 1, 5, 632
     - 40.2, 1, 5, 517
   * - 8
     - 46.2, 1, 5, 524
     - 37.4, 0, 4, 632
     - 47.1, 1, 5, 518
   * - 9
     - 33.4, 1, 6, 524
     - 22.1, 1, 5, 633
     - 35.4, 1, 6, 517


The supply power over the chirp's cycles at tt, the logic's from ``benches/logic_power.py`` (Yosys on the kit's typical Liberty, the synthesised netlist at gate level through the logic bench's triangular chirp, OpenSTA's ``report_power`` over 5,000 cycles in lock), is given below from the same clean run. The divider's tails, now set from the supply, draw 0.98 mW more than the bias cell's mirrored current did. The routed netlist's figure waits for the flow.

.. list-table::
   :header-rows: 1

   * - Block
     - Power at tt (mW)
   * - oscillator core and coil
     - 9.10
   * - output and divider buffers
     - 10.75
   * - divider
     - 5.42
   * - reference buffers, detector, pump and cancellation DAC
     - 1.58
   * - TDC
     - 1.54
   * - tune DAC and bias cell
     - 1.01
   * - the logic's output drivers in the bench
     - 0.02
   * - logic, synthesised netlist of 17,916 cells, triangular chirp
     - 11.75
   * - total
     - 41.16


The preset's code from the 50 Ohm fit lay 1.8, 25 and 19 MHz from N times the reference at tt, ss_hot and ff_cold, and the alignment runs moved it to within a code or two of the placement run's.

Model against the settling run
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The model's agreement with the settling run comes from a second deck of bench loop, run beside the lock run in its own process: the same circuit and start with the word 0.5 MHz above the preset's, 27 + 52756/65536, run to 1.2 us. The loop model, fitted to the block benches at the corner, then runs around ``madrona_loop`` from the step run's release, with the same preset, word, codes, cancellation gain and phase, and the divider's edges placed where the run's phase-domain divider puts them while the logic holds the loop. ``model_error_pct`` is the worst difference of the two phase trajectories over the same cycles, after a moving average of 8 cycles, against the run's peak. A second model run started at the run's own frequency shows how much of the error the start takes, and judges no row.

The figures below come from development runs of bench loop at 1.2 us, at tt and ss_hot on the step deck alone and at ff_cold with both decks (``signoff sim signoff/madrona.toml loop --corner CORNER`` with ``--step-us 1.2``), made before the detector's hold moved to the falling edge and the model took that hold, and before the model's tune path took the running core as its load. CI runs the step for 0.8 us, 67 cycles after the release, to keep the bench's cost. In the clean run named in the README it gave 218, 452 and 642% at tt, ss_hot and ff_cold, and 38, 39 and 28% with the model started at the run's frequency.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - model_error_pct, worst over the step run (%)
     - 275.0
     - 788.4
     - 1082.7
   * - with the model started at the run's frequency, judging no row (%)
     - 44.2
     - 38.2
     - 36.0
   * - start frequency against the word, model and run (MHz)
     - -1.59, -0.50
     - -2.21, -0.50
     - -2.60, -0.50
   * - CPU time of the step run (minutes)
     - 36.2
     - 35.6
     - 37.7

The model misses the row's 20% at every corner, for two causes found in short runs and in the fits. The model's oscillator starts 1.6 to 2.6 MHz below the word where the run's starts 0.5 MHz below, because the model's tuning curve, fitted through points 0.2 V apart over cycles 6 to 14, and the settling run's cubic through 0.6 to 1.2 V differ by about 1.5 MHz at the same vtune, and the model's tune DAC line puts vtune 1.1 mV higher at the preset's code. Started at the run's frequency the model still misses by 36 to 44%, because while it pulls in the run holds its phase about 16 ps above the model's with 3 to 3.5 fC less charge at the modulator than the pump's line gives at 30 to 40 ps. A tt deck at 27.8 with no step locked 0.7 fC from the line, so the deficit comes with the step's operating point, and the pattern and the phase were not separated. The causes were found in short runs of the step deck at tt and ss_hot and in the fits.

Loop model
----------

The loop model (``model/loop.py``) is a sampled z-domain model of the loop at the reference rate: the oscillator from its tuning curves and proportional step, the divider with the MASH error that the logic itself produces, the detector and pump with the cancellation's residual, the detector held with the TDC's reset to the release that bench pfd_cp gives after the following falling edge, the third-order modulator of the TDC with its dither, and the tune path with two poles. Bench model (``benches/model.py``) fits it at the corner to runs of the block circuits through the corner's header and netlist: the band ends of all 16 bands, the chosen band's curve from 0 V to the supply, the proportional step at every size code, the tune DAC's levels and two poles fitted by least squares to its step from code 384 to 640 into the running core at the chosen band (bench tune_dac, with the core's coil, both buffers and their loads), the pump and the detector's release, the cancellation DAC and the first feedback DAC, whose charge over the pump gain gives the TDC's full scale. It then runs the logic in Icarus through cocotb (``model/cosim.py``), closed around the model sample by sample, two scenarios at a time.

Four cases give the loop rows: CW cold starts at 2.76, 2.80 and 2.84 GHz and a triangular chirp of 100 MHz in 200 us from 2.75 GHz. The cold start row takes the worst of them and of the sawtooth's own start from 2.75 GHz. Each case's bandwidth and peaking come from the linear closed loop at the codes its trim chose, the CW cases at their frequency and the triangle at its start, middle and end, and each row takes the worst case. Because the size step's choices lie apart, each case's choice and its neighbours are also taken at the edges of the readings that take them: the fitted proportional step is scaled so that the case's choice and the next larger one sit with the reading at the step's limit, and the case's choice and the next smaller one with the reading just short of the next larger choice, with the integral gain following the path. Rows bandwidth_at_size_limit, bandwidth_below_size_step and peaking_at_size_steps of ``signoff/madrona.toml`` take the worst over the cases. A sawtooth of 100 MHz in 50 us gives the relock, and two CW starts at 2.78 GHz with ``CANCEL_START`` written 30% below and 30% above the matched gain give the LMS's trained gain after 40,000 cycles in lock. The relock and the chirp linearity are taken from the oscillator's frequency averaged over blocks of 20 reference cycles (200 ns).

The jitter and phase noise are estimates (``model/noise.py``) from simulated sensitivities and device noise: the oscillator's impulse sensitivity from 20 kicks of 20 fC in one transient and its device noise from .noise at 16 points of its cycle, the pump, first integrator and feedback DAC from .noise, the tune DAC from .noise, and the TDC side from the model's own time error in lock. The device noise runs once a corner and is taken through each case's trimmed loop, and the rows take the worst case. The TDC side is a Welch average of Hann segments of 4,096 cycles, half overlapped, over 16,384 cycles: in CW from 32,000 cycles after the lock flag, once the LMS has made its last change of step, and in the triangle over its last 16,384 cycles. Tones that stand out of the time error are taken out before the average and reported apart, because they belong to the spur figures. The noise runs still sit at a fixed band and vtune through 50 Ohm (finding V), and none of these figures is taken from a noiseless run.

Each case's codes and figures, from the clean run of ``.ci/run`` named in the README: band, size code, live taps, integral gain and cancellation gain; bandwidth and peaking; the greatest bandwidth with the reading at the size step's limit and the least just short of the next choice, each with its size code and live taps, and the greater peaking of the two; cold start; jitter and phase noise at 100 kHz.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - CW at 2.76 GHz
     - 2, 3, 7, 496, 148; 1.12 MHz, 0.96 dB; 1.17 MHz (3, 7) and 0.95 MHz (4, 5), 1.00 dB; 29.14 us; 1.28 ps, -93.6 dBc/Hz
     - 0, 5, 8, 489, 128; 1.07 MHz, 1.11 dB; 1.10 MHz (5, 8) and 0.85 MHz (6, 6), 1.15 dB; 34.46 us; 1.96 ps, -90.1 dBc/Hz
     - 5, 3, 6, 515, 185; 1.15 MHz, 0.82 dB; 1.18 MHz (3, 6) and 1.05 MHz (3, 6), 0.86 dB; 29.81 us; 1.11 ps, -94.9 dBc/Hz
   * - CW at 2.80 GHz
     - 0, 3, 7, 515, 146; 1.17 MHz, 0.91 dB; 1.21 MHz (3, 7) and 0.97 MHz (4, 5), 0.95 dB; 34.10 us; 1.20 ps, -99.6 dBc/Hz
     - 0, 5, 8, 468, 115; 1.12 MHz, 1.04 dB; 1.18 MHz (5, 8) and 0.90 MHz (6, 6), 1.07 dB; 32.54 us; 1.86 ps, -90.6 dBc/Hz
     - 4, 3, 6, 478, 189; 1.22 MHz, 0.78 dB; 1.22 MHz (3, 6) and 1.08 MHz (3, 6), 0.83 dB; 30.88 us; 1.50 ps, -92.9 dBc/Hz
   * - CW at 2.84 GHz
     - 0, 4, 5, 433, 151; 0.99 MHz, 0.93 dB; 1.15 MHz (3, 7) and 0.94 MHz (4, 5), 0.97 dB; 34.74 us; 1.43 ps, -94.7 dBc/Hz
     - 0, 5, 8, 467, 110; 1.18 MHz, 1.03 dB; 1.19 MHz (5, 8) and 0.91 MHz (6, 6), 1.08 dB; 36.38 us; 2.08 ps, -88.9 dBc/Hz
     - 2, 2, 8, 441, 179; 1.22 MHz, 0.80 dB; 1.37 MHz (2, 8) and 0.98 MHz (3, 5), 0.83 dB; 33.58 us; 0.91 ps, -99.3 dBc/Hz
   * - triangle from 2.75 GHz
     - 3, 3, 7, 479, 156; 1.10 to 1.25 MHz, 1.10 dB; 1.30 MHz (3, 7) and 0.93 MHz (4, 5), 1.15 dB; 33.04 us; 1.79 ps, -88.1 dBc/Hz
     - 0, 6, 7, 512, 124; 1.08 to 1.23 MHz, 1.06 dB; 1.30 MHz (7, 7) and 0.93 MHz (6, 7), 1.12 dB; 30.59 us; 2.29 ps, -86.3 dBc/Hz
     - 6, 3, 6, 477, 186; 1.14 to 1.30 MHz, 0.92 dB; 1.47 MHz (3, 6) and 1.12 MHz (3, 6), 0.93 dB; 33.63 us; 1.66 ps, -91.6 dBc/Hz

The worst figures of the same run, with the LMS cases and the CPU time:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - cold start, worst of the four cases and the sawtooth's start (us)
     - 35.17
     - 36.38
     - 35.76
   * - cold start of the sawtooth (us)
     - 35.17
     - 32.72
     - 35.76
   * - acquire's cycles, worst of the cases, against its limit of 3,000
     - 642
     - 450
     - 386
   * - relock after a sawtooth flyback (us)
     - 0.8
     - 1.4
     - 1.2
   * - relock after each flyback from the second, in turn (us)
     - 0.8, 0.6, 0.6
     - 1.4, 1.4, 1.4
     - 1.2, 1.2, 1.2
   * - triangular chirp, rms from a linear fit (kHz)
     - 14.5
     - 15.4
     - 18.4
   * - least bandwidth after trim (MHz)
     - 0.99
     - 1.07
     - 1.14
   * - greatest bandwidth after trim (MHz)
     - 1.25
     - 1.23
     - 1.30
   * - peaking after trim (dB)
     - 1.10
     - 1.11
     - 0.92
   * - greatest bandwidth with the size step's reading at its limit (MHz)
     - 1.296
     - 1.296
     - 1.465
   * - least bandwidth with the reading just short of the next choice (MHz)
     - 0.930
     - 0.854
     - 0.985
   * - peaking at both edges of the size step's choices (dB)
     - 1.15
     - 1.15
     - 0.93
   * - least bandwidth before trim (MHz)
     - 2.32
     - 0.82
     - 2.70
   * - greatest bandwidth before trim (MHz)
     - 2.52
     - 0.91
     - 2.84
   * - peaking before trim (dB)
     - 0.89
     - 1.82
     - 2.30
   * - integrated jitter, 10 kHz to 50 MHz, estimate (ps)
     - 1.79
     - 2.29
     - 1.66
   * - of which oscillator (ps)
     - 0.47
     - 1.55
     - 0.16
   * - of which detector (ps)
     - 0.24
     - 0.24
     - 0.22
   * - of which tune DAC (ps)
     - 0.71
     - 0.76
     - 0.55
   * - of which TDC side (ps)
     - 1.55
     - 1.48
     - 1.54
   * - phase noise at 100 kHz, estimate (dBc/Hz)
     - -88.1
     - -86.3
     - -91.6
   * - strongest tone taken out of the TDC side (dBc)
     - -32.3
     - -44.2
     - -33.3
   * - at (kHz)
     - 74.7
     - 91.9
     - 75.5
   * - LMS gain trained from 70% of the matched gain, 256 for one
     - 147
     - 118
     - 192
   * - matched gain at 2.78 GHz, 256 for one
     - 151.9
     - 119.0
     - 196.3
   * - trained gain against matched, from 70% (%)
     - -3.2
     - -0.8
     - -2.2
   * - trained gain against matched, from 130% (%)
     - -1.3
     - +3.4
     - -0.6
   * - TDC full scale (ps)
     - 83.9
     - 79.7
     - 92.6
   * - tune path's poles into the running core (ns)
     - 36.05, 3.98
     - 36.85, 4.85
     - 36.25, 2.60
   * - CPU time of the fits (s)
     - 919
     - 904
     - 922
   * - CPU time of the model runs (s)
     - 314
     - 303
     - 319

Every row of the model is met at every corner except the jitter at ss_hot, where the oscillator's share is the tail's pushing of its unfiltered bias (finding U), and the stretch goal of -100 dBc/Hz at 100 kHz, which the TDC side's spread hump from the cancellation's rounding holds back (Design failures, Logic and model). The cold start meets its 40 us, but not the aim of 35 us, at every corner in the model bench's cases, and over development starts with the tuning curves moved by -2 to +2 MHz, before the tune path took the running core as its load, it took up to 42.4 us at tt and 41.5 us at ss_hot (``signoff/pending``, cold_start_spread). The chirp, noise and LMS figures come from the one-bit loop, which amplifies the host's floating-point differences, so they move between hosts.

The phase noise by source at tt (``doc/phase_noise.png``, drawn by ``doc/plot_phase_noise.py``) comes from an earlier run of the estimate with a stand-in loop of the plan's loop parameters, not from the model's trimmed loops.

Logic
-----

The logic (``rtl/``, top ``madrona_ctrl``) holds the loop's own filter and modulators, the start-up sequencer, the band search, the loop-gain trim, the cancellation's LMS, lock and loss-of-lock detection, the chirp generator with its replica of the DAC path, and the register map. ``doc/registers.rst`` gives its ports, registers and sequence. Each module has its Icarus unit bench in ``tests/rtl/``, among them ``tests/rtl/slip_sync_test.sv``, which sweeps the divider's phase against the reference over 48 runs and 3,120 slips. Bench logic (``benches/logic.py``, ``make logic``) runs eight cocotb cases against the loop model at tt's fits (``tests/cases/fits_tt.json``, written by ``MODEL_ARGS='--write-fits tests/cases/fits_tt.json' signoff sim signoff/madrona.toml model --corner tt``), and a reset test in Icarus that fails on any unknown output. The results below come from the clean run of ``.ci/run`` named in the README, whose logic bench took 72 CPU seconds, with each cold start from the start write to the lock flag.

.. list-table::
   :header-rows: 1

   * - Case
     - Result
   * - cold start, CW at 2.7813 GHz
     - passed, lock in 30.0 us
   * - CW at 2.8137 GHz
     - passed, lock in 36.8 us
   * - triangular chirp from 2.75 GHz
     - passed, lock in 33.2 us
   * - sawtooth chirp from 2.75 GHz, three flybacks
     - passed, lock in 35.2 us, relock in 0.94, 0.74 and 0.75 us
   * - target at 2.3 GHz, outside every band
     - passed, cal_fail raised
   * - loss of lock after a 60 MHz shift of the tuning curve
     - passed, first lock in 37.0 us, band search rerun
   * - register writes during a chirp
     - passed, lock in 33.2 us
   * - one block saturated while the four-block total stays near zero, then a block with an overload reset
     - passed, the lock flag stayed low and rose once the bits returned
   * - failures, cases, unknown outputs after reset
     - 0, 8, 0

The LMS trains the cancellation gain from ``CANCEL_START``, which each case writes with the matched gain at tt's fits. Yosys maps the logic to many more cells of sky130_fd_sc_hd than the plan's 3,000, as ``signoff/pending`` gives.

Blocks
------

Each block figure comes from its own bench on the schematic, run as ``signoff sim signoff/madrona.toml BENCH --corner CORNER`` once the divider, the detector hold and the buffered reset gate were in. The pfd_cp rows come from runs at the commit "Hold the detector to the falling edge after the TDC's reset, hold it so in the loop model, and mend the acquire for it", with the hold's latch. The window's delay cells changed after the cancel_dac run, so its LSB was not rerun. Bench pfd_cp's release run holds the detector to just after a rising edge, and its release is the rise of the flip-flops' reset after the falling edge that follows. Its first charge after a release comes from the cycle that follows, with the divider edge 1.06 ns after the reference edge and 3 ns before it, where the detector released with the TDC read -1,906 fC for the late edge at tt. The tdc rows come from runs at the same commit with the bench's integrators started at half the supply and the TDC's reset released 0.3 ns after a rising edge.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
     - Bench
   * - count errors over moduli 16 to 31 and a changing sequence, through cml_buf at 2.73, 2.80 and 2.87 GHz
     - 0
     - 0
     - 0
     - divider
   * - least setup of the swallow at the decision edge over the three frequencies (ps)
     - 396.7
     - 345.2
     - 451.1
     - divider
   * - divider delay, clock to output (ps)
     - 885
     - 1118
     - 701
     - divider
   * - divider supply current at 2.80 GHz (mA)
     - 3.09
     - 2.54
     - 3.80
     - divider
   * - pump gain (fC/ps)
     - 0.2394
     - 0.2503
     - 0.2201
     - pfd_cp
   * - detector reset pulse (ps)
     - 460
     - 640
     - 335
     - pfd_cp
   * - step between the lead and lag lines of the charge (ps)
     - -0.14
     - 0.54
     - -1.72
     - pfd_cp
   * - cancellation window (ns)
     - 1.95
     - 2.55
     - 1.48
     - pfd_cp
   * - detector's release after the falling edge (ns)
     - 0.57
     - 0.81
     - 0.43
     - pfd_cp
   * - first charge after a release, divider 1.06 ns late (fC)
     - +255
     - +270
     - +238
     - pfd_cp
   * - first charge after a release, divider 3 ns early (fC)
     - -722
     - -773
     - -662
     - pfd_cp
   * - cancellation LSB (fC), with the earlier delay cells
     - 2.2617
     - 2.6867
     - 1.5943
     - cancel_dac
   * - TDC gain with the real detector and pump (1/ps)
     - 0.01112
     - 0.01027
     - 0.01080
     - tdc
   * - TDC bit mean at -60, -30, 0, 30, 60 ps
     - -0.688, -0.339, 0.006, 0.332, 0.645
     - -0.611, -0.295, 0.008, 0.304, 0.631
     - -0.656, -0.310, 0.003, 0.363, 0.628
     - tdc
   * - first integrator 4 ns after the TDC's release from a held detector (mV)
     - -26.2
     - -23.1
     - -28.4
     - tdc
   * - OTA gain (dB) and unity-gain frequency (MHz)
     - 38.1, 1683
     - 36.9, 1326
     - 37.9, 1937
     - ota
   * - tune DAC LSB (mV) and step at the major carries (LSB)
     - 1.758, 0.070
     - 1.670, -0.054
     - 1.846, 0.084
     - tune_dac
   * - bias output (uA) and supply sensitivity for 5% (%)
     - 19.97, 1.12
     - 21.34, 1.15
     - 19.53, 1.19
     - bias


The divider's first two 2/3 cells are CML, so the first cell's swallow loop stays in CML, and the level shift follows the second cell. Each CML cell sets its tails from a resistor of its loads' type fed from the supply, switched off with the bias cell, so the swing holds over the bias cell's spread. The divider rows above come from runs of bench divider at the state of the oscillator and divider that CI runs, in which the modulus reaches the chain through eight register delays from 1 ps to 3 ns in turn, and it counts every modulus and the sequence at the four crossings too, with at least 374.7 ps of setup (``doc/crossings.rst``, Divider).

Oscillator core
---------------

The core is drawn by one Magic script, ``layout/vco_core.tcl``, with the kit's device generators (``doc/vco_core_layout.png``, made by ``make plots``). The coil pins sit at the top edge, and the tank lines run down from them on metal5. The cross-coupled pair lies between the lines with the tail below it, and the tuning varactors lie below the tail in one well on vtune. The tank capacitors stand left and right of the lines as mirror images about the core's axis. The bank and the proportional unit are cells of their own along the bottom edge, where the band, tap and step pins meet the logic, and vtune and ibias leave through the gap between them. The top plates of the four large tank capacitors are contacted over a third of their width, because the extraction counts metal4 over metal3 inside a MIM where the top plate shields the two.

Magic gives every finger an instance of its own, and the 376 varactor fingers slow the oscillator bench at tt from 0.9 s to 39 s of CPU for 0.5 ns with ngspice's default solver. Both configurations therefore simulate Magic's netlist with the identical fingers in parallel merged into one instance with ``m`` (``layout/merge_fingers.py``, built as ``build/layout/vco_core_merged.spice``). The coil's pi model stays outside the cell, and both buffers load the core as their schematic.

The figures below come from the clean run of ``.ci/run``, in its ``signoff run signoff/vco_core.toml`` (extracted core, bench core, which is ``benches/vco.sp``). The same deck is the bench vco of ``signoff/madrona.toml``, which reads the same netlist and gave the same figures in that run. That configuration lists them as schematic figures, because the buffers of the bench are cells of it with no layout. The wiring capacitance per net is the sum of the capacitors on that net in Magic's netlist (``build/extracted/vco_core.spice``).

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - size (um)
     - 260 by 161.5
   * - LVS
     - 110 devices and 23 ports match
   * - KLayout rule deck
     - no error
   * - Magic full rules
     - 376 marks of licon.16, one on every varactor gate, a fault of the kit's rule that stands in ``signoff/pending``
   * - extracted wiring capacitance (fF)
     - 1725 in all, 237 on coilp, 231 on coiln, 194 on each coupling capacitor's bottom plate


.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - lowest frequency reached (GHz)
     - 2.448
     - 2.371
     - 2.532
   * - highest frequency reached (GHz)
     - 3.026
     - 2.942
     - 3.083
   * - least band overlap (%)
     - 89.7
     - 87.1
     - 90.7
   * - chirp band code
     - 4
     - 1
     - 7
   * - chirp band on vtune alone (GHz)
     - 2.664 to 2.913
     - 2.683 to 2.912
     - 2.672 to 2.913
   * - chirp band margin around 2.74 to 2.86 GHz (MHz)
     - 53.07
     - 52.15
     - 52.73
   * - tuning gain in the chirp band (MHz/V)
     - 356
     - 214
     - 268
   * - proportional step, eight taps at size code 4 (MHz)
     - 2.50
     - 1.43
     - 3.06
   * - tank amplitude, differential peak (V)
     - 1.11
     - 1.15
     - 1.18
   * - oscillator core current (mA)
     - 5.30
     - 5.01
     - 5.53
   * - largest voltage across a device (V)
     - 1.868
     - 1.810
     - 1.942


Every oscillator row of the specification is met on the extracted core at every corner. The core's schematic no longer carries estimated wire loads, and neither configuration simulates it.

The same bench was run once outside CI at two crossings of the specification's ranges, with ``signoff sim signoff/vco_core.toml core`` and the corner and ``--at`` settings in the table (extracted core). The crossing of fast passives against slow transistors and its reverse was not run for the core, because the configuration ties the passives' corner to the process corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - slow and cold (ss_hot at -40 °C)
     - fast and hot at low supply (ff_cold at 125 °C and 1.71 V)
   * - lowest and highest frequency reached (GHz)
     - 2.376, 2.944
     - 2.525, 3.121
   * - least band overlap (%)
     - 86.9
     - 91.6
   * - chirp band margin around 2.74 to 2.86 GHz (MHz)
     - 49.08
     - 72.52
   * - tuning gain in the chirp band (MHz/V)
     - 200
     - 477
   * - proportional step, eight taps at size code 4 (MHz)
     - 1.50
     - 3.58
   * - oscillator core current (mA)
     - 5.58
     - 4.64
   * - largest voltage across a device (V)
     - 1.791
     - 1.773



