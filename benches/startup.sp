mt_bias start-up from 10 ns and 10 us supply ramps, loaded by the whole chain

.include $ROOT/spice/mt_frontend.spice
.include $ROOT/spice/mt_core.spice
.include $ROOT/benches/static_code.spice

* The loads are the consumers themselves, the whole chain at mid code, with a
* 0 V source in each bias line to read its current.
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

* supply ramp through 10 ohm
.param tramp=10n
vramp sup 0 pwl(0 0 10n 0 {10n+tramp} {vdd})
rsup sup vdd 10
xbias ibias_p ibias_n ibias_1 ibias_2 ibias_dac ibias_s bias_ok
+ ratio5 ratio4 ratio3 ratio2 ratio1 ratio0 ratio_round vdd 0 mt_bias
cok bias_ok 0 5f

* rppd for the I R product
vrt rt 0 1
xrt rt 0 0 rppd w=0.5e-6 l=140e-6 b=0

* A teraohm from every node to ground: without it the zero start on the fast
* ramp stalled in an HBT with "timestep too small" at tt, slow_hot and
* tt_wcs_low_cold. With it the 10 us ramp stalled at 1 ns steps at
* fast_wcs_high_cold, so both ramps run at 0.5 ns.
.option method=gear reltol=1e-4 rshunt=1e12

.control
save v(bias_ok) v(vdd) i(vrt) i(vramp) i(vap) i(van) i(va1) i(va2) i(vas) i(vad)
* The 10 us ramp starts from zero supply, where the operating point is the zero
* start itself, so only the 10 ns ramp runs from both. Each run ends 600 ns
* after its ramp, 100 ns past the 500 ns that the reference may take to settle.
foreach case 1 2 3
  if $case = 2
    set ramp = 10e-6
    set stop = 10.61e-6
  else
    set ramp = 10e-9
    set stop = 0.62e-6
  end
  if $case = 3
    set zero = 1
  else
    set zero = 0
  end
  alterparam tramp = $ramp
  reset
  if $zero = 1
    tran 0.1n $stop 0 0.5n uic
  else
    tran 0.1n $stop 0 0.5n
  end

  let n = length(time) - 1
  let tend = 10e-9 + $ramp
  let out_p = i(vap)
  let out_n = i(van)
  let out_1 = i(va1)
  let out_2 = i(va2)
  let out_s = i(vas)
  let out_d = i(vad)
  let err = 0 * time
  foreach o out_p out_n out_1 out_2 out_s out_d
    let x = $o
    let e = abs(x / x[n] - 1)
    let err = (e gt err) * e + (e le err) * err
  end
  let supply = v(vdd)[n]
  meas tran tlast when err=0.05 fall=last
  meas tran tok when v(bias_ok)=0.5*supply rise=1
  meas tran ok_err find err at=tok
  let settle_ns = (tlast - tend) * 1e9 * (tlast gt tend) + 0
  let bias_ok_ns = (tok - tend) * 1e9
  let ok_error_pct = ok_err * 100
  echo zero start $zero, ramp $ramp s
  print settle_ns bias_ok_ns ok_error_pct

  if $zero = 0
    let ip_ua = out_p[n] * 1e6
    let in_ua = out_n[n] * 1e6
    let i1_ua = out_1[n] * 1e6
    let i2_ua = out_2[n] * 1e6
    let is_ua = out_s[n] * 1e6
    let idac_ua = out_d[n] * 1e6
    let dac_ir_mv = out_d[n] / abs(i(vrt)[n]) * 1e3
    let idd_ua = abs(i(vramp)[n]) * 1e6
    print ip_ua in_ua i1_ua i2_ua is_ua idac_ua dac_ir_mv idd_ua
  end
end
* CPU time of the whole run, for the run-time table
shell sh $ROOT/tools/cpu_seconds.sh
.endc
.end
