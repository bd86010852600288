Mismatch margin at 1.62 V, -40 C
================================

The first whole circuit had an offset sigma of 2.52 mV (the specification's
limit is 3) and 39 of 40 quarter-rate samples within the output CM window at
ss_cold, with a CM spread of 14 mV. We aimed at 2.0 mV, all 40 samples in
both rates and a worst output CM error of 20 mV.

The figures below come from an operating-point deck (the loop bench's
operating point alone) on 40 mismatch samples at ss_cold, quarter-rate,
schematic, with the phase margins from the loop bench at tt and ff_hot,
full-rate. The starting point, with the saturation repairs of the vbt and
vbnc replicas already in, read an offset sigma of 2.33 mV and an output CM
spread of 12.2 mV (worst 41 mV).

1. Every CMFB device at four times its area, same W/L (error pair, its PMOS
   loads and mirror, the CMFB diode and the controlled sinks), with the fold
   sources and their replicas at L = 4: offset 1.65 mV, CM spread 6.7 mV,
   worst 17 mV, so both aims met. Rejected: the gate capacitance on the error
   amplifier's load nodes and on the cmfb line brought the CM loop's phase
   margin down to 24 deg at ff_hot, full-rate, where four slices put the CM
   crossover near 25 MHz.
2. One group at a time, to find the terms (four times the area each): error
   pair 10.8 to 9.9 mV (pm_cm 55 deg at ff_hot), PMOS loads and mirror 8.9 mV
   (42 deg), CMFB diode and sinks 9.4 mV (42 deg). The fold sources, sinks
   and bias replicas together move the CM spread by less than 1 mV; the error
   amplifier's own offset and its two mirrors carry nearly all of it. The
   mirrors' error reaches the sense node divided by half the error pair's
   transconductance, so it counts twice.
3. Lower gm/ID in the CMFB mirrors at about the same pole frequency (diode
   and sinks at L = 1.5, W = 1.3; loads at L = 1.2, W = 2) with the larger
   error pair: CM spread 9.2 to 9.4 mV, worst 26 to 31 mV, pm_cm 49 to 51 deg
   at ff_hot. Rejected for the phase margin.

Kept: the fold sources and the PMOS bias sources at L = 4 (gm/ID about 6,
twice the area), which leaves the CM loop as it was. The record
"Mismatch yield" (``make yield``, 200 samples per rate at ss_cold on the
schematic) reads an offset sigma of 0.99 mV full-rate and 1.78 mV
quarter-rate, so the offset aim is met. The output CM error has a sigma of
4.9 mV full-rate (worst 16.5 mV, 200 of 200 pass) and 11.0 mV quarter-rate
(worst 32.8 mV, 198 of 200 pass), so the CM aim is not met in quarter-rate.
Meeting it needs more correcting transconductance per slice without a lower
CMFB pole, for example an error amplifier that uses both of its outputs,
which changes the slice's topology and is left for later work.
