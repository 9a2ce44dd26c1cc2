use std::collections::BTreeMap;
use std::fmt;
use std::path::{Path, PathBuf};

use serde::{Deserialize, Serialize};

use crate::design::Rppd;
use crate::kit::{Corner, Fnv, Kit, KitError};
use crate::ngspice::{self, NgspiceError, Outcome, Run};

/// The rppd chain from VBIAS to the bases of one half, in metres.
#[derive(Clone, Copy, Debug, PartialEq, Serialize, Deserialize)]
pub struct BaseFeed {
    pub segments: u32,
    pub w: f64,
    pub l: f64,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Grid {
    pub nx: Vec<u32>,
    pub instances: Vec<u32>,
    pub currents: Vec<f64>, // collector current of one half, all instances, A
    pub collector_voltage: f64,
    pub base_feed: BaseFeed,
    pub replica_nx: u32,
    pub frequency: f64, // of the small-signal Y parameters
    pub corner: Corner,
}

/// One grid point at tt. ic and vbe are measured, ic for the whole half. The small-signal
/// values are those of one instance, as ngspice prints them.
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct OpPoint {
    pub nx: u32,
    pub instances: u32,
    pub current: f64,
    pub ic: f64,
    pub vbe: f64,
    pub gm: f64,
    pub gpi: f64,
    pub gx: f64,
    pub cbe: f64,
    pub cbc: f64,
    pub cbep: f64,
    pub cbcp: f64,
    pub beta: f64,
    /// Common-emitter Y parameters of the whole half at the grid's frequency, with every
    /// parasitic of the model: y11, y12, y21, y22, each as [real, imaginary], in siemens.
    pub y: [[f64; 2]; 4],
    /// Admittance of the base feed seen from the bases at that frequency, with the rppd's own
    /// capacitance, as [real, imaginary] in siemens.
    pub feed: [f64; 2],
}

#[derive(Debug)]
pub enum DeviceError {
    Kit(KitError),
    Ngspice(NgspiceError),
    Grid(String),
    Cache {
        file: PathBuf,
        message: String,
    },
    Figure {
        run: String,
        log: PathBuf,
        name: String,
    },
}

impl fmt::Display for DeviceError {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        match self {
            DeviceError::Kit(error) => write!(f, "{error}"),
            DeviceError::Ngspice(error) => write!(f, "{error}"),
            DeviceError::Grid(message) => write!(f, "device grid: {message}"),
            DeviceError::Cache { file, message } => {
                write!(f, "device cache {}: {message}", file.display())
            }
            DeviceError::Figure { run, log, name } => {
                write!(
                    f,
                    "ngspice run {run} did not print {name} (log {})",
                    log.display()
                )
            }
        }
    }
}

impl std::error::Error for DeviceError {}

impl From<KitError> for DeviceError {
    fn from(error: KitError) -> Self {
        DeviceError::Kit(error)
    }
}

impl From<NgspiceError> for DeviceError {
    fn from(error: NgspiceError) -> Self {
        DeviceError::Ngspice(error)
    }
}

const FIGURES: [&str; 10] = [
    "ic", "vbe", "gm", "gpi", "gx", "cbe", "cbc", "cbep", "cbcp", "beta",
];
const TABLE_FORMAT: &str = "npn13G2 operating points 4";
const Y_NAMES: [&str; 4] = ["y11", "y12", "y21", "y22"];

fn figure(outcome: &Outcome, name: &str) -> Result<f64, DeviceError> {
    outcome
        .figures
        .get(name)
        .copied()
        .ok_or_else(|| DeviceError::Figure {
            run: outcome.name.clone(),
            log: outcome.log.clone(),
            name: name.to_string(),
        })
}

// GRID

impl Grid {
    fn check(&self) -> Result<(), DeviceError> {
        let fail = |message: &str| Err(DeviceError::Grid(message.to_string()));
        if self.nx.is_empty() || self.instances.is_empty() || self.currents.is_empty() {
            return fail("nx, instances and currents each need at least one value");
        }
        if self.nx.contains(&0)
            || self.instances.contains(&0)
            || self.replica_nx == 0
            || self.base_feed.segments == 0
        {
            return fail("emitter, instance and segment counts start at 1");
        }
        let positive = |value: f64| value.is_finite() && value > 0.0;
        if !self.currents.iter().all(|&current| positive(current)) {
            return fail("every current must be a positive number");
        }
        if !positive(self.base_feed.w)
            || !positive(self.base_feed.l)
            || !positive(self.collector_voltage)
            || !positive(self.frequency)
        {
            return fail("the base feed size and the collector voltage must be positive numbers");
        }
        Ok(())
    }

    /// Points in table order: nx outermost, then instances, then current.
    fn points(&self) -> Vec<(u32, u32, f64)> {
        let mut points = Vec::new();
        for &nx in &self.nx {
            for &instances in &self.instances {
                for &current in &self.currents {
                    points.push((nx, instances, current));
                }
            }
        }
        points
    }

    /// Emitters of one half over emitters of the replica.
    fn ratio(&self, nx: u32, instances: u32) -> f64 {
        f64::from(instances * nx) / f64::from(self.replica_nx)
    }

    fn describe(&self) -> String {
        format!(
            "{TABLE_FORMAT}\nnx {:?}\ninstances {:?}\ncurrents {:?}\ncollector {:?}\nfeed {} {:?} {:?}\nreplica {}\nfrequency {:?}\n",
            self.nx,
            self.instances,
            self.currents,
            self.collector_voltage,
            self.base_feed.segments,
            self.base_feed.w,
            self.base_feed.l,
            self.replica_nx,
            self.frequency
        )
    }
}

