use std::path::Path;
use std::process::Command;

fn sizer(args: &[&str]) -> (bool, String) {
    let output = Command::new(env!("CARGO_BIN_EXE_argyle-sizer"))
        .args(args)
        .current_dir(env!("CARGO_MANIFEST_DIR"))
        .output()
        .unwrap();
    (output.status.success(), String::from_utf8_lossy(&output.stderr).into_owned())
}

fn refused_and_nothing_written(case: &str, says: &str) {
    let folder = tempfile::tempdir().unwrap();
    for command in ["netlist", "layout", "lef", "size"] {
        let out = folder.path().join(command);
        let out_text = out.display().to_string();
        let (ok, stderr) = sizer(&[command, &format!("tests/cases/{case}"), "--out", &out_text]);
        assert!(!ok, "{command} accepted {case}");
        assert!(stderr.contains(says), "{command} on {case}: {stderr}");
        assert!(!Path::new(&out).exists(), "{command} wrote into {out_text}");
    }
}

#[test]
fn wrong_kit_is_refused() {
    refused_and_nothing_written("design_nokit.toml", "kit 'nokit' is not supported");
}

#[test]
fn garbled_description_is_refused() {
    refused_and_nothing_written("design_garbled.toml", "design_garbled.toml");
}

#[test]
fn missing_field_is_refused() {
    refused_and_nothing_written("design_missing_width.toml", "missing field `width_um`");
}

#[test]
fn unknown_key_is_refused() {
    refused_and_nothing_written("design_unknown_key.toml", "unknown field `finger_width`");
}

#[test]
fn missing_target_is_refused() {
    refused_and_nothing_written("design_missing_target.toml", "missing field `phase_margin_deg`");
}

#[test]
fn garbled_target_is_refused() {
    refused_and_nothing_written("design_garbled_target.toml", "design_garbled_target.toml");
}

#[test]
fn reference_diode_of_no_fingers_is_refused() {
    refused_and_nothing_written("design_zero_reference.toml", "amplifier.reference_ratio is 0");
}

#[test]
fn reversed_band_is_refused() {
    refused_and_nothing_written("design_reversed_band.toml", "targets.alone_crossover_mhz is [70, 40]");
}

#[test]
fn negative_allowance_is_refused() {
    refused_and_nothing_written(
        "design_negative_allowance.toml",
        "targets.loop_n_allowance_deg is -0.5, it must be a finite number of at least 0",
    );
}

#[test]
fn allowance_that_is_not_a_number_is_refused() {
    refused_and_nothing_written(
        "design_nan_allowance.toml",
        "targets.loop_p_allowance_deg is NaN",
    );
}

#[test]
fn missing_bandwidth_is_refused() {
    refused_and_nothing_written("design_missing_bandwidth.toml", "missing field `bandwidth_mhz`");
}

#[test]
fn zero_bandwidth_is_refused() {
    refused_and_nothing_written("design_zero_bandwidth.toml", "targets.bandwidth_mhz is 0");
}

#[test]
fn missing_description_is_refused() {
    refused_and_nothing_written("no_such_design.toml", "cannot read");
}

#[test]
fn lef_without_a_built_layout_fails() {
    let folder = tempfile::tempdir().unwrap();
    let gds = folder.path().join("gds").display().to_string();
    let out = folder.path().join("lef");
    let (ok, stderr) = sizer(&["lef", "designs/line_driver.toml", "--gds", &gds, "--out", &out.display().to_string()]);
    assert!(!ok);
    assert!(stderr.contains("output_pair.gds"), "{stderr}");
    assert!(!out.exists());
}

#[test]
fn layout_check_without_a_built_layout_fails() {
    let folder = tempfile::tempdir().unwrap();
    let gds = folder.path().display().to_string();
    let (ok, stderr) = sizer(&["check-layout", "designs/line_driver.toml", "--gds", &gds]);
    assert!(!ok);
    assert!(stderr.contains("output_pair.gds"), "{stderr}");
}

#[test]
fn layout_check_of_a_garbled_file_fails() {
    let folder = tempfile::tempdir().unwrap();
    std::fs::write(folder.path().join("output_pair.gds"), "not a stream file\n").unwrap();
    let gds = folder.path().display().to_string();
    let (ok, stderr) = sizer(&["check-layout", "designs/line_driver.toml", "--gds", &gds]);
    assert!(!ok);
    assert!(stderr.contains("reading"), "{stderr}");
}
