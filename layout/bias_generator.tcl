load bias_generator
units microns
drc off
snap internal

source layout/place.tcl

set right 392.0

# REFERENCE ROW (NMOS units 120u/7.5u)
# Dummy, sink copies, M2 units, then M1 and the monitor interleaved finger by finger in
# common centroid, then the mirror image of the M2 units and copies.
set unit_pitch [expr {4 * 7.88 + 0.3 + 1.0}]
set finger_pitch [expr {7.88 + 0.3 + 1.0}]
set yref 16.595
set x 4.0
mos xdl nmos 30 7.5 1 [next $finger_pitch] $yref vss vss vss tie
mos xmk1 nmos 30 7.5 4 [next $unit_pitch] $yref k1 vss vbn
mos xmk2 nmos 30 7.5 4 [next $unit_pitch] $yref k2 vss vbn
mos xm2a nmos 30 7.5 4 [next $unit_pitch] $yref n2 rs_top vbn
mos xm2b nmos 30 7.5 4 [next $unit_pitch] $yref n2 rs_top vbn
foreach {name d s g} {
    xmon1 gm_drain vss gm_gate  xm1a vbn vss vbn  xm1b vbn vss vbn  xmon2 gm_drain vss gm_gate
    xmon3 vss gm_drain gm_gate  xm1c vss vbn vbn  xm1d vss vbn vbn  xmon4 vss gm_drain gm_gate
} {
    mos $name nmos 30 7.5 1 [next $finger_pitch] $yref $d $s $g
}
set core_right $x
mos xm2c nmos 30 7.5 4 [next $unit_pitch] $yref n2 rs_top vbn
mos xm2d nmos 30 7.5 4 [next $unit_pitch] $yref n2 rs_top vbn
mos xmk3 nmos 30 7.5 4 [next $unit_pitch] $yref k3 vss vbn
mos xmk4 nmos 30 7.5 4 [next $unit_pitch] $yref k4 vss vbn
mos xmnb nmos 30 7.5 4 [next $unit_pitch] $yref vbpc vss vbn
mos xdr nmos 30 7.5 1 [next $finger_pitch] $yref vss vss vss tie
set row_right $x

# R_S ARRAY: fixed part, fifteen units between two dummies, switches above
set yarray 39.0
set xarray 32.0
set xfixed 6.0
set yfixed [expr {$yarray + 2.6 + 27.79}]
box values [expr {$xfixed - 1.56}] [expr {$yfixed - 28.54}] [expr {$xfixed - 1.56}] [expr {$yfixed - 28.54}]
magic::gencell sg13g2::rppd xrf w 2.0 l 55.1 bar 0
box values [expr {$xarray - 21.4}] [expr {$yarray - 1.665}] [expr {$xarray - 21.4}] [expr {$yarray - 1.665}]
magic::gencell sg13g2::rppd xru w 2.0 l 1.35 bar 0 nx 17
pad rs_seg3 $xfixed [expr {$yfixed - 27.975}] [expr {$yfixed - 27.605}]
pad rs_top $xfixed [expr {$yfixed + 27.605}] [expr {$yfixed + 27.975}]

proc strip_x {k} {
    global xarray
    return [expr {$xarray + ($k - 8) * 2.48}]
}
set pad_top [expr {$yarray + 0.73}]
set pad_bottom [expr {$yarray - 1.10}]

