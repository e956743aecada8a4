// Bench decks run on behavioural stand-ins for line_driver, whose figures
// follow by hand.

use std::f64::consts::{FRAC_1_SQRT_2, PI};
use std::path::{Path, PathBuf};
use std::process::Command;
use std::sync::atomic::{AtomicUsize, Ordering};

use argyle_sizer::design::Design;
use argyle_sizer::ngspice;

const VDD_V: f64 = 3.3;
const RLOAD_OHM: f64 = 50.0;
const CLOAD_F: f64 = 15e-12;
const IBIAS_UA: [f64; 3] = [5.6, 7.5, 9.4];
const MODELS: &str = ".lib cornerMOShv.lib mos_tt";

// loops of the loop stand-in
const GAIN_N: f64 = 60.0;
const GAIN_P: f64 = 24.0;
const LOOP_R_OHM: f64 = 1e3;
const LOOP_C1_F: f64 = 100e-12;
const LOOP_C2_F: f64 = 1e-12;

// output and gates of the loaded stand-in
const LOADED_OUTPUT_OHM: f64 = 20.0;
const LOADED_GATE_F: f64 = 20e-12;

// the decks interpolate vin between 10 mV steps of a line
const SHIFT_TOLERANCE_V: f64 = 1e-4;

// loops of the low-pole and three-pole stand-ins
const HIGH_GAIN_N: f64 = 1000.0;
const HIGH_GAIN_P: f64 = 400.0;
const LATE_POLE_C_F: f64 = 10e-12;

// The sweep has 100 points a decade (2.3 % apart) and meas interpolates between
// them, which leaves well under 0.1 % in frequency. The decks take the fall to
// p2 from their 1 Hz point, which on the low-pole stand-in lies 0.036 degrees
// below the phase at DC and moves p2 up by 0.13 %. Both fit the tolerances
// below, which still catch a factor of 2 and the other loop (ugf 37 MHz against
// 84 MHz).
const FREQUENCY_TOLERANCE: f64 = 0.005;
const PHASE_TOLERANCE_DEG: f64 = 0.2;

// first pole of the closed-loop stand-in
const POLE_R_OHM: f64 = 1e3;

// meas interpolates f3db linearly between points 2.3 % apart, and peak_db is the
// greatest swept point, never more than 1.15 % from the true peak. On the
// stand-ins that leaves under 1e-4 in frequency and 1e-3 dB in peaking. The
// tolerances still catch a factor of 2 in frequency, a half-power edge in place
// of 3 dB on the flat stand-in (0.2 % higher) and a peak of the wrong sign.
const AC_FREQUENCY_TOLERANCE: f64 = 1e-3;
const PEAK_TOLERANCE_DB: f64 = 0.01;

// the dc sweep's step gives swing_vpp on a 2 mV grid
const SWING_TOLERANCE_V: f64 = 0.5e-3;

// below the smallest ibias, so a deck that counts ibias in i(vdd) is caught
const CURRENT_TOLERANCE_MA: f64 = 1e-3;
const OVERDRIVE_TOLERANCE_V: f64 = 1e-3;

fn root() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).to_path_buf()
}

fn run_folder(name: &str) -> PathBuf {
    static COUNT: AtomicUsize = AtomicUsize::new(0);
    let count = COUNT.fetch_add(1, Ordering::SeqCst);
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR"))
        .join(format!("benches-{}-{count}-{name}", std::process::id()));
    if folder.exists() {
        std::fs::remove_dir_all(&folder).unwrap();
    }
    folder
}

// title line, the sign-off parameters, the stand-in, then the rest of the deck
fn wrap(deck: &str, standin: &str, extra: &[&str]) -> String {
    wrap_path(deck, &root().join("tests/cases").join(standin), extra)
}

fn wrap_path(deck: &str, standin: &Path, extra: &[&str]) -> String {
    let (title, rest) = deck.split_once('\n').expect("a deck has more than a title");
    let mut text = format!(
        "{title}\n.param vdd={VDD_V} rload={RLOAD_OHM} cload={CLOAD_F}\n.include {}\n",
        standin.display()
    );
    for line in extra {
        text.push_str(line);
        text.push('\n');
    }
    text.push_str(rest);
    text
}

fn bench(name: &str) -> String {
    std::fs::read_to_string(root().join("benches").join(name)).unwrap()
}

// the folder is kept with its log when ngspice fails
fn attempt(name: &str, deck: &str) -> Result<String, String> {
    let folder = run_folder(name);
    ngspice::prepare(&folder).unwrap();
    std::fs::write(folder.join("deck.sp"), deck).unwrap();
    let printed = ngspice::run(&folder, "deck.sp").map_err(|error| format!("{name}: {error:#}"))?;
    std::fs::remove_dir_all(&folder).unwrap();
    Ok(printed)
}

fn simulate(name: &str, deck: &str) -> String {
    attempt(name, deck).unwrap_or_else(|error| panic!("{error}"))
}

// the printout of a failed run, from the log that its error names
fn failed_log(error: &str) -> String {
    let (_, path) = error
        .rsplit_once("; see ")
        .unwrap_or_else(|| panic!("the error names no log: {error}"));
    std::fs::read_to_string(path.trim())
        .unwrap_or_else(|problem| panic!("reading {path}: {problem}"))
}

// a run that must fail with a line of its log that holds the reason
fn assert_fails_on(name: &str, deck: &str, reason: &str) {
    match attempt(name, deck) {
        Ok(printed) => panic!("{name} printed figures:\n{printed}"),
        Err(error) => {
            let log = failed_log(&error);
            assert!(
                log.lines().any(|line| line.contains(reason)),
                "{name} failed, but not on '{reason}': {error}\n{log}"
            );
        }
    }
}

// A copy of a stand-in and its device file, in a folder of its own, with one instance left out
// of the device file. The stand-in includes the device file by a relative path, so the copies
// sit side by side.
fn without_instance(standin: &str, devices: &str, instance: &str) -> PathBuf {
    let cases = root().join("tests/cases");
    let text = std::fs::read_to_string(cases.join(devices)).unwrap();
    let kept: Vec<&str> = text
        .lines()
        .filter(|line| line.split_whitespace().next() != Some(instance))
        .collect();
    assert_eq!(
        kept.len() + 1,
        text.lines().count(),
        "{devices} holds {instance} exactly once"
    );

    let folder = run_folder(&format!("without-{instance}"));
    std::fs::create_dir_all(&folder).unwrap();
    std::fs::write(folder.join(devices), kept.join("\n") + "\n").unwrap();
    std::fs::copy(cases.join(standin), folder.join(standin)).unwrap();
    folder.join(standin)
}

