//! High-pass filter

use enamel_grid::cell::{Direction, Layer};
use enamel_grid::geom::{Orientation, Point, Rect};
use enamel_grid::primitives::cap::CapTiler;
use enamel_grid::primitives::floorplan::{Along, Floorplan, PartPin, Piece};
use enamel_grid::primitives::res::{Joining, ResTiler};
use enamel_grid::tech::Tech;
use enamel_grid::{Cell, Error, Result};

use crate::rows::order_ports;

pub const FILTER_PORTS: [&str; 3] = ["bo", "out", "vss"];

/// Values of the high-pass filter: a twin-T notch, then an RC ladder, source side first.
#[derive(Clone, Debug)]
pub struct FilterDesign {
    /// Series capacitors in fF; the last one drives the load.
    pub series_ff: Vec<f64>,
    /// Shunt resistors in ohms, from the node after each series capacitor but the last to ground.
    pub shunt_ohm: Vec<f64>,
    /// Resistance in ohms and capacitance in fF of the twin-T notch ahead of the ladder.
    pub notch: Option<(f64, f64)>,
}

impl Default for FilterDesign {
    fn default() -> Self {
        Self {
            series_ff: vec![340.0, 468.6],
            shunt_ohm: vec![244.6],
            notch: Some((580.0, 165.2)),
        }
    }
}

/// Width of every filter resistor, and the kit's sheet and end resistance of rppd at that width.
const FILTER_RES_WIDTH: i64 = 1000;
const RPPD_SHEET_OHM: f64 = 260.0;
const RPPD_ENDS_OHM: f64 = 70.0;
/// MIM capacitance per square micrometre, without the edge.
const MIM_FF_PER_UM2: f64 = 1.5;

const M2: Layer = Layer::Metal(2);
const M3: Layer = Layer::Metal(3);
const M4: Layer = Layer::Metal(4);
const M5: Layer = Layer::Metal(5);
const TM1: Layer = Layer::TopMetal1;

/// Strap and rail widths.
const STRAP: i64 = 400;
/// Space between two resistors' tie rings, above the pSD space of 310 nm.
const RING_SPACE: i64 = 400;
const RAIL: i64 = 800;

fn snapped(tech: &dyn Tech, nm: f64) -> i64 {
    let grid = tech.grid() as f64;
    ((nm / grid).round() * grid) as i64
}

/// Side of one square MIM unit of the capacitance.
pub fn mim_side(tech: &dyn Tech, ff: f64) -> Result<i64> {
    if !(ff.is_finite() && ff > 0.0) {
        return Err(Error::Invalid(format!("pg_filter: capacitance {ff} fF must be positive")));
    }
    Ok(snapped(tech, (ff / MIM_FF_PER_UM2).sqrt() * 1000.0))
}

/// Body length of one rppd unit of FILTER_RES_WIDTH with the resistance.
pub fn rppd_length(tech: &dyn Tech, ohm: f64) -> Result<i64> {
    let squares = (ohm - RPPD_ENDS_OHM) / RPPD_SHEET_OHM;
    if !(squares.is_finite() && squares > 0.0) {
        return Err(Error::Invalid(format!("pg_filter: {ohm} ohm is below rppd's end resistance")));
    }
    // Round to 10 nm, the step on which the drawn filter was simulated in the chain
    let step = 2.0 * tech.grid() as f64;
    Ok(((squares * FILTER_RES_WIDTH as f64 / step).round() * step) as i64)
}

/// One bare MIM plate, top plate on TopMetal1 and bottom plate on Metal5.
fn plate(tech: &dyn Tech, name: &str, top: &str, bottom: &str, ff: f64) -> Result<Piece> {
    let tiler = CapTiler::new(name).side(mim_side(tech, ff)?).bank("c", top, bottom).order("A").dummies(false);
    let (cell, ports) = tiler.build_plates(tech)?;
    let pins = vec![(bottom.to_string(), M5, ports.bottom), (top.to_string(), TM1, ports.top)];
    Ok(Piece { name: name.to_string(), cell, pins, orientation: Orientation::R0 })
}

