use std::fmt::Write as _;
use std::path::{Path, PathBuf};

use anyhow::{bail, Context, Result};

use crate::design::{Design, Device};
use crate::fingers::Fingers;
use crate::model::circuit::{Amplifier, Capacitor, Driver, Mos, Resistor};

// port order, shared with the layout labels and the LEF
pub const OUTPUT_PAIR_PORTS: [&str; 5] = ["vout", "gate_n", "gate_p", "vdd", "vss"];
pub const LINE_DRIVER_PORTS: [&str; 8] = ["vdd", "vss", "vin", "vout", "fb_n", "fb_p", "vmid", "ibias"];
pub const LINE_DRIVER: &str = "line_driver";

pub struct SpiceFile {
    pub name: String,
    pub text: String,
}

// the drain current of every device at the nominal point, from the sizing's device table
pub fn read_currents(path: &Path) -> Result<std::collections::BTreeMap<String, f64>> {
    let text = std::fs::read_to_string(path).with_context(|| format!("reading {}", path.display()))?;
    let value: serde_json::Value =
        serde_json::from_str(&text).with_context(|| format!("{} is not JSON", path.display()))?;
    let Some(devices) = value.get("devices").and_then(|d| d.as_array()) else {
        bail!("{} has no devices", path.display());
    };
    let mut currents = std::collections::BTreeMap::new();
    for device in devices {
        let name = device.get("name").and_then(|n| n.as_str());
        let current = device.get("current_ua").and_then(|c| c.as_f64());
        let (Some(name), Some(current)) = (name, current) else {
            bail!("{}: a device without name or current_ua", path.display());
        };
        if !current.is_finite() {
            bail!("{}: the current of {name} is not a number", path.display());
        }
        currents.insert(name.to_string(), current);
    }
    Ok(currents)
}

// the sized driver that `argyle-sizer size` wrote
pub fn read_sizing(path: &Path) -> Result<Driver> {
    let text = std::fs::read_to_string(path).with_context(|| format!("reading {}", path.display()))?;
    let value: serde_json::Value =
        serde_json::from_str(&text).with_context(|| format!("{} is not JSON", path.display()))?;
    let Some(driver) = value.get("sizing").and_then(|s| s.get("driver")) else {
        bail!("{} has no sizing.driver", path.display());
    };
    serde_json::from_value(driver.clone())
        .with_context(|| format!("{}: sizing.driver is not a sized driver", path.display()))
}

// the subcircuits in the order that line_driver.spice includes them, then the top cell
pub fn files(design: &Design, driver: &Driver, source: &str) -> Result<Vec<SpiceFile>> {
    same_output_pair(design, driver)?;
    let mut all = vec![
        error_amplifier(&driver.en, Half::N, source),
        error_amplifier(&driver.ep, Half::P, source),
        iq_control(driver, source),
        bias_network(driver, source),
        output_pair(design, source)?,
    ];
    let top = line_driver(&all, &design.output_pair.cell, source);
    all.push(top);
    Ok(all)
}

pub fn write(design: &Design, driver: &Driver, source: &str, out: &Path) -> Result<Vec<PathBuf>> {
    let files = files(design, driver, source)?;
    check_no_multipliers(&files)?;
    std::fs::create_dir_all(out).with_context(|| format!("creating {}", out.display()))?;
    let mut written = Vec::new();
    for file in files {
        let path = out.join(format!("{}.spice", file.name));
        std::fs::write(&path, &file.text).with_context(|| format!("writing {}", path.display()))?;
        written.push(path);
    }
    Ok(written)
}

