//! Logic in two rows around a wiring channel

use std::collections::BTreeMap;

use crate::cell::{Cell, Direction, Layer};
use crate::error::{Error, Result};
use crate::geom::{Orientation, Point, Rect};
use crate::primitives::floorplan::{Along, Floorplan, PartPin, Piece};
use crate::primitives::guard::{self, RingKind};
use crate::primitives::mos::MosArray;
use crate::tech::{MosKind, Tech};

const M2: Layer = Layer::Metal(2);
const M3: Layer = Layer::Metal(3);
const M4: Layer = Layer::Metal(4);

/// Width of the channel's tracks and of the straps that reach them.
pub const STRAP: i64 = 300;
const TRACK_PITCH: i64 = 600;
const RAIL: i64 = 1200;
const COLUMN_SPACE: i64 = 1000;
const ROW_GAP: i64 = 600;
const MAX_ATTEMPTS: usize = 40;
const JOG_STEPS: i64 = 4;
/// How far a track runs past its outermost pins, for a jog off the pin to reach it.
const JOG_REACH: i64 = JOG_STEPS * STRAP + STRAP;
/// Offset of the upper part from the lower in a column, so that their gate landings do not line up.
const STAGGER: i64 = 800;
/// The stagger of columns whose rows share their rings, which keep no column space. A
/// smaller stagger packs them closer, but at 300 nm a latch of pg_glitch finds no way to its track.
const SHARED_STAGGER: i64 = 400;

/// One transistor array: its devices as (name, drain, gate, source) and the order of its fingers.
#[derive(Clone, Debug)]
pub struct Array {
    pub name: String,
    pub kind: MosKind,
    pub width: i64,
    pub length: Option<i64>,
    pub devices: Vec<(String, String, String, String)>,
    pub order: String,
    /// Gate net that faces the channel, or None for the first device's.
    pub inner_gate: Option<String>,
}

pub fn array(name: &str, kind: MosKind, width: i64, devices: &[(&str, &str, &str, &str)], order: &str) -> Array {
    Array {
        name: name.to_string(),
        kind,
        width,
        length: None,
        devices: devices.iter().map(|d| (d.0.to_string(), d.1.to_string(), d.2.to_string(), d.3.to_string())).collect(),
        order: order.to_string(),
        inner_gate: None,
    }
}

impl Array {
    pub fn length(mut self, nm: i64) -> Self {
        self.length = Some(nm);
        self
    }

    /// Net of the array's tie ring, its bulk and its dummy gates.
    pub fn tie(&self) -> String {
        MosArray::new(&self.name, self.kind).rail
    }

    pub fn inner_gate(mut self, net: &str) -> Self {
        self.inner_gate = Some(net.to_string());
        self
    }

    fn builder(&self) -> MosArray {
        let mut builder = MosArray::new(&self.name, self.kind).finger_width(self.width).order(&self.order).full_tracks();
        if let Some(length) = self.length {
            builder = builder.length(length);
        }
        if let Some(net) = &self.inner_gate {
            builder = builder.top_gate(net);
        }
        for (device, drain, gate, source) in &self.devices {
            builder = builder.device(device, drain, gate, source);
        }
        builder
    }

    /// Build the array in its own tie ring, as a piece whose pins are what the channel must
    /// reach: every gate landing, the ring's landing and the tracks of nets other than the
    /// ring's, which the array joins to its ring itself.
    pub fn piece(&self, tech: &dyn Tech) -> Result<Piece> {
        let (cell, ports) = self.builder().build(tech)?;
        let rail = ports.rail.clone().map(|r| r.0);
        let mut pins: Vec<(String, Rect)> = ports.tracks.iter().filter(|(net, _)| Some(net) != rail.as_ref()).cloned().collect();
        pins.extend(ports.gates.iter().cloned());
        pins.extend(ports.rail.iter().cloned());
        Ok(Piece::new(&self.name, cell, pins, M2))
    }

    /// Build the array for a row that holds it in a shared ring and well. Every track is a
    /// pin, the rail's too, because nothing in the array joins that track to the ring.
    /// Returns the piece and the box that the row's ring must enclose.
    pub fn piece_in_row(&self, tech: &dyn Tech) -> Result<(Piece, Rect)> {
        let (cell, ports) = self.builder().in_row().build(tech)?;
        let inner = cell.arrays.first().map(|record| record.extent).ok_or_else(|| Error::Invalid(format!("array {} has no extent", self.name)))?;
        Ok((Piece::new(&self.name, cell, ports.all(), M2), inner))
    }
}

