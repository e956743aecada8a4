pub mod check;
pub mod devices;
pub mod gds;
pub mod geom;
pub mod mim;
pub mod pair;
pub mod rows;

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use anyhow::{bail, Context, Result};
use gds21::GdsLibrary;

use crate::density;
use crate::design::{Design, Device};
use check::Nets;
use devices::{cell_name, DeviceGeometry};
use geom::*;
use pair::{gate_is_dummy, strip_role, StripRole};

pub struct Built {
    pub gds: PathBuf,
    pub report: Vec<String>,
}

pub struct Drawn {
    pub library: GdsLibrary,
    pub nmos: DeviceGeometry,
    pub pmos: DeviceGeometry,
}

fn read_devices(design: &Design, library: GdsLibrary) -> Result<Drawn> {
    let pair = &design.output_pair;
    let (_, nmos_gates) = devices::drawn_gates(&pair.nmos)?;
    let (_, pmos_gates) = devices::drawn_gates(&pair.pmos)?;
    let nmos = devices::read(&library, &cell_name(design, &pair.nmos), nmos_gates as usize)?;
    let pmos = devices::read(&library, &cell_name(design, &pair.pmos), pmos_gates as usize)?;
    Ok(Drawn { library, nmos, pmos })
}

fn open(path: &Path) -> Result<GdsLibrary> {
    GdsLibrary::open(path).map_err(|e| anyhow::anyhow!("reading {}: {e:?}", path.display()))
}

pub fn draw_devices(design: &Design, script: &Path, work: &Path) -> Result<Drawn> {
    let path = devices::draw(design, script, work)?;
    read_devices(design, open(&path)?)
}

// the writer keeps every GDS that it can assemble, so that a faulty drawing
// reaches the checks that read it back
pub fn build(design: &Design, script: &Path, out: &Path) -> Result<Built> {
    let drawn = draw_devices(design, script, out)?;
    let assembled = pair::assemble(design, &drawn.nmos, &drawn.pmos)?;
    let gds = out.join(format!("{}.gds", design.output_pair.cell));
    gds::write(&assembled.cell, &drawn.library, &gds)?;
    Ok(Built { gds, report: assembled.report })
}

// the cells below line_driver that the row writer can draw, from their built subcircuits
pub const ROW_CELLS: [&str; 4] = ["bias_network", "iq_control", "error_amp_p", "error_amp_n"];

pub fn build_cells(
    design: &Design,
    script: &Path,
    netlist: &Path,
    currents_ua: &BTreeMap<String, f64>,
    out: &Path,
) -> Result<Built> {
    let mut subcircuits = Vec::new();
    for name in ROW_CELLS {
        let path = netlist.join(format!("{name}.spice"));
        let text = std::fs::read_to_string(&path).with_context(|| format!("reading {}", path.display()))?;
        subcircuits.push(rows::parse(&text).with_context(|| format!("reading {}", path.display()))?);
    }
    let library = open(&devices::draw_requests(&rows::unit_requests(&subcircuits), script, out, "units")?)?;
    let mut units = BTreeMap::new();
    for request in rows::unit_requests(&subcircuits) {
        let geometry = match request.pcell.as_str() {
            "rppd" => rows::read_resistor(&library, &request.cell)?,
            _ => devices::read(&library, &request.cell, 1)?,
        };
        units.insert(request.cell.clone(), geometry);
    }
    let mut capacitors = BTreeMap::new();
    let cap_requests: Vec<devices::DeviceRequest> = subcircuits
        .iter()
        .flat_map(|s| &s.capacitors)
        .map(|c| mim::request(&rows::capacitor_cell(c), um(c.side)))
        .collect();
    let mut cap_library = None;
    if !cap_requests.is_empty() {
        let caps = open(&devices::draw_requests(&cap_requests, script, out, "capacitors")?)?;
        for request in &cap_requests {
            let geometry = mim::read(&caps, &request.cell)?;
            let drawn = mim::draw(&geometry, design.current_density.via_ma);
            capacitors.insert(request.cell.clone(), (geometry, drawn));
        }
        cap_library = Some(caps);
    }
    let mut report = Vec::new();
    let mut last = None;
    for subcircuit in &subcircuits {
        let drawn = rows::assemble(subcircuit, &units, &capacitors, currents_ua, &design.current_density, design.output_pair.current_margin)?;
        let gds = out.join(format!("{}.gds", subcircuit.name));
        let mut both = library.clone();
        if let Some(caps) = &cap_library {
            both.structs.extend(caps.structs.iter().cloned());
        }
        gds::write(&drawn.cell, &both, &gds)?;
        report.extend(drawn.report);
        last = Some(gds);
    }
    Ok(Built { gds: last.context("no cell")?, report })
}

