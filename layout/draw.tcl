# Drawing primitives for layout/mt_core.tcl

set grid 0.005
set cuts {}

proc snap {value} {
    return [format %.3f [expr {round($value / $::grid) * $::grid}]]
}

proc origin {} {
    units microns
    box values 0 0 0 0
}

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}

# Wires run between via centres and end 0.05 um past a via at either end
proc hwire {layer y x1 x2 {width 0.2}} {
    set h [expr {$width / 2.0}]
    set e [expr {$h + 0.05}]
    rect $layer [expr {min($x1, $x2) - $e}] [expr {$y - $h}] [expr {max($x1, $x2) + $e}] [expr {$y + $h}]
}

proc vwire {layer x y1 y2 {width 0.2}} {
    set h [expr {$width / 2.0}]
    set e [expr {$h + 0.05}]
    rect $layer [expr {$x - $h}] [expr {min($y1, $y2) - $e}] [expr {$x + $h}] [expr {max($y1, $y2) + $e}]
}

proc pad {layer x y {size 0.4}} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# Cuts are painted last, over the metal around them
proc via {kind x y {size 0.2}} {
    lappend ::cuts [list $kind $x $y $size]
}

# Via stack from metal level low to level high, with pads on the levels between
proc stack {x y low high} {
    for {set level $low} {$level < $high} {incr level} {
        via via$level $x $y
        if {$level > $low} {pad metal$level $x $y}
    }
}

proc paint_cuts {} {
    foreach cut $::cuts {
        lassign $cut kind x y size
        pad $kind $x $y $size
    }
}

proc label_net {net layer x y} {
    box values [snap [expr {$x - 0.1}]]um [snap [expr {$y - 0.1}]]um \
        [snap [expr {$x + 0.1}]]um [snap [expr {$y + 0.1}]]um
    label $net c $layer
}

# Sizes from the netlists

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
        foreach field [lrange $fields 1 end] {
            if {[regexp {^(\w+)=(.*)$} $field -> key text]} {
                dict set params $key [value $text]
            }
        }
        dict set sizes [lindex $fields 0] $params
    }
    close $handle
    return $sizes
}

# Size of a schematic device in um; an instance named X/a or X/b is one half
proc size_of {inst key} {
    set base [lindex [split $inst /] 0]
    if {![dict exists $::sizes $base]} {error "no device $base in the netlists"}
    set params [dict get $::sizes $base]
    if {$key eq "ng"} {
        set ng [expr {int([dict get $params ng])}]
        return [expr {[string first / $inst] >= 0 ? $ng / 2 : $ng}]
    }
    if {$key eq "wf"} {
        return [snap [expr {[dict get $params w] / [dict get $params ng] * 1e6}]]
    }
    return [snap [expr {[dict get $params $key] * 1e6}]]
}

# Kit cells

proc kit_cell {name type params} {
    if {[info exists ::cellinfo($name)]} {return $name}
    set p [magic::gencell_defaults $type sg13g2 $params]
    set p [sg13g2::${type}_check $p]
    load $name -silent
    origin
    sg13g2::${type}_draw $p
    property library sg13g2
    property gencell $type
    property parameters $p
    select top cell
    set info [dict create bbox [box values] columns {}]
    origin
    set index [port first]
    while {$index >= 0} {
        set label [port $index name]
        findlabel $label
        lassign [box values] lx ly
        if {[regexp {^[DS]} $label]} {
            dict lappend info columns $lx
            dict set info column_y $ly
        } else {
            dict set info $label [list $lx $ly]
        }
        set index [port $index next]
    }
    dict set info columns [lsort -real [dict get $info columns]]
    set ::cellinfo($name) $info
    load mt_core -silent
    origin
    return $name
}

# flip mirrors the cell about its own y axis
proc place {cell inst x y {flip 0}} {
    lassign [dict get $::cellinfo($cell) bbox] bx1 by1 bx2
    set left [expr {$flip ? $x - $bx2 : $x + $bx1}]
    box values [snap $left]um [snap [expr {$y + $by1}]]um [snap $left]um [snap [expr {$y + $by1}]]um
    if {$flip} {getcell $cell h} else {getcell $cell}
    identify [string map {/ _ \[ _ \] _} $inst]
    origin
}

# A MOS half or device at (x, y), gate contacts on one side (top or bottom).
# Its terminals are kept in ::term(inst): column x list, column y and gate y.
# cover is the diffusion contact coverage in percent; short contact columns
# couple less between drain and source.
proc mos {inst model x y side {cover 100} {flip 0}} {
    set wf [size_of $inst wf]
    set l [size_of $inst l]
    set nf [size_of $inst ng]
    set top [expr {$side eq "top"}]
    set cell [string map {. p} [join [list $model $wf $l $nf $side $cover] _]]
    kit_cell $cell $model [dict create w $wf l $l nf $nf guard 0 topc $top botc [expr {!$top}] \
        conn_gates 1 viagate 0 viasrc 0 viadrn 0 full_metal 1 diffcov $cover]
    place $cell $inst $x $y $flip
    # the last column of an even finger count carries no label
    set info $::cellinfo($cell)
    lassign [dict get $info columns] first second
    set xs {}
    set mirror [expr {$flip ? -1 : 1}]
    for {set k 0} {$k <= $nf} {incr k} {
        lappend xs [expr {$x + $mirror * ($first + $k * ($second - $first))}]
    }
    set ::term($inst) [dict create columns $xs y [expr {$y + [dict get $info column_y]}] \
        gate [expr {$y + [lindex [dict get $info G] 1]}] sign [expr {$top ? 1 : -1}] \
        bbox [dict get $info bbox] x $x width $wf]
}

