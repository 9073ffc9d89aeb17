//! SPICE netlister

use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::rc::Rc;

use crate::cell::{Cell, Device, Param};
use crate::error::{Error, Result};
use crate::tech::Tech;

/// Format a length in nanometres as micrometres, e.g. 130 as "0.13u".
pub fn micrometres(nm: i64) -> String {
    let whole = nm / 1000;
    let fraction = (nm % 1000).abs();
    if fraction == 0 {
        return format!("{whole}u");
    }
    let digits = format!("{fraction:03}");
    let sign = if nm < 0 && whole == 0 { "-" } else { "" };
    format!("{sign}{whole}.{}u", digits.trim_end_matches('0'))
}

fn device_line(device: &Device, prefix: &str, nets: &dyn Fn(&str) -> String) -> String {
    let role = if device.dummy { "dum_" } else { "" };
    let mut line = format!("x{role}{prefix}{}", device.name);
    for terminal in &device.terminals {
        line.push(' ');
        line.push_str(&nets(terminal));
    }
    line.push(' ');
    line.push_str(&device.model);
    for (name, value) in &device.params {
        match value {
            Param::Length(nm) => write!(line, " {name}={}", micrometres(*nm)).unwrap(),
            Param::Count(n) => write!(line, " {name}={n}").unwrap(),
        }
    }
    line
}

/// Check every device against the kit, so that a bad size fails before a file is written.
pub fn check_devices(top: &Rc<Cell>, tech: &dyn Tech) -> Result<()> {
    for cell in top.hierarchy()? {
        for device in &cell.devices {
            let limits = tech.device(&device.model)?;
            let length = |name: &str| {
                device.params.iter().find_map(|(n, v)| match (n == name, v) {
                    (true, Param::Length(value)) => Some(*value),
                    _ => None,
                })
            };
            let count = device
                .params
                .iter()
                .find_map(|(n, v)| match (n == "ng", v) {
                    (true, Param::Count(value)) => Some(*value),
                    _ => None,
                })
                .unwrap_or(1);
            let what = format!("{} {}", cell.name, device.name);
            if let Some(l) = length("l") {
                crate::error::check_range(&format!("{what} l (nm)"), l as f64, limits.l_min as f64, limits.l_max as f64)?;
            }
            if let Some(w) = length("w") {
                let per_finger = w / count as i64;
                crate::error::check_range(
                    &format!("{what} w per finger (nm)"),
                    per_finger as f64,
                    limits.w_min as f64,
                    limits.w_max as f64,
                )?;
            }
            crate::error::check_range(&format!("{what} fingers"), count as f64, 1.0, limits.fingers_max as f64)?;
        }
    }
    Ok(())
}

/// One `.subckt` for `top` with every device of its hierarchy, flattened, each
/// named by the path of instances that holds it.
pub fn flat(top: &Rc<Cell>, tech: &dyn Tech, generator: &str) -> Result<String> {
    check_devices(top, tech)?;

    let mut out = String::new();
    writeln!(out, "* {} schematic, written by {generator}", top.name).unwrap();
    writeln!(out, ".subckt {} {}", top.name, top.ports.join(" ")).unwrap();

    let mut lines = Vec::new();
    flatten(top, "", &BTreeMap::new(), &mut lines)?;
    for line in lines {
        writeln!(out, "{line}").unwrap();
    }

    writeln!(out, ".ends {}", top.name).unwrap();
    Ok(out)
}

/// Write the top cell alone, its children as calls of their own subcircuits.
pub fn hierarchical(top: &Rc<Cell>, tech: &dyn Tech, generator: &str) -> Result<String> {
    check_devices(top, tech)?;

    let mut out = String::new();
    writeln!(out, "* {} schematic, written by {generator}", top.name).unwrap();
    writeln!(out, ".subckt {} {}", top.name, top.ports.join(" ")).unwrap();
    for device in &top.devices {
        writeln!(out, "{}", device_line(device, "", &|net: &str| net.to_string())).unwrap();
    }
    for instance in &top.instances {
        if instance.nets.len() != instance.cell.ports.len() {
            return Err(Error::Invalid(format!("instance {} binds the wrong number of nets", instance.name)));
        }
        writeln!(out, "{} {} {}", instance.name, instance.nets.join(" "), instance.cell.name).unwrap();
    }
    writeln!(out, ".ends {}", top.name).unwrap();
    Ok(out)
}

