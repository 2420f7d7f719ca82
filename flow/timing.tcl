# Timing and power of the routed logic at one corner

# Load the routed design with one corner's Liberty
foreach library $::env(FLOW_LIBS) {
  read_liberty $library
}
read_db $::env(FLOW_ODB)
set ::clock_tree_built 1
read_sdc $::env(FLOW_SDC)

# Extract the routed parasitics
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(FLOW_RULES)
set spef [file rootname $::env(FLOW_REPORT)].spef
write_spef $spef
read_spef $spef

# Start a report section under a header line
set report $::env(FLOW_REPORT)
close [open $report w]
proc section {name} {
  set file [open $::report a]
  puts $file "== $name"
  close $file
}

proc capture {name script} {
  section $name
  sta::redirect_file_append_begin $::report
  uplevel 1 $script
  sta::redirect_file_end
}

capture units { report_units }
capture cells { report_cell_usage }

if {$::env(FLOW_CORNER) eq "typical"} {
  # Run ref at 400 MHz and the ring at 4.0 GHz
  create_clock -name div_clk -period 2000 [get_ports div_clk]
  set_propagated_clock [all_clocks]

  # Toggle every input on one ref cycle in ten, and the samplers on every other cycle
  set_power_activity -input -activity 0.1 -duty 0.5 -clock [get_clocks ref]
  set_power_activity -input_ports [get_ports {samp[*]}] -activity 0.5 -duty 0.5 \
    -clock [get_clocks ref]
  capture power { report_power }
} else {
  capture setup { report_worst_slack -max -digits 2 }
  capture hold { report_worst_slack -min -digits 2 }
  capture check_setup { check_setup -verbose }
  capture paths {
    report_checks -path_delay max -fields {slew cap fanout} -digits 2
    report_checks -path_delay min -fields {slew cap fanout} -digits 2
  }
}
section end
