use super::*;
use crate::device::CascodeBase;
use crate::sizing::Match;

#[test]
fn replica_feed_is_whole_segments() {
    assert_eq!(replica_segments(30, 2, 4), Ok(60));
    assert_eq!(replica_segments(30, 3, 4), Ok(40));
    assert!(replica_segments(15, 2, 4).unwrap_err().contains("do not divide the 15"));
    assert!(replica_segments(30, 0, 4).is_err());
}

// PICKS

const CANDIDATE: &str = "Nx = 10 x 3, IC1 = 0.875 mA";

fn refused_at(result: Result<(f64, &str), String>, corner: &str) {
    let error = result.unwrap_err();
    assert!(error.contains(corner) && error.contains(CANDIDATE), "{error}");
}

#[test]
fn generic_picks_keep_the_first_of_equals_and_refuse_an_empty_list() {
    let place = |name: &&str| Place { corner: name.to_string(), candidate: CANDIDATE.into() };
    assert_eq!(greatest_by([(1.0, "a"), (1.0, "b")], "x", place), Ok((1.0, "a")));
    assert_eq!(least_by([(1.0, "a"), (1.0, "b")], "x", place), Ok((1.0, "a")));
    assert!(greatest_by(Vec::<(f64, &str)>::new(), "x", place).unwrap_err().contains("no x to pick from"));
    assert!(least_by([(1.0, "a"), (f64::INFINITY, "b")], "x", place).unwrap_err().contains("inf"));
    assert!(greatest_by([(f64::NEG_INFINITY, "a")], "x", place).is_err());
}

#[test]
fn worst_reflection_is_the_largest() {
    let figures = [("tt", 0.05), ("fast_hot", 0.22)];
    assert_eq!(worst_reflection(CANDIDATE, figures), Ok((0.22, "fast_hot")));
    let reversed = [("fast_hot", 0.22), ("tt", 0.05)];
    assert_eq!(worst_reflection(CANDIDATE, reversed), Ok((0.22, "fast_hot")));
    refused_at(worst_reflection(CANDIDATE, [("tt", 0.05), ("slow_cold", f64::NAN), ("fast_hot", 0.22)]), "slow_cold");
}

#[test]
fn worst_current_is_the_largest() {
    let figures = [("slow_cold", 0.62e-3), ("fast_hot", 1.18e-3)];
    assert_eq!(worst_current(CANDIDATE, figures), Ok((1.18e-3, "fast_hot")));
    let reversed = [("fast_hot", 1.18e-3), ("slow_cold", 0.62e-3)];
    assert_eq!(worst_current(CANDIDATE, reversed), Ok((1.18e-3, "fast_hot")));
    refused_at(worst_current(CANDIDATE, [("slow_cold", 0.62e-3), ("fast_hot", f64::NAN)]), "fast_hot");
}

#[test]
fn worst_gain_is_the_lowest() {
    let figures = [("tt", 18.2), ("fast_hot_hbt_wcs", 16.5)];
    assert_eq!(worst_gain(CANDIDATE, figures), Ok((16.5, "fast_hot_hbt_wcs")));
    let reversed = [("fast_hot_hbt_wcs", 16.5), ("tt", 18.2)];
    assert_eq!(worst_gain(CANDIDATE, reversed), Ok((16.5, "fast_hot_hbt_wcs")));
    // a corner whose gain failed must stop the pick, not read as the lowest gain
    refused_at(worst_gain(CANDIDATE, [("tt", 18.2), ("slow_cold", f64::NAN)]), "slow_cold");
}

fn trial(point: usize, worst: f64, noise: f64, failed: &[Bound]) -> Trial {
    Trial {
        point,
        resistance: 50.0,
        label: format!("candidate {point}"),
        matched: Some(Match { base: 12e-9, emitter: 1.9e-9 }),
        worst,
        worst_corner: format!("corner {point}"),
        noise,
        gain: 18.0,
        failed: failed.to_vec(),
    }
}