# series chain: strips 1 to 8 (bit 3), 9 to 12, 13 and 14, then 15; joints alternate
# between the bottom and top pads, and a segment's ends are on the top pads
foreach {a b end} {1 2 b 2 3 t 3 4 b 4 5 t 5 6 b 6 7 t 7 8 b 8 9 t 9 10 b 10 11 t 11 12 b
                   12 13 t 13 14 b 14 15 t 15 16 b} {
    set y [expr {$end eq "t" ? $pad_top : $pad_bottom}]
    rect metal2 [expr {[strip_x $a] - 0.93}] $y [expr {[strip_x $b] + 0.93}] [expr {$y + 0.37}]
}
# dummy strips: both pads strapped to the guard ring on Metal1 (strip 16's lower pad
# also takes the vss end of strip 15)
foreach {k side} {0 -1 16 1} {
    set x [strip_x $k]
    foreach y [list [expr {$yarray + 0.77}] [expr {$yarray - 1.06}]] {
        if {$side < 0} {
            rect metal1 [expr {$x - 2.2}] $y [expr {$x + 0.5}] [expr {$y + 0.29}]
        } else {
            rect metal1 [expr {$x - 0.5}] $y [expr {$x + 2.2}] [expr {$y + 0.29}]
        }
    }
}
# vss end of the chain, on the joint of strips 15 and 16
pad vss [strip_x 16] $pad_bottom [expr {$pad_bottom + 0.37}]

# segment ends up to the channel on Metal2
set channel [dict create rs_seg3 {1 41.6} rs_seg2 {8 42.4} rs_seg1 {12 43.2} rs_seg0 {14 44.0}]
dict for {net spec} $channel {
    lassign $spec k y
    foreach strip [list $k [expr {$k + 1}]] {
        if {$net eq "rs_seg3" && $strip == 2} continue
        set x [strip_x $strip]
        rect metal2 [expr {$x - 0.15}] [expr {$pad_top + 0.2}] [expr {$x + 0.15}] [expr {$y + 0.3}]
        pad $net $x [expr {$pad_top + 0.2}] [expr {$y + 0.3}]
    }
}

set yswitch 56.495
set switch_x {17.375 31.125 44.875 58.625}
foreach bit {3 2 1 0} cx $switch_x top {rs_seg3 rs_seg2 rs_seg1 rs_seg0} bottom {rs_seg2 rs_seg1 rs_seg0 vss} {
    mos xsw$bit nmos 20 0.45 15 $cx $yswitch $top $bottom trim$bit
}

# ROW B: NMOS cascodes, start-up and the sink cascode line
set yb 40.895
set ybs 36.895
mos xmc1 nmos 10 1 4 77.06 $yb vbnc vbn vbnc
mos xmc2 nmos 10 1 4 83.88 $yb vbp n2 vbnc
mos xms1 nmos 2 1 1 88.48 $ybs vbp vbn startup
mos xms2 nmos 10 1 2 91.85 $yb startup vss vbn
mos xmnw nmos 2 4 1 96.72 $ybs vbns vss vbns
set sink_x {103.06 109.88 116.70 123.52}
foreach index {1 2 3 4} cx $sink_x line {isnk_in isnk_sum isnk_casc isnk_ab} {
    mos xmkc$index nmos 10 1 4 $cx $yb $line k$index vbns
}

# PMOS BAND: mirror units over their cascodes, the start-up pull-up on top
# MP1 and MP2 are interdigitated finger by finger (A B A B B A B A) at the centre of
# the row, with the copies as whole units on both sides.
set unit_x {88.59 107.41 126.23 190.49 209.31}
lassign $unit_x xq1 xq2 xpw xq3 xq4
set xpc1 154.8
set xpc2 161.9
set y1 58.995
set y2 72.495
mos xdpl pmos 10 4 1 76.34 $y2 vdd vdd vdd tie
foreach name {xmq1 xmq2 xmpw xmq3 xmq4} cx $unit_x node {q1 q2 pw q3 q4} {
    mos $name pmos 10 4 4 $cx $y2 $node vdd vbp
}
set mirror_left 136.0
set mirror_right 180.6
foreach k {0 1 2 3 4 5 6 7} node {p1 p2 p1 p2 p2 p1 p2 p1} {
    set cx [expr {138.48 + $k * 5.68}]
    if {$k < 4} {
        mos xmp$k pmos 10 4 1 $cx $y2 $node vdd vbp
    } else {
        mos xmp$k pmos 10 4 1 $cx $y2 vdd $node vbp
    }
}
mos xmpb pmos 8 4 1 221.56 [expr {$y2 - 1.0}] vbpc vdd vbpc
mos xdpr pmos 10 4 1 227.24 $y2 vdd vdd vdd tie
foreach name {xmqc1 xmqc2 xmpcw xmpc1 xmpc2 xmqc3 xmqc4} cx [list $xq1 $xq2 $xpw $xpc1 $xpc2 $xq3 $xq4] \
        node {q1 q2 pw p1 p2 q3 q4} drain {isrc_in isrc_sum vbns vbnc vbp isrc_casc isrc_ab} {
    mos $name pmos 10 1 4 $cx $y1 $drain $node vbpc
}
mos xms3 pmos 0.5 150 1 150.0 82.045 vdd startup vss
foreach x {-75.19 75.19} dir {-1 1} {
    set strip [expr {150.0 + $x}]
    rect metal2 [expr {$dir < 0 ? $strip - 0.4 : $strip - 0.1}] 81.73 [expr {$dir < 0 ? $strip + 0.1 : $strip + 0.4}] 82.17
}
rect nwell 67.0 51.7 237.0 85.7

