mirrortrim calibrate: power-up and trim with the carrier off
.include $ROOT/spice/mt_frontend.spice
.include $ROOT/spice/mt_core.spice
.include $ROOT/spice/mirrortrim.spice
.include $ROOT/benches/logic_harness.spice

.param ramp = 10n
.param tstop = 1.3u
.param level_strap = 3

* supplies: the IP's own, and one for the bench's kit cells
vsupply supply 0 pwl(0 0 {ramp} {vdd})
rsupply supply vdd 0.5
vsupply_logic supply_logic 0 pwl(0 0 {ramp} {vdd})
rsupply_logic supply_logic vdd_logic 0.5

* reset released at the end of the supply ramp; 50 MHz clock
vrstn rstn_ideal 0 pwl(0 0 {ramp} 0 {ramp + 100p} {vdd})
rrstn rstn_ideal rstn_source 100
vclk clk_ideal 0 pulse(0 {vdd} 5n 100p 100p 9.9n 20n)
rclk clk_ideal clk_source 100
vlevel1 level1_source 0 {vdd * floor(level_strap / 2)}
vlevel0 level0_source 0 {vdd * (level_strap - 2 * floor(level_strap / 2))}
vsample sample_source 0 0

* carrier off: the input sees its 50 ohm source alone
rsource rf_in 0 50

xdut rf_in data bias_ok code5 code4 code3 code2 code1 code0 round vdd 0 mirrortrim
xlogic clk_source rstn_source level1_source level0_source sample_source
+ bias_ok data code5 code4 code3 code2 code1 code0 round mute done vdd_logic 0 mt_logic_harness

bpower power 0 v = -i(vsupply) * {vdd} * 1000

* .meas lines would make batch mode run the transient a second time
.csparam half_supply = {vdd / 2}
.csparam supply = {vdd}
.csparam idle_start = {tstop - 100n}
.csparam idle_stop = {tstop}

.option method=gear reltol=1e-4
.tran 50p {tstop} 0 200p uic
.control
save v(data) v(done) v(mute) v(bias_ok) v(rstn_source) v(power) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
run
meas tran reset_release when v(rstn_source)=$&half_supply rise=1
meas tran bias_ok_time when v(bias_ok)=$&half_supply rise=1
meas tran done_time when v(done)=$&half_supply rise=1
meas tran idle_power_mw avg v(power) from=$&idle_start to=$&idle_stop
let done_ns = (done_time - reset_release) * 1e9
let bias_ok_ns = (bias_ok_time - reset_release) * 1e9
let code_held = (32 * v(code5) + 16 * v(code4) + 8 * v(code3) + 4 * v(code2) + 2 * v(code1) + v(code0)) / supply
let code_final = code_held[length(code_held) - 1]
print done_ns bias_ok_ns code_final
.endc
.end
