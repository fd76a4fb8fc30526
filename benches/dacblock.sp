mt_amp with mt_dac at codes 0, 32 and 63
.include $ROOT/benches/static_code.spice
.include $ROOT/build/mt_amp.spice
.include $ROOT/build/mt_dac.spice
.option method=gear reltol=1e-4

* bias stand-ins through kit mirrors
* The sense rppd gives R_nominal / R at the corner (774.9 uA is 1 V across it at tt, 27 C).
* ibias_1, ibias_2 and ibias_s follow a beta multiplier: gm R stays put and I R grows
* about 1.3 times from 0 to 85 C. ibias_dac keeps its product with an rppd flat.
vsup vdd 0 {vdd}
vsense sense_top sense_bottom 1
xrsense sense_top 0 0 rppd w=1u l=4.75u b=0
vsense_meter sense_bottom 0 0
bbeta ref_p 0 i = 20u * (1 + 0.0035 * (temper - 27)) * (-i(vsense_meter) / 774.9u)^2
bflat vdd ref_n i = -10u * i(vsense_meter) / 774.9u
xmref_p ref_p ref_p vdd vdd sg13_lv_pmos w=8u l=1u ng=4 as=1.92p ad=1.52p ps=13.68u pd=8.76u
xmib1 ibias_1 ref_p vdd vdd sg13_lv_pmos w=8u l=1u ng=4 as=1.92p ad=1.52p ps=13.68u pd=8.76u
xmib2 ibias_2 ref_p vdd vdd sg13_lv_pmos w=8u l=1u ng=4 as=1.92p ad=1.52p ps=13.68u pd=8.76u
xmibs ibias_s ref_p vdd vdd sg13_lv_pmos w=8u l=1u ng=4 as=1.92p ad=1.52p ps=13.68u pd=8.76u
xmref_n ref_n ref_n 0 0 sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmidac ibias_dac ref_n 0 0 sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* detector stand-in: diode-connected npn13G2 at 50 uA, input in series with the pumped emitter
ifeed ref_feed 0 50u
xmfeed_ref ref_feed ref_feed vdd vdd sg13_lv_pmos w=20u l=1u ng=10 as=4.36p ad=3.8p ps=30.8u pd=25.6u
xmfeed_p bb_p ref_feed vdd vdd sg13_lv_pmos w=20u l=1u ng=10 as=4.36p ad=3.8p ps=30.8u pd=25.6u
xmfeed_n bb_n ref_feed vdd vdd sg13_lv_pmos w=20u l=1u ng=10 as=4.36p ad=3.8p ps=30.8u pd=25.6u
xqp bb_p bb_p em_p 0 npn13G2 Nx=1
xqn bb_n bb_n 0 0 npn13G2 Nx=1
xcbp bb_p 0 cap_cmim w=6.45u l=6.45u
xcbn bb_n 0 cap_cmim w=6.45u l=6.45u
vem em_p 0 0
vtie tie 0 0

* code sequence 32, 0, 63, 31, 33, then 0 with round on, through kit buffers
vc5 c5 0 pwl(0 {vdd} 100n {vdd} 100.1n 0 200n 0 200.1n {vdd} 300n {vdd} 300.1n 0 400n 0 400.1n {vdd} 500n {vdd} 500.1n 0)
vc4 c4 0 pwl(0 0 200n 0 200.1n {vdd} 300n {vdd} 300.1n {vdd} 400n {vdd} 400.1n 0)
vc3 c3 0 pwl(0 0 200n 0 200.1n {vdd} 300n {vdd} 300.1n {vdd} 400n {vdd} 400.1n 0)
vc2 c2 0 pwl(0 0 200n 0 200.1n {vdd} 300n {vdd} 300.1n {vdd} 400n {vdd} 400.1n 0)
vc1 c1 0 pwl(0 0 200n 0 200.1n {vdd} 300n {vdd} 300.1n {vdd} 400n {vdd} 400.1n 0)
vc0 c0 0 pwl(0 0 200n 0 200.1n {vdd} 500n {vdd} 500.1n 0)
vcr cr 0 pwl(0 0 500n 0 500.1n {vdd})
rc5 c5 c5_in 1k
rc4 c4 c4_in 1k
rc3 c3 c3_in 1k
rc2 c2 c2_in 1k
rc1 c1 c1_in 1k
rc0 c0 c0_in 1k
rcr cr cr_in 1k
xb5 code5 c5_in vdd 0 sg13g2_buf_1
xb4 code4 c4_in vdd 0 sg13g2_buf_1
xb3 code3 c3_in vdd 0 sg13g2_buf_1
xb2 code2 c2_in vdd 0 sg13g2_buf_1
xb1 code1 c1_in vdd 0 sg13g2_buf_1
xb0 code0 c0_in vdd 0 sg13g2_buf_1
xbr round cr_in vdd 0 sg13g2_buf_1

xamp bb_p bb_n tie trim_p trim_n out_p out_n ibias_1 ibias_2 vdd 0 mt_amp
xdac code5 code4 code3 code2 code1 code0 round trim_p trim_n ibias_dac vdd 0 mt_dac
xslicer out_p out_n data ibias_s vdd 0 mt_slicer
xload data vdd 0 mt_data_load

.control
tran 0.1n 600n
let vout = v(out_p) - v(out_n)
let room_p = v(vdd) - v(trim_p)
let room_n = v(vdd) - v(trim_n)
let tail2 = v(xamp.tail_2)
meas tran out_32 find vout at=95n
meas tran out_0 find vout at=195n
meas tran out_63 find vout at=295n
meas tran out_31 find vout at=395n
meas tran out_33 find vout at=495n
meas tran room_32p find room_p at=95n
meas tran room_32n find room_n at=95n
meas tran room_0n find room_n at=195n
meas tran room_63p find room_p at=295n
meas tran room_0rn find room_n at=595n
meas tran drop_0p find room_p at=195n
meas tran drop_63n find room_n at=295n
meas tran tail2_32 find tail2 at=95n
meas tran tail2_0 find tail2 at=195n
meas tran tail2_63 find tail2 at=295n
let unit5_drop = v(vdd) - v(xdac.unit5)
meas tran unit5_vds_63 find unit5_drop at=295n
meas tran unit5_vds_32 find unit5_drop at=95n
let span_up_mv = 1000*(out_63 - out_32)
let span_down_mv = 1000*(out_32 - out_0)
let span_mv = min(span_up_mv, span_down_mv)
let headroom_mv = 1000*min(min(min(room_32p, room_32n), min(room_0n, room_63p)), room_0rn)
let lsb_down_mv = 1000*(out_32 - out_31)
let lsb_up_mv = 1000*(out_33 - out_32)
let out_0_mv = 1000*out_0
let out_32_mv = 1000*out_32
let out_63_mv = 1000*out_63
let max_drop_mv = 1000*max(drop_0p, drop_63n)
let tail2_min_mv = 1000*min(min(tail2_32, tail2_0), tail2_63)
let unit_vds_mv = 1000*min(unit5_vds_63, unit5_vds_32)
print out_0_mv out_32_mv out_63_mv span_up_mv span_down_mv span_mv headroom_mv lsb_down_mv lsb_up_mv max_drop_mv tail2_min_mv unit_vds_mv
.endc
.end
