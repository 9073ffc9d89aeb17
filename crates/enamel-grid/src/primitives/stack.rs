//! Two stacks of cells joined by net columns

use std::collections::BTreeMap;
use std::rc::Rc;

use crate::cell::{Cell, Layer};
use crate::error::{Error, Result};
use crate::geom::{Orientation, Rect, Transform};
use crate::tech::Tech;

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Side {
    Left,
    Right,
}

/// A primitive cell to stack, with the Metal2 rectangles where its nets can be reached.
pub struct Item {
    pub name: String,
    pub cell: Rc<Cell>,
    pub ports: Vec<(String, Rect)>,
    pub side: Side,
}

/// A Metal3 column of one net.
#[derive(Clone, Debug)]
pub struct Column {
    pub net: String,
    pub width: i64,
    /// Label the column as a pin of the block.
    pub pin: bool,
}

/// Cells in two stacks, bottom to top, on either side of a channel of signal
/// columns. The left stack is drawn as given and the right stack mirrored, so
/// that every signal port runs on Metal2 into the channel and every supply
/// port runs outward to a supply column. Supply columns of one net on the two
/// sides are joined by a Metal4 bar below the stacks.
pub struct Stack {
    pub name: String,
    pub items: Vec<Item>,
    pub channel: Vec<Column>,
    pub supplies: Vec<Column>,
    pub gap: i64,
    /// Space between neighbouring columns, at least the kit's space of wide metal.
    pub column_space: i64,
}

struct Via {
    layer: Layer,
    size: i64,
}

impl Stack {
    pub fn new(name: &str) -> Self {
        Self { name: name.to_string(), items: Vec::new(), channel: Vec::new(), supplies: Vec::new(), gap: 1000, column_space: 0 }
    }

    pub fn item(&mut self, name: &str, cell: Cell, ports: Vec<(String, Rect)>, side: Side) {
        self.items.push(Item { name: name.to_string(), cell: Rc::new(cell), ports, side });
    }

    pub fn signal(&mut self, net: &str, width: i64, pin: bool) {
        self.channel.push(Column { net: net.to_string(), width, pin });
    }

    pub fn supply(&mut self, net: &str, width: i64, pin: bool) {
        self.supplies.push(Column { net: net.to_string(), width, pin });
    }

    fn via(&self, cell: &mut Cell, via: &Via, x: i64, y: i64) {
        let half = via.size / 2;
        cell.rect(via.layer, Rect::new(x - half, y - half, x + half, y + half));
    }

    /// Fill the crossing of a run and a column with one row of vias.
    fn via_row(&self, cell: &mut Cell, tech: &dyn Tech, via: &Via, (x0, x1): (i64, i64), y: i64) {
        let rules = tech.rules();
        let grid = tech.grid();
        let pitch = via.size + rules.vian_space + grid;
        let usable = x1 - x0 - 2 * rules.vian_endcap;
        let count = ((usable + rules.vian_space + grid) / pitch).max(1);
        let first = (x0 + x1) / 2 - (count - 1) * pitch / 2;
        for index in 0..count {
            self.via(cell, via, (first + index * pitch).div_euclid(grid) * grid, y);
        }
    }

