mirrortrim dac: slicer-input differential at codes 0, 31, 32, 33 and 63, carrier off
.include $ROOT/spice/mt_frontend.spice
.include $ROOT/spice/mt_core.spice
.include $ROOT/spice/mirrortrim.spice
.include $ROOT/benches/static_code.spice

.param trim_code = 32

* supplies through 0.5 ohm, as in the link
vsupply supply 0 {vdd}
rsupply supply vdd 0.5
vsupply_logic supply_logic 0 {vdd}
rsupply_logic supply_logic vdd_logic 0.5
rsource rf_in 0 50

xdut rf_in data bias_ok code5 code4 code3 code2 code1 code0 round
+ tie ratio5 ratio4 ratio3 ratio2 ratio1 ratio0 ratio_round vdd 0 mirrortrim
xcode code5 code4 code3 code2 code1 code0 round
+ tie ratio5 ratio4 ratio3 ratio2 ratio1 ratio0 ratio_round vdd_logic 0 mt_static_code code={trim_code} round_on=0
xload data vdd_logic 0 mt_data_load

.option method=gear reltol=1e-4
.control
op
let level_code32 = (v(xdut.out_p) - v(xdut.out_n)) * 1e3
print level_code32
let unit_room_p_code32 = (v(vdd) - v(xdut.xcore.trim_p)) * 1e3
let unit_room_n_code32 = (v(vdd) - v(xdut.xcore.trim_n)) * 1e3
print unit_room_p_code32 unit_room_n_code32
alterparam trim_code = 0
reset
op
let level_code0 = (v(xdut.out_p) - v(xdut.out_n)) * 1e3
print level_code0
let unit_room_p_code0 = (v(vdd) - v(xdut.xcore.trim_p)) * 1e3
let unit_room_n_code0 = (v(vdd) - v(xdut.xcore.trim_n)) * 1e3
print unit_room_p_code0 unit_room_n_code0
alterparam trim_code = 63
reset
op
let level_code63 = (v(xdut.out_p) - v(xdut.out_n)) * 1e3
print level_code63
let unit_room_p_code63 = (v(vdd) - v(xdut.xcore.trim_p)) * 1e3
let unit_room_n_code63 = (v(vdd) - v(xdut.xcore.trim_n)) * 1e3
print unit_room_p_code63 unit_room_n_code63
* codes beside mid code, for the LSB there
alterparam trim_code = 31
reset
op
let level_code31 = (v(xdut.out_p) - v(xdut.out_n)) * 1e3
print level_code31
alterparam trim_code = 33
reset
op
let level_code33 = (v(xdut.out_p) - v(xdut.out_n)) * 1e3
print level_code33
* CPU time of the whole run, for the run-time table
shell sh $ROOT/tools/cpu_seconds.sh
.endc
.end
