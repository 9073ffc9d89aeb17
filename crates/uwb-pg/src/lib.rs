//! IR-UWB pulse generator

pub mod glitch;
pub mod output;
pub mod ring;
pub mod rows;
