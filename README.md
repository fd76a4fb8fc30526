# mirrortrim

mirrortrim is the receive back end of a short-range 60 GHz on-off-keying link on IHP SG13G2, at transistor level. It takes a matched 60 GHz carrier of -25 dBm behind the LNA and gives error-free 622 Mb/s CMOS data at 1.08 to 1.32 V and 0 to 85 C. The carrier is rectified in a biased npn13G2 base-emitter junction and compared with an identical unpumped replica, so the envelope leaves as a differential signal. Two resistively loaded NMOS pairs amplify it and a continuous-time limiting slicer turns it into CMOS levels. At power-up the calibration logic mutes the LNA, waits for the bias and runs two searches. The first trims the amplifier's offset with a 6-bit PMOS current-steering DAC in stage 1's loads while stage 1's inputs are tied to the replica. The second trims the junction pair's offset with a 6-bit code on the ratio of the replica's bias current to the pumped junction's, which follows the pair's mismatch over temperature. It then adds a threshold step and releases mute.

```
             mt_frontend (lumped, Q = 15)                 mt_core
 rf_in --> match -> Cc -> rf_p --+-- pi -> LPF -> bb_p --> stage 1 --> stage 2 --> mt_slicer --> data
 (50 ohm)                        |                         ^ trim_p/n                  |
          replica, terminated -> rf_n -- pi -> LPF -> bb_n |                           |
                                                        mt_dac <-- code[5:0], round    |
 mt_bias: cascoded beta multiplier, Vbe/R share,      (mt_cal, 50 MHz) <-- slicer ----+
          replica feed ratio <-- ratio[5:0], ratio_round; stage 1 input tie <-- tie
```

## Pins

| Pin of mirrortrim | Direction | Function |
| --- | --- | --- |
| rf_in | input | 60 GHz OOK carrier from the LNA, 50 ohm |
| data | output | CMOS data, 1 for carrier; also the slicer input of mt_cal |
| bias_ok | output | High once the reference and every output have settled |
| code5 to code0, round | input | Trim DAC code and its rounding unit, from mt_cal |
| tie | input | High ties stage 1's inputs to the replica's bb_n for the amplifier search |
| ratio5 to ratio0, ratio_round | input | Replica feed ratio, (48 + code) / 73 of the pumped feed's current, and its half step, from mt_cal |
| vdd, vss | supply | 1.08 to 1.32 V and ground |

mt_cal holds mute and tie high from reset. After bias_ok it settles the chain for 2 cycles of its 50 MHz clock, searches the DAC code with the inputs tied (6 bits, 2 cycles a bit, rounding unit on), drops the rounding unit and tie, settles for 4 cycles, searches the ratio code (6 bits, 2 cycles a bit, ratio_round on), then drops ratio_round, applies the threshold step, raises done and lowers mute. From bias_ok to done takes 34 cycles; with bias_ok at its 200 ns limit the RTL test gives done 885 ns after reset release. The datasheet (doc/datasheet.rst) has every pin of both blocks and the timing table.

## Results

