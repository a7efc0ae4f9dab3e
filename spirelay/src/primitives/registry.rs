//! Primitive descriptions read from TOML.

use crate::primitives::Primitive;
use crate::primitives::guard_ring::RingCell;
use crate::primitives::hbt_pair::HbtPair;
use crate::primitives::mim_bypass::MimBypass;
use crate::primitives::pcell::Request;
use crate::primitives::rppd_bias::RppdBias;
use crate::primitives::tail_mirror::TailMirror;
use crate::primitives::tfmsl::Tfmsl;
use crate::primitives::varactor_array::VaractorArray;
use crate::primitives::varactor_pair::VaractorPair;
use crate::primitives::pmos_mirror::PmosMirror;
use serde::Deserialize;
use std::collections::BTreeSet;
use std::path::Path;

#[derive(Debug, Clone, PartialEq, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Primitives {
    #[serde(default)]
    pub tfmsl: Vec<Tfmsl>,
    #[serde(default)]
    pub guard_ring: Vec<RingCell>,
    #[serde(default)]
    pub tail_mirror: Vec<TailMirror>,
    #[serde(default)]
    pub pmos_mirror: Vec<PmosMirror>,
    #[serde(default)]
    pub varactor_array: Vec<VaractorArray>,
    #[serde(default)]
    pub varactor_pair: Vec<VaractorPair>,
    #[serde(default)]
    pub hbt_pair: Vec<HbtPair>,
    #[serde(default)]
    pub mim_bypass: Vec<MimBypass>,
    #[serde(default)]
    pub rppd_bias: Vec<RppdBias>,
}

impl Primitives {
    pub fn parse(text: &str, origin: &str) -> Result<Primitives, String> {
        let primitives: Primitives = toml::from_str(text).map_err(|error| format!("{origin}: {error}"))?;
        if primitives.tfmsl.is_empty() && primitives.cells().is_empty() {
            return Err(format!("{origin}: no cell is described"));
        }
        let mut errors = Vec::new();
        let mut names = BTreeSet::new();
        let checks = primitives.tfmsl.iter().map(|line| (line.name.as_str(), line.validate()));
        let others = primitives.cells().into_iter().map(|cell| (cell.name(), cell.validate()));
        for (name, verdict) in checks.chain(others) {
            if let Err(error) = verdict {
                errors.push(error);
            }
            if !names.insert(name.to_lowercase()) {
                errors.push(format!("{name}: the name is used twice"));
            }
        }
        if errors.is_empty() {
            Ok(primitives)
        } else {
            Err(format!("{origin}: {}", errors.join("\n  ")))
        }
    }

    pub fn read(path: &Path) -> Result<Primitives, String> {
        let text = std::fs::read_to_string(path).map_err(|error| format!("{}: {error}", path.display()))?;
        Primitives::parse(&text, &path.display().to_string())
    }

    /// Every described cell that is not a line.
    pub fn cells(&self) -> Vec<&dyn Primitive> {
        let mut cells: Vec<&dyn Primitive> = Vec::new();
        cells.extend(self.guard_ring.iter().map(|cell| cell as &dyn Primitive));
        cells.extend(self.tail_mirror.iter().map(|cell| cell as &dyn Primitive));
        cells.extend(self.pmos_mirror.iter().map(|cell| cell as &dyn Primitive));
        cells.extend(self.varactor_array.iter().map(|cell| cell as &dyn Primitive));
        cells.extend(self.varactor_pair.iter().map(|cell| cell as &dyn Primitive));
        cells.extend(self.hbt_pair.iter().map(|cell| cell as &dyn Primitive));
        cells.extend(self.mim_bypass.iter().map(|cell| cell as &dyn Primitive));
        cells.extend(self.rppd_bias.iter().map(|cell| cell as &dyn Primitive));
        cells
    }

    pub fn devices(&self) -> Vec<Request> {
        self.cells().iter().flat_map(|cell| cell.devices()).collect()
    }

    pub fn find(&self, name: &str) -> Result<&Tfmsl, String> {
        self.tfmsl.iter().find(|line| line.name == name).ok_or_else(|| format!("no cell named {name}"))
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    const GOOD: &str = r#"
[[tfmsl]]
name = "loop_a"
shape = "loop"
width_um = 5.0
outer_width_um = 60.0
outer_depth_um = 60.0
gap_um = 5.0
lead_um = 20.0
plane_margin_um = 40.0
design_frequency_ghz = 38.0
"#;

    #[test]
    fn good_description_reads() {
        assert_eq!(Primitives::parse(GOOD, "good").unwrap().tfmsl.len(), 1);
    }

    #[test]
    fn unknown_key_is_refused() {
        let text = GOOD.replace("gap_um = 5.0", "gap_um = 5.0\nspacing_um = 3.0");
        assert!(Primitives::parse(&text, "unknown").unwrap_err().contains("spacing_um"));
    }

    #[test]
    fn missing_field_is_refused() {
        let text = GOOD.replace("lead_um = 20.0\n", "");
        assert!(Primitives::parse(&text, "missing").unwrap_err().contains("lead_um"));
    }

    #[test]
    fn text_where_a_number_belongs_is_refused() {
        let text = GOOD.replace("width_um = 5.0", "width_um = \"five\"");
        assert!(Primitives::parse(&text, "text").is_err());
    }

    #[test]
    fn nan_is_refused() {
        let text = GOOD.replace("width_um = 5.0", "width_um = nan");
        assert!(Primitives::parse(&text, "nan").unwrap_err().contains("positive"));
    }

    #[test]
    fn repeated_name_is_refused() {
        let text = format!("{GOOD}{GOOD}");
        assert!(Primitives::parse(&text, "twice").unwrap_err().contains("used twice"));
    }

    #[test]
    fn every_fault_is_reported_at_once() {
        let bad = GOOD.replace("width_um = 5.0", "width_um = 1.0").replace("gap_um = 5.0", "gap_um = 1.0");
        let error = Primitives::parse(&format!("{bad}{}", GOOD.replace("loop_a", "loop_b").replace("outer_depth_um = 60.0", "outer_depth_um = 90.0")), "all").unwrap_err();
        assert!(error.contains("TM2.a") && error.contains("not square"), "{error}");
    }

    #[test]
    fn empty_file_is_refused() {
        assert!(Primitives::parse("", "empty").unwrap_err().contains("no cell"));
    }
}
