use std::fmt;
use std::fs;
use std::path::{Path, PathBuf};

use anyhow::{anyhow, bail, Context, Result};
use serde::Deserialize;

use crate::gmid::LENGTH_FACTORS;

#[derive(Debug, Clone, Copy, PartialEq, Eq, Deserialize)]
#[serde(rename_all = "lowercase")]
pub enum Process {
    Tt,
    Ss,
    Ff,
}

impl fmt::Display for Process {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        f.write_str(match self {
            Process::Tt => "tt",
            Process::Ss => "ss",
            Process::Ff => "ff",
        })
    }
}

#[derive(Debug, Clone, Copy, PartialEq, Eq, Deserialize)]
#[serde(rename_all = "lowercase")]
pub enum Passives {
    Typical,
    High,
    Low,
}

impl fmt::Display for Passives {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        f.write_str(match self {
            Passives::Typical => "typical",
            Passives::High => "high",
            Passives::Low => "low",
        })
    }
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Role {
    Nmos,
    Pmos,
    NmosThick,
    PmosThick,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Kit {
    pub name: String,
    pub title: String,
    pub vdd_v: f64,
    pub grid_um: f64,
    pub size_suffix: String,
    pub ngspice: Ngspice,
    pub models: Models,
    pub devices: Devices,
    pub regulator: Regulator,
    pub layout: Layout,
    pub code_load: CodeLoad,
    #[serde(default)]
    pub tile: Option<TileFacts>,
    #[serde(skip)]
    pub pdk_root: PathBuf,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Ngspice {
    pub init: Vec<String>,
    pub osdi: Vec<String>,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Models {
    pub mos: MosModels,
    pub passives: PassiveModels,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct MosModels {
    pub tt: Vec<String>,
    pub ss: Vec<String>,
    pub ff: Vec<String>,
    pub mismatch: Vec<String>,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct PassiveModels {
    pub typical: Vec<String>,
    pub high: Vec<String>,
    pub low: Vec<String>,
    pub in_mos: bool,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Devices {
    pub nmos: Mos,
    pub pmos: Mos,
    pub nmos_thick: Mos,
    pub pmos_thick: Mos,
    pub resistor: Resistor,
    pub mim: Mim,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Mos {
    pub name: String,
    pub l_min_um: f64,
    pub w_min_um: f64,
    pub v_max: f64,
    pub mismatch: Option<Mismatch>,
}

#[derive(Debug, Clone, Copy, PartialEq, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Mismatch {
    pub avt_mv_um: f64,
    pub abeta_pct_um: f64,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Resistor {
    pub name: String,
    pub w_um: f64,
    pub fixed_width: bool,
    pub l_min_um: f64,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Mim {
    pub name: String,
    pub density_ff_um2: f64,
    pub side_min_um: f64,
    pub substrate_pin: bool,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Regulator {
    pub limiter_v: f64,
    pub rating_v: f64,
}

/// Figures of the drawn line cells that size carries over to a new size.
#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Layout {
    pub delay_factor: f64,
    pub charge_factor: f64,
    pub cell_um2_per_um: f64,
    pub resistor_pitch_um: f64,
    pub resistor_head_um: f64,
}

/// far more than any route of a line cell carries, so that a value in farads or a stray factor
/// is refused
pub const MAX_WIRING_FF: f64 = 100.0;

/// The shifter's input that every code node carries: an inverter on the code node and the
/// inverter it drives, both on vctrl.
#[derive(Debug, Clone, Copy, PartialEq, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct CodeLoad {
    pub input: Inverter,
    pub second: Inverter,
    pub wiring: Wiring,
}

/// Wiring capacitance of the drawn line on a tap and on the code nodes behind it, which the
/// schematic lines of size otherwise lack.
#[derive(Debug, Clone, Copy, PartialEq, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Wiring {
    pub tap_ff: f64,
    pub even_ff: f64,
    pub odd_ff: f64,
}

#[derive(Debug, Clone, Copy, PartialEq, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Inverter {
    pub wp_um: f64,
    pub lp_um: f64,
    pub wn_um: f64,
    pub ln_um: f64,
}

/// What `kitlock tile` needs of a kit: layers, rules and where its via stacks sit.
#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct TileFacts {
    pub schematics: String,
    pub boundary: [i16; 2],
    pub margin_um: f64,
    pub strap_um: f64,
    pub track_um: f64,
    pub tree_pitch_um: f64,
    pub tree_gap_um: f64,
    pub metal: Vec<Metal>,
    pub via: Vec<Via>,
    pub stacks: Stacks,
    /// layers below the first metal that the LEF obstructs whole, by their LEF names
    #[serde(default)]
    pub obstruct: Vec<String>,
    /// layers whose shapes on either side of a row abutment are joined where they fall closer than spacing
    #[serde(default)]
    pub bridge: Vec<Bridge>,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Bridge {
    pub name: String,
    pub layer: [i16; 2],
    pub width_um: f64,
    pub space_um: f64,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Metal {
    pub name: String,
    pub drawing: [i16; 2],
    pub label: [i16; 2],
    pub pin: [i16; 2],
    pub width_um: f64,
    pub space_um: f64,
    pub area_um2: f64,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Via {
    pub cut: [i16; 2],
    pub size_um: f64,
    pub below_um: f64,
    pub above_um: f64,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Stacks {
    pub dcell_vctrl_x_um: f64,
    pub shifter_vctrl_x_um: f64,
    pub shifter_vss_x_um: f64,
    pub shifter_vdd_x_um: f64,
    pub sampler_vss_x_um: f64,
}

/// kits named by the files in root/kits, sorted
pub fn available(root: &Path) -> Result<Vec<String>> {
    let folder = root.join("kits");
    let entries =
        fs::read_dir(&folder).with_context(|| format!("cannot list {}", folder.display()))?;
    let mut names = Vec::new();
    for entry in entries {
        let path = entry?.path();
        if path.extension().is_some_and(|ext| ext == "toml") {
            if let Some(stem) = path.file_stem().and_then(|stem| stem.to_str()) {
                names.push(stem.to_string());
            }
        }
    }
    names.sort();
    Ok(names)
}

pub fn pdk_root() -> Result<PathBuf> {
    let value = std::env::var_os("PDK_ROOT")
        .filter(|value| !value.is_empty())
        .ok_or_else(|| anyhow!("PDK_ROOT is not set; it must point at the process kits"))?;
    let path = PathBuf::from(value);
    if !path.is_dir() {
        bail!("PDK_ROOT {} is not a folder", path.display());
    }
    Ok(path)
}

impl Kit {
    pub fn load(root: &Path, name: &str) -> Result<Kit> {
        let names = available(root)?;
        if !names.iter().any(|known| known == name) {
            let here = if names.is_empty() {
                "none".to_string()
            } else {
                names.join(", ")
            };
            bail!("kit {name} is not on this machine; kits here: {here}");
        }
        let path = root.join("kits").join(format!("{name}.toml"));
        let kit = Kit::read(&path, &pdk_root()?)?;
        if kit.name != name {
            bail!(
                "{}: name is {}, but the file is named for {name}",
                path.display(),
                kit.name
            );
        }
        Ok(kit)
    }

    /// reads one kit file and finds its libraries under pdk_root
    pub fn read(path: &Path, pdk_root: &Path) -> Result<Kit> {
        let text =
            fs::read_to_string(path).with_context(|| format!("cannot read {}", path.display()))?;
        let table: toml::Table = text.parse().map_err(|err: toml::de::Error| {
            anyhow!("{}: not a TOML file: {}", path.display(), err.message())
        })?;
        let mut kit: Kit = serde_path_to_error::deserialize(table)
            .map_err(|err| anyhow!("{}: {}", path.display(), crate::spec::key_error(&err)))?;
        kit.pdk_root = pdk_root.to_path_buf();
        kit.check(path)?;
        Ok(kit)
    }

    fn check(&self, path: &Path) -> Result<()> {
        let file = path.display();
        if !(self.vdd_v > 0.0 && self.vdd_v.is_finite()) {
            bail!("{file}: vdd_v must be positive, not {}", self.vdd_v);
        }
        if !(self.grid_um > 0.0 && self.grid_um.is_finite()) {
            bail!("{file}: grid_um must be positive, not {}", self.grid_um);
        }

        let layout = &self.layout;
        for (key, value) in [
            ("layout.delay_factor", layout.delay_factor),
            ("layout.charge_factor", layout.charge_factor),
            ("layout.cell_um2_per_um", layout.cell_um2_per_um),
            ("layout.resistor_pitch_um", layout.resistor_pitch_um),
            ("layout.resistor_head_um", layout.resistor_head_um),
        ] {
            if !(value > 0.0 && value.is_finite()) {
                bail!("{file}: {key} must be positive, not {value}");
            }
        }

        self.check_code_load(path)?;

        let mos = &self.models.mos;
        let passives = &self.models.passives;
        let groups = [
            ("models.mos.tt", &mos.tt),
            ("models.mos.ss", &mos.ss),
            ("models.mos.ff", &mos.ff),
            ("models.mos.mismatch", &mos.mismatch),
            ("models.passives.typical", &passives.typical),
            ("models.passives.high", &passives.high),
            ("models.passives.low", &passives.low),
        ];
        for (key, entries) in groups {
            if entries.is_empty() {
                bail!("{file}: {key} names no library");
            }
            for entry in entries {
                let (library, _) = split_entry(entry).ok_or_else(|| {
                    anyhow!("{file}: {key} entry '{entry}' must be a library path and a section")
                })?;
                self.existing(library)
                    .with_context(|| format!("{file}: {key}"))?;
            }
        }
        for library in &self.ngspice.osdi {
            self.existing(library)
                .with_context(|| format!("{file}: ngspice.osdi"))?;
        }
        Ok(())
    }

    /// Every code load device at least the kit's minimum width, and its length within the gm/ID
    /// tables of size, from which its gate capacitance is interpolated.
    fn check_code_load(&self, path: &Path) -> Result<()> {
        let file = path.display();
        let longest = LENGTH_FACTORS.iter().copied().fold(0.0, f64::max);
        for (name, inverter) in [
            ("input", &self.code_load.input),
            ("second", &self.code_load.second),
        ] {
            for (side, role, w_um, l_um) in [
                ("p", Role::Pmos, inverter.wp_um, inverter.lp_um),
                ("n", Role::Nmos, inverter.wn_um, inverter.ln_um),
            ] {
                let device = self.device(role);
                if !(w_um.is_finite() && w_um >= device.w_min_um - 1e-9) {
                    bail!(
                        "{file}: code_load.{name}.w{side}_um must be at least {} um, not {w_um}",
                        device.w_min_um
                    );
                }
                let top = self.snap(device.l_min_um * longest);
                if !(l_um.is_finite() && l_um >= device.l_min_um - 1e-9 && l_um <= top + 1e-9) {
                    bail!(
                        "{file}: code_load.{name}.l{side}_um must lie between {} and {top} um, the lengths of the gm/ID tables, not {l_um}",
                        device.l_min_um
                    );
                }
            }
        }
        let wiring = &self.code_load.wiring;
        for (name, value) in [
            ("tap_ff", wiring.tap_ff),
            ("even_ff", wiring.even_ff),
            ("odd_ff", wiring.odd_ff),
        ] {
            if !(value.is_finite() && (0.0..=MAX_WIRING_FF).contains(&value)) {
                bail!("{file}: code_load.wiring.{name} must lie between 0 and {MAX_WIRING_FF} fF, not {value}");
            }
        }
        Ok(())
    }

    fn existing(&self, relative: &str) -> Result<PathBuf> {
        let relative_path = Path::new(relative);
        if relative_path.is_absolute()
            || relative_path
                .components()
                .any(|part| matches!(part, std::path::Component::ParentDir))
        {
            bail!("library {relative} must be a path below PDK_ROOT");
        }
        let path = self.pdk_root.join(relative_path);
        if !path.is_file() {
            bail!(
                "library {relative} is not under PDK_ROOT ({})",
                path.display()
            );
        }
        Ok(path)
    }

    fn lib_lines(&self, entries: &[String]) -> Vec<String> {
        entries
            .iter()
            .filter_map(|entry| split_entry(entry))
            .map(|(library, section)| {
                format!(
                    ".lib \"{}\" {section}",
                    self.pdk_root.join(library).display()
                )
            })
            .collect()
    }

    pub fn model_lines(&self, process: Process, mismatch: bool) -> Result<Vec<String>> {
        let mos = &self.models.mos;
        let entries = match (process, mismatch) {
            (Process::Tt, false) => &mos.tt,
            (Process::Ss, false) => &mos.ss,
            (Process::Ff, false) => &mos.ff,
            (Process::Tt, true) => &mos.mismatch,
            (other, true) => bail!(
                "{}: mismatch models exist for process tt only, not {other}",
                self.name
            ),
        };
        Ok(self.lib_lines(entries))
    }

    pub fn passive_lines(&self, passives: Passives) -> Vec<String> {
        let models = &self.models.passives;
        self.lib_lines(match passives {
            Passives::Typical => &models.typical,
            Passives::High => &models.high,
            Passives::Low => &models.low,
        })
    }

    pub fn circuit_lines(&self, process: Process, passives: Passives) -> Result<Vec<String>> {
        if !self.models.passives.in_mos {
            let mut lines = self.model_lines(process, false)?;
            lines.extend(self.passive_lines(passives));
            return Ok(lines);
        }

        // passive corners of such a kit carry typical transistors, so they stand alone
        match (process, passives) {
            (_, Passives::Typical) => self.model_lines(process, false),
            (Process::Tt, _) => Ok(self.passive_lines(passives)),
            _ => bail!(
                "{}: passives {passives} cannot be combined with process {process}, because the kit's passive corners hold typical transistors",
                self.name
            ),
        }
    }

    pub fn spiceinit(&self) -> String {
        let mut text = String::from("set num_threads=1\n");
        for line in &self.ngspice.init {
            text.push_str(line);
            text.push('\n');
        }
        for library in &self.ngspice.osdi {
            text.push_str(&format!(
                "osdi '{}'\n",
                self.pdk_root.join(library).display()
            ));
        }
        text
    }

    pub fn device(&self, role: Role) -> &Mos {
        match role {
            Role::Nmos => &self.devices.nmos,
            Role::Pmos => &self.devices.pmos,
            Role::NmosThick => &self.devices.nmos_thick,
            Role::PmosThick => &self.devices.pmos_thick,
        }
    }

    fn size(&self, um: f64) -> String {
        format!("{}{}", format_um(um), self.size_suffix)
    }

    #[allow(clippy::too_many_arguments)]
    pub fn mos(
        &self,
        inst: &str,
        d: &str,
        g: &str,
        s: &str,
        b: &str,
        role: Role,
        w_um: f64,
        l_um: f64,
    ) -> String {
        format!(
            "x{inst} {d} {g} {s} {b} {} w={} l={}",
            self.device(role).name,
            self.size(w_um),
            self.size(l_um)
        )
    }

    pub fn resistor(&self, inst: &str, a: &str, b: &str, sub: &str, l_um: f64) -> String {
        let resistor = &self.devices.resistor;
        if resistor.fixed_width {
            format!(
                "x{inst} {a} {b} {sub} {} l={}",
                resistor.name,
                format_um(l_um)
            )
        } else {
            format!(
                "x{inst} {a} {b} {sub} {} w={} l={}",
                resistor.name,
                self.size(resistor.w_um),
                self.size(l_um)
            )
        }
    }

    pub fn mim(&self, inst: &str, top: &str, bottom: &str, w_um: f64, l_um: f64) -> String {
        format!(
            "x{inst} {top} {bottom} {} w={} l={}",
            self.devices.mim.name,
            self.size(w_um),
            self.size(l_um)
        )
    }

    /// nearest grid point
    pub fn snap(&self, um: f64) -> f64 {
        let snapped = (um / self.grid_um).round() * self.grid_um;
        (snapped * 1e9).round() / 1e9
    }
}

fn split_entry(entry: &str) -> Option<(&str, &str)> {
    let mut parts = entry.split_whitespace();
    match (parts.next(), parts.next(), parts.next()) {
        (Some(library), Some(section), None) => Some((library, section)),
        _ => None,
    }
}

/// um to 1 pm, written without an exponent
pub fn format_um(um: f64) -> String {
    let rounded = (um * 1e6).round() / 1e6;
    if rounded == 0.0 {
        "0".to_string()
    } else {
        format!("{rounded}")
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn root() -> PathBuf {
        PathBuf::from(env!("CARGO_MANIFEST_DIR"))
    }

    fn pdk() -> PathBuf {
        pdk_root().expect("these tests need PDK_ROOT set to the process kits")
    }

    fn case(name: &str) -> PathBuf {
        root().join("tests/cases/kit").join(name)
    }

    fn sky130() -> Kit {
        Kit::load(&root(), "sky130A").unwrap()
    }

    fn ihp() -> Kit {
        Kit::load(&root(), "ihp-sg13g2").unwrap()
    }

    fn library_path(line: &str) -> PathBuf {
        let start = line.find('"').unwrap() + 1;
        let end = line.rfind('"').unwrap();
        PathBuf::from(&line[start..end])
    }

    #[test]
    fn both_kits_load() {
        let pdk = pdk();
        for name in ["sky130A", "ihp-sg13g2"] {
            let kit = Kit::load(&root(), name).unwrap();
            assert_eq!(kit.name, name);
            assert_eq!(kit.pdk_root, pdk);
        }
    }

    #[test]
    fn kits_here_are_listed() {
        let names = available(&root()).unwrap();
        assert!(names.contains(&"sky130A".to_string()));
        assert!(names.contains(&"ihp-sg13g2".to_string()));
    }

    #[test]
    fn nokit_is_refused_naming_the_kits() {
        pdk();
        let err = Kit::load(&root(), "nokit").unwrap_err().to_string();
        assert!(
            err.starts_with("kit nokit is not on this machine; kits here: "),
            "{err}"
        );
        assert!(
            err.contains("ihp-sg13g2") && err.contains("sky130A"),
            "{err}"
        );
    }

    #[test]
    fn a_path_is_no_kit_name() {
        let err = Kit::load(&root(), "../specs/tof64")
            .unwrap_err()
            .to_string();
        assert!(err.contains("is not on this machine"), "{err}");
    }

    #[test]
    fn model_lines_name_existing_files() {
        for kit in [sky130(), ihp()] {
            let mut lines = Vec::new();
            for process in [Process::Tt, Process::Ss, Process::Ff] {
                lines.extend(kit.model_lines(process, false).unwrap());
            }
            lines.extend(kit.model_lines(Process::Tt, true).unwrap());
            for passives in [Passives::Typical, Passives::High, Passives::Low] {
                lines.extend(kit.passive_lines(passives));
            }
            assert!(!lines.is_empty());
            for line in lines {
                assert!(line.starts_with(".lib \""), "{line}");
                assert!(library_path(&line).is_file(), "{line}");
            }
        }
    }

    #[test]
    fn model_line_form() {
        let kit = sky130();
        let lines = kit.model_lines(Process::Ss, false).unwrap();
        let expected = format!(
            ".lib \"{}\" ss",
            kit.pdk_root
                .join("sky130A/libs.tech/combined/sky130.lib.spice")
                .display()
        );
        assert_eq!(lines, vec![expected]);
        let mismatch = kit.model_lines(Process::Tt, true).unwrap();
        assert!(mismatch[0].ends_with(" tt_mm"), "{mismatch:?}");
        let ihp_mismatch = ihp().model_lines(Process::Tt, true).unwrap();
        assert_eq!(ihp_mismatch.len(), 2);
        assert!(ihp_mismatch
            .iter()
            .all(|line| line.ends_with(" mos_tt_mismatch")));
    }

    #[test]
    fn mismatch_outside_tt_is_refused() {
        for kit in [sky130(), ihp()] {
            for process in [Process::Ss, Process::Ff] {
                let err = kit.model_lines(process, true).unwrap_err().to_string();
                assert!(err.contains("tt only"), "{err}");
            }
        }
    }

    #[test]
    fn circuit_lines_with_passives_in_the_mos_section() {
        let kit = sky130();
        assert_eq!(
            kit.circuit_lines(Process::Ff, Passives::Typical).unwrap(),
            kit.model_lines(Process::Ff, false).unwrap()
        );
        let high = kit.circuit_lines(Process::Tt, Passives::High).unwrap();
        assert_eq!(high.len(), 1);
        assert!(high[0].ends_with(" hh"), "{high:?}");
        for (process, passives) in [(Process::Ss, Passives::High), (Process::Ff, Passives::Low)] {
            let err = kit
                .circuit_lines(process, passives)
                .unwrap_err()
                .to_string();
            assert!(err.contains("cannot be combined"), "{err}");
        }
    }

    #[test]
    fn circuit_lines_with_separate_passives() {
        let kit = ihp();
        let lines = kit.circuit_lines(Process::Ss, Passives::High).unwrap();
        assert_eq!(lines.len(), 4);
        assert!(lines[0].ends_with(" mos_ss") && lines[1].ends_with(" mos_ss"));
        assert!(lines[2].ends_with(" res_wcs") && lines[3].ends_with(" cap_wcs"));
        let typical = kit.circuit_lines(Process::Tt, Passives::Typical).unwrap();
        assert!(typical[2].ends_with(" res_typ"), "{typical:?}");
    }

    #[test]
    fn spiceinit_lines() {
        let sky = sky130().spiceinit();
        assert_eq!(sky, "set num_threads=1\nset ngbehavior=hsa\n");
        let kit = ihp();
        let text = kit.spiceinit();
        let lines: Vec<&str> = text.lines().collect();
        assert_eq!(lines.len(), 3);
        assert_eq!(lines[0], "set num_threads=1");
        for line in &lines[1..] {
            assert!(
                line.starts_with("osdi '") && line.ends_with(".osdi'"),
                "{line}"
            );
            assert!(PathBuf::from(&line[6..line.len() - 1]).is_file(), "{line}");
        }
    }

    #[test]
    fn instance_lines() {
        let sky = sky130();
        assert_eq!(
            sky.mos("n1", "d", "g", "s", "b", Role::Nmos, 0.42, 0.15),
            "xn1 d g s b sky130_fd_pr__nfet_01v8 w=0.42 l=0.15"
        );
        assert_eq!(
            sky.mos("p1", "d", "g", "s", "b", Role::PmosThick, 1.0, 0.5),
            "xp1 d g s b sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5"
        );
        assert_eq!(
            sky.resistor("r1", "a", "b", "vss", 9.75),
            "xr1 a b vss sky130_fd_pr__res_high_po_0p35 l=9.75"
        );
        assert_eq!(
            sky.mim("c1", "t", "b", 20.0, 15.5),
            "xc1 t b sky130_fd_pr__cap_mim_m3_1 w=20 l=15.5"
        );

        let ihp = ihp();
        assert_eq!(
            ihp.mos("n1", "d", "g", "s", "b", Role::NmosThick, 0.3, 0.45),
            "xn1 d g s b sg13_hv_nmos w=0.3u l=0.45u"
        );
        assert_eq!(
            ihp.mos("p1", "d", "g", "s", "b", Role::Pmos, 2.5, 0.13),
            "xp1 d g s b sg13_lv_pmos w=2.5u l=0.13u"
        );
        assert_eq!(
            ihp.resistor("r1", "a", "b", "vss", 12.345),
            "xr1 a b vss rppd w=0.5u l=12.345u"
        );
        assert_eq!(
            ihp.mim("c1", "t", "b", 7.0, 7.0),
            "xc1 t b cap_cmim w=7u l=7u"
        );
    }

    #[test]
    fn sizes_print_without_exponent() {
        assert_eq!(format_um(0.000123), "0.000123");
        assert_eq!(format_um(1.23456e-5), "0.000012");
        assert_eq!(format_um(123456.5), "123456.5");
        assert_eq!(format_um(0.1 + 0.2), "0.3");
        assert_eq!(format_um(0.0), "0");
    }

    #[test]
    fn snap_to_grid() {
        let kit = sky130();
        assert_eq!(kit.snap(0.4237), 0.425);
        assert_eq!(kit.snap(0.4224), 0.42);
        assert_eq!(kit.snap(0.42), 0.42);
        assert_eq!(kit.snap(10.0024), 10.0);
        assert_eq!(format_um(kit.snap(1.0 / 3.0)), "0.335");
    }

    #[test]
    fn missing_library_is_refused_naming_the_file() {
        let err = format!(
            "{:#}",
            Kit::read(&case("missing_library.toml"), &pdk()).unwrap_err()
        );
        assert!(err.contains("missing_library.toml"), "{err}");
        assert!(
            err.contains("sky130A/libs.tech/combined/nolib.spice"),
            "{err}"
        );
    }

    #[test]
    fn missing_osdi_is_refused_naming_the_file() {
        let err = format!(
            "{:#}",
            Kit::read(&case("missing_osdi.toml"), &pdk()).unwrap_err()
        );
        assert!(err.contains("ngspice.osdi"), "{err}");
        assert!(err.contains("noosdi.osdi"), "{err}");
    }

    #[test]
    fn entry_without_section_is_refused() {
        let err = format!(
            "{:#}",
            Kit::read(&case("no_section.toml"), &pdk()).unwrap_err()
        );
        assert!(err.contains("models.mos.ss"), "{err}");
        assert!(err.contains("a library path and a section"), "{err}");
    }

    #[test]
    fn library_outside_pdk_root_is_refused() {
        let err = format!(
            "{:#}",
            Kit::read(&case("parent_path.toml"), &pdk()).unwrap_err()
        );
        assert!(err.contains("must be a path below PDK_ROOT"), "{err}");
    }

    #[test]
    fn unknown_key_is_refused() {
        let err = format!(
            "{:#}",
            Kit::read(&case("unknown_key.toml"), &pdk()).unwrap_err()
        );
        assert!(err.contains("devices.nmos.w_max_um"), "{err}");
    }

    #[test]
    fn missing_key_is_refused() {
        let err = format!(
            "{:#}",
            Kit::read(&case("missing_code_load_key.toml"), &pdk()).unwrap_err()
        );
        assert!(
            err.ends_with("missing_code_load_key.toml: missing key code_load.input.ln_um"),
            "{err}"
        );
    }

    /// w and l of one instance of a schematic line, in um
    fn drawn_size(schematic: &str, instance: &str) -> (f64, f64) {
        let line = schematic
            .lines()
            .find(|line| line.split_whitespace().next() == Some(instance))
            .unwrap_or_else(|| panic!("no {instance} in the schematic"));
        let value = |key: &str| -> f64 {
            line.split_whitespace()
                .find_map(|word| word.strip_prefix(key))
                .unwrap_or_else(|| panic!("no {key} on {line}"))
                .parse()
                .unwrap()
        };
        (value("w="), value("l="))
    }

    #[test]
    fn sky130_code_load_is_the_drawn_shifter_input() {
        let schematic =
            std::fs::read_to_string(root().join("schematics/sky130A/shifter.spice")).unwrap();
        let load = sky130().code_load;
        for (instance, w_um, l_um) in [
            ("xp1", load.input.wp_um, load.input.lp_um),
            ("xn1", load.input.wn_um, load.input.ln_um),
            ("xp2", load.second.wp_um, load.second.lp_um),
            ("xn2", load.second.wn_um, load.second.ln_um),
        ] {
            assert_eq!(drawn_size(&schematic, instance), (w_um, l_um), "{instance}");
        }
    }

    #[test]
    fn garbled_kit_is_refused() {
        let err = format!(
            "{:#}",
            Kit::read(&case("garbled.toml"), &pdk()).unwrap_err()
        );
        assert!(err.contains("garbled.toml: not a TOML file"), "{err}");
    }

    #[test]
    fn kit_values_just_past_their_limits() {
        let base = std::fs::read_to_string(root().join("kits/sky130A.toml")).unwrap();
        let folder = std::env::temp_dir().join(format!("kitlock-kit-{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        let cases = [
            ("vdd_v = 1.8", "vdd_v = 0.0", Some("vdd_v must be positive")),
            ("vdd_v = 1.8", "vdd_v = 0.001", None),
            (
                "grid_um = 0.005",
                "grid_um = 0.0",
                Some("grid_um must be positive"),
            ),
            ("grid_um = 0.005", "grid_um = 0.001", None),
            (
                "high = [\"sky130A",
                "high = [] #",
                Some("models.passives.high names no library"),
            ),
            ("ln_um = 0.2", "ln_um = 0.3", None),
            (
                "ln_um = 0.2",
                "ln_um = 0.305",
                Some("code_load.input.ln_um must lie between 0.15 and 0.3 um"),
            ),
            (
                "lp_um = 0.15",
                "lp_um = 0.145",
                Some("code_load.input.lp_um must lie between"),
            ),
            (
                "wn_um = 0.42",
                "wn_um = 0.415",
                Some("code_load.second.wn_um must be at least 0.42 um"),
            ),
            ("wp_um = 0.6", "wp_um = 0.42", None),
            (
                "wp_um = 0.6",
                "wp_um = 0.415",
                Some("code_load.input.wp_um"),
            ),
            ("wp_um = 0.6", "wp_um = nan", Some("code_load.input.wp_um")),
            ("tap_ff = 4.74", "tap_ff = 100", None),
            (
                "tap_ff = 4.74",
                "tap_ff = 100.01",
                Some("code_load.wiring.tap_ff must lie between 0 and 100 fF"),
            ),
            ("even_ff = 3.66", "even_ff = 0", None),
            (
                "even_ff = 3.66",
                "even_ff = -0.01",
                Some("code_load.wiring.even_ff"),
            ),
            (
                "odd_ff = 5.62",
                "odd_ff = nan",
                Some("code_load.wiring.odd_ff"),
            ),
        ];
        for (index, (from, to, refusal)) in cases.iter().enumerate() {
            assert!(base.contains(from), "{from}");
            let path = folder.join(format!("case{index}.toml"));
            std::fs::write(&path, base.replacen(from, to, 1)).unwrap();
            let result = Kit::read(&path, &pdk());
            match refusal {
                Some(text) => {
                    let err = format!("{:#}", result.unwrap_err());
                    assert!(err.contains(text), "{to}: {err}");
                }
                None => {
                    result.unwrap();
                }
            }
        }
        std::fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn mismatch_table_is_read() {
        let kit = Kit::read(&case("with_mismatch.toml"), &pdk()).unwrap();
        assert_eq!(
            kit.devices.nmos.mismatch,
            Some(Mismatch {
                avt_mv_um: 5.0,
                abeta_pct_um: 1.2
            })
        );
        assert!(kit.devices.pmos.mismatch.is_none());
    }
}
