use std::collections::BTreeMap;

use serde::{Deserialize, Serialize};

use crate::design::Polarity;
use crate::model::circuit::{
    cmim_farads, degenerated_gm, small_signal, triode_siemens, Amplifier, CornerTables, Driver, Mos, SmallSignal,
};
use crate::model::dc::{source_bulk_v, AmplifierPoint, DcPoint, Side};
use crate::model::description::Corner;
use crate::model::network::{
    bandwidth_3db, log_frequencies, loop_figures, Complex, LoopFigures, Network, Node, GROUND,
};
use crate::model::thesis::{self, AmplifierPoles, Elements};
use crate::model::ModelError;

#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord, Serialize, Deserialize)]
#[serde(rename_all = "lowercase")]
pub enum Loop {
    N,
    P,
    Both,
}

impl Loop {
    pub fn label(self) -> &'static str {
        match self {
            Loop::N => "loop_n",
            Loop::P => "loop_p",
            Loop::Both => "loop_both",
        }
    }

    pub fn short(self) -> &'static str {
        match self {
            Loop::N => "n",
            Loop::P => "p",
            Loop::Both => "both",
        }
    }
}

#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord, Hash, Serialize, Deserialize)]
#[serde(rename_all = "lowercase")]
pub enum ErrorAmplifier {
    En,
    Ep,
}

impl ErrorAmplifier {
    pub fn label(self) -> &'static str {
        match self {
            ErrorAmplifier::En => "en",
            ErrorAmplifier::Ep => "ep",
        }
    }
}

// nets of error_amp_n and error_amp_p by their netlist names; out is gate_n or gate_p at the top level
#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord, Hash, Serialize, Deserialize)]
#[serde(rename_all = "snake_case")]
pub enum AmplifierNet {
    N1,
    N2,
    Out,
    Fb,
    Vin,
    Lead,
    TailA,
    TailB,
    Cascode,
}

impl AmplifierNet {
    pub const ALL: [AmplifierNet; 9] = [
        AmplifierNet::N1,
        AmplifierNet::N2,
        AmplifierNet::Out,
        AmplifierNet::Fb,
        AmplifierNet::Vin,
        AmplifierNet::Lead,
        AmplifierNet::TailA,
        AmplifierNet::TailB,
        AmplifierNet::Cascode,
    ];

    pub fn label(self) -> &'static str {
        match self {
            AmplifierNet::N1 => "n1",
            AmplifierNet::N2 => "n2",
            AmplifierNet::Out => "out",
            AmplifierNet::Fb => "fb",
            AmplifierNet::Vin => "vin",
            AmplifierNet::Lead => "lead",
            AmplifierNet::TailA => "tail_a",
            AmplifierNet::TailB => "tail_b",
            AmplifierNet::Cascode => "cascode",
        }
    }
}

// a net that wiring can load: one of either amplifier's, or the driver output
#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub enum WiredNet {
    Amplifier(ErrorAmplifier, AmplifierNet),
    Vout,
}

impl WiredNet {
    // every net in the order of the wiring table
    pub fn all() -> Vec<WiredNet> {
        [ErrorAmplifier::En, ErrorAmplifier::Ep]
            .into_iter()
            .flat_map(|side| {
                AmplifierNet::ALL
                    .into_iter()
                    .map(move |net| WiredNet::Amplifier(side, net))
            })
            .chain([WiredNet::Vout])
            .collect()
    }

    pub fn amplifier(self) -> Option<ErrorAmplifier> {
        match self {
            WiredNet::Amplifier(side, _) => Some(side),
            WiredNet::Vout => None,
        }
    }

