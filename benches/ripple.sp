lna supply ripple at 100 MHz

.param ripple_frequency = 100meg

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
* Vemitp and Vemitn carry the emitter currents of the two Q1 halves.
Lwep ep wep {emitter_bondwire}
Rwep wep emitp {emitter_bondwire_loss}
Vemitp emitp 0 0
Lwen en wen {emitter_bondwire}
Rwen wen emitn {emitter_bondwire_loss}
Vemitn emitn 0 0

* MIXER LOAD
Cpinp outp 0 {mixer_shunt}
Cmixp outp mixp {mixer_coupling}
Rmixp mixp 0 {mixer_resistance}
Cpinn outn 0 {mixer_shunt}
Cmixn outn mixn {mixer_coupling}
Rmixn mixn 0 {mixer_resistance}

* GAUGE
* One segment of the base feed at the corner's sheet resistance, so that the base currents of
* Q1 follow from the drop from VBIAS to each input.
Vfeed feed 0 1
Xfeed feed 0 0 rppd w={base_feed_width} l={base_feed_length} b=0

.csparam base_feed_segments = {base_feed_segments}
.csparam ripple_min_db = {ripple_min_db}
.csparam ripple_frequency = {ripple_frequency}

.control
op

* COLLECTOR CURRENTS AND LOADS
* RL of each half is its DC drop over the collector current of Q2, which is that of Q1 less
* Q2's base current, one part in several hundred.
let rb = -base_feed_segments / i(Vfeed)
let ic_p = i(Vemitp) - (v(xdut.vbias) - v(inp)) / rb
let ic_n = i(Vemitn) - (v(xdut.vbias) - v(inn)) / rb
let ic_p_ma = 1000 * ic_p
let ic_n_ma = 1000 * ic_n
let ic_imbalance_pct = 100 * (ic_p / ic_n - 1)
let rl_p_ohm = (v(vdd) - v(outp)) / ic_p
let rl_n_ohm = (v(vdd) - v(outn)) / ic_n
let rl_imbalance_pct = 100 * (rl_p_ohm / rl_n_ohm - 1)
echo "ic_p_ma = $&ic_p_ma"
echo "ic_n_ma = $&ic_n_ma"
echo "ic_imbalance_pct = $&ic_imbalance_pct"
echo "rl_p_ohm = $&rl_p_ohm"
echo "rl_n_ohm = $&rl_n_ohm"
echo "rl_imbalance_pct = $&rl_imbalance_pct"

ac lin 1 $&ripple_frequency $&ripple_frequency

* RIPPLE FROM THE BOARD SUPPLY
let differential = v(outp) - v(outn)
let common = (v(outp) + v(outn)) / 2
let ripple_db = db(v(vboard)) - db(differential)
let ripple_ok = ripple_db ge ripple_min_db
let common_db = db(common / v(vboard))
let die_supply_db = db(v(vdd) / v(vboard))
let vl_db = db(v(xdut.xbias.vl) / v(vboard))
let vcas_db = db(v(xdut.vcas) / v(vboard))
let vbias_db = db(v(xdut.vbias) / v(vboard))
let differential_re_uv = 1e6 * real(differential / v(vboard))
let differential_im_uv = 1e6 * imag(differential / v(vboard))
let common_re_mv = 1e3 * real(common / v(vboard))
let common_im_mv = 1e3 * imag(common / v(vboard))
let die_supply_re_mv = 1e3 * real(v(vdd) / v(vboard))
let die_supply_im_mv = 1e3 * imag(v(vdd) / v(vboard))
echo "ripple_db = $&ripple_db"
echo "ripple_ok = $&ripple_ok"
echo "common_db = $&common_db"
echo "die_supply_db = $&die_supply_db"
echo "vl_db = $&vl_db"
echo "vcas_db = $&vcas_db"
echo "vbias_db = $&vbias_db"
echo "differential_re_uv = $&differential_re_uv"
echo "differential_im_uv = $&differential_im_uv"
echo "common_re_mv = $&common_re_mv"
echo "common_im_mv = $&common_im_mv"
echo "die_supply_re_mv = $&die_supply_re_mv"
echo "die_supply_im_mv = $&die_supply_im_mv"
.endc

.end
