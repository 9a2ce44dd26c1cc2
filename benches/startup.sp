lna start-up

* TIMING
* Two long runs of one length. The first ramps the supply with PD low, asserts PD at
* power_down_start and releases it power_down_length later. The second ramps the supply with PD
* held high and releases it at the same time as the first. Each settling window is twice the
* 10 us limit, and the time step is a fixed count of the whole interval. That step of 2.5 ns
* steps over the kick that an edge of PD gives in a few ns, so two short runs follow (edge = 1
* and 2): each starts from the settled state, with the supply on, and takes one edge of PD at a
* largest step of edge_step.
.param ramp_time = 1u
.param power_down_start = 21u
.param power_down_length = 10u
.param stop_time = 51u
.param step_count = 20400
.param active_current_floor = 0.3m
.param held = 0
.param edge = 0
.param edge_start = 20n
.param edge_stop = 200n
.param edge_step = 0.1n
.csparam ramp_time = {ramp_time}
.csparam power_down_start = {power_down_start}
.csparam power_down_length = {power_down_length}
.csparam time_step = {stop_time/step_count}
.csparam stop_time = {stop_time}
.csparam active_current_floor = {active_current_floor}
.csparam edge_stop = {edge_stop}
.csparam edge_step = {edge_step}

* SUPPLY
.if (edge == 0)
Vdd vboard 0 dc {vdd} pwl(0 0 {ramp_time} {vdd})
.else
Vdd vboard 0 dc {vdd}
.endif
Cboard vboard 0 {board_decoupling}
Rlead vboard lead {lead_resistance}
Llead lead vdd {lead_inductance}

* POWER-DOWN
* Every edge of PD takes 10 ns.
* held = 1 keeps PD high from the end of the ramp to the release. PD rises with the supply,
* because a step at the first point would pull every node of the PD domain from its initial 0 V.
.if (edge == 0)
Vpd pd 0 dc 0 pwl(0 0 {ramp_time} {1.2*held} {power_down_start} {1.2*held} {power_down_start + 10n} 1.2
+ {power_down_start + power_down_length} 1.2 {power_down_start + power_down_length + 10n} 0)
.elseif (edge == 1)
Vpd pd 0 dc 0 pwl(0 0 {edge_start} 0 {edge_start + 10n} 1.2)
.else
Vpd pd 0 dc 1.2 pwl(0 1.2 {edge_start} 1.2 {edge_start + 10n} 0)
.endif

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

* ACTIVE OPERATING POINT
* The operating point is found from the running state of the PTAT core, so that a core
* without start-up still has a known active current to be held to.
.nodeset v(xdut.xbias.mirror)=0.6 v(xdut.xbias.pair)=0.7 v(xdut.vbias)=0.85
* Under uic the transient starts from the nodesets where they are given, so .ic puts these
* nodes back at 0 V for the power-up. The short runs start from their operating point, which an
* .ic would hold.
.if (edge == 0)
.ic v(xdut.xbias.mirror)=0 v(xdut.xbias.pair)=0 v(xdut.vbias)=0
.endif

.control
op
let idd_active = -i(Vdd)
let ic_active = i(Vemitp)
set idd_active = "$&idd_active"
set ic_active = "$&ic_active"

* POWER-UP WITH PD LOW, PD ASSERTED, PD RELEASED
tran $&time_step $&stop_time 0 $&time_step uic

let idd = -i(Vdd)
let idd_active = $idd_active
let ic_active = $ic_active
let out = abs(idd - idd_active) - 0.05 * idd_active
let t_ramp = ramp_time
let t_release = power_down_start + power_down_length + 10n
let t_assert = power_down_start

* LAST EXIT FROM THE 5 % BAND
* Each window's last point outside the band, or 0 where it has none. A window whose last
* point is still outside never settled.
let ramp_window = (time ge t_ramp) * (time lt t_assert)
let release_window = time ge t_release
let outside = out gt 0
let last_ramp = vecmax(time * outside * ramp_window)
let last_release = vecmax(time * outside * release_window)
let end_ramp = vecmax(time * ramp_window)
let end_release = vecmax(time)
let settle_ramp_us = 0
let settle_release_us = 0
if last_ramp > t_ramp
  let settle_ramp_us = 1e6 * (last_ramp - t_ramp)
end
if last_release > t_release
  let settle_release_us = 1e6 * (last_release - t_release)
end
if last_ramp >= end_ramp
  let settle_ramp_us = 1000
