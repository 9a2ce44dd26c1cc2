use std::collections::BTreeSet;
use std::fmt;
use std::path::{Path, PathBuf};

const KIT: &str = "ihp-sg13g2";
const DEFAULT_PDK_ROOT: &str = "/opt/pdk";

#[derive(Debug)]
pub struct KitError {
    pub path: PathBuf,
    pub message: String,
}

impl fmt::Display for KitError {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        write!(f, "{}: {}", self.path.display(), self.message)
    }
}

impl std::error::Error for KitError {}

fn error(path: &Path, message: impl fmt::Display) -> KitError {
    KitError {
        path: path.to_path_buf(),
        message: message.to_string(),
    }
}

/// The installed IHP SG13G2 kit, with its ngspice start-up lines and a hash of its models.
#[derive(Clone, Debug)]
pub struct Kit {
    root: PathBuf,
    init: Vec<String>,
    key: String,
}

impl Kit {
    pub fn locate() -> Result<Kit, KitError> {
        let pdk_root = std::env::var_os("PDK_ROOT")
            .filter(|value| !value.is_empty())
            .map(PathBuf::from)
            .unwrap_or_else(|| PathBuf::from(DEFAULT_PDK_ROOT));
        Kit::at(&pdk_root.join(KIT))
    }

    /// The kit in a given folder, for a kit that is not under PDK_ROOT.
    pub fn at(root: &Path) -> Result<Kit, KitError> {
        if !root.is_dir() {
            return Err(error(
                root,
                "the kit folder does not exist (PDK_ROOT names the folder above it)",
            ));
        }
        let mut kit = Kit {
            root: root.to_path_buf(),
            init: Vec::new(),
            key: String::new(),
        };
        if !kit.models().is_dir() {
            return Err(error(&kit.models(), "the kit has no ngspice models here"));
        }
        kit.init = kit.read_init()?;
        kit.key = kit.hash_models()?;
        Ok(kit)
    }

    pub fn root(&self) -> &Path {
        &self.root
    }

    fn models(&self) -> PathBuf {
        self.root.join("libs.tech/ngspice/models")
    }

    fn libraries(&self, corner: &Corner) -> Vec<(PathBuf, String)> {
        let models = self.models();
        let diode = match corner.process.as_str() {
            "ss" | "ff" => corner.process.as_str(),
            _ => "tt",
        };
        vec![
            (
                models.join("cornerMOSlv.lib"),
                format!("mos_{}", corner.process),
            ),
            (
                models.join("cornerMOShv.lib"),
                format!("mos_{}", corner.process),
            ),
            (models.join("cornerRES.lib"), format!("res_{}", corner.res)),
            (models.join("cornerCAP.lib"), format!("cap_{}", corner.cap)),
            (models.join("cornerHBT.lib"), format!("hbt_{}", corner.hbt)),
            (models.join("cornerDIO.lib"), format!("dio_{diode}")),
        ]
    }

    fn includes(&self) -> Vec<PathBuf> {
        vec![self.models().join("sg13g2_bondpad.lib")]
    }

    pub fn header(&self, corner: &Corner) -> String {
        let mut text = String::new();
        for (file, section) in self.libraries(corner) {
            text += &format!(".lib {} {section}\n", file.display());
        }
        for file in self.includes() {
            text += &format!(".include {}\n", file.display());
        }
        text += &format!(".temp {}\n", corner.temp);
        text
    }

    pub fn spiceinit(&self) -> String {
        let mut lines = vec!["set num_threads=1".to_string(), "set numdgt=10".to_string()];
        lines.extend(self.init.iter().cloned());
        lines.join("\n") + "\n"
    }

    pub fn model_key(&self) -> String {
        self.key.clone()
    }

    // KIT START-UP FILE

