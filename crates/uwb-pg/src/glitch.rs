//! Glitch generator, its capacitor bank and the start logic

use enamel_grid::cell::Direction::{Inout, Input, Output};
use enamel_grid::cell::Layer;
use enamel_grid::primitives::cap::CapTiler;
use enamel_grid::primitives::floorplan::Piece;
use enamel_grid::tech::MosKind::{N, P};
use enamel_grid::tech::Tech;
use enamel_grid::{Cell, Result};

use crate::rows::{array, column, Array, Column, Part, Rows};

pub const GLITCH_PORTS: [&str; 9] = ["din", "d0", "d1", "x", "b0", "b1", "pulse", "vdd", "vss"];
pub const BANK_PORTS: [&str; 4] = ["x", "b0", "b1", "vss"];
pub const START_PORTS: [&str; 5] = ["pulse", "cal", "start", "vdd", "vss"];

/// Sizes of the glitch generator, the bank and the start logic, in nanometres.
#[derive(Clone, Debug)]
pub struct GlitchDesign {
    /// NMOS and PMOS finger widths of the first delay inverter, which charges the bank's node.
    pub first: (i64, i64),
    pub second: (i64, i64),
    pub third: (i64, i64),
    /// Gate length of the third inverter, which sets most of the code-0 width.
    pub third_length: i64,
    /// NMOS and PMOS finger widths of the NOR that forms the pulse.
    pub nor: (i64, i64),
    /// Finger width of every latch device.
    pub latch: i64,
    /// Side of one square MIM unit of the bank.
    pub unit_side: i64,
    /// Finger width and fingers of each unit's switch.
    pub switch: (i64, usize),
    /// Units of each bit of the bank, bit 0 first.
    pub units: [usize; 2],
    /// NMOS and PMOS finger widths of the start NOR, two fingers a device.
    pub start_nor: (i64, i64),
    /// NMOS and PMOS finger widths of the start driver, four fingers each.
    pub driver: (i64, i64),
}

impl Default for GlitchDesign {
    fn default() -> Self {
        Self {
            first: (500, 1000),
            second: (1000, 2000),
            third: (1000, 2000),
            third_length: 130,
            nor: (1000, 2000),
            latch: 500,
            unit_side: 6500,
            switch: (1000, 2),
            units: [1, 2],
            start_nor: (1000, 2000),
            driver: (1000, 2000),
        }
    }
}

fn inverter(name: &str, output: &str, input: &str, (wn, wp): (i64, i64)) -> (Array, Array) {
    (
        array(&format!("{name}p"), P, wp, &[("p", output, input, "vdd")], "A"),
        array(&format!("{name}n"), N, wn, &[("n", output, input, "vss")], "A"),
    )
}

/// Latch `d` onto `q` while `din` is high: a transmission gate into `m`, an inverter to `mb`
/// and a clocked inverter back into `m` while `din` is low.
fn latch_columns(design: &GlitchDesign, prefix: &str, d: &str) -> Vec<Column> {
    let w = design.latch;
    let (m, mb) = (format!("{prefix}m"), format!("{prefix}mb"));
    let (fa, fb) = (format!("{prefix}fa"), format!("{prefix}fb"));
    let gate_p = array(&format!("{prefix}tp"), P, w, &[("tp", &m, "dinb", d)], "A");
    let gate_n = array(&format!("{prefix}tn"), N, w, &[("tn", &m, "din", d)], "A");
    let hold_p = array(&format!("{prefix}hp"), P, w, &[("hp1", &fa, &mb, "vdd"), ("hp2", &m, "din", &fa)], "AB").inner_gate("din");
    let hold_n = array(&format!("{prefix}hn"), N, w, &[("hn1", &fb, &mb, "vss"), ("hn2", &m, "dinb", &fb)], "AB").inner_gate("dinb");
    vec![column(Some(&gate_p), Some(&gate_n)), column(Some(&hold_p), Some(&hold_n))]
}

