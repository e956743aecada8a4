use std::fmt::Write;

use serde::Serialize;

use crate::model::budget::{self, Form};
use crate::model::circuit::{Driver, Mos};
use crate::model::dc::DcPoint;
use crate::model::loops::{Loop, Reading};
use crate::model::sensitivity::{Effect, NodeMargins, NodeRow};
use crate::model::sizer::{Point, Sizing};
use crate::model::worst::Sense;
use crate::tables::summary::simple_table;

#[derive(Debug, Clone, Serialize)]
pub struct DeviceRow {
    pub name: String,
    pub model: String,
    pub w_um: f64,
    pub l_um: f64,
    pub fingers: u32,
    pub current_ua: f64,
}

// drain currents at tt, nominal ibias, vin at vmid
pub fn device_rows(driver: &Driver, point: &DcPoint, ibias_ua: f64) -> Vec<DeviceRow> {
    let row = |device: &Mos, current_a: f64| DeviceRow {
        name: device.name.clone(),
        model: device.model.clone(),
        w_um: device.width_um(),
        l_um: device.l_um,
        fingers: device.fingers,
        current_ua: current_a * 1e6,
    };
    let mut rows = Vec::new();
    for (amplifier, p) in [(&driver.en, &point.en), (&driver.ep, &point.ep)] {
        rows.push(row(&amplifier.input_other, p.other_a));
        rows.push(row(&amplifier.input_fed, p.fed_a));
        rows.push(row(&amplifier.diode, p.fed_a));
        rows.push(row(&amplifier.balance(), p.other_a));
        rows.push(row(&amplifier.mirror, p.mirror_a));
        rows.push(row(&amplifier.tail, p.tail_a));
        rows.push(row(&amplifier.source, p.source_a));
        rows.push(row(&amplifier.cascode, p.source_a));
        rows.push(row(&amplifier.control, p.control_a));
        rows.push(row(&amplifier.reference, p.control_a + p.resistor_a));
        rows.push(row(&amplifier.lead, 0.0));
        if let Some(partner) = &amplifier.lead_partner {
            rows.push(row(partner, 0.0));
        }
    }
    rows.push(row(&driver.mn, point.mn_a));
    rows.push(row(&driver.mp, point.mp_a));
    let bias = &driver.bias;
    rows.push(row(&bias.nmos_diode, ibias_ua * 1e-6));
    rows.push(row(&bias.nmos_sink, point.bias.branch_a));
    rows.push(row(&bias.cascode, point.bias.branch_a));
    rows.push(row(&bias.pmos_diode, point.bias.branch_a));
    rows
}

#[derive(Serialize)]
pub struct SizingFile<'a> {
    pub generator: String,
    pub description: String,
    pub met: bool,
    pub devices: Vec<DeviceRow>,
    pub sizing: &'a Sizing,
    pub node_margins: &'a NodeMargins,
}

fn mark(worst_at: &str, label: &str) -> &'static str {
    if worst_at == label {
        " <- worst"
    } else {
        ""
    }
}

