load output_stage
units microns
drc off
snap internal

source layout/place.tcl

set right 402.0
set top 68.0

# RESISTOR ARRAYS
# rppd strips 2 um wide at a 2.48 um pitch; x0 is the first strip's centre and yc the
# centre of the bodies. Pads sit 0.055 to 0.425 um beyond each end of a body.
proc resistors {name l nx x0 yc} {
    box values [expr {$x0 - 1.56}] [expr {$yc - $l / 2 - 0.99}] [expr {$x0 - 1.56}] [expr {$yc - $l / 2 - 0.99}]
    magic::gencell sg13g2::rppd $name w 2.0 l $l bar 0 nx $nx
}

proc strip_at {x0 k} {
    return [expr {$x0 + $k * 2.48}]
}

proc pad_y {yc l end} {
    if {$end eq "top"} {
        return [expr {$yc + $l / 2 + 0.24}]
    }
    return [expr {$yc - $l / 2 - 0.24}]
}

# Strips in series, joined on Metal2 at alternate ends; the first joint is at first_end
proc series {x0 nx yc l first_end} {
    for {set j 0} {$j < $nx - 1} {incr j} {
        set end [expr {$j % 2 == 0 ? $first_end : ($first_end eq "top" ? "bottom" : "top")}]
        set y [pad_y $yc $l $end]
        rect metal2 [expr {[strip_at $x0 $j] - 0.93}] [expr {$y - 0.185}] \
            [expr {[strip_at $x0 [expr {$j + 1}]] + 0.93}] [expr {$y + 0.185}]
    }
}

# A Metal2 lead from a strip's pad to the height of a track, registered for that track
proc lead {net x ypad y} {
    if {$y > $ypad} {
        rect metal2 [expr {$x - 0.15}] $ypad [expr {$x + 0.15}] [expr {$y + 0.3}]
    } else {
        rect metal2 [expr {$x - 0.15}] [expr {$y - 0.3}] [expr {$x + 0.15}] $ypad
    }
    pad $net $x [expr {$y - 0.3}] [expr {$y + 0.3}]
}

# Dummy strip: both heads strapped to the guard ring on Metal1
proc dummy_strip {x yc l side} {
    foreach y [list [expr {$yc + $l / 2 + 0.095}] [expr {$yc - $l / 2 - 0.385}]] {
        if {$side eq "left"} {
            rect metal1 [expr {$x - 2.2}] $y [expr {$x + 0.5}] [expr {$y + 0.29}]
        } else {
            rect metal1 [expr {$x - 0.5}] $y [expr {$x + 2.2}] [expr {$y + 0.29}]
        }
    }
}

# WIDE WIRING
# A Metal3 band across a device, with via2 arrays on the strips of its net
proc band {net x1 y1 x2 y2} {
    global strips
    rect metal3 $x1 $y1 $x2 $y2
    foreach strip $strips {
        lassign $strip snet x sy1 sy2
        if {$snet eq $net && $x > $x1 && $x < $x2} {
            for {set y [expr {$y1 + 0.25}]} {$y < $y2 - 0.2} {set y [expr {$y + 0.5}]} {
                if {$y > $sy1 + 0.15 && $y < $sy2 - 0.15} {
                    via via2 $x $y
                }
            }
        }
    }
}

# Top plate of a cmim brought down to a Metal3 landing at (x, y): a Metal5 island beside
# the bottom plate, TopVia1, Via4 and Via3, and a TopMetal1 tab over to the plate
proc top_plate {x y plate_x} {
    rect metal3 [expr {$x - 0.9}] [expr {$y - 0.7}] [expr {$x + 0.9}] [expr {$y + 0.7}]
    rect metal4 [expr {$x - 0.9}] [expr {$y - 0.7}] [expr {$x + 0.9}] [expr {$y + 0.7}]
    rect metal5 [expr {$x - 0.95}] [expr {$y - 1.0}] [expr {$x + 0.95}] [expr {$y + 1.0}]
    vias via3 [expr {$x - 0.9}] [expr {$y - 0.7}] [expr {$x + 0.9}] [expr {$y + 0.7}]
    vias via4 [expr {$x - 0.9}] [expr {$y - 0.7}] [expr {$x + 0.9}] [expr {$y + 0.7}]
    rect via5 [expr {$x - 0.6}] [expr {$y - 0.6}] [expr {$x + 0.6}] [expr {$y + 0.6}]
    if {$plate_x > $x} {
        rect metal6 [expr {$x - 0.95}] [expr {$y - 1.2}] $plate_x [expr {$y + 1.2}]
    } else {
        rect metal6 $plate_x [expr {$y - 1.2}] [expr {$x + 0.95}] [expr {$y + 1.2}]
    }
}

