use std::fs;

use anyhow::{bail, Context, Result};

use crate::gmid::{self, CornerPoint, Tables};
use crate::kit::{Kit, Process, Role};
use crate::mismatch::{self, Errors, Expected};
use crate::ngspice::{Run, Runner};
use crate::passives::{self, PassivePoint, PassiveTables};
use crate::pelgrom::{self, Pelgrom};
use crate::report;
use crate::spec::Spec;
use crate::stage::{self, Loads, Model, Point, Sizes, Terms};
use crate::SizeArgs;

/// Stage widths are multiples of a unit stage whose pull-up is twice its pull-down.
pub const UNIT_WN_UM: f64 = 0.5;
pub const SCALES: [f64; 9] = [2.0, 3.0, 4.0, 5.0, 6.0, 7.0, 8.0, 10.0, 12.0];
pub const CROSS_RATIOS: [f64; 9] = [0.25, 0.33, 0.45, 0.6, 0.75, 0.9, 1.1, 1.3, 1.5];
/// tap driver widths, as multiples of a unit pull-down, pull-up twice the pull-down
pub const UNIT_DRIVER_UM: f64 = 0.42;
pub const DRIVES: [f64; 8] = [1.0, 1.5, 2.0, 2.5, 3.0, 4.0, 5.0, 6.0];

/// calibration lines: (scale, cross ratio, drive) at every corner
pub const CALIBRATION: [(f64, f64, f64); 6] = [
    (2.0, 0.25, 1.0),
    (2.0, 1.5, 3.0),
    (5.0, 0.45, 4.0),
    (5.0, 0.9, 1.5),
    (12.0, 0.33, 2.0),
    (12.0, 1.5, 6.0),
];
/// vctrl of the calibration at tt, as fractions of the nominal supply
pub const CALIBRATION_VCTRL: [f64; 3] = [0.62, 0.70, 0.78];

/// seeds of the mismatch samples of every calibration line
pub const SPREAD_SEEDS: [u64; 5] = [101, 102, 103, 104, 105];
pub const PELGROM_SEED: u32 = 11;
pub const MISMATCH_SEEDS: [u64; 5] = [1, 2, 3, 4, 5];
pub const WORST_SEED: u64 = 7;
pub const WORST_GROUPS: usize = 400;
/// fewer drawn sets for every size of the search
pub const SEARCH_GROUPS: usize = 100;
/// a prediction further than this from its second simulation or hand calculation fails size
pub const FACTOR_LIMIT: f64 = 1.5;
pub const FACTOR_GOAL: f64 = 1.3;
/// vctrl step of the slope K_DL
const SLOPE_STEP_V: f64 = 0.02;

/// Figures of one size at one corner, with the layout factors applied.
#[derive(Debug, Clone)]
pub struct CornerFigures {
    pub name: String,
    pub vdd_v: f64,
    pub vctrl_lock_v: f64,
    pub vctrl_fast_v: Option<f64>,
    pub vctrl_slow_v: Option<f64>,
    pub k_dl_ns_per_v: f64,
    pub rise_ps: f64,
    pub fall_ps: f64,
    pub line_ma: f64,
    pub total_ma: f64,
}

#[derive(Debug, Clone)]
pub struct Candidate {
    pub scale: f64,
    pub ratio: f64,
    pub drive: f64,
    pub sizes: Sizes,
    pub corners: Vec<CornerFigures>,
    pub sigma_stage_ps: f64,
    pub expected: Expected,
    /// expected worst sigma(INL) of the specification's sample count
    pub worst_sigma_inl_lsb: f64,
    pub range_met: bool,
    /// how far the worse end of the control range lies outside its row, 0 where both are met
    pub range_shortfall_v: f64,
    pub edges_met: bool,
    pub worst_current_ma: f64,
    pub worst_corner: String,
    pub line_area_um2: f64,
}

#[derive(Debug, Clone)]
pub struct LoopSizes {
    pub gain: f64,
    pub gain_bounds: (f64, f64),
    pub icp_ua: f64,
    pub cf_pf: f64,
    pub tau_ns: Vec<(String, f64)>,
    pub lock_ns: Vec<(String, f64)>,
    pub vf_lock_v: Vec<(String, f64)>,
    pub pass_w_um: f64,
    pub pass_current_ma: f64,
}

#[derive(Debug, Clone)]
pub struct Comparison {
    pub what: String,
    pub predicted: f64,
    pub second: f64,
    pub unit: String,
    pub how: String,
}

impl Comparison {
    pub fn factor(&self) -> f64 {
        self.predicted / self.second
    }

    pub fn within(&self, limit: f64) -> bool {
        let factor = self.factor();
        factor.is_finite() && factor <= limit && factor >= 1.0 / limit
    }
}

#[derive(Debug, Clone)]
pub struct Averaged {
    pub runs: u32,
    pub sigma_inl_lsb: f64,
    pub with_aperture_lsb: f64,
}

#[derive(Debug, Clone)]
pub struct AreaParts {
    pub cells_um2: f64,
    pub resistors_um2: f64,
    pub filter_um2: f64,
    pub planned_um2: f64,
    pub routing_um2: f64,
    pub total_um2: f64,
}

/// One mismatch calibration line: the relative current spread of its pull-up, pull-down and
/// cross device, and the relative spread of its sampled stage delays.
#[derive(Debug, Clone)]
pub struct SpreadLine {
    pub sizes: Sizes,
    pub vctrl_v: f64,
    pub devices: [f64; 3],
    pub measured: f64,
    pub delays: usize,
}

/// Relative stage spread as the root of a weighted sum of the device current variances, the
/// weights fitted to the sampled calibration lines.
#[derive(Debug, Clone)]
pub struct Spread {
    pub weights: [f64; 3],
    pub lines: Vec<SpreadLine>,
    /// least and largest ratio of the fitted to the sampled spread
    pub fit: (f64, f64),
}

impl Spread {
    pub fn relative(&self, devices: [f64; 3]) -> f64 {
        self.weights
            .iter()
            .zip(devices)
            .map(|(weight, sigma)| weight * sigma * sigma)
            .sum::<f64>()
            .sqrt()
    }

    /// Least squares on the relative error of the variance, with no weight below zero: where the
    /// free fit gives one, every smaller set of devices is tried and the best is kept.
    pub fn fit(lines: Vec<SpreadLine>) -> Result<Spread> {
        if lines.len() < 3 {
            bail!(
                "the stage spread needs at least 3 sampled lines, not {}",
                lines.len()
            );
        }
        let mut best: Option<([f64; 3], f64)> = None;
        for mask in 1..8u32 {
            let used: Vec<usize> = (0..3).filter(|bit| mask & (1 << bit) != 0).collect();
            let rows: Vec<(Vec<f64>, f64)> = lines
                .iter()
                .map(|line| {
                    (
                        used.iter().map(|&k| line.devices[k].powi(2)).collect(),
                        line.measured.powi(2),
                    )
                })
                .collect();
            let Ok(found) = stage::least_squares(&rows) else {
                continue;
            };
            if found.iter().any(|weight| *weight < 0.0) {
                continue;
            }
            let mut weights = [0.0; 3];
            for (&k, weight) in used.iter().zip(found) {
                weights[k] = weight;
            }
            let residual: f64 = lines
                .iter()
                .map(|line| {
                    let fitted: f64 = (0..3).map(|k| weights[k] * line.devices[k].powi(2)).sum();
                    (fitted / line.measured.powi(2) - 1.0).powi(2)
                })
                .sum();
            if best.is_none_or(|(_, least)| residual < least) {
                best = Some((weights, residual));
            }
        }
        let (weights, _) = best.context("no non-negative fit of the stage spread")?;
        let mut spread = Spread {
            weights,
            lines,
            fit: (0.0, 0.0),
        };
        let ratios: Vec<f64> = spread
            .lines
            .iter()
            .map(|line| spread.relative(line.devices) / line.measured)
            .collect();
        spread.fit = (
            ratios.iter().copied().fold(f64::INFINITY, f64::min),
            ratios.iter().copied().fold(0.0, f64::max),
        );
        if !(spread.fit.0 > 0.0 && spread.fit.1.is_finite()) {
            bail!(
                "the stage spread fit gives no spread for some line: {:?}",
                spread.weights
            );
        }
        Ok(spread)
    }
}

