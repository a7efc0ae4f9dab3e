//! Capacitance that Magic extracts from a cell, against the capacitance that the line model holds.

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

/// The model must hold at least what Magic finds outside the NoRCX marker.
pub fn holds(model: f64, magic: f64) -> bool {
    model >= magic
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

    #[test]
    fn model_must_reach_magic() {
        assert!(holds(12.0e-15, 11.999e-15));
        assert!(!holds(11.999e-15, 12.0e-15));
    }
}
