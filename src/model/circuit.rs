use serde::{Deserialize, Serialize};

use crate::design::Polarity;
use crate::model::description::{Corner, Passive};
use crate::model::ModelError;
use crate::tables::lookup::{Bias, DeviceTable, Point, Tables, TriodeBias};

pub const NMOS: &str = "sg13_hv_nmos";
pub const PMOS: &str = "sg13_hv_pmos";

// cap_cmim in the kit's ngspice models: area and perimeter terms, the area scaled by the capacitor corner
pub const CMIM_AREA_FF_PER_UM2: f64 = 1.5;
pub const CMIM_PERIMETER_FF_PER_UM: f64 = 0.04;
pub const CMIM_MIN_SIDE_UM: f64 = 7.0;

// rppd in the kit's ngspice models: sheet resistance at each resistor corner, head resistance per end
pub const RPPD_HEAD_OHM_UM: f64 = 35.0;
pub const RPPD_TC1_PER_K: f64 = 170e-6;

pub fn rppd_sheet_ohm(corner: Passive) -> f64 {
    match corner {
        Passive::Typ => 260.0,
        Passive::Bcs => 234.0,
        Passive::Wcs => 286.0,
    }
}

pub fn cmim_scale(corner: Passive) -> f64 {
    match corner {
        Passive::Typ => 1.0,
        Passive::Bcs => 0.9,
        Passive::Wcs => 1.1,
    }
}

#[derive(Debug, Clone, Serialize, Deserialize)]
pub struct Mos {
    pub name: String,
    pub model: String,
    pub l_um: f64,
    pub finger_um: f64,
    pub fingers: u32,
}

impl Mos {
    pub fn new(name: &str, model: &str, l_um: f64, finger_um: f64, fingers: u32) -> Mos {
        Mos {
            name: name.into(),
            model: model.into(),
            l_um,
            finger_um,
            fingers: fingers.max(1),
        }
    }

    pub fn width_um(&self) -> f64 {
        self.finger_um * self.fingers as f64
    }

    pub fn drawn(&self) -> crate::fingers::Fingers {
        crate::fingers::Fingers {
            width_um: self.finger_um,
            count: self.fingers,
        }
    }

    pub fn area_um2(&self) -> f64 {
        self.width_um() * self.l_um
    }

    pub fn polarity(&self) -> Polarity {
        if self.model == PMOS {
            Polarity::P
        } else {
            Polarity::N
        }
    }
}

#[derive(Debug, Clone, Serialize, Deserialize)]
pub struct Capacitor {
    pub name: String,
    pub side_um: f64,
}

impl Capacitor {
    pub fn typical_f(&self) -> f64 {
        cmim_farads(self.side_um, Passive::Typ)
    }
}

pub fn cmim_farads(side_um: f64, corner: Passive) -> f64 {
    let area = CMIM_AREA_FF_PER_UM2 * cmim_scale(corner) * side_um * side_um;
    (area + CMIM_PERIMETER_FF_PER_UM * 4.0 * side_um) * 1e-15
}

// square side that gives the capacitance at the typical corner
pub fn cmim_side_for(farads: f64) -> f64 {
    let (a, b, c) = (
        CMIM_AREA_FF_PER_UM2,
        4.0 * CMIM_PERIMETER_FF_PER_UM,
        -farads * 1e15,
    );
    let side = (-b + (b * b - 4.0 * a * c).sqrt()) / (2.0 * a);
    (side * 200.0).round() / 200.0
}

#[derive(Debug, Clone, Serialize, Deserialize)]
pub struct Resistor {
    pub name: String,
    pub width_um: f64,
    pub length_um: f64,
}

impl Resistor {
    pub fn ohms(&self, corner: &Corner) -> f64 {
        let sheet =
            rppd_sheet_ohm(corner.resistor) * (1.0 + RPPD_TC1_PER_K * (corner.temp_c - 27.0));
        sheet * self.length_um / self.width_um + 2.0 * RPPD_HEAD_OHM_UM / self.width_um
    }

    pub fn typical_ohm(&self) -> f64 {
        let sheet = rppd_sheet_ohm(Passive::Typ);
        sheet * self.length_um / self.width_um + 2.0 * RPPD_HEAD_OHM_UM / self.width_um
    }

    pub fn for_ohms(name: &str, ohms: f64, width_um: f64) -> Resistor {
        let sheet = rppd_sheet_ohm(Passive::Typ);
        let length = ((ohms - 2.0 * RPPD_HEAD_OHM_UM / width_um) * width_um / sheet).max(width_um);
        Resistor {
            name: name.into(),
            width_um,
            length_um: (length * 200.0).round() / 200.0,
        }
    }
}

