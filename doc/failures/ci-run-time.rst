CI past its two hours
=====================

With the SC mode every bench ran in both modes, and CI on a clean clone of
commit 2f201df did not end within its 7200 s: the build and the 449 tests took
four minutes, and ``make check`` was stopped in the ilmota sign-off. A whole
run took well over two hours.

Cause, from single runs timed on this machine (commit 2f201df's circuit):

- ngspice here solves with SPARSE 1.3 unless told otherwise. The step bench at
  tt, full-rate, took 151 s with it and 100 s with KLU, its figures alike to
  eight digits (settled error 0.0281320246 against 0.0281320263 %).
- The loop bench solves an operating point for each of its nine ac sweeps (the
  mismatch bench: eight). The extracted core's operating point needs about
  1000 Newton steps of gmin stepping, 13 of the 15 s that each sweep took, so a
  mismatch sample took 100 s in CT mode and 240 s in SC mode, and the 160
  mismatch samples were a third of the run.
- The SC loop's refreshed transient ran ten 80 ns periods.

Fix:

- KLU for every run (``[spice] options = "klu"`` in both configurations).
  Four decks set SPARSE back: the noise bench for its .noise (kit notes,
  ngspice 45); the model fit's held-output deck, whose operating point failed
  every gmin and source stepping under KLU; the model fit's sweeps, whose
  operating points in SC mode failed dynamic gmin stepping at ff_cold and
  ss_cold and took minutes in the slower steppings; and ctrl_sim, where the
  d_cosim bridge's control node left the matrix singular and the transient
  stopped at 210 ns. The first whole run with KLU found the last three.
- The loop bench's nodesets are parameters (``bench/loop_nodeset.spice``,
  written by ``tools/nodeset.py`` from a typical operating point): after the
  first operating point the control block sets each to the voltage found
  (alterparam) and a reset applies them, keeping the mismatch sample. Each
  sweep's operating point then converges in about 16 Newton steps: the loop
  bench at tt, CT mode, took 21 s against 110 s, with every figure as before,
  and a CT mismatch sample about 30 s. KLU cannot place a nodeset on a node
  with no conductance of its own (the DC closure's source nodes), so those are
  left out.
- The SC loop's transient runs eight refresh periods; from the closure's
  operating point the period's average approaches its final value by about
  0.4 a period, 0.04 mV away in the seventh at tt.
- The supply-ramp and system benches may run 60 minutes (``minutes = 60``),
  the SC system bench 120: with the controller's netlist it simulates about
  10.6 us, and in the first whole run with KLU it had not ended after 60
  minutes beside the other runs. Its row and the SC supply ramps' come first
  among the project's rows, since signoff starts the runs in the order of the
  rows, the specification's first.
- The planted faults each rerun their row at every corner, on one core of the
  eight and two runs at a time, after all the rows. Two were aimed at rows of
  ten wake runs: ``cmfb_inputs_swapped`` at row startup (about three minutes a
  run) and ``sc_refresh_phases_swapped`` at row wake_ready_sc, under whose
  fault each SC wake run took over ten minutes. The first now aims at
  pm_cm_full (five loop runs; -109.6 deg at tt in a patched copy), the second
  at a new row of the power bench, power_ocm_sc: the outputs' common mode while
  the idle power is read (899 mV from vocm under the fault at tt, 9.6 and
  7.1 mV without it), which also holds the power rows in their working state.
  Row wake_ready_sc now fails without the fault anyway (ff_hot, quarter-rate),
  so it could catch nothing. In the CI run on commit 3a97b60 the second was
  caught; the first was not: at ss_cold the loop bench's operating point
  latched under it and gave no value, which the sign-off does not count as a
  catch (a listed miss in signoff/pending).

The CI run on commit 3a97b60 took 101 min 14 s: the ilmota spec check
5614 s, its faults 186 s, the drawn core's run about two minutes.

- The long benches keep only the vectors they write (``.save``). With every
  node kept, memory grows with the run: the SC system bench reached 5.7 GB
  after 47 minutes, the system bench 3.6 GB and each SC supply ramp 2.7 GB, and
  the eight runs of a CI run and one SC system run beside them held 21 of
  this machine's 23 GB when the kernel killed that one (5.7 GB) for memory;
  the CI run was stopped there, as its own long runs were still growing.

What it did not fix: the SC benches still take two to three times the CT
ones, since every refresh edge is a breakpoint, and the run stays over the
aims of 40 and 50 minutes.
