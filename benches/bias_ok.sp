mt_bias bias_ok level at the operating point, loaded by the whole chain

.include $ROOT/spice/mt_frontend.spice
.include $ROOT/spice/mt_core.spice
.include $ROOT/benches/static_code.spice

* 0 V source in the pumped feed to show that the reference left its zero state
vap ibias_p fp 0
rsource rf_in 0 50
xfrontend rf_in rf_p rf_n bb_p bb_n 0 mt_frontend
xcore rf_p rf_n bb_p bb_n 0 tie code5 code4 code3 code2 code1 code0 round out_p out_n
+ fp ibias_n ibias_1 ibias_2 ibias_dac vdd 0 mt_core
xslicer out_p out_n data ibias_s vdd 0 mt_slicer
xcode code5 code4 code3 code2 code1 code0 round
+ tie ratio5 ratio4 ratio3 ratio2 ratio1 ratio0 ratio_round vdd 0 mt_static_code code=32 round_on=0
xload data vdd 0 mt_data_load

vsupply vdd 0 {vdd}
xbias ibias_p ibias_n ibias_1 ibias_2 ibias_dac ibias_s bias_ok
+ ratio5 ratio4 ratio3 ratio2 ratio1 ratio0 ratio_round vdd 0 mt_bias
cok bias_ok 0 5f

.option method=gear reltol=1e-4
.control
op
let ip_ua = i(vap) * 1e6
let ok_share = v(bias_ok) / v(vdd)
let ok_x_v = v(xbias.ok_x)
let ok_x_share = v(xbias.ok_x) / v(vdd)
print ip_ua ok_share ok_x_v ok_x_share
* CPU time of the whole run, for the run-time table
shell sh $ROOT/tools/cpu_seconds.sh
.endc
.end
