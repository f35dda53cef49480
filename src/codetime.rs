use anyhow::{bail, Result};

fn check_time(what: &str, value: f64) -> Result<()> {
    if !value.is_finite() || value < 0.0 {
        bail!("{what} must be a finite time of at least 0 ps, not {value}");
    }
    Ok(())
}

/// element of a locked line (the test-chip thesis, section 3.1, equation 6)
pub fn element_ps(line_delay_ps: f64, elements: u64) -> Result<f64> {
    check_time("the line delay", line_delay_ps)?;
    if elements == 0 {
        bail!("a line needs at least one element");
    }
    Ok(line_delay_ps / elements as f64)
}

/// thermometer count to time (the test-chip thesis, section 3.1, equation 5)
pub fn measured_ps(count: u64, element_ps: f64) -> Result<f64> {
    check_time("the element delay", element_ps)?;
    Ok(count as f64 * element_ps)
}

/// count on a locked line, which holds at most its elements
pub fn line_measured_ps(count: u64, line_delay_ps: f64, elements: u64) -> Result<f64> {
    let element = element_ps(line_delay_ps, elements)?;
    if count > elements {
        bail!("a count of {count} is more than the {elements} elements of the line");
    }
    measured_ps(count, element)
}

/// code width of a line locked to one period
pub fn lsb_ps(period_ps: f64, stages: u64, interpolation: u64) -> Result<f64> {
    if interpolation == 0 {
        bail!("interpolation must be at least 1");
    }
    let elements = stages.checked_mul(interpolation).ok_or_else(|| {
        anyhow::anyhow!("{stages} stages times {interpolation} is too many codes")
    })?;
    element_ps(period_ps, elements)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn test_chip_thesis_stage() {
        let element = element_ps(25_000.0, 650).unwrap();
        assert!((element - 38.46).abs() < 0.005, "{element}");
        let full = line_measured_ps(650, 25_000.0, 650).unwrap();
        assert!((full - 25_000.0).abs() < 1e-6, "{full}");
    }

    #[test]
    fn master_thesis_codes() {
        let measured = measured_ps(257, 97.03).unwrap();
        assert!((measured - 24_937.0).abs() < 1.0, "{measured}");
    }

    #[test]
    fn tof64_lsb() {
        assert_eq!(lsb_ps(4000.0, 32, 2).unwrap(), 62.5);
        assert_eq!(lsb_ps(4000.0, 32, 1).unwrap(), 125.0);
    }

    #[test]
    fn zero_elements_refused() {
        assert!(element_ps(4000.0, 0).is_err());
        assert!(lsb_ps(4000.0, 0, 2).is_err());
        assert!(lsb_ps(4000.0, 32, 0).is_err());
        assert!(lsb_ps(4000.0, u64::MAX, 2).is_err());
        assert_eq!(element_ps(4000.0, 1).unwrap(), 4000.0);
    }

    #[test]
    fn count_past_the_line_refused() {
        assert!(line_measured_ps(65, 4000.0, 64).is_err());
        assert_eq!(line_measured_ps(64, 4000.0, 64).unwrap(), 4000.0);
        assert_eq!(line_measured_ps(0, 4000.0, 64).unwrap(), 0.0);
    }

    #[test]
    fn bad_times_refused() {
        for bad in [-1e-9, -62.5, f64::NAN, f64::INFINITY, f64::NEG_INFINITY] {
            assert!(element_ps(bad, 64).is_err(), "{bad}");
            assert!(measured_ps(3, bad).is_err(), "{bad}");
            assert!(lsb_ps(bad, 32, 2).is_err(), "{bad}");
        }
        assert_eq!(element_ps(0.0, 64).unwrap(), 0.0);
        assert_eq!(measured_ps(3, 0.0).unwrap(), 0.0);
    }
}
