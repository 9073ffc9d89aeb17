//! Technology description

pub mod sg13g2;

use crate::cell::{Layer, Purpose};
use crate::error::{Error, Result};

/// The two lightly doped transistor kinds the arrays draw.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash)]
pub enum MosKind {
    N,
    P,
}

/// Size limits of one kit device, in nanometres.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct DeviceLimits {
    pub model: &'static str,
    pub w_min: i64,
    pub w_max: i64,
    pub l_min: i64,
    pub l_max: i64,
    pub fingers_max: u32,
}

/// What the primitives need to know about a process. Every number of a kit
/// lives in its own module.
pub trait Tech {
    fn name(&self) -> &'static str;

    /// Manufacturing grid in nanometres.
    fn grid(&self) -> i64;

    /// GDS layer and datatype, or None where the kit has no such purpose.
    fn gds(&self, layer: Layer, purpose: Purpose) -> Option<(i16, i16)>;

    /// The layer's name in the kit's technology LEF, for routing layers only.
    fn lef_name(&self, layer: Layer) -> Option<&'static str>;

    fn mos(&self, kind: MosKind) -> DeviceLimits;

    /// The limits of a kit device given by its model name.
    fn device(&self, model: &str) -> Result<DeviceLimits>;

    fn rules(&self) -> &Rules;
}

/// Drawing rules in nanometres, each named in the technology module by the
/// kit's own rule name.
#[derive(Clone, Debug, Default, PartialEq)]
pub struct Rules {
    pub activ_space: i64,
    pub gate_endcap: i64,
    pub poly_space: i64,
    pub poly_to_activ: i64,
    pub cont_size: i64,
    pub cont_space: i64,
    pub cont_in_activ: i64,
    pub cont_in_poly: i64,
    pub poly_cont_to_activ: i64,
    pub cont_to_gate: i64,
    pub m1_width: i64,
    pub m1_space: i64,
    /// Width above which a Metal1 line needs the wide space.
    pub m1_wide_width: i64,
    /// Space of Metal1 lines wider than 0.3 um over a parallel run of 1 um.
    pub m1_space_wide: i64,
    pub m1_endcap: i64,
    pub via1_size: i64,
    pub via1_space: i64,
    pub via1_in_m1: i64,
    pub via1_endcap: i64,
    pub m1_min_area: i64,
    pub m2_width: i64,
    /// Smallest area of a piece of Metal2 to Metal5, in nm².
    pub metal_min_area: i64,
    pub m2_space: i64,
    pub psd_over_pactiv: i64,
    pub psd_to_nactiv: i64,
    pub psd_to_nactiv_in_nwell: i64,
    pub nwell_over_tie: i64,
    /// Space of two NWells of one net that are not merged.
    pub nwell_space: i64,
    pub nwell_to_ptie: i64,
    pub ext_to_psd: i64,
    pub salblock_over_poly: i64,
    pub salblock_to_cont: i64,
    pub rppd_psd_over: i64,
    pub rppd_ext_over: i64,
    pub tie_m1_inset: i64,
    /// Largest distance from N+ Activ in the substrate to a substrate tie.
    pub latchup_tie_distance: i64,
    pub metal_width: i64,
    pub metal_space: i64,
    /// Width above which a Metal2 to Metal5 line needs the wide space.
    pub metal_wide_width: i64,
    /// Space of Metal2 to Metal5 lines wider than 0.39 um over a parallel run of 1 um.
    pub metal_space_wide: i64,
    /// Space of Metal2 to Metal5 lines wider than 10 um over a parallel run of 10 um.
    pub metal_space_huge: i64,
    /// Width above which a Metal2 to Metal5 line needs the huge space.
    pub metal_huge_width: i64,
    /// Parallel run beyond which the wide spaces apply.
    pub wide_run: i64,
    /// Parallel run beyond which the huge space applies.
    pub huge_run: i64,
    pub vian_size: i64,
    pub vian_space: i64,
    pub vian_endcap: i64,
    /// Enclosure of Via2 to Via4 by their metals on the sides without an end cap.
    pub vian_in_metal: i64,
    /// Space of vias in an array of more than three rows and three columns.
    pub via_array_space: i64,
    pub topvia1_size: i64,
    pub m5_over_topvia1: i64,
    pub tm1_over_topvia1: i64,
    pub tm1_width: i64,
    pub tm1_space: i64,
    pub topvia2_size: i64,
    pub topvia2_space: i64,
    pub tm1_over_topvia2: i64,
    pub tm2_over_topvia2: i64,
    pub tm2_width: i64,
    pub tm2_space: i64,
    /// Width above which TM2.bR applies.
    pub tm2_wide_width: i64,
    /// Parallel run above which TM2.bR applies.
    pub tm2_wide_run: i64,
    pub tm2_space_wide: i64,
    pub mim_space: i64,
    pub m5_over_mim: i64,
    pub mim_over_topvia1: i64,
    pub tm1_to_mim: i64,
    /// Smallest and largest MIM area of one capacitor, in nm².
    pub mim_min_area: i64,
    pub mim_max_area: i64,
    /// Space of the Vmim cuts of a MIM top plate.
    pub vmim_space: i64,
    /// Space of a Via4 on the bottom plate to the MIM.
    pub mim_to_via4: i64,
}

/// The technology module of a kit, by the name the kit's folder has.
pub fn by_name(name: &str) -> Result<Box<dyn Tech>> {
    match name {
        "ihp-sg13g2" => Ok(Box::new(sg13g2::Sg13g2::default())),
        other => Err(Error::UnknownKit(other.to_string())),
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn unknown_kit_is_refused() {
        match by_name("nokit") {
            Err(Error::UnknownKit(name)) => assert_eq!(name, "nokit"),
            other => panic!("expected an unknown kit, got {:?}", other.map(|t| t.name())),
        }
    }

    #[test]
    fn known_kit_has_a_grid() {
        let tech = by_name("ihp-sg13g2").unwrap();
        assert_eq!(tech.grid(), 5);
    }
}
