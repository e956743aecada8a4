use serde::Serialize;

#[derive(Debug, Clone, Copy, PartialEq, Eq, Serialize)]
#[serde(rename_all = "lowercase")]
pub enum Sense {
    Least,
    Greatest,
}

// the worst entry of a figure over corners and bias points: the least or the greatest value
pub fn worst<T>(entries: &[(T, f64)], sense: Sense) -> Result<&(T, f64), String> {
    if let Some(bad) = entries.iter().position(|(_, value)| !value.is_finite()) {
        return Err(format!("entry {bad} of the figure is not a finite number"));
    }
    let pick = match sense {
        Sense::Least => entries.iter().min_by(|a, b| a.1.total_cmp(&b.1)),
        Sense::Greatest => entries.iter().max_by(|a, b| a.1.total_cmp(&b.1)),
    };
    pick.ok_or_else(|| "the figure has no entries".to_string())
}

impl Sense {
    // every comparison with NaN is false, so a NaN value or limit is never met
    pub fn meets(self, value: f64, limit: f64) -> bool {
        match self {
            Sense::Least => value >= limit,
            Sense::Greatest => value <= limit,
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn least_in_both_orders() {
        let rising = [("tt", 61.0), ("ss", 58.5)];
        let falling = [("ss", 58.5), ("tt", 61.0)];
        assert_eq!(worst(&rising, Sense::Least).unwrap().0, "ss");
        assert_eq!(worst(&falling, Sense::Least).unwrap().0, "ss");
    }

    #[test]
    fn greatest_in_both_orders() {
        let rising = [("tt", 2.4), ("ff", 3.1)];
        let falling = [("ff", 3.1), ("tt", 2.4)];
        assert_eq!(worst(&rising, Sense::Greatest).unwrap().0, "ff");
        assert_eq!(worst(&falling, Sense::Greatest).unwrap().0, "ff");
    }

    #[test]
    fn empty_or_garbled_figures_fail() {
        let empty: [(&str, f64); 0] = [];
        assert!(worst(&empty, Sense::Least).is_err());
        assert!(worst(&[("tt", 1.0), ("ss", f64::NAN)], Sense::Greatest).is_err());
    }

    #[test]
    fn least_meets_down_to_its_limit() {
        assert!(Sense::Least.meets(60.0, 60.0));
        assert!(!Sense::Least.meets(59.99, 60.0));
    }

    #[test]
    fn greatest_meets_up_to_its_limit() {
        assert!(Sense::Greatest.meets(4.5, 4.5));
        assert!(!Sense::Greatest.meets(4.51, 4.5));
    }

    #[test]
    fn nan_meets_no_limit() {
        for sense in [Sense::Least, Sense::Greatest] {
            assert!(!sense.meets(f64::NAN, 60.0));
            assert!(!sense.meets(60.0, f64::NAN));
        }
    }
}
