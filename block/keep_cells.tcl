# Our cells stay exactly as the RTL placed them, because the resizer would otherwise
# swap an inverter for the kit's one of the same function.
set uvmon_instances [get_cells -hierarchical -filter "ref_name =~ uvmon_*"]
puts "dont_touch on [llength $uvmon_instances] instances of uvmon cells"
set_dont_touch $uvmon_instances
