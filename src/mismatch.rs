use anyhow::{bail, Result};

/// Random parts of the code times of a locked line, in ps.
#[derive(Debug, Clone, Copy)]
pub struct Errors {
    pub stages: usize,
    pub interpolation: usize,
    pub period_ps: f64,
    pub sigma_stage_ps: f64,
    pub sigma_code_ps: f64,
    pub phase_error_ps: f64,
}

/// Expected figures over the population of lines.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Expected {
    pub ms_inl_lsb2: f64,
    pub sigma_inl_lsb: f64,
    pub sigma_dnl_lsb: f64,
}

/// One code time as a linear sum of the stage errors, the code errors and a fixed part.
struct Code {
    stage: Vec<f64>,
    code: Vec<f64>,
    fixed: f64,
}

impl Errors {
    fn check(&self) -> Result<()> {
        if self.stages < 2 {
            bail!("a locked line needs at least 2 stages, not {}", self.stages);
        }
        if self.interpolation != 1 && self.interpolation != 2 {
            bail!("interpolation is 1 or 2, not {}", self.interpolation);
        }
        for (name, value) in [
            ("period", self.period_ps),
            ("stage sigma", self.sigma_stage_ps),
            ("code sigma", self.sigma_code_ps),
        ] {
            if !value.is_finite() || value < 0.0 {
                bail!("{name} of {value} ps can't be used");
            }
        }
        if self.period_ps <= 0.0 || !self.phase_error_ps.is_finite() {
            bail!(
                "period {} ps and phase error {} ps can't be used",
                self.period_ps,
                self.phase_error_ps
            );
        }
        Ok(())
    }

    pub fn codes(&self) -> usize {
        self.stages * self.interpolation
    }

    pub fn lsb_ps(&self) -> f64 {
        self.period_ps / self.codes() as f64
    }

    /// Deviation of code i (0 to codes) from i LSB: the line is locked to T + e, so the stage errors
    /// form a random walk tied down at both ends, and each code adds its own error.
    fn code_times(&self) -> Vec<Code> {
        let stages = self.stages;
        let taps: Vec<(Vec<f64>, f64)> = (0..=stages)
            .map(|k| {
                let share = k as f64 / stages as f64;
                let stage = (0..stages)
                    .map(|j| if j < k { 1.0 - share } else { -share })
                    .collect();
                (stage, share * self.phase_error_ps)
            })
            .collect();
        let count = self.codes() + 1;
        (0..count)
            .map(|i| {
                let mut code = vec![0.0; count];
                code[i] = 1.0;
                let k = i / self.interpolation;
                if i % self.interpolation == 0 {
                    Code {
                        stage: taps[k].0.clone(),
                        code,
                        fixed: taps[k].1,
                    }
                } else {
                    let stage = taps[k]
                        .0
                        .iter()
                        .zip(&taps[k + 1].0)
                        .map(|(a, b)| (a + b) / 2.0)
                        .collect();
                    Code {
                        stage,
                        code,
                        fixed: (taps[k].1 + taps[k + 1].1) / 2.0,
                    }
                }
            })
            .collect()
    }

    fn difference(a: &Code, b: &Code, extra: f64) -> Code {
        Code {
            stage: a.stage.iter().zip(&b.stage).map(|(x, y)| x - y).collect(),
            code: a.code.iter().zip(&b.code).map(|(x, y)| x - y).collect(),
            fixed: a.fixed - b.fixed + extra,
        }
    }

    fn mean_square(&self, term: &Code) -> f64 {
        let stage: f64 = term.stage.iter().map(|a| a * a).sum();
        let code: f64 = term.code.iter().map(|a| a * a).sum();
        stage * self.sigma_stage_ps.powi(2) + code * self.sigma_code_ps.powi(2) + term.fixed.powi(2)
    }

    /// INL_k = (t_k - t_0) / LSB - k for k = 1 to codes.
    fn inl_terms(&self) -> Vec<Code> {
        let times = self.code_times();
        (1..times.len())
            .map(|i| Self::difference(&times[i], &times[0], 0.0))
            .collect()
    }

    /// W_i = t_(i+1) - t_i, and the last code closes the period: W_last = t_0 + T - t_last.
    fn dnl_terms(&self) -> Vec<Code> {
        let times = self.code_times();
        let last = self.codes() - 1;
        let mut terms: Vec<Code> = (0..last)
            .map(|i| Self::difference(&times[i + 1], &times[i], 0.0))
            .collect();
        terms.push(Self::difference(&times[0], &times[last], 0.0));
        terms
    }

    /// Expected mean square INL and rms DNL over the codes, in LSB.
    pub fn expected(&self) -> Result<Expected> {
        self.check()?;
        let lsb = self.lsb_ps();
        let inl = self.inl_terms();
        let ms_inl = inl.iter().map(|term| self.mean_square(term)).sum::<f64>()
            / inl.len() as f64
            / (lsb * lsb);
        let dnl = self.dnl_terms();
        let ms_dnl = dnl.iter().map(|term| self.mean_square(term)).sum::<f64>()
            / dnl.len() as f64
            / (lsb * lsb);
        Ok(Expected {
            ms_inl_lsb2: ms_inl,
            sigma_inl_lsb: ms_inl.sqrt(),
            sigma_dnl_lsb: ms_dnl.sqrt(),
        })
    }