pub fn cache_file(grid: &Grid, kit: &Kit, cache: &Path) -> PathBuf {
    let mut hash = Fnv::new();
    hash.write(kit.model_key().as_bytes());
    hash.write(kit.header(&grid.corner).as_bytes());
    hash.write(grid.describe().as_bytes());
    cache.join(format!("npn13g2_{:016x}.json", hash.finish()))
}

// CACHE

#[derive(Serialize, Deserialize)]
struct CacheFile {
    grid: String,
    points: Vec<OpPoint>,
}

fn read_cache(file: &Path, grid: &Grid) -> Result<Vec<OpPoint>, DeviceError> {
    let fail = |message: String| DeviceError::Cache {
        file: file.to_path_buf(),
        message,
    };
    let text =
        std::fs::read_to_string(file).map_err(|cause| fail(format!("cannot read: {cause}")))?;
    let stored: CacheFile = serde_json::from_str(&text)
        .map_err(|cause| fail(format!("not a device table: {cause}")))?;
    let matches = stored.grid == grid.describe()
        && stored.points.len() == grid.points().len()
        && stored
            .points
            .iter()
            .zip(grid.points())
            .all(|(point, (nx, instances, current))| {
                point.nx == nx && point.instances == instances && point.current == current
            });
    if !matches {
        return Err(fail("holds the table of another grid".into()));
    }
    Ok(stored.points)
}

fn write_cache(file: &Path, grid: &Grid, points: &[OpPoint]) -> Result<(), DeviceError> {
    let fail = |message: String| DeviceError::Cache {
        file: file.to_path_buf(),
        message,
    };
    let folder = file.parent().unwrap_or(Path::new("."));
    std::fs::create_dir_all(folder)
        .map_err(|cause| fail(format!("cannot create its folder: {cause}")))?;
    let stored = CacheFile {
        grid: grid.describe(),
        points: points.to_vec(),
    };
    let text = serde_json::to_string_pretty(&stored).map_err(|cause| fail(cause.to_string()))?;

    // Written aside and renamed, so that a reader never sees half a table.
    let name = file.file_name().unwrap_or_default().to_string_lossy();
    let partial = folder.join(format!(".{name}.{}.tmp", std::process::id()));
    std::fs::write(&partial, text + "\n")
        .map_err(|cause| fail(format!("cannot write {}: {cause}", partial.display())))?;
    std::fs::rename(&partial, file)
        .map_err(|cause| fail(format!("cannot rename {}: {cause}", partial.display())))
}

// DECKS

fn number(value: f64) -> String {
    format!("{value:e}")
}

/// rppd segments in series from vbias to `end`, with the nets between them named `stem` and a number.
fn feed_chain(name: &str, stem: &str, end: &str, segments: u32, device: &str) -> String {
    let mut lines = String::new();
    for segment in 1..=segments {
        let from = if segment == 1 { "vbias".to_string() } else { format!("{stem}{}", segment - 1) };
        let to = if segment == segments { end.to_string() } else { format!("{stem}{segment}") };
        lines += &format!("{name}{segment} {from} {to} 0 {device}\n");
    }
    lines
}

/// Reference current of the replica for a half of `instances` x `nx` emitters at `current`.
fn reference(grid: &Grid, (nx, instances, current): (u32, u32, f64)) -> f64 {
    current * f64::from(grid.replica_nx) / f64::from(instances * nx)
}

/// Grids that share this key are measured in one deck: the corner, the base feed, the replica
/// and the frequency are fixed in its netlist.
fn deck_key(kit: &Kit, grid: &Grid) -> String {
    format!(
        "{}{:?} {} {:?}",
        kit.header(&grid.corner),
        grid.base_feed,
        grid.replica_nx,
        grid.frequency
    )
}

/// Lines that .if keeps one of by the value of a parameter.
fn choice(parameter: &str, lines: &[String]) -> String {
    let mut text = String::new();
    for (value, line) in lines.iter().enumerate() {
        let keyword = if value == 0 { ".if" } else { ".elseif" };
        text += &format!("{keyword} ({parameter} == {value})\n{line}\n");
    }
    text + ".endif\n"
}

