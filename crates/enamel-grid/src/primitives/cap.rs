//! Tiled MIM capacitors

use std::collections::BTreeMap;

use crate::cell::{ArrayRecord, Cell, Device, Layer, Param};
use crate::error::{check_grid, check_range, Error, Result};
use crate::geom::Rect;
use crate::tech::Tech;

/// The units of one capacitor, all between the same two nets.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct CapBank {
    pub name: String,
    /// Net of the TopMetal1 plate, the model's PLUS.
    pub top: String,
    /// Net of the Metal5 plate, the model's MINUS.
    pub bottom: String,
}

/// Square cap_cmim units on a grid, each unit belonging to a bank, with an
/// optional ring of dummy units whose plates are tied to `rail`.
#[derive(Clone, Debug)]
pub struct CapTiler {
    pub name: String,
    /// Side of one square MIM unit in nanometres.
    pub side: i64,
    pub banks: Vec<CapBank>,
    pub columns: usize,
    pub rows: usize,
    /// The bank of every unit as letters, A for the first bank, row by row
    /// from the bottom, each row from left to right.
    pub order: String,
    pub dummies: bool,
    pub rail: String,
}

/// The far ends of the Metal2 landings, one for each net, in the tiler's coordinates.
#[derive(Clone, Debug, Default)]
pub struct CapPorts {
    /// Landing of each plate net.
    pub plates: Vec<(String, Rect)>,
    /// Landing of the dummies' net, unless it is also a plate net.
    pub rail: Option<(String, Rect)>,
}

impl CapPorts {
    /// Every port with its net, for a stack.
    pub fn all(&self) -> Vec<(String, Rect)> {
        self.plates.iter().chain(self.rail.iter()).cloned().collect()
    }
}

impl CapTiler {
    pub fn new(name: &str) -> Self {
        Self {
            name: name.to_string(),
            side: 8000,
            banks: Vec::new(),
            columns: 1,
            rows: 1,
            order: String::new(),
            dummies: true,
            rail: "vss".to_string(),
        }
    }

    pub fn side(mut self, nm: i64) -> Self {
        self.side = nm;
        self
    }

    pub fn bank(mut self, name: &str, top: &str, bottom: &str) -> Self {
        self.banks.push(CapBank { name: name.to_string(), top: top.to_string(), bottom: bottom.to_string() });
        self
    }

    pub fn grid(mut self, columns: usize, rows: usize) -> Self {
        self.columns = columns;
        self.rows = rows;
        self
    }

    pub fn order(mut self, order: &str) -> Self {
        self.order = order.to_string();
        self
    }

    pub fn dummies(mut self, dummies: bool) -> Self {
        self.dummies = dummies;
        self
    }

    pub fn rail(mut self, net: &str) -> Self {
        self.rail = net.to_string();
        self
    }

    /// The bank of every unit of the order.
    fn check(&self, tech: &dyn Tech) -> Result<Vec<usize>> {
        let limits = tech.device("cap_cmim")?;
        let rules = tech.rules();
        check_grid(&format!("capacitor {} side", self.name), self.side, tech.grid())?;
        check_range(
            &format!("capacitor {} side (nm)", self.name),
            self.side as f64,
            limits.w_min.max(limits.l_min) as f64,
            limits.w_max.min(limits.l_max) as f64,
        )?;
        check_range(
            &format!("capacitor {} unit area (um2)", self.name),
            (self.side * self.side) as f64 / 1e6,
            rules.mim_min_area as f64 / 1e6,
            rules.mim_max_area as f64 / 1e6,
        )?;
        if self.columns == 0 || self.rows == 0 {
            return Err(Error::Invalid(format!("capacitor {} has an empty grid", self.name)));
        }
        if self.banks.is_empty() {
            return Err(Error::Invalid(format!("capacitor {} has no bank", self.name)));
        }
        for (index, bank) in self.banks.iter().enumerate() {
            if bank.top == bank.bottom {
                return Err(Error::Invalid(format!("capacitor {}: bank {} has both plates on {}", self.name, bank.name, bank.top)));
            }
            if self.banks[..index].iter().any(|b| b.name == bank.name) {
                return Err(Error::Invalid(format!("capacitor {}: two banks named {}", self.name, bank.name)));
            }
        }

        let letters = self
            .order
            .chars()
            .map(|letter| {
                let index = (letter as u32).wrapping_sub('A' as u32) as usize;
                if letter.is_ascii_uppercase() && index < self.banks.len() {
                    Ok(index)
                } else {
                    Err(Error::Invalid(format!("capacitor {}: unit '{letter}' names no bank", self.name)))
                }
            })
            .collect::<Result<Vec<usize>>>()?;
        if letters.len() != self.columns * self.rows {
            return Err(Error::Invalid(format!(
                "capacitor {}: order {} has {} units for a grid of {} by {}",
                self.name,
                self.order,
                letters.len(),
                self.columns,
                self.rows
            )));
        }
        for (index, bank) in self.banks.iter().enumerate() {
            if !letters.contains(&index) {
                return Err(Error::Invalid(format!("capacitor {}: bank {} has no unit", self.name, bank.name)));
            }
        }
        Ok(letters)
    }

