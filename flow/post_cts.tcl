# the flow's own repair after the tree is skipped and run here, once the clock gate is
# kept again, so no repair step can resize it
set_dont_touch [get_cells clock_gate]

repair_timing_helper

detailed_placement
check_placement -verbose
