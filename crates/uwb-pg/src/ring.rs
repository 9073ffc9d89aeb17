//! Ring oscillator

use enamel_grid::primitives::cap::CapTiler;
use enamel_grid::primitives::mos::MosArray;
use enamel_grid::primitives::res::{Joining, ResTiler};
use enamel_grid::primitives::stack::{Side, Stack};
use enamel_grid::tech::{MosKind, Tech};
use enamel_grid::{Cell, Error, Result};

/// Ports of the ring in the order of its schematic.
pub const PORTS: [&str; 5] = ["start", "vctrl", "mon", "vdd", "vss"];

/// One transistor array: devices as (name, drain, gate, source) and the finger order.
#[derive(Clone, Debug)]
pub struct ArraySpec {
    pub name: &'static str,
    pub kind: MosKind,
    pub finger: i64,
    pub length: i64,
    pub devices: Vec<(&'static str, &'static str, &'static str, &'static str)>,
    pub order: String,
}

/// One rppd resistor of identical units in series.
#[derive(Clone, Debug)]
pub struct ResSpec {
    pub name: &'static str,
    pub a: &'static str,
    pub b: &'static str,
    pub units: usize,
    pub width: i64,
    pub length: i64,
}

/// One cap_cmim unit between a top and a bottom plate net.
#[derive(Clone, Debug)]
pub struct CapSpec {
    pub name: &'static str,
    pub top: &'static str,
    pub bottom: &'static str,
    pub side: i64,
}

#[derive(Clone, Debug)]
pub enum Part {
    Array(ArraySpec),
    Resistor(ResSpec),
    Capacitor(CapSpec),
}

/// The ring as its parts, each stack listed bottom to top.
#[derive(Clone, Debug)]
pub struct RingDesign {
    pub parts: Vec<(Side, Part)>,
}

fn repeat(letters: &str, times: usize) -> String {
    letters.repeat(times)
}

type Terminals = (&'static str, &'static str, &'static str, &'static str);

fn array(name: &'static str, kind: MosKind, finger: i64, length: i64, devices: Vec<Terminals>, order: String) -> Part {
    Part::Array(ArraySpec { name, kind, finger, length, devices, order })
}

fn feedback(name: &'static str, a: &'static str, b: &'static str, units: usize) -> Part {
    Part::Resistor(ResSpec { name, a, b, units, width: 500, length: 2000 })
}

impl Default for RingDesign {
    /// The ring chosen by the study: stages 1 and 2 on a rail `vv` fed through
    /// a PMOS header on `vctrl`, rppd feedback across every stage, gated off by
    /// `vctrl` in the starved stages and blocked by a MIM capacitor in stages 2
    /// and 3 while the ring is stopped.
    fn default() -> Self {
        use MosKind::{N, P};
        let feedback_units = 2;
        let left = vec![
            // Starved rail
            array("mheader_a", P, 4000, 130, vec![("header_a", "vv", "vctrl", "vdd")], repeat("A", 50)),
            array("mheader_b", P, 4000, 130, vec![("header_b", "vv", "vctrl", "vdd")], repeat("A", 50)),
            array("mdecap_a", N, 2000, 2000, vec![("decap_a", "vss", "vv", "vss")], repeat("A", 10)),

            // Stage 3, then stage 1 (a NAND of mon and start) with its feedback
            feedback("rf3", "mon", "r3c", feedback_units),
            array("mp3", P, 2000, 130, vec![("p3", "mon", "n2", "vdd")], repeat("A", 14)),
            array("mn3", N, 2000, 130, vec![("n3", "mon", "n2", "vss")], repeat("A", 10)),
            // Keep the n1 fingers together, so that the n1 track is short
            array(
                "mn1",
                N,
                2000,
                130,
                vec![("n1", "n1", "mon", "s1"), ("start", "s1", "start", "vss")],
                format!("{}{}{}", repeat("B", 9), repeat("A", 10), repeat("B", 11)),
            ),
            array("mp1", P, 2000, 130, vec![("p1", "n1", "mon", "vv")], repeat("A", 14)),
            array("mg1", P, 1000, 130, vec![("g1", "mon", "vctrl", "r1g")], repeat("A", 2)),
            feedback("rf1", "n1", "r1g", feedback_units),
        ];
        let right = vec![
            // Starved rail
            array("mheader_c", P, 4000, 130, vec![("header_c", "vv", "vctrl", "vdd")], repeat("A", 50)),
            array("mdecap_b", N, 2000, 2000, vec![("decap_b", "vss", "vv", "vss")], repeat("A", 10)),
            array("mbleed", P, 1500, 130, vec![("bleed", "vv", "vss", "vdd")], repeat("A", 2)),
            array("mshunt", N, 500, 1000, vec![("shunt", "vv", "vctrl", "sh")], repeat("A", 1)),
            array("mshuntstart", N, 500, 130, vec![("shuntstart", "sh", "start", "vss")], repeat("A", 2)),

            // Stage 2 with its feedback, and the capacitors of stages 2 and 3
            Part::Capacitor(CapSpec { name: "cf3", top: "r3c", bottom: "n2", side: 8000 }),
            array("mp2", P, 2000, 130, vec![("p2", "n2", "n1", "vv")], repeat("A", 14)),
            array("mn2", N, 2000, 130, vec![("n2", "n2", "n1", "vss")], repeat("A", 10)),
            feedback("rf2", "n2", "r2g", feedback_units),
            array("mg2", P, 1000, 130, vec![("g2", "r2g", "vctrl", "r2c")], repeat("A", 2)),
            Part::Capacitor(CapSpec { name: "cf2", top: "r2c", bottom: "n1", side: 8000 }),

            // Reset while stopped
            array("mreset", P, 500, 130, vec![("reset", "n1", "start", "vdd")], repeat("A", 2)),
        ];
        let parts = left
            .into_iter()
            .map(|part| (Side::Left, part))
            .chain(right.into_iter().map(|part| (Side::Right, part)))
            .collect();
        Self { parts }
    }
}

