Calibrate: OUT 1 mV high at 10 mV, offset +100 uV after tzero, DONE at 14.5 us, code 60
.param vdd=1.2 tzero=22u tend=26u
Vout out 0 pwl(0 0 15u 0.501 {tzero} 0.501 {tzero+10n} 0.302)
Vsensep sensep 0 0.0102
Vsensen sensen 0 0.0002
Vvref vref 0 0.3
Vdone done 0 pwl(0 0 14.5u 0 14.51u {vdd})
Vtrim5 trim5 0 {vdd}
Vtrim4 trim4 0 {vdd}
Vtrim3 trim3 0 {vdd}
Vtrim2 trim2 0 {vdd}
Vtrim1 trim1 0 0
Vtrim0 trim0 0 0
.tran 5n {tend} 0 5n
.include ../../../benches/measure/calibrate.inc
.end
