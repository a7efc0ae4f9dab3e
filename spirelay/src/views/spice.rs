//! SPICE text: instances, numbers and the inductor2 line model.

use crate::technology::line::{self, Stack};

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

/// A subcircuit under a title line, its ports in order.
pub fn subcircuit(title: &str, name: &str, ports: &[&str], instances: &[Instance]) -> String {
    let body: String = instances.iter().map(|instance| instance.line() + "\n").collect();
    format!("{title}\n.subckt {name} {}\n{body}.ends {name}\n", ports.join(" "))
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

/// The `inductor2` subcircuit: a pi ladder of `sections` sections.
///
/// The per-unit-length values are ngspice parameter expressions of w and freq, so one model serves every
/// width and design frequency. The line runs along the centre line between the marker edges, 4 d + 4 w - s
/// for a square one-turn loop or len for a straight strip, plus the lead pair outside the marker (lead).
/// A loop's inductance is lowered by the mutual inductance of its opposite arms and of its two leads.
pub fn ladder_model(name: &str, sections: usize, stack: &Stack) -> String {
    let mut text = String::new();
    let mut push = |line: String| {
        text.push_str(&line);
        text.push('\n');
    };
    let c = format!("{:.9e}", line::LIGHT_SPEED);
    push(format!(".subckt {name} LA LB SUB w=5u s=5u d=100u nr_r=1 lead=0 len=0 freq=38g"));
    push(format!(
        ".param hox={:.6e} tstrip={:.6e} tplane={:.6e} epsr={} tcover={:.6e} epscover={} sstrip={:.6e} splane={:.6e}",
        stack.height,
        stack.thickness,
        stack.plane_thickness,
        stack.permittivity,
        stack.cover_thickness,
        stack.cover_permittivity,
        stack.strip_conductivity,
        stack.plane_conductivity
    ));
    push(".param uw={w/hox} tn={tstrip/hox} cth={1/tanh(sqrt(6.517*uw))}".to_string());
    push(".param du1={tn/3.14159265*ln(1 + 4*2.71828183/(tn*cth*cth))} u1={uw + du1}".to_string());
    for (suffix, u) in [("thick", "u1"), ("thin", "uw")] {
        push(format!(".param f{suffix}={{6 + (2*3.14159265 - 6)*exp(-pwr(30.666/{u}, 0.7528))}}"));
        push(format!(".param z{suffix}={{{:.8}*ln(f{suffix}/{u} + sqrt(1 + 4/({u}*{u})))}}", line::FREE_SPACE_IMPEDANCE / (2.0 * std::f64::consts::PI)));
    }
    push(".param aexp={1 + ln((pwr(uw, 4) + pwr(uw/52, 2))/(pwr(uw, 4) + 0.432))/49 + ln(1 + pwr(uw/18.1, 3))/18.7}".to_string());
    push(".param bexp={0.564*pwr((epsr - 0.9)/(epsr + 3), 0.053)}".to_string());
    push(".param ethin={(epsr + 1)/2 + (epsr - 1)/2*pwr(1 + 10/uw, -aexp*bexp)}".to_string());
    push(".param efaces={ethin + (epscover - 1)*(epsr - ethin)/(epsr - 1)*(1 - exp(-2*tcover/hox))}".to_string());
    push(format!(".param lunit={{zthick/{c}}} cunit={{(efaces/zthin + epsr*(1/zthick - 1/zthin))/{c}}}"));
    push(".param dstrip={1/sqrt(3.14159265*freq*4e-7*3.14159265*sstrip)} dplane={1/sqrt(3.14159265*freq*4e-7*3.14159265*splane)}".to_string());
    push(".param rstrip={1/(sstrip*dstrip*(1 - exp(-tstrip/dstrip)))} rplane={1/(splane*dplane*(1 - exp(-tplane/dplane)))}".to_string());
    push(".param runit={rstrip/(w + du1*hox) + rplane/(2*3.14159265*hox + w/2)}".to_string());
    push(".param looped={len > 0 ? 0 : 1} side={d + w} hcentre={hox + tstrip/2}".to_string());
    push(".param linelen={len > 0 ? len + lead : 4*d + 4*w - s + lead}".to_string());
    push(".param marms={1e-7*ln(1 + pwr(2*hcentre/side, 2))} mleads={1e-7*ln(1 + pwr(2*hcentre/(s + w), 2))}".to_string());
    push(".param ltotal={lunit*linelen - looped*(2*marms*(2*side - s - w) + mleads*lead)}".to_string());
    // Sections match the line's phase at the quarter-wave pole of the shorted line, or at twice the design
    // frequency where the pole lies above it; plain sections put a 10-section ladder 3.5 % off at that pole.
    push(".param fquarter={1/(4*sqrt(ltotal*cunit*linelen))} fmatch={fquarter < 2*freq ? fquarter : 2*freq}".to_string());
    push(format!(".param theta={{2*3.14159265*fmatch*sqrt(ltotal*cunit*linelen)/{sections}}}"));
    push(format!(
        ".param lsection={{ltotal/{sections}*sin(theta)/theta}} rsection={{runit*linelen/{sections}}} csection={{cunit*linelen/{sections}*tan(theta/2)/(theta/2)}}"
    ));
    let node = |index: usize| match index {
        0 => "LA".to_string(),
        index if index == sections => "LB".to_string(),
        index => format!("n{index}"),
    };
    push("C0 LA SUB {csection/2}".to_string());
    for section in 1..=sections {
        push(format!("L{section} {} m{section} {{lsection}}", node(section - 1)));
        push(format!("R{section} m{section} {} {{rsection}}", node(section)));
        let shunt = if section == sections { "{csection/2}" } else { "{csection}" };
        push(format!("C{section} {} SUB {shunt}", node(section)));
    }
    push(format!(".ends {name}"));
    text
}

pub fn model_file(sections: usize) -> String {
    let mut text = String::new();
    text.push_str("* inductor2: TopMetal2 line over the Metal1 plane as a pi ladder, for the kit's inductor2 device\n");
    text.push_str("* Generated by `spirelay model`; change spirelay/src/views/spice.rs and regenerate, never this file.\n");
    text.push_str(&format!("* {sections} sections; the strip's faces after Hammerstad and Jensen under the nitride cover, the side walls\n"));
    text.push_str("* from their thickness widening, in oxide;\n");
    text.push_str("* R is the skin-effect value of strip and plane at freq, and each section matches the line's phase at the
* shorted line's quarter-wave frequency or at 2 freq, whichever is lower.\n");
    text.push_str("* nr_r must be 1.\n");
    text.push_str(&ladder_model("inductor2", sections, &Stack::sg13g2()));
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
        let text = ladder_model("inductor2", 10, &Stack::sg13g2());
        assert_eq!(text.lines().filter(|line| line.starts_with('L')).count(), 10);
        assert_eq!(text.lines().filter(|line| line.starts_with('C')).count(), 11);
        assert!(text.contains("C0 LA SUB {csection/2}"));
        assert!(text.contains("C10 LB SUB {csection/2}"));
        assert!(text.contains("R10 m10 LB"));
    }
}
