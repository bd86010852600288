ilmota datasheet
================

ilmota is a fully differential two-stage operational transconductance
amplifier with continuous-time common-mode feedback, a hard IP block on SKY130
(1.8 V devices). It is the sampling buffer ahead of an ADC: in a
gain-of-two switched-capacitor stage it holds a unity-gain frequency of at
least 60 MHz from a 1.62 V supply. A pin selects full-rate or quarter-rate,
which runs the amplifier on a quarter of its current for a quarter of the
bandwidth. A small controller, ilmota_ctrl, sequences power-down, wake-up,
rate changes and the amplifier's reset from a 50 MHz clock, and tells the
system when the amplifier is ready.

The amplifier is built from four identical slices that share the
first-stage and output nodes. Each slice is a folded cascode with an NMOS
input pair, a common-source output stage with Miller compensation
(cap_mim_m3_1 with a res_high_po nulling resistor), and its own CMFB error
amplifier, which compares the outputs' midpoint, sensed through res_high_po
resistors, with vocm. Quarter-rate keeps slice 0 and turns the other three
off with the switches that power-down uses, so every enabled device keeps its
operating point and every stage's transconductance scales by exactly four.

Block diagram
-------------

::

          vdd  ibias (10 uA)   pd   quarter  rst         clk rst_n en rate sample_rst
           |        |           ^      ^      ^            |    |    |   |     |
           |        |           +------+------+----+  +----v----v----v---v-----v----+
           |        |                              +--| ilmota_ctrl (sky130hd)       |
           |        |                                 |  synchronisers, wake count,  |
           |        |                                 |  sticky pd flop              |--> ready
           |        |                                 +------------------------------+
   +-------v--------v-------------------------------+
   | ilmota_bias: reference, slice enables en0..3,   |
   |  four sliced branches of cascoded replicas      |
   +----+--------------------------------------+----+
        | vbn vbnc vbp vbpc vbpo vbt           | en, enb
   +----v--------------------------------------v--------------+
   | ilmota_core: 4 x ilmota_slice on shared o1p/o1n, outp/n  |
   |   slice: NMOS pair, folded cascode, CS output stage,     |
   |          CMFB error amplifier, pass and pull switches    |
   |   shared: Cc + Rz per side, CM sense 2 x 60 kOhm with    |
   |          bypass caps, reset equalisers                   |
 inp, inn ->                vocm ->                 -> outp, outn
   +----------------------------------------------------------+

Pins
----

.. list-table:: Amplifier (ilmota)
   :header-rows: 1
   :widths: 15 12 73

   * - Pin
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V
   * - inp, inn
     - input
     - Inputs. The network's reset sets their common mode to 1.0 V.
   * - outp, outn
     - output
     - Common mode 0.9 V (vocm); each output swings 0.5 to 1.3 V for a
       0.8 V differential step.
   * - vocm
     - input
     - Output common-mode reference, 0.9 V. Drives gates only.
   * - ibias
     - input
     - 10 uA sunk into the reference diode. The path opens in power-down.
   * - pd
     - input
     - 1 = power-down, every node at a rail.
   * - quarter
     - input
     - 1 = quarter-rate.
   * - rst
     - input
     - 1 = equalise o1p/o1n and outp/outn. Must stay high from pd release
       until the amplifier has settled; the controller sees to this.

.. list-table:: Controller (ilmota_ctrl)
   :header-rows: 1
   :widths: 15 12 73

   * - Pin
     - Direction
     - Function
   * - clk
     - input
     - 50 MHz clock.
   * - rst_n
     - input
     - Controller reset, active low, asserted asynchronously. Powers the
       amplifier down and holds rst high.
   * - en
     - input
     - 1 = amplifier on. Asynchronous; synchronised in two flops.
   * - rate
     - input
     - 1 = quarter-rate requested. Asynchronous; synchronised in two flops.
   * - sample_rst
     - input
     - The system's per-sample reset (the network's reset phase), passed to
       rst while ready is high.
   * - sc_req
     - input
     - 1 = SC CMFB mode requested. Asynchronous; synchronised in two flops.
   * - pd, quarter, rst
     - output
     - To the amplifier's pins of the same names. quarter follows rate
       through its two flops on every clock edge, in power-down too; rst_n
       clears it.
   * - sc
     - output
     - To the amplifier's sc pin. Follows sc_req through its two flops on
       every clock edge, in power-down too, so it keeps the requested mode
       while pd is high; rst_n clears it.
   * - p1, p2, pre
     - output
     - To the amplifier's phase1, phase2 and preset pins. Low in CT mode and
       in power-down.
   * - ready
     - output
     - 1 once the amplifier has settled after a wake, a rate change or a
       mode change.

Operation and timing
--------------------

The controller powers the amplifier down at once, without the clock, when en
falls or rst_n is low. When en has passed its synchroniser, pd is released on
a clock edge and the controller starts its wake count for the applied rate.
During the count rst is held high, so the equalisers hold the outputs
together and the network's switches hold the inputs at their reset level.
When the count ends ready rises and rst follows sample_rst. A rate change
works the same way: ready falls as soon as the rate input differs from the
applied rate, before the next clock edge. The new rate is applied on the
third clock edge, once it has passed the synchroniser, and the count for the
new rate runs with rst high. A pd assertion of any length, even one that the
synchroniser misses, sets a flop that holds ready low and restarts the count.

