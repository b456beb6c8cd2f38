use std::fs::File;
use std::path::{Path, PathBuf};
use std::process::{Command, Stdio};
use std::sync::atomic::{AtomicUsize, Ordering};
use std::time::{Duration, Instant};

use anyhow::{bail, Context, Result};

// Each deck bounds its own run by its stop times and steps. This guard only ends a hung
// ngspice, and stands far above the longest run that make bench records (about a minute).
const HANG_GUARD: Duration = Duration::from_secs(30 * 60);

/// Worker count from GESLICE_JOBS, else the core count.
pub fn jobs() -> Result<usize> {
    match std::env::var("GESLICE_JOBS") {
        Ok(text) => match text.trim().parse::<usize>() {
            Ok(count) if count > 0 => Ok(count),
            _ => bail!("GESLICE_JOBS = {text:?} is not a positive whole number"),
        },
        Err(_) => Ok(std::thread::available_parallelism().map_or(1, |count| count.get())),
    }
}

/// The kit's ngspice start-up file, which each run folder gets a copy of.
pub fn kit_spiceinit() -> Result<PathBuf> {
    let pdk_root = std::env::var("PDK_ROOT").context("PDK_ROOT is not set, so the kit's ngspice .spiceinit is missing")?;
    let path = Path::new(&pdk_root).join("ihp-sg13g2/libs.tech/ngspice/.spiceinit");
    if !path.is_file() {
        bail!("the kit's ngspice .spiceinit is missing at {}", path.display());
    }
    Ok(path)
}

/// The version line of ngspice, such as ngspice-45.
pub fn ngspice_version() -> Result<String> {
    let output = Command::new("ngspice")
        .arg("--version")
        .output()
        .context("ngspice is missing: cannot start ngspice --version")?;
    let text = String::from_utf8_lossy(&output.stdout);
    let line = text.lines().find(|line| line.contains("ngspice-")).context("ngspice --version printed no version")?;
    let version = line.trim_matches(|c: char| c == '*' || c.is_whitespace());
    Ok(version.split(" :").next().unwrap_or(version).trim().to_string())
}

/// Runs `work` on every item with `workers` threads taking items in turn, and returns the
/// results in the order of the items.
pub fn pool<T: Sync, R: Send>(items: &[T], workers: usize, work: impl Fn(&T) -> R + Sync) -> Vec<R> {
    let next = AtomicUsize::new(0);
    let workers = workers.clamp(1, items.len().max(1));
    let mut results: Vec<(usize, R)> = std::thread::scope(|scope| {
        let handles: Vec<_> = (0..workers)
            .map(|_| {
                scope.spawn(|| {
                    let mut done = Vec::new();
                    loop {
                        let index = next.fetch_add(1, Ordering::SeqCst);
                        let Some(item) = items.get(index) else { break done };
                        done.push((index, work(item)));
                    }
                })
            })
            .collect();
        handles.into_iter().flat_map(|handle| handle.join().expect("an ngspice worker panicked")).collect()
    });
    results.sort_by_key(|(index, _)| *index);
    results.into_iter().map(|(_, result)| result).collect()
}

/// Runs one deck in batch mode in `folder`, which gets the kit's .spiceinit set to one thread, and
/// returns the log.
/// The log is kept as `ngspice.log` in the folder.
pub fn run_ngspice(folder: &Path, deck_name: &str, deck: &str, spiceinit: &Path) -> Result<String> {
    std::fs::create_dir_all(folder).with_context(|| format!("cannot create {}", folder.display()))?;
    // one thread a run, because the workers already share the cores
    let init = std::fs::read_to_string(spiceinit).with_context(|| format!("cannot read the kit's {}", spiceinit.display()))?;
    std::fs::write(folder.join(".spiceinit"), format!("{init}\nset num_threads=1\n"))
        .with_context(|| format!("cannot write the .spiceinit of {}", folder.display()))?;
    std::fs::write(folder.join(deck_name), deck).with_context(|| format!("cannot write {deck_name}"))?;

    // the log is a file rather than a pipe, so a long log cannot stall ngspice
    let log_path = folder.join("ngspice.log");
    let log = File::create(&log_path).with_context(|| format!("cannot write {}", log_path.display()))?;
    let mut child = Command::new("ngspice")
        .arg("-b")
        .arg(deck_name)
        .current_dir(folder)
        .env("PDK", "ihp-sg13g2")
        .stdin(Stdio::null())
        .stdout(log.try_clone()?)
        .stderr(log)
        .spawn()
        .context("ngspice is missing: cannot start ngspice")?;

    let start = Instant::now();
    let status = loop {
        if let Some(status) = child.try_wait()? {
            break status;
        }
        if start.elapsed() > HANG_GUARD {
            let _ = child.kill();
            let _ = child.wait();
            bail!("ngspice ran {deck_name} for {} minutes and was stopped as hung", HANG_GUARD.as_secs() / 60);
        }
        std::thread::sleep(Duration::from_millis(20));
    };
    let text = std::fs::read_to_string(&log_path).with_context(|| format!("cannot read {}", log_path.display()))?;

    // ngspice exits 0 after some errors inside .control, so the log is read too
    let trouble = text.lines().map(str::trim).find(|line| {
        let lower = line.to_ascii_lowercase();
        lower.starts_with("error") || lower.contains("failed")
    });
    if !status.success() || trouble.is_some() {
        bail!("ngspice {}, {}", exit_text(status), trouble.unwrap_or("no error line in the log"));
    }
    Ok(text)
}

fn exit_text(status: std::process::ExitStatus) -> String {
    match status.code() {
        Some(code) => format!("exited with {code}"),
        None => "was stopped by a signal".to_string(),
    }
}

/// The value of a `name = value` line, which must be printed once.
pub fn printed(log: &str, name: &str) -> Result<f64> {
    let mut values = log.lines().filter_map(|line| line.split_once('=')).filter(|(key, _)| key.trim() == name);
    let (_, text) = values.next().with_context(|| format!("printed no value for {name}"))?;
    if values.next().is_some() {
        bail!("printed {name} more than once");
    }
    text.trim().parse::<f64>().with_context(|| format!("printed {name} = {}, which is not a number", text.trim()))
}


#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn printed_values_must_be_there_once_and_numeric() {
        let log = "fall_small = 3e-11 targ= 1e-10\nr_n_ohm_um = 1643.52\nr_p_ohm_um = 3216.5\nr_p_ohm_um = 3216.5\nc_g_n_ff_um = wide\n";
        assert_eq!(printed(log, "r_n_ohm_um").unwrap(), 1643.52);
        assert!(format!("{:#}", printed(log, "r_p_ohm_um").unwrap_err()).contains("more than once"));
        assert!(format!("{:#}", printed(log, "c_g_n_ff_um").unwrap_err()).contains("c_g_n_ff_um = wide"));
        assert!(format!("{:#}", printed(log, "c_d_n_ff_um").unwrap_err()).contains("no value for c_d_n_ff_um"));
        assert!(printed(log, "fall_small").is_err());
    }

    #[test]
    fn pool_keeps_the_order_of_the_items() {
        let items: Vec<u32> = (0..37).collect();
        let squares = pool(&items, 4, |item| item * item);
        assert_eq!(squares, items.iter().map(|item| item * item).collect::<Vec<_>>());
        assert!(pool(&Vec::<u32>::new(), 4, |item| *item).is_empty());
    }
}
