use anyhow::{anyhow, bail, Context, Result};

use crate::gmid::{
    bias, derivative, device_line, drain_nodes, fill, model_text, number, role_name, CornerPoint,
};
use crate::kit::{Kit, Mos, Process, Role};
use crate::ngspice::{Run, Runner, Table};

const DECK: &str = include_str!("decks/pelgrom.sp");

/// Instances of one geometry in one run.
pub const SAMPLES: usize = 200;
pub const VGS_STEP_V: f64 = 0.005;

/// VGS mismatch is taken at the current where gm/ID of the mean curve falls to
/// this value (moderate inversion), the current mismatch at VGS = supply.
pub const GM_OVER_ID_POINT: f64 = 10.0;

/// Simulated sigma(VGS) over the hand value, taken as the geometric mean over
/// the geometries of a device, must lie within this factor either way. Each
/// geometry alone has a wider band, because a sample of 200 leaves about 5 %
/// of noise on each sigma.
pub const HAND_TOLERANCE: f64 = 1.2;
pub const GEOMETRY_TOLERANCE: f64 = 1.3;

/// Width and length factor of each sampled geometry, the length in multiples of
/// the minimum. The first one, nearest the devices of the line, gives the
/// coefficients of the device.
pub const GEOMETRIES: [(f64, f64); 3] = [(4.0, 1.0), (1.0, 1.0), (4.0, 4.0)];

/// Figures of one sampled geometry. sigma_vgs is taken at constant current and
/// sigma_id at constant VGS. sigma_vt and sigma_beta split the two per instance,
/// using gm/ID of the mean curve at both points.
#[derive(Debug, Clone, PartialEq)]
pub struct Geometry {
    pub w_um: f64,
    pub l_um: f64,
    pub samples: usize,
    pub id_per_um: f64,
    pub vgs_v: f64,
    pub gm_over_id: f64,
    pub sigma_vgs_mv: f64,
    pub vgs_high_v: f64,
    pub gm_over_id_high: f64,
    pub sigma_id_pct: f64,
    pub sigma_vt_mv: f64,
    pub sigma_beta_pct: f64,
    pub hand_sigma_vgs_mv: f64,
}

impl Geometry {
    pub fn root_area(&self) -> f64 {
        (self.w_um * self.l_um).sqrt()
    }

    /// sigma(VGS) at constant current times sqrt(W L), in mV um.
    pub fn a_vgs_mv_um(&self) -> f64 {
        self.sigma_vgs_mv * self.root_area()
    }

    /// Relative sigma of the current at VGS = supply times sqrt(W L), in % um.
    pub fn a_id_pct_um(&self) -> f64 {
        self.sigma_id_pct * self.root_area()
    }

    pub fn avt_mv_um(&self) -> f64 {
        self.sigma_vt_mv * self.root_area()
    }

    pub fn abeta_pct_um(&self) -> f64 {
        self.sigma_beta_pct * self.root_area()
    }

    /// Simulated sigma(VGS) over the value from the kit's mismatch parameters.
    pub fn ratio(&self) -> f64 {
        self.sigma_vgs_mv / self.hand_sigma_vgs_mv
    }
}

/// Single-device mismatch coefficients of one role.
#[derive(Debug, Clone, PartialEq)]
pub struct Pelgrom {
    pub role: Role,
    pub device: String,
    pub avt_mv_um: f64,
    pub abeta_pct_um: f64,
    pub geometries: Vec<Geometry>,
}

impl Pelgrom {
    /// Geometric mean over the geometries of simulated over hand sigma(VGS).
    pub fn ratio(&self) -> f64 {
        let logs: f64 = self.geometries.iter().map(|g| g.ratio().ln()).sum();
        (logs / self.geometries.len() as f64).exp()
    }
}

/// Drain currents of every instance against the shared VGS sweep, in A.
#[derive(Debug, Clone, PartialEq)]
pub struct Curves {
    pub vgs: Vec<f64>,
    pub currents: Vec<Vec<f64>>,
}

/// Sample standard deviation.
pub fn sigma(values: &[f64]) -> Result<f64> {
    if values.len() < 2 {
        bail!(
            "a standard deviation needs at least 2 samples, not {}",
            values.len()
        );
    }
    if values.iter().any(|value| !value.is_finite()) {
        bail!("a sample is not a number");
    }
    let count = values.len() as f64;
    let mean = values.iter().sum::<f64>() / count;
    let squares = values
        .iter()
        .map(|value| (value - mean).powi(2))
        .sum::<f64>();
    Ok((squares / (count - 1.0)).sqrt())
}

fn mean(values: &[f64]) -> f64 {
    values.iter().sum::<f64>() / values.len() as f64
}