    /// Draw the array and list its units.
    pub fn build(&self, tech: &dyn Tech) -> Result<(Cell, CapPorts)> {
        let letters = self.check(tech)?;
        let rules = tech.rules();
        let grid = tech.grid();
        let down = |v: i64| v.div_euclid(grid) * grid;
        let up = |v: i64| -(-v).div_euclid(grid) * grid;
        let side = self.side;
        let mut cell = Cell::new(&self.name);

        // Give every net a joiner, the dummies' net last
        let mut nets: Vec<String> = Vec::new();
        for net in self.banks.iter().flat_map(|b| [&b.top, &b.bottom]) {
            let on_rail = self.dummies && *net == self.rail;
            if !on_rail && !nets.contains(net) {
                nets.push(net.clone());
            }
        }
        if self.dummies {
            nets.push(self.rail.clone());
        }
        let slot_of = |net: &str| nets.iter().position(|n| n == net).unwrap();

        // Order the bus lines of a channel. A line of the dummies' net runs
        // between every two plate nets, because buses of two plate nets side by
        // side at the minimum space would add their coupling to the banks.
        let rail_slot = self.dummies.then_some(nets.len() - 1);
        let lines: Vec<usize> = match rail_slot {
            Some(rail) => (0..rail).flat_map(|slot| [slot, rail]).collect(),
            None => (0..nets.len()).collect(),
        };
        let line_of = |slot: usize| lines.iter().position(|&l| l == slot).unwrap();

        // Put the banks' units inside the ring of dummies
        let ring = usize::from(self.dummies);
        let columns = self.columns + 2 * ring;
        let rows = self.rows + 2 * ring;
        let mut units: Vec<Option<usize>> = vec![None; columns * rows];
        for (index, &bank) in letters.iter().enumerate() {
            let (column, row) = (index % self.columns + ring, index / self.columns + ring);
            units[row * columns + column] = Some(bank);
        }

        // Lay out one unit around its MIM, whose lower left corner is the origin
        let via = rules.vian_size;
        let half = via / 2;
        let endcap = rules.vian_endcap;
        let wire = rules.metal_width;
        let cut = rules.topvia1_size;
        let mim = Rect::new(0, 0, side, side);
        let x_top = down(side / 2);
        let x_bottom = x_top + 2 * (wire + rules.metal_space);
        let bottom_via = Rect::new(x_bottom - half, -rules.mim_to_via4 - via, x_bottom + half, -rules.mim_to_via4);
        let plate = Rect::new(-rules.m5_over_mim, bottom_via.y0 - endcap, side + rules.m5_over_mim, side + rules.m5_over_mim);
        let island_top = plate.y0 - rules.metal_space_wide;
        let top_via = Rect::new(
            x_top - cut / 2,
            island_top - rules.m5_over_topvia1 - cut,
            x_top + cut / 2,
            island_top - rules.m5_over_topvia1,
        );
        let island = top_via.grow(rules.m5_over_topvia1);
        let island_via = Rect::centred(x_top, island.centre().y, via, via);
        let overhang = (rules.tm1_over_topvia1 - rules.mim_over_topvia1).max(up((rules.tm1_width - side) / 2));
        let top_plate = mim.grow(overhang);
        let tab_width = rules.tm1_width.max(cut + 2 * rules.tm1_over_topvia1);
        let tab_x0 = down(x_top - tab_width / 2);
        let tab = Rect::new(tab_x0, top_via.y0 - rules.tm1_over_topvia1, tab_x0 + up(tab_width), 0);

        // Spread the Vmim cuts evenly, at the pitch that Magic reads back as one contact
        let cut_pitch = cut + rules.vmim_space;
        let cuts = (side - 2 * rules.mim_over_topvia1 + rules.vmim_space) / cut_pitch;
        let first_cut = down((side - cuts * cut_pitch + rules.vmim_space) / 2);
        let cut_offsets: Vec<i64> = (0..cuts).map(|i| first_cut + i * cut_pitch).collect();

        // Run every tap down on Metal4 to its net's Metal3 bus below the unit
        let bus_pitch = wire + rules.metal_space;
        let slot_y = |slot: usize| island.y0 - rules.metal_space - wire / 2 - slot as i64 * bus_pitch;
        let min_stub = up(rules.metal_min_area / wire);
        let stub = |x: i64, from: &Rect, y: i64| {
            let top = from.y1 + endcap;
            let bottom = (y - half - endcap).min(top - min_stub);
            Rect::new(x - wire / 2, bottom, x + wire / 2, top)
        };
        let lowest_slot = slot_y(lines.len() - 1);
        let channel_low = (lowest_slot - wire / 2)
            .min(stub(x_top, &island_via, lowest_slot).y0)
            .min(stub(x_bottom, &bottom_via, lowest_slot).y0);
        let channel_high = bottom_via.y1 + endcap;

        // Space the units by the plate, top metal and wiring rules, and keep
        // the buses out from under the plates of the row below
        let m5 = plate.union(&island);
        let tm1 = top_plate.union(&tab);
        let pitch_x = up([
            m5.width() + rules.metal_space_huge,
            tm1.width() + rules.tm1_space,
            tm1.x1 + rules.tm1_to_mim,
            side - tm1.x0 + rules.tm1_to_mim,
            side + rules.mim_space,
            x_bottom - x_top + wire + rules.metal_space_wide,
        ]
        .into_iter()
        .max()
        .unwrap());
        let pitch_y = up([
            m5.height() + rules.metal_space_huge,
            tm1.height() + rules.tm1_space,
            tm1.y1 + rules.tm1_to_mim,
            side - tm1.y0 + rules.tm1_to_mim,
            side + rules.mim_space,
            channel_high - channel_low + rules.metal_space_wide,
            plate.y1 - channel_low + rules.metal_space_wide,
        ]
        .into_iter()
        .max()
        .unwrap());

        // Draw the units and their taps
        let mut taps: BTreeMap<(usize, usize), (i64, i64)> = BTreeMap::new();
        for row in 0..rows {
            for column in 0..columns {
                let (dx, dy) = (column as i64 * pitch_x, row as i64 * pitch_y);
                let at = |rect: Rect| rect.translate(dx, dy);
                let (top_net, bottom_net) = match units[row * columns + column] {
                    Some(bank) => (&self.banks[bank].top, &self.banks[bank].bottom),
                    None => (&self.rail, &self.rail),
                };
                cell.rect(Layer::Mim, at(mim));
                cell.rect(Layer::Metal(5), at(plate));
                cell.rect(Layer::Metal(5), at(island));
                cell.rect(Layer::TopMetal1, at(top_plate));
                cell.rect(Layer::TopMetal1, at(tab));
                cell.rect(Layer::TopVia1, at(top_via));
                for &cy in &cut_offsets {
                    for &cx in &cut_offsets {
                        cell.rect(Layer::Vmim, at(Rect::new(cx, cy, cx + cut, cy + cut)));
                    }
                }
                for (x, from, net) in [(x_top, island_via, top_net), (x_bottom, bottom_via, bottom_net)] {
                    let line = line_of(slot_of(net));
                    let y = slot_y(line);
                    cell.rect(Layer::Via(4), at(from));
                    cell.rect(Layer::Metal(4), at(stub(x, &from, y)));
                    cell.rect(Layer::Via(3), at(Rect::centred(x, y, via, via)));
                    let span = taps.entry((row, line)).or_insert((i64::MAX, i64::MIN));
                    span.0 = span.0.min(dx + x);
                    span.1 = span.1.max(dx + x);
                }
            }
        }

        // Place the Metal4 joiners right of the array in the order of the bus
        // lines, so that a joiner of the dummies' net shields every two plate
        // joiners. The pads are wide enough for the vias that a stack drops on a port.
        let strip_half = up(((rules.metal_min_area as f64).sqrt() as i64) / 2 + grid);
        let joiner_pitch = up(2 * strip_half + rules.metal_space_wide);
        let right = (columns as i64 - 1) * pitch_x + m5.x1.max(tm1.x1).max(x_bottom + wire / 2);
        let first_joiner = up(right + rules.metal_space_wide + strip_half);
        let joiner_x = |position: usize| first_joiner + position as i64 * joiner_pitch;
        let landed = |slot: usize| if Some(slot) == rail_slot { lines.len() - 1 } else { line_of(slot) };

        // Run every bus from its leftmost tap to its net's landed joiner, and
        // every shield along the buses beside it
        let mut joiner_top: BTreeMap<usize, i64> = BTreeMap::new();
        let mut rail_lines = Vec::new();
        for row in 0..rows {
            for (line, &slot) in lines.iter().enumerate() {
                let mut span = taps.get(&(row, line)).map(|s| s.0);
                if Some(slot) == rail_slot {
                    for neighbour in [line.wrapping_sub(1), line + 1] {
                        if let Some(&(x0, _)) = taps.get(&(row, neighbour)) {
                            span = Some(span.map_or(x0, |s| s.min(x0)));
                        }
                    }
                }
                let Some(x0) = span else { continue };
                let y = row as i64 * pitch_y + slot_y(line);
                let x = joiner_x(landed(slot));
                cell.rect(Layer::Metal(3), Rect::new(x0 - half - endcap, y - wire / 2, x + half + endcap, y + wire / 2));
                if Some(slot) == rail_slot {
                    rail_lines.push(y);
                } else {
                    cell.rect(Layer::Via(3), Rect::centred(x, y, via, via));
                }
                let top = joiner_top.entry(slot).or_insert(y);
                *top = (*top).max(y);
            }
        }

        // Land each net's joiner on Metal2 in a staircase below the array, the
        // rightmost highest, so that a run from any port, on Metal2 or Metal3
        // to either side or on Metal4 to the right, crosses no other net
        let landing_width = via + 2 * endcap;
        let port_drop = up(via + rules.vian_space + 2 * grid);
        let landing_length = (half + endcap + port_drop + rules.m2_width / 2).max(up(rules.metal_min_area / landing_width));
        let drop = landing_length - half - endcap - rules.m2_width / 2;
        let step = up(landing_length.max(strip_half + drop + rules.m2_width / 2) + rules.metal_space_wide);
        let highest = down(lowest_slot - wire / 2 - rules.metal_space_wide - strip_half);
        let landing_y = |slot: usize| highest - (nets.len() - 1 - slot) as i64 * step;
        let landing_bottom = |slot: usize| landing_y(slot) + half + endcap - landing_length;
        let mut landings = Vec::new();
        for (slot, net) in nets.iter().enumerate() {
            let x = joiner_x(landed(slot));
            let y = landing_y(slot);
            let port_y = landing_bottom(slot) + rules.m2_width / 2;
            let landing = Rect::new(x - landing_width / 2, landing_bottom(slot), x + landing_width / 2, y + half + endcap);
            cell.rect(Layer::Metal(2), landing);
            cell.rect(Layer::Via(2), Rect::centred(x, y, via, via));
            cell.rect(Layer::Via(3), Rect::centred(x, y, via, via));
            cell.rect(Layer::Metal(3), Rect::new(x - strip_half, port_y - strip_half, x + strip_half, y + strip_half));
            cell.label(net, Layer::Metal(2), landing);
            let port = Rect::new(landing.x0, landing.y0, landing.x1, landing.y0 + rules.m2_width);
            landings.push((net.clone(), port));
        }

        // Draw the joiners, each shield down to the end of the plate joiner on its right
        for (position, &slot) in lines.iter().enumerate() {
            let x = joiner_x(position);
            let (bottom, top) = if position == landed(slot) {
                (landing_bottom(slot), joiner_top[&slot])
            } else {
                let (left, right) = (lines[position - 1], lines[position + 1]);
                (landing_bottom(right), joiner_top[&left].max(joiner_top[&right]))
            };
            cell.rect(Layer::Metal(4), Rect::new(x - wire / 2, bottom, x + wire / 2, top + half + endcap));
            if Some(slot) == rail_slot {
                for &y in rail_lines.iter().filter(|&&y| y <= top && y > bottom + half + endcap) {
                    cell.rect(Layer::Via(3), Rect::centred(x, y, via, via));
                }
            }
        }

        // List the units, then the dummies
        let params = vec![("w".to_string(), Param::Length(side)), ("l".to_string(), Param::Length(side))];
        let mut counts = vec![0usize; self.banks.len()];
        for &index in &letters {
            let bank = &self.banks[index];
            cell.devices.push(Device {
                name: format!("c_{}_{}", bank.name, counts[index]),
                model: "cap_cmim".to_string(),
                terminals: vec![bank.top.clone(), bank.bottom.clone()],
                params: params.clone(),
                dummy: false,
            });
            counts[index] += 1;
        }
        for index in 0..units.iter().filter(|u| u.is_none()).count() {
            cell.devices.push(Device {
                name: format!("c_dummy_{index}"),
                model: "cap_cmim".to_string(),
                terminals: vec![self.rail.clone(), self.rail.clone()],
                params: params.clone(),
                dummy: true,
            });
        }

        let extent = Rect::new(plate.x0, plate.y0, (columns as i64 - 1) * pitch_x + plate.x1, (rows as i64 - 1) * pitch_y + plate.y1);
        cell.arrays.push(ArrayRecord {
            kind: "cap_cmim".to_string(),
            name: self.name.clone(),
            row_ends: vec![(self.dummies, self.dummies); rows],
            extent,
        });

        let mut ports = CapPorts::default();
        for (net, rect) in landings {
            cell.label(&net, Layer::Metal(2), rect);
            if self.banks.iter().any(|b| b.top == net || b.bottom == net) {
                ports.plates.push((net, rect));
            } else {
                ports.rail = Some((net, rect));
            }
        }
        Ok((cell, ports))
    }
}

