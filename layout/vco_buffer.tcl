# Tap buffer vco_buffer

# Draw both halves from the same code. Positions are given as u, the distance from the
# mirror axis, with half T to the left of it and half B to the right, so that the two
# halves are exact mirror images. Metal2 runs across and Metal3 up and down.
namespace eval buffer {
    variable half 9.6
    variable side T
    variable top 16.3
}

# Place x for the half being drawn
proc buffer::x {u} {
    variable half
    variable side
    if {$side eq "T"} { return [expr {$half - $u}] }
    return [expr {$half + $u}]
}

# Paint a rectangle given in u
proc buffer::area {layer u1 y1 u2 y2} {
    filar::rect $layer [buffer::x $u1] $y1 [buffer::x $u2] $y2
}

# Draw a horizontal wire (Metal2 unless told) from u1 to u2 at y
proc buffer::hw {y u1 u2 {layer metal2} {w 0.21}} {
    filar::track $layer $w [buffer::x $u1] $y [buffer::x $u2] $y
}

# Draw a vertical wire (Metal3 unless told) at u from y1 to y2
proc buffer::vw {u y1 y2 {layer metal3} {w 0.21}} {
    set x [buffer::x $u]
    filar::track $layer $w $x $y1 $x $y2
}

# Paint a centred pad of w by h
proc buffer::pad {layer u y w h} {
    set x [buffer::x $u]
    filar::rect $layer [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] \
        [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]
}

# Place a single via of level n (1 to 3) with end-capped pads on both metals
proc buffer::cut {n u y} {
    buffer::pad metal$n $u $y 0.29 0.21
    buffer::pad metal[expr {$n + 1}] $u $y 0.29 0.21
    buffer::pad via$n $u $y 0.20 0.20
}

# Stack via1 and via2, widening the Metal2 between them to its 0.144 um2 minimum area
proc buffer::stack {u y {shape wide}} {
    buffer::cut 1 $u $y
    buffer::cut 2 $u $y
    if {$shape eq "wide"} {
        buffer::pad metal2 $u $y 0.50 0.29
    } else {
        buffer::pad metal2 $u $y 0.29 0.52
    }
}

# Place a generated MOS device with the centre of its diffusion at (u, y)
proc buffer::mos {type name u y wf l nf topc botc {conn 1}} {
    box 0 0 0 0
    magic::gencell sg13g2::$type $name w $wf l $l nf $nf m 1 \
        viasrc 0 viadrn 0 viagate 0 conn_gates $conn guard 0 topc $topc botc $botc

    # Move the lowest shape into place: the poly contact 0.37 below the diffusion, or
    # the bare poly end 0.18 below it. The generator puts the cell's lower-left corner
    # at the box, and with a one-sided contact the diffusion is off the cell's centre.
    set below [expr {$botc ? 0.37 : 0.18}]
    lassign [box values] x1 y1 x2 y2
    set dx [expr {[buffer::x $u] - ($x1 + $x2) / 2.0}]
    set dy [expr {$y - $wf / 2.0 - $below - $y1}]
    select cell $name
    move [filar::grid $dx] [filar::grid $dy]
    select clear

    set pitch [expr {$l + 0.38}]
    set stripes {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend stripes [expr {$u + ($k - $nf / 2.0) * $pitch}]
    }
    set gates {}
    for {set k 0} {$k < $nf} {incr k} {
        lappend gates [expr {$u + ($k + 0.5 - $nf / 2.0) * $pitch}]
    }
    set hw [expr {$wf / 2.0}]
    return [dict create s $stripes g $gates \
        gtop [expr {$y + $hw + 0.22}] gbot [expr {$y - $hw - 0.22}] \
        stop [expr {$y + $hw - 0.07}] sbot [expr {$y - $hw + 0.07}]]
}

