# OpenSTA timing of the routed slice at one corner, run from the project's root with CORNER
# and HD_LIB set. The parasitics are those that the flow extracted at its own corner.
set corner $::env(CORNER)
read_liberty $::env(HD_LIB)
read_liberty -max lib/frond_keeper__${corner}.lib
read_liberty -min lib/frond_keeper__${corner}_min.lib
read_verilog build/block/6_final.v
link_design read_port_central
read_sdc build/block/6_final.sdc
read_spef build/block/6_final.spef

# path groups: the ports, the domino cells' data inputs, and the capture flip-flops
set domino [get_cells -filter "ref_name =~ frond_keeper__*"]
set domino_inputs [get_pins -of_objects $domino -filter "direction == input && name != CLK"]
set capture [get_pins q_reg_*/D]
group_path -name inputs -from [delete_from_list [all_inputs] [get_ports clk]]
group_path -name outputs -to [all_outputs]
group_path -name domino_inputs -to $domino_inputs
group_path -name capture -to $capture

puts "== corner $corner"
puts "== worst slack of each path group"
foreach group {inputs outputs domino_inputs capture} {
  foreach delay {max min} {
    set path [find_timing_paths -path_group $group -path_delay $delay -group_path_count 1]
    puts [format "%-14s %-4s %10.4f" $group $delay [get_property $path slack]]
  }
}

puts "== half-cycle paths through each domino cell"
set names {}
foreach cell $domino {
  lappend names [get_full_name $cell]
}
foreach cell [lsort $names] {
  foreach delay {max min} {
    # one path for each group that the pin reaches, the worst first
    set path [lindex [find_timing_paths -through [get_pins $cell/Z] -path_delay $delay -sort_by_slack] 0]
    if {$path == ""} {
      puts [format "%-14s %-4s %10s" $cell $delay "no path"]
      continue
    }
    puts [format "%-14s %-4s %10.4f  %s -> %s" $cell $delay [get_property $path slack] \
            [get_full_name [get_property $path startpoint]] [get_full_name [get_property $path endpoint]]]
  }
}

puts "== worst capture path"
report_checks -path_group capture -path_delay max -fields {slew cap input_pins} -digits 4
puts "== worst hold path of the capture flip-flops"
report_checks -path_group capture -path_delay min -fields {slew cap input_pins} -digits 4
