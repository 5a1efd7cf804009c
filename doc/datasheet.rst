Current-sense front end
=======================

The front end amplifies the drop across an on-die metal shunt by 20 V/V on IHP SG13G2 with
sg13_lv devices, and trims its own input offset at power-up. A two-stage Miller OTA with a
PMOS input pair sits in a four-resistor difference amplifier of rhigh units, so that
OUT = 20 (SENSEP - SENSEN) + VREF. A 6-bit binary-weighted current DAC in the OTA's first-stage
load cancels the offset, and the SAR logic finds its code by reading a StrongARM comparator on
OUT against VREF. The code stays in logic that is powered through power-down, so the amplifier
can run in short bursts between long power-down intervals.

It works from 1.08 to 1.32 V and from 0 to 100 C, takes SENSEP and SENSEN from 0 to 20 mV
differential near ground, and drives the 2 pF sampling load of an ADC.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 12 10 12 66

   * - Pin
     - Direction
     - Kind
     - Description
   * - VDD, VSS
     - supply
     - supply
     - 1.08 to 1.32 V. The logic and the trim code stay powered in power-down.
   * - SENSEP, SENSEN
     - input
     - analog
     - Shunt terminals, 0 to 20 mV differential near ground. Each sees R3 or R1 (10 kOhm)
       through a sense switch in normal mode, and is disconnected during calibration and
       power-down.
   * - VREF
     - input
     - analog
     - 0.3 V output reference from the bench. It also sets the trim DAC's unit current
       (VREF/R_U), so the trim step tracks the pair's gm. The step stays within 0.26 to
       0.28 mV at every corner for VREF from 0.2952 to 0.3105 V (VREF window of the trim
       step).
   * - OUT
     - output
     - analog
     - 20 (SENSEP - SENSEN) + VREF into 2 pF. Pulled towards VSS in power-down.
   * - CLK
     - input
     - digital
     - 1 MHz calibration clock. It is gated off in power-down and after DONE.
   * - PD
     - input
     - digital
     - Power-down, active high. A pulse of any length during the search restarts it from
       the MSB when PD falls. For supply ramps slower than 1 us, PD is held high until VDD
       is within its range.
   * - DONE
     - output
     - digital
     - Rises when the search has finished. Cleared only by the power-on reset.

Operation
---------

**Normal mode.** The sense switches S_P and S_N connect the shunt to R3 and R1, S_FB closes
the loop and OUT follows 20 times the sense voltage plus VREF. The feedback factor is 1/21,
so the OTA never works at unity gain. A 0.3 pF MIM capacitor across each 20-unit arm (R2 and
R4) cancels the lag of the arm's body capacitance and of the input pair's capacitance at the tap.

**Calibration.** The power-on reset clears the logic once VDD passes a trip between 0.6 and
0.9 V. Calibration starts when RSTN is high and PD is low. The first trial code settles during
the two synchroniser cycles, and each bit from the MSB down then takes two clock cycles.
During the whole search CAL is high, so S_P and S_N are open and S_G ties the R1 and R3 ends
to VSS. In the first cycle of a bit (reset) the trial code is applied with the loop closed, and
OUT settles to VREF plus 21 times the remaining offset at the OTA input. In the second cycle
(integrate) OPEN is high, S_FB opens and S_SH shorts the OTA inputs, so OUT moves away from VREF
at a rate set by the residual. The comparator fires at mid-cycle through CMPCLK, and the
switches close the loop again about 100 to 300 ns later (an analog delay in the switch block),
so OUT never rails for long. The bit is kept when OUT was above VREF. HALF adds a half-LSB
cell during the search only, which centres the final residual. After bit 0 DONE rises and the
kit's clock gate stops the clock.

**Power-down.** PD turns off the bias, the OTA, the DAC reference loop and the comparator,
and opens S_P, S_N and S_G, so that no current flows from VREF. The power-down current is the
sum of the VDD and VREF currents. On PD falling, the bias starts, the DAC reference line
settles and OUT returns to its value within the wake-up time.

