//! Matched transistor arrays

use std::collections::BTreeSet;

use crate::cell::{ArrayRecord, Cell, Device, Layer, Param};
use crate::error::{check_grid, check_range, Error, Result};
use crate::geom::Rect;
use crate::primitives::guard::{self, RingKind};
use crate::tech::{MosKind, Tech};

/// One logical device of an array.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct MosDevice {
    pub name: String,
    pub drain: String,
    pub gate: String,
    pub source: String,
}

/// Fingers of one or two gate nets on one Activ row, with shared diffusion,
/// a dummy finger at each end and a tie ring around the row.
#[derive(Clone, Debug)]
pub struct MosArray {
    pub name: String,
    pub kind: MosKind,
    /// Gate length in nanometres, or None for the kit's shortest.
    pub length: Option<i64>,
    /// Width of one finger in nanometres.
    pub finger_width: i64,
    pub devices: Vec<MosDevice>,
    /// The device of every finger from left to right, as letters: A is the first device.
    pub order: String,
    pub dummies: bool,
    pub ring: bool,
    /// Draw the NWell and PSD of a PMOS array. A row that holds several arrays in one
    /// ring and one well turns this off and draws them once.
    pub well: bool,
    /// Width of the Metal2 tracks that carry the source and drain nets, or
    /// None for the widest that needs no wide-metal space.
    pub track_width: Option<i64>,
    /// Net of the tie ring, the bulk and the dummy gates.
    pub rail: String,
    /// Gate net strapped above the row, or None for the gate of the first finger.
    pub top_gate: Option<String>,
    /// Gate nets landed at the left end of their bus instead of its centre.
    pub left_landings: Vec<String>,
    /// Source and drain nets from the bottom track to the top, or empty for their order along the row.
    pub track_order: Vec<String>,
    /// Extra space between the gate buses and the tie ring, in nanometres.
    pub ring_clearance: i64,
    /// Vias from each gate bus to its Metal2 landing.
    pub gate_vias: usize,
    /// Run every source and drain track the whole length of the row, so that it can be reached anywhere along it.
    pub full_tracks: bool,
}

/// Where an array's nets can be reached, in the array's coordinates.
#[derive(Clone, Debug, Default)]
pub struct MosPorts {
    /// Metal2 track of each source and drain net.
    pub tracks: Vec<(String, Rect)>,
    /// Metal2 landing of each gate net.
    pub gates: Vec<(String, Rect)>,
    /// Metal2 landing on the tie ring.
    pub rail: Option<(String, Rect)>,
}

impl MosPorts {
    /// Every port with its net, for a stack.
    pub fn all(&self) -> Vec<(String, Rect)> {
        self.tracks.iter().chain(self.gates.iter()).chain(self.rail.iter()).cloned().collect()
    }
}

impl MosArray {
    pub fn new(name: &str, kind: MosKind) -> Self {
        Self {
            name: name.to_string(),
            kind,
            length: None,
            finger_width: 1000,
            devices: Vec::new(),
            order: String::new(),
            dummies: true,
            ring: true,
            well: true,
            track_width: None,
            rail: match kind {
                MosKind::N => "vss".to_string(),
                MosKind::P => "vdd".to_string(),
            },
            top_gate: None,
            left_landings: Vec::new(),
            track_order: Vec::new(),
            ring_clearance: 0,
            gate_vias: 1,
            full_tracks: false,
        }
    }

    pub fn device(mut self, name: &str, drain: &str, gate: &str, source: &str) -> Self {
        self.devices.push(MosDevice {
            name: name.to_string(),
            drain: drain.to_string(),
            gate: gate.to_string(),
            source: source.to_string(),
        });
        self
    }

    pub fn order(mut self, order: &str) -> Self {
        self.order = order.to_string();
        self
    }

    pub fn length(mut self, nm: i64) -> Self {
        self.length = Some(nm);
        self
    }

    pub fn track_width(mut self, nm: i64) -> Self {
        self.track_width = Some(nm);
        self
    }

