//! Line figures from the crossing times that the line bench writes.
//!
//! The bench writes a text file with one record a line. Blank lines may come between the
//! records, and any other line is an error.
//!
//! | Record | Meaning |
//! |---|---|
//! | `period SECONDS` | the reference period T, given once |
//! | `code I SECONDS` | the crossing of code I for the edge that is followed, once for every I from 0 to 64 |
//! | `tap K SECONDS SECONDS ...` | every rising crossing of tap K in the transient, in any order, once for every K from 0 to 32 |
//!
//! Times are in seconds as ngspice prints them (1.234567e-09 or 1.23457E-09), and every
//! crossing is a rising crossing of VDD/2. Code times are taken at the level shifter outputs.
//!
//! The edge is picked up at tap 0 as its last crossing at or before the crossing of code 0,
//! because code 0 is that tap behind its shifter. From there it is followed to the first
//! crossing of every next tap after it, which stays valid for line delays up to 16 T.

use std::fs;
use std::path::Path;

use anyhow::{anyhow, bail, Context, Result};

pub const CODES: usize = 64;
pub const STAGES: usize = 32;

#[derive(Debug, Clone, PartialEq)]
pub struct Crossings {
    pub period: f64,
    /// codes 0 to 64
    pub codes: Vec<f64>,
    /// taps 0 to 32, each in any order
    pub taps: Vec<Vec<f64>>,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Figures {
    pub line_delay: f64,
    pub period: f64,
    /// codes 0 to 63
    pub dnl: Vec<f64>,
    /// codes 0 to 64, and code 0 is 0 by definition
    pub inl: Vec<f64>,
    pub max_dnl_lsb: f64,
    pub even_odd_lsb: f64,
    pub w0_lsb: f64,
    pub w63_lsb: f64,
    pub ms_inl_lsb2: f64,
    pub max_inl_lsb: f64,
}

fn time(line: usize, text: &str) -> Result<f64> {
    let value: f64 = text
        .parse()
        .map_err(|_| anyhow!("line {line}: {text} is not a number"))?;
    if !value.is_finite() {
        bail!("line {line}: {text} is not a finite time");
    }
    Ok(value)
}

fn index(line: usize, what: &str, text: &str, last: usize) -> Result<usize> {
    match text.parse::<usize>() {
        Ok(index) if index <= last => Ok(index),
        _ => bail!("line {line}: {what} {text} is not one of 0 to {last}"),
    }
}

pub fn parse(text: &str) -> Result<Crossings> {
    let mut period: Option<(usize, f64)> = None;
    let mut codes: Vec<Option<(usize, f64)>> = vec![None; CODES + 1];
    let mut taps: Vec<Option<(usize, Vec<f64>)>> = vec![None; STAGES + 1];

    for (offset, content) in text.lines().enumerate() {
        let line = offset + 1;
        let fields: Vec<&str> = content.split_whitespace().collect();
        match fields.as_slice() {
            [] => {}
            ["period", seconds] => {
                if let Some((first, _)) = period {
                    bail!("line {line}: the period was already given on line {first}");
                }
                period = Some((line, time(line, seconds)?));
            }
            ["code", code, seconds] => {
                let code = index(line, "code", code, CODES)?;
                if let Some((first, _)) = codes[code] {
                    bail!("line {line}: code {code} was already given on line {first}");
                }
                codes[code] = Some((line, time(line, seconds)?));
            }
            ["tap", tap, seconds @ ..] => {
                let tap = index(line, "tap", tap, STAGES)?;
                if let Some((first, _)) = &taps[tap] {
                    bail!("line {line}: tap {tap} was already given on line {first}");
                }
                if seconds.is_empty() {
                    bail!("line {line}: tap {tap} lists no crossing");
                }
                let times = seconds
                    .iter()
                    .map(|text| time(line, text))
                    .collect::<Result<Vec<f64>>>()?;
                taps[tap] = Some((line, times));
            }
            ["period", ..] => bail!("line {line}: a period record holds one time"),
            ["code", ..] => bail!("line {line}: a code record holds a code and one time"),
            [keyword, ..] => bail!("line {line}: unknown record {keyword}"),
        }
    }

    let (_, period) = period.ok_or_else(|| anyhow!("no period record"))?;
    let codes = codes
        .into_iter()
        .enumerate()
        .map(|(code, entry)| {
            entry
                .map(|(_, seconds)| seconds)
                .ok_or_else(|| anyhow!("code {code} has no record"))
        })
        .collect::<Result<Vec<f64>>>()?;
    let taps = taps
        .into_iter()
        .enumerate()
        .map(|(tap, entry)| {
            entry
                .map(|(_, times)| times)
                .ok_or_else(|| anyhow!("tap {tap} has no record"))
        })
        .collect::<Result<Vec<Vec<f64>>>>()?;
    Ok(Crossings {
        period,
        codes,
        taps,
    })
}

impl Crossings {
    fn check(&self) -> Result<()> {
        if self.codes.len() != CODES + 1 {
            bail!("{} code times for the codes 0 to {CODES}", self.codes.len());
        }
        if self.taps.len() != STAGES + 1 {
            bail!("{} taps for the taps 0 to {STAGES}", self.taps.len());
        }
        if !self.period.is_finite() || self.period <= 0.0 {
            bail!("the period is {:e} s and must be positive", self.period);
        }

        for (code, seconds) in self.codes.iter().enumerate() {
            if !seconds.is_finite() {
                bail!("code {code} crosses at {seconds}, not a finite time");
            }
        }
        for (tap, times) in self.taps.iter().enumerate() {
            if times.is_empty() {
                bail!("tap {tap} has no crossing");
            }
            if let Some(seconds) = times.iter().find(|seconds| !seconds.is_finite()) {
                bail!("tap {tap} crosses at {seconds}, not a finite time");
            }
        }

        // codes out of order are a measurement (a code width below zero, DNL under -1), but
        // the codes of one edge must end later than they start
        let (first, last) = (self.codes[0], self.codes[CODES]);
        if last <= first {
            bail!("code {CODES} crosses at {last:e} s, not after code 0 at {first:e} s");
        }
        Ok(())
    }
}

/// D, from the tap 0 crossing behind code 0 through the first later crossing of every tap
pub fn line_delay(crossings: &Crossings) -> Result<f64> {
    crossings.check()?;

    let code_zero = crossings.codes[0];
    let start = crossings.taps[0]
        .iter()
        .copied()
        .filter(|&seconds| seconds <= code_zero)
        .reduce(f64::max)
        .ok_or_else(|| anyhow!("tap 0 has no crossing at or before code 0 at {code_zero:e} s"))?;

    let mut edge = start;
    for tap in 1..=STAGES {
        edge = crossings.taps[tap]
            .iter()
            .copied()
            .filter(|&seconds| seconds > edge)
            .reduce(f64::min)
            .ok_or_else(|| {
                anyhow!(
                    "tap {tap} has no crossing after {edge:e} s, where the edge left tap {}",
                    tap - 1
                )
            })?;
    }
    Ok(edge - start)
}

fn mean(values: impl Iterator<Item = f64>) -> f64 {
    let (sum, count) = values.fold((0.0, 0usize), |(sum, count), value| {
        (sum + value, count + 1)
    });
    sum / count as f64
}

fn largest_magnitude(values: &[f64]) -> f64 {
    values.iter().map(|value| value.abs()).fold(0.0, f64::max)
}

/// With rescale, every code time is stretched about code 0 by T / D first.
pub fn figures(crossings: &Crossings, rescale: bool) -> Result<Figures> {
    let line_delay = line_delay(crossings)?;
    let period = crossings.period;
    let lsb = period / CODES as f64;

    let first = crossings.codes[0];
    let times: Vec<f64> = if rescale {
        crossings
            .codes
            .iter()
            .map(|&seconds| first + (seconds - first) * period / line_delay)
            .collect()
    } else {
        crossings.codes.clone()
    };

    // code 63 closes on code 0 of the next period
    let widths: Vec<f64> = (0..CODES)
        .map(|code| {
            if code + 1 < CODES {
                times[code + 1] - times[code]
            } else {
                first + period - times[code]
            }
        })
        .collect();
    let dnl: Vec<f64> = widths.iter().map(|width| width / lsb - 1.0).collect();
    let inl: Vec<f64> = times
        .iter()
        .enumerate()
        .map(|(code, seconds)| (seconds - first) / lsb - code as f64)
        .collect();

    let even = mean(dnl.iter().step_by(2).copied());
    let odd = mean(dnl.iter().skip(1).step_by(2).copied());
    Ok(Figures {
        line_delay,
        period,
        max_dnl_lsb: largest_magnitude(&dnl),
        even_odd_lsb: 0.5 * (even - odd).abs(),
        w0_lsb: widths[0] / lsb,
        w63_lsb: widths[CODES - 1] / lsb,
        ms_inl_lsb2: inl[1..].iter().map(|value| value * value).sum::<f64>() / CODES as f64,
        max_inl_lsb: largest_magnitude(&inl[1..]),
        dnl,
        inl,
    })
}

/// A value that rounds to zero is printed without its sign, so that -0.000000 never reaches a
/// limit.
fn decimal(value: f64) -> String {
    let text = format!("{value:.6}");
    match text.strip_prefix('-') {
        Some(rest) if rest.bytes().all(|b| b == b'0' || b == b'.') => rest.to_string(),
        _ => text,
    }
}

pub fn report(figures: &Figures) -> String {
    let rows = [
        ("d_ns", figures.line_delay * 1e9),
        ("d_error_ps", (figures.line_delay - figures.period) * 1e12),
        ("max_dnl_lsb", figures.max_dnl_lsb),
        ("even_odd_lsb", figures.even_odd_lsb),
        ("w0_lsb", figures.w0_lsb),
        ("w63_lsb", figures.w63_lsb),
        ("ms_inl_lsb2", figures.ms_inl_lsb2),
        ("max_inl_lsb", figures.max_inl_lsb),
    ];
    rows.iter()
        .map(|(name, value)| format!("{name} = {}\n", decimal(*value)))
        .collect()
}

pub fn run(path: &Path, rescale: bool) -> Result<String> {
    let text =
        fs::read_to_string(path).with_context(|| format!("{}: cannot read", path.display()))?;
    let crossings = parse(&text).with_context(|| path.display().to_string())?;
    let figures = figures(&crossings, rescale).with_context(|| path.display().to_string())?;
    Ok(report(&figures))
}

#[cfg(test)]
mod tests {
    use super::*;

