use serde::{Deserialize, Serialize};

use crate::design::Design;
use crate::model::budget::{self, Budget, Coefficients};
use crate::fingers;
use crate::model::circuit::{
    cmim_side_for, triode_siemens, Amplifier, BiasNetwork, Capacitor, CornerTables, Driver, Mos, Resistor,
    NMOS, PMOS,
};
use crate::model::dc::{self, source_bulk_v, DcPoint, Setting, Side};
use crate::model::description::{Corner, Role};
use crate::model::loops::{self, AmplifierSignals, Load, Loop, Reading};
use crate::model::network::LoopFigures;
use crate::model::thesis::{self, AmplifierPoles};
use crate::model::worst::{worst, Sense};
use crate::model::ModelError;
use crate::tables::lookup::{Bias, Tables};

const LEAD_SCALES: [f64; 5] = [0.5, 0.7, 1.0, 1.3, 1.7];

// halvings of each refinement of the crossover targets
const REFINEMENTS: usize = 4;
const NOMINAL_CORNER: &str = "tt";
// the loaded peak's search for vout
const PEAK_STEPS: usize = 8;
const PEAK_TOLERANCE_V: f64 = 1e-4;
const BANDWIDTH: &str = "bw_3db_mhz";

#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord, Serialize, Deserialize)]
#[serde(rename_all = "snake_case")]
pub enum Point {
    Rest,
    PeakN,
    PeakP,
}

impl Point {
    pub fn label(self) -> &'static str {
        match self {
            Point::Rest => "rest",
            Point::PeakN => "peak_n",
            Point::PeakP => "peak_p",
        }
    }

    // at rest both loops share the output, so its margin is that of both together, and each loop
    // alone gives the crossover that its compensation is designed for; at a loaded peak the other
    // loop is off and the loop of the driving device sets the margin
    fn loops(self) -> &'static [(Loop, Reading)] {
        match self {
            Point::Rest => &[
                (Loop::N, Reading::Alone),
                (Loop::P, Reading::Alone),
                (Loop::Both, Reading::Connected),
            ],
            Point::PeakN => &[(Loop::N, Reading::Connected)],
            Point::PeakP => &[(Loop::P, Reading::Connected)],
        }
    }

    // amplifiers held at the edge of the tables; at a loaded peak the amplifier of the device
    // that is off drives its gate to the rail, where the reference diode can no longer hold it
    fn pinned_outputs(self, en: bool, ep: bool) -> u32 {
        let (en, ep) = match self {
            Point::Rest => (en, ep),
            Point::PeakN => (en, false),
            Point::PeakP => (false, ep),
        };
        en as u32 + ep as u32
    }
}

#[derive(Debug, Clone, Serialize)]
pub struct LoopResult {
    #[serde(rename = "loop")]
    pub which: Loop,
    pub reading: Reading,
    pub ugf_mhz: f64,
    pub pm_deg: f64,
    pub p2_mhz: f64,
    pub dc_gain_db: f64,
}

#[derive(Debug, Clone, Serialize)]
pub struct PointResult {
    pub corner: String,
    pub ibias_ua: f64,
    pub point: Point,
    pub vin_v: f64,
    pub vout_v: f64,
    pub mn_ma: f64,
    pub mp_ma: f64,
    pub supply_ma: f64,
    pub loops: Vec<LoopResult>,
    // closed-loop -3 dB frequency, at rest at the spec corners only
    pub bw_3db_mhz: Option<f64>,
    pub en_poles: AmplifierPoles,
    pub ep_poles: AmplifierPoles,
    pub en_gain_db: f64,
    pub ep_gain_db: f64,
    pub en_lead_overdrive_v: f64,
    pub ep_lead_overdrive_v: f64,
    pub en_headroom_v: f64,
    pub ep_headroom_v: f64,
    // amplifiers whose output found no balance inside the tables' grid
    pub pinned_outputs: u32,
}

#[derive(Debug, Clone, Serialize)]
pub struct Spread {
    pub corner: String,
    pub ibias_ua: f64,
    pub sigma_offset_mv: f64,
    pub sigma_offset_finger_mv: f64,
    pub slope_ma_per_mv: f64,
    pub output_low_ma: f64,
    pub supply_high_ma: f64,
}

#[derive(Debug, Clone, Serialize)]
pub struct Figure {
    pub name: String,
    pub sense: Sense,
    pub limit: f64,
    pub worst: f64,
    pub at: String,
    pub met: bool,
}

#[derive(Debug, Clone, Serialize)]
pub struct Evaluation {
    pub points: Vec<PointResult>,
    pub spreads: Vec<Spread>,
    pub budget: Budget,
    pub control_quarter_wider_ma: f64,
    pub figures: Vec<Figure>,
    pub nominal_point: DcPoint,
}

impl Evaluation {
    pub fn met(&self) -> bool {
        all_met(&self.figures)
    }

    pub fn figure(&self, name: &str) -> &Figure {
        self.figures
            .iter()
            .find(|f| f.name == name)
            .expect("every figure is evaluated")
    }
}

struct CornerResult {
    points: Vec<PointResult>,
    spread: Spread,
    nominal: Option<(Budget, DcPoint)>,
}

pub struct Sizer<'a> {
    pub design: &'a Design,
    pub(crate) corners: Vec<(Corner, CornerTables)>,
    avt: Coefficients,
}

// tail fingers rounded up so that the width is a whole number of bias units (n fingers of the bias
// network, eq 2.37 and 2.39) and splits into two equal halves
fn tail_count(count: u32, finger_um: f64, bias_unit_um: f64) -> Result<u32, ModelError> {
    let unit = fingers::common_multiple_um(bias_unit_um, 2.0 * finger_um)
        .map_err(|e| ModelError::Design(e.to_string()))?;
    let units = (count as f64 * finger_um / unit - 1e-9).ceil().max(1.0);
    Ok((units * unit / finger_um).round() as u32)
}

// smallest integers whose ratio is the given one
fn ratio_fingers(ratio: f64) -> (u32, u32) {
    for denominator in 1..=12u32 {
        let numerator = (ratio * denominator as f64).round();
        if numerator >= 1.0 && (numerator / denominator as f64 - ratio).abs() <= 0.01 * ratio {
            return (numerator as u32, denominator);
        }
    }
    ((ratio * 12.0).round().max(1.0) as u32, 12)
}

