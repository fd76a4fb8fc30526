# mt_core layout: junction pair, input tie, amplifier and trim DAC on IHP SG13G2
#
# Run from build/layout with
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc ../../layout/mt_core.tcl
# Device sizes are read from the netlists in build/, so a change in the
# schematics reaches the layout with the next build. Coordinates are in um,
# with the amplifier's axis at x = 0 and its trim straps at y = 0.

set root [file normalize [file join [file dirname [info script]] ..]]
set kit $::env(PDK_ROOT)/ihp-sg13g2
source [file join $root layout draw.tcl]

# Kit npn13G2, read with its own layers
gds readonly true
gds read $kit/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
load npn13G2
select top cell
set cellinfo(npn13G2) [dict create bbox [box values]]

set sizes [dict merge \
    [read_netlist $root/build/mt_detector.spice] \
    [read_netlist $root/build/mt_amp.spice] \
    [read_netlist $root/build/mt_dac.spice]]

load mt_core -silent
origin

# Amplifier columns
# Both stages are ABBA rows, the P halves outside. A column holds one half of
# each stage and the R1 bar of its load, so its trim net stays inside it, and
# the R2 bar stands over the stage 2 half. The right half mirrors the left.
proc closer {x a b} {
    return [expr {abs($a - $x) < abs($b - $x) ? -1 : 1}]
}

set amp_columns {
    {-8.1 -1 XM1P/a XM2P/a XR1P/a XR2N/a P}
    {-2.7 -1 XM1N/a XM2N/a XR1N/a XR2P/a N}
    { 2.7  1 XM1N/b XM2N/b XR1N/b XR2P/b N}
    { 8.1  1 XM1P/b XM2P/b XR1P/b XR2N/b P}
}
set y_stage1 -2.2
set y_stage2 2.2
set y_trim_p -0.6
set y_out 4.2
set y_out_n 3.4
set y_tail_2 5.0
set y_gate_n -4.9
set y_gate_p -9.4
set y_vdd_amp 14.08

foreach column $amp_columns {
    lassign $column x side stage1 stage2 load1 load2 kind
    set flip [expr {$side > 0}]
    set x2 [expr {$x - $side * 0.6}]
    set xr [expr {$x + $side * 2.5}]

    # stage 1: drains up to the trim strap, sources down to tail_1
    mos $stage1 sg13_lv_nmos $x $y_stage1 bottom 30 $flip
    set drains [columns $stage1 even]
    foreach cx $drains {vwire metal2 $cx [tap_column $stage1 $cx] 0}
    set y_tail_1 [expr {[gate_y $stage1] - 0.9}]
    foreach cx [columns $stage1 odd] {vwire metal2 $cx [tap_column $stage1 $cx] $y_tail_1}
    set gx [lindex $drains 1]
    set gy [tap_gate $stage1 $gx]
    if {$kind eq "P"} {
        stack $gx $gy 2 4
        vwire metal4 $gx $gy $y_gate_p
    } else {
        via via2 $gx $gy
        vwire metal3 $gx $gy $y_gate_n
    }
    lappend gate_x($kind) $gx

    # stage 2: gates down to the trim strap, drains up to out, sources on
    # Metal3 up to tail_2
    mos $stage2 sg13_lv_nmos $x2 $y_stage2 bottom 30 $flip
    foreach cx [columns $stage2 even] {vwire metal2 $cx [tap_column $stage2 $cx] $y_out}
    foreach cx [columns $stage2 odd] {
        set vy [tap_column $stage2 $cx]
        via via2 $cx $vy
        pad metal2 $cx $vy
        vwire metal3 $cx $vy $y_tail_2
    }
    # its gate stub meets the strap on the line of the nearest stage 1 drain
    set x_stub [lindex [lsort -real -command [list closer $x2] $drains] 0]
    vwire metal2 $x_stub [tap_gate $stage2 $x_stub] 0
    lappend out_x($kind) {*}[columns $stage2 even]

    # trim strap, R1 bar from it to vdd, R2 bar from out to vdd
    lassign [rppd $load1 $xr 5.2] top bottom
    vwire metal2 $xr $bottom 0
    vwire metal2 $xr $top $y_vdd_amp
    via via2 $xr $y_vdd_amp
    set strap [concat $drains $xr]
    lappend inside($kind) [lindex $drains end]
    hwire metal2 0 [tcl::mathfunc::min {*}$strap] [tcl::mathfunc::max {*}$strap]
    lassign [rppd $load2 $x2 10.0] top bottom
    vwire metal2 $x2 $y_out $bottom
    pad metal2 $x2 $top
    via via2 $x2 $y_vdd_amp
}

