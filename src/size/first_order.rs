use crate::sizing::{self, decibels, Match};
use crate::spec::Spec;

use super::{Choice, Chosen, Half};

pub struct Exact {
    pub matched: Match,
    pub input_resistance: f64,
    pub balun_ratio: f64,
}

pub(super) fn step_first_order(
    spec: &Spec,
    chosen: &Chosen,
    typical: usize,
    choice: &Choice,
    print: &mut dyn FnMut(&str),
) -> Result<Exact, String> {
    let Half { device, collector, around, .. } = chosen.halves[typical];
    let exact = sizing::solve_match(&device, &collector, &around, choice.resistance).map_err(|error| error.0)?;
    let result = sizing::performance(&device, &collector, &around, &exact);
    let first = sizing::first_order(&device, &collector, &around, choice.resistance, &exact, spec.source_resistance);
    let bondwire = spec.bondwire_per_meter * spec.input_bondwire_length;
    print(&format!(
        "step 6: the match of {:.1} ohm at tt, exact against first order (before the centring)",
        choice.resistance
    ));
    print(&format!(
        "  device: gm = {:.2} mS, rbb = {:.2} ohm, Cbe = {:.1} fF, Cbc = {:.1} fF, beta = {:.0}, fT = gm/(2 pi Cbe) = {:.1} GHz",
        device.gm * 1e3,
        device.rbb,
        device.cpi * 1e15,
        device.cmu * 1e15,
        chosen.point.beta,
        device.gm / device.cpi / (2.0 * std::f64::consts::PI) / 1e9
    ));
    print(&format!(
        "  Cp with Miller = Cp + Cbc (1 + gm1/gm2) = {:.1} fF, k = 1 + Cp/Cbe = {:.2}, wT = gm/Cbe = {:.3e} rad/s",
        first.pad_with_miller * 1e15,
        first.k,
        first.omega_t
    ));
    let row = |name: &str, equation: &str, exact: f64, first: f64, unit: &str| {
        format!(
            "  {name:<22} {equation:<38} exact {exact:>9.3} {unit:<4} first order {first:>9.3} {unit:<4} ({:+.1} %)",
            (first / exact - 1.0) * 100.0
        )
    };
    print(&row("Le", "Rin k^2 / wT", exact.emitter * 1e9, first.emitter * 1e9, "nH"));
    print(&row("Lb with the bondwire", "1/(w0^2 (Cbe + Cp)) - Le", (exact.base + bondwire) * 1e9, first.base_total * 1e9, "nH"));
    print(&row("Rin", "wT Le / k^2", result.input.re, first.input_resistance, "ohm"));
    print(&row("Gm", "k / (2 w0 Le)", result.transconductance.norm() * 1e3, first.transconductance * 1e3, "mS"));
    print(&row("NF", "unpackaged at the base-node Rs", decibels(result.noise_factor), decibels(first.noise_factor), "dB"));
    let balun = (2.0 * choice.resistance / spec.source_resistance).sqrt();
    print(&row("balun ratio n", "sqrt(2 Rin / R0)", balun, first.balun_ratio, ""));
    let centred = sizing::performance(&device, &collector, &around, &choice.matched);
    print(&format!(
        "  centred: Le = {:.3} nH, Lb = {:.2} nH, Zin = {:.2} {:+.2}j ohm, NF = {:.3} dB; noise of each part against the source's:",
        choice.matched.emitter * 1e9,
        choice.matched.base * 1e9,
        centred.input.re,
        centred.input.im,
        choice.noise_db
    ));
    for (label, share) in &centred.noise {
        print(&format!("    {label:<18} {share:.4}"));
    }
    Ok(Exact { matched: exact, input_resistance: result.input.re, balun_ratio: balun })
}
