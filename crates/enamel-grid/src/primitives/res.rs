//! Tiled rppd resistors

use crate::cell::{ArrayRecord, Cell, Device, Layer, Param};
use crate::error::{check_grid, check_range, Error, Result};
use crate::geom::Rect;
use crate::primitives::guard::{self, RingKind};
use crate::tech::Tech;

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Joining {
    Series,
    Parallel,
}

/// Identical rppd units side by side, joined in series or parallel between
/// `a` and `b`, with a dummy unit at each end and a substrate ring around them.
#[derive(Clone, Debug)]
pub struct ResTiler {
    pub name: String,
    /// Body width and length of one unit in nanometres.
    pub width: i64,
    pub length: i64,
    pub units: usize,
    pub joining: Joining,
    pub a: String,
    pub b: String,
    pub rail: String,
    pub dummies: bool,
    pub ring: bool,
}

/// The far ends of the Metal2 landings of the two ends, in the tiler's coordinates.
#[derive(Clone, Debug)]
pub struct ResPorts {
    pub a: Rect,
    pub b: Rect,
    pub rail: Option<Rect>,
}

impl ResTiler {
    pub fn new(name: &str, a: &str, b: &str) -> Self {
        Self {
            name: name.to_string(),
            width: 500,
            length: 2000,
            units: 2,
            joining: Joining::Series,
            a: a.to_string(),
            b: b.to_string(),
            rail: "vss".to_string(),
            dummies: true,
            ring: true,
        }
    }

    pub fn unit(mut self, width: i64, length: i64) -> Self {
        self.width = width;
        self.length = length;
        self
    }

    pub fn units(mut self, units: usize, joining: Joining) -> Self {
        self.units = units;
        self.joining = joining;
        self
    }

    fn check(&self, tech: &dyn Tech) -> Result<()> {
        let limits = tech.device("rppd")?;
        check_grid(&format!("resistor {} width", self.name), self.width, tech.grid())?;
        check_grid(&format!("resistor {} length", self.name), self.length, tech.grid())?;
        check_range(&format!("resistor {} width (nm)", self.name), self.width as f64, limits.w_min as f64, limits.w_max as f64)?;
        check_range(&format!("resistor {} length (nm)", self.name), self.length as f64, limits.l_min as f64, limits.l_max as f64)?;
        if self.units == 0 {
            return Err(Error::Invalid(format!("resistor {} has no units", self.name)));
        }
        if self.a == self.b {
            return Err(Error::Invalid(format!("resistor {} has both ends on {}", self.name, self.a)));
        }
        Ok(())
    }

