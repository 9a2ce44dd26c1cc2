lna two-port from 10 MHz to 10 GHz for the stability factor

* SUPPLY
Vdd vboard 0 {vdd}
Cboard vboard 0 {board_decoupling}
Rlead vboard lead {lead_resistance}
Llead lead vdd {lead_inductance}

* POWER-DOWN LOW
Vpd pd 0 0

* SOURCE
Vsrc src 0 dc 0 ac 1
Rsrc src srcr {source_resistance}
Vport1 srcr pri 0    $ current into port 1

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

* OUTPUT PORT
* A floating current source across the outputs drives the second run. It carries no DC, so the
* operating point is that of the sp bench, and it leaves the output common mode to the mixer load.
Iport2 outn i2n dc 0 ac 0
Vport2 i2n outp 0    $ current into OUTP

.csparam f0 = {f0}

.control
* PORT 1 DRIVEN
ac dec 100 10meg 10g
ac lin 1 $&f0 $&f0

* PORT 2 DRIVEN
alter @Vsrc[acmag] = 0
alter @Iport2[acmag] = 1
ac dec 100 10meg 10g
ac lin 1 $&f0 $&f0

* PORT DATA
* benches/stability.py takes the two-port from these runs, with the port-1 source and the mixer
* load as they stand, so no ideal termination is added to the block.
set wr_singlescale
set wr_vecnames

setplot ac3
let v1a = ac1.v(pri)
let i1a = ac1.i(Vport1)
let v2a = ac1.v(outp) - ac1.v(outn)
let i2a = ac1.i(Vport2)
let v1b = ac3.v(pri)
let i1b = ac3.i(Vport1)
let v2b = ac3.v(outp) - ac3.v(outn)
let i2b = ac3.i(Vport2)
wrdata stability.data v1a i1a v2a i2a v1b i1b v2b i2b

setplot ac4
let v1a = ac2.v(pri)
let i1a = ac2.i(Vport1)
let v2a = ac2.v(outp) - ac2.v(outn)
let i2a = ac2.i(Vport2)
let v1b = ac4.v(pri)
let i1b = ac4.i(Vport1)
let v2b = ac4.v(outp) - ac4.v(outn)
let i2b = ac4.i(Vport2)
wrdata stability_f0.data v1a i1a v2a i2a v1b i1b v2b i2b
.endc

.end