/// Factor on the sigma(VT) of sky130_fd_pr__nfet_01v8. Its model multiplies the
/// whole threshold shift, mismatch term included, by a width and length
/// polynomial (sky130A/libs.tech/combined/continuous/models_fet.spice, the delvto line
/// of the subcircuit). The other devices of both kits add their mismatch
/// after any such factor.
pub fn vt_scale(device: &str, w_um: f64, l_um: f64) -> f64 {
    if device == "sky130_fd_pr__nfet_01v8" {
        (0.008 * 8.0 / l_um + 0.992)
            * (0.035 * 7.0 / w_um + 0.965)
            * (0.001 * 56.0 / (w_um * l_um) + 0.999)
    } else {
        1.0
    }
}

/// One-sigma deviation of drawn width and length in um, not scaled with area.
/// The SG13G2 mismatch subcircuits draw w and l with agauss around their
/// drawn values (ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_mismatch.lib
/// and sg13g2_moshv_mismatch.lib, the dw_mm and dl_mm parameters).
pub fn edge_sigma_um(device: &str) -> (f64, f64) {
    match device {
        "sg13_lv_nmos" | "sg13_lv_pmos" => (0.004, 0.002),
        "sg13_hv_nmos" | "sg13_hv_pmos" => (0.003, 0.003),
        _ => (0.0, 0.0),
    }
}

/// Expected sigma(VGS) at constant current of a single device in mV, from the
/// kit's own one-sigma coefficients: sqrt(sigma_vt^2 + (sigma_beta / gm_over_id)^2).
/// The current factor also carries the width and length deviations as dW/W and dL/L.
pub fn hand(device: &Mos, w_um: f64, l_um: f64, gm_over_id: f64) -> Result<f64> {
    let mismatch = device
        .mismatch
        .ok_or_else(|| anyhow!("the kit gives no mismatch coefficients for {}", device.name))?;
    if [w_um, l_um, gm_over_id]
        .iter()
        .any(|value| !(value.is_finite() && *value > 0.0))
    {
        bail!(
            "hand mismatch of {}: w, l and gm/ID must be positive",
            device.name
        );
    }
    let root_area = (w_um * l_um).sqrt();
    let sigma_vt_mv = mismatch.avt_mv_um / root_area * vt_scale(&device.name, w_um, l_um);
    let (dw_um, dl_um) = edge_sigma_um(&device.name);
    let sigma_beta = ((mismatch.abeta_pct_um / 100.0 / root_area).powi(2)
        + (dw_um / w_um).powi(2)
        + (dl_um / l_um).powi(2))
    .sqrt();
    let beta_mv = sigma_beta / gm_over_id * 1000.0;
    Ok((sigma_vt_mv.powi(2) + beta_mv.powi(2)).sqrt())
}

/// A ratio of simulated to hand sigma(VGS) must lie within tolerance either way.
pub fn check_ratio(what: &str, ratio: f64, tolerance: f64) -> Result<()> {
    if !(ratio.is_finite() && ratio <= tolerance && ratio >= 1.0 / tolerance) {
        bail!(
            "{what}: simulated sigma(VGS) is {ratio:.3} times the value from the kit's mismatch parameters, outside a factor of {tolerance}"
        );
    }
    Ok(())
}

/// Reads the curves of one run: the VGS scale, then i(vd1) to i(vdK).
pub fn read_curves(table: &Table, samples: usize) -> Result<Curves> {
    if table.columns.len() != samples + 1 {
        bail!(
            "the mismatch table holds {} instance columns, {samples} were placed",
            table.columns.len().saturating_sub(1)
        );
    }
    for (index, name) in table.columns.iter().enumerate().skip(1) {
        if *name != format!("i(vd{index})") {
            bail!("column {index} of the mismatch table is {name}, not i(vd{index})");
        }
    }
    if table.rows.iter().any(|row| row.len() != samples + 1) {
        bail!("a row of the mismatch table is short");
    }
    // the drain current leaves the positive pin of its source for either type
    let vgs = table.rows.iter().map(|row| row[0]).collect();
    let currents = (1..=samples)
        .map(|column| table.rows.iter().map(|row| -row[column]).collect())
        .collect();
    Ok(Curves { vgs, currents })
}