// every `name = number` line of one figure, in order
fn figures(printed: &str, name: &str) -> Result<Vec<f64>, String> {
    let mut values = Vec::new();
    for line in printed.lines() {
        let Some((key, value)) = line.split_once('=') else {
            continue;
        };
        if key.trim() != name {
            continue;
        }
        let first = value.split_whitespace().next().unwrap_or("");
        let number = first
            .parse::<f64>()
            .map_err(|_| format!("{name} = '{}' is not a number", value.trim()))?;
        values.push(number);
    }
    Ok(values)
}

fn single(printed: &str, name: &str) -> f64 {
    match figures(printed, name) {
        Ok(values) if values.len() == 1 => values[0],
        other => panic!("{name}: expected one value, read {other:?}"),
    }
}

// one line for each figure that is missing, unparsable or off its hand value
fn compare(printed: &str, name: &str, hand: &[f64], tolerance: f64) -> Vec<String> {
    compare_each(printed, name, hand, &vec![tolerance; hand.len()])
}

fn compare_each(printed: &str, name: &str, hand: &[f64], tolerances: &[f64]) -> Vec<String> {
    let measured = match figures(printed, name) {
        Ok(values) => values,
        Err(problem) => return vec![problem],
    };
    println!("{name}: measured {measured:?}, hand {hand:?}, tolerances {tolerances:?}");
    if measured.len() != hand.len() {
        return vec![format!(
            "{name}: {} values printed, {} expected",
            measured.len(),
            hand.len()
        )];
    }
    measured
        .iter()
        .zip(hand)
        .zip(tolerances)
        .enumerate()
        .filter(|(_, ((value, expected), tolerance))| (*value - *expected).abs() > **tolerance)
        .map(|(index, ((value, expected), _))| format!("{name}[{index}] = {value}, hand {expected}"))
        .collect()
}

fn assert_clean(problems: Vec<String>) {
    assert!(
        problems.is_empty(),
        "figures off their hand values:\n{}",
        problems.join("\n")
    );
}

fn least(values: &[f64]) -> f64 {
    values.iter().copied().fold(f64::INFINITY, f64::min)
}

fn greatest(values: &[f64]) -> f64 {
    values.iter().copied().fold(f64::NEG_INFINITY, f64::max)
}

// loop benches

#[derive(Clone)]
struct Loop {
    ugf_mhz: f64,
    pm_deg: f64,
    p2_mhz: f64,
}

fn pole_hz(resistance: f64, capacitance: f64) -> f64 {
    1.0 / (2.0 * PI * resistance * capacitance)
}

fn two_pole_loop(gain: f64, f1: f64, f2: f64) -> Loop {
    // gain^2 = (1 + f^2/f1^2)(1 + f^2/f2^2), a quadratic in f^2
    let a = 1.0 / (f1 * f1 * f2 * f2);
    let b = 1.0 / (f1 * f1) + 1.0 / (f2 * f2);
    let c = 1.0 - gain * gain;
    let ugf = ((-b + (b * b - 4.0 * a * c).sqrt()) / (2.0 * a)).sqrt();
    let pm_deg = 180.0 - ((ugf / f1).atan() + (ugf / f2).atan()).to_degrees();

    // 135 degrees: f^2 - f (f1 + f2) - f1 f2 = 0
    let p2 = ((f1 + f2) + ((f1 + f2).powi(2) + 4.0 * f1 * f2).sqrt()) / 2.0;

    Loop {
        ugf_mhz: ugf / 1e6,
        pm_deg,
        p2_mhz: p2 / 1e6,
    }
}

// a falling function of frequency, bisected on a log scale down to its zero
fn falling_zero(function: impl Fn(f64) -> f64, mut low: f64, mut high: f64) -> f64 {
    assert!(function(low) > 0.0 && function(high) < 0.0);
    for _ in 0..200 {
        let middle = (low * high).sqrt();
        if function(middle) > 0.0 {
            low = middle;
        } else {
            high = middle;
        }
    }
    (low * high).sqrt()
}

// a pole at f1 and a double pole at f2
fn three_pole_loop(gain: f64, f1: f64, f2: f64) -> Loop {
    poles_loop(gain, &[f1, f2, f2])
}

// real poles, the last the highest
fn poles_loop(gain: f64, poles: &[f64]) -> Loop {
    let magnitude = |f: f64| gain / poles.iter().map(|p| (1.0 + (f / p).powi(2)).sqrt()).product::<f64>();
    let lag_deg = |f: f64| poles.iter().map(|p| (f / p).atan()).sum::<f64>().to_degrees();
    let (first, last) = (poles[0], poles[poles.len() - 1]);
    let ugf = falling_zero(|f| magnitude(f) - 1.0, first, 1e3 * last);
    let p2 = falling_zero(|f| 135.0 - lag_deg(f), first, 1e3 * last);
    Loop {
        ugf_mhz: ugf / 1e6,
        pm_deg: 180.0 - lag_deg(ugf),
        p2_mhz: p2 / 1e6,
    }
}

fn standin_loop(gain: f64) -> Loop {
    two_pole_loop(
        gain,
        pole_hz(LOOP_R_OHM, LOOP_C1_F),
        pole_hz(LOOP_R_OHM, LOOP_C2_F),
    )
}

fn loop_problems(printed: &str, hand: &Loop, points: usize, with_p2: bool) -> Vec<String> {
    loop_problems_at(printed, &vec![hand.clone(); points], with_p2)
}

// one hand loop for each printed point, in the deck's order
fn loop_problems_at(printed: &str, hands: &[Loop], with_p2: bool) -> Vec<String> {
    let values = |figure: fn(&Loop) -> f64| hands.iter().map(figure).collect::<Vec<f64>>();
    let relative = |figure: fn(&Loop) -> f64| {
        hands
            .iter()
            .map(|hand| figure(hand) * FREQUENCY_TOLERANCE)
            .collect::<Vec<f64>>()
    };
    let mut problems = compare(printed, "pm_deg", &values(|l| l.pm_deg), PHASE_TOLERANCE_DEG);
    problems.extend(compare_each(
        printed,
        "ugf_mhz",
        &values(|l| l.ugf_mhz),
        &relative(|l| l.ugf_mhz),
    ));
    if with_p2 {
        problems.extend(compare_each(
            printed,
            "p2_mhz",
            &values(|l| l.p2_mhz),
            &relative(|l| l.p2_mhz),
        ));
    }
    problems
}

#[test]
fn loop_n_reads_the_loop_through_mn() {
    let printed = simulate(
        "loop_n",
        &wrap(&bench("loop_n.sp"), "standin_loops.spice", &[]),
    );
    let mut problems = loop_problems(&printed, &standin_loop(GAIN_N), 6, true);
    problems.extend(shift_problems(&printed, GAIN_N, -1.0));
    assert_clean(problems);
}