proc columns {inst {which all}} {
    set xs [dict get $::term($inst) columns]
    set picked {}
    for {set k 0} {$k < [llength $xs]} {incr k} {
        if {$which eq "all" || ($which eq "even") == ($k % 2 == 0)} {lappend picked [lindex $xs $k]}
    }
    return $picked
}

proc column_y {inst} {return [dict get $::term($inst) y]}
proc gate_y {inst} {return [dict get $::term($inst) gate]}

# Via1 on a contact column, with a Metal1 pad grown away from the gate so
# that narrow devices keep their minimum Metal1 area; returns the via's y.
# Its Metal2 is short, so a via2 straight on it needs a pad of its own.
proc tap_column {inst x} {
    set sign [dict get $::term($inst) sign]
    set cy [column_y $inst]
    set vy [expr {$cy - $sign * 0.1}]
    rect metal1 [expr {$x - 0.13}] [expr {$cy - $sign * 0.3}] [expr {$x + 0.13}] [expr {$cy + $sign * 0.05}]
    rect metal2 [expr {$x - 0.1}] [expr {$vy - 0.25}] [expr {$x + 0.1}] [expr {$vy + 0.25}]
    via via1 $x $vy
    return $vy
}

# Via1 on the gate contacts, on a Metal1 stub out from the device; returns
# y. With a jog the stub turns to x + jog first, which clears the Metal2 of
# a single finger's columns.
proc tap_gate {inst x {jog 0}} {
    set sign [dict get $::term($inst) sign]
    set gy [gate_y $inst]
    if {$jog == 0} {
        set vy [expr {$gy + $sign * 0.35}]
        rect metal1 [expr {$x - 0.15}] $gy [expr {$x + 0.15}] [expr {$vy + $sign * 0.2}]
    } else {
        set vy [expr {$gy + $sign * 0.5}]
        rect metal1 [expr {$x - 0.15}] $gy [expr {$x + 0.15}] [expr {$vy + $sign * 0.15}]
        set x [expr {$x + $jog}]
        rect metal1 [expr {$x - $jog - $jog / abs($jog) * 0.15}] [expr {$vy - 0.15}] \
            [expr {$x + $jog / abs($jog) * 0.2}] [expr {$vy + 0.15}]
    }
    via via1 $x $vy
    pad metal2 $x $vy
    return $vy
}

# A dummy beside a MOS device: two of its gate fingers in plain poly, left
# floating, centred at x on the device's diffusion
proc dummy {inst x} {
    set length [size_of $inst l]
    set half [expr {max([dict get $::term($inst) width] / 2.0 + 0.18, 0.05 / $length)}]
    set y [column_y $inst]
    set xs [columns $inst]
    set pitch [expr {[lindex $xs 1] - [lindex $xs 0]}]
    foreach dx [list [expr {-$pitch / 2.0}] [expr {$pitch / 2.0}]] {
        rect poly [expr {$x + $dx - $length / 2.0}] [expr {$y - $half}] \
            [expr {$x + $dx + $length / 2.0}] [expr {$y + $half}]
    }
}

# Tap strips: substrate (psd) or well (nsd), Metal1 on top
proc taps {kind x1 x2 y} {
    if {$kind eq "nmos"} {set diff psd; set cont psc} else {set diff nsd; set cont nsc}
    hwire metal1 $y $x1 $x2 0.6
    hwire $diff $y $x1 $x2 0.6
    hwire $cont $y [expr {$x1 + 0.1}] [expr {$x2 - 0.1}] 0.3
}

# rppd bar of a schematic resistor (half width for X/a and X/b), first
# terminal on top; returns the y of its two Metal2 pads
proc rppd {inst x y} {
    set w [expr {[size_of $inst w] / ([string first / $inst] >= 0 ? 2.0 : 1.0)}]
    set l [size_of $inst l]
    set cell [string map {. p} "rppd_[snap $w]_$l"]
    kit_cell $cell rppd [dict create w [snap $w] l $l bar 0 guard 0]
    if {$inst ne "dummy"} {place $cell $inst $x $y}
    set info $::cellinfo($cell)
    return [list [expr {$y + [lindex [dict get $info R1] 1]}] [expr {$y + [lindex [dict get $info R2] 1]}]]
}

proc cmim {inst x y} {
    set s [size_of $inst w]
    set cell [string map {. p} "cmim_$s"]
    kit_cell $cell cap_cmim [dict create w $s l $s wmin 1.14 lmin 1.14]
    place $cell $inst $x $y
    return $s
}

# The top plate of a MIM at (x, y) out on TopMetal1 to a TopVia1 at (x, yv),
# and down to a Metal4 pad 0.9 um further on; returns that pad's y
proc cap_top {x y yv} {
    set d [expr {$yv < $y ? -1 : 1}]
    rect metal6 [expr {$x - 0.9}] $y [expr {$x + 0.9}] [expr {$yv + $d * 0.9}]
    rect metal5 [expr {$x - 0.5}] [expr {$yv - $d * 0.5}] [expr {$x + 0.5}] [expr {$yv + $d * 1.2}]
    via via5 $x $yv 0.62
    set y4 [expr {$yv + $d * 0.9}]
    pad metal4 $x $y4
    via via4 $x $y4
    return $y4
}
