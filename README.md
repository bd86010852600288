# ilmota

ilmota is a fully differential two-stage OTA with continuous-time common-mode
feedback, a hard IP block on SKY130 (1.8 V devices). It buffers the sampled
signal ahead of the ADC in an optical-link receiver's monitor path, as a
gain-of-two switched-capacitor stage, with a 60 MHz unity-gain frequency from
1.62 V. A pin selects full-rate or quarter-rate (a quarter of the current), a
power-down pin turns everything off with every node at a rail, and a reset pin
equalises the OTA while the sampling network resets. A small controller,
ilmota_ctrl (SystemVerilog, taken through the kit's stock OpenROAD flow on
sky130hd), sequences those pins from a 50 MHz clock, and a Verilog-A model
stands in for the transistors in system simulations. The datasheet
(`doc/datasheet.rst`) describes the block to its users.

The OTA is four identical slices on shared first-stage and output nodes.
Quarter-rate keeps slice 0 and cuts the other three off with the switches that
power-down uses, so every enabled device keeps its current density and every
stage's gm scales by exactly four. Each slice is a folded cascode with an NMOS
input pair at gm/ID 10, a common-source NMOS output stage with Miller
compensation (cap_mim_m3_1 with a res_high_po nulling resistor), and a CMFB
error amplifier that senses the outputs through res_high_po resistors and
drives part of the first stage's sinks through a node of its own, so the CM
loop has no switch and no long line in it. The core (the four slices and the
shared devices) is drawn in Magic; the bias distribution stays a schematic.