# LEFT BLOCK: cascode and sum-diode bias resistors, straight strips in series
# RCP 6 x 60 um = 360 um, RCN 8 x 52.5 um = 420 um, RBS 4 x 49.85 um = 199.4 um
set xrcp 4.06
set xrcn 21.56
set xrbs 44.06
resistors xrcp 60.0 6 $xrcp 34.0
resistors xrcn 52.5 8 $xrcn 30.25
resistors xrbs 49.85 4 $xrbs 28.925
series $xrcp 6 34.0 60.0 bottom
series $xrcn 8 30.25 52.5 top
series $xrbs 4 28.925 49.85 top
lead vdd $xrcp [pad_y 34.0 60.0 top] 67.6
lead cascode_p_source [strip_at $xrcp 5] [pad_y 34.0 60.0 top] 45.6
lead cascode_n_source $xrcn [pad_y 30.25 52.5 bottom] 22.2
lead vss [strip_at $xrcn 7] [pad_y 30.25 52.5 bottom] 0.3
lead vss $xrbs [pad_y 28.925 49.85 bottom] 0.3
lead sum_diode_degen [strip_at $xrbs 3] [pad_y 28.925 49.85 bottom] 10.2

# Fingers of two devices A and B as A B B A repeated, each {name drain source}; the right
# half turns drain and source so that the row is its own mirror image
proc abba_row {type l fingers x0 pitch y a b gate} {
    for {set k 0} {$k < $fingers} {incr k} {
        set cx [expr {$x0 + $k * $pitch}]
        lassign [expr {$k % 4 == 0 || $k % 4 == 3 ? $a : $b}] name drain source
        if {$k < $fingers / 2} {
            mos $name$k $type 10 $l 1 $cx $y $drain $source $gate
        } else {
            mos $name$k $type 10 $l 1 $cx $y $source $drain $gate
        }
    }
}

# Two matched resistors as the middle strips of four, a dummy strip each side: their own
# ends leave from the inner side's pads, both far ends go to one net; each lead is
# {net track_y}
proc resistor_pair {name l x y inner left right far} {
    resistors $name $l 4 $x $y
    dummy_strip $x $y $l left
    dummy_strip [strip_at $x 3] $y $l right
    set outer [expr {$inner eq "top" ? "bottom" : "top"}]
    foreach k {1 2} own [list $left $right] {
        lead [lindex $own 0] [strip_at $x $k] [pad_y $y $l $inner] [lindex $own 1]
        lead [lindex $far 0] [strip_at $x $k] [pad_y $y $l $outer] [lindex $far 1]
    }
}

# ROW N1: sum diode MBS, then MNL (A) and MNR (B) finger by finger as A B B A repeated
# thirteen times between two dummies; the right half is mirrored
set yn1 8.6
mos xmbs nmos 10 2 4 60.41 $yn1 isrc_sum sum_diode_degen isrc_sum
mos xdn1l nmos 10 2 1 67.66 $yn1 vss vss vss tie
abba_row nmos 2 52 71.34 3.68 $yn1 {xmnl dp_n bottom_degen_left} {xmnr dp_p bottom_degen_right} isrc_sum
mos xdn1r nmos 10 2 1 262.70 $yn1 vss vss vss tie

# RBL and RBR side by side between two dummy strips
resistor_pair xrb 30.2 267.56 18.1 top {bottom_degen_left 5.4} {bottom_degen_right 6.6} {vss 0.3}

