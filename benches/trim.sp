Trim DAC span, LSB and mid-scale DNL at the OTA input
.include circuits/sense_afe.spice
.include benches/board.inc

* code bits from sources, through kit buffers
Vcode5 code5 0 0
Vcode4 code4 0 0
Vcode3 code3 0 0
Vcode2 code2 0 0
Vcode1 code1 0 0
Vcode0 code0 0 0
Xbuf5 trim5 code5 vdd 0 sg13g2_buf_1
Xbuf4 trim4 code4 vdd 0 sg13g2_buf_1
Xbuf3 trim3 code3 vdd 0 sg13g2_buf_1
Xbuf2 trim2 code2 vdd 0 sg13g2_buf_1
Xbuf1 trim1 code1 vdd 0 sg13g2_buf_1
Xbuf0 trim0 code0 vdd 0 sg13g2_buf_1
Xlo lo vdd 0 sg13g2_tielo
Xdut vdd 0 vref sensep sensen lo out trim5 trim4 trim3 trim2 trim1 trim0 lo lo lo lo cmp rstn sense_afe

* The offset at the OTA input is (OUT - VREF)/21 with the shunt at 0 mV.
.control
op
let high = v(vdd)
set high = $&high

foreach code 0 31 32 63
  let bits = $code
  foreach source vcode0 vcode1 vcode2 vcode3 vcode4 vcode5
    let level = $high * (floor(bits / 2) * 2 ne bits)
    alter $source dc = $&level
    let bits = floor(bits / 2)
  end
  op
  let offset = (v(out) - v(vref)) / 21
  set offset_$code = $&offset
end

* each op makes a new plot, so the four offsets travel as variables
.include benches/measure/trim.inc
print span_mv lsb_mv dnl_lsb
.endc
.end
