//! A row of thick-oxide PMOS devices that share gate and source, each drain on its own Metal3 column.

use crate::primitives::guard_ring::{GuardRing, RING_PORT};
use crate::primitives::pcell::{micro, tag, DeviceCell, Orientation, Placement, Request};
use crate::primitives::{self, Primitive};
use crate::technology::{self, Layer};
use crate::views::gds::{Drawing, Pin, Rect};
use crate::views::spice::si;
use serde::Deserialize;
use std::path::Path;

pub const GATE: &str = "G";
pub const SOURCE: &str = "S";

const GRID: i64 = 5;
const TOLERANCE: f64 = 1e-9;

// LIMITS
const MAX_DEVICES: u32 = 16;
const MAX_DUMMIES: u32 = 2;
const MAX_FINGERS: u32 = 20;
const MIN_LENGTH_UM: f64 = 0.4; // pmosHV_minL
const MAX_LENGTH_UM: f64 = 10.0;
const MIN_FINGER_WIDTH_UM: f64 = 0.3; // pmosHV_minW
const MAX_FINGER_WIDTH_UM: f64 = 10.0;
const MAX_WIDTH_UM: f64 = 100.0;
const LENGTH_GRID_UM: f64 = 0.005;
const FINGER_GRID_UM: f64 = 0.01;

// PLACEMENT
const DEVICE_GAP_UM: f64 = 1.0;
const GATE_BAR_GAP_UM: f64 = 0.1;
const GATE_BAR_HEIGHT_UM: f64 = 0.4;
const BUS_MAX_HEIGHT_UM: f64 = 2.0;
const BUS_INSET_UM: f64 = 0.2;
const DRAIN_MAX_WIDTH_UM: f64 = 2.0;
const TAP_MARGIN_UM: f64 = 0.6;
const TAP_WIDTH_UM: f64 = 1.0;
const NWELL_TIE_ENCLOSURE_UM: f64 = 0.62; // NW.e1, a tie inside ThickGateOx

// LAYERS
const NWELL: Layer = (31, 0);
const THICK_GATE_OX: Layer = (44, 0);

#[derive(Debug, Clone, PartialEq, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct PmosMirror {
    pub name: String,
    pub devices: u32,
    pub width_um: f64,
    pub length_um: f64,
    pub fingers: u32,
    pub dummies: u32,
}

/// One device of the row, numbered from 1, or a dummy at an end.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
enum Role {
    Device(u32),
    Dummy,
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
                "{}: {} gates and {} Metal1 strips, where ng = {fingers} needs {fingers} and {}",
                device.name,
                gates.len(),
                strips.len(),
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

impl PmosMirror {
    fn transistor(&self) -> Request {
        let cell = format!("pmoshv_w{}_l{}_ng{}", tag(self.width_um), tag(self.length_um), self.fingers);
        Request::new(&cell, "pmosHV", &[("w", micro(self.width_um)), ("l", micro(self.length_um)), ("ng", self.fingers.to_string())])
    }

    fn row(&self) -> Vec<Role> {
        let dummies = vec![Role::Dummy; self.dummies as usize];
        [dummies.clone(), (1..=self.devices).map(Role::Device).collect(), dummies].concat()
    }

