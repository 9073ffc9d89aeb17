//! Output buffer

use enamel_grid::cell::Direction::{Inout, Input, Output};
use enamel_grid::cell::Layer;
use enamel_grid::geom::{Orientation, Point, Rect};
use enamel_grid::primitives::cap::CapTiler;
use enamel_grid::primitives::floorplan::{Along, Floorplan, PartPin, Piece};
use enamel_grid::primitives::res::{Joining, ResTiler};
use enamel_grid::primitives::rows::{array, column, order_ports, Rows, STRAP};
use enamel_grid::tech::MosKind::{N, P};
use enamel_grid::tech::Tech;
use enamel_grid::{Cell, Error, Result};


pub const BUFFER_PORTS: [&str; 7] = ["monb", "start", "cal", "bo", "mid", "vdd", "vss"];

/// Finger width and number of fingers of one device.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Fingers {
    pub width: i64,
    pub count: usize,
}

pub const fn fingers(width: i64, count: usize) -> Fingers {
    Fingers { width, count }
}

/// Sizes of the output buffer and its mid-rail source, in nanometres.
#[derive(Clone, Debug)]
pub struct BufferDesign {
    /// Second stage, from the ring's first buffer stage (monb) to the last stage's input b2.
    /// The first stage is drawn in pg_ring.
    pub second: (Fingers, Fingers),
    /// Each NMOS of the enable NAND's stack, and its PMOS on start.
    pub nand: (Fingers, Fingers),
    /// The enable NAND's PMOS on the inverted cal, and the inverter that makes it.
    pub cal: (Fingers, (Fingers, Fingers)),
    /// The inverter from enb to en.
    pub enable: (Fingers, Fingers),
    /// Every device of the last stage's NMOS and PMOS stacks.
    pub last: (Fingers, Fingers),
    /// The return switch's NMOS and PMOS.
    pub switch: (Fingers, Fingers),
    /// Body width, length and series units of each resistor of the mid-rail divider.
    pub divider: (i64, i64, usize),
    /// Side and count of the MIM units that decouple the mid-rail node.
    pub decap: (i64, usize),
}

impl Default for BufferDesign {
    fn default() -> Self {
        Self {
            second: (fingers(1000, 4), fingers(2000, 4)),
            nand: (fingers(2000, 4), fingers(2000, 4)),
            cal: (fingers(1000, 2), (fingers(500, 1), fingers(1000, 1))),
            enable: (fingers(2000, 2), fingers(2000, 4)),
            last: (fingers(2000, 4), fingers(4000, 4)),
            switch: (fingers(2000, 4), fingers(4000, 4)),
            divider: (500, 23_000, 1),
            decap: (36_000, 1),
        }
    }
}

const M2: Layer = Layer::Metal(2);
const M3: Layer = Layer::Metal(3);
const M4: Layer = Layer::Metal(4);
const M5: Layer = Layer::Metal(5);
/// Space between the rows and each divider resistor.
const DIVIDER_GAP: i64 = 600;
/// Left margin of the buffer, where the supplies' rails reach out from under the plate.
const EDGE: i64 = 2500;
const EDGE_PIN: i64 = 1000;
/// Offset of the divider from the rails' left ends, and of the plate's via strip from the divider.
const DIVIDER_INSET: i64 = 70;
const STRIP_INSET: i64 = 570;
/// Height of the first input wire over the vss rail, and the pitch of the next ones.
const INPUT_FIRST: i64 = 1000;
const INPUT_PITCH: i64 = 700;

