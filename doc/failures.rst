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
