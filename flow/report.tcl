# ============================================================================
# report.tcl  slack, power and cell count of the routed rect_cal
# ============================================================================

# One corner a session: its Liberty, the final database and its extraction
read_liberty $::env(REPORT_LIB)
read_db $::env(RESULTS)/6_final.odb
read_sdc $::env(FLOW_DIR)/constraint.sdc
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS)/6_final.spef

# ---------------------------------------------------------------------------
# Timing
# ---------------------------------------------------------------------------

report_checks -path_delay min_max -group_path_count 3 -format full_clock_expanded
report_checks -path_delay min_max -from [get_ports {SIGN_A SIGN_B}] -group_path_count 8 \
  -format end
report_check_types -max_slew -max_capacitance -max_fanout -violators

puts "setup_slack_ns = [format %.3f [sta::worst_slack -max]]"
puts "hold_slack_ns = [format %.3f [sta::worst_slack -min]]"

# ---------------------------------------------------------------------------
# Power
# ---------------------------------------------------------------------------

# Each sign moves twice in a gate cycle, and PD, RST_N and RECAL hold the
# enabled state. The clocks toggle at 13.56 MHz, and OpenSTA propagates
# the other activities from the inputs and clocks.
set_power_activity -input_ports [get_ports {SIGN_A SIGN_B}] -activity 2.0 -duty 0.5 \
  -clock [get_clocks gate_a]
set_power_activity -input_ports [get_ports {PD RECAL}] -activity 0.0 -duty 0.0
set_power_activity -input_ports [get_ports RST_N] -activity 0.0 -duty 1.0

with_output_to_variable power_report { report_power }
puts $power_report
set total_w ""
foreach line [split $power_report "\n"] {
  if { [lindex $line 0] == "Total" && [llength $line] >= 5 } {
    set total_w [lindex $line 4]
  }
}
if { ![string is double -strict $total_w] } {
  error "report.tcl: no total in report_power"
}
puts "logic_power_uw = [format %.2f [expr {$total_w * 1e6}]]"

# ---------------------------------------------------------------------------
# Cells
# ---------------------------------------------------------------------------

# Fillers, well taps and antenna diodes are not counted
set cells 0
foreach inst [[ord::get_db_block] getInsts] {
  set type [[$inst getMaster] getType]
  if { $type ni {CORE_SPACER CORE_WELLTAP CORE_ANTENNACELL ENDCAP} } {
    incr cells
  }
}
puts "cells = $cells"
