use std::fmt;

use anyhow::{anyhow, bail, Context, Result};

use crate::kit::{Kit, Process, Role};
use crate::ngspice::{Outcome, Run, Runner, Table};
use crate::spec::Spec;

const DECK: &str = include_str!("decks/gmid.sp");

pub const ROLES: [Role; 4] = [Role::Nmos, Role::Pmos, Role::NmosThick, Role::PmosThick];

/// Width of the swept device; tables are per um of width.
pub const SWEEP_W_UM: f64 = 3.0;
pub const VGS_STEP_V: f64 = 0.01;
pub const VDS_STEPS: usize = 24;
pub const AC_FREQUENCY_HZ: f64 = 1e6;

/// Lengths swept for every role, as multiples of the minimum length.
pub const LENGTH_FACTORS: [f64; 2] = [1.0, 2.0];

/// Queries may sit this far outside an axis and still count as on its end.
const EDGE_TOLERANCE_V: f64 = 1e-9;

pub fn role_name(role: Role) -> &'static str {
    match role {
        Role::Nmos => "nmos",
        Role::Pmos => "pmos",
        Role::NmosThick => "nmos_thick",
        Role::PmosThick => "pmos_thick",
    }
}

pub fn is_pmos(role: Role) -> bool {
    matches!(role, Role::Pmos | Role::PmosThick)
}

pub fn is_thick(role: Role) -> bool {
    matches!(role, Role::NmosThick | Role::PmosThick)
}

/// Process, temperature and both supplies of one operating corner.
#[derive(Debug, Clone, PartialEq)]
pub struct CornerPoint {
    pub name: String,
    pub process: Process,
    pub temp_c: f64,
    pub vdd_v: f64,
    pub vddh_v: f64,
}

impl CornerPoint {
    pub fn from_spec(spec: &Spec, kit: &Kit) -> Vec<CornerPoint> {
        spec.corner
            .iter()
            .map(|corner| CornerPoint {
                name: corner.name.clone(),
                process: corner.process,
                temp_c: corner.temperature_c,
                vdd_v: kit.vdd_v * (1.0 + corner.supply),
                vddh_v: spec.supply.vddh_v * (1.0 + corner.supply),
            })
            .collect()
    }

    /// Supply of the domain that a role sits in: VDDH for thick oxide, VDD otherwise.
    pub fn supply(&self, role: Role) -> f64 {
        if is_thick(role) {
            self.vddh_v
        } else {
            self.vdd_v
        }
    }
}

/// Capacitances in F per um of width, all at |VDS| = supply / 2.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Caps {
    pub cgg_off: f64,
    pub cgg_on: f64,
    pub cdd_off: f64,
    pub cdd_on: f64,
}

/// Drain current per um of width on a grid of |VGS| and |VDS|.
#[derive(Debug, Clone)]
pub struct DeviceTable {
    pub role: Role,
    pub corner: String,
    pub w_um: f64,
    pub l_um: f64,
    pub vgs: Vec<f64>,
    pub vds: Vec<f64>,
    /// id[j][i] at vds[j], vgs[i], in A/um
    id: Vec<Vec<f64>>,
    gm: Vec<Vec<f64>>,
    pub caps: Caps,
}

impl fmt::Display for DeviceTable {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        write!(
            f,
            "{} at {} (l = {} um)",
            role_name(self.role),
            self.corner,
            self.l_um
        )
    }
}

/// Position of x on an increasing axis: the cell index and the fraction into it.
fn locate(axis: &[f64], x: f64, what: &str) -> Result<(usize, f64)> {
    let first = axis[0];
    let last = axis[axis.len() - 1];
    if !x.is_finite() || x < first - EDGE_TOLERANCE_V || x > last + EDGE_TOLERANCE_V {
        bail!("{what} = {x} V is outside the table ({first} to {last} V)");
    }
    let x = x.clamp(first, last);
    let cell = match axis.iter().position(|&point| point > x) {
        Some(index) => index - 1,
        None => axis.len() - 2,
    };
    let fraction = (x - axis[cell]) / (axis[cell + 1] - axis[cell]);
    Ok((cell, fraction))
}

fn check_axis(axis: &[f64], what: &str) -> Result<()> {
    if axis.len() < 2 {
        bail!(
            "the {what} axis has {} point(s), at least 2 are needed",
            axis.len()
        );
    }
    if axis.iter().any(|value| !value.is_finite()) {
        bail!("the {what} axis holds a value that is not a number");
    }
    if axis.windows(2).any(|pair| pair[1] <= pair[0]) {
        bail!("the {what} axis does not increase");
    }
    Ok(())
}

