# the tree builder must reconnect the clock gate's CLK pin, which dont_touch forbids,
# so the gate is released here for clock_tree_synthesis alone
unset_dont_touch [get_cells clock_gate]
