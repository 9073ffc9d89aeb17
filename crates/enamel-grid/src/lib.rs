//! Analog layout primitives with GDS, SPICE and LEF views

pub mod cell;
pub mod error;
pub mod geom;
pub mod primitives;
pub mod tech;
pub mod write;

pub use cell::{Cell, Device, Instance, Layer, Param, Pin, Purpose, Shape};
pub use error::{Error, Result};
pub use geom::{Orientation, Point, Rect, Transform};
