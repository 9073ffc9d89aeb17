//! Row floorplans

use std::collections::BTreeSet;
use std::rc::Rc;

use crate::cell::{Cell, Layer};
use crate::error::{check_grid, Error, Result};
use crate::geom::{Orientation, Point, Rect, Transform};
use crate::tech::Tech;

/// A place where a net of a part can be reached, in the floorplan's coordinates.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct PartPin {
    pub net: String,
    pub layer: Layer,
    pub rect: Rect,
}

/// A cell to place, with the pins that the floorplan may connect to, in the cell's coordinates.
pub struct Piece {
    pub name: String,
    pub cell: Cell,
    pub pins: Vec<(String, Layer, Rect)>,
    pub orientation: Orientation,
}

impl Piece {
    /// A piece whose pins all lie on one metal, as the primitives report them.
    pub fn new(name: &str, cell: Cell, pins: Vec<(String, Rect)>, layer: Layer) -> Self {
        let pins = pins.into_iter().map(|(net, rect)| (net, layer, rect)).collect();
        Self { name: name.to_string(), cell, pins, orientation: Orientation::R0 }
    }

    pub fn turned(mut self, orientation: Orientation) -> Self {
        self.orientation = orientation;
        self
    }

    /// The transform that puts the turned bounding box's lower left corner at `at`.
    fn placement(&self, at: Point) -> Result<Transform> {
        let bbox = self.cell.bbox().ok_or_else(|| Error::Invalid(format!("part {} is empty", self.name)))?;
        let turned = Transform::new(self.orientation, 0, 0).apply_rect(&bbox);
        Ok(Transform::new(self.orientation, at.x - turned.x0, at.y - turned.y0))
    }

    /// Where a pin of `net` on `layer` would lie with the turned bounding box's lower left corner at `at`.
    pub fn pin_at(&self, net: &str, layer: Layer, at: Point) -> Result<Rect> {
        let transform = self.placement(at)?;
        let labels = self.cell.pins.iter().map(|p| (&p.name, p.layer, p.rect));
        self.pins
            .iter()
            .map(|(n, l, r)| (n, *l, *r))
            .chain(labels)
            .find(|(n, l, _)| *n == net && *l == layer)
            .map(|(_, _, rect)| transform.apply_rect(&rect))
            .ok_or_else(|| Error::Invalid(format!("part {} has no pin {net} on {layer:?}", self.name)))
    }

    /// Every given pin, where it would lie with the turned bounding box's lower left corner at `at`.
    pub fn pins_at(&self, at: Point) -> Result<Vec<PartPin>> {
        let transform = self.placement(at)?;
        Ok(self.pins.iter().map(|(net, layer, rect)| PartPin { net: net.clone(), layer: *layer, rect: transform.apply_rect(rect) }).collect())
    }

    /// The size of the piece's bounding box once turned.
    pub fn size(&self) -> Result<(i64, i64)> {
        let bbox = self.cell.bbox().ok_or_else(|| Error::Invalid(format!("part {} is empty", self.name)))?;
        let turned = Transform::new(self.orientation, 0, 0).apply_rect(&bbox);
        Ok((turned.width(), turned.height()))
    }
}

/// The line of a run: a vertical line at x, or a horizontal one at y.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Along {
    X(i64),
    Y(i64),
}

struct Part {
    name: String,
    cell: Rc<Cell>,
    transform: Transform,
    bbox: Rect,
    pins: Vec<PartPin>,
    /// Metal and cut shapes in the floorplan's coordinates.
    shapes: Vec<(Layer, Rect)>,
    /// Placed over other parts, whose boxes it may overlap.
    over: bool,
    /// Layers on which it may touch the parts it lies over.
    joined: Vec<Layer>,
}

#[derive(Clone, Debug)]
struct Drawn {
    net: String,
    layer: Layer,
    rect: Rect,
}

/// Cells placed in rows, side by side and above each other, joined by
/// straight straps, wires and via stacks between named pins.
pub struct Floorplan<'t> {
    pub name: String,
    tech: &'t dyn Tech,
    parts: Vec<Part>,
    drawn: Vec<Drawn>,
    ports: Vec<(String, Layer, Rect)>,
    tags: Vec<(String, Layer, Rect)>,
    /// Why the last `try_run` drew nothing.
    pub refused: Option<String>,
}

impl<'t> Floorplan<'t> {
    pub fn new(name: &str, tech: &'t dyn Tech) -> Self {
        Self { name: name.to_string(), tech, parts: Vec::new(), drawn: Vec::new(), ports: Vec::new(), tags: Vec::new(), refused: None }
    }

    fn on_grid(&self, what: &str, point: Point) -> Result<()> {
        check_grid(&format!("{}: {what} x", self.name), point.x, self.tech.grid())?;
        check_grid(&format!("{}: {what} y", self.name), point.y, self.tech.grid())
    }

    /// Place a piece with the lower left corner of its turned bounding box at `at`.
    pub fn place(&mut self, piece: Piece, at: Point) -> Result<Rect> {
        self.insert(piece, at, false, &[])
    }

    /// Place a piece over others, such as a MIM over transistors. It may overlap other
    /// parts' boxes, but no shape of it may crowd another part's shape on the same layer.
    pub fn place_over(&mut self, piece: Piece, at: Point) -> Result<Rect> {
        self.insert(piece, at, true, &[])
    }

    /// Place a piece around others, such as a guard ring around a row of arrays. It is
    /// judged as `place_over`, except on Metal1, where the arrays' ties join the ring.
    pub fn place_around(&mut self, piece: Piece, at: Point) -> Result<Rect> {
        self.insert(piece, at, true, &[Layer::Metal(1)])
    }

