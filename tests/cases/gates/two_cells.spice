* pair as kit standard cells
.subckt pair_gates VDD VSS A1 A0 SEL Y
X_1_ inner_n A1 SEL VDD VSS sg13g2_nand2_1
X_2_ Y inner_n VDD VSS sg13g2_inv_1
.ends pair_gates
