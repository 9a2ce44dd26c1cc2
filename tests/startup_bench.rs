use std::collections::BTreeMap;
use std::path::PathBuf;

use yelmatch::design::Design;
use yelmatch::ngspice::{self, Run};

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

const RELEASE: f64 = 31.01; // PD released, us
const EDGE_START: f64 = 0.02; // start of the edge of PD in each short run, us
const STEP: f64 = 51.0 / 20400.0; // bench time step of 2.5 ns, in us

// BENCH ELEMENTS
const PARAMS: &str = ".param vdd = 2.5 board_decoupling = 1n lead_resistance = 0.2 lead_inductance = 1n
.param source_resistance = 50 balun_ratio = 1 dc_block = 10p dc_block_loss = 0.1
.param base_inductor = 20n base_inductor_loss = 6 input_bondwire = 1n input_bondwire_loss = 0.25
.param pad_capacitance = 300f pad_capacitance_loss = 7 emitter_bondwire = 0.7n emitter_bondwire_loss = 0.17
.param mixer_shunt = 100f mixer_coupling = 4p mixer_resistance = 1k
.param ground_inductance = 1n ground_resistance = 0.2
";

/// A stand-in for lna: it draws `active` times a profile of (us, share) points from VDD and
/// `emitter` out of EP, and holds every inner node that the probes name at 0 V against VSS, or
/// at the expression that `nodes` gives for it. `missing` leaves one inner node out.
struct StandIn<'a> {
    active: f64,
    emitter: f64,
    profile: Vec<(f64, f64)>,
    nodes: BTreeMap<&'a str, String>,
    missing: Option<&'a str>,
}

impl StandIn<'_> {
    fn new(active: f64, emitter: f64, profile: &[(f64, f64)]) -> Self {
        Self { active, emitter, profile: profile.to_vec(), nodes: BTreeMap::new(), missing: None }
    }

    fn netlist(&self, probes: &str) -> String {
        let mut points = String::new();
        let mut last = 1.0;
        for (time, share) in &self.profile {
            points += &format!(", {:e}, {last}, {:e}, {share}", time * 1e-6, time * 1e-6 + 1e-9);
            last = *share;
        }

        // inner nodes of the probes, by the instance that holds them
        let mut inner: BTreeMap<String, Vec<String>> = BTreeMap::new();
        for piece in probes.split("v(xdut.").skip(1) {
            let name = &piece[..piece.find(')').unwrap()];
            let (instance, node) = name.split_once('.').unwrap_or(("", name));
            let list = inner.entry(instance.to_string()).or_default();
            if !list.iter().any(|known| known == node) {
                list.push(node.to_string());
            }
        }
        let source = |path: &str, node: &str| -> String {
            if self.missing == Some(path) {
                return String::new();
            }
            let value = self.nodes.get(path).cloned().unwrap_or_else(|| "0".into());
            format!("Bhold_{node} {node} vss V = {value}\n")
        };

        let mut text = format!(
            ".subckt lna inp inn ep en outp outn vdd vss pd
* Both currents scale with the supply below 2 V, so that the ramp itself draws little, and
* return to node 0, so that their steps put no spike across the bondwires of VSS and EP.
Bsupply vdd 0 I = {active} * pwl(time, 0, 1{points}, 1, {last}) * (v(vdd) > 2 ? 1 : v(vdd) / 2)
Bemitter 0 ep I = {emitter} * (v(vdd) > 2 ? 1 : v(vdd) / 2)
Rbase inp vss 1k
Rbase2 inn vss 1k
Ren en vss 1
Rout outp vss 1k
Rout2 outn vss 1k
Rpd pd vss 1meg
",
            active = self.active,
            emitter = self.emitter
        );
        for node in inner.get("").into_iter().flatten() {
            text += &source(&format!("xdut.{node}"), node);
        }
        let mut cells = String::new();
        for (instance, nodes) in inner.iter().filter(|(instance, _)| !instance.is_empty()) {
            text += &format!("{instance} vss {instance}_stand_in\n");
            cells += &format!(".subckt {instance}_stand_in vss\n");
            for node in nodes {
                cells += &source(&format!("xdut.{instance}.{node}"), node);
            }
            cells += ".ends\n";
        }
        text + ".ends\n" + &cells
    }
}

