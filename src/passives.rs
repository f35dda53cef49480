use anyhow::{anyhow, bail, Context, Result};

use crate::gmid::{fill, number};
use crate::kit::{Kit, Passives};
use crate::ngspice::{Outcome, Run, Runner};
use crate::spec::Spec;

const DECK: &str = include_str!("decks/passives.sp");

pub const RESISTOR_LENGTHS_UM: [f64; 3] = [5.0, 10.0, 20.0];
pub const RESISTOR_BIAS_V: f64 = 0.1;

/// A straight line through the resistances may miss none of them by more than this.
pub const FIT_RESIDUAL: f64 = 0.01;

/// A passive corner and the temperature it is measured at.
#[derive(Debug, Clone, PartialEq)]
pub struct PassivePoint {
    pub name: String,
    pub passives: Passives,
    pub temp_c: f64,
}

impl PassivePoint {
    /// One point per passive corner of the specification, at the temperature
    /// of the first operating corner that uses it.
    pub fn from_spec(spec: &Spec) -> Vec<PassivePoint> {
        let mut points: Vec<PassivePoint> = Vec::new();
        for corner in &spec.corner {
            if points.iter().all(|point| point.passives != corner.passives) {
                points.push(PassivePoint {
                    name: corner.passives.to_string(),
                    passives: corner.passives,
                    temp_c: corner.temperature_c,
                });
            }
        }
        points
    }
}

/// Resistance against drawn length: R = sheet * L / W + end.
#[derive(Debug, Clone, PartialEq)]
pub struct ResistorFit {
    pub w_um: f64,
    pub l_min_um: f64,
    pub lengths_um: Vec<f64>,
    pub ohms: Vec<f64>,
    pub sheet_ohm_sq: f64,
    pub end_ohm: f64,
}

impl ResistorFit {
    pub fn new(w_um: f64, l_min_um: f64, lengths_um: &[f64], ohms: &[f64]) -> Result<ResistorFit> {
        let count = lengths_um.len();
        if count < 2 || ohms.len() != count {
            bail!("a resistor fit needs at least two lengths, each with a resistance");
        }
        if lengths_um
            .iter()
            .chain(ohms)
            .chain([&w_um])
            .any(|value| !(value.is_finite() && *value > 0.0))
        {
            bail!("resistor lengths, width and resistances must be positive numbers");
        }
        let (slope, intercept) = line(lengths_um, ohms)?;
        if !(slope.is_finite() && slope > 0.0) {
            bail!("resistance does not grow with length ({slope} ohm/um)");
        }
        for (&length, &value) in lengths_um.iter().zip(ohms) {
            let fitted = slope * length + intercept;
            if ((fitted - value) / value).abs() > FIT_RESIDUAL {
                bail!(
                    "{value:.1} ohm at {length} um is off the straight line through the lengths ({fitted:.1} ohm)"
                );
            }
        }
        Ok(ResistorFit {
            w_um,
            l_min_um,
            lengths_um: lengths_um.to_vec(),
            ohms: ohms.to_vec(),
            sheet_ohm_sq: slope * w_um,
            end_ohm: intercept,
        })
    }

    pub fn ohms_at(&self, l_um: f64) -> f64 {
        self.sheet_ohm_sq * l_um / self.w_um + self.end_ohm
    }

    /// Drawn length for a resistance; shorter than the kit minimum is an error.
    pub fn length_for(&self, ohms: f64) -> Result<f64> {
        if !(ohms.is_finite() && ohms > 0.0) {
            bail!("a resistance of {ohms} ohm cannot be drawn");
        }
        let length = (ohms - self.end_ohm) * self.w_um / self.sheet_ohm_sq;
        if !(length.is_finite() && length >= self.l_min_um) {
            bail!(
                "{ohms} ohm needs {length:.3} um, below the minimum length of {} um",
                self.l_min_um
            );
        }
        Ok(length)
    }
}

/// Least-squares straight line y = slope * x + intercept.
fn line(x: &[f64], y: &[f64]) -> Result<(f64, f64)> {
    let count = x.len() as f64;
    let mean_x = x.iter().sum::<f64>() / count;
    let mean_y = y.iter().sum::<f64>() / count;
    let spread: f64 = x.iter().map(|value| (value - mean_x).powi(2)).sum();
    if !(spread.is_finite() && spread > 0.0) {
        bail!("a straight-line fit needs at least two different points");
    }
    let covariance: f64 = x
        .iter()
        .zip(y)
        .map(|(a, b)| (a - mean_x) * (b - mean_y))
        .sum();
    let slope = covariance / spread;
    Ok((slope, mean_y - slope * mean_x))
}

