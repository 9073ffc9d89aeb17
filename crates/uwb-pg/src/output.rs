//! Output buffer and the generator's top schematic

use std::rc::Rc;

use enamel_grid::geom::Transform;
use enamel_grid::primitives::cap::CapTiler;
use enamel_grid::primitives::mos::MosArray;
use enamel_grid::primitives::res::{Joining, ResTiler};
use enamel_grid::tech::MosKind::{self, N, P};
use enamel_grid::tech::Tech;
use enamel_grid::{Cell, Error, Result};

pub use crate::filter::FILTER_PORTS;
use crate::glitch::{BANK_PORTS, GLITCH_PORTS, START_PORTS};
use crate::ring::PORTS as RING_PORTS;

pub const BUFFER_PORTS: [&str; 7] = ["monb", "start", "cal", "bo", "mid", "vdd", "vss"];
pub const TOP_PORTS: [&str; 8] = ["din", "d0", "d1", "vctrl", "cal", "out", "vdd", "vss"];

/// Finger width and number of fingers of one device.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Fingers {
    pub width: i64,
    pub count: usize,
}

pub const fn fingers(width: i64, count: usize) -> Fingers {
    Fingers { width, count }
}

/// Sizes of the output buffer and its mid-rail source, in nanometres.
#[derive(Clone, Debug)]
pub struct BufferDesign {
    /// Second stage, from the ring's first buffer stage (monb) to the last stage's input b2.
    /// The first stage is drawn in pg_ring.
    pub second: (Fingers, Fingers),
    /// Each NMOS of the enable NAND's stack, and its PMOS on start.
    pub nand: (Fingers, Fingers),
    /// The enable NAND's PMOS on the inverted cal, and the inverter that makes it.
    pub cal: (Fingers, (Fingers, Fingers)),
    /// The inverter from enb to en.
    pub enable: (Fingers, Fingers),
    /// Every device of the last stage's NMOS and PMOS stacks.
    pub last: (Fingers, Fingers),
    /// The return switch's NMOS and PMOS.
    pub switch: (Fingers, Fingers),
    /// Body width, length and series units of each resistor of the mid-rail divider.
    pub divider: (i64, i64, usize),
    /// Side and count of the MIM units that decouple the mid-rail node.
    pub decap: (i64, usize),
}

impl Default for BufferDesign {
    fn default() -> Self {
        Self {
            second: (fingers(1000, 2), fingers(2000, 2)),
            nand: (fingers(2000, 4), fingers(2000, 4)),
            cal: (fingers(1000, 2), (fingers(500, 1), fingers(1000, 1))),
            enable: (fingers(2000, 2), fingers(2000, 4)),
            last: (fingers(2000, 4), fingers(4000, 4)),
            switch: (fingers(2000, 4), fingers(4000, 4)),
            divider: (500, 23_000, 1),
            decap: (36_000, 1),
        }
    }
}

/// Place each primitive at the origin with its ports on the nets of the same names.
/// The result is a schematic only: its parts overlap, so it must never be written as GDS.
fn sheet(name: &str, ports: &[&str], parts: Vec<Cell>) -> Result<Cell> {
    let mut cell = Cell::new(name);
    for port in ports {
        cell.port(port);
    }
    for part in parts {
        let part = Rc::new(part);
        let nets: Vec<String> = part.ports.clone();
        let nets: Vec<&str> = nets.iter().map(String::as_str).collect();
        cell.place(&part.name.clone(), &part, Transform::default(), &nets)?;
    }
    Ok(cell)
}

fn mos(tech: &dyn Tech, name: &str, kind: MosKind, size: Fingers, devices: &[(&str, &str, &str, &str)]) -> Result<Cell> {
    let mut array = MosArray::new(name, kind).finger_width(size.width);
    let mut order = String::new();
    for (index, (device, drain, gate, source)) in devices.iter().enumerate() {
        array = array.device(device, drain, gate, source);
        let letter = char::from(b'A' + index as u8);
        order.extend(std::iter::repeat(letter).take(size.count));
    }
    Ok(array.order(&order).build(tech)?.0)
}

