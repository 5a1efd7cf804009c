* PD falling, DONE counted from it, and VDD when PD fell
.meas tran pd_fall when v(pd)={0.5*vdd} fall=1
.meas tran vdd_at_pd find v(vdd) when v(pd)={0.5*vdd} fall=1
.meas tran done_from_pd_us param='(done_s - pd_fall) * 1e6'

* Reset release, RSTN above half of VDD. Below 0.3 V no gate conducts, so RSTN is taken as
* low there whatever its level, as in the startup bench.
.meas tran rstn_release when par('(v(vdd) > 0.3) * (v(rstn) - v(vdd) / 2) - 1 + (v(vdd) > 0.3)')=0 rise=1
.meas tran rstn_vdd find v(vdd) when par('(v(vdd) > 0.3) * (v(rstn) - v(vdd) / 2) - 1 + (v(vdd) > 0.3)')=0 rise=1
.meas tran rstn_release_us param='rstn_release * 1e6'