    const PERIOD: f64 = 4e-9;
    const LSB: f64 = PERIOD / 64.0;
    const CODE_ZERO: f64 = 1e-9;
    const SHIFTER: f64 = 150e-12;

    fn close(actual: f64, expected: f64, what: &str) {
        assert!(
            (actual - expected).abs() < 1e-9,
            "{what}: {actual} against {expected}"
        );
    }

    /// the followed edge and its neighbours one and two periods away, listed out of order
    fn taps(start: f64, stages: &[f64]) -> Vec<Vec<f64>> {
        let mut edge = start;
        let mut taps = Vec::new();
        for tap in 0..=STAGES {
            if tap > 0 {
                edge += stages[tap - 1];
            }
            taps.push(
                [1.0, -2.0, 0.0, 2.0, -1.0]
                    .iter()
                    .map(|periods| edge + periods * PERIOD)
                    .collect(),
            );
        }
        taps
    }

    fn line(codes: Vec<f64>, line_delay: f64) -> Crossings {
        let taps = taps(codes[0] - SHIFTER, &[line_delay / STAGES as f64; STAGES]);
        Crossings {
            period: PERIOD,
            codes,
            taps,
        }
    }

    /// codes one step apart from CODE_ZERO, then codes moved by so many LSB
    fn codes(step: f64, moves: &[(usize, f64)]) -> Vec<f64> {
        let mut codes: Vec<f64> = (0..=CODES)
            .map(|code| CODE_ZERO + code as f64 * step)
            .collect();
        for &(code, lsb) in moves {
            codes[code] += lsb * LSB;
        }
        codes
    }

