use serde::{Deserialize, Serialize};

use crate::model::loops::Loop;

#[derive(Debug, Clone, Deserialize, Serialize)]
#[serde(deny_unknown_fields)]
pub struct Load {
    pub resistance_ohm: f64,
    pub capacitance_pf: f64,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq, Deserialize, Serialize)]
#[serde(rename_all = "lowercase")]
pub enum Passive {
    Typ,
    Wcs,
    Bcs,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq, Deserialize, Serialize)]
#[serde(rename_all = "lowercase")]
pub enum Role {
    Spec,
    Headroom,
    Crossing,
}

#[derive(Debug, Clone, Deserialize, Serialize)]
#[serde(deny_unknown_fields)]
pub struct Corner {
    pub name: String,
    pub mos: String,
    pub vdd_v: f64,
    pub temp_c: f64,
    pub resistor: Passive,
    pub capacitor: Passive,
    pub role: Role,
}

#[derive(Debug, Clone, Deserialize, Serialize)]
#[serde(deny_unknown_fields)]
pub struct BiasChoice {
    pub ibias_ua: Vec<f64>,
    pub nominal_ua: f64,
    pub n: u32,
    pub en_tail_ratio: f64,
}

#[derive(Debug, Clone, Deserialize, Serialize)]
#[serde(deny_unknown_fields)]
pub struct AmplifierChoice {
    pub input_length_um: f64,
    pub mirror_length_um: f64,
    pub ep_mirror_length_um: f64,
    pub source_length_um: f64,
    pub cascode_length_um: f64,
    pub compensation_length_um: f64,
    pub bias_cascode_length_um: f64,
    pub input_gm_id: f64,
    pub source_gm_id: f64,
    pub cascode_gm_id: f64,
    pub mirror_gm_id: f64,
    pub ep_mirror_gm_id: f64,
    pub reference_ratio: u32,
    pub gain_db: f64,
    pub gain_resistor_width_um: f64,
    pub degeneration: f64,
}

#[derive(Debug, Clone, Deserialize, Serialize)]
#[serde(deny_unknown_fields)]
pub struct Targets {
    pub alone_crossover_mhz: [f64; 2],
    pub both_crossover_mhz: [f64; 2],
    pub phase_margin_deg: f64,
    pub loop_n_allowance_deg: f64,
    pub loop_p_allowance_deg: f64,
    pub bandwidth_mhz: f64,
    pub loaded_peak_v: f64,
    pub output_current_ma: f64,
    pub iq_max_ma: f64,
    pub output_current_min_ma: f64,
    pub samples: u32,
    pub sample_sigma: f64,
    pub headroom_v: f64,
    pub compensation_overdrive_v: f64,
}

impl Targets {
    // the model's phase margin of each loop must clear the target by the allowance for its own
    // error; both loops together at rest go without one
    pub fn phase_margin_limit_deg(&self, which: Loop) -> f64 {
        self.phase_margin_deg
            + match which {
                Loop::N => self.loop_n_allowance_deg,
                Loop::P => self.loop_p_allowance_deg,
                Loop::Both => 0.0,
            }
    }
}

// current sources and cascodes stay at 1 um or more for output resistance and matching; the
// input pairs and mirrors may go down to the kit's shortest 3.3 V NMOS, because their
// capacitance sets the amplifiers' second poles
pub const AMPLIFIER_MIN_LENGTH_UM: f64 = 1.0;
pub const SIGNAL_MIN_LENGTH_UM: f64 = 0.45;

fn positive(name: &str, value: f64) -> Result<(), String> {
    if value > 0.0 && value.is_finite() {
        Ok(())
    } else {
        Err(format!("{name} is {value}, it must be a positive number"))
    }
}

fn band(name: &str, band: [f64; 2]) -> Result<(), String> {
    positive(name, band[0])?;
    positive(name, band[1])?;
    if band[0] >= band[1] {
        return Err(format!(
            "{name} is [{}, {}], its low end must lie below its high end",
            band[0], band[1]
        ));
    }
    Ok(())
}