    fn insert(&mut self, piece: Piece, at: Point, over: bool, joined: &[Layer]) -> Result<Rect> {
        self.on_grid(&format!("part {}", piece.name), at)?;
        if self.parts.iter().any(|p| p.name == piece.name) {
            return Err(Error::Invalid(format!("{}: two parts named {}", self.name, piece.name)));
        }
        let bbox = piece.cell.bbox().ok_or_else(|| Error::Invalid(format!("{}: part {} is empty", self.name, piece.name)))?;
        let transform = piece.placement(at)?;
        let placed = transform.apply_rect(&bbox);

        // Refuse a part whose box overlaps another's, unless one of them lies over the other
        if let Some(other) = self.parts.iter().find(|p| !over && !p.over && p.bbox.intersects(&placed)) {
            return Err(Error::Invalid(format!(
                "{}: part {} at {placed} overlaps part {} at {}",
                self.name, piece.name, other.name, other.bbox
            )));
        }

        // Collect the given pins and the cell's own labels
        let mut pins: Vec<PartPin> = Vec::new();
        let labels = piece.cell.pins.iter().map(|p| (p.name.clone(), p.layer, p.rect));
        for (net, layer, rect) in piece.pins.iter().cloned().chain(labels) {
            if !piece.cell.ports.contains(&net) {
                return Err(Error::Invalid(format!("{}: part {} has a pin of {net}, which is not its port", self.name, piece.name)));
            }
            let pin = PartPin { net, layer, rect: transform.apply_rect(&rect) };
            if !pins.contains(&pin) {
                pins.push(pin);
            }
        }
        let shapes = piece
            .cell
            .flat_shapes()
            .into_iter()
            .filter(|s| s.layer.is_metal() || matches!(s.layer, Layer::Via(_) | Layer::TopVia1 | Layer::TopVia2))
            .map(|s| (s.layer, transform.apply_rect(&s.rect)))
            .collect::<Vec<(Layer, Rect)>>();

        // Where one of two parts lies over the other, compare their shapes layer by layer
        for other in self.parts.iter().filter(|p| (over || p.over) && p.bbox.intersects(&placed)) {
            for (layer, rect) in shapes.iter().filter(|(layer, _)| !joined.contains(layer) && !other.joined.contains(layer)) {
                for (_, other_rect) in other.shapes.iter().filter(|(l, _)| l == layer) {
                    let space = space_between(self.tech, *layer, rect, other_rect);
                    if rect.grow(space).intersects(other_rect) {
                        return Err(Error::Invalid(format!(
                            "{}: part {} at {rect} on {layer:?} crowds part {} at {other_rect}",
                            self.name, piece.name, other.name
                        )));
                    }
                }
            }
        }
        self.parts.push(Part { name: piece.name, cell: Rc::new(piece.cell), transform, bbox: placed, pins, shapes, over, joined: joined.to_vec() });
        Ok(placed)
    }

    /// Place pieces left to right from `at`, bottoms aligned, `space` apart.
    pub fn row(&mut self, at: Point, space: i64, pieces: Vec<Piece>) -> Result<Vec<Rect>> {
        let mut x = at.x;
        let mut placed = Vec::new();
        for piece in pieces {
            let rect = self.place(piece, Point::new(x, at.y))?;
            x = rect.x1 + space;
            placed.push(rect);
        }
        Ok(placed)
    }

    fn part(&self, name: &str) -> Result<&Part> {
        self.parts
            .iter()
            .find(|p| p.name == name)
            .ok_or_else(|| Error::Invalid(format!("{}: there is no part {name}", self.name)))
    }

    /// The manufacturing grid of the floorplan's technology.
    pub fn grid(&self) -> i64 {
        self.tech.grid()
    }

    /// The bounding box of every part placed so far.
    pub fn extent(&self) -> Rect {
        Rect::bounding(self.parts.iter().map(|p| &p.bbox)).unwrap_or(Rect::new(0, 0, 0, 0))
    }

    /// The placed bounding box of a part.
    pub fn bbox(&self, part: &str) -> Result<Rect> {
        Ok(self.part(part)?.bbox)
    }

    /// Every pin of `net` on a part, in the order the part gave them.
    pub fn pins(&self, part: &str, net: &str) -> Result<Vec<PartPin>> {
        let found: Vec<PartPin> = self.part(part)?.pins.iter().filter(|p| p.net == net).cloned().collect();
        if found.is_empty() {
            return Err(Error::Invalid(format!("{}: part {part} has no pin {net}", self.name)));
        }
        Ok(found)
    }

    /// The first pin of `net` on a part.
    pub fn pin(&self, part: &str, net: &str) -> Result<PartPin> {
        Ok(self.pins(part, net)?.remove(0))
    }

    /// The first pin of `net` on a part on the given layer.
    pub fn pin_on(&self, part: &str, net: &str, layer: Layer) -> Result<PartPin> {
        self.pins(part, net)?
            .into_iter()
            .find(|p| p.layer == layer)
            .ok_or_else(|| Error::Invalid(format!("{}: part {part} has no pin {net} on {layer:?}", self.name)))
    }

    /// Metal that the floorplan drew, as a pin that later straps can land on.
    pub fn drawn_pin(&self, net: &str, layer: Layer, rect: Rect) -> PartPin {
        PartPin { net: net.to_string(), layer, rect }
    }

    fn draw(&mut self, net: &str, layer: Layer, rect: Rect) -> Result<()> {
        for (what, value) in [("x0", rect.x0), ("y0", rect.y0), ("x1", rect.x1), ("y1", rect.y1)] {
            check_grid(&format!("{}: {net} on {layer:?} {what}", self.name), value, self.tech.grid())?;
        }
        self.drawn.push(Drawn { net: net.to_string(), layer, rect });
        Ok(())
    }

    /// A path of `width` on one metal through Manhattan points.
    pub fn wire(&mut self, net: &str, layer: Layer, width: i64, points: &[Point]) -> Result<()> {
        if points.len() < 2 {
            return Err(Error::Invalid(format!("{}: a wire of {net} needs two points", self.name)));
        }
        if width <= 0 || width % (2 * self.tech.grid()) != 0 {
            return Err(Error::Invalid(format!("{}: wire of {net} is {width} nm wide, not an even number of grid steps", self.name)));
        }
        for point in points {
            self.on_grid(&format!("wire of {net}"), *point)?;
        }
        let half = width / 2;
        for pair in points.windows(2) {
            let (a, b) = (pair[0], pair[1]);
            if a.x != b.x && a.y != b.y {
                return Err(Error::Invalid(format!("{}: wire of {net} turns off the grid axes at ({}, {})", self.name, b.x, b.y)));
            }
            self.draw(net, layer, Rect::new(a.x, a.y, b.x, b.y).grow(half))?;
        }
        Ok(())
    }

