mt_bias outputs over the supply range, loaded by the whole chain

.include $ROOT/spice/mt_frontend.spice
.include $ROOT/spice/mt_core.spice
.include $ROOT/benches/static_code.spice

* whole chain at mid code as the load, a 0 V source in each bias line
vap ibias_p fp 0
van ibias_n fn 0
va1 ibias_1 d1 0
va2 ibias_2 d2 0
vas ibias_s ds 0
vad dd ibias_dac 0
rsource rf_in 0 50
xfrontend rf_in rf_p rf_n bb_p bb_n 0 mt_frontend
xcore rf_p rf_n bb_p bb_n 0 tie code5 code4 code3 code2 code1 code0 round out_p out_n
+ fp fn d1 d2 dd vdd 0 mt_core
xslicer out_p out_n data ds vdd 0 mt_slicer
xcode code5 code4 code3 code2 code1 code0 round
+ tie ratio5 ratio4 ratio3 ratio2 ratio1 ratio0 ratio_round vdd 0 mt_static_code code=32 round_on=0
xload data vdd 0 mt_data_load

vsupply vdd 0 {vdd}
xbias ibias_p ibias_n ibias_1 ibias_2 ibias_dac ibias_s bias_ok
+ ratio5 ratio4 ratio3 ratio2 ratio1 ratio0 ratio_round vdd 0 mt_bias

.option method=gear reltol=1e-4
.control
save i(vap) i(van) i(va1) i(va2) i(vas) i(vad)
dc vsupply 1.08 1.32 0.01

* Each change is the output's span over the sweep in percent of its value at
* 1.2 V, the 13th point.
let mid = 12
let change_p_pct = (vecmax(i(vap)) - vecmin(i(vap))) / i(vap)[mid] * 100
let change_n_pct = (vecmax(i(van)) - vecmin(i(van))) / i(van)[mid] * 100
let change_1_pct = (vecmax(i(va1)) - vecmin(i(va1))) / i(va1)[mid] * 100
let change_2_pct = (vecmax(i(va2)) - vecmin(i(va2))) / i(va2)[mid] * 100
let change_s_pct = (vecmax(i(vas)) - vecmin(i(vas))) / i(vas)[mid] * 100
let change_dac_pct = (vecmax(i(vad)) - vecmin(i(vad))) / i(vad)[mid] * 100
let worst_change_pct = change_p_pct
foreach o change_n_pct change_1_pct change_2_pct change_s_pct change_dac_pct
  let worst_change_pct = (($o) gt worst_change_pct) * ($o) + (($o) le worst_change_pct) * worst_change_pct
end
let ip_ua = i(vap)[mid] * 1e6
let in_ua = i(van)[mid] * 1e6
print ip_ua in_ua
print change_p_pct change_n_pct change_1_pct change_2_pct change_s_pct change_dac_pct
print worst_change_pct
* CPU time of the whole run, for the run-time table
shell sh $ROOT/tools/cpu_seconds.sh
.endc
.end
