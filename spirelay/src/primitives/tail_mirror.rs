//! The VCO's NMOS tail current mirror: a diode-connected reference in the middle of a row of output copies.

use crate::primitives::guard_ring::GuardRing;
use crate::primitives::pcell::{self, micro, tag, DeviceCell, Orientation, Placement, Request};
use crate::primitives::{self, Primitive};
use crate::technology;
use crate::views::gds::{Drawing, Pin, Rect};
use serde::Deserialize;
use std::path::Path;

pub const PORTS: [&str; 3] = ["REF", "OUT", "GND"];

const GRID: i64 = 5;
const TOLERANCE: f64 = 1e-9;

// LIMITS
const MAX_RATIO: u32 = 128; // the VCO takes 80
const MAX_FINGERS: u32 = 20;
const MIN_LENGTH_UM: f64 = 0.13;
const MAX_LENGTH_UM: f64 = 10.0;
const MIN_FINGER_WIDTH_UM: f64 = 0.15;
const MAX_FINGER_WIDTH_UM: f64 = 10.0;
const MAX_WIDTH_UM: f64 = 100.0;
const MIN_DEGENERATION_UM: f64 = 0.5;
const MAX_DEGENERATION_WIDTH_UM: f64 = 10.0;
const MAX_DEGENERATION_LENGTH_UM: f64 = 50.0;
const LENGTH_GRID_UM: f64 = 0.005;
// A PCell finger under 0.3 um that is no multiple of 10 nm gets no contacts, so every finger keeps to 10 nm.
const FINGER_GRID_UM: f64 = 0.01;

// PLACEMENT
const DEVICE_GAP_UM: f64 = 0.6;
const RING_MARGIN_UM: f64 = 0.6;
const RING_WIDTH_UM: f64 = 1.0;
const GATE_BAR_GAP_UM: f64 = 0.1;
const GATE_BAR_HEIGHT_UM: f64 = 0.3;
const RESISTOR_GAP_UM: f64 = 0.3;
const SOURCE_BAR_GAP_UM: f64 = 0.4;
const BUS_MAX_HEIGHT_UM: f64 = 2.0;
const BUS_INSET_UM: f64 = 0.2;

#[derive(Debug, Clone, PartialEq, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct TailMirror {
    pub name: String,
    pub ratio: u32,
    pub width_um: f64,
    pub length_um: f64,
    pub fingers: u32,
    #[serde(default)]
    pub degeneration_width_um: Option<f64>,
    #[serde(default)]
    pub degeneration_length_um: Option<f64>,
}

/// The reference or one output copy, in the order of the row.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
enum Role {
    Reference,
    Copy(u32),
}

impl Role {
    fn suffix(&self) -> String {
        match self {
            Role::Reference => "REF".to_string(),
            Role::Copy(index) => index.to_string(),
        }
    }
}

/// A placed transistor's shapes, left to right: Activ, the gate fingers and the source and drain strips.
struct Transistor {
    activ: Rect,
    gates: Vec<Rect>,
    strips: Vec<Rect>,
}

impl Transistor {
    fn at(device: &DeviceCell, placement: &Placement, fingers: u32) -> Result<Transistor, String> {
        let activ = device.shapes(technology::ACTIV, placement).into_iter().reduce(|a, b| a.union(&b));
        let activ = activ.ok_or_else(|| format!("{}: the device cell has no Activ", device.name))?;
        let mut gates = device.shapes(technology::GATPOLY, placement);
        let mut strips = device.shapes(technology::METAL1, placement);
        gates.sort_by_key(|rect| rect.x0);
        strips.sort_by_key(|rect| rect.x0);
        if gates.len() != fingers as usize || strips.len() != fingers as usize + 1 {
            return Err(format!(
                "{}: {} gates and {} Metal1 strips, where ng = {fingers} needs {} and {}",
                device.name,
                gates.len(),
                strips.len(),
                fingers,
                fingers + 1
            ));
        }
        Ok(Transistor { activ, gates, strips })
    }

    fn sources(&self) -> impl Iterator<Item = &Rect> {
        self.strips.iter().step_by(2)
    }

    fn drains(&self) -> impl Iterator<Item = &Rect> {
        self.strips.iter().skip(1).step_by(2)
    }
}

