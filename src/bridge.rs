use std::io::Write as _;
use std::path::Path;
use std::process::{Command, Stdio};

use anyhow::{bail, Context, Result};

fn python() -> String {
    std::env::var("GESLICE_PYTHON").unwrap_or_else(|_| "python3".to_string())
}

pub fn run_bridge(root: &Path, script: &str, request: &str) -> Result<String> {
    let mut child = Command::new(python())
        .arg(script)
        .current_dir(root)
        .stdin(Stdio::piped())
        .stdout(Stdio::piped())
        .stderr(Stdio::piped())
        .spawn()
        .with_context(|| format!("cannot start {} {script} (set GESLICE_PYTHON)", python()))?;
    child.stdin.take().context("bridge has no standard input")?.write_all(request.as_bytes())?;
    let output = child.wait_with_output()?;
    if !output.status.success() {
        bail!("{script} failed: {}", String::from_utf8_lossy(&output.stderr).trim());
    }
    Ok(String::from_utf8_lossy(&output.stdout).into_owned())
}
