//! RF layout primitives for IHP SG13G2.

pub mod bench;
pub mod primitives;
pub mod technology;
pub mod vco;
pub mod views;