// gm of one half of an input pair with its half of the degeneration resistor
pub fn degenerated_gm(gm: f64, degeneration_ohm: f64) -> f64 {
    gm / (1.0 + gm * degeneration_ohm / 2.0)
}

// one error amplifier; EN has a PMOS input, EP is its complement
#[derive(Debug, Clone, Serialize, Deserialize)]
pub struct Amplifier {
    pub name: String,
    pub input_other: Mos,
    pub input_fed: Mos,
    pub diode: Mos,
    pub mirror: Mos,
    pub tail: Mos,
    pub source: Mos,
    pub cascode: Mos,
    pub control: Mos,
    pub reference: Mos,
    pub lead: Mos,
    // the device of the other type beside the lead device, where the amplifier has one
    pub lead_partner: Option<Mos>,
    pub capacitor: Capacitor,
    pub gain_resistor: Resistor,
    pub degeneration: Resistor,
}

impl Amplifier {
    // polarity of the input pair
    pub fn input_polarity(&self) -> Polarity {
        self.input_fed.polarity()
    }

    // the diode under the input device on vin, equal to the mirror's diode so that both halves
    // of the pair see one drain voltage
    pub fn balance(&self) -> Mos {
        Mos {
            name: format!("{}B", self.diode.name),
            ..self.diode.clone()
        }
    }

    // one half of the split tail, A under the input on vin and B under the fed input
    pub fn tail_half(&self, letter: &str) -> Mos {
        Mos {
            name: format!("{}{letter}", self.tail.name),
            fingers: (self.tail.fingers / 2).max(1),
            ..self.tail.clone()
        }
    }

    pub fn devices(&self) -> Vec<&Mos> {
        let mut all = vec![
            &self.input_other,
            &self.input_fed,
            &self.diode,
            &self.mirror,
            &self.tail,
            &self.source,
            &self.cascode,
            &self.control,
            &self.reference,
            &self.lead,
        ];
        all.extend(&self.lead_partner);
        all
    }
}

#[derive(Debug, Clone, Serialize, Deserialize)]
pub struct BiasNetwork {
    pub nmos_diode: Mos,
    pub nmos_sink: Mos,
    pub cascode: Mos,
    pub pmos_diode: Mos,
}

#[derive(Debug, Clone, Serialize, Deserialize)]
pub struct Driver {
    pub en: Amplifier,
    pub ep: Amplifier,
    pub mn: Mos,
    pub mp: Mos,
    pub bias: BiasNetwork,
}

impl Driver {
    pub fn mos_devices(&self) -> Vec<&Mos> {
        let mut all = self.en.devices();
        all.extend(self.ep.devices());
        all.extend([&self.mn, &self.mp]);
        all.extend([
            &self.bias.nmos_diode,
            &self.bias.nmos_sink,
            &self.bias.cascode,
            &self.bias.pmos_diode,
        ]);
        all
    }
}

// small-signal values of one device at its operating point, in SI units
#[derive(Debug, Clone, Copy, Default, Serialize)]
pub struct SmallSignal {
    pub id_a: f64,
    pub vgs_v: f64,
    pub vds_v: f64,
    pub vsb_v: f64,
    pub gm: f64,
    pub gmb: f64,
    pub gds: f64,
    pub cgs: f64,
    pub cgd: f64,
    pub cdb: f64,
    pub vdsat_v: f64,
}

impl SmallSignal {
    // a device of `factor` times the width at the same bias
    pub fn scaled(&self, factor: f64) -> SmallSignal {
        SmallSignal {
            id_a: self.id_a * factor,
            gm: self.gm * factor,
            gmb: self.gmb * factor,
            gds: self.gds * factor,
            cgs: self.cgs * factor,
            cgd: self.cgd * factor,
            cdb: self.cdb * factor,
            ..*self
        }
    }
}

pub struct CornerTables {
    pub nmos: DeviceTable,
    pub pmos: DeviceTable,
}

impl CornerTables {
    pub fn open(tables: &Tables, mos: &str) -> Result<CornerTables, ModelError> {
        Ok(CornerTables {
            nmos: tables.device(mos, NMOS)?,
            pmos: tables.device(mos, PMOS)?,
        })
    }

    pub fn of(&self, device: &Mos) -> &DeviceTable {
        match device.polarity() {
            Polarity::N => &self.nmos,
            Polarity::P => &self.pmos,
        }
    }
}

// magnitudes of VGS, VDS and VSB; a PMOS sits in a well at its source, so VSB is 0
pub fn bias_of(device: &Mos, temp_c: f64, vds: f64, vsb: f64) -> Bias {
    Bias {
        temp_c,
        l_um: device.l_um,
        finger_um: device.finger_um,
        vds_v: vds,
        vsb_v: vsb,
    }
}

