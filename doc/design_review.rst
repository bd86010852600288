Design review
=============

The plan was reviewed twice before design work, by reading it against the
specification and working cases by hand. This table keeps each finding, what
was done about it, and the test or run that covers it now. Rows and benches
are those of ``signoff/ilmota.toml``; a finding whose test belongs to a part
not built yet says so, and that part stands in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 30 10 35 25

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - Quarter-rate at any corner: disabled slices' diodes and output devices
       sat on the shared lines, so the lines ran at a quarter density and the
       OTA at about 1/16 of its current.
     - Serious
     - Every gate a slice takes from a shared line passes a transmission gate
       and is pulled to its off rail when disabled; pairs on unswitched nodes
       (inputs, sense, vocm) have their tails pulled to vdd. The bias block is
       sliced the same way.
     - Project rows ``quarter_current`` and ``bias_lines`` (bench ranges);
       ``tests/test_netlists.py`` checks that no gate sits on a shared line.
   * - Reset at ss_cold with 1 sigma offset: the open first stage split o1 and
       the outputs by about 0.2 V, which Cf stored.
     - Serious
     - Equalisers on o1p-o1n and outp-outn, closed by ``rst``.
     - Rows ``function`` and ``settle_*`` (bench step resets twice), and
       the project row ``mismatch_settle`` (bench step_mc on 8 mismatch
       samples at ss_cold).
   * - UGF at ss_hot: gm1/Cc of 73 MHz left the crossing at 57 to 62 MHz.
     - Serious
     - Cc 0.8 pF, tail 140 uA, output stage 220 uA per side.
     - Rows ``ugf_full``, ``ugf_quarter`` at every corner.
   * - CM phase margin at ss_hot with 300 kOhm sense resistors.
     - Serious
     - 2 x 120 kOhm sense, each bypassed by about 1 pF, several times the
       error pairs' gate load.
     - Rows ``pm_cm_*`` and ``ovs_cm_*`` at every corner.
   * - Output CM at ss_cold: the error tail lost current at low headroom.
     - Serious
     - Error pair and tail in weak inversion; every bias branch is a replica
       of the device it biases, finger for finger, the tail replica at the
       tail's own VDS.
     - Rows ``startup`` (every corner) and ``mc_yield``.
   * - Power-down current counted the reference inconsistently.
     - Serious
     - The bench reference comes from vdd and is gated by pd; the core opens
       the ibias path in power-down.
     - Rows ``power_full``, ``power_quarter``, ``pd_current``.
   * - ready came too early after a wake into quarter-rate.
     - Serious
     - Separate counts per rate in the controller: 40 cycles full-rate and
       54 quarter-rate, the wake bench's slowest corner (ss_cold, 630 and
       852 ns) plus 25 %.
     - Project row ``wake_ready`` (count x 20 ns less the measured wake, every
       corner, both rates, the counts read from the RTL); ``ctrl_sim``
       checks each wake's count.
   * - A short low pulse on en left ready high.
     - Serious
     - A flop set asynchronously by every pd assertion holds ready low and
       restarts the count.
     - ``ctrl_sim`` case with a 5 ns pulse between clock edges (row
       ``ctrl_bench``); the planted fault that sets the flop from the
       synchronised en instead is caught by that row.
   * - Noise, rising-edge slew, headroom under o1, Rz switch, quarter-rate
       gain, rate-change charge sharing, CI time.
     - Minor
     - Taken into the budgets (pair area, sinks L = 4 um, 55 uA per slice
       and side in the output stage, a fixed Rz).
     - Rows ``noise``, ``settle_*``, ``gain_quarter``; the rate change runs
       in benches wake and system.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 30 10 35 25

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1. The CM crossover limit left too little CMFB current to hold the
       output CM against current errors.
     - Serious
     - Held: the CM crossover is 24 to 30 MHz across corners with 5 uA of
       controlled current per slice and side; the systematic errors come down
       to the bias replicas (tail, fold sources and sinks built from their own
       fingers), which keep the output CM within 8 mV of 0.9 V at every
       corner. Mismatch was the harder part: see the note on the output
       common mode under mismatch in quarter-rate.
     - Rows ``startup``, ``mc_yield``; loop bench prints ``ocm_v``.
   * - 2. No bench reset after a full-scale sample, and at 1.62 V, -40 C the
       equalisers did not conduct near 0.9 V.
     - Serious
     - The step bench resets again with the output at full scale, for the
       rate's settling time, and counts that sample's error. The case held:
       83 % error at ss_cold. The equalisers, the pass gates on o1, cmc and
       cmfb, and the network's reset switches now use low-threshold devices.
     - Row ``function`` at every corner.
   * - 3. The only configuration is of kind models, so rows required after
       extraction pass without a layout.
     - Serious
     - ilmota_core is drawn in Magic and has its own configuration of kind
       analog (DRC, LVS, extraction and the UGF on the extracted core); every
       bench of ``signoff/ilmota.toml`` simulates the extracted core with the
       schematic bias.
     - ``signoff/ilmota_core.toml`` (row ``ugf_core``) and the layout key of
       ilmota_core in ``signoff/ilmota.toml``.
   * - 4. Waking with rst low locks the outputs at vss.
     - Serious
     - The case holds. A wake run at tt with rst held low (outside CI) left
       the inputs at 0.63 V and both outputs at vss for 400 ns, until the
       next input step moved the inputs, and that sample came out wrong; a
       reset then restored it. The loop bench's operating point found the
       same state until its DC path held the input CM at vcmi. rst must stay
       high from pd release until ready, which the controller now does
       whatever sample_rst is.
     - ``ctrl_sim`` case of a wake requested with sample_rst low (row
       ``ctrl_bench``); rows ``ramp_latch`` and ``function_tt`` run the
       controller's routed netlist.
   * - 5. ready stays high for a few cycles after a rate change.
     - Serious
     - ready is forced low, without the clock, while the rate input differs
       from the applied rate, and the new rate's count runs with rst high.
     - ``ctrl_sim`` cases of a rate change each way, ready checked low
       before the next clock edge (row ``ctrl_bench``).

