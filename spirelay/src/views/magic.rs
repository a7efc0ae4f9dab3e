//! Capacitance that Magic extracts from a cell, against the capacitance that the line model holds.
//!
//! Magic ignores the IND and NoRCX markers and counts the whole line's TopMetal2-to-Metal1 plate capacitance.

use crate::technology::line::{Stack, PERMITTIVITY_OF_VACUUM};

pub const PLATE_LIMIT_PCT: f64 = 2.0;

/// Sum of the capacitors in a netlist that Magic's ext2spice wrote; a capacitor line that can't be read is an error.
pub fn capacitance(text: &str, origin: &str) -> Result<f64, String> {
    let mut total = 0.0;
    let mut found = 0;
    for line in text.lines() {
        let words: Vec<&str> = line.split_whitespace().collect();
        if !words.first().is_some_and(|word| word.starts_with(['C', 'c'])) {
            continue;
        }
        let value = words.get(3).ok_or_else(|| format!("{origin}: capacitor line '{line}' has no value"))?;
        total += farads(value).ok_or_else(|| format!("{origin}: capacitor value '{value}' can't be read"))?;
        found += 1;
    }
    if found == 0 {
        return Err(format!("{origin}: Magic wrote no capacitor"));
    }
    Ok(total)
}

fn farads(text: &str) -> Option<f64> {
    let lower = text.to_lowercase();
    let (number, scale) = [("f", 1e-15), ("p", 1e-12), ("n", 1e-9), ("u", 1e-6)]
        .iter()
        .find_map(|(suffix, scale)| lower.strip_suffix(suffix).map(|number| (number.to_string(), *scale)))
        .unwrap_or((lower.clone(), 1.0));
    number.parse::<f64>().ok().filter(|value| value.is_finite() && *value >= 0.0).map(|value| value * scale)
}

/// The model must hold at least what Magic finds.
pub fn holds(model: f64, magic: f64) -> bool {
    model >= magic
}

/// Parallel-plate capacitance of a strip area (m2) over the plane, through the oxide.
pub fn plate_capacitance(area: f64, stack: &Stack) -> f64 {
    PERMITTIVITY_OF_VACUUM * stack.permittivity * area / stack.height
}

pub fn within(found: f64, expected: f64, limit_pct: f64) -> Result<bool, String> {
    if !(found.is_finite() && expected.is_finite() && expected > 0.0) {
        return Err(format!("cannot compare {found:e} F with {expected:e} F"));
    }
    Ok(((found / expected - 1.0) * 100.0).abs() <= limit_pct)
}

/// The share of Magic's whole count that the wiring without the lines holds; signoff's pex asks at least half.
pub const PEX_SHARE: f64 = 0.5;

pub fn wiring_share(whole: f64, without_lines: f64) -> Result<f64, String> {
    if !(whole.is_finite() && whole > 0.0 && without_lines.is_finite() && without_lines >= 0.0) {
        return Err(format!("capacitance sums {whole:e} F and {without_lines:e} F can't be compared"));
    }
    Ok(without_lines / whole)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn capacitors_are_summed_with_their_suffixes() {
        let text = "* SPICE3 file created from x.ext\n\nC0 B GND 12.1699f\nC1 A GND 0.5p\n";
        let total = capacitance(text, "test").unwrap();
        assert!((total - 512.1699e-15).abs() < 1e-20, "{total}");
    }

    #[test]
    fn no_capacitor_fails() {
        assert!(capacitance("* SPICE3 file created from x.ext\n", "test").is_err());
        assert!(capacitance("", "test").is_err());
    }

    #[test]
    fn garbled_capacitor_fails() {
        assert!(capacitance("C0 B GND twelve\n", "test").is_err());
        assert!(capacitance("C0 B GND\n", "test").is_err());
        assert!(capacitance("C0 B GND -1f\n", "test").is_err());
    }

    // 3275 um2 (655 um of 5 um strip) over 9.73 um at er 4.1: 8.8542e-12 * 4.1 * 3275e-12 / 9.73e-6 = 12.219 fF
    #[test]
    fn plate_matches_hand_calculation() {
        let plate = plate_capacitance(3275e-12, &Stack::sg13g2());
        assert!((plate / 12.219e-15 - 1.0).abs() < 0.001, "{plate:e}");
    }

    #[test]
    fn plate_limit_holds_both_ways() {
        assert!(within(1.0199, 1.0, PLATE_LIMIT_PCT).unwrap());
        assert!(!within(1.0201, 1.0, PLATE_LIMIT_PCT).unwrap());
        assert!(within(0.9801, 1.0, PLATE_LIMIT_PCT).unwrap());
        assert!(!within(0.9799, 1.0, PLATE_LIMIT_PCT).unwrap());
        assert!(within(f64::NAN, 1.0, PLATE_LIMIT_PCT).is_err());
        assert!(within(1.0, 0.0, PLATE_LIMIT_PCT).is_err());
    }

    #[test]
    fn wiring_share_against_half() {
        assert!(wiring_share(2.0e-12, 1.001e-12).unwrap() >= PEX_SHARE);
        assert!(wiring_share(2.0e-12, 0.999e-12).unwrap() < PEX_SHARE);
        assert!(wiring_share(0.0, 1.0e-12).is_err());
        assert!(wiring_share(1.0e-12, f64::NAN).is_err());
    }

    #[test]
    fn model_must_reach_magic() {
        assert!(holds(12.0e-15, 11.999e-15));
        assert!(!holds(11.999e-15, 12.0e-15));
    }
}
