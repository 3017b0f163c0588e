namespace eval cells {
    variable here [file dirname [file normalize [info script]]]
    variable unit 0.005             ;# Magic internal grid, um
    variable stub_width 0.26
    variable signal_width 0.3
    variable supply_width 0.8
    variable wire_space 0.3
    variable trunk_width 0.3
    variable supply_trunk_width 1.0
    variable segment_gap 2.0
    variable row_clearance 0.5
    variable strap_height 2.5
    variable supplies {VDD VSS}
}
source [file join $cells::here netlist.tcl]

# GEOMETRY

proc cells::internal {value} {
    variable unit
    return [expr {int(round($value / $unit))}]
}

proc cells::um {value} {
    variable unit
    return [expr {$value * $unit}]
}

proc cells::rect {layer x1 y1 x2 y2} {
    box values [internal [expr {min($x1, $x2)}]] [internal [expr {min($y1, $y2)}]] \
        [internal [expr {max($x1, $x2)}]] [internal [expr {max($y1, $y2)}]]
    paint $layer
}

# Metal 1 runs vertically and metal 2 horizontally everywhere, so each via
# takes its metal 1 enclosure along y and its metal 2 enclosure along x.
proc cells::via1 {x1 y1 x2 y2} {
    rect via1 $x1 $y1 $x2 $y2
    rect metal1 $x1 [expr {$y1 - 0.05}] $x2 [expr {$y2 + 0.05}]
    rect metal2 [expr {$x1 - 0.05}] $y1 [expr {$x2 + 0.05}] $y2
}

proc cells::mcon {x y} {
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect metal1 [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$y + 0.115}]
}

# DEVICE CELLS

proc cells::generator {subckt name} {
    set model [netlist::model $subckt $name]
    switch -regexp -- $model {
        {^sky130_fd_pr__[np]fet_01v8$} {
            return $model
        }
        {^sky130_fd_pr__res_high_po$} {
            set width [netlist::param $subckt $name w]
            set generator ${model}_[string map {. p} [format %.2f $width]]
            if {[info commands ::sky130::${generator}_draw] eq ""} {
                error "$name in $subckt: the kit has no generator for $model at W=$width"
            }
            return $generator
        }
        default {
            error "$name in $subckt: no layout generator for $model"
        }
    }
}

proc cells::makecell {generator parameters} {
    set parameters [dict merge [sky130::${generator}_defaults] $parameters]
    set parameters [sky130::${generator}_check $parameters]
    return [magic::gencell_makecell sky130::$generator {*}$parameters]
}

# Guard ring centre lines, um, as the generator records them
proc cells::ring {cell} {
    set box {}
    foreach value [cellname list property $cell FIXED_BBOX] {
        lappend box [um $value]
    }
    return $box
}

proc cells::count {subckt name} {
    set value [netlist::param $subckt $name m]
    if {$value != int($value) || $value < 1} {
        error "$name in $subckt: m=$value is not a positive whole number"
    }
    return [expr {int($value)}]
}

proc cells::repeat {name times} {
    return [lrepeat $times $name]
}

# Groups of size fingers in the order a b b a a b ..., so that both devices
# share one centroid when their counts are equal
proc cells::centroid {first second size} {
    set names [list [lindex $first 0] [lindex $second 0]]
    set remaining [list [llength $first] [llength $second]]
    set order {}
    for {set round 0} {[lindex $remaining 0] + [lindex $remaining 1] > 0} {incr round} {
        set pair [expr {$round % 2 == 0 ? {0 1} : {1 0}}]
        foreach index $pair {
            set take [expr {min($size, [lindex $remaining $index])}]
            lappend order {*}[lrepeat $take [lindex $names $index]]
            lset remaining $index [expr {[lindex $remaining $index] - $take}]
        }
    }
    return $order
}

# MOS SEGMENTS

