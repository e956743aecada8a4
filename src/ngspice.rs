use std::path::Path;
use std::process::Command;
use std::sync::atomic::{AtomicUsize, Ordering};
use std::sync::Mutex;

use anyhow::{bail, Context, Result};

use crate::design::{kit_root, pdk_root, KIT};

// a folder of its own for one deck, with the kit's .spiceinit beside it
pub fn prepare(folder: &Path) -> Result<()> {
    std::fs::create_dir_all(folder).with_context(|| format!("creating {}", folder.display()))?;
    let spiceinit = kit_root().join("libs.tech/ngspice/.spiceinit");
    std::fs::copy(&spiceinit, folder.join(".spiceinit"))
        .with_context(|| format!("copying the kit's {}", spiceinit.display()))?;
    Ok(())
}

// runs `ngspice -b deck` in its folder and returns what it printed; the log
// is kept beside the deck
pub fn run(folder: &Path, deck: &str) -> Result<String> {
    let output = Command::new("ngspice")
        .arg("-b")
        .arg(deck)
        .current_dir(folder)
        .env("PDK_ROOT", pdk_root())
        .env("PDK", KIT)
        .env("OMP_NUM_THREADS", "1")
        .output()
        .with_context(|| format!("starting ngspice on {}/{deck}; is ngspice on PATH?", folder.display()))?;
    let mut text = String::from_utf8_lossy(&output.stdout).into_owned();
    text.push_str(&String::from_utf8_lossy(&output.stderr));
    let log = folder.join(format!("{}.log", deck.trim_end_matches(".sp")));
    std::fs::write(&log, &text).with_context(|| format!("writing {}", log.display()))?;
    if !output.status.success() {
        bail!("ngspice on {}/{deck} exited with {}; see {}", folder.display(), output.status, log.display());
    }
    if let Some(line) = text.lines().find(|line| is_error(line)) {
        bail!("ngspice on {}/{deck}: {}; see {}", folder.display(), line.trim(), log.display());
    }
    Ok(text)
}

// the release line that `ngspice -v` prints, such as "ngspice-45"
pub fn version() -> Result<String> {
    let output = Command::new("ngspice")
        .arg("-v")
        .output()
        .context("starting ngspice -v; is ngspice on PATH?")?;
    let text = String::from_utf8_lossy(&output.stdout);
    release(&text).with_context(|| format!("ngspice -v printed no release: {}", text.trim()))
}

fn release(text: &str) -> Option<String> {
    text.split_whitespace()
        .find(|word| word.starts_with("ngspice-"))
        .map(str::to_string)
}

fn is_error(line: &str) -> bool {
    let line = line.trim_start();
    line.starts_with("Error") || line.starts_with("ERROR") || line.contains("simulation(s) aborted")
}

// each job runs one deck; at most `jobs` run at once, and the first error wins
pub fn run_parallel<T: Send>(jobs: usize, work: Vec<Box<dyn FnOnce() -> Result<T> + Send + '_>>) -> Result<Vec<T>> {
    let count = work.len();
    let queue: Vec<Mutex<Option<Box<dyn FnOnce() -> Result<T> + Send + '_>>>> =
        work.into_iter().map(|job| Mutex::new(Some(job))).collect();
    let results: Vec<Mutex<Option<Result<T>>>> = (0..count).map(|_| Mutex::new(None)).collect();
    let next = AtomicUsize::new(0);
    std::thread::scope(|scope| {
        for _ in 0..jobs.max(1).min(count.max(1)) {
            scope.spawn(|| loop {
                let index = next.fetch_add(1, Ordering::SeqCst);
                if index >= count {
                    break;
                }
                let job = queue[index].lock().unwrap().take().expect("each job is taken once");
                *results[index].lock().unwrap() = Some(job());
            });
        }
    });
    results
        .into_iter()
        .map(|slot| slot.into_inner().unwrap().expect("every job ran"))
        .collect()
}

// `name = value` lines as ngspice prints them from meas and print
pub fn printed(text: &str, name: &str) -> Result<f64> {
    for line in text.lines() {
        let mut parts = line.splitn(2, '=');
        let (Some(key), Some(value)) = (parts.next(), parts.next()) else {
            continue;
        };
        if key.trim() == name {
            let first = value.split_whitespace().next().unwrap_or("");
            return first
                .parse::<f64>()
                .with_context(|| format!("ngspice printed {name} = '{}', not a number", value.trim()));
        }
    }
    bail!("ngspice did not print {name}")
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn printed_value_is_read() {
        let text = "gm_rest              =  1.092e-02 at=  1.2e-03\nvgs_rest = 0.8\n";
        assert_eq!(printed(text, "gm_rest").unwrap(), 1.092e-2);
        assert_eq!(printed(text, "vgs_rest").unwrap(), 0.8);
    }

    #[test]
    fn missing_value_fails() {
        assert!(printed("gm_peak = 3e-2\n", "gm_rest").is_err());
    }

    #[test]
    fn garbled_value_fails() {
        assert!(printed("gm_rest = failed\n", "gm_rest").is_err());
    }

    #[test]
    fn parallel_jobs_keep_their_order_and_report_an_error() {
        type Job = Box<dyn FnOnce() -> Result<usize> + Send>;
        let work: Vec<Job> = (0..7usize).map(|i| Box::new(move || Ok(i * 2)) as Job).collect();
        assert_eq!(run_parallel(3, work).unwrap(), vec![0, 2, 4, 6, 8, 10, 12]);
        let mut work: Vec<Job> = Vec::new();
        work.push(Box::new(|| Ok(1usize)));
        work.push(Box::new(|| bail!("deck failed")));
        assert!(run_parallel(2, work).is_err());
    }

    #[test]
    fn release_is_read_from_the_banner() {
        assert_eq!(release("******\n** ngspice-45 : Circuit level simulation program\n").unwrap(), "ngspice-45");
        assert!(release("** Circuit level simulation program\n").is_none());
    }

    #[test]
    fn error_lines_are_found() {
        assert!(is_error("Error: unknown subckt: xn"));
        assert!(!is_error("Warning: vds out of range"));
    }
}