Block interfaces
----------------

Each block is one file under circuits/ (rtl/ for the logic), and the top circuits/sense_afe.spice
connects them.

**bias** (beta-multiplier bias with start-up)

.. list-table::
   :header-rows: 1
   :widths: 12 10 12 66

   * - Port
     - Direction
     - Kind
     - Description
   * - VDD, VSS
     - supply
     - supply
     -
   * - PD
     - input
     - digital
     - Power-down. The start-up device is enabled while PD is low.
   * - PBIAS
     - output
     - bias
     - PMOS gate line of the OTA tail, from a cascoded diode, constant-gm (pair gm follows
       1/R_B).
   * - PCAS
     - output
     - bias
     - PMOS cascode gate line of the OTA tail and the PBIAS diode, so that the tail copies
       the diode current at any supply.
   * - NG, VCN
     - output
     - bias
     - NMOS mirror gate and cascode gate lines for the reference loop and the OTA.
   * - PDB
     - output
     - digital
     - Complement of PD for the blocks that need it.

**refloop** (DAC reference loop)

.. list-table::
   :header-rows: 1
   :widths: 12 10 12 66

   * - Port
     - Direction
     - Kind
     - Description
   * - VDD, VSS
     - supply
     - supply
     -
   * - PD, PDB
     - input
     - digital
     - Power-down and its complement.
   * - VREF
     - input
     - analog
     - Reference that R_U is held at.
   * - NG, VCN
     - input
     - bias
     - From the bias.
   * - PDAC
     - output
     - bias
     - Gate line of the DAC units (about 14 pF of 1 um x 20 um PMOS gates), held so that
       each unit carries VREF/R_U/17. A latched boost slews it after power-down.

**core** (drawn): Miller OTA with its trim DAC

.. list-table::
   :header-rows: 1
   :widths: 12 10 12 66

   * - Port
     - Direction
     - Kind
     - Description
   * - VDD, VSS
     - supply
     - supply
     -
   * - PD
     - input
     - digital
     - Power-down of the OTA and DAC.
   * - PBIAS
     - input
     - bias
     - Tail bias from the bias block.
   * - PCAS
     - input
     - bias
     - Tail cascode gate from the bias block.
   * - PDAC
     - input
     - bias
     - DAC unit gate line from the reference loop.
   * - INP, INN
     - input
     - analog
     - OTA inputs (PMOS pair, gates near ground).
   * - OUT
     - output
     - analog
     - OTA output, the front end's OUT.
   * - TRIM5 to TRIM0
     - input
     - digital
     - Trim code, binary weighted (32 units down to 1).
   * - HALF
     - input
     - digital
     - Half-LSB centring cell, used during the search.

**comparator** (StrongARM with a hold latch)

.. list-table::
   :header-rows: 1
   :widths: 12 10 12 66

   * - Port
     - Direction
     - Kind
     - Description
   * - VDD, VSS
     - supply
     - supply
     -
   * - CLK
     - input
     - digital
     - CMPCLK. The comparator evaluates while CLK is high and draws no static current.
   * - INP, INN
     - input
     - analog
     - OUT and VREF, each behind its own 0.5 pF and 28 kOhm isolation.
   * - CMP
     - output
     - digital
     - High when OUT was above VREF, held by the NAND latch until the next strobe.

**calswitch** (calibration switches and strobe delay)

.. list-table::
   :header-rows: 1
   :widths: 12 10 12 66

   * - Port
     - Direction
     - Kind
     - Description
   * - VDD, VSS
     - supply
     - supply
     -
   * - PD, CAL, OPEN, CMPCLK
     - input
     - digital
     - Mode and strobe from the logic. OPEN acts only until the strobe delay after CMPCLK.
   * - SENSEP, SENSEN
     - input
     - analog
     - Shunt terminals, through S_P and S_N.
   * - R1A, R3A
     - inout
     - analog
     - Outer ends of R1 and R3: to the shunt in normal mode, to VSS through S_G in calibration.
   * - TAPN, TAPP
     - inout
     - analog
     - Network taps.
   * - INN, INP
     - output
     - analog
     - OTA inputs, through S_FB and S_SH.

