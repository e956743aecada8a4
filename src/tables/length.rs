use std::fmt::Write as _;
use std::path::Path;

use anyhow::{bail, Context, Result};
use serde::Deserialize;

use super::mismatch::sigma;
use super::{polarity_of, read_rows, write_rows, TableError};
use crate::design::{kit_root, Polarity, KIT_DEVICES};
use crate::ngspice;

pub const HEADER: [&str; 7] = [
    "model",
    "l_um",
    "vsb_v",
    "current_ua_per_square",
    "pairs",
    "seed",
    "sigma_dvgs_mv",
];

const DECK: &str = "length.sp";
const SUPPLY_V: f64 = 3.3;

// the kit's per-instance draws that the length run switches off
const SILENCED: [&str; 3] = ["delvto", "factuo", "dw"];

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct LengthGrid {
    pub seed: u64,
    pub pairs: u32,
    pub currents_ua_per_square: Vec<f64>,
    pub vsb_v: Vec<f64>,
    pub finger_um: f64,
    pub fingers: u32,
}

// spread of delta VGS over the pairs of one length and current density, with only the length
// drawn
#[derive(Debug, Clone, PartialEq)]
pub struct LengthSpread {
    pub model: String,
    pub length_um: f64,
    pub vsb_v: f64,
    pub current_ua_per_square: f64,
    pub pairs: u32,
    pub seed: u64,
    pub sigma_mv: f64,
}

// spreads of every swept length and density, looked up for one instance
#[derive(Debug, Clone)]
pub struct LengthTable {
    spreads: Vec<LengthSpread>,
}

impl LengthTable {
    pub fn new(spreads: Vec<LengthSpread>) -> LengthTable {
        LengthTable { spreads }
    }

    // sigma of VGS of one instance at a fixed current, interpolated in log density and in VSB
    // between the swept points of its own length
    pub fn instance_sigma_mv(&self, model: &str, length_um: f64, ua_per_square: f64, vsb_v: f64) -> Result<f64, TableError> {
        let own: Vec<&LengthSpread> = self
            .spreads
            .iter()
            .filter(|s| s.model == model && (s.length_um - length_um).abs() <= 1e-6 * length_um)
            .collect();
        let mut levels: Vec<f64> = own.iter().map(|s| s.vsb_v).collect();
        levels.sort_by(f64::total_cmp);
        levels.dedup();
        let shown = format!("{model} at L = {length_um} um");
        let (below, above, fraction) = bracket(&levels, vsb_v, &format!("{shown}, VSB"))?;
        let at_level = |level: f64| -> Result<f64, TableError> {
            let mut row: Vec<&LengthSpread> = own.iter().copied().filter(|s| s.vsb_v == level).collect();
            row.sort_by(|a, b| a.current_ua_per_square.total_cmp(&b.current_ua_per_square));
            let logs: Vec<f64> = row.iter().map(|s| s.current_ua_per_square.ln()).collect();
            let (low, high, part) = bracket(&logs, ua_per_square.ln(), &format!("{shown}, log of uA per square"))?;
            Ok(row[low].sigma_mv + part * (row[high].sigma_mv - row[low].sigma_mv))
        };
        let pair_mv = at_level(levels[below])? * (1.0 - fraction) + at_level(levels[above])? * fraction;
        Ok(pair_mv / 2f64.sqrt())
    }
}

// the neighbours of a value among ascending points and its fraction of the way between them
fn bracket(points: &[f64], value: f64, what: &str) -> Result<(usize, usize, f64), TableError> {
    if points.len() < 2 {
        return Err(TableError::OutOfGrid(format!(
            "{what}: the length mismatch run has {} points, at least two are needed",
            points.len()
        )));
    }
    let (least, greatest) = (points[0], points[points.len() - 1]);
    let slack = 1e-9 * (greatest - least).abs().max(1.0);
    if !(value >= least - slack && value <= greatest + slack) {
        return Err(TableError::OutOfGrid(format!(
            "{what}: {value:.4} is outside the length mismatch run's {least:.4} to {greatest:.4}"
        )));
    }
    let value = value.clamp(least, greatest);
    let above = points.iter().position(|p| *p >= value).expect("inside the range").max(1);
    let below = above - 1;
    Ok((below, above, (value - points[below]) / (points[above] - points[below])))
}