/// One ngspice deck for every point of `grids`, numbered in grid order and then in table
/// order. Each point sets the parameters, resets the circuit and prints its figures with the
/// point's number appended (ic_0, vbe_0, ..).
fn corner_deck(kit: &Kit, grids: &[(&Grid, &Replica)]) -> String {
    let (first, first_replica) = grids[0];
    let feed = first.base_feed;
    let rppd = |length: &str| format!("rppd w={} l={length}", number(feed.w));
    let points: Vec<(usize, (u32, u32, f64))> = grids
        .iter()
        .enumerate()
        .flat_map(|(index, (grid, _))| grid.points().into_iter().map(move |point| (index, point)))
        .collect();
    let most = grids
        .iter()
        .flat_map(|(grid, _)| grid.instances.iter().copied())
        .max()
        .unwrap_or(1);
    let (nx, instances, _) = points[0].1;

    let mut deck = format!("npn13G2 operating points at {}, {} points\n", first.corner.name, points.len());
    deck += &kit.header(&first.corner);
    deck += &format!(
        ".param point_grid = 0 point_index = 0 point_nx = {nx} point_instances = {instances} point_replica_length = {}\n",
        number(first_replica[&(nx, instances)])
    );

    // The sources keep their values as literals, one of which .if keeps, because a value
    // that numparam writes into the netlist has 16 digits, and the op moves by up to a few
    // 1e-7 with the last bit of VCE. Instances past the first are kept the same way, so that
    // every point has exactly the netlist of its own deck once reset has read it again.
    let collector = |name: &str, net: &str| {
        let lines: Vec<String> = grids
            .iter()
            .map(|(grid, _)| format!("{name} {net} 0 {}", number(grid.collector_voltage)))
            .collect();
        choice("point_grid", &lines)
    };
    let repeated = |line: &dyn Fn(u32) -> String| {
        let mut lines = String::new();
        for instance in 1..=most {
            if instance == 1 {
                lines += &line(instance);
            } else {
                lines += &format!(".if (point_instances >= {instance})\n{}.endif\n", line(instance));
            }
        }
        lines
    };

    // Two AC sources in series with the terminals excite the device in turn, so that the
    // terminal voltages and currents of both runs give its Y parameters whatever feeds it.
    deck += "\n* DEVICE UNDER TEST\n";
    deck += &collector("Vcollector", "collector");
    deck += "Vdrive_c device_c collector dc 0 ac 0\n";
    deck += "Vdrive_b device_b base dc 0 ac 1\n";
    deck += &repeated(&|instance| format!("Xq{instance} device_c device_b 0 0 npn13G2 Nx={{point_nx}}\n"));

    deck += "\n* BASE FEED\n";
    deck += &feed_chain("Xfeed", "feed", "base", feed.segments, &rppd(&number(feed.l)));

    // VBIAS feeds both halves in lna_bias, so the other half draws its base current from the
    // replica here too. It has no AC drive, and its collector has a source of its own so that
    // ic stays the current of one half.
    deck += "\n* OTHER HALF\n";
    deck += &collector("Vother", "other_collector");
    deck += &repeated(&|instance| {
        format!("Xother{instance} other_collector other_base 0 0 npn13G2 Nx={{point_nx}}\n")
    });
    deck += &feed_chain("Xother_feed", "other_feed", "other_base", feed.segments, &rppd(&number(feed.l)));

    deck += "\n* REPLICA\n";
    let references: Vec<String> = points
        .iter()
        .map(|&(index, point)| format!("Ireference 0 vbias {}", number(reference(grids[index].0, point))))
        .collect();
    deck += &choice("point_index", &references);
    deck += &format!("Xreplica vbias replica_base 0 0 npn13G2 Nx={}\n", first.replica_nx);
    deck += &format!("Xreplica_feed vbias replica_base 0 {}\n", rppd("{point_replica_length}"));
    // The plain DC solve of many paralleled instances fed from a current source can end in
    // NaN at the hot HBT corners, so the solve starts near a forward-biased junction.
    deck += "\n.nodeset v(vbias)=0.75 v(base)=0.7 v(other_base)=0.7 v(replica_base)=0.7\n";

    // The plots are destroyed after each point, so that the next point's AC runs are ac1 and
    // ac2 again.
    deck += "\n.control\n";
    let mut next = 0;
    for (index, (grid, replica)) in grids.iter().enumerate() {
        for &nx in &grid.nx {
            for &instances in &grid.instances {
                deck += &format!("\n* Nx = {nx}, {instances} instances, VCE {} V\n", number(grid.collector_voltage));
                deck += &format!("alterparam point_grid = {index}\n");
                deck += &format!("alterparam point_nx = {nx}\nalterparam point_instances = {instances}\n");
                deck += &format!("alterparam point_replica_length = {}\n", number(replica[&(nx, instances)]));
                let numbers: Vec<String> = (next..next + grid.currents.len()).map(|point| point.to_string()).collect();
                next += grid.currents.len();
                deck += &format!("foreach point {}\n", numbers.join(" "));
                deck += "alterparam point_index = $point\nreset\nop\n";
                deck += &measurement(grid.frequency, "_$point");
                deck += "destroy all\nend\n";
            }
        }
    }
    deck += ".endc\n.end\n";
    deck
}

/// The deck of one grid point alone, as the table was measured before the corner deck.
#[cfg(test)]
fn point_deck(
    kit: &Kit,
    grid: &Grid,
    (nx, instances, current): (u32, u32, f64),
    replica_length: f64,
) -> String {
    let feed = grid.base_feed;
    let rppd = |length: f64| format!("rppd w={} l={}", number(feed.w), number(length));
    let mut deck = format!(
        "npn13G2 operating point, Nx = {nx}, {instances} instances, {} A\n",
        number(current)
    );
    deck += &kit.header(&grid.corner);

    deck += "\n* DEVICE UNDER TEST\n";
    deck += &format!(
        "Vcollector collector 0 {}\n",
        number(grid.collector_voltage)
    );
    deck += "Vdrive_c device_c collector dc 0 ac 0\n";
    deck += "Vdrive_b device_b base dc 0 ac 1\n";
    for instance in 1..=instances {
        deck += &format!("Xq{instance} device_c device_b 0 0 npn13G2 Nx={nx}\n");
    }

    deck += "\n* BASE FEED\n";
    deck += &feed_chain("Xfeed", "feed", "base", feed.segments, &rppd(feed.l));

    deck += "\n* OTHER HALF\n";
    deck += &format!("Vother other_collector 0 {}\n", number(grid.collector_voltage));
    for instance in 1..=instances {
        deck += &format!("Xother{instance} other_collector other_base 0 0 npn13G2 Nx={nx}\n");
    }
    deck += &feed_chain("Xother_feed", "other_feed", "other_base", feed.segments, &rppd(feed.l));

    deck += "\n* REPLICA\n";
    deck += &format!("Ireference 0 vbias {}\n", number(reference(grid, (nx, instances, current))));
    deck += &format!(
        "Xreplica vbias replica_base 0 0 npn13G2 Nx={}\n",
        grid.replica_nx
    );
    deck += &format!(
        "Xreplica_feed vbias replica_base 0 {}\n",
        rppd(replica_length)
    );

    deck += "\n.nodeset v(vbias)=0.75 v(base)=0.7 v(other_base)=0.7 v(replica_base)=0.7\n";
    deck += "\n.control\nop\n";
    deck += &measurement(grid.frequency, "");
    deck += ".endc\n.end\n";
    deck
}

