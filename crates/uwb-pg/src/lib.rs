//! IR-UWB pulse generator
