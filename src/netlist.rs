use std::collections::BTreeMap;
use std::fmt::Write;

use anyhow::{bail, Result};

use crate::line::{LineShape, NodeKind};

/// ports that the line wires on each leaf
pub const LEAF_PORTS: [(&str, &[&str]); 6] = [
    ("splitter", &["clkref", "outp", "outn", "vctrl", "vss"]),
    (
        "dcell",
        &["inp", "inn", "outp", "outn", "tap", "vctrl", "vss"],
    ),
    ("series", &["a", "b", "vss"]),
    ("interp", &["a", "mid", "b", "vss"]),
    ("shifter", &["in", "out", "vctrl", "vdd", "vss"]),
    ("sampler", &["clk", "d", "rstn", "hit", "vdd", "vss"]),
];

/// One subcircuit instance, its nets by port name.
#[derive(Debug, Clone)]
pub struct Instance {
    pub name: String,
    pub leaf: &'static str,
    pub nets: BTreeMap<&'static str, String>,
}

fn instance(name: String, leaf: &'static str, nets: &[(&'static str, String)]) -> Instance {
    Instance {
        name,
        leaf,
        nets: nets.iter().cloned().collect(),
    }
}

pub fn tap_net(cell: usize) -> String {
    format!("t{cell}")
}

/// every instance of the line, in the order the tiler places them
pub fn instances(line: &LineShape) -> Vec<Instance> {
    let supply = |name: &str| name.to_string();
    let mut list = vec![instance(
        "xsplit".into(),
        "splitter",
        &[
            ("clkref", supply("clkref")),
            ("outp", supply("sp")),
            ("outn", supply("sn")),
            ("vctrl", supply("vctrl")),
            ("vss", supply("vss")),
        ],
    )];

    // the crossover: each cell's inn takes the previous positive output
    for cell in 0..line.cells() {
        let (inp, inn) = if cell == 0 {
            ("sn".to_string(), "sp".to_string())
        } else {
            (format!("on{}", cell - 1), format!("op{}", cell - 1))
        };
        list.push(instance(
            format!("xcell{cell}"),
            "dcell",
            &[
                ("inp", inp),
                ("inn", inn),
                ("outp", format!("op{cell}")),
                ("outn", format!("on{cell}")),
                ("tap", tap_net(cell)),
                ("vctrl", supply("vctrl")),
                ("vss", supply("vss")),
            ],
        ));
    }

    for node in 0..line.nodes() {
        match line.node_kind(node) {
            NodeKind::Tap(cell) => list.push(instance(
                format!("xseries{cell}"),
                "series",
                &[
                    ("a", tap_net(cell)),
                    ("b", line.node_net(node)),
                    ("vss", supply("vss")),
                ],
            )),
            NodeKind::Mid(pair) => list.push(instance(
                format!("xinterp{pair}"),
                "interp",
                &[
                    ("a", tap_net(pair)),
                    ("mid", line.node_net(node)),
                    ("b", tap_net(pair + 1)),
                    ("vss", supply("vss")),
                ],
            )),
        }
    }

    for node in 0..line.nodes() {
        list.push(instance(
            format!("xshifter{node}"),
            "shifter",
            &[
                ("in", line.node_net(node)),
                ("out", line.shifted_net(node)),
                ("vctrl", supply("vctrl")),
                ("vdd", supply("vdd")),
                ("vss", supply("vss")),
            ],
        ));
    }

    // dummy samplers hold d at vss, so they clock like the others and never hit
    for node in 0..line.nodes() {
        let d = if line.samples(node).is_some() {
            "startstop".to_string()
        } else {
            "vss".to_string()
        };
        list.push(instance(
            format!("xsampler{node}"),
            "sampler",
            &[
                ("clk", line.shifted_net(node)),
                ("d", d),
                ("rstn", supply("rstn")),
                ("hit", line.hit_net(node)),
                ("vdd", supply("vdd")),
                ("vss", supply("vss")),
            ],
        ));
    }
    list
}

