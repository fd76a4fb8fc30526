mirrortrim link: power-up, calibration, then PRBS7 on the 60 GHz carrier
.include $ROOT/spice/mt_frontend.spice
.include $ROOT/spice/mt_core.spice
.include $ROOT/spice/mirrortrim.spice
.include $ROOT/benches/logic_harness.spice
.include $ROOT/benches/prbs7_envelope.inc

.param ramp = 10n
* The pattern starts once done can have risen, at most 1 us after reset release
.param t0 = 1020n
.param rate = {rate_mbps}
.param tbit = {1u / rate}
.param tedge = 80p
.param tstop = {t0 + 36 * tbit}
.param pin = {pin_dbm}
.param carrier_amplitude = {35.6m * pow(10, (pin + 25) / 20)}
.param level_strap = 3

.include $ROOT/benches/power_up.spice
vsample sample_ideal 0 pulse(0 {vdd} {t0 + tbit / 2} 50p 50p {tbit / 2 - 50p} {tbit})
rsample sample_ideal sample_source 100

* 60 GHz source of 50 ohm, held off while mute is high
bemf emf 0 v = {carrier_amplitude} * v(envelope) * (1 - min(max(v(mute) / {vdd}, 0), 1)) * sin(2 * pi * 60g * (time - {t0}))
rsource emf rf_in 50

xdut rf_in data bias_ok code5 code4 code3 code2 code1 code0 round
+ tie ratio5 ratio4 ratio3 ratio2 ratio1 ratio0 ratio_round vdd 0 mirrortrim
xlogic rstn_source level1_source level0_source sample_source
+ bias_ok data code5 code4 code3 code2 code1 code0 round
+ tie ratio5 ratio4 ratio3 ratio2 ratio1 ratio0 ratio_round mute done vdd_logic 0 mt_logic_harness

* IP supply power while data is received
bpower power 0 v = -i(vsupply) * {vdd} * 1000

* .meas lines would make batch mode run the transient a second time
.csparam pattern_start = {t0}
.csparam pattern_stop = {tstop}

* trtol = 0.4 holds trap under 1 ps a step while the carrier runs and lets the
* step grow to 500 ps before it, which one fixed maximum step cannot do.
* The post step prints the largest step taken with the carrier on.
.option method=trap trtol=0.4
.tran 20p {tstop} 0 500p uic
.control
save v(data) v(envelope) v(power) v(xdut.out_p) v(xdut.out_n)
run
meas tran power_mw avg v(power) from=$&pattern_start to=$&pattern_stop
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata link_data.txt v(data) v(envelope) v(xdut.out_p) v(xdut.out_n)
* CPU time of the whole run, for the run-time table
shell sh $ROOT/tools/cpu_seconds.sh
.endc
.end
