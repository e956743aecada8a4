use std::fmt::Write;
use std::path::Path;

use anyhow::{bail, Context, Result};
use serde::Deserialize;

use crate::model::loops::{Loop, Reading};
use crate::model::sizer::Point;

pub const TOLERANCE: f64 = 0.30;

// the ibias loop of every loop deck, innermost
const IBIAS_UA: [f64; 3] = [5.6, 7.5, 9.4];

// corners the sizer evaluates that sign-off does not simulate
const UNMEASURED_CORNERS: [&str; 3] = ["ss_cold", "ss_bcs", "ff_wcs"];

const COLUMNS: [&str; 5] = ["row", "where", "value", "unit", "netlist"];

#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord)]
pub enum Figure {
    Ugf,
    P2,
    F3db,
}

impl Figure {
    pub fn label(self) -> &'static str {
        match self {
            Figure::Ugf => "ugf",
            Figure::P2 => "p2",
            Figure::F3db => "f3db",
        }
    }
}

// a loop, or the closed loop of the ac deck when there is none
fn response_label(which: Option<Loop>) -> &'static str {
    which.map_or("closed", Loop::short)
}

fn response_name(which: Option<Loop>) -> String {
    match which {
        Some(which) => format!("loop {}", which.short()),
        None => "the closed loop".into(),
    }
}

// One row of the limits and the points its deck steps through, outer loop first. None is a point
// that the deck prints and the sizer does not predict: loop_n and loop_p read first at vin 0.5 V
// from vmid and then where vout is there, which is the sizer's loaded peak, and loop_both reads at
// vmid and at those two inputs, while the sizer gives both loops together at rest only.
struct Row {
    name: &'static str,
    which: Option<Loop>,
    figure: Figure,
    points: &'static [Option<Point>],
}

const N_POINTS: &[Option<Point>] = &[None, Some(Point::PeakN)];
const P_POINTS: &[Option<Point>] = &[None, Some(Point::PeakP)];
const BOTH_POINTS: &[Option<Point>] = &[Some(Point::Rest), None, None];
const REST_POINT: &[Option<Point>] = &[Some(Point::Rest)];

// loop_both has no p2 row in the limits, so values.csv never carries its p2. bw_3db is the
// 15 pF row of the ac deck, and bw_10p is left out because the sizer models 15 pF only
const ROWS: [Row; 6] = [
    Row {
        name: "ugf_loop_n",
        which: Some(Loop::N),
        figure: Figure::Ugf,
        points: N_POINTS,
    },
    Row {
        name: "p2_loop_n",
        which: Some(Loop::N),
        figure: Figure::P2,
        points: N_POINTS,
    },
    Row {
        name: "ugf_loop_p",
        which: Some(Loop::P),
        figure: Figure::Ugf,
        points: P_POINTS,
    },
    Row {
        name: "p2_loop_p",
        which: Some(Loop::P),
        figure: Figure::P2,
        points: P_POINTS,
    },
    Row {
        name: "ugf_loop_both",
        which: Some(Loop::Both),
        figure: Figure::Ugf,
        points: BOTH_POINTS,
    },
    Row {
        name: "bw_3db",
        which: None,
        figure: Figure::F3db,
        points: REST_POINT,
    },
];

#[derive(Debug, Clone)]
pub struct Pair {
    pub netlist: String,
    pub corner: String,
    pub ibias_ua: f64,
    pub point: Point,
    pub which: Option<Loop>,
    pub figure: Figure,
    pub predicted_mhz: f64,
    pub measured_mhz: f64,
}

impl Pair {
    pub fn ratio(&self) -> f64 {
        self.predicted_mhz / self.measured_mhz
    }

    pub fn miss(&self) -> bool {
        (self.ratio() - 1.0).abs() > TOLERANCE
    }
}

#[derive(Debug)]
pub struct Table {
    pub pairs: Vec<Pair>,
}

