use std::fmt::Write;

use crate::netlist::{self, Direction};
use crate::schematic::RELATIVE_BUILD;

/// The version that the symbol's first record names, that of the xschem on this machine.
const XSCHEM_VERSION: &str = "3.4.7";
const PIN_SPACING: i32 = 40;
const STUB: i32 = 20;

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
enum Side {
    Left,
    Right,
    Top,
    Bottom,
}

fn side(port: &str, direction: Direction) -> Side {
    match direction {
        Direction::Input => Side::Left,
        Direction::Output => Side::Right,
        Direction::Inout if port == "VDD" => Side::Top,
        Direction::Inout => Side::Bottom,
    }
}

fn xschem_direction(direction: Direction) -> &'static str {
    match direction {
        Direction::Input => "in",
        Direction::Output => "out",
        Direction::Inout => "inout",
    }
}

/// The ports of `.subckt CELL` in `netlist`, in their order.
pub fn subckt_ports<'a>(netlist: &'a str, cell: &str) -> Option<Vec<&'a str>> {
    netlist.lines().find_map(|line| {
        let mut words = line.split_whitespace();
        let head = words.next()?;
        (head.eq_ignore_ascii_case(".subckt") && words.next()? == cell).then(|| words.collect())
    })
}

/// Refuses a port list that differs from the .subckt line of `cell` in `netlist`.
fn agree(cell: &str, ports: &[&str], netlist: &str) -> Result<(), String> {
    let subckt = subckt_ports(netlist, cell).ok_or_else(|| format!("the netlist has no .subckt {cell} line"))?;
    if let Some(missing) = subckt.iter().find(|port| !ports.contains(port)) {
        return Err(format!("port {missing} of .subckt {cell} has no pin"));
    }
    if let Some(extra) = ports.iter().find(|port| !subckt.contains(port)) {
        return Err(format!("pin {extra} is no port of .subckt {cell}"));
    }
    if subckt != ports {
        return Err(format!("the pins {} are not in the order of .subckt {cell} ({})", ports.join(" "), subckt.join(" ")));
    }
    Ok(())
}

/// Offsets of `count` pins along one side, 40 apart about the middle.
fn offsets(count: usize) -> impl Iterator<Item = i32> {
    let first = -(PIN_SPACING / 2) * (count as i32 - 1);
    (0..count as i32).map(move |index| first + PIN_SPACING * index)
}

/// The xschem symbol of `cell`, with a pin for every port in the order of its .subckt line in
/// `netlist`, which the testbench includes from the build folder. `source` names the design file.
pub fn text(cell: &str, ports: &[&str], netlist: &str, source: &str) -> Result<String, String> {
    agree(cell, ports, netlist)?;
    let mut pins = Vec::new();
    for port in ports {
        let direction = netlist::direction(port).ok_or_else(|| format!("port {port} has no direction"))?;
        pins.push((*port, direction, side(port, direction)));
    }
    let count = |wanted: Side| pins.iter().filter(|(_, _, side)| *side == wanted).count();
    let rows = count(Side::Left).max(count(Side::Right)).max(1);
    let columns = count(Side::Top).max(count(Side::Bottom)).max(1);
    let half_height = (PIN_SPACING / 2) * (rows as i32 - 1) + PIN_SPACING;
    let half_width = ((PIN_SPACING / 2) * (columns as i32 - 1) + PIN_SPACING).max(100);

    // HEADER AND PROPERTIES
    let mut text = String::new();
    let _ = writeln!(text, "v {{xschem version={XSCHEM_VERSION} file_version=1.2 {cell}, written by yelmatch emit from {source}}}");
    text += "G {}\n";
    let pin_list: Vec<String> = ports.iter().map(|port| format!("@@{port}")).collect();
    let _ = writeln!(text, "K {{type=subcircuit\nformat=\"@name {} @symname\"\ntemplate=\"name=X1\"", pin_list.join(" "));
    // xschem would otherwise write an empty .subckt for a symbol that has no schematic
    let _ = writeln!(
        text,
        "spice_sym_def=\"tcleval(.include [file normalize [xschem get current_dirname]/{RELATIVE_BUILD}netlist/{cell}.spice])\"\n}}"
    );
    text += "V {}\nS {}\nE {}\n";

    // BODY
    let (x, y) = (half_width, half_height);
    for (x0, y0, x1, y1) in [(-x, -y, x, -y), (-x, y, x, y), (-x, -y, -x, y), (x, -y, x, y)] {
        let _ = writeln!(text, "L 4 {x0} {y0} {x1} {y1} {{}}");
    }

    // PINS
    let mut places = Vec::new();
    for wanted in [Side::Left, Side::Right, Side::Top, Side::Bottom] {
        let along: Vec<_> = pins.iter().filter(|(_, _, side)| *side == wanted).collect();
        for ((port, _, side), offset) in along.into_iter().zip(offsets(count(wanted))) {
            let point = match side {
                Side::Left => (-x - STUB, offset),
                Side::Right => (x + STUB, offset),
                Side::Top => (offset, -y - STUB),
                Side::Bottom => (offset, y + STUB),
            };
            places.push((*port, *side, point));
        }
    }
    for (port, direction, _) in &pins {
        let (_, side, (px, py)) = places.iter().find(|(name, _, _)| name == port).expect("every pin is placed");
        let (ex, ey) = match side {
            Side::Left => (px + STUB, *py),
            Side::Right => (px - STUB, *py),
            Side::Top => (*px, py + STUB),
            Side::Bottom => (*px, py - STUB),
        };
        let _ = writeln!(text, "L 4 {px} {py} {ex} {ey} {{}}");
        let _ = writeln!(
            text,
            "B 5 {} {} {} {} {{name={port} dir={}}}",
            f64::from(*px) - 2.5,
            f64::from(*py) - 2.5,
            f64::from(*px) + 2.5,
            f64::from(*py) + 2.5,
            xschem_direction(*direction)
        );
        let label = match side {
            Side::Left => format!("{} {} 0 0", ex + 5, ey - 6),
            Side::Right => format!("{} {} 0 1", ex - 5, ey - 6),
            Side::Top => format!("{} {} 0 0", ex - 12, ey + 4),
            Side::Bottom => format!("{} {} 0 0", ex - 12, ey - 16),
        };
        let _ = writeln!(text, "T {{{port}}} {label} 0.2 0.2 {{}}");
    }

    // NAMES
    let _ = writeln!(text, "T {{@symname}} -30 -6 0 0 0.3 0.3 {{}}");
    let _ = writeln!(text, "T {{@name}} {} {} 0 0 0.2 0.2 {{}}", x + 5, -y - 20);
    Ok(text)
}

