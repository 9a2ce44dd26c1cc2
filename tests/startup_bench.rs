use std::path::PathBuf;
use std::process::Command;

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

const RELEASE: f64 = 31.01; // PD released, us
const STEP: f64 = 51.0 / 20400.0; // bench time step of 2.5 ns, in us

// BENCH ELEMENTS
const PARAMS: &str = ".param vdd = 2.5 board_decoupling = 1n lead_resistance = 0.2 lead_inductance = 1n
.param source_resistance = 50 balun_ratio = 1 dc_block = 10p dc_block_loss = 0.1
.param base_inductor = 20n base_inductor_loss = 6 input_bondwire = 1n input_bondwire_loss = 0.25
.param pad_capacitance = 300f pad_capacitance_loss = 7 emitter_bondwire = 0.7n emitter_bondwire_loss = 0.17
.param mixer_shunt = 100f mixer_coupling = 4p mixer_resistance = 1k
";

/// Stand-in for lna drawing `active` times a profile of (us, share) points from VDD and `emitter`
/// out of EP. It has the inner nodes that the bench's .nodeset names.
fn stand_in(active: f64, emitter: f64, profile: &[(f64, f64)]) -> String {
    let mut points = String::new();
    let mut last = 1.0;
    for (time, share) in profile {
        points += &format!(", {:e}, {last}, {:e}, {share}", time * 1e-6, time * 1e-6 + 1e-9);
        last = *share;
    }
    format!(
        ".subckt lna inp inn ep en outp outn vdd vss pd
* the current scales with the supply below 2 V, so that the ramp itself draws little
Bsupply vdd vss I = {active} * pwl(time, 0, 1{points}, 1, {last}) * (v(vdd) > 2 ? 1 : v(vdd) / 2)
Bemitter vss ep I = {emitter}
Rbase inp vss 1k
Rbase2 inn vss 1k
Ren en vss 1
Rout outp vss 1k
Rout2 outn vss 1k
Rpd pd vss 1meg
Rvbias vbias vss 1k
Xbias vbias vss bias
.ends
.subckt bias top vss
Rmirror top mirror 1k
Rpair mirror pair 1k
Rrest pair vss 1k
.ends
"
    )
}

/// settle_us, settle_ramp_us and settle_release_us as the bench prints them, or None where it prints none.
fn settle(active: f64, emitter: f64, profile: &[(f64, f64)], with_params: bool) -> Option<(f64, f64, f64)> {
    let folder = tempfile::tempdir().unwrap();
    let bench = std::fs::read_to_string(root().join("benches/startup.sp")).unwrap();
    let (title, rest) = bench.split_once('\n').unwrap();
    let params = if with_params { PARAMS } else { "" };
    let deck = format!("{title}\n{params}{}\n{rest}", stand_in(active, emitter, profile));
    std::fs::write(folder.path().join("run.sp"), deck).unwrap();
    let output = Command::new("ngspice")
        .args(["-b", "run.sp"])
        .current_dir(folder.path())
        .output()
        .expect("ngspice runs");
    let text = String::from_utf8_lossy(&output.stdout).to_string();
    let figure = |name: &str| {
        text.lines()
            .find_map(|line| line.strip_prefix(&format!("{name} = ")))
            .and_then(|value| value.trim().parse::<f64>().ok())
    };
    Some((figure("settle_us")?, figure("settle_ramp_us")?, figure("settle_release_us")?))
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
