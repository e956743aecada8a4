use std::fmt;
use std::path::{Path, PathBuf};

use serde::de::DeserializeOwned;
use serde::Deserialize;
use thiserror::Error;

use crate::model::description::{self, AmplifierChoice, BiasChoice, Corner, Load, Targets};

pub const KIT: &str = "ihp-sg13g2";

pub fn pdk_root() -> PathBuf {
    PathBuf::from(std::env::var("PDK_ROOT").unwrap_or_else(|_| "/opt/pdk".into()))
}

pub fn kit_root() -> PathBuf {
    pdk_root().join(KIT)
}

#[derive(Debug, Error)]
pub enum DesignError {
    #[error("{path}: cannot read: {source}")]
    Read {
        path: String,
        source: std::io::Error,
    },
    #[error("{path}: {message}")]
    Parse { path: String, message: String },
    #[error("{path}: {message}")]
    Invalid { path: String, message: String },
}

// reads a TOML description and checks it with its own rules
pub fn load_toml<T: DeserializeOwned>(
    path: &Path,
    validate: impl Fn(&T) -> Result<(), String>,
) -> Result<T, DesignError> {
    let shown = path.display().to_string();
    let text = std::fs::read_to_string(path).map_err(|source| DesignError::Read {
        path: shown.clone(),
        source,
    })?;
    parse_toml(&text, &shown, validate)
}

pub fn parse_toml<T: DeserializeOwned>(
    text: &str,
    shown: &str,
    validate: impl Fn(&T) -> Result<(), String>,
) -> Result<T, DesignError> {
    let parsed: T = toml::from_str(text).map_err(|e| DesignError::Parse {
        path: shown.to_string(),
        message: e.message().to_string(),
    })?;
    validate(&parsed).map_err(|message| DesignError::Invalid {
        path: shown.to_string(),
        message,
    })?;
    Ok(parsed)
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Design {
    pub name: String,
    pub kit: String,
    pub output_pair: OutputPair,
    pub current_density: CurrentDensity,
    pub load: Load,
    #[serde(rename = "corner")]
    pub corners: Vec<Corner>,
    pub bias: BiasChoice,
    pub amplifier: AmplifierChoice,
    pub fingers: FingerChoice,
    pub targets: Targets,
}

// finger widths that the sizer may give a device group, each swept in the tables as a one-finger instance
#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct FingerChoice {
    pub widths_um: Vec<f64>,
    pub least: u32,
    pub least_trimmed: u32,
    pub tolerance: f64,
}

impl FingerChoice {
    pub fn narrowest_um(&self) -> f64 {
        self.widths_um[0]
    }

    fn validate(&self) -> Result<(), String> {
        if self.widths_um.is_empty() {
            return Err("fingers.widths_um is empty".into());
        }
        for pair in self.widths_um.windows(2) {
            if !(pair[1] > pair[0]) {
                return Err(format!("fingers.widths_um must rise, {} is followed by {}", pair[0], pair[1]));
            }
        }
        for &width in &self.widths_um {
            if !(width >= 1.0 && width.is_finite() && on_grid(width, 0.01)) {
                return Err(format!("fingers.widths_um: {width} um must be at least 1 um and on the 10 nm grid"));
            }
        }
        if !(self.tolerance.is_finite() && self.tolerance >= 0.0) {
            return Err(format!("fingers.tolerance is {}, it must be zero or positive", self.tolerance));
        }
        if self.least == 0 || self.least_trimmed == 0 {
            return Err("fingers.least and fingers.least_trimmed must be at least 1".into());
        }
        Ok(())
    }
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct OutputPair {
    pub cell: String,
    pub peak_current_ma: f64,
    pub current_margin: f64,
    pub line_layers: Vec<MetalLayer>,
    pub nmos: Device,
    pub pmos: Device,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Device {
    pub name: String,
    pub model: String,
    pub length_um: f64,
    pub width_um: f64,
    pub fingers: u32,
    pub dummies: u32,
    pub guard_ring: GuardRing,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq, Deserialize)]
#[serde(rename_all = "lowercase")]
pub enum GuardRing {
    Ptap,
    Ntap,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord, Deserialize)]
