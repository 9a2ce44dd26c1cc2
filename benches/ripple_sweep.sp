lna supply ripple from 1 MHz to 1 GHz

* SUPPLY
* The ripple source sits in series with the board supply, ahead of the package lead, so the
* ratio below is taken from the board supply.
Vdd vdc 0 {vdd}
Vripple vboard vdc dc 0 ac 1
Cboard vboard 0 {board_decoupling}
Rlead vboard lead {lead_resistance}
Llead lead vdd {lead_inductance}

* POWER-DOWN LOW
Vpd pd 0 0

* SOURCE, NO SIGNAL
Vsrc src 0 dc 0
Rsrc src pri {source_resistance}

* BALUN
* Ideal transformer with a grounded centre tap, as in the sp bench.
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

.control
ac dec 20 1meg 1g

* RIPPLE FROM THE BOARD SUPPLY
let ripple_db = db(v(vboard)) - db(v(outp) - v(outn))
let common_db = db((v(outp) + v(outn)) / 2 / v(vboard))
let ripple_least_db = vecmin(ripple_db)
echo "ripple_least_db = $&ripple_least_db"

set wr_singlescale
set wr_vecnames
wrdata ripple_sweep.data ripple_db common_db
.endc

.end
