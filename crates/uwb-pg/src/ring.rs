//! Ring oscillator

use enamel_grid::cell::{Direction, Layer};
use enamel_grid::geom::{Orientation, Point, Rect};
use enamel_grid::primitives::cap::CapTiler;
use enamel_grid::primitives::floorplan::{Along, Floorplan, PartPin, Piece};
use enamel_grid::primitives::mos::MosArray;
use enamel_grid::primitives::res::{Joining, ResTiler};
use enamel_grid::tech::{MosKind, Tech};
use enamel_grid::{Cell, Error, Result};

use crate::rows::order_ports;

/// Ports of the ring in the order of its schematic.
pub const PORTS: [&str; 7] = ["start", "vctrl", "cal", "mon", "monb", "vdd", "vss"];

/// Finger width in nanometres and finger count of one array.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Fingers {
    pub width: i64,
    pub count: usize,
}

const fn fingers(width: i64, count: usize) -> Fingers {
    Fingers { width, count }
}

/// The ring's sizes. Stage 1 is a NAND of `mon` and `start`, and stages 1 and 2
/// draw their pull-up current from the rail `vv`, which a PMOS header feeds
/// from `vdd` with its gate on `vctrl`.
#[derive(Clone, Debug)]
pub struct RingDesign {
    pub pmos: Fingers,
    pub nmos: Fingers,
    /// Start switch of stage 1, on the stage's NMOS finger width.
    pub start_fingers: usize,
    pub reset: Fingers,
    /// PMOS switch in the stage-2 feedback, gate on `vctrl`. The stage-1 switch is one
    /// finger of stage 3's PMOS width at each end of that array.
    pub switch: Fingers,
    pub header: Fingers,
    pub bleed: Fingers,
    /// NMOS gate capacitor on `vv`, or None. A burst starts with `vv` at VDD, and a large
    /// capacitor holds it there for the first periods, so the burst outruns the cal-mode trim.
    pub decap: Option<Fingers>,
    pub decap_length: i64,
    pub shunt: Fingers,
    pub shunt_length: i64,
    pub shunt_start: Fingers,
    /// Width and length of one rppd feedback unit in nanometres.
    pub feedback_unit: (i64, i64),
    /// Feedback units in series in stages 1, 2 and 3.
    pub feedback_units: [usize; 3],
    /// Side of the series MIM capacitors of stages 2 and 3.
    pub cap_side: i64,
    /// The output buffer's first stage on mon, NMOS then PMOS, drawn here so that the
    /// ring's extraction carries its real load.
    pub first: (Fingers, Fingers),
    /// The first stage's PMOS header and the NMOS that holds monb low, both on cal.
    pub first_off: (Fingers, Fingers),
}

impl Default for RingDesign {
    fn default() -> Self {
        Self {
            pmos: fingers(3000, 14),
            nmos: fingers(3000, 10),
            start_fingers: 28,
            reset: fingers(500, 2),
            switch: fingers(1000, 2),
            header: fingers(10000, 60),
            bleed: fingers(2250, 2),
            decap: Some(fingers(5400, 3)),
            decap_length: 2000,
            shunt: fingers(500, 1),
            shunt_length: 1000,
            shunt_start: fingers(500, 2),
            feedback_unit: (500, 2000),
            feedback_units: [2, 2, 2],
            cap_side: 8000,
            first: (fingers(1200, 2), fingers(3000, 2)),
            first_off: (fingers(5000, 4), fingers(300, 2)),
        }
    }
}

const M2: Layer = Layer::Metal(2);
const M3: Layer = Layer::Metal(3);
const M4: Layer = Layer::Metal(4);
const M5: Layer = Layer::Metal(5);

/// Wire widths: ring nodes and local straps, supply drops and rails.
const STRAP: i64 = 400;
const DROP: i64 = 1000;
const RAIL: i64 = 2000;
const TOP_RAIL: i64 = 1000;
const VV_RAIL: i64 = 2000;
/// The vss rail carries the pull-down current of every stage, so it is wider than the others.
const VSS_RAIL: i64 = 2500;
const STAGE_RING_CLEARANCE: i64 = 400;
const STAGE_TRACK: i64 = 700;
/// Width of the ring nodes' straps, wide enough for two vias side by side.
const NODE: i64 = 800;
const RING_NODES: [&str; 3] = ["n1", "n2", "mon"];
const NODE_CLEARANCE: i64 = 500;
/// Space between neighbouring supply straps of one track.
const DROP_SPACE: i64 = 1000;
/// Width of mon's return to the stage-1 gate, the longest ring node.
const MON_RETURN: i64 = 1200;

type Terminals<'a> = (&'a str, &'a str, &'a str, &'a str);

fn mos(
    tech: &dyn Tech,
    name: &str,
    kind: MosKind,
    size: Fingers,
    length: Option<i64>,
    devices: &[Terminals],
    order: &str,
    top_gate: Option<&str>,
) -> Result<Piece> {
    let mut array = MosArray::new(name, kind).finger_width(size.width).order(order);
    if let Some(length) = length {
        array = array.length(length);
    }
    if let Some(net) = top_gate {
        array = array.top_gate(net);
        for device in devices.iter().filter(|d| d.2 != net) {
            array = array.land_left(device.2);
        }
    }

    // Keep a stage's output track and gates apart, because they couple with the stage's gain
    if ["mn1", "mn2", "mn3", "mp1", "mp2", "mp3"].contains(&name) {
        let mut tracks: Vec<&str> = vec![devices[0].1];
        for device in devices {
            for net in [device.1, device.3] {
                if !tracks.contains(&net) {
                    tracks.push(net);
                }
            }
        }
        array = array.tracks(&tracks).ring_clearance(STAGE_RING_CLEARANCE).track_width(STAGE_TRACK).gate_vias(4);
    }
    for &(device, drain, gate, source) in devices {
        array = array.device(device, drain, gate, source);
    }
    let (cell, ports) = array.build(tech)?;
    let piece = Piece::new(name, cell, ports.all(), M2);
    Ok(match kind {
        MosKind::N => piece,
        MosKind::P => piece.turned(Orientation::MX),
    })
}

