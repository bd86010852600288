Controller's count skipping at ff_cold in the supply-ramp bench
===============================================================

In the whole run on commit 333d3f2 the supply-ramp bench read ready 391 ns
after the reset release at ff_cold (1.98 V, -40 C), against 851 ns at every
other corner: 17 cycles after pd's release instead of the 40 of WAKE_FULL.
The counter's bits went 3, 7, 8, 9, 11, 15, 31, 33 and on to 39, so at some
edges a bit that should have toggled kept its value. On commit 5bde92d the
same bench at the same corner never raised ready at all within the 1.07 us
that the run leaves after pd's release, and row ramp_latch failed there.

The skips are the simulator's, not a hold race in the netlist. These runs
show it, each the routed netlist alone under the ramp bench's controller
sources at ff_cold, with the supply ramp shortened to 100 ns:

- At a uniform 0.25 ns step the counter went 1, 3, 7, 15, 16 and raised
  ready after 28 cycles. At 0.1 ns, and with the 1 us ramp, it counted
  exactly 40.
- At 0.05 ns the leaf clock crosses half the supply 177 ps after the clock
  pin does, each counter flop's internal clocks (a_27_47# and a_193_47#)
  switch 202 to 241 ps after it, and the earliest D input moves 517 ps after
  it. So the master latch closes about 280 ps before its input changes.
- In the 0.25 ns run, at the edge that should take the count from 1 to 2,
  one step of 134 ps carried count[0]'s internal clocks through their
  switching, and in that step its master node (a_543_47#) fell from 1.98 V
  to 0.49 V while D stayed at 0 V. Solved over one step that spans the
  switching, the master and slave latches form one bistable circuit, and
  Newton's iteration can settle it in the wrong state. The bit kept its 1.

Static timing agrees. At the fast Liberty corner (1.95 V, -40 C) with the
5 % derate and a 1 ns transition on clk, the counter flops keep 0.16 to
0.22 ns of hold slack after the 0.2 ns clock uncertainty, and the design's
worst, 0.13 ns, was the stale flop's own feedback path. The figure is the
same for clock edges from 0.2 to 2 ns, because the clock tree's root buffer
reshapes the edge. With the SC mode's logic added the design's worst is
0.11 ns, on the preset_done flop's own feedback path (``signoff sim
signoff/ilmota.toml ctrl_flow`` on commit ae966d7).

Fix: the benches that carry the netlist (ramp and system) take their clock
from ``bench/clock.spice``. Its edges keep the 1 ns ramp but carry a
corner every 0.1 ns from 0.4 ns in. ngspice takes every corner as a
breakpoint and starts again with a short step, so the steps are 50 ps or
less where the flops switch, and the rest of the run may take 1 ns, as the
wake bench does. Two settings did not count and were not kept: a tolerance
of trtol=1 with a 1 ns step (ready never rose), and the 0.25 ns step itself.
Corners every 0.2 ns still counted exactly 40 alone at ff_cold, so the
chosen spacing has a factor of two in hand.

With the fix the supply-ramp bench at ff_cold counted exactly 40 cycles
from pd's release to ready (``signoff sim signoff/ilmota.toml ramp --corner
ff_cold --at quarter=0 --at sc=0`` on commit 3a93f58), as it did at tt.

Both measurements now read the count and fail a run whose count differs
from the controller's count for the rate and mode (WAKE_FULL, WAKE_QUARTER,
or WAKE_FULL_SC and WAKE_QUARTER_SC where sc is high), read from its RTL: the
ramp bench from pd's fall to ready (``ready_cycles``), the system bench
from the wake and from each rate change (``wake_cycles``,
``change_cycles``).
