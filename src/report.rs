use std::fmt::Write as _;

use anyhow::{bail, Result};
use toml::{Table, Value};

use crate::gmid::role_name;
use crate::kit::{format_um, Inverter};
use crate::sizing::{
    Candidate, CornerFigures, Sizing, FACTOR_GOAL, FACTOR_LIMIT, WORST_GROUPS, WORST_SEED,
};
use crate::stage;

fn table(entries: Vec<(&str, Value)>) -> Value {
    Value::Table(
        entries
            .into_iter()
            .map(|(key, value)| (key.to_string(), value))
            .collect(),
    )
}

fn number(value: f64) -> Value {
    Value::Float((value * 1e6).round() / 1e6)
}

fn optional(value: Option<f64>) -> Value {
    match value {
        Some(value) => number(value),
        None => Value::String("not reached".into()),
    }
}

fn text_value(value: &str) -> Value {
    Value::String(value.to_string())
}

/// sizing.toml: the chosen sizes, loop and predictions, for the tools that come after size.
pub fn toml(sizing: &Sizing) -> Result<String> {
    let choice = sizing.chosen();
    let sizes = &choice.sizes;
    let loads = &sizing.loads;
    let loop_sizes = &sizing.loop_sizes;
    let mut root = Table::new();
    root.insert("kit".into(), text_value(&sizing.kit.name));
    root.insert("spec".into(), text_value(&sizing.spec.name));
    root.insert(
        "stage".into(),
        table(vec![
            ("wp_um", number(sizes.wp)),
            ("wn_um", number(sizes.wn)),
            ("wc_um", number(sizes.wc)),
            ("l_um", number(sizes.l)),
        ]),
    );
    root.insert(
        "driver".into(),
        table(vec![
            ("wp_um", number(sizes.driver_wp)),
            ("wn_um", number(sizes.driver_wn)),
            ("ln_um", number(sizes.driver_ln)),
        ]),
    );
    root.insert(
        "resistors".into(),
        table(vec![
            ("device", text_value(&sizing.kit.devices.resistor.name)),
            ("w_um", number(sizing.kit.devices.resistor.w_um)),
            ("pair_l_um", number(loads.pair_l_um)),
            ("pair_ohm", number(sizing.pair_ohm)),
            ("series_l_um", number(loads.series_l_um)),
            ("series_ohm", number(sizing.series_ohm)),
        ]),
    );
    let inverter = |inverter: &Inverter| {
        table(vec![
            ("wp_um", number(inverter.wp_um)),
            ("lp_um", number(inverter.lp_um)),
            ("wn_um", number(inverter.wn_um)),
            ("ln_um", number(inverter.ln_um)),
        ])
    };
    root.insert(
        "code_load".into(),
        table(vec![
            ("input", inverter(&loads.code.input)),
            ("second", inverter(&loads.code.second)),
            (
                "wiring",
                table(vec![
                    ("tap_ff", number(loads.code.wiring.tap_ff)),
                    ("even_ff", number(loads.code.wiring.even_ff)),
                    ("odd_ff", number(loads.code.wiring.odd_ff)),
                ]),
            ),
        ]),
    );
    root.insert(
        "loop".into(),
        table(vec![
            ("regulator_gain", number(loop_sizes.gain)),
            ("icp_ua", number(loop_sizes.icp_ua)),
            ("cf_pf", number(loop_sizes.cf_pf)),
            ("pass_w_um", number(loop_sizes.pass_w_um)),
        ]),
    );
    let mut corners = Table::new();
    for corner in &choice.corners {
        let tau = lookup(&loop_sizes.tau_ns, &corner.name);
        let lock = lookup(&loop_sizes.lock_ns, &corner.name);
        let vf = lookup(&loop_sizes.vf_lock_v, &corner.name);
        corners.insert(
            corner.name.clone(),
            table(vec![
                ("vctrl_lock_v", number(corner.vctrl_lock_v)),
                ("vctrl_fast_v", optional(corner.vctrl_fast_v)),
                ("vctrl_slow_v", optional(corner.vctrl_slow_v)),
                ("vf_lock_v", number(vf)),
                ("k_dl_ns_per_v", number(corner.k_dl_ns_per_v)),
                ("tau_ns", number(tau)),
                ("lock_time_ns", number(lock)),
                ("tap_rise_ps", number(corner.rise_ps)),
                ("tap_fall_ps", number(corner.fall_ps)),
                ("line_current_ma", number(corner.line_ma)),
                ("supply_current_ma", number(corner.total_ma)),
            ]),
        );
    }
    root.insert("corner".into(), Value::Table(corners));
    root.insert(
        "mismatch".into(),
        table(vec![
            ("sigma_stage_ps", number(choice.sigma_stage_ps)),
            ("ms_inl_lsb2", number(choice.expected.ms_inl_lsb2)),
            ("sigma_inl_lsb", number(choice.expected.sigma_inl_lsb)),
            ("worst_sigma_inl_lsb", number(sizing.worst_sigma_inl_lsb)),
            ("sigma_dnl_lsb", number(choice.expected.sigma_dnl_lsb)),
        ]),
    );
    root.insert(
        "area".into(),
        table(vec![
            (
                "line_um2",
                number(sizing.area.cells_um2 + sizing.area.resistors_um2),
            ),
            ("total_um2", number(sizing.area.total_um2)),
        ]),
    );
    let checks: Vec<Value> = sizing
        .comparisons
        .iter()
        .map(|comparison| {
            table(vec![
                ("what", text_value(&comparison.what)),
                ("predicted", number(comparison.predicted)),
                ("second", number(comparison.second)),
                ("unit", text_value(&comparison.unit)),
                ("factor", number(comparison.factor())),
            ])
        })
        .collect();
    root.insert("check".into(), Value::Array(checks));
    let searched: Vec<Value> = sizing
        .candidates
        .iter()
        .map(|candidate| {
            table(vec![
                ("scale", number(candidate.scale)),
                ("cross_ratio", number(candidate.ratio)),
                ("drive", number(candidate.drive)),
                ("range_met", Value::Boolean(candidate.range_met)),
                ("range_shortfall_v", number(candidate.range_shortfall_v)),
                ("edges_met", Value::Boolean(candidate.edges_met)),
                ("worst_current_ma", number(candidate.worst_current_ma)),
                ("sigma_inl_lsb", number(candidate.expected.sigma_inl_lsb)),
                ("worst_sigma_inl_lsb", number(candidate.worst_sigma_inl_lsb)),
                ("sigma_stage_ps", number(candidate.sigma_stage_ps)),
            ])
        })
        .collect();
    root.insert("searched".into(), Value::Array(searched));
    let text = toml::to_string(&root)?;
    Ok(format!(
        "# written by kitlock size --kit {} --spec {}\n{text}",
        sizing.kit.name, sizing.spec.name
    ))
}

