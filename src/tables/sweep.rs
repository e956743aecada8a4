use std::fmt::Write as _;
use std::path::{Path, PathBuf};

use anyhow::{bail, ensure, Context, Result};

use super::{saturation_header, saturation_path, triode_header, triode_path, vgs_points, Grid};
use crate::design::Polarity;
use crate::ngspice;

pub const DECK: &str = "sweep.sp";

// instance, bulk-side source and drain-side source of each device in the deck
struct Bench {
    model: &'static str,
    polarity: Polarity,
    tag: &'static str,
    inner: &'static str,
    drain_source: &'static str,
    bulk_source: &'static str,
}

const BENCHES: [Bench; 2] = [
    Bench {
        model: "sg13_hv_nmos",
        polarity: Polarity::N,
        tag: "n",
        inner: "@n.xn.nsg13_hv_nmos",
        drain_source: "vds_n",
        bulk_source: "vsb_n",
    },
    Bench {
        model: "sg13_hv_pmos",
        polarity: Polarity::P,
        tag: "p",
        inner: "@n.xp.nsg13_hv_pmos",
        drain_source: "vsd_p",
        bulk_source: "vbs_p",
    },
];

// gate-bulk overlap is left out because PSP does not report it; it is below 1 % of cgg
const SAVED: [&str; 11] = [
    "ids", "gm", "gmb", "gds", "cgg", "cgsol", "cgdol", "cgd", "cjd", "cbd", "vdss",
];

fn bench(model: &str) -> Result<&'static Bench> {
    BENCHES
        .iter()
        .find(|b| b.model == model)
        .with_context(|| format!("no sweep bench for model {model}"))
}

// the two devices share one gate sweep, so they must have as many lengths
pub fn check_grid(grid: &Grid) -> Result<()> {
    for device in &grid.device {
        bench(&device.model)?;
    }
    let counts: Vec<usize> = grid.device.iter().map(|d| d.lengths_um.len()).collect();
    ensure!(
        counts.windows(2).all(|pair| pair[0] == pair[1]),
        "every [[device]] needs the same number of lengths, because the devices share one sweep"
    );
    Ok(())
}

fn saturation_file(length: usize, finger: usize, temp: usize, bulk: usize, drain: usize, tag: &str) -> String {
    format!("sat_l{length}_f{finger}_t{temp}_b{bulk}_d{drain}_{tag}.dat")
}

fn triode_file(length: usize, finger: usize, temp: usize, bulk: usize, sense: &str, tag: &str) -> String {
    format!("tri_l{length}_f{finger}_t{temp}_b{bulk}_{sense}_{tag}.dat")
}

