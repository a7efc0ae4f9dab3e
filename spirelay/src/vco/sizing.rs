//! Hand sizing of the VCO from its description and the measured device table: DC point, small-signal
//! X1 + X2 zero and start-up ratio, a large-signal estimate, and the figures of the planted faults.

use crate::primitives::tfmsl::{ModelLine, Tfmsl};
use crate::technology::ladder::{line_into, Complex};
use crate::vco::{Resistor, Vco};
use serde::Deserialize;
use std::collections::BTreeMap;
use std::f64::consts::PI;
use std::path::Path;

pub const CORNERS: [&str; 3] = ["tt", "slow_hot", "fast_cold"];
pub const TUNE_ENDS: [f64; 2] = [0.0, 2.0];

/// Emitter fundamental over the side's DC current in hard limiting; the plan gives 1.1 to 2.
pub const EMITTER_FUNDAMENTAL: f64 = 1.5;

// DEVICE TABLE

#[derive(Debug, Clone, PartialEq, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Hbt {
    pub current_ma: Vec<f64>,
    pub vbe_v: Vec<f64>,
    pub gm_ms: Vec<f64>,
    pub cpi_ff: Vec<f64>,
    pub cmu_ff: Vec<f64>,
    pub rb_ohm: Vec<f64>,
    pub cout_ff: Vec<f64>,
    pub rise_k: Vec<f64>,
    pub gm_intrinsic_ms: Vec<f64>,
    pub cbe_intrinsic_ff: Vec<f64>,
    pub re_ohm: Vec<f64>,
}

#[derive(Debug, Clone, PartialEq, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct VaractorTable {
    pub vgs_v: Vec<f64>,
    pub c_tune0_ff: Vec<f64>,
    pub q_tune0: Vec<f64>,
    pub c_tune2_ff: Vec<f64>,
    pub q_tune2: Vec<f64>,
}

impl VaractorTable {
    /// Capacitance and Q at one tune end; the table holds the two ends only, because S/D bias moves the curve.
    pub fn at(&self, vtune: f64, gate: f64) -> Result<(f64, f64), String> {
        let (c, q) = if vtune == 0.0 {
            (&self.c_tune0_ff, &self.q_tune0)
        } else if vtune == 2.0 {
            (&self.c_tune2_ff, &self.q_tune2)
        } else {
            return Err(format!("the varactor table holds Vtune 0 and 2.0 V, not {vtune} V"));
        };
        let what = "varactor gate to S/D (V)";
        Ok((inside(gate, &self.vgs_v, c, what)?, inside(gate, &self.vgs_v, q, what)?))
    }
}

#[derive(Debug, Clone, Copy, PartialEq, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Mim {
    pub area_ff_um2: f64,
    pub perimeter_ff_um: f64,
}

#[derive(Debug, Clone, Copy, PartialEq, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Rppd {
    pub sheet_ohm: f64,
    pub contacts_ohm_um: f64,
}

#[derive(Debug, Clone, PartialEq, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Nmos {
    pub current_ua_per_um: Vec<f64>,
    pub vgs_v: Vec<f64>,
    pub copy_ratio: Vec<f64>, // a copy's current at Vds = 0.2 V over the diode's
}

#[derive(Debug, Clone, PartialEq, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct CornerDevices {
    pub temp: f64,
    pub vcc: f64,
    pub hbt: Hbt,
    pub varactor: VaractorTable,
    pub mim: Mim,
    pub rppd: Rppd,
    pub nmos: Nmos,
}

#[derive(Debug, Clone, PartialEq, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct DeviceTable {
    pub corner: BTreeMap<String, CornerDevices>,
}

fn axis(errors: &mut Vec<String>, name: &str, values: &[f64]) {
    if values.len() < 2 {
        errors.push(format!("{name} needs two points at least"));
    } else if values.windows(2).any(|pair| !(pair[1] > pair[0])) || values.iter().any(|value| !value.is_finite()) {
        errors.push(format!("{name} must rise from point to point"));
    }
}

fn column(errors: &mut Vec<String>, name: &str, values: &[f64], length: usize, positive: bool) {
    if values.len() != length {
        errors.push(format!("{name} has {} values against an axis of {length}", values.len()));
    } else if values.iter().any(|value| !value.is_finite() || (positive && *value <= 0.0)) {
        errors.push(format!("{name} holds a value that is not {}", if positive { "a positive number" } else { "a number" }));
    }
}

impl DeviceTable {
    pub fn parse(text: &str, origin: &str) -> Result<DeviceTable, String> {
        let table: DeviceTable = toml::from_str(text).map_err(|error| format!("{origin}: {error}"))?;
        let mut errors = Vec::new();
        for corner in CORNERS {
            let Some(devices) = table.corner.get(corner) else {
                errors.push(format!("no corner {corner}"));
                continue;
            };
            let name = |part: &str| format!("corner.{corner}.{part}");
            let hbt = &devices.hbt;
            axis(&mut errors, &name("hbt.current_ma"), &hbt.current_ma);
            let points = hbt.current_ma.len();
            for (part, values) in [
                ("vbe_v", &hbt.vbe_v),
                ("gm_ms", &hbt.gm_ms),
                ("cpi_ff", &hbt.cpi_ff),
                ("cmu_ff", &hbt.cmu_ff),
                ("rb_ohm", &hbt.rb_ohm),
                ("cout_ff", &hbt.cout_ff),
                ("gm_intrinsic_ms", &hbt.gm_intrinsic_ms),
                ("cbe_intrinsic_ff", &hbt.cbe_intrinsic_ff),
                ("re_ohm", &hbt.re_ohm),
            ] {
                column(&mut errors, &name(&format!("hbt.{part}")), values, points, true);
            }
            column(&mut errors, &name("hbt.rise_k"), &hbt.rise_k, points, false);
            axis(&mut errors, &name("varactor.vgs_v"), &devices.varactor.vgs_v);
            let varactor = &devices.varactor;
            for (part, values) in [("c_tune0_ff", &varactor.c_tune0_ff), ("q_tune0", &varactor.q_tune0), ("c_tune2_ff", &varactor.c_tune2_ff), ("q_tune2", &varactor.q_tune2)] {
                column(&mut errors, &name(&format!("varactor.{part}")), values, varactor.vgs_v.len(), true);
            }
            axis(&mut errors, &name("nmos.current_ua_per_um"), &devices.nmos.current_ua_per_um);
            column(&mut errors, &name("nmos.vgs_v"), &devices.nmos.vgs_v, devices.nmos.current_ua_per_um.len(), true);
            column(&mut errors, &name("nmos.copy_ratio"), &devices.nmos.copy_ratio, devices.nmos.current_ua_per_um.len(), true);
            for (part, value) in [
                ("mim.area_ff_um2", devices.mim.area_ff_um2),
                ("rppd.sheet_ohm", devices.rppd.sheet_ohm),
                ("vcc", devices.vcc),
            ] {
                if !(value.is_finite() && value > 0.0) {
                    errors.push(format!("{} = {value} must be a positive number", name(part)));
                }
            }
            for (part, value) in [("mim.perimeter_ff_um", devices.mim.perimeter_ff_um), ("rppd.contacts_ohm_um", devices.rppd.contacts_ohm_um)] {
                if !(value.is_finite() && value >= 0.0) {
                    errors.push(format!("{} = {value} must be a number, zero or more", name(part)));
                }
            }
        }
        if errors.is_empty() {
            Ok(table)
        } else {
            Err(format!("{origin}: {}", errors.join("\n  ")))
        }
    }

