# Constraint check of the synthesised logic at one corner

# Load the synthesised netlist with one corner's Liberty
foreach library $::env(FLOW_LIBS) {
  read_liberty $library
}
read_db $::env(FLOW_ODB)
read_sdc $::env(FLOW_SDC)

# Write each report section under a header line
set report $::env(FLOW_REPORT)
close [open $report w]
proc capture {name script} {
  set file [open $::report a]
  puts $file "== $name"
  close $file
  sta::redirect_file_append_begin $::report
  uplevel 1 $script
  sta::redirect_file_end
}

capture units { report_units }
capture check_setup { check_setup -verbose }
set file [open $report a]
puts $file "== end"
close $file