    /// The kit's .spiceinit lines with $PDK_ROOT and $PDK written out, so that ngspice does not
    /// need them in its environment.
    fn read_init(&self) -> Result<Vec<String>, KitError> {
        let file = self.root.join("libs.tech/ngspice/.spiceinit");
        let text = std::fs::read_to_string(&file)
            .map_err(|cause| error(&file, format!("cannot read: {cause}")))?;
        let pdk_root = self
            .root
            .parent()
            .unwrap_or(Path::new("/"))
            .display()
            .to_string();
        let root = self.root.display().to_string();
        let lines: Vec<String> = text
            .lines()
            .map(str::trim)
            .filter(|line| !line.is_empty() && !line.starts_with('*'))
            .map(|line| {
                line.replace("$PDK_ROOT/$PDK", &root)
                    .replace("$PDK_ROOT", &pdk_root)
                    .replace("$PDK", KIT)
            })
            .collect();
        if !lines.iter().any(|line| line.starts_with("osdi")) {
            return Err(error(&file, "names no OSDI model"));
        }
        Ok(lines)
    }

    fn osdi_files(&self) -> Vec<PathBuf> {
        self.init
            .iter()
            .filter_map(|line| line.strip_prefix("osdi"))
            .map(|rest| PathBuf::from(rest.trim().trim_matches(|c| c == '\'' || c == '"')))
            .collect()
    }

    // MODEL HASH

    /// Every file that the header of any corner can load, followed through .lib and .include,
    /// and the OSDI models of the start-up file.
    fn model_files(&self) -> Result<BTreeSet<PathBuf>, KitError> {
        let typical = Corner::typical();
        let mut pending: Vec<PathBuf> = self
            .libraries(&typical)
            .into_iter()
            .map(|(file, _)| file)
            .collect();
        pending.extend(self.includes());
        let mut found = BTreeSet::new();
        while let Some(file) = pending.pop() {
            if !found.insert(file.clone()) {
                continue;
            }
            // Some model files hold Latin-1 comments, so the bytes are read as lossy text.
            let bytes = std::fs::read(&file)
                .map_err(|cause| error(&file, format!("cannot read: {cause}")))?;
            let text = String::from_utf8_lossy(&bytes);
            let folder = file.parent().unwrap_or(Path::new("."));
            for line in text.lines() {
                let mut words = line.split_whitespace();
                let command = words.next().unwrap_or_default().to_ascii_lowercase();
                if !matches!(command.as_str(), ".include" | ".inc" | ".lib") {
                    continue;
                }
                let Some(name) = words.next() else { continue };
                let is_section = command == ".lib" && words.next().is_none();
                if is_section {
                    continue;
                }
                let name = name.trim_matches(|c| c == '\'' || c == '"');
                pending.push(folder.join(name));
            }
        }
        found.extend(self.osdi_files());
        Ok(found)
    }

    fn hash_models(&self) -> Result<String, KitError> {
        let mut hash = Fnv::new();
        for file in self.model_files()? {
            let bytes = std::fs::read(&file)
                .map_err(|cause| error(&file, format!("cannot read: {cause}")))?;
            let name = file.strip_prefix(&self.root).unwrap_or(&file);
            hash.write(name.to_string_lossy().as_bytes());
            hash.write(&bytes);
        }
        Ok(format!("{:016x}", hash.finish()))
    }
}

/// FNV-1a, 64 bit, with a 0xff byte closing every write. std's own hasher is not stable
/// between releases, and the key names cache files.
pub(crate) struct Fnv(u64);

impl Fnv {
    pub(crate) fn new() -> Fnv {
        Fnv(0xcbf2_9ce4_8422_2325)
    }

    pub(crate) fn write(&mut self, bytes: &[u8]) {
        for &byte in bytes {
            self.0 ^= u64::from(byte);
            self.0 = self.0.wrapping_mul(0x0000_0100_0000_01b3);
        }
        self.0 ^= 0xff;
        self.0 = self.0.wrapping_mul(0x0000_0100_0000_01b3);
    }

    pub(crate) fn finish(&self) -> u64 {
        self.0
    }
}

// CORNERS

#[derive(Clone, Debug, PartialEq)]
pub struct Corner {
    pub name: String,
    pub process: String,
    pub res: String,
    pub cap: String,
    pub hbt: String,
    pub vdd: f64,
    pub temp: f64,
}

const PROCESSES: [&str; 5] = ["tt", "ss", "ff", "sf", "fs"];
const PASSIVES: [&str; 3] = ["typ", "wcs", "bcs"];

