source [file join [file dirname [info script]] common.tcl]

# sinks, loads and output stage as in cells/ota_sch.py: 2u fingers per device and their lengths
set sink_fingers 20
set sink_length 0.3
set load_length 6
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
channel trims [list [lmap bit $bits {set _ trim$bit}] [lmap bit $bits {set _ trimb$bit}]]
row p up trims switch $switch_p
channel switch [list tie_p [lmap bit $bits {set _ g15_$bit}] [lmap bit $bits {set _ g16_$bit}] \
    [lmap bit $bits {set _ trimb$bit}] vrep tie_n]
row n down switch switch_gates $switch_n

# booster sink, cascoded
set sink [pack [list [mos_width 4 1 4] [mos_width 4 1 4]] 1.0]
channel switch_gates [list [lmap bit $bits {set _ trim$bit}] [lmap bit $bits {set _ trimb$bit}] ncas nbias]
row n up switch_gates sink [list \
    [list mos M17c sg13_lv_nmos [lindex $sink 0] 4 1 4 {d vrep s n17 g ncas}] \
    [list mos M17 sg13_lv_nmos [lindex $sink 1] 4 1 4 {d n17 s tie_n g nbias}]]

# sense resistors R3 and R4: interleaved series segments, dummies at the ends
set segments 32
set segment_length [expr {960.0 / $segments}]
set columns [expr {2 * $segments + 2}]
set resistors {}
set column_x [pack [lrepeat $columns 0.5] 0.6]
for {set column 0} {$column < $columns} {incr column} {
    set x [lindex $column_x $column]
    if {$column == 0 || $column == $columns - 1} {
        lappend resistors [list res R_dummy$column $x 0.5 $segment_length tie_n tie_n]
        continue
    }
    set index [expr {($column - 1) / 2}]
    set name [expr {$column % 2 ? "R3" : "R4"}]
    set input [expr {$column % 2 ? "inp" : "inn"}]
    set node [string tolower $name]
    set up [expr {$index == 0 ? $input : ($index % 2 ? "${node}_$index" : "${node}_[expr {$index - 1}]")}]
    set down [expr {$index % 2 ? "${node}_[expr {$index - 1}]" : "${node}_$index"}]
    if {$index == $segments - 1} {
        set up s
    }
    lappend resistors [list res ${name}_$index $x 0.5 $segment_length $up $down]
}
set up_nodes {}
set down_nodes {}
foreach node {r3 r4} {
    set ups {}
    set downs {}
    for {set index 0} {$index < $segments - 1} {incr index} {
        lappend [expr {$index % 2 ? "ups" : "downs"}] ${node}_$index
    }
    lappend up_nodes $ups
    lappend down_nodes $downs
}
channel sink [list vrep n17 tie_n inp inn s {*}$up_nodes]
row n up sink sense_bottom $resistors

# input pair M1/M2 and replicas M15/M16 in one common-centroid array of 5u/0.5u units,
# dummies at its ends and the booster's M13/M14 beyond them
set pattern {A B C D D C B A A B C D D C B A}
set unit_x [pack [lrepeat 20 [mos_width 5 0.5 1]] 0.4]
set units {A {M1 a inp} B {M2 b inn} C {M15 a vrep} D {M16 b vrep}}
foreach array_row {1 2} {
    set count {A 0 B 0 C 0 D 0}
    set items {}
    set ends [expr {$array_row == 1 ? {M13 {d vrep g s}} : {M14 {d vrep g vrep}}}]
    lassign $ends end_name end_nets
    lappend items [list mos ${end_name}_0 sg13_lv_pmos [lindex $unit_x 0] 5 0.5 1 [concat $end_nets s tie_p]]
    lappend items [list mos XA_${array_row}_0 sg13_lv_pmos [lindex $unit_x 1] 5 0.5 1 {d tie_p s tie_p g tie_p}]
    foreach letter $pattern x [lrange $unit_x 2 17] {
        lassign [dict get $units $letter] device drain gate
        set index [expr {[dict get $count $letter] + ($array_row - 1) * 4}]
        dict incr count $letter
        lappend items [list mos ${device}_$index sg13_lv_pmos $x 5 0.5 1 [list d $drain s tie_p g $gate]]
    }
    lappend items [list mos XA_${array_row}_1 sg13_lv_pmos [lindex $unit_x 18] 5 0.5 1 {d tie_p s tie_p g tie_p}]
    lappend items [list mos ${end_name}_1 sg13_lv_pmos [lindex $unit_x 19] 5 0.5 1 [concat $end_nets s tie_p]]
    set array_items($array_row) $items
}
channel sense_bottom [list tie_n {*}$down_nodes tie_p inp inn vrep s]
set well_top [expr {[track_of sense_bottom tie_p] + 0.7}]
row p up sense_bottom pair $array_items(1)
channel pair {a vrep b tie_p}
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
channel pair_gates {inp inn vrep tie_p {g15_6 g16_6}}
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

