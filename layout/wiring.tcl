# Placement and wiring helpers for layout/mt_core.tcl
#
# Every row owns horizontal bands of Metal3 tracks, one net a band, above and
# below its devices. Terminals reach their band on a Metal2 riser (Metal1 for
# gates and taps), and every net's tracks meet on Metal4 trunks, placed over
# the rows or in the channels beside them.

set grid 0.005
set level_pitch 0.45
set supply_width 2.0
set blank 2
set cell_gap 0.5
set pair_gap 1.2

array set trunk_x {}
array set power {vdd 1 vss 1}
array set quiet {trim_p 1 trim_n 1 out_p 1 out_n 1 bb_p 1 bb_n 1 gate_p 1 gate_n 1
    ibias_p 1 ibias_n 1 rf_p 1 rf_n 1 em_p 1 unit5 1}
set tracks {}
set vias {}
set metal4 {}
set plates {}

# Numbers and painting

proc snap {value} {
    return [format %.3f [expr {round($value / $::grid) * $::grid}]]
}

proc top_box {} {
    units microns
    box values 0 0 0 0
}

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}

proc hwire {layer y x1 x2 width} {
    set h [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $h}] $x2 [expr {$y + $h}]
}

proc vwire {layer x y1 y2 width} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] $y1 [expr {$x + $h}] $y2
}

# Cuts are painted last, over the metal around them
proc via {kind x y {size 0.2}} {
    lappend ::vias [list $kind $x $y $size]
}