/// One rppd unit in its substrate ring, which lands on Metal2 for vss.
fn resistor(tech: &dyn Tech, name: &str, a: &str, b: &str, ohm: f64) -> Result<Piece> {
    let tiler = ResTiler::new(name, a, b).unit(FILTER_RES_WIDTH, rppd_length(tech, ohm)?).units(1, Joining::Series);
    let (cell, ports) = tiler.build(tech)?;
    let pins = ports.rail.map(|rail| ("vss".to_string(), rail)).into_iter().collect();
    Ok(Piece::new(name, cell, pins, M2))
}

fn up(value: i64, grid: i64) -> i64 {
    -(-value).div_euclid(grid) * grid
}

fn down(value: i64, grid: i64) -> i64 {
    value.div_euclid(grid) * grid
}

/// The x of a rectangle's centre, snapped down to the grid.
fn centre_x(rect: &Rect, grid: i64) -> i64 {
    down(rect.centre().x, grid)
}

fn centre_y(rect: &Rect, grid: i64) -> i64 {
    down(rect.centre().y, grid)
}

/// The right edge of a placed plate's top plate, which sets how close the next plate's tab may come.
fn top_plate_right(plan: &Floorplan, part: &str, net: &str) -> Result<i64> {
    Ok(plan.pins(part, net)?.iter().filter(|p| p.layer == TM1).map(|p| p.rect.x1).max().unwrap())
}

/// Join a plate's Metal5 bottom plate to the next plate's tab beside or above it, and go up to the tab.
fn bridge(plan: &mut Floorplan, net: &str, plate: Rect, landing: &PartPin) -> Result<()> {
    let pad = landing.rect;
    let beside = pad.x0 >= plate.x1 && pad.y0 >= plate.y0 && pad.y1 <= plate.y1;
    let above = pad.y0 >= plate.y1 && pad.x0 >= plate.x0 && pad.x1 <= plate.x1;
    let reach = if beside {
        Rect::new(plate.x1 - STRAP, pad.y0, pad.x1, pad.y1)
    } else if above {
        Rect::new(pad.x0, plate.y1 - STRAP, pad.x1, pad.y1)
    } else {
        return Err(Error::Invalid(format!("pg_filter: the tab of {net} at {pad} is not beside or above its plate at {plate}")));
    };
    plan.rect(net, M5, reach)?;
    plan.vias(net, pad, M5, TM1)
}

/// The largest Metal5 pin of a net on a part, which for a plate is its bottom plate.
fn bottom_plate(plan: &Floorplan, part: &str, net: &str) -> Result<Rect> {
    Ok(plan.pins(part, net)?.into_iter().filter(|p| p.layer == M5).map(|p| p.rect).max_by_key(|r| r.area()).unwrap())
}

/// Join two pins by a vertical strap from the first down or up to `y`, then a horizontal one to the second.
fn hook(plan: &mut Floorplan, net: &str, from: &PartPin, to: &PartPin, layer: Layer, y: i64) -> Result<()> {
    let grid = plan.grid();
    let (x_from, x_to) = (centre_x(&from.rect, grid), centre_x(&to.rect, grid));
    let y_from = centre_y(&from.rect, grid);
    plan.wire(net, layer, STRAP, &[Point::new(x_from, y_from), Point::new(x_from, y), Point::new(x_to, y)])?;
    let half = STRAP / 2;
    let upright = Rect::new(x_from - half, y.min(y_from) - half, x_from + half, y.max(y_from) + half);
    let across = Rect::new(x_from.min(x_to) - half, y - half, x_from.max(x_to) + half, y + half);
    plan.land(net, overlap(&upright, &from.rect)?, from.layer, layer)?;
    plan.land(net, overlap(&across, &to.rect)?, to.layer, layer)
}

fn overlap(a: &Rect, b: &Rect) -> Result<Rect> {
    let rect = Rect::new(a.x0.max(b.x0), a.y0.max(b.y0), a.x1.min(b.x1), a.y1.min(b.y1));
    if rect.x0 >= rect.x1 || rect.y0 >= rect.y1 {
        return Err(Error::Invalid(format!("pg_filter: {a} does not reach {b}")));
    }
    Ok(rect)
}