    fn locked(moves: &[(usize, f64)]) -> Crossings {
        line(codes(LSB, moves), PERIOD)
    }

    fn render(crossings: &Crossings) -> String {
        let mut text = format!("period {:.6e}\n\n", crossings.period);
        for (code, seconds) in crossings.codes.iter().enumerate() {
            text += &format!("code {code} {seconds:.6e}\n");
        }
        for (tap, times) in crossings.taps.iter().enumerate() {
            text += &format!("tap {tap}");
            for seconds in times {
                text += &format!(" {seconds:.6e}");
            }
            text += "\n";
        }
        text
    }

    // Code 10 is moved 12.5 ps late (+0.2 LSB) and code 40 20 ps early (-0.32 LSB).
    //   DNL_9 = +0.2, DNL_10 = -0.2, DNL_39 = -0.32, DNL_40 = +0.32, every other DNL_i = 0
    //   INL_10 = +0.2, INL_40 = -0.32, every other INL_k = 0
    //   max_dnl_lsb = 0.32 and max_inl_lsb = 0.32
    //   ms_inl_lsb2 = (0.2^2 + 0.32^2) / 64 = 0.1424 / 64 = 0.002225
    //   even codes 10 and 40 hold -0.2 + 0.32 = +0.12, odd codes 9 and 39 hold +0.2 - 0.32 = -0.12,
    //   so even_odd_lsb = 0.5 * |0.12 / 32 + 0.12 / 32| = 0.00375
    // Second way, from the moves e_k alone (e_0 = e_64 = 0 on a locked line):
    //   DNL_i = e_(i+1) - e_i, so the even codes sum to S_odd - S_even and the odd codes to
    //   S_even - S_odd, and even_odd_lsb = |S_odd - S_even| / 32
    //   = |0 - (0.2 - 0.32)| / 32 = 0.00375
    //   max_dnl_lsb is the largest step between moves: |0 - (-0.32)| = 0.32
    //   ms_inl_lsb2 = sum e_k^2 / 64 = 0.002225
    #[test]
    fn hand_calculation() {
        let moves = [(10, 0.2), (40, -0.32)];
        let measured = figures(&locked(&moves), false).unwrap();

        let mut dnl = [0.0; CODES];
        dnl[9] = 0.2;
        dnl[10] = -0.2;
        dnl[39] = -0.32;
        dnl[40] = 0.32;
        assert_eq!(measured.dnl.len(), CODES);
        for (code, (actual, expected)) in measured.dnl.iter().zip(dnl).enumerate() {
            close(*actual, expected, &format!("DNL_{code}"));
        }
        let mut inl = [0.0; CODES + 1];
        inl[10] = 0.2;
        inl[40] = -0.32;
        assert_eq!(measured.inl.len(), CODES + 1);
        for (code, (actual, expected)) in measured.inl.iter().zip(inl).enumerate() {
            close(*actual, expected, &format!("INL_{code}"));
        }

        close(measured.max_dnl_lsb, 0.32, "max_dnl_lsb");
        close(measured.max_inl_lsb, 0.32, "max_inl_lsb");
        close(measured.ms_inl_lsb2, 0.002225, "ms_inl_lsb2");
        close(measured.even_odd_lsb, 0.00375, "even_odd_lsb");
        close(measured.w0_lsb, 1.0, "w0_lsb");
        close(measured.w63_lsb, 1.0, "w63_lsb");
        close(measured.line_delay / PERIOD, 1.0, "D");

        // second way
        let mut shift = [0.0; CODES + 1];
        for (code, lsb) in moves {
            shift[code] = lsb;
        }
        let steps: Vec<f64> = (0..CODES)
            .map(|code| shift[(code + 1) % CODES] - shift[code])
            .collect();
        let even: f64 = shift.iter().step_by(2).take(32).sum();
        let odd: f64 = shift.iter().skip(1).step_by(2).sum();
        close(
            measured.max_dnl_lsb,
            steps.iter().map(|step| step.abs()).fold(0.0, f64::max),
            "max_dnl_lsb second way",
        );
        close(
            measured.even_odd_lsb,
            (odd - even).abs() / 32.0,
            "even_odd_lsb second way",
        );
        close(
            measured.ms_inl_lsb2,
            shift.iter().map(|lsb| lsb * lsb).sum::<f64>() / 64.0,
            "ms_inl_lsb2 second way",
        );
    }