# sinks M3/M4 interdigitated, loads R1/R2 between them, dummies at the ends
set groups [lrepeat [expr {$sink_fingers / 4}] A B B A]
set sink_pattern [list X {*}$groups RX R1 R2 RX {*}$groups X]
set sink_x [pack [lrepeat [llength $sink_pattern] [mos_width 2 $sink_length 1]] 0.3]
set items {}
set count {A 0 B 0}
set dummy 0
foreach letter $sink_pattern x $sink_x {
    switch $letter {
        X {
            lappend items [list mos XS_$dummy sg13_lv_nmos $x 2 $sink_length 1 {d tie_n s tie_n g tie_n}]
            incr dummy
        }
        RX {
            lappend items [list res R_dummy_load$dummy $x 1 $load_length tie_n tie_n]
            incr dummy
        }
        R1 {
            lappend items [list res R1 $x 1 $load_length c a]
        }
        R2 {
            lappend items [list res R2 $x 1 $load_length c b]
        }
        default {
            set device [expr {$letter eq "A" ? "M3" : "M4"}]
            set drain [expr {$letter eq "A" ? "a" : "b"}]
            lappend items [list mos ${device}_[dict get $count $letter] sg13_lv_nmos $x 2 $sink_length 1 [list d $drain s tie_n g c]]
            dict incr count $letter
        }
    }
}
channel trim_gates {g15_4 g16_4 g15_3 g16_3 g15_2 g16_2 g15_1 g16_1 c tie_n}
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
channel sinks {a {} b tie_n {x12 x11} {outp outn} {m8 m7}}
row n down sinks output_gates [list \
    [list mos M6 sg13_lv_nmos $x6 2 $mirror_in_length $mirror_in {d m8 s tie_n g b}] \
    [list mos M12 sg13_lv_nmos $x12 2 $pull_down_length $pull_down {d x12 s tie_n g a}] \
    [list mos MC2 sg13_lv_nmos $xc2 2 $cmfb_length $cmfb_share {d x12 s tie_n g vcmc}] \
    [list mos M12c sg13_lv_nmos $x12c 2 $ncas_length $ncas_fingers {d outp s x12 g vcasn}] \
    [list mos M11c sg13_lv_nmos $x11c 2 $ncas_length $ncas_fingers {d outn s x11 g vcasn}] \
    [list mos MC1 sg13_lv_nmos $xc1 2 $cmfb_length $cmfb_share {d x11 s tie_n g vcmc}] \
    [list mos M11 sg13_lv_nmos $x11 2 $pull_down_length $pull_down {d x11 s tie_n g b}] \
    [list mos M5 sg13_lv_nmos $x5 2 $mirror_in_length $mirror_in {d m7 s tie_n g a}]]

set output_widths [list [mos_width 2 $pcas_length $pcas_fingers] [mos_width 2 $mirror_length $mirror_out] \
    [mos_width 2 $mirror_length $mirror_diode]]
