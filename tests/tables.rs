// Hand checks of the built tables against direct ngspice runs. They need
// ngspice, the kit and build/tables, so they are ignored in a plain cargo test
// and run by make test-ngspice after make tables. The direct decks write each
// finger as an instance of its own, the form that the tables sweep.

use std::path::{Path, PathBuf};

use argyle_sizer::ngspice;
use argyle_sizer::tables::lookup::{Bias, Tables, TriodeBias};
use argyle_sizer::tables::Grid;

fn root() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).to_path_buf()
}

fn tables() -> Tables {
    let folder = root().join("build/tables");
    assert!(
        folder.join("mos_tt").is_dir(),
        "{} holds no tables; run make tables first",
        folder.display()
    );
    Tables::open(&folder).unwrap()
}

// runs one deck in a fresh folder and returns what ngspice printed
fn simulate(name: &str, deck: &str) -> String {
    let folder = tempfile::Builder::new().prefix(name).tempdir().unwrap();
    ngspice::prepare(folder.path()).unwrap();
    std::fs::write(folder.path().join("deck.sp"), deck).unwrap();
    let printed = ngspice::run(folder.path(), "deck.sp").unwrap();
    printed
}

fn within(measured: f64, expected: f64, tolerance: f64) -> bool {
    (measured / expected - 1.0).abs() <= tolerance
}

#[test]
#[ignore]
fn mn_gm_matches_the_study_at_rest_and_at_the_loaded_peak() {
    let study = std::fs::read_to_string(root().join("studies/mn_gm.sp")).unwrap();
    let printed = simulate("mn_gm", &study);
    let table = tables().device("mos_tt", "sg13_hv_nmos").unwrap();

    // MN is 200 um wide, so 1.2 mA and 10 mA are 6 and 50 uA/um
    for (name, current_ma, vds_v) in [("gm_rest", 1.2, 1.65), ("gm_peak", 10.0, 1.15)] {
        let direct_ms = ngspice::printed(&printed, name).unwrap() * 1e3;
        let bias = Bias { temp_c: 27.0, l_um: 0.45, finger_um: 10.0, vds_v, vsb_v: 0.0 };
        let point = table.at_current_density(&bias, current_ma * 1e3 / 200.0).unwrap();
        let table_ms = point.gm_us_per_um * 200.0 * 1e-3;
        println!("{name}: table {table_ms:.2} mS, direct {direct_ms:.2} mS");
        assert!(within(table_ms, direct_ms, 0.05), "{name}: table {table_ms} mS, direct {direct_ms} mS");
    }
}

#[test]
#[ignore]
fn back_biased_gm_matches_a_direct_operating_point() {
    // numerical gm from the terminal current, off the VGS grid and between two VDS points
    let deck = "\
* back-biased gm of one sg13_hv_nmos
.lib cornerMOShv.lib mos_tt
vsb s 0 0.8
vgs g s 1.234
vds d s 1.2
xn1 d g s 0 sg13_hv_nmos w=10u l=1u ng=1
xn2 d g s 0 sg13_hv_nmos w=10u l=1u ng=1
.control
set num_threads=1
dc vgs 1.229 1.239 0.005
let id = -i(vds)
let gm_direct = (id[2] - id[0]) / 0.01
print gm_direct
.endc
.end
";
    let direct_us = ngspice::printed(&simulate("gm_vsb", deck), "gm_direct").unwrap() * 1e6;
    let table = tables().device("mos_tt", "sg13_hv_nmos").unwrap();
    let bias = Bias { temp_c: 27.0, l_um: 1.0, finger_um: 10.0, vds_v: 1.2, vsb_v: 0.8 };
    let table_us = table.at_vgs(&bias, 1.234).unwrap().gm_us_per_um * 20.0;
    println!("gm at VSB 0.8 V: table {table_us:.1} uS, direct {direct_us:.1} uS");
    assert!(within(table_us, direct_us, 0.05), "table {table_us} uS, direct {direct_us} uS");
}

