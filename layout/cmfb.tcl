source [file join [file dirname [info script]] common.tcl]

load cmfb
box 0 0 0 0

# capacitors in one row, D CC1 CR1 CR2 CC2 D: both pairs share their centroid at x = 0, and each
# capacitor sees the same neighbours as its partner. The dummies are sense-sized, plates on vss.
set plate_bottom 10.0
set sense_half 5.6
set refresh_half 4.1
set gap 2.0
set refresh_x [expr {$gap / 2.0 + $refresh_half}]
set sense_x [expr {$refresh_x + $refresh_half + $gap + $sense_half}]
set dummy_x [expr {$sense_x + 2 * $sense_half + $gap}]
place CC1 cap_cmim [expr {-$sense_x}] [expr {$plate_bottom + $sense_half}] w 10 l 10
place CC2 cap_cmim $sense_x [expr {$plate_bottom + $sense_half}] w 10 l 10
place CR1 cap_cmim [expr {-$refresh_x}] [expr {$plate_bottom + $refresh_half}] w 7 l 7
place CR2 cap_cmim $refresh_x [expr {$plate_bottom + $refresh_half}] w 7 l 7
place CD1 cap_cmim [expr {-$dummy_x}] [expr {$plate_bottom + $sense_half}] w 10 l 10
place CD2 cap_cmim $dummy_x [expr {$plate_bottom + $sense_half}] w 10 l 10

# switches
set switch_x {MS1 -9 MS2 -7 MS5 -5 MS6 -3 MS8 3 MS7 5 MS4 7 MS3 9}
foreach {name x} $switch_x {
    place $name sg13_lv_nmos $x 0 w 0.5 l 0.5 nf 1 topc 0 botc 1
}

# metal3 tracks, the two sides' nets sharing a track
set track_y {vocm 1.2 vcmref 1.9 r1b 2.6 r2b 2.6 r1t 3.3 r2t 3.3 outp 4.0 outn 4.0 vcmc 4.7 p2 -1.3 p1 -2.0}
set right_edge [expr {$dummy_x + $sense_half + 1.0}]
set left_edge [expr {-$right_edge}]
set reach {}

proc connect {net x} {
    global reach
    dict lappend reach $net $x
}

# switch drains and sources (left, right) climb on metal2
set terminals {
    MS1 {vocm r1b} MS2 {vcmref r1t} MS5 {r1b outp} MS6 {r1t vcmc}
    MS8 {vcmc r2t} MS7 {outn r2b} MS4 {r2t vcmref} MS3 {r2b vocm}
}
foreach {name x} $switch_x {
    foreach side {-0.44 0.44} net [dict get $terminals $name] {
        set wire_x [expr {$x + $side}]
        set y [dict get $track_y $net]
        vwire metal2 $wire_x 0.2 $y 0.2
        stack $wire_x $y 2 3
        connect $net $wire_x
    }
    set gate [expr {[lsearch {MS1 MS2 MS3 MS4} $name] >= 0 ? "p2" : "p1"}]
    set y [dict get $track_y $gate]
    vwire metal2 $x -0.4 $y 0.28
    stack $x $y 2 3
    connect $gate $x
}

# capacitor plates come down on metal4: top plate through TopMetal1 on the outer side, bottom
# plate through a Metal5 tab on the inner side. The dummies' plates drop to the vss rail.
set landing_y 8.9
set vss_y -3.25
set plates [list \
    CD1 [expr {-$dummy_x}] 2.5 vss vss CC1 [expr {-$sense_x}] 2.5 vcmc outp CR1 [expr {-$refresh_x}] 1.5 r1t r1b \
    CR2 $refresh_x 1.5 r2t r2b CC2 $sense_x 2.5 vcmc outn CD2 $dummy_x 2.5 vss vss]
foreach {name x offset top bottom} $plates {
    set outer [expr {$x < 0 ? -1 : 1}]
    set top_x [expr {$x + $outer * $offset}]
    set bottom_x [expr {$x - $outer * $offset}]
    rect metal6 [expr {$top_x - 0.82}] 8.2 [expr {$top_x + 0.82}] [expr {$plate_bottom + 2.0}]
    stack $top_x $landing_y 4 6
    rect metal5 [expr {$bottom_x - 0.3}] 8.6 [expr {$bottom_x + 0.3}] [expr {$plate_bottom + 0.3}]
    stack $bottom_x $landing_y 4 5
    foreach net [list $top $bottom] wire_x [list $top_x $bottom_x] {
        if {$net eq "vss"} {
            vwire metal4 $wire_x $landing_y $vss_y
            stack $wire_x $vss_y 1 4
            continue
        }
        set y [dict get $track_y $net]
        vwire metal4 $wire_x $landing_y $y
        stack $wire_x $y 3 4
        connect $net $wire_x
    }
}

# the shared tracks run from edge to edge, so that each side's tracks have the same neighbours
# over the same length; outp leaves on the left edge and outn on the right
set shared {vocm vcmref p1 p2}
dict for {net y} $track_y {
    set xs [dict get $reach $net]
    if {$net in $shared} {
        lappend xs $left_edge $right_edge
        pin $net metal3 $left_edge [expr {$y - 0.2}] [expr {$left_edge + 0.6}] [expr {$y + 0.2}]
    }
    if {$net eq "outp"} {
        lappend xs $left_edge
        pin $net metal3 $left_edge [expr {$y - 0.2}] [expr {$left_edge + 0.6}] [expr {$y + 0.2}]
    }
    if {$net eq "outn"} {
        lappend xs $right_edge
        pin $net metal3 [expr {$right_edge - 0.6}] [expr {$y - 0.2}] $right_edge [expr {$y + 0.2}]
    }
    hwire metal3 $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] 0.4
}

# vcmc leaves between the refresh capacitors, on the axis of symmetry
set top_edge [expr {$plate_bottom + 2 * $sense_half}]
set y [dict get $track_y vcmc]
vwire metal4 0 $y $top_edge
stack 0 $y 3 4
pin vcmc metal4 -0.15 [expr {$top_edge - 0.6}] 0.15 $top_edge

# substrate tie under the switches, and the supply rail that the cell passes on
substrate_tie -11.0 -3.6 11.0 -2.9
rect metal1 $left_edge -3.5 $right_edge -3.0
pin vss metal1 $left_edge -3.5 [expr {$left_edge + 0.6}] -3.0
rect metal1 $left_edge -4.6 $right_edge -4.1
pin vdd metal1 $left_edge -4.6 [expr {$left_edge + 0.6}] -4.1

finish cmfb
quit -noprompt
