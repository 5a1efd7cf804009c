Model parameters and DC transfer of the front end, one mismatch sample
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/circuits/sense_afe.spice
* dc_bench.py fills in the include paths and runs the deck in $SIGNOFF_DIR.

* Board: supply, reference, shunt and ADC load
Vsupply vdd 0 {vdd}
Vreference vref_source 0 0.3
Rreference vref_source vref 10
Vshunt shunt_hi 0 dc 0 ac 1
Rshunt_p shunt_hi sensep 1
Rshunt_n 0 sensen 1
Xadc out 0 cap_cmim w=36.5u l=36.5u
Xcmp_load cmp_load cmp vdd 0 sg13g2_inv_1
Xrstn_load rstn_load rstn vdd 0 sg13g2_inv_1

* Code and control pins from sources, through kit buffers
* PD is low in every operating point and high at the start of the transient, because a
* source with both a dc value and a pwl uses the first in op, dc and ac analyses.
Vcode5 code5 0 0
Vcode4 code4 0 0
Vcode3 code3 0 0
Vcode2 code2 0 0
Vcode1 code1 0 0
Vcode0 code0 0 0
Vhalf half_source 0 0
Vcal cal_source 0 0
Vopen open_source 0 0
Vclock clock_source 0 0
Vpd pd_source 0 dc 0 pwl(0 {vdd} 200n {vdd} 202n 0)
Xbuf5 trim5 code5 vdd 0 sg13g2_buf_1
Xbuf4 trim4 code4 vdd 0 sg13g2_buf_1
Xbuf3 trim3 code3 vdd 0 sg13g2_buf_1
Xbuf2 trim2 code2 vdd 0 sg13g2_buf_1
Xbuf1 trim1 code1 vdd 0 sg13g2_buf_1
Xbuf0 trim0 code0 vdd 0 sg13g2_buf_1
Xbuf_half half half_source vdd 0 sg13g2_buf_1
Xbuf_cal cal cal_source vdd 0 sg13g2_buf_1
Xbuf_open open open_source vdd 0 sg13g2_buf_1
Xbuf_clock cmpclk clock_source vdd 0 sg13g2_buf_1
Xbuf_pd pd pd_source vdd 0 sg13g2_buf_1

Xdut vdd 0 vref sensep sensen pd out trim5 trim4 trim3 trim2 trim1 trim0 half cal open cmpclk cmp rstn sense_afe

* Every step prints its node voltages under a "step NAME" line or writes a table, and
* dc_bench.py does the arithmetic. Only sources change between steps, so every figure comes
* from one sample.
.control
set num_threads=1
set numdgt=12
set wr_singlescale
set wr_vecnames
option noinit

* Source stepping alone finds an operating point in a third of the iterations of the
* default dynamic gmin stepping, which fails here before source stepping takes over. Where
* source stepping fails too, the transient fallback can land on a state that is not the
* circuit's (OUT at ground, one S_G off), so every closed-loop point is checked and found
* again with gmin stepping when it is off.
option gminsteps=0
save v(vref) v(sensep) v(sensen) v(out) v(pd) v(xdut.inp) v(xdut.inn) v(xdut.tapp) v(xdut.tapn)
let high = @vsupply[dc]

* normal mode at code 33, next to the compared codes: network, gain and its offset at
* the OTA input from 0 mV and 20 mV
alter vcode5 dc = high
alter vcode0 dc = high
dc vshunt 0 0.02 0.02
let settled = vecmax(abs(v(xdut.inp) - v(xdut.inn))) lt 0.03 and vecmin(v(out)) gt 0.05 and vecmax(v(out)) lt high - 0.05
if not settled
  echo "retry normal"
  option gminsteps=1
  dc vshunt 0 0.02 0.02
  option gminsteps=0
end
wrdata normal_33 v(vref) v(sensep) v(sensen) v(out) v(xdut.inp) v(xdut.inn)
echo "step normal"

* closed-loop bandwidth at 0 mV, and the small-signal gain there for the record
ac dec 20 10 100meg
let settled = abs(abs(v(out)[0] / (v(sensep)[0] - v(sensen)[0])) - 20) lt 1
if not settled
  echo "retry ac"
  option gminsteps=1
  ac dec 20 10 100meg
  option gminsteps=0
end
wrdata ac.txt v(out) v(xdut.inp) v(xdut.inn) v(sensep) v(sensen)
echo "step ac"