    pub fn build(&self, tech: &dyn Tech) -> Result<Cell> {
        let rules = tech.rules();
        let grid = tech.grid();
        let snap = |v: i64| v.div_euclid(grid) * grid;
        let space = self.column_space.max(rules.metal_space_wide);
        let mut cell = Cell::new(&self.name);

        // Lay the channel out from x = 0
        let mut channel_x: BTreeMap<&str, (i64, i64)> = BTreeMap::new();
        let mut x = 0;
        for column in &self.channel {
            if channel_x.insert(&column.net, (x, x + column.width)).is_some() {
                return Err(Error::Invalid(format!("{}: two columns for {}", self.name, column.net)));
            }
            x += column.width + space;
        }
        let channel_right = x - space;

        // Stack each side against the channel
        let mut ports: Vec<(String, Rect, Side)> = Vec::new();
        let mut cursor = [0i64, 0i64];
        let mut reach = [0i64, channel_right];
        for item in &self.items {
            let bbox = item.cell.bbox().ok_or_else(|| Error::Invalid(format!("{} is empty", item.name)))?;
            let index = usize::from(item.side == Side::Right);
            let place = match item.side {
                Side::Left => Transform::translate(-space - bbox.x1, cursor[0] - bbox.y0),
                Side::Right => Transform::new(Orientation::MY, channel_right + space + bbox.x1, cursor[1] - bbox.y0),
            };
            let nets: Vec<&str> = item.cell.ports.iter().map(String::as_str).collect();
            cell.place(&item.name, &item.cell, place, &nets)?;
            for (net, rect) in &item.ports {
                ports.push((net.clone(), place.apply_rect(rect), item.side));
            }
            let placed = place.apply_rect(&bbox);
            reach[0] = reach[0].min(placed.x0);
            reach[1] = reach[1].max(placed.x1);
            cursor[index] += bbox.height() + self.gap;
        }

        // Place a supply column of each net outside each side
        let mut supply_x: BTreeMap<(&str, usize), (i64, i64)> = BTreeMap::new();
        let (mut left, mut right) = (reach[0] - space, reach[1] + space);
        for column in &self.supplies {
            supply_x.insert((&column.net, 0), (left - column.width, left));
            left -= column.width + space;
            supply_x.insert((&column.net, 1), (right, right + column.width));
            right += column.width + space;
        }

        // Run every port to its column
        let via2 = Via { layer: Layer::Via(2), size: rules.vian_size };
        let via3 = Via { layer: Layer::Via(3), size: rules.vian_size };
        let mut stubs: Vec<(String, Rect)> = Vec::new();
        let mut upper: Vec<(String, Rect)> = Vec::new();
        let mut spans: BTreeMap<(String, usize), (i64, i64)> = BTreeMap::new();
        for (net, port, side) in &ports {
            let side_index = usize::from(*side == Side::Right);
            let (key, (x0, x1)) = if let Some(&span) = channel_x.get(net.as_str()) {
                ((net.clone(), 2), span)
            } else if let Some(&span) = supply_x.get(&(net.as_str(), side_index)) {
                ((net.clone(), side_index), span)
            } else {
                return Err(Error::Invalid(format!("{}: no column for net {net}", self.name)));
            };
            let y = snap(port.centre().y);
            let half_track = snap(port.height().max(rules.m2_width) / 2);

            // Cross the channel from the right stack on Metal4, so that runs
            // from the two stacks at one height never meet
            if key.1 == 2 && *side == Side::Right {
                let landing = snap(port.x0 + rules.vian_size / 2 + rules.vian_endcap);
                self.via(&mut cell, &via2, landing, y);
                let reach = rules.vian_size / 2 + rules.vian_endcap;
                let half_run = rules.m2_width / 2;
                let pad_length = (rules.metal_min_area / (2 * half_run) / grid + 1) * grid;
                let pad_rect = Rect::new(landing - reach, y - half_run, landing - reach + pad_length, y + half_run);
                cell.rect(Layer::Metal(3), pad_rect);
                self.via(&mut cell, &via3, landing, y);
                self.via_row(&mut cell, tech, &via3, (x0, x1), y);
                let run = Rect::new(x0, y - half_run, landing + reach, y + half_run);
                cell.rect(Layer::Metal(4), run);
                upper.push((net.clone(), run));
            } else {
                let stub = if x0 >= port.x1 {
                    Rect::new(port.x0, y - half_track, x1, y + half_track)
                } else {
                    Rect::new(x0, y - half_track, port.x1, y + half_track)
                };
                cell.rect(Layer::Metal(2), stub);
                self.via_row(&mut cell, tech, &via2, (x0, x1), y);
                stubs.push((net.clone(), stub));
            }
            let span = spans.entry(key).or_insert((y, y));
            span.0 = span.0.min(y);
            span.1 = span.1.max(y);
        }

        // Refuse Metal4 runs of two nets that come too close
        for (net, run) in &upper {
            for (other, rect) in &upper {
                if other != net && run.grow(rules.metal_space - 1).intersects(rect) {
                    return Err(Error::Invalid(format!("{}: the Metal4 runs of {net} and {other} meet at {run}", self.name)));
                }
            }
        }

        // Refuse a run that comes too close to another net's metal
        let mut metal: Vec<(String, Rect)> = ports.iter().map(|(n, r, _)| (n.clone(), *r)).collect();
        metal.extend(stubs.iter().cloned());
        for (net, stub) in &stubs {
            for (other, rect) in &metal {
                if other != net && stub.grow(rules.m2_space - 1).intersects(rect) {
                    return Err(Error::Invalid(format!(
                        "{}: the Metal2 run of {net} at {stub} comes too close to {other} at {rect}",
                        self.name
                    )));
                }
            }
        }

        // Join the two supply columns of a net by a Metal4 bar below the stacks
        let end = rules.vian_size / 2 + rules.vian_endcap;
        let bottom = ports.iter().map(|(_, r, _)| r.y0).min().unwrap_or(0) - 2 * (rules.m2_width + space);
        let mut bar_y = bottom;
        for column in &self.supplies {
            let used: Vec<usize> = (0..2).filter(|&side| spans.contains_key(&(column.net.clone(), side))).collect();
            if used.len() == 2 {
                let y = bar_y - column.width / 2;
                bar_y -= column.width + space;
                let (l0, l1) = supply_x[&(column.net.as_str(), 0)];
                let (r0, r1) = supply_x[&(column.net.as_str(), 1)];
                cell.rect(Layer::Metal(4), Rect::new(l0, y - column.width / 2, r1, y + column.width / 2));
                for x in [snap((l0 + l1) / 2), snap((r0 + r1) / 2)] {
                    self.via(&mut cell, &via3, x, y);
                }
                for side in 0..2 {
                    let span = spans.get_mut(&(column.net.clone(), side)).unwrap();
                    span.0 = span.0.min(y);
                }
            }
        }

        // Draw the columns over their vias
        let mut draw = |net: &str, key: usize, (x0, x1): (i64, i64), pin: bool| -> Result<()> {
            let Some(&(low, high)) = spans.get(&(net.to_string(), key)) else {
                return Ok(());
            };
            let rect = Rect::new(x0, low - end, x1, (high + end).max(low - end + 600));
            cell.rect(Layer::Metal(3), rect);
            if pin {
                cell.label(net, Layer::Metal(3), rect);
            }
            Ok(())
        };
        for column in &self.channel {
            if !spans.contains_key(&(column.net.clone(), 2)) {
                return Err(Error::Invalid(format!("{}: column {} reaches no port", self.name, column.net)));
            }
            draw(&column.net, 2, channel_x[column.net.as_str()], column.pin)?;
        }
        for column in &self.supplies {
            let mut labelled = false;
            for side in 0..2 {
                let has = spans.contains_key(&(column.net.clone(), side));
                draw(&column.net, side, supply_x[&(column.net.as_str(), side)], column.pin && has && !labelled)?;
                labelled |= has;
            }
            if !labelled {
                return Err(Error::Invalid(format!("{}: supply {} reaches no port", self.name, column.net)));
            }
        }
        Ok(cell)
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::tech::by_name;

    fn item(ports: &[(&str, Rect)]) -> Cell {
        let mut cell = Cell::new("part");
        for (net, rect) in ports {
            cell.rect(Layer::Metal(2), *rect);
            cell.label(net, Layer::Metal(2), *rect);
        }
        cell
    }

    fn ports(list: &[(&str, Rect)]) -> Vec<(String, Rect)> {
        list.iter().map(|(n, r)| (n.to_string(), *r)).collect()
    }

    #[test]
    fn runs_from_both_stacks_at_one_height_cross_on_two_layers() {
        let tech = by_name("ihp-sg13g2").unwrap();
        let left = [("a", Rect::new(0, 0, 2000, 200)), ("vss", Rect::new(0, 1000, 2000, 1200))];
        let right = [("b", Rect::new(0, 0, 2000, 200)), ("vss", Rect::new(0, 1000, 2000, 1200))];
        let mut stack = Stack::new("pair");
        stack.item("l", item(&left), ports(&left), Side::Left);
        stack.item("r", item(&right), ports(&right), Side::Right);
        stack.supply("vss", 1000, true);
        stack.signal("b", 300, true);
        stack.signal("a", 300, true);
        let cell = stack.build(tech.as_ref()).unwrap();
        assert!(cell.shapes.iter().any(|s| s.layer == Layer::Metal(4)));
        assert!(cell.check_grid(tech.grid()).is_ok());
        assert_eq!(cell.pins.iter().filter(|p| p.name == "vss").count(), 1);
    }

    #[test]
    fn a_run_too_close_to_another_net_is_refused() {
        let tech = by_name("ihp-sg13g2").unwrap();
        let space = tech.rules().m2_space;
        for gap in [space - 5, space] {
            // The port of b lies on the path of a's run, gap away from it
            let list = [("a", Rect::new(0, 0, 500, 200)), ("b", Rect::new(1000, 200 + gap, 1500, 400 + gap))];
            let mut stack = Stack::new("close");
            stack.item("x", item(&list), ports(&list), Side::Left);
            stack.signal("a", 300, false);
            stack.signal("b", 300, false);
            let result = stack.build(tech.as_ref());
            if gap < space {
                assert!(matches!(result, Err(Error::Invalid(ref text)) if text.contains("too close")), "gap {gap}");
            } else {
                assert!(result.is_ok(), "gap {gap}: {:?}", result.err());
            }
        }
    }

    #[test]
    fn a_net_without_a_column_is_refused() {
        let tech = by_name("ihp-sg13g2").unwrap();
        let list = [("a", Rect::new(0, 0, 500, 200))];
        let mut stack = Stack::new("lost");
        stack.item("x", item(&list), ports(&list), Side::Left);
        assert!(matches!(stack.build(tech.as_ref()), Err(Error::Invalid(ref text)) if text.contains("no column")));
    }
}
