use std::fs;
use std::path::{Path, PathBuf};

use crate::design::Design;
use crate::doc::InputError;
use crate::spec::Spec;
use crate::{bench, layout, lef, netlist, symbol};

#[derive(Debug)]
pub enum EmitError {
    Input(InputError),
    Design(String),
    Write(PathBuf, String),
}

impl std::fmt::Display for EmitError {
    fn fmt(&self, f: &mut std::fmt::Formatter) -> std::fmt::Result {
        match self {
            EmitError::Input(error) => write!(f, "{error}"),
            EmitError::Design(message) => write!(f, "{message}"),
            EmitError::Write(path, message) => write!(f, "{}: cannot write: {message}", path.display()),
        }
    }
}

impl From<InputError> for EmitError {
    fn from(error: InputError) -> Self {
        EmitError::Input(error)
    }
}

/// The design file that belongs to a spec file: specs/NAME.toml gives design/NAME.toml.
pub fn design_path(spec: &Path) -> PathBuf {
    let name = spec.file_name().unwrap_or_default();
    let root = spec.parent().and_then(Path::parent).unwrap_or(Path::new(""));
    root.join("design").join(name)
}

/// Every file that emit writes, relative to the output folder, with its contents. The first
/// line of each names the files that it was written from, as given.
pub fn render(spec: &Spec, design: &Design, spec_file: &Path, design_file: &Path) -> Result<Vec<(PathBuf, Vec<u8>)>, EmitError> {
    if design.base_feed_segments % 2 != 0 {
        return Err(EmitError::Design(
            "base_feed.segments must be even, so that both ends of the base feed sit at the bottom".into(),
        ));
    }
    let from_design = design_file.display().to_string();
    let from_both = format!("{} and {from_design}", spec_file.display());
    let netlist_text = netlist::write(design, &from_design);
    let symbol = symbol::text(netlist::TOP_CELL, &netlist::TOP_PORTS, &netlist_text, &from_design)
        .map_err(|error| EmitError::Design(format!("symbol of {}: {error}", netlist::TOP_CELL)))?;
    let mut files = vec![
        (PathBuf::from("netlist/lna.spice"), netlist_text.into_bytes()),
        (PathBuf::from("xschem/lna.sym"), symbol.into_bytes()),
    ];
    // the cells apart too, to check either alone while drawing it
    let top = layout::top::build(design).map_err(EmitError::Design)?;
    let core = layout::core::build(design).map_err(EmitError::Design)?;
    let bias = layout::bias::build(design).map_err(EmitError::Design)?;
    for cell in [&top, &core, &bias] {
        files.extend(views(cell)?);
    }
    let lef = lef::text(&top, &netlist::TOP_PORTS, &from_design)
        .map_err(|error| EmitError::Design(format!("LEF of {}: {error}", top.name)))?;
    files.push((PathBuf::from("lef/lna.lef"), lef.into_bytes()));
    files.push((PathBuf::from("bench.param"), bench::write(spec, design, &from_both).into_bytes()));
    let probes = bench::probes(design, &from_design).map_err(EmitError::Design)?;
    files.push((PathBuf::from("probes.inc"), probes.into_bytes()));
    Ok(files)
}

/// The routing GDS of a cell and the list of PCells that klayout/pcells.py adds to it.
fn views(cell: &layout::Cell) -> Result<Vec<(PathBuf, Vec<u8>)>, EmitError> {
    let mut gds = Vec::new();
    layout::gds::library(cell)
        .write(&mut gds)
        .map_err(|error| EmitError::Design(format!("GDS of {}: {error}", cell.name)))?;
    let devices = serde_json::to_string_pretty(&layout::gds::device_list(cell)).expect("device list") + "\n";
    Ok(vec![
        (PathBuf::from(format!("gds/{}_route.gds", cell.name)), gds),
        (PathBuf::from(format!("layout/{}_devices.json", cell.name)), devices.into_bytes()),
    ])
}

/// Reads both inputs and renders everything before the first file is written, then writes the
/// whole set or nothing, so that a bad input or a failed write leaves the output folder as it was.
pub fn emit(spec_path: &Path, design_file: &Path, out: &Path) -> Result<Vec<PathBuf>, EmitError> {
    let spec = Spec::load(spec_path)?;
    let design = Design::load(design_file)?;
    let files = render(&spec, &design, spec_path, design_file)?;
    let targets: Vec<PathBuf> = files.iter().map(|(relative, _)| out.join(relative)).collect();

    // a folder in the place of a file would stop a rename halfway through the set
    if let Some(folder) = targets.iter().find(|path| path.is_dir()) {
        return Err(EmitError::Write(folder.clone(), "is a folder".into()));
    }

    // every file beside its place first
    let mut made = Vec::new();
    let mut partials = Vec::new();
    let staged = stage(&files, &targets, &mut made, &mut partials);
    if let Err(error) = staged {
        undo(&partials, &made);
        return Err(error);
    }

    // then every file into its place
    for (partial, path) in partials.iter().zip(&targets) {
        if let Err(error) = fs::rename(partial, path) {
            undo(&partials, &[]);
            return Err(EmitError::Write(path.clone(), error.to_string()));
        }
    }
    Ok(targets)
}

fn partial_of(path: &Path) -> PathBuf {
    let mut name = path.file_name().unwrap_or_default().to_os_string();
    name.push(".partial");
    path.with_file_name(name)
}

fn stage(
    files: &[(PathBuf, Vec<u8>)],
    targets: &[PathBuf],
    made: &mut Vec<PathBuf>,
    partials: &mut Vec<PathBuf>,
) -> Result<(), EmitError> {
    for ((_, contents), path) in files.iter().zip(targets) {
        let fail = |error: std::io::Error| EmitError::Write(path.clone(), error.to_string());
        if let Some(parent) = path.parent() {
            let missing: Vec<PathBuf> = parent.ancestors().take_while(|folder| !folder.exists()).map(Path::to_path_buf).collect();
            fs::create_dir_all(parent).map_err(fail)?;
            made.extend(missing.into_iter().rev());
        }
        let partial = partial_of(path);
        partials.push(partial.clone());
        fs::write(&partial, contents).map_err(fail)?;
    }
    Ok(())
}

/// Removes the staged files and the folders made for them, deepest first.
fn undo(partials: &[PathBuf], made: &[PathBuf]) {
    for partial in partials {
        let _ = fs::remove_file(partial);
    }
    for folder in made.iter().rev() {
        let _ = fs::remove_dir(folder);
    }
}
