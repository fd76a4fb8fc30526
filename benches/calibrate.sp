mirrortrim calibrate: power-up and trim with the carrier off
.include $ROOT/spice/mt_frontend.spice
.include $ROOT/spice/mt_core.spice
.include $ROOT/spice/mirrortrim.spice
.include $ROOT/benches/logic_harness.spice

.param ramp = 10n
.param tstop = 1.3u
.param level_strap = 3

.include $ROOT/benches/power_up.spice
vsample sample_source 0 0

* carrier off: the input sees its 50 ohm source alone
rsource rf_in 0 50

xdut rf_in data bias_ok code5 code4 code3 code2 code1 code0 round vdd 0 mirrortrim
xlogic rstn_source level1_source level0_source sample_source
+ bias_ok data code5 code4 code3 code2 code1 code0 round mute done vdd_logic 0 mt_logic_harness

bpower power 0 v = -i(vsupply) * {vdd} * 1000

* .meas lines would make batch mode run the transient a second time
.csparam half_supply = {vdd / 2}
.csparam supply = {vdd}
.csparam idle_start = {tstop - 100n}
.csparam idle_stop = {tstop}

* The search decides six bits on clock edges, and at reltol 1e-3 it takes a third
* fewer iterations for the same done and bias_ok times within 0.05 ns. The clock
* edges are event times that the transient lands on at any step, so the step may
* grow to 1 ns between them: against 200 ps, done moved by under 0.01 ns and
* bias_ok by under 0.5 ns at tt and slow_cold.
.option method=gear reltol=1e-3
.tran 50p {tstop} 0 1n uic
.control
save v(data) v(done) v(mute) v(bias_ok) v(rstn_source) v(power) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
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
.endc
.end
