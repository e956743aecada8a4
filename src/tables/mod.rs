pub mod length;
pub mod lookup;
pub mod mismatch;
pub mod summary;
pub mod sweep;

use std::path::{Path, PathBuf};

use serde::Deserialize;
use thiserror::Error;

use crate::design::{kit_root, load_toml, parse_toml, DesignError, Polarity, KIT, KIT_DEVICES};

#[derive(Debug, Error)]
pub enum TableError {
    #[error("{path}: cannot read: {source}")]
    Read {
        path: String,
        source: std::io::Error,
    },
    #[error("{path}: {message}")]
    Invalid { path: String, message: String },
    #[error("{path}:{line}: {message}")]
    Row {
        path: String,
        line: usize,
        message: String,
    },
    #[error("{0}")]
    OutOfGrid(String),
    #[error(transparent)]
    Grid(#[from] DesignError),
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Grid {
    pub kit: String,
    pub library: String,
    pub corners: Vec<String>,
    pub temperatures_c: Vec<f64>,
    pub vsb_v: Vec<f64>,
    pub vds_v: Vec<f64>,
    pub vgs_max_v: f64,
    pub vgs_step_v: f64,
    pub triode_vds_v: f64,
    pub finger_widths_um: Vec<f64>,
    pub fingers: u32,
    pub device: Vec<SweptDevice>,
    pub mismatch: MismatchGrid,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct SweptDevice {
    pub model: String,
    pub lengths_um: Vec<f64>,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct MismatchGrid {
    pub library: String,
    pub seed: u64,
    pub pairs: u32,
    pub current_ua_per_square: f64,
    pub areas_um: Vec<[f64; 2]>,
    pub length: length::LengthGrid,
}

// the voltage columns of a table, named in each device's own sense
pub struct Axes {
    pub gate: &'static str,
    pub drain: &'static str,
    pub bulk: &'static str,
}

pub const NMOS_AXES: Axes = Axes {
    gate: "vgs_v",
    drain: "vds_v",
    bulk: "vsb_v",
};

pub const PMOS_AXES: Axes = Axes {
    gate: "vsg_v",
    drain: "vsd_v",
    bulk: "vbs_v",
};

pub fn axes(polarity: Polarity) -> &'static Axes {
    match polarity {
        Polarity::N => &NMOS_AXES,
        Polarity::P => &PMOS_AXES,
    }
}

// per unit width of the whole device; PMOS voltages are magnitudes
pub const VALUE_COLUMNS: [&str; 9] = [
    "id_ua_per_um",
    "gm_id_per_v",
    "gm_us_per_um",
    "gmb_us_per_um",
    "gds_us_per_um",
    "cgg_ff_per_um",
    "cgd_ff_per_um",
    "cdb_ff_per_um",
    "vdsat_v",
];

pub const TRIODE_COLUMN: &str = "gch_us_per_um";

pub fn polarity_of(model: &str) -> Option<Polarity> {
    KIT_DEVICES
        .iter()
        .find(|d| d.model == model)
        .map(|d| d.polarity)
}

// leading columns of the saturation table, in order
pub fn saturation_header(polarity: Polarity) -> Vec<&'static str> {
    let axes = axes(polarity);
    let mut columns = vec!["temp_c", "l_um", "finger_um", axes.bulk, axes.drain, axes.gate];
    columns.extend(VALUE_COLUMNS);
    columns
}

pub fn triode_header(polarity: Polarity) -> Vec<&'static str> {
    let axes = axes(polarity);
    vec!["temp_c", "l_um", "finger_um", axes.bulk, axes.gate, TRIODE_COLUMN]
}

pub fn saturation_path(root: &Path, corner: &str, model: &str) -> PathBuf {
    root.join(corner).join(format!("{model}.tsv"))
}

pub fn triode_path(root: &Path, corner: &str, model: &str) -> PathBuf {
    root.join(corner).join(format!("{model}_triode.tsv"))
}

pub fn mismatch_path(root: &Path) -> PathBuf {
    root.join("mismatch.tsv")
}

pub fn length_path(root: &Path) -> PathBuf {
    root.join("mismatch_length.tsv")
}

// a tab-separated table under its comment lines and header, in a folder made as needed
pub(crate) fn write_rows(path: &Path, header: &[&str], comments: &[String], rows: &[String]) -> anyhow::Result<()> {
    use anyhow::Context;

    let mut text = String::new();
    for comment in comments {
        text += &format!("# {comment}\n");
    }
    text += &format!("{}\n", header.join("\t"));
    for row in rows {
        text += &format!("{row}\n");
    }
    if let Some(parent) = path.parent() {
        std::fs::create_dir_all(parent).with_context(|| format!("creating {}", parent.display()))?;
    }
    std::fs::write(path, text).with_context(|| format!("writing {}", path.display()))
}

// one row of a table read by read_columns, whose fields are parsed with the row's place in errors
pub(crate) struct Row<'a> {
    pub path: &'a Path,
    pub line: usize,
    pub names: &'a [&'a str],
    pub fields: Vec<String>,
}

