//! Closed-form thin-film microstrip: TopMetal2 over the Metal1 plane, in oxide up to its top, under nitride.
//!
//! The strip's faces take Hammerstad and Jensen's microstrip ("Accurate Models for Microstrip
//! Computer-Aided Design", effective dielectric constant) with the nitride as a cover, by the embedded
//! microstrip form of Brooks ("Signal Integrity Issues and Printed Circuit Board Design", embedded
//! microstrip). The side walls add the capacitance of Hammerstad and Jensen's thickness widening
//! (same paper, strip thickness), all of it in oxide. R is the skin-effect value at one frequency.

use crate::technology;
use std::f64::consts::{E, PI};

pub const LIGHT_SPEED: f64 = 299_792_458.0;
pub const FREE_SPACE_IMPEDANCE: f64 = 376.730_313;
pub const PERMEABILITY: f64 = 4.0e-7 * PI;
pub const PERMITTIVITY_OF_VACUUM: f64 = 8.854_187_8128e-12;

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Stack {
    pub height: f64,    // m, plane top to strip bottom
    pub thickness: f64, // m, strip
    pub permittivity: f64,
    pub cover_thickness: f64, // m
    pub cover_permittivity: f64,
    pub strip_conductivity: f64, // S/m
    pub plane_conductivity: f64,
    pub plane_thickness: f64,
}

impl Stack {
    pub fn sg13g2() -> Stack {
        let strip_thickness = technology::TOPMETAL2_THICKNESS_UM * 1e-6;
        let plane_thickness = technology::METAL1_THICKNESS_UM * 1e-6;
        Stack {
            height: technology::PLANE_HEIGHT_UM * 1e-6,
            thickness: strip_thickness,
            permittivity: technology::OXIDE_PERMITTIVITY,
            cover_thickness: technology::COVER_THICKNESS_UM * 1e-6,
            cover_permittivity: technology::COVER_PERMITTIVITY,
            strip_conductivity: 1.0 / (technology::TOPMETAL2_SHEET_OHM * strip_thickness),
            plane_conductivity: 1.0 / (technology::METAL1_SHEET_OHM * plane_thickness),
            plane_thickness,
        }
    }
}

/// Per-unit-length values of one strip width at one frequency.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct LineValues {
    pub effective_width: f64, // m, air-filled
    pub impedance: f64,       // ohm
    pub permittivity: f64,    // effective
    pub inductance: f64,      // H/m
    pub capacitance: f64,     // F/m
    pub resistance: f64,      // ohm/m
}

/// Widening of a strip of thickness t, air-filled and in the dielectric, in m.
pub fn thickness_widths(width: f64, stack: &Stack) -> (f64, f64) {
    let u = width / stack.height;
    let thickness = stack.thickness / stack.height;
    let coth = 1.0 / (6.517 * u).sqrt().tanh();
    let air = thickness / PI * (1.0 + 4.0 * E / (thickness * coth * coth)).ln();
    let dielectric = 0.5 * (1.0 + 1.0 / (stack.permittivity - 1.0).sqrt().cosh()) * air;
    (air * stack.height, dielectric * stack.height)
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
    let (air_widening, _) = thickness_widths(width, stack);
    let thin_u = width / stack.height;
    let thick_u = (width + air_widening) / stack.height;
    let thin_air = air_impedance(thin_u);
    let thick_air = air_impedance(thick_u);

    // faces under the nitride
    let thin = effective_permittivity(thin_u, stack.permittivity);
    let filling = (thin - 1.0) / (stack.permittivity - 1.0);
    let covered = 1.0 - (-2.0 * stack.cover_thickness / stack.height).exp();
    let faces = thin + (stack.cover_permittivity - 1.0) * (1.0 - filling) * covered;

    // side walls in oxide
    let capacitance = (faces / thin_air + stack.permittivity * (1.0 / thick_air - 1.0 / thin_air)) / LIGHT_SPEED;
    let inductance = thick_air / LIGHT_SPEED;

    let effective_width = width + air_widening;
    let strip = skin_sheet_resistance(frequency, stack.strip_conductivity, stack.thickness) / effective_width;
    let plane = skin_sheet_resistance(frequency, stack.plane_conductivity, stack.plane_thickness) / plane_current_width(width, stack);
    LineValues {
        effective_width,
        impedance: (inductance / capacitance).sqrt(),
        permittivity: capacitance * LIGHT_SPEED * thick_air,
        inductance,
        capacitance,
        resistance: strip + plane,
    }
}

/// Effective permittivity with air above the strip bottom, Hammerstad and Jensen's thick-strip form;
/// the field solution's own check compares with it.
pub fn uncovered_permittivity(width: f64, stack: &Stack) -> f64 {
    let (air_widening, widening) = thickness_widths(width, stack);
    let air_u = (width + air_widening) / stack.height;
    let u = (width + widening) / stack.height;
    effective_permittivity(u, stack.permittivity) * (air_impedance(air_u) / air_impedance(u)).powi(2)
}

