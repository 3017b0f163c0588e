namespace eval branch {
    variable max_fingers 32
    variable row_gap 1.6       ;# between the gate bars of neighbouring rows
    variable margin 1.5        ;# guard ring to anything inside it
    variable ring_width 1.0
    variable cells [dict create]
}

# DEVICE CELLS
proc branch::device {w l nf} {
    variable cells
    set key "$w $l $nf"
    if {![dict exists $cells $key]} {
        dict set cells $key [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
            w $w l $l nf $nf m 1 guard 0 topc 1 botc 1 full_metal 1 \
            viasrc 100 viadrn 100 viagate 100]
    }
    return [dict get $cells $key]
}

# Fewest rows that keep every row at or under the finger limit, equal rows preferred
proc branch::split_rows {count limit} {
    set rows [expr {int(ceil(double($count) / $limit))}]
    for {set candidate $rows} {$candidate <= $rows + 3} {incr candidate} {
        if {$count % $candidate == 0} {
            return [lrepeat $candidate [expr {$count / $candidate}]]
        }
    }
    set per [expr {int(ceil(double($count) / $rows))}]
    set result [lrepeat [expr {$rows - 1}] $per]
    lappend result [expr {$count - $per * ($rows - 1)}]
    return $result
}

# Places one multi-finger device with its diffusion from x on, centred on y, and
# returns its contact columns. Even columns are drains, odd columns sources, as
# the generator draws them.
proc branch::place {w l nf x y} {
    set cell [branch::device $w $l $nf]
    set probe [rs::place $cell 0 0]
    magic::delete
    set bounds [rs::place $cell [expr {$x - [lindex $probe 0]}] $y]
    set left [lindex $bounds 0]
    set right [lindex $bounds 2]
    set surround [dict get $sky130::ruleset diff_surround]
    set contact [dict get $sky130::ruleset contact_size]
    set pitch [expr {($right - $left - 2 * $surround - $contact) / $nf}]
    set columns {}
    for {set j 0} {$j <= $nf} {incr j} {
        lappend columns [rs::snap [expr {$left + $surround + $contact / 2.0 + $j * $pitch}]]
    }
    return [dict create left $left right $right y $y w $w pitch $pitch columns $columns]
}

# Rows of one device, bottom up, one row per entry of split
proc branch::stack {w l split x y} {
    variable row_gap
    set rows {}
    foreach nf $split {
        lappend rows [branch::place $w $l $nf $x $y]
        set y [expr {$y + $w + $row_gap + 0.78}]
    }
    return $rows
}

proc branch::terminal_columns {row terminal} {
    set parity [expr {$terminal eq "drain" ? 0 : 1}]
    set result {}
    set j 0
    foreach x [dict get $row columns] {
        if {$j % 2 == $parity} { lappend result $x }
        incr j
    }
    return $result
}

# Strap on metal 2 over one half of a row, with via1 on the given terminal's columns
proc branch::strap {row terminal half x0 x1} {
    set y [dict get $row y]
    set hw [expr {[dict get $row w] / 2.0}]
    if {$half eq "upper"} {
        set s0 [expr {$y + 0.3}]
        set s1 [expr {$y + $hw - 0.2}]
    } else {
        set s0 [expr {$y - $hw + 0.2}]
        set s1 [expr {$y - 0.3}]
    }
    foreach x [branch::terminal_columns $row $terminal] {
        rs::paint m1 [expr {$x - 0.15}] [expr {$s0 + 0.1}] [expr {$x + 0.15}] [expr {$s1 - 0.1}]
        rs::paint via1 [expr {$x - 0.13}] [expr {$s0 + 0.2}] [expr {$x + 0.13}] [expr {$s1 - 0.2}]
    }
    rs::paint m2 $x0 $s0 $x1 $s1
    return [list $x0 $s0 $x1 $s1]
}

# Metal 1 bars over the gate contacts above and below a row. The generator puts
# its gate pads 0.16 to 0.39 um beyond the channel, for every finger or, below
# the interleave length, for every other finger on each side.
proc branch::gate_bars {row x0 x1} {
    set y [dict get $row y]
    set hw [expr {[dict get $row w] / 2.0}]
    rs::paint m1 $x0 [expr {$y + $hw + 0.16}] $x1 [expr {$y + $hw + 0.39}]
    rs::paint m1 $x0 [expr {$y - $hw - 0.39}] $x1 [expr {$y - $hw - 0.16}]
}

