use std::collections::{BTreeMap, BTreeSet};

use anyhow::{bail, Context, Result};

use super::devices::{um_string, DeviceGeometry, DeviceRequest};
use super::geom::*;
use super::mim::{CapGeometry, DrawnCap};
use super::pair::{draw_ring, spread, CONT_SIZE, NWELL_OVER_RING, PSD_OVER_ACTIV, RING_CONT_PITCH, RING_WIDTH, VIA_SIZE};
use crate::design::{CurrentDensity, GuardRing, KitDevice, MetalLayer, Polarity, KIT_DEVICES};
use crate::density;

const POLY_RES: Layer = Layer::new(128, 0);

// gate side, below the row
const GATE_BAR: (Nm, Nm) = (-680, -150);
const GATE_CONT: Nm = -510;
const GATE_PAD: (Nm, Nm) = (-560, -300);
const PAD_OVER_GATE: Nm = 50;

// metal over the strips and the tracks
const STUB: Nm = 260;
const STUB_INTO_STRIP: Nm = 200;
const TRACK: Nm = 700;
const TRACK_PITCH: Nm = 1200;
const FIRST_TRACK_ABOVE: Nm = 1000;
const FIRST_TRACK_BELOW: Nm = -1300;
const TRACK_OVER_ROW: Nm = 500;

// units, rings and rows
const UNIT_GAP: Nm = 600;
const RING_GAP: Nm = 1000;
const ROW_GAP: Nm = 2500;
const SPINE: Nm = 700;
const SPINE_PITCH: Nm = 1200;
const SPINE_GAP: Nm = 1000;
// a 2 x 2 array of Via2 where a track meets its spine
const CROSSING_CUTS: usize = 4;
const CUT_PITCH: Nm = 410;
pub const MAX_UNITS: usize = 48;

// latch-up: diffusion within 20 um of a tie of its well or substrate ("SG13G2 Layout Rules",
// LU.a and LU.b); a tap column keeps TGO.b (0.27 um) to the thick oxide of the units beside it
pub const LATCHUP_REACH: Nm = 20_000;
const TGO_SPACE: Nm = 270;

