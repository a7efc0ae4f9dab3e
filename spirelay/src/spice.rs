//! SPICE text: instances, numbers and the inductor2 line model.

use crate::line::{self, Stack};

#[derive(Debug, Clone, PartialEq)]
pub struct Instance {
    pub name: String,
    pub nodes: Vec<String>,
    pub model: String,
    pub parameters: Vec<(String, f64)>,
}

impl Instance {
    pub fn line(&self) -> String {
        let mut words = vec![self.name.clone()];
        words.extend(self.nodes.iter().cloned());
        words.push(self.model.clone());
        words.extend(self.parameters.iter().map(|(key, value)| format!("{key}={}", si(*value))));
        words.join(" ")
    }
}

/// A number with an SPICE scale suffix, shortest exact form to 6 significant digits.
pub fn si(value: f64) -> String {
    if value == 0.0 {
        return "0".to_string();
    }
    let scales = [(1e9, "g"), (1e6, "meg"), (1e3, "k"), (1.0, ""), (1e-3, "m"), (1e-6, "u"), (1e-9, "n"), (1e-12, "p"), (1e-15, "f")];
    let magnitude = value.abs();
    let (scale, suffix) = scales.iter().find(|(scale, _)| magnitude >= *scale * 0.999_999_5).copied().unwrap_or((1e-15, "f"));
    let scaled = format!("{:.6}", value / scale);
    let trimmed = scaled.trim_end_matches('0').trim_end_matches('.');
    format!("{trimmed}{suffix}")
}

/// The `inductor2` subcircuit: a pi ladder of `stages` sections.
///
/// The per-unit-length values are ngspice parameter expressions of w, so one model serves every width.
/// Line length is the centre line between the marker edges, 4 d + 4 w - s for a square one-turn loop,
/// or len for a straight strip, plus the leads outside the marker (lead).
pub fn ladder_model(name: &str, stages: usize, frequency: f64, stack: &Stack) -> String {
    let mut text = String::new();
    let push = |text: &mut String, line: String| {
        text.push_str(&line);
        text.push('\n');
    };
    let strip_sheet = line::skin_sheet_resistance(frequency, stack.strip_conductivity, stack.thickness);
    let plane_sheet = line::skin_sheet_resistance(frequency, stack.plane_conductivity, stack.plane_thickness);
    push(&mut text, format!(".subckt {name} LA LB SUB w=5u s=5u d=100u nr_r=1 lead=0 len=0"));
    push(&mut text, format!(".param hox={:e} tstrip={:e} epsr={} rstrip={:.6e} rplane={:.6e}", stack.height, stack.thickness, stack.permittivity, strip_sheet, plane_sheet));
    push(&mut text, ".param weff={w + (w/hox > 0.15915494 ? tstrip/3.14159265*(1 + ln(2*hox/tstrip)) : tstrip/3.14159265*(1 + ln(4*3.14159265*w/tstrip)))}".to_string());
    push(&mut text, ".param uw={weff/hox}".to_string());
    push(&mut text, ".param fu={6 + (2*3.14159265 - 6)*exp(-pwr(30.666/uw, 0.7528))}".to_string());
    push(&mut text, format!(".param zair={{{:.8}*ln(fu/uw + sqrt(1 + 4/(uw*uw)))}}", line::FREE_SPACE_IMPEDANCE / (2.0 * std::f64::consts::PI)));
    push(&mut text, ".param aexp={1 + ln((pwr(uw, 4) + pwr(uw/52, 2))/(pwr(uw, 4) + 0.432))/49 + ln(1 + pwr(uw/18.1, 3))/18.7}".to_string());
    push(&mut text, ".param bexp={0.564*pwr((epsr - 0.9)/(epsr + 3), 0.053)}".to_string());
    push(&mut text, ".param epseff={(epsr + 1)/2 + (epsr - 1)/2*pwr(1 + 10/uw, -aexp*bexp)}".to_string());
    push(&mut text, ".param zline={zair/sqrt(epseff)}".to_string());
    push(&mut text, format!(".param lunit={{zline*sqrt(epseff)/{:.9e}}}", line::LIGHT_SPEED));
    push(&mut text, format!(".param cunit={{sqrt(epseff)/(zline*{:.9e})}}", line::LIGHT_SPEED));
    push(&mut text, ".param runit={rstrip/weff + rplane/(2*3.14159265*hox + w/2)}".to_string());
    push(&mut text, ".param linelen={len > 0 ? len + lead : 4*d + 4*w - s + lead}".to_string());
    // Sections match the line's phase at twice the design frequency, which keeps the quarter-wave pole of a
    // shorted line in place; plain L'l/N and C'l/N put a 10-section ladder 3.5 % off at that pole.
    push(&mut text, format!(".param theta={{2*3.14159265*{:.6e}*sqrt(epseff)/{:.9e}*linelen/{stages}}}", 2.0 * frequency, line::LIGHT_SPEED));
    push(&mut text, format!(".param lsection={{lunit*linelen/{stages}*sin(theta)/theta}} rsection={{runit*linelen/{stages}}} csection={{cunit*linelen/{stages}*tan(theta/2)/(theta/2)}}"));
    let node = |index: usize| match index {
        0 => "LA".to_string(),
        index if index == stages => "LB".to_string(),
        index => format!("n{index}"),
    };
    push(&mut text, format!("C0 LA SUB {{csection/2}}"));
    for section in 1..=stages {
        push(&mut text, format!("L{section} {} m{section} {{lsection}}", node(section - 1)));
        push(&mut text, format!("R{section} m{section} {} {{rsection}}", node(section)));
        let shunt = if section == stages { "{csection/2}" } else { "{csection}" };
        push(&mut text, format!("C{section} {} SUB {shunt}", node(section)));
    }
    push(&mut text, format!(".ends {name}"));
    text
}

