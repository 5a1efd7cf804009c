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
cells). The OTA is below. Its PMOS are on the left in a second n-well, in five rows: the
mirror and its cascodes, the bias stacks and the power-down clamp, the tail with its cascode,
then the input pair in two rows with the output driver at their ends. A line of well ties runs
above each pair row. A channel of vertical Metal3 spines follows, then the NMOS rows on the
right: the folding cascodes with XM13, the power-down NMOS and the output sink, a line of
substrate ties, and the sinks with the two bias diodes. The cascode-bias resistor stands at
the right end of the NMOS rows, and the Miller capacitor sits under them, where nothing else
is drawn, with its plates joined on Metal4. The core is 166.9 um by 109.9 um.

In every row the sources and drains reach Metal2 lanes above the diffusion and the gates
reach Metal2 lanes below it, one lane for each net. The PMOS stack's lanes run right to one
set of spines and the NMOS stack's lanes run left to a second set, so that lanes of the two
stacks never meet in the channel; a Metal4 bridge joins the two spines of a net that both
stacks use. The channel lies right of the steering rows, so the keeper's PD lane reaches the
PD spine there without crossing a steering cell. PCAS has one gate lane only, in the tail row,
and is labelled on it. Metal5 and TopMetal1 are used only at the capacitor's plates.

## Matching

| Devices | Fingers | Arrangement |
|---|---|---|
| Input pair XM1/XM2 | 18 of 12 um x 1 um each | ABBAABBAABBAABBAAB over the same with A and B exchanged, a dummy at each end of both rows |
| Sinks XM3/XM4 | 10 of 6 um x 2 um each | ABBA five times in one row, a dummy at each end |
| Folding cascodes XM3C/XM4C | 3 of 5 um x 0.5 um each | ABBAAB, a dummy at each end |
| Mirror XM7/XM8 | 2 of 10 um x 2 um each | ABBA, a dummy at each end |
| Mirror cascodes XM7C/XM8C | 9 of 10 um x 0.5 um each | ABBAABBAABBAABBAAB, a dummy at each end |
| Tail XM5 and its cascode XM5C | 10 of 8 um x 2 um and 10 of 12 um x 0.5 um | one row, XM5 then XM5C |
| DAC units | 65 active, 40 dummies | the slot table below |

Each pair device has one finger in every column of the two rows and nine in each row, so both
share one centroid in x and y. The folding cascodes have three fingers a side and the mirror
cascodes nine, odd counts that cannot share a centroid in one row, so their centroids lie a
third (0.6 um) and a ninth (0.2 um) of a finger pitch apart.
Dummy fingers have gate, source and drain on their own rail (VDD or VSS). All the OTA's PMOS
share one n-well at VDD, tied at both ends of every row and by the lines above the pair rows.
The fingers merge into the schematic's widths in LVS.

The slot table DAC_SLOTS in layout/core.py gives each of the 65 places of the DAC (5 columns
by 13 rows) a bit, and is point-symmetric about the centre unit, which is bit 0, so each bit's
centroid is the array's centre; the two half-cell units sit just above and below it. A ring
of 40 dummy units (gate, source and drain on VDD) surrounds the array. Each column's active
units share one gate sheet, and one Metal4 line joins the five sheets to PDAC.

## Results

All figures are from the layout of commit 26cb0de, in the run of signoff/core.toml that
`.ci/run` made on a clean clone of it.

`signoff run signoff/core.toml` ends SIGNOFF PASS. DRC prints "no violation" and LVS "121
devices and 16 ports match", with core.area_um2 = 18337 and core.wiring_fF = 1345. The planted
fault tests/faults/layout_bit5_unit_on_bit4.patch, which turns the top-left bit-5 slot into a
bit-4 slot, is caught by lvs: "Xdac/Xbit5/... is sg13_lv_pmos W=32 L=20 in the schematic and
W=31 L=20 in the layout; Xdac/Xbit4/... W=16 ... and W=17". The same run gives the loop on the
extracted core:

| Corner | Phase margin (deg) | Gain margin (dB) | 0 dB crossings |
|---|---|---|---|
| tt | 68.39 | 17.99 | 1 |
| ss_cold | 72.75 | 17.66 | 1 |
| ff_hot | 62.66 | 18.67 | 1 |

`signoff sim signoff/core.toml loop --corner tt --schematic` prints pm_deg = 69.17 and
gm_db = 18.08, so the wiring costs 0.78 degrees at tt. `make rules` passes with
lu_b_um = 10.260.

Summing the C elements of the extracted core netlist that touch each net
(`awk -v n=loadl '/^C/ && ($2==n || $3==n) {s+=$4} END {print s*1e15}'` on
build/signoff/core/netlists/core.spice) gives 175 fF on loadl, 149 fF on loadr, 63 fF on OUT,
93 fF on xota_stage1 and 130 fF on xota_tail. Of this, 66 fF lies between loadl and loadr,
whose lanes run side by side across the pair rows, the sinks row and the steering row.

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

## Failures met drawing the second version

### Metal3 area at a bridged spine

DRC M3.d at the PMOS side's VBN spine. The only VBN lane on that side (XM10's drain) lay
0.25 um from the bridge's height, so the spine came out 0.55 um long, just under the area
rule. A spine's Metal3 is now at least 0.6 um long.

### Well ties too far from the pair's middle

DRC LU.a in the middle of both pair rows. At 48 um the rows are too long for the well ties at
their ends to reach every PMOS within 20 um. A line of ntap1 ties now runs above each pair
row, joined in Metal1 to the end tie of the row above.

### Buried layer of the new tie lines

DRC NBL.b at the left end of the tie line above the first pair row. An ntap1 carries nBuLay
0.24 um beyond its diffusion, and the line's first tie stood 1.65 um under the tail row's end
tie, which left 1.17 um of nBuLay space against 1.5 um. The well-tie lines now keep at least
2.05 um from the row above.