/// ngspice control lines that print the figures of one point after its op, each name with
/// `suffix` appended.
fn measurement(frequency: f64, suffix: &str) -> String {
    let mut lines = format!("let ic{suffix} = -i(Vcollector)\n");
    for name in &FIGURES[1..] {
        lines += &format!("let {name}{suffix} = @q.xq1.qnpn13g2[{name}]\n");
    }
    let names: Vec<String> = FIGURES.iter().map(|name| format!("{name}{suffix}")).collect();
    lines += &format!("print {}\n", names.join(" "));
    lines += &small_signal_as(frequency, suffix);
    lines
}

/// ngspice control lines that measure the Y parameters of the device between device_b,
/// device_c and ground from two AC runs.
pub fn small_signal(frequency: f64) -> String {
    small_signal_as(frequency, "")
}

fn small_signal_as(frequency: f64, suffix: &str) -> String {
    let mut lines = String::new();
    let f = number(frequency);
    for (base, collector) in [(1, 0), (0, 1)] {
        lines += &format!("alter Vdrive_b acmag = {base}\nalter Vdrive_c acmag = {collector}\n");
        lines += &format!("ac lin 1 {f} {f}\n");
    }
    // the two AC runs are the plots ac1 and ac2, after the operating point
    lines += "setplot ac2\n";
    for run in [1, 2] {
        lines += &format!("let vb{run} = ac{run}.v(device_b)\nlet vc{run} = ac{run}.v(device_c)\n");
        lines += &format!("let ib{run} = -ac{run}.i(vdrive_b)\nlet ic{run} = -ac{run}.i(vdrive_c)\n");
    }
    lines += "let det = vb1 * vc2 - vb2 * vc1\n";
    lines += "let y11 = (ib1 * vc2 - ib2 * vc1) / det\n";
    lines += "let y12 = (ib2 * vb1 - ib1 * vb2) / det\n";
    lines += "let y21 = (ic1 * vc2 - ic2 * vc1) / det\n";
    lines += "let y22 = (ic2 * vb1 - ic1 * vb2) / det\n";
    for name in Y_NAMES {
        lines += &format!("let {name}_re{suffix} = real({name})\nlet {name}_im{suffix} = imag({name})\n");
        lines += &format!("print {name}_re{suffix} {name}_im{suffix}\n");
    }
    // the base drive's current leaves the node base into the feed, whose far end is VBIAS
    lines += "let feed = ac1.i(vdrive_b) / ac1.v(base)\n";
    lines += &format!("let feed_re{suffix} = real(feed)\nlet feed_im{suffix} = imag(feed)\n");
    lines += &format!("print feed_re{suffix} feed_im{suffix}\n");
    lines
}

fn rppd_deck(kit: &Kit, corner: &Corner, w: f64, lengths: &[f64]) -> String {
    let mut deck = format!("rppd resistance at {}, w = {}\n", corner.name, number(w));
    deck += &kit.header(corner);
    deck += "\n";
    for (index, length) in lengths.iter().enumerate() {
        deck += &format!("Vlength{index} end{index} 0 1\n");
        deck += &format!(
            "Xlength{index} end{index} 0 0 rppd w={} l={}\n",
            number(w),
            number(*length)
        );
    }
    deck += "\n.control\nop\n";
    for index in 0..lengths.len() {
        deck += &format!("let r{index} = -1 / i(Vlength{index})\nprint r{index}\n");
    }
    deck += ".endc\n.end\n";
    deck
}

/// Q2 of a half with the bleed from its emitter to VSS.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Cascode {
    pub nx: u32,
    pub bleed: Rppd,
    pub bleed_segments: u32,
}

/// The cascode base of lna_bias at one corner: the rppd divider XRCASH over XRCASL on two
/// diode-connected npn13G2, and the Q2 of both halves with their emitters sinking `current`
/// and their bleeds.
fn cascode_deck(kit: &Kit, corner: &Corner, divider: (Rppd, Rppd), cascode: Cascode, current: f64) -> String {
    let rppd = |size: Rppd| format!("rppd w={} l={}", number(size.w), number(size.l));
    let cascode_nx = cascode.nx;
    let mut deck = format!(
        "cascode base at {}, Q2 Nx = {cascode_nx}, {} A each\n",
        corner.name,
        number(current)
    );
    deck += &kit.header(corner);

    deck += "\n* DIVIDER\n";
    deck += &format!("Vsupply vdd 0 {}\n", number(corner.vdd));
    deck += &format!("XRCASH vdd vcas 0 {}\n", rppd(divider.0));
    deck += &format!("XRCASL vcas stack2 0 {}\n", rppd(divider.1));
    deck += "XQSTACK2 stack2 stack2 stack1 0 npn13G2 Nx=1\n";
    deck += "XQSTACK1 stack1 stack1 0 0 npn13G2 Nx=1\n";

    deck += "\n* CASCODES\n";
    for half in ["p", "n"] {
        deck += &format!("XQ2{half} vdd vcas mid{half} 0 npn13G2 Nx={cascode_nx}\n");
        deck += &format!("Imid{half} mid{half} 0 {}\n", number(current));
        for index in 1..=cascode.bleed_segments {
            let from = if index == 1 { format!("mid{half}") } else { format!("bl{half}_{}", index - 1) };
            let to = if index == cascode.bleed_segments { "0".to_string() } else { format!("bl{half}_{index}") };
            deck += &format!("XRBL{half}_{index} {from} {to} 0 {}\n", rppd(cascode.bleed));
        }
    }

    deck += "\n.control\nop\n";
    deck += "let vcas_v = v(vcas)\nlet mid_v = v(midp)\nprint vcas_v mid_v\n";
    deck += ".endc\n.end\n";
    deck
}