fn all(letter: char, count: usize) -> String {
    std::iter::repeat_n(letter, count).collect()
}

/// Split the start fingers into two odd groups, so that the stage's own
/// fingers between them begin and end on the shared node.
fn start_split(design: &RingDesign) -> Result<(usize, usize)> {
    let total = design.start_fingers;
    if total < 2 || total % 2 == 1 || design.nmos.count % 2 == 1 {
        return Err(Error::Invalid(format!(
            "pg_ring: the start switch ({total}) and the stage NMOS ({}) need even finger counts",
            design.nmos.count
        )));
    }
    let left = if (total / 2) % 2 == 1 { total / 2 } else { total / 2 - 1 };
    Ok((left, total - left))
}

/// Where a part's pin lands once placed.
fn pin(plan: &Floorplan, part: &str, net: &str) -> Result<PartPin> {
    plan.pin_on(part, net, M2)
}

/// The x of a part's pin centre, snapped down to the grid.
fn centre_x(rect: &Rect, grid: i64) -> i64 {
    rect.centre().x.div_euclid(grid) * grid
}

pub fn pg_ring(tech: &dyn Tech, design: &RingDesign) -> Result<Cell> {
    use MosKind::{N, P};
    let grid = tech.grid();
    let snap = |v: i64| v.div_euclid(grid) * grid;
    let mut plan = Floorplan::new("pg_ring", tech);

    // Build the stage arrays
    let (left_start, right_start) = start_split(design)?;
    let mn1_order = format!("{}{}{}", all('B', left_start), all('A', design.nmos.count), all('B', right_start));
    let mn1 = mos(tech, "mn1", N, design.nmos, None, &[("n1", "n1", "mon", "s1"), ("start", "s1", "start", "vss")], &mn1_order, Some("mon"))?;
    let mn2 = mos(tech, "mn2", N, design.nmos, None, &[("n2", "n2", "n1", "vss")], &all('A', design.nmos.count), None)?;
    let mn3 = mos(tech, "mn3", N, design.nmos, None, &[("n3", "mon", "n2", "vss")], &all('A', design.nmos.count), None)?;
    let mp1 = mos(tech, "mp1", P, design.pmos, None, &[("p1", "n1", "mon", "vv")], &all('A', design.pmos.count), None)?;
    let mp2 = mos(tech, "mp2", P, design.pmos, None, &[("p2", "n2", "n1", "vv")], &all('A', design.pmos.count), None)?;
    // Draw the stage-1 feedback switch as one finger at each end of stage 3's PMOS, on mon's outer drains
    let mp3_order = format!("B{}B", all('A', design.pmos.count));
    let mp3 = mos(tech, "mp3", P, design.pmos, None, &[("p3", "mon", "n2", "vdd"), ("g1", "mon", "vctrl", "r1g")], &mp3_order, Some("n2"))?;
    let mreset = mos(tech, "mreset", P, design.reset, None, &[("reset", "n1", "start", "vdd")], &all('A', design.reset.count), None)?;
    let mreset = mreset.turned(Orientation::R0);
    let mg2 = mos(tech, "mg2", P, design.switch, None, &[("g2", "r2c", "vctrl", "r2g")], &all('A', design.switch.count), None)?;

    // Build the buffer's first stage. In cal mode its pull-up is cut and monb held low, because
    // a toggling stage behind it couples through the off output stage onto bo
    let (first_n, first_p) = design.first;
    let (first_header, first_hold) = design.first_off;
    let i1n = mos(tech, "i1n", N, first_n, None, &[("n", "monb", "mon", "vss")], &all('A', first_n.count), None)?;
    let i1p = mos(tech, "i1p", P, first_p, None, &[("p", "monb", "mon", "vh")], &all('A', first_p.count), None)?;
    let i1h = mos(tech, "i1h", P, first_header, None, &[("h", "vh", "cal", "vdd")], &all('A', first_header.count), None)?;
    let i1c = mos(tech, "i1c", N, first_hold, None, &[("c", "monb", "cal", "vss")], &all('A', first_hold.count), None)?;

    // Build the rail's parts
    let header = MosArray::new("mheader", P)
        .finger_width(design.header.width)
        .order(&all('A', design.header.count))
        .device("header", "vv", "vctrl", "vdd")
        .land_left("vctrl")
        .build(tech)
        .map(|(cell, ports)| Piece::new("mheader", cell, ports.all(), M2))?;
    let bleed = mos(tech, "mbleed", P, design.bleed, None, &[("bleed", "vdd", "vss", "vv")], &all('A', design.bleed.count), None)?
        .turned(Orientation::R0);
    // Mirror the decoupling so that its tie to the upper vss rail rises at its right end, clear of
    // the vv straps of stage 2 below its left end
    let decap = match design.decap {
        Some(size) => Some(
            MosArray::new("mdecap", N)
                .finger_width(size.width)
                .length(design.decap_length)
                .order(&all('A', size.count))
                .device("decap", "vss", "vv", "vss")
                .build(tech)
                .map(|(cell, ports)| Piece::new("mdecap", cell, ports.all(), M2).turned(Orientation::MY))?,
        ),
        None => None,
    };
    let shunt = mos(tech, "mshunt", N, design.shunt, Some(design.shunt_length), &[("shunt", "vv", "vctrl", "sh")], &all('A', design.shunt.count), None)?;
    let shunt_start = mos(tech, "mshuntstart", N, design.shunt_start, None, &[("shuntstart", "vss", "start", "sh")], &all('A', design.shunt_start.count), None)?;

    // Build the feedback resistors and capacitors
    let (unit_width, unit_length) = design.feedback_unit;
    let mut resistors = Vec::new();
    for (index, (name, a, b)) in [("rf1", "n1", "r1g"), ("rf2", "n2", "r2g"), ("rf3", "mon", "r3c")].into_iter().enumerate() {
        let tiler = ResTiler::new(name, a, b).unit(unit_width, unit_length).units(design.feedback_units[index], Joining::Series);
        let (cell, ports) = tiler.build(tech)?;
        let pins: Vec<(String, Rect)> = ports.rail.map(|rail| ("vss".to_string(), rail)).into_iter().collect();
        // Turn the resistor so that its ring-node end faces the stage above, whatever its unit count
        let piece = Piece::new(name, cell, pins, M2).turned(Orientation::MY);
        let (a_pin, b_pin) = (piece.pin_at(a, M2, Point::new(0, 0))?, piece.pin_at(b, M2, Point::new(0, 0))?);
        let turn = if a_pin.y1 >= b_pin.y1 { Orientation::MY } else { Orientation::R180 };
        resistors.push(piece.turned(turn));
    }
    let mut capacitors = Vec::new();
    for (name, top, bottom) in [("cf2", "n1", "r2c"), ("cf3", "n2", "r3c")] {
        let tiler = CapTiler::new(name).side(design.cap_side).bank(name, top, bottom).order("A").dummies(false);
        let (cell, ports) = tiler.build_plates(tech)?;
        let pins = vec![(bottom.to_string(), Layer::Metal(5), ports.bottom), (top.to_string(), Layer::TopMetal1, ports.top)];
        let orientation = if name == "cf3" { Orientation::MY } else { Orientation::R0 };
        capacitors.push(Piece { name: name.to_string(), cell, pins, orientation });
    }

    // Stack the rows: resistors, NMOS, PMOS, then the header and the rail's parts
    let stage_space = 1000;
    let row_gap = 1200;
    let resistor_height = resistors.iter().map(|r| r.size().map(|s| s.1)).collect::<Result<Vec<_>>>()?.into_iter().max().unwrap();
    let n_y = resistor_height + 600;
    let n_height = [&mn1, &mn2, &mn3].iter().map(|p| p.size().map(|s| s.1)).collect::<Result<Vec<_>>>()?.into_iter().max().unwrap();
    let p_y = n_y + n_height + row_gap;

    // Run vss over the top of the NMOS row, where the source tracks lie
    let vss_y = n_y + n_height - 300 - VSS_RAIL;
    let (reset_width, _) = mreset.size()?;

    // Put the rail shunt and its start switch at the left of the NMOS row, the stage-2 feedback switch above them
    let shunt_rect = plan.place(shunt, Point::new(0, n_y))?;
    let shunt_start_rect = plan.place(shunt_start, Point::new(shunt_rect.x1 + stage_space, n_y))?;
    let mg2_rect = plan.place(mg2, Point::new(0, p_y))?;

    // Line the stages up gate over gate
    let mut x_n = shunt_start_rect.x1 + stage_space;
    let mut gates = Vec::new();
    let mut placed = Vec::new();
    let mut p_right = mg2_rect.x1 + stage_space;
    for (index, (n_array, p_array)) in [(mn1, mp1), (mn2, mp2), (mn3, mp3)].into_iter().enumerate() {
        let in_net = ["mon", "n1", "n2"][index];
        let n_offset = centre_x(&n_array.pin_at(in_net, M2, Point::new(0, 0))?, grid);
        let p_offset = centre_x(&p_array.pin_at(in_net, M2, Point::new(0, 0))?, grid);
        let gate = snap((x_n + n_offset).max(p_right + p_offset));
        let n_rect = plan.place(n_array, Point::new(gate - n_offset, n_y))?;
        let p_rect = plan.place(p_array, Point::new(gate - p_offset, p_y))?;
        x_n = n_rect.x1 + stage_space;
        p_right = p_rect.x1 + if index == 0 { reset_width + 2 * stage_space } else { stage_space };
        gates.push(gate);
        placed.push((n_rect, p_rect));
    }

    // Put the reset right of stage 1, its top level with the stage arrays', so that its gate lands clear of mon's return
    let reset_height = mreset.size()?.1;
    plan.place(mreset, Point::new(placed[0].1.x1 + stage_space, placed[0].1.y1 - reset_height))?;

    // Put the buffer's first stage right of stage 3, where mon leaves it, PMOS over NMOS gate over gate
    let n_offset = centre_x(&i1n.pin_at("mon", M2, Point::new(0, 0))?, grid);
    let p_offset = centre_x(&i1p.pin_at("mon", M2, Point::new(0, 0))?, grid);
    let first_gate = snap((placed[2].0.x1 + stage_space + n_offset).max(placed[2].1.x1 + stage_space + p_offset));
    plan.place(i1n, Point::new(first_gate - n_offset, n_y))?;
    plan.place(i1p, Point::new(first_gate - p_offset, p_y))?;

    // Place the header over the PMOS row, with the rail's decoupling and bleed beside it
    let left = 0;
    let p_top = ["mp1", "mp2", "mp3", "mg2", "mreset", "i1p"].iter().map(|p| plan.bbox(p).map(|b| b.y1)).collect::<Result<Vec<_>>>()?.into_iter().max().unwrap();
    let header_rect = plan.place(header, Point::new(left, p_top))?;
    let mut x = header_rect.x1 + stage_space;
    let beside: Vec<(Piece, i64)> = decap.into_iter().map(|piece| (piece, p_top + 400)).chain([(bleed, p_top)]).collect();
    for (piece, y) in beside {
        // Keep the bleed's well and its tie clear of the corner of the stage-3 well below it
        if piece.name == "mbleed" {
            let below = placed[2].1.x1;
            let space = tech.rules().nwell_space;
            if x > below - space && x < below + 3 * space {
                x = snap(below + 3 * space);
            }
        }
        let rect = plan.place(piece, Point::new(x, y))?;
        x = rect.x1 + stage_space;
    }

    // Put the first stage's header in the corner beside the bleed, over its PMOS, lifted so that
    // the via stack on its drain clears the vv rail
    plan.place(i1h.turned(Orientation::R0), Point::new(x, p_top + 700))?;

    // Put the first stage's hold device under its NMOS, gate down, so that monb leaves it upwards
    let i1c = i1c.turned(Orientation::MX);
    let hold_offset = centre_x(&i1c.pin_at("cal", M2, Point::new(0, 0))?, grid);
    let (_, hold_height) = i1c.size()?;
    plan.place(i1c, Point::new(snap((first_gate - hold_offset).max(placed[2].0.x1 + stage_space)), n_y - 600 - hold_height))?;

    // Place the feedback resistors under their stages' outputs
    let mut outs_x = Vec::new();
    let outs = ["n1", "n2", "mon"];
    let ins = ["mon", "n1", "n2"];
    for index in 0..3 {
        let (n_name, p_name) = (format!("mn{}", index + 1), format!("mp{}", index + 1));
        let p_out = pin(&plan, &p_name, outs[index])?;
        let n_out = pin(&plan, &n_name, outs[index])?;
        outs_x.push(snap(p_out.rect.x1.min(n_out.rect.x1) - 300 - NODE / 2));
    }
    for (index, piece) in resistors.into_iter().enumerate() {
        let landing = piece.pin_at(outs[index], M2, Point::new(0, 0))?;
        plan.place(piece, Point::new(outs_x[index] - centre_x(&landing, grid), 0))?;
    }

    // Rails: vss over the NMOS row, vdd, vv and a second vss over the header
    let extent = plan.extent();
    let (left, right) = (extent.x0 - 1000, extent.x1 + 1300);
    let vss_rail = Rect::new(left, vss_y, right, vss_y + VSS_RAIL);
    let vdd_rail = Rect::new(left, header_rect.y0 + 1000, right, header_rect.y0 + 1000 + RAIL);
    let vv_y = vdd_rail.y1 + 800;
    let vv_rail = Rect::new(left, vv_y, right, vv_y + VV_RAIL);
    let land_low = vv_rail.y1 + 400;
    let land_high = land_low + tech.rules().topvia1_size + 2 * tech.rules().tm1_over_topvia1;

    // Run the upper vss rail above the capacitors' plates, whose bottom plates are feedback nodes,
    // from the header's right end, clear of the vctrl landing on the header's gate
    let mut plates_top = land_high;
    for (index, piece) in capacitors.iter().enumerate() {
        let landing = piece.pin_at(outs[index], Layer::TopMetal1, Point::new(0, 0))?;
        plates_top = plates_top.max(land_low - landing.y0 + piece.size()?.1);
    }
    let vss_top_y = snap(plates_top + 100);
    let vss_top = Rect::new(header_rect.x1 + 500, vss_top_y, right, vss_top_y + TOP_RAIL);
    for (net, rect) in [("vss", vss_rail), ("vdd", vdd_rail), ("vv", vv_rail), ("vss", vss_top)] {
        plan.rect(net, M4, rect)?;
    }
    let vss_pin = plan.drawn_pin("vss", M4, vss_rail);
    let vv_pin = plan.drawn_pin("vv", M4, vv_rail);
    let vdd_pin = plan.drawn_pin("vdd", M4, vdd_rail);
    let vss_top_pin = plan.drawn_pin("vss", M4, vss_top);
    plan.run("vss", M3, 1000, Along::X(right - 500), &[vss_pin.clone(), vss_top_pin.clone()])?;

    // Join each stage's gates, and run its output down to its feedback resistor
    let mut gate_straps = Vec::new();
    let mut out_runs = Vec::new();
    for index in 0..3 {
        let (n_name, p_name) = (format!("mn{}", index + 1), format!("mp{}", index + 1));
        let strap = plan.run(ins[index], M2, NODE, Along::X(gates[index]), &[pin(&plan, &p_name, ins[index])?, pin(&plan, &n_name, ins[index])?])?;
        gate_straps.push(strap);
        let resistor = ["rf1", "rf2", "rf3"][index];
        // Double the NMOS drain track on Metal3 along its length
        let n_track = pin(&plan, &n_name, outs[index])?;
        let n_double = plan.run(outs[index], M3, n_track.rect.height(), Along::Y(n_track.rect.centre().y), &[n_track.clone()])?;
        let ends = [pin(&plan, &p_name, outs[index])?, n_double];
        let run = plan.run(outs[index], M3, NODE, Along::X(outs_x[index]), &ends)?;

        // Narrow the strap below the row, where it only feeds the feedback resistor
        plan.run(outs[index], M3, STRAP, Along::X(outs_x[index]), &[run.clone(), pin(&plan, resistor, outs[index])?])?;
        out_runs.push(run);
    }

    // Carry n1 and n2 across the row gap to the next stage's gates
    let gap_y = snap(n_y + n_height + row_gap / 2);
    let mut gap_runs = Vec::new();
    for index in 0..2 {
        gap_runs.push(plan.run(outs[index], M3, NODE, Along::Y(gap_y), &[out_runs[index].clone(), gate_straps[index + 1].clone()])?);
    }
    let n1_gap = gap_runs[0].clone();

    // Tie the reset's drain to n1 on its way across the gap
    let reset_n1 = pin(&plan, "mreset", "n1")?;
    let mut tied = false;
    for x in [reset_n1.rect.centre().x, reset_n1.rect.x1 - STRAP / 2 - 50, reset_n1.rect.x0 + STRAP / 2 + 50] {
        if plan.try_run("n1", M3, STRAP, Along::X(snap(x)), &[reset_n1.clone(), n1_gap.clone()])?.is_some() {
            tied = true;
            break;
        }
    }
    if !tied {
        return Err(Error::Invalid(format!("pg_ring: no room to tie the reset to n1 ({})", plan.refused.clone().unwrap_or_default())));
    }

    // Run n1 and n2 up into the header, where their capacitors lie over it
    for index in 0..2 {
        let x = outs_x[index];
        let run = out_runs[index].rect;
        plan.wire(outs[index], M3, NODE, &[Point::new(x, run.y1 - NODE / 2), Point::new(x, land_high)])?;
    }

    // Return mon over the PMOS sources to the stage-1 gate
    let mon_y = snap(pin(&plan, "mp1", "vv")?.rect.centre().y);
    let mon_run = Rect::new(gate_straps[0].rect.x0, mon_y - MON_RETURN / 2, out_runs[2].rect.x1, mon_y + MON_RETURN / 2);
    plan.rect("mon", M4, mon_run)?;
    let mon_pin = plan.drawn_pin("mon", M4, mon_run);
    plan.land("mon", intersection(&mon_run, &out_runs[2].rect), M3, M4)?;
    plan.run("mon", M3, NODE, Along::X(gates[0]), &[mon_pin.clone(), gate_straps[0].clone()])?;
    plan.port("mon", M4, mon_run)?;

    // Join the first stage's gates and reach them from mon's column across the row gap
    let first_strap = plan.run("mon", M2, STRAP, Along::X(first_gate), &[pin(&plan, "i1p", "mon")?, pin(&plan, "i1n", "mon")?])?;
    plan.run("mon", M2, STRAP, Along::Y(gap_y), &[out_runs[2].clone(), first_strap.clone()])?;

    // Join the first stage's drains and the hold device's on one Metal3 column
    let drains: Vec<PartPin> = ["i1p", "i1n", "i1c"].iter().map(|part| pin(&plan, part, "monb")).collect::<Result<_>>()?;
    let monb = plan.run("monb", M3, STRAP, Along::X(centre_x(&drains[0].rect, grid)), &drains)?;
    plan.port("monb", M3, monb.rect)?;

    // Run vctrl up a Metal5 trunk at the left edge to the stage-2 feedback switch, the header and the shunt
    let vctrl_x = snap(plan.bbox("mg2")?.x0 + STRAP);
    let mg2_gate = pin(&plan, "mg2", "vctrl")?;
    let mut taps = vec![tap(&mut plan, "vctrl", &mg2_gate, M4, vctrl_x)?];
    for part in ["mheader", "mshunt"] {
        let gate = pin(&plan, part, "vctrl")?;
        taps.push(tap(&mut plan, "vctrl", &gate, M5, vctrl_x)?);
    }
    let vctrl_trunk = plan.run("vctrl", M5, STRAP, Along::X(vctrl_x), &taps)?;
    plan.port("vctrl", M5, vctrl_trunk.rect)?;

    // Run start up a Metal5 trunk beside the reset's gate, between the capacitors. The reset's n1
    // strip lies under the middle of its gate landing, so the trunk lands on a Metal2 stub left
    // of the landing, clear of n1's tie
    let reset_gate = pin(&plan, "mreset", "start")?;
    let stub = Rect::new(reset_gate.rect.x0 - 800, reset_gate.rect.y0, reset_gate.rect.x0 + 100, reset_gate.rect.y1);
    plan.rect("start", M2, stub)?;
    let stub_pin = plan.drawn_pin("start", M2, Rect::new(stub.x0, stub.y0, stub.x0 + STRAP + 100, stub.y1));
    let start_x = snap(stub_pin.rect.centre().x);
    let mut taps = Vec::new();
    for part in ["mn1", "mshuntstart"] {
        let gate = pin(&plan, part, "start")?;
        taps.push(tap(&mut plan, "start", &gate, M5, start_x)?);
    }
    taps.push(tap(&mut plan, "start", &stub_pin, M5, start_x)?);
    let start = plan.run("start", M5, STRAP, Along::X(start_x), &taps)?;
    plan.port("start", M5, start.rect)?;

    // Run cal up a Metal5 trunk at the right edge to the first stage's header and hold device
    let cal_x = snap(plan.extent().x1 + STRAP);
    let mut taps = Vec::new();
    for part in ["i1c", "i1h"] {
        let gate = pin(&plan, part, "cal")?;
        taps.push(tap(&mut plan, "cal", &gate, M5, cal_x)?);
    }
    let cal = plan.run("cal", M5, STRAP, Along::X(cal_x), &taps)?;
    plan.port("cal", M5, cal.rect)?;

    // Lay the series capacitors over the header, the ring node on the top plate, which
    // lies furthest from the metal below, and its landing over the node's strap
    let mut feeds = Vec::new();
    for (index, piece) in capacitors.into_iter().enumerate() {
        let name = ["cf2", "cf3"][index];
        let landing = piece.pin_at(outs[index], Layer::TopMetal1, Point::new(0, 0))?;
        let at = Point::new(outs_x[index] - centre_x(&landing, grid), land_low - landing.y0);
        plan.place_over(piece, at)?;
        let top = plan.pin_on(name, outs[index], Layer::TopMetal1)?;
        plan.vias(outs[index], top.rect, M3, Layer::TopMetal1)?;
        feeds.push(plan.pin_on(name, ["r2c", "r3c"][index], M5)?);
    }

    // Tie every supply track and ring to its rail, the small landings of every part first,
    // because a long track has room to step aside
    let parts = [
        "mreset", "mg2", "mbleed", "mdecap", "mshunt", "mshuntstart", "i1c", "i1n", "i1p", "i1h", "rf1", "rf2", "rf3", "mn1", "mn2", "mn3", "mp1", "mp2",
        "mp3", "mheader",
    ];
    let mut supplies: Vec<(&str, PartPin)> = Vec::new();
    for part in parts {
        let mut own: Vec<PartPin> = ["vss", "vv", "vdd"]
            .iter()
            .filter_map(|net| plan.pins(part, net).ok())
            .flatten()
            .filter(|p| p.layer == M2)
            .collect();
        own.sort_by_key(|p| p.rect.width());

        // A short track of the ring's own net is joined to the ring inside the array, so its tie does for both
        let mut seen: Vec<String> = Vec::new();
        for supply in own {
            if seen.contains(&supply.net) && supply.rect.width() < 2500 {
                continue;
            }
            seen.push(supply.net.clone());
            supplies.push((part, supply));
        }
    }
    supplies.sort_by_key(|(_, p)| p.rect.width());
    for (part, supply) in supplies {
        let net = supply.net.as_str();
        let rail = match net {
            "vss" if supply.rect.y0 > header_rect.y0 - 100 => vss_top_pin.clone(),
            "vss" => vss_pin.clone(),
            "vv" => vv_pin.clone(),
            _ => vdd_pin.clone(),
        };
        let wanted = (supply.rect.width() / 1500).max(1) as usize;
        if let Err(error) = drop_along(&mut plan, net, &supply, &rail, wanted, part) {
            // A narrow landing boxed in by its neighbours can leave the tie to another pin of the same net
            let others: Vec<PartPin> = plan.pins(part, net)?.into_iter().filter(|p| p.layer == M2 && p.rect != supply.rect).collect();
            if !others.iter().any(|other| drop_along(&mut plan, net, other, &rail, 1, part).is_ok()) {
                return Err(error);
            }
        }
    }

    // Wire the shunt pair
    let top_band: Vec<i64> = (0..10).map(|i| snap(n_y + 300 + i * 500)).collect();
    let (from, to) = (pin(&plan, "mshunt", "sh")?, pin(&plan, "mshuntstart", "sh")?);
    link(&mut plan, "sh", &from, &to, M4, &top_band)?;

    // Wire the feedback paths
    let low_band: Vec<i64> = (0..12).map(|i| snap(n_y - 600 - i * 700)).collect();
    let n_band: Vec<i64> = (0..6).map(|i| snap(n_y + 500 + i * 600)).filter(|&y| y + STRAP < vss_y).collect();
    let upper_band: Vec<i64> = (0..12).map(|i| snap(n_y + n_height + 200 + i * 500)).collect();

    // Feed the first stage's pull-up through its header, straight up on Metal5 over the rails
    let (from, to) = (pin(&plan, "i1p", "vh")?, pin(&plan, "i1h", "vh")?);
    let (low, high) = (from.rect.x0.max(to.rect.x0) + STRAP / 2, from.rect.x1.min(to.rect.x1) - STRAP / 2);
    let mut fed = false;
    for x in (0..).map(|i| snap(high - i * 100)).take_while(|&x| x >= low) {
        if plan.try_run("vh", M5, STRAP, Along::X(x), &[from.clone(), to.clone()])?.is_some() {
            fed = true;
            break;
        }
    }
    if !fed {
        return Err(Error::Invalid(format!("pg_ring: no room to feed vh ({})", plan.refused.clone().unwrap_or_default())));
    }

    let bands: Vec<i64> = low_band.iter().chain(n_band.iter()).chain(upper_band.iter()).copied().collect();
    let cap_bands: Vec<i64> = upper_band.iter().chain(n_band.iter()).copied().collect();
    // Leave the stage-1 feedback track right of mon's return, which runs over it
    let mut from = pin(&plan, "mp3", "r1g")?;
    from.rect = Rect::new(from.rect.x0.max(out_runs[2].rect.x1 + 300), from.rect.y0, from.rect.x1, from.rect.y1);
    let to = pin(&plan, "rf1", "r1g")?;
    link_any(&mut plan, "r1g", &from, &to, M4, &bands)?;
    let (from, to) = (pin(&plan, "mg2", "r2g")?, pin(&plan, "rf2", "r2g")?);
    link_any(&mut plan, "r2g", &from, &to, M4, &bands)?;
    let (from, to) = (pin(&plan, "mg2", "r2c")?, feeds[0].clone());
    link_any(&mut plan, "r2c", &from, &to, M4, &cap_bands)?;
    let (from, to) = (pin(&plan, "rf3", "r3c")?, feeds[1].clone());
    link_any(&mut plan, "r3c", &from, &to, M4, &bands)?;

    // Reach the stage-1 feedback switch's gate from the vctrl trunk under the rows, away from mon
    let to = pin(&plan, "mp3", "vctrl")?;
    link_any(&mut plan, "vctrl", &vctrl_trunk, &to, M4, &low_band)?;

    // Label each supply at the middle of its rail
    let middle = snap((left + right) / 2);
    plan.port("vss", M4, Rect::new(middle - 1000, vss_rail.y0, middle + 1000, vss_rail.y1))?;
    plan.port("vdd", M4, Rect::new(middle - 1000, vdd_rail.y0, middle + 1000, vdd_rail.y1))?;
    finish(plan.build()?)
}

