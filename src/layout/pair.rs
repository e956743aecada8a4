use anyhow::{bail, Result};

use super::devices::{cell_name, drawn_gates, DeviceGeometry};
use super::geom::*;
use crate::density;
use crate::design::{CurrentDensity, Design, Device, GuardRing, MetalLayer};
use crate::fingers::Fingers;

// cuts
pub(crate) const CONT_SIZE: Nm = 160;
pub(crate) const VIA_SIZE: Nm = 190;
const VIA_PITCH: Nm = 410;
// vias in a wide array keep V1.b1 and V2.b1 (0.29 um apart)
const ARRAY_VIA_PITCH: Nm = 480;
pub(crate) const RING_CONT_PITCH: Nm = 400;

// metal over the PCell's source and drain strips
const STRIP_METAL1: Nm = 260;
const STRIPE: Nm = 500;
const STRIPE_END: Nm = 50;
const VIA_INSET: Nm = 100;

// rail side, below the device in the half's own frame
const BAR_TOP: Nm = -250;
const BAR_BOTTOM: Nm = -750;
const DUMMY_POLY_BOTTOM: Nm = -530;
const DUMMY_CONT_TOP: Nm = -300;

// gate side, above the device
const GATE_BAR: (Nm, Nm) = (150, 680);
const GATE_CONT_BOTTOM: Nm = 350;
const GATE_STRAP: (Nm, Nm) = (300, 560);
const EXIT_VIA_RIGHT: Nm = -260;
const EXIT_LINE: (Nm, Nm) = (280, 580);
const STRAP_LEFT: Nm = -500;

// rings and buses
const RING_GAP: Nm = 1200;
pub(crate) const RING_WIDTH: Nm = 500;
pub(crate) const PSD_OVER_ACTIV: Nm = 30;
pub(crate) const NWELL_OVER_RING: Nm = 500;
const OUTPUT_GAP: Nm = 2000;
const BUS_OVERLAP: Nm = 300;
const PIN_LENGTH: Nm = 1000;

pub struct Pair {
    pub cell: Cell,
    pub line_width: Nm,
    pub report: Vec<String>,
}

#[derive(Clone, Copy, PartialEq, Eq, Debug)]
pub enum StripRole {
    // outer strip of a dummy, on the rail
    Dummy,
    Source,
    Drain,
}

pub fn strip_role(index: u32, device: &Device) -> StripRole {
    let gates = device.gates();
    let d = device.dummies;
    if index < d || index > gates - d {
        StripRole::Dummy
    } else if (index - d) % 2 == 0 {
        StripRole::Source
    } else {
        StripRole::Drain
    }
}

pub fn gate_is_dummy(index: u32, device: &Device) -> bool {
    index < device.dummies || index >= device.gates() - device.dummies
}

#[derive(Clone, Copy, Debug)]
pub struct StripCuts {
    pub vias: usize,
    pub contacts: usize,
}

// the busiest strip lies between two fingers
pub fn strip_current_ma(current_ma: f64, fingers: u32) -> f64 {
    2.0 * current_ma / fingers as f64
}

pub fn check_strips(
    density: &CurrentDensity,
    device: &str,
    layers: &[MetalLayer],
    stripe_um: f64,
    current_ma: f64,
    strips: &[StripCuts],
) -> Result<String, String> {
    let least_vias = strips.iter().map(|s| s.vias).min().ok_or(format!("{device}: no strips"))?;
    let least_contacts = strips.iter().map(|s| s.contacts).min().unwrap_or(0);
    let problems: Vec<String> = [
        density::check_line(density, &format!("{device} strip"), layers, stripe_um, current_ma),
        density::check_cuts(&format!("{device} strip vias"), least_vias, density.via_ma, current_ma),
        density::check_cuts(&format!("{device} strip contacts"), least_contacts, density.contact_ma, current_ma),
    ]
    .into_iter()
    .filter_map(|r| r.err())
    .collect();
    if !problems.is_empty() {
        return Err(problems.join("; "));
    }
    Ok(format!(
        "{device}: {current_ma:.3} mA a strip with margin, {least_vias} vias and {least_contacts} contacts a strip at least"
    ))
}

fn metal_layer(layer: MetalLayer) -> Layer {
    match layer {
        MetalLayer::Metal1 => METAL1,
        MetalLayer::Metal2 => METAL2,
        MetalLayer::Metal3 => METAL3,
        other => panic!("{other} is not drawn by the pair writer"),
    }
}