// CASCODE BASE

/// VCAS and the emitter node MID of Q2 at one corner, in volts.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct CascodeBase {
    pub vcas: f64,
    pub mid: f64,
}

/// One operating point a corner of the divider and stack that make VCAS, as lna_bias builds
/// them, loaded by the Q2 of both halves at that corner's collector current.
pub fn cascode_base(
    kit: &Kit,
    corners: &[Corner],
    currents: &[f64],
    divider: (Rppd, Rppd),
    cascode: Cascode,
    work: &Path,
) -> Result<Vec<CascodeBase>, DeviceError> {
    if corners.len() != currents.len() || !currents.iter().all(|current| current.is_finite() && *current > 0.0) {
        return Err(DeviceError::Grid("the cascode base needs one positive current a corner".into()));
    }
    let runs = corners
        .iter()
        .zip(currents)
        .map(|(corner, &current)| Run {
            name: format!("cascode_{}", corner.name),
            deck: cascode_deck(kit, corner, divider, cascode, current),
        })
        .collect();
    let outcomes = ngspice::run_all(runs, work, &kit.spiceinit(), &mut |_, _| {})?;
    outcomes
        .iter()
        .map(|outcome| Ok(CascodeBase { vcas: figure(outcome, "vcas_v")?, mid: figure(outcome, "mid_v")? }))
        .collect()
}

// RESISTANCE

pub fn rppd(
    kit: &Kit,
    corners: &[Corner],
    w: f64,
    lengths: &[f64],
    work: &Path,
) -> Result<Vec<(String, f64, f64)>, DeviceError> {
    if !(w.is_finite() && w > 0.0)
        || lengths.is_empty()
        || !lengths.iter().all(|l| l.is_finite() && *l > 0.0)
    {
        return Err(DeviceError::Grid(
            "rppd needs a positive width and at least one positive length".into(),
        ));
    }
    let runs = corners
        .iter()
        .map(|corner| Run {
            name: format!("rppd_{}", corner.name),
            deck: rppd_deck(kit, corner, w, lengths),
        })
        .collect();
    let outcomes = ngspice::run_all(runs, work, &kit.spiceinit(), &mut |_, _| {})?;
    let mut found = Vec::new();
    for (corner, outcome) in corners.iter().zip(&outcomes) {
        for (index, &length) in lengths.iter().enumerate() {
            let resistance = figure(outcome, &format!("r{index}"))?;
            found.push((corner.name.clone(), length, resistance));
        }
    }
    Ok(found)
}

/// The length of one rppd whose resistance is `multiple` times that of one of length `length`.
/// rppd is affine in its length (the heads add a fixed part), so two measured points solve it.
fn replica_length(length: f64, multiple: f64, short: f64, long: f64) -> f64 {
    let long_length = multiple * length;
    if (long_length - length).abs() <= f64::EPSILON * length {
        return length;
    }
    let slope = (long - short) / (long_length - length);
    long_length + (multiple * short - long) / slope
}

/// Length of one rppd of the base feed's width whose resistance at tt is `multiple` times that
/// of one segment of the feed, from an rppd run, so that the heads of both count.
pub fn replica_feed_length(kit: &Kit, feed: &BaseFeed, multiple: f64, work: &Path) -> Result<f64, DeviceError> {
    let measured = rppd(kit, &[Corner::typical()], feed.w, &[feed.l, multiple * feed.l], work)?;
    Ok(replica_length(feed.l, multiple, measured[0].2, measured[1].2))
}

/// Length of one rppd of width `w` whose resistance at tt is `resistance`, from two lengths
/// measured in one run, since rppd is affine in its length.
pub fn rppd_length_for(kit: &Kit, w: f64, resistance: f64, work: &Path) -> Result<f64, DeviceError> {
    const SHORT: f64 = 10e-6;
    const LONG: f64 = 40e-6;
    let measured = rppd(kit, &[Corner::typical()], w, &[SHORT, LONG], work)?;
    let slope = (measured[1].2 - measured[0].2) / (LONG - SHORT);
    let length = SHORT + (resistance - measured[0].2) / slope;
    if !(length.is_finite() && length > 0.0) {
        return Err(DeviceError::Grid(format!(
            "no rppd {:.2} um wide gives {resistance:.1} ohm at tt",
            w * 1e6
        )));
    }
    Ok(length)
}

/// Replica base resistor lengths by (nx, instances).
type Replica = BTreeMap<(u32, u32), f64>;

