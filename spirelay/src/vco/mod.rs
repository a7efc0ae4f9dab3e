//! The millimetre-wave VCO: a differential negative-resistance core with capacitive degeneration, a
//! common-base buffer and two output branches a side, described in TOML and written as a SPICE cell.

pub mod layout;
pub mod sizing;

use crate::primitives::tfmsl::{Shape, Tfmsl};
use crate::views::spice::si;
use serde::Deserialize;
use std::path::Path;

pub const PORTS: [&str; 7] = ["VCC", "GND", "VTUNE", "OUT1P", "OUT1N", "OUT2P", "OUT2N"];
pub const SIDES: [&str; 2] = ["p", "n"];

const LOOP_GAP_UM: f64 = 5.0;
const PLANE_MARGIN_UM: f64 = 40.0;
const MAX_FINGERS: usize = 256;
const MAX_TUNE_BYPASS_UNITS: usize = 32;
const MIM_SIDE_UM: (f64, f64) = (5.0, 75.0); // kept inside the kit model's valid range
const RPPD_MIN_UM: f64 = 0.5;

/// One transmission line of the VCO, drawn as a square one-turn TFMSL loop.
#[derive(Debug, Clone, Copy, PartialEq, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct LineSize {
    pub width_um: f64,
    pub outer_um: f64,
    pub lead_um: f64,
}

#[derive(Debug, Clone, Copy, PartialEq, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Lines {
    pub base: LineSize,      // L_B
    pub emitter: LineSize,   // L_E
    pub collector: LineSize, // L_C1
    pub output1: LineSize,   // L_C2
    pub output2: LineSize,   // L_C3
    pub port: LineSize,      // L_O1 and L_O2, from each coupling MIM to its port
}

#[derive(Debug, Clone, Copy, PartialEq, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Transistors {
    pub core_emitters: usize,
    pub buffer_emitters: usize,
    pub limiter_emitters: usize,
    pub reference_emitters: usize,
    pub ptat_emitters: usize,
}

#[derive(Debug, Clone, Copy, PartialEq, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Varactor {
    pub fingers: usize,
    pub finger_width_um: f64,
    pub finger_length_um: f64,
    pub series_cap_um: f64,
    pub bias_width_um: f64,
    pub bias_length_um: f64,
}

#[derive(Debug, Clone, Copy, PartialEq, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Capacitors {
    pub base_emitter_um: f64,
    pub coupling_um: f64,
    pub collector_shunt_um: f64,
    pub bypass_um: f64,
    pub bypass_units: usize,
    pub tune_bypass_um: f64,
    pub tune_bypass_units: usize, // both halves' together
}

/// A resistor of the bias network: rppd with b = 0.
#[derive(Debug, Clone, Copy, PartialEq, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Resistor {
    pub width_um: f64,
    pub length_um: f64,
}

#[derive(Debug, Clone, Copy, PartialEq, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Bias {
    pub ptat: Resistor,
    pub startup: Resistor,
    pub source_width_um: f64,
    pub source_length_um: f64,
    pub source_fingers: usize,
    pub mirror_width_um: f64,
    pub mirror_length_um: f64,
    pub mirror_fingers: usize,
    pub tail_copies: usize,
    pub tank_reference: Resistor,
    pub buffer_top: Resistor,
    pub buffer_middle: Resistor,
    pub buffer_bottom: Resistor,
    pub buffer_sources: usize,
    pub common_mode_loss: Resistor,
    pub varactor_top: Resistor,
    pub varactor_bottom: Resistor,
    pub varactor_tune: Resistor,
}

#[derive(Debug, Clone, PartialEq, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Vco {
    pub name: String,
    pub design_frequency_ghz: f64,
    pub transistors: Transistors,
    pub lines: Lines,
    pub varactor: Varactor,
    pub capacitors: Capacitors,
    pub bias: Bias,
    pub layout: layout::Floorplan,
}

#[derive(Debug, Clone, PartialEq, Deserialize)]
#[serde(deny_unknown_fields)]
struct Design {
    vco: Vco,
}

impl Vco {
    pub fn parse(text: &str, origin: &str) -> Result<Vco, String> {
        let design: Design = toml::from_str(text).map_err(|error| format!("{origin}: {error}"))?;
        let vco = design.vco;
        vco.validate().map_err(|errors| format!("{origin}: {errors}"))?;
        Ok(vco)
    }

    pub fn read(path: &Path) -> Result<Vco, String> {
        let text = std::fs::read_to_string(path).map_err(|error| format!("{}: {error}", path.display()))?;
        Vco::parse(&text, &path.display().to_string())
    }