end
if last_release >= end_release
  let settle_release_us = 1000
end
let idd_ma = 1000 * idd[length(idd) - 1]

* PEAKS OF EACH EVENT
let probe_window = time lt t_assert
.include ../build/probes.inc
let vce_peak_powerup_v = vce_max_v
let lv_vpeak_powerup_v = lv_vmax_v
let probe_window = (time ge t_assert) * (time lt t_release)
.include ../build/probes.inc
let vce_peak_assert_v = vce_max_v
let lv_vpeak_assert_v = lv_vmax_v
let probe_window = time ge t_release
.include ../build/probes.inc
let vce_peak_release_v = vce_max_v
let lv_vpeak_release_v = lv_vmax_v

* Vectors stay in the plot of their run, so the figures of the first run go into variables.
set settle_ramp_us = "$&settle_ramp_us"
set settle_release_us = "$&settle_release_us"
set idd_ma = "$&idd_ma"
set vce_peak_powerup_v = "$&vce_peak_powerup_v"
set lv_vpeak_powerup_v = "$&lv_vpeak_powerup_v"
set vce_peak_assert_v = "$&vce_peak_assert_v"
set lv_vpeak_assert_v = "$&lv_vpeak_assert_v"
set vce_peak_release_v = "$&vce_peak_release_v"
set lv_vpeak_release_v = "$&lv_vpeak_release_v"

* POWER-UP WITH PD HELD HIGH, PD RELEASED
alterparam held = 1
reset
tran $&time_step $&stop_time 0 $&time_step uic

let idd_active = $idd_active
let ic_active = $ic_active
let t_release = power_down_start + power_down_length + 10n
let settle_ramp_us = $settle_ramp_us
let settle_release_us = $settle_release_us
let idd_ma = $idd_ma
let idd_op_ma = 1000 * idd_active
let vce_peak_powerup_v = $vce_peak_powerup_v
let lv_vpeak_powerup_v = $lv_vpeak_powerup_v
let vce_peak_assert_v = $vce_peak_assert_v
let lv_vpeak_assert_v = $lv_vpeak_assert_v
let vce_peak_release_v = $vce_peak_release_v
let lv_vpeak_release_v = $lv_vpeak_release_v
let idd = -i(Vdd)
let out = abs(idd - idd_active) - 0.05 * idd_active
let outside = out gt 0
let last_held = vecmax(time * outside * (time ge t_release))
let settle_held_us = 0
if last_held > t_release
  let settle_held_us = 1e6 * (last_held - t_release)
end
if last_held >= vecmax(time)
  let settle_held_us = 1000
end
let probe_window = time lt t_release
.include ../build/probes.inc
let vce_peak_held_v = vce_max_v
let lv_vpeak_held_v = lv_vmax_v
let probe_window = time ge t_release
.include ../build/probes.inc
if vce_max_v > vce_peak_release_v
  let vce_peak_release_v = vce_max_v
end
if lv_vmax_v > lv_vpeak_release_v
  let lv_vpeak_release_v = lv_vmax_v
end

* SETTLING, THE WORST OF THE THREE WINDOWS
if ic_active < active_current_floor
  let settle_ramp_us = 1000
  let settle_release_us = 1000
  let settle_held_us = 1000
end
let settle_us = settle_release_us
if settle_ramp_us > settle_us
  let settle_us = settle_ramp_us
end
if settle_held_us > settle_us
  let settle_us = settle_held_us
end

* The figures of the long runs go into variables, as those of the first run did.
set settle_ramp_us = "$&settle_ramp_us"
set settle_release_us = "$&settle_release_us"
set settle_held_us = "$&settle_held_us"
set settle_us = "$&settle_us"
set idd_ma = "$&idd_ma"
set idd_op_ma = "$&idd_op_ma"
set vce_peak_powerup_v = "$&vce_peak_powerup_v"
set vce_peak_held_v = "$&vce_peak_held_v"
set vce_peak_assert_v = "$&vce_peak_assert_v"
set vce_peak_release_v = "$&vce_peak_release_v"
set lv_vpeak_powerup_v = "$&lv_vpeak_powerup_v"
set lv_vpeak_held_v = "$&lv_vpeak_held_v"
set lv_vpeak_assert_v = "$&lv_vpeak_assert_v"
set lv_vpeak_release_v = "$&lv_vpeak_release_v"

