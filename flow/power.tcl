# Power of the routed sequencer at typical, with activity from the testbench's gate-level run
read_db $::env(SEQUENCER_ODB)
read_liberty $::env(SEQUENCER_LIBERTY)

define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(SEQUENCER_RC_RULES)
write_spef $::env(SEQUENCER_SPEF)
read_spef $::env(SEQUENCER_SPEF)

set ::clock_tree_built 1
read_sdc $::env(SEQUENCER_SDC)

read_vcd -scope $::env(SEQUENCER_VCD_SCOPE) $::env(SEQUENCER_VCD)
report_activity_annotation
report_power -digits 5
report_power -instances [get_cells *] -digits 4