pub fn pg_buffer(tech: &dyn Tech, design: &BufferDesign) -> Result<Cell> {
    let mut parts = Vec::new();

    // Sharpen the edges of the ring's first buffer stage into the last stage, so that its duty
    // follows the ring's
    let (n, p) = design.second;
    parts.push(mos(tech, "i2n", N, n, &[("n", "b2", "monb", "vss")])?);
    parts.push(mos(tech, "i2p", P, p, &[("p", "b2", "monb", "vdd")])?);

    // Enable the last stage from start and not cal, so that a trim in cal mode leaves bo at mid
    let (pull_up, (n, p)) = design.cal;
    parts.push(mos(tech, "caln", N, n, &[("n", "calb", "cal", "vss")])?);
    parts.push(mos(tech, "calp", P, p, &[("p", "calb", "cal", "vdd")])?);
    let (n, p) = design.nand;
    parts.push(mos(tech, "nandn", N, n, &[("s", "enb", "start", "ens"), ("c", "ens", "calb", "vss")])?);
    parts.push(mos(tech, "nandp", P, p, &[("s", "enb", "start", "vdd")])?);
    parts.push(mos(tech, "nandc", P, pull_up, &[("c", "enb", "calb", "vdd")])?);
    let (n, p) = design.enable;
    parts.push(mos(tech, "enn", N, n, &[("n", "en", "enb", "vss")])?);
    parts.push(mos(tech, "enp", P, p, &[("p", "en", "enb", "vdd")])?);

    // Drive bo only while the burst runs, input devices next to the output
    let (n, p) = design.last;
    parts.push(mos(tech, "outn", N, n, &[("in", "bo", "b2", "sn"), ("en", "sn", "en", "vss")])?);
    parts.push(mos(tech, "outp", P, p, &[("in", "bo", "b2", "sp"), ("en", "sp", "enb", "vdd")])?);

    // Return bo to mid-rail between bursts
    let (n, p) = design.switch;
    parts.push(mos(tech, "retn", N, n, &[("n", "bo", "enb", "mid")])?);
    parts.push(mos(tech, "retp", P, p, &[("p", "bo", "en", "mid")])?);

    // Hold mid-rail with a divider and a MIM decoupling bank
    let (width, length, units) = design.divider;
    for (name, a, b) in [("rdu", "vdd", "mid"), ("rdl", "mid", "vss")] {
        parts.push(ResTiler::new(name, a, b).unit(width, length).units(units, Joining::Series).build(tech)?.0);
    }
    let (side, count) = design.decap;
    if count == 0 {
        return Err(Error::Invalid("pg_buffer: the mid-rail node needs at least one decoupling unit".into()));
    }
    let decap = CapTiler::new("dec").side(side).bank("d", "mid", "vss").grid(count, 1).order(&"A".repeat(count));
    parts.push(decap.build(tech)?.0);

    sheet("pg_buffer", &BUFFER_PORTS, parts)
}

/// The whole generator as instances of its blocks, for a hierarchical netlist.
pub fn uwb_pg(blocks: &[&Rc<Cell>]) -> Result<Cell> {
    let find = |name: &str| -> Result<&Rc<Cell>> {
        blocks.iter().copied().find(|cell| cell.name == name).ok_or_else(|| Error::Invalid(format!("uwb_pg: no block {name}")))
    };
    let mut top = Cell::new("uwb_pg");
    for port in TOP_PORTS {
        top.port(port);
    }
    // Every block's ports land on top-level nets of the same names
    let instances: [(&str, &str, &[&str]); 6] = [
        ("xglitch", "pg_glitch", &GLITCH_PORTS),
        ("xbank", "pg_bank", &BANK_PORTS),
        ("xstart", "pg_start", &START_PORTS),
        ("xring", "pg_ring", &RING_PORTS),
        ("xbuffer", "pg_buffer", &BUFFER_PORTS),
        ("xfilter", "pg_filter", &FILTER_PORTS),
    ];
    for (name, block, ports) in instances {
        let cell = find(block)?;
        if !cell.ports.iter().map(String::as_str).eq(ports.iter().copied()) {
            return Err(Error::Invalid(format!("uwb_pg: {block} has ports {}, not {}", cell.ports.join(" "), ports.join(" "))));
        }
        top.place(name, cell, Transform::default(), ports)?;
    }
    Ok(top)
}

#[cfg(test)]
mod tests {
    use super::*;
    use enamel_grid::tech::by_name;
    use enamel_grid::write::spice;

    fn netlist(cell: Cell) -> String {
        let tech = by_name("ihp-sg13g2").unwrap();
        let text = spice::flat(&Rc::new(cell), tech.as_ref(), "test").unwrap();
        println!("{text}");
        text
    }

