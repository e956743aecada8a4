use serde::{Deserialize, Serialize};
use thiserror::Error;

// the PCells drop the contacts of a finger that is off the 10 nm grid
pub const FINGER_GRID_NM: i64 = 10;

#[derive(Debug, Error, PartialEq)]
pub enum FingerError {
    #[error("{0}")]
    Split(String),
    #[error("{0}")]
    Choice(String),
}

// the drawn form of one device: count fingers of one width, each its own instance in the netlist
#[derive(Debug, Clone, Copy, PartialEq, Serialize, Deserialize)]
pub struct Fingers {
    pub width_um: f64,
    pub count: u32,
}

impl Fingers {
    pub fn total_um(&self) -> f64 {
        self.width_um * self.count as f64
    }
}

fn nm(um: f64) -> Option<i64> {
    let value = um * 1000.0;
    (value.is_finite() && (value - value.round()).abs() < 1e-6).then(|| value.round() as i64)
}

// a device of total width W drawn as count fingers; the width must split into equal fingers on the grid
pub fn split(name: &str, total_um: f64, count: u32) -> Result<Fingers, FingerError> {
    if count == 0 {
        return Err(FingerError::Split(format!("{name}: no fingers")));
    }
    let Some(total) = nm(total_um).filter(|&t| t > 0) else {
        return Err(FingerError::Split(format!("{name}: width {total_um} um is not a positive whole number of nm")));
    };
    let step = FINGER_GRID_NM * count as i64;
    if total % step != 0 {
        return Err(FingerError::Split(format!(
            "{name}: {total_um} um does not split into {count} fingers on the {FINGER_GRID_NM} nm grid"
        )));
    }
    Ok(Fingers {
        width_um: (total / count as i64) as f64 / 1000.0,
        count,
    })
}

// whole fingers of the given width nearest to a total width, at least one
pub fn count(total_um: f64, finger_um: f64) -> u32 {
    (total_um / finger_um).round().max(1.0) as u32
}

// The kit's short NMOS carries up to 2.7 times more current per um in 2 um fingers than in 50 um
// ones at the same VGS, so a group is sized at every allowed finger first. Of the fingers whose
// group needs at most `tolerance` more width than the finger that needs the least, the widest
// that leaves the narrowest device `least` fingers is taken, and the narrowest allowed finger
// when none does. Each candidate is a finger width and the width of the group's narrowest
// device sized at that finger.
pub fn choose(group: &str, candidates: &[(f64, f64)], least: u32, tolerance: f64) -> Result<f64, FingerError> {
    if candidates.is_empty() {
        return Err(FingerError::Choice(format!("{group}: no finger width is allowed")));
    }
    if !(tolerance.is_finite() && tolerance >= 0.0) {
        return Err(FingerError::Choice(format!("{group}: tolerance {tolerance}")));
    }
    for &(finger, width) in candidates {
        if !(finger.is_finite() && finger > 0.0) {
            return Err(FingerError::Choice(format!("{group}: allowed finger width {finger} um")));
        }
        if !(width.is_finite() && width > 0.0) {
            return Err(FingerError::Choice(format!("{group}: a device of {width} um at {finger} um fingers")));
        }
    }
    let least_width = candidates.iter().map(|c| c.1).fold(f64::INFINITY, f64::min);
    let smallest = candidates.iter().map(|c| c.0).fold(f64::INFINITY, f64::min);
    Ok(candidates
        .iter()
        .filter(|&&(finger, width)| {
            width <= least_width * (1.0 + tolerance) + 1e-9 && width / finger + 1e-9 >= least.max(1) as f64
        })
        .map(|c| c.0)
        .fold(smallest, f64::max))
}

// the least common multiple of two widths, on the nm grid
pub fn common_multiple_um(a_um: f64, b_um: f64) -> Result<f64, FingerError> {
    let (Some(a), Some(b)) = (nm(a_um).filter(|&v| v > 0), nm(b_um).filter(|&v| v > 0)) else {
        return Err(FingerError::Choice(format!("no common multiple of {a_um} um and {b_um} um")));
    };
    let gcd = |mut x: i64, mut y: i64| {
        while y != 0 {
            (x, y) = (y, x % y);
        }
        x
    };
    Ok((a / gcd(a, b) * b) as f64 / 1000.0)
}