pub fn text(sizing: &Sizing, rows: &[DeviceRow], margins: &NodeMargins) -> String {
    let mut out = String::new();
    let evaluation = &sizing.evaluation;
    let driver = &sizing.driver;

    writeln!(out, "devices at tt, nominal ibias").unwrap();
    writeln!(
        out,
        "  {:<5} {:<13} {:>9} {:>6} {:>7} {:>10}",
        "name", "model", "W um", "L um", "fingers", "ID uA"
    )
    .unwrap();
    for row in rows {
        writeln!(
            out,
            "  {:<5} {:<13} {:>9.1} {:>6.2} {:>7} {:>10.2}",
            row.name, row.model, row.w_um, row.l_um, row.fingers, row.current_ua
        )
        .unwrap();
    }
    for amplifier in [&driver.en, &driver.ep] {
        writeln!(
            out,
            "  {} {:.3} pF ({:.2} um square), {} {:.1} kohm rppd ({} x {} um), {} {:.0} ohm rppd ({} x {} um)",
            amplifier.capacitor.name,
            amplifier.capacitor.typical_f() * 1e12,
            amplifier.capacitor.side_um,
            amplifier.gain_resistor.name,
            amplifier.gain_resistor.typical_ohm() * 1e-3,
            amplifier.gain_resistor.width_um,
            amplifier.gain_resistor.length_um,
            amplifier.degeneration.name,
            amplifier.degeneration.typical_ohm(),
            amplifier.degeneration.width_um,
            amplifier.degeneration.length_um
        )
        .unwrap();
    }

    writeln!(
        out,
        "\npoles at vin = vmid (thesis equations, MHz) and the lead resistor"
    )
    .unwrap();
    writeln!(
        out,
        "  {:<8} {:>5} {:<3} {:>7} {:>8} {:>8} {:>8} {:>8} {:>8} {:>7} {:>7} {:>6}",
        "corner",
        "ibias",
        "amp",
        "p1 2.30",
        "p2 2.31",
        "p2 2.24",
        "out 2.28",
        "out 2.29",
        "zero",
        "R_C",
        "R 2.34",
        "gain"
    )
    .unwrap();
    for p in evaluation.points.iter().filter(|p| p.point == Point::Rest) {
        for (name, poles, gain) in [
            ("EN", &p.en_poles, p.en_gain_db),
            ("EP", &p.ep_poles, p.ep_gain_db),
        ] {
            writeln!(
                out,
                "  {:<8} {:>5.1} {:<3} {:>7.2} {:>8.1} {:>8.1} {:>8.1} {:>8.1} {:>8.1} {:>7.0} {:>7.0} {:>6.1}",
                p.corner,
                p.ibias_ua,
                name,
                poles.compensated_p1_hz * 1e-6,
                poles.compensated_p2_hz * 1e-6,
                poles.p2_hz * 1e-6,
                poles.output_p1_hz * 1e-6,
                poles.output_p2_hz * 1e-6,
                poles.zero_hz * 1e-6,
                poles.rc_ohm,
                poles.rc_234_ohm,
                gain
            )
            .unwrap();
        }
    }

    let figure = |name: &str| {
        evaluation
            .figures
            .iter()
            .find(|f| f.name == name)
            .map(|f| f.at.clone())
            .unwrap_or_default()
    };
    writeln!(out, "\nloops (modelled response; p2 at 135 degrees of lag)").unwrap();
    writeln!(
        out,
        "  {:<8} {:>5} {:<7} {:<9} {:>8} {:>7} {:>8}",
        "corner", "ibias", "point", "loop", "ugf MHz", "pm deg", "p2 MHz"
    )
    .unwrap();
    for p in &evaluation.points {
        for l in &p.loops {
            let label = format!("{} {} uA {}", p.corner, p.ibias_ua, p.point.label());
            let name = match l.which {
                Loop::N => "pm_loop_n",
                Loop::P => "pm_loop_p",
                Loop::Both => "pm_loop_both",
            };
            writeln!(
                out,
                "  {:<8} {:>5.1} {:<7} {:<9} {:>8.1} {:>7.1} {:>8.1}{}",
                p.corner,
                p.ibias_ua,
                p.point.label(),
                match l.reading {
                    Reading::Connected => l.which.label().to_string(),
                    Reading::Alone => format!("{} alone", l.which.short()),
                },
                l.ugf_mhz,
                l.pm_deg,
                l.p2_mhz,
                mark(&figure(name), &label)
            )
            .unwrap();
        }
    }

    writeln!(
        out,
        "\nclosed loop at vin = vmid (modelled response, 3 dB below its gain at 100 kHz)"
    )
    .unwrap();
    writeln!(out, "  {:<8} {:>5} {:>9}", "corner", "ibias", "f3db MHz").unwrap();
    for p in &evaluation.points {
        if let Some(bandwidth) = p.bw_3db_mhz {
            let label = format!("{} {} uA {}", p.corner, p.ibias_ua, p.point.label());
            writeln!(
                out,
                "  {:<8} {:>5.1} {:>9.1}{}",
                p.corner,
                p.ibias_ua,
                bandwidth,
                mark(&figure("bw_3db_mhz"), &label)
            )
            .unwrap();
        }
    }

    writeln!(out, "\nquiescent current at vin = vmid, and its spread").unwrap();
    writeln!(
        out,
        "  {:<8} {:>5} {:>8} {:>9} {:>9} {:>10} {:>10} {:>9} {:>9}",
        "corner", "ibias", "MP mA", "iq mA", "sigma mV", "finger mV", "mA per mV", "low mA", "high mA"
    )
    .unwrap();
    for s in &evaluation.spreads {
        let rest = evaluation
            .points
            .iter()
            .find(|p| p.corner == s.corner && p.ibias_ua == s.ibias_ua && p.point == Point::Rest)
            .expect("every spread has its rest point");
        let label = format!("{} {} uA", s.corner, s.ibias_ua);
        writeln!(
            out,
            "  {:<8} {:>5.1} {:>8.3} {:>9.3} {:>9.3} {:>10.3} {:>10.3} {:>9.3} {:>9.3}{}{}",
            s.corner,
            s.ibias_ua,
            rest.mp_ma,
            rest.supply_ma,
            s.sigma_offset_mv,
            s.sigma_offset_finger_mv,
            s.slope_ma_per_mv,
            s.output_low_ma,
            s.supply_high_ma,
            mark(&figure("output_low_ma"), &label),
            mark(&figure("iq_high_ma"), &label)
        )
        .unwrap();
    }
    writeln!(out, "\noffset shares at tt, nominal ibias").unwrap();
    writeln!(
        out,
        "  {:<4} {:<9} {:>12} {:>11} {:>9} {:>13} {:>7} {:>13} {:>13}",
        "amp", "pair", "sigma VT mV", "sigma L mV", "to input", "sigma in mV", "share", "L finger mV", "in finger mV"
    )
    .unwrap();
    for pair in &evaluation.budget.pairs {
        writeln!(
            out,
            "  {:<4} {:<9} {:>12.3} {:>11.3} {:>9.3} {:>13.3} {:>6.1}% {:>13.3} {:>13.3}",
            pair.amplifier,
            pair.pair,
            pair.sigma_vt_mv,
            pair.sigma_length_mv,
            pair.gain_to_input,
            pair.sigma_input_mv,
            pair.share_pct,
            pair.sigma_length_finger_mv,
            pair.sigma_input_finger_mv
        )
        .unwrap();
    }
    writeln!(
        out,
        "  sigma of the offset difference {:.3} mV (EN {:.3}, EP {:.3}), and {:.3} mV (EN {:.3}, EP {:.3}) with every finger an instance\n  M7 and M14 a quarter wider move the output quiescent current by {:+.4} mA",
        evaluation.budget.sigma_difference_mv,
        evaluation.budget.sigma_en_mv,
        evaluation.budget.sigma_ep_mv,
        evaluation.budget.sigma_difference_finger_mv,
        evaluation.budget.sigma_en_finger_mv,
        evaluation.budget.sigma_ep_finger_mv,
        evaluation.control_quarter_wider_ma
    )
    .unwrap();
    for (form, label) in [(Form::Device, "every device an instance, as the window"), (Form::Finger, "every finger an instance")] {
        if let Some(s) = budget::widest(&evaluation.spreads, form) {
            writeln!(
                out,
                "  sigma of iq at its widest, {label}: {:.3} mA at {} {} uA",
                budget::iq_sigma_ma(s, form),
                s.corner,
                s.ibias_ua
            )
            .unwrap();
        }
    }

    writeln!(out, "\ntargets (worst over corners and bias points)").unwrap();
    for f in &evaluation.figures {
        let (relation, margin) = match f.sense {
            Sense::Least => (">=", f.worst - f.limit),
            Sense::Greatest => ("<=", f.limit - f.worst),
        };
        writeln!(
            out,
            "  {:<28} {:>9.3} {relation} {:<8} margin {:>+9.3} at {:<28} {}",
            f.name,
            f.worst,
            f.limit,
            margin,
            f.at,
            if f.met { "met" } else { "UNMET" }
        )
        .unwrap();
    }
    for line in &sizing.log {
        writeln!(out, "  {line}").unwrap();
    }
    out += &margins_text(margins);
    out
}