#[test]
#[ignore]
fn triode_conductance_matches_a_direct_operating_point() {
    // pmos with its bulk on a 3.3 V rail and 5 mV across the channel
    let deck = "\
* triode conductance of one sg13_hv_pmos
.lib cornerMOShv.lib mos_tt
vbulk b 0 3.3
vs s 0 2.9
vg g 0 0.4
vd d 0 2.895
xp1 d g s b sg13_hv_pmos w=2u l=0.4u ng=1
xp2 d g s b sg13_hv_pmos w=2u l=0.4u ng=1
.control
set num_threads=1
op
let gch_direct = i(vd) / 0.005
print gch_direct
.endc
.end
";
    let direct_us = ngspice::printed(&simulate("gch", deck), "gch_direct").unwrap() * 1e6;
    let table = tables().device("mos_tt", "sg13_hv_pmos").unwrap();
    let bias = TriodeBias { temp_c: 27.0, l_um: 0.4, finger_um: 2.0, vsb_v: 0.4 };
    let table_us = table.triode_conductance(&bias, 2.5).unwrap() * 4.0;
    println!("gch at VSG 2.5 V: table {table_us:.1} uS, direct {direct_us:.1} uS");
    assert!(within(table_us, direct_us, 0.03), "table {table_us} uS, direct {direct_us} uS");
}

#[test]
#[ignore]
fn peak_gm_id_lies_between_half_and_all_of_one_over_ut() {
    let grid = Grid::load(&root().join("designs/tables.toml")).unwrap();
    let tables = tables();
    let limit = 1.0 / (1.380649e-23 * 300.15 / 1.602176634e-19);
    for corner in &grid.corners {
        for device in &grid.device {
            let table = tables.device(corner, &device.model).unwrap();
            let mut least = f64::INFINITY;
            let mut greatest = 0.0_f64;
            for l_um in &device.lengths_um {
                for finger_um in &grid.finger_widths_um {
                    for vsb_v in &grid.vsb_v {
                        for vds_v in &grid.vds_v {
                            let bias = Bias { temp_c: 27.0, l_um: *l_um, finger_um: *finger_um, vds_v: *vds_v, vsb_v: *vsb_v };
                            let peak = table.peak_gm_id(&bias).unwrap().gm_id_per_v;
                            least = least.min(peak);
                            greatest = greatest.max(peak);
                        }
                    }
                }
            }
            println!("{corner} {}: peak gm/ID {least:.1} to {greatest:.1} /V", device.model);
            assert!(greatest < limit && least > limit / 2.0, "{corner} {}: {least} to {greatest} /V", device.model);
        }
    }
}

#[test]
#[ignore]
fn gate_capacitance_matches_an_ac_run() {
    // the gate current of a 1 MHz signal is all capacitive at this bias
    let deck = "\
* gate capacitance of one sg13_hv_nmos
.lib cornerMOShv.lib mos_tt
vgs g 0 dc 1.0 ac 1
vds d 0 0.8
xn1 d g 0 0 sg13_hv_nmos w=10u l=1u ng=1
xn2 d g 0 0 sg13_hv_nmos w=10u l=1u ng=1
.control
set num_threads=1
ac lin 1 1meg 1meg
let cgg_direct = abs(imag(i(vgs))) / (2 * pi * 1e6)
print cgg_direct
.endc
.end
";
    let direct_ff = ngspice::printed(&simulate("cgg", deck), "cgg_direct").unwrap() * 1e15;
    let table = tables().device("mos_tt", "sg13_hv_nmos").unwrap();
    let bias = Bias { temp_c: 27.0, l_um: 1.0, finger_um: 10.0, vds_v: 0.8, vsb_v: 0.0 };
    let table_ff = table.at_vgs(&bias, 1.0).unwrap().cgg_ff_per_um * 20.0;
    println!("cgg at VGS 1.0 V: table {table_ff:.2} fF, direct {direct_ff:.2} fF");
    assert!(within(table_ff, direct_ff, 0.03), "table {table_ff} fF, direct {direct_ff} fF");
}
