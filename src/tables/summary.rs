use std::fmt::Write as _;
use std::path::{Path, PathBuf};

use anyhow::{Context, Result};
use plotters::prelude::*;

use super::lookup::{Bias, DeviceTable, Point, Tables, TriodeBias};
use super::mismatch::{self, AreaSpread};
use super::length::{self, LengthSpread};
use super::{length_path, mismatch_path, Grid};

// the bias at which the summary and charts are read
pub const SUMMARY_VDS_V: f64 = 0.8;
pub const SUMMARY_FINGER_UM: f64 = 10.0;
pub const SUMMARY_GM_ID: f64 = 10.0;
pub const SUMMARY_TEMP_C: f64 = 27.0;
pub const CHART_CORNER: &str = "mos_tt";

fn bias(grid: &Grid, temp_c: f64, l_um: f64) -> Bias {
    Bias {
        temp_c,
        l_um,
        finger_um: SUMMARY_FINGER_UM,
        vds_v: SUMMARY_VDS_V,
        vsb_v: grid.vsb_v[0],
    }
}

// an RST simple table with right-aligned columns; the second and later header
// lines leave the first column blank, which RST reads as a continuation
pub fn simple_table(widths: &[usize], header: &[Vec<String>], rows: &[Vec<String>]) -> String {
    let line = |fields: &[String]| {
        let cells: Vec<String> = fields.iter().zip(widths).map(|(field, width)| format!("{field:>width$}")).collect();
        cells.join(" ").trim_end().to_string()
    };
    let rule: Vec<String> = widths.iter().map(|width| "=".repeat(*width)).collect();
    let rule = rule.join(" ");
    let mut text = format!("{rule}\n");
    for fields in header {
        text += &format!("{}\n", line(fields));
    }
    text += &format!("{rule}\n");
    for fields in rows {
        text += &format!("{}\n", line(fields));
    }
    text += &format!("{rule}\n");
    text
}