fn loop_of<'a>(
    p: &'a crate::model::sizer::PointResult,
    which: Loop,
) -> Option<&'a crate::model::sizer::LoopResult> {
    p.loops.iter().find(|l| l.which == which)
}

// the tables of doc/line_driver.rst: device sizes and the predicted figures at each corner
pub fn rst(
    sizing: &Sizing,
    rows: &[DeviceRow],
    margins: &NodeMargins,
    description: &str,
) -> String {
    let evaluation = &sizing.evaluation;
    let mut out = String::new();
    let cell = |text: String| text;
    writeln!(out, ".. written by argyle-sizer size from {description}").unwrap();
    writeln!(out).unwrap();

    let header = vec![["Device", "Model", "W um", "L um", "Fingers", "ID uA"]
        .map(String::from)
        .to_vec()];
    let body: Vec<Vec<String>> = rows
        .iter()
        .map(|r| {
            vec![
                r.name.clone(),
                r.model.clone(),
                format!("{:.1}", r.w_um),
                format!("{:.2}", r.l_um),
                r.fingers.to_string(),
                format!("{:.1}", r.current_ua),
            ]
        })
        .collect();
    out += &simple_table(&[7, 13, 8, 6, 8, 8], &header, &body);
    writeln!(out).unwrap();

    let header = vec![["Part", "Value", "Drawn as"].map(String::from).to_vec()];
    let mut body = Vec::new();
    for amplifier in [&sizing.driver.en, &sizing.driver.ep] {
        body.push(vec![
            amplifier.capacitor.name.clone(),
            format!("{:.3} pF", amplifier.capacitor.typical_f() * 1e12),
            format!("cap_cmim, {:.2} um square", amplifier.capacitor.side_um),
        ]);
        for resistor in [&amplifier.gain_resistor, &amplifier.degeneration] {
            let value = resistor.typical_ohm();
            body.push(vec![
                resistor.name.clone(),
                if value >= 1e3 {
                    format!("{:.1} kohm", value * 1e-3)
                } else {
                    format!("{value:.0} ohm")
                },
                format!("rppd, {:.1} x {:.2} um", resistor.width_um, resistor.length_um),
            ]);
        }
    }
    out += &simple_table(&[5, 11, 28], &header, &body);
    writeln!(out).unwrap();

    // figures at vin = vmid, where each loop alone sets its compensation and both together the margin
    let header = vec![
        [
            "Corner",
            "ibias",
            "loop_n alone",
            "",
            "loop_p alone",
            "",
            "loop_both",
            "",
            "",
            "closed",
            "MP",
            "iq",
        ]
        .map(String::from)
        .to_vec(),
        [
            "", "uA", "MHz", "deg", "MHz", "deg", "MHz", "deg", "p2 MHz", "f3db MHz", "mA", "mA",
        ]
        .map(String::from)
        .to_vec(),
    ];
    let mut body = Vec::new();
    for p in evaluation
        .points
        .iter()
        .filter(|p| p.point == Point::Rest && !p.loops.is_empty())
    {
        let mut row = vec![cell(p.corner.clone()), format!("{:.1}", p.ibias_ua)];
        for which in [Loop::N, Loop::P, Loop::Both] {
            let l = loop_of(p, which).expect("rest points hold every loop");
            row.push(format!("{:.1}", l.ugf_mhz));
            row.push(format!("{:.1}", l.pm_deg));
            if which == Loop::Both {
                row.push(format!("{:.1}", l.p2_mhz));
            }
        }
        row.push(p.bw_3db_mhz.map_or("-".into(), |bw| format!("{bw:.1}")));
        row.push(format!("{:.3}", p.mp_ma));
        row.push(format!("{:.3}", p.supply_ma));
        body.push(row);
    }
    out += &simple_table(&[7, 5, 12, 5, 12, 5, 9, 5, 6, 8, 5, 5], &header, &body);
    writeln!(out).unwrap();

    // figures at the loaded peak of each loop
    let header = vec![
        [
            "Corner",
            "ibias",
            "loop_n, vout at vmid - peak",
            "",
            "",
            "loop_p, vout at vmid + peak",
            "",
            "",
        ]
        .map(String::from)
        .to_vec(),
        [
            "", "uA", "ugf MHz", "pm deg", "p2 MHz", "ugf MHz", "pm deg", "p2 MHz",
        ]
        .map(String::from)
        .to_vec(),
    ];
    let mut body = Vec::new();
    for rest in evaluation
        .points
        .iter()
        .filter(|p| p.point == Point::Rest && !p.loops.is_empty())
    {
        let find = |point: Point, which: Loop| {
            evaluation
                .points
                .iter()
                .find(|p| {
                    p.corner == rest.corner && p.ibias_ua == rest.ibias_ua && p.point == point
                })
                .and_then(|p| loop_of(p, which))
        };
        let mut row = vec![rest.corner.clone(), format!("{:.1}", rest.ibias_ua)];
        for (point, which) in [(Point::PeakN, Loop::N), (Point::PeakP, Loop::P)] {
            let l = find(point, which).expect("every corner with loops holds its peaks");
            row.extend([
                format!("{:.1}", l.ugf_mhz),
                format!("{:.1}", l.pm_deg),
                format!("{:.1}", l.p2_mhz),
            ]);
        }
        body.push(row);
    }
    out += &simple_table(&[7, 5, 27, 6, 6, 27, 6, 6], &header, &body);
    writeln!(out).unwrap();
    out += &spread_rst(evaluation);

    // targets
    let header = vec![["Target", "Worst", "Limit", "At", "Met"]
        .map(String::from)
        .to_vec()];
    let body: Vec<Vec<String>> = evaluation
        .figures
        .iter()
        .map(|f| {
            vec![
                f.name.clone(),
                format!("{:.3}", f.worst),
                format!(
                    "{}{}",
                    if f.sense == Sense::Least {
                        ">= "
                    } else {
                        "<= "
                    },
                    f.limit
                ),
                f.at.clone(),
                if f.met { "yes".into() } else { "no".into() },
            ]
        })
        .collect();
    out += &simple_table(&[26, 8, 8, 32, 3], &header, &body);
    writeln!(out).unwrap();
    out += &budget_rst(sizing);
    out += &margins_rst(margins);
    out
}

