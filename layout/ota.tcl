source [file join [file dirname [info script]] common.tcl]

# sizes as in cells/ota_sch.py: finger counts and lengths of 2u fingers, resistor widths and lengths
set sink_fingers 20
set sink_length 0.3
set load_width 1
set load_length 5
set load_units 2
set sense_width 0.5
set sense_length 960
set sense_segments 32
set unit_width 5
set unit_length 0.5
set pull_down 6
set pull_down_length 0.3
set cmfb_share 3
set cmfb_length 0.5
set mirror_in 6
set mirror_in_length 0.3
set mirror_diode 12
set mirror_out 18
set mirror_length 0.13
set ncas_fingers 36
set ncas_length 0.4
set pcas_fingers 48
set pcas_length 0.2

load ota
box 0 0 0 0
set cursor 0.0
set supply_x 57.0
set supply_width 2.4

# drain and source exchanged on the right half for an odd finger count, so that the right half
# mirrors the left
proc facing {x fingers nets {turn 0}} {
    if {(($x > 0) && ($fingers % 2)) != $turn} {
        set drain [dict get $nets d]
        dict set nets d [dict get $nets s]
        dict set nets s $drain
    }
    return $nets
}

# trim switches: per bit, a column each for MS15, MI and MS16, pmos above nmos; bit 0 is the
# outermost column on the left
set bit_x {-19.6}
foreach side {-1 1} {
    foreach k {2 1 0} {
        lappend bit_x [expr {$side * (4.0 + 5.2 * $k)}]
    }
}
set bit_x [lsort -real $bit_x]
set bits {0 1 2 3 4 5 6}
set switch_p {}
set switch_n {}
foreach bit $bits x $bit_x {
    set left [expr {$x - 1.4}]
    set right [expr {$x + 1.4}]
    lappend switch_p [list mos MS15p_$bit sg13_lv_pmos $left 0.3 0.13 1 [list d g15_$bit s tie_p g trim$bit]]
    lappend switch_p [list mos MI${bit}p sg13_lv_pmos $x 0.6 0.13 1 [list d trimb$bit s tie_p g trim$bit]]
    lappend switch_p [list mos MS16p_$bit sg13_lv_pmos $right 0.3 0.13 1 [list d g16_$bit s tie_p g trimb$bit]]
    lappend switch_n [list mos MS15n_$bit sg13_lv_nmos $left 0.3 0.5 1 [list d g15_$bit s vrep g trim$bit]]
    lappend switch_n [list mos MI${bit}n sg13_lv_nmos $x 0.3 0.13 1 [list d trimb$bit s tie_n g trim$bit]]
    lappend switch_n [list mos MS16n_$bit sg13_lv_nmos $right 0.3 0.5 1 [list d g16_$bit s vrep g trimb$bit]]
}
set trim_gate_pairs [lmap bit $bits {list g15_$bit g16_$bit}]
channel trims [list [lmap bit $bits {set _ trim$bit}] [lmap bit $bits {set _ trimb$bit}]]
row p up trims switch $switch_p
channel switch [list tie_p {*}$trim_gate_pairs [lmap bit $bits {set _ trimb$bit}] vrep tie_n]
row n down switch switch_gates $switch_n

# booster sink, cascoded
set sink [pack [list [mos_width 4 1 4] [mos_width 4 1 4]] 1.0]
channel switch_gates [list [lmap bit $bits {set _ trim$bit}] [lmap bit $bits {set _ trimb$bit}] ncas nbias]
row n up switch_gates sink [list \
    [list mos M17c sg13_lv_nmos [lindex $sink 0] 4 1 4 {d vrep s n17 g ncas}] \
    [list mos M17 sg13_lv_nmos [lindex $sink 1] 4 1 4 {d n17 s tie_n g nbias}]]

