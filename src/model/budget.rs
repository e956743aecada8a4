use serde::Serialize;

use crate::design::Polarity;
use crate::model::circuit::{Amplifier, Mos, SmallSignal};
use crate::model::loops::{dc_gain_db, AmplifierSignals};
use crate::model::sizer::Spread;
use crate::tables::length::LengthTable;
use crate::tables::TableError;

// Pelgrom spread of delta VT between two devices of unequal area
pub fn pair_sigma_mv(avt_mv_um: f64, area_a_um2: f64, area_b_um2: f64) -> f64 {
    avt_mv_um * ((1.0 / area_a_um2 + 1.0 / area_b_um2) / 2.0).sqrt()
}

#[derive(Debug, Clone, Serialize)]
pub struct PairShare {
    pub amplifier: String,
    pub pair: String,
    pub sigma_vt_mv: f64,
    pub sigma_length_mv: f64,
    pub gain_to_input: f64,
    pub sigma_input_mv: f64,
    pub share_pct: f64,
    pub sigma_length_finger_mv: f64,
    pub sigma_input_finger_mv: f64,
}

#[derive(Debug, Clone, Serialize)]
pub struct Budget {
    pub pairs: Vec<PairShare>,
    pub sigma_en_mv: f64,
    pub sigma_ep_mv: f64,
    pub sigma_difference_mv: f64,
    pub sigma_en_finger_mv: f64,
    pub sigma_ep_finger_mv: f64,
    pub sigma_difference_finger_mv: f64,
}

// the two netlist forms of the length draw: every device as the instances that the code counts
// for it, or every finger its own instance
#[derive(Debug, Clone, Copy, PartialEq)]
pub enum Form {
    Device,
    Finger,
}

pub struct Coefficients {
    pub nmos_mv_um: f64,
    pub pmos_mv_um: f64,
    pub length: LengthTable,
}

impl Coefficients {
    fn of(&self, device: &Mos) -> f64 {
        match device.polarity() {
            Polarity::N => self.nmos_mv_um,
            Polarity::P => self.pmos_mv_um,
        }
    }

    // the kit draws L once for each instance, whatever its area, so a device drawn as several
    // instances averages its draws
    fn length_mv(&self, side: Side, form: Form) -> Result<f64, TableError> {
        let (device, signal, instances) = side;
        let count = match form {
            Form::Device => instances,
            Form::Finger => device.drawn().count,
        };
        if count == 0 {
            return Err(TableError::OutOfGrid(format!("{} is drawn as no instance", device.name)));
        }
        let density = signal.id_a.abs() * 1e6 * device.l_um / device.width_um();
        let one = self.length.instance_sigma_mv(&device.model, device.l_um, density, signal.vsb_v)?;
        Ok(one / (count as f64).sqrt())
    }
}

// a device, its operating point and the number of instances it is drawn as in the per-device form
type Side<'a> = (&'a Mos, &'a SmallSignal, u32);

