* SC-mode pins as the controller drives them, each through 200 Ohm with 1 ns edges. All
* are low until t_phases. From there the preset runs for t_pre (a multiple of 80 ns), then
* p1 and p2 run free, each high for one 20 ns cycle of four with a cycle between them; p1
* also runs during the preset. With sc = 0 (CT mode) every pin stays low.
vsc sc_src 0 {sc*vdd}
rsc sc_src sc 200
vpre pre_src 0 pulse(0 {sc*vdd} {t_phases} 1n 1n {t_pre - 1n} 1)
rpre pre_src pre 200
vp1 p1_src 0 pulse(0 {sc*vdd} {t_phases} 1n 1n 19n 80n)
rp1 p1_src p1 200
vp2 p2_src 0 pulse(0 {sc*vdd} {t_phases + t_pre + 40n} 1n 1n 19n 80n)
rp2 p2_src p2 200