/// Derivative along an evenly spaced axis: five points inside, three near the ends.
pub(crate) fn derivative(values: &[f64], step: f64) -> Vec<f64> {
    let n = values.len();
    (0..n)
        .map(|i| {
            if n < 3 {
                (values[n - 1] - values[0]) / (step * (n - 1) as f64)
            } else if i == 0 {
                (-3.0 * values[0] + 4.0 * values[1] - values[2]) / (2.0 * step)
            } else if i == n - 1 {
                (3.0 * values[n - 1] - 4.0 * values[n - 2] + values[n - 3]) / (2.0 * step)
            } else if i == 1 || i == n - 2 {
                (values[i + 1] - values[i - 1]) / (2.0 * step)
            } else {
                (values[i - 2] - 8.0 * values[i - 1] + 8.0 * values[i + 1] - values[i + 2])
                    / (12.0 * step)
            }
        })
        .collect()
}

impl DeviceTable {
    /// Builds a table from a grid of currents per um, id[j][i] at vds[j] and vgs[i].
    #[allow(clippy::too_many_arguments)]
    pub fn from_grid(
        role: Role,
        corner: &str,
        w_um: f64,
        l_um: f64,
        vgs: Vec<f64>,
        vds: Vec<f64>,
        id: Vec<Vec<f64>>,
        caps: Caps,
    ) -> Result<DeviceTable> {
        check_axis(&vgs, "vgs")?;
        check_axis(&vds, "vds")?;
        if id.len() != vds.len() || id.iter().any(|row| row.len() != vgs.len()) {
            bail!(
                "the current grid is not {} by {} points",
                vds.len(),
                vgs.len()
            );
        }
        if id.iter().flatten().any(|value| !value.is_finite()) {
            bail!("the current grid holds a value that is not a number");
        }
        let step = (vgs[vgs.len() - 1] - vgs[0]) / (vgs.len() - 1) as f64;
        if vgs
            .iter()
            .enumerate()
            .any(|(i, &v)| (v - (vgs[0] + step * i as f64)).abs() > 1e-4 * step)
        {
            bail!("the vgs steps are not even");
        }
        for (name, value) in [
            ("cgg_off", caps.cgg_off),
            ("cgg_on", caps.cgg_on),
            ("cdd_off", caps.cdd_off),
            ("cdd_on", caps.cdd_on),
        ] {
            if !(value.is_finite() && value > 0.0) {
                bail!("capacitance {name} = {value} is not a positive number");
            }
        }
        let gm = id.iter().map(|row| derivative(row, step)).collect();
        Ok(DeviceTable {
            role,
            corner: corner.to_string(),
            w_um,
            l_um,
            vgs,
            vds,
            id,
            gm,
            caps,
        })
    }

    /// Reads the iv.txt table of one sweep: a block of vgs points for each vds.
    pub fn from_sweep(
        role: Role,
        corner: &str,
        w_um: f64,
        l_um: f64,
        table: &Table,
        caps: Caps,
    ) -> Result<DeviceTable> {
        let column = |name: &str| {
            table
                .columns
                .iter()
                .position(|column| column == name)
                .ok_or_else(|| anyhow!("the sweep table has no column {name}"))
        };
        let vds_column = column("vds_abs")?;
        let id_column = column("id")?;
        if table.columns.len() != 3 || vds_column == 0 || id_column == 0 {
            bail!(
                "the sweep table must hold the vgs scale, vds_abs and id, not {}",
                table.columns.join(" ")
            );
        }
        let rows = &table.rows;
        if rows.iter().any(|row| row.len() != 3) {
            bail!("the sweep table has a row without 3 values");
        }
        let block = rows
            .iter()
            .skip(1)
            .position(|row| row[0] <= rows[0][0])
            .map(|index| index + 1)
            .unwrap_or(rows.len());
        if block < 2 || !rows.len().is_multiple_of(block) || rows.len() / block < 2 {
            bail!(
                "the sweep table of {} rows is not a grid of vgs blocks",
                rows.len()
            );
        }

        let vgs: Vec<f64> = rows[..block].iter().map(|row| row[0]).collect();
        let mut vds = Vec::new();
        let mut id = Vec::new();
        for (index, chunk) in rows.chunks(block).enumerate() {
            let level = chunk[0][vds_column];
            for (row, &expected) in chunk.iter().zip(&vgs) {
                if (row[0] - expected).abs() > 1e-9 {
                    bail!("block {index} of the sweep table has other vgs points than the first");
                }
                if (row[vds_column] - level).abs() > 1e-6 {
                    bail!("vds changes inside block {index} of the sweep table");
                }
            }
            vds.push(level);
            id.push(chunk.iter().map(|row| row[id_column] / w_um).collect());
        }
        DeviceTable::from_grid(role, corner, w_um, l_um, vgs, vds, id, caps)
    }

