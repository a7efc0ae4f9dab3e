//! Closed-form thin-film microstrip: TopMetal2 over the Metal1 plane.
//!
//! Z0 and the effective permittivity follow Hammerstad and Jensen, with
//! Wheeler's effective width for the strip thickness. R is the skin-effect
//! value at one frequency, strip plus plane.

use crate::tech;
use std::f64::consts::PI;

pub const LIGHT_SPEED: f64 = 299_792_458.0;
pub const FREE_SPACE_IMPEDANCE: f64 = 376.730_313;
pub const PERMEABILITY: f64 = 4.0e-7 * PI;

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Stack {
    pub height: f64,    // m, plane top to strip bottom
    pub thickness: f64, // m, strip
    pub permittivity: f64,
    pub strip_conductivity: f64, // S/m
    pub plane_conductivity: f64,
    pub plane_thickness: f64,
}

impl Stack {
    pub fn sg13g2() -> Stack {
        let strip_thickness = tech::TOPMETAL2_THICKNESS_UM * 1e-6;
        let plane_thickness = tech::METAL1_THICKNESS_UM * 1e-6;
        Stack {
            height: tech::PLANE_HEIGHT_UM * 1e-6,
            thickness: strip_thickness,
            permittivity: tech::OXIDE_PERMITTIVITY,
            strip_conductivity: 1.0 / (tech::TOPMETAL2_SHEET_OHM * strip_thickness),
            plane_conductivity: 1.0 / (tech::METAL1_SHEET_OHM * plane_thickness),
            plane_thickness,
        }
    }
}

/// Per-unit-length values of one strip width at one frequency.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct LineValues {
    pub effective_width: f64, // m
    pub impedance: f64,       // ohm
    pub permittivity: f64,    // effective
    pub inductance: f64,      // H/m
    pub capacitance: f64,     // F/m
    pub resistance: f64,      // ohm/m
}

/// Wheeler's width correction for a strip of thickness t.
pub fn effective_width(width: f64, stack: &Stack) -> f64 {
    let t = stack.thickness;
    let correction = if width / stack.height > 1.0 / (2.0 * PI) {
        t / PI * (1.0 + (2.0 * stack.height / t).ln())
    } else {
        t / PI * (1.0 + (4.0 * PI * width / t).ln())
    };
    width + correction
}

/// Air-filled impedance of a zero-thickness strip, u = w / h.
pub fn air_impedance(u: f64) -> f64 {
    let f = 6.0 + (2.0 * PI - 6.0) * (-(30.666 / u).powf(0.7528)).exp();
    FREE_SPACE_IMPEDANCE / (2.0 * PI) * (f / u + (1.0 + 4.0 / (u * u)).sqrt()).ln()
}

pub fn effective_permittivity(u: f64, permittivity: f64) -> f64 {
    let a = 1.0 + ((u.powi(4) + (u / 52.0).powi(2)) / (u.powi(4) + 0.432)).ln() / 49.0 + (1.0 + (u / 18.1).powi(3)).ln() / 18.7;
    let b = 0.564 * ((permittivity - 0.9) / (permittivity + 3.0)).powf(0.053);
    (permittivity + 1.0) / 2.0 + (permittivity - 1.0) / 2.0 * (1.0 + 10.0 / u).powf(-a * b)
}

pub fn skin_depth(frequency: f64, conductivity: f64) -> f64 {
    1.0 / (PI * frequency * PERMEABILITY * conductivity).sqrt()
}

/// Sheet resistance of a conductor of thickness t at one frequency; tends to 1/(sigma t) when t is under the skin depth.
pub fn skin_sheet_resistance(frequency: f64, conductivity: f64, thickness: f64) -> f64 {
    let depth = skin_depth(frequency, conductivity);
    1.0 / (conductivity * depth * (1.0 - (-thickness / depth).exp()))
}

/// Width that carries the return current in the plane: 2 pi h for a filament, plus half the strip width.
/// This fits the loss of a uniform strip current to within 3 % for strips up to twice h.
pub fn plane_current_width(width: f64, stack: &Stack) -> f64 {
    2.0 * PI * stack.height + width / 2.0
}

