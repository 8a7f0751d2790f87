set strips {}
set gates {}
set tracks {}
array set columns {}

proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

proc via {layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# An array of vias at a 0.5 um pitch over a box
proc vias {layer x1 y1 x2 y2} {
    for {set x [expr {$x1 + 0.25}]} {$x < $x2 - 0.2} {set x [expr {$x + 0.5}]} {
        for {set y [expr {$y1 + 0.25}]} {$y < $y2 - 0.2} {set y [expr {$y + 0.5}]} {
            via $layer $x $y
        }
    }
}

# DEVICES
# The generator puts the bounding box corner at the box; the origin offsets below are
# those of sg13_hv_nmos, sg13_hv_pmos and rppd in this kit. Strips and gate bars follow
# from the finger pitch L + 0.38 um.
proc mos {name type w l nf cx cy d s g {gate stub}} {
    global strips gates
    # an odd whole width would halve as an integer below
    set w [expr {double($w)}]
    set pitch [expr {$l + 0.38}]
    if {$type eq "nmos"} {
        set ox [expr {$nf * $pitch / 2 + 0.15}]
        set oy [expr {$w / 2 + 0.275}]
    } else {
        set ox [expr {$nf * $pitch / 2 + 0.77}]
        set oy [expr {$w / 2 + 0.715}]
    }
    box values [expr {$cx - $ox}] [expr {$cy - $oy}] [expr {$cx - $ox}] [expr {$cy - $oy}]
    magic::gencell sg13g2::sg13_hv_$type $name w $w l $l nf $nf topc 1 botc 0
    for {set i 0} {$i <= $nf} {incr i} {
        set x [expr {$cx + ($i - $nf / 2.0) * $pitch}]
        lappend strips [list [expr {$i % 2 ? $s : $d}] $x [expr {$cy - $w / 2 - 0.065}] [expr {$cy + $w / 2 - 0.125}]]
    }
    set top [expr {$cy + $w / 2 + 0.27}]
    for {set j 0} {$j < $nf} {incr j} {
        set x [expr {$cx + ($j + 0.5 - $nf / 2.0) * $pitch}]
        if {$gate eq "stub"} {
            lappend gates [list $g $x $top ""]
        } else {
            # dummy: gate bar strapped to its left strip, both on the dummy's net
            set left [expr {$x - $pitch / 2}]
            rect metal2 [expr {$left - 0.1}] [expr {$top - 0.5}] [expr {$left + 0.45}] $top
        }
    }
}

# A strip that a track may land on: a resistor pad or a tie's Metal2 patch
proc pad {net x y1 y2} {
    global strips
    lappend strips [list $net $x $y1 $y2]
}

# Substrate tie (vss) or n-well tie (its well's net, vdd unless named), lifted to Metal2
# every 10 um
proc tie {kind x1 y1 x2 y2 {net ""}} {
    box values $x1 $y1 $x2 $y2
    if {$kind eq "p"} {
        sg13g2::hvsubconn_draw
        if {$net eq ""} {set net vss}
    } else {
        paint hvnsc
        box grow c 0.07
        paint hvnsd
        box values [expr {$x1 - 0.05}] $y1 [expr {$x2 + 0.05}] $y2
        paint metal1
        if {$net eq ""} {set net vdd}
    }
    set y [expr {($y1 + $y2) / 2}]
    for {set x [expr {$x1 + 0.5}]} {$x < $x2 - 1.0} {set x [expr {$x + 10}]} {
        rect via1 $x [expr {$y - 0.13}] [expr {$x + 0.26}] [expr {$y + 0.13}]
        rect metal2 [expr {$x - 0.05}] [expr {$y - 0.2}] [expr {$x + 0.85}] [expr {$y + 0.2}]
        pad $net [expr {$x + 0.65}] [expr {$y - 0.2}] [expr {$y + 0.2}]
    }
}

# WIRING
proc column {net x} {
    global columns
    lappend columns($net) $x
}

# A Metal3 track from x1 to x2, with a via2 on every strip of its own net that it crosses
# and a via3 on every column of its net. Gates are reached by Metal2 stubs going up.
proc track {net y x1 x2} {
    global strips gates tracks columns
    foreach other $tracks {
        lassign $other onet oy ox1 ox2
        if {$onet ne $net && abs($oy - $y) < 0.6 && $ox1 < $x2 + 0.25 && $x1 < $ox2 + 0.25} {
            error "track $net at $y overlaps track $onet at $oy"
        }
    }
    rect metal3 $x1 [expr {$y - 0.19}] $x2 [expr {$y + 0.19}]
    foreach strip $strips {
        lassign $strip snet x sy1 sy2
        if {$snet eq $net && $x > $x1 && $x < $x2 && $y > $sy1 + 0.15 && $y < $sy2 - 0.15} {
            via via2 $x $y
        }
    }
    # each gate goes up once, to the first track of its net above its bar
    set index 0
    foreach gate $gates {
        lassign $gate gnet x top used
        if {$used eq "" && $gnet eq $net && $x > $x1 && $x < $x2 && $y > $top && $y < $top + 12} {
            rect metal2 [expr {$x - 0.1}] [expr {$top - 0.2}] [expr {$x + 0.1}] [expr {$y + 0.15}]
            via via2 $x $y
            lset gates $index 3 used
        }
        incr index
    }
    if {[info exists columns($net)]} {
        foreach x $columns($net) {
            if {$x > $x1 + 0.15 && $x < $x2 - 0.15} {
                via via3 $x $y
            }
        }
    }
    lappend tracks [list $net $y $x1 $x2]
}

# Metal4 columns, each from the lowest to the highest track of its net that it meets
proc draw_columns {} {
    global columns tracks
    set drawn {}
    foreach net [array names columns] {
        foreach x $columns($net) {
            set low {}
            set high {}
            foreach track $tracks {
                lassign $track tnet y x1 x2
                if {$tnet eq $net && $x > $x1 + 0.15 && $x < $x2 - 0.15} {
                    if {$low eq "" || $y < $low} {set low $y}
                    if {$high eq "" || $y > $high} {set high $y}
                }
            }
            if {$low eq "" || $low == $high} {
                error "column $net at $x meets fewer than two tracks"
            }
            foreach other $drawn {
                lassign $other onet ox olow ohigh
                if {$onet ne $net && abs($ox - $x) < 0.55 && $olow < $high + 0.5 && $low < $ohigh + 0.5} {
                    error "column $net at $x overlaps column $onet at $ox"
                }
            }
            rect metal4 [expr {$x - 0.15}] [expr {$low - 0.25}] [expr {$x + 0.15}] [expr {$high + 0.25}]
            lappend drawn [list $net $x $low $high]
        }
    }
}

# centre of the next device along the row, 1 um of space after the last one
proc next {pitch} {
    global x
    set c [expr {$x + $pitch / 2 - 0.5}]
    set x [expr {$x + $pitch}]
    return $c
}

# PORTS AND OUTPUT
# Each port labelled on its metal at the cell edge, numbered in the subcircuit's order
proc ports {list} {
    set index 0
    foreach {net layer x1 y1 x2 y2} $list {
        incr index
        box values $x1 $y1 $x2 $y2
        label $net c $layer
        port make $index
    }
}

proc finish {cell} {
    select top cell
    drc check
    drc catchup
    puts "magic drc count: [drc list count total]"
    file mkdir build/gds
    gds write build/gds/$cell.gds
    quit -noprompt
}
