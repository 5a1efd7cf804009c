Active and power-down supply current, whole circuit with the logic's gate netlist
.include circuits/sense_afe.spice
.include $ROOT/build/sar/sar_cal_gates.spice
.param vin=0.01 tramp=1u tpd=22u tend=28u

* Bench drivers sit on a supply of their own, so that only the part's current is read.
Vsupply vdd 0 pwl(0 0 {tramp} {vdd})
Vbench vdd_bench 0 {vdd}
Vreference vref_source 0 0.3
Rreference vref_source vref 10
Vclock clock_source 0 pulse(0 {vdd} 0.5u 2n 2n 0.498u 1u)
Xclock clk clock_source vdd_bench 0 sg13g2_buf_1
Vpd pd_source 0 pwl(0 0 {tpd} 0 {tpd+2n} {vdd})
Xpd pd pd_source vdd_bench 0 sg13g2_buf_1
Vshunt shunt_hi 0 {vin}
Rshunt_p shunt_hi sensep 1
Rshunt_n 0 sensen 1
Xadc out 0 cap_cmim w=36.5u l=36.5u

Xdut vdd 0 vref sensep sensen pd out trim5 trim4 trim3 trim2 trim1 trim0 half cal open cmpclk cmp rstn sense_afe
Xlogic vdd 0 clk rstn pd cmp trim5 trim4 trim3 trim2 trim1 trim0 half cal open cmpclk done sar_cal_gates
Xdone_load done_load done vdd_bench 0 sg13g2_inv_1

* The standard cells as transistors need a tight truncation error at the clock edges.
.options trtol=1
.tran 5n {tend}
.include benches/measure/supply.inc
.end