pub fn line_values(width: f64, frequency: f64, stack: &Stack) -> LineValues {
    let effective_width = effective_width(width, stack);
    let u = effective_width / stack.height;
    let permittivity = effective_permittivity(u, stack.permittivity);
    let impedance = air_impedance(u) / permittivity.sqrt();
    let strip = skin_sheet_resistance(frequency, stack.strip_conductivity, stack.thickness) / effective_width;
    let plane = skin_sheet_resistance(frequency, stack.plane_conductivity, stack.plane_thickness) / plane_current_width(width, stack);
    LineValues {
        effective_width,
        impedance,
        permittivity,
        inductance: impedance * permittivity.sqrt() / LIGHT_SPEED,
        capacitance: permittivity.sqrt() / (impedance * LIGHT_SPEED),
        resistance: strip + plane,
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    // Hand calculation at w = 10 um, h = 9.73 um, t = 3 um, er = 4.1, 38 GHz:
    //   w/h = 1.028 > 1/(2 pi), so dw = (3/pi)(1 + ln(2 * 9.73 / 3)) = 0.95493 * 2.86975 = 2.740 um
    //   u = 12.740 / 9.73 = 1.3094
    //   f(u) = 6 + 0.28319 exp(-(30.666/1.3094)^0.7528) = 6 + 0.28319 exp(-10.741) = 6.0000061
    //   Z01 = 59.958 ln(6.0000/1.3094 + sqrt(1 + 4/1.7145)) = 59.958 ln(4.5823 + 1.8257) = 59.958 * 1.85754 = 111.38 ohm
    //   a = 1 + ln((2.93956 + 0.000634)/(2.93956 + 0.432))/49 + ln(1 + 0.000379)/18.7 = 1 - 0.002794 + 0.0000202 = 0.99723
    //   b = 0.564 (3.2/7.1)^0.053 = 0.564 * 0.95864 = 0.54067
    //   ee = 2.55 + 1.55 (1 + 7.6371)^(-0.53917) = 2.55 + 1.55 * 0.31270 = 3.0347
    //   Z0 = 111.38 / 1.74204 = 63.93 ohm
    //   L' = 63.93 * 1.74204 / c = 0.3715 uH/m, C' = 1.74204 / (63.93 c) = 90.89 pF/m
    //   TopMetal2: sigma = 1/(0.011 * 3e-6) = 3.0303e7 S/m, delta = 1/sqrt(pi 38e9 mu0 sigma) = 0.4690 um,
    //     Rs = 1/(sigma delta (1 - exp(-6.396))) = 0.07048 ohm, strip R' = 0.07048 / 12.740e-6 = 5532 ohm/m
    //   Metal1: sigma = 1/(0.110 * 0.42e-6) = 2.1645e7 S/m, delta = 0.5549 um,
    //     Rs = 1/(sigma delta (1 - exp(-0.7568))) = 0.15683 ohm, plane R' = 0.15683 / (61.135 + 5) um = 2371 ohm/m
    //   R' = 7903 ohm/m
    #[test]
    fn line_values_match_hand_calculation() {
        let stack = Stack::sg13g2();
        let values = line_values(10e-6, 38e9, &stack);
        let close = |got: f64, want: f64, name: &str| {
            assert!((got / want - 1.0).abs() < 0.01, "{name}: {got:e} against the hand value {want:e}");
        };
        close(values.effective_width, 12.740e-6, "effective width");
        close(values.permittivity, 3.0347, "effective permittivity");
        close(values.impedance, 63.93, "Z0");
        close(values.inductance, 0.3715e-6, "L'");
        close(values.capacitance, 90.89e-12, "C'");
        close(values.resistance, 7903.0, "R'");
    }

    #[test]
    fn narrow_strip_uses_the_narrow_width_correction() {
        let stack = Stack::sg13g2();
        let width = 1.5e-6;
        let want = width + 3e-6 / PI * (1.0 + (4.0 * PI * width / 3e-6).ln());
        assert!((effective_width(width, &stack) - want).abs() < 1e-12);
    }

    #[test]
    fn thin_plane_tends_to_its_dc_sheet_resistance() {
        let sheet = skin_sheet_resistance(1e6, 2.1645e7, 0.42e-6);
        assert!((sheet / 0.110 - 1.0).abs() < 0.01, "{sheet}");
    }

    #[test]
    fn wider_strip_has_lower_impedance_and_more_capacitance() {
        let stack = Stack::sg13g2();
        let narrow = line_values(5e-6, 38e9, &stack);
        let wide = line_values(20e-6, 38e9, &stack);
        assert!(wide.impedance < narrow.impedance);
        assert!(wide.capacitance > narrow.capacitance);
        assert!(wide.resistance < narrow.resistance);
    }
}