# stage 1 dummies, tail_1 strap, gate links
foreach {inst x} {XM1P/a -10.8 XM1P/b 10.8} {dummy $inst $x}
hwire metal2 $y_tail_1 -10.3 10.3
taps nmos -11.4 11.4 -5.6
hwire metal3 $y_gate_n -5.0 [lindex $gate_x(N) 1]
hwire metal4 $y_gate_p [lindex $gate_x(P) 0] [lindex $gate_x(P) 1]

# stage 2 dummies, out straps and the out_n link on Metal5
foreach {inst x} {XM2P/a -9.13 XM2P/b 9.13} {dummy $inst $x}
hwire metal2 $y_out -3.5 3.3
foreach x {-7.5 7.5} {
    hwire metal2 $y_out [expr {$x - 1.06}] [expr {$x + 1.06}]
    stack $x $y_out 2 5
    vwire metal5 $x $y_out $y_out_n
}
hwire metal5 $y_out_n -7.5 7.5
hwire metal3 $y_tail_2 -8.8 8.8
hwire metal3 $y_vdd_amp -10.6 10.6

# R1 dummies; the R2 bars stand between R1 bars already
foreach x {-12.6 12.6} {rect poly [expr {$x - 0.5}] 0.42 [expr {$x + 0.5}] 9.98}

# trim_n joins its two columns on the strap and leaves to the right on
# Metal5. trim_p joins its two columns on Metal4 just under the straps,
# between their inner drains, and leaves on the right column's strap,
# which runs on to the DAC's trim_p strip. trim_n's run stands 0.8 um
# above the straps, clear of the right P column's strap.
hwire metal2 0 {*}$inside(N)
set x_trim_n 4.0
set y_trim_n 0.8
stack $x_trim_n 0 2 5
foreach x $inside(P) {stack $x $y_trim_p 2 4}
hwire metal2 0 10.6 12.8

# Neutralisation caps
# MIM plates stand clear of the other fast nets' Metal4, since Metal5 over
# Metal4 is the largest overlap capacitance in the stack. The bottom plate
# (Metal5) is the second terminal of each cap.
cmim XCN1N -3.6 -4.0
vwire metal5 -4.0 -1.3 $y_trim_p
via via4 -4.0 $y_trim_p
set y4 [cap_top -3.6 -4.0 -7.5]
via via3 -3.6 $y4
vwire metal3 -3.6 $y4 $y_gate_n
cmim XCN1P 3.6 -4.0
vwire metal5 $x_trim_n -1.3 $y_trim_n
set y4 [cap_top 3.6 -4.0 -7.5]
vwire metal4 3.6 $y4 $y_gate_p
hwire metal4 $y_trim_p {*}$inside(P)

cmim XCNP -5.4 8.5
vwire metal4 -5.4 [cap_top -5.4 8.5 6.2] $y_trim_p
hwire metal5 7.5 -4.2 -3.5
vwire metal5 -3.5 7.5 $y_out
stack -3.5 $y_out 2 5
cmim XCNN 5.4 8.5
vwire metal4 5.4 [cap_top 5.4 8.5 6.2] $y_trim_n
via via4 5.4 $y_trim_n
hwire metal5 7.5 3.5 4.2
vwire metal5 3.5 7.5 $y_out_n
hwire metal5 $y_trim_n $x_trim_n 12.8

# Amplifier tails and their mirrors, over the loads
# Sources drop to the substrate tap on Metal1, drains rise to a Metal2
# strap, and the gates meet the diode on a Metal3 bias line.
foreach {tail diode net bias y x_riser} {XMT1 XMD1 tail_1 ibias_1 17.5 -13.8 XMT2 XMD2 tail_2 ibias_2 21.5 -14.6} {
    mos $tail sg13_lv_nmos 0 $y top
    set xd [expr {[lindex [columns $tail] end] + 2.0}]
    mos $diode sg13_lv_nmos $xd $y top
    set cy [column_y $tail]
    set y_tap [expr {$cy - 1.7}]
    set y_strap [expr {[gate_y $tail] + 0.9}]
    foreach inst [list $tail $diode] {
        foreach cx [columns $inst odd] {
            rect metal1 [expr {$cx - 0.13}] $y_tap [expr {$cx + 0.13}] $cy
        }
    }
    taps nmos [expr {[lindex [columns $tail] 0] - 0.5}] [expr {$xd + 1.0}] $y_tap
    foreach cx [columns $tail even] {vwire metal2 $cx [tap_column $tail $cx] $y_strap}
    hwire metal2 $y_strap $x_riser [lindex [columns $tail] end]
    stack $x_riser $y_strap 2 4
    set gx [lindex [columns $tail odd] 7]
    set y_bias [tap_gate $tail $gx]
    via via2 $gx $y_bias
    set dx [lindex [columns $diode] 0]
    rect metal1 [expr {$dx - 0.13}] [column_y $diode] $xd [expr {[gate_y $diode] + 0.08}]
    vwire metal2 $dx [tap_column $diode $dx] $y_bias
    via via2 $dx $y_bias
    hwire metal3 $y_bias $gx $dx
    label_net $bias metal3 $dx $y_bias
}
hwire metal2 $y_tail_1 -13.8 -10.3
stack -13.8 $y_tail_1 2 4
vwire metal4 -13.8 $y_tail_1 19.525
hwire metal3 $y_tail_2 -14.6 -8.8
via via3 -14.6 $y_tail_2
vwire metal4 -14.6 $y_tail_2 23.525

