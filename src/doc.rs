use std::cell::RefCell;
use std::collections::BTreeSet;
use std::fmt;
use std::path::{Path, PathBuf};

use crate::units::{self, Unit};

#[derive(Debug)]
pub struct InputError {
    pub file: PathBuf,
    pub message: String,
}

impl fmt::Display for InputError {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        write!(f, "{}: {}", self.file.display(), self.message)
    }
}

impl std::error::Error for InputError {}

/// The message of a TOML error with the line and column at which its span starts, both from 1.
pub fn toml_error(text: &str, error: &toml::de::Error) -> String {
    let Some(span) = error.span() else {
        return format!("not valid TOML: {}", error.message());
    };
    let before = &text[..span.start.min(text.len())];
    let line = before.matches('\n').count() + 1;
    let column = before.rsplit('\n').next().unwrap_or_default().chars().count() + 1;
    format!("{line}:{column}: not valid TOML: {}", error.message())
}

/// A parsed TOML file that remembers the keys read, so that `finish` can refuse a misspelt key.
pub struct Document {
    file: PathBuf,
    root: toml::Table,
    read: RefCell<BTreeSet<String>>,
}

impl Document {
    pub fn load(file: &Path) -> Result<Self, InputError> {
        let text = std::fs::read_to_string(file).map_err(|error| InputError {
            file: file.to_path_buf(),
            message: format!("cannot read: {error}"),
        })?;
        Self::parse(file, &text)
    }

    pub fn parse(file: &Path, text: &str) -> Result<Self, InputError> {
        let root: toml::Table = text.parse().map_err(|error: toml::de::Error| InputError {
            file: file.to_path_buf(),
            message: toml_error(text, &error),
        })?;
        Ok(Self {
            file: file.to_path_buf(),
            root,
            read: RefCell::new(BTreeSet::new()),
        })
    }

    pub fn error(&self, key: &str, message: impl fmt::Display) -> InputError {
        InputError {
            file: self.file.clone(),
            message: format!("key {key}: {message}"),
        }
    }

    fn value(&self, key: &str) -> Result<&toml::Value, InputError> {
        let mut parts = key.split('.');
        let first = parts.next().unwrap_or_default();
        let mut value = self
            .root
            .get(first)
            .ok_or_else(|| self.error(key, "missing"))?;
        for part in parts {
            value = value
                .as_table()
                .and_then(|table| table.get(part))
                .ok_or_else(|| self.error(key, "missing"))?;
        }
        self.read.borrow_mut().insert(key.to_string());
        Ok(value)
    }

    /// A physical quantity, written as a string with its unit or prefix ("300fF", "300f").
    pub fn quantity(&self, key: &str, unit: Unit) -> Result<f64, InputError> {
        let value = self.quantity_of(key, self.value(key)?, unit)?;
        if !(value.is_finite() && value > 0.0) {
            return Err(self.error(key, format!("must be a positive value in {unit}")));
        }
        Ok(value)
    }

    fn quantity_of(&self, key: &str, value: &toml::Value, unit: Unit) -> Result<f64, InputError> {
        match value {
            toml::Value::String(text) => units::parse(text, unit).map_err(|error| self.error(key, error)),
            toml::Value::Float(_) | toml::Value::Integer(_) => {
                Err(self.error(key, format!("{value}: {}", units::missing_unit(unit))))
            }
            other => Err(self.error(key, format!("expected a value in {unit}, found {}", other.type_str()))),
        }
    }

    pub fn number(&self, key: &str) -> Result<f64, InputError> {
        let value = match self.value(key)? {
            toml::Value::Float(number) => *number,
            toml::Value::Integer(number) => *number as f64,
            other => {
                return Err(self.error(key, format!("expected a number, found {}", other.type_str())))
            }
        };
        if !(value.is_finite() && value > 0.0) {
            return Err(self.error(key, "must be a positive number"));
        }
        Ok(value)
    }

    pub fn count(&self, key: &str, low: u32, high: u32) -> Result<u32, InputError> {
        match self.value(key)? {
            toml::Value::Integer(number) if (low as i64..=high as i64).contains(number) => {
                Ok(*number as u32)
            }
            toml::Value::Integer(number) => Err(self.error(
                key,
                format!("{number} is outside {low} to {high}"),
            )),
            other => Err(self.error(
                key,
                format!("expected a whole number, found {}", other.type_str()),
            )),
        }
    }

    fn list(&self, key: &str) -> Result<&Vec<toml::Value>, InputError> {
        match self.value(key)? {
            toml::Value::Array(items) if !items.is_empty() => Ok(items),
            toml::Value::Array(_) => Err(self.error(key, "the list is empty")),
            other => Err(self.error(key, format!("expected a list, found {}", other.type_str()))),
        }
    }

