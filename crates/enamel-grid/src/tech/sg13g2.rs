//! IHP SG13G2

use crate::cell::{Layer, Purpose};
use crate::error::{Error, Result};
use crate::tech::{DeviceLimits, MosKind, Rules, Tech};

pub struct Sg13g2 {
    rules: Rules,
}

impl Default for Sg13g2 {
    fn default() -> Self {
        Self { rules: RULES }
    }
}

// Rule names are those of the SG13G2 layout rules document.
const RULES: Rules = Rules {
    activ_space: 210,            // Act.b
    gate_endcap: 180,            // Gat.c
    poly_space: 180,             // Gat.b
    poly_to_activ: 70,           // Gat.d
    cont_size: 160,              // Cnt.a
    cont_space: 180,             // Cnt.b
    cont_in_activ: 70,           // Cnt.c
    cont_in_poly: 70,            // Cnt.d
    poly_cont_to_activ: 140,     // Cnt.e
    cont_to_gate: 110,           // Cnt.f
    m1_width: 160,               // M1.a
    m1_space: 180,               // M1.b
    m1_wide_width: 300,          // M1.e, width above which it applies
    m1_space_wide: 220,          // M1.e
    m1_endcap: 50,               // M1.c1
    via1_size: 190,              // V1.a
    via1_space: 220,             // V1.b
    via1_in_m1: 10,              // V1.c
    via1_endcap: 50,             // V1.c1, M2.c1
    m1_min_area: 90_000,         // M1.d
    m2_width: 200,               // M2.a
    metal_min_area: 144_000,     // M2.d, M3.d, M4.d, M5.d
    m2_space: 210,               // M2.b
    psd_over_pactiv: 30,         // pSD.c1
    psd_to_nactiv: 180,          // pSD.d
    psd_to_nactiv_in_nwell: 30,  // pSD.d1
    nwell_over_tie: 240,         // NW.e
    nwell_space: 620,            // NW.b
    nwell_to_ptie: 240,          // NW.f
    ext_to_psd: 310,             // EXT.c
    salblock_over_poly: 200,     // Sal.c
    salblock_to_cont: 200,       // Rppd.c
    rppd_psd_over: 180,          // Rppd.b
    rppd_ext_over: 180,          // Rppd.d
    tie_m1_inset: 20,
    latchup_tie_distance: 20_000, // LU.b
    metal_width: 200,            // M3.a, M4.a, M5.a
    metal_space: 210,            // M3.b, M4.b, M5.b
    metal_wide_width: 390,       // M2.e to M5.e, width above which they apply
    metal_space_wide: 240,       // M3.e, M4.e, M5.e
    metal_space_huge: 600,       // M3.f, M4.f, M5.f
    metal_huge_width: 10_000,    // M2.f to M5.f, width above which they apply
    wide_run: 1000,              // M1.e, M2.e to M5.e, parallel run
    huge_run: 10_000,            // M1.f, M2.f to M5.f, parallel run
    vian_size: 190,              // V2.a, V3.a, V4.a
    vian_space: 220,             // V2.b, V3.b, V4.b
    vian_endcap: 50,             // V2.c1, V3.c1, V4.c1, M3.c1, M4.c1, M5.c1
    vian_in_metal: 5,            // V2.c, V3.c, V4.c
    via_array_space: 290,        // V1.b1, V2.b1, V3.b1, V4.b1
    topvia1_size: 420,           // TV1.a
    m5_over_topvia1: 100,        // TV1.c
    tm1_over_topvia1: 420,       // TV1.d
    tm1_width: 1640,             // TM1.a
    tm1_space: 1640,             // TM1.b
    topvia2_size: 900,           // TV2.a
    topvia2_space: 1060,         // TV2.b
    tm1_over_topvia2: 500,       // TV2.c
    tm2_over_topvia2: 500,       // TV2.d
    tm2_width: 2000,             // TM2.a
    tm2_space: 2000,             // TM2.b
    tm2_wide_width: 5000,        // TM2.bR, width above which it applies
    tm2_wide_run: 50_000,        // TM2.bR, parallel run
    tm2_space_wide: 5000,        // TM2.bR
    mim_space: 600,              // MIM.b
    m5_over_mim: 600,            // MIM.c
    mim_over_topvia1: 360,       // MIM.d
    tm1_to_mim: 600,             // MIM.e
    mim_min_area: 1_300_000,     // MIM.f
    mim_max_area: 5_625_000_000, // MIM.g
    // Space of the kit's cap_cmim cuts, which Magic's GDS input merges into one top plate contact
    vmim_space: 840,
    // MIM.i of earlier revisions, still in the kit's Magic rules
    mim_to_via4: 810,
};

