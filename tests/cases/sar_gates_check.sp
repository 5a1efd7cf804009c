SAR calibration logic as kit standard cells, one search

.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.include build/sar/sar_cal_gates.spice
.include sar_stimulus.inc
.options method=gear reltol=1e-4 trtol=1

Xlogic vdd 0 clk rstn pd cmp trim5 trim4 trim3 trim2 trim1 trim0 half cal open cmpclk done
+ sar_cal_gates

.include sar_measure.inc
.end
