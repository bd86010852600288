* ilmota model fit: broken-loop DM gain at two loads, CM loop gain, input CM response, gate current and open-loop slew
* model/fit.py fills in the @...@ paths and the mode (1 for SC) and runs this in the bench's folder
.include @HEADER@
.include @NETLIST@
.include @ROOT@/bench/network.spice
.param mode_sc=@SC@
.csparam sc_mode=@SC@

* Under KLU (the sign-off's solver) the operating points of these sweeps in SC mode
* failed dynamic gmin stepping at ff_cold full-rate and ss_cold quarter-rate and took
* minutes in the slower steppings; SPARSE 1.3 converges in the first
.option sparse

* slew: the drive's step and its window, filled in for the rate
.param tstep=@SLEW_START@ tw=@SLEW_WINDOW@

* supplies and pins as in the loop bench (200 Ohm sources, 1 kOhm on vocm), reset open
vdd vdd 0 {vdd}
vgen vgen 0 {vdd}
vpd pd 0 0
vquarter quarter 0 {quarter*vdd}
vrst rst 0 0
vvocm vocm_src 0 0.9
rvocm vocm_src vocm 1k
vvcmi vcmi 0 1.0
vsrcp srcp_src 0 0.9
vsrcn srcn_src 0 0.9
rsrcp srcp_src srcp 200
rsrcn srcn_src srcn 200

xref vdd vgen 0 ibias pd benchref

* CMFB mode. The refresh stands in its amplify phase (p1 high) at DC, in the sweeps and
* in the slew run, so in SC mode the slices' control nodes only hold what the DC closure
* puts there: vbe plus the outputs' DC CM error.
vsc sc 0 {mode_sc*vdd}
vp1 p1 0 {mode_sc*vdd}
vp2 p2 0 0
vpre pre 0 0
@CLOSURE@

* The outputs reach the network through ammeters, so the network's own load is read
* apart from the core's. The second DM sweep adds an ideal @EXTRA_LOAD@ per output,
* whose known value sets the scale of the output stage's fit.
vmp outp netp 0
vmn outn netn 0
rxp outp xp 1e12
rxn outn xn 1e12
cxp xp 0 @EXTRA_LOAD@
cxn xn 0 @EXTRA_LOAD@
xnet vdd 0 srcp srcn ninp ninn netp netn vcmi rst network

* DC loop, open at every frequency of the sweeps and for the length of the transient:
* DC copies of the outputs through 1 TH set the gates and the network's input nodes,
* which holds the input common mode at vcmi and closes the DM loop with unity gain
lqp outp oqp 1T
lqn outn oqn 1T
cqp oqp 0 1
cqn oqn 0 1
bdcp dcp 0 v = v(vcmi) + 0.5*(v(oqn) - v(oqp))
bdcn dcn 0 v = v(vcmi) + 0.5*(v(oqp) - v(oqn))
ldcp dcp ninp 1T
ldcn dcn ninn 1T

* gate drive in series with the DC loop: AC for the DM and input CM sweeps, a +-0.5 V
* step and back for the slew. A drive through 1 F caps, as in the loop bench, stalled
* the transient at the edge.
vgp inp dcp dc 0 ac 0.5 pwl(0 0 {tstep} 0 {tstep+0.1n} 0.25 {tstep+tw} 0.25 {tstep+tw+0.1n} -0.25)
vgn inn dcn dc 0 ac 0.5 180 pwl(0 0 {tstep} 0 {tstep+0.1n} -0.25 {tstep+tw} -0.25 {tstep+tw+0.1n} 0.25)

* CM loop broken by a series source, closed at DC and in the transient: in CT mode
* between sense (driving) and sensg (driven), in SC mode between the outputs (driving)
* and the SC network's pins scp/scn (driven), both sides alike
vcm sensg sense dc 0 ac 0
vcsp scp outp dc 0 ac 0
vcsn scn outn dc 0 ac 0

xbias vdd 0 ibias pd quarter vbn vbnc vbp vbpc vbpo vbt vbe en0 en1 en2 en3 enb0 enb1 enb2 enb3 ilmota_bias
xcore vdd 0 inp inn outp outn vocm rst sense sensg vbn vbnc vbp vbpc vbpo vbt vbe en0 en1 en2 en3 enb0 enb1 enb2 enb3
+ scp scn sc p1 p2 pre ilmota_core

.nodeset v(inp)=1.0 v(inn)=1.0 v(ninp)=1.0 v(ninn)=1.0 v(outp)=0.9 v(outn)=0.9
+ v(sense)=0.9 v(sensg)=0.9

.control
set wr_singlescale
set wr_vecnames
set numdgt=12

* supply current of the amplifier alone (the reference mirror's 10 uA comes from vdd
* too), output CM and the first stage's balanced output level
op
let index = 0
setscale index
let idd = -i(vdd)
let ocm = (v(outp) + v(outn))/2
let o1 = (v(xcore.o1p) + v(xcore.o1n))/2
wrdata fit_op.txt idd ocm o1

* DM with the loop broken at the gates: vod, vid, the first stage's output, the
* network's current and voltage at outp, and the current into one gate
ac dec 20 10 3g
let re_vod = real(v(outp) - v(outn))
let im_vod = imag(v(outp) - v(outn))
let re_vid = real(v(inp) - v(inn))
let im_vid = imag(v(inp) - v(inn))
let re_vo1 = real(v(xcore.o1p) - v(xcore.o1n))
let im_vo1 = imag(v(xcore.o1p) - v(xcore.o1n))
let re_inet = real(i(vmp))
let im_inet = imag(i(vmp))
let re_vnet = real(v(outp))
let im_vnet = imag(v(outp))
let re_ig = real(-i(vgp))
let im_ig = imag(-i(vgp))
let re_vg = real(v(inp))
let im_vg = imag(v(inp))
wrdata fit_dm.txt re_vod im_vod re_vid im_vid re_vo1 im_vo1 re_inet im_inet re_vnet im_vnet re_ig im_ig re_vg im_vg

* DM again with the extra load on both outputs
alter rxp = 1m
alter rxn = 1m
ac dec 20 10 3g
let re_vod = real(v(outp) - v(outn))
let im_vod = imag(v(outp) - v(outn))
let re_vid = real(v(inp) - v(inn))
let im_vid = imag(v(inp) - v(inn))
let re_vo1 = real(v(xcore.o1p) - v(xcore.o1n))
let im_vo1 = imag(v(xcore.o1p) - v(xcore.o1n))
wrdata fit_dm_load.txt re_vod im_vod re_vid im_vid re_vo1 im_vo1
alter rxp = 1e12
alter rxn = 1e12

* CM with the input common mode held by the gates' drive: in CT mode sense against
* sensg and the current into the error amplifiers' gates; in SC mode (written under the
* same names) the output CM against the SC pins' and the current into the SC network
alter vgp acmag=0
alter vgn acmag=0
if sc_mode > 0.5
  alter vcsp acmag=1
  alter vcsn acmag=1
  ac dec 20 10 3g
  let re_sense = real(v(outp) + v(outn))/2
  let im_sense = imag(v(outp) + v(outn))/2
  let re_sensg = real(v(scp) + v(scn))/2
  let im_sensg = imag(v(scp) + v(scn))/2
  let re_icm = real(i(vcsp) + i(vcsn))
  let im_icm = imag(i(vcsp) + i(vcsn))
  alter vcsp acmag=0
  alter vcsn acmag=0
else
  alter vcm acmag=1
  ac dec 20 10 3g
  let re_sense = real(v(sense))
  let im_sense = imag(v(sense))
  let re_sensg = real(v(sensg))
  let im_sensg = imag(v(sensg))
  let re_icm = real(i(vcm))
  let im_icm = imag(i(vcm))
  alter vcm acmag=0
end
wrdata fit_cm.txt re_sense im_sense re_sensg im_sensg re_icm im_icm

* input CM: both gates driven in phase, CM loop closed
alter vgp acmag=1
alter vgn acmag=1
alter vgn acphase=0
ac dec 20 10 3g
let re_ocm = real(v(outp) + v(outn))/2
let im_ocm = imag(v(outp) + v(outn))/2
let re_vic = real(v(inp) + v(inn))/2
let im_vic = imag(v(inp) + v(inn))/2
wrdata fit_icm.txt re_ocm im_ocm re_vic im_vic

* slew: the gates step by +-0.5 V DM and back, with the DC loop frozen
tran @SLEW_STEP@ @SLEW_STOP@
let vod = v(outp) - v(outn)
let vid = v(inp) - v(inn)
wrdata fit_slew.txt vod vid
.endc
.end
