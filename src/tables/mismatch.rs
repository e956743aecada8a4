use std::fmt::Write as _;
use std::path::Path;

use anyhow::{bail, Context, Result};

use super::{read_rows, write_rows, Grid, TableError};
use crate::design::{Polarity, KIT_DEVICES};
use crate::ngspice;

pub const HEADER: [&str; 8] = [
    "model",
    "w_um",
    "l_um",
    "area_um2",
    "pairs",
    "seed",
    "sigma_dvt_mv",
    "avt_mv_um",
];

const DECK: &str = "mismatch.sp";
const SUPPLY_V: f64 = 3.3;

// spread of delta VT over the pairs of one gate area
#[derive(Debug, Clone, PartialEq)]
pub struct AreaSpread {
    pub model: String,
    pub width_um: f64,
    pub length_um: f64,
    pub pairs: u32,
    pub seed: u64,
    pub sigma_mv: f64,
}

impl AreaSpread {
    pub fn area_um2(&self) -> f64 {
        self.width_um * self.length_um
    }

    pub fn avt_mv_um(&self) -> f64 {
        self.sigma_mv * self.area_um2().sqrt()
    }
}

// sample standard deviation
pub fn sigma(values: &[f64]) -> Result<f64> {
    if values.len() < 2 {
        bail!("a spread needs at least two values, {} given", values.len());
    }
    let count = values.len() as f64;
    let mean = values.iter().sum::<f64>() / count;
    let squares: f64 = values.iter().map(|v| (v - mean).powi(2)).sum();
    Ok((squares / (count - 1.0)).sqrt())
}

// root mean of sigma^2 * W * L over the areas of one model
pub fn fit(spreads: &[AreaSpread], model: &str) -> Result<f64> {
    let own: Vec<&AreaSpread> = spreads.iter().filter(|s| s.model == model).collect();
    let mut areas: Vec<f64> = own.iter().map(|s| s.area_um2()).collect();
    areas.sort_by(f64::total_cmp);
    areas.dedup_by(|a, b| (*a - *b).abs() <= 1e-9 * b.abs());
    if areas.len() < 2 {
        bail!("{model}: a Pelgrom fit needs at least two gate areas, {} given", areas.len());
    }
    let mean = own.iter().map(|s| s.avt_mv_um().powi(2)).sum::<f64>() / own.len() as f64;
    Ok(mean.sqrt())
}

pub fn run(grid: &Grid, folder: &Path) -> Result<Vec<AreaSpread>> {
    let mismatch = &grid.mismatch;
    let mut spreads = Vec::new();
    for (index, [width, length]) in mismatch.areas_um.iter().enumerate() {
        spreads.extend(run_area(
            &mismatch.library,
            mismatch.seed + index as u64,
            *width,
            *length,
            mismatch.pairs,
            mismatch.current_ua_per_square,
            &folder.join(format!("area_{index}")),
        )?);
    }
    Ok(spreads)
}

// both kit devices of one gate area in one deck, in KIT_DEVICES order
pub fn run_area(
    library: &str,
    seed: u64,
    width_um: f64,
    length_um: f64,
    pairs: u32,
    current_ua_per_square: f64,
    folder: &Path,
) -> Result<Vec<AreaSpread>> {
    if pairs < 2 {
        bail!("{pairs} pairs give no spread, at least two are needed");
    }
    ngspice::prepare(folder)?;
    let text = deck(library, seed, width_um, length_um, pairs, current_ua_per_square);
    let path = folder.join(DECK);
    std::fs::write(&path, text).with_context(|| format!("writing {}", path.display()))?;
    let printed = ngspice::run(folder, DECK)?;

    let mut spreads = Vec::new();
    for device in &KIT_DEVICES {
        let prefix = node_prefix(device.polarity);
        let mut offsets = Vec::with_capacity(pairs as usize);
        for pair in 1..=pairs {
            let first = gate_voltage(&printed, device.polarity, &format!("{prefix}{pair}a"))?;
            let second = gate_voltage(&printed, device.polarity, &format!("{prefix}{pair}b"))?;
            offsets.push((first - second) * 1e3);
        }
        let sigma_mv = sigma(&offsets)?;
        if !(sigma_mv > 0.0) {
            bail!(
                "{}: every pair in {} has the same VGS; is mismatch on in {library}?",
                device.model,
                folder.display()
            );
        }
        spreads.push(AreaSpread {
            model: device.model.to_string(),
            width_um,
            length_um,
            pairs,
            seed,
            sigma_mv,
        });
    }
    Ok(spreads)
}

