# mt_core layout: junction pair, amplifier and trim DAC on IHP SG13G2
#
# Run from build/layout with
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc ../../layout/mt_core.tcl
# Device sizes are read from the netlists in build/, so a change in the
# schematics reaches the layout with the next build.

set root [file normalize [file join [file dirname [info script]] ..]]
set kit $::env(PDK_ROOT)/ihp-sg13g2
source [file join $root layout wiring.tcl]

# Kit npn13G2, read with its own layers
gds readonly true
gds read $kit/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds

set sizes [dict merge \
    [read_netlist $root/build/mt_detector.spice] \
    [read_netlist $root/build/mt_amp.spice] \
    [read_netlist $root/build/mt_dac.spice]]

load mt_core -silent
top_box

# Trunks
# The amplifier's and detector's nets get trunks over their own rows, the
# fast ones first, so their tracks stay short; the supplies and the DAC's
# logic and bias nets run in channels beside the rows.
set over_nets {trim_p trim_n out_p out_n bb_p bb_n ibias_p ibias_n rf_p rf_n em_p
    gate_p gate_n tail_1 tail_2 ibias_1 ibias_2 tie_inv}
set left_nets {vss vdd}
set right_nets {vdd vss tie ibias_dac sink_ref gate_on
    code5_buf code4_buf code3_buf code2_buf code1_buf code0_buf round_buf
    code5_inv code4_inv code3_inv code2_inv code1_inv code0_inv round_inv
    code5 code4 code3 code2 code1 code0 round}
set ports {rf_p rf_n bb_p bb_n em_p tie code5 code4 code3 code2 code1 code0 round
    out_p out_n ibias_p ibias_n ibias_1 ibias_2 ibias_dac vdd vss}
set probes {trim_p trim_n}

set y 0.0

# Gate-drive inverters, NMOS then PMOS, and the gate_on bias
set bits {code5 code4 code3 code2 code1 code0 round}
set inv_n {}
set inv_p {}
foreach bit $bits index {0 1 2 3 4 5 6} {
    lappend inv_n [list XMIN${index}0 ${bit}_inv $bit gate_on]
    lappend inv_n [list XMIN${index}1 ${bit}_buf ${bit}_inv gate_on]
    lappend inv_p [list XMIP${index}0 ${bit}_inv $bit vdd]
    lappend inv_p [list XMIP${index}1 ${bit}_buf ${bit}_inv vdd]
}
# the pedestal's sink mirror and the gate_on bias sit with the inverters
lappend inv_n dummy {XMNR sink_ref sink_ref vss} {XMNG gate_on sink_ref vss}
set y [mos_row $y nmos [concat [list dummy] $inv_n [list dummy]]]
set y [mos_row $y pmos [concat [list dummy] $inv_p [list dummy]]]
set y [mos_row $y pmos {dummy {XMPG gate_on gate_on vdd} dummy}]

# DAC mirror and gate capacitors
set y [cap_row $y {
    {XCREF ibias_dac vdd}
    {XCGON gate_on vss}
}]

# DAC unit array
# 64 units, the four reference and four pedestal mirror devices in an 8 x 10
# grid, common centroid about its middle, in a ring of dummies.
set unit [dict get $sizes XMU0]
set unit_map {
    {- - PC REF REF PC - -}
    {U5 U5 U5 U5 U5 U5 U5 U5}
    {U5 U5 U4 U4 U4 U4 U5 U5}
    {U5 U4 U3 U2 U2 U3 U4 U5}
    {U5 U4 U3 U1 UR U3 U4 U5}
    {U5 U4 U3 U0 U1 U3 U4 U5}
    {U5 U4 U3 U2 U2 U3 U4 U5}
    {U5 U5 U4 U4 U4 U4 U5 U5}
    {U5 U5 U5 U5 U5 U5 U5 U5}
    {- - REF PC PC REF - -}
}
set unit_nets {U5 unit5 U4 unit4 U3 unit3 U2 unit2 U1 unit1 U0 unit0
    UR unit_round REF ibias_dac PC sink_ref}