    pub fn net(self) -> &'static str {
        match self {
            WiredNet::Amplifier(_, net) => net.label(),
            WiredNet::Vout => "vout",
        }
    }

    // "ep n1", or "vout" alone
    pub fn label(self) -> String {
        match self {
            WiredNet::Amplifier(side, net) => format!("{} {}", side.label(), net.label()),
            WiredNet::Vout => "vout".to_string(),
        }
    }

    // an amplifier (en or ep, or none for vout) and a net name as the netlist spells them
    pub fn parse(amplifier: Option<&str>, net: &str) -> Result<WiredNet, ModelError> {
        let found = match amplifier {
            None if net == "vout" => Some(WiredNet::Vout),
            None => None,
            Some(name) => {
                let side = [ErrorAmplifier::En, ErrorAmplifier::Ep]
                    .into_iter()
                    .find(|side| side.label() == name);
                let net = AmplifierNet::ALL.into_iter().find(|n| n.label() == net);
                side.zip(net)
                    .map(|(side, net)| WiredNet::Amplifier(side, net))
            }
        };
        found.ok_or_else(|| {
            ModelError::Design(format!(
                "no wired net {} {net}: the amplifiers are en and ep, their nets n1 n2 out fb vin lead tail_a tail_b cascode, and vout stands alone",
                amplifier.unwrap_or("-")
            ))
        })
    }
}

// extra capacitance to ground on named nets, in farads; an empty map is the bare schematic
#[derive(Debug, Clone, Default, PartialEq)]
pub struct Wiring {
    pub farads: BTreeMap<WiredNet, f64>,
}

impl Wiring {
    pub fn none() -> Wiring {
        Wiring::default()
    }

    pub fn single(net: WiredNet, farads: f64) -> Wiring {
        Wiring {
            farads: BTreeMap::from([(net, farads)]),
        }
    }

    pub fn on_amplifier(
        &self,
        amplifier: ErrorAmplifier,
    ) -> impl Iterator<Item = (AmplifierNet, f64)> + '_ {
        self.farads
            .iter()
            .filter_map(move |(net, &farads)| match *net {
                WiredNet::Amplifier(a, n) if a == amplifier => Some((n, farads)),
                _ => None,
            })
    }

    pub fn at(&self, net: WiredNet) -> Option<f64> {
        self.farads.get(&net).copied()
    }
}

// small-signal values of every device of one amplifier at its operating point
#[derive(Debug, Clone, Copy, Serialize)]
pub struct AmplifierSignals {
    pub input_other: SmallSignal,
    pub input_fed: SmallSignal,
    pub diode: SmallSignal,
    pub mirror: SmallSignal,
    pub tail: SmallSignal,
    pub source: SmallSignal,
    pub cascode: SmallSignal,
    pub control: SmallSignal,
    pub reference: SmallSignal,
    pub output: SmallSignal,
    pub lead_ohm: f64,
    pub lead_overdrive_v: f64,
    pub lead_gate_f: f64,
    pub resistor_ohm: f64,
    pub capacitor_f: f64,
    pub degeneration_ohm: f64,
}

impl AmplifierSignals {
    // transconductance of the fed input with its half of the degeneration resistor
    pub fn gm_in(&self) -> f64 {
        degenerated_gm(self.input_fed.gm, self.degeneration_ohm)
    }
}

