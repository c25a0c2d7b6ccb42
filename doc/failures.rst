Design failures
===============

Each entry names what failed, its cause and its fix.

Oscillator
----------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The varactor bank simulated 200 times too much capacitance.
     - The kit's cap_var symbol writes both ``VM`` and ``m``, which ngspice multiplies.
     - Each varactor instance carries its own format that drops ``m``.
   * - The tank did not start at 2.39 GHz.
     - Bank units of 250 fF behind 4 um switches had a branch Q of about 5.
     - Units of 62 fF with 6 um of switch each, and a fixed MIM sized for the top band.
   * - The low bands lost their tuning range.
     - Bank nodes biased through resistors and pulled to ground when on dragged the shared varactor bias from 1.2 V to 0.5 V.
     - Off bank nodes are biased through weak PMOS devices gated by the band bit.
   * - Off bank switches saw 1.97 V.
     - Their nodes sat at 1.2 V and swung with the tank.
     - A separate bias tap at half the supply for the bank.
   * - The proportional step reached only 2.0 MHz at ss_hot with the largest size code.
     - The varactor slope falls when hot, and the ladder left 26 mV at code 0.
     - A 1.9 um ladder step and 16 um shunts. The step now spreads 2.2 times across corners, which the trim must take up.
   * - The oscillator bench printed stray figures.
     - ``meas`` inside ``.control`` prints lines of the form ``name = value``.
     - Zero crossings are found with vector operations, and only figures are echoed.

TDC
---

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The OTA gain was 19 dB.
     - The tail and input pair were in triode, because the bias diode of W 2 um and L 1 um sat at 0.87 V.
     - A bias diode and tail of W 4 um and L 0.5 um, and a wider low-threshold input pair.
   * - The OTA output common mode was 0.75 V.
     - Regular-threshold sense pairs pushed the common-mode tails into triode.
     - Low-threshold sense pairs of W 4 um. The common mode is now 0.90 V.
   * - The integrators did not reset, and the first sat at the rail.
     - The reset switches had gate and source swapped.
     - Pins in drain, gate, source, bulk order.
   * - The bit means read corrupt data.
     - ``.option interp`` in ngspice 45 wrote a time vector that jumped to the end of the run.
     - ``linearize`` in ``.control``.
   * - The quantizer ignored inputs under 10 mV and cancelled the dither.
     - The dither switch loaded one side of 8 kOhm input resistors, which made the kickback asymmetric.
     - Input resistors of 2.1 kOhm and a dither current of 16 uA.
   * - The quantizer took 520 to 650 ps, over 5% of the period.
     - Slow output inverters and a small comparator tail.
     - q and qb come from the NAND latch, with a wider tail and latch. The delay is now 280 to 460 ps.
   * - Integrators 2 and 3 were 22% slow.
     - The kit's xhigh poly measures 7.37 kOhm a micron, not its nominal 5.71.
     - Lengths computed from the measured value.
   * - A resistor multiplier did not lower the dither resistance.
     - ``mult`` on that resistor instance had no effect.
     - A wider resistor.
   * - States reached 1.2 V in overload.
     - The clamps were too weak.
     - Regular-threshold diode clamps of W 2 um, holding 0.84 to 1.0 V.
   * - A case at ff_cold stopped on a too-small time step.
     - The maximum step of 500 ps let the dither buffer's edge fall between steps.
     - A maximum step of 200 ps, and no figure for a case that stops early.
   * - The TDC got about twice the charge at 30 ps from the real detector and pump.
     - The detector took its reference from the TDC's clock buffer, whose load delays it.
     - The detector has a reference buffer of its own, in the TDC bench and in the loop.
   * - The pump's charge varied by up to 75% from cycle to cycle in long runs.
     - With the default tolerance and steps of 100 to 200 ps, ngspice mistimes the detector's pulses.
     - A relative tolerance of 1e-4 in the TDC bench and the loop runs.
   * - The TDC's input common mode fell by 35 to 56 mV.
     - The pump's sinks exceeded its sources by about 8%, and its dummy node sat 90 mV below the outputs.
     - A common-mode loop in the pump sets its sink current.
   * - The virtual ground dipped about 60 mV at each pump pulse.
     - The pulse landed on the amplifier's input and wiring capacitance alone.
     - A 1 pF MIM from each TDC input to ground.
   * - The TDC's input common mode sits 53 mV above 0.9 V at ff_cold.
     - The TDC's divider and the pump's loop reference both follow half the supply.
     - Not fixed. It needs a reference of 0.9 V that does not follow the supply.
   * - Bench tdc_fractional started at tt with the third integrator's outputs at 1.98 V and 3.39 V on a 1.8 V supply, so the bit stayed at 1 for the whole run.
     - The operating point was a false solution that gmin stepping reached. The kit's xhigh_po model lowers its body resistance as the voltage across it grows, and past about 12 V on the quantizer's input resistor the resistance turns negative. With 15.8 V across it, that resistor carried 21.6 mA from a drain junction forward biased at -9.5 V into state3n, and the third amplifier's output PMOS passed the current to the supply through its drain junction. The reset switches, on through the hold, cannot move such a point.
     - Every integrator's outputs and virtual grounds start at half the supply by ``.nodeset``, and the bench fails with a message when a node of the operating point lies more than 0.3 V outside the rails.
   * - One cycle of overload reset left the second integrator at -0.33 V of a railed -0.95 V.
     - Reset switches of 1 um are too slow for the second and third integrators. After one reference cycle of reset at ss_hot, a railed state of about 0.95 V was still 0.51 V and 0.16 V.
     - Switches of 8 um for the second integrator and 4 um for the third, which leave at most 42 mV and 28 mV at tt, ss_hot, ff_cold and ss_cold. The first integrator's 4 um switches, unchanged, leave 77 mV at ss_hot and 0.31 V at ss_cold.