pub(crate) fn spread(low: Nm, high: Nm, size: Nm, pitch: Nm) -> Vec<Nm> {
    let span = high - low - size;
    if span < 0 {
        return Vec::new();
    }
    let count = span / pitch + 1;
    // centred, on the kit's 5 nm grid
    let start = low + ((span - (count - 1) * pitch) / 2).div_euclid(5) * 5;
    (0..count).map(|i| start + i * pitch).collect()
}

fn ring_inner(geometry: &DeviceGeometry) -> Rect {
    geometry.activ.grow(RING_GAP)
}

fn ring_outer(geometry: &DeviceGeometry) -> Rect {
    ring_inner(geometry).grow(RING_WIDTH)
}

fn extent(geometry: &DeviceGeometry, device: &Device) -> Rect {
    match device.guard_ring {
        GuardRing::Ntap => ring_outer(geometry).grow(NWELL_OVER_RING),
        GuardRing::Ptap => ring_outer(geometry),
    }
}

pub(crate) fn ring_sides(inner: &Rect, outer: &Rect) -> [Rect; 4] {
    [
        Rect::new(outer.x0, outer.y0, outer.x1, inner.y0),
        Rect::new(outer.x0, inner.y1, outer.x1, outer.y1),
        Rect::new(outer.x0, inner.y0, inner.x0, inner.y1),
        Rect::new(inner.x1, inner.y0, outer.x1, inner.y1),
    ]
}

// tap diffusion and Metal1 on four sides with a contact row along each, under pSD
// for a p+ ring or in an NWell for an n+ one
pub(crate) fn draw_ring(add: &mut dyn FnMut(Layer, Rect), inner: &Rect, kind: GuardRing) {
    let outer = inner.grow(RING_WIDTH);
    for side in ring_sides(inner, &outer) {
        add(ACTIV, side);
        add(METAL1, side);
    }
    match kind {
        GuardRing::Ptap => {
            for side in ring_sides(&inner.grow(-PSD_OVER_ACTIV), &outer.grow(PSD_OVER_ACTIV)) {
                add(PSD, side);
            }
        }
        GuardRing::Ntap => add(NWELL, outer.grow(NWELL_OVER_RING)),
    }
    let row_low = (outer.y0 + inner.y0) / 2 - CONT_SIZE / 2;
    let row_high = (outer.y1 + inner.y1) / 2 - CONT_SIZE / 2;
    for x in spread(outer.x0 + 170, outer.x1 - 170, CONT_SIZE, RING_CONT_PITCH) {
        for y in [row_low, row_high] {
            add(CONT, Rect::new(x, y, x + CONT_SIZE, y + CONT_SIZE));
        }
    }
    let column_left = (outer.x0 + inner.x0) / 2 - CONT_SIZE / 2;
    let column_right = (outer.x1 + inner.x1) / 2 - CONT_SIZE / 2;
    for y in spread(inner.y0 + 200, inner.y1 - 200, CONT_SIZE, RING_CONT_PITCH) {
        for x in [column_left, column_right] {
            add(CONT, Rect::new(x, y, x + CONT_SIZE, y + CONT_SIZE));
        }
    }
}

struct Half<'a> {
    device: &'a Device,
    fingers: Fingers,
    gates: u32,
    geometry: &'a DeviceGeometry,
    transform: Transform,
    density: &'a CurrentDensity,
    metal_layers: Vec<MetalLayer>,
    line_layers: Vec<Layer>,
    line_width: Nm,
    // peak output current with margin
    current_ma: f64,
    exit_left: Nm,
}

