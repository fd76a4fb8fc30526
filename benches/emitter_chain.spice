* The whole chain at mid code, built from its parts so that the pumped junction's
* emitter is reachable. The test source vtest sits in series with that emitter, so
* it moves Vbe as the rectified envelope would and sees the junction's own 1/gm.

* supplies through 0.5 ohm, as in the link
vsupply supply 0 {vdd}
rsupply supply vdd 0.5
vsupply_logic supply_logic 0 {vdd}
rsupply_logic supply_logic vdd_logic 0.5
vtest em_p 0 dc 0 ac 1
rsource rf_in 0 50

xfrontend rf_in rf_p rf_n bb_p bb_n 0 mt_frontend
xcore rf_p rf_n bb_p bb_n em_p tie code5 code4 code3 code2 code1 code0 round out_p out_n
+ ibias_p ibias_n ibias_1 ibias_2 ibias_dac vdd 0 mt_core
xbias ibias_p ibias_n ibias_1 ibias_2 ibias_dac ibias_s bias_ok
+ ratio5 ratio4 ratio3 ratio2 ratio1 ratio0 ratio_round vdd 0 mt_bias
xslicer out_p out_n data ibias_s vdd 0 mt_slicer
xcode code5 code4 code3 code2 code1 code0 round
+ tie ratio5 ratio4 ratio3 ratio2 ratio1 ratio0 ratio_round vdd_logic 0 mt_static_code code=32 round_on=0
xload data vdd_logic 0 mt_data_load