impl<'a> Sizer<'a> {
    pub fn new(design: &'a Design, tables: &Tables) -> Result<Sizer<'a>, ModelError> {
        let corners = design
            .corners
            .iter()
            .map(|corner| Ok((corner.clone(), CornerTables::open(tables, &corner.mos)?)))
            .collect::<Result<Vec<_>, ModelError>>()?;
        if !corners.iter().any(|(c, _)| c.name == NOMINAL_CORNER) {
            return Err(ModelError::Design(format!(
                "the description has no corner named {NOMINAL_CORNER}"
            )));
        }
        let avt = Coefficients {
            nmos_mv_um: tables.avt_mv_um(NMOS)?,
            pmos_mv_um: tables.avt_mv_um(PMOS)?,
            length: tables.length_table()?,
        };
        for (corner, tables) in &corners {
            for table in [&tables.nmos, &tables.pmos] {
                let swept = table.finger_widths_um();
                let missing: Vec<f64> = design
                    .fingers
                    .widths_um
                    .iter()
                    .copied()
                    .filter(|w| !swept.iter().any(|s| (s - w).abs() < 1e-9))
                    .collect();
                if !missing.is_empty() {
                    return Err(ModelError::Design(format!(
                        "the tables of {} at {} sweep fingers of {swept:?} um, not the description's {missing:?} um",
                        corner.mos, corner.name
                    )));
                }
            }
        }
        Ok(Sizer {
            design,
            corners,
            avt,
        })
    }

    fn nominal(&self) -> &(Corner, CornerTables) {
        self.corners
            .iter()
            .find(|(c, _)| c.name == NOMINAL_CORNER)
            .expect("checked in new")
    }

    pub(crate) fn load(&self) -> Load {
        Load {
            ohm: self.design.load.resistance_ohm,
            farad: self.design.load.capacitance_pf * 1e-12,
            wiring: Default::default(),
        }
    }

    fn setting<'b>(
        &self,
        driver: &Driver,
        corner: &'b Corner,
        tables: &'b CornerTables,
        ibias_ua: f64,
        vin: f64,
    ) -> Setting<'b> {
        Setting {
            corner,
            tables,
            ibias_a: ibias_ua * 1e-6,
            vin,
            load_ohm: self.design.load.resistance_ohm,
            resistor_en_ohm: driver.en.gain_resistor.ohms(corner),
            resistor_ep_ohm: driver.ep.gain_resistor.ohms(corner),
            degeneration_en_ohm: driver.en.degeneration.ohms(corner),
            degeneration_ep_ohm: driver.ep.degeneration.ohms(corner),
            offset_en_v: 0.0,
            offset_ep_v: 0.0,
        }
    }

    // first sizes from the description's inversion levels at tt, each group in the finger that
    // fingers::choose gives it from its widths at every allowed finger
    pub fn initial(&self) -> Result<Driver, ModelError> {
        let (corner, tables) = self.nominal();
        let (design, amp, choice) = (self.design, &self.design.amplifier, &self.design.fingers);
        let temp = corner.temp_c;
        let n = design.bias.n;
        let narrow = choice.narrowest_um();
        let ep_tail_ua = thesis::m12_current(design.bias.nominal_ua, n as f64);
        let en_tail_ua = ep_tail_ua * design.bias.en_tail_ratio;
        let (sink_fingers, diode_fingers) = ratio_fingers(design.bias.en_tail_ratio);

        let width_at = |model: &str, l_um: f64, current_ua: f64, gm_id: f64, finger_um: f64| -> Result<f64, ModelError> {
            let table = if model == NMOS { &tables.nmos } else { &tables.pmos };
            let bias = Bias {
                temp_c: temp,
                l_um,
                finger_um,
                vds_v: 0.8,
                vsb_v: 0.0,
            };
            Ok(table.width_for(&bias, current_ua, gm_id)?)
        };
        let sized = |model: &str, l_um: f64, current_ua: f64, gm_id: f64, finger_um: f64| -> Result<u32, ModelError> {
            Ok(fingers::count(width_at(model, l_um, current_ua, gm_id, finger_um)?, finger_um))
        };
        let choose = |group: &str, candidates: &[(f64, f64)], least: u32| {
            fingers::choose(group, candidates, least, choice.tolerance).map_err(|e| ModelError::Design(e.to_string()))
        };
        // a device group sized at every allowed finger, then split into the one it was given
        let grouped = |group: &str, model: &str, l_um: f64, current_ua: f64, gm_id: f64, share: f64| -> Result<(f64, u32), ModelError> {
            let mut candidates = Vec::new();
            for &finger in &choice.widths_um {
                candidates.push((finger, width_at(model, l_um, current_ua, gm_id, finger)? * share));
            }
            let finger = choose(group, &candidates, choice.least)?;
            Ok((finger, sized(model, l_um, current_ua, gm_id, finger)?))
        };

        // EP tail is n times MB1, EN tail n times MB4 (eq 2.37 and 2.39), the bias network at the
        // narrowest finger; each tail is split in halves, which the finger choice counts
        let (ep_tail_finger, ep_tail) = grouped("EP tail", NMOS, amp.source_length_um, ep_tail_ua, amp.source_gm_id, 0.5)?;
        let ep_tail = tail_count(ep_tail, ep_tail_finger, n as f64 * narrow * diode_fingers as f64)?;
        let (en_tail_finger, en_tail) = grouped("EN tail", PMOS, amp.source_length_um, en_tail_ua, amp.source_gm_id, 0.5)?;
        let en_tail = tail_count(en_tail, en_tail_finger, n as f64 * narrow)?;
        let bias_count = |tail: u32, finger: f64| ((tail as f64 * finger / (n as f64 * narrow)).round() as u32).max(1);
        let mb1 = bias_count(ep_tail, ep_tail_finger);
        let mb2 = (thesis::mb2_width(mb1 as f64, en_tail_ua, ep_tail_ua))
            .round()
            .max(1.0) as u32;
        let bias = BiasNetwork {
            nmos_diode: Mos::new("MB1", NMOS, amp.source_length_um, narrow, mb1),
            nmos_sink: Mos::new(
                "MB2",
                NMOS,
                amp.source_length_um,
                narrow,
                mb2.max(sink_fingers * mb1 / diode_fingers),
            ),
            cascode: Mos::new("MB3", NMOS, amp.bias_cascode_length_um, narrow, mb2.max(1)),
            pmos_diode: Mos::new("MB4", PMOS, amp.source_length_um, narrow, bias_count(en_tail, en_tail_finger)),
        };
        let en_tail = Mos::new("M5", PMOS, amp.source_length_um, en_tail_finger, en_tail);
        let ep_tail = Mos::new("M12", NMOS, amp.source_length_um, ep_tail_finger, ep_tail);

        // input pairs for gm/ID and for the headroom at the headroom corner, whichever is wider
        let highest = self.highest_ibias()? / design.bias.nominal_ua;
        let input = |group: &str, model: &str, tail: &Mos, tail_ua: f64| -> Result<(f64, u32), ModelError> {
            let l = amp.input_length_um;
            let need = |finger: f64| -> Result<u32, ModelError> {
                Ok(sized(model, l, tail_ua / 2.0, amp.input_gm_id, finger)?
                    .max(self.headroom_fingers(model, l, tail_ua * highest, tail, finger)?))
            };
            let mut candidates = Vec::new();
            for &finger in &choice.widths_um {
                candidates.push((finger, need(finger)? as f64 * finger));
            }
            let finger = choose(group, &candidates, choice.least)?;
            Ok((finger, need(finger)?))
        };
        let en_input = input("EN input pair", PMOS, &en_tail, en_tail_ua)?;
        let ep_input = input("EP input pair", NMOS, &ep_tail, ep_tail_ua)?;
        let en_cascode = grouped("EN cascode", PMOS, amp.cascode_length_um, en_tail_ua, amp.cascode_gm_id, 1.0)?;
        let ep_cascode = grouped("EP cascode", NMOS, amp.cascode_length_um, ep_tail_ua, amp.cascode_gm_id, 1.0)?;
        let en_diode = grouped("EN mirror", NMOS, amp.mirror_length_um, en_tail_ua / 2.0, amp.mirror_gm_id, 1.0)?;
        let ep_diode = grouped("EP mirror", PMOS, amp.ep_mirror_length_um, ep_tail_ua / 2.0, amp.ep_mirror_gm_id, 1.0)?;
        // a quarter of the tail to start, trimmed later by whole fingers
        let control = |group: &str, tail: &Mos| -> Result<(f64, u32), ModelError> {
            let width = tail.width_um() / 4.0;
            let candidates: Vec<(f64, f64)> = choice.widths_um.iter().map(|&f| (f, width)).collect();
            let finger = choose(group, &candidates, choice.least_trimmed)?;
            Ok((finger, fingers::count(width, finger)))
        };
        let en_control = control("EN control", &en_tail)?;
        let ep_control = control("EP control", &ep_tail)?;
        // each reference diode is a slice of its output device, so that the two track
        let reference = |name: &str, d: &crate::design::Device| {
            Mos::new(name, &d.model, d.length_um, d.finger_width_um(), d.fingers / amp.reference_ratio)
        };

        let amplifier = |name: &str,
                         names: [&str; 9],
                         passives: [&str; 4],
                         partner: Option<&str>,
                         polarity: (&str, &str),
                         input: (f64, u32),
                         mirror: (f64, (f64, u32)),
                         tail: &Mos,
                         cascode: (f64, u32),
                         control: (f64, u32),
                         reference: Mos| Amplifier {
            name: name.into(),
            input_other: Mos::new(names[0], polarity.0, amp.input_length_um, input.0, input.1),
            input_fed: Mos::new(names[1], polarity.0, amp.input_length_um, input.0, input.1),
            diode: Mos::new(names[2], polarity.1, mirror.0, mirror.1 .0, mirror.1 .1),
            mirror: Mos::new(names[3], polarity.1, mirror.0, mirror.1 .0, 2 * mirror.1 .1),
            tail: Mos { name: names[4].into(), ..tail.clone() },
            source: Mos { name: names[5].into(), ..tail.clone() },
            cascode: Mos::new(names[6], polarity.0, amp.cascode_length_um, cascode.0, cascode.1),
            control: Mos::new(names[7], tail.model.as_str(), amp.source_length_um, control.0, control.1.max(1)),
            reference: Mos {
                name: names[8].into(),
                ..reference
            },
            lead: Mos::new(passives[0], polarity.1, amp.compensation_length_um, narrow, 4),
            lead_partner: partner
                .map(|name| Mos::new(name, polarity.0, amp.compensation_length_um, narrow, 4)),
            capacitor: Capacitor {
                name: passives[1].into(),
                side_um: 20.0,
            },
            gain_resistor: Resistor::for_ohms(passives[2], 50e3, amp.gain_resistor_width_um),
            degeneration: Resistor::for_ohms(passives[3], 1e3, amp.gain_resistor_width_um),
        };
        let output = |d: &crate::design::Device| {
            Mos::new(&d.name, &d.model, d.length_um, d.finger_width_um(), d.fingers)
        };
        Ok(Driver {
            en: amplifier(
                "EN",
                ["M1", "M2", "M3", "M4", "M5", "M6", "M6C", "M7", "MD1"],
                ["MC1", "CC1", "RA1", "RD1"],
                Some("MC1P"),
                (PMOS, NMOS),
                en_input,
                (amp.mirror_length_um, en_diode),
                &en_tail,
                en_cascode,
                en_control,
                reference("MD1", &design.output_pair.nmos),
            ),
            ep: amplifier(
                "EP",
                ["M8", "M9", "M10", "M11", "M12", "M13", "M13C", "M14", "MD2"],
                ["MC2", "CC2", "RA2", "RD2"],
                None,
                (NMOS, PMOS),
                ep_input,
                (amp.ep_mirror_length_um, ep_diode),
                &ep_tail,
                ep_cascode,
                ep_control,
                reference("MD2", &design.output_pair.pmos),
            ),
            mn: output(&design.output_pair.nmos),
            mp: output(&design.output_pair.pmos),
            bias,
        })
    }

    // input pair fingers for VGS plus the tail's VDSsat within the headroom at the headroom corner
    fn headroom_fingers(
        &self,
        model: &str,
        l_um: f64,
        tail_ua: f64,
        tail: &Mos,
        finger_um: f64,
    ) -> Result<u32, ModelError> {
        let Some((corner, tables)) = self.corners.iter().find(|(c, _)| c.role == Role::Headroom)
        else {
            return Ok(1);
        };
        let pair = Mos::new("pair", model, l_um, finger_um, 1);
        let temp = corner.temp_c;
        let tail_vgs =
            crate::model::circuit::vgs_for(tables, tail, temp, tail_ua * 1e-6, 0.3, 0.0)?;
        let vdsat = crate::model::circuit::point(tables, tail, temp, tail_vgs, 0.3, 0.0)?.vdsat_v;
        let vsb = if model == NMOS { vdsat } else { 0.0 };
        // a little below the limit, to leave room for the finger rounding
        let vgs = self.design.targets.headroom_v - vdsat - 0.005;
        let density =
            crate::model::circuit::point(tables, &pair, temp, vgs, 1.0, vsb)?.id_ua_per_um;
        Ok(fingers::count(tail_ua / 2.0 / density, finger_um))
    }

    pub(crate) fn dc(
        &self,
        driver: &Driver,
        corner: &Corner,
        tables: &CornerTables,
        ibias_ua: f64,
        vin: f64,
        offset_en: f64,
    ) -> Result<DcPoint, ModelError> {
        let mut setting = self.setting(driver, corner, tables, ibias_ua, vin);
        setting.offset_en_v = offset_en;
        dc::solve(driver, &setting)
    }

    pub(crate) fn signals(
        &self,
        driver: &Driver,
        corner: &Corner,
        tables: &CornerTables,
        point: &DcPoint,
    ) -> Result<(AmplifierSignals, AmplifierSignals), ModelError> {
        loops::point_signals(
            driver,
            point,
            corner,
            tables,
            (
                driver.en.gain_resistor.ohms(corner),
                driver.ep.gain_resistor.ohms(corner),
            ),
        )
    }

    // output current that one amplifier sets alone at zero input difference
    fn wanted_output(&self, driver: &Driver, side: Side) -> Result<f64, ModelError> {
        let (corner, tables) = self.nominal();
        let vmid = corner.vdd_v / 2.0;
        let setting = self.setting(driver, corner, tables, self.design.bias.nominal_ua, vmid);
        let point = dc::single(driver, &setting, side, vmid)?;
        Ok(point.output_a)
    }

    // control widths that set each output device to the target current at tt
    fn trim_controls(&self, driver: &mut Driver) -> Result<(), ModelError> {
        let target = self.design.targets.output_current_ma * 1e-3;
        for side in [Side::En, Side::Ep] {
            let mut best: Option<(u32, f64)> = None;
            let mut consider = |driver: &mut Driver, fingers: u32| -> Result<f64, ModelError> {
                set_control(driver, side, fingers);
                let current = self.wanted_output(driver, side)?;
                if best.map_or(true, |(_, b)| (current - target).abs() < (b - target).abs()) {
                    best = Some((fingers, current));
                }
                Ok(current)
            };
            // a wider control source raises the reference current and so the output current; the
            // search stops at the tail's width, beyond which the reference diode leaves the tables
            let amplifier = if side == Side::En { &driver.en } else { &driver.ep };
            let tail = fingers::count(amplifier.tail.width_um(), amplifier.control.finger_um);
            let (mut low, mut high) = (1u32, tail.max(2));
            while high - low > 1 {
                let middle = (low + high) / 2;
                if consider(driver, middle)? < target {
                    low = middle;
                } else {
                    high = middle;
                }
            }
            consider(driver, low)?;
            consider(driver, high)?;
            set_control(driver, side, best.expect("searched").0);
        }
        Ok(())
    }

    // tt, nominal ibias, vin at vmid
    fn nominal_rest(&self, driver: &Driver) -> Result<DcPoint, ModelError> {
        let (corner, tables) = self.nominal();
        self.dc(
            driver,
            corner,
            tables,
            self.design.bias.nominal_ua,
            corner.vdd_v / 2.0,
            0.0,
        )
    }

    // degeneration resistors for gm R_D / 2 of the description at tt
    fn set_degeneration(&self, driver: &mut Driver) -> Result<(), ModelError> {
        let (corner, tables) = self.nominal();
        let factor = self.design.amplifier.degeneration;
        let width = self.design.amplifier.gain_resistor_width_um;
        for _ in 0..3 {
            let point = self.nominal_rest(driver)?;
            let (en, ep) = self.signals(driver, corner, tables, &point)?;
            for (signals, amplifier) in [(&en, &mut driver.en), (&ep, &mut driver.ep)] {
                let ohms = 2.0 * factor / signals.input_fed.gm;
                amplifier.degeneration =
                    Resistor::for_ohms(&amplifier.degeneration.name, ohms, width);
            }
        }
        Ok(())
    }

    // gain resistors for the description's DC gain at tt
    fn set_gain_resistors(&self, driver: &mut Driver) -> Result<(), ModelError> {
        let (corner, tables) = self.nominal();
        let target = 10f64.powf(self.design.amplifier.gain_db / 20.0);
        let width = self.design.amplifier.gain_resistor_width_um;
        for _ in 0..3 {
            let point = self.nominal_rest(driver)?;
            let (en, ep) = self.signals(driver, corner, tables, &point)?;
            for (signals, amplifier) in [(&en, &mut driver.en), (&ep, &mut driver.ep)] {
                let own = signals.mirror.gds + loops::cascoded_gds(signals);
                let needed =
                    signals.gm_in() * signals.mirror.gm / (2.0 * signals.diode.gm * target);
                let reference_ohm = loops::reference_ohm(signals);
                let ohms = 1.0 / (needed - own) - reference_ohm;
                if !ohms.is_finite() {
                    return Err(ModelError::Solve(format!(
                        "{}: the gain resistor is {ohms} ohm",
                        amplifier.name
                    )));
                }
                if ohms <= 0.0 {
                    return Err(ModelError::Design(format!(
                        "{}: the gain is below {:.1} dB without a gain resistor (output conductance {:.3e} S needed, mirror {:.3e} S, cascode {:.3e} S, reference diode {:.0} ohm)",
                        amplifier.name, self.design.amplifier.gain_db, needed, signals.mirror.gds, loops::cascoded_gds(signals), reference_ohm
                    )));
                }
                let conductance = 1.0 / ohms;
                amplifier.gain_resistor =
                    Resistor::for_ohms(&amplifier.gain_resistor.name, 1.0 / conductance, width);
            }
        }
        Ok(())
    }

    // compensation of one amplifier for a loop-alone crossover at tt rest
    fn set_compensation(
        &self,
        driver: &mut Driver,
        side: Side,
        target_hz: f64,
        lead_scale: f64,
    ) -> Result<(), ModelError> {
        let (corner, tables) = self.nominal();
        let rest = self.nominal_rest(driver)?;
        let peak = self.nominal_peak(driver, side)?;
        let load = self.load();
        let which = if side == Side::En { Loop::N } else { Loop::P };
        // C_C across the output device: the crossover lies near gm_in / C_C
        let (en, ep) = self.signals(driver, corner, tables, &rest)?;
        let s = if side == Side::En { en } else { ep };
        let estimate = s.gm_in() / (2.0 * std::f64::consts::PI * target_hz);
        let (mut low, mut high) = (estimate / 30.0, estimate * 4.0);
        for _ in 0..24 {
            let middle = (low * high).sqrt();
            self.place_capacitor(driver, side, middle, lead_scale, (&rest, &peak))?;
            let (en, ep) = self.signals(driver, corner, tables, &rest)?;
            let ugf = loops::figures(driver, &en, &ep, &load, which, Reading::Alone)?.ugf_hz;
            if ugf > target_hz {
                low = middle;
            } else {
                high = middle;
            }
        }
        self.place_capacitor(driver, side, (low * high).sqrt(), lead_scale, (&rest, &peak))
    }

    // tt, nominal ibias, vout at the loaded peak where this side's output device drives the load
    fn nominal_peak(&self, driver: &Driver, side: Side) -> Result<DcPoint, ModelError> {
        let (corner, tables) = self.nominal();
        let peak = self.design.targets.loaded_peak_v;
        let offset = if side == Side::En { -peak } else { peak };
        self.peak(driver, corner, tables, self.design.bias.nominal_ua, offset)
    }

    // The point where vout sits `offset` from vmid, as the loop benches find it
    fn peak(
        &self,
        driver: &Driver,
        corner: &Corner,
        tables: &CornerTables,
        ibias_ua: f64,
        offset: f64,
    ) -> Result<DcPoint, ModelError> {
        seek_input(
            &format!("{} {ibias_ua} uA", corner.name),
            corner.vdd_v / 2.0 + offset,
            |vin| self.dc(driver, corner, tables, ibias_ua, vin, 0.0),
            |point| point.vout,
        )
    }

    // C_C as a square cap_cmim, and R_C from the fingers of the lead device: eq 2.34 for the output
    // stage with its load, times lead_scale, at rest, and with a partner device also at the loaded
    // peak at tt
    fn place_capacitor(
        &self,
        driver: &mut Driver,
        side: Side,
        farads: f64,
        lead_scale: f64,
        (rest, peak): (&DcPoint, &DcPoint),
    ) -> Result<(), ModelError> {
        let (corner, tables) = self.nominal();
        let load = self.load();
        let amplifier = if side == Side::En {
            &mut driver.en
        } else {
            &mut driver.ep
        };
        amplifier.capacitor.side_um =
            cmim_side_for(farads).max(crate::model::circuit::CMIM_MIN_SIDE_UM);

        // wanted conductance and the conductance of one finger of each device, at rest and peak
        let mut wanted = [0.0; 2];
        let mut per_finger = [[0.0; 2]; 2];
        for (index, point) in [rest, peak].into_iter().enumerate() {
            let (en, ep) = self.signals(driver, corner, tables, point)?;
            let signals = if side == Side::En { en } else { ep };
            wanted[index] = 1.0 / (lead_scale * loops::thesis_poles(&signals, &load).rc_234_ohm);
            let amplifier = if side == Side::En { &driver.en } else { &driver.ep };
            let at = if side == Side::En { &point.en } else { &point.ep };
            let partner = amplifier.lead_partner.as_ref().map(|d| (d, at.out_rel));
            let devices = std::iter::once((&amplifier.lead, at.lead_gate_rel - at.out_rel)).chain(partner);
            for (device_index, (device, vgs)) in devices.enumerate() {
                let vsb = source_bulk_v(side, device, corner.vdd_v, at.out_rel);
                let (siemens, _) = triode_siemens(tables, device, corner.temp_c, vgs, vsb)?;
                per_finger[index][device_index] = siemens / device.fingers as f64;
            }
        }
        let amplifier = if side == Side::En {
            &mut driver.en
        } else {
            &mut driver.ep
        };

        // a lead device alone meets the rest target
        if amplifier.lead_partner.is_none() {
            let fingers = wanted[0] / per_finger[0][0];
            if !fingers.is_finite() {
                return Err(ModelError::Solve(format!(
                    "{}: the lead device gives {} S a finger",
                    amplifier.name, per_finger[0][0]
                )));
            }
            amplifier.lead.fingers = fingers.round().max(1.0) as u32;
            return Ok(());
        }

        let (lead, partner) = lead_fingers(wanted, per_finger).ok_or_else(|| {
            ModelError::Solve(format!(
                "{side:?}: no lead pair gives {:.0} ohm at rest and {:.0} ohm at the peak",
                1.0 / wanted[0],
                1.0 / wanted[1]
            ))
        })?;
        amplifier.lead.fingers = lead;
        if let Some(device) = amplifier.lead_partner.as_mut() {
            device.fingers = partner;
        }
        Ok(())
    }

    pub fn evaluate(&self, driver: &Driver) -> Result<Evaluation, ModelError> {
        let jobs: Vec<(&Corner, &CornerTables, f64)> = self
            .corners
            .iter()
            .flat_map(|(corner, tables)| {
                self.design
                    .bias
                    .ibias_ua
                    .iter()
                    .map(move |&ibias| (corner, tables, ibias))
            })
            .collect();
        let threads = std::thread::available_parallelism()
            .map_or(1, |n| n.get())
            .min(jobs.len())
            .max(1);
        let mut results: Vec<Option<Result<CornerResult, ModelError>>> =
            (0..jobs.len()).map(|_| None).collect();
        std::thread::scope(|scope| {
            let chunks: Vec<_> = results
                .chunks_mut(jobs.len().div_ceil(threads))
                .enumerate()
                .collect();
            let size = jobs.len().div_ceil(threads);
            for (chunk_index, chunk) in chunks {
                let jobs = &jobs;
                scope.spawn(move || {
                    for (offset, slot) in chunk.iter_mut().enumerate() {
                        let (corner, tables, ibias) = jobs[chunk_index * size + offset];
                        *slot = Some(self.evaluate_one(driver, corner, tables, ibias));
                    }
                });
            }
        });

        let mut points = Vec::new();
        let mut spreads = Vec::new();
        let mut nominal = None;
        for result in results {
            let result = result.expect("every job ran")?;
            points.extend(result.points);
            spreads.push(result.spread);
            if result.nominal.is_some() {
                nominal = result.nominal;
            }
        }
        let (budget, nominal_point) = nominal
            .ok_or_else(|| ModelError::Design("the nominal ibias was not evaluated".into()))?;
        let control_sense = self.control_sense(driver)?;
        let figures = self.figures(&points, &spreads)?;
        Ok(Evaluation {
            points,
            spreads,
            budget,
            control_quarter_wider_ma: control_sense,
            figures,
            nominal_point,
        })
    }

    fn evaluate_one(
        &self,
        driver: &Driver,
        corner: &Corner,
        tables: &CornerTables,
        ibias: f64,
    ) -> Result<CornerResult, ModelError> {
        let design = self.design;
        let targets = &design.targets;
        let load = self.load();
        let vmid = corner.vdd_v / 2.0;
        let mut points = Vec::new();
        let rest = self.dc(driver, corner, tables, ibias, vmid, 0.0)?;
        let (en, ep) = self.signals(driver, corner, tables, &rest)?;
        let budget = budget::budget(
            (&driver.en, &en, &driver.bias.pmos_diode, &driver.mn),
            (&driver.ep, &ep, &driver.bias.nmos_diode, &driver.mp),
            &self.avt,
        )
        .map_err(|e| ModelError::Solve(format!("{} {ibias} uA: {e}", corner.name)))?;

        // Monte Carlo runs at tt, where the lowest and highest of the samples lie sample_sigma
        // away; elsewhere the spread is the corner's own, without mismatch
        let sigma = if corner.name == NOMINAL_CORNER {
            budget.sigma_difference_mv * 1e-3
        } else {
            0.0
        };
        // a NaN sigma would drop the mismatch spread and leave the tt window at its rest point
        if !sigma.is_finite() {
            return Err(ModelError::Solve(format!(
                "{} {ibias} uA: the sigma of the offset difference is {sigma}",
                corner.name
            )));
        }
        let (low, high, slope) = if sigma > 0.0 {
            let step = targets.sample_sigma * sigma;
            let up = self.dc(driver, corner, tables, ibias, vmid, step)?;
            let down = self.dc(driver, corner, tables, ibias, vmid, -step)?;
            let slope = (up.mp_a - down.mp_a).abs() * 1e3 / (2.0 * step * 1e3);
            if up.mp_a < down.mp_a {
                (up, down, slope)
            } else {
                (down, up, slope)
            }
        } else {
            (rest, rest, 0.0)
        };
        let spread = Spread {
            corner: corner.name.clone(),
            ibias_ua: ibias,
            sigma_offset_mv: sigma * 1e3,
            sigma_offset_finger_mv: if sigma > 0.0 { budget.sigma_difference_finger_mv } else { 0.0 },
            slope_ma_per_mv: slope,
            output_low_ma: least(low.mp_a, low.mn_a) * 1e3,
            supply_high_ma: high.supply_a * 1e3,
        };
        let nominal = (corner.name == NOMINAL_CORNER && ibias == design.bias.nominal_ua)
            .then(|| (budget, rest));

        let chosen: &[Point] = match corner.role {
            Role::Spec | Role::Crossing => &[Point::Rest, Point::PeakN, Point::PeakP],
            Role::Headroom => &[Point::Rest],
        };
        for &which in chosen {
            let dc = match which {
                Point::Rest => rest,
                Point::PeakN => self.peak(driver, corner, tables, ibias, -targets.loaded_peak_v)?,
                Point::PeakP => self.peak(driver, corner, tables, ibias, targets.loaded_peak_v)?,
            };
            let vin = dc.vin;
            let (en, ep) = self.signals(driver, corner, tables, &dc)?;
            let mut results = Vec::new();
            if corner.role != Role::Headroom {
                for &(loop_kind, reading) in which.loops() {
                    let f: LoopFigures = loops::figures(driver, &en, &ep, &load, loop_kind, reading)?;
                    results.push(LoopResult {
                        which: loop_kind,
                        reading,
                        ugf_mhz: f.ugf_hz * 1e-6,
                        pm_deg: f.pm_deg,
                        p2_mhz: f.p2_hz * 1e-6,
                        dc_gain_db: f.dc_gain_db,
                    });
                }
            }
            let bw_3db_mhz = if corner.role == Role::Spec && which == Point::Rest {
                Some(loops::bandwidth_hz(driver, &en, &ep, &load)? * 1e-6)
            } else {
                None
            };
            points.push(PointResult {
                corner: corner.name.clone(),
                ibias_ua: ibias,
                point: which,
                vin_v: vin,
                vout_v: dc.vout,
                mn_ma: dc.mn_a * 1e3,
                mp_ma: dc.mp_a * 1e3,
                supply_ma: dc.supply_a * 1e3,
                loops: results,
                bw_3db_mhz,
                en_poles: loops::thesis_poles(&en, &load),
                ep_poles: loops::thesis_poles(&ep, &load),
                en_gain_db: loops::dc_gain_db(&en),
                ep_gain_db: loops::dc_gain_db(&ep),
                en_lead_overdrive_v: en.lead_overdrive_v,
                ep_lead_overdrive_v: ep.lead_overdrive_v,
                en_headroom_v: self.headroom(&driver.en, &en, corner, tables)?,
                ep_headroom_v: self.headroom(&driver.ep, &ep, corner, tables)?,
                pinned_outputs: which.pinned_outputs(dc.en.pinned, dc.ep.pinned),
            });
        }
        Ok(CornerResult {
            points,
            spread,
            nominal,
        })
    }

    // VGS of the input pair plus VDSsat of its tail at the edge of the input range, where the
    // tail sits at its saturation voltage and an NMOS pair has that much back bias
    fn headroom(
        &self,
        amplifier: &Amplifier,
        s: &AmplifierSignals,
        corner: &Corner,
        tables: &CornerTables,
    ) -> Result<f64, ModelError> {
        let vdsat = s.tail.vdsat_v;
        let vsb = if amplifier.input_fed.polarity() == crate::design::Polarity::N {
            vdsat
        } else {
            0.0
        };
        let vgs = crate::model::circuit::vgs_for(
            tables,
            &amplifier.input_fed,
            corner.temp_c,
            s.input_fed.id_a,
            1.0,
            vsb,
        )?;
        Ok(vgs + vdsat)
    }

    // change of the output quiescent current at tt when M7 and M14 are a quarter wider, in mA
    fn control_sense(&self, driver: &Driver) -> Result<f64, ModelError> {
        let before = self.nominal_rest(driver)?;
        let mut wider = driver.clone();
        wider.en.control.fingers = (wider.en.control.fingers as f64 * 1.25).round() as u32;
        wider.ep.control.fingers = (wider.ep.control.fingers as f64 * 1.25).round() as u32;
        let after = self.nominal_rest(&wider)?;
        Ok((after.mp_a - before.mp_a) * 1e3)
    }

    fn figures(
        &self,
        points: &[PointResult],
        spreads: &[Spread],
    ) -> Result<Vec<Figure>, ModelError> {
        let targets = &self.design.targets;
        let label = |p: &PointResult| format!("{} {} uA {}", p.corner, p.ibias_ua, p.point.label());
        let collect = |which: Loop,
                       roles: &[Role],
                       rest_only: bool,
                       value: &dyn Fn(&LoopResult) -> f64|
         -> Vec<(String, f64)> {
            points
                .iter()
                .filter(|p| roles.contains(&self.role(&p.corner)))
                .filter(|p| !rest_only || p.point == Point::Rest)
                .flat_map(|p| {
                    p.loops
                        .iter()
                        .filter(|l| l.which == which && l.reading == Reading::Connected)
                        .map(move |l| (label(p), value(l)))
                })
                .collect()
        };

        // bands hold at tt and the nominal ibias; the combined crossover stays below the band's top everywhere
        let nominal = |p: &PointResult| {
            p.corner == NOMINAL_CORNER
                && p.ibias_ua == self.design.bias.nominal_ua
                && p.point == Point::Rest
        };
        let at_nominal = |which: &[Loop], band: [f64; 2]| -> Vec<(String, f64)> {
            points
                .iter()
                .filter(|p| nominal(p))
                .flat_map(|p| {
                    p.loops
                        .iter()
                        .filter(|l| which.contains(&l.which))
                        .map(move |l| {
                            (
                                format!("{} {}", label(p), l.which.label()),
                                band_margin(l.ugf_mhz, band),
                            )
                        })
                })
                .collect()
        };
        let spread_entries = |value: &dyn Fn(&Spread) -> f64| -> Vec<(String, f64)> {
            spreads
                .iter()
                .filter(|s| self.role(&s.corner) == Role::Spec)
                .map(|s| (format!("{} {} uA", s.corner, s.ibias_ua), value(s)))
                .collect()
        };
        let both_amplifiers = |roles: &[Role],
                               tags: [&str; 2],
                               value: &dyn Fn(&PointResult) -> (f64, f64)|
         -> Vec<(String, f64)> {
            points
                .iter()
                .filter(|p| roles.contains(&self.role(&p.corner)))
                .flat_map(|p| {
                    let (en, ep) = value(p);
                    [
                        (format!("{} {}", label(p), tags[0]), en),
                        (format!("{} {}", label(p), tags[1]), ep),
                    ]
                })
                .collect()
        };
        // a rest point of a spec corner without a bandwidth fails the figure as a NaN
        let bandwidths: Vec<(String, f64)> = points
            .iter()
            .filter(|p| p.point == Point::Rest && self.role(&p.corner) == Role::Spec)
            .map(|p| (label(p), p.bw_3db_mhz.unwrap_or(f64::NAN)))
            .collect();
        let margined = [Role::Spec, Role::Crossing];

        let entries: Vec<(&str, Sense, f64, Vec<(String, f64)>)> = vec![
            (
                "pm_loop_n",
                Sense::Least,
                targets.phase_margin_limit_deg(Loop::N),
                collect(Loop::N, &margined, false, &|l| l.pm_deg),
            ),
            (
                "pm_loop_p",
                Sense::Least,
                targets.phase_margin_limit_deg(Loop::P),
                collect(Loop::P, &margined, false, &|l| l.pm_deg),
            ),
            // a stretch row of the specification
            (
                "pm_loop_both",
                Sense::Least,
                targets.phase_margin_limit_deg(Loop::Both),
                collect(Loop::Both, &margined, false, &|l| l.pm_deg),
            ),
            (BANDWIDTH, Sense::Least, targets.bandwidth_mhz, bandwidths),
            (
                "alone_crossover_margin_mhz",
                Sense::Least,
                0.0,
                at_nominal(&[Loop::N, Loop::P], targets.alone_crossover_mhz),
            ),
            (
                "both_crossover_margin_mhz",
                Sense::Least,
                0.0,
                at_nominal(&[Loop::Both], targets.both_crossover_mhz),
            ),
            (
                "both_crossover_mhz",
                Sense::Greatest,
                targets.both_crossover_mhz[1],
                collect(Loop::Both, &[Role::Spec], true, &|l| l.ugf_mhz),
            ),
            (
                "iq_high_ma",
                Sense::Greatest,
                targets.iq_max_ma,
                spread_entries(&|s| s.supply_high_ma),
            ),
            (
                "output_low_ma",
                Sense::Least,
                targets.output_current_min_ma,
                spread_entries(&|s| s.output_low_ma),
            ),
            (
                "headroom_v",
                Sense::Greatest,
                targets.headroom_v,
                both_amplifiers(&[Role::Headroom], ["EN", "EP"], &|p| {
                    (p.en_headroom_v, p.ep_headroom_v)
                }),
            ),
            (
                "lead_overdrive_v",
                Sense::Least,
                targets.compensation_overdrive_v,
                both_amplifiers(&margined, ["MC1", "MC2"], &|p| {
                    (p.en_lead_overdrive_v, p.ep_lead_overdrive_v)
                }),
            ),
            // an output pinned at the edge of the grid has no valid operating point
            (
                "pinned_outputs",
                Sense::Greatest,
                0.0,
                points
                    .iter()
                    .map(|p| (label(p), p.pinned_outputs as f64))
                    .collect(),
            ),
        ];
        entries
            .into_iter()
            .map(|(name, sense, limit, values)| figure(name, sense, limit, &values))
            .collect()
    }

    fn role(&self, name: &str) -> Role {
        self.corners
            .iter()
            .find(|(c, _)| c.name == name)
            .map(|(c, _)| c.role)
            .unwrap_or(Role::Spec)
    }

    pub fn size(&self) -> Result<Sizing, ModelError> {
        let band = self.design.targets.alone_crossover_mhz;
        let mut driver = self.initial()?;
        let mut log = Vec::new();

        // the input headroom sets the pairs before any loop is shaped
        for _ in 0..12 {
            let headroom = self.headroom_figure(&driver)?;
            if headroom.met {
                break;
            }
            log.push(format!(
                "input headroom {:.3} V at {}, pairs widened by a tenth",
                headroom.worst, headroom.at
            ));
            for amplifier in [&mut driver.en, &mut driver.ep] {
                widen(&mut amplifier.input_other, 1.1);
                widen(&mut amplifier.input_fed, 1.1);
            }
        }

        let mut best: Option<Trial> = None;
        for _ in 0..4 {
            self.trim_controls(&mut driver)?;
            self.set_degeneration(&mut driver)?;
            self.set_gain_resistors(&mut driver)?;
            self.trim_controls(&mut driver)?;

            // crossover targets across the band, and lead resistors from eq 2.34 upwards
            let step = (band[1] / band[0]).powf(0.25);
            let mut shaped_at: Vec<(f64, f64, f64)> = Vec::new();
            for lead_scale in LEAD_SCALES {
                let mut highest = None;
                for index in 0..5 {
                    let target = band[0] * step.powi(index);
                    let Some(evaluation) = self.trial(&driver, [target; 2], lead_scale, &mut log, &mut best) else {
                        continue;
                    };
                    if shaped(&evaluation.figures) {
                        highest = Some((target, bandwidth_of(&evaluation.figures)));
                    }
                }
                if let Some((target, bandwidth)) = highest {
                    shaped_at.push((lead_scale, target, bandwidth));
                }
            }

            // each lead scale with a shaped trial has its common crossover refined by bisection up
            // to the next target of the band; the widest is then refined for each side alone,
            // because the two loops reach their margin at different crossovers
            let mut widest: Option<(f64, [f64; 2], f64)> = None;
            for (lead_scale, target, start) in shaped_at {
                let (targets, bandwidth) = self.refine(
                    &driver,
                    ([target; 2], start),
                    [true, true],
                    step,
                    lead_scale,
                    &mut log,
                    &mut best,
                );
                if !bandwidth.is_nan() && widest.map_or(true, |(_, _, held)| bandwidth > held) {
                    widest = Some((lead_scale, targets, bandwidth));
                }
            }
            if let Some((lead_scale, mut targets, _)) = widest {
                for sides in [[true, false], [false, true]] {
                    targets = self
                        .refine(&driver, (targets, f64::NAN), sides, step * step, lead_scale, &mut log, &mut best)
                        .0;
                }
            }
            let Some((_, held, _, _)) = best.as_ref() else {
                return Err(ModelError::Solve(format!(
                    "no trial of the crossover band {:.1} to {:.1} MHz could be evaluated: {}",
                    band[0],
                    band[1],
                    log.last().map_or("", String::as_str)
                )));
            };
            if held.met() || !self.mismatch_sets_window(held) {
                break;
            }
            if !lengthen_largest_share(&mut driver, &held.budget, self.design.bias.n) {
                break;
            }
            log.push(
                "the mismatch spread sets the current window, so the largest share is lengthened"
                    .into(),
            );
        }
        let (driver, evaluation, targets, lead_scale) = best.expect("at least one trial ran");
        Ok(Sizing {
            driver,
            evaluation,
            log,
            alone_target_mhz: targets,
            lead_scale,
        })
    }

    // the highest crossover targets, raised on the chosen sides by up to a factor of reach, at which
    // every target but the bandwidth is met, with the bandwidth there; start is the bandwidth of the
    // shaped trial at the given targets
    #[allow(clippy::too_many_arguments)]
    fn refine(
        &self,
        driver: &Driver,
        (targets, start): ([f64; 2], f64),
        sides: [bool; 2],
        reach: f64,
        lead_scale: f64,
        log: &mut Vec<String>,
        best: &mut Option<Trial>,
    ) -> ([f64; 2], f64) {
        let band = self.design.targets.alone_crossover_mhz;
        let raised = |factor: f64| {
            [0, 1].map(|side| {
                if sides[side] {
                    (targets[side] * factor).min(band[1])
                } else {
                    targets[side]
                }
            })
        };
        let (mut low, mut high) = (1.0, reach);
        let mut bandwidth = start;
        for _ in 0..REFINEMENTS {
            let middle = (low * high).sqrt();
            match self.trial(driver, raised(middle), lead_scale, log, best) {
                Some(evaluation) if shaped(&evaluation.figures) => {
                    low = middle;
                    bandwidth = bandwidth_of(&evaluation.figures);
                }
                _ => high = middle,
            }
        }
        (raised(low), bandwidth)
    }

    // one trial at loop-alone crossover targets of EN and EP at tt; a trial that the model cannot
    // compensate or evaluate is left out, with its reason, and the best so far is kept
    fn trial(
        &self,
        driver: &Driver,
        targets: [f64; 2],
        lead_scale: f64,
        log: &mut Vec<String>,
        best: &mut Option<Trial>,
    ) -> Option<Evaluation> {
        let mut trial = driver.clone();
        let label = format!(
            "crossover {:.1} / {:.1} MHz, lead {lead_scale:.1}",
            targets[0], targets[1]
        );
        let evaluation = match self
            .set_compensation(&mut trial, Side::En, targets[0] * 1e6, lead_scale)
            .and_then(|_| self.set_compensation(&mut trial, Side::Ep, targets[1] * 1e6, lead_scale))
            .and_then(|_| self.evaluate(&trial))
        {
            Ok(evaluation) => evaluation,
            Err(error) => {
                log.push(format!("{label}: not evaluated, {error}"));
                return None;
            }
        };
        let unmet: Vec<String> = evaluation
            .figures
            .iter()
            .filter(|f| !f.met)
            .map(|f| format!("{} {:.2} at {}", f.name, f.worst, f.at))
            .collect();
        log.push(format!(
            "{label}: {}",
            if unmet.is_empty() {
                "every target met".to_string()
            } else {
                unmet.join(", ")
            }
        ));
        if best
            .as_ref()
            .map_or(true, |(_, held, _, _)| better(&evaluation.figures, &held.figures))
        {
            *best = Some((trial, evaluation.clone(), targets, lead_scale));
        }
        Some(evaluation)
    }

    fn highest_ibias(&self) -> Result<f64, ModelError> {
        let currents: Vec<(String, f64)> = self
            .design
            .bias
            .ibias_ua
            .iter()
            .map(|&ibias| (format!("{ibias} uA"), ibias))
            .collect();
        let (_, highest) = worst(&currents, Sense::Greatest)
            .map_err(|e| ModelError::Design(format!("bias.ibias_ua: {e}")))?;
        Ok(*highest)
    }

    // input headroom at the highest ibias of the headroom corners, judged as in the evaluation
    fn headroom_figure(&self, driver: &Driver) -> Result<Figure, ModelError> {
        let highest = self.highest_ibias()?;
        let mut entries = Vec::new();
        for (corner, tables) in self
            .corners
            .iter()
            .filter(|(c, _)| c.role == Role::Headroom)
        {
            let point = self.dc(driver, corner, tables, highest, corner.vdd_v / 2.0, 0.0)?;
            let (en, ep) = self.signals(driver, corner, tables, &point)?;
            entries.push((
                format!("{} EN", corner.name),
                self.headroom(&driver.en, &en, corner, tables)?,
            ));
            entries.push((
                format!("{} EP", corner.name),
                self.headroom(&driver.ep, &ep, corner, tables)?,
            ));
        }
        figure(
            "headroom_v",
            Sense::Greatest,
            self.design.targets.headroom_v,
            &entries,
        )
    }

    // an unmet current window that the mismatch spread, not the corner spread, breaks
    fn mismatch_sets_window(&self, evaluation: &Evaluation) -> bool {
        let targets = &self.design.targets;
        evaluation.spreads.iter().any(|s| {
            let swing = s.slope_ma_per_mv * targets.sample_sigma * s.sigma_offset_mv;
            let low_short = targets.output_current_min_ma - s.output_low_ma;
            let high_over = s.supply_high_ma - targets.iq_max_ma;
            (low_short > 0.0 && swing > low_short) || (high_over > 0.0 && swing > high_over)
        })
    }

    // one pass at a given loop-alone crossover at tt and a lead resistor scale over eq 2.34
    pub fn size_at(&self, target_mhz: f64, lead_scale: f64) -> Result<Sizing, ModelError> {
        let mut driver = self.initial()?;
        self.trim_controls(&mut driver)?;
        self.set_degeneration(&mut driver)?;
        self.set_gain_resistors(&mut driver)?;
        self.trim_controls(&mut driver)?;
        self.set_compensation(&mut driver, Side::En, target_mhz * 1e6, lead_scale)?;
        self.set_compensation(&mut driver, Side::Ep, target_mhz * 1e6, lead_scale)?;
        let evaluation = self.evaluate(&driver)?;
        Ok(Sizing {
            driver,
            evaluation,
            log: vec![],
            alone_target_mhz: [target_mhz; 2],
            lead_scale,
        })
    }
}

