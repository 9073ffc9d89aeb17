//! IHP SG13G2

use crate::cell::{Layer, Purpose};
use crate::error::{Error, Result};
use crate::tech::{DeviceLimits, MosKind, Rules, Tech};

pub struct Sg13g2 {
    rules: Rules,
}

impl Default for Sg13g2 {
    fn default() -> Self {
        Self { rules: Rules {} }
    }
}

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
