* ilmota system bench: the controller's netlist drives the OTA from a supply ramp
* through a wake, samples at both rates, a rate change and power-down
.include ../spice/ilmota.spice
.include network.spice
.include ../build/flow/ilmota_ctrl.spice
.param vdd=1.8

* event times. The controller is held in reset through a 200 ns supply ramp (bench
* ramp runs the 1 us ramp at every corner) and en is high from the start. The user's per-sample reset (sample_rst) stays high
* until the controller can be ready: each wait must cover the synchroniser and the
* rate's count, and meas.system fails if a sample is released before ready.
* Every sample starts with a reset, the source returns to its reset level while
* rst is high, and each step is held 200 ns at full-rate and 400 ns at quarter-rate.
.param t_ramp=200n
.param t_por={t_ramp + 100n}
.param wait_full=0.95u wait_quarter=1.25u
.param t_release1={t_por + wait_full}
.param t_step1={t_release1 + 20n}
.param t_reset2={t_step1 + 200n}
.param t_release2={t_reset2 + 100n}
.param t_step2={t_release2 + 20n}
.param t_reset3={t_step2 + 200n}
.param t_change={t_reset3 + 10n}
.param t_release3={t_change + wait_quarter}
.param t_step3={t_release3 + 20n}
.param t_reset4={t_step3 + 400n}
.param t_release4={t_reset4 + 100n}
.param t_step4={t_release4 + 20n}
.param t_sleep={t_step4 + 400n}
.param t_end={t_sleep + 200n}

* supply and references
vdd vdd 0 pwl(0 0 {t_ramp} {vdd})
vgen vgen 0 pwl(0 0 {t_ramp} {vdd})
vvocm vocm_src 0 pwl(0 0 {t_ramp} 0.9)
rvocm vocm_src vocm 1k
vvcmi vcmi 0 pwl(0 0 {t_ramp} 1.0)

* controller inputs at the supply's level, 1 ns edges, 200 Ohm each; a 50 MHz clock
.param t_clk=10n
.include clock.spice
bclk clk_src 0 v = v(vdd) * v(clk_unit)
rclk clk_src clk 200
vrstn rstn_unit 0 pwl(0 0 {t_por - 0.5n} 0 {t_por + 0.5n} 1)
brstn rstn_src 0 v = v(vdd) * v(rstn_unit)
rrstn rstn_src rst_n 200
ven en_unit 0 pwl(0 1 {t_sleep - 0.5n} 1 {t_sleep + 0.5n} 0)
ben en_src 0 v = v(vdd) * v(en_unit)
ren en_src en 200
vrate rate_unit 0 pwl(0 0 {t_change - 0.5n} 0 {t_change + 0.5n} 1)
brate rate_src 0 v = v(vdd) * v(rate_unit)
rrate rate_src rate 200
rsc_req sc_req 0 200
vsample sample_unit 0 pwl(0 1
+ {t_release1 - 0.5n} 1 {t_release1 + 0.5n} 0 {t_reset2 - 0.5n} 0 {t_reset2 + 0.5n} 1
+ {t_release2 - 0.5n} 1 {t_release2 + 0.5n} 0 {t_reset3 - 0.5n} 0 {t_reset3 + 0.5n} 1
+ {t_release3 - 0.5n} 1 {t_release3 + 0.5n} 0 {t_reset4 - 0.5n} 0 {t_reset4 + 0.5n} 1
+ {t_release4 - 0.5n} 1 {t_release4 + 0.5n} 0)
bsample sample_src 0 v = v(vdd) * v(sample_unit)
rsample sample_src sample_rst 200

* 0.4 V differential steps at the sources, back to 1.0 V during each reset
vsrcp srcp 0 pwl(0 0 {t_ramp} 1.0
+ {t_step1 - 0.5n} 1.0 {t_step1 + 0.5n} 1.2 {t_reset2 + 19.5n} 1.2 {t_reset2 + 20.5n} 1.0
+ {t_step2 - 0.5n} 1.0 {t_step2 + 0.5n} 0.8 {t_reset3 + 19.5n} 0.8 {t_reset3 + 20.5n} 1.0
+ {t_step3 - 0.5n} 1.0 {t_step3 + 0.5n} 1.2 {t_reset4 + 19.5n} 1.2 {t_reset4 + 20.5n} 1.0
+ {t_step4 - 0.5n} 1.0 {t_step4 + 0.5n} 0.8)
vsrcn srcn 0 pwl(0 0 {t_ramp} 1.0
+ {t_step1 - 0.5n} 1.0 {t_step1 + 0.5n} 0.8 {t_reset2 + 19.5n} 0.8 {t_reset2 + 20.5n} 1.0
+ {t_step2 - 0.5n} 1.0 {t_step2 + 0.5n} 1.2 {t_reset3 + 19.5n} 1.2 {t_reset3 + 20.5n} 1.0
+ {t_step3 - 0.5n} 1.0 {t_step3 + 0.5n} 0.8 {t_reset4 + 19.5n} 0.8 {t_reset4 + 20.5n} 1.0
+ {t_step4 - 0.5n} 1.0 {t_step4 + 0.5n} 1.2)
rsrcp srcp netp 200
rsrcn srcn netn 200

* The controller's rst closes the network's reset switches as well as the OTA's
* equalisers, so the inputs sit at vcmi while the OTA wakes.
xref vdd vgen 0 ibias pd benchref
xctrl vdd 0 clk rst_n en rate sample_rst sc_req pd quarter rst ready sc p1 p2 pre ilmota_ctrl
xnet vdd 0 netp netn inp inn outp outn vcmi rst network
xdut vdd 0 inp inn outp outn vocm ibias pd quarter rst sc p1 p2 pre ilmota

* The clock's edges hold the steps short where the flops switch (see clock.spice),
* so the rest of the run takes up to 1 ns, as the wake bench does.
* Only the vectors written out are kept: with every node kept, the long runs grew
* to several GB each (the SC system bench to 5.7 GB in 47 minutes) and the kernel
* killed runs for memory in a whole run
.save v(vdd) v(clk) v(pd) v(rst) v(quarter) v(ready) v(sc) v(outp) v(outn) v(vocm) v(srcp) v(srcn)
.tran 1n {t_end} uic

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
run
wrdata system.txt v(vdd) v(clk) v(pd) v(rst) v(quarter) v(ready) v(sc) v(outp) v(outn) v(vocm) v(srcp) v(srcn)
.endc
.end
