lna operating point

* SUPPLY
Vdd vboard 0 {vdd}
Cboard vboard 0 {board_decoupling}
Rlead vboard lead {lead_resistance}
Llead lead vdd {lead_inductance}

* POWER-DOWN LOW
Vpd pd 0 0

* DEVICE UNDER TEST
* The node names of this line are those of build/probes.inc.
Xdut inp inn ep en outp outn vdd vss pd lna

* DIE GROUND
* The middle node of the bondwire must not be called gnd, because ngspice takes that name for node 0.
Lvss vss wvss {ground_inductance}
Rvss wvss 0 {ground_resistance}

* EMITTER BONDWIRES
* Vemitp carries the emitter current of the positive Q1 half.
Lwep ep wep {emitter_bondwire}
Rwep wep emitp {emitter_bondwire_loss}
Vemitp emitp 0 0
Lwen en wen {emitter_bondwire}
Rwen wen 0 {emitter_bondwire_loss}

* GAUGES
* One segment of the base feed and a copy of the PTAT resistor, at the corner's sheet
* resistance, so that the base current of Q1 and the PTAT current follow from node voltages.
Vfeed feed 0 1
Xfeed feed 0 0 rppd w={base_feed_width} l={base_feed_length} b=0
Vptat ptat 0 1
Xptat ptat 0 0 rppd w={ptat_width} l={ptat_length} b=0

.csparam base_feed_segments = {base_feed_segments}
.csparam mirror_ratio = {mirror_ratio}

.control
op

let probe_window = 1
.include ../build/probes.inc

* CURRENTS
let rb = -base_feed_segments / i(Vfeed)
let ib_q1 = (v(xdut.vbias) - v(inp)) / rb
let idd_ma = -1000 * i(Vdd)
let ic_q1_ma = 1000 * (i(Vemitp) - ib_q1)
let iptat = (v(xdut.xbias.emitter) - v(vss)) * (-i(Vptat))
let mirror_error_pct = 100 * (ic_q1_ma / (1000 * mirror_ratio * iptat) - 1)
let beta_q1 = ic_q1_ma / (1000 * ib_q1)
let iptat_ua = 1e6 * iptat

* NODES OF THE BIAS BLOCK
let vcas_v = v(xdut.vcas)
let vbias_v = v(xdut.vbias)
let vl_v = v(xdut.xbias.vl)
let mid_v = v(xdut.xcore.midp)
let stack_v = v(xdut.xbias.stack2)
let rail_base_v = v(xdut.xbias.rail_base)
let collector_v = v(xdut.xbias.collector)
let foot_v = v(xdut.xbias.foot)
let tap_v = v(xdut.xbias.tap)
let trim_v = v(xdut.xbias.trim)
let delta_vbe_mv = 1000 * (v(xdut.xbias.emitter) - v(vss))

* COLLECTOR VOLTAGES OF THE POSITIVE HALF
let vce_q1_v = v(xdut.xcore.midp) - v(ep)
let vce_q2_v = v(outp) - v(xdut.xcore.midp)

echo "vce_max_v = $&vce_max_v"
echo "idd_ma = $&idd_ma"
echo "lv_vmax_v = $&lv_vmax_v"
echo "ic_q1_ma = $&ic_q1_ma"
echo "mirror_error_pct = $&mirror_error_pct"
echo "beta_q1 = $&beta_q1"
echo "iptat_ua = $&iptat_ua"
echo "vcas_v = $&vcas_v"
echo "vbias_v = $&vbias_v"
echo "vl_v = $&vl_v"
echo "mid_v = $&mid_v"
echo "stack_v = $&stack_v"
echo "rail_base_v = $&rail_base_v"
echo "collector_v = $&collector_v"
echo "foot_v = $&foot_v"
echo "tap_v = $&tap_v"
echo "trim_v = $&trim_v"
echo "delta_vbe_mv = $&delta_vbe_mv"
echo "vce_q1_v = $&vce_q1_v"
echo "vce_q2_v = $&vce_q2_v"
.endc

.end