// the pair read back from its GDS: finger and dummy nets and the output line
pub fn check(design: &Design, gds: &Path) -> Result<Vec<String>> {
    let drawn = read_devices(design, open(gds)?)?;
    let flat = gds::read_flat(gds, &design.output_pair.cell)?;
    let mut report = check_pair(design, &flat, &drawn).with_context(|| format!("checking {}", gds.display()))?;
    let width = output_line_width(design, &flat)?;
    report.push(format!("output line: {width:.3} um read back"));
    Ok(report)
}

fn device_transform(flat: &Cell, cell: &str) -> Result<Transform> {
    let found: Vec<&Instance> = flat.instances.iter().filter(|i| i.cell == cell).collect();
    match found.as_slice() {
        [one] => Ok(one.transform),
        _ => bail!("expected one instance of {cell}, found {}", found.len()),
    }
}

pub fn check_pair(design: &Design, flat: &Cell, drawn: &Drawn) -> Result<Vec<String>> {
    let pair = &design.output_pair;
    let mut nets = Nets::trace(flat)?;
    let vout = nets.net_of_label("vout")?;
    let mut report = Vec::new();
    let mut problems = Vec::new();
    for (device, geometry, rail, gate) in [
        (&pair.nmos, &drawn.nmos, "vss", "gate_n"),
        (&pair.pmos, &drawn.pmos, "vdd", "gate_p"),
    ] {
        let transform = device_transform(flat, &cell_name(design, device))?;
        let rail_net = nets.net_of_label(rail)?;
        let gate_net = nets.net_of_label(gate)?;
        if rail_net == vout || gate_net == vout || rail_net == gate_net {
            problems.push(format!("{}: {rail}, {gate} and vout are not three nets", device.name));
        }
        check_fingers(device, geometry, &transform, &mut nets, [rail_net, gate_net, vout], &mut problems);
        report.push(format!("{}: fingers on their nets, {} dummies a side shorted to {rail}", device.name, device.dummies));
    }
    if !problems.is_empty() {
        bail!("{}", problems.join("\n"));
    }
    Ok(report)
}

fn check_fingers(
    device: &Device,
    geometry: &DeviceGeometry,
    transform: &Transform,
    nets: &mut Nets,
    [rail, gate, vout]: [usize; 3],
    problems: &mut Vec<String>,
) {
    let mid = |r: &Rect| {
        let r = transform.rect(r);
        (r.center_x(), r.center_y())
    };
    let mut strip_nets = Vec::new();
    for (index, strip) in geometry.strips.iter().enumerate() {
        let (x, y) = mid(strip);
        let net = nets.at(METAL1, x, y);
        let want = match strip_role(index as u32, device) {
            StripRole::Drain => vout,
            _ => rail,
        };
        if net != Some(want) {
            problems.push(format!("{}: strip {index} is not on its net", device.name));
        }
        strip_nets.push(net);
    }
    for (index, poly) in geometry.gates.iter().enumerate() {
        let (x, y) = mid(poly);
        let net = nets.at(GATPOLY, x, y);
        if gate_is_dummy(index as u32, device) {
            let shorted = net == Some(rail)
                && strip_nets[index] == Some(rail)
                && strip_nets[index + 1] == Some(rail);
            if !shorted {
                problems.push(format!("{}: dummy gate {index} is not shorted to the rail", device.name));
            }
        } else if net != Some(gate) {
            problems.push(format!("{}: gate {index} is not on the gate port", device.name));
        }
    }
}

pub fn output_line_width(design: &Design, flat: &Cell) -> Result<f64> {
    let pair = &design.output_pair;
    let mut nets = Nets::trace(flat)?;
    let vout = nets.net_of_label("vout")?;
    let label = flat
        .labels
        .iter()
        .find(|l| l.text == "vout" && l.layer.drawing() == METAL2)
        .context("no vout label on Metal2")?;
    let line = flat
        .shapes
        .iter()
        .filter(|s| s.layer == METAL2 && s.rect.contains(label.x, label.y))
        .map(|s| s.rect)
        .max_by_key(|r| r.width())
        .context("no Metal2 under the vout label")?;
    if nets.at(METAL2, label.x, label.y) != Some(vout) {
        bail!("vout label is off its net");
    }
    let width = um(line.height().min(line.width()));
    density::check_line(
        &design.current_density,
        "output line",
        &pair.line_layers,
        width,
        pair.peak_current_ma * pair.current_margin,
    )
    .map_err(anyhow::Error::msg)?;
    Ok(width)
}

