# alamon sequencer timing per corner

# load each corner's Liberty
# Time ss and ff at both -40 and 100 C, although the flow repairs ss at 100 C and ff at -40 C
# only, because at low voltage a cell can be slower cold than hot.
set corners {
  slow      sky130_fd_sc_hd__ss_100C_1v60.lib
  slow_cold sky130_fd_sc_hd__ss_n40C_1v60.lib
  fast      sky130_fd_sc_hd__ff_n40C_1v95.lib
  fast_hot  sky130_fd_sc_hd__ff_100C_1v95.lib
}
define_corners {*}[dict keys $corners]
dict for {corner lib} $corners {
  read_liberty -corner $corner $::env(KIT_LIB_DIR)/$lib
}

# load the routed design and its parasitics
read_db $::env(RESULTS)/6_final.odb
read_sdc $::env(RESULTS)/6_final.sdc
read_spef $::env(RESULTS)/6_final.spef

# refuse an unclocked design
if {[llength [all_registers -edge_triggered]] == 0} {
  error "no register found in 6_final.odb"
}

# print the worst slack of each corner
foreach corner [dict keys $corners] {
  puts [format "slack %s setup %.4f" $corner [sta::worst_slack -max -scene $corner]]
  puts [format "slack %s hold %.4f" $corner [sta::worst_slack -min -scene $corner]]
}

# count electrical violations over every corner
# Run the report first, because max_fanout_violation_count alone crashed this OpenROAD
# (signal 11 in CheckFanouts).
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "electrical max_slew [sta::max_slew_violation_count]"
puts "electrical max_capacitance [sta::max_capacitance_violation_count]"
puts "electrical max_fanout [sta::max_fanout_violation_count]"