pub fn check(grid: &LengthGrid) -> Result<(), String> {
    if grid.pairs < 30 {
        return Err(format!("mismatch.length.pairs is {}, at least 30 are needed", grid.pairs));
    }
    let currents = &grid.currents_ua_per_square;
    if currents.len() < 2 {
        return Err("mismatch.length.currents_ua_per_square needs at least two densities".into());
    }
    if currents.iter().any(|c| !(c.is_finite() && *c > 0.0)) || currents.windows(2).any(|p| p[1] <= p[0]) {
        return Err("mismatch.length.currents_ua_per_square must be positive and strictly ascending".into());
    }
    let levels = &grid.vsb_v;
    if levels.first() != Some(&0.0) || levels.iter().any(|v| !v.is_finite()) || levels.windows(2).any(|p| p[1] <= p[0]) {
        return Err("mismatch.length.vsb_v must start at 0 and be strictly ascending".into());
    }
    if !(grid.finger_um > 0.0) || grid.fingers == 0 {
        return Err("mismatch.length needs a positive finger width and at least one finger".into());
    }
    Ok(())
}

// one deck for each device, swept length and back bias
#[derive(Debug, Clone, PartialEq)]
pub struct LengthRun {
    pub model: String,
    pub length_um: f64,
    pub vsb_v: f64,
    pub seed: u64,
}

pub fn runs(grid: &LengthGrid, lengths: &[(String, Vec<f64>)]) -> Result<Vec<LengthRun>> {
    silenced_names()?;
    let mut list = Vec::new();
    for (model, device_lengths) in lengths {
        for length_um in device_lengths {
            for vsb_v in &grid.vsb_v {
                list.push(LengthRun {
                    model: model.clone(),
                    length_um: *length_um,
                    vsb_v: *vsb_v,
                    seed: grid.seed + list.len() as u64,
                });
            }
        }
    }
    Ok(list)
}

// the parameter names that the deck sets to zero must be the kit's, or every draw stays on
fn silenced_names() -> Result<Vec<String>> {
    let path = kit_root().join("libs.tech/ngspice/models/sg13g2_moshv_mismatch.lib");
    let text = std::fs::read_to_string(&path).with_context(|| format!("reading the kit's {}", path.display()))?;
    let mut names = Vec::new();
    for device in &KIT_DEVICES {
        for draw in SILENCED.iter().chain(&["dl"]) {
            let name = kit_parameter(device.model, draw);
            if !text.lines().any(|line| line.split_whitespace().nth(1) == Some(name.as_str())) {
                bail!("{} does not define {name}", path.display());
            }
            names.push(name);
        }
    }
    Ok(names)
}

fn kit_parameter(model: &str, draw: &str) -> String {
    format!("{}_{draw}_mm", model.replace("sg13_", "sg13g2_"))
}

pub fn run_one(grid: &LengthGrid, library: &str, run: &LengthRun, folder: &Path) -> Result<Vec<LengthSpread>> {
    let model = run.model.as_str();
    let polarity = polarity_of(model).with_context(|| format!("{model} is not a kit device"))?;
    ngspice::prepare(folder)?;
    let text = deck(grid, library, run, polarity);
    let path = folder.join(DECK);
    std::fs::write(&path, text).with_context(|| format!("writing {}", path.display()))?;
    let printed = ngspice::run(folder, DECK)?;

    let mut spreads = Vec::new();
    for (density, current) in grid.currents_ua_per_square.iter().enumerate() {
        let mut offsets = Vec::with_capacity(grid.pairs as usize);
        for pair in 1..=grid.pairs {
            let first = gate_voltage(&printed, polarity, &node(density, pair, "a"))?;
            let second = gate_voltage(&printed, polarity, &node(density, pair, "b"))?;
            offsets.push((first - second) * 1e3);
        }
        let sigma_mv = sigma(&offsets)?;
        if !(sigma_mv > 0.0) {
            bail!("{model} at L = {} um: every pair has the same VGS; is the length drawn in {library}?", run.length_um);
        }
        spreads.push(LengthSpread {
            model: model.to_string(),
            length_um: run.length_um,
            vsb_v: run.vsb_v,
            current_ua_per_square: *current,
            pairs: grid.pairs,
            seed: run.seed,
            sigma_mv,
        });
    }
    Ok(spreads)
}

fn node(density: usize, pair: u32, side: &str) -> String {
    format!("d{density}p{pair}{side}")
}

fn gate_voltage(printed: &str, polarity: Polarity, node: &str) -> Result<f64> {
    let volts = ngspice::printed(printed, &format!("v({node})"))?;
    Ok(match polarity {
        Polarity::N => volts,
        Polarity::P => SUPPLY_V - volts,
    })
}

