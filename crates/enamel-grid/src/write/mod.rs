//! Views of a cell

pub mod gds;
pub mod lef;
pub mod spice;