Review of the first whole circuit
---------------------------------

The first whole circuit was read and re-measured at tt and ss_hot, both
rates, with decks written apart from the project's. These are its findings,
with one more that the drawn core showed.

.. list-table::
   :header-rows: 1
   :widths: 30 10 35 25

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1. UGF read with the loop closed: vod/vid at the gates also counts
       the signal that Cf passes from the gates to the outputs.
     - Minor (limits still met)
     - The loop bench breaks the loop at the gates. The gates are driven
       through their own DC feed and the network's input nodes keep Cs, Cf
       and the switches; the gates' admittance, from a second run, is put
       back on those nodes by superposition. At tt the whole run reads
       101.4 MHz full-rate and 19.0 MHz quarter-rate with the loop broken, 136.0 and 21.7 MHz with it closed (extracted core).
     - Rows ``ugf_full`` and ``ugf_quarter`` (figure ``loop.ugf_mhz``, with
       ``loop.ugf_closed_mhz`` printed beside it), ``ugf_core`` on the
       extracted core; ``tests/test_loop.py`` checks the superposition.
   * - 2. A supply ramp with rst released early latches the outputs at vss:
       the output CM feeds back to itself through Cf and the tails with a
       gain near 100.
     - Serious
     - The fix is the controller's: rst high from its own reset and from pd
       release until ready. The longer fold sources lowered the input-CM
       loop's gain to 80 to 165 (loop bench, ``cm_input_loop``), which does
       not remove the latch.
     - Project row ``ramp_latch``: a 1 us supply ramp with the controller's
       routed netlist (standard-cell SPICE) driving pd, quarter and rst, at
       every corner, output common mode within 30 mV of 0.9 V; the
       ``ctrl_sim`` ramp case checks pd and rst through the ramp.
   * - 3. Nodes between two off devices float in power-down: 36 nodes more
       than 50 mV from a rail 5 us after pd (tt).
     - Serious
     - A pull on each (sa, sb and xe6 in the slice, the source-cascode nodes
       of every bias branch, the decode NOR's inner node). Worst node after
       the fix: 0.25 mV at ff_hot (extracted core).
     - Project row ``pd_float`` (bench pdfloat) at every corner, both rates.
   * - 4. Replica out of saturation: n6c in triode at ff_hot, p5c at 54 mV
       at ss_cold (and, measured here, 190 mV into triode at ss_hot).
     - Serious
     - n6c takes its gate from vbn and is wide; p5 feeds vbnc without a
       cascode; vbnc is lower, m5a/b wider. See the note on bias replicas
       out of saturation.
     - ``make saturation`` (record "Saturation margins"): no device below
       50 mV at ss_cold and ff_hot, outputs at the common mode and held at
       full scale.
   * - 5. Mismatch margin at 1.62 V: offset sigma 2.52 mV, 39 of 40
       quarter-rate samples, CM spread 14 mV.
     - Serious
     - Fold sources and PMOS bias sources at L = 4 (gm/ID about 6). Three
       attempts at the CM spread are recorded in the note on the mismatch
       margin at 1.62 V; each that met the aim cost the CM loop too much
       phase margin. 200 samples per rate: offset sigma 0.99 and 1.78 mV,
       198 of 200 quarter-rate samples within 30 mV (worst 32.8 mV), so the
       CM aim (20 mV) is not met.
     - Rows ``offset_sigma`` and ``mc_yield``; ``make yield`` (record
       "Mismatch yield").
   * - Wake-up not monotonic: the output CM reached 0.77 V, fell to 11 mV
       and reached 0.9 V only 300 ns after pd release.
     - Minor (stretch row)
     - Traced line by line: vbp, which carries every fold source's gate, is
       pulled down by 40 uA and took 300 ns, and the NMOS lines fed from it
       waited. A start-up kick (k1 to k3 in the bias) pulls vbp down until
       vbn comes up. On the extracted core (record "Wake-up") the outputs
       are held at vss until the CMFB's tails come on (about 70 ns), rise
       at 110 to 150 ns, overshoot to 0.943 V and settle with vbp's recovery
       and the CM sense network's 65 ns tail: 423 ns at tt, 630 ns at
       ss_cold. Three attempts at the bias start-up are recorded there; none
       was kept, and the sense tail alone exceeds the 200 ns stretch limit.
     - Row ``startup``, the project row ``wake_ready`` and the stretch row
       ``wakeup`` (bench wake), listed unmet in ``signoff/pending``.
   * - Minor: a loop_ol.txt cut at a line boundary was accepted; no loop
       test had several unity crossings; two tests could not fail; junction
       perimeters 5 to 7 % high in the hand-written SPICE; the kit's path in
       the decks; rst driven without source resistance; the sense resistor
       at 65 kOhm.
     - Minor
     - Each mended: every AC file must hold the same sweep; a three-crossing
       case in both orders; the gm/ID test checks its figures against
       diodes and the mismatch test reads the locked limits; the kit's
       formula everywhere; no absolute path; 200 Ohm on rst, pd and quarter;
       L = 59.35 um for 60 kOhm at tt.
     - ``tests/test_mc.py``, ``tests/test_loop.py``, ``tests/test_gmid.py``,
       ``tests/test_netlists.py`` (every hand-written netlist).
   * - Minor: disabled slices leak 11.6 nA each at ff_hot through m4a/b
       into o1.
     - Minor
     - Kept, with the reason beside the pulls in the slice: the leak is
       common to both sides and small against the 5 uA per side the CMFB
       controls, and pulling fa low instead would open a path from the tail
       pull-up through the pair.
     - Row ``startup`` and the loop bench's ``ocm_v`` at ff_hot.
   * - Drawn core: the shared CMFB line and its pass gates carried 0.65 pF
       of wiring, and the extracted CM loop's phase margin fell to 20 to
       30 deg.
     - Serious
     - Each slice closes its own CMFB through a local node, with no switch
       or shared line in the loop; the CM loop is broken at the sense node.
       The layout keeps the inputs away from the outputs (a first draw
       coupled 35 fF from outp to inn, a 3.5 % Cf mismatch). Cc grew from
       0.8 to 1.0 pF, which took the extracted CM loop from 52 to 60 deg at
       ff_hot and its small-step overshoot from 22 to 12 %. See the note on
       the CM loop on the extracted core.
     - Rows ``pm_cm_full`` and ``pm_cm_quarter`` on the extracted core.

Review of the switched-capacitor CMFB plan
------------------------------------------

The plan of the switched-capacitor CMFB mode (the specification's later work)
was reviewed by hand against the specification, the architecture and the
kit's models, with the project's gm/ID tables at tt, ss -40 C, sf and fs
-40 C and ff 85 C, before any of it was designed. The plan had the SC
network's control node drive a PMOS (me5s) into the CMFB diode, because a
control node that follows the output common mode and drives the first stage
directly closes a positive loop around the inverting second stage. The
reviewers confirmed that sign and found the faults below; the plan was fixed
before the design work.

.. list-table::
   :header-rows: 1
   :widths: 30 10 35 25

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1. me5s and its vbe replica (3.5/2 um at 5 uA) need 1.39 to 1.42 V
       at ss and sf, -40 C, so vbe sits 0.11 V above vss at 1.5 V and the
       replica's NMOS sink leaves saturation: the output CM moves -19 to
       -22 mV at 1.5 V and -8 to -10 mV at 1.62 V, before fold imbalance
       and mismatch.
     - Serious
     - me5s and the replica in weak inversion, W/L = 16/1 (vbe at least
       0.29 V at 1.5 V, gm 65 to 89 uS).
     - Project rows on the SC output common mode at every corner and at
       1.5 V, ss, -40 C; ``make saturation`` with vbe's sink.
   * - 2. A quarter-to-full rate change in SC mode enables slices 1 to 3
       with their control nodes at vdd and no preset; slice 0 alone must
       carry 20 uA on cmc and the output CM falls about 0.45 V.
     - Serious
     - The preset runs on every rate change in SC mode as on a wake or a
       mode change, and the controller runs refresh cycles during the
       count.
     - The wake bench's rate change in SC mode; ``ctrl_sim``.
   * - 3. A switch in series with the sense capacitors sits at 0.9 V, where
       at 1.5 V, ss, -40 C the low-threshold NMOS is below threshold and
       the PMOS off (about 1 MOhm for 2 um): the sense pole falls to about
       8 MHz. The CT sense network's cut switches at the outputs would need
       hundreds of um for 100 to 200 Ohm.
     - Serious
     - Cs is wired to the outputs; preset and refresh go through Cr alone,
       whose switches act during reset and may be slow. The CT sense
       network is cut at its sense-node end, 5 kOhm or less for the two
       sides together at 1.62 V, ss, -40 C; the junctions of every switch
       count in the 0.3 pF output-load budget.
     - Rows ``pm_cm_*`` in both modes; the SC mode's rows at 1.5 V.
   * - 4. In SC mode vocm reaches only Cr, off the loop during the amplify
       phase, so the step bench's vocm step moves nothing and the CM
       overshoot cannot be read.
     - Serious
     - The step bench kicks both outputs through two equal capacitors from
       a pulse source for the CM overshoot in SC mode; a vocm step is
       followed over several refreshes.
     - SC-mode project rows on the CM overshoot and on vocm tracking.
   * - 5. A behavioural source closing each slice's control node at DC in
       the AC benches is an ideal amplifier inside the IP, and sets the SC
       mode's output CM by construction.
     - Serious
     - The SC mode's output CM (corner and mismatch rows) comes from
       transients with the real phases. The DC closure stays only for the
       small-signal rows (gain, UGF, margins) and is documented as the
       bench's, like the loop bench's DC paths.
     - SC-mode rows on the output CM from the step and mismatch benches.
   * - 6. The loop-gain figures mixed two control-node capacitances: with
       me5s 3.5/2 the SC loop's mid-band gain was half the CT loop's, and
       the quarter-rate CM excursion would grow toward 15 mV.
     - Minor
     - Fixed with 1 (k gm 30 to 41 uS against 36 to 45 uS in CT mode); the
       AC benches hold Cr in its amplify-phase state.
     - SC-mode rows ``cm_step`` and ``pm_cm_*``.
   * - 7. Charge injected onto the control node at p2's fall shifts the
       output CM about 5 mV for the whole amplify phase.
     - Minor
     - Half-size dummy switches on the control node's side.
     - SC-mode refresh-disturbance rows.
   * - 8. Leakage onto the control node through a short pull-up at ff,
       85 C moves the output CM about 35 mV/us between refreshes.
     - Minor
     - Every device with a large VDS on the control node at L = 0.5 um or
       more.
     - SC-mode rows at ff_hot; the refresh-disturbance rows.
   * - 9. One preset edge releases the control node, swaps the capacitors'
       plates and starts p2 with no gap; an asynchronous rst through one
       flop leaves 0 to 20 ns between the phases.
     - Minor
     - The preset only holds the control node at vbe and Cr on the
       references; the phases come from rst through two flops, p2 while
       both are high and p1 while both are low, and rst must stay high for
       at least three cycles.
     - ``ctrl_sim`` cases on the phases' order and gaps.
   * - 10. Capacitor plates float in power-down and in disabled slices.
     - Minor
     - Pulls on Cr's plates; Cs sits between an output and the control
       node, both pulled.
     - Row ``pd_float`` in SC mode.
   * - 11. If me5s drained on the other side of the CT loop's break, the
       Tian probe would miss the SC loop.
     - Minor
     - The SC loop has its own break: the SC network reaches the outputs
       through two core pins, joined to the outputs above the core, where
       the loop bench breaks it in SC mode.
     - SC-mode rows ``pm_cm_*``.
   * - 12. The plan gave no CPU figure for about 110 more runs against the
       30-minute CI aim.
     - Minor
     - Measured once built: a whole run took over two hours, past CI's
       limit. KLU, nodesets that the loop bench takes from its own first
       operating point, the longest runs first and two faults aimed at short
       rows brought it down (note "CI past its two hours"); see the README's
       CI time.
     - ``.ci/run``.

Review of the drawn core, the model and the controller
------------------------------------------------------

The landed project was run whole on a clean clone, and the extracted core was
re-measured with decks written apart from the project's (the design review's
section of the same title). Its findings, and two that the switched-capacitor
work showed in the continuous mode, with what was done:

.. list-table::
   :header-rows: 1
   :widths: 30 10 35 25

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1. The extracted core's output common mode stood 48 to 60 mV from
       vocm at the skewed processes, sf and fs, 1.62 V.
     - Serious
     - Traced to the kit's threshold shift, which scales with each
       instance's width: the schematics stated devices of many fingers as
       one wide instance (note "Output common mode at the skewed processes
       on the drawn core"). Every MOSFET is now stated as its drawn finger
       times the count. The loop bench at the four skewed crossings, CT
       mode, reads 2.4 to 5.2 mV (record "Crossings of the corners", run on
       commit 1c63ab5). The correcting stage was not reworked, and the
       mismatch yield record was not made again (``aim:mismatch_cm`` in
       signoff/pending).
     - Project row ``ocm_corners`` (10 mV) at every corner; the crossings
       record.
   * - 2. The drawn input pair was not the schematic's (4 fingers of
       2.23 um against 2 of 4.45 um), and the extracted fold currents
       differed by 2 to 5 % at sf.
     - Serious
     - Schematics state every drawn finger; ``tests/test_fingers.py`` holds
       each device's finger width, length and count in the extraction
       against the schematic, and the layout script draws each finger at the
       netlist's width and stops with an error on a device drawn with
       another finger count than the netlist's. The record "Slice currents"
       has every conducting device of slice 0 within 0.72 % between the
       schematic and the extracted core at tt, at 1.62 V, -40 C, typical, and
       at the crossing sf, 1.62 V, -40 C (commit 146d4ed).
     - ``tests/test_fingers.py``; LVS.
   * - 3. The model had no common-mode path, and missed model_settle at
       ss_cold, quarter-rate (48.8 %).
     - Serious
     - A second stage per side with class-A limits, the CT sense network
       behind its mode switch, the CM loop on the first stage's common
       mode, and in SC mode the refresh capacitors switched by the phase
       pins; every parameter measured from the transistors at the corner
       (note "Model settling at ss_cold, quarter-rate").
     - Rows ``model_settle`` and ``model_settle_sc`` at every corner and
       rate.
   * - 4. The controller's routed netlist skipped counts at ff_cold.
     - Serious
     - ngspice's step across the flops' switching; the benches that carry
       the netlist take their clock from ``bench/clock.spice``, whose edges
       carry a corner every 0.1 ns (note "Controller's count skipping at
       ff_cold in the supply-ramp bench"). The CT supply-ramp bench at
       ff_cold counts 40.
     - Rows ``ramp_count`` and ``ramp_count_sc``.
   * - 5. Noise is white above a few MHz, and the CMFB's correcting devices
       carry a quarter of it.
     - Minor (stretch row)
     - Not reworked; the breakdown stands in the stretch row's reason in
       signoff/pending.
     - Stretch row ``noise``.
   * - 6. (SC work) The CT sense network's cut switches, a low-threshold
       NMOS at 0.9 V, all but opened on the high output's side at ss_cold:
       the output common mode rose 157 mV during a full-scale step.
     - Serious
     - Transmission gates at the outputs' end of the resistors, where one
       half has the whole swing as its gate drive (note "CT sense network's
       cut at full output swing, ss, -40 C"): 18.5 mV full-rate, 5.5 mV
       quarter-rate, CM overshoot 11.7 %; a 32 um PMOS at the sense end had
       cured the swing but loaded sense (CM overshoot 26 % at ff_cold).
     - Rows ``cm_step`` and ``ovs_cm_*``; the saturation record.
   * - 7. (SC work) The first cut put its switches in the CT sense bypass's
       path, and the CM overshoot at ff_cold rose to 19.4 %.
     - Serious
     - Bypass capacitors straight to the sense node (note "CM overshoot at
       ff, -40 C from the CT sense network's cut").
     - Row ``ovs_cm_full``.

How the switched-capacitor mode was judged
------------------------------------------

The SC mode (pin sc) was judged as the continuous mode is: every row of the
specification has an SC counterpart with the same limit (names ending in
``_sc``, project rows of ``signoff/ilmota.toml``), at every locked corner, on
the extracted core, with the phases from the benches' pulse sources (p1 the
first 20 ns of every 80, p2 40 to 60 ns). The mode's own rows hold the
output CM ripple that the refresh leaves (5 mV), vocm tracking, and gain,
settling and output common mode at 1.5 V, ss, -40 C. The supply-floor record
steps the supply down at ss, -40 C in both modes. The planted fault
``tests/faults/sc_refresh_phases_swapped.patch`` swaps one refresh
capacitor's phases.

What the drawn core showed, each in a note of doc/failures:

* Coupling from the phase lines onto the control node and the CMFB diode's
  node moves the output common mode by about 20 mV per fF, against the
  sense capacitors' 40 fF per side and slice. The channel router put those
  nodes beside the phase lines; five attempts and the final shielding and
  dummy switches are in "SC mode's output common mode off by the control
  node's coupling" and "SC mode's refresh ripple on the drawn core".
* Each p1 kicks the vocm pin through the refresh switches, and the refresh
  capacitors sample it on that edge. vbe, the reference they sample beside
  it, is decoupled on the core by 2 pF; 2 pF on vocm moved the refreshed
  output common mode by 3 mV only and were taken out again, and the
  datasheet asks for vocm from a low impedance in SC mode.
* At every p2 the refresh capacitors' bottom plates, at vocm since p1, meet
  the outputs, so each p2 kicks the differential output by a share of vod
  (17 mV at tt for a 0.8 V output): the mode's settling rows read the kick
  that falls last in the window. Not fixed; the fix is a refresh that meets
  the outputs only while rst holds them together, in the controller and the
  benches.
* The preset holds the control node at vbe with the CM loop open, so the
  refresh must then bring the outputs up over many periods: the SC wake
  takes 1 to 2 us, and the controller's SC counts are 125 and 119 cycles
  (note "SC-mode wake counts shorter than the SC wake").

The rows that the mode misses stand in signoff/pending with their figures.

The controller's mode change
----------------------------

Each rule of the controller's mode change (the specification's rules for the
rate change, applied to sc_req) and of the refresh phases, with the case of
``ctrl_sim`` (tb/ctrl_check.py, RTL around the model) that covers it:

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Rule
     - Covered by
   * - sc_req passes two flops; a pulse shorter than a clock period is
       either missed whole or applied whole.
     - Cases ``mode_up``, ``mode_down`` and ``mode_pulse`` (sc follows
       within three edges, ``*_applied``).
   * - ready falls at once while sc_req differs from the applied mode.
     - ``ready_mode_mismatch``, checked in every sample.
   * - rst stays high and the mode's count runs after every change, also
       during a wake.
     - ``*_rst_held`` and ``*_count`` for ``mode_up``, ``mode_down`` and
       ``mode_in_wake``; ``wake_full_sc``.
   * - The sticky pd flop holds ready low after any pd assertion.
     - ``short_pulse`` and ``pulse``, as before; the planted fault
       ``ctrl_pulse_unseen.patch``.
   * - p1 and p2 never overlap and are a clock cycle apart; each is high one
       cycle of four.
     - ``phase_overlap`` in every sample, ``phase_gap`` and
       ``phase_spacing`` per refresh run; the planted fault
       ``ctrl_phase_gap_dropped.patch`` (p2 with no gap) fails 196 checks.
   * - pre is high for the first 8 cycles of every refresh run, p2 held low
       meanwhile.
     - ``pre_length`` and ``p2_in_preset`` for ``refresh_after_wake`` and
       ``refresh_after_change``.
   * - Phases and pre are parked low in power-down and in CT mode.
     - ``phases_parked_pd`` and ``phases_parked_ct`` (cases
       ``parked_pd_sc`` and ``parked_ct``).
   * - No output is unknown after reset.
     - ``ctrl_reset`` (Icarus), counting sc, p1, p2 and pre with the
       others.

The design review's fix for its finding 2 on the SC plan, a preset on every
rate change in SC mode, was built and measured in the wake bench at ss_cold:
the outputs fell to about 10 mV during the preset and ended 115 mV off,
against 37 mV without it, so it was taken out again; the wake bench's rate change in SC mode
covers the case as it stands.
