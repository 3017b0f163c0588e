set here [file dirname [file normalize [info script]]]
set netlist_path build/sky130/read_stage.spice
if {[info exists ::env(NETLIST)] && $::env(NETLIST) ne ""} {
    set netlist_path $::env(NETLIST)
}
set gds_path build/sky130/read_stage.gds

# DRAWING HELPERS
namespace eval rs {
    variable metals {li m1 m2 m3 m4 m5}
    variable cuts {mcon via1 via2 via3 via4}
    variable cut_width {mcon 0.17 via1 0.26 via2 0.28 via3 0.32 via4 1.18}
}

proc rs::snap {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc rs::box {x0 y0 x1 y1} {
    set a [rs::snap [expr {min($x0, $x1)}]]
    set b [rs::snap [expr {min($y0, $y1)}]]
    set c [rs::snap [expr {max($x0, $x1)}]]
    set d [rs::snap [expr {max($y0, $y1)}]]
    magic::box values ${a}um ${b}um ${c}um ${d}um
}

# The device generators misdraw in microns, so the units are restored after reading
proc rs::box_values {} {
    set previous [lindex [magic::units] 0]
    magic::units microns
    set values [magic::box values]
    magic::units $previous
    return $values
}

proc rs::paint {layer x0 y0 x1 y1} {
    rs::box $x0 $y0 $x1 $y1
    magic::paint $layer
}

# Contact stack between two metals over one rectangle, with 0.1 um of each metal around it
proc rs::via {from to x0 y0 x1 y1} {
    variable metals
    variable cuts
    variable cut_width
    set low [lsearch $metals $from]
    set high [lsearch $metals $to]
    if {$low < 0 || $high <= $low} { error "rs::via: no stack from $from to $to" }
    for {set level $low} {$level <= $high} {incr level} {
        set grow [expr {[lindex $metals $level] eq "m5" ? 0.15 : 0.1}]
        rs::paint [lindex $metals $level] [expr {$x0 - $grow}] [expr {$y0 - $grow}] \
            [expr {$x1 + $grow}] [expr {$y1 + $grow}]
    }
    for {set level $low} {$level < $high} {incr level} {
        set cut [lindex $cuts $level]
        set minimum [dict get $cut_width $cut]
        if {abs($x1 - $x0) < $minimum || abs($y1 - $y0) < $minimum} {
            error "rs::via: $cut at ($x0 $y0 $x1 $y1) is under $minimum um"
        }
        rs::paint $cut $x0 $y0 $x1 $y1
    }
}

proc rs::label {text layer x0 y0 x1 y1} {
    rs::box $x0 $y0 $x1 $y1
    magic::label $text FreeSans 1 0 0 0 c $layer
}

proc rs::port {text index layer x0 y0 x1 y1 {use signal}} {
    rs::label $text $layer $x0 $y0 $x1 $y1
    magic::select clear
    magic::select area labels
    magic::port make $index
    magic::port class inout
    magic::port use $use
    magic::select clear
}

# Places a cell with its origin at (x, y) and returns its bounding box
proc rs::place {cell x y} {
    rs::box $x $y $x $y
    getcell $cell child 0 0
    return [rs::box_values]
}

# Places a cell with the lower left corner of its bounding box at (x, y)
proc rs::place_corner {cell x y} {
    set probe [rs::place $cell 0 0]
    magic::delete
    return [rs::place $cell [expr {$x - [lindex $probe 0]}] [expr {$y - [lindex $probe 1]}]]
}

# Shifts a pin {layer x0 y0 x1 y1} from cell coordinates by (dx, dy)
proc rs::shift {pin dx dy} {
    lassign $pin layer a b c d
    return [list $layer [expr {$a + $dx}] [expr {$b + $dy}] [expr {$c + $dx}] [expr {$d + $dy}]]
}

proc rs::rect {pin} {
    return [lrange $pin 1 end]
}

# One pin of a port that the cell may give as a list of shapes
proc rs::first {ports net} {
    if {![dict exists $ports $net]} { error "cell has no port $net" }
    set value [dict get $ports $net]
    if {[llength [lindex $value 0]] > 1} { return [lindex $value 0] }
    return $value
}

# P+ tap ring with li under metal 1 and metal 2, joined by via1 along every side
proc rs::tap_ring {x0 y0 x1 y1 tap metal} {
    set sides [list \
        [list $x0 $y0 $x1 [expr {$y0 + $tap}]] [list $x0 [expr {$y1 - $tap}] $x1 $y1] \
        [list $x0 $y0 [expr {$x0 + $tap}] $y1] [list [expr {$x1 - $tap}] $y0 $x1 $y1]]
    foreach side $sides {
        rs::paint psd {*}$side
        rs::paint li {*}$side
    }
    set inset [expr {($tap - 0.3) / 2.0}]
    set cx0 [expr {$x0 + $inset}]
    set cy0 [expr {$y0 + $inset}]
    set cx1 [expr {$x1 - $inset}]
    set cy1 [expr {$y1 - $inset}]
    foreach {a b c d} [list $cx0 $cy0 $cx1 [expr {$cy0 + 0.3}] $cx0 [expr {$cy1 - 0.3}] $cx1 $cy1 \
                           $cx0 $cy0 [expr {$cx0 + 0.3}] $cy1 [expr {$cx1 - 0.3}] $cy0 $cx1 $cy1] {
        rs::paint psc $a $b $c $d
        rs::paint mcon $a $b $c $d
    }
    set mx0 [expr {$x0 + $metal}]
    set my0 [expr {$y0 + $metal}]
    set mx1 [expr {$x1 - $metal}]
    set my1 [expr {$y1 - $metal}]
    foreach {a b c d} [list $x0 $y0 $x1 $my0 $x0 $my1 $x1 $y1 $x0 $y0 $mx0 $y1 $mx1 $y0 $x1 $y1] {
        rs::paint m1 $a $b $c $d
        rs::paint m2 $a $b $c $d
    }
    set v0 [expr {$tap + 0.3}]
    set v1 [expr {$metal - 0.3}]
    rs::via m1 m2 [expr {$mx0 + 1}] [expr {$y0 + $v0}] [expr {$mx1 - 1}] [expr {$y0 + $v1}]
    rs::via m1 m2 [expr {$mx0 + 1}] [expr {$y1 - $v1}] [expr {$mx1 - 1}] [expr {$y1 - $v0}]
    rs::via m1 m2 [expr {$x0 + $v0}] [expr {$my0 + 1}] [expr {$x0 + $v1}] [expr {$my1 - 1}]
    rs::via m1 m2 [expr {$x1 - $v1}] [expr {$my0 + 1}] [expr {$x1 - $v0}] [expr {$my1 - 1}]
}

# ASSEMBLY
# Bands of metal 4 run east to west between the circuit row and the capacitor
# arrays, from the bottom: VDD, CAS and gate; the arrays' own top-plate buses
# lie above them. Metal 3 rises into the bands, metal 2 runs inside the row.
proc rs::assemble {resistor_cell gm_ports cas_ports} {
    set rows 8
    set channel 10.5
    set band_gap 1.5
    set tap 1.0
    set ring_metal 3.0
    set cas_riser 5.0
    set gate_riser 9.0

    # BRANCH
    set bx [expr {$gate_riser + 5.0}]
    set by 5.0
    set branch [branch::draw $bx $by]
    lassign [dict get $branch ring] - - branch_x1 branch_y1
    lassign [rs::rect [dict get $branch OUTN]] outn_x0 outn_y0 exit_east outn_y1
    lassign [rs::rect [dict get $branch OUTP]] outp_x0 outp_y0 - outp_y1
    lassign [rs::rect [dict get $branch IDAC]] idac_x0 idac_y0 - idac_y1
    lassign [rs::rect [dict get $branch gate]] gate_x0 gate_y0 - gate_y1
    lassign [rs::rect [dict get $branch CAS]] cas_x0 cas_y0 - cas_y1

    # RESISTOR ARRAY, ITS PINS FACING DOWN ONTO THE ROUTES TO THE BRANCH
    set track_inp [expr {$outn_y1 + 1.5}]
    set track_inn [expr {$track_inp + 1.4}]
    set rx [expr {$exit_east + $channel}]
    set ry [expr {$track_inn + 0.6 + 1.5}]
    set cell [dict get $resistor_cell cell]
    set bounds [rs::place $cell $rx $ry]
    if {abs([lindex $bounds 0] - $rx) > 0.01 || abs([lindex $bounds 1] - $ry) > 0.01} {
        error "resistor cell $cell does not have its lower left corner at its origin"
    }
    set res_x1 [lindex $bounds 2]
    set res_y1 [lindex $bounds 3]
    set ports [dict get $resistor_cell ports]
    set res_vdd [rs::shift [rs::first $ports VDD] $rx $ry]
    set res_vss [rs::shift [rs::first $ports VSS] $rx $ry]
    set res_outn [rs::shift [lindex [dict get $ports OUTN] 0] $rx $ry]
    set res_outn_sense [rs::shift [lindex [dict get $ports OUTN] 1] $rx $ry]
    set res_outp [rs::shift [lindex [dict get $ports OUTP] 0] $rx $ry]
    set res_outp_sense [rs::shift [lindex [dict get $ports OUTP] 1] $rx $ry]

    # GM AND CAS STACK
    set gm_bounds [rs::place_corner gm [expr {$res_x1 + 13.0}] $by]
    set gm_origin [rs::place gm 0 0]
    magic::delete
    set gm_dx [expr {[lindex $gm_bounds 0] - [lindex $gm_origin 0]}]
    set gm_dy [expr {[lindex $gm_bounds 1] - [lindex $gm_origin 1]}]
    set gl [lindex $gm_bounds 0]
    set gr [lindex $gm_bounds 2]
    set cas_bounds [rs::place_corner cas_stack [expr {$gr + $channel}] $by]
    set cas_origin [rs::place cas_stack 0 0]
    magic::delete
    set cas_dx [expr {[lindex $cas_bounds 0] - [lindex $cas_origin 0]}]
    set cas_dy [expr {[lindex $cas_bounds 1] - [lindex $cas_origin 1]}]
    set cl [lindex $cas_bounds 0]
    foreach net {VDD VSS INP INN OUT} {
        set gm($net) [rs::rect [rs::shift [rs::first $gm_ports $net] $gm_dx $gm_dy]]
    }
    foreach net {VDD VSS IBIAS CAS} {
        set cas($net) [rs::rect [rs::shift [rs::first $cas_ports $net] $cas_dx $cas_dy]]
    }

    # PIN PLACES THAT THE ROUTES BELOW RELY ON
    foreach pin [list $res_outn $res_outn_sense $res_outp $res_outp_sense] {
        if {abs([lindex $pin 2] - $ry) > 0.01} {
            error "resistor pin $pin is not on the bottom edge of $cell"
        }
    }
    if {[lindex $res_outn_sense 0] ne "metal3" || [lindex $res_outn_sense 1] <= [lindex $res_outn 1]
            || [lindex $res_outn_sense 3] >= [lindex $res_outn 3]} {
        error "the OUTN sense pin must lie on metal 3 over the OUTN force pin"
    }
    if {[lindex $res_outp_sense 1] <= [lindex $res_outp 3]} {
        error "the OUTP sense pin must lie east of the OUTP force pin"
    }
    foreach net {INP INN OUT} {
        if {abs([lindex $gm($net) 0] - $gl) > 0.01} { error "gm pin $net is not on its west edge" }
    }
    if {[lindex $gm(INN) 1] < [lindex $gm(INP) 3] + 0.2 || [lindex $gm(OUT) 1] < [lindex $gm(INN) 3] + 0.2} {
        error "gm pins must run INP, INN, OUT from the bottom up"
    }
    if {[lindex $gm(VDD) 2] - [lindex $gm(VDD) 0] < 120.0} {
        error "gm VDD strap is narrower than the three risers on it need"
    }
    foreach net {IBIAS CAS} {
        if {abs([lindex $cas($net) 0] - $cl) > 0.01} { error "cas_stack pin $net is not on its west edge" }
    }

    # BANDS AND ARRAYS
    set row_top [expr {max($branch_y1, $res_y1, [lindex $gm_bounds 3], [lindex $cas_bounds 3]) + 2.0}]
    set vdd_band [list $row_top [expr {$row_top + 6.0}]]
    set cas_band [list [expr {[lindex $vdd_band 1] + $band_gap}] [expr {[lindex $vdd_band 1] + $band_gap + 3.0}]]
    set gate_band [list [expr {[lindex $cas_band 1] + $band_gap}] [expr {[lindex $cas_band 1] + $band_gap + 3.0}]]
    set array_y [expr {[lindex $gate_band 1] + $band_gap + $capacitors::bus_width + $capacitors::bus_gap}]
    set array [capacitors::draw $cas_riser $array_y $rows]
    lassign [dict get $array outline] - - array_x1 array_y1
    foreach bus [dict get $array buses] {
        lassign $bus net a b c d
        lappend buses($net) [list $a $b $c $d]
    }
    foreach net {VDD gate CAS} {
        if {![info exists buses($net)] || [llength $buses($net)] != 1} {
            error "capacitor arrays must give one $net bus"
        }
        set buses($net) [lindex $buses($net) 0]
    }
    set east_edge [expr {max($array_x1, [lindex $cas_bounds 2]) + 1.0}]
    set gate_east [lindex $buses(gate) 2]
    set cas_east [lindex $buses(CAS) 2]
    if {[lindex $buses(CAS) 0] < $gate_east + 2.0} {
        error "the CAS array must lie east of the C1 array"
    }

    rs::paint m4 $bx [lindex $vdd_band 0] $east_edge [lindex $vdd_band 1]
    rs::paint m4 $cas_riser [lindex $cas_band 0] $cas_east [lindex $cas_band 1]
    rs::paint m4 $gate_riser [lindex $gate_band 0] $gate_east [lindex $gate_band 1]
    lassign $buses(gate) a b c d
    rs::paint m4 $a [lindex $gate_band 1] $c $b
    lassign $buses(CAS) a b c d
    rs::paint m4 $a [lindex $cas_band 1] $c $b

    # GATE AND CAS FROM THE BRANCH, UP ITS WEST SIDE
    # Metal 3 risers that cross the bands are kept as {x0 x1 net}, so later risers keep clear.
    set risers3 {}
    foreach {pin_x0 pin_y0 pin_y1 riser band net} [list \
        $gate_x0 $gate_y0 $gate_y1 $gate_riser $gate_band gate $cas_x0 $cas_y0 $cas_y1 $cas_riser $cas_band CAS] {
        set riser_x1 [expr {$riser + 2.0}]
        lappend risers3 [list $riser $riser_x1 $net]
        rs::paint m2 $riser $pin_y0 $pin_x0 $pin_y1
        rs::via m2 m3 [expr {$riser + 0.2}] [expr {$pin_y0 + 0.2}] [expr {$riser_x1 - 0.2}] [expr {$pin_y1 - 0.2}]
        rs::paint m3 $riser $pin_y0 $riser_x1 [lindex $band 1]
        rs::via m3 m4 [expr {$riser + 0.2}] [expr {[lindex $band 0] + 0.3}] [expr {$riser_x1 - 0.2}] [expr {[lindex $band 1] - 0.3}]
    }

    # OUTN FORCE, FROM R2 DOWN AND WEST TO M1
    lassign [rs::rect $res_outn] a b c d
    set outn_bottom [expr {$outp_y1 + 1.5}]
    rs::paint m2 $a $outn_bottom $c [expr {$b + 0.5}]
    rs::paint m2 $outn_x0 $outn_bottom $c $outn_y1
    set tongue [list [expr {$exit_east + 2.5}] [expr {$exit_east + 6.5}]]
    rs::paint m3 [expr {[lindex $tongue 1] + 1.5}] $outn_bottom $c $outn_y1
    rs::via m2 m3 [expr {[lindex $tongue 1] + 1.7}] [expr {$outn_bottom + 0.2}] [expr {$c - 0.2}] [expr {$outn_y1 - 0.2}]

    # OUTP FORCE, FROM R1 DOWN AND WEST TO M3, AND UP TO THE C2 LEVEL
    # The tongue stops at the level of the top-plate buses, where the C2 PLATES route takes it on.
    set c2_level [list [expr {$array_y - $capacitors::bus_gap - $capacitors::bus_width + 1.0}] \
        [expr {$array_y - $capacitors::bus_gap - 1.0}]]
    lassign [rs::rect $res_outp] a b c d
    rs::paint m2 $a $outp_y0 $c [expr {$b + 0.5}]
    rs::paint m2 $outp_x0 $outp_y0 $c $outp_y1
    rs::paint m3 [lindex $tongue 0] $outp_y0 [lindex $tongue 1] [lindex $c2_level 1]
    rs::via m2 m3 [expr {[lindex $tongue 0] + 0.2}] [expr {$outp_y0 + 0.2}] [expr {[lindex $tongue 1] - 0.2}] [expr {$outp_y1 - 0.2}]
    lappend risers3 [list {*}$tongue OUTP]

    # KELVIN SENSE LINES TO GM
    # The lowest pin takes the column nearest the edge. The stubs of the pins
    # above pass its jog as long as it turns away from them or they are more
    # than 2 um above it.
    set inp_x [expr {$gl - 3.0}]
    set inn_x [expr {$gl - 5.0}]
    foreach {net pin track x} [list INP $res_outn_sense $track_inp $inp_x INN $res_outp_sense $track_inn $inn_x] {
        lassign [rs::rect $pin] a b c d
        set centre [expr {($a + $c) / 2.0}]
        if {[lindex $pin 0] eq "metal3"} {
            rs::paint m3 $a $track $c [expr {$b + 0.5}]
        } else {
            rs::paint m2 $a $track $c [expr {$b + 0.5}]
            rs::via m2 m3 [expr {$centre - 0.2}] [expr {$track + 0.1}] [expr {$centre + 0.2}] [expr {$track + 0.5}]
        }
        rs::paint m3 [expr {$centre - 0.3}] $track [expr {$x + 0.6}] [expr {$track + 0.6}]
        set landing [rs::jog $gm($net) $x $track]
        rs::paint m3 $x $track [expr {$x + 0.6}] [lindex $landing 1]
        rs::paint m3 $x $track [expr {$x + 0.6}] [lindex $landing 3]
    }

    # GM OUTPUT UP TO THE GATE BAND
    set out_x [expr {$gl - 9.0}]
    lappend risers3 [list $out_x [expr {$out_x + 2.0}] gate]
    set landing [rs::jog $gm(OUT) $out_x [lindex $gate_band 1]]
    rs::paint m3 $out_x [lindex $landing 1] [expr {$out_x + 2.0}] [lindex $gate_band 1]
    rs::via m3 m4 [expr {$out_x + 0.2}] [expr {[lindex $gate_band 0] + 0.3}] [expr {$out_x + 1.8}] [expr {[lindex $gate_band 1] - 0.3}]

    # CAS STACK OUTPUT UP TO THE CAS BAND, IBIAS DOWN TO THE EDGE
    set cas_x [expr {$cl - 7.0}]
    lappend risers3 [list $cas_x [expr {$cas_x + 2.0}] CAS]
    set landing [rs::jog $cas(CAS) $cas_x [lindex $cas_band 1]]
    rs::paint m3 $cas_x [lindex $landing 1] [expr {$cas_x + 2.0}] [lindex $cas_band 1]
    rs::via m3 m4 [expr {$cas_x + 0.2}] [expr {[lindex $cas_band 0] + 0.3}] [expr {$cas_x + 1.8}] [expr {[lindex $cas_band 1] - 0.3}]
    set ibias_x [expr {$cl - 3.0}]
    set landing [rs::jog $cas(IBIAS) $ibias_x 0.0]
    rs::paint m3 $ibias_x 0.0 [expr {$ibias_x + 2.0}] [lindex $landing 3]
    set ibias_port [list m3 $ibias_x 0.0 [expr {$ibias_x + 2.0}] $ring_metal]

    # IDAC DOWN TO THE EDGE
    set idac_x [expr {$exit_east - 2.5}]
    rs::via m2 m3 [expr {$idac_x + 0.2}] [expr {$idac_y0 + 0.2}] [expr {$idac_x + 1.8}] [expr {$idac_y1 - 0.2}]
    rs::paint m3 $idac_x 0.0 [expr {$idac_x + 2.0}] $idac_y1
    set idac_port [list m3 $idac_x 0.0 [expr {$idac_x + 2.0}] $ring_metal]

    # VDD
    # R1 and R2 take VDD from one riser on their strap. It runs on up to C2's
    # VDD plate, the capacitor bus or the bottom plates, and the other risers
    # feed GM and the CAS stack.
    set c2 [dict get $array caps c2]
    set c2_top [dict get $c2 top]
    set c2_bottom [dict get $c2 bottom]
    if {[lsort [list $c2_top $c2_bottom]] ne {OUTP VDD}} {
        error "C2 must join OUTP and VDD, the netlist gives $c2_top and $c2_bottom"
    }
    set c2_left [lindex [dict get $c2 columns] 0 0]
    set c2_right [lindex [dict get $c2 columns] end 1]
    lassign [rs::rect $res_vdd] a b c d
    set centre [expr {($a + $c) / 2.0}]
    set risers [list [list [expr {$centre - 5.0}] [expr {$centre + 5.0}] $b $d]]
    lassign $gm(VDD) a b c d
    foreach x [list [expr {$a + 30.0}] [expr {$a + 80.0}] [expr {$c - 30.0}]] {
        lappend risers [list $x [expr {$x + 4.0}] $b $d]
    }
    lassign $cas(VDD) a b c d
    set x [expr {($a + $c) / 2.0 - 2.0}]
    lappend risers [list $x [expr {$x + 4.0}] $b $d]
    lassign $buses(VDD) vdd_x0 vdd_y0 vdd_x1 vdd_y1
    set vdd_bus_fed 0
    set c2_fed 0
    foreach riser $risers {
        lassign $riser a c b d
        lappend risers3 [list $a $c VDD]
        rs::via m2 m3 [expr {$a + 0.2}] [expr {$b + 0.1}] [expr {$c - 0.2}] [expr {$d - 0.1}]
        set top [lindex $vdd_band 1]
        if {$a > $vdd_x0 + 1.0 && $c < $vdd_x1 - 1.0} {
            set top $vdd_y1
            set vdd_bus_fed 1
            rs::via m3 m4 [expr {$a + 0.2}] [expr {$vdd_y0 + 0.3}] [expr {$c - 0.2}] [expr {$vdd_y1 - 0.3}]
        } elseif {$riser eq [lindex $risers 0] && $c2_bottom eq "VDD" && $a > $c2_left + 1.0 && $c < $c2_right - 1.0} {
            set top [expr {$array_y + 2.0}]
            set c2_fed 1
        }
        rs::paint m3 $a $b $c $top
        rs::via m3 m4 [expr {$a + 0.2}] [expr {[lindex $vdd_band 0] + 0.3}] [expr {$c - 0.2}] [expr {[lindex $vdd_band 1] - 0.3}]
    }

    # The VDD port label sits at the west end of the VDD band, clear of the VSS return
    # on metal 5 and of every riser.
    set vdd_label [list [expr {$bx + 1.0}] [lindex $vdd_band 0] [expr {$bx + 8.0}] [lindex $vdd_band 1]]
    lappend risers3 [list [expr {$bx + 0.0}] [expr {$bx + 9.0}] label]

    # VDD BUS FEED, WHERE NO RISER REACHES THE BUS
    if {!$vdd_bus_fed} {
        set feed [rs::free_x $risers3 VDD [expr {$vdd_x0 + 1.5}] [expr {$vdd_x1 - 1.5}] 4.0]
        if {$feed eq ""} { error "no room for a VDD riser under the VDD capacitor bus" }
        lassign $feed a c
        rs::paint m3 $a [lindex $vdd_band 0] $c $vdd_y1
        rs::via m3 m4 [expr {$a + 0.2}] [expr {[lindex $vdd_band 0] + 0.3}] [expr {$c - 0.2}] [expr {[lindex $vdd_band 1] - 0.3}]
        rs::via m3 m4 [expr {$a + 0.2}] [expr {$vdd_y0 + 0.3}] [expr {$c - 0.2}] [expr {$vdd_y1 - 0.3}]
        lappend risers3 [list $a $c VDD]
    }

    # C2 PLATES
    # OUTP runs from the tongue along the bus level to the nearest C2 column. There it
    # lands on the top-plate bus or rises into the bottom plates, whichever the netlist
    # puts on OUTP. A bottom plate on VDD that the riser of R1 and R2 misses drops to the
    # VDD band in every column with room.
    set best ""
    foreach column [dict get $c2 columns] {
        lassign $column left right
        if {$c2_top eq "OUTP"} {
            set span [list [expr {$left + 1.5}] [expr {$right - 3.5}]]
        } else {
            set span [list [expr {$left + 0.5}] [expr {$right - 0.5}]]
        }
        set x [expr {min(max([lindex $tongue 0], [lindex $span 0]), [lindex $span 1] - 4.0)}]
        set distance [expr {abs($x - [lindex $tongue 0])}]
        if {$best eq "" || $distance < [lindex $best 1]} { set best [list $x $distance] }
    }
    set target [list [lindex $best 0] [expr {[lindex $best 0] + 4.0}]]
    set run [list [expr {min([lindex $tongue 0], [lindex $target 0])}] [expr {max([lindex $tongue 1], [lindex $target 1])}]]
    foreach riser $risers3 {
        lassign $riser a c net
        if {$net ne "OUTP" && $a < [lindex $run 1] + 1.0 && $c > [lindex $run 0] - 1.0} {
            error "the OUTP run to C2 crosses the $net riser at x $a"
        }
    }
    rs::paint m3 [lindex $run 0] [lindex $c2_level 0] [lindex $run 1] [lindex $c2_level 1]
    if {$c2_top eq "OUTP"} {
        rs::via m3 m4 [expr {[lindex $target 0] + 0.2}] [expr {[lindex $c2_level 0] + 0.3}] \
            [expr {[lindex $target 1] - 0.2}] [expr {[lindex $c2_level 1] - 0.3}]
    } else {
        rs::paint m3 [lindex $target 0] [lindex $c2_level 0] [lindex $target 1] [expr {$array_y + 2.0}]
    }
    lappend risers3 [list {*}$run OUTP]
    if {$c2_bottom eq "VDD" && !$c2_fed} {
        set drops 0
        foreach column [dict get $c2 columns] {
            lassign $column left right
            set drop [rs::free_x $risers3 VDD [expr {max($left + 1.0, $bx + 1.0)}] \
                [expr {min($right - 1.0, $east_edge - 1.0)}] 4.0]
            if {$drop eq ""} continue
            lassign $drop a c
            rs::paint m3 $a [lindex $vdd_band 0] $c [expr {$array_y + 2.0}]
            rs::via m3 m4 [expr {$a + 0.2}] [expr {[lindex $vdd_band 0] + 0.3}] [expr {$c - 0.2}] [expr {[lindex $vdd_band 1] - 0.3}]
            lappend risers3 [list $a $c VDD]
            incr drops
        }
        if {$drops == 0} { error "no C2 column has room for its VDD drop" }
    }

    # OUTER TAP RING
    set ring_x1 [expr {$east_edge + 3.0 + $ring_metal}]
    set ring_y1 [expr {$array_y1 + 2.5 + $ring_metal}]
    rs::tap_ring 0.0 0.0 $ring_x1 $ring_y1 $tap $ring_metal

    # The outer tap is left open at the middle of its north side, so that
    # guard_ring.py can pass only on the ring drawn around M2.
    set middle [expr {$ring_x1 / 2.0}]
    rs::box [expr {$middle - 1.0}] [expr {$ring_y1 - $tap - 0.1}] [expr {$middle + 1.0}] $ring_y1
    magic::erase psd,psc,li,mcon
    set north [expr {$ring_y1 - $ring_metal}]
    rs::paint m3 0.0 $north $ring_x1 $ring_y1
    rs::via m2 m3 1.0 [expr {$north + 0.6}] [expr {$ring_x1 - 1.0}] [expr {$ring_y1 - 0.6}]

    # VSS
    # The decoupling array returns to the VSS port on its own metal 5 and
    # never touches the tap ring. Its supply current would otherwise flow in
    # the ring and move the plates of C1 and Ccas against the sensor return.
    set return_x0 [expr {$bx + 10.0}]
    set return_x1 [expr {$bx + 30.0}]
    set return_east $return_x1
    lassign [dict get $array pitch] pitch_x pitch_y
    set gap_y [expr {$pitch_y - [lindex [dict get $array unit] 1]}]
    dict for {name cap} [dict get $array caps] {
        if {[dict get $cap bottom] ne "VSS"} continue
        set columns [dict get $cap columns]
        if {$name ni $capacitors::own_return} {
            foreach column $columns {
                lassign $column a c units
                if {$units == $rows} {
                    rs::paint m3 $a [expr {$array_y1 - 1.0}] $c [expr {$north + 1.0}]
                }
            }
            continue
        }
        if {[llength $columns] < 2} {
            error "capacitor $name needs two columns for its own return straps"
        }

        # Strap over each gap between two of its columns, on the generator's
        # bottom-plate strip along the east edge of every unit
        foreach west [lrange $columns 0 end-1] east [lrange $columns 1 end] {
            lassign $west - right west_units
            set next_left [lindex $east 0]
            set top [expr {$array_y + min($west_units, [lindex $east 2]) * $pitch_y - $gap_y}]
            rs::paint m4 [expr {$right - 0.5}] $array_y [expr {$next_left - 0.05}] $top
            rs::via m4 m5 [expr {$right - 0.3}] [expr {$array_y + 0.5}] [expr {$next_left - 0.15}] [expr {$top - 0.5}]
            set centre [expr {($right + $next_left) / 2.0}]
            rs::paint m5 [expr {$centre - 4.0}] $row_top [expr {$centre + 4.0}] $top
            set return_east [expr {max($return_east, $centre + 4.0)}]
        }
    }
    rs::paint m5 $return_x0 $row_top $return_east [expr {$array_y - 0.5}]
    rs::paint m5 $return_x0 0.45 $return_x1 $row_top
    rs::via m2 m5 [expr {$return_x0 + 1.0}] 0.6 [expr {$return_x1 - 1.0}] 2.4
    rs::paint m1 [expr {$bx + 5.0}] 2.0 [expr {$branch_x1 - 5.0}] [expr {$by + 0.5}]
    lassign [rs::rect $res_vss] a b c d
    rs::paint m1 [expr {$a + 1.0}] 2.0 [expr {$a + 3.0}] [expr {$b + 0.3}]
    rs::paint m1 [expr {$c - 3.0}] 2.0 [expr {$c - 1.0}] [expr {$b + 0.3}]
    foreach net {gm cas} {
        lassign [set ${net}(VSS)] a b c d
        rs::paint m2 [expr {$a + 2.0}] 2.0 [expr {$c - 2.0}] [expr {$b + 0.5}]
    }

    # PORTS
    rs::port VDD 1 m4 {*}$vdd_label power
    rs::alone VDD metal4 {*}$vdd_label
    rs::port VSS 2 m2 [expr {$bx + 10.0}] 0.0 [expr {$bx + 30.0}] $ring_metal ground
    rs::port SENSE 3 {*}[dict get $branch SENSE]
    rs::port IDAC 4 {*}$idac_port
    rs::port IBIAS 5 {*}$ibias_port
    rs::port OUTP 6 m2 [expr {$rx + 70.0}] $outp_y0 [expr {$rx + 80.0}] $outp_y1
    rs::port OUTN 7 m2 [expr {$rx + 10.0}] $outn_bottom [expr {$rx + 20.0}] $outn_y1
    return [list 0.0 0.0 $ring_x1 $ring_y1]
}

# Span {x0 x1} of the given width between low and high, nearest the middle, that keeps
# 1 um from every riser {x0 x1 net} on another net; empty where there is none
proc rs::free_x {risers net low high width} {
    set middle [expr {($low + $high - $width) / 2.0}]
    set best ""
    for {set x $low} {$x + $width <= $high + 1e-6} {set x [expr {$x + 0.5}]} {
        set clear 1
        foreach riser $risers {
            lassign $riser a c other
            if {$other ne $net && $a < $x + $width + 1.0 && $c > $x - 1.0} { set clear 0; break }
        }
        if {$clear && ($best eq "" || abs($x - $middle) < abs($best - $middle))} { set best $x }
    }
    if {$best eq ""} { return "" }
    return [list $best [expr {$best + $width}]]
}

# Fails unless the label's rectangle holds its own layer and nothing else, in any cell
proc rs::alone {text layer x0 y0 x1 y1} {
    rs::box $x0 $y0 $x1 $y1
    magic::select clear
    magic::select area
    lassign [magic::what -list] paint - cells
    magic::select clear
    if {$paint ne [list $layer] || [llength $cells] > 0} {
        error "the $text label shares its place with [concat [lsearch -all -inline -not -exact $paint $layer] $cells]"
    }
}

# Takes a pin {x0 y0 x1 y1} on a cell's west edge out along metal 2 to column x,
# then 2 um up or down towards target_y to a via2 landing clear of the
# neighbouring pins. Returns the landing {x0 y0 x1 y1} on metal 3.
proc rs::jog {pin x target_y} {
    lassign $pin p0 q0 p1 q1
    rs::paint m2 $x $q0 [expr {$p0 + 0.5}] $q1
    if {$target_y < $q0} {
        set landing [list $x [expr {$q0 - 2.0}] [expr {$x + 0.6}] [expr {$q0 - 1.4}]]
        rs::paint m2 $x [lindex $landing 1] [expr {$x + 0.6}] $q1
    } else {
        set landing [list $x [expr {$q1 + 1.4}] [expr {$x + 0.6}] [expr {$q1 + 2.0}]]
        rs::paint m2 $x $q0 [expr {$x + 0.6}] [lindex $landing 3]
    }
    lassign $landing a b c d
    rs::via m2 m3 [expr {$a + 0.1}] [expr {$b + 0.1}] [expr {$c - 0.1}] [expr {$d - 0.1}]
    return $landing
}

# The procedure that draws a neighbour's cell, in whichever namespace its file keeps it
proc rs::cell_proc {name} {
    set found {}
    foreach space [namespace children ::] {
        if {[info procs ${space}::$name] ne ""} { lappend found ${space}::$name }
    }
    if {[llength $found] != 1} {
        error "expected one procedure named $name in the layout scripts, found [llength $found]: $found"
    }
    return [lindex $found 0]
}

# PROGRAM
if {[catch {
    if {![file exists $netlist_path]} {
        error "netlist $netlist_path not found (set NETLIST or build the schematic first)"
    }
    foreach script {netlist.tcl branch.tcl capacitors.tcl resistors.tcl gm.tcl cas_stack.tcl} {
        if {![file exists [file join $here $script]]} {
            error "layout script [file join $here $script] not found"
        }
    }
    source [file join $here netlist.tcl]
    source [file join $here branch.tcl]
    source [file join $here capacitors.tcl]
    source [file join $here resistors.tcl]
    source [file join $here gm.tcl]
    source [file join $here cas_stack.tcl]

    # SUBCELLS
    set resistor_cell [resistors::draw $netlist_path]
    set gm_ports [[rs::cell_proc gm] $netlist_path]
    set cas_ports [[rs::cell_proc cas_stack] $netlist_path]
    netlist::read $netlist_path

    cellname create read_stage
    load read_stage
    set outline [rs::assemble $resistor_cell $gm_ports $cas_ports]
    select top cell
    puts "read_stage: [format %.2f [lindex $outline 2]] x [format %.2f [lindex $outline 3]] um"

    file mkdir [file dirname $gds_path]
    gds write $gds_path
    puts "read_stage: wrote $gds_path"

    # MAGIC DRC
    drc style drc(full)
    drc check
    drc catchup
    set errors [drc listall count total]
    puts "read_stage: $errors Magic DRC errors"
    if {$errors > 0} {
        foreach {why boxes} [drc listall why] {
            set where [lmap value [lindex $boxes 0] {format %.3f [expr {$value * [magic::i2u 1]}]}]
            puts "  [llength $boxes] x $why, first at $where"
        }
        error "Magic DRC errors in read_stage"
    }
} message]} {
    puts stderr "read_stage.tcl: $message"
    puts stderr $::errorInfo
    exit 1
}
quit -noprompt