// what spreads each loop's crossover: gm_in and C_C at rest, and the output device's gm, the output
// factor and R_C beside its eq 2.34 target, at rest and at the loop's own loaded peak
fn spread_rst(evaluation: &crate::model::sizer::Evaluation) -> String {
    let header = vec![
        [
            "Corner", "ibias", "Loop", "gm_in", "C_C", "gm", "", "factor", "", "R_C", "", "R 2.34", "",
        ]
        .map(String::from)
        .to_vec(),
        [
            "", "uA", "", "mS", "pF", "rest", "peak", "rest", "peak", "rest", "peak", "rest", "peak",
        ]
        .map(String::from)
        .to_vec(),
    ];
    let mut body = Vec::new();
    for rest in evaluation
        .points
        .iter()
        .filter(|p| p.point == Point::Rest && !p.loops.is_empty())
    {
        for (label, peak_point) in [("loop_n", Point::PeakN), ("loop_p", Point::PeakP)] {
            let Some(peak) = evaluation.points.iter().find(|p| {
                p.corner == rest.corner && p.ibias_ua == rest.ibias_ua && p.point == peak_point
            }) else {
                continue;
            };
            let poles = |p: &crate::model::sizer::PointResult| {
                if peak_point == Point::PeakN {
                    p.en_poles
                } else {
                    p.ep_poles
                }
            };
            let (at_rest, at_peak) = (poles(rest), poles(peak));
            body.push(vec![
                rest.corner.clone(),
                format!("{:.1}", rest.ibias_ua),
                label.into(),
                format!("{:.3}", at_rest.gm_in_s * 1e3),
                format!("{:.3}", at_rest.cc_f * 1e12),
                format!("{:.1}", at_rest.gm_output_s * 1e3),
                format!("{:.1}", at_peak.gm_output_s * 1e3),
                format!("{:.2}", at_rest.output_factor),
                format!("{:.2}", at_peak.output_factor),
                format!("{:.0}", at_rest.rc_ohm),
                format!("{:.0}", at_peak.rc_ohm),
                format!("{:.0}", at_rest.rc_234_ohm),
                format!("{:.0}", at_peak.rc_234_ohm),
            ]);
        }
    }
    let mut out = simple_table(&[7, 5, 6, 6, 6, 5, 5, 6, 5, 5, 5, 6, 5], &header, &body);
    writeln!(out).unwrap();
    out
}