    /// A straight strap of `width` on `layer` along a line, through every pin given, with a
    /// via stack onto each where it crosses it. The strap ends at the pins' far edges.
    pub fn run(&mut self, net: &str, layer: Layer, width: i64, along: Along, pins: &[PartPin]) -> Result<PartPin> {
        if pins.is_empty() {
            return Err(Error::Invalid(format!("{}: a run of {net} needs a pin", self.name)));
        }
        for pin in pins {
            if pin.net != net {
                return Err(Error::Invalid(format!("{}: a run of {net} can't land on a pin of {}", self.name, pin.net)));
            }
        }
        let half = width / 2;
        let rect = match along {
            Along::X(x) => {
                let low = pins.iter().map(|p| p.rect.y0).min().unwrap();
                let high = pins.iter().map(|p| p.rect.y1).max().unwrap();
                Rect::new(x - half, low, x + width - half, high)
            }
            Along::Y(y) => {
                let low = pins.iter().map(|p| p.rect.x0).min().unwrap();
                let high = pins.iter().map(|p| p.rect.x1).max().unwrap();
                Rect::new(low, y - half, high, y + width - half)
            }
        };
        self.draw(net, layer, rect)?;
        for pin in pins {
            let crossing = intersection(&rect, &pin.rect);
            let area = match (along, crossing) {
                (Along::X(_), Some(area)) if area.width() == rect.width().min(pin.rect.width()) => area,
                (Along::Y(_), Some(area)) if area.height() == rect.height().min(pin.rect.height()) => area,
                _ => {
                    return Err(Error::Invalid(format!(
                        "{}: the run of {net} at {rect} does not cross its pin at {}",
                        self.name, pin.rect
                    )))
                }
            };
            self.land(net, area, pin.layer, layer)?;
        }
        Ok(PartPin { net: net.to_string(), layer, rect })
    }

    /// A plain rectangle of metal, such as a rail.
    pub fn rect(&mut self, net: &str, layer: Layer, rect: Rect) -> Result<()> {
        self.draw(net, layer, rect)
    }

    /// Vias from metal `low` to metal `high` filling `area`, with a pad on every metal between.
    pub fn vias(&mut self, net: &str, area: Rect, low: Layer, high: Layer) -> Result<()> {
        let (from, to) = (metal_level(low)?, metal_level(high)?);
        if from >= to {
            return Err(Error::Invalid(format!("{}: via stack of {net} from {low:?} up to {high:?}", self.name)));
        }
        let rules = self.tech.rules();
        let grid = self.tech.grid();
        for level in from..to {
            let (cut, size, space, wide_space) = match level {
                1 => (Layer::Via(1), rules.via1_size, rules.via1_space, rules.via_array_space),
                5 => (Layer::TopVia1, rules.topvia1_size, rules.topvia1_size, rules.topvia1_size),
                6 => (Layer::TopVia2, rules.topvia2_size, rules.topvia2_space, rules.topvia2_space),
                n => (Layer::Via(n), rules.vian_size, rules.vian_space, rules.via_array_space),
            };
            // Keep the end cap on all four sides where the area allows, else on the long sides only
            let (end, side) = match level {
                5 => (rules.tm1_over_topvia1, rules.tm1_over_topvia1),
                6 => (rules.tm1_over_topvia2.max(rules.tm2_over_topvia2), rules.tm1_over_topvia2.max(rules.tm2_over_topvia2)),
                1 => (rules.via1_endcap, rules.via1_in_m1),
                _ => (rules.vian_endcap, rules.vian_in_metal),
            };
            let (margin_x, margin_y) = if area.width().min(area.height()) >= size + 2 * end {
                (end, end)
            } else if area.width() >= area.height() {
                (end, side)
            } else {
                (side, end)
            };
            // Refuse an area that can't hold one cut inside its enclosure before shrinking it,
            // because a rectangle shrunk past zero turns inside out and would put a cut off the area
            if area.width() < size + 2 * margin_x || area.height() < size + 2 * margin_y {
                return Err(Error::Invalid(format!(
                    "{}: {area} is too small for a via of {net} on {cut:?} with {margin_x} by {margin_y} nm of metal around it",
                    self.name
                )));
            }
            let inside = area.grow_xy(-margin_x, -margin_y);
            // Space the rows of a tall stack at the array space, because stacks side by side
            // would otherwise merge into an array of more than three rows and columns
            let count = |span: i64, space: i64| (span + space) / (size + space);
            let nx = count(inside.width(), space);
            let mut ny = count(inside.height(), space);
            let (pitch_x, mut pitch_y) = (size + space, size + space);
            if ny > 3 {
                ny = count(inside.height(), wide_space + grid);
                pitch_y = size + wide_space + grid;
            }
            if nx < 1 || ny < 1 {
                return Err(Error::Invalid(format!("{}: {area} is too small for a via of {net} on {cut:?}", self.name)));
            }
            let x0 = inside.x0 + snap((inside.width() - (nx - 1) * pitch_x - size) / 2, grid);
            let y0 = inside.y0 + snap((inside.height() - (ny - 1) * pitch_y - size) / 2, grid);
            for i in 0..nx {
                for j in 0..ny {
                    let (x, y) = (x0 + i * pitch_x, y0 + j * pitch_y);
                    self.draw(net, cut, Rect::new(x, y, x + size, y + size))?;
                }
            }
        }

        // Pad every metal of the stack, the inner ones up to their minimum area
        for level in from..=to {
            let layer = metal_layer(level);
            let mut pad = area;
            if level != from && level != to {
                let least = if level == 1 { rules.m1_min_area } else { rules.metal_min_area };
                while pad.area() < least {
                    pad = pad.grow(grid);
                }
                let narrowest = if level == 6 { rules.tm1_width } else { 0 };
                while pad.width().min(pad.height()) < narrowest {
                    pad = pad.grow(grid);
                }
            }
            self.draw(net, layer, pad)?;
        }
        Ok(())
    }

