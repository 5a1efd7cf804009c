Crossings of the ranges
=======================

The sign-off corners (tt, ss_cold and ff_hot) pair slow devices with the low supply, cold and
slow passives, and fast devices with the high supply, heat and fast passives. The crossings
below take the other combinations that the specification's ranges allow. Each block's
shortest bench ran once at each crossing without mismatch, and on the first two mismatch
samples where its rows are judged on samples (trim, transfer, comparator and calibrate). The comparator's bench also ran at the skewed corners sf and fs. The amplifier
core is extracted from its layout, and the other blocks are schematics.

================  ======================================
Crossing          Process, supply, temperature, passives
================  ======================================
ss_cold_high      ss, 1.32 V, 0 C, passives wcs
ff_hot_low        ff, 1.08 V, 100 C, passives bcs
ss_passives_fast  ss, 1.08 V, 0 C, passives bcs
ff_passives_slow  ff, 1.32 V, 100 C, passives wcs
sf_cold           sf, 1.08 V, 0 C, passives typical
fs_cold           fs, 1.08 V, 0 C, passives typical
sf_hot            sf, 1.32 V, 100 C, passives typical
fs_hot            fs, 1.32 V, 100 C, passives typical
================  ======================================

The runs were made by ``make crossings`` (corners/crossings.py), which runs
``signoff sim corners/crossings.toml BENCH --corner CROSSING --samples N`` for each line (N is 0, or 2
where rows take samples) and copies the figures and verdicts that signoff printed for each
row. Its configuration is of kind models, whose verdicts read "met on the schematic" even
where the core is extracted, so the table gives them as met or missed.
``corners/crossings.py --document-only`` writes this page again from the same runs.
88 rows, 4 missed, 0 not measured, 0 runs without a table. Every row that was missed or not measured stands in signoff/pending, and the
design review table gives its cause.

