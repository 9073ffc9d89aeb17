//! LEF writer

use std::collections::BTreeMap;
use std::path::Path;

use lef21::{
    LefDecimal, LefGeometry, LefLayerGeometries, LefLibrary, LefMacro, LefMacroClass, LefPin, LefPinDirection,
    LefPinUse, LefPoint, LefPort, LefShape,
};

use crate::cell::{Cell, Layer};
use crate::error::{Error, Result};
use crate::geom::Rect;
use crate::tech::Tech;

fn microns(nm: i64) -> LefDecimal {
    LefDecimal::new(nm, 3).normalize()
}

fn rect_shape(rect: &Rect) -> LefGeometry {
    LefGeometry::Shape(LefShape::Rect(
        LefPoint::new(microns(rect.x0), microns(rect.y0)),
        LefPoint::new(microns(rect.x1), microns(rect.y1)),
    ))
}

fn layer_name(tech: &dyn Tech, layer: Layer) -> Result<String> {
    tech.lef_name(layer)
        .map(str::to_string)
        .ok_or_else(|| Error::Lef(format!("{} has no LEF routing layer for {layer:?}", tech.name())))
}

/// A `CLASS BLOCK` macro: each port on its own metal, every other metal under OBS.
pub fn block_macro(cell: &Cell, tech: &dyn Tech) -> Result<LefMacro> {
    let bbox = cell.bbox().ok_or_else(|| Error::Lef(format!("{} has no shapes", cell.name)))?;
    if bbox.x0 != 0 || bbox.y0 != 0 {
        return Err(Error::Lef(format!("{} does not start at the origin ({bbox})", cell.name)));
    }

    let mut lef = LefMacro::new(cell.name.clone());
    lef.class = Some(LefMacroClass::Block { tp: None });
    lef.origin = Some(LefPoint::new(microns(0), microns(0)));
    lef.size = Some((microns(bbox.x1), microns(bbox.y1)));

    for port in &cell.ports {
        let mut by_layer: BTreeMap<String, Vec<LefGeometry>> = BTreeMap::new();
        for pin in cell.pins.iter().filter(|p| &p.name == port) {
            by_layer.entry(layer_name(tech, pin.layer)?).or_default().push(rect_shape(&pin.rect));
        }
        if by_layer.is_empty() {
            return Err(Error::Lef(format!("{} port {port} has no pin shape", cell.name)));
        }
        let layers = by_layer
            .into_iter()
            .map(|(layer_name, geometries)| LefLayerGeometries { layer_name, geometries, ..Default::default() })
            .collect();
        let use_ = match port.as_str() {
            "vdd" => Some(LefPinUse::Power),
            "vss" => Some(LefPinUse::Ground),
            _ => Some(LefPinUse::Signal),
        };
        lef.pins.push(LefPin {
            name: port.clone(),
            direction: Some(LefPinDirection::Inout),
            use_,
            ports: vec![LefPort { class: None, layers }],
            ..Default::default()
        });
    }

    let pin_rects: Vec<(Layer, Rect)> = cell.pins.iter().map(|p| (p.layer, p.rect)).collect();
    let mut obstruction: BTreeMap<String, Vec<LefGeometry>> = BTreeMap::new();
    let mut shapes = cell.flat_shapes();
    shapes.sort_by_key(|s| (s.layer, s.rect));
    shapes.dedup();
    for shape in shapes.iter().filter(|s| s.layer.is_metal()) {
        if pin_rects.contains(&(shape.layer, shape.rect)) {
            continue;
        }
        obstruction.entry(layer_name(tech, shape.layer)?).or_default().push(rect_shape(&shape.rect));
    }
    lef.obs = obstruction
        .into_iter()
        .map(|(layer_name, geometries)| LefLayerGeometries { layer_name, geometries, ..Default::default() })
        .collect();
    Ok(lef)
}

pub fn to_string(cell: &Cell, tech: &dyn Tech, generator: &str) -> Result<String> {
    let mut library = LefLibrary::new();
    library.macros.push(block_macro(cell, tech)?);
    let text = library.to_string().map_err(|e| Error::Lef(format!("{e:?}")))?;
    Ok(format!("# {} abstract, written by {generator}\n{text}", cell.name))
}

pub fn write(cell: &Cell, tech: &dyn Tech, generator: &str, path: &Path) -> Result<()> {
    let text = to_string(cell, tech, generator)?;
    std::fs::write(path, text)?;
    Ok(())
}
