# Clock gate free for the tree
# repair_clock_inverters moves the inverter ahead of clock_gate next to it, which needs the
# gate's CLK pin reconnected. The gate is kept as dont_touch again after the tree is built.
unset_dont_touch [get_cells clock_gate]
