source $env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
# our cells first: xschem's own library has a delay_line.sym too
set XSCHEM_LIBRARY_PATH [file dirname [file normalize [info script]]]:$XSCHEM_LIBRARY_PATH