/// Refuse a design other than the drawn one: a notch and a ladder of two capacitors and one shunt.
fn check(design: &FilterDesign) -> Result<(f64, f64)> {
    let stages = design.series_ff.len();
    if stages < 2 || design.shunt_ohm.len() + 1 != stages {
        return Err(Error::Invalid(format!(
            "pg_filter: {} capacitors need {} shunt resistors, found {}",
            stages,
            stages.saturating_sub(1),
            design.shunt_ohm.len()
        )));
    }
    match design.notch {
        Some(notch) if stages == 2 => Ok(notch),
        _ => Err(Error::Invalid(format!(
            "pg_filter: the layout is a twin-T notch and a ladder of two capacitors, not {stages} capacitors{}",
            if design.notch.is_some() { "" } else { " without a notch" }
        ))),
    }
}

pub fn pg_filter(tech: &dyn Tech, design: &FilterDesign) -> Result<Cell> {
    let (notch_ohm, notch_ff) = check(design)?;
    let grid = tech.grid();
    let rules = tech.rules();
    let mut plan = Floorplan::new("pg_filter", tech);

    // Build the plates, each series plate turned with its tab towards bo and its Metal5 strip towards out
    let nc1 = plate(tech, "nc1", "bo", "nb", notch_ff)?.turned(Orientation::MY);
    let nc2 = plate(tech, "nc2", "nb", "nt", notch_ff)?.turned(Orientation::MY);
    let nc3 = plate(tech, "nc3", "na", "vss", 2.0 * notch_ff)?.turned(Orientation::R270);
    let c1 = plate(tech, "c1", "nt", "f1", design.series_ff[0])?.turned(Orientation::MY);
    let c2 = plate(tech, "c2", "f1", "out", design.series_ff[1])?.turned(Orientation::R270);

    // Build the resistors
    let nr1 = resistor(tech, "nr1", "bo", "na", notch_ohm)?.turned(Orientation::R270);
    let nr2 = resistor(tech, "nr2", "na", "nt", notch_ohm)?.turned(Orientation::R180);
    let nr3 = resistor(tech, "nr3", "nb", "vss", notch_ohm / 2.0)?;
    let r1 = resistor(tech, "r1", "f1", "vss", design.shunt_ohm[0])?.turned(Orientation::MY);

    // Line the series plates up from bo, each tab a top-metal space from the plate before it
    let nc1_box = plan.place(nc1, Point::new(0, 0))?;
    let x = up(top_plate_right(&plan, "nc1", "bo")? + rules.tm1_space, grid).max(nc1_box.x1);
    let nc2_box = plan.place(nc2, Point::new(x, 0))?;
    let x = up(top_plate_right(&plan, "nc2", "nb")? + rules.tm1_space, grid).max(nc2_box.x1);
    let c1_box = plan.place(c1, Point::new(x, 0))?;

    // Stack c2 on c1, right edges aligned, its tab down over c1's bottom plate
    let c1_top = plan.pins("c1", "nt")?.iter().filter(|p| p.layer == TM1).map(|p| p.rect.y1).max().unwrap();
    let (c2_width, _) = c2.size()?;
    let c2_at = Point::new(c1_box.x1 - c2_width, up(c1_top + rules.tm1_space, grid));
    let c2_box = plan.place(c2, c2_at)?;

    // Bridge each bottom plate to the next tab on Metal5
    for (part, net, next) in [("nc1", "nb", "nc2"), ("nc2", "nt", "c1"), ("c1", "f1", "c2")] {
        let plate = bottom_plate(&plan, part, net)?;
        let landing = plan.pin_on(next, net, TM1)?;
        bridge(&mut plan, net, plate, &landing)?;
    }

    // Put the notch's resistors in a band over nc1 and nc2: nr1 at bo's tab,
    // nr3 over nc1's strip and nr2 in the corner by nt
    let band = nc1_box.y1.max(nc2_box.y1);
    let nr1_box = plan.place(nr1, Point::new(0, band))?;
    let strip = plan.pin_on("nc1", "nb", M5)?.rect;
    let landing = nr3.pin_at("nb", M2, Point::new(0, 0))?;
    let nr3_box = plan.place(nr3, Point::new(centre_x(&strip, grid) - centre_x(&landing, grid), band))?;
    let (nr2_width, nr2_height) = nr2.size()?;
    let right = if band + nr2_height > c2_box.y0 { c1_box.x0.min(c2_box.x0) } else { c1_box.x0 };
    let nr2_box = plan.place(nr2, Point::new(right - nr2_width, band))?;

    // Tuck r1 under the corner of c1 next to the band. There is no room beside c1 for it without a
    // long f1, and the plate over it is f1 itself, so its ring adds little to the node
    let (_, r1_height) = r1.size()?;
    // Keep its ring a pSD space clear of nr2's, whose height follows the notch's resistance
    let r1_box = plan.place_over(r1, Point::new(c1_box.x0.max(nr2_box.x1) + RING_SPACE, c1_box.y1 - r1_height - 300))?;

    // Run bo up the left edge from nc1's tab to nr1
    let tab = plan.pin_on("nc1", "bo", TM1)?;
    plan.vias("bo", tab.rect, M3, TM1)?;
    let tab_pad = plan.drawn_pin("bo", M3, tab.rect);
    let bo = plan.run("bo", M3, STRAP, Along::X(centre_x(&tab.rect, grid)), &[tab_pad, plan.pin_on("nr1", "bo", M2)?])?;

    // Drop nb straight from nr3 onto the top of nc1's strip
    let strip = plan.pin_on("nc1", "nb", M5)?;
    let strip_end = plan.drawn_pin("nb", M5, Rect::new(strip.rect.x0, strip.rect.y1 - 1000, strip.rect.x1, strip.rect.y1));
    plan.run("nb", M3, STRAP, Along::X(centre_x(&strip.rect, grid)), &[plan.pin_on("nr3", "nb", M2)?, strip_end])?;

    // Hook nt from nr2 under the edge of nc2 to the top of its strip
    let strip = plan.pin_on("nc2", "nt", M5)?;
    let corner = strip.rect.y1 - 600;
    let strip_end = plan.drawn_pin("nt", M5, Rect::new(strip.rect.x0, corner - 600, strip.rect.x1, strip.rect.y1));
    let end = plan.pin_on("nr2", "nt", M2)?;
    hook(&mut plan, "nt", &end, &strip_end, M3, corner)?;

    // Reach f1 from r1 through a Metal5 tongue off the corner of c1's plate, whose vias keep clear of the MIM
    let c1_plate = bottom_plate(&plan, "c1", "f1")?;
    let mim_left = c1_plate.x0 + rules.m5_over_mim;
    let r1_end = plan.pin_on("r1", "f1", M2)?;
    let f1_y = centre_y(&r1_end.rect, grid);
    let tongue = Rect::new(c1_box.x0 + 200, f1_y - STRAP, c1_plate.x0 + 200, c1_plate.y1);
    plan.rect("f1", M5, tongue)?;
    let tongue_pin = plan.drawn_pin("f1", M5, Rect::new(tongue.x0, tongue.y0, down(mim_left - rules.mim_to_via4, grid), tongue.y1));
    plan.run("f1", M3, STRAP, Along::Y(f1_y), &[tongue_pin, r1_end])?;

    // Lay the vss rail over the band, from nr1's ring past r1's
    let band_top = [nr1_box, nr3_box, nr2_box].iter().map(|b| b.y1).max().unwrap();
    let rail_y = up(band_top + 200, grid);
    let mut ends = Vec::new();
    for part in ["nr1", "nr3", "nr2", "r1"] {
        ends.extend(plan.pins(part, "vss")?.into_iter().filter(|p| p.layer == M2));
    }
    let rail_x0 = ends.iter().map(|p| p.rect.x0).min().unwrap() - 200;
    let rail_x1 = ends.iter().map(|p| p.rect.x1).max().unwrap().max(r1_box.x1) + 200;
    let rail = Rect::new(down(rail_x0, grid), rail_y, up(rail_x1, grid), rail_y + RAIL);
    plan.rect("vss", M4, rail)?;
    let rail_pin = plan.drawn_pin("vss", M4, rail);

    // Drop every ring and every grounded resistor end onto the rail
    for end in ends {
        plan.run("vss", M3, 300, Along::X(centre_x(&end.rect, grid)), &[end.clone(), rail_pin.clone()])?;
    }

    // Hang nc3 over the rail, its tab down to na and its plate tied down to the rail at its left corner
    let nc3_at = Point::new(nr1_box.x1 + 500, rail.y1 + 600);
    let nc3_box = plan.place(nc3, nc3_at)?;
    let nc3_plate = bottom_plate(&plan, "nc3", "vss")?;
    let foot = Rect::new(nc3_box.x0, rail.y0, nc3_box.x0 + 1500, nc3_plate.y0 + 300);
    plan.rect("vss", M5, foot)?;
    plan.vias("vss", Rect::new(foot.x0, rail.y0, foot.x1, rail.y1), M4, M5)?;

    // Gather na from nr1 and nr2 on a Metal3 line through nc3's tab
    let tab = plan.pin_on("nc3", "na", TM1)?;
    plan.vias("na", tab.rect, M3, TM1)?;
    let na_y = centre_y(&tab.rect, grid);
    let na_ends = [plan.pin_on("nr1", "na", M2)?, plan.pin_on("nr2", "na", M2)?];
    let mut taps = vec![plan.drawn_pin("na", M3, tab.rect)];
    for end in &na_ends {
        let x = centre_x(&end.rect, grid);
        let line = plan.drawn_pin("na", M3, Rect::new(x - STRAP / 2, na_y - STRAP / 2, x + STRAP / 2, na_y + STRAP / 2));
        taps.push(plan.run("na", M3, STRAP, Along::X(x), &[end.clone(), line])?);
    }
    plan.run("na", M3, STRAP, Along::Y(na_y), &taps)?;

    // Label bo on its run, out on c2's far edge and vss on the rail
    plan.port("bo", M3, bo.rect)?;
    let c2_plate = bottom_plate(&plan, "c2", "out")?;
    let edge = Rect::new(c2_plate.x1 - rules.m5_over_mim, c2_plate.y0, c2_plate.x1, c2_plate.y1);
    plan.rect("out", M5, edge)?;
    plan.port("out", M5, edge)?;
    plan.port("vss", M4, Rect::new(rail.x0, rail.y0, rail.x0 + 2000, rail.y1))?;

    let mut cell = plan.build()?;
    order_ports(&mut cell, &FILTER_PORTS)?;
    cell.set_direction("bo", Direction::Input)?;
    cell.set_direction("out", Direction::Output)?;
    Ok(cell)
}

