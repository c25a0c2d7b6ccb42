Control logic and registers
===========================

``madrona_ctrl`` is the logic of madrona-sweep. It holds the loop's own logic (``madrona_loop``: FIR, accumulator, tune delta-sigma, MASH 1-1, cancellation, dither, overload) and around it the start-up sequencer, the band search, the loop-gain trim, the cancellation's LMS, lock and loss-of-lock detection, the chirp generator with its DAC path replica, and the register map. Everything but the MASH and the divider's edge counter runs on the 100 MHz reference. The register port is synchronous to the reference.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 18 10 10 62

   * - Port
     - Direction
     - Width
     - Function
   * - ``clk_ref``
     - in
     - 1
     - 100 MHz reference
   * - ``clk_div``
     - in
     - 1
     - divider output, which clocks the MASH and the band search's edge counter
   * - ``rst_n``
     - in
     - 1
     - chip reset, asynchronous, low active
   * - ``tdc_bit``
     - in
     - 1
     - quantizer bit, which changes just after the reference's falling edge
   * - ``reg_write``, ``reg_address``, ``reg_wdata``
     - in
     - 1, 5, 16
     - register write, taken on the reference's rising edge
   * - ``reg_rdata``
     - out
     - 16
     - combinational read of ``reg_address``
   * - ``band``
     - out
     - 4
     - capacitor bank code, 0 for the highest band in frequency
   * - ``pstep``
     - out
     - 3
     - proportional size code
   * - ``ptap``
     - out
     - 8
     - proportional varactor taps
   * - ``dac_code``
     - out
     - 10
     - tune DAC code, 0 for the lowest frequency of a band
   * - ``mod``
     - out
     - 4
     - divider modulus less 16, on the divider clock
   * - ``cancel_code``
     - out
     - 7
     - cancellation DAC code, two's complement, registered on the reference's falling edge
   * - ``dither``
     - out
     - 1
     - PRBS dither at the quantizer
   * - ``tdc_rst``
     - out
     - 1
     - TDC integrators held in reset
   * - ``lock``, ``lol``, ``cal_fail``
     - out
     - 1 each
     - status flags, as in the ``STATUS`` register

Registers
---------

The frequency word is the output frequency over the reference, with 16 fraction bits (one LSB is 1.526 kHz). ``model/registers.py`` gives the same map to Python and builds the writes of each mode. Registers take writes from the first rising edge after the reset is released. An unused address reads 0.

.. list-table::
   :header-rows: 1
   :widths: 8 16 8 10 20 38

   * - Address
     - Name
     - Access
     - Reset
     - Fields
     - Meaning
   * - 0x00
     - ``CONTROL``
     - rw
     - 0x0002
     - [0] run, [1] dither
     - Run starts the sequence from the start step, and clearing it returns the logic to idle and clears every flag. Dither enables the PRBS at the quantizer.
   * - 0x01
     - ``START_INTEGER``
     - rw
     - 27
     - [4:0]
     - integer part of the start word
   * - 0x02
     - ``START_FRACTION``
     - rw
     - 0x8000
     - [15:0]
     - fraction of the start word
   * - 0x03
     - ``SLOPE``
     - rw
     - 1678
     - [15:0]
     - word change a reference cycle during a ramp, in units of 2^-24 of the reference (5.96 Hz), so 1678 is 10 kHz a cycle
   * - 0x04
     - ``RAMP``
     - rw
     - 10000
     - [15:0]
     - reference cycles of one ramp, 8 or more
   * - 0x05
     - ``CANCEL_START``
     - rw
     - 256
     - [8:0]
     - cancellation gain loaded before the LMS trains it, 256 for one
   * - 0x06
     - ``MODE``
     - rw
     - 0
     - [1:0]
     - 0 CW, 1 triangle, 2 sawtooth. A write of this register commits the start word, slope and ramp with it.
   * - 0x10
     - ``STATUS``
     - r
     - 0
     - [0] lock, [1] lol, [2] cal_fail, [3] learning, [7:4] state
     - Lock is set in the lock state once the last four 64-cycle blocks hold a bit mean within 0.25, each block one within 0.5, with no overload reset in them, and cleared by a loss of lock. Lol is set by a loss of lock and cleared by the next lock. Cal_fail is set when the search or the acquisition fails. Learning is set through the learning ramp before the first sawtooth. The states are 0 idle, 1 start, 2 search, 3 acquire, 4 fractional, 5 trim, 6 lock, 7 fail.
   * - 0x11
     - ``BAND``
     - r
     - 8
     - [3:0]
     - band chosen by the search
   * - 0x12
     - ``STEP``
     - r
     - 4
     - [2:0]
     - proportional size code set by the trim
   * - 0x13
     - ``INTEGRAL_GAIN``
     - r
     - 1024
     - [15:0]
     - accumulator gain in lock, in accumulator LSBs a cycle (65536 for one tune DAC code)
   * - 0x14
     - ``CANCEL_GAIN``
     - r
     - 0
     - [8:0]
     - cancellation gain from the LMS, 256 for one
   * - 0x15
     - ``TUNING_GAIN``
     - r
     - 0
     - [15:0]
     - accumulator change for the trim's 4 MHz word step, in 1/2048 of a tune DAC code
   * - 0x16
     - ``PROPORTIONAL``
     - r
     - 0
     - [15:0]
     - accumulator change for two taps forced high against low, in 1/2048 of a tune DAC code
   * - 0x17
     - ``ACCUMULATOR``
     - r
     - 0
     - [15:0]
     - accumulator bits 25 to 10
   * - 0x18
     - ``REPLICA``
     - r
     - 22
     - [5:0]
     - coefficient of the DAC path replica's first pole, 64 for one
   * - 0x19
     - ``COUNT_LOW``
     - r
     - 0
     - [9:0]
     - divider edges at 28 in 280 cycles, in the chosen band at tune code 0 (one count is 10 MHz)
   * - 0x1a
     - ``COUNT_HIGH``
     - r
     - 0
     - [9:0]
     - the same at tune code 1023
   * - 0x1b
     - ``WORD_INTEGER``
     - r
     - 28
     - [4:0]
     - integer part of the word at the MASH
   * - 0x1c
     - ``WORD_FRACTION``
     - r
     - 0
     - [15:0]
     - fraction of the word at the MASH
   * - 0x1d
     - ``ACQUIRE_CYCLES``
     - r
     - 0
     - [11:0]
     - reference cycles of the last acquire, to its exit or to its limit of 3,000