**resnet** (difference-amplifier network, generated by circuits/resnet.py)

.. list-table::
   :header-rows: 1
   :widths: 12 10 12 66

   * - Port
     - Direction
     - Kind
     - Description
   * - R1A, R3A
     - inout
     - analog
     - Outer ends of the input arms R1 and R3, one 10 kOhm rhigh unit each.
   * - TAPN, TAPP
     - inout
     - analog
     - Taps between the input arms and the 20-unit arms R2 and R4.
   * - OUT, VREF
     - inout
     - analog
     - Far ends of R2 and R4, each with a 0.3 pF MIM across its arm.
   * - VSS
     - supply
     - supply
     - Body of the rhigh units.

**por** (power-on reset)

.. list-table::
   :header-rows: 1
   :widths: 12 10 12 66

   * - Port
     - Direction
     - Kind
     - Description
   * - VDD, VSS
     - supply
     - supply
     -
   * - RSTN
     - output
     - digital
     - Low until VDD passes a trip between 0.6 and 0.9 V, then high after 0.5 to 1 us. No
       current flows once it is released.

**sar_cal** (rtl/sar_cal.sv, at most 16 flip-flops)

.. list-table::
   :header-rows: 1
   :widths: 12 10 12 66

   * - Port
     - Direction
     - Kind
     - Description
   * - CLK, RSTN, PD
     - input
     - digital
     - Clock, power-on reset and power-down.
   * - CMP
     - input
     - digital
     - Comparator decision, read at the end of each integrate cycle.
   * - TRIM[5:0]
     - output
     - digital
     - Trim code. The first trial is 100000, and only the power-on reset clears it.
   * - HALF, CAL
     - output
     - digital
     - High during the search.
   * - OPEN
     - output
     - digital
     - High in each integrate cycle.
   * - CMPCLK
     - output
     - digital
     - Strobe, CLK gated by OPEN, so it rises at mid-cycle.
   * - DONE
     - output
     - digital
     - Search finished.

Real-number model
-----------------

model/sense_model.sv describes the front end for logic simulation and long records. The OTA
is a gain with an input residual, which is the offset at code 0 less one weight for each set
trim bit, plus the half cell's weight when HALF is high. The network is written as its two
ratios, so in normal mode OUT solves OUT = VREF + A (V+ - V- + Vres) with
V+ = (alpha Vp + VREF) / (1 + alpha) and V- = (beta Vn + OUT) / (1 + beta), within the
output swing. One pole and a slew limit give the settling, and the wake-up is a delay
followed by a first-order settling. In calibration the sense ends are grounded, and with OPEN
high the OTA integrates the residual until the strobe delay closes the loop again. The
comparator samples OUT against VREF on CMPCLK.

.. list-table::
   :header-rows: 1
   :widths: 14 10 12 64

   * - Port
     - Direction
     - Kind
     - Description
   * - SENSEP, SENSEN, VREF
     - input
     - real
     - Sense pins and reference, in volts.
   * - OUT
     - output
     - real
     - Output voltage.
   * - PD, TRIM[5:0], HALF, CAL, OPEN, CMPCLK
     - input
     - logic
     - As on the circuit.
   * - CMP
     - output
     - logic
     - Comparator decision, held between strobes.

Its parameters are read from a file of "name = value" lines (+model_params=FILE, or the task
load from a testbench), and an unknown name stops the run. The model bench measures every
parameter on the transistors of one front end in one ngspice session, so that they belong to
the same mismatch sample as the DC transfer that it then compares (model design notes).
model/params holds the parameters of each corner's nominal sample (``make model-params``),
which the model record uses. The SAR testbench runs on a hand-written set of design values
(tests/cases/sar/nominal.params) and sweeps the offset itself.

Logic
-----

