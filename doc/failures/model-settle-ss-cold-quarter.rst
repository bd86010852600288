Model settling at ss_cold, quarter-rate
=======================================

In the CI run on commit 333d3f2 the model missed row ``model_settle`` at
ss_cold, quarter-rate, by 48.8 % (15 % allowed). The transistors' step away
from the reset state settled in 91.7 ns and the step back in 126.9 ns, the
model in 136 ns both ways. With the output stage at 55 uA per side and slice
the full step pulled the output common mode down about 30 mV, the CM loop's
recovery turned into differential output while the two halves ran at
different currents, and the model, which set its outputs to the common mode
plus and minus half the differential voltage, had no common mode that could
move.

The old model after the output-stage change
-------------------------------------------

With the output stage at 110 uA per side and slice (commit 5bde92d) the
step's CM excursion at ss_cold, quarter-rate is about 5 mV, and the old
model met the row there. It failed at ss_cold, full-rate instead: its
two-pole fit of the broken-loop gain left an rms misfit of 0.24 (0.2
allowed), because the zero of Rz flattens the gain between about 30 and
150 MHz. Runs of ``signoff sim signoff/ilmota.toml model --corner C --at
quarter=Q`` on commit 5bde92d, the old model against the extracted core:

.. list-table::
   :header-rows: 1

   * - Corner
     - Rate
     - Transistors rise / fall (ns)
     - Old model rise / fall (ns)
     - Error (%)
   * - tt
     - full
     - 48.88 / 48.78
     - 42.36 / 42.18
     - 13.5
   * - tt
     - quarter
     - 153.91 / 153.44
     - 156.69 / 155.97
     - 1.8
   * - ss_cold
     - full
     - 
     - 
     - fit failed
   * - ss_cold
     - quarter
     - 160.51 / 160.20
     - 162.78 / 162.04
     - 1.4
   * - ss_hot
     - full
     - 61.56 / 61.36
     - 52.66 / 52.43
     - 14.5
   * - ss_hot
     - quarter
     - 194.26 / 193.50
     - 197.29 / 196.38
     - 1.6
   * - ff_cold
     - full
     - 37.25 / 37.15
     - 32.52 / 32.38
     - 12.9
   * - ff_cold
     - quarter
     - 116.69 / 116.10
     - 118.60 / 118.06
     - 1.7
   * - ff_hot
     - full
     - 45.51 / 45.40
     - 42.30 / 42.11
     - 7.2
   * - ff_hot
     - quarter
     - 148.00 / 147.47
     - 150.18 / 149.46
     - 1.5

The model now
-------------

The model now has the circuit's structure. A tanh-limited pair drives the
two first-stage outputs through one fold pole, each output drives its own
class-A second stage (a fixed source current, an NMOS law that never goes
below zero) through Cc and Rz, and the CM sense network loads the outputs:
each sense resistor reaches the sense node through its mode switch, and each
bypass capacitor goes straight to the sense node, as drawn since commit
69f5ff9. The CM loop compares the sense node with vocm and injects its
correction into both first-stage outputs, and the pair's tail node draws a
CM current from the fold when the input CM moves or the pair switches. The
SC mode brings its own CM loop parameters.

Every parameter comes from the transistors at the bench's corner and rate:

.. list-table::
   :header-rows: 1

   * - Parameters
     - Run on the transistors
     - Fit
   * - Cc, Rz, gm2 behind a gate pole, g2, c2
     - DM sweep with the loop broken at the gates, at the network's load and
       with 1 pF added per output
     - vod / vo1 at both loads; the added load sets the scale, which one load
       leaves free
   * - gm1 behind the fold pole, g1, c1
     - the same sweep
     - vo1 / vid up to 200 MHz
   * - cm_gm, cm_pole, cm_g1, cgate
     - CM loop broken between the sense node and the error amplifiers' gates
     - the CM loop gain up to three times its crossing
   * - tail_g, tail_c, tail_follow
     - both gates driven in phase, CM loop closed
     - output CM per volt of input CM, same band
   * - i2, sink exponent, o1 limits
     - outputs held at 0.9 V, the gates driven 0.6 V apart
     - the PMOS load's current, the NMOS's current at the top of o1
   * - csense, csense_node, the branch's resistance
     - the same, the sense node driven up to 1 GHz
     - what one output and what the node take
   * - rsense, rswitch, switch_vov, switch_width, switch_dibl
     - the outputs held 0.2 and 0.4 V either side of 0.9 V, the sense node
       at 0.9 V
     - the sense node's current and the levels between each resistor and its
       switch
   * - tail
     - open-loop step of the gates
     - slew times Cc
   * - tail_swing
     - the 0.8 V step in the network
     - the lowest and highest output CM against the model's

