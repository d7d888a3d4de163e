# ------------------------------------------------------------------
# timing.tcl   Routed sequencer timed at one library
# ------------------------------------------------------------------

set work    $::env(COEDA_WORK)
set library $::env(COEDA_LIBRARY)
set results $work/results/sky130hd/$::env(DESIGN_NAME)/base
set target  $work/timing_$library.txt
set kit     $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd

# ------------------------------------------------------------------
# Routed database and its extraction
# ------------------------------------------------------------------

read_liberty $kit/lib/sky130_fd_sc_hd__$library.lib
read_db      $results/6_final.odb
read_spef    $results/6_final.spef

# ------------------------------------------------------------------
# Constraints
# ------------------------------------------------------------------

# The port budgets count from the built tree, as in the repair. The
# SPEF is read again after the SDC, whose port loads OpenSTA would
# otherwise leave out of the extracted nets.
set ::clock_tree_built 1
source $::env(COEDA_FLOW)/constraint.sdc
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

# ------------------------------------------------------------------
# Slack
# ------------------------------------------------------------------

report_checks -path_delay max -format full_clock_expanded > $work/timing_$library.rpt
report_checks -path_delay min -format full_clock_expanded >> $work/timing_$library.rpt

set stream [open $target w]
puts $stream "setup [sta::time_sta_ui [sta::worst_slack_cmd max]]"
puts $stream "hold  [sta::time_sta_ui [sta::worst_slack_cmd min]]"
close $stream