#[cfg(test)]
mod tests {
    use super::*;

    const NETLIST: &str = "* lna\n.subckt lna_core INP VSS\n.ends lna_core\n.subckt lna INP INN EP EN OUTP OUTN VDD VSS PD\n.ends lna\n";
    const TOP: [&str; 9] = ["INP", "INN", "EP", "EN", "OUTP", "OUTN", "VDD", "VSS", "PD"];

    fn pins(symbol: &str) -> Vec<(String, String)> {
        symbol
            .lines()
            .filter(|line| line.starts_with("B 5 "))
            .map(|line| {
                let value = |key: &str| {
                    let start = line.find(&format!("{key}=")).unwrap() + key.len() + 1;
                    line[start..].split(|c: char| c == ' ' || c == '}').next().unwrap().to_string()
                };
                (value("name"), value("dir"))
            })
            .collect()
    }

    #[test]
    fn every_port_is_a_pin_with_its_direction_in_order() {
        let symbol = text("lna", &TOP, NETLIST, "design/x.toml").unwrap();
        let expected = [
            ("INP", "in"),
            ("INN", "in"),
            ("EP", "inout"),
            ("EN", "inout"),
            ("OUTP", "out"),
            ("OUTN", "out"),
            ("VDD", "inout"),
            ("VSS", "inout"),
            ("PD", "in"),
        ];
        let expected: Vec<(String, String)> = expected.iter().map(|(name, dir)| (name.to_string(), dir.to_string())).collect();
        assert_eq!(pins(&symbol), expected);
        assert!(symbol.contains("\nformat=\"@name @@INP @@INN @@EP @@EN @@OUTP @@OUTN @@VDD @@VSS @@PD @symname\"\n"));
        assert!(symbol.contains("K {type=subcircuit\n"));
        assert!(symbol.starts_with("v {xschem version=3.4.7 file_version=1.2 lna, written by yelmatch emit from design/x.toml}\n"));
    }

    #[test]
    fn pins_sit_on_the_grid_apart() {
        let symbol = text("lna", &TOP, NETLIST, "x").unwrap();
        let mut centres: Vec<(i64, i64)> = symbol
            .lines()
            .filter(|line| line.starts_with("B 5 "))
            .map(|line| {
                let numbers: Vec<f64> = line.split_whitespace().skip(2).take(4).map(|word| word.parse().unwrap()).collect();
                (((numbers[0] + numbers[2]) / 2.0) as i64, ((numbers[1] + numbers[3]) / 2.0) as i64)
            })
            .collect();
        assert!(centres.iter().all(|(x, y)| x % 10 == 0 && y % 10 == 0));
        centres.sort();
        centres.dedup();
        assert_eq!(centres.len(), TOP.len());
    }

    #[test]
    fn a_missing_pin_fails() {
        let error = text("lna", &TOP[..8], NETLIST, "x").unwrap_err();
        assert!(error.contains("port PD of .subckt lna has no pin"), "{error}");
    }

    #[test]
    fn an_extra_pin_fails() {
        let mut ports = TOP.to_vec();
        ports.push("VCAS");
        let error = text("lna", &ports, NETLIST, "x").unwrap_err();
        assert!(error.contains("pin VCAS is no port of .subckt lna"), "{error}");
    }

    #[test]
    fn pins_out_of_order_fail() {
        let mut ports = TOP;
        ports.swap(2, 3);
        let error = text("lna", &ports, NETLIST, "x").unwrap_err();
        assert!(error.contains("not in the order"), "{error}");
    }

    #[test]
    fn a_port_without_a_direction_fails() {
        let netlist = ".subckt lna INP NC\n.ends lna\n";
        assert!(text("lna", &["INP", "NC"], netlist, "x").unwrap_err().contains("port NC has no direction"));
    }

    #[test]
    fn a_netlist_without_the_cell_fails() {
        let error = text("lna", &TOP, ".subckt lna_core INP VSS\n.ends\n", "x").unwrap_err();
        assert!(error.contains("no .subckt lna line"), "{error}");
        assert!(text("lna", &TOP, "", "x").is_err());
    }
}