proc branch::ring {x0 y0 x1 y1} {
    variable ring_width
    set rw $ring_width
    foreach {a b c d} [list \
        $x0 $y0 $x1 [expr {$y0 + $rw}] \
        $x0 [expr {$y1 - $rw}] $x1 $y1 \
        $x0 $y0 [expr {$x0 + $rw}] $y1 \
        [expr {$x1 - $rw}] $y0 $x1 $y1] {
        rs::paint psd $a $b $c $d
        rs::paint li $a $b $c $d
        rs::paint m1 $a $b $c $d
    }
    set inset [expr {($rw - 0.3) / 2.0}]
    set cx0 [expr {$x0 + $inset}]
    set cy0 [expr {$y0 + $inset}]
    set cx1 [expr {$x1 - $inset}]
    set cy1 [expr {$y1 - $inset}]
    foreach {a b c d} [list \
        $cx0 $cy0 $cx1 [expr {$cy0 + 0.3}] \
        $cx0 [expr {$cy1 - 0.3}] $cx1 $cy1 \
        $cx0 $cy0 [expr {$cx0 + 0.3}] $cy1 \
        [expr {$cx1 - 0.3}] $cy0 $cx1 $cy1] {
        rs::paint psc $a $b $c $d
        rs::paint mcon $a $b $c $d
    }
}

proc branch::via_strip {strap} {
    lassign $strap a b c d
    rs::paint m3 $a $b $c $d
    rs::via m2 m3 [expr {$a + 0.2}] [expr {$b + 0.2}] [expr {$c - 0.2}] [expr {$d - 0.2}]
}