Phase detector, pump and cancellation DAC
-----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The TDC left its reset with its first integrator at +527, +791 and +466 mV (tt, ss_hot, ff_cold), 4 ns after the release, in bench tdc with the divider sliding 0.3 ns a cycle while held (finding J).
     - The detector went on pumping 0.6 to 2 pC a cycle into the held TDC, which reset switches of W 1 um could not absorb.
     - The PFD has a hold input, on the net that resets the TDC, which holds both flip-flops in reset and closes the window, and the first integrator's reset switches are 4 um wide. The state 4 ns after release is then -2.3, -12.7 and +7.9 mV. At ss_hot about -9.5 mV of it is the first feedback DAC's 2 uA through the closed switches.
   * - With the TDC and the detector hold released on the reference's falling edge, the logic bench's cold start at tt locked at 40.2 us against 40, its CW case at 40.2 us against 33.8 before, and the trim read the tuning gain 17.6% above the model.
     - The release half a cycle later drops the pump's pulse at the reference edge before it from every release, at start-up and after each overload reset, and the sequencer's windows and lock test were timed for the earlier release. With the FIR's extra hold and the overload count's skipped bits taken out one at a time, the figures did not move.
     - The TDC's release is on the rising edge again. The detector's own release later moved to the falling edge through a latch in the detector, which leaves the TDC's timing as it was (the next entry).
   * - With the loop model holding the detector as the circuit did, every edge lost while the TDC's reset is high and until 0.59 ns after the reference edge that ends it, the logic bench's cold start at 2.7813 GHz and its CW case at 2.8137 GHz ended in cal_fail at tt, and its sawtooth locked at 41.0 us (tests/cases/fits_tt.json as it then stood). The same held for release delays of 0.41 and 1.01 ns.
     - The detector left its hold with the TDC, just after the rising edge, so a divider edge later than the release was the first edge it took, and it read a divider edge 1.06 ns late as 8.9 ns early. After the alignment sweep the loop was released that way, pulled the oscillator down, and every later clear after a slip or an overload released the same way until the acquire's limit. The model had let the detector run through the hold, and bench ten_cycle and the settling run start in lock, so no run passed through a late release.
     - The hold passes a latch of the kit, open while the reference is low, so the detector stays held to the falling edge after the TDC's reset ends and reads each divider edge against the nearer reference edge. The model holds the detector the same way, at the release delay that bench pfd_cp gives at each corner. Bench pfd_cp releases the detector with the divider 1.06 ns late and 3 ns early and now reads +255 and -722 fC at tt, where the old detector read -1,906 fC for the late edge.
   * - A negative-edge flip-flop in the hold's place made the operating point of the model's detector noise deck fall back at ss_hot.
     - Its latches have no defined state at DC, and with the hold tied low nothing sets them.
     - The latch that holds the hold follows its input at DC, since the reference is low there.
   * - Cycles in which the divider led read 4 to 5 ps earlier in charge than cycles in which it lagged, with the trailing output of the PFD 6 to 9 ps slower than the leading one (finding T).
     - The reset gate's output moves when the trailing flip-flop rises, and its Miller charge slowed that flip-flop's output.
     - Each flip-flop reaches the reset gate through a buf_1 of its own. bench pfd_cp prints ``order_offset_ps``, now -0.15, 0.55 and -1.71 ps, and the reset pulse is 19% wider. The pump's 7% more charge a picosecond near zero was this effect.
   * - A three-input window gate narrowed the window by 105 ps.
     - The nor3b's rise passes an inverter and three series PMOS.
     - The hold gates the window's output driver, an and2b_2.
   * - Every deck holding the PFD at ss_hot aborted its first analysis on this machine's ngspice and kit.
     - The 0.42 by 0.5 um hvt pfet of sky130_fd_sc_hd__dlygate4sd3_1 fails the BSIM4 parameter check at ss and 125 °C (Dsub and Pclm negative), which is fatal. A bench whose sweep runs several analyses printed figures from the later ones, and the message went to standard error.
     - The window's five delay cells and the matching spare load are clkdlybuf4s50_1, which give 1.86 ns against 1.86 ns at tt and 1.42 ns against 1.35 ns at ff_cold for five cells, and 2.43 ns at ss_hot, where the old cell cannot be simulated.
   * - The pump gave 3.2 fC at zero offset.
     - The reference flip-flop's clock buffer also drove the window chain, so the divider input led by about 13 ps.
     - The window has its own input buffer, and the divider input drives a matching spare load.
   * - The pump still gave 0.12 fC at zero offset.
     - The reset NAND's two inputs load the flip-flops differently.
     - A spare NAND with its inputs swapped. The charge at zero offset is now 0.06 fC.
   * - The cancellation DAC was 0.95 LSB off a straight line.
     - The top-plate switch to the common level had a time constant of about 5 ns, which left a code-dependent residue.
     - Switches of 8 um and 16 um.
   * - The cancellation DAC lost gain and linearity.
     - Body effect raised the output switch to about 1.5 kOhm at 0.9 V, a time constant of 0.7 ns in a dump of 1.5 ns.
     - Output switches of 24 um and 48 um with buffered drivers.
   * - The pump gives 7% more charge per picosecond near zero offset than at 400 ps.
     - Steering pairs driven by full-swing complementary signals both turn off at the crossing, and the held charge is dumped at turn-on.
     - Not fixed. Local skewed drivers helped only slightly. The gain over +-80 ps is 0.258 fC/ps at typical.
   * - The bench's offset sweep read wrong values.
     - ngspice ``compose`` read a list of negative values as one expression.
     - Each negative value is written in parentheses.

