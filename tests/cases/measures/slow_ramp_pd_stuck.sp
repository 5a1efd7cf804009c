Slow ramp: PD never falls
.param vdd=1.2 tzero=111u tend=115u
Vsupply vdd 0 pwl(0 0 100u 1.2)
Vrstn rstn 0 pwl(0 0 60u 0 60.01u 0.72 100u 1.2)
Vpd pd 0 pwl(0 0 100u 1.2)
Vout out 0 0.3
Vsensep sensep 0 0.0102
Vsensen sensen 0 0.0002
Vvref vref 0 0.3
Vdone done 0 pwl(0 0 104.5u 0 104.51u {vdd})
Vtrim5 trim5 0 {vdd}
Vtrim4 trim4 0 0
Vtrim3 trim3 0 0
Vtrim2 trim2 0 0
Vtrim1 trim1 0 0
Vtrim0 trim0 0 0
.tran 5n {tend} 0 5n
.include ../../../benches/measure/calibrate.inc
.include ../../../benches/measure/slow_ramp.inc
.end
