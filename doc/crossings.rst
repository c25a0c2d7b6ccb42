Crossings
=========

The locked corners pair slow transistors with heat, low supply and slow passives (ss_hot), and fast transistors with cold, high supply and fast passives (ff_cold). The specification's ranges also allow the crossings below, and the block benches run once at each of them, outside CI. The typical corner runs in the same command, so that every table compares like with like. Each figure is judged against the design targets of the Blocks table of the madrona-sweep architecture and, for the oscillator, against the specification's rows.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply (V)
     - Temperature (°C)
     - Resistors and capacitors
   * - tt
     - tt
     - 1.8
     - 27
     - typical
   * - ss_cold
     - ss
     - 1.71
     - -40
     - high
   * - ff_hot
     - ff
     - 1.71
     - 125
     - low
   * - ss_fast_passives
     - ss
     - 1.71
     - 125
     - low
   * - ff_slow_passives
     - ff
     - 1.89
     - -40
     - high

The configuration ``benches/crossings.toml`` lists these corners with the library, cells and benches of ``signoff/madrona.toml`` and no row, so it judges nothing. CI runs ``signoff run`` on the configurations in ``signoff/`` alone and never reads it. ``make crossings`` runs the nine block benches (vco, vco_tune, divider, pfd_cp, cancel_dac, bias, ota, tdc and tune_dac) at all five corners, and ``CROSSINGS_ARGS`` passes options to ``signoff sim``, for example ``-j 1 --out DIR``. The oscillator benches simulate the extracted core with its buffers on the schematic, and every other figure below comes from the schematic.

The oscillator, its two buffers, the pump, the cancellation DAC and the TDC take their currents from the bias cell at every corner of this configuration, tt included, through the loop's output map: pump 0, cancellation DAC 1, TDC 2 to 8, oscillator 9, output buffer 10 and divider buffer 11. Their decks (vco, vco_tune, pfd_cp, cancel_dac and tdc) define their 20 uA sources as a subcircuit, named bias_oscillator, bias_pump, bias_pump_cancel or bias_pump_tdc. The configuration's ``[spice] include`` adds ``benches/crossings_bias.spice``, which defines the same four names with the bias cell inside and its unused outputs shorted. The include comes ahead of the deck, and ngspice keeps the first definition of a name and warns of the second, so here the bias cell feeds the blocks, while ``signoff/madrona.toml`` and ``signoff/vco_core.toml``, whose headers lack the include, still feed 20 uA and the loop model's fits do not move. signoff supplies only the cells that a deck instantiates itself, so the include reads the bias cell's schematic netlist inside a wrapper of its own, which keeps it apart from the copy that bench divider is given. ngspice's ``.if`` cannot make this choice, because a deck that holds any ``.if`` stops at tt on the kit's resistor models, whose parameters such as ``rrdl`` the typical corner leaves undefined. Bench divider takes its current from the bias cell in every configuration, and bench ota keeps its fixture.

Under ``signoff/madrona.toml`` bench vco_tune at tt (run 9) printed the same ten frequencies, to all six digits of its log, as the deck did before the change. The decks that this configuration generates for vco, pfd_cp, cancel_dac and tdc at tt hold the 20 uA sources, and an operating point of each read 20 uA in every fixture.

Runs
----

The whole list costs about 7 CPU hours, because bench vco takes 11 to 15 CPU minutes a corner, the divider 10 to 14, the detector and pump about 6, the cancellation DAC about 7 and the TDC about 37. It was run on one core in the parts below, ordered by risk, and a part was stopped where the next bench would not have finished in time. Each part is ``signoff sim -j 1 --out DIR benches/crossings.toml`` with the benches and corners given. The CPU time is that of the finished bench runs.

.. list-table::
   :header-rows: 1
   :widths: 8 40 32 20

   * - Run
     - Benches
     - Corners finished
     - CPU minutes
   * - 1
     - all nine (``make crossings``), stopped during bench vco
     - vco at tt and ss_cold
     - 29
   * - 2
     - ota
     - all five
     - 3
   * - 3
     - divider, pfd_cp, cancel_dac, bias, tune_dac, stopped during the divider
     - divider at tt and ss_cold
     - 26
   * - 4
     - divider, ``--corner ss_fast_passives``
     - divider at ss_fast_passives
     - 10
   * - 5
     - vco, ``--corner ss_fast_passives``
     - vco at ss_fast_passives
     - 11
   * - 6
     - vco, ``--corner ff_slow_passives``
     - vco at ff_slow_passives
     - 13
   * - 7
     - pfd_cp, cancel_dac, bias, tune_dac, stopped during the cancellation DAC
     - pfd_cp at all five, cancel_dac at tt
     - 38
   * - 8
     - bias, tune_dac, stopped during the tune DAC
     - bias at all five, tune_dac at all but ff_slow_passives
     - 19

No operating point fell back. The divider's logs show dynamic gmin stepping failing and true gmin stepping completing, which is a converged operating point.

Runs 9 onwards come after the consuming benches moved onto the bias cell. Each is ``signoff sim -j 1 --out DIR CONFIGURATION BENCH --corner CORNER``, one bench at one corner with at most two at once, where madrona is ``signoff/madrona.toml``, crossings is ``benches/crossings.toml``, and fixtures is a copy of crossings without its include, which feeds the decks' 20 uA and tells the bias cell's effect from the corner's. The bias cell's output in each run was read from an operating point of the deck that the run generated, with a zero-volt source in each output, and lies within 0.2 uA of bench bias at every corner.