/// Figures of one geometry, without the hand value.
pub fn analyse(curves: &Curves, w_um: f64, l_um: f64) -> Result<Geometry> {
    let vgs = &curves.vgs;
    let points = vgs.len();
    if points < 5 {
        bail!("the mismatch sweep has {points} points, at least 5 are needed");
    }
    if curves.currents.len() < 2 {
        bail!(
            "the mismatch sample holds {} instance(s)",
            curves.currents.len()
        );
    }
    if curves.currents.iter().any(|curve| curve.len() != points) {
        bail!("an instance curve is shorter than the sweep");
    }
    if vgs
        .iter()
        .chain(curves.currents.iter().flatten())
        .any(|value| !value.is_finite())
    {
        bail!("the mismatch sweep holds a value that is not a number");
    }
    let step = (vgs[points - 1] - vgs[0]) / (points - 1) as f64;
    if !(step.is_finite() && step > 0.0)
        || vgs
            .iter()
            .enumerate()
            .any(|(i, &v)| (v - (vgs[0] + step * i as f64)).abs() > 1e-4 * step)
    {
        bail!("the vgs steps of the mismatch sweep are not even");
    }

    // mean curve and its gm/ID
    let average: Vec<f64> = (0..points)
        .map(|i| {
            mean(
                &curves
                    .currents
                    .iter()
                    .map(|curve| curve[i])
                    .collect::<Vec<_>>(),
            )
        })
        .collect();
    let slope = derivative(&average, step);
    let gm_over_id: Vec<f64> = average
        .iter()
        .zip(&slope)
        .map(|(&id, &gm)| if id > 0.0 { gm / id } else { f64::NAN })
        .collect();

    // the highest crossing of the target gm/ID, scanning down from the top
    let top = points - 1;
    let gm_over_id_high = gm_over_id[top];
    if gm_over_id_high.is_nan() || gm_over_id_high >= GM_OVER_ID_POINT {
        bail!(
            "gm/ID at the top of the sweep is {gm_over_id_high:.2}, so the sweep never reaches {GM_OVER_ID_POINT} in strong inversion"
        );
    }
    let crossing = (0..top)
        .rev()
        .find(|&i| gm_over_id[i] >= GM_OVER_ID_POINT)
        .ok_or_else(|| anyhow!("gm/ID of the mean curve never reaches {GM_OVER_ID_POINT}"))?;
    let fraction = (gm_over_id[crossing] - GM_OVER_ID_POINT)
        / (gm_over_id[crossing] - gm_over_id[crossing + 1]);
    if !fraction.is_finite() {
        bail!("gm/ID of the mean curve is undefined next to {GM_OVER_ID_POINT}");
    }
    let vgs_point = vgs[crossing] + fraction * step;
    let id_point = average[crossing] * (average[crossing + 1] / average[crossing]).powf(fraction);
    if !(id_point.is_finite() && id_point > 0.0) {
        bail!("the mean curve carries no current at the gm/ID point");
    }

    // each instance's VGS at that current, log-linear between sweep points
    let mut vgs_samples = Vec::with_capacity(curves.currents.len());
    for (index, curve) in curves.currents.iter().enumerate() {
        let cell = (0..top)
            .find(|&i| curve[i] <= id_point && id_point <= curve[i + 1])
            .ok_or_else(|| {
                anyhow!(
                    "instance {} does not pass {id_point:.4e} A inside the sweep",
                    index + 1
                )
            })?;
        let (low, high) = (curve[cell], curve[cell + 1]);
        let part = if low > 0.0 && high > low {
            (id_point / low).ln() / (high / low).ln()
        } else if high > low {
            (id_point - low) / (high - low)
        } else {
            0.0
        };
        vgs_samples.push(vgs[cell] + part * step);
    }

    // current at the top of the sweep
    let id_high = average[top];
    if !(id_high.is_finite() && id_high > 0.0) {
        bail!("the mean curve carries no current at the top of the sweep");
    }
    let relative: Vec<f64> = curves
        .currents
        .iter()
        .map(|curve| curve[top] / id_high - 1.0)
        .collect();

    // split VT and current factor per instance
    let g1 = GM_OVER_ID_POINT;
    let g2 = gm_over_id_high;
    let vgs_mean = mean(&vgs_samples);
    let mut delta_vt = Vec::with_capacity(vgs_samples.len());
    let mut delta_beta = Vec::with_capacity(vgs_samples.len());
    for (&vgs_sample, &r) in vgs_samples.iter().zip(&relative) {
        let vt = (g1 * (vgs_sample - vgs_mean) + r) / (g1 - g2);
        delta_vt.push(vt);
        delta_beta.push(r + g2 * vt);
    }

    Ok(Geometry {
        w_um,
        l_um,
        samples: curves.currents.len(),
        id_per_um: id_point / w_um,
        vgs_v: vgs_point,
        gm_over_id: GM_OVER_ID_POINT,
        sigma_vgs_mv: sigma(&vgs_samples)? * 1000.0,
        vgs_high_v: vgs[top],
        gm_over_id_high,
        sigma_id_pct: sigma(&relative)? * 100.0,
        sigma_vt_mv: sigma(&delta_vt)? * 1000.0,
        sigma_beta_pct: sigma(&delta_beta)? * 100.0,
        hand_sigma_vgs_mv: f64::NAN,
    })
}

