lna_core operating point

* SUPPLY
Vdd vboard 0 {vdd}
Cboard vboard 0 {csup}
Rlead vboard lead {rsup}
Llead lead vdd {lsup}

* BIAS STAND-IN
* The replica base resistor is one rppd of the Rb width whose length gives nref times Rb at res_typ,
* so both track over the resistor corners and Q1 sees the replica's base drop.
Rcash vdd vcas {rcash}
Rcasl vcas 0 {rcasl}
Iref vdd vbias {iref}
Xqref vbias bref 0 0 npn13G2 Nx={nxref}
Xrref vbias bref 0 rppd w={rbw} l={rrefl} b=0

* DEVICE UNDER TEST
Xdut inp inn ep en outp outn vcas vbias vdd 0 lna_core

* EMITTER BONDWIRES
Lwep ep wep {lbwe}
Rwep wep 0 {rbwe}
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
let ic_q1_ma = 1000 * (@q.xdut.xq1p_1.qnpn13g2[ic] + @q.xdut.xq1p_2.qnpn13g2[ic])

echo "vce_max_v = $&vce_max_v"
echo "idd_ma = $&idd_ma"
echo "ic_q1_ma = $&ic_q1_ma"
.endc

.end