impl TailMirror {
    fn degeneration(&self) -> Option<(f64, f64)> {
        self.degeneration_width_um.zip(self.degeneration_length_um)
    }

    fn transistor_cell(&self) -> String {
        format!("nmos_w{}_l{}_ng{}", tag(self.width_um), tag(self.length_um), self.fingers)
    }

    /// Copies left of the reference, the reference, then the rest of the copies.
    fn row(&self) -> Vec<Role> {
        let left = self.ratio / 2;
        let mut row: Vec<Role> = (1..=left).map(Role::Copy).collect();
        row.push(Role::Reference);
        row.extend((left + 1..=self.ratio).map(Role::Copy));
        row
    }
}

fn within(name: &str, field: &str, value: f64, low: f64, high: f64) -> Result<(), String> {
    if value.is_finite() && value >= low - TOLERANCE && value <= high + TOLERANCE {
        Ok(())
    } else {
        Err(format!("{name}: {field} = {value} must be a number of um from {low} to {high}"))
    }
}

fn on_grid(name: &str, field: &str, value: f64, grid: f64) -> Result<(), String> {
    if ((value / grid).round() * grid - value).abs() < TOLERANCE {
        Ok(())
    } else {
        Err(format!("{name}: {field} = {value} must be a multiple of {grid} um"))
    }
}

fn snap(value: i64) -> i64 {
    value.div_euclid(GRID) * GRID
}

fn snap_up(value: i64) -> i64 {
    -snap(-value)
}

/// Contacts of one row along x, centred between x0 and x1.
fn contact_row(drawing: &mut Drawing, x0: i64, x1: i64, y0: i64) {
    let size = technology::dbu(technology::CONT_SIZE_UM);
    let pitch = technology::dbu(technology::CONT_PITCH_UM);
    let count = (x1 - x0 - size) / pitch + 1;
    let span = (count - 1) * pitch + size;
    let start = snap(x0 + (x1 - x0 - span) / 2);
    for step in 0..count {
        let x = start + step * pitch;
        drawing.rect(technology::CONT, Rect { x0: x, y0, x1: x + size, y1: y0 + size });
    }
}

/// Largest distance from a point of `activ` to the nearest side of the ring's inner box.
fn farthest_from_ring(activ: &Rect, inner: &Rect) -> i64 {
    let reach = |low: i64, high: i64, from: i64, to: i64| {
        let middle = ((from + to) / 2).clamp(low, high);
        (middle - from).min(to - middle)
    };
    reach(activ.y0, activ.y1, inner.y0, inner.y1).min(reach(activ.x0, activ.x1, inner.x0, inner.x1))
}

impl Primitive for TailMirror {
    fn name(&self) -> &str {
        &self.name
    }

    fn validate(&self) -> Result<(), String> {
        let name = &self.name;
        primitives::check_name(name)?;
        if !(1..=MAX_RATIO).contains(&self.ratio) {
            return Err(format!("{name}: ratio = {} must be a whole number of output copies from 1 to {MAX_RATIO}", self.ratio));
        }
        if !(1..=MAX_FINGERS).contains(&self.fingers) {
            return Err(format!("{name}: fingers = {} must be a whole number from 1 to {MAX_FINGERS}", self.fingers));
        }
        within(name, "length_um", self.length_um, MIN_LENGTH_UM, MAX_LENGTH_UM)?;
        on_grid(name, "length_um", self.length_um, LENGTH_GRID_UM)?;
        within(name, "width_um", self.width_um, MIN_FINGER_WIDTH_UM, MAX_WIDTH_UM)?;
        let finger = self.width_um / self.fingers as f64;
        if finger < MIN_FINGER_WIDTH_UM - TOLERANCE || finger > MAX_FINGER_WIDTH_UM + TOLERANCE {
            return Err(format!(
                "{name}: width_um = {} over {} fingers gives {finger} um a finger, outside {MIN_FINGER_WIDTH_UM} to {MAX_FINGER_WIDTH_UM} um",
                self.width_um, self.fingers
            ));
        }
        if ((finger / FINGER_GRID_UM).round() * FINGER_GRID_UM - finger).abs() > TOLERANCE {
            return Err(format!("{name}: width_um = {} over {} fingers gives {finger} um a finger, not a multiple of {FINGER_GRID_UM} um", self.width_um, self.fingers));
        }
        match (self.degeneration_width_um, self.degeneration_length_um) {
            (None, None) => Ok(()),
            (Some(width), Some(length)) => {
                within(name, "degeneration_width_um", width, MIN_DEGENERATION_UM, MAX_DEGENERATION_WIDTH_UM)?;
                within(name, "degeneration_length_um", length, MIN_DEGENERATION_UM, MAX_DEGENERATION_LENGTH_UM)?;
                on_grid(name, "degeneration_width_um", width, LENGTH_GRID_UM)?;
                on_grid(name, "degeneration_length_um", length, LENGTH_GRID_UM)
            }
            _ => Err(format!("{name}: degeneration_width_um and degeneration_length_um go together; give both or neither")),
        }
    }

