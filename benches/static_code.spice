* mt_static_code: fixed trim codes, rounding units and input tie, driven through kit buffers

.subckt mt_static_code code5 code4 code3 code2 code1 code0 round tie ratio5 ratio4 ratio3 ratio2 ratio1 ratio0
+ ratio_round vdd vss code=32 round_on=0 tie_on=0 ratio=25 ratio_round_on=0
vcode5 code5_source vss {vdd * (floor(code / 32) - 2 * floor(code / 64))}
vcode4 code4_source vss {vdd * (floor(code / 16) - 2 * floor(code / 32))}
vcode3 code3_source vss {vdd * (floor(code / 8) - 2 * floor(code / 16))}
vcode2 code2_source vss {vdd * (floor(code / 4) - 2 * floor(code / 8))}
vcode1 code1_source vss {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vcode0 code0_source vss {vdd * (code - 2 * floor(code / 2))}
vround round_source vss {vdd * round_on}
vratio5 ratio5_source vss {vdd * (floor(ratio / 32) - 2 * floor(ratio / 64))}
vratio4 ratio4_source vss {vdd * (floor(ratio / 16) - 2 * floor(ratio / 32))}
vratio3 ratio3_source vss {vdd * (floor(ratio / 8) - 2 * floor(ratio / 16))}
vratio2 ratio2_source vss {vdd * (floor(ratio / 4) - 2 * floor(ratio / 8))}
vratio1 ratio1_source vss {vdd * (floor(ratio / 2) - 2 * floor(ratio / 4))}
vratio0 ratio0_source vss {vdd * (ratio - 2 * floor(ratio / 2))}
vratio_round ratio_round_source vss {vdd * ratio_round_on}
vtie tie_source vss {vdd * tie_on}
xcode5_driver code5 code5_source vdd vss sg13g2_buf_1
xcode4_driver code4 code4_source vdd vss sg13g2_buf_1
xcode3_driver code3 code3_source vdd vss sg13g2_buf_1
xcode2_driver code2 code2_source vdd vss sg13g2_buf_1
xcode1_driver code1 code1_source vdd vss sg13g2_buf_1
xcode0_driver code0 code0_source vdd vss sg13g2_buf_1
xround_driver round round_source vdd vss sg13g2_buf_1
xratio5_driver ratio5 ratio5_source vdd vss sg13g2_buf_1
xratio4_driver ratio4 ratio4_source vdd vss sg13g2_buf_1
xratio3_driver ratio3 ratio3_source vdd vss sg13g2_buf_1
xratio2_driver ratio2 ratio2_source vdd vss sg13g2_buf_1
xratio1_driver ratio1 ratio1_source vdd vss sg13g2_buf_1
xratio0_driver ratio0 ratio0_source vdd vss sg13g2_buf_1
xratio_round_driver ratio_round ratio_round_source vdd vss sg13g2_buf_1
xtie_driver tie tie_source vdd vss sg13g2_buf_1
.ends mt_static_code

* mt_data_load: the logic's input buffer and the bench's flip-flop on the data output
.subckt mt_data_load data vdd vss
xdata_buffer slicer_logic data vdd vss sg13g2_buf_1
xdata_flop data_q data_qn vss data vdd vdd vss sg13g2_dfrbp_1
.ends mt_data_load