/// predicted.spice: the predicted control voltages of every corner as parameters, from which the
/// benches start their searches.
pub fn predicted(sizing: &Sizing) -> Result<String> {
    predicted_parameters(
        &sizing.kit.name,
        &sizing.spec.name,
        &sizing.chosen().corners,
    )
}

fn predicted_parameters(kit: &str, spec: &str, corners: &[CornerFigures]) -> Result<String> {
    if corners.is_empty() {
        bail!("no corner to write into predicted.spice");
    }
    let mut text = format!("* generated by kitlock size --kit {kit} --spec {spec}, do not edit\n");
    for corner in corners {
        let name = &corner.name;
        if name.is_empty() || !name.chars().all(|c| c.is_ascii_alphanumeric() || c == '_') {
            bail!("the corner name {name:?} can't be part of a SPICE parameter name");
        }
        let values = [
            ("lock", Some(corner.vctrl_lock_v)),
            ("fast", corner.vctrl_fast_v),
            ("slow", corner.vctrl_slow_v),
        ];
        for (what, value) in values {
            match value {
                Some(volts) if volts.is_finite() && volts > 0.0 => {
                    writeln!(text, ".param predicted_vctrl_{what}_{name}={volts:.4}")?
                }
                Some(volts) => bail!("predicted vctrl {what} at {name} is {volts}, not a voltage"),
                // a deck that needs it stops on the undefined parameter
                None => writeln!(text, "* predicted_vctrl_{what}_{name} not reached")?,
            }
        }
    }
    Ok(text)
}