    pub fn read(path: &Path) -> Result<DeviceTable, String> {
        let text = std::fs::read_to_string(path).map_err(|error| format!("{}: {error}", path.display()))?;
        DeviceTable::parse(&text, &path.display().to_string())
    }
}

/// Linear interpolation inside the table; a point outside it is an error, never a guess.
pub fn inside(x: f64, xs: &[f64], ys: &[f64], what: &str) -> Result<f64, String> {
    let (first, last) = (xs[0], xs[xs.len() - 1]);
    if !(x >= first && x <= last) {
        return Err(format!("{what}: {x:.4} lies outside the measured {first} to {last}"));
    }
    let index = xs.windows(2).position(|pair| x <= pair[1]).unwrap_or(xs.len() - 2);
    let t = (x - xs[index]) / (xs[index + 1] - xs[index]);
    Ok(ys[index] + t * (ys[index + 1] - ys[index]))
}

/// Interpolation against ln(x), carried on beyond the table's ends, for junction voltages against current.
pub fn logarithmic(x: f64, xs: &[f64], ys: &[f64]) -> f64 {
    let ln = |value: f64| value.ln();
    let index = xs.windows(2).position(|pair| x <= pair[1]).unwrap_or(xs.len() - 2).min(xs.len() - 2);
    let t = (ln(x) - ln(xs[index])) / (ln(xs[index + 1]) - ln(xs[index]));
    ys[index] + t * (ys[index + 1] - ys[index])
}

/// The current of one emitter at a given Vbe: the inverse of `logarithmic`, by bisection in ln(I).
pub fn junction_current_ma(vbe: f64, currents_ma: &[f64], vbe_v: &[f64]) -> f64 {
    if vbe <= 0.0 {
        return 0.0;
    }
    let (mut low, mut high) = (1e-12f64.ln(), 1e3f64.ln());
    for _ in 0..200 {
        let middle = 0.5 * (low + high);
        if logarithmic(middle.exp(), currents_ma, vbe_v) < vbe {
            low = middle;
        } else {
            high = middle;
        }
    }
    (0.5 * (low + high)).exp()
}

// DC

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Operating {
    pub vcc: f64,
    pub reference_ma: f64,
    pub side_ma: f64,
    pub vb1: f64,
    pub tank: f64,
    pub vb2: f64,
    pub collector: f64,
    pub vce_core: f64,
    pub vce_buffer: f64,
    pub vce_reference: f64,
    pub idd_ma: f64,
    pub rise_k: f64,
}

pub fn resistance(resistor: Resistor, rppd: Rppd) -> f64 {
    rppd.sheet_ohm * resistor.length_um / resistor.width_um + rppd.contacts_ohm_um / resistor.width_um
}

fn parallel(values: &[f64]) -> f64 {
    1.0 / values.iter().map(|value| 1.0 / value).sum::<f64>()
}

pub fn vvar(vco: &Vco, devices: &CornerDevices, vtune: f64) -> f64 {
    let bias = vco.bias;
    let top = resistance(bias.varactor_top, devices.rppd);
    let bottom = resistance(bias.varactor_bottom, devices.rppd);
    let tune = resistance(bias.varactor_tune, devices.rppd);
    (devices.vcc / top + vtune / tune) * parallel(&[top, bottom, tune])
}

pub fn operating(vco: &Vco, devices: &CornerDevices) -> Result<Operating, String> {
    let hbt = &devices.hbt;
    let bias = vco.bias;
    let transistors = vco.transistors;
    let vbe = |current_ma: f64, emitters: usize| logarithmic(current_ma / emitters as f64, &hbt.current_ma, &hbt.vbe_v);
    let thermal = BOLTZMANN_OVER_Q * (devices.temp + 273.15);

    // PTAT core: I R_P = VT ln(N (I + I_startup) / I), by fixed point
    let ptat = resistance(bias.ptat, devices.rppd);
    let startup = resistance(bias.startup, devices.rppd);
    let ratio = transistors.ptat_emitters as f64;
    let mut reference_ma = thermal * ratio.ln() / ptat * 1e3;
    let mut startup_ma = 0.0;
    for _ in 0..50 {
        startup_ma = (devices.vcc - vbe(reference_ma + startup_ma, 1)) / startup * 1e3;
        reference_ma = thermal * (ratio * (reference_ma + startup_ma) / reference_ma).ln() / ptat * 1e3;
    }
    if !(reference_ma.is_finite() && reference_ma > 0.0) {
        return Err("the PTAT reference has no operating point".to_string());
    }

    // Vb1 and the tail
    // The tail units sit at the tank voltage, far under the reference diode's Vds, and carry less.
    let density = reference_ma * 1e3 / bias.mirror_width_um;
    let copy_ratio = inside(density, &devices.nmos.current_ua_per_um, &devices.nmos.copy_ratio, "tail reference density (uA/um)")?;
    let side_ma = bias.tail_copies as f64 * reference_ma * copy_ratio / 2.0;
    let vb1 = vbe(reference_ma, transistors.reference_emitters) + reference_ma * 1e-3 * resistance(bias.tank_reference, devices.rppd);
    let tank = vb1 - vbe(side_ma, transistors.core_emitters);

    // Vb2: VCC, a diode to m, the divider and the PTAT sources into vb2
    // The diode nearly turns off at the cold corner, so m is found by bisection on the current balance at m,
    // which falls as m rises, rather than by iterating on the diode current.
    let top = resistance(bias.buffer_top, devices.rppd);
    let middle = resistance(bias.buffer_middle, devices.rppd);
    let bottom = resistance(bias.buffer_bottom, devices.rppd);
    let sources_ma = bias.buffer_sources as f64 * reference_ma;
    let vb2_at = |m: f64| (devices.vcc / top + m / middle + sources_ma * 1e-3) / (1.0 / top + 1.0 / middle);
    let diode_at = |m: f64| junction_current_ma(devices.vcc - m, &hbt.current_ma, &hbt.vbe_v);
    let balance = |m: f64| diode_at(m) + (vb2_at(m) - m) / middle * 1e3 - m / bottom * 1e3;
    let (mut low, mut high) = (0.0, devices.vcc);
    if !(balance(low) > 0.0 && balance(high) < 0.0) {
        return Err("the Vb2 network has no operating point under VCC".to_string());
    }
    for _ in 0..100 {
        let m = 0.5 * (low + high);
        if balance(m) > 0.0 {
            low = m;
        } else {
            high = m;
        }
    }
    let m = 0.5 * (low + high);
    let (vb2, diode_ma) = (vb2_at(m), diode_at(m));
    if !(vb2 < devices.vcc) {
        return Err("the Vb2 network has no operating point under VCC".to_string());
    }
    let collector = vb2 - vbe(side_ma, transistors.buffer_emitters);

    // supply: PTAT core, its four copies and the sources, the divider, the diode and the varactor gate network
    let varactor_top = resistance(bias.varactor_top, devices.rppd);
    let idd_ma = 2.0 * side_ma
        + (4.0 + bias.buffer_sources as f64) * reference_ma
        + startup_ma
        + (devices.vcc - vb2) / top * 1e3
        + diode_ma
        + (devices.vcc - vvar(vco, devices, 0.0)) / varactor_top * 1e3;
    let rise = |current_ma: f64, emitters: usize| inside(current_ma / emitters as f64, &hbt.current_ma, &hbt.rise_k, "HBT current per emitter (mA)");
    let rise_k = rise(side_ma, transistors.core_emitters)?.max(rise(side_ma, transistors.buffer_emitters)?);
    Ok(Operating {
        vcc: devices.vcc,
        reference_ma,
        side_ma,
        vb1,
        tank,
        vb2,
        collector,
        vce_core: collector - tank,
        vce_buffer: devices.vcc - collector,
        vce_reference: vbe(reference_ma, transistors.reference_emitters),
        idd_ma,
        rise_k,
    })
}