.. list-table::
   :header-rows: 1
   :widths: 6 14 14 22 12 32

   * - Run
     - Configuration
     - Bench
     - Corner
     - CPU minutes
     - Result
   * - 9
     - madrona
     - vco_tune
     - tt
     - 2.0
     - check of the fixture
   * - 10
     - crossings
     - vco_tune
     - tt
     - 2.7
     - figures
   * - 11
     - crossings
     - vco_tune
     - ss_cold
     - 2.6
     - figures
   * - 12
     - crossings
     - vco_tune
     - ff_hot
     - 2.9
     - figures
   * - 13
     - crossings
     - vco_tune
     - ss_fast_passives
     - 2.8
     - figures
   * - 14
     - crossings
     - vco_tune
     - ff_slow_passives
     - 2.7
     - figures
   * - 15
     - crossings
     - cancel_dac
     - ss_cold
     - 4.2
     - figures
   * - 16
     - crossings
     - cancel_dac
     - ff_hot
     - 4.0
     - figures
   * - 17
     - crossings
     - cancel_dac
     - ss_fast_passives
     - 4.1
     - figures
   * - 18
     - crossings
     - cancel_dac
     - ff_slow_passives
     - 4.5
     - figures
   * - 19
     - crossings
     - pfd_cp
     - ss_cold
     - 6.7
     - figures
   * - 20
     - crossings
     - pfd_cp
     - ff_hot
     - 6.6
     - figures
   * - 21
     - crossings
     - pfd_cp
     - ss_fast_passives
     - 6.4
     - figures
   * - 22
     - crossings
     - pfd_cp
     - ff_slow_passives
     - 6.8
     - figures
   * - 23
     - crossings
     - tdc
     - ss_cold
     - 7.3
     - failed, see TDC
   * - 24
     - crossings
     - tdc
     - ss_fast_passives
     - 27.3
     - figures
   * - 25
     - crossings
     - pfd_cp
     - tt
     - 5.8
     - figures
   * - 26
     - crossings
     - cancel_dac
     - tt
     - 4.0
     - figures
   * - 27
     - fixtures
     - cancel_dac
     - ss_cold
     - 3.7
     - figures
   * - 28
     - fixtures
     - cancel_dac
     - ff_hot
     - 3.4
     - figures
   * - 29
     - crossings
     - vco
     - ff_slow_passives
     - 9.6
     - figures
   * - 30
     - crossings
     - vco
     - ss_fast_passives
     - 9.6
     - figures
   * - 31
     - crossings
     - vco
     - ss_cold
     - 10.8
     - figures
   * - 32
     - crossings
     - vco
     - ff_hot
     - 11.4
     - figures
   * - 33
     - crossings
     - tdc
     - ff_hot
     - 29.7
     - no valid figure, stopped at the time-out
   * - 34
     - crossings
     - tdc
     - ff_slow_passives
     - 29.9
     - stopped at the time-out before the 60 ps case

Findings
--------

The rows below are the crossings' misses of the architecture's design targets and of the specification's oscillator rows. The rows for the divider are its bench's, and every other row comes from a run with the bias cell.

