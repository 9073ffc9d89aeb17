//! Cells: shapes, instances, pins and devices

use std::collections::BTreeMap;
use std::rc::Rc;

use crate::error::{check_grid, Error, Result};
use crate::geom::{Point, Rect, Transform};

/// A drawn layer, named as the kit's layout rules name it. The technology
/// module maps each to its GDS layer and datatype.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub enum Layer {
    Activ,
    GatPoly,
    Cont,
    NSD,
    PSD,
    NWell,
    SalBlock,
    PolyRes,
    ExtBlock,
    Metal(u8),
    Via(u8),
    TopVia1,
    TopMetal1,
    TopVia2,
    TopMetal2,
    Mim,
    Vmim,
}

impl Layer {
    pub fn is_metal(self) -> bool {
        matches!(self, Layer::Metal(_) | Layer::TopMetal1 | Layer::TopMetal2)
    }
}

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash)]
pub enum Purpose {
    Drawing,
    Pin,
    Text,
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Shape {
    pub layer: Layer,
    pub rect: Rect,
}

/// A port of the cell drawn on metal, labelled in GDS and written as a LEF pin.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Pin {
    pub name: String,
    pub layer: Layer,
    pub rect: Rect,
}

/// The direction of a port in the abstract.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Direction {
    Input,
    Output,
    Inout,
}

/// A placed child cell; `nets` binds the child's ports, in order, to nets of this cell.
#[derive(Clone, Debug)]
pub struct Instance {
    pub name: String,
    pub cell: Rc<Cell>,
    pub transform: Transform,
    pub nets: Vec<String>,
}

/// A value of a device parameter.
#[derive(Clone, Copy, Debug, PartialEq)]
pub enum Param {
    /// A length in nanometres, written in micrometres.
    Length(i64),
    Count(u32),
}

/// One line of the netlist: a kit device with its terminals on nets of the cell.
#[derive(Clone, Debug, PartialEq)]
pub struct Device {
    pub name: String,
    pub model: String,
    pub terminals: Vec<String>,
    pub params: Vec<(String, Param)>,
    /// A dummy: drawn for matching, every terminal shorted, no function.
    pub dummy: bool,
}

/// What a primitive records about an array, for the structure checks.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct ArrayRecord {
    pub kind: String,
    pub name: String,
    /// The device at each end of every row, dummy or not.
    pub row_ends: Vec<(bool, bool)>,
    /// The rectangle the array occupies.
    pub extent: Rect,
}

#[derive(Clone, Debug, Default)]
pub struct Cell {
    pub name: String,
    pub ports: Vec<String>,
    pub shapes: Vec<Shape>,
    pub pins: Vec<Pin>,
    pub instances: Vec<Instance>,
    pub devices: Vec<Device>,
    pub arrays: Vec<ArrayRecord>,
    /// Text labels that name inner nets and are no ports.
    pub tags: Vec<Pin>,
    /// Ports without an entry are inout.
    directions: BTreeMap<String, Direction>,
}

impl Cell {
    pub fn new(name: impl Into<String>) -> Self {
        Self { name: name.into(), ..Default::default() }
    }

    pub fn rect(&mut self, layer: Layer, rect: Rect) {
        self.shapes.push(Shape { layer, rect });
    }

    pub fn port(&mut self, name: &str) {
        if !self.ports.iter().any(|p| p == name) {
            self.ports.push(name.to_string());
        }
    }

    /// Draw a pin rectangle and add its net to the ports.
    pub fn pin(&mut self, name: &str, layer: Layer, rect: Rect) {
        self.port(name);
        self.rect(layer, rect);
        self.pins.push(Pin { name: name.to_string(), layer, rect });
    }

    /// Mark an existing shape as a pin of `name`.
    pub fn label(&mut self, name: &str, layer: Layer, rect: Rect) {
        self.port(name);
        self.pins.push(Pin { name: name.to_string(), layer, rect });
    }

    /// Name an inner net by a text label on its metal, without making it a port.
    pub fn tag(&mut self, name: &str, layer: Layer, rect: Rect) {
        self.tags.push(Pin { name: name.to_string(), layer, rect });
    }

    /// Record the direction of an existing port.
    pub fn set_direction(&mut self, port: &str, direction: Direction) -> Result<()> {
        if !self.ports.iter().any(|p| p == port) {
            return Err(Error::Invalid(format!("{} has no port {port} to give a direction", self.name)));
        }
        self.directions.insert(port.to_string(), direction);
        Ok(())
    }

