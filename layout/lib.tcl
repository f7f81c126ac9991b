# Layout helpers for Magic

# Coordinates are in micrometres on the 5 nm grid. Metal1 to Metal5 are metal1 to metal5,
# TopMetal1 is metal6, and via1 to via5 join them.

namespace eval filar {
    variable current ""
    variable pins
    variable placed
    variable bbox
    array set pins {}
    array set bbox {}
    array set placed {}
}

# Snap a value to the 5 nm grid
proc filar::grid {v} {
    return [expr {round($v / 0.005) * 0.005}]
}

proc filar::setbox {x1 y1 x2 y2} {
    box [filar::grid $x1] [filar::grid $y1] [filar::grid $x2] [filar::grid $y2]
}

# Start a new cell and make it the edit cell
proc filar::cell {name} {
    variable current
    set current $name
    load $name -silent
    box 0 0 0 0
}

# Paint a rectangle of one layer
proc filar::rect {layer x1 y1 x2 y2} {
    filar::setbox [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
        [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

# A straight wire from (x1, y1) to (x2, y2), horizontal or vertical, of width w,
# extended by half its width at both ends so that wires meeting at a corner overlap.
proc filar::track {layer w x1 y1 x2 y2} {
    set h [expr {$w / 2.0}]
    if {$y1 == $y2} {
        filar::rect $layer [expr {min($x1, $x2) - $h}] [expr {$y1 - $h}] \
            [expr {max($x1, $x2) + $h}] [expr {$y1 + $h}]
    } elseif {$x1 == $x2} {
        filar::rect $layer [expr {$x1 - $h}] [expr {min($y1, $y2) - $h}] \
            [expr {$x1 + $h}] [expr {max($y1, $y2) + $h}]
    } else {
        error "filar::track: ($x1 $y1) to ($x2 $y2) is neither horizontal nor vertical"
    }
}

# A via from metal n to metal n+1 centred at (x, y), with both metals around it.
# Via1 to via4 cuts are 0.19 um; the pad drawn is 0.36 um square, enough for the
# enclosures of Metal1 to Metal5. Via5 (Metal5 to TopMetal1) is 0.42 um with 1.0 um of
# TopMetal1 around it.
proc filar::via {n x y} {
    if {$n < 1 || $n > 5} { error "filar::via: no via$n" }
    if {$n == 5} {
        filar::rect metal5 [expr {$x - 0.40}] [expr {$y - 0.40}] [expr {$x + 0.40}] [expr {$y + 0.40}]
        filar::rect metal6 [expr {$x - 0.82}] [expr {$y - 0.82}] [expr {$x + 0.82}] [expr {$y + 0.82}]
        filar::rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
        return
    }
    set lo metal$n
    set hi metal[expr {$n + 1}]
    filar::rect $lo [expr {$x - 0.18}] [expr {$y - 0.18}] [expr {$x + 0.18}] [expr {$y + 0.18}]
    filar::rect $hi [expr {$x - 0.18}] [expr {$y - 0.18}] [expr {$x + 0.18}] [expr {$y + 0.18}]
    filar::rect via$n [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# Vias from metal a up to metal b (a < b) stacked at (x, y)
proc filar::stack {a b x y} {
    for {set n $a} {$n < $b} {incr n} {
        filar::via $n $x $y
    }
}

# Vias from metal a up to metal b with 0.42 um pads, for a stack whose middle metals
# carry no wire (filar::via's 0.36 um pad alone is under the 0.144 um2 minimum area)
proc filar::riser {a b x y} {
    for {set n $a} {$n < $b} {incr n} {
        filar::via $n $x $y
    }
    for {set n [expr {$a + 1}]} {$n < $b} {incr n} {
        filar::rect metal$n [expr {$x - 0.21}] [expr {$y - 0.21}] [expr {$x + 0.21}] [expr {$y + 0.21}]
    }
}

# A port: paint the layer over the rectangle and label it as a port there
proc filar::pin {name layer x1 y1 x2 y2} {
    variable current
    variable pins
    set pins($current,$name) [list $layer [filar::grid $x1] [filar::grid $y1] \
                                          [filar::grid $x2] [filar::grid $y2]]
    filar::rect $layer $x1 $y1 $x2 $y2
    filar::setbox $x1 $y1 $x2 $y2
    label $name FreeSans 0.1 0 0 0 c $layer
    port make
}

# A MOS device from the kit's generator, centred at (x, y).
#   type   sg13_lv_nmos or sg13_lv_pmos
#   wf     width of one finger (the schematic's w divided by its ng)
#   l, nf  length and number of fingers
#   guard  1 draws the generator's substrate or well ring (the body contact)
#   args   more generator parameters, which override the defaults here (viasrc 100 ...)
# Returns a dict:
#   sd     x of each source/drain stripe, left to right; the first is D0, and
#          stripes alternate drain, source, drain, ...
#   top, bot   y of the stripes' ends (Metal1 covers the contact from bot to top)
#   gtop, gbot y centre of the gate bars above and below the fingers (Metal1, 0.16 um)
#   ringleft, ringright  x of the guard ring's left and right sides
#   x, y, bbox the centre and the placed bounding box {x1 y1 x2 y2}
proc filar::fet {type name x y wf l nf {guard 1} args} {
    box 0 0 0 0
    magic::gencell sg13g2::$type $name w $wf l $l nf $nf m 1 \
        viasrc 0 viadrn 0 viagate 0 conn_gates 1 guard $guard topc 1 botc 1 {*}$args
    set bb [box values]
    set cx [expr {([lindex $bb 0] + [lindex $bb 2]) / 2.0}]
    set cy [expr {([lindex $bb 1] + [lindex $bb 3]) / 2.0}]
    set dx [filar::grid [expr {$x - $cx}]]
    set dy [filar::grid [expr {$y - $cy}]]
    select cell $name
    move $dx $dy
    select clear
    set pitch [expr {$l + 0.38}]
    set sd {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend sd [filar::grid [expr {$x + ($i - $nf / 2.0) * $pitch}]]
    }
    set half [expr {([lindex $bb 2] - [lindex $bb 0]) / 2.0}]
    set hw [expr {$wf / 2.0}]
    return [dict create sd $sd x $x y $y \
        top [filar::grid [expr {$y + $hw}]] bot [filar::grid [expr {$y - $hw}]] \
        gtop [filar::grid [expr {$y + $hw + 0.22}]] gbot [filar::grid [expr {$y - $hw - 0.22}]] \
        ringleft [filar::grid [expr {$x - $half + 0.46}]] \
        ringright [filar::grid [expr {$x + $half - 0.46}]] \
        bbox [list [expr {[lindex $bb 0] + $dx}] [expr {[lindex $bb 1] + $dy}] \
                   [expr {[lindex $bb 2] + $dx}] [expr {[lindex $bb 3] + $dy}]]]
}

# Drain stripes (even) and source stripes (odd) of a device returned by filar::fet
proc filar::drains {d} {
    set r {}
    set i 0
    foreach x [dict get $d sd] { if {$i % 2 == 0} { lappend r $x }; incr i }
    return $r
}
proc filar::sources {d} {
    set r {}
    set i 0
    foreach x [dict get $d sd] { if {$i % 2 == 1} { lappend r $x }; incr i }
    return $r
}

# A generated device of another kind (cap_cmim, rppd, ...) with its lower-left corner
# at (x, y); returns its placed bounding box. Parameters as the generator takes them.
proc filar::device {gen name x y params} {
    box 0 0 0 0
    magic::gencell sg13g2::$gen $name {*}$params
    set bb [box values]
    set dx [filar::grid [expr {$x - [lindex $bb 0]}]]
    set dy [filar::grid [expr {$y - [lindex $bb 1]}]]
    select cell $name
    move $dx $dy
    select clear
    return [list [expr {[lindex $bb 0] + $dx}] [expr {[lindex $bb 1] + $dy}] \
                 [expr {[lindex $bb 2] + $dx}] [expr {[lindex $bb 3] + $dy}]]
}

# Place a drawn subcell with the lower-left corner of its bounding box at (x, y);
# orient is one of 0 (as drawn), h (mirrored left to right), v (mirrored top to
# bottom), 180. The subcell must have been drawn and written by filar::write in this
# session, so that the pins that filar::pin recorded move with it (filar::pinrect).
proc filar::place {cellname inst x y {orient 0}} {
    variable placed
    if {[lsearch {0 h v 180} $orient] < 0} {
        error "filar::place: orientation $orient"
    }
    # Magic names the instances itself: getcell followed by identify can leave copies
    select clear
    filar::setbox $x $y $x $y
    if {$orient eq "0"} {
        getcell $cellname
    } else {
        getcell $cellname $orient
    }
    set bb [box values]
    select clear
    set placed($inst) [list $cellname $orient [lindex $bb 0] [lindex $bb 1] \
        [expr {[lindex $bb 2] - [lindex $bb 0]}] [expr {[lindex $bb 3] - [lindex $bb 1]}]]
    return $bb
}

# Where a port of a placed subcell lies: the rectangle of its pin in the parent's
# coordinates. Every filar::pin call records its rectangle in the cell's own
# coordinates, and filar::place records each placement.
proc filar::pinrect {inst port} {
    variable placed
    variable pins
    lassign $placed($inst) cellname orient x0 y0 w h
    if {![info exists pins($cellname,$port)]} {
        error "filar::pinrect: cell $cellname has no pin $port"
    }
    variable bbox
    lassign $pins($cellname,$port) layer x1 y1 x2 y2
    # pins relative to the cell's bounding box
    lassign $bbox($cellname) bx by
    set x1 [expr {$x1 - $bx}]; set x2 [expr {$x2 - $bx}]
    set y1 [expr {$y1 - $by}]; set y2 [expr {$y2 - $by}]
    switch $orient {
        0   { set r [list $x1 $y1 $x2 $y2] }
        h   { set r [list [expr {$w - $x2}] $y1 [expr {$w - $x1}] $y2] }
        v   { set r [list $x1 [expr {$h - $y2}] $x2 [expr {$h - $y1}]] }
        180 { set r [list [expr {$w - $x2}] [expr {$h - $y2}] [expr {$w - $x1}] [expr {$h - $y1}]] }
    }
    lassign $r a b c d
    return [list $layer [filar::grid [expr {$a + $x0}]] [filar::grid [expr {$b + $y0}]] \
                        [filar::grid [expr {$c + $x0}]] [filar::grid [expr {$d + $y0}]]]
}

# Centre of a placed subcell's pin
proc filar::pincentre {inst port} {
    lassign [filar::pinrect $inst $port] layer x1 y1 x2 y2
    return [list [filar::grid [expr {($x1 + $x2) / 2.0}]] [filar::grid [expr {($y1 + $y2) / 2.0}]]]
}

# Write the edit cell (a subcell's .mag goes to the working folder, build/layout)
proc filar::write {name} {
    variable bbox
    select top cell
    set bbox($name) [box values]
    select clear
    save $name
    writeall force
}