# ROW N2: cascode bias, cascodes, mirror-side floating source, class-AB NMOS and its diode
set yn2 24.2
mos xmcn nmos 5.3 0.5 5 57.85 [expr {$yn2 - 2.35}] isrc_casc cascode_n_source isrc_casc
mos xmncl nmos 10 0.5 10 65.75 $yn2 float_low dp_n isrc_casc
mos xmncr nmos 10 0.5 10 75.85 $yn2 gate_n dp_p isrc_casc
mos xmfn nmos 10 1 18 93.97 $yn2 mirror_gate float_low isrc_ab
mos xmabn nmos 10 1 9 113.90 $yn2 ab_drain gate_n isrc_ab
mos xd2n nmos 10 1 6 125.55 $yn2 isrc_ab ab_n_mid isrc_ab

# ROW P2: cascode bias, isnk_sum termination and PMOS cascodes in the vdd well; MABD and
# MABP in a well on gate_p; D2P beside MABP in its own well on ab_p_mid
set yp2 42.0
mos xmcp pmos 9.0 0.5 3 57.59 $yp2 isnk_casc cascode_p_source isnk_casc
mos xmps pmos 10 1 1 62.14 $yp2 isnk_sum vdd isnk_sum tie
mos xmpcl pmos 10 0.5 15 71.97 $yp2 mirror_gate dn_n isnk_casc
mos xmpcr pmos 10 0.5 15 87.71 $yp2 gate_p dn_p isnk_casc
mos xmabd pmos 10 1 1 98.96 $yp2 ab_drain gate_p ab_drain tie
mos xmabp pmos 10 1 18 114.61 $yp2 gate_n gate_p isnk_ab
mos xd2p pmos 10 1 12 139.35 $yp2 isnk_ab ab_p_mid isnk_ab

# ROW P1: MPL (A) and MPR (B) finger by finger as A B B A repeated four times between two
# dummies; the right half is mirrored
set yp1 57.8
mos xdp1l pmos 10 1 1 56.96 $yp1 vdd vdd vdd tie
abba_row pmos 1 16 59.64 2.68 $yp1 {xmpl dn_n top_degen_left} {xmpr dn_p top_degen_right} mirror_gate
mos xdp1r pmos 10 1 1 102.52 $yp1 vdd vdd vdd tie

# RTL and RTR side by side between two dummy strips, outside the well
resistor_pair xrt 17.0 107.56 58.1 bottom {top_degen_left 58.2} {top_degen_right 59.4} {vdd 67.6}

# WELLS
rect nwell 55.0 34.05 95.2 66.1
rect nwell 55.0 49.7 104.3 66.1
rect nwell 97.1 34.05 128.2 47.9
rect nwell 130.1 34.05 148.6 47.9

# MILLER COMPENSATION: nulling resistors beside the capacitors, bottom plates on out
set xrzp 157.56
set xrzn 261.06
resistors xrzp 22.0 1 $xrzp 51.0
resistors xrzn 22.0 1 $xrzn 51.0
lead gate_p $xrzp [pad_y 51.0 22.0 bottom] 38.4
lead miller_p $xrzp [pad_y 51.0 22.0 top] 63.6
lead gate_n $xrzn [pad_y 51.0 22.0 bottom] 25.8
lead miller_n $xrzn [pad_y 51.0 22.0 top] 63.6

box values 161.4 18.4 161.4 18.4
magic::gencell sg13g2::cap_cmim xcmp w 46 l 46 wmax 46 lmax 46
box values 210.4 18.4 210.4 18.4
magic::gencell sg13g2::cap_cmim xcmn w 46 l 46 wmax 46 lmax 46
rect metal5 208.0 20.0 211.0 64.0
top_plate 159.85 63.6 163.0
top_plate 259.15 63.6 256.0

