pub mod assembly;
pub mod gds;
pub mod lef;
pub mod magic;
pub mod spice;
