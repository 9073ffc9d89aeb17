//! Array demonstration views

use std::path::Path;
use std::rc::Rc;

use enamel_grid::primitives::cap::CapTiler;
use enamel_grid::primitives::mos::MosArray;
use enamel_grid::primitives::res::{Joining, ResTiler};
use enamel_grid::tech::{by_name, MosKind, Tech};
use enamel_grid::write::{gds, spice};
use enamel_grid::Cell;

fn write(tech: &dyn Tech, out: &str, cell: Cell) -> enamel_grid::Result<()> {
    let cell = Rc::new(cell);
    println!("writing {}", cell.name);
    gds::write(&cell, tech, &Path::new(out).join(format!("{}.gds", cell.name)))?;
    std::fs::write(Path::new(out).join(format!("{}.spice", cell.name)), spice::flat(&cell, tech, "examples/arrays.rs")?)?;
    Ok(())
}

fn main() -> enamel_grid::Result<()> {
    let tech = by_name("ihp-sg13g2")?;
    let out = std::env::args().nth(1).unwrap_or_else(|| "build/demo".to_string());
    std::fs::create_dir_all(&out)?;

    let arrays = [
        MosArray::new("demo_nabba", MosKind::N).device("a", "da", "ga", "vss").device("b", "db", "gb", "vss").order("ABBA"),
        MosArray::new("demo_pinv", MosKind::P).device("a", "y", "g", "vdd").order("AAAA").finger_width(1500),
        MosArray::new("demo_nstack", MosKind::N).device("s", "x", "start", "vss").device("a", "y", "g", "x").order("ABBA"),
    ];
    for array in arrays {
        let (cell, _) = array.build(tech.as_ref())?;
        write(tech.as_ref(), &out, cell)?;
    }

    let tilers = [
        ResTiler::new("demo_r2", "a", "b"),
        ResTiler::new("demo_r3", "a", "b").units(3, Joining::Series).unit(1000, 3000),
        ResTiler::new("demo_rpar", "a", "b").units(2, Joining::Parallel),
    ];
    for tiler in tilers {
        let (cell, _) = tiler.build(tech.as_ref())?;
        write(tech.as_ref(), &out, cell)?;
    }

    let capacitors = [
        CapTiler::new("demo_c1").bank("a", "top", "bottom").order("A").dummies(false),
        CapTiler::new("demo_c3").bank("a", "x", "y").bank("b", "x", "z").grid(3, 1).order("BAB"),
        CapTiler::new("demo_c4").side(5000).bank("a", "p", "n").bank("b", "q", "vss").grid(2, 2).order("ABBA"),
    ];
    for capacitor in capacitors {
        let (cell, _) = capacitor.build(tech.as_ref())?;
        write(tech.as_ref(), &out, cell)?;
    }
    Ok(())
}
