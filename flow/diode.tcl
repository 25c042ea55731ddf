# DIODE AHEAD OF DETAILED ROUTING
# Detailed routing moves the long Metal4 run of pattern_check.checked[104]
# down to Metal2 beside the register it feeds, which breaks Metal2's
# cumulative antenna ratio (281 against 200). The repair after routing then
# reroutes the whole design for one diode, so the diode is placed here instead.
# Where synthesis names the register or net otherwise, nothing is added and
# the flow's own repair after routing still catches the violation.
set block [ord::get_db_block]
set register [$block findInst {pattern_check.history\[7\]$_DFF_NN0_}]
set net [$block findNet {pattern_check.checked\[104\]}]
if { $register != "NULL" && $net != "NULL" } {
  global_route -start_incremental
  set diode [odb::dbInst_create $block [[ord::get_db] findMaster sg13g2_antennanp] ANTENNA_history_7]
  set location [$register getLocation]
  $diode setLocation [lindex $location 0] [lindex $location 1]
  $diode setPlacementStatus PLACED
  [$diode findITerm A] connect $net
  global_connect
  detailed_placement
  check_placement -verbose
  global_route -end_incremental
  check_antennas
}
