Calibrated offset record
========================

The whole front end calibrates itself from a 1 us supply ramp with the SAR logic
co-simulated, and the offset is read at OUT after DONE with 0 mV on the shunt, referred to the
sense input (OUT minus VREF, over 20). Each corner ran 30 fixed-seed mismatch samples,
with the amplifier core extracted from its layout and the other blocks as schematics. The
offset limit is 250 uV at every corner, and the margin below is taken from the larger of the
worst sample and abs(mean) + 3 sigma.

=======  =======  =========  ==========  ==========  ========================  ================  ========  ================
Corner   Samples  Mean (uV)  Sigma (uV)  Worst (uV)  abs(mean) + 3 sigma (uV)  Margin to 250 uV  Codes     Latest DONE (us)
=======  =======  =========  ==========  ==========  ========================  ================  ========  ================
tt       30       14.5       92.2        170.2       291.1                     -41.1             21 to 40  14.50
ss_cold  30       6.9        88.5        175.7       272.5                     -22.5             21 to 40  15.50
ff_hot   30       -13.2      90.9        -173.4      285.9                     -35.9             22 to 40  14.50
=======  =======  =========  ==========  ==========  ========================  ================  ========  ================

The record was written by ``make offset-record`` (corners/offset_record.py), which runs
``signoff sim signoff/sense.toml calibrate --corner CORNER --samples 30`` and reads the signed
offset, the final code and the DONE time from each sample's ngspice log.
