* lna two-tone third-order intercept at f0
* The title is a comment, so that the test decks of tests/cases can include this deck.

* TONES
* Available power of each tone from the 50 ohm source. At -50 dBm the products lie 69 dB to
* 83 dB under the tones and more than 40 dB over the floor of the run, and the tones lie at
* least 34 dB under the intercept. From -56 dBm to -44 dBm the lower IM3 rises 2.98 dB to
* 3.00 dB for each dB of input at tt and at slow_cold_hbt_bcs.
.param tone_dbm = -50
.param tone_peak = {sqrt(8*source_resistance*1m)*pow(10,tone_dbm/20)}
.param tone_spacing = 5meg

* TIME
* The tones and their products lie on a grid of tone_spacing/2, so a window of 400 ns is whole
* periods of all of them. Two such windows are analysed, the second one beat (1/tone_spacing)
* after the first, and the run ends with the second. The settle only lets the input network
* ring out after the tones start, because the drift of the base bias is taken out of the bins
* (see DRIFT below).
.param settle_time = 100n
.param window = 400n
.param steps_per_period = 20

.csparam tone_peak = {tone_peak}
.csparam tone_spacing = {tone_spacing}
.csparam source_resistance = {source_resistance}
.csparam f0 = {f0}
.csparam window = {window}
.csparam settle_time = {settle_time}
.csparam beat = {1 / tone_spacing}
.csparam stop_time = {settle_time + 1 / tone_spacing + window}
.csparam time_step = {1 / (steps_per_period * f0)}

* SUPPLY
Vdd vboard 0 {vdd}
Cboard vboard 0 {board_decoupling}
Rlead vboard lead {lead_resistance}
Llead lead vdd {lead_inductance}

* POWER-DOWN LOW
Vpd pd 0 0

* SOURCE
Vlower src mid dc 0 sin(0 {tone_peak} {f0 - tone_spacing / 2})
Vupper mid 0 dc 0 sin(0 {tone_peak} {f0 + tone_spacing / 2})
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

* STEP CONTROL
* The large trtol keeps every step at the maximum, one grid step. A step that follows the
* local truncation error changes with the beat, and the interpolation onto the grid then
* puts a product of its own into the IM3 bins (0.6 dB of intercept at -50 dBm). A step of
* T/20 gives an intercept 0.15 dB above that of T/40 at tt in half the run time.
.options reltol = 1e-5 vntol = 1e-7 abstol = 1e-13 trtol = 1e4

* SOLVER
* The kit's spiceinit leaves ngspice on Sparse 1.3, which takes about eight times as long as KLU
* on the extracted netlist. On the earlier bench with one window the two agreed on every
* printed figure to 0.02 dB.
.options klu

.control
tran $&time_step $&stop_time $&settle_time $&time_step
linearize v(outp) v(outn) v(inp) v(inn)

* WINDOWS
* The grid holds both ends of the run, and the last point is dropped. Window A starts with
* the run and window B one beat later, and B ends with the run.
let grid = tone_spacing / 2
let tones_on_grid = f0 / grid
let beats = window * grid
let samples = window / time_step
let shift = beat / time_step
let whole = 1
if abs(tones_on_grid - floor(tones_on_grid + 0.5)) <= 1e-6
else
  let whole = 0
end
if abs(beats - floor(beats + 0.5)) <= 1e-6 and beats >= 0.5
else
  let whole = 0
end
if abs(samples - floor(samples + 0.5)) <= 1e-6
else
  let whole = 0
end
if abs(shift - floor(shift + 0.5)) <= 1e-6
else
  let whole = 0
end
let samples = floor(samples + 0.5)
let shift = floor(shift + 0.5)
if length(time) <> samples + shift + 1
  let whole = 0
end
let last = length(time) - 2
let t = time[0,last]
let out = v(outp)[0,last] - v(outn)[0,last]
let common = (v(inp)[0,last] + v(inn)[0,last]) / 2