A mode change on sc_req is handled like a rate change, with the mode's own
counts. In SC mode the controller makes the refresh phases from clk. Each
phase is high for one cycle of four, with a cycle between p1 and p2 (an 80 ns
refresh period at 50 MHz). Each power-up in SC mode and each change into it
starts with pre high for 8 cycles (160 ns), during which p1 runs and p2 stays
low. The phases start on the clock edge that releases pd and are parked low at
once when pd rises or the mode returns to CT.

.. list-table:: Wake counts
   :header-rows: 1

   * - Rate
     - Count (cycles of 20 ns)
     - Slowest measured wake (ss_cold)
   * - Full-rate
     - WAKE_FULL = 40 (800 ns)
     - 717.1 ns
   * - Quarter-rate
     - WAKE_QUARTER = 54 (1080 ns)
     - 905.7 ns
   * - Full-rate, SC mode
     - WAKE_FULL_SC = 125 (2500 ns)
     - 1925.4 ns
   * - Quarter-rate, SC mode
     - WAKE_QUARTER_SC = 119 (2380 ns)
     - 2220.8 ns (ff_hot: not settled in the bench's 3 us reset)

The figures come from the wake bench in the whole run of the README's
section "State of this commit", extracted core (the CT counts were set on an
earlier core, whose slowest wake was 629.7 and 852.2 ns). In SC mode the
outputs come up through the refresh, which removes part of the common-mode
error in each 80 ns period, so the SC wake takes about three times as long as
the CT wake. At ff_hot, quarter-rate, the SC-mode outputs do not settle to the
wake band within the bench's 3 us reset, which the SC count does not cover
either (row wake_ready_sc in ``signoff/pending``): the refresh's kicks, below.

The network's reset switches should take the controller's rst, as the
amplifier does, so the inputs sit at their reset level while the amplifier
wakes: an amplifier woken with its inputs floating can latch with both
outputs at vss (the system and supply-ramp benches are built this way).

The counts are the slowest corner's measured wake time plus 25 %, rounded up
to whole cycles (the record "Wake-up" gives the wake bench's figures at every
corner). The system should keep sample_rst high until ready is high; the
first sample after a wake or a rate change starts on sample_rst's next fall.

.. figure:: datasheet_timing.png

   Wake from reset, a 5 ns pulse on en and a rate change, from the
   controller's own bench (ctrl_sim: the RTL in Icarus around the
   Verilog-A model in the test network).

Switched-capacitor CMFB mode
----------------------------

With sc high the continuous-time error amplifier and its sense resistors are
cut off, and each slice's CMFB is switched-capacitor: two sense capacitors
(40 fF) from the outputs to a control node, and two refresh capacitors (35 fF)
that p1 puts on vocm and on the replica reference vbe and p2 puts beside the
sense capacitors. The control node drives the CMFB diode through a PMOS. pre
holds each control node at vbe. The controller makes sc, p1, p2 and pre
(section "Operation and timing").

When to choose it: not yet. As drawn, the mode holds its gain, unity-gain
frequency, phase margins, settled error, start-up, power and mismatch rows at
every corner, but each p2 meets the outputs with the refresh capacitors'
bottom plates at vocm and kicks the differential output by a share of vod
(about 17 mV at tt for 0.8 V), so the mode's settling, overshoot and ripple
rows are not met, and its settled output common mode is 1 to 14 mV from
vocm. The CT mode holds every row of the
specification, and its supply floor at ss, -40 C is 1.60 V or lower (record
"Supply floor", 1.62 and 1.60 V run); the SC mode holds no supply there yet,
1.62 V included. The open rows and their figures are in ``signoff/pending``.

Each p1 edge kicks the vocm pin through the refresh switches: behind the
benches' 1 kOhm source the pin moves by tens of mV for a few nanoseconds.
Drive vocm from a low impedance, or decouple it, when the mode is used.

.. list-table:: SC mode, extracted core (the whole run of the README's section
   "State of this commit"; benches loop and step_sc)
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_cold
   * - DC gain, full-rate
     - 84.3 dB
     - 84.0 dB (86.1 dB at 1.5 V)
     - 82.6 dB
   * - Unity-gain frequency, full / quarter
     - 103.5 / 21.0 MHz
     - 142.0 / 20.6 MHz (49.8 MHz at 1.5 V)
     - 139.9 / 28.1 MHz
   * - Phase margins DM / CM, full-rate
     - 88.5 / 76.2 deg
     - 89.1 / 76.5 deg
     - 88.1 / 75.5 deg
   * - Output CM against vocm, settled in the step bench, full / quarter
     - 1.1 / 7.4 mV
     - 4.5 / 7.3 mV (8.9 mV at 1.5 V)
     - 3.2 / 3.1 mV
   * - Settling to 0.1 %, full / quarter
     - not settled in 250 / 1000 ns
     - not settled
     - not settled
   * - Settled error of a 0.8 V step, full / quarter
     - 0.035 / 0.33 %
     - 0.043 / 0.30 %
     - 0.038 / 0.32 %
   * - Output CM ripple, full / quarter
     - 14.5 / 4.6 mV
     - 16.1 / 11.9 mV
     - 10.7 / 3.8 mV