// diode-connected pairs of one length and back bias at each density, with every draw but the
// length set to zero
fn deck(grid: &LengthGrid, library: &str, run: &LengthRun, polarity: Polarity) -> String {
    let (model, length_um) = (run.model.as_str(), run.length_um);
    let width_um = grid.finger_um * grid.fingers as f64;
    let size = format!("w={width_um}u l={length_um}u ng={}", grid.fingers);
    let mut text = String::new();
    let _ = writeln!(
        text,
        "* delta VGS of diode-connected {model} pairs at L = {length_um} um and VSB = {} V, length drawn alone",
        run.vsb_v
    );
    let _ = writeln!(text, ".lib cornerMOShv.lib {library}");
    for device in &KIT_DEVICES {
        for draw in SILENCED {
            let _ = writeln!(text, ".param {}=0", kit_parameter(device.model, draw));
        }
    }
    let _ = writeln!(text, ".option seed={}", run.seed);
    let _ = writeln!(text, ".temp 27");
    let _ = writeln!(text, "vdd vdd 0 {SUPPLY_V}");

    // the bulk sits below the grounded NMOS sources or above the PMOS sources
    let bulk_v = match polarity {
        Polarity::N => -run.vsb_v,
        Polarity::P => SUPPLY_V + run.vsb_v,
    };
    let _ = writeln!(text, "vbulk bulk 0 {bulk_v}");
    for (density, current) in grid.currents_ua_per_square.iter().enumerate() {
        let current_a = current * width_um / length_um * 1e-6;
        for pair in 1..=grid.pairs {
            for side in ["a", "b"] {
                let name = node(density, pair, side);
                match polarity {
                    Polarity::N => {
                        let _ = writeln!(text, "i{name} 0 {name} dc {current_a:e}");
                        let _ = writeln!(text, "x{name} {name} {name} 0 bulk {model} {size}");
                    }
                    Polarity::P => {
                        let _ = writeln!(text, "i{name} {name} 0 dc {current_a:e}");
                        let _ = writeln!(text, "x{name} {name} {name} vdd bulk {model} {size}");
                    }
                }
            }
        }
    }
    let _ = writeln!(text, ".control");
    let _ = writeln!(text, "set num_threads=1");
    let _ = writeln!(text, "set numdgt=10");
    let _ = writeln!(text, "op");
    for density in 0..grid.currents_ua_per_square.len() {
        for pair in 1..=grid.pairs {
            let _ = writeln!(text, "print v({}) v({})", node(density, pair, "a"), node(density, pair, "b"));
        }
    }
    let _ = writeln!(text, ".endc");
    let _ = writeln!(text, ".end");
    text
}

pub fn write(path: &Path, spreads: &[LengthSpread], header_comments: &[String]) -> Result<()> {
    let rows: Vec<String> = spreads
        .iter()
        .map(|spread| {
            format!(
                "{}\t{}\t{}\t{}\t{}\t{}\t{:.6}",
                spread.model,
                spread.length_um,
                spread.vsb_v,
                spread.current_ua_per_square,
                spread.pairs,
                spread.seed,
                spread.sigma_mv
            )
        })
        .collect();
    write_rows(path, &HEADER, header_comments, &rows)
}