    pub fn counts(&self, key: &str, low: u32, high: u32) -> Result<Vec<u32>, InputError> {
        self.list(key)?
            .iter()
            .map(|item| match item {
                toml::Value::Integer(number) if (low as i64..=high as i64).contains(number) => Ok(*number as u32),
                other => Err(self.error(key, format!("{other} is not a whole number from {low} to {high}"))),
            })
            .collect()
    }

    pub fn quantities(&self, key: &str, unit: Unit) -> Result<Vec<f64>, InputError> {
        self.list(key)?
            .iter()
            .map(|item| {
                let value = self.quantity_of(key, item, unit)?;
                if value.is_finite() && value > 0.0 {
                    Ok(value)
                } else {
                    Err(self.error(key, format!("{value} is not a positive value in {unit}")))
                }
            })
            .collect()
    }

    /// A number from 0 to 1, both ends excluded.
    pub fn fraction(&self, key: &str) -> Result<f64, InputError> {
        let value = self.number(key)?;
        if value >= 1.0 {
            return Err(self.error(key, "must lie between 0 and 1"));
        }
        Ok(value)
    }

    /// Entries of an array of tables such as [[crossing]], each a document whose keys are checked like the rest.
    pub fn entries(&self, key: &str) -> Result<Vec<Document>, InputError> {
        let items = match self.root.get(key) {
            Some(toml::Value::Array(items)) => items,
            Some(other) => return Err(self.error(key, format!("expected [[{key}]] entries, found {}", other.type_str()))),
            None => return Err(self.error(key, "missing")),
        };
        self.read.borrow_mut().insert(key.to_string());
        items
            .iter()
            .enumerate()
            .map(|(index, item)| match item {
                toml::Value::Table(table) => Ok(Document {
                    file: self.file.clone(),
                    root: toml::Table::from_iter([(format!("{key}[{index}]"), toml::Value::Table(table.clone()))]),
                    read: RefCell::new(BTreeSet::new()),
                }),
                _ => Err(self.error(key, format!("entry {index} is not a table"))),
            })
            .collect()
    }

    pub fn has(&self, key: &str) -> bool {
        let mut parts = key.split('.');
        let first = parts.next().unwrap_or_default();
        let mut value = match self.root.get(first) {
            Some(value) => value,
            None => return false,
        };
        for part in parts {
            match value.as_table().and_then(|table| table.get(part)) {
                Some(next) => value = next,
                None => return false,
            }
        }
        true
    }

    pub fn text(&self, key: &str, allowed: &[&str]) -> Result<String, InputError> {
        match self.value(key)? {
            toml::Value::String(text) if allowed.is_empty() || allowed.contains(&text.as_str()) => Ok(text.clone()),
            toml::Value::String(text) => Err(self.error(key, format!("'{text}' is not one of {}", allowed.join(", ")))),
            other => Err(self.error(key, format!("expected text, found {}", other.type_str()))),
        }
    }

