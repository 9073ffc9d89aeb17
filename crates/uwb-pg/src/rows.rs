//! Logic rows of the pulse generator

pub use enamel_grid::primitives::rows::*;