pub fn signals(
    amplifier: &Amplifier,
    side: Side,
    point: &AmplifierPoint,
    output: &Mos,
    resistor_ohm: f64,
    corner: &Corner,
    tables: &CornerTables,
) -> Result<AmplifierSignals, ModelError> {
    let (temp, vdd) = (corner.temp_c, corner.vdd_v);
    let p = point;
    let floor = |v: f64| v.max(0.3);
    let vsb_tail = source_bulk_v(side, &amplifier.input_other, vdd, p.tail_rel);
    // the output drain sits at vout, which is vout_rel from the output device's rail
    let output_vds = p.vout_rel;
    let (lead_ohm, lead_overdrive_v, lead_gate_f) =
        lead_pair(amplifier, side, p.lead_gate_rel, p.out_rel, vdd, temp, tables)?;
    let capacitor_f = cmim_farads(amplifier.capacitor.side_um, corner.capacitor);
    Ok(AmplifierSignals {
        input_other: small_signal(
            tables,
            &amplifier.input_other,
            temp,
            p.tail_rel - p.vin_rel,
            floor(p.tail_rel - p.n1_rel),
            vsb_tail,
        )?,
        input_fed: small_signal(
            tables,
            &amplifier.input_fed,
            temp,
            p.tail_rel - p.vout_rel,
            floor(p.tail_rel - p.n1_rel),
            vsb_tail,
        )?,
        diode: small_signal(tables, &amplifier.diode, temp, p.n1_rel, p.n1_rel, 0.0)?,
        mirror: small_signal(
            tables,
            &amplifier.mirror,
            temp,
            p.n1_rel,
            floor(p.out_rel),
            0.0,
        )?,
        tail: small_signal(
            tables,
            &amplifier.tail,
            temp,
            p.source_vgs,
            floor(vdd - p.tail_rel),
            0.0,
        )?,
        source: small_signal(
            tables,
            &amplifier.source,
            temp,
            p.source_vgs,
            floor(vdd - p.cascode_rel),
            0.0,
        )?,
        cascode: small_signal(
            tables,
            &amplifier.cascode,
            temp,
            p.cascode_rel - p.vin_rel,
            floor(p.cascode_rel - p.out_rel),
            source_bulk_v(side, &amplifier.cascode, vdd, p.cascode_rel),
        )?,
        control: small_signal(
            tables,
            &amplifier.control,
            temp,
            p.source_vgs,
            floor(vdd - p.ref_rel),
            0.0,
        )?,
        reference: small_signal(tables, &amplifier.reference, temp, p.ref_rel, p.ref_rel, 0.0)?,
        output: small_signal(tables, output, temp, p.out_rel, floor(output_vds), 0.0)?,
        lead_ohm,
        lead_overdrive_v,
        lead_gate_f,
        resistor_ohm,
        capacitor_f,
        degeneration_ohm: amplifier.degeneration.ohms(corner),
    })
}

// R_C of the lead device and its partner, if any, the larger overdrive of the two and their gate
// capacitance. Both run from the amplifier output to C_C with no DC current. The lead device has its
// gate on the far rail (vdd for MC1) and the partner on the near rail (vss for MC1P), so in the
// amplifier's own measure the lead's gate drive is far_gate_rel - out_rel and the partner's out_rel.
pub fn lead_pair(
    amplifier: &Amplifier,
    side: Side,
    far_gate_rel: f64,
    out_rel: f64,
    vdd: f64,
    temp: f64,
    tables: &CornerTables,
) -> Result<(f64, f64, f64), ModelError> {
    let mut conductance = 0.0;
    let mut overdrive = f64::NEG_INFINITY;
    let mut gate_f = 0.0;
    let partner = amplifier.lead_partner.as_ref().map(|d| (d, out_rel));
    for (device, vgs) in std::iter::once((&amplifier.lead, far_gate_rel - out_rel)).chain(partner) {
        let vsb = source_bulk_v(side, device, vdd, out_rel);
        let (siemens, device_overdrive) = triode_siemens(tables, device, temp, vgs, vsb)?;
        conductance += siemens;
        overdrive = overdrive.max(device_overdrive);
        let gate = small_signal(tables, device, temp, vgs.clamp(0.0, vdd), 0.3, vsb)?;
        gate_f += gate.cgs + gate.cgd;
    }
    if !(conductance > 0.0) {
        return Err(ModelError::Solve(format!(
            "{}: both lead devices are off ({conductance} S)",
            amplifier.name
        )));
    }
    Ok((1.0 / conductance, overdrive, gate_f))
}

// a PMOS in its own well has its bulk on its source; an NMOS bulk is the substrate
fn bulk(device: &Mos, source: Node) -> Node {
    match device.polarity() {
        Polarity::P => source,
        Polarity::N => GROUND,
    }
}