# Input tie
# Each gate has a series switch from its own bb and a hold switch to the
# other bb, the real ones on the gate_p side and dummies on the gate_n side,
# drawn as a mirror image. Gates face down; gate_p and gate_n rise to their
# links under stage 1, bb_p and bb_n drop to the junction pair.
set y_tie -13.0
mos XMTS sg13_lv_pmos -1.6 $y_tie bottom
mos XMTSD sg13_lv_pmos 1.6 $y_tie bottom 100 1
mos XMTHD sg13_lv_pmos -5.0 $y_tie bottom
mos XMTH sg13_lv_pmos 5.0 $y_tie bottom 100 1
mos XMTIP sg13_lv_pmos 8.5 $y_tie bottom
mos XMTIN sg13_lv_nmos 11.0 $y_tie bottom
set g [gate_y XMTS]
set y_bb [expr {$g - 2.9}]
set y_tie_tap [expr {$y_tie + 2.4}]

# A switch column up to its gate link: gate_p on Metal2 to its Metal4 link,
# gate_n on Metal3, so the two links never share a layer
proc gate_rise {x y net} {
    global y_gate_p y_gate_n
    if {$net eq "gate_p"} {
        vwire metal2 $x $y $y_gate_p
        stack $x $y_gate_p 2 4
    } else {
        via via2 $x $y
        pad metal2 $x $y
        vwire metal3 $x $y $y_gate_n
    }
}

# series switches: bb on the outer columns, the gate in the middle
foreach {inst gate_net} {XMTS gate_p XMTSD gate_n} {
    lassign [columns $inst] c0 c1 c2
    foreach cx [list $c0 $c2] {vwire metal2 $cx [tap_column $inst $cx] $y_bb}
    gate_rise $c1 [tap_column $inst $c1] $gate_net
}
vwire metal2 -1.6 [tap_gate XMTS -1.6] [expr {$g - 1.1}]
via via2 -1.6 [expr {$g - 1.1}]
vwire metal2 1.6 [tap_gate XMTSD 1.6] [expr {$g - 1.7}]
stack 1.6 [expr {$g - 1.7}] 2 5

# hold switches: bb on the inner column, the gate on the outer one
foreach {inst gate_net} {XMTHD gate_n XMTH gate_p} {
    lassign [lsort -real -command [list closer 0] [columns $inst]] inner far
    vwire metal2 $inner [tap_column $inst $inner] $y_bb
    gate_rise $far [tap_column $inst $far] $gate_net
}
vwire metal2 -5.6 [tap_gate XMTHD -5.0 -0.6] [expr {$g - 2.4}]
stack -5.6 [expr {$g - 2.4}] 2 5
set y_tie_inv [tap_gate XMTH 5.0 0.6]
via via2 5.6 $y_tie_inv

# tie inverter: drains down to tie_inv, sources up to the taps
foreach {inst jog} {XMTIP 0.6 XMTIN 0.6} {
    lassign [columns $inst] drain source
    vwire metal2 $drain [tap_column $inst $drain] $y_tie_inv
    via via2 $drain $y_tie_inv
    vwire metal2 $source [tap_column $inst $source] $y_tie_tap
    via via1 $source $y_tie_tap
    set x [expr {[dict get $::term($inst) x] + $jog}]
    vwire metal2 $x [tap_gate $inst [dict get $::term($inst) x] $jog] [expr {$g - 1.1}]
    via via2 $x [expr {$g - 1.1}]
}
hwire metal3 $y_tie_inv 5.6 [lindex [columns XMTIN] 0]
hwire metal3 [expr {$g - 1.1}] -1.6 11.6
label_net tie metal3 11.6 [expr {$g - 1.1}]
hwire metal3 $y_gate_n [lindex [columns XMTHD] 0] -3.6
rect nwell -6.8 [expr {$y_tie - 2.6}] 9.6 [expr {$y_tie_tap + 0.7}]
taps pmos -6.0 8.9 $y_tie_tap
taps nmos 10.4 11.8 $y_tie_tap