// worst entry of a figure against its limit, and an error for a NaN or an empty figure
fn figure(
    name: &str,
    sense: Sense,
    limit: f64,
    entries: &[(String, f64)],
) -> Result<Figure, ModelError> {
    let (at, value) = worst(entries, sense)
        .map_err(|e| ModelError::Solve(format!("{name}: {e}")))?
        .clone();
    Ok(Figure {
        name: name.into(),
        sense,
        limit,
        worst: value,
        at,
        met: sense.meets(value, limit),
    })
}

fn all_met(figures: &[Figure]) -> bool {
    !figures.is_empty() && figures.iter().all(|f| f.met)
}

// the lesser of two values, NaN when either is
fn least(a: f64, b: f64) -> f64 {
    if a.is_nan() || b.is_nan() {
        f64::NAN
    } else {
        a.min(b)
    }
}

// distance inside a band, negative outside it
fn band_margin(value: f64, band: [f64; 2]) -> f64 {
    least(value - band[0], band[1] - value)
}

// fewer unmet targets, then the wider least bandwidth, then the larger least phase margin
fn better(candidate: &[Figure], held: &[Figure]) -> bool {
    let misses = |figures: &[Figure]| figures.iter().filter(|f| !f.met).count();

    // a bandwidth or phase margin that cannot be read ranks below every one that can
    let bandwidth = |figures: &[Figure]| {
        figures
            .iter()
            .find(|f| f.name == BANDWIDTH)
            .map(|f| f.worst)
            .filter(|worst| !worst.is_nan())
            .unwrap_or(f64::NEG_INFINITY)
    };
    let margin = |figures: &[Figure]| {
        let margins: Vec<(&str, f64)> = figures
            .iter()
            .filter(|f| f.name.starts_with("pm_"))
            .map(|f| (f.name.as_str(), f.worst - f.limit))
            .collect();
        worst(&margins, Sense::Least).map_or(f64::NEG_INFINITY, |(_, m)| *m)
    };
    (misses(candidate), -bandwidth(candidate), -margin(candidate))
        < (misses(held), -bandwidth(held), -margin(held))
}

