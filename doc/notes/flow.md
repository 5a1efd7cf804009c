# Logic flow of the SAR calibration

The SAR logic (rtl/sar_cal.sv) goes from RTL to a routed layout through the stock
OpenROAD-flow-scripts flow on the ihp-sg13g2 platform. `make flow`, or `sh flow/run.sh` from
the project's root, runs every stage from slang synthesis to the final GDS with two threads
and writes everything under build/flow (the tools' output in build/flow/flow.log, the ORFS
results, reports and logs below it). The script then prints three figures and exits
non-zero if a stage fails or a figure cannot be read. flow/config.mk is the design
configuration, flow/sar_cal.sdc the constraints, and the other Tcl files in flow/ are the
flow's hooks.

| Figure | Where the script reads it |
|---|---|
| flow.setup_slack_ns | worst setup slack of the slow and fast corners, reports/.../6_corner_slack.rpt |
| flow.hold_slack_ns | worst hold slack of the slow and fast corners, the same report |
| flow.violations | detailed-routing DRC errors and antenna nets (logs/.../5_2_route.json), plus max slew, capacitance and fanout violations of the final design (logs/.../6_report.json) |

The corner report is written by the final stage (flow/figures.tcl) from the routed design
with the platform's RCX parasitics, one line for each corner and check. Slack covers setup,
hold, recovery, removal and the inferred clock-gating checks.

## Corners and constraints

The flow times two corners in one session, slow (sg13g2_stdcell_slow_1p08V_125C) and fast
(sg13g2_stdcell_fast_1p32V_m40C), which are the ends of the 1.08 to 1.32 V supply range.
Synthesis maps to the typical Liberty. The SDC applies a derate of 0.95 early and 1.05 late
to cells and nets, and clock uncertainty of 0.2 ns for setup and 0.05 ns for hold. The clock
is the 1 MHz bench clock.

| Port | Constraint | Reason |
|---|---|---|
| CLK | clock clk, 1000 ns, driven by a buf_1 | bench clock |
| CMPCLK | generated clock cmp_clock, CLK inverted, -combinational | the comparator's strobe |
| CMP | 0 to 100 ns after cmp_clock rises | the comparator's decision and its NAND latch |
| RSTN, PD | 0 to 200 ns after clk, no hold or removal check | asynchronous, released safely by the synchroniser |
| TRIM, HALF, CAL, DONE | 0 to 200 ns before clk | a fifth of the period for the analog side |
| OPEN | 0 to 500 ns before clk | the same register gates the strobe NOR |
| every output | 10 fF | a buf_1 input and wire |

The register clock passes through clock_stop, an inverter and clock_gate, and the timer
propagates clk through them, so only CMPCLK needs a generated clock. The gating check at
clock_stop/B (PD against CLK) is timed for setup. The timer infers no gating check at the
strobe NOR, because CMPCLK reaches no register, and check_setup reports CMPCLK as an
unconstrained endpoint for the same reason. An output delay on CMPCLK would time nothing,
because the port lies in the clock network. The output delay of OPEN, which comes from the
integrate register, keeps integrate's change inside the high half of CLK instead.

The other settings follow the closing notes of the signoff command (`signoff help
closing`). The tree has at most 8 sinks to a cluster and 100 um between buffers. Timing is
repaired once the tree is built, by a POST_CTS_TCL hook that reads the SDC again with the
clocks propagated, with a hold margin of 0.1 ns. Tracks lie on the cells' grid (0.48 um
across, 0.42 um upward on Metal1 to Metal5), the global router's layer adjustment is 0.3,
and fill cells without decaps are placed before detailed routing. Synthesis avoids the same
leaky cells as the gate netlist for ngspice.

## Floorplan and hand-placed cells

The die is 97.92 um by 98.28 um with a core of 62.4 um by 60.48 um (16 rows), and the cells
take 1016 um2 of it (27%). The three kit cells of the RTL are kept as dont_touch and placed
as FIRM at the core's west end by flow/hand_place.tcl. clock_stop and clock_gate sit side by
side in the ninth row, strobe sits in the row below, and CLK and
CMPCLK are pinned on Metal3 on the west edge at the height of those rows. CLK reaches
clock_stop and strobe alone, and strobe drives CMPCLK directly.

Note that the routed netlist is not the one that the power-down current is simulated with.
It has port buffers, three clock-tree buffers and one hold buffer that rtl/synth.tcl does not
add, and its leakage has not been simulated.

## Results

The last run was `sh flow/run.sh` in a fresh clone, with an empty HOME and no variables set
but PATH. It took 70 s of wall time on the shared machine (other runs, `make flow` among
them, took 70 to 80 s) and printed:

| Figure | slow | fast | Printed |
|---|---|---|---|
| Setup slack (ns) | 399.2794 | 399.4723 | 399.2794 |
| Hold slack (ns) | 0.4105 | 0.1385 | 0.1385 |
| Violations | | | 0 |

The setup figure is the CMP path, which has the half-cycle from CMPCLK rising to the next
CLK edge less the 100 ns decision budget. The hold figure is a register-to-register path at
the fast corner (DONE back to its own D input). The detailed router found 27 violations in its
first iteration and none after the fourth. The antenna check and the slew, capacitance and
fanout checks found none. The routed netlist has 72 cells with 10 flip-flops, and
repeated runs gave the same figures.

## Problems met

- The platform's supply grid stopped with PDN-0185 on a 54.72 um by 52.92 um core, because
  its TopMetal2 straps need more than 53.6 um. The core was made 62.4 um by 60.48 um.
- global_connect skips a dont_touch instance (ODB-0383), so the hand-placed cells would have
  had no supply. flow/keep_cells.tcl joins VDD and VSS before it sets dont_touch.
- repair_clock_inverters at the start of clock tree synthesis reconnects clock_gate/CLK,
  which stopped on the dont_touch (ODB-0370). flow/pre_cts.tcl frees clock_gate for the tree
  and flow/post_cts.tcl marks it again.
- With the stock arguments the tree builder took CLK as a root and tried to put a buffer
  ahead of clock_stop and strobe (ODB-0370 on strobe/A). A dont_touch on the net CLK did not
  stop it. CTS_ARGS now names gated_clock as the only root.
- place_inst -origin places a cell's origin, which for a flipped (MX) row is its top edge,
  so strobe landed one row low and upside down. The final stage then found its VDD pin off the
  rail (PSM-0069). The hook now uses -location.
- Without -combinational the generated clock on CMPCLK took its latency through the integrate
  register (1.38 ns instead of 0.23 ns at the slow corner).
- The antenna count appears twice in 5_2_route.json, before and after repair, so the script
  takes the last value, as a JSON reader does.
- With HOME empty, Yosys writes its history to /.local/state. The script gives the tools a
  HOME in build/flow/home.
