//! Primitive descriptions read from TOML.

use crate::tfmsl::Tfmsl;
use serde::Deserialize;
use std::collections::BTreeSet;
use std::path::Path;

#[derive(Debug, Clone, PartialEq, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Primitives {
    #[serde(default)]
    pub tfmsl: Vec<Tfmsl>,
}

impl Primitives {
    pub fn parse(text: &str, origin: &str) -> Result<Primitives, String> {
        let primitives: Primitives = toml::from_str(text).map_err(|error| format!("{origin}: {error}"))?;
        if primitives.tfmsl.is_empty() {
            return Err(format!("{origin}: no [[tfmsl]] cell is described"));
        }
        let mut errors = Vec::new();
        let mut names = BTreeSet::new();
        for line in &primitives.tfmsl {
            if let Err(error) = line.validate() {
                errors.push(error);
            }
            if !names.insert(line.name.to_lowercase()) {
                errors.push(format!("{}: the name is used twice", line.name));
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
        assert!(Primitives::parse("", "empty").is_err());
    }
}
