//! IR-UWB pulse generator

pub mod ring;