#[allow(clippy::too_many_arguments)]
fn stamp(
    net: &mut Network,
    amplifier: &Amplifier,
    s: &AmplifierSignals,
    vin: Node,
    feedback: Node,
    out: Node,
    side: ErrorAmplifier,
    wiring: &Wiring,
) {
    let tag = side.label();
    let tail_a = net.node(&format!("{tag}_tail_a"));
    let tail_b = net.node(&format!("{tag}_tail_b"));
    let n1 = net.node(&format!("{tag}_n1"));
    let lead = net.node(&format!("{tag}_lead"));
    let cascode = net.node(&format!("{tag}_cascode"));
    let gate = net.node(&format!("{tag}_out"));
    let balance = net.node(&format!("{tag}_balance"));
    let reference = net.node(&format!("{tag}_ref"));

    let other_bulk = bulk(&amplifier.input_other, tail_a);
    let fed_bulk = bulk(&amplifier.input_fed, tail_b);
    let cascode_bulk = bulk(&amplifier.cascode, cascode);

    // input pair on a split tail
    let half = s.tail.scaled(0.5);
    device(net, &s.input_other, balance, vin, tail_a, other_bulk);
    device(net, &s.diode, balance, balance, GROUND, GROUND);
    device(net, &s.input_fed, n1, feedback, tail_b, fed_bulk);
    device(net, &half, tail_a, GROUND, GROUND, GROUND);
    device(net, &half, tail_b, GROUND, GROUND, GROUND);
    net.conductance(tail_a, tail_b, 1.0 / s.degeneration_ohm);

    // mirror
    device(net, &s.diode, n1, n1, GROUND, GROUND);
    device(net, &s.mirror, gate, n1, GROUND, GROUND);

    // cascoded source, the cascode's gate on vin
    device(net, &s.source, cascode, GROUND, GROUND, GROUND);
    device(net, &s.cascode, gate, vin, cascode, cascode_bulk);

    // reference diode fed by the control source
    device(net, &s.reference, reference, reference, GROUND, GROUND);
    device(net, &s.control, reference, GROUND, GROUND, GROUND);

    // gain resistor, and lead compensation from the amplifier output to vout
    net.conductance(gate, reference, 1.0 / s.resistor_ohm);
    net.conductance(gate, lead, 1.0 / s.lead_ohm);
    net.capacitance(gate, GROUND, s.lead_gate_f / 2.0);
    net.capacitance(lead, GROUND, s.lead_gate_f / 2.0);
    net.capacitance(lead, out, s.capacitor_f);

    device(net, &s.output, out, gate, GROUND, GROUND);

    // wiring to ground; on the injected fb it draws its current from vout through the loop
    // source, as in the loop benches, and on a held fb or vin it is shorted by the source
    for (name, farads) in wiring.on_amplifier(side) {
        let node = match name {
            AmplifierNet::N1 => n1,
            AmplifierNet::N2 => balance,
            AmplifierNet::Out => gate,
            AmplifierNet::Fb => feedback,
            AmplifierNet::Vin => vin,
            AmplifierNet::Lead => lead,
            AmplifierNet::TailA => tail_a,
            AmplifierNet::TailB => tail_b,
            AmplifierNet::Cascode => cascode,
        };
        net.capacitance(node, GROUND, farads);
    }
}

// one MOS with its capacitances; a source off its bulk gets a junction equal to the drain's
fn device(net: &mut Network, s: &SmallSignal, drain: Node, gate: Node, source: Node, bulk: Node) {
    net.mos(drain, gate, source, bulk, s.gm, s.gmb, s.gds);
    net.capacitance(gate, source, s.cgs);
    net.capacitance(gate, drain, s.cgd);
    net.capacitance(drain, bulk, s.cdb);
    if bulk != source {
        net.capacitance(source, bulk, s.cdb);
    }
}

// R_L and C_L on vout, and the wiring on the driver's nets
pub struct Load {
    pub ohm: f64,
    pub farad: f64,
    pub wiring: Wiring,
}

impl Load {
    fn stamp(&self, net: &mut Network, out: Node) {
        net.conductance(out, GROUND, 1.0 / self.ohm);
        net.capacitance(out, GROUND, self.farad);
        if let Some(farads) = self.wiring.at(WiredNet::Vout) {
            net.capacitance(out, GROUND, farads);
        }
    }
}

// How a loop is broken. Connected is the block as in use, with the other feedback gate on vout, as
// the loop benches read it. Alone holds the other gate at AC ground, which is how each loop's
// compensation is designed at rest, where both loops share the output.
#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord, Serialize, Deserialize)]
#[serde(rename_all = "lowercase")]
pub enum Reading {
    Connected,
    Alone,
}

