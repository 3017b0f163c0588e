if {[catch {
    if {![info exists env(CELL)]} {
        error "set CELL to the cell to build, gm or cas_stack"
    }
    set cell $env(CELL)
    set netlist build/sky130/read_stage.spice
    if {[info exists env(NETLIST)]} { set netlist $env(NETLIST) }
    set script [file join [file dirname [file normalize [info script]]] $cell.tcl]
    if {![file exists $script]} { error "no layout script $script" }
    source $script

    set ports [cells::$cell $netlist]
    load $cell

    # The GDS is written ahead of the full DRC, after which Magic leaves the
    # high_po resistor marker (86/20) out of its GDS output.
    file mkdir build/sky130
    gds write build/sky130/$cell.gds

    select top cell
    drc style drc(full)
    drc check
    drc catchup
    set errors [drc listall count total]
    puts "$cell: [lmap value [box values] {cells::um $value}] um, $errors DRC errors"
    dict for {port shape} $ports { puts "  $port $shape" }
    if {$errors > 0} {
        foreach {why boxes} [drc listall why] { puts "  [llength $boxes] x $why" }
        error "$cell has DRC errors"
    }
} message]} {
    puts stderr "cell.tcl: $message"
    exit 1
}
quit -noprompt
