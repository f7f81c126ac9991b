# Ring replica bias

namespace eval bias {
    variable columns {}
    variable tier_now a
    variable tiers {a b}
    variable rows
    variable bands
    variable chans
    variable nettier
    variable tracks
    variable trackx
    array set tracks {}
    array set rows {}
    array set bands {}
    array set nettier {}
    array set trackx {}

    # Column and track pitch for Metal3 and Metal2 wires with 0.29 um via pads
    variable pitch 0.5
    variable band 1.2

    # Channel tracks from the bottom up. The nets that only an nmos row uses sit low and
    # those that only a pmos row uses sit high, so that few columns of the two rows meet.
    variable order {
        source_r replica_tail amp_tail swing vss
        gate_n start gate_p set ota_out ota_a ratio follow_gate follow control
        twin_gate twin vbn replica amp_mirror copy vbn_buffer vbp
        ota_tail quarter half vctrl vdd
    }
}

# Add a via between metal n and n+1 with 0.29 um square pads
proc bias::cut {n x y} {
    filar::rect metal$n [expr {$x - 0.145}] [expr {$y - 0.145}] [expr {$x + 0.145}] [expr {$y + 0.145}]
    filar::rect metal[expr {$n + 1}] [expr {$x - 0.145}] [expr {$y - 0.145}] [expr {$x + 0.145}] [expr {$y + 0.145}]
    bias::hole $n $x $y
}

