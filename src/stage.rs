use std::fmt::Write as _;

use anyhow::{bail, Context, Result};

use crate::gmid::{CornerPoint, DeviceTable, Tables};
use crate::kit::{format_um, CodeLoad, Kit, Passives, Role};
use crate::ngspice::Outcome;

/// Cells of the short line that the stage decks simulate, and the stages between the two cells timed.
pub const LINE_CELLS: usize = 12;
pub const FIRST_TIMED: usize = 3;
pub const LAST_TIMED: usize = 10;
/// the mismatch decks run a longer line without the tap loads, for more stage delays a sample
pub const MISMATCH_CELLS: usize = 24;
pub const MISMATCH_LAST_TIMED: usize = 22;
/// largest step of the transients; the crossings are interpolated between steps
const STEP_PS: f64 = 20.0;
const PULSE_WIDTH_NS: f64 = 2.0;
/// slowest stage the transient leaves room for
const SLOWEST_STAGE_NS: f64 = 0.35;

/// Device sizes of one line cell, in um.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Sizes {
    pub wp: f64,
    pub wn: f64,
    pub wc: f64,
    pub l: f64,
    pub driver_wp: f64,
    pub driver_wn: f64,
    pub driver_ln: f64,
}

/// What hangs on every tap and code node.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Loads {
    pub pair_l_um: f64,
    pub series_l_um: f64,
    pub code: CodeLoad,
}

/// Stage delay, tap transitions and charge drawn from vctrl at one vctrl.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Timing {
    pub vctrl_v: f64,
    pub delay_ps: f64,
    pub rise_ps: f64,
    pub fall_ps: f64,
    pub charge_fc: f64,
}

fn figure(outcome: &Outcome, name: &str) -> Result<f64> {
    outcome
        .values
        .get(name)
        .copied()
        .with_context(|| format!("run {} printed no {name}", outcome.name))
}

/// Cell, driver and code-load subcircuits and the line itself, on vctrl from a source of {vc}.
/// The line of `cells` cells; the tap drivers drive the pairs and code loads only where `loaded`.
fn netlist(
    kit: &Kit,
    sizes: &Sizes,
    loads: &Loads,
    vdd: f64,
    cells: usize,
    loaded: bool,
) -> String {
    let n = Role::Nmos;
    let p = Role::Pmos;
    let (input, second) = (&loads.code.input, &loads.code.second);
    let mut text = String::new();
    let lines = [
        ".subckt stage inp inn outp outn vctrl vss".to_string(),
        kit.mos("p1", "outp", "inp", "vctrl", "vctrl", p, sizes.wp, sizes.l),
        kit.mos("n1", "outp", "inp", "vss", "vss", n, sizes.wn, sizes.l),
        kit.mos("p2", "outn", "inn", "vctrl", "vctrl", p, sizes.wp, sizes.l),
        kit.mos("n2", "outn", "inn", "vss", "vss", n, sizes.wn, sizes.l),
        kit.mos("c1", "outp", "outn", "vss", "vss", n, sizes.wc, sizes.l),
        kit.mos("c2", "outn", "outp", "vss", "vss", n, sizes.wc, sizes.l),
        ".ends".to_string(),
        ".subckt tapdrv in out vctrl vss".to_string(),
        kit.mos(
            "p",
            "out",
            "in",
            "vctrl",
            "vctrl",
            p,
            sizes.driver_wp,
            sizes.l,
        ),
        kit.mos(
            "n",
            "out",
            "in",
            "vss",
            "vss",
            n,
            sizes.driver_wn,
            sizes.driver_ln,
        ),
        ".ends".to_string(),
        ".subckt dcell inp inn outp outn tap vctrl vss".to_string(),
        "xs inp inn outp outn vctrl vss stage".to_string(),
        "xt outp tap vctrl vss tapdrv".to_string(),
        "xd outn tapn vctrl vss tapdrv".to_string(),
        ".ends".to_string(),
        "* shifter input: the inverter on the code node and the inverter it drives".to_string(),
        ".subckt codeload in vctrl vss".to_string(),
        kit.mos(
            "p1",
            "a",
            "in",
            "vctrl",
            "vctrl",
            p,
            input.wp_um,
            input.lp_um,
        ),
        kit.mos("n1", "a", "in", "vss", "vss", n, input.wn_um, input.ln_um),
        kit.mos(
            "p2",
            "b",
            "a",
            "vctrl",
            "vctrl",
            p,
            second.wp_um,
            second.lp_um,
        ),
        kit.mos("n2", "b", "a", "vss", "vss", n, second.wn_um, second.ln_um),
        ".ends".to_string(),
        String::new(),
        format!("vdd vdd 0 {vdd}"),
        "vctrl vctrl 0 {vc}".to_string(),
        format!("vinp c0p 0 pulse(0 {{vc}} 0.1n 60p 60p {PULSE_WIDTH_NS}n 100n)"),
        format!("vinn c0n 0 pulse({{vc}} 0 0.1n 60p 60p {PULSE_WIDTH_NS}n 100n)"),
    ];
    for line in lines {
        text.push_str(&line);
        text.push('\n');
    }
    for cell in 1..=cells {
        let inputs = if cell == 1 {
            "c0p c0n".to_string()
        } else {
            format!("o{0}n o{0}p", cell - 1)
        };
        writeln!(
            text,
            "x{cell} {inputs} o{cell}p o{cell}n t{cell} vctrl 0 dcell"
        )
        .unwrap();
    }
    if !loaded {
        return text;
    }

    // the drawn line's wiring on taps and code nodes
    let wiring = &loads.code.wiring;
    for cell in 1..cells {
        text.push_str(&kit.resistor(
            &format!("ra{cell}"),
            &format!("t{cell}"),
            &format!("m{cell}"),
            "0",
            loads.pair_l_um,
        ));
        text.push('\n');
        text.push_str(&kit.resistor(
            &format!("rb{cell}"),
            &format!("m{cell}"),
            &format!("t{}", cell + 1),
            "0",
            loads.pair_l_um,
        ));
        text.push('\n');
        writeln!(text, "xlm{cell} m{cell} vctrl 0 codeload").unwrap();
        writeln!(text, "cwm{cell} m{cell} 0 {}f", wiring.odd_ff).unwrap();
    }
    for cell in 1..=cells {
        writeln!(text, "cwt{cell} t{cell} 0 {}f", wiring.tap_ff).unwrap();
    }
    for cell in 2..cells {
        text.push_str(&kit.resistor(
            &format!("rs{cell}"),
            &format!("t{cell}"),
            &format!("e{cell}"),
            "0",
            loads.series_l_um,
        ));
        text.push('\n');
        writeln!(text, "xle{cell} e{cell} vctrl 0 codeload").unwrap();
        writeln!(text, "cwe{cell} e{cell} 0 {}f", wiring.even_ff).unwrap();
    }
    text
}

