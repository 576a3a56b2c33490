# Design rule check of the final layout, with fill, by the detailed router's own checker
read_db $::env(SEQUENCER_ODB)
drt::check_drc -output_file $::env(SEQUENCER_DRC_REPORT) -marker_name final
set markers [[ord::get_db_block] findMarkerCategory final]
puts "final_drc_markers = [$markers getMarkerCount]"
