# Half-adder doubler layout

namespace eval doubler {
    variable pitch 0.51
}

# Place a generated MOS by the diffusion edge that faces its channel
# The gate contacts are drawn on that side only (face up: above the device), so that
# the source stripes can run to the supply taps on the other side. The generator's
# bounding box then ends 0.37 um beyond that edge (poly over the gate contact).
proc doubler::mos {type name xc edge wf nf conn face} {
    variable pitch
    box 0 0 0 0
    if {$face eq "up"} { set top 1; set bot 0 } else { set top 0; set bot 1 }
    magic::gencell sg13g2::$type $name w $wf l 0.13 nf $nf m 1 \
        viasrc 0 viadrn 0 viagate 0 conn_gates $conn guard 0 topc $top botc $bot
    set bb [box values]
    set dx [filar::grid [expr {$xc - ([lindex $bb 0] + [lindex $bb 2]) / 2.0}]]
    if {$face eq "up"} {
        set dy [filar::grid [expr {$edge - ([lindex $bb 3] - 0.37)}]]
        set mid [expr {$edge - $wf / 2.0}]
        set pad [expr {$edge + 0.22}]
        set s1 [expr {$edge - $wf + 0.07}]
        set s2 [expr {$edge - 0.07}]
    } else {
        set dy [filar::grid [expr {$edge - ([lindex $bb 1] + 0.37)}]]
        set mid [expr {$edge + $wf / 2.0}]
        set pad [expr {$edge - 0.22}]
        set s1 [expr {$edge + 0.07}]
        set s2 [expr {$edge + $wf - 0.07}]
    }
    select cell $name
    move $dx $dy
    select clear
    set sd {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend sd [filar::grid [expr {$xc + ($i - $nf / 2.0) * $pitch}]]
    }
    set gates {}
    for {set i 0} {$i < $nf} {incr i} {
        lappend gates [filar::grid [expr {$xc + ($i + 0.5 - $nf / 2.0) * $pitch}]]
    }
    return [dict create sd $sd gates $gates mid [filar::grid $mid] pad [filar::grid $pad] \
        s1 [filar::grid $s1] s2 [filar::grid $s2] face $face]
}

# Via1 with Metal1 and Metal2 just enclosing it, long in y
proc doubler::v1 {x y {m2 0.30}} {
    filar::rect metal1 [expr {$x - 0.13}] [expr {$y - 0.15}] [expr {$x + 0.13}] [expr {$y + 0.15}]
    filar::rect metal2 [expr {$x - 0.13}] [expr {$y - $m2 / 2.0}] [expr {$x + 0.13}] [expr {$y + $m2 / 2.0}]
    filar::rect via1 [expr {$x - 0.10}] [expr {$y - 0.10}] [expr {$x + 0.10}] [expr {$y + 0.10}]
}

# Via2 from a vertical Metal2 onto a horizontal Metal3 track
proc doubler::v2 {x y} {
    filar::rect metal2 [expr {$x - 0.13}] [expr {$y - 0.15}] [expr {$x + 0.13}] [expr {$y + 0.15}]
    filar::rect metal3 [expr {$x - 0.15}] [expr {$y - 0.13}] [expr {$x + 0.15}] [expr {$y + 0.13}]
    filar::rect via2 [expr {$x - 0.10}] [expr {$y - 0.10}] [expr {$x + 0.10}] [expr {$y + 0.10}]
}

# Tie Metal1 to a track through Metal2
# The Metal2 between the stacked vias is drawn 0.56 um long for its minimum area.
proc doubler::stack {x y} {
    doubler::v1 $x $y 0.56
    doubler::v2 $x $y
}

# Join the given stripes on Metal2 at the device's mid height and run to column xcol
# Each stripe's Metal1 is lengthened away from the channel for its minimum area.
proc doubler::outlet {dev stripes xcol} {
    set y [dict get $dev mid]
    set sd [dict get $dev sd]
    if {[dict get $dev face] eq "up"} {
        set m1 [list [expr {[dict get $dev s1] - 0.12}] [dict get $dev s2]]
    } else {
        set m1 [list [dict get $dev s1] [expr {[dict get $dev s2] + 0.12}]]
    }
    set xs [list $xcol]
    foreach i $stripes {
        set x [lindex $sd $i]
        lappend xs $x
        doubler::v1 $x $y
        filar::rect metal1 [expr {$x - 0.13}] [lindex $m1 0] [expr {$x + 0.13}] [lindex $m1 1]
    }
    filar::rect metal2 [expr {[tcl::mathfunc::min {*}$xs] - 0.13}] [expr {$y - 0.13}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.13}] [expr {$y + 0.13}]
}