.. figure:: datasheet_sc.png

   SC mode: the output common mode against vocm through the step bench at
   tt, full-rate (0.4 V input steps at 270, 520 and 770 ns, a reset from 1020
   to 1120 ns, steps at 1130 and 1380 ns, the charge step on the control nodes
   at 1630 ns with the refresh held, then a 20 mV vocm step at 1880 ns), and the first 0.8 V step at ss_cold and 1.5 V (bench step_sc,
   extracted core). Each p2 shows as a kick.

.. figure:: datasheet_timing_sc.png

   The controller's first change into SC mode in its own bench (ctrl_sim:
   the RTL in Icarus around the Verilog-A model): sc follows sc_req through
   the synchroniser, pre holds the control nodes for 8 cycles, rst and ready
   wait out WAKE_FULL_SC, and p1 and p2 each take one clock cycle of four with
   a cycle between them. The model has no refresh, so its outputs show no
   kicks.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range
   * - Supply vdd
     - 1.62 to 1.98 V
   * - Temperature
     - -40 to 85 C
   * - vocm
     - 0.9 V, from a source of 1 kOhm or less
   * - Input common mode
     - 1.0 V, set by the network's reset
   * - Bias current ibias
     - 10 uA, gated off in power-down
   * - Load
     - The test network: 2 pF input and 1 pF feedback capacitors
       (cap_mim_m3_1), 1 pF load per output
   * - Network reset switches
     - One transmission gate of low-threshold devices from the 1.0 V input
       common-mode source to each amplifier input, on rst and its inverse:
       nfet_01v8_lvt W 10 um (2 fingers) L 0.15 um, pfet_01v8_lvt W 20 um
       (4 fingers) L 0.35 um. Standard-threshold gates barely conduct near
       1.0 V at 1.62 V and -40 C.
   * - Network reset time
     - As long as the rate's settling limit: 100 ns full-rate, 400 ns
       quarter-rate (step benches: the settling, settled-error and overshoot
       rows). The function rows (system benches, tt) reset 100 ns between
       samples at both rates. Standard-threshold 2/4 um switches with a
       50 ns reset left 13.6 % error on the sample after a full-scale one
       (first step bench, schematic core, tt; failure note "Reset residue
       from the network's switches").
   * - Controller clock
     - 50 MHz

Performance
-----------

The table holds every row of the specification and the project's own rows,
both CMFB modes (rows with ``_sc`` are the SC mode's), from one whole sign-off
run: the CI run on commit 3a97b60, 2026-12-26. "At tt" gives the typical
corner, both rates where a row has two (full-rate first); "Worst" is the
worst corner or mismatch statistic, and "Where" names it. "Source" says what
was simulated: the extracted core is the drawn core (Magic, capacitance only)
with the bias distribution as schematic; "controller netlist" adds the
controller's routed netlist as standard-cell SPICE. Stretch rows (noise,
wakeup) are aims beyond the specification's binding rows.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - At tt
     - Worst
     - Where
     - Source
     - Status
   * - gain_full: DC differential gain, full-rate
     - at least 60 dB
     - 83.83
     - 80.95 dB
     - ff_hot quarter=0
     - extracted core
     - met
   * - gain_quarter: DC differential gain, quarter-rate
     - at least 60 dB
     - 82.61
     - 78.56 dB
     - ff_hot quarter=1
     - extracted core
     - met
   * - ugf_full: Open-loop unity-gain frequency with the network connected, full-rate
     - at least 60 MHz
     - 102.9
     - 82.55 MHz
     - ss_hot quarter=0
     - extracted core
     - met
   * - ugf_quarter: Open-loop unity-gain frequency with the network connected, quarter-rate
     - at least 12 MHz
     - 20.7
     - 16.31 MHz
     - ss_hot quarter=1
     - extracted core
     - met
   * - pm_dm_full: Phase margin of the differential loop (Tian), full-rate
     - at least 55 deg
     - 88.52
     - 86.18 deg
     - ff_hot quarter=0
     - extracted core
     - met
   * - pm_dm_quarter: Phase margin of the differential loop (Tian), quarter-rate
     - at least 55 deg
     - 82.9
     - 82.41 deg
     - ff_hot quarter=1
     - extracted core
     - met
   * - pm_cm_full: Phase margin of the common-mode loop (Tian), full-rate
     - at least 50 deg
     - 62.89
     - 59.83 deg
     - ff_hot quarter=0
     - extracted core
     - met
   * - pm_cm_quarter: Phase margin of the common-mode loop (Tian), quarter-rate
     - at least 50 deg
     - 77.05
     - 75.97 deg
     - ff_hot quarter=1
     - extracted core
     - met
   * - settle_full: Settling of a 0.8 V differential output step to 0.1 %, full-rate
     - at most 100 ns
     - 45.49
     - 57.18 ns
     - ss_hot quarter=0
     - extracted core
     - met
   * - settle_quarter: Settling of a 0.8 V differential output step to 0.1 %, quarter-rate
     - at most 400 ns
     - 149.3
     - 188.3 ns
     - ss_hot quarter=1
     - extracted core
     - met
   * - ovs_dm_full: Differential small-step overshoot, cross-check of pm_dm, full-rate
     - at most 13.3 %
     - 0.0003272
     - 0.0003586 %
     - ff_hot quarter=0
     - extracted core
     - met
   * - ovs_dm_quarter: Differential small-step overshoot, cross-check of pm_dm, quarter-rate
     - at most 13.3 %
     - 2.083e-06
     - 0.0001924 %
     - ff_cold quarter=1
     - extracted core
     - met
   * - ovs_cm_full: Common-mode small-step overshoot, cross-check of pm_cm, full-rate
     - at most 18.1 %
     - 11.41
     - 13.58 %
     - ff_cold quarter=0
     - extracted core
     - met
   * - ovs_cm_quarter: Common-mode small-step overshoot, cross-check of pm_cm, quarter-rate
     - at most 18.1 %
     - 1.747
     - 2.394 %
     - ss_cold quarter=1
     - extracted core
     - met
   * - function: Main function at every corner: settled output within 1 % of twice the input step, both rates
     - at most 1 %
     - 0.02813 / 0.02725
     - 0.04398 %
     - ff_hot quarter=1
     - extracted core
     - met
   * - function_tt: Whole circuit with its controller: wake, steps at both rates, rate change, power-down; worst settled error
     - at most 1 %
     - 0.02824
     - 0.02824 %
     - tt
     - extracted core, controller netlist
     - met
   * - startup: Output common mode within 30 mV of 0.9 V after supply ramp and power-down release
     - at most 30 mV
     - 5.866 / 0.7268
     - 9.691 mV
     - ff_cold quarter=0
     - extracted core
     - met
   * - wakeup: Wake-up from power-down to an output settled to 0.1 %, full-rate
     - at most 200 ns
     - 428
     - 717.1 ns
     - ss_cold quarter=0
     - extracted core
     - missed (stretch)
   * - offset_sigma: Input offset sigma, untrimmed, 40 mismatch samples at 1.62 V, slow, -40 C
     - at most 3 mV
     - -
     - 1.836 mV
     - ss_cold quarter=1, sigma of 40 samples
     - extracted core
     - met
   * - mc_yield: Share of 40 mismatch samples meeting gain, both phase margins and output common mode (38 of 40)
     - at least 0.95
     - -
     - 1
     - ss_cold quarter=0, mean of 40 samples
     - extracted core
     - met
   * - power_full: Power from vdd with the 10 uA reference, full-rate
     - at most 4 mW
     - 2.838
     - 2.838 mW
     - tt quarter=0
     - extracted core
     - met
   * - power_quarter: Power from vdd with the 10 uA reference, quarter-rate
     - at most 1.1 mW
     - 0.7229
     - 0.7229 mW
     - tt quarter=1
     - extracted core
     - met
   * - pd_current: Current from vdd in power-down
     - at most 2 uA
     - 0.006034 / 0.006031
     - 0.006033 uA
     - tt quarter=0
     - extracted core
     - met
   * - noise: Input-referred noise density at 1 MHz, full-rate, from .noise
     - at most 15 nV/rtHz
     - 25.76
     - 25.76 nV/rtHz
     - tt quarter=0
     - extracted core
     - missed (stretch)
   * - model_settle: Verilog-A model's settling time against the transistors', worst direction
     - at most 15 %
     - 1.512 / 2.522
     - 3.125 %
     - ff_cold quarter=1
     - model against extracted core
     - met
   * - ctrl_bench: Failures of the self-checking controller bench around the model
     - at most 0
     - 0
     - 0
     - tt
     - RTL around the model
     - met
   * - ctrl_reset: Unknown outputs after reset in Icarus
     - at most 0
     - 0
     - 0
     - tt
     - RTL in Icarus
     - met
   * - ctrl_route: Routing and DRC violations of the controller's stock flow
     - at most 0
     - 0
     - 0
     - tt
     - routed netlist
     - met
   * - ctrl_setup: Worst setup slack, slow and fast corners, 5 % derate
     - at least 0 ns
     - 3.489
     - 3.489 ns
     - tt
     - routed netlist
     - met
   * - ctrl_hold: Worst hold slack, slow and fast corners, 5 % derate
     - at least 0 ns
     - 0.1126
     - 0.1126 ns
     - tt
     - routed netlist
     - met
   * - ctrl_period: Clock period at which the controller is timed (50 MHz)
     - at most 20 ns
     - 20
     - 20 ns
     - tt
     - routed netlist
     - met
   * - ctrl_derate: On-chip variation derate applied in the controller's timing
     - at least 5 %
     - 5
     - 5 %
     - tt
     - routed netlist
     - met
   * - function_tt_sc: Whole circuit with its controller in SC mode: wake, steps at both rates, rate change, mode change each way, power-down; worst settled error
     - at most 1 %
     - 0.03544
     - 0.03544 %
     - tt
     - extracted core, controller netlist
     - met
   * - ramp_latch_sc: Output common mode against 0.9 V after a 1 us supply ramp, SC mode, the controller's netlist driving pd, quarter, rst and the SC-mode pins
     - at most 30 mV
     - 6.463
     - 12.4 mV
     - ss_hot quarter=0 sc=1
     - extracted core, controller netlist
     - met
   * - ramp_count_sc: Clock cycles from pd's release to ready in the supply-ramp bench, SC mode, off the controller's WAKE_FULL_SC
     - at most 0 cycles
     - 0
     - 0 cycles
     - tt quarter=0 sc=1
     - extracted core, controller netlist
     - met
   * - ramp_latch: Output common mode against 0.9 V after a 1 us supply ramp, the controller's netlist driving pd, quarter and rst
     - at most 30 mV
     - 0.55
     - 4.241 mV
     - ff_cold quarter=0
     - extracted core, controller netlist
     - met
   * - ramp_count: Clock cycles from pd's release to ready in the supply-ramp bench, off the controller's WAKE_FULL
     - at most 0 cycles
     - 0
     - 0 cycles
     - tt quarter=0
     - extracted core, controller netlist
     - met
   * - mismatch_settle: Full-rate settling of a 0.8 V step to 0.1 % on 8 mismatch samples at 1.62 V, slow, -40 C
     - at most 100 ns
     - -
     - 48.82 ns
     - ss_cold quarter=0 sample 1
     - extracted core
     - met
   * - wake_ready: Controller's wake count for the rate (cycles of 20 ns) less the measured wake time from pd release
     - at least 0 ns
     - 372 / 489.9
     - 82.9 ns
     - ss_cold quarter=0
     - extracted core
     - met
   * - quarter_current: Quarter-rate supply current against a quarter of full-rate, reference excluded (disabled slices draw nothing)
     - at most 10 %
     - 0.002503
     - 0.7188 %
     - ff_hot
     - extracted core
     - met
   * - bias_lines: Largest shift of a bias line between full-rate and quarter-rate (disabled slices leave the lines alone)
     - at most 10 mV
     - 0.03046
     - 4.832 mV
     - ff_hot
     - extracted core
     - met
   * - pd_float: Largest distance of any node of the core and bias from its nearer rail, 1 us after pd rises
     - at most 50 mV
     - 0.00153 / 0.001529
     - 0.2457 mV
     - ff_hot quarter=1
     - extracted core
     - met
   * - ocm_corners: Output common mode against vocm at the operating point, both rates
     - at most 10 mV
     - 0.4122 / 0.4146
     - 4.132 mV
     - ff_cold quarter=1
     - extracted core
     - met
   * - cm_step: Output common-mode excursion during a 0.8 V differential step, quarter-rate
     - at most 10 mV
     - 5.478
     - 5.527 mV
     - ff_hot quarter=1
     - extracted core
     - met
   * - gain_full_sc: DC differential gain, SC mode, full-rate
     - at least 60 dB
     - 84.28
     - 81.41 dB
     - ff_hot quarter=0 sc=1
     - extracted core
     - met
   * - gain_quarter_sc: DC differential gain, SC mode, quarter-rate
     - at least 60 dB
     - 84.27
     - 80.26 dB
     - ff_hot quarter=1 sc=1
     - extracted core
     - met
   * - ugf_full_sc: Open-loop unity-gain frequency with the network connected, SC mode, full-rate
     - at least 60 MHz
     - 103.5
     - 83.02 MHz
     - ss_hot quarter=0 sc=1
     - extracted core
     - met
   * - ugf_quarter_sc: Open-loop unity-gain frequency with the network connected, SC mode, quarter-rate
     - at least 12 MHz
     - 20.95
     - 16.5 MHz
     - ss_hot quarter=1 sc=1
     - extracted core
     - met
   * - pm_dm_full_sc: Phase margin of the differential loop (Tian), SC mode, full-rate
     - at least 55 deg
     - 88.53
     - 86.19 deg
     - ff_hot quarter=0 sc=1
     - extracted core
     - met
   * - pm_dm_quarter_sc: Phase margin of the differential loop (Tian), SC mode, quarter-rate
     - at least 55 deg
     - 82.74
     - 82.21 deg
     - ff_hot quarter=1 sc=1
     - extracted core
     - met
   * - pm_cm_full_sc: Phase margin of the common-mode loop (Tian, amplify phase), SC mode, full-rate
     - at least 50 deg
     - 76.23
     - 74.82 deg
     - ff_hot quarter=0 sc=1
     - extracted core
     - met
   * - pm_cm_quarter_sc: Phase margin of the common-mode loop (Tian, amplify phase), SC mode, quarter-rate
     - at least 50 deg
     - 81.83
     - 81.07 deg
     - ss_cold quarter=1 sc=1
     - extracted core
     - met
   * - settle_full_sc: Settling of a 0.8 V differential output step to 0.1 %, SC mode, full-rate
     - at most 100 ns
     - 249.5
     - 249.6 ns
     - ss_cold quarter=0 sc=1
     - extracted core
     - missed
   * - settle_quarter_sc: Settling of a 0.8 V differential output step to 0.1 %, SC mode, quarter-rate
     - at most 400 ns
     - 999.6
     - 999.6 ns
     - tt quarter=1 sc=1
     - extracted core
     - missed
   * - ovs_dm_full_sc: Differential small-step overshoot, SC mode, full-rate
     - at most 13.3 %
     - 97.57
     - 111.5 %
     - ff_hot quarter=0 sc=1
     - extracted core
     - missed
   * - ovs_dm_quarter_sc: Differential small-step overshoot, SC mode, quarter-rate
     - at most 13.3 %
     - 37.64
     - 43.19 %
     - ff_cold quarter=1 sc=1
     - extracted core
     - missed
   * - ovs_cm_full_sc: Common-mode overshoot after a charge step on the control nodes, SC mode, full-rate
     - at most 18.1 %
     - 23.51
     - 47.87 %
     - ss_hot quarter=0 sc=1
     - extracted core
     - missed
   * - ovs_cm_quarter_sc: Common-mode overshoot after a charge step on the control nodes, SC mode, quarter-rate
     - at most 18.1 %
     - 5.247
     - 8.031 %
     - ss_cold quarter=1 sc=1
     - extracted core
     - met
   * - function_sc: Settled output within 1 % of twice the input step, SC mode, both rates
     - at most 1 %
     - 0.03479 / 0.325
     - 0.365 %
     - ff_hot quarter=1 sc=1
     - extracted core
     - met
   * - ocm_corners_sc: Output common mode against vocm over a refresh period, settled, SC mode, both rates
     - at most 10 mV
     - 1.113 / 7.36
     - 14.17 mV
     - ff_hot quarter=1 sc=1
     - extracted core
     - missed
   * - cm_ripple_sc: Peak-to-peak output CM ripple that the refresh leaves after a large step, SC mode, both rates
     - at most 5 mV
     - 14.52 / 4.6
     - 26.55 mV
     - ss_hot quarter=0 sc=1
     - extracted core
     - missed
   * - cm_step_sc: Output common-mode excursion during a 0.8 V differential step, SC mode, quarter-rate
     - at most 10 mV
     - 15.35
     - 38.14 mV
     - ss_cold quarter=1 sc=1
     - extracted core
     - missed
   * - startup_sc: Output common mode within 30 mV of 0.9 V after supply ramp and power-down release, SC mode
     - at most 30 mV
     - 4.016 / 6.604
     - 29.61 mV
     - ss_cold quarter=0 sc=1
     - extracted core
     - met
   * - wake_ready_sc: Controller's SC-mode wake count for the rate less the measured wake time from pd release
     - at least 0 ns
     - 1333 / 1045
     - -620 ns
     - ff_hot quarter=1 sc=1
     - extracted core
     - missed
   * - wakeup_sc: Wake-up from power-down to an output settled to 0.1 %, SC mode, full-rate
     - at most 200 ns
     - 1167
     - 1925 ns
     - ss_cold quarter=0 sc=1
     - extracted core
     - missed (stretch)
   * - offset_sigma_sc: Input offset sigma, untrimmed, 40 mismatch samples at 1.62 V, slow, -40 C, SC mode
     - at most 3 mV
     - -
     - 1.836 mV
     - ss_cold quarter=1 sc=1, sigma of 40 samples
     - extracted core
     - met
   * - mc_yield_sc: Share of 40 mismatch samples meeting gain, both phase margins and output common mode, SC mode
     - at least 0.95
     - -
     - 0.975
     - ss_cold quarter=1 sc=1, mean of 40 samples
     - extracted core
     - met
   * - mismatch_settle_sc: Full-rate settling of a 0.8 V step to 0.1 % on 8 mismatch samples at 1.62 V, slow, -40 C, SC mode
     - at most 100 ns
     - -
     - 249.6 ns
     - ss_cold quarter=0 sc=1 sample 3
     - extracted core
     - missed
   * - power_full_sc: Power from vdd with the 10 uA reference, SC mode, full-rate
     - at most 4 mW
     - 2.786
     - 2.786 mW
     - tt quarter=0 sc=1
     - extracted core
     - met
   * - power_quarter_sc: Power from vdd with the 10 uA reference, SC mode, quarter-rate
     - at most 1.1 mW
     - 0.7104
     - 0.7104 mW
     - tt quarter=1 sc=1
     - extracted core
     - met
   * - pd_current_sc: Current from vdd in power-down, sc high
     - at most 2 uA
     - 0.07937 / 0.07937
     - 0.07937 uA
     - tt quarter=0 sc=1
     - extracted core
     - met
   * - power_ocm: Output common mode against vocm while the idle power is read, both rates
     - at most 30 mV
     - -
     - -
     - -
     - extracted core
     - not measured
   * - power_ocm_sc: Output common mode against vocm while the idle power is read, SC mode, both rates
     - at most 30 mV
     - 9.577 / 7.132
     - 9.577 mV
     - tt quarter=0 sc=1
     - extracted core
     - met
   * - pd_float_sc: Largest distance of any node of the core and bias from its nearer rail, 1 us after pd rises, sc high
     - at most 50 mV
     - 0.07676 / 0.07676
     - 0.2457 mV
     - ff_hot quarter=1 sc=1
     - extracted core
     - met
   * - quarter_current_sc: Quarter-rate supply current against a quarter of full-rate, SC mode
     - at most 10 %
     - 0.08182
     - 0.6003 %
     - ff_hot sc=1
     - extracted core
     - met
   * - bias_lines_sc: Largest shift of a bias line between full-rate and quarter-rate, SC mode
     - at most 10 mV
     - 0.03526
     - 4.841 mV
     - ff_hot sc=1
     - extracted core
     - met
   * - noise_sc: Input-referred noise density at 1 MHz, full-rate, SC mode, from .noise
     - at most 15 nV/rtHz
     - 25.76
     - 25.76 nV/rtHz
     - tt quarter=0 sc=1
     - extracted core
     - missed (stretch)
   * - gain_1v5_sc: DC differential gain at 1.5 V, SC mode, full-rate
     - at least 60 dB
     - -
     - 86.11 dB
     - ss_cold quarter=0 sc=1 vdd=1.5
     - extracted core
     - met
   * - settle_1v5_sc: Settling of a 0.8 V differential output step to 0.1 % at 1.5 V, SC mode, full-rate
     - at most 100 ns
     - -
     - 249.5 ns
     - ss_cold quarter=0 sc=1 vdd=1.5
     - extracted core
     - missed
   * - ocm_1v5_sc: Output common mode against vocm at 1.5 V, settled, SC mode, full-rate
     - at most 10 mV
     - -
     - 8.899 mV
     - ss_cold quarter=0 sc=1 vdd=1.5
     - extracted core
     - met
   * - model_settle_sc: Verilog-A model's settling time against the transistors', worst direction, SC mode
     - at most 15 %
     - -
     - -
     - -
     - model against extracted core
     - not measured

At tt the amplifier draws 2.84 mW full-rate and 0.72 mW quarter-rate from
1.8 V with the 10 uA reference in CT mode, 2.79 and 0.71 mW in SC mode, and
6 nA (CT) or 79 nA (SC) in power-down. The controller is 110 standard cells;
they take 1336 um2, 55 % of a 50 x 50 um core in a 60 x 60 um block. At 50 MHz
it has 3.49 ns of setup slack and 0.11 ns of hold slack at the slow (1.60 V,
100 C) and fast (1.95 V, -40 C) Liberty corners with a 5 % derate; the kit
has no Liberty view at 1.98 V.

The rows that this run misses are the SC mode's, from the refresh's kicks
(section "Switched-capacitor CMFB mode"); ``signoff/pending`` lists each with
its figure. Row power_ocm read 0.41 mV at tt in both rates, which the
sign-off took for a unit slip and marked not measured; the power bench now
names that figure as printed in mV.

Curves
------

Every curve below comes from the data of one whole sign-off run, the CI run on
commit 3a97b60, 2026-12-26, drawn by ``doc/plot_datasheet.py``; the caption
under each plot names its bench and what it simulates.

.. figure:: datasheet_open_loop.png

   Open-loop gain and phase at tt, both rates, with the loop broken at the
   gates and both ends loaded as in the test network (bench loop, extracted
   core). The unity crossing is the row ugf's figure.

.. figure:: datasheet_step.png

   The 0.8 V differential output step in the gain-of-two network at tt, and
   its error against the settled value (bench step, extracted core). The
   dashed line is the 0.1 % band of rows settle_full and settle_quarter.

.. figure:: datasheet_mismatch.png

   Input offset and output common-mode error of the 40 mismatch samples per
   rate at 1.62 V, slow, -40 C (bench mc, extracted core). The dashed lines
   are the 30 mV window of row mc_yield.

.. figure:: datasheet_noise.png

   Input-referred noise density, full-rate, tt, from .noise (bench noise,
   extracted core). The row noise reads it at 1 MHz; ngspice's devices are
   silent in a transient, so a sampled system's noise is an estimate from
   this density.

Layout
------

.. figure:: layout.png

   ilmota_core as drawn by ``layout/ilmota_core.tcl``, from the built GDS.

The core is 208.6 x 293.9 um. Only the core is drawn; the bias distribution
and the controller are placed by the system (the controller's stock flow gives
a 60 x 60 um block). Magic DRC and the kit's KLayout deck are clean and netgen
LVS matches (``signoff run signoff/ilmota_core.toml``).

Using the model in a system simulation
--------------------------------------

The behavioural model ``model/ilmota.va`` has the amplifier's pins in the
order of the subcircuit ``ilmota``, so it replaces the transistors line for
line. It is written for OpenVAF, which compiles it for ngspice:

::

    openvaf model/ilmota.va -o ilmota.osdi

and a deck loads and places it as

::

    .control
    pre_osdi ilmota.osdi
    .endc
    .model ilmota_va ilmota
    ndut vdd 0 inp inn outp outn vocm ibias pd quarter rst sc p1 p2 pre ilmota_va

The model has the circuit's structure. A tanh-limited input pair drives the
two first-stage outputs through one fold pole, and each first-stage output
drives its own class-A output stage through Cc and Rz: the PMOS sources a
fixed current, and the NMOS sinks along a power law that never goes below
zero. The pair's tail node follows the input common mode and rises as the
pair switches, and the first-stage outputs stay within the levels where the
fold leaves saturation. The sc pin selects the CMFB mode:

- In CT mode each output reaches its sense resistor through its mode
  switch, a transmission gate that one half keeps well on over the whole
  swing, so the model takes it as a resistor; the bypass capacitors go
  straight to the sense node. The sense node against vocm drives the
  correction into both first-stage outputs through one pole.
- In SC mode the resistors are cut and the sense node is pulled to vss, so
  the bypass capacitors load each output to vss. The sense capacitors couple
  the outputs to a control node, which drives the correction. A refresh
  capacitor per side sits on vocm and the control node's balance level while
  phase1 is high and beside its sense capacitor while phase2 is high, and
  preset holds the control node at its balance level.

Only part of the refresh's ripple is modelled. OpenVAF compiles
continuous-time Verilog-A only, and its event functions (cross, timer,
transition) compile but give wrong results, so the model cannot time a
refresh or model the switches' charge injection and clock feedthrough. Its
refresh switches are instead conductances that follow the levels of the
phase pins, which the simulator steps through like any other source. The
phase pins must therefore be driven as the controller drives them, one 20 ns
pulse of each per 80 ns period at 50 MHz. With the phases standing still the
refresh capacitors float and the control node holds its charge. What the
model does have is the refresh's charge sharing: the output CM moves by one
step per period, and each phase2 kicks the differential output as a refresh
capacitor charged to vocm does to an output away from vocm.

While rst is high the first-stage and output nodes are equalised; in
power-down the outputs are pulled to vss, every state is cleared and the
supply draws only leakage. The range follows the quarter pin. A parameter
per range has a ``_full`` and a ``_quarter`` value, and SC mode's own CM
loop has a second set named with ``_sc`` (``cm_gm_sc_full``). Every default
is the fit of the extracted core at tt.

.. list-table::
   :header-rows: 1

   * - Parameters
     - Per range
     - Mode
     - Meaning
   * - gm1, tail, fold_pole, g1, c1, o1_low, o1_high
     - yes
     - both
     - first stage: pair transconductance and tail current, fold pole, o1
       conductance and capacitance, o1's range about its balanced level
   * - tail_g, tail_c, tail_follow, tail_swing
     - yes
     - both
     - the pair's tail node and its rise as the pair switches
   * - cc, rz
     - yes
     - both
     - Miller capacitance and nulling resistor
   * - gm2, gate_pole, i2, sink_exponent, g2, c2
     - yes
     - both
     - output stage per side
   * - cin, idd
     - yes
     - both
     - gate capacitance per input, supply current while on
   * - cm_gm, cm_pole, cm_g1, cgate
     - yes
     - CT
     - CM loop: correction per side into o1 and its pole, the first stage's
       CM output conductance, the error amplifiers' gate load
   * - cm_gm_sc, cm_pole_sc, cm_g1_sc, cgate_sc
     - yes
     - SC
     - the same for SC mode, the gates at vss on the sense node
   * - rsense, rswitch
     - no
     - CT
     - sense resistor and mode switch per side
   * - csense, csense_node
     - no
     - both
     - bypass capacitor per side, the sense node's own capacitance
   * - rpull
     - no
     - SC
     - the sense node's pull to vss
   * - csc
     - no
     - both
     - SC sense capacitance per side, which loads the outputs in CT mode too
   * - cr
     - yes
     - SC
     - refresh capacitance per side (the enabled slices')
   * - ccontrol, rphase, rpreset
     - no
     - SC
     - the control node's own capacitance, the refresh switches' resistance,
       the preset's hold (rpreset is a fixed 10 kOhm, not fitted)
   * - vos, vicm
     - no
     - both
     - input offset, the input common mode at which the tail node is balanced

The bench ``model`` fits every parameter at the corner, rate and mode of its
run from short runs of the transistors: the broken-loop DM gain at two
loads, the CM loop broken at the sense node (CT) or at the sense capacitors
(SC), the input CM response, the sense network's admittance with the
outputs held, the outputs held apart to split each branch between its
resistor and its switch, an open-loop
slew, and in SC mode the held outputs' admittance in each phase, whose
difference is the refresh capacitor behind its switches. The model and the
transistors then take the same 0.8 V step in the test network. Rows
``model_settle`` (CT) and ``model_settle_sc`` (SC) hold the model's
settling time within 15 % of the transistors' in the worst direction.
In the whole run of the README's section "State of this commit" the
model's settling is within 3.2 % of the transistors' in CT mode at every
corner and rate. In SC mode it is within 9.6 % at every corner but two: at
ff_hot, full-rate, the transistors' fall settles only after the window's last
refresh kick, 124.5 ns against the model's 42.9 ns (65.5 %), and at ss_cold,
quarter-rate, the fit stops because the model's CM excursion cannot reach
the transistors', which the kicks enlarge (row model_settle_sc in
``signoff/pending``). The model has no refresh. In SC mode at quarter-rate the bench's rising step
ends 10 ns after a phase2 kick, so the row there judges the falling step
alone.

The model has no noise, no mismatch beyond ``vos``, and no wake-up dynamics
beyond its poles: the controller's counts, not the model, set how long a
wake takes.
