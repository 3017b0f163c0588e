namespace eval resistors {
    variable here [file dirname [file normalize [info script]]]
    variable offset {0 0}
    variable pitch 0
    variable pad {}

    # GEOMETRY (um)
    variable spacing 0.48        ;# xhrpoly to xhrpoly, as in the generator's own tiling
    variable ring_clearance 1.0
    variable ring_width 0.6
    variable bus_width 12.0      ;# R2 carries 4 mA, so 3 um of met2 per mA
    variable bus_gap 1.0
    variable link_width 1.0
    variable force_width 1.0
    variable sense_width 0.4
    variable wire_gap 0.5
    variable via_margin 0.1
    variable overhang 1.0
}

if {[info procs ::netlist::read] eq ""} {
    source [file join $resistors::here netlist.tcl]
}

# DRAWING HELPERS

proc resistors::on_grid {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

# Coordinates are array coordinates (unit centres on y = 0), shifted by offset into the cell
proc resistors::rect {layer x1 y1 x2 y2} {
    variable offset
    lassign $offset dx dy
    set left [on_grid [expr {min($x1, $x2) + $dx}]]
    set right [on_grid [expr {max($x1, $x2) + $dx}]]
    set bottom [on_grid [expr {min($y1, $y2) + $dy}]]
    set top [on_grid [expr {max($y1, $y2) + $dy}]]
    box values ${left}um ${bottom}um ${right}um ${top}um
    paint $layer
    return [list $left $bottom $right $top]
}

proc resistors::via1 {x1 y1 x2 y2} {
    variable via_margin
    rect metal1 $x1 $y1 $x2 $y2
    rect metal2 $x1 $y1 $x2 $y2
    rect via1 [expr {min($x1, $x2) + $via_margin}] [expr {min($y1, $y2) + $via_margin}] \
        [expr {max($x1, $x2) - $via_margin}] [expr {max($y1, $y2) - $via_margin}]
}

proc resistors::port_label {text layer x1 y1 x2 y2 {port 1}} {
    set area [rect $layer $x1 $y1 $x2 $y2]
    label $text c $layer
    if {$port} { port make }
    return [list $layer {*}$area]
}

# Edge of the generator's met1 pad in a column
proc resistors::pad_x {column side} {
    variable pitch
    variable pad
    return [expr {$column * $pitch + [dict get $pad $side]}]
}

# One side of the P+ tap ring. The contacts of the left and right sides stop short of
# the top and bottom sides, because crossing strips leave notches under the contact width.
proc resistors::tap_side {x1 y1 x2 y2} {
    variable ring_width
    foreach layer {psd locali metal1} { rect $layer $x1 $y1 $x2 $y2 }
    set xm [expr {($x1 + $x2) / 2.0}]
    set ym [expr {($y1 + $y2) / 2.0}]
    set end [expr {$ring_width + 0.3}]
    foreach contact {psc mcon} {
        if {abs($x2 - $x1) > abs($y2 - $y1)} {
            rect $contact [expr {min($x1, $x2) + 0.3}] [expr {$ym - 0.085}] \
                [expr {max($x1, $x2) - 0.3}] [expr {$ym + 0.085}]
        } else {
            rect $contact [expr {$xm - 0.085}] [expr {min($y1, $y2) + $end}] \
                [expr {$xm + 0.085}] [expr {max($y1, $y2) - $end}]
        }
    }
}

# DEVICES FROM THE NETLIST

proc resistors::devices {subckt} {
    set found [lsearch -inline -regexp [netlist::names $subckt] {^x?r2$}]
    if {$found eq ""} { error "resistors: no R2 in subcircuit $subckt of $netlist::source" }
    set r2 $found
    set model [netlist::model $subckt $r2]
    lassign [netlist::nodes $subckt $r2] top outn substrate
    set width [netlist::param $subckt $r2 w]
    set length [netlist::param $subckt $r2 l]
    set count [netlist::param $subckt $r2 m]
    if {$count != int($count) || [netlist::param $subckt $r2 mult] != $count} {
        error "resistors: $r2 has m=$count and mult=[netlist::param $subckt $r2 mult]"
    }

    # R1 is the chain of single units of R2's model that starts at R2's top node
    set used [list $r2]
    set chain {}
    set node $top
    while 1 {
        set next ""
        foreach name [netlist::names $subckt] {
            if {$name in $used || [netlist::model $subckt $name] ne $model} continue
            set nodes [netlist::nodes $subckt $name]
            set index [lsearch -exact [lrange $nodes 0 1] $node]
            if {$index < 0} continue
            if {$next ne ""} {
                error "resistors: $next and $name both continue R1 from node $node"
            }
            set next $name
            set exit [lindex $nodes [expr {1 - $index}]]
        }
        if {$next eq ""} break
        foreach key {w l} expected [list $width $length] {
            set value [netlist::param $subckt $next $key]
            if {abs($value - $expected) > 1e-9} {
                error "resistors: $next has $key=$value and $r2 has $key=$expected, but the units must be identical"
            }
        }
        if {[netlist::param $subckt $next m] != 1} {
            error "resistors: $next has m=[netlist::param $subckt $next m], but an R1 unit must be single"
        }
        if {[lindex [netlist::nodes $subckt $next] 2] ne $substrate} {
            error "resistors: $next has its body on [lindex [netlist::nodes $subckt $next] 2], $r2 on $substrate"
        }
        lappend used $next
        lappend chain [list $next $node $exit]
        set node $exit
    }
    if {[llength $chain] == 0} { error "resistors: no R1 unit starts at node $top" }

    return [dict create model $model width $width length $length count [expr {int($count)}] \
        top $top outn $outn outp $node substrate $substrate chain $chain]
}

# Interleave of r1 units (A) and r2 units (B) in one row, dummies left out. The kind with
# fewer units takes evenly spaced places, rounded towards the centre, so the row reads the
# same from both ends and both centroids fall on its centre. When both counts are odd no
# row can share a centroid, so the row is symmetric except for the pair A B at its centre,
# which puts R1's centroid 0.5/r1 of a pitch left of the centre.
proc resistors::pattern {r1 r2} {
    foreach count [list $r1 $r2] {
        if {![string is integer -strict $count] || $count < 1} {
            error "resistors: the interleave needs whole unit counts of 1 or more, got $r1 and $r2"
        }
    }
    set length [expr {$r1 + $r2}]
    lassign [expr {$r2 < $r1 ? {B A} : {A B}}] spread fill
    set spread_count [expr {min($r1, $r2)}]
    set row [lrepeat $length $fill]
    set centre [expr {($length - 1) / 2.0}]
    for {set index 0} {$index < $spread_count} {incr index} {
        set ideal [expr {($index + 0.5) * $length / $spread_count - 0.5}]
        set place [expr {round($ideal)}]
        if {abs($ideal - $centre) < 1e-9} {
            set place [expr {$spread eq "A" ? int(floor($ideal)) : int(ceil($ideal))}]
        } elseif {abs($ideal - floor($ideal) - 0.5) < 1e-9} {
            set place [expr {$ideal < $centre ? int(ceil($ideal)) : int(floor($ideal))}]
        }
        lset row $place $spread
    }
    return $row
}

# UNIT CELL

# The kit's generator takes W=5.73 only through its 5p73 variant, which has no other width
proc resistors::unit {name width length} {
    set parameters [dict merge [sky130::sky130_fd_pr__res_high_po_5p73_defaults] \
        [dict create w $width l $length m 1 nx 1 guard 0]]
    if {abs($width - [dict get $parameters wmin]) > 1e-9} {
        error "resistors: no res_high_po generator draws W=$width (the 5p73 one draws [dict get $parameters wmin] only)"
    }
    load $name -quiet
    sky130::sky130_fd_pr__res_high_po_5p73_draw $parameters

    select top cell
    lassign [box values] llx lly urx ury
    set scale [magic::i2u 1]
    box values $llx [expr {($lly + $ury) / 2}] $urx $ury
    select area metal1
    lassign [select bbox] px1 py1 px2 py2
    select clear
    return [dict create \
        width [expr {($urx - $llx) * $scale}] height [expr {($ury - $lly) * $scale}] \
        left [expr {$px1 * $scale}] right [expr {$px2 * $scale}] \
        bottom [expr {$py1 * $scale}] top [expr {$py2 * $scale}]]
}

# ARRAY

proc resistors::draw {netlist_path {cell read_stage_res} {subckt read_stage}} {
    netlist::read $netlist_path
    set design [devices $subckt]
    foreach {key net} {top VDD outn OUTN outp OUTP} {
        if {[dict get $design $key] ne $net} {
            error "resistors: expected $net where the netlist has [dict get $design $key]"
        }
    }
    foreach name [list $cell ${cell}_unit] {
        if {[lsearch -exact [cellname list allcells] $name] >= 0} {
            error "resistors: cell $name exists already"
        }
    }

    # Every length below is read in internal units, whatever the caller had set.
    # Magic reports a units change as an empty error, so it is caught.
    set saved_snap [snap]
    catch {units} saved_units
    snap internal
    catch {units internal}
    set previous [cellname list window]
    catch {array_cell $cell $design} result options
    if {$previous ni [list "" "(UNNAMED)" $cell]} { load $previous -quiet }
    snap $saved_snap
    catch {units [lindex $saved_units 0]}
    return -options $options $result
}

# Every unit carries its current from its top pad down to its bottom pad. VDD feeds the
# top pads from a strap above the row, and OUTN collects the R2 units on a bus below it.
# Each R1 link climbs on metal 2 from one unit's bottom pad to the next unit's top pad,
# over the right edge of the first unit, across the middle of the row and over the
# left edge of the next.
proc resistors::array_cell {cell design} {
    variable offset
    variable pitch
    variable pad
    variable spacing
    variable ring_clearance
    variable ring_width
    variable bus_width
    variable bus_gap
    variable link_width
    variable force_width
    variable sense_width
    variable wire_gap
    variable via_margin
    variable overhang

    set chain [dict get $design chain]
    set r1_count [llength $chain]
    set r2_count [dict get $design count]

    set pad [unit ${cell}_unit [dict get $design width] [dict get $design length]]
    set width [dict get $pad width]
    set half [expr {[dict get $pad height] / 2.0}]
    set pad_bottom [dict get $pad bottom]
    set pad_top [dict get $pad top]
    set pitch [expr {$width + $spacing}]

    # COLUMNS
    set row [concat D [pattern $r1_count $r2_count] D]
    set columns [llength $row]
    set r1_columns [lsearch -all -exact $row A]
    set r2_columns [lsearch -all -exact $row B]
    set center [expr {($columns - 1) * $pitch / 2.0}]

    # VERTICAL PLAN
    set bus_top [expr {-$half - $bus_gap}]
    set bus_bottom [expr {$bus_top - $bus_width}]
    set tap_top [expr {$bus_bottom - $wire_gap}]
    set tap_bottom [expr {$tap_top - 0.6}]
    set ring_bottom_in [expr {$tap_bottom - $wire_gap}]
    set ring_bottom_out [expr {$ring_bottom_in - $ring_width}]
    set edge_bottom [expr {$ring_bottom_out - $overhang}]
    set ring_top_in [expr {$half + $ring_clearance}]
    set ring_top_out [expr {$ring_top_in + $ring_width}]
    set strap_bottom [expr {$pad_top + $wire_gap}]
    set strap_top [expr {$strap_bottom + $bus_width}]
    set jog_bottom [expr {-$link_width / 2.0}]
    set jog_top [expr {$link_width / 2.0}]

    # HORIZONTAL PLAN
    set ring_left_in [expr {-$width / 2.0 - $ring_clearance}]
    set ring_left_out [expr {$ring_left_in - $ring_width}]
    set ring_right_in [expr {($columns - 1) * $pitch + $width / 2.0 + $ring_clearance}]
    set ring_right_out [expr {$ring_right_in + $ring_width}]
    set outp_force_left [expr {$ring_right_out + $wire_gap}]
    set outp_force_right [expr {$outp_force_left + $force_width}]
    set outp_sense_left [expr {$outp_force_right + $wire_gap}]
    set outp_sense_right [expr {$outp_sense_left + $sense_width}]

    set offset [list [expr {-$ring_left_out}] [expr {-$edge_bottom}]]

    # UNITS
    load $cell -quiet
    lassign $offset dx dy
    set y [on_grid [expr {-$half + $dy}]]
    for {set column 0} {$column < $columns} {incr column} {
        set x [on_grid [expr {$column * $pitch - $width / 2.0 + $dx}]]
        box values ${x}um ${y}um ${x}um ${y}um
        getcell ${cell}_unit
        identify [dict get {A r1_ B r2_ D dummy_} [lindex $row $column]]$column
    }

    # TAP RING
    tap_side $ring_left_out $ring_bottom_out $ring_right_out $ring_bottom_in
    tap_side $ring_left_out $ring_top_in $ring_right_out $ring_top_out
    tap_side $ring_left_out $ring_bottom_out $ring_left_in $ring_top_out
    tap_side $ring_right_in $ring_bottom_out $ring_right_out $ring_top_out

    # DUMMIES
    foreach column [list 0 [expr {$columns - 1}]] ring [list $ring_left_in $ring_right_in] \
        side {right left} {
        foreach sign {1 -1} {
            rect metal1 $ring [expr {$sign * $pad_bottom}] [pad_x $column $side] [expr {$sign * $pad_top}]
        }
    }

    # VDD STRAP
    set vdd_columns [lsort -integer [concat [lindex $r1_columns 0] $r2_columns]]
    set strap_left [pad_x [lindex $vdd_columns 0] left]
    set strap_right [pad_x [lindex $vdd_columns end] right]
    rect metal2 $strap_left $strap_bottom $strap_right $strap_top
    foreach column $vdd_columns {
        via1 [pad_x $column left] $pad_bottom [pad_x $column right] $pad_top
        rect metal2 [pad_x $column left] $pad_bottom [pad_x $column right] $strap_top
    }

    # R1 LINKS
    set links {}
    foreach from [lrange $r1_columns 0 end-1] to [lrange $r1_columns 1 end] {
        set rise_right [expr {[pad_x $from right] - $via_margin}]
        set rise_left [expr {$rise_right - $link_width}]
        set land_left [expr {[pad_x $to left] + $via_margin}]
        set land_right [expr {$land_left + $link_width}]
        via1 $rise_left [expr {-$pad_top}] $rise_right [expr {-$pad_bottom}]
        rect metal2 $rise_left [expr {-$pad_top}] $rise_right $jog_top
        via1 $land_left $pad_bottom $land_right $pad_top
        rect metal2 $land_left $jog_bottom $land_right $pad_top
        lappend links [rect metal2 $rise_left $jog_bottom $land_right $jog_top]
    }

    # OUTN BUS AND FORCE
    set bus_left [pad_x [lindex $r2_columns 0] left]
    set bus_right [pad_x [lindex $r2_columns end] right]
    rect metal2 $bus_left $bus_bottom $bus_right $bus_top
    foreach column $r2_columns {
        rect metal1 [pad_x $column left] $bus_bottom [pad_x $column right] [expr {-$pad_bottom}]
        via1 [pad_x $column left] $bus_bottom [pad_x $column right] $bus_top
    }
    set force_half [expr {min($bus_width, $bus_right - $bus_left) / 2.0}]
    set outn_force_left [expr {$center - $force_half}]
    set outn_force_right [expr {$center + $force_half}]
    rect metal2 $outn_force_left $edge_bottom $outn_force_right $bus_bottom

    # OUTN SENSE
    # The sense line taps the bus on the row's centre line, where the R2 currents meet,
    # and leaves on metal 3 over the force strap, so no R2 current flows in it.
    set bus_middle [expr {($bus_top + $bus_bottom) / 2.0}]
    set outn_sense_left [expr {$center - 0.4}]
    set outn_sense_right [expr {$center + 0.4}]
    rect via2 [expr {$center - 0.2}] [expr {$bus_middle - 0.2}] [expr {$center + 0.2}] [expr {$bus_middle + 0.2}]
    rect metal3 $outn_sense_left $edge_bottom $outn_sense_right [expr {$bus_middle + 0.4}]

    # OUTP ROUTE
    # Force and sense leave the last R1 unit's bottom pad apart and run east past the ring.
    set last [lindex $r1_columns end]
    set force_bottom [expr {-$pad_top}]
    set force_top [expr {$force_bottom + $force_width}]
    set sense_top [expr {-$pad_bottom}]
    set sense_bottom [expr {$sense_top - $sense_width}]
    via1 [pad_x $last left] [expr {-$pad_top}] [pad_x $last right] [expr {-$pad_bottom}]
    rect metal2 [pad_x $last left] $force_bottom $outp_force_right $force_top
    rect metal2 [pad_x $last left] $sense_bottom $outp_sense_right $sense_top
    rect metal2 $outp_force_left $edge_bottom $outp_force_right $force_top
    rect metal2 $outp_sense_left $edge_bottom $outp_sense_right $sense_top

    # LABELS
    foreach area $links link [lrange $chain 0 end-1] {
        box values {*}[lmap value $area {set value ${value}um}]
        label [lindex $link 2] c metal2
    }
    set ports [dict create]
    dict lappend ports VDD [port_label VDD metal2 $strap_left [expr {$strap_top - 1.0}] $strap_right $strap_top]
    dict lappend ports VSS [port_label VSS metal1 $ring_left_out $ring_bottom_out $ring_right_out $ring_bottom_in]
    set tap_edge [expr {$edge_bottom + $overhang}]
    dict lappend ports OUTN [port_label OUTN metal2 $outn_force_left $edge_bottom $outn_force_right $tap_edge]
    dict lappend ports OUTN [port_label OUTN metal3 $outn_sense_left $edge_bottom $outn_sense_right $tap_edge]
    dict lappend ports OUTP [port_label OUTP metal2 $outp_force_left $edge_bottom $outp_force_right $tap_edge]
    dict lappend ports OUTP [port_label OUTP metal2 $outp_sense_left $edge_bottom $outp_sense_right $tap_edge]

    select top cell
    lassign [box values] llx lly urx ury
    set scale [magic::i2u 1]
    set size [list [expr {($urx - $llx) * $scale}] [expr {($ury - $lly) * $scale}]]
    select clear
    return [dict create cell $cell size $size row $row ports $ports]
}
