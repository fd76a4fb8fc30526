mirrortrim detector bias: envelope at -25 dBm, bb pole and feed headroom against the junction current

.include $ROOT/spice/mt_frontend.spice
.include $ROOT/build/mt_detector.spice

* The carrier needs trap at 1 ps or less; gear at that step detunes the 60 GHz networks.
.options method=trap

* supply and bias feeds, the reference current swept below
Vdd vdd 0 {vdd}
Iref ref 0 50u
Xmirror_ref ref ref vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2 as=3.4p ad=1.7p ps=21.4u pd=10.7u
Xmirror_p ibias_p ref vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2 as=3.4p ad=1.7p ps=21.4u pd=10.7u
Xmirror_n ibias_n ref vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2 as=3.4p ad=1.7p ps=21.4u pd=10.7u

* 50 ohm generator, one 3 ns burst at -25 dBm with 80 ps ramps
Venvelope envelope 0 pwl(0 0 1n 0 1.08n 1 4n 1 4.08n 0)
Bcarrier emf 0 v=35.57m*v(envelope)*sin(2*3.141592654*60e9*time)
Rsource emf rf_in 50

* supply for the headroom figure
.csparam supply = {vdd}

* test current into bb_p for the pole, idle in the transient
Itest 0 bb_p dc 0 ac 1

* frontend and junction pair
Xfrontend rf_in rf_p rf_n bb_p bb_n 0 mt_frontend
Xdetector rf_p rf_n bb_p bb_n ibias_p ibias_n 0 0 mt_detector

* stage 1 input, about 50 fF of inverted gate per side
Xgate_p 0 bb_p 0 0 sg13_lv_nmos w=20u l=0.2u ng=2 as=3.6p ad=3.6p ps=21.4u pd=21.4u
Xgate_n 0 bb_n 0 0 sg13_lv_nmos w=20u l=0.2u ng=2 as=3.6p ad=3.6p ps=21.4u pd=21.4u

.control
compose ibias values 10u 20u 30u 40u 50u 70u 100u 150u
let points = length(ibias)
let envelope_mv = ibias * 0
let pole_ghz = ibias * 0
let headroom_mv = ibias * 0
save v(bb_p) v(bb_n) v(ibias_p)

let k = 0
while k < points
  let current = ibias[k]
  alter iref dc = $&current

  * envelope, carrier on less carrier off, over whole carrier periods
  tran 0.5p 4n 0 1p
  let diff = v(bb_n) - v(bb_p)
  meas tran level_off avg diff from=0.5n to=1n
  meas tran level_on avg diff from=3n to=4n
  meas tran feed_v avg v(ibias_p) from=0.5n to=1n
  let const.envelope_mv[k] = 1e3 * (level_on - level_off)
  let const.headroom_mv[k] = 1e3 * (supply - feed_v)

  * bb pole, from the node's impedance to the test current
  ac dec 50 10meg 100g
  let zbb = mag(v(bb_p))
  meas ac bb_ohm find zbb at=10e6
  let corner = bb_ohm / sqrt(2)
  meas ac bb_pole when zbb=$&corner fall=1
  let const.pole_ghz[k] = bb_pole / 1e9

  destroy all
  let k = k + 1
end

* table for the plot, one row a bias current
setplot const
echo "ibias_ua envelope_mv pole_ghz headroom_mv" > detector_bias.txt
let k = 0
while k < points
  let current_ua = 1e6 * ibias[k]
  let envelope_k = envelope_mv[k]
  let pole_k = pole_ghz[k]
  let headroom_k = headroom_mv[k]
  echo "$&current_ua $&envelope_k $&pole_k $&headroom_k" >> detector_bias.txt
  let k = k + 1
end

* figures at 50 uA, the design current, and at 100 uA (the fifth and seventh points)
let env_50u_mv = envelope_mv[4]
let bb_pole_50u_ghz = pole_ghz[4]
let env_100u_mv = envelope_mv[6]
let bb_pole_100u_ghz = pole_ghz[6]
print env_50u_mv bb_pole_50u_ghz env_100u_mv bb_pole_100u_ghz
.endc
.end