/// The replica lengths of every grid, from one rppd run at tt for each base feed among them.
fn replica_lengths(kit: &Kit, grids: &[&Grid], work: &Path) -> Result<Vec<Replica>, DeviceError> {
    let multiple = |grid: &Grid, (nx, instances): (u32, u32)| {
        grid.ratio(nx, instances) * f64::from(grid.base_feed.segments)
    };
    let pairs = |grid: &Grid| {
        let mut pairs: Vec<(u32, u32)> = grid
            .points()
            .iter()
            .map(|&(nx, instances, _)| (nx, instances))
            .collect();
        pairs.sort();
        pairs.dedup();
        pairs
    };

    // multiples of each feed
    let mut feeds: Vec<(BaseFeed, Vec<f64>)> = Vec::new();
    for grid in grids {
        let index = match feeds.iter().position(|(feed, _)| *feed == grid.base_feed) {
            Some(index) => index,
            None => {
                feeds.push((grid.base_feed, Vec::new()));
                feeds.len() - 1
            }
        };
        feeds[index].1.extend(pairs(grid).into_iter().map(|pair| multiple(grid, pair)));
    }
    for (_, multiples) in &mut feeds {
        multiples.sort_by(f64::total_cmp);
        multiples.dedup();
    }

    let runs = feeds
        .iter()
        .enumerate()
        .map(|(index, (feed, multiples))| {
            let mut lengths = vec![feed.l];
            lengths.extend(multiples.iter().map(|multiple| multiple * feed.l));
            Run {
                name: format!("rppd_tt_{index}"),
                deck: rppd_deck(kit, &Corner::typical(), feed.w, &lengths),
            }
        })
        .collect();
    let outcomes = ngspice::run_all(runs, work, &kit.spiceinit(), &mut |_, _| {})?;

    let mut solved = Vec::new();
    for ((feed, multiples), outcome) in feeds.iter().zip(&outcomes) {
        let short = figure(outcome, "r0")?;
        let mut lengths = Vec::new();
        for (index, &multiple) in multiples.iter().enumerate() {
            let long = figure(outcome, &format!("r{}", index + 1))?;
            lengths.push(replica_length(feed.l, multiple, short, long));
        }
        solved.push(lengths);
    }
    Ok(grids
        .iter()
        .map(|grid| {
            let feed = feeds
                .iter()
                .position(|(feed, _)| *feed == grid.base_feed)
                .unwrap_or_default();
            pairs(grid)
                .into_iter()
                .map(|pair| {
                    let index = feeds[feed]
                        .1
                        .iter()
                        .position(|&found| found == multiple(grid, pair))
                        .unwrap_or_default();
                    (pair, solved[feed][index])
                })
                .collect()
        })
        .collect())
}

// TABLE

/// Progress lines at each tenth of the runs.
struct Tenths {
    reported: usize,
}

impl Tenths {
    fn passed(&mut self, done: usize, total: usize) -> bool {
        let tenth = done * 10 / total.max(1);
        let passed = tenth > self.reported;
        if passed {
            self.reported = tenth;
        }
        passed
    }
}

/// The figures of one point, printed with `suffix` after each name.
fn op_point(outcome: &Outcome, (nx, instances, current): (u32, u32, f64), suffix: &str) -> Result<OpPoint, DeviceError> {
    let value = |name: &str| figure(outcome, &format!("{name}{suffix}"));
    Ok(OpPoint {
        nx,
        instances,
        current,
        ic: value("ic")?,
        vbe: value("vbe")?,
        gm: value("gm")?,
        gpi: value("gpi")?,
        gx: value("gx")?,
        cbe: value("cbe")?,
        cbc: value("cbc")?,
        cbep: value("cbep")?,
        cbcp: value("cbcp")?,
        beta: value("beta")?,
        y: [
            [value("y11_re")?, value("y11_im")?],
            [value("y12_re")?, value("y12_im")?],
            [value("y21_re")?, value("y21_im")?],
            [value("y22_re")?, value("y22_im")?],
        ],
        feed: [value("feed_re")?, value("feed_im")?],
    })
}

pub fn table(
    grid: &Grid,
    kit: &Kit,
    cache: &Path,
    work: &Path,
    log: &mut dyn FnMut(&str),
) -> Result<Vec<OpPoint>, DeviceError> {
    let mut tables = tables(std::slice::from_ref(grid), kit, cache, work, log)?;
    Ok(tables.remove(0))
}

