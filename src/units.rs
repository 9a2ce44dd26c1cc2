use std::fmt;

/// Physical unit that a quantity in a spec or design file must carry.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Unit {
    Farad,
    Henry,
    Ohm,
    Hertz,
    Volt,
    Ampere,
    Meter,
}

impl Unit {
    fn symbols(self) -> &'static [&'static str] {
        match self {
            Unit::Farad => &["F"],
            Unit::Henry => &["H"],
            Unit::Ohm => &["ohm", "Ohm", "Ω"],
            Unit::Hertz => &["Hz"],
            Unit::Volt => &["V"],
            Unit::Ampere => &["A"],
            Unit::Meter => &["m"],
        }
    }

    fn example(self) -> &'static str {
        match self {
            Unit::Farad => "300fF",
            Unit::Henry => "1nH",
            Unit::Ohm => "50ohm",
            Unit::Hertz => "1.575GHz",
            Unit::Volt => "1.2V",
            Unit::Ampere => "1.45mA",
            Unit::Meter => "10u",
        }
    }
}

/// The reason given for a bare number where a quantity is expected.
pub fn missing_unit(unit: Unit) -> String {
    format!("no unit (a value in {unit} carries its unit or prefix, as in \"{}\")", unit.example())
}

impl fmt::Display for Unit {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        f.write_str(self.symbols()[0])
    }
}

#[derive(Debug, PartialEq)]
pub struct UnitError {
    pub text: String,
    pub reason: String,
}

impl fmt::Display for UnitError {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        write!(f, "'{}': {}", self.text, self.reason)
    }
}

const PREFIXES: &[(&str, f64)] = &[
    ("T", 1e12),
    ("G", 1e9),
    ("M", 1e6),
    ("k", 1e3),
    ("m", 1e-3),
    ("u", 1e-6),
    ("µ", 1e-6),
    ("n", 1e-9),
    ("p", 1e-12),
    ("f", 1e-15),
    ("a", 1e-18),
];

/// Reads a number with an SI prefix, its unit symbol or both ("300fF", "50k", "1.575GHz", "2.5V").
/// M is mega as in SI, not milli as in SPICE. A bare number is refused, because a value written
/// for nH or fF would otherwise be read in henries or farads.
pub fn parse(text: &str, unit: Unit) -> Result<f64, UnitError> {
    read(text, unit, false)
}

/// Reads a value of a netlist, where a bare number is in SI units as SPICE has it.
pub fn parse_netlist(text: &str, unit: Unit) -> Result<f64, UnitError> {
    read(text, unit, true)
}

fn read(text: &str, unit: Unit, bare: bool) -> Result<f64, UnitError> {
    let fail = |reason: String| UnitError {
        text: text.to_string(),
        reason,
    };

    // number and suffix
    let trimmed = text.trim();
    let split = trimmed
        .char_indices()
        .find(|&(index, c)| {
            !(c.is_ascii_digit()
                || c == '.'
                || ((c == '+' || c == '-') && (index == 0 || is_exponent(trimmed, index)))
                || ((c == 'e' || c == 'E') && exponent_follows(trimmed, index)))
        })
        .map(|(index, _)| index)
        .unwrap_or(trimmed.len());
    let (number, suffix) = trimmed.split_at(split);
    if number.is_empty() {
        return Err(fail("no number".into()));
    }
    let value: f64 = number
        .parse()
        .map_err(|_| fail(format!("'{number}' is not a number")))?;
    if !value.is_finite() {
        return Err(fail("not a finite number".into()));
    }
    if suffix.trim().is_empty() {
        return if bare { Ok(value) } else { Err(fail(missing_unit(unit))) };
    }
    let scale = scale_of(suffix, unit).ok_or_else(|| {
        fail(format!(
            "unknown unit '{suffix}' for a value in {unit} (a prefix T G M k m u n p f a, then {unit} or nothing)"
        ))
    })?;
    Ok(value * scale)
}

fn is_exponent(text: &str, index: usize) -> bool {
    matches!(text[..index].chars().last(), Some('e') | Some('E'))
}

fn exponent_follows(text: &str, index: usize) -> bool {
    let rest = &text[index + 1..];
    let rest = rest.strip_prefix(['+', '-']).unwrap_or(rest);
    rest.starts_with(|c: char| c.is_ascii_digit()) && index > 0
}

fn scale_of(suffix: &str, unit: Unit) -> Option<f64> {
    let suffix = suffix.trim();
    // "2m" of a length could be metres or milli, so it is refused
    if unit == Unit::Meter && suffix == "m" {
        return None;
    }
    for symbol in unit.symbols() {
        if suffix == *symbol {
            return Some(1.0);
        }
    }
    for (prefix, scale) in PREFIXES {
        if let Some(rest) = suffix.strip_prefix(prefix) {
            if rest.is_empty() || unit.symbols().contains(&rest.trim()) {
                return Some(*scale);
            }
        }
    }
    None
}

