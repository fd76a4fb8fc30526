mirrortrim bandwidth: envelope at the pumped emitter to the slicer input, mid code
.include $ROOT/spice/mt_frontend.spice
.include $ROOT/spice/mt_core.spice
.include $ROOT/benches/static_code.spice

.include $ROOT/benches/emitter_chain.spice

.option method=gear reltol=1e-4
.control
op
ac dec 40 1meg 20g
let gain = abs(v(out_p) - v(out_n))
wrdata bandwidth_data.txt gain
let gain_low = gain[0]
meas ac bw_hz when gain={gain_low / sqrt(2)} fall=1
let bw_mhz = bw_hz / 1e6
let gain_db = 20 * log10(gain_low)
print bw_mhz gain_db
* CPU time of the whole run, for the run-time table
shell sh $ROOT/tools/cpu_seconds.sh
.endc
.end
