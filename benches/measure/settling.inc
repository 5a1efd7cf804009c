* Settling of the vector wave after twake, in us
* the last time that wave is outside 1% of its value at the end of the run
let final = wave[length(time) - 1]
let outside = abs(wave - final) gt 0.01 * abs(final)
let settle_us = (vecmax(outside * time) - twake) * 1e6