pub fn point(
    tables: &CornerTables,
    device: &Mos,
    temp_c: f64,
    vgs: f64,
    vds: f64,
    vsb: f64,
) -> Result<Point, ModelError> {
    Ok(tables
        .of(device)
        .at_vgs(&bias_of(device, temp_c, vds, vsb), vgs)?)
}

pub fn current_a(
    tables: &CornerTables,
    device: &Mos,
    temp_c: f64,
    vgs: f64,
    vds: f64,
    vsb: f64,
) -> Result<f64, ModelError> {
    Ok(point(tables, device, temp_c, vgs, vds, vsb)?.id_ua_per_um * device.width_um() * 1e-6)
}

// gate voltage that carries a current at a drain voltage
pub fn vgs_for(
    tables: &CornerTables,
    device: &Mos,
    temp_c: f64,
    current_a: f64,
    vds: f64,
    vsb: f64,
) -> Result<f64, ModelError> {
    let density = current_a * 1e6 / device.width_um();
    Ok(tables
        .of(device)
        .at_current_density(&bias_of(device, temp_c, vds, vsb), density)?
        .vgs_v)
}

// gate voltage of a diode-connected device, where VDS equals VGS
pub fn diode_vgs(
    tables: &CornerTables,
    device: &Mos,
    temp_c: f64,
    current_a: f64,
    vsb: f64,
) -> Result<f64, ModelError> {
    let mut vgs = 0.9;
    for _ in 0..6 {
        vgs = vgs_for(tables, device, temp_c, current_a, vgs, vsb)?;
    }
    Ok(vgs)
}

pub fn small_signal(
    tables: &CornerTables,
    device: &Mos,
    temp_c: f64,
    vgs: f64,
    vds: f64,
    vsb: f64,
) -> Result<SmallSignal, ModelError> {
    let p = point(tables, device, temp_c, vgs, vds, vsb)?;
    let width = device.width_um();
    Ok(SmallSignal {
        id_a: p.id_ua_per_um * width * 1e-6,
        vgs_v: vgs,
        vds_v: vds,
        vsb_v: vsb,
        gm: p.gm_us_per_um * width * 1e-6,
        gmb: p.gmb_us_per_um * width * 1e-6,
        gds: p.gds_us_per_um * width * 1e-6,
        cgs: (p.cgg_ff_per_um - p.cgd_ff_per_um).max(0.0) * width * 1e-15,
        cgd: p.cgd_ff_per_um * width * 1e-15,
        cdb: p.cdb_ff_per_um * width * 1e-15,
        vdsat_v: p.vdsat_v,
    })
}

// triode channel conductance and overdrive; an off device reads zero, not the small negative
// value that interpolation can give below its threshold
pub fn triode_siemens(
    tables: &CornerTables,
    device: &Mos,
    temp_c: f64,
    vgs: f64,
    vsb: f64,
) -> Result<(f64, f64), ModelError> {
    let bias = TriodeBias {
        temp_c,
        l_um: device.l_um,
        finger_um: device.finger_um,
        vsb_v: vsb,
    };
    let table = tables.of(device);
    let per_um = table.triode_conductance(&bias, vgs)?;
    if !per_um.is_finite() {
        return Err(ModelError::Solve(format!(
            "{}: the channel conductance at {vgs} V is {per_um}",
            device.name
        )));
    }
    let overdrive = vgs - table.threshold_v(&bias)?;
    Ok((per_um.max(0.0) * 1e-6 * device.width_um(), overdrive))
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn cmim_area_and_perimeter_by_hand() {
        // 26 um square: 1.5 fF/um2 * 676 um2 + 0.04 fF/um * 104 um = 1018.16 fF
        assert!((cmim_farads(26.0, Passive::Typ) - 1018.16e-15).abs() < 1e-17);
        // the worst-case corner scales the area term only: 1.65 * 676 + 4.16 = 1119.56 fF
        assert!((cmim_farads(26.0, Passive::Wcs) - 1119.56e-15).abs() < 1e-17);
        assert!((cmim_side_for(1018.16e-15) - 26.0).abs() < 0.01);
    }

    #[test]
    fn rppd_by_hand() {
        // 100 squares at 260 ohm plus two heads of 35 ohm um over 1 um
        let resistor = Resistor {
            name: "RA1".into(),
            width_um: 1.0,
            length_um: 100.0,
        };
        assert!((resistor.typical_ohm() - 26_070.0).abs() < 1e-6);
        let back = Resistor::for_ohms("RA1", 26_070.0, 1.0);
        assert!((back.length_um - 100.0).abs() < 0.01);
    }
}
