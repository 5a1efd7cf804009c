Design review findings
======================

The plan of the front end went through one review round before any circuit was drawn, and a
second set of cases arrived later from a reading of the plan. Each finding below was worked
through on the plan with a concrete failing case. The table keeps the case, how serious it is,
what was changed, and the run that now covers it. A run named as "later" does not exist yet,
and the item stands on the pending list until it does.

Findings of the first round
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - R2 and R4 carry about 2.3 pF of rhigh body capacitance each. A single lumped
       instance hides the distributed lag, which costs 35 to 50 degrees at the loop
       crossover.
     - serious
     - 0.2 pF MIM across each of R2 and R4 (0.3 pF on the second core, V2-5). The
       network is written unit by unit
       (20 rhigh units an arm), in every bench.
     - loop bench at every corner (phase_margin row)
   * - DR-2
     - A railed output does not recover in one reset cycle, so an early SAR bit comes
       out wrong at ss_cold.
     - serious
     - The comparator fires at mid-cycle and the open-loop phase ends 150 ns later,
       so OUT is back near VREF before the next trial code.
     - calibrate at ss_cold (offset row), and the SAR testbench (sar_bench row), which
       checks the sign of OUT - VREF at every strobe against the trial code's residual.
       With a 0.3 MHz loop in the model (tests/cases/sar/narrow_loop.params) that check
       fails, so it sees an error of this kind.
   * - DR-3
     - A DNL of 0.5 LSB at the mid-scale carry leaves up to 1 LSB of residual.
     - serious
     - Mid-scale DNL within 0.1 LSB at 3 sigma. Units of 10 um2 (0.5 x 20 um).
     - trim bench, dnl_lsb over mismatch samples (own row trim_dnl)
   * - DR-4
     - A DAC current copied from the tail drifts 37% over temperature against the
       pair's gm, so either the span or the LSB fails.
     - serious
     - Unit current VREF/R_U, pair gm from a constant-gm bias with R_B of the same
       rhigh.
     - trim bench span and LSB at every corner (trim_span row, own rows trim_lsb
       and trim_span_mismatch)
   * - DR-5
     - In power-down VREF drives R4 and R3 into ground, 1.4 to 2.3 uA.
     - serious
     - S_P, S_N and S_G are all open in power-down, and pd_ua adds the VREF current.
     - supply bench at ff_hot (pd_current row)
   * - DR-6
     - A 20-flop sequencer and a running clock leak more than 1 uA at ff_hot.
     - serious
     - At most 16 flip-flops and the kit clock gate after DONE and in power-down.
     - supply bench at ff_hot with the logic's gate netlist (pd_current row)
   * - DR-7
     - A reset with no static current cannot trip at 1.0 V at every corner, and a
       slow ramp runs the search on a moving supply.
     - serious
     - The reset only clears the logic (trip between 0.6 and 0.9 V), and PD is held
       high until VDD is valid on ramps slower than 1 us.
     - startup bench at 1 us and 100 us ramps, printing the reset's release
       (startup row). The 100 us calibration with PD held is in the records outside
       CI (Whole-circuit records).
   * - DR-8
     - A PD pulse shorter than a clock cycle corrupts the MSB and the logic keeps it.
     - serious
     - PD sets an asynchronous abort flag and the search restarts when PD falls.
     - the SAR testbench with PD pulses from a few ns to several cycles in every phase
       (sar_bench row), and the planted logic fault that leaves PD out of the
       synchroniser's clear, which it catches. The whole-circuit run with a 300 ns
       pulse is in the records outside CI (Whole-circuit records).
   * - DR-9
     - The offset budget left out the 21/20 factor and had no margin, and reltol
       1e-3 resolves only 15 uV.
     - serious
     - Budget at the sense input, LSB at most 0.28 mV, reltol 1e-4 in every run.
     - offset row (calibrate, 6 samples a corner), and the 100-draw record on the
       model (``make model-record``, Model offset record).
   * - DR-10
     - A 10 um NMOS load falls out of saturation when hot.
     - minor
     - First-stage NMOS devices at 1 to 2 um. The folded first stage puts the
       pair's drains on the cascode sources (see below).
     - headroom bench, load_margin_mv at ff_hot
   * - DR-11
     - The DONE budget missed the ramp, clock phase and synchroniser.
     - minor
     - The first trial code settles during the synchroniser cycle, and every term
       is counted.
     - done row (calibrate at every corner)
   * - DR-12
     - The supply sum was wrong (128 uA, not 170 uA).
     - minor
     - Budget corrected.
     - supply bench at tt (active_current row)
   * - DR-13
     - A whole-circuit run may take up to 6.5 minutes.
     - minor
     - Faults aim at short benches. The CI wall time is recorded at each landing.
     - CI run time

