CM overshoot at ff, -40 C from the CT sense network's cut
=========================================================

The SC mode's first drawn version (commit 45431a2) cut the CT sense network
from the sense node with low-threshold NMOS switches (8 fingers of 4 um per
side) between the junction of each sense resistor and its bypass capacitor
and the sense node. The step bench on the extracted core at ff_cold,
full-rate, then read a CM overshoot of 19.4 % against the row cm_overshoot's
18.1 %, where the core before the SC mode read 11.3 %.

Cause: the bypass capacitors, which carry the CM loop's sense above a few
MHz, reached the sense node only through the switches. The switches' series
resistance and their own capacitance on sense and on senp/senn added a pole
and a zero in the CM loop's mid-band path, and at the fast, cold corner,
where the CM crossing is highest, the loop's margin fell.

Fix: the bypass capacitors go straight from each output to the sense node,
and only the sense resistors pass through the cut, with switches of 2
fingers of 4 um per side. In SC mode the sense node is pulled to vss, so the
capacitors load each output with 1 pF to vss and the resistors carry no
current.

Results on the extracted core, ``signoff sim signoff/ilmota.toml step`` and
``loop`` at ff_cold on the fixed netlist before it was committed: full-rate
CM overshoot 15.2 %, settling 34.8 ns, settled error 0.038 %, DM overshoot
0.0009 %, CM excursion 6.7 mV; quarter-rate CM overshoot 2.6 %, settling
113.9 ns. Loop, CT mode: full-rate gain 82.2 dB, UGF 139.8 MHz, DM phase
margin 88.3 deg, CM phase margin 61.0 deg; quarter-rate CM phase margin
76.2 deg.