pub enum MetalLayer {
    Metal1,
    Metal2,
    Metal3,
    Metal4,
    Metal5,
}

impl fmt::Display for MetalLayer {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        write!(f, "{self:?}")
    }
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct CurrentDensity {
    pub metal1_ma_per_um: f64,
    pub metal1_narrow_ma: f64,
    pub metal1_narrow_um: f64,
    pub metal_ma_per_um: f64,
    pub metal_narrow_ma: f64,
    pub metal_narrow_um: f64,
    pub contact_ma: f64,
    pub via_ma: f64,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Polarity {
    N,
    P,
}

#[derive(Debug, PartialEq)]
pub struct KitDevice {
    pub model: &'static str,
    pub pcell: &'static str,
    pub polarity: Polarity,
    pub min_length_um: f64,
}

// thick-oxide devices of the kit that the writers know
pub const KIT_DEVICES: [KitDevice; 2] = [
    KitDevice {
        model: "sg13_hv_nmos",
        pcell: "nmosHV",
        polarity: Polarity::N,
        min_length_um: 0.45,
    },
    KitDevice {
        model: "sg13_hv_pmos",
        pcell: "pmosHV",
        polarity: Polarity::P,
        min_length_um: 0.40,
    },
];

impl Device {
    pub fn kit_device(&self) -> &'static KitDevice {
        KIT_DEVICES
            .iter()
            .find(|d| d.model == self.model)
            .expect("model checked at load")
    }

    pub fn finger_width_um(&self) -> f64 {
        self.width_um / self.fingers as f64
    }

    pub fn drawn(&self) -> Result<crate::fingers::Fingers, crate::fingers::FingerError> {
        crate::fingers::split(&self.name, self.width_um, self.fingers)
    }

    // dummies at both ends included
    pub fn gates(&self) -> u32 {
        self.fingers + 2 * self.dummies
    }
}

impl Design {
    pub fn load(path: &Path) -> Result<Design, DesignError> {
        load_toml(path, Design::validate)
    }

    pub fn parse(text: &str, shown: &str) -> Result<Design, DesignError> {
        parse_toml(text, shown, Design::validate)
    }

    fn validate(&self) -> Result<(), String> {
        if self.kit != KIT {
            return Err(format!(
                "kit '{}' is not supported, only {KIT} is",
                self.kit
            ));
        }
        check_name(&self.name)?;
        let pair = &self.output_pair;
        check_name(&pair.cell)?;
        positive("output_pair.peak_current_ma", pair.peak_current_ma)?;
        if !(pair.current_margin >= 1.0) {
            return Err(format!(
                "output_pair.current_margin is {}, it must be at least 1",
                pair.current_margin
            ));
        }
        if pair.line_layers.is_empty() {
            return Err("output_pair.line_layers is empty".into());
        }
        if pair.line_layers.contains(&MetalLayer::Metal1) {
            return Err("output_pair.line_layers: the output line is drawn on Metal2 to Metal5 only".into());
        }
        check_device("output_pair.nmos", &pair.nmos, Polarity::N)?;
        check_device("output_pair.pmos", &pair.pmos, Polarity::P)?;
        let density = &self.current_density;
        for (key, value) in [
            ("metal1_ma_per_um", density.metal1_ma_per_um),
            ("metal1_narrow_ma", density.metal1_narrow_ma),
            ("metal1_narrow_um", density.metal1_narrow_um),
            ("metal_ma_per_um", density.metal_ma_per_um),
            ("metal_narrow_ma", density.metal_narrow_ma),
            ("metal_narrow_um", density.metal_narrow_um),
            ("contact_ma", density.contact_ma),
            ("via_ma", density.via_ma),
        ] {
            positive(&format!("current_density.{key}"), value)?;
        }
        self.fingers.validate()?;
        description::validate(&self.load, &self.corners, &self.bias, &self.amplifier, &self.targets)

    }
}

