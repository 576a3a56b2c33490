# Routed sequencer with parasitics extracted afresh and the constraints read, built tree and all
read_db $::env(SEQUENCER_ODB)
read_liberty $::env(SEQUENCER_LIBERTY)

define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(SEQUENCER_RC_RULES)
write_spef $::env(SEQUENCER_SPEF)
read_spef $::env(SEQUENCER_SPEF)

set ::clock_tree_built 1
read_sdc $::env(SEQUENCER_SDC)
