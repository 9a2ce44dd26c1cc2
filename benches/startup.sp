lna start-up

* TIMING
* The supply ramps over tramp, PD is asserted at tpd for tpd_len, and each settling window
* is twice the 10 us limit. The step is a count of the whole interval.
.param tramp = 1u
.param tpd = 21u
.param tpd_len = 10u
.param tstop = 51u
.param nstep = 20400
.param ic_floor = 0.3m
.csparam tramp = {tramp}
.csparam tpd = {tpd}
.csparam tpd_len = {tpd_len}
.csparam tstep = {tstop/nstep}
.csparam tstop = {tstop}
.csparam ic_floor = {ic_floor}

* SUPPLY
Vdd vboard 0 dc {vdd} pwl(0 0 {tramp} {vdd})
Cboard vboard 0 {csup}
Rlead vboard lead {rsup}
Llead lead vdd {lsup}

* POWER-DOWN PULSE
Vpd pd 0 dc 0 pwl(0 0 {tpd} 0 {tpd + 10n} 1.2 {tpd + tpd_len} 1.2 {tpd + tpd_len + 10n} 0)

* SOURCE AND BALUN
Vsrc src 0 0
Rsrc src pri {rs}
Ebalp balp 0 pri 0 {nbal/2}
Vbalp balp secp 0
Ebaln baln 0 pri 0 {-nbal/2}
Vbaln baln secn 0
Fbalp pri 0 Vbalp {nbal/2}
Fbaln pri 0 Vbaln {-nbal/2}

* INPUT NETWORK, POSITIVE HALF
* The DC blocks charge through Rb, so they set the start-up of the base bias.
Cdcp secp dcp {cdc}
Rdcp dcp lbp {rdc}
Llbp lbp rlbp {lb}
Rlbp rlbp wip {rlb}
Lwip wip rwip {lbwi}
Rwip rwip inp {rbwi}
Cpp inp rcpp {cp}
Rcpp rcpp 0 {rcp}

* INPUT NETWORK, NEGATIVE HALF
Cdcn secn dcn {cdc}
Rdcn dcn lbn {rdc}
Llbn lbn rlbn {lb}
Rlbn rlbn win {rlb}
Lwin win rwin {lbwi}
Rwin rwin inn {rbwi}
Cpn inn rcpn {cp}
Rcpn rcpn 0 {rcp}

* DEVICE UNDER TEST
Xdut inp inn ep en outp outn vdd 0 pd lna

* EMITTER BONDWIRES
Lwep ep wep {lbwe}
Rwep wep emitp {rbwe}
Vemitp emitp 0 0
Lwen en wen {lbwe}
Rwen wen 0 {rbwe}

* MIXER LOAD
Cpinp outp 0 {cpin}
Cmixp outp mixp {cmix}
Rmixp mixp 0 {rmix}
Cpinn outn 0 {cpin}
Cmixn outn mixn {cmix}
Rmixn mixn 0 {rmix}

* ACTIVE OPERATING POINT
* The operating point is found from the running state of the PTAT core, so that a core
* without start-up still has a known active current to be held to.
.nodeset v(xdut.xbias.mirror)=0.6 v(xdut.xbias.pair)=0.7 v(xdut.vbias)=0.85

.control
op
let idd_active = -i(Vdd)
let ic_active = i(Vemitp)
set idd_active = "$&idd_active"
set ic_active = "$&ic_active"

tran $&tstep $&tstop 0 $&tstep uic

let idd = -i(Vdd)
let idd_active = $idd_active
let ic_active = $ic_active
let out = abs(idd - idd_active) - 0.05 * idd_active
let t_ramp = tramp
let t_release = tpd + tpd_len + 10n
let t_assert = tpd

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
if ic_active < ic_floor
  let settle_ramp_us = 1000
  let settle_release_us = 1000
end
let settle_us = settle_release_us
if settle_ramp_us > settle_us
  let settle_us = settle_ramp_us
end
let idd_ma = 1000 * idd[length(idd) - 1]
let idd_op_ma = 1000 * idd_active

echo "settle_ramp_us = $&settle_ramp_us"
echo "settle_release_us = $&settle_release_us"
echo "settle_us = $&settle_us"
echo "idd_ma = $&idd_ma"
echo "idd_op_ma = $&idd_op_ma"
.endc

.end
