# madrona-sweep

madrona-sweep is the chirp synthesizer of an FMCW radar chip on SKY130. It is a fractional-N digital PLL that runs from 2.75 to 2.85 GHz on a 100 MHz reference, from 1.8 V over -40 to 125 °C. Its phase detector is a noise-shaping TDC: a phase-frequency detector and a differential charge pump drive a third-order continuous-time delta-sigma modulator with distributed feedback and a one-bit quantizer, clocked at the reference. The bit drives a proportional path of eight switched varactors through an eight-tap FIR, and an accumulator that reaches the tuning varactor through a second-order delta-sigma DAC. A MASH 1-1 modulator steers the divider, and a current DAC cancels its known phase error at the modulator input.

```
 ref 100 MHz ──► PFD ──► charge pump ──┐     ┌──── cancel DAC ◄── modulator error, on the reference's falling edge
                  ▲                    ▼     ▼
                  │          CT delta-sigma TDC (3rd order, 1 bit) ──► bit
                  │                                                     │
                  │     ┌──────────── logic, 100 MHz ◄─────────────────┘
                  │     │  8-tap FIR ──► 8 proportional varactors
                  │     │  accumulator ──► 2nd-order delta-sigma ──► 10-bit R-2R ──► RC ──► tuning varactor
                  │     └──────────────────────────────────────────────────────────┐
                  │                                                                ▼
   div ◄── TSPC 2/3 ×3 ◄── CML to CMOS ◄── CML 2/3 ◄── CML buffer ◄──── LC oscillator, coil ──► CML buffer ──► out
   (16 to 31, modulus from the MASH 1-1 on the divider clock)
```

## Results

Every figure names its run and its source. The schematic figures come from the benches in `benches/`, run by `signoff sim` or `signoff run`. The oscillator core is the one drawn block, and every oscillator figure comes from its extracted netlist.

### Closed loop

