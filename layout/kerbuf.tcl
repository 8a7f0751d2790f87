load kerbuf
units microns
drc off
snap internal

source layout/place.tcl

# The blocks are read from their built GDS and written back unchanged, which keeps the
# EXTBlock layer that was added to their rppd cells
gds readonly true
gds rescale false
foreach cell {bias_generator input_stage output_stage} {
    gds read build/gds/$cell.gds
}
load kerbuf

# OUTLINE AND BLOCKS
# A row in signal order: bias generator, input stage, output stage, out on the right edge.
# The bottom vss tracks of all three blocks lie on the vss strap, and the input stage sits
# 0.4 um lower than the others for that. The input stage's x puts inp and inn 0.08 um from
# two Metal4 tracks.
set width 1050.5
set height 116.5
set xb 12.0
set yb 8.2
set xi 418.48
set yi 7.8
set xo 644.5
set yo 8.2

proc place {cell instance x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent $x $y
    identify $instance
}

place bias_generator xbias $xb $yb
place input_stage xinput $xi $yi
place output_stage xoutput $xo $yo

# WIRING
proc hline {y x1 x2} {
    rect metal3 [expr {min($x1, $x2)}] [expr {$y - 0.19}] [expr {max($x1, $x2)}] [expr {$y + 0.19}]
}

proc vline {x y1 y2} {
    rect metal4 [expr {$x - 0.15}] [expr {min($y1, $y2) - 0.25}] [expr {$x + 0.15}] [expr {max($y1, $y2) + 0.25}]
}

# From (x1, y1) along Metal3 to column x, on Metal4 to y2, and along Metal3 to x2. A net
# named is labelled on the first stretch.
proc route {net x1 y1 x y2 x2} {
    hline $y1 $x1 [expr {$x + 0.25}]
    vline $x $y1 $y2
    hline $y2 [expr {$x - 0.25}] $x2
    via via3 $x $y1
    via via3 $x $y2
    if {$net ne ""} {
        box values [expr {min($x1, $x)}] [expr {$y1 - 0.19}] [expr {max($x1, $x)}] [expr {$y1 + 0.19}]
        label $net c metal3
    }
}

set bias_right [expr {$xb + 392.0}]
set input_left $xi
set input_right [expr {$xi + 210.0}]
set output_left $xo

# Bias generator to input stage, in the gap between them
route isnk_in [expr {$bias_right - 0.3}] [expr {$yb + 40.7}] 412.0 [expr {$yi + 68.4}] [expr {$input_left + 0.3}]
route isrc_in [expr {$bias_right - 0.3}] [expr {$yb + 59.3}] 413.0 [expr {$yi + 6.2}] [expr {$input_left + 0.3}]

# Bias generator to output stage: up in the first gap, along a channel above the input
# stage, down in the second gap. {name, bias port y, channel y, riser, drop, output port y}
set channel_top [expr {$yi + 79.6}]
foreach {net bias_y channel_y riser drop output_y} {
    isnk_sum  41.5 1.6 406.0 634.0 43.2
    isnk_casc 42.3 2.8 407.0 635.0 44.4
    isnk_ab   43.1 4.0 408.0 636.0 49.4
    isrc_sum  60.5 5.2 409.0 637.0 11.4
    isrc_casc 61.7 6.4 410.0 638.0 21.0
    isrc_ab   62.9 7.6 411.0 639.0 31.8
} {
    set y [expr {$channel_top + $channel_y}]
    route $net [expr {$bias_right - 0.3}] [expr {$yb + $bias_y}] $riser $y $drop
    route "" $drop $y $drop [expr {$yo + $output_y}] [expr {$output_left + 0.3}]
}

# Folding nodes: input stage to output stage, in the second gap left of the drops
foreach {net input_y riser output_y} {
    dn_p 20.4 630.0 57.0
    dn_n 21.2 631.0 55.8
    dp_p 50.2 632.0 9.0
    dp_n 51.0 633.0 7.8
} {
    route $net [expr {$input_right - 0.3}] [expr {$yi + $input_y}] $riser [expr {$yo + $output_y}] [expr {$output_left + 0.3}]
}

# SUPPLY STRAPS
# Both straps carry the output current to either edge, 8 um of Metal3 each, centred on a
# track, and stay below 10 um so that the wide-metal space does not apply to them alone.
set vss_bottom 0.62
set vss_top 8.62
set vdd_bottom 108.14
set vdd_top 116.14
rect metal3 0 $vss_bottom $width $vss_top
rect metal3 0 $vdd_bottom $width $vdd_top

# vdd of the bias generator (right edge) and of the input stage (left edge) up to the
# strap on a 0.6 um Metal4 column each
proc vdd_column {x y x_port} {
    global vdd_bottom
    hline $y $x_port [expr {$x_port < $x ? $x + 0.3 : $x - 0.3}]
    rect metal4 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$vdd_bottom + 1.0}]
    via via3 $x $y
    via via3 $x [expr {$vdd_bottom + 0.5}]
}

vdd_column 405.0 [expr {$yb + 84.5}] [expr {$bias_right - 0.3}]
vdd_column 416.0 [expr {$yi + 78.6}] [expr {$input_left + 0.3}]

# vdd of the output stage: a Metal4 riser 8 um wide from the strap down onto the stage's
# Metal4 sheet over MOP, which it overlaps by 3.95 um
set riser_left [expr {$xo + 360.0}]
set riser_right [expr {$xo + 368.0}]
rect metal4 $riser_left [expr {$yo + 64.05}] $riser_right $vdd_top
vias via3 $riser_left $vdd_bottom $riser_right $vdd_top

