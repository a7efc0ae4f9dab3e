//! Thin-film microstrip line: TopMetal2 over a slotted Metal1 plane, drawn as a
//! square one-turn loop or a straight strip inside the kit's IND marker.

use crate::primitives::guard_ring::GuardRing;
use crate::technology::ladder;
use crate::technology::line::{self, LineValues, Stack};
use crate::technology;
use crate::views::gds::{Drawing, Pin, Rect};
use crate::views::spice::{si, Instance};
use serde::Deserialize;

pub const RING_WIDTH_UM: f64 = 1.0;
pub const PORTS: [&str; 3] = ["A", "B", "GND"];
pub const LADDER_SECTIONS: usize = 10;
pub const SHORT_LADDER_SECTIONS: usize = 5;
pub const POINTS_PER_GHZ: usize = 10;

/// The locked tfmsl_ladder row, which every described line must meet by the chain-matrix calculation.
pub const LADDER_LIMIT_PCT: f64 = 3.0;

/// A slit that comes this close to a strip counts as under it, and runs along it.
pub const SLIT_KEEPOUT_UM: f64 = 2.0;

pub const MAX_WIDTH_UM: f64 = 20.0; // widest strip of the sweep

/// What the model holds for one cell: per-length values with the loop's mutual inductance spread over
/// the line, and the line's length from marker edge to marker edge plus the leads.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct ModelLine {
    pub values: LineValues,
    pub length: f64, // m
}

impl ModelLine {
    pub fn frequency_grid(&self, design_frequency: f64) -> (f64, usize) {
        let stop = 2.0 * design_frequency;
        (stop, (stop / 1e9 * POINTS_PER_GHZ as f64).round() as usize)
    }

    /// Where the shorted line is a quarter wave long.
    pub fn quarter_wave_frequency(&self) -> f64 {
        1.0 / (4.0 * self.length * (self.values.inductance * self.values.capacitance).sqrt())
    }

    /// The ladder's sections hold the line's phase here: at the quarter-wave pole of the shorted line, or at
    /// twice the design frequency where the pole lies above it.
    pub fn match_frequency(&self, design_frequency: f64) -> f64 {
        self.quarter_wave_frequency().min(2.0 * design_frequency)
    }
}

#[derive(Debug, Clone, Copy, PartialEq, Eq, Deserialize)]
#[serde(rename_all = "lowercase")]
pub enum Shape {
    Loop,
    Straight,
}

/// One line as described in a TOML file.
#[derive(Debug, Clone, PartialEq, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Tfmsl {
    pub name: String,
    pub shape: Shape,
    pub width_um: f64,
    pub outer_width_um: Option<f64>, // loop, pin side
    pub outer_depth_um: Option<f64>, // loop
    pub gap_um: Option<f64>,         // loop
    pub length_um: Option<f64>,      // straight
    pub lead_um: f64,
    pub plane_margin_um: f64,
    pub design_frequency_ghz: f64,
}

/// Centre-line length of a square one-turn loop between the marker edges, um.
pub fn loop_length_um(side: f64, width: f64, gap: f64) -> f64 {
    4.0 * side - 4.0 * width - gap
}

/// Loop side, gap or straight length, after validation.
#[derive(Debug, Clone, Copy, PartialEq)]
enum Outline {
    Loop { side: f64, gap: f64 },
    Straight { length: f64 },
}

fn positive(name: &str, field: &str, value: f64) -> Result<f64, String> {
    if value.is_finite() && value > 0.0 {
        Ok(value)
    } else {
        Err(format!("{name}: {field} must be a positive number of um, not {value}"))
    }
}

fn given(name: &str, field: &str, value: Option<f64>, shape: &str) -> Result<f64, String> {
    positive(name, field, value.ok_or_else(|| format!("{name}: a {shape} needs {field}"))?)
}

fn refuse(name: &str, field: &str, value: Option<f64>, shape: &str) -> Result<(), String> {
    match value {
        Some(_) => Err(format!("{name}: {field} has no meaning for a {shape}")),
        None => Ok(()),
    }
}