const BOLTZMANN_OVER_Q: f64 = 8.617333e-5; // V/K

// SMALL SIGNAL

/// What the half circuit shows at one frequency: Z1 into the base as the zin bench takes it, Z2 of the
/// grounded base line, and the voltages that 1 A of emitter current drives at the tank, the base and the gate.
#[derive(Debug, Clone, Copy)]
pub struct Half {
    pub z1: Complex,
    pub z2: Complex,
    pub tank_per_amp: f64,
    pub base_per_amp: f64,
    pub gate_per_amp: f64,
}

/// The core HBT as its VBIC device inside rb and re, with C_BE across the terminals and Cmu to the collector,
/// which is wired to the buffer's emitter and so sits at the buffer's 1/gm + re above AC ground.
#[derive(Debug, Clone)]
pub struct Circuit {
    pub gm: f64,
    pub rb: f64,
    pub re: f64,
    pub cbe_f: f64,
    pub base_emitter_f: f64,
    pub cmu_f: f64,
    pub limiter_f: f64, // base to AC ground, the limiter pair at zero bias in the differential mode
    pub collector_ohm: f64,
    pub series_f: f64,
    pub varactor_f: f64,
    pub varactor_q: f64,
    pub base: ModelLine,
    pub emitter: ModelLine,
    pub common_mode: Option<(f64, f64, f64)>, // loss resistance, Vb1 bypass, tail bypass
}

/// What the core collector sees: the buffer's emitter, 1/gm + re of its VBIC device at the side current.
/// The limiter seen from one base in the differential mode: both diodes' base-emitter depletion between the
/// bases counts twice against the virtual ground, and the anode's collector-substrate capacitance once.
/// Both come from the device table's lowest current, where the depletion part dominates.
pub fn limiter_capacitance(vco: &Vco, devices: &CornerDevices) -> f64 {
    let emitters = vco.transistors.limiter_emitters as f64;
    let hbt = &devices.hbt;
    (4.0 * hbt.cpi_ff[0] + hbt.cout_ff[0]) * emitters * 1e-15
}

pub fn buffer_emitter_ohm(vco: &Vco, devices: &CornerDevices, operating: &Operating) -> Result<f64, String> {
    let hbt = &devices.hbt;
    let emitters = vco.transistors.buffer_emitters as f64;
    let per_emitter = operating.side_ma / emitters;
    let gm = inside(per_emitter, &hbt.current_ma, &hbt.gm_intrinsic_ms, "buffer current per emitter (mA)")? * 1e-3 * emitters;
    let re = inside(per_emitter, &hbt.current_ma, &hbt.re_ohm, "buffer current per emitter (mA)")? / emitters;
    Ok(1.0 / gm + re)
}

pub fn mim_capacitance(side_um: f64, mim: Mim) -> f64 {
    (side_um * side_um * mim.area_ff_um2 + 4.0 * side_um * mim.perimeter_ff_um) * 1e-15
}

fn complex(re: f64, im: f64) -> Complex {
    Complex::new(re, im)
}

fn inverse(value: Complex) -> Complex {
    complex(1.0, 0.0) / value
}

/// Node voltages of a small admittance matrix for the given injected currents, by Gaussian elimination.
pub fn solve(mut matrix: Vec<Vec<Complex>>, mut currents: Vec<Complex>) -> Option<Vec<Complex>> {
    let size = currents.len();
    for pivot in 0..size {
        let best = (pivot..size).max_by(|a, b| matrix[*a][pivot].abs().total_cmp(&matrix[*b][pivot].abs()))?;
        if matrix[best][pivot].abs() < 1e-30 {
            return None;
        }
        matrix.swap(pivot, best);
        currents.swap(pivot, best);
        for row in pivot + 1..size {
            let factor = matrix[row][pivot] / matrix[pivot][pivot];
            for column in pivot..size {
                let value = matrix[pivot][column];
                matrix[row][column] = matrix[row][column] - factor * value;
            }
            let value = currents[pivot];
            currents[row] = currents[row] - factor * value;
        }
    }
    let mut voltages = vec![complex(0.0, 0.0); size];
    for row in (0..size).rev() {
        let mut sum = currents[row];
        for column in row + 1..size {
            sum = sum - matrix[row][column] * voltages[column];
        }
        voltages[row] = sum / matrix[row][row];
    }
    Some(voltages)
}

const BASE: usize = 0;
const INNER_BASE: usize = 1;
const INNER_EMITTER: usize = 2;
const TANK: usize = 3;

impl Circuit {
    pub fn new(vco: &Vco, devices: &CornerDevices, operating: &Operating, vtune: f64) -> Result<Circuit, String> {
        let hbt = &devices.hbt;
        let emitters = vco.transistors.core_emitters as f64;
        let per_emitter = operating.side_ma / emitters;
        let at = |values: &[f64]| inside(per_emitter, &hbt.current_ma, values, "core current per emitter (mA)");
        let lines = vco.lines();
        let gate = vvar(vco, devices, vtune) - vtune;
        let fingers = vco.varactor.fingers as f64;
        let (varactor_ff, varactor_q) = devices.varactor.at(vtune, gate)?;
        Ok(Circuit {
            gm: at(&hbt.gm_intrinsic_ms)? * 1e-3 * emitters,
            rb: at(&hbt.rb_ohm)? / emitters,
            re: at(&hbt.re_ohm)? / emitters,
            cbe_f: at(&hbt.cbe_intrinsic_ff)? * 1e-15 * emitters,
            base_emitter_f: mim_capacitance(vco.capacitors.base_emitter_um, devices.mim),
            cmu_f: at(&hbt.cmu_ff)? * 1e-15 * emitters,
            limiter_f: limiter_capacitance(vco, devices),
            collector_ohm: buffer_emitter_ohm(vco, devices, operating)?,
            series_f: mim_capacitance(vco.varactor.series_cap_um, devices.mim),
            varactor_f: varactor_ff * 1e-15 * fingers,
            varactor_q,
            base: lines[0].0.model_line(),
            emitter: lines[1].0.model_line(),
            common_mode: None,
        })
    }

