# Ring stage with band bank

namespace eval ringcell {
    variable width 26.0
    variable height 20.45
}

# Place a MOS device with the generator's own vias on its stripes and gate bars.
# A via row may cover part of a stripe only (the generator's coverage in percent,
# anchored at the bottom with + and at the top with -), which keeps the Metal2 of
# drain and source stripes from running side by side.
proc ringcell::fet {type name x y wf l nf {viadrn 100} {viasrc 100}} {
    return [filar::fet $type $name $x $y $wf $l $nf 1 viasrc $viasrc viadrn $viadrn viagate 100]
}

# Place a band pull-up: one finger with a gate bar at each end and the generator's
# via on the outer stripe, which is the drain. With a bar at one end only, the ring
# comes so close to the gate that pSD covers it by 0.22 um (pSD.i wants 0.30). The bars
# are kept short and unjoined to the stripes so that the drain via clears them on
# Metal1 and Metal2. The generator does not mirror, so the outer stripe is its left
# one (D) on the n side and its right one (S) on the p side.
proc ringcell::fet_up {name x y side} {
    if {$side eq "n"} {
        set vias {viadrn 100 viasrc 0}
    } else {
        set vias {viadrn 0 viasrc 100}
    }
    return [filar::fet sg13_lv_pmos $name $x $y 0.3 2.0 1 1 {*}$vias \
        viagate 40 polycov 50 conn_gates 0 topc 1 botc 1]
}

# Mirror an x coordinate about the cell's centre line
proc ringcell::mx {x} {
    variable width
    return [filar::grid [expr {$width - $x}]]
}

# Join stripes to a Metal3 strap at height y that reaches x1 and x2 as well
proc ringcell::strap {y x1 x2 stripes} {
    set xs [lsort -real [concat $x1 $x2 $stripes]]
    filar::track metal3 0.36 [lindex $xs 0] $y [lindex $xs end] $y
    foreach x $stripes { filar::via 2 $x $y }
}

# Tie a guard ring side to a supply band with a Metal2 riser
proc ringcell::tie {x y yband} {
    filar::via 1 $x $y
    filar::track metal2 0.2 $x $y $x $yband
    filar::via 2 $x $yband
}

# Run a Metal2 riser from a gate bar, starting at the bar so that it keeps clear
# of the stripes; half is half the width of the bar's via row
proc ringcell::gate {x ybar yend half} {
    filar::rect metal2 [expr {$x - $half}] $ybar [expr {$x + $half}] $yend
}

# Widen the unused gate bar of a one-finger device, which is under the Metal2 minimum area
proc ringcell::cap_bar {x ybar} {
    filar::rect metal2 [expr {$x - 0.15}] $ybar [expr {$x + 0.15}] [expr {$ybar + 0.4}]
}

# Stack from Metal3 up to metal n, with a Metal4 pad large enough for its minimum area
proc ringcell::stack {top x y} {
    filar::stack 3 $top $x $y
    filar::rect metal4 [expr {$x - 0.21}] [expr {$y - 0.21}] [expr {$x + 0.21}] [expr {$y + 0.21}]
}

namespace eval ringcell {
    variable width
    variable height
    filar::cell vco_cell

    # bands and lines; the lines are narrow and spaced out, since most of their
    # capacitance is to each other and to the bands beside them
    set yvss 0.5
    set yband0 1.75
    set yband1 2.65
    set yband2 3.55
    set yvbn 4.45
    set yvbp 18.7
    set yvdd [expr {$height - 0.5}]
    filar::rect metal3 0 0 $width 1.0
    filar::rect metal3 0 [expr {$height - 1.0}] $width $height
    foreach y [list $yband0 $yband1 $yband2 $yvbn $yvbp] {
        filar::rect metal3 0 [expr {$y - 0.15}] $width [expr {$y + 0.15}]
    }

    # everything between the lines sits this much higher than first drawn
    set lift 0.4

    # rows and strap heights
    set yn [expr {8.25 + $lift}]
    set yp [expr {15.0 + $lift}]
    set ylow [expr {$yn - 0.6}]
    set yhigh [expr {$yn + 0.6}]
    set ytailvss [expr {$yn + 1.2}]
    set yout [expr {$yp - 0.5}]
    set yvddstrap [expr {$yp + 0.5}]