/// The table of every grid. Those that the cache does not hold are measured by one ngspice
/// deck a corner, all decks at once, after one rppd run at tt for the replica feeds of all.
pub fn tables(
    grids: &[Grid],
    kit: &Kit,
    cache: &Path,
    work: &Path,
    log: &mut dyn FnMut(&str),
) -> Result<Vec<Vec<OpPoint>>, DeviceError> {
    for grid in grids {
        grid.check()?;
    }
    let files: Vec<PathBuf> = grids.iter().map(|grid| cache_file(grid, kit, cache)).collect();

    // cached tables
    let mut missing: Vec<usize> = Vec::new();
    for (index, (grid, file)) in grids.iter().zip(&files).enumerate() {
        if file.exists() {
            let table = read_cache(file, grid)?;
            log(&format!(
                "device table: {} operating points from {}",
                table.len(),
                file.display()
            ));
        } else if !missing.iter().any(|&other| files[other] == *file) {
            missing.push(index);
        }
    }

    if !missing.is_empty() {
        let measured: Vec<&Grid> = missing.iter().map(|&index| &grids[index]).collect();
        let replicas = replica_lengths(kit, &measured, &work.join("replica_feed"))?;

        // decks by corner
        let mut decks: Vec<(String, Vec<usize>)> = Vec::new();
        for (position, grid) in measured.iter().enumerate() {
            let key = deck_key(kit, grid);
            match decks.iter_mut().find(|(found, _)| *found == key) {
                Some((_, members)) => members.push(position),
                None => decks.push((key, vec![position])),
            }
        }
        let mut runs = Vec::new();
        for (deck, (_, members)) in decks.iter().enumerate() {
            let corner = &measured[members[0]].corner.name;
            let earlier = decks[..deck]
                .iter()
                .filter(|(_, other)| measured[other[0]].corner.name == *corner)
                .count();
            let name = if earlier == 0 { corner.clone() } else { format!("{corner}_{earlier}") };
            let points: usize = members.iter().map(|&member| measured[member].points().len()).sum();
            log(&format!("device table: {points} operating points at {corner} in one ngspice run"));
            let grids: Vec<(&Grid, &Replica)> = members
                .iter()
                .map(|&member| (measured[member], &replicas[member]))
                .collect();
            runs.push(Run { name, deck: corner_deck(kit, &grids) });
        }
        let mut tenths = Tenths { reported: 0 };
        let outcomes = ngspice::run_all(runs, work, &kit.spiceinit(), &mut |done, total| {
            if tenths.passed(done, total) {
                log(&format!("device table: {done} of {total} runs"));
            }
        })?;

        // Points are numbered through the deck in grid order, as corner_deck prints them.
        for ((_, members), outcome) in decks.iter().zip(&outcomes) {
            let mut number = 0;
            for &member in members {
                let grid = measured[member];
                let mut table = Vec::new();
                for point in grid.points() {
                    table.push(op_point(outcome, point, &format!("_{number}"))?);
                    number += 1;
                }
                write_cache(&files[missing[member]], grid, &table)?;
            }
        }
    }

    // The tables are returned as read back from their files, because serde_json can round the
    // last digit of a float, and a later call that reads the cache must give the same numbers.
    grids
        .iter()
        .zip(&files)
        .map(|(grid, file)| read_cache(file, grid))
        .collect()
}

#[cfg(test)]
mod tests {
    use super::*;