#[test]
fn loop_p_reads_the_loop_through_mp() {
    let printed = simulate(
        "loop_p",
        &wrap(&bench("loop_p.sp"), "standin_loops.spice", &[]),
    );
    let mut problems = loop_problems(&printed, &standin_loop(GAIN_P), 6, true);
    problems.extend(shift_problems(&printed, GAIN_P, 1.0));
    assert_clean(problems);
}

#[test]
fn loop_both_reads_the_sum_of_the_loops() {
    let printed = simulate(
        "loop_both",
        &wrap(&bench("loop_both.sp"), "standin_loops.spice", &[]),
    );
    assert_clean(loop_problems_at(
        &printed,
        &both_points(&standin_loop, GAIN_N, GAIN_P),
        false,
    ));
}

// loop_both at vmid and at each loaded peak, three ibias each: the stand-in's loops add at vmid,
// and at a peak the other loop is off
fn both_points(hand: &dyn Fn(f64) -> Loop, gain_n: f64, gain_p: f64) -> Vec<Loop> {
    [gain_n + gain_p, gain_n, gain_p]
        .into_iter()
        .flat_map(|gain| vec![hand(gain); IBIAS_UA.len()])
        .collect()
}

// The decks find the vin that puts vout 0.5 V from vmid. On a stand-in with loop gain A at DC and
// an ideal output, that vin lies 0.5 (1 + 1 / A) from vmid.
fn shift_problems(printed: &str, gain: f64, sign: f64) -> Vec<String> {
    let hand = sign * 0.5 * (1.0 + 1.0 / gain);
    compare(printed, "shift_out", &[hand; 3], SHIFT_TOLERANCE_V)
}

// each deck on one stand-in whose loops share their poles, so that loop_both
// sees the same shape with the gains added
fn check_loop_decks(standin: &str, extra: &[&str], hand: impl Fn(f64) -> Loop, with_p2: bool) {
    let mut problems = Vec::new();
    for (deck, gain, sign) in [("loop_n.sp", HIGH_GAIN_N, -1.0), ("loop_p.sp", HIGH_GAIN_P, 1.0)] {
        let printed = simulate(deck, &wrap(&bench(deck), standin, extra));
        problems.extend(
            loop_problems(&printed, &hand(gain), 6, with_p2)
                .into_iter()
                .chain(shift_problems(&printed, gain, sign))
                .map(|problem| format!("{deck}: {problem}")),
        );
    }
    let printed = simulate("loop_both.sp", &wrap(&bench("loop_both.sp"), standin, extra));
    problems.extend(
        loop_problems_at(&printed, &both_points(&hand, HIGH_GAIN_N, HIGH_GAIN_P), false)
            .into_iter()
            .map(|problem| format!("loop_both.sp: {problem}")),
    );
    assert_clean(problems);
}

fn low_pole_loop(pole_c_f: f64) -> impl Fn(f64) -> Loop {
    move |gain| {
        two_pole_loop(
            gain,
            pole_hz(LOOP_R_OHM, pole_c_f),
            pole_hz(LOOP_R_OHM, LOOP_C1_F),
        )
    }
}

fn three_pole_standin_loop(gain: f64) -> Loop {
    three_pole_loop(
        gain,
        pole_hz(LOOP_R_OHM, LOOP_C1_F),
        pole_hz(LOOP_R_OHM, LATE_POLE_C_F),
    )
}

// Poles at 1.59 kHz and 1.59 MHz. Gain 1000 crosses at 1.251 MHz, where the
// phase is -(89.93 + 38.17) = -128.10 degrees, so the margin is 51.90 degrees.
// Gain 400 gives 0.596 MHz and 69.62 degrees, gain 1400 gives 1.581 MHz and
// 45.25 degrees, and p2 is 1.595 MHz in each loop. Read against the phase at
// 1 kHz (-32.18 degrees), gain 1000 would show 84.08 degrees.
#[test]
fn loops_with_a_first_pole_at_1_6_khz() {
    let hand = low_pole_loop(100e-9);
    assert!((hand(HIGH_GAIN_N).pm_deg - 51.90).abs() < 0.01);
    check_loop_decks(
        "standin_loops_low_pole.spice",
        &[".param low_pole_c=100n"],
        hand,
        true,
    );
}

// Poles at 15.9 Hz and 1.59 MHz, so the phase has already moved 3.60 degrees at
// the first point, and a margin taken relative to it reads 3.60 degrees high.
// Gain 1000 crosses at 15.91 kHz, where the phase is -(89.94 + 0.57) = -90.52
// degrees, so the margin is 89.48 degrees. Gain 400 gives 89.91 degrees and gain
// 1400 gives 89.24 degrees. p2 is not judged, as the first point does not hold
// the low-frequency phase.
#[test]
fn margin_of_a_loop_still_turning_at_the_first_point() {
    let hand = low_pole_loop(10e-6);
    assert!((hand(HIGH_GAIN_N).pm_deg - 89.48).abs() < 0.01);
    check_loop_decks(
        "standin_loops_low_pole.spice",
        &[".param low_pole_c=10u"],
        hand,
        false,
    );
}

// Poles at 1.59 MHz and twice at 15.9 MHz. Gain 1000 crosses at 72.72 MHz,
// where the phase is -(88.75 + 2 * 77.66) = -244.06 degrees, so the margin is
// -64.06 degrees. Gain 400 gives 52.87 MHz and -54.77 degrees, gain 1400 gives
// 81.61 MHz and -66.81 degrees, and p2 is 8.412 MHz in each loop
// (79.29 + 2 * 27.86 = 135 degrees).
#[test]
fn loops_past_180_degrees() {
    assert!((three_pole_standin_loop(HIGH_GAIN_N).pm_deg + 64.06).abs() < 0.01);
    check_loop_decks(
        "standin_loops_three_poles.spice",
        &[],
        three_pole_standin_loop,
        true,
    );
}

// a copy of one deck with a planted bug applied
fn patched_bench(deck: &str, patch: &str) -> String {
    let copy = run_folder(patch.trim_end_matches(".patch"));
    std::fs::create_dir_all(copy.join("benches")).unwrap();
    std::fs::copy(
        root().join("benches").join(deck),
        copy.join("benches").join(deck),
    )
    .unwrap();
    let status = Command::new("patch")
        .args(["-p1", "--fuzz=0", "--quiet", "-i"])
        .arg(root().join("tests/cases").join(patch))
        .current_dir(&copy)
        .status()
        .expect("starting patch; is it on PATH?");
    assert!(
        status.success(),
        "the planted bug {patch} does not apply to benches/{deck}"
    );
    let text = std::fs::read_to_string(copy.join("benches").join(deck)).unwrap();
    std::fs::remove_dir_all(&copy).unwrap();
    text
}

