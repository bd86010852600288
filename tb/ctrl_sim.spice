* ilmota_ctrl in Icarus through d_cosim, driving the Verilog-A OTA in the gain-of-two network
* tb/ctrl_sim.py runs this in its own folder beside header.spice, network.spice, ctrl_wake.spice,
* ctrl.vvp and ilmota.osdi, and tb/ctrl_check.py judges the waveforms.
.include header.spice
.include network.spice
.include ctrl_wake.spice

* SPARSE 1.3, not the sign-off's KLU: under KLU the d_cosim bridge's control node
* (nota#control) left the matrix singular and the transient stopped at 210 ns
.option sparse

* Events sit 7 ns after a rising clock edge. Each phase lasts its wake count plus eight cycles.
.param tc=20n
.param t_ramp=1u
.param t_full={(wake_full + 8)*tc}
.param t_quarter={(wake_quarter + 8)*tc}
.param t_release={1.2u + 7n}
.param t_samples={t_release + t_full}
.param t_sleep={t_samples + 400n}
.param t_pulse={t_sleep + 300n + t_full}
.param t_rate_up={t_pulse + t_full}
.param t_sleep_quarter={t_rate_up + t_quarter}
.param t_rate_down={t_sleep_quarter + 300n + t_quarter}
.param t_samples2={t_rate_down + t_full}
.param t_reset={t_samples2 + 200n}

* SC mode: a change up at full-rate, a power-down, an unseen sc_req pulse, a change
* down during the quarter-rate wake, and a change up at quarter-rate
.param t_full_sc={(wake_full_sc + 8)*tc}
.param t_quarter_sc={(wake_quarter_sc + 8)*tc}
.param t_mode_up={t_reset + 40n + t_full}
.param t_sleep_sc={t_mode_up + t_full_sc}
.param t_mode_pulse={t_sleep_sc + 300n + t_full_sc}
.param t_rate_sc={t_mode_pulse + 200n}
.param t_mode_down={t_rate_sc + 400n}
.param t_mode_up2={t_mode_down + t_quarter}
.param t_end={t_mode_up2 + t_quarter_sc}

* supply ramp, references following it
vdd vdd 0 pwl(0 0 {t_ramp} {vdd})
vgen vgen 0 pwl(0 0 {t_ramp} {vdd})
vvocm vocm_src 0 pwl(0 0 {t_ramp} 0.9)
rvocm vocm_src vocm 1k
vvcmi vcmi 0 pwl(0 0 {t_ramp} 1.0)
vsrcp srcp 0 pwl(0 0 {t_ramp} 1.0)
vsrcn srcn 0 pwl(0 0 {t_ramp} 1.0)
rsrcp srcp netp 200
rsrcn srcn netn 200

* controller inputs
vclk clk 0 pulse(0 {vdd} 0 0.5n 0.5n 9.5n {tc})
vrst_n rst_n 0 pwl(0 0 {t_release} 0 {t_release + 0.5n} {vdd}
+ {t_reset} {vdd} {t_reset + 0.5n} 0 {t_reset + 30n} 0 {t_reset + 30.5n} {vdd})
ven en 0 pwl(0 {vdd} {t_sleep} {vdd} {t_sleep + 0.5n} 0 {t_sleep + 300n} 0 {t_sleep + 300.5n} {vdd}
+ {t_pulse} {vdd} {t_pulse + 0.5n} 0 {t_pulse + 5n} 0 {t_pulse + 5.5n} {vdd}
+ {t_sleep_quarter} {vdd} {t_sleep_quarter + 0.5n} 0 {t_sleep_quarter + 300n} 0
+ {t_sleep_quarter + 300.5n} {vdd}
+ {t_sleep_sc} {vdd} {t_sleep_sc + 0.5n} 0 {t_sleep_sc + 300n} 0 {t_sleep_sc + 300.5n} {vdd})
vrate rate 0 pwl(0 0 {t_rate_up} 0 {t_rate_up + 0.5n} {vdd} {t_rate_down} {vdd} {t_rate_down + 0.5n} 0
+ {t_rate_sc} 0 {t_rate_sc + 0.5n} {vdd})
vsc_req sc_req 0 pwl(0 0 {t_mode_up} 0 {t_mode_up + 0.5n} {vdd}
+ {t_mode_pulse} {vdd} {t_mode_pulse + 0.5n} 0 {t_mode_pulse + 5n} 0 {t_mode_pulse + 5.5n} {vdd}
+ {t_mode_down} {vdd} {t_mode_down + 0.5n} 0 {t_mode_up2} 0 {t_mode_up2 + 0.5n} {vdd})
vsample_rst sample_rst 0 pwl(0 {vdd}
+ {t_samples} {vdd} {t_samples + 0.5n} 0 {t_samples + 100n} 0 {t_samples + 100.5n} {vdd}
+ {t_samples + 140n} {vdd} {t_samples + 140.5n} 0 {t_samples + 240n} 0 {t_samples + 240.5n} {vdd}
+ {t_samples + 280n} {vdd} {t_samples + 280.5n} 0
+ {t_samples2} 0 {t_samples2 + 0.5n} {vdd} {t_samples2 + 40n} {vdd} {t_samples2 + 40.5n} 0
+ {t_samples2 + 100n} 0 {t_samples2 + 100.5n} {vdd} {t_samples2 + 140n} {vdd} {t_samples2 + 140.5n} 0)

* controller
* One threshold for both levels: a band between them passed unknown levels into Icarus,
* which counted extra clock edges.
ain [clk rst_n en rate sample_rst sc_req] [clk_d rst_n_d en_d rate_d sample_rst_d sc_req_d] input_bridge
.model input_bridge adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd})
actrl [clk_d rst_n_d en_d rate_d sample_rst_d sc_req_d]
+ [pd_d quarter_d rst_d ready_d sc_d p1_d p2_d pre_d] controller
.model controller d_cosim simulation="ivlng" sim_args=["ctrl.vvp"]
aout [pd_d quarter_d rst_d ready_d sc_d p1_d p2_d pre_d]
+ [pd_1 quarter_1 rst_1 ready_1 sc_1 p1_1 p2_1 pre_1] output_bridge
.model output_bridge dac_bridge(out_low=0 out_high=1 t_rise=0.2n t_fall=0.2n)