/// Everything size found, for the report and sizing.toml.
pub struct Sizing {
    pub kit: Kit,
    pub spec: Spec,
    pub corners: Vec<CornerPoint>,
    pub tables: Tables,
    pub pelgrom: Vec<Pelgrom>,
    pub passives: PassiveTables,
    pub loads: Loads,
    pub pair_ohm: f64,
    pub series_ohm: f64,
    pub model: Model,
    pub spread: Spread,
    pub candidates: Vec<Candidate>,
    pub front: Vec<usize>,
    pub chosen: usize,
    pub reason: String,
    pub loop_sizes: LoopSizes,
    pub worst_sigma_inl_lsb: f64,
    pub averaged: Vec<Averaged>,
    pub area: AreaParts,
    pub comparisons: Vec<Comparison>,
    pub runs: usize,
}

impl Sizing {
    pub fn chosen(&self) -> &Candidate {
        &self.candidates[self.chosen]
    }
}

pub fn run(args: &SizeArgs) -> Result<()> {
    let kit = Kit::load(&args.root, &args.kit)?;
    let spec = Spec::load_in(&args.root, &args.spec)?;
    let out = args.out_dir();
    if out.exists() && !out.is_dir() {
        bail!("the output {} is a file, not a folder", out.display());
    }
    let written = [
        out.join("sizing.toml"),
        out.join("sizing.txt"),
        out.join("predicted.spice"),
    ];
    for path in &written {
        if path.exists() {
            fs::remove_file(path)
                .with_context(|| format!("cannot remove the old {}", path.display()))?;
        }
    }
    // run folders of an earlier size would mix with this one's
    let folder = out.join("size");
    if folder.exists() {
        fs::remove_dir_all(&folder)
            .with_context(|| format!("cannot empty {}", folder.display()))?;
    }
    let runner = Runner::new(folder, args.workers(), kit.spiceinit())?;
    let sizing = size(kit, spec, &runner)?;
    let toml = report::toml(&sizing)?;
    let text = report::text(&sizing)?;
    let predicted = report::predicted(&sizing)?;
    for (path, contents) in written.iter().zip([&toml, &text, &predicted]) {
        fs::write(path, contents).with_context(|| format!("cannot write {}", path.display()))?;
    }
    print!("{text}");
    let failed: Vec<String> = sizing
        .comparisons
        .iter()
        .filter(|comparison| !comparison.within(FACTOR_LIMIT))
        .map(|comparison| format!("{} ({:.2} times)", comparison.what, comparison.factor()))
        .collect();
    if !failed.is_empty() {
        bail!("predictions more than {FACTOR_LIMIT} times off their second simulation or hand calculation: {}", failed.join(", "));
    }
    Ok(())
}

fn tt_corner(corners: &[CornerPoint], spec: &Spec) -> Result<CornerPoint> {
    let name = &spec.mismatch.corner;
    let corner = corners
        .iter()
        .find(|corner| &corner.name == name)
        .cloned()
        .context("no mismatch corner")?;
    if corner.process != Process::Tt {
        bail!(
            "the mismatch corner {name} must be at process tt, the only one with mismatch models"
        );
    }
    Ok(corner)
}

pub fn size(kit: Kit, spec: Spec, runner: &Runner) -> Result<Sizing> {
    let corners = CornerPoint::from_spec(&spec, &kit);
    let tt = tt_corner(&corners, &spec)?;
    let mut runs = 0;

    // device tables, mismatch and passives
    let tables = gmid::sweep(&kit, runner, &corners, &gmid::ROLES).context("gm/ID sweep")?;
    runs += tables.tables.len();
    let pelgrom = pelgrom::extract(&kit, runner, &tt, &gmid::ROLES, PELGROM_SEED)
        .context("Pelgrom extraction")?;
    runs += pelgrom
        .iter()
        .map(|result| result.geometries.len())
        .sum::<usize>();
    let passive_points = PassivePoint::from_spec(&spec);
    let passives =
        passives::measure(&kit, runner, &passive_points).context("passive measurement")?;
    runs += passive_points.len();

    // resistors and code load
    let typical = &spec
        .corner
        .iter()
        .find(|corner| corner.name == tt.name)
        .context("tt corner")?
        .passives;
    let pair_ohm = spec.line.pair_resistor_kohm * 1e3;
    let series_ohm = pair_ohm * spec.line.series_ratio;
    let loads = Loads {
        pair_l_um: kit.snap(passives.length_for(pair_ohm, &typical.to_string())?),
        series_l_um: kit.snap(passives.length_for(series_ohm, &typical.to_string())?),
        code: kit.code_load,
    };

    // stage model from the calibration lines
    let (model, calibration_runs) = calibrate(&kit, &tables, &loads, &corners, runner)?;
    runs += calibration_runs;
    let (spread, spread_runs) =
        calibrate_spread(&kit, &spec, &tables, &pelgrom, &model, &loads, &tt, runner)?;
    runs += spread_runs;

    // search
    let mut candidates = Vec::new();
    for &scale in &SCALES {
        for &ratio in &CROSS_RATIOS {
            let mut best: Option<Candidate> = None;
            for &drive in &DRIVES {
                let sizes = sizes_of(&kit, scale, ratio, drive);
                let Some(candidate) = evaluate(
                    &kit, &spec, &tables, &pelgrom, &model, &spread, &loads, &corners, &tt, scale,
                    ratio, drive, sizes,
                )?
                else {
                    continue;
                };
                // the fastest tap edges that still meet the transition rule with its margin
                if candidate.edges_met {
                    best = Some(candidate);
                } else if best.is_none() {
                    best = Some(candidate);
                    break;
                } else {
                    break;
                }
            }
            candidates.extend(best);
        }
    }
    if candidates.is_empty() {
        bail!("no stage of the search reaches the lock delay at every corner");
    }
    let front = pareto(&candidates);
    let (chosen, reason) = choose(&candidates, &spec)?;
    let choice = &candidates[chosen];

    let loop_sizes = size_loop(&kit, &spec, &tables, choice, &corners)?;
    let errors = line_errors(&spec, choice.sigma_stage_ps);
    let worst = errors.worst_of(spec.mismatch.samples as usize, WORST_GROUPS, WORST_SEED)?;
    let lsb = spec.lsb_ps();
    let mut averaged = Vec::new();
    for &runs_averaged in &spec.mismatch.averaging_runs {
        let with_aperture = mismatch::root_sum_square(&[
            choice.expected.sigma_inl_lsb,
            spec.mismatch.aperture_sigma_ps / lsb,
        ]);
        averaged.push(Averaged {
            runs: runs_averaged,
            sigma_inl_lsb: mismatch::averaged(
                choice.expected.sigma_inl_lsb,
                runs_averaged as usize,
            )?,
            with_aperture_lsb: mismatch::averaged(with_aperture, runs_averaged as usize)?,
        });
    }
    let area = area_of(&kit, &spec, choice, &loads, &loop_sizes);

    // second simulations and hand calculations
    let (comparisons, check_runs) = compare(
        &kit,
        &spec,
        &tables,
        &pelgrom,
        &model,
        &loads,
        &tt,
        choice,
        &loop_sizes,
        runner,
    )?;
    runs += check_runs;

    Ok(Sizing {
        kit,
        spec,
        corners,
        tables,
        pelgrom,
        passives,
        loads,
        pair_ohm,
        series_ohm,
        model,
        spread,
        candidates,
        front,
        chosen,
        reason,
        loop_sizes,
        worst_sigma_inl_lsb: worst.worst_sigma_inl_lsb,
        averaged,
        area,
        comparisons,
        runs,
    })
}