#[test]
fn lowest_noise_is_the_least_of_those_that_hold() {
    let list = [trial(0, -16.5, 0.93, &[]), trial(1, -16.1, 0.80, &[])];
    assert_eq!(lowest_noise(&list).unwrap().point, 1);
    let reversed = [trial(1, -16.1, 0.80, &[]), trial(0, -16.5, 0.93, &[])];
    assert_eq!(lowest_noise(&reversed).unwrap().point, 1);
    // a lower NF that fails a bound is not taken
    let bounded = [trial(0, -16.5, 0.93, &[]), trial(2, -16.5, 0.79, &[Bound::Supply])];
    assert_eq!(lowest_noise(&bounded).unwrap().point, 0);
    let error = lowest_noise(&[trial(0, -16.5, 0.93, &[]), trial(3, -16.2, f64::NAN, &[])]).unwrap_err();
    assert!(error.contains("candidate 3") && error.contains("at tt"), "{error}");
    assert!(lowest_noise(&[trial(2, -16.5, 0.79, &[Bound::Supply])]).is_err());
}

#[test]
fn closest_is_the_smallest_worst_s11_of_those_that_fail_the_margin_alone() {
    let margin = [Bound::S11Margin];
    let list = [trial(0, -12.4, 0.80, &margin), trial(1, -12.9, 0.93, &margin)];
    assert_eq!(closest(&list).unwrap().point, 1);
    let reversed = [trial(1, -12.9, 0.93, &margin), trial(0, -12.4, 0.80, &margin)];
    assert_eq!(closest(&reversed).unwrap().point, 1);
    let other = [trial(0, -12.4, 0.80, &margin), trial(2, -12.95, 0.9, &[Bound::S11Margin, Bound::Supply])];
    assert_eq!(closest(&other).unwrap().point, 0);
    let error = closest(&[trial(0, -12.4, 0.80, &margin), trial(3, f64::NAN, 0.9, &margin)]).unwrap_err();
    assert!(error.contains("candidate 3") && error.contains("corner 3"), "{error}");
}

// BOUNDS

#[test]
fn model_range_ends_just_past_each_limit() {
    assert!(in_model_range(10, 100, 0.2999, 0.75));
    assert!(!in_model_range(11, 110, 0.1, 0.75));
    assert!(in_model_range(10, 10, 29.99e-3, 0.75));
    assert!(!in_model_range(10, 10, 30.01e-3, 0.75));
    assert!(in_model_range(10, 100, 1.5e-3, 0.6501));
    assert!(!in_model_range(10, 100, 1.5e-3, 0.6499));
    assert!(in_model_range(10, 100, 1.5e-3, 0.9599));
    assert!(!in_model_range(10, 100, 1.5e-3, 0.9601));
    assert!(!in_model_range(10, 100, f64::NAN, 0.75));
    assert!(!in_model_range(10, 100, 1.5e-3, f64::NAN));
    let held = |first: f64, second: f64| Voltages { vcas: 1.9, vbe: 0.8, first, second };
    assert!(collectors_in_model_range(&held(0.401, 1.999)));
    assert!(!collectors_in_model_range(&held(0.399, 1.3)));
    assert!(!collectors_in_model_range(&held(1.1, 2.001)));
    assert!(!collectors_in_model_range(&held(f64::NAN, 1.3)));
}

#[test]
fn row_ends_just_past_the_floorplan() {
    // three instances of Nx = 10 at 26 um a pitch
    assert!(row_fits(10, 3, 78.01e-6));
    assert!(!row_fits(10, 3, 77.99e-6));
    assert!(!row_fits(10, 4, 80e-6));
    assert!(row_fits(6, 4, 80e-6));
}

#[test]
fn longest_load_brings_the_collector_to_the_base() {
    // 2.375 V less a VCAS of 1.758 V over 1.633 mA
    assert!((longest_load(2.375, 1.758, 1.633e-3) - 377.83).abs() < 0.01);
    assert!(longest_load(2.5, 1.9, 2e-3) < longest_load(2.5, 1.9, 1e-3));
}

#[test]
fn grid_positions_round_trip() {
    let shape = Shape([3, 12, 9, 11]);
    assert_eq!(shape.len(), 3564);
    for index in [0, 1, 10, 11, 99, 1000, 3563] {
        assert_eq!(shape.index(shape.position(index)), index);
    }
    assert_eq!(shape.position(11), [0, 0, 1, 0]);
    assert_eq!(shape.position(9 * 11), [0, 1, 0, 0]);
}