Divider
-------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - Driven through cml_buf at 2.78 GHz at ss_hot, the first 2/3 cell missed its swallow in 18 of 19 cycles, and the old divider in the new bench gives 8, 5 and 0 count errors at 2.73, 2.80 and 2.87 GHz there (finding I).
     - The swallow enable came back through the level shift, a TSPC flip-flop and a CMOS NAND, and reached the CML latch after the decision edge. The old bench passed because it ran at 2.9 and 3.3 GHz from a stand-in source.
     - The second cell is CML too, clocked by the first cell's outputs, and its CML modulus flip-flop drives the first cell's swallow pair through pass gates. The level shift follows the second cell. The least setup is then 354 ps at the locked corners.
   * - Bench divider counted 27 sequence errors and ngspice stopped at ss_hot at 2.80 GHz.
     - The edge count, a mean times a length, fell just short of an integer, so one measure ran past the last edge.
     - The count is rounded.
   * - The operating point of bench divider failed at ss_cold once the transient fallback was turned off.
     - Source stepping met a singular matrix at the level shift's self-biased node, which floats while the supply steps up.
     - ``.option gshunt=1e-12`` in the bench.
   * - The divider miscounts at ss_cold and gives no output at ss_fast_passives and ff_hot, fed by the bias cell.
     - The bias cell gives 12.45, 40.1 and 36.5 uA there, so the CML swing is about 0.2 V at ss_cold and the latch devices leave saturation at the other two.
     - Not mended. Halving the loads stopped two crossings altogether. The tails need a current referenced to their load resistors, or a trimmed reference, and the case stands in ``signoff/pending``.
   * - The divider with its CML tails set from the supply through 58 kOhm, cross pairs of 4.5 um and a modulus flip-flop scaled by 1.5 counted every modulus and sequence in bench divider at the three corners and the four crossings, with at least 355.9 ps of setup, but the ten-cycle run at ss_hot counted one cycle wrong with it.
     - At the release the cycle meant to count 27 counted 26 and the next, meant to count 29, counted 30, and every later cycle counted right. The logic presents the new modulus about 0.5 ns after the divider edge, and with the faster cells part of it reached the chain within the cycle that the edge ended. Bench divider changes the modulus only through its own register and did not show the race.
     - Taken back, so the divider again mirrors the bias cell and miscounts at three crossings (``signoff/pending``, corner_crossings).
   * - That miscount was not the divider's. The two cycles at the release lasted 26.99 and 29.05 oscillator periods in the same run.
     - Bench ten_cycle counts the output buffer's crossings between divider edges. The divider's delay fell 33 ps over the first five cycles as its bias settled, and left the edge that ends the first cycle 0.6 ps before a crossing. The logic presents the modulus 110 to 150 ps after the divider edge, not 0.5 ns, and the chain takes no bit near that edge. At ss_hot and 2.80 GHz the last cell decides on bit 3 at its clock edge 0.33 ns before the next divider edge, the hold flip-flops change 0.25 to 0.30 ns after the edge, cell 2 decides 2.2 ns after it, and the swallow enables of cells 1 and 0 rise 2.6 and 3.4 ns after it.
     - Bench divider presents the modulus through copies of its register, one each cycle in turn, whose delays step from 1 ps to 3 ns, and the ring of copies starts three places on at each frequency. It counts every modulus and the sequence at every corner and crossing. The supply-set tails are back. A count of crossings can miss by one wherever an edge lies that close to a crossing, so bench ten_cycle now judges a cycle by its length in oscillator periods.
   * - Bench divider's operating point fell back to source stepping at ff_cold and ss_cold with the supply-set tails, which then stayed on with the bias cell disabled.
     - Gmin stepping fails on the latches and flip-flops of the powered divider at ff_cold and ss_cold, and at ss_hot as well once the tails also wait for the bias cell, and the bench allowed source stepping. Each ``reset`` also undoes an ``optran`` command given before it. The 58 kOhm resistor fed the mirror from the supply whatever the bias cell did.
     - The bench raises the divider's supply over the first nanosecond, so the operating point converges with the divider unpowered, and turns source stepping and the transient fallback off after each ``reset``. Initial conditions put the bias, the clock coupling and the level shift near their levels, which they otherwise reach only after about 100 ns through 16 to 500 kOhm. A PMOS switch in series with the resistor is on only while the divider's bias input takes current, and a small NMOS holds the mirror at ground while it is off.
   * - The latches of the CML cell stayed near 0.1 V differential and never regenerated.
     - Data pairs 2 um wide gave a pair gain of about 1.6.
     - Data pairs of 5 um, cross pairs of 3 um and loads of about 1.6 kOhm.
   * - The CML cell divided by 1 instead of 2 at ss_hot.
     - At the buffer's 1.4 V common mode both clock devices stayed in triode and could not steer the tail.
     - The clock is coupled through 400 fF MIM and rebiased 0.4 V above the mirror diode.
   * - The top program bit took effect one cycle later than the others.
     - The last cell samples its bit at the clock edge that launches the output.
     - The three lower bits are held in kit flip-flops clocked by the output, so every bit presented after edge k sets the cycle from edge k+1 to k+2.
   * - The cancellation code would have been one divider cycle early against the drawn divider.
     - The logic assumed that a modulus presented after edge k sets the cycle from edge k to k+1.
     - The logic holds the modulator's error one more divider cycle.