Sequence
--------

The chip team writes the mode's registers and then ``CONTROL`` with run set, or the other way round, and waits for lock. ``model/registers.py`` gives ``cw(frequency_hz)``, ``triangle(start_hz, span_hz, period_s)`` and ``sawtooth(start_hz, span_hz, ramp_s)``, each a list of writes that ends with ``MODE``, and ``start()``. The sequencer then runs these steps.

.. list-table::
   :header-rows: 1
   :widths: 14 66 20

   * - Step
     - Action
     - Cycles
   * - start
     - The TDC is held in reset and the accumulator at mid code while the ramp's end word is worked out from ``SLOPE`` and ``RAMP``.
     - 100
   * - search
     - With the divider at 28, each count is of divider edges over 280 cycles, 10 MHz a count. Band 8 is counted at code 0, and the band predicted from it at 22.5 MHz a band is counted at codes 0 and 1023. The band must count 40 MHz or more below the start at code 0 and reach the higher of the chirp's end and the acquire frequency by 40 MHz at code 1023. If it misses either end the search moves one band toward the miss and counts again, and a band short at both ends, or a move back, sets cal_fail. The chosen band is then counted at code 512. A target outside every band sets cal_fail, and the logic stays in the fail state with the TDC held until run is cleared.
     - about 1,240
   * - acquire
     - The word is the start word rounded up to an integer, or down when that lies 40 MHz or more above the band's bottom. The accumulator is preset from the count at code 512, with the middle slope taken as 2.3 times the band's mean slope between its end counts, and the tune filter settles for 16 cycles before the TDC is released. With the loop held, the sign of the first run of four bits gives the divider's side of the reference edge, and a slip every 4 cycles sweeps the divider toward it until the bits turn, then steps back 3 periods, clears the TDC and releases the loop. The sweep gives up after 200 cycles. The acquire then runs at integer N with size code 4 and four times the accumulator gain, sixteen times until a block is aligned and through a run of 16 equal bits. A run of 16 equal bits slips the divider by one oscillator period toward the reference edge and clears the TDC, and every clear of the TDC also centres the proportional taps. The first slip, and each slip the same way as the one before it, also steps the accumulator by 640 word LSBs (0.98 MHz) against the drift. A run the other way than the last slip means that the phase sits near half a period, where a slip would only throw it to the other side, so that run clears the TDC without a slip or a step, the next run slips whichever way it goes, and the rest of the acquire runs at size code 7 and four times the gain. A slip lengthens or shortens one divider cycle by one period through a toggle and a two-flop synchroniser into the divider clock. The step ends after 128 cycles and two 64-cycle blocks in a row of bit mean within 0.8 with no slip and no overload reset, and fails after 3,000 cycles.
     - 130 to 700
   * - fractional
     - The word crosses to the divider, which it does only here and at the acquire's start, and is applied through the replica with the accumulator preset by the word step. The LMS is loaded from ``CANCEL_START`` and starts to train. The loop stays wide with four times the gain, and the divider moves as in the acquire for 256 cycles. The step ends after 128 cycles once two 64-cycle blocks in a row each hold a bit mean within 0.25 with no overload reset and no slip.
     - 150 to 850
   * - trim
     - Three windows, each settled before it is read, give the accumulator's mean over 128 cycles and the count of ones in them. The base window has taps 0 and 1 forced low after 64 settling cycles. The word then steps by 4 MHz with a preset, and the second window, after 96 cycles at four times the gain and 96 at the gain, gives the tuning gain. The third, with the two taps forced high and the same settling, gives the two-tap step at code 4. The two-tap reading is scaled by 1 + 3/128 of the difference of the windows' ones, and the tuning reading gains 3/128 of the two-tap reading for each extra one, because six live taps move the accumulator with the bit. The trim then takes the largest whole path, over size codes 1 to 7 with eight, seven, six or five live taps, at or below 0.432 of the 4 MHz reading, 1.73 MHz, and sets the accumulator gain at 0.0026 of that path a cycle. The bandwidth grows about as the path to the power 1.9, so the choices must lie close: with five to eight live taps at every code they lie at most 13% apart where the readings of every corner fall, and the limit leaves room for a step between choices, so that a path at the limit and a path just short of the next choice both keep 0.8 to 1.5 MHz at each corner of the loop model (``doc/results.rst``). With seven live taps the oldest tap is forced low, with six the oldest is forced high and the next low, and with five the oldest is forced high and the next two low. In a sawtooth, three 10 MHz steps, up, down and up, each nudge the replica's first pole by the bit mean of the 32 cycles after it, and a fourth returns the word, all before the lock flag. CW and the triangle have no word step.
     - about 900, and 214 more in a sawtooth
   * - lock
     - The trimmed size code, live taps and gain apply, with a preset for the move of the proportional path's centre. The chirp starts, and lock is set once the last four blocks hold a bit mean within 0.25, each block one within 0.5, and no overload reset came in them.
     - 256 or more