// the offset shares and the spread of the quiescent current that the current window is set from
fn budget_rst(sizing: &Sizing) -> String {
    let evaluation = &sizing.evaluation;
    let mut out = String::new();
    let header = vec![
        ["Amplifier", "Pair", "VT", "L", "To input", "Input", "Share", "L", "Input"]
            .map(String::from)
            .to_vec(),
        ["", "", "mV", "mV", "", "mV", "", "finger mV", "finger mV"]
            .map(String::from)
            .to_vec(),
    ];
    let body: Vec<Vec<String>> = evaluation
        .budget
        .pairs
        .iter()
        .map(|pair| {
            vec![
                pair.amplifier.clone(),
                pair.pair.clone(),
                format!("{:.3}", pair.sigma_vt_mv),
                format!("{:.3}", pair.sigma_length_mv),
                format!("{:.3}", pair.gain_to_input),
                format!("{:.3}", pair.sigma_input_mv),
                format!("{:.1} %", pair.share_pct),
                format!("{:.3}", pair.sigma_length_finger_mv),
                format!("{:.3}", pair.sigma_input_finger_mv),
            ]
        })
        .collect();
    out += &simple_table(&[9, 9, 6, 6, 8, 6, 7, 9, 9], &header, &body);
    writeln!(out).unwrap();
    let widest = budget::widest(&evaluation.spreads, Form::Device);
    if let Some(s) = widest {
        writeln!(
            out,
            "The offset shares above are sigma at tt and the nominal ibias. VT and L are the gate-referred offsets of each pair from the fitted A_VT and from the kit's per-instance draw of the channel length, and Input is their root sum of squares referred to the amplifier input. Because the kit draws the length once for each instance, L is given for two forms of the netlist. L, Input and Share count every device as one instance (the tail as its two halves), and the finger columns count every finger as an instance, which divides the draw of a device by the square root of its fingers. With every device one instance, the spread of the quiescent current is widest at {} and {} uA, with a sigma of {:.3} mA ({:.3} mV of offset difference at {:.4} mA per mV). The current window is set from this form, which is the wider bound.",
            s.corner,
            s.ibias_ua,
            budget::iq_sigma_ma(s, Form::Device),
            s.sigma_offset_mv,
            s.slope_ma_per_mv
        )
        .unwrap();
        if let Some(f) = budget::widest(&evaluation.spreads, Form::Finger) {
            writeln!(
                out,
                "With every finger an instance, it is widest at {} and {} uA, with a sigma of {:.3} mA ({:.3} mV at {:.4} mA per mV). The Monte Carlo report holds the figure of the sampled netlist's form against its runs.",
                f.corner,
                f.ibias_ua,
                budget::iq_sigma_ma(f, Form::Finger),
                f.sigma_offset_finger_mv,
                f.slope_ma_per_mv
            )
            .unwrap();
        }
    }
    out
}