    /// The same half circuit in common mode.
    pub fn common(mut self, vco: &Vco, devices: &CornerDevices) -> Circuit {
        let bypass = mim_capacitance(vco.capacitors.bypass_um, devices.mim) * vco.capacitors.bypass_units as f64;
        self.common_mode = Some((resistance(vco.bias.common_mode_loss, devices.rppd), bypass, bypass));
        self
    }

    pub fn half(&self, frequency: f64) -> Half {
        let omega = 2.0 * PI * frequency;
        let capacitor = |farads: f64| complex(0.0, -1.0 / (omega * farads));

        // Both halves share the Vb1 and tail bypasses, so each half sees twice their impedance in common mode.
        let (base_far, tail) = match self.common_mode {
            None => (None, None),
            Some((loss, vb1, tail)) => (Some((complex(loss, 0.0) + capacitor(vb1)) * complex(2.0, 0.0)), Some((complex(loss, 0.0) + capacitor(tail)) * complex(2.0, 0.0))),
        };
        let varactor = complex(1.0 / (omega * self.varactor_f * self.varactor_q), 0.0) + capacitor(self.varactor_f);
        let series = capacitor(self.series_f);
        let (emitter_line, _) = line_into(&self.emitter.values, self.emitter.length, frequency, tail);
        let emitter = inverse(series + varactor) + inverse(emitter_line);
        let (grounded, _) = line_into(&self.base.values, self.base.length, frequency, None);
        let (base, _) = line_into(&self.base.values, self.base.length, frequency, base_far);

        // NODAL MATRIX
        let zero = complex(0.0, 0.0);
        let mut matrix = vec![vec![zero; 4]; 4];
        let mut element = |a: usize, b: Option<usize>, admittance: Complex| {
            matrix[a][a] = matrix[a][a] + admittance;
            if let Some(b) = b {
                matrix[b][b] = matrix[b][b] + admittance;
                matrix[a][b] = matrix[a][b] - admittance;
                matrix[b][a] = matrix[b][a] - admittance;
            }
        };
        element(BASE, Some(INNER_BASE), complex(1.0 / self.rb, 0.0));
        element(INNER_BASE, Some(INNER_EMITTER), complex(0.0, omega * self.cbe_f));
        element(INNER_EMITTER, Some(TANK), complex(1.0 / self.re, 0.0));
        element(BASE, Some(TANK), complex(0.0, omega * self.base_emitter_f));
        element(BASE, None, inverse(capacitor(self.cmu_f) + complex(self.collector_ohm, 0.0)));
        element(BASE, None, complex(0.0, omega * self.limiter_f));
        element(BASE, None, inverse(base));
        element(TANK, None, emitter);
        let passive = matrix.clone();
        // gm v(inner base, inner emitter) leaves the collector and enters the inner emitter
        let gm = complex(self.gm, 0.0);
        matrix[INNER_EMITTER][INNER_BASE] = matrix[INNER_EMITTER][INNER_BASE] - gm;
        matrix[INNER_EMITTER][INNER_EMITTER] = matrix[INNER_EMITTER][INNER_EMITTER] + gm;

        let mut drive = vec![zero; 4];
        drive[BASE] = complex(1.0, 0.0);
        let node = solve(matrix, drive).map_or(complex(f64::INFINITY, 0.0), |voltages| voltages[BASE]);

        // The bench takes Z1 as the node's admittance less that of a lone L_B with its far end grounded.
        let z1 = inverse(inverse(node) - inverse(grounded));

        // Emitter current as a source into the passive network, for the swings.
        let mut source = vec![zero; 4];
        source[INNER_EMITTER] = complex(1.0, 0.0);
        let (tank_per_amp, base_per_amp) = solve(passive, source).map_or((f64::INFINITY, f64::INFINITY), |voltages| (voltages[TANK].abs(), voltages[BASE].abs()));
        let gate_per_amp = tank_per_amp * (varactor / (varactor + series)).abs();
        Half { z1, z2: grounded, tank_per_amp, base_per_amp, gate_per_amp }
    }

    /// The lowest rising X1 + X2 zero with R1 below zero, away from the base line's pole.
    pub fn zero(&self, start: f64, stop: f64) -> Option<(f64, Half)> {
        let step = 0.05e9;
        let mut previous: Option<(f64, f64, f64)> = None;
        let mut frequency = start;
        while frequency <= stop {
            let half = self.half(frequency);
            let sum = half.z1.im + half.z2.im;
            if let Some((last, last_sum, last_x2)) = previous {
                let near_pole = half.z2.im.abs().max(last_x2.abs()) > 2000.0;
                if last_sum < 0.0 && sum >= 0.0 && !near_pole {
                    let zero = last + (frequency - last) * (-last_sum) / (sum - last_sum);
                    let at = self.half(zero);
                    if at.z1.re < 0.0 {
                        return Some((zero, at));
                    }
                }
            }
            previous = Some((frequency, sum, half.z2.im));
            frequency += step;
        }
        None
    }
}

// LARGE SIGNAL

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Swing {
    pub emitter_current_ma: f64,
    pub tank_v: f64,
    pub base_v: f64,
    pub gate_v: f64,
    pub oxide_peak_v: f64,
    pub base_peak_v: f64,
    pub clamp_v: f64,
    pub limited: bool, // by the limiter, not by the current
}

/// Single-ended base amplitude at which the anti-parallel limiter pair holds the bases: half the Vbe of one
/// of its diodes at the current it carries. Once the pair clamps it takes the drive that would have lifted
/// the base further, so that current is taken as the emitter fundamental. A factor of 2 in it moves the
/// clamp by only half of 18 mV.
pub fn limiter_clamp(current_ma: f64, emitters: usize, currents_ma: &[f64], vbe_v: &[f64]) -> Result<f64, String> {
    if currents_ma.len() < 2 || currents_ma.len() != vbe_v.len() {
        return Err(format!("the limiter needs Vbe against current at two points at least, not {} against {}", vbe_v.len(), currents_ma.len()));
    }
    let rising = |values: &[f64]| values.iter().all(|value| value.is_finite() && *value > 0.0) && values.windows(2).all(|pair| pair[1] > pair[0]);
    if !rising(currents_ma) || !rising(vbe_v) {
        return Err("the limiter's Vbe must rise with current at every point of the table".to_string());
    }
    if !(current_ma.is_finite() && current_ma > 0.0 && emitters > 0) {
        return Err(format!("the limiter carries {current_ma} mA on {emitters} emitters"));
    }
    Ok(0.5 * logarithmic(current_ma / emitters as f64, currents_ma, vbe_v))
}