/// checks each leaf schematic's ports against what the line wires
pub fn check_ports(ports: &BTreeMap<String, Vec<String>>) -> Result<()> {
    for (leaf, wired) in LEAF_PORTS {
        let Some(found) = ports.get(leaf) else {
            bail!("leaf {leaf}: no schematic was read");
        };
        let mut found_sorted = found.clone();
        found_sorted.sort();
        let mut wired_sorted: Vec<String> = wired.iter().map(|port| port.to_string()).collect();
        wired_sorted.sort();
        if found_sorted != wired_sorted {
            bail!(
                "leaf {leaf}: its schematic has ports {}, the line wires {}",
                found.join(" "),
                wired.join(" ")
            );
        }
    }
    Ok(())
}

/// the line's subcircuit, one instance a line, nets in each leaf's port order
pub fn write(
    line: &LineShape,
    ports: &BTreeMap<String, Vec<String>>,
    command: &str,
) -> Result<String> {
    check_ports(ports)?;
    let mut text = String::new();
    writeln!(text, "* line: generated by `{command}`; do not edit")?;
    writeln!(
        text,
        "* {} stages, {} codes a stage, dummies at each end: {}; subcircuits from the leaf schematics",
        line.stages, line.interp, line.dummies
    )?;
    writeln!(text)?;
    writeln!(text, ".subckt line {}", line.ports().join(" "))?;
    for instance in instances(line) {
        let order = &ports[instance.leaf];
        let nets: Vec<&str> = order
            .iter()
            .map(|port| instance.nets[port.as_str()].as_str())
            .collect();
        writeln!(
            text,
            "{} {} {}",
            instance.name,
            nets.join(" "),
            instance.leaf
        )?;
    }
    writeln!(text, ".ends")?;
    Ok(text)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn ports() -> BTreeMap<String, Vec<String>> {
        LEAF_PORTS
            .iter()
            .map(|(leaf, wired)| {
                (
                    leaf.to_string(),
                    wired.iter().map(|p| p.to_string()).collect(),
                )
            })
            .collect()
    }

    #[test]
    fn tof64_line_instances() {
        let line = LineShape::new(32, 2, 2).unwrap();
        let text = write(&line, &ports(), "kitlock tile").unwrap();
        let count = |leaf: &str| {
            text.lines()
                .filter(|row| row.starts_with('x') && row.ends_with(&format!(" {leaf}")))
                .count()
        };
        assert_eq!(count("splitter"), 1);
        assert_eq!(count("dcell"), 36);
        assert_eq!(count("series"), 36);
        assert_eq!(count("interp"), 35);
        assert_eq!(count("shifter"), 71);
        assert_eq!(count("sampler"), 71);
        assert!(!text.contains(" m="));
        // crossover and end pairs
        assert!(text.contains("\nxcell0 sn sp op0 on0 t0 vctrl vss dcell\n"));
        assert!(text.contains("\nxcell1 on0 op0 op1 on1 t1 vctrl vss dcell\n"));
        assert!(text.contains("\nxinterp0 t0 e1 t1 vss interp\n"));
        assert!(text.contains("\nxinterp34 t34 e69 t35 vss interp\n"));
        assert!(text.contains("\nxseries1 t1 c0 vss series\n"));
        assert!(text.contains("\nxseries33 t33 c64 vss series\n"));
        assert!(text.contains("\nxshifter2 c0 code0 vctrl vdd vss shifter\n"));
        assert!(text.contains("\nxsampler65 s65 startstop rstn hit63 vdd vss sampler\n"));
        assert!(text.contains("\nxsampler66 code64 vss rstn h66 vdd vss sampler\n"));
        assert!(text.contains("\nxsampler0 s0 vss rstn h0 vdd vss sampler\n"));
    }

    #[test]
    fn nets_follow_the_schematic_port_order() {
        let line = LineShape::new(2, 1, 1).unwrap();
        let mut reordered = ports();
        reordered.insert("series".into(), vec!["vss".into(), "b".into(), "a".into()]);
        let text = write(&line, &reordered, "kitlock tile").unwrap();
        assert!(text.contains("\nxseries0 vss c0 t0 series\n"), "{text}");
    }

    #[test]
    fn refuses_a_leaf_with_other_ports() {
        let line = LineShape::new(2, 2, 1).unwrap();
        let mut wrong = ports();
        wrong.insert(
            "shifter".into(),
            vec!["in".into(), "out".into(), "vdd".into(), "vss".into()],
        );
        assert!(write(&line, &wrong, "kitlock tile").is_err());
        let mut missing = ports();
        missing.remove("sampler");
        assert!(write(&line, &missing, "kitlock tile").is_err());
    }
}
