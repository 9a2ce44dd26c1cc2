use std::collections::BTreeMap;
use std::path::PathBuf;

mod ideal;
mod corners;
mod extracted;

pub use self::ideal::*;
pub use self::corners::*;
pub use self::extracted::*;

pub struct Options {
    pub spec: PathBuf,
    pub design: PathBuf,
    pub limits: PathBuf,
    pub cache: PathBuf,
    pub work: PathBuf,
    pub build: PathBuf,
    pub benches: PathBuf,
}

/// The figures of the sign-off run on the extracted netlist that it holds at every corner.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Held {
    pub supply: f64,
    pub largest: f64,
    pub reflection: f64,
    pub gain: f64,
    pub noise: f64,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Extracted {
    pub run: String,
    pub corners: BTreeMap<String, Held>,
}

#[cfg(test)]
mod tests;
