# drawing steps shared by the cell scripts, in microns

proc um {value} {
    return [format %.3f [expr {round($value * 200) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc hwire {layer y x1 x2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

# stacked vias from metal level "from" up to level "to" (6 is TopMetal1), each cut with
# pads wide enough for the end-of-line enclosure
proc stack {x y from to {half 0.2}} {
    for {set level $from} {$level < $to} {incr level} {
        if {$level == 5} {
            rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
            continue
        }
        set upper [expr {$level + 1}]
        foreach layer [list metal$level metal$upper] {
            rect $layer [expr {$x - $half}] [expr {$y - 0.2}] [expr {$x + $half}] [expr {$y + 0.2}]
        }
        set cut [expr {min(0.15, $half - 0.01)}]
        rect via$level [expr {$x - $cut}] [expr {$y - $cut}] [expr {$x + $cut}] [expr {$y + $cut}]
    }
}

# a kit device from Magic's generator, its own origin at (x, y)
proc place {name device x y args} {
    set cell [magic::gencell_makecell sg13g2::$device {*}$args]
    getcell $cell child 0 0 parent [um $x] [um $y]
    identify $name
}

proc pin {net layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $net c $layer
    port make
}

proc substrate_tie {x1 y1 x2 y2} {
    rect psubdiff $x1 $y1 $x2 $y2
    rect psc [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
}

proc well_tie {x1 y1 x2 y2} {
    rect nsubdiff $x1 $y1 $x2 $y2
    rect nsc [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
}

proc finish {cell} {
    drc catchup
    select top cell
    foreach {why boxes} [drc listall why] {
        puts "magic drc: $why ([llength $boxes]) [lindex $boxes 0]"
    }
    file mkdir build/layout
    gds write build/layout/$cell.gds
}

# rows of devices between channels of horizontal tracks
#
# A channel is a list of nets, top to bottom, one metal3 track each ("tie_p" and "tie_n" are the
# well and substrate ties, drawn as tap strips under metal1). Each device terminal climbs on a
# straight metal2 wire to its net's track in the channel above or below its row. Nets on the same
# track height must not overlap in x, and "finish_tracks" stops the build if they do.

set track_pitch 0.8
set tracks {}
set track_layer {}
set verticals {}
set links {}
set pending {}
set landings {}

# an entry of a channel may list several nets that share one height, and "a/2" names a second
# track of net a in the same channel
proc channel {name entries} {
    global cursor track_pitch channel_y
    set y [expr {$cursor - 0.4}]
    dict set channel_y $name {}
    foreach entry $entries {
        foreach net $entry {
            dict set channel_y $name $net $y
        }
        set y [expr {$y - $track_pitch}]
    }
    set cursor [expr {$y + $track_pitch - 0.4}]
}

proc track_of {channel net} {
    global channel_y
    if {![dict exists $channel_y $channel $net]} {
        error "net $net has no track in channel $channel"
    }
    return [dict get $channel_y $channel $net]
}

proc net_of {name} {
    return [lindex [split $name /] 0]
}

proc reach {net y x} {
    global tracks
    dict lappend tracks "$net $y" $x
}

proc vertical {net x y1 y2} {
    global verticals
    vwire metal2 $x $y1 $y2 0.2
    lappend verticals [list $net $x [expr {min($y1, $y2)}] [expr {max($y1, $y2)}]]
}

# metal2 from a terminal at (x, y) to its track, with the via onto the track
# a via lands within 0.7 um of another on the same track only as a metal2 bridge to it
proc climb {channel name x y} {
    global landings
    set track [track_of $channel $name]
    set net [net_of $name]
    vertical $net $x $y $track
    set key "$net $track"
    set near 0
    if {[dict exists $landings $key]} {
        foreach other [dict get $landings $key] {
            if {abs($other - $x) < 0.7} {
                hwire metal2 $track $other $x 0.4
                set near 1
            }
        }
    }
    if {!$near} {
        stack $x $track [expr {[string match tie_* $net] ? 1 : 2}] [expr {[string match tie_* $net] ? 2 : 3}]
        dict lappend landings $key $x
    }
    reach $net $track $x
}

proc pitch_of {w l} {
    return [expr {$l + ($w < 0.3 ? 0.44 : 0.38)}]
}

# a MOS device centred at x on a row at y; dir "up" puts the gate contacts above
proc mos {name type x y w l nf dir gate_channel sd_channel nets} {
    set sign [expr {$dir eq "up" ? 1 : -1}]
    set narrow [expr {$w < 0.3}]
    # the generator's contact on a short or narrow gate sits too close to the drain and source
    # metal, so such single gates are drawn out to a contact of their own
    set own_contact [expr {$nf == 1 && ($l < 0.2 || ($w <= 0.3 && $l <= 0.5))}]
    place $name $type $x $y w $w l $l nf $nf topc [expr {$dir eq "up" && !$own_contact}] \
        botc [expr {$dir ne "up" && !$own_contact}] \
        conn_gates [expr {!$narrow}] viagate 0 viasrc 0 viadrn 0 polycov [expr {$narrow && $l > 1 ? 40 : 100}]
    set p [pitch_of $w $l]
    set sd_y [expr {$y - $sign * 0.095}]
    for {set k 0} {$k <= $nf} {incr k} {
        set net [dict get $nets [expr {$k % 2 ? "s" : "d"}]]
        set contact_x [expr {$x + ($k - $nf / 2.0) * $p}]
        # drain and source strips stay on metal1 and leave by one via at their channel end,
        # which keeps the coupling between the strips low
        set end_y [expr {$sd_y - $sign * max(0.0, $w / 2.0 - 0.2)}]
        stack $contact_x $end_y 1 2 [expr {$p < 0.8 ? 0.15 : 0.2}]
        climb $sd_channel $net $contact_x $end_y
        if {$w <= 0.6} {
            vwire metal1 $contact_x [expr {$sd_y + $sign * 0.05}] [expr {$sd_y - $sign * 0.4}] 0.2
        }
    }
    set gate_x [expr {$x + ($nf / 2 + 0.5 - $nf / 2.0) * $p}]
    set gate_y [expr {$sd_y + $sign * ($w / 2.0 + 0.22)}]
    if {$own_contact} {
        set gate_y [expr {$sd_y + $sign * ($w / 2.0 + 0.45)}]
        vwire poly $gate_x [expr {$sd_y + $sign * $w / 2.0}] $gate_y $l
        rect poly [expr {$gate_x - 0.18}] [expr {$gate_y - 0.18}] [expr {$gate_x + 0.18}] [expr {$gate_y + 0.18}]
        rect metal1 [expr {$gate_x - 0.15}] [expr {$gate_y - 0.15}] [expr {$gate_x + 0.15}] [expr {$gate_y + 0.15}]
        rect pc [expr {$gate_x - 0.1}] [expr {$gate_y - 0.1}] [expr {$gate_x + 0.1}] [expr {$gate_y + 0.1}]
    }
    set tap_y [expr {$gate_y + $sign * 0.6}]
    vwire metal1 $gate_x $gate_y $tap_y 0.2
    # the generator's gate strap is too close to the contacts of narrow fingers, so they get their own
    if {$narrow && $nf > 1} {
        set first [expr {$x + (0.5 - $nf / 2.0) * $p}]
        for {set j 0} {$j < $nf} {incr j} {
            vwire metal1 [expr {$first + $j * $p}] $gate_y $tap_y 0.2
        }
        hwire metal1 $tap_y $first [expr {$first + ($nf - 1) * $p}] 0.2
    }
    stack $gate_x $tap_y 1 2
    climb $gate_channel [dict get $nets g] $gate_x $tap_y
}

# an rppd segment centred at (x, y), heads up and down
proc resistor {name x y w l up_channel down_channel top bottom} {
    place $name rppd $x $y w $w l $l bar 0 guard 0
    set head [expr {$l / 2.0 + 0.28}]
    climb $up_channel $top $x [expr {$y + $head}]
    climb $down_channel $bottom $x [expr {$y - $head}]
}

# a row of devices between the channel above and the one below; each item is
# {mos NAME TYPE X W L NF NETS} or {res NAME X W L TOP BOTTOM}
proc row {kind dir above below items} {
    global cursor pending
    set top 0
    set bottom 0
    foreach item $items {
        if {[lindex $item 0] eq "mos"} {
            set half [expr {[lindex $item 4] / 2.0}]
            set gate_side [expr {$half + 0.925}]
            set diffusion_side [expr {$half + 0.35}]
            if {$dir eq "up"} {
                set top [expr {max($top, $gate_side)}]
                set bottom [expr {max($bottom, $diffusion_side)}]
            } else {
                set top [expr {max($top, $diffusion_side)}]
                set bottom [expr {max($bottom, $gate_side)}]
            }
        } else {
            set half [expr {[lindex $item 4] / 2.0 + 0.63}]
            set top [expr {max($top, $half)}]
            set bottom [expr {max($bottom, $half)}]
        }
    }
    set y [expr {$cursor - 0.45 - $top}]
    set gate_channel [expr {$dir eq "up" ? $above : $below}]
    set sd_channel [expr {$dir eq "up" ? $below : $above}]
    set xs {}
    foreach item $items {
        if {[lindex $item 0] eq "mos"} {
            lassign $item - name type x w l nf nets
            set reach_x [expr {$nf * [pitch_of $w $l] / 2.0 + 0.6}]
        } else {
            lassign $item - name x w l top_net bottom_net
            set reach_x 0.6
        }
        lappend xs [expr {$x - $reach_x}] [expr {$x + $reach_x}]
    }
    lappend pending [list $y $dir $gate_channel $sd_channel $above $below $items $kind \
        [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
    if {$kind eq "p"} {
        set reach_down [expr {$dir eq "up" ? 0.7 : -0.2}]
        set reach_up [expr {$dir eq "up" ? -0.2 : 0.7}]
        rect nwell [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {$y - $bottom - $reach_down}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] [expr {$y + $top + $reach_up}]
    }
    set cursor [expr {$y - $bottom - 0.45}]
    return $y
}

# devices are drawn once every channel has its height
proc draw_rows {} {
    global pending channel_y
    foreach entry $pending {
        lassign $entry y dir gate_channel sd_channel above below items kind left right

        # the row's tie runs its whole length, so no diffusion is far from it (LU.a, LU.b)
        set tie [expr {$kind eq "p" ? "tie_p" : "tie_n"}]
        if {[dict exists $channel_y $sd_channel $tie]} {
            reach $tie [dict get $channel_y $sd_channel $tie] $left
            reach $tie [dict get $channel_y $sd_channel $tie] $right
        }

        foreach item $items {
            if {[lindex $item 0] eq "mos"} {
                lassign $item - name type x w l nf nets
                mos $name $type $x $y $w $l $nf $dir $gate_channel $sd_channel $nets
            } else {
                lassign $item - name x w l top_net bottom_net
                resistor $name $x $y $w $l $above $below $top_net $bottom_net
            }
        }
    }
}

# centres for items of the given widths, side by side with a gap, centred on x
proc pack {widths gap {x 0}} {
    set total [expr {([llength $widths] - 1) * $gap}]
    foreach width $widths {
        set total [expr {$total + $width}]
    }
    set left [expr {$x - $total / 2.0}]
    set centres {}
    foreach width $widths {
        lappend centres [expr {$left + $width / 2.0}]
        set left [expr {$left + $width + $gap}]
    }
    return $centres
}

proc mos_width {w l nf} {
    return [expr {$nf * [pitch_of $w $l] + 0.6}]
}

# metal4 between tracks of one net in two channels
proc link {name x from to {to_name ""}} {
    global links
    set net [net_of $name]
    set y1 [track_of $from $name]
    set y2 [track_of $to [expr {$to_name eq "" ? $name : $to_name}]]
    foreach y [list $y1 $y2] {
        set layer [expr {[string match tie_* $net] ? 1 : 3}]
        stack $x $y $layer 4
        reach $net $y $x
    }
    vwire metal4 $x $y1 $y2 0.3
    lappend links [list $net $x [expr {min($y1, $y2)}] [expr {max($y1, $y2)}]]
}

# a wide metal4 supply strap down the tie strips at heights ys, with a via array onto each
proc strap {net x width ys} {
    set half [expr {$width / 2.0}]
    foreach y $ys {
        foreach level {1 2 3} {
            rect metal$level [expr {$x - $half}] [expr {$y - 0.3}] [expr {$x + $half}] [expr {$y + 0.3}]
            rect via$level [expr {$x - $half + 0.1}] [expr {$y - 0.2}] [expr {$x + $half - 0.1}] [expr {$y + 0.2}]
        }
        reach $net $y [expr {$x - $half}]
        reach $net $y [expr {$x + $half}]
    }
    vwire metal4 $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys] $width
}

proc overlaps {items gap what} {
    set count [llength $items]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $items $i] net x lo hi
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $items $j] other ox olo ohi
            if {$net ne $other && abs($x - $ox) < $gap && $lo < $ohi + 0.5 && $olo < $hi + 0.5} {
                error "$what of $net and $other collide near x = $x"
            }
        }
    }
}

proc finish_tracks {} {
    global tracks verticals links
    overlaps $verticals 0.45 "metal2 wires"
    overlaps $links 0.75 "metal4 links"
    set spans {}
    dict for {key xs} $tracks {
        lassign $key net y
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]
        dict lappend spans $y [list $net $x1 $x2]
        switch -glob $net {
            tie_n {
                substrate_tie $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
                rect metal1 $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
            }
            tie_p {
                rect nwell [expr {$x1 - 0.4}] [expr {$y - 0.7}] [expr {$x2 + 0.4}] [expr {$y + 0.7}]
                well_tie $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
                rect metal1 $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
            }
            default {
                rect metal3 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
            }
        }
    }
    dict for {y items} $spans {
        set items [lsort -real -index 1 $items]
        for {set i 1} {$i < [llength $items]} {incr i} {
            lassign [lindex $items [expr {$i - 1}]] left_net left_x1 left_x2
            lassign [lindex $items $i] net x1 x2
            if {$x1 < $left_x2 + 0.3} {
                error "tracks of $left_net and $net overlap at y = $y"
            }
        }
    }
}