// doc/tables.rst and the charts, from the built tables
pub fn write(grid: &Grid, tables_root: &Path, grid_path: &str, out: &Path) -> Result<Vec<PathBuf>> {
    let tables = Tables::open(tables_root)?;
    let spreads = mismatch::read(&mismatch_path(tables_root))?;
    let lengths = length::read(&length_path(tables_root))?;
    let charts = out.join("charts");
    std::fs::create_dir_all(&charts).with_context(|| format!("creating {}", charts.display()))?;
    let mut written = Vec::new();
    let mut text = String::new();

    writeln!(text, "gm/ID tables")?;
    writeln!(text, "============")?;
    writeln!(text)?;
    writeln!(
        text,
        "The sizer reads the devices from tables that ngspice sweeps at every corner of {}.",
        grid.library
    )?;
    writeln!(
        text,
        "Each table holds the drain current, gm/ID, gm, gmb, gds, cgg, cgd, cdb and VDSsat per um of"
    )?;
    writeln!(text, "width over the grid below, and a second table holds the channel conductance at VDS near 0.")?;
    writeln!(text, "The tables are built into build/tables by ``make tables`` and are not committed.")?;
    writeln!(text)?;
    writeln!(text, ".. list-table::")?;
    writeln!(text, "   :header-rows: 1")?;
    writeln!(text)?;
    writeln!(text, "   * - Axis")?;
    writeln!(text, "     - Points")?;
    let join = |values: &[f64]| values.iter().map(|v| v.to_string()).collect::<Vec<_>>().join(", ");
    let rows = [
        ("Corner", grid.corners.join(", ")),
        ("Temperature (C)", join(&grid.temperatures_c)),
        (
            "L (um)",
            grid.device
                .iter()
                .map(|d| format!("{} for {}", join(&d.lengths_um), d.model))
                .collect::<Vec<_>>()
                .join("; "),
        ),
        (
            "Finger width (um)",
            format!("{}, each swept as one instance of {} finger{}", join(&grid.finger_widths_um), grid.fingers, if grid.fingers == 1 { "" } else { "s" }),
        ),
        ("VSB (V)", join(&grid.vsb_v)),
        ("VDS (V)", join(&grid.vds_v)),
        ("VGS (V)", format!("0 to {} in steps of {}", grid.vgs_max_v, grid.vgs_step_v)),
        ("Triode VDS (V)", format!("plus and minus {}", grid.triode_vds_v)),
    ];
    for (axis, points) in rows {
        writeln!(text, "   * - {axis}")?;
        writeln!(text, "     - {points}")?;
    }
    writeln!(text)?;
    writeln!(
        text,
        "PMOS voltages are magnitudes in the device's own sense (VSG, VSD and VBS), with the bulk on its rail."
    )?;
    writeln!(
        text,
        "A lookup interpolates in VGS or gm/ID, VDS and VSB inside the grid and refuses any other temperature, length, finger width or corner."
    )?;
    writeln!(text)?;

    writeln!(text, "Figures")?;
    writeln!(text, "-------")?;
    writeln!(text)?;
    writeln!(
        text,
        "The figures are read at VDS = {SUMMARY_VDS_V} V, VSB = 0 and a finger width of {SUMMARY_FINGER_UM} um."
    )?;
    writeln!(
        text,
        "Peak gm/ID and the triode conductance gch (at VGS = {} V) are given at the shortest length,",
        grid.vgs_max_v
    )?;
    writeln!(text, "and ID/W at gm/ID = {SUMMARY_GM_ID} /V at every length.")?;
    writeln!(text)?;

    for device in &grid.device {
        let model = device.model.as_str();
        let shortest = device.lengths_um[0];
        writeln!(text, "{model}")?;
        writeln!(text, "{}", "~".repeat(model.len()))?;
        writeln!(text)?;
        let mut names: Vec<String> = vec!["corner".into(), "T (C)".into(), "peak gm/ID".into()];
        names.extend(device.lengths_um.iter().map(|l| format!("ID/W {l}")));
        names.push("gch".into());
        let mut units = vec!["".to_string(), "".into(), "(/V)".into()];
        units.extend(device.lengths_um.iter().map(|_| "(uA/um)".to_string()));
        units.push("(uS/um)".into());
        let mut rows = Vec::new();
        for corner in &grid.corners {
            let table = tables.device(corner, model)?;
            for temp_c in &grid.temperatures_c {
                let peak = table.peak_gm_id(&bias(grid, *temp_c, shortest))?;
                let mut row = vec![corner.clone(), temp_c.to_string(), format!("{:.1}", peak.gm_id_per_v)];
                for l_um in &device.lengths_um {
                    let point = table.at_gm_id(&bias(grid, *temp_c, *l_um), SUMMARY_GM_ID)?;
                    row.push(format!("{:.2}", point.id_ua_per_um));
                }
                let triode = TriodeBias {
                    temp_c: *temp_c,
                    l_um: shortest,
                    finger_um: SUMMARY_FINGER_UM,
                    vsb_v: grid.vsb_v[0],
                };
                row.push(format!("{:.0}", table.triode_conductance(&triode, grid.vgs_max_v)?));
                rows.push(row);
            }
        }
        write!(text, "{}", simple_table(&vec![10; names.len()], &[names, units], &rows))?;
        writeln!(text)?;

        // the same figure at every finger width, where the kit's model differs most
        let summary = tables.device(CHART_CORNER, model)?;
        writeln!(
            text,
            "ID/W at gm/ID = {SUMMARY_GM_ID} /V for each finger width at {CHART_CORNER} and {SUMMARY_TEMP_C} C, in uA/um:"
        )?;
        writeln!(text)?;
        let mut names: Vec<String> = vec!["L (um)".into()];
        names.extend(grid.finger_widths_um.iter().map(|f| format!("{f} um")));
        let mut rows = Vec::new();
        for l_um in &device.lengths_um {
            let mut row = vec![l_um.to_string()];
            for finger_um in &grid.finger_widths_um {
                let bias = Bias { finger_um: *finger_um, ..bias(grid, SUMMARY_TEMP_C, *l_um) };
                row.push(format!("{:.2}", summary.at_gm_id(&bias, SUMMARY_GM_ID)?.id_ua_per_um));
            }
            rows.push(row);
        }
        write!(text, "{}", simple_table(&vec![10; names.len()], &[names], &rows))?;
        writeln!(text)?;

        let table = tables.device(CHART_CORNER, model)?;
        for (name, caption) in [
            ("gm_id", "gm/ID against ID/W"),
            ("gm_cgg", "gm/Cgg against gm/ID"),
        ] {
            let file = format!("{model}_{name}.svg");
            let path = charts.join(&file);
            chart(&table, grid, model, device.lengths_um.as_slice(), name, &path)?;
            writeln!(text, ".. figure:: charts/{file}")?;
            writeln!(text)?;
            writeln!(
                text,
                "   {caption} of {model} at {CHART_CORNER}, {SUMMARY_TEMP_C} C, VDS = {SUMMARY_VDS_V} V, VSB = 0, every length"
            )?;
            writeln!(text)?;
            written.push(path);
        }
    }

    writeln!(text, "Mismatch")?;
    writeln!(text, "--------")?;
    writeln!(text)?;
    writeln!(
        text,
        "A_VT is fitted to the spread of VGS over diode-connected pairs at {} uA per square, one op at 27 C",
        grid.mismatch.current_ua_per_square
    )?;
    writeln!(
        text,
        "with {} ({} pairs a gate area, fixed seeds). At that current the spread of VGS is taken as the spread of VT.",
        grid.mismatch.library, grid.mismatch.pairs
    )?;
    writeln!(text)?;
    mismatch_table(&mut text, &spreads, grid)?;
    length_table(&mut text, &lengths, grid)?;

    writeln!(text, "Build")?;
    writeln!(text, "-----")?;
    writeln!(text)?;
    writeln!(
        text,
        "``make tables`` runs ``argyle-sizer tables --grid {grid_path}``, one ngspice run a corner, one for A_VT and one for each length and VSB of the length draw."
    )?;
    writeln!(text, "The tables of this page were swept as follows.")?;
    writeln!(text)?;
    for line in provenance(tables_root, grid)? {
        writeln!(text, "* {line}")?;
    }
    writeln!(text)?;
    writeln!(
        text,
        "This page and its charts are generated from those tables by ``argyle-sizer summary``, and ``make views`` copies them into doc/."
    )?;
    writeln!(text, "Sign-off holds the copies equal to a fresh build.")?;

    let page = out.join("tables.rst");
    std::fs::write(&page, text).with_context(|| format!("writing {}", page.display()))?;
    written.insert(0, page);
    Ok(written)
}

