* ilmota mismatch bench: the loop bench on one mismatch sample
.param mc_mm_switch=1

* Every operating point here ends in gmin stepping, so the direct Newton
* iterations before it are skipped.
.option noopiter

* Five points per decade keep the 80 runs short. The pass figure has wide margins
* (gain 77 dB against 60, pm_dm 77 deg against 55, pm_cm 60 deg against 50), and
* five points move a phase margin by 0.2 deg against twenty.
.control
set ppd=5
set skip_closed=1
.endc
.include loop.spice