The loop locks at every corner in the settling run of bench loop. The figures below come from the clean run of `.ci/run` (settling run: oscillator and divider in the phase domain, fitted to the extracted core's runs at that corner, every other block on its schematic, the logic in Icarus through `d_cosim`).

| Figure | tt | ss_hot | ff_cold |
| --- | --- | --- | --- |
| lock held over the last 0.5 us | 1 | 1 | 1 |
| bit mean over the last 0.5 us | 0.04 | 0.06 | 0.04 |
| mean phase error over the last 0.5 us (ps) | 6.2 | 5.9 | 9.9 |
| phase error swing, rms over the last 0.5 us (ps) | 9.0 | 8.4 | 5.9 |
| settling time to within 20 ps of the final phase (us) | 0.34 | 0.23 | 0.30 |
| residual at the modulator input, rms (ps) | 11.3 | 11.5 | 11.7 |
| vtune at the TDC's release, from its preset (mV) | 0.07 | -0.09 | -0.04 |
| preset band and proportional size code | 4, 4 | 4, 7 | 5, 3 |
| preset vtune (V) and accumulator gain (26-bit LSB a cycle) | 0.894, 1020 | 0.928, 1994 | 0.976, 942 |
| cancellation gain (256 for one) | 192 | 169 | 253 |
| CPU time of the settling run (minutes) | 36 | 32 | 37 |
| CPU time of the oscillator and tune DAC runs of the fit (minutes) | 7.6 | 7.8 | 7.9 |

A run of `signoff sim signoff/madrona.toml loop` at each corner, before CI, gave the same figures to the last printed digit. CI's madrona step took 45 minutes, with other runs sharing the eight cores.

The bench first finds the preset codes at the corner: a band and a proportional size code from two runs of the oscillator, and the tune DAC code from two operating points of the tune DAC. The settling run starts at N = 27.8 with a phase error of 30 ps from a converged operating point, in which the chip's reset holds the TDC in reset. The logic holds the loop until 135 ns, and the bench fails when vtune is then more than 0.5 mV from its preset or when the operating point fell back. Lock is held when, over the last 0.5 us of the 0.8 us run, the bit mean is within 0.25 and the phase stays within 56 ps of its mean.

The cancellation's gain comes from bench tdc_fractional (`benches/tdc_fractional.py`), which runs the detector side of the settling deck with the oscillator frozen at a fixed phase offset and measures the pump's and the cancellation's charge per unit modulator error apart over the same cycles. The gains below are from its runs at zero offset (`--offsets 0 --no-step`) with the header and netlist that `signoff sim` wrote for each corner. The virtual ground swings by about 120 mV under the pump's pulse, and the residual left at matched gain comes from the code's truncation and the two charges' different timing.

| Figure | tt | ss_hot | ff_cold |
| --- | --- | --- | --- |
| pump charge per unit modulator error (fC) | 85.8 | 86.3 | 82.4 |
| matched cancellation gain (256 for one) | 191.6 | 169.5 | 252.9 |
| residual per cycle at the gain run, rms (ps) | 8.3 | 13.3 | 7.4 |
| peak swing of the virtual ground (mV) | 117 | 114 | 122 |

The full sweep of the same bench, `signoff sim signoff/madrona.toml tdc_fractional --corner CORNER` with `TDC_FRACTIONAL_ARGS` giving gains of 192, 176 and 251, holds static offsets from -80 to +80 ps and steps the offset from +100 to -40 ps. The stable input is the largest offset at which the bit mean follows its line and no state sits at its clamp. It is 60 ps at every corner, against the plan's 56 ps, and it holds the settling run's residual and phase swing with margin.

| Figure | tt | ss_hot | ff_cold |
| --- | --- | --- | --- |
| bit mean at -80, -40, 0, +40, +80 ps | -1.0, -0.5, -0.1, 0.3, 0.8 | -0.8, -0.3, -0.1, 0.3, 0.7 | -1.0, -0.5, -0.1, 0.4, 0.8 |
| stable input (ps) | 60 | 60 | 60 |
| cycles to recover after the step | 6 | 10 | 5 |
| largest state at -80 ps (V) | 0.52 | 0.55 | 0.74 |
| CPU time of the sweep (minutes) | 51 | 43 | 58 |

The ten-cycle run (bench loop_ten_cycle, `make loop-ten-cycle`, outside CI) holds every block on transistors for ten reference cycles. It starts in lock with a late divider edge, with `uic` from the operating points of the oscillator side and the detector side. Two runs at tt, with `signoff sim signoff/madrona.toml loop_ten_cycle --corner tt`, gave the same figures. The count error is 0, so cycle_count is met at tt. correction_ok is 0, so correction_sign is not met. The phase error falls from 25.9 to 12.2 ps, but the bit mean is -0.4, the taps average 2.7 of 8, and the oscillator ends 286 kHz below its free-running frequency. Those runs compiled the logic with a cancellation gain of 256 where 192 matches the widened DAC at tt, which is the likely cause. The bench now passes the corner's gain, and it has not been run again. Each run takes about 2 CPU hours, so the run stays out of CI, and it was not run at ss_hot or ff_cold.

### Blocks

Each block figure comes from its own bench on the schematic, run as `signoff sim signoff/madrona.toml BENCH --corner CORNER`.

| Figure | tt | ss_hot | ff_cold | Bench |
| --- | --- | --- | --- | --- |
| count error over moduli 26 to 30 and a changing sequence | 0 | 0 | 0 | divider |
| divider delay, clock to output (ps) | 1057 | 1314 | 841 | divider |
| pump gain over +-80 ps (fC/ps) | 0.258 | 0.257 | 0.252 | pfd_cp |
| detector reset pulse (ps) | 385 | 540 | 280 | pfd_cp |
| cancellation window (ns) | 1.93 | 1.55 | 1.40 | pfd_cp |
| cancellation LSB (fC) | 1.40 | 1.70 | 0.98 | cancel_dac |
| TDC gain with the real detector and pump (1/ps) | 0.0120 | not run | not run | tdc |
| TDC bit mean at -60, -30, 0, 30, 60 ps | -0.719, -0.355, 0.022, 0.398, 0.706 | not run | not run | tdc |
| OTA gain (dB) and unity-gain frequency (MHz) | 38.1, 1683 | 36.9, 1326 | 37.9, 1937 | ota |
| tune DAC LSB (mV) and step at the major carries (LSB) | 1.758, 0.070 | 1.670, -0.054 | 1.846, 0.084 | tune_dac |
| tune DAC filter time constants (ns) | 20.0, 3.0 | 23.7, 4.5 | 16.6, 2.1 | tune_dac |
| bias output (uA) and supply sensitivity for 5% (%) | 19.97, 1.12 | 21.34, 1.15 | 19.53, 1.19 | bias |

### Oscillator core

The core is drawn by one Magic script, `layout/vco_core.tcl`, with the kit's device generators (`doc/vco_core_layout.png`, made by `make plots`). The coil pins sit at the top edge, and the tank lines run down from them on metal5. The cross-coupled pair lies between the lines with the tail below it, and the tuning varactors lie below the tail in one well on vtune. The tank capacitors stand left and right of the lines as mirror images about the core's axis. The bank and the proportional unit are cells of their own along the bottom edge, where the band, tap and step pins meet the logic, and vtune and ibias leave through the gap between them. The top plates of the four large tank capacitors are contacted over a third of their width, because the extraction counts metal4 over metal3 inside a MIM where the top plate shields the two.

Magic gives every finger an instance of its own, and the 376 varactor fingers slow the oscillator bench at tt from 0.9 s to 39 s of CPU for 0.5 ns with ngspice's default solver. Both configurations therefore simulate Magic's netlist with the identical fingers in parallel merged into one instance with `m` (`layout/merge_fingers.py`, built as `build/layout/vco_core_merged.spice`). The coil's pi model stays outside the cell, and both buffers load the core as their schematic.

The figures below come from the clean run of `.ci/run`, in its `signoff run signoff/vco_core.toml` (extracted core, bench core, which is `benches/vco.sp`). The same deck is the bench vco of `signoff/madrona.toml`, which reads the same netlist and gave the same figures in that run. That configuration lists them as schematic figures, because the buffers of the bench are cells of it with no layout. The wiring capacitance per net is the sum of the capacitors on that net in Magic's netlist (`build/extracted/vco_core.spice`).

| Figure | Value |
| --- | --- |
| size (um) | 260 by 161.5 |
| LVS | 110 devices and 23 ports match |
| KLayout rule deck | no error |
| Magic full rules | 376 marks of licon.16, one on every varactor gate, a fault of the kit's rule that stands in `signoff/pending` |
| extracted wiring capacitance (fF) | 1725 in all, 237 on coilp, 231 on coiln, 194 on each coupling capacitor's bottom plate |

| Figure | tt | ss_hot | ff_cold |
| --- | --- | --- | --- |
| lowest frequency reached (GHz) | 2.448 | 2.371 | 2.532 |
| highest frequency reached (GHz) | 3.026 | 2.942 | 3.083 |
| least band overlap (%) | 89.7 | 87.1 | 90.7 |
| chirp band code | 4 | 1 | 7 |
| chirp band on vtune alone (GHz) | 2.664 to 2.913 | 2.683 to 2.912 | 2.672 to 2.913 |
| chirp band margin around 2.74 to 2.86 GHz (MHz) | 53.07 | 52.15 | 52.73 |
| tuning gain in the chirp band (MHz/V) | 356 | 214 | 268 |
| proportional step, eight taps at size code 4 (MHz) | 2.50 | 1.43 | 3.06 |
| tank amplitude, differential peak (V) | 1.11 | 1.15 | 1.18 |
| oscillator core current (mA) | 5.30 | 5.01 | 5.53 |
| largest voltage across a device (V) | 1.868 | 1.810 | 1.942 |

Every oscillator row of the specification is met on the extracted core at every corner. The core's schematic no longer carries estimated wire loads, and neither configuration simulates it.

The same bench was run once outside CI at two crossings of the specification's ranges, with `signoff sim signoff/vco_core.toml core` and the corner and `--at` settings in the table (extracted core). The crossing of fast passives against slow transistors and its reverse was not run for the core, because the configuration ties the passives' corner to the process corner.

| Figure | slow and cold (ss_hot at -40 °C) | fast and hot at low supply (ff_cold at 125 °C and 1.71 V) |
| --- | --- | --- |
| lowest and highest frequency reached (GHz) | 2.376, 2.944 | 2.525, 3.121 |
| least band overlap (%) | 86.9 | 91.6 |
| chirp band margin around 2.74 to 2.86 GHz (MHz) | 49.08 | 72.52 |
| tuning gain in the chirp band (MHz/V) | 200 | 477 |
| proportional step, eight taps at size code 4 (MHz) | 1.50 | 3.58 |
| oscillator core current (mA) | 5.58 | 4.64 |
| largest voltage across a device (V) | 1.791 | 1.773 |


## Use

On a fresh machine with the tools below, the typical lock, which is the main job, runs with

    make loop-typical

and the tests that CI runs with

    make test

`.ci/run` installs the Python packages, builds everything, runs the tests, runs `signoff run` on every configuration in `signoff/`, and prints `signoff/pending`. The drawn core alone is judged with

    signoff run signoff/vco_core.toml

and the layout plot is remade with `make plots`.

## Tools

The project needs ngspice 45 with its XSPICE code models and the Icarus shim for `d_cosim`, Icarus Verilog, xschem, Magic, the SKY130 kit under `$PDK_ROOT`, Python 3 with the packages in `requirements.txt` (the layout plot also needs KLayout's Python module), and `signoff`, the sign-off command of this machine, which runs Magic, netgen and KLayout for the drawn core. `signoff run signoff/madrona.toml` judges every row of the specification but the drawn core's, and `signoff run signoff/vco_core.toml` judges that one. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every row that failed stands in `signoff/pending` with its reason.

## Layout of the repository

| Folder | Holds |
| --- | --- |
| `cells/` | xschem leaf schematics, one block a file |
| `spice/` | hand-written SPICE above the leaves: TDC, divider chain, PFD of kit cells, coil |
| `benches/` | ngspice decks, the loop bench and its behavioural stand-ins |
| `layout/` | the Magic script of the oscillator core, and the merge of its extracted fingers |
| `rtl/` | SystemVerilog of the loop logic |
| `model/` | fits and measurements of the loop bench |
| `tests/` | pytest and Icarus unit benches |
| `signoff/` | the configuration, the copied limits and the pending list |
| `doc/` | design review, failure notes |