A second CMFB mode, selected by the pin sc, is switched-capacitor (SC): the
continuous-time error amplifier and its sense resistors are cut off, and in
each slice two sense capacitors from the outputs to a control node, refreshed
against vocm and a replica reference vbe by two phases (p1, p2) from the
controller, drive the CMFB diode through a PMOS (me5s). It is meant for a
supply below the specification's. As drawn it does not yet meet its settling
and ripple rows: each refresh kicks the differential output (see "State of
this commit" below and signoff/pending).

```
           vdd   ibias (10 uA)   pd   quarter
            |         |           |      |
    +-------v---------v-----------v------v--------+
    | ilmota_bias: reference, decode en0..3,       |
    |  four sliced branches of cascoded replicas   |
    +----+------------------------------------+----+
         | vbn vbnc vbp vbpc vbpo vbt         | en, enb
    +----v------------------------------------v---------------+
    | ilmota_core: 4 x ilmota_slice on shared o1p/o1n, outp/n  |
    |   slice: NMOS pair, folded cascode, CS output stage,     |
    |          CMFB error amplifier, pass and pull switches    |
    |   shared: Cc + Rz per side, CM sense 2 x 60 kOhm with    |
    |          bypass caps, reset equalisers, vbt decoupling   |
 inp, inn ->             rst ->  vocm ->          -> outp, outn
    +---------------------------------------------------------+
```

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| inp, inn | input | OTA inputs, common mode 1.0 V set by the network's reset (its switches and reset time: the datasheet, section Operating conditions) |
| outp, outn | output | common mode 0.9 V, each 0.5 to 1.3 V for a 0.8 V differential step |
| vocm | input | output common-mode reference, 0.9 V, drives gates only |
| ibias | input | 10 uA sunk into the reference diode; the path opens in power-down |
| pd | input | 1 = power-down |
| quarter | input | 1 = quarter-rate |
| rst | input | 1 = equalise o1p/o1n and outp/outn; must stay high from pd release until the OTA has settled |
| sc | input | 1 = SC CMFB mode |
| p1, p2 | input | SC refresh phases, non-overlapping; p1 puts the refresh capacitors on vocm and vbe, p2 beside the sense capacitors |
| pre | input | 1 = hold each control node at vbe (the SC mode's preset) |

The controller drives pd, quarter, rst and the SC-mode pins:

| Pin | Direction | Function |
|---|---|---|
| clk | input | 50 MHz clock |
| rst_n | input | controller reset, active low, asynchronous: powers the OTA down and holds rst high |
| en, rate | input | 1 = OTA on, 1 = quarter-rate requested; asynchronous, each through two flops |
| sample_rst | input | the system's per-sample reset, passed to rst while ready |
| sc_req | input | 1 = SC CMFB mode requested; asynchronous, through two flops |
| pd, quarter, rst | output | to the OTA; quarter follows rate through its two flops, in power-down too, and rst_n clears it |
| sc | output | the OTA's mode: follows sc_req through its two flops on every clock edge, in power-down too, so it keeps the requested mode while pd is high; rst_n clears it |
| p1, p2, pre | output | the OTA's refresh phases and preset; low in CT mode and in power-down |
| ready | output | 1 once the OTA has settled after a wake, a rate change or a mode change |

pd rises at once when en falls or rst_n is low and falls on a clock edge once
en has passed its synchroniser. From its own reset, from pd's release and from
every rate change the controller holds rst high and counts the rate's wake
time (40 cycles full-rate, 54 quarter-rate: the slowest corner's measured wake
plus 25 %), then raises ready. ready falls at once when the rate input differs
from the applied rate, and a flop set by any pd assertion, however short,
holds it low and restarts the count. A mode change on sc_req works like a rate
change, with the SC mode's own counts (125 cycles full-rate, 119 quarter-rate,
set the same way). In SC mode p1 and p2 are each
high one clock cycle of four with a cycle between them, and pre is high for
the first 8 cycles after pd's release or a change into SC mode, with p2 held
low.

## Results

![ilmota_core as drawn: four slices below, the shared devices and MIM capacitors above](doc/layout.png)

The core is 208.6 x 293.9 um (60,831 um2 by signoff's count), drawn by
`layout/ilmota_core.tcl` with the kit's device generators; the picture is drawn
from the built GDS. Magic DRC and the kit's KLayout deck are clean, netgen LVS
matches and the row ugf_core is met (`signoff run signoff/ilmota_core.toml`,
SIGNOFF PASS in the CI run on commit 3a97b60).

### State of this commit

Every figure of this section comes from one whole run: `bash .ci/run` on a
clean clone of commit 3a97b60 with an empty HOME, 2026-12-26 (Python
packages, the build from source, pytest and both sign-off runs), simulated in
ngspice 45 with every bench on the extracted core. It took 101 min 14 s
(6074 s) on this 8-core machine, over the aims of 40 and 50 minutes (row
`ci:time` in signoff/pending). The commits after
it changed the README, the datasheet and its curves, the open items'
figures, and the power bench's as_printed in `signoff/ilmota.toml` (below). In that run `signoff run
signoff/ilmota.toml` ended `SIGNOFF FAIL` on two items: row power_ocm, a
figure that signoff took for a unit slip (below), and the planted fault
`cmfb_inputs_swapped`, which its row did not catch (below). Every other row
that failed stands in `signoff/pending`, which CI prints; with the bench's
as_printed fixed and the fault listed there as a miss, the verdict should be
`SIGNOFF OPEN`; the whole run was not made again after those two changes
(the power bench alone was: `signoff sim signoff/ilmota.toml power --corner
tt` on commit 9f1856d reads power_ocm met, 0.41 mV in CT mode and 9.6 mV in
SC mode, with no complaint about its unit). `signoff run signoff/ilmota_core.toml` ended `SIGNOFF PASS`
(DRC, LVS, extraction, row ugf_core and its fault).

The column "Source" says what each row simulates: "extracted core" is the
drawn core (Magic, capacitance only) with the bias distribution as schematic
(its xschem netlist with junction areas and estimated wire loads on the lines
to the core); "controller netlist" adds the controller's routed netlist as the
kit's standard-cell SPICE; the model rows compare the Verilog-A model with the
extracted core; the controller's rows come from its RTL (in Icarus, alone or
around the model) and from its routed netlist (OpenSTA at the slow and fast
Liberty corners with a 5 % derate). signoff marks every row "on the
schematic" because the bias is not drawn, so the table leaves that out; no
row is judged on a schematic core. "At tt" is the typical corner (both rates
where a row has two, full-rate first); "Worst" is the worst corner or
mismatch statistic of the run, and "Where" names it. Rows with `_sc` are the
SC mode's (sc = 1); the table is printed from the run's `spec/table.md` and
`spec/values.csv` by `doc/results_table.py`.

| Row | Limit | At tt | Worst | Where | Source | Status |
|---|---|---|---|---|---|---|
| gain_full: DC differential gain, full-rate | at least 60 dB | 83.83 | 80.95 dB | ff_hot quarter=0 | extracted core | met |
| gain_quarter: DC differential gain, quarter-rate | at least 60 dB | 82.61 | 78.56 dB | ff_hot quarter=1 | extracted core | met |
| ugf_full: Open-loop unity-gain frequency with the network connected, full-rate | at least 60 MHz | 102.9 | 82.55 MHz | ss_hot quarter=0 | extracted core | met |
| ugf_quarter: Open-loop unity-gain frequency with the network connected, quarter-rate | at least 12 MHz | 20.7 | 16.31 MHz | ss_hot quarter=1 | extracted core | met |
| pm_dm_full: Phase margin of the differential loop (Tian), full-rate | at least 55 deg | 88.52 | 86.18 deg | ff_hot quarter=0 | extracted core | met |
| pm_dm_quarter: Phase margin of the differential loop (Tian), quarter-rate | at least 55 deg | 82.9 | 82.41 deg | ff_hot quarter=1 | extracted core | met |
| pm_cm_full: Phase margin of the common-mode loop (Tian), full-rate | at least 50 deg | 62.89 | 59.83 deg | ff_hot quarter=0 | extracted core | met |
| pm_cm_quarter: Phase margin of the common-mode loop (Tian), quarter-rate | at least 50 deg | 77.05 | 75.97 deg | ff_hot quarter=1 | extracted core | met |
| settle_full: Settling of a 0.8 V differential output step to 0.1 %, full-rate | at most 100 ns | 45.49 | 57.18 ns | ss_hot quarter=0 | extracted core | met |
| settle_quarter: Settling of a 0.8 V differential output step to 0.1 %, quarter-rate | at most 400 ns | 149.3 | 188.3 ns | ss_hot quarter=1 | extracted core | met |
| ovs_dm_full: Differential small-step overshoot, cross-check of pm_dm, full-rate | at most 13.3 % | 0.0003272 | 0.0003586 % | ff_hot quarter=0 | extracted core | met |
| ovs_dm_quarter: Differential small-step overshoot, cross-check of pm_dm, quarter-rate | at most 13.3 % | 2.083e-06 | 0.0001924 % | ff_cold quarter=1 | extracted core | met |
| ovs_cm_full: Common-mode small-step overshoot, cross-check of pm_cm, full-rate | at most 18.1 % | 11.41 | 13.58 % | ff_cold quarter=0 | extracted core | met |
| ovs_cm_quarter: Common-mode small-step overshoot, cross-check of pm_cm, quarter-rate | at most 18.1 % | 1.747 | 2.394 % | ss_cold quarter=1 | extracted core | met |
| function: Main function at every corner: settled output within 1 % of twice the input step, both rates | at most 1 % | 0.02813 / 0.02725 | 0.04398 % | ff_hot quarter=1 | extracted core | met |
| function_tt: Whole circuit with its controller: wake, steps at both rates, rate change, power-down; worst settled error | at most 1 % | 0.02824 | 0.02824 % | tt | extracted core, controller netlist | met |
| startup: Output common mode within 30 mV of 0.9 V after supply ramp and power-down release | at most 30 mV | 5.866 / 0.7268 | 9.691 mV | ff_cold quarter=0 | extracted core | met |
| wakeup: Wake-up from power-down to an output settled to 0.1 %, full-rate | at most 200 ns | 428 | 717.1 ns | ss_cold quarter=0 | extracted core | missed (stretch) |
| offset_sigma: Input offset sigma, untrimmed, 40 mismatch samples at 1.62 V, slow, -40 C | at most 3 mV | - | 1.836 mV | ss_cold quarter=1, sigma of 40 samples | extracted core | met |
| mc_yield: Share of 40 mismatch samples meeting gain, both phase margins and output common mode (38 of 40) | at least 0.95 | - | 1 | ss_cold quarter=0, mean of 40 samples | extracted core | met |
| power_full: Power from vdd with the 10 uA reference, full-rate | at most 4 mW | 2.838 | 2.838 mW | tt quarter=0 | extracted core | met |
| power_quarter: Power from vdd with the 10 uA reference, quarter-rate | at most 1.1 mW | 0.7229 | 0.7229 mW | tt quarter=1 | extracted core | met |
| pd_current: Current from vdd in power-down | at most 2 uA | 0.006034 / 0.006031 | 0.006033 uA | tt quarter=0 | extracted core | met |
| noise: Input-referred noise density at 1 MHz, full-rate, from .noise | at most 15 nV/rtHz | 25.76 | 25.76 nV/rtHz | tt quarter=0 | extracted core | missed (stretch) |
| model_settle: Verilog-A model's settling time against the transistors', worst direction | at most 15 % | 1.512 / 2.522 | 3.125 % | ff_cold quarter=1 | model against extracted core | met |
| ctrl_bench: Failures of the self-checking controller bench around the model | at most 0 | 0 | 0 | tt | RTL around the model | met |
| ctrl_reset: Unknown outputs after reset in Icarus | at most 0 | 0 | 0 | tt | RTL in Icarus | met |
| ctrl_route: Routing and DRC violations of the controller's stock flow | at most 0 | 0 | 0 | tt | routed netlist | met |
| ctrl_setup: Worst setup slack, slow and fast corners, 5 % derate | at least 0 ns | 3.489 | 3.489 ns | tt | routed netlist | met |
| ctrl_hold: Worst hold slack, slow and fast corners, 5 % derate | at least 0 ns | 0.1126 | 0.1126 ns | tt | routed netlist | met |
| ctrl_period: Clock period at which the controller is timed (50 MHz) | at most 20 ns | 20 | 20 ns | tt | routed netlist | met |
| ctrl_derate: On-chip variation derate applied in the controller's timing | at least 5 % | 5 | 5 % | tt | routed netlist | met |
| function_tt_sc: Whole circuit with its controller in SC mode: wake, steps at both rates, rate change, mode change each way, power-down; worst settled error | at most 1 % | 0.03544 | 0.03544 % | tt | extracted core, controller netlist | met |
| ramp_latch_sc: Output common mode against 0.9 V after a 1 us supply ramp, SC mode, the controller's netlist driving pd, quarter, rst and the SC-mode pins | at most 30 mV | 6.463 | 12.4 mV | ss_hot quarter=0 sc=1 | extracted core, controller netlist | met |
| ramp_count_sc: Clock cycles from pd's release to ready in the supply-ramp bench, SC mode, off the controller's WAKE_FULL_SC | at most 0 cycles | 0 | 0 cycles | tt quarter=0 sc=1 | extracted core, controller netlist | met |
| ramp_latch: Output common mode against 0.9 V after a 1 us supply ramp, the controller's netlist driving pd, quarter and rst | at most 30 mV | 0.55 | 4.241 mV | ff_cold quarter=0 | extracted core, controller netlist | met |
| ramp_count: Clock cycles from pd's release to ready in the supply-ramp bench, off the controller's WAKE_FULL | at most 0 cycles | 0 | 0 cycles | tt quarter=0 | extracted core, controller netlist | met |
| mismatch_settle: Full-rate settling of a 0.8 V step to 0.1 % on 8 mismatch samples at 1.62 V, slow, -40 C | at most 100 ns | - | 48.82 ns | ss_cold quarter=0 sample 1 | extracted core | met |
| wake_ready: Controller's wake count for the rate (cycles of 20 ns) less the measured wake time from pd release | at least 0 ns | 372 / 489.9 | 82.9 ns | ss_cold quarter=0 | extracted core | met |
| quarter_current: Quarter-rate supply current against a quarter of full-rate, reference excluded (disabled slices draw nothing) | at most 10 % | 0.002503 | 0.7188 % | ff_hot | extracted core | met |
| bias_lines: Largest shift of a bias line between full-rate and quarter-rate (disabled slices leave the lines alone) | at most 10 mV | 0.03046 | 4.832 mV | ff_hot | extracted core | met |
| pd_float: Largest distance of any node of the core and bias from its nearer rail, 1 us after pd rises | at most 50 mV | 0.00153 / 0.001529 | 0.2457 mV | ff_hot quarter=1 | extracted core | met |
| ocm_corners: Output common mode against vocm at the operating point, both rates | at most 10 mV | 0.4122 / 0.4146 | 4.132 mV | ff_cold quarter=1 | extracted core | met |
| cm_step: Output common-mode excursion during a 0.8 V differential step, quarter-rate | at most 10 mV | 5.478 | 5.527 mV | ff_hot quarter=1 | extracted core | met |
| gain_full_sc: DC differential gain, SC mode, full-rate | at least 60 dB | 84.28 | 81.41 dB | ff_hot quarter=0 sc=1 | extracted core | met |
| gain_quarter_sc: DC differential gain, SC mode, quarter-rate | at least 60 dB | 84.27 | 80.26 dB | ff_hot quarter=1 sc=1 | extracted core | met |
| ugf_full_sc: Open-loop unity-gain frequency with the network connected, SC mode, full-rate | at least 60 MHz | 103.5 | 83.02 MHz | ss_hot quarter=0 sc=1 | extracted core | met |
| ugf_quarter_sc: Open-loop unity-gain frequency with the network connected, SC mode, quarter-rate | at least 12 MHz | 20.95 | 16.5 MHz | ss_hot quarter=1 sc=1 | extracted core | met |
| pm_dm_full_sc: Phase margin of the differential loop (Tian), SC mode, full-rate | at least 55 deg | 88.53 | 86.19 deg | ff_hot quarter=0 sc=1 | extracted core | met |
| pm_dm_quarter_sc: Phase margin of the differential loop (Tian), SC mode, quarter-rate | at least 55 deg | 82.74 | 82.21 deg | ff_hot quarter=1 sc=1 | extracted core | met |
| pm_cm_full_sc: Phase margin of the common-mode loop (Tian, amplify phase), SC mode, full-rate | at least 50 deg | 76.23 | 74.82 deg | ff_hot quarter=0 sc=1 | extracted core | met |
| pm_cm_quarter_sc: Phase margin of the common-mode loop (Tian, amplify phase), SC mode, quarter-rate | at least 50 deg | 81.83 | 81.07 deg | ss_cold quarter=1 sc=1 | extracted core | met |
| settle_full_sc: Settling of a 0.8 V differential output step to 0.1 %, SC mode, full-rate | at most 100 ns | 249.5 | 249.6 ns | ss_cold quarter=0 sc=1 | extracted core | missed |
| settle_quarter_sc: Settling of a 0.8 V differential output step to 0.1 %, SC mode, quarter-rate | at most 400 ns | 999.6 | 999.6 ns | tt quarter=1 sc=1 | extracted core | missed |
| ovs_dm_full_sc: Differential small-step overshoot, SC mode, full-rate | at most 13.3 % | 97.57 | 111.5 % | ff_hot quarter=0 sc=1 | extracted core | missed |
| ovs_dm_quarter_sc: Differential small-step overshoot, SC mode, quarter-rate | at most 13.3 % | 37.64 | 43.19 % | ff_cold quarter=1 sc=1 | extracted core | missed |
| ovs_cm_full_sc: Common-mode overshoot after a charge step on the control nodes, SC mode, full-rate | at most 18.1 % | 23.51 | 47.87 % | ss_hot quarter=0 sc=1 | extracted core | missed |
| ovs_cm_quarter_sc: Common-mode overshoot after a charge step on the control nodes, SC mode, quarter-rate | at most 18.1 % | 5.247 | 8.031 % | ss_cold quarter=1 sc=1 | extracted core | met |
| function_sc: Settled output within 1 % of twice the input step, SC mode, both rates | at most 1 % | 0.03479 / 0.325 | 0.365 % | ff_hot quarter=1 sc=1 | extracted core | met |
| ocm_corners_sc: Output common mode against vocm over a refresh period, settled, SC mode, both rates | at most 10 mV | 1.113 / 7.36 | 14.17 mV | ff_hot quarter=1 sc=1 | extracted core | missed |
| cm_ripple_sc: Peak-to-peak output CM ripple that the refresh leaves after a large step, SC mode, both rates | at most 5 mV | 14.52 / 4.6 | 26.55 mV | ss_hot quarter=0 sc=1 | extracted core | missed |
| cm_step_sc: Output common-mode excursion during a 0.8 V differential step, SC mode, quarter-rate | at most 10 mV | 15.35 | 38.14 mV | ss_cold quarter=1 sc=1 | extracted core | missed |
| startup_sc: Output common mode within 30 mV of 0.9 V after supply ramp and power-down release, SC mode | at most 30 mV | 4.016 / 6.604 | 29.61 mV | ss_cold quarter=0 sc=1 | extracted core | met |
| wake_ready_sc: Controller's SC-mode wake count for the rate less the measured wake time from pd release | at least 0 ns | 1333 / 1045 | -620 ns | ff_hot quarter=1 sc=1 | extracted core | missed |
| wakeup_sc: Wake-up from power-down to an output settled to 0.1 %, SC mode, full-rate | at most 200 ns | 1167 | 1925 ns | ss_cold quarter=0 sc=1 | extracted core | missed (stretch) |
| offset_sigma_sc: Input offset sigma, untrimmed, 40 mismatch samples at 1.62 V, slow, -40 C, SC mode | at most 3 mV | - | 1.836 mV | ss_cold quarter=1 sc=1, sigma of 40 samples | extracted core | met |
| mc_yield_sc: Share of 40 mismatch samples meeting gain, both phase margins and output common mode, SC mode | at least 0.95 | - | 0.975 | ss_cold quarter=1 sc=1, mean of 40 samples | extracted core | met |
| mismatch_settle_sc: Full-rate settling of a 0.8 V step to 0.1 % on 8 mismatch samples at 1.62 V, slow, -40 C, SC mode | at most 100 ns | - | 249.6 ns | ss_cold quarter=0 sc=1 sample 3 | extracted core | missed |
| power_full_sc: Power from vdd with the 10 uA reference, SC mode, full-rate | at most 4 mW | 2.786 | 2.786 mW | tt quarter=0 sc=1 | extracted core | met |
| power_quarter_sc: Power from vdd with the 10 uA reference, SC mode, quarter-rate | at most 1.1 mW | 0.7104 | 0.7104 mW | tt quarter=1 sc=1 | extracted core | met |
| pd_current_sc: Current from vdd in power-down, sc high | at most 2 uA | 0.07937 / 0.07937 | 0.07937 uA | tt quarter=0 sc=1 | extracted core | met |
| power_ocm: Output common mode against vocm while the idle power is read, both rates | at most 30 mV | - | - | - | extracted core | not measured |
| power_ocm_sc: Output common mode against vocm while the idle power is read, SC mode, both rates | at most 30 mV | 9.577 / 7.132 | 9.577 mV | tt quarter=0 sc=1 | extracted core | met |
| pd_float_sc: Largest distance of any node of the core and bias from its nearer rail, 1 us after pd rises, sc high | at most 50 mV | 0.07676 / 0.07676 | 0.2457 mV | ff_hot quarter=1 sc=1 | extracted core | met |
| quarter_current_sc: Quarter-rate supply current against a quarter of full-rate, SC mode | at most 10 % | 0.08182 | 0.6003 % | ff_hot sc=1 | extracted core | met |
| bias_lines_sc: Largest shift of a bias line between full-rate and quarter-rate, SC mode | at most 10 mV | 0.03526 | 4.841 mV | ff_hot sc=1 | extracted core | met |
| noise_sc: Input-referred noise density at 1 MHz, full-rate, SC mode, from .noise | at most 15 nV/rtHz | 25.76 | 25.76 nV/rtHz | tt quarter=0 sc=1 | extracted core | missed (stretch) |
| gain_1v5_sc: DC differential gain at 1.5 V, SC mode, full-rate | at least 60 dB | - | 86.11 dB | ss_cold quarter=0 sc=1 vdd=1.5 | extracted core | met |
| settle_1v5_sc: Settling of a 0.8 V differential output step to 0.1 % at 1.5 V, SC mode, full-rate | at most 100 ns | - | 249.5 ns | ss_cold quarter=0 sc=1 vdd=1.5 | extracted core | missed |
| ocm_1v5_sc: Output common mode against vocm at 1.5 V, settled, SC mode, full-rate | at most 10 mV | - | 8.899 mV | ss_cold quarter=0 sc=1 vdd=1.5 | extracted core | met |
| model_settle_sc: Verilog-A model's settling time against the transistors', worst direction, SC mode | at most 15 % | - | - | - | model against extracted core | not measured |

Row power_ocm (new with this work) read 0.41 mV at tt in both rates in that
run; signoff took a figure that far below its 30 mV limit for a unit slip and
failed the row as not measured, so the power bench now names ocm_err_mv in
its as_printed (the commit after the run); nothing else changed.

CT mode meets every row of the specification at every corner and in the
mismatch runs; its two stretch rows are missed, noise (25.8 nV/rtHz against
15) and wake-up (352 to 717 ns against 200, record "Wake-up"). The SC mode
meets its gain, unity-gain frequency, phase margins, function (settled error),
start-up, supply-ramp, power, power-down and mismatch rows; its settling,
overshoot, ripple, CM step and settled common-mode rows, its wake count at
ff_hot quarter-rate, its mismatch settling and its model's settling at ff_hot
miss, all from one cause: each p2 meets the outputs with the refresh
capacitors' bottom plates at vocm and kicks the differential output by a
share of vod (note "SC mode's refresh ripple on the drawn core"). The SC system bench with the controller's netlist (row function_tt_sc) settles every step to 0.035 % and counts every wake and change right (65 minutes of one core).

The open-loop figures (gain, UGF) are read with the loop broken at the OTA's
gates and both ends loaded as in the network. Read with the loop closed, the
crossing also counts the signal that Cf passes from the gates to the outputs;
the loop bench prints that figure too (`ugf_closed_mhz`): at tt the loop broken reads 102.9 MHz full-rate and
20.7 MHz quarter-rate, the loop closed 128.3 and 22.7 MHz (same run).

Mismatch at 1.62 V, slow, -40 C, from `make yield` (200 samples per rate, on
the schematic core; record "Mismatch yield"): the input offset sigma is
0.99 mV full-rate and 1.78 mV quarter-rate, against an aim of 2.0 mV (the
specification's limit is 3 mV). The output common-mode error has a sigma of
4.9 mV full-rate (worst 16.5 mV, 200 of 200 samples pass) and 11.0 mV
quarter-rate (worst 32.8 mV, 198 of 200 pass), against an aim of 20 mV and
every sample, so that aim is missed in quarter-rate. The note "Mismatch
margin at 1.62 V, -40 C" records the attempts, and the row `aim:mismatch_cm`
in `signoff/pending` keeps the miss.

Six planted faults, each a patch that the sign-off applies to a copy; five
were caught in that run. `cmfb_inputs_swapped` was not: its row pm_cm_full
read -109.6 deg at tt under the fault, but at ss_cold the loop bench's
operating point latched and gave no value, which the sign-off does not count
as a catch; it stands in `signoff/pending` as a miss.

| Fault | Slip | Caught by |
|---|---|---|
| `cmfb_inputs_swapped` | the CMFB error pair's inputs swapped in the slice | not caught by row `pm_cm_full` in that run (-109.6 deg at tt; no value at ss_cold, where the loop bench's operating point latches); in wake runs the outputs latch at a rail, 889 mV from vocm (row `startup`) |
| `cc_half_size` | each Miller capacitor drawn at half its size (W = L = 15.8 um) | row `pm_cm_full` (30.3 to 40.0 deg across the corners, 50 allowed); the model's fit moves with it: gain-bandwidth 91.5 to 176 MHz, second pole 233 to 107 MHz, slew 109 to 169 V/us at tt, full-rate |
| `ctrl_pulse_unseen` | the controller's sticky pd flop set from the synchronised en | row `ctrl_bench` (a 5 ns pulse on en leaves ready high) |
| `layout_mim_plates_swapped` | a MIM capacitor's plates swapped in the core's layout | LVS of `signoff/ilmota_core.toml` |
| `ctrl_phase_gap_dropped` | p2 rises on the clock edge at which p1 falls, with no gap | row `ctrl_bench` (`ctrl_sim`: 196 failures, phase_gap and phase_spacing) |
| `sc_refresh_phases_swapped` | one refresh capacitor's top plate with its phases swapped | row `power_ocm_sc` (the outputs at vdd, 899 mV from vocm, while the power bench reads the idle current; the SC wake ends with them at a rail too) |

## Running it

On a fresh machine of this kind (ngspice 45, xschem, Magic, netgen, KLayout,
OpenVAF, Icarus Verilog, the OpenROAD flow under `$FLOW_HOME`, the sky130A kit
under `$PDK_ROOT` and the `signoff` command are part of it), from the
repository:

    bash .ci/run

installs the Python packages into `.venv`, builds everything from source (xschem
netlists, gm/ID tables, the core's GDS from its Magic script, the model's
compiled form, the controller through the stock flow and its routed netlist
as standard-cell SPICE) and runs the test command, `make check`: pytest, then
`signoff run` whole on each configuration in `signoff/`: `ilmota.toml` (kind
models: every row of the specification, with the core extracted and the bias
as schematic) and `ilmota_core.toml` (kind analog: the drawn core's DRC, LVS,
extraction and its row `ugf_core`), one after the other. The main job at typical,
the whole circuit with the controller's netlist through a supply ramp,
wake-up, steps in both ranges, a rate change and power-down, is

    make tt

(after `bash .ci/run` once, or with numpy, scipy and pytest on the path).

Five records run outside CI and write their results into `doc/`, each with
the command and the state that made them: `make saturation` (VDS - VDSAT of
every device meant to be saturated, record "Saturation margins"), `make
crossings` (the loop and step benches at the crossings of the specification's
ranges, record "Crossings of the corners"), `make yield` (200 mismatch
samples per rate and mode at 1.62 V, slow, -40 C, record "Mismatch yield"),
`make supply_floor` (the lowest supply at which each CMFB mode still settles,
gains and holds its common mode at ss, -40 C, record "Supply floor") and
`make slice_currents` (slice 0's device currents on the schematic and the
extracted core, record "Slice currents, schematic and extracted"). `make
layout` writes the GDS under `build/layout/`, and
`$PYTHON_EXE layout/plot_layout.py` draws the picture above from it. After a
whole run, `python3 doc/plot_datasheet.py build/signoff/ilmota/spec "RUN"`
draws the datasheet's curves from the run's own data, and `python3
doc/results_table.py` (with `--rst` for the datasheet) prints its table.

`signoff` is a required tool: it is the project's sign-off. Its last line is
the verdict, and only `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means
that everything that failed stands in `signoff/pending`, which CI prints.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics ilmota_slice and ilmota_bias (written by `make_schematics.py` from its device tables), netlist script |
| spice/ | ilmota_core (hand-written SPICE above the slices) and the top, ilmota |
| layout/ | Magic script that draws ilmota_core with the kit's device generators, and the picture script |
| rtl/ | the controller, ilmota_ctrl (SystemVerilog) |
| flow/ | the controller's stock-flow configuration, constraints, the flow script (bench ctrl_flow) and the netlist-to-SPICE script |
| model/ | the Verilog-A model and its command bench (fit at the corner, then compare with the transistors) |
| bench/ | ngspice decks: network, loop (and loop_core for the drawn core, and its nodeset files written by tools/nodeset.py), step, step_mc, step_sc, step_sc_mc, mc, power, ranges, noise, wake, ramp, system, system_sc, pdfloat, saturation |
| tb/ | the controller's benches: ctrl_sim (RTL in Icarus through d_cosim around the model) and ctrl_reset |
| meas/ | Python: gm/ID tables and look-up, loop gain (Tian), settling, wake, mismatch, power-down, supply-ramp and system figures |
| tools/ | scripts of the records outside CI (saturation, crossings, yield, supply floor, slice currents), and the writer of the loop bench's nodeset files |
| tests/ | pytest; test inputs in tests/cases, planted faults in tests/faults |
| signoff/ | configuration, the locked copy of the specification's limits, open items |
| doc/ | datasheet and its plot and table scripts, design review table, notes on design failures, the records, the layout picture |

## Design notes

Every device is sized from the gm/ID tables (`make tables`, then for example
`python3 -m meas.gmid nfet_01v8 --L 1.5 --gmid 10 --vds 0.6`), and the reason
for each size stands beside the device in the schematics. The document
"Design review" holds the reviews of the plan and of the first whole circuit,
with what covers each finding, and the folder `doc/failures/` keeps one short
note for each design failure met, with its cause and fix.