Loop bench
----------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The first settling run of 5 ns did not finish in 5 minutes.
     - A wrapper with one 56-bit output port hangs the Icarus link.
     - The wrapper of two ports.
   * - The phase-domain oscillator's phase started at -2.8e11 cycles.
     - Its integrating capacitor had a current and no DC path in the operating point.
     - The phase integrates only after 2 ns and while the TDC reset is low.
   * - The loop with the transistor tune DAC settled with a time constant of about 1 us from 30 ps.
     - The preset took the ideal DAC transfer, so vtune sat 1 mV low, about 0.45 MHz, which the integral path removes with a time constant of 115 cycles.
     - The preset is solved from two operating points of the tune DAC at the corner.
   * - The whole loop's operating point did not converge.
     - The varactor model overflows in the first iterations, and gmin and source stepping then fail.
     - The operating point of each part, found alone, seeds the whole deck through ``.nodeset``.
   * - The transistor run's cancellation would have been one divider cycle early.
     - See the divider's latency above.
     - The error the phase model and the cancellation read is held one more divider cycle.
   * - The settling run with every block but the oscillator and divider on transistors did not finish 1 us in 50 CPU minutes.
     - A relative tolerance of 1e-4, taken from the TDC bench, roughly tripled the work of each step.
     - The default tolerance with a step of at most 100 ps, so the detector's pulses are still timed well, and a run of 0.8 us.
   * - The ten-cycle run with every block on transistors stops in its operating point.
     - With the whole loop in one deck, the varactor model overflows and its internal nodes go singular, even when each part's operating point seeds the deck. Starting from initial conditions alone fails on the cancellation DAC's internal nodes.
     - The oscillator side and the detector side each find their operating point alone, with the logic's outputs at their reset levels and a shunt on every node, and the whole loop starts from both with ``uic``. The run now prints its figures at tt.
   * - With a shunt resistance in the ten-cycle run, the oscillator ran at 3.17 GHz instead of 2.79 GHz.
     - The kit's varactor model keeps its charge as the current of a one henry inductor, and a 1 GOhm shunt bypasses that inductor above 160 MHz, which removes the varactors' capacitance.
     - The shunt is used only in the operating points of the two sides, and each inductor's current is set at the start.
   * - The alignment run's free-running oscillator did not match the loop's.
     - The alignment run held vtune with an ideal source, while in the loop vtune comes through the tune DAC, with 180 to 240 mV of ripple at twice the carrier and a mean that starts 54 mV high and settles over about 150 ns.
     - The alignment run includes the DAC and toggles the bit so the taps and code stay at their preset, and gives the free-running frequency over the same cycles as the loop. The ripple stands in the pending list.
   * - The ten-cycle run compiled its logic with a cancellation gain of 256.
     - The bench passed the corner's gain to the settling run only, and 256 is 4/3 of the matched gain at tt once the DAC was widened.
     - Both transistor runs take the corner's gain. They have not been run again.
   * - The clean CI run gave no loop figure at tt or ss_hot.
     - The bench still asked for 100 reference edges after the release, from a time when the run was 1.5 us long, and the run is now 0.8 us.
     - The bench asks for a run that covers its lock window.
   * - The settling run held no lock at tt and ss_hot, stopped at 2.3 ps on a too-small time step at ff_cold, and two runs of the tt deck gave opposite verdicts.
     - The deck's operating point failed and ngspice fell back to a transient operating point, whose start depended on incidental settings. The logic's outputs are all low in the operating point, so the TDC's integrators were out of reset and had no DC path, and the phase model's node had none either. The entry that stood here read a 54 ps offset inside the TDC from a 20-cycle charge compared with a 50-cycle bit mean, while the states drift by up to 25 fC a cycle through the feedback capacitors. The review of the first loop (Design review, Review of the first loop, finding D) balanced every branch into the virtual ground over the same cycles and found no such offset.
     - The phase node leaks through 1e12 ohm, the chip's reset also resets the TDC through a kit gate, and the bench fails when the log shows failed gmin or source stepping.
   * - The settling run at ss_hot released the TDC with vtune 0.58 mV below its preset.
     - The tune DAC's ladder starts from code 0 in the operating point, and its 24 ns filter had not settled at the release 85 ns in.
     - The reset lasts 80 ns, and the bench fails when vtune is more than 0.5 mV from its preset at the release.
   * - In the loop the pump gave 19% more charge per unit modulator error than the cancellation removed at tt, 8% at ss_hot and 53% at ff_cold, so at ff_cold the 7-bit code could not cancel an error of 0.8 period.
     - Bench pfd_cp and bench cancel_dac measure into ideal 0.9 V sources. In the loop the virtual ground swings by about 120 mV under the pump's pulse (bench tdc_fractional), and the cancellation's charge, set by a resistor and a MIM capacitor, spreads with their corners while the pump's follows the bias current.
     - The cancellation has a gain register, set at each corner from bench tdc_fractional until the LMS trains it, and the DAC's full code reaches 1.6 oscillator periods at typical, so the gains of 169 to 253 (256 for one) stay inside the code at an error of 0.8 period.

