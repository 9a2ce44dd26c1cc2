use std::path::{Path, PathBuf};
use std::sync::{Mutex, MutexGuard};

use yelmatch::device::{self, BaseFeed, Grid};
use yelmatch::kit::{self, Corner, Kit};
use yelmatch::ngspice;

// PATH is process-wide, so every test that runs ngspice or changes PATH takes this lock.
static PATH_LOCK: Mutex<()> = Mutex::new(());

fn lock() -> MutexGuard<'static, ()> {
    PATH_LOCK
        .lock()
        .unwrap_or_else(|poisoned| poisoned.into_inner())
}

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

fn limits() -> PathBuf {
    root().join("signoff/lna.limits.toml")
}

fn tiny_grid() -> Grid {
    Grid {
        nx: vec![10],
        instances: vec![2],
        currents: vec![1.0e-3, 1.55e-3],
        collector_voltage: 1.15,
        base_feed: BaseFeed {
            segments: 4,
            w: 0.5e-6,
            l: 23e-6,
        },
        replica_nx: 2,
        frequency: 1.575e9,
        corner: Corner::typical(),
    }
}

// CORNERS AND LIMITS

#[test]
fn corners_come_from_the_limits_file() {
    let corners = kit::corners(&limits()).unwrap();
    let names: Vec<&str> = corners.iter().map(|corner| corner.name.as_str()).collect();
    assert_eq!(names, ["tt", "slow_cold", "fast_hot"]);
    assert_eq!(
        (
            corners[0].res.as_str(),
            corners[0].cap.as_str(),
            corners[0].hbt.as_str()
        ),
        ("typ", "typ", "typ")
    );
    assert_eq!(corners[0].temp, 27.0);
    let slow = &corners[1];
    assert_eq!(
        (slow.process.as_str(), slow.res.as_str(), slow.hbt.as_str()),
        ("ss", "wcs", "wcs")
    );
    assert_eq!((slow.vdd, slow.temp), (2.375, -40.0));
    assert_eq!(corners[2].hbt, "bcs");
}

#[test]
fn limits_come_from_the_limits_file() {
    assert_eq!(kit::limit(&limits(), "idd", "max").unwrap(), 5.0);
    assert_eq!(kit::limit(&limits(), "gain", "min").unwrap(), 15.0);
    assert!(kit::limit(&limits(), "gain", "max").is_err());
    assert!(kit::limit(&limits(), "no_such_spec", "max").is_err());
}

#[test]
fn a_missing_limits_file_is_named() {
    let missing = root().join("tests/cases/no_such_limits.toml");
    for message in [
        kit::corners(&missing).unwrap_err().to_string(),
        kit::limit(&missing, "idd", "max").unwrap_err().to_string(),
    ] {
        assert!(message.contains("no_such_limits.toml"), "{message}");
    }
}

// DEVICE TABLE

#[test]
fn tiny_table_is_physical() {
    let _lock = lock();
    let kit = Kit::locate().unwrap();
    let folder = tempfile::tempdir().unwrap();
    let mut lines = Vec::new();
    let table = device::table(
        &tiny_grid(),
        &kit,
        &folder.path().join("devices"),
        &folder.path().join("work"),
        &mut |line| lines.push(line.to_string()),
    )
    .unwrap();
    assert_eq!(lines[0], "device table: 2 operating points at tt in one ngspice run");
    assert_eq!(lines.last().unwrap(), "device table: 1 of 1 runs");

    // thermal voltage at 27 °C
    let thermal_voltage = 8.617333262e-5 * (27.0 + 273.15);
    assert_eq!(table.len(), 2);
    for point in &table {
        let error = point.ic / point.current - 1.0;
        assert!(
            error.abs() < 0.05,
            "ic {} for {} requested",
            point.ic,
            point.current
        );
        let ideal = point.ic / f64::from(point.instances) / thermal_voltage;
        assert!(
            (point.gm / ideal - 1.0).abs() < 0.10,
            "gm {} against ic/VT {}",
            point.gm,
            ideal
        );
        assert!(point.cbe > 0.0 && point.gx > 0.0 && point.beta > 1.0);
    }
}

#[test]
fn a_corner_is_one_ngspice_run() {
    let _lock = lock();
    let kit = Kit::locate().unwrap();
    let folder = tempfile::tempdir().unwrap();
    let grid = Grid { nx: vec![6, 10], instances: vec![1, 2, 3], ..tiny_grid() };
    let upper = Grid { nx: vec![4], instances: vec![1], collector_voltage: 1.4, ..tiny_grid() };
    let before = ngspice::started();
    let tables = device::tables(&[grid, upper], &kit, &folder.path().join("devices"), &folder.path().join("work"), &mut |_| {}).unwrap();

    // the rppd run at tt for the replica feeds, and the deck of the corner
    assert_eq!(ngspice::started() - before, 2);
    assert_eq!((tables[0].len(), tables[1].len()), (12, 2));
    assert!(folder.path().join("work/tt/deck.sp").is_file());
    assert!(folder.path().join("work/replica_feed/rppd_tt_0/run.log").is_file());
}