pub fn deck(grid: &Grid, corner: &str) -> Result<String> {
    check_grid(grid)?;
    let benches: Vec<&Bench> = grid.device.iter().map(|d| bench(&d.model)).collect::<Result<_>>()?;
    let fingers = grid.fingers;
    let mut text = String::new();

    writeln!(text, "* gm/ID sweep of {}, corner {corner}", benches.iter().map(|b| b.model).collect::<Vec<_>>().join(" and "))?;
    writeln!(text, ".lib {} {corner}", grid.library)?;
    writeln!(text, ".param width_n=1u length_n=1u width_p=1u length_p=1u")?;
    writeln!(text)?;
    writeln!(text, "* nmos, bulk at ground, source raised by vsb")?;
    writeln!(text, "vsb_n sn 0 0")?;
    writeln!(text, "vgs_n gn sn 0")?;
    writeln!(text, "vds_n dn sn 0")?;
    writeln!(text, "xn dn gn sn 0 sg13_hv_nmos w={{width_n}} l={{length_n}} ng={fingers}")?;
    writeln!(text)?;
    writeln!(text, "* pmos, bulk at ground, source lowered by vbs, gate follows the nmos sweep")?;
    writeln!(text, "vbs_p 0 sp 0")?;
    writeln!(text, "esg_p sp gp gn sn 1")?;
    writeln!(text, "vsd_p sp dp 0")?;
    writeln!(text, "xp dp gp sp 0 sg13_hv_pmos w={{width_p}} l={{length_p}} ng={fingers}")?;
    writeln!(text)?;
    let saved: Vec<String> = BENCHES
        .iter()
        .flat_map(|b| SAVED.iter().map(move |name| format!("{}[{name}]", b.inner)))
        .collect();
    writeln!(text, ".save {} vds_n#branch vsd_p#branch", saved.join(" "))?;
    writeln!(text)?;
    writeln!(text, ".control")?;
    writeln!(text, "set num_threads=1")?;
    writeln!(text, "set wr_singlescale")?;
    writeln!(text, "set wr_vecnames")?;
    writeln!(text, "option numdgt=8")?;
    let sweep = format!("dc vgs_n 0 {} {}", grid.vgs_max_v, grid.vgs_step_v);
    let length_count = grid.device[0].lengths_um.len();

    for length in 0..length_count {
        for (finger, finger_um) in grid.finger_widths_um.iter().enumerate() {
            writeln!(text)?;
            let mut labels = Vec::new();
            for (device, bench) in grid.device.iter().zip(&benches) {
                let length_um = device.lengths_um[length];
                let width_um = finger_um * f64::from(fingers);
                writeln!(text, "alterparam width_{}={width_um}u", bench.tag)?;
                writeln!(text, "alterparam length_{}={length_um}u", bench.tag)?;
                labels.push(format!("{} l {length_um} um", bench.model));
            }
            writeln!(text, "reset")?;
            writeln!(text, "echo sweep {} finger {finger_um} um", labels.join(", "))?;

            // reset puts the temperature back to 27 C, so it is set after it
            for (temp, temp_c) in grid.temperatures_c.iter().enumerate() {
                writeln!(text, "option temp={temp_c}")?;
                for (bulk, bulk_v) in grid.vsb_v.iter().enumerate() {
                    for bench in &benches {
                        writeln!(text, "alter {} dc={bulk_v}", bench.bulk_source)?;
                    }
                    for (drain, drain_v) in grid.vds_v.iter().enumerate() {
                        for bench in &benches {
                            writeln!(text, "alter {} dc={drain_v}", bench.drain_source)?;
                        }
                        writeln!(text, "{sweep}")?;
                        for bench in &benches {
                            let vectors: Vec<String> = SAVED.iter().map(|name| format!("{}[{name}]", bench.inner)).collect();
                            let file = saturation_file(length, finger, temp, bulk, drain, bench.tag);
                            writeln!(text, "wrdata {file} {}", vectors.join(" "))?;
                        }
                    }

                    // channel conductance from a symmetric step about VDS = 0, taken from the
                    // drain source because PSP reports ids as a magnitude
                    for (sense, drain_v) in [("plus", grid.triode_vds_v), ("minus", -grid.triode_vds_v)] {
                        for bench in &benches {
                            writeln!(text, "alter {} dc={drain_v}", bench.drain_source)?;
                        }
                        writeln!(text, "{sweep}")?;
                        for bench in &benches {
                            let file = triode_file(length, finger, temp, bulk, sense, bench.tag);
                            writeln!(text, "wrdata {file} {}#branch", bench.drain_source)?;
                        }
                    }
                }
            }
        }
    }
    writeln!(text, "echo sweep done")?;
    writeln!(text, ".endc")?;
    writeln!(text, ".end")?;
    Ok(text)
}

// one wrdata file: a header of names, then the sweep value and the vectors on each line
fn read_data(path: &Path, columns: usize, grid: &Grid) -> Result<Vec<Vec<f64>>> {
    let text = std::fs::read_to_string(path).with_context(|| format!("reading {}", path.display()))?;
    let mut lines = text.lines().filter(|line| !line.trim().is_empty());
    let header = lines.next().with_context(|| format!("{} is empty", path.display()))?;
    ensure!(
        header.split_whitespace().count() == columns + 1,
        "{}: header has {} names, {} expected",
        path.display(),
        header.split_whitespace().count(),
        columns + 1
    );
    let mut rows = Vec::new();
    for (index, line) in lines.enumerate() {
        let values: Vec<f64> = line
            .split_whitespace()
            .map(|field| field.parse::<f64>())
            .collect::<Result<_, _>>()
            .with_context(|| format!("{}: line {} does not parse: {line}", path.display(), index + 2))?;
        ensure!(
            values.len() == columns + 1 && values.iter().all(|v| v.is_finite()),
            "{}: line {} has {} fields, {} expected",
            path.display(),
            index + 2,
            values.len(),
            columns + 1
        );
        let expected = index as f64 * grid.vgs_step_v;
        ensure!(
            (values[0] - expected).abs() < 1e-6,
            "{}: line {} is at {} V, {expected} V expected",
            path.display(),
            index + 2,
            values[0]
        );
        rows.push(values);
    }
    ensure!(
        rows.len() == vgs_points(grid),
        "{}: {} sweep points, {} expected",
        path.display(),
        rows.len(),
        vgs_points(grid)
    );
    Ok(rows)
}

fn number(value: f64) -> String {
    format!("{value:.5e}")
}