    fn grid() -> Grid {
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

    #[test]
    fn deck_repeats_instances_and_segments() {
        let kit = Kit::locate().unwrap();
        let deck = point_deck(&kit, &grid(), (10, 2, 1.55e-3), 930e-6);
        assert_eq!(deck.matches("npn13G2 Nx=10\n").count(), 4);
        assert_eq!(deck.matches("rppd w=5e-7 l=2.3e-5\n").count(), 8);
        assert!(deck.contains("Xfeed1 vbias feed1 0 "));
        assert!(deck.contains("Xfeed4 feed3 base 0 "));
        assert!(deck.contains("Xq2 device_c device_b 0 0 npn13G2 Nx=10\n"));

        // the other half, from the same VBIAS and at the same VCE, without a drive
        assert!(deck.contains("Vother other_collector 0 1.15e0\n"));
        assert!(deck.contains("Xother2 other_collector other_base 0 0 npn13G2 Nx=10\n"));
        assert!(deck.contains("Xother_feed1 vbias other_feed1 0 "));
        assert!(deck.contains("Xother_feed4 other_feed3 other_base 0 "));
        assert!(!deck.contains("other_collector dc 0 ac"));
        assert!(deck.contains("let ic = -i(Vcollector)\n"));
        assert!(deck.contains("Ireference 0 vbias 1.55e-4\n"));
        assert!(deck.contains("Xreplica_feed vbias replica_base 0 rppd w=5e-7 l=9.3e-4\n"));
        assert!(!deck.contains(" m="));
    }

    #[test]
    fn corner_deck_keeps_the_netlist_of_each_point() {
        let kit = Kit::locate().unwrap();
        let wide = Grid { nx: vec![6, 10], instances: vec![1, 3], ..grid() };
        let upper = Grid { nx: vec![4], instances: vec![1], collector_voltage: 1.4, ..grid() };
        let replica = |grid: &Grid| -> Replica { grid.points().iter().map(|&(nx, instances, _)| ((nx, instances), 1e-4)).collect() };
        let (wide_replica, upper_replica) = (replica(&wide), replica(&upper));
        let deck = corner_deck(&kit, &[(&wide, &wide_replica), (&upper, &upper_replica)]);
        assert!(deck.starts_with("npn13G2 operating points at tt, 10 points\n"));
        assert!(deck.contains(".if (point_grid == 0)\nVcollector collector 0 1.15e0\n.elseif (point_grid == 1)\nVcollector collector 0 1.4e0\n.endif\n"));
        assert!(deck.contains(".if (point_instances >= 3)\nXq3 device_c device_b 0 0 npn13G2 Nx={point_nx}\n.endif\n"));
        assert!(deck.contains(".elseif (point_index == 9)\nIreference 0 vbias 7.75e-4\n.endif\n"));
        assert!(deck.contains("foreach point 8 9\nalterparam point_index = $point\nreset\nop\nlet ic_$point = -i(Vcollector)\n"));
        assert_eq!(deck.matches("\nreset\n").count(), 5);
        assert_eq!(deck.matches(".control").count(), 1);
        assert!(!deck.contains(" m="));
    }

    #[test]
    fn corner_deck_and_point_decks_agree() {
        let _lock = ngspice::PATH_LOCK.lock().unwrap_or_else(|poisoned| poisoned.into_inner());
        let kit = Kit::locate().unwrap();
        let limits = Path::new(env!("CARGO_MANIFEST_DIR")).join("signoff/lna.limits.toml");
        let corner = crate::kit::corners(&limits).unwrap().into_iter().find(|corner| corner.name == "slow_cold").unwrap();
        let grid = Grid { nx: vec![6, 10], instances: vec![1, 3], currents: vec![0.7e-3, 1.3e-3], corner, ..grid() };
        let folder = tempfile::tempdir().unwrap();
        let table = table(&grid, &kit, &folder.path().join("cache"), &folder.path().join("table"), &mut |_| {}).unwrap();

        let work = folder.path().join("points");
        let replica = replica_lengths(&kit, &[&grid], &work).unwrap().remove(0);
        let runs = grid
            .points()
            .iter()
            .enumerate()
            .map(|(index, &point)| Run { name: format!("point{index}"), deck: point_deck(&kit, &grid, point, replica[&(point.0, point.1)]) })
            .collect();
        let outcomes = ngspice::run_all(runs, &work, &kit.spiceinit(), &mut |_, _| {}).unwrap();
        let alone: Vec<OpPoint> = grid.points().into_iter().zip(&outcomes).map(|(point, outcome)| op_point(outcome, point, "").unwrap()).collect();
        assert_eq!(table, alone);
    }

    #[test]
    fn cascode_deck_is_the_divider_as_built() {
        let kit = Kit::locate().unwrap();
        let corner = Corner { vdd: 2.5, ..Corner::typical() };
        let divider = (Rppd { w: 1e-6, l: 55e-6 }, Rppd { w: 1e-6, l: 40e-6 });
        let bleed = Rppd { w: 0.5e-6, l: 23e-6 };
        let deck = cascode_deck(&kit, &corner, divider, Cascode { nx: 4, bleed, bleed_segments: 3 }, 1.1e-3);
        assert!(deck.contains("Vsupply vdd 0 2.5e0\n"));
        assert!(deck.contains("XRCASH vdd vcas 0 rppd w=1e-6 l=5.5e-5\n"));
        assert!(deck.contains("XRCASL vcas stack2 0 rppd w=1e-6 l=4e-5\n"));
        assert!(deck.contains("XQSTACK2 stack2 stack2 stack1 0 npn13G2 Nx=1\n"));
        assert!(deck.contains("XQSTACK1 stack1 stack1 0 0 npn13G2 Nx=1\n"));
        for half in ["p", "n"] {
            assert!(deck.contains(&format!("XQ2{half} vdd vcas mid{half} 0 npn13G2 Nx=4\n")));
            assert!(deck.contains(&format!("Imid{half} mid{half} 0 1.1e-3\n")));
            assert!(deck.contains(&format!("XRBL{half}_1 mid{half} bl{half}_1 0 rppd w=5e-7 l=2.3e-5\n")));
            assert!(deck.contains(&format!("XRBL{half}_3 bl{half}_2 0 0 rppd w=5e-7 l=2.3e-5\n")));
        }
        assert!(deck.contains(".temp 27\n"));
        assert!(!deck.contains(" m="));
    }

    #[test]
    fn cascode_base_needs_a_current_a_corner() {
        let kit = Kit::locate().unwrap();
        let divider = (Rppd { w: 1e-6, l: 55e-6 }, Rppd { w: 1e-6, l: 40e-6 });
        let work = Path::new("unused");
        let corners = [Corner::typical()];
        let cascode = Cascode { nx: 4, bleed: Rppd { w: 0.5e-6, l: 23e-6 }, bleed_segments: 16 };
        assert!(cascode_base(&kit, &corners, &[], divider, cascode, work).is_err());
        assert!(cascode_base(&kit, &corners, &[f64::NAN], divider, cascode, work).is_err());
        assert!(cascode_base(&kit, &corners, &[-1e-3], divider, cascode, work).is_err());
    }

    #[test]
    fn replica_length_counts_the_heads() {
        let resistance = |length: f64| 140.0 + 520e6 * length;
        let length = 23e-6;
        let solved = replica_length(length, 40.0, resistance(length), resistance(40.0 * length));
        assert!((resistance(solved) / (40.0 * resistance(length)) - 1.0).abs() < 1e-12);
        assert!(solved > 40.0 * length);
        assert_eq!(replica_length(length, 1.0, 1.0, 1.0), length);
    }

    #[test]
    fn cache_name_follows_every_grid_value() {
        let kit = Kit::locate().unwrap();
        let base = cache_file(&grid(), &kit, Path::new("cache"));
        assert_eq!(base, cache_file(&grid(), &kit, Path::new("cache")));
        let mut changed = grid();
        changed.currents[1] = 1.56e-3;
        assert_ne!(base, cache_file(&changed, &kit, Path::new("cache")));
        let mut changed = grid();
        changed.base_feed.l = 24e-6;
        assert_ne!(base, cache_file(&changed, &kit, Path::new("cache")));
        let mut changed = grid();
        changed.collector_voltage = 1.2;
        assert_ne!(base, cache_file(&changed, &kit, Path::new("cache")));
    }

    #[test]
    fn progress_is_reported_by_tenths() {
        let mut tenths = Tenths { reported: 0 };
        let lines: Vec<usize> = (1..=80).filter(|&done| tenths.passed(done, 80)).collect();
        assert_eq!(lines, vec![8, 16, 24, 32, 40, 48, 56, 64, 72, 80]);
    }

    #[test]
    fn empty_or_zero_grids_are_refused() {
        let mut bad = grid();
        bad.nx.clear();
        assert!(bad.check().is_err());
        let mut bad = grid();
        bad.currents[0] = -1e-3;
        assert!(bad.check().is_err());
        let mut bad = grid();
        bad.replica_nx = 0;
        assert!(bad.check().is_err());
        assert!(grid().check().is_ok());
    }
}