#[cfg(test)]
mod tests {
    use super::*;
    use enamel_grid::tech::by_name;
    use enamel_grid::write::spice;
    use std::rc::Rc;

    fn netlist(cell: Cell) -> String {
        let tech = by_name("ihp-sg13g2").unwrap();
        let text = spice::flat(&Rc::new(cell), tech.as_ref(), "test").unwrap();
        println!("{text}");
        text
    }

    #[test]
    fn filter_is_drawn_with_its_ports_and_values() {
        let tech = by_name("ihp-sg13g2").unwrap();
        let cell = pg_filter(tech.as_ref(), &FilterDesign::default()).unwrap();
        assert_eq!(cell.ports, FILTER_PORTS);
        assert!(cell.check_grid(tech.grid()).is_ok());

        // Check that bo faces the buffer at the left edge and out lies on the right edge
        let bbox = cell.bbox().unwrap();
        let pin = |name: &str| cell.pins.iter().find(|p| p.name == name).unwrap_or_else(|| panic!("no pin {name}")).rect;
        println!("bo at {}, out at {}, vss at {}", pin("bo"), pin("out"), pin("vss"));
        assert!(pin("bo").x0 - bbox.x0 < 1000, "bo at {}", pin("bo"));
        assert_eq!(pin("out").x1, bbox.x1);
        let text = netlist(cell);
        assert!(text.contains(".subckt pg_filter bo out vss\n"));

        // Check the notch, then the ladder, with the top plate first
        for line in [
            "xnr1_r_nr1_0 bo na vss rppd w=1u l=1.96u b=0",
            "xnr2_r_nr2_0 na nt vss rppd w=1u l=1.96u b=0",
            "xnc3_c_c_0 na vss cap_cmim w=14.84u l=14.84u",
            "xnc1_c_c_0 bo nb cap_cmim w=10.495u l=10.495u",
            "xnc2_c_c_0 nb nt cap_cmim w=10.495u l=10.495u",
            "xnr3_r_nr3_0 nb vss vss rppd w=1u l=0.85u b=0",
            "xc1_c_c_0 nt f1 cap_cmim w=15.055u l=15.055u",
            "xr1_r_r1_0 f1 vss vss rppd w=1u l=0.67u b=0",
            "xc2_c_c_0 f1 out cap_cmim w=17.675u l=17.675u",
        ] {
            assert!(text.contains(line), "missing {line}");
        }

        // Check that every plate is alone and every resistor keeps its two dummies on vss
        assert_eq!(text.matches(" cap_cmim ").count(), 5, "no dummy plates");
        assert_eq!(text.matches(" rppd ").count(), 12);
        assert!(text.lines().filter(|line| line.starts_with("xdum")).all(|line| line.contains(" vss vss vss rppd ")));
    }