# bb straps, with the junction feeds at their outer ends
hwire metal2 $y_bb -14.0 [lindex [columns XMTS] 2]
hwire metal2 $y_bb [lindex [columns XMTSD] 2] 14.0
foreach {inst x net} {XR1 -14.0 ibias_p XR2 14.0 ibias_n} {
    lassign [rppd $inst $x [expr {$y_bb + 2.6}]] top bottom
    vwire metal2 $x $bottom $y_bb
    label_net $net metal2 $x $top
}

# Junction pair: pumped and replica side by side, same orientation
set y_pair [expr {$y_bb - 5.0}]
foreach {inst x bb rf emitter} {XQ1 -4.245 bb_p rf_p em_p XQ2 5.245 bb_n rf_n vss} {
    place npn13G2 $inst $x $y_pair
    set xc [expr {$x - 0.5}]
    rect metal1 [expr {$xc - 0.15}] [expr {$y_pair + 1.13}] [expr {$xc + 0.15}] [expr {$y_pair + 4.35}]
    via via1 $xc [expr {$y_pair + 4.2}]
    vwire metal2 $xc [expr {$y_pair + 4.2}] $y_bb
    rect metal1 [expr {$xc - 0.15}] [expr {$y_pair - 1.14}] [expr {$xc + 0.15}] [expr {$y_pair - 4.05}]
    via via1 $xc [expr {$y_pair - 3.9}]
    vwire metal2 $xc [expr {$y_pair - 3.9}] [expr {$y_pair - 5.6}]
    label_net $rf metal2 $xc [expr {$y_pair - 5.6}]
    vwire metal2 [expr {$x + 0.5}] $y_pair [expr {$y_pair - 5.6}]
}
label_net em_p metal2 -3.745 [expr {$y_pair - 5.6}]
via via1 5.745 [expr {$y_pair - 4.6}]
foreach x {-8.5 0.5 9.5} {
    vwire metal1 $x [expr {$y_pair - 3.0}] [expr {$y_pair + 3.5}] 0.6
    vwire psd $x [expr {$y_pair - 3.0}] [expr {$y_pair + 3.5}] 0.6
    vwire psc $x [expr {$y_pair - 2.9}] [expr {$y_pair + 3.4}] 0.3
}
hwire metal1 [expr {$y_pair - 4.6}] -8.5 9.5 0.6
foreach x {-8.5 0.5 9.5} {vwire metal1 $x [expr {$y_pair - 4.6}] [expr {$y_pair - 3.0}] 0.6}

# Trim DAC switches
# The trim_p switches stand in one row and the trim_n switches in a row
# above, each bit's pair on the same x, so their unit sources share Metal3
# risers. The pedestal sinks start the rows. Each row's trim strip runs
# over the row itself, just clear of the source pads, so the drain risers
# are 0.6 um long.
set y_sw_p -2.2
set y_sw_n 2.6
set y_strip_p -1.4
set y_strip_n 3.4
set y_units 5.4
set switch_x {XMSP5 XMSN5 unit5 23.3 XMSP4 XMSN4 unit4 27.2 XMSP3 XMSN3 unit3 29.6
    XMSP2 XMSN2 unit2 31.4 XMSP1 XMSN1 unit1 33.2 XMSP0 XMSN0 unit0 35.0
    XMSRD XMSRN unit_round 36.8}