# Run the given stripes to a supply tap at height ytap on Metal1
proc doubler::supply {dev stripes ytap} {
    set sd [dict get $dev sd]
    foreach i $stripes {
        set x [lindex $sd $i]
        if {[dict get $dev face] eq "up"} {
            set y [expr {[dict get $dev s1] + 0.05}]
        } else {
            set y [expr {[dict get $dev s2] - 0.05}]
        }
        filar::rect metal1 [expr {$x - 0.13}] [expr {min($y, $ytap)}] [expr {$x + 0.13}] [expr {max($y, $ytap)}]
    }
}

# Run a gate contact on Metal1 into the channel and onto a track
proc doubler::gate {dev index ytrack} {
    set x [lindex [dict get $dev gates] $index]
    set pad [dict get $dev pad]
    filar::rect metal1 [expr {$x - 0.13}] [expr {min($pad, $ytrack) - 0.08}] \
        [expr {$x + 0.13}] [expr {max($pad, $ytrack) + 0.08}]
    doubler::stack $x $ytrack
}

# Join an inverter's gate contacts across the channel and tap one track
proc doubler::inverter_gate {pdev ndev index ytrack} {
    set x [lindex [dict get $pdev gates] $index]
    set p [dict get $pdev pad]
    set n [dict get $ndev pad]
    filar::rect metal1 [expr {$x - 0.13}] [expr {min($p, $n) - 0.08}] \
        [expr {$x + 0.13}] [expr {max($p, $n) + 0.08}]
    doubler::stack $x $ytrack
}

# Metal2 column between two heights, with Metal3 taps at the given tracks
proc doubler::column {x y1 y2 tracks} {
    filar::rect metal2 [expr {$x - 0.13}] [expr {min($y1, $y2) - 0.13}] \
        [expr {$x + 0.13}] [expr {max($y1, $y2) + 0.13}]
    foreach y $tracks { doubler::v2 $x $y }
}

# Metal3 track between two x positions
proc doubler::track {y x1 x2 {w 0.26}} {
    filar::rect metal3 [expr {min($x1, $x2) - 0.15}] [expr {$y - $w / 2.0}] \
        [expr {max($x1, $x2) + 0.15}] [expr {$y + $w / 2.0}]
}

# Offset from the centre line, on the grid
proc doubler::at {offset} {
    return [filar::grid [expr {$::doubler::centre + $offset}]]
}