impl Table {
    pub fn misses(&self) -> usize {
        self.pairs.iter().filter(|p| p.miss()).count()
    }

    pub fn text(&self) -> String {
        let mut out = String::new();
        writeln!(
            out,
            "{:<10} {:<7} {:>8} {:<7} {:<6} {:<6} {:>13} {:>12} {:>7}",
            "netlist",
            "corner",
            "ibias uA",
            "point",
            "loop",
            "figure",
            "predicted MHz",
            "measured MHz",
            "ratio"
        )
        .unwrap();
        for pair in &self.pairs {
            writeln!(
                out,
                "{:<10} {:<7} {:>8.1} {:<7} {:<6} {:<6} {:>13.2} {:>12.2} {:>7.3}{}",
                pair.netlist,
                pair.corner,
                pair.ibias_ua,
                pair.point.label(),
                response_label(pair.which),
                pair.figure.label(),
                pair.predicted_mhz,
                pair.measured_mhz,
                pair.ratio(),
                if pair.miss() { "  miss" } else { "" }
            )
            .unwrap();
        }

        let ratios = self.pairs.iter().map(Pair::ratio);
        let least = ratios.clone().fold(f64::INFINITY, f64::min);
        let greatest = ratios.fold(f64::NEG_INFINITY, f64::max);
        writeln!(
            out,
            "{} pairs, {} misses (more than {:.0} % apart), ratio {:.3} to {:.3}",
            self.pairs.len(),
            self.misses(),
            TOLERANCE * 100.0,
            least,
            greatest
        )
        .unwrap();
        writeln!(
            out,
            "loop both is compared on its ugf only, because the limits have no p2 row for it"
        )
        .unwrap();
        out
    }
}

// sizing.json

#[derive(Deserialize)]
struct PredictedPoint {
    corner: String,
    ibias_ua: f64,
    point: Point,
    loops: Vec<PredictedLoop>,
    bw_3db_mhz: Option<f64>,
}

#[derive(Deserialize)]
struct PredictedLoop {
    #[serde(rename = "loop")]
    which: Loop,
    reading: Reading,
    ugf_mhz: f64,
    p2_mhz: f64,
}

struct Prediction {
    corner: String,
    ibias_ua: f64,
    point: Point,
    which: Option<Loop>,
    figures: Vec<(Figure, f64)>,
    // netlists whose measurements were paired with it
    paired: Vec<String>,
}

impl Prediction {
    fn value(&self, figure: Figure) -> Option<f64> {
        self.figures
            .iter()
            .find(|(f, _)| *f == figure)
            .map(|&(_, value)| value)
    }
}

fn positive_mhz(path: &Path, what: &str, at: &str, figure: &str, value: f64) -> Result<()> {
    if !(value.is_finite() && value > 0.0) {
        bail!(
            "{}: {what} at {at} has {figure} = {value}, not a positive frequency",
            path.display()
        );
    }
    Ok(())
}

fn ibias_index(ibias_ua: f64) -> Option<usize> {
    IBIAS_UA
        .iter()
        .position(|&value| (value - ibias_ua).abs() < 1e-6)
}