/// Peaks from the voltages that the emitter's fundamental current drives into the passive half circuit, the
/// loop back through C_BE and the base line included. Where that would lift the base past the limiter's
/// clamp, the base stops there and every swing scales down with it.
pub fn swing(half: &Half, operating: &Operating, clamp: f64, gate_dc: f64, vtune: f64) -> Swing {
    let current = EMITTER_FUNDAMENTAL * operating.side_ma * 1e-3;
    let free = current * half.base_per_amp;
    let limited = free > clamp;
    let scale = if limited { clamp / free } else { 1.0 };
    let tank_v = current * half.tank_per_amp * scale;
    let base_v = free * scale;
    let gate_v = current * half.gate_per_amp * scale;
    Swing {
        emitter_current_ma: current * 1e3,
        tank_v,
        base_v,
        gate_v,
        oxide_peak_v: (gate_dc - vtune).abs() + gate_v,
        base_peak_v: operating.vb1 + base_v,
        clamp_v: clamp,
        limited,
    }
}

/// The output side at the oscillation frequency: the core current's fundamental into the buffer's emitter,
/// and the same current, passed on by the common-base buffer, into L_C1, the collector shunt and the two
/// port branches, each a line, its coupling MIM and the port line into 50 ohm.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Output {
    pub core_collector_v: f64,
    pub buffer_collector_v: f64,
    pub buffer_headroom_v: f64,
    pub port_dbm: f64,
}

pub fn output(vco: &Vco, devices: &CornerDevices, operating: &Operating, frequency: f64) -> Result<Output, String> {
    let current = EMITTER_FUNDAMENTAL * operating.side_ma * 1e-3;
    let lines = vco.lines();
    let line = |prefix: &str| lines.iter().find(|(_, name)| *name == prefix).map(|(line, _)| line.model_line()).ok_or_else(|| format!("the description has no {prefix}"));
    let omega = 2.0 * PI * frequency;
    let coupling = complex(0.0, -1.0 / (omega * mim_capacitance(vco.capacitors.coupling_um, devices.mim)));
    let shunt = complex(0.0, omega * mim_capacitance(vco.capacitors.collector_shunt_um, devices.mim));
    let port = complex(50.0, 0.0);

    let collector = line("LC1")?;
    let (feed, _) = line_into(&collector.values, collector.length, frequency, None);
    let mut load = inverse(feed) + shunt;
    let mut transfers = Vec::new();
    for (prefix, port_line) in [("LC2", "LO1"), ("LC3", "LO2")] {
        let to_port = line(port_line)?;
        let (port_input, port_transfer) = line_into(&to_port.values, to_port.length, frequency, Some(port));
        let branch = line(prefix)?;
        let (input, transfer) = line_into(&branch.values, branch.length, frequency, Some(coupling + port_input));
        load = load + inverse(input);
        transfers.push(transfer * port_input / (coupling + port_input) * port_transfer);
    }
    let buffer_v = current * inverse(load).abs();
    let weakest = transfers.iter().map(|transfer| transfer.abs()).fold(f64::INFINITY, f64::min);
    let port_v = buffer_v * weakest;
    Ok(Output {
        core_collector_v: current * buffer_emitter_ohm(vco, devices, operating)?,
        buffer_collector_v: buffer_v,
        buffer_headroom_v: operating.vce_buffer - buffer_v,
        port_dbm: 10.0 * (port_v * port_v / (2.0 * 50.0) / 1e-3).log10(),
    })
}

// REPORT

#[derive(Debug, Clone, PartialEq)]
pub struct TuneEnd {
    pub vtune: f64,
    pub zero_ghz: Option<f64>,
    pub startup_ratio: f64,
    pub r1_ohm: f64,
    pub r2_ohm: f64,
    pub common_ratio: f64,
    pub swing: Option<Swing>,
    pub output: Option<Output>,
    pub core_vbc_peak_v: Option<f64>,
    pub buffer_vbc_peak_v: Option<f64>,
}

#[derive(Debug, Clone, PartialEq)]
pub struct CornerSizing {
    pub corner: String,
    pub operating: Operating,
    pub ends: Vec<TuneEnd>,
    /// The core's cbe at its DC current. The diffusion part is linear in current, so its average over the
    /// current pulses equals its value at the mean; the depletion part's change with the swing is left out.
    pub cpi_effective_ff: f64,
}

impl CornerSizing {
    pub fn tuning_pct(&self) -> f64 {
        match (self.ends[0].zero_ghz, self.ends[1].zero_ghz) {
            (Some(low), Some(high)) => 200.0 * (high - low).abs() / (high + low),
            _ => 0.0,
        }
    }

    pub fn centre_ghz(&self) -> f64 {
        match (self.ends[0].zero_ghz, self.ends[1].zero_ghz) {
            (Some(low), Some(high)) => 0.5 * (low + high),
            _ => 0.0,
        }
    }
}

/// The core's peak forward Vbc: base peak less the collector's DC level, with the collector swinging down
/// while the base swings up.
pub fn core_vbc_peak(operating: &Operating, swing: &Swing, output: &Output) -> f64 {
    swing.base_v + output.core_collector_v - (operating.collector - operating.vb1)
}

/// The buffer's peak forward Vbc: its base sits at Vb2 and its collector swings about VCC.
pub fn buffer_vbc_peak(operating: &Operating, output: &Output) -> f64 {
    output.buffer_collector_v - (operating.vcc - operating.vb2)
}

pub fn size_corner(vco: &Vco, devices: &CornerDevices, corner: &str) -> Result<CornerSizing, String> {
    let operating = operating(vco, devices)?;
    let start = vco.design_frequency_ghz * 0.25e9;
    let stop = vco.design_frequency_ghz * 2e9;
    let per_emitter = operating.side_ma / vco.transistors.core_emitters as f64;
    let hbt = &devices.hbt;
    let limiter_ma = EMITTER_FUNDAMENTAL * operating.side_ma;
    let clamp = limiter_clamp(limiter_ma, vco.transistors.limiter_emitters, &hbt.current_ma, &hbt.vbe_v).map_err(|error| format!("{corner}: {error}"))?;
    let mut ends = Vec::new();
    for vtune in TUNE_ENDS {
        let circuit = Circuit::new(vco, devices, &operating, vtune).map_err(|error| format!("{corner}, Vtune {vtune} V: {error}"))?;
        let differential = circuit.zero(start, stop);
        let common = circuit.clone().common(vco, devices).zero(start, stop);
        let common_ratio = common.map_or(0.0, |(_, half)| -half.z1.re / half.z2.re);
        let gate_dc = vvar(vco, devices, vtune);
        ends.push(match differential {
            Some((frequency, half)) => {
                let swing = swing(&half, &operating, clamp, gate_dc, vtune);
                let output = output(vco, devices, &operating, frequency)?;
                TuneEnd {
                    vtune,
                    zero_ghz: Some(frequency / 1e9),
                    startup_ratio: -half.z1.re / half.z2.re,
                    r1_ohm: half.z1.re,
                    r2_ohm: half.z2.re,
                    common_ratio,
                    swing: Some(swing),
                    output: Some(output),
                    core_vbc_peak_v: Some(core_vbc_peak(&operating, &swing, &output)),
                    buffer_vbc_peak_v: Some(buffer_vbc_peak(&operating, &output)),
                }
            }
            None => TuneEnd {
                vtune,
                zero_ghz: None,
                startup_ratio: 0.0,
                r1_ohm: 0.0,
                r2_ohm: 0.0,
                common_ratio,
                swing: None,
                output: None,
                core_vbc_peak_v: None,
                buffer_vbc_peak_v: None,
            },
        });
    }
    let cpi_effective_ff = inside(per_emitter, &hbt.current_ma, &hbt.cbe_intrinsic_ff, "core current per emitter (mA)")? * vco.transistors.core_emitters as f64;
    Ok(CornerSizing { corner: corner.to_string(), operating, ends, cpi_effective_ff })
}