/// The buffer's logic in two rows, PMOS over NMOS, in signal order: the cal inverter with
/// the NAND's pull-up on calb, the NAND, the enable inverter, the second stage, the last stage
/// and the return switch.
fn buffer_rows(design: &BufferDesign) -> Result<Rows> {
    let (pull_up, (cal_n, cal_p)) = design.cal;
    if pull_up.width != cal_p.width {
        return Err(Error::Invalid(format!(
            "pg_buffer: the NAND's pull-up on calb ({} nm) shares an array with the cal inverter's PMOS ({} nm)",
            pull_up.width, cal_p.width
        )));
    }

    // Invert cal, with the NAND's pull-up on calb in the same PMOS array
    let cal_order = format!("{}{}", "B".repeat(pull_up.count), "A".repeat(cal_p.count));
    let calp = array("calp", P, cal_p.width, &[("p", "calb", "cal", "vdd"), ("c", "enb", "calb", "vdd")], &cal_order);
    let caln = array("caln", N, cal_n.width, &[("n", "calb", "cal", "vss")], &"A".repeat(cal_n.count));

    // Stack the NAND's NMOS with the calb device outermost, so that its dummies sit on vss
    let (nand_n, nand_p) = design.nand;
    let nandp = array("nandp", P, nand_p.width, &[("s", "enb", "start", "vdd")], &"A".repeat(nand_p.count));
    let nandn = array("nandn", N, nand_n.width, &[("s", "enb", "start", "ens"), ("c", "ens", "calb", "vss")], &stack_order(nand_n.count)?).inner_gate("start");

    let (enable_n, enable_p) = design.enable;
    let enp = array("enp", P, enable_p.width, &[("p", "en", "enb", "vdd")], &"A".repeat(enable_p.count));
    let enn = array("enn", N, enable_n.width, &[("n", "en", "enb", "vss")], &"A".repeat(enable_n.count));

    let (second_n, second_p) = design.second;
    let i2p = array("i2p", P, second_p.width, &[("p", "b2", "monb", "vdd")], &"A".repeat(second_p.count));
    let i2n = array("i2n", N, second_n.width, &[("n", "b2", "monb", "vss")], &"A".repeat(second_n.count));

    // Stack the last stage with its enable devices outermost, so that no dummy sits on sn or sp
    let (last_n, last_p) = design.last;
    let outp = array("outp", P, last_p.width, &[("in", "bo", "b2", "sp"), ("en", "sp", "enb", "vdd")], &stack_order(last_p.count)?).inner_gate("b2");
    let outn = array("outn", N, last_n.width, &[("in", "bo", "b2", "sn"), ("en", "sn", "en", "vss")], &stack_order(last_n.count)?).inner_gate("b2");

    // Return bo to mid, with mid on the outer diffusions
    let (switch_n, switch_p) = design.switch;
    let retp = array("retp", P, switch_p.width, &[("p", "bo", "en", "mid")], &"A".repeat(switch_p.count));
    let retn = array("retn", N, switch_n.width, &[("n", "bo", "enb", "mid")], &"A".repeat(switch_n.count));

    let columns = vec![
        column(Some(&i2p), Some(&i2n)),
        column(Some(&outp), Some(&outn)),
        column(Some(&retp), Some(&retn)),
        column(Some(&enp), Some(&enn)),
        column(Some(&nandp), Some(&nandn)),
        column(Some(&calp), Some(&caln)),
    ];
    let ports = BUFFER_PORTS
        .iter()
        .map(|&net| {
            let direction = match net {
                "monb" | "start" | "cal" => Input,
                "bo" => Output,
                _ => Inout,
            };
            (net.to_string(), direction)
        })
        .collect();
    Ok(Rows { name: "pg_buffer_rows".to_string(), columns, upper_rail: Some("vdd".into()), lower_rail: Some("vss".into()), ports })
}

/// Finger order of a two-device stack, A on the output and B on the rail: B A A B repeated,
/// which keeps the outer diffusions on the rail and the output's diffusions inside.
fn stack_order(count: usize) -> Result<String> {
    if count == 0 || count % 2 != 0 {
        return Err(Error::Invalid(format!("pg_buffer: a stack of {count} fingers a device can't keep its ends on the rail")));
    }
    Ok("BAAB".repeat(count / 2))
}