pub fn sizes_of(kit: &Kit, scale: f64, ratio: f64, drive: f64) -> Sizes {
    let n = &kit.devices.nmos;
    let p = &kit.devices.pmos;
    let wn = kit.snap((scale * UNIT_WN_UM).max(n.w_min_um));
    Sizes {
        wp: kit.snap((2.0 * scale * UNIT_WN_UM).max(p.w_min_um)),
        wn,
        wc: kit.snap((ratio * wn).max(n.w_min_um)),
        l: n.l_min_um,
        driver_wp: kit.snap(2.0 * drive * UNIT_DRIVER_UM),
        driver_wn: kit.snap(drive * UNIT_DRIVER_UM),
        driver_ln: kit.snap(2.0 * n.l_min_um),
    }
}

/// Runs the calibration lines and fits the stage model to them.
fn calibrate(
    kit: &Kit,
    tables: &Tables,
    loads: &Loads,
    corners: &[CornerPoint],
    runner: &Runner,
) -> Result<(Model, usize)> {
    let tt_name = &corners
        .iter()
        .find(|corner| corner.process == Process::Tt)
        .context("a tt corner")?
        .name;
    let mut runs = Vec::new();
    let mut plans = Vec::new();
    for (index, &(scale, ratio, drive)) in CALIBRATION.iter().enumerate() {
        let sizes = sizes_of(kit, scale, ratio, drive);
        let reference: Vec<f64> = CALIBRATION_VCTRL
            .iter()
            .map(|fraction| fraction * kit.vdd_v)
            .collect();
        let proxy_tt: Vec<f64> = reference
            .iter()
            .map(|&vctrl| proxy(tables, tt_name, &sizes, loads, vctrl))
            .collect::<Result<_>>()?;
        for corner in corners {
            let vctrls: Vec<f64> = if &corner.name == tt_name {
                reference.clone()
            } else {
                proxy_tt
                    .iter()
                    .map(|&target| matching_vctrl(kit, tables, &corner.name, &sizes, loads, target))
                    .collect::<Result<_>>()?
            };
            let vctrls: Vec<f64> = vctrls
                .iter()
                .map(|v| (v * 1000.0).round() / 1000.0)
                .collect();
            let name = format!("calibration_{}_{}", index + 1, corner.name);
            runs.push(Run {
                name: name.clone(),
                deck: stage::timing_deck(kit, &sizes, loads, corner, &vctrls, &name)?,
                outputs: Vec::new(),
            });
            plans.push((sizes, corner.name.clone(), vctrls));
        }
    }
    let count = runs.len();
    let outcomes = runner.run_all(runs).context("calibration lines")?;
    let mut points = Vec::new();
    for ((sizes, corner, vctrls), outcome) in plans.iter().zip(&outcomes) {
        for timing in stage::read_timing(outcome, vctrls)? {
            let terms = Terms::at(tables, corner, sizes, loads, timing.vctrl_v)?;
            points.push(Point { terms, timing });
        }
    }
    Ok((Model::fit(&points)?, count))
}

/// Node charge over the sum of the two switching currents, which follows the stage delay over
/// corners well enough to place the calibration points.
fn proxy(tables: &Tables, corner: &str, sizes: &Sizes, loads: &Loads, vctrl: f64) -> Result<f64> {
    let terms = Terms::at(tables, corner, sizes, loads, vctrl)?;
    Ok(terms.node_f * vctrl / (terms.pull_up_a + terms.pull_down_a))
}

fn matching_vctrl(
    kit: &Kit,
    tables: &Tables,
    corner: &str,
    sizes: &Sizes,
    loads: &Loads,
    target: f64,
) -> Result<f64> {
    let low = 0.3 * kit.vdd_v;
    let high = kit.regulator.rating_v;
    bisect(low, high, |vctrl| {
        Ok(proxy(tables, corner, sizes, loads, vctrl)? - target)
    })?
    .with_context(|| format!("no vctrl at {corner} matches the calibration point"))
}

/// Root of a decreasing function on [low, high], or None where it has none there.
fn bisect(low: f64, high: f64, function: impl Fn(f64) -> Result<f64>) -> Result<Option<f64>> {
    let (mut a, mut b) = (low, high);
    let (fa, fb) = (function(a)?, function(b)?);
    if !(fa > 0.0 && fb < 0.0) {
        return Ok(None);
    }
    for _ in 0..60 {
        let middle = 0.5 * (a + b);
        if function(middle)? > 0.0 {
            a = middle;
        } else {
            b = middle;
        }
    }
    Ok(Some(0.5 * (a + b)))
}

/// Extracted stage delay the model predicts, ps.
fn extracted_delay(
    kit: &Kit,
    tables: &Tables,
    model: &Model,
    corner: &str,
    sizes: &Sizes,
    loads: &Loads,
    vctrl: f64,
) -> Result<f64> {
    let terms = Terms::at(tables, corner, sizes, loads, vctrl)?;
    Ok(model.delay_ps(&terms, vctrl) * kit.layout.delay_factor)
}

fn vctrl_for(
    kit: &Kit,
    tables: &Tables,
    model: &Model,
    corner: &str,
    sizes: &Sizes,
    loads: &Loads,
    delay_ps: f64,
) -> Result<Option<f64>> {
    let low = 0.3 * kit.vdd_v;
    let high = kit.regulator.rating_v;
    bisect(low, high, |vctrl| {
        Ok(extracted_delay(kit, tables, model, corner, sizes, loads, vctrl)? - delay_ps)
    })
}

fn line_cells(spec: &Spec) -> f64 {
    // the splitter is counted as one more cell
    (spec.line.stages + 2 * spec.line.dummies + 1) as f64
}

/// Current of the parts size does not size, at a corner: the core parts follow VDD.
fn planned_ma(spec: &Spec, kit: &Kit, vdd_v: f64) -> f64 {
    let current = &spec.current;
    let core = current.shifters_ma
        + current.samplers_ma
        + current.startstop_tree_ma
        + current.detectors_ma
        + current.charge_pump_ma;
    core * vdd_v / kit.vdd_v + current.regulator_ma
}

/// Relative spread of a device's current at its switching bias: sigma(VGS) at constant current
/// from the kit's mismatch parameters at the device's own width and length, scaled by what the
/// Pelgrom sample found against the same parameters, times gm / I.
fn current_sigma(
    kit: &Kit,
    pelgrom: &[Pelgrom],
    role: Role,
    w_um: f64,
    l_um: f64,
    gm_id: f64,
) -> Result<f64> {
    let result = pelgrom
        .iter()
        .find(|result| result.role == role)
        .context("no Pelgrom sample of a line device")?;
    let reference = result
        .geometries
        .first()
        .context("a Pelgrom sample without a geometry")?;
    let correction = reference.sigma_vgs_mv / reference.hand_sigma_vgs_mv;
    Ok(gm_id * pelgrom::hand(kit.device(role), w_um, l_um, gm_id)? * correction * 1e-3)
}

/// Relative current spread of the pull-up, pull-down and cross device at a corner and vctrl.
fn device_spread(
    kit: &Kit,
    tables: &Tables,
    pelgrom: &[Pelgrom],
    sizes: &Sizes,
    loads: &Loads,
    corner: &str,
    vctrl: f64,
) -> Result<[f64; 3]> {
    let terms = Terms::at(tables, corner, sizes, loads, vctrl)?;
    Ok([
        current_sigma(kit, pelgrom, Role::Pmos, sizes.wp, sizes.l, terms.gm_id_up)?,
        current_sigma(
            kit,
            pelgrom,
            Role::Nmos,
            sizes.wn,
            sizes.l,
            terms.gm_id_down,
        )?,
        current_sigma(
            kit,
            pelgrom,
            Role::Nmos,
            sizes.wc,
            sizes.l,
            terms.gm_id_cross,
        )?,
    ])
}