/// A part of a column.
pub enum Part {
    /// An array that shares its row's tie ring and well with the other arrays of the row.
    Array(Array),
    /// A cell placed as it is, not turned over in the upper row, with the net of its own
    /// tie ring if it has one.
    Piece { piece: Piece, tie: Option<String> },
}

/// A column of the block: a part in the upper row and one in the lower row.
pub struct Column {
    pub upper: Option<Part>,
    pub lower: Option<Part>,
}

/// A PMOS array over an NMOS array, both with their inner gates facing the channel.
pub fn column(upper: Option<&Array>, lower: Option<&Array>) -> Column {
    Column { upper: upper.cloned().map(Part::Array), lower: lower.cloned().map(Part::Array) }
}

/// Two rows of parts with a channel of Metal4 tracks between them, one track a net,
/// reached from each pin by a Metal3 strap. The arrays of a row sit side by side in one
/// tie ring, and a PMOS row in one NWell. The upper row's ring ties to a rail above the
/// row and the lower row's to a rail below, and so do the arrays' tracks of those nets.
pub struct Rows {
    pub name: String,
    pub columns: Vec<Column>,
    pub upper_rail: Option<String>,
    pub lower_rail: Option<String>,
    /// Ports in the order of the schematic, with their directions.
    pub ports: Vec<(String, Direction)>,
}

struct ChannelPin {
    part: String,
    pin: PartPin,
    upper: bool,
}

/// A part built and ready to place.
struct Built {
    piece: Piece,
    /// The box that the row's ring encloses, in the piece's coordinates, for an array.
    inner: Option<Rect>,
    /// The x range that the part keeps to itself, in the piece's coordinates.
    span: (i64, i64),
    kind: Option<MosKind>,
    tie: Option<String>,
}

impl Built {
    fn new(tech: &dyn Tech, part: Part) -> Result<Self> {
        match part {
            Part::Array(array) => {
                let (piece, inner) = array.piece_in_row(tech)?;
                let bbox = piece.cell.bbox().ok_or_else(|| Error::Invalid(format!("array {} is empty", array.name)))?;
                let span = (inner.x0.min(bbox.x0), inner.x1.max(bbox.x1));
                Ok(Self { piece, inner: Some(inner), span, kind: Some(array.kind), tie: Some(array.tie()) })
            }
            Part::Piece { piece, tie } => {
                let bbox = piece.cell.bbox().ok_or_else(|| Error::Invalid(format!("part {} is empty", piece.name)))?;
                Ok(Self { piece, inner: None, span: (bbox.x0, bbox.x1), kind: None, tie })
            }
        }
    }

    fn width(&self) -> i64 {
        self.span.1 - self.span.0
    }
}

/// The kind and net of a row's shared tie ring, or None for a row of plain pieces.
fn row_ring(block: &str, row: &str, parts: &[&Built], rail: Option<&String>) -> Result<Option<(MosKind, String)>> {
    let arrays: Vec<&&Built> = parts.iter().filter(|part| part.inner.is_some()).collect();
    let Some(first) = arrays.first() else {
        return Ok(None);
    };
    if arrays.len() != parts.len() {
        return Err(Error::Invalid(format!("{block}: the {row} row mixes arrays with other parts, but its arrays share one tie ring")));
    }
    let (kind, net) = (first.kind.expect("an array has a kind"), first.tie.clone().expect("an array has a tie"));
    for part in &arrays {
        if part.kind != Some(kind) || part.tie.as_ref() != Some(&net) {
            return Err(Error::Invalid(format!(
                "{block}: array {} can't share the tie ring of the {row} row with array {}",
                part.piece.name, first.piece.name
            )));
        }
    }
    match rail {
        None => Err(Error::Invalid(format!("{block}: the tie ring of the {row} row ({net}) has no rail"))),
        Some(rail) if *rail != net => Err(Error::Invalid(format!("{block}: the tie ring of the {row} row ties to {net}, but the {row} rail is {rail}"))),
        Some(_) => Ok(Some((kind, net))),
    }
}

/// One tie ring around `inner`, with one well and one PSD for a PMOS row, and a landing
/// on its outer side that the rail can reach.
fn ring_piece(tech: &dyn Tech, name: &str, inner: Rect, kind: MosKind, net: &str) -> Piece {
    let rules = tech.rules();
    let mut cell = Cell::new(name);
    let ring_kind = match kind {
        MosKind::N => RingKind::Substrate,
        MosKind::P => RingKind::Well,
    };
    let outer = guard::draw(&mut cell, tech, inner, ring_kind, net);
    if kind == MosKind::P {
        cell.rect(Layer::PSD, inner.grow(-rules.psd_to_nactiv_in_nwell));
    }
    let landing = guard::rail_landing(&mut cell, tech, outer);
    cell.label(net, M2, landing);
    Piece::new(name, cell, vec![(net.to_string(), landing)], M2)
}