Transistor loop
---------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The ten-cycle run took 131 to 146 CPU minutes a corner, and a run of its alignment deck at tt was stopped after 38 minutes without finishing.
     - The alignment run simulated the oscillator side with the divider and the logic for 225 ns, to give the free-running oscillator over the same cycles as the loop, and the whole loop ran 100 ns before its first judged edge.
     - Bench ten_cycle measures the free-running frequency in short runs of the oscillator, its buffers and the tune DAC without the divider, releases the TDC on the cycle of the first judged edge, 61 ns in, and places the reference from a run of the oscillator side that ends at that release, by moving the reference's edges while the logic still holds the loop.
   * - In the whole loop the oscillator drifted by about 2 MHz over the judged cycles.
     - The tank's start moves charge onto vtune, whose mean then sits about 47 mV high at tt and drains through the tune DAC's 7.5 kOhm with a time constant of about 33 ns.
     - The alignment runs measure that offset from the decay of vtune's mean, and the oscillator side's operating point holds vtune below its level by it, so vtune starts settled.
   * - Lowering vtune with ``.ic`` in a run started with ``uic`` changed nothing.
     - The kit's varactor model keeps its charge as the current of a one henry inductor, which the run takes from the operating point.
     - vtune is held at its start value by a source in the operating point of the oscillator side, so every varactor's charge matches it.
   * - The operating point of the alignment deck fell back when the deck held the divider.
     - Gmin stepping failed with the CML divider's nodes in the deck.
     - The alignment deck leaves the divider out and loads the divider buffer with 40 fF a side, as bench vco_tune does.
   * - The preset's tune code left the oscillator 2.8 MHz fast at tt and 19.4 MHz fast at ff_cold with vtune behind the tune DAC.
     - The preset fits the oscillator with vtune driven through 50 Ohm, while behind the DAC vtune carries the tank's second harmonic (finding K), and the tuning gain there is 0.3 to 0.9 MHz a code against the fit's 0.64.
     - The code is set from the alignment runs, with the slope between two settled codes, until the loop's mean frequency lies within 0.5 MHz of N times the reference.
   * - The preset fit gave the proportional step as exactly 312.5 kHz a tap.
     - The oscillator bench passes each frequency through a string of six digits, 10 kHz at 2.8 GHz.
     - The preset's session keeps each frequency as its offset from the carrier in MHz.
   * - The integral path's check in the ten-cycle run read the tune DAC's code, which its second-order modulator moves by a whole code on many cycles.
     - Over ten cycles the accumulator moves by a fraction of one code, far below the modulator's own steps.
     - The check reads the accumulator through a port of the bench's logic wrapper, and the preset's fraction of one half keeps the modulator's pattern regular.
   * - In the ten-cycle run at tt the oscillator ran 678 kHz below its free-running frequency over the last judged cycles, so the phase error grew from 42.6 to 70.9 ps with the proportional and integral paths correcting the right way, and at ss_hot it ran 995 kHz above.
     - The oscillator drifts through the whole run, and the check compared its late frequency with one read 30 to 50 ns in. Two causes were found in runs of the oscillator side alone at tt and band 4, 150 ns with the bench's 10 ps step. First, the tank's start from coil nodes 0.2 V apart left about -160 and +140 mV on the tuning varactors' coupling nodes and about -130 and +110 mV on the proportional ones, which drain through 100 kOhm. Second, the bank's off switches rectify. Each off bank node swings from about 0.35 to 1.35 V, and its pull-up, a p-channel device of 0.42 by 1 um from vbank, conducts more while the node is above vbank than below it, so the node's mean falls and vbank's rises. With a current kick in place of the voltage step, the off nodes of bit 3 fell 72 mV from 5 to 135 ns and were still falling, vbank rose 42 mV and turned, the varactors' bias rose 21 mV through the divider that it shares with vbank, and the frequency fell 1.66 MHz from 15 to 135 ns. With the pull-ups five times stronger and both dividers five times stiffer, the off nodes fell 140 to 220 mV and were still moving at 75 ns, so a stiffer network does not settle the bank within the hold. The same settling follows every band switch in the band search.
     - The tank starts from a current pulse of 20 mA for 40 ps between the coil nodes, which leaves every coupling capacitor's charge as it was. The placement run, the oscillator side with the divider and the logic and the loop held open, runs on to the last judged cycle, and the oscillator is judged by its change in frequency from the 20 ns before the first judged edge to the last three cycles, less the open run's change over the same windows, so the drift common to both runs and the code between them drop out. Judged against the open run's frequency moved by the code and fraction at the tuning gain, tt came out 43 kHz slow with one more tap live, because the gain between codes 521 and 523 is known only to about 10%. The bank's bias is not mended: the off nodes need a linear bias, such as a resistor to the supply through the switch's inverted control, and the item stands in ``signoff/pending`` as bank_bias.
   * - In a development run of bench ten_cycle at ss_hot the count was 26 and 30 where the logic had presented 27 and 29, at the release and in every cycle of the open placement run after it.
     - The divider counted right: the cycles lasted 26.99 and 29.05 oscillator periods. The bench counted the output's crossings between divider edges, and the divider's delay, which falls by about 33 ps over the first cycles as its bias settles, left an edge within a picosecond of a crossing, so one crossing moved from one cycle to the next.
     - Bench ten_cycle judges each cycle by its length in oscillator periods, from the divider edges' places among the oscillator's edges, and counts a cycle whose length lies more than a quarter period from a whole count as a miss.
   * - Bench ten_cycle's alignment took four and five runs at ff_cold and ss_hot.
     - Each run read the frequency at its own end and took out vtune's drift at the slope of the drifting frequency against vtune, which the bias network's drift made up to four times the tuning gain.
     - Two runs read the frequency over the same window, take out vtune's offset at the fitted tuning gain, and give the code and the gain between the two codes. The placement run's frequency then sets the code and the accumulator's fraction.

   * - Bench ten_cycle read every bit low at ss_hot with the divider 31 to 55 ps late, so the detector, both paths and the oscillator all corrected the wrong way, once the detector's hold had its latch.
     - The detector side's operating point, from which the whole loop starts, had converged to a false solution with the TDC's third integrator at -0.81 V and its virtual ground at -0.71 V, which the kit's xhigh_po resistor allows with volts below ground. The quantizer's output stayed low through the run.
     - The detector side starts the TDC's integrators at half the supply, as bench tdc_fractional does, and the bench fails when any of them lies outside the supply. The point then converges at once, with every state within 30 mV of 0.85 V.