# Draw a substrate or well tap strip from the axis to u2, centred at y
proc buffer::strip {kind y u2} {
    if {$kind eq "p"} {
        set diff psubdiff
        set cont psubdiffcont
    } else {
        set diff nsubdiff
        set cont nsubdiffcont
    }
    buffer::area $diff 0 [expr {$y - 0.15}] $u2 [expr {$y + 0.15}]
    buffer::area $cont 0 [expr {$y - 0.08}] [expr {$u2 - 0.07}] [expr {$y + 0.08}]
    buffer::area metal1 0 [expr {$y - 0.08}] [expr {$u2 - 0.07}] [expr {$y + 0.08}]
}

# Draw one half of the buffer
proc buffer::draw_half {which} {
    variable half
    variable side
    set side $which
    set edge [expr {$half - 0.3}]

    # Set the row heights
    set y_tail 1.80
    set y_pair 3.90
    set y_trim1 6.15
    set y_trim2 8.45
    set y_inv 10.56
    set y_pmos 14.30
    set straps {0.60 2.89 4.97 7.29 9.59}
    set u_pair 1.79
    set col_d [expr {$u_pair - 1.02}]

    # Cross the axis at a different level in each half, so that the crossings do not meet
    if {$which eq "T"} {
        set y_cross 2.44
        set y_keep 12.75
    } else {
        set y_cross 2.87
        set y_keep 11.75
    }

    # Paint the substrate strips and wells
    foreach y $straps {
        buffer::strip p $y $edge
    }
    buffer::strip n [expr {$y_pmos + 1.34}] $edge
    buffer::area pwell 0 0.25 $half 11.30
    buffer::area nwell 0 11.60 $half [expr {$y_pmos + 1.75}]

    # Strap the strips together beyond the tail
    buffer::area metal1 7.45 0.52 7.75 9.67

    # Place the tail (M5)
    set tail [buffer::mos sg13_lv_nmos tail$which 3.75 $y_tail 1.0 0.26 10 0 1]
    set k 0
    foreach u [dict get $tail s] {
        if {$k % 2 == 0} {
            buffer::cut 1 $u [expr {$y_tail + 0.22}]
        } else {
            buffer::cut 1 $u [expr {$y_tail - 0.22}]
            buffer::vw $u [expr {$y_tail - 0.22}] 0.60 metal2
            buffer::stack $u 0.60 tall
        }
        incr k
    }
    set ends [dict get $tail s]
    buffer::hw [expr {$y_tail + 0.22}] [lindex $ends 0] [lindex $ends end]

    # Join the tail gate bar to the other half and run it out to the vbn pin
    set y_bar [dict get $tail gbot]
    buffer::area metal1 0 [expr {$y_bar - 0.08}] [lindex $ends 0] [expr {$y_bar + 0.08}]
    buffer::cut 1 6.80 $y_bar
    buffer::hw $y_bar 6.80 $edge
    buffer::vw $edge $y_bar 1.55 metal2
    if {$which eq "T"} {
        buffer::cut 2 $edge 1.55
    }

    # Place the input pair (M1, M2) as A B B A between two dummies. A fingers are M1
    # (drain d) and B fingers M2 (drain a). The dummies share the outer d stripes, so
    # their extra junction is on node d in both halves alike.
    set pair [buffer::mos sg13_lv_nmos pair$which $u_pair $y_pair 0.75 0.13 6 1 1 0]
    lassign [dict get $pair s] s0 s1 s2 s3 s4 s5 s6
    lassign [dict get $pair g] f0 f1 f2 f3 f4 f5
    set g_top [dict get $pair gtop]
    set g_bot [dict get $pair gbot]
    foreach u [list $s1 $s2 $s3 $s4 $s5] {
        buffer::stack $u $y_pair tall
    }
    buffer::cut 1 $s0 $y_pair
    buffer::cut 1 $s6 $y_pair
    buffer::hw $y_pair $s0 $s1
    buffer::hw $y_pair $s5 $s6

    # Tie each dummy's gate to its own stripes, which shorts the dummy
    buffer::area metal1 0.10 3.15 [expr {$f0 + 0.13}] 3.415
    buffer::area metal1 0.10 4.385 [expr {$f0 + 0.13}] 4.71
    buffer::area metal1 [expr {$f5 - 0.13}] 3.15 [expr {$f5 + 0.40}] 3.415
    buffer::area metal1 [expr {$f5 - 0.13}] 4.385 [expr {$f5 + 0.40}] 4.71
    foreach {f s} [list [expr {$f0 - 0.05}] $s0 [expr {$f5 + 0.05}] $s6] {
        buffer::cut 1 $f $g_bot
        buffer::hw $g_bot $f $s
        buffer::vw $s $g_bot $y_pair metal2
    }

    # Take the pair sources down to the tail bus
    foreach u [list $s2 $s4] {
        buffer::vw $u $y_pair [expr {$y_tail + 0.22}]
        buffer::cut 2 $u [expr {$y_tail + 0.22}]
    }

    # Take the A gates from the top contacts to this half's input column. Every A
    # contact is widened to the minimum Metal1 area between its neighbours.
    foreach f [list $f1 $f4] {
        buffer::cut 1 $f $g_top
        buffer::area metal1 [expr {$f - 0.2}] 4.385 [expr {$f + 0.2}] 4.71
        buffer::area metal1 [expr {$f - 0.2}] 3.15 [expr {$f + 0.2}] 3.415
    }
    buffer::hw $g_top 0.25 $f4
    buffer::cut 2 0.25 $g_top

    # Join the B gates on both contacts and take them across to the other input column
    buffer::area metal1 $f2 [expr {$g_top - 0.08}] $f3 [expr {$g_top + 0.08}]
    buffer::area metal1 $f2 [expr {$g_bot - 0.08}] $f3 [expr {$g_bot + 0.08}]
    buffer::cut 1 $s3 $g_bot
    buffer::hw $y_cross $s3 -0.25
    filar::track metal2 0.21 [buffer::x $s3] $g_bot [buffer::x $s3] $y_cross
    set side [expr {$which eq "T" ? "B" : "T"}]
    buffer::cut 2 0.25 $y_cross
    buffer::vw 0.25 $y_cross 5.35
    buffer::cut 2 0.25 5.35
    buffer::hw 5.35 0.25 1.00
    buffer::cut 2 1.00 5.35
    buffer::vw 1.00 5.35 [expr {$y_pmos + 0.50}]
    buffer::hw [expr {$y_pmos + 0.50}] 1.00 0.55 metal3
    buffer::cut 3 0.55 [expr {$y_pmos + 0.50}]
    set side $which

    # Join the drains d above the pair, with the column on s5 away from the input column
    buffer::vw $s1 $y_pair 4.92
    buffer::cut 2 $s5 4.92
    buffer::cut 2 $s1 4.92
    buffer::hw 4.92 $s1 $s5
    buffer::vw $s5 $y_pair [expr {$y_pmos + 0.28}]

    # Run drain a up to the loads on s3
    buffer::vw $s3 $y_pair [expr {$y_pmos - 0.28}]

    # Place the trim legs two to a row, each leg's stripes on its own trim line
    set legs [list \
        [list trim3 8 2.90 $y_trim1 [expr {$y_trim1 + 0.30}]] \
        [list trim0 1 6.00 $y_trim1 [expr {$y_trim1 - 0.30}]] \
        [list trim2 4 2.30 $y_trim2 [expr {$y_trim2 + 0.30}]] \
        [list trim1 2 4.60 $y_trim2 [expr {$y_trim2 - 0.30}]]]
    foreach leg $legs {
        lassign $leg net nf u y y_line
        set d [buffer::mos sg13_lv_nmos $net$which $u $y 1.1 0.13 $nf 0 1]
        foreach s [dict get $d s] {
            buffer::cut 1 $s $y_line
        }
        set bar($net) [dict get $d gbot]
        set span($net) [list [lindex [dict get $d s] 0] [lindex [dict get $d s] end]]
    }

    # Join the gate bars of each row and tie them to the a column
    foreach {inner outer} {trim3 trim0 trim2 trim1} {
        set y_bar $bar($inner)
        set u_outer [lindex $span($outer) 0]
        buffer::area metal1 [lindex $span($inner) 1] [expr {$y_bar - 0.08}] $u_outer [expr {$y_bar + 0.08}]
        buffer::stack $u_pair $y_bar
    }

    # Run the trim lines from the left edge across both halves
    foreach {net y_line} {trim0 5.85 trim3 6.45 trim1 8.15 trim2 8.75} {
        buffer::hw $y_line 0 $edge
        if {$which eq "T"} {
            buffer::cut 2 $edge $y_line
        }
    }

    # Place the inverter nmos M7 (a to b), M11 (keeper, b to the other b) and M9 (b to out)
    set m7 [buffer::mos sg13_lv_nmos m7$which $u_pair $y_inv 0.6 0.13 1 1 0]
    set m11 [buffer::mos sg13_lv_nmos m11$which 3.60 $y_inv 0.5 0.13 1 1 0]
    set m9 [buffer::mos sg13_lv_nmos m9$which 5.00 $y_inv 0.75 0.13 2 1 0]
    foreach {d k} [list $m7 0 $m11 0 $m9 1] {
        set u [lindex [dict get $d s] $k]
        buffer::area metal1 [expr {$u - 0.13}] 9.59 [expr {$u + 0.13}] [dict get $d sbot]
    }
    buffer::stack $u_pair [dict get $m7 gtop]

    # Connect node b (M7 drain, gates of M11 and M9) to its column at 3.3
    set u_b [lindex [dict get $m7 s] 1]
    buffer::cut 1 $u_b $y_inv
    buffer::hw $y_inv $u_b 3.30
    buffer::cut 2 3.30 $y_inv
    buffer::cut 1 3.60 [dict get $m11 gtop]
    buffer::cut 1 5.00 [dict get $m9 gtop]
    buffer::hw 11.11 3.30 5.00
    buffer::cut 2 3.30 11.11
    buffer::vw 3.30 $y_inv [expr {$y_pmos - 0.30}]

    # Take the keeper output up at 3.855, its Metal2 pad reaching down for area
    buffer::cut 1 3.855 $y_inv
    buffer::cut 2 3.855 $y_inv
    buffer::area metal2 3.705 [expr {$y_inv - 0.39}] 4.005 [expr {$y_inv + 0.11}]
    buffer::vw 3.855 $y_inv [expr {$y_pmos + 0.28}]

    # Connect the M9 drains to the output column
    buffer::cut 1 4.49 $y_inv
    buffer::cut 1 5.51 $y_inv
    buffer::hw $y_inv 4.49 8.20
    buffer::cut 2 8.20 $y_inv

    # Cross the keeper output over to the other half's node b
    buffer::hw $y_keep 3.855 -3.30
    buffer::cut 2 3.855 $y_keep
    buffer::cut 2 -3.30 $y_keep

    # Place the mirror loads (M3, M4) as A B B A on one gate, then M6, M10 and M8
    set load [buffer::mos sg13_lv_pmos load$which $u_pair $y_pmos 1.0 0.13 4 0 1]
    set m6 [buffer::mos sg13_lv_pmos m6$which 4.00 $y_pmos 1.5 0.13 2 0 1]
    set m10 [buffer::mos sg13_lv_pmos m10$which 5.60 $y_pmos 1.0 0.13 1 0 1]
    set m8 [buffer::mos sg13_lv_pmos m8$which 7.20 $y_pmos 1.5 0.13 2 0 1]

    # Run the sources up to the n-well strip
    foreach u [lmap k {1 3} {lindex [dict get $load s] $k}] {
        buffer::area metal1 [expr {$u - 0.13}] [dict get $load stop] [expr {$u + 0.13}] [expr {$y_pmos + 1.42}]
    }
    foreach {d k} [list $m6 1 $m10 1 $m8 1] {
        set u [lindex [dict get $d s] $k]
        buffer::area metal1 [expr {$u - 0.13}] [dict get $d stop] [expr {$u + 0.13}] [expr {$y_pmos + 1.42}]
    }

    # Tie the load drains d to the shared gate bar and the d column
    set y_d [expr {$y_pmos + 0.28}]
    set l_bar [dict get $load gbot]
    set u_far [lindex [dict get $load s] end]
    buffer::cut 1 $col_d $y_d
    buffer::cut 1 $u_far $y_d
    buffer::hw $y_d $col_d $u_far
    buffer::vw $col_d $y_d $l_bar metal2
    buffer::cut 1 $col_d $l_bar
    buffer::cut 2 $u_far $y_d

    # Connect load drain a and the gate of M6
    set y_a [expr {$y_pmos - 0.28}]
    buffer::stack $u_pair $y_a
    set m_bar [dict get $m6 gbot]
    buffer::cut 2 $u_pair $m_bar
    buffer::hw $m_bar $u_pair 3.745
    buffer::cut 1 3.745 $m_bar

    # Connect node b (M6 drains, gates of M10 and M8)
    set y_b [expr {$y_pmos - 0.30}]
    buffer::cut 1 3.49 $y_b
    buffer::cut 1 4.51 $y_b
    buffer::hw $y_b 3.30 4.51
    buffer::cut 2 3.30 $y_b
    buffer::vw 4.51 $y_b $m_bar metal2
    buffer::hw $m_bar 4.51 7.20
    buffer::cut 1 5.60 [dict get $m10 gbot]
    buffer::area metal2 5.455 $m_bar 5.745 [expr {[dict get $m10 gbot] + 0.105}]
    buffer::cut 1 7.20 $m_bar

    # Connect the keeper output to the M10 drain
    buffer::cut 1 5.345 $y_d
    buffer::hw $y_d 3.855 5.345
    buffer::cut 2 3.855 $y_d

    # Run the M8 drains down the output column to the stub
    buffer::cut 1 6.69 $y_b
    buffer::cut 1 7.71 $y_b
    buffer::hw $y_b 6.69 8.20
    buffer::cut 2 8.20 $y_b
    buffer::vw 8.20 1.45 $y_b
    buffer::cut 3 8.20 1.45

    # Tie the well strip to the vdd band
    foreach u {0.55 3.00 4.75 6.40 8.30} {
        buffer::stack $u [expr {$y_pmos + 1.34}]
    }
}

# Label the ports on the cell's edges
proc buffer::ports {} {
    variable half
    variable top
    set width [expr {2 * $half}]
    filar::pin vss metal3 0 0 $width 1.0
    filar::pin vdd metal3 0 [expr {$top - 1.10}] $width $top
    filar::pin inp metal4 [expr {$half - 0.80}] [expr {$top - 1.65}] [expr {$half - 0.30}] $top
    filar::pin inn metal4 [expr {$half + 0.30}] [expr {$top - 1.65}] [expr {$half + 0.80}] $top
    filar::pin out metal4 [expr {$half - 8.45}] 0 [expr {$half - 7.95}] 1.60
    filar::pin outb metal4 [expr {$half + 7.95}] 0 [expr {$half + 8.45}] 1.60
    filar::pin vbn metal3 0 1.30 0.60 1.85
    filar::pin trim0 metal3 0 5.40 0.60 5.955
    filar::pin trim3 metal3 0 6.345 0.60 6.90
    filar::pin trim1 metal3 0 7.70 0.60 8.255
    filar::pin trim2 metal3 0 8.65 0.60 9.20
}

filar::cell vco_buffer
buffer::draw_half T
buffer::draw_half B
buffer::ports
filar::write vco_buffer
