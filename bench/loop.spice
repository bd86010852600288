* ilmota loop bench: open-loop gain broken at the gates, Tian loop gain of the DM and CM loops
.include network.spice
.param vdd=1.8 quarter=0

* supplies, pins and sources (200 Ohm source impedance, 1 kOhm on vocm)
vdd vdd 0 {vdd}
vgen vgen 0 {vdd}
vpd pd 0 0
vquarter quarter 0 {quarter*vdd}
vrst rst 0 0
vvocm vocm_src 0 0.9
rvocm vocm_src vocm 1k
vvcmi vcmi 0 1.0
vsrcp srcp_src 0 0 ac 0.5
vsrcn srcn_src 0 0 ac 0.5 180
rsrcp srcp_src srcp 200
rsrcn srcn_src srcn 200

xref vdd vgen 0 ibias pd benchref
xnet vdd 0 srcp srcn ninp ninn outp outn vcmi rst network

* reset open. The DC path holds the input common mode at vcmi and closes the
* differential loop with unity gain, through inductors that are open at every
* frequency of the sweep. A resistive path through Cf's 100 GOhm let ngspice's
* operating point land on the latched state (pair off, outputs at vss).
* The B-sources read DC copies of the outputs, so they carry no AC signal into
* the gates or the network while the loop is broken.
lqp outp oqp 1T
lqn outn oqn 1T
cqp oqp 0 1
cqn oqn 0 1
bdcp dcp 0 v = v(vcmi) + 0.5*(v(oqn) - v(oqp))
bdcn dcn 0 v = v(vcmi) + 0.5*(v(oqp) - v(oqn))
ldcp dcp ninp 1T
ldcn dcn ninn 1T
lgp dcp inp 1T
lgn dcn inn 1T

* open for the network runs, 1 Ohm for the held-CM run
rhp ninp vcmi 1e15
rhn ninn vcmi 1e15

* Tian probes: DM at both gates, CM between sense (driving) and sensg (loaded)
vtp inp tpp 0 ac 0
vtn inn tpn 0 ac 0
itp 0 inp 0 ac 0
itn 0 inn 0 ac 0
vtc sensg sense 0 ac 0
itc 0 sensg 0 ac 0

* loop break between the probes and the network's input nodes, closed (1 mOhm)
* except in the broken-loop runs
rbp tpp ninp 1m
rbn tpn ninn 1m

* broken-loop drive: a DM source on the gates through 1 F, connected (1 mOhm) only
* in the broken-loop runs; injection into the network's input nodes for the second run
vgp gsp 0 0 ac 0
vgn gsn 0 0 ac 0
cgp gsp gcp 1
cgn gsn gcn 1
rgp gcp inp 1e15
rgn gcn inn 1e15
ixp 0 ninp 0 ac 0
ixn 0 ninn 0 ac 0

xbias vdd 0 ibias pd quarter vbn vbnc vbp vbpc vbpo vbt en0 en1 en2 en3 enb0 enb1 enb2 enb3 ilmota_bias
xcore vdd 0 inp inn outp outn vocm rst sense sensg vbn vbnc vbp vbpc vbpo vbt en0 en1 en2 en3 enb0 enb1 enb2 enb3 ilmota_core

* start the operating point near the working state
.nodeset v(inp)=1.0 v(inn)=1.0 v(ninp)=1.0 v(ninn)=1.0 v(outp)=0.9 v(outn)=0.9
+ v(xcore.o1p)=0.83 v(xcore.o1n)=0.83 v(sense)=0.9 v(sensg)=0.9

.control
* points per decade of every sweep; the mismatch bench sets its own
if $?ppd = 0
  set ppd=20
end
set wr_singlescale
set wr_vecnames
set numdgt=12
op
print v(outp) v(outn) v(inp) v(inn) v(sense) v(vbn) v(vbnc) v(vbp) v(vbpc) v(vbpo) v(vbt)
let ocm_v = (v(outp) + v(outn))/2
print ocm_v

* offset and output common mode, which the mismatch bench reads. An op plot
* has no scale, so it gets one.
let index = 0
setscale index
let vid = v(inp) - v(inn)
let ocm = (v(outp) + v(outn))/2
wrdata mc_op.txt vid ocm v(vocm)