fn stop_ns(cells: usize) -> f64 {
    0.1 + PULSE_WIDTH_NS + (cells as f64 + 2.0) * SLOWEST_STAGE_NS
}

/// A deck that runs the loaded line at each vctrl and prints delay_K, rise_K, fall_K and
/// charge_K (fC a cell and period) for the K-th vctrl.
pub fn timing_deck(
    kit: &Kit,
    sizes: &Sizes,
    loads: &Loads,
    corner: &CornerPoint,
    vctrls: &[f64],
    title: &str,
) -> Result<String> {
    if vctrls.is_empty() {
        bail!("a timing deck needs at least one vctrl");
    }
    let mut deck = format!("* {title}: loaded line at {}\n", corner.name);
    deck.push_str(
        &kit.circuit_lines(corner.process, Passives::Typical)?
            .join("\n"),
    );
    writeln!(deck, "\n.temp {}\n.param vc={}", corner.temp_c, vctrls[0]).unwrap();
    deck.push_str(&netlist(kit, sizes, loads, corner.vdd_v, LINE_CELLS, true));
    deck.push_str(".control\n");
    let (first, last, middle) = (FIRST_TIMED, LAST_TIMED, (FIRST_TIMED + LAST_TIMED) / 2);
    let stop = stop_ns(LINE_CELLS);
    for &vctrl in vctrls {
        let half = vctrl / 2.0;
        let (low, high) = (0.1 * vctrl, 0.9 * vctrl);
        write!(
            deck,
            "alterparam vc={vctrl}\nreset\ntran {STEP_PS}p {stop}n\n\
             meas tran ta when v(o{first}p)={half} rise=1\n\
             meas tran tb when v(o{last}p)={half} rise=1\n\
             meas tran tc when v(o{first}p)={half} fall=1\n\
             meas tran td when v(o{last}p)={half} fall=1\n\
             meas tran r10 when v(t{middle})={low} rise=1\n\
             meas tran r90 when v(t{middle})={high} rise=1\n\
             meas tran f90 when v(t{middle})={high} fall=1\n\
             meas tran f10 when v(t{middle})={low} fall=1\n\
             meas tran q integ i(vctrl) from=0 to={stop}n\n\
             let delay = (tb - ta + td - tc) / {} * 1e12\n\
             let rise = (r90 - r10) * 1e12\n\
             let fall = (f10 - f90) * 1e12\n\
             let charge = -q / {LINE_CELLS} * 1e15\n",
            2 * (last - first)
        )
        .unwrap();
    }
    deck.push_str("setplot new\n");
    let mut names = Vec::new();
    for index in 0..vctrls.len() {
        for name in ["delay", "rise", "fall", "charge"] {
            writeln!(deck, "let {name}_{index} = tran{}.{name}", index + 1).unwrap();
            names.push(format!("{name}_{index}"));
        }
    }
    deck.push_str(&closing(&names));
    Ok(deck)
}