// Double injection between vout and the feedback line, as in the loop benches: the series source,
// then a unit current into vout with the source at 0 V, combined into the return ratio
pub fn response(
    driver: &Driver,
    en: &AmplifierSignals,
    ep: &AmplifierSignals,
    load: &Load,
    which: Loop,
    reading: Reading,
    freqs: &[f64],
) -> Result<Vec<Complex>, ModelError> {
    let mut net = Network::new();
    let out = net.node("vout");
    let feedback = net.node("fb");
    net.inject(out, feedback);
    let other = match reading {
        Reading::Connected => out,
        Reading::Alone => GROUND,
    };
    let (fb_n, fb_p) = match which {
        Loop::N => (feedback, other),
        Loop::P => (other, feedback),
        Loop::Both => (feedback, feedback),
    };
    stamp(
        &mut net,
        &driver.en,
        en,
        GROUND,
        fb_n,
        out,
        ErrorAmplifier::En,
        &load.wiring,
    );
    stamp(
        &mut net,
        &driver.ep,
        ep,
        GROUND,
        fb_p,
        out,
        ErrorAmplifier::Ep,
        &load.wiring,
    );
    load.stamp(&mut net, out);
    freqs
        .iter()
        .map(|&f| {
            let voltage = net.solve(f)?;
            let current = net.solve_current(f, out)?;
            Ok(double_injection(
                voltage.at(out),
                voltage.at(feedback),
                net.current_out(&current, feedback, f),
            ))
        })
        .collect()
}

// Middlebrook's return ratio from the voltage run (vout and fb) and the share of the injected unit
// current that enters the feedback side; a gate that draws nothing leaves the voltage reading
pub fn double_injection(vout: Complex, fb: Complex, into_feedback: Complex) -> Complex {
    let voltage = -(vout / fb);
    if into_feedback == Complex::ZERO {
        return voltage;
    }
    let current = (Complex::ONE - into_feedback) / into_feedback;
    (voltage * current - Complex::ONE) / (voltage + current + Complex::from_real(2.0))
}

// the unity-gain buffer of the ac bench: both feedback gates on vout, vin driven
pub fn closed_response(
    driver: &Driver,
    en: &AmplifierSignals,
    ep: &AmplifierSignals,
    load: &Load,
    freqs: &[f64],
) -> Result<Vec<Complex>, ModelError> {
    let mut net = Network::new();
    let out = net.node("vout");
    let vin = net.node("vin");
    net.drive(vin);
    stamp(
        &mut net,
        &driver.en,
        en,
        vin,
        out,
        out,
        ErrorAmplifier::En,
        &load.wiring,
    );
    stamp(
        &mut net,
        &driver.ep,
        ep,
        vin,
        out,
        out,
        ErrorAmplifier::Ep,
        &load.wiring,
    );
    load.stamp(&mut net, out);
    closed_gain(&net, vin, out, freqs)
}

fn closed_gain(
    net: &Network,
    vin: Node,
    out: Node,
    freqs: &[f64],
) -> Result<Vec<Complex>, ModelError> {
    freqs
        .iter()
        .map(|&f| {
            let solution = net.solve(f)?;
            Ok(solution.at(out) / solution.at(vin))
        })
        .collect()
}

pub fn sweep() -> Vec<f64> {
    log_frequencies(1e3, 2e10, 40)
}

// the sweep of the ac bench, whose first point is the reference of the -3 dB reading
pub fn closed_sweep() -> Vec<f64> {
    log_frequencies(1e5, 1e10, 100)
}

// closed-loop -3 dB frequency into the load, in Hz
pub fn bandwidth_hz(
    driver: &Driver,
    en: &AmplifierSignals,
    ep: &AmplifierSignals,
    load: &Load,
) -> Result<f64, ModelError> {
    let freqs = closed_sweep();
    let gain = closed_response(driver, en, ep, load, &freqs)?;
    bandwidth_3db(&freqs, &gain).map_err(|e| ModelError::Solve(format!("closed loop: {e}")))
}

