Controller's netlist miscounting in ngspice
===========================================

The first system run with the controller's routed netlist missed both of
its first samples: ready rose 7 cycles late, rst stayed high through the
release that the bench had timed after the count, and the measurement found
no step. The ramp bench showed the same at tt, ready 940 ns after pd's
release for a 40-cycle count (800 ns).

The netlist alone, with the same sources, counted 40 cycles at a time step
of 0.2 ns and 0.3 ns, but 48 at 0.5 ns and at 1 ns, the steps that the
analog benches use. At those steps ngspice passes over the flops' internal
transitions at a clock edge with its default truncation tolerance, and some
edges do not advance the count. The tolerance at 1 (trtol) counted right as
well, at the same cost as the short step; Gear integration counted 52.

First fix: the benches that carry the standard cells (system and ramp)
held the time step at 0.25 ns, and the ramp bench starts the clock when the
supply is up, as a system's clock source would. Both benches then read
ready exactly 40 cycles after pd's release at tt (``ready_ns`` 851 ns from
the reset release in the ramp bench).

The 0.25 ns step was still too long at ff_cold, where the flops switch
fastest (note "Controller's count skipping at ff_cold in the supply-ramp
bench"). The benches now keep short steps only at the clock's edges, through
corners on the edges themselves, and run at up to 1 ns elsewhere, which also
makes them cheaper than at a uniform 0.25 ns.