* DRIFT
* The bias of the base settles with one time constant (130 ns at tt, 290 ns at
* slow_cold_hbt_bcs) after the tones start, and the gain follows it. Its leakage from the
* tones into bin k of window B is r times that of window A, with the sign (-1)^(k+1), where
* r is the decay over one beat. r is taken from the mean common-mode voltage of the inputs
* over three beats, and each bin of A is scaled and subtracted from B. A change of less
* than 10 nV in the first beat is no drift (r = 0), and r outside 0 to 0.8 gives no figure.
let first = mean(common[0,shift - 1])
let second = mean(common[shift,2 * shift - 1])
let third = mean(common[2 * shift,3 * shift - 1])
let drift_ratio = 0
if abs(second - first) >= 1e-8
  let drift_ratio = (third - second) / (second - first)
end
let drift_valid = 0
if drift_ratio >= 0 and drift_ratio <= 0.8
  let drift_valid = 1
end
let out_a = out[0,samples - 1]
let out_b = out[shift,shift + samples - 1]
let t_a = t[0,samples - 1]
let t_b = t[shift,shift + samples - 1]

* SINGLE-BIN DFT
* Levels in dBV rms of the differential output, with the phase taken from the absolute
* time. The bins at f0 and f0 -/+ 2 grid steps hold no product of any order, so what they
* hold is the floor of the run, scaled like the products by 1/(1 - r).
let offsets = vector(7)
let offsets[0] = -1
let offsets[1] = 1
let offsets[2] = -3
let offsets[3] = 3
let offsets[4] = -2
let offsets[5] = 0
let offsets[6] = 2
let levels = vector(7)
let power = vector(7)
let bin = 0
while bin < 7
  let sign = 1
  if bin >= 4
    let sign = -1
  end
  let phase_a = 2 * pi * (f0 + offsets[bin] * grid) * t_a
  let phase_b = 2 * pi * (f0 + offsets[bin] * grid) * t_b
  let in_phase = 2 * (mean(out_b * cos(phase_b)) - sign * drift_ratio * mean(out_a * cos(phase_a))) / (1 - drift_ratio)
  let quadrature = 2 * (mean(out_b * sin(phase_b)) - sign * drift_ratio * mean(out_a * sin(phase_a))) / (1 - drift_ratio)
  let power[bin] = (in_phase * in_phase + quadrature * quadrature) / 2
  let levels[bin] = 10 * log10(power[bin])
  let bin = bin + 1
end

* INTERCEPT
* Fundamental and IM3 are each the mean in dB of the lower and the upper side.
let pin_dbm = 10 * log10(tone_peak * tone_peak / (8 * source_resistance) / 1e-3)
let fund_lower_dbv = levels[0]
let fund_upper_dbv = levels[1]
let im3_lower_dbv = levels[2]
let im3_upper_dbv = levels[3]
let floor_dbv = 10 * log10(power[4] + power[5] + power[6])
let fund_dbv = (fund_lower_dbv + fund_upper_dbv) / 2
let im3_dbv = (im3_lower_dbv + im3_upper_dbv) / 2
let im3_dbc = im3_dbv - fund_dbv
let im3_margin_db = im3_dbv - floor_dbv
let iip3_dbm = pin_dbm - im3_dbc / 2

echo "pin_dbm = $&pin_dbm"
echo "drift_ratio = $&drift_ratio"
echo "fund_lower_dbv = $&fund_lower_dbv"
echo "fund_upper_dbv = $&fund_upper_dbv"
echo "im3_lower_dbv = $&im3_lower_dbv"
echo "im3_upper_dbv = $&im3_upper_dbv"
echo "floor_dbv = $&floor_dbv"
echo "im3_dbc = $&im3_dbc"
echo "im3_margin_db = $&im3_margin_db"

* An intercept from a window of broken periods, from a drift that is not one decay, or
* from products less than 20 dB over the floor, is not printed, so the row has no value.
if whole = 0
  echo "iip3: the windows are not a whole number of periods of the tones and the grid"
else
  if drift_valid = 0
    echo "iip3: the drift of the inputs is not one decay (see drift_ratio)"
  else
    if im3_margin_db >= 20
      echo "iip3_dbm = $&iip3_dbm"
    else
      echo "iip3: IM3 is less than 20 dB over the floor"
    end
  end
end
.endc

.end