impl Tfmsl {
    pub fn validate(&self) -> Result<(), String> {
        self.outline().map(|_| ())
    }

    fn outline(&self) -> Result<Outline, String> {
        let name = self.name.as_str();
        if name.is_empty() || !name.chars().all(|c| c.is_ascii_alphanumeric() || c == '_') || name.starts_with(|c: char| c.is_ascii_digit()) {
            return Err(format!("cell name '{name}' must be letters, digits and underscores, starting with a letter"));
        }
        let width = positive(name, "width_um", self.width_um)?;
        let lead = positive(name, "lead_um", self.lead_um)?;
        positive(name, "plane_margin_um", self.plane_margin_um)?;
        let frequency = positive(name, "design_frequency_ghz", self.design_frequency_ghz)?;
        if width < technology::TOPMETAL2_MIN_WIDTH_UM {
            return Err(format!("{name}: width {width} um is under the TopMetal2 minimum of {} um (TM2.a)", technology::TOPMETAL2_MIN_WIDTH_UM));
        }
        if width > MAX_WIDTH_UM {
            return Err(format!("{name}: width {width} um is over {MAX_WIDTH_UM} um, the widest strip that the sweep signs off"));
        }
        if !(1.0..=200.0).contains(&frequency) {
            return Err(format!("{name}: design frequency {frequency} GHz is outside 1 to 200 GHz"));
        }
        if self.plane_margin_um < 4.0 * technology::PLANE_HEIGHT_UM {
            return Err(format!(
                "{name}: plane margin {} um is under four oxide heights ({:.2} um); a narrower plane raises L' and sends field into the substrate",
                self.plane_margin_um,
                4.0 * technology::PLANE_HEIGHT_UM
            ));
        }
        match self.shape {
            Shape::Loop => {
                refuse(name, "length_um", self.length_um, "loop")?;
                let side = given(name, "outer_width_um", self.outer_width_um, "loop")?;
                let depth = given(name, "outer_depth_um", self.outer_depth_um, "loop")?;
                let gap = given(name, "gap_um", self.gap_um, "loop")?;
                if (side - depth).abs() > 1e-9 {
                    return Err(format!(
                        "{name}: loop {side} x {depth} um is not square; the kit's LVS deck reads d from the pin side only, \
                         so its length would not match the model"
                    ));
                }
                if gap < technology::TOPMETAL2_MIN_SPACE_UM {
                    return Err(format!("{name}: gap {gap} um is under the TopMetal2 minimum space of {} um (TM2.b)", technology::TOPMETAL2_MIN_SPACE_UM));
                }
                let opening = side - 2.0 * width;
                if opening < 2.0 * gap {
                    return Err(format!("{name}: inner opening {opening} um is under twice the gap, so the deck would read the opening as the space"));
                }
                if gap > side - 4.0 * width {
                    return Err(format!("{name}: gap {gap} um leaves no room for the leads on a {side} um side"));
                }
                if width > technology::TOPMETAL2_WIDE_WIDTH_UM && lead > technology::TOPMETAL2_WIDE_RUN_UM && gap < technology::TOPMETAL2_WIDE_SPACE_UM {
                    return Err(format!("{name}: leads of {lead} um at width {width} um need a gap of {} um (TM2.bR)", technology::TOPMETAL2_WIDE_SPACE_UM));
                }
                let outline = Outline::Loop { side, gap };
                self.ladder_holds(outline)?;
                Ok(outline)
            }
            Shape::Straight => {
                refuse(name, "outer_width_um", self.outer_width_um, "straight line")?;
                refuse(name, "outer_depth_um", self.outer_depth_um, "straight line")?;
                refuse(name, "gap_um", self.gap_um, "straight line")?;
                let length = given(name, "length_um", self.length_um, "straight line")?;
                if length < 4.0 * width {
                    return Err(format!("{name}: length {length} um is under four strip widths, too short for a line"));
                }
                let outline = Outline::Straight { length };
                self.ladder_holds(outline)?;
                Ok(outline)
            }
        }
    }

