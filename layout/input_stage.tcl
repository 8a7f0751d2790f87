load input_stage
units microns
drc off
snap internal

source layout/place.tcl

set right 210.0

# row pitch of a device: its Activ width and 1 um of space
proc span {nf l} {
    return [expr {$nf * ($l + 0.38) + 1.3}]
}

# ROW A: SWITCH DIODES, STEERING MIRROR, REFILL SINK (NMOS, L 2 um)
set ya 6.995
set x 4.0
mos xda1 nmos 10 2 1 [next [span 1 2]] $ya vss vss vss tie
mos xmr1 nmos 10 2 4 [next [span 4 2]] $ya isrc_in ref_1 isrc_in
mos xmr2 nmos 10 2 4 [next [span 4 2]] $ya ref_1 vss ref_1
mos xda2 nmos 10 2 1 [next [span 1 2]] $ya vss vss vss tie

# tail units of the steering mirror in common centroid with its diode units
set x 36.0
mos xda3 nmos 10 2 1 [next [span 1 2]] $ya vss vss vss tie
foreach name {xmnt1 xmnd1 xmnt2 xmnd2 xmnd3 xmnt3 xmnd4 xmnt4} {
    set drain [expr {[string match xmnd* $name] ? "steer" : "tail_n"}]
    mos $name nmos 10 2 6 [next [span 6 2]] $ya $drain vss steer
}
mos xda4 nmos 10 2 1 [next [span 1 2]] $ya vss vss vss tie

set x 171.0
mos xda5 nmos 10 2 1 [next [span 1 2]] $ya vss vss vss tie
mos xmnf nmos 10 2 12 [next [span 12 2]] $ya refill_gate vss steer
mos xda6 nmos 10 2 1 [next [span 1 2]] $ya vss vss vss tie

# ROW B: NMOS PAIR
# P is a finger of MNP, N one of MNN, - a dummy. The right half is the left half
# mirrored with P and N exchanged, so both centroids fall on the centre dummy.
# One row of single fingers in the order of pattern, each letter naming its device as
# {name drain source gate}; "-" is a dummy, {name net}
proc finger_row {pattern type l y devices dummy} {
    set index 0
    foreach finger [split $pattern ""] {
        incr index
        set cx [next [span 1 $l]]
        if {$finger eq "-"} {
            lassign $dummy name net
            mos $name$index $type 10 $l 1 $cx $y $net $net $net tie
        } else {
            lassign [dict get $devices $finger] name drain source gate
            mos $name$index $type 10 $l 1 $cx $y $drain $source $gate
        }
    }
}

set yb 21.395
set x 4.0
finger_row "-PNNPPNNPPNNPPNNPPNN-PPNNPPNNPPNNPPNNPPN-" nmos 3 $yb \
    {P {xmnp dn_p tail_n inp} N {xmnn dn_n tail_n inn}} {xdb vss}
set pair_n_right $x

# ROW C: REFILL RESISTORS
# One rppd array of five 2u x 190u strips turned to run along the row: a dummy,
# RFP, RF, RFN, a dummy from the top. The vdd ends are on the left.
set xres 8.0
set yres 30.75
box values $xres $yres $xres $yres
magic::gencell sg13g2::rppd xrf w 2.0 l 190 bar 0 nx 5
select cell xrf
rotate 90
select clear

proc strip_y {k} {
    global yres
    return [expr {$yres + 6.52 - ($k - 2) * 2.48}]
}
set pad_left [expr {$xres + 0.75}]
set pad_right [expr {$xres + 191.23}]
rect metal2 [expr {$pad_left - 0.185}] [expr {[strip_y 3] - 0.93}] [expr {$pad_left + 0.185}] [expr {[strip_y 1] + 0.93}]
pad vdd $pad_left [expr {[strip_y 3] - 0.93}] [expr {[strip_y 1] + 0.93}]
foreach k {1 2 3} net {refill_p refill_top refill_n} {
    pad $net $pad_right [expr {[strip_y $k] - 0.93}] [expr {[strip_y $k] + 0.93}]
}