#[cfg(test)]
mod tests {
    use super::*;

    const ALLOWED: [f64; 5] = [2.0, 5.0, 10.0, 25.0, 50.0];

    #[test]
    fn splits_on_the_grid() {
        assert_eq!(split("M1", 550.0, 11).unwrap(), Fingers { width_um: 50.0, count: 11 });
        assert_eq!(split("M1", 0.45, 1).unwrap().width_um, 0.45);
        assert_eq!(split("M1", 30.0, 3).unwrap().total_um(), 30.0);
    }

    #[test]
    fn width_that_does_not_divide_fails() {
        let error = split("M1", 568.0, 11).unwrap_err().to_string();
        assert!(error.contains("does not split into 11 fingers"), "{error}");
        // 1.005 um a finger lies off the 10 nm grid
        assert!(split("M1", 2.01, 2).is_err());
        assert!(split("M1", 20.0, 0).is_err());
        assert!(split("M1", f64::NAN, 2).is_err());
        assert!(split("M1", -4.0, 2).is_err());
    }

    #[test]
    fn nearest_count() {
        assert_eq!(count(568.0, 50.0), 11);
        assert_eq!(count(1.0, 50.0), 1);
        assert_eq!(count(32.0, 5.0), 6);
    }

    fn flat(widths: &[f64]) -> Vec<(f64, f64)> {
        ALLOWED.iter().zip(widths).map(|(&f, &w)| (f, w)).collect()
    }

    #[test]
    fn widest_finger_that_keeps_the_least_count() {
        assert_eq!(choose("input", &flat(&[568.0; 5]), 4, 0.1).unwrap(), 50.0);
        // exactly the least count at 25 um, and just short of it at 50 um
        assert_eq!(choose("tail", &flat(&[100.0; 5]), 4, 0.1).unwrap(), 25.0);
        assert_eq!(choose("tail", &flat(&[199.9; 5]), 4, 0.1).unwrap(), 25.0);
        assert_eq!(choose("tail", &flat(&[200.0; 5]), 4, 0.1).unwrap(), 50.0);
        // too small for any: the narrowest
        assert_eq!(choose("lead", &flat(&[2.0; 5]), 16, 0.1).unwrap(), 2.0);
        // the order of the candidates does not matter
        let mut reversed = flat(&[568.0; 5]);
        reversed.reverse();
        assert_eq!(choose("input", &reversed, 4, 0.1).unwrap(), 50.0);
    }

    #[test]
    fn a_finger_that_needs_more_width_is_passed_over() {
        // the short NMOS of the input pair at ss, -40 C: 384 um at 2 um fingers, 1100 um at 50 um
        let input = flat(&[384.0, 650.0, 780.0, 900.0, 1100.0]);
        assert_eq!(choose("EP input pair", &input, 4, 0.1).unwrap(), 2.0);
        // just inside and just past the tolerance, in both orders of the widths
        assert_eq!(choose("g", &flat(&[100.0, 110.0, 200.0, 200.0, 200.0]), 4, 0.1).unwrap(), 5.0);
        assert_eq!(choose("g", &flat(&[100.0, 110.1, 200.0, 200.0, 200.0]), 4, 0.1).unwrap(), 2.0);
        assert_eq!(choose("g", &flat(&[110.0, 100.0, 200.0, 200.0, 200.0]), 4, 0.1).unwrap(), 5.0);
    }

    #[test]
    fn garbled_choice_fails() {
        assert!(choose("g", &[], 4, 0.1).is_err());
        assert!(choose("g", &[(2.0, f64::NAN)], 4, 0.1).is_err());
        assert!(choose("g", &[(0.0, 10.0)], 4, 0.1).is_err());
        assert!(choose("g", &[(2.0, 10.0)], 4, f64::NAN).is_err());
        assert!(choose("g", &[(2.0, 10.0)], 4, -0.1).is_err());
    }

    #[test]
    fn common_multiples() {
        assert_eq!(common_multiple_um(100.0, 100.0).unwrap(), 100.0);
        assert_eq!(common_multiple_um(200.0, 50.0).unwrap(), 200.0);
        assert_eq!(common_multiple_um(250.0, 20.0).unwrap(), 500.0);
        assert!(common_multiple_um(0.0, 20.0).is_err());
    }
}
