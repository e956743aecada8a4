use std::process::Command;

const VALUES: &str = "tests/cases/values_agree.csv";
const SIZING: &str = "tests/cases/sizing_agree.json";

struct Run {
    code: Option<i32>,
    stdout: String,
    stderr: String,
}

fn agree(values: &str) -> Run {
    let output = Command::new(env!("CARGO_BIN_EXE_argyle-sizer"))
        .args(["agree", "--values", values, "--sizing", SIZING])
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

#[test]
fn thirty_percent_either_way() {
    let run = agree(VALUES);
    assert_eq!(run.code, Some(2), "{}", run.stderr);
    for (fields, ends) in [
        ("schematic tt 5.6 peak_p both ugf", "129.00 100.00 1.290"),
        ("schematic tt 7.5 peak_n n ugf", "131.00 100.00 1.310 miss"),
        ("schematic tt 9.4 rest n p2", "71.00 100.00 0.710"),
        ("schematic tt 9.4 peak_p p p2", "69.00 100.00 0.690 miss"),
    ] {
        let found = line(&run.stdout, fields);
        assert!(found.ends_with(ends), "{found}");
    }
    assert!(run.stdout.contains("33 pairs, 2 misses"), "{}", run.stdout);
    assert!(!run.stdout.contains("ss_cold"), "{}", run.stdout);
}

#[test]
fn each_netlist_is_paired_on_its_own() {
    let run = agree_edited(|text| {
        let extracted: String = text
            .lines()
            .filter(|l| l.contains("_loop_"))
            .map(|l| l.replace(",schematic", ",extracted") + "\n")
            .collect();
        format!("{text}{extracted}")
    });
    assert_eq!(run.code, Some(2), "{}", run.stderr);
    assert!(run.stdout.contains("66 pairs, 4 misses"), "{}", run.stdout);
    line(&run.stdout, "extracted tt 9.4 peak_p p p2");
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
    let cases: [(Edit, &str); 6] = [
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
    ];
    for (edit, says) in cases {
        let run = agree_edited(edit);
        assert_eq!(run.code, Some(1), "{says}: {}", run.stderr);
        assert!(run.stderr.contains(says), "{says}: {}", run.stderr);
        assert!(run.stdout.is_empty(), "{says}: {}", run.stdout);
    }
}

// a loop deck whose points come in another order than the pairing assumes
#[test]
fn a_reordered_deck_is_refused() {
    let folder = tempfile::tempdir().unwrap();
    let root = env!("CARGO_MANIFEST_DIR");
    for deck in ["loop_n.sp", "loop_p.sp", "loop_both.sp"] {
        let text = std::fs::read_to_string(format!("{root}/benches/{deck}")).unwrap();
        let text = if deck == "loop_p.sp" {
            text.replace("foreach shift 0 0.5", "foreach shift 0.5 0")
        } else {
            text
        };
        std::fs::write(folder.path().join(deck), text).unwrap();
    }
    let output = Command::new(env!("CARGO_BIN_EXE_argyle-sizer"))
        .args(["agree", "--values", VALUES, "--sizing", SIZING, "--benches"])
        .arg(folder.path())
        .current_dir(root)
        .output()
        .unwrap();
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert_eq!(output.status.code(), Some(1), "{stderr}");
    assert!(stderr.contains("loop_p.sp prints its points in the order"), "{stderr}");
    assert!(output.stdout.is_empty());
}

