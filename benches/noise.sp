lna noise figure at f0

* SUPPLY
Vdd vboard 0 {vdd}
Cboard vboard 0 {csup}
Rlead vboard lead {rsup}
Llead lead vdd {lsup}

* POWER-DOWN LOW
Vpd pd 0 0

* SOURCE
* The source resistor is noiseless here, and its share at T0 = 290 K is added in the control block,
* because ngspice gives every resistor the circuit's temperature and its own temp parameter is
* offset by 27 K in this version.
Vsrc src 0 dc 0 ac 1
Rsrc src pri {rs} noisy=0

* BALUN
* Ideal transformer with a grounded centre tap. Each half of the secondary is a VCVS, and the
* CCCS pair takes from the primary exactly the power that the halves deliver.
Ebalp balp 0 pri 0 {nbal/2}
Vbalp balp secp 0
Ebaln baln 0 pri 0 {-nbal/2}
Vbaln baln secn 0
Fbalp pri 0 Vbalp {nbal/2}
Fbaln pri 0 Vbaln {-nbal/2}

* INPUT NETWORK, POSITIVE HALF
Cdcp secp dcp {cdc}
Rdcp dcp lbp {rdc}
Llbp lbp rlbp {lb}
Rlbp rlbp wip {rlb}
Lwip wip rwip {lbwi}
Rwip rwip inp {rbwi}
Cpp inp rcpp {cp}
Rcpp rcpp 0 {rcp}

* INPUT NETWORK, NEGATIVE HALF
Cdcn secn dcn {cdc}
Rdcn dcn lbn {rdc}
Llbn lbn rlbn {lb}
Rlbn rlbn win {rlb}
Lwin win rwin {lbwi}
Rwin rwin inn {rbwi}
Cpn inn rcpn {cp}
Rcpn rcpn 0 {rcp}

* DEVICE UNDER TEST
Xdut inp inn ep en outp outn vdd 0 pd lna

* EMITTER BONDWIRES
Lwep ep wep {lbwe}
Rwep wep 0 {rbwe}
Lwen en wen {lbwe}
Rwen wen 0 {rbwe}

* MIXER LOAD
Cpinp outp 0 {cpin}
Cmixp outp mixp {cmix}
Rmixp mixp 0 {rmix}
Cpinn outn 0 {cpin}
Cmixn outn mixn {cmix}
Rmixn mixn 0 {rmix}

.csparam rs_ohm = {rs}

.noise v(outp, outn) Vsrc lin 1 {f0} {f0}

.control
run

* NOISE FIGURE AT T0
let source_share = 4 * 1.380649e-23 * 290 * rs_ohm
let f = 1 + inoise_spectrum * inoise_spectrum / source_share
let nf_db = 10 * log10(f)
let onoise_nv = 1e9 * onoise_spectrum

echo "nf_db = $&nf_db"
echo "onoise_nv = $&onoise_nv"
.endc

.end