pub fn read(path: &Path) -> Result<Vec<LengthSpread>, TableError> {
    let positive = |value: f64| value > 0.0;
    let mut spreads = Vec::new();
    for row in read_rows(path, &HEADER)? {
        let pairs = row.whole(4)?;
        spreads.push(LengthSpread {
            model: row.model()?,
            length_um: row.number(1, positive, "a positive number")?,
            vsb_v: row.number(2, |value| value >= 0.0, "a number of 0 or more")?,
            current_ua_per_square: row.number(3, positive, "a positive number")?,
            pairs: u32::try_from(pairs).map_err(|_| row.fault(format!("{pairs} pairs is too many")))?,
            seed: row.whole(5)?,
            sigma_mv: row.number(6, positive, "a positive number")?,
        });
    }
    Ok(spreads)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn spread(model: &str, length_um: f64, vsb_v: f64, current: f64, sigma_mv: f64) -> LengthSpread {
        LengthSpread {
            model: model.into(),
            length_um,
            vsb_v,
            current_ua_per_square: current,
            pairs: 100,
            seed: 1101,
            sigma_mv,
        }
    }

    fn grid() -> LengthGrid {
        LengthGrid {
            seed: 1101,
            pairs: 40,
            currents_ua_per_square: vec![0.1, 1.0],
            vsb_v: vec![0.0, 0.8],
            finger_um: 2.0,
            fingers: 2,
        }
    }

    const TABLE: &str = "# kit\n\
        model\tl_um\tvsb_v\tcurrent_ua_per_square\tpairs\tseed\tsigma_dvgs_mv\n\
        sg13_hv_nmos\t0.5\t0\t0.1\t100\t1101\t0.962000\n\
        sg13_hv_nmos\t0.5\t0\t1\t100\t1101\t1.381000\n";

    fn written(text: &str) -> (tempfile::TempDir, std::path::PathBuf) {
        let folder = tempfile::tempdir().unwrap();
        let path = folder.path().join("mismatch_length.tsv");
        std::fs::write(&path, text).unwrap();
        (folder, path)
    }

    // pairs of 1 and 2 mV at 0.1 and 1 uA per square with VSB 0, and 3 and 6 mV with VSB 0.8 V
    fn square() -> Vec<LengthSpread> {
        vec![
            spread("sg13_hv_nmos", 0.5, 0.0, 0.1, 1.0),
            spread("sg13_hv_nmos", 0.5, 0.0, 1.0, 2.0),
            spread("sg13_hv_nmos", 0.5, 0.8, 0.1, 3.0),
            spread("sg13_hv_nmos", 0.5, 0.8, 1.0, 6.0),
            spread("sg13_hv_pmos", 0.5, 0.0, 0.3, 9.0),
            spread("sg13_hv_pmos", 0.5, 0.8, 0.3, 9.0),
        ]
    }

    #[test]
    fn instance_sigma_by_hand() {
        let mut reversed = square();
        reversed.reverse();
        for table in [LengthTable::new(square()), LengthTable::new(reversed)] {
            let sigma = |density: f64, vsb: f64| table.instance_sigma_mv("sg13_hv_nmos", 0.5, density, vsb).unwrap();

            // sqrt(0.1 * 1) lies halfway in log density: 1.5 mV a pair, 1.5 / sqrt(2) an instance
            assert!((sigma(0.1f64.sqrt(), 0.0) - 1.5 / 2f64.sqrt()).abs() < 1e-12);
            assert!((sigma(0.1, 0.0) - 1.0 / 2f64.sqrt()).abs() < 1e-12);
            assert!((sigma(1.0, 0.8) - 6.0 / 2f64.sqrt()).abs() < 1e-12);

            // a quarter of the way in VSB at the lower density: 1 + (3 - 1) / 4 = 1.5 mV a pair
            assert!((sigma(0.1, 0.2) - 1.5 / 2f64.sqrt()).abs() < 1e-12);

            // halfway in both: (1.5 + 4.5) / 2 = 3 mV a pair
            assert!((sigma(0.1f64.sqrt(), 0.4) - 3.0 / 2f64.sqrt()).abs() < 1e-12);
        }
    }

    #[test]
    fn lookups_off_the_run_fail() {
        let table = LengthTable::new(square());
        let lookup = |model: &str, length: f64, density: f64, vsb: f64| table.instance_sigma_mv(model, length, density, vsb);
        assert!(lookup("sg13_hv_nmos", 0.5, 0.1, 0.0).is_ok());
        assert!(lookup("sg13_hv_nmos", 0.5, 0.099, 0.0).is_err());
        assert!(lookup("sg13_hv_nmos", 0.5, 1.01, 0.0).is_err());
        assert!(lookup("sg13_hv_nmos", 0.5, 0.3, 0.81).is_err());
        assert!(lookup("sg13_hv_nmos", 0.5, 0.3, -0.01).is_err());
        assert!(lookup("sg13_hv_nmos", 0.5, f64::NAN, 0.0).is_err());
        assert!(lookup("sg13_hv_nmos", 0.5, 0.3, f64::NAN).is_err());
        assert!(lookup("sg13_hv_nmos", 0.7, 0.3, 0.0).is_err());

        // one density at each VSB is no range
        assert!(lookup("sg13_hv_pmos", 0.5, 0.3, 0.0).is_err());
    }

    #[test]
    fn table_round_trip() {
        let spreads = vec![
            spread("sg13_hv_nmos", 0.45, 0.8, 0.03, 0.912345),
            spread("sg13_hv_pmos", 4.0, 0.0, 10.0, 0.012345),
        ];
        let folder = tempfile::tempdir().unwrap();
        let path = folder.path().join("tables/mismatch_length.tsv");
        write(&path, &spreads, &["kit ihp-sg13g2".into()]).unwrap();
        assert_eq!(read(&path).unwrap(), spreads);
    }

    #[test]
    fn garbled_rows_fail() {
        let (_folder, path) = written(TABLE);
        assert_eq!(read(&path).unwrap().len(), 2);

        let (_folder, path) = written(&TABLE.replace("1.381000", "1.38x"));
        let error = read(&path).unwrap_err().to_string();
        assert!(error.contains(":4:") && error.contains("sigma_dvgs_mv"), "{error}");

        let (_folder, path) = written(&TABLE.replace("0.962000", "nan"));
        assert!(read(&path).is_err());

        let (_folder, path) = written(&TABLE.replace("\t0\t0.1\t", "\t-0.1\t0.1\t"));
        assert!(read(&path).unwrap_err().to_string().contains("vsb_v"));

        let (_folder, path) = written(&TABLE.replace("\t0.962000", ""));
        assert!(read(&path).unwrap_err().to_string().contains("6 fields"));

        let (_folder, path) = written(&TABLE.replace("\tseed", "\tseeds"));
        assert!(read(&path).unwrap_err().to_string().contains("no column seed"));

        let (_folder, path) = written(&TABLE.replace("sg13_hv_nmos\t0.5\t0\t1\t", "nokit_nmos\t0.5\t0\t1\t"));
        assert!(read(&path).unwrap_err().to_string().contains("not a kit device"));

        let (_folder, path) = written("# kit\n");
        assert!(read(&path).is_err());
    }

    #[test]
    fn missing_file_fails() {
        let folder = tempfile::tempdir().unwrap();
        assert!(matches!(
            read(&folder.path().join("mismatch_length.tsv")),
            Err(TableError::Read { .. })
        ));
    }

    #[test]
    fn grid_limits() {
        assert!(check(&grid()).is_ok());
        assert!(check(&LengthGrid { pairs: 29, ..grid() }).is_err());
        assert!(check(&LengthGrid { currents_ua_per_square: vec![1.0], ..grid() }).is_err());
        assert!(check(&LengthGrid { currents_ua_per_square: vec![1.0, 0.1], ..grid() }).is_err());
        assert!(check(&LengthGrid { currents_ua_per_square: vec![0.0, 0.1], ..grid() }).is_err());
        assert!(check(&LengthGrid { vsb_v: vec![0.4, 0.8], ..grid() }).is_err());
        assert!(check(&LengthGrid { vsb_v: vec![0.0, 0.8, 0.8], ..grid() }).is_err());
        assert!(check(&LengthGrid { fingers: 0, ..grid() }).is_err());
    }

    #[test]
    fn deck_draws_the_length_alone() {
        let run = LengthRun {
            model: "sg13_hv_pmos".into(),
            length_um: 0.5,
            vsb_v: 0.8,
            seed: 1107,
        };
        let text = deck(&grid(), "mos_tt_mismatch", &run, Polarity::P);
        assert!(text.contains(".option seed=1107\n"));
        for draw in SILENCED {
            assert!(text.contains(&format!(".param sg13g2_hv_nmos_{draw}_mm=0\n")));
            assert!(text.contains(&format!(".param sg13g2_hv_pmos_{draw}_mm=0\n")));
        }
        assert!(!text.contains("_dl_mm"));
        assert_eq!(text.matches(" sg13_hv_pmos w=4u l=0.5u ng=2").count(), 160);

        // 1 uA per square on 4 / 0.5 squares, the PMOS bulk 0.8 V above its source
        assert!(text.contains("id1p40b d1p40b 0 dc 8e-6\n"), "{text}");
        assert!(text.contains("vbulk bulk 0 4.1\n"), "{text}");
        assert!(text.contains("xd1p40b d1p40b d1p40b vdd bulk sg13_hv_pmos"), "{text}");
    }

    #[test]
    fn every_length_and_bias_has_its_own_seed() {
        let lengths = vec![("sg13_hv_nmos".to_string(), vec![0.5, 1.0]), ("sg13_hv_pmos".to_string(), vec![0.4])];
        let list = runs(&grid(), &lengths).unwrap();
        assert_eq!(list.len(), 6);
        assert_eq!(list[3], LengthRun { model: "sg13_hv_nmos".into(), length_um: 1.0, vsb_v: 0.8, seed: 1104 });
        assert_eq!(list[5].seed, 1106);
    }
}
