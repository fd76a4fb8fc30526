* mt_logic_harness: mt_cal in d_cosim, its pins driven and loaded through kit cells and its clock digital

.subckt mt_logic_harness rstn_source level1_source level0_source sample_source
+ bias_ok data code5 code4 code3 code2 code1 code0 round
+ tie ratio5 ratio4 ratio3 ratio2 ratio1 ratio0 ratio_round mute done vdd vss

* input buffers
xrstn_buffer rstn rstn_source vdd vss sg13g2_buf_1
xlevel1_buffer level1 level1_source vdd vss sg13g2_buf_1
xlevel0_buffer level0 level0_source vdd vss sg13g2_buf_1
xbias_buffer bias_ok_logic bias_ok vdd vss sg13g2_buf_1
xdata_buffer slicer_logic data vdd vss sg13g2_buf_1

* data load: a kit flip-flop sampled by the bench
xsample_buffer sample sample_source vdd vss sg13g2_buf_1
xdata_flop data_q data_qn sample data vdd vdd vss sg13g2_dfrbp_1

* The 50 MHz clock, a digital source straight into the logic. It comes from
* outside the IP and only the logic takes it, so a kit buffer on it adds nothing,
* while its analog edges cut every time step of the chain around them. The first
* rising edge is at 5.05 ns: phase 89.1 degrees is 180 - 360 * 5.05 / 20.
vclock_control clock_control vss 0
aclock clock_control clk_d clock_50mhz
.model clock_50mhz d_osc cntl_array=[0 1] freq_array=[50e6 50e6] duty_cycle=0.5
+ init_phase=89.1 rise_delay=1p fall_delay=1p

* calibration logic
ato_logic [rstn bias_ok_logic slicer_logic level1 level0]
+ [rstn_d bias_ok_d slicer_d level1_d level0_d] to_logic
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
acalibration [clk_d rstn_d bias_ok_d slicer_d level1_d level0_d]
+ [mute_d done_d tie_d code5_d code4_d code3_d code2_d code1_d code0_d round_d
+ ratio5_d ratio4_d ratio3_d ratio2_d ratio1_d ratio0_d ratio_round_d] mt_cal_cosim
.model mt_cal_cosim d_cosim simulation="$ROOT/build/mt_cal_cosim.so"
afrom_logic [mute_d done_d tie_d code5_d code4_d code3_d code2_d code1_d code0_d round_d
+ ratio5_d ratio4_d ratio3_d ratio2_d ratio1_d ratio0_d ratio_round_d]
+ [mute_l done_l tie_l code5_l code4_l code3_l code2_l code1_l code0_l round_l
+ ratio5_l ratio4_l ratio3_l ratio2_l ratio1_l ratio0_l ratio_round_l] from_logic
.model from_logic dac_bridge out_low=0 out_high={vdd} t_rise=30p t_fall=30p

* output drivers
xmute_driver mute mute_l vdd vss sg13g2_buf_1
xdone_driver done done_l vdd vss sg13g2_buf_1
xcode5_driver code5 code5_l vdd vss sg13g2_buf_1
xcode4_driver code4 code4_l vdd vss sg13g2_buf_1
xcode3_driver code3 code3_l vdd vss sg13g2_buf_1
xcode2_driver code2 code2_l vdd vss sg13g2_buf_1
xcode1_driver code1 code1_l vdd vss sg13g2_buf_1
xcode0_driver code0 code0_l vdd vss sg13g2_buf_1
xround_driver round round_l vdd vss sg13g2_buf_1
xtie_driver tie tie_l vdd vss sg13g2_buf_1
xratio5_driver ratio5 ratio5_l vdd vss sg13g2_buf_1
xratio4_driver ratio4 ratio4_l vdd vss sg13g2_buf_1
xratio3_driver ratio3 ratio3_l vdd vss sg13g2_buf_1
xratio2_driver ratio2 ratio2_l vdd vss sg13g2_buf_1
xratio1_driver ratio1 ratio1_l vdd vss sg13g2_buf_1
xratio0_driver ratio0 ratio0_l vdd vss sg13g2_buf_1
xratio_round_driver ratio_round ratio_round_l vdd vss sg13g2_buf_1
.ends mt_logic_harness