fn read_predictions(path: &Path) -> Result<Vec<Prediction>> {
    let text =
        std::fs::read_to_string(path).with_context(|| format!("reading {}", path.display()))?;
    let value: serde_json::Value =
        serde_json::from_str(&text).with_context(|| format!("{} is not JSON", path.display()))?;
    let Some(points) = value.pointer("/sizing/evaluation/points") else {
        bail!("{} has no sizing.evaluation.points", path.display());
    };
    let points: Vec<PredictedPoint> =
        serde_json::from_value(points.clone()).with_context(|| {
            format!(
                "{}: sizing.evaluation.points cannot be read",
                path.display()
            )
        })?;

    let mut predictions: Vec<Prediction> = Vec::new();
    for point in points {
        if UNMEASURED_CORNERS.contains(&point.corner.as_str()) {
            continue;
        }
        let at = format!(
            "{} {} uA {}",
            point.corner,
            point.ibias_ua,
            point.point.label()
        );
        if ibias_index(point.ibias_ua).is_none() {
            bail!(
                "{}: ibias {} uA at {} is not one of the decks' {IBIAS_UA:?}",
                path.display(),
                point.ibias_ua,
                point.corner
            );
        }
        let mut responses = Vec::new();
        // a loop alone is the compensation's design figure, which no deck reads
        for found in point.loops.into_iter().filter(|l| l.reading == Reading::Connected) {
            let what = response_name(Some(found.which));
            positive_mhz(path, &what, &at, "ugf_mhz", found.ugf_mhz)?;
            positive_mhz(path, &what, &at, "p2_mhz", found.p2_mhz)?;
            responses.push((
                Some(found.which),
                vec![(Figure::Ugf, found.ugf_mhz), (Figure::P2, found.p2_mhz)],
            ));
        }

        // the ac deck measures every rest point of a measured corner
        if point.point == Point::Rest {
            let what = response_name(None);
            let Some(bandwidth) = point.bw_3db_mhz else {
                bail!("{}: {what} at {at} has no bw_3db_mhz", path.display());
            };
            positive_mhz(path, &what, &at, "bw_3db_mhz", bandwidth)?;
            responses.push((None, vec![(Figure::F3db, bandwidth)]));
        }

        for (which, figures) in responses {
            let twice = predictions.iter().any(|p| {
                p.corner == point.corner
                    && p.ibias_ua == point.ibias_ua
                    && p.point == point.point
                    && p.which == which
            });
            if twice {
                bail!(
                    "{}: {} at {at} is given twice",
                    path.display(),
                    response_name(which)
                );
            }
            predictions.push(Prediction {
                corner: point.corner.clone(),
                ibias_ua: point.ibias_ua,
                point: point.point,
                which,
                figures,
                paired: Vec::new(),
            });
        }
    }
    if predictions.is_empty() {
        bail!("{} predicts no loop at a measured corner", path.display());
    }
    Ok(predictions)
}

// values.csv

struct Measured {
    line: usize,
    row: String,
    corner: String,
    condition: String,
    value: String,
    unit: String,
    netlist: String,
}

// fields quoted as in RFC 4180, which sign-off writes for a where that holds a comma
fn split_fields(line: &str) -> Option<Vec<String>> {
    let mut fields = Vec::new();
    let mut field = String::new();
    let mut chars = line.chars().peekable();
    let mut quoted = false;
    while let Some(c) = chars.next() {
        match (quoted, c) {
            (true, '"') if chars.peek() == Some(&'"') => {
                chars.next();
                field.push('"');
            }
            (true, '"') => quoted = false,
            (true, _) => field.push(c),
            (false, '"') if field.is_empty() => quoted = true,
            (false, ',') => fields.push(std::mem::take(&mut field)),
            (false, _) => field.push(c),
        }
    }
    if quoted {
        return None;
    }
    fields.push(field);
    Some(fields.into_iter().map(|f| f.trim().to_string()).collect())
}

