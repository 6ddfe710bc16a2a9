# Timing repair after the clock tree, with port budgets taken again from the built tree
set ::clock_tree_built 1
source $::env(TIMING_SDC)
repair_timing_helper

source [file join [file dirname [info script]] padding.tcl]
detailed_placement
check_placement -verbose