The TDC's reset also holds the phase detector, which leaves its hold shortly after the reference's falling edge that follows the end of the reset (``doc/results.rst`` gives the delay at each corner). Each release of the detector, after the search, the sweep, a slip, an overload reset or a loss of lock, therefore reads a divider edge against the nearer reference edge, late or early by up to about half a period.

The tuning varactor's curve is an S, nearly flat over the bottom 20 MHz and the top 30 MHz of each band and steep between. The search therefore keeps 40 MHz from either end of the chosen band, and the acquire's preset comes from a count at the middle code, where the curve is steepest, rather than from a code interpolated between the end counts, which lands on a flat end and gave presets up to 43 MHz off in the model's fits.

Loss of lock is a 64-cycle block in the lock state with a bit mean beyond 0.8 or an overload reset, outside the 164 cycles after a flyback. An overload reset counts because it also releases the detector on the nearer reference edge, so a loop far off in frequency gives blocks of both signs. Before the lock flag is first set, blocks count only after 1,000 cycles, and a loop that has not locked after 4,000 cycles counts as lost. A loss of lock sets lol, clears lock, stops the chirp, clears the TDC for four cycles and reruns the band search, acquire, fractional and trim.

The LMS correlates the bit with the cancellation code through three registered poles of 1/4, which match the TDC modulator's signal transfer, the path by which the residual reaches the bit. The bit passes (1 + 1/z) cubed before its sign is taken, which removes its tone at half the reference. The update is sign-sign, with a step of 1/512 of the gain that halves after 4,096, 8,192 and 16,384 trained cycles from the fractional step, so that every corner converges in about the same count of cycles and the gain then wanders little. Training runs from the fractional step on, through the lock, and holds whenever the last block's bit mean lies beyond 0.25, because in a transient the loop's own response dominates the bit. ``CANCEL_START`` is written with the corner's fitted gain, from which the LMS trains.

Modes
-----

In CW the word is the start word. In triangular chirp the word rises by ``SLOPE`` each cycle for ``RAMP`` cycles and falls for as many. In sawtooth chirp it rises for ``RAMP`` cycles and then flies back to the start word. The accumulator is fed the slope each cycle, scaled by the trimmed tuning gain, so that the integral path only corrects the curve's departure from a line.