    pub fn direction(&self, port: &str) -> Direction {
        self.directions.get(port).copied().unwrap_or(Direction::Inout)
    }

    pub fn place(&mut self, name: &str, cell: &Rc<Cell>, transform: Transform, nets: &[&str]) -> Result<()> {
        if nets.len() != cell.ports.len() {
            return Err(Error::Invalid(format!(
                "instance {name} of {}: {} nets for {} ports",
                cell.name,
                nets.len(),
                cell.ports.len()
            )));
        }
        self.instances.push(Instance {
            name: name.to_string(),
            cell: Rc::clone(cell),
            transform,
            nets: nets.iter().map(|n| n.to_string()).collect(),
        });
        Ok(())
    }

    /// Every shape of the cell and its children, in this cell's coordinates.
    pub fn flat_shapes(&self) -> Vec<Shape> {
        let mut out = self.shapes.clone();
        for instance in &self.instances {
            for shape in instance.cell.flat_shapes() {
                out.push(Shape { layer: shape.layer, rect: instance.transform.apply_rect(&shape.rect) });
            }
        }
        out
    }

    /// Every array record of the cell and its children, in this cell's coordinates.
    pub fn flat_arrays(&self) -> Vec<ArrayRecord> {
        let mut out = self.arrays.clone();
        for instance in &self.instances {
            for mut record in instance.cell.flat_arrays() {
                record.extent = instance.transform.apply_rect(&record.extent);
                record.name = format!("{}/{}", instance.name, record.name);
                out.push(record);
            }
        }
        out
    }

    /// The cell moved so that its bounding box starts at the origin, as LEF needs.
    pub fn moved_to_origin(mut self) -> Self {
        let Some(bbox) = self.bbox() else { return self };
        let (dx, dy) = (-bbox.x0, -bbox.y0);
        for shape in &mut self.shapes {
            shape.rect = shape.rect.translate(dx, dy);
        }
        for pin in self.pins.iter_mut().chain(self.tags.iter_mut()) {
            pin.rect = pin.rect.translate(dx, dy);
        }
        for instance in &mut self.instances {
            instance.transform.offset.x += dx;
            instance.transform.offset.y += dy;
        }
        self
    }

    /// The bounding box of all drawn shapes.
    pub fn bbox(&self) -> Option<Rect> {
        let shapes = self.flat_shapes();
        Rect::bounding(shapes.iter().map(|s| &s.rect))
    }

    /// Every cell of the hierarchy, children before parents, each once. Fails when two
    /// different cells share a name, because a GDS library and a netlist keep one cell a
    /// name and would draw or check the second as the first.
    pub fn hierarchy(self: &Rc<Self>) -> Result<Vec<Rc<Cell>>> {
        let mut seen = BTreeMap::new();
        let mut out = Vec::new();
        collect(self, &mut seen, &mut out)?;
        Ok(out)
    }

    /// Fail when a shape or a placement is off the grid.
    pub fn check_grid(&self, grid: i64) -> Result<()> {
        for shape in &self.shapes {
            for (edge, value) in [("x0", shape.rect.x0), ("y0", shape.rect.y0), ("x1", shape.rect.x1), ("y1", shape.rect.y1)] {
                check_grid(&format!("{} {:?} {edge}", self.name, shape.layer), value, grid)?;
            }
        }
        for instance in &self.instances {
            let Point { x, y } = instance.transform.offset;
            check_grid(&format!("{} instance {} x", self.name, instance.name), x, grid)?;
            check_grid(&format!("{} instance {} y", self.name, instance.name), y, grid)?;
            instance.cell.check_grid(grid)?;
        }
        Ok(())
    }
}

/// The layers that a cut joins, each given as the layers that may hold it: a contact lies on
/// active or poly and under Metal1, a via between two metals, and a Vmim on the MIM and under
/// TopMetal1. None for a layer that is not a cut.
fn joined_by(cut: Layer) -> Option<[Vec<Layer>; 2]> {
    match cut {
        Layer::Cont => Some([vec![Layer::Activ, Layer::GatPoly], vec![Layer::Metal(1)]]),
        Layer::Via(n) => Some([vec![Layer::Metal(n)], vec![Layer::Metal(n + 1)]]),
        Layer::TopVia1 => Some([vec![Layer::Metal(5)], vec![Layer::TopMetal1]]),
        Layer::TopVia2 => Some([vec![Layer::TopMetal1], vec![Layer::TopMetal2]]),
        Layer::Vmim => Some([vec![Layer::Mim], vec![Layer::TopMetal1]]),
        _ => None,
    }
}