/// A horizontal strap on `layer` from a pin's centre to `x`, with a via stack onto the pin.
fn tap(plan: &mut Floorplan, net: &str, pin: &PartPin, layer: Layer, x: i64) -> Result<PartPin> {
    let grid = plan.grid();
    let y = pin.rect.centre().y.div_euclid(grid) * grid;
    let px = pin.rect.centre().x.div_euclid(grid) * grid;
    let rect = Rect::new(px.min(x) - STRAP / 2, y - STRAP / 2, px.max(x) + STRAP / 2, y + STRAP / 2);
    plan.rect(net, layer, rect)?;
    plan.land(net, intersection(&rect, &pin.rect), pin.layer, layer)?;
    Ok(plan.drawn_pin(net, layer, rect))
}

/// Join two pins by a horizontal strap on `layer` at the first free height of `heights`,
/// with a Metal3 strap down or up from each pin. Returns the horizontal strap.
fn link(plan: &mut Floorplan, net: &str, a: &PartPin, b: &PartPin, layer: Layer, heights: &[i64]) -> Result<PartPin> {
    link_on(plan, net, a, b, M3, layer, heights)
}

/// As `link`, with the straps from the pins on Metal3 or Metal5, whichever finds room.
fn link_any(plan: &mut Floorplan, net: &str, a: &PartPin, b: &PartPin, layer: Layer, heights: &[i64]) -> Result<PartPin> {
    let mut last = None;
    for verticals in [(M3, M3), (M5, M5), (M3, M5), (M5, M3)] {
        match link_between(plan, net, a, b, verticals, layer, heights) {
            Ok(pin) => return Ok(pin),
            Err(error) => last = Some(error),
        }
    }
    Err(last.unwrap())
}

