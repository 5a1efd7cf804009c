* Phase margin and crossover of the complex vector loop_gain
let loop_db = db(loop_gain)
let loop_phase = 180 / pi * cph(loop_gain)
meas ac crossover when loop_db = 0
meas ac phase_at find loop_phase at = crossover
let pm_deg = 180 + phase_at
let crossover_mhz = crossover / 1e6
