use std::path::{Path, PathBuf};

use super::{
    polarity_of, saturation_header, saturation_path, triode_header, triode_path, TableError,
};
use crate::design::Polarity;

const LIBRARY: &str = "cornerMOShv.lib";

// swept values closer than this are the same point
const MATCH: f64 = 1e-9;

// axis positions, shared by both tables up to the bulk
const TEMP: usize = 0;
const LENGTH: usize = 1;
const FINGER: usize = 2;
const BULK: usize = 3;
const DRAIN: usize = 4;
const SATURATION_GATE: usize = 5;
const TRIODE_GATE: usize = 4;

pub struct Tables {
    root: PathBuf,
}

impl Tables {
    pub fn open(root: &Path) -> Result<Tables, TableError> {
        let metadata = std::fs::metadata(root).map_err(|source| TableError::Read {
            path: root.display().to_string(),
            source,
        })?;
        if !metadata.is_dir() {
            return Err(TableError::Invalid {
                path: root.display().to_string(),
                message: "is not a folder".into(),
            });
        }
        Ok(Tables {
            root: root.to_path_buf(),
        })
    }

    // Pelgrom coefficient of a model from the mismatch run
    pub fn avt_mv_um(&self, model: &str) -> Result<f64, TableError> {
        let path = super::mismatch_path(&self.root);
        let spreads = super::mismatch::read(&path)?;
        super::mismatch::fit(&spreads, model).map_err(|e| TableError::Invalid {
            path: path.display().to_string(),
            message: e.to_string(),
        })
    }

    // VGS spread of the kit's per-instance length draw, at every swept length and density
    pub fn length_table(&self) -> Result<super::length::LengthTable, TableError> {
        let spreads = super::length::read(&super::length_path(&self.root))?;
        Ok(super::length::LengthTable::new(spreads))
    }

    pub fn device(&self, corner: &str, model: &str) -> Result<DeviceTable, TableError> {
        DeviceTable::load(
            model,
            corner,
            &saturation_path(&self.root, corner, model),
            &triode_path(&self.root, corner, model),
        )
    }
}

// PMOS voltages are magnitudes (vds_v is VSD, vsb_v is VBS)
#[derive(Debug, Clone, Copy)]
pub struct Bias {
    pub temp_c: f64,
    pub l_um: f64,
    pub finger_um: f64,
    pub vds_v: f64,
    pub vsb_v: f64,
}

#[derive(Debug, Clone, Copy)]
pub struct TriodeBias {
    pub temp_c: f64,
    pub l_um: f64,
    pub finger_um: f64,
    pub vsb_v: f64,
}

#[derive(Debug, Clone, Copy, PartialEq, Default)]
pub struct Point {
    pub vgs_v: f64,
    pub id_ua_per_um: f64,
    pub gm_id_per_v: f64,
    pub gm_us_per_um: f64,
    pub gmb_us_per_um: f64,
    pub gds_us_per_um: f64,
    pub cgg_ff_per_um: f64,
    pub cgd_ff_per_um: f64,
    pub cdb_ff_per_um: f64,
    pub vdsat_v: f64,
}

impl Point {
    fn from_values(vgs_v: f64, values: [f64; 9]) -> Point {
        let [id, gm_id, gm, gmb, gds, cgg, cgd, cdb, vdsat] = values;
        Point {
            vgs_v,
            id_ua_per_um: id,
            gm_id_per_v: gm_id,
            gm_us_per_um: gm,
            gmb_us_per_um: gmb,
            gds_us_per_um: gds,
            cgg_ff_per_um: cgg,
            cgd_ff_per_um: cgd,
            cdb_ff_per_um: cdb,
            vdsat_v: vdsat,
        }
    }

    fn values(&self) -> [f64; 9] {
        [
            self.id_ua_per_um,
            self.gm_id_per_v,
            self.gm_us_per_um,
            self.gmb_us_per_um,
            self.gds_us_per_um,
            self.cgg_ff_per_um,
            self.cgd_ff_per_um,
            self.cdb_ff_per_um,
            self.vdsat_v,
        ]
    }

    fn lerp(&self, other: &Point, weight: f64) -> Point {
        let (a, b) = (self.values(), other.values());
        Point::from_values(
            lerp(self.vgs_v, other.vgs_v, weight),
            std::array::from_fn(|k| lerp(a[k], b[k], weight)),
        )
    }
}

pub struct DeviceTable {
    model: String,
    corner: String,
    polarity: Polarity,
    saturation: Table,
    triode: Table,
}

