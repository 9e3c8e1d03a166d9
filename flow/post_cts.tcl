# port delays count from the built tree's mean arrival, so the SDC is read again
set ::clock_tree_built 1
source $::env(NELQUO_SDC)

repair_timing_helper -setup

# The rails must reach the 8:4 no earlier than 0.2 ns after the edge, which the register and its
# port buffer miss at the fast corner by about 0.1 ns. The resizer's hold repair stopped part way
# on them, so every rail gets the same two delay gates ahead of its port buffer: about 0.16 ns at
# the fast corner and 0.45 ns at the slow one, inside the 1.2 ns that the rails may take.
foreach port [get_ports {rail_msb[*] rail_lsb[*]}] {
  set driver [get_pins -of_objects [get_nets [get_name $port]] -filter "direction == output"]
  set buffer [get_name [get_cells -of_objects $driver]]
  set net [get_name [get_nets -of_objects [get_pins $buffer/A]]]
  set name rail_delay_[string map {[ _ ] {}} [get_name $port]]
  foreach stage {a b} {
    insert_buffer -buffer_cell sg13g2_dlygate4sd1_1 -net $net -buffer_name ${name}_$stage -net_name ${name}_$stage
  }
}

# Hold is repaired without the setup margin, with which the resizer left hold misses in place
# beside paths of ample setup slack.
repair_timing -hold -hold_margin $::env(HOLD_SLACK_MARGIN) -match_cell_footprint -verbose

detailed_placement
check_placement -verbose