# CURRENT LIMIT
# RSP 2 x 60 um = 120 um and RSN 3 x 60 um = 180 um in one array of straight strips
set xrs 288.08
resistors xrs 60.0 5 $xrs 34.0
series $xrs 2 34.0 60.0 bottom
series [strip_at $xrs 2] 3 34.0 60.0 bottom
lead vdd $xrs [pad_y 34.0 60.0 top] 67.6
lead compare_p [strip_at $xrs 1] [pad_y 34.0 60.0 top] 63.0
lead compare_n [strip_at $xrs 2] [pad_y 34.0 60.0 top] 64.2
lead vss [strip_at $xrs 4] [pad_y 34.0 60.0 bottom] 0.3

# RLN 4 x 15 um in the free space above RBL and RBR, both ends at the bottom
set xrln 270.0
resistors xrln 15.0 4 $xrln 44.0
series $xrln 4 44.0 15.0 top
lead clamp_degen_n $xrln [pad_y 44.0 15.0 bottom] 35.6
lead vss [strip_at $xrln 3] [pad_y 44.0 15.0 bottom] 34.4

# ROW L1: MN1 to MN3 between two dummies, then MBD and MBN
set yl1 7.6
set x 301.0
mos xdl1l nmos 10 1 1 [next 2.68] $yl1 vss vss vss tie
mos xmn1 nmos 10 1 1 [next 2.68] $yl1 mirror_p vss mirror_p tie
mos xmn2 nmos 10 1 1 [next 2.68] $yl1 equal_p vss mirror_p
mos xmn3 nmos 10 1 1 [next 2.68] $yl1 compare_p vss mirror_p
mos xdl1r nmos 10 1 1 [next 2.68] $yl1 vss vss vss tie
mos xmbd nmos 10 1 2 [next 4.06] $yl1 offset_bias vss offset_bias
mos xmbn nmos 10 1 4 [next 6.82] $yl1 compare_n vss offset_bias

# ROW L2: MLN, then MTN and MTND side by side between two dummies
set yl2 21.4
set x 301.0
mos xmln nmos 2.5 1 1 [next 2.68] $yl2 miller_n clamp_degen_n compare_n
mos xdl2l nmos 5.0 0.5 1 [next 2.18] $yl2 vss vss vss tie
mos xmtn nmos 5.0 0.5 1 [next 2.18] $yl2 mirror_n copy_n equal_n
mos xmtnd nmos 5.0 0.5 1 [next 2.18] $yl2 equal_n out equal_n
mos xdl2r nmos 5.0 0.5 1 [next 2.18] $yl2 vss vss vss tie

# ROW L3: MTP and MTPD side by side, each in a well of its own on its source, then MBP
# and MBQ in the vdd well
set yl3 40.0
mos xmtp pmos 10 0.5 1 302.5 $yl3 mirror_p copy_p equal_p
mos xmtpd pmos 10 0.5 1 306.8 $yl3 equal_p out equal_p
set x 310.5
mos xmbp pmos 10 1 4 [next 6.82] $yl3 compare_p vdd isnk_sum
mos xmbq pmos 10 1 1 [next 2.68] $yl3 offset_bias vdd isnk_sum

# Tie of a well of its own under its device, joined on Metal1 to the source strip. The
# well reaches 0.76 um past the tie, since 0.63 um failed NW.e1 on these short ties.
proc own_well {net cx cy l} {
    set bottom [expr {$cy - 6.4}]
    tie n [expr {$cx - 0.45}] $bottom [expr {$cx + 0.45}] [expr {$bottom + 0.4}] $net
    set source [expr {$cx + ($l + 0.38) / 2}]
    rect metal1 [expr {$source - 0.13}] $bottom [expr {$source + 0.13}] [expr {$cy - 4.9}]
    rect nwell [expr {$cx - 1.21}] [expr {$bottom - 0.76}] [expr {$cx + 1.21}] [expr {$cy - 5.6}]
}

own_well copy_p 302.5 $yl3 0.5
own_well out 306.8 $yl3 0.5

