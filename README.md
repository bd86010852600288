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
| inp, inn | input | OTA inputs, common mode 1.0 V set by the network's reset |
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
| pd, quarter, rst | output | to the OTA |
| sc, p1, p2, pre | output | the OTA's mode, refresh phases and preset; low in CT mode and in power-down |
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
SIGNOFF PASS on commit f1910ed, 152 s).

### State of this commit

No whole run of `signoff/ilmota.toml` has been completed on the circuit as it
stands, and so no CI run either. A whole run on commit 146d4ed was stopped
after half an hour, far from its end: with the SC mode every bench runs in
both modes, the SC mismatch rows alone add 80 loop runs with an 800 ns
transient each, and the SC supply-ramp and system benches run for microseconds
with the controller's netlist (row `ci:time` in signoff/pending). Three of its
runs were killed for memory with the two configurations side by side, which
`make signoff` no longer does. The figures of this section come from that
run's finished benches and from single benches,
`signoff sim signoff/ilmota.toml BENCH --corner C`, each on the extracted core
and on the commit named.

CT mode, the specification's rows, full-rate / quarter-rate. Loop and wake
figures from the stopped whole run on 146d4ed (whose CT sense cut sat at the
sense node's end), except the wake at ss_cold; step figures and the wake at
ss_cold from single benches on the circuit of commit f1910ed (the cut at the
outputs' end):

| Corner | Gain (dB) | UGF (MHz) | PM DM / CM (deg) | Output CM (mV) | Settling (ns) | CM overshoot (%) | CM excursion, quarter (mV) | Wake (ns) |
|---|---|---|---|---|---|---|---|---|
| tt | 83.8 / - | 102.9 / - | 88.5 / 63.6 | 0.4 / - | 45.5 / 149.3 | 11.4 / 1.7 | 5.5 | 454 / 627 |
| ss_cold | 83.5 / 82.3 | 141.3 / 20.4 | 89.1 / 64.9 | 1.2 / 1.2 | 47.6 / 155.0 | 11.7 / 2.4 | 5.5 | 717 / 906 |
| ss_hot | - / 83.6 | - / 16.3 | 83.1 / 75.3 (quarter) | - / 3.9 | 57.2 / 188.3 | 9.9 / 1.4 | 5.5 | 583 / 780 |
| ff_cold | 82.2 / 81.0 | 139.1 / 27.8 | 88.2 / 61.3 | 4.1 / 4.1 | 34.7 / 114.0 | 13.6 / 8.5 | 4.4 | 360 / 504 |
| ff_hot | 80.9 / 78.6 | 97.9 / 21.3 | 86.2 / 60.7 | 3.9 / 4.1 | 42.7 / 144.3 | 13.1 / 1.4 | 5.5 | 399 / 550 |

Limits: gain 60 dB, UGF 60 / 12 MHz, phase margins 55 / 50 deg, output CM
10 mV (project row), settling 100 / 400 ns, CM overshoot 18.1 %, CM
excursion 10 mV (project row). A "-" is a run that the stopped whole run
had not finished (tt quarter-rate loop) or lost to memory (ss_hot full-rate
loop). ff_cold quarter-rate step: commit 146d4ed, whose cut differs; the
others are on f1910ed. The whole run also read ss_cold's wake common mode at
38 mV after a quarter-to-full change, read before the controller's count had
ended; the bench now reads it at the count's end (1.2 mV, note "Output common
mode after a rate change, CT mode, ss, -40 C").

SC mode (sc = 1), the same rows with `_sc`, from single benches (loop on
commit 146d4ed at tt and ff_cold, on f1910ed at ss_cold; step_sc on 146d4ed at
tt):

| Corner | Gain (dB) | UGF (MHz) | PM DM / CM (deg) | Output CM, loop (mV) | Settling (ns) | DM overshoot (%) | CM ripple (mV) |
|---|---|---|---|---|---|---|---|
| tt | 84.3 | 103.0 | 88.5 / 76.2 | -7.7 | 249.5 / 999.6 (not settled) | 98.0 / 37.6 | 14.5 / 4.6 |
| ss_cold | 84.0 / 84.0 | 142.0 / 20.6 | 89.1 / 76.5 | -11.8 / -8.5 | 249.6 (record "Supply floor") | 84.7 | 16.1 |
| ff_cold | 82.6 / 82.6 | 139.2 / 28.0 | 88.1 / 75.4 | -6.4 / -8.0 | - | - | - |
| ss_cold, 1.5 V | 86.1 | 49.8 | 77.2 / 72.5 | -11.0 | 249.5 at tt, 1.5 V | 91.8 at tt | 14.0 at tt |

Limits as in CT mode, and CM ripple 5 mV. The mode's gain, UGF and phase
margins hold; its settling, overshoot and ripple rows do not, because each p2
meets the outputs with the refresh capacitors' bottom plates at vocm and
kicks the differential output by a share of vod (note "SC mode's refresh
ripple on the drawn core"). The planted fault of the SC network
(`sc_refresh_phases_swapped`) was run once in a copy: the SC wake at tt ended
with the outputs at a rail (output CM 794 mV from vocm), which row
`wake_ready_sc` catches.


At tt, CT mode, with the controller's netlist: the supply-ramp bench counts 40
cycles from pd's release to ready and holds the output common mode 0.55 mV
from vocm (rows ramp_count and ramp_latch), and the system bench (wake, steps
at both rates, a rate change, power-down) settles its steps in 45.4 and
149.3 ns with a settled error of 0.028 % (row function_tt, 1 %), counting 40
cycles for the wake and 54 for the change to quarter-rate; both on commit
a12ac56's circuit. At tt (single benches on
commit 4e8438a's circuit): power 2.84 mW full-rate
and 0.72 mW quarter-rate in CT mode, 2.79 and 0.71 mW in SC mode (limits 4
and 1.1 mW); power-down current 6 nA (CT) and 79 nA (SC), every node within
0.08 mV of a rail 1 us after pd rises in both modes (`pd_float`, 50 mV); the
quarter-rate current within 0.08 % of a quarter of full-rate; input noise
25.8 nV/rtHz at 1 MHz in CT mode (stretch limit 15).

The rows that these runs miss, and the parts not yet run, stand in
signoff/pending, which CI prints.

### Whole run on commit 333d3f2, before the SC mode

Every figure below comes from one whole run, `signoff run signoff/ilmota.toml`
in CI on a clean clone (the CI run on commit 333d3f2, 2026-12-25), simulated
in ngspice 45. The column "Source" says what each row simulates: "extracted
core" is the drawn core (Magic, capacitance only) with the bias distribution
as schematic (its xschem netlist with junction areas and estimated wire loads
on the lines to the core); "controller netlist" adds the controller's routed
netlist as the kit's standard-cell SPICE; the model row compares the Verilog-A
model with the extracted core; the controller's rows come from its RTL (in
Icarus, alone or around the model) and from its routed netlist (OpenSTA at the
slow and fast Liberty corners with a 5 % derate). signoff marks every row "on
the schematic" because the bias is not drawn, so the table leaves that out; no
row is judged on a schematic core. "At tt" is the typical corner (both rates
where a row has two, full-rate first); "Worst" is the worst corner or mismatch
statistic of that run, and "Where" names it. The table is printed from the
run's `spec/table.md` and `spec/values.csv` by `doc/results_table.py`.

| Row | Limit | At tt | Worst | Where | Source | Status |
|---|---|---|---|---|---|---|
| gain_full: DC differential gain, full-rate | at least 60 dB | 83.4 | 80.68 dB | ff_hot quarter=0 | extracted core | met |
| gain_quarter: DC differential gain, quarter-rate | at least 60 dB | 81.2 | 77.3 dB | ff_hot quarter=1 | extracted core | met |
| ugf_full: Open-loop unity-gain frequency with the network connected, full-rate | at least 60 MHz | 101.4 | 80.11 MHz | ss_hot quarter=0 | extracted core | met |
| ugf_quarter: Open-loop unity-gain frequency with the network connected, quarter-rate | at least 12 MHz | 19.03 | 14.89 MHz | ss_hot quarter=1 | extracted core | met |
| pm_dm_full: Phase margin of the differential loop (Tian), full-rate | at least 55 deg | 86.56 | 83.77 deg | ff_hot quarter=0 | extracted core | met |
| pm_dm_quarter: Phase margin of the differential loop (Tian), quarter-rate | at least 55 deg | 77.76 | 77.17 deg | ss_cold quarter=1 | extracted core | met |
| pm_cm_full: Phase margin of the common-mode loop (Tian), full-rate | at least 50 deg | 64.58 | 60.29 deg | ff_hot quarter=0 | extracted core | met |
| pm_cm_quarter: Phase margin of the common-mode loop (Tian), quarter-rate | at least 50 deg | 74.72 | 73.5 deg | ff_hot quarter=1 | extracted core | met |
| settle_full: Settling of a 0.8 V differential output step to 0.1 %, full-rate | at most 100 ns | 43.17 | 54.53 ns | ss_hot quarter=0 | extracted core | met |
| settle_quarter: Settling of a 0.8 V differential output step to 0.1 %, quarter-rate | at most 400 ns | 125.7 | 158.8 ns | ss_hot quarter=1 | extracted core | met |
| ovs_dm_full: Differential small-step overshoot, cross-check of pm_dm, full-rate | at most 13.3 % | 1.124e-05 | 2.148e-05 % | ff_cold quarter=0 | extracted core | met |
| ovs_dm_quarter: Differential small-step overshoot, cross-check of pm_dm, quarter-rate | at most 13.3 % | 1.52e-05 | 3.789e-05 % | ff_cold quarter=1 | extracted core | met |
| ovs_cm_full: Common-mode small-step overshoot, cross-check of pm_cm, full-rate | at most 18.1 % | 9.038 | 12.29 % | ff_hot quarter=0 | extracted core | met |
| ovs_cm_quarter: Common-mode small-step overshoot, cross-check of pm_cm, quarter-rate | at most 18.1 % | 1.444 | 1.816 % | ff_cold quarter=1 | extracted core | met |
| function: Main function at every corner: settled output within 1 % of twice the input step, both rates | at most 1 % | 0.02929 / 0.03214 | 0.08095 % | ss_cold quarter=0 | extracted core | met |
| function_tt: Whole circuit with its controller: wake, steps at both rates, rate change, power-down; worst settled error | at most 1 % | 0.03214 | 0.03214 % | tt | extracted core, controller netlist | met |
| startup: Output common mode within 30 mV of 0.9 V after supply ramp and power-down release | at most 30 mV | 3.513 / 2.292 | 21.32 mV | ss_cold quarter=1 | extracted core | met |
| wakeup: Wake-up from power-down to an output settled to 0.1 %, full-rate | at most 200 ns | 422.5 | 629.9 ns | ss_cold quarter=0 | extracted core | missed (stretch) |
| offset_sigma: Input offset sigma, untrimmed, 40 mismatch samples at 1.62 V, slow, -40 C | at most 3 mV | - | 2.265 mV | ss_cold quarter=1, sigma of 40 samples | extracted core | met |
| mc_yield: Share of 40 mismatch samples meeting gain, both phase margins and output common mode (38 of 40) | at least 0.95 | - | 0.975 | ss_cold quarter=1, mean of 40 samples | extracted core | met |
| power_full: Power from vdd with the 10 uA reference, full-rate | at most 4 mW | 2.02 | 2.02 mW | tt quarter=0 | extracted core | met |
| power_quarter: Power from vdd with the 10 uA reference, quarter-rate | at most 1.1 mW | 0.5184 | 0.5184 mW | tt quarter=1 | extracted core | met |
| pd_current: Current from vdd in power-down | at most 2 uA | 0.004762 / 0.004765 | 0.004765 uA | tt quarter=1 | extracted core | met |
| noise: Input-referred noise density at 1 MHz, full-rate, from .noise | at most 15 nV/rtHz | 25.76 | 25.76 nV/rtHz | tt quarter=0 | extracted core | missed (stretch) |
| model_settle: Verilog-A model's settling time against the transistors', worst direction | at most 15 % | 2.67 / 8.003 | 48.81 % | ss_cold quarter=1 | model against extracted core | missed |
| ctrl_bench: Failures of the self-checking controller bench around the model | at most 0 | 0 | 0 | tt | RTL around the model | met |
| ctrl_reset: Unknown outputs after reset in Icarus | at most 0 | 0 | 0 | tt | RTL in Icarus | met |
| ctrl_route: Routing and DRC violations of the controller's stock flow | at most 0 | 0 | 0 | tt | routed netlist | met |
| ctrl_setup: Worst setup slack, slow and fast corners, 5 % derate | at least 0 ns | 3.477 | 3.477 ns | tt | routed netlist | met |
| ctrl_hold: Worst hold slack, slow and fast corners, 5 % derate | at least 0 ns | 0.1296 | 0.1296 ns | tt | routed netlist | met |
| ctrl_period: Clock period at which the controller is timed (50 MHz) | at most 20 ns | 20 | 20 ns | tt | routed netlist | met |
| ctrl_derate: On-chip variation derate applied in the controller's timing | at least 5 % | 5 | 5 % | tt | routed netlist | met |
| ramp_latch: Output common mode against 0.9 V after a 1 us supply ramp, the controller's netlist driving pd, quarter and rst | at most 30 mV | 0.5731 | 16.31 mV | ff_cold quarter=0 | extracted core, controller netlist | met |
| mismatch_settle: Full-rate settling of a 0.8 V step to 0.1 % on 8 mismatch samples at 1.62 V, slow, -40 C | at most 100 ns | - | 46.44 ns | ss_cold quarter=0 sample 3 | extracted core | met |
| wake_ready: Controller's wake count for the rate (cycles of 20 ns) less the measured wake time from pd release | at least 0 ns | 377.5 / 505.5 | 170.1 ns | ss_cold quarter=0 | extracted core | met |
| quarter_current: Quarter-rate supply current against a quarter of full-rate, reference excluded (disabled slices draw nothing) | at most 10 % | 0.001999 | 0.7341 % | ff_hot | extracted core | met |
| bias_lines: Largest shift of a bias line between full-rate and quarter-rate (disabled slices leave the lines alone) | at most 10 mV | 0.02984 | 4.847 mV | ff_hot | extracted core | met |
| pd_float: Largest distance of any node of the core and bias from its nearer rail, 1 us after pd rises | at most 50 mV | 0.2203 / 0.1612 | 0.3503 mV | ff_hot quarter=0 | extracted core | met |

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

In that run one row of the specification was not met: `model_settle` at
ss_cold, quarter-rate, 48.8 % against 15 %. The model bench's later runs, with
the model in the circuit's structure, meet it at every corner and rate in
both CMFB modes (note "Model settling at ss_cold, quarter-rate"). The two
stretch rows are missed too:
noise (25.8 nV/rtHz against 15) and wake-up (346 to 630 ns against 200,
record "Wake-up"). The sign-off's verdict on this run is `SIGNOFF OPEN`:
everything that fails is on that list. `signoff run signoff/ilmota_core.toml`
gives `SIGNOFF PASS`.

One finding of that run is open and not traced: in the supply-ramp bench at
ff_cold the controller's routed netlist skipped counts at its counter's
carries and raised ready 17 cycles after pd's release instead of 40, about
6 ns before the outputs settle at that corner (row `ramp_latch` still met,
16.3 mV). The netlist alone counts right at that corner; the note
"Controller's count skipping at ff_cold in the supply-ramp bench" and the
row `ctrl:count_ff_cold` in `signoff/pending` keep it.

Six planted faults, each a patch that the sign-off applies to a copy. The
first four were caught in the whole run on 333d3f2; `cc_half_size` and
`cmfb_inputs_swapped`, made again since their context had moved, once more in
patched copies at tt (note "Planted faults that no longer applied");
`layout_mim_plates_swapped` in `signoff run signoff/ilmota_core.toml` on
f1910ed; the two new ones were run by hand in a patched copy, as the
sign-off's faults check would:

| Fault | Slip | Caught by |
|---|---|---|
| `cmfb_inputs_swapped` | the CMFB error pair's inputs swapped in the slice | row `pm_cm_full` (the CM loop turns positive: -109.6 deg at tt in a patched copy; in wake runs the outputs latch at a rail) |
| `cc_half_size` | each Miller capacitor drawn at half its size (W = L = 15.8 um) | row `pm_cm_full` (30.3 to 40.0 deg across the corners, 50 allowed); the model's fit moves with it: gain-bandwidth 91.5 to 176 MHz, second pole 233 to 107 MHz, slew 109 to 169 V/us at tt, full-rate |
| `ctrl_pulse_unseen` | the controller's sticky pd flop set from the synchronised en | row `ctrl_bench` (a 5 ns pulse on en leaves ready high) |
| `layout_mim_plates_swapped` | a MIM capacitor's plates swapped in the core's layout | LVS of `signoff/ilmota_core.toml` |
| `ctrl_phase_gap_dropped` | p2 rises on the clock edge at which p1 falls, with no gap | row `ctrl_bench` (`ctrl_sim`: 196 failures, phase_gap and phase_spacing) |
| `sc_refresh_phases_swapped` | one refresh capacitor's top plate with its phases swapped | row `power_ocm_sc` (the outputs at vdd, 899 mV from vocm, while the power bench reads the idle current; the SC wake ends with them at a rail too) |

The last complete CI run (`bash .ci/run` on a clean clone with an empty HOME:
packages, build, pytest and both sign-off runs) was on commit 333d3f2, before
the SC mode: 29 min 8 s on this 8-core machine, and 32 to 36 min on the
commits after it. No CI run has been made on the circuit as it stands (row
`ci:time` in signoff/pending); on a clean clone of
the final commit with an empty HOME, the build from source and pytest (`make
test`) pass: 449 tests, 2 min 27 s.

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