mos XMPEDP sg13_lv_nmos 17.0 $y_sw_p bottom 30
mos XMPEDN sg13_lv_nmos 17.0 $y_sw_n bottom 30
foreach {p n unit x} $switch_x {
    mos $p sg13_lv_pmos $x $y_sw_p bottom 30
    mos $n sg13_lv_pmos $x $y_sw_n bottom 30
}
foreach {p n unit x} [concat {XMPEDP XMPEDN vss 17.0} $switch_x] {
    foreach cx [columns $p even] {vwire metal2 $cx [tap_column $p $cx] $y_strip_p}
    foreach cx [columns $n even] {vwire metal2 $cx [tap_column $n $cx] $y_strip_n}
    set sources [columns $p odd]
    foreach cx $sources {
        stack $cx [tap_column $p $cx] 1 3
        stack $cx [tap_column $n $cx] 1 3
        vwire metal3 $cx [expr {[column_y $p] + 0.1}] $y_units
        via via3 $cx $y_units
        pad metal4 $cx $y_units
    }
    hwire metal4 $y_units [tcl::mathfunc::min {*}$sources] [tcl::mathfunc::max {*}$sources]
    set unit_x($unit) [lindex $sources 0]
}
set last_p [lindex [columns XMSP0 even] 0]
hwire metal2 $y_strip_p [lindex [columns XMPEDP even] 0] $last_p
hwire metal2 $y_strip_n [lindex [columns XMPEDN even] 0] [lindex [columns XMSRN even] 0]
vwire metal2 12.8 0 $y_strip_p
hwire metal2 $y_strip_p 12.8 [lindex [columns XMPEDP even] 0]
vwire metal5 12.8 $y_trim_n $y_strip_n
stack 12.8 $y_strip_n 2 5
hwire metal2 $y_strip_n 12.8 [lindex [columns XMPEDN even] 0]
label_net trim_p metal2 14.0 $y_strip_p
label_net trim_n metal2 14.0 $y_strip_n
set x_dump [lindex [columns XMSRD even] 0]
hwire metal2 $y_strip_p $x_dump 38.6
rect nwell 20.6 -6.7 39.3 [expr {$y_strip_n + 0.8}]
taps nmos 13.4 16.4 -4.9

# Switch gates
# The trim_p row's gates drop to Metal3 jogs over the gate drivers; the
# trim_n row's gates turn out beside their switch and come down on Metal5.
foreach {p n unit x} [concat {XMPEDP XMPEDN vss 17.0} $switch_x] {
    set x_tap [expr {$p eq "XMPEDP" ? $x - 2.0 : $x}]
    set gate_pad($p) [list $x_tap [tap_gate $p $x_tap]]
    set x_pad [expr {[lindex [columns $n] 0] - 0.6}]
    set y_pad [tap_gate $n $x [expr {$x_pad - $x}]]
    stack $x_pad $y_pad 2 5
    set gate_pad($n) [list $x_pad $y_pad]
}

# Gate drivers
# Each bit has two inverters, code to code_inv and code_inv to code_buf,
# PMOS over NMOS with the gates joined between them. The NMOS sources sit on
# gate_on. Bits run left to right as the switches do.
set y_inv_p -8.7
set y_inv_n -10.9
set y_input -9.9
set y_nwell_tap -7.3
set y_gate_on -12.0
set bits {code5 code4 code3 code2 code1 code0 round}
foreach bit $bits i {0 1 2 3 4 5 6} {
    set x0 [expr {19.0 + 3.0 * $i}]
    foreach k {0 1} {
        set x [expr {$x0 + 1.5 * $k}]
        set pmos XMIP$i$k
        set nmos XMIN$i$k
        mos $pmos sg13_lv_pmos $x $y_inv_p bottom
        mos $nmos sg13_lv_nmos $x $y_inv_n top
        rect metal1 [expr {$x - 0.15}] [gate_y $nmos] [expr {$x + 0.15}] [gate_y $pmos]
        rect metal1 [expr {$x - 0.15}] [expr {$y_input - 0.15}] [expr {$x + 0.75}] [expr {$y_input + 0.15}]
        via via1 [expr {$x + 0.55}] $y_input
        pad metal2 [expr {$x + 0.55}] $y_input
        lassign [columns $pmos] drain source
        set y_high [tap_column $pmos $drain]
        set y_low [tap_column $nmos $drain]
        vwire metal2 $drain $y_high $y_low
        rect metal1 [expr {$source - 0.13}] [column_y $pmos] [expr {$source + 0.13}] $y_nwell_tap
        rect metal1 [expr {$source - 0.13}] $y_gate_on [expr {$source + 0.13}] [column_y $nmos]
        set out($i$k) [list $drain $y_high $y_low]
    }

    # code in on Metal3 from below, code_inv across to the second gate on Metal4
    set x [expr {$x0 + 0.55}]
    via via2 $x $y_input
    vwire metal3 $x $y_input -17.5
    label_net $bit metal3 $x -17.5
    lassign $out(${i}0) x_inv
    stack $x_inv $y_input 2 4
    hwire metal4 $y_input $x_inv [expr {$x0 + 2.05}]
    stack [expr {$x0 + 2.05}] $y_input 2 4

    # code_inv (code_buf for the rounding dump) up to the trim_p row's gate
    # on a Metal3 jog, the other output down to a Metal5 jog and up to the
    # trim_n row's gate
    lassign [lrange $switch_x [expr {4 * $i}] [expr {4 * $i + 1}]] p n
    lassign [list ${i}0 ${i}1] up down
    if {$bit eq "round"} {lassign [list $down $up] up down}
    set y_jog [expr {-4.2 - 0.42 * $i}]
    lassign $out($up) x_drv y_drv
    lassign $gate_pad($p) x_gate y_gate
    vwire metal2 $x_drv $y_drv $y_jog
    via via2 $x_drv $y_jog
    hwire metal3 $y_jog $x_drv $x_gate
    via via2 $x_gate $y_jog
    vwire metal2 $x_gate $y_jog $y_gate
    set y_jog [expr {-13.8 - 0.42 * $i}]
    lassign $out($down) x_drv y_drv y_low
    lassign $gate_pad($n) x_gate y_gate
    vwire metal2 $x_drv $y_low $y_jog
    stack $x_drv $y_jog 2 5
    hwire metal5 $y_jog $x_drv $x_gate
    vwire metal5 $x_gate $y_jog $y_gate
}
rect nwell 17.9 -9.9 39.3 -6.7
taps pmos 18.5 38.6 $y_nwell_tap
hwire metal1 $y_gate_on 18.5 46.8 0.4
taps nmos 18.5 38.6 -12.9

