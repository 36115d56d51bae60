set a 1
# corner constants typed out by tclsh scripts/fit.tcl
corner new {}