# sense resistors R3 and R4: series segments in ABBA and BAAB groups, so the row mirrors R3 onto R4.
# R3 runs left to right and R4 right to left, and each chain node faces its partner across the centre
if {$sense_segments % 8} {
    error "R3 and R4 need a multiple of 8 segments for their groups, not $sense_segments"
}
set segment_length [expr {double($sense_length) / $sense_segments}]
set sense_pattern {}
for {set group 0} {$group < $sense_segments / 2} {incr group} {
    lappend sense_pattern {*}[expr {$group % 2 ? {B A A B} : {A B B A}}]
}
set column_x [pack [lrepeat [expr {[llength $sense_pattern] + 2}] $sense_width] 0.6]
set chains {A {} B {}}
foreach letter $sense_pattern x [lrange $column_x 1 end-1] {
    dict lappend chains $letter $x
}
set resistors [list \
    [list res R_dummy0 [lindex $column_x 0] $sense_width $segment_length tie_n tie_n] \
    [list res R_dummy1 [lindex $column_x end] $sense_width $segment_length tie_n tie_n]]
set up_nodes {}
set down_nodes {}
foreach name {R3 R4} input {inp inn} xs [list [dict get $chains A] [lreverse [dict get $chains B]]] {
    set node [string tolower $name]
    set ups {}
    set downs {}
    set index 0
    foreach x $xs {
        set up [expr {$index == 0 ? $input : ($index % 2 ? "${node}_$index" : "${node}_[expr {$index - 1}]")}]
        set down [expr {$index % 2 ? "${node}_[expr {$index - 1}]" : "${node}_$index"}]
        if {$index == $sense_segments - 1} {
            set up s
        } elseif {$index % 2} {
            lappend ups ${node}_$index
        } else {
            lappend downs ${node}_$index
        }
        lappend resistors [list res ${name}_$index $x $sense_width $segment_length $up $down]
        incr index
    }
    lappend up_nodes $ups
    lappend down_nodes $downs
}
# the chain tracks lie between two tie strips above the row as they do below it, so each node of R3
# sees the same neighbours as its partner in R4
channel sink [list vrep n17 {inp inn} s tie_n {*}$up_nodes tie_n/2]
foreach x [list [lindex $column_x 0] [lindex $column_x end]] {
    reach tie_n [track_of sink tie_n/2] $x
}
row n up sink sense_bottom $resistors

# input pair M1/M2 and replicas M15/M16 in one array of 5u/0.5u units. The second row is the first
# reversed, and the first row read from the right is the left with M1 and M2, M15 and M16 exchanged,
# so every device has its centroid at the centre of the array and the same spread (mean x² of
# 21.25 pitches²). Dummies close each row, and M13 and M14 take its ends crosswise.
set pattern {C A B D B D C A B D C A C A B D}
set unit_x [pack [lrepeat 20 [mos_width $unit_width $unit_length 1]] 0.4]
set units {A {M1 a inp} B {M2 b inn} C {M15 a vrep} D {M16 b vrep}}
set ends {M13 {vrep s} M14 {vrep vrep}}
set count {A 0 B 0 C 0 D 0 M13 0 M14 0}
foreach array_row {1 2} row_pattern [list $pattern [lreverse $pattern]] row_ends {{M13 M14} {M14 M13}} {
    # each row's sources climb to a tie strip of its own in the channel between the rows, and the
    # second row's units face the other way, so that no drain of one row climbs past one of the other
    set tie [expr {$array_row == 1 ? "tie_p/2" : "tie_p"}]
    set items {}
    foreach end $row_ends x [list [lindex $unit_x 0] [lindex $unit_x end]] {
        lassign [dict get $ends $end] drain gate
        lappend items [list mos ${end}_[dict get $count $end] sg13_lv_pmos $x $unit_width $unit_length 1 \
            [facing $x 1 [list d $drain s $tie g $gate] [expr {$array_row == 2}]]]
        dict incr count $end
    }
    foreach x [list [lindex $unit_x 1] [lindex $unit_x end-1]] side {0 1} {
        lappend items [list mos XA_${array_row}_$side sg13_lv_pmos $x $unit_width $unit_length 1 \
            [list d $tie s $tie g tie_p]]
    }
    foreach letter $row_pattern x [lrange $unit_x 2 end-2] {
        lassign [dict get $units $letter] device drain gate
        lappend items [list mos ${device}_[dict get $count $letter] sg13_lv_pmos $x $unit_width $unit_length 1 \
            [facing $x 1 [list d $drain s $tie g $gate] [expr {$array_row == 2}]]]
        dict incr count $letter
    }
    set array_items($array_row) $items
}