// every ratio pair of one amplifier, referred to its input through the degenerated gm of the fed
// device
fn amplifier_pairs(
    amplifier: &Amplifier,
    s: &AmplifierSignals,
    bias_diode: &Mos,
    output: &Mos,
    coefficients: &Coefficients,
) -> Result<Vec<PairShare>, TableError> {
    let gm_in = s.gm_in();
    let gain = 10f64.powf(dc_gain_db(s) / 20.0);
    // the bias diode runs at the density of the tail, whose gate it shares
    let bias_signal = s.tail.scaled(bias_diode.width_um() / amplifier.tail.width_um());
    let entry = |pair: String, a: Side, b: Option<Side>, vt_mv: f64, gain: f64| -> Result<PairShare, TableError> {
        let named = |error: TableError| TableError::OutOfGrid(format!("{pair}: {error}"));
        let length = |form: Form| -> Result<f64, TableError> {
            let mut squared = coefficients.length_mv(a, form).map_err(named)?.powi(2);
            if let Some(b) = b {
                squared += coefficients.length_mv(b, form).map_err(named)?.powi(2);
            }
            Ok(squared.sqrt())
        };
        let (sigma_length_mv, sigma_length_finger_mv) = (length(Form::Device)?, length(Form::Finger)?);
        Ok(PairShare {
            amplifier: amplifier.name.clone(),
            pair,
            sigma_vt_mv: vt_mv,
            sigma_length_mv,
            gain_to_input: gain,
            sigma_input_mv: vt_mv.hypot(sigma_length_mv) * gain,
            share_pct: 0.0,
            sigma_length_finger_mv,
            sigma_input_finger_mv: vt_mv.hypot(sigma_length_finger_mv) * gain,
        })
    };
    let vt = |a: &Mos, b: &Mos| pair_sigma_mv(coefficients.of(a), a.area_um2(), b.area_um2());
    let names = |a: &Mos, b: &Mos| format!("{}:{}", a.name, b.name);
    let (half_a, half_b) = (amplifier.tail_half("A"), amplifier.tail_half("B"));
    let half = s.tail.scaled(0.5);
    Ok(vec![
        entry(
            names(&amplifier.input_other, &amplifier.input_fed),
            (&amplifier.input_other, &s.input_other, 1),
            Some((&amplifier.input_fed, &s.input_fed, 1)),
            vt(&amplifier.input_other, &amplifier.input_fed),
            1.0,
        )?,
        entry(
            names(&amplifier.diode, &amplifier.mirror),
            (&amplifier.diode, &s.diode, 1),
            Some((&amplifier.mirror, &s.mirror, 1)),
            vt(&amplifier.diode, &amplifier.mirror),
            s.mirror.gm / gm_in,
        )?,
        // the tail is drawn as two instances, one under each input, or as its fingers
        entry(
            names(&amplifier.tail, &amplifier.source),
            (&amplifier.tail, &s.tail, 2),
            Some((&amplifier.source, &s.source, 1)),
            vt(&amplifier.tail, &amplifier.source),
            s.source.gm / gm_in,
        )?,
        // a tail half that carries more pushes its surplus through R_D, which offsets the input
        // by delta I R_D / 2
        entry(
            names(&half_a, &half_b),
            (&half_a, &half, 1),
            Some((&half_b, &half, 1)),
            vt(&half_a, &half_b),
            s.tail.gm / 2.0 * s.degeneration_ohm / 2.0,
        )?,
        // the cascode's VT moves the source's drain, which its output conductance turns into current
        entry(
            amplifier.cascode.name.clone(),
            (&amplifier.cascode, &s.cascode, 1),
            None,
            vt(&amplifier.cascode, &amplifier.input_other),
            s.source.gds / gm_in,
        )?,
        // the control current against the bias diode moves the reference diode's gate, which
        // the amplifier output follows at balance; at the input it is that shift over the gain
        entry(
            names(&amplifier.control, bias_diode),
            (&amplifier.control, &s.control, 1),
            Some((bias_diode, &bias_signal, 1)),
            vt(&amplifier.control, bias_diode),
            s.control.gm / (s.reference.gm * gain),
        )?,
        entry(
            format!("{}:{}", amplifier.reference.name, output.name),
            (&amplifier.reference, &s.reference, 1),
            Some((output, &s.output, 1)),
            vt(&amplifier.reference, output),
            1.0 / gain,
        )?,
    ])
}

// each amplifier with its signals, the bias diode on the gate of its tail and its output device
pub type AmplifierEntry<'a> = (&'a Amplifier, &'a AmplifierSignals, &'a Mos, &'a Mos);