Cases of the second reading
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - SR-1
     - The wake-up row runs near mid-scale, where the DAC carries almost no net
       current, so a slow DAC bias line never shows on OUT. Units with 0.4% sigma
       need large gates, and a heavy PDAC line settles slowly.
     - serious
     - The wakeup bench runs three parts side by side at codes 0, 32 and 63 and
       prints each one's wake-up time against its own final value, and the
       largest as wake_us. PDAC (about 14 pF of 1 um x 20 um units) is the
       dominant pole of the reference loop, a latched boost slews it, and the
       loop's step response is a row of its own.
     - wakeup bench at every corner (wakeup row), refloop bench (own row
       reference_loop)
   * - SR-2
     - Nothing in a clocked logic block can end OPEN 150 ns after the strobe.
     - serious
     - The delay is analog. The calibration switches gate OPEN with CMPCLK delayed
       by an RC and an inverter from kit devices, between 100 and 300 ns over the
       corners.
     - calswitch bench (own row open_delay at every corner) and the calibrate
       bench, which runs the real switches
   * - SR-3
     - The LSB window ignores mismatch of the bias and mirrors, and the span row has
       no samples.
     - serious
     - The beta multiplier's core carries 6.8 uA with K = 9 and runs at 3.4 times
       the pair's inversion level, R_B is 24 units, the PBIAS sink hangs on the
       core line and the PBIAS diode copies the tail 1:1. The trim bench runs with
       six mismatch samples at every corner.
     - own rows trim_span_mismatch, trim_lsb and trim_dnl

Findings on the first circuit and the drawn core
------------------------------------------------

