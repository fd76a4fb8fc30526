mirrortrim bandwidth: envelope at the pumped emitter to the slicer input, mid code
.include $ROOT/spice/mt_frontend.spice
.include $ROOT/spice/mt_core.spice
.include $ROOT/benches/static_code.spice

vsupply vdd 0 {vdd}
vlogic vdd_logic 0 {vdd}

* The test source sits in series with the pumped junction's emitter, so it moves
* Vbe as the rectified envelope would and sees the junction's own 1/gm.
vtest em_p 0 dc 0 ac 1
rsource rf_in 0 50

xfrontend rf_in rf_p rf_n bb_p bb_n 0 mt_frontend
xcore rf_p rf_n bb_p bb_n em_p code5 code4 code3 code2 code1 code0 round out_p out_n
+ ibias_p ibias_n ibias_1 ibias_2 ibias_dac vdd 0 mt_core
xbias ibias_p ibias_n ibias_1 ibias_2 ibias_dac ibias_s bias_ok vdd 0 mt_bias
xslicer out_p out_n data ibias_s vdd 0 mt_slicer
xcode code5 code4 code3 code2 code1 code0 round vdd_logic 0 mt_static_code code=32 round_on=0
xload data vdd_logic 0 mt_data_load

.option method=gear reltol=1e-4
.control
op
ac dec 40 1meg 20g
let gain = abs(v(out_p) - v(out_n))
let gain_low = gain[0]
meas ac bw_hz when gain={gain_low / sqrt(2)} fall=1
let bw_mhz = bw_hz / 1e6
let gain_db = 20 * log10(gain_low)
print bw_mhz gain_db
.endc
.end