    /// The 10-section model must hold the ladder row on this line, by chain matrices.
    fn ladder_holds(&self, outline: Outline) -> Result<(), String> {
        let line = self.model_line_of(outline);
        let frequency = self.design_frequency_ghz * 1e9;
        let (stop, points) = line.frequency_grid(frequency);
        let error = ladder::ladder_error_pct(&line.values, line.length, LADDER_SECTIONS, stop, points, Some(line.match_frequency(frequency)));
        if error > LADDER_LIMIT_PCT {
            return Err(format!(
                "{}: {:.0} um of line is too long for one {LADDER_SECTIONS}-section model ({error:.2} % against {LADDER_LIMIT_PCT} % up to {} GHz); \
                 draw it as loops in series",
                self.name,
                line.length * 1e6,
                stop / 1e9
            ));
        }
        Ok(())
    }

    fn model_line_of(&self, outline: Outline) -> ModelLine {
        let stack = Stack::sg13g2();
        let width = self.width_um * 1e-6;
        let mut values = line::line_values(width, self.design_frequency_ghz * 1e9, &stack);
        let lead = 2.0 * self.lead_um * 1e-6;
        let (length, mutual) = match outline {
            Outline::Loop { side, gap } => {
                let length = loop_length_um(side, self.width_um, gap) * 1e-6 + lead;
                let centre_side = (side - self.width_um) * 1e-6;
                let gap = gap * 1e-6;
                let arms = 2.0 * line::mutual_inductance(centre_side, &stack) * (2.0 * centre_side - gap - width);
                let leads = line::mutual_inductance(gap + width, &stack) * lead;
                (length, arms + leads)
            }
            Outline::Straight { length } => (length * 1e-6 + lead, 0.0),
        };
        values.inductance -= mutual / length;
        ModelLine { values, length }
    }

    fn checked(&self) -> Outline {
        self.outline().unwrap_or_else(|error| panic!("{error}"))
    }

    /// Centre-line length inside the marker, um: edge to edge for a loop, whole strip for a straight line.
    pub fn marked_length_um(&self) -> f64 {
        let width = self.width_um;
        match self.checked() {
            Outline::Loop { side, gap } => loop_length_um(side, width, gap),
            Outline::Straight { length } => length,
        }
    }

    /// Drawn TopMetal2 area of the line and both leads, um2.
    pub fn strip_area_um2(&self) -> f64 {
        (self.marked_length_um() + self.lead_length_um()) * self.width_um
    }

    /// Lead length outside the marker, both leads, um.
    pub fn lead_length_um(&self) -> f64 {
        2.0 * self.lead_um
    }

    pub fn values(&self) -> LineValues {
        line::line_values(self.width_um * 1e-6, self.design_frequency_ghz * 1e9, &Stack::sg13g2())
    }

    pub fn model_line(&self) -> ModelLine {
        self.model_line_of(self.checked())
    }

    /// The inductor2 instance: w, s, d and nr_r as the kit's LVS deck reads them, then the model's len, lead and freq.
    pub fn instance(&self) -> Instance {
        let width = self.width_um * 1e-6;
        let mut parameters = vec![("w".to_string(), width)];
        match self.checked() {
            Outline::Loop { side, gap } => {
                parameters.push(("s".to_string(), gap * 1e-6));
                parameters.push(("d".to_string(), (side - 2.0 * self.width_um) * 1e-6));
            }
            // The deck stops on a straight strip, so s and d only hold the width and length.
            Outline::Straight { length } => {
                parameters.push(("s".to_string(), width));
                parameters.push(("d".to_string(), length * 1e-6));
            }
        }
        parameters.push(("nr_r".to_string(), 1.0));
        if let Outline::Straight { length } = self.checked() {
            parameters.push(("len".to_string(), length * 1e-6));
        }
        parameters.push(("lead".to_string(), self.lead_length_um() * 1e-6));
        parameters.push(("freq".to_string(), self.design_frequency_ghz * 1e9));
        Instance { name: "X1".to_string(), nodes: PORTS.iter().map(|port| port.to_string()).collect(), model: "inductor2".to_string(), parameters }
    }