The landed circuit and the plan for its layout were read again before the core was drawn,
and the sizing scripts were run on a copy with single slips planted in them. The crossings of
the ranges (Crossings of the ranges) added two cases of their own (CR-1 and CR-2).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RV-1
     - ``make``, the default target, fails on a fresh clone, because the gate-netlist
       step calls the Python environment before it exists.
     - minor
     - The gate-netlist step waits for the environment (an order-only prerequisite).
     - ``make`` in a clean clone (exit 0), and every CI run, which starts from one
   * - RV-2
     - At ss_cold every DC bench finds its operating point only through ngspice's
       transient fallback, which may leave a latch in either state.
     - minor
     - Traced to the three blocks with regenerative loops (bias, comparator, reset)
       and femtoamp leakage at 0 C. The comparator's hold latch has no defined DC
       state, and where gmin stepping converges it lands on the metastable point.
       No DC figure depends on that state (OUT agreed to 5 uV in every variant).
       Where the fallback itself failed (CR-2), rshunt=1e11 let source stepping
       converge, and every run now sets it (convergence design notes).
     - the DC benches' logs at ss_cold, where signoff notes the fallback
   * - RV-3
     - The worst calibrated offset, 171 uV over 18 samples, leaves 79 uV, and the
       quantisation alone takes up to half an LSB.
     - serious
     - A 30-sample record a corner outside CI (Calibrated offset record).
       All 90 samples met 250 uV (worst 175.7 uV at ss_cold), but abs(mean) +
       3 sigma is 272 to 291 uV. The largest term is quantisation (sigma 81 uV
       of 92 at tt), whose 3 sigma alone is 243 uV, so a finer last step is the
       mend. It changes the DAC, logic and layout and is open (offset design
       notes, pending list).
     - ``make offset-record``, and the offset row at 6 samples a corner in CI
   * - RV-4
     - The headroom bench reads the pair's and sinks' saturation voltages by device
       name inside the core, which stops once the core is extracted.
     - serious
     - The headroom deck wires the top out with the core at its top level, so the
       inner nets keep a name that reaches the extracted core, and reads the
       saturation voltages from replica devices set to the measured node voltages.
       On the schematic it gives the earlier figures (197.6 mV at tt, 263.7 at
       ss_cold, 58.3 at ff_hot).
     - headroom row with the extracted core at every corner
   * - RV-5
     - The core's cascode-bias resistor is rhigh and the Miller capacitor's plates
       are on Metal5 and TopMetal1, which a layout of MOS PCells and Metal1 to Metal4
       cannot match.
     - serious
     - The rhigh and cmim PCells are drawn, with Metal5 and TopMetal1 at the
       capacitor only.
     - lvs check of signoff/core.toml
   * - RV-6
     - Swapping the pair's finger order keeps every net, so a layout fault of that
       kind is never caught.
     - serious
     - The planted layout fault moves one bit-5 unit's drain onto the bit-4 line
       (31 and 17 units against 32 and 16).
     - the layout [[fault]] of signoff/core.toml, caught by lvs
   * - RV-7
     - The kit draws each device's mismatch in the order the devices are expanded, so
       the same seed in another deck is another sample. A model whose offset came from
       an OTA deck would be compared with an unrelated sample of the front end, about
       1 mV apart at the OTA input.
     - serious
     - The model bench runs one ngspice session over one front end and changes only
       sources, switch levels and codes. Every parameter and the DC comparison come
       from that session, and the offset at code 0 is measured at its start and again
       at its end and printed both ways. The bench stops if the two differ.
     - model_dc row, 3 samples at every corner
   * - RV-8
     - A DAC group one unit short keeps the span and the step, so it moves no figure
       of the model.
     - minor
     - The planted circuit fault that moves the model is the feedback arm generated
       with 19 units (tests/faults/feedback_arm_one_unit_short.patch), which changes
       the network ratio and the gain.
     - the gain row under that [[fault]] in signoff/sense.toml
   * - RV-9
     - The model bench could repeat the wakeup bench's three front ends at nine
       samples, the datasheet could copy a column that calls every whole-circuit row
       schematic, and the rule script needs the klayout package.
     - minor
     - The model bench runs one front end with DC points, one AC run and one short
       transient, and prints its own CPU time (cpu_s). doc/datasheet.py takes each
       row's source from the netlist of each run (extracted core or schematic).
       requirements.txt carries klayout.
     - the model bench's CPU time in CI, and ``make datasheet``
   * - RV-10
     - A sweep with gm one row out of step with ID passes, and at L = 1 um gives
       n = 1.448 instead of 1.216.
     - serious
     - The extraction checks gm against the numerical dID/dVgs (within 5%), and
       each sweep file's header must name the corner, device, temperature and
       supply that were asked for.
     - pytest (tests/test_ekv.py), shifted synthetic and committed sweeps
   * - RV-11
     - fT with pi for 2 pi, I_F without n, gm/gds halved or two corners swapped all
       pass the tests.
     - minor
     - Each tabulated column is checked against a synthetic sweep with a closed
       form.
     - pytest (tests/test_tables.py)
   * - RV-12
     - The sizing script accepts an I_F beyond the sweep (100 on 0.13 um devices,
       where the sweep ends near 91 for nmos and 63 for pmos).
     - minor
     - The script refuses a row outside the I_F range that the sweep reached. The
       switch rows now ask for I_F 90 (nmos) and 60 (pmos) with unchanged widths.
     - pytest (tests/test_apply.py), and ``make apply-sizing``, which changes no line
   * - RV-13
     - The DAC reference loop, with its own bench and row, hides inside the bias
       file, no block has an interface table, documents open with a list of failures,
       and simulated figures are repeated in netlist comments.
     - minor
     - The loop and its slew boost are the block circuits/refloop.spice, placed
       after the bias in the top. The datasheet opens with the design and has an
       interface table for every block, and the netlist comments that quoted simulated
       figures now give only the reason, the figure staying in the design notes.
     - refloop and startup rows, and the datasheet (Current-sense front end)
   * - CR-1
     - At fast devices, 100 C and 1.08 V (ff_hot_low) the trim step is 0.2935 mV
       against the 0.28 mV that the offset budget allows. The tail copies the PBIAS
       diode at a source-drain voltage that follows VDD, so the pair's gm moves
       about 9% over the supply range at ff_hot while the DAC unit current holds.
     - serious
     - The tail and the PBIAS diode are cascoded on one gate line, PCAS, and the bias
       core was retuned so that its own current holds over the supply (OTA and bias
       design notes). See V2-1.
     - ``make crossings`` (trim and tail at every crossing), and the own row
       tail_supply at every corner
   * - CR-2
     - At ss_passives_fast, mismatch sample 2, the trim bench found no operating
       point at code 31. Gmin and source stepping failed as at ss_cold, and the
       transient fallback stopped with "timestep too small", so three mismatch
       rows were not measured there.
     - serious
     - rshunt=1e11 (10 pS a node) in both configurations. In hand copies it let
       source stepping converge at every code, with the same span and step within
       0.03% of a copy whose fallback succeeded. The whole sign-off run had failed
       the same way at ss_cold (trim, first sample) before the change.
     - ``make crossings`` (trim at ss_passives_fast), which measured every row
       after the change