    /// Strap this gate net above the row, and the other below it.
    pub fn top_gate(mut self, net: &str) -> Self {
        self.top_gate = Some(net.to_string());
        self
    }

    /// Order the source and drain tracks from the bottom up.
    pub fn tracks(mut self, nets: &[&str]) -> Self {
        self.track_order = nets.iter().map(|n| n.to_string()).collect();
        self
    }

    /// Keep the tie ring this much further from the gate buses.
    pub fn ring_clearance(mut self, nm: i64) -> Self {
        self.ring_clearance = nm;
        self
    }

    /// Join each gate bus to its landing through this many vias, as many as the bus holds.
    pub fn gate_vias(mut self, count: usize) -> Self {
        self.gate_vias = count;
        self
    }

    /// Run every track the whole length of the row.
    pub fn full_tracks(mut self) -> Self {
        self.full_tracks = true;
        self
    }

    /// Leave the tie ring, the NWell and the PSD to a row that holds this array with others.
    /// The rail's track then joins nothing, and the dummies' ties reach down to where the
    /// ring would lie, for the row's ring to take them.
    pub fn in_row(mut self) -> Self {
        self.ring = false;
        self.well = false;
        self
    }

    /// Land this gate net at the left end of its bus.
    pub fn land_left(mut self, net: &str) -> Self {
        self.left_landings.push(net.to_string());
        self
    }

    pub fn finger_width(mut self, nm: i64) -> Self {
        self.finger_width = nm;
        self
    }

    fn finger_devices(&self) -> Result<Vec<usize>> {
        self.order
            .chars()
            .map(|letter| {
                let index = (letter as u32).wrapping_sub('A' as u32) as usize;
                if letter.is_ascii_uppercase() && index < self.devices.len() {
                    Ok(index)
                } else {
                    Err(Error::Invalid(format!("array {}: finger '{letter}' names no device", self.name)))
                }
            })
            .collect()
    }

