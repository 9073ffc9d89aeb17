//! IR-UWB pulse generator

pub mod filter;
pub mod glitch;
pub mod output;
pub mod ring;
pub mod rows;
pub mod top;