    pub fn schematic(&self, source: &str) -> String {
        self.netlist(self.instance(), &format!("* {} schematic, written by spirelay from {source}", self.name))
    }

    /// The netlist that signoff simulates, with lead= measured on the drawn TopMetal2 outside the marker.
    pub fn extracted(&self, drawing: &Drawing) -> Result<String, String> {
        let marker = drawing.on(technology::IND).next().copied().ok_or_else(|| format!("{}: no IND marker is drawn", self.name))?;
        let outside: f64 = drawing.on(technology::TOPMETAL2).map(|strip| strip.area_um2() - overlap(strip, &marker).map_or(0.0, |both| both.area_um2())).sum();
        let mut instance = self.instance();
        for (key, value) in instance.parameters.iter_mut() {
            if key == "lead" {
                *value = (outside / self.width_um * 1e3).round() * 1e-9;
            }
        }
        Ok(self.netlist(instance, &format!("* {} extracted by spirelay from its drawn geometry", self.name)))
    }

    fn netlist(&self, instance: Instance, title: &str) -> String {
        format!("{title}\n.subckt {} {}\n{}\n.ends {}\n", self.name, PORTS.join(" "), instance.line(), self.name)
    }

    pub fn draw(&self) -> Drawing {
        let (mut drawing, strips, plane) = self.draw_line();

        // PLANE AND RING
        let ring = GuardRing { inner: plane, width_um: RING_WIDTH_UM };
        drawing.rect(technology::METAL1, plane);
        ring.draw(&mut drawing);
        draw_slits(&mut drawing, &plane, &strips);
        let outer = ring.outer();
        let ground = ring.sides()[0];
        drawing.rect(technology::METAL1_PIN, ground);
        drawing.label(technology::METAL1_TEXT, "GND", ground.centre());
        drawing.pins.push(Pin { net: "GND".to_string(), metal: technology::LEF_METAL1, rect: outer });
        for layer in technology::NO_FILL {
            drawing.rect(layer, outer);
        }
        let loop_metal = strips.iter().map(|(strip, _)| *strip).filter(|strip| !drawing.pins.iter().any(|pin| pin.rect == *strip)).reduce(|a, b| a.union(&b));
        if let Some(metal) = loop_metal {
            drawing.obstructions.push((technology::LEF_TOPMETAL2, metal));
        }
        drawing.to_origin();
        drawing
    }