Findings of the logic's verification
------------------------------------

The SAR testbench around the model (SAR testbench design notes) and the model bench found
these. The model's own slips (the half cell's sign, and the parameter file that Icarus read
wrongly) are in the model and testbench design notes.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - LV-1
     - When PD falls, the search starts at once, so the MSB is strobed 2.0 to 2.5 us
       later (2.0 us when PD falls while CLK is high, because that edge passes the
       clock stop and sets the first synchroniser stage). The wake-up row allows 3 us.
       With a model that settles in about 2.4 us (tests/cases/sar/slow_wake.params)
       three cases decide bit 5 wrongly and end 2 to 4 codes low.
     - minor
     - Open. The measured wake-up is below 2 us at every corner, so the margin is
       there today, but it is thin. A third synchroniser cycle after PD falls would
       give a full microsecond more. It changes the logic and DONE by one cycle and is
       not made.
     - the whole-circuit run with a 300 ns PD pulse in bit 5 at ss_cold and ff_hot
       (Whole-circuit records), where the search restarted and ended on the code of
       the run without the pulse, and the SAR testbench with the slow_wake parameters,
       run by hand
   * - LV-2
     - A PD pulse restarts the search, so DONE comes two cycles later for every bit
       already decided. By that count a pulse in bit 4 at ss_cold puts DONE at 20.5 us
       after power-up (not simulated).
     - minor
     - None. The DONE row counts from power-up with PD low, and the restart is the
       intended behaviour (DR-8). The datasheet states the restart.
     - the whole-circuit run with a pulse in bit 5 (Whole-circuit records), DONE
       3 us later than without it

Findings of the third review
----------------------------