* vod/vid at the gates with the loop closed, for comparison with the broken loop.
* The mismatch bench reads no closed-loop figure and skips it, since each sweep
* costs an operating point.
if $?skip_closed = 0
  ac dec $ppd 1 3g
  let re_vod = real(v(outp) - v(outn))
  let im_vod = imag(v(outp) - v(outn))
  let re_vid = real(v(inp) - v(inn))
  let im_vid = imag(v(inp) - v(inn))
  wrdata loop_closed.txt re_vod im_vod re_vid im_vid
end

* DM loop, voltage then current injection
alter vsrcp acmag=0
alter vsrcn acmag=0
alter vtp acmag=1
alter vtn acmag=1
alter vtn acphase=180
ac dec $ppd 1 3g
let vx_dm = (v(inp) - v(inn))/2
set dm_plot = $curplot
alter vtp acmag=0
alter vtn acmag=0
alter itp acmag=1
alter itn acmag=1
alter itn acphase=180
ac dec $ppd 1 3g
let ip_dm = (i(vtp) - i(vtn))/2
let re_vx = real({$dm_plot}.vx_dm)
let im_vx = imag({$dm_plot}.vx_dm)
let re_ip = real(ip_dm)
let im_ip = imag(ip_dm)
wrdata loop_dm.txt re_vx im_vx re_ip im_ip

* CM loop
alter itp acmag=0
alter itn acmag=0
alter vtc acmag=1
ac dec $ppd 1 3g
let vx_cm = v(sensg)
set cm_plot = $curplot
alter vtc acmag=0
alter itc acmag=1
ac dec $ppd 1 3g
let ip_cm = i(vtc)
let re_vx = real({$cm_plot}.vx_cm)
let im_vx = imag({$cm_plot}.vx_cm)
let re_ip = real(ip_cm)
let im_ip = imag(ip_cm)
wrdata loop_cm.txt re_vx im_vx re_ip im_ip

* CM loop again with the input common mode held at vcmi (the CMFB loop alone)
alter rhp 1
alter rhn 1
alter itc acmag=0
alter vtc acmag=1
ac dec $ppd 1 3g
let vx_cmh = v(sensg)
set cmh_plot = $curplot
alter vtc acmag=0
alter itc acmag=1
ac dec $ppd 1 3g
let ip_cmh = i(vtc)
let re_vx = real({$cmh_plot}.vx_cmh)
let im_vx = imag({$cmh_plot}.vx_cmh)
let re_ip = real(ip_cmh)
let im_ip = imag(ip_cmh)
wrdata loop_cmh.txt re_vx im_vx re_ip im_ip

* Loop broken at the gates. The gates are driven, and the network's input nodes
* keep Cs, Cf and the switches but lose the gates. meas.loop adds the gates'
* admittance back onto those nodes from the two runs (drive, then a current
* injected into the network's input nodes with the gates held).
alter rhp 1e15
alter rhn 1e15
alter itc acmag=0
alter rbp 1e15
alter rbn 1e15
alter rgp 1m
alter rgn 1m
alter vgp acmag=0.5
alter vgn acmag=0.5
alter vgn acphase=180
ac dec $ppd 1 3g
let vod_a = v(outp) - v(outn)
let vid_a = v(inp) - v(inn)
let ig_a = (i(vgn) - i(vgp))/2
let vn_a = v(ninp) - v(ninn)
set drive_plot = $curplot
alter vgp acmag=0
alter vgn acmag=0
alter ixp acmag=1
alter ixn acmag=1
alter ixn acphase=180
ac dec $ppd 1 3g
let vod_b = v(outp) - v(outn)
let vn_b = v(ninp) - v(ninn)
let re_vod = real({$drive_plot}.vod_a)
let im_vod = imag({$drive_plot}.vod_a)
let re_vid = real({$drive_plot}.vid_a)
let im_vid = imag({$drive_plot}.vid_a)
let re_ig = real({$drive_plot}.ig_a)
let im_ig = imag({$drive_plot}.ig_a)
let re_vn = real({$drive_plot}.vn_a)
let im_vn = imag({$drive_plot}.vn_a)
let re_vod_inj = real(vod_b)
let im_vod_inj = imag(vod_b)
let re_vn_inj = real(vn_b)
let im_vn_inj = imag(vn_b)
wrdata loop_ol.txt re_vod im_vod re_vid im_vid re_ig im_ig re_vn im_vn re_vod_inj im_vod_inj re_vn_inj im_vn_inj
.endc
.end