* calibration, loop closed: offset, then each bit and HALF alone
* With the second core these operating points failed at ff_hot on one sample, each at another
* code depending on what ran before it, and all converged when they ran first. So each starts
* from a reset, which keeps the sample but drops the sources' values and the options.
foreach code 0 1 2 4 8 16 32 64
  reset
  option noinit
  option gminsteps=0
  alter vcal dc = high
  let bits = $code
  foreach source vcode0 vcode1 vcode2 vcode3 vcode4 vcode5 vhalf
    let level = high * (floor(bits / 2) * 2 ne bits)
    alter $source dc = level
    let bits = floor(bits / 2)
  end
  op
  let settled = abs(v(xdut.inp) - v(xdut.inn)) lt 0.03 and v(out) gt 0.05 and v(out) lt high - 0.05
  if not settled
    echo "retry cal_$code"
    option gminsteps=1
    op
    option gminsteps=0
  end
  echo "step cal_$code"
  print v(vref) v(out) v(xdut.inp) v(xdut.inn) v(xdut.tapp) v(xdut.tapn)
end

* calibration, loop open: OUT at either rail
* The same wrong state shows here as OUT at ground with the + tap at VREF, which the rail test
* alone let pass, so the tap must sit near ground and OUT on the rail that the code sets.
* Source stepping alone failed at code 63 on the resized first stage (tt, one sample), and
* found the point after spice3 gmin stepping, so these two points take both.
foreach code 0 63
  reset
  option noinit
  option gminsteps=10
  alter vcal dc = high
  alter vopen dc = high
  let bits = $code
  foreach source vcode0 vcode1 vcode2 vcode3 vcode4 vcode5 vhalf
    let level = high * (floor(bits / 2) * 2 ne bits)
    alter $source dc = level
    let bits = floor(bits / 2)
  end
  op
  if $code eq 0
    let on_rail = v(out) gt (high + v(vref)) / 2
  else
    let on_rail = v(out) lt v(vref) / 4
  end
  let settled = abs(v(xdut.inp) - v(xdut.inn)) lt 0.001 and v(xdut.tapp) lt v(vref) / 4 and on_rail
  if not settled
    echo "retry open_$code"
    option gminsteps=1
    op
    option gminsteps=0
  end
  echo "step open_$code"
  print v(vref) v(out) v(xdut.inp) v(xdut.inn)
end
* compared transfer, normal mode, codes 31 and 32
* On the first stage with wider cascodes, the sweep at code 32 failed at ff_hot on one sample
* when it followed the sweep at code 31, so each sweep starts from a reset as well.
foreach code 31 32
  reset
  option noinit
  option gminsteps=0
  let bits = $code
  foreach source vcode0 vcode1 vcode2 vcode3 vcode4 vcode5 vhalf
    let level = high * (floor(bits / 2) * 2 ne bits)
    alter $source dc = level
    let bits = floor(bits / 2)
  end
  dc vshunt 0 0.02 0.005
  let settled = vecmax(abs(v(xdut.inp) - v(xdut.inn))) lt 0.03 and vecmin(v(out)) gt 0.05 and vecmax(v(out)) lt high - 0.05
  if not settled
    echo "retry transfer_$code"
    option gminsteps=1
    dc vshunt 0 0.02 0.005
    option gminsteps=0
  end
  wrdata transfer_$code v(vref) v(sensep) v(sensen) v(out) v(xdut.inp) v(xdut.inn)
  echo "step transfer_$code"
end

* wake-up at code 32, 10 mV
* After the operating points above, the transient's own operating point failed at ff_hot on
* one sample and left every node at NaN, while the same transient ran alone. The circuit is
* reset first, which keeps the sample, and the sources are set again. The reset also brings
* back ngspice's default gmin stepping, which that operating point needs.
reset
alter vcode5 dc = high
alter vshunt dc = 0.01
tran 1n 5.2u 0 5n
wrdata wake.txt v(out) v(pd)
echo "step wake"

* calibration at code 0 once more: the sample must not have changed
reset
option noinit
option gminsteps=0
alter vcal dc = high
op
let settled = abs(v(xdut.inp) - v(xdut.inn)) lt 0.03 and v(out) gt 0.05 and v(out) lt high - 0.05
if not settled
  echo "retry cal_again"
  option gminsteps=1
  op
  option gminsteps=0
end
echo "step cal_again"
print v(vref) v(out) v(xdut.inp) v(xdut.inn) v(xdut.tapp) v(xdut.tapn)
echo "step end"
.endc
.end
