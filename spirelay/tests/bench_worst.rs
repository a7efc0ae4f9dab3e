use spirelay::bench;
use spirelay::primitives::registry::Primitives;
use std::path::{Path, PathBuf};

fn root() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).parent().unwrap().to_path_buf()
}

fn figure(found: &[(String, f64)], name: &str) -> f64 {
    found.iter().find(|(have, _)| have == name).map(|(_, value)| *value).unwrap_or_else(|| panic!("no {name}"))
}

/// Runs the L_B-like deck on a cell netlist; ngspice must be on PATH, or the test fails.
fn run(cell: &Path, folder: &str) -> Result<Vec<(String, f64)>, String> {
    let root = root();
    let primitives = Primitives::read(&root.join("primitives/tfmsl.toml")).unwrap();
    let line = primitives.find("tfmsl_w5_a160").unwrap();
    let work = std::env::temp_dir().join(format!("spirelay_bench_{folder}_{}", std::process::id()));
    std::fs::create_dir_all(&work).unwrap();
    let deck = work.join("tfmsl.sp");
    std::fs::write(&deck, bench::tfmsl_deck(line, "test")).unwrap();
    let model = root.join("models/inductor2.spice");
    let found = bench::run(&deck, &[model.as_path(), cell], &work.join("run"), &["ladder_error_pct"]);
    std::fs::remove_dir_all(&work).ok();
    found
}

#[test]
fn worst_of_shorted_and_loaded_is_taken_in_either_order() {
    let cell = std::env::temp_dir().join(format!("spirelay_cell_{}.spice", std::process::id()));
    let primitives = Primitives::read(&root().join("primitives/tfmsl.toml")).unwrap();
    let line = primitives.find("tfmsl_w5_a160").unwrap();
    std::fs::write(&cell, line.extracted(&line.draw()).unwrap()).unwrap();
    let plain = run(&cell, "plain").unwrap();
    std::fs::remove_file(&cell).ok();
    assert!(figure(&plain, "ladder_short_pct") > figure(&plain, "ladder_load_pct"));
    assert_eq!(figure(&plain, "ladder_error_pct"), figure(&plain, "ladder_short_pct"));

    let loaded = run(&root().join("tests/cases/bench/loaded_worse.spice"), "loaded").unwrap();
    assert!(figure(&loaded, "ladder_load_pct") > figure(&loaded, "ladder_short_pct"));
    assert_eq!(figure(&loaded, "ladder_error_pct"), figure(&loaded, "ladder_load_pct"));
}

#[test]
fn deck_that_names_a_missing_cell_fails() {
    let cell = std::env::temp_dir().join(format!("spirelay_other_{}.spice", std::process::id()));
    std::fs::write(&cell, ".subckt other A B GND\nR1 A B 1\n.ends other\n").unwrap();
    let result = run(&cell, "missing");
    std::fs::remove_file(&cell).ok();
    assert!(result.is_err(), "{result:?}");
}
