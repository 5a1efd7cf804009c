# sar_cal onto the kit's standard cells at the typical corner
yosys -import

set lib $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set out build/sar

# The kit cells placed in the RTL (clock gate, clock stop, strobe NOR) stay as they are,
# so they are read as Liberty black boxes.
read_liberty -lib $lib
read_slang rtl/sar_cal.sv --top sar_cal
hierarchy -check -top sar_cal
synth -top sar_cal -flatten

# Leakage
# The logic stays powered through power-down, and these cells leak about twice as much
# at ff and 100 C as the simple inverting gates that can replace them.
set leaky {mux2_1 mux2_2 mux4_1 xor2_1 xnor2_1 and2_1 and2_2 and3_1 and3_2 and4_1 and4_2
    a21o_1 a21o_2 nand2b_1 nand2b_2 nor2b_1 nor2b_2 nand3b_1 or2_1 or2_2 or3_1 or3_2 or4_1 or4_2}
set dont_use {}
foreach cell $leaky { lappend dont_use -dont_use sg13g2_$cell }

dfflibmap -liberty $lib
abc -liberty $lib {*}$dont_use
opt_clean -purge

# Ties and output buffers
# An output that equals another (HALF and CAL) needs a buffer, because a SPICE port cannot alias another.
hilomap -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
insbuf -buf sg13g2_buf_1 A X
opt_clean -purge

# Checks
check -assert
select -assert-none t:\$*
select -assert-max 16 t:sg13g2_df* t:sg13g2_sdf*

tee -o $out/sar_cal_stat.txt stat -liberty $lib
write_verilog -noattr -noexpr $out/sar_cal_gates.v