What was tried on the way:

1. The output stage fitted at the network's load alone came out at any
   scale (Cc, gm2 and the output conductance all multiplied by one factor
   fit equally well), and the fit drove the output capacitance to zero. The
   second sweep with a known 1 pF added sets the scale.
2. The output stage fitted to the DM and the CM sweeps together left the CM
   gain 1 dB off and the output capacitance at zero. The bias lines (vbpo,
   vbt) move only with the common mode, so the CM loop has its own fit.
3. A linear output NMOS gave no CM dip at the step's edge. The law now runs
   through the NMOS current measured at the top of o1 (exponent 1.6 to 1.8).
4. A tail whose node follows the input CM through the pair's own gm left a
   misfit of 0.07 to 0.16 on the input CM response. A fitted follower
   conductance brings it to 0.01 to 0.03.
5. With the pair's tail rising by the exponential pair's ln cosh law, the
   model's CM peaked at 8.9 mV at ss_cold, quarter-rate against the
   transistors' 2.2 mV. That rise is now scaled by tail_swing, fitted to the
   step's CM excursion. It comes out from 0 (ff, quarter-rate) to 1.9
   (ss_cold, full-rate), so it is a fitted scale, not a device quantity.
6. Node capacitances written as c * ddt(V) made OpenVAF add implicit
   equations, on which the transient stalled at its first steps. Each
   charge is now written on the node's distance from its balanced level,
   so a rate change at balance moves nothing.
7. With the bypass capacitors moved to the sense node (commit 69f5ff9) the
   old fit, which put each capacitor behind its switch, found no EKV law
   for the switches at ss_cold, quarter-rate. The switches there are two
   fingers of 4 um of low-threshold NMOS whose source sits at 0.9 V with
   1.62 V on the gate, so they run near threshold: 24.6 kOhm at balance
   beside a 64.3 kOhm resistor, and with the outputs 0.4 V apart the branch
   of the higher output passes 2.1 uA against the lower one's 5.4 uA. The
   levels between resistors and switches now split the branch, and a
   plain EKV law missed the switches' currents by up to 19 %, because the
   higher switch's current still rises with its drain in saturation. A
   pinch-off that rises with the drain-source voltage (DIBL) brings the
   misfit below 1 %.

Results
-------

Runs of ``signoff sim signoff/ilmota.toml model --corner C --at quarter=Q
--at sc=0``, the model against the extracted core (bias as schematic), on
commits 4cb65a6 to dc4d354, which differ only in the SC mode's path. The CM
columns give the lowest and highest output CM over both steps against its
level before each step.

.. list-table::
   :header-rows: 1

   * - Corner
     - Rate
     - Transistors rise / fall (ns)
     - Model rise / fall (ns)
     - Error (%)
     - CM low / high, transistors (mV)
     - CM low / high, model (mV)
   * - tt
     - full
     - 45.6 / 45.5
     - 46.1 / 46.2
     - 1.5
     - -5.6 / 4.8
     - -6.4 / 5.6
   * - tt
     - quarter
     - 149.7 / 149.3
     - 152.3 / 152.9
     - 2.4
     - -5.2 / 2.3
     - -4.6 / 1.8
   * - ss_cold
     - full
     - 46.7 / 47.5
     - 47.9 / 48.7
     - 2.6
     - -56.9 / 99.9
     - -55.5 / 101.4
   * - ss_cold
     - quarter
     - 143.2 / 152.1
     - 148.6 / 157.3
     - 3.8
     - -160.4 / 166.1
     - -159.1 / 168.0
   * - ss_hot
     - full
     - 57.3 / 57.1
     - 57.8 / 57.7
     - 1.1
     - -7.0 / 4.8
     - -7.8 / 5.6
   * - ss_hot
     - quarter
     - 188.4 / 187.9
     - 191.6 / 191.5
     - 1.9
     - -5.3 / 3.5
     - -3.4 / 3.5
   * - ff_cold
     - full
     - 34.8 / 34.7
     - 35.3 / 35.4
     - 1.9
     - -3.9 / 6.0
     - -5.0 / 6.9
   * - ff_cold
     - quarter
     - 113.7 / 113.1
     - 115.9 / 116.5
     - 3.0
     - -4.5 / 1.7
     - -4.4 / 2.3
   * - ff_hot
     - full
     - 42.8 / 42.8
     - 43.1 / 43.2
     - 1.1
     - -4.0 / 4.1
     - -4.9 / 4.9
   * - ff_hot
     - quarter
     - 144.7 / 144.2
     - 147.1 / 147.6
     - 2.4
     - -5.2 / 2.8
     - -4.2 / 2.3

