# Timing of the routed logic at one library corner, with that corner alone loaded
#
# In a session with both corners, a generated clock's latency mixes them, so tools/flow.sh runs this
# once for each corner. It reads the flow's final database and its extracted parasitics, the SDC of
# the run with the tree built, and writes one report in sections that tools/flow_report.py reads:
#   == max paths       report_checks -path_delay max, five paths a group (setup and recovery)
#   == min paths       report_checks -path_delay min, five paths a group (hold and removal)
#   == demux inputs max, == demux inputs min
#                      the same from the demultiplexer outputs din and ein alone (S1's crossing)
#   == worst slack     report_worst_slack -max and -min
#   == unconstrained   check_setup -verbose
# Environment: RX_CORNER (name), RX_CORNER_LIB (Liberty), RX_FLOW_RESULTS (the flow's results
# folder), RX_FLOW_SDC, RX_REPORT (the file to write).

foreach name {RX_CORNER RX_CORNER_LIB RX_FLOW_RESULTS RX_FLOW_SDC RX_REPORT} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    puts stderr "report_corner: $name is not set"
    exit 1
  }
}
foreach file [list $::env(RX_CORNER_LIB) $::env(RX_FLOW_RESULTS)/6_final.odb \
                   $::env(RX_FLOW_RESULTS)/6_final.spef $::env(RX_FLOW_SDC)] {
  if {![file exists $file]} {
    puts stderr "report_corner: $file is missing"
    exit 1
  }
}

read_liberty $::env(RX_CORNER_LIB)
read_db $::env(RX_FLOW_RESULTS)/6_final.odb
set ::clock_tree_built 1
read_sdc $::env(RX_FLOW_SDC)
read_spef $::env(RX_FLOW_RESULTS)/6_final.spef

# each section is a heading and the timer's own output, appended to the report
set report $::env(RX_REPORT)
set out [open $report w]
puts $out "rx_logic timing at the $::env(RX_CORNER) library alone: [file tail $::env(RX_CORNER_LIB)]"
close $out
proc section {title commands} {
  set out [open $::env(RX_REPORT) a]
  puts $out "\n== $title"
  close $out
  sta::redirect_file_append_begin $::env(RX_REPORT)
  set failed [catch {uplevel 1 $commands} message]
  sta::redirect_file_end
  if {$failed} {
    puts stderr "report_corner: $title: $message"
    exit 1
  }
}
section "max paths" {
  report_checks -path_delay max -group_path_count 5 -format full_clock_expanded -digits 4
}
section "min paths" {
  report_checks -path_delay min -group_path_count 5 -format full_clock_expanded -digits 4
}
section "demux inputs max" {
  report_checks -from [get_ports {din[*] ein[*]}] -path_delay max -group_path_count 5 -format full_clock_expanded -digits 4
}
section "demux inputs min" {
  report_checks -from [get_ports {din[*] ein[*]}] -path_delay min -group_path_count 5 -format full_clock_expanded -digits 4
}
section "worst slack" {
  report_worst_slack -max -digits 4
  report_worst_slack -min -digits 4
}
section "unconstrained" {
  check_setup -verbose
}
puts "report_corner: wrote $report"