    /// Mean square INL of one drawn line, in LSB2.
    fn sample_ms_inl(&self, inl: &[Code], draw: &mut Gauss) -> f64 {
        let stage: Vec<f64> = (0..self.stages)
            .map(|_| draw.sample() * self.sigma_stage_ps)
            .collect();
        let code: Vec<f64> = (0..=self.codes())
            .map(|_| draw.sample() * self.sigma_code_ps)
            .collect();
        let lsb = self.lsb_ps();
        let sum: f64 = inl
            .iter()
            .map(|term| {
                let value = dot(&term.stage, &stage) + dot(&term.code, &code) + term.fixed;
                (value / lsb).powi(2)
            })
            .sum();
        sum / inl.len() as f64
    }

    /// Sample statistics of sigma(INL): the mean over `groups` sets of `samples` lines of the
    /// worst line's sigma(INL), and the pooled root mean square over every line drawn.
    pub fn worst_of(&self, samples: usize, groups: usize, seed: u64) -> Result<Drawn> {
        self.check()?;
        if samples == 0 || groups == 0 {
            bail!("a draw needs at least one sample and one group");
        }
        let inl = self.inl_terms();
        let mut draw = Gauss::new(seed);
        let mut worst_sum = 0.0;
        let mut pooled = 0.0;
        for _ in 0..groups {
            let mut worst: f64 = 0.0;
            for _ in 0..samples {
                let ms = self.sample_ms_inl(&inl, &mut draw);
                pooled += ms;
                worst = worst.max(ms.sqrt());
            }
            worst_sum += worst;
        }
        Ok(Drawn {
            worst_sigma_inl_lsb: worst_sum / groups as f64,
            pooled_ms_inl_lsb2: pooled / (groups * samples) as f64,
            samples,
            groups,
            seed,
        })
    }
}

#[derive(Debug, Clone, Copy)]
pub struct Drawn {
    pub worst_sigma_inl_lsb: f64,
    pub pooled_ms_inl_lsb2: f64,
    pub samples: usize,
    pub groups: usize,
    pub seed: u64,
}

/// sigma(INL) of the mean of m runs, each starting at another code (the master's thesis, equation 6.1).
pub fn averaged(sigma_lsb: f64, runs: usize) -> Result<f64> {
    if runs == 0 || !sigma_lsb.is_finite() || sigma_lsb < 0.0 {
        bail!(
            "averaging needs at least one run and a finite sigma, not {runs} runs of {sigma_lsb}"
        );
    }
    Ok(sigma_lsb / (runs as f64).sqrt())
}

/// Root sum of squares of independent parts.
pub fn root_sum_square(parts: &[f64]) -> f64 {
    parts.iter().map(|part| part * part).sum::<f64>().sqrt()
}

fn dot(a: &[f64], b: &[f64]) -> f64 {
    a.iter().zip(b).map(|(x, y)| x * y).sum()
}

/// Normal draws from splitmix64 and the Box-Muller transform, repeatable from the seed.
pub struct Gauss {
    state: u64,
    spare: Option<f64>,
}

impl Gauss {
    pub fn new(seed: u64) -> Gauss {
        Gauss {
            state: seed,
            spare: None,
        }
    }

    fn uniform(&mut self) -> f64 {
        self.state = self.state.wrapping_add(0x9E37_79B9_7F4A_7C15);
        let mut z = self.state;
        z = (z ^ (z >> 30)).wrapping_mul(0xBF58_476D_1CE4_E5B9);
        z = (z ^ (z >> 27)).wrapping_mul(0x94D0_49BB_1331_11EB);
        z ^= z >> 31;
        ((z >> 11) as f64 + 0.5) / (1u64 << 53) as f64
    }