/// The end of a deck's control script: the figures between the markers the runner reads.
fn closing(names: &[String]) -> String {
    format!(
        "echo kitlock-begin\nprint {}\necho kitlock-end\n.endc\n.end\n",
        names.join(" ")
    )
}

/// Timing figures of a timing deck's run, one a vctrl.
pub fn read_timing(outcome: &Outcome, vctrls: &[f64]) -> Result<Vec<Timing>> {
    vctrls
        .iter()
        .enumerate()
        .map(|(index, &vctrl_v)| {
            let timing = Timing {
                vctrl_v,
                delay_ps: figure(outcome, &format!("delay_{index}"))?,
                rise_ps: figure(outcome, &format!("rise_{index}"))?,
                fall_ps: figure(outcome, &format!("fall_{index}"))?,
                charge_fc: figure(outcome, &format!("charge_{index}"))?,
            };
            let all = [
                timing.delay_ps,
                timing.rise_ps,
                timing.fall_ps,
                timing.charge_fc,
            ];
            if all.iter().any(|value| !value.is_finite() || *value <= 0.0) {
                bail!(
                    "run {} at vctrl {vctrl_v} V gave a figure that is not positive: {timing:?}",
                    outcome.name
                );
            }
            Ok(timing)
        })
        .collect()
}

/// A deck with the kit's mismatch models that prints the crossings of every cell output on both
/// input edges, fall_K and rise_K for cell K from FIRST_TIMED to MISMATCH_LAST_TIMED, in ps. The
/// transient leaves twice `stage_ps` a cell after the second edge.
pub fn mismatch_deck(
    kit: &Kit,
    sizes: &Sizes,
    loads: &Loads,
    corner: &CornerPoint,
    vctrl: f64,
    stage_ps: f64,
    seed: u64,
) -> Result<String> {
    let mut deck = format!("* stage mismatch sample {seed} at {}\n", corner.name);
    deck.push_str(&kit.model_lines(corner.process, true)?.join("\n"));
    if !kit.models.passives.in_mos {
        deck.push('\n');
        deck.push_str(&kit.passive_lines(Passives::Typical).join("\n"));
    }
    writeln!(
        deck,
        "\n.option seed={seed}\n.temp {}\n.param vc={vctrl}",
        corner.temp_c
    )
    .unwrap();
    deck.push_str(&netlist(
        kit,
        sizes,
        loads,
        corner.vdd_v,
        MISMATCH_CELLS,
        false,
    ));
    let stop_ns = 0.1 + PULSE_WIDTH_NS + (MISMATCH_CELLS as f64 + 2.0) * 2.0 * stage_ps * 1e-3;
    writeln!(deck, ".control\ntran {STEP_PS}p {stop_ns}n").unwrap();
    let mut names = Vec::new();
    for cell in FIRST_TIMED..=MISMATCH_LAST_TIMED {
        for edge in ["fall", "rise"] {
            writeln!(
                deck,
                "meas tran {edge}{cell} when v(o{cell}p)={} {edge}=1\nlet {edge}_{cell} = {edge}{cell} * 1e12",
                vctrl / 2.0
            )
            .unwrap();
            names.push(format!("{edge}_{cell}"));
        }
    }
    deck.push_str(&closing(&names));
    Ok(deck)
}