#[cfg(test)]
mod tests {
    use std::sync::OnceLock;

    use super::*;

    struct Fixture {
        design: Design,
        drawn: Drawn,
        folder: tempfile::TempDir,
    }

    fn root() -> &'static Path {
        Path::new(env!("CARGO_MANIFEST_DIR"))
    }

    // the kit's PCells are drawn once for every test here
    fn fixture() -> &'static Fixture {
        static FIXTURE: OnceLock<Fixture> = OnceLock::new();
        FIXTURE.get_or_init(|| {
            let design = Design::load(&root().join("designs/line_driver.toml")).unwrap();
            let folder = tempfile::tempdir().unwrap();
            let drawn = draw_devices(&design, &root().join("layout/pcells.py"), folder.path()).unwrap();
            Fixture { design, drawn, folder }
        })
    }

    fn assembled() -> Cell {
        let f = fixture();
        pair::assemble(&f.design, &f.drawn.nmos, &f.drawn.pmos).unwrap().cell
    }

    fn flat(cell: &Cell, name: &str) -> Cell {
        let f = fixture();
        let path = f.folder.path().join(format!("{name}.gds"));
        gds::write(cell, &f.drawn.library, &path).unwrap();
        gds::read_flat(&path, &cell.name).unwrap()
    }

    fn check_cell(cell: &Cell, name: &str) -> Result<Vec<String>> {
        let f = fixture();
        check_pair(&f.design, &flat(cell, name), &f.drawn)
    }

    #[test]
    fn drawn_pair_passes() {
        let report = check_cell(&assembled(), "clean").unwrap();
        assert!(report.iter().any(|l| l.contains("MN: fingers on their nets")), "{report:?}");
        assert!(report.iter().any(|l| l.contains("MP: fingers on their nets")), "{report:?}");
    }

    #[test]
    fn pair_that_does_not_split_is_refused() {
        let f = fixture();
        let mut design = f.design.clone();
        design.output_pair.pmos.width_um = 600.3;
        let Err(error) = pair::assemble(&design, &f.drawn.nmos, &f.drawn.pmos) else {
            panic!("a pair of 600.3 um in 60 fingers was drawn");
        };
        let error = error.to_string();
        assert!(error.contains("MP: 600.3 um does not split into 60 fingers"), "{error}");
    }

    #[test]
    fn open_dummy_fails() {
        let mut cell = assembled();
        cell.shapes.retain(|s| !(s.tag == "MP:dummy_gate" && s.layer == CONT));
        let error = check_cell(&cell, "open_dummy").unwrap_err().to_string();
        assert!(error.contains("MP: dummy gate 0 is not shorted"), "{error}");
        assert!(error.contains("MP: dummy gate 61 is not shorted"), "{error}");
    }

    #[test]
    fn gate_bar_missing_fails() {
        let mut cell = assembled();
        cell.shapes.retain(|s| !(s.tag == "MN:gate_bar" && s.layer == CONT));
        let error = check_cell(&cell, "no_gate_contacts").unwrap_err().to_string();
        assert!(error.contains("MN: gate 1 is not on the gate port"), "{error}");
    }

    #[test]
    fn output_line_meets_its_current() {
        // 10 mA peak with a margin of 1.5 on Metal2 and Metal3, 2 mA/um each
        // ("SG13G2 Process Specification", maximum current densities)
        let by_hand = 10.0 * 1.5 / (2.0 * 2.0);
        let width = output_line_width(&fixture().design, &flat(&assembled(), "line")).unwrap();
        assert!((width - by_hand).abs() < 1e-9, "{width} against {by_hand}");
    }

    #[test]
    fn output_line_just_too_narrow_fails() {
        let mut cell = assembled();
        for shape in cell.shapes.iter_mut() {
            if shape.tag == "output_line" && shape.layer != VIA2 || shape.tag == "pin:vout" {
                shape.rect.y1 -= 5;
            }
        }
        let error = output_line_width(&fixture().design, &flat(&cell, "narrow")).unwrap_err().to_string();
        assert!(error.contains("3.745 um"), "{error}");
    }
}