/// vctrl at which the schematic line gives the lock delay over the layout factor, at tt.
fn schematic_lock(
    kit: &Kit,
    spec: &Spec,
    tables: &Tables,
    model: &Model,
    sizes: &Sizes,
    loads: &Loads,
    tt: &CornerPoint,
) -> Result<f64> {
    let schematic_ps = spec.period_ps() / spec.line.stages as f64 / kit.layout.delay_factor;
    let vctrl = bisect(0.3 * kit.vdd_v, kit.regulator.rating_v, |vctrl| {
        let terms = Terms::at(tables, &tt.name, sizes, loads, vctrl)?;
        Ok(model.delay_ps(&terms, vctrl) - schematic_ps)
    })?
    .with_context(|| {
        format!(
            "{} does not reach the lock delay at {}",
            stage::describe(sizes),
            tt.name
        )
    })?;
    Ok((vctrl * 1000.0).round() / 1000.0)
}

/// Samples the stage delays of every calibration line with the kit's mismatch models at the
/// schematic vctrl of the lock delay, and fits the stage spread to them.
#[allow(clippy::too_many_arguments)]
fn calibrate_spread(
    kit: &Kit,
    spec: &Spec,
    tables: &Tables,
    pelgrom: &[Pelgrom],
    model: &Model,
    loads: &Loads,
    tt: &CornerPoint,
    runner: &Runner,
) -> Result<(Spread, usize)> {
    let schematic_ps = spec.period_ps() / spec.line.stages as f64 / kit.layout.delay_factor;
    let mut runs = Vec::new();
    let mut lines = Vec::new();
    for (index, &(scale, ratio, drive)) in CALIBRATION.iter().enumerate() {
        let sizes = sizes_of(kit, scale, ratio, drive);
        let vctrl = schematic_lock(kit, spec, tables, model, &sizes, loads, tt)?;
        for &seed in &SPREAD_SEEDS {
            let name = format!("spread_{}_{seed}", index + 1);
            runs.push(Run {
                name,
                deck: stage::mismatch_deck(kit, &sizes, loads, tt, vctrl, schematic_ps, seed)?,
                outputs: Vec::new(),
            });
        }
        lines.push((sizes, vctrl));
    }
    let count = runs.len();
    let outcomes = runner.run_all(runs).context("mismatch calibration lines")?;
    let mut found = Vec::new();
    for (&(sizes, vctrl), chunk) in lines.iter().zip(outcomes.chunks(SPREAD_SEEDS.len())) {
        let (measured, delays) = sampled_spread(chunk)?;
        found.push(SpreadLine {
            sizes,
            vctrl_v: vctrl,
            devices: device_spread(kit, tables, pelgrom, &sizes, loads, &tt.name, vctrl)?,
            measured,
            delays,
        });
    }
    Ok((Spread::fit(found)?, count))
}

/// Relative spread of the sampled stage delays on the worse of the two edges, and the number of
/// delays of each edge.
fn sampled_spread(outcomes: &[crate::ngspice::Outcome]) -> Result<(f64, usize)> {
    let mut edges = [Vec::new(), Vec::new()];
    for outcome in outcomes {
        for (all, delays) in edges.iter_mut().zip(stage::read_stage_delays(outcome)?) {
            all.extend(delays);
        }
    }
    let mut worst: f64 = 0.0;
    for delays in &edges {
        worst = worst.max(pelgrom::sigma(delays)? / mean(delays));
    }
    Ok((worst, edges[0].len()))
}

fn line_errors(spec: &Spec, sigma_stage_ps: f64) -> Errors {
    Errors {
        stages: spec.line.stages as usize,
        interpolation: spec.line.interpolation as usize,
        period_ps: spec.period_ps(),
        sigma_stage_ps,
        sigma_code_ps: spec.mismatch.per_code_sigma_ps,
        phase_error_ps: spec.mismatch.phase_error_ps,
    }
}

/// Every figure of one size, or None where the line can't reach the lock delay at some corner.
#[allow(clippy::too_many_arguments)]
fn evaluate(
    kit: &Kit,
    spec: &Spec,
    tables: &Tables,
    pelgrom: &[Pelgrom],
    model: &Model,
    spread: &Spread,
    loads: &Loads,
    corners: &[CornerPoint],
    tt: &CornerPoint,
    scale: f64,
    ratio: f64,
    drive: f64,
    sizes: Sizes,
) -> Result<Option<Candidate>> {
    let stage_ps = spec.period_ps() / spec.line.stages as f64;
    let span = spec.range.delay_span;
    let frequency = spec.reference.frequency_mhz * 1e6;
    let mut figures = Vec::new();
    for corner in corners {
        let Some(lock) = vctrl_for(kit, tables, model, &corner.name, &sizes, loads, stage_ps)?
        else {
            return Ok(None);
        };
        let fast = vctrl_for(
            kit,
            tables,
            model,
            &corner.name,
            &sizes,
            loads,
            stage_ps * (1.0 - span),
        )?;
        let slow = vctrl_for(
            kit,
            tables,
            model,
            &corner.name,
            &sizes,
            loads,
            stage_ps * (1.0 + span),
        )?;
        let terms = Terms::at(tables, &corner.name, &sizes, loads, lock)?;
        let (rise, fall) = model.edges_ps(&terms, lock);
        let above = extracted_delay(
            kit,
            tables,
            model,
            &corner.name,
            &sizes,
            loads,
            lock + SLOPE_STEP_V / 2.0,
        )?;
        let below = extracted_delay(
            kit,
            tables,
            model,
            &corner.name,
            &sizes,
            loads,
            lock - SLOPE_STEP_V / 2.0,
        )?;
        let k_dl = spec.line.stages as f64 * (below - above) / SLOPE_STEP_V * 1e-3;
        let schematic_ps = model.delay_ps(&terms, lock);
        let charge = model.charge_fc(&terms, lock, schematic_ps) * kit.layout.charge_factor;
        let line_ma = charge * 1e-15 * line_cells(spec) * frequency * 1e3;
        figures.push(CornerFigures {
            name: corner.name.clone(),
            vdd_v: corner.vdd_v,
            vctrl_lock_v: lock,
            vctrl_fast_v: fast,
            vctrl_slow_v: slow,
            k_dl_ns_per_v: k_dl,
            rise_ps: rise,
            fall_ps: fall,
            line_ma,
            total_ma: line_ma + planned_ma(spec, kit, corner.vdd_v),
        });
    }

    // control range: every corner reaches both ends inside the regulated range with the margin
    let top = kit.regulator.limiter_v - spec.range.margin_v;
    let bottom = spec.range.regulated_bottom_v + spec.range.margin_v;
    let range_met = range_met(&figures, top, bottom);
    let range_shortfall_v = range_shortfall(&figures, top, bottom);
    let edges_met = edges_met(
        &figures,
        spec.driver.transition_over_spacing * stage_ps * (1.0 + spec.driver.margin),
    );

    // mismatch at the tt lock point
    let tt_lock = figures
        .iter()
        .find(|corner| corner.name == tt.name)
        .context("tt figures")?
        .vctrl_lock_v;
    let sigma_stage_ps = spread.relative(device_spread(
        kit, tables, pelgrom, &sizes, loads, &tt.name, tt_lock,
    )?) * stage_ps;
    let errors = line_errors(spec, sigma_stage_ps);
    let expected = errors.expected()?;
    let worst_sigma_inl_lsb = errors
        .worst_of(spec.mismatch.samples as usize, SEARCH_GROUPS, WORST_SEED)?
        .worst_sigma_inl_lsb;

    let worst = worst_corner(&figures).context("no corner")?;
    let widths = 2.0
        * (sizes.wp
            + sizes.wn
            + sizes.wc
            + sizes.driver_wp
            + sizes.driver_wn * sizes.driver_ln / sizes.l);
    Ok(Some(Candidate {
        scale,
        ratio,
        drive,
        sizes,
        sigma_stage_ps,
        expected,
        worst_sigma_inl_lsb,
        range_met,
        range_shortfall_v,
        edges_met,
        worst_current_ma: worst.total_ma,
        worst_corner: worst.name.clone(),
        line_area_um2: widths * kit.layout.cell_um2_per_um * line_cells(spec),
        corners: figures,
    }))
}