/// As `link`, with the straps from the pins on `vertical`.
fn link_on(plan: &mut Floorplan, net: &str, a: &PartPin, b: &PartPin, vertical: Layer, layer: Layer, heights: &[i64]) -> Result<PartPin> {
    link_between(plan, net, a, b, (vertical, vertical), layer, heights)
}

fn link_between(plan: &mut Floorplan, net: &str, a: &PartPin, b: &PartPin, verticals: (Layer, Layer), layer: Layer, heights: &[i64]) -> Result<PartPin> {
    let grid = plan.grid();
    let candidates = |pin: &PartPin, toward: i64| -> Vec<i64> {
        if pin.rect.width() < STRAP + 100 {
            return vec![pin.rect.centre().x.div_euclid(grid) * grid];
        }
        let (low, high) = (pin.rect.x0 + STRAP / 2 + 50, pin.rect.x1 - STRAP / 2 - 50);
        let mut xs: Vec<i64> = (0..).map(|i| low + i * 250).take_while(|&x| x <= high).map(|x| x.div_euclid(grid) * grid).collect();
        xs.sort_by_key(|&x| (x - toward).abs());
        xs.truncate(8);
        xs
    };
    let xs_a = candidates(a, b.rect.centre().x);
    let xs_b = candidates(b, a.rect.centre().x);
    let mut reason = String::new();
    let own = [a, b].map(|p| p.rect.centre().y.div_euclid(grid) * grid);
    for &y in heights.iter().chain(own.iter()) {
        for &xa in &xs_a {
            for &xb in &xs_b {
                let mark = plan.mark();
                let half = STRAP / 2;
                let strap = Rect::new(xa.min(xb) - half, y - half, xa.max(xb) + half, y + half);
                let strap_pin = plan.drawn_pin(net, layer, strap);
                let drawn = plan.rect(net, layer, strap).is_ok()
                    && plan.run(net, verticals.0, STRAP, Along::X(xa), &[a.clone(), strap_pin.clone()]).is_ok()
                    && plan.run(net, verticals.1, STRAP, Along::X(xb), &[b.clone(), strap_pin.clone()]).is_ok();
                match (drawn, plan.clash_since(mark)) {
                    (true, None) => return Ok(strap_pin),
                    (_, why) => {
                        reason = why.unwrap_or_else(|| "a run could not be drawn".to_string());
                        if std::env::var("RING_DEBUG").as_deref() == Ok(net) {
                            eprintln!("  {net} y {y} xa {xa} xb {xb}: {reason}");
                        }
                        plan.rollback(mark);
                    }
                }
            }
        }
    }
    Err(Error::Invalid(format!("pg_ring: no free way to join {net} from {} to {} ({reason})", a.rect, b.rect)))
}

