* ilmota: bias and core, CMFB line closed

.subckt ilmota vdd vss inp inn outp outn vocm ibias pd quarter rst
xbias vdd vss ibias pd quarter vbn vbnc vbp vbpc vbpo vbt en0 en1 en2 en3 enb0 enb1 enb2 enb3 ilmota_bias
xcore vdd vss inp inn outp outn vocm rst sense sense vbn vbnc vbp vbpc vbpo vbt en0 en1 en2 en3 enb0 enb1 enb2 enb3 ilmota_core

* estimated wire loads on the long shared nodes, which run past all four slices
cw8 vbn vss 20f
cw9 vbnc vss 20f
cw10 vbp vss 20f
cw11 vbpc vss 20f
cw12 vbpo vss 20f
cw13 vbt vss 20f
cw14 en0 vss 10f
cw15 en1 vss 10f
cw16 en2 vss 10f
cw17 en3 vss 10f
cw18 enb0 vss 10f
cw19 enb1 vss 10f
cw20 enb2 vss 10f
cw21 enb3 vss 10f
.ends