    pub fn ports(&self) -> Vec<String> {
        let drains = (1..=self.devices).map(|index| format!("D{index}"));
        [GATE.to_string(), SOURCE.to_string()].into_iter().chain(drains).chain([RING_PORT.to_string()]).collect()
    }
}

fn within(name: &str, field: &str, value: f64, low: f64, high: f64) -> Result<(), String> {
    if value.is_finite() && value >= low - TOLERANCE && value <= high + TOLERANCE {
        Ok(())
    } else {
        Err(format!("{name}: {field} = {value} must be a number of um from {low} to {high}"))
    }
}

fn on_grid(value: f64, grid: f64) -> bool {
    ((value / grid).round() * grid - value).abs() < TOLERANCE
}

fn snap(value: i64) -> i64 {
    value.div_euclid(GRID) * GRID
}

fn snap_up(value: i64) -> i64 {
    -snap(-value)
}

fn intersection(a: &Rect, b: &Rect) -> Rect {
    Rect { x0: a.x0.max(b.x0), y0: a.y0.max(b.y0), x1: a.x1.min(b.x1), y1: a.y1.min(b.y1) }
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

/// A centred grid of vias, at most three by three (V1.b1 and Vn.b1 widen the space of larger arrays), kept
/// the endcap enclosure inside `area`.
fn vias(drawing: &mut Drawing, layer: Layer, area: Rect) -> usize {
    let size = technology::dbu(technology::VIA_SIZE_UM);
    let pitch = size + technology::dbu(technology::VIA_SPACE_UM);
    let enclosure = technology::dbu(technology::VIA_ENCLOSURE_UM);
    let count = |span: i64| ((span - 2 * enclosure - 2 * GRID - size) / pitch + 1).clamp(0, technology::VIA_ARRAY_MAX_ROWS);
    let (columns, rows) = (count(area.width()), count(area.height()));
    let x0 = snap(area.x0 + (area.width() - (columns - 1) * pitch - size) / 2);
    let y0 = snap(area.y0 + (area.height() - (rows - 1) * pitch - size) / 2);
    for column in 0..columns {
        for row in 0..rows {
            let (x, y) = (x0 + column * pitch, y0 + row * pitch);
            drawing.rect(layer, Rect { x0: x, y0: y, x1: x + size, y1: y + size });
        }
    }
    (columns * rows) as usize
}

/// The ntap ring: Activ and Metal1 on every side with a contact row along it and no pSD. The left and right
/// rows stop short of the corners, which the bottom and top rows already hold.
fn ntap_ring(drawing: &mut Drawing, ring: &GuardRing) {
    let pitch = technology::dbu(technology::CONT_PITCH_UM);
    let half = technology::dbu(technology::CONT_SIZE_UM / 2.0);
    for (index, side) in ring.sides().iter().enumerate() {
        drawing.rect(technology::ACTIV, *side);
        drawing.rect(technology::METAL1, *side);
        let along_x = index < 2;
        let keep = technology::dbu(technology::ACTIV_CONT_ENCLOSURE_UM + technology::CONT_SIZE_UM / 2.0) + GRID + if along_x { 0 } else { technology::dbu(0.2) };
        let (start, end) = if along_x { (side.x0 + keep, side.x1 - keep) } else { (side.y0 + keep, side.y1 - keep) };
        let across = snap(if along_x { (side.y0 + side.y1) / 2 } else { (side.x0 + side.x1) / 2 });
        for step in 0..((end - start) / pitch + 1).max(0) {
            let along = snap(start + step * pitch);
            let (x, y) = if along_x { (along, across) } else { (across, along) };
            drawing.rect(technology::CONT, Rect { x0: x - half, y0: y - half, x1: x + half, y1: y + half });
        }
    }
}

/// Largest distance from a point of `activ` to the nearest side of a ring's inner box.
fn farthest_from_ring(activ: &Rect, inner: &Rect) -> i64 {
    let reach = |low: i64, high: i64, from: i64, to: i64| {
        let middle = ((from + to) / 2).clamp(low, high);
        (middle - from).min(to - middle)
    };
    reach(activ.y0, activ.y1, inner.y0, inner.y1).min(reach(activ.x0, activ.x1, inner.x0, inner.x1))
}

fn bounds_of(points: &[(i64, i64)]) -> Rect {
    Rect {
        x0: points.iter().map(|point| point.0).min().unwrap_or(0),
        y0: points.iter().map(|point| point.1).min().unwrap_or(0),
        x1: points.iter().map(|point| point.0).max().unwrap_or(0),
        y1: points.iter().map(|point| point.1).max().unwrap_or(0),
    }
}

impl Primitive for PmosMirror {
    fn name(&self) -> &str {
        &self.name
    }

    fn validate(&self) -> Result<(), String> {
        let name = &self.name;
        primitives::check_name(name)?;
        if !(1..=MAX_DEVICES).contains(&self.devices) {
            return Err(format!("{name}: devices = {} must be a whole number from 1 to {MAX_DEVICES}", self.devices));
        }
        if self.dummies > MAX_DUMMIES {
            return Err(format!("{name}: dummies = {} must be from 0 to {MAX_DUMMIES} at each end", self.dummies));
        }
        if !(1..=MAX_FINGERS).contains(&self.fingers) {
            return Err(format!("{name}: fingers = {} must be a whole number from 1 to {MAX_FINGERS}", self.fingers));
        }
        within(name, "length_um", self.length_um, MIN_LENGTH_UM, MAX_LENGTH_UM)?;
        if !on_grid(self.length_um, LENGTH_GRID_UM) {
            return Err(format!("{name}: length_um = {} must be a multiple of {LENGTH_GRID_UM} um", self.length_um));
        }
        within(name, "width_um", self.width_um, MIN_FINGER_WIDTH_UM, MAX_WIDTH_UM)?;
        let finger = self.width_um / self.fingers as f64;
        if !(MIN_FINGER_WIDTH_UM - TOLERANCE..=MAX_FINGER_WIDTH_UM + TOLERANCE).contains(&finger) {
            return Err(format!(
                "{name}: width_um = {} over {} fingers gives {finger} um a finger, outside {MIN_FINGER_WIDTH_UM} to {MAX_FINGER_WIDTH_UM} um",
                self.width_um, self.fingers
            ));
        }
        if !on_grid(finger, FINGER_GRID_UM) {
            return Err(format!("{name}: width_um = {} over {} fingers gives {finger} um a finger, not a multiple of {FINGER_GRID_UM} um", self.width_um, self.fingers));
        }
        Ok(())
    }

    fn devices(&self) -> Vec<Request> {
        vec![self.transistor()]
    }

    fn draw(&self, devices: &Path) -> Result<Drawing, String> {
        let transistor = DeviceCell::read(devices, &self.transistor().cell)?.without_pins();
        let origin = Placement { at: (0, 0), orientation: Orientation::R0 };
        let template = Transistor::at(&transistor, &origin, self.fingers)?;
        let pitch = snap_up(template.activ.width() + technology::dbu(DEVICE_GAP_UM));

        // BUS AND BAR HEIGHTS
        // The source bus and the drain bars cross the strips one above the other. Where the fingers are too short
        // for both, the drain strips are carried up past the Activ in Metal1.
        let strip_y0 = template.strips.iter().map(|strip| strip.y0).min().unwrap_or(0);
        let strip_y1 = template.strips.iter().map(|strip| strip.y1).max().unwrap_or(0);
        let patch_width = technology::dbu(technology::VIA_SIZE_UM + 2.0 * technology::VIA_MIN_ENCLOSURE_UM);
        let least_height = snap_up((technology::METAL1_MIN_AREA_UM2 * 1e6 / patch_width as f64).ceil() as i64);
        let space = technology::dbu(technology::METALN_WIDE_SPACE_UM);
        let room = (strip_y1 - strip_y0 - 2 * technology::dbu(BUS_INSET_UM) - space) / 2;
        let bus_height = snap(room.clamp(least_height, technology::dbu(BUS_MAX_HEIGHT_UM)));
        let source_y0 = strip_y0 + snap((strip_y1 - strip_y0 - 2 * bus_height - space).max(0) / 2);
        let source_rows = (source_y0, source_y0 + bus_height);
        let drain_rows = (source_rows.1 + space, source_rows.1 + space + bus_height);

        // Gate bar under the Activ, its Metal1 clear of the strips
        let bar_y1 = snap(strip_y0 - technology::dbu(technology::METAL1_WIDE_SPACE_UM));
        let bar_y0 = bar_y1 - technology::dbu(GATE_BAR_HEIGHT_UM);
        let poly_y1 = template.activ.y0 - technology::dbu(GATE_BAR_GAP_UM);
        let contact_y0 = snap(bar_y0 + (bar_y1 - bar_y0 - technology::dbu(technology::CONT_SIZE_UM)) / 2);
        let gate_bottom = template.gates.iter().map(|gate| gate.y0).max().unwrap_or(0);
        let contact_top = contact_y0 + technology::dbu(technology::CONT_SIZE_UM);
        if gate_bottom > poly_y1 || template.activ.y0 - contact_top < technology::dbu(technology::CONT_GATPOLY_ACTIV_SPACE_UM) {
            return Err(format!("{}: the gate bar does not fit under {}", self.name, transistor.name));
        }

        // DEVICES
        let mut drawing = Drawing::new(&self.name);
        let mut activs = Vec::new();
        let mut gate_span: Option<(i64, i64)> = None;
        let mut dummy_spans = Vec::new();
        let mut drains: Vec<(u32, Rect, Rect)> = Vec::new();
        let via = technology::dbu(technology::VIA_SIZE_UM);
        let enclosure = technology::dbu(technology::VIA_ENCLOSURE_UM);
        for (index, role) in self.row().iter().enumerate() {
            let placement = Placement { at: (index as i64 * pitch - template.activ.x0, 0), orientation: Orientation::R0 };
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
            drawing.rect(technology::GATPOLY, Rect { x0, y0: bar_y0, x1, y1: poly_y1 });
            let inset = technology::dbu(technology::GATPOLY_CONT_ENCLOSURE_UM);
            contact_row(&mut drawing, x0 + inset, x1 - inset, contact_y0);

            let Role::Device(number) = *role else {
                let last = device.strips[device.strips.len() - 1];
                dummy_spans.push((device.strips[0].x0, last.x1));
                continue;
            };
            gate_span = Some(gate_span.map_or((x0, x1), |(low, high)| (low.min(x0), high.max(x1))));

            // strips to the source bus and the drain bar
            let mut reach: Option<(i64, i64)> = None;
            for (strips, (y0, y1), is_drain) in [(device.sources().collect::<Vec<_>>(), source_rows, false), (device.drains().collect(), drain_rows, true)] {
                for strip in strips {
                    let centre = (strip.x0 + strip.x1) / 2;
                    let patch = Rect { x0: centre - patch_width / 2, y0, x1: centre - patch_width / 2 + patch_width, y1 };
                    drawing.rect(technology::METAL1, patch);
                    if y0 > strip.y1 {
                        drawing.rect(technology::METAL1, Rect { y0: strip.y1, y1: y0, ..*strip });
                    }
                    vias(&mut drawing, technology::VIA1, Rect { x0: patch.x0 - enclosure, x1: patch.x1 + enclosure, ..patch });
                    if is_drain {
                        let via_x0 = patch.x0 + (patch_width - via) / 2;
                        let span = (via_x0 - enclosure, via_x0 + via + enclosure);
                        reach = Some(reach.map_or(span, |(low, high)| (low.min(span.0), high.max(span.1))));
                    }
                }
            }

            // drain bar on Metal2, at least M2.d, and its Metal3 column
            let (mut x0, mut x1) = reach.ok_or_else(|| format!("{}: device {number} has no drain strip", self.name))?;
            let least_length = snap_up((technology::METAL2_MIN_AREA_UM2 * 1e6 / bus_height as f64).ceil() as i64 + GRID);
            if x1 - x0 < least_length {
                x0 = snap((x0 + x1 - least_length) / 2);
                x1 = x0 + least_length;
            }
            let bar = Rect { x0, y0: drain_rows.0, x1, y1: drain_rows.1 };
            drawing.rect(technology::METAL2, bar);
            let width = bar.width().min(technology::dbu(DRAIN_MAX_WIDTH_UM));
            let column_x0 = snap((bar.x0 + bar.x1 - width) / 2);
            drains.push((number, bar, Rect { x0: column_x0, y0: bar.y0, x1: column_x0 + width, y1: bar.y1 }));
        }

        // GATE BAR
        let (gate_x0, gate_x1) = gate_span.ok_or_else(|| format!("{}: no device is drawn", self.name))?;
        let gate_bar = Rect { x0: gate_x0, y0: bar_y0, x1: gate_x1, y1: bar_y1 };
        drawing.rect(technology::METAL1, gate_bar);

        // NTAP RING AND WELL
        // One NWell and one ThickGateOx over the whole row and its tie, so the ntap takes NW.e1's 0.62 um.
        let content = drawing.bounding_box().expect("devices are drawn");
        let ntap = GuardRing { inner: content.grown(technology::dbu(TAP_MARGIN_UM)), width_um: TAP_WIDTH_UM };
        ntap.validate().map_err(|error| format!("{}: {error}", self.name))?;
        ntap_ring(&mut drawing, &ntap);
        let well = ntap.outer().grown(technology::dbu(NWELL_TIE_ENCLOSURE_UM));
        drawing.rect(NWELL, well);
        drawing.rect(THICK_GATE_OX, well);
        for (x0, x1) in dummy_spans {
            drawing.rect(technology::METAL1, Rect { x0, y0: ntap.inner.y0, x1, y1: strip_y0 });
        }

        // SOURCE BUS
        let sides = ntap.sides();
        let source_bus = Rect { x0: sides[2].x0, y0: source_rows.0, x1: sides[3].x1, y1: source_rows.1 };
        drawing.rect(technology::METAL2, source_bus);
        // Either side of the ring ties the well; a ring that a fault has cut on one side still builds.
        let ties: usize = [sides[2], sides[3]].iter().map(|side| vias(&mut drawing, technology::VIA1, intersection(side, &source_bus))).sum();
        if ties == 0 {
            return Err(format!("{}: no Via1 fits where the source bus meets the ntap ring", self.name));
        }

        // PTAP RING
        let ptap = GuardRing { inner: well.grown(technology::dbu(TAP_MARGIN_UM)), width_um: TAP_WIDTH_UM };
        ptap.validate().map_err(|error| format!("{}: {error}", self.name))?;
        ptap.draw(&mut drawing);
        let tie = technology::dbu(technology::LATCH_UP_REACH_UM);
        for (kind, rule, ring) in [("ntap", "LU.a", &ntap), ("ptap", "LU.b", &ptap)] {
            if let Some(far) = activs.iter().map(|activ| farthest_from_ring(activ, &ring.inner)).max().filter(|far| *far > tie) {
                return Err(format!("{}: Activ lies {} um from the {kind} ring, over the {} um of {rule}", self.name, far as f64 / 1e3, technology::LATCH_UP_REACH_UM));
            }
        }

        // DRAIN COLUMNS
        // Up to the cell's top edge, the pSD around the ptap ring
        let top = drawing.bounding_box().expect("the ring is drawn").y1;
        let mut columns = Vec::new();
        for (number, bar, column) in drains {
            let column = Rect { y1: top, ..column };
            drawing.rect(technology::METAL3, column);
            if vias(&mut drawing, technology::VIA2, intersection(&bar, &column)) == 0 {
                return Err(format!("{}: no Via2 fits where drain D{number} meets its column", self.name));
            }
            columns.push((format!("D{number}"), column));
        }

        // PORTS
        let substrate = ptap.sides()[0];
        let mut ports = vec![
            (GATE.to_string(), technology::METAL1_PIN, technology::METAL1_TEXT, technology::LEF_METAL1, gate_bar),
            (SOURCE.to_string(), technology::METAL2_PIN, technology::METAL2_TEXT, technology::LEF_METAL2, source_bus),
        ];
        ports.extend(columns.into_iter().map(|(net, column)| (net, technology::METAL3_PIN, technology::METAL3_TEXT, technology::LEF_METAL3, column)));
        ports.push((RING_PORT.to_string(), technology::METAL1_PIN, technology::METAL1_TEXT, technology::LEF_METAL1, substrate));
        for (net, pin, text, metal, rect) in ports {
            drawing.rect(pin, rect);
            drawing.label(text, &net, rect.centre());
            drawing.pins.push(Pin { net, metal, rect });
        }
        let metal1: Vec<Rect> = drawing.on(technology::METAL1).copied().filter(|rect| *rect != gate_bar && *rect != substrate).collect();
        let device_metal: Vec<Rect> = drawing.polygons.iter().filter(|(layer, _)| *layer == technology::METAL1).map(|(_, points)| bounds_of(points)).collect();
        let metal2: Vec<Rect> = drawing.on(technology::METAL2).copied().filter(|rect| *rect != source_bus).collect();
        drawing.obstructions.extend(metal1.into_iter().chain(device_metal).map(|rect| (technology::LEF_METAL1, rect)));
        drawing.obstructions.extend(metal2.into_iter().map(|rect| (technology::LEF_METAL2, rect)));
        drawing.to_origin();
        Ok(drawing)
    }

    fn schematic(&self, source: &str) -> String {
        let name = &self.name;
        let device = format!("sg13_hv_pmos w={} l={} ng={}", si(self.width_um * 1e-6), si(self.length_um * 1e-6), self.fingers);
        let mut lines = vec![format!("* {name} schematic, written by spirelay from {source}"), format!(".subckt {name} {}", self.ports().join(" "))];
        for index in 1..=self.devices {
            lines.push(format!("XMP{index} D{index} {GATE} {SOURCE} {SOURCE} {device}"));
        }
        for index in 1..=2 * self.dummies {
            lines.push(format!("XMD{index} {SOURCE} {SOURCE} {SOURCE} {SOURCE} {device}"));
        }
        lines.push(format!(".ends {name}"));
        lines.join("\n") + "\n"
    }

    fn describe(&self) -> Vec<(String, String)> {
        vec![
            ("cell".to_string(), self.name.clone()),
            ("kind".to_string(), "pmos_mirror".to_string()),
            ("size".to_string(), format!("{} of {} / {} um, ng={}", self.devices, self.width_um, self.length_um, self.fingers)),
            ("dummies".to_string(), format!("{} a side", self.dummies)),
        ]
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::primitives::registry::Primitives;

    const GOOD: &str = r#"
[[pmos_mirror]]
name = "mirror"
devices = 3
width_um = 20.0
length_um = 0.5
fingers = 4
dummies = 1
"#;

    fn mirror() -> PmosMirror {
        Primitives::parse(GOOD, "good").unwrap().pmos_mirror.remove(0)
    }

    fn refused(mirror: PmosMirror, field: &str) {
        let error = mirror.validate().unwrap_err();
        assert!(error.contains(field), "{error}");
    }

    // DESCRIPTION FILE
    #[test]
    fn good_description_reads() {
        assert!(mirror().validate().is_ok());
        assert_eq!(Primitives::parse(GOOD, "good").unwrap().cells().len(), 1);
    }

    #[test]
    fn unknown_and_missing_keys_are_refused() {
        let unknown = GOOD.replace("fingers = 4", "fingers = 4\nmultiplier = 2");
        assert!(Primitives::parse(&unknown, "unknown").unwrap_err().contains("multiplier"));
        for key in ["devices = 3\n", "length_um = 0.5\n", "dummies = 1\n"] {
            let missing = GOOD.replace(key, "");
            let error = Primitives::parse(&missing, "missing").unwrap_err();
            assert!(error.contains(key.split(' ').next().unwrap()), "{error}");
        }
    }

    #[test]
    fn counts_must_be_whole_numbers() {
        for (field, text) in [("devices", "devices = 2.5"), ("devices", "devices = -1"), ("devices", "devices = \"3\""), ("dummies", "dummies = -1"), ("dummies", "dummies = 0.5")] {
            let key = text.split(' ').next().unwrap();
            let line = GOOD.lines().find(|line| line.starts_with(key)).unwrap();
            let error = Primitives::parse(&GOOD.replace(line, text), "count").unwrap_err();
            assert!(error.contains(field), "{text}: {error}");
        }
    }

    // LIMITS
    #[test]
    fn device_limits() {
        refused(PmosMirror { devices: 0, ..mirror() }, "devices");
        assert!(PmosMirror { devices: 1, ..mirror() }.validate().is_ok());
        assert!(PmosMirror { devices: 16, ..mirror() }.validate().is_ok());
        refused(PmosMirror { devices: 17, ..mirror() }, "devices");
    }

    #[test]
    fn dummy_limits() {
        assert!(PmosMirror { dummies: 0, ..mirror() }.validate().is_ok());
        assert!(PmosMirror { dummies: 2, ..mirror() }.validate().is_ok());
        refused(PmosMirror { dummies: 3, ..mirror() }, "dummies");
    }

    #[test]
    fn finger_limits() {
        refused(PmosMirror { fingers: 0, ..mirror() }, "fingers");
        assert!(PmosMirror { width_um: 6.0, fingers: 20, ..mirror() }.validate().is_ok());
        refused(PmosMirror { width_um: 6.3, fingers: 21, ..mirror() }, "fingers");
    }

    #[test]
    fn length_limits() {
        refused(PmosMirror { length_um: 0.395, ..mirror() }, "length_um");
        assert!(PmosMirror { length_um: 0.4, ..mirror() }.validate().is_ok());
        assert!(PmosMirror { length_um: 10.0, ..mirror() }.validate().is_ok());
        refused(PmosMirror { length_um: 10.005, ..mirror() }, "length_um");
        refused(PmosMirror { length_um: 0.4033, ..mirror() }, "multiple");
        refused(PmosMirror { length_um: f64::NAN, ..mirror() }, "length_um");
    }

    #[test]
    fn width_limits() {
        assert!(PmosMirror { width_um: 0.3, fingers: 1, ..mirror() }.validate().is_ok());
        refused(PmosMirror { width_um: 0.29, fingers: 1, ..mirror() }, "width_um");
        refused(PmosMirror { width_um: 0.59, fingers: 2, ..mirror() }, "finger");
        assert!(PmosMirror { width_um: 0.6, fingers: 2, ..mirror() }.validate().is_ok());
        assert!(PmosMirror { width_um: 100.0, fingers: 10, ..mirror() }.validate().is_ok());
        refused(PmosMirror { width_um: 100.01, fingers: 20, ..mirror() }, "width_um");
        assert!(PmosMirror { width_um: 10.0, fingers: 1, ..mirror() }.validate().is_ok());
        refused(PmosMirror { width_um: 10.01, fingers: 1, ..mirror() }, "outside");
        refused(PmosMirror { width_um: 0.305, fingers: 1, ..mirror() }, "multiple");
        refused(PmosMirror { width_um: f64::INFINITY, ..mirror() }, "width_um");
    }

    #[test]
    fn bad_name_is_refused() {
        refused(PmosMirror { name: "6mirror".to_string(), ..mirror() }, "6mirror");
    }

    // SCHEMATIC AND DEVICES
    #[test]
    fn schematic_holds_a_device_a_drain_and_the_dummies() {
        let text = mirror().schematic("test");
        assert!(text.starts_with("* mirror schematic, written by spirelay from test\n"), "{text}");
        assert!(text.contains(".subckt mirror G S D1 D2 D3 SUB\n"), "{text}");
        for index in 1..=3 {
            assert!(text.contains(&format!("XMP{index} D{index} G S S sg13_hv_pmos w=20u l=500n ng=4\n")), "{text}");
        }
        assert_eq!(text.matches("S S S S sg13_hv_pmos w=20u l=500n ng=4\n").count(), 2);
        assert!(!text.contains("m="), "{text}");
        assert!(text.ends_with(".ends mirror\n"));
        let bare = PmosMirror { devices: 1, width_um: 0.3, length_um: 0.4, fingers: 1, dummies: 0, ..mirror() }.schematic("test");
        assert!(bare.contains("XMP1 D1 G S S sg13_hv_pmos w=300n l=400n ng=1\n") && !bare.contains("XMD"), "{bare}");
    }

    #[test]
    fn the_thick_oxide_pcell_is_asked_for() {
        assert_eq!(mirror().devices().iter().map(Request::line).collect::<Vec<_>>(), ["pmoshv_w20_l0p5_ng4 pmosHV w=20u l=0.5u ng=4"]);
    }

    #[test]
    fn dummies_sit_at_both_ends() {
        let row = PmosMirror { devices: 2, dummies: 2, ..mirror() }.row();
        assert_eq!(row, [Role::Dummy, Role::Dummy, Role::Device(1), Role::Device(2), Role::Dummy, Role::Dummy]);
    }

    // DRAWING
    // A stand-in for the pmosHV PCell's cell, with the shapes that the drawing reads and its own pins.
    fn write_device(folder: &Path, mirror: &PmosMirror, strips: u32) {
        let request = mirror.transistor();
        let mut transistor = Drawing::new(&request.cell);
        let finger = technology::dbu(mirror.width_um / mirror.fingers as f64);
        let length = technology::dbu(mirror.length_um);
        let pitch = 380 + length;
        let width = mirror.fingers as i64 * pitch + 300;
        transistor.rect(technology::ACTIV, Rect { x0: 0, y0: 0, x1: width, y1: finger });
        transistor.rect(NWELL, Rect { x0: -620, y0: -620, x1: width + 620, y1: finger + 620 });
        for index in 0..strips as i64 {
            transistor.rect(technology::METAL1, Rect { x0: 70 + index * pitch, y0: 0, x1: 230 + index * pitch, y1: finger });
            transistor.rect(technology::METAL1_PIN, Rect { x0: 70 + index * pitch, y0: 0, x1: 230 + index * pitch, y1: finger });
        }
        for index in 0..mirror.fingers as i64 {
            transistor.rect(technology::GATPOLY, Rect { x0: 340 + index * pitch, y0: -180, x1: 340 + length + index * pitch, y1: finger + 180 });
        }
        transistor.write_gds(&folder.join(format!("{}.gds", transistor.name))).unwrap();
    }

    fn drawn_with(mirror: &PmosMirror, tag: &str, strips: u32) -> Result<Drawing, String> {
        let folder = std::env::temp_dir().join(format!("spirelay_pmos_{tag}_{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        write_device(&folder, mirror, strips);
        let drawing = mirror.draw(&folder);
        std::fs::remove_dir_all(&folder).unwrap();
        drawing
    }

    fn drawn(mirror: &PmosMirror, tag: &str) -> Drawing {
        drawn_with(mirror, tag, mirror.fingers + 1).unwrap()
    }

    fn covered(drawing: &Drawing, layer: Layer, at: (i64, i64)) -> bool {
        drawing.on(layer).any(|rect| rect.x0 <= at.0 && at.0 <= rect.x1 && rect.y0 <= at.1 && at.1 <= rect.y1)
    }

    fn touch(a: &Rect, b: &Rect) -> bool {
        a.x0 <= b.x1 && b.x0 <= a.x1 && a.y0 <= b.y1 && b.y0 <= a.y1
    }

    fn overlap(a: &Rect, b: &Rect) -> bool {
        a.x0 < b.x1 && b.x0 < a.x1 && a.y0 < b.y1 && b.y0 < a.y1
    }

    /// Groups of Metal1, Metal2 and Metal3 shapes joined by touching metal and by Via1 and Via2.
    fn nets(drawing: &Drawing) -> Vec<Vec<(Layer, Rect)>> {
        let mut shapes: Vec<(Layer, Rect)> = Vec::new();
        for layer in [technology::METAL1, technology::METAL2, technology::METAL3] {
            shapes.extend(drawing.on(layer).map(|rect| (layer, *rect)));
        }
        shapes.extend(drawing.polygons.iter().filter(|(layer, _)| *layer == technology::METAL1).map(|(layer, points)| (*layer, bounds_of(points))));
        let mut owner: Vec<usize> = (0..shapes.len()).collect();
        fn root(owner: &mut [usize], at: usize) -> usize {
            let mut at = at;
            while owner[at] != at {
                owner[at] = owner[owner[at]];
                at = owner[at];
            }
            at
        }
        let join = |owner: &mut Vec<usize>, a: usize, b: usize| {
            let (a, b) = (root(owner, a), root(owner, b));
            owner[a] = b;
        };
        for a in 0..shapes.len() {
            for b in a + 1..shapes.len() {
                if shapes[a].0 == shapes[b].0 && touch(&shapes[a].1, &shapes[b].1) {
                    join(&mut owner, a, b);
                }
            }
        }
        for (via, lower, upper) in [(technology::VIA1, technology::METAL1, technology::METAL2), (technology::VIA2, technology::METAL2, technology::METAL3)] {
            for cut in drawing.on(via) {
                let landed: Vec<usize> = (0..shapes.len()).filter(|at| (shapes[*at].0 == lower || shapes[*at].0 == upper) && overlap(&shapes[*at].1, cut)).collect();
                assert!(landed.iter().any(|at| shapes[*at].0 == lower) && landed.iter().any(|at| shapes[*at].0 == upper), "{via:?} {cut:?} lands on one metal");
                for pair in landed.windows(2) {
                    join(&mut owner, pair[0], pair[1]);
                }
            }
        }
        let mut groups: std::collections::BTreeMap<usize, Vec<(Layer, Rect)>> = std::collections::BTreeMap::new();
        for (at, shape) in shapes.iter().enumerate() {
            let group = root(&mut owner, at);
            groups.entry(group).or_default().push(*shape);
        }
        groups.into_values().collect()
    }

    fn net_of<'a>(nets: &'a [Vec<(Layer, Rect)>], layer: Layer, rect: &Rect) -> &'a Vec<(Layer, Rect)> {
        nets.iter().find(|net| net.contains(&(layer, *rect))).unwrap()
    }

    #[test]
    fn drawing_labels_every_port_on_its_metal() {
        let cell = mirror();
        let drawing = drawn(&cell, "ports");
        assert_eq!(drawing.bounding_box().map(|bounds| (bounds.x0, bounds.y0)), Some((0, 0)));
        for port in cell.ports() {
            let (pin, text, metal) = match port.as_str() {
                GATE | RING_PORT => (technology::METAL1_PIN, technology::METAL1_TEXT, technology::METAL1),
                SOURCE => (technology::METAL2_PIN, technology::METAL2_TEXT, technology::METAL2),
                _ => (technology::METAL3_PIN, technology::METAL3_TEXT, technology::METAL3),
            };
            let labels: Vec<_> = drawing.labels.iter().filter(|label| label.text == port).collect();
            assert_eq!(labels.len(), 1, "{port}");
            assert_eq!(labels[0].layer, text, "{port}");
            assert!(covered(&drawing, pin, (labels[0].x, labels[0].y)) && covered(&drawing, metal, (labels[0].x, labels[0].y)), "{port}");
        }
        let pins: Vec<String> = drawing.pins.iter().map(|pin| pin.net.clone()).collect();
        assert_eq!(pins, cell.ports());
        assert!(drawing.polygons.iter().all(|(layer, _)| *layer != technology::METAL1_PIN), "device pin shapes are dropped");
    }

    #[test]
    fn every_drain_column_reaches_the_top_edge() {
        let drawing = drawn(&mirror(), "top");
        let top = drawing.bounding_box().unwrap().y1;
        let columns: Vec<&Rect> = drawing.on(technology::METAL3).collect();
        assert_eq!(columns.len(), 3);
        assert!(columns.iter().all(|column| column.y1 == top), "{columns:?}");
        assert!(columns.windows(2).all(|pair| pair[0].x1 < pair[1].x0), "{columns:?}");
    }

    #[test]
    fn each_drain_reaches_its_own_device_alone() {
        for (cell, tag) in [(mirror(), "vco"), (PmosMirror { devices: 1, width_um: 0.3, length_um: 0.4, fingers: 1, dummies: 0, ..mirror() }, "min")] {
            let drawing = drawn(&cell, tag);
            let nets = nets(&drawing);
            let strips: Vec<Rect> = drawing.polygons.iter().filter(|(layer, _)| *layer == technology::METAL1).map(|(_, points)| bounds_of(points)).collect();
            let pin = |net: &str| drawing.pins.iter().find(|pin| pin.net == net).unwrap().rect;
            let source = net_of(&nets, technology::METAL2, &pin(SOURCE));
            let pitch = cell.fingers as usize + 1;
            let devices: Vec<&[Rect]> = strips.chunks(pitch).collect();
            assert_eq!(devices.len(), (cell.devices + 2 * cell.dummies) as usize);
            for (slot, device) in devices.iter().enumerate() {
                let dummy = slot < cell.dummies as usize || slot >= (cell.devices + cell.dummies) as usize;
                for (index, strip) in device.iter().enumerate() {
                    let on_source = source.contains(&(technology::METAL1, *strip));
                    assert_eq!(on_source, dummy || index % 2 == 0, "strip {index} of slot {slot} in {tag}");
                    if !dummy && index % 2 == 1 {
                        let number = slot - cell.dummies as usize + 1;
                        let drain = net_of(&nets, technology::METAL3, &pin(&format!("D{number}")));
                        assert!(drain.contains(&(technology::METAL1, *strip)), "D{number} in {tag}");
                        let reached = strips.iter().filter(|other| drain.contains(&(technology::METAL1, **other))).count();
                        assert_eq!(reached, cell.fingers.div_ceil(2) as usize, "D{number} in {tag}");
                    }
                }
            }
            assert!(!source.contains(&(technology::METAL1, pin(GATE))), "{tag}");
            assert!(!source.contains(&(technology::METAL1, pin(RING_PORT))), "{tag}");
        }
    }

    #[test]
    fn source_bus_ties_the_ntap_ring() {
        let drawing = drawn(&PmosMirror { dummies: 0, ..mirror() }, "ntap");
        let nets = nets(&drawing);
        let bus = drawing.pins.iter().find(|pin| pin.net == SOURCE).unwrap().rect;
        let source = net_of(&nets, technology::METAL2, &bus);
        let well = drawing.on(NWELL).next().unwrap();
        let ties: Vec<&Rect> = drawing.on(technology::ACTIV).filter(|activ| activ.x0 >= well.x0 && activ.x1 <= well.x1 && activ.y0 >= well.y0 && activ.y1 <= well.y1).collect();
        assert_eq!(ties.len(), 4);
        for tie in ties {
            assert!(source.iter().any(|(layer, rect)| *layer == technology::METAL1 && rect == tie), "{tie:?}");
        }
        assert_eq!(drawing.on(THICK_GATE_OX).next(), Some(well));
        assert!(drawing.on(technology::PSD).all(|psd| psd.x1 <= well.x0 || psd.x0 >= well.x1 || psd.y1 <= well.y0 || psd.y0 >= well.y1), "no pSD over the ntap");
    }

    #[test]
    fn short_fingers_carry_their_drains_up() {
        let cell = PmosMirror { devices: 1, width_um: 0.3, length_um: 0.4, fingers: 1, dummies: 0, ..mirror() };
        let drawing = drawn(&cell, "short");
        let bar = drawing.on(technology::METAL2).find(|rect| drawing.pins.iter().all(|pin| pin.rect != **rect)).unwrap();
        assert!(bar.area_um2() >= technology::METAL2_MIN_AREA_UM2, "{bar:?}");
        assert!(bar.y0 >= technology::dbu(0.3), "{bar:?}");
        assert_eq!(drawing.on(technology::VIA1).filter(|via| overlap(via, bar)).count(), 1);
    }

    #[test]
    fn a_device_cell_of_another_finger_count_is_refused() {
        let error = drawn_with(&mirror(), "garbled", 4).unwrap_err();
        assert!(error.contains("ng = 4"), "{error}");
    }

    #[test]
    fn missing_device_cell_is_reported() {
        assert!(mirror().draw(Path::new("no/such/folder")).unwrap_err().contains("devices.py"));
    }
}
