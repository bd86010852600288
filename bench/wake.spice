* ilmota wake bench: supply ramp, power-down release, reset release, large step, rate change
.include ../spice/ilmota.spice
.include network.spice
.include phases.spice
.param vdd=1.8 quarter=0 sc=0 t_pre=160n
.csparam sc_mode={sc}

* event times. Reset is held 1 us after pd falls at full-rate and 1.5 us at quarter-rate,
* 1.5 us longer in SC mode, well past the controller's wake counts, so the wake time is
* measured at every corner rather than cut off by the window. Each step window is at
* least twice the settling limit of its rate.
.param t_ramp=100n
.param t_wake=200n
.param t_phases={t_wake}
.param t_release={t_wake + 1u + quarter*0.5u + sc*1.5u}
.param t_step={t_release + 50n}
.param t_change={t_step + 250n + quarter*750n}
* The common mode is read where the controller's count after the rate change ends (40
* cycles, 800 ns, to full-rate), as the system can use the output only from there. At
* ss_cold a change from quarter- to full-rate in CT mode holds the outputs near vss for
* about 400 ns while the three slices it enables come up, and the common mode is back
* within 10 mV by 600 ns. In SC mode the refresh brings the output common mode back over
* about a microsecond, while the controller holds ready low for its SC count, so there the
* run goes on to 2.5 us after the change.
.param t_end={t_change + 900n + sc*1.6u}

* supplies and pins, each pin through 200 Ohm with 1 ns edges. pd, rst and quarter
* follow vdd up, and every reference level ramps with it.
vdd vdd 0 pwl(0 0 {t_ramp} {vdd})
vgen vgen 0 pwl(0 0 {t_ramp} {vdd})
vpd pd_src 0 pwl(0 0 {t_ramp} {vdd} {t_wake - 0.5n} {vdd} {t_wake + 0.5n} 0)
rpd pd_src pd 200
vrst rst_src 0 pwl(0 0 {t_ramp} {vdd} {t_release - 0.5n} {vdd} {t_release + 0.5n} 0)
rrst rst_src rst 200
vquarter quarter_src 0 pwl(0 0 {t_ramp} {quarter*vdd} {t_change - 0.5n} {quarter*vdd}
+ {t_change + 0.5n} {(1 - quarter)*vdd})
rquarter quarter_src quarter 200
vvocm vocm_src 0 pwl(0 0 {t_ramp} 0.9)
rvocm vocm_src vocm 1k
vvcmi vcmi 0 pwl(0 0 {t_ramp} 1.0)

* 0.4 V differential step at the sources
vsrcp srcp 0 pwl(0 0 {t_ramp} 1.0 {t_step - 0.5n} 1.0 {t_step + 0.5n} 1.2)
vsrcn srcn 0 pwl(0 0 {t_ramp} 1.0 {t_step - 0.5n} 1.0 {t_step + 0.5n} 0.8)
rsrcp srcp netp 200
rsrcn srcn netn 200

xref vdd vgen 0 ibias pd benchref
xnet vdd 0 netp netn inp inn outp outn vcmi rst network
xdut vdd 0 inp inn outp outn vocm ibias pd quarter rst sc p1 p2 pre ilmota

* 1 ns steps resolve the 0.8 mV wake band and the step's settled value
* Only the vectors written out are kept: with every node kept, the long runs grew
* to several GB each (the SC system bench to 5.7 GB in 47 minutes) and the kernel
* killed runs for memory in a whole run
.save v(vdd) v(pd) v(rst) v(quarter) v(sc) v(outp) v(outn) v(vocm) v(srcp) v(srcn)
.tran 1n {t_end} uic

.control
* Gear integration in SC mode: with trapezoidal steps the refreshed common mode at
* ss_cold, quarter-rate, wandered by about 1 mV from one refresh to the next, more
* than the wake band, and with Gear it settles
if sc_mode > 0.5
  option method=gear
end
set wr_singlescale
set wr_vecnames
set numdgt=12
run
wrdata wake.txt v(vdd) v(pd) v(rst) v(quarter) v(sc) v(outp) v(outn) v(vocm) v(srcp) v(srcn)
.endc
.end