impl Corner {
    /// Typical models at 27 °C. The supply is not part of a model header and is left at zero.
    pub fn typical() -> Corner {
        Corner {
            name: "tt".into(),
            process: "tt".into(),
            res: "typ".into(),
            cap: "typ".into(),
            hbt: "typ".into(),
            vdd: 0.0,
            temp: 27.0,
        }
    }
}

fn read_toml(path: &Path) -> Result<toml::Table, KitError> {
    let text = std::fs::read_to_string(path)
        .map_err(|cause| error(path, format!("cannot read: {cause}")))?;
    text.parse::<toml::Table>()
        .map_err(|cause| error(path, crate::doc::toml_error(&text, &cause)))
}

fn number(value: &toml::Value) -> Option<f64> {
    match value {
        toml::Value::Float(number) => Some(*number),
        toml::Value::Integer(number) => Some(*number as f64),
        _ => None,
    }
}

fn entries<'a>(
    path: &Path,
    root: &'a toml::Table,
    key: &str,
) -> Result<Vec<&'a toml::Table>, KitError> {
    let list = root
        .get(key)
        .and_then(toml::Value::as_array)
        .ok_or_else(|| error(path, format!("has no [[{key}]] entries")))?;
    list.iter()
        .map(|entry| {
            entry
                .as_table()
                .ok_or_else(|| error(path, format!("an entry of [[{key}]] is not a table")))
        })
        .collect()
}

pub fn corners(limits: &Path) -> Result<Vec<Corner>, KitError> {
    let root = read_toml(limits)?;
    let mut found = Vec::new();
    for entry in entries(limits, &root, "corner")? {
        let name = entry
            .get("name")
            .and_then(toml::Value::as_str)
            .ok_or_else(|| error(limits, "a corner has no name"))?
            .to_string();
        let text = |key: &str, default: Option<&str>| -> Result<String, KitError> {
            match entry.get(key) {
                Some(value) => value
                    .as_str()
                    .map(str::to_string)
                    .ok_or_else(|| error(limits, format!("corner {name}: {key} is not a string"))),
                None => default
                    .map(str::to_string)
                    .ok_or_else(|| error(limits, format!("corner {name}: {key} is missing"))),
            }
        };
        let real = |key: &str| -> Result<f64, KitError> {
            entry.get(key).and_then(number).ok_or_else(|| {
                error(
                    limits,
                    format!("corner {name}: {key} is missing or not a number"),
                )
            })
        };
        let corner = Corner {
            process: text("process", None)?,
            res: text("res", Some("typ"))?,
            cap: text("cap", Some("typ"))?,
            hbt: text("hbt", Some("typ"))?,
            vdd: real("vdd")?,
            temp: real("temp")?,
            name: name.clone(),
        };
        if !PROCESSES.contains(&corner.process.as_str()) {
            return Err(error(
                limits,
                format!(
                    "corner {name}: process {} is not one of {}",
                    corner.process,
                    PROCESSES.join(", ")
                ),
            ));
        }
        for (part, value) in [
            ("res", &corner.res),
            ("cap", &corner.cap),
            ("hbt", &corner.hbt),
        ] {
            if !PASSIVES.contains(&value.as_str()) {
                return Err(error(
                    limits,
                    format!(
                        "corner {name}: {part} {value} is not one of {}",
                        PASSIVES.join(", ")
                    ),
                ));
            }
        }
        found.push(corner);
    }
    Ok(found)
}

// SPEC LIMITS

fn spec_row(limits: &Path, spec: &str) -> Result<toml::Table, KitError> {
    let root = read_toml(limits)?;
    entries(limits, &root, "spec")?
        .into_iter()
        .find(|entry| entry.get("name").and_then(toml::Value::as_str) == Some(spec))
        .cloned()
        .ok_or_else(|| error(limits, format!("has no spec named {spec}")))
}

/// The unit that a spec row of the limits file gives its bounds in.
pub fn limit_unit(limits: &Path, spec: &str) -> Result<String, KitError> {
    spec_row(limits, spec)?
        .get("unit")
        .and_then(toml::Value::as_str)
        .map(str::to_string)
        .ok_or_else(|| error(limits, format!("spec {spec} has no unit")))
}