    // Code 0 at 3.9 ns, code 63 25 ps late and code 64 12.5 ps late.
    //   W_63 = t_0 + T - t_63 = 3.9 + 4 - (3.9 + 3.9375 + 0.025) ns = 37.5 ps = 0.6 LSB,
    //   where t_64 - t_63 would give 0.8 LSB
    #[test]
    fn last_code_closes_on_the_next_period() {
        let mut codes: Vec<f64> = (0..=CODES).map(|code| 3.9e-9 + code as f64 * LSB).collect();
        codes[63] += 25e-12;
        codes[64] += 12.5e-12;
        let measured = figures(&line(codes, PERIOD), false).unwrap();
        close(measured.w63_lsb, 0.6, "w63_lsb");
        close(measured.dnl[63], -0.4, "DNL_63");
        close(measured.dnl[62], 0.4, "DNL_62");
        close(measured.w0_lsb, 1.0, "w0_lsb");
        close(measured.inl[64], 0.2, "INL_64");
    }

    // Odd codes 6.25 ps (0.1 LSB) late: even codes are 1.1 LSB wide and odd codes 0.9 LSB,
    // W_63 included, so even_odd_lsb = 0.5 * |0.1 - (-0.1)| = 0.1, and INL is 0.1 on the
    // 32 odd codes, ms_inl_lsb2 = 32 * 0.01 / 64 = 0.005. With the even codes late instead,
    // codes 0 and 64 stay where they are and leave W_0 and W_63 at one LSB, so the alternation
    // is 0.1 * 31 / 32 = 0.096875.
    #[test]
    fn alternation() {
        let moves: Vec<(usize, f64)> = (1..CODES).step_by(2).map(|code| (code, 0.1)).collect();
        let measured = figures(&locked(&moves), false).unwrap();
        close(measured.even_odd_lsb, 0.1, "even_odd_lsb");
        close(measured.max_dnl_lsb, 0.1, "max_dnl_lsb");
        close(measured.w0_lsb, 1.1, "w0_lsb");
        close(measured.w63_lsb, 0.9, "w63_lsb");
        close(measured.ms_inl_lsb2, 0.005, "ms_inl_lsb2");

        let late: Vec<(usize, f64)> = moves.iter().map(|&(code, _)| (code, 0.25)).collect();
        let measured = figures(&locked(&late), false).unwrap();
        close(measured.even_odd_lsb, 0.25, "even_odd_lsb");

        let even: Vec<(usize, f64)> = (2..CODES).step_by(2).map(|code| (code, 0.1)).collect();
        let measured = figures(&locked(&even), false).unwrap();
        close(measured.even_odd_lsb, 0.096875, "even codes late");
    }