    fn devices(&self) -> Vec<Request> {
        let mut requests = vec![Request::new(
            &self.transistor_cell(),
            "nmos",
            &[("w", micro(self.width_um)), ("l", micro(self.length_um)), ("ng", self.fingers.to_string())],
        )];
        if let Some((width, length)) = self.degeneration() {
            requests.push(pcell::rppd(width, length));
        }
        requests
    }

    fn draw(&self, devices: &Path) -> Result<Drawing, String> {
        let transistor = DeviceCell::read(devices, &self.transistor_cell())?.without_pins();
        let resistor = match self.degeneration() {
            Some((width, length)) => Some(DeviceCell::read(devices, &pcell::rppd(width, length).cell)?.without_pins()),
            None => None,
        };
        let bounds = transistor.bounds();
        let slot = resistor.as_ref().map_or(bounds.width(), |resistor| bounds.width().max(resistor.bounds().width()));
        let pitch = snap_up((slot + technology::dbu(DEVICE_GAP_UM) + 1) / 2) * 2;

        // BUS AND BAR HEIGHTS
        let origin = Placement { at: (0, 0), orientation: Orientation::R0 };
        let template = Transistor::at(&transistor, &origin, self.fingers)?;
        let strip_height = template.strips.iter().map(Rect::height).min().unwrap_or(0);
        // On a single 0.15 um copy the drain patch and the OUT bus are all the metal of their net, so both heights keep to M1.d and M2.d.
        let patch_width = technology::dbu(technology::VIA_SIZE_UM + 2.0 * technology::VIA_MIN_ENCLOSURE_UM);
        let least_height = snap_up((technology::METAL1_MIN_AREA_UM2 * 1e6 / patch_width as f64).ceil() as i64);
        let bus_height = snap((strip_height - technology::dbu(BUS_INSET_UM)).clamp(least_height, technology::dbu(BUS_MAX_HEIGHT_UM)));
        let bus_y0 = snap(template.activ.centre().1 - bus_height / 2);
        let bus_y1 = bus_y0 + bus_height;
        let metal_top = template.strips.iter().map(|strip| strip.y1).max().unwrap_or(0).max(bus_y1);
        let bar_y0 = snap_up(metal_top + technology::dbu(technology::METAL1_WIDE_SPACE_UM));
        let bar_y1 = bar_y0 + technology::dbu(GATE_BAR_HEIGHT_UM);
        let contact_y0 = bar_y0 + technology::dbu(technology::GATPOLY_CONT_ENCLOSURE_UM);
        let poly_y0 = template.activ.y1 + technology::dbu(GATE_BAR_GAP_UM);
        let gate_top = template.gates.iter().map(|gate| gate.y1).min().unwrap_or(0);
        if gate_top < poly_y0 || contact_y0 - template.activ.y1 < technology::dbu(technology::CONT_GATPOLY_ACTIV_SPACE_UM) {
            return Err(format!("{}: the gate bar does not fit over {}", self.name, transistor.name));
        }

        // DEVICES
        let mut drawing = Drawing::new(&self.name);
        let mut bus: Option<(i64, i64)> = None;
        let mut drops: Vec<(i64, i64, i64)> = Vec::new();
        let mut activs = Vec::new();
        let row = self.row();
        for (index, role) in row.iter().enumerate() {
            let centre = index as i64 * pitch + pitch / 2;
            let placement = Placement { at: (snap(centre - (bounds.x0 + bounds.x1) / 2), 0), orientation: Orientation::R0 };
            drawing.place(&transistor, placement);
            let device = Transistor::at(&transistor, &placement, self.fingers)?;
            activs.push(device.activ);

            // gate bar
            let least = technology::dbu(technology::CONT_SIZE_UM + 2.0 * technology::GATPOLY_CONT_ENCLOSURE_UM);
            let (mut x0, mut x1) = (device.gates[0].x0, device.gates[device.gates.len() - 1].x1);
            if x1 - x0 < least {
                x0 = snap((x0 + x1 - least) / 2);
                x1 = x0 + least;
            }
            drawing.rect(technology::GATPOLY, Rect { x0, y0: poly_y0, x1, y1: bar_y1 });
            let inset = technology::dbu(technology::GATPOLY_CONT_ENCLOSURE_UM);
            contact_row(&mut drawing, x0 + inset, x1 - inset, contact_y0);

            // drains; the OUT bus crosses the reference on Metal2, so its drains rise to the REF bar in Metal1
            for drain in device.drains() {
                if *role == Role::Reference {
                    drawing.rect(technology::METAL1, Rect { y0: drain.y0, y1: bar_y0, ..*drain });
                    continue;
                }
                let (centre_x, _) = drain.centre();
                drawing.rect(technology::METAL1, Rect { x0: centre_x - patch_width / 2, y0: bus_y0, x1: centre_x + patch_width / 2, y1: bus_y1 });
                let size = technology::dbu(technology::VIA_SIZE_UM);
                let pitch = size + technology::dbu(technology::VIA_SPACE_UM);
                let count = (bus_height - 2 * technology::dbu(technology::VIA_ENCLOSURE_UM) - size) / pitch + 1;
                let start = snap((bus_y0 + bus_y1 - (count - 1) * pitch - size) / 2);
                let via_x0 = centre_x - size / 2;
                for step in 0..count {
                    let y0 = start + step * pitch;
                    drawing.rect(technology::VIA1, Rect { x0: via_x0, y0, x1: via_x0 + size, y1: y0 + size });
                }
                let reach = (via_x0 - technology::dbu(technology::VIA_ENCLOSURE_UM), via_x0 + size + technology::dbu(technology::VIA_ENCLOSURE_UM));
                bus = Some(bus.map_or(reach, |(low, high)| (low.min(reach.0), high.max(reach.1))));
            }

            // sources, straight to the ring or through their own rppd
            let Some(resistor) = &resistor else {
                drops.extend(device.sources().map(|source| (source.x0, source.x1, source.y1)));
                continue;
            };
            let resistor_bounds = resistor.bounds();
            let lowest = device.gates.iter().map(|gate| gate.y0).min().unwrap_or(device.activ.y0);
            let top = (device.activ.y0 - technology::dbu(technology::PSD_NACTIV_SPACE_UM)).min(lowest) - technology::dbu(RESISTOR_GAP_UM);
            let at = (snap(centre - (resistor_bounds.x0 + resistor_bounds.x1) / 2), snap(top - resistor_bounds.y1));
            let resistor_placement = Placement { at, orientation: Orientation::R0 };
            drawing.place(resistor, resistor_placement);
            let mut heads = resistor.shapes(technology::METAL1, &resistor_placement);
            heads.sort_by_key(|head| head.y0);
            if heads.len() != 2 {
                return Err(format!("{}: {} Metal1 shapes, where an unbent rppd has 2", resistor.name, heads.len()));
            }
            let sources: Vec<&Rect> = device.sources().collect();
            let bar = Rect {
                x0: sources[0].x0.min(heads[1].x0),
                y0: heads[1].y0,
                x1: sources[sources.len() - 1].x1.max(heads[1].x1),
                y1: device.activ.y0 - technology::dbu(SOURCE_BAR_GAP_UM),
            };
            drawing.rect(technology::METAL1, bar);
            for source in sources {
                drawing.rect(technology::METAL1, Rect { y0: bar.y0, ..*source });
            }
            drops.push((heads[0].x0, heads[0].x1, heads[0].y1));
        }

        // REF BAR AND OUT BUS
        let row_x0 = activs.iter().map(|activ| activ.x0).min().unwrap_or(0);
        let row_x1 = activs.iter().map(|activ| activ.x1).max().unwrap_or(0);
        let reference_bar = Rect { x0: row_x0, y0: bar_y0, x1: row_x1, y1: bar_y1 };
        drawing.rect(technology::METAL1, reference_bar);
        let (mut bus_x0, mut bus_x1) = bus.ok_or_else(|| format!("{}: no output copy is drawn", self.name))?;
        let least_length = snap_up((technology::METAL2_MIN_AREA_UM2 * 1e6 / bus_height as f64).ceil() as i64 + GRID);
        if bus_x1 - bus_x0 < least_length {
            bus_x0 = snap((bus_x0 + bus_x1 - least_length) / 2);
            bus_x1 = bus_x0 + least_length;
        }
        let out_bus = Rect { x0: bus_x0, y0: bus_y0, x1: bus_x1, y1: bus_y1 };
        drawing.rect(technology::METAL2, out_bus);

        // RING
        let content = drawing.bounding_box().expect("devices are drawn");
        let ring = GuardRing { inner: content.grown(technology::dbu(RING_MARGIN_UM)), width_um: RING_WIDTH_UM };
        ring.validate().map_err(|error| format!("{}: {error}", self.name))?;
        ring.draw(&mut drawing);
        for (x0, x1, y1) in drops {
            drawing.rect(technology::METAL1, Rect { x0, y0: ring.inner.y0, x1, y1 });
        }
        let tie = technology::dbu(technology::LATCH_UP_REACH_UM);
        if let Some(far) = activs.iter().map(|activ| farthest_from_ring(activ, &ring.inner)).max().filter(|far| *far > tie) {
            return Err(format!("{}: Activ reaches {} um from the ring, over the {} um of LU.b", self.name, far as f64 / 1e3, technology::LATCH_UP_REACH_UM));
        }

        // PORTS
        let ground = ring.sides()[0];
        let ports = [
            (PORTS[0], technology::METAL1_PIN, technology::METAL1_TEXT, technology::LEF_METAL1, reference_bar),
            (PORTS[1], technology::METAL2_PIN, technology::METAL2_TEXT, technology::LEF_METAL2, out_bus),
            (PORTS[2], technology::METAL1_PIN, technology::METAL1_TEXT, technology::LEF_METAL1, ground),
        ];
        for (net, pin, text, metal, rect) in ports {
            drawing.rect(pin, rect);
            drawing.label(text, net, rect.centre());
            drawing.pins.push(Pin { net: net.to_string(), metal, rect });
        }
        let drawn: Vec<Rect> = drawing.on(technology::METAL1).copied().filter(|rect| *rect != reference_bar && *rect != ground).collect();
        let device_metal: Vec<Rect> = drawing.polygons.iter().filter(|(layer, _)| *layer == technology::METAL1).map(|(_, points)| bounds_of(points)).collect();
        drawing.obstructions.extend(drawn.into_iter().chain(device_metal).map(|rect| (technology::LEF_METAL1, rect)));
        drawing.to_origin();
        Ok(drawing)
    }