    /// The line alone, with its marker, terminals and ports, the loop's lower left corner at the origin; with its
    /// strips (true where one runs along x) and the plane that its margin asks for.
    pub fn draw_line(&self) -> (Drawing, Vec<(Rect, bool)>, Rect) {
        let mut drawing = Drawing::new(&self.name);
        let width = self.width_um;
        let lead = self.lead_um;
        let margin = self.plane_margin_um;
        let (marker, strips, pins, ports, plane) = match self.checked() {
            Outline::Loop { side, gap } => {
                let left_end = side / 2.0 - gap / 2.0;
                let right_end = side / 2.0 + gap / 2.0;
                let strips = vec![
                    (Rect::um(0.0, 0.0, left_end, width), true),
                    (Rect::um(right_end, 0.0, side, width), true),
                    (Rect::um(0.0, side - width, side, side), true),
                    (Rect::um(0.0, 0.0, width, side), false),
                    (Rect::um(side - width, 0.0, side, side), false),
                    (Rect::um(left_end - width, -lead, left_end, 0.0), false),
                    (Rect::um(right_end, -lead, right_end + width, 0.0), false),
                ];
                let pins = [Rect::um(left_end - width, 0.0, left_end, width), Rect::um(right_end, 0.0, right_end + width, width)];
                let ports = [Rect::um(left_end - width, -lead, left_end, -lead + width), Rect::um(right_end, -lead, right_end + width, -lead + width)];
                let below = margin.max(lead);
                (Rect::um(0.0, 0.0, side, side), strips, pins, ports, Rect::um(-margin, -below, side + margin, side + margin))
            }
            Outline::Straight { length } => {
                let strips = vec![(Rect::um(-lead, 0.0, length + lead, width), true)];
                let pins = [Rect::um(0.0, 0.0, width, width), Rect::um(length - width, 0.0, length, width)];
                let ports = [Rect::um(-lead, 0.0, -lead + width, width), Rect::um(length + lead - width, 0.0, length + lead, width)];
                (Rect::um(0.0, 0.0, length, width), strips, pins, ports, Rect::um(-margin.max(lead), -margin, length + margin.max(lead), width + margin))
            }
        };

        // LINE
        for (strip, _) in &strips {
            drawing.rect(technology::TOPMETAL2, *strip);
        }
        drawing.rect(technology::IND, marker);
        drawing.rect(technology::NO_RCX, marker);
        for (pin, text) in pins.iter().zip(["LA", "LB"]) {
            drawing.rect(technology::IND_PIN, *pin);
            drawing.label(technology::IND_TEXT, text, pin.centre());
        }
        drawing.label(technology::TEXT, "inductor2", marker.centre());

        // PORTS
        for (port, net) in ports.iter().zip(["A", "B"]) {
            drawing.rect(technology::TOPMETAL2_PIN, *port);
            drawing.label(technology::TOPMETAL2_TEXT, net, port.centre());
            let lead_metal = strips.iter().map(|(strip, _)| *strip).find(|strip| contains(strip, port)).expect("port on a lead");
            drawing.pins.push(Pin { net: net.to_string(), metal: technology::LEF_TOPMETAL2, rect: lead_metal });
        }

        (drawing, strips, plane)
    }
}

fn overlap(a: &Rect, b: &Rect) -> Option<Rect> {
    let both = Rect { x0: a.x0.max(b.x0), y0: a.y0.max(b.y0), x1: a.x1.min(b.x1), y1: a.y1.min(b.y1) };
    (both.width() > 0 && both.height() > 0).then_some(both)
}

fn contains(outer: &Rect, inner: &Rect) -> bool {
    outer.x0 <= inner.x0 && outer.y0 <= inner.y0 && outer.x1 >= inner.x1 && outer.y1 >= inner.y1
}

fn distance(rect: &Rect, x: i64, y: i64) -> i64 {
    let dx = (rect.x0 - x).max(x - rect.x1).max(0);
    let dy = (rect.y0 - y).max(y - rect.y1).max(0);
    dx.max(dy)
}

/// Short slits on a square grid, one in every grid cell, so any 30 um square of the plane holds one (Slt.c).
/// A slit under a strip runs along it, and one under two strips that meet at a corner shrinks to a square,
/// so no slit crosses the return current. Elsewhere a slit runs along the nearest strip.
pub fn draw_slits(drawing: &mut Drawing, plane: &Rect, strips: &[(Rect, bool)]) {
    let pitch = technology::dbu(technology::SLIT_PITCH_UM);
    let clearance = technology::dbu(technology::SLIT_ENCLOSURE_UM);
    let columns = (plane.width() - 2 * clearance) / pitch;
    let rows = (plane.height() - 2 * clearance) / pitch;
    let start_x = plane.x0 + (plane.width() - columns * pitch) / 2;
    let start_y = plane.y0 + (plane.height() - rows * pitch) / 2;
    let long = technology::dbu(technology::SLIT_LENGTH_UM) / 2;
    let short = technology::dbu(technology::SLIT_WIDTH_UM) / 2;
    let keepout = technology::dbu(SLIT_KEEPOUT_UM);
    for column in 0..columns {
        for row in 0..rows {
            let x = snap(start_x + column * pitch + pitch / 2);
            let y = snap(start_y + row * pitch + pitch / 2);
            let reach = Rect { x0: x - long, y0: y - long, x1: x + long, y1: y + long };
            let under: Vec<bool> = strips.iter().filter(|(strip, _)| overlap(&strip.grown(keepout), &reach).is_some()).map(|(_, along_x)| *along_x).collect();
            let (half_x, half_y) = match (under.iter().all(|along_x| *along_x), under.iter().any(|along_x| *along_x)) {
                _ if under.is_empty() => {
                    let along_x = strips.iter().min_by_key(|(strip, _)| distance(strip, x, y)).map(|(_, along_x)| *along_x).unwrap_or(true);
                    if along_x { (long, short) } else { (short, long) }
                }
                (true, _) => (long, short),
                (false, false) => (short, long),
                (false, true) => (short, short),
            };
            drawing.rect(technology::METAL1_SLIT, Rect { x0: x - half_x, y0: y - half_y, x1: x + half_x, y1: y + half_y });
        }
    }
}