# Orient every finger so that neighbours share a diffusion, and break the
# chain into separate segments wherever they cannot
proc cells::chain {subckt names} {
    set fingers {}
    foreach name $names {
        lassign [netlist::nodes $subckt $name] drain gate source body
        lappend fingers [list $name $drain $gate $source]
    }

    set segments {}
    set start 0
    while {$start < [llength $fingers]} {
        set best {}
        lassign [lindex $fingers $start] name drain gate source
        foreach left [list $drain $source] {
            set nets [list $left]
            set gates {}
            set used {}
            for {set index $start} {$index < [llength $fingers]} {incr index} {
                lassign [lindex $fingers $index] name drain gate source
                set here [lindex $nets end]
                if {$here eq $drain} {
                    lappend nets $source
                } elseif {$here eq $source} {
                    lappend nets $drain
                } else {
                    break
                }
                lappend gates $gate
                lappend used $name
            }
            if {$best eq "" || [llength $used] > [llength [dict get $best names]]} {
                set best [dict create names $used nets $nets gates $gates]
            }
        }
        lappend segments $best
        incr start [llength [dict get $best names]]
    }
    return $segments
}

proc cells::mos {subckt names} {
    set first [lindex $names 0]
    set generator [generator $subckt $first]
    set width [netlist::param $subckt $first w]
    set length [netlist::param $subckt $first l]
    if {[string match *pfet* $generator]} {
        set body VDD
        set gate_to_polycont 0.32
    } else {
        set body VSS
        set gate_to_polycont [dict get $sky130::ruleset gate_to_polycont]
    }
    foreach name $names {
        if {[generator $subckt $name] ne $generator
                || [netlist::param $subckt $name w] != $width
                || [netlist::param $subckt $name l] != $length} {
            error "$name in $subckt differs in size or type from $first and cannot share its row"
        }
        if {[lindex [netlist::nodes $subckt $name] 3] ne $body} {
            error "$name in $subckt: body must be $body, the net its tap ring is tied to"
        }
    }

    set rules $sky130::ruleset
    set pitch [expr {$length + 2 * [dict get $rules gate_to_diffcont]}]
    set gate_y [expr {-($gate_to_polycont + [dict get $rules contact_size] / 2.0
        + [dict get $rules poly_surround] - [dict get $rules gate_extension]) / 2.0}]

    # A short gate's metal 1 pad is below the minimum area on its own, so its
    # contact is drawn here, where the stub above completes the pad.
    set gate_contact [expr {max($length - 0.16, 0.17) + 0.12 < 0.083 / 0.23}]
    set gate_via [expr {$gate_contact ? 0 : 100}]

    set segments {}
    foreach chain [chain $subckt $names] {
        set fingers [llength [dict get $chain names]]
        set cell [makecell $generator [list w $width l $length nf $fingers m 1 \
            topc 1 botc 0 guard 1 full_metal 1 viasrc 100 viadrn 100 viagate $gate_via]]
        set ring [ring $cell]

        # The pin positions follow the generator's own arithmetic, so check
        # them against the ring it drew before trusting them.
        set expected [expr {($fingers - 1) * $pitch + $length
            + 2 * [dict get $rules diff_extension]
            + 2 * ([dict get $rules diff_spacing] + [dict get $rules diff_surround])
            + [dict get $rules contact_size]}]
        set drawn [expr {[lindex $ring 2] - [lindex $ring 0]}]
        if {abs($drawn - $expected) > 0.011} {
            error "$generator with nf=$fingers: ring is $drawn um wide, expected $expected um"
        }

        set expected [expr {$width + $gate_to_polycont + [dict get $rules contact_size] / 2.0
            + [dict get $rules poly_surround] + [dict get $rules gate_extension]
            + 2 * ([dict get $rules diff_gate_space] + [dict get $rules diff_surround])
            + [dict get $rules contact_size]}]
        set drawn [expr {[lindex $ring 3] - [lindex $ring 1]}]
        if {abs($drawn - $expected) > 0.011} {
            error "$generator with w=$width: ring is $drawn um high, expected $expected um"
        }

        set pins {}
        set bottom [expr {$gate_y - $width / 2.0 + 0.1}]
        set pad [expr {$gate_y + $width / 2.0 + $gate_to_polycont}]
        set index 0
        foreach net [dict get $chain nets] {
            lappend pins [list $net [expr {($index - $fingers / 2.0) * $pitch}] $bottom down]
            incr index
        }
        set index 0
        foreach net [dict get $chain gates] {
            lappend pins [list $net [expr {($index - ($fingers - 1) / 2.0) * $pitch}] $pad up \
                [expr {$gate_contact ? "contact" : ""}]]
            incr index
        }
        lappend pins [list $body [lindex $ring 0] [lindex $ring 1] down tap]

        lappend segments [dict create cell $cell orient 0 ring $ring pins $pins \
            names [dict get $chain names]]
    }
    return $segments
}

