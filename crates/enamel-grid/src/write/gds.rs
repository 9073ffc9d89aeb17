//! GDS writer

use std::path::Path;
use std::rc::Rc;

use gds21::{
    GdsBoundary, GdsDateTimes, GdsElement, GdsLibrary, GdsPoint, GdsStrans, GdsStruct, GdsStructRef, GdsTextElem,
    GdsUnits,
};

use crate::cell::{Cell, Pin, Purpose};
use crate::error::{Error, Result};
use crate::geom::Rect;
use crate::tech::Tech;

/// Build the GDS library of `top` and every cell below it.
pub fn library(top: &Rc<Cell>, tech: &dyn Tech) -> Result<GdsLibrary> {
    top.check_grid(tech.grid())?;

    let mut library = GdsLibrary::new(top.name.clone());
    library.units = GdsUnits::new(1e-3, 1e-9);
    library.dates = fixed_dates();

    for cell in top.hierarchy()? {
        library.structs.push(structure(&cell, tech, Rc::ptr_eq(&cell, top))?);
    }
    Ok(library)
}

/// Write `top` to `path`; nothing is written when the cell can't be drawn.
pub fn write(top: &Rc<Cell>, tech: &dyn Tech, path: &Path) -> Result<()> {
    let library = library(top, tech)?;
    let mut bytes = Vec::new();
    library.write(&mut bytes).map_err(|e| Error::Gds(format!("{e:?}")))?;
    std::fs::write(path, bytes)?;
    Ok(())
}

// Keep the dates fixed so that the same description gives the same bytes.
fn fixed_dates() -> GdsDateTimes {
    let epoch = chrono::NaiveDateTime::default();
    GdsDateTimes { modified: epoch, accessed: epoch }
}

fn structure(cell: &Cell, tech: &dyn Tech, top: bool) -> Result<GdsStruct> {
    let mut out = GdsStruct::new(cell.name.clone());
    out.dates = fixed_dates();

    for shape in &cell.shapes {
        let (layer, datatype) = layer_of(tech, shape.layer, Purpose::Drawing)?;
        out.elems.push(boundary(layer, datatype, &shape.rect)?);
    }

    for instance in &cell.instances {
        let (mirror, turns) = instance.transform.orientation.parts();
        let strans = if mirror || turns != 0 {
            Some(GdsStrans { reflected: mirror, angle: Some(90.0 * turns as f64), ..Default::default() })
        } else {
            None
        };
        out.elems.push(GdsElement::GdsStructRef(GdsStructRef {
            name: instance.cell.name.clone(),
            xy: point(instance.transform.offset.x, instance.transform.offset.y)?,
            strans,
            ..Default::default()
        }));
    }

    // Label pins in the top cell only, so that a child's port names never
    // reach the extracted netlist of the block.
    if top {
        for tag in &cell.tags {
            out.elems.push(text(tech, tag)?);
        }
        for pin in &cell.pins {
            let (layer, datatype) = layer_of(tech, pin.layer, Purpose::Pin)?;
            out.elems.push(boundary(layer, datatype, &pin.rect)?);
            out.elems.push(text(tech, pin)?);
        }
    }
    Ok(out)
}

/// The name of a pin or label as text at its centre, on its metal's text purpose.
fn text(tech: &dyn Tech, pin: &Pin) -> Result<GdsElement> {
    let (layer, texttype) = layer_of(tech, pin.layer, Purpose::Text)?;
    let centre = pin.rect.centre();
    Ok(GdsElement::GdsTextElem(GdsTextElem { string: pin.name.clone(), layer, texttype, xy: point(centre.x, centre.y)?, ..Default::default() }))
}

fn layer_of(tech: &dyn Tech, layer: crate::cell::Layer, purpose: Purpose) -> Result<(i16, i16)> {
    tech.gds(layer, purpose)
        .ok_or_else(|| Error::Gds(format!("{} has no GDS layer for {layer:?} {purpose:?}", tech.name())))
}

fn point(x: i64, y: i64) -> Result<GdsPoint> {
    let convert = |v: i64| i32::try_from(v).map_err(|_| Error::Gds(format!("coordinate {v} nm out of range")));
    Ok(GdsPoint::new(convert(x)?, convert(y)?))
}