/// Parts of one row with where each goes: the point that `Floorplan::place` takes, with
/// the row's bottom at 0, and the ring around them last where the row has one.
struct RowPlan {
    placed: Vec<(Piece, Point, bool)>,
    height: i64,
}

impl RowPlan {
    /// Lay out a row from where each part's span begins. The arrays of an upper row and
    /// its ring are turned over, ring side up, and those of a lower row keep it down.
    fn new(tech: &dyn Tech, block: &str, upper: bool, parts: Vec<(Built, i64)>, ring: Option<(MosKind, String)>) -> Result<Self> {
        let which = if upper { "upper" } else { "lower" };
        let turn = |piece: Piece| if upper { piece.turned(Orientation::MX) } else { piece };
        let mut placed = Vec::new();

        // Place plain pieces as they are given, with their channel sides level
        let Some((kind, net)) = ring else {
            let mut height = 0;
            for (built, _) in &parts {
                height = height.max(built.piece.size()?.1);
            }
            for (built, x) in parts {
                let h = built.piece.size()?.1;
                let y = if upper { 0 } else { height - h };
                placed.push((built.piece, Point::new(x, y), false));
            }
            return Ok(Self { placed, height });
        };

        // Put the arrays' ring sides level, and the ring around all of them
        let mut shifted = Vec::new();
        let mut inner: Option<Rect> = None;
        for (built, x) in parts {
            let own = built.inner.expect("a ring row holds arrays only");
            let (dx, dy) = (x - built.span.0, -own.y0);
            let bbox = built.piece.cell.bbox().expect("a built array has shapes");
            let moved = own.translate(dx, dy);
            inner = Some(inner.map_or(moved, |r| r.union(&moved)));
            shifted.push((built.piece, bbox.translate(dx, dy)));
        }
        let inner = inner.ok_or_else(|| Error::Invalid(format!("{block}: the {which} row is empty")))?;
        let ring = ring_piece(tech, &format!("{block}_{which}_ring"), inner, kind, &net);
        let around = ring.cell.bbox().expect("a ring has shapes");
        let height = around.height();
        for (piece, bbox) in shifted {
            let y = if upper { around.y1 - bbox.y1 } else { bbox.y0 - around.y0 };
            placed.push((turn(piece), Point::new(bbox.x0, y), false));
        }
        placed.push((turn(ring), Point::new(around.x0, 0), true));
        Ok(Self { placed, height })
    }
}