    /// A straight strap on `layer` from one pin to another, with a via stack onto each.
    /// The strap runs vertically where the pins share an x range at least `width` wide,
    /// else horizontally where they share a y range.
    pub fn strap(&mut self, net: &str, from: &PartPin, to: &PartPin, layer: Layer, width: i64) -> Result<()> {
        for pin in [from, to] {
            if pin.net != net {
                return Err(Error::Invalid(format!("{}: a strap of {net} can't end on a pin of {}", self.name, pin.net)));
            }
        }
        let grid = self.tech.grid();
        let shared_x = (from.rect.x0.max(to.rect.x0), from.rect.x1.min(to.rect.x1));
        let shared_y = (from.rect.y0.max(to.rect.y0), from.rect.y1.min(to.rect.y1));
        let strap = if shared_x.1 - shared_x.0 >= width {
            let x = snap((shared_x.0 + shared_x.1) / 2 - width / 2, grid);
            Rect::new(x, from.rect.y0.min(to.rect.y0), x + width, from.rect.y1.max(to.rect.y1))
        } else if shared_y.1 - shared_y.0 >= width {
            let y = snap((shared_y.0 + shared_y.1) / 2 - width / 2, grid);
            Rect::new(from.rect.x0.min(to.rect.x0), y, from.rect.x1.max(to.rect.x1), y + width)
        } else {
            return Err(Error::Invalid(format!(
                "{}: no straight strap of {net} joins {} and {}",
                self.name, from.rect, to.rect
            )));
        };
        self.draw(net, layer, strap)?;
        for pin in [from, to] {
            let area = intersection(&strap, &pin.rect).expect("a strap overlaps both its pins");
            self.land(net, area, pin.layer, layer)?;
        }
        Ok(())
    }

    /// Join two metals over `area` by a via stack, or do nothing when they are the same.
    pub fn land(&mut self, net: &str, area: Rect, a: Layer, b: Layer) -> Result<()> {
        let (level_a, level_b) = (metal_level(a)?, metal_level(b)?);
        match level_a.cmp(&level_b) {
            std::cmp::Ordering::Equal => Ok(()),
            std::cmp::Ordering::Less => self.vias(net, area, a, b),
            std::cmp::Ordering::Greater => self.vias(net, area, b, a),
        }
    }

    /// Label a block pin of `net` on metal that the floorplan drew.
    pub fn port(&mut self, net: &str, layer: Layer, rect: Rect) -> Result<()> {
        self.on_drawn("pin", net, layer, rect)?;
        self.ports.push((net.to_string(), layer, rect));
        Ok(())
    }

    /// Fail unless metal that the floorplan drew for `net` on `layer` holds `rect` whole.
    fn on_drawn(&self, what: &str, net: &str, layer: Layer, rect: Rect) -> Result<()> {
        let covered = self.drawn.iter().any(|d| d.net == net && d.layer == layer && d.rect.contains(&rect));
        if !covered {
            return Err(Error::Invalid(format!("{}: {what} {net} at {rect} lies on no {net} metal of the floorplan", self.name)));
        }
        Ok(())
    }

    /// Name an inner net by a text label on metal that the floorplan drew.
    pub fn tag(&mut self, net: &str, layer: Layer, rect: Rect) -> Result<()> {
        self.on_drawn("label", net, layer, rect)?;
        self.tags.push((net.to_string(), layer, rect));
        Ok(())
    }

    /// Check the floorplan and turn it into a cell.
    pub fn build(self) -> Result<Cell> {
        let nets: BTreeSet<&str> = self.parts.iter().flat_map(|p| p.pins.iter().map(|pin| pin.net.as_str())).collect();
        for drawn in &self.drawn {
            if !nets.contains(drawn.net.as_str()) {
                return Err(Error::Invalid(format!("{}: net {} has no pin on any part", self.name, drawn.net)));
            }
        }
        self.check_clashes()?;
        self.check_reach()?;

        let mut cell = Cell::new(&self.name);
        for part in &self.parts {
            let nets: Vec<&str> = part.cell.ports.iter().map(String::as_str).collect();
            cell.place(&part.name, &part.cell, part.transform, &nets)?;
        }
        let mut shapes: Vec<(Layer, Rect)> = self.drawn.iter().map(|d| (d.layer, d.rect)).collect();
        shapes.sort();
        shapes.dedup();
        for (layer, rect) in shapes {
            cell.rect(layer, rect);
        }
        for (net, layer, rect) in &self.ports {
            cell.label(net, *layer, *rect);
        }
        for (net, layer, rect) in &self.tags {
            cell.tag(net, *layer, *rect);
        }
        Ok(cell)
    }

    /// Why a drawn shape clashes with another net's drawn shape or a part's shape, if it does.
    fn clash(&self, index: usize) -> Option<String> {
        let drawn = &self.drawn[index];
        let is_cut = matches!(drawn.layer, Layer::Via(_) | Layer::TopVia1 | Layer::TopVia2);
        for (other_index, other) in self.drawn.iter().enumerate() {
            if other_index == index || other.layer != drawn.layer {
                continue;
            }

            // Cuts of one net must coincide or keep their space, because overlapping cuts merge
            // into a wrong size, and metal of one net must touch or keep its space, to avoid a notch
            let closed = drawn.rect.x0 <= other.rect.x1
                && other.rect.x0 <= drawn.rect.x1
                && drawn.rect.y0 <= other.rect.y1
                && other.rect.y0 <= drawn.rect.y1;
            if other.net == drawn.net && (if is_cut { other.rect == drawn.rect } else { closed }) {
                continue;
            }
            if other.net == drawn.net && !is_cut && (self.covered(index) || self.covered(other_index)) {
                continue;
            }
            let space = space_between(self.tech, drawn.layer, &drawn.rect, &other.rect);
            if drawn.rect.grow(space).intersects(&other.rect) {
                return Some(format!(
                    "{}: {} at {} and {} at {} on {:?} are closer than {space} nm",
                    self.name, drawn.net, drawn.rect, other.net, other.rect, drawn.layer
                ));
            }
        }
        for part in self.parts.iter().filter(|p| drawn.rect.grow(2000).intersects(&p.bbox)) {
            for (layer, rect) in part.shapes.iter().filter(|(layer, _)| *layer == drawn.layer) {
                let space = space_between(self.tech, *layer, &drawn.rect, rect);
                if !drawn.rect.grow(space).intersects(rect) {
                    continue;
                }
                let own = part.pins.iter().any(|p| p.net == drawn.net && p.layer == drawn.layer && p.rect.contains(rect));
                if !own {
                    return Some(format!(
                        "{}: {} at {} on {:?} comes within {space} nm of a shape of part {} at {rect}",
                        self.name, drawn.net, drawn.rect, drawn.layer, part.name
                    ));
                }
            }
        }
        None
    }