/// A 2 x 2 x 3 x 3 grid whose NF falls towards the middle current and resistance.
fn bowl(edge_noise: f64) -> (Vec<Trial>, Shape) {
    let shape = Shape([2, 2, 3, 3]);
    let trials = (0..shape.len())
        .map(|index| {
            let [nx, instances, current, resistance] = shape.position(index);
            let noise = 1.0 + 0.1 * (current as f64 - 1.0).abs() + 0.1 * (resistance as f64 - 1.0).abs()
                + 0.05 * (1 - nx) as f64
                + if instances == 1 { edge_noise } else { 0.0 };
            trial(index, -16.0, noise, &[])
        })
        .collect();
    (trials, shape)
}

#[test]
fn interior_optimum_names_no_bound() {
    // Nx 10 is the model's edge, one instance the fewest, and the second instance count is worse
    let (trials, shape) = bowl(0.2);
    let chosen = shape.index([1, 0, 1, 1]);
    assert_eq!(lowest_noise(&trials).unwrap().point, chosen);
    let found = sides(&trials, shape, chosen, &[8, 10], &[1, 2]);
    assert_eq!(ending(&found), Ok(vec![Bound::ModelRange]));
    let found = sides(&trials, shape, chosen, &[8, 9], &[1, 2]);
    let error = ending(&found).unwrap_err();
    assert!(error.contains("upper edge of the grid in Nx"), "{error}");
}

#[test]
fn a_lower_neighbour_that_fails_ends_the_search_at_its_bound() {
    // the second instance count is better, but fails the supply budget
    let at = Shape([2, 2, 3, 3]).index([1, 1, 1, 1]);
    let (mut trials, shape) = bowl(-0.2);
    for (index, trial) in trials.iter_mut().enumerate() {
        if shape.position(index)[1] == 1 {
            trial.failed = vec![Bound::Supply];
        }
    }
    let chosen = lowest_noise(&trials).unwrap().point;
    assert_eq!(shape.position(chosen), [1, 0, 1, 1]);
    let found = sides(&trials, shape, chosen, &[8, 10], &[1, 2]);
    assert!(found.contains(&(1, 1, Side::Bounded(at, vec![Bound::Supply]))), "{found:?}");
    assert_eq!(ending(&found), Ok(vec![Bound::ModelRange, Bound::Supply]));
    // a neighbour of higher NF that fails a bound does not end the search
    let (mut trials, shape) = bowl(0.2);
    let above = shape.index([1, 0, 2, 1]);
    trials[above].failed = vec![Bound::GainTarget];
    let found = sides(&trials, shape, shape.index([1, 0, 1, 1]), &[8, 10], &[1, 2]);
    assert!(found.contains(&(2, 1, Side::Rises(above))), "{found:?}");
    assert_eq!(ending(&found), Ok(vec![Bound::ModelRange]));
}

#[test]
fn a_neighbour_without_a_match_ends_the_search() {
    let (mut trials, shape) = bowl(0.2);
    let above = shape.index([1, 0, 1, 2]);
    trials[above].noise = f64::NAN;
    trials[above].failed = vec![Bound::Match];
    let found = sides(&trials, shape, shape.index([1, 0, 1, 1]), &[8, 10], &[1, 2]);
    assert_eq!(ending(&found), Ok(vec![Bound::ModelRange, Bound::Match]));
}

#[test]
fn the_edge_of_the_grid_is_no_bound() {
    // NF falls to the highest current, which is the last of the grid
    let (mut trials, shape) = bowl(0.2);
    for (index, trial) in trials.iter_mut().enumerate() {
        trial.noise -= 0.3 * shape.position(index)[2] as f64;
    }
    let chosen = lowest_noise(&trials).unwrap().point;
    assert_eq!(shape.position(chosen), [1, 0, 2, 1]);
    let error = ending(&sides(&trials, shape, chosen, &[8, 10], &[1, 2])).unwrap_err();
    assert!(error.contains("upper edge of the grid in IC1"), "{error}");
}

// LIMITS

