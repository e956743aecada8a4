// Lookups in the extract of the real tables under tests/cases/tables (mos_tt,
// 27 C, 10 um fingers, two lengths, VSB 0 and 0.4 V, VDS 0.8 and 1.65 V, VGS
// 0.3 to 1.5 V in 50 mV steps), cut by tests/cases/tables/cut.sh.

use std::path::{Path, PathBuf};

use argyle_sizer::tables::lookup::{Bias, DeviceTable, Tables, TriodeBias};
use argyle_sizer::tables::{saturation_path, triode_path, TableError};

const NMOS: &str = "sg13_hv_nmos";
const PMOS: &str = "sg13_hv_pmos";

fn fixture() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/tables")
}

fn nmos() -> DeviceTable {
    Tables::open(&fixture()).unwrap().device("mos_tt", NMOS).unwrap()
}

fn bias(vds_v: f64, vsb_v: f64) -> Bias {
    Bias { temp_c: 27.0, l_um: 0.45, finger_um: 10.0, vds_v, vsb_v }
}

fn close(value: f64, expected: f64) -> bool {
    (value - expected).abs() <= 1e-9 * expected.abs().max(1.0)
}

fn out_of_grid(result: Result<impl std::fmt::Debug, TableError>, words: &[&str]) {
    match result {
        Err(TableError::OutOfGrid(message)) => {
            for word in words {
                assert!(message.contains(word), "'{message}' does not name {word}");
            }
        }
        other => panic!("expected an out-of-grid error naming {words:?}, got {other:?}"),
    }
}

#[test]
fn grid_point_returns_its_own_row() {
    // 27 0.45 10 0 0.8 0.800 in the fixture
    let point = nmos().at_vgs(&bias(0.8, 0.0), 0.8).unwrap();
    assert!(close(point.id_ua_per_um, 4.95601));
    assert!(close(point.gm_id_per_v, 9.70048));
    assert!(close(point.gm_us_per_um, 48.0757));
    assert!(close(point.gds_us_per_um, 1.18268));
    assert!(close(point.cgg_ff_per_um, 1.83609));
    assert!(close(point.vdsat_v, 0.191309));
}

#[test]
fn vds_and_vsb_are_interpolated_between_the_four_rows() {
    let point = nmos().at_vgs(&bias(1.225, 0.2), 0.8).unwrap();
    let by_hand = (4.95601 + 5.95679 + 1.86106 + 2.45580) / 4.0;
    assert!(close(point.id_ua_per_um, by_hand), "{} against {by_hand}", point.id_ua_per_um);
}

#[test]
fn gm_id_and_current_find_the_same_row() {
    let table = nmos();
    let point = table.at_gm_id(&bias(0.8, 0.0), 9.70048).unwrap();
    assert!(close(point.vgs_v, 0.8), "{}", point.vgs_v);
    let point = table.at_current_density(&bias(0.8, 0.0), 4.95601).unwrap();
    assert!(close(point.vgs_v, 0.8), "{}", point.vgs_v);

    // 1.2 mA at gm/ID 9.70048 /V needs 1200 / 4.95601 um
    let width = table.width_for(&bias(0.8, 0.0), 1200.0, 9.70048).unwrap();
    assert!(close(width, 1200.0 / 4.95601), "{width}");
}

#[test]
fn gm_id_between_two_rows_lies_between_their_currents() {
    // 0.800 V gives 9.70048 /V and 4.95601 uA/um, 0.850 V gives 8.11110 /V and 7.72125 uA/um
    let point = nmos().at_gm_id(&bias(0.8, 0.0), 9.0).unwrap();
    assert!(point.vgs_v > 0.8 && point.vgs_v < 0.85, "{}", point.vgs_v);
    assert!(point.id_ua_per_um > 4.95601 && point.id_ua_per_um < 7.72125);
}

#[test]
fn peak_lies_in_weak_inversion() {
    // gm/ID rises from 27.4849 /V at 0.3 V to 28.1143 /V at 0.45 V and falls after
    let peak = nmos().peak_gm_id(&bias(0.8, 0.0)).unwrap();
    assert!(close(peak.vgs_v, 0.45) && close(peak.gm_id_per_v, 28.1143), "{peak:?}");
}

#[test]
fn triode_conductance_and_on_resistance() {
    let table = Tables::open(&fixture()).unwrap().device("mos_tt", PMOS).unwrap();
    let bias = TriodeBias { temp_c: 27.0, l_um: 1.0, finger_um: 10.0, vsb_v: 0.0 };
    assert!(close(table.triode_conductance(&bias, 1.5).unwrap(), 36.0650));
    assert!(close(table.ron_ohm_um(&bias, 1.5).unwrap(), 1e6 / 36.0650));
}

#[test]
fn pmos_reads_its_own_columns() {
    let table = Tables::open(&fixture()).unwrap().device("mos_tt", PMOS).unwrap();
    let bias = Bias { temp_c: 27.0, l_um: 0.4, finger_um: 10.0, vds_v: 0.8, vsb_v: 0.0 };
    let point = table.at_vgs(&bias, 0.3).unwrap();
    assert!(close(point.id_ua_per_um, 1.01679e-4));
    out_of_grid(table.at_vgs(&Bias { vds_v: 1.7, ..bias }, 0.8), &["vsd_v 1.7", "0.8 .. 1.65"]);
}

