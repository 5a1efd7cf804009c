# Hand-instantiated cells
# clock_stop and strobe are the only cells that CLK enters, and clock_gate carries the
# register clock, so none of them may be resized, buffered away or removed.
set hand_cells {clock_stop clock_gate strobe}
foreach name $hand_cells {
    if {[[ord::get_db_block] findInst $name] eq "NULL"} {
        error "hand-instantiated cell $name is missing from the netlist"
    }
}

# global_connect skips a dont_touch instance, so the supplies are joined first.
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect
set_dont_touch [get_cells $hand_cells]

# CLK must enter clock_stop and strobe alone, with no buffer ahead of them.
set_dont_touch [get_nets CLK]
