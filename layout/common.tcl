# drawing steps shared by the cell scripts, in microns

proc um {value} {
    return [format %.3f $value]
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
proc stack {x y from to} {
    for {set level $from} {$level < $to} {incr level} {
        if {$level == 5} {
            rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
            continue
        }
        set upper [expr {$level + 1}]
        foreach layer [list metal$level metal$upper] {
            rect $layer [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        }
        rect via$level [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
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