// the layout draws the output pair from the description, so the sizing must hold the same devices
fn same_output_pair(design: &Design, driver: &Driver) -> Result<()> {
    let pair = &design.output_pair;
    for (drawn, sized) in [(&pair.nmos, &driver.mn), (&pair.pmos, &driver.mp)] {
        let same = drawn.model == sized.model
            && (drawn.length_um - sized.l_um).abs() < 1e-9
            && (drawn.width_um - sized.width_um()).abs() < 1e-9
            && drawn.fingers == sized.fingers;
        if !same {
            bail!(
                "{} in the sizing is {} W {} um L {} um in {} fingers, the description draws {} W {} um L {} um in {} fingers",
                sized.name,
                sized.model,
                sized.width_um(),
                sized.l_um,
                sized.fingers,
                drawn.model,
                drawn.width_um,
                drawn.length_um,
                drawn.fingers
            );
        }
    }
    Ok(())
}

// ngspice can drop m= on a subcircuit instance, so parallel copies of our own
// subcircuits must be repeated instances
pub fn check_no_multipliers(files: &[SpiceFile]) -> Result<()> {
    let own: Vec<String> = files.iter().flat_map(|f| subckts(&f.text)).collect();
    for file in files {
        for line in file.text.lines().filter(|l| l.starts_with(['X', 'x'])) {
            let words: Vec<&str> = line.split_whitespace().collect();
            let Some(model) = words.iter().skip(1).rev().find(|w| !w.contains('=')) else {
                anyhow::bail!("{}: instance without a subcircuit: {line}", file.name);
            };
            let multiplied = words
                .iter()
                .any(|w| w.to_ascii_lowercase().replace(' ', "").starts_with("m="));
            if multiplied && own.iter().any(|o| o.eq_ignore_ascii_case(model)) {
                anyhow::bail!("{}: m= on own subcircuit {model}: {line}", file.name);
            }
        }
    }
    Ok(())
}

fn subckts(text: &str) -> Vec<String> {
    text.lines()
        .filter_map(|line| {
            let mut words = line.split_whitespace();
            match words.next() {
                Some(w) if w.eq_ignore_ascii_case(".subckt") => words.next().map(String::from),
                _ => None,
            }
        })
        .collect()
}

fn title(cell: &str, source: &str) -> String {
    format!("* {cell}: generated by argyle-sizer from {source}, do not edit\n")
}

fn um(value: f64) -> String {
    let text = format!("{value:.3}");
    let text = text.trim_end_matches('0').trim_end_matches('.');
    format!("{text}u")
}

// one instance a drawn finger, XNAME_1 to XNAME_count, the form that Magic extracts
fn finger_lines(name: &str, nets: [&str; 4], model: &str, fingers: Fingers, l_um: f64) -> String {
    let [drain, gate, source, bulk] = nets;
    let mut text = String::new();
    for index in 1..=fingers.count {
        writeln!(
            text,
            "X{name}_{index} {drain} {gate} {source} {bulk} {model} w={} l={} ng=1",
            um(fingers.width_um),
            um(l_um)
        )
        .unwrap();
    }
    text
}

fn mos_line(device: &Device, drain: &str, gate: &str, source: &str, bulk: &str) -> Result<String> {
    let fingers = device.drawn().map_err(anyhow::Error::msg)?;
    Ok(finger_lines(&device.name, [drain, gate, source, bulk], &device.model, fingers, device.length_um))
}

// drain, gate, source, bulk
fn sized_line(device: &Mos, nets: [&str; 4]) -> String {
    finger_lines(&device.name, nets, &device.model, device.drawn(), device.l_um)
}

// MOS instances of every file, which the kit's model evaluates one by one
pub fn mos_instances(files: &[SpiceFile]) -> usize {
    files
        .iter()
        .flat_map(|f| f.text.lines())
        .filter(|l| l.starts_with('X') && l.ends_with(" ng=1"))
        .count()
}

// top plate first, as the kit's LVS reads a MIM
fn capacitor_line(capacitor: &Capacitor, top: &str, bottom: &str) -> String {
    let side = um(capacitor.side_um);
    format!("X{} {top} {bottom} cap_cmim w={side} l={side}\n", capacitor.name)
}

