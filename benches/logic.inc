* SAR logic co-simulated through d_cosim, with kit buffers on both sides of the bridges

* into the logic
Xin_clk clk_buffered clk vdd 0 sg13g2_buf_1
Xin_rstn rstn_buffered rstn vdd 0 sg13g2_buf_1
Xin_pd pd_buffered pd vdd 0 sg13g2_buf_1
Xin_cmp cmp_buffered cmp vdd 0 sg13g2_buf_1
Ain [clk_buffered rstn_buffered pd_buffered cmp_buffered] [d_clk d_rstn d_pd d_cmp] to_logic
.model to_logic adc_bridge in_low={0.3*vdd} in_high={0.7*vdd} rise_delay=50p fall_delay=50p

* the logic
Asar [d_clk d_rstn d_pd d_cmp]
+ [d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_half d_cal d_open d_cmpclk d_done] sar_logic
.model sar_logic d_cosim simulation="$ROOT/build/sar/sar_cosim.so"

* out of the logic
Aout [d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_half d_cal d_open d_cmpclk d_done]
+ [l_trim5 l_trim4 l_trim3 l_trim2 l_trim1 l_trim0 l_half l_cal l_open l_cmpclk l_done] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p
Xout_trim5 trim5 l_trim5 vdd 0 sg13g2_buf_1
Xout_trim4 trim4 l_trim4 vdd 0 sg13g2_buf_1
Xout_trim3 trim3 l_trim3 vdd 0 sg13g2_buf_1
Xout_trim2 trim2 l_trim2 vdd 0 sg13g2_buf_1
Xout_trim1 trim1 l_trim1 vdd 0 sg13g2_buf_1
Xout_trim0 trim0 l_trim0 vdd 0 sg13g2_buf_1
Xout_half half l_half vdd 0 sg13g2_buf_1
Xout_cal cal l_cal vdd 0 sg13g2_buf_1
Xout_open open l_open vdd 0 sg13g2_buf_1
Xout_cmpclk cmpclk l_cmpclk vdd 0 sg13g2_buf_1
Xout_done done l_done vdd 0 sg13g2_buf_1