set half_width [expr {[tcl::mathop::+ {*}$output_widths] + 1.6}]
set left [pack $output_widths 0.8 [expr {-($half_width / 2.0 + 0.6)}]]
set right [lreverse [lmap x $left {expr {-$x}}]]
lassign $left x10c x10 x8
lassign $right x7 x9 x9c
channel output_gates {a vcmc b vcasn {m8 m7} vcasp}
row p up output_gates mirrors [list \
    [list mos M8 sg13_lv_pmos $x8 2 $mirror_length $mirror_diode {d m8 s tie_p g m8}] \
    [list mos M10 sg13_lv_pmos $x10 2 $mirror_length $mirror_out {d x10 s tie_p g m8}] \
    [list mos M10c sg13_lv_pmos $x10c 2 $pcas_length $pcas_fingers {d outp s x10 g vcasp}] \
    [list mos M9c sg13_lv_pmos $x9c 2 $pcas_length $pcas_fingers {d outn s x9 g vcasp}] \
    [list mos M9 sg13_lv_pmos $x9 2 $mirror_length $mirror_out {d x9 s tie_p g m7}] \
    [list mos M7 sg13_lv_pmos $x7 2 $mirror_length $mirror_diode {d m7 s tie_p g m7}]]
channel mirrors {tie_p {x10 x9} {outp outn} {m8 m7}}
draw_rows

# one well over the array and the trim
rect nwell [expr {-$supply_x + 1.0}] $well_bottom [expr {$supply_x - 1.0}] $well_top

# links between channels on metal4
foreach bit $bits x $bit_x {
    link trim$bit [expr {$x - 0.7}] trims switch_gates
    link trimb$bit [expr {$x + 0.7}] trims switch
    link trimb$bit [expr {$x + 0.7}] switch switch_gates
    set gate_channel [expr {$bit == 6 ? "pair_gates" : ($bit in {0 5} ? "trim_middle" : "trim_gates")}]
    link g15_$bit [expr {$x - 2.0}] switch $gate_channel
    link g16_$bit [expr {$x + 2.0}] switch $gate_channel
}
link g15_6 [lindex $bit_x 6] pair_gates trim_middle
link g16_6 [expr {[lindex $bit_x 6] + 2.0}] pair_gates trim_middle
link vrep 0.0 switch sink
link vrep 0.0 sink sense_bottom
link vrep 0.0 sense_bottom pair
link vrep 0.0 pair pair_gates
link inp -19.0 sink sense_bottom
link inp -19.0 sense_bottom pair_gates
link inn -20.0 sink sense_bottom
link inn -20.0 sense_bottom pair_gates
link s 20.0 sink sense_bottom
foreach net {a b} x {-1.0 1.0} {
    link $net $x pair trim_top
    link $net $x trim_top trim_bottom
    link $net $x trim_bottom sinks
    link $net $x sinks output_gates
}
link outp $x12c sinks mirrors
link outn $x11c sinks mirrors
link m8 [expr {$x6 - 0.9}] sinks output_gates
link m8 [expr {$x6 - 0.9}] output_gates mirrors
link m7 [expr {$x5 + 0.9}] sinks output_gates
link m7 [expr {$x5 + 0.9}] output_gates mirrors

# supplies: substrate ties to vss on the left, well ties to vdd on the right
set ties_n {}
set ties_p {}
dict for {name nets} $channel_y {
    if {[dict exists $nets tie_n]} {
        lappend ties_n $name
    }
    if {[dict exists $nets tie_p]} {
        lappend ties_p $name
    }
}
foreach {ties x} [list $ties_n [expr {-$supply_x}] $ties_p $supply_x] {
    for {set i 1} {$i < [llength $ties]} {incr i} {
        set net [expr {$x < 0 ? "tie_n" : "tie_p"}]
        link $net $x [lindex $ties [expr {$i - 1}]] [lindex $ties $i]
    }
}

finish_tracks

# ports
proc port_on {net channel x {layer metal3}} {
    set y [track_of $channel $net]
    pin $net $layer [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}
foreach bit $bits x $bit_x {
    port_on trim$bit trims [expr {$x - 0.7}]
}
port_on inp sink -19.0
port_on inn sink -20.0
port_on outp mirrors $x12c
port_on outn mirrors $x11c
foreach {net channel} {vcmc output_gates vcasn output_gates vcasp output_gates ncas switch_gates nbias switch_gates} {
    port_on $net $channel [lindex [dict get $tracks "$net [track_of $channel $net]"] 0]
}
foreach {net ties x} [list vss $ties_n [expr {-$supply_x}] vdd $ties_p $supply_x] {
    set y [track_of [lindex $ties end] [expr {$net eq "vss" ? "tie_n" : "tie_p"}]]
    pin $net metal4 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}

finish ota
quit -noprompt