    // Code j moved a LSB and code j + 1 moved b LSB give DNL a, b - a and -b on codes j - 1, j
    // and j + 1. With a = 0.2 and b = 0.5 that is +0.2, +0.3, -0.5, and with the signs turned
    // it is -0.2, -0.3, +0.5, so the largest magnitude is 0.5 and the largest of the other sign
    // is 0.3. Moves at code 1 place it early, at code 62 late (its -b lands on W_63).
    #[test]
    fn largest_dnl_in_both_signs_and_places() {
        for (first, sign) in [(1, 1.0), (62, 1.0), (1, -1.0), (62, -1.0)] {
            let moves = [(first, 0.2 * sign), (first + 1, 0.5 * sign)];
            let measured = figures(&locked(&moves), false).unwrap();
            close(measured.max_dnl_lsb, 0.5, &format!("{moves:?}"));
            close(measured.dnl[first + 1], -0.5 * sign, &format!("{moves:?}"));
            close(measured.dnl[first], 0.3 * sign, &format!("{moves:?}"));
        }
    }

    #[test]
    fn largest_inl_in_both_signs_and_places() {
        for moves in [
            [(3, 0.3), (60, -0.45)],
            [(3, -0.45), (60, 0.3)],
            [(3, -0.3), (60, 0.45)],
            [(3, 0.45), (60, -0.3)],
        ] {
            let measured = figures(&locked(&moves), false).unwrap();
            close(measured.max_inl_lsb, 0.45, &format!("{moves:?}"));
            close(
                measured.ms_inl_lsb2,
                (0.09 + 0.2025) / 64.0,
                &format!("{moves:?}"),
            );
        }
    }

    #[test]
    fn line_delay_follows_one_edge() {
        let locked = locked(&[]);
        close(line_delay(&locked).unwrap() / PERIOD, 1.0, "D = T");

        // tap 32 first crosses after the start with the edge a period earlier
        let long = line(codes(2.0 * LSB, &[]), 2.0 * PERIOD);
        close(line_delay(&long).unwrap() / PERIOD, 2.0, "D = 2 T");

        let stages: Vec<f64> = (0..STAGES)
            .map(|stage| 100e-12 + stage as f64 * 3e-12)
            .collect();
        let mut unequal = locked.clone();
        unequal.taps = taps(CODE_ZERO - SHIFTER, &stages);
        close(
            line_delay(&unequal).unwrap() / 1e-9,
            4.688,
            "unequal stages",
        );
    }

