# mirrortrim

mirrortrim is the receive back end of a short-range 60 GHz on-off-keying link on IHP SG13G2, at transistor level. It takes a matched 60 GHz carrier of -25 dBm behind the LNA and gives error-free 622 Mb/s CMOS data at 1.08 to 1.32 V and 0 to 85 C. The carrier is rectified in a biased npn13G2 base-emitter junction and compared with an identical unpumped replica, so the envelope leaves as a differential signal. Two resistively loaded NMOS pairs amplify it and a continuous-time limiting slicer turns it into CMOS levels. At power-up the calibration logic mutes the LNA, waits for the bias, trims the chain's offset with a 6-bit PMOS current-steering DAC in stage 1's loads, adds a threshold step and releases mute.

```
             mt_frontend (lumped, Q = 15)                 mt_core
 rf_in --> match -> Cc -> rf_p --+-- pi -> LPF -> bb_p --> stage 1 --> stage 2 --> mt_slicer --> data
 (50 ohm)                        |                         ^ trim_p/n                  |
          replica, terminated -> rf_n -- pi -> LPF -> bb_n |                           |
                                                        mt_dac <-- code[5:0], round    |
 mt_bias: beta multiplier, Vbe/R share, bias_ok        (mt_cal, 50 MHz) <-- slicer ----+
```

## Results

Every figure below is from the schematic with estimated wire loads and junction areas; the core is not drawn yet. Each names the run that made it: `signoff sim signoff/mirrortrim.toml BENCH --corner CORNER`, run from the project root.

RESULTS_TABLE

The rows that are not met yet, and every part still to be built, are in `signoff/pending`, which CI prints.

## Tools

The project needs the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45 with its Verilator support (vlnggen and d_cosim), xschem, Verilator, Icarus Verilog, Python 3 and `signoff`, the project's sign-off command. `signoff run signoff/mirrortrim.toml` judges every row of the specification at every corner and ends with its verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the pending list, which is the state of this design today.

## Getting started

Two commands do all the set-up on a fresh machine:

| Command | What it does |
| --- | --- |
| `make demo` | Netlists the schematics, builds the calibration logic for d_cosim and runs the whole chain at typical: power-up, calibration and 32 bits of PRBS7 at -25 dBm and 622 Mb/s, then prints the bit errors |
| `make test` | CI's command: the measurement tests, the RTL test of mt_cal and `signoff run` on signoff/mirrortrim.toml |

CI_TIME

## Layout of the tree

| Path | Contents |
| --- | --- |
| `xschem/` | Leaf cells: mt_detector, mt_amp, mt_dac, mt_bias, mt_slicer |
| `spice/` | Upper levels: mt_frontend, mt_core, mirrortrim |
| `rtl/` | mt_cal and its d_cosim wrapper |
| `benches/` | ngspice decks, one a row of the specification, and block benches |
| `mtmeas/` | Measurement code: bit errors with latency alignment, offsets, swing, span, and the trim search |
| `tools/` | Generators of the amplifier and DAC schematics |
| `tests/` | Unit tests of the measurement code, the RTL test, and their inputs in `tests/cases/` |
| `signoff/` | The sign-off configuration, the specification's locked rows and the pending list |
| `doc/` | Design notes and the design review |
