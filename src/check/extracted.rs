use std::collections::BTreeMap;
use std::path::Path;

use super::{Extracted, Held};

// SIGN-OFF REPORT

/// The figures of the sign-off report that the corner check reads, with their units there.
const HELD: [(&str, &str); 5] = [("idd", "mA"), ("vce_max", "V"), ("s11", "dB"), ("gain", "dB"), ("nf", "dB")];
const VALUES_HEADER: &str = "row,where,value,unit,netlist";
pub const SIGNOFF: &str = "build/signoff/lna";

/// The fields of one line of values.csv, quoted or not, or None where the quotes do not close.
pub(super) fn csv_fields(line: &str) -> Option<Vec<String>> {
    let mut fields = Vec::new();
    let mut field = String::new();
    let mut characters = line.chars().peekable();
    let mut quoted = false;
    let mut started = true;
    while let Some(character) = characters.next() {
        match (quoted, character) {
            (false, '"') if started && field.is_empty() => quoted = true,
            (false, '"') => return None,
            (true, '"') if characters.peek() == Some(&'"') => {
                characters.next();
                field.push('"');
            }
            (true, '"') => {
                quoted = false;
                if !matches!(characters.peek(), None | Some(',')) {
                    return None;
                }
            }
            (false, ',') => {
                fields.push(std::mem::take(&mut field));
                started = true;
                continue;
            }
            (_, other) => field.push(other),
        }
        started = false;
    }
    if quoted {
        return None;
    }
    fields.push(field);
    Some(fields)
}

/// The sign-off run of `folder` (report.json and spec/values.csv): its name and version, and the
/// figures that it holds at each of `corners`. A missing file, figure or corner is an error.
pub fn read_extracted(folder: &Path, corners: &[&str]) -> Result<Extracted, String> {
    let report = folder.join("report.json");
    let text = std::fs::read_to_string(&report)
        .map_err(|error| format!("{}: cannot read the sign-off report ({error}); run signoff run signoff/lna.toml first", report.display()))?;
    let json: serde_json::Value =
        serde_json::from_str(&text).map_err(|error| format!("{}: not a sign-off report: {error}", report.display()))?;
    let field = |key: &str| {
        json.get(key)
            .and_then(serde_json::Value::as_str)
            .map(str::to_string)
            .ok_or_else(|| format!("{}: the report has no {key}", report.display()))
    };
    let run = format!("signoff {} of {}, verdict {}", field("version")?, field("name")?, field("verdict")?);

    let values = folder.join("spec/values.csv");
    let found = read_values(&values, &HELD, corners)?;
    let mut held = BTreeMap::new();
    for corner in corners {
        let value = |row: &str| {
            found
                .get(&(row.to_string(), corner.to_string()))
                .copied()
                .ok_or_else(|| format!("{}: the sign-off run holds no {row} at {corner}", values.display()))
        };
        held.insert(
            corner.to_string(),
            Held { supply: value("idd")?, largest: value("vce_max")?, reflection: value("s11")?, gain: value("gain")?, noise: value("nf")? },
        );
    }
    Ok(Extracted { run, corners: held })
}

/// The figures of `rows` (name and unit) at `corners` in a values.csv of signoff, each measured on
/// the extracted netlist and given once, by row and corner. A row or corner that is not asked for
/// is passed over, and a missing one is for the caller to refuse.
pub fn read_values(values: &Path, rows: &[(&str, &str)], corners: &[&str]) -> Result<BTreeMap<(String, String), f64>, String> {
    let text = std::fs::read_to_string(values).map_err(|error| format!("{}: cannot read: {error}", values.display()))?;
    let mut lines = text.lines().enumerate();
    match lines.next() {
        Some((_, header)) if header.trim() == VALUES_HEADER => {}
        _ => return Err(format!("{}: the first line is not {VALUES_HEADER}", values.display())),
    }
    let mut found: BTreeMap<(String, String), f64> = BTreeMap::new();
    for (index, line) in lines {
        if line.trim().is_empty() {
            continue;
        }
        let garbled = |why: &str| format!("{}, line {}: {why}: {line}", values.display(), index + 1);
        let fields = csv_fields(line).ok_or_else(|| garbled("unbalanced quotes"))?;
        let [row, place, value, unit, netlist] = &fields[..] else {
            return Err(garbled("not five fields"));
        };
        let Some((_, wanted)) = rows.iter().find(|(name, _)| name == row) else {
            continue;
        };
        if !corners.contains(&place.as_str()) {
            continue;
        }
        let number = value.trim().parse::<f64>().ok().filter(|number| number.is_finite()).ok_or_else(|| garbled(&format!("the value of {row} is not a number")))?;
        if unit != wanted {
            return Err(garbled(&format!("the unit of {row} is not {wanted}")));
        }
        if netlist != "layout" {
            return Err(garbled(&format!("{row} was measured on the {netlist} netlist, not the extracted one")));
        }
        if found.insert((row.clone(), place.clone()), number).is_some() {
            return Err(garbled(&format!("{row} at {place} appears twice")));
        }
    }
    Ok(found)
}

/// The files of the sign-off run's inputs that must be those of the build, by their key in
/// report.json and their path under the build folder.
const SIGNED_VIEWS: [(&str, &str); 2] = [("build/netlist/lna.spice", "netlist/lna.spice"), ("build/bench.param", "bench.param")];