// the generator, kit and simulator lines of the typical table's header
fn provenance(tables_root: &Path, grid: &Grid) -> Result<Vec<String>> {
    let path = super::saturation_path(tables_root, CHART_CORNER, &grid.device[0].model);
    let text = std::fs::read_to_string(&path).with_context(|| format!("reading {}", path.display()))?;
    let lines: Vec<String> = text
        .lines()
        .take_while(|line| line.starts_with('#'))
        .map(|line| line.trim_start_matches('#').trim().to_string())
        .filter(|line| line.starts_with("generated by") || line.starts_with("kit ") || line.starts_with("swept with"))
        .collect();
    anyhow::ensure!(lines.len() == 3, "{} lacks its generator, kit or ngspice line", path.display());
    Ok(lines)
}

// one row for each device, length and back bias, one column for each density
fn length_table(text: &mut String, spreads: &[LengthSpread], grid: &Grid) -> Result<()> {
    let run = &grid.mismatch.length;
    writeln!(
        text,
        "The kit also draws the channel length of every instance with a fixed sigma, whatever its area. A second run draws the length alone (the kit's delvto, factuo and dw draws set to zero) in {} diode-connected pairs of {} fingers of {} um at each swept length, VSB and density. The table gives sigma of delta VGS of a pair in mV. The mismatch budget divides it by the square root of 2 for one instance, and by the square root of the number of instances that a device is drawn as.",
        run.pairs, run.fingers, run.finger_um
    )?;
    writeln!(text)?;
    let mut header = vec!["model".to_string(), "L (um)".into(), "VSB (V)".into()];
    header.extend(run.currents_ua_per_square.iter().map(|c| format!("{c} uA/sq")));
    let mut widths = vec![12, 6, 7];
    widths.extend(run.currents_ua_per_square.iter().map(|_| 10));
    let mut rows = Vec::new();
    for device in &grid.device {
        for length_um in &device.lengths_um {
            for vsb_v in &run.vsb_v {
                let mut row = vec![device.model.clone(), length_um.to_string(), vsb_v.to_string()];
                for current in &run.currents_ua_per_square {
                    let found = spreads
                        .iter()
                        .find(|s| {
                            s.model == device.model
                                && s.length_um == *length_um
                                && s.vsb_v == *vsb_v
                                && s.current_ua_per_square == *current
                        })
                        .with_context(|| {
                            format!("the length run has no {} at {length_um} um, {vsb_v} V, {current} uA per square", device.model)
                        })?;
                    row.push(format!("{:.3}", found.sigma_mv));
                }
                rows.push(row);
            }
        }
    }
    write!(text, "{}", simple_table(&widths, &[header], &rows))?;
    writeln!(text)?;
    Ok(())
}

fn mismatch_table(text: &mut String, spreads: &[AreaSpread], grid: &Grid) -> Result<()> {
    let names = ["model", "W (um)", "L (um)", "pairs", "seed", "sigma (mV)", "A_VT (mV um)"];
    let widths: Vec<usize> = names.iter().map(|name| name.len().max(12)).collect();
    let rows: Vec<Vec<String>> = spreads
        .iter()
        .map(|spread| {
            vec![
                spread.model.clone(),
                spread.width_um.to_string(),
                spread.length_um.to_string(),
                spread.pairs.to_string(),
                spread.seed.to_string(),
                format!("{:.2}", spread.sigma_mv),
                format!("{:.2}", spread.avt_mv_um()),
            ]
        })
        .collect();
    let header = vec![names.iter().map(|name| name.to_string()).collect()];
    write!(text, "{}", simple_table(&widths, &header, &rows))?;
    writeln!(text)?;
    for device in &grid.device {
        let fitted = mismatch::fit(spreads, &device.model)?;
        writeln!(text, "The fitted A_VT of {} is {fitted:.2} mV um.", device.model)?;
    }
    writeln!(text)?;
    Ok(())
}