.. list-table::
   :header-rows: 1
   :widths: 12 14 22 14 38

   * - Block
     - Corner
     - Figure
     - Target
     - Likely cause and mend
   * - divider
     - ss_cold, ss_fast_passives, ff_hot
     - count errors 978 at ss_cold, no output edge at the other two
     - count error 0, swallow setup 60 ps or more
     - Mended. The CML tails mirrored the bias cell, whose current spreads from 0.59 to 2.0 times typical, so the swing fell to about 0.2 V at ss_cold and the latch devices left saturation at the other two. Each CML cell now sets its tails from a resistor of its loads' type fed from the supply, and the divider counts without error at all seven corners (Divider, below).
   * - vco_core
     - ff_hot, ss_fast_passives
     - largest device voltage 2.340 and 2.569 V (runs 32 and 30)
     - 1.98 V or less
     - The tail mirrors the bias cell's current, so the core draws 1.75 and 1.86 times the fixtures' current at these corners, and the current-limited tank's amplitude rises with it. The tail needs a current that holds over the bias cell's spread, from a trimmed reference or an amplitude loop.
   * - vco_core
     - ss_fast_passives
     - proportional step at size code 4 of 1.11 MHz in the chirp band (run 30) and 1.09 MHz in band 8 (run 13)
     - 2.3 MHz at the middle code, after trim
     - The large amplitude drives the proportional varactors across more of their curve, so each tap changes less capacitance. With the step in proportion to the code, code 7 gives about 1.9 MHz, so the trim cannot reach the target. The same mend as for the device voltage applies.
   * - vco_core
     - ss_cold
     - narrowest band 169.4 MHz, band 15 (run 31)
     - 170 MHz
     - The lowest band has the most bank capacitance, so the tuning varactor's share of the tank is smallest there, as with the fixtures. The band lies below the chirp's range, and coverage and overlap keep wide margins, so no mend is needed unless the target is to hold for every band.
   * - charge_pump
     - every crossing
     - gain 0.1583, 0.4337, 0.4519 and 0.1284 fC/ps at ss_cold, ff_hot, ss_fast_passives and ff_slow_passives (runs 19 to 22)
     - 0.25 fC/ps (250 uA)
     - The pump mirrors the bias cell's current, and its gain per uA of bias stays within 10% of tt's, so the gain follows the bias cell's spread. The TDC's full scale is the ratio of its feedback current to the pump's, which the bias cell moves together, so the loop sees far less of it (see TDC). A trimmed reference, or one whose resistor spread the design cancels, would hold the pump's absolute charge.
   * - cancel_dac
     - ff_hot
     - code 0 gives -2.57 fC and codes -1 and +1 give -0.38 and +0.38 fC, worst deviation 1.27 LSB (run 16)
     - monotonic, linear
     - The same corner with 20 uA is linear within 0.08 LSB (run 28), so the bias cell's 36.53 uA drives the DAC out of its range. The node that leaves its range was not traced. The DAC's reference current or its ladder must hold over the bias cell's spread.
   * - cancel_dac
     - ss_cold
     - worst deviation 2.14 LSB, LSB 0.656 fC (run 15)
     - linear
     - The same corner with 20 uA deviates by 5.99 LSB (run 27), so the DAC bends at slow, cold transistors whatever its current. Its cause was not traced.
   * - tdc
     - ss_cold, ff_hot
     - no valid figure, the operating point is not physical (runs 23 and 33)
     - a figure
     - At both corners the operating point that the bench reaches puts the TDC's common node tens of volts outside the supplies. At ss_cold the deck with its fixtures finds a proper point, so the bias cell upsets the convergence, while at ff_hot the fixtures' deck reaches the same wrong point, so that corner fails whatever the current. The TDC itself was not measured. An initial guess for the TDC's nodes should let the bench run, once it is shown to leave the locked corners' figures unchanged.
   * - tdc
     - ss_fast_passives
     - gain 0.009266 per ps (run 24)
     - full scale ±80 ps, about 0.011 per ps at tt
     - The gain is 16% under tt's with the fixture. The pump's gain per uA falls 6% from tt's at this corner, and the rest was not traced, because the TDC has not run at this corner with its fixtures. The loop model must be fitted at this gain before the loop's bandwidth can be judged here.
   * - bias
     - every crossing
     - output current 12.45, 36.53, 40.10 and 11.81 uA at ss_cold, ff_hot, ss_fast_passives and ff_slow_passives
     - 20 uA
     - The constant-gm current follows one over the mobility and the resistor squared, and at the crossings the resistor's spread and the temperature no longer cancel. The rows above for the oscillator, pump and cancellation DAC follow from it. The blocks that need an absolute current need a trimmed reference.

Oscillator
----------

Bench vco sweeps the sixteen bands at vtune 0.2 and 1.6 V, then the chirp band and the proportional step at size code 4. The narrowest band and the largest step between adjacent bands (the larger of the steps at either end of vtune) are read from the band lines that the bench prints. The first table below comes from the 20 uA fixtures, before the benches moved onto the bias cell, and the oscillator rows of the specification are met at every crossing in it.

.. list-table::
   :header-rows: 1
   :widths: 30 12 10 10 10 10 10

   * - Figure, 20 uA fixtures
     - Target
     - tt
     - ss_cold
     - ff_hot
     - ss_fast_passives
     - ff_slow_passives
   * - lowest frequency reached (GHz)
     - 2.73 or less
     - 2.448
     - 2.376
     - 2.525
     - 2.607
     - 2.305
   * - highest frequency reached (GHz)
     - 2.87 or more
     - 3.026
     - 2.944
     - 3.121
     - 3.170
     - 2.870
   * - least band overlap (%)
     - 25 or more
     - 89.7
     - 86.9
     - 91.6
     - 89.0
     - 89.4
   * - chirp band code
     -
     - 4
     - 1
     - not recorded
     - 10
     - 0
   * - chirp band on vtune alone (GHz)
     - 2.74 or less to 2.86 or more
     - 2.664 to 2.913
     - 2.691 to 2.914
     - not recorded
     - 2.698 to 2.914
     - 2.614 to 2.870
   * - chirp band margin around 2.74 to 2.86 GHz (MHz)
     - above 0
     - 53.07
     - 49.08
     - 72.52
     - 42.09
     - 10.03
   * - narrowest band for vtune 0.2 to 1.6 V (MHz)
     - 170 or more
     - 202.6
     - 167.3
     - not recorded
     - 198.0
     - 190.9
   * - largest step between adjacent bands (MHz)
     - 45 or less
     - 29.8
     - 31.5
     - not recorded
     - 29.2
     - 29.5
   * - tuning gain in the chirp band (MHz/V)
     -
     - 356
     - 200
     - 477
     - 223
     - 289
   * - proportional step, eight taps at size code 4 (MHz)
     - 2.3 at the middle code, after trim
     - 2.50
     - 1.50
     - 3.58
     - 1.50
     - 3.37
   * - tank amplitude, differential peak (V)
     -
     - 1.11
     - 1.36
     - not recorded
     - 1.06
     - 1.07
   * - oscillator core current (mA)
     -
     - 5.30
     - 5.58
     - 4.64
     - 4.99
     - 5.50
   * - largest voltage across a device (V)
     - 1.98 or less
     - 1.868
     - 1.791
     - 1.773
     - 1.801
     - 1.946