#[derive(Debug, Clone, PartialEq)]
pub struct PassiveCorner {
    pub point: PassivePoint,
    pub resistor: ResistorFit,
}

#[derive(Debug, Clone, Default)]
pub struct PassiveTables {
    pub corners: Vec<PassiveCorner>,
}

impl PassiveTables {
    pub fn get(&self, corner: &str) -> Result<&PassiveCorner> {
        self.corners
            .iter()
            .find(|entry| entry.point.name == corner)
            .ok_or_else(|| anyhow!("no passive measurement at corner {corner}"))
    }

    /// Drawn resistor length in um for a resistance at a passive corner.
    pub fn length_for(&self, ohms: f64, corner: &str) -> Result<f64> {
        self.get(corner)?
            .resistor
            .length_for(ohms)
            .with_context(|| format!("resistor at corner {corner}"))
    }
}

fn deck(kit: &Kit, point: &PassivePoint) -> Result<String> {
    let mut resistors = Vec::new();
    let mut resistances = Vec::new();
    for (index, length) in RESISTOR_LENGTHS_UM.iter().enumerate() {
        let k = index + 1;
        resistors.push(format!("vr{k} r{k} 0 dc {}", number(RESISTOR_BIAS_V)));
        resistors.push(kit.resistor(&format!("r{k}"), &format!("r{k}"), "0", "0", *length));
        resistances.push(format!(
            "let res{k} = {}/abs(vr{k}#branch)",
            number(RESISTOR_BIAS_V)
        ));
    }
    let names: Vec<String> = (1..=RESISTOR_LENGTHS_UM.len())
        .map(|k| format!("res{k}"))
        .collect();
    let copies: Vec<String> = names
        .iter()
        .map(|name| format!("let {name} = op1.{name}"))
        .collect();

    fill(
        DECK,
        &[
            ("corner", point.name.clone()),
            ("models", kit.passive_lines(point.passives).join("\n")),
            ("temp", number(point.temp_c)),
            ("resistors", resistors.join("\n")),
            ("resistances", resistances.join("\n")),
            ("copies", copies.join("\n")),
            ("names", names.join(" ")),
        ],
    )
}

fn figures(outcome: &Outcome, prefix: &str, count: usize) -> Result<Vec<f64>> {
    (1..=count)
        .map(|k| {
            let name = format!("{prefix}{k}");
            outcome
                .values
                .get(&name)
                .copied()
                .ok_or_else(|| anyhow!("the run printed no {name}"))
        })
        .collect()
}

