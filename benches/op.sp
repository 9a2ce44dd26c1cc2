lna_core operating point

* SUPPLY
Vdd vboard 0 {vdd}
Cboard vboard 0 {csup}
Rlead vboard lead {rsup}
Llead lead vdd {lsup}

* BIAS STAND-IN
* The replica has nxref of the emitters of a Q1 half, and its base rppd has the width of Rb and the
* emitter ratio times its resistance, so Q1 and the replica see the same base drop at every corner.
* The reference is PTAT, as the bias block will make it: iref at 27 C, scaled by T/T_tt and by
* R_tt/R of a sense rppd like the replica's feed, whose resistance at tt is rrefr.
Rcash vdd vcas {rcash}
Rcasl vcas 0 {rcasl}
Vsense sense 0 1
Xsense sense 0 0 rppd w={rbw} l={rrefl} b=0
Bref vdd vbias I = {iref} * (temper + 273.15) / 300.15 * (-i(Vsense)) * {rrefr}
Xqref vbias bref 0 0 npn13G2 Nx={nxref}
Xrref vbias bref 0 rppd w={rbw} l={rrefl} b=0

* DEVICE UNDER TEST
* Vfeed carries the base current of both Q1 pairs, and Vemitp the emitter current of
* the positive pair; the instances are merged by extraction and lose their names.
Vfeed vbias feed 0
Xdut inp inn ep en outp outn vcas feed vdd 0 lna_core

* EMITTER BONDWIRES
Lwep ep wep {lbwe}
Rwep wep emitp {rbwe}
Vemitp emitp 0 0
Lwen en wen {lbwe}
Rwen wen 0 {rbwe}

.control
op

let vce = vector(4)
let vce[0] = v(xdut.midp) - v(ep)
let vce[1] = v(xdut.midn) - v(en)
let vce[2] = v(outp) - v(xdut.midp)
let vce[3] = v(outn) - v(xdut.midn)
let vce_max_v = vecmax(vce)
let idd_ma = -1000 * i(Vdd)
let ic_q1_ma = 1000 * (i(Vemitp) - i(Vfeed) / 2)

echo "vce_max_v = $&vce_max_v"
echo "idd_ma = $&idd_ma"
echo "ic_q1_ma = $&ic_q1_ma"
.endc

.end
