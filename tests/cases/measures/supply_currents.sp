Supply: 133 uA before tpd, then 1.0 uA from VDD and 0.2 uA from VREF, DONE at 14.5 us
.param vdd=1.2 tpd=22u tend=28u
Vsupply vdd 0 {vdd}
Bload vdd 0 I = pwl(time, 0, 133u, 22u, 133u, 22.01u, 1.0u, 30u, 1.0u)
Vreference vref 0 0.3
Bref vref 0 I = pwl(time, 0, 40u, 22u, 40u, 22.01u, 0.2u, 30u, 0.2u)
Vdone done 0 pwl(0 0 14.5u 0 14.51u {vdd})
.tran 5n {tend} 0 5n
.include ../../../benches/measure/supply.inc
.end
