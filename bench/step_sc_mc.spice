* ilmota SC-mode step bench on one mismatch sample
.param mc_mm_switch=1
.include step_sc.spice
