//! Views of the pulse generator

use std::path::{Path, PathBuf};
use std::process::ExitCode;
use std::rc::Rc;

use enamel_grid::tech::by_name;
use enamel_grid::write::{gds, lef, spice};
use enamel_grid::{Cell, Result};
use uwb_pg::ring::{pg_ring, RingDesign};

const GENERATOR: &str = "uwb-pg (crates/uwb-pg)";

fn normalise(mut cell: Cell) -> Cell {
    // Move the cell so that its bounding box starts at the origin
    let Some(bbox) = cell.bbox() else { return cell };
    let (dx, dy) = (-bbox.x0, -bbox.y0);
    for shape in &mut cell.shapes {
        shape.rect = shape.rect.translate(dx, dy);
    }
    for pin in &mut cell.pins {
        pin.rect = pin.rect.translate(dx, dy);
    }
    for instance in &mut cell.instances {
        instance.transform.offset.x += dx;
        instance.transform.offset.y += dy;
    }
    cell
}

fn write_views(cell: Cell, out: &Path) -> Result<()> {
    let tech = by_name("ihp-sg13g2")?;
    let cell = Rc::new(normalise(cell));
    for folder in ["gds", "spice", "lef"] {
        std::fs::create_dir_all(out.join(folder))?;
    }

    // Render every view before writing any of them
    let netlist = spice::flat(&cell, tech.as_ref(), GENERATOR)?;
    let abstract_view = lef::to_string(&cell, tech.as_ref(), GENERATOR)?;
    let library = gds::library(&cell, tech.as_ref())?;

    let name = &cell.name;
    println!("writing {name}");
    let mut bytes = Vec::new();
    library.write(&mut bytes).map_err(|e| enamel_grid::Error::Gds(format!("{e:?}")))?;
    std::fs::write(out.join("gds").join(format!("{name}.gds")), bytes)?;
    std::fs::write(out.join("spice").join(format!("{name}.spice")), netlist)?;
    std::fs::write(out.join("lef").join(format!("{name}.lef")), abstract_view)?;
    Ok(())
}

fn build(out: &Path) -> Result<()> {
    let tech = by_name("ihp-sg13g2")?;
    write_views(pg_ring(tech.as_ref(), &RingDesign::default())?, out)?;
    Ok(())
}

fn main() -> ExitCode {
    let arguments: Vec<String> = std::env::args().skip(1).collect();
    let result = match arguments.first().map(String::as_str) {
        Some("build") => build(&PathBuf::from(arguments.get(1).map_or("build", String::as_str))),
        _ => {
            eprintln!("usage: uwb-pg build [FOLDER]");
            return ExitCode::from(2);
        }
    };
    match result {
        Ok(()) => ExitCode::SUCCESS,
        Err(error) => {
            eprintln!("uwb-pg: {error}");
            ExitCode::FAILURE
        }
    }
}
