mt_bias start-up from 10 ns and 10 us supply ramps

* detector feeds, rppd of 1.5 kohm into a diode-connected npn13G2
vap ibias_p fp 0
xrp fp bp 0 rppd w=1e-6 l=5.7e-6 b=0
xqp bp bp 0 0 npn13G2 Nx=2
van ibias_n fn 0
xrn fn bn 0 rppd w=1e-6 l=5.7e-6 b=0
xqn bn bn 0 0 npn13G2 Nx=2

* amplifier and slicer tail mirrors
va1 ibias_1 d1 0
xm1 d1 d1 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
va2 ibias_2 d2 0
xm2 d2 d2 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
vas ibias_s ds 0
xms ds ds 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* dac reference diode
vad dd ibias_dac 0
xmd dd dd vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* supply ramp through 10 ohm
.param tramp=10n
vramp sup 0 pwl(0 0 10n 0 {10n+tramp} {vdd})
rsup sup vdd 10
xbias ibias_p ibias_n ibias_1 ibias_2 ibias_dac ibias_s bias_ok vdd 0 mt_bias
cok bias_ok 0 5f

* rppd for the I R product
vrt rt 0 1
xrt rt 0 0 rppd w=0.5e-6 l=140e-6 b=0

.option method=gear reltol=1e-4

.control
save v(bias_ok) v(vdd) i(vrt) i(vramp) i(vap) i(van) i(va1) i(va2) i(vas) i(vad)
foreach zero 0 1
  foreach ramp 10e-9 10e-6
    alterparam tramp = $ramp
    reset
    if $ramp < 1e-6
      set stop = 2e-6
      set tmax = 1e-9
    else
      set stop = 11.5e-6
      set tmax = 4e-9
    end
    if $zero = 1
      tran 0.1n $stop 0 $tmax uic
    else
      tran 0.1n $stop 0 $tmax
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
end
.endc
.end
