use std::fmt::Write;

use crate::design::Design;
use crate::netlist::{self, Kind};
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
    let mut list = Vec::new();
    let mut add = |name, value, about: String| list.push(Param { name, value, about });

    // BAND AND SOURCE
    add("f0", spec.frequency, "centre frequency".into());
    add("source_resistance", spec.source_resistance, "source, single ended".into());
    add("balun_ratio", design.balun_ratio, "ideal balun, whole secondary to primary".into());

    // INPUT NETWORK, EACH HALF
    add("dc_block", spec.dc_block.value, "series DC block".into());
    add("dc_block_loss", 1.0 / (omega * spec.dc_block.value * spec.dc_block.q), format!("its series loss, Q = {}", spec.dc_block.q));
    add("base_inductor", design.base_inductor, "external base inductor".into());
    add("base_inductor_loss", series_loss(design.base_inductor, spec.base_inductor_q), format!("its series loss, Q = {}", spec.base_inductor_q));
    add("input_bondwire", input_bondwire, "input bondwire".into());
    add("input_bondwire_loss", series_loss(input_bondwire, spec.bondwire_q), format!("its series loss, Q = {}", spec.bondwire_q));
    add("pad_capacitance", design.pad_capacitance, "pad and package capacitance that the sizes were solved for".into());
    // in series, because a resistor from the pin to ground would load the base bias through Rb
    add("pad_capacitance_loss", 1.0 / (omega * design.pad_capacitance * spec.pad_capacitance.q), format!("its series loss, Q = {}", spec.pad_capacitance.q));
    add("emitter_bondwire", emitter_bondwire, "emitter bondwire, the degeneration Le".into());
    add("emitter_bondwire_loss", series_loss(emitter_bondwire, spec.bondwire_q), format!("its series loss, Q = {}", spec.bondwire_q));

    // MIXER LOAD, EACH OUTPUT
    add("mixer_shunt", spec.mixer_shunt, "at the output pin".into());
    add("mixer_coupling", spec.mixer_coupling, "coupling into the mixer".into());
    add("mixer_resistance", spec.mixer_resistance, "mixer input".into());

    // SUPPLY
    add("board_decoupling", spec.board_capacitance, "board decoupling".into());
    add("lead_resistance", spec.lead_resistance, "package lead".into());
    add("lead_inductance", spec.lead_inductance, "package lead".into());

    // SUBSTRATE AND GROUND NETWORK
    add("substrate_resistance", spec.substrate_resistance, "tone into VSS".into());
    add("substrate_capacitance", spec.substrate_capacitance, "tone into VSS".into());
    add("ground_inductance", spec.ground_inductance, "VSS bondwire to board ground".into());
    add("ground_resistance", spec.ground_resistance, "VSS bondwire to board ground".into());

    // GAUGES OF THE OP BENCH
    add("base_feed_width", design.base_feed.w, "base feed segment, rppd width".into());
    add("base_feed_length", design.base_feed.l, "base feed segment, rppd length".into());
    add("base_feed_segments", design.base_feed_segments as f64, "base feed segments in series, each half".into());
    add("ptat_width", design.bias.ptat_width, "PTAT resistor, rppd width".into());
    add("ptat_length", design.bias.ptat_length, "PTAT resistor, rppd length".into());
    add(
        "mirror_ratio",
        design.input_emitters() as f64 / design.replica_nx as f64 * design.bias.mirror_ratio(),
        "IC1 over the current of one PTAT branch: emitter ratio of Q1 to the replica times the PMOS mirror ratio".into(),
    );
    list
}

/// The parameters that every bench reads. `source` names the spec and design files they come from.
pub fn write(spec: &Spec, design: &Design, source: &str) -> String {
    let mut text = String::new();
    let _ = writeln!(text, "* bench parameters, written by yelmatch emit from {source}");
    for param in params(spec, design) {
        let value = if ["base_feed_segments", "mirror_ratio"].contains(&param.name) { format!("{}", param.value) } else { spice(param.value) };
        let _ = writeln!(text, "* {}", param.about);
        let _ = writeln!(text, ".param {} = {}", param.name, value);
    }
    text
}

/// The lna ports as the benches connect them: Xdut inp inn ep en outp outn vdd vss pd lna.
fn bench_node(port: &str) -> Option<&'static str> {
    Some(match port {
        "INP" => "v(inp)",
        "INN" => "v(inn)",
        "EP" => "v(ep)",
        "EN" => "v(en)",
        "OUTP" => "v(outp)",
        "OUTN" => "v(outn)",
        "VDD" => "v(vdd)",
        "VSS" => "v(vss)",
        "PD" => "v(pd)",
        _ => return None,
    })
}

