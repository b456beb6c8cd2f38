use std::path::{Path, PathBuf};
use std::process::Command;

fn project_copy(tag: &str) -> PathBuf {
    let root = std::env::temp_dir().join(format!("geslice-cli-{tag}-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&root);
    let source = Path::new(env!("CARGO_MANIFEST_DIR"));
    for folder in ["tech", "cells", "bridge", "lef", "spice", "verilog", "signoff"] {
        std::fs::create_dir_all(root.join(folder)).unwrap();
        for entry in std::fs::read_dir(source.join(folder)).unwrap() {
            let path = entry.unwrap().path();
            if path.is_file() {
                std::fs::copy(&path, root.join(folder).join(path.file_name().unwrap())).unwrap();
            }
        }
    }
    let typical = root.join(TYPICAL_LIBERTY);
    std::fs::create_dir_all(typical.parent().unwrap()).unwrap();
    std::fs::copy(source.join("tests/cases/views_typ.lib"), typical).unwrap();
    root
}

const TYPICAL_LIBERTY: &str = "build/lib/typ_1p20V_27C/geslice_typ_1p20V_27C.lib";

fn geslice(root: &Path, args: &[&str]) -> (bool, String) {
    let output = Command::new(env!("CARGO_BIN_EXE_geslice")).arg("--root").arg(root).args(args).output().unwrap();
    (output.status.success(), String::from_utf8_lossy(&output.stderr).into_owned())
}

fn snapshot(root: &Path) -> Vec<(PathBuf, Vec<u8>)> {
    let mut files = Vec::new();
    for folder in ["lef", "spice", "verilog", "build/lef", "build/spice", "build/verilog"] {
        if let Ok(entries) = std::fs::read_dir(root.join(folder)) {
            for entry in entries {
                let path = entry.unwrap().path();
                files.push((path.clone(), std::fs::read(&path).unwrap()));
            }
        }
    }
    files.sort();
    files
}

#[test]
fn malformed_cell_names_file_and_key_and_touches_no_view() {
    let root = project_copy("malformed");
    let (ok, _) = geslice(&root, &["build", "gs_invhs_1"]);
    assert!(ok);
    let before = snapshot(&root);

    let cell = root.join("cells/gs_invhs_1.toml");
    let text = std::fs::read_to_string(&cell).unwrap().replace("skew = \"hi\"", "skew = \"sideways\"");
    std::fs::write(&cell, text).unwrap();
    let (ok, error) = geslice(&root, &["build", "gs_invhs_1"]);
    assert!(!ok);
    assert!(error.contains("cells/gs_invhs_1.toml") && error.contains("skew"), "{error}");
    assert_eq!(snapshot(&root), before);
    std::fs::remove_dir_all(&root).unwrap();
}

#[test]
fn failed_bridge_leaves_no_partial_view() {
    let root = project_copy("bridge");
    let (ok, _) = geslice(&root, &["build", "gs_invls_1"]);
    assert!(ok);
    let before = snapshot(&root);
    let gds = std::fs::read(root.join("build/gds/gs_invls_1.gds")).unwrap();

    let output = Command::new(env!("CARGO_BIN_EXE_geslice"))
        .arg("--root")
        .arg(&root)
        .args(["draw", "gs_invls_1"])
        .env("GESLICE_PYTHON", "no-such-python")
        .output()
        .unwrap();
    assert!(!output.status.success());
    let error = String::from_utf8_lossy(&output.stderr);
    assert!(error.contains("no-such-python"), "{error}");
    assert_eq!(snapshot(&root), before);
    assert_eq!(std::fs::read(root.join("build/gds/gs_invls_1.gds")).unwrap(), gds);
    std::fs::remove_dir_all(&root).unwrap();
}

#[test]
fn missing_device_constants_are_named() {
    let root = project_copy("devices");
    std::fs::remove_file(root.join("tech/devices.toml")).unwrap();
    let (ok, error) = geslice(&root, &["size", "gs_invhs_1"]);
    assert!(!ok);
    assert!(error.contains("tech/devices.toml"), "{error}");

    std::fs::write(root.join("tech/devices.toml"), "[[fit]]\nr_n_ohm_um = \"wide\"\n").unwrap();
    let (ok, error) = geslice(&root, &["size", "gs_invhs_1"]);
    assert!(!ok);
    assert!(error.contains("tech/devices.toml") && error.contains("r_n_ohm_um"), "{error}");

    // every fit but tt at 27 C
    let text = std::fs::read_to_string(Path::new(env!("CARGO_MANIFEST_DIR")).join("tech/devices.toml")).unwrap();
    let fits: Vec<&str> = text.split("[[fit]]").skip(1).filter(|fit| !fit.contains("process = \"tt\"\nvdd = 1.2\ntemp = 27\n")).collect();
    assert_eq!(fits.len(), 7);
    std::fs::write(root.join("tech/devices.toml"), format!("[[fit]]{}", fits.join("[[fit]]"))).unwrap();
    let (ok, error) = geslice(&root, &["size", "gs_invhs_1"]);
    assert!(!ok);
    assert!(error.contains("tech/devices.toml") && error.contains("no fit for process tt at 27 C"), "{error}");
    std::fs::remove_dir_all(&root).unwrap();
}

#[test]
fn steps_out_of_order_name_the_missing_step() {
    let root = project_copy("order");
    let (ok, error) = geslice(&root, &["place", "gs_invhs_1"]);
    assert!(!ok);
    assert!(error.contains("sizes.json") && error.contains("geslice size"), "{error}");
    let (ok, error) = geslice(&root, &["size", "gs_missing_1"]);
    assert!(!ok);
    assert!(error.contains("cells/gs_missing_1.toml"), "{error}");
    std::fs::remove_dir_all(&root).unwrap();
}

#[test]
fn nand_sizes_put_a_next_to_the_output_and_its_views_hold_the_function() {
    let root = project_copy("nand");
    let (ok, error) = geslice(&root, &["size", "gs_nand2rst_1"]);
    assert!(ok, "{error}");
    let text = std::fs::read_to_string(root.join("build/gs_nand2rst_1/sizes.json")).unwrap();
    let sizes: serde_json::Value = serde_json::from_str(&text).unwrap();
    let devices: Vec<(String, String, String, String, String)> = sizes["devices"]
        .as_array()
        .unwrap()
        .iter()
        .map(|device| {
            let field = |key: &str| device[key].as_str().unwrap().to_string();
            (field("name"), field("kind"), field("drain"), field("gate"), field("source"))
        })
        .collect();
    let expected = [
        ("MN0", "nmos", "Y", "A", "n1"),
        ("MN1", "nmos", "n1", "RESET_B", "VSS"),
        ("MP0", "pmos", "Y", "A", "VDD"),
        ("MP1", "pmos", "Y", "RESET_B", "VDD"),
    ];
    let expected: Vec<_> = expected
        .iter()
        .map(|(a, b, c, d, e)| (a.to_string(), b.to_string(), c.to_string(), d.to_string(), e.to_string()))
        .collect();
    assert_eq!(devices, expected, "{text}");

    let (ok, error) = geslice(&root, &["views", "gs_nand2rst_1"]);
    assert!(ok, "{error}");
    let verilog = std::fs::read_to_string(root.join("build/verilog/gs_nand2rst_1.v")).unwrap();
    assert!(verilog.contains("module gs_nand2rst_1 (Y, A, RESET_B);") && verilog.contains("assign Y = ~(A & RESET_B);"), "{verilog}");
    assert!(verilog.contains("    (A => Y) = (1.21, 2.21);\n    (RESET_B => Y) = (5.22, 6.22);\n"), "{verilog}");
    let spice = std::fs::read_to_string(root.join("build/spice/gs_nand2rst_1.spice")).unwrap();
    assert!(spice.contains("\n.subckt gs_nand2rst_1 A RESET_B Y VDD VSS\n"), "{spice}");
    std::fs::remove_dir_all(&root).unwrap();
}

#[test]
fn views_need_the_typical_liberty_and_write_nothing_without_it() {
    let root = project_copy("views-liberty");
    let (ok, error) = geslice(&root, &["size", "gs_invhs_1"]);
    assert!(ok, "{error}");
    let typical = root.join(TYPICAL_LIBERTY);
    let text = std::fs::read_to_string(&typical).unwrap();
    let written = || root.join("build/spice/gs_invhs_1.spice").exists() || root.join("build/verilog/gs_invhs_1.v").exists();

    std::fs::remove_file(&typical).unwrap();
    let (ok, error) = geslice(&root, &["views", "gs_invhs_1"]);
    assert!(!ok && error.contains("cannot read Liberty file") && error.contains(TYPICAL_LIBERTY), "{error}");
    assert!(!written());

    std::fs::write(&typical, text.replace("cell (gs_invhs_1)", "cell (gs_invhs_2)")).unwrap();
    let (ok, error) = geslice(&root, &["views", "gs_invhs_1"]);
    assert!(!ok && error.contains("cell gs_invhs_1 is missing from Liberty file") && error.contains(TYPICAL_LIBERTY), "{error}");
    assert!(!written());

    std::fs::write(&typical, text.replacen("values (", "values ((", 1)).unwrap();
    let (ok, error) = geslice(&root, &["views", "gs_invhs_1"]);
    assert!(!ok && error.contains("garbled Liberty at line") && error.contains(TYPICAL_LIBERTY), "{error}");
    assert!(!written());

    std::fs::write(&typical, text).unwrap();
    let (ok, error) = geslice(&root, &["views", "gs_invhs_1"]);
    assert!(ok && written(), "{error}");
    std::fs::remove_dir_all(&root).unwrap();
}

fn libcheck(root: &Path, lib: &str) -> (bool, String, String) {
    let case = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases").join(lib);
    std::fs::copy(case, root.join(lib)).unwrap();
    let output = Command::new(env!("CARGO_BIN_EXE_geslice")).arg("--root").arg(root).args(["libcheck", "skew", lib]).output().unwrap();
    (
        output.status.success(),
        String::from_utf8_lossy(&output.stdout).into_owned(),
        String::from_utf8_lossy(&output.stderr).into_owned(),
    )
}

#[test]
fn skew_check_reads_the_cell_sources_and_fails_on_a_swapped_edge() {
    let root = project_copy("libcheck");
    let (ok, out, error) = libcheck(&root, "skew_pass.lib");
    assert!(ok && out.contains("skew edges hold in") && out.contains("gs_invhs_1 (hi), gs_invls_1 (lo)"), "{out}{error}");
    assert_eq!(out.lines().count(), 1, "{out}");

    let (ok, out, error) = libcheck(&root, "skew_swapped.lib");
    assert!(!ok && out.is_empty(), "{out}");
    assert!(error.contains("gs_invhs_1 (skew hi): swapped edge") && error.contains("gs_invls_1 (skew lo): swapped edge"), "{error}");

    // the check follows the skew keys of the cell sources
    for (cell, from, to) in [("gs_invhs_1", "skew = \"hi\"", "skew = \"lo\""), ("gs_invls_1", "skew = \"lo\"", "skew = \"hi\"")] {
        let path = root.join(format!("cells/{cell}.toml"));
        let text = std::fs::read_to_string(&path).unwrap();
        std::fs::write(&path, text.replace(from, to)).unwrap();
    }
    let (ok, out, error) = libcheck(&root, "skew_swapped.lib");
    assert!(ok && out.contains("gs_invhs_1 (lo), gs_invls_1 (hi)"), "{out}{error}");

    let (ok, _, error) = libcheck(&root, "skew_garbled.lib");
    assert!(!ok && error.contains("skew_garbled.lib: garbled Liberty at line 7"), "{error}");
    std::fs::remove_dir_all(&root).unwrap();
}

#[test]
fn nand_source_errors_name_the_file_and_key() {
    let root = project_copy("nand-keys");
    let cell = root.join("cells/gs_nand2rst_1.toml");
    let original = std::fs::read_to_string(&cell).unwrap();
    for (from, to, says) in [
        ("!(A&RESET_B)", "!(A|RESET_B)", "key function"),
        ("inputs = [\"A\", \"RESET_B\"]", "inputs = [\"A\", \"B\"]", "key inputs"),
        ("arrival = [\"RESET_B\", \"A\"]", "arrival = [\"RESET_B\"]", "key arrival"),
        ("A=3/2", "A=3/", "key asym"),
        ("A=3/2", "A=1/2", "key asym"),
    ] {
        std::fs::write(&cell, original.replace(from, to)).unwrap();
        let (ok, error) = geslice(&root, &["size", "gs_nand2rst_1"]);
        assert!(!ok && error.contains("gs_nand2rst_1") && error.contains(says), "{to}: {error}");
        assert!(!root.join("build/gs_nand2rst_1/sizes.json").exists(), "{to}");
    }
    std::fs::remove_dir_all(&root).unwrap();
}

fn fit_with(tag: &str, deck: &str, setup: impl FnOnce(&mut Command)) -> (bool, String, bool) {
    let root = project_copy(tag);
    std::fs::create_dir_all(root.join("benches")).unwrap();
    std::fs::write(root.join("benches/devices.sp"), deck).unwrap();
    let before = std::fs::read(root.join("tech/devices.toml")).unwrap();
    let mut command = Command::new(env!("CARGO_BIN_EXE_geslice"));
    command.arg("--root").arg(&root).arg("devices").env("GESLICE_JOBS", "2");
    setup(&mut command);
    let output = command.output().unwrap();
    let unchanged = std::fs::read(root.join("tech/devices.toml")).unwrap() == before;
    std::fs::remove_dir_all(&root).unwrap();
    (output.status.success(), String::from_utf8_lossy(&output.stderr).into_owned(), unchanged)
}

// complete decks, so ngspice exits 0 and only what they print can fail the fit
const FAILING_DECK: &str = "* failing fit\nr1 a 0 1k\nv1 a 0 1\n.control\nop\necho \"error: devices delay measure failed\"\n.endc\n.end\n";
const SILENT_DECK: &str = "* silent fit\nr1 a 0 1k\nv1 a 0 1\n.control\nop\necho \"r_n_ohm_um = 1643.5\"\n.endc\n.end\n";

#[test]
fn failed_fit_names_the_deck_and_run_and_keeps_the_constants() {
    let (ok, error, unchanged) = fit_with("fit-error", FAILING_DECK, |_| {});
    assert!(!ok && unchanged);
    assert!(error.contains("8 of 8 device fits failed"), "{error}");
    assert!(error.contains("benches/devices.sp, run ss 1.08 V 150 C"), "{error}");
    assert!(error.contains("error: devices delay measure failed"), "{error}");
    assert!(error.contains("ss_150/ngspice.log"), "{error}");

    let (ok, error, unchanged) = fit_with("fit-silent", SILENT_DECK, |_| {});
    assert!(!ok && unchanged);
    assert!(error.contains("benches/devices.sp, run tt 1.2 V -40 C"), "{error}");
    assert!(error.contains("printed no value for r_p_ohm_um"), "{error}");
}

#[test]
fn fit_without_kit_or_ngspice_keeps_the_constants() {
    let (ok, error, unchanged) = fit_with("fit-kit", SILENT_DECK, |command| {
        command.env_remove("PDK_ROOT");
    });
    assert!(!ok && unchanged);
    assert!(error.contains("benches/devices.sp cannot run") && error.contains("PDK_ROOT is not set"), "{error}");

    let (ok, error, unchanged) = fit_with("fit-ngspice", SILENT_DECK, |command| {
        command.env("PATH", "");
    });
    assert!(!ok && unchanged);
    assert!(error.contains("benches/devices.sp cannot run") && error.contains("ngspice is missing"), "{error}");
}

fn estimator(args: &[&str]) -> (bool, String, String) {
    let output = Command::new(env!("CARGO_BIN_EXE_geslice")).args(args).output().unwrap();
    (
        output.status.success(),
        String::from_utf8_lossy(&output.stdout).into_owned(),
        String::from_utf8_lossy(&output.stderr).into_owned(),
    )
}

#[test]
fn estimator_commands_print_the_notes_figures() {
    let (ok, out, _) = estimator(&["effort", "!A", "--skew", "hi"]);
    assert!(ok && out.lines().any(|line| line == "A 5/6 5/3 5/4 5/6 5/3 5/4"), "{out}");
    let (ok, out, _) = estimator(&["path", "mux", "--design", "compound", "--cin", "16", "--load", "160"]);
    assert!(ok && out.contains("\nG 2\n") && out.contains("\nP 5\n") && out.contains("\nD 13.944\n"), "{out}");
    let (ok, out, _) = estimator(&["elmore", "!(A&B)", "--last", "B"]);
    assert!(ok && out.lines().any(|line| line == "fall B 7/3 A 2 1/3"), "{out}");
}

#[test]
fn estimator_commands_refuse_garbled_input() {
    for (args, says) in [
        (vec!["effort", "!(A&&B)"], "column"),
        (vec!["effort", "!()"], "empty"),
        (vec!["effort", "!(A&B)", "--asym", "C=2"], "input C is not in the gate"),
        (vec!["effort", "!A", "--skew", "sideways"], "sideways"),
        (vec!["effort", "!A", "--tech", "nokit"], "nokit"),
        (vec!["elmore", "!(A&B)", "--last", "Q"], "input Q is not in the gate"),
        (vec!["path", "mux", "--design", "domino"], "domino"),
    ] {
        let (ok, _, error) = estimator(&args);
        assert!(!ok && error.contains(says), "{args:?}: {error}");
    }
}

#[test]
fn fitted_process_is_chosen_by_process_and_temperature() {
    let root = Path::new(env!("CARGO_MANIFEST_DIR"));
    let root = root.to_str().unwrap();
    let (ok, out, error) = estimator(&["--root", root, "effort", "!A", "--tech", "sg13g2", "--temp", "-40"]);
    assert!(ok && out.contains("sg13g2_tt_-40C"), "{out}{error}");
    let (ok, _, error) = estimator(&["--root", root, "effort", "!A", "--tech", "sg13g2", "--process", "ss", "--temp", "85"]);
    assert!(!ok && error.contains("ss at 85 C"), "{error}");
}

#[test]
fn failed_characterisation_names_the_deck_and_writes_no_result() {
    let root = project_copy("char");
    let netlist = root.join("build/extracted/gs_invhs_1.spice");
    let result = root.join("build/char/typ_1p20V_27C/gs_invhs_1.json");
    std::fs::create_dir_all(netlist.parent().unwrap()).unwrap();

    let (ok, error) = geslice(&root, &["char", "gs_invhs_1", "--corner", "typ_1p20V_27C"]);
    assert!(!ok && error.contains("build/extracted/gs_invhs_1.spice") && error.contains("signoff extract"), "{error}");

    // a netlist whose pMOS has no model name
    let broken = "* gs_invhs_1, broken on purpose\n.subckt gs_invhs_1 A Y VDD VSS\n\
                  X0 Y A VDD VDD sg13_lv_nomodel w=1.24u l=0.13u\nX1 Y A VSS VSS sg13_lv_nmos w=0.32u l=0.13u\n.ends gs_invhs_1\n";
    std::fs::write(&netlist, broken).unwrap();
    std::fs::create_dir_all(result.parent().unwrap()).unwrap();
    std::fs::write(&result, "{}").unwrap();
    let (ok, error) = geslice(&root, &["char", "gs_invhs_1", "--corner", "typ_1p20V_27C"]);
    assert!(!ok && error.contains("gs_invhs_1 at typ_1p20V_27C") && error.contains("deck.sp"), "{error}");
    assert!(!result.exists(), "a failed characterisation left a result");

    let (ok, error) = geslice(&root, &["char", "gs_invhs_1", "--corner", "nokit_corner"]);
    assert!(!ok && error.contains("--corner nokit_corner is not a corner"), "{error}");

    let (ok, error) = geslice(&root, &["lib", "gs_invhs_1"]);
    assert!(!ok && error.contains("build/lef/gs_invhs_1.lef"), "{error}");
    std::fs::remove_dir_all(&root).unwrap();
}

#[test]
fn compare_refuses_a_kit_cell_that_the_kit_lacks() {
    let root = project_copy("nokit");
    let path = root.join("cells/gs_invhs_1.toml");
    let text = std::fs::read_to_string(&path).unwrap().replace("sg13g2_inv_1", "nokit_inv_1");
    std::fs::write(&path, text).unwrap();
    let (ok, error) = geslice(&root, &["compare", "gs_invhs_1"]);
    assert!(!ok && error.contains("nokit_inv_1 is not a cell of the kit") && error.contains("nearest_kit_cell"), "{error}");
    assert!(!root.join("runs/compare.csv").exists());
    std::fs::remove_dir_all(&root).unwrap();
}

#[test]
fn datasheet_writes_both_files_or_neither() {
    let root = project_copy("datasheet");
    let cases = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases");
    for (corner, file) in [("typ_1p20V_27C", "sheet_typ.lib"), ("slow_1p08V_125C", "sheet_slow.lib"), ("fast_1p32V_m40C", "sheet_fast.lib")] {
        let library = root.join(format!("build/lib/{corner}/geslice_{corner}.lib"));
        std::fs::create_dir_all(library.parent().unwrap()).unwrap();
        std::fs::copy(cases.join(file), library).unwrap();
    }
    std::fs::create_dir_all(root.join("runs")).unwrap();
    std::fs::copy(cases.join("sheet_compare.csv"), root.join("runs/compare.csv")).unwrap();
    std::fs::copy(cases.join("sheet_sweep.csv"), root.join("runs/compare-sweep.csv")).unwrap();

    let (ok, error) = geslice(&root, &["datasheet", "gs_nand2rst_1"]);
    assert!(ok, "{error}");
    let (rst, svg) = (root.join("doc/cells/gs_nand2rst_1.rst"), root.join("doc/cells/gs_nand2rst_1.svg"));
    let written = (std::fs::read_to_string(&rst).unwrap(), std::fs::read_to_string(&svg).unwrap());
    assert!(written.0.starts_with(
        ".. Generated by geslice datasheet from cells/gs_nand2rst_1.toml, build/lib/CORNER/geslice_CORNER.lib, runs/compare.csv and runs/compare-sweep.csv; regenerate with make datasheets\n"
    ), "{}", written.0);
    let flat = written.0.split_whitespace().collect::<Vec<_>>().join(" ");
    assert!(flat.contains("The width is the Liberty area over the row height"), "the copy has no build/lef");
    assert!(written.1.starts_with("<!-- Generated by geslice datasheet from runs/compare-sweep.csv"));

    // a missing Liberty or a garbled comparison leaves both files as they were
    std::fs::remove_file(root.join("build/lib/slow_1p08V_125C/geslice_slow_1p08V_125C.lib")).unwrap();
    let (ok, error) = geslice(&root, &["datasheet", "gs_nand2rst_1"]);
    assert!(!ok && error.contains("build/lib/slow_1p08V_125C/geslice_slow_1p08V_125C.lib"), "{error}");
    std::fs::copy(cases.join("sheet_slow.lib"), root.join("build/lib/slow_1p08V_125C/geslice_slow_1p08V_125C.lib")).unwrap();
    let garbled = std::fs::read_to_string(root.join("runs/compare-sweep.csv")).unwrap().replace("fall", "falling");
    std::fs::write(root.join("runs/compare-sweep.csv"), garbled).unwrap();
    let (ok, error) = geslice(&root, &["datasheet", "gs_nand2rst_1"]);
    assert!(!ok && error.contains("runs/compare-sweep.csv line") && error.contains("edge \"falling\""), "{error}");
    assert_eq!((std::fs::read_to_string(&rst).unwrap(), std::fs::read_to_string(&svg).unwrap()), written);
    assert_eq!(std::fs::read_dir(root.join("doc/cells")).unwrap().count(), 2, "a partial file was left");

    let (ok, error) = geslice(&root, &["datasheet", "gs_nocell_1"]);
    assert!(!ok && error.contains("gs_nocell_1"), "{error}");
    std::fs::remove_dir_all(&root).unwrap();
}