====================  ==========  ============================  =======================================================================================================================================  =============  ===========================  ======
Block                 Bench       Crossing                      Row                                                                                                                                      Figure         Limit                        Met
====================  ==========  ============================  =======================================================================================================================================  =============  ===========================  ======
Bias and reset        startup     ss_cold_high tramp=1e-06      Bias within 1% of its final current, counted from the end of a 1 us or 100 us supply ramp                                                0.40303 us     at most 3                    met
Bias and reset        startup     ff_hot_low tramp=1e-06        Bias within 1% of its final current, counted from the end of a 1 us or 100 us supply ramp                                                0.69757 us     at most 3                    met
Bias and reset        startup     ss_passives_fast tramp=1e-06  Bias within 1% of its final current, counted from the end of a 1 us or 100 us supply ramp                                                0.71443 us     at most 3                    met
Bias and reset        startup     ff_passives_slow tramp=1e-06  Bias within 1% of its final current, counted from the end of a 1 us or 100 us supply ramp                                                0.68486 us     at most 3                    met
DAC reference         refloop     ss_cold_high                  DAC reference loop, overshoot of the regulated R_U node after a 3 mV VREF step, a phase margin near 55 degrees or better                 0.085587 %     at most 15                   met
DAC reference         refloop     ff_hot_low                    DAC reference loop, overshoot of the regulated R_U node after a 3 mV VREF step, a phase margin near 55 degrees or better                 0.0013716 %    at most 15                   met
DAC reference         refloop     ss_passives_fast              DAC reference loop, overshoot of the regulated R_U node after a 3 mV VREF step, a phase margin near 55 degrees or better                 0.00034373 %   at most 15                   met
DAC reference         refloop     ff_passives_slow              DAC reference loop, overshoot of the regulated R_U node after a 3 mV VREF step, a phase margin near 55 degrees or better                 0.00023194 %   at most 15                   met
Amplifier core        loop        ss_cold_high                  Loop phase margin, 2 pF on OUT                                                                                                           67.767 deg     at least 55                  met
Amplifier core        loop        ff_hot_low                    Loop phase margin, 2 pF on OUT                                                                                                           62.709 deg     at least 55                  met
Amplifier core        loop        ss_passives_fast              Loop phase margin, 2 pF on OUT                                                                                                           61.211 deg     at least 55                  met
Amplifier core        loop        ff_passives_slow              Loop phase margin, 2 pF on OUT                                                                                                           67.729 deg     at least 55                  met
Amplifier core        headroom    ss_cold_high                  Input pair Vsd minus Vdsat, gates at ground                                                                                              294.71 mV      at least 0                   met
Amplifier core        headroom    ff_hot_low                    Input pair Vsd minus Vdsat, gates at ground                                                                                              66.671 mV      at least 0                   met
Amplifier core        headroom    ss_passives_fast              Input pair Vsd minus Vdsat, gates at ground                                                                                              265.38 mV      at least 0                   met
Amplifier core        headroom    ff_passives_slow              Input pair Vsd minus Vdsat, gates at ground                                                                                              81.89 mV       at least 0                   met
Amplifier core        wakeup      ss_cold_high                  Wake-up from PD falling to OUT within 1% of final, 10 mV in                                                                              1.5197 us      at most 3                    met
Amplifier core        wakeup      ff_hot_low                    Wake-up from PD falling to OUT within 1% of final, 10 mV in                                                                              1.1872 us      at most 3                    met
Amplifier core        wakeup      ss_passives_fast              Wake-up from PD falling to OUT within 1% of final, 10 mV in                                                                              1.3073 us      at most 3                    met
Amplifier core        wakeup      ff_passives_slow              Wake-up from PD falling to OUT within 1% of final, 10 mV in                                                                              1.6418 us      at most 3                    met
Trim DAC              trim        ss_cold_high                  Trim DAC span at the OTA input, smaller of the two end codes                                                                             8.3203 mV      at least 8                   met
Trim DAC              trim        ss_cold_high sample 2         Trim DAC span at the OTA input with mismatch, smaller of the two end codes                                                               8.1171 mV      at least 8                   met
Trim DAC              trim        ss_cold_high sample 2         Trim step at the OTA input with mismatch, the window that the offset budget needs                                                        0.25771 mV     at least 0.26, at most 0.28  missed
Trim DAC              trim        ss_cold_high sample 1         Trim DAC mid-scale DNL with mismatch                                                                                                     0.13045 LSB    at most 0.1                  missed
Trim DAC              trim        ff_hot_low                    Trim DAC span at the OTA input, smaller of the two end codes                                                                             9.184 mV       at least 8                   met
Trim DAC              trim        ff_hot_low sample 2           Trim DAC span at the OTA input with mismatch, smaller of the two end codes                                                               9.0315 mV      at least 8                   met
Trim DAC              trim        ff_hot_low sample 1           Trim step at the OTA input with mismatch, the window that the offset budget needs                                                        0.29243 mV     at least 0.26, at most 0.28  missed
Trim DAC              trim        ff_hot_low sample 1           Trim DAC mid-scale DNL with mismatch                                                                                                     0.077078 LSB   at most 0.1                  met
Trim DAC              trim        ss_passives_fast              Trim DAC span at the OTA input, smaller of the two end codes                                                                             8.4906 mV      at least 8                   met
Trim DAC              trim        ss_passives_fast sample 2     Trim DAC span at the OTA input with mismatch, smaller of the two end codes                                                               8.3019 mV      at least 8                   met
Trim DAC              trim        ss_passives_fast sample 2     Trim step at the OTA input with mismatch, the window that the offset budget needs                                                        0.26363 mV     at least 0.26, at most 0.28  met
Trim DAC              trim        ss_passives_fast sample 1     Trim DAC mid-scale DNL with mismatch                                                                                                     0.11168 LSB    at most 0.1                  missed
Trim DAC              trim        ff_passives_slow              Trim DAC span at the OTA input, smaller of the two end codes                                                                             8.3904 mV      at least 8                   met
Trim DAC              trim        ff_passives_slow sample 2     Trim DAC span at the OTA input with mismatch, smaller of the two end codes                                                               8.2186 mV      at least 8                   met
Trim DAC              trim        ff_passives_slow sample 2     Trim step at the OTA input with mismatch, the window that the offset budget needs                                                        0.26111 mV     at least 0.26, at most 0.28  met
Trim DAC              trim        ff_passives_slow sample 1     Trim DAC mid-scale DNL with mismatch                                                                                                     0.097729 LSB   at most 0.1                  met
Network               transfer    ss_cold_high sample 1         Gain, slope of OUT from 2 mV to 18 mV in                                                                                                 19.916 V/V     at least 19.7, at most 20.3  met
Network               transfer    ff_hot_low sample 1           Gain, slope of OUT from 2 mV to 18 mV in                                                                                                 19.808 V/V     at least 19.7, at most 20.3  met
Network               transfer    ss_passives_fast sample 1     Gain, slope of OUT from 2 mV to 18 mV in                                                                                                 19.872 V/V     at least 19.7, at most 20.3  met
Network               transfer    ff_passives_slow sample 1     Gain, slope of OUT from 2 mV to 18 mV in                                                                                                 19.893 V/V     at least 19.7, at most 20.3  met
Comparator            comparator  ss_cold_high                  Comparator decision time, 1 mV beyond its offset, both directions                                                                        4.796 ns       at most 100                  met
Comparator            comparator  ss_cold_high sample 1         Comparator input offset with mismatch, three times the 1.5 mV sigma budget                                                               -1.4067 mV     at least -4.5, at most 4.5   met
Comparator            comparator  ss_cold_high                  Comparator supply current late in evaluation and in precharge, leakage only, where a standing bias path would show as microamps          0.0013321 uA   at most 0.5                  met
Comparator            comparator  ff_hot_low                    Comparator decision time, 1 mV beyond its offset, both directions                                                                        6.511 ns       at most 100                  met
Comparator            comparator  ff_hot_low sample 1           Comparator input offset with mismatch, three times the 1.5 mV sigma budget                                                               -2.5171 mV     at least -4.5, at most 4.5   met
Comparator            comparator  ff_hot_low                    Comparator supply current late in evaluation and in precharge, leakage only, where a standing bias path would show as microamps          0.13414 uA     at most 0.5                  met
Comparator            comparator  ss_passives_fast              Comparator decision time, 1 mV beyond its offset, both directions                                                                        7.279 ns       at most 100                  met
Comparator            comparator  ss_passives_fast sample 1     Comparator input offset with mismatch, three times the 1.5 mV sigma budget                                                               -1.1382 mV     at least -4.5, at most 4.5   met
Comparator            comparator  ss_passives_fast              Comparator supply current late in evaluation and in precharge, leakage only, where a standing bias path would show as microamps          0.00067347 uA  at most 0.5                  met
Comparator            comparator  ff_passives_slow              Comparator decision time, 1 mV beyond its offset, both directions                                                                        5.064 ns       at most 100                  met
Comparator            comparator  ff_passives_slow sample 1     Comparator input offset with mismatch, three times the 1.5 mV sigma budget                                                               -2.7769 mV     at least -4.5, at most 4.5   met
Comparator            comparator  ff_passives_slow              Comparator supply current late in evaluation and in precharge, leakage only, where a standing bias path would show as microamps          0.1618 uA      at most 0.5                  met
Comparator            comparator  sf_cold                       Comparator decision time, 1 mV beyond its offset, both directions                                                                        6.128 ns       at most 100                  met
Comparator            comparator  sf_cold sample 1              Comparator input offset with mismatch, three times the 1.5 mV sigma budget                                                               -1.3677 mV     at least -4.5, at most 4.5   met
Comparator            comparator  sf_cold                       Comparator supply current late in evaluation and in precharge, leakage only, where a standing bias path would show as microamps          0.0017874 uA   at most 0.5                  met
Comparator            comparator  fs_cold                       Comparator decision time, 1 mV beyond its offset, both directions                                                                        6.276 ns       at most 100                  met
Comparator            comparator  fs_cold sample 1              Comparator input offset with mismatch, three times the 1.5 mV sigma budget                                                               -1.3677 mV     at least -4.5, at most 4.5   met
Comparator            comparator  fs_cold                       Comparator supply current late in evaluation and in precharge, leakage only, where a standing bias path would show as microamps          0.0023318 uA   at most 0.5                  met
Comparator            comparator  sf_hot                        Comparator decision time, 1 mV beyond its offset, both directions                                                                        5.379 ns       at most 100                  met
Comparator            comparator  sf_hot sample 1               Comparator input offset with mismatch, three times the 1.5 mV sigma budget                                                               -2.2437 mV     at least -4.5, at most 4.5   met
Comparator            comparator  sf_hot                        Comparator supply current late in evaluation and in precharge, leakage only, where a standing bias path would show as microamps          0.034801 uA    at most 0.5                  met
Comparator            comparator  fs_hot                        Comparator decision time, 1 mV beyond its offset, both directions                                                                        5.354 ns       at most 100                  met
Comparator            comparator  fs_hot sample 1               Comparator input offset with mismatch, three times the 1.5 mV sigma budget                                                               -2.3931 mV     at least -4.5, at most 4.5   met
Comparator            comparator  fs_hot                        Comparator supply current late in evaluation and in precharge, leakage only, where a standing bias path would show as microamps          0.073293 uA    at most 0.5                  met
Calibration switches  calswitch   ss_cold_high                  OPEN falling after the comparator strobe, above the 100 ns decision and early enough for the loop to recover before the next trial code  210.78 ns      at least 100, at most 300    met
Calibration switches  calswitch   ss_cold_high                  On resistance of S_P, the 0.1% share of the gain error against R1                                                                        5.417 ohm      at most 10                   met
Calibration switches  calswitch   ff_hot_low                    OPEN falling after the comparator strobe, above the 100 ns decision and early enough for the loop to recover before the next trial code  129.37 ns      at least 100, at most 300    met
Calibration switches  calswitch   ff_hot_low                    On resistance of S_P, the 0.1% share of the gain error against R1                                                                        8.1911 ohm     at most 10                   met
Calibration switches  calswitch   ss_passives_fast              OPEN falling after the comparator strobe, above the 100 ns decision and early enough for the loop to recover before the next trial code  169.99 ns      at least 100, at most 300    met
Calibration switches  calswitch   ss_passives_fast              On resistance of S_P, the 0.1% share of the gain error against R1                                                                        7.5918 ohm     at most 10                   met
Calibration switches  calswitch   ff_passives_slow              OPEN falling after the comparator strobe, above the 100 ns decision and early enough for the loop to recover before the next trial code  178.98 ns      at least 100, at most 300    met
Calibration switches  calswitch   ff_passives_slow              On resistance of S_P, the 0.1% share of the gain error against R1                                                                        6.6384 ohm     at most 10                   met
Whole front end       calibrate   ss_cold_high sample 1         Input offset after calibration, whole circuit with the SAR logic                                                                         159.97 uV      at most 250                  met
Whole front end       calibrate   ss_cold_high                  DONE after the start of a 1 us supply ramp with PD low, whole circuit with the SAR logic                                                 14.502 us      at most 20                   met
Whole front end       calibrate   ss_cold_high                  OUT error against 20 x 10 mV + VREF after calibration, typical corner                                                                    0.96463 mV     at most 8                    met
Whole front end       calibrate   ss_cold_high                  OUT error against 20 x 10 mV + VREF after calibration, every corner                                                                      0.96463 mV     at most 8                    met
Whole front end       calibrate   ff_hot_low sample 1           Input offset after calibration, whole circuit with the SAR logic                                                                         171.51 uV      at most 250                  met
Whole front end       calibrate   ff_hot_low                    DONE after the start of a 1 us supply ramp with PD low, whole circuit with the SAR logic                                                 14.502 us      at most 20                   met
Whole front end       calibrate   ff_hot_low                    OUT error against 20 x 10 mV + VREF after calibration, typical corner                                                                    0.71649 mV     at most 8                    met
Whole front end       calibrate   ff_hot_low                    OUT error against 20 x 10 mV + VREF after calibration, every corner                                                                      0.71649 mV     at most 8                    met
Whole front end       calibrate   ss_passives_fast sample 1     Input offset after calibration, whole circuit with the SAR logic                                                                         88.093 uV      at most 250                  met
Whole front end       calibrate   ss_passives_fast              DONE after the start of a 1 us supply ramp with PD low, whole circuit with the SAR logic                                                 14.503 us      at most 20                   met
Whole front end       calibrate   ss_passives_fast              OUT error against 20 x 10 mV + VREF after calibration, typical corner                                                                    2.8041 mV      at most 8                    met
Whole front end       calibrate   ss_passives_fast              OUT error against 20 x 10 mV + VREF after calibration, every corner                                                                      2.8041 mV      at most 8                    met
Whole front end       calibrate   ff_passives_slow sample 1     Input offset after calibration, whole circuit with the SAR logic                                                                         62.439 uV      at most 250                  met
Whole front end       calibrate   ff_passives_slow              DONE after the start of a 1 us supply ramp with PD low, whole circuit with the SAR logic                                                 14.502 us      at most 20                   met
Whole front end       calibrate   ff_passives_slow              OUT error against 20 x 10 mV + VREF after calibration, typical corner                                                                    1.9237 mV      at most 8                    met
Whole front end       calibrate   ff_passives_slow              OUT error against 20 x 10 mV + VREF after calibration, every corner                                                                      1.9237 mV      at most 8                    met
====================  ==========  ============================  =======================================================================================================================================  =============  ===========================  ======
