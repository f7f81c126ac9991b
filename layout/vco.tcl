# vco top cell

# Floor plan
# The ring row sits on top with the bias to its left, across a channel that carries vbn,
# vbp and the band lines. The four buffers sit under the stages that they load, the X
# buffer and the Y buffer as mirror images at the row's ends, and the doubler sits under
# the middle so that the X and Y wires into it are mirror images too. The bias is taller
# than the ring row and reaches down beside the buffer row, so nothing crosses under it:
# the X buffer's trim lines go down the channel and out below it. Supply spines run up
# both sides on Metal4; the bias and the ring row share the top vdd band, and the other
# rows' bands reach out to the right spines.
set channel 7.0
set gap 5.0
set wire 0.4
set spine 2.0

filar::cell vco

# Place the ring row and the bias
set ring [filar::place vco_ring ring 0 0]
lassign $ring rx1 ry1 rx2 ry2
set bias_size $filar::bbox(vco_bias)
set bias_w [expr {[lindex $bias_size 2] - [lindex $bias_size 0]}]
set bias_h [expr {[lindex $bias_size 3] - [lindex $bias_size 1]}]
set bias [filar::place vco_bias bias [expr {$rx1 - $channel - $bias_w}] [expr {$ry2 - $bias_h}]]
lassign $bias bx1 by1 bx2 by2

# Place the buffers under their stages
# Each buffer is centred under the pin pair of the stage it loads, unless the buffers are
# wider than the ring's pitch; then they spread evenly about the row's centre.
set buffer_size $filar::bbox(vco_buffer)
set buffer_w [expr {[lindex $buffer_size 2] - [lindex $buffer_size 0]}]
set buffer_h [expr {[lindex $buffer_size 3] - [lindex $buffer_size 1]}]
set taps {x s4 s2 y}
set names {buf_x dummy4 dummy2 buf_y}
set orients {0 0 h h}
set centres {}
foreach tap $taps {
    set p [lindex [filar::pincentre ring ${tap}_p] 0]
    set n [lindex [filar::pincentre ring ${tap}_n] 0]
    lappend centres [expr {($p + $n) / 2.0}]
}
set pitch [expr {max([lindex $centres 1] - [lindex $centres 0], $buffer_w + $gap)}]
set middle [expr {([lindex $centres 0] + [lindex $centres 3]) / 2.0}]
if {$pitch > [lindex $centres 1] - [lindex $centres 0]} {
    set centres [list [expr {$middle - 1.5 * $pitch}] [expr {$middle - 0.5 * $pitch}] \
                      [expr {$middle + 0.5 * $pitch}] [expr {$middle + 1.5 * $pitch}]]
}
set buffer_top [expr {$ry1 - $gap}]
foreach name $names orient $orients centre $centres {
    filar::place vco_buffer $name [expr {$centre - $buffer_w / 2.0}] [expr {$buffer_top - $buffer_h}] $orient
}
set buffer_bottom [expr {$buffer_top - $buffer_h}]

# Place the doubler under the middle
set doubler_size $filar::bbox(vco_doubler)
set doubler_w [expr {[lindex $doubler_size 2] - [lindex $doubler_size 0]}]
set doubler_h [expr {[lindex $doubler_size 3] - [lindex $doubler_size 1]}]
set doubler_top [expr {$buffer_bottom - 2.0 * $gap}]
filar::place vco_doubler doubler [expr {$middle - $doubler_w / 2.0}] [expr {$doubler_top - $doubler_h}]
set bottom [expr {$doubler_top - $doubler_h}]

# Join a pin on a lower cell's top edge to a pin on an upper cell's bottom edge
# Both are Metal4 stubs. A jog on Metal3 at height jog takes up any offset in x.
proc join_down {net upper lower jog} {
    global wire
    lassign [filar::pinrect {*}$upper] layer ax1 ay1 ax2 ay2
    lassign [filar::pinrect {*}$lower] layer bx1 by1 bx2 by2
    set ax [expr {($ax1 + $ax2) / 2.0}]
    set bx [expr {($bx1 + $bx2) / 2.0}]
    filar::track metal4 $wire $ax $ay1 $ax $jog
    if {abs($ax - $bx) > 0.001} {
        filar::via 3 $ax $jog
        filar::track metal3 $wire $ax $jog $bx $jog
        filar::via 3 $bx $jog
    }
    filar::track metal4 $wire $bx $jog $bx $by2
}

