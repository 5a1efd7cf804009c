Supply: as supply_currents, with the VREF current flowing back into the source
.param vdd=1.2 tpd=22u tend=28u
Vsupply vdd 0 {vdd}
Bload vdd 0 I = pwl(time, 0, 133u, 22u, 133u, 22.01u, 1.0u, 30u, 1.0u)
Vreference vref 0 0.3
Bref 0 vref I = pwl(time, 0, 40u, 22u, 40u, 22.01u, 0.2u, 30u, 0.2u)
Vdone done 0 pwl(0 0 14.5u 0 14.51u {vdd})
.tran 5n {tend} 0 5n
.include ../../../benches/measure/supply.inc
.end