/// Every corner reaches the fast end at or below the top and the slow end at or above the bottom.
pub fn range_met(corners: &[CornerFigures], top: f64, bottom: f64) -> bool {
    !corners.is_empty()
        && corners.iter().all(|corner| {
            corner.vctrl_fast_v.is_some_and(|fast| fast <= top)
                && corner.vctrl_slow_v.is_some_and(|slow| slow >= bottom)
        })
}

/// Volts by which the worst end of the range misses its row over the corners; an end the line
/// can't reach at all counts as the whole regulated range.
pub fn range_shortfall(corners: &[CornerFigures], top: f64, bottom: f64) -> f64 {
    corners
        .iter()
        .map(|corner| {
            let fast = corner.vctrl_fast_v.map_or(top - bottom, |fast| fast - top);
            let slow = corner
                .vctrl_slow_v
                .map_or(top - bottom, |slow| bottom - slow);
            fast.max(slow).max(0.0)
        })
        .fold(0.0, f64::max)
}

/// Both tap edges at every corner are at least the floor.
pub fn edges_met(corners: &[CornerFigures], floor: f64) -> bool {
    !corners.is_empty()
        && corners
            .iter()
            .all(|corner| corner.rise_ps.min(corner.fall_ps) >= floor)
}

/// The corner with the greatest supply current.
pub fn worst_corner(corners: &[CornerFigures]) -> Option<&CornerFigures> {
    corners
        .iter()
        .max_by(|a, b| a.total_ma.total_cmp(&b.total_ma))
}

/// Candidates that no other beats in both current at the worst corner and pooled sigma(INL).
pub fn pareto(candidates: &[Candidate]) -> Vec<usize> {
    let usable: Vec<usize> = (0..candidates.len())
        .filter(|&index| candidates[index].range_met && candidates[index].edges_met)
        .collect();
    let mut front: Vec<usize> = usable
        .iter()
        .copied()
        .filter(|&index| {
            let this = &candidates[index];
            !usable.iter().any(|&other| {
                let that = &candidates[other];
                other != index
                    && that.worst_current_ma <= this.worst_current_ma
                    && that.expected.sigma_inl_lsb <= this.expected.sigma_inl_lsb
                    && (that.worst_current_ma < this.worst_current_ma
                        || that.expected.sigma_inl_lsb < this.expected.sigma_inl_lsb)
            })
        })
        .collect();
    front.sort_by(|&a, &b| {
        candidates[a]
            .worst_current_ma
            .total_cmp(&candidates[b].worst_current_ma)
    });
    front
}

/// Among the sizes that meet the range rows and the tap edge rule, and whose pooled sigma(INL)
/// meets its target: the least current at the worst corner, preferring sizes within the current
/// limit and then those whose expected worst sample meets the stretch row. Where no size meets
/// the target, the least pooled sigma(INL).
pub fn choose(candidates: &[Candidate], spec: &Spec) -> Result<(usize, String)> {
    let usable: Vec<usize> = (0..candidates.len())
        .filter(|&index| candidates[index].range_met && candidates[index].edges_met)
        .collect();
    if usable.is_empty() {
        // the least shortfall, among the sizes within the current limit and the sigma(INL) target first
        let edges: Vec<usize> = (0..candidates.len())
            .filter(|&index| candidates[index].edges_met)
            .collect();
        let within: Vec<usize> = edges
            .iter()
            .copied()
            .filter(|&index| {
                candidates[index].worst_current_ma <= spec.current.limit_ma
                    && candidates[index].expected.sigma_inl_lsb
                        <= spec.mismatch.sigma_inl_target_lsb
            })
            .collect();
        let least_shortfall = |set: &[usize]| {
            set.iter().copied().min_by(|&a, &b| {
                candidates[a]
                    .range_shortfall_v
                    .total_cmp(&candidates[b].range_shortfall_v)
            })
        };
        let (best, bounds) = match least_shortfall(&within) {
            Some(best) => (best, "within the current limit and the sigma(INL) target"),
            None => (
                least_shortfall(&edges).context("no size of the search meets the tap edge rule")?,
                "of all",
            ),
        };
        return Ok((
            best,
            format!(
                "no size meets the control range rows, so the least shortfall {bounds} ({:.3} V)",
                candidates[best].range_shortfall_v
            ),
        ));
    }
    let target = spec.mismatch.sigma_inl_target_lsb;
    let limit = spec.current.limit_ma;
    let stretch = spec.mismatch.worst_sample_lsb;
    let pooled: Vec<usize> = usable
        .iter()
        .copied()
        .filter(|&index| candidates[index].expected.sigma_inl_lsb <= target)
        .collect();
    let within: Vec<usize> = pooled
        .iter()
        .copied()
        .filter(|&index| candidates[index].worst_current_ma <= limit)
        .collect();
    let stretched: Vec<usize> = within
        .iter()
        .copied()
        .filter(|&index| candidates[index].worst_sigma_inl_lsb <= stretch)
        .collect();
    let least_current = |set: &[usize]| {
        set.iter().copied().min_by(|&a, &b| {
            candidates[a]
                .worst_current_ma
                .total_cmp(&candidates[b].worst_current_ma)
        })
    };
    let tiers = [
        (stretched, format!("least current at the worst corner with pooled sigma(INL) at most {target} LSB, the worst sample at most {stretch} LSB and the current within {limit} mA")),
        (within, format!("least current at the worst corner with pooled sigma(INL) at most {target} LSB and the current within {limit} mA; no such size keeps the worst sample at {stretch} LSB")),
        (pooled, format!("least current at the worst corner with pooled sigma(INL) at most {target} LSB; no such size keeps the current within {limit} mA")),
    ];
    for (set, reason) in tiers {
        if let Some(best) = least_current(&set) {
            return Ok((best, reason));
        }
    }
    let best = usable
        .iter()
        .copied()
        .min_by(|&a, &b| {
            candidates[a]
                .expected
                .sigma_inl_lsb
                .total_cmp(&candidates[b].expected.sigma_inl_lsb)
        })
        .context("no usable size")?;
    Ok((
        best,
        format!("no size meets the {target} LSB target, so the least pooled sigma(INL)"),
    ))
}