#[derive(Debug, Clone, PartialEq)]
pub struct Transistor {
    pub name: String,
    pub kit: &'static KitDevice,
    pub drain: String,
    pub gate: String,
    pub source: String,
    pub bulk: String,
    pub finger_width: Nm,
    pub length: Nm,
    pub fingers: u32,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Resistor {
    pub name: String,
    pub ends: [String; 2],
    pub width: Nm,
    pub length: Nm,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Capacitor {
    pub name: String,
    pub top: String,
    pub bottom: String,
    pub side: Nm,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Subcircuit {
    pub name: String,
    pub ports: Vec<String>,
    pub transistors: Vec<Transistor>,
    pub resistors: Vec<Resistor>,
    pub capacitors: Vec<Capacitor>,
}

fn size_nm(text: &str, what: &str) -> Result<Nm> {
    let number = text.strip_suffix('u').with_context(|| format!("{what}={text} is not in um"))?;
    let value: f64 = number.parse().with_context(|| format!("{what}={text} is not a number"))?;
    if !(value > 0.0 && value.is_finite()) {
        bail!("{what}={text} is not a positive size");
    }
    Ok((value * 1000.0).round() as Nm)
}

// the base name and finger index of XNAME_k, or the name alone for the one-line form
fn finger_name(name: &str) -> Result<(&str, Option<u32>)> {
    let Some((base, index)) = name.rsplit_once('_') else {
        return Ok((name, None));
    };
    let whole = !index.is_empty() && index.bytes().all(|b| b.is_ascii_digit()) && !index.starts_with('0');
    match index.parse::<u32>() {
        Ok(value) if whole && !base.is_empty() => Ok((base, Some(value))),
        _ => bail!("X{name} is no finger XNAME_k of a device, k counting from 1"),
    }
}

// fingers of one device read so far
struct Gathered {
    transistor: Transistor,
    last: u32,
    line: String,
}

fn differs(a: &Transistor, b: &Transistor) -> Option<&'static str> {
    if (&a.drain, &a.gate, &a.source, &a.bulk) != (&b.drain, &b.gate, &b.source, &b.bulk) {
        Some("nets")
    } else if a.kit.model != b.kit.model {
        Some("model")
    } else if a.finger_width != b.finger_width {
        Some("w")
    } else if a.length != b.length {
        Some("l")
    } else {
        None
    }
}

// one subcircuit as the netlist writer types it out: every MOS as consecutive one-finger
// instances XNAME_1 to XNAME_k, or as one instance XNAME with w and ng
pub fn parse(text: &str) -> Result<Subcircuit> {
    let mut header: Option<(String, Vec<String>)> = None;
    let mut transistors: Vec<Transistor> = Vec::new();
    let mut resistors = Vec::new();
    let mut capacitors = Vec::new();
    let mut ended = false;
    let mut gathered: Option<Gathered> = None;
    let close = |gathered: &mut Option<Gathered>, transistors: &mut Vec<Transistor>| {
        if let Some(done) = gathered.take() {
            transistors.push(done.transistor);
        }
    };
    for (number, line) in text.lines().enumerate() {
        let line = line.trim();
        let at = || format!("line {}", number + 1);
        if line.is_empty() || line.starts_with('*') {
            continue;
        }
        let tokens: Vec<&str> = line.split_whitespace().collect();
        if tokens[0].eq_ignore_ascii_case(".subckt") {
            if header.is_some() || tokens.len() < 2 {
                bail!("{}: a second or empty .subckt", at());
            }
            header = Some((tokens[1].to_string(), tokens[2..].iter().map(|t| t.to_string()).collect()));
            continue;
        }
        if tokens[0].eq_ignore_ascii_case(".ends") {
            close(&mut gathered, &mut transistors);
            ended = true;
            continue;
        }
        if header.is_none() || ended {
            bail!("{}: an element outside the subcircuit", at());
        }
        let Some(name) = tokens[0].strip_prefix('X') else {
            bail!("{}: {} is not a subcircuit instance of the kit", at(), tokens[0]);
        };
        let Some(first_parameter) = tokens.iter().position(|t| t.contains('=')) else {
            bail!("{}: {name} has no parameters", at());
        };
        if first_parameter < 2 {
            bail!("{}: {name} has no model", at());
        }
        let model = tokens[first_parameter - 1];
        let nets: Vec<String> = tokens[1..first_parameter - 1].iter().map(|n| n.to_string()).collect();
        let mut parameters = BTreeMap::new();
        for token in &tokens[first_parameter..] {
            let Some((key, value)) = token.split_once('=') else {
                bail!("{}: {token} is not a parameter", at());
            };
            parameters.insert(key, value);
        }
        let get = |key: &str| {
            parameters
                .get(key)
                .copied()
                .with_context(|| format!("{}: {name} has no {key}", at()))
        };
        let count = |wanted: usize, what: &str| -> Result<()> {
            if nets.len() != wanted {
                bail!("{}: {name} has {} nets, not {what}", at(), nets.len());
            }
            Ok(())
        };
        if model == "rppd" {
            close(&mut gathered, &mut transistors);
            count(3, "two ends and the body")?;
            resistors.push(Resistor {
                name: name.to_string(),
                ends: [nets[0].clone(), nets[1].clone()],
                width: size_nm(get("w")?, "w")?,
                length: size_nm(get("l")?, "l")?,
            });
            continue;
        }
        if model == "cap_cmim" {
            close(&mut gathered, &mut transistors);
            count(2, "the two plates")?;
            let side = size_nm(get("w")?, "w")?;
            if size_nm(get("l")?, "l")? != side {
                bail!("{}: {name} is not square", at());
            }
            capacitors.push(Capacitor {
                name: name.to_string(),
                top: nets[0].clone(),
                bottom: nets[1].clone(),
                side,
            });
            continue;
        }
        let Some(kit) = KIT_DEVICES.iter().find(|d| d.model == model) else {
            bail!("{}: {name} is a {model}, which the row writer does not draw", at());
        };
        count(4, "drain, gate, source and bulk")?;
        let (base, index) = finger_name(name).with_context(at)?;
        let fingers: u32 = get("ng")?
            .parse()
            .with_context(|| format!("{}: ng of {name} is not a count", at()))?;
        if fingers == 0 {
            bail!("{}: {name} has no fingers", at());
        }
        if index.is_some() && fingers != 1 {
            bail!("{}: X{name} is one finger of {base} but has ng={fingers}", at());
        }
        let width = size_nm(get("w")?, "w")?;
        if width % fingers as Nm != 0 {
            bail!("{}: w of {name} does not split into {fingers} fingers on the 1 nm grid", at());
        }
        let transistor = Transistor {
            name: base.to_string(),
            kit,
            drain: nets[0].clone(),
            gate: nets[1].clone(),
            source: nets[2].clone(),
            bulk: nets[3].clone(),
            finger_width: width / fingers as Nm,
            length: size_nm(get("l")?, "l")?,
            fingers,
        };

        // the next finger of the device being gathered
        if let (Some(index), Some(open)) = (index, gathered.as_mut()) {
            if open.transistor.name == base {
                if index <= open.last {
                    bail!("{}: X{name} follows {}, so a finger of {base} is repeated", at(), open.line);
                }
                if index > open.last + 1 {
                    bail!("{}: X{name} follows {}, so a finger of {base} is missing", at(), open.line);
                }
                if let Some(what) = differs(&open.transistor, &transistor) {
                    bail!("{}: X{name} differs from X{base}_1 in its {what}", at());
                }
                open.transistor.fingers += 1;
                open.last = index;
                open.line = format!("X{name}");
                continue;
            }
        }
        close(&mut gathered, &mut transistors);
        if transistors.iter().any(|t| t.name == base) {
            bail!("{}: {base} is named again, and the fingers of a device must be consecutive lines", at());
        }
        match index {
            Some(1) | None => {}
            Some(_) => bail!("{}: X{name} is not preceded by X{base}_1, so a finger of {base} is missing", at()),
        }
        match index {
            Some(index) => gathered = Some(Gathered { transistor, last: index, line: format!("X{name}") }),
            None => transistors.push(transistor),
        }
    }
    let Some((name, ports)) = header else {
        bail!("no .subckt");
    };
    if !ended {
        bail!("{name} has no .ends");
    }
    if transistors.is_empty() {
        bail!("{name} has no transistor");
    }
    Ok(Subcircuit { name, ports, transistors, resistors, capacitors })
}

// the cell of a one-finger unit of the kit's PCell
pub fn unit_cell(transistor: &Transistor) -> String {
    format!(
        "unit_{}_w{}_l{}",
        transistor.kit.pcell.to_ascii_lowercase(),
        transistor.finger_width,
        transistor.length
    )
}

pub fn capacitor_cell(capacitor: &Capacitor) -> String {
    format!("cmim_{}", capacitor.side)
}

pub fn resistor_cell(resistor: &Resistor) -> String {
    format!("rppd_w{}_l{}", resistor.width, resistor.length)
}

pub fn unit_requests(subcircuits: &[Subcircuit]) -> Vec<DeviceRequest> {
    let mut seen = BTreeMap::new();
    for transistor in subcircuits.iter().flat_map(|s| &s.transistors) {
        seen.entry(unit_cell(transistor)).or_insert_with(|| DeviceRequest {
            cell: unit_cell(transistor),
            pcell: transistor.kit.pcell.to_string(),
            w: um_string(um(transistor.finger_width)),
            l: um_string(um(transistor.length)),
            ng: "1".into(),
        });
    }
    for resistor in subcircuits.iter().flat_map(|s| &s.resistors) {
        seen.entry(resistor_cell(resistor)).or_insert_with(|| DeviceRequest {
            cell: resistor_cell(resistor),
            pcell: "rppd".into(),
            w: um_string(um(resistor.width)),
            l: um_string(um(resistor.length)),
            ng: String::new(),
        });
    }
    seen.into_values().collect()
}

// an unbent rppd of the kit: the body stands in for Activ, and the two heads, bottom first, for
// the strips
pub fn read_resistor(library: &gds21::GdsLibrary, cell: &str) -> Result<DeviceGeometry> {
    let shapes = super::devices::flat_shapes(library, cell)?;
    let body = shapes
        .iter()
        .find(|s| s.0 == POLY_RES)
        .map(|s| s.1)
        .with_context(|| format!("{cell}: no resistor body"))?;
    let mut heads: Vec<Rect> = shapes.iter().filter(|s| s.0 == METAL1).map(|s| s.1).collect();
    heads.sort_by_key(|r| r.y0);
    if heads.len() != 2 || heads[0].y1 > body.y0 || heads[1].y0 < body.y1 {
        bail!("{cell}: expected a Metal1 head below and above the body, found {} pieces of Metal1", heads.len());
    }
    let bbox = shapes.iter().map(|s| s.1).reduce(|a, b| a.union(&b)).context("empty resistor")?;
    Ok(DeviceGeometry {
        cell: cell.to_string(),
        activ: body,
        strips: heads,
        gates: Vec::new(),
        contacts: shapes.iter().filter(|s| s.0 == CONT).map(|s| s.1).collect(),
        shapes,
        bbox,
    })
}

fn find(parent: &mut [usize], mut i: usize) -> usize {
    while parent[i] != i {
        parent[i] = parent[parent[i]];
        i = parent[i];
    }
    i
}

// a pair whose sources or drains are the two ends of one resistor
fn across(resistor: &Resistor, a: &Transistor, b: &Transistor) -> bool {
    across_sources(resistor, a, b) || across_drains(resistor, a, b)
}

fn ends(resistor: &Resistor, p: &str, q: &str) -> bool {
    let [x, y] = &resistor.ends;
    (p == x && q == y) || (p == y && q == x)
}

fn across_sources(resistor: &Resistor, a: &Transistor, b: &Transistor) -> bool {
    ends(resistor, &a.source, &b.source)
}

fn across_drains(resistor: &Resistor, a: &Transistor, b: &Transistor) -> bool {
    ends(resistor, &a.drain, &b.drain)
}

// devices of one unit and bulk share rows when they mirror one another (one gate and one source)
// or when a resistor joins their sources or drains; a pair across a resistor with bulks of its own
// gets rows of its own, interleaved with its partner's
pub struct Floorplan {
    pub groups: Vec<Vec<usize>>,
    pub partners: Vec<(usize, usize)>,
}

pub fn floorplan(subcircuit: &Subcircuit) -> Floorplan {
    let list = &subcircuit.transistors;
    let mut parent: Vec<usize> = (0..list.len()).collect();
    let mut partner_devices = Vec::new();
    for a in 0..list.len() {
        for b in a + 1..list.len() {
            let (ta, tb) = (&list[a], &list[b]);
            if unit_cell(ta) != unit_cell(tb) {
                continue;
            }
            let mirror = ta.gate == tb.gate && ta.source == tb.source && ta.bulk == tb.bulk;
            let paired = subcircuit.resistors.iter().any(|r| across(r, ta, tb));
            if mirror || (paired && ta.bulk == tb.bulk) {
                let (ra, rb) = (find(&mut parent, a), find(&mut parent, b));
                parent[rb] = ra;
            } else if paired {
                partner_devices.push((a, b));
            }
        }
    }
    let mut groups: Vec<Vec<usize>> = Vec::new();
    let mut root_of_group = Vec::new();
    for i in 0..list.len() {
        let root = find(&mut parent, i);
        match root_of_group.iter().position(|&r| r == root) {
            Some(g) => groups[g].push(i),
            None => {
                root_of_group.push(root);
                groups.push(vec![i]);
            }
        }
    }
    let group_of = |i: usize| groups.iter().position(|g| g.contains(&i)).unwrap();
    let partners = partner_devices.iter().map(|&(a, b)| (group_of(a), group_of(b))).collect();
    Floorplan { groups, partners }
}

// interleaved and mirrored about the middle of the row; a device with an odd count takes the
// middle, so at most one may have one
pub fn symmetric_pattern(counts: &[(usize, u32)]) -> Result<Vec<usize>> {
    let odd: Vec<usize> = counts.iter().filter(|c| c.1 % 2 == 1).map(|c| c.0).collect();
    if odd.len() > 1 {
        bail!(
            "{} devices of the row have an odd finger count, so the row cannot be mirrored about its middle",
            odd.len()
        );
    }
    let halves: Vec<(usize, u32)> = counts.iter().map(|&(device, count)| (device, count / 2)).collect();
    let total: u32 = halves.iter().map(|h| h.1).sum();
    let mut placed = vec![0u32; halves.len()];
    let mut left = Vec::new();
    for step in 0..total {
        // the device furthest behind its even share goes next
        let (pick, _) = halves
            .iter()
            .enumerate()
            .filter(|(i, h)| placed[*i] < h.1)
            .map(|(i, h)| (i, h.1 as f64 * (step + 1) as f64 / total as f64 - placed[i] as f64))
            .fold((usize::MAX, f64::MIN), |best, next| if next.1 > best.1 + 1e-12 { next } else { best });
        placed[pick] += 1;
        left.push(halves[pick].0);
    }
    let mut pattern = left.clone();
    pattern.extend(odd);
    pattern.extend(left.iter().rev());
    Ok(pattern)
}

// the counts of each of `rows` rows, every row mirrored: pairs of units are dealt from the middle
// rows outwards, and the odd unit of each device with an odd count goes to a middle row of its own
pub fn split_counts(counts: &[(usize, u32)], rows: usize) -> Result<Vec<Vec<(usize, u32)>>> {
    let odd: Vec<usize> = counts.iter().filter(|c| c.1 % 2 == 1).map(|c| c.0).collect();
    if odd.len() > rows {
        bail!(
            "{} devices of the group have an odd finger count and it takes {rows} rows, so its rows cannot be mirrored about their middle",
            odd.len()
        );
    }
    let middle = rows / 2;
    let mut order: Vec<usize> = (0..rows).collect();
    order.sort_by_key(|&r| ((r as i64 - middle as i64).abs(), r));
    let mut split = vec![Vec::new(); rows];
    for &(device, count) in counts {
        let pairs = count / 2;
        let base = pairs / rows as u32;
        let extra = (pairs % rows as u32) as usize;
        let odd_row = odd.iter().position(|&d| d == device).map(|k| order[k]);
        for (rank, &row) in order.iter().enumerate() {
            let mut share = 2 * (base + u32::from(rank < extra));
            if odd_row == Some(row) {
                share += 1;
            }
            if share > 0 {
                split[row].push((device, share));
            }
        }
    }
    Ok(split)
}

#[derive(Debug, Clone, Copy, PartialEq)]
pub enum Part {
    Transistor(usize),
    Dummy,
    Resistor(usize),
}

#[derive(Debug, Clone, PartialEq)]
pub struct Unit {
    pub part: Part,
    pub cell: String,
    // strip 0 on the drain
    pub flipped: bool,
}

#[derive(Debug, Clone, Copy, PartialEq)]
pub enum RowKind {
    Mos(Polarity),
    Resistors,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Row {
    pub kind: RowKind,
    // the bulk of the row's devices, which its ring and dummies are tied to
    pub rail: String,
    pub units: Vec<Unit>,
}

// rows of at most MAX_UNITS units with a dummy at each end
pub fn rows(subcircuit: &Subcircuit) -> Result<Vec<Row>> {
    let plan = floorplan(subcircuit);

    // a resistor across the drains of a group (the tail halves) sits in the middle of its rows,
    // which are made even in number for it; the others follow every group
    let home: Vec<Option<usize>> = subcircuit
        .resistors
        .iter()
        .map(|resistor| {
            plan.groups.iter().position(|g| {
                g.iter().any(|&a| {
                    g.iter().any(|&b| a != b && across_drains(resistor, &subcircuit.transistors[a], &subcircuit.transistors[b]))
                })
            })
        })
        .collect();

    let mut by_group: Vec<Vec<Row>> = Vec::new();
    for (group_index, group) in plan.groups.iter().enumerate() {
        let first = &subcircuit.transistors[group[0]];
        let polarity = first.kit.polarity;
        let rail = match polarity {
            Polarity::N => "vss",
            Polarity::P => first.bulk.as_str(),
        };
        for &index in group {
            let transistor = &subcircuit.transistors[index];
            if transistor.bulk != rail {
                bail!(
                    "{}: {} has its bulk on {}, but its row is tied to {rail}",
                    subcircuit.name,
                    transistor.name,
                    transistor.bulk
                );
            }
        }
        let counts: Vec<(usize, u32)> = group.iter().map(|&i| (i, subcircuit.transistors[i].fingers)).collect();
        let total: u32 = counts.iter().map(|c| c.1).sum();
        // every device with an odd count takes the middle of a row of its own
        let odd = counts.iter().filter(|c| c.1 % 2 == 1).count();
        let mut count = (total as usize).div_ceil(MAX_UNITS).max(odd);
        if home.contains(&Some(group_index)) && count % 2 == 1 {
            count += 1;
        }
        let split = split_counts(&counts, count)
            .with_context(|| format!("{}: the rows of {}", subcircuit.name, names(subcircuit, group)))?;
        let mut group_rows = Vec::new();
        for row_counts in split {
            let pattern = symmetric_pattern(&row_counts)
                .with_context(|| format!("{}: a row of {}", subcircuit.name, names(subcircuit, group)))?;
            let middle = pattern.len() as f64 / 2.0;
            let mut units = vec![Unit { part: Part::Dummy, cell: unit_cell(first), flipped: false }];
            for (position, &device) in pattern.iter().enumerate() {
                units.push(Unit {
                    part: Part::Transistor(device),
                    cell: unit_cell(&subcircuit.transistors[device]),
                    flipped: position as f64 + 0.5 > middle,
                });
            }
            units.push(Unit { part: Part::Dummy, cell: unit_cell(first), flipped: false });
            group_rows.push(Row { kind: RowKind::Mos(polarity), rail: rail.to_string(), units });
        }
        by_group.push(group_rows);
    }

    let mut middle_of: BTreeMap<usize, Vec<Row>> = BTreeMap::new();
    let mut last = Vec::new();
    for (index, resistor) in subcircuit.resistors.iter().enumerate() {
        let row = Row {
            kind: RowKind::Resistors,
            rail: "vss".into(),
            units: vec![Unit { part: Part::Resistor(index), cell: resistor_cell(resistor), flipped: false }],
        };
        match home[index] {
            Some(g) => middle_of.entry(g).or_default().push(row),
            None => last.push(row),
        }
    }

    // partners alternate as A B B A, so that both have one centroid
    let mut done = vec![false; by_group.len()];
    let mut rows = Vec::new();
    for g in 0..by_group.len() {
        if done[g] {
            continue;
        }
        done[g] = true;
        if let Some(&(a, b)) = plan.partners.iter().find(|p| p.0 == g) {
            done[b] = true;
            let (first, second) = (by_group[a].clone(), by_group[b].clone());
            if first.len() != second.len() {
                bail!("{}: the partners {} and {} take unequal rows", subcircuit.name, names(subcircuit, &plan.groups[a]), names(subcircuit, &plan.groups[b]));
            }
            for (k, (x, y)) in first.into_iter().zip(second).enumerate() {
                if k % 2 == 0 {
                    rows.extend([x, y]);
                } else {
                    rows.extend([y, x]);
                }
            }
            continue;
        }
        let mut group_rows = by_group[g].clone();
        if let Some(resistors) = middle_of.remove(&g) {
            let at = group_rows.len() / 2;
            group_rows.splice(at..at, resistors);
        }
        rows.extend(group_rows);
    }
    rows.extend(last);
    Ok(rows)
}

fn names(subcircuit: &Subcircuit, group: &[usize]) -> String {
    group
        .iter()
        .map(|&i| subcircuit.transistors[i].name.as_str())
        .collect::<Vec<_>>()
        .join(" and ")
}

// nets of a unit: strip 0, strip 1, gate; a resistor has its ends on strips 0 and 1, below and above
fn unit_nets<'a>(subcircuit: &'a Subcircuit, row: &'a Row, unit: &Unit) -> [&'a str; 3] {
    match unit.part {
        Part::Dummy => [&row.rail, &row.rail, &row.rail],
        Part::Transistor(index) => {
            let t = &subcircuit.transistors[index];
            if unit.flipped {
                [&t.drain, &t.source, &t.gate]
            } else {
                [&t.source, &t.drain, &t.gate]
            }
        }
        Part::Resistor(index) => {
            let r = &subcircuit.resistors[index];
            [&r.ends[0], &r.ends[1], &row.rail]
        }
    }
}

pub struct Drawn {
    pub cell: Cell,
    pub report: Vec<String>,
}

struct Track {
    net: String,
    rect: Rect,
}

// rows stacked bottom up and centred on one axis, each in its own guard ring, with a Metal2 track
// for each net above (strips, a resistor's far end) and below (gates, its near end), and a Metal3
// spine for each net right of the rows
pub fn assemble(
    subcircuit: &Subcircuit,
    units: &BTreeMap<String, DeviceGeometry>,
    capacitors: &BTreeMap<String, (CapGeometry, DrawnCap)>,
    currents_ua: &BTreeMap<String, f64>,
    density: &CurrentDensity,
    margin: f64,
) -> Result<Drawn> {
    let rows = rows(subcircuit)?;
    let mut cell = Cell {
        name: subcircuit.name.clone(),
        ..Cell::default()
    };
    let mut tracks: Vec<Track> = Vec::new();
    let mut rings: Vec<Rect> = Vec::new();
    let mut report = Vec::new();
    let mut floor: Nm = 0;
    let mut extents: BTreeMap<usize, Rect> = BTreeMap::new();
    let mut dummies = 0;
    let geometry = |name: &str| units.get(name).with_context(|| format!("no unit cell {name}"));

    for (row_index, row) in rows.iter().enumerate() {
        let tag = format!("row{row_index}");

        let cells: Vec<&DeviceGeometry> = row.units.iter().map(|u| geometry(&u.cell)).collect::<Result<_>>()?;
        let height = cells.iter().map(|g| g.activ.height()).max().context("empty row")?;

        // tracks, the rail nearest the row
        let mut above: Vec<&str> = vec![&row.rail];
        let mut below: Vec<&str> = vec![&row.rail];
        for unit in &row.units {
            let [first, second, gate] = unit_nets(subcircuit, row, unit);
            let (up, down): (Vec<&str>, Vec<&str>) = match unit.part {
                Part::Resistor(_) => (vec![second], vec![first]),
                _ => (vec![first, second], vec![gate]),
            };
            for net in up {
                if !above.contains(&net) {
                    above.push(net);
                }
            }
            for net in down {
                if !below.contains(&net) {
                    below.push(net);
                }
            }
        }
        let above_y = |net: &str| {
            let k = above.iter().position(|n| *n == net).unwrap() as Nm;
            height + FIRST_TRACK_ABOVE + k * TRACK_PITCH
        };
        let below_y = |net: &str| {
            let k = below.iter().position(|n| *n == net).unwrap() as Nm;
            FIRST_TRACK_BELOW - k * TRACK_PITCH
        };
        let top = height + FIRST_TRACK_ABOVE + (above.len() as Nm - 1) * TRACK_PITCH + TRACK;
        let bottom = FIRST_TRACK_BELOW - (below.len() as Nm - 1) * TRACK_PITCH - TRACK;

        // tap columns where the ring alone is too far from the middle of tall fingers
        let vertical = vertical_reach(height, RING_GAP - bottom, top + RING_GAP - height);
        let clearance = cells
            .iter()
            .map(|g| (g.activ.x0 - g.bbox.x0).max(g.bbox.x1 - g.activ.x1))
            .max()
            .unwrap_or(0)
            + TGO_SPACE;
        let unit_width = cells.iter().map(|g| g.activ.width()).max().unwrap_or(0);
        let plain: Nm = cells.iter().map(|g| g.activ.width() + UNIT_GAP).sum::<Nm>() - UNIT_GAP;
        let runs = match row.kind {
            RowKind::Mos(_) if vertical.min((plain + TRACK_OVER_ROW + 2 * RING_GAP + 1) / 2) > LATCHUP_REACH => {
                let longest = longest_run(unit_width, clearance.max(TRACK_OVER_ROW + RING_GAP), LATCHUP_REACH)
                    .with_context(|| format!("{}: row {row_index}", subcircuit.name))?;
                runs(row.units.len(), longest)
            }
            _ => vec![row.units.len()],
        };
        let column_gap = 2 * clearance + RING_WIDTH;
        let width = plain + (runs.len() as Nm - 1) * (column_gap - UNIT_GAP);

        // units left to right about x = 0, bottoms of Activ (or of a resistor body) on y = 0
        let mut placed = Vec::new();
        let mut columns = Vec::new();
        let mut cursor: Nm = snap(-width / 2);
        let mut run_of = runs.iter().enumerate().flat_map(|(k, &n)| std::iter::repeat(k).take(n));
        for (unit, g) in row.units.iter().zip(&cells) {
            let run = run_of.next().context("runs do not cover the row")?;
            if placed.last().is_some_and(|(_, _, _, last)| *last != run) {
                cursor += column_gap - UNIT_GAP;
                columns.push(cursor - clearance - RING_WIDTH);
            }
            let transform = Transform { dx: cursor - g.activ.x0, dy: -g.activ.y0, mirror: false };
            cursor += g.activ.width() + UNIT_GAP;
            placed.push((unit, *g, transform, run));
        }
        let content = Rect::new(snap(-width / 2), 0, snap(-width / 2) + width, height);
        let inner = Rect::new(content.x0 - TRACK_OVER_ROW - RING_GAP, bottom - RING_GAP, content.x1 + RING_GAP, top + RING_GAP);

        // the farthest diffusion from a tie, through the ring or a column
        let mut ties: Vec<Nm> = vec![inner.x0];
        for &x in &columns {
            ties.extend([x, x + RING_WIDTH]);
        }
        ties.push(inner.x1);
        let reach = if let RowKind::Mos(_) = row.kind {
            let horizontal = ties.chunks(2).map(|pair| (pair[1] - pair[0] + 1) / 2).max().unwrap_or(0);
            let reach = horizontal.min(vertical);
            check_reach(&format!("{}: row {row_index}", subcircuit.name), reach)?;
            Some(reach)
        } else {
            None
        };
        let outer = inner.grow(RING_WIDTH);
        let polarity = match row.kind {
            RowKind::Mos(polarity) => polarity,
            RowKind::Resistors => Polarity::N,
        };
        let extent = match polarity {
            Polarity::N => outer,
            Polarity::P => outer.grow(NWELL_OVER_RING),
        };
        let shift = Transform { dx: 0, dy: snap(floor - extent.y0), mirror: false };
        floor = shift.rect(&extent).y1 + ROW_GAP;

        let add = |cell: &mut Cell, layer: Layer, rect: Rect, part: &str| {
            cell.add(layer, shift.rect(&rect), format!("{tag}:{part}"));
        };

        for (unit, g, transform, _) in &placed {
            let nets = unit_nets(subcircuit, row, unit);
            cell.instances.push(Instance { cell: g.cell.clone(), transform: shift.then(transform) });
            let activ = shift.then(transform).rect(&g.activ);
            match unit.part {
                Part::Transistor(index) => {
                    let extent = extents.entry(index).or_insert(activ);
                    *extent = extent.union(&activ);
                }
                Part::Dummy => dummies += 1,
                Part::Resistor(_) => {}
            }

            // a resistor's near head down to its track and its far head up to another
            if let Part::Resistor(_) = unit.part {
                let near = transform.rect(&g.strips[0]);
                let far = transform.rect(&g.strips[1]);
                let y = below_y(nets[0]);
                add(&mut cell, METAL1, Rect::new(near.center_x() - STUB / 2, y - TRACK, near.center_x() + STUB / 2, near.y1), "stub");
                add(&mut cell, VIA1, Rect::centered(near.center_x(), y - TRACK / 2, VIA_SIZE, VIA_SIZE), "stub");
                let y = above_y(nets[1]);
                add(&mut cell, METAL1, Rect::new(far.center_x() - STUB / 2, far.y0, far.center_x() + STUB / 2, y + TRACK), "stub");
                add(&mut cell, VIA1, Rect::centered(far.center_x(), y + TRACK / 2, VIA_SIZE, VIA_SIZE), "stub");
                continue;
            }

            // strips up to their tracks
            for (strip, net) in g.strips.iter().zip([nets[0], nets[1]]) {
                let strip = transform.rect(strip);
                let cx = strip.center_x();
                let y = above_y(net);
                add(&mut cell, METAL1, Rect::new(cx - STUB / 2, strip.y1 - STUB_INTO_STRIP, cx + STUB / 2, y + TRACK), "stub");
                add(&mut cell, VIA1, Rect::centered(cx, y + TRACK / 2, VIA_SIZE, VIA_SIZE), "stub");
            }

            // gate bar, pad and stub down to the gate track
            let gate = transform.rect(&g.gates[0]);
            add(&mut cell, GATPOLY, Rect::new(gate.x0, GATE_BAR.0, gate.x1, GATE_BAR.1), "gate");
            add(&mut cell, CONT, Rect::new(gate.center_x() - CONT_SIZE / 2, GATE_CONT, gate.center_x() - CONT_SIZE / 2 + CONT_SIZE, GATE_CONT + CONT_SIZE), "gate");
            let pad = Rect::new(gate.x0 - PAD_OVER_GATE, GATE_PAD.0, gate.x1 + PAD_OVER_GATE, GATE_PAD.1);
            add(&mut cell, METAL1, pad, "gate");
            let y = below_y(nets[2]);
            let cx = gate.center_x();
            add(&mut cell, METAL1, Rect::new(cx - STUB / 2, y - TRACK, cx + STUB / 2, pad.y1), "gate");
            add(&mut cell, VIA1, Rect::centered(cx, y - TRACK / 2, VIA_SIZE, VIA_SIZE), "gate");
        }

        // implant and thick oxide over each run of units, so that the units' own do not leave slivers
        if let RowKind::Mos(polarity) = row.kind {
            for run in 0..runs.len() {
                let mut cover = |layer: Layer| {
                    let pieces: Vec<Rect> = placed
                        .iter()
                        .filter(|p| p.3 == run)
                        .flat_map(|(_, g, t, _)| g.shapes.iter().filter(|s| s.0 == layer).map(|s| t.rect(&s.1)).collect::<Vec<_>>())
                        .collect();
                    if let Some(all) = pieces.into_iter().reduce(|a, b| a.union(&b)) {
                        add(&mut cell, layer, all, "cover");
                    }
                };
                cover(THICK_GATE_OX);
                if polarity == Polarity::P {
                    cover(PSD);
                }
            }
        }

        // the ring and its columns, tied to the rail tracks where they cross them
        let kind = match polarity {
            Polarity::N => GuardRing::Ptap,
            Polarity::P => GuardRing::Ntap,
        };
        draw_ring(&mut |layer, rect| add(&mut cell, layer, rect, "ring"), &inner, kind);
        let rail_ties = [above_y(&row.rail) + TRACK / 2, below_y(&row.rail) - TRACK / 2];
        for y in rail_ties {
            add(&mut cell, VIA1, Rect::centered((inner.x1 + outer.x1) / 2, y, VIA_SIZE, VIA_SIZE), "ring_tie");
        }
        for &x in &columns {
            let column = Rect::new(x, outer.y0, x + RING_WIDTH, outer.y1);
            add(&mut cell, ACTIV, column, "column");
            add(&mut cell, METAL1, column, "column");
            if kind == GuardRing::Ptap {
                add(&mut cell, PSD, column.grow(PSD_OVER_ACTIV), "column");
            }
            let cx = column.center_x();
            for y in spread(inner.y0 + 200, inner.y1 - 200, CONT_SIZE, RING_CONT_PITCH) {
                add(&mut cell, CONT, Rect::new(cx - CONT_SIZE / 2, y, cx + CONT_SIZE / 2, y + CONT_SIZE), "column");
            }
            for y in rail_ties {
                add(&mut cell, VIA1, Rect::centered(cx, y, VIA_SIZE, VIA_SIZE), "ring_tie");
            }
        }
        rings.push(shift.rect(&extent));

        for net in &above {
            let y = above_y(net);
            tracks.push(Track { net: net.to_string(), rect: shift.rect(&Rect::new(content.x0 - TRACK_OVER_ROW, y, content.x1, y + TRACK)) });
        }
        for net in &below {
            let y = below_y(net);
            tracks.push(Track { net: net.to_string(), rect: shift.rect(&Rect::new(content.x0 - TRACK_OVER_ROW, y - TRACK, content.x1, y)) });
        }
        let parts: BTreeSet<&str> = row
            .units
            .iter()
            .filter_map(|u| match u.part {
                Part::Transistor(i) => Some(subcircuit.transistors[i].name.as_str()),
                Part::Resistor(i) => Some(subcircuit.resistors[i].name.as_str()),
                Part::Dummy => None,
            })
            .collect();
        let dummy_count = row.units.iter().filter(|u| u.part == Part::Dummy).count();
        let ties = match reach {
            Some(reach) => format!(", {} tap columns, diffusion within {:.2} um of a tie", columns.len(), um(reach)),
            None => String::new(),
        };
        report.push(format!(
            "{}: row {row_index} on {} of {} units with {dummy_count} dummies, {}{ties}",
            subcircuit.name,
            row.rail,
            row.units.len() - dummy_count,
            parts.into_iter().collect::<Vec<_>>().join(", ")
        ));
    }

    // each capacitor above the rows, its plates dropped on Metal3 to two tracks below it
    for capacitor in &subcircuit.capacitors {
        let (geometry, drawn) = capacitors
            .get(&capacitor_cell(capacitor))
            .with_context(|| format!("no capacitor cell {}", capacitor_cell(capacitor)))?;
        let order = [(&capacitor.top, drawn.top_pad), (&capacitor.bottom, drawn.bottom_pad)];
        let low_track = drawn.bbox.y0 - FIRST_TRACK_ABOVE - (order.len() as Nm - 1) * TRACK_PITCH - TRACK;
        let shift = Transform { dx: snap(-drawn.bbox.center_x()), dy: snap(floor - low_track), mirror: false };
        cell.instances.push(Instance { cell: geometry.cell.clone(), transform: shift });
        for (layer, rect) in &drawn.shapes {
            cell.add(*layer, shift.rect(rect), format!("{}:plates", capacitor.name));
        }
        let left = order.iter().map(|(_, pad)| pad.x0).min().unwrap() - TRACK_OVER_ROW;
        for (k, (net, pad)) in order.iter().enumerate() {
            let y1 = drawn.bbox.y0 - FIRST_TRACK_ABOVE - k as Nm * TRACK_PITCH;
            let track = Rect::new(left, y1 - TRACK, drawn.bbox.x1, y1);
            cell.add(METAL3, shift.rect(&Rect::new(pad.x0, track.y0, pad.x1, pad.y1)), format!("{}:drop", capacitor.name));
            cell.add(VIA2, shift.rect(&Rect::centered(pad.center_x(), track.center_y(), VIA_SIZE, VIA_SIZE)), format!("{}:drop", capacitor.name));
            tracks.push(Track { net: net.to_string(), rect: shift.rect(&track) });
        }
        let extent = shift.rect(&drawn.bbox.union(&Rect::new(left, low_track, drawn.bbox.x1, drawn.bbox.y0)));
        rings.push(extent);
        floor = extent.y1 + ROW_GAP;
        report.push(format!(
            "{}: {} of {:.3} um x {:.3} um on {} and {}",
            subcircuit.name,
            capacitor.name,
            um(capacitor.side),
            um(capacitor.side),
            capacitor.top,
            capacitor.bottom
        ));
    }

    // spines: ports in port order, then inner nets
    let mut nets: Vec<String> = subcircuit.ports.clone();
    for track in &tracks {
        if !nets.contains(&track.net) {
            nets.push(track.net.clone());
        }
    }
    let right = rings.iter().map(|r| r.x1).max().context("no rows")?;
    for (k, net) in nets.iter().enumerate() {
        let own: Vec<&Track> = tracks.iter().filter(|t| &t.net == net).collect();
        if own.is_empty() {
            bail!("{}: port {net} reaches no device", subcircuit.name);
        }
        let x0 = right + SPINE_GAP + k as Nm * SPINE_PITCH;
        let low = own.iter().map(|t| t.rect.y0).min().unwrap();
        let high = own.iter().map(|t| t.rect.y1).max().unwrap();
        let spine = Rect::new(x0, low, x0 + SPINE, high);
        cell.add(METAL3, spine, format!("spine:{net}"));
        for track in own {
            let rect = Rect::new(track.rect.x0, track.rect.y0, spine.x1, track.rect.y1);
            cell.add(METAL2, rect, format!("track:{net}"));
            for dx in [-CUT_PITCH / 2, CUT_PITCH / 2] {
                for dy in [-CUT_PITCH / 2, CUT_PITCH / 2] {
                    let cut = Rect::centered(spine.center_x() + dx, rect.center_y() + dy, VIA_SIZE, VIA_SIZE);
                    cell.add(VIA2, cut, format!("track:{net}"));
                }
            }
        }
        if subcircuit.ports.contains(net) {
            cell.add(METAL3.pin(), spine, format!("pin:{net}"));
            cell.labels.push(Label { layer: METAL3.text(), text: net.clone(), x: spine.center_x(), y: spine.center_y() });
        }
    }

    // current of every strip through one via and one stub, and of every track
    for transistor in &subcircuit.transistors {
        let current_ma = current_ua(currents_ua, &transistor.name)
            .with_context(|| format!("{}: the sizing has no current for {}", subcircuit.name, transistor.name))?
            .abs()
            * margin
            / 1000.0;
        let per_finger = current_ma / transistor.fingers as f64;
        let what = format!("{}: strip of {}", subcircuit.name, transistor.name);
        check_finger(&what, geometry(&unit_cell(transistor))?, density, per_finger)?;
        density::check_cuts(&what, 1, density.via_ma, per_finger).map_err(anyhow::Error::msg)?;
        density::check_line(density, &what, &[MetalLayer::Metal1], um(STUB), per_finger).map_err(anyhow::Error::msg)?;
        let what = format!("{}: tracks of {}", subcircuit.name, transistor.name);
        density::check_line(density, &what, &[MetalLayer::Metal2], um(TRACK), current_ma).map_err(anyhow::Error::msg)?;
        density::check_line(density, &what, &[MetalLayer::Metal3], um(SPINE), current_ma).map_err(anyhow::Error::msg)?;
        density::check_cuts(&what, CROSSING_CUTS, density.via_ma, current_ma).map_err(anyhow::Error::msg)?;
    }

    // first quadrant
    let mut bbox = cell.bbox().context("empty cell")?;
    for instance in &cell.instances {
        let extent = match capacitors.values().find(|c| c.0.cell == instance.cell) {
            Some((geometry, _)) => geometry.bbox,
            None => geometry(&instance.cell)?.bbox,
        };
        bbox = bbox.union(&instance.transform.rect(&extent));
    }
    let shift = Transform { dx: snap(-bbox.x0), dy: snap(-bbox.y0), mirror: false };
    cell.shift(shift);
    check_rows(&rings)?;

    // the largest device by gate area, and the aspect of the Activ that its units span
    let (largest, extent) = extents
        .iter()
        .max_by_key(|(i, _)| {
            let t = &subcircuit.transistors[**i];
            t.finger_width * t.length * t.fingers as Nm
        })
        .context("no device placed")?;
    let aspect = extent.width().max(extent.height()) as f64 / extent.width().min(extent.height()) as f64;
    report.push(format!(
        "{}: {dummies} dummies, largest device {} over {:.2} um x {:.2} um, aspect {aspect:.2}",
        subcircuit.name,
        subcircuit.transistors[*largest].name,
        um(extent.width()),
        um(extent.height())
    ));
    report.push(format!(
        "{}: {:.2} um x {:.2} um, {:.0} um2",
        subcircuit.name,
        um(bbox.width()),
        um(bbox.height()),
        um(bbox.width()) * um(bbox.height())
    ));
    Ok(Drawn { cell, report })
}

// the current of one finger along the PCell's narrowest strip and through its fewest contacts
pub fn check_finger(what: &str, unit: &DeviceGeometry, density: &CurrentDensity, current_ma: f64) -> Result<()> {
    let narrowest = unit.strips.iter().map(|s| s.width()).min().with_context(|| format!("{what}: no strips"))?;
    let fewest = unit
        .strips
        .iter()
        .map(|strip| unit.contacts.iter().filter(|c| strip.contains_rect(c)).count())
        .min()
        .unwrap_or(0);
    density::check_line(density, what, &[MetalLayer::Metal1], um(narrowest), current_ma).map_err(anyhow::Error::msg)?;
    density::check_cuts(&format!("{what} contacts"), fewest, density.contact_ma, current_ma).map_err(anyhow::Error::msg)?;
    Ok(())
}

// shifts stay on a 10 nm grid, so that the PCells' 5 nm grid survives them
fn snap(value: Nm) -> Nm {
    value.div_euclid(10) * 10
}

// the netlist splits a tail into halves A and B, each with half the sized device's current
fn current_ua(currents: &BTreeMap<String, f64>, name: &str) -> Option<f64> {
    if let Some(&current) = currents.get(name) {
        return Some(current);
    }
    let whole = name.strip_suffix('A').or_else(|| name.strip_suffix('B'))?;
    currents.get(whole).map(|current| current / 2.0)
}

// the greatest distance from a point of diffusion of the given height to the nearest of two ties,
// `below` under its bottom and `above` over its top
pub fn vertical_reach(height: Nm, below: Nm, above: Nm) -> Nm {
    let middle = (height + above - below).div_euclid(2);
    [middle, middle + 1]
        .into_iter()
        .map(|y| y.clamp(0, height))
        .map(|y| (y + below).min(height - y + above))
        .max()
        .unwrap()
}

// the most units of the given width in a run whose middle stays within `reach` of ties at
// `clearance` beyond either end
pub fn longest_run(unit: Nm, clearance: Nm, reach: Nm) -> Result<usize> {
    let most = (2 * (reach - clearance) + UNIT_GAP).div_euclid(unit + UNIT_GAP);
    if most < 1 {
        bail!("a unit {:.3} um wide leaves no diffusion within {:.3} um of a tie", um(unit), um(reach));
    }
    Ok(most as usize)
}

// units of a row split into runs of at most `longest` between tap columns, the lengths mirrored
// about the middle of the row
pub fn runs(units: usize, longest: usize) -> Vec<usize> {
    let mut count = units.div_ceil(longest.max(1)).max(1);
    let (base, extra) = loop {
        let (base, extra) = (units / count, units % count);
        if count % 2 == 1 || extra % 2 == 0 {
            break (base, extra);
        }
        count += 1;
    };
    let mut lengths = vec![base; count];
    let mut left = extra;
    if left % 2 == 1 {
        lengths[count / 2] += 1;
        left -= 1;
    }
    // pairs from the middle outwards
    let first = count.div_ceil(2) - 1;
    for k in 0..left / 2 {
        let low = if count % 2 == 1 { first - 1 - k } else { first - k };
        lengths[low] += 1;
        lengths[count - 1 - low] += 1;
    }
    lengths
}

pub fn check_reach(what: &str, reach: Nm) -> Result<()> {
    if reach > LATCHUP_REACH {
        bail!("{what}: diffusion {:.3} um from the nearest tie, over {:.3} um", um(reach), um(LATCHUP_REACH));
    }
    Ok(())
}

// no ring may overlap or touch another
pub fn check_rows(rings: &[Rect]) -> Result<()> {
    for (i, a) in rings.iter().enumerate() {
        for (j, b) in rings.iter().enumerate().skip(i + 1) {
            if a.grow(ROW_GAP / 2).overlaps(b) {
                bail!("row {i} and row {j} are closer than {:.3} um", um(ROW_GAP / 2));
            }
        }
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use std::path::Path;

    use super::*;
    use crate::layout::check::Nets;
    use crate::layout::gds;

    fn root() -> &'static Path {
        Path::new(env!("CARGO_MANIFEST_DIR"))
    }

    fn subcircuit(lines: &str) -> Result<Subcircuit> {
        parse(&format!("* test\n.subckt cell vdd vss a b\n{lines}.ends cell\n"))
    }

    #[test]
    fn reads_a_transistor() {
        let cell = subcircuit("XM1 a b vss vss sg13_hv_nmos w=20u l=2u ng=10\n").unwrap();
        let t = &cell.transistors[0];
        assert_eq!((t.finger_width, t.length, t.fingers), (2000, 2000, 10));
        assert_eq!((t.drain.as_str(), t.gate.as_str(), t.source.as_str()), ("a", "b", "vss"));
        assert_eq!(cell.ports, ["vdd", "vss", "a", "b"]);
    }

    #[test]
    fn unknown_kit_model_fails() {
        let error = subcircuit("XM1 a b vss vss nokit_nmos w=20u l=2u ng=10\n").unwrap_err().to_string();
        assert!(error.contains("nokit_nmos, which the row writer does not draw"), "{error}");
    }

    #[test]
    fn unknown_device_fails() {
        let error = subcircuit("XQ1 a b vss npn13G2 le=1u\n").unwrap_err().to_string();
        assert!(error.contains("npn13G2, which the row writer does not draw"), "{error}");
    }

    #[test]
    fn reads_resistor_and_capacitor() {
        let cell = subcircuit(
            "XM1 a b vss vss sg13_hv_nmos w=2u l=1u ng=1\nXR1 a b vss rppd w=1u l=3.46u\nXC1 a b cap_cmim w=20u l=20u\n",
        )
        .unwrap();
        assert_eq!((cell.resistors[0].width, cell.resistors[0].length), (1000, 3460));
        assert_eq!((cell.capacitors[0].top.as_str(), cell.capacitors[0].side), ("a", 20_000));
        let error = subcircuit("XC1 a b cap_cmim w=20u l=21u\n").unwrap_err().to_string();
        assert!(error.contains("not square"), "{error}");
    }

    #[test]
    fn garbled_lines_fail() {
        for (line, says) in [
            ("XM1 a b vss vss sg13_hv_nmos w=20u l=2u\n", "has no ng"),
            ("XM1 a b vss vss sg13_hv_nmos w=20 l=2u ng=10\n", "not in um"),
            ("XM1 a b vss sg13_hv_nmos w=20u l=2u ng=10\n", "has 3 nets"),
            ("XM1 a b vss vss sg13_hv_nmos w=20u l=2u ng=0\n", "has no fingers"),
            ("XM1 a b vss vss sg13_hv_nmos w=20.002u l=2u ng=3\n", "does not split"),
            ("M1 a b vss vss sg13_hv_nmos w=20u l=2u ng=10\n", "not a subcircuit instance"),
        ] {
            let error = format!("{:#}", subcircuit(line).unwrap_err());
            assert!(error.contains(says), "{line}: {error}");
        }
        assert!(parse(".subckt cell a\nXM1 a a a a sg13_hv_nmos w=1u l=1u ng=1\n").is_err());
        assert!(parse("").is_err());
    }

    fn fingers(name: &str, nets: &str, size: &str, count: u32) -> String {
        (1..=count).map(|k| format!("X{name}_{k} {nets} {size} ng=1\n")).collect()
    }

    #[test]
    fn split_device_reads_back_as_one() {
        let lines = fingers("M1", "a b vss vss sg13_hv_nmos", "w=50u l=0.5u", 11)
            + &fingers("M3B", "a a vss vss sg13_hv_nmos", "w=5u l=1u", 1)
            + "XR1 a b vss rppd w=1u l=3u\n"
            + &fingers("MC1P", "b vss a a sg13_hv_pmos", "w=2u l=1u", 2);
        let cell = subcircuit(&lines).unwrap();
        let read: Vec<(&str, Nm, u32)> =
            cell.transistors.iter().map(|t| (t.name.as_str(), t.finger_width, t.fingers)).collect();
        assert_eq!(read, [("M1", 50_000, 11), ("M3B", 5_000, 1), ("MC1P", 2_000, 2)]);
        assert_eq!((cell.transistors[0].length, cell.transistors[0].gate.as_str()), (500, "b"));
        assert_eq!(cell.resistors.len(), 1);
    }

    #[test]
    fn per_finger_and_one_line_forms_give_one_floorplan() {
        let one_line = subcircuit(
            "XMB1 a a vss vss sg13_hv_nmos w=20u l=2u ng=2\nXMB2 b a vss vss sg13_hv_nmos w=100u l=2u ng=10\n\
             XMB3 b b vss vss sg13_hv_nmos w=10u l=1u ng=1\n",
        )
        .unwrap();
        let per_finger = subcircuit(
            &(fingers("MB1", "a a vss vss sg13_hv_nmos", "w=10u l=2u", 2)
                + &fingers("MB2", "b a vss vss sg13_hv_nmos", "w=10u l=2u", 10)
                + &fingers("MB3", "b b vss vss sg13_hv_nmos", "w=10u l=1u", 1)),
        )
        .unwrap();
        assert_eq!(one_line.transistors, per_finger.transistors);
        assert_eq!(floorplan(&per_finger).groups, [vec![0, 1], vec![2]]);
    }

    #[test]
    fn broken_finger_sequences_fail() {
        let nmos = "a b vss vss sg13_hv_nmos";
        let finger = |name: &str, nets: &str, size: &str| format!("X{name} {nets} {size}\n");
        let one = finger("M1_1", nmos, "w=10u l=1u ng=1");
        for (lines, says) in [
            (one.clone() + &finger("M1_3", nmos, "w=10u l=1u ng=1"), "follows XM1_1, so a finger of M1 is missing"),
            (one.clone() + &one, "XM1_1 follows XM1_1, so a finger of M1 is repeated"),
            (
                fingers("M1", nmos, "w=10u l=1u", 2) + &finger("M1_2", nmos, "w=10u l=1u ng=1"),
                "XM1_2 follows XM1_2, so a finger of M1 is repeated",
            ),
            (finger("M1_2", nmos, "w=10u l=1u ng=1"), "not preceded by XM1_1"),
            (
                one.clone() + &fingers("M2", nmos, "w=10u l=1u", 1) + &finger("M1_2", nmos, "w=10u l=1u ng=1"),
                "M1 is named again",
            ),
            (one.clone() + "XM1 a b vss vss sg13_hv_nmos w=10u l=1u ng=1\n", "M1 is named again"),
            (one.clone() + &finger("M1_2", "a c vss vss sg13_hv_nmos", "w=10u l=1u ng=1"), "differs from XM1_1 in its nets"),
            (one.clone() + &finger("M1_2", "a b vss vss sg13_hv_pmos", "w=10u l=1u ng=1"), "differs from XM1_1 in its model"),
            (one.clone() + &finger("M1_2", nmos, "w=5u l=1u ng=1"), "differs from XM1_1 in its w"),
            (one.clone() + &finger("M1_2", nmos, "w=10u l=2u ng=1"), "differs from XM1_1 in its l"),
            (finger("M1_1", nmos, "w=20u l=1u ng=2"), "XM1_1 is one finger of M1 but has ng=2"),
            (one.clone() + &finger("M1_2", nmos, "w=20u l=1u ng=2"), "XM1_2 is one finger of M1 but has ng=2"),
        ] {
            let error = format!("{:#}", subcircuit(&lines).unwrap_err());
            assert!(error.contains(says), "{lines}: {error}");
        }
    }

    #[test]
    fn garbled_finger_index_fails() {
        for name in ["XM1_", "XM1_0", "XM1_01", "XM1_x", "XM1_-1", "X_1", "XM1_1_"] {
            let line = format!("{name} a b vss vss sg13_hv_nmos w=10u l=1u ng=1\n");
            let error = format!("{:#}", subcircuit(&line).unwrap_err());
            assert!(error.contains("is no finger XNAME_k"), "{name}: {error}");
        }
    }

    fn is_mirrored(pattern: &[usize]) -> bool {
        pattern.iter().eq(pattern.iter().rev())
    }

    #[test]
    fn mirror_pattern_in_both_orders() {
        for counts in [[(0, 10), (1, 5)], [(1, 5), (0, 10)]] {
            let pattern = symmetric_pattern(&counts).unwrap();
            assert!(is_mirrored(&pattern), "{pattern:?}");
            assert_eq!(pattern.iter().filter(|&&d| d == 0).count(), 10);
            assert_eq!(pattern.iter().filter(|&&d| d == 1).count(), 5);
            assert_eq!(pattern[7], 1, "{pattern:?}");
            // neither device bunches on one side
            let left_of_1 = pattern[..7].iter().filter(|&&d| d == 1).count();
            assert_eq!(left_of_1, 2, "{pattern:?}");
        }
    }

    #[test]
    fn two_odd_counts_cannot_be_mirrored() {
        let error = symmetric_pattern(&[(0, 5), (1, 3)]).unwrap_err().to_string();
        assert!(error.contains("2 devices of the row have an odd finger count"), "{error}");
        assert!(symmetric_pattern(&[(0, 6), (1, 3)]).is_ok());
    }

    #[test]
    fn mirrors_share_a_row_and_the_rest_stand_alone() {
        let cell = subcircuit(
            "XMB1 a a vss vss sg13_hv_nmos w=20u l=2u ng=10\nXMB2 b a vss vss sg13_hv_nmos w=10u l=2u ng=5\n\
             XMB3 b b vss vss sg13_hv_nmos w=10u l=1u ng=5\n",
        )
        .unwrap();
        assert_eq!(floorplan(&cell).groups, [vec![0, 1], vec![2]]);
        let rows = rows(&cell).unwrap();
        assert_eq!(rows.len(), 2);
        assert_eq!(rows[0].units.len(), 17);
        assert!(rows[0].units[0].part == Part::Dummy && rows[0].units[16].part == Part::Dummy);
    }

    #[test]
    fn long_device_splits_into_rows() {
        let cell = subcircuit("XM7 a b vdd vdd sg13_hv_pmos w=368u l=2u ng=184\n").unwrap();
        let rows = rows(&cell).unwrap();
        assert_eq!(rows.len(), 4);
        assert!(rows.iter().all(|r| r.units.len() == 48), "{:?}", rows.iter().map(|r| r.units.len()).collect::<Vec<_>>());
    }

    #[test]
    fn tail_halves_of_odd_counts_take_a_row_each() {
        // 9 + 9 + 18 units fit one row, but the halves of M5 each need its middle
        let cell = subcircuit(
            &(fingers("M5A", "ta vb vdd vdd sg13_hv_pmos", "w=50u l=2u", 9)
                + &fingers("M5B", "tb vb vdd vdd sg13_hv_pmos", "w=50u l=2u", 9)
                + &fingers("M6", "c vb vdd vdd sg13_hv_pmos", "w=50u l=2u", 18)
                + "XRD1 ta tb vss rppd w=1u l=3u\n"),
        )
        .unwrap();
        let rows = rows(&cell).unwrap();
        let kinds: Vec<RowKind> = rows.iter().map(|r| r.kind).collect();
        assert_eq!(kinds, [RowKind::Mos(Polarity::P), RowKind::Resistors, RowKind::Mos(Polarity::P)]);
        for row in [&rows[0], &rows[2]] {
            let parts: Vec<Part> = row.units.iter().map(|u| u.part).collect();
            assert!(parts.iter().eq(parts.iter().rev()), "{parts:?}");
        }
        let units = |device: usize| {
            rows.iter().flat_map(|r| &r.units).filter(|u| u.part == Part::Transistor(device)).count()
        };
        assert_eq!((units(0), units(1), units(2)), (9, 9, 18));
    }

    fn strips_with_contacts(contacts: [usize; 2], strip_width: Nm) -> DeviceGeometry {
        let strips: Vec<Rect> = [0, 1000].iter().map(|&x| Rect::new(x, 0, x + strip_width, 10_000)).collect();
        let mut cuts = Vec::new();
        for (strip, &count) in strips.iter().zip(&contacts) {
            for k in 0..count as Nm {
                cuts.push(Rect::new(strip.x0, 100 + 400 * k, strip.x0 + 160, 260 + 400 * k));
            }
        }
        DeviceGeometry {
            cell: "unit".into(),
            activ: Rect::new(0, 0, 1200, 10_000),
            strips,
            gates: Vec::new(),
            contacts: cuts,
            shapes: Vec::new(),
            bbox: Rect::new(0, 0, 1200, 10_000),
        }
    }

    #[test]
    fn finger_current_through_the_fewest_contacts() {
        let density = crate::density::tests::process_spec();
        // 0.3 mA a contact ("SG13G2 Process Specification", maximum current densities)
        for contacts in [[1, 20], [20, 1]] {
            let unit = strips_with_contacts(contacts, 160);
            check_finger("M1", &unit, &density, 0.3).unwrap();
            let error = check_finger("M1", &unit, &density, 0.301).unwrap_err().to_string();
            assert!(error.contains("M1 contacts: 1 cuts"), "{error}");
        }
        // a strip of 0.16 um carries the narrow-line 0.36 mA
        let unit = strips_with_contacts([20, 20], 160);
        check_finger("M1", &unit, &density, 0.36).unwrap();
        let error = check_finger("M1", &unit, &density, 0.361).unwrap_err().to_string();
        assert!(error.contains("M1: 0.160 um on Metal1"), "{error}");
        let mut bare = unit.clone();
        bare.strips.clear();
        assert!(check_finger("M1", &bare, &density, 0.01).is_err());
    }

    #[test]
    fn nmos_bulk_off_the_substrate_fails() {
        let cell = subcircuit("XM1 a b a a sg13_hv_nmos w=2u l=1u ng=1\n").unwrap();
        let error = rows(&cell).unwrap_err().to_string();
        assert!(error.contains("M1 has its bulk on a, but its row is tied to vss"), "{error}");
    }

    #[test]
    fn pmos_on_its_own_source_gets_its_own_row() {
        let cell = subcircuit("XM1 b a a a sg13_hv_pmos w=2u l=1u ng=1\nXM2 b a vdd vdd sg13_hv_pmos w=2u l=1u ng=1\n").unwrap();
        let rows = rows(&cell).unwrap();
        assert_eq!(rows.iter().map(|r| r.rail.as_str()).collect::<Vec<_>>(), ["a", "vdd"]);
    }

    #[test]
    fn rows_of_a_large_group_are_each_mirrored() {
        let counts = [(0, 250), (1, 250), (2, 500)];
        let split = split_counts(&counts, 21).unwrap();
        for device in 0..3 {
            let sum: u32 = split.iter().flatten().filter(|c| c.0 == device).map(|c| c.1).sum();
            assert_eq!(sum, counts[device].1);
        }
        assert!(split.iter().all(|row| symmetric_pattern(row).is_ok()));
        let odd = split_counts(&[(0, 41), (1, 82)], 3).unwrap();
        assert_eq!(odd[1].iter().find(|c| c.0 == 0).unwrap().1 % 2, 1, "{odd:?}");
        let tails = split_counts(&[(0, 375), (1, 375), (2, 750)], 32).unwrap();
        assert!(tails.iter().all(|row| symmetric_pattern(row).is_ok()));
        assert!(split_counts(&[(0, 375), (1, 375)], 1).is_err());
    }

    #[test]
    fn pair_across_a_resistor_shares_rows_and_the_resistor_sits_between() {
        let cell = subcircuit(
            "XM1 n2 a ta vss sg13_hv_nmos w=8u l=1u ng=4\nXM2 n1 b tb vss sg13_hv_nmos w=8u l=1u ng=4\n\
             XT1 ta c vss vss sg13_hv_nmos w=120u l=2u ng=60\nXT2 tb c vss vss sg13_hv_nmos w=120u l=2u ng=60\n\
             XR1 ta tb vss rppd w=1u l=3u\n",
        )
        .unwrap();
        assert_eq!(floorplan(&cell).groups, [vec![0, 1], vec![2, 3]]);
        let rows = rows(&cell).unwrap();
        let kinds: Vec<RowKind> = rows.iter().map(|r| r.kind).collect();
        assert_eq!(kinds[3], RowKind::Resistors, "{kinds:?}");
        assert_eq!(rows.len(), 6, "{kinds:?}");
    }

    #[test]
    fn partners_in_wells_of_their_own_alternate() {
        let cell = subcircuit(
            "XM1 n2 a ta ta sg13_hv_pmos w=240u l=1u ng=120\nXM2 n1 b tb tb sg13_hv_pmos w=240u l=1u ng=120\n\
             XR1 ta tb vss rppd w=1u l=3u\n",
        )
        .unwrap();
        let rails: Vec<String> = rows(&cell).unwrap().iter().map(|r| r.rail.clone()).collect();
        assert_eq!(rails, ["ta", "tb", "tb", "ta", "ta", "tb", "vss"]);
    }

    #[test]
    fn reach_of_tall_diffusion_by_hand() {
        // a 50 um finger, 3 um to the ring below and 5.4 um above: the middle is 29.2 um away
        assert_eq!(vertical_reach(50_000, 3_000, 5_400), 29_200);
        assert_eq!(vertical_reach(50_000, 5_400, 3_000), 29_200);
        // the far ring decides nothing when the near one is far closer than the diffusion is tall
        assert_eq!(vertical_reach(2_000, 3_000, 60_000), 5_000);
        assert_eq!(vertical_reach(2_000, 60_000, 3_000), 5_000);
    }

    #[test]
    fn longest_run_by_hand() {
        // 2.68 um units 0.6 um apart, ties 1.5 um beyond each end: 11 units span 35.48 um and
        // 12 units 38.76 um
        assert_eq!(longest_run(2_680, 1_500, 20_000).unwrap(), 11);
        assert_eq!(longest_run(2_680, 1_500, 19_240).unwrap(), 11);
        assert_eq!(longest_run(2_680, 1_500, 19_239).unwrap(), 10);
        assert_eq!(longest_run(2_680, 1_500, 20_880).unwrap(), 12);
        assert!(longest_run(40_000, 1_500, 20_000).is_err());
    }

    #[test]
    fn runs_are_mirrored_and_short_enough() {
        for (units, longest) in [(49, 12), (50, 12), (13, 12), (12, 12), (3, 1), (33, 4), (48, 5)] {
            let lengths = runs(units, longest);
            assert_eq!(lengths.iter().sum::<usize>(), units, "{lengths:?}");
            assert!(lengths.iter().all(|&n| n <= longest && n > 0), "{units} {longest}: {lengths:?}");
            assert!(lengths.iter().eq(lengths.iter().rev()), "{lengths:?}");
        }
        assert_eq!(runs(13, 12), [4, 5, 4]);
        assert_eq!(runs(49, 12), [10, 10, 9, 10, 10]);
        assert_eq!(runs(10, 12), [10]);
    }

    #[test]
    fn reach_just_past_the_limit_fails() {
        assert!(check_reach("row", LATCHUP_REACH).is_ok());
        let error = check_reach("row", LATCHUP_REACH + 1).unwrap_err().to_string();
        assert!(error.contains("20.001 um from the nearest tie"), "{error}");
    }

    #[test]
    fn overlapping_rows_fail() {
        let a = Rect::new(0, 0, 10_000, 5_000);
        assert!(check_rows(&[a, Rect::new(0, 5_000 + ROW_GAP / 2, 10_000, 9_000)]).is_ok());
        for b in [Rect::new(0, 5_000 + ROW_GAP / 2 - 1, 10_000, 9_000), Rect::new(5_000, 2_000, 20_000, 4_000)] {
            assert!(check_rows(&[a, b]).is_err());
            assert!(check_rows(&[b, a]).is_err());
        }
    }

    fn own_check(rule: &str, gds: &Path, cell: &str) -> std::process::ExitStatus {
        std::process::Command::new("klayout")
            .arg("-zz")
            .arg("-r")
            .arg(root().join(format!("rules/{rule}.py")))
            .arg("-rd")
            .arg(format!("gds={}", gds.display()))
            .arg("-rd")
            .arg(format!("cell={cell}"))
            .output()
            .unwrap()
            .status
    }

    // 50 um fingers reach 25 um from the ring above and below, so the rows need tap columns;
    // without them the latch-up check must fail
    #[test]
    fn tall_fingers_get_tap_columns() {
        let folder = tempfile::tempdir().unwrap();
        let design = crate::design::Design::load(&root().join("designs/line_driver.toml")).unwrap();
        let text = format!(
            ".subckt tall vdd vss a b c\n{}{}{}.ends tall\n",
            fingers("M12", "a c vss vss sg13_hv_nmos", "w=50u l=2u", 10),
            fingers("M13", "b c vss vss sg13_hv_nmos", "w=50u l=2u", 20),
            fingers("M7", "a b vdd vdd sg13_hv_pmos", "w=50u l=0.5u", 30),
        );
        let cell = parse(&text).unwrap();
        let (library, units) = drawn_units(&cell, folder.path());
        let currents = cell.transistors.iter().map(|t| (t.name.clone(), 100.0)).collect();
        let drawn = assemble(&cell, &units, &BTreeMap::new(), &currents, &design.current_density, 1.5).unwrap();
        for row in 0..2 {
            let line = drawn.report.iter().find(|l| l.starts_with(&format!("tall: row {row} "))).unwrap();
            assert!(!line.contains(" 0 tap columns"), "{line}");
            let (column_tag, ring_tag) = (format!("row{row}:column"), format!("row{row}:ring"));
            let columns: Vec<Rect> = drawn.cell.tagged(&column_tag).filter(|s| s.layer == ACTIV).map(|s| s.rect).collect();
            let ring = drawn.cell.tagged(&ring_tag).filter(|s| s.layer == ACTIV).map(|s| s.rect).reduce(|a, b| a.union(&b)).unwrap();
            assert!(!columns.is_empty());
            assert!(columns.iter().all(|c| c.y0 == ring.y0 && c.y1 == ring.y1), "{columns:?}");
        }
        let gds_path = folder.path().join("tall.gds");
        gds::write(&drawn.cell, &library, &gds_path).unwrap();
        assert!(own_check("latchup_lub", &gds_path, "tall").success());
        assert!(own_check("guard_ring", &gds_path, "tall").success());

        let mut open = drawn.cell.clone();
        open.shapes.retain(|s| !s.tag.ends_with(":column"));
        let open_path = folder.path().join("open.gds");
        gds::write(&open, &library, &open_path).unwrap();
        assert_eq!(own_check("latchup_lub", &open_path, "tall").code(), Some(1));
    }

    // the kit's one-finger units of a cell, drawn by the PCells into a folder
    fn drawn_units(cell: &Subcircuit, folder: &Path) -> (gds21::GdsLibrary, BTreeMap<String, DeviceGeometry>) {
        let requests = unit_requests(std::slice::from_ref(cell));
        let path =
            super::super::devices::draw_requests(&requests, &root().join("layout/pcells.py"), folder, "units").unwrap();
        let library = gds21::GdsLibrary::open(&path).unwrap();
        let units = requests
            .iter()
            .map(|r| (r.cell.clone(), super::super::devices::read(&library, &r.cell, 1).unwrap()))
            .collect();
        (library, units)
    }

    // the mirror MB1 and MB2 of the bias network, read back from the written GDS by the drains
    // of its units
    #[test]
    fn drawn_mirror_is_symmetric() {
        let folder = tempfile::tempdir().unwrap();
        let design = crate::design::Design::load(&root().join("designs/line_driver.toml")).unwrap();
        let text = std::fs::read_to_string(root().join("netlist/line_driver/bias_network.spice")).unwrap();
        let cell = parse(&text).unwrap();
        let (library, units) = drawn_units(&cell, folder.path());
        let currents = cell.transistors.iter().map(|t| (t.name.clone(), 10.0)).collect();
        let drawn = assemble(&cell, &units, &BTreeMap::new(), &currents, &design.current_density, 1.5).unwrap();
        let gds_path = folder.path().join("bias_network.gds");
        gds::write(&drawn.cell, &library, &gds_path).unwrap();

        let flat = gds::read_flat(&gds_path, "bias_network").unwrap();
        let mut nets = Nets::trace(&flat).unwrap();
        let vss = nets.net_of_label("vss").unwrap();
        let ibias = nets.net_of_label("ibias").unwrap();
        let activs: Vec<Rect> =
            flat.shapes.iter().filter(|s| s.layer == ACTIV && s.tag.starts_with("unit_")).map(|s| s.rect).collect();
        // the PCell draws small Activ squares inside its diffusion too
        let whole: Vec<Rect> =
            activs.iter().filter(|r| !activs.iter().any(|o| o != *r && o.contains_rect(r))).copied().collect();
        let lowest = whole.iter().map(|r| r.y0).min().unwrap();
        let mut row: Vec<Rect> = whole.into_iter().filter(|r| r.y0 == lowest).collect();
        row.sort_by_key(|r| r.x0);
        let mut drains = Vec::new();
        for activ in &row {
            let strips: Vec<Rect> = flat
                .shapes
                .iter()
                .filter(|s| {
                    s.layer == METAL1
                        && s.tag.starts_with("unit_")
                        && s.rect.center_x() > activ.x0
                        && s.rect.center_x() < activ.x1
                        && s.rect.y0 <= activ.y0
                        && s.rect.y1 >= activ.y1
                })
                .map(|s| s.rect)
                .collect();
            assert_eq!(strips.len(), 2);
            let on: Vec<usize> = strips.iter().map(|s| nets.at(METAL1, s.center_x(), s.center_y()).unwrap()).collect();
            drains.push(on.into_iter().find(|&n| n != vss));
        }
        assert_eq!((drains[0], drains[drains.len() - 1]), (None, None), "dummies at both ends");
        let inner: Vec<usize> = drains[1..drains.len() - 1].iter().map(|d| d.unwrap()).collect();
        assert_eq!(inner.iter().filter(|&&n| n == ibias).count(), 10);
        assert_eq!(inner.iter().filter(|&&n| n != ibias).count(), 5);
        assert!(is_mirrored(&inner), "{inner:?}");
    }
}