    /// Refuses every key that nothing read, down to the leaves of inline tables.
    pub fn finish(self) -> Result<(), InputError> {
        fn walk(path: &str, value: &toml::Value, read: &BTreeSet<String>, unread: &mut Vec<String>) {
            if read.contains(path) && !value.is_table() {
                return;
            }
            match value.as_table() {
                Some(table) => {
                    for (key, inner) in table {
                        walk(&format!("{path}.{key}"), inner, read, unread);
                    }
                }
                None => unread.push(path.to_string()),
            }
        }
        let read = self.read.borrow();
        let mut unread = Vec::new();
        for (section, value) in &self.root {
            if value.is_array() && read.contains(section) {
                continue;
            }
            if value.is_array() {
                unread.push(section.clone());
                continue;
            }
            walk(section, value, &read, &mut unread);
        }
        if unread.is_empty() {
            Ok(())
        } else {
            Err(InputError {
                file: self.file.clone(),
                message: format!("unknown key {}", unread.join(", ")),
            })
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn document(text: &str) -> Document {
        Document::parse(Path::new("case.toml"), text).unwrap()
    }

    #[test]
    fn reads_quantities() {
        let doc = document("[pad]\ncapacitance = \"300fF\"\nq = 50\n");
        assert!((doc.quantity("pad.capacitance", Unit::Farad).unwrap() - 300e-15).abs() < 1e-20);
        assert_eq!(doc.number("pad.q").unwrap(), 50.0);
        assert!(doc.finish().is_ok());
    }

    #[test]
    fn missing_key_is_named() {
        let doc = document("[pad]\nq = 50\n");
        let error = doc.quantity("pad.capacitance", Unit::Farad).unwrap_err();
        assert_eq!(error.to_string(), "case.toml: key pad.capacitance: missing");
    }

    #[test]
    fn garbled_and_negative_values_fail() {
        let doc = document("[pad]\na = \"3x0f\"\nb = \"-300f\"\nc = true\nd = 0\n");
        assert!(doc.quantity("pad.a", Unit::Farad).is_err());
        assert!(doc.quantity("pad.b", Unit::Farad).is_err());
        assert!(doc.quantity("pad.c", Unit::Farad).is_err());
        assert!(doc.number("pad.d").is_err());
    }

    #[test]
    fn unread_key_fails() {
        let doc = document("[pad]\ncapacitance = \"300f\"\ncapacitnce = \"1p\"\n");
        doc.quantity("pad.capacitance", Unit::Farad).unwrap();
        let error = doc.finish().unwrap_err();
        assert!(error.to_string().contains("unknown key pad.capacitnce"));
    }

    #[test]
    fn counts_keep_their_range() {
        let doc = document("[q1]\nnx = 10\nmore = 11\nzero = 0\nhalf = 2.5\n");
        assert_eq!(doc.count("q1.nx", 1, 10).unwrap(), 10);
        assert!(doc.count("q1.more", 1, 10).is_err());
        assert!(doc.count("q1.zero", 1, 10).is_err());
        assert!(doc.count("q1.half", 1, 10).is_err());
    }

    #[test]
    fn lists() {
        let doc = document("[grid]\nnx = [4, 10]\nbad = [4, 11]\nempty = []\ni = [\"1mA\", \"2mA\"]\nj = [\"1mA\", \"-1mA\"]\nf = 0.99\ng = 1.0\n");
        assert_eq!(doc.counts("grid.nx", 1, 10).unwrap(), vec![4, 10]);
        assert!(doc.counts("grid.bad", 1, 10).is_err());
        assert!(doc.counts("grid.empty", 1, 10).is_err());
        assert_eq!(doc.quantities("grid.i", Unit::Ampere).unwrap(), vec![1e-3, 2e-3]);
        assert!(doc.quantities("grid.j", Unit::Ampere).is_err());
        assert_eq!(doc.fraction("grid.f").unwrap(), 0.99);
        assert!(doc.fraction("grid.g").is_err());
    }

    #[test]
    fn entries_are_checked_one_by_one() {
        let doc = document("[[crossing]]\nname = \"a\"\nhbt = \"wcs\"\n[[crossing]]\nname = \"b\"\nhbt = \"worst\"\n");
        let entries = doc.entries("crossing").unwrap();
        assert_eq!(entries.len(), 2);
        assert_eq!(entries[0].text("crossing[0].hbt", &["wcs", "bcs"]).unwrap(), "wcs");
        let error = entries[1].text("crossing[1].hbt", &["wcs", "bcs"]).unwrap_err();
        assert!(error.to_string().contains("'worst' is not one of wcs, bcs"), "{error}");
        entries[0].text("crossing[0].name", &[]).unwrap();
        assert!(entries.into_iter().next().unwrap().finish().is_ok());
        let second = doc.entries("crossing").unwrap().into_iter().nth(1).unwrap();
        second.text("crossing[1].name", &[]).unwrap();
        assert!(second.finish().is_err(), "the unread hbt must fail");
        assert!(doc.finish().is_ok());
    }

    #[test]
    fn broken_toml_gives_line_and_column() {
        let error = Document::parse(Path::new("case.toml"), "[pad\nq = 1").err().unwrap().to_string();
        assert!(error.starts_with("case.toml: 1:5: not valid TOML"), "{error}");
        let error = Document::parse(Path::new("case.toml"), "[pad]\nq = 1\nc = \"300f\" x\n").err().unwrap().to_string();
        assert!(error.starts_with("case.toml: 3:12: not valid TOML"), "{error}");
    }

    #[test]
    fn bare_numbers_are_refused_for_quantities() {
        let doc = document("[network]\na = \"21.51\"\nb = 21.51e-9\nc = 300\nd = [\"1mA\", 2e-3]\ne = \"300pF\"\n");
        let says = |error: InputError, text: &str| {
            let error = error.to_string();
            assert!(error.contains(text) && error.contains("no unit"), "{error}");
        };
        says(doc.quantity("network.a", Unit::Henry).unwrap_err(), "case.toml: key network.a: '21.51'");
        says(doc.quantity("network.b", Unit::Henry).unwrap_err(), "case.toml: key network.b: 0.00000002151");
        says(doc.quantity("network.c", Unit::Henry).unwrap_err(), "case.toml: key network.c: 300");
        says(doc.quantities("network.d", Unit::Ampere).unwrap_err(), "case.toml: key network.d: 0.002");
        let error = doc.quantity("network.e", Unit::Henry).unwrap_err().to_string();
        assert!(error.contains("case.toml: key network.e: '300pF': unknown unit 'pF'"), "{error}");
    }

    #[test]
    fn unread_keys_inside_inline_tables_and_lists_fail() {
        let doc = document("[bias]\nmirror = { w = \"1u\", l = \"2u\", x = 3 }\ncurrents = [1, 2]\n");
        doc.quantity("bias.mirror.w", Unit::Meter).unwrap();
        doc.quantity("bias.mirror.l", Unit::Meter).unwrap();
        let error = doc.finish().unwrap_err().to_string();
        assert!(error.contains("unknown key bias.currents, bias.mirror.x"), "{error}");
    }
}
