//! Top cell of the pulse generator

use std::rc::Rc;

use enamel_grid::cell::Layer;
use enamel_grid::geom::{Point, Rect};
use enamel_grid::primitives::floorplan::{Floorplan, Piece};
use enamel_grid::tech::Tech;
use enamel_grid::{Cell, Error, Result};

use crate::filter::FILTER_PORTS;
use crate::glitch::{BANK_PORTS, GLITCH_PORTS, START_PORTS};
use crate::output::BUFFER_PORTS;
use crate::ring::PORTS as RING_PORTS;

pub const TOP_PORTS: [&str; 8] = ["din", "d0", "d1", "vctrl", "cal", "out", "vdd", "vss"];

const M3: Layer = Layer::Metal(3);
const M4: Layer = Layer::Metal(4);
const M5: Layer = Layer::Metal(5);
const TM2: Layer = Layer::TopMetal2;

// Channel under the row: four Metal4 tracks, then the blocks
const TRACK: i64 = 400;
const TRACK_B1: i64 = 800;
const TRACK_B0: i64 = 1500;
const TRACK_CAL: i64 = 2200;
const TRACK_START: i64 = 2900;
const BASE: i64 = 3500;

// Space beside the blocks, each wide enough for what runs in it
const BANK_SPACE: i64 = 1000;
const RING_SPACE: i64 = 3000;
const BUFFER_SPACE: i64 = 3000;
const FILTER_SPACE: i64 = 2800;
const START_SPACE: i64 = 1000;
const BUFFER_RISE: i64 = 2000;
const FILTER_RISE: i64 = 3000;

const WIRE: i64 = 400;
const NARROW: i64 = 300;
const STACK: i64 = 2000;
const STRAP: i64 = 5000;
const PIN_LENGTH: i64 = 800;

// Columns of the glitch generator's escapes, from its left edge
const DIN_X: i64 = 3500;
const CAL_X: i64 = 7000;
const PULSE_X: i64 = 9500;
const D0_X: i64 = 16500;
const START_X: i64 = 18500;
const GLITCH_STACK_X: i64 = 21000;
const D1_X: i64 = 25500;
const B0_X: i64 = 28500;
const B1_X: i64 = 31200;
const START_CELL_X: i64 = 5000;
const START_STACK_X: i64 = 7000;

// Columns on the bank, from its left edge
const BANK_B1_X: i64 = 20200;
const BANK_B0_X: i64 = 22900;
const BANK_STACK_X: i64 = 35000;

fn find<'a>(blocks: &[&'a Rc<Cell>], name: &str, ports: &[&str]) -> Result<&'a Rc<Cell>> {
    let cell = blocks.iter().copied().find(|cell| cell.name == name).ok_or_else(|| Error::Invalid(format!("uwb_pg: no block {name}")))?;
    if !cell.ports.iter().map(String::as_str).eq(ports.iter().copied()) {
        return Err(Error::Invalid(format!("uwb_pg: {name} has ports {}, not {}", cell.ports.join(" "), ports.join(" "))));
    }
    Ok(cell)
}

/// A block as a part, with every shape that touches a label of the listed nets on its layer
/// counted as that net's pin, so that wires may land on a rail or a pin's own jog.
fn piece(name: &str, cell: &Rc<Cell>, nets: &[(&str, Layer)]) -> Result<Piece> {
    let shapes = cell.flat_shapes();
    let mut pins = Vec::new();
    for (net, layer) in nets {
        let labels: Vec<Rect> = cell.pins.iter().filter(|p| p.name == *net && p.layer == *layer).map(|p| p.rect).collect();
        if labels.is_empty() {
            return Err(Error::Invalid(format!("uwb_pg: {} has no {net} label on {layer:?}", cell.name)));
        }
        for shape in shapes.iter().filter(|s| s.layer == *layer && labels.iter().any(|l| l.intersects(&s.rect))) {
            pins.push((net.to_string(), *layer, shape.rect));
        }
    }
    let mut piece = Piece::new(name, (**cell).clone(), Vec::new(), M4);
    piece.pins = pins;
    Ok(piece)
}