/// The probes that emit writes for the committed design.
fn probes() -> String {
    let design = Design::load(&root().join("design/gnss_l1.toml")).unwrap();
    yelmatch::bench::probes(&design, "design/gnss_l1.toml").unwrap()
}

/// Every figure that the bench prints, or the runner's error where ngspice reports one.
fn run(stand_in: &StandIn, with_params: bool) -> Result<BTreeMap<String, f64>, String> {
    let folder = tempfile::tempdir().unwrap();
    let probes = probes();
    let include = folder.path().join("probes.inc");
    std::fs::write(&include, &probes).unwrap();
    let bench = std::fs::read_to_string(root().join("benches/startup.sp")).unwrap();
    let bench = bench.replace("../build/probes.inc", &include.display().to_string());
    let (title, rest) = bench.split_once('\n').unwrap();
    let params = if with_params { PARAMS } else { "" };
    let deck = format!("{title}\n{params}{}\n{rest}", stand_in.netlist(&probes));
    let runs = vec![Run { name: "startup".into(), deck }];
    let outcome = ngspice::run_all(runs, folder.path(), "", &mut |_, _| {}).map_err(|error| error.to_string())?;
    Ok(outcome[0].figures.clone())
}

fn settle(active: f64, emitter: f64, profile: &[(f64, f64)], with_params: bool) -> Option<(f64, f64, f64)> {
    let figures = run(&StandIn::new(active, emitter, profile), with_params).ok()?;
    Some((figures["settle_us"], figures["settle_ramp_us"], figures["settle_release_us"]))
}

fn near(value: f64, wanted: f64) -> bool {
    (value - wanted).abs() <= 2.0 * STEP
}

// PROFILES
// down in power-down, then half the current until the given time after the release
fn released_after(after: f64) -> Vec<(f64, f64)> {
    vec![(21.0, 0.05), (RELEASE, 0.5), (RELEASE + after, 1.0)]
}

#[test]
fn release_sets_the_time() {
    let (settle_us, ramp, release) = settle(2.4e-3, 1e-3, &released_after(3.0), true).unwrap();
    assert!(near(release, 3.0), "{release}");
    assert!(near(ramp, 0.0), "{ramp}");
    assert!(near(settle_us, 3.0), "{settle_us}");
}

#[test]
fn larger_window_wins_in_either_order() {
    let mut late_ramp = vec![(0.5, 0.5), (4.0, 1.0)];
    late_ramp.extend(released_after(1.0));
    let (settle_us, ramp, release) = settle(2.4e-3, 1e-3, &late_ramp, true).unwrap();
    assert!(near(ramp, 3.0) && near(release, 1.0), "{ramp} {release}");
    assert!(near(settle_us, 3.0), "{settle_us}");

    let mut early_ramp = vec![(0.5, 0.5), (2.0, 1.0)];
    early_ramp.extend(released_after(3.0));
    let (settle_us, ramp, release) = settle(2.4e-3, 1e-3, &early_ramp, true).unwrap();
    assert!(near(ramp, 1.0) && near(release, 3.0), "{ramp} {release}");
    assert!(near(settle_us, 3.0), "{settle_us}");
}

#[test]
fn band_edge() {
    let just_inside = [(21.0, 0.05), (RELEASE, 0.951)];
    let (settle_us, _, _) = settle(2.4e-3, 1e-3, &just_inside, true).unwrap();
    assert!(near(settle_us, 0.0), "{settle_us}");
    let just_outside = [(21.0, 0.05), (RELEASE, 0.949)];
    let (settle_us, _, release) = settle(2.4e-3, 1e-3, &just_outside, true).unwrap();
    assert_eq!((settle_us, release), (1000.0, 1000.0));
}

