use std::fs::File;
use std::path::{Path, PathBuf};
use std::process::{Command, Stdio};
use std::sync::atomic::{AtomicUsize, Ordering};
use std::time::{Duration, Instant};

use anyhow::{anyhow, bail, Context, Result};

use crate::tech::Devices;

pub const DEVICES_DECK: &str = "benches/devices.sp";

/// The figures that `benches/devices.sp` prints, in the order of `tech/devices.toml`.
pub const DEVICE_CONSTANTS: [&str; 6] =
    ["r_n_ohm_um", "r_p_ohm_um", "c_g_n_ff_um", "c_g_p_ff_um", "c_d_n_ff_um", "c_d_p_ff_um"];

/// Processes with the supply of their specification corner.
const PROCESSES: [(&str, f64); 2] = [("tt", 1.2), ("ss", 1.08)];
const TEMPERATURES: [f64; 4] = [-40.0, 27.0, 125.0, 150.0];

// a run takes about a second, so this only stops a hung ngspice
const RUN_LIMIT: Duration = Duration::from_secs(120);

/// One process, supply and temperature of a deck.
#[derive(Debug, Clone, Copy)]
pub struct Point {
    pub process: &'static str,
    pub vdd: f64,
    pub temp: f64,
}

impl Point {
    /// Run folder name, with m for a negative temperature (tt_m40).
    pub fn folder(&self) -> String {
        let temp = format!("{}", self.temp);
        format!("{}_{}", self.process, temp.replace('-', "m"))
    }
}

impl std::fmt::Display for Point {
    fn fmt(&self, formatter: &mut std::fmt::Formatter) -> std::fmt::Result {
        write!(formatter, "{} {} V {} C", self.process, self.vdd, self.temp)
    }
}

pub fn device_points() -> Vec<Point> {
    PROCESSES
        .iter()
        .flat_map(|&(process, vdd)| TEMPERATURES.iter().map(move |&temp| Point { process, vdd, temp }))
        .collect()
}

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

/// A deck that sets the corner, temperature and supply of `point` and includes `bench`.
pub fn wrapper_deck(title: &str, point: Point, bench: &Path) -> String {
    format!(
        "* {title}, {point}\n\
         \n\
         .lib cornerMOSlv.lib mos_{}\n\
         .temp {}\n\
         .param vdd={}\n\
         .include {}\n\
         \n\
         .end\n",
        point.process,
        point.temp,
        point.vdd,
        bench.display()
    )
}