fn node_prefix(polarity: Polarity) -> &'static str {
    match polarity {
        Polarity::N => "n",
        Polarity::P => "p",
    }
}

// VGS magnitude, PMOS sources on the supply
fn gate_voltage(printed: &str, polarity: Polarity, node: &str) -> Result<f64> {
    let volts = ngspice::printed(printed, &format!("v({node})"))?;
    Ok(match polarity {
        Polarity::N => volts,
        Polarity::P => SUPPLY_V - volts,
    })
}

// the current is low enough that beta mismatch adds little, so delta VGS
// of a pair is taken as delta VT
fn deck(
    library: &str,
    seed: u64,
    width_um: f64,
    length_um: f64,
    pairs: u32,
    current_ua_per_square: f64,
) -> String {
    let current_a = current_ua_per_square * width_um / length_um * 1e-6;
    let size = format!("w={width_um}u l={length_um}u ng=1");
    let mut text = String::new();
    let _ = writeln!(text, "* delta VT of diode-connected pairs, {width_um} x {length_um} um");
    let _ = writeln!(text, ".lib cornerMOShv.lib {library}");
    let _ = writeln!(text, ".option seed={seed}");
    let _ = writeln!(text, ".temp 27");
    let _ = writeln!(text, "vdd vdd 0 {SUPPLY_V}");

    for device in &KIT_DEVICES {
        let prefix = node_prefix(device.polarity);
        for pair in 1..=pairs {
            for side in ["a", "b"] {
                let node = format!("{prefix}{pair}{side}");
                match device.polarity {
                    Polarity::N => {
                        let _ = writeln!(text, "i{node} 0 {node} dc {current_a:e}");
                        let _ = writeln!(text, "x{node} {node} {node} 0 0 {} {size}", device.model);
                    }
                    Polarity::P => {
                        let _ = writeln!(text, "i{node} {node} 0 dc {current_a:e}");
                        let _ = writeln!(text, "x{node} {node} {node} vdd vdd {} {size}", device.model);
                    }
                }
            }
        }
    }

    let _ = writeln!(text, ".control");
    let _ = writeln!(text, "set num_threads=1");
    let _ = writeln!(text, "set numdgt=10");
    let _ = writeln!(text, "op");
    for device in &KIT_DEVICES {
        let prefix = node_prefix(device.polarity);
        for pair in 1..=pairs {
            let _ = writeln!(text, "print v({prefix}{pair}a) v({prefix}{pair}b)");
        }
    }
    let _ = writeln!(text, ".endc");
    let _ = writeln!(text, ".end");
    text
}

pub fn write(path: &Path, spreads: &[AreaSpread], header_comments: &[String]) -> Result<()> {
    let rows: Vec<String> = spreads
        .iter()
        .map(|spread| {
            format!(
                "{}\t{}\t{}\t{:.4}\t{}\t{}\t{:.6}\t{:.4}",
                spread.model,
                spread.width_um,
                spread.length_um,
                spread.area_um2(),
                spread.pairs,
                spread.seed,
                spread.sigma_mv,
                spread.avt_mv_um()
            )
        })
        .collect();
    write_rows(path, &HEADER, header_comments, &rows)
}