# each input lies next to its row in one gate channel and two tracks out in the other, so both see
# the same tracks; M13's gate s keeps to the row ends, clear of the input tracks
channel sense_bottom [list tie_n {*}$down_nodes tie_p s inn vrep inp]
set well_top [expr {[track_of sense_bottom tie_p] + 0.7}]
row p up sense_bottom pair $array_items(1)
channel pair {tie_p/2 a vrep b tie_p}
row p down pair pair_gates $array_items(2)

# balance trim: 0.16u/2.5u fingers beside the replicas, code side left, complement right, and the
# half-step bit 0 of one 0.16u/5u finger at the outer ends of the bit 5 row
set trim_width [mos_width 0.16 2.5 16]
set halves [list [expr {-($trim_width / 2.0 + 0.5)}] [expr {$trim_width / 2.0 + 0.5}]]
proc trim_pair {bit suffix fingers} {
    global halves
    return [list \
        [list mos MT15_$bit$suffix sg13_lv_pmos [lindex $halves 0] 0.16 2.5 $fingers [list d a s tie_p g g15_$bit]] \
        [list mos MT16_$bit$suffix sg13_lv_pmos [lindex $halves 1] 0.16 2.5 $fingers [list d b s tie_p g g16_$bit]]]
}
channel pair_gates {inn vrep inp s tie_p {g15_6 g16_6}}
row p up pair_gates trim_top [trim_pair 6 a 16]
channel trim_top {{a b} tie_p}
row p down trim_top trim_middle [trim_pair 6 b 16]
channel trim_middle {{g15_6 g16_6} {g15_5 g16_5} {g15_0 g16_0}}
set half_step [expr {$trim_width + 1.5 + [mos_width 0.16 5 1] / 2.0}]
row p up trim_middle trim_bottom [concat [trim_pair 5 "" 16] [list \
    [list mos MT15_0 sg13_lv_pmos [expr {-$half_step}] 0.16 5 1 {d a s tie_p g g15_0}] \
    [list mos MT16_0 sg13_lv_pmos $half_step 0.16 5 1 {d b s tie_p g g16_0}]]]
# the small bits sit on the contact grid of the row above, so both rows share one drain track;
# each starts one contact after the last, and its drain and source swap to keep the grid's order
set trim_pitch [pitch_of 0.16 2.5]
set items {}
set position 0
foreach bit {4 3 2 1} {
    set fingers [expr {1 << ($bit - 1)}]
    set offset [expr {0.8 + ($position + $fingers / 2.0) * $trim_pitch}]
    set even [expr {$position % 2 == 0}]
    set inner_is_drain [expr {$fingers % 2 == 0}]
    set left [expr {$even == $inner_is_drain ? {a tie_p} : {tie_p a}}]
    set right [expr {$even ? {b tie_p} : {tie_p b}}]
    lappend items [list mos MT15_$bit sg13_lv_pmos [expr {-$offset}] 0.16 2.5 $fingers \
        [list d [lindex $left 0] s [lindex $left 1] g g15_$bit]]
    lappend items [list mos MT16_$bit sg13_lv_pmos $offset 0.16 2.5 $fingers \
        [list d [lindex $right 0] s [lindex $right 1] g g16_$bit]]
    incr position [expr {$fingers + 1}]
}
channel trim_bottom {{a b} tie_p}
row p down trim_bottom trim_gates $items
set well_bottom [expr {$cursor + 0.2}]