    /// Every fault of the description at once, one a line.
    pub fn validate(&self) -> Result<(), String> {
        let mut errors = Vec::new();
        let name = &self.name;
        if name.is_empty() || !name.chars().all(|c| c.is_ascii_alphanumeric() || c == '_') || name.starts_with(|c: char| c.is_ascii_digit()) {
            errors.push(format!("cell name '{name}' must be letters, digits and underscores, starting with a letter"));
        }
        if !(self.design_frequency_ghz.is_finite() && (10.0..=100.0).contains(&self.design_frequency_ghz)) {
            errors.push(format!("design frequency {} GHz is outside 10 to 100 GHz", self.design_frequency_ghz));
        }
        for (line, _) in self.lines() {
            if let Err(error) = line.validate() {
                errors.push(error);
            }
        }
        let transistors = self.transistors;
        for (field, emitters) in [
            ("core_emitters", transistors.core_emitters),
            ("buffer_emitters", transistors.buffer_emitters),
            ("limiter_emitters", transistors.limiter_emitters),
            ("reference_emitters", transistors.reference_emitters),
            ("ptat_emitters", transistors.ptat_emitters),
        ] {
            if !(1..=10).contains(&emitters) {
                errors.push(format!("transistors.{field} = {emitters}: npn13G2 takes 1 to 10 emitters"));
            }
        }
        if transistors.ptat_emitters < 2 {
            errors.push(format!("transistors.ptat_emitters = {}: the PTAT pair needs a ratio of at least 2", transistors.ptat_emitters));
        }
        let varactor = self.varactor;
        if !(1..=MAX_FINGERS).contains(&varactor.fingers) {
            errors.push(format!("varactor.fingers = {}: must be 1 to {MAX_FINGERS}", varactor.fingers));
        }
        check_size(&mut errors, "varactor.finger_width_um", varactor.finger_width_um, 0.15, 10.0);
        check_size(&mut errors, "varactor.finger_length_um", varactor.finger_length_um, 0.13, 1.0);
        for (field, side) in [
            ("varactor.series_cap_um", varactor.series_cap_um),
            ("capacitors.base_emitter_um", self.capacitors.base_emitter_um),
            ("capacitors.coupling_um", self.capacitors.coupling_um),
            ("capacitors.collector_shunt_um", self.capacitors.collector_shunt_um),
            ("capacitors.bypass_um", self.capacitors.bypass_um),
            ("capacitors.tune_bypass_um", self.capacitors.tune_bypass_um),
        ] {
            check_size(&mut errors, field, side, MIM_SIDE_UM.0, MIM_SIDE_UM.1);
        }
        if !(1..=16).contains(&self.capacitors.bypass_units) {
            errors.push(format!("capacitors.bypass_units = {}: must be 1 to 16", self.capacitors.bypass_units));
        }
        let tune_units = self.capacitors.tune_bypass_units;
        if !(2..=MAX_TUNE_BYPASS_UNITS).contains(&tune_units) || tune_units % 2 != 0 {
            errors.push(format!("capacitors.tune_bypass_units = {tune_units}: must be an even number from 2 to {MAX_TUNE_BYPASS_UNITS}, half a side"));
        }
        let bias = self.bias;
        check_size(&mut errors, "bias.mirror_width_um", bias.mirror_width_um, 0.15, 200.0);
        check_size(&mut errors, "bias.mirror_length_um", bias.mirror_length_um, 0.13, 10.0);
        check_size(&mut errors, "bias.source_width_um", bias.source_width_um, 0.15, 200.0);
        check_size(&mut errors, "bias.source_length_um", bias.source_length_um, 0.13, 10.0);
        for (field, count, most) in [
            ("bias.mirror_fingers", bias.mirror_fingers, 64),
            ("bias.source_fingers", bias.source_fingers, 64),
            ("bias.tail_copies", bias.tail_copies, 128),
            ("bias.buffer_sources", bias.buffer_sources, 16),
        ] {
            if !(1..=most).contains(&count) {
                errors.push(format!("{field} = {count}: must be 1 to {most}"));
            }
        }
        for (field, resistor) in self.resistors() {
            check_size(&mut errors, &format!("{field}.width_um"), resistor.width_um, RPPD_MIN_UM, 20.0);
            check_size(&mut errors, &format!("{field}.length_um"), resistor.length_um, RPPD_MIN_UM, 200.0);
        }
        check_size(&mut errors, "varactor.bias_width_um", varactor.bias_width_um, RPPD_MIN_UM, 20.0);
        check_size(&mut errors, "varactor.bias_length_um", varactor.bias_length_um, RPPD_MIN_UM, 200.0);
        if errors.is_empty() {
            Ok(())
        } else {
            Err(errors.join("\n  "))
        }
    }

    /// Every bias resistor as the schematic names it, with its two nets.
    pub fn resistors_by_instance(&self) -> Vec<(&'static str, &'static str, &'static str, Resistor)> {
        let bias = self.bias;
        vec![
            ("RP", "pe", "GND", bias.ptat),
            ("RSU", "VCC", "pb", bias.startup),
            ("RT", "nt", "GND", bias.tank_reference),
            ("RB2T", "VCC", "vb2", bias.buffer_top),
            ("RB2M", "vb2", "m", bias.buffer_middle),
            ("RB2B", "m", "GND", bias.buffer_bottom),
            ("RCMB", "bref", "vb1f", bias.common_mode_loss),
            ("RCMT", "tail", "tailc", bias.common_mode_loss),
            ("RVVT", "VCC", "vvar", bias.varactor_top),
            ("RVVB", "vvar", "GND", bias.varactor_bottom),
            ("RVVTU", "VTUNE", "vvar", bias.varactor_tune),
        ]
    }