pub fn size(vco: &Vco, table: &DeviceTable) -> Result<Vec<CornerSizing>, String> {
    CORNERS.iter().map(|corner| size_corner(vco, &table.corner[*corner], corner)).collect()
}

/// One planted fault of the plan: the description as the fault's TOML edit leaves it.
pub struct Fault {
    pub name: &'static str,
    pub vco: Vco,
    pub note: String,
}

/// Line length of L_B, marker and leads, um, as the layout counts it.
pub fn line_length_um(line: &Tfmsl) -> f64 {
    line.marked_length_um() + line.lead_length_um()
}

/// The outer side at which a square loop of the same strip, gap and leads is `fraction` of the line's length.
pub fn outer_for_fraction(line: &Tfmsl, fraction: f64) -> Result<f64, String> {
    let width = line.width_um;
    let gap = line.gap_um.ok_or_else(|| format!("{}: not a loop", line.name))?;
    let target = fraction * line_length_um(line) - line.lead_length_um();
    let side = (target + 4.0 * width + gap) / 4.0;
    if !((crate::primitives::tfmsl::loop_length_um(side, width, gap) - target).abs() < 1e-9 && side > 2.0 * width + gap) {
        return Err(format!("{}: no loop of {} um strip is {fraction} of its length", line.name, width));
    }
    Ok(side)
}

/// The TOML edit of the shorter-L_B fault: lines.base.outer_um at 60 % of today's line length, or the shortest
/// loop above it that the description accepts, in 0.5 um steps, as the fault patch draws it.
pub fn shorter_base(vco: &Vco) -> Result<(Vco, String), String> {
    let base = vco.base_line();
    let wanted = outer_for_fraction(&base, 0.6)?;
    let mut shorter = vco.clone();
    shorter.lines.base.outer_um = (wanted * 2.0).ceil() / 2.0;
    while shorter.validate().is_err() {
        shorter.lines.base.outer_um += 0.5;
        if shorter.lines.base.outer_um >= vco.lines.base.outer_um {
            return Err(format!("{}: no drawable loop shorter than the design's", base.name));
        }
    }
    let drawn = line_length_um(&shorter.base_line());
    let note = format!(
        "outer {} um for {drawn:.1} of {:.1} um of line ({:.0} %); 60 % would be {wanted:.1} um outside, which the description refuses",
        shorter.lines.base.outer_um,
        line_length_um(&base),
        100.0 * drawn / line_length_um(&base)
    );
    Ok((shorter, note))
}

pub fn faults(vco: &Vco) -> Result<Vec<Fault>, String> {
    let mut halved = vco.clone();
    halved.varactor.fingers = (vco.varactor.fingers / 2).max(1);
    let mut quarter = vco.clone();
    quarter.bias.tail_copies = (vco.bias.tail_copies / 4).max(1);
    let (shorter, note) = shorter_base(vco)?;
    Ok(vec![
        Fault { name: "varactor fingers halved", note: format!("fingers {}", halved.varactor.fingers), vco: halved },
        Fault { name: "tail current at one quarter", note: format!("tail_copies {}", quarter.bias.tail_copies), vco: quarter },
        Fault { name: "L_B at its shortest drawable loop", vco: shorter, note },
    ])
}

pub fn electrical_length_rad(line: &ModelLine, frequency: f64) -> f64 {
    2.0 * PI * frequency * (line.values.inductance * line.values.capacitance).sqrt() * line.length
}

// AGAINST NGSPICE

/// One hand figure against the same figure from a simulation: within `limit_pct`, or within a factor where
/// `factor` is given.
pub fn agrees(hand: f64, simulated: f64, limit_pct: Option<f64>, factor: Option<f64>) -> Result<bool, String> {
    if !(hand.is_finite() && simulated.is_finite() && simulated != 0.0) {
        return Err(format!("cannot compare {hand} with {simulated}"));
    }
    if hand.signum() != simulated.signum() {
        return Ok(false);
    }
    Ok(match (limit_pct, factor) {
        (Some(limit), _) => ((hand / simulated - 1.0) * 100.0).abs() <= limit,
        (None, Some(factor)) => (hand / simulated).max(simulated / hand) <= factor,
        (None, None) => return Err("no bound given".to_string()),
    })
}

#[cfg(test)]
mod tests {
    use super::*;

    pub const SMALL: &str = include_str!("../../../tests/cases/sizing/devices_small.toml");

    fn design() -> Vco {
        Vco::parse(include_str!("../../../designs/vco38.toml"), "vco38").unwrap()
    }

    #[test]
    fn table_reads_and_refuses_bad_input() {
        assert!(DeviceTable::parse(SMALL, "small").is_ok());
        let garbled = SMALL.replacen("vcc = 2.5", "vcc = \"high\"", 1);
        assert!(DeviceTable::parse(&garbled, "garbled").is_err());
        let negative = SMALL.replacen("c_tune0_ff = [2.0, ", "c_tune0_ff = [-2.0, ", 1);
        assert!(DeviceTable::parse(&negative, "negative").unwrap_err().contains("varactor.c_tune0_ff"));
        let missing = SMALL.replace("[corner.fast_cold", "[corner.other");
        assert!(DeviceTable::parse(&missing, "missing").unwrap_err().contains("no corner fast_cold"));
        let short = SMALL.replacen("vbe_v = [0.80, 0.85, 0.90, 0.95]", "vbe_v = [0.80, 0.85, 0.90]", 1);
        assert!(DeviceTable::parse(&short, "short").unwrap_err().contains("3 values"));
    }

    #[test]
    fn varactor_table_holds_the_tune_ends_only() {
        let table = DeviceTable::parse(SMALL, "small").unwrap();
        let varactor = &table.corner["tt"].varactor;
        let (low, _) = varactor.at(0.0, 0.5).unwrap();
        let (high, _) = varactor.at(2.0, 0.5).unwrap();
        assert!(low != high);
        assert!(varactor.at(1.0, 0.5).unwrap_err().contains("not 1 V"));
    }

    #[test]
    fn interpolation_holds_its_range() {
        let xs = [1.0, 2.0, 4.0];
        let ys = [10.0, 20.0, 0.0];
        assert_eq!(inside(1.5, &xs, &ys, "x").unwrap(), 15.0);
        assert_eq!(inside(3.0, &xs, &ys, "x").unwrap(), 10.0);
        assert!(inside(0.99, &xs, &ys, "x").is_err());
        assert!(inside(4.01, &xs, &ys, "x").is_err());
        // Vbe over ln(I): 60 mV a decade carries on past the end.
        let currents = [1.0, 10.0];
        let volts = [0.80, 0.86];
        assert!((logarithmic(100.0, &currents, &volts) - 0.92).abs() < 1e-9);
    }

