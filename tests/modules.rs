use std::collections::{BTreeMap, BTreeSet};
use std::path::Path;

fn word(text: &str) -> String {
    text.trim_start().chars().take_while(|c| c.is_alphanumeric() || *c == '_').collect()
}

/// The first name of each path that starts with `crate::`, with grouped imports opened.
fn crate_names(text: &str) -> Vec<String> {
    let mut names = Vec::new();
    for (index, _) in text.match_indices("crate::") {
        let rest = &text[index + "crate::".len()..];
        let Some(group) = rest.strip_prefix('{') else {
            names.push(word(rest));
            continue;
        };
        let mut depth = 0;
        let mut item = String::new();
        for c in group.chars() {
            match c {
                '}' if depth == 0 => break,
                '{' => depth += 1,
                '}' => depth -= 1,
                ',' if depth == 0 => {
                    names.push(word(&item));
                    item.clear();
                }
                _ if depth == 0 => item.push(c),
                _ => {}
            }
        }
        names.push(word(&item));
    }
    names.retain(|name| !name.is_empty());
    names
}

/// The modules that each module names. The crate root (main) declares every module, and a name after
/// `crate::` that is not a file of src/ is an item of the crate root.
fn graph(files: &BTreeMap<String, String>) -> BTreeMap<String, BTreeSet<String>> {
    let mut graph = BTreeMap::new();
    for (module, text) in files {
        let named: BTreeSet<String> = if module == "main" {
            files.keys().filter(|other| *other != "main").cloned().collect()
        } else {
            crate_names(text)
                .into_iter()
                .map(|name| if files.contains_key(&name) { name } else { "main".to_string() })
                .filter(|name| name != module)
                .collect()
        };
        graph.insert(module.clone(), named);
    }
    graph
}

/// Pairs of modules that name each other, each once in name order.
fn pairs(files: &BTreeMap<String, String>) -> Vec<(String, String)> {
    let graph = graph(files);
    let mut found = Vec::new();
    for (module, named) in &graph {
        for other in named.iter().filter(|other| module < *other) {
            if graph.get(other).is_some_and(|back| back.contains(module)) {
                found.push((module.clone(), other.clone()));
            }
        }
    }
    found
}

fn source_files() -> BTreeMap<String, String> {
    let src = Path::new(env!("CARGO_MANIFEST_DIR")).join("src");
    let entries = std::fs::read_dir(&src).unwrap_or_else(|error| panic!("cannot read {}: {error}", src.display()));
    let mut files = BTreeMap::new();
    for entry in entries {
        let path = entry.unwrap().path();
        if path.extension().is_some_and(|extension| extension == "rs") {
            let text = std::fs::read_to_string(&path).unwrap_or_else(|error| panic!("cannot read {}: {error}", path.display()));
            files.insert(path.file_stem().unwrap().to_string_lossy().into_owned(), text);
        }
    }
    files
}

#[test]
fn no_two_modules_of_src_name_each_other() {
    let files = source_files();
    assert!(files.contains_key("main"), "src/main.rs is missing");
    let edges: usize = graph(&files).values().map(BTreeSet::len).sum();
    assert!(edges > files.len(), "src/ holds only {edges} names of other modules, so the scan read nothing");
    let found = pairs(&files);
    assert!(found.is_empty(), "modules of src/ that name each other: {found:?}");
}

#[test]
fn pairs_are_found_in_grouped_imports_tests_and_the_crate_root() {
    let files = |a: &str, b: &str| {
        BTreeMap::from([
            ("main".to_string(), String::new()),
            ("tech".to_string(), String::new()),
            ("template".to_string(), String::new()),
            ("a".to_string(), a.to_string()),
            ("b".to_string(), b.to_string()),
        ])
    };
    let pair = |x: &str, y: &str| vec![(x.to_string(), y.to_string())];

    // both orders of one import
    assert_eq!(pairs(&files("use crate::b::Rect;", "use crate::a;")), pair("a", "b"));
    assert_eq!(pairs(&files("use crate::b;", "fn f() { crate::a::draw() }")), pair("a", "b"));
    assert!(pairs(&files("use crate::b::Rect;", "")).is_empty());

    // a test module and a grouped import
    let tests = "#[cfg(test)]\nmod tests {\n    use crate::b::tests::placed;\n}\n";
    assert_eq!(pairs(&files(tests, "use crate::{tech::Nm, a::{self, Grid}};")), pair("a", "b"));
    assert!(pairs(&files(tests, "use crate::{tech::{Nm, Rules}, template};")).is_empty());

    // an item of the crate root, which names every module
    assert_eq!(pairs(&files("crate::write_atomic(&path, &text)?;", "")), pair("a", "main"));
}
