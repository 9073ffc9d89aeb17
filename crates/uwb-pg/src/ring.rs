//! Ring oscillator

use enamel_grid::primitives::mos::MosArray;
use enamel_grid::primitives::res::{Joining, ResTiler};
use enamel_grid::primitives::stack::{Side, Stack};
use enamel_grid::tech::{MosKind, Tech};
use enamel_grid::{Cell, Error, Result};

/// Ports of the ring in the order of its schematic.
pub const PORTS: [&str; 5] = ["start", "vctrl", "mon", "vdd", "vss"];

/// Sizes of the ring, in nanometres.
#[derive(Clone, Debug)]
pub struct RingDesign {
    pub length: i64,
    pub finger: i64,
    pub nmos_fingers: usize,
    pub pmos_fingers: usize,
    pub feedback_units: usize,
    pub resistor_width: i64,
    pub resistor_length: i64,
}

impl Default for RingDesign {
    fn default() -> Self {
        Self {
            length: 130,
            finger: 2000,
            nmos_fingers: 4,
            pmos_fingers: 6,
            feedback_units: 2,
            resistor_width: 500,
            resistor_length: 2000,
        }
    }
}

fn fingers(letter: char, count: usize) -> String {
    std::iter::repeat_n(letter, count).collect()
}

pub fn pg_ring(tech: &dyn Tech, design: &RingDesign) -> Result<Cell> {
    let mut stack = Stack::new("pg_ring");

    // Stage nets: input, output
    let stages = [("mon", "n1"), ("n1", "n2"), ("n2", "mon")];
    for (index, (input, output)) in stages.iter().enumerate() {
        let stage = index + 1;
        let nmos = MosArray::new(&format!("mn{stage}"), MosKind::N)
            .device(&format!("n{stage}"), output, input, "vss")
            .order(&fingers('A', design.nmos_fingers))
            .finger_width(design.finger)
            .length(design.length);
        let (cell, ports) = nmos.build(tech)?;
        stack.item(&format!("imn{stage}"), cell, ports.all());

        let pmos = MosArray::new(&format!("mp{stage}"), MosKind::P)
            .device(&format!("p{stage}"), output, input, "vdd")
            .order(&fingers('A', design.pmos_fingers))
            .finger_width(design.finger)
            .length(design.length);
        let (cell, ports) = pmos.build(tech)?;
        stack.item(&format!("imp{stage}"), cell, ports.all());

        if stage > 1 {
            let tiler = ResTiler::new(&format!("rf{stage}"), output, input)
                .unit(design.resistor_width, design.resistor_length)
                .units(design.feedback_units, Joining::Series);
            let (cell, ports) = tiler.build(tech)?;
            let mut list = vec![(output.to_string(), ports.a), (input.to_string(), ports.b)];
            list.extend(ports.rail.map(|r| ("vss".to_string(), r)));
            stack.item(&format!("irf{stage}"), cell, list);
        }
    }

    // Columns: supplies on the left, signals on the right
    stack.column("vss", Side::Left, 600, true);
    stack.column("vdd", Side::Left, 600, true);
    for net in ["n1", "n2", "mon"] {
        stack.column(net, Side::Right, 300, net == "mon");
    }
    let mut cell = stack.build(tech)?;
    order_ports(&mut cell, &["mon", "vdd", "vss"])?;
    Ok(cell)
}

fn order_ports(cell: &mut Cell, ports: &[&str]) -> Result<()> {
    for port in ports {
        if !cell.ports.iter().any(|p| p == port) {
            return Err(Error::Invalid(format!("{} has no pin {port}", cell.name)));
        }
    }
    cell.ports = ports.iter().map(|p| p.to_string()).collect();
    Ok(())
}