    /// The net of every diffusion region, left to right, between and beside the fingers.
    fn diffusion_nets(&self, fingers: &[usize]) -> Result<Vec<String>> {
        let first = &self.devices[fingers[0]];
        'start: for start in [&first.source, &first.drain] {
            let mut nets = vec![start.clone()];
            for &index in fingers {
                let device = &self.devices[index];
                let left = nets.last().unwrap();
                let right = if *left == device.source {
                    device.drain.clone()
                } else if *left == device.drain {
                    device.source.clone()
                } else {
                    continue 'start;
                };
                nets.push(right);
            }
            return Ok(nets);
        }
        Err(Error::Invalid(format!(
            "array {}: fingers {} can't share diffusion with these source and drain nets",
            self.name, self.order
        )))
    }

    fn check(&self, tech: &dyn Tech) -> Result<Vec<usize>> {
        let limits = tech.mos(self.kind);
        check_grid(&format!("array {} finger width", self.name), self.finger_width, tech.grid())?;
        let length = self.length.unwrap_or(limits.l_min);
        check_grid(&format!("array {} length", self.name), length, tech.grid())?;
        check_range(
            &format!("array {} finger width (nm)", self.name),
            self.finger_width as f64,
            limits.w_min as f64,
            limits.w_max as f64,
        )?;
        check_range(&format!("array {} length (nm)", self.name), length as f64, limits.l_min as f64, limits.l_max as f64)?;
        if self.devices.is_empty() || self.order.is_empty() {
            return Err(Error::Invalid(format!("array {} has no fingers", self.name)));
        }
        let fingers = self.finger_devices()?;
        check_range(&format!("array {} fingers", self.name), fingers.len() as f64, 1.0, limits.fingers_max as f64)?;
        for (index, device) in self.devices.iter().enumerate() {
            if !fingers.contains(&index) {
                return Err(Error::Invalid(format!("array {}: device {} has no finger", self.name, device.name)));
            }
        }
        let gates: BTreeSet<&str> = self.devices.iter().map(|d| d.gate.as_str()).collect();
        if gates.len() > 2 {
            return Err(Error::Invalid(format!("array {}: more than two gate nets", self.name)));
        }
        Ok(fingers)
    }

    /// Draw the array and list its devices.
    pub fn build(&self, tech: &dyn Tech) -> Result<(Cell, MosPorts)> {
        let fingers = self.check(tech)?;
        let nets = self.diffusion_nets(&fingers)?;
        let rules = tech.rules();
        let grid = tech.grid();
        let snap = |v: i64| v.div_euclid(grid) * grid;
        let mut cell = Cell::new(&self.name);
        let mut ports = MosPorts::default();

        let length = self.length.unwrap_or(tech.mos(self.kind).l_min);
        let width = self.finger_width;
        let dummy = usize::from(self.dummies);

        // Give every gate its device, None for a dummy
        let mut gate_devices: Vec<Option<usize>> = Vec::new();
        gate_devices.extend(std::iter::repeat_n(None, dummy));
        gate_devices.extend(fingers.iter().map(|&f| Some(f)));
        gate_devices.extend(std::iter::repeat_n(None, dummy));
        let gates = gate_devices.len() as i64;

        // Dummies repeat the end nets, so both their sides sit on one net
        let mut region_nets = Vec::new();
        if self.dummies {
            region_nets.push(nets[0].clone());
        }
        region_nets.extend(nets.iter().cloned());
        if self.dummies {
            region_nets.push(nets.last().unwrap().clone());
        }

        // Place the row
        let sd_inner = 2 * rules.cont_to_gate + rules.cont_size;
        let sd_outer = rules.cont_in_activ + rules.cont_size + rules.cont_to_gate;
        let pitch = sd_inner + length;
        let row_length = 2 * sd_outer + gates * length + (gates - 1) * sd_inner;
        cell.rect(Layer::Activ, Rect::new(0, 0, row_length, width));
        let gate_left: Vec<i64> = (0..gates).map(|i| sd_outer + i * pitch).collect();
        let mut strip_x = vec![rules.cont_in_activ + rules.cont_size / 2];
        strip_x.extend(gate_left.iter().map(|g| g + length + rules.cont_to_gate + rules.cont_size / 2));

        // Give each source and drain net a Metal2 track over the row
        let mut track_nets: Vec<String> = Vec::new();
        for net in &region_nets {
            if !track_nets.contains(net) {
                track_nets.push(net.clone());
            }
        }
        if !self.track_order.is_empty() {
            let mut ordered: Vec<String> = self.track_order.iter().filter(|n| track_nets.contains(n)).cloned().collect();
            if ordered.len() != track_nets.len() {
                return Err(Error::Invalid(format!("array {}: track order {:?} does not name every net of {:?}", self.name, self.track_order, track_nets)));
            }
            std::mem::swap(&mut ordered, &mut track_nets);
        }
        let track_width = self.track_width.unwrap_or(rules.metal_wide_width - 2 * grid).max(rules.m2_width);
        let track_pitch = track_width + rules.m2_space;
        let tracks = track_nets.len() as i64;

        // Spread the tracks over the finger, as far apart as it allows, because
        // neighbouring tracks couple along the whole row
        let edge = (rules.via1_size / 2 + rules.via1_endcap).max(track_width / 2);
        let spread = if tracks > 1 { ((width - 2 * edge) / (tracks - 1)).max(track_pitch) } else { 0 };
        let track_y: Vec<i64> =
            (0..tracks).map(|i| snap(width / 2 - (tracks - 1) * spread / 2 + i * spread)).collect();

        // Contact each strip and cover it with Metal1 that reaches every track
        let via_reach = (rules.via1_size / 2 + rules.via1_endcap).max(track_width / 2);
        let strip_low = (track_y[0] - via_reach).min(rules.cont_in_activ - rules.m1_endcap);
        let strip_high = (track_y[track_y.len() - 1] + via_reach).max(width - rules.cont_in_activ + rules.m1_endcap);
        // Keep each strip as narrow as its contacts and widen it only under its vias, because
        // the strips of source and drain couple along the whole finger
        let strip_width = rules.via1_size + 2 * rules.via1_in_m1;
        let narrow = rules.cont_size.max(rules.m1_width);
        for (&x, net) in strip_x.iter().zip(&region_nets) {
            for y in guard::contact_centres(tech, rules.cont_in_activ, width - rules.cont_in_activ) {
                guard::contact(&mut cell, tech, x, y);
            }
            let own = track_y[track_nets.iter().position(|n| n == net).expect("every region net has a track")];
            let low = strip_low.max((own - via_reach).min(rules.cont_in_activ - rules.m1_endcap));
            let high = strip_high.min((own + via_reach).max(width - rules.cont_in_activ + rules.m1_endcap));
            cell.rect(Layer::Metal(1), Rect::new(x - narrow / 2, low, x + narrow / 2, high));
            cell.rect(Layer::Metal(1), Rect::new(x - strip_width / 2, own - via_reach, x + strip_width / 2, own + via_reach));
        }

        // Join each net's strips on its track
        let min_track = min_length(track_width, rules.metal_min_area);
        for (net, &y) in track_nets.iter().zip(&track_y) {
            let xs: Vec<i64> = region_nets.iter().zip(&strip_x).filter(|(n, _)| *n == net).map(|(_, &x)| x).collect();
            // Stack as many vias on each strip as the track holds, to lower the strip's resistance
            let size = rules.via1_size;
            let pitch = size + rules.via1_space;
            let stacked = ((track_width - 2 * rules.via1_endcap + rules.via1_space) / pitch).max(1);
            for &x in &xs {
                for k in 0..stacked {
                    let cy = y - (stacked - 1) * pitch / 2 + k * pitch;
                    cell.rect(Layer::Via(1), Rect::new(x - size / 2, cy - size / 2, x + size / 2, cy + size / 2));
                }
            }
            let (first, last) = if self.full_tracks { (strip_x[0], strip_x[strip_x.len() - 1]) } else { (xs[0], xs[xs.len() - 1]) };
            let mut x0 = first - via_reach;
            let mut x1 = last + via_reach;
            if x1 - x0 < min_track {
                let extra = snap((min_track - (x1 - x0) + 2 * grid - 1) / 2 + grid - 1);
                x0 -= extra;
                x1 += extra;
            }
            let track = Rect::new(x0, y - track_width / 2, x1, y + track_width / 2);
            ports.tracks.push((net.clone(), track));
        }

        // Place the gate contact rows clear of the strips and of the other gates' end caps
        let cap_top = width + rules.gate_endcap;
        let cap_bottom = -rules.gate_endcap;
        let bus_height = rules.via1_size + 2 * rules.via1_in_m1;
        let bus_extra = (bus_height - rules.cont_size) / 2;
        let top_cont_low = (width + rules.poly_cont_to_activ)
            .max(strip_high + rules.m1_space + rules.m1_endcap + bus_extra)
            .max(width + rules.gate_endcap + rules.poly_space + rules.cont_in_poly);
        let bottom_cont_high = (-rules.poly_cont_to_activ)
            .min(strip_low - rules.m1_space - rules.m1_endcap - bus_extra)
            .min(-rules.gate_endcap - rules.poly_space - rules.cont_in_poly);
        let top_strap = (top_cont_low - rules.cont_in_poly, top_cont_low + rules.cont_size + rules.cont_in_poly);
        let bottom_strap =
            (bottom_cont_high - rules.cont_size - rules.cont_in_poly, bottom_cont_high + rules.cont_in_poly);

        // Strap the first gate net above the row and the second below it
        let mut gate_nets: Vec<String> = Vec::new();
        for &f in &fingers {
            let net = &self.devices[f].gate;
            if !gate_nets.contains(net) {
                gate_nets.push(net.clone());
            }
        }
        if let Some(top) = &self.top_gate {
            let index = gate_nets
                .iter()
                .position(|n| n == top)
                .ok_or_else(|| Error::Invalid(format!("array {}: no gate net {top} to strap on top", self.name)))?;
            gate_nets.swap(0, index);
        }
        let pad = rules.cont_size + 2 * rules.cont_in_poly;
        let min_bus = min_length(bus_height, rules.m1_min_area);
        let mut extent = Rect::new(0, strip_low, row_length, strip_high);
        for (side, net) in gate_nets.iter().enumerate() {
            let on_top = side == 0;
            let lefts: Vec<i64> = gate_devices
                .iter()
                .zip(&gate_left)
                .filter(|(d, _)| d.map(|f| &self.devices[f].gate) == Some(net))
                .map(|(_, &x)| x)
                .collect();
            let (strap_low, strap_high) = if on_top { top_strap } else { bottom_strap };
            for &x in &lefts {
                let poly = if on_top {
                    Rect::new(x, cap_bottom, x + length, strap_high)
                } else {
                    Rect::new(x, strap_low, x + length, cap_top)
                };
                cell.rect(Layer::GatPoly, poly);
            }
            let mut strap = Rect::new(lefts[0], strap_low, lefts[lefts.len() - 1] + length, strap_high);
            if strap.width() < pad {
                let centre = strap.centre().x;
                strap = Rect::new(snap(centre - pad / 2), strap_low, snap(centre - pad / 2) + pad, strap_high);
            }
            cell.rect(Layer::GatPoly, strap);

            let cont_y = strap_low + rules.cont_in_poly + rules.cont_size / 2;
            let centres = guard::contact_centres(tech, strap.x0 + rules.cont_in_poly, strap.x1 - rules.cont_in_poly);
            for &x in &centres {
                guard::contact(&mut cell, tech, x, cont_y);
            }
            let mut bus = Rect::new(
                centres[0] - rules.cont_size / 2 - rules.m1_endcap,
                cont_y - bus_height / 2,
                centres[centres.len() - 1] + rules.cont_size / 2 + rules.m1_endcap,
                cont_y + bus_height - bus_height / 2,
            );
            if bus.width() < min_bus {
                let extra = snap((min_bus - bus.width()) / 2 + grid);
                bus = bus.grow_xy(extra, 0);
            }
            cell.rect(Layer::Metal(1), bus);

            // Land the gate on Metal2 through one via, at the bus centre or its left end
            let centre = bus.centre();
            let size = rules.via1_size;
            let via = Rect::new(snap(centre.x - size / 2), cont_y - size / 2, snap(centre.x - size / 2) + size, cont_y + size / 2);
            let landing = via.grow_xy(rules.via1_endcap, 5);
            let landing = if landing.area() < rules.metal_min_area {
                let extra = snap((rules.metal_min_area / rules.m2_width - landing.width()) / 2 + grid);
                landing.grow_xy(extra, 0)
            } else {
                landing
            };
            // Spread more vias along the bus where asked, and widen the landing over them
            let pitch = size + rules.via1_space;
            let count = (self.gate_vias as i64).min(((bus.width() - 2 * rules.via1_endcap + rules.via1_space) / pitch).max(1)).max(1);
            let (via, landing) = if count > 1 {
                let first = snap(centre.x - ((count - 1) * pitch + size) / 2);
                let via = Rect::new(first, via.y0, first + (count - 1) * pitch + size, via.y1);
                (via, landing.union(&via.grow_xy(rules.via1_endcap, 5)))
            } else {
                (via, landing)
            };
            let shift = if self.left_landings.contains(net) { (bus.x0 - landing.x0).min(0) } else { 0 };
            let (via, landing) = (via.translate(shift, 0), landing.translate(shift, 0));
            for k in 0..count {
                let x = via.x0 + k * pitch;
                cell.rect(Layer::Via(1), Rect::new(x, via.y0, x + size, via.y1));
            }
            cell.rect(Layer::Metal(2), landing);
            ports.gates.push((net.clone(), landing));
            extent = extent.union(&strap).union(&bus).union(&landing);
        }

        // Tie each dummy gate through a pad below the row
        let mut dummy_pads = Vec::new();
        for (index, device) in gate_devices.iter().enumerate() {
            if device.is_some() {
                continue;
            }
            let x = gate_left[index];
            let centre = x + length / 2;
            cell.rect(Layer::GatPoly, Rect::new(x, bottom_strap.0, x + length, cap_top));
            let pad_rect = Rect::new(snap(centre - pad / 2), bottom_strap.0, snap(centre - pad / 2) + pad, bottom_strap.1);
            cell.rect(Layer::GatPoly, pad_rect);
            let cont_y = bottom_strap.0 + rules.cont_in_poly + rules.cont_size / 2;
            let cont_x = pad_rect.centre().x;
            guard::contact(&mut cell, tech, cont_x, cont_y);
            dummy_pads.push((cont_x, cont_y));
            extent = extent.union(&pad_rect);
        }

        // Place the tie ring around the row, straps and buses
        let side = rules.activ_space.max(rules.psd_to_nactiv + rules.psd_over_pactiv).max(
            rules.m1_space + rules.tie_m1_inset - (strip_x[0] - strip_width / 2),
        );
        let inner = Rect::new(
            snap(extent.x0.min(0) - side),
            snap(extent.y0 - rules.poly_to_activ.max(rules.m1_space - rules.tie_m1_inset) - self.ring_clearance - grid),
            snap(extent.x1.max(row_length) + side + grid - 1) + grid,
            snap(extent.y1 + rules.poly_to_activ.max(rules.m1_space - rules.tie_m1_inset) + self.ring_clearance + grid) + grid,
        );
        let ring_kind = match self.kind {
            MosKind::N => RingKind::Substrate,
            MosKind::P => RingKind::Well,
        };
        let outer = if self.ring {
            guard::draw(&mut cell, tech, inner, ring_kind, &self.rail)
        } else {
            inner
        };

        // Draw the tracks, and take the rail's track out to the ring's left side
        let ring_width = guard::ring_width(tech);
        for (net, track) in ports.tracks.iter_mut() {
            if self.ring && *net == self.rail {
                let x = outer.x0 + ring_width / 2;
                let y = track.centre().y;
                let size = rules.via1_size;
                cell.rect(Layer::Via(1), Rect::new(x - size / 2, y - size / 2, x + size / 2, y + size / 2));
                track.x0 = x - size / 2 - rules.via1_endcap;
            }
            cell.rect(Layer::Metal(2), *track);
        }
        if self.ring {
            let landing = guard::rail_landing(&mut cell, tech, outer);
            ports.rail = Some((self.rail.clone(), landing));
        }
        for (net, rect) in ports.tracks.iter().chain(ports.gates.iter()).chain(ports.rail.iter()) {
            cell.label(net, Layer::Metal(2), *rect);
        }

        // Run each dummy's tie down to the ring's Metal1
        for &(x, y) in &dummy_pads {
            let half = rules.cont_size / 2;
            let low = inner.y0 - rules.tie_m1_inset - rules.cont_size;
            cell.rect(Layer::Metal(1), Rect::new(x - half, low, x + half, y + half + rules.m1_endcap));
        }
        if !self.ring && self.dummies {
            cell.port(&self.rail);
        }

        // Implant a PMOS row
        if self.kind == MosKind::P && self.well {
            cell.rect(Layer::PSD, inner.grow(-rules.psd_to_nactiv_in_nwell));
            if !self.ring {
                cell.rect(Layer::NWell, inner.grow(rules.nwell_over_tie));
            }
        }

        // List the devices and the dummies
        let model = tech.mos(self.kind).model;
        for (index, device) in self.devices.iter().enumerate() {
            let count = fingers.iter().filter(|&&f| f == index).count() as u32;
            cell.devices.push(Device {
                name: device.name.clone(),
                model: model.to_string(),
                terminals: vec![device.drain.clone(), device.gate.clone(), device.source.clone(), self.rail.clone()],
                params: vec![
                    ("w".to_string(), Param::Length(width * count as i64)),
                    ("l".to_string(), Param::Length(length)),
                    ("ng".to_string(), Param::Count(count)),
                ],
                dummy: false,
            });
        }
        if self.dummies {
            for (side, net) in [("left", &nets[0]), ("right", &nets[nets.len() - 1])] {
                cell.devices.push(Device {
                    name: format!("{}_{side}", self.name),
                    model: model.to_string(),
                    terminals: vec![net.clone(), self.rail.clone(), net.clone(), self.rail.clone()],
                    params: vec![
                        ("w".to_string(), Param::Length(width)),
                        ("l".to_string(), Param::Length(length)),
                        ("ng".to_string(), Param::Count(1)),
                    ],
                    dummy: true,
                });
            }
        }

        for net in track_nets.iter().chain(gate_nets.iter()) {
            cell.port(net);
        }
        cell.port(&self.rail);
        cell.arrays.push(ArrayRecord {
            kind: "mos".to_string(),
            name: self.name.clone(),
            row_ends: vec![(self.dummies, self.dummies)],
            extent: outer,
        });
        Ok((cell, ports))
    }
}

