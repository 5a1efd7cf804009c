* DONE, output error with the shunt at vin_cal and offset after tzero
.meas tran done_s when v(done)={0.5*vdd} rise=1
.meas tran out_signal avg v(out) from={tzero-0.5u} to={tzero-0.1u}
.meas tran sense_p avg v(sensep) from={tzero-0.5u} to={tzero-0.1u}
.meas tran sense_n avg v(sensen) from={tzero-0.5u} to={tzero-0.1u}
.meas tran out_zero avg v(out) from={tend-0.5u} to={tend-0.1u}
.meas tran vref_pin avg v(vref) from={tend-0.5u} to={tend-0.1u}

.meas tran done_us param='done_s * 1e6'
.meas tran out_error_mv param='abs(out_signal - (20 * (sense_p - sense_n) + vref_pin)) * 1000'
.meas tran offset_uv param='abs(out_zero - vref_pin) / 20 * 1e6'
.meas tran offset_signed_uv param='(out_zero - vref_pin) / 20 * 1e6'

* final code, each bit read as a whole number of vdd
.meas tran bit5 find v(trim5) at={tend-0.1u}
.meas tran bit4 find v(trim4) at={tend-0.1u}
.meas tran bit3 find v(trim3) at={tend-0.1u}
.meas tran bit2 find v(trim2) at={tend-0.1u}
.meas tran bit1 find v(trim1) at={tend-0.1u}
.meas tran bit0 find v(trim0) at={tend-0.1u}
.meas tran code param='floor((32 * bit5 + 16 * bit4 + 8 * bit3 + 4 * bit2 + 2 * bit1 + bit0) / vdd + 0.5)'