fn snap(value: i64) -> i64 {
    value.div_euclid(5) * 5
}

/// One row of the size table.
pub fn describe(line: &Tfmsl) -> Vec<(String, String)> {
    let model = line.model_line();
    let plain = line.values();
    let values = model.values;
    let length = model.length;
    let frequency = line.design_frequency_ghz * 1e9;
    let (stop, points) = model.frequency_grid(frequency);
    let error = ladder::ladder_error_pct(&values, length, LADDER_SECTIONS, stop, points, Some(model.match_frequency(frequency)));
    vec![
        ("cell".to_string(), line.name.clone()),
        ("w_um".to_string(), format!("{}", line.width_um)),
        ("length_um".to_string(), format!("{:.1}", length * 1e6)),
        ("z0_ohm".to_string(), format!("{:.1}", plain.impedance)),
        ("eps_eff".to_string(), format!("{:.3}", plain.permittivity)),
        ("l_nh".to_string(), format!("{:.4}", values.inductance * length * 1e9)),
        ("mutual_pct".to_string(), format!("{:.2}", (plain.inductance - values.inductance) / plain.inductance * 100.0)),
        ("c_ff".to_string(), format!("{:.2}", values.capacitance * length * 1e15)),
        ("r_ohm".to_string(), format!("{:.3}", values.resistance * length)),
        ("q".to_string(), format!("{:.1}", 2.0 * std::f64::consts::PI * frequency * values.inductance / values.resistance)),
        ("ladder_pct".to_string(), format!("{error:.2}")),
        ("lvs".to_string(), line.instance().parameters.iter().filter(|(key, _)| ["w", "s", "d", "nr_r"].contains(&key.as_str())).map(|(key, value)| format!("{key}={}", si(*value))).collect::<Vec<_>>().join(" ")),
    ]
}

#[cfg(test)]
mod tests {
    use super::*;

    pub fn square(name: &str, side: f64, width: f64) -> Tfmsl {
        Tfmsl {
            name: name.to_string(),
            shape: Shape::Loop,
            width_um: width,
            outer_width_um: Some(side),
            outer_depth_um: Some(side),
            gap_um: Some(5.0),
            length_um: None,
            lead_um: 20.0,
            plane_margin_um: 40.0,
            design_frequency_ghz: 38.0,
        }
    }

    fn straight() -> Tfmsl {
        Tfmsl { shape: Shape::Straight, outer_width_um: None, outer_depth_um: None, gap_um: None, length_um: Some(100.0), ..square("line", 60.0, 5.0) }
    }

    #[test]
    fn loop_reads_as_the_deck_measured_it() {
        let line = square("loop", 160.0, 5.0);
        let instance = line.instance();
        let value = |key: &str| instance.parameters.iter().find(|(name, _)| name == key).unwrap().1;
        assert!((value("w") - 5e-6).abs() < 1e-12);
        assert!((value("s") - 5e-6).abs() < 1e-12);
        assert!((value("d") - 150e-6).abs() < 1e-12);
        assert_eq!(line.marked_length_um(), 4.0 * 160.0 - 20.0 - 5.0);
    }