    pub fn build(&self, tech: &dyn Tech) -> Result<(Cell, ResPorts)> {
        self.check(tech)?;
        let rules = tech.rules();
        let grid = tech.grid();
        let snap = |v: i64| v.div_euclid(grid) * grid;
        let mut cell = Cell::new(&self.name);

        let dummy = usize::from(self.dummies);
        let count = self.units + 2 * dummy;
        let pitch = self.width + 2 * rules.salblock_over_poly;
        let head = rules.salblock_to_cont + rules.cont_size + rules.cont_in_poly;
        let length = self.length;
        let xs: Vec<i64> = (0..count as i64).map(|i| i * pitch).collect();

        // Draw the bodies with their marker, blocking and implant layers
        for &x in &xs {
            cell.rect(Layer::GatPoly, Rect::new(x, -head, x + self.width, length + head));
            cell.rect(Layer::PolyRes, Rect::new(x, 0, x + self.width, length));
        }
        let left = -rules.salblock_over_poly;
        let right = xs[count - 1] + self.width + rules.salblock_over_poly;
        cell.rect(Layer::SalBlock, Rect::new(left, 0, right, length));
        let margin = rules.rppd_psd_over.max(rules.rppd_ext_over);
        let implant = Rect::new(left, -head - margin, right, length + head + margin);
        cell.rect(Layer::PSD, implant);
        cell.rect(Layer::ExtBlock, implant);

        // Contact both heads of every unit
        let mut heads = Vec::new();
        for &x in &xs {
            let mut pair = Vec::new();
            for y in [-rules.salblock_to_cont - rules.cont_size / 2, length + rules.salblock_to_cont + rules.cont_size / 2] {
                let centres = guard::contact_centres(tech, x + rules.cont_in_poly, x + self.width - rules.cont_in_poly);
                for &cx in &centres {
                    guard::contact(&mut cell, tech, cx, y);
                }
                // Size the pad for a via with end caps on every side and for the minimum area
                let reach = (rules.cont_size / 2 + rules.m1_endcap).max(rules.via1_size / 2 + rules.via1_endcap + grid);
                let pad = Rect::new(centres[0] - reach, y - reach, centres[centres.len() - 1] + reach, y + reach);
                cell.rect(Layer::Metal(1), pad);
                pair.push(pad);
            }
            heads.push((pair[0], pair[1]));
        }

        // Join the units
        let units = &heads[dummy..dummy + self.units];
        let (a_pad, b_pad) = match self.joining {
            Joining::Series => {
                for k in 0..self.units - 1 {
                    let (low, high) = if k % 2 == 0 { (units[k].1, units[k + 1].1) } else { (units[k].0, units[k + 1].0) };
                    cell.rect(Layer::Metal(1), low.union(&high));
                }
                let last = self.units - 1;
                let b_pad = if self.units == 1 || (last - 1) % 2 == 1 { units[last].1 } else { units[last].0 };
                (units[0].0, b_pad)
            }
            Joining::Parallel => {
                let bottom = units[0].0.union(&units[self.units - 1].0);
                let top = units[0].1.union(&units[self.units - 1].1);
                cell.rect(Layer::Metal(1), bottom);
                cell.rect(Layer::Metal(1), top);
                (units[0].0, units[0].1)
            }
        };

        // Land both ends on Metal2, in opposite directions when both ends sit on
        // the same side, so that a run from one end clears the other's landing
        let size = rules.via1_size;
        let reach = 4 * (rules.m2_width + rules.m2_space);
        let same_side = (a_pad.centre().y < length / 2) == (b_pad.centre().y < length / 2);
        let mut landings = Vec::new();
        let mut ends = Vec::new();
        for (index, pad) in [a_pad, b_pad].into_iter().enumerate() {
            let centre = pad.centre();
            let via = Rect::new(snap(centre.x - size / 2), snap(centre.y - size / 2), snap(centre.x - size / 2) + size, snap(centre.y - size / 2) + size);
            cell.rect(Layer::Via(1), via);
            let around = via.grow(rules.via1_endcap);
            let outward_down = centre.y < length / 2;
            let down = if index == 1 && same_side { !outward_down } else { outward_down };
            let (landing, end) = if down {
                let landing = Rect::new(around.x0, around.y1 - reach, around.x1, around.y1);
                (landing, Rect::new(landing.x0, landing.y0, landing.x1, landing.y0 + rules.m2_width))
            } else {
                let landing = Rect::new(around.x0, around.y0, around.x1, around.y0 + reach);
                (landing, Rect::new(landing.x0, landing.y1 - rules.m2_width, landing.x1, landing.y1))
            };
            cell.rect(Layer::Metal(2), landing);
            landings.push(landing);
            ends.push(end);
        }

        // Short every dummy's heads to each other
        let mut dummy_straps = Vec::new();
        if self.dummies {
            for index in [0, count - 1] {
                let (bottom, top) = heads[index];
                let strap = bottom.union(&top);
                cell.rect(Layer::Metal(1), strap);
                dummy_straps.push(strap);
            }
        }

        // Place the ring and tie the dummies to it
        let clearance = rules.ext_to_psd + rules.psd_over_pactiv + grid;
        let inner = Rect::new(
            snap(implant.x0 - clearance),
            snap(implant.y0 - clearance),
            snap(implant.x1 + clearance + grid - 1),
            snap(implant.y1 + clearance + grid - 1),
        );
        let outer = if self.ring { guard::draw(&mut cell, tech, inner, RingKind::Substrate, &self.rail) } else { implant };
        let rail = if self.ring { Some(guard::rail_landing(&mut cell, tech, outer)) } else { None };
        if self.ring {
            for (index, strap) in dummy_straps.iter().enumerate() {
                // Snap the tie to the grid, because a body of an odd number of grid steps centres it off the grid
                let y = snap(strap.centre().y);
                let half = rules.m1_width;
                let bar = if index == 0 {
                    Rect::new(inner.x0 - rules.tie_m1_inset, y - half, strap.x0 + rules.m1_width, y + half)
                } else {
                    Rect::new(strap.x1 - rules.m1_width, y - half, inner.x1 + rules.tie_m1_inset, y + half)
                };
                cell.rect(Layer::Metal(1), bar);
            }
        } else if self.dummies {
            cell.label(&self.rail, Layer::Metal(1), dummy_straps[0]);
        }

        cell.label(&self.a, Layer::Metal(2), landings[0]);
        cell.label(&self.b, Layer::Metal(2), landings[1]);

        // List the units and the dummies
        let params = vec![
            ("w".to_string(), Param::Length(self.width)),
            ("l".to_string(), Param::Length(self.length)),
            ("b".to_string(), Param::Count(0)),
        ];
        for k in 0..self.units {
            let (first, second) = match self.joining {
                Joining::Series => (
                    if k == 0 { self.a.clone() } else { format!("{}_{}", self.name, k) },
                    if k == self.units - 1 { self.b.clone() } else { format!("{}_{}", self.name, k + 1) },
                ),
                Joining::Parallel => (self.a.clone(), self.b.clone()),
            };
            cell.devices.push(Device {
                name: format!("r_{}_{k}", self.name),
                model: "rppd".to_string(),
                terminals: vec![first, second, self.rail.clone()],
                params: params.clone(),
                dummy: false,
            });
        }
        if self.dummies {
            for side in ["left", "right"] {
                cell.devices.push(Device {
                    name: format!("{}_{side}", self.name),
                    model: "rppd".to_string(),
                    terminals: vec![self.rail.clone(), self.rail.clone(), self.rail.clone()],
                    params: params.clone(),
                    dummy: true,
                });
            }
        }

        cell.port(&self.rail);
        cell.arrays.push(ArrayRecord {
            kind: "rppd".to_string(),
            name: self.name.clone(),
            row_ends: vec![(self.dummies, self.dummies)],
            extent: outer,
        });
        Ok((cell, ResPorts { a: ends[0], b: ends[1], rail }))
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::tech::by_name;

    #[test]
    fn series_chain_names_its_inner_nodes() {
        let tech = by_name("ihp-sg13g2").unwrap();
        let (cell, _) = ResTiler::new("rf", "x", "y").units(3, Joining::Series).build(tech.as_ref()).unwrap();
        let units: Vec<_> = cell.devices.iter().filter(|d| !d.dummy).collect();
        assert_eq!(units.len(), 3);
        assert_eq!(units[0].terminals[..2], ["x".to_string(), "rf_1".to_string()]);
        assert_eq!(units[2].terminals[..2], ["rf_2".to_string(), "y".to_string()]);
        assert!(cell.check_grid(tech.grid()).is_ok());
    }

    #[test]
    fn unit_of_an_odd_number_of_grid_steps_stays_on_the_grid() {
        let tech = by_name("ihp-sg13g2").unwrap();
        for length in [845, 1965] {
            println!("rppd unit of {length} nm");
            let (cell, _) = ResTiler::new("r", "a", "b").unit(1000, length).build(tech.as_ref()).unwrap();
            assert!(cell.check_grid(tech.grid()).is_ok(), "{length} nm");
        }
    }

    #[test]
    fn short_and_off_grid_units_are_refused() {
        let tech = by_name("ihp-sg13g2").unwrap();
        assert!(matches!(ResTiler::new("r", "a", "b").unit(500, 100).build(tech.as_ref()), Err(Error::OutOfRange { .. })));
        assert!(matches!(ResTiler::new("r", "a", "b").unit(502, 2000).build(tech.as_ref()), Err(Error::OffGrid { .. })));
        assert!(matches!(ResTiler::new("r", "a", "a").build(tech.as_ref()), Err(Error::Invalid(_))));
    }
}