# RESISTORS

# Drawn straight and turned on its side, with its ends as pins from below
proc cells::resistor {subckt name} {
    set generator [generator $subckt $name]
    lassign [netlist::nodes $subckt $name] first second body
    if {$body ne "VSS"} {
        error "$name in $subckt: third terminal must be VSS, the net its tap ring is tied to"
    }
    if {[count $subckt $name] != 1} {
        error "$name in $subckt: only m=1 is drawn"
    }
    set cell [makecell $generator [list l [netlist::param $subckt $name l] \
        w [netlist::param $subckt $name w] guard 1 full_metal 1 vias 1]]
    lassign [ring $cell] x1 y1 x2 y2
    set ring [list $y1 [expr {-$x2}] $y2 [expr {-$x1}]]

    # Each end pad sits 1.65 um inside the ring's end.
    set end [expr {$y2 - 1.65}]
    set pins [list \
        [list $first [expr {-$end}] 0 down] \
        [list $second $end 0 down] \
        [list $body [lindex $ring 0] [lindex $ring 1] down tap]]
    return [list [dict create cell $cell orient 90 ring $ring pins $pins names [list $name]]]
}

# ROWS

proc cells::row {segments {centre -1}} {
    variable segment_gap
    set x 0.0
    set placed {}
    foreach segment $segments {
        lassign [dict get $segment ring] x1 y1 x2 y2
        set origin [expr {$x - $x1}]
        dict set segment x $origin
        lappend placed $segment
        set x [expr {$origin + $x2 + $segment_gap}]
    }
    set right [expr {$x - $segment_gap}]
    if {$centre >= 0} {
        set shift [expr {-[dict get [lindex $placed $centre] x]}]
    } else {
        set shift [expr {-$right / 2.0}]
    }
    set shift [expr {round($shift / 0.01) * 0.01}]
    set row {}
    foreach segment $placed {
        dict set segment x [expr {[dict get $segment x] + $shift}]
        lappend row $segment
    }
    return $row
}

# CELL ASSEMBLY

proc cells::clear {name} {
    if {[lsearch -exact [cellname list allcells] $name] >= 0} {
        load $name
        select top cell
        select area
        delete
    } else {
        cellname create $name
        load $name
    }
}

proc cells::track_width {net} {
    variable supplies
    variable supply_width
    variable signal_width
    return [expr {$net in $supplies ? $supply_width : $signal_width}]
}

