source $env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc

# project cells as sky130/NAME.sym
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]
