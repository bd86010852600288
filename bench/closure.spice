* SC mode: each slice's control node has no DC path, and the refresh sets its level to
* vbe + (output CM - vocm). A bench that needs an operating point in SC mode sets that
* level through 1 TH from DC copies of the outputs; the inductors carry no current in a
* transient and are open at every frequency of a sweep. The output common mode of SC
* mode is read from transients with the real phases, never from this operating point.
* The including deck names the amplifier xdut and its vocm pin's net vocm; in CT mode
* (sc = 0) the closure is cut.
lcqp outp cqp 1T
lcqn outn cqn 1T
ccqp cqp 0 1
ccqn cqn 0 1
bcms cmsdc 0 v = v(xdut.vbe) + 0.5*(v(cqp) + v(cqn)) - v(vocm)
lcms0 cmsdc cmsl0 1T
lcms1 cmsdc cmsl1 1T
lcms2 cmsdc cmsl2 1T
lcms3 cmsdc cmsl3 1T
rcms0 cmsl0 xdut.xcore.cms0 {1 + (1 - sc)*1e15}
rcms1 cmsl1 xdut.xcore.cms1 {1 + (1 - sc)*1e15}
rcms2 cmsl2 xdut.xcore.cms2 {1 + (1 - sc)*1e15}
rcms3 cmsl3 xdut.xcore.cms3 {1 + (1 - sc)*1e15}