#[test]
fn core_that_never_starts_fails() {
    // no current after the release
    let (settle_us, _, release) = settle(2.4e-3, 1e-3, &released_after(100.0), true).unwrap();
    assert_eq!((settle_us, release), (1000.0, 1000.0));
    // no current after the ramp until PD is toggled
    let hung = [(0.5, 0.05), (RELEASE, 1.0)];
    let (settle_us, ramp, release) = settle(2.4e-3, 1e-3, &hung, true).unwrap();
    assert_eq!((settle_us, ramp), (1000.0, 1000.0));
    assert!(near(release, 0.0), "{release}");
    // an operating point whose collector current lies under the floor of 0.3 mA
    let (settle_us, _, _) = settle(2.4e-3, 0.29e-3, &released_after(1.0), true).unwrap();
    assert_eq!(settle_us, 1000.0);
    let (settle_us, _, _) = settle(2.4e-3, 0.31e-3, &released_after(1.0), true).unwrap();
    assert!(near(settle_us, 1.0), "{settle_us}");
}

#[test]
fn missing_bench_parameters_print_no_figure() {
    assert_eq!(settle(2.4e-3, 1e-3, &released_after(3.0), false), None);
}

// PEAKS

/// The runs of the bench that a pulse of the stand-in shows in.
#[derive(Clone, Copy, Debug)]
enum Runs {
    All,
    /// the long run with PD held high through power-up (true) or low (false)
    Held(bool),
    /// the short run of one edge of PD: 1 asserts PD, 2 releases it
    Edge(u8),
}

/// A pulse of `peak` volts, `flat` ns flat with edges of `flat` / 10, starting at `start` us, in
/// the runs that `runs` names.
fn pulse(peak: f64, start: f64, flat: f64, runs: Runs) -> String {
    let t0 = start * 1e-6;
    let (edge, top) = (flat * 1e-10, flat * 1e-9);
    // the last point at 1 s, because a B-source pwl carries its last slope on past its last point
    let shape = format!(
        "{peak} * pwl(time, 0, 0, {t0:e}, 0, {:e}, 1, {:e}, 1, {:e}, 0, 1, 0)",
        t0 + edge,
        t0 + edge + top,
        t0 + 2.0 * edge + top
    );
    match runs {
        Runs::All => shape,
        Runs::Held(true) => format!("{{edge}} == 0 && {{held}} > 0.5 ? {shape} : 0"),
        Runs::Held(false) => format!("{{edge}} == 0 && {{held}} < 0.5 ? {shape} : 0"),
        Runs::Edge(edge) => format!("{{edge}} == {edge} ? {shape} : 0"),
    }
}

const MIDP: &str = "xdut.xcore.midp"; // collector of Q1, emitter on EP
const RAIL_BASE: &str = "xdut.xbias.rail_base"; // collector of the multiplier, emitter on FOOT
const VL: &str = "xdut.xbias.vl"; // source and bulk of the PMOS
const START: &str = "xdut.xbias.start";

