//! Layout primitives