/// Drop a strap from a pin to a rail at up to `wanted` places along the pin where nothing is in the way.
fn drop_along(plan: &mut Floorplan, net: &str, from: &PartPin, rail: &PartPin, wanted: usize, part: &str) -> Result<usize> {
    let grid = plan.grid();
    let mut done = 0;

    // Keep supply straps half a micrometre from the ring nodes, which they would load along their
    // length, and try wide straps before narrow ones; give up the clearance only where nothing fits
    for clearance in [NODE_CLEARANCE, 0] {
        for width in [DROP, STRAP] {
            let (first, last) = if from.rect.width() >= width + 100 {
                (from.rect.x0 + width / 2 + 50, from.rect.x1 - width / 2 - 50)
            } else {
                (from.rect.centre().x, from.rect.centre().x)
            };
            let mut x = first;
            while x <= last && done < wanted {
                let snapped = x.div_euclid(grid) * grid;
                let mark = plan.mark();
                let drawn = plan.try_run(net, M3, width, Along::X(snapped), &[from.clone(), rail.clone()])?;
                let crowding = drawn.as_ref().is_some_and(|run| plan.near(&RING_NODES, M3, run.rect, clearance));
                if crowding {
                    plan.rollback(mark);
                }
                if drawn.is_some() && !crowding {
                    done += 1;
                    x = snapped + width + DROP_SPACE;
                } else {
                    x = snapped + 100;
                }
            }
            if done > 0 {
                return Ok(done);
            }
        }
    }
    let reason = plan.refused.clone().unwrap_or_default();
    Err(Error::Invalid(format!("pg_ring: no free place to tie {net} of {part} at {} to its rail ({reason})", from.rect)))
}