The feed is learned in eight segments of each ramp. At the end of a segment its feed moves by the accumulator's corrections over the segment divided by a power of two between its length and twice its length, so each ramp takes up half to all of the remaining error. A falling ramp uses the segments in reverse with the feed negated. The first ramp after a sawtooth is written is a learning ramp at half the slope over twice the cycles, whose segments are scaled for the full slope.

At a flyback the accumulator is preset to the value stored at the ramp's start, refined after each flyback by the corrections that the loop made over the wide window. The word reaches the MASH through the replica of the DAC path, two first-order poles that follow the tune path with the running oscillator core on vtune, whose poles ``doc/results.rst`` gives. The first starts at a coefficient of 22/64 a cycle, which matches that path's delay, and is refined by the sawtooth's learning steps and after every flyback by the bit mean of the next 32 cycles. The second is fixed at 31/32 a cycle. The preset waits one cycle for the word, because the word reaches the divider's count a cycle later than a preset reaches the oscillator. For 100 cycles the size code is 4 and the gain four times the trimmed gain, and loss-of-lock detection is blanked for 164 cycles.

A write of ``MODE`` in the lock state takes effect at once. When the new start and end words lie inside the chosen band by the search's counts and margins, the chirp restarts at the new start word with an accumulator preset for the word step, and the loop stays wide with loss-of-lock detection blanked for 1,000 cycles. Otherwise the band search reruns, without lol. ``SLOPE`` and ``RAMP`` written without ``MODE`` wait for the next ``MODE`` write.

Departures from the plan
------------------------

Wide mode keeps size code 4 and takes four times the gain, not size code 7 and sixteen times, because the sampled loop model's closed loop peaks strongly at size code 7. The trim takes the whole proportional path up to 1.73 MHz and sets the accumulator from it, and not the plan's 2.3 MHz and 10 kHz a cycle, because the modulator's signal transfer delays the bit by about 4.6 cycles beyond the FIR's 4.5, which the plan's crossover did not count. The trim forces two taps and scales its reading, as the second review's first case requires, where the plan forced all eight. The divider has no restart input, so the acquire sweeps it by whole periods through slips. The band search keeps 40 MHz, not 10 MHz, from the bottom of the chosen band and from its top, because of the tuning curve's flat ends.

Verification
------------

Each module has its unit testbench in ``tests/rtl``. The logic bench (``benches/logic.py``, bench ``logic``) runs the cocotb cases of ``tests/logic/cases.py`` on ``madrona_ctrl`` in Icarus with the loop closed around the sampled loop model by ``model/cosim.py``, at tt's fits. Each case writes ``CANCEL_START`` with the gain that matches the model's pump at its first start frequency, from which the LMS trains. Its cases are a cold start to lock, a target below every band where cal_fail must rise, CW, a triangular chirp, a sawtooth with flybacks, a loss of lock after a 60 MHz shift of the tuning curve with recovery through a new band search, register writes during a chirp, and a block that saturates while the four-block total stays near zero, which must not raise the lock flag. Its reset test (``tests/logic/reset_test.sv``) runs the logic through a power-up reset and a reset during the search and counts the outputs that were ever unknown.

The figures below come from one run of ``signoff sim signoff/madrona.toml logic --corner tt``, with the logic in Icarus around the sampled loop model at the fits of ``tests/cases/fits_tt.json`` (model). The lock time is counted from the write of ``CONTROL``.

.. list-table::
   :header-rows: 1
   :widths: 46 18 36

   * - Figure
     - Value
     - Case
   * - lock time at 2.7813, 2.8137 and 2.7913 GHz CW (us)
     - 35.0, 35.8, 38.2
     - cold_start, cw, loss_of_lock
   * - lock time with a chirp from 2.75 GHz (us)
     - 39.6
     - triangle, sawtooth, writes_during_chirp
   * - frequency error in CW over 20 us (kHz)
     - 0.14
     - cw
   * - triangle's rms deviation from a line, falling and rising ramps (kHz)
     - 11.5, 12.6
     - triangle
   * - relock to 200 kHz after each of three flybacks (us)
     - 1.43, 1.43, 1.44
     - sawtooth
   * - sawtooth ramps' rms deviation from a line (kHz)
     - 14.8, 15.4, 23.3
     - sawtooth
   * - cal_fail after the start for a target at 2.3 GHz (us)
     - 10.5
     - cal_fail
   * - lol after a 60 MHz shift of the tuning curve (us)
     - 1.3
     - loss_of_lock
   * - failed checks, cases, outputs unknown after reset
     - 0, 7, 0
     - all