proc paint_vias {} {
    foreach v $::vias {
        lassign $v kind x y size
        set h [expr {$size / 2.0}]
        rect $kind [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    }
}

# Netlist sizes

proc value {text} {
    set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
    if {[regexp {^([-0-9.e+]+)([fpnum]?)$} $text -> number unit]} {
        if {$unit eq ""} {return [expr {double($number)}]}
        return [expr {$number * [dict get $scale $unit]}]
    }
    error "unreadable value $text"
}

proc read_netlist {file} {
    set sizes {}
    set handle [open $file]
    foreach line [split [read $handle] \n] {
        if {![regexp -nocase {^x} $line]} continue
        set fields [regexp -all -inline {\S+} $line]
        set params {}
        set nodes {}
        foreach field [lrange $fields 1 end] {
            if {[regexp {^(\w+)=(.*)$} $field -> key text]} {
                dict set params $key [value $text]
            } else {
                lappend nodes $field
            }
        }
        dict set params model [lindex $nodes end]
        dict set params nodes [lrange $nodes 0 end-1]
        dict set sizes [lindex $fields 0] $params
    }
    close $handle
    return $sizes
}

# An instance name with /a or /b is one half of the schematic device
proc size_of {inst} {
    set base [lindex [split $inst /] 0]
    if {![dict exists $::sizes $base]} {error "no device $base in the netlists"}
    set params [dict get $::sizes $base]
    dict set params half [expr {[string first / $inst] >= 0}]
    return $params
}

# Device cells

proc make_cell {name type params} {
    if {[lsearch [cellname list allcells] $name] >= 0} {return $name}
    set p [magic::gencell_defaults $type sg13g2 $params]
    set p [sg13g2::${type}_check $p]
    load $name -silent
    top_box
    sg13g2::${type}_draw $p
    property library sg13g2
    property gencell $type
    property parameters $p
    set info [dict create]
    select top cell
    dict set info bbox [box values]
    top_box
    set index [port first]
    while {$index >= 0} {
        set label [port $index name]
        findlabel $label
        lassign [box values] lx ly
        dict lappend info ports [list $label $lx $ly]
        set index [port $index next]
    }
    set ::cellinfo($name) $info
    load mt_core -silent
    top_box
    return $name
}

proc cell_name {args} {
    return [string map {. p} [join $args _]]
}

# via is the share of each contact column under Metal2, in percent; rows
# keep it short so that drain and source columns couple less
proc mos_cell {model wf l nf {via 20}} {
    set wf [snap $wf]
    set name [cell_name $model $wf $l $nf $via]
    make_cell $name $model [dict create w $wf l $l nf $nf guard 0 topc 1 \
        botc 0 conn_gates 1 viagate 0 viasrc $via viadrn $via full_metal 1]
    # Columns from the first two labels; the last column carries none
    set ports [dict get $::cellinfo($name) ports]
    set columns {}
    set gate_y {}
    foreach p $ports {
        lassign $p label px py
        if {[string match G* $label]} {set gate_y $py} else {lappend columns [list $px $py]}
    }
    set columns [lsort -real -index 0 $columns]
    lassign [lindex $columns 0] x0 column_y
    set pitch [expr {[lindex $columns 1 0] - $x0}]
    set xs {}
    for {set k 0} {$k <= $nf} {incr k} {lappend xs [expr {$x0 + $k * $pitch}]}
    dict set ::cellinfo($name) columns $xs
    dict set ::cellinfo($name) column_y $column_y
    dict set ::cellinfo($name) gate_y $gate_y
    dict set ::cellinfo($name) width $wf
    dict set ::cellinfo($name) length $l
    return $name
}

proc place {cell inst x y {flip 0}} {
    lassign [dict get $::cellinfo($cell) bbox] bx1 by1 bx2 by2
    set low [expr {$flip ? -$by2 : $by1}]
    box values [snap [expr {$x + $bx1}]]um [snap [expr {$y + $low}]]um \
        [snap [expr {$x + $bx1}]]um [snap [expr {$y + $low}]]um
    if {$flip} {getcell $cell v} else {getcell $cell}
    identify [string map {/ _} $inst]
    top_box
}

# Trunks and tracks

proc add_trunk {net x} {
    lappend ::trunk_x($net) $x
}

proc trunk_width {net} {
    return [expr {[info exists ::power($net)] ? $::supply_width : 0.3}]
}

# A channel of trunks from start outwards (dir 1 to the right, -1 to the left)
proc channel {start dir nets {gap 0.3}} {
    set edge $start
    foreach net $nets {
        set w [trunk_width $net]
        add_trunk $net [expr {$edge + $dir * $w / 2.0}]
        set edge [expr {$edge + $dir * ($w + $gap)}]
    }
    set ::channel_edge($dir) $edge
}

set xmax 0.0
proc reach {x} {
    set ::xmax [expr {max($::xmax, $x)}]
}

set xmin -1.0
proc reach_left {x} {
    set ::xmin [expr {min($::xmin, $x)}]
}

proc closer {x a b} {
    return [expr {abs($a - $x) < abs($b - $x) ? -1 : (abs($a - $x) > abs($b - $x) ? 1 : 0)}]
}

proc nearest_trunk {net x} {
    if {![info exists ::trunk_x($net)]} {error "net $net has no trunk"}
    set best {}
    foreach t $::trunk_x($net) {
        if {$best eq "" || abs($t - $x) < abs($best - $x)} {set best $t}
    }
    return $best
}

# A track joins the one trunk of its net nearest to it; a link track joins
# every trunk of its net that it spans
proc track {net y xs {link 0} {layer metal3}} {
    lappend ::tracks [list $net $y $xs $link $layer]
}

# Terminals: {net x y kind} with kind m2 (riser on Metal2), m1 (riser on
# Metal1 from a gate or tap) or m4 (riser on Metal4 from a capacitor plate).
proc riser {net x y level kind} {
    set end [expr {$level > $y ? $level + 0.15 : $level - 0.15}]
    switch $kind {
        m2 {
            vwire metal2 $x $y $end 0.2
            via via2 $x $level
        }
        cut {
            # from the far end of a contact column: a cut there, the riser
            # starting just behind it
            set back [expr {$level > $y ? $y - 0.15 : $y + 0.15}]
            vwire metal2 $x $back $end 0.2
            via via1 $x $y
            via via2 $x $level
        }
        m1 {
            vwire metal1 $x $y $end 0.3
            rect metal2 [expr {$x - 0.2}] [expr {$level - 0.2}] [expr {$x + 0.2}] [expr {$level + 0.2}]
            via via1 $x $level
            via via2 $x $level
        }
        m4 {
            vwire metal4 $x $y $end 0.3
            lappend ::metal4 [list $net [expr {$x - 0.2}] [expr {min($y, $end) - 0.2}] \
                [expr {$x + 0.2}] [expr {max($y, $end) + 0.2}]]
            via via3 $x $level
        }
    }
}

# Bands: a list of groups, each a list of terminals; returns the levels
# used. dir is 1 above the devices, -1 below.
proc bands {start dir groups} {
    set level $start
    set used 0
    foreach group $groups {
        set order {}
        foreach t $group {
            set net [lindex $t 0]
            if {[lsearch $order $net] < 0} {lappend order $net}
        }
        foreach net $order {
            set xs {}
            foreach t $group {
                lassign $t tnet x y kind
                if {$tnet ne $net} continue
                riser $net $x $y $level $kind
                lappend xs $x
            }
            track $net $level $xs
            set level [expr {$level + $dir * $::level_pitch}]
            incr used
            # a free level beside each signal track of the fast path
            if {[info exists ::quiet($net)]} {
                set level [expr {$level + $dir * $::blank * $::level_pitch}]
                incr used $::blank
            }
        }
        set level [expr {$level + $dir * 0.2}]
    }
    return $used
}

proc count_nets {groups} {
    set n 0
    foreach group $groups {
        set order {}
        foreach t $group {
            set net [lindex $t 0]
            if {[lsearch $order $net] < 0} {lappend order $net}
        }
        incr n [llength $order]
        foreach net $order {
            if {[info exists ::quiet($net)]} {incr n $::blank}
        }
    }
    return $n
}

# Tap strips: substrate (psd) under NMOS, well (nsd) under PMOS
proc tap_strip {kind x1 x2 y} {
    if {$kind eq "nmos"} {set diff psd; set cont psc} else {set diff nsd; set cont nsc}
    hwire metal1 $y $x1 $x2 0.6
    hwire $diff $y $x1 $x2 0.6
    hwire $cont $y [expr {$x1 + 0.1}] [expr {$x2 - 0.1}] 0.3
}

# A dummy takes the size of the nearest device, the next one first
proc neighbour {items i} {
    set count [llength $items]
    for {set j $i} {$j < $count} {incr j} {
        if {[lindex $items $j] ne "dummy"} {return $j}
    }
    for {set j $i} {$j >= 0} {incr j -1} {
        if {[lindex $items $j] ne "dummy"} {return $j}
    }
    error "a row of dummies only"
}

# A MOS dummy is its gate fingers in plain poly, left floating like the
# resistor dummies. Drawn as transistors they would be simulated in every
# run of the extracted core, at a quarter of its CPU time, to no effect.
proc dummy_poly {cell origin ydev sign} {
    set info $::cellinfo($cell)
    set columns [dict get $info columns]
    set cy [expr {$ydev + $sign * [dict get $info column_y]}]
    set length [dict get $info length]
    # short stripes grow to the minimum poly area of 0.09 um2
    set half [expr {max([dict get $info width] / 2.0 + 0.18, 0.05 / $length)}]
    for {set k 0} {$k < [llength $columns] - 1} {incr k} {
        set gx [expr {([lindex $columns $k] + [lindex $columns $k+1]) / 2.0}]
        rect poly [expr {$origin + $gx - $length / 2.0}] [expr {$cy - $half}] \
            [expr {$origin + $gx + $length / 2.0}] [expr {$cy + $half}]
    }
}

# MOS rows. Drains rise to bands above the devices and sources drop to
# bands below. Gates go above the drains, or with flip (cells upside down)
# below the sources, which leaves the drain bands on top of the row.

proc mos_row {y0 kind items {flip 0} {caps {}} {x0 0.0}} {
    set model [expr {$kind eq "nmos" ? "sg13_lv_nmos" : "sg13_lv_pmos"}]
    set supply [expr {$kind eq "nmos" ? "vss" : "vdd"}]
    set sign [expr {$flip ? -1 : 1}]

    # cells
    set placed {}
    set count [llength $items]
    for {set i 0} {$i < $count} {incr i} {
        set item [lindex $items $i]
        if {$item eq "dummy"} {
            set j [neighbour $items $i]
            set p [size_of [lindex $items $j 0]]
            set nf [expr {[dict get $p ng] >= 2 ? 2 : 1}]
            set wf [expr {[dict get $p w] / [dict get $p ng] * 1e6}]
            set cell [mos_cell $model $wf [snap [expr {[dict get $p l] * 1e6}]] $nf]
            lappend placed [list dummy $cell {}]
        } else {
            set p [size_of [lindex $item 0]]
            set ng [expr {int([dict get $p ng])}]
            set nf [expr {[dict get $p half] ? $ng / 2 : $ng}]
            set wf [expr {[dict get $p w] / $ng * 1e6}]
            set via [expr {$wf >= 1.0 ? 0 : 20}]
            set cell [mos_cell $model $wf [snap [expr {[dict get $p l] * 1e6}]] $nf $via]
            lappend placed [list [lindex $item 0] $cell [lrange $item 1 3]]
        }
    }

    # x from the row's left end, diffusion centres on one line
    set x $x0
    reach_left [expr {$x0 - 1.0}]
    set low 0.0
    set high 0.0
    set xs {}
    set previous {}
    foreach entry $placed {
        lassign [dict get $::cellinfo([lindex $entry 1]) bbox] bx1 by1 bx2 by2
        if {$flip} {lassign [list [expr {-$by2}] [expr {-$by1}]] by1 by2}
        # two devices with different signal drains side by side keep apart
        set drain [lindex $entry 2 0]
        if {$previous ne "" && $drain ne "" && $drain ne $previous && [info exists ::quiet($drain)]} {
            set x [expr {$x + $::pair_gap - $::cell_gap}]
        }
        set previous $drain
        set origin [expr {$x - $bx1}]
        lappend xs $origin
        set x [expr {$origin + $bx2 + $::cell_gap}]
        set low [expr {min($low, $by1)}]
        set high [expr {max($high, $by2)}]
    }
    set right [expr {$x - $::cell_gap}]
    reach [expr {$right + 1.0}]

    # terminals, y relative to the diffusion centre line
    set sources {}
    set drains {}
    set gates {}
    foreach entry $placed origin $xs {
        lassign $entry inst cell nets
        if {$inst eq "dummy"} continue
        lassign $nets d g s
        set info $::cellinfo($cell)
        set cy [expr {$sign * [dict get $info column_y]}]
        # Wide fingers have no Metal2 along their columns, so a drain rises
        # from its column's far end and a source drops from the near one,
        # and the two kinds of column do not run side by side in Metal2.
        set reach [expr {[dict get $info width] >= 1.0 ? [dict get $info width] / 2.0 - 0.25 : 0.0}]
        set start [expr {$reach > 0 ? "cut" : "m2"}]
        set k 0
        foreach cx [dict get $info columns] {
            set tx [expr {$origin + $cx}]
            if {$k % 2 == 0} {
                lappend drains [list $d $tx [expr {$cy + $reach}] $start]
            } else {
                lappend sources [list $s $tx [expr {$cy - $reach}] $start]
            }
            incr k
        }
        set columns [dict get $info columns]
        set middle [expr {[llength $columns] / 2}]
        set gx [expr {$origin + ([lindex $columns $middle-1] + [lindex $columns $middle]) / 2.0}]
        lappend gates [list $g $gx [expr {$sign * [dict get $info gate_y]}] m1]
    }
    set taps [list [list $supply [expr {$x0 - 0.3}] 0 m1] [list $supply [expr {$right + 0.3}] 0 m1]]

    # bands and their heights
    if {$flip} {
        set lower [list $sources $gates]
        set upper [list [concat $drains $taps]]
    } else {
        set lower [list [concat $taps $sources]]
        set upper [list $drains $gates]
    }
    set nbelow [expr {[count_nets $lower] + [llength $lower] - 1}]
    set ybottom [expr {$y0 + 0.4 + ($nbelow - 1) * $::level_pitch}]
    if {$flip} {
        set ydev [expr {$ybottom + 0.8 - $low}]
        set ytap [expr {$ydev + $high + 0.8}]
        set ytop [expr {$ytap + 0.8}]
    } else {
        set ytap [expr {$ybottom + 0.8}]
        set ydev [expr {$ytap + 0.8 - $low}]
        set ytop [expr {$ydev + $high + 0.6}]
    }

    foreach entry $placed origin $xs {
        if {[lindex $entry 0] eq "dummy"} {
            dummy_poly [lindex $entry 1] $origin $ydev $sign
        } else {
            place [lindex $entry 1] [lindex $entry 0] $origin $ydev $flip
        }
    }
    tap_strip $kind [expr {$x0 - 0.6}] [expr {$right + 0.6}] $ytap
    if {$kind eq "pmos"} {
        rect nwell [expr {$x0 - 1.0}] [expr {min($ytap - 0.8, $ydev + $low)}] [expr {$right + 1.0}] \
            [expr {max($ytap + 0.8, $ydev + $high)}]
    }

    # Narrow devices: their contact pads alone are under the minimum areas
    foreach entry $placed origin $xs {
        lassign $entry inst cell
        if {$inst eq "dummy"} continue
        set info $::cellinfo($cell)
        set cy [expr {$ydev + $sign * [dict get $info column_y]}]
        foreach cx [dict get $info columns] {
            if {[dict get $info width] < 0.6} {
                rect metal1 [expr {$origin + $cx - 0.15}] [expr {$cy - $sign * 0.35}] \
                    [expr {$origin + $cx + 0.15}] [expr {$cy + $sign * 0.05}]
            }
        }
    }

    # absolute y
    foreach name {lower upper} {
        set groups {}
        foreach group [set $name] {
            set moved {}
            foreach t $group {
                lassign $t net tx ty kind
                set base [expr {$ty == 0 && $kind eq "m1" && [lsearch -exact $taps $t] >= 0 ? $ytap : $ydev + $ty}]
                lappend moved [list $net $tx $base $kind]
            }
            lappend groups $moved
        }
        set $name $groups
    }

    # MIM caps over the row, centred on its upper bands, each terminal
    # joining the band group that holds its net
    if {[llength $caps] > 0} {
        set levels [expr {[count_nets $upper] + [llength $upper] - 1}]
        set yc [expr {$ytop + ($levels - 1) * $::level_pitch / 2.0}]
        foreach item $caps xc [cap_places $caps 0.0] {
            foreach t [draw_cap $item $xc $yc] {
                set found 0
                foreach name {upper lower} {
                    for {set g 0} {$g < [llength [set $name]] && !$found} {incr g} {
                        if {[lsearch -index 0 [lindex [set $name] $g] [lindex $t 0]] >= 0} {
                            lset $name $g [concat [lindex [set $name] $g] [list $t]]
                            set found 1
                        }
                    }
                }
                if {!$found} {error "no band for [lindex $t 0] under [lindex $item 0]"}
            }
        }
    }

    bands $ybottom -1 $lower
    set n [bands $ytop 1 $upper]
    return [expr {$ytop + ($n + [llength $upper] - 1) * $::level_pitch + 0.6}]
}

proc cell_of {placed inst} {
    foreach entry $placed {
        if {[lindex $entry 0] eq $inst} {return [lindex $entry 1]}
    }
    error "no cell for $inst"
}

# Resistor rows: vertical rppd bars, first terminal on top

proc res_row {y0 items} {
    set placed {}
    set count [llength $items]
    for {set i 0} {$i < $count} {incr i} {
        set item [lindex $items $i]
        set j [neighbour $items $i]
        set p [size_of [lindex $items $j 0]]
        set w [expr {[dict get $p w] * 1e6}]
        if {[dict get $p half]} {set w [expr {$w / 2.0}]}
        set l [expr {[dict get $p l] * 1e6}]
        set cell [cell_name rppd [snap $w] [snap $l]]
        make_cell $cell rppd [dict create w [snap $w] l [snap $l] bar 0 guard 0]
        if {$item eq "dummy"} {
            lappend placed [list dummy $cell {} $w $l]
        } else {
            lappend placed [list [lindex $item 0] $cell [lrange $item 1 2] $w $l]
        }
    }

    set x 0.0
    set low 0.0
    set high 0.0
    set xs {}
    foreach entry $placed {
        lassign [dict get $::cellinfo([lindex $entry 1]) bbox] bx1 by1 bx2 by2
        set origin [expr {$x - $bx1}]
        lappend xs $origin
        set x [expr {$origin + $bx2 + 1.0}]
        reach $x
        set low [expr {min($low, $by1)}]
        set high [expr {max($high, $by2)}]
    }

    set upper {}
    set lower {}
    foreach entry $placed origin $xs {
        lassign $entry inst cell nets
        if {$inst eq "dummy"} continue
        foreach p [dict get $::cellinfo($cell) ports] {
            lassign $p label px py
            if {$label eq "R1"} {lappend upper [list [lindex $nets 0] [expr {$origin + $px}] $py m2]}
            if {$label eq "R2"} {lappend lower [list [lindex $nets 1] [expr {$origin + $px}] $py m2]}
        }
    }
    set nbelow [count_nets [list $lower]]
    set ybottom [expr {$y0 + 0.4 + ($nbelow - 1) * $::level_pitch}]
    set ydev [expr {$ybottom + 0.8 - $low}]
    set ytop [expr {$ydev + $high + 0.6}]

    foreach entry $placed origin $xs {
        lassign $entry inst cell nets w l
        if {$inst eq "dummy"} {
            # same bar in plain poly, left floating
            rect poly [expr {$origin - $w / 2.0}] [expr {$ydev - $l / 2.0}] \
                [expr {$origin + $w / 2.0}] [expr {$ydev + $l / 2.0}]
        } else {
            place $cell $inst $origin $ydev
        }
    }
    set shifted {}
    foreach t $upper {lassign $t net tx ty kind; lappend shifted [list $net $tx [expr {$ydev + $ty}] $kind]}
    set upper $shifted
    set shifted {}
    foreach t $lower {lassign $t net tx ty kind; lappend shifted [list $net $tx [expr {$ydev + $ty}] $kind]}
    set lower $shifted

    bands $ybottom -1 [list $lower]
    set n [bands $ytop 1 [list $upper]]
    return [expr {$ytop + $n * $::level_pitch + 0.6}]
}

# MIM rows: top plate out on TopMetal1 to the left, bottom plate tab to the
# right, both down to bands below on Metal4 risers

proc cap_cell {inst} {
    set p [size_of $inst]
    set s [snap [expr {[dict get $p w] * 1e6}]]
    set cell [cell_name cmim $s $s]
    make_cell $cell cap_cmim [dict create w $s l $s wmin 1.14 lmin 1.14]
    return [list $cell $s]
}

# Caps laid out from x: the place of each centre and the room they take
proc cap_places {items x} {
    set places {}
    foreach item $items {
        lassign [cap_cell [lindex $item 0]] cell s
        set xc [expr {$x + $s / 2.0 + 2.3}]
        lappend places $xc
        set x [expr {$xc + $s / 2.0 + 1.9 + 1.0}]
    }
    reach $x
    return $places
}

# One MIM: top plate out on TopMetal1 to a TopVia1 on the left, bottom plate
# tab to the right; returns the two Metal4 terminals
proc draw_cap {item xc yc} {
    lassign $item inst top bottom
    lassign [cap_cell $inst] cell s
    place $cell $inst $xc $yc
    set xv [expr {$xc - $s / 2.0 - 1.4}]
    rect metal6 [expr {$xv - 0.9}] [expr {$yc - 0.9}] $xc [expr {$yc + 0.9}]
    rect metal5 [expr {$xv - 0.5}] [expr {$yc - 1.2}] [expr {$xv + 0.5}] [expr {$yc + 0.5}]
    via via5 $xv $yc 0.62
    rect metal4 [expr {$xv - 0.2}] [expr {$yc - 1.1}] [expr {$xv + 0.2}] [expr {$yc - 0.7}]
    lappend ::metal4 [list $top [expr {$xv - 0.2}] [expr {$yc - 1.1}] [expr {$xv + 0.2}] [expr {$yc - 0.7}]]
    via via4 $xv [expr {$yc - 0.9}]

    set h [expr {$s / 2.0 + 0.6}]
    lappend ::plates [list $bottom [expr {$xc - $h}] [expr {$yc - $h}] [expr {$xc + $h}] [expr {$yc + $h}]]
    set xb [expr {$xc + $s / 2.0 + 1.4}]
    rect metal5 [expr {$xc + $s / 2.0 + 0.5}] [expr {$yc - 0.5}] [expr {$xb + 0.4}] [expr {$yc + 0.5}]
    rect metal4 [expr {$xb - 0.2}] [expr {$yc - 0.2}] [expr {$xb + 0.2}] [expr {$yc + 0.2}]
    lappend ::metal4 [list $bottom [expr {$xb - 0.2}] [expr {$yc - 0.2}] [expr {$xb + 0.2}] [expr {$yc + 0.2}]]
    via via4 $xb $yc
    return [list [list $top $xv [expr {$yc - 0.9}] m4] [list $bottom $xb $yc m4]]
}

proc cap_row {y0 items} {
    set places [cap_places $items 0.0]
    set half_max 0.0
    set terms {}
    foreach item $items xc $places {
        lassign [cap_cell [lindex $item 0]] cell s
        set half_max [expr {max($half_max, $s / 2.0 + 0.6)}]
        lappend terms [list [lindex $item 1] $xc 0 m4] [list [lindex $item 2] $xc 0 m4]
    }
    set nbelow [count_nets [list $terms]]
    set ybottom [expr {$y0 + 0.4 + ($nbelow - 1) * $::level_pitch}]
    set yc [expr {$ybottom + 1.6 + $half_max}]
    set lower {}
    foreach item $items xc $places {
        set lower [concat $lower [draw_cap $item $xc $yc]]
    }
    bands $ybottom -1 [list $lower]
    return [expr {$yc + $half_max + 1.0}]
}

# Junction pair: collector up, base and emitter down

proc npn_row {y0 items} {
    set cell npn13G2
    set ::cellinfo($cell) [dict create bbox {-3.35 -3.33 3.35 3.78}]
    set x 0.0
    set xs {}
    foreach item $items {
        set origin [expr {$x + 1.5 + 3.35}]
        lappend xs $origin
        set x [expr {$origin + 3.35 + 1.5}]
    }
    set right $x
    reach $right
    set upper {}
    set lower {}
    set taps {}
    foreach item $items origin $xs {
        lassign $item inst c b e
        lappend upper [list $c [expr {$origin - 0.5}] 1.13 m1]
        lappend lower [list $b [expr {$origin - 0.5}] -1.14 m1]
        lappend lower [list $e [expr {$origin + 0.5}] 0.0 m2]
    }
    set tap_x [list 0.6 [expr {($x + 0.0) / 2.0}] [expr {$right - 0.6}]]
    foreach tx $tap_x {lappend lower [list vss $tx -3.0 m1]}

    set nbelow [count_nets [list $lower]]
    set ybottom [expr {$y0 + 0.4 + ($nbelow - 1) * $::level_pitch}]
    set ydev [expr {$ybottom + 1.0 + 3.33}]
    set ytop [expr {$ydev + 3.78 + 0.6}]

    foreach item $items origin $xs {
        place $cell [lindex $item 0] $origin $ydev
    }
    foreach tx $tap_x {
        vwire metal1 $tx [expr {$ydev - 3.0}] [expr {$ydev + 3.5}] 0.6
        vwire psd $tx [expr {$ydev - 3.0}] [expr {$ydev + 3.5}] 0.6
        vwire psc $tx [expr {$ydev - 2.9}] [expr {$ydev + 3.4}] 0.3
    }
    set shifted {}
    foreach t $upper {lassign $t net tx ty kind; lappend shifted [list $net $tx [expr {$ydev + $ty}] $kind]}
    set upper $shifted
    set shifted {}
    foreach t $lower {lassign $t net tx ty kind; lappend shifted [list $net $tx [expr {$ydev + $ty}] $kind]}
    set lower $shifted

    bands $ybottom -1 [list $lower]
    set n [bands $ytop 1 [list $upper]]
    return [expr {$ytop + $n * $::level_pitch + 0.6}]
}

# DAC unit array: drains on Metal3 tracks through the bodies, sources on
# Metal2 columns to the well taps, gates on one Metal1 line a row

proc unit_array {y0 params map names places {gate_net ibias_dac}} {
    set wf [expr {[dict get $params w] / [dict get $params ng] * 1e6}]
    set l [snap [expr {[dict get $params l] * 1e6}]]
    set cell [mos_cell sg13_lv_pmos $wf $l 1 20]
    set info $::cellinfo($cell)
    lassign [dict get $info bbox] bx1 by1 bx2 by2
    lassign [dict get $info columns] drain_x source_x
    set column_y [dict get $info column_y]
    set gate_y [dict get $info gate_y]
    set pitch_x [expr {$bx2 - $bx1 + 0.8}]
    set pitch_y [expr {$by2 - $by1 + 0.2}]

    # ring of dummies around the map
    set rows [llength $map]
    set cols [llength [lindex $map 0]]
    set full {}
    lappend full [lrepeat [expr {$cols + 2}] -]
    foreach row $map {lappend full [concat - $row -]}
    lappend full [lrepeat [expr {$cols + 2}] -]

    set x0 [expr {-$bx1 + 0.6}]
    set ystrip [expr {$y0 + 1.2}]
    set ycell0 [expr {$ystrip + 0.9 - $by1}]
    set rows_all [llength $full]
    set cols_all [expr {$cols + 2}]

    # trunks over the array, placed in map columns (a half is a gap)
    dict for {code spots} $places {
        set net [dict get $names $code]
        foreach spot $spots {
            add_trunk $net [expr {$x0 + ($spot + 1) * $pitch_x + $drain_x}]
        }
    }

    set r 0
    foreach row $full {
        set yc [expr {$ycell0 + $r * $pitch_y}]
        set c 0
        set nets {}
        set first {}
        set last {}
        array unset drain
        foreach code $row {
            set xc [expr {$x0 + $c * $pitch_x}]
            if {$code eq "-"} {
                dummy_poly $cell $xc $yc 1
            } else {
                place $cell u_${r}_$c $xc $yc
                set net [dict get $names $code]
                if {[lsearch $nets $net] < 0} {lappend nets $net}
                lappend drain($net) [expr {$xc + $drain_x}]
                if {$first eq ""} {set first $xc}
                set last $xc
            }
            incr c
        }

        # drain levels spread over the body, one net each
        set count [llength $nets]
        if {$count > 5} {error "array row $r needs more than five drain tracks"}
        set step [expr {$count > 1 ? 1.8 / ($count - 1) : 0.0}]
        set level 0
        foreach net $nets {
            set ty [expr {$yc + $column_y - 0.9 + $level * $step}]
            set groups [dict create]
            foreach dx $drain($net) {
                # Drains go up to Metal5 at the middle of their column, where
                # the only cut on it is, and over to their track on Metal4.
                set cy [expr {$yc + $column_y}]
                rect metal3 [expr {$dx - 0.2}] [expr {$cy - 0.2}] [expr {$dx + 0.2}] [expr {$cy + 0.2}]
                vwire metal4 $dx [expr {min($cy, $ty) - 0.2}] [expr {max($cy, $ty) + 0.2}] 0.4
                lappend ::metal4 [list $net [expr {$dx - 0.2}] [expr {min($cy, $ty) - 0.2}] \
                    [expr {$dx + 0.2}] [expr {max($cy, $ty) + 0.2}]]
                via via2 $dx $cy
                via via3 $dx $cy
                via via4 $dx $ty
                set key [expr {[info exists ::trunk_x($net)] ? [nearest_trunk $net $dx] : "channel"}]
                dict lappend groups $key $dx
            }
            dict for {tx xs} $groups {track $net $ty $xs 0 metal5}
            incr level
        }
        if {$first ne ""} {
            set gy [expr {$yc + $gate_y}]
            hwire metal1 $gy [expr {$first - 0.2}] [expr {$last + 0.2}] 0.16
            # the gate line meets its track at the end nearer the channel
            rect metal1 [expr {$last - 0.15}] [expr {$gy - 0.2}] [expr {$last + 0.15}] [expr {$gy + 0.2}]
            rect metal2 [expr {$last - 0.2}] [expr {$gy - 0.2}] [expr {$last + 0.2}] [expr {$gy + 0.2}]
            via via1 $last $gy
            via via2 $last $gy
            track $gate_net $gy [list $last]
        }
        incr r
    }

    # well, taps and source columns
    set xleft [expr {$x0 + $bx1}]
    set xright [expr {$x0 + ($cols_all - 1) * $pitch_x + $bx2}]
    set ytop_cells [expr {$ycell0 + ($rows_all - 1) * $pitch_y + $by2}]
    set ytopstrip [expr {$ytop_cells + 0.9}]
    rect nwell [expr {$xleft - 1.4}] [expr {$ystrip - 0.8}] [expr {$xright + 1.4}] [expr {$ytopstrip + 0.8}]
    foreach ys [list $ystrip $ytopstrip] {
        tap_strip pmos [expr {$xleft - 0.9}] [expr {$xright + 0.9}] $ys
    }
    # well ties up the sides too, so that no unit is 20 um from one
    foreach xs [list [expr {$xleft - 0.6}] [expr {$xright + 0.6}]] {
        vwire metal1 $xs $ystrip $ytopstrip 0.6
        vwire nsd $xs $ystrip $ytopstrip 0.6
        vwire nsc $xs [expr {$ystrip + 0.4}] [expr {$ytopstrip - 0.4}] 0.3
    }
    set ylow [expr {$ystrip - 0.8}]
    set vdd_xs {}
    for {set c 0} {$c < $cols_all} {incr c} {
        set sx [expr {$x0 + $c * $pitch_x + $source_x}]
        vwire metal2 $sx [expr {$ylow - 0.15}] [expr {$ytopstrip + 0.5}] 0.2
        rect metal1 [expr {$sx - 0.2}] $ystrip [expr {$sx + 0.2}] [expr {$ystrip + 0.5}]
        via via1 $sx [expr {$ystrip + 0.35}]
        rect metal1 [expr {$sx - 0.2}] $ytopstrip [expr {$sx + 0.2}] [expr {$ytopstrip + 0.5}]
        via via1 $sx [expr {$ytopstrip + 0.35}]
        via via2 $sx $ylow
        lappend vdd_xs $sx
    }
    track vdd $ylow $vdd_xs

    # one link track for each net with two trunks over the array, a free
    # level between links
    set ylink [expr {$ytopstrip + 1.2}]
    dict for {code spots} $places {
        if {[llength $spots] < 2} continue
        set net [dict get $names $code]
        set xs {}
        foreach spot $spots {lappend xs [expr {$x0 + ($spot + 1) * $pitch_x + $drain_x}]}
        track $net $ylink $xs 1 metal5
        set ylink [expr {$ylink + 1.0}]
    }
    reach [expr {$xright + 1.4}]
    return [expr {$ylink + 0.6}]
}

# Tracks, trunks, supply links and labels

# Trunks over the devices: each net of the list, in order, gets the place
# that adds the least track length and keeps clear of the Metal4 already
# drawn or placed.
proc trunks_over {nets} {
    # short risers only need the spacing rule; trunks are long parallel runs
    set taken {}
    foreach shape $::metal4 {lappend taken [concat $shape riser]}
    foreach shape $::plates {lappend taken [concat $shape plate]}
    # trunks placed before run over the span of their net's tracks, the
    # channels' over everything
    foreach net [array names ::trunk_x] {
        set ys {}
        foreach t $::tracks {
            if {[lindex $t 0] eq $net} {lappend ys [lindex $t 1]}
        }
        set ylow -1e6
        set yhigh 1e6
        if {[llength $ys] > 0 && ![info exists ::power($net)]} {
            set ylow [expr {[tcl::mathfunc::min {*}$ys] - 1.0}]
            set yhigh [expr {[tcl::mathfunc::max {*}$ys] + 1.0}]
        }
        foreach tx $::trunk_x($net) {
            set h [expr {[trunk_width $net] / 2.0 + 0.05}]
            lappend taken [list $net [expr {$tx - $h}] $ylow [expr {$tx + $h}] $yhigh trunk]
        }
    }
    foreach net $nets {
        set spans {}
        set ys {}
        set candidates {}
        foreach t $::tracks {
            lassign $t tnet y xs
            if {$tnet ne $net} continue
            set x1 [tcl::mathfunc::min {*}$xs]
            set x2 [tcl::mathfunc::max {*}$xs]
            lappend spans [list $x1 $x2]
            lappend ys $y
            lappend candidates $x1 $x2 [expr {($x1 + $x2) / 2.0}]
        }
        if {[llength $ys] == 0} {error "net $net has no track"}
        # its own risers are places where the trunk can run straight through
        foreach shape $::metal4 {
            lassign $shape other ax1 ay1 ax2 ay2
            if {$other eq $net} {lappend candidates [expr {($ax1 + $ax2) / 2.0}]}
        }
        set y1 [expr {[tcl::mathfunc::min {*}$ys] - 0.5}]
        set y2 [expr {[tcl::mathfunc::max {*}$ys] + 0.5}]
        set best {}
        set best_cost {}
        foreach base $candidates {
            for {set k -40} {$k <= 40} {incr k} {
                set x [snap [expr {$base + $k * 0.3}]]
                set clear 1
                foreach shape $taken {
                    lassign $shape other ax1 ay1 ax2 ay2 kind
                    # its own Metal4 only where the trunk runs straight through it
                    if {$other eq $net && abs($x - ($ax1 + $ax2) / 2.0) < 0.01} continue
                    # signal trunks of the fast path keep well apart
                    set both [expr {[info exists ::quiet($net)] && [info exists ::quiet($other)]}]
                    if {$kind eq "plate"} {
                        # a fast trunk passes under no other fast net's plate
                        if {!$both} continue
                        set room 0.6
                    } else {
                        set room [expr {$both ? ($kind eq "trunk" ? 1.5 : 1.0) : 0.45}]
                    }
                    if {$x - $room < $ax2 && $x + $room > $ax1 && $y1 < $ay2 && $y2 > $ay1} {
                        set clear 0
                        break
                    }
                }
                if {!$clear} continue
                set cost [expr {abs($k) * 0.01}]
                foreach span $spans {
                    lassign $span x1 x2
                    set cost [expr {$cost + max(0, $x1 - $x) + max(0, $x - $x2)}]
                }
                if {$best eq "" || $cost < $best_cost} {
                    set best $x
                    set best_cost $cost
                }
            }
        }
        if {$best eq ""} {error "no free place for the trunk of $net"}
        add_trunk $net $best
        lappend taken [list $net [expr {$best - 0.15}] $y1 [expr {$best + 0.15}] $y2 trunk]
    }
}

# Ports and probed nets are labelled on Metal3 at the core's left or right
# edge, at the end of one of their own tracks carried on past the trunk.
proc finish {ytop ports probes} {
    set left [expr {$::channel_edge(-1) - 0.5}]
    set right [expr {$::channel_edge(1) + 0.5}]
    # Each label goes on the track nearest the edge; the _n net of a pair
    # keeps off the row of its _p partner.
    set chosen [dict create]
    foreach pass {p other any} {
        foreach t $::tracks {
            lassign $t net y xs
            set is_p [string match *_p $net]
            if {$pass eq "any" && [dict exists $chosen $net]} continue
            if {$pass ne "any" && ($pass eq "p") != $is_p} continue
            set partner [regsub {_n$} $net _p]
            if {$pass eq "other" && $partner ne $net && [dict exists $chosen $partner]} {
                if {abs([lindex [dict get $chosen $partner] 0] - $y) < 4.0} continue
            }
            set reach [tcl::mathfunc::min {*}$xs]
            if {![dict exists $chosen $net] || $reach < [lindex [dict get $chosen $net] 1]} {
                dict set chosen $net [list $y $reach]
            }
        }
    }
    set attached [dict create]
    set labelled {}
    foreach t $::tracks {
        lassign $t net y xs link layer
        set cut [expr {$layer eq "metal5" ? "via4" : "via3"}]
        set xmin [tcl::mathfunc::min {*}$xs]
        set xmax [tcl::mathfunc::max {*}$xs]
        if {$xmax - $xmin < 0.5} {set xmax [expr {$xmin + 0.5}]}
        set inside {}
        foreach t $::trunk_x($net) {
            if {$t >= $xmin && $t <= $xmax} {lappend inside $t}
        }
        if {[llength $inside] == 0} {
            set inside [list [nearest_trunk $net [expr {($xmin + $xmax) / 2.0}]]]
        } elseif {!$link} {
            set middle [expr {($xmin + $xmax) / 2.0}]
            set inside [list [lindex [lsort -real -command [list closer $middle] $inside] 0]]
        }
        set tx [lindex $inside 0]
        set xmin [expr {min($xmin, $tx) - 0.15}]
        set xmax [expr {max($xmax, $tx) + 0.15}]
        set wanted [expr {[lsearch $ports $net] >= 0 || [lsearch $probes $net] >= 0}]
        if {$wanted && [lsearch $labelled $net] < 0 && $y == [lindex [dict get $chosen $net] 0]} {
            lappend labelled $net
            if {$tx - $left < $right - $tx} {
                set xmin $left
                set lx [expr {$left + 0.1}]
            } else {
                set xmax $right
                set lx [expr {$right - 0.1}]
            }
            box values [snap [expr {$lx - 0.1}]]um [snap [expr {$y - 0.1}]]um \
                [snap [expr {$lx + 0.1}]]um [snap [expr {$y + 0.1}]]um
            label $net c metal3
        }
        hwire $layer $y $xmin $xmax 0.2
        foreach tx $inside {
            via $cut $tx $y
            dict lappend attached "$net $tx" $y
        }
    }
    foreach net [concat $ports $probes] {
        if {[lsearch $labelled $net] < 0} {error "net $net has no track to label"}
    }

    set used [dict create]
    foreach net [lsort [array names ::trunk_x]] {
        foreach tx $::trunk_x($net) {
            if {[dict exists $attached "$net $tx"]} {dict lappend used $net $tx}
        }
        if {![dict exists $used $net]} {error "net $net reaches no trunk"}
    }

    set link_y [expr {$ytop + 0.8}]
    set trunks {}
    dict for {net xs} $used {
        set width [trunk_width $net]
        set linked [expr {[llength $xs] > 1 && [info exists ::power($net)]}]
        foreach tx $xs {
            set ys [dict get $attached "$net $tx"]
            set y1 [expr {[tcl::mathfunc::min {*}$ys] - 0.15}]
            set y2 [expr {max([tcl::mathfunc::max {*}$ys] + 0.15, $y1 + 0.6)}]
            if {$linked} {set y2 [expr {max($y2, $link_y + 0.3)}]}
            vwire metal4 $tx $y1 $y2 $width
            set h [expr {$width / 2.0}]
            lappend trunks [list $net [expr {$tx - $h}] $y1 [expr {$tx + $h}] $y2]
        }
        if {$linked} {
            hwire metal5 $link_y [expr {[tcl::mathfunc::min {*}$xs] - 0.25}] \
                [expr {[tcl::mathfunc::max {*}$xs] + 0.25}] 0.4
            foreach tx $xs {via via4 $tx $link_y}
            set link_y [expr {$link_y + 0.7}]
        }
    }
    check_metal4 [concat $trunks $::metal4]
    paint_vias
}

# Metal4 of different nets must keep apart; trunk places are set by hand
proc check_metal4 {shapes} {
    set count [llength $shapes]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $shapes $i] net1 ax1 ay1 ax2 ay2
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $shapes $j] net2 bx1 by1 bx2 by2
            if {$net1 eq $net2} continue
            if {$ax1 < $bx2 + 0.25 && $bx1 < $ax2 + 0.25 && $ay1 < $by2 + 0.25 && $by1 < $ay2 + 0.25} {
                error "Metal4 of $net1 and $net2 meet near ([snap $ax1], [snap $ay1])"
            }
        }
    }
}