pub fn limit(limits: &Path, spec: &str, bound: &str) -> Result<f64, KitError> {
    spec_row(limits, spec)?
        .get(bound)
        .and_then(number)
        .ok_or_else(|| error(limits, format!("spec {spec} has no numeric {bound}")))
}

#[cfg(test)]
mod tests {
    use super::*;

    fn kit() -> Kit {
        Kit::locate().expect("the kit is installed")
    }

    fn sections(file: &Path) -> Vec<String> {
        std::fs::read_to_string(file)
            .unwrap()
            .lines()
            .filter_map(|line| {
                let mut words = line.split_whitespace();
                (words.next()?.eq_ignore_ascii_case(".lib"))
                    .then(|| words.next().map(str::to_string))?
            })
            .collect()
    }

    #[test]
    fn every_corner_section_exists_in_the_kit() {
        let kit = kit();
        for process in PROCESSES {
            for passive in PASSIVES {
                let corner = Corner {
                    name: "probe".into(),
                    process: process.into(),
                    res: passive.into(),
                    cap: passive.into(),
                    hbt: passive.into(),
                    vdd: 1.0,
                    temp: 27.0,
                };
                for (file, section) in kit.libraries(&corner) {
                    assert!(
                        sections(&file).contains(&section),
                        "{section} not in {}",
                        file.display()
                    );
                }
            }
        }
    }

    #[test]
    fn header_matches_the_signoff_form() {
        let kit = kit();
        let corner = Corner {
            name: "slow_cold".into(),
            process: "ss".into(),
            res: "wcs".into(),
            cap: "wcs".into(),
            hbt: "wcs".into(),
            vdd: 2.375,
            temp: -40.0,
        };
        let header = kit.header(&corner);
        let models = kit.models();
        let expected = [
            format!(".lib {}/cornerMOSlv.lib mos_ss", models.display()),
            format!(".lib {}/cornerRES.lib res_wcs", models.display()),
            format!(".lib {}/cornerHBT.lib hbt_wcs", models.display()),
            format!(".lib {}/cornerDIO.lib dio_ss", models.display()),
            format!(".include {}/sg13g2_bondpad.lib", models.display()),
            ".temp -40".to_string(),
        ];
        for line in expected {
            assert!(
                header.lines().any(|found| found == line),
                "missing {line} in\n{header}"
            );
        }
        assert!(kit.header(&Corner::typical()).contains(".temp 27\n"));
    }

    #[test]
    fn spiceinit_loads_the_osdi_models_by_absolute_path() {
        let kit = kit();
        let init = kit.spiceinit();
        assert!(init.starts_with("set num_threads=1\n"));
        assert!(!init.contains("$PDK"));
        let osdi = kit.osdi_files();
        assert!(osdi.iter().any(|file| file.ends_with("r3_cmc.osdi")));
        for file in osdi {
            assert!(file.is_absolute() && file.is_file(), "{}", file.display());
        }
    }

    #[test]
    fn model_key_covers_the_included_model_files() {
        let kit = kit();
        let files = kit.model_files().unwrap();
        for name in [
            "sg13g2_hbt_mod.lib",
            "resistors_mod.lib",
            "sg13g2_moslv_mod.lib",
            "cornerDIO.lib",
        ] {
            assert!(files.iter().any(|file| file.ends_with(name)), "{name}");
        }
        assert_eq!(kit.model_key().len(), 16);
        assert_eq!(kit.model_key(), Kit::locate().unwrap().model_key());
    }

    #[test]
    fn missing_kit_folder_is_named() {
        let message = Kit::at(Path::new("/nonexistent/ihp-sg13g2"))
            .unwrap_err()
            .to_string();
        assert!(message.contains("/nonexistent/ihp-sg13g2"), "{message}");
    }

    #[test]
    fn hash_depends_on_every_byte() {
        let digest = |text: &str| {
            let mut hash = Fnv::new();
            hash.write(text.as_bytes());
            hash.finish()
        };
        assert_ne!(digest("res_typ"), digest("res_wcs"));
    }
}