pub fn validate(
    load: &Load,
    corners: &[Corner],
    bias: &BiasChoice,
    amplifier: &AmplifierChoice,
    targets: &Targets,
) -> Result<(), String> {
    positive("load.resistance_ohm", load.resistance_ohm)?;
    positive("load.capacitance_pf", load.capacitance_pf)?;

    if !corners.iter().any(|c| c.role == Role::Spec) {
        return Err("no corner has role \"spec\"".into());
    }
    for corner in corners {
        positive(&format!("corner {} vdd_v", corner.name), corner.vdd_v)?;
        if !(-40.0..=125.0).contains(&corner.temp_c) {
            return Err(format!(
                "corner {} temp_c is {}, outside -40 to 125 C",
                corner.name, corner.temp_c
            ));
        }
        if corners.iter().filter(|c| c.name == corner.name).count() > 1 {
            return Err(format!("corner {} is given twice", corner.name));
        }
    }

    if bias.ibias_ua.is_empty() {
        return Err("bias.ibias_ua is empty".into());
    }
    for &current in &bias.ibias_ua {
        positive("bias.ibias_ua", current)?;
    }
    positive("bias.nominal_ua", bias.nominal_ua)?;
    if !bias.ibias_ua.contains(&bias.nominal_ua) {
        return Err(format!(
            "bias.nominal_ua {} is not one of bias.ibias_ua",
            bias.nominal_ua
        ));
    }
    if bias.n == 0 {
        return Err("bias.n is 0".into());
    }
    positive("bias.en_tail_ratio", bias.en_tail_ratio)?;

    for (name, length, least) in [
        (
            "amplifier.input_length_um",
            amplifier.input_length_um,
            SIGNAL_MIN_LENGTH_UM,
        ),
        (
            "amplifier.mirror_length_um",
            amplifier.mirror_length_um,
            SIGNAL_MIN_LENGTH_UM,
        ),
        (
            "amplifier.ep_mirror_length_um",
            amplifier.ep_mirror_length_um,
            SIGNAL_MIN_LENGTH_UM,
        ),
        (
            "amplifier.source_length_um",
            amplifier.source_length_um,
            AMPLIFIER_MIN_LENGTH_UM,
        ),
        (
            "amplifier.cascode_length_um",
            amplifier.cascode_length_um,
            AMPLIFIER_MIN_LENGTH_UM,
        ),
        (
            "amplifier.bias_cascode_length_um",
            amplifier.bias_cascode_length_um,
            AMPLIFIER_MIN_LENGTH_UM,
        ),
    ] {
        positive(name, length)?;
        if length < least {
            return Err(format!("{name} is {length} um, it must be at least {least} um"));
        }
    }
    positive(
        "amplifier.compensation_length_um",
        amplifier.compensation_length_um,
    )?;
    positive("amplifier.input_gm_id", amplifier.input_gm_id)?;
    positive("amplifier.source_gm_id", amplifier.source_gm_id)?;
    positive("amplifier.cascode_gm_id", amplifier.cascode_gm_id)?;
    positive("amplifier.mirror_gm_id", amplifier.mirror_gm_id)?;
    positive("amplifier.ep_mirror_gm_id", amplifier.ep_mirror_gm_id)?;
    if amplifier.reference_ratio == 0 {
        return Err("amplifier.reference_ratio is 0".into());
    }
    positive("amplifier.gain_db", amplifier.gain_db)?;
    positive("amplifier.degeneration", amplifier.degeneration)?;
    positive(
        "amplifier.gain_resistor_width_um",
        amplifier.gain_resistor_width_um,
    )?;

    band("targets.alone_crossover_mhz", targets.alone_crossover_mhz)?;
    band("targets.both_crossover_mhz", targets.both_crossover_mhz)?;
    positive("targets.phase_margin_deg", targets.phase_margin_deg)?;
    for (name, allowance) in [
        ("loop_n_allowance_deg", targets.loop_n_allowance_deg),
        ("loop_p_allowance_deg", targets.loop_p_allowance_deg),
    ] {
        if !(allowance.is_finite() && allowance >= 0.0) {
            return Err(format!(
                "targets.{name} is {allowance}, it must be a finite number of at least 0"
            ));
        }
    }
    positive("targets.bandwidth_mhz", targets.bandwidth_mhz)?;
    positive("targets.loaded_peak_v", targets.loaded_peak_v)?;
    positive("targets.output_current_ma", targets.output_current_ma)?;
    positive("targets.iq_max_ma", targets.iq_max_ma)?;
    positive(
        "targets.output_current_min_ma",
        targets.output_current_min_ma,
    )?;
    if targets.samples < 2 {
        return Err(format!(
            "targets.samples is {}, at least 2 are needed",
            targets.samples
        ));
    }
    positive("targets.sample_sigma", targets.sample_sigma)?;
    positive("targets.headroom_v", targets.headroom_v)?;
    positive(
        "targets.compensation_overdrive_v",
        targets.compensation_overdrive_v,
    )?;
    Ok(())
}