fn read_measured(path: &Path) -> Result<Vec<Measured>> {
    let text =
        std::fs::read_to_string(path).with_context(|| format!("reading {}", path.display()))?;
    let mut lines = text
        .lines()
        .enumerate()
        .filter(|(_, line)| !line.trim().is_empty());
    let Some((_, header)) = lines.next() else {
        bail!("{} is empty", path.display());
    };
    let header = split_fields(header)
        .with_context(|| format!("{}: the header has an open quote", path.display()))?;
    let mut index = [0; COLUMNS.len()];
    for (slot, column) in index.iter_mut().zip(COLUMNS) {
        *slot = header
            .iter()
            .position(|name| name == column)
            .with_context(|| format!("{} has no column {column}", path.display()))?;
    }
    let [row, condition, value, unit, netlist] = index;

    let mut measured = Vec::new();
    for (number, line) in lines {
        let fields = split_fields(line).with_context(|| {
            format!(
                "{} line {}: a quote is not closed",
                path.display(),
                number + 1
            )
        })?;
        if fields.len() != header.len() {
            bail!(
                "{} line {}: {} fields, the header has {}",
                path.display(),
                number + 1,
                fields.len(),
                header.len()
            );
        }
        if !ROWS.iter().any(|r| r.name == fields[row]) {
            continue;
        }
        let Some(corner) = fields[condition].split_whitespace().next() else {
            bail!(
                "{} line {}: no corner in the where column",
                path.display(),
                number + 1
            );
        };
        if fields[netlist].is_empty() {
            bail!("{} line {}: the netlist column is empty", path.display(), number + 1);
        }
        measured.push(Measured {
            line: number + 1,
            row: fields[row].clone(),
            corner: corner.to_string(),
            condition: fields[condition].clone(),
            value: fields[value].clone(),
            unit: fields[unit].clone(),
            netlist: fields[netlist].clone(),
        });
    }
    Ok(measured)
}

fn frequency_mhz(path: &Path, measured: &Measured) -> Result<f64> {
    let place = format!("{} line {}", path.display(), measured.line);
    if measured.unit != "MHz" {
        bail!(
            "{place}: {} is in '{}', not MHz",
            measured.row,
            measured.unit
        );
    }
    let value: f64 = measured
        .value
        .parse()
        .ok()
        .filter(|v: &f64| v.is_finite())
        .with_context(|| {
            format!(
                "{place}: {} = '{}' is not a number",
                measured.row, measured.value
            )
        })?;
    if value <= 0.0 {
        bail!(
            "{place}: {} = {value} MHz is not a positive frequency",
            measured.row
        );
    }
    Ok(value)
}

fn first_seen<'a>(items: impl Iterator<Item = &'a str>) -> Vec<String> {
    let mut seen: Vec<String> = Vec::new();
    for item in items {
        if !seen.iter().any(|s| s == item) {
            seen.push(item.to_string());
        }
    }
    seen
}

// the outer foreach line of each deck, in the order that the pairing assumes (the ac deck
// steps ibias alone)
const DECK_ORDER: [(&str, Option<&str>); 4] = [
    ("loop_n.sp", Some("foreach point input output")),
    ("loop_p.sp", Some("foreach point input output")),
    ("loop_both.sp", Some("foreach shift 0 -0.5 0.5")),
    ("ac.sp", None),
];

// values.csv labels no point, so a deck whose loops were reordered would pair silently wrong
pub fn check_deck_order(benches: &Path) -> Result<()> {
    let ibias = format!(
        "foreach ib {}",
        IBIAS_UA.map(|i| i.to_string()).join(" ")
    );
    for (deck, shifts) in DECK_ORDER {
        let path = benches.join(deck);
        let text = std::fs::read_to_string(&path)
            .with_context(|| format!("reading {}", path.display()))?;
        let loops: Vec<&str> = text
            .lines()
            .map(str::trim)
            .filter(|line| line.starts_with("foreach "))
            .collect();
        let expected: Vec<&str> = shifts.into_iter().chain([ibias.as_str()]).collect();
        if loops != expected {
            bail!(
                "{} prints its points in the order {:?}, and the values are paired in the order {:?}",
                path.display(),
                loops,
                expected
            );
        }
    }
    Ok(())
}

// pairing