fn check_name(name: &str) -> Result<(), String> {
    let good = !name.is_empty()
        && name.chars().next().is_some_and(|c| c.is_ascii_lowercase())
        && name
            .chars()
            .all(|c| c.is_ascii_lowercase() || c.is_ascii_digit() || c == '_');
    if good {
        Ok(())
    } else {
        Err(format!(
            "name '{name}' must be lower case letters, digits and underscores"
        ))
    }
}

fn positive(key: &str, value: f64) -> Result<(), String> {
    if value.is_finite() && value > 0.0 {
        Ok(())
    } else {
        Err(format!("{key} is {value}, it must be positive"))
    }
}

fn check_device(key: &str, device: &Device, polarity: Polarity) -> Result<(), String> {
    let kit = KIT_DEVICES
        .iter()
        .find(|d| d.model == device.model)
        .ok_or_else(|| format!("{key}.model '{}' is not a device of {KIT}", device.model))?;
    if kit.polarity != polarity {
        return Err(format!(
            "{key}.model '{}' has the wrong polarity for this position",
            device.model
        ));
    }
    if device.name.is_empty() || !device.name.chars().all(|c| c.is_ascii_alphanumeric()) {
        return Err(format!("{key}.name '{}' must be letters and digits", device.name));
    }
    positive(&format!("{key}.width_um"), device.width_um)?;
    if !(device.length_um + 1e-9 >= kit.min_length_um) {
        return Err(format!(
            "{key}.length_um is {}, below the kit's {} um for {}",
            device.length_um, kit.min_length_um, device.model
        ));
    }
    if !on_grid(device.length_um, 0.005) {
        return Err(format!("{key}.length_um {} is off the 5 nm grid", device.length_um));
    }
    if device.fingers < 2 || device.fingers % 2 != 0 {
        return Err(format!(
            "{key}.fingers is {}, it must be even so that both ends are sources",
            device.fingers
        ));
    }
    if device.dummies == 0 {
        return Err(format!("{key}.dummies must be at least 1"));
    }
    device.drawn().map_err(|error| format!("{key}: {error}"))?;
    // the PCell drops contacts on fingers off the 10 nm grid
    let finger = device.finger_width_um();
    if finger < 1.0 || !on_grid(finger, 0.01) {
        return Err(format!(
            "{key}: finger width {finger} um must be at least 1 um and on the 10 nm grid"
        ));
    }
    let ring = match polarity {
        Polarity::N => GuardRing::Ptap,
        Polarity::P => GuardRing::Ntap,
    };
    if device.guard_ring != ring {
        return Err(format!(
            "{key}.guard_ring must be {:?} for this device",
            ring
        ));
    }
    Ok(())
}

fn on_grid(value: f64, grid: f64) -> bool {
    let steps = value / grid;
    (steps - steps.round()).abs() < 1e-6
}

#[cfg(test)]
mod tests {
    use super::*;

    fn case(name: &str) -> String {
        let path = format!("{}/tests/cases/{name}", env!("CARGO_MANIFEST_DIR"));
        std::fs::read_to_string(&path).unwrap_or_else(|e| panic!("{path}: {e}"))
    }

    fn error_of(name: &str) -> String {
        match Design::parse(&case(name), name) {
            Ok(_) => panic!("{name} was accepted"),
            Err(e) => e.to_string(),
        }
    }

    #[test]
    fn driver_description_loads() {
        let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("designs/line_driver.toml");
        let design = Design::load(&path).unwrap();
        assert_eq!(design.output_pair.nmos.gates(), 22);
        assert_eq!(design.output_pair.pmos.finger_width_um(), 10.0);
    }

    #[test]
    fn garbled_file_fails() {
        assert!(error_of("design_garbled.toml").contains("design_garbled.toml"));
    }

    #[test]
    fn missing_field_fails() {
        assert!(error_of("design_missing_width.toml").contains("width_um"));
    }

    #[test]
    fn unknown_key_fails() {
        assert!(error_of("design_unknown_key.toml").contains("finger_width"));
    }

