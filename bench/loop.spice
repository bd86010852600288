* ilmota loop bench: open-loop gain broken at the gates, Tian loop gain of the DM and CM loops
.include network.spice
.param vdd=1.8 quarter=0 sc=0
.csparam sc_mode={sc}

* supplies, pins and sources (200 Ohm source impedance, 1 kOhm on vocm)
vdd vdd 0 {vdd}
vgen vgen 0 {vdd}
vpd pd 0 0
vquarter quarter 0 {quarter*vdd}
vrst rst 0 0

* CMFB mode. At DC and in the sweeps the refresh stands in its amplify-phase state (Cr
* on the references, p1 high), and in SC mode a transient runs the refresh as the
* controller does, p1 high for the first 20 ns of every 80 and p2 for 40 to 60 ns.
vsc sc 0 {sc*vdd}
vp1 p1_src 0 pulse({sc*vdd} 0 20n 1n 1n 59n 80n)
rp1 p1_src p1 200
vp2 p2_src 0 pulse(0 {sc*vdd} 40n 1n 1n 19n 80n)
rp2 p2_src p2 200
vpre pre 0 0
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

* Tian probes: DM at both gates; CM between sense (driving) and sensg (loaded) in CT mode,
* and in SC mode between the outputs (driving) and the SC network's pins scp/scn, where
* both sides are driven alike
vtp inp tpp 0 ac 0
vtn inn tpn 0 ac 0
itp 0 inp 0 ac 0
itn 0 inn 0 ac 0
vtc sensg sense 0 ac 0
itc 0 sensg 0 ac 0
vtsp scp outp 0 ac 0
vtsn scn outn 0 ac 0
itsp 0 scp 0 ac 0
itsn 0 scn 0 ac 0

* SC mode's DC closure of each slice's control node, as in closure.spice, for this
* deck's own instance names (xcore, and the DC copies of the outputs oqp and oqn)
bcms cmsdc 0 v = v(vbe) + 0.5*(v(oqp) + v(oqn)) - v(vocm)
lcms0 cmsdc cmsl0 1T
lcms1 cmsdc cmsl1 1T
lcms2 cmsdc cmsl2 1T
lcms3 cmsdc cmsl3 1T
rcms0 cmsl0 xcore.cms0 {1 + (1 - sc)*1e15}
rcms1 cmsl1 xcore.cms1 {1 + (1 - sc)*1e15}
rcms2 cmsl2 xcore.cms2 {1 + (1 - sc)*1e15}
rcms3 cmsl3 xcore.cms3 {1 + (1 - sc)*1e15}

* loop break between the probes and the network's input nodes, closed (1 Ohm, beside the
* network's capacitors) except in the broken-loop runs. At 1 mOhm the SC transient stopped
* on "timestep too small" in its first femtoseconds at tt on one drawn core (node tpn)
rbp tpp ninp 1
rbn tpn ninn 1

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

xbias vdd 0 ibias pd quarter vbn vbnc vbp vbpc vbpo vbt vbe en0 en1 en2 en3 enb0 enb1 enb2 enb3 ilmota_bias
xcore vdd 0 inp inn outp outn vocm rst sense sensg vbn vbnc vbp vbpc vbpo vbt vbe en0 en1 en2 en3 enb0 enb1 enb2 enb3
+ scp scn sc p1 p2 pre ilmota_core

* Nodesets on the bench's nodes, the bias and slice 0's amplifier, each a parameter:
* the first operating point starts from the typical one, and the control block then
* sets them to the operating point found, so that each sweep's own operating point
* (every ac analysis solves one) converges in a few Newton steps instead of a thousand
* of gmin stepping (about 13 s of the 15 s that each took).
.include loop_nodeset.spice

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

* offset and output common mode, which the mismatch bench reads. An op plot
* has no scale, so it gets one. In SC mode the output common mode comes from eight
* refresh periods of a transient that starts from the operating point (the last period
* averaged), since the operating point only holds what the DC closure puts there.
* From the closure's operating point the average of each period approaches its final
* value by about 0.4 per period (tt, quarter-rate: 0.25 mV away in the fifth period,
* 0.04 mV in the seventh, 0.004 mV between the ninth and tenth), so eight periods are run.
set op_plot = $curplot
let ocm = (v(outp) + v(outn))/2

* this operating point as the nodesets of all that follows. A reset rebuilds the
* circuit with them and keeps the mismatch sample; the direct Newton steps that the
* mismatch bench skips then converge from the nodesets.
.include loop_nodeset_ctl.spice
reset
option noopiter=0
if sc_mode > 0.5
  * Gear integration: with trapezoidal steps this transient stopped on "timestep too
  * small" in its first 20 ns at ff_cold and at 1.5 V, tt; with Gear it runs through
  option method=gear
  tran 0.5n 640n
  let ocm_tran = (v(outp) + v(outn))/2
  meas tran ocm_refreshed avg ocm_tran from=560n to=640n
  set tran_plot = $curplot
  setplot $op_plot
  let ocm = {$tran_plot}.ocm_refreshed
end
let ocm_v = ocm
print ocm_v
let index = 0
setscale index
let vid = v(inp) - v(inn)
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

* CM loop, with the network and then with the input common mode held at vcmi (the
* CMFB loop alone)
alter itp acmag=0
alter itn acmag=0
foreach held 0 1
  if $held = 1
    alter rhp 1
    alter rhn 1
  end
  if sc_mode > 0.5
    alter vtsp acmag=1
    alter vtsn acmag=1
    ac dec $ppd 1 3g
    let vx_cm = (v(scp) + v(scn))/2
    set cm_plot = $curplot
    alter vtsp acmag=0
    alter vtsn acmag=0
    alter itsp acmag=1
    alter itsn acmag=1
    ac dec $ppd 1 3g
    let ip_cm = (i(vtsp) + i(vtsn))/2
    alter itsp acmag=0
    alter itsn acmag=0
  else
    alter vtc acmag=1
    ac dec $ppd 1 3g
    let vx_cm = v(sensg)
    set cm_plot = $curplot
    alter vtc acmag=0
    alter itc acmag=1
    ac dec $ppd 1 3g
    let ip_cm = i(vtc)
    alter itc acmag=0
  end
  let re_vx = real({$cm_plot}.vx_cm)
  let im_vx = imag({$cm_plot}.vx_cm)
  let re_ip = real(ip_cm)
  let im_ip = imag(ip_cm)
  if $held = 1
    wrdata loop_cmh.txt re_vx im_vx re_ip im_ip
  else
    wrdata loop_cm.txt re_vx im_vx re_ip im_ip
  end
end

* Loop broken at the gates. The gates are driven, and the network's input nodes
* keep Cs, Cf and the switches but lose the gates. meas.loop adds the gates'
* admittance back onto those nodes from the two runs (drive, then a current
* injected into the network's input nodes with the gates held).
alter rhp 1e15
alter rhn 1e15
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