impl DeviceTable {
    pub fn load(
        model: &str,
        corner: &str,
        saturation_path: &Path,
        triode_path: &Path,
    ) -> Result<DeviceTable, TableError> {
        let polarity = polarity_of(model).ok_or_else(|| TableError::Invalid {
            path: saturation_path.display().to_string(),
            message: format!("model '{model}' is not a device of the kit"),
        })?;
        let label = format!("{model} {corner}");
        let saturation = Table::read(
            saturation_path,
            corner,
            &label,
            &saturation_header(polarity),
            6,
        )?;
        let triode = Table::read(triode_path, corner, &label, &triode_header(polarity), 5)?;
        Ok(DeviceTable {
            model: model.to_string(),
            corner: corner.to_string(),
            polarity,
            saturation,
            triode,
        })
    }

    pub fn model(&self) -> &str {
        &self.model
    }

    pub fn corner(&self) -> &str {
        &self.corner
    }

    pub fn polarity(&self) -> Polarity {
        self.polarity
    }

    pub fn temperatures_c(&self) -> &[f64] {
        &self.saturation.axes[TEMP]
    }

    pub fn lengths_um(&self) -> &[f64] {
        &self.saturation.axes[LENGTH]
    }

    pub fn finger_widths_um(&self) -> &[f64] {
        &self.saturation.axes[FINGER]
    }

    pub fn vsb_v(&self) -> &[f64] {
        &self.saturation.axes[BULK]
    }

    pub fn vds_v(&self) -> &[f64] {
        &self.saturation.axes[DRAIN]
    }

    pub fn vgs_v(&self) -> &[f64] {
        &self.saturation.axes[SATURATION_GATE]
    }

    // one gate sweep, blended from the four (drain, bulk) blocks around the bias
    pub fn curve(&self, bias: &Bias) -> Result<Vec<Point>, TableError> {
        let blend = self.blend(bias)?;
        Ok((0..self.vgs_v().len()).map(|gate| blend.point(gate)).collect())
    }

    pub fn at_vgs(&self, bias: &Bias, vgs: f64) -> Result<Point, TableError> {
        let blend = self.blend(bias)?;
        let (low, high, weight) = self.saturation.bracket(SATURATION_GATE, vgs)?;
        Ok(blend.point(low).lerp(&blend.point(high), weight))
    }

    pub fn peak_gm_id(&self, bias: &Bias) -> Result<Point, TableError> {
        let curve = self.curve(bias)?;
        Ok(curve[peak_index(&curve)])
    }

    // strong-inversion side only, where gm/ID falls as VGS rises
    pub fn at_gm_id(&self, bias: &Bias, gm_id: f64) -> Result<Point, TableError> {
        let curve = self.curve(bias)?;
        let peak_at = peak_index(&curve);
        let peak = &curve[peak_at];
        let gate = self.gate_name();
        if gm_id > peak.gm_id_per_v {
            return Err(self.out_of_grid(format!(
                "gm_id {gm_id} /V is above the peak {} /V at {gate} {} V",
                short(peak.gm_id_per_v),
                short(peak.vgs_v)
            )));
        }
        let branch = &curve[peak_at..];
        crossing(branch, gm_id, |point| point.gm_id_per_v).ok_or_else(|| {
            let last = branch.last().expect("a curve has points");
            self.out_of_grid(format!(
                "gm_id {gm_id} /V is below the last point {} /V at {gate} {} V",
                short(last.gm_id_per_v),
                short(last.vgs_v)
            ))
        })
    }

    // the drain current rises with VGS, so the first crossing is found by bisection
    pub fn at_current_density(&self, bias: &Bias, id_ua_per_um: f64) -> Result<Point, TableError> {
        let blend = self.blend(bias)?;
        let last = self.vgs_v().len() - 1;
        let (first_point, last_point) = (blend.point(0), blend.point(last));
        if !(id_ua_per_um >= first_point.id_ua_per_um && id_ua_per_um <= last_point.id_ua_per_um) {
            return Err(self.out_of_grid(format!(
                "id_ua_per_um {id_ua_per_um} uA/um is outside the curve's {} .. {} uA/um",
                short(first_point.id_ua_per_um),
                short(last_point.id_ua_per_um)
            )));
        }
        let (mut low, mut high) = (0, last);
        while high - low > 1 {
            let middle = (low + high) / 2;
            if blend.point(middle).id_ua_per_um < id_ua_per_um {
                low = middle;
            } else {
                high = middle;
            }
        }
        let (below, above) = (blend.point(low), blend.point(high));
        let span = above.id_ua_per_um - below.id_ua_per_um;
        let weight = if span > 0.0 { (id_ua_per_um - below.id_ua_per_um) / span } else { 0.0 };
        Ok(below.lerp(&above, weight))
    }