const COLOURS: [RGBColor; 4] = [RGBColor(31, 119, 180), RGBColor(214, 39, 40), RGBColor(44, 160, 44), RGBColor(148, 103, 189)];

fn chart(table: &DeviceTable, grid: &Grid, model: &str, lengths: &[f64], name: &str, path: &Path) -> Result<()> {
    let mut series: Vec<(f64, Vec<(f64, f64)>)> = Vec::new();
    for l_um in lengths {
        let curve: Vec<Point> = table.curve(&bias(grid, SUMMARY_TEMP_C, *l_um))?;
        let points = curve
            .iter()
            .filter(|p| p.gm_id_per_v > 1.0 && p.id_ua_per_um > 1e-4)
            .map(|p| match name {
                "gm_id" => (p.id_ua_per_um, p.gm_id_per_v),
                _ => (p.gm_id_per_v, p.gm_us_per_um / p.cgg_ff_per_um),
            })
            .collect();
        series.push((*l_um, points));
    }

    let backend = SVGBackend::new(path, (560, 400));
    let root = backend.into_drawing_area();
    root.fill(&WHITE).map_err(plot_error)?;
    let y_max = series
        .iter()
        .flat_map(|(_, points)| points.iter().map(|p| p.1))
        .fold(0.0_f64, f64::max)
        * 1.05;
    let mut builder = ChartBuilder::on(&root);
    builder.margin(12).x_label_area_size(40).y_label_area_size(56);
    let caption = format!("{model}, {CHART_CORNER}, {SUMMARY_TEMP_C} C");
    builder.caption(caption, ("sans-serif", 16));

    if name == "gm_id" {
        let mut context = builder
            .build_cartesian_2d((1e-4_f64..1e3_f64).log_scale(), 0.0..y_max)
            .map_err(plot_error)?;
        context
            .configure_mesh()
            .x_desc("ID/W (uA/um)")
            .y_desc("gm/ID (1/V)")
            .x_label_formatter(&|x| format!("{x:.0e}"))
            .draw()
            .map_err(plot_error)?;
        draw_series(&mut context, &series)?;
    } else {
        let mut context = builder.build_cartesian_2d(0.0..30.0_f64, 0.0..y_max).map_err(plot_error)?;
        context
            .configure_mesh()
            .x_desc("gm/ID (1/V)")
            .y_desc("gm/Cgg (rad/ns)")
            .draw()
            .map_err(plot_error)?;
        draw_series(&mut context, &series)?;
    }
    root.present().map_err(plot_error)?;
    drop(root);

    let text = std::fs::read_to_string(path).with_context(|| format!("reading {}", path.display()))?;
    let (first, rest) = text.split_once('\n').context("the chart is empty")?;
    let stamped = format!("{first}\n<!-- generated by argyle-sizer summary from the gm/ID tables -->\n{rest}");
    std::fs::write(path, stamped).with_context(|| format!("writing {}", path.display()))?;
    Ok(())
}

fn draw_series<'a, X, Y>(
    context: &mut ChartContext<'a, SVGBackend<'a>, Cartesian2d<X, Y>>,
    series: &[(f64, Vec<(f64, f64)>)],
) -> Result<()>
where
    X: plotters::coord::ranged1d::Ranged<ValueType = f64>,
    Y: plotters::coord::ranged1d::Ranged<ValueType = f64>,
{
    for (index, (l_um, points)) in series.iter().enumerate() {
        let colour = COLOURS[index % COLOURS.len()];
        context
            .draw_series(LineSeries::new(points.iter().copied(), colour.stroke_width(2)))
            .map_err(plot_error)?
            .label(format!("L = {l_um} um"))
            .legend(move |(x, y)| PathElement::new(vec![(x, y), (x + 16, y)], colour.stroke_width(2)));
    }
    context
        .configure_series_labels()
        .background_style(WHITE)
        .border_style(BLACK)
        .position(SeriesLabelPosition::UpperRight)
        .draw()
        .map_err(plot_error)?;
    Ok(())
}

fn plot_error<E: std::fmt::Display>(error: E) -> anyhow::Error {
    anyhow::anyhow!("drawing a chart: {error}")
}