# DAC unit array
# 64 units, four reference and four pedestal mirror devices in an 8 x 10
# grid, common centroid about its middle, in a ring of dummies. Each bit
# takes whole columns where it can (unit5 the outer four, unit4 the next
# two), so its drains meet on vertical Metal4 lanes, and the lanes meet on
# Metal5 links under the array. The gates run along each row in Metal1 to
# the ibias_dac line on the left, the sources rise on Metal2 to the well taps.
# The eight lanes of the two middle columns are spread 1.3 um apart over
# both columns, the long unit3 lanes outermost, because side by side at
# 0.6 um they coupled unit1, unit2 and unit3 by several fF each.
set unit_map {
    {-   -   REF PC  PC  REF -   -  }
    {U5  U5  U4  U3  U3  U4  U5  U5 }
    {U5  U5  U4  U3  U3  U4  U5  U5 }
    {U5  U5  U4  U2  U2  U4  U5  U5 }
    {U5  U5  U4  U1  UR  U4  U5  U5 }
    {U5  U5  U4  U0  U1  U4  U5  U5 }
    {U5  U5  U4  U2  U2  U4  U5  U5 }
    {U5  U5  U4  U3  U3  U4  U5  U5 }
    {U5  U5  U4  U3  U3  U4  U5  U5 }
    {-   -   PC  REF REF PC  -   -  }
}
set unit_devices {U5 XMU5 U4 XMU4 U3 XMU3 U2 XMU2 U1 XMU1 U0 XMU0 UR XMUR REF XMREF PC XMPC}
set unit_nets {U5 unit5 U4 unit4 U3 unit3 U2 unit2 U1 unit1 U0 unit0 UR unit_round}
set lane_offset {3 {U3 -2.6 U0 -1.3 U2 0 U1 1.3} 4 {U1 -1.3 UR 0 U2 1.3 U3 2.6}}

# Links 1 um apart, the upper three between the array's bottom tap and its
# first row. A lane that passes within 0.4 um of another bit's riser
# (unit3 by unit2's, unit1 by unit_round's, unit0 by unit1's, unit5 by
# unit4's) ends on a link above that riser's.
set y_link {U4 6.4 U2 7.4 UR 8.4 U1 9.4 U3 11.4 U0 12.4 U5 13.4}
set x_array 24.0
set y_array 17.7
set pitch_x 3.9
set pitch_y 4.3
set x_ibias 18.2