// The loaded stand-in has loop P alone: gain 24, poles at 1.59 MHz and 159 MHz, and 20 ohm into
// 50 ohm with 15 pF and both 20 pF gates on vout. That divides the gain by 1.4 and adds a pole at
// 1.4 / (2 pi 20 ohm 55 pF) = 202.6 MHz. The loop crosses at 26.63 MHz with 76.43 degrees. Read
// from the voltage injection alone it shows 79.55 degrees, and with fb_n held 79.05 degrees.
fn loaded_loop() -> Loop {
    let divider = 1.0 + LOADED_OUTPUT_OHM / RLOAD_OHM;
    poles_loop(
        GAIN_P / divider,
        &[
            pole_hz(LOOP_R_OHM, LOOP_C1_F),
            pole_hz(LOOP_R_OHM, LOOP_C2_F),
            divider * pole_hz(LOADED_OUTPUT_OHM, CLOAD_F + 2.0 * LOADED_GATE_F),
        ],
    )
}

fn loaded_problems(name: &str, deck: &str) -> Vec<String> {
    let printed = simulate(name, &wrap(deck, "standin_loops_loaded.spice", &[]));
    let divider = 1.0 + LOADED_OUTPUT_OHM / RLOAD_OHM;
    let mut problems = loop_problems(&printed, &loaded_loop(), 6, true);
    problems.extend(shift_problems(&printed, GAIN_P / divider, 1.0));
    problems
}

#[test]
fn loop_p_reads_a_loaded_break() {
    assert!((loaded_loop().pm_deg - 76.43).abs() < 0.01);
    assert_clean(loaded_problems("loop_p_loaded", &bench("loop_p.sp")));
}

#[test]
fn voltage_injection_alone_is_caught() {
    let deck = patched_bench("loop_p.sp", "voltage_probe_alone.patch");
    assert!(
        !loaded_problems("loop_p_voltage", &deck).is_empty(),
        "loop_p from the voltage injection alone still matches the loaded break"
    );
}

#[test]
fn held_other_gate_is_caught() {
    let deck = patched_bench("loop_p.sp", "probe_holds_other_gate.patch");
    assert!(
        !loaded_problems("loop_p_held", &deck).is_empty(),
        "loop_p with fb_n held still matches the loaded break"
    );
}

// The dc search of the output point sweeps vin from 0.45 V to 0.8 V past vmid. On a stand-in of
// loop gain A and input offset d, vout sits A (u + d) / (1 + A) from vmid at vin = vmid + u. With
// d = 0 it crosses 0.5 V at u = 0.5 (1 + 1 / A): 0.794 V for A = 1.7, and 0.8125 V, past the
// sweep, for A = 1.6. With A = 24 it starts at 0.96 (0.45 V + d): 0.494 V for d = 65 mV, which
// crosses at u = 0.4558 V, and 0.504 V, already past the target, for d = 75 mV.
#[test]
fn loop_decks_stop_where_the_search_misses_the_output() {
    for (deck, sign, beyond, already) in [
        ("loop_p.sp", 1.0, "below vmid + 0.5 V", "above vmid + 0.5 V"),
        ("loop_n.sp", -1.0, "above vmid - 0.5 V", "below vmid - 0.5 V"),
    ] {
        let short = |gain: f64, offset: f64| {
            let params = format!(".param loop_gain={gain} loop_offset={offset}");
            wrap(&bench(deck), "standin_loops_short.spice", &[params.as_str()])
        };
        let printed = simulate("loop_short_far", &short(1.7, 0.0));
        let mut problems = shift_problems(&printed, 1.7, sign);
        let printed = simulate("loop_short_near", &short(24.0, 0.065));
        let near = sign * (0.5 * (1.0 + 1.0 / 24.0) - 0.065);
        problems.extend(compare(&printed, "shift_out", &[near; 3], SHIFT_TOLERANCE_V));
        assert_clean(problems.into_iter().map(|p| format!("{deck}: {p}")).collect());
        assert_fails_on(
            "loop_short_past_far",
            &short(1.6, 0.0),
            &format!("Error: vout stays {beyond}"),
        );
        assert_fails_on(
            "loop_short_past_near",
            &short(24.0, 0.075),
            &format!("Error: vout is already {already}"),
        );
    }
}

#[test]
fn phase_wrapped_at_180_degrees_is_caught() {
    let deck = patched_bench("loop_n.sp", "phase_wraps_at_180.patch");
    let printed = simulate(
        "loop_n_wrapped",
        &wrap(&deck, "standin_loops_three_poles.spice", &[]),
    );
    let problems = loop_problems(&printed, &three_pole_standin_loop(HIGH_GAIN_N), 6, true);
    assert!(
        !problems.is_empty(),
        "loop_n with ph in place of cph still reads a margin past -180 degrees"
    );
}

// dc bench

// The nearest failing point is the first whole millivolt at least 50 mV past
// the clip, and the swing stops one step short of it. The clips of the
// stand-ins lie between whole millivolts to keep an error of exactly 50 mV off
// the sweep.
fn swing_vpp(clip_v: f64) -> f64 {
    let nearest_mv = ((clip_v + 0.05) * 1e3).ceil();
    2.0 * (nearest_mv - 1.0) * 1e-3
}

fn check_dc(standin: &str, clip_v: fn(f64) -> f64) {
    let printed = simulate(standin, &wrap(&bench("dc.sp"), standin, &[]));
    let points: Vec<f64> = IBIAS_UA
        .iter()
        .map(|ibias| swing_vpp(clip_v(ibias * 1e-6)))
        .collect();
    let mut problems = compare(&printed, "swing_point_vpp", &points, SWING_TOLERANCE_V);
    problems.extend(compare(
        &printed,
        "swing_vpp",
        &[least(&points)],
        SWING_TOLERANCE_V,
    ));
    assert_clean(problems);
}

#[test]
fn dc_swing_growing_with_ibias() {
    // clip 0.3 V + 13 kohm * ibias above vmid, 0.7 V below it
    check_dc("standin_dc_growing.spice", |ibias| 0.3 + 13e3 * ibias);
}

#[test]
fn dc_swing_shrinking_with_ibias() {
    // clip 0.55 V - 13 kohm * ibias below vmid, 0.7 V above it
    check_dc("standin_dc_shrinking.spice", |ibias| 0.55 - 13e3 * ibias);
}

// iq bench