/// Regulator gain, pump current and filter: G maps the whole range into the filter voltage's
/// window at every corner, and I_CP and C_F centre tau in its band on a logarithmic scale.
fn size_loop(
    kit: &Kit,
    spec: &Spec,
    tables: &Tables,
    choice: &Candidate,
    corners: &[CornerPoint],
) -> Result<LoopSizes> {
    let lp = &spec.r#loop;
    let mut gain_low: f64 = 0.0;
    let mut gain_high = f64::INFINITY;
    for corner in &choice.corners {
        let fast = corner.vctrl_fast_v.unwrap_or(corner.vctrl_lock_v);
        let slow = corner.vctrl_slow_v.unwrap_or(corner.vctrl_lock_v);
        gain_low = gain_low.max(fast / (corner.vdd_v - lp.vf_headroom_v));
        gain_high = gain_high.min(slow / lp.vf_bottom_v);
    }
    let gain = if gain_low <= gain_high {
        ((gain_low * gain_high).sqrt() * 20.0).round() / 20.0
    } else {
        (gain_low * 20.0).ceil() / 20.0
    };

    let period_ns = spec.period_ps() * 1e-3;
    let centre = (lp.tau_min_ns * lp.tau_max_ns).sqrt();
    let mut best: Option<(f64, f64, f64)> = None;
    for step in 1..=8 {
        let icp_ua = spec.supply.ibias_ua * step as f64;
        for quarter in 2..=40 {
            let cf_pf = quarter as f64 * 0.25;
            let worst = choice
                .corners
                .iter()
                .map(|corner| {
                    (tau_ns(cf_pf, period_ns, corner.k_dl_ns_per_v, gain, icp_ua) / centre)
                        .ln()
                        .abs()
                })
                .fold(0.0, f64::max);
            if best.is_none_or(|(score, _, _)| worst < score - 1e-9) {
                best = Some((worst, icp_ua, cf_pf));
            }
        }
    }
    let (_, icp_ua, cf_pf) = best.context("no pump current")?;
    let settle = (spec.period_ps() / (lp.settle_lsb * spec.lsb_ps())).ln();
    let mut tau = Vec::new();
    let mut lock = Vec::new();
    let mut vf = Vec::new();
    for corner in &choice.corners {
        let value = tau_ns(cf_pf, period_ns, corner.k_dl_ns_per_v, gain, icp_ua);
        let vf_lock = corner.vctrl_lock_v / gain;
        // force-up ramps vf at I_CP / C_F from 0 V, then the loop settles, then the lock run is counted
        let ramp_ns = cf_pf * 1e-12 * vf_lock / (icp_ua * 1e-6) * 1e9;
        lock.push((
            corner.name.clone(),
            ramp_ns + settle * value + lp.lock_cycles as f64 * period_ns,
        ));
        tau.push((corner.name.clone(), value));
        vf.push((corner.name.clone(), vf_lock));
    }

    // pass device: twice the largest line current with the gate 0.5 V above ground and the
    // drain at the top of the range, at the lowest VDDH
    let pass_current_ma = 2.0
        * choice
            .corners
            .iter()
            .map(|corner| corner.line_ma)
            .fold(0.0, f64::max);
    let mut pass_w_um: f64 = 0.0;
    for (corner, figures) in corners.iter().zip(&choice.corners) {
        let table = tables.get(
            Role::PmosThick,
            &corner.name,
            kit.devices.pmos_thick.l_min_um,
        )?;
        let top = figures.vctrl_fast_v.unwrap_or(figures.vctrl_lock_v);
        let per_um = table.id_per_um(corner.vddh_v - 0.5, corner.vddh_v - top)?;
        pass_w_um = pass_w_um.max(pass_current_ma * 1e-3 / per_um);
    }
    Ok(LoopSizes {
        gain,
        gain_bounds: (gain_low, gain_high),
        icp_ua,
        cf_pf,
        tau_ns: tau,
        lock_ns: lock,
        vf_lock_v: vf,
        pass_w_um: kit.snap(pass_w_um.ceil()),
        pass_current_ma,
    })
}

/// Every corner's tau within the band, ends included; no corner is no pass.
pub fn tau_in_band(taus: &[(String, f64)], low: f64, high: f64) -> bool {
    !taus.is_empty() && taus.iter().all(|(_, tau)| *tau >= low && *tau <= high)
}

/// tau = C_F T / (K_DL G I_CP) (the master's thesis, equation 2.14, with the regulator gain).
pub fn tau_ns(cf_pf: f64, period_ns: f64, k_dl_ns_per_v: f64, gain: f64, icp_ua: f64) -> f64 {
    // pF times V over uA is us
    cf_pf * (period_ns / k_dl_ns_per_v) / (gain * icp_ua) * 1e3
}

fn area_of(
    kit: &Kit,
    spec: &Spec,
    choice: &Candidate,
    loads: &Loads,
    loop_sizes: &LoopSizes,
) -> AreaParts {
    let pairs = (spec.line.stages + 2) as f64;
    let series = (spec.line.stages + 1) as f64;
    let layout = &kit.layout;
    let resistor = |l: f64| layout.resistor_pitch_um * (l + layout.resistor_head_um);
    let resistors_um2 =
        pairs * 2.0 * resistor(loads.pair_l_um) + series * resistor(loads.series_l_um);
    let filter_um2 = loop_sizes.cf_pf * 1e3 / kit.devices.mim.density_ff_um2;
    let area = &spec.area;
    let planned_um2 =
        area.shifters_samplers_um2 + area.decoupling_um2 + area.regulator_um2 + area.loop_logic_um2;
    let parts = choice.line_area_um2 + resistors_um2 + filter_um2 + planned_um2;
    let routing_um2 = parts * area.routing_fraction;
    AreaParts {
        cells_um2: choice.line_area_um2,
        resistors_um2,
        filter_um2,
        planned_um2,
        routing_um2,
        total_um2: parts + routing_um2,
    }
}

/// Stage delay, line gain, charge and stage spread of the chosen size against a direct
/// simulation at tt; tau against the hand calculation with the simulated line gain; each
/// Pelgrom coefficient against the kit's own mismatch parameters.
#[allow(clippy::too_many_arguments)]
fn compare(
    kit: &Kit,
    spec: &Spec,
    tables: &Tables,
    pelgrom: &[Pelgrom],
    model: &Model,
    loads: &Loads,
    tt: &CornerPoint,
    choice: &Candidate,
    loop_sizes: &LoopSizes,
    runner: &Runner,
) -> Result<(Vec<Comparison>, usize)> {
    let sizes = &choice.sizes;
    let stage_ps = spec.period_ps() / spec.line.stages as f64;
    let figures = choice
        .corners
        .iter()
        .find(|corner| corner.name == tt.name)
        .context("tt figures")?;
    // the schematic runs at the vctrl where the model puts the extracted lock delay
    let lock = figures.vctrl_lock_v;
    let vctrls = [lock - SLOPE_STEP_V, lock, lock + SLOPE_STEP_V];
    let mut runs = vec![Run {
        name: "check_timing".into(),
        deck: stage::timing_deck(kit, sizes, loads, tt, &vctrls, "check_timing")?,
        outputs: Vec::new(),
    }];
    for &seed in &MISMATCH_SEEDS {
        let name = format!("check_mismatch_{seed}");
        runs.push(Run {
            name,
            deck: stage::mismatch_deck(
                kit,
                sizes,
                loads,
                tt,
                lock,
                stage_ps / kit.layout.delay_factor,
                seed,
            )?,
            outputs: Vec::new(),
        });
    }
    let count = runs.len();
    let outcomes = runner
        .run_all(runs)
        .context("second simulations of the chosen size")?;
    let timing = stage::read_timing(&outcomes[0], &vctrls)?;
    let (sampled, delays) = sampled_spread(&outcomes[1..])?;
    let sampled_sigma = sampled * stage_ps;

    let terms = Terms::at(tables, &tt.name, sizes, loads, lock)?;
    let predicted_delay = model.delay_ps(&terms, lock);
    let (rise, fall) = model.edges_ps(&terms, lock);
    let predicted_charge = model.charge_fc(&terms, lock, predicted_delay);
    let factor = kit.layout.delay_factor;
    let simulated_k_dl = spec.line.stages as f64 * (timing[0].delay_ps - timing[2].delay_ps)
        / (2.0 * SLOPE_STEP_V)
        * factor
        * 1e-3;
    let tau = loop_sizes
        .tau_ns
        .iter()
        .find(|(name, _)| name == &tt.name)
        .context("tt tau")?
        .1;
    let period_ns = spec.period_ps() * 1e-3;
    // the hand calculation in SI units, apart from tau_ns, so that a unit slip in either shows
    let hand_tau = loop_sizes.cf_pf * 1e-12 * (period_ns * 1e-9)
        / (simulated_k_dl * 1e-9 * loop_sizes.gain * loop_sizes.icp_ua * 1e-6)
        * 1e9;

    let at = format!("{} at vctrl {lock:.3} V", tt.name);
    let mut comparisons = vec![
        Comparison {
            what: "stage delay".into(),
            predicted: predicted_delay,
            second: timing[1].delay_ps,
            unit: "ps".into(),
            how: format!("schematic line of the sized cell, {at}"),
        },
        Comparison {
            what: "line gain K_DL".into(),
            predicted: figures.k_dl_ns_per_v,
            second: simulated_k_dl,
            unit: "ns/V".into(),
            how: format!("32 stages, secant over {} mV of the same line, times the layout factor {factor}", 2.0 * SLOPE_STEP_V * 1e3),
        },
        Comparison {
            what: "tap rise".into(),
            predicted: rise,
            second: timing[1].rise_ps,
            unit: "ps".into(),
            how: format!("10 to 90 % at a middle tap, {at}"),
        },
        Comparison {
            what: "tap fall".into(),
            predicted: fall,
            second: timing[1].fall_ps,
            unit: "ps".into(),
            how: format!("90 to 10 % at a middle tap, {at}"),
        },
        Comparison {
            what: "charge a cell and period".into(),
            predicted: predicted_charge,
            second: timing[1].charge_fc,
            unit: "fC".into(),
            how: format!("integral of the vctrl current over one period of the line, {at}"),
        },
        Comparison {
            what: "stage delay spread".into(),
            predicted: choice.sigma_stage_ps,
            second: sampled_sigma,
            unit: "ps".into(),
            how: format!(
                "{delays} stage delays on each edge of {} mismatch samples (seeds {} to {}), the worse edge's relative spread times {stage_ps} ps",
                MISMATCH_SEEDS.len(),
                MISMATCH_SEEDS[0],
                MISMATCH_SEEDS[MISMATCH_SEEDS.len() - 1]
            ),
        },
        Comparison {
            what: "loop time constant tau".into(),
            predicted: tau,
            second: hand_tau,
            unit: "ns".into(),
            how: format!(
                "C_F T / (K_DL G I_CP) = {} pF * {period_ns} ns / ({simulated_k_dl:.2} ns/V * {} * {} uA), with the simulated K_DL",
                loop_sizes.cf_pf, loop_sizes.gain, loop_sizes.icp_ua
            ),
        },
    ];
    for result in pelgrom {
        let Some(first) = result.geometries.first() else {
            bail!("no sampled geometry of {}", result.device);
        };
        comparisons.push(Comparison {
            what: format!("sigma(VGS) of {}", result.device),
            predicted: first.sigma_vgs_mv,
            second: first.hand_sigma_vgs_mv,
            unit: "mV".into(),
            how: format!(
                "{} samples of w {} um l {} um at gm/ID {:.1} /V against the kit's mismatch parameters",
                first.samples, first.w_um, first.l_um, first.gm_over_id
            ),
        });
    }
    Ok((comparisons, count))
}