fn resistor_line(resistor: &Resistor, a: &str, b: &str, body: &str) -> String {
    format!(
        "X{} {a} {b} {body} rppd w={} l={}\n",
        resistor.name,
        um(resistor.width_um),
        um(resistor.length_um)
    )
}

#[derive(Clone, Copy)]
enum Half {
    N,
    P,
}

pub const ERROR_AMPLIFIER_PORTS: [&str; 8] =
    ["vdd", "vss", "vin", "fb", "out", "ref", "vbias", "vout"];

fn error_amplifier_cell(half: Half) -> &'static str {
    match half {
        Half::N => "error_amp_n",
        Half::P => "error_amp_p",
    }
}

// EN has a PMOS input pair, each device in an NWell tied to its own source, and an NMOS mirror; EP
// is its complement with the input pair on the substrate. The tail is split in two halves with the
// degeneration resistor between the sources of the pair. The input on fb feeds the mirror's diode,
// and the one on vin an equal diode of its own, because a drain on the rail would give the pair a
// systematic offset of a few mV, which the loop gain turns into milliamperes of quiescent current.
// The second-stage source reaches out through a cascode whose gate is on vin, so that it runs out
// of headroom together with the tail and a starved amplifier cannot push its output device on. The
// gain resistor runs from out to the port ref, the reference diode in iq_control. The lead device
// and C_C run from out to vout, across the output device, with the lead device's gate on the far
// rail. EN adds a PMOS beside it with its gate on vss and its well on out, so that R_C falls as MN
// is driven harder.
fn error_amplifier(amplifier: &Amplifier, half: Half, source: &str) -> SpiceFile {
    let cell = error_amplifier_cell(half);
    let mut text = title(cell, source);
    writeln!(text, ".subckt {cell} {}", ERROR_AMPLIFIER_PORTS.join(" ")).unwrap();
    let (near, far, other_bulk, fed_bulk, lead_bulk, partner_bulk, cascode_bulk) = match half {
        Half::N => ("vss", "vdd", "tail_a", "tail_b", "vss", "out", "cascode"),
        Half::P => ("vdd", "vss", "vss", "vss", "out", "vss", "vss"),
    };
    text += &sized_line(&amplifier.input_other, ["n2", "vin", "tail_a", other_bulk]);
    text += &sized_line(&amplifier.input_fed, ["n1", "fb", "tail_b", fed_bulk]);
    text += &sized_line(&amplifier.diode, ["n1", "n1", near, near]);
    text += &sized_line(&amplifier.balance(), ["n2", "n2", near, near]);
    text += &sized_line(&amplifier.mirror, ["out", "n1", near, near]);
    text += &sized_line(&amplifier.tail_half("A"), ["tail_a", "vbias", far, far]);
    text += &sized_line(&amplifier.tail_half("B"), ["tail_b", "vbias", far, far]);
    text += &resistor_line(&amplifier.degeneration, "tail_a", "tail_b", "vss");
    text += &sized_line(&amplifier.source, ["cascode", "vbias", far, far]);
    text += &sized_line(&amplifier.cascode, ["out", "vin", "cascode", cascode_bulk]);
    text += &resistor_line(&amplifier.gain_resistor, "out", "ref", "vss");
    text += &sized_line(&amplifier.lead, ["lead", far, "out", lead_bulk]);
    if let Some(partner) = &amplifier.lead_partner {
        text += &sized_line(partner, ["lead", near, "out", partner_bulk]);
    }
    text += &capacitor_line(&amplifier.capacitor, "lead", "vout");
    writeln!(text, ".ends {cell}").unwrap();
    SpiceFile {
        name: cell.into(),
        text,
    }
}

pub const IQ_CONTROL_PORTS: [&str; 6] = ["vdd", "vss", "vbias1", "vbias2", "ref_n", "ref_p"];

