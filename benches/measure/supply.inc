* Supply current before tpd and in power-down before tend, VDD and VREF together in power-down
.meas tran done_s when v(done)={0.5*vdd} rise=1
.meas tran supply_active avg i(vsupply) from={tpd-2u} to={tpd-0.1u}
.meas tran supply_down avg i(vsupply) from={tend-2u} to={tend-0.1u}
.meas tran reference_down avg i(vreference) from={tend-2u} to={tend-0.1u}

.meas tran active_ua param='abs(supply_active) * 1e6'
.meas tran pd_ua param='(abs(supply_down) + abs(reference_down)) * 1e6'
.meas tran logic_done_us param='done_s * 1e6'