# TIES
tie p 2.0 0.0 $right 0.4
tie p 2.0 34.4 $right 34.8
tie p 10.0 45.0 65.0 45.4
tie p 10.0 71.0 65.0 71.4
tie p 66.0 50.3 $right 50.7
foreach y {52.5 66.0 80.3 84.3} {
    tie n 68.5 $y 236.0 [expr {$y + 0.4}]
}

# COLUMNS
column vss 64.0
column vss 95.0
column vss 234.0
column vss 300.0
column vdd 73.0
column vdd 232.5
column vbn 66.5
column n2 67.3
column vbnc 68.1
column vbp 68.9
column vbpc 69.7
column vbpc 225.0
column startup 93.6
column vbns 98.2
column rs_top 9.0
column rs_seg3 12.5
column rs_seg2 33.2
column rs_seg1 43.2
column rs_seg0 48.1
foreach index {1 2 3 4} x $sink_x {
    column k$index $x
}
foreach node {q1 q2 pw p1 p2 q3 q4} x [list $xq1 $xq2 $xpw $xpc1 $xpc2 $xq3 $xq4] {
    column $node [expr {$x + 0.6}]
}

# TRACKS: reference row
track vss 0.2 0.0 $right
track vss 2.4 2.0 $right
track rs_top 3.6 8.5 290.0
track n2 4.8 40.0 [expr {$row_right - 100}]
track vbn 6.0 0.0 $row_right
track gm_drain 7.2 0.0 $core_right
track k1 8.4 4.0 104.0
track k2 9.6 4.0 110.5
track k3 10.8 116.0 [expr {$row_right - 60}]
track k4 12.0 123.0 [expr {$row_right - 30}]
track vbpc 13.2 69.0 $row_right
track vbn 32.6 4.0 $row_right
track gm_gate 33.4 0.0 $core_right
track vss 34.6 2.0 $right

# TRACKS: R_S array and switches
track rs_seg3 41.6 5.5 15.2
track rs_seg2 42.4 31.6 35.0
track rs_seg1 43.2 41.6 44.9
track rs_seg0 44.0 46.5 49.9
track vss [expr {$pad_bottom + 0.185}] 50.5 65.0
track vss 45.2 10.0 65.0
foreach y {48.0 58.8} {
    track rs_seg3 $y 10.8 24.0
    track rs_seg2 [expr {$y + 1.2}] 10.8 37.8
    track rs_seg1 [expr {$y + 2.4}] 24.4 51.6
    track rs_seg0 [expr {$y + 3.6}] 38.2 65.3
    track vss [expr {$y + 4.8}] 52.0 65.5
}
foreach bit {3 2 1 0} y {67.5 68.3 69.1 69.9} {
    track trim$bit $y 0.0 65.5
}
track vss 71.2 10.0 65.0
track rs_top [expr {$yfixed + 27.79}] 5.0 9.6

