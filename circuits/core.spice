* Amplifier core: Miller OTA with its trim DAC in the first-stage load
.include circuits/ota.spice
.include circuits/trimdac.spice

.subckt core VDD VSS PD PBIAS PDAC INP INN OUT TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 HALF
Xota VDD VSS PD PBIAS INP INN OUT loadl loadr ota
Xdac VDD VSS PD PDAC TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 HALF loadl loadr trimdac

* wiring estimate
Xwl loadl VSS cparasitic c=10f
Xwr loadr VSS cparasitic c=10f
Xwo OUT VSS cparasitic c=20f
.ends core
