use anyhow::{bail, Context, Result};
use gds21::GdsLibrary;

use super::devices::{flat_shapes, um_string, DeviceRequest};
use super::geom::*;

// the capacitor carries AC current only, a few mA at its peak; every cut, TopVia1
// as well, is held to the via rating of the description
pub const PEAK_CURRENT_MA: f64 = 3.0;

// Via3 and Via4 (V3.a, V3.b, V3.b1)
const VIA_SIZE: Nm = 190;
const VIA_SPACE: Nm = 220;
const VIA_ARRAY_SPACE: Nm = 290;
// wider than M4.c1 and V4.c1 ask on every side, so that no corner needs an endcap
const VIA_ENCLOSURE: Nm = 100;

// TopVia1 (TV1.a to TV1.d)
const TOP_VIA_SIZE: Nm = 420;
const TOP_VIA_SPACE: Nm = 420;
const TOP_VIA_IN_TOP_METAL: Nm = 420;

// the island is kept at the wide-metal space (M5.f) from the bottom plate,
// although its run along the plate is too short to need more than M5.e
const ISLAND_GAP: Nm = 600;
const STRAP_INTO_PLATE: Nm = 1000;

// in the PCell's own coordinates
#[derive(Debug, Clone)]
pub struct CapGeometry {
    pub cell: String,
    pub bottom_plate: Rect,
    pub top_plate: Rect,
    pub mim: Rect,
    pub bbox: Rect,
}

#[derive(Debug, Clone)]
pub struct DrawnCap {
    pub shapes: Vec<(Layer, Rect)>,
    pub top_pad: Rect,
    pub bottom_pad: Rect,
    pub bbox: Rect,
}

pub fn request(cell: &str, side_um: f64) -> DeviceRequest {
    DeviceRequest {
        cell: cell.to_string(),
        pcell: "cmim".to_string(),
        w: um_string(side_um),
        l: um_string(side_um),
        ng: String::new(),
    }
}

pub fn read(library: &GdsLibrary, cell: &str) -> Result<CapGeometry> {
    let shapes = flat_shapes(library, cell)?;
    let largest = |layer: Layer, what: &str| -> Result<Rect> {
        shapes
            .iter()
            .filter(|s| s.0 == layer)
            .map(|s| s.1)
            .max_by_key(|r| r.width() * r.height())
            .with_context(|| format!("{cell}: no {what}"))
    };
    let bottom_plate = largest(METAL5, "Metal5 bottom plate")?;
    let top_plate = largest(TOP_METAL1, "TopMetal1 top plate")?;
    let mim = largest(MIM, "MIM")?;
    if !bottom_plate.contains_rect(&mim) || !mim.overlaps(&top_plate) {
        bail!("{cell}: the plates do not cover the MIM");
    }
    let bbox = shapes.iter().map(|s| s.1).fold(bottom_plate, |a, b| a.union(&b));
    Ok(CapGeometry {
        cell: cell.to_string(),
        bottom_plate,
        top_plate,
        mim,
        bbox,
    })
}

pub fn cuts_for(current_ma: f64, per_cut_ma: f64) -> usize {
    (current_ma / per_cut_ma - 1e-9).ceil().max(1.0) as usize
}

// columns by rows, as square as the count allows
fn grid(count: usize) -> (usize, usize) {
    let columns = (count as f64).sqrt().ceil() as usize;
    (columns, count.div_ceil(columns))
}

fn array_span(count: usize, size: Nm, space: Nm) -> Nm {
    count as Nm * size + (count as Nm - 1) * space
}

fn cut_array(x0: Nm, y0: Nm, (columns, rows): (usize, usize), size: Nm, space: Nm) -> Vec<Rect> {
    let pitch = size + space;
    let mut cuts = Vec::new();
    for row in 0..rows as Nm {
        for column in 0..columns as Nm {
            let (x, y) = (x0 + column * pitch, y0 + row * pitch);
            cuts.push(Rect::new(x, y, x + size, y + size));
        }
    }
    cuts
}