const NMOS: DeviceLimits =
    DeviceLimits { model: "sg13_lv_nmos", w_min: 150, w_max: 10_000_000, l_min: 130, l_max: 10_000_000, fingers_max: 1000 };
const PMOS: DeviceLimits =
    DeviceLimits { model: "sg13_lv_pmos", w_min: 150, w_max: 10_000_000, l_min: 130, l_max: 10_000_000, fingers_max: 1000 };
const RPPD: DeviceLimits =
    DeviceLimits { model: "rppd", w_min: 400, w_max: 1_000_000, l_min: 400, l_max: 1_000_000, fingers_max: 1 };
const CMIM: DeviceLimits =
    DeviceLimits { model: "cap_cmim", w_min: 1140, w_max: 1_000_000, l_min: 1140, l_max: 1_000_000, fingers_max: 1 };

impl Tech for Sg13g2 {
    fn name(&self) -> &'static str {
        "ihp-sg13g2"
    }

    fn grid(&self) -> i64 {
        5
    }

    fn gds(&self, layer: Layer, purpose: Purpose) -> Option<(i16, i16)> {
        let number = match layer {
            Layer::Activ => 1,
            Layer::GatPoly => 5,
            Layer::Cont => 6,
            Layer::NSD => 7,
            Layer::Metal(1) => 8,
            Layer::Metal(2) => 10,
            Layer::PSD => 14,
            Layer::Via(1) => 19,
            Layer::SalBlock => 28,
            Layer::Via(2) => 29,
            Layer::Metal(3) => 30,
            Layer::NWell => 31,
            Layer::Mim => 36,
            Layer::Via(3) => 49,
            Layer::Metal(4) => 50,
            Layer::Via(4) => 66,
            Layer::Metal(5) => 67,
            Layer::ExtBlock => 111,
            Layer::TopVia1 => 125,
            Layer::TopMetal1 => 126,
            Layer::PolyRes => 128,
            Layer::TopVia2 => 133,
            Layer::TopMetal2 => 134,
            Layer::Vmim => 129,
            Layer::Metal(_) | Layer::Via(_) => return None,
        };
        match purpose {
            Purpose::Drawing => Some((number, 0)),
            Purpose::Pin if layer.is_metal() => Some((number, 2)),
            Purpose::Text if layer.is_metal() => Some((number, 25)),
            _ => None,
        }
    }

    fn lef_name(&self, layer: Layer) -> Option<&'static str> {
        match layer {
            Layer::Metal(1) => Some("Metal1"),
            Layer::Metal(2) => Some("Metal2"),
            Layer::Metal(3) => Some("Metal3"),
            Layer::Metal(4) => Some("Metal4"),
            Layer::Metal(5) => Some("Metal5"),
            Layer::TopMetal1 => Some("TopMetal1"),
            Layer::TopMetal2 => Some("TopMetal2"),
            _ => None,
        }
    }

    fn mos(&self, kind: MosKind) -> DeviceLimits {
        match kind {
            MosKind::N => NMOS,
            MosKind::P => PMOS,
        }
    }

    fn device(&self, model: &str) -> Result<DeviceLimits> {
        [NMOS, PMOS, RPPD, CMIM]
            .into_iter()
            .find(|d| d.model == model)
            .ok_or_else(|| Error::UnknownDevice(model.to_string()))
    }

    fn rules(&self) -> &Rules {
        &self.rules
    }
}