    // Hand calculation on the small table at tt (VCC 2.5 V, 27 C, sheet 250 ohm, contacts 70 ohm um):
    //   R_P w 2 l 2: 250 + 35 = 285 ohm; start-up w 0.5 l 200: 100000 + 140 = 100140 ohm; RT l 4.94: 1305 ohm
    //   VT = 25.865 mV; I R_P = VT ln(8 (I + I_su) / I) with I_su = (2.5 - Vbe(I + I_su)) / 100140
    //     gives I = 0.1962 mA, I_su = 16.96 uA and Vb1 = 0.7977 + 0.2561 = 1.0555 V
    //   the tail density I / 20 um = 9.81 uA/um gives a copy ratio of 0.69 + 0.05 * 4.81 / 15 = 0.7060,
    //     so a side of 40 I 0.7060 = 5.541 mA
    //   Vvar: top 250 * 6.67 + 70 = 1737.5, bottom 250 * 6.15 + 70 = 1607.5, tune 250 * 9.6 + 70 = 2470 ohm
    //     Vvar(0) = 2.5/1737.5 / (1/1737.5 + 1/1607.5 + 1/2470) = 0.0014388 / 0.0016025 = 0.8979 V
    #[test]
    fn bias_matches_hand_calculation() {
        let table = DeviceTable::parse(SMALL, "small").unwrap();
        let tt = &table.corner["tt"];
        let vco = design();
        assert!((vvar(&vco, tt, 0.0) - 0.8979).abs() < 1e-3, "{}", vvar(&vco, tt, 0.0));
        let point = operating(&vco, tt).unwrap();
        assert!((point.reference_ma - 0.1962).abs() < 1e-4, "{}", point.reference_ma);
        let ratio = 0.69 + 0.05 * (point.reference_ma * 1e3 / 20.0 - 5.0) / 15.0;
        assert!((point.side_ma - 40.0 * point.reference_ma * ratio).abs() < 1e-9, "{}", point.side_ma);
        assert!((point.side_ma - 5.541).abs() < 2e-3, "{}", point.side_ma);
        assert!((point.vb1 - 1.0555).abs() < 1e-4, "{}", point.vb1);
        let core_vbe = logarithmic(point.side_ma / 10.0, &tt.hbt.current_ma, &tt.hbt.vbe_v);
        assert!((point.tank - (point.vb1 - core_vbe)).abs() < 1e-12);
        assert!((point.vce_core - (point.collector - point.tank)).abs() < 1e-12 && point.vce_core > 0.0);
        assert!(point.vb2 < 2.5 && point.vb2 > point.collector);
    }

    // The Vb2 node: what RB2T and the two sources bring in leaves through RB2M, and the diode and RB2M feed RB2B.
    #[test]
    fn vb2_balances_its_nodes() {
        let table = DeviceTable::parse(SMALL, "small").unwrap();
        let vco = design();
        for corner in CORNERS {
            let devices = &table.corner[corner];
            let point = operating(&vco, devices).unwrap();
            let ohms = |resistor| resistance(resistor, devices.rppd);
            let (top, middle, bottom) = (ohms(vco.bias.buffer_top), ohms(vco.bias.buffer_middle), ohms(vco.bias.buffer_bottom));
            let into = (devices.vcc - point.vb2) / top + 2.0 * point.reference_ma * 1e-3;
            let m = point.vb2 - into * middle;
            let diode = junction_current_ma(devices.vcc - m, &devices.hbt.current_ma, &devices.hbt.vbe_v) * 1e-3;
            assert!((diode + into - m / bottom).abs() < 1e-8, "{corner}: {diode} {into} {}", m / bottom);
        }
    }

    #[test]
    fn junction_current_inverts_the_table() {
        let currents = [0.2, 1.0, 2.0, 3.0];
        let volts = [0.80, 0.85, 0.90, 0.95];
        assert!((junction_current_ma(0.875, &currents, &volts) - 2f64.sqrt()).abs() < 1e-9);
        assert!((junction_current_ma(0.74, &currents, &volts) - logarithmic_inverse_check(0.74)).abs() < 1e-9);
        assert_eq!(junction_current_ma(-0.1, &currents, &volts), 0.0);
    }

    // Below the table the line through its first two points carries on: 50 mV over ln 5.
    fn logarithmic_inverse_check(vbe: f64) -> f64 {
        0.2 * ((vbe - 0.80) / 0.05 * 5f64.ln()).exp()
    }

    #[test]
    fn zero_is_a_rising_crossing_with_negative_r1() {
        let table = DeviceTable::parse(SMALL, "small").unwrap();
        let vco = design();
        let tt = &table.corner["tt"];
        let point = operating(&vco, tt).unwrap();
        let circuit = Circuit::new(&vco, tt, &point, 0.0).unwrap();
        let (zero, half) = circuit.zero(10e9, 76e9).expect("a zero");
        assert!((half.z1.im + half.z2.im).abs() < 2.0, "{half:?}");
        assert!(half.z1.re < 0.0 && half.z2.re > 0.0);
        assert!(zero > 10e9 && zero < 76e9);
    }

    #[test]
    fn more_varactor_lowers_the_frequency() {
        let table = DeviceTable::parse(SMALL, "small").unwrap();
        let vco = design();
        let mut more = vco.clone();
        more.varactor.fingers *= 2;
        let low = |design: &Vco| size_corner(design, &table.corner["tt"], "tt").unwrap().ends[0].zero_ghz.unwrap();
        assert!(low(&more) < low(&vco));
    }

    #[test]
    fn shorter_base_line_raises_the_frequency() {
        let table = DeviceTable::parse(SMALL, "small").unwrap();
        let vco = design();
        let fault = faults(&vco).unwrap().into_iter().find(|fault| fault.name.starts_with("L_B")).unwrap();
        let centre = |design: &Vco| size_corner(design, &table.corner["tt"], "tt").unwrap().centre_ghz();
        // the drawable fault loop is 83 % of the line, about 8 % up in ngspice
        assert!(centre(&fault.vco) > 1.05 * centre(&vco), "{} {}", centre(&fault.vco), centre(&vco));
    }

    fn point() -> Operating {
        Operating {
            vcc: 2.5,
            reference_ma: 0.2,
            side_ma: 8.0,
            vb1: 1.2,
            tank: 0.3,
            vb2: 2.4,
            collector: 1.6,
            vce_core: 1.3,
            vce_buffer: 0.9,
            vce_reference: 0.8,
            idd_ma: 18.0,
            rise_k: 10.0,
        }
    }

