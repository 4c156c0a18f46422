# Worst setup and hold slack of one routed block at each corner, on its extracted wires
read_db $::env(FLOW_RESULTS)/6_final.odb
define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB)
read_liberty -corner fast $::env(FAST_LIB)
read_sdc $::env(FLOW_RESULTS)/6_final.sdc
read_spef $::env(FLOW_RESULTS)/6_final.spef

# The 5 % derate again, in case the written SDC lost it
set_timing_derate -early 0.95
set_timing_derate -late 1.05

foreach corner {slow fast} {
  foreach check {max min} {
    set slack [sta::worst_slack_scene [sta::find_scene $corner] $check]
    puts [format "slack %s %s %.4f" $corner $check [sta::time_sta_ui $slack]]
  }
}
exit