/// A stub ngspice on PATH that answers the rppd run with two resistances and a table deck
/// with the log `case` of tests/cases. PATH holds only the stub, so the script uses shell
/// builtins alone.
fn stub(bin: &Path, case: &str) {
    use std::os::unix::fs::PermissionsExt;
    let script = format!(
        "#!/bin/sh\nread -r title < deck.sp\ncase \"$title\" in\n  rppd*) printf 'r0 = 1.18e4\\nr1 = 4.9e5\\n' ;;\n  \
         *) while IFS= read -r line; do printf '%s\\n' \"$line\"; done < '{}' ;;\nesac\n",
        root().join("tests/cases").join(case).display()
    );
    let file = bin.join("ngspice");
    std::fs::write(&file, script).unwrap();
    std::fs::set_permissions(&file, std::fs::Permissions::from_mode(0o755)).unwrap();
}

fn table_with_stub(case: &str) -> String {
    let _lock = lock();
    let kit = Kit::locate().unwrap();
    let folder = tempfile::tempdir().unwrap();
    stub(folder.path(), case);
    let saved = std::env::var_os("PATH");
    std::env::set_var("PATH", folder.path());
    let result = device::table(&tiny_grid(), &kit, &folder.path().join("devices"), &folder.path().join("work"), &mut |_| {});
    match saved {
        Some(value) => std::env::set_var("PATH", value),
        None => std::env::remove_var("PATH"),
    }
    assert!(!device::cache_file(&tiny_grid(), &kit, &folder.path().join("devices")).exists());
    result.unwrap_err().to_string()
}

#[test]
fn a_figure_missing_from_the_deck_fails() {
    let message = table_with_stub("device_deck_missing.out");
    assert!(message.contains("ngspice run tt did not print gm_1"), "{message}");
}

#[test]
fn a_garbled_figure_of_the_deck_fails() {
    let message = table_with_stub("device_deck_garbled.out");
    assert!(message.contains("\"beta_1 = nan\""), "{message}");
}

#[test]
fn second_call_reads_the_cache_without_ngspice() {
    let _lock = lock();
    let kit = Kit::locate().unwrap();
    let folder = tempfile::tempdir().unwrap();
    let (cache, work) = (folder.path().join("devices"), folder.path().join("work"));
    let first = device::table(&tiny_grid(), &kit, &cache, &work, &mut |_| {}).unwrap();

    let empty = tempfile::tempdir().unwrap();
    let saved = std::env::var_os("PATH");
    std::env::set_var("PATH", empty.path());
    let mut lines = Vec::new();
    let second = device::table(&tiny_grid(), &kit, &cache, &work, &mut |line| {
        lines.push(line.to_string())
    });
    let mut changed = tiny_grid();
    changed.currents[1] = 1.2e-3;
    let rerun = device::table(&changed, &kit, &cache, &work, &mut |_| {});
    match saved {
        Some(value) => std::env::set_var("PATH", value),
        None => std::env::remove_var("PATH"),
    }

    assert_eq!(second.unwrap(), first);
    assert!(lines[0].contains("from"), "{lines:?}");
    let message = rerun.unwrap_err().to_string();
    assert!(
        message.contains("ngspice was not found on PATH"),
        "{message}"
    );
}

#[test]
fn a_garbled_cache_file_is_an_error() {
    let kit = Kit::locate().unwrap();
    let folder = tempfile::tempdir().unwrap();
    let cache = folder.path().join("devices");
    let file = device::cache_file(&tiny_grid(), &kit, &cache);
    std::fs::create_dir_all(&cache).unwrap();
    std::fs::copy(root().join("tests/cases/device_table_garbled.json"), &file).unwrap();
    let message = device::table(
        &tiny_grid(),
        &kit,
        &cache,
        &folder.path().join("work"),
        &mut |_| {},
    )
    .unwrap_err()
    .to_string();
    assert!(message.contains(&file.display().to_string()), "{message}");
}

// RPPD

#[test]
fn rppd_follows_the_resistor_corners() {
    let _lock = lock();
    let kit = Kit::locate().unwrap();
    let corners = kit::corners(&limits()).unwrap();
    let work = tempfile::tempdir().unwrap();
    let lengths = [23e-6, 46e-6];
    let found = device::rppd(&kit, &corners, 0.5e-6, &lengths, work.path()).unwrap();
    assert_eq!(found.len(), 6);
    let at = |name: &str, length: f64| {
        found
            .iter()
            .find(|(corner, l, _)| corner == name && *l == length)
            .map(|(_, _, resistance)| *resistance)
            .unwrap()
    };
    assert!(at("slow_cold", 23e-6) > at("tt", 23e-6) && at("tt", 23e-6) > at("fast_hot", 23e-6));

    // The heads add a fixed part, so twice the length gives a little less than twice the resistance.
    let (short, long) = (at("tt", 23e-6), at("tt", 46e-6));
    assert!(long < 2.0 * short && long > 1.5 * short, "{short} {long}");
    assert!(work.path().join("rppd_tt/run.log").is_file());
}

#[test]
fn an_odd_current_reads_back_from_the_cache() {
    // 0.9269 mA does not survive a float round trip through JSON without float_roundtrip
    let _lock = lock();
    let kit = Kit::locate().unwrap();
    let folder = tempfile::tempdir().unwrap();
    let grid = Grid { currents: vec![0.9269e-3], ..tiny_grid() };
    let cache = folder.path().join("devices");
    let first = device::table(&grid, &kit, &cache, &folder.path().join("work"), &mut |_| {}).unwrap();
    let second = device::table(&grid, &kit, &cache, &folder.path().join("again"), &mut |_| {}).unwrap();
    assert_eq!(first, second);
}