    fn interpolate(&self, grid: &[Vec<f64>], vgs: f64, vds: f64) -> Result<f64> {
        let (i, s) = locate(&self.vgs, vgs, "vgs").with_context(|| self.to_string())?;
        let (j, t) = locate(&self.vds, vds, "vds").with_context(|| self.to_string())?;
        let low = grid[j][i] * (1.0 - s) + grid[j][i + 1] * s;
        let high = grid[j + 1][i] * (1.0 - s) + grid[j + 1][i + 1] * s;
        Ok(low * (1.0 - t) + high * t)
    }

    /// Drain current in A per um of width.
    pub fn id_per_um(&self, vgs: f64, vds: f64) -> Result<f64> {
        self.interpolate(&self.id, vgs, vds)
    }

    /// Transconductance in S per um of width, the derivative along vgs.
    pub fn gm_per_um(&self, vgs: f64, vds: f64) -> Result<f64> {
        self.interpolate(&self.gm, vgs, vds)
    }

    /// gm/ID in S/A; a point without drain current is an error.
    pub fn gm_over_id(&self, vgs: f64, vds: f64) -> Result<f64> {
        let id = self.id_per_um(vgs, vds)?;
        if id <= 0.0 {
            bail!("{self}: no drain current at vgs = {vgs} V, vds = {vds} V");
        }
        Ok(self.gm_per_um(vgs, vds)? / id)
    }

    /// The lowest vgs that gives id_per_um at vds.
    pub fn vgs_at(&self, id_per_um: f64, vds: f64) -> Result<f64> {
        let (j, t) = locate(&self.vds, vds, "vds").with_context(|| self.to_string())?;
        let column: Vec<f64> = (0..self.vgs.len())
            .map(|i| self.id[j][i] * (1.0 - t) + self.id[j + 1][i] * t)
            .collect();
        if !id_per_um.is_finite() || id_per_um < column[0] {
            bail!(
                "{self}: {id_per_um} A/um is below the current at the lowest vgs ({} A/um) at vds = {vds} V",
                column[0]
            );
        }
        for i in 0..column.len() - 1 {
            if column[i] <= id_per_um && id_per_um <= column[i + 1] {
                let span = column[i + 1] - column[i];
                let fraction = if span > 0.0 {
                    (id_per_um - column[i]) / span
                } else {
                    0.0
                };
                return Ok(self.vgs[i] + fraction * (self.vgs[i + 1] - self.vgs[i]));
            }
        }
        bail!(
            "{self}: {id_per_um} A/um is not reached below vgs = {} V at vds = {vds} V",
            self.vgs[self.vgs.len() - 1]
        )
    }

    /// Gate capacitance per um with the gate at 0 V or at the supply.
    pub fn cgg_per_um(&self, on: bool) -> f64 {
        if on {
            self.caps.cgg_on
        } else {
            self.caps.cgg_off
        }
    }

    /// Drain capacitance per um at half the supply, gate off or on.
    pub fn cdd_per_um(&self, on: bool) -> f64 {
        if on {
            self.caps.cdd_on
        } else {
            self.caps.cdd_off
        }
    }
}

/// Every table of one sweep, found by role, corner name and length.
#[derive(Debug, Clone, Default)]
pub struct Tables {
    pub tables: Vec<DeviceTable>,
}

impl Tables {
    pub fn get(&self, role: Role, corner: &str, l_um: f64) -> Result<&DeviceTable> {
        self.tables
            .iter()
            .find(|table| {
                table.role == role && table.corner == corner && (table.l_um - l_um).abs() < 1e-6
            })
            .ok_or_else(|| {
                anyhow!(
                    "no gm/ID table of {} at {corner} with l = {l_um} um",
                    role_name(role)
                )
            })
    }
}