pub fn compare(values: &Path, sizing: &Path, benches: &Path) -> Result<Table> {
    check_deck_order(benches)?;
    let measured = read_measured(values)?;
    let mut predictions = read_predictions(sizing)?;
    let corners = first_seen(predictions.iter().map(|p| p.corner.as_str()));
    let netlists = first_seen(measured.iter().map(|m| m.netlist.as_str()));
    if netlists.is_empty() {
        bail!(
            "{} has no loop or bandwidth rows (ugf_loop_n, p2_loop_n, ugf_loop_p, p2_loop_p, ugf_loop_both, bw_3db)",
            values.display()
        );
    }
    if let Some(stray) = measured.iter().find(|m| !corners.contains(&m.corner)) {
        bail!(
            "{} line {}: corner {} is not in {}",
            values.display(),
            stray.line,
            stray.corner,
            sizing.display()
        );
    }

    let mut pairs = Vec::new();
    for netlist in &netlists {
        for row in &ROWS {
            let of_row: Vec<&Measured> = measured
                .iter()
                .filter(|m| &m.netlist == netlist && m.row == row.name)
                .collect();
            if of_row.is_empty() {
                bail!(
                    "{} has no {} row on the {netlist} netlist",
                    values.display(),
                    row.name
                );
            }
            for corner in &corners {
                let group: Vec<&Measured> = of_row
                    .iter()
                    .copied()
                    .filter(|m| &m.corner == corner)
                    .collect();
                let expected = row.points.len() * IBIAS_UA.len();
                if group.is_empty() {
                    bail!(
                        "{}: {} on the {netlist} netlist has no corner {corner}",
                        values.display(),
                        row.name
                    );
                }
                if let Some(other) = group.iter().find(|m| m.condition != group[0].condition) {
                    bail!(
                        "{} line {}: {} at '{}' after '{}', so its values cannot be told apart",
                        values.display(),
                        other.line,
                        row.name,
                        other.condition,
                        group[0].condition
                    );
                }
                if group.len() != expected {
                    bail!(
                        "{}: {} values of {} at {corner} on the {netlist} netlist, the deck prints {expected}",
                        values.display(),
                        group.len(),
                        row.name
                    );
                }

                // the deck steps the point in its outer loop and ibias in its inner loop
                for (index, entry) in group.iter().enumerate() {
                    let measured_mhz = frequency_mhz(values, entry)?;
                    let Some(point) = row.points[index / IBIAS_UA.len()] else {
                        continue;
                    };
                    let ibias_ua = IBIAS_UA[index % IBIAS_UA.len()];
                    let found = predictions.iter_mut().find(|p| {
                        &p.corner == corner
                            && ibias_index(p.ibias_ua) == ibias_index(ibias_ua)
                            && p.point == point
                            && p.which == row.which
                    });
                    let Some((prediction, predicted_mhz)) = found
                        .and_then(|p| p.value(row.figure).map(|value| (p, value)))
                    else {
                        bail!(
                            "{} line {}: {} at {corner}, {ibias_ua} uA, {} has no prediction in {}",
                            values.display(),
                            entry.line,
                            row.name,
                            point.label(),
                            sizing.display()
                        );
                    };
                    if !prediction.paired.contains(netlist) {
                        prediction.paired.push(netlist.clone());
                    }
                    pairs.push(Pair {
                        netlist: netlist.clone(),
                        corner: corner.clone(),
                        ibias_ua,
                        point,
                        which: row.which,
                        figure: row.figure,
                        predicted_mhz,
                        measured_mhz,
                    });
                }
            }
        }
    }

    for netlist in &netlists {
        if let Some(unpaired) = predictions.iter().find(|p| !p.paired.contains(netlist)) {
            bail!(
                "{}: {} at {}, {} uA, {} is measured by no deck on the {netlist} netlist",
                sizing.display(),
                response_name(unpaired.which),
                unpaired.corner,
                unpaired.ibias_ua,
                unpaired.point.label()
            );
        }
    }

    let netlist_order = |name: &str| netlists.iter().position(|n| n == name);
    let corner_order = |name: &str| corners.iter().position(|c| c == name);
    pairs.sort_by_key(|p| {
        (
            netlist_order(&p.netlist),
            corner_order(&p.corner),
            ibias_index(p.ibias_ua),
            p.point,
            p.which,
            p.figure,
        )
    });
    Ok(Table { pairs })
}