impl Rows {
    pub fn build(self, tech: &dyn Tech) -> Result<Cell> {
        let grid = tech.grid();
        let snap = |v: i64| v.div_euclid(grid) * grid;
        let mut plan = Floorplan::new(&self.name, tech);

        // Build the parts, the arrays without rings or wells of their own
        let mut upper_parts = Vec::new();
        let mut lower_parts = Vec::new();
        let mut loose = false;
        for column in self.columns {
            let upper = column.upper.map(|part| Built::new(tech, part)).transpose()?;
            let lower = column.lower.map(|part| Built::new(tech, part)).transpose()?;
            loose |= upper.iter().chain(lower.iter()).any(|part| part.inner.is_none());
            upper_parts.push(upper);
            lower_parts.push(lower);
        }
        let upper_ring = row_ring(&self.name, "upper", &upper_parts.iter().flatten().collect::<Vec<_>>(), self.upper_rail.as_ref())?;
        let lower_ring = row_ring(&self.name, "lower", &lower_parts.iter().flatten().collect::<Vec<_>>(), self.lower_rail.as_ref())?;
        let ties: Vec<String> = upper_parts.iter().chain(lower_parts.iter()).flatten().filter(|part| part.inner.is_none()).filter_map(|part| part.tie.clone()).collect();

        // Size the columns, staggering the rows so that their gate landings do not line up
        let (space, stagger) = if loose { (COLUMN_SPACE, STAGGER) } else { (0, SHARED_STAGGER) };
        let mut x = 0;
        let mut upper_row = Vec::new();
        let mut lower_row = Vec::new();
        for (upper, lower) in upper_parts.into_iter().zip(lower_parts) {
            let mut width = upper.iter().chain(lower.iter()).map(Built::width).max().unwrap_or(0);
            if upper.is_some() && lower.is_some() {
                width += stagger;
            }
            if let Some(part) = lower {
                let at = snap(x + (width - part.width()) / 2 - stagger / 2).max(x);
                lower_row.push((part, at));
            }
            if let Some(part) = upper {
                let at = snap(x + (width - part.width()) / 2 + stagger / 2).min(x + width - part.width());
                upper_row.push((part, at));
            }
            x += width + space;
        }
        let lower = RowPlan::new(tech, &self.name, false, lower_row, lower_ring)?;
        let upper = RowPlan::new(tech, &self.name, true, upper_row, upper_ring)?;

        // Place the lower row, and note where the upper row's pins will lie across
        let lower_base = if self.lower_rail.is_some() { RAIL + ROW_GAP } else { 0 };
        let lower_top = lower_base + lower.height;
        let mut channel: Vec<ChannelPin> = Vec::new();
        let mut rail_pins: Vec<(String, PartPin, bool)> = Vec::new();
        for (piece, at, around) in lower.placed {
            let at = Point::new(at.x, at.y + lower_base);
            for pin in piece.pins_at(at)? {
                if Some(&pin.net) == self.lower_rail.as_ref() {
                    rail_pins.push((piece.name.clone(), pin, false));
                } else {
                    channel.push(ChannelPin { part: piece.name.clone(), pin, upper: false });
                }
            }
            if around {
                plan.place_around(piece, at)?;
            } else {
                plan.place(piece, at)?;
            }
        }
        let mut upper_pieces = Vec::new();
        for (piece, at, around) in upper.placed {
            for pin in piece.pins_at(at)? {
                if Some(&pin.net) == self.upper_rail.as_ref() {
                    rail_pins.push((piece.name.clone(), pin, true));
                } else {
                    channel.push(ChannelPin { part: piece.name.clone(), pin, upper: true });
                }
            }
            upper_pieces.push((piece, at, around));
        }
        // Keep the nets that join two parts or leave the block
        let port_nets: Vec<&str> = self.ports.iter().map(|p| p.0.as_str()).collect();
        let mut spans: BTreeMap<String, (i64, i64, usize, usize)> = BTreeMap::new();
        for pin in &channel {
            let entry = spans.entry(pin.pin.net.clone()).or_insert((i64::MAX, i64::MIN, 0, 0));
            entry.0 = entry.0.min(pin.pin.rect.x0 - JOG_REACH);
            entry.1 = entry.1.max(pin.pin.rect.x1 + JOG_REACH);
            entry.2 += 1;
            entry.3 += usize::from(pin.upper);
        }
        let mut parts_of: BTreeMap<&str, Vec<&str>> = BTreeMap::new();
        for pin in &channel {
            let parts = parts_of.entry(pin.pin.net.as_str()).or_default();
            if !parts.contains(&pin.part.as_str()) {
                parts.push(pin.part.as_str());
            }
        }
        let wanted: Vec<String> = spans
            .keys()
            .filter(|net| parts_of[net.as_str()].len() > 1 || port_nets.contains(&net.as_str()))
            .cloned()
            .collect();

        // Refuse a part's own tie ring that would be left floating
        for net in &ties {
            let railed = self.upper_rail.as_ref() == Some(net) || self.lower_rail.as_ref() == Some(net);
            if !railed && !wanted.contains(net) {
                return Err(Error::Invalid(format!("{}: the tie rings of {net} reach no rail and no other part", self.name)));
            }
        }

        // Give each net a track, counting the lower row's nets up from the bottom and the
        // upper row's down from the top, so that few straps cross the channel
        let mut lower_tracks: Vec<Vec<(i64, i64)>> = Vec::new();
        let mut upper_tracks: Vec<Vec<(i64, i64)>> = Vec::new();
        let mut chosen: Vec<(String, bool, usize)> = Vec::new();
        let mut order: Vec<&String> = wanted.iter().collect();
        order.sort_by_key(|net| spans[*net].0);
        for net in order {
            let (x0, x1, count, upper) = spans[net];
            let on_upper = 2 * upper > count;
            let tracks = if on_upper { &mut upper_tracks } else { &mut lower_tracks };
            let free = |used: &Vec<(i64, i64)>| used.iter().all(|&(a, b)| x1 + TRACK_PITCH <= a || b + TRACK_PITCH <= x0);
            let index = match tracks.iter().position(free) {
                Some(index) => index,
                None => {
                    tracks.push(Vec::new());
                    tracks.len() - 1
                }
            };
            tracks[index].push((x0, x1));
            chosen.push((net.clone(), on_upper, index));
        }
        let total = lower_tracks.len() + upper_tracks.len();
        let track_of: BTreeMap<String, usize> = chosen
            .into_iter()
            .map(|(net, on_upper, index)| (net, if on_upper { total - 1 - index } else { index }))
            .collect();

        // Place the upper row over the channel
        let channel_low = lower_top + ROW_GAP;
        let channel_high = channel_low + (total as i64) * TRACK_PITCH;
        let upper_base = channel_high + ROW_GAP;
        let mut upper_top = upper_base + upper.height;
        for (piece, at, around) in upper_pieces {
            let at = Point::new(at.x, at.y + upper_base);
            let rect = if around { plan.place_around(piece, at)? } else { plan.place(piece, at)? };
            upper_top = upper_top.max(rect.y1);
        }
        for pin in channel.iter_mut().filter(|p| p.upper) {
            pin.pin.rect = pin.pin.rect.translate(0, upper_base);
        }
        for (_, pin, upper) in rail_pins.iter_mut() {
            if *upper {
                pin.rect = pin.rect.translate(0, upper_base);
            }
        }

        // Draw the tracks
        let mut track_pins: BTreeMap<String, PartPin> = BTreeMap::new();
        for net in &wanted {
            let (x0, x1, _, _) = spans[net];
            let y = channel_low + track_of[net] as i64 * TRACK_PITCH + TRACK_PITCH / 2;
            let rect = Rect::new(snap(x0), y - STRAP / 2, snap(x1 + grid - 1), y + STRAP / 2);
            plan.rect(net, M4, rect)?;
            track_pins.insert(net.clone(), plan.drawn_pin(net, M4, rect));
        }

        // Reach each track from its pins, the narrow landings first because a track has room to step aside
        // and start again with a pin that found no way put first, a bounded number of times
        let mut pending: Vec<&ChannelPin> = channel.iter().filter(|p| track_pins.contains_key(&p.pin.net)).collect();
        pending.sort_by_key(|p| p.pin.rect.width());
        let mark = plan.mark();
        let mut attempts = 0;
        'attempt: loop {
            for (index, pin) in pending.iter().enumerate() {
                let track = &track_pins[&pin.pin.net];
                if let Err(error) = drop_to(&mut plan, &pin.pin, track, &pin.part) {
                    attempts += 1;
                    if index == 0 || attempts >= MAX_ATTEMPTS {
                        return Err(error);
                    }
                    plan.rollback(mark);
                    let stuck = pending.remove(index);
                    pending.insert(0, stuck);
                    continue 'attempt;
                }
            }
            break;
        }

