CM loop on the extracted core
=============================

The first drawn core met DRC and LVS, but its CM loop had 20 to 30 deg of
phase margin against 63 deg on the schematic. Each slice's CMFB diode drove
a shared cmfb line through a pass gate, and the line reached every slice's
controlled sinks through another; the line carried 0.65 pF of drawn wiring,
in series with the two gates' resistance, inside the CM loop. The same draw
coupled 35 fF from outp to inn, which is Cf's own path: a 3.5 % Cf mismatch
and a loop inside the core that the Tian probe at the input pins could not
break (the DM loop gain read 58 dB at 180 deg at low frequency).

Fixes, each measured with the loop bench on the extracted core:

1. Each slice closes its own CMFB through a local node, with no switch or
   shared line in the loop; the CM loop is broken for the Tian probe at the
   sense node instead. A redrawn, compact core (tracks only as long as their
   pins, inputs in a shielded channel of their own, both sides mirrored)
   brought o1 from 540/630 to 195/196 fF and the input-to-output coupling to
   zero. pm_cm: 56.5 deg at tt, 52.1 deg at ff_hot, but the CM small-step
   overshoot was 22 % at ff_cold and ff_hot against a limit of 18.1 %.
2. Removing the wiring of one net at a time from a copy of the extracted
   netlist showed the rest spread over eb, cmc, vbt, ea and the sinks' drains
   (1 to 4 deg each), mostly the devices' own metal, so no further layout
   change was worth much.
3. Cc from 0.8 to 1.0 pF per side lowers both loops' crossovers by a fifth:
   pm_cm 60.3 deg at ff_hot and the CM overshoot 12 %, with the UGF still
   80 MHz at ss_hot (extracted) and settling at 55 ns full-rate.