# sinks M3/M4 in ABBA groups on the left and BAAB on the right, loads R1/R2 between them as ABBA
# units, transistor dummies at the ends of the sinks and resistor dummies beside the loads. a and b
# each take the upper track on their own side and the lower one on the other
if {$sink_fingers % 4} {
    error "M3 and M4 need a multiple of 4 fingers for their groups, not $sink_fingers"
}
set load_unit [expr {double($load_width) / $load_units}]
if {$load_unit < 0.5} {
    error "R1 and R2 in $load_units units would be $load_unit um wide, under the kit's 0.5 um"
}
set groups [lrepeat [expr {$sink_fingers / 4}] A B B A]
set loads [concat [lrepeat [expr {$load_units / 2}] R1 R2] [lrepeat [expr {$load_units / 2}] R2 R1]]
set sink_pattern [list X {*}$groups X RX {*}$loads RX X {*}[string map {A B B A} $groups] X]
set sink_x [pack [lrepeat [llength $sink_pattern] [mos_width 2 $sink_length 1]] 0.3]
set items {}
set count {A 0 B 0 R1 0 R2 0}
set dummy 0
foreach letter $sink_pattern x $sink_x {
    set near [expr {$x < 0 ? {a b/2} : {a/2 b}}]
    switch $letter {
        X {
            lappend items [list mos XS_$dummy sg13_lv_nmos $x 2 $sink_length 1 {d tie_n s tie_n g tie_n}]
            incr dummy
        }
        RX {
            lappend items [list res R_dummy_load$dummy $x $load_unit $load_length tie_n tie_n]
            incr dummy
        }
        R1 - R2 {
            set drain [lindex $near [expr {$letter eq "R2"}]]
            lappend items [list res ${letter}_[dict get $count $letter] $x $load_unit $load_length c $drain]
            dict incr count $letter
        }
        default {
            set device [expr {$letter eq "A" ? "M3" : "M4"}]
            set drain [lindex $near [expr {$letter eq "B"}]]
            lappend items [list mos ${device}_[dict get $count $letter] sg13_lv_nmos $x 2 $sink_length 1 \
                [facing $x 1 [list d $drain s tie_n g c]]]
            dict incr count $letter
        }
    }
}
channel trim_gates [list {*}[lrange $trim_gate_pairs 1 4] c tie_n]
row n up trim_gates sinks $items

# class-AB output stage, outp side left and outn side right
set output_widths [list [mos_width 2 $ncas_length $ncas_fingers] [mos_width 2 $cmfb_length $cmfb_share] \
    [mos_width 2 $pull_down_length $pull_down] [mos_width 2 $mirror_in_length $mirror_in]]
set half_width [expr {[tcl::mathop::+ {*}$output_widths] + 2.4}]
set left [pack $output_widths 0.8 [expr {-($half_width / 2.0 + 0.6)}]]
set right [lreverse [lmap x $left {expr {-$x}}]]
lassign $left x12c xc2 x12 x6
lassign $right x5 x11 xc1 x11c
# a and b sit a track apart where they run side by side, to keep their coupling low
channel sinks {{a b} {} {b/2 a/2} {} tie_n {x12 x11} {outp outn} {m8 m7}}
row n down sinks output_gates [list \
    [list mos M6 sg13_lv_nmos $x6 2 $mirror_in_length $mirror_in [facing $x6 $mirror_in {d m8 s tie_n g b/2}]] \
    [list mos M12 sg13_lv_nmos $x12 2 $pull_down_length $pull_down [facing $x12 $pull_down {d x12 s tie_n g a}]] \
    [list mos MC2 sg13_lv_nmos $xc2 2 $cmfb_length $cmfb_share [facing $xc2 $cmfb_share {d x12 s tie_n g vcmc}]] \
    [list mos M12c sg13_lv_nmos $x12c 2 $ncas_length $ncas_fingers [facing $x12c $ncas_fingers {d outp s x12 g vcasn}]] \
    [list mos M11c sg13_lv_nmos $x11c 2 $ncas_length $ncas_fingers [facing $x11c $ncas_fingers {d outn s x11 g vcasn}]] \
    [list mos MC1 sg13_lv_nmos $xc1 2 $cmfb_length $cmfb_share [facing $xc1 $cmfb_share {d x11 s tie_n g vcmc}]] \
    [list mos M11 sg13_lv_nmos $x11 2 $pull_down_length $pull_down [facing $x11 $pull_down {d x11 s tie_n g b}]] \
    [list mos M5 sg13_lv_nmos $x5 2 $mirror_in_length $mirror_in [facing $x5 $mirror_in {d m7 s tie_n g a/2}]]]

