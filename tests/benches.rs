use std::path::Path;

fn devices(text: &str, name: &str) -> Result<Vec<String>, String> {
    let mut inside = false;
    let mut lines = Vec::new();
    for line in text.lines() {
        let words: Vec<&str> = line.split_whitespace().collect();
        match words.first() {
            Some(&".subckt") if words.get(1) == Some(&name) => inside = true,
            Some(&".ends") if inside => return Ok(lines),
            Some(first) if inside && first.starts_with('x') => lines.push(words.join(" ")),
            _ => {}
        }
    }
    Err(format!("no complete subcircuit {name}"))
}

/// The bench's trial copy of the shifter must be the schematic with only the input PMOS width
/// scaled, or its threshold figures describe another circuit.
fn trial_matches(bench: &str, schematic: &str) -> Result<(), String> {
    let trial = devices(bench, "shifter_trial")?;
    let cell = devices(schematic, "shifter")?;
    if trial.len() != cell.len() {
        return Err(format!(
            "{} devices in the copy, {} in the schematic",
            trial.len(),
            cell.len()
        ));
    }
    for (copy, original) in trial.iter().zip(&cell) {
        let expected = if original.starts_with("xp1 ") {
            let width = original
                .split_whitespace()
                .find_map(|word| word.strip_prefix("w="))
                .ok_or("xp1 has no width")?;
            original.replace(&format!("w={width}"), &format!("w={{{width} * scale}}"))
        } else {
            original.clone()
        };
        if *copy != expected {
            return Err(format!("copy has '{copy}', schematic gives '{expected}'"));
        }
    }
    Ok(())
}

fn read(path: &str) -> String {
    std::fs::read_to_string(Path::new(env!("CARGO_MANIFEST_DIR")).join(path)).unwrap()
}

#[test]
fn shifter_trial_copy_follows_the_schematic() {
    let bench = read("benches/shifter.sp");
    let schematic = read("schematics/sky130A/shifter.spice");
    trial_matches(&bench, &schematic).unwrap();
}

#[test]
fn shifter_trial_copy_that_drifted_fails() {
    let bench = read("benches/shifter.sp");
    let schematic = read("schematics/sky130A/shifter.spice");
    let wider = schematic.replace(
        "xnn highn lowp vss vss sky130_fd_pr__nfet_01v8 w=1 ",
        "xnn highn lowp vss vss sky130_fd_pr__nfet_01v8 w=1.2 ",
    );
    assert_ne!(wider, schematic);
    assert!(trial_matches(&bench, &wider).unwrap_err().contains("xnn"));
    let input = schematic.replace("w=0.6 l=0.15", "w=0.64 l=0.15");
    assert_ne!(input, schematic);
    assert!(trial_matches(&bench, &input).unwrap_err().contains("xp1"));
}

#[test]
fn shifter_trial_copy_missing_or_cut_fails() {
    let schematic = read("schematics/sky130A/shifter.spice");
    assert!(trial_matches("* nothing here\n", &schematic).is_err());
    let bench = read("benches/shifter.sp");
    let cut = bench.replacen(".ends", "", 2);
    assert!(trial_matches(&cut, &schematic).is_err());
    let shorter: String = bench
        .lines()
        .filter(|line| !line.starts_with("xno out highn vss vss"))
        .map(|line| format!("{line}\n"))
        .collect();
    assert!(trial_matches(&shorter, &schematic)
        .unwrap_err()
        .contains("devices"));
}