pub fn budget(en: AmplifierEntry, ep: AmplifierEntry, coefficients: &Coefficients) -> Result<Budget, TableError> {
    let mut pairs = amplifier_pairs(en.0, en.1, en.2, en.3, coefficients)?;
    let ep_pairs = amplifier_pairs(ep.0, ep.1, ep.2, ep.3, coefficients)?;
    let root = |list: &[PairShare], input: fn(&PairShare) -> f64| {
        list.iter()
            .map(|p| input(p).powi(2))
            .sum::<f64>()
            .sqrt()
    };
    let device = |p: &PairShare| p.sigma_input_mv;
    let finger = |p: &PairShare| p.sigma_input_finger_mv;
    let (sigma_en, sigma_ep) = (root(&pairs, device), root(&ep_pairs, device));
    let (finger_en, finger_ep) = (root(&pairs, finger), root(&ep_pairs, finger));
    pairs.extend(ep_pairs);

    // shares are of the per-device form, which sets the window
    let total = sigma_en.powi(2) + sigma_ep.powi(2);
    for pair in &mut pairs {
        pair.share_pct = 100.0 * pair.sigma_input_mv.powi(2) / total;
    }
    Ok(Budget {
        pairs,
        sigma_en_mv: sigma_en,
        sigma_ep_mv: sigma_ep,
        sigma_difference_mv: total.sqrt(),
        sigma_en_finger_mv: finger_en,
        sigma_ep_finger_mv: finger_ep,
        sigma_difference_finger_mv: finger_en.hypot(finger_ep),
    })
}

// sigma of the quiescent current in one form, the offset sigma times the slope of the spread
pub fn iq_sigma_ma(spread: &Spread, form: Form) -> f64 {
    let offset_mv = match form {
        Form::Device => spread.sigma_offset_mv,
        Form::Finger => spread.sigma_offset_finger_mv,
    };
    spread.slope_ma_per_mv * offset_mv
}