// fingers of the lead device and its partner whose conductances in parallel meet the wanted
// conductance at rest ([0]) and at the peak ([1]); a device that the pair would need fewer than one
// finger of keeps one, and the other then meets the rest target alone
fn lead_fingers(wanted: [f64; 2], per_finger: [[f64; 2]; 2]) -> Option<(u32, u32)> {
    let [[lead_rest, partner_rest], [lead_peak, partner_peak]] = per_finger;
    let determinant = lead_rest * partner_peak - partner_rest * lead_peak;
    let (mut lead, mut partner) = (
        (wanted[0] * partner_peak - partner_rest * wanted[1]) / determinant,
        (lead_rest * wanted[1] - lead_peak * wanted[0]) / determinant,
    );
    if !(lead.is_finite() && partner.is_finite()) || lead < 1.0 || partner < 1.0 {
        if lead < 1.0 {
            lead = 1.0;
            partner = (wanted[0] - lead_rest) / partner_rest;
        } else {
            partner = 1.0;
            lead = (wanted[0] - partner_rest) / lead_rest;
        }
    }
    let whole = |fingers: f64| (fingers.is_finite()).then(|| fingers.round().max(1.0) as u32);
    Some((whole(lead)?, whole(partner)?))
}

// a trial and its loop-alone crossover targets at tt (EN, EP) and lead scale
type Trial = (Driver, Evaluation, [f64; 2], f64);

