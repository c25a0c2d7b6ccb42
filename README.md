# madrona-sweep

madrona-sweep is the chirp synthesizer of an FMCW radar chip on SKY130. It is a fractional-N digital PLL that runs from 2.75 to 2.85 GHz on a 100 MHz reference, from 1.8 V over -40 to 125 °C, in CW and in triangular and sawtooth chirps. Its phase detector is a noise-shaping TDC: a phase-frequency detector and a differential charge pump drive a third-order continuous-time delta-sigma modulator with distributed feedback and a one-bit quantizer, clocked at the reference. The bit drives a proportional path of eight switched varactors through an eight-tap FIR, and an accumulator that reaches the tuning varactor through a second-order delta-sigma DAC. A MASH 1-1 modulator steers the divider, and a current DAC cancels its known phase error at the modulator input. The logic calibrates the loop itself at every start: a band search, an acquire, a trim of the loop's gains and an LMS that trains the cancellation, behind a register map (`doc/registers.rst`). A sampled loop model, fitted to the blocks at each corner and run through the logic, predicts the loop for the chip team.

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

Each row of the specification is below with its worst figure over the corners tt, ss_hot and ff_cold and the corner that gives it. Every figure comes from the clean run of `.ci/run` at commit "Offer five to eight live taps at every size code and set the size step's limit at 27.625 tuning readings, so that every path the trim may take holds 0.8 to 1.5 MHz" on a clean clone with an empty HOME (64 minutes of wall time, SIGNOFF OPEN on both configurations). The source is the extracted oscillator core, the schematic, or the loop model fitted at each corner to the block benches on the schematic and the extracted core and run through the logic in Icarus. Jitter and phase noise are estimates from simulated sensitivities and device noise through the model's closed loop. The relock and the chirp linearity are taken from the oscillator's frequency averaged over blocks of 20 reference cycles (200 ns). The settling run's lock-window figures and the model's chirp and noise figures come from a one-bit loop that amplifies the host's floating-point differences, so they move between hosts. The last three rows are the project's own, in `signoff/madrona.toml`, and judge each case's size choice and its neighbours at the edges of the readings that take them. `doc/results.rst` holds each bench's figures by corner and case, and `signoff/pending` every row that is not met with its reason.

| Row | Limit | Worst figure (corner) | Status | Source | Bench |
| --- | --- | --- | --- | --- | --- |
| range_low | at most 2.73 GHz | 2.532 GHz (ff_cold) | met | extracted core | vco |
| range_high | at least 2.87 GHz | 2.942 GHz (ss_hot) | met | extracted core | vco |
| band_overlap | at least 25 % | 87.12 % (ss_hot) | met | extracted core | vco |
| chirp_band_low | at most 2.74 GHz | 2.683 GHz (ss_hot) | met | extracted core | vco |
| chirp_band_high | at least 2.86 GHz | 2.912 GHz (ss_hot) | met | extracted core | vco |
| cold_start | at most 40 us | 36.38 us (ss_hot) | met | model | model |
| relock | at most 4 us | 1.4 us (ss_hot) | met | model | model |
| chirp_linearity | at most 100 kHz | 18.36 kHz (ff_cold) | met | model | model |
| bandwidth_low | at least 0.8 MHz | 0.995 MHz (tt) | met | model | model |
| bandwidth_high | at most 1.5 MHz | 1.296 MHz (ff_cold) | met | model | model |
| peaking | at most 2 dB | 1.109 dB (ss_hot) | met | model | model |
| jitter | at most 2 ps | 2.290 ps (ss_hot) | missed | model | model |
| inband_phase_noise (stretch) | at most -100 dBc/Hz | -86.33 dBc/Hz (ss_hot) | missed | model | model |
| reference_spur | at most -40 dBc | not built | open | schematic | spur, not built |
| lock_typical | at least 1 | 1 (tt) | met | schematic, oscillator and divider behavioural | loop |
| lock_corners | at least 1 | 1 (every corner) | met | schematic, oscillator and divider behavioural | loop |
| cycle_count | at most 0 | 0 (every corner) | met | schematic, extracted core | ten_cycle |
| correction_sign | at least 1 | 1 (every corner) | met | schematic, extracted core | ten_cycle |
| model_agreement | at most 20 % | 642 % (ff_cold) | missed | model against the settling run | loop |
| power | at most 50 mW | 41.16 mW (tt) | met | schematic, extracted core | ten_cycle |
| logic_bench | at most 0 | 0 (tt) | met | logic in Icarus around the model | logic |
| logic_cases | at least 6 | 8 (tt) | met | logic in Icarus around the model | logic |
| reset_unknowns | at most 0 | 0 (tt) | met | logic in Icarus around the model | logic |
| route_violations | at most 0 | not built | open | routed logic | flow, not built |
| setup_slack_slow | at least 0 | not built | open | routed logic | flow, not built |
| hold_slack_slow | at least 0 | not built | open | routed logic | flow, not built |
| setup_slack_fast | at least 0 | not built | open | routed logic | flow, not built |
| hold_slack_fast | at least 0 | not built | open | routed logic | flow, not built |
| chirp_band_margin | at least 0 MHz | 52.15 MHz (ss_hot) | met | extracted core | core (vco_core configuration) |
| bandwidth_at_size_limit | at most 1.5 MHz | 1.465 MHz (ff_cold) | met | model | model |
| bandwidth_below_size_step | at least 0.8 MHz | 0.854 MHz (ss_hot) | met | model | model |
| peaking_at_size_steps | at most 2 dB | 1.150 dB (ss_hot) | met | model | model |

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
| `doc/` | results by bench and corner, register map, design review, failure notes, crossings, plots |
