# Timing of a mapped netlist

# Read the library and the netlist
read_liberty $::env(MAP_LIBERTY)
read_verilog $::env(MAP_NETLIST)
link_design $::env(MAP_TOP)

# Annotate the written delays on the second run
if {$::env(MAP_PASS) eq "annotate"} {
  read_sdf $::env(MAP_SDF)
}

# Drive every input and load every output
set_input_transition 0.1 [all_inputs]
set_load 0.005 [all_outputs]
report_checks -unconstrained

# Write the delays on the first run
if {$::env(MAP_PASS) eq "write"} {
  write_sdf $::env(MAP_SDF)
}
