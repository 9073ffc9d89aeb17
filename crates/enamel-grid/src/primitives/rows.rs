//! Logic in two rows around a wiring channel

use std::collections::BTreeMap;

use crate::cell::{Cell, Direction, Layer};
use crate::error::{Error, Result};
use crate::geom::{Orientation, Point, Rect};
use crate::primitives::floorplan::{Along, Floorplan, PartPin, Piece};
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

    /// Net of the array's tie ring, as the array draws it.
    pub fn tie(&self) -> String {
        MosArray::new(&self.name, self.kind).rail
    }

    pub fn inner_gate(mut self, net: &str) -> Self {
        self.inner_gate = Some(net.to_string());
        self
    }

    /// Build the array as a piece whose pins are what the channel must reach: every
    /// gate landing, the tie ring's landing and the tracks of nets other than the ring's,
    /// which the array joins to its ring itself.
    pub fn piece(&self, tech: &dyn Tech) -> Result<Piece> {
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
        let (cell, ports) = builder.build(tech)?;
        let rail = ports.rail.clone().map(|r| r.0);
        let mut pins: Vec<(String, Rect)> = ports.tracks.iter().filter(|(net, _)| Some(net) != rail.as_ref()).cloned().collect();
        pins.extend(ports.gates.iter().cloned());
        pins.extend(ports.rail.iter().cloned());
        Ok(Piece::new(&self.name, cell, pins, M2))
    }
}

/// A column of the block: a part in the upper row and one in the lower row.
pub struct Column {
    pub upper: Option<Piece>,
    pub lower: Option<Piece>,
    /// Nets of the parts' tie rings, which must reach a rail or a track.
    pub ties: Vec<String>,
}

/// Build a PMOS array over an NMOS array, both with their inner gates facing the channel.
pub fn column(tech: &dyn Tech, upper: Option<&Array>, lower: Option<&Array>) -> Result<Column> {
    let ties = upper.iter().chain(lower.iter()).map(|a| a.tie()).collect();
    let upper = upper.map(|a| a.piece(tech).map(|p| p.turned(Orientation::MX))).transpose()?;
    let lower = lower.map(|a| a.piece(tech)).transpose()?;
    Ok(Column { upper, lower, ties })
}

/// Two rows of parts with a channel of Metal4 tracks between them, one track a net,
/// reached from each pin by a Metal3 strap. The upper row's parts tie to a rail above
/// them and the lower row's to a rail below, where a rail is named.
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

impl Rows {
    pub fn build(self, tech: &dyn Tech) -> Result<Cell> {
        let grid = tech.grid();
        let snap = |v: i64| v.div_euclid(grid) * grid;
        let mut plan = Floorplan::new(&self.name, tech);

        // Size the columns
        let mut widths = Vec::new();
        let mut lower_height = 0;
        for column in &self.columns {
            let mut width = 0;
            for piece in column.upper.iter().chain(column.lower.iter()) {
                width = width.max(piece.size()?.0);
            }
            if column.upper.is_some() && column.lower.is_some() {
                width += STAGGER;
            }
            if let Some(lower) = &column.lower {
                lower_height = lower_height.max(lower.size()?.1);
            }
            widths.push(width);
        }

        // Place the lower row with its tops level, and note where the upper row's pins will lie across
        let lower_base = if self.lower_rail.is_some() { RAIL + ROW_GAP } else { 0 };
        let lower_top = lower_base + lower_height;
        let mut x = 0;
        let mut upper_pieces = Vec::new();
        let mut channel: Vec<ChannelPin> = Vec::new();
        let mut rail_pins: Vec<(String, PartPin, bool)> = Vec::new();
        let mut ties: Vec<String> = Vec::new();
        for (column, width) in self.columns.into_iter().zip(&widths) {
            ties.extend(column.ties);
            if let Some(lower) = column.lower {
                let (w, h) = lower.size()?;
                let at = Point::new(snap(x + (width - w) / 2 - STAGGER / 2).max(x), lower_top - h);
                for pin in lower.pins_at(at)? {
                    if Some(&pin.net) == self.lower_rail.as_ref() {
                        rail_pins.push((lower.name.clone(), pin, false));
                    } else {
                        channel.push(ChannelPin { part: lower.name.clone(), pin, upper: false });
                    }
                }
                plan.place(lower, at)?;
            }
            if let Some(upper) = column.upper {
                let w = upper.size()?.0;
                let at = Point::new(snap(x + (width - w) / 2 + STAGGER / 2).min(x + width - w), 0);
                for pin in upper.pins_at(at)? {
                    if Some(&pin.net) == self.upper_rail.as_ref() {
                        rail_pins.push((upper.name.clone(), pin, true));
                    } else {
                        channel.push(ChannelPin { part: upper.name.clone(), pin, upper: true });
                    }
                }
                upper_pieces.push((upper, at.x));
            }
            x += width + COLUMN_SPACE;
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

        // Refuse a tie ring that would be left floating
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
        let mut upper_top = upper_base;
        for (piece, px) in upper_pieces {
            let rect = plan.place(piece, Point::new(px, upper_base))?;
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
    use crate::tech::by_name;
    use crate::write::spice;
    use std::rc::Rc;

    fn inverter_rows(ports: &[(&str, Direction)]) -> Rows {
        let tech = by_name("ihp-sg13g2").unwrap();
        let p = array("p", MosKind::P, 1000, &[("p", "y", "a", "vdd")], "A");
        let n = array("n", MosKind::N, 500, &[("n", "y", "a", "vss")], "A");
        Rows {
            name: "inv".to_string(),
            columns: vec![column(tech.as_ref(), Some(&p), Some(&n)).unwrap()],
            upper_rail: Some("vdd".to_string()),
            lower_rail: Some("vss".to_string()),
            ports: ports.iter().map(|(net, direction)| (net.to_string(), *direction)).collect(),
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
        let tech = by_name("ihp-sg13g2").unwrap();
        let ports = [("a", Direction::Input), ("y", Direction::Output), ("en", Direction::Input)];
        let result = inverter_rows(&ports).build(tech.as_ref());
        assert!(matches!(result, Err(Error::Invalid(ref text)) if text.contains("port en has no track or rail")), "{result:?}");
    }

    #[test]
    fn tie_ring_left_floating_is_refused() {
        let tech = by_name("ihp-sg13g2").unwrap();
        let mut rows = inverter_rows(&[("a", Direction::Input), ("y", Direction::Output), ("vss", Direction::Inout)]);
        rows.upper_rail = None;
        let result = rows.build(tech.as_ref());
        assert!(matches!(result, Err(Error::Invalid(ref text)) if text.contains("tie rings of vdd reach no rail")), "{result:?}");
    }
}
