//! Command line of uwb-pg

use std::path::{Path, PathBuf};
use std::process::{Command, Output};

const USAGE: &str = "usage: uwb-pg build [FOLDER]";

/// An empty folder of its own for each test.
fn scratch(name: &str) -> PathBuf {
    let path = std::env::temp_dir().join(format!("uwb_pg_{name}_{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&path);
    std::fs::create_dir_all(&path).unwrap();
    path
}

fn run(folder: &Path, arguments: &[&str]) -> Output {
    Command::new(env!("CARGO_BIN_EXE_uwb-pg")).args(arguments).current_dir(folder).output().unwrap()
}

fn stderr(output: &Output) -> String {
    String::from_utf8_lossy(&output.stderr).into_owned()
}

#[test]
fn build_writes_every_view() {
    let folder = scratch("views");
    let output = run(&folder, &["build", "out"]);
    assert!(output.status.success(), "{}", stderr(&output));
    for view in ["gds/pg_ring.gds", "spice/pg_ring.spice", "lef/pg_ring.lef"] {
        assert!(folder.join("out").join(view).is_file(), "{view} is missing");
    }
    let lef = std::fs::read_to_string(folder.join("out/lef/pg_ring.lef")).unwrap();
    assert!(lef.contains("\nMACRO pg_ring\n"), "{lef}");
    assert!(!folder.join("build").exists());
    std::fs::remove_dir_all(&folder).unwrap();
}

#[test]
fn unknown_arguments_are_refused() {
    let folder = scratch("usage");
    let cases: [&[&str]; 9] = [
        &[],
        &["make"],
        &["--help"],
        &["build", "out", "more"],
        &["build", "--force"],
        &["build", "-h"],
        &["build", "-"],
        &["build", ""],
        &["build", "out", "--force"],
    ];
    for arguments in cases {
        let output = run(&folder, arguments);
        assert_eq!(output.status.code(), Some(2), "{arguments:?}");
        assert_eq!(stderr(&output).trim_end(), USAGE, "{arguments:?}");
        assert!(output.stdout.is_empty(), "{arguments:?}");
    }
    assert_eq!(std::fs::read_dir(&folder).unwrap().count(), 0, "a refused command wrote something");
    std::fs::remove_dir_all(&folder).unwrap();
}

#[test]
fn folder_under_a_file_is_named() {
    let folder = scratch("under_file");
    std::fs::write(folder.join("plain"), "").unwrap();
    let output = run(&folder, &["build", "plain/sub"]);
    assert_eq!(output.status.code(), Some(1));
    assert_eq!(stderr(&output).trim_end(), "uwb-pg: can't create plain/sub/gds: Not a directory");
    std::fs::remove_dir_all(&folder).unwrap();
}

#[test]
fn file_that_cannot_be_written_is_named() {
    let folder = scratch("lef_is_folder");
    std::fs::create_dir_all(folder.join("out/lef/pg_ring.lef")).unwrap();
    let output = run(&folder, &["build", "out"]);
    assert_eq!(output.status.code(), Some(1));
    assert_eq!(stderr(&output).trim_end(), "uwb-pg: can't write out/lef/pg_ring.lef: Is a directory");
    std::fs::remove_dir_all(&folder).unwrap();
}