impl Cell {
    /// Every cut of the cell and its children of which a part lies off a layer that it joins,
    /// with the layers that should hold it there. The rule deck judges how far the metal
    /// reaches past a cut; this asks only that the cut lies whole on each of its layers.
    pub fn cuts_off_their_layers(&self) -> Vec<(Shape, Vec<Layer>)> {
        // Bucket each layer's shapes on a coarse grid, so that a cut meets only its neighbours
        const BUCKET: i64 = 2000;
        let shapes = self.flat_shapes();
        let mut buckets: BTreeMap<(Layer, i64, i64), Vec<Rect>> = BTreeMap::new();
        for shape in &shapes {
            let r = shape.rect;
            for bx in r.x0.div_euclid(BUCKET)..=r.x1.div_euclid(BUCKET) {
                for by in r.y0.div_euclid(BUCKET)..=r.y1.div_euclid(BUCKET) {
                    buckets.entry((shape.layer, bx, by)).or_default().push(r);
                }
            }
        }
        let mut out = Vec::new();
        for cut in &shapes {
            let Some(sides) = joined_by(cut.layer) else { continue };
            let r = cut.rect;
            for layers in sides {
                let mut left = vec![r];
                for &layer in &layers {
                    for bx in r.x0.div_euclid(BUCKET)..=r.x1.div_euclid(BUCKET) {
                        for by in r.y0.div_euclid(BUCKET)..=r.y1.div_euclid(BUCKET) {
                            for held in buckets.get(&(layer, bx, by)).into_iter().flatten() {
                                left = left.iter().flat_map(|part| part.minus(held)).collect();
                            }
                        }
                    }
                }
                if !left.is_empty() {
                    out.push((cut.clone(), layers));
                }
            }
        }
        out
    }
}

/// Two cells hold the same ports, shapes, labels, devices and instances.
fn same_cell(a: &Cell, b: &Cell) -> bool {
    a.ports == b.ports
        && a.shapes == b.shapes
        && a.pins == b.pins
        && a.tags == b.tags
        && a.devices == b.devices
        && a.instances.len() == b.instances.len()
        && a.instances.iter().zip(&b.instances).all(|(x, y)| {
            x.name == y.name && x.transform == y.transform && x.nets == y.nets && (Rc::ptr_eq(&x.cell, &y.cell) || same_cell(&x.cell, &y.cell))
        })
}