pub fn read(path: &Path) -> Result<Vec<AreaSpread>, TableError> {
    let any = |_: f64| true;
    let mut spreads = Vec::new();
    for row in read_rows(path, &HEADER)? {
        let model = row.model()?;
        let width_um = row.number(1, any, "a number")?;
        let length_um = row.number(2, any, "a number")?;
        row.number(3, any, "a number")?;
        let pairs = row.whole(4)?;
        let seed = row.whole(5)?;
        let sigma_mv = row.number(6, any, "a number")?;
        row.number(7, any, "a number")?;
        if !(width_um > 0.0 && length_um > 0.0 && sigma_mv > 0.0) {
            return Err(row.fault("width, length and sigma must be positive".into()));
        }
        spreads.push(AreaSpread {
            model,
            width_um,
            length_um,
            pairs: u32::try_from(pairs).map_err(|_| row.fault(format!("{pairs} pairs is too many")))?,
            seed,
            sigma_mv,
        });
    }
    Ok(spreads)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn spread(model: &str, width_um: f64, length_um: f64, sigma_mv: f64) -> AreaSpread {
        AreaSpread {
            model: model.into(),
            width_um,
            length_um,
            pairs: 100,
            seed: 1001,
            sigma_mv,
        }
    }

    fn written(text: &str) -> (tempfile::TempDir, std::path::PathBuf) {
        let folder = tempfile::tempdir().unwrap();
        let path = folder.path().join("mismatch.tsv");
        std::fs::write(&path, text).unwrap();
        (folder, path)
    }

    const TABLE: &str = "# kit\n\
        model\tw_um\tl_um\tarea_um2\tpairs\tseed\tsigma_dvt_mv\tavt_mv_um\n\
        sg13_hv_nmos\t2\t1\t2.0000\t100\t1001\t7.000000\t9.8995\n";

    #[test]
    fn sigma_of_a_known_set() {
        let values = [2.0, 4.0, 4.0, 4.0, 5.0, 5.0, 7.0, 9.0];
        let expected = (32.0f64 / 7.0).sqrt();
        assert!((sigma(&values).unwrap() - expected).abs() < 1e-12);
        assert!(sigma(&[1.0]).is_err());
        assert!(sigma(&[]).is_err());
    }

    #[test]
    fn fit_is_the_same_in_either_order() {
        let small = spread("sg13_hv_nmos", 2.0, 1.0, 7.0);
        let large = spread("sg13_hv_nmos", 10.0, 4.0, 1.5);
        let other = spread("sg13_hv_pmos", 2.0, 1.0, 4.0);
        // (49 * 2 + 2.25 * 40) / 2 = 94
        let forward = fit(&[small.clone(), other.clone(), large.clone()], "sg13_hv_nmos").unwrap();
        let backward = fit(&[large, other, small], "sg13_hv_nmos").unwrap();
        assert!((forward - 94f64.sqrt()).abs() < 1e-12);
        assert_eq!(forward, backward);
    }

    #[test]
    fn fit_of_one_area_fails() {
        let spreads = [
            spread("sg13_hv_nmos", 2.0, 1.0, 7.0),
            spread("sg13_hv_nmos", 1.0, 2.0, 7.1),
            spread("sg13_hv_pmos", 10.0, 4.0, 1.0),
        ];
        assert!(fit(&spreads, "sg13_hv_nmos").is_err());
        assert!(fit(&spreads, "sg13_hv_pmos").is_err());
    }

    #[test]
    fn table_round_trip() {
        let spreads = vec![
            spread("sg13_hv_nmos", 2.0, 1.0, 6.912345),
            spread("sg13_hv_pmos", 10.0, 4.0, 0.712345),
        ];
        let folder = tempfile::tempdir().unwrap();
        let path = folder.path().join("tables/mismatch.tsv");
        write(&path, &spreads, &["kit ihp-sg13g2".into(), "library mos_tt_mismatch".into()]).unwrap();
        let text = std::fs::read_to_string(&path).unwrap();
        assert!(text.starts_with("# kit ihp-sg13g2\n# library mos_tt_mismatch\nmodel\tw_um"), "{text}");
        assert_eq!(read(&path).unwrap(), spreads);
    }

    #[test]
    fn garbled_row_fails() {
        let (_folder, path) = written(&TABLE.replace("7.000000", "7.0x"));
        let error = read(&path).unwrap_err().to_string();
        assert!(error.contains(":3:") && error.contains("sigma_dvt_mv"), "{error}");
    }

    #[test]
    fn wrong_field_count_fails() {
        let (_folder, path) = written(&TABLE.replace("\t9.8995", ""));
        let error = read(&path).unwrap_err().to_string();
        assert!(error.contains("7 fields"), "{error}");
    }

    #[test]
    fn missing_column_fails() {
        let (_folder, path) = written(&TABLE.replace("\tseed", "\tseeds"));
        let error = read(&path).unwrap_err().to_string();
        assert!(error.contains("no column seed"), "{error}");
    }

    #[test]
    fn missing_file_fails() {
        let folder = tempfile::tempdir().unwrap();
        assert!(matches!(
            read(&folder.path().join("mismatch.tsv")),
            Err(TableError::Read { .. })
        ));
    }

    #[test]
    fn deck_holds_every_device_and_the_seed() {
        let text = deck("mos_tt_mismatch", 1002, 10.0, 4.0, 30, 0.1);
        assert!(text.contains(".option seed=1002\n"));
        assert_eq!(text.matches(" sg13_hv_nmos w=10u l=4u ng=1").count(), 60);
        assert_eq!(text.matches(" sg13_hv_pmos w=10u l=4u ng=1").count(), 60);
        assert!(text.contains("in30b 0 n30b dc 2.5e-7\n"), "{text}");
        assert!(text.contains("print v(p30a) v(p30b)\n"));
    }

    // sigma of delvto in the kit's mismatch library, times sqrt(2) for a pair
    fn kit_pair_avt_mv_um(model: &str) -> f64 {
        let path = crate::design::kit_root().join("libs.tech/ngspice/models/sg13g2_moshv_mismatch.lib");
        let text = std::fs::read_to_string(&path).unwrap();
        let name = format!("{}_delvto_mm", model.replace("sg13_", "sg13g2_"));
        let line = text
            .lines()
            .find(|line| line.split_whitespace().nth(1) == Some(name.as_str()))
            .unwrap_or_else(|| panic!("{name} is not in {}", path.display()));
        let volts: f64 = line.split('=').nth(1).unwrap().trim().parse().unwrap();
        volts * 1e3 * 2f64.sqrt()
    }

    #[test]
    #[ignore = "needs ngspice and the kit"]
    fn grid_areas_predict_a_third() {
        let grid = Grid::load(&Path::new(env!("CARGO_MANIFEST_DIR")).join("designs/tables.toml")).unwrap();
        let folder = tempfile::Builder::new().prefix("mismatch-run-").tempdir().unwrap();
        let spreads = run(&grid, folder.path()).unwrap();
        let mismatch = &grid.mismatch;
        let third = run_area(
            &mismatch.library,
            2002,
            10.0,
            1.0,
            mismatch.pairs,
            mismatch.current_ua_per_square,
            &folder.path().join("area_check"),
        )
        .unwrap();

        for spread in spreads.iter().chain(&third) {
            println!(
                "{} {} x {} um seed {}: sigma {:.3} mV, A_VT {:.3} mV um",
                spread.model,
                spread.width_um,
                spread.length_um,
                spread.seed,
                spread.sigma_mv,
                spread.avt_mv_um()
            );
        }
        for device in &KIT_DEVICES {
            let fitted = fit(&spreads, device.model).unwrap();
            let kit = kit_pair_avt_mv_um(device.model);
            let check = third.iter().find(|s| s.model == device.model).unwrap();
            let ratio = check.avt_mv_um() / fitted;
            println!(
                "{}: fitted A_VT {fitted:.3} mV um, kit {kit:.3} mV um, 10 x 1 um at {ratio:.3} of the fit",
                device.model
            );
            assert!((0.7..=1.43).contains(&ratio), "{}: ratio {ratio}", device.model);
            assert!(fitted > kit / 2.0 && fitted < kit * 2.0, "{}: {fitted} against {kit}", device.model);
        }
    }
}
