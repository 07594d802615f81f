# am_seq: worst slacks of the routed block at the slow and fast corners, and its limits
# Usage: openroad -exit -no_init flow/sta.tcl, with AM_RESULTS, AM_SDC and PLATFORM_DIR set
set results $::env(AM_RESULTS)
set libs $::env(PLATFORM_DIR)/lib

define_corners slow fast
read_liberty -corner slow $libs/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $libs/sg13g2_stdcell_fast_1p32V_m40C.lib
read_db $results/6_final.odb
# the committed constraints, with the tree built
set ::clock_tree_built 1
read_sdc $::env(AM_SDC)
# the one extracted set of parasitics serves both corners
read_spef -corner slow $results/6_final.spef
read_spef -corner fast $results/6_final.spef

# worst over every path group (clk, asynchronous) at each corner
foreach corner {slow fast} {
  foreach {delay name} {max setup min hold} {
    set worst ""
    foreach path [find_timing_paths -path_delay $delay -scenes $corner -group_path_count 1] {
      set slack [sta::format_time [$path slack] 4]
      if { $worst eq "" || $slack < $worst } { set worst $slack }
    }
    puts "sta $corner ${name}_ns = $worst"
  }
}
# antenna rule on the routed nets
puts "sta antennas = [check_antennas]"
puts "sta max_slew = [sta::max_slew_violation_count]"
puts "sta max_cap = [sta::max_capacitance_violation_count]"
# (sta::max_fanout_violation_count crashes this build: count the report's violators)
with_output_to_variable fanout { report_check_types -max_fanout -violators }
puts "sta max_fanout = [regexp -all {VIOLATED} $fanout]"
report_checks -path_delay max -scenes slow -group_path_count 1
report_checks -path_delay min -scenes fast -group_path_count 1
check_setup -verbose
puts "sta: end"