// the spread whose quiescent current is widest in one form, among those that carry mismatch; a
// sigma that is not a number ranks first, so that the report shows it
pub fn widest(spreads: &[Spread], form: Form) -> Option<&Spread> {
    let rank = |s: &Spread| {
        let sigma = iq_sigma_ma(s, form);
        if sigma.is_nan() {
            f64::INFINITY
        } else {
            sigma
        }
    };
    spreads
        .iter()
        .filter(|s| iq_sigma_ma(s, form) != 0.0)
        .max_by(|a, b| rank(a).total_cmp(&rank(b)))
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::model::circuit::{NMOS, PMOS};
    use crate::tables::length::LengthSpread;

    fn coefficients() -> Coefficients {
        // NMOS pairs at L = 2 um: 0.2 and 0.4 mV at 0.1 and 1 uA per square with VSB 0, twice
        // that with VSB 0.8 V
        let spread = |vsb_v: f64, current: f64, sigma_mv: f64| LengthSpread {
            model: NMOS.into(),
            length_um: 2.0,
            vsb_v,
            current_ua_per_square: current,
            pairs: 60,
            seed: 1101,
            sigma_mv,
        };
        Coefficients {
            nmos_mv_um: 9.0,
            pmos_mv_um: 7.0,
            length: LengthTable::new(vec![
                spread(0.0, 0.1, 0.2),
                spread(0.0, 1.0, 0.4),
                spread(0.8, 0.1, 0.4),
                spread(0.8, 1.0, 0.8),
            ]),
        }
    }

    fn operating(id_a: f64, vsb_v: f64) -> SmallSignal {
        SmallSignal {
            id_a,
            vsb_v,
            ..SmallSignal::default()
        }
    }

    #[test]
    fn length_share_by_hand() {
        let coefficients = coefficients();

        // 500 fingers of 2 um at L = 2 um are 500 squares, so 50 uA is 0.1 uA per square: a pair
        // of 0.2 mV is 0.1414 mV an instance, and 0.1 mV for two instances
        let device = Mos::new("M12", NMOS, 2.0, 2.0, 500);
        let one = coefficients.length_mv((&device, &operating(50e-6, 0.0), 1), Form::Device).unwrap();
        assert!((one - 0.2 / 2f64.sqrt()).abs() < 1e-12, "{one}");
        let two = coefficients.length_mv((&device, &operating(50e-6, 0.0), 2), Form::Device).unwrap();
        assert!((two - 0.1).abs() < 1e-12, "{two}");

        // a PMOS current reads as its magnitude; 500 uA is 1 uA per square, and VSB 0.4 V lies
        // halfway between 0.4 and 0.8 mV
        let back = coefficients.length_mv((&device, &operating(-500e-6, 0.4), 1), Form::Device).unwrap();
        assert!((back - 0.6 / 2f64.sqrt()).abs() < 1e-12, "{back}");
    }

    // every device 500 squares of NMOS at L = 2 um and 0.1 uA per square, the tail 1000 squares
    fn uniform() -> (Amplifier, AmplifierSignals) {
        let device = |name: &str, fingers: u32| Mos::new(name, NMOS, 2.0, 2.0, fingers);
        let resistor = |name: &str| crate::model::circuit::Resistor {
            name: name.into(),
            width_um: 1.0,
            length_um: 10.0,
        };
        let amplifier = Amplifier {
            name: "EP".into(),
            input_other: device("M8", 500),
            input_fed: device("M9", 500),
            diode: device("M10", 500),
            mirror: device("M11", 500),
            tail: device("M12", 1000),
            source: device("M13", 500),
            cascode: device("M13C", 500),
            control: device("M14", 500),
            reference: device("MD2", 500),
            lead: device("MC2", 500),
            lead_partner: None,
            capacitor: crate::model::circuit::Capacitor {
                name: "CC2".into(),
                side_um: 20.0,
            },
            gain_resistor: resistor("RA2"),
            degeneration: resistor("RD2"),
        };
        let one = SmallSignal {
            id_a: 50e-6,
            gm: 1e-3,
            gds: 1e-6,
            ..SmallSignal::default()
        };
        let signals = AmplifierSignals {
            input_other: one,
            input_fed: one,
            diode: one,
            mirror: one,
            tail: one.scaled(2.0),
            source: one,
            cascode: one,
            control: one,
            reference: one,
            output: one,
            lead_ohm: 1e3,
            lead_overdrive_v: 0.5,
            lead_gate_f: 1e-15,
            resistor_ohm: 1e4,
            capacitor_f: 1e-12,
            degeneration_ohm: 400.0,
        };
        (amplifier, signals)
    }

    #[test]
    fn tail_halves_are_one_instance_each_at_the_tail_density() {
        let (amplifier, signals) = uniform();
        let bias = Mos::new("MB1", NMOS, 2.0, 2.0, 500);
        let output = Mos::new("MP", NMOS, 2.0, 2.0, 500);
        let pairs = amplifier_pairs(&amplifier, &signals, &bias, &output, &coefficients()).unwrap();
        let share = |name: &str| pairs.iter().find(|p| p.pair == name).unwrap().sigma_length_mv;

        // one instance at 0.1 uA per square is 0.2 / sqrt(2) mV, so a pair of them is 0.2 mV
        assert!((share("M8:M9") - 0.2).abs() < 1e-12);
        assert!((share("M12A:M12B") - 0.2).abs() < 1e-12, "{}", share("M12A:M12B"));

        // the whole tail is two instances, 0.1 mV, against one of 0.1414 mV
        assert!((share("M12:M13") - 0.03f64.sqrt()).abs() < 1e-12, "{}", share("M12:M13"));

        // the cascode alone, and the control and the reference each against a device of their own
        assert!((share("M13C") - 0.2 / 2f64.sqrt()).abs() < 1e-12);
        assert!((share("M14:MB1") - 0.2).abs() < 1e-12, "{}", share("M14:MB1"));
        assert!((share("MD2:MP") - 0.2).abs() < 1e-12, "{}", share("MD2:MP"));
    }

    #[test]
    fn control_and_reference_reach_the_input_over_the_gain() {
        let (amplifier, signals) = uniform();
        let bias = Mos::new("MB1", NMOS, 2.0, 2.0, 500);
        let output = Mos::new("MP", NMOS, 2.0, 2.0, 500);
        let pairs = amplifier_pairs(&amplifier, &signals, &bias, &output, &coefficients()).unwrap();
        let gain = |name: &str| pairs.iter().find(|p| p.pair == name).unwrap().gain_to_input;

        // gm_in = 1 mS / (1 + 1 mS * 400 ohm / 2) = 0.8333 mS; the reference diode is
        // 1 / (1 mS + 1 uS + 1 uS) = 996.0 ohm, and the output 1 / (1 uS + 1 nS + 1 / 10996 ohm)
        // = 10876 ohm, so the gain is 0.8333 mS * 10876 ohm / 2 = 4.532
        let amplifier_gain = 0.8333333e-3 * 10876.0 / 2.0;
        assert!((gain("MD2:MP") - 1.0 / amplifier_gain).abs() < 1e-3, "{}", gain("MD2:MP"));

        // M14 and MD2 carry one current at equal gm, so the control reaches the input as the diode
        assert!((gain("M14:MB1") - 1.0 / amplifier_gain).abs() < 1e-3, "{}", gain("M14:MB1"));

        // the mirror reaches it through gm_in, at 1.2 times
        assert!((gain("M10:M11") - 1.2).abs() < 1e-9);
    }

    #[test]
    fn length_share_off_the_run_fails() {
        let coefficients = coefficients();
        let device = Mos::new("M12", NMOS, 2.0, 2.0, 500);
        for form in [Form::Device, Form::Finger] {
            assert!(coefficients.length_mv((&device, &operating(49e-6, 0.0), 1), form).is_err());
            assert!(coefficients.length_mv((&device, &operating(50e-6, 0.9), 1), form).is_err());
            assert!(coefficients.length_mv((&device, &operating(f64::NAN, 0.0), 1), form).is_err());
            let other = Mos::new("M5", PMOS, 2.0, 2.0, 500);
            assert!(coefficients.length_mv((&other, &operating(50e-6, 0.0), 1), form).is_err());
            let shorter = Mos::new("M8", NMOS, 0.5, 2.0, 500);
            assert!(coefficients.length_mv((&shorter, &operating(50e-6, 0.0), 1), form).is_err());
        }
    }

    #[test]
    fn finger_form_by_hand() {
        let coefficients = coefficients();
        let instance = 0.2 / 2f64.sqrt();

        // 500 fingers at 0.1 uA per square are 500 draws of 0.1414 mV, 0.006325 mV together;
        // the per-device form keeps the count it is given
        let device = Mos::new("M12", NMOS, 2.0, 2.0, 500);
        let at = |count: u32, form: Form| coefficients.length_mv((&device, &operating(50e-6, 0.0), count), form).unwrap();
        assert!((at(1, Form::Finger) - instance / 500f64.sqrt()).abs() < 1e-12);
        assert!((at(1, Form::Finger) - 0.006325).abs() < 1e-6, "{}", at(1, Form::Finger));
        assert!((at(2, Form::Finger) - at(1, Form::Finger)).abs() < 1e-15);
        assert!((at(1, Form::Device) - instance).abs() < 1e-12);

        // one finger of 2 um at 0.1 uA is one instance in both forms
        let single = Mos::new("MC1", NMOS, 2.0, 2.0, 1);
        let signal = operating(0.1e-6, 0.0);
        let device_form = coefficients.length_mv((&single, &signal, 1), Form::Device).unwrap();
        let finger_form = coefficients.length_mv((&single, &signal, 1), Form::Finger).unwrap();
        assert!((device_form - instance).abs() < 1e-12, "{device_form}");
        assert_eq!(device_form, finger_form);
    }

    #[test]
    fn pair_in_both_forms() {
        let (mut amplifier, mut signals) = uniform();
        let bias = Mos::new("MB1", NMOS, 2.0, 2.0, 500);
        let output = Mos::new("MP", NMOS, 2.0, 2.0, 500);

        // M9 at 125 fingers and 12.5 uA keeps 0.1 uA per square, so M8:M9 per finger is
        // 0.1414 mV over sqrt(500) and over sqrt(125) in quadrature, 0.014142 mV; per device
        // it stays 0.2 mV
        amplifier.input_fed = Mos::new("M9", NMOS, 2.0, 2.0, 125);
        signals.input_fed = signals.input_fed.scaled(0.25);
        let pairs = amplifier_pairs(&amplifier, &signals, &bias, &output, &coefficients()).unwrap();
        let pair = pairs.iter().find(|p| p.pair == "M8:M9").unwrap();
        let instance = 0.2 / 2f64.sqrt();
        let by_hand = (instance.powi(2) / 500.0 + instance.powi(2) / 125.0).sqrt();
        assert!((pair.sigma_length_finger_mv - by_hand).abs() < 1e-12, "{}", pair.sigma_length_finger_mv);
        assert!((by_hand - 0.014142).abs() < 1e-6);
        assert!((pair.sigma_length_mv - 0.2).abs() < 1e-12, "{}", pair.sigma_length_mv);

        // VT is the same in both forms: 9 mV um over 2000 and 500 um2
        let vt = pair_sigma_mv(9.0, 2000.0, 500.0);
        assert!((pair.sigma_input_finger_mv - vt.hypot(by_hand)).abs() < 1e-12);
        assert!((pair.sigma_input_mv - vt.hypot(0.2)).abs() < 1e-12);

        // the tail is 1000 fingers against two instances, its halves 500 fingers each
        let share = |name: &str| pairs.iter().find(|p| p.pair == name).unwrap().clone();
        let tail = share("M12:M13");
        assert!((tail.sigma_length_finger_mv - (instance.powi(2) / 1000.0 + instance.powi(2) / 500.0).sqrt()).abs() < 1e-12);
        assert!((tail.sigma_length_mv - 0.03f64.sqrt()).abs() < 1e-12);
        let halves = share("M12A:M12B");
        assert!((halves.sigma_length_finger_mv - 0.2 / 500f64.sqrt()).abs() < 1e-12);
        assert!((halves.sigma_length_mv - 0.2).abs() < 1e-12);
    }

    #[test]
    fn budget_totals_in_both_forms() {
        let (mut en, en_signals) = uniform();
        let (ep, ep_signals) = uniform();
        en.name = "EN".into();
        let bias = Mos::new("MB1", NMOS, 2.0, 2.0, 500);
        let output = Mos::new("MP", NMOS, 2.0, 2.0, 500);
        let budget = budget(
            (&en, &en_signals, &bias, &output),
            (&ep, &ep_signals, &bias, &output),
            &coefficients(),
        )
        .unwrap();
        let root = |input: fn(&PairShare) -> f64, name: &str| {
            budget.pairs.iter().filter(|p| p.amplifier == name).map(|p| input(p).powi(2)).sum::<f64>().sqrt()
        };
        let finger = |p: &PairShare| p.sigma_input_finger_mv;
        let device = |p: &PairShare| p.sigma_input_mv;
        assert!((budget.sigma_ep_finger_mv - root(finger, "EP")).abs() < 1e-12);
        assert!((budget.sigma_en_finger_mv - root(finger, "EN")).abs() < 1e-12);
        assert!((budget.sigma_difference_finger_mv - budget.sigma_en_finger_mv.hypot(budget.sigma_ep_finger_mv)).abs() < 1e-12);
        assert!((budget.sigma_difference_mv - root(device, "EP").hypot(root(device, "EN"))).abs() < 1e-12);

        // every pair of 500 fingers averages its draw, so the per-finger form is the narrower,
        // and the shares stay those of the per-device form
        assert!(budget.sigma_difference_finger_mv < budget.sigma_difference_mv);
        let shares: f64 = budget.pairs.iter().map(|p| p.share_pct).sum();
        assert!((shares - 100.0).abs() < 1e-9);
        let m8 = budget.pairs.iter().find(|p| p.pair == "M8:M9").unwrap();
        let expected = 100.0 * m8.sigma_input_mv.powi(2) / budget.sigma_difference_mv.powi(2);
        assert!((m8.share_pct - expected).abs() < 1e-9);
    }

    fn spread(ibias_ua: f64, device_mv: f64, finger_mv: f64) -> Spread {
        Spread {
            corner: "tt".into(),
            ibias_ua,
            sigma_offset_mv: device_mv,
            sigma_offset_finger_mv: finger_mv,
            slope_ma_per_mv: 0.05,
            output_low_ma: 1.0,
            supply_high_ma: 3.0,
        }
    }

    #[test]
    fn widest_spread_of_each_form_in_either_order() {
        // 9.4 uA is widest per device (0.2 mA against 0.15), 5.6 uA per finger (0.05 against 0.04);
        // the ff spread carries no mismatch
        let mut spreads = vec![
            spread(5.6, 3.0, 1.0),
            spread(9.4, 4.0, 0.8),
            Spread { corner: "ff".into(), ..spread(9.4, 0.0, 0.0) },
        ];
        for _ in 0..2 {
            let device = widest(&spreads, Form::Device).unwrap();
            let finger = widest(&spreads, Form::Finger).unwrap();
            assert_eq!((device.ibias_ua, finger.ibias_ua), (9.4, 5.6));
            assert!((iq_sigma_ma(device, Form::Device) - 0.2).abs() < 1e-12);
            assert!((iq_sigma_ma(finger, Form::Finger) - 0.05).abs() < 1e-12);
            spreads.reverse();
        }
        assert!(widest(&spreads[2..], Form::Finger).is_none());
        assert!(widest(&[], Form::Device).is_none());

        // a sigma that is not a number is shown rather than passed over
        let garbled = [spread(5.6, 3.0, 1.0), spread(9.4, 4.0, f64::NAN)];
        assert!(iq_sigma_ma(widest(&garbled, Form::Finger).unwrap(), Form::Finger).is_nan());
    }

    #[test]
    fn garbled_device_fails_in_both_forms() {
        let coefficients = coefficients();
        let none = Mos {
            fingers: 0,
            ..Mos::new("M12", NMOS, 2.0, 2.0, 500)
        };
        let signal = operating(50e-6, 0.0);
        for form in [Form::Device, Form::Finger] {
            assert!(coefficients.length_mv((&none, &signal, 1), form).is_err());
        }
        let device = Mos::new("M12", NMOS, 2.0, 2.0, 500);
        assert!(coefficients.length_mv((&device, &signal, 0), Form::Device).is_err());

        // the whole budget fails on a device of no fingers or a current that is not a number
        let (mut amplifier, mut signals) = uniform();
        let bias = Mos::new("MB1", NMOS, 2.0, 2.0, 500);
        let output = Mos::new("MP", NMOS, 2.0, 2.0, 500);
        amplifier.mirror.fingers = 0;
        assert!(amplifier_pairs(&amplifier, &signals, &bias, &output, &coefficients).is_err());
        let (amplifier, _) = uniform();
        signals.mirror.id_a = f64::NAN;
        let error = amplifier_pairs(&amplifier, &signals, &bias, &output, &coefficients).unwrap_err();
        assert!(error.to_string().starts_with("M10:M11: "), "{error}");
    }

    #[test]
    fn pair_offset_by_hand() {
        // A_VT 9.12 mV um over two 100 um2 devices: 9.12 / sqrt(100) = 0.912 mV
        assert!((pair_sigma_mv(9.12, 100.0, 100.0) - 0.912).abs() < 1e-6);
        // 50 and 200 um2: 9.12 * sqrt((1/50 + 1/200) / 2) = 1.0196 mV, in either order
        assert!((pair_sigma_mv(9.12, 50.0, 200.0) - 1.0196).abs() < 1e-3);
        assert!((pair_sigma_mv(9.12, 200.0, 50.0) - 1.0196).abs() < 1e-3);
    }
}