/// Replaces every {{name}} in a deck template; a name left over or not used is an error.
pub(crate) fn fill(template: &str, values: &[(&str, String)]) -> Result<String> {
    let mut text = template.to_string();
    for (name, value) in values {
        let key = format!("{{{{{name}}}}}");
        if !text.contains(&key) {
            bail!("the deck template has no placeholder {key}");
        }
        text = text.replace(&key, value);
    }
    if let Some(start) = text.find("{{") {
        let rest = &text[start..];
        let end = rest.find("}}").map(|end| end + 2).unwrap_or(rest.len());
        bail!(
            "the deck template placeholder {} has no value",
            &rest[..end]
        );
    }
    Ok(text)
}

/// A number for a deck, to 1e-9 and without a unit.
pub(crate) fn number(value: f64) -> String {
    let rounded = (value * 1e9).round() / 1e9;
    if rounded == 0.0 {
        "0".to_string()
    } else {
        format!("{rounded}")
    }
}

/// Instance line of one test device. sky130 instances carry no diffusion unless
/// it is given, so each is drawn as a single finger with 0.29 um of diffusion
/// on either side of the gate, which keeps the junctions in Cdd.
pub(crate) fn device_line(
    kit: &Kit,
    inst: &str,
    nodes: [&str; 4],
    role: Role,
    w_um: f64,
    l_um: f64,
) -> String {
    let [d, g, s, b] = nodes;
    let mut line = kit.mos(inst, d, g, s, b, role, w_um, l_um);
    if kit.name.starts_with("sky130") {
        let area = crate::kit::format_um(w_um * 0.29);
        let perimeter = crate::kit::format_um(2.0 * (w_um + 0.29));
        line.push_str(&format!(
            " ad={area} as={area} pd={perimeter} ps={perimeter}"
        ));
    }
    line
}

/// Bias sources of a sweep. The source sits at 0 V for NMOS and at the top for
/// PMOS, and both sources count from the source terminal, so the swept values
/// are |VGS| and |VDS| for either type.
pub(crate) struct Bias {
    pub source_v: f64,
    pub gate_nodes: &'static str,
    pub vds_expr: &'static str,
}

pub(crate) fn bias(role: Role, top: f64) -> Bias {
    if is_pmos(role) {
        Bias {
            source_v: top,
            gate_nodes: "s g",
            vds_expr: "v(s) - v(d)",
        }
    } else {
        Bias {
            source_v: 0.0,
            gate_nodes: "g s",
            vds_expr: "v(d) - v(s)",
        }
    }
}

pub(crate) fn drain_nodes(role: Role, drain: &str) -> String {
    if is_pmos(role) {
        format!("s {drain}")
    } else {
        format!("{drain} s")
    }
}

pub(crate) fn model_text(kit: &Kit, process: Process, mismatch: bool) -> Result<String> {
    Ok(kit.model_lines(process, mismatch)?.join("\n"))
}

fn check_run_name(name: &str) -> Result<()> {
    if name.is_empty()
        || !name
            .chars()
            .all(|c| c.is_ascii_alphanumeric() || c == '_' || c == '-')
    {
        bail!("corner name '{name}' cannot name a run folder");
    }
    Ok(())
}

fn sweep_top(corners: &[CornerPoint], role: Role) -> Result<f64> {
    let top = corners
        .iter()
        .map(|corner| corner.supply(role))
        .fold(f64::NAN, f64::max);
    if !(top.is_finite() && top > 0.0) {
        bail!(
            "no positive supply for {} among the corners",
            role_name(role)
        );
    }
    Ok(top)
}

struct Planned {
    role: Role,
    corner: String,
    l_um: f64,
}

