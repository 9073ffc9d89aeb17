//! Layout primitives

pub mod cap;
pub mod guard;
pub mod mos;
pub mod res;
pub mod stack;