// Via4 and Via3 stacked in one square of Metal4 and Metal3, the square being the pad
fn via_stack(x0: Nm, y0: Nm, via_ma: f64, shapes: &mut Vec<(Layer, Rect)>) -> Rect {
    let grid = grid(cuts_for(PEAK_CURRENT_MA, via_ma));
    let space = if grid.0 > 3 && grid.1 > 3 { VIA_ARRAY_SPACE } else { VIA_SPACE };
    let width = array_span(grid.0, VIA_SIZE, space) + 2 * VIA_ENCLOSURE;
    let height = array_span(grid.1, VIA_SIZE, space) + 2 * VIA_ENCLOSURE;
    let pad = Rect::new(x0, y0, x0 + width, y0 + height);
    for cut in cut_array(x0 + VIA_ENCLOSURE, y0 + VIA_ENCLOSURE, grid, VIA_SIZE, space) {
        shapes.push((VIA4, cut));
        shapes.push((VIA3, cut));
    }
    shapes.push((METAL4, pad));
    shapes.push((METAL3, pad));
    pad
}

fn stack_size(via_ma: f64) -> (Nm, Nm) {
    let mut scratch = Vec::new();
    let pad = via_stack(0, 0, via_ma, &mut scratch);
    (pad.width(), pad.height())
}

// the top plate leaves by a TopMetal1 strap at its lower right corner and the
// bottom plate by a Metal5 tab at its lower left, both down to pads on one line
pub fn draw(geometry: &CapGeometry, via_ma: f64) -> DrawnCap {
    let top_grid = grid(cuts_for(PEAK_CURRENT_MA, via_ma));
    let landing_width = array_span(top_grid.0, TOP_VIA_SIZE, TOP_VIA_SPACE) + 2 * TOP_VIA_IN_TOP_METAL;
    let landing_height = array_span(top_grid.1, TOP_VIA_SIZE, TOP_VIA_SPACE) + 2 * TOP_VIA_IN_TOP_METAL;
    let (stack_width, stack_height) = stack_size(via_ma);
    let bottom = geometry.bottom_plate.y0 - ISLAND_GAP - landing_height.max(stack_height);
    let mut shapes = Vec::new();

    // top plate
    let top = &geometry.top_plate;
    let island = Rect::new(top.x1 - landing_width, bottom, top.x1, bottom + landing_height.max(stack_height));
    shapes.push((TOP_METAL1, Rect::new(island.x0, bottom, island.x1, top.y0 + STRAP_INTO_PLATE)));
    shapes.push((METAL5, island));
    for cut in cut_array(
        island.x0 + TOP_VIA_IN_TOP_METAL,
        bottom + TOP_VIA_IN_TOP_METAL,
        top_grid,
        TOP_VIA_SIZE,
        TOP_VIA_SPACE,
    ) {
        shapes.push((TOP_VIA1, cut));
    }
    let top_pad = via_stack(island.center_x() - stack_width / 2, bottom, via_ma, &mut shapes);

    // bottom plate
    let plate = &geometry.bottom_plate;
    shapes.push((METAL5, Rect::new(plate.x0, bottom, plate.x0 + stack_width, plate.y0)));
    let bottom_pad = via_stack(plate.x0, bottom, via_ma, &mut shapes);

    let bbox = shapes.iter().map(|s| s.1).fold(geometry.bbox, |a, b| a.union(&b));
    DrawnCap {
        shapes,
        top_pad,
        bottom_pad,
        bbox,
    }
}

#[cfg(test)]
mod tests {
    use std::path::Path;

    use gds21::{GdsElement, GdsStruct};

    use super::super::gds;
    use super::*;
    use crate::design::Design;

    fn boundary(layer: Layer, r: Rect) -> GdsElement {
        gds::boundary(layer, &r).unwrap()
    }

    // as the kit draws a 23.945 um cmim, less its Vmim cuts
    fn plates() -> Vec<(Layer, Rect)> {
        vec![
            (MIM, Rect::new(0, 0, 23_945, 23_945)),
            (METAL5, Rect::new(-600, -600, 24_545, 24_545)),
            (TOP_METAL1, Rect::new(0, 0, 23_940, 23_940)),
            (VMIM, Rect::new(11_760, 420, 12_180, 840)),
        ]
    }

    fn library(shapes: &[(Layer, Rect)]) -> GdsLibrary {
        let mut cap = GdsStruct::new("cap");
        for (layer, rect) in shapes {
            cap.elems.push(boundary(*layer, *rect));
        }
        let mut library = GdsLibrary::new("caps");
        library.structs.push(cap);
        library
    }

    fn geometry() -> CapGeometry {
        read(&library(&plates()), "cap").unwrap()
    }

    fn on(drawn: &DrawnCap, layer: Layer) -> Vec<Rect> {
        drawn.shapes.iter().filter(|s| s.0 == layer).map(|s| s.1).collect()
    }