/// Where the floorplan reaches the plates of a bare unit, in the unit's coordinates.
#[derive(Clone, Debug)]
pub struct PlatePorts {
    /// A strip of the Metal5 bottom plate clear of the MIM, for Via4.
    pub bottom: Rect,
    /// A square of the TopMetal1 tab clear of the bottom plate, for a TopVia1 stack down.
    pub top: Rect,
}

impl CapTiler {
    /// Draw one unit with its plates only, to sit over other parts: the MIM, the
    /// Metal5 bottom plate widened on the left for vias, the Vmim cuts and the
    /// TopMetal1 top plate with a tab on the right. The floorplan lands on the plates.
    pub fn build_plates(&self, tech: &dyn Tech) -> Result<(Cell, PlatePorts)> {
        let letters = self.check(tech)?;
        if letters.len() != 1 || self.dummies {
            return Err(Error::Invalid(format!("capacitor {}: a bare unit is one unit without dummies", self.name)));
        }
        let rules = tech.rules();
        let grid = tech.grid();
        let up = |v: i64| -(-v).div_euclid(grid) * grid;
        let side = self.side;
        let bank = &self.banks[0];
        let mut cell = Cell::new(&self.name);

        // Draw the MIM, its bottom plate and the strip for the bottom plate's vias
        let mim = Rect::new(0, 0, side, side);
        cell.rect(Layer::Mim, mim);
        let strip = Rect::new(-rules.mim_to_via4 - rules.vian_size - rules.vian_in_metal, 0, -rules.mim_to_via4 + rules.vian_in_metal, side);
        let plate = Rect::new(strip.x0, -rules.m5_over_mim, side + rules.m5_over_mim, side + rules.m5_over_mim);
        cell.rect(Layer::Metal(5), plate);

        // Spread the Vmim cuts evenly, at the pitch that Magic reads back as one contact
        let cut = rules.topvia1_size;
        let cut_pitch = cut + rules.vmim_space;
        let cuts = (side - 2 * rules.mim_over_topvia1 + rules.vmim_space) / cut_pitch;
        let first = ((side - cuts * cut_pitch + rules.vmim_space) / 2).div_euclid(grid) * grid;
        for i in 0..cuts {
            for j in 0..cuts {
                let (x, y) = (first + i * cut_pitch, first + j * cut_pitch);
                cell.rect(Layer::Vmim, Rect::new(x, y, x + cut, y + cut));
            }
        }

        // Draw the top plate and a tab that reaches past the bottom plate far enough for a TopVia1
        let overhang = (rules.tm1_over_topvia1 - rules.mim_over_topvia1).max(up((rules.tm1_width - side) / 2));
        let top_plate = mim.grow(overhang);
        cell.rect(Layer::TopMetal1, top_plate);
        let landing = cut + 2 * rules.tm1_over_topvia1;
        let land_x0 = up(plate.x1 + rules.metal_space_huge);
        // Snap the tab's centre, because half of an odd number of grid steps lies off the grid
        let centre = (side / 2).div_euclid(grid) * grid;
        let top = Rect::new(land_x0, centre - landing / 2, land_x0 + landing, centre - landing / 2 + landing);
        let tab_height = rules.tm1_width.max(landing);
        let tab = Rect::new(top_plate.x1 - grid, centre - tab_height / 2, top.x1, centre - tab_height / 2 + tab_height);
        cell.rect(Layer::TopMetal1, tab);

        cell.label(&bank.bottom, Layer::Metal(5), plate);
        cell.label(&bank.top, Layer::TopMetal1, top_plate);
        cell.label(&bank.top, Layer::TopMetal1, tab);
        cell.devices.push(Device {
            name: format!("c_{}_0", bank.name),
            model: "cap_cmim".to_string(),
            terminals: vec![bank.top.clone(), bank.bottom.clone()],
            params: vec![("w".to_string(), Param::Length(side)), ("l".to_string(), Param::Length(side))],
            dummy: false,
        });
        cell.arrays.push(ArrayRecord {
            kind: "cap_cmim".to_string(),
            name: self.name.clone(),
            row_ends: vec![(false, false)],
            extent: plate.union(&tab),
        });
        Ok((cell, PlatePorts { bottom: strip, top }))
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::geom::Point;
    use crate::primitives::floorplan::{Floorplan, Piece};
    use crate::tech::by_name;

    fn ratio() -> CapTiler {
        CapTiler::new("c12").bank("a", "x", "y").bank("b", "x", "z").grid(3, 1).order("BAB")
    }

    fn single() -> CapTiler {
        CapTiler::new("cf").bank("a", "p", "n").order("A").dummies(false)
    }

    fn shared_rail() -> CapTiler {
        CapTiler::new("cq").side(5000).bank("a", "p", "n").bank("b", "q", "vss").grid(2, 2).order("ABBA")
    }

    #[test]
    fn units_are_named_by_bank_and_dummies_sit_on_the_rail() {
        let tech = by_name("ihp-sg13g2").unwrap();
        let (cell, ports) = ratio().build(tech.as_ref()).unwrap();
        let names: Vec<&str> = cell.devices.iter().filter(|d| !d.dummy).map(|d| d.name.as_str()).collect();
        println!("units of BAB: {names:?}");
        assert_eq!(names, ["c_b_0", "c_a_0", "c_b_1"]);
        assert_eq!(cell.devices[1].terminals, ["x", "y"]);
        assert_eq!(cell.devices[1].params, vec![("w".to_string(), Param::Length(8000)), ("l".to_string(), Param::Length(8000))]);
        let dummies: Vec<&Device> = cell.devices.iter().filter(|d| d.dummy).collect();
        assert_eq!(dummies.len(), 12);
        assert!(dummies.iter().all(|d| d.terminals == ["vss", "vss"] && d.model == "cap_cmim"));
        assert_eq!(cell.ports, ["x", "y", "z", "vss"]);
        assert_eq!(ports.rail.as_ref().map(|r| r.0.as_str()), Some("vss"));
        assert_eq!(cell.arrays[0].row_ends, vec![(true, true); 3]);
        assert!(cell.check_grid(tech.grid()).is_ok());
    }

    #[test]
    fn single_unit_without_dummies_has_two_ports() {
        let tech = by_name("ihp-sg13g2").unwrap();
        let (cell, ports) = single().build(tech.as_ref()).unwrap();
        println!("ports of one unit: {:?}", cell.ports);
        assert_eq!(cell.devices.len(), 1);
        assert_eq!(cell.devices[0].name, "c_a_0");
        assert!(ports.rail.is_none());
        let nets: Vec<String> = ports.all().into_iter().map(|(net, _)| net).collect();
        assert_eq!(nets, ["p", "n"]);
        assert_eq!(cell.arrays[0].row_ends, vec![(false, false)]);
        assert!(cell.check_grid(tech.grid()).is_ok());
    }

    #[test]
    fn a_plate_on_the_rail_shares_its_landing() {
        let tech = by_name("ihp-sg13g2").unwrap();
        let (cell, ports) = shared_rail().build(tech.as_ref()).unwrap();
        println!("ports with bank b on vss: {:?}", cell.ports);
        assert_eq!(cell.ports, ["p", "n", "q", "vss"]);
        assert!(ports.rail.is_none());
        let plates: Vec<&str> = ports.plates.iter().map(|(net, _)| net.as_str()).collect();
        assert_eq!(plates, ["p", "n", "q", "vss"]);
        let names: Vec<&str> = cell.devices.iter().filter(|d| !d.dummy).map(|d| d.name.as_str()).collect();
        assert_eq!(names, ["c_a_0", "c_b_0", "c_b_1", "c_a_1"]);
    }

    #[test]
    fn every_landing_is_large_and_alone_on_its_line() {
        let tech = by_name("ihp-sg13g2").unwrap();
        let rules = tech.rules();
        for tiler in [ratio(), single(), shared_rail()] {
            println!("landings of {}", tiler.name);
            let (cell, ports) = tiler.build(tech.as_ref()).unwrap();
            let metal2: Vec<Rect> = cell.shapes.iter().filter(|s| s.layer == Layer::Metal(2)).map(|s| s.rect).collect();
            assert_eq!(metal2.len(), ports.all().len());
            for (net, port) in ports.all() {
                assert_eq!(port.height(), rules.m2_width, "{net}");
                let landing = metal2.iter().find(|r| r.contains(&port)).expect("port on a landing");
                assert_eq!(landing.y0, port.y0, "{net}: the port is not at the far end");
                assert!(landing.area() >= rules.metal_min_area, "{net}: {} nm2", landing.area());
                let line = Rect::new(i64::MIN / 4, port.y0 - rules.m2_space, i64::MAX / 4, port.y1 + rules.m2_space);
                for other in metal2.iter().filter(|r| *r != landing) {
                    assert!(!line.intersects(other), "{net}: a run at {port} would meet {other}");
                }
            }
        }
    }

    #[test]
    fn a_row_of_two_arrays_keeps_every_landing_reachable() {
        let tech = by_name("ihp-sg13g2").unwrap();
        let mut plan = Floorplan::new("caps", tech.as_ref());
        let mut pieces = Vec::new();
        for name in ["il", "ir"] {
            let (cell, ports) = ratio().build(tech.as_ref()).unwrap();
            pieces.push(Piece::new(name, cell, ports.all(), Layer::Metal(2)));
        }
        println!("placing two 1:2 arrays in a row");
        let placed = plan.row(Point::new(0, 0), 2000, pieces).unwrap();
        for (part, bbox) in ["il", "ir"].iter().zip(&placed) {
            for net in ["x", "y", "z", "vss"] {
                let pin = plan.pin(part, net).unwrap();
                assert!(bbox.contains(&pin.rect), "{part} {net}");
            }
        }
        let result = plan.build();
        assert!(result.is_ok(), "{:?}", result.err());
    }

    #[test]
    fn a_bare_unit_has_its_plates_and_one_device() {
        let tech = by_name("ihp-sg13g2").unwrap();
        let (cell, ports) = single().build_plates(tech.as_ref()).unwrap();
        assert_eq!(cell.devices.len(), 1);
        assert_eq!(cell.devices[0].terminals, ["p", "n"]);
        let plate = cell.shapes.iter().find(|s| s.layer == Layer::Metal(5)).unwrap().rect;
        assert!(plate.contains(&ports.bottom));
        let rules = tech.rules();
        assert!(ports.top.x0 >= plate.x1 + rules.metal_space_huge, "the top landing clears the bottom plate");
        assert_eq!(ports.top.width(), rules.topvia1_size + 2 * rules.tm1_over_topvia1);
        assert!(cell.check_grid(tech.grid()).is_ok());
        assert!(matches!(ratio().build_plates(tech.as_ref()), Err(Error::Invalid(_))));
    }

    #[test]
    fn a_bare_unit_of_an_odd_side_stays_on_the_grid() {
        let tech = by_name("ihp-sg13g2").unwrap();
        for side in [10_495, 15_055] {
            println!("bare unit of side {side} nm");
            let (cell, ports) = single().side(side).build_plates(tech.as_ref()).unwrap();
            assert!(cell.check_grid(tech.grid()).is_ok(), "{side}");
            for rect in [ports.top, ports.bottom] {
                assert!([rect.x0, rect.y0, rect.x1, rect.y1].iter().all(|v| v % tech.grid() == 0), "{side}: {rect}");
            }
        }
    }

    #[test]
    fn tiler_abstract_has_a_pin_on_each_landing() {
        let tech = by_name("ihp-sg13g2").unwrap();
        let (cell, ports) = ratio().build(tech.as_ref()).unwrap();
        let text = crate::write::lef::to_string(&cell.moved_to_origin(), tech.as_ref(), "test").unwrap();
        for (net, _) in ports.all() {
            let start = text.find(&format!("PIN {net} \n")).unwrap_or_else(|| panic!("no pin {net}:\n{text}"));
            let block = &text[start..start + text[start..].find(&format!("END {net} ")).unwrap()];
            assert!(block.contains("LAYER Metal2 ;"), "{block}");
        }
        assert!(text.contains("OBS"), "the plates lie under OBS");
        assert!(text.contains("LAYER TopMetal1 ;"), "the top plates lie under OBS");
    }

    #[test]
    fn off_grid_side_is_refused() {
        let tech = by_name("ihp-sg13g2").unwrap();
        assert!(matches!(ratio().side(8002).build(tech.as_ref()), Err(Error::OffGrid { .. })));
    }

    #[test]
    fn side_outside_the_kit_range_is_refused() {
        let tech = by_name("ihp-sg13g2").unwrap();
        for (side, fits) in [(1100, false), (1140, false), (1145, true), (75_000, true), (75_005, false)] {
            println!("side {side} nm");
            let result = single().side(side).build(tech.as_ref());
            if fits {
                assert!(result.is_ok(), "{side}");
            } else {
                assert!(matches!(result, Err(Error::OutOfRange { .. })), "{side}");
            }
        }
    }

    #[test]
    fn letter_without_a_bank_is_refused() {
        let tech = by_name("ihp-sg13g2").unwrap();
        for order in ["BAC", "BaB", "B B"] {
            println!("order {order}");
            assert!(matches!(ratio().order(order).build(tech.as_ref()), Err(Error::Invalid(_))), "{order}");
        }
    }

    #[test]
    fn empty_or_unfilled_grid_is_refused() {
        let tech = by_name("ihp-sg13g2").unwrap();
        for tiler in [ratio().grid(0, 1).order(""), ratio().grid(3, 0).order(""), ratio().grid(2, 2), CapTiler::new("none")] {
            println!("grid {} by {}, order '{}'", tiler.columns, tiler.rows, tiler.order);
            assert!(matches!(tiler.build(tech.as_ref()), Err(Error::Invalid(_))));
        }
    }

    #[test]
    fn bank_without_units_or_with_one_net_is_refused() {
        let tech = by_name("ihp-sg13g2").unwrap();
        let unused = ratio().bank("c", "x", "w");
        let shorted = CapTiler::new("s").bank("a", "x", "x").order("A");
        let twice = CapTiler::new("t").bank("a", "x", "y").bank("a", "x", "z").grid(2, 1).order("AB");
        for tiler in [unused, shorted, twice] {
            println!("banks of {}", tiler.name);
            assert!(matches!(tiler.build(tech.as_ref()), Err(Error::Invalid(_))));
        }
    }
}
