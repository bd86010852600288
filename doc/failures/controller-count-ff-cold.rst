Controller's count skipping at ff_cold in the supply-ramp bench
===============================================================

In the whole run on commit 333d3f2 the supply-ramp bench read ready 391 ns
after the reset release at ff_cold (1.98 V, -40 C), against 851 ns at every
other corner: 17 cycles after pd's release instead of the 40 of WAKE_FULL.
The counter's bits, saved in a rerun of that corner's deck, went 3, 7, 8, 9,
11, 15, 31, 33 and on to 39: at a carry the low bits, which should have
fallen, stayed high while the next bit rose. Each such bit's flop caught its
own new value through its toggle path at the same clock edge, which is a
hold race.

The routed netlist alone, under the same sources and the same 0.25 ns time
step at ff_cold, counted exactly 40 cycles, and the flow's timing gives
0.13 ns of hold slack at its fast Liberty corner (1.95 V, -40 C) with the
5 % derate. The run that skipped differs only in carrying the extracted OTA
in the same matrix. Whether the race is the simulator's (a 0.25 ns step
across a flop's internal transitions, with the large matrix setting the
steps) or the netlist's at 1.98 V with the bench's 1 ns clock edge is not
traced yet.

The consequence in that run: ready rose 340 ns after pd's release, where the
wake bench measures 346 ns for the outputs to settle at ff_cold, so the
amplifier was released about 6 ns early. The output common mode still ended
16.3 mV from 0.9 V (row ramp_latch met). The case stands open in
``signoff/pending`` (key ``ctrl:count_ff_cold``). Next steps: rerun the
corner at 0.1 ns and with trtol=1; time the netlist's hold paths with the
bench's clock edge (set_input_transition) and with the extracted wiring.