foreach row $unit_map r {0 1 2 3 4 5 6 7 8 9} {
    set y [expr {$y_array + $r * $pitch_y}]
    set real {}
    foreach code $row c {0 1 2 3 4 5 6 7} {
        set x [expr {$x_array + $c * $pitch_x}]
        if {$code eq "-"} continue
        set base [dict get $unit_devices $code]
        if {[dict exists $::sizes $base]} {
            set inst $base
        } else {
            set inst "$base\[[expr {[incr count($code)] - 1}]\]"
        }
        mos $inst sg13_lv_pmos $x $y top 30
        lassign [columns $inst] xd xs
        set vy [tap_column $inst $xd]
        lappend real $x
        set gy [gate_y $inst]
        switch $code {
            REF {
                vwire metal2 $xd $vy $gy
                pad metal1 $xd $gy 0.3
                via via1 $xd $gy
            }
            PC {
                via via2 $xd $vy
                pad metal2 $xd $vy
                hwire metal3 $vy $xd 57.6
            }
            default {
                set lane $xd
                if {[dict exists $lane_offset $c $code]} {
                    set lane [expr {$xd + [dict get $lane_offset $c $code]}]
                }
                stack $xd $vy 1 3
                pad metal3 $xd $vy
                hwire metal3 $vy $xd $lane
                via via3 $lane $vy
                dict set lanes $code $lane $vy
            }
        }
        rect metal1 [expr {$xs - 0.13}] [expr {$vy - 0.2}] [expr {$xs + 0.13}] [expr {$vy + 0.2}]
        via via1 $xs $vy
    }
    hwire metal1 $gy $x_ibias [expr {[lindex $real end] + 0.2}] 0.16
    pad metal1 $x_ibias $gy 0.3
    via via1 $x_ibias $gy
    set row_gate($r) $gy
}

# dummy ring: the unit's gate in plain poly
set w_unit [size_of XMU0 w]
for {set r -1} {$r <= 10} {incr r} {
    for {set c -1} {$c <= 8} {incr c} {
        set code [expr {$r < 0 || $r > 9 || $c < 0 || $c > 7 ? "-" : [lindex $unit_map $r $c]}]
        if {$code ne "-"} continue
        set x [expr {$x_array + $c * $pitch_x}]
        set y [expr {$y_array + $r * $pitch_y - 0.095}]
        rect poly [expr {$x - 0.9}] [expr {$y - $w_unit / 2.0 - 0.18}] [expr {$x + 0.9}] [expr {$y + $w_unit / 2.0 + 0.18}]
    }
}

# lanes down to their links, links over to the switches' unit risers
dict for {code xs} $lanes {
    set net [dict get $unit_nets $code]
    set yl [dict get $y_link $code]
    dict for {lane ys} $xs {
        vwire metal4 $lane $yl $ys
        via via4 $lane $yl
    }
    set ends [concat [dict keys $xs] $unit_x($net)]
    hwire metal5 $yl [tcl::mathfunc::min {*}$ends] [tcl::mathfunc::max {*}$ends]
    vwire metal4 $unit_x($net) $y_units $yl
    via via4 $unit_x($net) $yl
}

# ibias_dac line, well taps and the sources' Metal2
set y_bottom_tap [expr {$y_array - 2 * $pitch_y + 1.2}]
set y_top_tap [expr {$y_array + 11 * $pitch_y - 1.2}]
vwire metal2 $x_ibias $row_gate(0) $row_gate(9)
label_net ibias_dac metal2 $x_ibias $row_gate(0)
foreach y [list $y_bottom_tap $y_top_tap] {taps pmos 17.2 56.6 $y}
foreach x {17.2 56.6} {
    vwire metal1 $x $y_bottom_tap $y_top_tap 0.6
    vwire nsd $x $y_bottom_tap $y_top_tap 0.6
    vwire nsc $x [expr {$y_bottom_tap + 0.4}] [expr {$y_top_tap - 0.4}] 0.3
}
for {set c 0} {$c <= 7} {incr c} {
    set xs [expr {$x_array + $c * $pitch_x + 1.09}]
    vwire metal2 $xs $y_bottom_tap $y_top_tap
    foreach y [list $y_bottom_tap $y_top_tap] {via via1 $xs $y}
}
rect nwell 16.4 [expr {$y_bottom_tap - 0.8}] 57.4 [expr {$y_top_tap + 0.8}]

# Pedestal and gate_on bias
# sink_ref comes from the array's pedestal mirrors to the pedestal sinks,
# the gate_on sink and its diode.
lassign $gate_pad(XMPEDP) x y
stack $x $y 2 5
hwire metal5 $y 13.64 $x
set y_bias_row -19.5
set y_sink -18.385
mos XMNG sg13_lv_nmos 25.0 $y_bias_row top
mos XMNR sg13_lv_nmos 33.0 $y_bias_row top
foreach cx [columns XMNG even] {
    vwire metal2 $cx [tap_column XMNG $cx] $y_gate_on
    via via1 $cx $y_gate_on
}
set y_tap_bias [expr {[column_y XMNG] - 1.3}]
foreach inst {XMNG XMNR} {
    foreach cx [columns $inst odd] {
        rect metal1 [expr {$cx - 0.13}] $y_tap_bias [expr {$cx + 0.13}] [column_y $inst]
    }
}
taps nmos 15.6 34.2 $y_tap_bias
set gx [lindex [columns XMNG odd] 0]
stack $gx [tap_gate XMNG $gx] 2 4
lassign [columns XMNR] dx
rect metal1 [expr {$dx - 0.13}] [column_y XMNR] 33.0 [expr {[gate_y XMNR] + 0.08}]
vwire metal2 $dx [tap_column XMNR $dx] $y_sink
stack $dx $y_sink 2 4
hwire metal4 $y_sink 13.64 57.6
vwire metal5 13.64 [lindex $gate_pad(XMPEDN) 1] $y_sink
via via4 13.64 $y_sink
foreach r {0 9} {
    set y [expr {$y_array + $r * $pitch_y - 0.095 - 0.1}]
    via via3 57.6 $y
}
vwire metal4 57.6 $y_sink [expr {$y_array + 9 * $pitch_y - 0.195}]