    // An edge one period earlier runs at 120 ps a stage, the followed one at 125 ps. Every one
    // of its crossings is before the followed one at the same tap, so it must not be picked
    // unless code 0 crosses before the followed edge leaves tap 0.
    #[test]
    fn line_delay_starts_at_the_edge_behind_code_zero() {
        let mut crossings = locked(&[]);
        let start = CODE_ZERO - SHIFTER;
        for (tap, times) in crossings.taps.iter_mut().enumerate() {
            times.retain(|&seconds| seconds > start + tap as f64 * 125e-12 - 0.5 * PERIOD);
            times.push(start - PERIOD + tap as f64 * 120e-12);
        }
        close(line_delay(&crossings).unwrap() / PERIOD, 1.0, "D");

        let mut level = crossings.clone();
        for code in level.codes.iter_mut() {
            *code -= SHIFTER;
        }
        close(line_delay(&level).unwrap() / PERIOD, 1.0, "tap 0 at code 0");

        let mut early = crossings.clone();
        for code in early.codes.iter_mut() {
            *code -= SHIFTER + 1e-15;
        }
        close(line_delay(&early).unwrap() / 1e-9, 3.84, "the earlier edge");

        early.taps[0] = vec![start, start + PERIOD];
        let message = line_delay(&early).unwrap_err().to_string();
        assert!(
            message.starts_with("tap 0 has no crossing at or before code 0"),
            "{message}"
        );
    }

    #[test]
    fn line_delay_needs_a_later_crossing_at_every_tap() {
        let mut crossings = locked(&[]);
        let followed = crossings.taps[11][2];

        crossings.taps[12] = vec![followed - 1e-12, followed];
        let message = line_delay(&crossings).unwrap_err().to_string();
        assert!(
            message.starts_with("tap 12 has no crossing after"),
            "{message}"
        );
        assert!(message.ends_with("where the edge left tap 11"), "{message}");

        crossings.taps[12] = vec![followed - 1e-12, followed + 1e-15];
        assert!(line_delay(&crossings).is_ok());

        crossings.taps[32] = vec![crossings.taps[31][2] - PERIOD];
        let message = line_delay(&crossings).unwrap_err().to_string();
        assert!(
            message.starts_with("tap 32 has no crossing after"),
            "{message}"
        );
    }

    // D = 0.9 T with codes 0.9 LSB apart. Without rescaling DNL_i = -0.1 for codes 0 to 62 and
    // W_63 = T - 63 * 0.9 LSB = 7.3 LSB, so max_dnl_lsb = 6.3. The even codes average -0.1, the
    // odd ones (31 * -0.1 + 6.3) / 32 = 0.1, so even_odd_lsb = 0.1. INL_k = -0.1 k gives
    // max_inl_lsb = 6.4 and ms_inl_lsb2 = 0.01 * (64 * 65 * 129 / 6) / 64 = 13.975.
    // Rescaled to D = T every code is one LSB wide.
    #[test]
    fn rescaled_to_the_period() {
        let fast = line(codes(0.9 * LSB, &[]), 0.9 * PERIOD);

        let measured = figures(&fast, false).unwrap();
        close(measured.line_delay / PERIOD, 0.9, "D");
        for code in 0..63 {
            close(measured.dnl[code], -0.1, &format!("DNL_{code}"));
        }
        close(measured.max_dnl_lsb, 6.3, "max_dnl_lsb");
        close(measured.w0_lsb, 0.9, "w0_lsb");
        close(measured.w63_lsb, 7.3, "w63_lsb");
        close(measured.even_odd_lsb, 0.1, "even_odd_lsb");
        close(measured.max_inl_lsb, 6.4, "max_inl_lsb");
        close(measured.ms_inl_lsb2, 13.975, "ms_inl_lsb2");

        let measured = figures(&fast, true).unwrap();
        close(measured.line_delay / PERIOD, 0.9, "D");
        close(measured.max_dnl_lsb, 0.0, "max_dnl_lsb");
        close(measured.w0_lsb, 1.0, "w0_lsb");
        close(measured.w63_lsb, 1.0, "w63_lsb");
        close(measured.even_odd_lsb, 0.0, "even_odd_lsb");
        close(measured.ms_inl_lsb2, 0.0, "ms_inl_lsb2");
        close(measured.max_inl_lsb, 0.0, "max_inl_lsb");
    }

