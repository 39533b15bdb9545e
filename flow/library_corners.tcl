# WORST SLACK OF THE ROUTED BLOCK AT EACH EXTREME LIBRARY
set lib_dir $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
set results build/flow/results/sky130hd/wta_decode/base
set libraries {
  ss_100C_1v60 ss_n40C_1v60
  ff_100C_1v95 ff_n40C_1v95
}

define_corners {*}$libraries
foreach library $libraries {
  read_liberty -corner $library $lib_dir/sky130_fd_sc_hd__$library.lib
}
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

foreach library $libraries {
  set scene [sta::find_scene $library]
  set setup [sta::format_time [sta::worst_slack_scene $scene max] 4]
  set hold [sta::format_time [sta::worst_slack_scene $scene min] 4]
  puts "$library setup $setup ns, hold $hold ns"
}
