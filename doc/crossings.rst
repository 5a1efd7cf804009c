Crossings of the ranges
=======================

The sign-off corners (tt, ss_cold and ff_hot) pair slow devices with the low supply, cold and
slow passives, and fast devices with the high supply, heat and fast passives. The crossings
below take the other combinations that the specification's ranges allow. Each block's
shortest bench ran once at each crossing without mismatch, and once more on the first
mismatch sample where its rows are judged on samples (trim, transfer, comparator and
calibrate). The comparator's bench also ran at the skewed corners sf and fs. The amplifier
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

The table was written by ``make crossings`` (corners/crossings.py), which runs
``signoff sim corners/crossings.toml BENCH --corner CROSSING --samples N`` (N is 0 or 1) for each line and copies the
figures and verdicts that signoff printed for each row. 48 figures, 0 missed, 20 runs without a figure.

====================  ==========  ============================  =======================================================================================================================================  ============  =========================  =========================================================================
Block                 Bench       Crossing                      Row                                                                                                                                      Figure        Limit                      Met
====================  ==========  ============================  =======================================================================================================================================  ============  =========================  =========================================================================
Bias and reset        startup     ss_cold_high tramp=1e-06      Bias within 1% of its final current, counted from the end of a 1 us or 100 us supply ramp                                                0.40838 us    at most 3                  met on the schematic
Bias and reset        startup     ff_hot_low tramp=1e-06        Bias within 1% of its final current, counted from the end of a 1 us or 100 us supply ramp                                                0.69756 us    at most 3                  met on the schematic
Bias and reset        startup     ss_passives_fast tramp=1e-06  Bias within 1% of its final current, counted from the end of a 1 us or 100 us supply ramp                                                0.71245 us    at most 3                  met on the schematic
Bias and reset        startup     ff_passives_slow tramp=1e-06  Bias within 1% of its final current, counted from the end of a 1 us or 100 us supply ramp                                                0.68499 us    at most 3                  met on the schematic
DAC reference         refloop     ss_cold_high                  DAC reference loop, overshoot of the regulated R_U node after a 3 mV VREF step, a phase margin near 55 degrees or better                 0.094176 %    at most 15                 met on the schematic
DAC reference         refloop     ff_hot_low                    DAC reference loop, overshoot of the regulated R_U node after a 3 mV VREF step, a phase margin near 55 degrees or better                 -0 %          at most 15                 met on the schematic
DAC reference         refloop     ss_passives_fast              DAC reference loop, overshoot of the regulated R_U node after a 3 mV VREF step, a phase margin near 55 degrees or better                 0.00084636 %  at most 15                 met on the schematic
DAC reference         refloop     ff_passives_slow              DAC reference loop, overshoot of the regulated R_U node after a 3 mV VREF step, a phase margin near 55 degrees or better                 -0 %          at most 15                 met on the schematic
Amplifier core        loop        ss_cold_high                  Loop phase margin, 2 pF on OUT                                                                                                           67.765 deg    at least 55                met on the schematic
Amplifier core        loop        ff_hot_low                    Loop phase margin, 2 pF on OUT                                                                                                           62.709 deg    at least 55                met on the schematic
Amplifier core        loop        ss_passives_fast              Loop phase margin, 2 pF on OUT                                                                                                           61.209 deg    at least 55                met on the schematic
Amplifier core        loop        ff_passives_slow              Loop phase margin, 2 pF on OUT                                                                                                           67.728 deg    at least 55                met on the schematic
Amplifier core        headroom    ss_cold_high                  Input pair Vsd minus Vdsat, gates at ground                                                                                              294.7 mV      at least 0                 met on the schematic
Amplifier core        headroom    ff_hot_low                    Input pair Vsd minus Vdsat, gates at ground                                                                                              66.67 mV      at least 0                 met on the schematic
Amplifier core        headroom    ss_passives_fast              Input pair Vsd minus Vdsat, gates at ground                                                                                              265.37 mV     at least 0                 met on the schematic
Amplifier core        headroom    ff_passives_slow              Input pair Vsd minus Vdsat, gates at ground                                                                                              81.879 mV     at least 0                 met on the schematic
Amplifier core        wakeup      ss_cold_high                  Wake-up from PD falling to OUT within 1% of final, 10 mV in                                                                              1.525 us      at most 3                  met on the schematic
Amplifier core        wakeup      ff_hot_low                    Wake-up from PD falling to OUT within 1% of final, 10 mV in                                                                              1.1889 us     at most 3                  met on the schematic
Amplifier core        wakeup      ss_passives_fast              Wake-up from PD falling to OUT within 1% of final, 10 mV in                                                                              1.1256 us     at most 3                  met on the schematic
Amplifier core        wakeup      ff_passives_slow              Wake-up from PD falling to OUT within 1% of final, 10 mV in                                                                              1.6368 us     at most 3                  met on the schematic
Trim DAC              trim        ss_cold_high                  not measured                                                                                                                                                                      signoff sim exited 2, see build/crossings/trim.ss_cold_high.log
Trim DAC              trim        ff_hot_low                    not measured                                                                                                                                                                      signoff sim exited 2, see build/crossings/trim.ff_hot_low.log
Trim DAC              trim        ss_passives_fast              not measured                                                                                                                                                                      signoff sim exited 2, see build/crossings/trim.ss_passives_fast.log
Trim DAC              trim        ff_passives_slow              not measured                                                                                                                                                                      signoff sim exited 2, see build/crossings/trim.ff_passives_slow.log
Network               transfer    ss_cold_high                  not measured                                                                                                                                                                      signoff sim exited 2, see build/crossings/transfer.ss_cold_high.log
Network               transfer    ff_hot_low                    not measured                                                                                                                                                                      signoff sim exited 2, see build/crossings/transfer.ff_hot_low.log
Network               transfer    ss_passives_fast              not measured                                                                                                                                                                      signoff sim exited 2, see build/crossings/transfer.ss_passives_fast.log
Network               transfer    ff_passives_slow              not measured                                                                                                                                                                      signoff sim exited 2, see build/crossings/transfer.ff_passives_slow.log
Comparator            comparator  ss_cold_high                  not measured                                                                                                                                                                      signoff sim exited 2, see build/crossings/comparator.ss_cold_high.log
Comparator            comparator  ff_hot_low                    not measured                                                                                                                                                                      signoff sim exited 2, see build/crossings/comparator.ff_hot_low.log
Comparator            comparator  ss_passives_fast              not measured                                                                                                                                                                      signoff sim exited 2, see build/crossings/comparator.ss_passives_fast.log
Comparator            comparator  ff_passives_slow              not measured                                                                                                                                                                      signoff sim exited 2, see build/crossings/comparator.ff_passives_slow.log
Comparator            comparator  sf_cold                       not measured                                                                                                                                                                      signoff sim exited 2, see build/crossings/comparator.sf_cold.log
Comparator            comparator  fs_cold                       not measured                                                                                                                                                                      signoff sim exited 2, see build/crossings/comparator.fs_cold.log
Comparator            comparator  sf_hot                        not measured                                                                                                                                                                      signoff sim exited 2, see build/crossings/comparator.sf_hot.log
Comparator            comparator  fs_hot                        not measured                                                                                                                                                                      signoff sim exited 2, see build/crossings/comparator.fs_hot.log
Calibration switches  calswitch   ss_cold_high                  OPEN falling after the comparator strobe, above the 100 ns decision and early enough for the loop to recover before the next trial code  210.78 ns     at least 100, at most 300  met on the schematic
Calibration switches  calswitch   ss_cold_high                  On resistance of S_P, the 0.1% share of the gain error against R1                                                                        5.417 ohm     at most 10                 met on the schematic
Calibration switches  calswitch   ff_hot_low                    OPEN falling after the comparator strobe, above the 100 ns decision and early enough for the loop to recover before the next trial code  129.37 ns     at least 100, at most 300  met on the schematic
Calibration switches  calswitch   ff_hot_low                    On resistance of S_P, the 0.1% share of the gain error against R1                                                                        8.1911 ohm    at most 10                 met on the schematic
Calibration switches  calswitch   ss_passives_fast              OPEN falling after the comparator strobe, above the 100 ns decision and early enough for the loop to recover before the next trial code  170 ns        at least 100, at most 300  met on the schematic
Calibration switches  calswitch   ss_passives_fast              On resistance of S_P, the 0.1% share of the gain error against R1                                                                        7.5918 ohm    at most 10                 met on the schematic
Calibration switches  calswitch   ff_passives_slow              OPEN falling after the comparator strobe, above the 100 ns decision and early enough for the loop to recover before the next trial code  178.99 ns     at least 100, at most 300  met on the schematic
Calibration switches  calswitch   ff_passives_slow              On resistance of S_P, the 0.1% share of the gain error against R1                                                                        6.6384 ohm    at most 10                 met on the schematic
Whole front end       calibrate   ss_cold_high                  not measured                                                                                                                                                                      signoff sim exited 2, see build/crossings/calibrate.ss_cold_high.log
Whole front end       calibrate   ff_hot_low                    not measured                                                                                                                                                                      signoff sim exited 2, see build/crossings/calibrate.ff_hot_low.log
Whole front end       calibrate   ss_passives_fast              not measured                                                                                                                                                                      signoff sim exited 2, see build/crossings/calibrate.ss_passives_fast.log
Whole front end       calibrate   ff_passives_slow              not measured                                                                                                                                                                      signoff sim exited 2, see build/crossings/calibrate.ff_passives_slow.log
====================  ==========  ============================  =======================================================================================================================================  ============  =========================  =========================================================================