    // total width in um (fingers times finger width) that carries id_ua at gm_id
    pub fn width_for(&self, bias: &Bias, id_ua: f64, gm_id: f64) -> Result<f64, TableError> {
        if !(id_ua > 0.0 && id_ua.is_finite()) {
            return Err(self.out_of_grid(format!("a drain current of {id_ua} uA cannot be sized")));
        }
        let point = self.at_gm_id(bias, gm_id)?;
        Ok(id_ua / point.id_ua_per_um)
    }

    pub fn triode_conductance(&self, bias: &TriodeBias, vgs: f64) -> Result<f64, TableError> {
        let table = &self.triode;
        let temp = table.exact(TEMP, bias.temp_c)?;
        let length = table.exact(LENGTH, bias.l_um)?;
        let finger = table.exact(FINGER, bias.finger_um)?;
        let (bulk_low, bulk_high, bulk_weight) = table.bracket(BULK, bias.vsb_v)?;
        let (gate_low, gate_high, gate_weight) = table.bracket(TRIODE_GATE, vgs)?;

        let cell = |bulk, gate| table.cell(&[temp, length, finger, bulk, gate])[0];
        Ok(lerp(
            lerp(
                cell(bulk_low, gate_low),
                cell(bulk_low, gate_high),
                gate_weight,
            ),
            lerp(
                cell(bulk_high, gate_low),
                cell(bulk_high, gate_high),
                gate_weight,
            ),
            bulk_weight,
        ))
    }

    pub fn ron_ohm_um(&self, bias: &TriodeBias, vgs: f64) -> Result<f64, TableError> {
        let conductance = self.triode_conductance(bias, vgs)?;
        if conductance <= 0.0 {
            return Err(self.out_of_grid(format!(
                "the channel conductance at {vgs} V is {conductance} uS/um, so the device is off"
            )));
        }
        Ok(1e6 / conductance)
    }

    // linear-extrapolation threshold: the tangent at the steepest point of the triode
    // conductance, taken to zero conductance
    pub fn threshold_v(&self, bias: &TriodeBias) -> Result<f64, TableError> {
        let gates = &self.triode.axes[TRIODE_GATE];
        let conductance = gates
            .iter()
            .map(|&vgs| self.triode_conductance(bias, vgs))
            .collect::<Result<Vec<f64>, _>>()?;
        let mut steepest: Option<(usize, f64)> = None;
        for i in 1..gates.len() - 1 {
            let slope = (conductance[i + 1] - conductance[i - 1]) / (gates[i + 1] - gates[i - 1]);
            if steepest.map_or(true, |(_, best)| slope > best) {
                steepest = Some((i, slope));
            }
        }
        match steepest {
            Some((i, slope)) if slope > 0.0 => Ok(gates[i] - conductance[i] / slope),
            _ => Err(self.out_of_grid("the triode conductance never rises, so no threshold".into())),
        }
    }

    fn blend(&self, bias: &Bias) -> Result<Blend<'_>, TableError> {
        let table = &self.saturation;
        let temp = table.exact(TEMP, bias.temp_c)?;
        let length = table.exact(LENGTH, bias.l_um)?;
        let finger = table.exact(FINGER, bias.finger_um)?;
        let (bulk_low, bulk_high, bulk_weight) = table.bracket(BULK, bias.vsb_v)?;
        let (drain_low, drain_high, drain_weight) = table.bracket(DRAIN, bias.vds_v)?;
        Ok(Blend {
            table,
            fixed: [temp, length, finger],
            bulk: (bulk_low, bulk_high, bulk_weight),
            drain: (drain_low, drain_high, drain_weight),
        })
    }

    fn gate_name(&self) -> &'static str {
        self.saturation.names[SATURATION_GATE]
    }

    fn out_of_grid(&self, message: String) -> TableError {
        TableError::OutOfGrid(format!("{}: {message}", self.saturation.label))
    }
}

struct Blend<'a> {
    table: &'a Table,
    fixed: [usize; 3],
    bulk: (usize, usize, f64),
    drain: (usize, usize, f64),
}

