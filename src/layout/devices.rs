use std::path::{Path, PathBuf};
use std::process::Command;

use anyhow::{bail, Context, Result};
use gds21::{GdsElement, GdsLibrary, GdsStruct};
use serde::Serialize;

use super::geom::{Layer, Rect, ACTIV, CONT, GATPOLY, METAL1};
use crate::design::{Design, Device};
use crate::fingers::Fingers;

#[derive(Debug, Serialize)]
pub struct DeviceRequest {
    pub cell: String,
    pub pcell: String,
    pub w: String,
    pub l: String,
    // empty for a PCell that has no fingers (cmim), and then left out of the list
    #[serde(skip_serializing_if = "String::is_empty")]
    pub ng: String,
}

// in the PCell's own coordinates
#[derive(Debug, Clone)]
pub struct DeviceGeometry {
    pub cell: String,
    pub activ: Rect,
    // left to right
    pub strips: Vec<Rect>,
    pub gates: Vec<Rect>,
    pub contacts: Vec<Rect>,
    pub shapes: Vec<(Layer, Rect)>,
    pub bbox: Rect,
}

pub fn cell_name(design: &Design, device: &Device) -> String {
    format!("{}_{}", design.output_pair.cell, device.name.to_ascii_lowercase())
}

pub(crate) fn um_string(value: f64) -> String {
    let text = format!("{value:.3}");
    format!("{}u", text.trim_end_matches('0').trim_end_matches('.'))
}

// the drawn fingers of a device of the pair and its gates, dummies at both ends included
pub fn drawn_gates(device: &Device) -> Result<(Fingers, u32)> {
    let fingers = device.drawn().map_err(anyhow::Error::msg)?;
    Ok((fingers, fingers.count + 2 * device.dummies))
}

// the PCell takes the total width of every gate, dummies included
pub fn requests(design: &Design) -> Result<Vec<DeviceRequest>> {
    let pair = &design.output_pair;
    [&pair.nmos, &pair.pmos]
        .into_iter()
        .map(|device| {
            let (fingers, gates) = drawn_gates(device)?;
            Ok(DeviceRequest {
                cell: cell_name(design, device),
                pcell: device.kit_device().pcell.to_string(),
                w: um_string(fingers.width_um * gates as f64),
                l: um_string(device.length_um),
                ng: gates.to_string(),
            })
        })
        .collect()
}

pub fn kit_klayout_path() -> PathBuf {
    crate::design::kit_root().join("libs.tech/klayout")
}

pub fn draw(design: &Design, script: &Path, work: &Path) -> Result<PathBuf> {
    draw_requests(&requests(design)?, script, work, "devices")
}

// the PCells of the requests into work/STEM.gds, one klayout run
pub fn draw_requests(requests: &[DeviceRequest], script: &Path, work: &Path, stem: &str) -> Result<PathBuf> {
    std::fs::create_dir_all(work)?;
    let list = work.join(format!("{stem}.json"));
    let gds = work.join(format!("{stem}.gds"));
    std::fs::write(&list, serde_json::to_string_pretty(requests)?)?;
    let _ = std::fs::remove_file(&gds);

    let klayout_path = kit_klayout_path();
    if !klayout_path.is_dir() {
        bail!("the kit's KLayout folder {} is missing", klayout_path.display());
    }
    // the kit's PCell library writes preprocessed modules under the temporary folder by fixed
    // names, so two klayout runs at once must not share it
    let scratch = work.join(format!("{stem}.tmp"));
    std::fs::create_dir_all(&scratch)?;
    let output = Command::new("klayout")
        .arg("-zz")
        .arg("-r")
        .arg(script)
        .arg("-rd")
        .arg(format!("devices={}", list.display()))
        .arg("-rd")
        .arg(format!("out={}", gds.display()))
        .env("KLAYOUT_PATH", &klayout_path)
        .env("TMPDIR", &scratch)
        .output()
        .context("running klayout (is it on PATH?)")?;
    let _ = std::fs::remove_dir_all(&scratch);
    if !output.status.success() || !gds.is_file() {
        bail!(
            "klayout failed on {}:\n{}{}",
            script.display(),
            String::from_utf8_lossy(&output.stdout),
            String::from_utf8_lossy(&output.stderr)
        );
    }
    Ok(gds)
}

pub fn boundary_rect(element: &GdsElement) -> Option<Result<(Layer, Rect)>> {
    let GdsElement::GdsBoundary(b) = element else {
        return None;
    };
    let layer = Layer::new(b.layer, b.datatype);
    let xs: Vec<i64> = b.xy.iter().map(|p| p.x as i64).collect();
    let ys: Vec<i64> = b.xy.iter().map(|p| p.y as i64).collect();
    let rect = Rect::new(
        *xs.iter().min()?,
        *ys.iter().min()?,
        *xs.iter().max()?,
        *ys.iter().max()?,
    );
    // a rectangle has every vertex on its bounding box corners
    let square = b.xy.iter().all(|p| {
        (p.x as i64 == rect.x0 || p.x as i64 == rect.x1)
            && (p.y as i64 == rect.y0 || p.y as i64 == rect.y1)
    });
    let count = b.xy.len();
    if !square || !(count == 4 || count == 5) {
        return Some(Err(anyhow::anyhow!(
            "a shape on {}/{} is not a rectangle",
            b.layer,
            b.datatype
        )));
    }
    Some(Ok((layer, rect)))
}

pub fn struct_rects(gds_struct: &GdsStruct) -> Result<Vec<(Layer, Rect)>> {
    gds_struct.elems.iter().filter_map(boundary_rect).collect()
}

