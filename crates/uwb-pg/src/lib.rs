//! IR-UWB pulse generator

pub mod glitch;
pub mod ring;
pub mod rows;
