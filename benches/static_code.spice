* mt_static_code: a fixed trim code and rounding unit, driven through kit buffers

.subckt mt_static_code code5 code4 code3 code2 code1 code0 round vdd vss code=32 round_on=0
vcode5 code5_source vss {vdd * (floor(code / 32) - 2 * floor(code / 64))}
vcode4 code4_source vss {vdd * (floor(code / 16) - 2 * floor(code / 32))}
vcode3 code3_source vss {vdd * (floor(code / 8) - 2 * floor(code / 16))}
vcode2 code2_source vss {vdd * (floor(code / 4) - 2 * floor(code / 8))}
vcode1 code1_source vss {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vcode0 code0_source vss {vdd * (code - 2 * floor(code / 2))}
vround round_source vss {vdd * round_on}
xcode5_driver code5 code5_source vdd vss sg13g2_buf_1
xcode4_driver code4 code4_source vdd vss sg13g2_buf_1
xcode3_driver code3 code3_source vdd vss sg13g2_buf_1
xcode2_driver code2 code2_source vdd vss sg13g2_buf_1
xcode1_driver code1 code1_source vdd vss sg13g2_buf_1
xcode0_driver code0 code0_source vdd vss sg13g2_buf_1
xround_driver round round_source vdd vss sg13g2_buf_1
.ends mt_static_code

* mt_data_load: the logic's input buffer and the bench's flip-flop on the data output
.subckt mt_data_load data vdd vss
xdata_buffer slicer_logic data vdd vss sg13g2_buf_1
xdata_flop data_q data_qn vss data vdd vdd vss sg13g2_dfrbp_1
.ends mt_data_load