The tt and ss_cold columns come from run 1, ss_fast_passives from run 5 and ff_slow_passives from run 6. Bench vco was not run at ff_hot. Its column is the earlier run of the same deck and extracted netlist at the same corner (``signoff/vco_core.toml`` at ff_cold with a temperature of 125 °C and a supply of 1.71 V), recorded under Oscillator core in the Results, which kept only the figures shown. That earlier run also covered ss_cold, where it gave the same figures as run 1.

At ff_slow_passives the top band reaches 2.870 GHz, so the range row is met by 30 kHz and the chirp band's upper margin is 10 MHz. The high capacitors and, most likely, the fast transistors' larger parasitic capacitance pull the bands down by 143 to 156 MHz from tt, while ss_cold, with the same capacitors, loses only 82 MHz at the top. The bottom of the range keeps 425 MHz of margin at this corner and 123 MHz at ss_fast_passives, so the whole range can move up. The architecture places the top band at 3.09 GHz and tt reaches 3.026 GHz, so about 60 MHz of the margin planned for the top was never built. A fixed tank MIM smaller by about 4% of the top band's tank capacitance would restore it.

The proportional step at size code 4 spreads from 1.50 to 3.58 MHz over the crossings. The trim's three-bit code scales the ladder's spacing, so, with the step in proportion to the code, code 6 or 7 gives 2.3 MHz at ss_cold and ss_fast_passives, and code 3 gives 2.7 MHz at ff_hot. That stays inside the code range, and the loop-gain trim must take the rest.

The largest device voltage, 1.946 V at ff_slow_passives, keeps 34 mV below the 1.98 V target.

The second table feeds the oscillator and both buffers from the bias cell. The tank is current-limited, so its amplitude follows the bias cell's current through the core's tail. The range, overlap, chirp band and band steps hold at every crossing, and the low amplitude at ff_slow_passives lifts the top band by 34 MHz over the fixtures' run, which clears the thin margin that run left there. Two rows fail at the two hot corners with low resistors, where the bias cell gives the most current: the largest device voltage at ff_hot and ss_fast_passives, and the proportional step at ss_fast_passives, which the trim's largest code cannot bring to target (see Findings). At ss_cold the narrowest band misses as it did with the fixtures, in band 15 below the chirp's range.

.. list-table::
   :header-rows: 1
   :widths: 30 14 12 12 12 12

   * - Figure, bias cell
     - Target
     - ss_cold (run 31)
     - ff_hot (run 32)
     - ss_fast_passives (run 30)
     - ff_slow_passives (run 29)
   * - bias cell's current (uA)
     -
     - 12.45
     - 36.53
     - 40.10
     - 11.81
   * - lowest frequency reached (GHz)
     - 2.73 or less
     - 2.373
     - 2.517
     - 2.597
     - 2.305
   * - highest frequency reached (GHz)
     - 2.87 or more
     - 2.967
     - 3.070
     - 3.117
     - 2.904
   * - least band overlap (%)
     - 25 or more
     - 87.4
     - 91.3
     - 87.9
     - 90.0
   * - chirp band code
     -
     - 1
     - 6
     - 9
     - 0
   * - chirp band on vtune alone (GHz)
     - 2.74 or less to 2.86 or more
     - 2.689 to 2.934
     - 2.669 to 2.924
     - 2.704 to 2.898
     - 2.617 to 2.904
   * - chirp band margin around 2.74 to 2.86 GHz (MHz)
     - above 0
     - 50.93
     - 63.65
     - 35.88
     - 44.46
   * - narrowest band for vtune 0.2 to 1.6 V (MHz)
     - 170 or more
     - 169.4
     - 218.1
     - 177.3
     - 198.3
   * - largest step between adjacent bands (MHz)
     - 45 or less
     - 34.2
     - 26.7
     - 27.6
     - 32.2
   * - tuning gain in the chirp band (MHz/V)
     -
     - 254
     - 305
     - 159
     - 239
   * - proportional step, eight taps at size code 4 (MHz)
     - 2.3 at the middle code, after trim
     - 1.86
     - 2.14
     - 1.11
     - 4.14
   * - tank amplitude, differential peak (V)
     -
     - 0.95
     - 1.54
     - 1.81
     - 0.63
   * - oscillator core current (mA)
     -
     - 3.61
     - 8.12
     - 9.27
     - 3.36
   * - largest voltage across a device (V)
     - 1.98 or less
     - 1.771
     - 2.340
     - 2.569
     - 1.930

Bench vco_tune runs band 8 at size code 4 from vtune 0.2 to 1.6 V in steps of 0.2 V, then sets every tap low and then high at 0.9 V, for the loop model's fits. It ran for the first time at the crossings, all with the bias cell. At tt the bias cell's run (run 10) moved no frequency by more than 0.1 MHz from the fixtures' (run 9). The span meets the band's target at every crossing. The curve flattens above 1.2 V at ss_cold and below 0.6 V at ff_slow_passives, and the loop model, which fits each corner's curve, must hold its tuning gain over those ends.