fn boundary(layer: i16, datatype: i16, rect: &Rect) -> Result<GdsElement> {
    if rect.width() <= 0 || rect.height() <= 0 {
        return Err(Error::Gds(format!("empty rectangle {rect} on {layer}/{datatype}")));
    }
    let corners = rect.corners();
    let mut xy = Vec::with_capacity(5);
    for p in corners.iter().chain(std::iter::once(&corners[0])) {
        xy.push(point(p.x, p.y)?);
    }
    Ok(GdsElement::GdsBoundary(GdsBoundary { layer, datatype, xy, ..Default::default() }))
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::cell::Layer;
    use crate::tech::by_name;

    #[test]
    fn off_grid_shape_writes_nothing() {
        let tech = by_name("ihp-sg13g2").unwrap();
        let mut cell = Cell::new("offgrid");
        cell.rect(Layer::Metal(1), Rect::new(0, 0, 502, 500));
        let path = std::env::temp_dir().join(format!("enamel_grid_offgrid_{}.gds", std::process::id()));
        let result = write(&Rc::new(cell), tech.as_ref(), &path);
        assert!(matches!(result, Err(Error::OffGrid { .. })), "{result:?}");
        assert!(!path.exists());
    }

    #[test]
    fn two_different_cells_of_one_name_write_nothing() {
        let tech = by_name("ihp-sg13g2").unwrap();
        let child = |width: i64| {
            let mut cell = Cell::new("unit");
            cell.rect(Layer::Metal(1), Rect::new(0, 0, width, 500));
            Rc::new(cell)
        };
        let place = |first: &Rc<Cell>, second: &Rc<Cell>| {
            let mut top = Cell::new("top");
            top.place("a", first, crate::geom::Transform::translate(0, 0), &[]).unwrap();
            top.place("b", second, crate::geom::Transform::translate(2000, 0), &[]).unwrap();
            library(&Rc::new(top), tech.as_ref())
        };
        let (narrow, wide) = (child(500), child(1000));
        assert!(place(&narrow, &child(500)).is_ok(), "equal cells of one name are one structure");
        assert!(matches!(place(&narrow, &wide), Err(Error::Invalid(_))));
        assert!(matches!(place(&wide, &narrow), Err(Error::Invalid(_))));
    }

    #[test]
    fn pins_are_labelled_in_the_top_cell_only() {
        let tech = by_name("ihp-sg13g2").unwrap();
        let mut child = Cell::new("child");
        child.pin("a", Layer::Metal(1), Rect::new(0, 0, 500, 500));
        let child = Rc::new(child);
        let mut top = Cell::new("top");
        top.pin("b", Layer::Metal(2), Rect::new(0, 0, 500, 500));
        top.place("x", &child, crate::geom::Transform::translate(1000, 0), &["b"]).unwrap();
        let library = library(&Rc::new(top), tech.as_ref()).unwrap();
        let texts: Vec<(String, String)> = library
            .structs
            .iter()
            .flat_map(|s| {
                s.elems.iter().filter_map(move |e| match e {
                    GdsElement::GdsTextElem(t) => Some((s.name.clone(), t.string.clone())),
                    _ => None,
                })
            })
            .collect();
        assert_eq!(texts, vec![("top".to_string(), "b".to_string())]);
    }

    #[test]
    fn labels_of_inner_nets_are_text_only_and_top_only() {
        let tech = by_name("ihp-sg13g2").unwrap();
        let mut child = Cell::new("child");
        child.rect(Layer::Metal(4), Rect::new(0, 0, 500, 500));
        child.tag("inner", Layer::Metal(4), Rect::new(0, 0, 500, 500));
        let child = Rc::new(child);
        let mut top = Cell::new("top");
        top.rect(Layer::Metal(4), Rect::new(0, 1000, 500, 1500));
        top.tag("probe", Layer::Metal(4), Rect::new(0, 1000, 500, 1500));
        top.place("x", &child, crate::geom::Transform::translate(1000, 0), &[]).unwrap();
        let library = library(&Rc::new(top), tech.as_ref()).unwrap();
        let mut texts = Vec::new();
        let mut pin_shapes = 0;
        for structure in &library.structs {
            for element in &structure.elems {
                match element {
                    GdsElement::GdsTextElem(t) => texts.push((structure.name.clone(), t.string.clone(), t.layer, t.texttype)),
                    GdsElement::GdsBoundary(b) if b.datatype == 2 => pin_shapes += 1,
                    _ => {}
                }
            }
        }
        assert_eq!(texts, vec![("top".to_string(), "probe".to_string(), 50, 25)]);
        assert_eq!(pin_shapes, 0, "a label draws no pin shape");
    }
}