// every target met but the closed-loop bandwidth, which the search widens
fn shaped(figures: &[Figure]) -> bool {
    !figures.is_empty() && figures.iter().all(|f| f.met || f.name == BANDWIDTH)
}

// least predicted bandwidth of a trial, NaN when it has none
fn bandwidth_of(figures: &[Figure]) -> f64 {
    figures
        .iter()
        .find(|f| f.name == BANDWIDTH)
        .map_or(f64::NAN, |f| f.worst)
}

fn set_control(driver: &mut Driver, side: Side, fingers: u32) {
    let amplifier = if side == Side::En {
        &mut driver.en
    } else {
        &mut driver.ep
    };
    amplifier.control.fingers = fingers;
}


fn widen(device: &mut Mos, factor: f64) {
    device.fingers = ((device.fingers as f64 * factor).round() as u32).max(device.fingers + 1);
}

// MB1 = M12 / n (eq 2.37), MB4 = M5 / n (eq 2.39), MB2 = MB1 I5 / I12 (eq 2.38), in width
fn sync_bias(driver: &mut Driver, n: u32) {
    let ratio = driver.bias.nmos_sink.fingers as f64 / driver.bias.nmos_diode.fingers.max(1) as f64;
    let share = |tail: &Mos, diode: &Mos| fingers::count(tail.width_um() / n as f64, diode.finger_um);
    let bias = &mut driver.bias;
    bias.nmos_diode.l_um = driver.ep.tail.l_um;
    bias.nmos_diode.fingers = share(&driver.ep.tail, &bias.nmos_diode);
    bias.nmos_sink.l_um = driver.ep.tail.l_um;
    bias.nmos_sink.fingers = ((bias.nmos_diode.fingers as f64 * ratio).round() as u32).max(1);
    bias.pmos_diode.l_um = driver.en.tail.l_um;
    bias.pmos_diode.fingers = share(&driver.en.tail, &bias.pmos_diode);
}