.. list-table::
   :header-rows: 1
   :widths: 30 10 10 10 10 12 12

   * - Figure, band 8, bias cell
     - Target
     - tt (run 10)
     - ss_cold (run 11)
     - ff_hot (run 12)
     - ss_fast_passives (run 13)
     - ff_slow_passives (run 14)
   * - frequency at vtune 0.2 V (GHz)
     -
     - 2.5773
     - 2.5133
     - 2.6309
     - 2.7223
     - 2.4332
   * - frequency at vtune 0.9 V, every tap low (GHz)
     -
     - 2.6843
     - 2.6787
     - 2.7534
     - 2.8533
     - 2.4527
   * - frequency at vtune 1.6 V (GHz)
     -
     - 2.8086
     - 2.7157
     - 2.8760
     - 2.9188
     - 2.6671
   * - span for vtune 0.2 to 1.6 V (MHz)
     - 170 or more
     - 231.3
     - 202.5
     - 245.1
     - 196.5
     - 233.9
   * - slope from vtune 0.8 to 1.0 V (MHz/V)
     -
     - 353
     - 225
     - 302
     - 159
     - 177
   * - step as every tap rises at size code 4 (MHz)
     -
     - 2.52
     - 1.57
     - 2.10
     - 1.09
     - 3.40

Divider
-------

Bench divider drives the chain through the real cml_buf from a tank-like source at 2.73, 2.80 and 2.87 GHz, the buffer taking its current from the bias cell. It counts every modulus from 16 to 31 and a changing sequence, and prints the least setup of the first cell's swallow at its decision edge for each frequency. Each CML cell of the divider sets its tails from a resistor of its loads' type fed from the supply, not from the bias cell, so that the swing holds over the crossings.

The bench presents the modulus as the loop's logic does, through a register clocked by the divider's output, a 50 ps bridge and kit buffers, and takes its delay from eight copies of the register, one each cycle in turn, whose delays step from 1 ps to 3 ns. Each figure below comes from one run of ``signoff sim --out DIR CONFIGURATION divider --corner CORNER``, with two runs at once, where the configuration is ``signoff/madrona.toml`` at tt, ss_hot and ff_cold and ``benches/crossings.toml`` at the four crossings. The bench raises the divider's supply over its first nanosecond, so the operating point converges with the divider unpowered, and allows no source stepping or transient fallback. Gmin stepping found it directly at five corners, and dynamic gmin stepping completed at ff_cold and ff_slow_passives.

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 22 12 14

   * - Corner
     - count errors at 2.73, 2.80, 2.87 GHz
     - sequence errors at the same
     - swallow setup at the same (ps)
     - divider current (mA)
     - CPU time (min)
   * - tt
     - 0, 0, 0
     - 0, 0, 0
     - 431.8, 413.7, 396.7
     - 3.09
     - 10.3
   * - ss_hot
     - 0, 0, 0
     - 0, 0, 0
     - 378.0, 361.0, 345.2
     - 2.54
     - 11.1
   * - ff_cold
     - 0, 0, 0
     - 0, 0, 0
     - 489.9, 469.7, 451.1
     - 3.80
     - 12.9
   * - ss_cold
     - 0, 0, 0
     - 0, 0, 0
     - 409.8, 391.6, 374.7
     - 2.43
     - 11.0
   * - ff_hot
     - 0, 0, 0
     - 0, 0, 0
     - 453.8, 435.4, 417.2
     - 3.22
     - 10.6
   * - ss_fast_passives
     - 0, 0, 0
     - 0, 0, 0
     - 457.8, 438.6, 420.9
     - 3.13
     - 10.3
   * - ff_slow_passives
     - 0, 0, 0
     - 0, 0, 0
     - 424.5, 406.9, 390.2
     - 3.01
     - 11.2

The least setup, at ss_hot and 2.87 GHz, keeps 285 ps over the 60 ps target.

Before this mend the tails mirrored the bias cell's output 12, whose current spans 0.59 to 2.0 times typical at the crossings, and the divider miscounted at ss_cold, with a swing of about 0.2 V, and gave no output edge at ss_fast_passives and ff_hot, where the latch devices left saturation. A constant-gm current follows one over the mobility and the square of its resistor, so loads of the bias resistor's type leave the swing in proportion to one over the mobility and the resistance, and cannot hold it. Each cell now feeds its mirror diode from the supply through 58 kOhm and the clock bias's 33 kOhm, both high-resistance poly like its loads. The tails then follow the supply less the diode's gate voltage over that resistance, so the swing, tail current times load resistance, stays within 0.43 to 0.53 V over the seven corners against 0.49 V at tt, and the tails carry 205 to 310 uA. These figures come from an operating point of one reference and one tail held at 0.3 V. The bias cell's output 12 still reaches the ibias port, where a diode of the mirror's unit size senses it, and a switch in series with the 58 kOhm resistor turns the tails off while the bias cell is off.

Two parts were resized with the reference. The cross pairs of the four divider latches are 4.5 um wide, because at 125 °C the second cell, clocked by the first cell's output of about 0.3 V differential, stayed balanced with 3 um. The modulus flip-flop runs at three quarters of the latches' tail current with 3 kOhm loads, devices 1.5 times as wide as before and cross pairs of 3.4 um, so that the second cell's swallow pulse reaches the first cell's swallow pair within one clock at ss_fast_passives, where it had reached only 0.27 V.

