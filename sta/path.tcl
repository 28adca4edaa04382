# Aged path timing

foreach library $libraries {
  read_liberty $library
}
read_verilog $verilog
link_design $top
read_spef $spef
if {$readback} {
  read_sdf $sdf
}
report_parasitic_annotation

# Drive the input and load the output
set_input_transition $transition [get_ports $input]
set_load $load [get_ports $output]
set_input_delay 0 [get_ports $input]

# Report one launch of each edge
foreach edge {rise fall} {
  puts "@launch $edge"
  report_checks -unconstrained -${edge}_from [get_ports $input] -to [get_ports $output] \
    -fields {slew cap input_pins} -digits $digits
  puts "@end $edge"
}

# Write the SDF, or count what the SDF read back annotates
if {$readback} {
  puts "@report annotated"
  report_annotated_delay
  puts "@end annotated"
} else {
  write_sdf -digits $digits -no_timestamp -no_version $sdf
}