/// Runs one deck in batch mode in `folder`, which gets the kit's .spiceinit, and returns the log.
/// The log is kept as `ngspice.log` in the folder.
pub fn run_ngspice(folder: &Path, deck_name: &str, deck: &str, spiceinit: &Path) -> Result<String> {
    std::fs::create_dir_all(folder).with_context(|| format!("cannot create {}", folder.display()))?;
    std::fs::copy(spiceinit, folder.join(".spiceinit"))
        .with_context(|| format!("cannot copy the kit's {}", spiceinit.display()))?;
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
        if start.elapsed() > RUN_LIMIT {
            let _ = child.kill();
            let _ = child.wait();
            bail!("ngspice ran longer than {} s and was stopped", RUN_LIMIT.as_secs());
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

/// A value with five significant digits.
fn significant(value: f64) -> String {
    let decimals = 4 - value.abs().log10().floor() as i32;
    format!("{value:.*}", decimals.max(0) as usize)
}

/// Fits the device constants at every point and returns the text of `tech/devices.toml`.
/// Runs go in `build/devices/PROCESS_TEMP/`, and any failed run fails the whole fit.
pub fn fit_devices(root: &Path, build: &Path) -> Result<String> {
    let deck = DEVICES_DECK;
    let spiceinit = kit_spiceinit().with_context(|| format!("{deck} cannot run"))?;
    let bench = std::fs::canonicalize(root.join(deck)).with_context(|| format!("cannot find {deck}"))?;
    let version = ngspice_version().with_context(|| format!("{deck} cannot run"))?;
    let day = Command::new("date")
        .arg("+%F")
        .output()
        .ok()
        .map(|out| String::from_utf8_lossy(&out.stdout).trim().to_string())
        .filter(|day| !day.is_empty())
        .context("cannot read the date for the run record")?;

    // points are taken in turn by a few workers
    let points = device_points();
    let next = AtomicUsize::new(0);
    let workers = jobs()?.min(points.len());
    let mut results: Vec<(usize, Result<Vec<f64>>)> = std::thread::scope(|scope| {
        let handles: Vec<_> = (0..workers)
            .map(|_| {
                scope.spawn(|| {
                    let mut done = Vec::new();
                    loop {
                        let index = next.fetch_add(1, Ordering::SeqCst);
                        let Some(&point) = points.get(index) else { break done };
                        let folder = build.join("devices").join(point.folder());
                        let result = fit_point(&root.join(&folder), point, &bench, &spiceinit).map_err(|error| {
                            anyhow!("{deck}, run {point}: {error:#} (see {})", folder.join("ngspice.log").display())
                        });
                        done.push((index, result));
                    }
                })
            })
            .collect();
        handles.into_iter().flat_map(|handle| handle.join().expect("a fit worker panicked")).collect()
    });
    results.sort_by_key(|(index, _)| *index);

    let failures: Vec<String> =
        results.iter().filter_map(|(_, result)| result.as_ref().err().map(|error| format!("{error:#}"))).collect();
    if !failures.is_empty() {
        bail!("{} of {} device fits failed, tech/devices.toml is left as it was:\n  {}", failures.len(), points.len(), failures.join("\n  "));
    }

    let mut text = format!("# Generated by geslice devices from {deck}; regenerate with make devices.\n");
    for ((_, result), point) in results.iter().zip(&points) {
        let values = result.as_ref().expect("failures were reported above");
        text += &format!(
            "\n[[fit]]\ndeck = \"{deck}\"\nrun = \"geslice devices, {version}, {day}\"\nprocess = \"{}\"\nvdd = {}\ntemp = {}\n",
            point.process, point.vdd, point.temp
        );
        for (name, value) in DEVICE_CONSTANTS.iter().zip(values) {
            text += &format!("{name} = {}\n", significant(*value));
        }
    }

    // the written file must load as the flow will read it
    let devices = Devices::parse(&text, "the fitted constants")?;
    for point in &points {
        devices.at(point.process, point.temp)?;
    }
    Ok(text)
}

fn fit_point(folder: &Path, point: Point, bench: &Path, spiceinit: &Path) -> Result<Vec<f64>> {
    let deck = wrapper_deck("device constants", point, bench);
    let log = run_ngspice(folder, "devices_run.sp", &deck, spiceinit)?;
    DEVICE_CONSTANTS
        .iter()
        .map(|name| {
            let value = printed(&log, name)?;
            if !(value.is_finite() && value > 0.0) {
                bail!("printed {name} = {value}, which is not a finite positive value");
            }
            Ok(value)
        })
        .collect()
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn eight_points_at_the_corner_supplies() {
        let points = device_points();
        assert_eq!(points.len(), 8);
        let names: Vec<_> = points.iter().map(Point::folder).collect();
        assert_eq!(names, ["tt_m40", "tt_27", "tt_125", "tt_150", "ss_m40", "ss_27", "ss_125", "ss_150"]);
        assert!(points.iter().all(|point| point.vdd == if point.process == "tt" { 1.2 } else { 1.08 }));
    }

    #[test]
    fn wrapper_sets_corner_temperature_and_supply() {
        let point = Point { process: "ss", vdd: 1.08, temp: -40.0 };
        let deck = wrapper_deck("device constants", point, Path::new("/project/benches/devices.sp"));
        let lines: Vec<_> = deck.lines().collect();
        assert_eq!(lines[0], "* device constants, ss 1.08 V -40 C");
        assert!(lines.contains(&".lib cornerMOSlv.lib mos_ss"));
        assert!(lines.contains(&".temp -40"));
        assert!(lines.contains(&".param vdd=1.08"));
        assert!(lines.contains(&".include /project/benches/devices.sp"));
        assert_eq!(lines.last(), Some(&".end"));
    }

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
    fn values_keep_five_significant_digits() {
        assert_eq!(significant(1643.52), "1643.5");
        assert_eq!(significant(3216.5), "3216.5");
        assert_eq!(significant(12345.6), "12346");
        assert_eq!(significant(1.68633), "1.6863");
        assert_eq!(significant(0.911567), "0.91157");
    }
}