/// Mutual inductance per length of two parallel strips at centre distance D over the plane, by images:
/// mu0 / (4 pi) ln(1 + (2 hc / D)^2), with hc the height of the strip centre over the plane.
pub fn mutual_inductance(distance: f64, stack: &Stack) -> f64 {
    let centre = stack.height + stack.thickness / 2.0;
    PERMEABILITY / (4.0 * PI) * (1.0 + (2.0 * centre / distance).powi(2)).ln()
}

#[cfg(test)]
mod tests {
    use super::*;

    // Hand calculation at w = 10 um, h = 9.73 um, t = 3 um, er = 4.1, nitride 0.4 um at 6.6, 38 GHz:
    //   u = 1.02775, t/h = 0.30832, sqrt(6.517 u) = 2.58802, coth = 1.01136, coth^2 = 1.02286
    //   du1 = (0.30832/pi) ln(1 + 4e/(0.30832 * 1.02286)) = 0.098143 * ln(35.477) = 0.35026, 3.408 um
    //   u1 = 1.37801; f = 6.0000 at u and u1
    //     Z01(u)  = 59.958 ln(5.83800 + 2.19113) = 59.958 * 2.08268 = 124.874 ohm
    //     Z01(u1) = 59.958 ln(4.35411 + 1.76252) = 59.958 * 1.81101 = 108.586 ohm
    //   ee(u): a = 0.99334, b = 0.54067, (1 + 10/u)^(-ab) = 10.73000^(-0.53707) = 0.27957,
    //     ee = 2.55 + 1.55 * 0.27957 = 2.98334, q = (ee - 1)/3.1 = 0.63979
    //   cover: 1 - exp(-0.8/9.73) = 0.07893; faces = 2.98334 + 5.6 * 0.36021 * 0.07893 = 3.14256
    //   C' = (3.14256/124.874 + 4.1 (1/108.586 - 1/124.874))/c = (0.0251658 + 0.0049252)/c = 100.37 pF/m
    //   L' = 108.586/c = 0.36220 uH/m, Z0 = sqrt(L'/C') = 60.07 ohm, eps_eff = C' c Z01(u1) = 3.2674
    //   TopMetal2: sigma = 1/(0.011 * 3e-6) = 3.0303e7 S/m, delta = 1/sqrt(pi 38e9 mu0 sigma) = 0.4690 um,
    //     Rs = 1/(sigma delta (1 - exp(-6.396))) = 0.07048 ohm, strip R' = 0.07048 / 13.408e-6 = 5256 ohm/m
    //   Metal1: sigma = 1/(0.110 * 0.42e-6) = 2.1645e7 S/m, delta = 0.5549 um,
    //     Rs = 1/(sigma delta (1 - exp(-0.7568))) = 0.15683 ohm, plane R' = 0.15683 / (61.135 + 5) um = 2371 ohm/m
    //   R' = 7628 ohm/m
    #[test]
    fn line_values_match_hand_calculation() {
        let stack = Stack::sg13g2();
        let values = line_values(10e-6, 38e9, &stack);
        let close = |got: f64, want: f64, name: &str| {
            assert!((got / want - 1.0).abs() < 0.002, "{name}: {got:e} against the hand value {want:e}");
        };
        close(values.effective_width, 13.408e-6, "effective width");
        close(values.permittivity, 3.2674, "effective permittivity");
        close(values.impedance, 60.07, "Z0");
        close(values.inductance, 0.36220e-6, "L'");
        close(values.capacitance, 100.37e-12, "C'");
        close(values.resistance, 7628.0, "R'");
    }

    // Without cover or side walls in oxide, Hammerstad and Jensen's thick strip at 10 um reads eps_eff = 2.7734:
    //   dur = 0.5 (1 + 1/cosh(sqrt(3.1))) du1 = 0.23362, ur = 1.26137, Z01(ur) = 113.430 ohm,
    //   ee(ur) = 3.02635, eps_eff = 3.02635 (108.586/113.430)^2 = 2.7734
    #[test]
    fn uncovered_line_matches_hand_calculation() {
        let value = uncovered_permittivity(10e-6, &Stack::sg13g2());
        assert!((value / 2.7734 - 1.0).abs() < 0.002, "{value}");
    }

    #[test]
    fn cover_and_oxide_raise_the_capacitance_only() {
        let stack = Stack::sg13g2();
        let covered = line_values(5e-6, 38e9, &stack);
        let bare = Stack { cover_permittivity: 1.0, ..stack };
        let uncovered = line_values(5e-6, 38e9, &bare);
        assert!(covered.capacitance > uncovered.capacitance);
        assert_eq!(covered.inductance, uncovered.inductance);
        assert!(covered.permittivity > uncovered_permittivity(5e-6, &stack));
    }

    // Image pair at hc = 11.23 um: D = 10 um gives 1e-7 ln(1 + 5.0445) = 0.17992 uH/m, D = 155 um gives 0.0020780 uH/m.
    #[test]
    fn mutual_inductance_matches_image_pair() {
        let stack = Stack::sg13g2();
        assert!((mutual_inductance(10e-6, &stack) / 0.17992e-6 - 1.0).abs() < 0.002);
        assert!((mutual_inductance(155e-6, &stack) / 0.0020780e-6 - 1.0).abs() < 0.002);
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