sar_cal has 10 flip-flops, the kit's clock gate and two gates placed by hand on the clock
path. Its self-checking testbench (rtl/tb/sar_bench.sv) runs the search around the model for
pre-trim offsets across and beyond the trim span, PD pulses from a few ns to several cycles
in every phase of the search, PD after DONE, comparator offsets and a DAC with mid-scale DNL.
It checks each final code against the nearest code, DONE's time, the restart after every
pulse and the sign of OUT - VREF at every strobe (SAR testbench design notes). The reset test
checks every output of the RTL and of the gate netlist for unknowns after the power-on reset.
The stock OpenROAD flow routes the logic and times it at the slow and fast corners of the
standard cells with a 5% derate (Logic flow of the SAR calibration).

Figures
-------

Every row of the specification and the project's own rows are below, at the three corners
of the sign-off (tt at 1.2 V and 27 C, ss_cold at 1.08 V and 0 C, ff_hot at 1.32 V and 100 C).
The source column gives what the bench simulated as drawn. "Extracted core" means the core
extracted from its layout (capacitance only) with the other blocks as schematics and their
estimated wire loads, "schematic" means that the bench holds no drawn block. The model rows
compare the model with the same transistors, and the logic rows come from the RTL, its gate
netlist or the routed layout.

.. include:: datasheet_figures.rst

Curves
------

The curves are drawn by doc/curves.py (``make curves``), which runs each bench through
signoff at the nominal sample of every corner and adds its own output lines. The offset
histograms come from the two long records, on the transistors (Calibrated offset record, made
before the first stage was resized for the gain at fast devices, 100 C and 1.08 V) and on the
model (Model calibration record).

.. figure:: curves/transfer.png

   DC transfer at trim code 32 before calibration, and the gain error against 20 V/V.

.. figure:: curves/wakeup.png

   OUT after PD falls, 10 mV in, at three codes.

.. figure:: curves/loop.png

   Loop gain and phase with the extracted core and 2 pF on OUT.

.. figure:: curves/calibration.png

   A calibration at tt from a 1 us supply ramp, with 10 mV on the shunt, then 0 mV.

.. figure:: curves/offset.png

   Calibrated offset at the sense input, transistors (30 samples a corner) and model.

.. figure:: sizing_nmos.png

   Sizing chart of the sg13_lv nmos at tt: gm/ID, gm/gds and fT against the inversion factor.

.. figure:: sizing_pmos.png

   The same for the sg13_lv pmos.

.. figure:: core_layout.png

   The drawn core: the input pair in two rows of 18 fingers, each row the other with A and B
   swapped, with dummies, the cascoded tail, the 65 DAC units in one point-symmetric array, and
   the Miller MIM.

Known limits
------------

The first two of these stand in signoff/pending with their figures, and each of them in the
design review table or the design notes.

* The calibrated offset meets 250 uV on every transistor sample and model draw, but its
  abs(mean) + 3 sigma is above 250 uV at every corner of the transistor record and at ff_hot in
  the model record, because half-LSB quantisation spreads it evenly over about +-140 uV
  (Calibrated offset record, Model offset record). A finer last step is the fix.
* The trim DAC's mid-scale DNL with mismatch reads up to 0.118 LSB at ss_cold against the
  project's own 0.1 LSB. Its unit sigma is about 0.8%, twice the budget, which puts the 3 sigma
  DNL near 0.18 LSB (trim DAC design notes). The unary top segments of the trim's second
  version are the fix.
* With the code held from one end of the temperature range to the other, the offset can
  exceed 250 uV, and the drift record's 247.4 uV on five samples at 1.2 V is no bound (Drift
  record). A background re-trim is the fix.
* The input pair keeps 27.5 mV of saturation margin at ff_hot with its gates at ground,
  and 12.0 mV at fast devices, 100 C and 1.08 V (Crossings of the ranges). The mirror
  cascodes keep 16 mV at ff_hot (OTA design notes).
* After a PD pulse the MSB is decided 2.0 to 2.5 us after PD falls, while the wake-up row
  allows 3 us (LV-1).