set unit_trunks {U5 {0.5 6.5} U4 {1.5 5.5} U3 {2.5 4.5} U2 3.26 U1 3.74 U0 2.78 UR 4.22}
set y [unit_array $y $unit $unit_map $unit_nets $unit_trunks]

# Steering switches, the trim_n side in one row and the trim_p side above
# it, so the two outputs share no stretch of track
set switches_p {}
set switches_n {}
foreach bit {5 4 3 2 1 0} {
    lappend switches_p [list XMSP$bit trim_p code${bit}_inv unit$bit]
    lappend switches_n [list XMSN$bit trim_n code${bit}_buf unit$bit]
}
lappend switches_p {XMSRD vss round_buf unit_round}
lappend switches_n {XMSRN trim_n round_inv unit_round}
set y [mos_row $y pmos [concat [list dummy] $switches_n [list dummy]] 1]
set y [mos_row $y pmos [concat [list dummy] $switches_p [list dummy]] 1]

# Stage 2, common centroid in one row (ABBA), its neutralisation caps above
set y [mos_row $y nmos {
    dummy
    {XM2P/a out_n trim_p tail_2}
    {XM2N/a out_p trim_n tail_2}
    {XM2N/b out_p trim_n tail_2}
    {XM2P/b out_n trim_p tail_2}
    dummy
} 0 {
    {XCNP trim_p out_p}
    {XCNN trim_n out_n}
}]

# Load resistors, each half of a pair in two parallel bars, interdigitated
set y [res_row $y {
    dummy
    {XR1P/a vdd trim_p}
    {XR1N/a vdd trim_n}
    {XR1N/b vdd trim_n}
    {XR1P/b vdd trim_p}
    dummy
    dummy
    {XR2P/a vdd out_p}
    {XR2N/a vdd out_n}
    {XR2N/b vdd out_n}
    {XR2P/b vdd out_p}
    dummy
}]

# Stage 1 (ABBA), the pedestal sinks as a matched pair beside it, the tie
# inverter's NMOS, and the neutralisation caps
set y [mos_row $y nmos {
    dummy
    {XM1P/a trim_p gate_p tail_1}
    {XM1N/a trim_n gate_n tail_1}
    {XM1N/b trim_n gate_n tail_1}
    {XM1P/b trim_p gate_p tail_1}
    dummy
    {XMPEDP trim_p sink_ref vss}
    {XMPEDN trim_n sink_ref vss}
    dummy
    {XMTIN tie_inv tie vss}
    dummy
} 0 {
    {XCN1P gate_p trim_n}
    {XCN1N gate_n trim_p}
}]

# Input tie over stage 1, drawn as a mirror image. Each gate has a series
# switch from its own bb and an off switch to the other bb, the real ones on
# the gate_p side and dummies on the gate_n side, and the inverter's PMOS ends
# the row.
set y [mos_row $y pmos {
    dummy
    {XMTHD gate_n vdd bb_p}
    {XMTS bb_p tie gate_p}
    {XMTSD bb_n vss gate_n}
    {XMTH gate_p tie_inv bb_n}
    dummy
    {XMTIP tie_inv tie vdd}
    dummy
}]

# Junction feed resistors
set y [res_row $y {
    dummy
    {XR1 ibias_p bb_p}
    {XR2 ibias_n bb_n}
    dummy
}]

# Junction pair: pumped and replica side by side, same orientation
set y [npn_row $y {
    {XQ1 bb_p rf_p em_p}
    {XQ2 bb_n rf_n vss}
}]

# Amplifier tails and their mirrors, on top, clear of the fast nets
set y [mos_row $y nmos {
    dummy
    {XMD1 ibias_1 ibias_1 vss}
    {XMT1 tail_1 ibias_1 vss}
    dummy
    {XMT2 tail_2 ibias_2 vss}
    {XMD2 ibias_2 ibias_2 vss}
    dummy
}]

channel [expr {$xmin - 1.0}] -1 $left_nets
trunks_over $over_nets
channel [expr {$xmax + 1.0}] 1 $right_nets
finish $y $ports $probes

save mt_core
gds write $::env(LAYOUT_GDS)
quit -noprompt
