# Device sizes for the layout, read from the schematic netlist

namespace eval netlist {
    variable devices [dict create]
    variable source ""
}

proc netlist::read {path} {
    variable devices
    variable source
    if {![file exists $path]} {
        error "schematic netlist $path not found: run the schematic build first"
    }
    set handle [open $path r]
    set text [::read $handle]
    close $handle

    # JOIN CONTINUATION LINES
    set lines {}
    foreach line [split $text "\n"] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {[string index $line 0] eq "+"} {
            if {[llength $lines] == 0} { error "$path: continuation line with nothing before it" }
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }

    set devices [dict create]
    set current ""
    foreach line $lines {
        set words [netlist::words $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set current [string tolower [lindex $words 1]]
            dict set devices $current [dict create]
            continue
        }
        if {$first eq ".ends"} { set current ""; continue }
        if {$current eq "" || [string index $first 0] eq "."} continue

        set nodes {}
        set params [dict create]
        foreach word [lrange $words 1 end] {
            if {[regexp {^([^=]+)=(.*)$} $word -> key value]} {
                dict set params [string tolower $key] $value
            } else {
                lappend nodes $word
            }
        }
        set name [string tolower $first]
        dict set devices $current $name [dict create \
            model [string tolower [lindex $nodes end]] \
            nodes [lrange $nodes 0 end-1] params $params]
    }
    if {[dict size $devices] == 0} { error "$path: no subcircuit found" }
    set source $path
}

# Quoted expressions such as nrd='0.14 / W' hold spaces, so they stay one word
proc netlist::words {line} {
    set line [string map {" = " "=" " =" "=" "= " "="} $line]
    set words {}
    set word ""
    set quote ""
    foreach char [split $line ""] {
        if {$quote ne ""} {
            if {$char ne " "} { append word $char }
            if {$char eq $quote} { set quote "" }
        } elseif {$char eq "'" || $char eq "\""} {
            append word $char
            set quote $char
        } elseif {[string is space $char]} {
            if {$word ne ""} { lappend words $word; set word "" }
        } else {
            append word $char
        }
    }
    if {$quote ne ""} { error "unbalanced $quote in: $line" }
    if {$word ne ""} { lappend words $word }
    return $words
}

# Instance names match without case, with or without the leading x
proc netlist::device {subckt name} {
    variable devices
    variable source
    set subckt [string tolower $subckt]
    set name [string tolower $name]
    if {![dict exists $devices $subckt]} {
        error "$source: subcircuit $subckt not found"
    }
    foreach candidate [list $name x$name] {
        if {[dict exists $devices $subckt $candidate]} {
            return [dict get $devices $subckt $candidate]
        }
    }
    error "$source: device $name not found in $subckt"
}

proc netlist::param {subckt name key} {
    variable source
    set params [dict get [netlist::device $subckt $name] params]
    set key [string tolower $key]
    if {![dict exists $params $key]} {
        error "$source: device $name in $subckt has no $key"
    }
    set value [dict get $params $key]
    if {![string is double -strict $value]} {
        error "$source: device $name in $subckt has $key=$value, not a number"
    }
    return $value
}

proc netlist::model {subckt name} {
    return [dict get [netlist::device $subckt $name] model]
}

proc netlist::nodes {subckt name} {
    return [dict get [netlist::device $subckt $name] nodes]
}

proc netlist::names {subckt} {
    variable devices
    return [dict keys [dict get $devices [string tolower $subckt]]]
}