pub fn pg_glitch(tech: &dyn Tech, design: &GlitchDesign) -> Result<Cell> {
    let mut columns = Vec::new();

    // Invert din twice over: the latches' clock, and the first inverter of the delay
    let clock_p = array("ckp", P, design.first.1, &[("ck", "dinb", "din", "vdd"), ("d1", "x", "din", "vdd")], "AB");
    let clock_n = array("ckn", N, design.first.0, &[("ck", "dinb", "din", "vss"), ("d1", "x", "din", "vss")], "AB");
    columns.push(column(Some(&clock_p), Some(&clock_n)));

    // Delay the inverted din through two more inverters, the last one long
    let (p, n) = inverter("d2", "y", "x", design.second);
    columns.push(column(Some(&p), Some(&n)));
    let (p, n) = inverter("d3", "z", "y", design.third);
    columns.push(column(Some(&p.length(design.third_length)), Some(&n.length(design.third_length))));

    // Form the pulse as the NOR of din and the delayed copy
    let nor_p = array("norp", P, design.nor.1, &[("a", "nm", "din", "vdd"), ("b", "pulse", "z", "nm")], "AB").inner_gate("z");
    let nor_n = array("norn", N, design.nor.0, &[("a", "pulse", "din", "vss"), ("b", "pulse", "z", "vss")], "AB").inner_gate("z");
    columns.push(column(Some(&nor_p), Some(&nor_n)));

    // Latch both code bits, sharing the arrays of their inverters
    columns.extend(latch_columns(design, "l0", "d0"));
    let w = design.latch;
    let keep_p = array("mbp", P, w, &[("a", "l0mb", "l0m", "vdd"), ("b", "l1mb", "l1m", "vdd")], "AB");
    let keep_n = array("mbn", N, w, &[("a", "l0mb", "l0m", "vss"), ("b", "l1mb", "l1m", "vss")], "AB");
    columns.push(column(Some(&keep_p), Some(&keep_n)));
    columns.extend(latch_columns(design, "l1", "d1"));
    let out_p = array("bp", P, w, &[("a", "b0", "l0mb", "vdd"), ("b", "b1", "l1mb", "vdd")], "AB");
    let out_n = array("bn", N, w, &[("a", "b0", "l0mb", "vss"), ("b", "b1", "l1mb", "vss")], "AB");
    columns.push(column(Some(&out_p), Some(&out_n)));

    let ports = vec![
        ("din".to_string(), Input),
        ("d0".to_string(), Input),
        ("d1".to_string(), Input),
        ("x".to_string(), Inout),
        ("b0".to_string(), Output),
        ("b1".to_string(), Output),
        ("pulse".to_string(), Output),
        ("vdd".to_string(), Inout),
        ("vss".to_string(), Inout),
    ];
    Rows { name: "pg_glitch".to_string(), columns, upper_rail: Some("vdd".into()), lower_rail: Some("vss".into()), ports }.build(tech)
}

/// The unit order of the bank, bit 1's units either side of bit 0's.
fn bank_order(units: [usize; 2]) -> Result<String> {
    if units != [1, 2] {
        return Err(enamel_grid::Error::Invalid(format!("pg_bank: units {units:?} have no common-centroid order here; expected [1, 2]")));
    }
    Ok("BAC".to_string())
}

pub fn pg_bank(tech: &dyn Tech, design: &GlitchDesign) -> Result<Cell> {
    let order = bank_order(design.units)?;

    // Switch each unit's top plate onto x, so that an off unit's floating plate hangs off
    // an open switch and neither loads x nor gets pushed below ground
    let tiler = CapTiler::new("bank")
        .side(design.unit_side)
        .bank("u0", "t0", "vss")
        .bank("u1a", "t1a", "vss")
        .bank("u1b", "t1b", "vss")
        .grid(order.len(), 1)
        .order(&order);
    let (cell, ports) = tiler.build(tech)?;
    let caps = Piece::new("bank", cell, ports.all(), Layer::Metal(2));

    // Give every unit its own switch, its fingers in pairs about the unit's plate
    let (width, fingers) = design.switch;
    let switch_order: String = ["B", "A", "C"].iter().map(|device| device.repeat(fingers)).collect();
    let switches = array("sw", N, width, &[("s0", "t0", "b0", "x"), ("s1a", "t1a", "b1", "x"), ("s1b", "t1b", "b1", "x")], &switch_order)
        .inner_gate("b1")
        .piece(tech)?;

    let columns = vec![Column {
        upper: Some(Part::Piece { piece: caps, tie: None }),
        lower: Some(Part::Piece { piece: switches, tie: Some("vss".to_string()) }),
    }];
    let ports = vec![("x".to_string(), Inout), ("b0".to_string(), Input), ("b1".to_string(), Input), ("vss".to_string(), Inout)];
    Rows { name: "pg_bank".to_string(), columns, upper_rail: None, lower_rail: None, ports }.build(tech)
}

