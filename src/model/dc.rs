use serde::Serialize;

use crate::design::Polarity;
use crate::model::circuit::{
    current_a, degenerated_gm, diode_vgs, vgs_for, Amplifier, CornerTables, Driver, Mos,
};
use crate::model::description::Corner;
use crate::model::ModelError;

// lowest drain voltage of the tables; a device below it is out of the grid
const VDS_FLOOR: f64 = 0.3;

#[derive(Debug, Clone, Copy, Serialize)]
pub struct BiasPoint {
    pub source_vgs_en: f64,
    pub source_vgs_ep: f64,
    pub v_bias1: f64,
    pub v_bias2: f64,
    pub branch_a: f64,
}

// voltages are measured from the rail of the amplifier's mirror (vss for EN, vdd for EP)
#[derive(Debug, Clone, Copy, Serialize)]
pub struct AmplifierPoint {
    pub vin_rel: f64,
    pub vout_rel: f64,
    pub vmid_rel: f64,
    pub tail_rel: f64,
    pub n1_rel: f64,
    pub ref_rel: f64,
    pub out_rel: f64,
    pub cascode_rel: f64,
    pub tail_a: f64,
    pub fed_a: f64,
    pub other_a: f64,
    pub source_a: f64,
    pub mirror_a: f64,
    pub resistor_a: f64,
    pub control_a: f64,
    pub source_vgs: f64,
    pub lead_gate_rel: f64,
    pub output_a: f64,
    pub pinned: bool,
}

#[derive(Debug, Clone, Copy, Serialize)]
pub struct DcPoint {
    pub vin: f64,
    pub vout: f64,
    pub epsilon_v: f64,
    pub en: AmplifierPoint,
    pub ep: AmplifierPoint,
    pub bias: BiasPoint,
    pub mn_a: f64,
    pub mp_a: f64,
    pub supply_a: f64,
}

pub struct Setting<'a> {
    pub corner: &'a Corner,
    pub tables: &'a CornerTables,
    pub ibias_a: f64,
    pub vin: f64,
    pub load_ohm: f64,
    pub resistor_en_ohm: f64,
    pub resistor_ep_ohm: f64,
    pub degeneration_en_ohm: f64,
    pub degeneration_ep_ohm: f64,
    // input offsets added to each amplifier, for the mismatch spread
    pub offset_en_v: f64,
    pub offset_ep_v: f64,
}

impl Setting<'_> {
    fn vdd(&self) -> f64 {
        self.corner.vdd_v
    }

    fn temp(&self) -> f64 {
        self.corner.temp_c
    }

    fn rel(&self, side: Side, absolute: f64) -> f64 {
        match side {
            Side::En => absolute,
            Side::Ep => self.vdd() - absolute,
        }
    }

    fn vsb(&self, side: Side, device: &Mos, source_rel: f64) -> f64 {
        source_bulk_v(side, device, self.vdd(), source_rel)
    }
}

