# Sizing sweeps below the leakage floor

The first sweeps ran from Vgs = -0.3 V and kept every row. The extraction then gave n below 1 (down to 6e-5) for 52 of the 72 devices, because gm/ID peaked at the start of the sweep at up to 7e5 1/V, far above 1/UT. Below a current of 0.1 pA to 30 pA, depending on corner and length, the PSP operating point's gm no longer follows the slope of ids (at -0.3 V it is even negative for the 0.13 um NMOS at tt), in the region where leakage sets the current. The sweep script now compares gm with d(ids)/dVgs and drops every row up to the last one where they differ by more than 2%. Every length then has its gm/ID peak inside the kept rows, with n between 1.19 and 1.55 over all corners. The run that showed it was `python -m sizing.sweep` followed by a scan of the per-length gm/ID maximum in sizing/data/*.csv.