pub fn pg_ring(tech: &dyn Tech, design: &RingDesign) -> Result<Cell> {
    let mut stack = Stack::new("pg_ring");
    let mut nets: Vec<String> = Vec::new();
    let mut note = |net: &str| {
        if !nets.iter().any(|n| n == net) {
            nets.push(net.to_string());
        }
    };

    // Stack the parts
    for (side, part) in &design.parts {
        match part {
            Part::Array(spec) => {
                let mut array = MosArray::new(spec.name, spec.kind)
                    .order(&spec.order)
                    .finger_width(spec.finger)
                    .length(spec.length);
                for &(name, drain, gate, source) in &spec.devices {
                    array = array.device(name, drain, gate, source);
                }
                let (cell, ports) = array.build(tech)?;
                let ports = ports.all();
                ports.iter().for_each(|(net, _)| note(net));
                stack.item(&format!("i{}", spec.name), cell, ports, *side);
            }
            Part::Resistor(spec) => {
                let tiler = ResTiler::new(spec.name, spec.a, spec.b)
                    .unit(spec.width, spec.length)
                    .units(spec.units, Joining::Series);
                let (cell, ports) = tiler.build(tech)?;
                let mut list = vec![(spec.a.to_string(), ports.a), (spec.b.to_string(), ports.b)];
                list.extend(ports.rail.map(|r| ("vss".to_string(), r)));
                list.iter().for_each(|(net, _)| note(net));
                stack.item(&format!("i{}", spec.name), cell, list, *side);
            }
            Part::Capacitor(spec) => {
                let tiler = CapTiler::new(spec.name)
                    .side(spec.side)
                    .bank(spec.name, spec.top, spec.bottom)
                    .order("A")
                    .dummies(false);
                let (cell, ports) = tiler.build(tech)?;
                let ports = ports.all();
                ports.iter().for_each(|(net, _)| note(net));
                stack.item(&format!("i{}", spec.name), cell, ports, *side);
            }
        }
    }

    // Put the supplies outside and every other net in the channel
    // The starved rail carries the pull-up current of stages 1 and 2, so it
    // is run like a supply
    let supplies = [("vss", 3000), ("vdd", 3000), ("vv", 2500)];
    for (supply, width) in supplies {
        stack.supply(supply, width, PORTS.contains(&supply));
    }
    for net in nets.iter().filter(|n| !supplies.iter().any(|(s, _)| s == n)) {
        // Widen the ring nodes' columns, whose resistance costs more than their capacitance
        let width = if ["n1", "n2", "mon"].contains(&net.as_str()) { 800 } else { 300 };
        stack.signal(net, width, PORTS.contains(&net.as_str()));
    }
    stack.column_space = 400;
    let mut cell = stack.build(tech)?;
    order_ports(&mut cell, &PORTS)?;
    Ok(cell)
}

fn order_ports(cell: &mut Cell, ports: &[&str]) -> Result<()> {
    for port in ports {
        if !cell.ports.iter().any(|p| p == port) {
            return Err(Error::Invalid(format!("{} has no pin {port}", cell.name)));
        }
    }
    if cell.ports.len() != ports.len() {
        return Err(Error::Invalid(format!("{} has pins {:?}, not {:?}", cell.name, cell.ports, ports)));
    }
    cell.ports = ports.iter().map(|p| p.to_string()).collect();
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;
    use enamel_grid::tech::by_name;
    use enamel_grid::write::spice;
    use std::rc::Rc;

    #[test]
    fn ring_has_its_ports_and_the_studied_sizes() {
        let tech = by_name("ihp-sg13g2").unwrap();
        let cell = Rc::new(pg_ring(tech.as_ref(), &RingDesign::default()).unwrap());
        assert_eq!(cell.ports, PORTS);
        let text = spice::flat(&cell, tech.as_ref(), "test").unwrap();
        println!("{text}");
        for line in [
            "ximp1_p1 n1 mon vv vdd sg13_lv_pmos w=28u l=0.13u ng=14",
            "ximn1_n1 n1 mon s1 vss sg13_lv_nmos w=20u l=0.13u ng=10",
            "ximn1_start s1 start vss vss sg13_lv_nmos w=40u l=0.13u ng=20",
            "xicf2_c_cf2_0 r2c n1 cap_cmim w=8u l=8u",
        ] {
            assert!(text.contains(line), "missing: {line}");
        }
        assert_eq!(text.matches(" rppd ").count(), 12, "six feedback units and six dummies");
        assert!(!text.contains(" m="));
    }
}
