use crate::units::{self, Unit};

/// Share by which the extracted wiring of a pin may differ from the estimate that the sizing uses.
pub const TOLERANCE: f64 = 0.25;

/// Total wiring capacitance at each of `nets` in an extracted netlist, from its capacitors
/// (Cw... lines, to any other net). A capacitor line that does not read is an error.
pub fn capacitance(netlist: &str, nets: &[&str]) -> Result<Vec<f64>, String> {
    let mut totals = vec![0.0; nets.len()];
    let mut found = vec![false; nets.len()];
    for (number, line) in netlist.lines().enumerate() {
        if !line.starts_with('C') {
            continue;
        }
        let words: Vec<&str> = line.split_whitespace().collect();
        let [_, first, second, value] = words[..] else {
            return Err(format!("line {}: a capacitor needs two nets and a value: {line}", number + 1));
        };
        let farads = units::parse(&value.to_lowercase().replace("meg", "M"), Unit::Farad)
            .map_err(|error| format!("line {}: {error}", number + 1))?;
        for (index, net) in nets.iter().enumerate() {
            if first == *net || second == *net {
                totals[index] += farads;
                found[index] = true;
            }
        }
    }
    if let Some(index) = found.iter().position(|seen| !seen) {
        return Err(format!("no wiring capacitance at {} in the extracted netlist", nets[index]));
    }
    Ok(totals)
}

/// The estimate against the extraction: Ok with a line to print, or Err where it is off.
pub fn compare(name: &str, estimate: f64, extracted: f64) -> Result<String, String> {
    let error = estimate / extracted - 1.0;
    let line = format!(
        "{name}: estimate {:.2} fF, extracted {:.2} fF ({:+.1} %)",
        estimate * 1e15,
        extracted * 1e15,
        error * 100.0
    );
    if error.abs() <= TOLERANCE {
        Ok(line)
    } else {
        Err(format!("{line}, more than {:.0} % off: update the wiring in the spec file", TOLERANCE * 100.0))
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    const NETLIST: &str = "* extracted\n.subckt lna_core INP EP VSS\nX0 a b c rppd l=1u w=1u\n\
                           Cw0 INP VSS 5e-15\nCw1 INP EP 3e-15\nCw2 EP VSS 1.5e-15\n.ends\n";

    #[test]
    fn sums_every_capacitor_at_a_net() {
        let totals = capacitance(NETLIST, &["INP", "EP"]).unwrap();
        assert!((totals[0] - 8e-15).abs() < 1e-21);
        assert!((totals[1] - 4.5e-15).abs() < 1e-21);
    }

    #[test]
    fn missing_net_and_garbled_line_fail() {
        assert!(capacitance(NETLIST, &["INN"]).unwrap_err().contains("no wiring capacitance at INN"));
        let garbled = NETLIST.replace("3e-15", "3x-15");
        assert!(capacitance(&garbled, &["INP"]).is_err());
        let short = NETLIST.replace("Cw1 INP EP 3e-15", "Cw1 INP 3e-15");
        assert!(capacitance(&short, &["INP"]).is_err());
    }

    #[test]
    fn quarter_either_way() {
        assert!(compare("INP", 12.4e-15, 10e-15).is_ok());
        assert!(compare("INP", 12.6e-15, 10e-15).is_err());
        assert!(compare("INP", 7.6e-15, 10e-15).is_ok());
        assert!(compare("INP", 7.4e-15, 10e-15).is_err());
    }
}