// next longer length, at the same W/L, for the pair with the largest share of the offset
fn lengthen_largest_share(driver: &mut Driver, budget: &Budget, n: u32) -> bool {
    let mut shares: Vec<_> = budget.pairs.iter().collect();
    shares.sort_by(|a, b| b.share_pct.total_cmp(&a.share_pct));
    for share in shares {
        let names: Vec<&str> = share.pair.split(':').collect();
        let mut changed = false;
        for amplifier in [&mut driver.en, &mut driver.ep] {
            let devices: Vec<&mut Mos> = vec![
                &mut amplifier.input_other,
                &mut amplifier.input_fed,
                &mut amplifier.diode,
                &mut amplifier.mirror,
                &mut amplifier.tail,
                &mut amplifier.source,
            ];
            let mut group: Vec<&mut Mos> = devices
                .into_iter()
                .filter(|d| names.contains(&d.name.as_str()))
                .collect();
            if group.len() == 2 && group.iter().all(|d| d.l_um < 4.0) {
                for device in group.iter_mut() {
                    let longer = if device.l_um < 1.0 {
                        1.0
                    } else {
                        device.l_um * 2.0
                    };
                    device.fingers = (device.fingers as f64 * longer / device.l_um).round() as u32;
                    device.l_um = longer;
                }
                changed = true;
            }
        }
        if changed {
            let bias_finger = driver.bias.nmos_diode.finger_um;
            for amplifier in [&mut driver.en, &mut driver.ep] {
                let tail = &amplifier.tail;
                amplifier.tail.fingers = tail_count(tail.fingers, tail.finger_um, n as f64 * bias_finger)
                    .expect("the finger widths have a common multiple");
                amplifier.source.fingers = amplifier.tail.fingers;
            }
            sync_bias(driver, n);
            return true;
        }
    }
    false
}

