# The kit's rc reads its folder name from PDK and stops part way without it
set env(PDK) ihp-sg13g2
source $env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

# project cells as sg13g2/NAME.sym
append XSCHEM_LIBRARY_PATH :[file dirname [file dirname [file normalize [info script]]]]