impl Row<'_> {
    pub fn fault(&self, message: String) -> TableError {
        TableError::Row {
            path: self.path.display().to_string(),
            line: self.line,
            message,
        }
    }

    // a finite number that `accept` takes
    pub fn number(&self, column: usize, accept: fn(f64) -> bool, wanted: &str) -> Result<f64, TableError> {
        let field = &self.fields[column];
        field
            .parse::<f64>()
            .ok()
            .filter(|value| value.is_finite() && accept(*value))
            .ok_or_else(|| self.fault(format!("{} '{field}' is not {wanted}", self.names[column])))
    }

    pub fn whole(&self, column: usize) -> Result<u64, TableError> {
        let field = &self.fields[column];
        field
            .parse::<u64>()
            .map_err(|_| self.fault(format!("{} '{field}' is not a whole number", self.names[column])))
    }

    pub fn model(&self) -> Result<String, TableError> {
        let model = &self.fields[0];
        if polarity_of(model).is_none() {
            return Err(self.fault(format!("model '{model}' is not a kit device")));
        }
        Ok(model.clone())
    }
}

// the rows of a tab-separated table below its comments and header, each with its fields in the
// order of `wanted`
pub(crate) fn read_rows<'a>(path: &'a Path, wanted: &'a [&'a str]) -> Result<Vec<Row<'a>>, TableError> {
    Ok(read_columns(path, wanted)?
        .into_iter()
        .map(|(line, fields)| Row {
            path,
            line,
            names: wanted,
            fields,
        })
        .collect())
}

fn read_columns(path: &Path, wanted: &[&str]) -> Result<Vec<(usize, Vec<String>)>, TableError> {
    let shown = path.display().to_string();
    let text = std::fs::read_to_string(path).map_err(|source| TableError::Read {
        path: shown.clone(),
        source,
    })?;
    let mut lines = text
        .lines()
        .enumerate()
        .map(|(index, line)| (index + 1, line))
        .filter(|(_, line)| !line.starts_with('#') && !line.trim().is_empty());

    let Some((_, header)) = lines.next() else {
        return Err(TableError::Invalid {
            path: shown,
            message: "no header line".into(),
        });
    };
    let names: Vec<&str> = header.split('\t').map(str::trim).collect();
    let columns = wanted
        .iter()
        .map(|column| {
            names.iter().position(|name| name == column).ok_or_else(|| TableError::Invalid {
                path: shown.clone(),
                message: format!("no column {column}"),
            })
        })
        .collect::<Result<Vec<usize>, TableError>>()?;

    let mut rows = Vec::new();
    for (line, row) in lines {
        let fields: Vec<&str> = row.split('\t').map(str::trim).collect();
        if fields.len() != names.len() {
            return Err(TableError::Row {
                path: shown,
                line,
                message: format!("{} fields, the header has {}", fields.len(), names.len()),
            });
        }
        rows.push((line, columns.iter().map(|&column| fields[column].to_string()).collect()));
    }
    if rows.is_empty() {
        return Err(TableError::Invalid {
            path: shown,
            message: "no rows".into(),
        });
    }
    Ok(rows)
}

// names the kit folder by its change log and a digest of the MOS model files,
// because the kit carries no version number of its own
pub fn kit_stamp() -> Result<String, TableError> {
    use sha2::{Digest, Sha256};

    let root = kit_root();
    let changelog = root.join("CHANGELOG.md");
    let text = std::fs::read_to_string(&changelog).map_err(|source| TableError::Read {
        path: changelog.display().to_string(),
        source,
    })?;
    let release = text
        .lines()
        .find(|line| line.starts_with("## ["))
        .map(|line| line.trim_start_matches("## ").trim().to_string())
        .unwrap_or_else(|| "no release heading".into());
    let mut digest = Sha256::new();
    for file in [
        "libs.tech/ngspice/models/cornerMOShv.lib",
        "libs.tech/ngspice/models/sg13g2_moshv_mod.lib",
        "libs.tech/ngspice/models/sg13g2_moshv_parm.lib",
        "libs.tech/ngspice/models/sg13g2_moshv_mismatch.lib",
        "libs.tech/ngspice/models/sg13g2_moshv_mod_mismatch.lib",
        "libs.tech/ngspice/osdi/psp103.osdi",
    ] {
        let path = root.join(file);
        let bytes = std::fs::read(&path).map_err(|source| TableError::Read {
            path: path.display().to_string(),
            source,
        })?;
        digest.update(&bytes);
    }
    let hex: String = digest.finalize().iter().take(8).map(|b| format!("{b:02x}")).collect();
    Ok(format!("kit {} ({release}), MOS models sha256 {hex}", root.display()))
}