fn lookup(pairs: &[(String, f64)], name: &str) -> f64 {
    pairs
        .iter()
        .find(|(key, _)| key == name)
        .map(|(_, value)| *value)
        .unwrap_or(f64::NAN)
}

fn volts(value: Option<f64>) -> String {
    value
        .map(|value| format!("{value:.3}"))
        .unwrap_or_else(|| "not reached".into())
}

fn verdict(met: bool) -> &'static str {
    if met {
        "met"
    } else {
        "NOT met"
    }
}

fn candidate_row(text: &mut String, candidate: &Candidate, mark: &str) {
    writeln!(
        text,
        "  {mark} {:>5} {:>5} {:>5}  {:<52} {:>7.3} {:>7.3} {:>7.3} {:>6.2} {:>8}  {}",
        candidate.scale,
        candidate.ratio,
        candidate.drive,
        stage::describe(&candidate.sizes),
        candidate.worst_current_ma,
        candidate.expected.sigma_inl_lsb,
        candidate.worst_sigma_inl_lsb,
        candidate.sigma_stage_ps,
        candidate.worst_corner,
        if candidate.range_met && candidate.edges_met {
            ""
        } else if candidate.range_met {
            "edges"
        } else {
            "range"
        }
    )
    .unwrap();
}

/// The short text report.
pub fn text(sizing: &Sizing) -> Result<String> {
    let spec = &sizing.spec;
    let kit = &sizing.kit;
    let choice = sizing.chosen();
    let stage_ps = spec.period_ps() / spec.line.stages as f64;
    let lsb = spec.lsb_ps();
    let mut text = String::new();
    let w = &mut text;
    writeln!(
        w,
        "kitlock size: {} on {} ({} ngspice runs)",
        spec.name, kit.title, sizing.runs
    )?;
    writeln!(
        w,
        "{} stages, interpolation {}, {} ps a stage, LSB {lsb} ps",
        spec.line.stages, spec.line.interpolation, stage_ps
    )?;
    writeln!(w)?;

    writeln!(w, "Devices at tt (per um of width, at |VGS| = |VDS| = VDD)")?;
    for table in sizing
        .tables
        .tables
        .iter()
        .filter(|table| table.corner == "tt")
    {
        let top = *table.vgs.last().unwrap_or(&0.0);
        let supply = if crate::gmid::is_thick(table.role) {
            spec.supply.vddh_v
        } else {
            kit.vdd_v
        };
        let current = table
            .id_per_um(supply.min(top), supply.min(top))
            .unwrap_or(f64::NAN);
        writeln!(
            w,
            "  {:<11} l {:<5} {:>7.1} uA/um  Cgg {:.2}/{:.2} fF/um  Cdd {:.2}/{:.2} fF/um (off/on)",
            role_name(table.role),
            format_um(table.l_um),
            current * 1e6,
            table.caps.cgg_off * 1e15,
            table.caps.cgg_on * 1e15,
            table.caps.cdd_off * 1e15,
            table.caps.cdd_on * 1e15
        )?;
    }
    writeln!(w)?;
    writeln!(
        w,
        "Pelgrom coefficients (single device, tt, seed {})",
        crate::sizing::PELGROM_SEED
    )?;
    for result in &sizing.pelgrom {
        writeln!(
            w,
            "  {:<11} A_VT {:.2} mV um  A_beta {:.2} % um",
            role_name(result.role),
            result.avt_mv_um,
            result.abeta_pct_um
        )?;
    }
    writeln!(w)?;
    let model = &sizing.model;
    writeln!(
        w,
        "Stage model: {} calibration points, model over simulation {:.3} to {:.3} (delay), {:.3} to {:.3} (tap edges), {:.3} to {:.3} (charge)",
        model.points, model.delay_fit.0, model.delay_fit.1, model.edge_fit.0, model.edge_fit.1, model.charge_fit.0, model.charge_fit.1
    )?;
    writeln!(
        w,
        "Layout factors of the drawn cell: delay {}, charge {}",
        kit.layout.delay_factor, kit.layout.charge_factor
    )?;
    let spread = &sizing.spread;
    writeln!(
        w,
        "Stage spread: weights {:.3} (pull-up), {:.3} (pull-down), {:.3} (cross) on the device current variances, fitted over {} sampled lines (seeds {} to {}), fit over sample {:.3} to {:.3}",
        spread.weights[0],
        spread.weights[1],
        spread.weights[2],
        spread.lines.len(),
        crate::sizing::SPREAD_SEEDS[0],
        crate::sizing::SPREAD_SEEDS[crate::sizing::SPREAD_SEEDS.len() - 1],
        spread.fit.0,
        spread.fit.1
    )?;
    for line in &spread.lines {
        writeln!(
            w,
            "  {} at {:.3} V: {:.4} from {} delays an edge, fitted {:.4} (device spreads {:.4} {:.4} {:.4})",
            stage::describe(&line.sizes),
            line.vctrl_v,
            line.measured,
            line.delays,
            spread.relative(line.devices),
            line.devices[0],
            line.devices[1],
            line.devices[2]
        )?;
    }
    writeln!(w)?;

    let usable = sizing
        .candidates
        .iter()
        .filter(|candidate| candidate.range_met && candidate.edges_met)
        .count();
    writeln!(w, "Mismatch against current: {usable} of {} sizes searched meet the range and edge rules; the front, least current first", sizing.candidates.len())?;
    writeln!(w, "    scale ratio drive  sizes (um)                                           mA   pooled   worst  stage    worst")?;
    writeln!(w, "                                                                       worst  sigma(INL) LSB  ps      corner")?;
    for &index in &sizing.front {
        candidate_row(
            w,
            &sizing.candidates[index],
            if index == sizing.chosen { "*" } else { " " },
        );
    }
    if sizing.front.is_empty() {
        writeln!(
            w,
            "  none; the sizes nearest the range rows, with their shortfall:"
        )?;
        let mut nearest: Vec<&Candidate> = sizing.candidates.iter().collect();
        nearest.sort_by(|a, b| a.range_shortfall_v.total_cmp(&b.range_shortfall_v));
        for candidate in nearest.iter().take(8) {
            let mark = if std::ptr::eq(*candidate, choice) {
                "*"
            } else {
                " "
            };
            candidate_row(w, candidate, mark);
            writeln!(w, "        {:.3} V short", candidate.range_shortfall_v)?;
        }
    }
    writeln!(
        w,
        "Chosen ({}): {}",
        sizing.reason,
        stage::describe(&choice.sizes)
    )?;
    writeln!(w)?;

    writeln!(w, "Resistors and code load")?;
    let resistor = &kit.devices.resistor;
    writeln!(
        w,
        "  pair {} l {} um ({:.0} ohm), series l {} um ({:.0} ohm, {} of the pair), w {} um",
        resistor.name,
        format_um(sizing.loads.pair_l_um),
        sizing.pair_ohm,
        format_um(sizing.loads.series_l_um),
        sizing.series_ohm,
        spec.line.series_ratio,
        format_um(resistor.w_um)
    )?;
    let sizes = |inverter: &Inverter| {
        format!(
            "p {}/{} n {}/{}",
            format_um(inverter.wp_um),
            format_um(inverter.lp_um),
            format_um(inverter.wn_um),
            format_um(inverter.ln_um)
        )
    };
    writeln!(
        w,
        "  code node: the shifter input {} um driving {} um, on vctrl; wiring {} fF a tap, {} and {} fF an even and odd code",
        sizes(&sizing.loads.code.input),
        sizes(&sizing.loads.code.second),
        sizing.loads.code.wiring.tap_ff,
        sizing.loads.code.wiring.even_ff,
        sizing.loads.code.wiring.odd_ff
    )?;
    writeln!(w)?;

    let top = kit.regulator.limiter_v - spec.range.margin_v;
    let bottom = spec.range.regulated_bottom_v + spec.range.margin_v;
    let edge_floor = spec.driver.transition_over_spacing * stage_ps;
    writeln!(
        w,
        "Corners (extracted delays: schematic model times {})",
        kit.layout.delay_factor
    )?;
    writeln!(w, "  corner    vctrl lock  {:.0} ps  {:.0} ps   K_DL ns/V  tau ns  lock ns  rise ps  fall ps  line mA  total mA", stage_ps * (1.0 - spec.range.delay_span), stage_ps * (1.0 + spec.range.delay_span))?;
    let loop_sizes = &sizing.loop_sizes;
    for corner in &choice.corners {
        writeln!(
            w,
            "  {:<9} {:>10.3} {:>7} {:>7} {:>10.2} {:>7.1} {:>8.0} {:>8.0} {:>8.0} {:>8.3} {:>9.3}",
            corner.name,
            corner.vctrl_lock_v,
            volts(corner.vctrl_fast_v),
            volts(corner.vctrl_slow_v),
            corner.k_dl_ns_per_v,
            lookup(&loop_sizes.tau_ns, &corner.name),
            lookup(&loop_sizes.lock_ns, &corner.name),
            corner.rise_ps,
            corner.fall_ps,
            corner.line_ma,
            corner.total_ma
        )?;
    }
    let slow = spec.range.slow_corner.as_str();
    let fast = spec.range.fast_corner.as_str();
    let fast_end = choice
        .corners
        .iter()
        .find(|corner| corner.name == slow)
        .and_then(|corner| corner.vctrl_fast_v);
    let slow_end = choice
        .corners
        .iter()
        .find(|corner| corner.name == fast)
        .and_then(|corner| corner.vctrl_slow_v);
    writeln!(
        w,
        "  range: {:.0} ps at {slow} needs {} V against at most {top:.2} V: {}",
        stage_ps * (1.0 - spec.range.delay_span),
        volts(fast_end),
        verdict(fast_end.is_some_and(|v| v <= top))
    )?;
    writeln!(
        w,
        "  range: {:.0} ps at {fast} needs {} V against at least {bottom:.2} V: {}",
        stage_ps * (1.0 + spec.range.delay_span),
        volts(slow_end),
        verdict(slow_end.is_some_and(|v| v >= bottom))
    )?;
    let least_edge = choice
        .corners
        .iter()
        .map(|corner| corner.rise_ps.min(corner.fall_ps))
        .fold(f64::INFINITY, f64::min);
    writeln!(w, "  tap edges: least {least_edge:.0} ps against at least {edge_floor:.0} ps (sized for {:.0} ps): {}", edge_floor * (1.0 + spec.driver.margin), verdict(least_edge >= edge_floor))?;
    writeln!(w)?;

    writeln!(w, "Loop")?;
    writeln!(w, "  regulator gain G {} (bounds {:.3} to {:.3} map every corner's range into vf {} V to VDD - {} V)", loop_sizes.gain, loop_sizes.gain_bounds.0, loop_sizes.gain_bounds.1, spec.r#loop.vf_bottom_v, spec.r#loop.vf_headroom_v)?;
    writeln!(
        w,
        "  I_CP {} uA, C_F {} pF; tau {} to {} ns at every corner: {}",
        loop_sizes.icp_ua,
        loop_sizes.cf_pf,
        spec.r#loop.tau_min_ns,
        spec.r#loop.tau_max_ns,
        verdict(crate::sizing::tau_in_band(
            &loop_sizes.tau_ns,
            spec.r#loop.tau_min_ns,
            spec.r#loop.tau_max_ns
        ))
    )?;
    for (name, vf) in &loop_sizes.vf_lock_v {
        write!(w, "  vf at lock {name} {vf:.3} V")?;
    }
    writeln!(w)?;
    writeln!(
        w,
        "  pass device {} w {} um for {:.2} mA",
        kit.devices.pmos_thick.name,
        format_um(loop_sizes.pass_w_um),
        loop_sizes.pass_current_ma
    )?;
    writeln!(w)?;

    let mismatch = &spec.mismatch;
    writeln!(
        w,
        "Mismatch at {} ({} samples, tap times set to D = T + {} ps, {} ps a code)",
        mismatch.corner, mismatch.samples, mismatch.phase_error_ps, mismatch.per_code_sigma_ps
    )?;
    writeln!(
        w,
        "  sigma stage {:.2} ps, sigma(DNL) {:.3} LSB",
        choice.sigma_stage_ps, choice.expected.sigma_dnl_lsb
    )?;
    writeln!(
        w,
        "  pooled mean square INL {:.4} LSB2, sigma(INL) {:.3} LSB against {} LSB: {}",
        choice.expected.ms_inl_lsb2,
        choice.expected.sigma_inl_lsb,
        mismatch.sigma_inl_lsb,
        verdict(choice.expected.sigma_inl_lsb <= mismatch.sigma_inl_lsb)
    )?;
    writeln!(w, "  expected worst of {} samples {:.3} LSB against {} LSB (stretch; {WORST_GROUPS} drawn sets, seed {WORST_SEED}): {}", mismatch.samples, sizing.worst_sigma_inl_lsb, mismatch.worst_sample_lsb, verdict(sizing.worst_sigma_inl_lsb <= mismatch.worst_sample_lsb))?;
    for averaged in &sizing.averaged {
        writeln!(
            w,
            "  mean of {} runs: sigma(INL) {:.3} LSB, {:.3} LSB with the {} ps aperture",
            averaged.runs,
            averaged.sigma_inl_lsb,
            averaged.with_aperture_lsb,
            mismatch.aperture_sigma_ps
        )?;
    }
    writeln!(w)?;

    let area = &sizing.area;
    let current_limit = spec.current.limit_ma;
    writeln!(w, "Budgets")?;
    writeln!(
        w,
        "  supply current {:.3} mA at {} against {current_limit} mA: {}",
        choice.worst_current_ma,
        choice.worst_corner,
        verdict(choice.worst_current_ma <= current_limit)
    )?;
    writeln!(
        w,
        "  area {:.0} um2 against {} um2: {} (cells {:.0}, resistors {:.0}, filter {:.0}, planned parts {:.0}, routing {:.0})",
        area.total_um2,
        spec.area.limit_um2,
        verdict(area.total_um2 <= spec.area.limit_um2),
        area.cells_um2,
        area.resistors_um2,
        area.filter_um2,
        area.planned_um2,
        area.routing_um2
    )?;
    writeln!(w)?;

    writeln!(w, "Predictions against a second simulation or a hand calculation (goal within {FACTOR_GOAL} times, size fails past {FACTOR_LIMIT})")?;
    for comparison in &sizing.comparisons {
        writeln!(
            w,
            "  {:<34} {:>9.3} {:<5} against {:>9.3}: factor {:.3}  {}",
            comparison.what,
            comparison.predicted,
            comparison.unit,
            comparison.second,
            comparison.factor(),
            if comparison.within(FACTOR_GOAL) {
                ""
            } else {
                "outside the goal"
            }
        )?;
        writeln!(w, "      {}", comparison.how)?;
    }
    Ok(text)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::spec::Spec;

    fn corner(name: &str, lock: f64, fast: Option<f64>, slow: Option<f64>) -> CornerFigures {
        CornerFigures {
            name: name.into(),
            vdd_v: 1.8,
            vctrl_lock_v: lock,
            vctrl_fast_v: fast,
            vctrl_slow_v: slow,
            k_dl_ns_per_v: 8.0,
            rise_ps: 300.0,
            fall_ps: 300.0,
            line_ma: 0.9,
            total_ma: 1.6,
        }
    }

    fn corners() -> Vec<CornerFigures> {
        vec![
            corner("tt", 1.31349, Some(1.4321), Some(1.2)),
            corner("ss_cold", 1.47, Some(1.592), Some(1.3507)),
            corner("ff_hot", 1.151, Some(1.27), Some(1.07)),
        ]
    }

    #[test]
    fn predicted_parameters_of_every_corner() {
        let text = predicted_parameters("sky130A", "tof64", &corners()).unwrap();
        let lines: Vec<&str> = text.lines().collect();
        assert_eq!(
            lines[0],
            "* generated by kitlock size --kit sky130A --spec tof64, do not edit"
        );
        assert_eq!(lines.len(), 10);
        assert_eq!(lines[1], ".param predicted_vctrl_lock_tt=1.3135");
        assert_eq!(lines[2], ".param predicted_vctrl_fast_tt=1.4321");
        assert_eq!(lines[3], ".param predicted_vctrl_slow_tt=1.2000");
        assert_eq!(lines[4], ".param predicted_vctrl_lock_ss_cold=1.4700");
        assert_eq!(lines[8], ".param predicted_vctrl_fast_ff_hot=1.2700");
        assert_eq!(lines[9], ".param predicted_vctrl_slow_ff_hot=1.0700");
    }

    #[test]
    fn unreached_end_is_left_undefined() {
        let text = predicted_parameters(
            "sky130A",
            "tof64",
            &[corner("ss_cold", 1.47, None, Some(1.35))],
        )
        .unwrap();
        assert!(
            !text.contains(".param predicted_vctrl_fast_ss_cold"),
            "{text}"
        );
        assert!(
            text.contains("* predicted_vctrl_fast_ss_cold not reached"),
            "{text}"
        );
        assert!(
            text.contains(".param predicted_vctrl_slow_ss_cold=1.3500"),
            "{text}"
        );
    }

    #[test]
    fn predicted_values_that_are_no_voltage_fail() {
        for lock in [f64::NAN, f64::INFINITY, 0.0, -0.1] {
            assert!(
                predicted_parameters("sky130A", "tof64", &[corner("tt", lock, None, None)])
                    .is_err()
            );
        }
        assert!(
            predicted_parameters("sky130A", "tof64", &[corner("tt", 1e-4, None, None)]).is_ok()
        );
        let err = predicted_parameters(
            "sky130A",
            "tof64",
            &[corner("tt", 1.3, Some(f64::NAN), Some(1.2))],
        )
        .unwrap_err()
        .to_string();
        assert!(err.contains("fast at tt"), "{err}");
    }

    #[test]
    fn corner_names_outside_a_parameter_name_fail() {
        for name in ["ss-cold", "tt 1", "", "ff.hot"] {
            let err = predicted_parameters("sky130A", "tof64", &[corner(name, 1.3, None, None)])
                .unwrap_err()
                .to_string();
            assert!(err.contains("parameter name"), "{err}");
        }
        assert!(predicted_parameters("nokit", "tof64", &[]).is_err());
    }

    #[test]
    fn dcell_bench_finds_its_parameters() {
        let root = std::path::Path::new(env!("CARGO_MANIFEST_DIR"));
        let deck = std::fs::read_to_string(root.join("benches/dcell.sp")).unwrap();
        let spec = Spec::load(&root.join("specs/tof64.toml")).unwrap();
        let corners: Vec<CornerFigures> = spec
            .corner
            .iter()
            .map(|spec_corner| corner(&spec_corner.name, 1.3, Some(1.4), Some(1.2)))
            .collect();
        let text = predicted_parameters("sky130A", "tof64", &corners).unwrap();
        let used: Vec<&str> = deck
            .split(|c: char| !(c.is_ascii_alphanumeric() || c == '_'))
            .filter(|word| word.starts_with("predicted_vctrl_"))
            .collect();
        assert!(used.len() >= spec.corner.len(), "{used:?}");
        for name in used {
            assert!(
                text.contains(&format!(".param {name}=")),
                "{name} is not written"
            );
        }
    }
}
