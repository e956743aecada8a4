use std::process::Command;

const VALUES: &str = "tests/cases/values_agree.csv";
const SIZING: &str = "tests/cases/sizing_agree.json";

struct Run {
    code: Option<i32>,
    stdout: String,
    stderr: String,
}

fn agree(values: &str) -> Run {
    agree_with(values, SIZING)
}

fn agree_with(values: &str, sizing: &str) -> Run {
    let output = Command::new(env!("CARGO_BIN_EXE_argyle-sizer"))
        .args(["agree", "--values", values, "--sizing", sizing])
        .current_dir(env!("CARGO_MANIFEST_DIR"))
        .output()
        .unwrap();
    Run {
        code: output.status.code(),
        stdout: String::from_utf8_lossy(&output.stdout).into_owned(),
        stderr: String::from_utf8_lossy(&output.stderr).into_owned(),
    }
}

// the table line that starts with these fields, spaces collapsed
fn line(stdout: &str, fields: &str) -> String {
    stdout
        .lines()
        .map(|l| l.split_whitespace().collect::<Vec<_>>().join(" "))
        .find(|l| l.starts_with(fields))
        .unwrap_or_else(|| panic!("no line '{fields}' in\n{stdout}"))
}

type Edit = fn(&str) -> String;

fn agree_edited(edit: Edit) -> Run {
    let folder = tempfile::tempdir().unwrap();
    let text = std::fs::read_to_string(format!("{}/{VALUES}", env!("CARGO_MANIFEST_DIR"))).unwrap();
    let path = folder.path().join("values.csv");
    std::fs::write(&path, edit(&text)).unwrap();
    agree(&path.display().to_string())
}

fn agree_sizing_edited(edit: Edit) -> Run {
    let folder = tempfile::tempdir().unwrap();
    let text = std::fs::read_to_string(format!("{}/{SIZING}", env!("CARGO_MANIFEST_DIR"))).unwrap();
    let path = folder.path().join("sizing.json");
    std::fs::write(&path, edit(&text)).unwrap();
    agree_with(VALUES, &path.display().to_string())
}

#[test]
fn thirty_percent_either_way() {
    let run = agree(VALUES);
    assert_eq!(run.code, Some(2), "{}", run.stderr);
    for (fields, ends) in [
        ("schematic tt 5.6 rest both ugf", "129.00 100.00 1.290"),
        ("schematic tt 7.5 peak_n n ugf", "131.00 100.00 1.310 miss"),
        ("schematic tt 9.4 peak_n n p2", "71.00 100.00 0.710"),
        ("schematic tt 9.4 peak_p p p2", "69.00 100.00 0.690 miss"),
        ("schematic tt 5.6 rest closed f3db", "131.00 100.00 1.310 miss"),
        ("schematic tt 7.5 rest closed f3db", "69.00 100.00 0.690 miss"),
        ("schematic tt 9.4 rest closed f3db", "129.00 100.00 1.290"),
    ] {
        let found = line(&run.stdout, fields);
        assert!(found.ends_with(ends), "{found}");
    }
    assert!(run.stdout.contains("18 pairs, 4 misses"), "{}", run.stdout);
    // loops alone and the decks' points at vin 0.5 V from vmid are not paired
    assert!(!run.stdout.contains("rest n "), "{}", run.stdout);
    assert!(!run.stdout.contains("peak_n both"), "{}", run.stdout);
    assert!(!run.stdout.contains("ss_cold"), "{}", run.stdout);
    assert!(!run.stdout.contains("ff_wcs"), "{}", run.stdout);
    // the 10 pF row of the ac deck measures 10 MHz in the fixture
    assert!(!run.stdout.contains(" 10.00 "), "{}", run.stdout);
}

#[test]
fn each_netlist_is_paired_on_its_own() {
    let run = agree_edited(|text| {
        let extracted: String = text
            .lines()
            .filter(|l| l.contains("_loop_") || l.starts_with("bw_3db,"))
            .map(|l| l.replace(",schematic", ",extracted") + "\n")
            .collect();
        format!("{text}{extracted}")
    });
    assert_eq!(run.code, Some(2), "{}", run.stderr);
    assert!(run.stdout.contains("36 pairs, 8 misses"), "{}", run.stdout);
    line(&run.stdout, "extracted tt 9.4 peak_p p p2");
    line(&run.stdout, "extracted tt 7.5 rest closed f3db");
}

#[test]
fn missing_values_are_refused() {
    let run = agree("tests/cases/no_such_values.csv");
    assert_eq!(run.code, Some(1));
    assert!(
        run.stderr
            .contains("reading tests/cases/no_such_values.csv"),
        "{}",
        run.stderr
    );
    assert!(run.stdout.is_empty(), "{}", run.stdout);
}