// an NMOS bulk is the substrate; a PMOS sits in a well tied to its source
pub fn source_bulk_v(side: Side, device: &Mos, vdd: f64, source_rel: f64) -> f64 {
    match (device.polarity(), side) {
        (Polarity::P, _) => 0.0,
        (Polarity::N, Side::En) => source_rel.max(0.0),
        (Polarity::N, Side::Ep) => (vdd - source_rel).max(0.0),
    }
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Side {
    En,
    Ep,
}

impl Side {
    // +1 where the output (in its own measure) rises with vout - vin
    fn sense(self) -> f64 {
        match self {
            Side::En => 1.0,
            Side::Ep => -1.0,
        }
    }
}

pub fn bias_network(driver: &Driver, setting: &Setting) -> Result<BiasPoint, ModelError> {
    let (tables, temp, vdd) = (setting.tables, setting.temp(), setting.vdd());
    let bias = &driver.bias;
    let vmid = vdd / 2.0;

    let vgs_b2 = diode_vgs(tables, &bias.nmos_diode, temp, setting.ibias_a, 0.0)?;

    // MB3 holds the drain of MB2 near the drain of M12
    let mut sink_drain = vmid - vgs_b2;
    let mut branch = 0.0;
    for _ in 0..4 {
        branch = current_a(
            tables,
            &bias.nmos_sink,
            temp,
            vgs_b2,
            sink_drain.max(VDS_FLOOR),
            0.0,
        )?;
        let cascode_vgs = vgs_for(
            tables,
            &bias.cascode,
            temp,
            branch,
            0.8,
            sink_drain.max(0.0),
        )?;
        sink_drain = vmid - cascode_vgs;
    }
    let vsg_b1 = diode_vgs(tables, &bias.pmos_diode, temp, branch, 0.0)?;
    Ok(BiasPoint {
        source_vgs_en: vsg_b1,
        source_vgs_ep: vgs_b2,
        v_bias1: vdd - vsg_b1,
        v_bias2: vgs_b2,
        branch_a: branch,
    })
}

fn amplifier(
    amplifier: &Amplifier,
    side: Side,
    setting: &Setting,
    bias: &BiasPoint,
    vout: f64,
    output: &Mos,
) -> Result<AmplifierPoint, ModelError> {
    let (tables, temp, vdd) = (setting.tables, setting.temp(), setting.vdd());
    let vin_rel = setting.rel(side, setting.vin);
    let vout_rel = setting.rel(side, vout);
    let vmid_rel = vdd / 2.0;
    // the lead devices have their gates on the far rail: MC1 on vdd, MC2 on vss
    let lead_gate_rel = vdd;
    let (source_vgs, resistor_ohm, degeneration_ohm, offset) = match side {
        Side::En => (
            bias.source_vgs_en,
            setting.resistor_en_ohm,
            setting.degeneration_en_ohm,
            setting.offset_en_v,
        ),
        Side::Ep => (
            bias.source_vgs_ep,
            setting.resistor_ep_ohm,
            setting.degeneration_ep_ohm,
            setting.offset_ep_v,
        ),
    };
    let difference = vout - setting.vin - offset;

    // input pair and tail
    let mut tail_rel = vin_rel + 0.8;
    let (mut tail_a, mut fed_a, mut other_a) = (0.0, 0.0, 0.0);
    for _ in 0..5 {
        tail_a = current_a(
            tables,
            &amplifier.tail,
            temp,
            source_vgs,
            (vdd - tail_rel).max(VDS_FLOOR),
            0.0,
        )?;
        let half = tail_a / 2.0;
        let other_vsb = setting.vsb(side, &amplifier.input_other, tail_rel);

        // both halves of the pair drain into equal diodes, so they share one VDS
        let pair_vds = (tail_rel - diode_vgs(tables, &amplifier.diode, temp, half, 0.0)?).max(VDS_FLOOR);
        let vgs_half = vgs_for(tables, &amplifier.input_other, temp, half, pair_vds, other_vsb)?;
        let point = crate::model::circuit::point(
            tables,
            &amplifier.input_other,
            temp,
            vgs_half,
            pair_vds,
            other_vsb,
        )?;
        let gm = point.gm_us_per_um * amplifier.input_other.width_um() * 1e-6;
        let gm = degenerated_gm(gm, degeneration_ohm);
        fed_a = (half - side.sense() * gm * difference / 2.0).clamp(0.05 * tail_a, 0.95 * tail_a);
        other_a = tail_a - fed_a;
        tail_rel = vin_rel
            + vgs_for(
                tables,
                &amplifier.input_other,
                temp,
                other_a,
                pair_vds,
                other_vsb,
            )?;
    }

    // the control source feeds the reference diode, which the gain resistor also loads; the
    // diode voltage is found by bisection, because the surplus of the diode rises with it, and an
    // output pulled far enough below takes the whole control current and leaves the diode at the
    // floor of the tables, where it carries almost nothing
    let reference = |out_rel: f64| -> Result<(f64, f64, f64), ModelError> {
        let surplus = |ref_rel: f64| -> Result<(f64, f64), ModelError> {
            let control_a = current_a(
                tables,
                &amplifier.control,
                temp,
                source_vgs,
                (vdd - ref_rel).max(VDS_FLOOR),
                0.0,
            )?;
            let diode_a = current_a(tables, &amplifier.reference, temp, ref_rel, ref_rel, 0.0)?;
            Ok((diode_a - control_a - (out_rel - ref_rel) / resistor_ohm, control_a))
        };
        let (mut low, mut high) = (VDS_FLOOR, vdd - VDS_FLOOR);
        if surplus(low)?.0 < 0.0 {
            for _ in 0..26 {
                let middle = 0.5 * (low + high);
                if surplus(middle)?.0 < 0.0 {
                    low = middle;
                } else {
                    high = middle;
                }
            }
        } else {
            high = low;
        }
        let ref_rel = 0.5 * (low + high);
        let control_a = surplus(ref_rel)?.1;
        Ok((ref_rel, (out_rel - ref_rel) / resistor_ohm, control_a))
    };
    let n1_rel = diode_vgs(tables, &amplifier.diode, temp, fed_a.max(1e-9), 0.0)?;

    // mirror, resistor and cascoded source at one output voltage; the cascode's gate is on vin
    let settle = |out_rel: f64| -> Result<(f64, f64, f64, f64, f64, f64), ModelError> {
        let (ref_rel, resistor_a, _) = reference(out_rel)?;
        let mirror_a = current_a(tables, &amplifier.mirror, temp, n1_rel, out_rel, 0.0)?;
        let mut cascode_rel = vin_rel + 0.8;
        let mut source_a = 0.0;
        for _ in 0..4 {
            source_a = current_a(
                tables,
                &amplifier.source,
                temp,
                source_vgs,
                (vdd - cascode_rel).max(VDS_FLOOR),
                0.0,
            )?;
            let vsb = setting.vsb(side, &amplifier.cascode, cascode_rel);
            let vds = (cascode_rel - out_rel).max(VDS_FLOOR);
            cascode_rel = vin_rel + vgs_for(tables, &amplifier.cascode, temp, source_a, vds, vsb)?;
        }
        let balance = source_a - mirror_a - resistor_a;
        Ok((balance, ref_rel, resistor_a, mirror_a, source_a, cascode_rel.min(vdd)))
    };

    // bisection on the output, which the source pulls up and the mirror pulls down
    let ceiling = settle(VDS_FLOOR)?.5 - VDS_FLOOR;
    let (mut low, mut high) = (VDS_FLOOR, ceiling);
    let (at_low, at_high) = (settle(low)?.0, settle(high)?.0);
    // an output with no balance is pinned at the edge of the tables' grid
    let pinned = !(at_low > 0.0 && at_high < 0.0);
    if at_low <= 0.0 {
        high = low;
    } else if at_high >= 0.0 {
        low = high;
    } else {
        (low, high) = bisect(low, high, 48, |v| Ok(settle(v)?.0))?;
    }
    let out_rel = 0.5 * (low + high);
    let (_, ref_rel, resistor_a, mirror_a, source_a, cascode_rel) = settle(out_rel)?;
    let control_a = reference(out_rel)?.2;
    let output_vds = match side {
        Side::En => vout,
        Side::Ep => vdd - vout,
    };
    let output_a = current_a(
        tables,
        output,
        temp,
        out_rel,
        output_vds.max(VDS_FLOOR),
        0.0,
    )?;
    Ok(AmplifierPoint {
        vin_rel,
        vout_rel,
        vmid_rel,
        tail_rel,
        n1_rel,
        ref_rel,
        out_rel,
        cascode_rel,
        tail_a,
        fed_a,
        other_a,
        source_a,
        mirror_a,
        resistor_a,
        control_a,
        source_vgs,
        lead_gate_rel,
        output_a,
        pinned,
    })
}

// narrows a bracket of a falling function, positive at its low end
fn bisect(
    mut low: f64,
    mut high: f64,
    steps: usize,
    value: impl Fn(f64) -> Result<f64, ModelError>,
) -> Result<(f64, f64), ModelError> {
    for _ in 0..steps {
        let middle = 0.5 * (low + high);
        if value(middle)? > 0.0 {
            low = middle;
        } else {
            high = middle;
        }
    }
    Ok((low, high))
}

// the output offset settles where MP, MN and the load agree on the current
pub fn solve(driver: &Driver, setting: &Setting) -> Result<DcPoint, ModelError> {
    let bias = bias_network(driver, setting)?;
    let vmid = setting.vdd() / 2.0;
    let at = |epsilon: f64| -> Result<(f64, AmplifierPoint, AmplifierPoint), ModelError> {
        let vout = setting.vin + epsilon;
        let en = amplifier(&driver.en, Side::En, setting, &bias, vout, &driver.mn)?;
        let ep = amplifier(&driver.ep, Side::Ep, setting, &bias, vout, &driver.mp)?;
        let excess = ep.output_a - en.output_a - (vout - vmid) / setting.load_ohm;
        Ok((excess, en, ep))
    };

    // bracket by doubling steps away from zero, then bisect
    let start = at(0.0)?.0;
    let direction = if start > 0.0 { 1.0 } else { -1.0 };
    let (mut low, mut high) = (0.0, 0.0);
    let mut step = 0.5e-3;
    let mut found = start == 0.0;
    while !found && step <= 0.256 {
        let trial = direction * step;
        let value = at(trial)?.0;
        if value * start <= 0.0 {
            (low, high) = if direction > 0.0 {
                (trial / 2.0, trial)
            } else {
                (trial, trial / 2.0)
            };
            if step == 0.5e-3 {
                (low, high) = if direction > 0.0 {
                    (0.0, trial)
                } else {
                    (trial, 0.0)
                };
            }
            found = true;
        }
        step *= 2.0;
    }
    if !found {
        return Err(ModelError::Solve(format!(
            "at vin {:.3} V the output currents never balance within 0.256 V of offset",
            setting.vin
        )));
    }
    let (low, high) = bisect(low, high, 40, |v| Ok(at(v)?.0))?;
    let epsilon = 0.5 * (low + high);
    let (_, en, ep) = at(epsilon)?;
    let supply = ep.output_a
        + en.tail_a
        + en.source_a
        + en.control_a
        + ep.tail_a
        + ep.source_a
        + ep.control_a
        + bias.branch_a;
    Ok(DcPoint {
        vin: setting.vin,
        vout: setting.vin + epsilon,
        epsilon_v: epsilon,
        en,
        ep,
        bias,
        mn_a: en.output_a,
        mp_a: ep.output_a,
        supply_a: supply,
    })
}

// one amplifier alone with its output device, at a given vout
pub fn single(
    driver: &Driver,
    setting: &Setting,
    side: Side,
    vout: f64,
) -> Result<AmplifierPoint, ModelError> {
    let bias = bias_network(driver, setting)?;
    match side {
        Side::En => amplifier(&driver.en, side, setting, &bias, vout, &driver.mn),
        Side::Ep => amplifier(&driver.ep, side, setting, &bias, vout, &driver.mp),
    }
}
