Model output jumping at a rate change
=====================================

In the controller's bench the model's output common mode jumped to 3.5 V,
far above the supply, for a few nanoseconds when the applied rate went from
quarter to full. The model wrote each internal pole as a capacitance in
charge form, ddt(c * V), with c set from the rate's pole. When the rate pin
moved, c fell by four while the stored charge stayed, so the CM state's
voltage rose by four for as long as its resistor took to drain it.

Fix: the internal capacitances are fixed at their full-rate values and the
rate moves the resistances instead, so a rate change moves no state. The
fitted figures are unchanged (model.err_pct 2.67 and 8.00 % at tt, full and
quarter-rate) and the ctrl_sim run's output common mode now stays below
0.99 V.
