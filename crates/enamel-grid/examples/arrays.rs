//! Array demonstration views

use std::path::Path;
use std::rc::Rc;

use enamel_grid::primitives::mos::MosArray;
use enamel_grid::primitives::res::{Joining, ResTiler};
use enamel_grid::tech::{by_name, MosKind};
use enamel_grid::write::{gds, spice};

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
        let cell = Rc::new(cell);
        println!("writing {}", cell.name);
        gds::write(&cell, tech.as_ref(), &Path::new(&out).join(format!("{}.gds", cell.name)))?;
        std::fs::write(Path::new(&out).join(format!("{}.spice", cell.name)), spice::flat(&cell, tech.as_ref(), "examples/arrays.rs")?)?;
    }
    let tilers = [
        ResTiler::new("demo_r2", "a", "b"),
        ResTiler::new("demo_r3", "a", "b").units(3, Joining::Series).unit(1000, 3000),
        ResTiler::new("demo_rpar", "a", "b").units(2, Joining::Parallel),
    ];
    for tiler in tilers {
        let (cell, _) = tiler.build(tech.as_ref())?;
        let cell = Rc::new(cell);
        println!("writing {}", cell.name);
        gds::write(&cell, tech.as_ref(), &Path::new(&out).join(format!("{}.gds", cell.name)))?;
        std::fs::write(Path::new(&out).join(format!("{}.spice", cell.name)), spice::flat(&cell, tech.as_ref(), "examples/arrays.rs")?)?;
    }
    Ok(())
}