    pub fn sample(&mut self) -> f64 {
        if let Some(value) = self.spare.take() {
            return value;
        }
        let radius = (-2.0 * self.uniform().ln()).sqrt();
        let angle = 2.0 * std::f64::consts::PI * self.uniform();
        self.spare = Some(radius * angle.sin());
        radius * angle.cos()
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn tof64(sigma_stage_ps: f64, sigma_code_ps: f64, phase_error_ps: f64) -> Errors {
        Errors {
            stages: 32,
            interpolation: 2,
            period_ps: 4000.0,
            sigma_stage_ps,
            sigma_code_ps,
            phase_error_ps,
        }
    }

    #[test]
    fn ramp_alone_gives_the_sum_of_squares() {
        // INL_i = i e / (64 LSB), so the mean square is (e / LSB)^2 * sum(i^2) / 64^3
        let expected = tof64(0.0, 0.0, 6.0).expected().unwrap();
        let hand = (6.0f64 / 62.5).powi(2) * (64.0 * 65.0 * 129.0 / 6.0) / 64f64.powi(3);
        assert!(
            (expected.ms_inl_lsb2 - hand).abs() < 1e-12,
            "{} against {hand}",
            expected.ms_inl_lsb2
        );
    }

    #[test]
    fn tied_walk_of_taps_alone() {
        // without interpolation the taps are the codes: Var(tap k) = s^2 k (N - k) / N,
        // and code 0 is the fixed start, so the mean over k = 1..N is s^2 (N^2 - 1) / (6 N)
        let errors = Errors {
            interpolation: 1,
            ..tof64(10.0, 0.0, 0.0)
        };
        let expected = errors.expected().unwrap();
        let n = 32.0;
        let hand = 100.0 * (n * n - 1.0) / (6.0 * n) / errors.lsb_ps().powi(2);
        assert!(
            (expected.ms_inl_lsb2 - hand).abs() < 1e-9 * hand,
            "{} against {hand}",
            expected.ms_inl_lsb2
        );
    }

    #[test]
    fn code_error_of_code_zero_lands_on_every_code() {
        // each INL_k carries its own error and that of code 0, so the mean square is 2 c^2 / LSB^2
        let expected = tof64(0.0, 5.0, 0.0).expected().unwrap();
        let hand = 2.0 * 25.0 / 62.5f64.powi(2);
        assert!((expected.ms_inl_lsb2 - hand).abs() < 1e-12);
        // every width is a difference of two independent code errors
        assert!((expected.sigma_dnl_lsb - (2.0 * 25.0f64).sqrt() / 62.5).abs() < 1e-12);
    }

    #[test]
    fn phase_error_lands_on_the_last_code_width() {
        // W_63 = LSB - (t_63 - t_0 - 63 LSB) with t_63 carrying 63/64 of e
        let expected = tof64(0.0, 0.0, 6.4).expected().unwrap();
        let last: f64 = 6.4 * 63.0 / 64.0 / 62.5;
        let rest = 6.4 / 64.0 / 62.5;
        let hand = ((last * last + 63.0 * rest * rest) / 64.0).sqrt();
        assert!((expected.sigma_dnl_lsb - hand).abs() < 1e-12);
    }

    #[test]
    fn drawn_lines_agree_with_the_expectation() {
        let errors = tof64(6.0, 4.0, 6.0);
        let expected = errors.expected().unwrap();
        let drawn = errors.worst_of(40, 100, 7).unwrap();
        let ratio = drawn.pooled_ms_inl_lsb2 / expected.ms_inl_lsb2;
        assert!(
            (0.95..1.05).contains(&ratio),
            "drawn {} against {}",
            drawn.pooled_ms_inl_lsb2,
            expected.ms_inl_lsb2
        );
        assert!(drawn.worst_sigma_inl_lsb > expected.sigma_inl_lsb);
    }

    #[test]
    fn same_seed_same_draw_and_another_seed_another() {
        let errors = tof64(6.0, 4.0, 6.0);
        let first = errors.worst_of(40, 5, 3).unwrap().worst_sigma_inl_lsb;
        assert_eq!(
            first,
            errors.worst_of(40, 5, 3).unwrap().worst_sigma_inl_lsb
        );
        assert_ne!(
            first,
            errors.worst_of(40, 5, 4).unwrap().worst_sigma_inl_lsb
        );
    }

    #[test]
    fn worst_grows_with_more_samples() {
        let errors = tof64(6.0, 4.0, 0.0);
        let few = errors.worst_of(4, 200, 1).unwrap().worst_sigma_inl_lsb;
        let many = errors.worst_of(40, 200, 1).unwrap().worst_sigma_inl_lsb;
        assert!(many > few, "{many} against {few}");
    }

    #[test]
    fn averaging_over_runs() {
        assert!((averaged(0.3, 4).unwrap() - 0.15).abs() < 1e-12);
        assert!(averaged(0.3, 0).is_err());
        assert!(averaged(f64::NAN, 4).is_err());
        assert!((root_sum_square(&[3.0, 4.0]) - 5.0).abs() < 1e-12);
    }

    #[test]
    fn refuses_what_is_not_a_line() {
        assert!(Errors {
            stages: 1,
            ..tof64(1.0, 1.0, 0.0)
        }
        .expected()
        .is_err());
        assert!(Errors {
            stages: 2,
            ..tof64(1.0, 1.0, 0.0)
        }
        .expected()
        .is_ok());
        assert!(Errors {
            interpolation: 3,
            ..tof64(1.0, 1.0, 0.0)
        }
        .expected()
        .is_err());
        assert!(tof64(-1.0, 1.0, 0.0).expected().is_err());
        assert!(tof64(f64::NAN, 1.0, 0.0).expected().is_err());
        assert!(tof64(1.0, 1.0, 0.0).worst_of(0, 1, 1).is_err());
    }

    #[test]
    fn gauss_has_unit_spread() {
        let mut draw = Gauss::new(11);
        let values: Vec<f64> = (0..20000).map(|_| draw.sample()).collect();
        let mean = values.iter().sum::<f64>() / values.len() as f64;
        let var = values.iter().map(|v| (v - mean).powi(2)).sum::<f64>() / values.len() as f64;
        assert!(
            mean.abs() < 0.03 && (var - 1.0).abs() < 0.03,
            "mean {mean} var {var}"
        );
    }
}