        // Draw the rails and tie each part to its own
        let extent = plan.extent();
        let (left, right) = (extent.x0, extent.x1);
        let mut rails: BTreeMap<bool, PartPin> = BTreeMap::new();
        if let Some(net) = &self.lower_rail {
            let rect = Rect::new(left, 0, right, RAIL);
            plan.rect(net, M4, rect)?;
            rails.insert(false, plan.drawn_pin(net, M4, rect));
        }
        if let Some(net) = &self.upper_rail {
            let y = upper_top + ROW_GAP;
            let rect = Rect::new(left, y, right, y + RAIL);
            plan.rect(net, M4, rect)?;
            rails.insert(true, plan.drawn_pin(net, M4, rect));
        }
        for (part, pin, upper) in &rail_pins {
            let rail = rails.get(upper).ok_or_else(|| Error::Invalid(format!("{}: no rail for {} of {part}", self.name, pin.net)))?;
            drop_to(&mut plan, pin, rail, part)?;
        }

        // Label the ports on their tracks or rails
        for (net, _) in &self.ports {
            if let Some(track) = track_pins.get(net) {
                plan.port(net, M4, track.rect)?;
            } else if let Some(rail) = rails.values().find(|r| &r.net == net) {
                plan.port(net, M4, rail.rect)?;
            } else {
                return Err(Error::Invalid(format!("{}: port {net} has no track or rail", self.name)));
            }
        }

        let mut cell = plan.build()?;
        let names: Vec<&str> = self.ports.iter().map(|p| p.0.as_str()).collect();
        order_ports(&mut cell, &names)?;
        for (net, direction) in &self.ports {
            cell.set_direction(net, *direction)?;
        }
        Ok(cell)
    }
}