fn budget() -> SupplyBudget {
    SupplyBudget { idd_max: 5e-3, margin: 0.06, bias: 0.5e-3 }
}

#[test]
fn supply_budget_is_4_70_ma() {
    let budget = budget();
    assert!((budget.limit() - 4.70e-3).abs() < 1e-12);
    // 2 x 2.1001 mA + 0.5 mA = 4.7002 mA, 2 x 2.0999 mA + 0.5 mA = 4.6998 mA
    assert!(!budget.holds(2.1001e-3));
    assert!(budget.holds(2.0999e-3));
    assert!((budget.supply(2.1001e-3) - 4.7002e-3).abs() < 1e-12);
    assert!(!budget.holds(f64::NAN));
}

fn voltages(vdd: f64, vcas: f64, mid: f64) -> Voltages {
    Voltages::new(vdd, CascodeBase { vcas, mid })
}

#[test]
fn collector_voltages_from_the_cascode_base() {
    let at = voltages(2.5, 1.918, 1.092);
    assert_eq!(at.first, 1.092);
    assert!((at.second - 1.408).abs() < 1e-12);
    assert!((at.vbe - 0.826).abs() < 1e-12);
}

#[test]
fn vce_just_over_the_limit_is_refused() {
    assert!(check_collectors("tt", &voltages(2.9, 2.3, 1.499), 1.5).is_ok());
    let error = check_collectors("slow_cold", &voltages(2.9, 2.3, 1.501), 1.5).unwrap_err();
    assert!(error.contains("at slow_cold Q1 would see 1.501 V"), "{error}");
    assert!(check_collectors("tt", &voltages(2.5, 1.8, 1.001), 1.5).is_ok());
    let error = check_collectors("fast_hot", &voltages(2.5, 1.8, 0.999), 1.5).unwrap_err();
    assert!(error.contains("at fast_hot Q2 would see 1.501 V"), "{error}");
    assert!(check_collectors("tt", &voltages(2.5, 1.8, f64::NAN), 1.5).is_err());
}

#[test]
fn s11_margin_counts_from_minus_13_db() {
    let goal = -10.0 - 3.0;
    assert!(!counts(-12.99, goal));
    assert!(counts(-13.01, goal));
    assert!(!counts(f64::NAN, goal));
}

fn two_corners(length: f64) -> Result<f64, String> {
    let microns = length * 1e6;
    let figures = [("tt", 15.0 + microns), ("fast_hot_hbt_wcs", 13.0 + microns)];
    Ok(worst_gain("RL", figures)?.0)
}

#[test]
fn load_reaches_the_gain_target_at_the_worst_corner() {
    // the worse corner needs 3.5012 um for 16.5012 dB
    let target = 16.5012;
    let length = load_length(two_corners, target).unwrap();
    assert!((length - 3.505e-6).abs() < 1e-12, "{length}");
    assert!(two_corners(length).unwrap() >= target);
    assert!(two_corners(length - LOAD_STEP).unwrap() < target);
}

#[test]
fn load_past_the_longest_rppd_fails() {
    let longest = two_corners(LOAD_LONGEST).unwrap();
    assert!(load_length(two_corners, longest - 0.01).is_ok());
    let error = load_length(two_corners, longest + 0.01).unwrap_err();
    assert!(error.contains("no rppd load from 0.5 um to 50 um"), "{error}");
    let failed = |_: f64| worst_gain("RL", [("tt", 18.0), ("slow_cold", f64::NAN)]).map(|(gain, _)| gain);
    assert!(load_length(failed, 16.5).unwrap_err().contains("slow_cold"));
}

// RPPD AND PTAT SCALE

fn runs() -> RppdRuns {
    let line = |corner: &str, length: f64, ohms: f64| (corner.to_string(), length, ohms);
    RppdRuns {
        runs: vec![
            line("tt", 10e-6, 2700.0),
            line("tt", 40e-6, 10400.0),
            line("fast_hot", 10e-6, 2450.0),
            line("fast_hot", 40e-6, 9460.0),
            line("slow_cold", 10e-6, 2950.0),
        ],
    }
}