    # tail device, centred
    set tail [fet sg13_lv_nmos tail 13.0 $yn 4.0 0.26 2 +40 -40]
    lassign [dict get $tail sd] t0 t1 t2
    strap $ylow $t0 $t2 [list $t0 $t2]
    set tl [dict get $tail ringleft]
    set tr [dict get $tail ringright]
    strap $ytailvss $tl $tr [list $t1 $tl $tr]
    foreach x [list $tl $tr] {
        tie $x $yn $yvss
        filar::track metal2 0.2 $x $yn $x $ytailvss
    }
    gate 13.0 [dict get $tail gbot] $yvbn 0.43
    filar::via 2 13.0 $yvbn

    # both halves, n side first; every x of the p side is mirrored
    foreach side {n p} {
        if {$side eq "n"} {
            proc X {x} { return $x }
        } else {
            proc X {x} { return [ringcell::mx $x] }
        }

        # input device: drains to the output, source to the tail
        set input [fet sg13_lv_nmos input_$side [X 9.91] $yn 4.0 0.13 2 -40 +40]
        lassign [dict get $input sd] a b c
        strap $yhigh $a [X 11.8] [list $a $c]
        strap $ylow $b [X 13.0] [list $b]
        set outer [expr {$side eq "n" ? [dict get $input ringleft] : [dict get $input ringright]}]
        tie $outer $yn $yvss

        # input gate to its pin stub across the centre line; the stub then runs
        # beside the output of its own phase rather than the opposite one, which
        # keeps the Miller coupling off the stage
        set xg [X 9.91]
        set xpin [X 13.4]
        set ygate [expr {($side eq "n" ? 4.75 : 5.35) + $lift}]
        gate $xg [dict get $input gbot] $ygate 0.36
        filar::via 2 $xg $ygate
        filar::track metal3 0.36 $xg $ygate $xpin $ygate
        filar::via 3 $xpin $ygate
        filar::track metal4 0.3 $xpin $ygate $xpin 0.25
        set inname [expr {$side eq "n" ? "inp" : "inn"}]
        filar::pin $inname metal4 [expr {$xpin - 0.25}] 0 [expr {$xpin + 0.25}] 0.5

        # output stub
        set xout [X 11.8]
        filar::via 3 $xout $yhigh
        filar::track metal4 0.3 $xout $yhigh $xout 0.25
        filar::pin out$side metal4 [expr {$xout - 0.25}] 0 [expr {$xout + 0.25}] 0.5

        # output up to the loads
        set xrise [X 9.91]
        filar::track metal3 0.36 $xrise $yhigh $xrise $yout

        # loads: diode device outside, bias device inside
        set diode [fet sg13_lv_pmos diode_$side [X 8.56] $yp 3.0 0.13 2 +40 -40]
        set bias [fet sg13_lv_pmos bias_$side [X 11.52] $yp 3.0 0.13 2 +40 -40]
        set drains {}
        set sources {}
        set ends {}
        foreach d [list $diode $bias] {
            lassign [dict get $d sd] a b c
            lappend drains $a $c
            lappend sources $b
            lappend ends [dict get $d ringleft] [dict get $d ringright]
        }
        set ends [lsort -real $ends]
        strap $yout [X 3.0] [X 3.0] $drains
        strap $yvddstrap [lindex $ends 0] [lindex $ends end] [concat $sources $ends]
        foreach x $ends {
            filar::via 1 $x $yvddstrap
            filar::track metal2 0.2 $x $yvddstrap $x $yvdd
            filar::via 2 $x $yvdd
        }

        # diode gate to the output, bias gate to vbp
        set xd [X 8.56]
        set ydiode [expr {12.2 + $lift}]
        gate $xd $ydiode [dict get $diode gbot] 0.36
        filar::via 2 $xd $ydiode
        filar::track metal3 0.36 $xd $ydiode $xd $yout
        set xb [X 11.52]
        gate $xb [dict get $bias gtop] $yvbp 0.36
        filar::via 2 $xb $yvbp

        # band switches, largest outside
        set sw2 [fet sg13_lv_nmos sw2_$side [X 2.05] $yn 3.6 0.13 2]
        set sw1 [fet sg13_lv_nmos sw1_$side [X 4.655] $yn 1.8 0.13 2 0 +60]
        set sw0 [fet sg13_lv_nmos sw0_$side [X 7.255] $yn 0.9 0.13 2 0 100]

        # switch 2: the middle stripe is the drain, up to its capacitor, since two outer
        # drains carried twice the junction and stripe coupling on the switch node
        lassign [dict get $sw2 sd] a b c
        set xdrain2 [X 1.54]
        strap $yhigh $b $xdrain2 [list $b]
        set outer [expr {$side eq "n" ? [dict get $sw2 ringleft] : [dict get $sw2 ringright]}]
        if {$side eq "n"} {
            set near $a
            set far $c
        } else {
            set near $c
            set far $a
        }
        strap $ylow $outer $far [list $far $outer]
        filar::rect metal1 [expr {min($outer, $near)}] [expr {$yn - 0.18}] [expr {max($outer, $near)}] [expr {$yn + 0.18}]
        tie $outer $yn $yvss
        gate [X 2.05] $yband2 [dict get $sw2 gbot] 0.36
        filar::via 2 [X 2.05] $yband2

        # switch 1: two fingers with the drain in the middle, up to its capacitor; each
        # outer source is tied to the ring on Metal1. One finger of 4.8 um had put both
        # of its stripes' junctions and a side of the ring beside the switch node.
        lassign [dict get $sw1 sd] a b c
        set xdrain1 [X 4.5]
        filar::via 2 $b $yn
        set ycap1 [expr {13.0 + $lift}]
        filar::track metal3 0.36 $b $yn $xdrain1 $yn
        filar::track metal3 0.36 $xdrain1 $yn $xdrain1 $ycap1
        set left [dict get $sw1 ringleft]
        set right [dict get $sw1 ringright]
        filar::rect metal1 $left [expr {$yn - 0.18}] $a [expr {$yn + 0.18}]
        filar::rect metal1 $c [expr {$yn - 0.18}] $right [expr {$yn + 0.18}]
        set inner [expr {$side eq "n" ? $right : $left}]
        tie $inner $yn $yvss
        gate [X 4.4] $yband1 [dict get $sw1 gbot] 0.15
        filar::via 2 [X 4.4] $yband1

        # switch 0: two fingers with the drain in the middle, across on Metal3 at mid
        # height and down to c0's stack, since its stripe ends at ylow. Both sources and
        # its ring join switch 1's ring and tie on Metal1, because a tie of its own would
        # sit 0.2 um from switch 1's on Metal2.
        lassign [dict get $sw0 sd] a b c
        set xdrain0 $b
        filar::via 2 $xdrain0 $yn
        filar::track metal3 0.36 $xdrain0 $yn [X 7.9] $yn
        filar::track metal3 0.36 [X 7.9] $yn [X 7.9] $ylow
        if {$side eq "n"} {
            set outer [dict get $sw1 ringright]
            lassign [list $a [dict get $sw0 ringright] $c] near inner far
        } else {
            set outer [dict get $sw1 ringleft]
            lassign [list $c [dict get $sw0 ringleft] $a] near inner far
        }
        filar::rect metal1 [expr {min($outer, $near)}] [expr {$yn - 0.18}] [expr {max($outer, $near)}] [expr {$yn + 0.18}]
        filar::rect metal1 [expr {min($far, $inner)}] [expr {$yn - 0.18}] [expr {max($far, $inner)}] [expr {$yn + 0.18}]
        gate [X 7.0] $yband0 [dict get $sw0 gbot] 0.15
        filar::via 2 [X 7.0] $yband0

        # pull-ups stacked in one column under c1, sharing their ring sides and n-well; the
        # column's well meets the next cell's at the edge, since a gap under 0.62 um fails
        # NW.b. The rows are 1.48 um apart (the ring's 1.78 um less one shared side), and
        # the lowest keeps its ring where it was, clear of the switches below. Each drain
        # leaves on Metal2 over the ring, level with its stripe.
        set xup [X 2.16]
        set xexit [X 0.34]
        foreach bit {2 1 0} y {13.745 15.225 16.705} xline {5.1 5.75 6.4} {
            set up [fet_up up${bit}_$side $xup $y $side]

            # source to the ring side on Metal1
            filar::rect metal1 [X 3.35] [expr {$y - 0.08}] [X 3.86] [expr {$y + 0.08}]

            # drain out over the ring; its Metal1 is widened to the minimum area
            set ydrain $y
            filar::rect metal1 [X 0.82] [expr {$y - 0.17}] [X 1.12] [expr {$y + 0.17}]
            filar::track metal2 0.29 [X 0.97] $ydrain $xexit $ydrain

            # gate: across on Metal2 to a riser clear of the other gates, down on Metal4 to its line
            set ybar [expr {$y - 0.275}]
            filar::track metal2 0.29 $xup $ybar [X $xline] $ybar
            filar::track metal2 0.3 [X $xline] $ybar [X $xline] 12.6
            filar::riser 2 4 [X $xline] 12.6
            filar::track metal4 0.3 [X $xline] 12.6 [X $xline] [set yband$bit]
            filar::via 3 [X $xline] [set yband$bit]
            set exit($bit) $ydrain
        }

        # drains: bit 2 down into c2's plate, bit 1 up into c1's, bit 0 over on Metal4 to c0's stack
        filar::track metal2 0.3 $xexit $exit(2) $xexit 11.3
        filar::riser 2 5 $xexit 11.3
        filar::riser 2 5 $xexit $exit(1)
        filar::riser 2 4 $xexit $exit(0)
        set ydrain0 17.3
        filar::track metal4 0.3 $xexit $exit(0) $xexit $ydrain0
        filar::track metal4 0.3 $xexit $ydrain0 [X 7.9] $ydrain0
        filar::track metal4 0.3 [X 7.9] $ydrain0 [X 7.9] $ylow

        # column ring to vdd, off to the side of the top gate bar
        tie [X 3.16] [expr {16.705 + 0.74}] $yvdd

        # capacitors: switched ones over their switches, the fixed one over vss
        set plates [list \
            c2 5.61 0.3 [expr {4.5 + $lift}] $xdrain2 $yhigh \
            c1 3.966 0.3 [expr {11.61 + $lift}] $xdrain1 $ycap1 \
            c0 2.805 7.41 [expr {4.01 + $lift}] [X 7.9] $ylow \
            cf 2.309 7.41 0.2 [X 8.5] $yvss]
        foreach {name size xl yl xs ys} $plates {
            set plate [expr {$size + 1.2}]
            if {$side eq "n"} {
                set x0 $xl
            } else {
                set x0 [expr {$width - $xl - $plate}]
            }
            filar::device cap_cmim ${name}_$side $x0 $yl [list w $size l $size]
            stack 5 $xs $ys
            set contact($name) [list [expr {$x0 + 0.8}] [expr {$yl + 0.8}] \
                [expr {$x0 + $plate - 0.8}] [expr {$yl + $plate - 0.8}]]
        }

        # top plates joined on TopMetal1 and dropped to the output
        foreach name {c2 c1 c0 cf} {
            filar::rect metal6 {*}$contact($name)
        }
        lassign $contact(c2) ax1 ay1 ax2 ay2
        lassign $contact(c1) bx1 by1 bx2 by2
        lassign $contact(c0) cx1 cy1 cx2 cy2
        lassign $contact(cf) dx1 dy1 dx2 dy2
        filar::rect metal6 [expr {max($ax1, $bx1)}] $ay2 [expr {min($ax2, $bx2)}] $by1
        set y1 [expr {max($ay1, $cy1)}]
        set y2 [expr {min($ay2, $cy2)}]
        filar::rect metal6 [expr {min($ax2, $cx2)}] $y1 [expr {max($ax1, $cx1)}] $y2
        filar::rect metal6 [expr {max($cx1, $dx1)}] $dy2 [expr {min($cx2, $dx2)}] $cy1
        set xdrop [X 3.0]
        set ydrop [expr {17.6 + $lift}]
        filar::rect metal6 [expr {$xdrop - 0.82}] $by2 [expr {$xdrop + 0.82}] $ydrop
        stack 6 $xdrop $ydrop
        filar::track metal3 0.36 $xdrop $ydrop $xdrop $yout
    }

    # ports on the lines and bands
    filar::pin vss metal3 0 0 $width 1.0
    filar::pin vdd metal3 0 [expr {$height - 1.0}] $width $height
    foreach name {band0 band1 band2 vbn vbp} {
        set y [set y$name]
        filar::pin $name metal3 0 [expr {$y - 0.25}] 0.5 [expr {$y + 0.25}]
    }

    filar::write vco_cell
}
