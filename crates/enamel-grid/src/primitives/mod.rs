//! Layout primitives

pub mod cap;
pub mod floorplan;
pub mod guard;
pub mod mos;
pub mod res;
pub mod rows;