#[test]
fn rppd_is_affine_between_two_lengths() {
    let runs = runs();
    assert_eq!(runs.at("tt", 10e-6), Ok(2700.0));
    assert!((runs.at("tt", 25e-6).unwrap() - 6550.0).abs() < 1e-9);
    assert!(runs.at("slow_cold", 25e-6).unwrap_err().contains("no two rppd runs at slow_cold"));
    assert!(runs.at("ff", 25e-6).is_err());
    assert!((runs.length_for("tt", 6550.0).unwrap() - 25e-6).abs() < 1e-15);
    assert!((runs.length_for("fast_hot", 2450.0).unwrap() - 10e-6).abs() < 1e-15);
    assert!(runs.length_for("slow_cold", 3000.0).unwrap_err().contains("no two rppd runs at slow_cold"));
}

#[test]
fn ptat_scale_follows_temperature_and_resistance() {
    assert_eq!(ptat_scale(300.15, 300.15, 5850.7, 5850.7), 1.0);
    let hot = ptat_scale(358.15, 300.15, 5850.7, 5327.0);
    assert!((hot - 1.3105).abs() < 1e-4, "{hot}");
    assert!(ptat_scale(358.15, 300.15, 5850.7, 5000.0) > hot);
}

// JUDGE

fn limits() -> Limits {
    Limits { idd_max: 5e-3, gain_min: 15.0, s11_max: -10.0, nf_max: 3.0, vce_max: 1.5 }
}

fn at(figures: &[(&str, f64)]) -> Vec<(String, f64)> {
    figures.iter().map(|(corner, value)| (corner.to_string(), *value)).collect()
}

/// VCE of Q1 and of Q2 at each corner.
fn collectors(figures: &[(&str, f64, f64)]) -> Vec<(String, &'static str, f64)> {
    figures.iter().flat_map(|(corner, first, second)| [(corner.to_string(), "Q1", *first), (corner.to_string(), "Q2", *second)]).collect()
}

fn predicted() -> Predictions {
    Predictions {
        reflection: at(&[("tt", -35.3), ("fast_hot", -17.8)]),
        gain: at(&[("tt", 18.0), ("fast_hot_hbt_wcs", 16.5)]),
        noise: at(&[("tt", 1.18), ("fast_hot_hbt_wcs", 1.62)]),
        supply: at(&[("slow_cold", 2.5e-3), ("fast_hot", 4.3e-3)]),
        collectors: collectors(&[("tt", 1.09, 1.41), ("fast_hot", 1.13, 1.50)]),
    }
}

fn row<'a>(lines: &'a [String], name: &str) -> &'a str {
    lines.iter().find(|line| line.split_whitespace().next() == Some(name)).unwrap_or_else(|| panic!("no row {name}: {lines:?}"))
}

fn fails(predictions: &Predictions, expected: &str) {
    let error = judge(&limits(), predictions).unwrap_err();
    assert!(error.contains(expected), "message lacks '{expected}':\n{error}");
}

#[test]
fn design_inside_every_limit_holds() {
    let lines = judge(&limits(), &predicted()).unwrap();
    assert_eq!(lines.len(), 5);
    assert!(lines.iter().all(|line| line.ends_with(": holds")), "{lines:?}");
    assert!(row(&lines, "idd").contains("4.300 mA  at fast_hot"), "{lines:?}");
}

#[test]
fn s11_just_inside_and_just_past() {
    let inside = Predictions { reflection: at(&[("tt", -35.3), ("slow_cold", -10.01)]), ..predicted() };
    assert!(row(&judge(&limits(), &inside).unwrap(), "s11").contains("-10.01 dB  at slow_cold"));
    let past = Predictions { reflection: at(&[("tt", -35.3), ("slow_cold", -9.99)]), ..predicted() };
    fails(&past, "s11 is -9.99 dB at slow_cold, over the limit of -10 dB");
}

#[test]
fn gain_just_inside_and_just_past() {
    let inside = Predictions { gain: at(&[("tt", 18.0), ("fast_hot_hbt_wcs", 15.01)]), ..predicted() };
    assert!(judge(&limits(), &inside).is_ok());
    let past = Predictions { gain: at(&[("tt", 18.0), ("fast_hot_hbt_wcs", 14.99)]), ..predicted() };
    fails(&past, "gain is 14.99 dB at fast_hot_hbt_wcs, under the limit of 15 dB");
}