fn collect(cell: &Rc<Cell>, seen: &mut BTreeMap<String, Rc<Cell>>, out: &mut Vec<Rc<Cell>>) -> Result<()> {
    if let Some(other) = seen.get(&cell.name) {
        if Rc::ptr_eq(other, cell) || same_cell(other, cell) {
            return Ok(());
        }
        return Err(Error::Invalid(format!("two different cells are named {}", cell.name)));
    }
    for instance in &cell.instances {
        collect(&instance.cell, seen, out)?;
    }
    seen.insert(cell.name.clone(), Rc::clone(cell));
    out.push(Rc::clone(cell));
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::geom::Transform;

    fn unit(width: i64, model: &str) -> Rc<Cell> {
        let mut cell = Cell::new("unit");
        cell.rect(Layer::Metal(1), Rect::new(0, 0, width, 500));
        cell.devices.push(Device { name: "m".into(), model: model.into(), terminals: vec!["a".into()], params: Vec::new(), dummy: false });
        Rc::new(cell)
    }

    fn pair(first: &Rc<Cell>, second: &Rc<Cell>) -> Rc<Cell> {
        let mut top = Cell::new("top");
        top.place("a", first, Transform::translate(0, 0), &[]).unwrap();
        top.place("b", second, Transform::translate(2000, 0), &[]).unwrap();
        Rc::new(top)
    }

    #[test]
    fn equal_cells_of_one_name_are_one_cell_of_the_hierarchy() {
        let cells = pair(&unit(500, "sg13_lv_nmos"), &unit(500, "sg13_lv_nmos")).hierarchy().unwrap();
        let names: Vec<&str> = cells.iter().map(|c| c.name.as_str()).collect();
        assert_eq!(names, ["unit", "top"]);
    }

    #[test]
    fn different_cells_of_one_name_are_refused_in_either_order() {
        for (first, second) in [(unit(500, "sg13_lv_nmos"), unit(1000, "sg13_lv_nmos")), (unit(1000, "sg13_lv_nmos"), unit(500, "sg13_lv_nmos"))] {
            assert!(matches!(pair(&first, &second).hierarchy(), Err(Error::Invalid(_))));
        }
        let other_device = pair(&unit(500, "sg13_lv_nmos"), &unit(500, "sg13_lv_pmos"));
        assert!(other_device.hierarchy().is_err(), "the same drawing with another device is another cell");
    }

    /// A TopVia1 at (0, 0) with `m5` and `tm1` drawn under and over it.
    fn top_via(m5: &[Rect], tm1: &[Rect]) -> Cell {
        let mut cell = Cell::new("tv1");
        cell.rect(Layer::TopVia1, Rect::new(0, 0, 420, 420));
        for r in m5 {
            cell.rect(Layer::Metal(5), *r);
        }
        for r in tm1 {
            cell.rect(Layer::TopMetal1, *r);
        }
        cell
    }

    fn off(cell: &Cell) -> Vec<(Rect, Vec<Layer>)> {
        cell.cuts_off_their_layers().into_iter().map(|(shape, layers)| (shape.rect, layers)).collect()
    }

    #[test]
    fn a_cut_must_lie_whole_on_both_its_layers() {
        let cut = Rect::new(0, 0, 420, 420);
        let plate = Rect::new(-420, -420, 840, 840);
        assert_eq!(off(&top_via(&[cut], &[plate])), [], "flush with Metal5");
        assert_eq!(off(&top_via(&[Rect::new(5, 0, 420, 420)], &[plate])), [(cut, vec![Layer::Metal(5)])], "one grid step off Metal5");
        assert_eq!(off(&top_via(&[plate], &[Rect::new(0, 0, 420, 415)])), [(cut, vec![Layer::TopMetal1])], "one grid step off TopMetal1");
        assert_eq!(off(&top_via(&[], &[])), [(cut, vec![Layer::Metal(5)]), (cut, vec![Layer::TopMetal1])], "no metal at all");
        assert_eq!(off(&top_via(&[Rect::new(60, -100, 360, 520)], &[plate])), [(cut, vec![Layer::Metal(5)])], "a run narrower than the cut");

        // Two pieces that meet hold the cut in either order, and a gap of one grid step does not
        let (a, b) = (Rect::new(-100, -100, 200, 520), Rect::new(200, -100, 520, 520));
        assert_eq!(off(&top_via(&[a, b], &[plate])), []);
        assert_eq!(off(&top_via(&[b, a], &[plate])), []);
        let b_apart = Rect::new(205, -100, 520, 520);
        assert_eq!(off(&top_via(&[a, b_apart], &[plate])).len(), 1);
        assert_eq!(off(&top_via(&[b_apart, a], &[plate])).len(), 1);
    }

    #[test]
    fn a_contact_may_lie_on_active_or_poly_and_a_child_is_judged_where_it_is_placed() {
        let mut gate = Cell::new("gate");
        gate.rect(Layer::Cont, Rect::new(0, 0, 160, 160));
        gate.rect(Layer::Metal(1), Rect::new(-50, -50, 210, 210));
        let gate = Rc::new(gate);
        let mut top = Cell::new("top");
        top.place("g", &gate, Transform::translate(1000, 0), &[]).unwrap();
        let placed = Rect::new(1000, 0, 1160, 160);
        assert_eq!(off(&top), [(placed, vec![Layer::Activ, Layer::GatPoly])]);
        top.rect(Layer::GatPoly, Rect::new(950, -50, 1210, 210));
        assert_eq!(off(&top), []);
        let mut on_active = top.clone();
        on_active.shapes.retain(|s| s.layer != Layer::GatPoly);
        on_active.rect(Layer::Activ, Rect::new(1000, 0, 1160, 160));
        assert_eq!(off(&on_active), []);
        top.rect(Layer::GatPoly, Rect::new(0, 0, 100, 100));
        top.shapes.retain(|s| s.rect != Rect::new(950, -50, 1210, 210));
        assert_eq!(off(&top).len(), 1, "poly beside the child's contact does not hold it");
    }
}