# Paint a via's contact area; Magic cuts a 0.19 um square from it on output
proc bias::hole {n x y} {
    filar::rect via$n [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Cut back the gate bars of a generated device to its poly contacts. For a finger
# narrower than its contact the generator runs the bars' Metal1 out over the stripes,
# 0.145 um from the stripes' own Metal1.
proc bias::trim {inst reach half} {
    select cell $inst
    set def [instance list celldef]
    select clear
    load $def
    foreach sx {-1 1} {
        foreach sy {-1 1} {
            filar::setbox [expr {min($sx * $reach, $sx * ($reach + 0.35))}] \
                [expr {min($sy * ($half + 0.12), $sy * ($half + 0.33))}] \
                [expr {max($sx * $reach, $sx * ($reach + 0.35))}] \
                [expr {max($sy * ($half + 0.12), $sy * ($half + 0.33))}]
            erase metal1
        }
    }
    save $def
    load vco_bias
}

# Stack vias from Metal1 to Metal3, with Metal2 widened to its minimum area
proc bias::stack {x y} {
    filar::rect metal2 [expr {$x - 0.25}] [expr {$y - 0.145}] [expr {$x + 0.25}] [expr {$y + 0.145}]
    bias::cut 1 $x $y
    bias::cut 2 $x $y
}

# Paint a Metal3 column and record it for the clash check
proc bias::column {net x y1 y2} {
    variable columns
    set lo [expr {min($y1, $y2)}]
    set hi [expr {max($y1, $y2)}]
    if {[bias::clashes $net $x $lo $hi]} { error "bias: column of $net at $x meets another" }
    filar::rect metal3 [expr {$x - 0.1}] [expr {$lo - 0.145}] [expr {$x + 0.1}] [expr {$hi + 0.145}]
    lappend columns [list $net $x $lo $hi]
}

# Find whether a column would meet one of another net
proc bias::clashes {net x y1 y2} {
    variable columns
    set lo [expr {min($y1, $y2)}]
    set hi [expr {max($y1, $y2)}]
    foreach c $columns {
        lassign $c n cx clo chi
        if {$n eq $net} continue
        if {abs($cx - $x) >= 0.46} continue
        if {$lo > $chi + 0.499 || $hi < $clo - 0.499} continue
        return 1
    }
    return 0
}

# Note a via onto a channel track so that the track spans it
proc bias::ontrack {net x {tier ""}} {
    variable trackx
    variable tier_now
    if {$tier eq ""} { set tier $tier_now }
    lappend trackx($tier,$net) $x
    bias::cut 2 $x [bias::tracky $net $tier]
}

proc bias::tracky {net {tier ""}} {
    variable tracks
    variable tier_now
    if {$tier eq ""} { set tier $tier_now }
    if {![info exists tracks($tier,$net)]} { error "bias: no track for $net in channel $tier" }
    return $tracks($tier,$net)
}

# The supply band beside a row of the present tier: its bottom, top and layer
proc bias::bandof {row} {
    variable bands
    variable tier_now
    return $bands($tier_now,$row)
}

# Whether a row's own supply is the net
proc bias::own {net row} {
    return [expr {($row eq "n" && $net eq "vss") || ($row eq "p" && $net eq "vdd")}]
}

# Where a terminal goes: the supply band beside the row, or a channel track
proc bias::target {net row} {
    if {[bias::own $net $row]} {
        lassign [bias::bandof $row] lo hi
        return [filar::grid [expr {($lo + $hi) / 2.0}]]
    }
    return [bias::tracky $net]
}

# A column's end on a Metal2 band takes a via
proc bias::land {net row x} {
    lassign [bias::bandof $row] lo hi layer
    if {[bias::own $net $row] && $layer eq "metal2"} {
        bias::cut 2 $x [filar::grid [expr {($lo + $hi) / 2.0}]]
    }
}

# Place one MOS device with its column zone beside it; x0 is the zone's left edge.
# Returns the x of the right edge of what was placed.
proc bias::mos {spec row x0 {dry 0}} {
    variable pitch
    lassign $spec name type wf l nf d g s b side
    set width [expr {$nf * ($l + 0.38) + 1.94}]
    set height [expr {$wf + 2.1}]
    set small [expr {$wf < 0.9}]

    # Sort the nets into the zone beside the device and, for a narrow one, the far zone
    set main {}
    set far {}
    foreach n [list $g $d $s $b] {
        if {$n eq ""} continue
        if {$small && $n eq $s} {
            if {[lsearch $far $n] < 0} { lappend far $n }
        } elseif {[lsearch $main $n] < 0} {
            lappend main $n
        }
    }
    set zone [expr {[llength $main] * $pitch + 0.3}]
    if {$b ne ""} { set zone [expr {max($zone, 2.0)}] }
    set fzone [expr {[llength $far] * $pitch + ([llength $far] ? 0.3 : 0)}]

    # Place the zone and the device; a mirrored device keeps its zone on the right
    if {$side eq "r"} {
        set dx0 [expr {$x0 + $fzone}]
        set zx0 [expr {$dx0 + $width}]
        set fx0 $x0
    } else {
        set dx0 [expr {$x0 + $zone}]
        set zx0 $x0
        set fx0 [expr {$dx0 + $width}]
    }
    set cx [filar::grid [expr {$dx0 + $width / 2.0}]]

    # Seat the device on its band, with every strap via clear of the band
    lassign [bias::bandof $row] blo bhi blayer
    if {$row eq "n"} {
        set cy [filar::grid [expr {max($blo + 0.1 + $height / 2.0, $bhi + ($small ? 0.4 : 0.61))}]]
    } else {
        set cy [filar::grid [expr {min($bhi - 0.1 - $height / 2.0, $blo - ($small ? 0.7 : 0.61))}]]
    }
    set right [expr {$x0 + $zone + $width + $fzone}]

    # Give each net its column
    set colx [dict create]
    set k 0
    set count [llength $main]
    foreach n $main {
        if {$side eq "r"} {
            set x [expr {$zx0 + 0.3 + ($count - 1 - $k) * $pitch}]
        } else {
            set x [expr {$zx0 + 0.3 + $k * $pitch}]
        }
        dict set colx $n [filar::grid $x]
        incr k
    }
    set k 0
    foreach n $far {
        if {$side eq "r"} {
            set x [expr {$fx0 + $fzone - 0.3 - $k * $pitch}]
        } else {
            set x [expr {$fx0 + 0.3 + $k * $pitch}]
        }
        dict set colx $n [filar::grid $x]
        incr k
    }

    # Set the strap heights: gate bar on the channel side, drain and source about the middle
    set top [expr {$cy + $wf / 2.0}]
    set bot [expr {$cy - $wf / 2.0}]
    if {$row eq "n"} { set yg [expr {$top + 0.22}] } else { set yg [expr {$bot - 0.22}] }
    if {$small && $row eq "p"} {
        set yd [expr {$cy + 0.17}]
        set ys $yd
    } elseif {$small} {
        set yd $cy
        set ys $cy
    } elseif {$row eq "n"} {
        set yd [expr {$cy - 0.25}]
        set ys [expr {$cy + 0.25}]
    } else {
        set yd [expr {$cy + 0.25}]
        set ys [expr {$cy - 0.25}]
    }
    set yb [expr {$cy + ($row eq "n" ? -0.8 : 0.8)}]
    set ystrap [dict create]
    dict lappend ystrap $g [filar::grid $yg]
    dict lappend ystrap $d [filar::grid $yd]
    dict lappend ystrap $s [filar::grid $ys]
    if {$b ne ""} { dict lappend ystrap $b [filar::grid $yb] }
    set yring [filar::grid [expr {$cy - 0.5}]]
    if {$small && $row eq "p"} { dict lappend ystrap $s $yring }

    if {$dry} {
        set cols {}
        dict for {n x} $colx {
            foreach y [dict get $ystrap $n] {
                lappend cols [list $n $x $y [bias::target $n $row]]
            }
        }
        return [list $right $cols]
    }

    # Draw the device with its ring
    set dev [filar::fet sg13_$type $name $cx $cy $wf $l $nf 1]
    if {$small && $row eq "p"} { bias::trim $name [expr {$l / 2.0 - 0.07}] [expr {$wf / 2.0}] }
    puts [format "bias: %s placed at (%.3f, %.3f)" $name $cx $cy]
    set sd [dict get $dev sd]
    lassign [dict get $dev bbox] bx1 by1 bx2 by2

    # Strap drains and sources on Metal2
    set drains [filar::drains $dev]
    set sources [filar::sources $dev]
    if {$side eq "r"} { lassign [list $sources $drains] drains sources }
    foreach n [list $d $s] stripes [list $drains $sources] \
            y [list $yd $ys] {
        set y [filar::grid $y]
        set cxn [dict get $colx $n]
        # A finger narrower than its contact leaves no room for a via between the gate
        # bars, so the via moves out beside the stripe
        if {$small && $row eq "p"} {
            set x [lindex $stripes 0]
            set out [expr {$x == [lindex $sd 0] ? -0.09 : 0.09}]
            set stripes [list [filar::grid [expr {$x + $out}]]]
            set x [lindex $stripes 0]
            filar::rect metal1 [expr {$x - 0.145}] [expr {$cy - 0.08}] [expr {$x + 0.145}] [expr {$y + 0.105}]
        }
        foreach x $stripes {
            if {!($small && $row eq "p")} {
                filar::rect metal1 [expr {$x - 0.13}] [expr {$y - 0.145}] [expr {$x + 0.13}] [expr {$y + 0.145}]
            }
        }
        set xs [concat $stripes [list $cxn]]
        filar::rect metal2 [expr {[tcl::mathfunc::min {*}$xs] - 0.145}] [expr {$y - 0.1}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.145}] [expr {$y + 0.1}]
        foreach x $stripes { bias::hole 1 $x $y }
    }

    # Strap the gate from the middle of its bar. Both bars get a pad, since an unused bar
    # of a short one-finger device is under the Metal1 minimum area.
    set xg [filar::grid [expr {([lindex $sd 0] + [lindex $sd end]) / 2.0}]]
    if {$nf % 2 == 0} { set xg [filar::grid [expr {$xg + ($l + 0.38) / 2.0}]] }
    set yg [filar::grid $yg]
    foreach ybar [list [dict get $dev gbot] [dict get $dev gtop]] {
        filar::rect metal1 [expr {$xg - 0.145}] [expr {$ybar - 0.105}] [expr {$xg + 0.145}] [expr {$ybar + 0.105}]
    }
    set cxg [dict get $colx $g]
    filar::rect metal2 [expr {min($xg, $cxg) - 0.145}] [expr {$yg - 0.1}] \
        [expr {max($xg, $cxg) + 0.145}] [expr {$yg + 0.1}]
    bias::hole 1 $xg $yg

    # Tie the body: the ring's corner onto the supply band, or a strap from its side
    if {$small && $row eq "p"} {
        set rx [expr {($side eq "r") ? $bx1 + 0.46 : $bx2 - 0.46}]
        bias::cut 1 $rx $yring
        set cxs [dict get $colx $s]
        filar::rect metal2 [expr {min($rx, $cxs) - 0.145}] [expr {$yring - 0.145}] \
            [expr {max($rx, $cxs) + 0.145}] [expr {$yring + 0.145}]
    } elseif {$b eq ""} {
        set rx [expr {($side eq "r") ? $bx2 - 0.46 : $bx1 + 0.46}]
        set ry [expr {($row eq "n") ? $by1 + 0.46 : $by2 - 0.46}]
        if {$blayer eq "metal3"} { bias::stack $rx $ry } else { bias::cut 1 $rx $ry }
    } else {
        set rx [expr {($side eq "r") ? $bx2 - 0.46 : $bx1 + 0.46}]
        set yb [filar::grid $yb]
        filar::rect metal1 [expr {$rx - 0.105}] [expr {$yb - 0.145}] [expr {$rx + 0.105}] [expr {$yb + 0.145}]
        set cxb [dict get $colx $b]
        filar::rect metal2 [expr {min($rx, $cxb) - 0.145}] [expr {$yb - 0.1}] \
            [expr {max($rx, $cxb) + 0.145}] [expr {$yb + 0.1}]
        bias::hole 1 $rx $yb
    }

    # Run the columns to their band or track
    dict for {n x} $colx {
        set ys [dict get $ystrap $n]
        set y2 [bias::target $n $row]
        foreach y $ys { bias::cut 2 $x $y }
        bias::column $n $x [tcl::mathfunc::min {*}$ys $y2] [tcl::mathfunc::max {*}$ys $y2]
        if {[bias::own $n $row]} {
            bias::land $n $row $x
        } else {
            bias::ontrack $n $x
        }
    }
    return $right
}

# Measure a row's reach from its band
proc bias::reach {row bandh} {
    variable rows
    variable tier_now
    set h 0
    foreach spec $rows($tier_now,$row) {
        if {[llength $spec] < 10} continue
        set d [expr {[lindex $spec 2] + 2.1}]
        set lift [expr {[lindex $spec 2] < 0.9 ? ($row eq "n" ? 0.4 : 0.7) : 0.61}]
        set h [expr {max($h, 0.1 + $d, $bandh + $lift + $d / 2.0)}]
    }
    return $h
}

# Draw one rppd resistor as series bars between the top pad line yt and the bottom one
# yb. The ends are the top of the first bar and the far end of the last.
proc bias::res {spec x0 yt yb} {
    lassign $spec name w total n a b side
    variable chans
    variable ytop
    variable nettier
    set step [expr {$w + 0.48}]
    set lf [expr {floor($total / $n / 0.005 + 1e-6) * 0.005}]
    set lengths {}
    for {set k 0} {$k < $n} {incr k} {
        lappend lengths [filar::grid [expr {$k < $n - 1 ? $lf : $total - ($n - 1) * $lf}]]
    }

    # Stand the bars on the bottom line, or just above a channel, or hang them from the top
    # line, wherever no pad falls in a channel, since no track may cross a pad
    set fits 0
    set long [expr {[tcl::mathfunc::max {*}$lengths] + 0.48}]
    set tops [list [filar::grid [expr {$yb + $long}]]]
    foreach c $chans {
        set top [filar::grid [expr {[lindex $c 1] + 0.5 + $long}]]
        if {$top <= $yt} { lappend tops $top }
    }
    lappend tops $yt
    foreach top $tops {
        set fits 1
        foreach l $lengths {
            foreach y [list $top [expr {$top - $l - 0.48}]] {
                foreach c $chans {
                    lassign $c lo hi
                    if {$y > $lo - 0.45 && $y < $hi + 0.45} { set fits 0 }
                }
            }
        }
        if {$fits} break
    }
    if {!$fits} { error "bias: $name has a pad in a channel" }
    set yt $top

    set bars {}
    for {set k 0} {$k < $n} {incr k} {
        set l [lindex $lengths $k]
        set kx [expr {$side eq "r" ? $n - 1 - $k : $k}]
        set x [filar::grid [expr {$x0 + $kx * $step}]]
        filar::device rppd ${name}_$k $x [expr {$yt + 0.19 - $l - 0.86}] \
            [list w $w l $l guard 0 bar 0]
        lappend bars [list [filar::grid [expr {$x + $w / 2.0}]] [filar::grid [expr {$yt - $l - 0.48}]]]
    }

    # Link the bars, alternately at the bottom and the top. The generator puts Via1
    # and a Metal2 pad on each end, too small alone, so the links are doubled in Metal2.
    for {set k 0} {$k < $n - 1} {incr k} {
        lassign [lindex $bars $k] xa yba
        lassign [lindex $bars [expr {$k + 1}]] xb ybb
        foreach layer {metal1 metal2} {
            if {$k % 2 == 0} {
                filar::rect $layer $xa [expr {min($yba, $ybb) - 0.145}] $xb [expr {max($yba, $ybb) + 0.145}]
            } else {
                filar::rect $layer $xa [expr {$yt - 0.145}] $xb [expr {$yt + 0.145}]
            }
        }
    }

    # Take the ends to the outer bands or to the net's channel. A supply end runs past the
    # bar's far pad, which is a link on Metal1 and Metal2 only.
    lassign [lindex $bars 0] xa
    lassign [lindex $bars end] xb ybb
    set ye [expr {$n % 2 ? $ybb : $yt}]
    foreach net [list $a $b] x [list $xa $xb] y [list $yt $ye] {
        filar::rect metal2 [expr {$x - 0.25}] [expr {$y - 0.145}] [expr {$x + 0.25}] [expr {$y + 0.145}]
        bias::cut 2 $x $y
        if {$net eq "vdd"} {
            bias::column vdd $x $y [expr {$ytop - 0.6}]
        } elseif {$net eq "vss"} {
            bias::column vss $x $y 0.6
        } else {
            set tier [lindex $nettier($net) 0]
            bias::column $net $x $y [bias::tracky $net $tier]
            bias::ontrack $net $x $tier
        }
    }
    return [expr {$x0 + $n * $step}]
}

# A column alone from a channel track to the supply band on the far side of a row
proc bias::feed {net row x0} {
    set x [filar::grid [expr {$x0 + 0.3}]]
    bias::column $net $x [bias::tracky $net] [bias::target $net $row]
    bias::ontrack $net $x
    bias::land $net $row $x
    return [expr {$x0 + 0.6}]
}

# The OTA's compensation capacitor over the nmos row: its top plate reaches the channel
# through a stack at x0, its bottom plate drops to the ground band
proc bias::cap {x0} {
    set xc [filar::grid [expr {$x0 + 0.5}]]
    lassign [bias::bandof n] blo bhi blayer
    set ym [filar::grid [expr {$blo + 4.6}]]
    set plate [filar::device cap_cmim C6 [expr {$xc - 7.0}] [expr {$ym - 3.1}] {w 5 l 5}]
    lassign $plate px1 py1 px2 py2
    set mx [filar::grid [expr {($px1 + $px2) / 2.0}]]
    set my [filar::grid [expr {($py1 + $py2) / 2.0}]]

    # Join the top plate to the channel
    filar::rect metal6 $mx [expr {$my - 0.82}] $xc [expr {$my + 0.82}]
    filar::rect metal4 [expr {$xc - 0.2}] [expr {$my - 0.2}] [expr {$xc + 0.2}] [expr {$my + 0.2}]
    filar::via 3 $xc $my
    filar::via 4 $xc $my
    filar::via 5 $xc $my
    bias::column ota_out $xc $my [bias::tracky ota_out]
    bias::ontrack ota_out $xc

    # Drop the bottom plate to ground
    set yg [bias::target vss n]
    filar::rect metal5 [expr {$mx - 0.4}] [expr {$yg - 0.4}] [expr {$mx + 0.4}] [expr {$py1 + 0.1}]
    filar::rect metal4 [expr {$mx - 0.2}] [expr {$yg - 0.2}] [expr {$mx + 0.2}] [expr {$yg + 0.2}]
    filar::via 3 $mx $yg
    filar::via 4 $mx $yg
    if {$blayer eq "metal2"} {
        filar::rect metal3 [expr {$mx - 0.2}] [expr {$yg - 0.2}] [expr {$mx + 0.2}] [expr {$yg + 0.2}]
        bias::cut 2 $mx $yg
    }
    return [expr {$x0 + 1.0}]
}

# Devices: name, type, finger width, length, fingers, drain, gate, source, own body, side.
# Side r mirrors a device, with its columns on the right, against its partner on the left.
# M8, M22, M23 and M31 have more fingers than the schematic's ng, which keeps the rows low;
# LVS merges the fingers.
# The lowest tier holds the reference, the ratio mirror and the buffer copy, the middle
# one the OTA, the replica and its amplifier, the top one the follower and its twin.
set bias::tiers {a b c}
set bias::rows(a,n) {
    {feed vss}
    {M1 lv_nmos 2.0 1.0 1 gate_n gate_n vss "" l}
    {M2 lv_nmos 2.0 1.0 4 gate_p gate_n source_r "" l}
    {M6 lv_nmos 2.0 0.5 1 start gate_n vss "" l}
    {M7 lv_nmos 1.0 0.5 1 gate_p start vss "" l}
    {M20 lv_nmos 2.665 0.26 1 copy vbn vss "" l}
    {M23 lv_nmos 4.0 0.26 2 vbn_buffer vbn_buffer vss "" l}
    {M9 lv_nmos 2.665 0.26 1 vbn vbn vss "" l}
}
set bias::rows(a,p) {
    {M3 lv_pmos 4.0 1.0 1 gate_n gate_p vdd "" l}
    {M4 lv_pmos 4.0 1.0 1 gate_p gate_p vdd "" l}
    {M5 lv_pmos 0.15 4.0 1 start vss vdd "" l}
    {M30 lv_pmos 4.0 0.5 2 ratio ratio vdd "" l}
    {M31 lv_pmos 4.25 0.5 4 vbn ratio vdd "" l}
    {M21 lv_pmos 4.0 0.5 1 copy copy vdd "" l}
    {M22 lv_pmos 4.0 0.5 3 vbn_buffer copy vdd "" l}
}
set bias::rows(b,n) {
    {M27 lv_nmos 2.0 2.0 1 ota_a ota_a vss "" l}
    {M28 lv_nmos 2.0 2.0 1 ota_out ota_a vss "" r}
    {M29 lv_nmos 4.0 0.5 1 ratio ota_out set "" l}
    {cap}
    {M15 lv_nmos 1.335 0.26 1 amp_tail vbn vss "" l}
    {M16 lv_nmos 4.0 0.26 1 amp_mirror replica amp_tail "" l}
    {M17 lv_nmos 4.0 0.26 1 vbp swing amp_tail "" r}
    {M11 lv_nmos 4.0 0.26 1 replica_tail vbn vss "" l}
    {M12 lv_nmos 4.0 0.13 1 replica vdd replica_tail "" l}
}
set bias::rows(b,p) {
    {feed vdd}
    {M24 lv_pmos 2.0 1.0 1 ota_tail gate_p vdd "" l}
    {M25 lv_pmos 4.0 1.0 1 ota_a quarter ota_tail ota_tail l}
    {M26 lv_pmos 4.0 1.0 1 ota_out set ota_tail ota_tail r}
    {M18 lv_pmos 4.0 0.26 1 amp_mirror amp_mirror vdd "" l}
    {M19 lv_pmos 4.0 0.26 1 vbp amp_mirror vdd "" r}
    {M13 lv_pmos 3.0 0.13 1 replica replica vdd "" l}
    {M14 lv_pmos 3.0 0.13 1 replica vbp vdd "" l}
    {M8 lv_pmos 4.25 1.0 2 vbn gate_p vdd "" l}
}
set bias::rows(c,n) {
    {M35 lv_nmos 4.0 1.0 1 control follow_gate vss "" l}
    {M34 lv_nmos 4.0 1.0 1 follow follow_gate vss "" l}
    {M33 lv_nmos 0.5 5.0 1 follow_gate gate_n vss "" l}
    {M39 lv_nmos 0.5 5.0 1 twin_gate gate_n vss "" r}
    {M40 lv_nmos 4.0 1.0 1 twin twin_gate vss "" r}
    {M41 lv_nmos 4.0 1.0 1 vbn twin_gate vss "" r}
}
set bias::rows(c,p) {
    {M36 lv_pmos 4.0 0.5 1 control control vdd "" l}
    {M37 lv_pmos 4.0 0.5 1 vbn control vdd "" l}
    {M32 lv_pmos 5.0 0.5 4 follow_gate vctrl follow follow l}
    {gap 1.9}
    {M38 lv_pmos 5.0 0.5 4 twin_gate half twin twin r}
}

# Resistors: name, width, total length, bars, first end, last end, side.
# R5 stands for R5 and R6, and R9 for R9 to R12: their inner nodes have no other
# connection, so each series string is drawn as one chain of bars. The divider from R5 to
# R8 is drawn in equal bars of 38.8 um, two a resistor, so that its taps keep their ratios
# with the bars' ends counted. R3 and R4 have two and three bars of near length, about in
# the ratio of their values, since bars of equal length would not span the channels.
set bias::resistors {
    {R13 0.5 75.0 2 vdd follow l}
    {R14 0.5 75.0 2 vdd twin r}
    {R1 0.5 19.23 1 source_r vss l}
    {R3 0.5 48.08 2 vdd swing l}
    {R4 0.5 67.31 3 swing vss l}
    {R5 0.5 155.2 4 vdd half l}
    {R7 0.5 77.6 2 half quarter l}
    {R8 0.5 77.6 2 quarter vss l}
    {R9 1.0 112.8 3 set vss l}
}

filar::cell vco_bias

# Collect the nets of each channel: every terminal but a row's own supply, and the outputs
foreach tier $bias::tiers {
    set used($tier) {}
    foreach row {n p} {
        foreach spec $bias::rows($tier,$row) {
            if {[llength $spec] < 10} continue
            lassign $spec name type wf l nf d g s b
            foreach net [list $d $g $s $b] {
                if {$net ne "" && ![bias::own $net $row]} { lappend used($tier) $net }
            }
        }
    }
}
foreach net $bias::order {
    set bias::nettier($net) {}
    foreach tier $bias::tiers {
        if {[lsearch $used($tier) $net] >= 0} { lappend bias::nettier($net) $tier }
    }
}

# Stack the tiers from the ground band up: nmos row, channel, pmos row and inner band
set bias::chans {}
set y 0
set first [lindex $bias::tiers 0]
set last [lindex $bias::tiers end]
foreach tier $bias::tiers {
    set bias::tier_now $tier
    set outer [expr {$tier eq $first}]
    set bandn [expr {$outer ? $bias::band : 1.0}]
    set bias::bands($tier,n) [list $y [expr {$y + $bandn}] [expr {$outer ? "metal3" : "metal2"}]]
    set y [filar::grid [expr {$y + [bias::reach n $bandn] + 0.6}]]
    set lo $y
    foreach net $bias::order {
        if {[lsearch $bias::nettier($net) $tier] < 0} continue
        set bias::tracks($tier,$net) $y
        set y [filar::grid [expr {$y + $bias::pitch}]]
    }
    lappend bias::chans [list $lo [expr {$y - $bias::pitch}]]
    set outer [expr {$tier eq $last}]
    set bandp [expr {$outer ? $bias::band : 1.0}]
    set y [filar::grid [expr {$y - $bias::pitch + 0.6 + [bias::reach p $bandp]}]]
    set bias::bands($tier,p) [list [expr {$y - $bandp}] $y [expr {$outer ? "metal3" : "metal2"}]]
    if {!$outer} { set y [filar::grid [expr {$y + 0.3}]] }
}
set bias::ytop $y

# Draw the resistor block on the left, its bars between the outer bands
set x 1.2
foreach spec $bias::resistors {
    set x [bias::res $spec $x [expr {$bias::ytop - $bias::band - 0.5}] [expr {$bias::band + 0.5}]]
}

# Run the lane beside the block: risers from the inner bands to the outer ones, and the
# nets that more than one channel carries
set x [filar::grid [expr {$x + 0.3}]]
set xlane $x
foreach tier $bias::tiers {
    foreach row {n p} {
        lassign $bias::bands($tier,$row) lo hi layer
        if {$layer ne "metal2"} continue
        set net [expr {$row eq "n" ? "vss" : "vdd"}]
        set ymid [filar::grid [expr {($lo + $hi) / 2.0}]]
        set xf [filar::grid [expr {$x + 0.3}]]
        bias::column $net $xf $ymid [expr {$row eq "n" ? 0.6 : $bias::ytop - 0.6}]
        bias::cut 2 $xf $ymid
        set x [expr {$x + $bias::pitch}]
    }
}
foreach net $bias::order {
    set on $bias::nettier($net)
    if {[llength $on] < 2} continue
    if {$net in {vdd vss}} continue
    set xf [filar::grid [expr {$x + 0.3}]]
    bias::column $net $xf [bias::tracky $net [lindex $on 0]] [bias::tracky $net [lindex $on end]]
    foreach tier $on { bias::ontrack $net $xf $tier }
    set x [expr {$x + $bias::pitch}]
}
set xrows [filar::grid [expr {$x + 0.3}]]

# Place the rows of each tier: nmos first, then pmos moved right until their columns pass
set right 0
foreach tier $bias::tiers {
    set bias::tier_now $tier
    set x $xrows
    foreach spec $bias::rows($tier,n) {
        switch [lindex $spec 0] {
            feed { set x [bias::feed [lindex $spec 1] n $x] }
            cap  { set x [bias::cap $x] }
            gap  { set x [expr {$x + [lindex $spec 1]}] }
            default { set x [bias::mos $spec n $x] }
        }
    }
    set right [expr {max($right, $x)}]
    set x $xrows
    foreach spec $bias::rows($tier,p) {
        switch [lindex $spec 0] {
            gap { set x [expr {$x + [lindex $spec 1]}] }
            feed {
                set net [lindex $spec 1]
                while {[bias::clashes $net [expr {$x + 0.3}] [bias::tracky $net] [bias::target $net p]]} {
                    set x [filar::grid [expr {$x + 0.1}]]
                }
                set x [bias::feed $net p $x]
            }
            default {
                while 1 {
                    lassign [bias::mos $spec p $x 1] end cols
                    set ok 1
                    foreach c $cols {
                        if {[bias::clashes {*}$c]} { set ok 0; break }
                    }
                    if {$ok} break
                    set x [filar::grid [expr {$x + 0.1}]]
                }
                set x [bias::mos $spec p $x]
            }
        }
    }
    set right [expr {max($right, $x)}]
}

# Bring the outputs to the right edge: vbn_buffer low, vbp and vbn high. The two bias lines
# leave at the heights of the ring row's own lines below its top edge (16.0 and 1.75 um),
# for a ring row whose top is level with this cell's.
set width [filar::grid [expr {$right + 1.4}]]
set xo [filar::grid [expr {$width - 0.3}]]
set xi [filar::grid [expr {$width - 1.0}]]
set ylow 2.5
set tier [lindex $bias::nettier(vbn_buffer) 0]
bias::column vbn_buffer $xo [bias::tracky vbn_buffer $tier] $ylow
bias::ontrack vbn_buffer $xo $tier
filar::pin vbn_buffer metal3 [expr {$width - 0.55}] [expr {$ylow - 0.3}] $width [expr {$ylow + 0.3}]
set yvbp [filar::grid [expr {$bias::ytop - 1.75}]]
set yvbn [filar::grid [expr {$bias::ytop - 16.0}]]
set tier [lindex $bias::nettier(vbn) end]
bias::column vbn $xo [bias::tracky vbn $tier] $yvbn
bias::ontrack vbn $xo $tier
filar::pin vbn metal3 [expr {$width - 0.55}] [expr {$yvbn - 0.3}] $width [expr {$yvbn + 0.3}]
set tier [lindex $bias::nettier(vbp) end]
bias::column vbp $xi [bias::tracky vbp $tier] $yvbp
bias::ontrack vbp $xi $tier
filar::rect metal3 [expr {$xi - 0.1}] [expr {$yvbp - 0.3}] $width [expr {$yvbp + 0.3}]
filar::pin vbp metal3 [expr {$width - 0.55}] [expr {$yvbp - 0.3}] $width [expr {$yvbp + 0.3}]

# Check that the inner stub passes no column of the outer line
foreach c $bias::columns {
    lassign $c net x lo hi
    if {$net ne "vbp" && abs($x - $xo) < 0.01 && $yvbp > $lo - 0.5 && $yvbp < $hi + 0.5} {
        error "bias: the vbp stub meets the column of $net"
    }
}

# Bring the control input to the left edge
set tier [lindex $bias::nettier(vctrl) 0]
bias::ontrack vctrl 0.3 $tier
set y [bias::tracky vctrl $tier]
filar::pin vctrl metal3 0 [expr {$y - 0.3}] 0.6 [expr {$y + 0.3}]

# Draw the channel tracks
foreach name [array names bias::trackx] {
    lassign [split $name ,] tier net
    set xs $bias::trackx($name)
    set y [bias::tracky $net $tier]
    filar::rect metal2 [expr {[tcl::mathfunc::min {*}$xs] - 0.145}] [expr {$y - 0.1}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.145}] [expr {$y + 0.1}]
}

# Draw the supply bands: the outer ones on Metal3 carry the ports, the inner ones on Metal2
filar::pin vss metal3 0 0 $width $bias::band
filar::pin vdd metal3 0 [expr {$bias::ytop - $bias::band}] $width $bias::ytop
foreach name [array names bias::bands] {
    lassign $bias::bands($name) lo hi layer
    if {$layer ne "metal2"} continue
    filar::rect metal2 $xlane $lo $width $hi
}

filar::write vco_bias