#[test]
fn tables_that_cannot_be_made_are_refused() {
    let cases: [(Edit, &str); 9] = [
        (
            |t| t.replacen(",55.0,", ",55.O,", 1),
            "ugf_loop_n = '55.O' is not a number",
        ),
        (
            |t| t.replacen(",44.0,", ",0,", 1),
            "ugf_loop_p = 0 MHz is not a positive frequency",
        ),
        (
            |t| {
                t.replacen(
                    "ugf_loop_p,tt cload=15p rload=50,44.0,MHz,schematic\n",
                    "",
                    1,
                )
            },
            "5 values of ugf_loop_p at tt on the schematic netlist, the deck prints 6",
        ),
        (
            |t| {
                t.lines()
                    .filter(|l| !l.starts_with("p2_loop_p,"))
                    .map(|l| format!("{l}\n"))
                    .collect()
            },
            "has no p2_loop_p row on the schematic netlist",
        ),
        (
            |t| t.replace(",tt ", ",ff "),
            "corner ff is not in tests/cases/sizing_agree.json",
        ),
        (
            |t| t.replacen(",netlist", ",kind", 1),
            "has no column netlist",
        ),
        (
            |t| t.replacen("rload=50,100.0,MHz", "rload=50,1OO,MHz", 1),
            "bw_3db = '1OO' is not a number",
        ),
        (
            |t| t.replacen("bw_3db,tt cload=15p rload=50,100.0,MHz,schematic\n", "", 1),
            "2 values of bw_3db at tt on the schematic netlist, the deck prints 3",
        ),
        (
            |t| {
                t.lines()
                    .filter(|l| !l.starts_with("bw_3db,"))
                    .map(|l| format!("{l}\n"))
                    .collect()
            },
            "has no bw_3db row on the schematic netlist",
        ),
    ];
    for (edit, says) in cases {
        let run = agree_edited(edit);
        assert_eq!(run.code, Some(1), "{says}: {}", run.stderr);
        assert!(run.stderr.contains(says), "{says}: {}", run.stderr);
        assert!(run.stdout.is_empty(), "{says}: {}", run.stdout);
    }
}

// the predicted bandwidth of a measured rest point, or the reading of a loop, missing or garbled
#[test]
fn predicted_bandwidths_that_cannot_be_paired_are_refused() {
    let cases: [(Edit, &str); 6] = [
        (
            |t| t.replacen("\"reading\": \"connected\", ", "", 1),
            "sizing.evaluation.points cannot be read",
        ),
        (
            |t| t.replacen("\"reading\": \"alone\", ", "\"reading\": \"connected\", ", 1),
            "loop n at tt, 5.6 uA, rest is measured by no deck",
        ),
        (
            |t| t.replacen("\"bw_3db_mhz\": 69.0, ", "", 1),
            "the closed loop at tt 7.5 uA rest has no bw_3db_mhz",
        ),
        (
            |t| t.replacen("\"bw_3db_mhz\": 69.0", "\"bw_3db_mhz\": null", 1),
            "the closed loop at tt 7.5 uA rest has no bw_3db_mhz",
        ),
        (
            |t| t.replacen("\"bw_3db_mhz\": 69.0", "\"bw_3db_mhz\": -69.0", 1),
            "has bw_3db_mhz = -69, not a positive frequency",
        ),
        (
            |t| t.replacen("\"bw_3db_mhz\": 69.0", "\"bw_3db_mhz\": \"69\"", 1),
            "sizing.evaluation.points cannot be read",
        ),
    ];
    for (edit, says) in cases {
        let run = agree_sizing_edited(edit);
        assert_eq!(run.code, Some(1), "{says}: {}", run.stderr);
        assert!(run.stderr.contains(says), "{says}: {}", run.stderr);
        assert!(run.stdout.is_empty(), "{says}: {}", run.stdout);
    }
}

fn agree_with_decks(deck: &str, from: &str, to: &str) -> (Option<i32>, String, String) {
    let folder = tempfile::tempdir().unwrap();
    let root = env!("CARGO_MANIFEST_DIR");
    for name in ["loop_n.sp", "loop_p.sp", "loop_both.sp", "ac.sp"] {
        let text = std::fs::read_to_string(format!("{root}/benches/{name}")).unwrap();
        let text = if name == deck {
            assert!(text.contains(from), "{name} has no '{from}'");
            text.replace(from, to)
        } else {
            text
        };
        std::fs::write(folder.path().join(name), text).unwrap();
    }
    let output = Command::new(env!("CARGO_BIN_EXE_argyle-sizer"))
        .args(["agree", "--values", VALUES, "--sizing", SIZING, "--benches"])
        .arg(folder.path())
        .current_dir(root)
        .output()
        .unwrap();
    (
        output.status.code(),
        String::from_utf8_lossy(&output.stdout).into_owned(),
        String::from_utf8_lossy(&output.stderr).into_owned(),
    )
}

// a deck whose points come in another order than the pairing assumes
#[test]
fn a_reordered_deck_is_refused() {
    for (deck, from, to) in [
        ("loop_p.sp", "foreach point input output", "foreach point output input"),
        ("ac.sp", "foreach ib 5.6 7.5 9.4", "foreach ib 9.4 7.5 5.6"),
    ] {
        let (code, stdout, stderr) = agree_with_decks(deck, from, to);
        assert_eq!(code, Some(1), "{stderr}");
        assert!(stderr.contains(&format!("{deck} prints its points in the order")), "{stderr}");
        assert!(stdout.is_empty());
    }
}

#[test]
fn the_decks_as_committed_are_accepted() {
    let (code, stdout, stderr) = agree_with_decks("ac.sp", "ac dec", "ac dec");
    assert_eq!(code, Some(2), "{stderr}");
    assert!(stdout.contains("18 pairs"), "{stdout}");
}