// what one job of the table build leaves
enum Outcome {
    Written(Vec<String>),
    Length(Vec<length::LengthSpread>),
}

// every corner's sweep, the mismatch run and the length decks, then the tables
pub fn build(grid: &Grid, out: &Path, run: &Path, jobs: usize, comments: &[String]) -> anyhow::Result<Vec<String>> {
    sweep::check_grid(grid)?;
    type Job<'a> = Box<dyn FnOnce() -> anyhow::Result<Outcome> + Send + 'a>;
    let mut work: Vec<Job> = Vec::new();

    // the length decks are the shortest, so they go last to fill the cores
    for corner in &grid.corners {
        work.push(Box::new(move || {
            let written = sweep::run_corner(grid, corner, run, out, comments)?;
            Ok(Outcome::Written(
                written
                    .iter()
                    .map(|w| format!("wrote {} ({} rows) and {}", w.saturation.display(), w.rows, w.triode.display()))
                    .collect(),
            ))
        }));
    }
    work.push(Box::new(move || {
        let spreads = mismatch::run(grid, &run.join("mismatch"))?;
        let path = mismatch_path(out);
        mismatch::write(&path, &spreads, comments)?;
        let mut lines = vec![format!("wrote {}", path.display())];
        for device in &grid.device {
            lines.push(format!("A_VT of {} is {:.2} mV um", device.model, mismatch::fit(&spreads, &device.model)?));
        }
        Ok(Outcome::Written(lines))
    }));
    let lengths: Vec<(String, Vec<f64>)> = grid.device.iter().map(|d| (d.model.clone(), d.lengths_um.clone())).collect();
    for (index, one) in length::runs(&grid.mismatch.length, &lengths)?.into_iter().enumerate() {
        work.push(Box::new(move || {
            let folder = run.join("length").join(format!("{}_{index}", one.model));
            Ok(Outcome::Length(length::run_one(&grid.mismatch.length, &grid.mismatch.library, &one, &folder)?))
        }));
    }

    let mut lines = Vec::new();
    let mut spreads = Vec::new();
    for outcome in crate::ngspice::run_parallel(jobs, work)? {
        match outcome {
            Outcome::Written(written) => lines.extend(written),
            Outcome::Length(part) => spreads.extend(part),
        }
    }
    let path = length_path(out);
    length::write(&path, &spreads, comments)?;
    lines.push(format!("wrote {} ({} rows)", path.display(), spreads.len()));
    Ok(lines)
}

// VGS points of one sweep, from 0 to vgs_max_v
pub fn vgs_points(grid: &Grid) -> usize {
    (grid.vgs_max_v / grid.vgs_step_v).round() as usize + 1
}

impl Grid {
    pub fn load(path: &Path) -> Result<Grid, TableError> {
        Ok(load_toml(path, Grid::validate)?)
    }

    pub fn parse(text: &str, shown: &str) -> Result<Grid, TableError> {
        Ok(parse_toml(text, shown, Grid::validate)?)
    }

    pub fn lengths(&self, model: &str) -> Option<&[f64]> {
        self.device
            .iter()
            .find(|d| d.model == model)
            .map(|d| d.lengths_um.as_slice())
    }

