CT sense network's cut at full output swing, ss, -40 C
=======================================================

The saturation record (``make saturation``, schematic, commit 67fcc86 with
the record's new device rules) no longer holds the output common mode with
the outputs at a full-scale step at ss_cold. With vod = +0.8 V the outputs
sit at 1.487 and 0.687 V, a common mode of 1.087 V against vocm's 0.9 V, at
both rates. The same record before the SC mode (commit 85b87b0) held them at
1.299 and 0.499 V. At ff_hot every case is still held.

Cause: since the SC mode (commits 45431a2 and 69f5ff9) each sense resistor
reaches the sense node through a low-threshold NMOS switch whose gate (ctc)
sits at vdd in CT mode. An operating point of the saturation bench at
ss_cold, vod = +0.8 V, printed the resistor's end (senp) at 1.309 V while the
sense node sits at 0.899 V and ctc at 1.620 V. The switch on the high side
then has 0.31 V of gate drive from its source at senp, so the high output's
resistor barely reaches the sense node, the sense node follows the low output,
and the loop settles the outputs' average about 190 mV high.

The same loss shows on the extracted core at ss_cold, full-rate, in the step
bench's CM excursion during a 0.8 V step (``cm_step_mv``, which no row judges
at full-rate): 157 mV at 1.62 V, 198 mV at 1.60 V and 226 mV at 1.56 V (record
"Supply floor"). The CT mode's settling there rises from 47 ns at 1.62 V to
198 ns at 1.58 V, which we take to come from the same switch, though no run
has separated the two yet.

Fix: a PMOS beside each cut switch, gate on sc (low in CT mode), so that the
pair passes the output range as a transmission gate. A standard PMOS of two
4 um fingers (L = 0.15 um) was tried first: at ss_cold, 1.62 V, in a 0.8 V
step its branch on the high output still read about 30 kOhm against the
resistor's 64 kOhm, since the PMOS at 0.9 to 1.05 V with its body at vdd sits
near its threshold too, and the output common mode rose by 45 mV during the
step (a copy of the step bench's deck that writes senp, senn and sense). A
low-threshold PMOS of eight 4 um fingers (L = 0.35 um) at the same place
cured the swing (full-rate CM excursion 18.4 mV at ss_cold) but loaded the
sense node, and the CM overshoot after a vocm step rose from 15.2 to 26 % at
ff_cold and to 21 % at tt (whole run on commit 146d4ed, stopped; the same
bench without the PMOS read 15.1 %).

Kept: the cut moved to the outputs' end of each resistor, a transmission
gate of a low-threshold NMOS (gate ctc) and a standard PMOS (gate sc), two
4 um fingers each. With a full-scale output one half of each gate has the
whole swing as its gate drive, and the sense node carries no switch. Step
bench, CT mode, extracted core, on the circuit of commit f1910ed
(``signoff sim signoff/ilmota.toml step --corner C --at sc=0``): at ss_cold
full-rate CM excursion 18.5 mV (157 mV with the NMOS alone), CM overshoot
11.7 %, settling 47.6 ns; quarter-rate CM excursion 5.5 mV (row cm_step,
10 mV), settling 155.0 ns; at ff_cold full-rate CM overshoot 13.6 %. The
saturation record (``make saturation``) holds every full-scale case on commit
6e3b844.