    #[test]
    fn drawn_area_inside_the_marker_over_width_is_the_model_length() {
        for (side, width) in [(60.0, 10.0), (160.0, 5.0)] {
            let line = square("loop", side, width);
            let drawing = line.draw();
            let marker = *drawing.on(technology::IND).next().unwrap();
            let ring = side * side - (side - 2.0 * width).powi(2);
            let drawn = ring - 5.0 * width;
            assert!((drawn / width - line.marked_length_um()).abs() < 1e-9);
            assert!((marker.area_um2() - side * side).abs() < 1e-6);
        }
    }

    #[test]
    fn rectangle_is_refused() {
        let line = Tfmsl { outer_depth_um: Some(100.0), ..square("rect", 60.0, 10.0) };
        assert!(line.validate().unwrap_err().contains("not square"));
    }

    #[test]
    fn bad_sizes_are_refused() {
        for width in [0.0, -5.0, f64::NAN, f64::INFINITY] {
            assert!(Tfmsl { width_um: width, ..square("bad", 60.0, 5.0) }.validate().is_err(), "{width}");
        }
        assert!(Tfmsl { width_um: 1.99, ..square("narrow", 60.0, 5.0) }.validate().unwrap_err().contains("TM2.a"));
        assert!(Tfmsl { width_um: 2.0, ..square("narrow", 60.0, 5.0) }.validate().is_ok());
        assert!(Tfmsl { gap_um: Some(1.99), ..square("gap", 60.0, 5.0) }.validate().unwrap_err().contains("TM2.b"));
        assert!(Tfmsl { gap_um: Some(2.0), ..square("gap", 60.0, 5.0) }.validate().is_ok());
        assert!(Tfmsl { lead_um: 0.0, ..square("lead", 60.0, 5.0) }.validate().is_err());
    }

    #[test]
    fn shape_fields_must_fit_the_shape() {
        assert!(Tfmsl { gap_um: None, ..square("loop", 60.0, 5.0) }.validate().unwrap_err().contains("needs gap_um"));
        assert!(Tfmsl { length_um: Some(50.0), ..square("loop", 60.0, 5.0) }.validate().unwrap_err().contains("no meaning"));
        assert!(Tfmsl { length_um: None, ..straight() }.validate().unwrap_err().contains("needs length_um"));
        assert!(Tfmsl { gap_um: Some(5.0), ..straight() }.validate().unwrap_err().contains("no meaning"));
        assert!(straight().validate().is_ok());
    }

    #[test]
    fn bad_names_are_refused() {
        for name in ["", "1loop", "loop-a", "loop a"] {
            assert!(square(name, 60.0, 5.0).validate().is_err(), "{name}");
        }
    }

    #[test]
    fn extracted_netlist_measures_both_leads_on_the_drawing() {
        let line = square("loop", 60.0, 5.0);
        let mut drawing = line.draw();
        let text = line.extracted(&drawing).unwrap();
        assert!(text.contains("lead=40u"), "{text}");
        assert!(text.contains(".subckt loop A B GND"));
        let marker = *drawing.on(technology::IND).next().unwrap();
        let lead = drawing.shapes.iter().position(|(layer, strip)| *layer == technology::TOPMETAL2 && strip.y1 <= marker.y0).unwrap();
        drawing.shapes.remove(lead);
        assert!(line.extracted(&drawing).unwrap().contains("lead=20u"));
    }

    #[test]
    fn ladder_limit_is_the_locked_one() {
        let path = concat!(env!("CARGO_MANIFEST_DIR"), "/../signoff/primitives.limits.toml");
        let rows = crate::bench::judge::limits(&std::fs::read_to_string(path).unwrap(), path).unwrap();
        let row = rows.iter().find(|row| row.name == "tfmsl_ladder").unwrap();
        assert_eq!(row.max, Some(LADDER_LIMIT_PCT));
    }