pub fn figures(
    driver: &Driver,
    en: &AmplifierSignals,
    ep: &AmplifierSignals,
    load: &Load,
    which: Loop,
    reading: Reading,
) -> Result<LoopFigures, ModelError> {
    let freqs = sweep();
    let gain = response(driver, en, ep, load, which, reading, &freqs)?;
    loop_figures(&freqs, &gain).map_err(|e| ModelError::Solve(format!("{}: {e}", which.label())))
}

// output conductance of the cascoded source, seen at the cascode's drain
pub fn cascoded_gds(s: &AmplifierSignals) -> f64 {
    let c = &s.cascode;
    c.gds * s.source.gds / (c.gm + c.gmb + c.gds + s.source.gds)
}

// resistance at the amplifier output: the mirror, the cascoded source and the gain resistor in
// series with the reference diode
pub fn output_ohm(s: &AmplifierSignals) -> f64 {
    1.0 / (s.mirror.gds + cascoded_gds(s) + 1.0 / (s.resistor_ohm + reference_ohm(s)))
}

// resistance of the reference node, the diode with the control source's output conductance
pub fn reference_ohm(s: &AmplifierSignals) -> f64 {
    1.0 / (s.reference.gm + s.reference.gds + s.control.gds)
}

// DC gain of one amplifier: the fed device's half current, mirrored twice into R2
pub fn dc_gain_db(s: &AmplifierSignals) -> f64 {
    20.0 * (s.gm_in() * s.mirror.gm * output_ohm(s) / (2.0 * s.diode.gm)).log10()
}

// the elements of figures 2.10 and 2.11 read from the operating point
pub fn thesis_poles(s: &AmplifierSignals, load: &Load) -> AmplifierPoles {
    // R2 of eq 2.17, with the gain resistor and the reference diode
    let r2 = output_ohm(s);
    let c1 = s.input_fed.cdb + s.diode.cgs + s.mirror.cgs + s.diode.cdb;
    let c2 = s.mirror.cdb + s.cascode.cdb + s.cascode.cgd;
    thesis::poles(&Elements {
        gm3: s.diode.gm,
        c1,
        cgd4: s.mirror.cgd,
        gm4: s.mirror.gm,
        r2,
        c2,
        cgsn: s.output.cgs,
        cgdn: s.output.cgd,
        gmn: s.output.gm,
        rl: load.ohm,
        cl: load.farad,
        cc: s.capacitor_f,
        rc: s.lead_ohm,
        gm_in: s.gm_in(),
    })
}

pub fn point_signals(
    driver: &Driver,
    dc: &DcPoint,
    corner: &Corner,
    tables: &CornerTables,
    resistors: (f64, f64),
) -> Result<(AmplifierSignals, AmplifierSignals), ModelError> {
    Ok((
        signals(
            &driver.en,
            Side::En,
            &dc.en,
            &driver.mn,
            resistors.0,
            corner,
            tables,
        )?,
        signals(
            &driver.ep,
            Side::Ep,
            &dc.ep,
            &driver.mp,
            resistors.1,
            corner,
            tables,
        )?,
    ))
}

#[cfg(test)]
mod tests {
    use std::f64::consts::PI;
    use std::path::Path;

    use super::*;

    fn driver() -> Driver {
        let root = Path::new(env!("CARGO_MANIFEST_DIR"));
        crate::netlist::read_sizing(&root.join("tests/cases/sizing_driver.json")).unwrap()
    }

    // every device alike, with capacitances on all of its terminals
    fn uniform() -> AmplifierSignals {
        let one = SmallSignal {
            id_a: 50e-6,
            gm: 1e-3,
            gmb: 1e-4,
            gds: 1e-5,
            cgs: 100e-15,
            cgd: 20e-15,
            cdb: 50e-15,
            ..SmallSignal::default()
        };
        AmplifierSignals {
            input_other: one,
            input_fed: one,
            diode: one,
            mirror: one,
            tail: one.scaled(2.0),
            source: one,
            cascode: one,
            control: one,
            reference: one,
            output: one.scaled(20.0),
            lead_ohm: 1e3,
            lead_overdrive_v: 0.5,
            lead_gate_f: 10e-15,
            resistor_ohm: 1e4,
            capacitor_f: 1e-12,
            degeneration_ohm: 400.0,
        }
    }

