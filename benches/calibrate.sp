mirrortrim calibrate: power-up and trim with the carrier off
.include $ROOT/spice/mt_frontend.spice
.include $ROOT/spice/mt_core.spice
.include $ROOT/spice/mirrortrim.spice
.include $ROOT/benches/logic_harness.spice

.param ramp = 10n
* done may come 1000 ns after reset release at the latest, and idle power is
* averaged over the 100 ns after that, so the run ends at 1.1 us.
.param tstop = 1.1u
.param level_strap = 3

.include $ROOT/benches/power_up.spice
vsample sample_source 0 0

* carrier off: the input sees its 50 ohm source alone
rsource rf_in 0 50

xdut rf_in data bias_ok code5 code4 code3 code2 code1 code0 round
+ tie ratio5 ratio4 ratio3 ratio2 ratio1 ratio0 ratio_round vdd 0 mirrortrim
xlogic rstn_source level1_source level0_source sample_source
+ bias_ok data code5 code4 code3 code2 code1 code0 round
+ tie ratio5 ratio4 ratio3 ratio2 ratio1 ratio0 ratio_round mute done vdd_logic 0 mt_logic_harness

bpower power 0 v = -i(vsupply) * {vdd} * 1000

* .meas lines would make batch mode run the transient a second time
.csparam half_supply = {vdd / 2}
.csparam supply = {vdd}
.csparam idle_start = {tstop - 100n}
.csparam idle_stop = {tstop}

* The searches decide on clock edges, and at reltol 1e-3 the run takes a third
* fewer iterations for the same done and bias_ok times within 0.05 ns. The step
* stays at 500 ps at most: with the cascoded reference, 1 ns stalled in its HBT
* with "timestep too small" at tt_wcs_low_cold.
.option method=gear reltol=1e-3
.tran 50p {tstop} 0 500p uic
.control
save v(done) v(bias_ok) v(rstn_source) v(power) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
run
meas tran reset_release when v(rstn_source)=$&half_supply rise=1
meas tran bias_ok_time when v(bias_ok)=$&half_supply rise=1
meas tran done_time when v(done)=$&half_supply rise=1
meas tran idle_power_mw avg v(power) from=$&idle_start to=$&idle_stop
let done_ns = (done_time - reset_release) * 1e9
let bias_ok_ns = (bias_ok_time - reset_release) * 1e9
let code_held = (32 * v(code5) + 16 * v(code4) + 8 * v(code3) + 4 * v(code2) + 2 * v(code1) + v(code0)) / supply
let code_final = code_held[length(code_held) - 1]
print done_ns bias_ok_ns code_final
* CPU time of the whole run, for the run-time table
shell sh $ROOT/tools/cpu_seconds.sh
.endc
.end