# TRACKS: row B
track vbn 36.3 66.0 89.5
track vss 36.3 90.6 99.3
track vbp 37.3 68.5 88.9
track vbns 37.3 94.0 98.7
track startup 38.3 90.0 94.0
track vbnc 39.1 67.6 80.0
track n2 39.9 66.8 86.8
foreach y {40.7 41.5 42.3 43.1} line {isnk_in isnk_sum isnk_casc isnk_ab} cx $sink_x {
    track $line $y [expr {$cx - 3.0}] $right
}
foreach index {1 2 3 4} cx $sink_x {
    track k$index 44.7 [expr {$cx - 1.6}] [expr {$cx + 1.6}]
}
track vbnc 46.9 67.6 86.5
track startup 47.7 87.0 94.0
track vbn 48.5 66.0 93.0
track vbns 49.3 95.0 126.5
track vss 50.5 66.0 $right

# TRACKS: PMOS band
track vdd 52.7 67.0 236.0
foreach node {q1 q2 pw p1 p2 q3 q4} x [list $xq1 $xq2 $xpw $xpc1 $xpc2 $xq3 $xq4] {
    track $node 54.5 [expr {$x - 1.6}] [expr {$x + 1.6}]
}
track vbnc 55.7 67.6 [expr {$xpc1 + 3.0}]
track vbp 56.9 68.5 [expr {$xpc2 + 3.0}]
track vbns 58.1 97.7 [expr {$xpw + 3.0}]
foreach y {59.3 60.5 61.7 62.9} line {isrc_in isrc_sum isrc_casc isrc_ab} x [list $xq1 $xq2 $xq3 $xq4] {
    track $line $y [expr {$x - 3.0}] $right
}
track vbpc 65.0 69.2 225.6
track vdd 66.2 67.0 236.0
track vdd 68.0 67.0 236.0
track vbpc 70.0 219.0 225.6
foreach node {q1 q2 pw q3 q4} x $unit_x {
    track $node 76.8 [expr {$x - 9.0}] [expr {$x + 9.0}]
}
track p1 76.8 $mirror_left $mirror_right
track p2 75.6 $mirror_left $mirror_right
track vbp 78.5 68.5 217.0
track vbpc 79.3 221.0 225.6
track vdd 80.5 67.0 236.0
track vdd 81.95 72.5 75.5
track startup 81.95 93.0 226.0
track vss 83.3 148.0 234.6
track vdd 84.5 67.0 $right

draw_columns

# PORTS
ports [list \
        vdd metal3 [expr {$right - 1}] 84.31 $right 84.69 \
        vss metal3 0.0 0.01 1.0 0.39 \
        trim3 metal3 0.0 67.31 1.0 67.69 \
        trim2 metal3 0.0 68.11 1.0 68.49 \
        trim1 metal3 0.0 68.91 1.0 69.29 \
        trim0 metal3 0.0 69.71 1.0 70.09 \
        vbn metal3 0.0 5.81 1.0 6.19 \
        gm_gate metal3 0.0 33.21 1.0 33.59 \
        gm_drain metal3 0.0 7.01 1.0 7.39 \
        isnk_in metal3 [expr {$right - 1}] 40.51 $right 40.89 \
        isrc_in metal3 [expr {$right - 1}] 59.11 $right 59.49 \
        isnk_sum metal3 [expr {$right - 1}] 41.31 $right 41.69 \
        isrc_sum metal3 [expr {$right - 1}] 60.31 $right 60.69 \
        isnk_casc metal3 [expr {$right - 1}] 42.11 $right 42.49 \
        isrc_casc metal3 [expr {$right - 1}] 61.51 $right 61.89 \
        isnk_ab metal3 [expr {$right - 1}] 42.91 $right 43.29 \
        isrc_ab metal3 [expr {$right - 1}] 62.71 $right 63.09]

finish bias_generator
