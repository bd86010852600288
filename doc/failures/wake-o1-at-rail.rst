Output common mode falls back to vss during wake-up
===================================================

In the wake bench at tt, full-rate (extracted core, bias as schematic), the
outputs rose to 84 mV about 30 ns after pd fell, went back to 10 mV, and
only began their real rise 110 ns after pd fell. Tracing the bias lines and
the core's nodes showed the order in which things turn on:

1. The start-up kick pulls vbp down. It lets go only once vbn has passed
   the threshold of k1p/k1n, and vbn lags vbp by the time vbpc takes to come
   down, so vbp is left at 0.27 V against its final 0.48 V.
2. The fold sources, overdriven, turn on before the error amplifier. The
   pair's tail and the error tail were pulled to vdd in power-down and float
   up to 2.2 V until vbt reaches about 0.55 V, 57 ns after pd fell. Until
   then cmc stays near 0.2 V and the CMFB sinks m7a/b are off.
3. With more fold current than sink current, o1 goes to 1.7 V and the output
   NMOS holds both outputs at vss.
4. Once the CMFB is on, o1 can come down only as fast as the CMFB's extra
   sink current allows (at most about 5 uA per side and slice above its
   nominal value, so the CMFB cannot lock at a rail), about 10 mV/ns.

No fix was kept. Three attempts on the bias (a kick released by a current
comparator on vbp, then kicks on vbpc, vbt, vbn and vbnc as well) are
recorded in "Wake-up"; none kept o1 off its rail at every corner, because
the CMFB cannot act before vbt has discharged the error tails.
