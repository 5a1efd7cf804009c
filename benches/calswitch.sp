Calibration switches: on-resistance, strobe delay and power-down leakage
* Power-down first (0 to 5 us), then normal mode with a 100 uA test current through
* S_P and S_N (5.5 to 7.5 us), then CAL with two integrate cycles as the logic makes them.

.param vdd=1.2 vref=0.3 sense=10m

Vdd vdd 0 {vdd}

* Logic drive
Vpd pd 0 PWL(0 {vdd} 5u {vdd} 5.001u 0)
Vcal cal 0 PWL(0 0 8u 0 8.001u {vdd})
Vopen open 0 PWL(0 0 10u 0 10.001u {vdd} 11u {vdd} 11.001u 0 12u 0 12.001u {vdd} 13u {vdd} 13.001u 0)
Vcmpclk cmpclk 0 PWL(0 0 10.5u 0 10.501u {vdd} 11u {vdd} 11.001u 0 12.5u 0 12.501u {vdd} 13u {vdd} 13.001u 0)

* Shunt and VREF
Vsensep sensep_source 0 {sense}
Vsensen sensen_source 0 {sense}
Rsensep sensep_source sensep 0.1
Rsensen sensen_source sensen 0.1
Vvref vref 0 {vref}

* Resistor network as the real one, R1 = R3 = 10 kOhm, R2 = R4 = 200 kOhm
XR1 r1a tapn 0 rhigh w=2u l=14.3u
XR2 tapn out 0 rhigh w=2u l=288u
XR3 r3a tapp 0 rhigh w=2u l=14.3u
XR4 tapp vref 0 rhigh w=2u l=288u
Cout out 0 2p

* OTA inputs
Cinn inn 0 0.5p
Cinp inp 0 0.5p

* On-resistance test current
Itest_p r3a 0 PWL(0 0 5.5u 0 5.51u 100u 7.5u 100u 7.51u 0)
Itest_n r1a 0 PWL(0 0 5.5u 0 5.51u 100u 7.5u 100u 7.51u 0)

Xdut vdd 0 pd cal open cmpclk sensep sensen r1a r3a tapn tapp inn inp calswitch

.csparam supply={vdd}
.tran 2n 14u

.control
set num_threads=1
run

meas tran vref_pd avg i(Vvref) from=4u to=5u
meas tran vdd_pd avg i(Vdd) from=4u to=5u
let pd_leak_na = abs(vref_pd) * 1e9
let pd_vdd_na = abs(vdd_pd) * 1e9

let drop_p_wave = v(sensep) - v(r3a)
let drop_n_wave = v(sensen) - v(r1a)
meas tran drop_p find drop_p_wave at=7u
meas tran drop_n find drop_n_wave at=7u
meas tran current_p find i(Vsensep) at=7u
meas tran current_n find i(Vsensen) at=7u
let s_p_ohm = abs(drop_p / current_p)
let s_n_ohm = abs(drop_n / current_n)

let half = supply / 2
meas tran strobe_1 when v(cmpclk)=half rise=1
meas tran closed_1 when v(xdut.fb_on)=half rise=1 td=10.2u
meas tran strobe_2 when v(cmpclk)=half rise=2
meas tran closed_2 when v(xdut.fb_on)=half rise=1 td=12.2u
let open_delay_ns = (closed_1 - strobe_1) * 1e9
let open_delay_2_ns = (closed_2 - strobe_2) * 1e9

echo "s_p_ohm = $&s_p_ohm"
echo "s_n_ohm = $&s_n_ohm"
echo "open_delay_ns = $&open_delay_ns"
echo "open_delay_2_ns = $&open_delay_2_ns"
echo "pd_leak_na = $&pd_leak_na"
echo "pd_vdd_na = $&pd_vdd_na"
.endc
.end