The divider pulls the oscillator through cml_buf, whose load is the first cell's coupled clock input. At tt and 2.8 GHz, from the fundamental of the current into the divider's clock pins in the same bench, each input now loads the buffer with 30.5 fF against 27.6 fF before, and the differential capacitance rose from 13.8 to 15.2 fF. The rise comes mostly from the modulus flip-flop's wider clock pairs, which the first cell carries idle. The chain's supply current at tt rose from 2.48 to 3.05 mA.

Amplifier
---------

Bench ota runs the amplifier open loop with the first integrator's load. The unity-gain target is met with wide margin at every crossing, and the gain and phase margin move little.

.. list-table::
   :header-rows: 1

   * - Figure (run 2)
     - Target
     - tt
     - ss_cold
     - ff_hot
     - ss_fast_passives
     - ff_slow_passives
   * - unity-gain frequency (MHz)
     - 300 or more
     - 1683
     - 1768
     - 1451
     - 1352
     - 1897
   * - DC gain (dB)
     -
     - 38.1
     - 39.6
     - 35.4
     - 35.5
     - 39.2
   * - phase margin (degrees)
     -
     - 70.1
     - 69.4
     - 71.6
     - 70.9
     - 70.1
   * - output common mode (V)
     -
     - 0.900
     - 0.857
     - 0.856
     - 0.858
     - 0.944
   * - differential swing at half the peak gain (V)
     -
     - 1.08
     - 1.28
     - 0.99
     - 1.10
     - 1.37
   * - supply current (uA)
     -
     - 258
     - 241
     - 259
     - 250
     - 259

The output common mode ranges from 0.856 to 0.944 V against the 0.9 V that the integrators' virtual grounds sit at. The bench feeds a fixed 20 uA in place of the bias cell. Inside bench tdc the three amplifiers take the bias cell's current at the crossings.

Detector and pump
-----------------

Bench pfd_cp drives the detector and pump with reference and divider edges through kit buffers and reads the pump's charge per reference cycle into a fixed virtual ground, at offsets from -400 to +400 ps. The gain is the least-squares line over ±80 ps, and the dead zone is the smallest offset beyond which every charge lies within 10% of that line.

.. list-table::
   :header-rows: 1
   :widths: 34 14 10 10 10 12 12

   * - Figure (run 7), 20 uA fixture
     - Target
     - tt
     - ss_cold
     - ff_hot
     - ss_fast_passives
     - ff_slow_passives
   * - pump gain over ±80 ps (fC/ps)
     - 0.25 (250 uA)
     - 0.2569
     - 0.2411
     - 0.2516
     - 0.2516
     - 0.2411
   * - charge at zero offset (fC)
     -
     - 0.073
     - 0.052
     - 0.011
     - 0.056
     - 0.055
   * - dead zone (ps)
     -
     - 10
     - 5
     - 5
     - 5
     - 10
   * - detector reset pulse (ps)
     - 150 or more
     - 385
     - 540
     - 340
     - 540
     - 280
   * - cancellation window (ns)
     - about 2
     - 1.93
     - 1.305
     - 1.835
     - 1.545
     - 1.395

The detector and pump work at every crossing. The gain falls 6% below 0.25 fC/ps at both corners with high resistors. The reset pulse keeps its margin, and is shortest at ff_slow_passives. The window that gates the cancellation DAC narrows to 1.305 ns at ss_cold, 32% short of tt, with the delay cells of that time.

The table above is run 7, with the 20 uA fixture and the window's earlier delay cells. The table below feeds the pump from the bias cell, with the present delay cells, and the charge at zero offset stays under 0.0001 fC at every corner.

.. list-table::
   :header-rows: 1
   :widths: 30 12 10 10 10 14 14

   * - Figure, bias cell
     - Target
     - tt (run 25)
     - ss_cold (run 19)
     - ff_hot (run 20)
     - ss_fast_passives (run 21)
     - ff_slow_passives (run 22)
   * - bias cell's current (uA)
     -
     - 19.97
     - 12.45
     - 36.53
     - 40.10
     - 11.81
   * - pump gain over ±80 ps (fC/ps)
     - 0.25 (250 uA)
     - 0.2391
     - 0.1583
     - 0.4337
     - 0.4519
     - 0.1284
   * - pump gain per uA of bias (fC/ps)
     -
     - 0.01197
     - 0.01272
     - 0.01187
     - 0.01127
     - 0.01087
   * - dead zone (ps)
     -
     - 5
     - 5
     - 5
     - 5
     - 5
   * - detector reset pulse (ps)
     - 150 or more
     - 460
     - 650
     - 410
     - 640
     - 335
   * - cancellation window (ns)
     - about 2
     - 1.94
     - 2.705
     - 1.88
     - 2.545
     - 1.48
   * - step between the lead and lag lines of the charge (ps)
     -
     - -0.15
     - 1.66
     - 0.24
     - 0.17
     - -0.60

The detector works at every crossing, and the reset pulse keeps at least twice its target. The pump's gain follows the bias cell's current and spans 0.51 to 1.81 times its target. The loop sees it only through the TDC's gain, set by the ratio of the pump's current to the feedback DACs', which the bias cell moves together (see TDC). The present delay cells make the window widest at the slow corners and narrowest at ff_slow_passives, 24% short of tt's, and the window depends on the detector's gates alone.