#[test]
fn nf_just_inside_and_just_past() {
    let inside = Predictions { noise: at(&[("tt", 2.999), ("fast_hot", 1.2)]), ..predicted() };
    assert!(judge(&limits(), &inside).is_ok());
    let past = Predictions { noise: at(&[("tt", 3.001), ("fast_hot", 1.2)]), ..predicted() };
    fails(&past, "nf is 3.001 dB at tt, over the limit of 3 dB");
}

#[test]
fn idd_just_inside_and_just_past() {
    let inside = Predictions { supply: at(&[("slow_cold", 2.5e-3), ("fast_hot", 4.999e-3)]), ..predicted() };
    assert!(row(&judge(&limits(), &inside).unwrap(), "idd").contains("4.999 mA"));
    let past = Predictions { supply: at(&[("slow_cold", 2.5e-3), ("fast_hot", 5.001e-3)]), ..predicted() };
    fails(&past, "idd is 5.001 mA at fast_hot, over the limit of 5 mA");
}

#[test]
fn vce_just_inside_and_just_past() {
    let inside = Predictions { collectors: collectors(&[("tt", 1.499, 1.2), ("fast_hot", 1.1, 1.3)]), ..predicted() };
    assert!(row(&judge(&limits(), &inside).unwrap(), "vce_max").contains("1.499 V   at tt (Q1)"));
    let past = Predictions { collectors: collectors(&[("tt", 1.09, 1.2), ("fast_hot", 1.1, 1.501)]), ..predicted() };
    fails(&past, "vce_max is 1.501 V at fast_hot (Q2), over the limit of 1.5 V");
}

#[test]
fn every_row_names_its_worst_corner_in_either_order() {
    let reversed = |list: &[(String, f64)]| list.iter().rev().cloned().collect::<Vec<_>>();
    let forward = predicted();
    let backward = Predictions {
        reflection: reversed(&forward.reflection),
        gain: reversed(&forward.gain),
        noise: reversed(&forward.noise),
        supply: reversed(&forward.supply),
        collectors: forward.collectors.iter().rev().cloned().collect(),
    };
    for predictions in [&forward, &backward] {
        let lines = judge(&limits(), predictions).unwrap();
        assert!(row(&lines, "s11").contains("-17.80 dB  at fast_hot "), "{lines:?}");
        assert!(row(&lines, "gain").contains("16.50 dB  at fast_hot_hbt_wcs"), "{lines:?}");
        assert!(row(&lines, "nf").contains("1.620 dB  at fast_hot_hbt_wcs"), "{lines:?}");
        assert!(row(&lines, "idd").contains("at fast_hot "), "{lines:?}");
        assert!(row(&lines, "vce_max").contains("1.500 V   at fast_hot (Q2)"), "{lines:?}");
    }
}

#[test]
fn every_failing_row_is_named() {
    let both = Predictions { noise: at(&[("tt", 3.2)]), gain: at(&[("slow_cold", 14.0)]), ..predicted() };
    let error = judge(&limits(), &both).unwrap_err();
    assert!(error.contains("gain is 14.00 dB at slow_cold") && error.contains("nf is 3.200 dB at tt"), "{error}");
    assert!(error.contains("s11      worst") && error.contains(": holds"), "every row is printed:\n{error}");
}

#[test]
fn a_missing_or_unreadable_figure_fails() {
    let missing = Predictions { noise: Vec::new(), ..predicted() };
    assert!(judge(&limits(), &missing).unwrap_err().contains("no NF to pick from"));
    let garbled = Predictions { gain: at(&[("tt", 18.0), ("slow_cold", f64::NAN)]), ..predicted() };
    assert!(judge(&limits(), &garbled).unwrap_err().contains("slow_cold"));
    let garbled = Predictions { collectors: collectors(&[("tt", f64::NAN, 1.2)]), ..predicted() };
    assert!(judge(&limits(), &garbled).unwrap_err().contains("Q1 of the design at tt"));
    let garbled = Predictions { supply: at(&[("slow_cold", f64::NAN), ("fast_hot", 4.3e-3)]), ..predicted() };
    assert!(judge(&limits(), &garbled).unwrap_err().contains("IDD of the design at slow_cold is NaN"));
    let unbounded = Limits { nf_max: f64::NAN, ..limits() };
    assert!(judge(&unbounded, &predicted()).unwrap_err().contains("nf is 1.620 dB"));
}