/// One run per passive corner: the kit resistor at several lengths.
pub fn measure(kit: &Kit, runner: &Runner, points: &[PassivePoint]) -> Result<PassiveTables> {
    if points.is_empty() {
        bail!("no passive corner to measure");
    }
    let mut runs = Vec::new();
    for point in points {
        if point.name.is_empty()
            || !point
                .name
                .chars()
                .all(|c| c.is_ascii_alphanumeric() || c == '_' || c == '-')
        {
            bail!(
                "passive corner name '{}' cannot name a run folder",
                point.name
            );
        }
        runs.push(Run {
            name: format!("passives_{}", point.name),
            deck: deck(kit, point)?,
            outputs: Vec::new(),
        });
    }
    let outcomes = runner.run_all(runs)?;
    if outcomes.len() != points.len() {
        bail!(
            "{} passive runs were started but {} came back",
            points.len(),
            outcomes.len()
        );
    }

    let resistor = &kit.devices.resistor;
    let mut tables = PassiveTables::default();
    for (point, outcome) in points.iter().zip(&outcomes) {
        let context = || format!("run {} ({})", outcome.name, outcome.folder.display());
        let ohms = figures(outcome, "res", RESISTOR_LENGTHS_UM.len()).with_context(context)?;
        tables.corners.push(PassiveCorner {
            point: point.clone(),
            resistor: ResistorFit::new(
                resistor.w_um,
                resistor.l_min_um,
                &RESISTOR_LENGTHS_UM,
                &ohms,
            )
            .with_context(context)?,
        });
    }
    Ok(tables)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn fit() -> ResistorFit {
        // 300 ohm/sq at 0.35 um, 200 ohm of ends
        let lengths = [5.0, 10.0, 20.0];
        let ohms: Vec<f64> = lengths.iter().map(|l| 300.0 * l / 0.35 + 200.0).collect();
        ResistorFit::new(0.35, 0.5, &lengths, &ohms).unwrap()
    }

    #[test]
    fn sheet_and_end_resistance() {
        let fit = fit();
        assert!((fit.sheet_ohm_sq - 300.0).abs() < 1e-9, "{fit:?}");
        assert!((fit.end_ohm - 200.0).abs() < 1e-6, "{fit:?}");
        let length = fit.length_for(10_000.0).unwrap();
        assert!((length - 9800.0 * 0.35 / 300.0).abs() < 1e-9, "{length}");
        assert!((fit.ohms_at(length) - 10_000.0).abs() < 1e-6);
    }

    #[test]
    fn length_just_past_the_minimum() {
        let fit = fit();
        let at_minimum = fit.ohms_at(0.5);
        assert!((fit.length_for(at_minimum * 1.0001).unwrap() - 0.5).abs() < 1e-3);
        let err = fit.length_for(at_minimum * 0.9999).unwrap_err();
        assert!(
            err.to_string().contains("below the minimum length"),
            "{err}"
        );
        assert!(fit.length_for(-5.0).is_err());
        assert!(fit.length_for(f64::NAN).is_err());
    }

    #[test]
    fn a_bent_resistor_line_fails() {
        let lengths = [5.0, 10.0, 20.0];
        let good = [4486.0, 8771.0, 17343.0];
        assert!(ResistorFit::new(0.35, 0.5, &lengths, &good).is_ok());
        let mut bent = good;
        bent[1] *= 1.05;
        let err = ResistorFit::new(0.35, 0.5, &lengths, &bent).unwrap_err();
        assert!(err.to_string().contains("straight line"), "{err}");
        bent = good;
        bent[2] = 0.0;
        assert!(ResistorFit::new(0.35, 0.5, &lengths, &bent).is_err());
        assert!(ResistorFit::new(0.35, 0.5, &lengths, &good[..2]).is_err());
        assert!(ResistorFit::new(0.35, 0.5, &[10.0, 10.0], &[1.0, 1.0]).is_err());
        // resistance falling with length, in either order of the lengths
        assert!(ResistorFit::new(0.35, 0.5, &[5.0, 10.0], &[2000.0, 1000.0]).is_err());
        assert!(ResistorFit::new(0.35, 0.5, &[10.0, 5.0], &[2000.0, 1000.0]).is_ok());
        assert!(ResistorFit::new(0.35, 0.5, &[10.0, 5.0], &[1000.0, 2000.0]).is_err());
    }

    #[test]
    fn measure_with_ngspice() {
        let root = std::path::PathBuf::from(env!("CARGO_MANIFEST_DIR"));
        let kit = Kit::load(&root, "ihp-sg13g2").expect("this test needs PDK_ROOT");
        let folder = std::env::temp_dir().join(format!("kitlock-passives-{}", std::process::id()));
        let runner = Runner::new(folder.clone(), 1, kit.spiceinit()).unwrap();
        let points = [
            PassivePoint {
                name: "typical".into(),
                passives: Passives::Typical,
                temp_c: 27.0,
            },
            PassivePoint {
                name: "low".into(),
                passives: Passives::Low,
                temp_c: 125.0,
            },
        ];
        let tables = measure(&kit, &runner, &points).unwrap();
        std::fs::remove_dir_all(&folder).unwrap();

        let typical = tables.get("typical").unwrap();
        let low = tables.get("low").unwrap();
        let sheet = typical.resistor.sheet_ohm_sq;
        assert!(sheet > 200.0 && sheet < 320.0, "{sheet}");
        assert!(low.resistor.sheet_ohm_sq < sheet);
        let length = tables.length_for(10_000.0, "typical").unwrap();
        assert!((typical.resistor.ohms_at(length) - 10_000.0).abs() < 1e-6);
    }

    #[test]
    fn corners_are_found_by_name() {
        let corner = |name: &str, passives| PassiveCorner {
            point: PassivePoint {
                name: name.into(),
                passives,
                temp_c: 27.0,
            },
            resistor: fit(),
        };
        let tables = PassiveTables {
            corners: vec![
                corner("typical", Passives::Typical),
                corner("high", Passives::High),
            ],
        };
        assert_eq!(tables.get("high").unwrap().point.passives, Passives::High);
        assert!(tables.length_for(10_000.0, "low").is_err());
        assert!(tables.length_for(10_000.0, "typical").is_ok());
    }
}
