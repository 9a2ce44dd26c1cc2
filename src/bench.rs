use std::fmt::Write;

use crate::design::Design;
use crate::spec::Spec;
use crate::units::spice;

struct Param {
    name: &'static str,
    value: f64,
    about: String,
}

fn params(spec: &Spec, design: &Design) -> Vec<Param> {
    let omega = spec.omega();
    let series_loss = |inductance: f64, q: f64| omega * inductance / q;
    let input_bondwire = spec.bondwire_per_meter * spec.input_bondwire_length;
    let emitter_bondwire = spec.bondwire_per_meter * design.emitter_bondwire_length;
    let replica_ratio = design.input_emitters() as f64 / design.replica_nx as f64;
    let mut list = Vec::new();
    let mut add = |name, value, about: String| list.push(Param { name, value, about });

    // BAND AND SOURCE
    add("f0", spec.frequency, "centre frequency".into());
    add("rs", spec.source_resistance, "source, single ended".into());
    add("nbal", design.balun_ratio, "ideal balun, whole secondary to primary".into());

    // INPUT NETWORK, EACH HALF
    add("cdc", spec.dc_block.value, "series DC block".into());
    add("rdc", 1.0 / (omega * spec.dc_block.value * spec.dc_block.q), format!("its series loss, Q = {}", spec.dc_block.q));
    add("lb", design.base_inductor, "external base inductor".into());
    add("rlb", series_loss(design.base_inductor, spec.base_inductor_q), format!("its series loss, Q = {}", spec.base_inductor_q));
    add("lbwi", input_bondwire, "input bondwire".into());
    add("rbwi", series_loss(input_bondwire, spec.bondwire_q), format!("its series loss, Q = {}", spec.bondwire_q));
    add("cp", design.pad_capacitance, "pad and package capacitance that the sizes were solved for".into());
    // in series, because a resistor from the pin to ground would load the base bias through Rb
    add("rcp", 1.0 / (omega * design.pad_capacitance * spec.pad_capacitance.q), format!("its series loss, Q = {}", spec.pad_capacitance.q));
    add("lbwe", emitter_bondwire, "emitter bondwire, the degeneration Le".into());
    add("rbwe", series_loss(emitter_bondwire, spec.bondwire_q), format!("its series loss, Q = {}", spec.bondwire_q));

    // MIXER LOAD, EACH OUTPUT
    add("cpin", spec.mixer_shunt, "at the output pin".into());
    add("cmix", spec.mixer_coupling, "coupling into the mixer".into());
    add("rmix", spec.mixer_resistance, "mixer input".into());

    // SUPPLY
    add("csup", spec.board_capacitance, "board decoupling".into());
    add("rsup", spec.lead_resistance, "package lead".into());
    add("lsup", spec.lead_inductance, "package lead".into());

    // SUBSTRATE AND GROUND NETWORK
    add("rsub", spec.substrate_resistance, "tone into VSS".into());
    add("csub", spec.substrate_capacitance, "tone into VSS".into());
    add("lgnd", spec.ground_inductance, "VSS bondwire to board ground".into());
    add("rgnd", spec.ground_resistance, "VSS bondwire to board ground".into());

    // BIAS STAND-IN
    add("rcash", design.divider_resistance * (1.0 - design.vcas_fraction), "VCAS divider, upper resistor".into());
    add("rcasl", design.divider_resistance * design.vcas_fraction, "VCAS divider, lower resistor".into());
    add("iref", design.collector_current / replica_ratio, "replica collector current".into());
    add("nxref", design.replica_nx as f64, "replica emitter count".into());
    add("rbw", design.base_feed.w, "replica base feed, rppd width".into());
    add(
        "rrefl",
        design.replica_feed_length,
        format!("replica base feed, rppd length, {replica_ratio} times the resistance of one half's base feed"),
    );
    add("rrefr", design.replica_feed_resistance, "that feed's resistance at tt, for the PTAT scale of iref".into());
    list
}

pub fn write(spec: &Spec, design: &Design) -> String {
    let mut text = String::new();
    let _ = writeln!(text, "* bench parameters, written by yelmatch emit from specs/gnss_l1.toml and design/gnss_l1.toml");
    for param in params(spec, design) {
        let value = if param.name == "nxref" { format!("{}", param.value) } else { spice(param.value) };
        let _ = writeln!(text, "* {}", param.about);
        let _ = writeln!(text, ".param {} = {}", param.name, value);
    }
    text
}