    fn schematic(&self, source: &str) -> String {
        let name = &self.name;
        let transistor = format!("sg13_lv_nmos w={}u l={}u ng={}", self.width_um, self.length_um, self.fingers);
        let mut lines = vec![
            format!("* {name} schematic, written by spirelay from {source}"),
            format!(".subckt {name} {}", PORTS.join(" ")),
        ];
        for role in self.row() {
            let suffix = role.suffix();
            let drain = if role == Role::Reference { "REF" } else { "OUT" };
            match self.degeneration() {
                None => lines.push(format!("XM{suffix} {drain} REF GND GND {transistor}")),
                Some((width, length)) => {
                    let node = format!("s{}", suffix.to_lowercase());
                    lines.push(format!("XM{suffix} {drain} REF {node} GND {transistor}"));
                    lines.push(format!("XR{suffix} {node} GND GND rppd w={width}u l={length}u b=0"));
                }
            }
        }
        lines.push(format!(".ends {name}"));
        lines.join("\n") + "\n"
    }

    fn describe(&self) -> Vec<(String, String)> {
        let degeneration = self.degeneration().map_or("none".to_string(), |(width, length)| format!("rppd {width} x {length} um"));
        vec![
            ("cell".to_string(), self.name.clone()),
            ("kind".to_string(), "tail_mirror".to_string()),
            ("size".to_string(), format!("1:{} of {} / {} um, ng={}, {degeneration}", self.ratio, self.width_um, self.length_um, self.fingers)),
        ]
    }
}