/// Deck of one geometry: `samples` instances with their own drain sources,
/// gates and sources shared, at |VDS| = supply / 2.
fn deck(
    kit: &Kit,
    tt: &CornerPoint,
    role: Role,
    w_um: f64,
    l_um: f64,
    samples: usize,
    seed: u32,
) -> Result<String> {
    let device = kit.device(role);
    let supply = tt.supply(role);
    let bias = bias(role, supply);
    let points = (supply / VGS_STEP_V).round().max(4.0);
    let step = supply / points;
    let mut instances = Vec::with_capacity(2 * samples);
    for k in 1..=samples {
        let drain = format!("d{k}");
        instances.push(format!(
            "vd{k} {} dc {}",
            drain_nodes(role, &drain),
            number(supply / 2.0)
        ));
        instances.push(device_line(
            kit,
            &format!("m{k}"),
            [&drain, "g", "s", "s"],
            role,
            w_um,
            l_um,
        ));
    }
    let currents: Vec<String> = (1..=samples).map(|k| format!("i(vd{k})")).collect();
    fill(
        DECK,
        &[
            ("count", samples.to_string()),
            ("device", device.name.clone()),
            ("w", crate::kit::format_um(w_um)),
            ("l", crate::kit::format_um(l_um)),
            ("seed", seed.to_string()),
            ("models", model_text(kit, Process::Tt, true)?),
            ("temp", number(tt.temp_c)),
            ("source", number(bias.source_v)),
            ("gate_nodes", bias.gate_nodes.to_string()),
            ("instances", instances.join("\n")),
            ("sweep_stop", number(supply + 0.25 * step)),
            ("vgs_step", number(step)),
            ("currents", currents.join(" ")),
        ],
    )
}

struct Planned {
    role: Role,
    w_um: f64,
    l_um: f64,
}

fn plan(
    kit: &Kit,
    tt: &CornerPoint,
    roles: &[Role],
    samples: usize,
    seed: u32,
) -> Result<(Vec<Run>, Vec<Planned>)> {
    let mut runs = Vec::new();
    let mut planned = Vec::new();
    for &role in roles {
        let device = kit.device(role);
        for (index, &(w_um, length_factor)) in GEOMETRIES.iter().enumerate() {
            let l_um = kit.snap(device.l_min_um * length_factor);
            let w_um = kit.snap(w_um.max(device.w_min_um));
            // every run draws from its own seed, so the geometries are independent samples
            let run_seed = seed.wrapping_add(runs.len() as u32);
            runs.push(Run {
                name: format!("pelgrom_{}_g{}", role_name(role), index + 1),
                deck: deck(kit, tt, role, w_um, l_um, samples, run_seed)?,
                outputs: vec!["curves.txt".to_string()],
            });
            planned.push(Planned { role, w_um, l_um });
        }
    }
    Ok((runs, planned))
}

/// Samples every role at tt with the kit's mismatch models, at every geometry,
/// and compares sigma(VGS) with the kit's own coefficients.
pub fn extract(
    kit: &Kit,
    runner: &Runner,
    tt: &CornerPoint,
    roles: &[Role],
    seed: u32,
) -> Result<Vec<Pelgrom>> {
    let results = sample(kit, runner, tt, roles, seed, SAMPLES)?;
    compare(&results)?;
    Ok(results)
}

/// Every geometry's ratio to the hand value, all failures named together.
pub fn compare(results: &[Pelgrom]) -> Result<()> {
    let mut failures = Vec::new();
    for result in results {
        if result.geometries.is_empty() {
            failures.push(format!("{}: no geometry was sampled", result.device));
            continue;
        }
        for geometry in &result.geometries {
            let what = format!(
                "{} w = {} um l = {} um",
                result.device, geometry.w_um, geometry.l_um
            );
            if let Err(err) = check_ratio(&what, geometry.ratio(), GEOMETRY_TOLERANCE) {
                failures.push(err.to_string());
            }
        }
        let what = format!("{} over its geometries", result.device);
        if let Err(err) = check_ratio(&what, result.ratio(), HAND_TOLERANCE) {
            failures.push(err.to_string());
        }
    }
    if !failures.is_empty() {
        bail!("{}", failures.join("\n"));
    }
    Ok(())
}

