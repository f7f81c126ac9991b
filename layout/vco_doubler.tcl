# Half-adder doubler layout

namespace eval doubler {
    variable pitch 0.51
    variable ynt 1.9
    variable ypb 14.3
    variable height 16.8
    variable ntap [expr {$ypb + 1.65}]
}

# Place a generated MOS by its channel-side diffusion edge
# The gate contacts are drawn on the channel side only, so that the source stripes
# can run to the supply taps on the far side. The generator centres the cell's
# bounding box, which then ends 0.37 um beyond that edge (poly over the contact).
proc doubler::mos {type name xc edge wf nf conn} {
    variable pitch
    box 0 0 0 0
    if {$type eq "sg13_lv_nmos"} { set top 1; set bot 0 } else { set top 0; set bot 1 }
    magic::gencell sg13g2::$type $name w $wf l 0.13 nf $nf m 1 \
        viasrc 0 viadrn 0 viagate 0 conn_gates $conn guard 0 topc $top botc $bot
    set bb [box values]
    set dx [filar::grid [expr {$xc - ([lindex $bb 0] + [lindex $bb 2]) / 2.0}]]
    if {$type eq "sg13_lv_nmos"} {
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
        s1 [filar::grid $s1] s2 [filar::grid $s2] type $type]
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

# Tie stripes to a track through Metal1, Metal2 and Metal3
# The Metal2 between the stacked vias is drawn 0.56 um long for its minimum area.
proc doubler::stack {x y} {
    doubler::v1 $x $y 0.56
    doubler::v2 $x $y
}

# Join the given stripes on Metal2 at the device's mid height and run to column xcol
# Each stripe's Metal1 is lengthened away from the channel for its minimum area.
proc doubler::exit {dev stripes xcol} {
    set y [dict get $dev mid]
    set sd [dict get $dev sd]
    set xs {}
    if {[dict get $dev type] eq "sg13_lv_nmos"} {
        set m1 [list [expr {[dict get $dev s1] - 0.12}] [dict get $dev s2]]
    } else {
        set m1 [list [dict get $dev s1] [expr {[dict get $dev s2] + 0.12}]]
    }
    foreach i $stripes {
        set x [lindex $sd $i]
        lappend xs $x
        doubler::v1 $x $y
        filar::rect metal1 [expr {$x - 0.13}] [lindex $m1 0] [expr {$x + 0.13}] [lindex $m1 1]
    }
    lappend xs $xcol
    filar::rect metal2 [expr {min([tcl::mathfunc::min {*}$xs], $xcol) - 0.13}] [expr {$y - 0.13}] \
        [expr {max([tcl::mathfunc::max {*}$xs], $xcol) + 0.13}] [expr {$y + 0.13}]
}

# Run the given stripes to the supply tap on Metal1
proc doubler::supply {dev stripes} {
    set sd [dict get $dev sd]
    foreach i $stripes {
        set x [lindex $sd $i]
        if {[dict get $dev type] eq "sg13_lv_nmos"} {
            filar::rect metal1 [expr {$x - 0.13}] 0.30 [expr {$x + 0.13}] [expr {[dict get $dev s1] + 0.05}]
        } else {
            filar::rect metal1 [expr {$x - 0.13}] [expr {[dict get $dev s2] - 0.05}] \
                [expr {$x + 0.13}] [expr {$doubler::ntap + 0.36}]
        }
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
    filar::rect metal1 [expr {$x - 0.13}] [expr {[dict get $ndev pad] - 0.08}] \
        [expr {$x + 0.13}] [expr {[dict get $pdev pad] + 0.08}]
    doubler::stack $x $ytrack
}

# Metal2 column between two heights, with Metal3 taps at the given tracks
proc doubler::column {x y1 y2 tracks} {
    filar::rect metal2 [expr {$x - 0.13}] [expr {min($y1, $y2) - 0.13}] \
        [expr {$x + 0.13}] [expr {max($y1, $y2) + 0.13}]
    foreach y $tracks { doubler::v2 $x $y }
}

# Metal3 track between two x positions
proc doubler::track {y x1 x2} {
    filar::rect metal3 [expr {min($x1, $x2) - 0.15}] [expr {$y - 0.13}] \
        [expr {max($x1, $x2) + 0.15}] [expr {$y + 0.13}]
}


filar::cell vco_doubler

# Floor plan
# Groups are placed as mirror images about the centre line c, at these offsets; each
# is a pMOS over an nMOS. The clk2x inverter sits on the right in the place of the
# clk1x inverter. Gaps between groups hold the Metal2 columns.
set width 38.3
set height $doubler::height
set c [expr {$width / 2.0}]
set ynt $doubler::ynt
set ypb $doubler::ypb
proc doubler::at {offset} { return [filar::grid [expr {$::c + $offset}]] }

# Channel tracks
# The x and y tracks run over the same span, and x sits 1.2 um above y in both
# bands. Its three shorter pMOS gate stubs and shorter drop then balance its four
# longer nMOS gate stubs, so x and y carry the same length of wire; likewise xb
# and yb. Every input track runs between two vdd shields at the same spacing, so
# the four inputs see the same load and do not couple to each other.
array set T {x_up 13.8 y_up 12.6 xb_up 11.4 yb_up 10.2 x_dn 6.8 y_dn 5.6 xb_dn 4.4 yb_dn 3.2
             s 8.0 sb 8.5 sn 9.0}
set shields {2.6 3.8 5.0 6.2 7.4 9.6 10.8 12.0 13.2 14.4}

# Supply bands and taps
filar::pin vss metal3 0 0 $width 1.0
filar::pin vdd metal3 0 [expr {$height - 1.0}] $width $height
set tapx1 0.5
set tapx2 [expr {$width - 0.5}]
filar::rect psubdiff $tapx1 0.30 $tapx2 0.66
filar::rect psubdiffcont [expr {$tapx1 + 0.1}] 0.40 [expr {$tapx2 - 0.1}] 0.56
set ntap $doubler::ntap
filar::rect nwell 0.2 [expr {$ypb - 0.4}] [expr {$width - 0.2}] [expr {$ntap + 0.65}]
filar::rect nsubdiff $tapx1 $ntap $tapx2 [expr {$ntap + 0.36}]
filar::rect nsubdiffcont [expr {$tapx1 + 0.1}] [expr {$ntap + 0.1}] [expr {$tapx2 - 0.1}] [expr {$ntap + 0.26}]
foreach {y1 y2} [list 0.30 0.66 $ntap [expr {$ntap + 0.36}]] {
    filar::rect metal1 $tapx1 $y1 $tapx2 $y2
    filar::rect metal2 $tapx1 $y1 $tapx2 $y2
    filar::rect via1 [expr {$tapx1 + 0.1}] [expr {$y1 + 0.08}] [expr {$tapx2 - 0.1}] [expr {$y2 - 0.08}]
    filar::rect via2 [expr {$tapx1 + 0.1}] [expr {$y1 + 0.08}] [expr {$tapx2 - 0.1}] [expr {$y2 - 0.08}]
}

# Devices
# Each entry: group, offset, pMOS fingers and finger width, nMOS fingers and finger
# width, gates joined (1 for an inverter).
foreach {g offset pnf pwf nnf nwf joined} {
    k      0.0     2 0.8  2 0.4  0
    inv7  -2.12    2 1.0  2 0.5  1
    inv9   2.12    2 1.0  2 0.5  1
    a     -5.35    4 1.3  4 0.7  0
    b      5.35    4 1.3  4 0.7  0
    nandc -9.29    2 0.5  4 0.5  0
    nandd  9.29    2 0.5  4 0.5  0
    inv3c -11.665  1 1.0  1 0.5  1
    inv3d  11.665  1 1.0  1 0.5  1
    inv6c -13.53   2 1.0  2 0.5  1
    inv6d  13.53   2 1.0  2 0.5  1
    inv7c -16.67   6 1.0  6 0.5  1
    inv8   16.16   4 1.0  4 0.5  1
} {
    set P($g) [doubler::mos sg13_lv_pmos p_$g [doubler::at $offset] $ypb $pwf $pnf $joined]
    set N($g) [doubler::mos sg13_lv_nmos n_$g [doubler::at $offset] $ynt $nwf $nnf $joined]
}

# Supply stripes
foreach {g stripes} {
    k {1}  inv7 {1}  inv9 {1}  a {0 4}  b {0 4}  inv3c {1}  inv3d {0}
    inv6c {1}  inv6d {1}  inv7c {1 3 5}  inv8 {1 3}
} {
    doubler::supply $P($g) $stripes
    doubler::supply $N($g) $stripes
}
doubler::supply $P(nandc) {1}
doubler::supply $P(nandd) {1}
doubler::supply $N(nandc) {0 4}
doubler::supply $N(nandd) {0 4}

# Columns between the rows
# Each drain net leaves its stripes on Metal2 at mid height and crosses the channel
# in its own column, tapping its track on the way.
array set col {}
foreach {net offset} {
    clk1x -18.75  and2 -14.59  and1 -12.47  nd -10.86  x -7.72  xb -6.92  s -3.78  sn -3.18
    s_k -1.06  sb_k 1.06  sbn 3.18  sb 3.78  yb 6.92  y 7.72  ndd 10.86  dummy 12.47
    dummy2 14.59  clk2x 17.73
} {
    set col($net) [doubler::at $offset]
}
foreach {net g p_stripes n_stripes tracks} {
    clk1x inv7c {0 2 4 6} {0 2 4 6} {}
    and2  inv6c {0 2}     {0 2}     {s}
    and1  inv3c {0}       {0}       {s}
    nd    nandc {0 2}     {2}       {s}
    s     a     {2}       {2}       {s}
    sn    inv7  {0 2}     {0 2}     {sn}
    s_k   k     {0}       {0}       {s}
    sb_k  k     {2}       {2}       {sb}
    sbn   inv9  {0 2}     {0 2}     {}
    sb    b     {2}       {2}       {sb}
    ndd   nandd {0 2}     {2}       {sb}
    dummy inv3d {1}       {1}       {sb}
    dummy2 inv6d {0 2}    {0 2}     {}
    clk2x inv8  {0 2 4}   {0 2 4}   {}
} {
    doubler::exit $P($g) $p_stripes $col($net)
    doubler::exit $N($g) $n_stripes $col($net)
    set ys {}
    foreach t $tracks { lappend ys $T($t) }
    doubler::column $col($net) [dict get $N($g) mid] [dict get $P($g) mid] $ys
}

# Inverter and keeper gates
foreach {g index track} {
    inv7c 5 s  inv6c 1 s  inv3c 0 s  inv7 0 s  k 1 s  k 0 sb  inv9 1 sb
    inv3d 0 sb  inv6d 0 sb  inv8 0 sn
} {
    doubler::inverter_gate $P($g) $N($g) $index $T($track)
}

# Local tracks
doubler::track $T(s) [lindex [dict get $P(inv7c) gates] 5] $col(and2)
doubler::track $T(s) [lindex [dict get $P(inv6c) gates] 1] $col(and1)
doubler::track $T(s) [lindex [dict get $P(inv3c) gates] 0] $col(nd)
doubler::track $T(s) $col(s) [lindex [dict get $P(k) gates] 1]
doubler::track $T(sb) [lindex [dict get $P(k) gates] 0] $col(sb)
doubler::track $T(sb) $col(ndd) [lindex [dict get $P(inv3d) gates] 0]
doubler::track $T(sb) $col(dummy) [lindex [dict get $P(inv6d) gates] 0]
doubler::track $T(sn) $col(sn) [lindex [dict get $P(inv8) gates] 0]

# Input gates
# pMOS gates tap the upper band and nMOS gates the lower band.
foreach {g pgates ngates} {
    nandc {x y}         {y x y x}
    a     {yb x xb y}   {y x xb yb}
    b     {x y yb xb}   {xb y yb x}
    nandd {yb xb}       {xb yb xb yb}
} {
    set i 0
    foreach net $pgates {
        doubler::gate $P($g) $i $T(${net}_up)
        incr i
    }
    set i 0
    foreach net $ngates {
        doubler::gate $N($g) $i $T(${net}_dn)
        incr i
    }
}

# Input tracks over equal spans
set xspan [list [lindex [dict get $N(nandc) gates] 0] $col(y)]
set xbspan [list $col(xb) [lindex [dict get $N(nandd) gates] 3]]
foreach {net span} [list x $xspan y $xspan xb $xbspan yb $xbspan] {
    doubler::track $T(${net}_up) {*}$span
    doubler::track $T(${net}_dn) {*}$span
}

# Shields
# The shields run the full width and join the vdd band through Metal3 straps at both
# ends of the cell.
foreach y $shields {
    filar::rect metal3 0.2 [expr {$y - 0.13}] [expr {$width - 0.2}] [expr {$y + 0.13}]
}
foreach x [list 0.2 [expr {$width - 0.5}]] {
    filar::rect metal3 $x [expr {[lindex $shields 0] - 0.13}] [expr {$x + 0.3}] [expr {$height - 0.5}]
}

# Input pins and drops
# Each input enters on a Metal4 stub through the vdd band and drops on Metal2 to its
# two tracks.
foreach net {x xb y yb} {
    set x $col($net)
    set yvia [expr {$ypb + 1.0}]
    filar::rect metal4 [expr {$x - 0.25}] [expr {$yvia - 0.25}] [expr {$x + 0.25}] $height
    filar::pin $net metal4 [expr {$x - 0.25}] [expr {$height - 0.5}] [expr {$x + 0.25}] $height
    filar::via 3 $x $yvia
    filar::rect metal3 [expr {$x - 0.18}] [expr {$yvia - 0.23}] [expr {$x + 0.18}] [expr {$yvia + 0.23}]
    doubler::v2 $x $yvia
    doubler::column $x $yvia $T(${net}_dn) [list $T(${net}_up) $T(${net}_dn)]
}

# Output pins
foreach net {clk1x clk2x} {
    set x $col($net)
    set yvia 1.5
    filar::rect metal4 [expr {$x - 0.25}] 0 [expr {$x + 0.25}] [expr {$yvia + 0.25}]
    filar::pin $net metal4 [expr {$x - 0.25}] 0 [expr {$x + 0.25}] 0.5
    filar::via 3 $x $yvia
    filar::rect metal3 [expr {$x - 0.18}] [expr {$yvia - 0.23}] [expr {$x + 0.18}] [expr {$yvia + 0.23}]
    doubler::v2 $x $yvia
    filar::rect metal2 [expr {$x - 0.13}] [expr {$yvia - 0.13}] [expr {$x + 0.13}] 1.8
}

filar::write vco_doubler