    #[test]
    fn resistor_length_counts_the_ends_on_a_10_nm_step() {
        let tech = by_name("ihp-sg13g2").unwrap();
        // 580 ohm less 70 ohm of ends is 1.96 squares of 260 ohm
        assert_eq!(rppd_length(tech.as_ref(), 580.0).unwrap(), 1960);
        // 295 ohm is 0.8654 squares, which lies between two 10 nm steps
        assert_eq!(rppd_length(tech.as_ref(), 295.0).unwrap(), 870);
        for ohm in [70.0, 10.0, f64::NAN] {
            assert!(rppd_length(tech.as_ref(), ohm).is_err(), "{ohm} ohm");
        }
    }

    #[test]
    fn filter_fits_its_area() {
        let tech = by_name("ihp-sg13g2").unwrap();
        let cell = pg_filter(tech.as_ref(), &FilterDesign::default()).unwrap();
        let bbox = cell.bbox().unwrap();
        let area = bbox.area() as f64 / 1e6;
        println!("pg_filter is {bbox}, {area:.1} um2");
        assert!(area <= 2000.0, "{area:.1} um2");
    }

    #[test]
    fn notch_of_other_values_is_drawn_between_bo_and_the_ladder() {
        let tech = by_name("ihp-sg13g2").unwrap();
        let design = FilterDesign { series_ff: vec![150.0, 150.0], shunt_ohm: vec![330.0], notch: Some((590.0, 150.0)) };
        let text = netlist(pg_filter(tech.as_ref(), &design).unwrap());
        for line in [
            " bo na vss rppd w=1u l=2u ",
            " na nt vss rppd w=1u l=2u ",
            " nb vss vss rppd w=1u l=0.87u ",
            " f1 vss vss rppd w=1u l=1u ",
            " na vss cap_cmim w=14.14u l=14.14u",
            " bo nb cap_cmim w=10u l=10u",
            " nb nt cap_cmim w=10u l=10u",
            " nt f1 cap_cmim w=10u l=10u",
            " f1 out cap_cmim w=10u l=10u",
        ] {
            assert!(text.contains(line), "missing {line}");
        }
    }

    #[test]
    fn filter_with_mismatched_bad_or_undrawn_values_is_refused() {
        let tech = by_name("ihp-sg13g2").unwrap();
        let notch = Some((660.7, 165.2));
        let cases = [
            (vec![150.0, 150.0, 150.0], vec![330.0], notch),
            (vec![150.0, 150.0], vec![330.0, 330.0], notch),
            (vec![150.0], vec![], notch),
            (vec![150.0, 0.0], vec![330.0], notch),
            (vec![150.0, 150.0], vec![60.0], notch),
            (vec![150.0, f64::NAN], vec![330.0], notch),
            (vec![150.0, 150.0], vec![330.0], Some((330.0, -1.0))),
            (vec![150.0, 150.0], vec![330.0], None),
            (vec![150.0, 600.0, 1350.0], vec![330.0, 590.0], notch),
        ];
        for (series, shunts, notch) in cases {
            println!("refusing {series:?} with {shunts:?} and {notch:?}");
            let design = FilterDesign { series_ff: series.clone(), shunt_ohm: shunts.clone(), notch };
            assert!(pg_filter(tech.as_ref(), &design).is_err(), "{series:?} with {shunts:?} and {notch:?}");
        }
    }
}