set output_widths [list [mos_width 2 $pcas_length $pcas_fingers] [mos_width 2 $mirror_length $mirror_out] \
    [mos_width 2 $mirror_length $mirror_diode]]
set half_width [expr {[tcl::mathop::+ {*}$output_widths] + 1.6}]
set left [pack $output_widths 0.8 [expr {-($half_width / 2.0 + 0.6)}]]
set right [lreverse [lmap x $left {expr {-$x}}]]
lassign $left x10c x10 x8
lassign $right x7 x9 x9c
channel output_gates {{a b} vcmc {b/2 a/2} {} vcasn {m8 m7} vcasp}
row p up output_gates mirrors [list \
    [list mos M8 sg13_lv_pmos $x8 2 $mirror_length $mirror_diode [facing $x8 $mirror_diode {d m8 s tie_p g m8}]] \
    [list mos M10 sg13_lv_pmos $x10 2 $mirror_length $mirror_out [facing $x10 $mirror_out {d x10 s tie_p g m8}]] \
    [list mos M10c sg13_lv_pmos $x10c 2 $pcas_length $pcas_fingers [facing $x10c $pcas_fingers {d outp s x10 g vcasp}]] \
    [list mos M9c sg13_lv_pmos $x9c 2 $pcas_length $pcas_fingers [facing $x9c $pcas_fingers {d outn s x9 g vcasp}]] \
    [list mos M9 sg13_lv_pmos $x9 2 $mirror_length $mirror_out [facing $x9 $mirror_out {d x9 s tie_p g m7}]] \
    [list mos M7 sg13_lv_pmos $x7 2 $mirror_length $mirror_diode [facing $x7 $mirror_diode {d m7 s tie_p g m7}]]]
channel mirrors {tie_p {x10 x9} {outp outn} {m8 m7}}
draw_rows

# one well over the array and the trim
rect nwell [expr {-$supply_x + 1.0}] $well_bottom [expr {$supply_x - 1.0}] $well_top

# links between channels on metal4. Whatever crosses the array runs in lanes beside it, each net
# of a pair mirrored about the centre, and s and vrep on both sides
set lane_x [expr {[lindex $unit_x end] + [mos_width $unit_width $unit_length 1] / 2.0 + 1.2}]
set lane_offsets {s 0 shield 0.8 input 1.6 shield/2 2.4 vrep 3.2 a 4.8 trim 6.4}
proc lane {side name {k 0}} {
    global lane_x lane_offsets
    return [expr {$side * ($lane_x + [dict get $lane_offsets $name] + 0.8 * $k)}]
}
# lanes from the array outwards: s, a tie, the input, a tie, vrep, a or b with a free lane on each
# side, then the trim gates. The ties run only beside the array, since their vias would meet the
# resistor heads above it
foreach bit $bits x $bit_x {
    link trim$bit [expr {$x - 0.7}] trims switch_gates
    link trimb$bit [expr {$x + 0.7}] trims switch
    link trimb$bit [expr {$x + 0.7}] switch switch_gates
    set gate_channels [expr {$bit == 6 ? {pair_gates trim_middle} : ($bit in {0 5} ? "trim_middle" : "trim_gates")}]
    foreach net [list g15_$bit g16_$bit] side {-1 1} {
        set from switch
        foreach to $gate_channels {
            link $net [lane $side trim $bit] $from $to
            set from $to
        }
    }
}
foreach side {-1 1} input {inp inn} {
    foreach {net lane from to} [list s s sink sense_bottom s s sense_bottom pair_gates \
            $input input sink sense_bottom $input input sense_bottom pair_gates \
            tie_p shield sense_bottom pair_gates tie_p shield/2 sense_bottom pair_gates] {
        link $net [lane $side $lane] $from $to
    }
    set from switch
    foreach to {sink sense_bottom pair pair_gates} {
        link vrep [lane $side vrep] $from $to
        set from $to
    }
}
# inn lands a track higher than inp in the lower gate channel, so its link runs on to the depth of
# inp's and both pass the same length of shield
vwire metal4 [lane 1 input] [track_of pair_gates inn] [track_of pair_gates inp] 0.3
foreach net {a b} side {-1 1} {
    set from pair
    foreach to {trim_top trim_bottom sinks output_gates} {
        link $net [lane $side a] $from $to
        set from $to
    }
}