impl Blend<'_> {
    fn point(&self, gate: usize) -> Point {
        let [temp, length, finger] = self.fixed;
        let (bulk_low, bulk_high, bulk_weight) = self.bulk;
        let (drain_low, drain_high, drain_weight) = self.drain;
        let cell = |bulk, drain| self.table.cell(&[temp, length, finger, bulk, drain, gate]);
        let (low_low, low_high) = (cell(bulk_low, drain_low), cell(bulk_low, drain_high));
        let (high_low, high_high) = (cell(bulk_high, drain_low), cell(bulk_high, drain_high));
        let values = std::array::from_fn(|k| {
            lerp(
                lerp(low_low[k], low_high[k], drain_weight),
                lerp(high_low[k], high_high[k], drain_weight),
                bulk_weight,
            )
        });
        Point::from_values(self.table.axes[SATURATION_GATE][gate], values)
    }
}

struct Table {
    label: String,
    names: Vec<&'static str>,
    axes: Vec<Vec<f64>>,
    width: usize,
    values: Vec<f64>,
}

impl Table {
    fn read(
        path: &Path,
        corner: &str,
        label: &str,
        columns: &[&'static str],
        axis_count: usize,
    ) -> Result<Table, TableError> {
        let shown = path.display().to_string();
        let text = std::fs::read_to_string(path).map_err(|source| TableError::Read {
            path: shown.clone(),
            source,
        })?;
        let invalid = |message: String| TableError::Invalid {
            path: shown.clone(),
            message,
        };
        let row_error = |line: usize, message: String| TableError::Row {
            path: shown.clone(),
            line,
            message,
        };

        // comments, header and rows
        let mut library_seen = false;
        let mut header: Option<(usize, Vec<usize>)> = None;
        let mut rows: Vec<(usize, Vec<f64>)> = Vec::new();
        for (index, line) in text.lines().enumerate() {
            let number = index + 1;
            if let Some(comment) = line.strip_prefix('#') {
                let words: Vec<&str> = comment.split_whitespace().collect();
                if words.first() != Some(&"library") {
                    continue;
                }
                if words.len() != 3 || words[1] != LIBRARY {
                    return Err(row_error(
                        number,
                        format!(
                            "library line '{}' is not '# library {LIBRARY} <corner>'",
                            line.trim()
                        ),
                    ));
                }
                if words[2] != corner {
                    return Err(invalid(format!(
                        "the table was swept at corner {}, but {corner} was asked for",
                        words[2]
                    )));
                }
                library_seen = true;
                continue;
            }
            if line.trim().is_empty() {
                continue;
            }

            let fields: Vec<&str> = line.split('\t').map(str::trim).collect();
            let Some((field_count, positions)) = &header else {
                let positions = columns
                    .iter()
                    .map(|column| {
                        fields
                            .iter()
                            .position(|field| field == column)
                            .ok_or_else(|| invalid(format!("the header has no column {column}")))
                    })
                    .collect::<Result<Vec<_>, _>>()?;
                header = Some((fields.len(), positions));
                continue;
            };
            if fields.len() != *field_count {
                return Err(row_error(
                    number,
                    format!("{} fields, but the header has {field_count}", fields.len()),
                ));
            }
            let mut numbers = Vec::with_capacity(fields.len());
            for field in &fields {
                match field.parse::<f64>() {
                    Ok(value) if value.is_finite() => numbers.push(value),
                    _ => {
                        return Err(row_error(
                            number,
                            format!("'{field}' is not a finite number"),
                        ))
                    }
                }
            }
            rows.push((number, positions.iter().map(|&p| numbers[p]).collect()));
        }
        if !library_seen {
            return Err(invalid(format!("no '# library {LIBRARY} {corner}' line")));
        }
        if rows.is_empty() {
            return Err(invalid("the table has no rows".into()));
        }

        // swept values of each axis
        let axes: Vec<Vec<f64>> = (0..axis_count)
            .map(|axis| {
                let mut values: Vec<f64> = rows.iter().map(|(_, row)| row[axis]).collect();
                values.sort_by(f64::total_cmp);
                values.dedup_by(|next, kept| *next - *kept <= MATCH);
                values
            })
            .collect();
        let width = columns.len() - axis_count;
        let cells: usize = axes.iter().map(Vec::len).product();
        let mut table = Table {
            label: label.to_string(),
            names: columns[..axis_count].to_vec(),
            axes,
            width,
            values: vec![f64::NAN; cells * width],
        };

        // rows into their cells
        let mut filled = vec![false; cells];
        for (number, row) in &rows {
            let index: Vec<usize> = table
                .axes
                .iter()
                .zip(row)
                .map(|(axis, &value)| axis.partition_point(|&swept| swept < value - MATCH))
                .collect();
            let cell = table.flat(&index);
            if filled[cell] {
                return Err(row_error(*number, "repeats an earlier row".into()));
            }
            filled[cell] = true;
            table.values[cell * width..(cell + 1) * width].copy_from_slice(&row[axis_count..]);
        }

        // each block must sweep the same gate points
        if let Some(cell) = filled.iter().position(|&done| !done) {
            let mut rest = cell;
            let mut missing = vec![0.0; axis_count];
            for axis in (0..axis_count).rev() {
                let count = table.axes[axis].len();
                missing[axis] = table.axes[axis][rest % count];
                rest /= count;
            }
            let names: Vec<String> = table
                .names
                .iter()
                .zip(&missing)
                .map(|(name, value)| format!("{name} {value}"))
                .collect();
            return Err(invalid(format!("no row for {}", names.join(", "))));
        }
        Ok(table)
    }

    fn flat(&self, index: &[usize]) -> usize {
        index
            .iter()
            .zip(&self.axes)
            .fold(0, |flat, (&i, axis)| flat * axis.len() + i)
    }

    fn cell(&self, index: &[usize]) -> &[f64] {
        let start = self.flat(index) * self.width;
        &self.values[start..start + self.width]
    }

    fn out_of_grid(&self, message: String) -> TableError {
        TableError::OutOfGrid(format!("{}: {message}", self.label))
    }

    fn exact(&self, axis: usize, value: f64) -> Result<usize, TableError> {
        let swept = &self.axes[axis];
        swept
            .iter()
            .position(|&v| (v - value).abs() <= MATCH)
            .ok_or_else(|| {
                let list: Vec<String> = swept.iter().map(f64::to_string).collect();
                self.out_of_grid(format!(
                    "{} {value} is not swept ({})",
                    self.names[axis],
                    list.join(", ")
                ))
            })
    }

    // the two neighbouring points and the weight of the upper one; a swept
    // value returns the same point twice so that its row comes back unchanged
    fn bracket(&self, axis: usize, value: f64) -> Result<(usize, usize, f64), TableError> {
        let swept = &self.axes[axis];
        let high = swept.partition_point(|&v| v < value - MATCH);
        if high < swept.len() && (swept[high] - value).abs() <= MATCH {
            return Ok((high, high, 0.0));
        }
        let (first, last) = (swept[0], swept[swept.len() - 1]);
        if !(value > first && value < last) {
            return Err(self.out_of_grid(format!(
                "{} {value} V is outside the swept {first} .. {last} V",
                self.names[axis]
            )));
        }
        let low = high - 1;
        Ok((low, high, (value - swept[low]) / (swept[high] - swept[low])))
    }
}

fn lerp(low: f64, high: f64, weight: f64) -> f64 {
    low + (high - low) * weight
}

fn peak_index(curve: &[Point]) -> usize {
    (1..curve.len()).fold(0, |best, i| {
        if curve[i].gm_id_per_v > curve[best].gm_id_per_v {
            i
        } else {
            best
        }
    })
}

// first crossing of the target
fn crossing(curve: &[Point], target: f64, column: impl Fn(&Point) -> f64) -> Option<Point> {
    for (i, point) in curve.iter().enumerate() {
        let here = column(point);
        if here == target {
            return Some(*point);
        }
        if let Some(next) = curve.get(i + 1) {
            let there = column(next);
            if (here - target) * (there - target) < 0.0 {
                return Some(point.lerp(next, (target - here) / (there - here)));
            }
        }
    }
    None
}

// four significant digits for values taken from a curve
fn short(value: f64) -> String {
    if value == 0.0 || !value.is_finite() {
        return value.to_string();
    }
    let decimals = (3 - value.abs().log10().floor() as i32).max(0) as usize;
    format!("{value:.decimals$}")
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn peak_is_found_first_last_and_inside() {
        let curve = |values: &[f64]| -> Vec<Point> {
            values.iter().map(|&gm_id_per_v| Point { gm_id_per_v, ..Point::default() }).collect()
        };
        assert_eq!(peak_index(&curve(&[30.0, 20.0, 10.0])), 0);
        assert_eq!(peak_index(&curve(&[10.0, 20.0, 30.0])), 2);
        assert_eq!(peak_index(&curve(&[10.0, 30.0, 20.0])), 1);
    }

    use tempfile::TempDir;

    const LENGTHS: [f64; 2] = [0.45, 1.0];
    const VSB: [f64; 2] = [0.0, 0.4];
    const VDS: [f64; 2] = [0.3, 1.65];
    const GATES: usize = 16;

    fn vgs(step: usize) -> f64 {
        step as f64 / 10.0
    }

    // EKV-like drain current with a leakage floor, so that gm/ID peaks in weak
    // inversion and falls on both sides
    fn row(l: f64, vsb: f64, vds: f64, vgs: f64) -> [f64; 9] {
        let (n, ut, leakage) = (1.3, 0.0257, 1e-3);
        let threshold = 0.5 + 0.4 * ((0.8 + vsb).sqrt() - 0.8f64.sqrt());
        let beta = 200.0 / l * (1.0 + 0.1 * vds);
        let x = (vgs - threshold) / (2.0 * n * ut);
        let soft = x.exp().ln_1p();
        let sigma = 1.0 / (1.0 + (-x).exp());
        let channel = 2.0 * n * beta * ut * ut * soft * soft;
        let id = channel + leakage;
        let gm = 2.0 * beta * ut * soft * sigma;
        [
            id,
            gm / id,
            gm,
            0.2 * gm,
            channel * 0.1 / (1.0 + 0.1 * vds),
            0.8 + 0.6 * sigma,
            0.3,
            0.5 / (1.0 + vds).sqrt(),
            2.0 * n * ut * soft + 4.0 * ut,
        ]
    }

    fn gch(l: f64, vsb: f64, vgs: f64) -> f64 {
        let threshold = 0.5 + 0.4 * ((0.8 + vsb).sqrt() - 0.8f64.sqrt());
        let x = (vgs - threshold) / (2.0 * 1.3 * 0.0257);
        400.0 / l * 2.0 * 1.3 * 0.0257 * x.exp().ln_1p()
    }

    fn line(values: &[f64]) -> String {
        let fields: Vec<String> = values.iter().map(f64::to_string).collect();
        fields.join("\t") + "\n"
    }

    fn saturation_text(polarity: Polarity, corner: &str) -> String {
        let mut text = format!("# gate sweep\n# library {LIBRARY} {corner}\n");
        text += &(saturation_header(polarity).join("\t") + "\n");
        for l in LENGTHS {
            for vsb in VSB {
                for vds in VDS {
                    for step in 0..GATES {
                        let mut values = vec![27.0, l, 2.0, vsb, vds, vgs(step)];
                        values.extend(row(l, vsb, vds, vgs(step)));
                        text += &line(&values);
                    }
                }
            }
        }
        text
    }

    fn triode_text(polarity: Polarity, corner: &str) -> String {
        let mut text = format!("# library {LIBRARY} {corner}\n");
        text += &(triode_header(polarity).join("\t") + "\n");
        for l in LENGTHS {
            for vsb in VSB {
                for step in 0..GATES {
                    text += &line(&[27.0, l, 2.0, vsb, vgs(step), gch(l, vsb, vgs(step))]);
                }
            }
        }
        text
    }

    fn write(root: &Path, model: &str, saturation: &str, triode: &str) {
        std::fs::create_dir_all(root.join("mos_tt")).unwrap();
        std::fs::write(saturation_path(root, "mos_tt", model), saturation).unwrap();
        std::fs::write(triode_path(root, "mos_tt", model), triode).unwrap();
    }

    fn nmos_with(saturation: &str) -> Result<DeviceTable, TableError> {
        let root = TempDir::new().unwrap();
        write(
            root.path(),
            "sg13_hv_nmos",
            saturation,
            &triode_text(Polarity::N, "mos_tt"),
        );
        Tables::open(root.path())?.device("mos_tt", "sg13_hv_nmos")
    }

    fn nmos() -> DeviceTable {
        nmos_with(&saturation_text(Polarity::N, "mos_tt")).unwrap()
    }

    fn bias(l_um: f64, vds_v: f64, vsb_v: f64) -> Bias {
        Bias {
            temp_c: 27.0,
            l_um,
            finger_um: 2.0,
            vds_v,
            vsb_v,
        }
    }

    fn out_of_grid(result: Result<impl std::fmt::Debug, TableError>) -> String {
        match result {
            Err(TableError::OutOfGrid(message)) => message,
            other => panic!("expected OutOfGrid, got {other:?}"),
        }
    }

    #[test]
    fn grid_point_returns_its_row() {
        let table = nmos();
        let point = table.at_vgs(&bias(1.0, 1.65, 0.4), 0.9).unwrap();
        assert_eq!(point, Point::from_values(0.9, row(1.0, 0.4, 1.65, 0.9)));
        assert_eq!(table.vgs_v().len(), GATES);
    }

    #[test]
    fn midway_is_the_average() {
        let table = nmos();
        let point = table.at_vgs(&bias(0.45, 0.975, 0.2), 0.8).unwrap();
        let corners = [(0.0, 0.3), (0.0, 1.65), (0.4, 0.3), (0.4, 1.65)];
        let average: Vec<f64> = (0..9)
            .map(|k| {
                corners
                    .iter()
                    .map(|&(vsb, vds)| row(0.45, vsb, vds, 0.8)[k])
                    .sum::<f64>()
                    / 4.0
            })
            .collect();
        for (got, want) in point.values().iter().zip(&average) {
            assert!(
                (got - want).abs() <= 1e-9 * want.abs(),
                "{got} against {want}"
            );
        }

        let between = table.at_vgs(&bias(0.45, 0.3, 0.0), 0.85).unwrap();
        let want = (row(0.45, 0.0, 0.3, 0.8)[0] + row(0.45, 0.0, 0.3, 0.9)[0]) / 2.0;
        assert!((between.id_ua_per_um - want).abs() <= 1e-9 * want);
    }

    #[test]
    fn gm_id_is_found_above_the_peak() {
        let table = nmos();
        let bias = bias(0.45, 0.3, 0.0);
        let peak = table.peak_gm_id(&bias).unwrap();
        assert!(
            peak.vgs_v > 0.0 && peak.vgs_v < 1.0,
            "peak at {}",
            peak.vgs_v
        );

        let point = table.at_gm_id(&bias, 10.0).unwrap();
        assert!(point.vgs_v > peak.vgs_v);
        assert!((point.gm_id_per_v - 10.0).abs() < 1e-9);

        let last = *table.curve(&bias).unwrap().last().unwrap();
        assert_eq!(table.at_gm_id(&bias, peak.gm_id_per_v).unwrap(), peak);
        assert_eq!(table.at_gm_id(&bias, last.gm_id_per_v).unwrap(), last);
        out_of_grid(table.at_gm_id(&bias, peak.gm_id_per_v + 0.01));
        out_of_grid(table.at_gm_id(&bias, last.gm_id_per_v - 0.01));
    }

    #[test]
    fn current_density_finds_its_gate_point() {
        let table = nmos();
        let bias = bias(1.0, 0.3, 0.4);
        let id = row(1.0, 0.4, 0.3, 1.2)[0];
        assert_eq!(table.at_current_density(&bias, id).unwrap().vgs_v, 1.2);
        out_of_grid(table.at_current_density(&bias, 1e6));
    }

    #[test]
    fn width_is_current_over_density() {
        let table = nmos();
        let gm_id = row(0.45, 0.0, 1.65, 1.0)[1];
        let width = table
            .width_for(&bias(0.45, 1.65, 0.0), 50.0, gm_id)
            .unwrap();
        assert_eq!(width, 50.0 / row(0.45, 0.0, 1.65, 1.0)[0]);
    }

    #[test]
    fn ron_is_inverse_conductance() {
        let table = nmos();
        let bias = TriodeBias {
            temp_c: 27.0,
            l_um: 1.0,
            finger_um: 2.0,
            vsb_v: 0.0,
        };
        assert_eq!(
            table.triode_conductance(&bias, 1.5).unwrap(),
            gch(1.0, 0.0, 1.5)
        );
        assert_eq!(
            table.ron_ohm_um(&bias, 1.5).unwrap(),
            1e6 / gch(1.0, 0.0, 1.5)
        );
        out_of_grid(table.triode_conductance(&bias, 1.51));
    }

    #[test]
    fn values_past_the_ends_are_refused() {
        let table = nmos();
        let inside = bias(0.45, 0.3, 0.0);
        out_of_grid(table.at_vgs(&inside, -0.01));
        out_of_grid(table.at_vgs(&inside, 1.51));
        assert!(table.at_vgs(&inside, 1.5).is_ok());
        let message = out_of_grid(table.at_vgs(&bias(0.45, 1.7, 0.0), 1.0));
        assert!(
            message.contains("vds_v 1.7 V is outside the swept 0.3 .. 1.65 V"),
            "{message}"
        );
        out_of_grid(table.at_vgs(&bias(0.45, 0.29, 0.0), 1.0));
        out_of_grid(table.at_vgs(&bias(0.45, 0.3, -0.01), 1.0));
        out_of_grid(table.at_vgs(&bias(0.45, 0.3, 0.41), 1.0));
        for temp_c in [26.9, 27.1] {
            out_of_grid(table.at_vgs(&Bias { temp_c, ..inside }, 1.0));
        }
    }

    #[test]
    fn unswept_length_and_finger_are_refused() {
        let table = nmos();
        let message = out_of_grid(table.at_vgs(&bias(0.6, 0.3, 0.0), 1.0));
        assert!(
            message.contains("l_um 0.6 is not swept (0.45, 1)"),
            "{message}"
        );
        let message = out_of_grid(table.at_vgs(
            &Bias {
                finger_um: 5.0,
                ..bias(0.45, 0.3, 0.0)
            },
            1.0,
        ));
        assert!(message.contains("finger_um 5"), "{message}");
    }

    // the case sweeps 2 um fingers alone; one nm either side is another width
    #[test]
    fn finger_just_outside_the_swept_width_is_refused() {
        let table = nmos();
        assert!(table.at_vgs(&bias(0.45, 0.3, 0.0), 1.0).is_ok());
        for finger_um in [1.999, 2.001] {
            let message = out_of_grid(table.at_vgs(&Bias { finger_um, ..bias(0.45, 0.3, 0.0) }, 1.0));
            assert!(message.contains(&format!("finger_um {finger_um} is not swept")), "{message}");
        }
    }

    #[test]
    fn missing_file_is_a_read_error() {
        let root = TempDir::new().unwrap();
        match Tables::open(root.path())
            .unwrap()
            .device("mos_ff", "sg13_hv_nmos")
        {
            Err(TableError::Read { path, .. }) => {
                assert!(path.ends_with("sg13_hv_nmos.tsv"), "{path}")
            }
            other => panic!("expected a read error, got {:?}", other.err()),
        }
    }

    #[test]
    fn garbled_rows_name_their_line() {
        let text = saturation_text(Polarity::N, "mos_tt");
        let garbled = text.replacen("\n27\t0.45\t2\t", "\n27\t0.45\tx2\t", 1);
        let widened = text.replacen("\n27\t0.45\t2\t", "\n27\t0.45\t2\t2\t", 1);
        for bad in [garbled, widened] {
            match nmos_with(&bad) {
                Err(TableError::Row { line, .. }) => assert_eq!(line, 4),
                other => panic!("expected a row error, got {:?}", other.err()),
            }
        }
    }

    #[test]
    fn missing_column_is_named() {
        let text = saturation_text(Polarity::N, "mos_tt").replace("gds_us_per_um", "gds");
        let error = nmos_with(&text).err().unwrap().to_string();
        assert!(error.contains("gds_us_per_um"), "{error}");
    }

    #[test]
    fn other_corner_is_refused() {
        let error = nmos_with(&saturation_text(Polarity::N, "mos_ss"))
            .err()
            .unwrap()
            .to_string();
        assert!(error.contains("mos_ss"), "{error}");
        let text = saturation_text(Polarity::N, "mos_tt").replace("# library", "# lib");
        assert!(nmos_with(&text).is_err());
    }

    #[test]
    fn pmos_reads_its_own_columns() {
        let root = TempDir::new().unwrap();
        let model = "sg13_hv_pmos";
        write(
            root.path(),
            model,
            &saturation_text(Polarity::P, "mos_tt"),
            &triode_text(Polarity::P, "mos_tt"),
        );
        let table = Tables::open(root.path())
            .unwrap()
            .device("mos_tt", model)
            .unwrap();
        assert_eq!(table.polarity(), Polarity::P);
        let point = table.at_vgs(&bias(0.45, 0.3, 0.4), 1.1).unwrap();
        assert_eq!(point, Point::from_values(1.1, row(0.45, 0.4, 0.3, 1.1)));
        let message = out_of_grid(table.at_vgs(&bias(0.45, 1.7, 0.0), 1.0));
        assert!(message.contains("vsd_v 1.7"), "{message}");

        write(
            root.path(),
            model,
            &saturation_text(Polarity::N, "mos_tt"),
            "",
        );
        let error = Tables::open(root.path())
            .unwrap()
            .device("mos_tt", model)
            .err()
            .unwrap();
        assert!(error.to_string().contains("vbs_v"), "{error}");
    }
}
