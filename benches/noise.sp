mirrortrim noise: slicer-input noise from 1 MHz to 622 MHz, mid code, estimated with .noise
.include $ROOT/spice/mt_frontend.spice
.include $ROOT/spice/mt_core.spice
.include $ROOT/benches/static_code.spice

.include $ROOT/benches/emitter_chain.spice

.option method=gear reltol=1e-4
.control
noise v(out_p, out_n) vtest dec 40 1meg 622meg
setplot noise2
let noise_mv = onoise_total * 1e3
print noise_mv
* CPU time of the whole run, for the run-time table
shell sh $ROOT/tools/cpu_seconds.sh
.endc
.end