pub struct Written {
    pub saturation: PathBuf,
    pub triode: PathBuf,
    pub rows: usize,
}

// turns one corner's wrdata files into its two tables per device
pub fn assemble(grid: &Grid, corner: &str, run: &Path, out: &Path, comments: &[String]) -> Result<Vec<Written>> {
    let mut written = Vec::new();
    for device in &grid.device {
        let bench = bench(&device.model)?;
        let saturation = saturation_path(out, corner, bench.model);
        let triode = triode_path(out, corner, bench.model);
        std::fs::create_dir_all(saturation.parent().unwrap())?;

        let mut preamble = String::new();
        for line in comments {
            writeln!(preamble, "# {line}")?;
        }
        writeln!(preamble, "# library {} {corner}", grid.library)?;
        writeln!(preamble, "# model {}, {} fingers", bench.model, grid.fingers)?;
        writeln!(
            preamble,
            "# currents, conductances and capacitances per um of total width; pmos voltages and currents are magnitudes"
        )?;
        let mut sat_text = preamble.clone();
        writeln!(sat_text, "{}", saturation_header(bench.polarity).join("\t"))?;
        let mut tri_text = preamble;
        writeln!(tri_text, "{}", triode_header(bench.polarity).join("\t"))?;
        let mut rows = 0;

        for (length, length_um) in device.lengths_um.iter().enumerate() {
            for (finger, finger_um) in grid.finger_widths_um.iter().enumerate() {
                let width_um = finger_um * f64::from(grid.fingers);
                for (temp, temp_c) in grid.temperatures_c.iter().enumerate() {
                    for (bulk, bulk_v) in grid.vsb_v.iter().enumerate() {
                        for (drain, drain_v) in grid.vds_v.iter().enumerate() {
                            let file = run.join(saturation_file(length, finger, temp, bulk, drain, bench.tag));
                            for (index, values) in read_data(&file, SAVED.len(), grid)?.iter().enumerate() {
                                let gate_v = index as f64 * grid.vgs_step_v;
                                let point = convert(&values[1..], width_um)
                                    .with_context(|| format!("{}: point {index}", file.display()))?;
                                write!(sat_text, "{temp_c}\t{length_um}\t{finger_um}\t{bulk_v}\t{drain_v}\t{gate_v:.3}")?;
                                for value in point {
                                    write!(sat_text, "\t{}", number(value))?;
                                }
                                writeln!(sat_text)?;
                                rows += 1;
                            }
                        }

                        let plus = read_data(&run.join(triode_file(length, finger, temp, bulk, "plus", bench.tag)), 1, grid)?;
                        let minus = read_data(&run.join(triode_file(length, finger, temp, bulk, "minus", bench.tag)), 1, grid)?;
                        for (index, (high, low)) in plus.iter().zip(&minus).enumerate() {
                            let gate_v = index as f64 * grid.vgs_step_v;
                            let conductance = (high[1] - low[1]).abs() / (2.0 * grid.triode_vds_v) * 1e6 / width_um;
                            writeln!(tri_text, "{temp_c}\t{length_um}\t{finger_um}\t{bulk_v}\t{gate_v:.3}\t{}", number(conductance))?;
                        }
                    }
                }
            }
        }
        std::fs::write(&saturation, sat_text).with_context(|| format!("writing {}", saturation.display()))?;
        std::fs::write(&triode, tri_text).with_context(|| format!("writing {}", triode.display()))?;
        written.push(Written { saturation, triode, rows });
    }
    Ok(written)
}

// SAVED values of one point to the table's value columns, per um of total width
fn convert(values: &[f64], width_um: f64) -> Result<[f64; 9]> {
    ensure!(values.len() == SAVED.len(), "{} values, {} expected", values.len(), SAVED.len());
    let [ids, gm, gmb, gds, cgg, cgsol, cgdol, cgd, cjd, cbd, vdss] = values.try_into().unwrap();
    let current = ids.abs();
    ensure!(current > 0.0, "drain current is zero, so gm/ID is undefined");
    let per_width = 1e6 / width_um;
    Ok([
        current * per_width,
        gm / current,
        gm * per_width,
        gmb * per_width,
        gds * per_width,
        (cgg + cgsol + cgdol) * 1e15 / width_um,
        (cgd + cgdol) * 1e15 / width_um,
        (cjd + cbd) * 1e15 / width_um,
        vdss.abs(),
    ])
}