impl Half<'_> {
    fn add(&self, cell: &mut Cell, layer: Layer, rect: Rect, part: &str) {
        cell.add(
            layer,
            self.transform.rect(&rect),
            format!("{}:{part}", self.device.name),
        );
    }

    fn via_column(&self, cell: &mut Cell, cx: Nm, low: Nm, high: Nm, layers: &[Layer], part: &str) -> usize {
        let positions = spread(low, high, VIA_SIZE, VIA_PITCH);
        for &y in &positions {
            for &layer in layers {
                self.add(cell, layer, Rect::new(cx - VIA_SIZE / 2, y, cx + VIA_SIZE / 2, y + VIA_SIZE), part);
            }
        }
        positions.len()
    }

    fn build(&self, cell: &mut Cell, report: &mut Vec<String>) -> Result<()> {
        let g = self.geometry;
        let d = self.device;
        let a = g.activ;
        let gates = self.gates as usize;

        // metal over source and drain strips
        let stripe_cuts: Vec<Layer> = [VIA1, VIA2]
            .into_iter()
            .take(self.line_layers.len())
            .collect();
        let mut cuts = Vec::new();
        for (index, strip) in g.strips.iter().enumerate() {
            let role = strip_role(index as u32, d);
            let cx = strip.center_x();
            let low = match role {
                StripRole::Drain => a.y0,
                _ => a.y0 + BAR_BOTTOM,
            };
            self.add(cell, METAL1, Rect::new(cx - STRIP_METAL1 / 2, low, cx + STRIP_METAL1 / 2, a.y1), "strip");
            if role == StripRole::Dummy {
                continue;
            }
            let (bottom, top) = match role {
                StripRole::Drain => (a.y0 + STRIPE_END, a.y1 + OUTPUT_GAP + BUS_OVERLAP),
                _ => (a.y0 + BAR_TOP - BUS_OVERLAP * 2, a.y1 - STRIPE_END),
            };
            for &layer in &self.line_layers {
                self.add(cell, layer, Rect::new(cx - STRIPE / 2, bottom, cx + STRIPE / 2, top), "stripe");
            }
            let vias = self.via_column(cell, cx, a.y0 + VIA_INSET, a.y1 - VIA_INSET, &stripe_cuts, "stripe_via");
            let contacts = g.contacts.iter().filter(|c| strip.contains_rect(c)).count();
            cuts.push(StripCuts { vias, contacts });
        }
        let strip_current = strip_current_ma(self.current_ma, self.fingers.count);
        let line = check_strips(self.density, &d.name, &self.metal_layers, um(STRIPE), strip_current, &cuts)
            .map_err(|e| anyhow::anyhow!("current density: {e}"))?;
        report.push(line);

        // rail bar and dummy gates
        let first = g.strips[0].center_x() - STRIP_METAL1 / 2;
        let last = g.strips[gates].center_x() + STRIP_METAL1 / 2;
        self.add(cell, METAL1, Rect::new(first, a.y0 + BAR_BOTTOM, last, a.y0 + BAR_TOP), "rail_bar");
        for (index, gate) in g.gates.iter().enumerate() {
            if !gate_is_dummy(index as u32, d) {
                continue;
            }
            self.add(cell, GATPOLY, Rect::new(gate.x0, a.y0 + DUMMY_POLY_BOTTOM, gate.x1, gate.y0 + 80), "dummy_gate");
            let cx = gate.center_x();
            self.add(
                cell,
                CONT,
                Rect::new(cx - CONT_SIZE / 2, a.y0 + DUMMY_CONT_TOP - CONT_SIZE, cx + CONT_SIZE / 2, a.y0 + DUMMY_CONT_TOP),
                "dummy_gate",
            );
        }

        // gate bar, strap and exit
        let active: Vec<&Rect> = g
            .gates
            .iter()
            .enumerate()
            .filter(|(i, _)| !gate_is_dummy(*i as u32, d))
            .map(|(_, r)| r)
            .collect();
        let left_gate = active[0];
        let right_gate = active[active.len() - 1];
        self.add(cell, GATPOLY, Rect::new(left_gate.x0, a.y1 + GATE_BAR.0, right_gate.x1, a.y1 + GATE_BAR.1), "gate_bar");
        for gate in &active {
            let cx = gate.center_x();
            let y = a.y1 + GATE_CONT_BOTTOM;
            self.add(cell, CONT, Rect::new(cx - CONT_SIZE / 2, y, cx + CONT_SIZE / 2, y + CONT_SIZE), "gate_bar");
        }
        let strap_right = right_gate.center_x() + CONT_SIZE / 2 + 50;
        self.add(cell, METAL1, Rect::new(a.x0 + STRAP_LEFT, a.y1 + GATE_STRAP.0, strap_right, a.y1 + GATE_STRAP.1), "gate_strap");
        let via_y = a.y1 + (GATE_STRAP.0 + GATE_STRAP.1 - VIA_SIZE) / 2;
        self.add(
            cell,
            VIA1,
            Rect::new(a.x0 + EXIT_VIA_RIGHT - VIA_SIZE, via_y, a.x0 + EXIT_VIA_RIGHT, via_y + VIA_SIZE),
            "gate_exit",
        );
        self.add(
            cell,
            METAL2,
            Rect::new(self.exit_left, a.y1 + EXIT_LINE.0, a.x0 + EXIT_VIA_RIGHT + 50, a.y1 + EXIT_LINE.1),
            "gate_exit",
        );

        // guard ring
        let inner = ring_inner(g);
        let outer = ring_outer(g);
        draw_ring(
            &mut |layer, rect| self.add(cell, layer, rect, if layer == NWELL { "well" } else { "ring" }),
            &inner,
            d.guard_ring,
        );

        // rail line over the ring's outer side, tied to the ring; a narrow line
        // still covers the ring so that its tie vias land
        let rail_bottom = (a.y0 + BAR_TOP - self.line_width).min(outer.y0 - BUS_OVERLAP);
        let rail = Rect::new(outer.x0, rail_bottom, outer.x1, a.y0 + BAR_TOP);
        for &layer in &self.line_layers {
            self.add(cell, layer, rail, "rail_line");
        }
        for x in spread(outer.x0 + 300, outer.x1 - 300, VIA_SIZE, ARRAY_VIA_PITCH) {
            let y = (outer.y0 + inner.y0 - VIA_SIZE) / 2;
            self.add(cell, VIA1, Rect::new(x, y, x + VIA_SIZE, y + VIA_SIZE), "rail_tie");
        }
        if self.line_layers.len() > 1 {
            via_array(&mut |r| self.add(cell, VIA2, r, "rail_tie"), &Rect::new(rail.x0, rail.y0, rail.x1, outer.y0));
        }
        Ok(())
    }
}