    /// True when another drawn shape of the same net and layer holds this one whole.
    fn covered(&self, index: usize) -> bool {
        let drawn = &self.drawn[index];
        self.drawn.iter().enumerate().any(|(other_index, other)| {
            other_index != index && other.net == drawn.net && other.layer == drawn.layer && other.rect.contains(&drawn.rect) && other.rect != drawn.rect
        })
    }

    /// Refuse drawn metal that crowds another net's metal or a part's shape that is not a pin of its own net.
    fn check_clashes(&self) -> Result<()> {
        for index in 0..self.drawn.len() {
            if let Some(text) = self.clash(index) {
                return Err(Error::Invalid(text));
            }
        }
        Ok(())
    }

    /// True when metal drawn for one of `nets` on `layer` lies within `distance` of `rect`.
    pub fn near(&self, nets: &[&str], layer: Layer, rect: Rect, distance: i64) -> bool {
        self.drawn.iter().any(|d| d.layer == layer && nets.contains(&d.net.as_str()) && d.rect.grow(distance).intersects(&rect))
    }

    /// A mark of what has been drawn, to roll back to.
    pub fn mark(&self) -> usize {
        self.drawn.len()
    }

    /// Forget everything drawn since `mark`.
    pub fn rollback(&mut self, mark: usize) {
        self.drawn.truncate(mark);
    }

    /// Why something drawn since `mark` clashes, if it does.
    pub fn clash_since(&self, mark: usize) -> Option<String> {
        (mark..self.drawn.len()).find_map(|index| self.clash(index))
    }

    /// Draw a run as `run` does where it clashes with nothing, else draw nothing and return None.
    pub fn try_run(&mut self, net: &str, layer: Layer, width: i64, along: Along, pins: &[PartPin]) -> Result<Option<PartPin>> {
        let mark = self.drawn.len();
        let result = self.run(net, layer, width, along, pins);
        self.refused = None;
        if result.is_ok() {
            self.refused = (mark..self.drawn.len()).find_map(|index| self.clash(index));
        }
        let clear = result.is_ok() && self.refused.is_none();
        if !clear {
            self.drawn.truncate(mark);
        }
        match result {
            Ok(pin) if clear => Ok(Some(pin)),
            Ok(_) => Ok(None),
            Err(error) => Err(error),
        }
    }

    /// Refuse drawn metal that reaches no pin of its net.
    fn check_reach(&self) -> Result<()> {
        let count = self.drawn.len();
        let mut group: Vec<usize> = (0..count).collect();
        fn root(group: &mut [usize], mut index: usize) -> usize {
            while group[index] != index {
                group[index] = group[group[index]];
                index = group[index];
            }
            index
        }
        for a in 0..count {
            for b in a + 1..count {
                let (x, y) = (&self.drawn[a], &self.drawn[b]);
                if x.net == y.net && touches(x, y) {
                    let (ra, rb) = (root(&mut group, a), root(&mut group, b));
                    group[ra] = rb;
                }
            }
        }
        let mut reached = vec![false; count];
        for (index, drawn) in self.drawn.iter().enumerate() {
            let on_pin = self.parts.iter().flat_map(|p| p.pins.iter()).any(|pin| {
                pin.net == drawn.net && pin.layer == drawn.layer && pin.rect.intersects(&drawn.rect)
            });
            if on_pin {
                let r = root(&mut group, index);
                reached[r] = true;
            }
        }
        for index in 0..count {
            let r = root(&mut group, index);
            if !reached[r] {
                let drawn = &self.drawn[index];
                return Err(Error::Invalid(format!(
                    "{}: {} at {} on {:?} reaches no pin of {}",
                    self.name, drawn.net, drawn.rect, drawn.layer, drawn.net
                )));
            }
        }
        Ok(())
    }
}

/// Two drawn shapes of one net join: they overlap on one layer, or a cut lies on metal next to it.
fn touches(a: &Drawn, b: &Drawn) -> bool {
    if !a.rect.intersects(&b.rect) {
        return false;
    }
    if a.layer == b.layer {
        return true;
    }
    let joined = |cut: Layer, metal: Layer| match (cut, metal) {
        (Layer::Via(n), Layer::Metal(m)) => m == n || m == n + 1,
        (Layer::TopVia1, Layer::Metal(5)) | (Layer::TopVia1, Layer::TopMetal1) => true,
        (Layer::TopVia2, Layer::TopMetal1) | (Layer::TopVia2, Layer::TopMetal2) => true,
        _ => false,
    };
    joined(a.layer, b.layer) || joined(b.layer, a.layer)
}

fn intersection(a: &Rect, b: &Rect) -> Option<Rect> {
    let rect = Rect::new(a.x0.max(b.x0), a.y0.max(b.y0), a.x1.min(b.x1), a.y1.min(b.y1));
    (a.x0.max(b.x0) < a.x1.min(b.x1) && a.y0.max(b.y0) < a.y1.min(b.y1)).then_some(rect)
}

fn snap(value: i64, grid: i64) -> i64 {
    value.div_euclid(grid) * grid
}

fn metal_level(layer: Layer) -> Result<u8> {
    match layer {
        Layer::Metal(n) if (1..=5).contains(&n) => Ok(n),
        Layer::TopMetal1 => Ok(6),
        Layer::TopMetal2 => Ok(7),
        other => Err(Error::Invalid(format!("{other:?} is not a routing metal"))),
    }
}

fn metal_layer(level: u8) -> Layer {
    if level == 7 {
        Layer::TopMetal2
    } else if level == 6 {
        Layer::TopMetal1
    } else {
        Layer::Metal(level)
    }
}