# ROW L4: MLP, then MP1 to MP3 between two dummies
set yl4 56.0
set x 301.0
mos xmlp pmos 5.0 1 1 [next 2.68] $yl4 miller_p vdd compare_p
mos xdl4l pmos 10 1 1 [next 2.68] $yl4 vdd vdd vdd tie
mos xmp1 pmos 10 1 2 [next 4.06] $yl4 mirror_n vdd mirror_n
mos xmp2 pmos 10 1 2 [next 4.06] $yl4 equal_n vdd mirror_n
mos xmp3 pmos 10 1 2 [next 4.06] $yl4 compare_n vdd mirror_n
mos xdl4r pmos 10 1 1 [next 2.68] $yl4 vdd vdd vdd tie

rect nwell 300.38 50.285 320.84 61.525
rect nwell 309.88 34.285 319.62 50.285
tie n 310.6 49.0 318.9 49.4

# OUTPUT PAIR
# Each row holds D1N or D1P and the copy MSN or MSP, each between dummies, and then MON or
# MOP. Every single finger is drawn at the output device's own width and length.
proc output_row {side type w l y rail gate pitch width} {
    global x
    set x 333.0
    mos xd${side}l $type $w $l 1 [next $pitch] $y $rail $rail $rail tie
    mos xd1$side $type $w $l 1 [next $pitch] $y ab_${side}_mid $rail ab_${side}_mid tie
    mos xd${side}m $type $w $l 1 [next $pitch] $y $rail $rail $rail tie
    mos xms$side $type $w $l 1 [next $pitch] $y copy_$side $rail $gate
    mos xd${side}r $type $w $l 1 [next $pitch] $y $rail $rail $rail tie
    mos xmo$side $type $w $l 64 [next $width] $y out $rail $gate
}

set ymon 6.0
set ymop 60.0
output_row n nmos 2.5 0.45 $ymon vss gate_n 2.13 54.42
output_row p pmos 5.0 0.4 $ymop vdd gate_p 2.08 51.22

# Strips of a net in a row carried on Metal2 from the row's centre down to y_end
proc extend {net x1 x2 y_row y_end} {
    global strips
    set found {}
    foreach strip $strips {
        lassign $strip snet x sy1 sy2
        if {$snet eq $net && $x > $x1 && $x < $x2 && $sy1 < $y_row && $sy2 > $y_row} {
            rect metal2 [expr {$x - 0.1}] $y_end [expr {$x + 0.1}] $y_row
            lappend found [list $x $sy1]
        }
    }
    foreach strip $found {
        lassign $strip x sy1
        pad $net $x $y_end $sy1
    }
}

extend vss 332.0 398.0 $ymon 1.0
extend out 343.0 394.0 $ymop 53.0
extend copy_p 338.0 339.5 $ymop 53.0
extend ab_p_mid 335.0 335.5 $ymop 53.0

rect nwell 331.88 56.785 394.24 65.3

# vss: a plate under the MON row, on the bottom rail
rect metal3 332.4 0.0 397.6 0.6
band vss 332.4 0.6 397.6 4.15

# out: MON's drain band under a Metal4 strap 8.25 um wide that runs to the right edge, a
# Metal4 column 8 um wide up to the plate under MOP, and a Metal5 strip to the bottom plates
band out 343.6 4.75 397.3 7.2
band copy_n 339.3 4.75 339.8 7.2
rect metal4 343.6 4.75 $right 13.0
vias via3 343.6 4.75 397.3 7.2
rect metal4 343.6 13.0 351.6 53.0
band out 343.3 53.0 393.8 57.0
band copy_p 339.1 53.0 339.7 57.0
rect metal4 343.3 53.0 393.8 57.0
vias via3 343.3 53.0 393.8 57.0
rect metal5 257.0 28.0 351.6 31.0
vias via4 343.6 28.0 351.6 31.0

# out of MTND and MTPD onto the column
via via3 344.2 22.8
via via3 344.2 41.4

# vdd: MOP's source band and the rail along the top edge under one Metal4 sheet. The
# well's tie is drawn first, because a band puts vias only on the patches already drawn.
tie n 332.6 64.1 393.4 64.5
band vdd 332.5 57.6 394.0 62.32
band vdd 331.0 64.05 $right $top
rect metal4 332.5 57.6 394.0 $top
vias via3 332.5 57.6 394.0 62.32
vias via3 332.5 64.05 394.0 $top

