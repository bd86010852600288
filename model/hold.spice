* ilmota model fit: output-stage limits and CM sense network with the outputs held at 0.9 V
* model/fit.py fills in the @...@ paths and runs this in the bench's folder
.include @HEADER@
.include @NETLIST@
.include @ROOT@/bench/network.spice

vdd vdd 0 {vdd}
vgen vgen 0 {vdd}
vpd pd 0 0
vquarter quarter 0 {quarter*vdd}
vrst rst 0 0
vvocm vocm 0 0.9
xref vdd vgen 0 ibias pd benchref

* Outputs, sense node and error amplifiers' gates held at 0.9 V. The gates are driven
* 0.6 V apart, so o1p falls to its low limit (its NMOS off, the PMOS load alone sourcing
* into outp) and o1n rises to its high limit (the NMOS sinking its most). Each output
* also feeds its sense resistor, half of what vsense takes.
vhp outp 0 0.9
vhn outn 0 0.9
vsense sense 0 dc 0.9 ac 0
vsensg sensg 0 0.9
vinp inp 0 1.3
vinn inn 0 0.7

xbias vdd 0 ibias pd quarter vbn vbnc vbp vbpc vbpo vbt vbe en0 en1 en2 en3 enb0 enb1 enb2 enb3 ilmota_bias
xcore vdd 0 inp inn outp outn vocm rst sense sensg vbn vbnc vbp vbpc vbpo vbt vbe en0 en1 en2 en3 enb0 enb1 enb2 enb3
+ outp outn 0 0 0 0 ilmota_core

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

* Sense network admittance with the outputs held, up to 1 GHz, so the mode switches'
* resistance in series with the bypass capacitors shows. The switches' resistance
* depends on their source level, so the sense node sits at the outputs' level as in
* operation, and no DC current measures the resistors.
alter vsense acmag=1
ac dec 10 100k 1g
let re_ysense = real(-i(vsense))
let im_ysense = imag(-i(vsense))
wrdata hold_sense.txt re_ysense im_ysense
.endc
.end