fn case(name: &str) -> std::path::PathBuf {
    std::path::Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases").join(name)
}

#[test]
fn limits_file_gives_every_row() {
    let read = Limits::read(&std::path::Path::new(env!("CARGO_MANIFEST_DIR")).join("signoff/lna.limits.toml")).unwrap();
    assert_eq!((read.s11_max, read.gain_min, read.nf_max, read.vce_max), (-10.0, 15.0, 3.0, 1.5));
    assert!((read.idd_max - 5e-3).abs() < 1e-15);
    assert_eq!(Limits::read(&case("limits_nf_0p1.toml")).unwrap().nf_max, 0.1);
}

#[test]
fn a_missing_or_garbled_nf_limit_fails() {
    let error = Limits::read(&case("limits_no_nf.toml")).err().unwrap();
    assert!(error.contains("has no spec named nf"), "{error}");
    let error = Limits::read(&case("limits_garbled_nf.toml")).err().unwrap();
    assert!(error.contains("spec nf has no numeric max"), "{error}");
    let error = Limits::read(&case("limits_nf_in_percent.toml")).err().unwrap();
    assert!(error.contains("spec nf is given in %"), "{error}");
}

// SEARCH THREADS

use crate::sizing::tests::{device as pair_device, surround as around};

fn impedance(pad: f64) -> Result<f64, String> {
    let matched = Match { base: 20e-9, emitter: 1.5e-9 };
    Ok(crate::sizing::input_impedance(&pair_device(), &crate::sizing::Collector::Short, &around(pad), &matched).re)
}

#[test]
fn search_threads_keep_the_order_of_the_candidates() {
    let found = judge_each(37, &|index| Ok(index * 2), &|index| format!("candidate {index}")).unwrap();
    assert_eq!(found, (0..37).map(|index| index * 2).collect::<Vec<_>>());
}

#[test]
fn a_panic_in_the_search_names_its_candidate() {
    let pads = [300e-15, 250e-15, 0.0, 200e-15];
    let name = |index: usize| format!("Cp = {:.0} fF", pads[index] * 1e15);
    let error = judge_each(pads.len(), &|index| impedance(pads[index]), &name).unwrap_err();
    assert!(error.contains("Cp = 0 fF: the search panicked (singular network)"), "{error}");
    let error = judge_each(8, &|index| if index == 5 { panic!("forced at {index}") } else { Ok(index) }, &|index| format!("candidate {index}"))
        .unwrap_err();
    assert!(error.contains("candidate 5: the search panicked (forced at 5)"), "{error}");
}

#[test]
fn elements_the_network_cannot_take_are_refused() {
    let collector = crate::sizing::Collector::Short;
    assert!(crate::sizing::check_elements(&pair_device(), &collector, &around(300e-15)).is_ok());
    let error = crate::sizing::check_elements(&pair_device(), &collector, &around(0.0)).unwrap_err();
    assert!(error.contains("the pad capacitance is 0"), "{error}");
    let error = crate::sizing::check_elements(&pair_device(), &collector, &around(f64::INFINITY)).unwrap_err();
    assert!(error.contains("the pad capacitance is inf"), "{error}");
    let open = crate::sizing::Device { rbb: f64::INFINITY, ..pair_device() };
    assert!(crate::sizing::check_elements(&open, &collector, &around(300e-15)).unwrap_err().contains("rbb"));
    let garbled = crate::sizing::Device { gm: f64::NAN, ..pair_device() };
    assert!(crate::sizing::check_elements(&garbled, &collector, &around(300e-15)).unwrap_err().contains("gm of the input pair is NaN"));
    let cut = crate::sizing::Surround { base_feed: num_complex::Complex64::new(0.0, 0.0), ..around(300e-15) };
    assert!(crate::sizing::check_elements(&pair_device(), &collector, &cut).unwrap_err().contains("base feed"));
}
