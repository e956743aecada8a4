use std::path::Path;

use anyhow::{bail, Context, Result};
use gds21::{
    GdsBoundary, GdsDateTime, GdsElement, GdsLibrary, GdsPoint, GdsStrans, GdsStruct, GdsStructRef,
    GdsTextElem, GdsUnits,
};

use super::devices::struct_rects;
use super::geom::{Cell, Instance, Label, Layer, Nm, Rect, Shape, Transform};

fn point(x: Nm, y: Nm) -> Result<GdsPoint> {
    Ok(GdsPoint::new(i32::try_from(x)?, i32::try_from(y)?))
}

pub(crate) fn boundary(layer: Layer, r: &Rect) -> Result<GdsElement> {
    Ok(GdsElement::GdsBoundary(GdsBoundary {
        layer: layer.number,
        datatype: layer.datatype,
        xy: vec![
            point(r.x0, r.y0)?,
            point(r.x1, r.y0)?,
            point(r.x1, r.y1)?,
            point(r.x0, r.y1)?,
            point(r.x0, r.y0)?,
        ],
        ..Default::default()
    }))
}

// device cells are copied from the PCell library unchanged
pub fn write(cell: &Cell, devices: &GdsLibrary, path: &Path) -> Result<()> {
    let mut library = GdsLibrary::new(cell.name.clone());
    library.units = GdsUnits::new(1e-3, 1e-9);
    if (devices.units.db_unit() - 1e-9).abs() > 1e-15 {
        bail!("the device library is not in 1 nm units");
    }
    for instance in &cell.instances {
        if library.structs.iter().any(|s| s.name == instance.cell) {
            continue;
        }
        let found = devices
            .structs
            .iter()
            .find(|s| s.name == instance.cell)
            .with_context(|| format!("device library has no cell {}", instance.cell))?;
        library.structs.push(found.clone());
    }

    let mut top = GdsStruct::new(cell.name.clone());
    for shape in &cell.shapes {
        top.elems.push(boundary(shape.layer, &shape.rect)?);
    }
    for label in &cell.labels {
        top.elems.push(GdsElement::GdsTextElem(GdsTextElem {
            string: label.text.clone(),
            layer: label.layer.number,
            texttype: label.layer.datatype,
            xy: point(label.x, label.y)?,
            ..Default::default()
        }));
    }
    for instance in &cell.instances {
        let t = instance.transform;
        top.elems.push(GdsElement::GdsStructRef(GdsStructRef {
            name: instance.cell.clone(),
            xy: point(t.dx, t.dy)?,
            strans: t.mirror.then(|| GdsStrans {
                reflected: true,
                ..Default::default()
            }),
            ..Default::default()
        }));
    }
    library.structs.push(top);
    library.set_all_dates(GdsDateTime::default());
    if let Some(parent) = path.parent() {
        std::fs::create_dir_all(parent)?;
    }
    library
        .save(path)
        .map_err(|e| anyhow::anyhow!("writing {}: {e:?}", path.display()))
}

pub fn read_flat(path: &Path, top: &str) -> Result<Cell> {
    let library = GdsLibrary::open(path).map_err(|e| anyhow::anyhow!("reading {}: {e:?}", path.display()))?;
    let mut cell = Cell {
        name: top.to_string(),
        ..Cell::default()
    };
    flatten(&library, top, Transform::identity(), &mut cell, 0)?;
    Ok(cell)
}

fn flatten(library: &GdsLibrary, name: &str, transform: Transform, cell: &mut Cell, depth: usize) -> Result<()> {
    if depth > 16 {
        bail!("cell hierarchy under {name} is too deep");
    }
    let found = library
        .structs
        .iter()
        .find(|s| s.name == name)
        .with_context(|| format!("no cell {name}"))?;
    for (layer, rect) in struct_rects(found)? {
        cell.shapes.push(Shape {
            layer,
            rect: transform.rect(&rect),
            tag: if depth == 0 { String::new() } else { name.to_string() },
        });
    }
    for element in &found.elems {
        match element {
            GdsElement::GdsTextElem(text) if depth == 0 => {
                let (x, y) = transform.point(text.xy.x as Nm, text.xy.y as Nm);
                cell.labels.push(Label {
                    layer: Layer::new(text.layer, text.texttype),
                    text: text.string.clone(),
                    x,
                    y,
                });
            }
            GdsElement::GdsStructRef(sref) => {
                let strans = sref.strans.clone().unwrap_or_default();
                if strans.angle.unwrap_or(0.0) != 0.0 || strans.mag.unwrap_or(1.0) != 1.0 {
                    bail!("{}: rotated or scaled instances are not read", sref.name);
                }
                let inner = Transform {
                    dx: sref.xy.x as Nm,
                    dy: sref.xy.y as Nm,
                    mirror: strans.reflected,
                };
                if depth == 0 {
                    cell.instances.push(Instance {
                        cell: sref.name.clone(),
                        transform: inner,
                    });
                }
                flatten(library, &sref.name, transform.then(&inner), cell, depth + 1)?;
            }
            GdsElement::GdsArrayRef(aref) => bail!("{}: array instances are not read", aref.name),
            _ => {}
        }
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn garbled_file_fails() {
        let folder = tempfile::tempdir().unwrap();
        let path = folder.path().join("garbled.gds");
        std::fs::write(&path, b"\x00\x06\x00\x02\x00\x03not a stream").unwrap();
        assert!(read_flat(&path, "top").is_err());
    }

    #[test]
    fn missing_top_cell_fails() {
        let folder = tempfile::tempdir().unwrap();
        let path = folder.path().join("empty.gds");
        let cell = Cell {
            name: "top".into(),
            ..Cell::default()
        };
        write(&cell, &GdsLibrary::new("devices"), &path).unwrap();
        read_flat(&path, "top").unwrap();
        let error = read_flat(&path, "other").unwrap_err().to_string();
        assert!(error.contains("no cell other"), "{error}");
    }

    #[test]
    fn mirrored_instance_reads_back_mirrored() {
        let folder = tempfile::tempdir().unwrap();
        let path = folder.path().join("mirror.gds");
        let mut devices = GdsLibrary::new("devices");
        let mut device = GdsStruct::new("dev");
        device.elems.push(boundary(Layer::new(8, 0), &Rect::new(0, 10, 20, 50)).unwrap());
        devices.structs.push(device);
        let cell = Cell {
            name: "top".into(),
            instances: vec![Instance {
                cell: "dev".into(),
                transform: Transform { dx: 100, dy: 1000, mirror: true },
            }],
            ..Cell::default()
        };
        write(&cell, &devices, &path).unwrap();
        let flat = read_flat(&path, "top").unwrap();
        assert_eq!(flat.shapes[0].rect, Rect::new(100, 950, 120, 990));
    }
}
