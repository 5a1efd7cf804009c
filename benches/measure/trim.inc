* Span, step and mid-scale DNL from the offsets at codes 0, 31, 32 and 63
* The offsets arrive as the variables offset_0 to offset_63, in volts at the OTA input.
let lsb = ($offset_0 - $offset_63) / 63
let span_down = $offset_0 - ($offset_31 + $offset_32) / 2
let span_up = ($offset_31 + $offset_32) / 2 - $offset_63
let span_mv = 500 * (span_down + span_up - abs(span_down - span_up))
let lsb_mv = 1000 * lsb
let dnl_lsb = abs(($offset_31 - $offset_32) / lsb - 1)