/// One sweep run per role, corner and length, all run together. Every table of
/// a role spans 0 V to the highest supply of its domain over the corners given.
pub fn sweep(
    kit: &Kit,
    runner: &Runner,
    corners: &[CornerPoint],
    roles: &[Role],
) -> Result<Tables> {
    if corners.is_empty() || roles.is_empty() {
        bail!("a gm/ID sweep needs at least one corner and one role");
    }
    let mut runs = Vec::new();
    let mut planned = Vec::new();
    for &role in roles {
        let top = sweep_top(corners, role)?;
        let device = kit.device(role);
        let vgs_points = (top / VGS_STEP_V).round().max(1.0);
        let vgs_step = top / vgs_points;
        let vds_step = top / VDS_STEPS as f64;
        let bias = bias(role, top);
        for corner in corners {
            check_run_name(&corner.name)?;
            let supply = corner.supply(role);
            for (index, factor) in LENGTH_FACTORS.iter().enumerate() {
                let l_um = kit.snap(device.l_min_um * factor);
                let deck = fill(
                    DECK,
                    &[
                        ("device", device.name.clone()),
                        ("corner", corner.name.clone()),
                        ("models", model_text(kit, corner.process, false)?),
                        ("temp", number(corner.temp_c)),
                        ("source", number(bias.source_v)),
                        ("gate_nodes", bias.gate_nodes.to_string()),
                        ("drain_nodes", drain_nodes(role, "d")),
                        (
                            "instance",
                            device_line(kit, "1", ["d", "g", "s", "s"], role, SWEEP_W_UM, l_um),
                        ),
                        // a quarter step past the top keeps the last point in the sweep
                        ("sweep_stop", number(top + 0.25 * vgs_step.min(vds_step))),
                        ("vgs_step", number(vgs_step)),
                        ("vds_step", number(vds_step)),
                        ("vds_expr", bias.vds_expr.to_string()),
                        ("vds_half", number(supply / 2.0)),
                        ("vgs_on", number(supply)),
                        ("frequency", number(AC_FREQUENCY_HZ)),
                    ],
                )?;
                runs.push(Run {
                    name: format!("gmid_{}_{}_l{}", role_name(role), corner.name, index + 1),
                    deck,
                    outputs: vec!["iv.txt".to_string()],
                });
                planned.push(Planned {
                    role,
                    corner: corner.name.clone(),
                    l_um,
                });
            }
        }
    }

    let outcomes = runner.run_all(runs)?;
    if outcomes.len() != planned.len() {
        bail!(
            "{} gm/ID runs were started but {} came back",
            planned.len(),
            outcomes.len()
        );
    }
    let mut tables = Tables::default();
    for (plan, outcome) in planned.iter().zip(&outcomes) {
        let table = table_of(plan, outcome)
            .with_context(|| format!("run {} ({})", outcome.name, outcome.folder.display()))?;
        tables.tables.push(table);
    }
    Ok(tables)
}

fn figure(outcome: &Outcome, name: &str) -> Result<f64> {
    outcome
        .values
        .get(name)
        .copied()
        .ok_or_else(|| anyhow!("the run printed no {name}"))
}

fn table_of(plan: &Planned, outcome: &Outcome) -> Result<DeviceTable> {
    let iv = outcome
        .tables
        .get("iv.txt")
        .ok_or_else(|| anyhow!("the run wrote no iv.txt"))?;
    let caps = Caps {
        cgg_off: figure(outcome, "cgg_off")? / SWEEP_W_UM,
        cgg_on: figure(outcome, "cgg_on")? / SWEEP_W_UM,
        cdd_off: figure(outcome, "cdd_off")? / SWEEP_W_UM,
        cdd_on: figure(outcome, "cdd_on")? / SWEEP_W_UM,
    };
    DeviceTable::from_sweep(plan.role, &plan.corner, SWEEP_W_UM, plan.l_um, iv, caps)
}

#[cfg(test)]
mod tests {
    use super::*;

    const CAPS: Caps = Caps {
        cgg_off: 1e-15,
        cgg_on: 2e-15,
        cdd_off: 0.5e-15,
        cdd_on: 0.8e-15,
    };

    fn axis(start: f64, stop: f64, points: usize) -> Vec<f64> {
        (0..points)
            .map(|i| start + (stop - start) * i as f64 / (points - 1) as f64)
            .collect()
    }

    fn made_up(law: impl Fn(f64, f64) -> f64) -> DeviceTable {
        let vgs = axis(0.0, 1.2, 121);
        let vds = axis(0.0, 1.2, 25);
        let id = vds
            .iter()
            .map(|&d| vgs.iter().map(|&g| law(g, d)).collect())
            .collect();
        DeviceTable::from_grid(Role::Nmos, "tt", 1.0, 0.13, vgs, vds, id, CAPS).unwrap()
    }

    // plane: id = 1e-6 * (2 vgs + 3 vds + 1), which bilinear interpolation holds exactly
    fn plane() -> DeviceTable {
        made_up(|g, d| 1e-6 * (2.0 * g + 3.0 * d + 1.0))
    }

    fn exponential() -> DeviceTable {
        made_up(|g, d| 1e-9 * (g / 0.04).exp() * (1.0 - (-d / 0.026).exp()))
    }

    fn square_law() -> DeviceTable {
        made_up(|g, d| {
            let overdrive = (g - 0.4).max(0.0);
            1e-4 * overdrive * overdrive * (1.0 + 0.1 * d)
        })
    }