# TIES
tie p 2.0 0.1 401.5 0.5
tie p 55.5 16.2 264.5 16.6
tie p 55.5 32.8 150.0 33.2
tie n 56.0 34.8 94.5 35.2
tie n 97.8 34.8 127.5 35.2 gate_p
tie n 130.8 34.8 147.9 35.2 ab_p_mid
tie n 56.0 50.5 103.5 50.9
tie n 56.0 65.0 103.5 65.4
tie p 300.5 16.2 326.0 16.6

# substrate tie ring around the output pair
tie p 326.6 0.1 327.0 67.6
tie p 399.6 0.1 400.0 67.6
tie p 326.6 67.2 400.0 67.6

# COLUMNS
column vss 54.5
column vss 150.0
column vss 264.0
column vdd 63.0
column vdd 101.0
column isrc_sum 57.0
column isnk_casc 58.0
column isrc_casc 58.5
column dp_n 61.5
column dp_p 72.0
column mirror_gate 66.0
column mirror_gate 82.0
column dn_n 70.0
column dn_p 90.0
column ab_drain 108.0
column gate_p 110.0
column gate_n 112.5
column isrc_ab 126.0
column ab_p_mid 135.0
column isnk_ab 140.0
column isnk_ab 98.0
column ab_n_mid 282.0
column ab_p_mid 283.0
column gate_p 285.0
column gate_n 287.0
column isnk_sum 64.0
column miller_p 157.3
column miller_n 261.7

# COLUMNS: current limit
column vss 300.8
column vdd 319.2
column mirror_p 303.9
column copy_p 303.3
column equal_p 306.5
column compare_p 309.3
column mirror_n 305.5
column equal_n 308.2
column compare_n 316.0
column clamp_degen_n 302.5
column offset_bias 317.4

# COLUMNS: output pair, from the tracks that cross the current limit
column gate_n 328.0
column gate_p 328.0
column ab_n_mid 328.8
column ab_p_mid 328.8
column copy_n 329.6
column copy_p 329.6

# TRACKS: bottom rail and row N1
track vss 0.3 0.0 $right
track vss 4.2 66.0 265.0
track bottom_degen_left 5.4 70.0 272.9
track bottom_degen_right 6.6 70.0 272.9
track dp_n 7.8 0.0 261.0
track dp_p 9.0 0.0 261.0
track sum_diode_degen 10.2 51.0 66.0
track isrc_sum 11.4 0.0 66.0
track isrc_sum 15.0 55.5 261.0
track vss 16.4 54.0 265.0

# TRACKS: row N2
track dp_n 19.8 60.7 70.8
track isrc_ab 19.8 120.9 130.5
track isrc_casc 21.0 0.0 60.4
track ab_n_mid 21.0 120.9 282.3
track cascode_n_source 22.2 21.0 61.0
track float_low 23.4 61.0 107.0
track dp_p 24.6 71.0 81.0
track gate_n 25.8 71.0 287.3
track mirror_gate 27.0 81.0 107.0
track ab_drain 28.2 107.0 121.0
track isrc_casc 30.6 55.5 81.0
track isrc_ab 31.8 0.0 130.5
track vss 33.0 54.0 150.5

# TRACKS: row P2
track vdd 35.0 55.5 95.0
track gate_p 35.0 97.5 127.8
track ab_p_mid 35.0 130.5 148.3
track mirror_gate 38.4 64.5 80.0
track gate_p 38.4 80.6 285.3
track dn_p 39.6 80.6 95.0
track gate_n 39.6 97.0 128.0
track dn_n 40.8 64.5 80.0
track ab_drain 40.8 97.0 108.5
track vdd 42.0 55.5 64.5
track isnk_ab 42.0 129.8 148.5
track isnk_sum 43.2 0.0 64.2
track ab_p_mid 43.2 129.8 283.3
track isnk_casc 44.4 0.0 60.4
track cascode_p_source 45.6 16.0 61.0
track isnk_casc 48.2 55.5 95.0
track isnk_ab 48.2 96.5 148.5
track isnk_ab 49.4 0.0 100.0