/// Stage delays of one mismatch sample on each edge (falling, rising), from the crossings of
/// successive cell outputs, which the crossover wiring puts one stage apart.
pub fn read_stage_delays(outcome: &Outcome) -> Result<[Vec<f64>; 2]> {
    let edge = |name: &str| -> Result<Vec<f64>> {
        let crossings: Vec<f64> = (FIRST_TIMED..=MISMATCH_LAST_TIMED)
            .map(|cell| figure(outcome, &format!("{name}_{cell}")))
            .collect::<Result<_>>()?;
        let delays: Vec<f64> = crossings.windows(2).map(|pair| pair[1] - pair[0]).collect();
        if delays
            .iter()
            .any(|delay| !delay.is_finite() || *delay <= 0.0)
        {
            bail!(
                "run {} gave {name} crossings out of order: {crossings:?}",
                outcome.name
            );
        }
        Ok(delays)
    };
    Ok([edge("fall")?, edge("rise")?])
}

/// Device figures that the stage model needs at one corner and vctrl.
struct Devices<'a> {
    n: &'a DeviceTable,
    p: &'a DeviceTable,
    driver_n: &'a DeviceTable,
}

fn average_gate(table: &DeviceTable) -> f64 {
    0.5 * (table.caps.cgg_off + table.caps.cgg_on)
}

fn average_drain(table: &DeviceTable) -> f64 {
    0.5 * (table.caps.cdd_off + table.caps.cdd_on)
}

/// Mean gate capacitance per um at a length between two swept lengths, linear in the length.
pub fn gate_at(tables: &Tables, role: Role, corner: &str, l_um: f64) -> Result<f64> {
    let mut swept: Vec<&DeviceTable> = tables
        .tables
        .iter()
        .filter(|table| table.role == role && table.corner == corner)
        .collect();
    swept.sort_by(|a, b| a.l_um.total_cmp(&b.l_um));
    let (Some(shortest), Some(longest)) = (swept.first(), swept.last()) else {
        bail!(
            "no gm/ID table of {} at {corner}",
            crate::gmid::role_name(role)
        );
    };
    if !(l_um >= shortest.l_um - 1e-6 && l_um <= longest.l_um + 1e-6) {
        bail!(
            "l = {l_um} um lies outside the gm/ID tables of {} at {corner} ({} to {} um)",
            crate::gmid::role_name(role),
            shortest.l_um,
            longest.l_um
        );
    }
    for pair in swept.windows(2) {
        let (short, long) = (pair[0], pair[1]);
        if l_um <= long.l_um + 1e-6 && long.l_um - short.l_um > 1e-6 {
            let fraction = ((l_um - short.l_um) / (long.l_um - short.l_um)).clamp(0.0, 1.0);
            let (low, high) = (average_gate(short), average_gate(long));
            return Ok(low + fraction * (high - low));
        }
    }
    Ok(average_gate(shortest))
}

/// Effective switching current per um: the mean of the current at full gate and half drain
/// voltage and at half gate and full drain voltage.
fn effective(table: &DeviceTable, vctrl: f64) -> Result<f64> {
    Ok(0.5 * (table.id_per_um(vctrl, vctrl / 2.0)? + table.id_per_um(vctrl / 2.0, vctrl)?))
}

/// Relative change of the effective current for a gate voltage step: the gm of its two bias
/// points over their current.
fn effective_gm_over_id(table: &DeviceTable, vctrl: f64) -> Result<f64> {
    let half = vctrl / 2.0;
    let gm = table.gm_per_um(vctrl, half)? + table.gm_per_um(half, vctrl)?;
    let current = table.id_per_um(vctrl, half)? + table.id_per_um(half, vctrl)?;
    Ok(gm / current)
}

/// Terms of the stage model at one operating point, from the device tables alone.
#[derive(Debug, Clone, Copy)]
pub struct Terms {
    /// output node capacitance, F
    pub node_f: f64,
    /// tap and code node capacitance on one driver, F
    pub tap_f: f64,
    /// effective currents of pull-up, pull-down, cross pair and driver, A
    pub pull_up_a: f64,
    pub pull_down_a: f64,
    pub cross_a: f64,
    pub driver_up_a: f64,
    pub driver_down_a: f64,
    /// gm / I of pull-up, pull-down and cross devices at their switching bias, 1/V
    pub gm_id_up: f64,
    pub gm_id_down: f64,
    pub gm_id_cross: f64,
}