const DEVICE_PROBE: &str = "\
* kit devices of the iq stand-in
Vdd vdd 0 {vdd}
Vmid vmid 0 {vdd/2}
Vin vin 0 {vdd/2}
Vib vib 0 {vdd}
Iib vib ibias 7.5u
Xdut vdd 0 vin vout vout vout vmid ibias line_driver

.control
op
let mc1_vgs_v = @n.xdut.xen.xmc1_1.nsg13_hv_nmos[vgs]
let mc1_vth_v = @n.xdut.xen.xmc1_1.nsg13_hv_nmos[vth]
let mc2_vgs_v = @n.xdut.xep.xmc2_1.nsg13_hv_pmos[vgs]
let mc2_vth_v = @n.xdut.xep.xmc2_1.nsg13_hv_pmos[vth]
let mn_drain_ma = i(v.xdut.xout.vdrain_n) * 1e3
let mp_drain_ma = i(v.xdut.xout.vdrain_p) * 1e3
print mc1_vgs_v mc1_vth_v mc2_vgs_v mc2_vth_v mn_drain_ma mp_drain_ma
.endc
.end
";

// quiescent current in mA: vdd across the resistor, plus gain times ibias
fn check_iq(standin: &str, resistance: f64, gain: f64) {
    let printed = simulate(standin, &wrap(&bench("iq.sp"), standin, &[MODELS]));
    let probe = simulate("device_probe", &wrap(DEVICE_PROBE, standin, &[MODELS]));

    let points: Vec<f64> = IBIAS_UA
        .iter()
        .map(|ibias| (VDD_V / resistance + gain * ibias * 1e-6) * 1e3)
        .collect();
    let mut problems = compare(&printed, "iq_point_ma", &points, CURRENT_TOLERANCE_MA);
    problems.extend(compare(
        &printed,
        "iq_ma",
        &[greatest(&points)],
        CURRENT_TOLERANCE_MA,
    ));

    // the devices do not see ibias, so every point has the same hand value
    let mc1 = single(&probe, "mc1_vgs_v") - single(&probe, "mc1_vth_v");
    let mc2 = single(&probe, "mc2_vgs_v") - single(&probe, "mc2_vth_v");
    let devices = [
        ("mc1_overdrive_v", mc1, OVERDRIVE_TOLERANCE_V),
        ("mc2_overdrive_v", mc2, OVERDRIVE_TOLERANCE_V),
        ("mn_ma", single(&probe, "mn_drain_ma"), CURRENT_TOLERANCE_MA),
        ("mp_ma", single(&probe, "mp_drain_ma"), CURRENT_TOLERANCE_MA),
    ];
    for (name, hand, tolerance) in devices {
        problems.extend(compare(&printed, name, &[hand; 3], tolerance));
    }
    assert_clean(problems);
}

#[test]
fn iq_growing_with_ibias() {
    check_iq("standin_iq_growing.spice", 3.3e3, 40.0);
}

#[test]
fn iq_shrinking_with_ibias() {
    check_iq("standin_iq_shrinking.spice", 2.2e3, -40.0);
}

#[test]
fn iq_refuses_a_missing_finger() {
    for (instance, reason) in [
        ("XMN_20", "19 of the 20 fingers of MN were read"),
        ("XMP_1", "59 of the 60 fingers of MP were read"),
    ] {
        let standin = without_instance(
            "standin_iq_growing.spice",
            "standin_iq_devices.spice",
            instance,
        );
        assert_fails_on(
            &format!("iq_without_{instance}"),
            &wrap_path(&bench("iq.sp"), &standin, &[MODELS]),
            reason,
        );
        std::fs::remove_dir_all(standin.parent().unwrap()).unwrap();
    }
}

// the decks count the fingers of the output pair themselves, so the counts must be the drawn ones
#[test]
fn finger_counts_follow_the_description() {
    let design = Design::load(&root().join("designs/line_driver.toml")).unwrap();
    let pair = &design.output_pair;
    for deck in ["iq.sp", "rails.sp", "spread.sp"] {
        let text = bench(deck);
        for device in [&pair.nmos, &pair.pmos] {
            let name = device.name.to_lowercase();
            let setting = format!("set {name}_fingers = ");
            let counts: Vec<&str> = text
                .lines()
                .filter_map(|line| line.trim().strip_prefix(setting.as_str()))
                .collect();
            assert_eq!(
                counts,
                [device.fingers.to_string()],
                "{deck}: {setting}... against the {} fingers of {}",
                device.fingers,
                device.name
            );
            let probe = format!(
                "set probe = @n.xdut.xout.x{name}_{{$&finger}}.n{}[",
                device.model
            );
            assert!(
                text.contains(&probe),
                "{deck} probes no finger of {} as {probe}",
                device.name
            );
        }
    }
}

// spread bench

// expressions for the amplifier variables of the spread deck, as studies/loop_spread.py writes
// them; RD and C_C are sums of two numbers, so a deck that scales them unbracketed is caught
const SPREAD_RD: [(&str, &str, f64); 2] =
    [("en_rd", "480 + 480", 960.0), ("ep_rd", "190 + 190", 380.0)];
const SPREAD_CC: [(&str, &str, f64); 2] = [
    ("en_cc", "0.5e-12 + 0.49e-12", 0.99),
    ("ep_cc", "1e-12 + 0.53e-12", 1.53),
];

// every finger of one device of the iq stand-in as a sum of its values
fn finger_sum(path: &str, model: &str, count: usize, figure: &str) -> String {
    (1..=count)
        .map(|finger| format!("@n.xdut.{path}_{finger}.n{model}[{figure}]"))
        .collect::<Vec<_>>()
        .join(" + ")
}

fn spread_variables() -> Vec<String> {
    let mut lines = vec![".control".to_string()];
    for (variable, path, model) in [
        ("en", "xen.xmc1", "sg13_hv_nmos"),
        ("ep", "xep.xmc2", "sg13_hv_pmos"),
    ] {
        lines.push(format!(
            "set {variable}_input_gm = \"{}\"",
            finger_sum(path, model, 3, "gm")
        ));
        lines.push(format!(
            "set {variable}_lead_gds = \"{}\"",
            finger_sum(path, model, 3, "gds")
        ));
    }
    for (variable, expression, _) in SPREAD_RD.iter().chain(&SPREAD_CC) {
        lines.push(format!("set {variable} = \"{expression}\""));
    }
    lines.push(".endc".to_string());
    lines
}

fn spread_deck(standin: &Path) -> String {
    let variables = spread_variables();
    let mut extra = vec![MODELS];
    extra.extend(variables.iter().map(String::as_str));
    wrap_path(&bench("spread.sp"), standin, &extra)
}

