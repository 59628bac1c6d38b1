set report $::env(CAL_REPORT)
file delete -force $report [file rootname $report].drc

read_db $::env(RESULTS_DIR)/6_final.odb

# DRC
# check_drc prints no count, so it is taken from the marker category.
drt::check_drc -output_file [file rootname $report].drc
set category [[ord::get_db_block] findMarkerCategory DRC]
if {$category eq "NULL" || $category eq ""} {
    error "check_drc left no DRC marker category"
}
set drc_markers [$category getMarkerCount]

# ANTENNAS
set antenna_nets [check_antennas -report_file [file rootname $report].antenna]

set f [open $report w]
puts $f "drc_markers $drc_markers"
puts $f "antenna_nets $antenna_nets"
close $f
