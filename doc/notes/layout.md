# Layout of the amplifier core

layout/core.py draws the subcircuit core of circuits/core.spice (the OTA and the trim DAC)
from the kit's PCells and writes build/gds/core.gds (`make layout`). `make layout-png` runs
layout/plot.py, which draws doc/core_layout.png from that GDS. The checks are
`signoff run signoff/core.toml --only drc,lvs,pex -v` and `signoff sim signoff/core.toml loop
--corner CORNER` on the netlist that `signoff extract signoff/core.toml core` writes.

## Floorplan

The DAC array is at the top, in its own n-well, because it is the widest part: seven columns
of fifteen 1 um x 20 um units with the channel along x. Under it are its eight drain buses on
Metal3 and the steering rows (the PMOS of the seven steering cells inside the array's well,
then their NMOS and the thick-oxide keeper of the half cell, with substrate ties between the
cells). The OTA is below. Its PMOS are on the left in a second n-well, in four rows: the
mirror and its cascodes, the bias stacks and the power-down clamp, then the input pair in two
rows with the tail and the output driver at their ends. A channel of vertical Metal3 spines
follows, then the NMOS rows on the right: the folding cascodes with XM13 and the power-down
NMOS, a line of substrate ties, and the sinks with the output sink and the two bias diodes.
The cascode-bias resistor stands at the right end of the NMOS rows, and the Miller
capacitor sits under them, where nothing else is drawn, with its plates joined on Metal4.

In every row the sources and drains reach Metal2 lanes above the diffusion and the gates
reach Metal2 lanes below it, one lane for each net. The PMOS stack's lanes run right to one
set of spines and the NMOS stack's lanes run left to a second set, so that lanes of the two
stacks never meet in the channel; a Metal4 bridge joins the two spines of a net that both
stacks use. Metal5 and TopMetal1 are used only at the capacitor's plates.

## Matching

- Input pair XM1/XM2: four 12 um x 1 um fingers each, ABBA in one row over BAAB in the next,
  so both devices share one centroid in x and y; a dummy finger with gate, source and drain on
  VDD ends each row, and all the OTA's PMOS share one n-well at VDD, tied at both ends of every
  row.
- DAC: the slot table DAC_SLOTS in layout/core.py gives each of the 65 places (5 columns by 13
  rows) a bit, and is point-symmetric about the centre unit, which is bit 0, so each bit's
  centroid is the array's centre; the two half-cell units sit just above and below it. A ring
  of 40 dummy units (gate, source and drain on VDD) surrounds the array. Each column's active
  units share one gate sheet, and one Metal4 line joins the five sheets to PDAC.
- Sinks XM3/XM4 are four 6 um fingers each in ABBAABBA, the folding cascodes XM3C/XM4C two
  2 um fingers each in ABBA, the mirror XM7/XM8 two 4 um fingers each in ABBA and its cascodes
  XM7C/XM8C two 6 um fingers each in ABBA, every group with a dummy at both ends. The fingers
  merge into the schematic's widths in LVS.

## Results

- `signoff run signoff/core.toml --only drc,lvs,pex -v`: drc "no violation", lvs "120 devices
  and 15 ports match", figures core.area_um2=15183 and core.wiring_fF=915.
- `signoff sim signoff/core.toml loop --corner tt` (and ss_cold, ff_hot) on the extracted
  core: pm_deg = 64.71 at tt, 68.05 at ss_cold and 61.08 at ff_hot, against at least 55. With
  `--schematic` (no wire loads now) it prints 65.26 at tt.
- Wire capacitance on the folding nodes is larger than the removed estimates of 10 fF: summing
  the C elements of build/extracted/core.spice that touch each net
  (`awk -v n=loadl '/^C/ && ($2==n || $3==n) {s+=$4} END {print s*1e15}' build/extracted/core.spice`)
  gives 97 fF on loadl, 82 fF on loadr, 66 fF on OUT and 59 fF on xota_stage1. The lanes of
  loadl and loadr run across the whole steering row and both OTA stacks.
- The planted fault tests/faults/layout_bit5_unit_on_bit4.patch turns the top-left bit-5 slot
  into a bit-4 slot. On a patched scratch copy, `make layout` and
  `signoff run signoff/core.toml --only drc,lvs` gave drc passed and lvs failed with
  "Xdac/Xbit5/... is sg13_lv_pmos W=32 L=20 in the schematic and W=31 L=20 in the layout;
  Xdac/Xbit4/... W=16 ... and W=17".

## Failures met on the way

- LVS: "the schematic holds ideal elements, which can't be drawn: Xwl, Xwr, Xwo". These were
  the cparasitic wire estimates in circuits/core.spice; they are removed, since the extracted
  layout now carries the wiring.
- DRC M2.d (Metal2 area under 0.144 um2) at the keeper's gate: a gate lane with one via only,
  before PD had its spine. It went once the spine joined the lane.
- DRC Act.c, Gat.c, Gat.f, pSD.i, Cnt.f, Cnt.j and CntB rules in a band under the NB row: the
  line of substrate ties between the NMOS rows was placed from the NA row's height and fell on
  the NB row's gate stems, so tie diffusion met gate poly. The line now sits below the NB
  row's gate lanes.
- DRC M3.d (Metal3 area) at the vcn_low spine: the NB row's vcn_low lane and the resistor's top
  end are at the same height, so the spine had no length. A net with one lane gets no spine.
- LVS "the ports PD and TRIM0 are shorted; the ports PD and HALF are shorted": the keeper's
  gate lane has the height of the steering cells' SEL lanes, and extending it to a PD spine in
  the OTA's channel crossed two cells. PD's spine now stands beside the keeper.
- LVS "port INN lacks 1 sg13_lv_pmos gate" (and INP), with two extra nets: the port labels
  were at a fixed height beyond the ends of the INN and INP spines, so they named nothing.
  Labels now sit at the middle of their spine.
- After the NMOS rows moved right of the channel, DRC M2.b, M2.e and V1.c1 and LVS shorts
  (VSS with PMOS gates, PD with pd_n): lanes of the two stacks at nearly equal heights overlapped
  inside the shared channel. Each stack now has its own spines, joined by Metal4 bridges. The
  V1.c1 was the via from the VSS spine to the tie line, whose Metal1 no longer reached the
  spine; the tie line now starts at the spine.
- LVS "port OUT lacks ..." and "port PD lacks ...": their labels took the height of the NMOS
  side's spine but the x of the PMOS side's. A label now uses the PMOS side's spine for both.
- LVS "the device at (31.815, 45.55) reaches the rest of its net only through the well or
  substrate": the steering NMOS's VSS lane starts left of the channel, so it was counted as a
  PMOS-side lane and left off the VSS spine, which is on the NMOS side. A net with a spine on
  one side only now joins all its lanes there.
