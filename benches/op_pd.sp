lna operating point in power-down

* SUPPLY
Vdd vboard 0 {vdd}
Cboard vboard 0 {board_decoupling}
Rlead vboard lead {lead_resistance}
Llead lead vdd {lead_inductance}

* POWER-DOWN ASSERTED
Vpd pd 0 1.2

* DEVICE UNDER TEST
* The node names of this line are those of build/probes.inc.
Xdut inp inn ep en outp outn vdd vss pd lna

* DIE GROUND
* The middle node of the bondwire must not be called gnd, because ngspice takes that name for node 0.
Lvss vss wvss {ground_inductance}
Rvss wvss 0 {ground_resistance}

* EMITTER BONDWIRES
Lwep ep wep {emitter_bondwire}
Rwep wep 0 {emitter_bondwire_loss}
Lwen en wen {emitter_bondwire}
Rwen wen 0 {emitter_bondwire_loss}

.control
op

let probe_window = 1
.include ../build/probes.inc

let idd_ua = -1e6 * i(Vdd)
let vcas_v = v(xdut.vcas)
let vbias_v = v(xdut.vbias)
let vl_v = v(xdut.xbias.vl)
let mid_v = v(xdut.xcore.midp)
let rail_base_v = v(xdut.xbias.rail_base)
let collector_v = v(xdut.xbias.collector)

echo "vce_max_v = $&vce_max_v"
echo "lv_vmax_v = $&lv_vmax_v"
echo "idd_ua = $&idd_ua"
echo "vcas_v = $&vcas_v"
echo "vbias_v = $&vbias_v"
echo "vl_v = $&vl_v"
echo "mid_v = $&mid_v"
echo "rail_base_v = $&rail_base_v"
echo "collector_v = $&collector_v"
.endc

.end