* Output drivers swing from vss to vdd, so they follow the supply during the ramp.
bpd pd_drive 0 v={v(vdd)*v(pd_1)}
bquarter quarter_drive 0 v={v(vdd)*v(quarter_1)}
brst rst_drive 0 v={v(vdd)*v(rst_1)}
bready ready_drive 0 v={v(vdd)*v(ready_1)}
bsc sc_drive 0 v={v(vdd)*v(sc_1)}
bp1 p1_drive 0 v={v(vdd)*v(p1_1)}
bp2 p2_drive 0 v={v(vdd)*v(p2_1)}
bpre pre_drive 0 v={v(vdd)*v(pre_1)}
rpd pd_drive pd 200
rquarter quarter_drive quarter 200
rrst rst_drive rst 200
rready ready_drive ready 200
rsc sc_drive sc 200
rp1 p1_drive p1 200
rp2 p2_drive p2 200
rpre pre_drive pre 200
cready ready 0 20f

* OTA model in the network
xref vdd vgen 0 ibias pd benchref
xnet vdd 0 netp netn inp inn outp outn vcmi rst network
nota vdd 0 inp inn outp outn vocm ibias pd quarter rst sc p1 p2 pre ilmota_model
.model ilmota_model ilmota

.tran 0.1n {t_end} 0 0.5n uic

.control
pre_osdi ilmota.osdi
run
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata ctrl_sim.txt v(vdd) v(clk) v(rst_n) v(en) v(rate) v(sample_rst) v(sc_req) v(pd) v(quarter) v(rst) v(ready) v(sc) v(p1) v(p2) v(pre) v(outp) v(outn) v(vocm)
.endc
.end
