# Folded ring of four stages

namespace eval ringrow {
    filar::cell vco_ring
    lassign $filar::bbox(vco_cell) bx1 by1 bx2 by2
    set pitch [expr {$bx2 - $bx1}]
    set cellheight [expr {$by2 - $by1}]
    set width [expr {4 * $pitch}]
    set ycell 11.4
    set height [expr {$ycell + $cellheight}]

    # stages in the folded order, the right half mirrored
    set order {stage1 stage4 stage2 stage3}
    set position 0
    foreach stage $order {
        set orient [expr {$position < 2 ? "0" : "h"}]
        filar::place vco_cell x$stage [expr {$position * $pitch}] $ycell $orient
        incr position
    }

    # channel tracks from the cells down: the X pair, a vss shield, the S2/S4 pair
    # (they never overlap, so they share it), a shield and the Y pair, all at one
    # pitch. The stack is symmetric top to bottom and every pair has vss on both
    # sides at the same gap, so that the p and n wires, and the X and Y nets, see
    # the same neighbours.
    set step 1.2
    set track(x_p) [expr {$ycell - 1.0}]
    set track(x_n) [expr {$ycell - 1.0 - $step}]
    set shield1 [expr {$ycell - 1.0 - 2 * $step}]
    set track(s_p) [expr {$ycell - 1.0 - 3 * $step}]
    set track(s_n) [expr {$ycell - 1.0 - 4 * $step}]
    set shield2 [expr {$ycell - 1.0 - 5 * $step}]
    set track(y_n) [expr {$ycell - 1.0 - 6 * $step}]
    set track(y_p) [expr {$ycell - 1.0 - 7 * $step}]

    # vss band under the channel and the shields, tied to every cell's band by
    # Metal2 risers
    filar::rect metal3 0 0 $width 1.0
    foreach y [list $shield1 $shield2] {
        filar::rect metal3 0 [expr {$y - 0.18}] $width [expr {$y + 0.18}]
    }
    foreach stage $order {
        lassign [filar::pinrect x$stage vss] layer x1 y1 x2 y2
        foreach dx {1.03 6.44 8.89} {
            foreach x [list [expr {$x1 + $dx}] [expr {$x2 - $dx}]] {
                filar::via 2 $x 0.5
                filar::track metal2 0.2 $x 0.5 $x [expr {$ycell + 0.5}]
                filar::via 2 $x [expr {$ycell + 0.5}]
                filar::via 2 $x $shield1
                filar::via 2 $x $shield2
            }
        }
    }

    # ring nets: the driving stage's outputs and the driven stage's inputs
    set nets {
        x_p stage1 outp stage2 inp x_p
        x_n stage1 outn stage2 inn x_n
        s2_p stage2 outp stage3 inp s_p
        s2_n stage2 outn stage3 inn s_n
        y_p stage3 outp stage4 inp y_p
        y_n stage3 outn stage4 inn y_n
        s4_p stage4 outp stage1 inn s_p
        s4_n stage4 outn stage1 inp s_n
    }
    foreach {net from out to in key} $nets {
        set y $track($key)
        lassign [filar::pincentre x$from $out] xo yo
        lassign [filar::pincentre x$to $in] xi yi

        # track between the two stubs
        filar::track metal3 0.36 $xo $y $xi $y

        # output stub down to the row's bottom edge, where it is the port
        filar::rect metal4 [expr {$xo - 0.15}] 0.25 [expr {$xo + 0.15}] [expr {$ycell + 0.25}]
        filar::via 3 $xo $y
        filar::pin $net metal4 [expr {$xo - 0.25}] 0 [expr {$xo + 0.25}] 0.5

        # input stub down to the track; an X stub goes on to the depth of its
        # mirror Y track, so that both cross the same tracks
        set ystub $y
        if {[string match x_* $net]} {
            set ystub $track(y_[string index $net end])
        }
        filar::rect metal4 [expr {$xi - 0.15}] [expr {$ystub - 0.18}] [expr {$xi + 0.15}] [expr {$ycell + 0.25}]
        filar::via 3 $xi $y
    }

    # bias and band lines run through every cell; their ports are on the left edge
    foreach name {vbn vbp band0 band1 band2} {
        lassign [filar::pinrect xstage1 $name] layer x1 y1 x2 y2
        filar::pin $name metal3 0 $y1 0.5 $y2
    }
    filar::pin vss metal3 0 0 $width 1.0
    filar::pin vdd metal3 0 [expr {$height - 1.0}] $width $height

    filar::write vco_ring
}
