use std::collections::BTreeSet;
use std::fs;
use std::path::Path;

use anyhow::{anyhow, bail, Context, Result};
use serde::Deserialize;

use crate::kit::{Kit, Passives, Process};

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Spec {
    pub name: String,
    pub reference: Reference,
    pub line: Line,
    pub supply: Supply,
    pub corner: Vec<Corner>,
    pub range: Range,
    pub r#loop: Loop,
    pub driver: Driver,
    pub mismatch: Mismatch,
    pub current: Current,
    pub area: Area,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Reference {
    pub frequency_mhz: f64,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Line {
    pub stages: u32,
    pub interpolation: u32,
    pub dummies: u32,
    pub pair_resistor_kohm: f64,
    pub series_ratio: f64,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Supply {
    pub vdd_tolerance: f64,
    pub vddh_v: f64,
    pub ibias_ua: f64,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Corner {
    pub name: String,
    pub process: Process,
    pub temperature_c: f64,
    pub supply: f64,
    pub passives: Passives,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Range {
    pub delay_span: f64,
    pub margin_v: f64,
    pub regulated_bottom_v: f64,
    pub slow_corner: String,
    pub fast_corner: String,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Loop {
    pub tau_min_ns: f64,
    pub tau_max_ns: f64,
    pub vf_bottom_v: f64,
    pub vf_headroom_v: f64,
    pub settle_lsb: f64,
    pub lock_cycles: u32,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Driver {
    pub transition_over_spacing: f64,
    pub margin: f64,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Mismatch {
    pub samples: u32,
    pub sigma_inl_lsb: f64,
    pub sigma_inl_target_lsb: f64,
    pub worst_sample_lsb: f64,
    pub phase_error_ps: f64,
    pub per_code_sigma_ps: f64,
    pub aperture_sigma_ps: f64,
    pub averaging_runs: Vec<u32>,
    pub corner: String,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Current {
    pub limit_ma: f64,
    pub shifters_ma: f64,
    pub samplers_ma: f64,
    pub startstop_tree_ma: f64,
    pub detectors_ma: f64,
    pub charge_pump_ma: f64,
    pub regulator_ma: f64,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Area {
    pub limit_um2: f64,
    pub routing_fraction: f64,
    pub shifters_samplers_um2: f64,
    pub decoupling_um2: f64,
    pub regulator_um2: f64,
    pub loop_logic_um2: f64,
}

impl Corner {
    pub fn vdd_v(&self, kit: &Kit) -> f64 {
        kit.vdd_v * (1.0 + self.supply)
    }
}

/// names the whole key of a deserialization error
pub(crate) fn key_error(err: &serde_path_to_error::Error<toml::de::Error>) -> String {
    let path = err.path().to_string();
    let message = err.inner().message();
    if let Some(rest) = message.strip_prefix("missing field `") {
        let field = rest.split('`').next().unwrap_or(rest);
        return if path == "." {
            format!("missing key {field}")
        } else {
            format!("missing key {path}.{field}")
        };
    }
    if message.starts_with("unknown field `") {
        return format!("unknown key {path}");
    }
    format!("bad value for key {path}: {message}")
}

fn line_and_column(text: &str, offset: usize) -> (usize, usize) {
    let before = &text[..offset.min(text.len())];
    let line = before.matches('\n').count() + 1;
    let column = before.len() - before.rfind('\n').map_or(0, |newline| newline + 1) + 1;
    (line, column)
}

impl Spec {
    pub fn load(path: &Path) -> Result<Spec> {
        let text =
            fs::read_to_string(path).with_context(|| format!("cannot read {}", path.display()))?;
        Spec::parse(&text, &path.display().to_string())
    }

    /// reads root/path and names the file as given
    pub fn load_in(root: &Path, path: &Path) -> Result<Spec> {
        let text = fs::read_to_string(root.join(path))
            .with_context(|| format!("cannot read {}", path.display()))?;
        Spec::parse(&text, &path.display().to_string())
    }

    /// origin names the text in every error
    pub fn parse(text: &str, origin: &str) -> Result<Spec> {
        let table: toml::Table = text
            .parse()
            .map_err(|err: toml::de::Error| match err.span() {
                Some(span) => {
                    let (line, column) = line_and_column(text, span.start);
                    anyhow!(
                        "{origin}: not a TOML file: {} (line {line}, column {column})",
                        err.message()
                    )
                }
                None => anyhow!("{origin}: not a TOML file: {}", err.message()),
            })?;
        let spec: Spec = serde_path_to_error::deserialize(table)
            .map_err(|err| anyhow!("{origin}: {}", key_error(&err)))?;
        spec.check().map_err(|err| anyhow!("{origin}: {err}"))?;
        Ok(spec)
    }

    fn check(&self) -> Result<()> {
        let positive = |key: &str, value: f64| -> Result<()> {
            if value > 0.0 && value.is_finite() {
                Ok(())
            } else {
                bail!("{key} must be positive, not {value}")
            }
        };
        let not_negative = |key: &str, value: f64| -> Result<()> {
            if value >= 0.0 && value.is_finite() {
                Ok(())
            } else {
                bail!("{key} must not be negative, not {value}")
            }
        };

        // line
        positive("reference.frequency_mhz", self.reference.frequency_mhz)?;
        if self.line.stages < 2 {
            bail!("line.stages must be at least 2, not {}", self.line.stages);
        }
        if !matches!(self.line.interpolation, 1 | 2) {
            bail!(
                "line.interpolation must be 1 or 2, not {}",
                self.line.interpolation
            );
        }
        if self.line.dummies < 1 {
            bail!("line.dummies must be at least 1, not {}", self.line.dummies);
        }
        positive("line.pair_resistor_kohm", self.line.pair_resistor_kohm)?;
        let ratio = self.line.series_ratio;
        if !(ratio > 0.0 && ratio <= 1.0) {
            bail!("line.series_ratio must lie in (0, 1], not {ratio}");
        }

        // supplies and currents
        let tolerance = self.supply.vdd_tolerance;
        if !(0.0..0.5).contains(&tolerance) {
            bail!("supply.vdd_tolerance must lie in [0, 0.5), not {tolerance}");
        }
        positive("supply.vddh_v", self.supply.vddh_v)?;
        not_negative("supply.ibias_ua", self.supply.ibias_ua)?;
        let current = &self.current;
        positive("current.limit_ma", current.limit_ma)?;
        for (key, value) in [
            ("current.shifters_ma", current.shifters_ma),
            ("current.samplers_ma", current.samplers_ma),
            ("current.startstop_tree_ma", current.startstop_tree_ma),
            ("current.detectors_ma", current.detectors_ma),
            ("current.charge_pump_ma", current.charge_pump_ma),
            ("current.regulator_ma", current.regulator_ma),
        ] {
            not_negative(key, value)?;
        }

        positive(
            "driver.transition_over_spacing",
            self.driver.transition_over_spacing,
        )?;
        not_negative("driver.margin", self.driver.margin)?;

        // area
        let area = &self.area;
        positive("area.limit_um2", area.limit_um2)?;
        if !(0.0..1.0).contains(&area.routing_fraction) {
            bail!(
                "area.routing_fraction must lie in [0, 1), not {}",
                area.routing_fraction
            );
        }
        for (key, value) in [
            ("area.shifters_samplers_um2", area.shifters_samplers_um2),
            ("area.decoupling_um2", area.decoupling_um2),
            ("area.regulator_um2", area.regulator_um2),
            ("area.loop_logic_um2", area.loop_logic_um2),
        ] {
            not_negative(key, value)?;
        }

        // corners
        if self.corner.is_empty() {
            bail!("corner lists no corner");
        }
        let mut names = BTreeSet::new();
        for (index, corner) in self.corner.iter().enumerate() {
            if !names.insert(corner.name.as_str()) {
                bail!("corner[{index}].name {} is used twice", corner.name);
            }
            if !(corner.supply > -0.5 && corner.supply < 0.5) {
                bail!(
                    "corner[{index}].supply must lie in (-0.5, 0.5), not {}",
                    corner.supply
                );
            }
        }
        for (key, name) in [
            ("range.slow_corner", &self.range.slow_corner),
            ("range.fast_corner", &self.range.fast_corner),
            ("mismatch.corner", &self.mismatch.corner),
        ] {
            if !names.contains(name.as_str()) {
                bail!("{key} names no corner: {name}");
            }
        }

        // loop
        positive("loop.tau_min_ns", self.r#loop.tau_min_ns)?;
        positive("loop.tau_max_ns", self.r#loop.tau_max_ns)?;
        if self.r#loop.tau_min_ns >= self.r#loop.tau_max_ns {
            bail!(
                "loop.tau_min_ns ({}) must be below loop.tau_max_ns ({})",
                self.r#loop.tau_min_ns,
                self.r#loop.tau_max_ns
            );
        }
        if self.r#loop.lock_cycles < 1 {
            bail!("loop.lock_cycles must be at least 1, not 0");
        }

        // mismatch
        if self.mismatch.samples < 2 {
            bail!(
                "mismatch.samples must be at least 2, not {}",
                self.mismatch.samples
            );
        }
        if self.mismatch.averaging_runs.contains(&0) {
            bail!("mismatch.averaging_runs must hold no zero");
        }
        Ok(())
    }

    pub fn period_ps(&self) -> f64 {
        1e6 / self.reference.frequency_mhz
    }

    pub fn codes(&self) -> u32 {
        self.line.stages * self.line.interpolation
    }

    pub fn lsb_ps(&self) -> f64 {
        self.period_ps() / f64::from(self.codes())
    }

    pub fn corner(&self, name: &str) -> Result<&Corner> {
        self.corner
            .iter()
            .find(|corner| corner.name == name)
            .ok_or_else(|| anyhow!("{}: no corner named {name}", self.name))
    }

    pub fn corner_vdd(&self, name: &str, kit: &Kit) -> Result<f64> {
        Ok(self.corner(name)?.vdd_v(kit))
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use std::path::PathBuf;

    fn root() -> PathBuf {
        PathBuf::from(env!("CARGO_MANIFEST_DIR"))
    }

    fn base() -> String {
        fs::read_to_string(root().join("tests/cases/spec/good.toml")).unwrap()
    }

    fn refused(text: &str) -> String {
        format!("{:#}", Spec::parse(text, "specs/x.toml").unwrap_err())
    }

    /// base specification with one occurrence of from replaced
    fn changed(from: &str, to: &str) -> String {
        let text = base();
        assert_eq!(text.matches(from).count(), 1, "{from}");
        text.replacen(from, to, 1)
    }

    #[test]
    fn tof64_loads() {
        let spec = Spec::load(&root().join("specs/tof64.toml")).unwrap();
        assert_eq!(spec.name, "tof64");
        assert_eq!(spec.codes(), 64);
        assert!((spec.period_ps() - 4000.0).abs() < 1e-9);
        assert!((spec.lsb_ps() - 62.5).abs() < 1e-9);
    }

    #[test]
    fn good_case_loads() {
        let spec = Spec::parse(&base(), "good.toml").unwrap();
        assert_eq!(spec.corner.len(), 3);
        assert_eq!(spec.corner("ss_cold").unwrap().process, Process::Ss);
        assert_eq!(spec.corner("ff_hot").unwrap().passives, Passives::Low);
        assert_eq!(spec.r#loop.lock_cycles, 16);
        assert_eq!(spec.mismatch.averaging_runs, vec![1, 4, 16]);
    }

    #[test]
    fn derived_values() {
        let spec = Spec::parse(&changed("interpolation = 2", "interpolation = 1"), "x").unwrap();
        assert_eq!(spec.codes(), 32);
        assert!((spec.lsb_ps() - 125.0).abs() < 1e-9);
        let err = spec.corner("nocorner").unwrap_err().to_string();
        assert!(err.contains("no corner named nocorner"), "{err}");
    }

    #[test]
    fn corner_vdd_on_both_kits() {
        let spec = Spec::parse(&base(), "good.toml").unwrap();
        let pdk = crate::kit::pdk_root().expect("this test needs PDK_ROOT");
        let sky = Kit::read(&root().join("kits/sky130A.toml"), &pdk).unwrap();
        let ihp = Kit::read(&root().join("kits/ihp-sg13g2.toml"), &pdk).unwrap();
        assert!((spec.corner_vdd("ss_cold", &sky).unwrap() - 1.62).abs() < 1e-12);
        assert!((spec.corner_vdd("ff_hot", &ihp).unwrap() - 1.32).abs() < 1e-12);
        assert!((spec.corner_vdd("tt", &ihp).unwrap() - 1.2).abs() < 1e-12);
        assert!(spec.corner_vdd("nocorner", &sky).is_err());
    }

    #[test]
    fn garbled_file_is_refused() {
        let path = root().join("tests/cases/spec/garbled.toml");
        let err = format!("{:#}", Spec::load(&path).unwrap_err());
        assert!(err.contains("garbled.toml: not a TOML file"), "{err}");
        assert!(err.contains("line "), "{err}");
    }

    #[test]
    fn missing_key_is_named() {
        let path = Path::new("tests/cases/spec/missing_stages.toml");
        let full = root().join(path);
        let err = format!("{:#}", Spec::load(&full).unwrap_err());
        assert!(
            err.ends_with("missing_stages.toml: missing key line.stages"),
            "{err}"
        );
        let err = refused(&changed("name = \"tof64\"\n", ""));
        assert_eq!(err, "specs/x.toml: missing key name");
        let err = refused(&changed("name = \"ff_hot\"\n", ""));
        assert_eq!(err, "specs/x.toml: missing key corner[2].name");
    }

    #[test]
    fn missing_file_is_refused() {
        let err = format!(
            "{:#}",
            Spec::load(Path::new("specs/nospec.toml")).unwrap_err()
        );
        assert!(err.contains("cannot read specs/nospec.toml"), "{err}");
    }

    #[test]
    fn unknown_key_is_named() {
        let err = refused(&changed("stages = 32", "stages = 32\nstage_count = 32"));
        assert_eq!(err, "specs/x.toml: unknown key line.stage_count");
        let err = refused(&format!("{}\n[extra]\nvalue = 1\n", base()));
        assert_eq!(err, "specs/x.toml: unknown key extra");
        // the code load is a kit fact now
        let err = refused(&format!("{}\n[code_load]\nmim_ff = 10.0\n", base()));
        assert_eq!(err, "specs/x.toml: unknown key code_load");
    }

    #[test]
    fn wrong_types_are_named() {
        for (from, to, key) in [
            ("stages = 32", "stages = 32.5", "line.stages"),
            ("stages = 32", "stages = -32", "line.stages"),
            (
                "frequency_mhz = 250.0",
                "frequency_mhz = \"fast\"",
                "reference.frequency_mhz",
            ),
            ("process = \"ss\"", "process = \"sf\"", "corner[1].process"),
            (
                "passives = \"low\"",
                "passives = \"lowest\"",
                "corner[2].passives",
            ),
        ] {
            let err = refused(&changed(from, to));
            assert!(
                err.starts_with(&format!("specs/x.toml: bad value for key {key}: ")),
                "{err}"
            );
        }
    }

    #[test]
    fn values_just_past_each_limit() {
        let cases: &[(&str, &str, Option<&str>)] = &[
            ("stages = 32", "stages = 1", Some("line.stages")),
            ("stages = 32", "stages = 2", None),
            (
                "interpolation = 2",
                "interpolation = 3",
                Some("line.interpolation"),
            ),
            (
                "interpolation = 2",
                "interpolation = 0",
                Some("line.interpolation"),
            ),
            ("interpolation = 2", "interpolation = 1", None),
            ("dummies = 2", "dummies = 0", Some("line.dummies")),
            ("dummies = 2", "dummies = 1", None),
            (
                "frequency_mhz = 250.0",
                "frequency_mhz = 0.0",
                Some("reference.frequency_mhz"),
            ),
            (
                "frequency_mhz = 250.0",
                "frequency_mhz = -250.0",
                Some("reference.frequency_mhz"),
            ),
            (
                "frequency_mhz = 250.0",
                "frequency_mhz = nan",
                Some("reference.frequency_mhz"),
            ),
            ("frequency_mhz = 250.0", "frequency_mhz = 0.001", None),
            (
                "tau_min_ns = 30.0",
                "tau_min_ns = 80.0",
                Some("loop.tau_min_ns"),
            ),
            (
                "tau_min_ns = 30.0",
                "tau_min_ns = 80.001",
                Some("loop.tau_min_ns"),
            ),
            ("tau_min_ns = 30.0", "tau_min_ns = 79.999", None),
            (
                "tau_min_ns = 30.0",
                "tau_min_ns = 0.0",
                Some("loop.tau_min_ns"),
            ),
            (
                "tau_max_ns = 80.0",
                "tau_max_ns = inf",
                Some("loop.tau_max_ns"),
            ),
            (
                "lock_cycles = 16",
                "lock_cycles = 0",
                Some("loop.lock_cycles"),
            ),
            ("lock_cycles = 16", "lock_cycles = 1", None),
            (
                "name = \"ff_hot\"",
                "name = \"tt\"",
                Some("corner[2].name tt is used twice"),
            ),
            (
                "slow_corner = \"ss_cold\"",
                "slow_corner = \"ss_hot\"",
                Some("range.slow_corner"),
            ),
            (
                "fast_corner = \"ff_hot\"",
                "fast_corner = \"ff\"",
                Some("range.fast_corner"),
            ),
            (
                "corner = \"tt\"",
                "corner = \"typical\"",
                Some("mismatch.corner"),
            ),
            ("fast_corner = \"ff_hot\"", "fast_corner = \"tt\"", None),
            ("samples = 40", "samples = 1", Some("mismatch.samples")),
            ("samples = 40", "samples = 2", None),
            (
                "averaging_runs = [1, 4, 16]",
                "averaging_runs = [1, 0]",
                Some("mismatch.averaging_runs"),
            ),
            (
                "series_ratio = 0.5",
                "series_ratio = 0.0",
                Some("line.series_ratio"),
            ),
            (
                "series_ratio = 0.5",
                "series_ratio = 1.0001",
                Some("line.series_ratio"),
            ),
            ("series_ratio = 0.5", "series_ratio = 1.0", None),
            ("series_ratio = 0.5", "series_ratio = 0.0001", None),
            (
                "pair_resistor_kohm = 10.0",
                "pair_resistor_kohm = 0.0",
                Some("line.pair_resistor_kohm"),
            ),
            ("supply = -0.10", "supply = -0.5", Some("corner[1].supply")),
            ("supply = 0.10", "supply = 0.5", Some("corner[2].supply")),
            ("supply = -0.10", "supply = -0.499", None),
            ("supply = 0.10", "supply = 0.499", None),
            (
                "vdd_tolerance = 0.10",
                "vdd_tolerance = -0.01",
                Some("supply.vdd_tolerance"),
            ),
            (
                "vdd_tolerance = 0.10",
                "vdd_tolerance = 0.5",
                Some("supply.vdd_tolerance"),
            ),
            ("vdd_tolerance = 0.10", "vdd_tolerance = 0.0", None),
            ("vddh_v = 3.3", "vddh_v = 0.0", Some("supply.vddh_v")),
            (
                "ibias_ua = 10.0",
                "ibias_ua = -0.001",
                Some("supply.ibias_ua"),
            ),
            ("ibias_ua = 10.0", "ibias_ua = 0.0", None),
            ("limit_ma = 2.0", "limit_ma = 0.0", Some("current.limit_ma")),
            (
                "shifters_ma = 0.276",
                "shifters_ma = -0.001",
                Some("current.shifters_ma"),
            ),
            (
                "samplers_ma = 0.19",
                "samplers_ma = -0.001",
                Some("current.samplers_ma"),
            ),
            (
                "startstop_tree_ma = 0.02",
                "startstop_tree_ma = -0.02",
                Some("current.startstop_tree_ma"),
            ),
            (
                "detectors_ma = 0.08",
                "detectors_ma = -0.08",
                Some("current.detectors_ma"),
            ),
            (
                "charge_pump_ma = 0.08",
                "charge_pump_ma = -0.08",
                Some("current.charge_pump_ma"),
            ),
            (
                "regulator_ma = 0.10",
                "regulator_ma = -0.1",
                Some("current.regulator_ma"),
            ),
            ("regulator_ma = 0.10", "regulator_ma = 0.0", None),
            (
                "limit_um2 = 50000.0",
                "limit_um2 = 0.0",
                Some("area.limit_um2"),
            ),
            (
                "routing_fraction = 0.40",
                "routing_fraction = 1.0",
                Some("area.routing_fraction"),
            ),
            (
                "routing_fraction = 0.40",
                "routing_fraction = -0.01",
                Some("area.routing_fraction"),
            ),
            ("routing_fraction = 0.40", "routing_fraction = 0.0", None),
            (
                "shifters_samplers_um2 = 7000.0",
                "shifters_samplers_um2 = -1.0",
                Some("area.shifters_samplers_um2"),
            ),
            (
                "decoupling_um2 = 4000.0",
                "decoupling_um2 = -1.0",
                Some("area.decoupling_um2"),
            ),
            (
                "regulator_um2 = 3500.0",
                "regulator_um2 = -1.0",
                Some("area.regulator_um2"),
            ),
            (
                "loop_logic_um2 = 3500.0",
                "loop_logic_um2 = -1.0",
                Some("area.loop_logic_um2"),
            ),
            ("loop_logic_um2 = 3500.0", "loop_logic_um2 = 0.0", None),
        ];
        for (from, to, refusal) in cases {
            let result = Spec::parse(&changed(from, to), "specs/x.toml");
            match refusal {
                Some(key) => {
                    let err = format!("{:#}", result.expect_err(to));
                    assert!(
                        err.starts_with(&format!("specs/x.toml: {key}")),
                        "{to}: {err}"
                    );
                }
                None => {
                    result.expect(to);
                }
            }
        }
    }

    #[test]
    fn no_corner_is_refused() {
        let text = base();
        let first = text.find("[[corner]]").unwrap();
        let range = text.find("[range]").unwrap();
        let text = format!("{}{}", &text[..first], &text[range..]).replacen(
            "name = \"tof64\"\n",
            "name = \"tof64\"\ncorner = []\n",
            1,
        );
        assert_eq!(refused(&text), "specs/x.toml: corner lists no corner");
    }
}
