PD pulse: cut 100 ns into bit 5's integrate cycle, search started again at 6.5 us, DONE at 17.5 us
.param vdd=1.2 tzero=25u tend=29u
Vpd pd 0 pwl(0 0 3.6u 0 3.601u {vdd} 3.9u {vdd} 3.901u 0)
Vopen open 0 pwl(0 0 3.5u 0 3.501u {vdd} 3.6u {vdd} 3.601u 0 6.5u 0 6.501u {vdd} 7.5u {vdd} 7.501u 0)
Vout out 0 pwl(0 0 18u 0.501 {tzero} 0.501 {tzero+10n} 0.302)
Vsensep sensep 0 0.0102
Vsensen sensen 0 0.0002
Vvref vref 0 0.3
Vdone done 0 pwl(0 0 17.5u 0 17.51u {vdd})
Vtrim5 trim5 0 {vdd}
Vtrim4 trim4 0 0
Vtrim3 trim3 0 0
Vtrim2 trim2 0 0
Vtrim1 trim1 0 0
Vtrim0 trim0 0 0
.tran 5n {tend} 0 5n
.include ../../../benches/measure/calibrate.inc
.include ../../../benches/measure/pd_pulse.inc
.end