    fn lines_with<'a>(text: &'a str, model: &str) -> Vec<&'a str> {
        text.lines().filter(|line| line.starts_with('x') && !line.starts_with("xdum") && line.contains(model)).collect()
    }

    #[test]
    fn buffer_drives_bo_only_while_enabled_and_returns_it_to_mid() {
        let tech = by_name("ihp-sg13g2").unwrap();
        let text = netlist(pg_buffer(tech.as_ref(), &BufferDesign::default()).unwrap());
        assert!(text.contains(".subckt pg_buffer monb start cal bo mid vdd vss\n"));

        // The stacks: input device on bo, enable device on the rail
        for line in ["xoutn_in bo b2 sn vss ", "xoutn_en sn en vss vss ", "xoutp_in bo b2 sp vdd ", "xoutp_en sp enb vdd vdd "] {
            assert!(text.contains(line), "missing {line}");
        }

        // One inverter from monb to the last stage, and no dummy finger on monb or b2
        assert!(text.contains("xi2n_n b2 monb vss vss sg13_lv_nmos w=2u l=0.13u ng=2"));
        assert!(text.contains("xi2p_p b2 monb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2"));
        assert!(!text.contains(" mon "), "the first stage is drawn in pg_ring");
        assert!(!text.lines().any(|line| line.starts_with("xdum") && (line.contains(" monb ") || line.contains(" b2 "))));

        // The switch conducts while the stage is off: NMOS on enb, PMOS on en
        assert!(text.contains("xretn_n bo enb mid vss "));
        assert!(text.contains("xretp_p bo en mid vdd "));

        // enb is the NAND of start and the inverted cal, and en inverts enb
        assert!(text.contains("xcaln_n calb cal vss vss "));
        assert!(text.contains("xcalp_p calb cal vdd vdd "));
        assert!(text.contains("xnandn_s enb start ens vss "));
        assert!(text.contains("xnandn_c ens calb vss vss "));
        assert!(text.contains("xnandp_s enb start vdd vdd "));
        assert!(text.contains("xnandc_c enb calb vdd vdd "));
        assert!(text.contains("xenn_n en enb vss vss "));
        assert!(text.contains("xenp_p en enb vdd vdd "));

        // The divider and decoupling hang on mid
        assert_eq!(lines_with(&text, "rppd").len(), 2);
        assert!(lines_with(&text, "cap_cmim").iter().all(|line| line.contains(" mid vss ")));
    }

    #[test]
    fn buffer_without_decoupling_is_refused() {
        let tech = by_name("ihp-sg13g2").unwrap();
        let design = BufferDesign { decap: (26_000, 0), ..BufferDesign::default() };
        assert!(pg_buffer(tech.as_ref(), &design).is_err());
    }

    #[test]
    fn top_calls_every_block_on_shared_nets() {
        let tech = by_name("ihp-sg13g2").unwrap();
        let block = |name: &str, ports: &[&str]| {
            let mut cell = Cell::new(name);
            for port in ports {
                cell.port(port);
            }
            Rc::new(cell)
        };
        let blocks = [
            block("pg_glitch", &GLITCH_PORTS),
            block("pg_bank", &BANK_PORTS),
            block("pg_start", &START_PORTS),
            block("pg_ring", &RING_PORTS),
            block("pg_buffer", &BUFFER_PORTS),
            block("pg_filter", &FILTER_PORTS),
        ];
        let references: Vec<&Rc<Cell>> = blocks.iter().collect();
        let top = Rc::new(uwb_pg(&references).unwrap());
        let text = spice::hierarchical(&top, tech.as_ref(), "test").unwrap();
        println!("{text}");
        assert!(text.contains(".subckt uwb_pg din d0 d1 vctrl cal out vdd vss\n"));
        assert!(text.contains("xring start vctrl cal mon monb vdd vss pg_ring\n"));
        assert!(text.contains("xbuffer monb start cal bo mid vdd vss pg_buffer\n"));
        assert!(text.contains("xfilter bo out vss pg_filter\n"));
        assert!(text.contains("xstart pulse cal start vdd vss pg_start\n"));

        // A block with other ports than the top expects is refused
        let mut wrong = references.clone();
        let odd = block("pg_filter", &["bo", "out"]);
        wrong[5] = &odd;
        assert!(uwb_pg(&wrong).is_err());
        let swapped = block("pg_filter", &["out", "bo", "vss"]);
        wrong[5] = &swapped;
        assert!(uwb_pg(&wrong).is_err(), "ports in another order are refused");
        assert!(uwb_pg(&references[..5]).is_err(), "a missing block is refused");
    }
}