# TRACKS: row P1 and the top
track vdd 50.7 55.5 104.0
track vdd 54.6 55.5 104.0
track dn_n 55.8 0.0 103.5
track dn_p 57.0 0.0 103.5
track top_degen_left 58.2 55.5 110.5
track top_degen_right 59.4 55.5 113.0
track mirror_gate 64.0 55.5 103.5
track vdd 65.2 55.5 104.0
track vdd 67.6 2.0 $right

# TRACKS: Miller capacitors, and the lines into the current limit
track miller_p 63.6 157.0 160.6
track miller_n 63.6 258.4 262.0
track miller_p 57.8 157.0 301.4
track miller_n 22.2 261.2 301.4
track isnk_sum 45.7 63.5 319.0

# TRACKS: RLN to MLN's source
track clamp_degen_n 35.6 269.5 302.8
track clamp_degen_n 21.6 302.0 303.0
track vss 34.4 263.5 278.0

# TRACKS: current limit, rows L1 and L2
track vss 3.0 300.5 324.9
track mirror_p 4.2 303.5 304.2
track equal_p 5.4 306.2 306.8
track compare_p 6.6 308.9 309.6
track offset_bias 7.8 314.3 317.7
track compare_n 9.0 315.7 324.4
track mirror_p 13.6 303.5 310.3
track offset_bias 14.8 314.9 324.9
track vss 16.4 300.5 326.0
track mirror_n 19.2 305.2 306.3
track equal_n 19.2 307.9 308.5
track vss 20.4 300.5 312.0
track copy_n 21.6 306.7 329.9
track out 22.8 308.9 344.6
track equal_n 24.8 305.9 309.2
track compare_n 26.0 301.5 316.3

# TRACKS: lines that cross the current limit to the output pair
track gate_n 27.2 286.5 328.3
track ab_n_mid 28.4 281.5 329.1
track ab_p_mid 29.6 282.5 329.1
track gate_p 30.8 284.5 328.3

# TRACKS: current limit, rows L3 and L4
track vdd 35.4 309.5 319.5
track compare_p 36.6 309.0 316.4
track offset_bias 37.8 317.2 317.8
track mirror_p 39.0 301.8 304.2
track equal_p 39.0 306.0 306.8
track copy_p 40.2 302.7 303.6
track out 41.4 307.0 344.6
track equal_p 46.9 302.0 307.2
track vdd 49.2 309.6 320.0
track copy_p 51.4 303.0 329.9
track mirror_n 52.6 305.2 309.5
track equal_n 53.8 307.9 313.6
track compare_n 55.0 314.4 317.6
track vdd 56.2 302.3 322.0
track mirror_n 61.8 305.2 317.8
track compare_p 63.0 290.0 309.6
track compare_n 64.2 292.8 316.3

# TRACKS: output pair
track ab_n_mid 5.4 328.5 335.5
track copy_n 6.6 329.3 339.4
track gate_n 8.2 327.7 397.3
track ab_p_mid 54.4 328.5 335.45
track copy_p 55.6 329.3 339.25
track gate_p 63.4 327.7 394.0

draw_columns

# PORTS
ports [list \
        vdd metal3 360.0 67.0 364.0 $top \
        vss metal3 360.0 0.0 364.0 1.0 \
        dn_p metal3 0.0 56.81 1.0 57.19 \
        dn_n metal3 0.0 55.61 1.0 55.99 \
        dp_p metal3 0.0 8.81 1.0 9.19 \
        dp_n metal3 0.0 7.61 1.0 7.99 \
        out metal4 [expr {$right - 1}] 4.75 $right 13.0 \
        isnk_sum metal3 0.0 43.01 1.0 43.39 \
        isrc_sum metal3 0.0 11.21 1.0 11.59 \
        isnk_casc metal3 0.0 44.21 1.0 44.59 \
        isrc_casc metal3 0.0 20.81 1.0 21.19 \
        isnk_ab metal3 0.0 49.21 1.0 49.59 \
        isrc_ab metal3 0.0 31.61 1.0 31.99]

finish output_stage