# below the trim, a and b each take the upper track on their own side and the lower one on the other,
# and change over at the centre, a on metal4 and b on metal5 above it
proc crossover {channel a_x b_x} {
    set upper [track_of $channel a]
    set lower [track_of $channel a/2]
    set middle [expr {($upper + $lower) / 2.0}]
    foreach {net x from to top} [list a $a_x $upper $lower 4 b $b_x $lower $upper 5] {
        foreach {point y} [list [expr {-$x}] $from $x $to] {
            stack $point $y 3 $top
            reach $net $y $point
        }
        vwire metal$top [expr {-$x}] $from $middle
        hwire metal$top $middle [expr {-$x}] $x
        vwire metal$top $x $middle $to
    }
}
set load_x [lmap letter $sink_pattern x $sink_x {expr {$letter in {R1 R2} ? abs($x) : [continue]}}]
foreach channel {sinks output_gates} {
    crossover $channel [tcl::mathfunc::max {*}$load_x] [tcl::mathfunc::min {*}$load_x]
}
link outp $x12c sinks mirrors
link outn $x11c sinks mirrors
link m8 [expr {$x6 - 0.9}] sinks output_gates
link m8 [expr {$x6 - 0.9}] output_gates mirrors
link m7 [expr {$x5 + 0.9}] sinks output_gates
link m7 [expr {$x5 + 0.9}] output_gates mirrors

# supplies: substrate ties to vss on the left, well ties to vdd on the right, each on a wide
# strap with a via array at every tie strip
set ties_n {}
set ties_p {}
dict for {name nets} $channel_y {
    dict for {net y} $nets {
        switch -glob $net {
            tie_n* {lappend ties_n $y}
            tie_p* {lappend ties_p $y}
        }
    }
}
strap tie_n [expr {-$supply_x}] $supply_width $ties_n
strap tie_p $supply_x $supply_width $ties_p

finish_tracks

# ports
proc port_on {net channel x {layer metal3}} {
    set y [track_of $channel $net]
    pin $net $layer [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}
foreach bit $bits x $bit_x {
    port_on trim$bit trims [expr {$x - 0.7}]
}
port_on inp sink [lane -1 input]
port_on inn sink [lane 1 input]
port_on outp mirrors $x12c
port_on outn mirrors $x11c
foreach {net channel} {vcmc output_gates vcasn output_gates vcasp output_gates ncas switch_gates nbias switch_gates} {
    port_on $net $channel [lindex [dict get $tracks "$net [track_of $channel $net]"] 0]
}
foreach {net ties x} [list vss $ties_n [expr {-$supply_x}] vdd $ties_p $supply_x] {
    set y [tcl::mathfunc::min {*}$ties]
    pin $net metal4 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}

finish ota
quit -noprompt
