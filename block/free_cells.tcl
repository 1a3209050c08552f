# global_connect skips dont_touch instances, which would leave our cells' supply pins
# unconnected, so the mark is lifted for the power grid and set again after it.
unset_dont_touch [get_cells -hierarchical -filter "ref_name =~ uvmon_*"]
