lna noise figure from 1.2 GHz to 2.0 GHz

* SUPPLY
Vdd vboard 0 {vdd}
Cboard vboard 0 {board_decoupling}
Rlead vboard lead {lead_resistance}
Llead lead vdd {lead_inductance}

* POWER-DOWN LOW
Vpd pd 0 0

* SOURCE
* The source resistor is noiseless here, and its share at T0 = 290 K is added in the control block,
* because ngspice gives every resistor the circuit's temperature and its own temp parameter is
* offset by 27 K in this version.
Vsrc src 0 dc 0 ac 1
Rsrc src pri {source_resistance} noisy=0

* BALUN
* Ideal transformer with a grounded centre tap. Each half of the secondary is a VCVS, and the
* CCCS pair takes from the primary exactly the power that the halves deliver.
Ebalp balp 0 pri 0 {balun_ratio/2}
Vbalp balp secp 0
Ebaln baln 0 pri 0 {-balun_ratio/2}
Vbaln baln secn 0
Fbalp pri 0 Vbalp {balun_ratio/2}
Fbaln pri 0 Vbaln {-balun_ratio/2}

* INPUT NETWORK, POSITIVE HALF
Cdcp secp dcp {dc_block}
Rdcp dcp lbp {dc_block_loss}
Llbp lbp rlbp {base_inductor}
Rlbp rlbp wip {base_inductor_loss}
Lwip wip rwip {input_bondwire}
Rwip rwip inp {input_bondwire_loss}
Cpp inp rcpp {pad_capacitance}
Rcpp rcpp 0 {pad_capacitance_loss}

* INPUT NETWORK, NEGATIVE HALF
Cdcn secn dcn {dc_block}
Rdcn dcn lbn {dc_block_loss}
Llbn lbn rlbn {base_inductor}
Rlbn rlbn win {base_inductor_loss}
Lwin win rwin {input_bondwire}
Rwin rwin inn {input_bondwire_loss}
Cpn inn rcpn {pad_capacitance}
Rcpn rcpn 0 {pad_capacitance_loss}

* DEVICE UNDER TEST
Xdut inp inn ep en outp outn vdd 0 pd lna

* EMITTER BONDWIRES
Lwep ep wep {emitter_bondwire}
Rwep wep 0 {emitter_bondwire_loss}
Lwen en wen {emitter_bondwire}
Rwen wen 0 {emitter_bondwire_loss}

* MIXER LOAD
Cpinp outp 0 {mixer_shunt}
Cmixp outp mixp {mixer_coupling}
Rmixp mixp 0 {mixer_resistance}
Cpinn outn 0 {mixer_shunt}
Cmixn outn mixn {mixer_coupling}
Rmixn mixn 0 {mixer_resistance}

.csparam source_resistance = {source_resistance}

.noise v(outp, outn) Vsrc lin 161 1.2g 2.0g

.control
run
setplot noise1

* NOISE FIGURE AT T0
let source_share = 4 * 1.380649e-23 * 290 * source_resistance
let nf_db = 10 * log10(1 + inoise_spectrum * inoise_spectrum / source_share)
let nf_max_db = vecmax(nf_db)
echo "nf_max_db = $&nf_max_db"

set wr_singlescale
set wr_vecnames
wrdata noise_sweep.data nf_db
.endc

.end