    #[test]
    fn wrong_kit_fails() {
        assert!(error_of("design_nokit.toml").contains("nokit"));
    }

    #[test]
    fn length_below_kit_minimum_fails() {
        let text = case("design_base.toml").replace("length_um = 0.45", "length_um = 0.445");
        let error = Design::parse(&text, "short").unwrap_err().to_string();
        assert!(error.contains("below the kit"), "{error}");
    }

    #[test]
    fn odd_fingers_fail() {
        let text = case("design_base.toml").replace("fingers = 20", "fingers = 21");
        assert!(Design::parse(&text, "odd").is_err());
    }

    #[test]
    fn swapped_polarity_fails() {
        let text = case("design_base.toml").replace("sg13_hv_pmos", "sg13_hv_nmos");
        let error = Design::parse(&text, "swapped").unwrap_err().to_string();
        assert!(error.contains("polarity"), "{error}");
    }

    #[test]
    fn margin_below_one_fails() {
        let text = case("design_base.toml").replace("current_margin = 1.5", "current_margin = 0.99");
        assert!(Design::parse(&text, "margin").is_err());
    }

    fn with_targets(from: &str, to: &str) -> Result<Design, DesignError> {
        let text = case("design_base.toml");
        assert!(text.contains(from), "design_base.toml has no '{from}'");
        Design::parse(&text.replace(from, to), "targets")
    }

    #[test]
    fn allowance_just_past_zero() {
        for key in ["loop_n_allowance_deg", "loop_p_allowance_deg"] {
            let from = format!("{key} = 0.0");
            assert!(with_targets(&from, &from).is_ok());
            let error = with_targets(&from, &format!("{key} = -0.01")).unwrap_err().to_string();
            assert!(error.contains(&format!("{key} is -0.01")), "{error}");
            for garbled in ["inf", "nan", "\"none\""] {
                let to = format!("{key} = {garbled}");
                assert!(with_targets(&from, &to).is_err(), "{to} was accepted");
            }
        }
    }

    #[test]
    fn bandwidth_must_be_positive() {
        let from = "bandwidth_mhz = 100.0";
        assert!(with_targets(from, "bandwidth_mhz = 0.001").is_ok());
        for refused in ["0.0", "-100.0", "inf", "nan"] {
            let to = format!("bandwidth_mhz = {refused}");
            let error = with_targets(from, &to).unwrap_err().to_string();
            assert!(error.contains("targets.bandwidth_mhz"), "{to}: {error}");
        }
        assert!(with_targets(&format!("{from}\n"), "").is_err());
    }

    #[test]
    fn finger_choice_is_checked() {
        let from = "widths_um = [2.0, 5.0, 10.0, 25.0, 50.0]";
        assert!(with_targets(from, "widths_um = [10.0]").is_ok());
        for refused in ["[]", "[5.0, 2.0]", "[2.0, 2.0]", "[0.99, 2.0]", "[2.005, 5.0]", "[2.0, nan]"] {
            let to = format!("widths_um = {refused}");
            let error = with_targets(from, &to).unwrap_err().to_string();
            assert!(error.contains("fingers.widths_um"), "{to}: {error}");
        }
        assert!(with_targets("tolerance = 0.1", "tolerance = 0.0").is_ok());
        assert!(with_targets("tolerance = 0.1", "tolerance = -0.01").is_err());
        assert!(with_targets("least = 4", "least = 0").is_err());
        assert!(with_targets("least_trimmed = 16", "least_trimmed = 0").is_err());
    }

    #[test]
    fn crossing_role_loads() {
        let design = with_targets("role = \"headroom\"", "role = \"crossing\"").unwrap();
        let ss_cold = design.corners.iter().find(|c| c.name == "ss_cold").unwrap();
        assert_eq!(ss_cold.role, description::Role::Crossing);
        assert!(with_targets("role = \"headroom\"", "role = \"cross\"").is_err());
    }

    #[test]
    fn base_case_loads() {
        Design::parse(&case("design_base.toml"), "base").unwrap();
    }
}
