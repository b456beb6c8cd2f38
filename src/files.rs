use std::path::Path;
use std::process::Command;

use anyhow::{bail, Context, Result};

pub fn read_json<T: serde::de::DeserializeOwned>(path: &Path, maker: &str) -> Result<T> {
    let text = std::fs::read_to_string(path)
        .with_context(|| format!("cannot read {} (run {maker} first)", path.display()))?;
    serde_json::from_str(&text).with_context(|| format!("malformed {}", path.display()))
}

/// Writes a whole file or nothing, so a failed step never leaves a partial view.
pub fn write_atomic(path: &Path, text: &str) -> Result<()> {
    let folder = path.parent().context("output path has no folder")?;
    std::fs::create_dir_all(folder).with_context(|| format!("cannot create {}", folder.display()))?;
    let name = path.file_name().and_then(|name| name.to_str()).context("output path has no file name")?;
    let temporary = folder.join(format!(".{name}.partial"));
    std::fs::write(&temporary, text).with_context(|| format!("cannot write {}", temporary.display()))?;
    std::fs::rename(&temporary, path).with_context(|| format!("cannot replace {}", path.display()))
}

/// The date of a run, for its record.
pub fn today() -> Result<String> {
    let output = Command::new("date").arg("+%F").output().context("cannot run date for the run record")?;
    let day = String::from_utf8_lossy(&output.stdout).trim().to_string();
    if day.is_empty() {
        bail!("date printed nothing for the run record");
    }
    Ok(day)
}