Every figure below comes from one CI run (`.ci/run` on a clean clone of commit c2782ac with an empty HOME, eight cores), which runs `signoff run` on each configuration, except the rows marked with an asterisk. The whole-chain rows simulate the drawn core from its capacitance extraction, with mt_bias, mt_slicer and the input network as schematics (signoff's table calls these runs "on the schematic" because those blocks are not drawn). The model rows come from the real-number model, whose parameters the model bench fits from runs of the whole chain at the same corner. `signoff sim signoff/mirrortrim.toml BENCH --corner CORNER` reruns one figure. The datasheet (doc/datasheet.rst) lists every figure with its source and run.

In that run each feed array of mt_bias was one device of as many fingers, and since the kit draws a device's channel length once whatever its fingers, the arrays' current spread came out wider than the unit devices give. trim_other_end then missed at slow_cold (38 of 40) and the run ended SIGNOFF FAIL for the receive chain. The pumped and replica feeds and the ratio groups are now devices of 8 unit fingers (design notes, Feed units as fingered devices). The circuit is the same at nominal, and the rows that mismatch or the start-up's convergence can move (asterisk) were run again on the split arrays: `signoff sim signoff/mirrortrim.toml trim --corner slow_cold --samples 40` and the same at slow_hot, `dac --corner slow_cold --samples 40` and slow_hot, `bias_ok --corner fast_cold --samples 20`, and `startup` at the four corners, with the same on signoff/crossings.toml at its five.

| Row (limit) | tt | slow_cold | slow_hot | fast_cold | Bench |
| --- | --- | --- | --- | --- | --- |
| Bit errors, 32 PRBS7 bits, 622 Mb/s, -25 dBm (0) | 0 | 0 | 0 | 0 | link |
| Power while receiving (3 mW at tt) | 2.39 mW | | | | link |
| Slicer-input swing at -25 dBm (at least 100 mV) | 433.0 mV | 372.7 mV | 336.5 mV | 387.6 mV | swing |
| Envelope-to-slicer bandwidth (at least 600 MHz) | 884.8 MHz | 732.9 MHz | 847.1 MHz | 955.1 MHz | bandwidth |
| Slicer-input noise, 1 to 622 MHz, from .noise (at most 6 mV) | 2.58 mV | 2.32 mV | 3.14 mV | 2.26 mV | noise |
| Trim DAC span, smaller side (at least 300 mV) | 411.9 mV | 364.4 mV | 388.2 mV | 426.7 mV | dac |
| done after reset release (at most 1000 ns) | 796.1 ns | 836.1 ns | 816.1 ns | 776.0 ns | calibrate |
| Reference settled after the ramp, 10 ns and 10 us (at most 500 ns)* | 77.6 ns | 120.2 ns | 121.4 ns | 82.4 ns | startup |
| Residual after trim within 12 mV (39 of 40)* | | 40 of 40, worst 2.63 mV | 40 of 40, worst 2.43 mV | | trim |
| Offset before trim, 40 samples (reported)* | | -141.8 to 94.9 mV | -159.1 to 115.5 mV | | trim |
| Model swing against the transistors' at -25 dBm (within 10%) | 3.49% | 2.06% | 1.49% | 4.23% | model |
| Logic testbench failures around the model (0) | 0 | | | | logic |
| Unknown outputs after reset, RTL and gates (0) | 0 | | | | reset |
| Routing violations, worst setup and hold slack at slow and fast, 5% derate | 0, 14.38 ns, 0.096 ns | | | | flow |
| Stretch: bit errors at -30 dBm | 0 | 0 | 0 | 0 | link |
| Stretch: bit errors at 1.244 Gb/s, -25 dBm | 0 | | | | link |

The project adds rows of its own:

| Project row (limit) | tt | slow_cold | slow_hot | fast_cold | Bench |
| --- | --- | --- | --- | --- | --- |
| Bit errors at -15 dBm (0), strong_signal | 0 | 2, not met | 0 | 0 | link |
| Model's error-free sensitivity (-25 dBm or lower), model_sensitivity | -33 dBm | -32 dBm | -31 dBm | -32 dBm | model |
| DAC span over 40 mismatch samples (each at least 300 mV), dac_span_mismatch* | | smallest 322.4 mV | smallest 359.0 mV | | dac |
| Phase margin of the Vbe/R loop (at least 45 degrees), bias_loop_margin | 55.6 | 64.2 | 62.2 | 49.1 | bias_loop |
| Largest change of a bias output from 1.08 to 1.32 V (at most 3%), bias_supply_change | 1.26% | 1.51% | 1.86% | 1.21% | bias_supply |
| bias_ok high in every one of 20 mismatch samples, bias_ok_mismatch* | | | | 20 of 20 | bias_ok |
| bias_ok after reset release, 10 ns ramp (at most 200 ns), bias_ok_time | 121.2 ns | 162.5 ns | 153.8 ns | 102.4 ns | calibrate |
| Worst output when bias_ok rises, 10 ns / 10 us ramp (at most 5%), bias_ok_settled* | 0.90 / 3.25% | 1.09 / 3.70% | 1.50 / 4.07% | 0.67 / 3.26% | startup |
| Trim held at the other end of 0 to 85 C within 12 mV (39 of 40), trim_other_end* | | 40 of 40, worst 11.09 mV | 40 of 40, worst 9.06 mV | | trim |

The crossings configuration (signoff/crossings.toml) holds start-up and calibration at five corners that the locked ones cannot reach, and it ended SIGNOFF PASS in that run: done comes 776.1 to 836.0 ns after reset release and bias_ok 100.1 to 155.7 ns after it, every bias output stays within 1.12 to 2.69% over the supply range, and after the split the reference settles within 78.5 to 108.6 ns and bias_ok rises with every output within 0.43 to 3.50%, and in 20 of 20 mismatch samples at fast_wcs_high_cold.

The drawn core (signoff/mt_core.toml) ended SIGNOFF PASS in that run, with zero DRC errors, an LVS match and its planted layout fault caught. It is drawn by hand in layout/mt_core.tcl, its area is 6,975 um2 (75.1 by 92.9 um), and the bandwidth through its extraction is 884.8, 732.9, 847.1 and 955.1 MHz at tt, slow_cold, slow_hot and fast_cold, which meets both the specification's 600 MHz and the project's bandwidth_drawn row of 660 MHz. trim_p and trim_n carry 16.2 and 16.3 fF of wiring against the plan's 10 fF (trim_wiring in signoff/pending). Its picture is doc/mt_core.png, drawn by tools/layout_png.py (`make layout-png`).

The model's sensitivity sweep from -35 to -15 dBm and its calibration over swept offsets are in doc/model_results.rst, with the cases where the model and the transistors disagree. The four planted faults (stage 1's inputs swapped, a slipped capacitor in the input match that moves the model's sensitivity, a load bar on the wrong side of the layout, and a search that keeps a wrong bit) are each caught in that run.

The rows that are not met, the parts still to be built and the reasons are in `signoff/pending`, which CI prints. The design notes keep the attempts made on each.

## Tools

The project needs the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45 with its Verilator support (vlnggen and d_cosim), xschem, Magic, Netgen, KLayout with its Python module, Verilator, Icarus Verilog, Yosys, OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME`, Python 3 and `signoff`, the project's sign-off command. `make plots` also installs matplotlib from PyPI into build/venv. `signoff run` on each configuration in `signoff/` judges every row at every corner and ends with its verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the pending list, which is the state of this design today.

| Configuration | Kind | What it judges |
| --- | --- | --- |
| `signoff/mirrortrim.toml` | models | Every row of the specification and the project's own rows, on the whole chain with the extracted core |
| `signoff/mt_core.toml` | analog | The drawn core: DRC, LVS, capacitance extraction and the bandwidth through it, plus its planted layout fault |
| `signoff/crossings.toml` | models | Start-up and calibration at the crossings of process, supply, temperature and passives that the locked corners miss |

## Getting started

| Command | What it does |
| --- | --- |
| `make demo` | Netlists the schematics, draws the core, builds the calibration logic for d_cosim and runs the whole chain at typical: power-up, calibration and 32 bits of PRBS7 at -25 dBm and 622 Mb/s. It then prints that run's own figures (bit errors, power, latency and the largest carrier step, read from the run's logs by tools/demo_figures.py) and writes the eye at the slicer input to build/demo/eye_tt.png. signoff sim's own table goes to build/demo.log, because it would show the -30 and -15 dBm rows at -25 dBm. The run takes about 25 minutes on one core, since a link at 622 Mb/s at tt needs about 24 CPU minutes |
| `make test` | CI's command: the measurement tests, the RTL test of mt_cal and `signoff run` on every configuration, the crossings beside the receive chain |
| `make layout` | Runs layout/mt_core.tcl in Magic and writes build/mt_core.gds and the core's schematic netlist |
| `make layout-png` | Draws doc/mt_core.png from build/mt_core.gds with tools/layout_png.py |
| `make drift` | The offset drift from 0 to 85 C of each mismatch group at one kit sigma, at ss and 1.08 V (a few CPU minutes, outside CI) |
| `make model-params` | Runs the model bench's block runs and fits at the four corners and writes model/params/ |
| `make sensitivity` | Sweeps the model from -35 to -15 dBm at every corner and threshold setting into doc/sensitivity.csv |
| `make calibration` | Runs mt_cal around the model over offsets across the DAC's range at every corner into doc/calibration.csv |
| `make logic-reset`, `make logic-bench`, `make logic-flow` | The Icarus reset test, the Verilator testbench around the model, and the OpenROAD flow of mt_cal |
| `make logic-mutants` | Applies each deliberate bug in tests/logic/mutants to a copy of mt_cal and runs the testbench on it |
| `make plots` | Runs the benches behind the datasheet's plots and draws them into doc/ |
| `make datasheet-table SIGNOFF_RUN=DIR` | Writes doc/datasheet_figures.rst from the reports of a whole signoff run |
| `make run-times SIGNOFF_RUN=DIR` | Prints each bench's runs and CPU minutes in a whole signoff run, from the logs in its run folders |

Every run prints its own CPU time. Each deck ends with a shell line that runs tools/cpu_seconds.sh, which writes the ngspice process's CPU time (`Total CPU time (seconds) = ...`) into its run.log, because the ngspice built here reports only elapsed time through `rusage`. Each command bench ends its command.log with `# BENCH bench took W s, C CPU s`. `make run-times SIGNOFF_RUN=DIR` (tools/run_times.py) adds these up for each bench, and it fails on any run whose log gives no CPU time.

CI is over the 40 minutes that the project allows and under the 120 minutes that a CI run may take (ci_time in signoff/pending). The clean-clone CI run of commit c2782ac (`.ci/run`, empty HOME, eight cores) took 96.3 minutes, 612 CPU minutes in all: 85.6 minutes for the receive chain's spec check, with the crossings on two cores beside it, and 10.0 minutes for its planted faults after it. The table gives each bench's CPU time from its own run logs, with the sums that tools/run_times.py makes (`make run-times SIGNOFF_RUN=build/signoff`).

| Configuration | Bench | Runs | CPU minutes in all | Longest run (CPU minutes) |
| --- | --- | --- | --- | --- |
| mirrortrim | link | 13 | 293.0 | 28.6 |
| mirrortrim | trim | 80 | 150.6 | 2.7 |
| mirrortrim | dac | 84 | 42.1 | 0.9 |
| mirrortrim | model | 4 | 29.6 | 8.0 |
| crossings | startup | 5 | 27.3 | 5.7 |
| mirrortrim | startup | 4 | 22.2 | 5.9 |
| mirrortrim | swing | 4 | 19.0 | 5.2 |
| mirrortrim | flow | 1 | 8.1 | 8.1 |
| crossings | calibrate | 5 | 5.2 | 1.1 |
| mirrortrim | calibrate | 4 | 4.4 | 1.2 |
| mirrortrim | bias_loop | 4 | 2.8 | 0.9 |
| mirrortrim | logic | 1 | 2.0 | 2.0 |
| mirrortrim | bias_ok | 20 | 1.9 | 0.1 |
| crossings | bias_ok | 20 | 1.6 | 0.1 |
| crossings | bias_supply | 5 | 0.5 | 0.1 |
| mirrortrim | bandwidth | 4 | 0.5 | 0.1 |
| mirrortrim | bias_supply | 4 | 0.5 | 0.1 |
| mt_core | bandwidth | 4 | 0.4 | 0.1 |
| mirrortrim | noise | 4 | 0.3 | 0.1 |
| mirrortrim | reset | 1 | 0.0 | 0.0 |
| all | | 271 | 612.2 | |

The table leaves out the faults check's runs, whose logs signoff keeps in folders of their own. ngspice spends nearly all of a whole-chain time point evaluating devices, so the time follows the chain's device count. The feed arrays as fingered devices took mt_bias from 421 to 150 devices and a link at 622 Mb/s from about 39 to 18 to 29 CPU minutes. The commit that lands splits the pumped and replica feeds and the ratio groups into 8-finger devices, 167 devices in mt_bias, about 3% more devices in the chain. Its CI time is that of the stop's own clean-clone run, which is not in this file. signoff starts the locked rows first, so the links at -30 and -15 dBm start after the 80 trim samples, 43 to 61 minutes in, and the last of them ends the spec check.

## Layout of the tree

| Path | Contents |
| --- | --- |
| `xschem/` | Leaf cells: mt_detector, mt_amp, mt_dac, mt_bias, mt_slicer |
| `spice/` | Upper levels: mt_frontend, mt_core, mirrortrim |
| `layout/` | The core's Magic script, drawn by hand, and its drawing primitives |
| `rtl/` | mt_cal and its d_cosim wrapper |
| `model/` | The real-number model of the receive chain and its parameters at each corner, generated by `make model-params` |
| `flow/` | mt_cal through the kit's stock OpenROAD flow |
| `benches/` | ngspice decks, one a row of the specification, and block benches |
| `mtmeas/` | Measurement code: bit errors with latency alignment, offsets, swing, span, the trim search, the model's block runs and fits, the flow's reports, the drift table and the loop gain |
| `tools/` | The GDS step that adds the kit's EXTBlock layer to rppd, the layout picture, the datasheet's figure table, the run times of a signoff run and the plots |
| `tests/` | Unit tests of the measurement code, the RTL, reset and logic testbenches with their deliberate-bug patches, the planted faults, and their inputs in `tests/cases/` |
| `signoff/` | The sign-off configurations, the specification's locked rows and the pending list |
| `doc/` | Datasheet, model results, design notes, the design review and the plots |
