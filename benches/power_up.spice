* Power-up of the link, calibrate and trim decks: both supplies ramp over {ramp}
* through 0.5 ohm, reset is released at the end of the ramp, and the threshold
* straps come from bench sources; the logic harness makes its own 50 MHz clock.
* The dc values serve any .dc sweep after the transient.

vsupply supply 0 dc {vdd} pwl(0 0 {ramp} {vdd})
rsupply supply vdd 0.5
vsupply_logic supply_logic 0 dc {vdd} pwl(0 0 {ramp} {vdd})
rsupply_logic supply_logic vdd_logic 0.5

vrstn rstn_ideal 0 pwl(0 0 {ramp} 0 {ramp + 100p} {vdd})
rrstn rstn_ideal rstn_source 100
vlevel1 level1_source 0 {vdd * floor(level_strap / 2)}
vlevel0 level0_source 0 {vdd * (level_strap - 2 * floor(level_strap / 2))}