/// The pin of `net` on `layer` of a part that scores highest, such as the tallest or the leftmost.
fn best(plan: &Floorplan, part: &str, net: &str, layer: Layer, score: impl Fn(&Rect) -> i64) -> Result<Rect> {
    plan.pins(part, net)?
        .into_iter()
        .filter(|p| p.layer == layer)
        .map(|p| p.rect)
        .max_by_key(|r| score(r))
        .ok_or_else(|| Error::Invalid(format!("uwb_pg: part {part} has no pin {net} on {layer:?}")))
}

fn tallest(plan: &Floorplan, part: &str, net: &str, layer: Layer) -> Result<Rect> {
    best(plan, part, net, layer, |r| r.height())
}

fn widest(plan: &Floorplan, part: &str, net: &str, layer: Layer) -> Result<Rect> {
    best(plan, part, net, layer, |r| r.width())
}

fn leftmost(plan: &Floorplan, part: &str, net: &str, layer: Layer) -> Result<Rect> {
    best(plan, part, net, layer, |r| -r.x0)
}

fn point(x: i64, y: i64) -> Point {
    Point::new(x, y)
}

/// A supply stack from a Metal4 rail up to TopMetal2: vias onto the rail over `rail_area`,
/// then a square stack from Metal5 centred on it, which keeps the Metal4 pad inside the rail.
fn rail_stack(plan: &mut Floorplan, net: &str, rail_area: Rect, side: i64) -> Result<Rect> {
    plan.vias(net, rail_area, M4, M5)?;
    let centre = rail_area.centre();
    let square = Rect::centred(centre.x, centre.y, side, side);
    plan.vias(net, square, M5, TM2)?;
    Ok(square)
}

/// A TopMetal2 spur from a stack to a strap, as wide as the stack.
fn spur(plan: &mut Floorplan, net: &str, stack: Rect, strap: Rect) -> Result<()> {
    let (low, high) = if strap.y0 >= stack.y1 { (stack.y0, strap.y1) } else { (strap.y0, stack.y1) };
    plan.rect(net, TM2, Rect::new(stack.x0, low, stack.x1, high))
}

