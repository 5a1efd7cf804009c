SAR calibration logic co-simulated through d_cosim and Verilator, one search

.include sar_stimulus.inc

* Bridges into and out of the logic
Ain [clk rstn pd cmp] [d_clk d_rstn d_pd d_cmp] to_logic
.model to_logic adc_bridge in_low={0.3*vdd} in_high={0.7*vdd} rise_delay=100p fall_delay=100p

Asar [d_clk d_rstn d_pd d_cmp]
+ [d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_half d_cal d_open d_cmpclk d_done] sar_logic
.model sar_logic d_cosim simulation="build/sar/sar_cosim.so" delay=100p

Aout [d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_half d_cal d_open d_cmpclk d_done]
+ [trim5 trim4 trim3 trim2 trim1 trim0 half cal open cmpclk done] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=2n t_fall=2n

.include sar_measure.inc
.end