// The stand-in holds the gates of the output pair at 0.9 V from vss and 1.3 V from vdd and
// the devices of the iq stand-in, which see neither vin nor ibias, so every point has the same
// hand value. The sums are taken by a deck of their own that names every finger.
#[test]
fn spread_sums_every_finger() {
    let standin = root().join("tests/cases/standin_spread.spice");
    let printed = simulate("spread", &spread_deck(&standin));

    let sums = [
        ("mn_gm", finger_sum("xout.xmn", "sg13_hv_nmos", 20, "gm")),
        ("mp_gm", finger_sum("xout.xmp", "sg13_hv_pmos", 60, "gm")),
        ("en_gm", finger_sum("xen.xmc1", "sg13_hv_nmos", 3, "gm")),
        ("ep_gm", finger_sum("xep.xmc2", "sg13_hv_pmos", 3, "gm")),
        ("en_gds", finger_sum("xen.xmc1", "sg13_hv_nmos", 3, "gds")),
        ("ep_gds", finger_sum("xep.xmc2", "sg13_hv_pmos", 3, "gds")),
    ];
    let mut probe_deck = String::from(
        "* finger sums of the spread stand-in\n\
         Vdd vdd 0 {vdd}\n\
         Vmid vmid 0 {vdd/2}\n\
         Vin vin 0 {vdd/2}\n\
         Vib vib 0 {vdd}\n\
         Iib vib ibias 7.5u\n\
         Xdut vdd 0 vin vout vout vout vmid ibias line_driver\n\
         .control\n\
         op\n",
    );
    for (name, sum) in &sums {
        probe_deck.push_str(&format!("let {name} = {sum}\nprint {name}\n"));
    }
    probe_deck.push_str(".endc\n.end\n");
    let probe = simulate("spread_probe", &wrap_path(&probe_deck, &standin, &[MODELS]));
    let sum = |name: &str| single(&probe, name);

    let points = 9;
    let mut problems = Vec::new();
    for (name, hand, tolerance) in [
        ("gate_n_v", 0.9, 1e-6),
        ("gate_p_v", 1.3, 1e-6),
        ("mn_gm_ms", sum("mn_gm") * 1e3, sum("mn_gm") * 1e-2),
        ("mp_gm_ms", sum("mp_gm") * 1e3, sum("mp_gm") * 1e-2),
        ("en_input_gm_ms", sum("en_gm") * 1e3, sum("en_gm") * 1e-2),
        ("ep_input_gm_ms", sum("ep_gm") * 1e3, sum("ep_gm") * 1e-2),
        ("en_rc_ohm", 1.0 / sum("en_gds"), 1e-5 / sum("en_gds")),
        ("ep_rc_ohm", 1.0 / sum("ep_gds"), 1e-5 / sum("ep_gds")),
    ] {
        problems.extend(compare(&printed, name, &vec![hand; points], tolerance));
    }
    for (variable, _, hand) in SPREAD_RD {
        problems.extend(compare(
            &printed,
            &format!("{variable}_ohm"),
            &vec![hand; points],
            1e-6,
        ));
    }
    for (variable, _, hand) in SPREAD_CC {
        problems.extend(compare(
            &printed,
            &format!("{variable}_pf"),
            &vec![hand; points],
            1e-6,
        ));
    }
    assert_clean(problems);
}

#[test]
fn spread_refuses_a_missing_finger() {
    for (instance, reason) in [
        ("XMN_7", "19 of the 20 fingers of MN were read"),
        ("XMP_60", "59 of the 60 fingers of MP were read"),
    ] {
        let standin =
            without_instance("standin_spread.spice", "standin_iq_devices.spice", instance);
        assert_fails_on(
            &format!("spread_without_{instance}"),
            &spread_deck(&standin),
            reason,
        );
        std::fs::remove_dir_all(standin.parent().unwrap()).unwrap();
    }
}

// a loop of the wrong sign starts near 180 degrees, so the decks refuse it
#[test]
fn positive_feedback_reads_as_no_margin() {
    for (deck, points) in [("loop_n.sp", 6), ("loop_p.sp", 6), ("loop_both.sp", 9)] {
        let printed = simulate(
            deck,
            &wrap(&bench(deck), "standin_loops_inverted.spice", &[]),
        );
        assert_clean(compare(&printed, "pm_deg", &vec![-180.0; points], 0.0));
    }
}

// ac bench

struct ClosedLoop {
    gain_per_ua: f64,
    pole_c_f: f64,
    rout_ohm: f64,
}

impl ClosedLoop {
    fn params(&self) -> String {
        format!(
            ".param gain_per_ua={} pole_c={} rout={}",
            self.gain_per_ua, self.pole_c_f, self.rout_ohm
        )
    }

    // f3db in MHz and peaking in dB of T / (1 + T), T = gain / ((1 + s/w1)(1 + s/w2))
    fn response(&self, ibias_ua: f64) -> (f64, f64) {
        let divider = RLOAD_OHM / (self.rout_ohm + RLOAD_OHM);
        let gain = self.gain_per_ua * ibias_ua * divider;
        let f1 = pole_hz(POLE_R_OHM, self.pole_c_f);
        let f2 = pole_hz(self.rout_ohm * divider, CLOAD_F);
        let natural = (f1 * f2 * (1.0 + gain)).sqrt();
        let zeta = (f1 + f2) / (2.0 * natural);

        // |H|^2 = 1 / ((1 - x^2)^2 + (2 zeta x)^2) with x = f / fn, set to exactly
        // -3 dB (10^-0.3) rather than half power, as the deck measures it
        let b = 1.0 - 2.0 * zeta * zeta;
        let x_squared = b + (b * b + 10f64.powf(0.3) - 1.0).sqrt();
        let f3db = natural * x_squared.sqrt();

        let peak_db = if zeta < FRAC_1_SQRT_2 {
            -20.0 * (2.0 * zeta * (1.0 - zeta * zeta).sqrt()).log10()
        } else {
            0.0
        };
        (f3db / 1e6, peak_db)
    }
}

fn run_ac(name: &str, standin: &ClosedLoop) -> Result<String, String> {
    let params = standin.params();
    let deck = wrap(&bench("ac.sp"), "standin_closed_loop.spice", &[&params]);
    attempt(name, &deck)
}

// the deck reads from 100 kHz, where the stand-ins lie about 1e-5 dB from DC
fn check_ac(name: &str, standin: &ClosedLoop, peak_tolerance_db: f64) {
    let printed = run_ac(name, standin).unwrap_or_else(|error| panic!("{error}"));
    let (f3db, peak): (Vec<f64>, Vec<f64>) = IBIAS_UA
        .iter()
        .map(|ibias| standin.response(*ibias))
        .unzip();
    let mut problems = compare(
        &printed,
        "f3db_mhz",
        &f3db,
        least(&f3db) * AC_FREQUENCY_TOLERANCE,
    );
    problems.extend(compare(&printed, "peak_db", &peak, peak_tolerance_db));
    assert_clean(problems);
}