Bias
----

Bench bias loads each of the sixteen outputs with a diode-connected NMOS, reads the currents and their supply sensitivity at the operating point, and ramps the supply from zero to check the start-up.

.. list-table::
   :header-rows: 1
   :widths: 34 14 10 10 10 12 12

   * - Figure (run 8)
     - Target
     - tt
     - ss_cold
     - ff_hot
     - ss_fast_passives
     - ff_slow_passives
   * - output current (uA)
     - 20, the blocks' design current
     - 19.97
     - 12.45
     - 36.53
     - 40.10
     - 11.81
   * - change of the output for a 5% supply step (%)
     -
     - 1.12
     - 1.46
     - 3.11
     - 6.70
     - 1.21
   * - supply current (uA)
     -
     - 376
     - 236
     - 676
     - 737
     - 226
   * - starts from a supply ramp
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1

The bias cell starts at every crossing, but its current spans 11.8 to 40.1 uA, from 0.59 to 2.0 times tt. A constant-gm reference sets a current in proportion to one over the mobility and the square of its resistor. At the locked corners the resistor's spread and the temperature's effect on mobility cancel (21.34 uA at ss_hot and 19.53 uA at ff_cold, Results, Blocks), and at the crossings they add. The gm of a constant-gm bias follows one over the same resistor, so the gain of a stage loaded by that resistor type holds (the divider's CML loads are high-resistance poly like the bias resistor), while the absolute currents do not. The oscillator, pump, cancellation DAC and TDC benches now take this current at the crossings, and their sections give the effect. Where an absolute current matters (the pump's charge against the integrator capacitors, the oscillator's tail and amplitude), the reference needs a trim or a resistor whose spread the design cancels.

Cancellation DAC
----------------

Bench cancel_dac reads the DAC's charge per reference cycle at seven codes, with the window from the real detector. At the crossings the bias cell feeds the DAC and the pump that shares its detector, and runs 27 and 28 repeat ss_cold and ff_hot with the 20 uA fixtures. The design target is a monotonic, linear DAC, and its gain against the pump is matched in the logic.

.. list-table::
   :header-rows: 1
   :widths: 26 10 10 10 11 11 11 11

   * - Figure
     - tt (run 26)
     - ss_cold (run 15)
     - ff_hot (run 16)
     - ss_fast_passives (run 17)
     - ff_slow_passives (run 18)
     - ss_cold, 20 uA (run 27)
     - ff_hot, 20 uA (run 28)
   * - DAC and pump current (uA)
     - 19.97
     - 12.45
     - 36.53
     - 40.10
     - 11.81
     - 20
     - 20
   * - charge at code -64 (fC)
     - -144.43
     - -41.47
     - -174.64
     - -156.79
     - -123.02
     - -86.20
     - -108.75
   * - charge at code -1 (fC)
     - -2.228
     - -0.954
     - -0.378
     - -3.040
     - -1.915
     - -1.737
     - -1.656
   * - charge at code 0 (fC)
     - -0.052
     - 0.058
     - -2.565
     - 0.363
     - -0.026
     - 0.226
     - -0.054
   * - charge at code +1 (fC)
     - 2.228
     - 0.954
     - 0.377
     - 3.031
     - 1.915
     - 1.740
     - 1.656
   * - charge at code +63 (fC)
     - 142.20
     - 40.49
     - 171.68
     - 154.05
     - 121.16
     - 83.75
     - 107.06
   * - LSB, the line over the seven codes (fC)
     - 2.2586
     - 0.6563
     - 2.7176
     - 2.4473
     - 1.9246
     - 1.2788
     - 1.6999
   * - worst deviation from the line (LSB)
     - 0.13
     - 2.14
     - 1.27
     - 0.47
     - 0.14
     - 5.99
     - 0.08

At tt the bias cell gives the fixture's LSB and linearity (2.2617 fC, Results, Blocks). The DAC stays linear at ss_fast_passives and ff_slow_passives, and loses its linearity at the other two crossings for different reasons. At ff_hot the bias cell's current, 1.83 times the fixture's, breaks the DAC around code 0, where the step from -1 to 0 has the wrong sign, while 20 uA at the same corner keeps it linear. At ss_cold the DAC bends with either current, and more with 20 uA than with the bias cell's 12.45 uA. The LSB does not follow the product of the current and the window, since it spans 0.29 to 1.20 times tt's, so the matched gain at each crossing must come from bench tdc_fractional, which has not run at any crossing.

TDC
---

Bench tdc drives the TDC through the real detector and pump at five offsets, reads the bit mean over 64 cycles at each, and then releases the TDC from a held detector. At the crossings the bias cell feeds its three amplifiers, three feedback DACs and the quantizer's dither through outputs 2 to 8, and the pump through output 0. The tt column is the fixtures' run under ``signoff/madrona.toml`` (Results, Blocks).

.. list-table::
   :header-rows: 1
   :widths: 28 12 16 16 16 14 14

   * - Figure
     - Target
     - tt
     - ss_fast_passives (run 24)
     - ss_cold (run 23)
     - ff_slow_passives (run 34)
     - ff_hot (run 33)
   * - bias cell's current (uA)
     -
     - 20 (fixtures)
     - 40.10
     - 12.45
     - 11.81
     - 36.53
   * - gain over ±60 ps (1/ps)
     - full scale ±80 ps
     - 0.01098
     - 0.009266
     - none
     - none, stopped at the time-out
     - none, not physical
   * - bit mean at -60, -30, 0, 30, 60 ps
     -
     - -0.656, -0.310, 0.018, 0.351, 0.661
     - -0.543, -0.260, 0.007, 0.290, 0.571
     - 1.000 at -60 ps, the rest stopped
     - -0.576, -0.294, -0.013, 0.315, none
     - 0.007, 0.022, 0.009, 0.021, 0.007
   * - first integrator 4 ns after the release from a held detector (mV)
     -
     - -2.3
     - -11.6
     - none
     - none
     - none
   * - input common mode farthest from 0.9 V (V)
     -
     - not recorded
     - 0.861
     - -1.133, not physical
     - none
     - not physical
   * - supply current at zero offset (uA)
     -
     - not recorded
     - 1405
     - none
     - 533
     - not physical

At ss_fast_passives the modulator works at twice the fixture's current and stays linear to ±60 ps. Its gain is 16% under tt's, which widens the full scale from 91 to 108 ps. The release leaves the first integrator near ss_hot's level with the fixtures.

At ss_cold the run gives no figure. The operating point that dynamic gmin stepping reaches under signoff's ngspice settings is not physical: the TDC's common node sits at -78.7 V, its inputs at -1.36 and -1.12 V, and the supply gives 169 mA. From there the bit stays at 1 at -60 ps, and the other four cases stop between 1.3 and 1.4 ns on a time step too small at the divider's source. The same deck with the fixtures finds a proper operating point at this corner with the same settings (inputs at 0.85 V and 0.76 mA from the supply), and without signoff's compatibility setting (ngbehavior hsa) the bias cell's deck falls back to a transient operating point that is proper too. The failure therefore lies in the operating point's convergence with the bias cell in the deck, and the TDC itself was not measured. Bench tdc_fractional later met a false point of the same kind at tt, where the kit's xhigh_po model turned negative with 15.8 V across the quantizer's input resistor, and node sets at half the supply for every integrator took it to the physical point (``doc/failures.rst``, TDC). Bench tdc does not have those node sets yet.

At ff_slow_passives the modulator works at 0.59 times the fixture's current, and its bit mean lies within 0.08 of tt's from -60 to 30 ps. Runs 33 and 34 reached signoff's 30-minute limit for a run, run 34 before its 60 ps case and both before the release, so this corner gives no gain. The configuration now allows bench tdc 45 minutes. At ff_hot the operating point is wrong as at ss_cold, with the TDC's common node at -54.7 V and the supply taking in 27 mA, and the bit mean stays within 0.03 of zero at every offset that ran. The deck with its fixtures reaches the same point at this corner, so ff_hot fails whatever the current.

Tune DAC
--------

Bench tune_dac reads the static output at ten codes, then steps the most significant bit with the oscillator's input capacitance as load and fits two time constants to the settling, and toggles the code between 511 and 512 for the ripple.

.. list-table::
   :header-rows: 1
   :widths: 34 16 12 12 12 14

   * - Figure (run 8)
     - Target
     - tt
     - ss_cold
     - ff_hot
     - ss_fast_passives
   * - LSB (mV)
     - supply over 1024
     - 1.758
     - 1.670
     - 1.670
     - 1.670
   * - worst step at the major carries, less one LSB (LSB)
     - within ±0.5
     - 0.070
     - 0.060
     - -0.039
     - -0.256
   * - filter time constants (ns)
     - 5.3 to 10.6 (poles at 15 to 30 MHz)
     - 20.0, 3.0
     - 22.2, 3.9
     - 18.0, 2.4
     - 17.5, 2.3
   * - ripple while toggling 511 and 512 (mV)
     -
     - 1.28
     - 1.84
     - 1.28
     - 1.84
   * - supply current (uA)
     -
     - 193
     - 168
     - 199
     - 189

The LSB follows the supply and the carries stay monotonic at every crossing that was run. The step at the carries grows to a quarter of an LSB at ss_fast_passives, most likely because the switches' on-resistance, highest at ss and 125 °C, weighs most against the ladder's lowest resistance. The filter misses its pole target already at tt, as the pending list records, and the crossings move the slow pole by only -13% to +11%. Bench tune_dac was not run at ff_slow_passives. These runs loaded the DAC with 1 pF, and the crossings were not rerun since the bench took the running core as its load.

Not run
-------

The following were not run, and ``make crossings`` runs each of them:

- bench vco at tt with the bias cell, where bench vco_tune moved by 0.1 MHz at most,
- bench tdc at tt with the bias cell, at ff_slow_passives to its end, and again at ss_cold and ff_hot once their operating points converge, at 27 to 37 CPU minutes a corner,
- bench tune_dac at ff_slow_passives.

Bench tdc_fractional, which gives the cancellation's matched gain, is not in this configuration and has not run at any crossing. The consuming benches have not run at the crossings with their fixtures, except the cancellation DAC at ss_cold and ff_hot, so elsewhere the bias cell's effect is not told apart from the corner's.
