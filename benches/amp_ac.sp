mt_amp small-signal response from the pumped emitter to the slicer input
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
vem em_p 0 dc 0 ac 1

* mt_amp and mt_dac at mid code, loaded by the slicer
xcode code5 code4 code3 code2 code1 code0 round
+ tie ratio5 ratio4 ratio3 ratio2 ratio1 ratio0 ratio_round vdd 0 mt_static_code code=32 round_on=0
xamp bb_p bb_n tie trim_p trim_n out_p out_n ibias_1 ibias_2 vdd 0 mt_amp
xdac code5 code4 code3 code2 code1 code0 round trim_p trim_n ibias_dac vdd 0 mt_dac
xslicer out_p out_n data ibias_s vdd 0 mt_slicer
xload data vdd 0 mt_data_load

.control
op
ac dec 50 1e6 2e10
let vbb = v(bb_n) - v(bb_p)
let vgate = v(xamp.gate_n) - v(xamp.gate_p)
let v1 = v(trim_p) - v(trim_n)
let vout = v(out_p) - v(out_n)
let h = mag(vout)
let hbb = mag(vbb)
let hgate = mag(vgate)
let h1 = mag(v1)/mag(vbb)
let h2 = mag(vout)/mag(v1)
meas ac gain find h at=1e6
meas ac a1 find h1 at=1e6
meas ac a2 find h2 at=1e6
let gain_db = 20*log10(gain)
let lim = gain/sqrt(2)
let lim1 = a1/sqrt(2)
let lim2 = a2/sqrt(2)
let limbb = hbb[0]/sqrt(2)
let limgate = hgate[0]/sqrt(2)
meas ac f3db when h=$&lim fall=1
meas ac fbb when hbb=$&limbb fall=1
meas ac fgate when hgate=$&limgate fall=1
meas ac f1 when h1=$&lim1 fall=1
meas ac f2 when h2=$&lim2 fall=1
meas ac hmax max h
let peaking_db = 20*log10(hmax/gain)
let bw_mhz = f3db/1e6
let bb_pole_mhz = fbb/1e6
let gate_pole_mhz = fgate/1e6
let stage1_pole_mhz = f1/1e6
let stage2_pole_mhz = f2/1e6
print gain_db a1 a2 peaking_db bw_mhz bb_pole_mhz gate_pole_mhz stage1_pole_mhz stage2_pole_mhz

noise v(out_p,out_n) vem dec 50 1e6 622e6
setplot noise2
let noise_mv = 1000*onoise_total
print noise_mv
.endc
.end