pub fn pg_buffer(tech: &dyn Tech, design: &BufferDesign) -> Result<Cell> {
    let grid = tech.grid();
    let snap = |v: i64| v.div_euclid(grid) * grid;
    let mut plan = Floorplan::new("pg_buffer", tech);
    let (side, count) = design.decap;
    if count != 1 {
        return Err(Error::Invalid(format!("pg_buffer: the mid-rail capacitor is one plate, not {count} units")));
    }

    // Place the logic rows, leaving room at the left for the supplies' landings
    let rows = buffer_rows(design)?.build(tech)?;
    let labels: Vec<(String, Rect)> = rows.pins.iter().filter(|pin| pin.layer == M4).map(|pin| (pin.name.clone(), pin.rect)).collect();
    let rows_rect = plan.place(Piece::new("rows", rows, labels, M4), Point::new(EDGE, 0))?;
    let rail = |plan: &Floorplan, net: &str| plan.pin("rows", net);
    let (vss_rail, vdd_rail) = (rail(&plan, "vss")?, rail(&plan, "vdd")?);

    // Lay the divider on its side over the rows, its mid ends to the right
    let (width, length, units) = design.divider;
    let mut y = rows_rect.y1 + DIVIDER_GAP;
    for (name, a, b) in [("rdu", "vdd", "mid"), ("rdl", "vss", "mid")] {
        let (cell, ports) = ResTiler::new(name, a, b).unit(width, length).units(units, Joining::Series).build(tech)?;
        let mut pins = vec![(a.to_string(), ports.a), (b.to_string(), ports.b)];
        pins.extend(ports.rail.map(|rail| ("vss".to_string(), rail)));
        let piece = Piece::new(name, cell, pins, M2);
        let (a_pin, b_pin) = (piece.pin_at(a, M2, Point::new(0, 0))?, piece.pin_at(b, M2, Point::new(0, 0))?);
        let turn = if a_pin.y0 < b_pin.y0 { Orientation::R270 } else { Orientation::R90 };
        let rect = plan.place(piece.turned(turn), Point::new(vss_rail.rect.x0 + DIVIDER_INSET, y))?;
        y = rect.y1 + DIVIDER_GAP;
    }

    // Lay the mid-rail capacitor over both, its bottom plate's via strip over the rails' left ends
    let (cell, ports) = CapTiler::new("dec").side(side).bank("d", "mid", "vss").order("A").dummies(false).build_plates(tech)?;
    let strip_x = ports.bottom.x0 - cell.bbox().map_or(0, |b| b.x0);
    let pins = vec![("vss".to_string(), M5, ports.bottom), ("mid".to_string(), Layer::TopMetal1, ports.top)];
    let decap = Piece { name: "dec".to_string(), cell, pins, orientation: Orientation::R0 };
    let plate_y = -tech.rules().m5_over_mim;
    plan.place_over(decap, Point::new(snap(vss_rail.rect.x0 + DIVIDER_INSET + STRIP_INSET - strip_x), plate_y))?;
    let strip = plan.pin_on("dec", "vss", M5)?;
    let tab = plan.pin_on("dec", "mid", Layer::TopMetal1)?;

    // Tie the plate, the divider's rings and its vss end to the vss rail through the strip
    plan.vias("vss", intersection(&strip.rect, &vss_rail.rect), M4, M5)?;
    for name in ["rdu", "rdl"] {
        let landing = plan.pins(name, "vss")?.into_iter().filter(|pin| pin.layer == M2).max_by_key(|pin| pin.rect.height());
        let landing = landing.ok_or_else(|| Error::Invalid(format!("pg_buffer: {name} has no ring landing")))?;
        plan.vias("vss", intersection(&strip.rect, &landing.rect), M2, M5)?;
    }
    let end = widest(&plan, "rdl", "vss")?;
    plan.vias("vss", intersection(&strip.rect, &end.rect), M2, M5)?;

    // Feed the divider's top from the vdd rail below it
    let feed = widest(&plan, "rdu", "vdd")?;
    let mut fed = false;
    for x in (0..).map(|i| snap(feed.rect.x1 - STRAP / 2 - i * 100)).take_while(|&x| x - STRAP / 2 >= feed.rect.x0.max(vdd_rail.rect.x0)) {
        if plan.try_run("vdd", M3, STRAP, Along::X(x), &[feed.clone(), vdd_rail.clone()])?.is_some() {
            fed = true;
            break;
        }
    }
    if !fed {
        return Err(Error::Invalid(format!("pg_buffer: no room to feed the divider from vdd ({})", plan.refused.clone().unwrap_or_default())));
    }

    // Take each net off its track on a Metal4 wire over a row, where nothing else runs on Metal4:
    // mid over the PMOS row to a column under the plate's tab, bo on its own track or over the
    // PMOS row to the filter's side, monb over the NMOS row to the ring's side and the enables
    // over the NMOS row to the filter's side
    let (left, right) = (plan.extent().x0, plan.extent().x1);
    let column_x = snap(tab.rect.centre().x);
    let nmos_row = |index: i64| vss_rail.rect.y1 + INPUT_FIRST + index * INPUT_PITCH;
    let pmos_row = |index: i64| vdd_rail.rect.y0 - INPUT_FIRST - index * INPUT_PITCH;
    let mid = escape(&mut plan, "mid", &[pmos_row(0), pmos_row(1)], column_x + STRAP / 2)?;
    let bo_track = plan.pin("rows", "bo")?;
    let bo = escape(&mut plan, "bo", &[bo_track.rect.centre().y, pmos_row(2), pmos_row(3)], right)?;
    plan.port("bo", M4, Rect::new(right - EDGE_PIN, bo.rect.y0, right, bo.rect.y1))?;
    for (index, (net, end)) in [("monb", left), ("start", right), ("cal", right)].into_iter().enumerate() {
        let wire = escape(&mut plan, net, &[nmos_row(index as i64)], end)?;
        let edge = if end == left { left } else { right - EDGE_PIN };
        plan.port(net, M4, Rect::new(edge, wire.rect.y0, edge + EDGE_PIN, wire.rect.y1))?;
    }

    // Stack down from the plate's tab over its whole landing square, which holds the TopVia1
    // inside its TopMetal1 enclosure, then run mid up the column from its wire through both
    // divider ends onto the stack's Metal5
    plan.vias("mid", tab.rect, M5, Layer::TopMetal1)?;
    let mut ends = vec![mid.clone(), plan.drawn_pin("mid", M5, tab.rect)];
    for name in ["rdu", "rdl"] {
        let pin = widest(&plan, name, "mid")?;
        let bar = Rect::new(pin.rect.x1 - STRAP, pin.rect.y0, column_x + STRAP / 2, pin.rect.y1);
        plan.rect("mid", M2, bar)?;
        ends.push(plan.drawn_pin("mid", M2, bar));
    }
    plan.run("mid", M3, STRAP, Along::X(column_x), &ends)?;
    plan.port("mid", M4, mid.rect)?;

    // Reach both rails at the left edge, clear of the plate, for the supply landings above
    for rail in [&vss_rail, &vdd_rail] {
        let reach = Rect::new(left, rail.rect.y0, rail.rect.x0 + STRAP, rail.rect.y1);
        plan.rect(&rail.net, M4, reach)?;
        plan.port(&rail.net, M4, Rect::new(left, reach.y0, left + EDGE_PIN, reach.y1))?;
    }

    let mut cell = plan.build()?;
    order_ports(&mut cell, &BUFFER_PORTS)?;
    for (net, direction) in [("monb", Input), ("start", Input), ("cal", Input), ("bo", Output)] {
        cell.set_direction(net, direction)?;
    }
    Ok(cell)
}