pub fn run_corner(grid: &Grid, corner: &str, run_root: &Path, out: &Path, comments: &[String]) -> Result<Vec<Written>> {
    let folder = run_root.join(corner);
    if folder.exists() {
        std::fs::remove_dir_all(&folder).with_context(|| format!("clearing {}", folder.display()))?;
    }
    ngspice::prepare(&folder)?;
    std::fs::write(folder.join(DECK), deck(grid, corner)?)?;
    let printed = ngspice::run(&folder, DECK)?;
    if !printed.contains("sweep done") {
        bail!("the sweep of {corner} stopped before its end; see {}", folder.display());
    }
    assemble(grid, corner, &folder, out, comments)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn grid() -> Grid {
        let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("designs/tables.toml");
        Grid::load(&path).unwrap()
    }

    #[test]
    fn deck_sweeps_every_point_of_the_grid() {
        let grid = grid();
        let text = deck(&grid, "mos_ss").unwrap();
        assert!(text.contains(".lib cornerMOShv.lib mos_ss\n"));
        let sweeps = text.lines().filter(|line| line.starts_with("dc vgs_n 0 3.3 0.01")).count();
        // lengths, finger widths, temperatures and VSB, each with every VDS and two triode points
        let expected = grid.device[0].lengths_um.len()
            * grid.finger_widths_um.len()
            * grid.temperatures_c.len()
            * grid.vsb_v.len()
            * (grid.vds_v.len() + 2);
        assert_eq!(expected, 6 * 5 * 3 * 8 * (5 + 2));
        assert_eq!(sweeps, expected);
        assert_eq!(text.lines().filter(|line| *line == "reset").count(), 30);
        assert!(text.contains("alterparam length_p=0.4u"));
        // one finger an instance, at each width
        assert!(text.contains("alterparam width_n=50u"));
        assert!(text.contains("sg13_hv_nmos w={width_n} l={length_n} ng=1\n"));
        assert!(text.contains("option temp=-40"));
    }

    #[test]
    fn unequal_length_counts_fail() {
        let mut grid = grid();
        grid.device[1].lengths_um.pop();
        assert!(deck(&grid, "mos_tt").is_err());
    }

    #[test]
    fn conversion_is_per_width() {
        // 20 um at 100 uA, gm 1 mS, 20 fF of gate charge
        let values = [1e-4, 1e-3, 2e-4, 1e-5, 18e-15, 1e-15, 1e-15, 3e-15, 2e-15, 1e-15, 0.2];
        let point = convert(&values, 20.0).unwrap();
        assert!((point[0] - 5.0).abs() < 1e-12);
        assert!((point[1] - 10.0).abs() < 1e-12);
        assert!((point[2] - 50.0).abs() < 1e-9);
        assert!((point[5] - 1.0).abs() < 1e-12);
        assert!((point[6] - 0.2).abs() < 1e-12);
        assert!((point[7] - 0.15).abs() < 1e-12);
    }

    #[test]
    fn zero_current_fails() {
        let values = [0.0, 1e-3, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0];
        assert!(convert(&values, 20.0).is_err());
    }

    fn data_file(dir: &Path, text: &str) -> PathBuf {
        let path = dir.join("one.dat");
        std::fs::write(&path, text).unwrap();
        path
    }

    fn short_grid() -> Grid {
        let mut grid = grid();
        grid.vgs_max_v = 0.02;
        grid
    }

    #[test]
    fn data_file_is_read() {
        let dir = tempfile::tempdir().unwrap();
        let path = data_file(dir.path(), "v ids\n0 1e-9\n1e-2 2e-9\n2e-2 4e-9\n");
        let rows = read_data(&path, 1, &short_grid()).unwrap();
        assert_eq!(rows.len(), 3);
        assert_eq!(rows[2][1], 4e-9);
    }

    #[test]
    fn short_garbled_or_shifted_data_fails() {
        let dir = tempfile::tempdir().unwrap();
        let grid = short_grid();
        for text in [
            "v ids\n0 1e-9\n1e-2 2e-9\n",
            "v ids\n0 1e-9\n1e-2 nan\n2e-2 4e-9\n",
            "v ids\n0 1e-9\n1e-2 x\n2e-2 4e-9\n",
            "v ids\n0 1e-9\n2e-2 2e-9\n3e-2 4e-9\n",
            "v ids\n0 1e-9\n1e-2 2e-9 5\n2e-2 4e-9\n",
            "v\n0\n1e-2\n2e-2\n",
            "",
        ] {
            let path = data_file(dir.path(), text);
            assert!(read_data(&path, 1, &grid).is_err(), "{text:?}");
        }
        assert!(read_data(&dir.path().join("absent.dat"), 1, &grid).is_err());
    }
}
