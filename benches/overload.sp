mirrortrim overload: lone zero and lone one after a run of ones, fixed code, carrier at {pin_dbm}
.include $ROOT/spice/mt_frontend.spice
.include $ROOT/spice/mt_core.spice
.include $ROOT/spice/mirrortrim.spice
.include $ROOT/benches/static_code.spice

* Code 26 is the held code that calibration finds at tt with the default
* threshold of 6 LSB (calibrate, code_final), so the no-carrier level sits
* where the link puts it.
.param trim_code = 26
.param t0 = 2n
.param tbit = {1u / 622}
.param tedge = 80p
.param pin = {pin_dbm}
.param carrier_amplitude = {35.6m * pow(10, (pin + 25) / 20)}

* supplies through 0.5 ohm, as in the link
vsupply supply 0 {vdd}
rsupply supply vdd 0.5
vsupply_logic supply_logic 0 {vdd}
rsupply_logic supply_logic vdd_logic 0.5

* bits 0 0 1 1 1 1 1 0 1 0 0 0 1 0 1 0 0
venvelope envelope 0 pwl(0 0
+ {t0+2*tbit-tedge/2} 0 {t0+2*tbit+tedge/2} 1
+ {t0+7*tbit-tedge/2} 1 {t0+7*tbit+tedge/2} 0
+ {t0+8*tbit-tedge/2} 0 {t0+8*tbit+tedge/2} 1
+ {t0+9*tbit-tedge/2} 1 {t0+9*tbit+tedge/2} 0
+ {t0+12*tbit-tedge/2} 0 {t0+12*tbit+tedge/2} 1
+ {t0+13*tbit-tedge/2} 1 {t0+13*tbit+tedge/2} 0
+ {t0+14*tbit-tedge/2} 0 {t0+14*tbit+tedge/2} 1
+ {t0+15*tbit-tedge/2} 1 {t0+15*tbit+tedge/2} 0)
bemf emf 0 v = {carrier_amplitude} * v(envelope) * sin(2 * pi * 60g * time)
rsource emf rf_in 50

xdut rf_in data bias_ok code5 code4 code3 code2 code1 code0 round
+ tie ratio5 ratio4 ratio3 ratio2 ratio1 ratio0 ratio_round vdd 0 mirrortrim
xcode code5 code4 code3 code2 code1 code0 round
+ tie ratio5 ratio4 ratio3 ratio2 ratio1 ratio0 ratio_round vdd_logic 0 mt_static_code code={trim_code} round_on=0
xload data vdd_logic 0 mt_data_load

.csparam start = {t0}
.csparam bit = {tbit}
.csparam half_supply = {vdd / 2}

.option method=trap reltol=1e-4
.tran 1p {t0 + 17 * tbit} 0 1p
.control
save v(xdut.out_p) v(xdut.out_n) v(data)
run
let differential = v(xdut.out_p) - v(xdut.out_n)

* slicer-input crossings after the first rising and the first falling edge
meas tran input_rise when differential=0 rise=1
meas tran input_fall when differential=0 fall=1
let input_rise_ui = (input_rise - start) / bit - 2
let input_fall_ui = (input_fall - start) / bit - 7

* data after the slicer, and the width of the lone zero in 1 0 1
meas tran data_rise when v(data)=$&half_supply rise=1
meas tran data_fall when v(data)=$&half_supply fall=1
meas tran data_back when v(data)=$&half_supply rise=2
let data_rise_ui = (data_rise - start) / bit - 2
let data_fall_ui = (data_fall - start) / bit - 7
let zero_width_ui = (data_back - data_fall) / bit
print input_rise_ui input_fall_ui data_rise_ui data_fall_ui zero_width_ui
.endc
.end