/// A Metal4 wire from a net's track in the rows to `end`, at the first of `heights` where it
/// finds room, joined to the track by a Metal3 strap at the free place nearest `end`, or running
/// on from the track where the height is the track's own. Returns the wire.
fn escape(plan: &mut Floorplan, net: &str, heights: &[i64], end: i64) -> Result<PartPin> {
    let grid = plan.grid();
    let track = plan.pin("rows", net)?;
    let (low, high) = (track.rect.x0 + STRAP / 2 + 50, track.rect.x1 - STRAP / 2 - 50);
    let mut places: Vec<i64> = (0..).map(|i| (low + i * 100).div_euclid(grid) * grid).take_while(|&x| x <= high).collect();
    places.sort_by_key(|&x| (x - end).abs());
    let mut reason = String::from("the track is too short for a strap");
    for &y in heights {
        let own = y == track.rect.centre().y;
        for &x in &places {
            let mark = plan.mark();
            let (y0, y1) = if own { (track.rect.y0, track.rect.y1) } else { (y - STRAP / 2, y + STRAP / 2) };
            let wire = Rect::new(end.min(x - STRAP / 2), y0, end.max(x + STRAP / 2), y1);
            let wire_pin = plan.drawn_pin(net, M4, wire);
            let drawn = plan.rect(net, M4, wire).is_ok() && (own || plan.run(net, M3, STRAP, Along::X(x), &[wire_pin.clone(), track.clone()]).is_ok());
            let clash = if drawn { plan.clash_since(mark) } else { Some("a strap could not be drawn".to_string()) };
            match clash {
                None => return Ok(wire_pin),
                Some(why) => reason = why,
            }
            plan.rollback(mark);
            if own {
                break;
            }
        }
    }
    Err(Error::Invalid(format!("pg_buffer: no free way from the {net} track to {end} ({reason})")))
}