fn limit_cell(node: &NodeRow) -> String {
    match (node.effect, node.limit_ff) {
        (Effect::Costs, Some(ff)) if node.at_ceiling => format!("{ff:.0} (ceiling)"),
        (Effect::Costs, Some(ff)) => format!("{ff:.1}"),
        (Effect::Raises, _) => "none, raises".into(),
        _ => "none, no change".into(),
    }
}

fn combined_sentence(margins: &NodeMargins) -> String {
    let combined = &margins.combined;
    let fall = if combined.cost_deg > 0.0 {
        format!(
            "the greater fall from the bare schematic is {:.3} degrees",
            combined.cost_deg
        )
    } else {
        "neither falls below the bare schematic".to_string()
    };
    let scaled = if combined.scale < 1.0 {
        format!(", after the limits were scaled by {:.3}", combined.scale)
    } else {
        String::new()
    };
    format!(
        "With every limited net at its limit the least margin of loop_n is {:.2} degrees at {} and that of loop_p {:.2} degrees at {}, so {fall}{scaled}.",
        combined.least_loop_n.pm_deg,
        combined.least_loop_n.at,
        combined.least_loop_p.pm_deg,
        combined.least_loop_p.at,
    )
}

fn margins_text(margins: &NodeMargins) -> String {
    let mut out = String::new();
    writeln!(
        out,
        "\nwiring limits (change of the least pm over every judged point in deg, of both loops and of each, for {:.0} fF to ground on one net alone)",
        margins.step_ff
    )
    .unwrap();
    writeln!(
        out,
        "  bare: least {:.3} deg at {}, loop_n {:.3} at {}, loop_p {:.3} at {}",
        margins.least.pm_deg,
        margins.least.at,
        margins.least_loop_n.pm_deg,
        margins.least_loop_n.at,
        margins.least_loop_p.pm_deg,
        margins.least_loop_p.at
    )
    .unwrap();
    writeln!(
        out,
        "  {:<4} {:<8} {:>9} {:>9} {:>9} {:>4} {:>17}  least with the step at",
        "amp", "net", "both", "loop_n", "loop_p", "rank", "limit fF"
    )
    .unwrap();
    for node in &margins.nodes {
        writeln!(
            out,
            "  {:<4} {:<8} {:>+9.4} {:>+9.4} {:>+9.4} {:>4} {:>17}  {}",
            node.amplifier.as_deref().unwrap_or(""),
            node.net,
            node.change_deg_per_10ff,
            node.loop_n_change_deg_per_10ff,
            node.loop_p_change_deg_per_10ff,
            node.rank,
            limit_cell(node),
            node.least_with_step.at
        )
        .unwrap();
    }
    writeln!(out, "  {}", combined_sentence(margins)).unwrap();
    out
}