    fn resistors(&self) -> [(&'static str, Resistor); 10] {
        let bias = self.bias;
        [
            ("bias.ptat", bias.ptat),
            ("bias.startup", bias.startup),
            ("bias.tank_reference", bias.tank_reference),
            ("bias.common_mode_loss", bias.common_mode_loss),
            ("bias.buffer_top", bias.buffer_top),
            ("bias.buffer_middle", bias.buffer_middle),
            ("bias.buffer_bottom", bias.buffer_bottom),
            ("bias.varactor_top", bias.varactor_top),
            ("bias.varactor_bottom", bias.varactor_bottom),
            ("bias.varactor_tune", bias.varactor_tune),
        ]
    }

    /// The five lines as TFMSL loops, named after the cell, with their schematic instance prefix.
    pub fn lines(&self) -> Vec<(Tfmsl, &'static str)> {
        let lines = self.lines;
        [(lines.base, "LB"), (lines.emitter, "LE"), (lines.collector, "LC1"), (lines.output1, "LC2"), (lines.output2, "LC3"), (lines.port, "LO1"), (lines.port, "LO2")]
            .into_iter()
            .map(|(size, prefix)| {
                let line = Tfmsl {
                    name: format!("{}_{}", self.name, prefix.to_lowercase()),
                    shape: Shape::Loop,
                    width_um: size.width_um,
                    outer_width_um: Some(size.outer_um),
                    outer_depth_um: Some(size.outer_um),
                    gap_um: Some(LOOP_GAP_UM),
                    length_um: None,
                    lead_um: size.lead_um,
                    plane_margin_um: PLANE_MARGIN_UM,
                    design_frequency_ghz: self.design_frequency_ghz,
                };
                (line, prefix)
            })
            .collect()
    }

    /// The base line L_B, which the zin bench repeats as a lone instance.
    pub fn base_line(&self) -> Tfmsl {
        self.lines().remove(0).0
    }

    /// The schematic cell: kit devices and inductor2 lines only; sources and loads live in the benches.
    pub fn schematic(&self, source: &str) -> String {
        let mut text = format!("* {} schematic, written by spirelay from {source}\n", self.name);
        text.push_str(&format!(".subckt {} {}\n", self.name, PORTS.join(" ")));
        let lines = self.lines();
        let line = |prefix: &str, side: &str, a: &str, b: &str| -> String {
            let (tfmsl, _) = lines.iter().find(|(_, name)| *name == prefix).expect("described line");
            let mut instance = tfmsl.instance();
            instance.name = format!("X{prefix}{}", side.to_uppercase());
            instance.nodes = vec![a.to_string(), b.to_string(), "GND".to_string()];
            instance.line()
        };
        let transistors = self.transistors;
        let varactor = self.varactor;
        let capacitors = self.capacitors;
        let bias = self.bias;
        let mim = |name: &str, plus: &str, minus: &str, side: f64| format!("X{name} {plus} {minus} cap_cmim w={} l={}", um(side), um(side));
        let rppd = |name: &str, a: &str, b: &str, resistor: Resistor| {
            format!("X{name} {a} {b} GND rppd w={} l={} b=0", um(resistor.width_um), um(resistor.length_um))
        };
        let nmos = |name: &str, drain: &str, gate: &str| {
            format!("X{name} {drain} {gate} GND GND sg13_lv_nmos w={} l={} ng={}", um(bias.mirror_width_um), um(bias.mirror_length_um), bias.mirror_fingers)
        };
        let pmos = |name: &str, drain: &str, gate: &str| {
            format!("X{name} {drain} {gate} VCC VCC sg13_hv_pmos w={} l={} ng={}", um(bias.source_width_um), um(bias.source_length_um), bias.source_fingers)
        };
        for side in SIDES {
            let out = side.to_uppercase();
            text.push_str(&format!("* HALF {out}\n"));
            text.push_str(&format!("XQ1{out} c1{side} b1{side} e1{side} GND npn13G2 Nx={}\n", transistors.core_emitters));
            text.push_str(&(line("LB", side, &format!("b1{side}"), "vb1f") + "\n"));
            text.push_str(&(mim(&format!("CBE{out}"), &format!("b1{side}"), &format!("e1{side}"), capacitors.base_emitter_um) + "\n"));
            text.push_str(&(mim(&format!("CS{out}"), &format!("e1{side}"), &format!("g1{side}"), varactor.series_cap_um) + "\n"));
            // One instance a finger keeps the RF card's per-instance gate resistance; m is the kit's own multiplier.
            text.push_str(&format!(
                "XV{out} VTUNE g1{side} VTUNE GND sg13_lv_nmos w={} l={} ng=1 m={} rfmode=1\n",
                um(varactor.finger_width_um),
                um(varactor.finger_length_um),
                varactor.fingers
            ));
            text.push_str(&(rppd(&format!("RG{out}"), &format!("g1{side}"), "vvar", Resistor { width_um: varactor.bias_width_um, length_um: varactor.bias_length_um }) + "\n"));
            text.push_str(&(line("LE", side, &format!("e1{side}"), "tail") + "\n"));
            // The core collector is wired straight to the buffer emitter; a line there swings the collector against the base.
            text.push_str(&format!("XQ3{out} c3{side} vb2 c1{side} GND npn13G2 Nx={}\n", transistors.buffer_emitters));
            text.push_str(&(line("LC1", side, &format!("c3{side}"), "VCC") + "\n"));
            text.push_str(&(mim(&format!("CC{out}"), &format!("c3{side}"), "GND", capacitors.collector_shunt_um) + "\n"));
            text.push_str(&(line("LC2", side, &format!("c3{side}"), &format!("o1{side}")) + "\n"));
            text.push_str(&(line("LC3", side, &format!("c3{side}"), &format!("o2{side}")) + "\n"));
            // Each port's 50 ohm path starts at its coupling MIM, so the run to the pin is a line and not a lead.
            for branch in [1, 2] {
                text.push_str(&(mim(&format!("CD{branch}{out}"), &format!("o{branch}{side}"), &format!("d{branch}{side}"), capacitors.coupling_um) + "\n"));
                text.push_str(&(line(&format!("LO{branch}"), side, &format!("d{branch}{side}"), &format!("OUT{branch}{out}")) + "\n"));
            }
        }

        // The limiter conducts at about one Vbe between the bases, so the swing stops short of the core's collector.
        text.push_str("* LIMITER\n");
        text.push_str(&format!("XDLP b1p b1p b1n GND npn13G2 Nx={}\n", transistors.limiter_emitters));
        text.push_str(&format!("XDLN b1n b1n b1p GND npn13G2 Nx={}\n", transistors.limiter_emitters));

        // PTAT current from the Vbe difference of one and N emitters; the tail, Vb1 and Vb2 all take copies of it.
        text.push_str("* PTAT REFERENCE\n");
        text.push_str("XQP1 pb pb GND GND npn13G2 Nx=1\n");
        text.push_str(&format!("XQP2 pd pb pe GND npn13G2 Nx={}\n", transistors.ptat_emitters));
        // A diode drop keeps the wide device's Vce under the hbt_vce limit.
        text.push_str("XQPD pg pg pd GND npn13G2 Nx=1\n");
        text.push_str(&(rppd("RP", "pe", "GND", bias.ptat) + "\n"));
        text.push_str(&(pmos("MP1", "pb", "pg") + "\n"));
        text.push_str(&(pmos("MP2", "pg", "pg") + "\n"));
        // Without this leak the loop can rest at zero current.
        text.push_str(&(rppd("RSU", "VCC", "pb", bias.startup) + "\n"));
        text.push_str("* TAIL\n");
        text.push_str(&(pmos("MP3", "eref", "pg") + "\n"));
        text.push_str(&(nmos("MREF", "eref", "eref") + "\n"));
        for copy in 0..bias.tail_copies {
            text.push_str(&(nmos(&format!("MT{copy}"), "tail", "eref") + "\n"));
        }
        // Vb1 is a Vbe over a PTAT drop, so the tank sits near that drop and follows temperature with the swing.
        text.push_str("* VB1\n");
        text.push_str(&(pmos("MP4", "bref", "pg") + "\n"));
        text.push_str(&format!("XQREF bref bref nt GND npn13G2 Nx={}\n", transistors.reference_emitters));
        text.push_str(&(rppd("RT", "nt", "GND", bias.tank_reference) + "\n"));
        // Vb2 sits a fraction of a Vbe under VCC, lifted by PTAT sources, so it drops further at the cold corner.
        text.push_str("* VB2\n");
        text.push_str("XQX VCC VCC m GND npn13G2 Nx=1\n");
        text.push_str(&(rppd("RB2T", "VCC", "vb2", bias.buffer_top) + "\n"));
        text.push_str(&(rppd("RB2M", "vb2", "m", bias.buffer_middle) + "\n"));
        text.push_str(&(rppd("RB2B", "m", "GND", bias.buffer_bottom) + "\n"));
        for source in 0..bias.buffer_sources {
            text.push_str(&(pmos(&format!("MP5{source}"), "vb2", "pg") + "\n"));
        }
        text.push_str("* COMMON-MODE LOSS\n");
        text.push_str(&(rppd("RCMB", "bref", "vb1f", bias.common_mode_loss) + "\n"));
        text.push_str(&(rppd("RCMT", "tail", "tailc", bias.common_mode_loss) + "\n"));
        text.push_str("* VARACTOR GATE\n");
        text.push_str(&(rppd("RVVT", "VCC", "vvar", bias.varactor_top) + "\n"));
        text.push_str(&(rppd("RVVB", "vvar", "GND", bias.varactor_bottom) + "\n"));
        // Vvar also follows VTUNE, so with VCC off the gate sits part way up to the tune voltage.
        text.push_str(&(rppd("RVVTU", "VTUNE", "vvar", bias.varactor_tune) + "\n"));
        text.push_str("* BYPASS\n");
        for unit in 0..capacitors.bypass_units {
            for (name, node) in [("CB1", "bref"), ("CT", "tailc"), ("CB2", "vb2"), ("CVV", "vvar")] {
                text.push_str(&(mim(&format!("{name}{unit}"), node, "GND", capacitors.bypass_um) + "\n"));
            }
        }
        // VTUNE is a virtual ground of the differential mode only: the varactors' common-mode and even-harmonic current runs on it.
        for unit in 0..capacitors.tune_bypass_units {
            text.push_str(&(mim(&format!("CVT{unit}"), "VTUNE", "GND", capacitors.tune_bypass_um) + "\n"));
        }
        text.push_str(&format!(".ends {}\n", self.name));
        text
    }
}

pub const BENCHES: [&str; 5] = ["zin", "op", "tran", "heat", "mc"];

// TRANSIENT WINDOW
// 2 ns holds over 20 periods in its second half down to 20 GHz; the fixed step gives about 50 points a period.
const TRAN_STEP: &str = "0.5p";
const TRAN_STOP: &str = "2n";

const KICK: &str = "\n* KICK\n* One short pulse into one tank only, so the differential mode has to win on its own.\n\
                    Ikick 0 xdut.e1p pulse(0 1m 10p 5p 5p 10p 1)\n";
const PORT_VECTORS: &str = "let out1p = v(out1p)\nlet out1n = v(out1n)\nlet out2p = v(out2p)\nlet out2n = v(out2n)\n";

impl Vco {
    /// A plain ngspice deck for one bench; signoff supplies models, corner, {vdd} and the zin and op runs' {vtune}.
    pub fn deck(&self, bench: &str, source: &str) -> Result<String, String> {
        let cell = &self.name;
        let mut text = match bench {
            "zin" => "vco zin: base impedance, differential and common-mode drive\n".to_string(),
            "op" => "vco op: operating point of every npn13G2\n".to_string(),
            "tran" => "vco tran: oscillation at both tune ends\n".to_string(),
            "heat" => "vco heat: self-heating of every npn13G2 at the operating point\n".to_string(),
            "mc" => "vco mc: oscillation at Vtune 0 under mismatch\n".to_string(),
            other => return Err(format!("no bench named {other}; the VCO has {}", BENCHES.join(", "))),
        };
        text.push_str("* Generated by `spirelay bench`; change spirelay/src/vco/mod.rs and regenerate, never this file.\n");
        text.push_str(&format!("* Cell {cell} from {source}.\n"));
        text.push_str("Vcc vcc 0 {vdd}\n");
        let tune = if ["tran", "heat", "mc"].contains(&bench) { "0" } else { "{vtune}" };
        text.push_str(&format!("Vtune vtune 0 {tune}\n"));
        text.push_str(&format!("Xdut vcc 0 vtune out1p out1n out2p out2n {cell}\n"));
        for port in ["out1p", "out1n", "out2p", "out2n"] {
            text.push_str(&format!("Rload_{port} {port} 0 50\n"));
        }
        match bench {
            "zin" => {
                let mut lone = self.base_line().instance();
                lone.name = "XLBlone".to_string();
                lone.nodes = vec!["lone".to_string(), "0".to_string(), "0".to_string()];
                text.push_str("\n* DRIVE\n");
                text.push_str("Idrive_p 0 xdut.b1p dc 0 ac 1\nIdrive_n 0 xdut.b1n dc 0 ac 1 180\n");
                text.push_str("* A lone L_B, far end grounded, gives Y2; Y1 = Y_node - Y2 holds on an extracted netlist too.\n");
                text.push_str(&format!("{}\nIlone 0 lone dc 0 ac 1\n", lone.line()));
                let stop = 2.0 * self.design_frequency_ghz;
                let start = self.design_frequency_ghz / 4.0;
                let points = ((stop - start) * 10.0).round() as usize + 1;
                let sweep = format!("ac lin {points} {}g {}g", start, stop);
                let mut control = String::from("\n.control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n");
                for (mode, phase) in [("dm", "180"), ("cm", "0")] {
                    control.push_str(&format!("alter @Idrive_n[acphase] = {phase}\n{sweep}\n"));
                    control.push_str("let z2 = v(lone)\nlet z1 = 1/(1/v(xdut.b1p) - 1/z2)\n");
                    control.push_str("let r1 = real(z1)\nlet x1 = imag(z1)\nlet r2 = real(z2)\nlet x2 = imag(z2)\n");
                    control.push_str(&format!("wrdata zin_{mode}.dat r1 x1 r2 x2\n"));
                }
                control.push_str(".endc\n.end\n");
                text.push_str(&control);
            }
            "op" => {
                text.push_str("\n.control\nset num_threads=1\nop\n");
                let devices: Vec<&str> = NPN.iter().map(|(device, _, _)| *device).collect();
                for (device, collector, emitter) in NPN {
                    text.push_str(&format!("let vce_{device} = {} - {}\n", probe(collector), probe(emitter)));
                }
                let most = |prefix: &str| devices.iter().skip(1).fold(format!("{prefix}_{}", devices[0]), |worst, device| format!("max({worst}, {prefix}_{device})"));
                text.push_str(&format!("let vce_max = {}\n", most("vce")));
                text.push_str("let idd = -i(vcc)*1000\nlet tank = v(xdut.e1p)\nlet vvar = v(xdut.vvar)\n");
                text.push_str("echo \"vce_max_v = $&vce_max\"\n");
                text.push_str("echo \"idd_op_ma = $&idd\"\necho \"tank_v = $&tank\"\necho \"vvar_v = $&vvar\"\n");
                text.push_str("* Supply off with the tune port still at 2.0 V: the gate divider pulls the gate to ground.\n");
                text.push_str("alter Vcc dc = 0\nalter Vtune dc = 2\nop\n");
                text.push_str("let off_p = abs(v(xdut.g1p) - v(vtune))\nlet off_n = abs(v(xdut.g1n) - v(vtune))\nlet off = max(off_p, off_n)\n");
                text.push_str("echo \"vox_off_v = $&off\"\n");
                text.push_str(".endc\n.end\n");
            }
            // The thermal nodes lie inside the kit's device subcircuits, which only the schematic keeps by name,
            // so this bench runs on the schematic alone and op stays measurable on the extracted netlist.
            "heat" => {
                text.push_str("\n.control\nset num_threads=1\nop\n");
                let devices: Vec<&str> = NPN.iter().map(|(device, _, _)| *device).collect();
                for device in &devices {
                    // The kit model's thermal node holds the self-heating rise in kelvin.
                    text.push_str(&format!("let rise_{device} = v(xdut.{device}.t)\n"));
                }
                let most = devices.iter().skip(1).fold(format!("rise_{}", devices[0]), |worst, device| format!("max({worst}, rise_{device})"));
                text.push_str(&format!("let rise_max = {most}\necho \"junction_rise_k = $&rise_max\"\n"));
                text.push_str(".endc\n.end\n");
            }
            // One tune end only. Vtune 0 has the lowest frequency, so the window fits its record most tightly,
            // and with the same seeds its ports spread further apart than at 2.0 V.
            "mc" => {
                text.push_str(KICK);
                text.push_str("\n.control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n");
                text.push_str(&format!("tran {TRAN_STEP} {TRAN_STOP} 0 {TRAN_STEP}\n"));
                text.push_str(PORT_VECTORS);
                text.push_str("wrdata mc.dat out1p out1n out2p out2n\n");
                text.push_str(".endc\n.end\n");
            }
            _ => {
                text.push_str(KICK);
                text.push_str("\n.control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n");
                for (end, volts) in [("vt0", "0"), ("vt2", "2")] {
                    text.push_str(&format!("alter Vtune dc = {volts}\ntran {TRAN_STEP} {TRAN_STOP} 0 {TRAN_STEP}\n"));
                    text.push_str(PORT_VECTORS);
                    text.push_str("let idd = -i(vcc)\nlet vox1 = v(xdut.g1p) - v(vtune)\nlet vox2 = v(xdut.g1n) - v(vtune)\n");
                    text.push_str("let vbc1 = v(xdut.b1p) - v(xdut.c1p)\nlet vbc2 = v(xdut.b1n) - v(xdut.c1n)\n");
                    text.push_str("let vbc3 = v(xdut.vb2) - v(xdut.c3p)\nlet vbc4 = v(xdut.vb2) - v(xdut.c3n)\n");
                    text.push_str("let vce1 = v(xdut.c1p) - v(xdut.e1p)\nlet vce2 = v(xdut.c1n) - v(xdut.e1n)\n");
                    text.push_str("let vce3 = v(xdut.c3p) - v(xdut.c1p)\nlet vce4 = v(xdut.c3n) - v(xdut.c1n)\n");
                    text.push_str(&format!("wrdata tran_{end}.dat out1p out1n out2p out2n idd vox1 vox2 vbc1 vbc2 vbc3 vbc4 vce1 vce2 vce3 vce4\n"));
                }
                text.push_str(".endc\n.end\n");
            }
        }
        Ok(text)
    }
}

// Every npn13G2 of the schematic with its collector and emitter, for the hbt_vce row
const NPN: [(&str, &str, &str); 11] = [
    ("xq1p", "c1p", "e1p"),
    ("xq1n", "c1n", "e1n"),
    ("xq3p", "c3p", "c1p"),
    ("xq3n", "c3n", "c1n"),
    ("xdlp", "b1p", "b1n"),
    ("xdln", "b1n", "b1p"),
    ("xqp1", "pb", "GND"),
    ("xqp2", "pd", "pe"),
    ("xqpd", "pg", "pd"),
    ("xqref", "bref", "nt"),
    ("xqx", "VCC", "m"),
];

fn probe(node: &str) -> String {
    match node {
        "GND" => "0".to_string(),
        "VCC" => "v(vcc)".to_string(),
        inner => format!("v(xdut.{inner})"),
    }
}

fn um(value: f64) -> String {
    si(value * 1e-6)
}

fn check_size(errors: &mut Vec<String>, field: &str, value: f64, low: f64, high: f64) {
    if !(value.is_finite() && value >= low && value <= high) {
        errors.push(format!("{field} = {value}: must be a number of um from {low} to {high}"));
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    const DESIGN: &str = include_str!("../../../designs/vco38.toml");

    fn good() -> Vco {
        Vco::parse(DESIGN, "vco38").unwrap()
    }

    #[test]
    fn design_reads() {
        let vco = good();
        assert_eq!(vco.lines().len(), 7);
        assert!(vco.varactor.fingers > 0);
    }

    #[test]
    fn schematic_holds_kit_devices_and_lines_only() {
        let text = good().schematic("test");
        for line in text.lines().filter(|line| !line.starts_with('*') && !line.starts_with('.')) {
            let words: Vec<&str> = line.split_whitespace().collect();
            assert!(words[0].starts_with('X'), "{line}");
            let model = words.iter().find(|word| ["npn13G2", "sg13_lv_nmos", "sg13_hv_pmos", "cap_cmim", "rppd", "inductor2"].contains(word));
            assert!(model.is_some(), "not a kit device or line: {line}");
            assert!(!line.contains(" m=") || line.contains("sg13_lv_nmos"), "m= on an own subcircuit: {line}");
        }
        assert_eq!(text.matches("inductor2").count(), 14);
        assert!(text.contains(".subckt vco VCC GND VTUNE OUT1P OUT1N OUT2P OUT2N"));
    }

    #[test]
    fn the_op_bench_scans_every_npn_of_the_schematic() {
        let text = good().schematic("test");
        let mut drawn: Vec<(String, String, String)> = text
            .lines()
            .filter(|line| line.contains(" npn13G2 "))
            .map(|line| {
                let words: Vec<&str> = line.split_whitespace().collect();
                (words[0].to_lowercase(), words[1].to_string(), words[3].to_string())
            })
            .collect();
        let mut scanned: Vec<(String, String, String)> = NPN.iter().map(|(device, collector, emitter)| (device.to_string(), collector.to_string(), emitter.to_string())).collect();
        drawn.sort();
        scanned.sort();
        assert_eq!(drawn, scanned);
    }

    #[test]
    fn both_halves_are_alike() {
        let text = good().schematic("test");
        let half = |side: &str| -> Vec<String> {
            let upper = side.to_uppercase();
            let nodes = ["c1", "b1", "e1", "g1", "c3", "o1", "o2", "d1", "d2"];
            let start = text.find(&format!("* HALF {upper}\n")).expect("half section");
            let section = &text[start..];
            let end = section[1..].find("\n* ").map_or(section.len(), |at| at + 1);
            section[..end]
                .lines()
                .skip(1)
                .map(|line| {
                    line.split_whitespace()
                        .map(|word| match word.strip_suffix(side).or_else(|| word.strip_suffix(&upper)) {
                            Some(stem) if nodes.contains(&stem) || stem.starts_with('X') || stem.starts_with("OUT") => format!("{stem}#"),
                            _ => word.to_string(),
                        })
                        .collect::<Vec<_>>()
                        .join(" ")
                })
                .collect()
        };
        assert_eq!(half("p"), half("n"));
        assert_eq!(half("p").len(), 16);
    }

    #[test]
    fn decks_name_the_cell_and_their_files() {
        let vco = good();
        let zin = vco.deck("zin", "test").unwrap();
        assert!(zin.contains("wrdata zin_dm.dat") && zin.contains("wrdata zin_cm.dat") && zin.contains("{vtune}"));
        let base = vco.lines.base;
        let lone = format!("XLBlone lone 0 0 inductor2 w={}u s=5u d={}u", base.width_um, base.outer_um - 2.0 * base.width_um);
        assert!(zin.contains(&lone), "{zin}");
        let tran = vco.deck("tran", "test").unwrap();
        assert!(tran.contains("wrdata tran_vt0.dat") && tran.contains("wrdata tran_vt2.dat") && !tran.contains("{vtune}"));
        assert_eq!(tran.matches("Ikick").count(), 1);
        for end in ["vt0", "vt2"] {
            let columns = "out1p out1n out2p out2n idd vox1 vox2 vbc1 vbc2 vbc3 vbc4 vce1 vce2 vce3 vce4";
            assert!(tran.contains(&format!("wrdata tran_{end}.dat {columns}\n")), "{tran}");
        }
        for definition in [
            "let vbc3 = v(xdut.vb2) - v(xdut.c3p)",
            "let vbc4 = v(xdut.vb2) - v(xdut.c3n)",
            "let vce1 = v(xdut.c1p) - v(xdut.e1p)",
            "let vce2 = v(xdut.c1n) - v(xdut.e1n)",
            "let vce3 = v(xdut.c3p) - v(xdut.c1p)",
            "let vce4 = v(xdut.c3n) - v(xdut.c1n)",
        ] {
            assert_eq!(tran.matches(definition).count(), 2, "{definition}");
        }
        let op = vco.deck("op", "test").unwrap();
        assert!(op.contains("vce_max_v") && op.contains("vox_off_v") && op.contains("alter Vcc dc = 0"));
        assert!(!op.contains(".t)"), "op probes no thermal node, so it runs on the extracted netlist");
        let heat = vco.deck("heat", "test").unwrap();
        assert_eq!(heat.matches(".t)").count(), NPN.len());
        assert!(heat.contains("junction_rise_k") && heat.contains("Vtune vtune 0 0\n"));
        let mc = vco.deck("mc", "test").unwrap();
        assert!(mc.contains("Vtune vtune 0 0\n") && !mc.contains("alter Vtune") && !mc.contains("{vtune}"));
        assert_eq!(mc.matches("Ikick").count(), 1);
        assert_eq!(mc.matches(&format!("tran {TRAN_STEP} {TRAN_STOP} 0 {TRAN_STEP}\n")).count(), 1);
        assert!(mc.contains("wrdata mc.dat out1p out1n out2p out2n\n.endc"), "{mc}");
        assert!(vco.deck("noise", "test").unwrap_err().contains("zin, op, tran, heat, mc"));
    }

    #[test]
    fn every_fault_is_reported() {
        let text = DESIGN.replace("fingers = 256", "fingers = 0").replace("core_emitters = 10", "core_emitters = 11");
        let error = Vco::parse(&text, "bad").unwrap_err();
        assert!(error.contains("varactor.fingers = 0") && error.contains("core_emitters = 11"), "{error}");
    }

    #[test]
    fn bad_line_is_refused() {
        let vco = good();
        let mut bad = vco.clone();
        bad.lines.base.width_um = 1.0;
        assert!(bad.validate().unwrap_err().contains("TM2.a"));
        let mut long = vco;
        long.lines.base.outer_um = 400.0;
        assert!(long.validate().unwrap_err().contains("loops in series"));
    }

    #[test]
    fn sizes_just_past_their_limits_are_refused() {
        let vco = good();
        let mut small = vco.clone();
        small.capacitors.base_emitter_um = 4.99;
        assert!(small.validate().unwrap_err().contains("base_emitter_um"));
        let mut edge = vco.clone();
        edge.capacitors.base_emitter_um = 5.0;
        assert!(edge.validate().is_ok());
        let mut resistor = vco.clone();
        resistor.bias.tank_reference.width_um = 0.49;
        assert!(resistor.validate().unwrap_err().contains("bias.tank_reference.width_um"));
        let mut nan = vco;
        nan.varactor.series_cap_um = f64::NAN;
        assert!(nan.validate().is_err());
    }

    #[test]
    fn the_tune_bypass_is_held_to_its_sizes_and_split_between_the_halves() {
        let vco = good();
        let text = vco.schematic("test");
        assert_eq!(text.matches(" VTUNE GND cap_cmim w=10u l=10u\n").count(), vco.capacitors.tune_bypass_units);
        assert!(text.contains("XCVT0 VTUNE GND cap_cmim") && !text.contains(&format!("XCVT{} ", vco.capacitors.tune_bypass_units)));
        for (units, good) in [(2, true), (32, true), (0, false), (1, false), (17, false), (34, false)] {
            let mut cell = vco.clone();
            cell.capacitors.tune_bypass_units = units;
            let verdict = cell.validate();
            assert_eq!(verdict.is_ok(), good, "{units}: {verdict:?}");
            if !good {
                assert!(verdict.unwrap_err().contains("capacitors.tune_bypass_units"), "{units}");
            }
        }
        for (side, good) in [(5.0, true), (75.0, true), (4.99, false), (75.01, false), (f64::NAN, false)] {
            let mut cell = vco.clone();
            cell.capacitors.tune_bypass_um = side;
            let verdict = cell.validate();
            assert_eq!(verdict.is_ok(), good, "{side}: {verdict:?}");
            if !good {
                assert!(verdict.unwrap_err().contains("capacitors.tune_bypass_um"), "{side}");
            }
        }
        let text = DESIGN.replace("tune_bypass_units = 18", "tune_bypass_units = \"eighteen\"");
        assert!(Vco::parse(&text, "text").unwrap_err().contains("tune_bypass_units"));
        let without: String = DESIGN.lines().filter(|line| !line.starts_with("tune_bypass_units")).map(|line| format!("{line}\n")).collect();
        assert!(Vco::parse(&without, "missing").unwrap_err().contains("tune_bypass_units"));
    }

    #[test]
    fn unknown_key_and_missing_table_are_refused() {
        assert!(Vco::parse(&DESIGN.replace("[vco.bias]", "[vco.bias]\ngain = 3"), "key").unwrap_err().contains("gain"));
        let without = DESIGN.split("[vco.capacitors]").next().unwrap().to_string();
        assert!(Vco::parse(&without, "missing").unwrap_err().contains("capacitors"));
        assert!(Vco::parse("", "empty").is_err());
    }
}