/// Samples without the comparison, with `samples` instances a geometry.
pub fn sample(
    kit: &Kit,
    runner: &Runner,
    tt: &CornerPoint,
    roles: &[Role],
    seed: u32,
    samples: usize,
) -> Result<Vec<Pelgrom>> {
    if tt.process != Process::Tt {
        bail!(
            "mismatch is sampled at process tt, not {} (corner {})",
            tt.process,
            tt.name
        );
    }
    if roles.is_empty() {
        bail!("no device to sample for mismatch");
    }
    if samples < 2 {
        bail!("a mismatch sample needs at least 2 instances, not {samples}");
    }
    for &role in roles {
        if kit.device(role).mismatch.is_none() {
            bail!(
                "kits/{}.toml gives no [devices.{}.mismatch] to compare the sample with",
                kit.name,
                role_name(role)
            );
        }
    }
    let (runs, planned) = plan(kit, tt, roles, samples, seed)?;
    let outcomes = runner.run_all(runs)?;
    if outcomes.len() != planned.len() {
        bail!(
            "{} mismatch runs were started but {} came back",
            planned.len(),
            outcomes.len()
        );
    }

    let mut results: Vec<Pelgrom> = Vec::new();
    for (plan, outcome) in planned.iter().zip(&outcomes) {
        let context = || format!("run {} ({})", outcome.name, outcome.folder.display());
        let table = outcome
            .tables
            .get("curves.txt")
            .ok_or_else(|| anyhow!("the run wrote no curves.txt"))
            .with_context(context)?;
        let curves = read_curves(table, samples).with_context(context)?;
        let mut geometry = analyse(&curves, plan.w_um, plan.l_um).with_context(context)?;
        let device = kit.device(plan.role);
        geometry.hand_sigma_vgs_mv = hand(device, plan.w_um, plan.l_um, geometry.gm_over_id)?;

        match results.iter_mut().find(|result| result.role == plan.role) {
            Some(result) => result.geometries.push(geometry),
            None => results.push(Pelgrom {
                role: plan.role,
                device: device.name.clone(),
                avt_mv_um: geometry.avt_mv_um(),
                abeta_pct_um: geometry.abeta_pct_um(),
                geometries: vec![geometry],
            }),
        }
    }
    Ok(results)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::kit::Mismatch;

    fn device(name: &str, avt_mv_um: f64, abeta_pct_um: f64) -> Mos {
        Mos {
            name: name.to_string(),
            l_min_um: 0.13,
            w_min_um: 0.15,
            v_max: 1.32,
            mismatch: Some(Mismatch {
                avt_mv_um,
                abeta_pct_um,
            }),
        }
    }

    #[test]
    fn sigma_of_a_known_list() {
        let values = [2.0, 4.0, 4.0, 4.0, 5.0, 5.0, 7.0, 9.0];
        let expected = (32.0f64 / 7.0).sqrt();
        assert!((sigma(&values).unwrap() - expected).abs() < 1e-12);
        let mut reversed = values;
        reversed.reverse();
        assert!((sigma(&reversed).unwrap() - expected).abs() < 1e-12);
        assert!(sigma(&[1.0]).is_err());
        assert!(sigma(&[1.0, f64::NAN]).is_err());
    }

    #[test]
    fn hand_against_a_worked_number() {
        // 3.9 mV um and 0.5 % um at 1 um x 0.13 um and gm/ID = 10 /V:
        // sigma_vt = 3.9 / sqrt(0.13) = 10.817 mV, sigma_beta = 1.3868 %,
        // which adds 1.3868 mV, so sqrt(10.817^2 + 1.3868^2) = 10.905 mV
        let value = hand(&device("plain", 3.9, 0.5), 1.0, 0.13, 10.0).unwrap();
        assert!((value - 10.905).abs() < 0.001, "{value}");

        // sg13_lv_nmos adds dW/W = 0.4 % and dL/L = 1.5385 % to the current
        // factor: sqrt(1.3868^2 + 0.4^2 + 1.5385^2) = 2.1095 %, so 11.020 mV
        let value = hand(&device("sg13_lv_nmos", 3.9, 0.5), 1.0, 0.13, 10.0).unwrap();
        assert!((value - 11.020).abs() < 0.001, "{value}");

        // the sky130 nfet_01v8 factor at 1 um x 0.15 um is 2.3557
        let value = hand(
            &device("sky130_fd_pr__nfet_01v8", 3.356, 0.0),
            1.0,
            0.15,
            10.0,
        )
        .unwrap();
        assert!((value - 20.413).abs() < 0.001, "{value}");
    }

    #[test]
    fn hand_needs_the_kit_coefficients() {
        let mut bare = device("sg13_lv_nmos", 3.9, 0.5);
        bare.mismatch = None;
        assert!(hand(&bare, 1.0, 0.13, 10.0).is_err());
        assert!(hand(&device("x", 3.9, 0.5), 0.0, 0.13, 10.0).is_err());
        assert!(hand(&device("x", 3.9, 0.5), 1.0, -0.13, 10.0).is_err());
        assert!(hand(&device("x", 3.9, 0.5), 1.0, 0.13, f64::NAN).is_err());
    }

    #[test]
    fn ratio_just_inside_and_past_each_limit() {
        for tolerance in [HAND_TOLERANCE, GEOMETRY_TOLERANCE] {
            assert!(check_ratio("x", tolerance * 0.999, tolerance).is_ok());
            assert!(check_ratio("x", tolerance * 1.001, tolerance).is_err());
            assert!(check_ratio("x", 0.999 / tolerance, tolerance).is_err());
            assert!(check_ratio("x", 1.001 / tolerance, tolerance).is_ok());
        }
        assert!(check_ratio("x", f64::NAN, HAND_TOLERANCE).is_err());
        assert!(check_ratio("x", f64::INFINITY, HAND_TOLERANCE).is_err());
    }

    fn geometry(sigma_vgs_mv: f64, hand_sigma_vgs_mv: f64) -> Geometry {
        Geometry {
            w_um: 1.0,
            l_um: 1.0,
            samples: 200,
            id_per_um: 1e-6,
            vgs_v: 0.6,
            gm_over_id: 10.0,
            sigma_vgs_mv,
            vgs_high_v: 1.2,
            gm_over_id_high: 2.0,
            sigma_id_pct: 1.0,
            sigma_vt_mv: sigma_vgs_mv,
            sigma_beta_pct: 0.5,
            hand_sigma_vgs_mv,
        }
    }

    fn pelgrom(geometries: Vec<Geometry>) -> Pelgrom {
        Pelgrom {
            role: Role::Nmos,
            device: "plain".into(),
            avt_mv_um: 5.0,
            abeta_pct_um: 1.0,
            geometries,
        }
    }

    #[test]
    fn a_pair_taken_for_a_single_device_is_caught() {
        let root2 = 2f64.sqrt();
        let good = pelgrom(vec![
            geometry(10.0, 9.0),
            geometry(5.0, 5.5),
            geometry(2.0, 2.0),
        ]);
        assert!(compare(&[good]).is_ok());
        for factor in [root2, 1.0 / root2, 2.0, 0.5] {
            let off = pelgrom(vec![
                geometry(10.0 * factor, 9.0),
                geometry(5.0 * factor, 5.5),
                geometry(2.0 * factor, 2.0),
            ]);
            assert!(compare(&[off]).is_err(), "{factor}");
        }
        assert!(compare(&[pelgrom(Vec::new())]).is_err());
    }

    #[test]
    fn pooled_and_single_geometry_limits() {
        // each geometry inside its band, the mean of both orders past the pooled one
        let high = vec![geometry(12.5, 10.0), geometry(12.0, 10.0)];
        let mut reversed = high.clone();
        reversed.reverse();
        assert!(compare(&[pelgrom(high)]).is_err());
        assert!(compare(&[pelgrom(reversed)]).is_err());

        // one geometry past its band, the other pulling the mean back inside
        let split = vec![geometry(13.5, 10.0), geometry(8.0, 10.0)];
        let mut reversed = split.clone();
        reversed.reverse();
        let result = pelgrom(split);
        assert!((result.ratio() - (1.35f64 * 0.8).sqrt()).abs() < 1e-12);
        assert!(compare(&[result]).is_err());
        assert!(compare(&[pelgrom(reversed)]).is_err());

        let inside = vec![geometry(12.9, 10.0), geometry(8.0, 10.0)];
        assert!(compare(&[pelgrom(inside)]).is_ok());
    }

    /// Fixed-seed normal numbers for made-up samples.
    fn normals(count: usize, mut state: u64) -> Vec<f64> {
        let mut uniform = move || {
            state = state
                .wrapping_mul(6364136223846793005)
                .wrapping_add(1442695040888963407);
            ((state >> 11) as f64 + 0.5) / (1u64 << 53) as f64
        };
        (0..count)
            .map(|_| {
                let (u, v) = (uniform(), uniform());
                (-2.0 * u.ln()).sqrt() * (2.0 * std::f64::consts::PI * v).cos()
            })
            .collect()
    }

    /// Made-up transistor: EKV interpolation between weak and strong inversion.
    fn ekv(vgs: f64, vt: f64, beta: f64) -> f64 {
        let slope = 1.4 * 0.02585;
        let x = (vgs - vt) / (2.0 * slope);
        let soft = if x > 30.0 { x } else { x.exp().ln_1p() };
        beta * 2.0 * slope * slope * soft * soft
    }

    fn made_up_curves(vt: &[f64], beta: &[f64]) -> Curves {
        let vgs: Vec<f64> = (0..=240).map(|i| i as f64 * 0.005).collect();
        let currents = vt
            .iter()
            .zip(beta)
            .map(|(&dvt, &db)| {
                vgs.iter()
                    .map(|&v| ekv(v, 0.4 + dvt, 1e-3 * (1.0 + db)))
                    .collect()
            })
            .collect();
        Curves { vgs, currents }
    }

    #[test]
    fn split_of_a_made_up_sample() {
        let count = 400;
        let vt: Vec<f64> = normals(count, 11).iter().map(|x| 0.010 * x).collect();
        let beta: Vec<f64> = normals(count, 12).iter().map(|x| 0.02 * x).collect();
        let curves = made_up_curves(&vt, &beta);
        let geometry = analyse(&curves, 2.0, 0.5).unwrap();

        let vt_drawn = sigma(&vt).unwrap() * 1000.0;
        let beta_drawn = sigma(&beta).unwrap() * 100.0;
        assert!(
            (geometry.sigma_vt_mv / vt_drawn - 1.0).abs() < 0.03,
            "{geometry:?}"
        );
        assert!(
            (geometry.sigma_beta_pct / beta_drawn - 1.0).abs() < 0.05,
            "{geometry:?}"
        );
        let expected_vgs =
            (vt_drawn.powi(2) + (beta_drawn * 10.0 / GM_OVER_ID_POINT).powi(2)).sqrt();
        assert!(
            (geometry.sigma_vgs_mv / expected_vgs - 1.0).abs() < 0.03,
            "{geometry:?}"
        );
        assert!(geometry.gm_over_id_high < 5.0, "{geometry:?}");
        assert_eq!(geometry.samples, count);
        assert!((geometry.a_vgs_mv_um() - geometry.sigma_vgs_mv).abs() < 1e-9);
    }

    #[test]
    fn instance_order_does_not_matter() {
        let vt = [0.012, -0.004, 0.0, 0.007, -0.015];
        let beta = [0.01, -0.02, 0.005, 0.0, 0.015];
        let forward = analyse(&made_up_curves(&vt, &beta), 1.0, 1.0).unwrap();
        let mut vt_back = vt;
        let mut beta_back = beta;
        vt_back.reverse();
        beta_back.reverse();
        let backward = analyse(&made_up_curves(&vt_back, &beta_back), 1.0, 1.0).unwrap();
        for (a, b) in [
            (forward.sigma_vgs_mv, backward.sigma_vgs_mv),
            (forward.sigma_vt_mv, backward.sigma_vt_mv),
            (forward.sigma_beta_pct, backward.sigma_beta_pct),
            (forward.sigma_id_pct, backward.sigma_id_pct),
        ] {
            assert!((a - b).abs() < 1e-9 * a.abs().max(1.0), "{a} {b}");
        }
    }

    #[test]
    fn the_highest_crossing_is_taken() {
        // a second rise of gm/ID above the target low in the sweep must not move the point
        let mut curves = made_up_curves(&[0.0, 0.01], &[0.0, 0.0]);
        let clean = analyse(&curves, 1.0, 1.0).unwrap();
        for curve in curves.currents.iter_mut() {
            for value in curve.iter_mut().take(10) {
                *value = 1e-12;
            }
        }
        let bumped = analyse(&curves, 1.0, 1.0).unwrap();
        assert_eq!(clean.vgs_v, bumped.vgs_v);
    }

    #[test]
    fn a_sweep_short_of_strong_inversion_fails() {
        let mut curves = made_up_curves(&[0.0, 0.01], &[0.0, 0.0]);
        let keep = 90; // up to 0.445 V, still in weak inversion
        curves.vgs.truncate(keep);
        for curve in curves.currents.iter_mut() {
            curve.truncate(keep);
        }
        let err = analyse(&curves, 1.0, 1.0).unwrap_err();
        assert!(err.to_string().contains("strong inversion"), "{err}");
    }

    fn table_of(curves: &Curves) -> Table {
        let mut columns = vec!["v-sweep".to_string()];
        columns.extend((1..=curves.currents.len()).map(|k| format!("i(vd{k})")));
        let rows = (0..curves.vgs.len())
            .map(|i| {
                let mut row = vec![curves.vgs[i]];
                row.extend(curves.currents.iter().map(|curve| -curve[i]));
                row
            })
            .collect();
        Table { columns, rows }
    }

    #[test]
    fn curves_are_read_back() {
        let curves = made_up_curves(&[0.0, 0.01, -0.01], &[0.0, 0.0, 0.0]);
        let read = read_curves(&table_of(&curves), 3).unwrap();
        assert_eq!(read, curves);
    }

    #[test]
    fn a_short_sample_fails() {
        let curves = made_up_curves(&[0.0, 0.01, -0.01], &[0.0, 0.0, 0.0]);
        let err = read_curves(&table_of(&curves), 4).unwrap_err();
        assert!(
            err.to_string()
                .contains("3 instance columns, 4 were placed"),
            "{err}"
        );
    }

    #[test]
    fn garbled_curves_fail() {
        let curves = made_up_curves(&[0.0, 0.01, -0.01], &[0.0, 0.0, 0.0]);
        let mut renamed = table_of(&curves);
        renamed.columns[2] = "i(vd7)".into();
        assert!(read_curves(&renamed, 3).is_err());

        let mut short_row = table_of(&curves);
        short_row.rows[4].pop();
        assert!(read_curves(&short_row, 3).is_err());

        let mut broken = curves.clone();
        broken.currents[1][100] = f64::NAN;
        assert!(analyse(&broken, 1.0, 1.0).is_err());

        let mut uneven = curves.clone();
        uneven.vgs[50] += 0.001;
        assert!(analyse(&uneven, 1.0, 1.0).is_err());

        let mut one = curves.clone();
        one.currents.truncate(1);
        assert!(analyse(&one, 1.0, 1.0).is_err());
    }

    fn case(name: &str) -> std::path::PathBuf {
        std::path::PathBuf::from(env!("CARGO_MANIFEST_DIR"))
            .join("tests/cases/pelgrom")
            .join(name)
    }

    #[test]
    fn recorded_sample_is_read() {
        let table = crate::ngspice::read_table(&case("curves_sg13_lv_nmos.txt")).unwrap();
        let curves = read_curves(&table, 4).unwrap();
        let geometry = analyse(&curves, 1.0, 0.13).unwrap();
        assert_eq!(geometry.samples, 4);
        assert!(
            geometry.sigma_vgs_mv > 1.0 && geometry.sigma_vgs_mv < 50.0,
            "{geometry:?}"
        );
    }

    #[test]
    fn recorded_sample_with_a_column_missing_fails() {
        let table = crate::ngspice::read_table(&case("curves_three_columns.txt")).unwrap();
        let err = read_curves(&table, 4).unwrap_err();
        assert!(
            err.to_string()
                .contains("3 instance columns, 4 were placed"),
            "{err}"
        );
    }

    #[test]
    fn seeds_with_ngspice() {
        let root = std::path::PathBuf::from(env!("CARGO_MANIFEST_DIR"));
        let kit = Kit::load(&root, "ihp-sg13g2").expect("this test needs PDK_ROOT");
        let folder = std::env::temp_dir().join(format!("kitlock-pelgrom-{}", std::process::id()));
        let runner = Runner::new(folder.clone(), 1, kit.spiceinit()).unwrap();
        let tt = CornerPoint {
            name: "tt".into(),
            process: Process::Tt,
            temp_c: 27.0,
            vdd_v: 1.2,
            vddh_v: 3.3,
        };
        let figures = |seed| {
            let results = sample(&kit, &runner, &tt, &[Role::Nmos], seed, 6).unwrap();
            results[0]
                .geometries
                .iter()
                .map(|geometry| geometry.sigma_vgs_mv)
                .collect::<Vec<f64>>()
        };
        let first = figures(7);
        let again = figures(7);
        let other = figures(8);
        std::fs::remove_dir_all(&folder).unwrap();

        assert_eq!(first.len(), GEOMETRIES.len());
        assert_eq!(first, again);
        assert!(
            first.iter().zip(&other).all(|(a, b)| a != b),
            "{first:?} {other:?}"
        );
        // geometries draw from their own seeds
        assert!(first[0] != first[1] && first[1] != first[2]);

        let mut ss = tt.clone();
        ss.process = Process::Ss;
        assert!(sample(&kit, &runner, &ss, &[Role::Nmos], 7, 6).is_err());
    }

    #[test]
    fn an_instance_that_never_turns_on_fails() {
        let mut curves = made_up_curves(&[0.0, 0.01, -0.01], &[0.0, 0.0, 0.0]);
        for value in curves.currents[2].iter_mut() {
            *value = 1e-15;
        }
        let err = analyse(&curves, 1.0, 1.0).unwrap_err();
        assert!(err.to_string().contains("instance 3"), "{err}");
    }

    #[test]
    fn vt_scale_only_for_the_sky130_core_nfet() {
        let factor = vt_scale("sky130_fd_pr__nfet_01v8", 1.0, 0.15);
        assert!((factor - 2.3557).abs() < 1e-4, "{factor}");
        assert_eq!(vt_scale("sky130_fd_pr__pfet_01v8", 1.0, 0.15), 1.0);
        assert_eq!(vt_scale("sg13_lv_nmos", 1.0, 0.13), 1.0);
    }
}