# SUBSTRATE TIES
# A ring around the macro, and a strip between the output stage and the rest that closes
# a second ring around the output stage. The bottom side is tied up to the vss strap.
# The ring is drawn with low-voltage ties, so that the top cell holds no thick oxide. With
# hvsubconn, Magic wrote a 0.1 um ThickGateOx sliver 0.3 um above the bottom side of the
# 1050 um macro (not of a 1000 um one), which failed TGO.e and TGO.f.
set ring_in 0.6
set ring_out 1.4
foreach {x1 y1 x2 y2} [list \
        $ring_in $ring_in [expr {$width - $ring_in}] $ring_out \
        $ring_in $ring_in $ring_out [expr {$height - $ring_in}] \
        [expr {$width - $ring_out}] $ring_in [expr {$width - $ring_in}] [expr {$height - $ring_in}] \
        $ring_in [expr {$height - $ring_out}] [expr {$width - $ring_in}] [expr {$height - $ring_in}] \
        641.5 $ring_in 642.3 [expr {$height - $ring_in}]] {
    box values $x1 $y1 $x2 $y2
    sg13g2::subconn_draw
}
set ring_y [expr {($ring_in + $ring_out) / 2}]
for {set x [expr {$ring_in + 0.5}]} {$x < $width - $ring_in - 1.0} {set x [expr {$x + 10}]} {
    rect via1 $x [expr {$ring_y - 0.13}] [expr {$x + 0.26}] [expr {$ring_y + 0.13}]
    rect metal2 [expr {$x - 0.05}] [expr {$ring_y - 0.2}] [expr {$x + 0.85}] [expr {$ring_y + 0.2}]
    via via2 [expr {$x + 0.65}] $ring_y
}

# OUTPUT PIN
# A Metal3 pad 8 um wide from the end of the output stage's out strap to the edge. It
# starts 0.6 um right of the stage's own Metal3, which the strap passes over.
set out_bottom [expr {$yo + 5.0}]
set out_top [expr {$yo + 13.0}]
rect metal3 [expr {$xo + 398.2}] $out_bottom $width $out_top
vias via3 [expr {$xo + 398.2}] $out_bottom [expr {$xo + 402.0}] $out_top

# EDGE PINS
# Each pin 0.38 um wide on a routing track of its layer, keyed by net
array set pins {}

# Left edge: the tester pins on Metal3 tracks (0.42 um pitch), each joined to its bias
# generator line, which lies at most 0.14 um off the track
foreach {net track bias_y} {
    trim3 75.60 67.5
    trim2 76.44 68.3
    trim1 77.28 69.1
    trim0 78.12 69.9
    vbn 14.28 6.0
    gm_drain 15.54 7.2
    gm_gate 41.58 33.4
} {
    hline $track 0 3.0
    hline [expr {$yb + $bias_y}] 2.0 [expr {$xb + 0.3}]
    set pins($net) [list metal3 0 [expr {$track - 0.19}] 1.0 [expr {$track + 0.19}]]
}

# Bottom edge: inp and inn on Metal4 tracks (0.48 um pitch), side by side and away from
# out and the tester pins
foreach {net track stub} [list inp 530.40 [expr {$xi + 112.0}] inn 531.36 [expr {$xi + 112.8}]] {
    rect metal4 [expr {$track - 0.15}] 0 [expr {$track + 0.15}] 6.0
    rect metal4 [expr {min($track, $stub) - 0.15}] 5.5 [expr {max($track, $stub) + 0.15}] [expr {$yi + 0.5}]
    set pins($net) [list metal4 [expr {$track - 0.15}] 0 [expr {$track + 0.15}] 1.0]
}

set pins(vdd) [list metal3 0 $vdd_bottom 1.0 $vdd_top]
set pins(vss) [list metal3 0 $vss_bottom 1.0 $vss_top]
set pins(out) [list metal3 [expr {$width - 1.0}] $out_bottom $width $out_top]

# PORTS
# In the order of the kerbuf subcircuit; vdd and vss are labelled at both ends of their straps
set order {vdd vss inp inn out trim3 trim2 trim1 trim0 vbn gm_gate gm_drain}
set list {}
foreach net $order {
    lappend list $net {*}$pins($net)
}
ports $list
foreach {net y1 y2} [list vdd $vdd_bottom $vdd_top vss $vss_bottom $vss_top] {
    box values [expr {$width - 1.0}] $y1 $width $y2
    label $net c metal3
    port make [expr {[lsearch $order $net] + 1}]
}

# PIN DIRECTIONS AND OUTLINE
foreach {net class use} {
    vdd inout power
    vss inout ground
    inp input analog
    inn input analog
    out output analog
    trim3 input signal
    trim2 input signal
    trim1 input signal
    trim0 input signal
    vbn output analog
    gm_gate input analog
    gm_drain input analog
} {
    port $net class $class
    port $net use $use
}
box values 0 0 $width $height
units internal
property FIXED_BBOX [box values]
units microns

# The LEF abstract, every shape but the pins under OBS, headed by the line that names its
# writer so that the committed copy can be compared with a rebuilt one
file mkdir build/lef
lef write build/lef/kerbuf.body.lef -hide
set body [open build/lef/kerbuf.body.lef]
set text [read $body]
close $body
file delete build/lef/kerbuf.body.lef
set lef [open build/lef/kerbuf.lef w]
puts -nonewline $lef "# Written by Magic's lef write -hide in layout/kerbuf.tcl (make layout)\n$text"
close $lef

finish kerbuf
