pub mod guard_ring;
pub mod hbt_pair;
pub mod mim_bypass;
pub mod pcell;
pub mod pmos_mirror;
pub mod registry;
pub mod rppd_bias;
pub mod tail_mirror;
pub mod tfmsl;
pub mod varactor_array;
pub mod varactor_pair;

use crate::primitives::pcell::Request;
use crate::views::gds::Drawing;
use std::path::Path;

/// A primitive built from kit devices and drawn metal: what it needs from the PCells, its layout and its schematic.
pub trait Primitive {
    fn name(&self) -> &str;
    fn validate(&self) -> Result<(), String>;
    fn devices(&self) -> Vec<Request>;
    /// The layout, with the device cells that pcells/devices.py wrote into `devices`.
    fn draw(&self, devices: &Path) -> Result<Drawing, String>;
    fn schematic(&self, source: &str) -> String;
    /// Columns of the build table.
    fn describe(&self) -> Vec<(String, String)>;
}

/// Cell names go into GDS, SPICE and LEF alike.
pub fn check_name(name: &str) -> Result<(), String> {
    if name.is_empty() || !name.chars().all(|c| c.is_ascii_alphanumeric() || c == '_') || name.starts_with(|c: char| c.is_ascii_digit()) {
        return Err(format!("cell name '{name}' must be letters, digits and underscores, starting with a letter"));
    }
    Ok(())
}