* PD ASSERTED FROM THE ACTIVE OPERATING POINT
* reset puts the method back to that of the deck, so each short run sets Gear order 2 again.
alterparam edge = 1
reset
option method=gear maxord=2
tran $&edge_step $&edge_stop 0 $&edge_step
let probe_window = time ge 0
.include ../build/probes.inc
set vce_peak_assert_edge_v = "$&vce_max_v"
set lv_vpeak_assert_edge_v = "$&lv_vmax_v"

* PD RELEASED FROM THE POWER-DOWN OPERATING POINT
alterparam edge = 2
reset
option method=gear maxord=2
tran $&edge_step $&edge_stop 0 $&edge_step
let probe_window = time ge 0
.include ../build/probes.inc
let vce_peak_release_edge_v = vce_max_v
let lv_vpeak_release_edge_v = lv_vmax_v
let vce_peak_assert_edge_v = $vce_peak_assert_edge_v
let lv_vpeak_assert_edge_v = $lv_vpeak_assert_edge_v
let settle_ramp_us = $settle_ramp_us
let settle_release_us = $settle_release_us
let settle_held_us = $settle_held_us
let settle_us = $settle_us
let idd_ma = $idd_ma
let idd_op_ma = $idd_op_ma
let vce_peak_powerup_v = $vce_peak_powerup_v
let vce_peak_held_v = $vce_peak_held_v
let vce_peak_assert_v = $vce_peak_assert_v
let vce_peak_release_v = $vce_peak_release_v
let lv_vpeak_powerup_v = $lv_vpeak_powerup_v
let lv_vpeak_held_v = $lv_vpeak_held_v
let lv_vpeak_assert_v = $lv_vpeak_assert_v
let lv_vpeak_release_v = $lv_vpeak_release_v

* WORST OF THE SIX WINDOWS
* The four events, with the assertion and the release again at the fine step of the short runs.
let vce_peak_v = vce_peak_powerup_v
if vce_peak_held_v > vce_peak_v
  let vce_peak_v = vce_peak_held_v
end
if vce_peak_assert_v > vce_peak_v
  let vce_peak_v = vce_peak_assert_v
end
if vce_peak_release_v > vce_peak_v
  let vce_peak_v = vce_peak_release_v
end
if vce_peak_assert_edge_v > vce_peak_v
  let vce_peak_v = vce_peak_assert_edge_v
end
if vce_peak_release_edge_v > vce_peak_v
  let vce_peak_v = vce_peak_release_edge_v
end
let lv_vpeak_v = lv_vpeak_powerup_v
if lv_vpeak_held_v > lv_vpeak_v
  let lv_vpeak_v = lv_vpeak_held_v
end
if lv_vpeak_assert_v > lv_vpeak_v
  let lv_vpeak_v = lv_vpeak_assert_v
end
if lv_vpeak_release_v > lv_vpeak_v
  let lv_vpeak_v = lv_vpeak_release_v
end
if lv_vpeak_assert_edge_v > lv_vpeak_v
  let lv_vpeak_v = lv_vpeak_assert_edge_v
end
if lv_vpeak_release_edge_v > lv_vpeak_v
  let lv_vpeak_v = lv_vpeak_release_edge_v
end

echo "settle_ramp_us = $&settle_ramp_us"
echo "settle_release_us = $&settle_release_us"
echo "settle_held_us = $&settle_held_us"
echo "settle_us = $&settle_us"
echo "idd_ma = $&idd_ma"
echo "idd_op_ma = $&idd_op_ma"
echo "vce_peak_powerup_v = $&vce_peak_powerup_v"
echo "vce_peak_held_v = $&vce_peak_held_v"
echo "vce_peak_assert_v = $&vce_peak_assert_v"
echo "vce_peak_release_v = $&vce_peak_release_v"
echo "vce_peak_assert_edge_v = $&vce_peak_assert_edge_v"
echo "vce_peak_release_edge_v = $&vce_peak_release_edge_v"
echo "vce_peak_v = $&vce_peak_v"
echo "lv_vpeak_powerup_v = $&lv_vpeak_powerup_v"
echo "lv_vpeak_held_v = $&lv_vpeak_held_v"
echo "lv_vpeak_assert_v = $&lv_vpeak_assert_v"
echo "lv_vpeak_release_v = $&lv_vpeak_release_v"
echo "lv_vpeak_assert_edge_v = $&lv_vpeak_assert_edge_v"
echo "lv_vpeak_release_edge_v = $&lv_vpeak_release_edge_v"
echo "lv_vpeak_v = $&lv_vpeak_v"
.endc

.end