    #[test]
    fn report_lines() {
        let mut slow = locked(&[(10, 0.2), (40, -0.32)]);
        slow.taps = taps(CODE_ZERO - SHIFTER, &[125.5e-12; STAGES]);
        assert_eq!(
            report(&figures(&slow, false).unwrap()),
            "d_ns = 4.016000\n\
             d_error_ps = 16.000000\n\
             max_dnl_lsb = 0.320000\n\
             even_odd_lsb = 0.003750\n\
             w0_lsb = 1.000000\n\
             w63_lsb = 1.000000\n\
             ms_inl_lsb2 = 0.002225\n\
             max_inl_lsb = 0.320000\n"
        );
        assert_eq!(decimal(-1e-13), "0.000000");
        assert_eq!(decimal(-4e-7), "0.000000");
        assert_eq!(decimal(-6e-7), "-0.000001");
    }

    #[test]
    fn parse_reads_what_render_writes() {
        let crossings = locked(&[(10, 0.2), (40, -0.32)]);
        let parsed = parse(&render(&crossings)).unwrap();
        assert_eq!(parsed.codes.len(), CODES + 1);
        assert_eq!(parsed.taps.len(), STAGES + 1);
        close(parsed.period / 1e-9, 4.0, "period");
        for code in 0..=CODES {
            close(
                parsed.codes[code] / 1e-12,
                crossings.codes[code] / 1e-12,
                "code",
            );
        }
        assert_eq!(parsed.taps[7].len(), 5);
        let measured = figures(&parsed, false).unwrap();
        close(measured.ms_inl_lsb2, 0.002225, "ms_inl_lsb2");

        let mut spaced = String::from("\n   \n");
        for line in render(&crossings).lines() {
            spaced += &format!("  {}\t\n\n", line.replace(' ', "   "));
        }
        assert_eq!(parse(&spaced).unwrap(), parsed);

        let upper = render(&crossings).replace("e-", "E-");
        assert_eq!(parse(&upper).unwrap(), parsed);

        let text = render(&crossings);
        let mut shuffled: Vec<&str> = text.lines().collect();
        shuffled.reverse();
        assert_eq!(parse(&shuffled.join("\n")).unwrap(), parsed);
    }

    fn without(text: &str, record: &str) -> String {
        text.lines()
            .filter(|line| !line.starts_with(record))
            .map(|line| format!("{line}\n"))
            .collect()
    }

    fn with_line(text: &str, record: &str, replacement: &str) -> String {
        text.lines()
            .map(|line| {
                if line.starts_with(record) {
                    format!("{replacement}\n")
                } else {
                    format!("{line}\n")
                }
            })
            .collect()
    }

    fn refused(text: &str) -> String {
        match parse(text) {
            Err(err) => err.to_string(),
            Ok(crossings) => figures(&crossings, false).unwrap_err().to_string(),
        }
    }

    #[test]
    fn short_lists_are_refused() {
        let good = render(&locked(&[]));
        assert_eq!(
            refused(&without(&good, "code 64 ")),
            "code 64 has no record"
        );
        assert_eq!(refused(&without(&good, "code 0 ")), "code 0 has no record");
        assert_eq!(refused(&without(&good, "tap 32 ")), "tap 32 has no record");
        assert_eq!(refused(&without(&good, "tap 5 ")), "tap 5 has no record");
        assert_eq!(refused(&without(&good, "period")), "no period record");
        assert_eq!(refused(""), "no period record");

        let bare_tap = with_line(&good, "tap 9 ", "tap 9");
        assert!(refused(&bare_tap).ends_with(": tap 9 lists no crossing"));
    }