impl Terms {
    pub fn at(
        tables: &Tables,
        corner: &str,
        sizes: &Sizes,
        loads: &Loads,
        vctrl: f64,
    ) -> Result<Terms> {
        let devices = Devices {
            n: tables.get(Role::Nmos, corner, sizes.l)?,
            p: tables.get(Role::Pmos, corner, sizes.l)?,
            driver_n: tables.get(Role::Nmos, corner, sizes.driver_ln)?,
        };
        let (n, p) = (devices.n, devices.p);
        let gate_n = average_gate(n);
        let gate_p = average_gate(p);
        let node_f = gate_p * sizes.wp
            + gate_n * (sizes.wn + sizes.wc)
            + average_drain(p) * sizes.wp
            + average_drain(n) * (sizes.wn + sizes.wc)
            + gate_p * sizes.driver_wp
            + average_gate(devices.driver_n) * sizes.driver_wn;
        let input = &loads.code.input;
        let wiring = &loads.code.wiring;
        let code_f = gate_at(tables, Role::Pmos, corner, input.lp_um)? * input.wp_um
            + gate_at(tables, Role::Nmos, corner, input.ln_um)? * input.wn_um
            + 0.5 * (wiring.even_ff + wiring.odd_ff) * 1e-15;
        let tap_f = average_drain(p) * sizes.driver_wp
            + average_drain(devices.driver_n) * sizes.driver_wn
            + wiring.tap_ff * 1e-15
            + 2.0 * code_f;
        Ok(Terms {
            node_f,
            tap_f,
            pull_up_a: effective(p, vctrl)? * sizes.wp,
            pull_down_a: effective(n, vctrl)? * sizes.wn,
            cross_a: effective(n, vctrl)? * sizes.wc,
            driver_up_a: effective(p, vctrl)? * sizes.driver_wp,
            driver_down_a: effective(devices.driver_n, vctrl)? * sizes.driver_wn,
            gm_id_up: effective_gm_over_id(p, vctrl)?,
            gm_id_down: effective_gm_over_id(n, vctrl)?,
            gm_id_cross: effective_gm_over_id(n, vctrl)?,
        })
    }

    fn delay_features(&self, vctrl: f64) -> [f64; 3] {
        let charge = self.node_f * vctrl / 2.0 * 1e12;
        [
            charge / self.pull_up_a,
            charge / self.pull_down_a,
            charge * self.cross_a / (self.pull_up_a * self.pull_up_a),
        ]
    }

    fn charge_features(&self, vctrl: f64, delay_ps: f64) -> [f64; 4] {
        let seconds = delay_ps * 1e-12;
        [
            2.0 * self.node_f * vctrl * 1e15,
            self.cross_a * seconds * 1e15,
            self.pull_up_a * seconds * 1e15,
            2.0 * self.tap_f * vctrl * 1e15,
        ]
    }
}

/// Fitted coefficients of the stage model: delay from the node charge over the pull-up,
/// pull-down and the fight of the cross pair against the pull-up; tap edges from the driver
/// currents; charge from the node charges and the crossover currents.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Model {
    pub delay: [f64; 3],
    pub rise: [f64; 2],
    pub fall: [f64; 2],
    pub charge: [f64; 4],
    /// largest and least ratio of model to simulation over the calibration points
    pub delay_fit: (f64, f64),
    pub edge_fit: (f64, f64),
    pub charge_fit: (f64, f64),
    pub points: usize,
}

/// One calibration point: the model's terms and what the loaded line gave.
#[derive(Debug, Clone, Copy)]
pub struct Point {
    pub terms: Terms,
    pub timing: Timing,
}