// the limits that the layout must meet, as a section of the sizing document
fn margins_rst(margins: &NodeMargins) -> String {
    let mut out = String::new();
    writeln!(out).unwrap();
    writeln!(out, "Wiring limits").unwrap();
    writeln!(out, "~~~~~~~~~~~~~").unwrap();
    writeln!(out).unwrap();
    writeln!(
        out,
        "The wiring of each net below to ground must stay within its limit, so that the wiring of all nets together lowers the least phase margin of loop_n and that of loop_p by at most {:.0} degree. \
Each change is that of a least margin over every point at which the sizer judges the margins (each corner and ibias, at the loaded peak of each loop) for {:.0} fF added to one net alone, first of both loops together, then of each loop. \
The least margin of the bare schematic is {:.2} degrees at {}. \
The least of both loops can sit on one loop while a net loads the other, so the limits follow the lower of the two loop columns. \
Each net whose capacitance lowers the least margin of either loop takes an equal share of the budget, and its limit is that share over its cost per fF. \
No limit is set above {:.0} fF, and a net held there leaves the rest of its share to the others. \
A net whose capacitance raises both least margins or leaves them unchanged has no limit from the margin. \
{}",
        margins.budget_deg,
        margins.step_ff,
        margins.least.pm_deg,
        margins.least.at,
        margins.ceiling_ff,
        combined_sentence(margins)
    )
    .unwrap();
    writeln!(out).unwrap();
    writeln!(
        out,
        "Each loop testbench holds vin on a source, so its wiring changes no margin. In the block every feedback gate is on vout, and double injection reads wiring on fb exactly as wiring on vout."
    )
    .unwrap();
    writeln!(out).unwrap();

    let header = vec![
        [
            "Amplifier",
            "Net",
            "Both",
            "loop_n",
            "loop_p",
            "Rank",
            "Limit",
            "Least with 10 fF",
        ]
        .map(String::from)
        .to_vec(),
        ["", "", "deg", "deg", "deg", "", "fF", "at"]
            .map(String::from)
            .to_vec(),
    ];
    let body: Vec<Vec<String>> = margins
        .nodes
        .iter()
        .map(|node| {
            vec![
                node.amplifier
                    .as_deref()
                    .map_or("-".into(), str::to_uppercase),
                node.net.clone(),
                format!("{:+.4}", node.change_deg_per_10ff),
                format!("{:+.4}", node.loop_n_change_deg_per_10ff),
                format!("{:+.4}", node.loop_p_change_deg_per_10ff),
                node.rank.to_string(),
                limit_cell(node),
                node.least_with_step.at.clone(),
            ]
        })
        .collect();
    out += &simple_table(&[9, 7, 7, 7, 7, 4, 16, 26], &header, &body);
    writeln!(out).unwrap();
    out
}