/// Length of a line of the given width that reaches the minimum area (nm²).
fn min_length(width: i64, area: i64) -> i64 {
    (area + width - 1) / width
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::tech::by_name;

    fn inverter_pair() -> MosArray {
        MosArray::new("n1", MosKind::N).device("a", "out", "in", "vss").device("b", "out2", "in2", "vss").order("ABBA")
    }

    #[test]
    fn abba_lists_two_devices_and_two_dummies() {
        let tech = by_name("ihp-sg13g2").unwrap();
        let (cell, ports) = inverter_pair().build(tech.as_ref()).unwrap();
        let real: Vec<_> = cell.devices.iter().filter(|d| !d.dummy).collect();
        assert_eq!(real.len(), 2);
        assert_eq!(real[0].params[0].1, Param::Length(2000));
        assert_eq!(real[0].params[2].1, Param::Count(2));
        assert_eq!(cell.devices.iter().filter(|d| d.dummy).count(), 2);
        assert_eq!(ports.gates.len(), 2);
        assert!(cell.check_grid(tech.grid()).is_ok());
    }

    #[test]
    fn every_shape_is_on_the_grid() {
        let tech = by_name("ihp-sg13g2").unwrap();
        let array = MosArray::new("p1", MosKind::P).device("a", "out", "in", "vdd").order("AAAA").finger_width(1500);
        let (cell, _) = array.build(tech.as_ref()).unwrap();
        for shape in &cell.shapes {
            assert!(shape.rect.on_grid(5), "{:?} {}", shape.layer, shape.rect);
        }
    }

    #[test]
    fn off_grid_width_is_refused() {
        let tech = by_name("ihp-sg13g2").unwrap();
        let array = inverter_pair().finger_width(1002);
        assert!(matches!(array.build(tech.as_ref()), Err(Error::OffGrid { .. })));
    }

    #[test]
    fn narrow_finger_and_short_gate_are_refused() {
        let tech = by_name("ihp-sg13g2").unwrap();
        assert!(matches!(inverter_pair().finger_width(100).build(tech.as_ref()), Err(Error::OutOfRange { .. })));
        assert!(matches!(inverter_pair().length(120).build(tech.as_ref()), Err(Error::OutOfRange { .. })));
    }

    #[test]
    fn unshareable_order_is_refused() {
        let tech = by_name("ihp-sg13g2").unwrap();
        let array = MosArray::new("n2", MosKind::N).device("a", "x", "g", "y").device("b", "p", "h", "q").order("AB");
        assert!(matches!(array.build(tech.as_ref()), Err(Error::Invalid(_))));
    }

    #[test]
    fn tracks_spread_over_the_finger_in_the_order_given() {
        let tech = by_name("ihp-sg13g2").unwrap();
        let array = MosArray::new("p", MosKind::P).device("a", "out", "in", "vdd").order("AAAA").finger_width(3000);
        let (_, ports) = array.clone().tracks(&["out", "vdd"]).build(tech.as_ref()).unwrap();
        let y = |net: &str| ports.tracks.iter().find(|(n, _)| n == net).unwrap().1.centre().y;
        println!("out at {} nm, vdd at {} nm", y("out"), y("vdd"));
        assert!(y("out") < y("vdd"));
        assert!(y("vdd") - y("out") > 2000, "spread over a 3 um finger");
        let (_, ports) = array.tracks(&["vdd", "out"]).build(tech.as_ref()).unwrap();
        let y = |net: &str| ports.tracks.iter().find(|(n, _)| n == net).unwrap().1.centre().y;
        assert!(y("out") > y("vdd"));
    }

    #[test]
    fn a_track_order_without_every_net_is_refused() {
        let tech = by_name("ihp-sg13g2").unwrap();
        let array = inverter_pair().tracks(&["out", "vss"]);
        assert!(matches!(array.build(tech.as_ref()), Err(Error::Invalid(ref text)) if text.contains("track order")));
    }

    #[test]
    fn the_top_gate_must_be_a_gate_of_the_array() {
        let tech = by_name("ihp-sg13g2").unwrap();
        let (_, ports) = inverter_pair().top_gate("in2").build(tech.as_ref()).unwrap();
        let y = |net: &str| ports.gates.iter().find(|(n, _)| n == net).unwrap().1.centre().y;
        assert!(y("in2") > y("in"));
        let result = inverter_pair().top_gate("nowhere").build(tech.as_ref());
        assert!(matches!(result, Err(Error::Invalid(ref text)) if text.contains("no gate net nowhere")));
    }

    #[test]
    fn gate_vias_and_wide_tracks_multiply_the_cuts() {
        let tech = by_name("ihp-sg13g2").unwrap();
        let array = || MosArray::new("n", MosKind::N).device("a", "out", "in", "vss").order(&"A".repeat(8)).finger_width(3000);
        let cuts = |cell: &Cell| cell.shapes.iter().filter(|s| s.layer == Layer::Via(1)).count();
        let (plain, _) = array().build(tech.as_ref()).unwrap();
        let (more, _) = array().gate_vias(4).track_width(700).build(tech.as_ref()).unwrap();
        println!("{} cuts plain, {} with four gate vias and 700 nm tracks", cuts(&plain), cuts(&more));
        assert_eq!(cuts(&more) - cuts(&plain), 3 + 11, "three more gate cuts and one more on each of 11 strips");
    }

    #[test]
    fn an_array_in_a_row_leaves_ring_well_and_implant_to_the_row() {
        let tech = by_name("ihp-sg13g2").unwrap();
        let array = || MosArray::new("p", MosKind::P).device("a", "out", "in", "vdd").order("AA");
        let count = |cell: &Cell, layer| cell.shapes.iter().filter(|s| s.layer == layer).count();
        let (own, own_ports) = array().build(tech.as_ref()).unwrap();
        let (bare, ports) = array().in_row().build(tech.as_ref()).unwrap();
        println!("Activ {} and {}, NWell {} and {}", count(&own, Layer::Activ), count(&bare, Layer::Activ), count(&own, Layer::NWell), count(&bare, Layer::NWell));
        assert_eq!((count(&own, Layer::Activ), count(&own, Layer::NWell), count(&own, Layer::PSD)), (5, 1, 1));
        assert_eq!((count(&bare, Layer::Activ), count(&bare, Layer::NWell), count(&bare, Layer::PSD)), (1, 0, 0));
        assert!(own_ports.rail.is_some() && ports.rail.is_none());

        // The rail's track stays within the row, and the dummies' ties reach the ring's place below it
        let extent = bare.arrays[0].extent;
        let rail = ports.tracks.iter().find(|(net, _)| net == "vdd").expect("a track of vdd").1;
        assert!(rail.x0 >= extent.x0, "{rail} leaves {extent}");
        let rules = tech.rules();
        let ties = bare.shapes.iter().filter(|s| s.layer == Layer::Metal(1) && s.rect.y0 == extent.y0 - rules.tie_m1_inset - rules.cont_size).count();
        assert_eq!(ties, 2, "one tie a dummy");
    }

    #[test]
    fn unknown_letter_is_refused() {
        let tech = by_name("ihp-sg13g2").unwrap();
        assert!(matches!(inverter_pair().order("ABC").build(tech.as_ref()), Err(Error::Invalid(_))));
    }
}
