lna output spur, transient cross-check of benches/spur.sp

* SPUR TONE
.param spur_frequency = 100MEG
.param spur_amplitude = 50m

* TIME GRID
.param steps_per_period = 200
.param settle_periods = 150
.param dft_periods = 50

* SUPPLY
Vdd vboard 0 {vdd}
Cboard vboard 0 {board_decoupling}
Rlead vboard lead {lead_resistance}
Llead lead vdd {lead_inductance}

* POWER-DOWN LOW
Vpd pd 0 0

* SOURCE
Vsrc src 0 0
Rsrc src pri {source_resistance}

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
Xdut inp inn ep en outp outn vdd vss pd lna

* DIE GROUND
* The middle node of the bondwire must not be called gnd, because ngspice takes that name for node 0.
Lvss vss wvss {ground_inductance}
Rvss wvss 0 {ground_resistance}

* SUBSTRATE
Vspur tone 0 sin(0 {spur_amplitude} {spur_frequency})
Rsub tone vss {substrate_resistance}
Csub tone vss {substrate_capacitance}

* EMITTER BONDWIRES
* They land on the package ground, which is board ground here, and not on the die's VSS.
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

.tran {1/(spur_frequency*steps_per_period)} {(settle_periods+dft_periods)/spur_frequency} 0 {1/(spur_frequency*steps_per_period)}

.csparam spur_frequency = {spur_frequency}
.csparam window_start = {settle_periods/spur_frequency}
.csparam window_stop = {(settle_periods+dft_periods)/spur_frequency}

.control
run
linearize v(outp) v(outn) v(vss)

* SINGLE-BIN DFT OVER WHOLE PERIODS
* The last sample closes the window and would count one point twice, so it is left out.
let half_step = (time[1] - time[0]) / 2
let window = (time gt window_start - half_step) * (time lt window_stop - half_step)
let share = mean(window)
let phase = 2 * pi * spur_frequency * time
let differential = v(outp) - v(outn)
let common = (v(outp) + v(outn)) / 2
let spur_i = mean(window * differential * cos(phase)) / share
let spur_q = mean(window * differential * sin(phase)) / share
let vss_i = mean(window * v(vss) * cos(phase)) / share
let vss_q = mean(window * v(vss) * sin(phase)) / share
let cm_i = mean(window * common * cos(phase)) / share
let cm_q = mean(window * common * sin(phase)) / share
let spur_dbv = db(2 * sqrt(spur_i * spur_i + spur_q * spur_q))
let vss_dbv = db(2 * sqrt(vss_i * vss_i + vss_q * vss_q))
let cm_dbv = db(2 * sqrt(cm_i * cm_i + cm_q * cm_q))

echo "spur_dbv = $&spur_dbv"
echo "vss_dbv = $&vss_dbv"
echo "cm_dbv = $&cm_dbv"
.endc

.end