    fn close(a: f64, b: f64, relative: f64) -> bool {
        (a - b).abs() <= relative * b.abs()
    }

    #[test]
    fn interpolation_inside() {
        let table = plane();
        let id = table.id_per_um(0.333, 0.777).unwrap();
        assert!(
            close(id, 1e-6 * (2.0 * 0.333 + 3.0 * 0.777 + 1.0), 1e-12),
            "{id}"
        );
        let gm = table.gm_per_um(0.505, 0.3).unwrap();
        assert!(close(gm, 2e-6, 1e-9), "{gm}");
        assert!(table.id_per_um(0.0, 0.0).is_ok());
        assert!(table.id_per_um(1.2, 1.2).is_ok());
    }

    #[test]
    fn just_past_each_edge_is_an_error() {
        let table = plane();
        for (vgs, vds) in [
            (-1e-6, 0.5),
            (1.2 + 1e-6, 0.5),
            (0.5, -1e-6),
            (0.5, 1.2 + 1e-6),
        ] {
            let err = table.id_per_um(vgs, vds).unwrap_err();
            assert!(format!("{err:#}").contains("outside the table"), "{err:#}");
            assert!(table.gm_per_um(vgs, vds).is_err());
            assert!(table.gm_over_id(vgs, vds).is_err());
        }
        assert!(table.vgs_at(3e-6, -1e-6).is_err());
        assert!(table.vgs_at(3e-6, 1.2 + 1e-6).is_err());
        assert!(table.id_per_um(f64::NAN, 0.5).is_err());
    }

    #[test]
    fn gm_over_id_of_an_exponential() {
        let table = exponential();
        for vgs in [0.2, 0.305, 0.6, 0.9] {
            let value = table.gm_over_id(vgs, 0.6).unwrap();
            assert!(close(value, 25.0, 0.01), "vgs {vgs}: {value}");
        }
        // at the ends the derivative is one-sided
        let edge = table.gm_over_id(1.2, 0.6).unwrap();
        assert!(close(edge, 25.0, 0.03), "{edge}");
    }

    #[test]
    fn gm_over_id_of_a_square_law() {
        let table = square_law();
        for vgs in [0.6, 0.75, 0.9, 1.1] {
            let value = table.gm_over_id(vgs, 1.0).unwrap();
            let expected = 2.0 / (vgs - 0.4);
            assert!(
                close(value, expected, 0.01),
                "vgs {vgs}: {value} against {expected}"
            );
        }
        let gm = table.gm_per_um(0.8, 1.0).unwrap();
        assert!(close(gm, 2e-4 * 0.4 * 1.1, 1e-6), "{gm}");
    }

    #[test]
    fn no_current_has_no_gm_over_id() {
        let table = square_law();
        assert!(table.gm_over_id(0.2, 1.0).is_err());
    }

    #[test]
    fn vgs_at_round_trip() {
        for table in [exponential(), square_law()] {
            for vgs in [0.45, 0.61, 0.87, 1.19] {
                let id = table.id_per_um(vgs, 0.9).unwrap();
                let back = table.vgs_at(id, 0.9).unwrap();
                assert!((back - vgs).abs() < 1e-9, "{vgs} -> {id} -> {back}");
            }
        }
    }

    #[test]
    fn vgs_at_out_of_range() {
        let table = square_law();
        let top = table.id_per_um(1.2, 0.9).unwrap();
        let err = table.vgs_at(top * 1.0001, 0.9).unwrap_err();
        assert!(format!("{err:#}").contains("not reached"), "{err:#}");
        assert!(table.vgs_at(top, 0.9).is_ok());
        let low = exponential();
        let bottom = low.id_per_um(0.0, 0.9).unwrap();
        assert!(low.vgs_at(bottom * 0.999, 0.9).is_err());
        assert!(low.vgs_at(f64::NAN, 0.9).is_err());
    }

    #[test]
    fn capacitance_accessors() {
        let table = plane();
        assert_eq!(table.cgg_per_um(true), 2e-15);
        assert_eq!(table.cgg_per_um(false), 1e-15);
        assert_eq!(table.cdd_per_um(true), 0.8e-15);
        assert_eq!(table.cdd_per_um(false), 0.5e-15);
        let mut caps = CAPS;
        caps.cdd_on = 0.0;
        let err = DeviceTable::from_grid(
            Role::Nmos,
            "tt",
            1.0,
            0.13,
            axis(0.0, 1.0, 5),
            axis(0.0, 1.0, 3),
            vec![vec![0.0; 5]; 3],
            caps,
        )
        .unwrap_err();
        assert!(err.to_string().contains("cdd_on"), "{err}");
    }

