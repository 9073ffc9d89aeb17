//! Guard rings

use crate::cell::{Cell, Layer};
use crate::geom::Rect;
use crate::tech::Tech;

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum RingKind {
    /// P+ Activ in the substrate, tied to ground.
    Substrate,
    /// N+ Activ in NWell, tied to the supply; the well covers the ring and all it holds.
    Well,
}

/// Width of the ring's Activ.
pub fn ring_width(tech: &dyn Tech) -> i64 {
    let rules = tech.rules();
    rules.cont_size + 2 * rules.cont_in_activ
}

/// Centres of contacts spread evenly over [low, high], on the grid.
pub fn contact_centres(tech: &dyn Tech, low: i64, high: i64) -> Vec<i64> {
    let rules = tech.rules();
    let grid = tech.grid();
    let pitch = rules.cont_size + rules.cont_space;
    let span = high - low;
    let count = ((span + rules.cont_space) / pitch).max(1);
    let used = count * rules.cont_size + (count - 1) * rules.cont_space;
    let start = low + (span - used) / 2 / grid * grid;
    (0..count).map(|i| start + rules.cont_size / 2 + i * pitch).collect()
}

pub fn contact(cell: &mut Cell, tech: &dyn Tech, x: i64, y: i64) {
    let size = tech.rules().cont_size;
    cell.rect(Layer::Cont, Rect::new(x - size / 2, y - size / 2, x + size / 2, y + size / 2));
}

/// Draw a closed tie ring whose Activ inner edge is `inner`, into `cell`,
/// with its Metal1 as a pin of `net`. Returns the Activ outer edge.
pub fn draw(cell: &mut Cell, tech: &dyn Tech, inner: Rect, kind: RingKind, net: &str) -> Rect {
    let rules = tech.rules();
    let width = ring_width(tech);
    let outer = inner.grow(width);
    let sides = [
        Rect::new(outer.x0, outer.y0, outer.x1, inner.y0),
        Rect::new(outer.x0, inner.y1, outer.x1, outer.y1),
        Rect::new(outer.x0, inner.y0, inner.x0, inner.y1),
        Rect::new(inner.x1, inner.y0, outer.x1, inner.y1),
    ];
    for side in sides {
        cell.rect(Layer::Activ, side);
    }

    // Contact the bottom and top rows, then the sides between them
    let half = width / 2;
    for y in [inner.y0 - half, inner.y1 + half] {
        for x in contact_centres(tech, outer.x0 + rules.cont_in_activ, outer.x1 - rules.cont_in_activ) {
            contact(cell, tech, x, y);
        }
    }
    for x in [inner.x0 - half, inner.x1 + half] {
        let low = inner.y0 + rules.cont_space - rules.cont_in_activ;
        let high = inner.y1 - rules.cont_space + rules.cont_in_activ;
        for y in contact_centres(tech, low, high) {
            contact(cell, tech, x, y);
        }
    }

    // Cover the ring with Metal1, inset from the Activ edges
    let inset = rules.tie_m1_inset;
    let metal = [
        Rect::new(outer.x0 + inset, outer.y0 + inset, outer.x1 - inset, inner.y0 - inset),
        Rect::new(outer.x0 + inset, inner.y1 + inset, outer.x1 - inset, outer.y1 - inset),
        Rect::new(outer.x0 + inset, inner.y0 - inset, inner.x0 - inset, inner.y1 + inset),
        Rect::new(inner.x1 + inset, inner.y0 - inset, outer.x1 - inset, inner.y1 + inset),
    ];
    for (index, side) in metal.into_iter().enumerate() {
        if index == 0 {
            cell.pin(net, Layer::Metal(1), side);
        } else {
            cell.rect(Layer::Metal(1), side);
        }
    }

    // Implant a substrate ring, or put a well ring and its contents in NWell
    match kind {
        RingKind::Substrate => {
            let grow = rules.psd_over_pactiv;
            for side in sides {
                cell.rect(Layer::PSD, side.grow(grow));
            }
        }
        RingKind::Well => cell.rect(Layer::NWell, outer.grow(rules.nwell_over_tie)),
    }
    outer
}

/// A guard ring as a cell of its own, around `inner`.
pub fn guard_ring(tech: &dyn Tech, name: &str, inner: Rect, kind: RingKind, net: &str) -> Cell {
    let mut cell = Cell::new(name);
    draw(&mut cell, tech, inner, kind, net);
    cell
}

/// Drop a Via1 on the ring's bottom side near its left end and land it on
/// Metal2, so that a column can reach the ring. Returns the landing.
pub fn rail_landing(cell: &mut Cell, tech: &dyn Tech, outer: Rect) -> Rect {
    let rules = tech.rules();
    let size = rules.via1_size;
    let y = outer.y0 + ring_width(tech) / 2;
    let x = outer.x0 + ring_width(tech);
    cell.rect(Layer::Via(1), Rect::new(x - size / 2, y - size / 2, x + size / 2, y + size / 2));
    let length = (rules.metal_min_area / rules.m2_width + 2 * tech.grid()).max(size + 2 * rules.via1_endcap);
    let landing = Rect::new(x - size / 2 - rules.via1_endcap, y - rules.m2_width / 2, x - size / 2 - rules.via1_endcap + length, y + rules.m2_width / 2);
    cell.rect(Layer::Metal(2), landing);
    landing
}