/// Least space between two shapes on one layer, by the wider one's width and their parallel run.
pub fn space_between(tech: &dyn Tech, layer: Layer, a: &Rect, b: &Rect) -> i64 {
    let rules = tech.rules();
    let width = a.width().min(a.height()).max(b.width().min(b.height()));
    let run_x = a.x1.min(b.x1) - a.x0.max(b.x0);
    let run_y = a.y1.min(b.y1) - a.y0.max(b.y0);
    let run = run_x.max(run_y);
    match layer {
        Layer::Metal(1) if width > rules.m1_wide_width && run > rules.wide_run => rules.m1_space_wide,
        Layer::Metal(1) => rules.m1_space,
        Layer::Metal(_) if width > rules.metal_huge_width && run > rules.huge_run => rules.metal_space_huge,
        Layer::Metal(_) if width > rules.metal_wide_width && run > rules.wide_run => rules.metal_space_wide,
        Layer::Metal(_) => rules.metal_space,
        Layer::TopMetal1 => rules.tm1_space,
        Layer::TopMetal2 if width > rules.tm2_wide_width && run > rules.tm2_wide_run => rules.tm2_space_wide,
        Layer::TopMetal2 => rules.tm2_space,
        Layer::TopVia2 => rules.topvia2_space,
        Layer::Via(1) => rules.via1_space,
        Layer::Via(_) => rules.vian_space,
        Layer::TopVia1 => rules.topvia1_size,
        _ => 0,
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::tech::by_name;

    fn block(name: &str, pins: &[(&str, Rect)]) -> Piece {
        let mut cell = Cell::new(name);
        for (net, rect) in pins {
            cell.rect(Layer::Metal(2), *rect);
            cell.label(net, Layer::Metal(2), *rect);
        }
        Piece::new(name, cell, Vec::new(), Layer::Metal(2))
    }

    fn pair(tech: &dyn Tech) -> Floorplan<'_> {
        let mut plan = Floorplan::new("pair", tech);
        plan.row(
            Point::new(0, 0),
            1000,
            vec![block("left", &[("a", Rect::new(0, 0, 2000, 400))]), block("right", &[("a", Rect::new(0, 0, 2000, 400)), ("b", Rect::new(0, 1000, 2000, 1400))])],
        )
        .unwrap();
        plan
    }

    #[test]
    fn a_row_places_side_by_side_and_a_strap_joins_two_pins() {
        let tech = by_name("ihp-sg13g2").unwrap();
        let mut plan = pair(tech.as_ref());
        assert_eq!(plan.bbox("right").unwrap(), Rect::new(3000, 0, 5000, 1400));
        let (from, to) = (plan.pin("left", "a").unwrap(), plan.pin("right", "a").unwrap());
        plan.strap("a", &from, &to, Layer::Metal(3), 400).unwrap();
        let cell = plan.build().unwrap();
        assert_eq!(cell.instances.len(), 2);
        assert!(cell.shapes.iter().any(|s| s.layer == Layer::Via(2)));
        assert!(cell.check_grid(tech.grid()).is_ok());
    }

    #[test]
    fn overlapping_parts_are_refused() {
        let tech = by_name("ihp-sg13g2").unwrap();
        let mut plan = pair(tech.as_ref());
        let result = plan.place(block("third", &[("a", Rect::new(0, 0, 500, 400))]), Point::new(4500, 500));
        assert!(matches!(result, Err(Error::Invalid(ref text)) if text.contains("overlaps part right")), "{result:?}");
    }

    #[test]
    fn abutting_parts_are_allowed() {
        let tech = by_name("ihp-sg13g2").unwrap();
        let mut plan = pair(tech.as_ref());
        assert!(plan.place(block("third", &[("a", Rect::new(0, 0, 500, 400))]), Point::new(5000, 0)).is_ok());
    }

    #[test]
    fn an_off_grid_position_is_refused() {
        let tech = by_name("ihp-sg13g2").unwrap();
        let mut plan = pair(tech.as_ref());
        let result = plan.place(block("third", &[("a", Rect::new(0, 0, 500, 400))]), Point::new(10_002, 0));
        assert!(matches!(result, Err(Error::OffGrid { .. })), "{result:?}");
        let result = plan.wire("a", Layer::Metal(3), 400, &[Point::new(0, 203), Point::new(3000, 203)]);
        assert!(matches!(result, Err(Error::OffGrid { .. })), "{result:?}");
    }

    #[test]
    fn a_strap_to_a_missing_pin_is_refused() {
        let tech = by_name("ihp-sg13g2").unwrap();
        let plan = pair(tech.as_ref());
        let result = plan.pin("left", "b");
        assert!(matches!(result, Err(Error::Invalid(ref text)) if text.contains("no pin b")), "{result:?}");
        let result = plan.pin("middle", "a");
        assert!(matches!(result, Err(Error::Invalid(ref text)) if text.contains("no part middle")), "{result:?}");
    }

    #[test]
    fn a_strap_between_two_nets_is_refused() {
        let tech = by_name("ihp-sg13g2").unwrap();
        let mut plan = pair(tech.as_ref());
        let (from, to) = (plan.pin("left", "a").unwrap(), plan.pin("right", "b").unwrap());
        let result = plan.strap("a", &from, &to, Layer::Metal(3), 400);
        assert!(matches!(result, Err(Error::Invalid(ref text)) if text.contains("can't end on a pin of b")), "{result:?}");
    }

    #[test]
    fn a_net_with_no_pin_is_refused() {
        let tech = by_name("ihp-sg13g2").unwrap();
        let mut plan = pair(tech.as_ref());
        plan.wire("c", Layer::Metal(3), 400, &[Point::new(0, 3000), Point::new(4000, 3000)]).unwrap();
        let result = plan.build();
        assert!(matches!(result, Err(Error::Invalid(ref text)) if text.contains("net c has no pin")), "{:?}", result.err());
    }

    #[test]
    fn a_wire_that_reaches_no_pin_is_refused() {
        let tech = by_name("ihp-sg13g2").unwrap();
        let mut plan = pair(tech.as_ref());
        plan.wire("a", Layer::Metal(3), 400, &[Point::new(0, 3000), Point::new(4000, 3000)]).unwrap();
        let result = plan.build();
        assert!(matches!(result, Err(Error::Invalid(ref text)) if text.contains("reaches no pin of a")), "{:?}", result.err());
    }

    #[test]
    fn wires_of_two_nets_too_close_are_refused() {
        let tech = by_name("ihp-sg13g2").unwrap();
        let space = tech.rules().metal_space;
        for gap in [space - 5, space] {
            let mut plan = pair(tech.as_ref());
            let (a, b) = (plan.pin("right", "a").unwrap(), plan.pin("right", "b").unwrap());
            plan.rect("a", Layer::Metal(3), Rect::new(3000, 0, 3400, 400)).unwrap();
            plan.land("a", Rect::new(3000, 0, 3400, 400), a.layer, Layer::Metal(3)).unwrap();
            let top = 400 + gap;
            plan.rect("b", Layer::Metal(3), Rect::new(3000, top, 3200, 1400)).unwrap();
            plan.vias("b", Rect::new(3000, 1000, 3300, 1400), b.layer, Layer::Metal(3)).ok();
            let result = plan.build();
            if gap < space {
                assert!(matches!(result, Err(Error::Invalid(ref text)) if text.contains("closer than")), "gap {gap}: {:?}", result.err());
            } else {
                assert!(result.is_ok(), "gap {gap}: {:?}", result.err());
            }
        }
    }

    #[test]
    fn a_wire_over_a_foreign_pin_is_refused() {
        let tech = by_name("ihp-sg13g2").unwrap();
        let mut plan = pair(tech.as_ref());
        let from = plan.pin("left", "a").unwrap();
        plan.wire("a", Layer::Metal(2), 200, &[Point::new(1000, 200), Point::new(1000, 1200), Point::new(4000, 1200)]).unwrap();
        let _ = from;
        let result = plan.build();
        assert!(matches!(result, Err(Error::Invalid(ref text)) if text.contains("of part right")), "{:?}", result.err());
    }

    fn plate(name: &str, layer: Layer, rect: Rect) -> Piece {
        let mut cell = Cell::new(name);
        cell.rect(layer, rect);
        cell.label("p", layer, rect);
        Piece::new(name, cell, Vec::new(), layer)
    }

    #[test]
    fn a_part_over_others_may_overlap_their_boxes_but_not_their_metal() {
        let tech = by_name("ihp-sg13g2").unwrap();
        let mut plan = pair(tech.as_ref());
        assert!(plan.place_over(plate("over", Layer::Metal(5), Rect::new(0, 0, 4000, 1000)), Point::new(500, 200)).is_ok());
        let result = plan.place_over(plate("under", Layer::Metal(2), Rect::new(0, 0, 1000, 300)), Point::new(500, 200));
        assert!(matches!(result, Err(Error::Invalid(ref text)) if text.contains("crowds part left")), "{result:?}");
        assert!(plan.bbox("under").is_err(), "a refused part is not kept");
    }

    #[test]
    fn a_part_placed_after_an_overlay_is_judged_by_its_shapes() {
        let tech = by_name("ihp-sg13g2").unwrap();
        let mut plan = Floorplan::new("late", tech.as_ref());
        plan.place_over(plate("over", Layer::Metal(5), Rect::new(0, 0, 4000, 4000)), Point::new(0, 0)).unwrap();
        assert!(plan.place(block("under", &[("a", Rect::new(0, 0, 1000, 400))]), Point::new(500, 500)).is_ok());
        let result = plan.place(plate("clash", Layer::Metal(5), Rect::new(0, 0, 500, 500)), Point::new(3000, 3000));
        assert!(matches!(result, Err(Error::Invalid(ref text)) if text.contains("crowds part over")), "{result:?}");
    }

    #[test]
    fn a_part_around_others_may_touch_their_metal1_only() {
        let tech = by_name("ihp-sg13g2").unwrap();
        let mut plan = Floorplan::new("around", tech.as_ref());
        plan.place(plate("inner", Layer::Metal(1), Rect::new(0, 0, 1000, 1000)), Point::new(1000, 1000)).unwrap();
        assert!(plan.place_around(plate("ring", Layer::Metal(1), Rect::new(0, 0, 3000, 1500)), Point::new(0, 0)).is_ok());
        plan.place(block("track", &[("a", Rect::new(0, 0, 1000, 400))]), Point::new(1000, 4000)).unwrap();
        let result = plan.place_around(plate("cover", Layer::Metal(2), Rect::new(0, 0, 3000, 3000)), Point::new(0, 3000));
        assert!(matches!(result, Err(Error::Invalid(ref text)) if text.contains("crowds part track")), "{result:?}");
        let mut plan = Floorplan::new("over", tech.as_ref());
        plan.place(plate("inner", Layer::Metal(1), Rect::new(0, 0, 1000, 1000)), Point::new(1000, 1000)).unwrap();
        let result = plan.place_over(plate("ring", Layer::Metal(1), Rect::new(0, 0, 3000, 1500)), Point::new(0, 0));
        assert!(matches!(result, Err(Error::Invalid(ref text)) if text.contains("crowds part inner")), "{result:?}");
    }

    #[test]
    fn a_run_that_would_clash_is_not_drawn() {
        let tech = by_name("ihp-sg13g2").unwrap();
        let mut plan = pair(tech.as_ref());
        let b = plan.pin("right", "b").unwrap();
        plan.rect("b", Layer::Metal(3), Rect::new(3000, 1000, 5000, 1400)).unwrap();
        plan.land("b", b.rect, Layer::Metal(2), Layer::Metal(3)).unwrap();
        let a = plan.pin("right", "a").unwrap();
        let mark = plan.mark();
        let blocked = plan.try_run("a", Layer::Metal(3), 400, Along::X(4000), &[a.clone(), plan.drawn_pin("a", Layer::Metal(3), Rect::new(3000, 2000, 5000, 2400))]);
        assert!(matches!(blocked, Ok(None)), "{blocked:?}");
        assert_eq!(plan.mark(), mark);
        assert!(plan.refused.as_deref().is_some_and(|text| text.contains("closer than")));
        let free = plan.try_run("a", Layer::Metal(3), 400, Along::X(4000), &[a]);
        assert!(matches!(free, Ok(Some(_))), "{free:?}");
    }

    #[test]
    fn a_tall_stack_spaces_its_rows_as_an_array() {
        let tech = by_name("ihp-sg13g2").unwrap();
        let mut plan = Floorplan::new("tall", tech.as_ref());
        plan.place(block("pad", &[("a", Rect::new(0, 0, 1000, 3000))]), Point::new(0, 0)).unwrap();
        let pin = plan.pin("pad", "a").unwrap();
        plan.vias("a", pin.rect, Layer::Metal(2), Layer::Metal(3)).unwrap();
        let cell = plan.build().unwrap();
        let mut rows: Vec<i64> = cell.shapes.iter().filter(|s| s.layer == Layer::Via(2)).map(|s| s.rect.y0).collect();
        rows.sort();
        rows.dedup();
        println!("via rows at {rows:?}");
        assert!(rows.len() > 3);
        let rules = tech.rules();
        assert!(rows.windows(2).all(|w| w[1] - w[0] - rules.vian_size > rules.via_array_space));
    }

    #[test]
    fn a_via_stack_fills_its_area_and_pads_the_inner_metals() {
        let tech = by_name("ihp-sg13g2").unwrap();
        let mut plan = pair(tech.as_ref());
        let pin = plan.pin("left", "a").unwrap();
        plan.vias("a", pin.rect, Layer::Metal(2), Layer::Metal(4)).unwrap();
        let cell = plan.build().unwrap();
        let count = |layer| cell.shapes.iter().filter(|s| s.layer == layer).count();
        assert!(count(Layer::Via(2)) >= 3 && count(Layer::Via(3)) >= 3);
        let pad = cell.shapes.iter().find(|s| s.layer == Layer::Metal(3)).unwrap();
        assert!(pad.rect.area() >= tech.rules().metal_min_area);
    }

    #[test]
    fn a_stack_to_topmetal2_encloses_its_top_vias_and_widens_topmetal1() {
        let tech = by_name("ihp-sg13g2").unwrap();
        let rules = tech.rules();
        let mut plan = Floorplan::new("top", tech.as_ref());
        plan.place(block("pad", &[("a", Rect::new(0, 0, 2000, 2000))]), Point::new(0, 0)).unwrap();
        let pin = plan.pin("pad", "a").unwrap();
        plan.vias("a", pin.rect, Layer::Metal(2), Layer::TopMetal2).unwrap();
        let cell = plan.build().unwrap();
        let cuts: Vec<Rect> = cell.shapes.iter().filter(|s| s.layer == Layer::TopVia2).map(|s| s.rect).collect();
        let top: Vec<Rect> = cell.shapes.iter().filter(|s| s.layer == Layer::TopMetal1).map(|s| s.rect).collect();
        println!("TopVia2 {cuts:?}, TopMetal1 {top:?} over the pin {}", pin.rect);
        assert_eq!(cuts.len(), 1);
        assert_eq!(cuts[0].width(), rules.topvia2_size);
        let cut = cuts[0];
        for plate in top.iter().chain(cell.shapes.iter().filter(|s| s.layer == Layer::TopMetal2).map(|s| &s.rect)) {
            assert!(plate.grow(-rules.tm1_over_topvia2).contains(&cut), "{plate} does not enclose {cut}");
        }
        assert!(top.iter().all(|r| r.width().min(r.height()) >= rules.tm1_width));
    }

    #[test]
    fn a_stack_too_small_for_a_top_via_is_refused() {
        let tech = by_name("ihp-sg13g2").unwrap();
        let mut plan = pair(tech.as_ref());
        let pin = plan.pin("left", "a").unwrap();
        let small = Rect::new(pin.rect.x0, pin.rect.y0, pin.rect.x0 + 1800, pin.rect.y0 + 1800);
        assert!(plan.vias("a", small, Layer::Metal(2), Layer::TopMetal2).is_err());
    }

    /// A floorplan with one Metal2 pin of net a over `pin`, stacked up to TopMetal1 over the whole pin.
    fn stack_to_topmetal1(tech: &dyn Tech, pin: Rect) -> Result<Cell> {
        let mut plan = Floorplan::new("tv1", tech);
        plan.place(block("pad", &[("a", pin)]), Point::new(0, 0))?;
        let pin = plan.pin("pad", "a")?;
        plan.vias("a", pin.rect, Layer::Metal(2), Layer::TopMetal1)?;
        plan.build()
    }

    #[test]
    fn a_topvia1_lies_whole_on_metal5_and_topmetal1_or_the_stack_is_refused() {
        let tech = by_name("ihp-sg13g2").unwrap();
        let rules = tech.rules();
        let least = rules.topvia1_size + 2 * rules.tm1_over_topvia1;
        let cell = stack_to_topmetal1(tech.as_ref(), Rect::new(0, 0, least, least)).unwrap();
        let cuts: Vec<Rect> = cell.shapes.iter().filter(|s| s.layer == Layer::TopVia1).map(|s| s.rect).collect();
        assert_eq!(cuts.len(), 1);
        for (layer, enclosure) in [(Layer::Metal(5), rules.m5_over_topvia1), (Layer::TopMetal1, rules.tm1_over_topvia1)] {
            let held = cell.shapes.iter().any(|s| s.layer == layer && s.rect.grow(-enclosure).contains(&cuts[0]));
            assert!(held, "no {layer:?} holds {} with {enclosure} nm around it", cuts[0]);
        }

        // One grid step short in either direction, and a 300 nm run such as pg_buffer's mid
        // column, on which a cut of 420 nm can't lie whole on Metal5
        let grid = tech.grid();
        for pin in [Rect::new(0, 0, least - grid, least), Rect::new(0, 0, least, least - grid), Rect::new(0, 0, 300, 1260)] {
            let refused = stack_to_topmetal1(tech.as_ref(), pin);
            assert!(matches!(&refused, Err(Error::Invalid(text)) if text.contains("too small for a via")), "{pin}: {refused:?}");
        }
    }

    #[test]
    fn a_label_must_lie_on_metal_of_its_own_net() {
        let tech = by_name("ihp-sg13g2").unwrap();
        let mut plan = pair(tech.as_ref());
        let pin = plan.pin("left", "a").unwrap();
        let wire = Rect::new(pin.rect.x0, pin.rect.y0, pin.rect.x0 + 400, pin.rect.y1);
        plan.rect("a", Layer::Metal(2), wire).unwrap();
        assert!(plan.tag("a", Layer::Metal(2), wire).is_ok());
        assert!(plan.tag("b", Layer::Metal(2), wire).is_err(), "a label on another net's metal");
        assert!(plan.tag("a", Layer::Metal(3), wire).is_err(), "a label on a metal the net has no shape on");
        assert!(plan.tag("a", Layer::Metal(2), wire.translate(10_000, 0)).is_err(), "a label off the metal");
        let cell = plan.build().unwrap();
        assert_eq!(cell.tags.len(), 1);
        assert!(cell.ports.is_empty(), "a label is no port");
    }
}