    fn load(wiring: Wiring) -> Load {
        Load {
            ohm: 50.0,
            farad: 15e-12,
            wiring,
        }
    }

    fn open_loop(which: Loop, wiring: Wiring) -> Vec<Complex> {
        read_loop(which, Reading::Connected, wiring)
    }

    fn read_loop(which: Loop, reading: Reading, wiring: Wiring) -> Vec<Complex> {
        let s = uniform();
        response(
            &driver(),
            &s,
            &s,
            &load(wiring),
            which,
            reading,
            &[1e6, 1e7, 1e8, 1e9],
        )
        .unwrap()
    }

    fn closed(wiring: Wiring) -> Vec<Complex> {
        let s = uniform();
        closed_response(&driver(), &s, &s, &load(wiring), &[1e6, 1e7, 1e8, 1e9]).unwrap()
    }

    fn net(side: ErrorAmplifier, name: AmplifierNet) -> WiredNet {
        WiredNet::Amplifier(side, name)
    }

    fn apart(a: &[Complex], b: &[Complex]) -> f64 {
        a.iter()
            .zip(b)
            .map(|(x, y)| (*x - *y).norm() / y.norm())
            .fold(0.0, f64::max)
    }

    // vin is on a source in every bench; read alone, the other amplifier's feedback gate is held,
    // and read as connected it is vout
    #[test]
    fn held_nets_take_no_wiring() {
        for (which, other) in [(Loop::N, ErrorAmplifier::Ep), (Loop::P, ErrorAmplifier::En)] {
            let bare = read_loop(which, Reading::Alone, Wiring::none());
            for wired in [
                net(other, AmplifierNet::Fb),
                net(ErrorAmplifier::En, AmplifierNet::Vin),
                net(ErrorAmplifier::Ep, AmplifierNet::Vin),
            ] {
                assert_eq!(
                    read_loop(which, Reading::Alone, Wiring::single(wired, 1e-12)),
                    bare,
                    "{}",
                    wired.label()
                );
            }
            let on_other = open_loop(which, Wiring::single(net(other, AmplifierNet::Fb), 1e-12));
            let on_vout = open_loop(which, Wiring::single(WiredNet::Vout, 1e-12));
            assert!(apart(&on_other, &on_vout) < 1e-9, "{}", which.label());
            assert!(apart(&on_other, &open_loop(which, Wiring::none())) > 1e-6);
        }
        let bare = closed(Wiring::none());
        for side in [ErrorAmplifier::En, ErrorAmplifier::Ep] {
            assert_eq!(
                closed(Wiring::single(net(side, AmplifierNet::Vin), 1e-12)),
                bare
            );
        }
    }

    #[test]
    fn every_other_net_moves_the_loop() {
        let bare = open_loop(Loop::Both, Wiring::none());
        for wired in WiredNet::all() {
            if wired.net() == "vin" {
                continue;
            }
            let moved = apart(&open_loop(Loop::Both, Wiring::single(wired, 1e-12)), &bare);
            assert!(moved > 1e-6, "{}: {moved}", wired.label());
        }
    }

    // In the block the fed gate is on vout, and double injection gives the return ratio wherever a
    // shunt capacitance sits at the break. The voltage run alone reads them apart.
    #[test]
    fn feedback_wiring_is_wiring_on_vout() {
        let on_fb = Wiring::single(net(ErrorAmplifier::En, AmplifierNet::Fb), 1e-12);
        let on_vout = Wiring::single(WiredNet::Vout, 1e-12);
        assert!(
            apart(
                &open_loop(Loop::N, on_fb.clone()),
                &open_loop(Loop::N, on_vout.clone())
            ) < 1e-9
        );
        assert!(apart(&closed(on_fb), &closed(on_vout)) < 1e-12);
    }