// the rectangles of a flat cell that klayout drew from a PCell
pub fn flat_shapes(library: &GdsLibrary, cell: &str) -> Result<Vec<(Layer, Rect)>> {
    let found = library
        .structs
        .iter()
        .find(|s| s.name == cell)
        .with_context(|| format!("device library has no cell {cell}"))?;
    if found
        .elems
        .iter()
        .any(|e| matches!(e, GdsElement::GdsStructRef(_) | GdsElement::GdsArrayRef(_)))
    {
        bail!("{cell}: the device cell must be flat");
    }
    struct_rects(found).with_context(|| format!("reading {cell}"))
}

pub fn read(library: &GdsLibrary, cell: &str, gates: usize) -> Result<DeviceGeometry> {
    let shapes = flat_shapes(library, cell)?;
    let on = |layer: Layer| -> Vec<Rect> {
        let mut rects: Vec<Rect> = shapes.iter().filter(|s| s.0 == layer).map(|s| s.1).collect();
        rects.sort_by_key(|r| (r.x0, r.y0));
        rects
    };
    let activ = on(ACTIV)
        .into_iter()
        .max_by_key(|r| r.width() * r.height())
        .with_context(|| format!("{cell}: no Activ"))?;
    let gate_rects: Vec<Rect> = on(GATPOLY)
        .into_iter()
        .filter(|g| g.y0 < activ.y0 && g.y1 > activ.y1)
        .collect();
    let strips: Vec<Rect> = on(METAL1)
        .into_iter()
        .filter(|m| m.y0 <= activ.y0 && m.y1 >= activ.y1)
        .collect();
    if gate_rects.len() != gates || strips.len() != gates + 1 {
        bail!(
            "{cell}: expected {gates} gates and {} source or drain strips, found {} and {}",
            gates + 1,
            gate_rects.len(),
            strips.len()
        );
    }
    let bbox = shapes
        .iter()
        .map(|s| s.1)
        .reduce(|a, b| a.union(&b))
        .context("empty device")?;
    Ok(DeviceGeometry {
        cell: cell.to_string(),
        activ,
        strips,
        gates: gate_rects,
        contacts: on(CONT),
        shapes,
        bbox,
    })
}

#[cfg(test)]
mod tests {
    use gds21::{GdsBoundary, GdsPoint};

    use super::*;

    fn boundary(layer: Layer, r: Rect) -> GdsElement {
        super::super::gds::boundary(layer, &r).unwrap()
    }

    // two fingers: strips at 0, 830 and 1660 nm, gates between them
    fn two_fingers() -> GdsLibrary {
        let mut device = GdsStruct::new("dev");
        device.elems.push(boundary(ACTIV, Rect::new(0, 0, 1960, 10_000)));
        for x in [70, 900, 1730] {
            device.elems.push(boundary(METAL1, Rect::new(x, 0, x + 160, 10_000)));
            device.elems.push(boundary(CONT, Rect::new(x, 70, x + 160, 230)));
        }
        for x in [340, 1170] {
            device.elems.push(boundary(GATPOLY, Rect::new(x, -180, x + 450, 10_180)));
        }
        let mut library = GdsLibrary::new("devices");
        library.structs.push(device);
        library
    }

    #[test]
    fn reads_strips_and_gates() {
        let geometry = read(&two_fingers(), "dev", 2).unwrap();
        assert_eq!(geometry.strips.len(), 3);
        assert_eq!(geometry.gates[1].x0, 1170);
        assert_eq!(geometry.contacts.len(), 3);
    }

    #[test]
    fn missing_cell_fails() {
        let error = read(&two_fingers(), "other", 2).unwrap_err().to_string();
        assert!(error.contains("no cell other"), "{error}");
    }

    #[test]
    fn wrong_finger_count_fails() {
        let error = read(&two_fingers(), "dev", 4).unwrap_err().to_string();
        assert!(error.contains("expected 4 gates"), "{error}");
    }

    #[test]
    fn non_rectangle_fails() {
        let mut library = two_fingers();
        library.structs[0].elems.push(GdsElement::GdsBoundary(GdsBoundary {
            layer: 8,
            datatype: 0,
            xy: GdsPoint::vec(&[(0, 0), (100, 0), (50, 80), (0, 0)]),
            ..Default::default()
        }));
        assert!(read(&library, "dev", 2).is_err());
    }

    #[test]
    fn requests_count_the_dummies() {
        let design = Design::load(&Path::new(env!("CARGO_MANIFEST_DIR")).join("designs/line_driver.toml")).unwrap();
        let list = requests(&design).unwrap();
        assert_eq!((list[0].w.as_str(), list[0].ng.as_str(), list[0].l.as_str()), ("220u", "22", "0.45u"));
        assert_eq!((list[1].w.as_str(), list[1].ng.as_str(), list[1].pcell.as_str()), ("620u", "62", "pmosHV"));
    }

    #[test]
    fn width_that_does_not_split_is_refused() {
        let mut design = Design::load(&Path::new(env!("CARGO_MANIFEST_DIR")).join("designs/line_driver.toml")).unwrap();
        // 200.01 um in 20 fingers puts each finger off the 10 nm grid
        design.output_pair.nmos.width_um = 200.01;
        let error = requests(&design).unwrap_err().to_string();
        assert!(error.contains("MN: 200.01 um does not split into 20 fingers"), "{error}");
        design.output_pair.nmos.width_um = 200.2;
        let list = requests(&design).unwrap();
        assert_eq!((list[0].w.as_str(), list[0].ng.as_str()), ("220.22u", "22"));
    }
}