impl Model {
    pub fn fit(points: &[Point]) -> Result<Model> {
        if points.len() < 6 {
            bail!(
                "the stage model needs at least 6 calibration points, not {}",
                points.len()
            );
        }
        let delay_rows: Vec<(Vec<f64>, f64)> = points
            .iter()
            .map(|point| {
                (
                    point.terms.delay_features(point.timing.vctrl_v).to_vec(),
                    point.timing.delay_ps,
                )
            })
            .collect();
        let delay = least_squares(&delay_rows)?;
        // the pairs tie each tap to its neighbours, which switch a stage delay apart
        let rise_rows: Vec<(Vec<f64>, f64)> = points
            .iter()
            .map(|point| {
                (
                    vec![
                        edge_feature(&point.terms, point.timing.vctrl_v, point.terms.driver_up_a),
                        point.timing.delay_ps,
                    ],
                    point.timing.rise_ps,
                )
            })
            .collect();
        let fall_rows: Vec<(Vec<f64>, f64)> = points
            .iter()
            .map(|point| {
                (
                    vec![
                        edge_feature(
                            &point.terms,
                            point.timing.vctrl_v,
                            point.terms.driver_down_a,
                        ),
                        point.timing.delay_ps,
                    ],
                    point.timing.fall_ps,
                )
            })
            .collect();
        let rise = least_squares(&rise_rows)?;
        let fall = least_squares(&fall_rows)?;
        let charge_rows: Vec<(Vec<f64>, f64)> = points
            .iter()
            .map(|point| {
                (
                    point
                        .terms
                        .charge_features(point.timing.vctrl_v, point.timing.delay_ps)
                        .to_vec(),
                    point.timing.charge_fc,
                )
            })
            .collect();
        let charge = least_squares(&charge_rows)?;
        let mut model = Model {
            delay: [delay[0], delay[1], delay[2]],
            rise: [rise[0], rise[1]],
            fall: [fall[0], fall[1]],
            charge: [charge[0], charge[1], charge[2], charge[3]],
            delay_fit: (0.0, 0.0),
            edge_fit: (0.0, 0.0),
            charge_fit: (0.0, 0.0),
            points: points.len(),
        };
        let ratios = |values: Vec<f64>| {
            values
                .iter()
                .fold((f64::INFINITY, f64::NEG_INFINITY), |(low, high), value| {
                    (low.min(*value), high.max(*value))
                })
        };
        model.delay_fit = ratios(
            points
                .iter()
                .map(|point| {
                    model.delay_ps(&point.terms, point.timing.vctrl_v) / point.timing.delay_ps
                })
                .collect(),
        );
        model.edge_fit = ratios(
            points
                .iter()
                .flat_map(|point| {
                    let (rise, fall) = model.edges_ps(&point.terms, point.timing.vctrl_v);
                    [rise / point.timing.rise_ps, fall / point.timing.fall_ps]
                })
                .collect(),
        );
        model.charge_fit = ratios(
            points
                .iter()
                .map(|point| {
                    model.charge_fc(&point.terms, point.timing.vctrl_v, point.timing.delay_ps)
                        / point.timing.charge_fc
                })
                .collect(),
        );
        if model.delay_fit.0 <= 0.0 || !model.delay_fit.1.is_finite() {
            bail!(
                "the stage model fit gives no positive delay at every calibration point: {model:?}"
            );
        }
        Ok(model)
    }

    /// Schematic stage delay in ps.
    pub fn delay_ps(&self, terms: &Terms, vctrl: f64) -> f64 {
        dot(&self.delay, &terms.delay_features(vctrl))
    }

    /// Tap driver 10 to 90 % rise and fall, ps.
    pub fn edges_ps(&self, terms: &Terms, vctrl: f64) -> (f64, f64) {
        let delay = self.delay_ps(terms, vctrl);
        (
            dot(
                &self.rise,
                &[edge_feature(terms, vctrl, terms.driver_up_a), delay],
            ),
            dot(
                &self.fall,
                &[edge_feature(terms, vctrl, terms.driver_down_a), delay],
            ),
        )
    }

    /// Charge a cell draws from vctrl in one period, fC.
    pub fn charge_fc(&self, terms: &Terms, vctrl: f64, delay_ps: f64) -> f64 {
        dot(&self.charge, &terms.charge_features(vctrl, delay_ps))
    }
}

fn edge_feature(terms: &Terms, vctrl: f64, current: f64) -> f64 {
    terms.tap_f * vctrl / current * 1e12
}

fn dot(a: &[f64], b: &[f64]) -> f64 {
    a.iter().zip(b).map(|(x, y)| x * y).sum()
}

/// Least squares of relative error: each row (features, value) is divided by its value.
pub fn least_squares(rows: &[(Vec<f64>, f64)]) -> Result<Vec<f64>> {
    let width = rows.first().map(|row| row.0.len()).unwrap_or(0);
    if width == 0 || rows.len() < width {
        bail!("{} rows can't fit {width} coefficients", rows.len());
    }
    let mut normal = vec![vec![0.0; width + 1]; width];
    for (features, value) in rows {
        if features.len() != width
            || !value.is_finite()
            || *value <= 0.0
            || features.iter().any(|f| !f.is_finite())
        {
            bail!("a calibration row can't be used: {features:?} for {value}");
        }
        let scaled: Vec<f64> = features.iter().map(|f| f / value).collect();
        for i in 0..width {
            for j in 0..width {
                normal[i][j] += scaled[i] * scaled[j];
            }
            normal[i][width] += scaled[i];
        }
    }
    solve(normal)
}

