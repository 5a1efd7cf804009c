# SAR calibration logic, 1 MHz bench clock
current_design sar_cal

# The platform takes ABC's clock period from this line.
set clk_period 1000.0
set io_budget [expr {0.2 * $clk_period}]

# Clocks
# The register clock runs from CLK through clock_stop, an inverter and the kit clock gate,
# whose arcs the timer follows, so clk is propagated through them and needs no generated
# clock there.
create_clock -name clk -period $clk_period [get_ports CLK]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# CMPCLK is CLK inverted by the strobe NOR while integrate is high, and the comparator
# launches CMP on its rising edge. The clock is -combinational so that its latency is not
# traced through the integrate register.
create_generated_clock -name cmp_clock -source [get_ports CLK] -divide_by 1 -invert \
    -combinational [get_ports CMPCLK]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# Drivers and loads
# The bench drives every input, CLK too, through a kit buf_1, and each output feeds a buf_1
# (2.5 fF) behind some wire to the analog blocks.
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Inputs
set_input_delay -clock clk -max $io_budget [get_ports {RSTN PD}]
set_input_delay -clock clk -min 0 [get_ports {RSTN PD}]

# The comparator's NAND latch holds CMP while CMPCLK is low, so CMP changes only after the
# decision that CMPCLK rising starts. 100 ns covers a slow decision near zero input.
set_input_delay -clock cmp_clock -max 100 [get_ports CMP]
set_input_delay -clock cmp_clock -min 0 [get_ports CMP]

# RSTN (from the POR) and PD (from the bench) are asynchronous to CLK, so their hold and
# removal checks are cut, while setup and recovery keep the input budget. At a release every
# flip-flop but armed, the synchroniser's first stage, has D equal to its reset value, and
# an edge that PD makes at clock_stop only restarts the search.
set_false_path -hold -from [get_ports {RSTN PD}]

# Outputs
set data_outputs [get_ports {TRIM[*] HALF CAL DONE}]
set_output_delay -clock clk -max $io_budget $data_outputs
set_output_delay -clock clk -min 0 $data_outputs

# OPEN comes from the integrate register, which also gates the strobe NOR. The timer infers
# no gating check there, because CMPCLK reaches no register, so OPEN must settle before CLK
# falls instead.
set_output_delay -clock clk -max [expr {0.5 * $clk_period}] [get_ports OPEN]
set_output_delay -clock clk -min 0 [get_ports OPEN]
