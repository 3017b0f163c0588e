namespace eval capacitors {
    variable order {c2 cdec c1 ccas}
    variable gap_x 2.0
    variable gap_y 2.4
    variable bus_gap 1.2       ;# unit bottom edge to the top-plate bus
    variable bus_width 6.0
    variable own_return {cdec} ;# bottom plates joined to no neighbour
}

# Capacitors west to east, each {name top bottom count w l}
proc capacitors::list_caps {order} {
    set result {}
    foreach name $order {
        if {[netlist::model read_stage $name] ne "sky130_fd_pr__cap_mim_m3_1"} {
            error "capacitors: $name is [netlist::model read_stage $name], not sky130_fd_pr__cap_mim_m3_1"
        }
        lassign [netlist::nodes read_stage $name] top bottom
        set count [netlist::param read_stage $name m]
        if {$count != int($count) || $count < 1} {
            error "capacitors: $name has m=$count, not a whole number"
        }
        lappend result [list $name $top $bottom [expr {int($count)}] \
            [netlist::param read_stage $name w] [netlist::param read_stage $name l]]
    }
    return $result
}

# Draws the arrays with the lower left unit at (x0, y0), rows units high, and
# the top-plate buses below them. Returns the array outline, the buses
# {net x0 y0 x1 y1} on metal 4, and per capacitor its columns {x0 x1 units}.
proc capacitors::draw {x0 y0 rows {order {}}} {
    variable gap_x
    variable gap_y
    variable bus_gap
    variable bus_width
    if {$order eq ""} { set order $capacitors::order }

    set caps [capacitors::list_caps $order]
    set cells [dict create]
    foreach cap $caps {
        lassign $cap name top bottom count w l
        if {![dict exists $cells "$w $l"]} {
            dict set cells "$w $l" [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 \
                w $w l $l nx 1 ny 1]
        }
    }
    set unit_w 0
    set unit_h 0
    dict for {key cell} $cells {
        set probe [rs::place $cell 0 0]
        magic::delete
        set unit_w [expr {max($unit_w, [lindex $probe 2] - [lindex $probe 0])}]
        set unit_h [expr {max($unit_h, [lindex $probe 3] - [lindex $probe 1])}]
    }
    set pitch_x [expr {$unit_w + $gap_x}]
    set pitch_y [expr {$unit_h + $gap_y}]

    # UNITS, COLUMN BY COLUMN FROM THE BOTTOM
    set grid [dict create]
    set column 0
    set result_caps [dict create]
    foreach cap $caps {
        lassign $cap name top bottom count w l
        set cell [dict get $cells "$w $l"]
        set columns {}
        for {set placed 0} {$placed < $count} {incr column} {
            set units [expr {min($rows, $count - $placed)}]
            set left [expr {$x0 + $column * $pitch_x}]
            for {set row 0} {$row < $units} {incr row} {
                rs::place_corner $cell $left [expr {$y0 + $row * $pitch_y}]
                dict set grid $column,$row [list $name $top $bottom]
            }
            lappend columns [list $left [expr {$left + $unit_w}] $units]
            incr placed $units
        }
        dict set result_caps $name [dict create top $top bottom $bottom columns $columns]
    }
    set column_count $column

    # PLATES
    # Top plates join down each column on metal 4, clear of the bottom-plate
    # contact strip that the generator puts at the east edge of every unit.
    # Bottom plates of one net join on metal 3 across every gap, except where
    # one side belongs to a capacitor in own_return.
    variable own_return
    for {set column 0} {$column < $column_count} {incr column} {
        set left [expr {$x0 + $column * $pitch_x}]
        set right [expr {$left + $unit_w}]
        for {set row 0} {$row < $rows} {incr row} {
            if {![dict exists $grid $column,$row]} continue
            lassign [dict get $grid $column,$row] name top bottom
            set bottom_y [expr {$y0 + $row * $pitch_y}]
            set top_y [expr {$bottom_y + $unit_h}]
            if {[dict exists $grid $column,[expr {$row + 1}]]} {
                lassign [dict get $grid $column,[expr {$row + 1}]] - above_top above_bottom
                if {$above_top eq $top} {
                    rs::paint m4 [expr {$left + 1.0}] [expr {$top_y - 1.0}] [expr {$right - 3.0}] [expr {$top_y + $gap_y + 1.0}]
                }
                if {$above_bottom eq $bottom} {
                    rs::paint m3 $left $top_y $right [expr {$top_y + $gap_y}]
                }
            }
            set next [expr {$column + 1}]
            if {[dict exists $grid $next,$row]} {
                lassign [dict get $grid $next,$row] next_name - next_bottom
                set apart [expr {$next_name ne $name && ($name in $own_return || $next_name in $own_return)}]
                if {$next_bottom eq $bottom && !$apart} {
                    rs::paint m3 $right $bottom_y [expr {$right + $gap_x}] $top_y
                }
            }
        }
    }

    # TOP-PLATE BUSES, ONE PER RUN OF COLUMNS ON ONE NET
    set bus_top [expr {$y0 - $bus_gap}]
    set bus_bottom [expr {$bus_top - $bus_width}]
    set buses {}
    set run_net ""
    for {set column 0} {$column <= $column_count} {incr column} {
        set net [expr {$column < $column_count ? [lindex [dict get $grid $column,0] 1] : ""}]
        set left [expr {$x0 + $column * $pitch_x}]
        if {$column < $column_count} {
            rs::paint m4 [expr {$left + 1.0}] $bus_bottom [expr {$left + $unit_w - 3.0}] [expr {$y0 + 1.0}]
        }
        if {$net ne $run_net} {
            if {$run_net ne ""} {
                set run_end [expr {$left - $gap_x - 3.0}]
                rs::paint m4 $run_start $bus_bottom $run_end $bus_top
                lappend buses [list $run_net $run_start $bus_bottom $run_end $bus_top]
            }
            set run_net $net
            set run_start [expr {$left + 1.0}]
        }
    }

    set outline [list $x0 $y0 [expr {$x0 + $column_count * $pitch_x - $gap_x}] \
        [expr {$y0 + $rows * $pitch_y - $gap_y}]]
    return [dict create outline $outline buses $buses caps $result_caps \
        unit [list $unit_w $unit_h] pitch [list $pitch_x $pitch_y]]
}