# Rows go bottom to top. Each row sends its source and drain pins down and
# its gate pins up, into channels of metal 2 tracks, one track per net.
# Metal 1 trunks at the left join the tracks of a net across channels, at the
# right for mirrored nets, and at both sides for the supplies, which run on
# into the straps.
proc cells::assemble {name rows ports {mirrored {}}} {
    variable stub_width
    variable wire_space
    variable trunk_width
    variable supply_trunk_width
    variable row_clearance
    variable strap_height
    variable supplies

    # DEVICE COUNTS
    set drawn [dict create]
    foreach row $rows {
        foreach segment $row {
            foreach device [dict get $segment names] {
                dict incr drawn [regsub {^x} $device {}]
            }
        }
    }
    foreach device [netlist::names $name] {
        set device [regsub {^x} $device {}]
        set wanted [count $name $device]
        set found [expr {[dict exists $drawn $device] ? [dict get $drawn $device] : 0}]
        if {$found != $wanted} {
            error "$name: $device has m=$wanted in the netlist but $found drawn"
        }
    }

    set previous [cellname list window]
    set saved_units [units]
    set saved_snap [snap]
    units internal
    snap internal
    clear $name

    # CHANNEL PARTS
    set parts {}
    foreach row $rows {
        set down {}
        set up {}
        foreach segment $row {
            set x [dict get $segment x]
            foreach pin [dict get $segment pins] {
                lassign $pin net px py direction kind
                set pin [list $net [expr {$x + $px}] $py $kind]
                if {$direction eq "down"} { lappend down $pin } else { lappend up $pin }
            }
        }
        lappend parts $down $up
    }

    # VERTICAL PLACEMENT
    set y [expr {$strap_height + $row_clearance}]
    set tracks {}
    set row_y {}
    set part_index 0
    foreach part $parts {
        set row [lindex $rows [expr {$part_index / 2}]]
        set nets {}
        foreach pin [lsort -real -index 1 $part] {
            if {[lindex $pin 0] ni $nets} { lappend nets [lindex $pin 0] }
        }
        set y [expr {$y + $wire_space}]
        dict set tracks $part_index {}
        foreach net $nets {
            set width [track_width $net]
            dict set tracks $part_index $net [expr {$y + $width / 2.0}]
            set y [expr {$y + $width + $wire_space}]
        }
        if {$part_index % 2 == 0} {
            set low 0.0
            set high 0.0
            foreach segment $row {
                set low [expr {min($low, [lindex [dict get $segment ring] 1])}]
                set high [expr {max($high, [lindex [dict get $segment ring] 3])}]
            }
            set origin [expr {round(($y + $row_clearance - $low) / 0.01) * 0.01}]
            lappend row_y $origin
            set y [expr {$origin + $high + $row_clearance}]
        }
        incr part_index
    }
    set top [expr {$y + $wire_space + $row_clearance}]

    # TRUNKS
    set left_edge 0.0
    set right_edge 0.0
    foreach row $rows {
        foreach segment $row {
            lassign [dict get $segment ring] x1 y1 x2 y2
            set left_edge [expr {min($left_edge, [dict get $segment x] + $x1)}]
            set right_edge [expr {max($right_edge, [dict get $segment x] + $x2)}]
        }
    }
    set spans [dict create]
    dict for {part_index nets} $tracks {
        dict for {net track_y} $nets {
            dict lappend spans $net $track_y
        }
    }
    set left {}
    set right {}
    set powered {}
    dict for {net levels} $spans {
        if {$net in $supplies} {
            lappend powered $net
        } elseif {$net ni $ports && [llength $levels] > 1} {
            if {$net in $mirrored} { lappend right $net } else { lappend left $net }
        }
    }
    foreach net $ports {
        if {![dict exists $spans $net]} { error "$name: port $net has no pin" }
    }
    set powered [lmap net $supplies {expr {$net in $powered ? $net : [continue]}}]
    set trunks [dict create]
    set x [expr {$left_edge - 1.0}]
    foreach net [concat [lsort $left] $ports $powered] {
        set width [expr {$net in $supplies ? $supply_trunk_width : $trunk_width}]
        dict set trunks $net left [expr {$x - $width / 2.0}]
        set x [expr {$x - $width - $wire_space}]
    }
    set cell_left [expr {round(($x + $wire_space - 0.5) / 0.01) * 0.01}]
    set x [expr {$right_edge + 1.0}]
    foreach net [concat [lsort $right] $powered] {
        set width [expr {$net in $supplies ? $supply_trunk_width : $trunk_width}]
        dict set trunks $net right [expr {$x + $width / 2.0}]
        set x [expr {$x + $width + $wire_space}]
    }
    set cell_right [expr {round(($x - $wire_space + 0.5) / 0.01) * 0.01}]

    # DEVICES
    # Every device is flattened into the cell. Magic's GDS output drops the
    # resistor marker (86/20) of a rotated resistor left as an instance, and
    # Magic finds a device only where all of its layers share one cell.
    foreach row $rows origin $row_y {
        foreach segment $row {
            box values 0 0 0 0
            set position [list child 0 0 parent [internal [dict get $segment x]] [internal $origin]]
            if {[dict get $segment orient] == 0} {
                set instance [getcell [dict get $segment cell] {*}$position]
            } else {
                set instance [getcell [dict get $segment cell] [dict get $segment orient] {*}$position]
            }
            flatten -doinplace $instance
        }
    }

    # STUBS AND TRACKS
    set half [expr {$stub_width / 2.0}]
    set part_index 0
    foreach part $parts {
        set origin [lindex $row_y [expr {$part_index / 2}]]
        set extents [dict create]
        foreach pin $part {
            lassign $pin net px py kind
            set py [expr {$py + $origin}]
            set ty [dict get $tracks $part_index $net]
            set tw [expr {[track_width $net] / 2.0 - 0.02}]
            if {$kind in {tap contact}} { mcon $px $py }
            rect metal1 [expr {$px - $half}] $py [expr {$px + $half}] $ty
            via1 [expr {$px - $half}] [expr {$ty - $tw}] [expr {$px + $half}] [expr {$ty + $tw}]
            dict lappend extents $net [expr {$px - $half - 0.05}] [expr {$px + $half + 0.05}]
        }
        dict for {net track_y} [dict get $tracks $part_index] {
            set xs [dict get $extents $net]
            if {[dict exists $trunks $net left]} {
                lappend xs [expr {[dict get $trunks $net left] - $trunk_width}]
            }
            if {[dict exists $trunks $net right]} {
                lappend xs [expr {[dict get $trunks $net right] + $trunk_width}]
            }
            set tw [expr {[track_width $net] / 2.0}]
            rect metal2 [tcl::mathfunc::min {*}$xs] [expr {$track_y - $tw}] \
                [tcl::mathfunc::max {*}$xs] [expr {$track_y + $tw}]
        }
        incr part_index
    }

    # TRUNK WIRES
    dict for {net sides} $trunks {
        set levels [dict get $spans $net]
        set low [tcl::mathfunc::min {*}$levels]
        set high [tcl::mathfunc::max {*}$levels]
        if {$net eq "VSS"} { set low [expr {$strap_height / 2.0}] }
        if {$net eq "VDD"} { set high [expr {$top + $strap_height / 2.0}] }
        dict for {side tx} $sides {
            set tw [expr {$net in $supplies ? $supply_trunk_width : $trunk_width}]
            set x1 [expr {$tx - $tw / 2.0}]
            set x2 [expr {$tx + $tw / 2.0}]
            rect metal1 $x1 [expr {$low - 0.5}] $x2 [expr {$high + 0.5}]
            foreach level $levels {
                set hw [expr {[track_width $net] / 2.0 - 0.02}]
                via1 $x1 [expr {$level - $hw}] $x2 [expr {$level + $hw}]
            }
            if {$net eq "VSS"} {
                via1 $x1 0.2 $x2 [expr {$strap_height - 0.2}]
            } elseif {$net eq "VDD"} {
                via1 $x1 [expr {$top + 0.2}] $x2 [expr {$top + $strap_height - 0.2}]
            }
        }
    }

    # STRAPS AND PORTS
    set result [dict create]
    rect metal2 $cell_left 0 $cell_right $strap_height
    rect metal2 $cell_left $top $cell_right [expr {$top + $strap_height}]
    dict set result VSS [list metal2 $cell_left 0 $cell_right $strap_height]
    dict set result VDD [list metal2 $cell_left $top $cell_right [expr {$top + $strap_height}]]
    # Ports run up the west edge in the order given, at least 1 um apart,
    # where the tracks allow it.
    set floor -1e9
    foreach net $ports {
        set hw [expr {[track_width $net] / 2.0}]
        set levels [lsort -real [dict get $spans $net]]
        set level [lindex $levels end]
        foreach candidate $levels {
            if {$candidate - $hw >= $floor} {
                set level $candidate
                break
            }
        }
        set floor [expr {$level + $hw + 1.0}]
        set tx [dict get $trunks $net left]
        rect metal2 $cell_left [expr {$level - $hw}] $tx [expr {$level + $hw}]
        dict set result $net [list metal2 $cell_left [expr {$level - $hw}] \
            [expr {$cell_left + 1.0}] [expr {$level + $hw}]]
    }
    set index 1
    foreach net [concat $supplies $ports] {
        lassign [dict get $result $net] layer x1 y1 x2 y2
        box values [internal $x1] [internal $y1] [internal $x2] [internal $y2]
        label $net c $layer
        port make $index
        incr index
    }

    select clear
    box values 0 0 0 0
    snap $saved_snap
    units {*}$saved_units
    if {$previous ne $name && $previous in [cellname list allcells]} {
        load $previous
    }
    dict for {net shape} $result {
        dict set result $net [lmap value $shape {
            expr {[string is double -strict $value] ? [format %.3f $value] : $value}
        }]
    }
    return $result
}