fn mean(values: &[f64]) -> f64 {
    values.iter().sum::<f64>() / values.len() as f64
}

#[cfg(test)]
mod tests {
    use super::*;

    fn corner(
        name: &str,
        fast: Option<f64>,
        slow: Option<f64>,
        rise: f64,
        fall: f64,
        total: f64,
    ) -> CornerFigures {
        CornerFigures {
            name: name.into(),
            vdd_v: 1.8,
            vctrl_lock_v: 1.2,
            vctrl_fast_v: fast,
            vctrl_slow_v: slow,
            k_dl_ns_per_v: 10.0,
            rise_ps: rise,
            fall_ps: fall,
            line_ma: 1.0,
            total_ma: total,
        }
    }

    fn candidate(current: f64, sigma: f64, worst: f64, usable: bool) -> Candidate {
        Candidate {
            scale: 1.0,
            ratio: 0.5,
            drive: 1.0,
            sizes: Sizes {
                wp: 1.0,
                wn: 0.5,
                wc: 0.42,
                l: 0.15,
                driver_wp: 1.0,
                driver_wn: 0.42,
                driver_ln: 0.3,
            },
            corners: Vec::new(),
            sigma_stage_ps: 5.0,
            expected: Expected {
                ms_inl_lsb2: sigma * sigma,
                sigma_inl_lsb: sigma,
                sigma_dnl_lsb: 0.1,
            },
            worst_sigma_inl_lsb: worst,
            range_met: usable,
            range_shortfall_v: if usable { 0.0 } else { 0.1 },
            edges_met: usable,
            worst_current_ma: current,
            worst_corner: "tt".into(),
            line_area_um2: 1000.0,
        }
    }

    fn spec() -> Spec {
        Spec::load(&std::path::Path::new(env!("CARGO_MANIFEST_DIR")).join("specs/tof64.toml"))
            .unwrap()
    }

    #[test]
    fn range_just_past_each_end_fails() {
        let inside = [corner("a", Some(1.70), Some(0.75), 300.0, 300.0, 1.0)];
        assert!(range_met(&inside, 1.70, 0.75));
        assert!(!range_met(
            &[corner("a", Some(1.701), Some(0.75), 300.0, 300.0, 1.0)],
            1.70,
            0.75
        ));
        assert!(!range_met(
            &[corner("a", Some(1.70), Some(0.749), 300.0, 300.0, 1.0)],
            1.70,
            0.75
        ));
        assert!(!range_met(
            &[corner("a", None, Some(0.8), 300.0, 300.0, 1.0)],
            1.70,
            0.75
        ));
        assert!(!range_met(&[], 1.70, 0.75));
    }

    #[test]
    fn shortfall_is_the_worst_end_over_the_corners() {
        let corners = [
            corner("a", Some(1.72), Some(0.80), 0.0, 0.0, 1.0),
            corner("b", Some(1.60), Some(0.70), 0.0, 0.0, 1.0),
        ];
        assert!((range_shortfall(&corners, 1.70, 0.75) - 0.05).abs() < 1e-12);
        let swapped = [corners[1].clone(), corners[0].clone()];
        assert!((range_shortfall(&swapped, 1.70, 0.75) - 0.05).abs() < 1e-12);
        assert_eq!(
            range_shortfall(
                &[corner("a", Some(1.7), Some(0.75), 0.0, 0.0, 1.0)],
                1.70,
                0.75
            ),
            0.0
        );
        assert!(
            (range_shortfall(&[corner("a", None, Some(0.8), 0.0, 0.0, 1.0)], 1.70, 0.75) - 0.95)
                .abs()
                < 1e-12
        );
    }

    #[test]
    fn without_a_usable_size_the_current_limit_comes_before_the_shortfall() {
        let spec = spec();
        let mut dear = candidate(2.1, 0.2, 0.3, false);
        dear.edges_met = true;
        dear.range_shortfall_v = 0.003;
        let mut cheap = candidate(1.9, 0.2, 0.3, false);
        cheap.edges_met = true;
        cheap.range_shortfall_v = 0.007;
        assert_eq!(choose(&[dear.clone(), cheap.clone()], &spec).unwrap().0, 1);
        assert_eq!(choose(&[cheap, dear.clone()], &spec).unwrap().0, 0);
        // with nothing within the limit, the least shortfall of all
        let mut dearer = dear.clone();
        dearer.worst_current_ma = 2.2;
        dearer.range_shortfall_v = 0.001;
        assert_eq!(choose(&[dear, dearer], &spec).unwrap().0, 1);
    }

    #[test]
    fn without_a_usable_size_the_least_shortfall_is_chosen() {
        let spec = spec();
        let mut near = candidate(1.9, 0.2, 0.3, false);
        near.edges_met = true;
        near.range_shortfall_v = 0.02;
        let mut far = candidate(1.0, 0.1, 0.1, false);
        far.edges_met = true;
        far.range_shortfall_v = 0.05;
        assert_eq!(choose(&[far.clone(), near.clone()], &spec).unwrap().0, 1);
        assert_eq!(choose(&[near, far], &spec).unwrap().0, 0);
    }

    #[test]
    fn edges_just_under_the_floor_fail_on_either_edge() {
        assert!(edges_met(
            &[corner("a", None, None, 312.5, 313.0, 1.0)],
            312.5
        ));
        assert!(!edges_met(
            &[corner("a", None, None, 312.4, 400.0, 1.0)],
            312.5
        ));
        assert!(!edges_met(
            &[corner("a", None, None, 400.0, 312.4, 1.0)],
            312.5
        ));
        assert!(!edges_met(&[], 312.5));
    }