fn intersection(a: &Rect, b: &Rect) -> Rect {
    Rect::new(a.x0.max(b.x0), a.y0.max(b.y0), a.x1.min(b.x1), a.y1.min(b.y1))
}

fn finish(mut cell: Cell) -> Result<Cell> {
    order_ports(&mut cell, &PORTS)?;
    cell.set_direction("start", Direction::Input)?;
    cell.set_direction("vctrl", Direction::Input)?;
    cell.set_direction("cal", Direction::Input)?;
    cell.set_direction("mon", Direction::Output)?;
    cell.set_direction("monb", Direction::Output)?;
    Ok(cell)
}

#[cfg(test)]
mod tests {
    use super::*;
    use enamel_grid::tech::by_name;
    use enamel_grid::write::spice;
    use std::rc::Rc;

    #[test]
    fn ring_has_its_ports_and_sizes() {
        let tech = by_name("ihp-sg13g2").unwrap();
        let cell = Rc::new(pg_ring(tech.as_ref(), &RingDesign::default()).unwrap());
        assert_eq!(cell.ports, PORTS);
        let text = spice::flat(&cell, tech.as_ref(), "test").unwrap();
        for line in [
            "xmp1_p1 n1 mon vv vdd sg13_lv_pmos w=42u l=0.13u ng=14",
            "xmn1_n1 n1 mon s1 vss sg13_lv_nmos w=30u l=0.13u ng=10",
            "xmn1_start s1 start vss vss sg13_lv_nmos w=84u l=0.13u ng=28",
            "xmp3_g1 mon vctrl r1g vdd sg13_lv_pmos w=6u l=0.13u ng=2",
            "xmreset_reset n1 start vdd vdd sg13_lv_pmos w=1u l=0.13u ng=2",
            "xmheader_header vv vctrl vdd vdd sg13_lv_pmos w=600u l=0.13u ng=60",
            "xcf2_c_cf2_0 n1 r2c cap_cmim w=8u l=8u",
            "xi1n_n monb mon vss vss sg13_lv_nmos w=2.4u l=0.13u ng=2",
            "xi1p_p monb mon vh vdd sg13_lv_pmos w=6u l=0.13u ng=2",
            "xi1h_h vh cal vdd vdd sg13_lv_pmos w=20u l=0.13u ng=4",
            "xi1c_c monb cal vss vss sg13_lv_nmos w=0.6u l=0.13u ng=2",
        ] {
            assert!(text.contains(line), "missing: {line}");
        }

        // No dummy finger sits on a ring node
        for line in text.lines().filter(|line| line.starts_with("xdum")) {
            for node in [" n1 ", " n2 ", " mon ", " monb "] {
                assert!(!line.contains(node), "dummy on a ring node: {line}");
            }
        }
        assert_eq!(text.matches(" rppd ").count(), 12, "six feedback units and six dummies");
        assert!(!text.contains(" m="));
    }

    #[test]
    fn ring_fits_its_area() {
        let tech = by_name("ihp-sg13g2").unwrap();
        let cell = pg_ring(tech.as_ref(), &RingDesign::default()).unwrap();
        let bbox = cell.bbox().unwrap();
        println!("pg_ring is {bbox}");
        assert!(bbox.area() <= 2_000_000_000, "{} um2", bbox.area() as f64 / 1e6);
    }

    #[test]
    fn odd_start_fingers_are_refused() {
        let tech = by_name("ihp-sg13g2").unwrap();
        let design = RingDesign { start_fingers: 25, ..RingDesign::default() };
        assert!(matches!(pg_ring(tech.as_ref(), &design), Err(Error::Invalid(ref text)) if text.contains("even finger counts")));
    }
}
