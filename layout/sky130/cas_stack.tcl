if {[info commands cells::assemble] eq ""} {
    source [file join [file dirname [file normalize [info script]]] gm.tcl]
}

proc cells::cas_stack {path} {
    netlist::read $path
    set subckt cas_stack
    set resistor [row [resistor $subckt rf]]
    set stack [row [concat \
        [mos $subckt [repeat mc1 [count $subckt mc1]]] \
        [mos $subckt [repeat mc2 [count $subckt mc2]]]]]
    return [assemble cas_stack [list $resistor $stack] {IBIAS CAS}]
}
