use crate::units::{self, Unit};

/// Share by which the extracted wiring of a pin may differ from the estimate that the sizing uses.
pub const TOLERANCE: f64 = 0.25;

/// A card of a netlist: its text with every '+' line that continues it, and the numbers of
/// its first and last lines.
struct Card {
    text: String,
    first: usize,
    last: usize,
}

impl Card {
    fn place(&self) -> String {
        if self.first == self.last {
            format!("line {}", self.first)
        } else {
            format!("lines {} to {}", self.first, self.last)
        }
    }
}

/// Comment and blank lines may sit between a card and its continuation, as ngspice allows.
fn cards(netlist: &str) -> Result<Vec<Card>, String> {
    let mut cards: Vec<Card> = Vec::new();
    for (index, line) in netlist.lines().enumerate() {
        let line = line.trim();
        if line.is_empty() || line.starts_with('*') {
            continue;
        }
        if let Some(rest) = line.strip_prefix('+') {
            let Some(card) = cards.last_mut() else {
                return Err(format!("line {}: a continuation with no card above it: {line}", index + 1));
            };
            card.text.push(' ');
            card.text.push_str(rest.trim_start());
            card.last = index + 1;
        } else {
            cards.push(Card { text: line.to_string(), first: index + 1, last: index + 1 });
        }
    }
    Ok(cards)
}

/// Total wiring capacitance at each of `nets` in an extracted netlist, from its capacitors
/// (C or c cards, to any other net). Net names compare without case, as in SPICE. A
/// capacitor that does not read is an error.
pub fn capacitance(netlist: &str, nets: &[&str]) -> Result<Vec<f64>, String> {
    let mut totals = vec![0.0; nets.len()];
    let mut found = vec![false; nets.len()];
    for card in cards(netlist)? {
        if !card.text.starts_with(['C', 'c']) {
            continue;
        }
        let words: Vec<&str> = card.text.split_whitespace().collect();
        let [_, first, second, value] = words[..] else {
            return Err(format!("{}: a capacitor needs two nets and a value: {}", card.place(), card.text));
        };
        let farads = units::parse_netlist(&value.to_lowercase().replace("meg", "M"), Unit::Farad)
            .map_err(|error| format!("{}: {error}", card.place()))?;
        for (index, net) in nets.iter().enumerate() {
            if first.eq_ignore_ascii_case(net) || second.eq_ignore_ascii_case(net) {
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
        assert!(capacitance(&garbled, &["INP"]).unwrap_err().starts_with("line 5: "));
        let short = NETLIST.replace("Cw1 INP EP 3e-15", "Cw1 INP 3e-15");
        let error = capacitance(&short, &["INP"]).unwrap_err();
        assert!(error.contains("line 5: a capacitor needs two nets and a value: Cw1 INP 3e-15"), "{error}");
    }

    #[test]
    fn lower_case_capacitors_and_nets_count() {
        let lower = NETLIST.replace("Cw1 INP EP", "cw1 inp ep");
        let totals = capacitance(&lower, &["INP", "EP"]).unwrap();
        assert!((totals[0] - 8e-15).abs() < 1e-21);
        assert!((totals[1] - 4.5e-15).abs() < 1e-21);
        let garbled = lower.replace("3e-15", "3x-15");
        assert!(capacitance(&garbled, &["INP"]).unwrap_err().starts_with("line 5: "));
    }

    #[test]
    fn continued_capacitor_is_summed() {
        let continued = NETLIST.replace("Cw1 INP EP 3e-15", "Cw1 INP\n* split by the extractor\n+ EP 3e-15");
        let totals = capacitance(&continued, &["INP", "EP"]).unwrap();
        assert!((totals[0] - 8e-15).abs() < 1e-21);
        assert!((totals[1] - 4.5e-15).abs() < 1e-21);
    }

    #[test]
    fn continuation_of_another_card_is_not_a_capacitor() {
        let continued = NETLIST.replace("X0 a b c rppd l=1u w=1u", "X0 a b c rppd\n+ l=1u w=1u");
        let totals = capacitance(&continued, &["INP"]).unwrap();
        assert!((totals[0] - 8e-15).abs() < 1e-21);
    }

    #[test]
    fn continuation_that_does_not_read_fails() {
        let extra = NETLIST.replace("Cw1 INP EP 3e-15", "Cw1 INP EP 3e-15\n+ m=2");
        let error = capacitance(&extra, &["INP"]).unwrap_err();
        assert!(error.contains("lines 5 to 6: a capacitor needs two nets and a value: Cw1 INP EP 3e-15 m=2"), "{error}");
        let garbled = NETLIST.replace("Cw1 INP EP 3e-15", "Cw1 INP EP\n+ 3x-15");
        assert!(capacitance(&garbled, &["INP"]).unwrap_err().starts_with("lines 5 to 6: "));
        let leading = format!("+ INP EP 3e-15\n{NETLIST}");
        let error = capacitance(&leading, &["INP"]).unwrap_err();
        assert_eq!(error, "line 1: a continuation with no card above it: + INP EP 3e-15");
    }

    #[test]
    fn quarter_either_way() {
        assert!(compare("INP", 12.4e-15, 10e-15).is_ok());
        assert!(compare("INP", 12.6e-15, 10e-15).is_err());
        assert!(compare("INP", 7.6e-15, 10e-15).is_ok());
        assert!(compare("INP", 7.4e-15, 10e-15).is_err());
    }
}