# dummy strips: both heads strapped to the guard ring on Metal1
foreach x [list $pad_left $pad_right] {
    rect metal1 [expr {$x - 0.145}] [expr {[strip_y 0] + 0.3}] [expr {$x + 0.145}] [expr {$yres + 13.1}]
    rect metal1 [expr {$x - 0.145}] [expr {$yres - 0.05}] [expr {$x + 0.145}] [expr {[strip_y 4] - 0.3}]
}

# guard ring down to the substrate tie row below it
foreach x {20.0 60.0 100.0 140.0 180.0} {
    rect metal1 $x 29.4 [expr {$x + 0.6}] [expr {$yres + 0.05}]
}

# ROW D: SWITCH AND PMOS PAIR, IN THE WELL ON TAIL_P
set yd 52.295
set x 4.0
mos xdd1 pmos 10 1 1 [next [span 1 1]] $yd tail_p tail_p tail_p tie
mos xmsw pmos 10 1 21 [next [span 21 1]] $yd steer tail_p isrc_in
mos xdd2 pmos 10 1 1 [next [span 1 1]] $yd tail_p tail_p tail_p tie

# P a finger of MPP, N one of MPN. With 25 fingers a side the mirrored pattern of the
# NMOS pair leaves the two centroids 2/25 of a pitch apart, so fingers 21 and 22 are
# exchanged.
set x 42.64
finger_row "-PNNPPNNPPNNPPNNPPNNPNPNPP-NNPPNNPPNNPPNNPPNNPPNNPPN-" pmos 1 $yd \
    {P {xmpp dp_p tail_p inp} N {xmpn dp_n tail_p inn}} {xdp tail_p}
set pair_p_right $x
rect nwell 2.0 45.0 [expr {$pair_p_right + 1.0}] 61.3

# ROW E: TAIL MIRROR AND REFILL MIRROR, IN THE WELL ON VDD
set ye 70.595
set x 4.0
mos xde1 pmos 10 1 1 [next [span 1 1]] $ye vdd vdd vdd tie
foreach name {xmpt1 xmpt2 xmpt3 xmpd xmpt4 xmpt5 xmpt6 xmpt7} {
    set drain [expr {$name eq "xmpd" ? "isnk_in" : "tail_p"}]
    mos $name pmos 10 1 8 [next [span 8 1]] $ye $drain vdd isnk_in
}
mos xde2 pmos 10 1 1 [next [span 1 1]] $ye vdd vdd vdd tie
set mirror_right $x

# P a finger of MPFP, N of MPFN, F of MPF: all three centroids at the row centre
set x 170.5
set index 0
foreach finger [split "-PNFFNP-" ""] {
    incr index
    set cx [next [span 1 2]]
    switch $finger {
        P {mos xmpfp$index pmos 10 2 1 $cx $ye dp_p refill_p refill_gate}
        N {mos xmpfn$index pmos 10 2 1 $cx $ye dp_n refill_n refill_gate}
        F {mos xmpf$index pmos 10 2 1 $cx $ye refill_gate refill_top refill_gate}
        - {mos xdf$index pmos 10 2 1 $cx $ye vdd vdd vdd tie}
    }
}
set refill_right $x
rect nwell 2.0 63.3 [expr {$refill_right + 1.5}] 79.6

# TIES
tie p 2.0 0.4 [expr {$right - 0.5}] 0.8
tie p 2.0 14.8 [expr {$right - 0.5}] 15.2
tie p 2.0 29.2 [expr {$right - 0.5}] 29.6
foreach y {45.8 60.1} {
    tie n 3.0 $y $pair_p_right [expr {$y + 0.4}] tail_p
}
foreach y {64.1 78.4} {
    tie n 3.0 $y [expr {$refill_right + 0.5}] [expr {$y + 0.4}]
}

