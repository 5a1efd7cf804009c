# Calibration switches: delay spread, sense switch width and power-down leakage

## Strobe delay spread

The strobe delay discharges 1 pF through a resistor into an inverter. rhigh was ruled out from the kit's corner parameters, without a run: its sheet resistance runs from 1020 to 1700 ohm over bcs and wcs and falls 2300 ppm/K, so the RC alone would move from 0.56 to 1.47 times its typical value between ff_hot and ss_cold, which leaves almost no room inside 100 to 300 ns. rppd (234 to 286 ohm, 170 ppm/K) was used instead. Its first length (460 um) still gave 215 ns at tt, 313 ns at ss_cold and 154 ns at ff_hot, because the inverter's threshold falls relative to the supply at ss_cold and adds about 20% there. At 355 um (180 kOhm) the delay is 170 ns at tt, 248 ns at ss_cold and 121 ns at ff_hot, and 170 to 227 ns at the crossings of transistors against passives and of temperature against supply. The runs were copies of benches/calswitch.sp with the corner sections of each corner.

## Sense switch at slow, hot and low supply

S_P and S_N at 90 um met the 10 ohm limit at ss_cold with 8.4 ohm, but at ss, 1.08 V and 100 C (a crossing of the ranges) they gave 9.98 ohm at 10 mV and about 10.2 ohm at 20 mV, because mobility falls with temperature. They are now 100 um, 7.6 ohm at ss_cold and 9.0 ohm (9.2 ohm at 20 mV) at ss, 1.08 V and 100 C.

## Leakage from VREF in power-down

With S_P, S_N and S_G open in power-down, VREF still drives 144 nA into R4, R3 and the off S_P and S_G at ff_hot, because a 100 um NMOS of 0.13 um leaks about 1.3 nA/um at 100 C with 0.3 V across it. R3A then sits near 0.27 V. Shorter leakage needs a narrower S_P and so more on-resistance, and the 0.13 um length already leaks least (0.2 um leaks 3.9 nA/um and 0.5 um 11 nA/um there). The block's own logic adds 44 nA from VDD at ff_hot.
