# worst setup and hold slack of the routed block, each corner on its own Liberty
define_corners slow fast
foreach library $::env(SLOW_LIB_FILES) {
  read_liberty -corner slow $library
}
foreach library $::env(FAST_LIB_FILES) {
  read_liberty -corner fast $library
}
read_db $::env(RESULTS_DIR)/6_final.odb
read_spef $::env(RESULTS_DIR)/6_final.spef

read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]

foreach corner {slow fast} {
  set setup [sta::worst_slack -corner $corner -max]
  set hold [sta::worst_slack -corner $corner -min]
  puts [format "slack %s setup %.4f hold %.4f" $corner $setup $hold]
}