// M7 and M14 feed the reference diodes MD1 and MD2, each a finger of its output device, from the
// bias lines of the tails; the amplifier outputs sit at the diode voltages at balance
fn iq_control(driver: &Driver, source: &str) -> SpiceFile {
    let cell = "iq_control";
    let mut text = title(cell, source);
    writeln!(text, ".subckt {cell} {}", IQ_CONTROL_PORTS.join(" ")).unwrap();
    text += &sized_line(&driver.en.control, ["ref_n", "vbias1", "vdd", "vdd"]);
    text += &sized_line(&driver.en.reference, ["ref_n", "ref_n", "vss", "vss"]);
    text += &sized_line(&driver.ep.control, ["ref_p", "vbias2", "vss", "vss"]);
    text += &sized_line(&driver.ep.reference, ["ref_p", "ref_p", "vdd", "vdd"]);
    writeln!(text, ".ends {cell}").unwrap();
    SpiceFile {
        name: cell.into(),
        text,
    }
}

pub const BIAS_NETWORK_PORTS: [&str; 5] = ["vdd", "vss", "ibias", "vmid", "vbias1"];

// ibias enters the diode MB1, whose gate is V_BIAS2; MB2 with the cascode MB3 on vmid feeds the
// PMOS diode MB4, whose gate is V_BIAS1
fn bias_network(driver: &Driver, source: &str) -> SpiceFile {
    let cell = "bias_network";
    let bias = &driver.bias;
    let mut text = title(cell, source);
    writeln!(text, ".subckt {cell} {}", BIAS_NETWORK_PORTS.join(" ")).unwrap();
    text += &sized_line(&bias.nmos_diode, ["ibias", "ibias", "vss", "vss"]);
    text += &sized_line(&bias.nmos_sink, ["sink", "ibias", "vss", "vss"]);
    text += &sized_line(&bias.cascode, ["vbias1", "vmid", "sink", "vss"]);
    text += &sized_line(&bias.pmos_diode, ["vbias1", "vbias1", "vdd", "vdd"]);
    writeln!(text, ".ends {cell}").unwrap();
    SpiceFile {
        name: cell.into(),
        text,
    }
}

fn output_pair(design: &Design, source: &str) -> Result<SpiceFile> {
    let pair = &design.output_pair;
    let mut text = title(&pair.cell, source);
    writeln!(text, ".subckt {} {}", pair.cell, OUTPUT_PAIR_PORTS.join(" ")).unwrap();
    text += &mos_line(&pair.nmos, "vout", "gate_n", "vss", "vss")?;
    text += &mos_line(&pair.pmos, "vout", "gate_p", "vdd", "vdd")?;
    writeln!(text, ".ends {}", pair.cell).unwrap();
    Ok(SpiceFile {
        name: pair.cell.clone(),
        text,
    })
}