pub fn pg_start(tech: &dyn Tech, design: &GlitchDesign) -> Result<Cell> {
    let (wn, wp) = design.start_nor;
    let nor_p = array("orp", P, wp, &[("a", "nm", "pulse", "vdd"), ("b", "sn", "cal", "nm")], "ABBA").inner_gate("pulse");
    let nor_n = array("orn", N, wn, &[("a", "sn", "pulse", "vss"), ("b", "sn", "cal", "vss")], "ABBA").inner_gate("pulse");
    let (wn, wp) = design.driver;
    let driver_p = array("drvp", P, wp, &[("p", "start", "sn", "vdd")], "AAAA");
    let driver_n = array("drvn", N, wn, &[("n", "start", "sn", "vss")], "AAAA");
    let columns = vec![column(Some(&nor_p), Some(&nor_n)), column(Some(&driver_p), Some(&driver_n))];
    let ports = vec![
        ("pulse".to_string(), Input),
        ("cal".to_string(), Input),
        ("start".to_string(), Output),
        ("vdd".to_string(), Inout),
        ("vss".to_string(), Inout),
    ];
    Rows { name: "pg_start".to_string(), columns, upper_rail: Some("vdd".into()), lower_rail: Some("vss".into()), ports }.build(tech)
}

#[cfg(test)]
mod tests {
    use super::*;
    use enamel_grid::tech::by_name;
    use enamel_grid::write::spice;
    use enamel_grid::Error;
    use std::rc::Rc;

    fn netlist(cell: Cell) -> String {
        let tech = by_name("ihp-sg13g2").unwrap();
        spice::flat(&Rc::new(cell), tech.as_ref(), "test").unwrap()
    }

    fn devices(text: &str) -> Vec<&str> {
        text.lines().filter(|l| l.starts_with('x') && !l.starts_with("xdum")).collect()
    }

    #[test]
    fn delay_path_has_three_inversions() {
        let tech = by_name("ihp-sg13g2").unwrap();
        let cell = pg_glitch(tech.as_ref(), &GlitchDesign::default()).unwrap();
        assert_eq!(cell.ports, GLITCH_PORTS);
        let text = netlist(cell);
        let lines = devices(&text);
        for line in [
            "xckn_d1 x din vss vss sg13_lv_nmos",
            "xd2n_n y x vss vss sg13_lv_nmos",
            "xd3n_n z y vss vss sg13_lv_nmos",
            "xnorn_a pulse din vss vss sg13_lv_nmos",
            "xnorn_b pulse z vss vss sg13_lv_nmos",
        ] {
            assert!(lines.iter().any(|l| l.starts_with(line)), "missing: {line}");
        }

        // Follow the delayed path from din to the NOR and count its inverters
        let mut node = "din".to_string();
        let mut inversions = 0;
        while node != "z" {
            let next = lines
                .iter()
                .map(|l| l.split_whitespace().collect::<Vec<_>>())
                .find(|w| w[2] == node && w[5] == "sg13_lv_nmos" && w[3] == "vss" && ["x", "y", "z"].contains(&w[1]))
                .map(|w| w[1].to_string())
                .expect("the delay path is broken");
            node = next;
            inversions += 1;
        }
        assert_eq!(inversions, 3);
    }

