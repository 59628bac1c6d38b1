# CORNER
set corner $::env(CAL_CORNER)
set report $::env(CAL_REPORT)
set liberty $::env([string toupper $corner]_LIB_FILES)
set rc_rules $::env(PDK_ROOT)/sky130A/libs.tech/openlane/rules.openrcx.sky130A.[dict get {slow max fast min} $corner].calibre
set spef [file rootname $report].spef

# REPORT
proc section {name} {
    set f [open $::report a]
    puts $f "== $name"
    close $f
}

file delete -force $report $spef
set f [open $report w]
puts $f "corner $corner"
puts $f "liberty $liberty"
puts $f "rc_rules $rc_rules"
close $f

# DESIGN AND PARASITICS
read_liberty $liberty
read_db $::env(RESULTS_DIR)/6_final.odb
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $rc_rules
write_spef $spef
read_spef $spef

# CONSTRAINTS
# rst_n has no input delay: it is unclocked, and the SDC bounds it with
# set_max_delay, so the missing-input-delay check is left out.
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]

# ANNOTATION
# Outputs that drive nothing (an unused half-adder sum, the clock tree's
# dummy loads, the unused side of a tie cell) have no parasitics to
# annotate. Every driver with a load must have them.
sta::redirect_string_begin
report_parasitic_annotation -report_unannotated
set annotation [sta::redirect_string_end]
set loaded 0
foreach line [split $annotation \n] {
    if {![regexp {^ (\S+)$} $line -> name]} continue
    set net [get_nets -quiet -of_objects [get_pins $name]]
    if {$net eq "NULL"} continue
    set loads [llength [get_pins -quiet -of_objects $net -filter "direction == input"]]
    incr loads [llength [get_ports -quiet -of_objects $net -filter "direction == output"]]
    if {$loads > 0} { incr loaded }
}
section parasitics
set f [open $report a]
puts -nonewline $f $annotation
puts $f "unannotated_loaded_drivers $loaded"
close $f
section constraints
check_setup -verbose -no_output_delay -multiple_clock -no_clock -unconstrained_endpoints \
    -loops -generated_clocks >> $report

# PATHS
section setup
report_checks -path_delay max -group_path_count 1 -format full_clock_expanded -digits 3 >> $report
section hold
report_checks -path_delay min -group_path_count 1 -format full_clock_expanded -digits 3 >> $report
section end