/// The widest pin of `net` on a part, such as a resistor's landing rather than its end cap.
fn widest(plan: &Floorplan, part: &str, net: &str) -> Result<PartPin> {
    let pins = plan.pins(part, net)?;
    pins.into_iter().max_by_key(|pin| pin.rect.width()).ok_or_else(|| Error::Invalid(format!("pg_buffer: {part} has no pin {net}")))
}

fn intersection(a: &Rect, b: &Rect) -> Rect {
    Rect::new(a.x0.max(b.x0), a.y0.max(b.y0), a.x1.min(b.x1), a.y1.min(b.y1))
}

/// The whole generator as instances of its blocks, for a hierarchical netlist.
#[cfg(test)]
mod tests {
    use super::*;
    use std::rc::Rc;
    use enamel_grid::tech::by_name;
    use enamel_grid::write::spice;

    fn netlist(cell: Cell) -> String {
        let tech = by_name("ihp-sg13g2").unwrap();
        let text = spice::flat(&Rc::new(cell), tech.as_ref(), "test").unwrap();
        println!("{text}");
        text
    }

    fn lines_with<'a>(text: &'a str, model: &str) -> Vec<&'a str> {
        text.lines().filter(|line| line.starts_with('x') && !line.starts_with("xdum") && line.contains(model)).collect()
    }

    #[test]
    fn buffer_drives_bo_only_while_enabled_and_returns_it_to_mid() {
        let tech = by_name("ihp-sg13g2").unwrap();
        let cell = pg_buffer(tech.as_ref(), &BufferDesign::default()).unwrap();
        assert_eq!(cell.ports, BUFFER_PORTS);
        let text = netlist(cell);
        assert!(text.contains(".subckt pg_buffer monb start cal bo mid vdd vss\n"));

        // The stacks: input device on bo, enable device on the rail
        for line in [
            "xrows_outn_in bo rows_b2 rows_sn vss ",
            "xrows_outn_en rows_sn rows_en vss vss ",
            "xrows_outp_in bo rows_b2 rows_sp vdd ",
            "xrows_outp_en rows_sp rows_enb vdd vdd ",
        ] {
            assert!(text.contains(line), "missing {line}");
        }

        // One inverter from monb to the last stage
        assert!(text.contains("xrows_i2n_n rows_b2 monb vss vss sg13_lv_nmos w=4u l=0.13u ng=4"));
        assert!(text.contains("xrows_i2p_p rows_b2 monb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4"));
        assert!(!text.contains(" mon "), "the first stage is drawn in pg_ring");

        // Every dummy sits on a rail, or on mid at the return switch and calb at the cal inverter
        let dummies: Vec<&str> = text.lines().filter(|line| line.starts_with("xdum")).collect();
        assert!(!dummies.is_empty());
        for line in dummies {
            let nets: Vec<&str> = line.split_whitespace().skip(1).take(3).collect();
            let own = if line.contains("_ret") { "mid" } else { "rows_calb" };
            assert!(nets.iter().all(|net| ["vdd", "vss", own].contains(net)), "dummy off its rail: {line}");
        }

        // The switch conducts while the stage is off: NMOS on enb, PMOS on en
        assert!(text.contains("xrows_retn_n bo rows_enb mid vss "));
        assert!(text.contains("xrows_retp_p bo rows_en mid vdd "));

        // enb is the NAND of start and the inverted cal, and en inverts enb
        assert!(text.contains("xrows_caln_n rows_calb cal vss vss "));
        assert!(text.contains("xrows_calp_p rows_calb cal vdd vdd "));
        assert!(text.contains("xrows_nandn_s rows_enb start rows_ens vss "));
        assert!(text.contains("xrows_nandn_c rows_ens rows_calb vss vss "));
        assert!(text.contains("xrows_nandp_s rows_enb start vdd vdd "));
        assert!(text.contains("xrows_calp_c rows_enb rows_calb vdd vdd "));
        assert!(text.contains("xrows_enn_n rows_en rows_enb vss vss "));
        assert!(text.contains("xrows_enp_p rows_en rows_enb vdd vdd "));

        // The divider and the one decoupling plate hang on mid
        assert!(text.contains("xrdu_r_rdu_0 vdd mid vss rppd w=0.5u l=23u"));
        assert!(text.contains("xrdl_r_rdl_0 vss mid vss rppd w=0.5u l=23u"));
        assert_eq!(lines_with(&text, "cap_cmim"), ["xdec_c_d_0 mid vss cap_cmim w=36u l=36u"]);
    }

    #[test]
    fn buffer_stacks_keep_their_ends_on_the_rail() {
        assert_eq!(stack_order(2).unwrap(), "BAAB");
        assert_eq!(stack_order(4).unwrap(), "BAABBAAB");
        for count in [0, 3] {
            assert!(stack_order(count).is_err(), "{count} fingers");
        }
    }

    #[test]
    fn buffer_reports_its_area_and_labels_its_ports_on_the_edges() {
        let tech = by_name("ihp-sg13g2").unwrap();
        let cell = pg_buffer(tech.as_ref(), &BufferDesign::default()).unwrap();
        let bbox = cell.bbox().unwrap();
        let area = bbox.area() as f64 / 1e6;
        println!("pg_buffer is {bbox}, {area:.1} um2");
        assert!(area < 1700.0, "{area:.1} um2");

        // monb and the supplies at the ring's side, bo and the enables at the filter's side
        for pin in &cell.pins {
            let left = pin.rect.x0 == bbox.x0;
            let right = pin.rect.x1 == bbox.x1;
            match pin.name.as_str() {
                "bo" | "start" | "cal" => assert!(right, "{} at {}", pin.name, pin.rect),
                "mid" => {}
                _ => assert!(left, "{} at {}", pin.name, pin.rect),
            }
        }
    }

    #[test]
    fn buffer_with_unequal_pull_up_widths_or_split_decoupling_is_refused() {
        let tech = by_name("ihp-sg13g2").unwrap();
        let design = BufferDesign { cal: (fingers(2000, 1), (fingers(500, 1), fingers(1000, 1))), ..BufferDesign::default() };
        assert!(pg_buffer(tech.as_ref(), &design).is_err());
        let design = BufferDesign { decap: (26_000, 2), ..BufferDesign::default() };
        assert!(pg_buffer(tech.as_ref(), &design).is_err());
        let design = BufferDesign { last: (fingers(2000, 3), fingers(4000, 4)), ..BufferDesign::default() };
        assert!(pg_buffer(tech.as_ref(), &design).is_err());
    }

    #[test]
    fn buffer_without_decoupling_is_refused() {
        let tech = by_name("ihp-sg13g2").unwrap();
        let design = BufferDesign { decap: (26_000, 0), ..BufferDesign::default() };
        assert!(pg_buffer(tech.as_ref(), &design).is_err());
    }
}