/// The bench's name of a net of lna_core or lna_bias inside Xdut. Both are instantiated with
/// their ports on top-level nets of the same names.
fn probe(instance: &str, ports: &[&str], net: &str) -> String {
    if !ports.contains(&net) {
        return format!("v(xdut.{}.{})", instance.to_lowercase(), net.to_lowercase());
    }
    bench_node(net).map(str::to_string).unwrap_or_else(|| format!("v(xdut.{})", net.to_lowercase()))
}

/// Control lines that the op, op_pd and startup benches include: vce_max_v over every npn13G2 of
/// lna and lv_vmax_v over every pair of terminals of every sg13_lv device, bulk included, each the
/// largest over the points where the bench's vector probe_window is 1.
pub fn probes(design: &Design, source: &str) -> Result<String, String> {
    let cells = [
        (netlist::CORE_INSTANCE, &netlist::PORTS[..], netlist::core(design)),
        (netlist::BIAS_INSTANCE, &netlist::BIAS_PORTS[..], netlist::bias(design)),
    ];
    let mut collector_emitter: Vec<(String, String)> = Vec::new();
    let mut terminals: Vec<(String, String)> = Vec::new();
    for (instance, ports, devices) in &cells {
        let node = |net: &str| probe(instance, ports, net);
        for device in devices {
            match &device.kind {
                Kind::Npn { .. } => {
                    let pair = (node(&device.nets[0]), node(&device.nets[2]));
                    if !collector_emitter.contains(&pair) {
                        collector_emitter.push(pair);
                    }
                }
                Kind::Mos { .. } => {
                    let mut nodes: Vec<String> = Vec::new();
                    for net in &device.nets {
                        let named = node(net);
                        if !nodes.contains(&named) {
                            nodes.push(named);
                        }
                    }
                    for first in 0..nodes.len() {
                        for second in first + 1..nodes.len() {
                            let mut pair = [nodes[first].clone(), nodes[second].clone()];
                            pair.sort();
                            let pair = (pair[0].clone(), pair[1].clone());
                            if !terminals.contains(&pair) {
                                terminals.push(pair);
                            }
                        }
                    }
                }
                _ => {}
            }
        }
    }
    if collector_emitter.is_empty() || terminals.is_empty() {
        return Err("lna has no npn13G2 or no sg13_lv device to probe".into());
    }
    let mut text = String::new();
    let _ = writeln!(text, "* probes of the op and startup benches, written by yelmatch emit from {source}");
    let _ = writeln!(text, "let vce = vector({})", collector_emitter.len());
    for (index, (collector, emitter)) in collector_emitter.iter().enumerate() {
        let _ = writeln!(text, "let vce[{index}] = vecmax(({collector} - {emitter}) * probe_window)");
    }
    let _ = writeln!(text, "let vce_max_v = vecmax(vce)");
    let _ = writeln!(text, "let lv = vector({})", terminals.len());
    for (index, (a, b)) in terminals.iter().enumerate() {
        let _ = writeln!(text, "let lv[{index}] = vecmax(abs({a} - {b}) * probe_window)");
    }
    let _ = writeln!(text, "let lv_vmax_v = vecmax(lv)");
    Ok(text)
}

#[cfg(test)]
mod tests {
    use std::path::Path;

    use super::probes;
    use crate::design::Design;
    use crate::doc::Document;

    fn design(from: &str, to: &str) -> Design {
        let text = include_str!("../design/gnss_l1.toml").replace(from, to);
        Design::read_document(&Document::parse(Path::new("case.toml"), &text).unwrap()).unwrap()
    }

    #[test]
    fn every_npn_and_every_mos_pair_is_probed() {
        let text = probes(&design("", ""), "case.toml").unwrap();
        // core: Q1 and Q2 of each half; bias: the stack, multiplier, foot, sinks, follower, pair and replica
        assert!(text.contains("let vce = vector(13)\n"), "{text}");
        assert!(text.contains("= vecmax((v(xdut.xcore.midp) - v(ep)) * probe_window)\n"));
        assert!(text.contains("= vecmax((v(outn) - v(xdut.xcore.midn)) * probe_window)\n"));
        assert!(text.contains("= vecmax((v(xdut.xbias.trim) - v(vss)) * probe_window)\n"));
        assert!(text.contains("= vecmax((v(xdut.vbias) - v(vss)) * probe_window)\n"));
        assert!(text.contains("= vecmax(abs(v(pd) - v(vss)) * probe_window)\n"));
        assert!(text.contains("= vecmax(abs(v(xdut.vbias) - v(xdut.xbias.vl)) * probe_window)\n"));
        assert!(text.contains("let lv_vmax_v = vecmax(lv)\n"));
    }

    #[test]
    fn one_more_sink_adds_no_pair_and_no_collector() {
        let more = probes(&design("trim_sinks = 2", "trim_sinks = 3"), "case.toml").unwrap();
        assert_eq!(more, probes(&design("", ""), "case.toml").unwrap());
    }
}
