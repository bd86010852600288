* ilmota mismatch bench: the loop bench on one mismatch sample
.param mc_mm_switch=1

* Ten points per decade keep the 80 runs short. The pass figure has wide margins
* (gain 77 dB against 60, pm_dm 77 deg against 55, pm_cm 60 deg against 50), and
* ten points move a phase margin by a few tenths of a degree.
.control
set ppd=10
.endc
.include loop.spice