The row is met at every corner and rate; the worst error is 3.8 % (ss_cold,
quarter-rate). After the merge of commit f7012fa (the core's SC rows
redrawn), six of the runs were repeated on commit af93a98: 1.5 and 2.5 % at
tt, 2.9 and 3.9 % at ss_cold, 1.9 % at ss_hot, quarter-rate, and 3.0 % at
ff_cold, quarter-rate. The other four were not repeated. The model's CM excursion follows the transistors' to within
1.9 mV. With tail_swing fitted it cannot show whether the tail's DM rise or
the output NMOS's curvature dominates at a given corner, only their sum.

Note that at ss_cold the transistors' output CM rises by 100 mV during the
full-rate step and by 166 mV during the quarter-rate one, where the old
core's excursion was about 5 mV. The mode switches of commit 69f5ff9 run
near threshold there (item 7 above), so the sense node reads the outputs'
midpoint low while they stand apart, and the CM loop lifts both outputs
until the step ends. The model follows it through the switches' law, but
the excursion is the circuit's and belongs to row cm_step.

SC mode
-------

Row ``model_settle_sc`` runs the same bench with ``--at sc=1``, here on
commit aac2bdf, after the merge of commit f7012fa (the note "Model settling
in SC mode: the refresh's differential kick" gives the model's refresh). The
CM columns are taken on the output CM's mean over each refresh period.

.. list-table::
   :header-rows: 1

   * - Corner
     - Rate
     - Transistors rise / fall (ns)
     - Model rise / fall (ns)
     - Error (%)
     - CM low / high, transistors (mV)
     - CM low / high, model (mV)
   * - tt
     - full
     - 106.9 / 45.2
     - 100.4 / 45.9
     - 6.0
     - -13.4 / -2.9
     - -0.2 / 0.3
   * - tt
     - quarter
     - 499.5 / 146.1
     - 499.5 / 149.6
     - 2.4
     - -7.9 / 3.3
     - -0.5 / 3.3
   * - ss_cold
     - full
     - 100.4 / 47.8
     - 99.3 / 48.7
     - 2.0
     - -14.3 / -2.6
     - -0.2 / 0.3
   * - ss_cold
     - quarter
     - 499.5 / 150.5
     - 499.5 / 156.6
     - 4.0
     - -12.5 / 0.0
     - -1.4 / 1.0
   * - ss_hot
     - full
     - 107.6 / 56.6
     - 103.7 / 57.2
     - 3.7
     - -7.4 / -0.8
     - -0.1 / 0.3
   * - ss_hot
     - quarter
     - 499.5 / 183.8
     - 499.5 / 187.7
     - 2.1
     - -4.5 / 5.0
     - -0.5 / 5.0
   * - ff_cold
     - full
     - 106.4 / 35.1
     - 96.4 / 35.1
     - 9.4
     - -24.1 / -4.7
     - -0.2 / 0.3
   * - ff_cold
     - quarter
     - 499.5 / 110.9
     - 499.5 / 114.0
     - 2.8
     - -10.4 / 3.9
     - -1.2 / 3.9
   * - ff_hot
     - full
     - 106.8 / 42.9
     - 100.5 / 42.8
     - 6.0
     - -13.6 / -3.0
     - -0.1 / 0.3
   * - ff_hot
     - quarter
     - 499.5 / 140.4
     - 499.5 / 144.0
     - 2.6
     - -4.4 / 1.9
     - -0.1 / 1.9

The row is met at every corner and rate; the worst error is 9.4 % (ff_cold,
full-rate). In quarter-rate a phase2 falls 10 ns before the rising step's
window ends, where neither the transistors' nor the model's vod is back in
the 0.1 % band, so both read the whole window and the row judges the
falling step alone there. Windows that end just before a phase2 would let
it judge the rising step too; that was not run. The transistors' averaged
output CM comes down by 4 to 24 mV during the steps while the model's stays
within 1.4 mV below its level; the row is met with that difference.
