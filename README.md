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

Every figure names its run and its source. The schematic figures come from the benches in `benches/`, run by `signoff sim` or `signoff run`. Nothing is drawn yet, so no figure comes from an extracted layout, and the rows that the specification sets on an extracted layout stand open in `signoff/pending`.

RESULTS_TABLE

## Use

On a fresh machine with the tools below, the typical lock, which is the main job, runs with

    make loop-typical

and the tests that CI runs with

    make test

`.ci/run` installs the Python packages, builds everything, runs the tests, runs `signoff run` on every configuration in `signoff/`, and prints `signoff/pending`.

## Tools

The project needs ngspice 45 with its XSPICE code models and the Icarus shim for `d_cosim`, Icarus Verilog, xschem, the SKY130 kit under `$PDK_ROOT`, Python 3 with the packages in `requirements.txt`, and `signoff`, the sign-off command of this machine. `signoff run signoff/madrona.toml` judges every row of the specification. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every row that failed stands in `signoff/pending` with its reason.

## Layout of the repository

| Folder | Holds |
| --- | --- |
| `cells/` | xschem leaf schematics, one block a file |
| `spice/` | hand-written SPICE above the leaves: TDC, divider chain, PFD of kit cells, coil |
| `benches/` | ngspice decks, the loop bench and its behavioural stand-ins |
| `rtl/` | SystemVerilog of the loop logic |
| `model/` | fits and measurements of the loop bench |
| `tests/` | pytest and Icarus unit benches |
| `signoff/` | the configuration, the copied limits and the pending list |
| `doc/` | design review, failure notes |