// The input at which `output` of what `solve` gives is `target`, within PEAK_TOLERANCE_V. The
// closed-loop gain is a little below 1, so the search starts at the input `target`, steps by the
// error once, and then takes secant steps while the output rises with the input.
fn seek_input<T>(
    label: &str,
    target: f64,
    mut solve: impl FnMut(f64) -> Result<T, ModelError>,
    output: impl Fn(&T) -> f64,
) -> Result<T, ModelError> {
    let mut before_input = target;
    let mut before = solve(target)?;
    let mut input = target + (target - output(&before));
    let mut point = solve(input)?;
    for step in 0..=PEAK_STEPS {
        let reached = output(&point);
        if (reached - target).abs() <= PEAK_TOLERANCE_V {
            return Ok(point);
        }
        let slope = (reached - output(&before)) / (input - before_input);
        if step == PEAK_STEPS || !(slope.is_finite() && slope > 0.0) {
            break;
        }
        let next = input + (target - reached) / slope;
        (before_input, before) = (input, point);
        input = next;
        point = solve(input)?;
    }
    Err(ModelError::Solve(format!(
        "{label}: vout does not reach {target:.3} V (last {:.4} V at vin {input:.4} V)",
        output(&point)
    )))
}

#[derive(Debug, Clone, Serialize)]
pub struct Sizing {
    pub driver: Driver,
    pub evaluation: Evaluation,
    pub log: Vec<String>,
    pub alone_target_mhz: [f64; 2],
    pub lead_scale: f64,
}

impl Sizing {
    pub fn met(&self) -> bool {
        self.evaluation.met()
    }
}

