use serde::Serialize;

use crate::design::Polarity;
use crate::model::circuit::{Amplifier, Mos};
use crate::model::loops::AmplifierSignals;

// Pelgrom spread of delta VT between two devices of unequal area
pub fn pair_sigma_mv(avt_mv_um: f64, area_a_um2: f64, area_b_um2: f64) -> f64 {
    avt_mv_um * ((1.0 / area_a_um2 + 1.0 / area_b_um2) / 2.0).sqrt()
}

#[derive(Debug, Clone, Serialize)]
pub struct PairShare {
    pub amplifier: String,
    pub pair: String,
    pub sigma_vt_mv: f64,
    pub gain_to_input: f64,
    pub sigma_input_mv: f64,
    pub share_pct: f64,
}

#[derive(Debug, Clone, Serialize)]
pub struct Budget {
    pub pairs: Vec<PairShare>,
    pub sigma_en_mv: f64,
    pub sigma_ep_mv: f64,
    pub sigma_difference_mv: f64,
}

pub struct Coefficients {
    pub nmos_mv_um: f64,
    pub pmos_mv_um: f64,
}

impl Coefficients {
    fn of(&self, device: &Mos) -> f64 {
        match device.polarity() {
            Polarity::N => self.nmos_mv_um,
            Polarity::P => self.pmos_mv_um,
        }
    }
}

// every ratio pair of one amplifier, referred to its input through the degenerated gm of the fed
// device
fn amplifier_pairs(
    amplifier: &Amplifier,
    s: &AmplifierSignals,
    avt: &Coefficients,
) -> Vec<PairShare> {
    let gm_in = s.gm_in();
    let entry = |pair: String, a: &Mos, b: &Mos, gain: f64| {
        let sigma = pair_sigma_mv(avt.of(a), a.area_um2(), b.area_um2());
        PairShare {
            amplifier: amplifier.name.clone(),
            pair,
            sigma_vt_mv: sigma,
            gain_to_input: gain,
            sigma_input_mv: sigma * gain,
            share_pct: 0.0,
        }
    };
    let names = |a: &Mos, b: &Mos| format!("{}:{}", a.name, b.name);
    vec![
        entry(
            names(&amplifier.input_other, &amplifier.input_fed),
            &amplifier.input_other,
            &amplifier.input_fed,
            1.0,
        ),
        entry(
            names(&amplifier.diode, &amplifier.mirror),
            &amplifier.diode,
            &amplifier.mirror,
            s.mirror.gm / gm_in,
        ),
        entry(
            names(&amplifier.tail, &amplifier.source),
            &amplifier.tail,
            &amplifier.source,
            s.source.gm / gm_in,
        ),
        // a tail half that carries more pushes its surplus through R_D, which offsets the input
        // by delta I R_D / 2
        entry(
            names(&amplifier.tail_half("A"), &amplifier.tail_half("B")),
            &amplifier.tail_half("A"),
            &amplifier.tail_half("B"),
            s.tail.gm / 2.0 * s.degeneration_ohm / 2.0,
        ),
        // the cascode's VT moves the source's drain, which its output conductance turns into current
        entry(
            amplifier.control.name.clone(),
            &amplifier.control,
            &amplifier.input_other,
            s.source.gds / gm_in,
        ),
    ]
}

pub fn budget(
    en: (&Amplifier, &AmplifierSignals),
    ep: (&Amplifier, &AmplifierSignals),
    avt: &Coefficients,
) -> Budget {
    let mut pairs = amplifier_pairs(en.0, en.1, avt);
    let ep_pairs = amplifier_pairs(ep.0, ep.1, avt);
    let root = |list: &[PairShare]| {
        list.iter()
            .map(|p| p.sigma_input_mv.powi(2))
            .sum::<f64>()
            .sqrt()
    };
    let (sigma_en, sigma_ep) = (root(&pairs), root(&ep_pairs));
    pairs.extend(ep_pairs);
    let total = sigma_en.powi(2) + sigma_ep.powi(2);
    for pair in &mut pairs {
        pair.share_pct = 100.0 * pair.sigma_input_mv.powi(2) / total;
    }
    Budget {
        pairs,
        sigma_en_mv: sigma_en,
        sigma_ep_mv: sigma_ep,
        sigma_difference_mv: total.sqrt(),
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn pair_offset_by_hand() {
        // A_VT 9.12 mV um over two 100 um2 devices: 9.12 / sqrt(100) = 0.912 mV
        assert!((pair_sigma_mv(9.12, 100.0, 100.0) - 0.912).abs() < 1e-6);
        // 50 and 200 um2: 9.12 * sqrt((1/50 + 1/200) / 2) = 1.0196 mV, in either order
        assert!((pair_sigma_mv(9.12, 50.0, 200.0) - 1.0196).abs() < 1e-3);
        assert!((pair_sigma_mv(9.12, 200.0, 50.0) - 1.0196).abs() < 1e-3);
    }
}