Logic and cosimulation
----------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - ngspice hung at time zero with the logic in the loop.
     - The Icarus link of ngspice 45 reads one 32-bit word a port and loops when a bit above 24 changes in a wider port.
     - The wrapper has two output ports of 25 and 31 bits, high part first, so the node order is unchanged.
   * - The asynchronous resets waited for a clock in the unit benches.
     - A reset that starts at 0 gives no falling edge.
     - The reset starts unknown and falls at 1 ns.
   * - A first-order tune modulator passed the mean test.
     - The mean of the code does not tell the order.
     - Both modulator benches bound the twice-summed error to one step, which only a second-order modulator holds.

Tuning DAC and bias
-------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - A filter in every 2R leg put both poles at 15 to 30 MHz but gave a 19 mV glitch at the 511 to 512 carry.
     - The leg capacitors interact with the ladder, so each bit settles differently.
     - A plain ladder with both poles after its output.
   * - The two filter poles cannot both sit at 15 to 30 MHz.
     - The ladder's 8 kOhm output resistance times the 1 pF load sets a least spread of the poles.
     - None. The poles stand where the load puts them, and the loop is checked with them (next entry).
   * - Once the loop model's tune path had the running core as its load, the sawtooth lost lock at its flybacks, reran the whole calibration and relocked only after tens of us.
     - The filter's second section reaches vtune through its resistor, so the tuning varactors set its poles. Bench tune_dac had loaded it with 1 pF, which gave 20.0 and 3.0 ns at tt, and the replica's first coefficient started at 45/64 for that path. Into the running core its delay is about 17 ns longer, so after a flyback the word led the oscillator, the TDC overloaded past the 164-cycle blank, and a block with an overload reset raised lol.
     - Bench tune_dac steps the code from 384 to 640 into the running core with its coil, buffers and loads, and bench model fits two poles to that step at each corner. The replica's first coefficient starts at 22/64, which matches the loaded path's delay, and the learning steps trim it from there. In development runs of the logic bench's sawtooth, the model at tt's fits with first and second poles of 35.0 and 4.6 ns, 45/64 gave six flybacks where four were expected and no relock, and 22/64 relocked in 1.35 us. With 22/64, paths of 30 and 4 ns to 40 and 6 ns relocked within 1.4 us, and a path of 20 and 3 ns no longer holds lock through the flybacks.
   * - The step at the 511 to 512 carry was -0.72 LSB at ss_hot and +0.55 LSB at ff_cold.
     - Each 2R leg was one resistor with one contact head, while two R in series have two, and heads and body drift apart over corners.
     - Each 2R leg is built of two pieces.
   * - The ripple rose from 0.4 mV to 2.1 mV when bit 9 got four parallel kit buffers.
     - The fourfold input load made the logic's buffer switch bit 9 about 100 ps late.
     - Receivers sized to each switch load. The kit cells' own rise and fall mismatch remains.
   * - The first bias cell gave 15.2 uA.
     - The resistor was sized by the square law.
     - The resistor was reduced to 5.84 kOhm.
   * - The bias currents moved 1.7% for a 5% supply step.
     - Channel-length modulation in the fourfold NMOS, whose drain follows the supply.
     - Its length was raised from 2 um to 4 um.
   * - The bias outputs spread 3.8 to 6.1% over mismatch samples.
     - The mirrors were small.
     - Mirrors of W 32 um and L 2 um.
   * - The bias currents were 17% low 1 us after enable at ss_hot.
     - About 10 pF of mirror gate capacitance was charged by the core current alone.
     - A second start-up device pulls the mirror gates down while the cell starts.