// V_BIAS2 is the ibias port itself, the gate of MB1
fn line_driver(parts: &[SpiceFile], output_pair: &str, source: &str) -> SpiceFile {
    let mut text = title(LINE_DRIVER, source);
    for part in parts {
        writeln!(text, ".include {}.spice", part.name).unwrap();
    }
    writeln!(text, ".subckt {LINE_DRIVER} {}", LINE_DRIVER_PORTS.join(" ")).unwrap();
    text += "Xbias vdd vss ibias vmid vbias1 bias_network\n";
    text += "Xen vdd vss vin fb_n gate_n ref_n vbias1 vout error_amp_n\n";
    text += "Xep vdd vss vin fb_p gate_p ref_p ibias vout error_amp_p\n";
    text += "Xiq vdd vss vbias1 ibias ref_n ref_p iq_control\n";
    writeln!(text, "Xout vout gate_n gate_p vdd vss {output_pair}").unwrap();
    writeln!(text, ".ends {LINE_DRIVER}").unwrap();
    SpiceFile {
        name: LINE_DRIVER.into(),
        text,
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn root() -> &'static Path {
        Path::new(env!("CARGO_MANIFEST_DIR"))
    }

    fn design() -> Design {
        Design::load(&root().join("designs/line_driver.toml")).unwrap()
    }

    fn driver() -> Driver {
        read_sizing(&root().join("tests/cases/sizing_driver.json")).unwrap()
    }

    fn all(source: &str) -> Vec<SpiceFile> {
        files(&design(), &driver(), source).unwrap()
    }

    fn named<'a>(files: &'a [SpiceFile], name: &str) -> &'a str {
        &files.iter().find(|f| f.name == name).unwrap().text
    }

    #[test]
    fn one_subcircuit_a_file_named_after_it() {
        for file in all("designs/line_driver.toml") {
            assert_eq!(subckts(&file.text), vec![file.name.clone()]);
        }
    }

    #[test]
    fn title_line_names_the_generator() {
        for file in all("designs/line_driver.toml") {
            let first = file.text.lines().next().unwrap();
            assert!(first.starts_with("* "), "{first}");
            assert!(first.contains("generated by argyle-sizer from designs/line_driver.toml"));
        }
    }

    #[test]
    fn top_cell_includes_every_part_before_it_and_has_the_ports() {
        let files = all("d");
        let top = named(&files, LINE_DRIVER);
        let includes: Vec<&str> = top
            .lines()
            .filter_map(|l| l.strip_prefix(".include "))
            .collect();
        assert_eq!(
            includes,
            [
                "error_amp_n.spice",
                "error_amp_p.spice",
                "iq_control.spice",
                "bias_network.spice",
                "output_pair.spice"
            ]
        );
        assert!(top.contains(".subckt line_driver vdd vss vin vout fb_n fb_p vmid ibias\n"));
    }

    // every instance of an own subcircuit has as many nets as that subcircuit has ports
    #[test]
    fn instances_match_their_subcircuits() {
        let files = all("d");
        let ports: Vec<(String, usize)> = files
            .iter()
            .flat_map(|f| f.text.lines())
            .filter(|l| l.starts_with(".subckt"))
            .map(|l| {
                let words: Vec<&str> = l.split_whitespace().collect();
                (words[1].to_string(), words.len() - 2)
            })
            .collect();
        let top = named(&files, LINE_DRIVER);
        let mut seen = 0;
        for line in top.lines().filter(|l| l.starts_with('X')) {
            let words: Vec<&str> = line.split_whitespace().collect();
            let cell = words.last().unwrap();
            let (_, count) = ports.iter().find(|(n, _)| n == cell).unwrap();
            assert_eq!(words.len() - 2, *count, "{line}");
            seen += 1;
        }
        assert_eq!(seen, 5);
    }

    #[test]
    fn error_amplifier_of_mn_is_a_pmos_pair_on_an_nmos_mirror() {
        let files = all("d");
        let text = named(&files, "error_amp_n");
        // each half of the pair in a well of its own, on its half of the split tail
        assert!(text.contains("XM1_1 n2 vin tail_a tail_a sg13_hv_pmos w=2u l=0.5u ng=1\n"), "{text}");
        assert!(text.contains("XM1_284 n2 vin tail_a tail_a sg13_hv_pmos w=2u l=0.5u ng=1\n"));
        assert!(!text.contains("XM1_285 "));
        assert!(text.contains("XM2_1 n1 fb tail_b tail_b sg13_hv_pmos"));
        assert!(text.contains("XM3B_16 n2 n2 vss vss sg13_hv_nmos w=2u l=1u ng=1\n"));
        assert!(text.contains("XM3_1 n1 n1 vss vss sg13_hv_nmos w=2u l=1u ng=1\n"));
        assert!(text.contains("XM4_32 out n1 vss vss sg13_hv_nmos w=2u"));
        assert!(text.contains("XM5A_375 tail_a vbias vdd vdd sg13_hv_pmos w=2u l=2u ng=1\n"));
        assert!(text.contains("XM5B_1 tail_b vbias vdd vdd sg13_hv_pmos w=2u l=2u ng=1\n"));
        assert!(text.contains("XRD1 tail_a tail_b vss rppd w=1u l=3.46u\n"));
        assert!(text.contains("XM6_1 cascode vbias vdd vdd sg13_hv_pmos"));
        // the cascode in a well tied to its source, its gate on vin
        assert!(text.contains("XM6C_1 out vin cascode cascode sg13_hv_pmos"));
        assert!(text.contains("XRA1 out ref vss rppd w=1u l=65.995u\n"));
        assert!(text.contains("XMC1_2 lead vdd out vss sg13_hv_nmos w=2u l=1u ng=1\n"));
        assert!(!text.contains("XMC1_3 "));
        // the partner of MC1, its gate on vss and its well on the amplifier output
        assert!(text.contains("XMC1P_30 lead vss out out sg13_hv_pmos w=2u l=1u ng=1\n"));
        assert!(text.contains("XCC1 lead vout cap_cmim w=25.63u l=25.63u\n"));
    }

    #[test]
    fn error_amplifier_of_mp_is_the_complement() {
        let files = all("d");
        let text = named(&files, "error_amp_p");
        assert!(text.contains("XM8_1 n2 vin tail_a vss sg13_hv_nmos"), "{text}");
        assert!(text.contains("XM10B_1 n2 n2 vdd vdd sg13_hv_pmos"));
        assert!(text.contains("XM9_1 n1 fb tail_b vss sg13_hv_nmos"));
        assert!(text.contains("XM10_1 n1 n1 vdd vdd sg13_hv_pmos"));
        assert!(text.contains("XM11_1 out n1 vdd vdd sg13_hv_pmos"));
        assert!(text.contains("XM12A_1 tail_a vbias vss vss sg13_hv_nmos"));
        assert!(text.contains("XM12B_1 tail_b vbias vss vss sg13_hv_nmos"));
        assert!(text.contains("XRD2 tail_a tail_b vss rppd"));
        assert!(text.contains("XM13_1 cascode vbias vss vss sg13_hv_nmos"));
        assert!(text.contains("XM13C_1 out vin cascode vss sg13_hv_nmos"));
        assert!(text.contains("XRA2 out ref vss rppd"));
        // a PMOS lead device in a well tied to the amplifier output, its gate on vss
        assert!(text.contains("XMC2_1 lead vss out out sg13_hv_pmos"));
        let lead_lines = text.lines().filter(|l| l.contains(" lead ")).count();
        assert_eq!(lead_lines, 1 + text.matches("XMC2_").count(), "MC2 has no partner: {text}");
        assert!(text.contains("XCC2 lead vout cap_cmim"));
    }

    #[test]
    fn control_and_bias_devices() {
        let files = all("d");
        let control = named(&files, "iq_control");
        assert!(control.contains("XM7_1 ref_n vbias1 vdd vdd sg13_hv_pmos"), "{control}");
        assert!(control.contains("XMD1_1 ref_n ref_n vss vss sg13_hv_nmos"));
        assert!(control.contains("XM14_1 ref_p vbias2 vss vss sg13_hv_nmos"));
        assert!(control.contains("XMD2_1 ref_p ref_p vdd vdd sg13_hv_pmos"));
        let bias = named(&files, "bias_network");
        assert!(bias.contains("XMB1_10 ibias ibias vss vss sg13_hv_nmos w=2u l=2u ng=1\n"), "{bias}");
        assert!(bias.contains("XMB3_1 vbias1 vmid sink vss sg13_hv_nmos"));
        assert!(bias.contains("XMB4_1 vbias1 vbias1 vdd vdd sg13_hv_pmos"));
    }

    #[test]
    fn a_sizing_with_another_output_pair_is_refused() {
        let mut sized = driver();
        sized.mn.fingers += 1;
        let error = files(&design(), &sized, "d").err().unwrap().to_string();
        assert!(error.contains("MN in the sizing"), "{error}");
    }

    #[test]
    fn garbled_or_missing_sizing_is_refused() {
        let garbled = read_sizing(&root().join("tests/cases/sizing_garbled.json"));
        assert!(garbled.unwrap_err().to_string().contains("not a sized driver"));
        let missing = read_sizing(&root().join("tests/cases/no_such_sizing.json"));
        assert!(missing.unwrap_err().to_string().contains("reading"));
        let design_file = read_sizing(&root().join("designs/line_driver.toml"));
        assert!(design_file.unwrap_err().to_string().contains("not JSON"));
    }

    #[test]
    fn no_multiplier_on_own_subcircuits() {
        check_no_multipliers(&all("d")).unwrap();
    }

    #[test]
    fn multiplier_on_own_subcircuit_fails() {
        let mut files = all("d");
        files.push(SpiceFile {
            name: "driver".into(),
            text: ".subckt driver a b\nXpair a b b b b output_pair m=2\n.ends driver\n".into(),
        });
        let error = check_no_multipliers(&files).unwrap_err().to_string();
        assert!(error.contains("m= on own subcircuit output_pair"), "{error}");
    }

    #[test]
    fn multiplier_on_kit_device_is_left_alone() {
        let files = vec![SpiceFile {
            name: "bank".into(),
            text: ".subckt bank a b\nXc a b cap_cmim w=10u l=10u m=4\n.ends bank\n".into(),
        }];
        check_no_multipliers(&files).unwrap();
    }

    #[test]
    fn instance_without_subcircuit_fails() {
        let files = vec![SpiceFile {
            name: "broken".into(),
            text: ".subckt broken a\nXonly\n.ends broken\n".into(),
        }];
        assert!(check_no_multipliers(&files).is_err());
    }

    // 2 um fingers throughout the test sizing, 10 um in the pair
    #[test]
    fn one_instance_a_finger() {
        let files = all("d");
        let sized = driver();
        let amplifier_fingers: u32 = [&sized.en, &sized.ep]
            .iter()
            .flat_map(|a| {
                let mut devices: Vec<&Mos> = a.devices().into_iter().filter(|d| d.name != a.tail.name && d.name != a.control.name && d.name != a.reference.name).collect();
                devices.push(&a.diode);
                devices.into_iter().map(|d| d.fingers).collect::<Vec<_>>()
            })
            .sum::<u32>()
            + sized.en.tail.fingers
            + sized.ep.tail.fingers;
        let counted = mos_instances(&files[0..2]);
        assert_eq!(counted, amplifier_fingers as usize);
        for line in files.iter().flat_map(|f| f.text.lines()).filter(|l| l.contains(" sg13_hv_")) {
            assert!(line.ends_with(" ng=1"), "{line}");
        }
    }

    #[test]
    fn output_pair_that_does_not_split_is_refused() {
        let mut device = design().output_pair.nmos;
        device.width_um = 200.01;
        let error = mos_line(&device, "d", "g", "s", "b").unwrap_err().to_string();
        assert!(error.contains("does not split into 20 fingers"), "{error}");
    }

    #[test]
    fn output_pair_devices() {
        let files = all("d");
        let text = named(&files, "output_pair");
        assert!(text.contains("XMN_1 vout gate_n vss vss sg13_hv_nmos w=10u l=0.45u ng=1\n"));
        assert!(text.contains("XMN_20 vout gate_n vss vss sg13_hv_nmos w=10u l=0.45u ng=1\n"));
        assert!(text.contains("XMP_60 vout gate_p vdd vdd sg13_hv_pmos w=10u l=0.4u ng=1\n"));
        assert_eq!(mos_instances(&files[4..5]), 80);
    }
}