# Ring nodes into the buffers
# The p and n wires of a pair jog at different heights, so that their Metal3 jogs never meet.
foreach tap $taps name $names {
    join_down ${tap}_p [list ring ${tap}_p] [list $name inp] [expr {$buffer_top + 0.65 * $gap}]
    join_down ${tap}_n [list ring ${tap}_n] [list $name inn] [expr {$buffer_top + 0.35 * $gap}]
}

# X and Y taps into the doubler, as mirror images
join_down x  {buf_x out}  {doubler x}  [expr {$buffer_bottom - 0.35 * 2.0 * $gap}]
join_down xb {buf_x outb} {doubler xb} [expr {$buffer_bottom - 0.65 * 2.0 * $gap}]
join_down y  {buf_y out}  {doubler y}  [expr {$buffer_bottom - 0.35 * 2.0 * $gap}]
join_down yb {buf_y outb} {doubler yb} [expr {$buffer_bottom - 0.65 * 2.0 * $gap}]

# Bias lines across the channel
# Each leaves the bias on Metal3, turns onto its own Metal4 track in the channel, and
# enters the ring row on Metal3 at its pin's height.
proc cross_channel {from to track} {
    global wire
    lassign [filar::pincentre {*}$from] fx fy
    lassign [filar::pincentre {*}$to] tx ty
    if {abs($fy - $ty) < 0.001} {
        filar::track metal3 $wire $fx $fy $tx $ty
        return
    }
    filar::track metal3 $wire $fx $fy $track $fy
    filar::via 3 $track $fy
    filar::track metal4 $wire $track $fy $track $ty
    filar::via 3 $track $ty
    filar::track metal3 $wire $track $ty $tx $ty
}
cross_channel {bias vbn} {ring vbn} [expr {$bx2 + 1.0}]
cross_channel {bias vbp} {ring vbp} [expr {$bx2 + 2.0}]

# Band lines up the channel to the top edge
set top [expr {max($ry2, $by2) + $gap}]
foreach bit {0 1 2} {
    set track [expr {$bx2 + 3.5 + $bit}]
    lassign [filar::pincentre ring band$bit] px py
    filar::track metal3 $wire $px $py $track $py
    filar::via 3 $track $py
    filar::track metal4 $wire $track $py $track [expr {$top - 0.25}]
    filar::pin band$bit metal4 [expr {$track - 0.25}] [expr {$top - 0.5}] [expr {$track + 0.25}] $top
}

# Buffer bias along the buffer row on Metal5
# The buffers' trim ties use Metal4 in the gaps, so this line keeps to Metal5 over them.
set vbuf_track [expr {$bx2 + 6.0}]
lassign [filar::pincentre bias vbn_buffer] vx vy
lassign [filar::pincentre buf_x vbn] ux uy
filar::track metal3 $wire $vx $vy $vbuf_track $vy
filar::riser 3 5 $vbuf_track $vy
filar::track metal5 0.6 $vbuf_track $vy $vbuf_track $uy
set ends {}
foreach name $names {
    lassign [filar::pinrect $name vbn] layer x1 y1 x2 y2
    set outward [expr {[lindex $filar::placed($name) 1] eq "h" ? 1 : -1}]
    set edge [expr {$outward > 0 ? $x2 : $x1}]
    set x [expr {$edge + $outward * 3.6}]
    filar::track metal3 $wire $edge $uy $x $uy
    filar::riser 3 5 $x $uy
    lappend ends $x
}
lappend ends $vbuf_track
filar::track metal5 0.6 [tcl::mathfunc::min {*}$ends] $uy [tcl::mathfunc::max {*}$ends] $uy

# Trim code of the X buffer, down the channel and out to the left edge below the bias
set left [expr {$bx1 - 2.0 * $gap - 2.0 * $spine}]
lassign [filar::pinrect buf_x trim0] layer tx1
foreach bit {0 1 2 3} {
    lassign [filar::pincentre buf_x trim$bit] px py
    set x [expr {$tx1 - 0.8 - 0.7 * $bit}]
    set y [expr {$by1 - 1.0 - 0.8 * $bit}]
    filar::track metal3 $wire $x $py $px $py
    filar::via 3 $x $py
    filar::track metal4 $wire $x $py $x $y
    filar::via 3 $x $y
    filar::track metal3 $wire $left $y $x $y
    filar::pin trim$bit metal3 $left [expr {$y - 0.25}] [expr {$left + 0.5}] [expr {$y + 0.25}]
}