    #[test]
    fn worst_corner_in_both_orders() {
        let first = [
            corner("a", None, None, 0.0, 0.0, 1.9),
            corner("b", None, None, 0.0, 0.0, 1.7),
        ];
        assert_eq!(worst_corner(&first).unwrap().name, "a");
        let second = [
            corner("b", None, None, 0.0, 0.0, 1.7),
            corner("a", None, None, 0.0, 0.0, 1.9),
        ];
        assert_eq!(worst_corner(&second).unwrap().name, "a");
    }

    #[test]
    fn choose_takes_least_current_in_both_orders() {
        let spec = spec();
        let pair = [
            candidate(1.6, 0.2, 0.28, true),
            candidate(1.5, 0.2, 0.29, true),
        ];
        assert_eq!(choose(&pair, &spec).unwrap().0, 1);
        let swapped = [
            candidate(1.5, 0.2, 0.29, true),
            candidate(1.6, 0.2, 0.28, true),
        ];
        assert_eq!(choose(&swapped, &spec).unwrap().0, 0);
    }

    #[test]
    fn choose_keeps_the_targets_just_past_their_limits_out() {
        let spec = spec();
        // pooled sigma just over the 0.25 target loses to a dearer size that meets it
        let pooled = [
            candidate(1.2, 0.2501, 0.28, true),
            candidate(1.6, 0.25, 0.28, true),
        ];
        assert_eq!(choose(&pooled, &spec).unwrap().0, 1);
        // the worst sample just over the stretch row loses to a dearer size within it
        let stretch = [
            candidate(1.2, 0.2, 0.3001, true),
            candidate(1.6, 0.2, 0.30, true),
        ];
        assert_eq!(choose(&stretch, &spec).unwrap().0, 1);
        // current just over the limit loses even to a size that misses the stretch row
        let current = [
            candidate(2.0001, 0.2, 0.25, true),
            candidate(1.9, 0.2, 0.35, true),
        ];
        let (index, reason) = choose(&current, &spec).unwrap();
        assert_eq!(index, 1);
        assert!(
            reason.contains("no such size keeps the worst sample"),
            "{reason}"
        );
        // no size within the rules is an error
        assert!(choose(&[candidate(1.0, 0.1, 0.1, false)], &spec).is_err());
        // nothing meets the target: the least pooled sigma, in both orders
        let none = [
            candidate(1.0, 0.4, 0.5, true),
            candidate(1.5, 0.3, 0.5, true),
        ];
        assert_eq!(choose(&none, &spec).unwrap().0, 1);
        let none = [
            candidate(1.5, 0.3, 0.5, true),
            candidate(1.0, 0.4, 0.5, true),
        ];
        assert_eq!(choose(&none, &spec).unwrap().0, 0);
    }

    #[test]
    fn pareto_drops_beaten_sizes_in_both_orders() {
        let set = [
            candidate(1.5, 0.2, 0.3, true),
            candidate(1.6, 0.21, 0.3, true),
            candidate(1.7, 0.15, 0.3, true),
            candidate(1.0, 0.1, 0.1, false),
        ];
        assert_eq!(pareto(&set), vec![0, 2]);
        let set = [
            candidate(1.7, 0.15, 0.3, true),
            candidate(1.6, 0.21, 0.3, true),
            candidate(1.5, 0.2, 0.3, true),
        ];
        assert_eq!(pareto(&set), vec![2, 0]);
    }

    #[test]
    fn tau_band_just_past_each_end_fails() {
        let taus = |values: &[f64]| {
            values
                .iter()
                .map(|tau| ("c".to_string(), *tau))
                .collect::<Vec<_>>()
        };
        assert!(tau_in_band(&taus(&[30.0, 80.0]), 30.0, 80.0));
        assert!(!tau_in_band(&taus(&[29.99, 50.0]), 30.0, 80.0));
        assert!(!tau_in_band(&taus(&[50.0, 80.01]), 30.0, 80.0));
        assert!(!tau_in_band(&taus(&[80.01, 50.0]), 30.0, 80.0));
        assert!(!tau_in_band(&[], 30.0, 80.0));
    }

    #[test]
    fn tau_matches_the_plan() {
        // 3 pF, 4 ns, 10 ns/V, G 1.5, 20 uA: 40 ns (the plan's Loop dynamics)
        assert!((tau_ns(3.0, 4.0, 10.0, 1.5, 20.0) - 40.0).abs() < 1e-9);
    }

    #[test]
    fn comparison_limits_in_both_directions() {
        let comparison = |predicted: f64| Comparison {
            what: "x".into(),
            predicted,
            second: 1.0,
            unit: "".into(),
            how: "".into(),
        };
        assert!(comparison(1.5).within(FACTOR_LIMIT));
        assert!(!comparison(1.5001).within(FACTOR_LIMIT));
        assert!(comparison(1.0 / 1.5).within(FACTOR_LIMIT));
        assert!(!comparison(1.0 / 1.5001).within(FACTOR_LIMIT));
        assert!(!comparison(f64::NAN).within(FACTOR_LIMIT));
    }

    fn line(devices: [f64; 3], measured: f64) -> SpreadLine {
        SpreadLine {
            sizes: Sizes {
                wp: 1.0,
                wn: 0.5,
                wc: 0.42,
                l: 0.15,
                driver_wp: 1.0,
                driver_wn: 0.42,
                driver_ln: 0.3,
            },
            vctrl_v: 1.2,
            devices,
            measured,
            delays: 100,
        }
    }

    #[test]
    fn spread_fit_recovers_known_weights() {
        let weights = [0.5, 0.2, 0.8];
        let sets = [
            [0.03, 0.06, 0.16],
            [0.02, 0.03, 0.03],
            [0.02, 0.03, 0.06],
            [0.04, 0.02, 0.05],
        ];
        let lines: Vec<SpreadLine> = sets
            .iter()
            .map(|set| {
                line(
                    *set,
                    (0..3)
                        .map(|k| weights[k] * set[k] * set[k])
                        .sum::<f64>()
                        .sqrt(),
                )
            })
            .collect();
        let spread = Spread::fit(lines).unwrap();
        for (found, wanted) in spread.weights.iter().zip(weights) {
            assert!((found - wanted).abs() < 1e-9, "{:?}", spread.weights);
        }
        assert!((spread.fit.0 - 1.0).abs() < 1e-9 && (spread.fit.1 - 1.0).abs() < 1e-9);
    }

    #[test]
    fn spread_fit_keeps_weights_non_negative() {
        // the pull-down does not matter here; a free fit would give it a negative weight
        let lines = vec![
            line([0.03, 0.06, 0.10], 0.050),
            line([0.02, 0.03, 0.03], 0.020),
            line([0.02, 0.05, 0.06], 0.030),
            line([0.04, 0.02, 0.05], 0.041),
        ];
        let spread = Spread::fit(lines).unwrap();
        assert!(
            spread.weights.iter().all(|weight| *weight >= 0.0),
            "{:?}",
            spread.weights
        );
        assert!(spread.fit.0 <= 1.0 && spread.fit.1 >= 1.0);
    }

    #[test]
    fn spread_fit_needs_three_lines() {
        assert!(Spread::fit(vec![
            line([0.03, 0.06, 0.1], 0.05),
            line([0.02, 0.03, 0.03], 0.02)
        ])
        .is_err());
    }

    #[test]
    fn bisect_finds_a_root_or_none() {
        let root = bisect(0.0, 2.0, |x| Ok(1.0 - x)).unwrap().unwrap();
        assert!((root - 1.0).abs() < 1e-9);
        assert!(bisect(0.0, 0.5, |x| Ok(1.0 - x)).unwrap().is_none());
        assert!(bisect(0.0, 2.0, |_| anyhow::bail!("table edge")).is_err());
    }
}
