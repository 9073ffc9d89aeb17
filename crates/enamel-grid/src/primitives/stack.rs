//! Stacked cells joined by net columns

use std::collections::BTreeMap;
use std::rc::Rc;

use crate::cell::{Cell, Layer};
use crate::error::{Error, Result};
use crate::geom::{Rect, Transform};
use crate::tech::Tech;

/// A primitive cell to stack, with the Metal2 rectangles where its nets can be reached.
pub struct Item {
    pub name: String,
    pub cell: Rc<Cell>,
    pub ports: Vec<(String, Rect)>,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Side {
    Left,
    Right,
}

/// One Metal3 column that joins every port of a net.
#[derive(Clone, Debug)]
pub struct Column {
    pub net: String,
    pub side: Side,
    pub width: i64,
    /// Label the column as a pin of the block.
    pub pin: bool,
}

/// Cells placed bottom to top with a fixed gap, each port run on Metal2 to its
/// net's column beside the stack and dropped there through a Via2.
pub struct Stack {
    pub name: String,
    pub items: Vec<Item>,
    pub columns: Vec<Column>,
    pub gap: i64,
}

impl Stack {
    pub fn new(name: &str) -> Self {
        Self { name: name.to_string(), items: Vec::new(), columns: Vec::new(), gap: 1000 }
    }

    pub fn item(&mut self, name: &str, cell: Cell, ports: Vec<(String, Rect)>) {
        self.items.push(Item { name: name.to_string(), cell: Rc::new(cell), ports });
    }

    pub fn column(&mut self, net: &str, side: Side, width: i64, pin: bool) {
        self.columns.push(Column { net: net.to_string(), side, width, pin });
    }

    pub fn build(&self, tech: &dyn Tech) -> Result<Cell> {
        let rules = tech.rules();
        let grid = tech.grid();
        let mut cell = Cell::new(&self.name);
        let mut ports: Vec<(String, Rect)> = Vec::new();

        // Stack the items with their left edges aligned
        let mut cursor = 0;
        let mut right_edge = 0;
        for item in &self.items {
            let bbox = item.cell.bbox().ok_or_else(|| Error::Invalid(format!("{} is empty", item.name)))?;
            let place = Transform::translate(-bbox.x0, cursor - bbox.y0);
            let nets: Vec<&str> = item.cell.ports.iter().map(String::as_str).collect();
            cell.place(&item.name, &item.cell, place, &nets)?;
            for (net, rect) in &item.ports {
                ports.push((net.clone(), place.apply_rect(rect)));
            }
            right_edge = right_edge.max(bbox.width());
            cursor += bbox.height() + self.gap;
        }

        // Place the columns outward from the stack on each side
        let space = rules.m2_space.max(240);
        let mut x_of: BTreeMap<&str, Rect> = BTreeMap::new();
        let (mut left, mut right) = (-space, right_edge + space);
        for column in &self.columns {
            let x = match column.side {
                Side::Left => {
                    left -= column.width;
                    let x = left;
                    left -= space;
                    x
                }
                Side::Right => {
                    let x = right;
                    right += column.width + space;
                    x
                }
            };
            if x_of.insert(&column.net, Rect::new(x, 0, x + column.width, 0)).is_some() {
                return Err(Error::Invalid(format!("{}: two columns for {}", self.name, column.net)));
            }
        }

        // Run every port to its column
        let via = rules.via1_size;
        let half_track = rules.m2_width / 2;
        let mut stubs: Vec<(String, Rect)> = Vec::new();
        let mut spans: BTreeMap<&str, (i64, i64)> = BTreeMap::new();
        for (net, port) in &ports {
            let Some(column) = x_of.get(net.as_str()) else {
                return Err(Error::Invalid(format!("{}: no column for net {net}", self.name)));
            };
            let y = port.centre().y.div_euclid(grid) * grid;
            let stub = if column.x0 >= port.x1 {
                Rect::new(port.x0, y - half_track, column.x1, y + half_track)
            } else {
                Rect::new(column.x0, y - half_track, port.x1, y + half_track)
            };
            cell.rect(Layer::Metal(2), stub);
            let cx = column.centre().x.div_euclid(grid) * grid;
            cell.rect(Layer::Via(2), Rect::new(cx - via / 2, y - via / 2, cx + via / 2, y + via / 2));
            stubs.push((net.clone(), stub));
            let span = spans.entry(net.as_str()).or_insert((y, y));
            span.0 = span.0.min(y);
            span.1 = span.1.max(y);
        }

        // Refuse stubs that come too close to another net's metal
        let mut metal: Vec<(String, Rect)> = ports.clone();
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

        // Draw the columns over their vias
        let reach = via / 2 + rules.via1_endcap;
        for column in &self.columns {
            let Some(&(low, high)) = spans.get(column.net.as_str()) else {
                return Err(Error::Invalid(format!("{}: column {} reaches no port", self.name, column.net)));
            };
            let x = x_of[column.net.as_str()];
            let rect = Rect::new(x.x0, low - reach, x.x1, (high + reach).max(low - reach + 600));
            cell.rect(Layer::Metal(3), rect);
            if column.pin {
                cell.label(&column.net, Layer::Metal(3), rect);
            }
        }
        Ok(cell)
    }
}