    #[test]
    fn line_too_long_for_one_model_is_refused() {
        let error = square("long", 260.0, 5.0).validate().unwrap_err();
        assert!(error.contains("loops in series"), "{error}");
        assert!(square("long", 160.0, 5.0).validate().is_ok());
    }

    #[test]
    fn sections_match_at_the_lower_of_pole_and_twice_the_frequency() {
        let short = square("short", 60.0, 5.0).model_line();
        assert!(short.quarter_wave_frequency() > 76e9);
        assert_eq!(short.match_frequency(38e9), 76e9);
        let long = square("long", 160.0, 5.0).model_line();
        assert!(long.quarter_wave_frequency() < 76e9);
        assert_eq!(long.match_frequency(38e9), long.quarter_wave_frequency());
    }

    #[test]
    fn plane_margin_under_four_heights_is_refused() {
        assert!(Tfmsl { plane_margin_um: 38.9, ..square("margin", 60.0, 5.0) }.validate().unwrap_err().contains("four oxide heights"));
        assert!(Tfmsl { plane_margin_um: 39.0, ..square("margin", 60.0, 5.0) }.validate().is_ok());
    }

    #[test]
    fn mutual_inductance_lowers_small_loops_more() {
        let small = square("small", 60.0, 5.0);
        let large = square("large", 160.0, 5.0);
        let drop = |line: &Tfmsl| 1.0 - line.model_line().values.inductance / line.values().inductance;
        assert!(drop(&small) > drop(&large) && drop(&large) > 0.0, "{} {}", drop(&small), drop(&large));
    }

    #[test]
    fn no_slit_crosses_a_strip() {
        let drawing = square("loop", 110.0, 5.0).draw();
        for slit in drawing.on(technology::METAL1_SLIT) {
            for strip in drawing.on(technology::TOPMETAL2) {
                if overlap(strip, slit).is_some() {
                    let strip_along_x = strip.width() > strip.height();
                    let slit_along_x = slit.width() > slit.height();
                    assert!(slit.width() == slit.height() || strip_along_x == slit_along_x, "{slit:?} crosses {strip:?}");
                }
            }
        }
    }

    #[test]
    fn schematic_carries_the_leads() {
        let text = square("loop", 60.0, 5.0).schematic("test");
        assert!(text.contains("lead=40u") && text.contains("freq=38g"), "{text}");
    }

    #[test]
    fn straight_line_names_its_length() {
        let text = straight().schematic("test");
        assert!(text.contains("len=100u"), "{text}");
    }

    #[test]
    fn drawing_starts_at_the_origin_with_pins_on_their_leads() {
        let drawing = square("loop", 60.0, 5.0).draw();
        let bounds = drawing.bounding_box().unwrap();
        assert_eq!((bounds.x0, bounds.y0), (0, 0));
        assert_eq!(drawing.pins.len(), 3);
        for label in drawing.labels.iter().filter(|label| label.layer == technology::TOPMETAL2_TEXT) {
            assert!(drawing.on(technology::TOPMETAL2).any(|strip| strip.x0 <= label.x && label.x <= strip.x1 && strip.y0 <= label.y && label.y <= strip.y1));
        }
    }

    #[test]
    fn slits_stay_inside_the_plane() {
        let drawing = square("loop", 160.0, 5.0).draw();
        let plane = drawing.on(technology::METAL1).max_by_key(|rect| rect.width() * rect.height()).copied().unwrap();
        let slits: Vec<Rect> = drawing.on(technology::METAL1_SLIT).copied().collect();
        assert!(!slits.is_empty());
        let clearance = technology::dbu(technology::SLIT_ENCLOSURE_UM);
        for slit in slits {
            assert!(slit.x0 - plane.x0 >= clearance && plane.x1 - slit.x1 >= clearance && slit.y0 - plane.y0 >= clearance && plane.y1 - slit.y1 >= clearance);
        }
    }
}