pub fn model_file(stages: usize, frequency: f64) -> String {
    let mut text = String::new();
    text.push_str("* inductor2: TopMetal2 line over the Metal1 plane as a pi ladder, for the kit's inductor2 device\n");
    text.push_str("* Generated by `spirelay model`; change spirelay/src/spice.rs and regenerate, never this file.\n");
    text.push_str(&format!("* {stages} sections; Z0 and eps_eff after Hammerstad and Jensen with Wheeler's width for the strip thickness;\n"));
    text.push_str(&format!("* R is the skin-effect value of strip and plane at {} GHz. Each section matches the line's phase at {} GHz.\n", frequency / 1e9, 2.0 * frequency / 1e9));
    text.push_str("* nr_r must be 1.\n");
    text.push_str(&ladder_model("inductor2", stages, frequency, &Stack::sg13g2()));
    text
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn numbers_take_the_nearest_suffix() {
        assert_eq!(si(5e-6), "5u");
        assert_eq!(si(150e-6), "150u");
        assert_eq!(si(1.0), "1");
        assert_eq!(si(38e9), "38g");
        assert_eq!(si(2.5e-15), "2.5f");
        assert_eq!(si(0.0), "0");
        assert_eq!(si(-0.001), "-1m");
        assert_eq!(si(999.9999999e-6), "1m");
    }

    #[test]
    fn ladder_has_every_section_and_half_shunts_at_the_ends() {
        let text = ladder_model("inductor2", 10, 38e9, &Stack::sg13g2());
        assert_eq!(text.lines().filter(|line| line.starts_with('L')).count(), 10);
        assert_eq!(text.lines().filter(|line| line.starts_with('C')).count(), 11);
        assert!(text.contains("C0 LA SUB {csection/2}"));
        assert!(text.contains("C10 LB SUB {csection/2}"));
        assert!(text.contains("R10 m10 LB"));
    }
}
