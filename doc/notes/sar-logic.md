# SAR logic: leakage, reset in co-simulation and gate-level runs

## Leakage of the first netlist

The first sar_cal used a phase flip-flop and a 3-bit bit counter beside TRIM, DONE and the two synchroniser stages, 13 flip-flops and 57 cells in all. Its gate netlist leaked 847 nA at ff, 1.32 V and 100 C with the clock stopped, above the 0.8 uA that the logic is allowed in power-down. The flip-flops alone leak 34 to 43 nA each there, and the cells that Yosys chose included mux2, xor and and/or gates of 10 to 17 nA. The counter was dropped, because during the search every bit below the trial bit is 0, so the lowest 1 in TRIM marks the trial bit. The synthesis script also keeps ABC off the leakiest cells. The netlist now has 10 flip-flops and 62 cells and leaks 692 nA. The runs were transients of build/sar/sar_cal_gates.spice at mos_ff, 1.32 V and 100 C with PD high after DONE, averaging the VDD current over 1.5 us.

## Clock left running in power-down

With the clock still running at 1 MHz with 5 ns edges in power-down, the same netlist drew 802 nA, about 110 nA more than with the clock stopped. The current was crowbar current in the first inverter on CLK (Yosys had put one in front of the PD gating), because a slow edge holds both of its devices on for nanoseconds. CLK now enters only two hand-placed kit cells, a NAND with ~PD that stops the clock ahead of the clock gate and the NOR that makes CMPCLK, and in power-down the other input of each blocks the path from VDD to VSS. The figure is now 690 nA with the clock running.

## Reset held low from time zero in Verilator

In the co-simulation deck TRIM read 000000 until the first clock edge, although RSTN was low from time zero and the reset value is 100000. Verilator runs an asynchronous reset branch only on an edge of RSTN, and an input that starts at 0 has none. The library is now built with --x-initial-edge, which makes the initial value of each input count as an edge, and TRIM reads 100000 from the first nanoseconds.

## Gate-level runs at reltol 1e-3

The gate-level check (tests/cases/sar_gates_check.sp) at method=gear and reltol=1e-3 ended with code 17 and DONE at 2.0 us instead of 45 and 14.5 us. At the falling clock edge at 2.0 us the master latch of every flip-flop flipped at once, while its clock stood still, so the solver had jumped to the other stable state of the latches. At reltol=1e-4 the latches hold. With reltol=1e-4 and the default trtol, the same run stopped with 'timestep too small' at one of the clock edges between 3 and 15 us, which one depending on the solver and the source edges. trtol=1 cured it in the three runs made with it, as did chgtol=1e-16 with itl4=100, which took about 60% longer. The check runs with method=gear reltol=1e-4 trtol=1 and takes about 2 minutes, so its pytest runs only with SAR_GATE_LEVEL=1.

## B-source functions

The first comparator stand-in in tests/cases/sar_stimulus.inc used limit(x, 0, 1), which ngspice's B-source does not provide, and the source gave 0 at every input. max(0, min(1, x)) is used instead.