    fn sweep_table(vgs: &[f64], vds: &[f64], law: impl Fn(f64, f64) -> f64) -> Table {
        let mut rows = Vec::new();
        for &d in vds {
            for &g in vgs {
                rows.push(vec![g, d, law(g, d)]);
            }
        }
        Table {
            columns: vec!["v-sweep".into(), "vds_abs".into(), "id".into()],
            rows,
        }
    }

    #[test]
    fn sweep_table_is_read_per_um() {
        let vgs = axis(0.0, 1.0, 11);
        let vds = axis(0.0, 1.0, 4);
        let table = sweep_table(&vgs, &vds, |g, d| 3e-6 * (g + d));
        let device =
            DeviceTable::from_sweep(Role::Pmos, "ff_hot", 3.0, 0.15, &table, CAPS).unwrap();
        assert_eq!(device.vds.len(), 4);
        assert_eq!(device.vgs.len(), 11);
        let id = device.id_per_um(0.5, 1.0 / 3.0).unwrap();
        assert!(close(id, 1e-6 * (0.5 + 1.0 / 3.0), 1e-9), "{id}");
    }

    #[test]
    fn garbled_sweep_tables_fail() {
        let vgs = axis(0.0, 1.0, 11);
        let vds = axis(0.0, 1.0, 4);
        let good = sweep_table(&vgs, &vds, |g, d| 1e-6 * (g + d));

        let mut short = good.clone();
        short.rows.pop();
        assert!(DeviceTable::from_sweep(Role::Nmos, "tt", 3.0, 0.15, &short, CAPS).is_err());

        let mut short_row = good.clone();
        short_row.rows[5].pop();
        assert!(DeviceTable::from_sweep(Role::Nmos, "tt", 3.0, 0.15, &short_row, CAPS).is_err());

        let mut not_a_number = good.clone();
        not_a_number.rows[7][2] = f64::NAN;
        assert!(DeviceTable::from_sweep(Role::Nmos, "tt", 3.0, 0.15, &not_a_number, CAPS).is_err());

        let mut shifted = good.clone();
        shifted.rows[13][0] += 0.001;
        assert!(DeviceTable::from_sweep(Role::Nmos, "tt", 3.0, 0.15, &shifted, CAPS).is_err());

        let mut moving_vds = good.clone();
        moving_vds.rows[3][1] += 0.01;
        assert!(DeviceTable::from_sweep(Role::Nmos, "tt", 3.0, 0.15, &moving_vds, CAPS).is_err());

        let mut renamed = good.clone();
        renamed.columns[2] = "i(vds)".into();
        let err = DeviceTable::from_sweep(Role::Nmos, "tt", 3.0, 0.15, &renamed, CAPS).unwrap_err();
        assert!(err.to_string().contains("no column id"), "{err}");

        let one_vds = sweep_table(&vgs, &[0.5], |g, d| 1e-6 * (g + d));
        assert!(DeviceTable::from_sweep(Role::Nmos, "tt", 3.0, 0.15, &one_vds, CAPS).is_err());

        let empty = Table {
            columns: good.columns.clone(),
            rows: Vec::new(),
        };
        assert!(DeviceTable::from_sweep(Role::Nmos, "tt", 3.0, 0.15, &empty, CAPS).is_err());
    }

    #[test]
    fn uneven_vgs_steps_fail() {
        let mut vgs = axis(0.0, 1.0, 11);
        vgs[4] += 0.002;
        let err = DeviceTable::from_grid(
            Role::Nmos,
            "tt",
            1.0,
            0.13,
            vgs,
            axis(0.0, 1.0, 3),
            vec![vec![1e-6; 11]; 3],
            CAPS,
        )
        .unwrap_err();
        assert!(err.to_string().contains("not even"), "{err}");
    }

    #[test]
    fn tables_are_found_by_role_corner_and_length() {
        let mut tables = Tables::default();
        let mut first = plane();
        first.corner = "ss_cold".into();
        let mut second = plane();
        second.l_um = 0.26;
        tables.tables.push(first);
        tables.tables.push(second);
        assert_eq!(tables.get(Role::Nmos, "ss_cold", 0.13).unwrap().l_um, 0.13);
        assert_eq!(tables.get(Role::Nmos, "tt", 0.26).unwrap().corner, "tt");
        assert!(tables.get(Role::Nmos, "tt", 0.13).is_err());
        assert!(tables.get(Role::Pmos, "ss_cold", 0.13).is_err());
    }