    // 1.5 x 8 mA = 12 mA of emitter current; 100 ohm a amp to the base gives 1.2 V against a clamp of 0.45 V,
    // so every swing scales by 0.45/1.2: tank 50 ohm -> 0.225 V, gate 40 ohm -> 0.18 V.
    #[test]
    fn limiter_clamp_scales_every_swing() {
        let half = Half { z1: complex(-10.0, 0.0), z2: complex(3.0, 50.0), tank_per_amp: 50.0, base_per_amp: 100.0, gate_per_amp: 40.0 };
        let clamped = swing(&half, &point(), 0.45, 0.9, 0.0);
        assert!(clamped.limited);
        assert!((clamped.base_v - 0.45).abs() < 1e-9 && (clamped.tank_v - 0.225).abs() < 1e-9 && (clamped.gate_v - 0.18).abs() < 1e-9);
        assert!((clamped.oxide_peak_v - 1.08).abs() < 1e-9 && (clamped.base_peak_v - 1.65).abs() < 1e-9);
        let free = swing(&half, &point(), 1.3, 0.9, 0.0);
        assert!(!free.limited && (free.base_v - 1.2).abs() < 1e-9);
    }

    // On the small table at tt, 12 mA on 4 emitters is 3 mA each: Vbe 0.95 V, so the clamp is 0.475 V.
    #[test]
    fn limiter_clamps_just_over_and_not_just_under() {
        let table = DeviceTable::parse(SMALL, "small").unwrap();
        let hbt = &table.corner["tt"].hbt;
        let clamp = limiter_clamp(12.0, 4, &hbt.current_ma, &hbt.vbe_v).unwrap();
        assert!((clamp - 0.475).abs() < 1e-9, "{clamp}");
        let half = |base_per_amp: f64| Half { z1: complex(-10.0, 0.0), z2: complex(3.0, 50.0), tank_per_amp: 50.0, base_per_amp, gate_per_amp: 40.0 };
        // 12 mA into 39.5 ohm is 0.474 V; into 39.7 ohm, 0.4764 V
        let under = swing(&half(39.5), &point(), clamp, 0.9, 0.0);
        assert!(!under.limited && (under.base_v - 0.474).abs() < 1e-9);
        let over = swing(&half(39.7), &point(), clamp, 0.9, 0.0);
        assert!(over.limited && (over.base_v - clamp).abs() < 1e-9);
        // 6 mA is 1.5 mA an emitter, between 0.85 V at 1 mA and 0.90 V at 2 mA in ln(I)
        let lower = limiter_clamp(6.0, 4, &hbt.current_ma, &hbt.vbe_v).unwrap();
        assert!((lower - 0.5 * (0.85 + 0.05 * 1.5f64.ln() / 2f64.ln())).abs() < 1e-9, "{lower}");
    }

    #[test]
    fn limiter_refuses_a_missing_or_falling_table() {
        let currents = [0.2, 1.0, 2.0, 3.0];
        assert!(limiter_clamp(12.0, 4, &currents, &[]).unwrap_err().contains("two points"));
        assert!(limiter_clamp(12.0, 4, &[], &[]).is_err());
        assert!(limiter_clamp(12.0, 4, &currents, &[0.80, 0.85, 0.90]).is_err());
        assert!(limiter_clamp(12.0, 4, &currents, &[0.80, 0.90, 0.85, 0.95]).unwrap_err().contains("rise"));
        assert!(limiter_clamp(12.0, 4, &currents, &[0.80, 0.85, 0.85, 0.95]).is_err());
        assert!(limiter_clamp(12.0, 4, &[0.2, 2.0, 1.0, 3.0], &[0.80, 0.85, 0.90, 0.95]).is_err());
        assert!(limiter_clamp(12.0, 4, &currents, &[0.80, f64::NAN, 0.90, 0.95]).is_err());
        assert!(limiter_clamp(0.0, 4, &currents, &[0.80, 0.85, 0.90, 0.95]).is_err());
    }

    // L_B today: 4 * 100 - 4 * 20 - 5 = 315 um in the marker and 40 um of leads, 355 um; 60 % is 213 um, so
    // 4 s - 85 = 173 and s = 64.5 um, under the 85 um that 20 um leads and a 5 um gap need; 85 um gives
    // 255 + 40 = 295 um, 83 %, the loop of tests/faults/vco_base_line_short.patch.
    #[test]
    fn shorter_base_is_the_shortest_drawable_loop() {
        let vco = design();
        let (shorter, note) = shorter_base(&vco).unwrap();
        assert_eq!(shorter.lines.base.outer_um, 85.0);
        assert!(shorter.validate().is_ok());
        assert!(note.contains("295.0 of 355.0") && note.contains("64.5"), "{note}");
        let mut just_under = shorter.clone();
        just_under.lines.base.outer_um = 84.5;
        assert!(just_under.validate().is_err());
        let mut wide = vco.clone();
        wide.lines.base.outer_um = 200.0;
        let (long, _) = shorter_base(&wide).unwrap();
        assert!((line_length_um(&long.base_line()) / line_length_um(&wide.base_line()) - 0.6).abs() < 0.01);
        let mut tight = vco.clone();
        tight.lines.base.outer_um = 85.0;
        assert!(shorter_base(&tight).is_err());
    }

    // Core: base 0.45 + collector 0.08 - (1.6 - 1.2) = 0.13 V. Buffer: 0.3 - (2.5 - 2.4) = 0.2 V.
    #[test]
    fn vbc_peaks_from_the_swings() {
        let half = Half { z1: complex(-10.0, 0.0), z2: complex(3.0, 50.0), tank_per_amp: 50.0, base_per_amp: 100.0, gate_per_amp: 40.0 };
        let swung = swing(&half, &point(), 0.45, 0.9, 0.0);
        let out = Output { core_collector_v: 0.08, buffer_collector_v: 0.3, buffer_headroom_v: 0.6, port_dbm: 0.0 };
        assert!((core_vbc_peak(&point(), &swung, &out) - 0.13).abs() < 1e-9);
        assert!((buffer_vbc_peak(&point(), &out) - 0.2).abs() < 1e-9);
    }

    #[test]
    fn port_power_follows_the_current_squared() {
        let table = DeviceTable::parse(SMALL, "small").unwrap();
        let vco = design();
        let tt = &table.corner["tt"];
        let full = operating(&vco, tt).unwrap();
        // a half keeps the buffer inside the small table
        let half = Operating { side_ma: full.side_ma / 2.0, ..full };
        let high = output(&vco, tt, &full, 38e9).unwrap();
        let low = output(&vco, tt, &half, 38e9).unwrap();
        assert!(((high.port_dbm - low.port_dbm) - 20.0 * 2f64.log10()).abs() < 0.5, "{high:?} {low:?}");
        assert!(high.port_dbm.is_finite() && high.buffer_headroom_v < full.vce_buffer);
    }

    #[test]
    fn agreement_bounds_both_ways() {
        assert!(agrees(1.049, 1.0, Some(5.0), None).unwrap());
        assert!(!agrees(1.051, 1.0, Some(5.0), None).unwrap());
        assert!(!agrees(0.949, 1.0, Some(5.0), None).unwrap());
        assert!(agrees(1.99, 1.0, None, Some(2.0)).unwrap());
        assert!(!agrees(0.49, 1.0, None, Some(2.0)).unwrap());
        assert!(!agrees(-1.0, 1.0, None, Some(2.0)).unwrap());
        assert!(agrees(1.0, f64::NAN, Some(5.0), None).is_err());
    }
}