#[test]
fn ac_reads_a_peaking_loop() {
    // 1.28, 2.17 and 2.94 dB of peaking
    let standin = ClosedLoop {
        gain_per_ua: 20.0,
        pole_c_f: 15e-12,
        rout_ohm: 150.0,
    };
    assert!(IBIAS_UA
        .iter()
        .all(|ibias| standin.response(*ibias).1 > 1.0));
    check_ac("ac_peaking", &standin, PEAK_TOLERANCE_DB);
}

#[test]
fn ac_reads_a_flat_loop() {
    // damping 1.17 to 0.94, so the 100 kHz point is the greatest and peak_db is
    // that point less itself, exactly 0
    let standin = ClosedLoop {
        gain_per_ua: 3.0,
        pole_c_f: 15e-12,
        rout_ohm: 150.0,
    };
    check_ac("ac_flat", &standin, 0.0);
}

#[test]
fn ac_fails_on_a_gain_that_never_falls_3db() {
    // both poles past 10 GHz
    let standin = ClosedLoop {
        gain_per_ua: 3.0,
        pole_c_f: 10e-15,
        rout_ohm: 1.0,
    };
    assert!(least(&IBIAS_UA.map(|ibias| standin.response(ibias).0)) > 10e3);
    match run_ac("ac_wide_band", &standin) {
        Ok(printed) => panic!("ac printed figures for a gain within 3 dB up to 10 GHz:\n{printed}"),
        Err(error) => assert!(
            error.contains("measure") && error.contains("f3db"),
            "ac failed, but not on the meas of f3db: {error}"
        ),
    }
}

// thd bench

const THD_VPP: f64 = 1.0;
const THD_PARAMS: &str = ".param fin=5meg vpp=1.0";
const THD_A3: f64 = 0.1;

// the coherent FFT of a memoryless cubic leaves well under 0.01 dB; 0.05 dB still
// catches a harmonic taken from a wrong bin or a fundamental off by a factor of 2
const THD_TOLERANCE_DB: f64 = 0.05;

// x + a2 x^2 + a3 x^3 driven by A sin: the 2nd is a2 A^2 / 2, the 3rd a3 A^3 / 4 and the
// fundamental A + 3 a3 A^3 / 4
fn cubic_thd_db(a2: f64) -> f64 {
    let amplitude = THD_VPP / 2.0;
    let second = a2 * amplitude.powi(2) / 2.0;
    let third = THD_A3 * amplitude.powi(3) / 4.0;
    let fundamental = amplitude + 3.0 * THD_A3 * amplitude.powi(3) / 4.0;
    20.0 * ((second * second + third * third).sqrt() / fundamental).log10()
}

fn check_thd(standin: &str, a2: fn(f64) -> f64) {
    let printed = simulate(standin, &wrap(&bench("thd.sp"), standin, &[THD_PARAMS]));
    let points: Vec<f64> = IBIAS_UA.iter().map(|ibias| cubic_thd_db(a2(*ibias))).collect();
    let mut problems = compare(&printed, "thd_point_db", &points, THD_TOLERANCE_DB);
    problems.extend(compare(
        &printed,
        "thd_db",
        &[greatest(&points)],
        THD_TOLERANCE_DB,
    ));
    assert_clean(problems);
}

#[test]
fn thd_with_distortion_growing_with_ibias() {
    check_thd("standin_thd_growing.spice", |ibias| 0.08 * ibias / 7.5);
}

#[test]
fn thd_with_distortion_shrinking_with_ibias() {
    check_thd("standin_thd_shrinking.spice", |ibias| 0.08 * 7.5 / ibias);
}

// ngspice's fourier on the same waveform, over its last period, at 7.5 uA
#[test]
fn thd_agrees_with_fourier() {
    let standin = root().join("tests/cases/standin_thd_growing.spice");
    let deck = format!(
        "* fourier of the thd stand-in\n\
         .param vdd={VDD_V} rload={RLOAD_OHM} cload={CLOAD_F} ibias_ua=7.5\n\
         {THD_PARAMS}\n\
         .include {}\n\
         Vdd vdd 0 {{vdd}}\n\
         Vmid vmid 0 {{vdd/2}}\n\
         Vin vin 0 dc {{vdd/2}} sin({{vdd/2}} {{vpp/2}} {{fin}})\n\
         Vib vib 0 {{vdd}}\n\
         Iib vib ibias {{ibias_ua*1u}}\n\
         Xdut vdd 0 vin vout vout vout vmid ibias line_driver\n\
         Rload vout vmid {{rload}}\n\
         Cload vout vmid {{cload}}\n\
         .control\n\
         tran 0.78125n 999.21875n 200n 0.78125n\n\
         fourier 5meg v(vout)\n\
         .endc\n\
         .end\n",
        standin.display()
    );
    let printed = simulate("thd_fourier", &deck);
    let percent: f64 = printed
        .lines()
        .find_map(|line| line.split_once("THD:"))
        .and_then(|(_, rest)| rest.split_whitespace().next())
        .and_then(|value| value.parse().ok())
        .unwrap_or_else(|| panic!("no THD line from fourier in\n{printed}"));
    let fourier_db = 20.0 * (percent / 100.0).log10();

    let bench_printed = simulate(
        "thd_beside_fourier",
        &wrap(&bench("thd.sp"), "standin_thd_growing.spice", &[THD_PARAMS]),
    );
    let measured = figures(&bench_printed, "thd_point_db").unwrap();
    println!("fourier {fourier_db:.4} dB, thd bench {measured:?}, hand {:.4}", cubic_thd_db(0.08));
    assert!(
        (measured[1] - fourier_db).abs() <= THD_TOLERANCE_DB,
        "thd bench {} dB against fourier {fourier_db} dB",
        measured[1]
    );
}

#[test]
fn thd_refuses_an_output_without_fundamental() {
    let result = attempt(
        "thd_flat",
        &wrap(&bench("thd.sp"), "standin_thd_flat.spice", &[THD_PARAMS]),
    );
    match result {
        Err(_) => {}
        Ok(printed) => panic!("a flat output must fail the deck, it printed\n{printed}"),
    }
}

// step bench

const STEP_PARAMS: &str = ".param vstep=1.0";
const STEP_EDGE_NS: f64 = 1.0;

// 0.05 ns time steps, interpolated by meas, leave a few ps; 0.02 ns still tells 3 ns from 5 ns
// poles and a measurement started at the wrong end of the edge (0.5 ns)
const SETTLE_TOLERANCE_NS: f64 = 0.02;

