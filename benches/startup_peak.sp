lna start-up, second simulation of the peak VCE with PD held through power-up

* The peaks come from meas on the named nets of Q1 and Q2, not from build/probes.inc, and the
* step is the simulator's own, so that the deck checks vce_peak_held_v of the start-up bench by
* another route. It is run outside CI with signoff/peak.toml.

* TIMING
* The run ends where the start-up bench releases PD.
.param ramp_time = 1u
.param stop_time = 31u
.param max_step = 5n
.csparam stop_time = {stop_time}
.csparam max_step = {max_step}

* SUPPLY
Vdd vboard 0 dc {vdd} pwl(0 0 {ramp_time} {vdd})
Cboard vboard 0 {board_decoupling}
Rlead vboard lead {lead_resistance}
Llead lead vdd {lead_inductance}

* POWER-DOWN
* PD rises with the supply and stays high to the end of the run, as in the second run of the
* start-up bench up to its release.
Vpd pd 0 dc 0 pwl(0 0 {ramp_time} 1.2)

* SOURCE AND BALUN
Vsrc src 0 0
Rsrc src pri {source_resistance}
Ebalp balp 0 pri 0 {balun_ratio/2}
Vbalp balp secp 0
Ebaln baln 0 pri 0 {-balun_ratio/2}
Vbaln baln secn 0
Fbalp pri 0 Vbalp {balun_ratio/2}
Fbaln pri 0 Vbaln {-balun_ratio/2}

* INPUT NETWORK, POSITIVE HALF
* The DC blocks charge through Rb, so they set the start-up of the base bias.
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
* The node names of this line are those of build/probes.inc.
Xdut inp inn ep en outp outn vdd vss pd lna

* DIE GROUND
* The middle node of the bondwire must not be called gnd, because ngspice takes that name for node 0.
Lvss vss wvss {ground_inductance}
Rvss wvss 0 {ground_resistance}

* EMITTER BONDWIRES
Lwep ep wep {emitter_bondwire}
Rwep wep emitp {emitter_bondwire_loss}
Vemitp emitp 0 0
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
tran $&max_step $&stop_time 0 $&max_step uic

* VCE OF Q1 AND Q2 OF EACH HALF
let vce_q1p = v(xdut.xcore.midp) - v(ep)
let vce_q2p = v(outp) - v(xdut.xcore.midp)
let vce_q1n = v(xdut.xcore.midn) - v(en)
let vce_q2n = v(outn) - v(xdut.xcore.midn)
meas tran vce_q1p_peak_v max vce_q1p
meas tran vce_q2p_peak_v max vce_q2p
meas tran vce_q1n_peak_v max vce_q1n
meas tran vce_q2n_peak_v max vce_q2n
meas tran vce_q2p_peak_time max_at vce_q2p
meas tran vce_q1p_peak_time max_at vce_q1p

* NODE VOLTAGES AT THE PEAK OF Q2 OF THE POSITIVE HALF
meas tran outp_at_peak_v find v(outp) at = vce_q2p_peak_time
meas tran midp_at_peak_v find v(xdut.xcore.midp) at = vce_q2p_peak_time
let vce_q2p_from_nodes_v = outp_at_peak_v - midp_at_peak_v
let vce_q1p_peak_us = 1e6 * vce_q1p_peak_time
let vce_q2p_peak_us = 1e6 * vce_q2p_peak_time
let points = length(time)

echo "vce_q1p_peak_v = $&vce_q1p_peak_v"
echo "vce_q2p_peak_v = $&vce_q2p_peak_v"
echo "vce_q1n_peak_v = $&vce_q1n_peak_v"
echo "vce_q2n_peak_v = $&vce_q2n_peak_v"
echo "vce_q1p_peak_us = $&vce_q1p_peak_us"
echo "vce_q2p_peak_us = $&vce_q2p_peak_us"
echo "outp_at_peak_v = $&outp_at_peak_v"
echo "midp_at_peak_v = $&midp_at_peak_v"
echo "vce_q2p_from_nodes_v = $&vce_q2p_from_nodes_v"
echo "points = $&points"
.endc

.end
