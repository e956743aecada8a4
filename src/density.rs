use crate::design::{CurrentDensity, MetalLayer};

pub const GRID_UM: f64 = 0.005;

pub fn min_width_um(layer: MetalLayer) -> f64 {
    match layer {
        MetalLayer::Metal1 => 0.16,
        _ => 0.20,
    }
}

// narrow lines have a fixed limit, wider ones a limit per width
pub fn line_capacity_ma(density: &CurrentDensity, layer: MetalLayer, width_um: f64) -> f64 {
    if width_um + 1e-9 < min_width_um(layer) {
        return 0.0;
    }
    let (per_um, narrow_ma, narrow_um) = match layer {
        MetalLayer::Metal1 => (
            density.metal1_ma_per_um,
            density.metal1_narrow_ma,
            density.metal1_narrow_um,
        ),
        _ => (
            density.metal_ma_per_um,
            density.metal_narrow_ma,
            density.metal_narrow_um,
        ),
    };
    if width_um <= narrow_um {
        narrow_ma
    } else {
        per_um * width_um
    }
}

pub fn stack_capacity_ma(density: &CurrentDensity, layers: &[MetalLayer], width_um: f64) -> f64 {
    layers
        .iter()
        .map(|&layer| line_capacity_ma(density, layer, width_um))
        .sum()
}

pub fn required_width_um(density: &CurrentDensity, layers: &[MetalLayer], current_ma: f64) -> f64 {
    let widest_minimum = layers
        .iter()
        .map(|&l| min_width_um(l))
        .fold(0.0, f64::max);
    if stack_capacity_ma(density, layers, widest_minimum) >= current_ma {
        return widest_minimum;
    }
    let mut steps = (widest_minimum / GRID_UM).round() as i64;
    while stack_capacity_ma(density, layers, steps as f64 * GRID_UM) < current_ma {
        steps += 1;
    }
    steps as f64 * GRID_UM
}

pub fn check_line(
    density: &CurrentDensity,
    what: &str,
    layers: &[MetalLayer],
    width_um: f64,
    current_ma: f64,
) -> Result<(), String> {
    let capacity = stack_capacity_ma(density, layers, width_um);
    if capacity + 1e-9 >= current_ma {
        Ok(())
    } else {
        Err(format!(
            "{what}: {width_um:.3} um on {} carries {capacity:.3} mA, below {current_ma:.3} mA",
            layers.iter().map(|l| l.to_string()).collect::<Vec<_>>().join("+")
        ))
    }
}

pub fn check_cuts(what: &str, count: usize, per_cut_ma: f64, current_ma: f64) -> Result<(), String> {
    let capacity = count as f64 * per_cut_ma;
    if capacity + 1e-9 >= current_ma {
        Ok(())
    } else {
        Err(format!(
            "{what}: {count} cuts carry {capacity:.3} mA, below {current_ma:.3} mA"
        ))
    }
}

#[cfg(test)]
pub mod tests {
    use super::*;
    use MetalLayer::*;

    pub fn process_spec() -> CurrentDensity {
        CurrentDensity {
            metal1_ma_per_um: 1.0,
            metal1_narrow_ma: 0.36,
            metal1_narrow_um: 0.36,
            metal_ma_per_um: 2.0,
            metal_narrow_ma: 0.6,
            metal_narrow_um: 0.3,
            contact_ma: 0.3,
            via_ma: 0.4,
        }
    }

    #[test]
    fn narrow_and_wide_limits() {
        let d = process_spec();
        assert_eq!(line_capacity_ma(&d, Metal1, 0.16), 0.36);
        assert_eq!(line_capacity_ma(&d, Metal1, 0.15), 0.0);
        assert!((line_capacity_ma(&d, Metal1, 0.5) - 0.5).abs() < 1e-12);
        assert_eq!(line_capacity_ma(&d, Metal2, 0.25), 0.6);
        assert!((line_capacity_ma(&d, Metal3, 3.75) - 7.5).abs() < 1e-12);
    }

    #[test]
    fn output_line_width_from_process_spec() {
        // 10 mA peak with a margin of 1.5 on Metal2 and Metal3 at 2 mA/um each:
        // 15 mA / (2 x 2 mA/um) = 3.75 um
        let width = required_width_um(&process_spec(), &[Metal2, Metal3], 10.0 * 1.5);
        assert!((width - 3.75).abs() < 1e-9, "{width}");
    }

    #[test]
    fn width_at_bound_passes_and_just_below_fails() {
        let d = process_spec();
        check_line(&d, "vout", &[Metal2, Metal3], 3.75, 15.0).unwrap();
        let error = check_line(&d, "vout", &[Metal2, Metal3], 3.745, 15.0).unwrap_err();
        assert!(error.contains("below 15.000 mA"), "{error}");
    }

    #[test]
    fn narrow_stack_uses_minimum_width() {
        let width = required_width_um(&process_spec(), &[Metal2], 0.5);
        assert_eq!(width, 0.2);
    }

    #[test]
    fn cuts_at_bound_pass_and_one_fewer_fails() {
        check_cuts("drain", 5, 0.3, 1.5).unwrap();
        assert!(check_cuts("drain", 4, 0.3, 1.5).is_err());
    }
}