fn via_array(add: &mut dyn FnMut(Rect), area: &Rect) {
    let inset = 150;
    for x in spread(area.x0 + inset, area.x1 - inset, VIA_SIZE, ARRAY_VIA_PITCH) {
        for y in spread(area.y0 + inset, area.y1 - inset, VIA_SIZE, ARRAY_VIA_PITCH) {
            add(Rect::new(x, y, x + VIA_SIZE, y + VIA_SIZE));
        }
    }
}

// MN below the output line, MP mirrored above it, both on one axis
pub fn assemble(design: &Design, nmos: &DeviceGeometry, pmos: &DeviceGeometry) -> Result<Pair> {
    let pair = &design.output_pair;
    let current_ma = pair.peak_current_ma * pair.current_margin;
    let mut metal_layers = pair.line_layers.clone();
    metal_layers.sort();
    let line_width_um = density::required_width_um(&design.current_density, &metal_layers, current_ma);
    let line_width = nm(line_width_um);
    let line_layers: Vec<Layer> = metal_layers.iter().map(|&l| metal_layer(l)).collect();
    if line_layers != [METAL2, METAL3][..line_layers.len()] {
        bail!("the pair writer draws the output line on Metal2, or Metal2 and Metal3");
    }

    // MN in its own frame, MP mirrored so that both drains face the output line
    let n_axis = ring_outer(nmos).center_x();
    let p_axis = ring_outer(pmos).center_x();
    let line_low = nmos.activ.y1 + OUTPUT_GAP;
    let line_high = line_low + line_width;
    let n_transform = Transform { dx: -n_axis, dy: 0, mirror: false };
    let p_transform = Transform {
        dx: -p_axis,
        dy: line_high + pmos.activ.y1 + OUTPUT_GAP,
        mirror: true,
    };
    let left = [
        n_transform.rect(&extent(nmos, &pair.nmos)),
        p_transform.rect(&extent(pmos, &pair.pmos)),
    ]
    .iter()
    .map(|r| r.x0)
    .min()
    .unwrap();

    let mut cell = Cell {
        name: pair.cell.clone(),
        ..Cell::default()
    };
    let mut report = Vec::new();
    for (device, geometry, transform) in [
        (&pair.nmos, nmos, n_transform),
        (&pair.pmos, pmos, p_transform),
    ] {
        let (fingers, gates) = drawn_gates(device)?;
        if geometry.gates.len() != gates as usize {
            bail!("{}: the drawn cell has {} gates, not {gates}", device.name, geometry.gates.len());
        }
        let half = Half {
            device,
            fingers,
            gates,
            geometry,
            transform,
            density: &design.current_density,
            metal_layers: metal_layers.clone(),
            line_layers: line_layers.clone(),
            line_width,
            current_ma,
            exit_left: left - transform.dx,
        };
        half.build(&mut cell, &mut report)?;
        cell.instances.push(Instance {
            cell: cell_name(design, device),
            transform,
        });
    }

    // output line across both halves
    let n_ring = n_transform.rect(&ring_outer(nmos));
    let p_ring = p_transform.rect(&ring_outer(pmos));
    let line = Rect::new(n_ring.x0.min(p_ring.x0), line_low, n_ring.x1.max(p_ring.x1), line_high);
    for &layer in &line_layers {
        cell.add(layer, line, "output_line");
    }
    if line_layers.len() > 1 {
        let inner = Rect::new(line.x0, line.y0 + BUS_OVERLAP, line.x1, line.y1 - BUS_OVERLAP);
        via_array(&mut |r| cell.add(VIA2, r, "output_line"), &inner);
    }
    density::check_line(&design.current_density, "output line", &metal_layers, um(line.height()), current_ma)
        .map_err(anyhow::Error::msg)?;
    report.push(format!(
        "output line: {:.3} um on {} for {:.1} mA",
        um(line.height()),
        metal_layers.iter().map(|l| l.to_string()).collect::<Vec<_>>().join(" and "),
        current_ma
    ));

    // ports
    let rail = |name: &str| -> Rect {
        cell.tagged(&format!("{name}:rail_line")).next().expect("rail line").rect
    };
    let exit = |name: &str| -> Rect {
        let r = cell
            .tagged(&format!("{name}:gate_exit"))
            .find(|s| s.layer == METAL2)
            .expect("gate exit")
            .rect;
        Rect::new(r.x0, r.y0, r.x0 + PIN_LENGTH, r.y1)
    };
    let mut pins = vec![
        ("vout", METAL2, line),
        ("vss", METAL2, rail(&pair.nmos.name)),
        ("vdd", METAL2, rail(&pair.pmos.name)),
        ("gate_n", METAL2, exit(&pair.nmos.name)),
        ("gate_p", METAL2, exit(&pair.pmos.name)),
    ];
    if line_layers.contains(&METAL3) {
        pins.push(("vout", METAL3, line));
        pins.push(("vss", METAL3, rail(&pair.nmos.name)));
        pins.push(("vdd", METAL3, rail(&pair.pmos.name)));
    }
    for (name, layer, rect) in pins {
        cell.add(layer.pin(), rect, format!("pin:{name}"));
        cell.labels.push(Label {
            layer: layer.text(),
            text: name.to_string(),
            x: rect.center_x(),
            y: rect.center_y(),
        });
    }

    // first quadrant
    let mut bbox = cell.bbox().expect("shapes");
    for instance in &cell.instances {
        let geometry = if instance.cell == cell_name(design, &pair.nmos) { nmos } else { pmos };
        bbox = bbox.union(&instance.transform.rect(&geometry.bbox));
    }
    let shift = Transform { dx: -bbox.x0, dy: -bbox.y0, mirror: false };
    cell.shift(shift);
    report.push(format!(
        "{}: {:.2} um x {:.2} um, {:.0} um2",
        pair.cell,
        um(bbox.width()),
        um(bbox.height()),
        um(bbox.width()) * um(bbox.height())
    ));
    Ok(Pair {
        cell,
        line_width,
        report,
    })
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::density::tests::process_spec;
    use MetalLayer::*;

    fn cuts(vias: usize, contacts: usize) -> StripCuts {
        StripCuts { vias, contacts }
    }

    #[test]
    fn busiest_strip_of_mn() {
        // 10 mA x 1.5 over 20 fingers, two fingers a strip
        assert!((strip_current_ma(15.0, 20) - 1.5).abs() < 1e-12);
    }

    #[test]
    fn least_column_decides_in_either_order() {
        let d = process_spec();
        let cases = [
            ([cuts(24, 29), cuts(3, 29)], "MN strip vias: 3 cuts carry 1.200 mA"),
            ([cuts(3, 29), cuts(24, 29)], "MN strip vias: 3 cuts carry 1.200 mA"),
            ([cuts(24, 29), cuts(24, 4)], "MN strip contacts: 4 cuts"),
            ([cuts(24, 4), cuts(24, 29)], "MN strip contacts: 4 cuts"),
        ];
        for (strips, says) in cases {
            let error = check_strips(&d, "MN", &[Metal2, Metal3], 0.5, 1.5, &strips).unwrap_err();
            assert!(error.contains(says), "{error}");
        }
    }

    #[test]
    fn strap_just_too_narrow_fails() {
        let d = process_spec();
        let strips = [cuts(24, 29)];
        check_strips(&d, "MN", &[Metal2, Metal3], 0.375, 1.5, &strips).unwrap();
        assert!(check_strips(&d, "MN", &[Metal2, Metal3], 0.37, 1.5, &strips).is_err());
    }

    #[test]
    fn no_strips_fails() {
        assert!(check_strips(&process_spec(), "MN", &[Metal2], 0.5, 1.0, &[]).is_err());
    }

    #[test]
    fn via_column_of_a_ten_micron_finger() {
        // (10 - 2 x 0.1 - 0.19) um / 0.41 um + 1 = 24.4, so 24 vias
        let positions = spread(0, 10_000 - 2 * VIA_INSET, VIA_SIZE, VIA_PITCH);
        assert_eq!(positions.len(), 24);
        assert!(positions.windows(2).all(|p| p[1] - p[0] == VIA_PITCH));
    }
}
