* mt_core: the drawn core, junction pair, input tie, amplifier and trim DAC

.subckt mt_core rf_p rf_n bb_p bb_n em_p tie code5 code4 code3 code2 code1 code0 round out_p out_n
+ ibias_p ibias_n ibias_1 ibias_2 ibias_dac vdd vss
xdetector rf_p rf_n bb_p bb_n ibias_p ibias_n em_p vss mt_detector
xamp bb_p bb_n tie trim_p trim_n out_p out_n ibias_1 ibias_2 vdd vss mt_amp
xdac code5 code4 code3 code2 code1 code0 round trim_p trim_n ibias_dac vdd vss mt_dac
.ends mt_core