/// The sign-off run of `folder` must have been made on the emitted netlist and bench parameters
/// that `build` holds now, as report.json records them by their SHA-256.
pub fn same_views(folder: &Path, build: &Path) -> Result<(), String> {
    let report = folder.join("report.json");
    let text = std::fs::read_to_string(&report).map_err(|error| format!("{}: cannot read the sign-off report ({error})", report.display()))?;
    let json: serde_json::Value =
        serde_json::from_str(&text).map_err(|error| format!("{}: not a sign-off report: {error}", report.display()))?;
    for (key, view) in SIGNED_VIEWS {
        let recorded = json
            .get("inputs")
            .and_then(|inputs| inputs.get(key))
            .and_then(serde_json::Value::as_str)
            .ok_or_else(|| format!("{}: the report records no input {key}", report.display()))?;
        let file = build.join(view);
        let bytes = std::fs::read(&file).map_err(|error| format!("{}: cannot read: {error}", file.display()))?;
        if !recorded.eq_ignore_ascii_case(&sha256_hex(&bytes)) {
            return Err(format!(
                "the sign-off run of {} was made on another {key} than {}; run signoff run signoff/lna.toml again",
                folder.display(),
                file.display()
            ));
        }
    }
    Ok(())
}

// EMITTED VIEWS

const SHA256_ROUNDS: [u32; 64] = [
    0x428a2f98, 0x71374491, 0xb5c0fbcf, 0xe9b5dba5, 0x3956c25b, 0x59f111f1, 0x923f82a4, 0xab1c5ed5, 0xd807aa98, 0x12835b01,
    0x243185be, 0x550c7dc3, 0x72be5d74, 0x80deb1fe, 0x9bdc06a7, 0xc19bf174, 0xe49b69c1, 0xefbe4786, 0x0fc19dc6, 0x240ca1cc,
    0x2de92c6f, 0x4a7484aa, 0x5cb0a9dc, 0x76f988da, 0x983e5152, 0xa831c66d, 0xb00327c8, 0xbf597fc7, 0xc6e00bf3, 0xd5a79147,
    0x06ca6351, 0x14292967, 0x27b70a85, 0x2e1b2138, 0x4d2c6dfc, 0x53380d13, 0x650a7354, 0x766a0abb, 0x81c2c92e, 0x92722c85,
    0xa2bfe8a1, 0xa81a664b, 0xc24b8b70, 0xc76c51a3, 0xd192e819, 0xd6990624, 0xf40e3585, 0x106aa070, 0x19a4c116, 0x1e376c08,
    0x2748774c, 0x34b0bcb5, 0x391c0cb3, 0x4ed8aa4a, 0x5b9cca4f, 0x682e6ff3, 0x748f82ee, 0x78a5636f, 0x84c87814, 0x8cc70208,
    0x90befffa, 0xa4506ceb, 0xbef9a3f7, 0xc67178f2,
];

/// SHA-256 of `bytes` in lower-case hex, as the sign-off report records its inputs.
pub fn sha256_hex(bytes: &[u8]) -> String {
    let mut state: [u32; 8] = [0x6a09e667, 0xbb67ae85, 0x3c6ef372, 0xa54ff53a, 0x510e527f, 0x9b05688c, 0x1f83d9ab, 0x5be0cd19];
    let mut message = bytes.to_vec();
    message.push(0x80);
    while message.len() % 64 != 56 {
        message.push(0);
    }
    message.extend_from_slice(&(bytes.len() as u64 * 8).to_be_bytes());
    for block in message.chunks(64) {
        let mut words = [0u32; 64];
        for (index, word) in block.chunks(4).enumerate() {
            words[index] = u32::from_be_bytes([word[0], word[1], word[2], word[3]]);
        }
        for index in 16..64 {
            let low = words[index - 15].rotate_right(7) ^ words[index - 15].rotate_right(18) ^ (words[index - 15] >> 3);
            let high = words[index - 2].rotate_right(17) ^ words[index - 2].rotate_right(19) ^ (words[index - 2] >> 10);
            words[index] = words[index - 16].wrapping_add(low).wrapping_add(words[index - 7]).wrapping_add(high);
        }
        let [mut a, mut b, mut c, mut d, mut e, mut f, mut g, mut h] = state;
        for (round, word) in SHA256_ROUNDS.iter().zip(words) {
            let sum_e = e.rotate_right(6) ^ e.rotate_right(11) ^ e.rotate_right(25);
            let choice = (e & f) ^ (!e & g);
            let first = h.wrapping_add(sum_e).wrapping_add(choice).wrapping_add(*round).wrapping_add(word);
            let sum_a = a.rotate_right(2) ^ a.rotate_right(13) ^ a.rotate_right(22);
            let majority = (a & b) ^ (a & c) ^ (b & c);
            let second = sum_a.wrapping_add(majority);
            (h, g, f, e, d, c, b, a) = (g, f, e, d.wrapping_add(first), c, b, a, first.wrapping_add(second));
        }
        for (value, added) in state.iter_mut().zip([a, b, c, d, e, f, g, h]) {
            *value = value.wrapping_add(added);
        }
    }
    state.iter().map(|value| format!("{value:08x}")).collect()
}