mos XMPG sg13_lv_pmos 42.0 $y_inv_p bottom
foreach cx [columns XMPG even] {
    vwire metal2 $cx [tap_column XMPG $cx] $y_gate_on
    via via1 $cx $y_gate_on
}
foreach cx [columns XMPG odd] {
    rect metal1 [expr {$cx - 0.13}] [column_y XMPG] [expr {$cx + 0.13}] $y_nwell_tap
}
tap_gate XMPG 42.0
rect nwell 39.3 -9.9 45.5 -6.7
taps pmos 39.3 44.9 $y_nwell_tap

cmim XCGON 46.5 -21.0
vwire metal4 46.5 [cap_top 46.5 -21.0 -15.6] $y_gate_on
stack 46.5 $y_gate_on 1 4
vwire metal5 46.5 -25.0 -27.0

cmim XCREF 0 19.5
set y4 [cap_top 0 19.5 25.9]
hwire metal4 $y4 0 $x_ibias
stack $x_ibias $y4 2 4
hwire metal5 19.5 -17.0 -5.0

# Supplies
# vdd and vss rails run up the left edge on Metal4; vdd crosses to the array
# on Metal5 over the tails, vss to the right half on Metal5 under the pair.
vwire metal4 -17.0 [expr {$g - 2.4}] 28.0 0.6
vwire metal4 -16.0 -27.0 [expr {$y_tap + 0.0}] 0.6
label_net vdd metal4 -17.0 28.0
label_net vss metal4 -16.0 -27.0
hwire metal3 $y_vdd_amp -17.0 -10.6
via via3 -17.0 $y_vdd_amp
hwire metal1 $y_tie_tap -17.0 -6.0 0.6
stack -17.0 $y_tie_tap 1 4
hwire metal5 [expr {$g - 2.4}] -17.0 -5.6
via via4 -17.0 [expr {$g - 2.4}]
via via4 -17.0 19.5
hwire metal5 28.0 -17.0 17.2
via via4 -17.0 28.0
stack 17.2 28.0 1 5

hwire metal5 [expr {$g - 1.7}] -16.0 1.6
via via4 -16.0 [expr {$g - 1.7}]
foreach y [list [expr {$y_pair - 4.6}] -5.6 15.705 19.705] {
    stack -16.0 $y 1 4
}
hwire metal1 [expr {$y_pair - 4.6}] -16.0 -8.5 0.6
hwire metal1 -5.6 -16.0 -11.4 0.6
foreach y {15.705 19.705} {hwire metal1 $y -16.0 -9.0 0.6}
vwire metal1 11.5 $y_tie_tap -5.6 0.6
hwire metal5 -27.0 -16.0 46.5
via via4 -16.0 -27.0
vwire metal1 15.6 -4.9 $y_tap_bias 0.6
hwire metal1 -12.9 15.6 18.5 0.6
stack 15.6 $y_tap_bias 1 5
vwire metal5 15.6 $y_tap_bias -27.0
vwire metal4 15.62 $y_units -4.9
stack 15.62 -4.9 1 4
stack 38.6 $y_strip_p 2 5
vwire metal5 38.6 $y_strip_p -12.9
stack 38.6 -12.9 1 5
vwire metal5 16.8 -7.3 $y_bottom_tap
stack 16.8 -7.3 1 5
stack 16.8 $y_bottom_tap 1 5
hwire metal1 -7.3 16.8 18.5 0.6
hwire metal1 $y_bottom_tap 16.8 17.2 0.6

# Ports on the fast nets
label_net out_p metal2 0 $y_out
label_net out_n metal5 0 $y_out_n
label_net bb_p metal2 -8.0 $y_bb
label_net bb_n metal2 8.0 $y_bb

paint_cuts
save mt_core
gds write $::env(LAYOUT_GDS)
quit -noprompt