    // A transconductor from fb into vout with go and C_L there, and the gate as C_G on fb. In the
    // closed loop both capacitances sit on one node, so T = gm / (go + j w (C_L + C_G)), while the
    // voltage run alone reads (gm + j w C_G) / (go + j w C_L).
    #[test]
    fn double_injection_reads_a_loaded_gate() {
        let (gm, go, load_f, gate_f) = (1e-2, 1e-3, 2e-12, 1e-12);
        let mut net = Network::new();
        let out = net.node("vout");
        let fb = net.node("fb");
        net.inject(out, fb);
        net.vccs(out, GROUND, fb, GROUND, gm);
        net.conductance(out, GROUND, go);
        net.capacitance(out, GROUND, load_f);
        net.capacitance(fb, GROUND, gate_f);
        for f in [1e6, 1e8, 1e9] {
            let w = 2.0 * PI * f;
            let voltage = net.solve(f).unwrap();
            let current = net.solve_current(f, out).unwrap();
            let found = double_injection(
                voltage.at(out),
                voltage.at(fb),
                net.current_out(&current, fb, f),
            );
            let hand = Complex::from_real(gm) / Complex::new(go, w * (load_f + gate_f));
            let alone = Complex::new(gm, w * gate_f) / Complex::new(go, w * load_f);
            assert!((found - hand).norm() < 1e-9 * hand.norm(), "{f} Hz: {found:?} against {hand:?}");
            assert!((-(voltage.at(out) / voltage.at(fb)) - alone).norm() < 1e-9 * alone.norm());
            assert!((alone - hand).norm() > 1e-3 * hand.norm(), "{f} Hz");
        }
    }

    #[test]
    fn zero_wiring_is_the_bare_schematic() {
        let zeros = Wiring {
            farads: WiredNet::all()
                .into_iter()
                .map(|wired| (wired, 0.0))
                .collect(),
        };
        assert_eq!(
            open_loop(Loop::Both, zeros.clone()),
            open_loop(Loop::Both, Wiring::none())
        );
        assert_eq!(closed(zeros), closed(Wiring::none()));
    }

    #[test]
    fn garbled_wiring_fails() {
        let s = uniform();
        for (wired, farads) in [
            (net(ErrorAmplifier::En, AmplifierNet::N1), f64::NAN),
            (net(ErrorAmplifier::En, AmplifierNet::Fb), f64::NAN),
            (WiredNet::Vout, -1e-15),
        ] {
            let wiring = Wiring::single(wired, farads);
            let error = response(&driver(), &s, &s, &load(wiring), Loop::P, Reading::Connected, &[1e6])
                .unwrap_err();
            assert!(
                error.to_string().contains("capacitance"),
                "{}: {error}",
                wired.label()
            );
        }
    }

    // a follower transconductor into R_L || C_L: v(vout) / v(vin) = gm R / (1 + gm R) over
    // 1 + s R C / (1 + gm R), so f3db = (1 + gm R) / (2 pi R C) = 2 / (2 pi 50 ohm 15 pF) = 424.4 MHz
    #[test]
    fn single_pole_buffer_by_hand() {
        let (gm, ohm, farad) = (20e-3, 50.0, 15e-12);
        let mut net = Network::new();
        let out = net.node("vout");
        let vin = net.node("vin");
        net.drive(vin);
        net.vccs(GROUND, out, vin, out, gm);
        net.conductance(out, GROUND, 1.0 / ohm);
        net.capacitance(out, GROUND, farad);

        let freqs = closed_sweep();
        let gain = closed_gain(&net, vin, out, &freqs).unwrap();
        let read_hz = bandwidth_3db(&freqs, &gain).unwrap();
        let hand_hz = (1.0 + gm * ohm) / (2.0 * PI * ohm * farad);
        assert!((hand_hz / 424.4e6 - 1.0).abs() < 1e-3, "{hand_hz}");
        assert!((read_hz / hand_hz - 1.0).abs() < 0.02, "read {read_hz}, hand {hand_hz}");
        assert!((gain[0].re - 0.5).abs() < 1e-3, "{:?}", gain[0]);
    }
}