/// Writes a value in SPICE form with an engineering prefix (300f, 22.6n).
/// 1e6 is written "meg" because SPICE reads M as milli.
pub fn spice(value: f64) -> String {
    if value == 0.0 {
        return "0".into();
    }
    const SPICE: &[(f64, &str)] = &[
        (1e12, "t"),
        (1e9, "g"),
        (1e6, "meg"),
        (1e3, "k"),
        (1.0, ""),
        (1e-3, "m"),
        (1e-6, "u"),
        (1e-9, "n"),
        (1e-12, "p"),
        (1e-15, "f"),
        (1e-18, "a"),
    ];
    let magnitude = value.abs();
    for (scale, prefix) in SPICE {
        if magnitude >= *scale * 0.999_999_5 {
            return format!("{}{}", trim_number(value / scale), prefix);
        }
    }
    format!("{value:e}")
}

fn trim_number(value: f64) -> String {
    let text = format!("{value:.6}");
    let text = text.trim_end_matches('0').trim_end_matches('.');
    text.to_string()
}

#[cfg(test)]
mod tests {
    use super::*;

    fn close(a: f64, b: f64) -> bool {
        (a - b).abs() <= 1e-12 * b.abs().max(1e-30)
    }

    #[test]
    fn prefix_alone_and_with_unit() {
        assert!(close(parse("300f", Unit::Farad).unwrap(), 300e-15));
        assert!(close(parse("300fF", Unit::Farad).unwrap(), 300e-15));
        assert!(close(parse("22.6nH", Unit::Henry).unwrap(), 22.6e-9));
        assert!(close(parse("50k", Unit::Ohm).unwrap(), 50e3));
        assert!(close(parse("40ohm", Unit::Ohm).unwrap(), 40.0));
        assert!(close(parse("1.575GHz", Unit::Hertz).unwrap(), 1.575e9));
        assert!(close(parse("2.5V", Unit::Volt).unwrap(), 2.5));
        assert!(close(parse("1e-12F", Unit::Farad).unwrap(), 1e-12));
        assert!(close(parse("1.5e-3A", Unit::Ampere).unwrap(), 1.5e-3));
        assert!(close(parse("1M", Unit::Ohm).unwrap(), 1e6));
        assert!(close(parse("1m", Unit::Ohm).unwrap(), 1e-3));
        assert!(close(parse("0.5u", Unit::Meter).unwrap(), 0.5e-6));
    }

    #[test]
    fn refuses_what_it_does_not_know() {
        assert!(parse("300q", Unit::Farad).is_err());
        assert!(parse("300fFF", Unit::Farad).is_err());
        assert!(parse("300fH", Unit::Farad).is_err());
        assert!(parse("300 pico", Unit::Farad).is_err());
        assert!(parse("meg", Unit::Ohm).is_err());
        assert!(parse("1meg", Unit::Ohm).is_err());
        assert!(parse("", Unit::Farad).is_err());
        assert!(parse("f", Unit::Farad).is_err());
        assert!(parse("3.0.0p", Unit::Farad).is_err());
        assert!(parse("1e", Unit::Farad).is_err());
        assert!(parse("--1p", Unit::Farad).is_err());
        assert!(parse("2m", Unit::Meter).is_err());
        assert!(close(parse("2mm", Unit::Meter).unwrap(), 2e-3));
    }

    #[test]
    fn bare_number_is_refused() {
        for text in ["21.51", "2.5", "1e-12", "300", " 300 ", "-3", "0"] {
            let error = parse(text, Unit::Henry).unwrap_err();
            assert_eq!(error.text, text);
            assert!(error.to_string().contains("no unit"), "{error}");
        }
        assert!(parse("300pF", Unit::Henry).unwrap_err().to_string().contains("unknown unit 'pF'"));
        assert!(close(parse_netlist("5e-15", Unit::Farad).unwrap(), 5e-15));
        assert!(close(parse_netlist("5f", Unit::Farad).unwrap(), 5e-15));
    }

    #[test]
    fn error_names_the_text() {
        let error = parse("300q", Unit::Farad).unwrap_err();
        assert!(error.to_string().contains("'300q'"));
        assert!(error.to_string().contains("unknown unit 'q'"));
    }

    #[test]
    fn spice_form() {
        assert_eq!(spice(300e-15), "300f");
        assert_eq!(spice(22.6e-9), "22.6n");
        assert_eq!(spice(1.0e-6), "1u");
        assert_eq!(spice(50e3), "50k");
        assert_eq!(spice(2e6), "2meg");
        assert_eq!(spice(1.575e9), "1.575g");
        assert_eq!(spice(0.2), "200m");
        assert_eq!(spice(-4e-12), "-4p");
    }
}