/// A vertical Metal3 strap from a pin to a track or rail, at the first place along the pin
/// where it clashes with nothing, else from the end of a short Metal2 jog off the pin.
pub fn drop_to(plan: &mut Floorplan, pin: &PartPin, to: &PartPin, part: &str) -> Result<PartPin> {
    if let Some(run) = drop_from(plan, pin, to)? {
        return Ok(run);
    }
    for step in 1..=JOG_STEPS {
        for sign in [1, -1] {
            let mark = plan.mark();
            let x = if sign > 0 { pin.rect.x1 } else { pin.rect.x0 };
            let end = x + sign * step * STRAP;
            let jog = Rect::new(x.min(end), pin.rect.y0, x.max(end), pin.rect.y1).union(&pin.rect);
            if plan.rect(&pin.net, pin.layer, jog).is_ok() && plan.clash_since(mark).is_none() {
                let landing = Rect::new(end.min(end - sign * (STRAP + 100)), jog.y0, end.max(end - sign * (STRAP + 100)), jog.y1);
                let foot = plan.drawn_pin(&pin.net, pin.layer, landing);
                if let Some(run) = drop_from(plan, &foot, to)? {
                    return Ok(run);
                }
            }
            plan.rollback(mark);
        }
    }
    let reason = plan.refused.clone().unwrap_or_else(|| "the track does not reach the pin".to_string());
    Err(Error::Invalid(format!("{}: no free way from {} of {part} at {} ({reason})", plan.name, pin.net, pin.rect)))
}

fn drop_from(plan: &mut Floorplan, pin: &PartPin, to: &PartPin) -> Result<Option<PartPin>> {
    let grid = plan.grid();
    let centre = pin.rect.centre().x.div_euclid(grid) * grid;
    let mut candidates = vec![centre];
    if pin.rect.width() >= STRAP + 100 {
        let (low, high) = (pin.rect.x0 + STRAP / 2 + 50, pin.rect.x1 - STRAP / 2 - 50);
        let mut x = low;
        while x <= high {
            candidates.push(x.div_euclid(grid) * grid);
            x += 100;
        }
        candidates.sort_by_key(|&x| (x - centre).abs());
    }
    for x in candidates {
        if x - STRAP / 2 < to.rect.x0 || x + STRAP / 2 > to.rect.x1 {
            continue;
        }
        if let Some(run) = plan.try_run(&pin.net, M3, STRAP, Along::X(x), &[pin.clone(), to.clone()])? {
            return Ok(Some(run));
        }
    }
    Ok(None)
}