# COLUMNS
column vss 3.0
column vss 120.0
column vss 209.0
column vdd 3.0
column vdd 140.0
column vdd 190.0
column tail_p 20.0
column tail_p 50.0
column tail_p 80.0
column tail_n 70.0
column tail_n 150.0
column isnk_in 9.0
column isrc_in 12.0
column ref_1 30.0
column steer 38.0
column refill_gate 207.0
column refill_top 201.0
column refill_p 201.8
column refill_n 202.6
column dp_p 205.0
column dp_n 205.8
set x_inp 112.0
set x_inn 112.8
column inp $x_inp
column inn $x_inn

# TRACKS: row A
track vss 0.6 0.0 $right
track vss 2.6 2.0 [expr {$right - 0.5}]
track steer 3.8 36.0 168.0
track tail_n 5.0 36.0 168.0
track isrc_in 6.2 0.0 33.0
track refill_gate 6.2 171.0 208.5
track ref_1 7.4 4.0 33.0
track steer 13.0 36.0 208.5
track isrc_in 13.0 4.0 19.0
track ref_1 13.8 18.0 33.0
track vss 15.0 2.0 $right

# TRACKS: row B
track vss 16.8 2.0 $right
track tail_n 18.0 4.0 $pair_n_right
track dn_p 20.4 4.0 $right
track dn_n 21.2 4.0 $right
# inp and inn change places between rows B and D, and each pair of tracks has a
# shield 1.2 um away on its open side, so both inputs see the same wiring
track vss 26.2 2.0 $right
track inp 27.4 4.0 $pair_n_right
track inn 28.2 4.0 $pair_n_right
track vss 29.4 2.0 $right

# TRACKS: resistors
track vdd [strip_y 2] 2.0 10.0
foreach k {1 2 3} net {refill_p refill_top refill_n} {
    track $net [strip_y $k] 198.5 203.5
}

# TRACKS: row D
track tail_p 46.0 2.0 $pair_p_right
track tail_p 47.8 2.0 $pair_p_right
track steer 49.0 4.0 44.0
track dp_p 50.2 42.0 $right
track dp_n 51.0 42.0 $right
track tail_p 57.1 42.0 $pair_p_right
track isrc_in 58.3 4.0 41.0
track inn 58.3 42.0 $pair_p_right
track inp 59.1 42.0 $pair_p_right
track tail_p 60.3 2.0 $pair_p_right

# TRACKS: row E
track vdd 64.3 2.0 [expr {$refill_right + 1.0}]
track vdd 66.0 2.0 [expr {$refill_right + 1.0}]
track tail_p 67.2 4.0 $mirror_right
track isnk_in 68.4 0.0 $mirror_right
track refill_top 67.2 170.0 203.5
track refill_p 68.4 170.0 203.5
track refill_n 69.6 170.0 203.5
track refill_gate 70.8 170.0 208.5
track dp_p 72.0 170.0 207.0
track dp_n 72.8 170.0 207.0
track isnk_in 76.6 4.0 $mirror_right
track refill_gate 76.6 170.0 208.5
track vdd 78.6 0.0 [expr {$refill_right + 1.0}]

draw_columns

# inp and inn leave at the bottom edge on Metal4, both columns over the same span
set inputs_top [expr {59.1 + 0.25}]
foreach x [list $x_inp $x_inn] {
    rect metal4 [expr {$x - 0.15}] 0.0 [expr {$x + 0.15}] $inputs_top
}

# PORTS
ports [list \
        vdd metal3 0.0 78.41 1.0 78.79 \
        vss metal3 0.0 0.41 1.0 0.79 \
        inp metal4 [expr {$x_inp - 0.15}] 0.0 [expr {$x_inp + 0.15}] 1.0 \
        inn metal4 [expr {$x_inn - 0.15}] 0.0 [expr {$x_inn + 0.15}] 1.0 \
        isnk_in metal3 0.0 68.21 1.0 68.59 \
        isrc_in metal3 0.0 6.01 1.0 6.39 \
        dn_p metal3 [expr {$right - 1}] 20.21 $right 20.59 \
        dn_n metal3 [expr {$right - 1}] 21.01 $right 21.39 \
        dp_p metal3 [expr {$right - 1}] 50.01 $right 50.39 \
        dp_n metal3 [expr {$right - 1}] 50.81 $right 51.19]

finish input_stage