Oscillator layout
-----------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - The coupling capacitors C6 and C7 of 42 um could not be drawn.
     - The kit's MIM generator stops at 30 um a side.
     - Each is four units of 21 um, the same area, in the schematic and in the layout.
   * - The tuning varactors could not match by LVS.
     - The schematic passed the unit count as ``VM``, which the comparison does not take as a multiplier.
     - The schematic passes the count as ``m`` alone, and the estimated wire loads left the schematic with the layout.
   * - Magic's full rules marked every varactor gate as an uncontacted tap (licon.16), 376 marks.
     - The kit's rule counts the varactor gate as a tap but grows the contacted taps from tap diffusion only, so a single varactor straight from the kit's generator fails it too.
     - None in the layout. The item stands in ``signoff/pending`` as a tool fault, and ``tests/test_layout.py`` holds every mark to one varactor gate.
   * - The generator's varactor failed the well overlap of its poly (varac.5) and the metal1 area of its gate pads.
     - The generator's own well and pads are drawn at the rule's edge.
     - One painted well 0.2 um past the poly over each group, and generator settings without the small pads.
   * - The tuning varactors took three times their area.
     - The generator gives each finger a well of its own.
     - Every finger sits on vtune, so the finger wells are turned off and one well is painted over both groups.
   * - coilp carried 390 fF of wiring in Magic's extraction (``signoff extract``), about 150 fF more than its lines.
     - The extraction counts metal4 over metal3 inside a MIM at 84 aF/um2, where the top plate shields the two in silicon.
     - The top plates of C6, C7, C18 and C19 are contacted over a third of their width, which leaves 237 fF on coilp.
   * - A transistor with vias on its left and top ring sides gave overlapping contacts at the ring corner.
     - The generator places both rows of vias through the corner.
     - Ring vias at 90% coverage.
   * - A MIM drawn with several columns (nx) left the columns unjoined.
     - The generator joins the rows of an array but not its columns.
     - Arrays are drawn as rows (ny), and columns are joined with painted metal.
   * - The generators drew empty varactors.
     - A helper procedure of the script was named ``snap``, which is a Magic command that the generators use.
     - Procedures take names that Magic does not use.
   * - Guard rings of the bank's switches gave contact errors where two cells met.
     - Magic refuses contacts that overlap between subcells.
     - The rings of the shunt and series switches stand 0.6 um apart.
   * - The extracted core drew 6.27 mA at tt in the oscillator bench (``signoff run signoff/vco_core.toml``), where the schematic drew 5.25 mA in the same deck.
     - The tail was drawn as 50 fingers of 10 um for the schematic's 250 devices of 2 um, and the wider finger has the lower threshold against the 2 um mirror.
     - The schematic takes the drawn finger of every device, the bank and ladder switches too, and the tail is 42 fingers of 10 um.
   * - One 13 ns run of the oscillator bench on the extracted core took about 14 minutes at tt, against 8 s on the schematic.
     - Magic gives each of the 376 varactor fingers an instance of its own, each with its nonlinear charge and gate resistance.
     - Identical fingers in parallel are merged into one instance with m before simulation, which leaves the circuit unchanged.
   * - The oscillator's row was judged on the schematic although the core was extracted.
     - The bench's buffers were cells of the configuration with no layout.
     - The buffers are loads of the bench, included as SPICE like the coil, and are judged in the madrona configuration.