fn peaks(nodes: &[(&'static str, String)]) -> BTreeMap<String, f64> {
    let mut stand_in = StandIn::new(2.4e-3, 1e-3, &released_after(1.0));
    stand_in.nodes = nodes.iter().cloned().collect();
    run(&stand_in, true).unwrap()
}

fn close(figures: &BTreeMap<String, f64>, name: &str, wanted: f64) {
    let value = figures[name];
    assert!((value - wanted).abs() < 2e-3, "{name} = {value}, wanted {wanted}");
}

#[test]
fn vce_peak_just_under_and_over_the_limit() {
    let under = peaks(&[(MIDP, pulse(1.49, 10.0, 100.0, Runs::All))]);
    close(&under, "vce_peak_v", 1.49);
    assert!(under["vce_peak_v"] < 1.5);
    let over = peaks(&[(MIDP, pulse(1.51, 10.0, 100.0, Runs::All))]);
    close(&over, "vce_peak_v", 1.51);
    assert!(over["vce_peak_v"] > 1.5);
}

#[test]
fn lv_peak_just_under_and_over_the_limit() {
    let under = peaks(&[(VL, pulse(1.31, 40.0, 100.0, Runs::All))]);
    close(&under, "lv_vpeak_v", 1.31);
    assert!(under["lv_vpeak_v"] < 1.32);
    let over = peaks(&[(VL, pulse(1.33, 40.0, 100.0, Runs::All))]);
    close(&over, "lv_vpeak_v", 1.33);
    assert!(over["lv_vpeak_v"] > 1.32);
}

#[test]
fn larger_peak_wins_whichever_device_has_it() {
    let first = peaks(&[(MIDP, pulse(1.48, 10.0, 100.0, Runs::All)), (RAIL_BASE, pulse(1.45, 12.0, 100.0, Runs::All))]);
    close(&first, "vce_peak_v", 1.48);
    let second = peaks(&[(MIDP, pulse(1.45, 10.0, 100.0, Runs::All)), (RAIL_BASE, pulse(1.48, 12.0, 100.0, Runs::All))]);
    close(&second, "vce_peak_v", 1.48);

    // PD at 1.2 V against VSS is the floor of every sg13_lv peak
    let first = peaks(&[(VL, pulse(1.30, 40.0, 100.0, Runs::All)), (START, pulse(1.26, 42.0, 100.0, Runs::All))]);
    close(&first, "lv_vpeak_v", 1.30);
    let second = peaks(&[(VL, pulse(1.26, 40.0, 100.0, Runs::All)), (START, pulse(1.30, 42.0, 100.0, Runs::All))]);
    close(&second, "lv_vpeak_v", 1.30);
}

#[test]
fn kick_of_1_ns_at_an_edge_just_under_and_over_the_limit() {
    // 1 ns flat with 0.1 ns edges, 5 ns into the 10 ns edge of PD, as START is kicked at the release
    let kick = EDGE_START + 0.005;
    let under = peaks(&[(START, pulse(1.31, kick, 1.0, Runs::Edge(2)))]);
    close(&under, "lv_vpeak_release_edge_v", 1.31);
    close(&under, "lv_vpeak_v", 1.31);
    assert!(under["lv_vpeak_v"] < 1.32);
    let over = peaks(&[(START, pulse(1.33, kick, 1.0, Runs::Edge(2)))]);
    close(&over, "lv_vpeak_release_edge_v", 1.33);
    close(&over, "lv_vpeak_v", 1.33);
    assert!(over["lv_vpeak_v"] > 1.32);
    let over = peaks(&[(MIDP, pulse(1.51, kick, 1.0, Runs::Edge(1)))]);
    close(&over, "vce_peak_assert_edge_v", 1.51);
    close(&over, "vce_peak_v", 1.51);
}

#[test]
fn larger_edge_kick_wins_in_either_order() {
    let kick = EDGE_START + 0.005;
    let first = peaks(&[(START, pulse(1.33, kick, 1.0, Runs::Edge(1))), (VL, pulse(1.31, kick, 1.0, Runs::Edge(2)))]);
    close(&first, "lv_vpeak_assert_edge_v", 1.33);
    close(&first, "lv_vpeak_release_edge_v", 1.31);
    close(&first, "lv_vpeak_v", 1.33);
    let second = peaks(&[(START, pulse(1.31, kick, 1.0, Runs::Edge(1))), (VL, pulse(1.33, kick, 1.0, Runs::Edge(2)))]);
    close(&second, "lv_vpeak_assert_edge_v", 1.31);
    close(&second, "lv_vpeak_release_edge_v", 1.33);
    close(&second, "lv_vpeak_v", 1.33);
}

#[test]
fn a_peak_in_each_event_is_found_and_named() {
    // event figure, pulse start in us, and the run that the pulse belongs to
    let events = [
        ("vce_peak_powerup_v", 10.0, Runs::Held(false)),
        ("vce_peak_held_v", 10.0, Runs::Held(true)),
        ("vce_peak_assert_v", 25.0, Runs::Held(false)),
        ("vce_peak_release_v", 40.0, Runs::Held(false)),
        ("vce_peak_release_v", 40.0, Runs::Held(true)),
        ("vce_peak_assert_edge_v", EDGE_START, Runs::Edge(1)),
        ("vce_peak_release_edge_v", EDGE_START, Runs::Edge(2)),
    ];
    for (event, start, runs) in events {
        let figures = peaks(&[(MIDP, pulse(1.51, start, 100.0, runs))]);
        close(&figures, "vce_peak_v", 1.51);
        close(&figures, event, 1.51);
        for (other, _, _) in events.iter().filter(|(other, _, _)| *other != event) {
            assert!(figures[*other] < 0.01, "{event} at {start} us shows in {other}: {}", figures[*other]);
        }
    }
}

#[test]
fn missing_or_garbled_waveform_fails() {
    let mut stand_in = StandIn::new(2.4e-3, 1e-3, &released_after(1.0));
    stand_in.missing = Some(RAIL_BASE);
    let error = run(&stand_in, true).unwrap_err();
    assert!(error.contains("rail_base"), "{error}");

    let mut stand_in = StandIn::new(2.4e-3, 1e-3, &released_after(1.0));
    stand_in.nodes.insert(MIDP, "time > 10u ? sqrt(-1 - time) : 0".into());
    assert!(run(&stand_in, true).is_err());
}

#[test]
fn stand_in_holds_every_probed_node() {
    let probes = probes();
    let netlist = StandIn::new(1e-3, 1e-3, &[]).netlist(&probes);
    for piece in probes.split("v(xdut.").skip(1) {
        let name = &piece[..piece.find(')').unwrap()];
        let node = name.rsplit('.').next().unwrap();
        assert!(netlist.contains(&format!("Bhold_{node} {node} vss")), "{name}");
    }
}

/// The nodes that a dot-card of the bench sets, with their values, or an error where a token
/// is not of the form v(node)=value.
fn settings(bench: &str, card: &str) -> Result<BTreeMap<String, f64>, String> {
    let mut found = BTreeMap::new();
    for line in bench.lines().filter(|line| line.split_whitespace().next() == Some(card)) {
        for token in line.split_whitespace().skip(1) {
            let unparsed = || format!("unparsed {card} token {token}");
            let (node, value) = token.split_once(")=").ok_or_else(unparsed)?;
            let node = node.strip_prefix("v(").ok_or_else(unparsed)?;
            let value = value.parse().map_err(|_| unparsed())?;
            found.insert(node.to_string(), value);
        }
    }
    Ok(found)
}

/// Under uic ngspice takes the nodesets into the start of the transient, so every node of the
/// nodeset needs an .ic of 0 V for the power-up to start from 0 V.
fn power_up_from_0_v(bench: &str) -> Result<(), String> {
    let nodeset = settings(bench, ".nodeset")?;
    let ic = settings(bench, ".ic")?;
    if nodeset.is_empty() {
        return Err("the bench sets no nodeset".into());
    }
    for node in nodeset.keys() {
        match ic.get(node) {
            Some(value) if *value == 0.0 => {}
            Some(value) => return Err(format!("{node} starts at {value} V")),
            None => return Err(format!("{node} has a nodeset and no .ic")),
        }
    }
    Ok(())
}

#[test]
fn every_node_of_the_nodeset_starts_the_power_up_at_0_v() {
    let bench = std::fs::read_to_string(root().join("benches/startup.sp")).unwrap();
    assert_eq!(power_up_from_0_v(&bench), Ok(()));

    let without: String =
        bench.lines().filter(|line| !line.starts_with(".ic ")).map(|line| line.to_string() + "\n").collect();
    assert!(power_up_from_0_v(&without).unwrap_err().contains("no .ic"));
    let raised = bench.replace("v(xdut.vbias)=0\n", "v(xdut.vbias)=0.001\n");
    assert_ne!(raised, bench);
    assert!(power_up_from_0_v(&raised).unwrap_err().contains("0.001"));
    let garbled = bench.replace(".ic v(xdut.xbias.mirror)=0", ".ic v(xdut.xbias.mirror)=zero");
    assert_ne!(garbled, bench);
    assert!(power_up_from_0_v(&garbled).unwrap_err().contains("unparsed"));
    assert!(power_up_from_0_v("* no nodeset\n").is_err());
}