/// Draw the generator from its drawn blocks in one row over a channel of tracks.
pub fn uwb_pg(tech: &dyn Tech, blocks: &[&Rc<Cell>]) -> Result<Cell> {
    let glitch = find(blocks, "pg_glitch", &GLITCH_PORTS)?;
    let bank = find(blocks, "pg_bank", &BANK_PORTS)?;
    let start = find(blocks, "pg_start", &START_PORTS)?;
    let ring = find(blocks, "pg_ring", &RING_PORTS)?;
    let buffer = find(blocks, "pg_buffer", &BUFFER_PORTS)?;
    let filter = find(blocks, "pg_filter", &FILTER_PORTS)?;
    let mut plan = Floorplan::new("uwb_pg", tech);

    // Place the bank, then the glitch generator with its x pin level with the bank's
    let bank_piece = piece("xbank", bank, &[("vss", M4)])?;
    let glitch_piece = piece("xglitch", glitch, &[("vdd", M4), ("vss", M4)])?;
    let bank_x = bank_piece.pin_at("x", M4, point(0, 0))?;
    let glitch_x = glitch_piece.pin_at("x", M4, point(0, 0))?;
    let bank_box = plan.place(bank_piece, point(0, BASE))?;
    let glitch_y = BASE + bank_x.y0 - glitch_x.y0;
    let glitch_box = plan.place(glitch_piece, point(bank_box.x1 + BANK_SPACE, glitch_y))?;
    let gx = glitch_box.x0;

    // Start logic over the glitch generator, ring beside them, then buffer and filter
    let start_box = plan.place(piece("xstart", start, &[("vdd", M4), ("vss", M4)])?, point(gx + START_CELL_X, glitch_box.y1 + START_SPACE))?;
    let ring_box = plan.place(piece("xring", ring, &[("vdd", M4), ("vss", M4), ("cal", M5), ("start", M5), ("vctrl", M5), ("monb", M3), ("mon", M4)])?, point(glitch_box.x1 + RING_SPACE, BASE))?;
    let buffer_box = plan.place(piece("xbuffer", buffer, &[("vdd", M4), ("vss", M4), ("start", M4), ("cal", M4), ("bo", M4), ("monb", M4), ("mid", M4)])?, point(ring_box.x1 + BUFFER_SPACE, BASE + BUFFER_RISE))?;
    let filter_box = plan.place(piece("xfilter", filter, &[("bo", M3), ("vss", M4), ("out", M5)])?, point(buffer_box.x1 + FILTER_SPACE, BASE + BUFFER_RISE + FILTER_RISE))?;
    let width = filter_box.x1;
    let height = [bank_box, glitch_box, start_box, ring_box, buffer_box, filter_box].iter().map(|b| b.y1).max().unwrap_or(0);
    let vss_strap = Rect::new(0, 0, width, STRAP);
    let vdd_strap = Rect::new(0, height - STRAP, width, height);

    // Width-setting node x: one straight Metal4 wire from the bank into the glitch generator
    let x_bank = plan.pin_on("xbank", "x", M4)?.rect;
    let x_glitch = plan.pin_on("xglitch", "x", M4)?.rect;
    let x_y = x_bank.centre().y;
    plan.wire("x", M4, NARROW, &[point(x_bank.x1 - NARROW, x_y), point(x_glitch.x0 + 1000, x_y)])?;
    plan.tag("x", M4, Rect::centred(bank_box.x1 + BANK_SPACE / 2, x_y, NARROW, NARROW))?;

    // Code lines: down from the glitch generator, back along the channel, up into the bank
    for (net, glitch_column, bank_column, track) in [("b0", B0_X, BANK_B0_X, TRACK_B0), ("b1", B1_X, BANK_B1_X, TRACK_B1)] {
        let from = plan.pin_on("xglitch", net, M4)?.rect;
        let to = plan.pin_on("xbank", net, M4)?.rect;
        let (x0, x1) = (gx + glitch_column, bank_box.x0 + bank_column);
        plan.vias(net, Rect::centred(x0, from.centre().y, WIRE, from.height()), M4, M5)?;
        plan.wire(net, M5, WIRE, &[point(x0, from.centre().y), point(x0, track)])?;
        plan.vias(net, Rect::centred(x0, track, WIRE, TRACK), M4, M5)?;
        plan.wire(net, M4, TRACK, &[point(x0, track), point(x1, track)])?;
        plan.vias(net, Rect::centred(x1, track, WIRE, TRACK), M4, M5)?;
        plan.wire(net, M5, WIRE, &[point(x1, track), point(x1, to.centre().y)])?;
        plan.vias(net, Rect::centred(x1, to.centre().y, WIRE, to.height()), M4, M5)?;
        plan.tag(net, M4, Rect::centred((x0 + x1) / 2, track, TRACK, TRACK))?;
    }

    // Pulse straight up into the start logic
    let pulse_from = plan.pin_on("xglitch", "pulse", M4)?.rect;
    let pulse_to = plan.pin_on("xstart", "pulse", M4)?.rect;
    let pulse_x = gx + PULSE_X;
    plan.vias("pulse", Rect::centred(pulse_x, pulse_from.centre().y, WIRE, pulse_from.height()), M4, M5)?;
    plan.wire("pulse", M5, WIRE, &[point(pulse_x, pulse_from.centre().y), point(pulse_x, pulse_to.centre().y)])?;
    plan.vias("pulse", Rect::centred(pulse_x, pulse_to.centre().y, WIRE, pulse_to.height()), M4, M5)?;
    plan.tag("pulse", M5, Rect::centred(pulse_x, (glitch_box.y1 + start_box.y0) / 2, WIRE, WIRE))?;

    // Inputs of the glitch generator down to pins on the lower edge
    for (net, column) in [("din", DIN_X), ("d0", D0_X), ("d1", D1_X)] {
        let pin = plan.pin_on("xglitch", net, M4)?.rect;
        let x = gx + column;
        plan.vias(net, Rect::centred(x, pin.centre().y, WIRE, pin.height()), M4, M5)?;
        plan.wire(net, M5, WIRE, &[point(x, pin.centre().y), point(x, 0)])?;
    }

    // Calibration: from the start logic down to its pin, along the channel to the ring and the buffer
    let cal_start = plan.pin_on("xstart", "cal", M4)?.rect;
    let cal_x = gx + CAL_X;
    plan.vias("cal", Rect::centred(cal_x, cal_start.centre().y, WIRE, cal_start.height()), M4, M5)?;
    plan.wire("cal", M5, WIRE, &[point(cal_x, cal_start.centre().y), point(cal_x, 0)])?;
    plan.vias("cal", Rect::centred(cal_x, TRACK_CAL, WIRE, TRACK), M4, M5)?;
    let cal_ring = tallest(&plan, "xring", "cal", M5)?;
    let cal_ring_x = cal_ring.centre().x;
    plan.wire("cal", M5, cal_ring.width(), &[point(cal_ring_x, cal_ring.y0), point(cal_ring_x, TRACK_CAL)])?;
    plan.vias("cal", Rect::centred(cal_ring_x, TRACK_CAL, WIRE, TRACK), M4, M5)?;

    // Start: from the start logic down to the channel, up into the ring's start strap
    let start_pin = plan.pin_on("xstart", "start", M4)?.rect;
    let start_x = gx + START_X;
    let start_y = start_pin.centre().y;
    plan.wire("start", M4, start_pin.height(), &[point(start_pin.x1 - 500, start_y), point(start_x + WIRE / 2, start_y)])?;
    plan.vias("start", Rect::centred(start_x, start_y, WIRE, start_pin.height()), M4, M5)?;
    plan.wire("start", M5, WIRE, &[point(start_x, start_y), point(start_x, TRACK_START)])?;
    plan.vias("start", Rect::centred(start_x, TRACK_START, WIRE, TRACK), M4, M5)?;
    let start_ring = tallest(&plan, "xring", "start", M5)?;
    let start_ring_x = start_ring.centre().x;
    plan.wire("start", M5, start_ring.width(), &[point(start_ring_x, start_ring.y0), point(start_ring_x, TRACK_START)])?;
    plan.vias("start", Rect::centred(start_ring_x, TRACK_START, WIRE, TRACK), M4, M5)?;

    // Frequency control from its pin straight up into the ring
    let vctrl = tallest(&plan, "xring", "vctrl", M5)?;
    plan.wire("vctrl", M5, vctrl.width(), &[point(vctrl.centre().x, vctrl.y0), point(vctrl.centre().x, 0)])?;

    // Start and calibration risers beside the buffer, onto its enable inputs
    let start_riser = buffer_box.x1 + 600;
    let cal_riser = buffer_box.x1 + 1300;
    let vss_riser = buffer_box.x1 + 2000;
    plan.wire("start", M4, TRACK, &[point(start_x, TRACK_START), point(start_riser + WIRE / 2, TRACK_START)])?;
    plan.wire("cal", M4, TRACK, &[point(cal_x, TRACK_CAL), point(cal_riser + WIRE / 2, TRACK_CAL)])?;
    plan.tag("start", M4, Rect::centred(ring_box.x0 - RING_SPACE / 2, TRACK_START, TRACK, TRACK))?;
    for (net, riser, track) in [("start", start_riser, TRACK_START), ("cal", cal_riser, TRACK_CAL)] {
        let pin = plan.pin_on("xbuffer", net, M4)?.rect;
        let y = pin.centre().y;
        plan.vias(net, Rect::centred(riser, track, WIRE, TRACK), M3, M4)?;
        plan.wire(net, M3, WIRE, &[point(riser, track), point(riser, y)])?;
        plan.wire(net, M4, pin.height(), &[point(pin.x1 - 500, y), point(riser + WIRE / 2, y)])?;
        plan.vias(net, Rect::centred(riser, y, WIRE, pin.height()), M3, M4)?;
    }

    // Ring output into the buffer on one short Metal4 wire
    let monb_ring = tallest(&plan, "xring", "monb", M3)?;
    let monb_buffer = plan.pin_on("xbuffer", "monb", M4)?.rect;
    let monb_y = monb_buffer.centre().y;
    plan.wire("monb", M4, monb_buffer.height(), &[point(monb_ring.x0, monb_y), point(monb_buffer.x0 + 1000, monb_y)])?;
    plan.vias("monb", Rect::new(monb_ring.x0, monb_buffer.y0, monb_ring.x1, monb_buffer.y1), M3, M4)?;
    plan.tag("monb", M4, Rect::centred(ring_box.x1 + BUFFER_SPACE / 2, monb_y, NARROW, monb_buffer.height()))?;

    // Buffer output across to the filter's input
    let bo_buffer = plan.pin_on("xbuffer", "bo", M4)?.rect;
    let bo_filter = tallest(&plan, "xfilter", "bo", M3)?;
    let bo_y = bo_buffer.centre().y;
    plan.wire("bo", M4, bo_buffer.height(), &[point(bo_buffer.x1 - 500, bo_y), point(bo_filter.x1, bo_y)])?;
    plan.vias("bo", Rect::new(bo_filter.x0, bo_buffer.y0, bo_filter.x1, bo_buffer.y1), M3, M4)?;
    plan.tag("bo", M4, Rect::centred(buffer_box.x1 + FILTER_SPACE / 2, bo_y, NARROW, bo_buffer.height()))?;

    // Label the ring monitor and the mid rail on their own metal
    let mon = plan.pin_on("xring", "mon", M4)?.rect;
    let mon_mark = Rect::centred(mon.centre().x, mon.centre().y, 1000, mon.height());
    plan.rect("mon", M4, mon_mark)?;
    plan.tag("mon", M4, mon_mark)?;
    let mid = plan.pin_on("xbuffer", "mid", M4)?.rect;
    let mid_mark = Rect::new(mid.x1 - 1000, mid.y0, mid.x1, mid.y1);
    plan.rect("mid", M4, mid_mark)?;
    plan.tag("mid", M4, mid_mark)?;

    // Supplies: TopMetal2 straps along both edges, a stack onto every block's rails
    plan.rect("vss", TM2, vss_strap)?;
    plan.rect("vdd", TM2, vdd_strap)?;
    for (part, net, column) in [
        ("xglitch", "vdd", gx + GLITCH_STACK_X),
        ("xglitch", "vss", gx + GLITCH_STACK_X),
        ("xstart", "vdd", start_box.x0 + START_STACK_X),
        ("xstart", "vss", start_box.x0 + START_STACK_X),
        ("xbank", "vss", bank_box.x0 + BANK_STACK_X),
    ] {
        let pin = plan.pin_on(part, net, M4)?.rect;
        let square = rail_stack(&mut plan, net, Rect::new(column, pin.y0, column + STACK, pin.y1), STACK)?;
        spur(&mut plan, net, square, if net == "vdd" { vdd_strap } else { vss_strap })?;
    }

    // Ring rails: stacks at both ends
    let left = ring_box.x0 - STACK;
    let right = ring_box.x1 + 500;
    for net in ["vdd", "vss"] {
        let rail = widest(&plan, "xring", net, M4)?;
        for x in [left, right] {
            let square = Rect::new(x, rail.y0, x + STACK, rail.y1);
            let reach = Rect::new(x.min(rail.x1 - 500), rail.y0, (x + STACK).max(rail.x0 + 500), rail.y1);
            plan.rect(net, M4, reach)?;
            plan.vias(net, square, M4, TM2)?;
            spur(&mut plan, net, square, if net == "vdd" { vdd_strap } else { vss_strap })?;
        }
    }

    // Wider stacks along each ring rail, in the gaps of the ring's Metal5: with stacks at the
    // rail ends alone the ring ran on 22 mV less supply and 2.3 % slower at ss. The vdd stacks
    // grow a square on Metal5, and the vss ones keep to the rail beside the start strap.
    let label_x = best(&plan, "xring", "vdd", M4, |r| -r.width())?.x0 + 200 - ring_box.x0;
    for (net, offset, side) in [
        ("vdd", 4000, 2 * STACK),
        ("vdd", label_x, 2 * STACK),
        ("vdd", 52000, 2 * STACK),
        ("vss", 5000, 0),
        ("vss", label_x, 2 * STACK),
        ("vss", 52000, 0),
    ] {
        let rail = widest(&plan, "xring", net, M4)?;
        let area = Rect::new(ring_box.x0 + offset, rail.y0, ring_box.x0 + offset + 2 * STACK, rail.y1);
        let square = if side > 0 {
            rail_stack(&mut plan, net, area, side)?
        } else {
            plan.vias(net, area, M4, TM2)?;
            area
        };
        spur(&mut plan, net, square, if net == "vdd" { vdd_strap } else { vss_strap })?;
    }

    // Buffer supplies: vdd straight across from the ring's rail, vss on a stack of its own
    let vdd_buffer = leftmost(&plan, "xbuffer", "vdd", M4)?;
    let ring_vdd = widest(&plan, "xring", "vdd", M4)?;
    plan.rect("vdd", M4, Rect::new(ring_vdd.x1 - 500, ring_vdd.y0.max(vdd_buffer.y0), vdd_buffer.x0 + 500, ring_vdd.y1.min(vdd_buffer.y1)))?;
    let vss_buffer = leftmost(&plan, "xbuffer", "vss", M4)?;
    let buffer_stack = Rect::new(right, vss_buffer.y1 - STACK, right + STACK, vss_buffer.y1);
    plan.rect("vss", M4, Rect::new(right, vss_buffer.y0, vss_buffer.x0 + 500, vss_buffer.y1))?;
    plan.vias("vss", buffer_stack, M4, TM2)?;
    spur(&mut plan, "vss", buffer_stack, vss_strap)?;

    // Filter ground: across to a riser beside the buffer, down to a stack under the filter
    let vss_filter = plan.pin_on("xfilter", "vss", M4)?.rect;
    let vss_y = vss_filter.centre().y;
    plan.wire("vss", M4, vss_filter.height(), &[point(vss_riser - WIRE / 2, vss_y), point(vss_filter.x0 + 500, vss_y)])?;
    plan.vias("vss", Rect::centred(vss_riser, vss_y, WIRE, vss_filter.height()), M3, M4)?;
    let filter_stack = Rect::new(vss_riser - WIRE / 2, BASE + 100, vss_riser - WIRE / 2 + STACK, BASE + 100 + STACK);
    plan.wire("vss", M3, WIRE, &[point(vss_riser, vss_y), point(vss_riser, filter_stack.y1)])?;
    plan.vias("vss", filter_stack, M3, TM2)?;
    spur(&mut plan, "vss", filter_stack, vss_strap)?;

    // Ports: inputs on the lower edge, the output on the filter's plate, supplies on the straps
    let input = |x: i64, width: i64| Rect::new(x - width / 2, 0, x + width / 2, PIN_LENGTH);
    plan.port("din", M5, input(gx + DIN_X, WIRE))?;
    plan.port("d0", M5, input(gx + D0_X, WIRE))?;
    plan.port("d1", M5, input(gx + D1_X, WIRE))?;
    plan.port("vctrl", M5, input(vctrl.centre().x, vctrl.width()))?;
    plan.port("cal", M5, input(cal_x, WIRE))?;
    let out = plan.pin_on("xfilter", "out", M5)?.rect;
    plan.rect("out", M5, out)?;
    plan.port("out", M5, out)?;
    plan.port("vdd", TM2, vdd_strap)?;
    plan.port("vss", TM2, vss_strap)?;

    let cell = plan.build()?;
    if !cell.ports.iter().map(String::as_str).eq(TOP_PORTS.iter().copied()) {
        return Err(Error::Invalid(format!("uwb_pg: ports {} are not in the order {}", cell.ports.join(" "), TOP_PORTS.join(" "))));
    }
    Ok(cell)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::filter::{pg_filter, FilterDesign};
    use crate::glitch::{pg_bank, pg_glitch, pg_start, GlitchDesign};
    use crate::output::{pg_buffer, BufferDesign};
    use crate::ring::{pg_ring, RingDesign};
    use enamel_grid::tech::by_name;
    use enamel_grid::write::spice;

    fn blocks(tech: &dyn Tech) -> Vec<Rc<Cell>> {
        let glitch = GlitchDesign::default();
        vec![
            Rc::new(pg_glitch(tech, &glitch).unwrap().moved_to_origin()),
            Rc::new(pg_bank(tech, &glitch).unwrap().moved_to_origin()),
            Rc::new(pg_start(tech, &glitch).unwrap().moved_to_origin()),
            Rc::new(pg_ring(tech, &RingDesign::default()).unwrap().moved_to_origin()),
            Rc::new(pg_buffer(tech, &BufferDesign::default()).unwrap().moved_to_origin()),
            Rc::new(pg_filter(tech, &FilterDesign::default()).unwrap().moved_to_origin()),
        ]
    }

    #[test]
    fn top_calls_every_block_and_labels_the_probed_nets() {
        let tech = by_name("ihp-sg13g2").unwrap();
        let blocks = blocks(tech.as_ref());
        let references: Vec<&Rc<Cell>> = blocks.iter().collect();
        let top = Rc::new(uwb_pg(tech.as_ref(), &references).unwrap());
        assert_eq!(top.ports, TOP_PORTS);
        let text = spice::hierarchical(&top, tech.as_ref(), "test").unwrap();
        for line in [
            ".subckt uwb_pg din d0 d1 vctrl cal out vdd vss\n",
            "xglitch din d0 d1 x b0 b1 pulse vdd vss pg_glitch\n",
            "xbank x b0 b1 vss pg_bank\n",
            "xstart pulse cal start vdd vss pg_start\n",
            "xring start vctrl cal mon monb vdd vss pg_ring\n",
            "xbuffer monb start cal bo mid vdd vss pg_buffer\n",
            "xfilter bo out vss pg_filter\n",
        ] {
            assert!(text.contains(line), "missing {line}");
        }

        // Probed nets carry a label and are no ports
        let tags: Vec<&str> = top.tags.iter().map(|t| t.name.as_str()).collect();
        for net in ["start", "mon", "monb", "b1", "bo", "mid", "x", "pulse"] {
            assert!(tags.contains(&net), "no label on {net}");
            assert!(!top.ports.iter().any(|p| p == net));
        }
        let area = top.bbox().unwrap().area() as f64 * 1e-6;
        println!("uwb_pg covers {area:.1} um2");
        assert!(area < 14_000.0, "the row grew past the plan's target: {area:.1} um2");
    }

    #[test]
    fn every_cut_of_the_top_and_its_blocks_lies_whole_on_its_layers() {
        let tech = by_name("ihp-sg13g2").unwrap();
        let blocks = blocks(tech.as_ref());
        let references: Vec<&Rc<Cell>> = blocks.iter().collect();
        let top = uwb_pg(tech.as_ref(), &references).unwrap();
        let off: Vec<String> = top.cuts_off_their_layers().iter().map(|(cut, layers)| format!("{:?} at {} off {layers:?}", cut.layer, cut.rect)).collect();
        assert!(off.is_empty(), "{} cuts hang off a layer they join: {off:?}", off.len());
    }

    #[test]
    fn top_refuses_a_missing_or_mismatched_block() {
        let tech = by_name("ihp-sg13g2").unwrap();
        let blocks = blocks(tech.as_ref());
        let references: Vec<&Rc<Cell>> = blocks.iter().collect();
        assert!(uwb_pg(tech.as_ref(), &references[..5]).is_err(), "a missing filter is refused");
        let mut odd = (*blocks[5]).clone();
        odd.ports.swap(0, 1);
        let odd = Rc::new(odd);
        let mut wrong = references.clone();
        wrong[5] = &odd;
        assert!(uwb_pg(tech.as_ref(), &wrong).is_err(), "ports in another order are refused");
    }
}
