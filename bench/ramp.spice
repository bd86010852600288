* ilmota supply-ramp bench: the controller's netlist drives pd, quarter, rst and the SC-mode pins
.include ../spice/ilmota.spice
.include network.spice
.include ../build/flow/ilmota_ctrl.spice
.param vdd=1.8 quarter=0 sc=0

* A 1 us supply ramp with the controller in reset and on requested from the start.
* The user's per-sample reset stays low, so only the controller holds rst high while
* the OTA wakes. The clock starts with the supply up, as a system's clock source
* would. The mode request sc_req is the parameter sc. The run ends 1.12 us
* (full-rate) or 1.52 us (quarter-rate) after the reset release, 1.7 us later in
* SC mode, which leaves room for the synchroniser, the count and 250 ns after ready.
.param t_ramp=1u
.param t_por={t_ramp + 100n}
.param t_end={t_por + 1.12u + quarter*0.4u + sc*1.7u}

* supply and references
vdd vdd 0 pwl(0 0 {t_ramp} {vdd})
vgen vgen 0 pwl(0 0 {t_ramp} {vdd})
vvocm vocm_src 0 pwl(0 0 {t_ramp} 0.9)
rvocm vocm_src vocm 1k
vvcmi vcmi 0 pwl(0 0 {t_ramp} 1.0)
vsrcp srcp 0 pwl(0 0 {t_ramp} 1.0)
vsrcn srcn 0 pwl(0 0 {t_ramp} 1.0)
rsrcp srcp netp 200
rsrcn srcn netn 200

* controller inputs at the supply's level, 1 ns edges, 200 Ohm each; a 50 MHz clock
.param t_clk={t_ramp + 10n}
.include clock.spice
bclk clk_src 0 v = v(vdd) * v(clk_unit)
rclk clk_src clk 200
vrstn rstn_unit 0 pwl(0 0 {t_por - 0.5n} 0 {t_por + 0.5n} 1)
brstn rstn_src 0 v = v(vdd) * v(rstn_unit)
rrstn rstn_src rst_n 200
ben en_src 0 v = v(vdd)
ren en_src en 200
brate rate_src 0 v = {quarter} * v(vdd)
rrate rate_src rate 200
bsc_req sc_req_src 0 v = {sc} * v(vdd)
rsc_req sc_req_src sc_req 200
rsample sample_rst 0 200

xref vdd vgen 0 ibias pd benchref
xctrl vdd 0 clk rst_n en rate sample_rst sc_req pd quarter rst ready sc p1 p2 pre ilmota_ctrl
xnet vdd 0 netp netn inp inn outp outn vcmi rst network
xdut vdd 0 inp inn outp outn vocm ibias pd quarter rst sc p1 p2 pre ilmota

* The clock's edges hold the steps short where the flops switch (see clock.spice),
* so the rest of the run takes up to 1 ns, as the wake bench does.
* Only the vectors written out are kept: with every node kept, the long runs grew
* to several GB each (the SC system bench to 5.7 GB in 47 minutes) and the kernel
* killed runs for memory in a whole run
.save v(vdd) v(clk) v(rst_n) v(pd) v(rst) v(quarter) v(ready) v(sc) v(outp) v(outn) v(vocm)
.tran 1n {t_end} uic

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
run
wrdata ramp.txt v(vdd) v(clk) v(rst_n) v(pd) v(rst) v(quarter) v(ready) v(sc) v(outp) v(outn) v(vocm)
.endc
.end
