use std::path::Path;

use argyle_sizer::design::Design;
use argyle_sizer::model::circuit::{small_signal, CornerTables, Mos, NMOS};
use argyle_sizer::model::loops::Loop;
use argyle_sizer::model::sizer::{Point, Sizer};
use argyle_sizer::tables::lookup::Tables;

fn fixture() -> Tables {
    Tables::open(Path::new(concat!(
        env!("CARGO_MANIFEST_DIR"),
        "/tests/cases/tables"
    )))
    .unwrap()
}

#[test]
fn device_off_the_grid_is_refused() {
    let tables = CornerTables::open(&fixture(), "mos_tt").unwrap();
    let swept = Mos::new("M3", NMOS, 1.0, 10.0, 4);
    assert!(small_signal(&tables, &swept, 27.0, 0.8, 0.8, 0.0).is_ok());

    let unswept = Mos::new("M3", NMOS, 0.7, 10.0, 4);
    let error = small_signal(&tables, &unswept, 27.0, 0.8, 0.8, 0.0)
        .unwrap_err()
        .to_string();
    assert!(error.contains("l_um 0.7 is not swept"), "{error}");

    let too_far = small_signal(&tables, &swept, 27.0, 0.8, 2.5, 0.0)
        .unwrap_err()
        .to_string();
    assert!(too_far.contains("outside the swept"), "{too_far}");
}

#[test]
fn missing_corner_table_is_refused() {
    let error = CornerTables::open(&fixture(), "mos_ss")
        .err()
        .unwrap()
        .to_string();
    assert!(error.contains("mos_ss"), "{error}");
}

#[test]
fn missing_mismatch_table_is_refused() {
    // the fixture holds mos_tt only, so the description keeps its tt corner alone
    let path = Path::new(concat!(
        env!("CARGO_MANIFEST_DIR"),
        "/tests/cases/design_base.toml"
    ));
    let text = std::fs::read_to_string(path).unwrap();
    let start = text.find("[[corner]]\nname = \"ss\"").unwrap();
    let end = text.find("[bias]").unwrap();
    let tt_only = format!("{}{}", &text[..start], &text[end..]);
    let design = Design::parse(&tt_only, "tt only").unwrap();
    let error = Sizer::new(&design, &fixture()).err().unwrap().to_string();
    assert!(error.contains("mismatch.tsv"), "{error}");
}

// needs the full tables of make tables
#[test]
#[ignore]
fn sizing_at_tt_lands_in_the_bands() {
    let root = Path::new(env!("CARGO_MANIFEST_DIR"));
    let design = Design::load(&root.join("designs/line_driver.toml")).unwrap();
    let tables = Tables::open(&root.join("build/tables")).unwrap();
    let sizer = Sizer::new(&design, &tables).unwrap();
    let band = design.targets.alone_crossover_mhz;
    let both = design.targets.both_crossover_mhz;
    let sizing = sizer.size_at((band[0] * band[1]).sqrt(), 1.0).unwrap();
    let rest = sizing
        .evaluation
        .points
        .iter()
        .find(|p| {
            p.corner == "tt" && p.ibias_ua == design.bias.nominal_ua && p.point == Point::Rest
        })
        .unwrap();
    for result in &rest.loops {
        let (low, high) = match result.which {
            Loop::N | Loop::P => (band[0], band[1]),
            Loop::Both => (both[0], both[1]),
        };
        println!(
            "{} at tt: crossover {:.1} MHz, band {low} .. {high} MHz",
            result.which.label(),
            result.ugf_mhz
        );
        assert!(
            result.ugf_mhz >= low && result.ugf_mhz <= high,
            "{} at {:.1} MHz",
            result.which.label(),
            result.ugf_mhz
        );
    }
}

// R_C against the operating point of ngspice: 1 / (sum of gds) of MC1 (1 finger) with MC1P (23), and
// of MC2 (9) alone, at tt and 5.6 uA with vin at vmid and at each loaded peak, read by
// studies/loop_spread.py on netlists with those devices, whose amplifier outputs sat at the voltages
// given here; needs the full tables of make tables
#[test]
#[ignore]
fn lead_pair_against_ngspice() {
    use argyle_sizer::model::dc::Side;
    use argyle_sizer::model::loops::lead_pair;

    let root = Path::new(env!("CARGO_MANIFEST_DIR"));
    let tables = Tables::open(&root.join("build/tables")).unwrap();
    let tt = CornerTables::open(&tables, "mos_tt").unwrap();
    let mut driver = argyle_sizer::netlist::read_sizing(&root.join("tests/cases/sizing_driver.json")).unwrap();
    driver.en.lead.fingers = 1;
    driver.en.lead_partner.as_mut().unwrap().fingers = 23;
    driver.ep.lead.fingers = 9;

    // output voltage from the amplifier's own rail, and R_C measured
    let cases = [
        (&driver.en, Side::En, 0.776, 1344.0),
        (&driver.en, Side::En, 1.187, 675.0),
        (&driver.ep, Side::Ep, 0.772, 787.0),
        (&driver.ep, Side::Ep, 1.206, 952.0),
    ];
    for (amplifier, side, out_rel, measured) in cases {
        let (ohms, overdrive, _) = lead_pair(amplifier, side, 3.3, out_rel, 3.3, 27.0, &tt).unwrap();
        println!("{} at {out_rel} V: {ohms:.0} ohm, measured {measured} ohm, overdrive {overdrive:.2} V", amplifier.name);
        assert!((ohms / measured - 1.0).abs() < 0.1, "{} at {out_rel} V: {ohms} ohm", amplifier.name);
    }
}

// the fixture sweeps 10 um fingers alone, so a description that allows 2 um is refused before any
// lookup, and one that allows 10 um alone is taken
#[test]
fn finger_widths_that_were_not_swept_are_refused() {
    let root = Path::new(env!("CARGO_MANIFEST_DIR"));
    let folder = tempfile::tempdir().unwrap();
    let copy = |from: &Path, to: &Path| {
        std::fs::create_dir_all(to.parent().unwrap()).unwrap();
        std::fs::copy(from, to).unwrap();
    };
    for name in ["sg13_hv_nmos.tsv", "sg13_hv_nmos_triode.tsv", "sg13_hv_pmos.tsv", "sg13_hv_pmos_triode.tsv"] {
        copy(&root.join("tests/cases/tables/mos_tt").join(name), &folder.path().join("mos_tt").join(name));
    }
    for name in ["mismatch.tsv", "mismatch_length.tsv"] {
        copy(&root.join("tests/cases/mismatch").join(name), &folder.path().join(name));
    }
    let tables = Tables::open(folder.path()).unwrap();

    let text = std::fs::read_to_string(root.join("tests/cases/design_base.toml")).unwrap();
    let start = text.find("[[corner]]\nname = \"ss\"").unwrap();
    let end = text.find("[bias]").unwrap();
    let tt_only = format!("{}{}", &text[..start], &text[end..]);
    let design = Design::parse(&tt_only, "tt only").unwrap();
    let error = Sizer::new(&design, &tables).err().unwrap().to_string();
    assert!(error.contains("not the description's [2.0, 5.0, 25.0, 50.0] um"), "{error}");

    let ten_alone = tt_only.replace("widths_um = [2.0, 5.0, 10.0, 25.0, 50.0]", "widths_um = [10.0]");
    let design = Design::parse(&ten_alone, "10 um alone").unwrap();
    assert!(Sizer::new(&design, &tables).is_ok());
}
