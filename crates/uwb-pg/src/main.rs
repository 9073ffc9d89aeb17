//! Views of the pulse generator

use std::ffi::OsString;
use std::path::{Path, PathBuf};
use std::process::ExitCode;
use std::rc::Rc;

use enamel_grid::tech::by_name;
use enamel_grid::write::{gds, lef, spice};
use enamel_grid::{Cell, Error, Result};
use uwb_pg::glitch::{pg_bank, pg_glitch, pg_start, GlitchDesign};
use uwb_pg::filter::{pg_filter, FilterDesign};
use uwb_pg::output::{pg_buffer, BufferDesign};
use uwb_pg::top::uwb_pg;
use uwb_pg::ring::{pg_ring, RingDesign};

const GENERATOR: &str = "uwb-pg (crates/uwb-pg)";

/// Name the file or folder in an I/O error, without the OS error number.
fn io_error(action: &str, path: &Path, error: std::io::Error) -> Error {
    let text = error.to_string();
    let reason = text.split(" (os error").next().unwrap_or(&text);
    Error::Invalid(format!("can't {action} {}: {reason}", path.display()))
}

fn write_file(path: &Path, contents: &[u8]) -> Result<()> {
    std::fs::write(path, contents).map_err(|e| io_error("write", path, e))
}

/// How a cell's netlist is written: flat for a block, with subcircuit calls for the top.
#[derive(Clone, Copy, PartialEq)]
enum Netlist {
    Flat,
    Calls,
}

fn write_views(cell: Cell, out: &Path, netlist: Netlist) -> Result<Rc<Cell>> {
    let tech = by_name("ihp-sg13g2")?;
    let cell = Rc::new(cell.moved_to_origin());
    for folder in ["gds", "spice", "lef"] {
        let path = out.join(folder);
        std::fs::create_dir_all(&path).map_err(|e| io_error("create", &path, e))?;
    }

    // Render every view before writing any of them
    let netlist = match netlist {
        Netlist::Flat => spice::flat(&cell, tech.as_ref(), GENERATOR)?,
        Netlist::Calls => spice::hierarchical(&cell, tech.as_ref(), GENERATOR)?,
    };
    let abstract_view = lef::to_string(&cell, tech.as_ref(), GENERATOR)?;
    let library = gds::library(&cell, tech.as_ref())?;

    let name = &cell.name;
    println!("writing {name}");
    let mut bytes = Vec::new();
    library.write(&mut bytes).map_err(|e| Error::Gds(format!("{e:?}")))?;
    write_file(&out.join("gds").join(format!("{name}.gds")), &bytes)?;
    write_file(&out.join("spice").join(format!("{name}.spice")), netlist.as_bytes())?;
    write_file(&out.join("lef").join(format!("{name}.lef")), abstract_view.as_bytes())?;
    Ok(cell)
}

fn build(out: &Path) -> Result<()> {
    let tech = by_name("ihp-sg13g2")?;
    let ring = write_views(pg_ring(tech.as_ref(), &RingDesign::default())?, out, Netlist::Flat)?;
    let glitch = GlitchDesign::default();
    let generator = write_views(pg_glitch(tech.as_ref(), &glitch)?, out, Netlist::Flat)?;
    let bank = write_views(pg_bank(tech.as_ref(), &glitch)?, out, Netlist::Flat)?;
    let start = write_views(pg_start(tech.as_ref(), &glitch)?, out, Netlist::Flat)?;

    let buffer = write_views(pg_buffer(tech.as_ref(), &BufferDesign::default())?, out, Netlist::Flat)?;
    let filter = write_views(pg_filter(tech.as_ref(), &FilterDesign::default())?, out, Netlist::Flat)?;

    let blocks = [&generator, &bank, &start, &ring, &buffer, &filter];
    write_views(uwb_pg(tech.as_ref(), &blocks)?, out, Netlist::Calls)?;
    Ok(())
}

/// The output folder of `build [FOLDER]`, or None for any other command line.
fn parse(arguments: &[OsString]) -> Option<PathBuf> {
    let (command, rest) = arguments.split_first()?;
    if command != "build" {
        return None;
    }
    match rest {
        [] => Some(PathBuf::from("build")),
        [folder] if !folder.is_empty() && !folder.to_string_lossy().starts_with('-') => Some(PathBuf::from(folder)),
        _ => None,
    }
}

fn main() -> ExitCode {
    let arguments: Vec<OsString> = std::env::args_os().skip(1).collect();
    let Some(out) = parse(&arguments) else {
        eprintln!("usage: uwb-pg build [FOLDER]");
        return ExitCode::from(2);
    };
    match build(&out) {
        Ok(()) => ExitCode::SUCCESS,
        Err(error) => {
            eprintln!("uwb-pg: {error}");
            ExitCode::FAILURE
        }
    }
}
