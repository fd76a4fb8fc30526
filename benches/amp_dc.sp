mt_amp DC transfer with the DAC at mid code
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

* mt_amp and mt_dac on their own supply, so their current can be read
vip vdd_ip 0 {vdd}
xcode code5 code4 code3 code2 code1 code0 round
+ tie ratio5 ratio4 ratio3 ratio2 ratio1 ratio0 ratio_round vdd 0 mt_static_code code=32 round_on=0
xamp bb_p bb_n tie trim_p trim_n out_p out_n ibias_1 ibias_2 vdd_ip 0 mt_amp
xdac code5 code4 code3 code2 code1 code0 round trim_p trim_n ibias_dac vdd_ip 0 mt_dac
xslicer out_p out_n data ibias_s vdd 0 mt_slicer
xload data vdd 0 mt_data_load

.control
op
let vdd_v = v(vdd)
let bb_cm = (v(bb_p) + v(bb_n))/2
let tail1_v = v(xamp.tail_1)
let tail2_v = v(xamp.tail_2)
let drop1p_v = vdd_v - v(trim_p)
let drop1n_v = vdd_v - v(trim_n)
let drop2p_v = vdd_v - v(out_p)
let drop2n_v = vdd_v - v(out_n)
let out_cm = (v(out_p) + v(out_n))/2
let trim_cm = (v(trim_p) + v(trim_n))/2
let gate_on_v = v(xdac.gate_on)
let unit5_vds = vdd_v - v(xdac.unit5)
let unit4_vds = vdd_v - v(xdac.unit4)
let supply_ua = -1e6*i(vip)
print bb_cm tail1_v tail2_v drop1p_v drop1n_v drop2p_v drop2n_v trim_cm out_cm gate_on_v unit5_vds unit4_vds supply_ua

dc vem -0.3 0.3 0.002
let vin = v(bb_n) - v(bb_p)
let v1 = v(trim_p) - v(trim_n)
let vout = v(out_p) - v(out_n)
let dvin = deriv(vin)
let g1 = deriv(v1)/dvin
let g = deriv(vout)/dvin
meas dc gain find g at=0
meas dc a1 find g1 at=0
let a2 = gain/a1
let npt = length(vin) - 1
let l1 = (v1[0] - v1[npt])/2
let l2 = (vout[0] - vout[npt])/2
let lim_hi = 0.9*l2
let lim_lo = -0.9*l2
meas dc vin_at_hi find vin when vout=$&lim_hi
meas dc vin_at_lo find vin when vout=$&lim_lo
let vin_lim_mv = 1000*(vin_at_hi - vin_at_lo)/2
meas dc vin_zero find vin when vout=0
let offset_in_mv = 1000*vin_zero
let fit1 = l1*tanh(a1*vin/l1)
let fit2 = l2*tanh(a2*v1/l2)
let err1 = abs(fit1 - v1)
let err2 = abs(fit2 - vout)
meas dc err1_max max err1 from=-0.06 to=0.06
meas dc err2_max max err2
let fit1_err_pct = 100*err1_max/l1
let fit2_err_pct = 100*err2_max/l2
let l1_mv = 1000*l1
let l2_mv = 1000*l2
print gain a1 a2 l1_mv l2_mv vin_lim_mv offset_in_mv fit1_err_pct fit2_err_pct
.endc
.end