    fn validate(&self) -> Result<(), String> {
        if self.kit != KIT {
            return Err(format!("kit '{}' is not supported, only {KIT} is", self.kit));
        }
        if self.corners.is_empty() {
            return Err("corners is empty".into());
        }
        for corner in &self.corners {
            if !corner.starts_with("mos_") || corner.contains(char::is_whitespace) {
                return Err(format!("corner '{corner}' is not a section of {}", self.library));
            }
        }
        ascending("temperatures_c", &self.temperatures_c, f64::NEG_INFINITY)?;
        ascending("vsb_v", &self.vsb_v, 0.0)?;
        ascending("vds_v", &self.vds_v, 0.0)?;
        ascending("finger_widths_um", &self.finger_widths_um, 0.0)?;
        if !(self.vgs_step_v > 0.0 && self.vgs_max_v > self.vgs_step_v) {
            return Err("vgs_step_v must be positive and below vgs_max_v".into());
        }
        let steps = self.vgs_max_v / self.vgs_step_v;
        if (steps - steps.round()).abs() > 1e-6 {
            return Err("vgs_max_v must be a whole number of vgs_step_v".into());
        }
        if !(self.triode_vds_v > 0.0 && self.triode_vds_v < 0.1) {
            return Err("triode_vds_v must lie between 0 and 0.1 V".into());
        }
        if self.fingers == 0 {
            return Err("fingers must be at least 1".into());
        }
        if self.device.is_empty() {
            return Err("no [[device]] is listed".into());
        }
        for device in &self.device {
            let kit = KIT_DEVICES
                .iter()
                .find(|d| d.model == device.model)
                .ok_or_else(|| format!("model '{}' is not a device of {KIT}", device.model))?;
            ascending(&format!("{}.lengths_um", device.model), &device.lengths_um, 0.0)?;
            if device.lengths_um[0] + 1e-9 < kit.min_length_um {
                return Err(format!(
                    "{}: length {} um is below the kit's {} um",
                    device.model, device.lengths_um[0], kit.min_length_um
                ));
            }
        }
        let mismatch = &self.mismatch;
        if mismatch.pairs < 30 {
            return Err(format!("mismatch.pairs is {}, at least 30 are needed", mismatch.pairs));
        }
        if mismatch.areas_um.len() < 2 {
            return Err("mismatch.areas_um needs at least two gate areas".into());
        }
        if !(mismatch.current_ua_per_square > 0.0) {
            return Err("mismatch.current_ua_per_square must be positive".into());
        }
        for [width, length] in &mismatch.areas_um {
            if !(*width > 0.0 && *length > 0.0) {
                return Err(format!("mismatch area {width} x {length} um is not positive"));
            }
        }
        length::check(&mismatch.length)
    }
}

fn ascending(key: &str, values: &[f64], least: f64) -> Result<(), String> {
    if values.is_empty() {
        return Err(format!("{key} is empty"));
    }
    if values.iter().any(|v| !v.is_finite() || *v < least) {
        return Err(format!("{key} holds a value below {least} or not a number"));
    }
    if values.windows(2).any(|pair| pair[1] <= pair[0]) {
        return Err(format!("{key} must be strictly ascending"));
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    fn grid_text() -> String {
        let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("designs/tables.toml");
        std::fs::read_to_string(path).unwrap()
    }

    #[test]
    fn project_grid_loads() {
        let grid = Grid::parse(&grid_text(), "tables.toml").unwrap();
        assert_eq!(vgs_points(&grid), 331);
        assert_eq!(grid.lengths("sg13_hv_pmos").unwrap()[0], 0.40);
    }

    #[test]
    fn wrong_kit_fails() {
        let text = grid_text().replace("kit = \"ihp-sg13g2\"", "kit = \"nokit\"");
        let error = Grid::parse(&text, "t").unwrap_err().to_string();
        assert!(error.contains("nokit"), "{error}");
    }

    #[test]
    fn length_below_kit_fails() {
        let text = grid_text().replace("[0.45, 0.5", "[0.44, 0.5");
        let error = Grid::parse(&text, "t").unwrap_err().to_string();
        assert!(error.contains("below the kit"), "{error}");
    }

    #[test]
    fn unsorted_axis_fails() {
        let text = grid_text().replace("[0.3, 0.8, 1.65, 2.5, 3.3]", "[0.8, 0.3, 1.65, 2.5, 3.3]");
        assert_ne!(text, grid_text());
        assert!(Grid::parse(&text, "t").is_err());
    }

    #[test]
    fn too_few_mismatch_pairs_fail() {
        let text = grid_text().replace("pairs = 100", "pairs = 29");
        assert!(Grid::parse(&text, "t").is_err());
    }

    #[test]
    fn unknown_key_fails() {
        let text = grid_text().replace("fingers = 2", "fingers = 2\nfinger = 2");
        let error = Grid::parse(&text, "t").unwrap_err().to_string();
        assert!(error.contains("unknown field"), "{error}");
    }

    #[test]
    fn garbled_grid_fails() {
        assert!(Grid::parse("corners = [\"mos_tt\"", "t").is_err());
    }
}
