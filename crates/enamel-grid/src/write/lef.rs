//! LEF writer

use std::collections::BTreeMap;
use std::path::Path;

use lef21::{
    LefDecimal, LefGeometry, LefLayerGeometries, LefLibrary, LefMacro, LefMacroClass, LefPin, LefPinDirection,
    LefPinUse, LefPoint, LefPort, LefShape,
};

use crate::cell::{Cell, Direction, Layer};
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
        let direction = match cell.direction(port) {
            Direction::Input => LefPinDirection::Input,
            Direction::Output => LefPinDirection::Output { tristate: false },
            Direction::Inout => LefPinDirection::Inout,
        };
        lef.pins.push(LefPin {
            name: port.clone(),
            direction: Some(direction),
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

/// Drop the semicolon that lef21 0.2.0 writes after the macro name. The LEF
/// grammar has none there, and OpenROAD discards a library that contains one.
fn fix_macro_line(text: &str, name: &str) -> Result<String> {
    let written = format!("MACRO {name} ; ");
    let count = text.lines().filter(|line| *line == written).count();
    if count != 1 {
        return Err(Error::Lef(format!("expected one line '{written}' from lef21, found {count}")));
    }
    let mut fixed = String::with_capacity(text.len());
    for line in text.split_inclusive('\n') {
        if line.trim_end_matches('\n') == written {
            fixed.push_str(&format!("MACRO {name}\n"));
        } else {
            fixed.push_str(line);
        }
    }
    Ok(fixed)
}

pub fn to_string(cell: &Cell, tech: &dyn Tech, generator: &str) -> Result<String> {
    let mut library = LefLibrary::new();
    library.version = Some(LefDecimal::new(58, 1));
    library.macros.push(block_macro(cell, tech)?);
    let text = library.to_string().map_err(|e| Error::Lef(format!("{e:?}")))?;
    let text = fix_macro_line(&text, &cell.name)?;
    Ok(format!("# {} abstract, written by {generator}\n{text}", cell.name))
}

pub fn write(cell: &Cell, tech: &dyn Tech, generator: &str, path: &Path) -> Result<()> {
    let text = to_string(cell, tech, generator)?;
    std::fs::write(path, text)?;
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::tech::by_name;

    fn unit_cell() -> Cell {
        let mut cell = Cell::new("unit");
        cell.pin("a", Layer::Metal(3), Rect::new(0, 0, 500, 500));
        cell.pin("y", Layer::Metal(3), Rect::new(1000, 0, 1500, 500));
        cell.pin("bias", Layer::Metal(2), Rect::new(2000, 0, 2500, 500));
        cell.pin("vdd", Layer::Metal(3), Rect::new(0, 1000, 2500, 1500));
        cell.pin("vss", Layer::Metal(3), Rect::new(0, 2000, 2500, 2500));
        cell
    }

    fn pin_block<'a>(text: &'a str, name: &str) -> &'a str {
        let start = text.find(&format!("PIN {name} \n")).unwrap_or_else(|| panic!("no pin {name}:\n{text}"));
        let end = text[start..].find(&format!("END {name} ")).unwrap() + start;
        &text[start..end]
    }

    #[test]
    fn macro_line_has_no_semicolon_and_version_is_given() {
        let tech = by_name("ihp-sg13g2").unwrap();
        let text = to_string(&unit_cell(), tech.as_ref(), "test").unwrap();
        let lines: Vec<&str> = text.lines().collect();
        assert_eq!(lines[0], "# unit abstract, written by test");
        assert_eq!(lines[1].trim_end(), "VERSION 5.8 ;");
        assert_eq!(lines[2], "MACRO unit");
        assert!(!text.contains("MACRO unit ;"), "{text}");
        assert!(text.contains("\nEND unit \nEND LIBRARY \n"), "{text}");
    }

    #[test]
    fn pins_carry_their_directions_and_uses() {
        let tech = by_name("ihp-sg13g2").unwrap();
        let mut cell = unit_cell();
        cell.set_direction("a", Direction::Input).unwrap();
        cell.set_direction("y", Direction::Output).unwrap();
        let text = to_string(&cell, tech.as_ref(), "test").unwrap();
        for (pin, direction, use_) in [
            ("a", "INPUT", "SIGNAL"),
            ("y", "OUTPUT", "SIGNAL"),
            ("bias", "INOUT", "SIGNAL"),
            ("vdd", "INOUT", "POWER"),
            ("vss", "INOUT", "GROUND"),
        ] {
            let block = pin_block(&text, pin);
            assert!(block.contains(&format!("DIRECTION {direction} ;")), "{block}");
            assert!(block.contains(&format!("USE {use_} ;")), "{block}");
        }
        assert!(pin_block(&text, "bias").contains("LAYER Metal2 ;"));
    }

    #[test]
    fn direction_of_a_missing_port_is_refused() {
        let mut cell = unit_cell();
        assert!(matches!(cell.set_direction("nopin", Direction::Input), Err(Error::Invalid(_))));
        assert_eq!(cell.direction("nopin"), Direction::Inout);
        assert_eq!(cell.direction("a"), Direction::Inout);
    }

    #[test]
    fn macro_line_of_another_form_is_refused() {
        let written = "VERSION 5.8 ; \nMACRO unit ; \n    CLASS BLOCK  ;\nEND unit \nEND LIBRARY \n\n";
        assert_eq!(
            fix_macro_line(written, "unit").unwrap(),
            "VERSION 5.8 ; \nMACRO unit\n    CLASS BLOCK  ;\nEND unit \nEND LIBRARY \n\n"
        );
        for text in [
            "MACRO unit\nEND unit \n",
            "MACRO unit ;\nEND unit \n",
            "MACRO other ; \nEND other \n",
            "MACRO unit ; \nMACRO unit ; \n",
            "",
        ] {
            assert!(matches!(fix_macro_line(text, "unit"), Err(Error::Lef(_))), "accepted {text:?}");
        }
    }
}