fn bounds_of(points: &[(i64, i64)]) -> Rect {
    Rect {
        x0: points.iter().map(|point| point.0).min().unwrap_or(0),
        y0: points.iter().map(|point| point.1).min().unwrap_or(0),
        x1: points.iter().map(|point| point.0).max().unwrap_or(0),
        y1: points.iter().map(|point| point.1).max().unwrap_or(0),
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::primitives::registry::Primitives;

    const GOOD: &str = r#"
[[tail_mirror]]
name = "tail"
ratio = 4
width_um = 2.0
length_um = 0.13
fingers = 2
"#;

    fn mirror() -> TailMirror {
        Primitives::parse(GOOD, "good").unwrap().tail_mirror.remove(0)
    }

    fn refused(mirror: TailMirror, field: &str) {
        let error = mirror.validate().unwrap_err();
        assert!(error.contains(field), "{error}");
    }

    #[test]
    fn good_description_reads() {
        assert!(mirror().validate().is_ok());
        assert_eq!(Primitives::parse(GOOD, "good").unwrap().cells().len(), 1);
    }

    #[test]
    fn unknown_and_missing_keys_are_refused() {
        let unknown = GOOD.replace("fingers = 2", "fingers = 2\nmultiplier = 2");
        assert!(Primitives::parse(&unknown, "unknown").unwrap_err().contains("multiplier"));
        let missing = GOOD.replace("length_um = 0.13\n", "");
        assert!(Primitives::parse(&missing, "missing").unwrap_err().contains("length_um"));
    }

    #[test]
    fn ratio_must_be_a_whole_number() {
        for text in ["ratio = 2.5", "ratio = 4.0", "ratio = -1", "ratio = \"4\""] {
            let error = Primitives::parse(&GOOD.replace("ratio = 4", text), "ratio").unwrap_err();
            assert!(error.contains("ratio"), "{text}: {error}");
        }
        let error = Primitives::parse(&GOOD.replace("fingers = 2", "fingers = 1.5"), "fingers").unwrap_err();
        assert!(error.contains("fingers"), "{error}");
    }

    #[test]
    fn ratio_limits() {
        refused(TailMirror { ratio: 0, ..mirror() }, "ratio");
        assert!(TailMirror { ratio: 1, ..mirror() }.validate().is_ok());
        assert!(TailMirror { ratio: 128, ..mirror() }.validate().is_ok());
        refused(TailMirror { ratio: 129, ..mirror() }, "ratio");
    }

    #[test]
    fn finger_limits() {
        refused(TailMirror { fingers: 0, ..mirror() }, "fingers");
        assert!(TailMirror { width_um: 4.0, fingers: 20, ..mirror() }.validate().is_ok());
        refused(TailMirror { width_um: 4.2, fingers: 21, ..mirror() }, "fingers");
    }

    #[test]
    fn length_limits() {
        refused(TailMirror { length_um: 0.125, ..mirror() }, "length_um");
        assert!(TailMirror { length_um: 0.13, ..mirror() }.validate().is_ok());
        assert!(TailMirror { length_um: 10.0, ..mirror() }.validate().is_ok());
        refused(TailMirror { length_um: 10.005, ..mirror() }, "length_um");
        refused(TailMirror { length_um: 0.1333, ..mirror() }, "length_um");
        refused(TailMirror { length_um: f64::NAN, ..mirror() }, "length_um");
    }

    #[test]
    fn width_limits() {
        assert!(TailMirror { width_um: 0.15, fingers: 1, ..mirror() }.validate().is_ok());
        refused(TailMirror { width_um: 0.14, fingers: 1, ..mirror() }, "width_um");
        refused(TailMirror { width_um: 0.29, fingers: 2, ..mirror() }, "width_um");
        assert!(TailMirror { width_um: 0.3, fingers: 2, ..mirror() }.validate().is_ok());
        assert!(TailMirror { width_um: 100.0, fingers: 10, ..mirror() }.validate().is_ok());
        refused(TailMirror { width_um: 100.01, fingers: 20, ..mirror() }, "width_um");
        assert!(TailMirror { width_um: 10.0, fingers: 1, ..mirror() }.validate().is_ok());
        refused(TailMirror { width_um: 10.01, fingers: 1, ..mirror() }, "width_um");
        refused(TailMirror { width_um: 0.155, fingers: 1, ..mirror() }, "width_um");
        refused(TailMirror { width_um: f64::INFINITY, ..mirror() }, "width_um");
    }

    #[test]
    fn degeneration_limits() {
        let with = |width: f64, length: f64| TailMirror { degeneration_width_um: Some(width), degeneration_length_um: Some(length), ..mirror() };
        assert!(with(0.5, 0.5).validate().is_ok());
        assert!(with(10.0, 50.0).validate().is_ok());
        refused(with(0.495, 1.0), "degeneration_width_um");
        refused(with(10.005, 1.0), "degeneration_width_um");
        refused(with(1.0, 0.495), "degeneration_length_um");
        refused(with(1.0, 50.005), "degeneration_length_um");
        refused(with(1.0, f64::NAN), "degeneration_length_um");
        refused(TailMirror { degeneration_width_um: Some(1.0), ..mirror() }, "both or neither");
        refused(TailMirror { degeneration_length_um: Some(1.0), ..mirror() }, "both or neither");
    }

    #[test]
    fn schematic_holds_one_instance_a_copy() {
        let text = mirror().schematic("test");
        assert!(text.contains(".subckt tail REF OUT GND\n"), "{text}");
        assert!(text.contains("XMREF REF REF GND GND sg13_lv_nmos w=2u l=0.13u ng=2\n"), "{text}");
        assert_eq!(text.matches("XM").count(), 5);
        assert_eq!(text.matches(" OUT REF GND GND sg13_lv_nmos").count(), 4);
        assert!(!text.contains("m="), "{text}");
        let degenerated = TailMirror { degeneration_width_um: Some(1.0), degeneration_length_um: Some(0.5), ..mirror() };
        let text = degenerated.schematic("test");
        assert!(text.contains("XMREF REF REF sref GND sg13_lv_nmos"), "{text}");
        assert!(text.contains("XRREF sref GND GND rppd w=1u l=0.5u b=0\n"), "{text}");
        assert_eq!(text.matches(" rppd ").count(), 5);
        assert!(text.ends_with(".ends tail\n"));
    }

    #[test]
    fn devices_name_their_sizes() {
        let degenerated = TailMirror { degeneration_width_um: Some(1.0), degeneration_length_um: Some(0.5), ..mirror() };
        let lines: Vec<String> = degenerated.devices().iter().map(Request::line).collect();
        assert_eq!(lines, ["nmos_w2_l0p13_ng2 nmos w=2u l=0.13u ng=2", "rppd_w1_l0p5_b0 rppd w=1u l=0.5u b=0"]);
    }

    #[test]
    fn reference_sits_in_the_middle() {
        let order: Vec<String> = TailMirror { ratio: 5, ..mirror() }.row().iter().map(Role::suffix).collect();
        assert_eq!(order, ["1", "2", "REF", "3", "4", "5"]);
    }

    // DRAWING
    // Stand-ins for the PCells' cells, with the shapes that the drawing reads: Activ, gate fingers, strips.
    fn write_devices(folder: &Path, mirror: &TailMirror) {
        let mut transistor = Drawing::new(&mirror.transistor_cell());
        let finger = technology::dbu(mirror.width_um / mirror.fingers as f64);
        let length = technology::dbu(mirror.length_um);
        let pitch = 440 + length;
        let width = mirror.fingers as i64 * pitch + 300;
        transistor.rect(technology::ACTIV, Rect { x0: 0, y0: 0, x1: width, y1: finger });
        for index in 0..=mirror.fingers as i64 {
            transistor.rect(technology::METAL1, Rect { x0: 70 + index * pitch, y0: 0, x1: 230 + index * pitch, y1: finger });
            transistor.rect(technology::METAL1_PIN, Rect { x0: 70 + index * pitch, y0: 0, x1: 230 + index * pitch, y1: finger });
            if index < mirror.fingers as i64 {
                transistor.rect(technology::GATPOLY, Rect { x0: 370 + index * pitch, y0: -180, x1: 370 + length + index * pitch, y1: finger + 180 });
            }
        }
        transistor.write_gds(&folder.join(format!("{}.gds", transistor.name))).unwrap();
        if let Some((width, length)) = mirror.degeneration() {
            let (width, length) = (technology::dbu(width), technology::dbu(length));
            let mut resistor = Drawing::new(&pcell::rppd(mirror.degeneration_width_um.unwrap(), mirror.degeneration_length_um.unwrap()).cell);
            resistor.rect(technology::PSD, Rect { x0: -180, y0: -610, x1: width + 180, y1: length + 610 });
            resistor.rect(technology::METAL1, Rect { x0: 20, y0: -430, x1: width - 20, y1: -130 });
            resistor.rect(technology::METAL1, Rect { x0: 20, y0: length + 130, x1: width - 20, y1: length + 430 });
            resistor.write_gds(&folder.join(format!("{}.gds", resistor.name))).unwrap();
        }
    }

    fn drawn(mirror: &TailMirror, tag: &str) -> Drawing {
        let folder = std::env::temp_dir().join(format!("spirelay_tail_{tag}_{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        write_devices(&folder, mirror);
        let drawing = mirror.draw(&folder);
        std::fs::remove_dir_all(&folder).unwrap();
        drawing.unwrap()
    }

    fn covered(drawing: &Drawing, layer: technology::Layer, at: (i64, i64)) -> bool {
        drawing.on(layer).any(|rect| rect.x0 <= at.0 && at.0 <= rect.x1 && rect.y0 <= at.1 && at.1 <= rect.y1)
    }

    #[test]
    fn drawing_labels_every_port_on_its_metal() {
        let drawing = drawn(&mirror(), "ports");
        assert_eq!(drawing.bounding_box().map(|bounds| (bounds.x0, bounds.y0)), Some((0, 0)));
        for (port, pin, text, metal) in [
            ("REF", technology::METAL1_PIN, technology::METAL1_TEXT, technology::METAL1),
            ("OUT", technology::METAL2_PIN, technology::METAL2_TEXT, technology::METAL2),
            ("GND", technology::METAL1_PIN, technology::METAL1_TEXT, technology::METAL1),
        ] {
            let labels: Vec<_> = drawing.labels.iter().filter(|label| label.text == port).collect();
            assert_eq!(labels.len(), 1, "{port}");
            assert_eq!(labels[0].layer, text, "{port}");
            assert!(covered(&drawing, pin, (labels[0].x, labels[0].y)) && covered(&drawing, metal, (labels[0].x, labels[0].y)), "{port}");
        }
        let pins: Vec<&str> = drawing.pins.iter().map(|pin| pin.net.as_str()).collect();
        assert_eq!(pins, PORTS);
        assert!(drawing.polygons.iter().all(|(layer, _)| *layer != technology::METAL1_PIN), "device pin shapes are dropped");
    }

    #[test]
    fn every_copy_drain_has_its_vias() {
        let drawing = drawn(&mirror(), "vias");
        assert_eq!(drawing.on(technology::VIA1).count(), 4 * 2);
        let degenerated = TailMirror { ratio: 3, width_um: 20.0, fingers: 4, degeneration_width_um: Some(2.0), degeneration_length_um: Some(0.5), ..mirror() };
        let drawing = drawn(&degenerated, "degenerated");
        assert_eq!(drawing.on(technology::VIA1).count(), 3 * 2 * 5);
        assert_eq!(drawing.polygons.iter().filter(|(layer, _)| *layer == technology::PSD).count(), 4);
    }

    #[test]
    fn reference_is_in_the_middle_of_the_row() {
        let drawing = drawn(&TailMirror { ratio: 2, ..mirror() }, "middle");
        let mut activs: Vec<i64> = drawing.polygons.iter().filter(|(layer, _)| *layer == technology::ACTIV).map(|(_, points)| bounds_of(points).x0).collect();
        activs.sort();
        let vias: Vec<i64> = drawing.on(technology::VIA1).map(|via| via.x0).collect();
        assert_eq!(activs.len(), 3);
        assert!(vias.iter().all(|x| *x < activs[1] || *x > activs[2]), "{vias:?} {activs:?}");
    }

    #[test]
    fn missing_device_cell_is_reported() {
        assert!(mirror().draw(Path::new("no/such/folder")).unwrap_err().contains("devices.py"));
    }
}
