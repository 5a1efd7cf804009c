Slow ramp: RSTN high while VDD is under 0.3 V, released at 60 us, PD falls at 90 us, DONE at 104.5 us
.param vdd=1.2 tzero=111u tend=115u
Vsupply vdd 0 pwl(0 0 100u 1.2)
Vrstn rstn 0 pwl(0 0 10u 0.12 20u 0 60u 0 60.01u 0.72 100u 1.2)
Vpd pd 0 pwl(0 0 90u 1.08 90.002u 0)
Vout out 0 pwl(0 0 105u 0.501 {tzero} 0.501 {tzero+10n} 0.302)
Vsensep sensep 0 0.0102
Vsensen sensen 0 0.0002
Vvref vref 0 0.3
Vdone done 0 pwl(0 0 104.5u 0 104.51u {vdd})
Vtrim5 trim5 0 {vdd}
Vtrim4 trim4 0 0
Vtrim3 trim3 0 0
Vtrim2 trim2 0 0
Vtrim1 trim1 0 0
Vtrim0 trim0 0 {vdd}
.tran 5n {tend} 0 5n
.include ../../../benches/measure/calibrate.inc
.include ../../../benches/measure/slow_ramp.inc
.end