# Trim ties of the idle buffers and the Y buffer at code 8
foreach name {dummy4 dummy2 buf_y} {
    set outward [expr {[lindex $filar::placed($name) 1] eq "h" ? 1 : -1}]
    lassign [filar::pinrect $name vss] layer sx1 sy1 sx2 sy2
    lassign [filar::pinrect $name vdd] layer dx1 dy1 dx2 dy2
    foreach bit {0 1 2 3} {
        lassign [filar::pinrect $name trim$bit] layer x1 y1 x2 y2
        set edge [expr {$outward > 0 ? $x2 : $x1}]
        set py [expr {($y1 + $y2) / 2.0}]
        set x [expr {$edge + $outward * (0.8 + 0.7 * $bit)}]
        set band [expr {$bit == 3 ? ($dy1 + $dy2) / 2.0 : ($sy1 + $sy2) / 2.0}]
        filar::track metal3 $wire $edge $py $x $py
        filar::via 3 $x $py
        filar::track metal4 $wire $x $py $x $band
        filar::via 3 $x $band
    }
}

# Buffer row supply bands across the gaps
foreach supply {vdd vss} {
    lassign [filar::pinrect buf_x $supply] layer x1 y1 x2 y2
    lassign [filar::pinrect buf_y $supply] layer x3 y3 x4 y4
    filar::rect metal3 [expr {min($x1, $x3)}] $y1 [expr {max($x2, $x4)}] $y2
}

# Control voltage and clock outputs
lassign [filar::pincentre bias vctrl] px py
filar::track metal3 $wire $left $py $px $py
filar::pin vctrl metal3 $left [expr {$py - 0.25}] [expr {$left + 0.5}] [expr {$py + 0.25}]
foreach clock {clk2x clk1x} {
    lassign [filar::pincentre doubler $clock] px py
    filar::track metal4 $wire $px $py $px [expr {$bottom - $gap + 0.25}]
    filar::pin $clock metal4 [expr {$px - 0.25}] [expr {$bottom - $gap}] [expr {$px + 0.25}] [expr {$bottom - $gap + 0.5}]
}

# Supply spines on both sides
# vss is the outer spine on the left and the inner one on the right, so that each band
# crosses at most one spine of the other supply.
set right [expr {max($rx2, [lindex [filar::pinrect buf_y vdd] 3]) + $gap}]
set spines [dict create \
    vss_left  [expr {$left + 0.5 * $spine + 1.0}] \
    vdd_left  [expr {$left + 1.5 * $spine + 2.0}] \
    vss_right [expr {$right + 0.5 * $spine}] \
    vdd_right [expr {$right + 1.5 * $spine + 1.0}]]
set floor [expr {$bottom - $gap}]
dict for {name x} $spines {
    filar::track metal4 $spine $x [expr {$floor + 1.0}] $x $top
}
filar::pin vss metal4 [expr {[dict get $spines vss_left] - 0.5}] [expr {$floor + 1.0}] \
    [expr {[dict get $spines vss_left] + 0.5}] [expr {$floor + 2.0}]
filar::pin vdd metal4 [expr {[dict get $spines vdd_left] - 0.5}] [expr {$floor + 1.0}] \
    [expr {[dict get $spines vdd_left] + 0.5}] [expr {$floor + 2.0}]

# Join a cell's band to a spine with a column of vias
proc to_spine {inst supply x} {
    lassign [filar::pinrect $inst $supply] layer x1 y1 x2 y2
    filar::rect metal3 [expr {min($x1, $x - 1.0)}] $y1 [expr {max($x2, $x + 1.0)}] $y2
    for {set y [expr {$y1 + 0.4}]} {$y <= $y2 - 0.4} {set y [expr {$y + 0.8}]} {
        filar::via 3 $x $y
    }
}
foreach supply {vdd vss} {
    to_spine ring $supply [dict get $spines ${supply}_right]
    to_spine doubler $supply [dict get $spines ${supply}_right]
    to_spine buf_y $supply [dict get $spines ${supply}_right]
    to_spine bias $supply [dict get $spines ${supply}_left]
}

# The top vdd band across the channel, and a vss strap along the floor
lassign [filar::pinrect bias vdd] layer x1 y1 x2 y2
lassign [filar::pinrect ring vdd] layer x3 y3 x4 y4
filar::rect metal3 $x2 [expr {max($y1, $y3)}] $x3 [expr {min($y2, $y4)}]
filar::rect metal3 [expr {[dict get $spines vss_left] - 1.0}] [expr {$floor + 2.5}] \
    [expr {[dict get $spines vss_right] + 1.0}] [expr {$floor + 3.7}]
foreach side {left right} {
    set x [dict get $spines vss_$side]
    filar::via 3 $x [expr {$floor + 2.8}]
    filar::via 3 $x [expr {$floor + 3.4}]
}

filar::write vco
gds write vco_magic.gds
