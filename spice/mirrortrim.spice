* mirrortrim: 60 GHz OOK detector with power-up offset trim

.subckt mirrortrim rf_in data bias_ok code5 code4 code3 code2 code1 code0 round
+ tie ratio5 ratio4 ratio3 ratio2 ratio1 ratio0 ratio_round vdd vss
xfrontend rf_in rf_p rf_n bb_p bb_n vss mt_frontend
xcore rf_p rf_n bb_p bb_n vss tie code5 code4 code3 code2 code1 code0 round out_p out_n
+ ibias_p ibias_n ibias_1 ibias_2 ibias_dac vdd vss mt_core
xbias ibias_p ibias_n ibias_1 ibias_2 ibias_dac ibias_s bias_ok
+ ratio5 ratio4 ratio3 ratio2 ratio1 ratio0 ratio_round vdd vss mt_bias
xslicer out_p out_n data ibias_s vdd vss mt_slicer
.ends mirrortrim