Logic and model
---------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - With the plan's trim targets, 2.3 MHz peak to peak on the proportional path and 10 kHz a cycle on the integral path, the model's closed loop reached 1.8 to 2.7 MHz.
     - The FIR's 4.5 cycles and the modulator's signal transfer, about 4.6 cycles more, delay the bit, and the plan's crossover did not count the second.
     - The trim aims at 1.4 MHz peak to peak (two taps forced high against low, times four) and 5 kHz a cycle, and wide mode keeps size code 4 with four times the gain.
   * - The band search chose bands in which the chirp start sat on the flat foot of the tuning curve, and acquisition from there was slow.
     - The tuning curve is S-shaped, nearly flat over the bottom 20 MHz and the top 30 MHz of a band.
     - The search keeps 40 MHz from each end of a band, where the plan kept 10 MHz.
   * - The sign-sign LMS left the cancellation gain at 252 to 261 in the model, where the block benches give 166 to 172 at tt, and the TDC side of the jitter estimate reached 1.64 ps.
     - In the model the bit carries little of the cancellation's residual, so the correlation moves the gain by a few codes over the whole sequence.
     - ``CANCEL_START`` is written with the corner's matched gain from the fits, and the LMS was rebuilt to train from there (the entry on the LMS below).
   * - The bench model stopped at ff_cold because the chosen band's curve did not rise with vtune.
     - The band's ends came from another deck and were mixed into the curve, and on the flat foot of the curve the two decks differ by about 1 MHz.
     - The chosen band's curve is taken from its own runs alone, from 0 V to the supply.
   * - The sawtooth case failed although each ramp relocked.
     - The next flyback could start before the ramp's last cycle, so the ramp's end was judged during the flyback.
     - Each ramp is judged up to 1 us before the next flyback.
   * - With the pump's reference device doubled (the planted pump fault), ``signoff run`` did not catch the fault, because the bench model gave no figure at ss_hot.
     - The sawtooth scenario failed to relock under the fault, and the bench stopped on the first failed scenario, so bandwidth_low had no value rather than a failing one.
     - A failed scenario now withholds only its own figures and prints why. Under the fault at ss_hot the bench gives 0.35 MHz of bandwidth after trim, against the row's 0.8 MHz, and no relock figure.
   * - The trim chose size code 7 in the triangle and code 3 in CW at ss_hot, 1.85 to 2.09 MHz and 0.64 to 0.67 MHz with 2.3 to 2.55 dB, while the rows looked only at the triangle.
     - The base window had no settling and the others read 64 cycles after 128 at four times the gain, inside a ring of about 200 cycles, so readings came 30 to 36% high. The six live taps moved the accumulator with the bit, and one size code could not serve ff_cold.
     - Every window settles before it is read, the two-tap and tuning readings are corrected for the windows' count of ones, and the size code and the live taps (eight, seven or six) are chosen together, with the integral gain set from the chosen path. Bench model takes its bandwidth rows over three CW starts and the triangle (Results).
   * - The lock flag rose at ss_hot on a loop 1.7 ns out of phase.
     - The settled test checked only the four-block total, which passes while single blocks saturate and the overload detector resets the TDC.
     - The flag needs each block within a bit mean of 0.5 and no overload reset in its window, and the logic bench's case ``saturated_block`` forces a saturated block with a total near zero.
   * - The sign-sign LMS left the cancellation gain where it started.
     - It compared each bit with the error one cycle back, while the modulator's signal transfer peaks about six cycles late, so only 0.03 to 0.08 of full scale of the error reached the bit.
     - The code passes three poles of 1/4 and the bit (1 + 1/z) cubed before the sign-sign update, with a step of 1/512 of the gain that halves three times. Its first schedule halved after 4,096, 8,192 and 16,384 trained cycles and left the gain 9% low at ss_hot from a start 30% below. Halving after 8,192, 16,384 and 32,768 brought every start within 2.6% (bench model, Results).
   * - With the slip carried in the modulator's registered modulus, the cold start at tt ended in cal_fail after 115 slips.
     - The register's cycle made the slip reach the detector one cycle after the sequencer clears the TDC, so the saturated integrators kept the old sign and the acquire slipped up and down in turn.
     - The synchroniser's one-cycle pulse is added to the modulus after its register, which keeps the slip on the cycle that the clear expects.
   * - The in-band phase noise of the model sat on a hump of -92 to -101 dBc/Hz from 24 to 195 kHz, far above the linear quantization noise.
     - The 7-bit cancellation code is rounded. The word 27.8 is 27 + 52429/65536, so the modulator's five-cycle pattern drifts slowly and the rounding error of each step repeats as tones, about -43 dBc near 38 kHz at a fixed gain, which the LMS's moves of the gain spread into a hump. Integer N, dither and an exact cancellation, each changed alone in the model at tt, showed it.
     - The noise estimate takes tones out of the TDC side's time error and reports the strongest as ``tone_dbc``. Rounding with first-order error feedback took the hump to -136 to -142 dBc/Hz in a run outside the tree, and is not built (``signoff/pending``).
   * - Once the detector was held as the circuit holds it, the cold start spread widely. Over 80 development starts a corner in the model, fourteen CW words from 2.7513 to 2.8487 GHz, the triangle and the sawtooth, each with the tuning curves moved by -2, -1, 0, 1 and 2 MHz, the logic as it stood locked in 34.6, 37.6 and 32.5 us on average at tt, ss_hot and ff_cold, at worst in 45.9 and 52.9 us at tt and ss_hot, and one start at ss_hot had not locked after 60 us.
     - The acquire lost time in two ways. Its slips, a period each, keep the phase bounded but leave the accumulator to pull the frequency in alone, at up to 10 MHz of preset error. Once the frequency was in, the phase often sat between the TDC's range and half a period, where each run of 16 slipped it to the other side, and the taps, which still held the last run's bits, and the integral's momentum drove it out again: a cycle of slips back and forth that lasted up to 1,000 cycles.
     - Four changes, each tried over the same starts. Sixteen times the gain in the fractional step made ss_hot worse, and six starts there did not lock. A longer run for a slip back is cut short by the overload reset at 24 equal bits, and the acquire at ss_hot grew to 953 cycles on average. An accumulator step at each slip, tried at 0.5, 1, 1.5 and 2 MHz, is best at 1 MHz. Built: the first slip and each slip the same way as the one before step the accumulator by 0.98 MHz against the drift, a run the other way clears the TDC without a slip and sets size code 7 and four times the gain for the rest of the acquire, and every clear of the TDC centres the taps. The same starts now lock in 33.1, 35.0 and 32.3 us on average, at worst in 42.4, 41.5 and 37.4 us (``signoff/pending``, cold_start_spread).
   * - With the detector held, the logic bench's loss of lock case did not see its tuning curve move 60 MHz down: lol never rose and the loop stayed in lock with the oscillator 60 MHz off.
     - Each overload reset also releases the detector, which then reads the divider against the nearer reference edge, so a loop far off in frequency gives runs of either sign between resets and blocks whose bit mean lies within 0.8.
     - A block with an overload reset is no longer aligned, so it counts toward a loss of lock and holds the acquire's exit. ``tests/rtl/lock_detect_test.sv`` checks it.
   * - The trim's size step could take a path whose bandwidth lay above 1.5 MHz. With each case's reading moved to the step's limit, bench model gave 1.524 MHz at tt and 1.750 MHz at ff_cold in the triangle, size code 3 with eight and seven live taps, while the cases' own choices gave at most 1.30 MHz.
     - The step took the largest path at or below 0.459 of the tuning reading over choices 12 to 17% apart, and the bandwidth grows about as the path to the power 1.9, because the bit's delay leaves the crossover with little phase margin. A step between choices therefore moves the bandwidth by about 30%, and the triangle adds about 15% from its start, where the trim reads, to its end.
     - Five live taps are offered at every code, and six at every code rather than up to code 3, which puts the choices at most 13% apart where the readings of every corner fall, and the limit is 27.625 tuning readings, a whole path of 1.73 MHz. A limit of 27 readings with the old choices, tried first, held the new rows in development runs but took the triangle at tt to six live taps and 0.84 to 0.92 MHz, where its jitter estimate rose from 1.79 to 2.05 ps. Bench model judges each case's choice and its neighbours at both edges of the readings that take them, in rows of ``signoff/madrona.toml`` (Results).
   * - With five live taps offered, the logic bench's CW case failed: the trim took size code 4 with five live taps, two codes from the code whose eight-tap path lies nearest 1.4 MHz.
     - The check judged the size code alone against the eight-tap target of an earlier trim, while the trim now chooses the code and the live taps together.
     - The check judges the whole path of the chosen code and live taps against the size step's limit, within 25%.
   * - Bench model stopped at ss_hot in a development run, because its rule for the size step gave code 7 with six live taps where the logic took code 5 with eight.
     - Both choices weigh 312 two-tap readings. The logic keeps the first that it reaches, the lower code, and the bench took the last in its sorted list.
     - The bench keeps the lower code of two equal paths, and ``tests/test_model.py`` checks it.
