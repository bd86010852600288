* ilmota model fit: output-stage limits and CM sense networks with the outputs held at 0.9 V
* model/fit.py fills in the @...@ paths and the mode (1 for SC) and runs this in the bench's folder
.include @HEADER@
.include @NETLIST@
.include @ROOT@/bench/network.spice
.param mode_sc=@SC@

* With the outputs and gates held apart the operating point needs gmin stepping, and
* under KLU (the sign-off's solver) every stepping failed at tt, quarter-rate, CT mode,
* and ngspice fell back to a transient operating point; SPARSE 1.3 converges
.option sparse
.csparam sc_mode=@SC@

vdd vdd 0 {vdd}
vgen vgen 0 {vdd}
vpd pd 0 0
vquarter quarter 0 {quarter*vdd}
vrst rst 0 0
vvocm vocm 0 0.9
xref vdd vgen 0 ibias pd benchref

* CMFB mode, with the refresh in its amplify phase (p1 high), or in its refresh phase
* (p2 high) once vphase is set to 1
vsc sc 0 {mode_sc*vdd}
vphase phase 0 0
bp1 p1 0 v = {mode_sc*vdd} * (1 - v(phase))
bp2 p2 0 v = {mode_sc*vdd} * v(phase)
vpre pre 0 0

* Outputs, sense node and error amplifiers' gates held at 0.9 V. The gates are driven
* 0.6 V apart, so o1p falls to its low limit (its NMOS off, the PMOS load alone sourcing
* into outp) and o1n rises to its high limit (the NMOS sinking its most). Each output
* also feeds its sense resistor, half of what vsense takes. In SC mode the sense node
* and the error amplifiers' gates are held at vss, where the core's own pull puts them,
* so the sense node takes nothing.
vhp outp 0 0.9
vhn outn 0 0.9
vsense sense 0 dc {0.9*(1 - mode_sc)} ac 0
vsensg sensg 0 dc {0.9*(1 - mode_sc)} ac 0
vinp inp 0 1.3
vinn inn 0 0.7

xbias vdd 0 ibias pd quarter vbn vbnc vbp vbpc vbpo vbt vbe en0 en1 en2 en3 enb0 enb1 enb2 enb3 ilmota_bias
xcore vdd 0 inp inn outp outn vocm rst sense sensg vbn vbnc vbp vbpc vbpo vbt vbe en0 en1 en2 en3 enb0 enb1 enb2 enb3
+ outp outn sc p1 p2 pre ilmota_core

* The slices' control nodes are driven together through 1 F for the SC sense
* capacitors' sweep. In SC mode they have no DC path, and the closure holds each at
* vbe, its balance level with the outputs at vocm; in CT mode the core holds them.
vcms cmsac 0 dc 0 ac 0
ccms0 cmsac xcore.cms0 1
ccms1 cmsac xcore.cms1 1
ccms2 cmsac xcore.cms2 1
ccms3 cmsac xcore.cms3 1
@CLOSURE@

.control
set wr_singlescale
set wr_vecnames
set numdgt=12

* output-stage limits and the first stage's output range
op
let index = 0
setscale index
let isense = i(vsense)
let isource = i(vhp) + isense/2
let isink = isource - i(vhn) - isense/2
let o1low = v(xcore.o1p)
let o1high = v(xcore.o1n)
wrdata hold_op.txt isource isink o1low o1high isense

* SC sense capacitors: the control nodes driven with the outputs held. What one held
* output takes is its sense capacitance, what the drive gives is the nodes' whole load.
alter vcms acmag=1
ac dec 10 100k 1g
let re_ysc = real(i(vhp))
let im_ysc = imag(i(vhp))
let re_ycontrol = real(-i(vcms))
let im_ycontrol = imag(-i(vcms))
wrdata hold_sc.txt re_ysc im_ysc re_ycontrol im_ycontrol

* The same with the outputs a full step apart, in each phase: in the refresh phase each
* output takes its refresh capacitor as well. The refresh kicks the outputs only while
* they stand apart, and there its switches conduct far better than at 0.9 V.
if sc_mode > 0.5
  alter vhp dc=@HELD_HIGH2@
  alter vhn dc=@HELD_LOW2@
  ac dec 10 100k 1g
  let re_yp = real(i(vhp))
  let im_yp = imag(i(vhp))
  let re_yn = real(i(vhn))
  let im_yn = imag(i(vhn))
  wrdata hold_amplify.txt re_yp im_yp re_yn im_yn
  alter vphase dc=1
  ac dec 10 100k 1g
  let re_yp = real(i(vhp))
  let im_yp = imag(i(vhp))
  let re_yn = real(i(vhn))
  let im_yn = imag(i(vhn))
  wrdata hold_refresh.txt re_yp im_yp re_yn im_yn
  alter vphase dc=0
  alter vhp dc=0.9
  alter vhn dc=0.9
end
alter vcms acmag=0

* Sense network admittance with the outputs held, up to 1 GHz, and what one held output
* takes of it. In CT mode the switches' resistance depends on their source level, so the
* sense node sits at the outputs' level as in operation, and no DC current measures the
* resistors. In SC mode the gates are driven with the node, as they sit on it.
alter vsense acmag=1
if sc_mode > 0.5
  alter vsensg acmag=1
end
ac dec 10 100k 1g
let re_ysense = real(-i(vsense))
let im_ysense = imag(-i(vsense))
let re_ybranch = real(i(vhp))
let im_ybranch = imag(i(vhp))
let re_ygates = real(-i(vsensg))
let im_ygates = imag(-i(vsensg))
wrdata hold_sense.txt re_ysense im_ysense re_ybranch im_ybranch re_ygates im_ygates
alter vsense acmag=0
alter vsensg acmag=0

if sc_mode < 0.5
  * Outputs held apart, half and then a whole full-scale step, the sense node still at
  * their mean: the current that it then gives, and the levels between each resistor and
  * its switch, show the resistors and how the switches' resistance moves with level
  alter vhp dc=@HELD_HIGH1@
  alter vhn dc=@HELD_LOW1@
  op
  let index = 0
  setscale index
  let isense_dm = i(vsense)
  let senp = v(xcore.senp)
  let senn = v(xcore.senn)
  wrdata hold_dm1.txt isense_dm senp senn
  alter vhp dc=@HELD_HIGH2@
  alter vhn dc=@HELD_LOW2@
  op
  let index = 0
  setscale index
  let isense_dm = i(vsense)
  let senp = v(xcore.senp)
  let senn = v(xcore.senn)
  wrdata hold_dm2.txt isense_dm senp senn
end
.endc
.end
