mirrortrim swing: slicer-input differential with the carrier off, on and off, mid code
.include $ROOT/spice/mt_frontend.spice
.include $ROOT/spice/mt_core.spice
.include $ROOT/spice/mirrortrim.spice
.include $ROOT/benches/static_code.spice

.param pin = {pin_dbm}
.param carrier_amplitude = {35.6m * pow(10, (pin + 25) / 20)}
.param t_on = 1n
.param t_off = 4.5n
.param tstop = 7n
.param max_step = 1p

* supplies through 0.5 ohm, as in the link
vsupply supply 0 {vdd}
rsupply supply vdd 0.5
vsupply_logic supply_logic 0 {vdd}
rsupply_logic supply_logic vdd_logic 0.5

venvelope envelope 0 pwl(0 0 {t_on - 40p} 0 {t_on + 40p} 1 {t_off - 40p} 1 {t_off + 40p} 0)
bemf emf 0 v = {carrier_amplitude} * v(envelope) * sin(2 * pi * 60g * time)
rsource emf rf_in 50

xdut rf_in data bias_ok code5 code4 code3 code2 code1 code0 round
+ tie ratio5 ratio4 ratio3 ratio2 ratio1 ratio0 ratio_round vdd 0 mirrortrim
xcode code5 code4 code3 code2 code1 code0 round
+ tie ratio5 ratio4 ratio3 ratio2 ratio1 ratio0 ratio_round vdd_logic 0 mt_static_code code=32 round_on=0
xload data vdd_logic 0 mt_data_load

.option method=trap reltol=1e-4
.tran 1p {tstop} 0 {max_step}
.control
save v(xdut.out_p) v(xdut.out_n) v(envelope)
run
let differential = v(xdut.out_p) - v(xdut.out_n)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata swing_data.txt differential v(envelope)
* CPU time of the whole run, for the run-time table
shell sh $ROOT/tools/cpu_seconds.sh
.endc
.end