fn solve(mut matrix: Vec<Vec<f64>>) -> Result<Vec<f64>> {
    let size = matrix.len();
    for column in 0..size {
        let pivot = (column..size)
            .max_by(|&a, &b| matrix[a][column].abs().total_cmp(&matrix[b][column].abs()))
            .unwrap();
        if matrix[pivot][column].abs() < 1e-300 {
            bail!("the calibration points do not determine the model (singular fit)");
        }
        matrix.swap(column, pivot);
        let pivot_row = matrix[column].clone();
        for (row, values) in matrix.iter_mut().enumerate() {
            if row != column {
                let factor = values[column] / pivot_row[column];
                for (value, pivot_value) in values.iter_mut().zip(&pivot_row).skip(column) {
                    *value -= factor * pivot_value;
                }
            }
        }
    }
    Ok((0..size)
        .map(|row| matrix[row][size] / matrix[row][row])
        .collect())
}

/// Sizes as the schematic writes them.
pub fn describe(sizes: &Sizes) -> String {
    format!(
        "p {} n {} cross {} (l {}), driver p {} n {}/{}",
        format_um(sizes.wp),
        format_um(sizes.wn),
        format_um(sizes.wc),
        format_um(sizes.l),
        format_um(sizes.driver_wp),
        format_um(sizes.driver_wn),
        format_um(sizes.driver_ln)
    )
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::gmid::Caps;

    fn table(role: Role, corner: &str, l_um: f64, gate_f: f64) -> DeviceTable {
        let vgs = vec![0.0, 0.5, 1.0];
        let vds = vec![0.0, 1.0];
        let caps = Caps {
            cgg_off: 0.5 * gate_f,
            cgg_on: 1.5 * gate_f,
            cdd_off: 1e-15,
            cdd_on: 1e-15,
        };
        DeviceTable::from_grid(
            role,
            corner,
            1.0,
            l_um,
            vgs,
            vds,
            vec![vec![1e-6; 3]; 2],
            caps,
        )
        .unwrap()
    }

    #[test]
    fn gate_between_the_swept_lengths() {
        // longest first, and another corner that must not be mixed in
        let tables = Tables {
            tables: vec![
                table(Role::Nmos, "tt", 0.3, 4e-15),
                table(Role::Nmos, "ss", 0.2, 9e-15),
                table(Role::Nmos, "tt", 0.15, 2e-15),
            ],
        };
        let at = |l_um: f64| gate_at(&tables, Role::Nmos, "tt", l_um);
        assert!((at(0.2).unwrap() - 2.0e-15 * 4.0 / 3.0).abs() < 1e-24);
        assert!((at(0.15).unwrap() - 2e-15).abs() < 1e-24);
        assert!((at(0.3).unwrap() - 4e-15).abs() < 1e-24);
        for outside in [0.145, 0.305, f64::NAN] {
            let err = at(outside).unwrap_err().to_string();
            assert!(err.contains("outside the gm/ID tables"), "{err}");
        }
        assert!(gate_at(&tables, Role::Pmos, "tt", 0.2).is_err());
    }

    #[test]
    fn least_squares_recovers_exact_coefficients() {
        let rows: Vec<(Vec<f64>, f64)> = (1..8)
            .map(|i| {
                let x = i as f64;
                (vec![x, 1.0 / x, x * x], 2.0 * x + 3.0 / x + 0.5 * x * x)
            })
            .collect();
        let found = least_squares(&rows).unwrap();
        for (got, want) in found.iter().zip([2.0, 3.0, 0.5]) {
            assert!((got - want).abs() < 1e-9, "{found:?}");
        }
    }

    #[test]
    fn least_squares_refuses_too_few_or_bad_rows() {
        assert!(least_squares(&[(vec![1.0, 2.0], 1.0)]).is_err());
        assert!(least_squares(&[(vec![1.0], -1.0), (vec![2.0], 1.0)]).is_err());
        assert!(least_squares(&[(vec![f64::NAN], 1.0), (vec![2.0], 1.0)]).is_err());
        assert!(least_squares(&[(vec![1.0, 1.0], 1.0), (vec![2.0, 2.0], 2.0)]).is_err());
    }
}