# Draw the cell
# The drawing runs inside a procedure so that its variables stay local when other
# cells' scripts are sourced in the same Magic session.
proc doubler::draw {} {
    filar::cell vco_doubler

    # Floor plan
    # Two tiers, mirrored about the centre line. The upper tier holds the gates that the
    # inputs drive (the XOR halves A and B and the NANDs of paths C and D) around the
    # input channel; the lower tier holds the keepers and inverters around a channel of
    # local nets. The lower tier's pMOS row and the upper tier's pMOS row share the
    # nwell and its tap. Heights, bottom to top:
    set width 25.64
    set height 20.3
    set ::doubler::centre [expr {$width / 2.0}]
    set yn2 1.9
    set yp2 4.1
    set ntap 5.45
    set yp1 7.5
    set yn1 17.5
    set ptap 18.6
    set yin 18.85

    # Channel tracks
    # Lower channel: local nets. Upper channel: the inputs, pMOS band below and nMOS
    # band above, each input track between two vdd shields 0.4 um away (both drawn at
    # the minimum width of 0.2 um, which lowers the load on the inputs). The slots
    # interleave the two inputs of each buffer, so that x and y run beside each other
    # about as far as xb and yb do; unequal coupling there splits the even and odd
    # cycles of clk2x. The track spans below then even out the loads.
    array set T {sn 2.6 sb 3.1 s 3.6
                 x_p 8.6 y_p 9.8 xb_p 11.0 yb_p 12.2 x_n 13.4 xb_n 14.6 y_n 15.8 yb_n 17.0}
    set shields {8.0 9.2 10.4 11.6 12.8 14.0 15.2 16.4 17.6}

    # Supply bands
    filar::pin vss metal3 0 0 $width 1.0
    filar::pin vdd metal3 0 [expr {$height - 1.0}] $width $height

    # Bottom substrate tap, tied to the vss band
    filar::rect psubdiff 0.6 0.30 [expr {$width - 0.6}] 0.66
    filar::rect psubdiffcont 0.7 0.40 [expr {$width - 0.7}] 0.56
    filar::rect metal1 0.5 0.30 [expr {$width - 0.5}] 0.66
    filar::rect metal2 0.1 0.30 [expr {$width - 0.1}] 0.66
    filar::rect via1 0.7 0.38 [expr {$width - 0.7}] 0.58
    filar::rect via2 0.7 0.38 [expr {$width - 0.7}] 0.58

    # Top substrate tap, tied to the bottom one by Metal2 straps at both edges
    filar::rect psubdiff 0.6 $ptap [expr {$width - 0.6}] [expr {$ptap + 0.36}]
    filar::rect psubdiffcont 0.7 [expr {$ptap + 0.1}] [expr {$width - 0.7}] [expr {$ptap + 0.26}]
    filar::rect metal1 0.1 $ptap [expr {$width - 0.1}] [expr {$ptap + 0.36}]
    foreach x [list 0.23 [expr {$width - 0.23}]] {
        filar::rect metal2 [expr {$x - 0.13}] 0.30 [expr {$x + 0.13}] [expr {$ptap + 0.36}]
        doubler::v1 $x [expr {$ptap + 0.18}]
    }

    # Shared nwell tap, tied to the vdd band and the shields by Metal3 straps
    filar::rect nwell 0.2 [expr {$yp2 - 0.4}] [expr {$width - 0.2}] [expr {$yp1 + 0.4}]
    filar::rect nsubdiff 0.6 $ntap [expr {$width - 0.6}] [expr {$ntap + 0.36}]
    filar::rect nsubdiffcont 0.7 [expr {$ntap + 0.1}] [expr {$width - 0.7}] [expr {$ntap + 0.26}]
    filar::rect metal1 0.6 $ntap [expr {$width - 0.6}] [expr {$ntap + 0.36}]
    foreach x [list 0.75 [expr {$width - 0.75}]] {
        doubler::stack $x [expr {$ntap + 0.18}]
        filar::rect metal3 [expr {$x - 0.15}] $ntap [expr {$x + 0.15}] [expr {$height - 0.5}]
    }
    foreach y $shields {
        filar::rect metal3 0.6 [expr {$y - 0.10}] [expr {$width - 0.6}] [expr {$y + 0.10}]
    }

    # Devices
    # Each entry: group, offset, tier, pMOS fingers and finger width, nMOS fingers
    # and finger width, gates joined (1 for an inverter). Wide lower-tier devices
    # are split into 1.0 um pMOS and 0.5 um nMOS fingers so that each row keeps one
    # height, and the series pairs of A, B and the NANDs share diffusion. The keeper
    # is split into its two devices (k6 drives s, k5 drives sb) on either side of the
    # s and sb columns. The inverter on s sits on the right and the one on sb on the
    # left, so that the s and sb tracks mirror each other and sn stays clear of both
    # columns.
    foreach {g offset tier pnf pwf nnf nwf joined} {
        a     -1.87   1  4 1.3  4 0.7  0
        b      1.87   1  4 1.3  4 0.7  0
        nandc -5.81   1  2 0.5  4 0.5  0
        nandd  5.81   1  2 0.5  4 0.5  0
        k6    -1.105  2  1 0.8  1 0.4  1
        k5     1.105  2  1 0.8  1 0.4  1
        inv9  -2.97   2  2 1.0  2 0.5  1
        inv7   2.97   2  2 1.0  2 0.5  1
        inv3c -4.835  2  1 1.0  1 0.5  1
        inv3d  4.835  2  1 1.0  1 0.5  1
        inv6c -6.7    2  2 1.0  2 0.5  1
        inv6d  6.7    2  2 1.0  2 0.5  1
        inv7c -9.84   2  6 1.0  6 0.5  1
        inv8   9.33   2  4 1.0  4 0.5  1
    } {
        set x [doubler::at $offset]
        if {$tier == 1} {
            set P($g) [doubler::mos sg13_lv_pmos p_$g $x $yp1 $pwf $pnf $joined up]
            set N($g) [doubler::mos sg13_lv_nmos n_$g $x $yn1 $nwf $nnf $joined down]
        } else {
            set P($g) [doubler::mos sg13_lv_pmos p_$g $x $yp2 $pwf $pnf $joined down]
            set N($g) [doubler::mos sg13_lv_nmos n_$g $x $yn2 $nwf $nnf $joined up]
        }
        set tierof($g) $tier
    }

    # Supply stripes
    foreach {g pstripes nstripes} {
        a {0 4} {0 4}  b {0 4} {0 4}  nandc {1} {0 4}  nandd {1} {0 4}
        k6 {0} {0}  k5 {1} {1}  inv7 {1} {1}  inv9 {1} {1}  inv3c {1} {1}  inv3d {0} {0}
        inv6c {1} {1}  inv6d {1} {1}  inv7c {1 3 5} {1 3 5}  inv8 {1 3} {1 3}
    } {
        if {$tierof($g) == 1} {
            doubler::supply $P($g) $pstripes $ntap
            doubler::supply $N($g) $nstripes [expr {$ptap + 0.36}]
        } else {
            doubler::supply $P($g) $pstripes [expr {$ntap + 0.36}]
            doubler::supply $N($g) $nstripes 0.30
        }
    }

    # Columns
    # Each drain net leaves its stripes on Metal2 at mid height and runs in its own
    # column, tapping its track on the way. Upper-tier outputs run down to the lower
    # channel; nd and ndd step sideways on Metal3 over the nwell tap to reach it.
    array set col {}
    foreach {net offset} {
        clk1x -11.92  and2 -7.76  and1 -5.64  nd_low -4.03  sbn -1.91  s -0.6
        sb 0.6  sn 1.91  ndd_low 4.03  dummy 5.64  dummy2 7.76  clk2x 10.9
        nd -7.38  xb -3.44  x -4.24  yb 3.44  y 4.24  ndd 7.38
    } {
        set col($net) [doubler::at $offset]
    }
    foreach {net g p_stripes n_stripes tracks} {
        clk1x  inv7c {0 2 4 6} {0 2 4 6} {}
        and2   inv6c {0 2}     {0 2}     {s}
        and1   inv3c {0}       {0}       {s}
        sn     inv7  {0 2}     {0 2}     {sn}
        sbn    inv9  {0 2}     {0 2}     {}
        dummy  inv3d {1}       {1}       {s}
        dummy2 inv6d {0 2}     {0 2}     {}
        clk2x  inv8  {0 2 4}   {0 2 4}   {}
    } {
        doubler::outlet $P($g) $p_stripes $col($net)
        doubler::outlet $N($g) $n_stripes $col($net)
        set ys {}
        foreach t $tracks { lappend ys $T($t) }
        doubler::column $col($net) [dict get $N($g) mid] [dict get $P($g) mid] $ys
    }

    # s and sb: the XOR halves above, the keepers below
    doubler::outlet $P(a) {2} $col(s)
    doubler::outlet $N(a) {2} $col(s)
    doubler::outlet $P(k6) {1} $col(s)
    doubler::outlet $N(k6) {1} $col(s)
    doubler::column $col(s) [dict get $N(a) mid] [dict get $N(k6) mid] [list $T(s)]
    doubler::outlet $P(b) {2} $col(sb)
    doubler::outlet $N(b) {2} $col(sb)
    doubler::outlet $P(k5) {0} $col(sb)
    doubler::outlet $N(k5) {0} $col(sb)
    doubler::column $col(sb) [dict get $N(b) mid] [dict get $N(k5) mid] [list $T(sb)]

    # nd and ndd: the NANDs above, the first inverters below
    set ystep [expr {$ntap + 0.18}]
    foreach {net g} {nd nandc ndd nandd} {
        doubler::outlet $P($g) {0 2} $col($net)
        doubler::outlet $N($g) {2} $col($net)
        doubler::column $col($net) [dict get $N($g) mid] $ystep [list $ystep]
        doubler::track $ystep $col($net) $col(${net}_low)
        doubler::column $col(${net}_low) $ystep $T(s) [list $ystep $T(s)]
    }

    # Inverter and keeper gates
    foreach {g index track} {
        inv7c 5 s  inv6c 1 s  inv3c 0 s  inv7 0 s  k5 0 s  k6 0 sb  inv9 1 sb
        inv3d 0 s  inv6d 0 s  inv8 0 sn
    } {
        doubler::inverter_gate $P($g) $N($g) $index $T($track)
    }

    # Local tracks
    doubler::track $T(s) [lindex [dict get $P(inv7c) gates] 5] $col(and2)
    doubler::track $T(s) [lindex [dict get $P(inv6c) gates] 1] $col(and1)
    doubler::track $T(s) [lindex [dict get $P(inv3c) gates] 0] $col(nd_low)
    doubler::track $T(s) $col(s) [lindex [dict get $P(inv7) gates] 0]
    doubler::track $T(s) $col(ndd_low) [lindex [dict get $P(inv3d) gates] 0]
    doubler::track $T(s) $col(dummy) [lindex [dict get $P(inv6d) gates] 0]
    doubler::track $T(sb) [lindex [dict get $P(inv9) gates] 1] $col(sb)
    doubler::track $T(sn) $col(sn) [lindex [dict get $P(inv8) gates] 0]

    # Input gates
    # pMOS gates tap the lower band of the input channel and nMOS gates the upper band.
    foreach {g pgates ngates} {
        nandc {x y}         {y x y x}
        a     {yb x xb y}   {y x xb yb}
        b     {x y yb xb}   {xb y yb x}
        nandd {yb xb}       {xb yb xb yb}
    } {
        set i 0
        foreach net $pgates {
            doubler::gate $P($g) $i $T(${net}_p)
            incr i
        }
        set i 0
        foreach net $ngates {
            doubler::gate $N($g) $i $T(${net}_n)
            incr i
        }
    }

    # Input tracks
    # The x and y tracks are centred on the centre line and reach past both NANDs.
    # The xb and yb tracks run from the xb drop to the outer gate of the D path's
    # NAND, lengthened at both ends. The ends were set from the extracted loads: y,
    # whose gate stubs are the shorter, reaches 0.32 um further than x at each end,
    # and yb 1.2 um further than xb.
    set xspan [list [doubler::at -6.6] [doubler::at 6.6]]
    set yspan [list [doubler::at -6.92] [doubler::at 6.92]]
    set xb1 [expr {$col(xb) - 0.97}]
    set xb2 [expr {[lindex [dict get $N(nandd) gates] 3] + 0.97}]
    set xbspan [list $xb1 $xb2]
    set ybspan [list [expr {$xb1 - 1.2}] [expr {$xb2 + 1.2}]]
    foreach {net span} [list x $xspan y $yspan xb $xbspan yb $ybspan] {
        doubler::track $T(${net}_p) {*}$span 0.2
        doubler::track $T(${net}_n) {*}$span 0.2
    }

    # Input pins and drops
    # Each input enters on a Metal4 stub through the vdd band and drops on Metal2 to its
    # two tracks.
    foreach net {x xb y yb} {
        set x $col($net)
        filar::rect metal4 [expr {$x - 0.25}] [expr {$yin - 0.25}] [expr {$x + 0.25}] $height
        filar::pin $net metal4 [expr {$x - 0.25}] [expr {$height - 0.5}] [expr {$x + 0.25}] $height
        filar::via 3 $x $yin
        filar::rect metal3 [expr {$x - 0.18}] [expr {$yin - 0.23}] [expr {$x + 0.18}] [expr {$yin + 0.23}]
        doubler::v2 $x $yin
        doubler::column $x $yin $T(${net}_p) [list $T(${net}_n) $T(${net}_p)]
    }

    # Output pins
    foreach net {clk1x clk2x} {
        set x $col($net)
        set y 1.5
        filar::rect metal4 [expr {$x - 0.25}] 0 [expr {$x + 0.25}] [expr {$y + 0.25}]
        filar::pin $net metal4 [expr {$x - 0.25}] 0 [expr {$x + 0.25}] 0.5
        filar::via 3 $x $y
        filar::rect metal3 [expr {$x - 0.18}] [expr {$y - 0.23}] [expr {$x + 0.18}] [expr {$y + 0.23}]
        doubler::v2 $x $y
        filar::rect metal2 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] 1.8
    }

    filar::write vco_doubler
}

doubler::draw
