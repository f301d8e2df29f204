# Port budgets count from the built tree, so the SDC is read again before repair
set ::clock_tree_built 1
source $::env(AMP_TRIM_SDC)

repair_timing_helper

source [file join [file dirname [info script]] padding.tcl]
detailed_placement
check_placement -verbose