/// Put the cell's ports in the schematic's order.
pub fn order_ports(cell: &mut Cell, ports: &[&str]) -> Result<()> {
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
    use crate::cell::{Instance, Shape};
    use crate::tech::by_name;
    use crate::write::spice;
    use std::rc::Rc;

    fn ports_of(ports: &[(&str, Direction)]) -> Vec<(String, Direction)> {
        ports.iter().map(|(net, direction)| (net.to_string(), *direction)).collect()
    }

    fn inverter_rows(ports: &[(&str, Direction)]) -> Rows {
        let p = array("p", MosKind::P, 1000, &[("p", "y", "a", "vdd")], "A");
        let n = array("n", MosKind::N, 500, &[("n", "y", "a", "vss")], "A");
        Rows {
            name: "inv".to_string(),
            columns: vec![column(Some(&p), Some(&n))],
            upper_rail: Some("vdd".to_string()),
            lower_rail: Some("vss".to_string()),
            ports: ports_of(ports),
        }
    }

    /// An inverter driving a transmission gate: two PMOS and two NMOS arrays.
    fn gate_rows() -> Rows {
        let columns = vec![
            column(Some(&array("ip", MosKind::P, 1000, &[("p", "y", "a", "vdd")], "AA")), Some(&array("in", MosKind::N, 500, &[("n", "y", "a", "vss")], "AA"))),
            column(Some(&array("tp", MosKind::P, 500, &[("t", "q", "cb", "y")], "A")), Some(&array("tn", MosKind::N, 500, &[("t", "q", "c", "y")], "A"))),
        ];
        Rows {
            name: "gate".to_string(),
            columns,
            upper_rail: Some("vdd".to_string()),
            lower_rail: Some("vss".to_string()),
            ports: ports_of(&[
                ("a", Direction::Input),
                ("c", Direction::Input),
                ("cb", Direction::Input),
                ("q", Direction::Output),
                ("vdd", Direction::Inout),
                ("vss", Direction::Inout),
            ]),
        }
    }

    fn shapes_on(shapes: &[Shape], layer: Layer) -> Vec<Rect> {
        shapes.iter().filter(|s| s.layer == layer).map(|s| s.rect).collect()
    }

    fn refusal(rows: Rows) -> String {
        let tech = by_name("ihp-sg13g2").unwrap();
        match rows.build(tech.as_ref()) {
            Err(Error::Invalid(text)) => text,
            other => panic!("expected a refusal, got {:?}", other.map(|cell| cell.name)),
        }
    }

    #[test]
    fn inverter_is_wired_through_the_channel() {
        let tech = by_name("ihp-sg13g2").unwrap();
        let ports = [("a", Direction::Input), ("y", Direction::Output), ("vdd", Direction::Inout), ("vss", Direction::Inout)];
        let cell = inverter_rows(&ports).build(tech.as_ref()).unwrap();
        assert_eq!(cell.ports, ["a", "y", "vdd", "vss"]);
        assert_eq!(cell.direction("y"), Direction::Output);
        let labels: Vec<(&str, Layer)> = cell.pins.iter().map(|p| (p.name.as_str(), p.layer)).collect();
        assert!(labels.contains(&("a", M4)) && labels.contains(&("vdd", M4)), "{labels:?}");
        let text = spice::flat(&Rc::new(cell), tech.as_ref(), "test").unwrap();
        assert!(text.contains("xn_n y a vss vss sg13_lv_nmos w=0.5u"), "{text}");
        assert!(text.contains("xp_p y a vdd vdd sg13_lv_pmos w=1u"), "{text}");
    }

    #[test]
    fn port_without_metal_is_refused() {
        let ports = [("a", Direction::Input), ("y", Direction::Output), ("en", Direction::Input)];
        let text = refusal(inverter_rows(&ports));
        assert!(text.contains("port en has no track or rail"), "{text}");
    }

    #[test]
    fn tie_ring_left_floating_is_refused() {
        let tech = by_name("ihp-sg13g2").unwrap();
        let p = array("p", MosKind::P, 1000, &[("p", "y", "a", "vdd")], "A").piece(tech.as_ref()).unwrap().turned(Orientation::MX);
        let n = array("n", MosKind::N, 500, &[("n", "y", "a", "vss")], "A").piece(tech.as_ref()).unwrap();
        let rows = Rows {
            name: "inv".to_string(),
            columns: vec![Column {
                upper: Some(Part::Piece { piece: p, tie: Some("vdd".to_string()) }),
                lower: Some(Part::Piece { piece: n, tie: Some("vss".to_string()) }),
            }],
            upper_rail: None,
            lower_rail: Some("vss".to_string()),
            ports: ports_of(&[("a", Direction::Input), ("y", Direction::Output), ("vss", Direction::Inout)]),
        };
        let text = refusal(rows);
        assert!(text.contains("tie rings of vdd reach no rail"), "{text}");
    }

    #[test]
    fn a_row_of_two_arrays_has_one_ring_and_one_well() {
        let tech = by_name("ihp-sg13g2").unwrap();
        let cell = gate_rows().build(tech.as_ref()).unwrap();
        let shapes = cell.flat_shapes();
        let wells = shapes_on(&shapes, Layer::NWell);
        println!("gate is {}, with {} NWell", cell.bbox().unwrap(), wells.len());
        assert_eq!(wells.len(), 1, "one NWell over the PMOS row");

        // Find one ring a row, and every array inside its own row's ring
        let rings: Vec<&Instance> = cell.instances.iter().filter(|i| i.name.ends_with("_ring")).collect();
        let names: Vec<&str> = rings.iter().map(|i| i.name.as_str()).collect();
        assert_eq!(names, ["gate_lower_ring", "gate_upper_ring"]);
        let ring_box = |name: &str| {
            let ring = cell.instances.iter().find(|i| i.name == name).unwrap();
            ring.transform.apply_rect(&ring.cell.bbox().unwrap())
        };
        let records = cell.flat_arrays();
        assert_eq!(records.len(), 4);
        for record in &records {
            let pmos = record.name.starts_with("ip/") || record.name.starts_with("tp/");
            let ring = if pmos { ring_box("gate_upper_ring") } else { ring_box("gate_lower_ring") };
            assert!(ring.contains(&record.extent), "{} at {} lies outside its row's ring {ring}", record.name, record.extent);
            assert_eq!(wells[0].contains(&record.extent), pmos, "{} and the NWell", record.name);
            assert!(pmos || !wells[0].intersects(&record.extent), "{} touches the NWell", record.name);
        }

        // Count the Activ: one a row of fingers and four sides a ring
        assert_eq!(shapes_on(&shapes, Layer::Activ).len(), 4 + 2 * 4);
        for instance in cell.instances.iter().filter(|i| !i.name.ends_with("_ring")) {
            assert!(shapes_on(&instance.cell.shapes, Layer::NWell).is_empty(), "array {} draws its own NWell", instance.name);
            assert_eq!(shapes_on(&instance.cell.shapes, Layer::Activ).len(), 1, "array {} draws its own ring", instance.name);
        }
    }

    #[test]
    fn every_array_keeps_a_dummy_at_each_end_tied_to_its_rail() {
        let tech = by_name("ihp-sg13g2").unwrap();
        let cell = Rc::new(gate_rows().build(tech.as_ref()).unwrap());
        for record in cell.flat_arrays() {
            assert_eq!(record.row_ends, [(true, true)], "{}", record.name);
        }
        let text = spice::flat(&cell, tech.as_ref(), "test").unwrap();
        let dummies: Vec<&str> = text.lines().filter(|l| l.starts_with("xdum")).collect();
        println!("{}", dummies.join("\n"));
        assert_eq!(dummies.len(), 8);
        for line in dummies {
            let words: Vec<&str> = line.split_whitespace().collect();
            let rail = if words[5] == "sg13_lv_pmos" { "vdd" } else { "vss" };
            assert_eq!((words[2], words[4]), (rail, rail), "gate and bulk of {}", words[0]);
            assert_eq!(words[1], words[3], "{} sits on one net", words[0]);
        }
    }

    #[test]
    fn each_ring_reaches_its_rail() {
        let tech = by_name("ihp-sg13g2").unwrap();
        let cell = gate_rows().build(tech.as_ref()).unwrap();
        let straps = shapes_on(&cell.shapes, M3);
        for (ring, net) in [("gate_upper_ring", "vdd"), ("gate_lower_ring", "vss")] {
            let instance = cell.instances.iter().find(|i| i.name == ring).unwrap();
            let landing = instance.transform.apply_rect(&shapes_on(&instance.cell.shapes, M2)[0]);
            let rail = cell.pins.iter().find(|p| p.name == net && p.layer == M4).unwrap().rect;
            let joined = straps.iter().any(|strap| strap.intersects(&landing) && strap.intersects(&rail));
            println!("{ring}: landing {landing}, rail {rail}, joined {joined}");
            assert!(joined, "no Metal3 strap joins the landing of {ring} to the {net} rail");
            let cut = |layer, over: Rect| shapes_on(&cell.shapes, layer).iter().any(|via| over.contains(via));
            assert!(cut(Layer::Via(2), landing) && cut(Layer::Via(3), rail), "{ring} lacks a via onto its landing or its rail");
        }
    }

    #[test]
    fn a_ring_row_without_its_rail_is_refused() {
        let mut rows = gate_rows();
        rows.upper_rail = None;
        let text = refusal(rows);
        assert!(text.contains("the tie ring of the upper row (vdd) has no rail"), "{text}");
        let mut rows = gate_rows();
        rows.lower_rail = None;
        let text = refusal(rows);
        assert!(text.contains("the tie ring of the lower row (vss) has no rail"), "{text}");
    }

    #[test]
    fn a_ring_row_on_the_wrong_rail_is_refused() {
        let mut rows = gate_rows();
        rows.upper_rail = Some("vss".to_string());
        let text = refusal(rows);
        assert!(text.contains("the tie ring of the upper row ties to vdd, but the upper rail is vss"), "{text}");

        // Turn the rows over, NMOS above
        let mut rows = gate_rows();
        for column in rows.columns.iter_mut() {
            std::mem::swap(&mut column.upper, &mut column.lower);
        }
        let text = refusal(rows);
        assert!(text.contains("the tie ring of the upper row ties to vss, but the upper rail is vdd"), "{text}");
    }

    #[test]
    fn nmos_and_pmos_arrays_in_one_row_are_refused() {
        let mut rows = gate_rows();
        rows.columns[1].lower = Some(Part::Array(array("tq", MosKind::P, 500, &[("t", "q", "cb", "y")], "A")));
        let text = refusal(rows);
        assert!(text.contains("array tq can't share the tie ring of the lower row with array in"), "{text}");
    }

    #[test]
    fn arrays_and_other_parts_in_one_row_are_refused() {
        let tech = by_name("ihp-sg13g2").unwrap();
        let mut rows = gate_rows();
        let piece = array("tq", MosKind::N, 500, &[("t", "q", "c", "y")], "A").piece(tech.as_ref()).unwrap();
        rows.columns[1].lower = Some(Part::Piece { piece, tie: Some("vss".to_string()) });
        let text = refusal(rows);
        assert!(text.contains("the lower row mixes arrays with other parts"), "{text}");
    }
}