    #[test]
    fn latches_open_while_din_is_high() {
        let tech = by_name("ihp-sg13g2").unwrap();
        let text = netlist(pg_glitch(tech.as_ref(), &GlitchDesign::default()).unwrap());
        for line in [
            "xl0tn_tn l0m din d0 vss sg13_lv_nmos",
            "xl0tp_tp l0m dinb d0 vdd sg13_lv_pmos",
            "xl0hn_hn2 l0m dinb l0fb vss sg13_lv_nmos",
            "xl0hp_hp2 l0m din l0fa vdd sg13_lv_pmos",
            "xbn_a b0 l0mb vss vss sg13_lv_nmos",
            "xl1tn_tn l1m din d1 vss sg13_lv_nmos",
            "xbn_b b1 l1mb vss vss sg13_lv_nmos",
        ] {
            assert!(text.contains(line), "missing: {line}");
        }
    }

    #[test]
    fn bank_switches_each_top_plate_onto_x() {
        let tech = by_name("ihp-sg13g2").unwrap();
        let cell = pg_bank(tech.as_ref(), &GlitchDesign::default()).unwrap();
        assert_eq!(cell.ports, BANK_PORTS);
        let text = netlist(cell);
        for line in [
            "xsw_s0 t0 b0 x vss sg13_lv_nmos w=2u l=0.13u ng=2",
            "xsw_s1a t1a b1 x vss sg13_lv_nmos w=2u l=0.13u ng=2",
            "xsw_s1b t1b b1 x vss sg13_lv_nmos w=2u l=0.13u ng=2",
            "xbank_c_u0_0 t0 vss cap_cmim w=6.5u l=6.5u",
            "xbank_c_u1a_0 t1a vss cap_cmim w=6.5u l=6.5u",
            "xbank_c_u1b_0 t1b vss cap_cmim w=6.5u l=6.5u",
        ] {
            assert!(text.contains(line), "missing: {line}");
        }
        assert_eq!(text.matches(" cap_cmim ").count(), 15, "three units in a ring of twelve dummies");
        assert!(!text.contains(" m="));
    }

    #[test]
    fn start_is_the_or_of_pulse_and_cal() {
        let tech = by_name("ihp-sg13g2").unwrap();
        let cell = pg_start(tech.as_ref(), &GlitchDesign::default()).unwrap();
        assert_eq!(cell.ports, START_PORTS);
        let text = netlist(cell);
        for line in [
            "xorn_a sn pulse vss vss sg13_lv_nmos w=2u l=0.13u ng=2",
            "xorn_b sn cal vss vss sg13_lv_nmos w=2u l=0.13u ng=2",
            "xorp_a nm pulse vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2",
            "xorp_b sn cal nm vdd sg13_lv_pmos w=4u l=0.13u ng=2",
            "xdrvn_n start sn vss vss sg13_lv_nmos w=4u l=0.13u ng=4",
            "xdrvp_p start sn vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4",
        ] {
            assert!(text.contains(line), "missing: {line}");
        }
    }

    #[test]
    fn bank_of_other_weights_is_refused() {
        let tech = by_name("ihp-sg13g2").unwrap();
        let design = GlitchDesign { units: [1, 3], ..GlitchDesign::default() };
        assert!(matches!(pg_bank(tech.as_ref(), &design), Err(Error::Invalid(ref text)) if text.contains("common-centroid")));
    }

    #[test]
    fn switch_of_odd_fingers_is_refused() {
        let tech = by_name("ihp-sg13g2").unwrap();
        let design = GlitchDesign { switch: (1000, 3), ..GlitchDesign::default() };
        assert!(matches!(pg_bank(tech.as_ref(), &design), Err(Error::Invalid(ref text)) if text.contains("share diffusion")));
    }

    #[test]
    fn cells_report_their_areas() {
        let tech = by_name("ihp-sg13g2").unwrap();
        let design = GlitchDesign::default();
        for cell in [pg_glitch(tech.as_ref(), &design).unwrap(), pg_bank(tech.as_ref(), &design).unwrap(), pg_start(tech.as_ref(), &design).unwrap()] {
            let bbox = cell.bbox().unwrap();
            println!("{} is {bbox}, {:.1} um2", cell.name, bbox.area() as f64 / 1e6);
            assert!(bbox.area() > 0);
        }
    }
}
