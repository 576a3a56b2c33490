# Power of the routed sequencer at typical, with activity from the testbench's gate-level run
source [file join [file dirname [info script]] routed.tcl]

read_vcd -scope $::env(SEQUENCER_VCD_SCOPE) $::env(SEQUENCER_VCD)
report_activity_annotation
report_power -digits 5
report_power -instances [get_cells *] -digits 4