pub fn nominal_corner() -> &'static str {
    NOMINAL_CORNER
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn the_off_amplifier_at_a_loaded_peak_is_not_counted_as_pinned() {
        // at vmid - peak MN conducts and MP is off, so only EN counts, and the other way round
        assert_eq!(Point::PeakN.pinned_outputs(false, true), 0);
        assert_eq!(Point::PeakN.pinned_outputs(true, false), 1);
        assert_eq!(Point::PeakP.pinned_outputs(true, false), 0);
        assert_eq!(Point::PeakP.pinned_outputs(false, true), 1);
        assert_eq!(Point::Rest.pinned_outputs(true, true), 2);
        assert_eq!(Point::Rest.pinned_outputs(false, true), 1);
    }

    fn entries(values: &[(&str, f64)]) -> Vec<(String, f64)> {
        values.iter().map(|&(at, v)| (at.to_string(), v)).collect()
    }

    fn reached(name: &str, sense: Sense, limit: f64, value: f64) -> Figure {
        Figure {
            name: name.into(),
            sense,
            limit,
            worst: value,
            at: "tt".into(),
            met: sense.meets(value, limit),
        }
    }

    // each input that the search asks for, and the output at it
    fn seek(target: f64, output: impl Fn(f64) -> f64) -> (Result<f64, ModelError>, Vec<f64>) {
        let mut asked = Vec::new();
        let found = seek_input(
            "test",
            target,
            |input| {
                asked.push(input);
                Ok(output(input))
            },
            |&reached| reached,
        );
        (found, asked)
    }

    #[test]
    fn search_of_the_peak_on_a_follower() {
        // 0.93 vin + 0.1: the second step lands on 2.15 / 0.93 = 2.3118 V
        let (found, asked) = seek(2.25, |vin| 0.93 * vin + 0.1);
        assert!((found.unwrap() - 2.25).abs() <= PEAK_TOLERANCE_V);
        assert!((asked.last().unwrap() - 2.15 / 0.93).abs() < 1e-9, "{asked:?}");
        assert!(asked.len() <= 3, "{asked:?}");
        // a follower that bends toward 0.6 V reaches 0.55 V, and never 0.61 V
        let bent = |vin: f64| 0.6 * (vin / 0.6).tanh();
        let (found, _) = seek(0.55, bent);
        assert!((found.unwrap() - 0.55).abs() <= PEAK_TOLERANCE_V);
        let (missed, asked) = seek(0.61, bent);
        assert!(missed.unwrap_err().to_string().contains("does not reach 0.610 V"));
        assert!(asked.len() <= PEAK_STEPS + 2, "{asked:?}");
    }

    #[test]
    fn search_of_the_peak_just_past_its_tolerance() {
        // an output that does not move is accepted only within the tolerance of the target
        let (found, _) = seek(1.0, |_| 1.0 - 0.9 * PEAK_TOLERANCE_V);
        assert!(found.is_ok());
        let (found, asked) = seek(1.0, |_| 1.0 - 1.1 * PEAK_TOLERANCE_V);
        assert!(found.unwrap_err().to_string().contains("does not reach"));
        assert_eq!(asked.len(), 2, "{asked:?}");
    }

    #[test]
    fn search_of_the_peak_refuses_a_falling_output_and_a_failed_point() {
        let (found, _) = seek(0.4, |vin| 1.0 - vin);
        assert!(found.unwrap_err().to_string().contains("does not reach"));
        let (found, _) = seek(0.5, |vin| if vin > 0.5 { f64::NAN } else { 0.9 * vin });
        assert!(found.is_err());
        let failed = seek_input("test", 0.5, |_| Err::<f64, _>(ModelError::Solve("no point".into())), |&v| v);
        assert!(failed.unwrap_err().to_string().contains("no point"));
    }

    #[test]
    fn a_missed_bandwidth_alone_is_shaped() {
        let margin = |value| reached("pm_loop_n", Sense::Least, 62.5, value);
        let bandwidth = reached(BANDWIDTH, Sense::Least, 100.0, 59.4);
        assert!(shaped(&[margin(62.51), bandwidth.clone()]));
        assert!(!shaped(&[margin(62.49), bandwidth.clone()]));
        assert!(!shaped(&[margin(f64::NAN), bandwidth]));
        assert!(!shaped(&[]));
    }

    #[test]
    fn bandwidth_of_a_trial() {
        let figures = [
            reached("pm_loop_n", Sense::Least, 60.0, 70.0),
            reached(BANDWIDTH, Sense::Least, 100.0, 59.4),
        ];
        assert_eq!(bandwidth_of(&figures), 59.4);
        assert!(bandwidth_of(&figures[..1]).is_nan());
    }

    #[test]
    fn lead_fingers_by_hand() {
        // 1e-4 x + 2e-5 y = 1e-3 at rest and 5e-5 x + 1e-4 y = 2e-3 at the peak: x = 6.67, y = 16.67
        let per_finger = [[1e-4, 2e-5], [5e-5, 1e-4]];
        assert_eq!(lead_fingers([1e-3, 2e-3], per_finger), Some((7, 17)));
        // a peak that asks for less than the lead device alone gives would need a negative partner:
        // the partner keeps one finger and the lead device meets the rest target, (1e-3 - 2e-5) / 1e-4
        assert_eq!(lead_fingers([1e-3, 2e-4], per_finger), Some((10, 1)));
        // the partner would need no fingers: it keeps one and the lead device takes the rest,
        // (2e-4 - 1e-4) / 2e-5
        let swapped = [[2e-5, 1e-4], [1e-4, 5e-5]];
        assert_eq!(lead_fingers([2e-4, 1e-3], swapped), Some((5, 1)));
        // a rest target below one finger of the partner leaves one finger of each
        assert_eq!(lead_fingers([5e-5, 1e-3], swapped), Some((1, 1)));
    }

    #[test]
    fn lead_fingers_refuse_an_off_pair() {
        assert_eq!(lead_fingers([1e-3, 2e-3], [[0.0, 0.0], [0.0, 0.0]]), None);
        assert_eq!(lead_fingers([f64::NAN, 2e-3], [[1e-4, 2e-5], [5e-5, 1e-4]]), None);
    }

    #[test]
    fn phase_margin_just_past_its_minimum() {
        for pair in [[("tt", 61.0), ("ss", 60.0)], [("ss", 60.0), ("tt", 61.0)]] {
            let pm = figure("pm_loop_n", Sense::Least, 60.0, &entries(&pair)).unwrap();
            assert_eq!((pm.at.as_str(), pm.worst, pm.met), ("ss", 60.0, true));
        }
        for pair in [[("tt", 61.0), ("ss", 59.99)], [("ss", 59.99), ("tt", 61.0)]] {
            let pm = figure("pm_loop_n", Sense::Least, 60.0, &entries(&pair)).unwrap();
            assert_eq!((pm.at.as_str(), pm.met), ("ss", false));
        }
    }

    #[test]
    fn quiescent_current_just_past_its_maximum() {
        for pair in [[("tt", 4.2), ("ff", 4.5)], [("ff", 4.5), ("tt", 4.2)]] {
            let iq = figure("iq_high_ma", Sense::Greatest, 4.5, &entries(&pair)).unwrap();
            assert_eq!((iq.at.as_str(), iq.worst, iq.met), ("ff", 4.5, true));
        }
        for pair in [[("tt", 4.2), ("ff", 4.51)], [("ff", 4.51), ("tt", 4.2)]] {
            let iq = figure("iq_high_ma", Sense::Greatest, 4.5, &entries(&pair)).unwrap();
            assert_eq!((iq.at.as_str(), iq.met), ("ff", false));
        }
    }

    #[test]
    fn nan_or_missing_figure_fails_the_evaluation() {
        assert!(figure("pm_loop_p", Sense::Least, 60.0, &[]).is_err());
        let nan = entries(&[("ss", f64::NAN)]);
        assert!(figure("pm_loop_p", Sense::Least, 60.0, &nan).is_err());
    }

    // a NaN on either side of a finite headroom must not be folded away
    #[test]
    fn nan_headroom_fails_in_both_orders() {
        for pair in [
            [("ss_cold EN", 0.85), ("ss_cold EP", f64::NAN)],
            [("ss_cold EN", f64::NAN), ("ss_cold EP", 0.85)],
        ] {
            let error = figure("headroom_v", Sense::Greatest, 0.9, &entries(&pair)).unwrap_err();
            assert!(error.to_string().contains("headroom_v"), "{error}");
        }
        for pair in [
            [("ss_cold EN", 0.85), ("ss_cold EP", 0.91)],
            [("ss_cold EP", 0.91), ("ss_cold EN", 0.85)],
        ] {
            let headroom = figure("headroom_v", Sense::Greatest, 0.9, &entries(&pair)).unwrap();
            assert_eq!((headroom.at.as_str(), headroom.met), ("ss_cold EP", false));
        }
    }

    #[test]
    fn least_keeps_a_nan() {
        assert_eq!(least(1.0, 2.0), 1.0);
        assert_eq!(least(2.0, 1.0), 1.0);
        assert!(least(f64::NAN, 1.0).is_nan());
        assert!(least(1.0, f64::NAN).is_nan());
    }

    #[test]
    fn band_margin_just_past_each_edge() {
        let band = [2.0, 8.0];
        let inside = |value: f64| Sense::Least.meets(band_margin(value, band), 0.0);
        assert!(inside(2.0));
        assert!(!inside(1.99));
        assert!(inside(8.0));
        assert!(!inside(8.01));
        assert!(!inside(f64::NAN));
        assert!(band_margin(5.0, [f64::NAN, 8.0]).is_nan());
        assert!(band_margin(5.0, [2.0, f64::NAN]).is_nan());
    }

    #[test]
    fn no_figures_is_not_met() {
        assert!(!all_met(&[]));
        let met = reached("pm_loop_n", Sense::Least, 60.0, 60.0);
        let unmet = reached("iq_high_ma", Sense::Greatest, 4.5, 4.51);
        assert!(all_met(&[met.clone()]));
        assert!(!all_met(&[met.clone(), unmet.clone()]));
        assert!(!all_met(&[unmet, met]));
    }

    #[test]
    fn fewer_misses_rank_first() {
        let clean = [
            reached("pm_loop_n", Sense::Least, 60.0, 61.0),
            reached("iq_high_ma", Sense::Greatest, 4.5, 4.4),
        ];
        let missing = [
            reached("pm_loop_n", Sense::Least, 60.0, 75.0),
            reached("iq_high_ma", Sense::Greatest, 4.5, 4.51),
        ];
        assert!(better(&clean, &missing));
        assert!(!better(&missing, &clean));
    }

    #[test]
    fn larger_least_margin_ranks_first() {
        let wide = [
            reached("pm_loop_n", Sense::Least, 60.0, 70.0),
            reached("pm_loop_p", Sense::Least, 60.0, 66.0),
        ];
        let narrow = [
            reached("pm_loop_n", Sense::Least, 60.0, 80.0),
            reached("pm_loop_p", Sense::Least, 60.0, 62.0),
        ];
        assert!(better(&wide, &narrow));
        assert!(!better(&narrow, &wide));
        assert!(!better(&wide, &wide));
    }

    fn ranked(bandwidth_mhz: f64, pm_deg: f64, iq_ma: f64) -> [Figure; 3] {
        [
            reached(BANDWIDTH, Sense::Least, 100.0, bandwidth_mhz),
            reached("pm_loop_n", Sense::Least, 60.0, pm_deg),
            reached("iq_high_ma", Sense::Greatest, 4.5, iq_ma),
        ]
    }

    #[test]
    fn wider_bandwidth_ranks_before_margin() {
        let wide = ranked(85.0, 61.0, 4.0);
        let narrow = ranked(84.9, 75.0, 4.0);
        assert!(better(&wide, &narrow));
        assert!(!better(&narrow, &wide));

        let met_wide = ranked(120.0, 60.5, 4.0);
        let met_narrow = ranked(101.0, 70.0, 4.0);
        assert!(better(&met_wide, &met_narrow));
        assert!(!better(&met_narrow, &met_wide));
    }

    #[test]
    fn equal_bandwidths_fall_to_the_margin() {
        let wide = ranked(85.0, 66.0, 4.0);
        let narrow = ranked(85.0, 62.0, 4.0);
        assert!(better(&wide, &narrow));
        assert!(!better(&narrow, &wide));
    }

    #[test]
    fn misses_rank_before_bandwidth() {
        // the wider candidate also misses its current window
        let wide = ranked(95.0, 61.0, 4.6);
        let narrow = ranked(60.0, 61.0, 4.4);
        assert!(better(&narrow, &wide));
        assert!(!better(&wide, &narrow));
    }

    #[test]
    fn nan_bandwidth_ranks_last() {
        let read = ranked(20.0, 61.0, 4.0);
        let unread = ranked(f64::NAN, 80.0, 4.0);
        assert!(better(&read, &unread));
        assert!(!better(&unread, &read));
    }

    fn targets_with_allowance(n: &str, p: &str) -> crate::model::description::Targets {
        let path = format!("{}/tests/cases/design_base.toml", env!("CARGO_MANIFEST_DIR"));
        let text = std::fs::read_to_string(&path)
            .unwrap()
            .replace("loop_n_allowance_deg = 0.0", &format!("loop_n_allowance_deg = {n}"))
            .replace("loop_p_allowance_deg = 0.0", &format!("loop_p_allowance_deg = {p}"));
        Design::parse(&text, "allowance").unwrap().targets
    }

    #[test]
    fn phase_margin_just_past_its_allowance() {
        let targets = targets_with_allowance("1.5", "2.5");
        assert_eq!(targets.phase_margin_limit_deg(Loop::N), 61.5);
        assert_eq!(targets.phase_margin_limit_deg(Loop::Both), 60.0);
        let limit = targets.phase_margin_limit_deg(Loop::P);
        assert_eq!(limit, 62.5);
        for (pair, met) in [
            ([("ff", 62.5), ("ss_bcs", 70.0)], true),
            ([("ss_bcs", 70.0), ("ff", 62.5)], true),
            ([("ff", 62.49), ("ss_bcs", 70.0)], false),
            ([("ss_bcs", 70.0), ("ff", 62.49)], false),
        ] {
            let pm = figure("pm_loop_p", Sense::Least, limit, &entries(&pair)).unwrap();
            assert_eq!((pm.at.as_str(), pm.met), ("ff", met), "{pair:?}");
        }
        assert_eq!(targets_with_allowance("0.0", "0.0").phase_margin_limit_deg(Loop::P), 60.0);
    }

    #[test]
    fn nan_margin_ranks_last() {
        let read = [reached("pm_loop_n", Sense::Least, 60.0, 59.0)];
        let unread = [reached("pm_loop_n", Sense::Least, 60.0, f64::NAN)];
        assert!(better(&read, &unread));
        assert!(!better(&unread, &read));
    }
}
