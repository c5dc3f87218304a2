# worst setup and hold slack of the routed block at each corner, with the sdc and its derate
set results $::env(FLOW_RESULTS)

define_corners slow fast
foreach corner {slow fast} {
  foreach library $::env([string toupper $corner]_LIB_FILES) {
    read_liberty -corner $corner $library
  }
}
read_db $results/6_final.odb
read_sdc $::env(FLOW_SDC)
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

foreach corner {slow fast} {
  set setup [sta::worst_slack -max -corner $corner]
  set hold [sta::worst_slack -min -corner $corner]

  # a slack this large means that no path was timed
  if {abs($setup) > 1e3 || abs($hold) > 1e3} {
    puts "no timed path at the $corner corner"
    exit 1
  }
  puts [format "slack %s %.4f %.4f" $corner $setup $hold]
}
