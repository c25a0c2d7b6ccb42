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

The loop locks at every corner in the settling run of bench loop. The figures below come from the clean run of `.ci/run` at this state, and an earlier clean run of the same code gave the same figures (settling run: oscillator and divider in the phase domain, fitted to the extracted core's runs at that corner, every other block on its schematic, the logic in Icarus through `d_cosim`).

| Figure | tt | ss_hot | ff_cold |
| --- | --- | --- | --- |
| lock held over the last 0.5 us | 1 | 1 | 1 |
| bit mean over the last 0.5 us | -0.04 | 0.06 | -0.02 |
| mean phase error over the last 0.5 us (ps) | -1.4 | 0.7 | 3.4 |
| phase error swing, rms over the last 0.5 us (ps) | 4.9 | 8.5 | 1.3 |
| settling time to within 20 ps of the final phase (us) | 0.29 | 0.31 | 0.23 |
| residual at the modulator input, rms (ps) | 8.3 | 16.3 | 7.5 |
| vtune at the TDC's release, from its preset (mV) | 0.05 | -0.20 | 0.02 |
| preset band and proportional size code | 4, 4 | 4, 7 | 5, 3 |
| preset vtune (V) and accumulator gain (26-bit LSB a cycle) | 0.894, 1020 | 0.928, 1994 | 0.971, 1096 |
| cancellation gain (256 for one) | 185 | 142 | 252 |
| CPU time of the settling run (minutes) | 32 | 31 | 34 |
| CPU time of the oscillator and tune DAC runs of the fit (minutes) | 9.9 | 9.6 | 10.1 |

The fit's oscillator runs are one ngspice session, which chooses the band and size code from two runs at band 8 and then takes five points of the chosen band and both tap states. The CPU times were taken with the other benches sharing the cores.

The bench first finds the preset codes at the corner: a band and a proportional size code from one session of oscillator runs, and the tune DAC code from two operating points of the tune DAC. The settling run starts at N = 27.8 with a phase error of 30 ps from a converged operating point, in which the chip's reset holds the TDC in reset. The logic holds the loop until 135 ns, and the bench fails when vtune is then more than 0.5 mV from its preset or when the operating point fell back. Lock is held when, over the last 0.5 us of the 0.8 us run, the bit mean is within 0.25 and the phase stays within 56 ps of its mean.

The cancellation's gain comes from bench tdc_fractional (`benches/tdc_fractional.py`), which runs the detector side of the settling deck with the oscillator frozen at a fixed phase offset and measures the pump's and the cancellation's charge per unit modulator error apart over the same cycles. The gains below are from its runs at zero offset (`--offsets 0 --no-step`) through `signoff sim` at each corner, at gains of 196, 145 and 250, with the detector hold, the buffered reset gate, the window's delay cells and the TDC's wider reset switches of this state, in development runs made before the logic's outputs took their clock to output (schematic). The loop uses 185, 142 and 252. The virtual ground swings by about 120 mV under the pump's pulse, and the residual left at matched gain comes from the code's truncation and the two charges' different timing.

| Figure | tt | ss_hot | ff_cold |
| --- | --- | --- | --- |
| pump charge per unit modulator error (fC) | 83.2 | 84.7 | 82.4 |
| matched cancellation gain (256 for one) | 185.5 | 142.2 | 251.9 |
| residual per cycle at the gain run, rms (ps) | 13.7 | 14.7 | 4.2 |
| peak swing of the virtual ground (mV) | 118 | 113 | 121 |

The full sweep of the same bench, `signoff sim signoff/madrona.toml tdc_fractional --corner CORNER` with `TDC_FRACTIONAL_ARGS` giving gains of 192, 176 and 251, holds static offsets from -80 to +80 ps and steps the offset from +100 to -40 ps. The stable input is the largest offset at which the bit mean follows its line and no state sits at its clamp. It is 60 ps at every corner, against the plan's 56 ps, and it holds the settling run's residual and phase swing with margin.

| Figure | tt | ss_hot | ff_cold |
| --- | --- | --- | --- |
| bit mean at -80, -40, 0, +40, +80 ps | -1.0, -0.5, -0.1, 0.3, 0.8 | -0.8, -0.3, -0.1, 0.3, 0.7 | -1.0, -0.5, -0.1, 0.4, 0.8 |
| stable input (ps) | 60 | 60 | 60 |
| cycles to recover after the step | 6 | 10 | 5 |
| largest state at -80 ps (V) | 0.52 | 0.55 | 0.74 |
| CPU time of the sweep (minutes) | 51 | 43 | 58 |

The ten-cycle run (bench ten_cycle, `benches/ten_cycle.py`, `make ten-cycle` at tt) holds every block on transistors through `spice/madrona.spice` for ten judged reference cycles, in CI at every corner. It first sets the preset's tune code with vtune behind the tune DAC on transistors, as in the loop. Two short runs of the oscillator, its buffers and the tune DAC at the logic's hold levels, the first at the preset's code, read the frequency over the same window 15 to 20 ns after the start and give the code that lies half a code below N times the reference and the tuning gain between the two codes. Every run of the bench starts the tank with a current pulse of 20 mA for 40 ps between the coil nodes, which leaves the charge of every capacitor coupled to the tank as it was. The tank's start moves about 47 mV onto vtune at tt, which drains through the tune DAC's filter for tens of ns, so the first run also measures that offset and the later runs hold vtune below its level by it. A run of the oscillator side with the divider and the logic, from the same operating point as the whole loop, then measures the frequency while the logic holds the loop and gives the divider edge that the first judged reference edge meets. A second process runs the first such deck on, with the loop open, to the last judged cycle, beside the runs that follow. The code and the accumulator's fraction that put the loop's mean frequency on N times the reference follow from it. Where that moves the code by up to 1.5 MHz, every divider edge is moved by its share of the change since the start, and a larger move takes a second run, which ends at the first judged edge. The whole loop then starts from the operating points of its two halves with `uic`, and its reference edges move while the logic still holds the loop, so that the TDC and the detector leave their hold on the cycle of the first judged edge with the divider edge 45 ps late. Each bit is read 0.2 ns before the next rising edge, the taps, the code and the accumulator just after it, and the detector, the proportional path and the integral path are judged from the third cycle on, after the modulator's delay. The oscillator is judged by its change in frequency from the 20 ns before the first judged edge to the last three cycles, less its change over the same two windows in that open run, so that the oscillator's own drift after the start (see `doc/failures.rst`, Transistor loop) and the code between the two runs drop out. The logic's outputs move one flip-flop's clock to output after its clock edge, 0.27, 0.57 and 0.17 ns at tt, ss_hot and ff_cold from the kit's Liberty, in this bench and in every deck that `benches/loop.py` builds, so in the settling run and bench tdc_fractional too. The smoke deck `benches/cosim_smoke.sp` keeps 1 ps. With these delays the TDC and the detector leave their hold 0.59, 1.01 and 0.41 ns after the reference edge in the clean run's ten-cycle runs. After the ten cycles a rising triangular chirp of 10 kHz a cycle starts, and the power is taken over its three cycles. Every run of the bench takes a 10 ps step, which in development runs at tt gave the same bits and taps, and phases within 3.0 ps, as a 7 ps step and cut the whole loop's CPU time by 27%.

The figures below come from bench ten_cycle in a clean run of `.ci/run` at this state (`signoff run signoff/madrona.toml`, every block on transistors on the schematic, the oscillator core extracted), with the other benches sharing the cores. Every corner counts right, and the detector, the proportional path, the integral path and the oscillator correct the right way at every corner, so cycle_count and correction_sign are met. Over the same windows the open placement run drifted up by 0.84 to 1.15 MHz, which the closed run's change is judged against. At tt and ff_cold the first placement run lay 2.2 and 4.1 MHz below N times the reference, so a second one ran. At ss_hot the placement moved the code by one and placed the reference by prediction, which left the first phase error 0.7 ps short of the 40 ps at the low end of the start's window. The CPU times in the table come from an earlier clean run of the same code, which differed only in listing correction_sign as pending and was stopped once its ten-cycle runs had finished. The run of `.ci/run` at this state, on a clean clone with an empty HOME, gave the same count, checks and figures, ended SIGNOFF OPEN on both configurations, caught both faults of signoff/madrona.toml and the fault of signoff/vco_core.toml, and took 106 minutes of wall time. With the open run in a second process, the run of `.ci/run` at commit "Say what the open loop's second process adds to bench ten_cycle's CPU time" on a clean clone with nothing else running took 90 minutes of wall time, gave the same count, checks and first and last phases, and its ten-cycle runs took 96.3, 79.6 and 95.3 CPU minutes.

| Figure | tt | ss_hot | ff_cold |
| --- | --- | --- | --- |
| count error over the ten cycles | 0 | 0 | 0 |
| phase error of the first and the last judged cycle (ps) | 42.4, 25.8 | 39.3, 13.0 | 44.6, 28.4 |
| first integrator at the release (mV) | -6.5 | -13.8 | -1.9 |
| bit mean and taps mean from the third cycle | 0.25, 4.50 | 0.25, 4.38 | 0.5, 4.75 |
| accumulator's change over the ten cycles, less the chirp's first step (codes) | 0.031 | 0.063 | 0.077 |
| oscillator's change against the open run over the same windows (kHz) | +59 | +142 | +83 |
| open run's own change over those windows (kHz) | +844 | +1078 | +1148 |
| checks that fail | none | none | none |
| CPU time of the bench and of the whole loop's run (minutes) | 73.6, 34.4 | 59.5, 31.2 | 75.5, 37.8 |

| Cycle | tt phase (ps), bit, taps, code | ss_hot phase (ps), bit, taps, code | ff_cold phase (ps), bit, taps, code |
| --- | --- | --- | --- |
| 0 | 42.4, 1, 4, 524 | 39.3, 1, 4, 632 | 44.6, 1, 4, 518 |
| 1 | 55.7, 0, 4, 524 | 54.9, 0, 4, 632 | 57.9, 0, 4, 517 |
| 2 | 46.3, 1, 4, 524 | 43.3, 1, 4, 633 | 49.9, 1, 4, 518 |
| 3 | 56.4, 0, 4, 524 | 54.3, 0, 4, 632 | 58.3, 1, 5, 517 |
| 4 | 45.2, 1, 4, 524 | 40.0, 1, 4, 633 | 48.5, 0, 4, 517 |
| 5 | 38.9, 1, 5, 524 | 31.4, 1, 5, 632 | 42.2, 1, 5, 518 |
| 6 | 49.1, 0, 4, 525 | 42.4, 0, 4, 633 | 51.2, 0, 4, 517 |
| 7 | 37.6, 1, 5, 524 | 28.0, 1, 5, 632 | 40.2, 1, 5, 517 |
| 8 | 46.2, 1, 5, 524 | 37.4, 0, 4, 632 | 47.1, 1, 5, 518 |
| 9 | 33.5, 0, 5, 524 | 22.1, 1, 5, 633 | 35.4, 1, 6, 517 |

The supply power over the chirp's cycles at tt, the logic's from `benches/logic_power.py` (Yosys on the kit's typical Liberty, the synthesised netlist at gate level through the logic bench's triangular chirp, OpenSTA's `report_power` over 5,000 cycles in lock), is given below from the same clean run. The divider's tails, now set from the supply, draw 0.98 mW more than the bias cell's mirrored current did. The routed netlist's figure waits for the flow.

| Block | Power at tt (mW) |
| --- | --- |
| oscillator core and coil | 9.10 |
| output and divider buffers | 10.75 |
| divider | 5.42 |
| reference buffers, detector, pump and cancellation DAC | 1.58 |
| TDC | 1.54 |
| tune DAC and bias cell | 1.01 |
| the logic's output drivers in the bench | 0.02 |
| logic, synthesised netlist, triangular chirp | 10.32 |
| total | 39.7 |

The preset's code from the 50 Ohm fit lay 1.8, 25 and 19 MHz from N times the reference at tt, ss_hot and ff_cold, and the alignment runs moved it to within a code or two of the placement run's.

### Loop model

The loop model (`model/loop.py`) is a sampled z-domain model of the loop at the reference rate: the oscillator from its tuning curves and proportional step, the divider with the MASH error that the logic itself produces, the detector and pump with the cancellation's residual, the third-order modulator of the TDC with its dither, and the tune DAC with its two filter poles. Bench model (`benches/model.py`) fits it at the corner to runs of the block circuits through the corner's header and netlist: the band ends of all 16 bands, the chosen band's curve from 0 V to the supply, the proportional step at every size code, the tune DAC, the pump, the cancellation DAC and the first feedback DAC, whose charge over the pump gain gives the TDC's full scale. It then runs the logic in Icarus through cocotb (`model/cosim.py`), closed around the model sample by sample, for a cold start in CW, a triangular chirp and a sawtooth chirp. Bandwidth and peaking come from the linear closed loop at the codes that the logic's trim chose, at the chirp's start, middle and end. The jitter and phase noise are estimates (`model/noise.py`): the oscillator's impulse sensitivity from 20 kicks of 20 fC in one transient and its device noise from .noise at 16 points of its cycle, the pump, first integrator and feedback DAC from .noise, the tune DAC from .noise, and the TDC side from the model's own time error in lock, each taken through the closed loop. They are never taken from a noiseless run.

The figures below come from the same run of `.ci/run` as the closed-loop figures, whose `signoff run signoff/madrona.toml` ran bench model at each corner. Bench model now prints every figure at ss_hot too: the fits there follow the pump after the detector's reset gate was buffered.

| Figure | tt | ss_hot | ff_cold |
| --- | --- | --- | --- |
| cold start to lock, search and trim included (us) | 37.57 | 49.73 | 43.33 |
| relock after a sawtooth flyback (us) | 1.4 | 1.4 | 1.2 |
| triangular chirp, rms from a linear fit (kHz) | 12.3 | 22.0 | 14.7 |
| bandwidth before trim, least and greatest (MHz) | 2.33, 2.53 | 0.82, 0.91 | 2.71, 2.85 |
| peaking before trim (dB) | 1.12 | 1.57 | 2.66 |
| bandwidth after trim, least and greatest (MHz) | 0.83, 0.95 | 1.85, 2.09 | 1.13, 1.31 |
| peaking after trim (dB) | 1.89 | 1.00 | 1.30 |
| band, size code, integral gain and cancellation gain after trim | 2, 2, 632, 161 | 0, 7, 710, 127 | 5, 2, 640, 197 |
| TDC full scale (ps) | 83.9 | 79.7 | 92.6 |
| integrated jitter, 10 kHz to 50 MHz, estimate (ps) | 1.01 | 2.50 | 0.86 |
| of which oscillator, detector, tune DAC and TDC side (ps) | 0.54, 0.22, 0.61, 0.53 | 2.13, 0.22, 0.96, 0.85 | 0.16, 0.22, 0.34, 0.74 |
| phase noise at 100 kHz, estimate (dBc/Hz) | -99.1 | -88.2 | -104.6 |
| CPU time of the fits and of the model runs (minutes) | 11.3, 8.1 | 11.0, 8.1 | 11.8, 8.8 |

Cold start misses its 40 us at ss_hot and ff_cold, the greatest bandwidth misses its 1.5 MHz at ss_hot, where the trim chose the largest size code, and the jitter misses its 2 ps at ss_hot. The in-band phase noise meets its stretch goal of -100 dBc/Hz at ff_cold alone. Each row that is not met at every corner stands in `signoff/pending`. The phase noise by source at tt (`doc/phase_noise.png`, drawn by `doc/plot_phase_noise.py`) comes from an earlier run of the estimate with a stand-in loop of the plan's loop parameters, not from the model's closed loop.

The trim aims lower than the plan's loop parameters. In the model the FIR's 4.5 cycles and the modulator's signal transfer, about 4.6 cycles more, delay the bit, and the plan's 2.3 MHz peak to peak and 10 kHz a cycle gave 1.8 to 2.7 MHz of bandwidth. The trim therefore aims at 1.4 MHz peak to peak and 5 kHz a cycle. The settling run of bench loop still starts from the plan's codes.

### Logic

The logic (`rtl/`, top `madrona_ctrl`) holds the loop's own filter and modulators, the start-up sequencer, the band search, the loop-gain trim, the cancellation's LMS, lock and loss-of-lock detection, the chirp generator with its replica of the DAC path, and the register map. `doc/registers.rst` gives its ports, registers and sequence. Each module has its Icarus unit bench in `tests/rtl/`. Bench logic (`benches/logic.py`, `make logic`) runs seven cocotb cases against the loop model at tt's fits (`tests/cases/fits_tt.json`, written by `MODEL_ARGS='--write-fits tests/cases/fits_tt.json' signoff sim signoff/madrona.toml model --corner tt`), and a reset test in Icarus that fails on any unknown output.

| Case | Result in the same run of `.ci/run` |
| --- | --- |
| cold start, CW at 2.7813 GHz | passed |
| CW at 2.8137 GHz | passed |
| triangular chirp from 2.75 GHz | passed |
| sawtooth chirp from 2.75 GHz, three flybacks | passed |
| target at 2.3 GHz, outside every band | passed, cal_fail raised |
| loss of lock after a 60 MHz shift of the tuning curve | passed, band search rerun |
| register writes during a chirp | passed |
| failures, cases, unknown outputs after reset | 0, 7, 0 |

The bench took 162 CPU seconds in that run. Yosys maps the logic to 13,588 cells of sky130_fd_sc_hd, against about 3,000 in the plan, and the sign-sign LMS does not train the cancellation gain in the model, so `CANCEL_START` is written with the corner's matched gain. Both stand in `signoff/pending`.

### Blocks

Each block figure comes from its own bench on the schematic, run as `signoff sim signoff/madrona.toml BENCH --corner CORNER` once the divider, the detector hold and the buffered reset gate were in. The window's delay cells changed after those runs, so the two figures that depend on the window were not rerun.

| Figure | tt | ss_hot | ff_cold | Bench |
| --- | --- | --- | --- | --- |
| count errors over moduli 16 to 31 and a changing sequence, through cml_buf at 2.73, 2.80 and 2.87 GHz | 0 | 0 | 0 | divider |
| least setup of the swallow at the decision edge over the three frequencies (ps) | 396.7 | 345.2 | 451.1 | divider |
| divider delay, clock to output (ps) | 885 | 1118 | 701 | divider |
| divider supply current at 2.80 GHz (mA) | 3.09 | 2.54 | 3.80 | divider |
| pump gain (fC/ps) | 0.2394 | 0.2503 | 0.2201 | pfd_cp |
| detector reset pulse (ps) | 460 | 640 | 335 | pfd_cp |
| step between the lead and lag lines of the charge (ps) | -0.15 | 0.55 | -1.71 | pfd_cp |
| cancellation window (ns), with the earlier delay cells | 1.95 | 1.575 | 1.41 | pfd_cp |
| cancellation LSB (fC), with the earlier delay cells | 2.2617 | 2.6867 | 1.5943 | cancel_dac |
| TDC gain with the real detector and pump (1/ps) | 0.01098 | 0.01043 | 0.01110 | tdc |
| TDC bit mean at -60, -30, 0, 30, 60 ps | -0.656, -0.310, 0.018, 0.351, 0.661 | -0.612, -0.293, 0.007, 0.322, 0.644 | -0.687, -0.309, 0.003, 0.330, 0.658 | tdc |
| first integrator 4 ns after the TDC's release from a held detector (mV) | -2.3 | -12.7 | 7.9 | tdc |
| OTA gain (dB) and unity-gain frequency (MHz) | 38.1, 1683 | 36.9, 1326 | 37.9, 1937 | ota |
| tune DAC LSB (mV) and step at the major carries (LSB) | 1.758, 0.070 | 1.670, -0.054 | 1.846, 0.084 | tune_dac |
| tune DAC filter time constants (ns) | 20.0, 3.0 | 23.7, 4.5 | 16.6, 2.1 | tune_dac |
| bias output (uA) and supply sensitivity for 5% (%) | 19.97, 1.12 | 21.34, 1.15 | 19.53, 1.19 | bias |

The divider's first two 2/3 cells are CML, so the first cell's swallow loop stays in CML, and the level shift follows the second cell. Each CML cell sets its tails from a resistor of its loads' type fed from the supply, switched off with the bias cell, so the swing holds over the bias cell's spread. The divider rows above come from runs of bench divider at this state, in which the modulus reaches the chain through eight register delays from 1 ps to 3 ns in turn, and it counts every modulus and the sequence at the four crossings too, with at least 374.7 ps of setup (`doc/crossings.rst`, Divider).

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

the ten-cycle run with every block on transistors at typical with `make ten-cycle`, the logic bench with `make logic`, the block benches at the crossings of the specification's ranges with `make crossings` (`doc/crossings.rst`), and the layout plot is remade with `make plots`.

## Tools

The project needs ngspice 45 with its XSPICE code models and the Icarus shim for `d_cosim`, Icarus Verilog, xschem, Magic, the SKY130 kit under `$PDK_ROOT`, Python 3 with the packages in `requirements.txt` (cocotb runs the logic in Icarus for the logic and model benches, and the layout plot also needs KLayout's Python module), and `signoff`, the sign-off command of this machine, which runs Magic, netgen and KLayout for the drawn core. `signoff run signoff/madrona.toml` judges every row of the specification but the drawn core's, and `signoff run signoff/vco_core.toml` judges that one. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every row that failed stands in `signoff/pending` with its reason.

## Layout of the repository

| Folder | Holds |
| --- | --- |
| `cells/` | xschem leaf schematics, one block a file |
| `spice/` | hand-written SPICE above the leaves: the whole PLL as one subcircuit, TDC, divider chain, PFD of kit cells, coil |
| `benches/` | ngspice decks, the loop bench and its behavioural stand-ins |
| `layout/` | the Magic script of the oscillator core, and the merge of its extracted fingers |
| `rtl/` | SystemVerilog of the logic, top `madrona_ctrl` |
| `model/` | the loop model, its cosimulation harness, the jitter estimate, the register map in Python, and the fits and measurements of the loop bench |
| `tests/` | pytest, Icarus unit benches, the cocotb cases of the logic bench, test inputs in `tests/cases` and faults in `tests/faults` |
| `signoff/` | the configuration, the copied limits and the pending list |
| `doc/` | register map, design review, failure notes, crossings, plots |
