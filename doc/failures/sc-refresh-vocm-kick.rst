SC refresh kicks the vocm pin, ss, -40 C
=========================================

The supply floor's SC-mode descent on commit 42d4780 gave no figures at its
first two supplies. At ss_cold, full-rate, 1.62 V and 1.60 V, the step bench in
SC mode (``step_sc``, extracted core) ran to its end, but its measurement
stopped with "vocm event at 520.1 ns overlaps the next event". The loop bench
in SC mode stopped at 1.62 V with "Timestep too small" at node p1, 10 fs into
its transient, and finished at 1.60 V (gain 84.4 dB, output common mode
0.905 V).

Cause, as far as traced: the refresh phase connects the refresh capacitors'
bottom plates to vocm (switches sw6, sw7, sw12 and sw13 of every slice), and
each time p1 rises the bench's vocm pin, driven through its 1 kOhm source,
jumps. In the 1.60 V run the pin moved between 0.878 and 0.928 V around the
first large steps, in spikes every 80 ns that start just after p1 rises. The
measurement reads vocm as a piecewise-constant source with a 1 mV tolerance,
so a spike at the 520 ns step counts as a vocm step that overlaps it. The 1.62
V run is the sign-off point of corner ss_cold in SC mode, so rows
settle_full_sc, ovs_dm_full_sc, ovs_cm_full_sc, function_sc, ocm_corners_sc
and cm_ripple_sc at full-rate are expected to find no figure there as well;
no sign-off run was made to confirm it.

Fix, on main in commit f7012fa: the SC step bench reads vocm at its source,
and the loop bench's SC transient uses Gear integration. After the merge
(commit 1c63ab5) both benches gave figures at ss_cold in the supply floor's
runs at 1.52 and 1.50 V (record "Supply floor").
