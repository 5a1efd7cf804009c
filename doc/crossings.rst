Crossings of the ranges
=======================

The sign-off corners (tt, ss_cold and ff_hot) pair slow devices with the low supply, cold and
slow passives, and fast devices with the high supply, heat and fast passives. The crossings
below take the other combinations that the specification's ranges allow. Each block's
shortest bench ran once at each crossing without mismatch. Where its rows are judged on
samples (trim, transfer, comparator and calibrate) it also ran on the first two mismatch
samples, and the rows that end in "nominal sample" hold the same limits on the run without
mismatch. The gain rows at both ends of the supply range run at 1.08 and 1.32 V whatever
the crossing's own supply. The comparator's bench also ran at the skewed corners sf and fs.
The amplifier core is extracted from its layout, and the other blocks are schematics.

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
132 rows, 0 missed, 0 not measured, 0 runs without a table. Every row that was missed or not measured stands in signoff/pending, and the
design review table gives its cause.

====================  ==========  ==================================  =======================================================================================================================================  ==============  ===========================  ===
Block                 Bench       Crossing                            Row                                                                                                                                      Figure          Limit                        Met
====================  ==========  ==================================  =======================================================================================================================================  ==============  ===========================  ===
Bias and reset        startup     ss_cold_high tramp=1e-06            Bias within 1% of its final current, counted from the end of a 1 us or 100 us supply ramp                                                0.5535 us       at most 3                    met
Bias and reset        startup     ff_hot_low tramp=1e-06              Bias within 1% of its final current, counted from the end of a 1 us or 100 us supply ramp                                                1.4936 us       at most 3                    met
Bias and reset        startup     ss_passives_fast tramp=1e-06        Bias within 1% of its final current, counted from the end of a 1 us or 100 us supply ramp                                                1.2218 us       at most 3                    met
Bias and reset        startup     ff_passives_slow tramp=1e-06        Bias within 1% of its final current, counted from the end of a 1 us or 100 us supply ramp                                                1.4249 us       at most 3                    met
DAC reference         refloop     ss_cold_high                        DAC reference loop, overshoot of the regulated R_U node after a 3 mV VREF step, a phase margin near 55 degrees or better                 -0 %            at most 15                   met
DAC reference         refloop     ff_hot_low                          DAC reference loop, overshoot of the regulated R_U node after a 3 mV VREF step, a phase margin near 55 degrees or better                 -0 %            at most 15                   met
DAC reference         refloop     ss_passives_fast                    DAC reference loop, overshoot of the regulated R_U node after a 3 mV VREF step, a phase margin near 55 degrees or better                 0.00027179 %    at most 15                   met
DAC reference         refloop     ff_passives_slow                    DAC reference loop, overshoot of the regulated R_U node after a 3 mV VREF step, a phase margin near 55 degrees or better                 0.00083999 %    at most 15                   met
Amplifier core        loop        ss_cold_high                        Loop phase margin, 2 pF on OUT                                                                                                           72.756 deg      at least 55                  met
Amplifier core        loop        ss_cold_high                        Loop gain margin with 2 pF on OUT, read by double injection, smaller of 0 mV and 20 mV in                                                17.548 dB       at least 10                  met
Amplifier core        loop        ss_cold_high                        0 dB crossings of the loop gain from 1 kHz to 1 GHz, read by double injection, larger of 0 mV and 20 mV in                               1 count         at most 1                    met
Amplifier core        loop        ff_hot_low                          Loop phase margin, 2 pF on OUT                                                                                                           63.007 deg      at least 55                  met
Amplifier core        loop        ff_hot_low                          Loop gain margin with 2 pF on OUT, read by double injection, smaller of 0 mV and 20 mV in                                                18.88 dB        at least 10                  met
Amplifier core        loop        ff_hot_low                          0 dB crossings of the loop gain from 1 kHz to 1 GHz, read by double injection, larger of 0 mV and 20 mV in                               1 count         at most 1                    met
Amplifier core        loop        ss_passives_fast                    Loop phase margin, 2 pF on OUT                                                                                                           63.779 deg      at least 55                  met
Amplifier core        loop        ss_passives_fast                    Loop gain margin with 2 pF on OUT, read by double injection, smaller of 0 mV and 20 mV in                                                18.381 dB       at least 10                  met
Amplifier core        loop        ss_passives_fast                    0 dB crossings of the loop gain from 1 kHz to 1 GHz, read by double injection, larger of 0 mV and 20 mV in                               1 count         at most 1                    met
Amplifier core        loop        ff_passives_slow                    Loop phase margin, 2 pF on OUT                                                                                                           71.744 deg      at least 55                  met
Amplifier core        loop        ff_passives_slow                    Loop gain margin with 2 pF on OUT, read by double injection, smaller of 0 mV and 20 mV in                                                17.636 dB       at least 10                  met
Amplifier core        loop        ff_passives_slow                    0 dB crossings of the loop gain from 1 kHz to 1 GHz, read by double injection, larger of 0 mV and 20 mV in                               1 count         at most 1                    met
Amplifier core        headroom    ss_cold_high                        Input pair Vsd minus Vdsat, gates at ground                                                                                              263.81 mV       at least 0                   met
Amplifier core        headroom    ff_hot_low                          Input pair Vsd minus Vdsat, gates at ground                                                                                              11.992 mV       at least 0                   met
Amplifier core        headroom    ss_passives_fast                    Input pair Vsd minus Vdsat, gates at ground                                                                                              239.34 mV       at least 0                   met
Amplifier core        headroom    ff_passives_slow                    Input pair Vsd minus Vdsat, gates at ground                                                                                              38.263 mV       at least 0                   met
Amplifier core        tail        ss_cold_high                        OTA tail current change from 1.08 V to 1.32 V at the corner's process and temperature                                                    0.74145 %       at most 1                    met
Amplifier core        tail        ff_hot_low                          OTA tail current change from 1.08 V to 1.32 V at the corner's process and temperature                                                    0.92198 %       at most 1                    met
Amplifier core        tail        ss_passives_fast                    OTA tail current change from 1.08 V to 1.32 V at the corner's process and temperature                                                    0.94234 %       at most 1                    met
Amplifier core        tail        ff_passives_slow                    OTA tail current change from 1.08 V to 1.32 V at the corner's process and temperature                                                    0.61363 %       at most 1                    met
Amplifier core        wakeup      ss_cold_high                        Wake-up from PD falling to OUT within 1% of final, 10 mV in                                                                              1.5111 us       at most 3                    met
Amplifier core        wakeup      ff_hot_low                          Wake-up from PD falling to OUT within 1% of final, 10 mV in                                                                              1.4396 us       at most 3                    met
Amplifier core        wakeup      ss_passives_fast                    Wake-up from PD falling to OUT within 1% of final, 10 mV in                                                                              1.7264 us       at most 3                    met
Amplifier core        wakeup      ff_passives_slow                    Wake-up from PD falling to OUT within 1% of final, 10 mV in                                                                              1.5876 us       at most 3                    met
Trim DAC              trim        ss_cold_high                        Trim DAC span at the OTA input, smaller of the two end codes                                                                             8.4325 mV       at least 8                   met
Trim DAC              trim        ss_cold_high sample 2               Trim DAC span at the OTA input with mismatch, smaller of the two end codes                                                               8.2651 mV       at least 8                   met
Trim DAC              trim        ss_cold_high sample 2               Trim step at the OTA input with mismatch, the window that the offset budget needs                                                        0.26283 mV      at least 0.26, at most 0.28  met
Trim DAC              trim        ss_cold_high sample 2               Trim DAC mid-scale DNL with mismatch                                                                                                     0.043959 LSB    at most 0.1                  met
Trim DAC              trim        ss_cold_high                        Trim step at the OTA input, nominal sample                                                                                               0.26773 mV      at least 0.26, at most 0.28  met
Trim DAC              trim        ss_cold_high                        Trim DAC mid-scale DNL, nominal sample                                                                                                   0.018526 LSB    at most 0.1                  met
Trim DAC              trim        ff_hot_low                          Trim DAC span at the OTA input, smaller of the two end codes                                                                             8.5496 mV       at least 8                   met
Trim DAC              trim        ff_hot_low sample 2                 Trim DAC span at the OTA input with mismatch, smaller of the two end codes                                                               8.3518 mV       at least 8                   met
Trim DAC              trim        ff_hot_low sample 2                 Trim step at the OTA input with mismatch, the window that the offset budget needs                                                        0.26728 mV      at least 0.26, at most 0.28  met
Trim DAC              trim        ff_hot_low sample 1                 Trim DAC mid-scale DNL with mismatch                                                                                                     0.050081 LSB    at most 0.1                  met
Trim DAC              trim        ff_hot_low                          Trim step at the OTA input, nominal sample                                                                                               0.27257 mV      at least 0.26, at most 0.28  met
Trim DAC              trim        ff_hot_low                          Trim DAC mid-scale DNL, nominal sample                                                                                                   0.019683 LSB    at most 0.1                  met
Trim DAC              trim        ss_passives_fast                    Trim DAC span at the OTA input, smaller of the two end codes                                                                             8.497 mV        at least 8                   met
Trim DAC              trim        ss_passives_fast sample 2           Trim DAC span at the OTA input with mismatch, smaller of the two end codes                                                               8.3492 mV       at least 8                   met
Trim DAC              trim        ss_passives_fast sample 2           Trim step at the OTA input with mismatch, the window that the offset budget needs                                                        0.2651 mV       at least 0.26, at most 0.28  met
Trim DAC              trim        ss_passives_fast sample 1           Trim DAC mid-scale DNL with mismatch                                                                                                     0.062459 LSB    at most 0.1                  met
Trim DAC              trim        ss_passives_fast                    Trim step at the OTA input, nominal sample                                                                                               0.26978 mV      at least 0.26, at most 0.28  met
Trim DAC              trim        ss_passives_fast                    Trim DAC mid-scale DNL, nominal sample                                                                                                   0.033427 LSB    at most 0.1                  met
Trim DAC              trim        ff_passives_slow                    Trim DAC span at the OTA input, smaller of the two end codes                                                                             8.3994 mV       at least 8                   met
Trim DAC              trim        ff_passives_slow sample 2           Trim DAC span at the OTA input with mismatch, smaller of the two end codes                                                               8.2475 mV       at least 8                   met
Trim DAC              trim        ff_passives_slow sample 2           Trim step at the OTA input with mismatch, the window that the offset budget needs                                                        0.26228 mV      at least 0.26, at most 0.28  met
Trim DAC              trim        ff_passives_slow sample 1           Trim DAC mid-scale DNL with mismatch                                                                                                     0.040192 LSB    at most 0.1                  met
Trim DAC              trim        ff_passives_slow                    Trim step at the OTA input, nominal sample                                                                                               0.26685 mV      at least 0.26, at most 0.28  met
Trim DAC              trim        ff_passives_slow                    Trim DAC mid-scale DNL, nominal sample                                                                                                   0.01472 LSB     at most 0.1                  met
Network               transfer    ss_cold_high sample 2               Gain, slope of OUT from 2 mV to 18 mV in                                                                                                 19.943 V/V      at least 19.7, at most 20.3  met
Network               transfer    ss_cold_high vdd=1.08 sample 2      Gain, slope of OUT from 2 mV to 18 mV in, at 1.08 V and at 1.32 V, mismatch samples                                                      19.922 V/V      at least 19.7, at most 20.3  met
Network               transfer    ss_cold_high vdd=1.08               Gain, slope of OUT from 2 mV to 18 mV in, at 1.08 V and at 1.32 V, nominal sample                                                        19.933 V/V      at least 19.7, at most 20.3  met
Network               transfer    ss_cold_high                        Gain, slope of OUT from 2 mV to 18 mV in, nominal sample                                                                                 19.952 V/V      at least 19.7, at most 20.3  met
Network               transfer    ff_hot_low sample 2                 Gain, slope of OUT from 2 mV to 18 mV in                                                                                                 19.865 V/V      at least 19.7, at most 20.3  met
Network               transfer    ff_hot_low vdd=1.08 sample 2        Gain, slope of OUT from 2 mV to 18 mV in, at 1.08 V and at 1.32 V, mismatch samples                                                      19.865 V/V      at least 19.7, at most 20.3  met
Network               transfer    ff_hot_low vdd=1.08                 Gain, slope of OUT from 2 mV to 18 mV in, at 1.08 V and at 1.32 V, nominal sample                                                        19.853 V/V      at least 19.7, at most 20.3  met
Network               transfer    ff_hot_low                          Gain, slope of OUT from 2 mV to 18 mV in, nominal sample                                                                                 19.853 V/V      at least 19.7, at most 20.3  met
Network               transfer    ss_passives_fast sample 2           Gain, slope of OUT from 2 mV to 18 mV in                                                                                                 19.901 V/V      at least 19.7, at most 20.3  met
Network               transfer    ss_passives_fast vdd=1.08 sample 2  Gain, slope of OUT from 2 mV to 18 mV in, at 1.08 V and at 1.32 V, mismatch samples                                                      19.901 V/V      at least 19.7, at most 20.3  met
Network               transfer    ss_passives_fast vdd=1.08           Gain, slope of OUT from 2 mV to 18 mV in, at 1.08 V and at 1.32 V, nominal sample                                                        19.912 V/V      at least 19.7, at most 20.3  met
Network               transfer    ss_passives_fast                    Gain, slope of OUT from 2 mV to 18 mV in, nominal sample                                                                                 19.912 V/V      at least 19.7, at most 20.3  met
Network               transfer    ff_passives_slow sample 2           Gain, slope of OUT from 2 mV to 18 mV in                                                                                                 19.925 V/V      at least 19.7, at most 20.3  met
Network               transfer    ff_passives_slow vdd=1.08 sample 2  Gain, slope of OUT from 2 mV to 18 mV in, at 1.08 V and at 1.32 V, mismatch samples                                                      19.901 V/V      at least 19.7, at most 20.3  met
Network               transfer    ff_passives_slow vdd=1.08           Gain, slope of OUT from 2 mV to 18 mV in, at 1.08 V and at 1.32 V, nominal sample                                                        19.898 V/V      at least 19.7, at most 20.3  met
Network               transfer    ff_passives_slow                    Gain, slope of OUT from 2 mV to 18 mV in, nominal sample                                                                                 19.926 V/V      at least 19.7, at most 20.3  met
Comparator            comparator  ss_cold_high                        Comparator decision time, 1 mV beyond its offset, both directions                                                                        4.796 ns        at most 100                  met
Comparator            comparator  ss_cold_high sample 1               Comparator input offset with mismatch, three times the 1.5 mV sigma budget                                                               -1.4067 mV      at least -4.5, at most 4.5   met
Comparator            comparator  ss_cold_high                        Comparator supply current late in evaluation and in precharge, leakage only, where a standing bias path would show as microamps          0.0013321 uA    at most 0.5                  met
Comparator            comparator  ss_cold_high                        Comparator input offset, nominal sample                                                                                                  -0.00048828 mV  at least -4.5, at most 4.5   met
Comparator            comparator  ff_hot_low                          Comparator decision time, 1 mV beyond its offset, both directions                                                                        6.511 ns        at most 100                  met
Comparator            comparator  ff_hot_low sample 1                 Comparator input offset with mismatch, three times the 1.5 mV sigma budget                                                               -2.5171 mV      at least -4.5, at most 4.5   met
Comparator            comparator  ff_hot_low                          Comparator supply current late in evaluation and in precharge, leakage only, where a standing bias path would show as microamps          0.13414 uA      at most 0.5                  met
Comparator            comparator  ff_hot_low                          Comparator input offset, nominal sample                                                                                                  -0.01123 mV     at least -4.5, at most 4.5   met
Comparator            comparator  ss_passives_fast                    Comparator decision time, 1 mV beyond its offset, both directions                                                                        7.279 ns        at most 100                  met
Comparator            comparator  ss_passives_fast sample 1           Comparator input offset with mismatch, three times the 1.5 mV sigma budget                                                               -1.1382 mV      at least -4.5, at most 4.5   met
Comparator            comparator  ss_passives_fast                    Comparator supply current late in evaluation and in precharge, leakage only, where a standing bias path would show as microamps          0.00067347 uA   at most 0.5                  met
Comparator            comparator  ss_passives_fast                    Comparator input offset, nominal sample                                                                                                  -0.01123 mV     at least -4.5, at most 4.5   met
Comparator            comparator  ff_passives_slow                    Comparator decision time, 1 mV beyond its offset, both directions                                                                        5.064 ns        at most 100                  met
Comparator            comparator  ff_passives_slow sample 1           Comparator input offset with mismatch, three times the 1.5 mV sigma budget                                                               -2.7769 mV      at least -4.5, at most 4.5   met
Comparator            comparator  ff_passives_slow                    Comparator supply current late in evaluation and in precharge, leakage only, where a standing bias path would show as microamps          0.1618 uA       at most 0.5                  met
Comparator            comparator  ff_passives_slow                    Comparator input offset, nominal sample                                                                                                  -0.00048828 mV  at least -4.5, at most 4.5   met
Comparator            comparator  sf_cold                             Comparator decision time, 1 mV beyond its offset, both directions                                                                        6.128 ns        at most 100                  met
Comparator            comparator  sf_cold sample 1                    Comparator input offset with mismatch, three times the 1.5 mV sigma budget                                                               -1.3677 mV      at least -4.5, at most 4.5   met
Comparator            comparator  sf_cold                             Comparator supply current late in evaluation and in precharge, leakage only, where a standing bias path would show as microamps          0.0017874 uA    at most 0.5                  met
Comparator            comparator  sf_cold                             Comparator input offset, nominal sample                                                                                                  -0.0024414 mV   at least -4.5, at most 4.5   met
Comparator            comparator  fs_cold                             Comparator decision time, 1 mV beyond its offset, both directions                                                                        6.276 ns        at most 100                  met
Comparator            comparator  fs_cold sample 1                    Comparator input offset with mismatch, three times the 1.5 mV sigma budget                                                               -1.3677 mV      at least -4.5, at most 4.5   met
Comparator            comparator  fs_cold                             Comparator supply current late in evaluation and in precharge, leakage only, where a standing bias path would show as microamps          0.0023318 uA    at most 0.5                  met
Comparator            comparator  fs_cold                             Comparator input offset, nominal sample                                                                                                  -0.0043945 mV   at least -4.5, at most 4.5   met
Comparator            comparator  sf_hot                              Comparator decision time, 1 mV beyond its offset, both directions                                                                        5.379 ns        at most 100                  met
Comparator            comparator  sf_hot sample 1                     Comparator input offset with mismatch, three times the 1.5 mV sigma budget                                                               -2.2437 mV      at least -4.5, at most 4.5   met
Comparator            comparator  sf_hot                              Comparator supply current late in evaluation and in precharge, leakage only, where a standing bias path would show as microamps          0.034801 uA     at most 0.5                  met
Comparator            comparator  sf_hot                              Comparator input offset, nominal sample                                                                                                  -0.0024414 mV   at least -4.5, at most 4.5   met
Comparator            comparator  fs_hot                              Comparator decision time, 1 mV beyond its offset, both directions                                                                        5.354 ns        at most 100                  met
Comparator            comparator  fs_hot sample 1                     Comparator input offset with mismatch, three times the 1.5 mV sigma budget                                                               -2.3931 mV      at least -4.5, at most 4.5   met
Comparator            comparator  fs_hot                              Comparator supply current late in evaluation and in precharge, leakage only, where a standing bias path would show as microamps          0.073293 uA     at most 0.5                  met
Comparator            comparator  fs_hot                              Comparator input offset, nominal sample                                                                                                  -0.003418 mV    at least -4.5, at most 4.5   met
Calibration switches  calswitch   ss_cold_high                        OPEN falling after the comparator strobe, above the 100 ns decision and early enough for the loop to recover before the next trial code  210.78 ns       at least 100, at most 300    met
Calibration switches  calswitch   ss_cold_high                        On resistance of S_P, the 0.1% share of the gain error against R1                                                                        5.417 ohm       at most 10                   met
Calibration switches  calswitch   ff_hot_low                          OPEN falling after the comparator strobe, above the 100 ns decision and early enough for the loop to recover before the next trial code  129.37 ns       at least 100, at most 300    met
Calibration switches  calswitch   ff_hot_low                          On resistance of S_P, the 0.1% share of the gain error against R1                                                                        8.1911 ohm      at most 10                   met
Calibration switches  calswitch   ss_passives_fast                    OPEN falling after the comparator strobe, above the 100 ns decision and early enough for the loop to recover before the next trial code  169.99 ns       at least 100, at most 300    met
Calibration switches  calswitch   ss_passives_fast                    On resistance of S_P, the 0.1% share of the gain error against R1                                                                        7.5918 ohm      at most 10                   met
Calibration switches  calswitch   ff_passives_slow                    OPEN falling after the comparator strobe, above the 100 ns decision and early enough for the loop to recover before the next trial code  178.98 ns       at least 100, at most 300    met
Calibration switches  calswitch   ff_passives_slow                    On resistance of S_P, the 0.1% share of the gain error against R1                                                                        6.6384 ohm      at most 10                   met
Whole front end       calibrate   ss_cold_high sample 2               Input offset after calibration, whole circuit with the SAR logic                                                                         31.916 uV       at most 250                  met
Whole front end       calibrate   ss_cold_high                        DONE after the start of a 1 us supply ramp with PD low, whole circuit with the SAR logic                                                 14.502 us       at most 20                   met
Whole front end       calibrate   ss_cold_high                        OUT error against 20 x 10 mV + VREF after calibration, typical corner                                                                    0.31612 mV      at most 8                    met
Whole front end       calibrate   ss_cold_high                        OUT error against 20 x 10 mV + VREF after calibration, every corner                                                                      0.31612 mV      at most 8                    met
Whole front end       calibrate   ss_cold_high                        Input offset after calibration, whole circuit with the SAR logic, nominal sample                                                         44.221 uV       at most 250                  met
Whole front end       calibrate   ff_hot_low sample 1                 Input offset after calibration, whole circuit with the SAR logic                                                                         83.136 uV       at most 250                  met
Whole front end       calibrate   ff_hot_low                          DONE after the start of a 1 us supply ramp with PD low, whole circuit with the SAR logic                                                 14.502 us       at most 20                   met
Whole front end       calibrate   ff_hot_low                          OUT error against 20 x 10 mV + VREF after calibration, typical corner                                                                    0.25722 mV      at most 8                    met
Whole front end       calibrate   ff_hot_low                          OUT error against 20 x 10 mV + VREF after calibration, every corner                                                                      0.25722 mV      at most 8                    met
Whole front end       calibrate   ff_hot_low                          Input offset after calibration, whole circuit with the SAR logic, nominal sample                                                         63.961 uV       at most 250                  met
Whole front end       calibrate   ss_passives_fast sample 2           Input offset after calibration, whole circuit with the SAR logic                                                                         93.104 uV       at most 250                  met
Whole front end       calibrate   ss_passives_fast                    DONE after the start of a 1 us supply ramp with PD low, whole circuit with the SAR logic                                                 14.503 us       at most 20                   met
Whole front end       calibrate   ss_passives_fast                    OUT error against 20 x 10 mV + VREF after calibration, typical corner                                                                    0.72675 mV      at most 8                    met
Whole front end       calibrate   ss_passives_fast                    OUT error against 20 x 10 mV + VREF after calibration, every corner                                                                      0.72675 mV      at most 8                    met
Whole front end       calibrate   ss_passives_fast                    Input offset after calibration, whole circuit with the SAR logic, nominal sample                                                         9.0781 uV       at most 250                  met
Whole front end       calibrate   ff_passives_slow sample 1           Input offset after calibration, whole circuit with the SAR logic                                                                         29.644 uV       at most 250                  met
Whole front end       calibrate   ff_passives_slow                    DONE after the start of a 1 us supply ramp with PD low, whole circuit with the SAR logic                                                 14.502 us       at most 20                   met
Whole front end       calibrate   ff_passives_slow                    OUT error against 20 x 10 mV + VREF after calibration, typical corner                                                                    0.79416 mV      at most 8                    met
Whole front end       calibrate   ff_passives_slow                    OUT error against 20 x 10 mV + VREF after calibration, every corner                                                                      0.79416 mV      at most 8                    met
Whole front end       calibrate   ff_passives_slow                    Input offset after calibration, whole circuit with the SAR logic, nominal sample                                                         79.677 uV       at most 250                  met
====================  ==========  ==================================  =======================================================================================================================================  ==============  ===========================  ===
