use std::collections::BTreeMap;
use std::path::Path;

use anyhow::{bail, Context, Result};
use lef21::{
    LefDecimal, LefForeign, LefGeometry, LefLayerGeometries, LefLibrary, LefMacro, LefMacroClass,
    LefPin, LefPinDirection, LefPinUse, LefPoint, LefPort, LefShape,
};

use crate::layout::geom::{layer_name, Cell, Layer, Nm, Rect, METALS};

fn decimal(value: Nm) -> LefDecimal {
    LefDecimal::new(value, 3).normalize()
}

fn rect_shape(r: &Rect) -> LefGeometry {
    LefGeometry::Shape(LefShape::Rect(
        LefPoint::new(decimal(r.x0), decimal(r.y0)),
        LefPoint::new(decimal(r.x1), decimal(r.y1)),
    ))
}

fn geometries(layer: Layer, rects: &[Rect]) -> LefLayerGeometries {
    LefLayerGeometries {
        layer_name: layer_name(layer).expect("metal layer").to_string(),
        geometries: rects.iter().map(rect_shape).collect(),
        ..Default::default()
    }
}

fn pin_kind(name: &str) -> (LefPinDirection, LefPinUse) {
    match name {
        "vdd" => (LefPinDirection::Inout, LefPinUse::Power),
        "vss" => (LefPinDirection::Inout, LefPinUse::Ground),
        "vout" => (LefPinDirection::Output { tristate: false }, LefPinUse::Analog),
        _ => (LefPinDirection::Input, LefPinUse::Analog),
    }
}

// every metal shape that is not a labelled pin becomes an obstruction
pub fn abstract_of(flat: &Cell, ports: &[&str]) -> Result<LefMacro> {
    let bbox = flat.bbox().context("empty layout")?;
    if bbox.x0 != 0 || bbox.y0 != 0 {
        bail!("{}: the layout must start at the origin", flat.name);
    }
    let mut pins: BTreeMap<String, BTreeMap<Layer, Vec<Rect>>> = BTreeMap::new();
    for label in &flat.labels {
        let metal = label.layer.drawing();
        if layer_name(metal).is_none() || label.layer.datatype != 25 {
            continue;
        }
        let found: Vec<Rect> = flat
            .shapes
            .iter()
            .filter(|s| s.layer == metal.pin() && s.rect.contains(label.x, label.y))
            .map(|s| s.rect)
            .collect();
        if found.is_empty() {
            bail!("label {} has no pin shape under it", label.text);
        }
        pins.entry(label.text.clone())
            .or_default()
            .entry(metal)
            .or_default()
            .extend(found);
    }
    for port in ports {
        if !pins.contains_key(*port) {
            bail!("port {port} has no labelled pin shape");
        }
    }
    if let Some(extra) = pins.keys().find(|name| !ports.contains(&name.as_str())) {
        bail!("label {extra} is not a port");
    }

    let mut lef_pins = Vec::new();
    for port in ports {
        let (direction, use_) = pin_kind(port);
        let layers = pins[*port]
            .iter()
            .map(|(layer, rects)| geometries(*layer, rects))
            .collect();
        lef_pins.push(LefPin {
            name: port.to_string(),
            direction: Some(direction),
            use_: Some(use_),
            ports: vec![LefPort {
                class: None,
                layers,
            }],
            ..Default::default()
        });
    }

    let pin_rects: Vec<(Layer, Rect)> = pins
        .values()
        .flat_map(|by_layer| by_layer.iter().flat_map(|(l, rs)| rs.iter().map(|r| (*l, *r))))
        .collect();
    let mut obs = Vec::new();
    for metal in METALS {
        let rects: Vec<Rect> = flat
            .shapes
            .iter()
            .filter(|s| s.layer == metal)
            .map(|s| s.rect)
            .filter(|r| !pin_rects.iter().any(|(l, p)| *l == metal && p.contains_rect(r)))
            .collect();
        if !rects.is_empty() {
            obs.push(geometries(metal, &rects));
        }
    }

    Ok(LefMacro {
        name: flat.name.clone(),
        class: Some(LefMacroClass::Block { tp: None }),
        foreign: Some(LefForeign {
            cell_name: flat.name.clone(),
            pt: Some(LefPoint::new(decimal(0), decimal(0))),
            orient: None,
        }),
        origin: Some(LefPoint::new(decimal(0), decimal(0))),
        size: Some((decimal(bbox.x1), decimal(bbox.y1))),
        pins: lef_pins,
        obs,
        ..Default::default()
    })
}

pub fn write(flat: &Cell, ports: &[&str], path: &Path) -> Result<()> {
    let mut library = LefLibrary::new();
    library.macros.push(abstract_of(flat, ports)?);
    let text = library
        .to_string()
        .map_err(|e| anyhow::anyhow!("formatting the LEF: {e:?}"))?;
    if let Some(parent) = path.parent() {
        std::fs::create_dir_all(parent)?;
    }
    std::fs::write(path, text).with_context(|| format!("writing {}", path.display()))
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::layout::geom::{Label, METAL1, METAL2};

    fn cell() -> Cell {
        let mut cell = Cell {
            name: "tiny".into(),
            ..Cell::default()
        };
        cell.add(METAL2, Rect::new(0, 0, 1000, 400), "");
        cell.add(METAL2.pin(), Rect::new(0, 0, 1000, 400), "");
        cell.add(METAL1, Rect::new(0, 600, 500, 900), "");
        cell.labels.push(Label {
            layer: METAL2.text(),
            text: "a".into(),
            x: 500,
            y: 200,
        });
        cell
    }

    #[test]
    fn pins_and_obstructions() {
        let text = {
            let mut library = LefLibrary::new();
            library.macros.push(abstract_of(&cell(), &["a"]).unwrap());
            library.to_string().unwrap()
        };
        assert!(text.contains("PIN a"), "{text}");
        assert!(text.contains("CLASS BLOCK"), "{text}");
        assert!(text.contains("OBS"), "{text}");
        assert!(text.contains("SIZE 1 BY 0.9"), "{text}");
    }

    #[test]
    fn missing_port_fails() {
        assert!(abstract_of(&cell(), &["a", "b"]).is_err());
    }

    #[test]
    fn label_without_pin_shape_fails() {
        let mut cell = cell();
        cell.shapes.retain(|s| s.layer != METAL2.pin());
        assert!(abstract_of(&cell, &["a"]).is_err());
    }

    #[test]
    fn label_that_is_no_port_fails() {
        assert!(abstract_of(&cell(), &[]).is_err());
    }
}
