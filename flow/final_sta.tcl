#------------------------------------------------------------------------------
# final_sta.tcl   Routed slack and antennas at one corner
#------------------------------------------------------------------------------

foreach name {ALKIF_LIB ALKIF_ODB ALKIF_SDC ALKIF_SPEF} {
  if { ![info exists ::env($name)] || ![file readable $::env($name)] } {
    error "$name does not name a readable file"
  }
}

read_liberty $::env(ALKIF_LIB)
read_db $::env(ALKIF_ODB)
read_sdc $::env(ALKIF_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(ALKIF_SPEF)

# Judged with the derate whatever the SDC holds
set_timing_derate -early 0.95
set_timing_derate -late  1.05

#------------------------------------------------------------------------------
# Record
#------------------------------------------------------------------------------

check_setup -verbose
report_checks -path_delay max -group_path_count 3 -digits 3
report_checks -path_delay min -group_path_count 3 -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

#------------------------------------------------------------------------------
# Figures
#------------------------------------------------------------------------------

# An unconstrained design reports an infinite slack, which is no result.
foreach {key edge} {setup_slack_ns max hold_slack_ns min} {
  set slack [worst_slack -$edge]
  if { ![string is double -strict $slack] || abs($slack) > 1e6 } {
    error "no constrained $edge path"
  }
  puts [format "result %s = %.4f" $key $slack]
}

set antennas [check_antennas]
if { ![string is integer -strict $antennas] } {
  error "check_antennas returned '$antennas'"
}
puts "result antenna_violations = $antennas"