// one pole tau behind a ramp of T: after the ramp the error is (tau / T)(e^(T / tau) - 1) e^(-t / tau)
// of the step, so it falls to 5 % at tau ln(20 (tau / T)(e^(T / tau) - 1)), counted from the 50 %
// point of the input at T / 2
fn settle_ns(tau_ns: f64) -> f64 {
    let lag = tau_ns / STEP_EDGE_NS * ((STEP_EDGE_NS / tau_ns).exp() - 1.0);
    tau_ns * (20.0 * lag).ln() - STEP_EDGE_NS / 2.0
}

fn check_step(standin: &str, taus: fn(f64) -> (f64, f64)) {
    let printed = simulate(standin, &wrap(&bench("step.sp"), standin, &[STEP_PARAMS]));
    let (rises, falls): (Vec<f64>, Vec<f64>) = IBIAS_UA
        .iter()
        .map(|ibias| {
            let (rise, fall) = taus(*ibias);
            (settle_ns(rise), settle_ns(fall))
        })
        .unzip();
    let points: Vec<f64> = rises.iter().zip(&falls).map(|(r, f)| r.max(*f)).collect();
    let mut problems = compare(&printed, "rise_ns", &rises, SETTLE_TOLERANCE_NS);
    problems.extend(compare(&printed, "fall_ns", &falls, SETTLE_TOLERANCE_NS));
    problems.extend(compare(
        &printed,
        "settle_point_ns",
        &points,
        SETTLE_TOLERANCE_NS,
    ));
    problems.extend(compare(
        &printed,
        "settle_ns",
        &[greatest(&points)],
        SETTLE_TOLERANCE_NS,
    ));
    assert_clean(problems);
}

#[test]
fn step_with_a_slow_rise_growing_with_ibias() {
    check_step("standin_step_rise.spice", |ibias| (5.0 * ibias / 7.5, 3.0));
}

#[test]
fn step_with_a_slow_fall_shrinking_with_ibias() {
    check_step("standin_step_fall.spice", |ibias| (3.0, 5.0 * 7.5 / ibias));
}

#[test]
fn step_refuses_an_output_that_never_moves() {
    match attempt(
        "step_flat",
        &wrap(&bench("step.sp"), "standin_thd_flat.spice", &[STEP_PARAMS]),
    ) {
        Err(_) => {}
        Ok(printed) => panic!("a flat output must fail the deck, it printed\n{printed}"),
    }
}

// rails bench

// Figures of a rails stand-in in mA at an ibias scale of 1. The stand-ins give them at the
// rails and at the top of a sine hump halfway between vmid and a rail, which the 5 mV sweep
// meets exactly.
struct RailFigures {
    supply_vss_ma: f64,
    supply_vdd_ma: f64,
    supply_falling_ma: f64,
    supply_rising_ma: f64,
    crowbar_falling_ma: f64,
    crowbar_rising_ma: f64,
}

fn check_rails(standin: &str, scale: fn(f64) -> f64, hand: RailFigures) {
    let printed = simulate(standin, &wrap(&bench("rails.sp"), standin, &[MODELS]));
    let scales: Vec<f64> = IBIAS_UA.iter().map(|ibias| scale(*ibias)).collect();
    let points = |value: f64| -> Vec<f64> { scales.iter().map(|scale| value * scale).collect() };

    let mut problems = Vec::new();
    for (name, value) in [
        ("supply_vss_ma", hand.supply_vss_ma),
        ("supply_vdd_ma", hand.supply_vdd_ma),
        ("supply_falling_ma", hand.supply_falling_ma),
        ("supply_rising_ma", hand.supply_rising_ma),
        ("crowbar_falling_ma", hand.crowbar_falling_ma),
        ("crowbar_rising_ma", hand.crowbar_rising_ma),
    ] {
        problems.extend(compare(
            &printed,
            name,
            &points(value),
            CURRENT_TOLERANCE_MA,
        ));
    }

    let supply = greatest(&scales) * hand.supply_falling_ma.max(hand.supply_rising_ma);
    let crowbar = greatest(&scales) * hand.crowbar_falling_ma.max(hand.crowbar_rising_ma);
    problems.extend(compare(
        &printed,
        "rail_supply_ma",
        &[supply],
        CURRENT_TOLERANCE_MA,
    ));
    problems.extend(compare(
        &printed,
        "rail_crowbar_ma",
        &[crowbar],
        CURRENT_TOLERANCE_MA,
    ));
    assert_clean(problems);
}

// Supply 1 + 12 share^2 below vmid and 1 + 4 sin(pi share) above it, MP 0.5 + 6 share^2 below
// and 0.5 + 9 share above, MN 0.5 + 3 sin(pi share) above and 0.5 + 8 |share| below, all
// growing with ibias. MN on the falling half would read 8.5, MP on the rising half 9.5.
#[test]
fn rails_with_the_greatest_supply_at_vss() {
    check_rails(
        "standin_rails_vss.spice",
        |ibias| ibias / 7.5,
        RailFigures {
            supply_vss_ma: 13.0,
            supply_vdd_ma: 1.0,
            supply_falling_ma: 13.0,
            supply_rising_ma: 5.0,
            crowbar_falling_ma: 6.5,
            crowbar_rising_ma: 3.5,
        },
    );
}

// the mirror image of the stand-in above, shrinking with ibias
#[test]
fn rails_with_the_greatest_supply_at_vdd() {
    check_rails(
        "standin_rails_vdd.spice",
        |ibias| 2.0 - ibias / 7.5,
        RailFigures {
            supply_vss_ma: 1.0,
            supply_vdd_ma: 13.0,
            supply_falling_ma: 5.0,
            supply_rising_ma: 13.0,
            crowbar_falling_ma: 3.5,
            crowbar_rising_ma: 6.5,
        },
    );
}

#[test]
fn rails_refuses_a_driver_without_the_output_devices() {
    assert_fails_on(
        "rails_no_devices",
        &wrap(&bench("rails.sp"), "standin_dc_growing.spice", &[]),
        "0 of the 60 fingers of MP were read",
    );
}

// the falling half reads MP and passes, the rising half reads MN
#[test]
fn rails_refuses_a_missing_finger() {
    let standin = without_instance(
        "standin_rails_vss.spice",
        "standin_rails_devices.spice",
        "XMN_11",
    );
    assert_fails_on(
        "rails_without_XMN_11",
        &wrap_path(&bench("rails.sp"), &standin, &[MODELS]),
        "19 of the 20 fingers of MN were read",
    );
    std::fs::remove_dir_all(standin.parent().unwrap()).unwrap();
}