    #[test]
    fn garbled_lists_are_refused() {
        let good = render(&locked(&[]));
        let line = |record: &str| {
            good.lines()
                .position(|line| line.starts_with(record))
                .unwrap()
                + 1
        };

        let number = with_line(&good, "code 17 ", "code 17 2.1e-9x");
        assert_eq!(
            refused(&number),
            format!("line {}: 2.1e-9x is not a number", line("code 17 "))
        );

        let keyword = with_line(&good, "tap 3 ", "step 3 1e-9");
        assert_eq!(
            refused(&keyword),
            format!("line {}: unknown record step", line("tap 3 "))
        );

        let repeated = with_line(&good, "code 20 ", "code 21 2.3e-9");
        assert_eq!(
            refused(&repeated),
            format!(
                "line {}: code 21 was already given on line {}",
                line("code 21 "),
                line("code 20 ")
            )
        );
        let repeated = with_line(&good, "tap 20 ", "tap 19 1e-9");
        assert!(refused(&repeated).contains("tap 19 was already given"));
        let repeated = format!("{good}period 4e-9\n");
        assert!(refused(&repeated).contains("the period was already given on line 1"));

        for (record, bad) in [
            ("code 17 ", "code 17 nan"),
            ("code 17 ", "code 17 inf"),
            ("period ", "period -infinity"),
            ("tap 4 ", "tap 4 1e-9 NaN"),
        ] {
            let message = refused(&with_line(&good, record, bad));
            assert!(
                message.ends_with("is not a finite time"),
                "{bad}: {message}"
            );
        }

        for (record, bad, expected) in [
            ("code 17 ", "code 65 1e-9", "code 65 is not one of 0 to 64"),
            ("code 17 ", "code -1 1e-9", "code -1 is not one of 0 to 64"),
            (
                "code 17 ",
                "code 1.0 1e-9",
                "code 1.0 is not one of 0 to 64",
            ),
            ("tap 4 ", "tap 33 1e-9", "tap 33 is not one of 0 to 32"),
            (
                "code 17 ",
                "code 17 1e-9 2e-9",
                "a code record holds a code and one time",
            ),
            (
                "code 17 ",
                "code 17",
                "a code record holds a code and one time",
            ),
            (
                "period ",
                "period 4e-9 4e-9",
                "a period record holds one time",
            ),
            ("period ", "# period 4e-9", "unknown record #"),
        ] {
            let message = refused(&with_line(&good, record, bad));
            assert!(message.ends_with(expected), "{bad}: {message}");
        }
    }

    #[test]
    fn bad_periods_and_codes_are_refused() {
        let good = locked(&[]);

        for period in [0.0, -4e-9, f64::NAN] {
            let mut bad = good.clone();
            bad.period = period;
            let message = figures(&bad, false).unwrap_err().to_string();
            assert!(message.starts_with("the period is"), "{message}");
        }
        let mut small = good.clone();
        small.period = 1e-15;
        assert!(figures(&small, false).is_ok());

        // a code that crosses ahead of the one before it has a width below zero
        let mut swapped = good.clone();
        swapped.codes.swap(32, 33);
        let result = figures(&swapped, false).unwrap();
        assert!(
            result.dnl[32] < -1.0 && result.max_dnl_lsb > 1.0,
            "{:?}",
            result.dnl[32]
        );

        let mut level = good.clone();
        level.codes[CODES] = level.codes[0];
        let message = figures(&level, false).unwrap_err().to_string();
        assert!(message.starts_with("code 64 crosses at"), "{message}");
        assert!(message.contains("not after code 0 at"), "{message}");
        level.codes[CODES] += 1e-15;
        assert!(figures(&level, false).is_ok());

        let mut reversed = good.clone();
        reversed.codes.reverse();
        let message = figures(&reversed, false).unwrap_err().to_string();
        assert!(message.starts_with("code 64 crosses at"), "{message}");

        let mut fewer = good.clone();
        fewer.codes.pop();
        assert!(figures(&fewer, false).is_err());
        let mut fewer = good.clone();
        fewer.taps.pop();
        assert!(figures(&fewer, false).is_err());
        let mut empty = good.clone();
        empty.taps[8].clear();
        assert_eq!(
            figures(&empty, false).unwrap_err().to_string(),
            "tap 8 has no crossing"
        );
        let mut infinite = good;
        infinite.codes[5] = f64::INFINITY;
        assert!(figures(&infinite, true).is_err());
    }

    #[test]
    fn missing_file_is_refused() {
        let message = format!(
            "{:#}",
            run(Path::new("no/such/crossings.txt"), false).unwrap_err()
        );
        assert!(
            message.starts_with("no/such/crossings.txt: cannot read"),
            "{message}"
        );
    }
}