#[test]
fn values_just_past_each_end_are_refused() {
    let table = nmos();
    let inside = bias(0.8, 0.0);
    out_of_grid(table.at_vgs(&inside, 0.299), &["vgs_v 0.299", "0.3 .. 1.5"]);
    out_of_grid(table.at_vgs(&inside, 1.501), &["vgs_v 1.501", "0.3 .. 1.5"]);
    out_of_grid(table.at_gm_id(&inside, 28.12), &["28.12"]);
    out_of_grid(table.at_gm_id(&inside, 1.89), &["1.89"]);
    out_of_grid(table.at_vgs(&bias(0.799, 0.0), 0.8), &["vds_v 0.799", "0.8 .. 1.65"]);
    out_of_grid(table.at_vgs(&bias(1.651, 0.0), 0.8), &["vds_v 1.651", "0.8 .. 1.65"]);
    out_of_grid(table.at_vgs(&bias(0.8, -0.001), 0.8), &["vsb_v -0.001", "0 .. 0.4"]);
    out_of_grid(table.at_vgs(&bias(0.8, 0.401), 0.8), &["vsb_v 0.401", "0 .. 0.4"]);
    for temp_c in [26.9, 27.1] {
        out_of_grid(table.at_vgs(&Bias { temp_c, ..inside }, 0.8), &[&format!("temp_c {temp_c}"), "27"]);
    }
}

#[test]
fn unswept_length_finger_and_corner_are_refused() {
    let table = nmos();
    out_of_grid(table.at_vgs(&Bias { l_um: 2.0, ..bias(0.8, 0.0) }, 0.8), &["l_um 2", "0.45, 1"]);
    out_of_grid(table.at_vgs(&Bias { finger_um: 2.0, ..bias(0.8, 0.0) }, 0.8), &["finger_um 2", "10"]);
    let triode = TriodeBias { temp_c: 27.0, l_um: 4.0, finger_um: 10.0, vsb_v: 0.0 };
    out_of_grid(table.triode_conductance(&triode, 1.0), &["l_um 4"]);
    let missing = Tables::open(&fixture()).unwrap().device("mos_ss", NMOS);
    assert!(matches!(missing, Err(TableError::Read { .. })));
}

// a copy of the nmos fixture with one change to its saturation table
fn broken(change: impl Fn(&str) -> String) -> Result<DeviceTable, TableError> {
    let folder = tempfile::tempdir().unwrap();
    let saturation = saturation_path(folder.path(), "mos_tt", NMOS);
    let triode = triode_path(folder.path(), "mos_tt", NMOS);
    std::fs::create_dir_all(saturation.parent().unwrap()).unwrap();
    let text = std::fs::read_to_string(saturation_path(&fixture(), "mos_tt", NMOS)).unwrap();
    std::fs::write(&saturation, change(&text)).unwrap();
    std::fs::copy(triode_path(&fixture(), "mos_tt", NMOS), &triode).unwrap();
    DeviceTable::load(NMOS, "mos_tt", &saturation, &triode)
}

#[test]
fn unchanged_copy_loads() {
    assert!(broken(|text| text.to_string()).is_ok());
}

#[test]
fn garbled_row_fails() {
    let result = broken(|text| text.replacen("4.95601e0", "4.95.601e0", 1));
    assert!(matches!(result, Err(TableError::Row { .. })), "{:?}", result.err());
}

#[test]
fn short_row_fails() {
    let result = broken(|text| text.replacen("\t1.91309e-1", "", 1));
    assert!(matches!(result, Err(TableError::Row { .. })), "{:?}", result.err());
}

#[test]
fn missing_column_fails() {
    // drops gds_us_per_um from the header and from every row
    let result = broken(|text| {
        text.lines()
            .map(|line| {
                if line.starts_with('#') {
                    return line.to_string();
                }
                let mut fields: Vec<&str> = line.split('\t').collect();
                fields.remove(10);
                fields.join("\t")
            })
            .collect::<Vec<_>>()
            .join("\n")
    });
    match result {
        Err(error) => assert!(error.to_string().contains("gds_us_per_um"), "{error}"),
        Ok(_) => panic!("a table without gds_us_per_um was read"),
    }
}

#[test]
fn missing_or_wrong_library_line_fails() {
    assert!(broken(|text| text.replace("# library cornerMOShv.lib mos_tt\n", "")).is_err());
    assert!(broken(|text| text.replace("cornerMOShv.lib mos_tt", "cornerMOShv.lib mos_ff")).is_err());
}

#[test]
fn missing_table_fails() {
    let folder = tempfile::tempdir().unwrap();
    let result = DeviceTable::load(
        NMOS,
        "mos_tt",
        &folder.path().join("absent.tsv"),
        &triode_path(&fixture(), "mos_tt", NMOS),
    );
    assert!(matches!(result, Err(TableError::Read { .. })));
}