    #[test]
    fn reads_plates() {
        let geometry = geometry();
        assert_eq!(geometry.bottom_plate, Rect::new(-600, -600, 24_545, 24_545));
        assert_eq!(geometry.top_plate.x1, 23_940);
        assert_eq!(geometry.mim.width(), 23_945);
        assert_eq!(geometry.bbox, geometry.bottom_plate);
    }

    #[test]
    fn missing_cell_fails() {
        let error = read(&library(&plates()), "other").unwrap_err().to_string();
        assert!(error.contains("no cell other"), "{error}");
    }

    #[test]
    fn missing_plate_fails() {
        let mut shapes = plates();
        shapes.retain(|s| s.0 != TOP_METAL1);
        let error = read(&library(&shapes), "cap").unwrap_err().to_string();
        assert!(error.contains("no TopMetal1 top plate"), "{error}");

        let mut shapes = plates();
        shapes.retain(|s| s.0 != METAL5);
        let error = read(&library(&shapes), "cap").unwrap_err().to_string();
        assert!(error.contains("no Metal5 bottom plate"), "{error}");
    }

    fn via_ma() -> f64 {
        Design::load(&Path::new(env!("CARGO_MANIFEST_DIR")).join("designs/line_driver.toml"))
            .unwrap()
            .current_density
            .via_ma
    }

    #[test]
    fn request_has_no_fingers() {
        let text = serde_json::to_string(&request("cc1", 23.945)).unwrap();
        assert_eq!(text, r#"{"cell":"cc1","pcell":"cmim","w":"23.945u","l":"23.945u"}"#);
    }

    #[test]
    fn pads_sit_apart_on_the_bottom_edge() {
        let geometry = geometry();
        let drawn = draw(&geometry, via_ma());
        let (top, bottom) = (drawn.top_pad, drawn.bottom_pad);
        for pad in [top, bottom] {
            assert!(pad.width() >= 500 && pad.height() >= 1000, "{pad:?}");
            assert_eq!(pad.y0, drawn.bbox.y0);
            assert!(pad.y1 < geometry.bottom_plate.y0);
        }
        assert!(bottom.x1 + 1500 <= top.x0, "{bottom:?} {top:?}");
        assert_eq!(on(&drawn, METAL3), vec![top, bottom]);
        assert!(drawn.bbox.contains_rect(&geometry.bbox));
    }

    #[test]
    fn strap_and_tab_reach_their_plates() {
        let geometry = geometry();
        let drawn = draw(&geometry, via_ma());
        let strap = on(&drawn, TOP_METAL1)[0];
        assert!(strap.overlaps(&geometry.top_plate) && strap.contains_rect(&drawn.top_pad));
        let metal5 = on(&drawn, METAL5);
        let (island, tab) = (metal5[0], metal5[1]);
        assert!(tab.touches(&geometry.bottom_plate) && tab.contains_rect(&drawn.bottom_pad));
        assert!(island.contains_rect(&drawn.top_pad));
        assert_eq!(geometry.bottom_plate.y0 - island.y1, ISLAND_GAP);
        assert!(island.x1 < tab.x0 || tab.x1 < island.x0);
    }

    #[test]
    fn cuts_carry_three_milliamperes() {
        assert_eq!(via_ma(), 0.4);
        assert_eq!(cuts_for(3.0, 0.4), 8);
        assert_eq!(cuts_for(0.8, 0.4), 2);
        assert_eq!(grid(8), (3, 3));

        let drawn = draw(&geometry(), via_ma());
        for (layer, below, above, enclosure) in [
            (VIA3, METAL3, METAL4, VIA_ENCLOSURE),
            (VIA4, METAL4, METAL5, VIA_ENCLOSURE),
            (TOP_VIA1, METAL5, TOP_METAL1, 100),
        ] {
            let cuts = on(&drawn, layer);
            assert_eq!(cuts.len(), if layer == TOP_VIA1 { 9 } else { 18 }, "{layer:?}");
            for cut in cuts {
                for metal in [below, above] {
                    let grown = cut.grow(enclosure);
                    assert!(on(&drawn, metal).iter().any(|m| m.contains_rect(&grown)), "{layer:?} {cut:?}");
                }
            }
        }
        for cut in on(&drawn, TOP_VIA1) {
            assert!(on(&drawn, TOP_METAL1)[0].contains_rect(&cut.grow(TOP_VIA_IN_TOP_METAL)));
        }
    }
}
