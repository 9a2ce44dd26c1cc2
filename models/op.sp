lna model supply current

* SUPPLY
Vdd vboard 0 {vdd}
Cboard vboard 0 {board_decoupling}
Rlead vboard lead {lead_resistance}
Llead lead vdd {lead_inductance}

* POWER-DOWN
Vpd pd 0 0

* DEVICE UNDER TEST
Xdut inp inn ep en outp outn vdd vss pd lna

* DIE GROUND
Lvss vss wvss {ground_inductance}
Rvss wvss 0 {ground_resistance}

* EMITTER BONDWIRES
Lwep ep wep {emitter_bondwire}
Rwep wep 0 {emitter_bondwire_loss}
Lwen en wen {emitter_bondwire}
Rwen wen 0 {emitter_bondwire_loss}

* The op_pd bench asserts PD at 1.2 V, and the second point does the same.
.control
op
let idd_ma = -1000 * i(Vdd)
echo "idd_ma = $&idd_ma"

alter Vpd dc = 1.2
op
let idd_pd_ua = -1e6 * i(Vdd)
echo "idd_pd_ua = $&idd_pd_ua"
.endc

.end