fn flatten(cell: &Cell, prefix: &str, binding: &BTreeMap<String, String>, out: &mut Vec<String>) -> Result<()> {
    // Ports take the parent's nets; inner nets take the instance path.
    let net = |name: &str| -> String {
        match binding.get(name) {
            Some(outer) => outer.clone(),
            None if prefix.is_empty() => name.to_string(),
            None => format!("{prefix}{name}"),
        }
    };

    for device in &cell.devices {
        out.push(device_line(device, prefix, &net));
    }

    for instance in &cell.instances {
        if instance.nets.len() != instance.cell.ports.len() {
            return Err(Error::Invalid(format!("instance {} binds the wrong number of nets", instance.name)));
        }
        let inner: BTreeMap<String, String> =
            instance.cell.ports.iter().cloned().zip(instance.nets.iter().map(|n| net(n))).collect();
        flatten(&instance.cell, &format!("{prefix}{}_", instance.name), &inner, out)?;
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn lengths_are_written_in_micrometres() {
        assert_eq!(micrometres(130), "0.13u");
        assert_eq!(micrometres(2000), "2u");
        assert_eq!(micrometres(12_345), "12.345u");
        assert_eq!(micrometres(500), "0.5u");
    }
}

#[cfg(test)]
mod device_tests {
    use super::*;
    use crate::cell::Device;
    use crate::primitives::mos::MosArray;
    use crate::tech::{by_name, MosKind};

    #[test]
    fn unknown_device_is_refused() {
        let tech = by_name("ihp-sg13g2").unwrap();
        let mut cell = Cell::new("bad");
        cell.devices.push(Device {
            name: "q".to_string(),
            model: "nodevice".to_string(),
            terminals: vec!["a".to_string()],
            params: Vec::new(),
            dummy: false,
        });
        match flat(&Rc::new(cell), tech.as_ref(), "test") {
            Err(Error::UnknownDevice(name)) => assert_eq!(name, "nodevice"),
            other => panic!("expected an unknown device, got {other:?}"),
        }
    }

    #[test]
    fn too_many_fingers_are_refused() {
        let tech = by_name("ihp-sg13g2").unwrap();
        let limit = tech.mos(MosKind::N).fingers_max as usize;
        let array = MosArray::new("long", MosKind::N).device("a", "d", "g", "vss").order(&"A".repeat(limit + 1));
        assert!(matches!(array.build(tech.as_ref()), Err(Error::OutOfRange { .. })));
        let array = MosArray::new("long", MosKind::N).device("a", "d", "g", "vss").order(&"A".repeat(limit));
        assert!(array.build(tech.as_ref()).is_ok());
    }

    #[test]
    fn dummies_and_units_keep_their_roles_in_the_names() {
        let tech = by_name("ihp-sg13g2").unwrap();
        let (array, _) = MosArray::new("n1", MosKind::N).device("a", "y", "g", "vss").order("AA").build(tech.as_ref()).unwrap();
        let array = Rc::new(array);
        let mut top = Cell::new("top");
        top.place("i1", &array, crate::geom::Transform::default(), &["vss", "y", "g"]).unwrap();
        let text = flat(&Rc::new(top), tech.as_ref(), "test").unwrap();
        assert!(text.contains("\nxi1_a y g vss vss sg13_lv_nmos w=2u l=0.13u ng=2\n"), "{text}");
        assert_eq!(text.matches("\nxdum_i1_n1_").count(), 2, "{text}");
        assert!(!text.contains(" m="));
    }

    #[test]
    fn hierarchical_netlist_calls_each_child() {
        let tech = by_name("ihp-sg13g2").unwrap();
        let (inverter, _) = MosArray::new("inv", MosKind::N).device("n", "y", "a", "vss").order("AA").build(tech.as_ref()).unwrap();
        let inverter = Rc::new(inverter);
        let mut top = Cell::new("top");
        for port in ["in", "out", "vss"] {
            top.port(port);
        }
        let nets: Vec<&str> = inverter.ports.iter().map(|port| match port.as_str() {
            "a" => "in",
            "y" => "out",
            other => other,
        }).collect();
        top.place("x1", &inverter, crate::geom::Transform::default(), &nets).unwrap();
        let text = hierarchical(&Rc::new(top), tech.as_ref(), "test").unwrap();
        println!("{text}");
        assert!(text.contains(".subckt top in out vss\n"));
        assert!(text.contains(&format!("x1 {} inv\n", nets.join(" "))));
        assert!(!text.contains("sg13_lv_nmos"), "the child's devices stay in its own subcircuit");
    }
}