# Draws the branch with the lower left corner of its ring at (x0, y0), from the
# bottom up: M3, the CAS block, M1, then the M2 rows under the SENSE spine.
# Returns the pins as {layer x0 y0 x1 y1} per net, outside the ring except SENSE.
proc branch::draw {x0 y0} {
    variable max_fingers
    variable row_gap
    variable margin
    variable ring_width

    foreach name {m1 m2 m3} {
        if {[netlist::model read_stage $name] ne "sky130_fd_pr__nfet_01v8"} {
            error "branch: $name is [netlist::model read_stage $name], not sky130_fd_pr__nfet_01v8"
        }
        foreach key {w l m} {
            set size($name,$key) [netlist::param read_stage $name $key]
        }
        set count [expr {int($size($name,m))}]
        if {$count != $size($name,m) || $count < 1} {
            error "branch: $name has m=$size($name,m), not a whole number"
        }
        set size($name,m) $count
    }
    if {$size(m3,m) != 1} {
        error "branch: m3 has m=$size(m3,m), but the layout draws M3 as one finger"
    }
    set w1 $size(m1,w)
    set w2 $size(m2,w)
    set w3 $size(m3,w)
    set hw1 [expr {$w1 / 2.0}]
    set hw2 [expr {$w2 / 2.0}]
    set hw3 [expr {$w3 / 2.0}]

    # COLUMNS, WEST TO EAST
    set inner_x [expr {$x0 + $ring_width + $margin}]
    set inner_y [expr {$y0 + $ring_width + $margin}]
    set d2_spine [list $inner_x [expr {$inner_x + 6.0}]]
    lassign [list [expr {$inner_x + 7.0}] [expr {$inner_x + 8.2}]] spine_left spine_right
    set device_left [expr {$inner_x + 9.0}]

    # M3
    set y3 [expr {$inner_y + 0.4 + $hw3 + 0.39}]
    set m3_row [branch::place $w3 $size(m3,l) 1 [expr {$device_left + 2.0}] $y3]
    rs::paint m1 [dict get $m3_row left] [expr {$y3 - $hw3 - 0.39}] [dict get $m3_row right] [expr {$y3 - $hw3 - 0.16}]

    # CAS BLOCK BETWEEN M3 AND M1
    set cas_bottom [expr {$y3 + $hw3 + 0.16}]
    set cas_top [expr {$cas_bottom + 3.0}]
    rs::paint m1 $spine_left $cas_bottom [expr {[dict get $m3_row right] - 0.1}] $cas_top

    # M2 ROW WIDTH SETS THE M1 FINGER COUNT PER ROW
    set split2 [branch::split_rows $size(m2,m) $max_fingers]
    set probe [rs::place [branch::device $w2 $size(m2,l) [lindex $split2 0]] 0 0]
    magic::delete
    set width2 [expr {[lindex $probe 2] - [lindex $probe 0]}]
    set right2 [expr {$device_left + $width2}]

    # M1 ROWS
    set split1 [branch::split_rows $size(m1,m) [branch::fit_fingers $w1 $size(m1,l) $width2]]
    set y [expr {$cas_top + 0.16 + $hw1}]
    set rows1 [branch::stack $w1 $size(m1,l) $split1 $device_left $y]
    set right1 $device_left
    foreach row $rows1 { set right1 [expr {max($right1, [dict get $row right])}] }
    set first1 [lindex $rows1 0]
    set last1 [lindex $rows1 end]
    for {set i 0} {$i < [llength $rows1] - 1} {incr i} {
        set ya [dict get [lindex $rows1 $i] y]
        set yb [dict get [lindex $rows1 [expr {$i + 1}]] y]
        rs::paint m1 $spine_left [expr {$ya + $hw1 + 0.16}] $right1 [expr {$yb - $hw1 - 0.16}]
    }
    rs::paint m1 $spine_left $cas_bottom $spine_right [expr {[dict get $last1 y] + $hw1 + 0.39}]

    # M2 ROWS
    set y [expr {[dict get $last1 y] + $hw1 + 0.39 + 2.8 + 0.39 + $hw2}]
    set rows2 [branch::stack $w2 $size(m2,l) $split2 $device_left $y]
    foreach row $rows2 { set right2 [expr {max($right2, [dict get $row right])}] }
    set first2 [lindex $rows2 0]
    set last2 [lindex $rows2 end]
    for {set i 0} {$i < [llength $rows2] - 1} {incr i} {
        set ya [dict get [lindex $rows2 $i] y]
        set yb [dict get [lindex $rows2 [expr {$i + 1}]] y]
        set xr [expr {min([dict get [lindex $rows2 $i] right], [dict get [lindex $rows2 [expr {$i + 1}]] right])}]
        rs::paint m1 $spine_left [expr {$ya + $hw2 + 0.16}] $xr [expr {$yb - $hw2 - 0.16}]
    }
    set gate_top [expr {[dict get $last2 y] + $hw2 + 2.8}]
    rs::paint m1 $spine_left [expr {[dict get $first2 y] - $hw2 - 0.39}] $spine_right $gate_top
    set gate_pin_y [list [expr {$gate_top - 1.6}] $gate_top]
    rs::via m1 m2 $spine_left [lindex $gate_pin_y 0] $spine_right [lindex $gate_pin_y 1]

    set sense_spine [list [expr {$right2 + 2.5}] [expr {$right2 + 10.5}]]
    set east [expr {[lindex $sense_spine 1] + $margin}]
    set ring_x1 [expr {$east + $ring_width}]
    set exit_east [expr {$ring_x1 + 3.0}]

    # STRAPS
    foreach row $rows1 {
        branch::gate_bars $row $spine_left [dict get $row right]
        branch::via_strip [branch::strap $row source lower [lindex $d2_spine 0] \
            [expr {[lindex [branch::terminal_columns $row source] end] + 0.3}]]
        lappend outn_straps [branch::strap $row drain upper \
            [expr {[lindex [branch::terminal_columns $row drain] 0] - 0.3}] $exit_east]
        branch::via_strip [lindex $outn_straps end]
    }
    foreach row $rows2 {
        branch::gate_bars $row $spine_left [dict get $row right]
        branch::strap $row drain lower [lindex $d2_spine 0] \
            [expr {[lindex [branch::terminal_columns $row drain] end] + 0.3}]
        branch::strap $row source upper \
            [expr {[lindex [branch::terminal_columns $row source] 0] - 0.3}] [lindex $sense_spine 1]
    }
    set columns3 [dict get $m3_row columns]
    set outp_strap [branch::strap $m3_row drain upper [expr {[lindex $columns3 0] - 0.3}] $exit_east]
    set idac_strap [branch::strap $m3_row source lower [expr {[lindex $columns3 1] - 0.3}] $exit_east]

    # d2 SPINE ON METAL 3
    rs::paint m3 [lindex $d2_spine 0] [expr {[dict get $first1 y] - $hw1 + 0.2}] \
        [lindex $d2_spine 1] [expr {[dict get $last2 y] - 0.3}]
    foreach row $rows2 {
        set yrow [dict get $row y]
        rs::via m2 m3 [expr {[lindex $d2_spine 0] + 0.2}] [expr {$yrow - $hw2 + 0.4}] \
            [expr {[lindex $d2_spine 1] - 0.2}] [expr {$yrow - 0.5}]
    }

    # SENSE SPINE ON METAL 3 AND METAL 4
    set sense_bottom [expr {[dict get $first2 y] + 0.3}]
    set sense_top [expr {[dict get $last2 y] + $hw2 - 0.2}]
    set sense [list m4 [lindex $sense_spine 0] $sense_bottom [lindex $sense_spine 1] $sense_top]
    rs::paint m3 {*}[lrange $sense 1 end]
    rs::via m3 m4 [expr {[lindex $sense_spine 0] + 0.3}] [expr {$sense_bottom + 0.3}] \
        [expr {[lindex $sense_spine 1] - 0.3}] [expr {$sense_top - 0.3}]
    foreach row $rows2 {
        set yrow [dict get $row y]
        rs::via m2 m3 [expr {[lindex $sense_spine 0] + 0.2}] [expr {$yrow + 0.5}] \
            [expr {[lindex $sense_spine 1] - 0.2}] [expr {$yrow + $hw2 - 0.4}]
    }

    # GUARD RING
    set ring_y1 [expr {$gate_top + 0.1 + $margin + $ring_width}]
    branch::ring $x0 $y0 $ring_x1 $ring_y1

    # Tap rungs from the ring to both ends of every row keep each row's middle
    # within the 15 um latch-up distance of a tap.
    foreach row [concat $rows1 $rows2] {
        set yrow [dict get $row y]
        foreach {a b} [list [expr {$x0 + $ring_width}] [expr {[dict get $row left] - 0.5}] \
                           [expr {[dict get $row right] + 0.5}] [expr {$ring_x1 - $ring_width}]] {
            rs::paint psd $a [expr {$yrow - 0.3}] $b [expr {$yrow + 0.3}]
            rs::paint li $a [expr {$yrow - 0.3}] $b [expr {$yrow + 0.3}]
            rs::paint psc [expr {$a + 0.2}] [expr {$yrow - 0.085}] [expr {$b - 0.2}] [expr {$yrow + 0.085}]
        }
    }

    # PINS
    set west [expr {$x0 - 3.0}]
    set cas_pin_y [list [expr {$cas_bottom + 0.7}] [expr {$cas_bottom + 2.3}]]
    rs::via m1 m2 $spine_left [lindex $cas_pin_y 0] $spine_right [lindex $cas_pin_y 1]
    rs::paint m2 $west [lindex $gate_pin_y 0] $spine_right [lindex $gate_pin_y 1]
    rs::paint m2 $west [lindex $cas_pin_y 0] $spine_right [lindex $cas_pin_y 1]
    set outn [lindex $outn_straps 0]
    set pins [dict create]
    dict set pins gate [list m2 $west [lindex $gate_pin_y 0] [expr {$x0 - 0.5}] [lindex $gate_pin_y 1]]
    dict set pins CAS [list m2 $west [lindex $cas_pin_y 0] [expr {$x0 - 0.5}] [lindex $cas_pin_y 1]]
    dict set pins OUTN [list m2 [expr {$ring_x1 + 0.5}] [lindex $outn 1] $exit_east [lindex $outn 3]]
    dict set pins OUTP [list m2 [expr {$ring_x1 + 0.5}] [lindex $outp_strap 1] $exit_east [lindex $outp_strap 3]]
    dict set pins IDAC [list m2 [expr {$ring_x1 + 0.5}] [lindex $idac_strap 1] $exit_east [lindex $idac_strap 3]]
    dict set pins SENSE $sense
    dict set pins VSS [list m1 $x0 $y0 $ring_x1 [expr {$y0 + $ring_width}]]
    dict set pins ring [list $x0 $y0 $ring_x1 $ring_y1]
    return $pins
}

# Most fingers of length l that fit in the given width
proc branch::fit_fingers {w l width} {
    set one [rs::place [branch::device $w $l 1] 0 0]
    magic::delete
    set surround [dict get $sky130::ruleset diff_surround]
    set contact [dict get $sky130::ruleset contact_size]
    set pitch [expr {[lindex $one 2] - [lindex $one 0] - 2 * $surround - $contact}]
    return [expr {max(1, int(floor(($width - 2 * $surround - $contact) / $pitch)))}]
}