# GM

proc cells::gm {path} {
    netlist::read $path
    set subckt gm
    foreach name [netlist::names $subckt] {
        if {[netlist::model $subckt $name] ne "sky130_fd_pr__res_high_po"} {
            set m([regsub {^x} $name {}]) [count $subckt $name]
        }
    }

    # LOADS AND BIAS MIRROR
    # Every dummy shares its inner diffusion with the end of its row. Its gate and
    # outer diffusion sit on the rail, so it stays off.
    set loads [concat mdl1 [repeat pao $m(pao)] \
        [centroid [repeat pa $m(pa)] [repeat pb $m(pb)] 2] [repeat pbo $m(pbo)] mdl2]
    set left [concat \
        [mos $subckt [concat [repeat mb3 $m(mb3)] [repeat mb4 $m(mb4)]]] \
        [mos $subckt [repeat ms1 $m(ms1)]]]
    set top [row [concat $left [mos $subckt $loads] [resistor $subckt rb]] [llength $left]]

    # INPUT PAIR, BIAS AND OUTPUT MIRROR
    set left [concat \
        [mos $subckt [repeat ms3 $m(ms3)]] \
        [mos $subckt [concat [repeat mb2 $m(mb2)] [repeat mb1 $m(mb1)]]]]
    set pair [mos $subckt [concat mdp1 [centroid [repeat ma $m(ma)] [repeat mb $m(mb)] 1] mdp2]]
    set right [mos $subckt [concat mdn1 [repeat ndo $m(ndo)] [repeat ms2 $m(ms2)] \
        [repeat mt $m(mt)] [repeat nd $m(nd)] mdn2]]
    set input [row [concat $left $pair $right] [llength $left]]

    # BOOST PAIRS, SPLIT OVER TWO ROWS AND MIRRORED ABOUT THE CENTRE
    set half [expr {($m(mkpa) + $m(mkpb) + 1) / 2}]
    set inner [expr {$half - $m(mkpa)}]
    if {$inner < 0 || $m(mkpa) != $m(mknb) || $m(mkpb) != $m(mkna)} {
        error "$subckt: the boost pairs are drawn as mirror images and need mkpa=mknb, mkpb=mkna"
    }
    set boost_inner [row [concat \
        [mos $subckt [concat [repeat mkpb $inner] [repeat mkpa $m(mkpa)]]] \
        [mos $subckt [concat [repeat mknb $m(mknb)] [repeat mkna $inner]]]]]
    set boost_outer [row [concat \
        [mos $subckt [repeat mkpb [expr {$m(mkpb) - $inner}]]] \
        [mos $subckt [repeat mkna [expr {$m(mkna) - $inner}]]]]]

    # BOOST TAILS
    set tails [row [concat [mos $subckt [repeat mkp $m(mkp)]] [mos $subckt [repeat mkn $m(mkn)]]]]

    return [assemble gm [list $tails $boost_outer $boost_inner $input $top] {INP INN OUT} {lb kn}]
}