The landed front end was read again as a whole, with the drawn and extracted core, the model,
the logic and the datasheet. Each finding is covered by a run or a test of the second version of
the core.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RV-14
     - Noise is 39.1 uVrms against the stretch row's 30, and the pending list does not
       show it.
     - minor
     - The first stage was scaled for noise (OTA design notes). A stretch row that is
       missed stands on the pending list with its figure.
     - noise row at tt
   * - RV-15
     - If PD did nothing, OUT never leaves the 1% band and the wakeup bench prints a
       negative settling time, which passes.
     - serious
     - The bench holds OUT below 0.1 V while PD is high, the settled value of its
       calibrated copy within 8 mV of 20 vin + VREF, and the end codes on their own
       side of it. A missed check adds 1000 us to the figure.
     - wakeup row, and pytest (tests/test_measures.py) on a waveform that never leaves
       the band, a wrong final value and a missing vector
   * - RV-16
     - The loop bench reads only the first crossing, only at 0 mV in, and with voltage
       injection alone, which climbs back toward 0 dB above 30 MHz at ff_hot.
     - serious
     - Tian's double injection at 0 and 20 mV in, with the phase margin, gain margin
       and number of 0 dB crossings up to 1 GHz, the worst of the two inputs judged.
     - own rows loop_gain_margin (at least 10 dB) and loop_crossings (at most 1) in
       both configurations, and pytest on synthetic loops
   * - RV-17
     - The trim step is VREF over R_U over the pair's gm, and VREF has no stated
       tolerance against the step's 7.7% window.
     - minor
     - The datasheet states the VREF window over which the step holds, from a sweep of
       the trim bench with mismatch.
     - ``make vref-window`` (VREF window record)
   * - RV-18
     - The EKV current factor comes from a 1 um finger, while sg13_lv's current per um
       changes by up to 19% between fingers of 1 and 20 um.
     - minor
     - The sweeps run at ten finger widths, and n and Kp are taken at each device's own
       finger width (Sizing by inversion factor).
     - pytest against the kit at W 1, 5 and 20 um (tests/test_ekv.py), and
       ``make apply-sizing``, which changes no line
   * - RV-19
     - ``make`` then ``signoff sim`` fails in a clean clone, because every bench needs
       the core's GDS and ``make`` does not draw it.
     - minor
     - ``make`` draws the core.
     - CI on a clean clone (``make check``)
   * - RV-20
     - Netlist comments disagree with the figures: the Miller capacitor, the output
       sink and the bias's R_C.
     - minor
     - The comments give the reason without a figure, and the bias notes say what R_C
       was and is.
     - none (text)

Findings of the review of version 2
-----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V2-1
     - An exact copy of the PBIAS diode current in the tail moves the trim step out of
       its window at ff_hot and ss, since today's tail supply error cancels part of the
       bias core's corner slope.
     - serious
     - With the cascodes in place the bias core itself moved 10% at ff and 1.08 V, where
       XM2 sat in triode. Wider core NMOS fingers, wider cascodes and a retuned core
       ratio hold the tail within 1% over the supply and the nominal step within 1.0%
       over the corners and crossings (bias and OTA design notes).
     - own rows tail_supply and trim_lsb at every corner, and ``make crossings``
   * - V2-2
     - The seventh decision alone leaves abs(mean) + 3 sigma of the calibrated offset
       near 195 uV, because the other terms stay near 44 uV.
     - serious
     - Open. It belongs to the trim's second version, which is not built yet.
     - the offset record (``make offset-record``)
   * - V2-3
     - A re-trim that steps on every decision dithers across zero.
     - serious
     - Open. It belongs to the background re-trim, which is not built yet.
     - the drift record (``make drift-record``) gives the drift that it must remove
   * - V2-4
     - A brown-out re-arm has no detector to use once the reset's detector is off.
     - serious
     - Open. It belongs to the brown-out check, which is not built yet.
     - none yet
   * - V2-5
     - Doubling the first stage leaves 28.6 uV, and with Cc kept the crossover at
       ff_hot rises 2.5 times.
     - serious
     - The first stage is 2.5 times its current and area, the pair 4.5 times its area,
       Cc three times its area and CF 0.3 pF (OTA design notes).
     - noise row at tt, phase_margin, loop_gain_margin and loop_crossings on the
       extracted core
   * - V2-6
     - The README and datasheet gave the drift record's 247.4 uV, five samples a process
       at 1.2 V, as the held code's bound.
     - minor
     - Both say the offset can exceed 250 uV.
     - none; the background re-trim

Findings of the crossings on the nominal sample
-----------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - CR-1
     - Gain 19.665 V/V at ff, 100 C and 1.08 V, where the crossings ran two samples
       only.
     - serious
     - Wider cascodes, driver and XM17 (OTA design notes).
     - rows gain_supply and gain_supply_nominal, nominal rows in ``make crossings``