    #[test]
    fn templates_are_filled_completely() {
        assert_eq!(fill("a {{x}} b", &[("x", "1".into())]).unwrap(), "a 1 b");
        assert!(fill("a {{x}} {{y}}", &[("x", "1".into())]).is_err());
        assert!(fill("a {{x}}", &[("x", "1".into()), ("z", "2".into())]).is_err());
    }

    fn case(name: &str) -> std::path::PathBuf {
        std::path::PathBuf::from(env!("CARGO_MANIFEST_DIR"))
            .join("tests/cases/gmid")
            .join(name)
    }

    #[test]
    fn recorded_sweep_is_read() {
        let table = crate::ngspice::read_table(&case("iv_sg13_lv_nmos.txt")).unwrap();
        let device = DeviceTable::from_sweep(Role::Nmos, "tt", 3.0, 0.13, &table, CAPS).unwrap();
        assert_eq!((device.vgs.len(), device.vds.len()), (13, 3));
        let id = device.id_per_um(1.2, 1.2).unwrap();
        assert!(id > 1e-4 && id < 1e-3, "{id}");
    }

    #[test]
    fn short_or_garbled_recorded_sweeps_fail() {
        let short = crate::ngspice::read_table(&case("iv_short.txt")).unwrap();
        let err = DeviceTable::from_sweep(Role::Nmos, "tt", 3.0, 0.13, &short, CAPS).unwrap_err();
        assert!(err.to_string().contains("not a grid"), "{err}");
        assert!(crate::ngspice::read_table(&case("iv_garbled.txt")).is_err());
        assert!(crate::ngspice::read_table(&case("iv_missing.txt")).is_err());
    }

    #[test]
    fn sweep_with_ngspice() {
        let root = std::path::PathBuf::from(env!("CARGO_MANIFEST_DIR"));
        let kit = Kit::load(&root, "ihp-sg13g2").expect("this test needs PDK_ROOT");
        let folder = std::env::temp_dir().join(format!("kitlock-gmid-{}", std::process::id()));
        let runner = Runner::new(folder.clone(), 1, kit.spiceinit()).unwrap();
        let tt = CornerPoint {
            name: "tt".into(),
            process: Process::Tt,
            temp_c: 27.0,
            vdd_v: 1.2,
            vddh_v: 3.3,
        };
        let tables = sweep(&kit, &runner, &[tt], &[Role::Nmos]).unwrap();
        std::fs::remove_dir_all(&folder).unwrap();

        assert_eq!(tables.tables.len(), LENGTH_FACTORS.len());
        let table = tables.get(Role::Nmos, "tt", 0.13).unwrap();
        assert_eq!(table.vgs.len(), 121);
        assert_eq!(table.vds.len(), VDS_STEPS + 1);
        let id = table.id_per_um(1.2, 1.2).unwrap();
        assert!(id > 1e-4 && id < 1e-3, "{id} A/um");
        let weak = table.gm_over_id(0.2, 0.6).unwrap();
        assert!(weak > 15.0 && weak < 40.0, "{weak}");
        assert!(table.cgg_per_um(true) > table.cgg_per_um(false));
        assert!(table.cgg_per_um(true) < 1e-14, "{}", table.cgg_per_um(true));
        assert!(tables.get(Role::Nmos, "tt", 0.26).is_ok());
    }

    #[test]
    fn sweep_top_takes_the_highest_supply() {
        let corner = |name: &str, vdd_v: f64, vddh_v: f64| CornerPoint {
            name: name.into(),
            process: Process::Tt,
            temp_c: 27.0,
            vdd_v,
            vddh_v,
        };
        let low = corner("ss_cold", 1.08, 2.97);
        let high = corner("ff_hot", 1.32, 3.63);
        for corners in [[low.clone(), high.clone()], [high.clone(), low.clone()]] {
            assert_eq!(sweep_top(&corners, Role::Nmos).unwrap(), 1.32);
            assert_eq!(sweep_top(&corners, Role::PmosThick).unwrap(), 3.63);
        }
        assert!(sweep_top(&[corner("dead", 0.0, 0.0)], Role::Nmos).is_err());
    }
}
