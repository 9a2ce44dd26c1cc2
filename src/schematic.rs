use std::path::Path;

use crate::kit::{Corner, Kit};

/// Folders of the emitted views that a bench of benches/ names by a path relative to its run.
pub const RELATIVE_BUILD: &str = "../build/";

/// A deck of benches/ made runnable outside signoff: the kit's models at `corner`, the supply
/// parameter, build/bench.param and the emitted netlist of lna, which signoff supplies itself.
pub fn deck(bench: &str, kit: &Kit, corner: &Corner, build: &Path) -> Result<String, String> {
    let mut lines = bench.lines();
    let title = lines.next().filter(|line| !line.trim().is_empty()).ok_or("the bench has no title line")?;
    let build = build.canonicalize().map_err(|error| format!("{}: {error}", build.display()))?;
    let mut deck = format!("{title}\n");
    deck += &kit.header(corner);
    deck += &format!(".param vdd = {}\n", corner.vdd);
    for view in ["bench.param", "netlist/lna.spice"] {
        let file = build.join(view);
        if !file.is_file() {
            return Err(format!("{} is missing: run make emit first", file.display()));
        }
        deck += &format!(".include {}\n", file.display());
    }
    for line in lines {
        let lower = line.trim_start().to_ascii_lowercase();
        let line = line.replace(RELATIVE_BUILD, &format!("{}/", build.display()));
        if (lower.starts_with(".include") || lower.starts_with(".lib")) && line.contains("../") {
            return Err(format!("the bench includes a file outside the build folder: {}", line.trim()));
        }
        deck += &line;
        deck += "\n";
    }
    Ok(deck)
}

/// The deck with `lines` at the end of its control block, for a figure that a bench computes
/// and does not print.
pub fn with_control_lines(deck: &str, lines: &str) -> Result<String, String> {
    let mut rows: Vec<&str> = deck.lines().collect();
    let end = rows
        .iter()
        .rposition(|line| line.trim().eq_ignore_ascii_case(".endc"))
        .ok_or("the bench has no .endc line")?;
    rows.insert(end, lines.trim_end_matches('\n'));
    Ok(rows.join("\n") + "\n")
}

#[cfg(test)]
mod tests {
    use super::*;

    fn build() -> tempfile::TempDir {
        let folder = tempfile::tempdir().unwrap();
        std::fs::create_dir_all(folder.path().join("netlist")).unwrap();
        std::fs::write(folder.path().join("bench.param"), ".param x = 1\n").unwrap();
        std::fs::write(folder.path().join("netlist/lna.spice"), ".subckt lna a\n.ends\n").unwrap();
        folder
    }

    #[test]
    fn deck_carries_models_views_and_the_bench() {
        let kit = Kit::locate().unwrap();
        let folder = build();
        let bench = "lna op\nXdut a lna\n.control\nop\n.include ../build/probes.inc\n.endc\n.end\n";
        let corner = Corner { vdd: 2.5, ..Corner::typical() };
        let deck = deck(bench, &kit, &corner, folder.path()).unwrap();
        assert!(deck.starts_with("lna op\n"));
        assert!(deck.contains(".lib ") && deck.contains("hbt_typ"));
        assert!(deck.contains(".param vdd = 2.5\n"));
        let root = folder.path().canonicalize().unwrap();
        assert!(deck.contains(&format!(".include {}/bench.param\n", root.display())));
        assert!(deck.contains(&format!(".include {}/probes.inc\n", root.display())));
        assert!(!deck.contains("../"));
    }

    #[test]
    fn missing_views_and_foreign_includes_fail() {
        let kit = Kit::locate().unwrap();
        let folder = build();
        let corner = Corner::typical();
        let foreign = "lna op\n.include ../models/other.lib\n.end\n";
        assert!(deck(foreign, &kit, &corner, folder.path()).unwrap_err().contains("outside the build folder"));
        assert!(deck("", &kit, &corner, folder.path()).unwrap_err().contains("title"));
        std::fs::remove_file(folder.path().join("bench.param")).unwrap();
        assert!(deck("lna op\n.end\n", &kit, &corner, folder.path()).unwrap_err().contains("bench.param is missing"));
    }

    #[test]
    fn control_lines_go_before_the_last_endc() {
        let deck = "lna sp\nR1 a 0 1\n.control\nrun\necho \"x = 1\"\n.endc\n.end\n";
        let added = with_control_lines(deck, "let y = 2\necho \"y = $&y\"\n").unwrap();
        assert_eq!(added, "lna sp\nR1 a 0 1\n.control\nrun\necho \"x = 1\"\nlet y = 2\necho \"y = $&y\"\n.endc\n.end\n");
        assert!(with_control_lines("lna sp\n.end\n", "let y = 2\n").unwrap_err().contains(".endc"));
    }
}
