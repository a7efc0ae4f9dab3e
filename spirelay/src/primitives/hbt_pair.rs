//! Two npn13G2 devices for the VCO core or a buffer pair, in one row and wired alike.

use crate::primitives::pcell::{DeviceCell, Orientation, Placement, Polygon, Request};
use crate::primitives::{self, Primitive};
use crate::technology::{self, Layer};
use crate::views::gds::{Drawing, Pin, Rect};
use serde::Deserialize;
use std::path::Path;

pub const PORTS: [&str; 7] = ["C1", "B1", "E1", "C2", "B2", "E2", "SUB"];
pub const SUBSTRATE: &str = "SUB";
const MAX_EMITTERS: i64 = 10;
const MAX_DUMMIES: i64 = 2;
const DUMMY_EMITTERS: i64 = 1;
const GRID: i64 = 5;
const TRACK_WIDTH_UM: f64 = 1.0;
const TRACK_SPACE_UM: f64 = 0.5;
const COLUMN_GAP_UM: f64 = 0.5;
const TOP_TRACKS: [&str; 2] = ["C1", "C2"];
const BOTTOM_TRACKS: [&str; 4] = ["B1", "B2", "E1", "E2"];

#[derive(Debug, Clone, Copy, PartialEq, Eq, Deserialize)]
#[serde(rename_all = "snake_case")]
pub enum Arrangement {
    Mirrored,
    CommonCentroid,
}

#[derive(Debug, Clone, PartialEq, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct HbtPair {
    pub name: String,
    pub emitters: i64,
    pub arrangement: Arrangement,
    pub dummies: i64,
}

/// One drawn shape of the routing, with the net it belongs to.
#[derive(Debug, Clone, PartialEq)]
pub struct Wire {
    pub net: String,
    pub layer: Layer,
    pub rect: Rect,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
enum Role {
    Device(usize),
    Dummy,
}

/// Where a device cell's terminals and substrate ring are, in the cell's own coordinates.
#[derive(Debug, Clone, PartialEq)]
struct Terminals {
    collector: Rect,
    base: Rect,
    emitter: Rect,
    fingers: Vec<Rect>,
    ring: Rect,
    ring_width: i64,
}

impl Terminals {
    /// The kit's PCell marks C, B and E with texts on TEXT (63/0): C and B on Metal1 strips, E on the Metal2 strap.
    fn of(device: &DeviceCell) -> Result<Terminals, String> {
        let shape_under = |layer: Layer, text: &str| -> Result<Rect, String> {
            let (_, _, point) = device
                .texts
                .iter()
                .find(|(on, name, _)| *on == technology::TEXT && name == text)
                .ok_or_else(|| format!("{}: no text {text} on the TEXT layer", device.name))?;
            device
                .polygons
                .iter()
                .filter(|polygon| polygon.layer == layer)
                .map(Polygon::bounds)
                .find(|bounds| contains(bounds, *point))
                .ok_or_else(|| format!("{}: no shape on {layer:?} under the text {text}", device.name))
        };
        let collector = shape_under(technology::METAL1, "C")?;
        let base = shape_under(technology::METAL1, "B")?;
        let emitter = shape_under(technology::METAL2, "E")?;
        let fingers: Vec<Rect> = device
            .polygons
            .iter()
            .filter(|polygon| polygon.layer == technology::METAL1)
            .map(Polygon::bounds)
            .filter(|bounds| *bounds != collector && *bounds != base && overlaps(bounds, &emitter))
            .collect();
        if fingers.is_empty() {
            return Err(format!("{}: no Metal1 emitter finger under the Metal2 strap", device.name));
        }

        // The Activ ring is the largest Activ polygon, drawn as one outline with a cut.
        let ring = device
            .polygons
            .iter()
            .filter(|polygon| polygon.layer == technology::ACTIV && polygon.points.len() > 4)
            .max_by_key(|polygon| polygon.bounds().width() * polygon.bounds().height())
            .ok_or_else(|| format!("{}: no Activ ring around the device", device.name))?;
        let mut xs: Vec<i64> = ring.points.iter().map(|point| point.0).collect();
        xs.sort();
        xs.dedup();
        let ring_width = if xs.len() >= 4 { xs[1] - xs[0] } else { 0 };
        let outer = ring.bounds();
        if ring_width <= 0 || !(outer.x0 + ring_width < collector.x0 && collector.x1 < outer.x1 - ring_width) {
            return Err(format!("{}: the Activ ring does not close around the terminals", device.name));
        }
        Ok(Terminals { collector, base, emitter, fingers, ring: outer, ring_width })
    }
}

fn contains(rect: &Rect, (x, y): (i64, i64)) -> bool {
    rect.x0 <= x && x <= rect.x1 && rect.y0 <= y && y <= rect.y1
}

fn overlaps(a: &Rect, b: &Rect) -> bool {
    a.x0 < b.x1 && b.x0 < a.x1 && a.y0 < b.y1 && b.y0 < a.y1
}

fn intersection(a: &Rect, b: &Rect) -> Rect {
    Rect { x0: a.x0.max(b.x0), y0: a.y0.max(b.y0), x1: a.x1.min(b.x1), y1: a.y1.min(b.y1) }
}

fn snap(value: i64) -> i64 {
    value.div_euclid(GRID) * GRID
}

/// A centred grid of vias inside `area`, kept `enclosure` (x, y) from its edges.
fn vias(area: &Rect, enclosure: (i64, i64)) -> Vec<Rect> {
    let size = technology::dbu(technology::VIA_SIZE_UM);
    let pitch = size + technology::dbu(technology::VIA_SPACE_UM);
    // Two grid steps of slack keep the enclosure after the start is snapped down.
    let room = (area.width() - 2 * enclosure.0 - 2 * GRID, area.height() - 2 * enclosure.1 - 2 * GRID);
    if room.0 < size || room.1 < size {
        return Vec::new();
    }
    let count = ((room.0 - size) / pitch + 1, (room.1 - size) / pitch + 1);
    let start = (
        snap(area.x0 + (area.width() - (count.0 - 1) * pitch - size) / 2),
        snap(area.y0 + (area.height() - (count.1 - 1) * pitch - size) / 2),
    );
    let mut found = Vec::new();
    for column in 0..count.0 {
        for row in 0..count.1 {
            let (x, y) = (start.0 + column * pitch, start.1 + row * pitch);
            found.push(Rect { x0: x, y0: y, x1: x + size, y1: y + size });
        }
    }
    found
}

/// Contacts at the pitch along the middle of a ring side.
fn contacts(side: &Rect) -> Vec<Rect> {
    let along_x = side.width() >= side.height();
    let size = technology::dbu(technology::CONT_SIZE_UM);
    let pitch = technology::dbu(technology::CONT_PITCH_UM);
    let keep = technology::dbu(technology::ACTIV_CONT_ENCLOSURE_UM);
    let (start, end) = if along_x { (side.x0 + keep, side.x1 - keep) } else { (side.y0 + keep, side.y1 - keep) };
    let across = snap(if along_x { (side.y0 + side.y1 - size) / 2 } else { (side.x0 + side.x1 - size) / 2 });
    let count = (end - start - size) / pitch + 1;
    let offset = snap(start + (end - start - size - (count - 1) * pitch) / 2);
    (0..count.max(0))
        .map(|step| {
            let along = offset + step * pitch;
            if along_x {
                Rect { x0: along, y0: across, x1: along + size, y1: across + size }
            } else {
                Rect { x0: across, y0: along, x1: across + size, y1: along + size }
            }
        })
        .collect()
}

pub fn device_cell(emitters: i64) -> String {
    format!("npn13g2_nx{emitters}")
}

impl HbtPair {
    fn unit_emitters(&self) -> i64 {
        match self.arrangement {
            Arrangement::Mirrored => self.emitters,
            Arrangement::CommonCentroid => self.emitters / 2,
        }
    }

    fn roles(&self) -> Vec<Role> {
        let dummies = vec![Role::Dummy; self.dummies.max(0) as usize];
        let core = match self.arrangement {
            Arrangement::Mirrored => vec![Role::Device(0), Role::Device(1)],
            Arrangement::CommonCentroid => vec![Role::Device(0), Role::Device(1), Role::Device(1), Role::Device(0)],
        };
        [dummies.clone(), core, dummies].concat()
    }

    /// Places the row and routes it: the left half mirrored, so that the row is symmetric about its centre line.
    pub fn plan<'a>(&self, unit: &'a DeviceCell, dummy: &'a DeviceCell) -> Result<(Vec<(&'a DeviceCell, Placement)>, Vec<Wire>), String> {
        let unit_terminals = Terminals::of(unit)?;
        let dummy_terminals = Terminals::of(dummy)?;
        let (ring_y0, ring_y1, width) = (unit_terminals.ring.y0, unit_terminals.ring.y1, unit_terminals.ring_width);
        if (dummy_terminals.ring.y0, dummy_terminals.ring.y1, dummy_terminals.ring_width) != (ring_y0, ring_y1, width) {
            return Err(format!("{}: the dummy's Activ ring differs in height from the device's, so the rings can't be shared", self.name));
        }

        // PLACEMENT
        let roles = self.roles();
        let mut placed = Vec::new();
        let mut cursor = 0;
        for (index, role) in roles.iter().enumerate() {
            let (device, terminals) = if *role == Role::Dummy { (dummy, &dummy_terminals) } else { (unit, &unit_terminals) };
            let orientation = if index < roles.len() / 2 { Orientation::MirrorX } else { Orientation::R0 };
            let ring = Placement { at: (0, 0), orientation }.rect(&terminals.ring);
            let placement = Placement { at: (cursor - ring.x0, 0), orientation };
            placed.push((device, placement, terminals, *role));
            cursor += ring.width() - width;
        }
        let row = Rect { x0: 0, y0: ring_y0, x1: cursor + width, y1: ring_y1 };

        // TRACKS
        let track_width = technology::dbu(TRACK_WIDTH_UM);
        let track_pitch = track_width + technology::dbu(TRACK_SPACE_UM);
        let top_track = |index: usize| (ring_y1 + index as i64 * track_pitch, ring_y1 + index as i64 * track_pitch + track_width);
        let bottom_track = |index: usize| (ring_y0 - index as i64 * track_pitch - track_width, ring_y0 - index as i64 * track_pitch);
        let top_far = top_track(TOP_TRACKS.len() - 1).1;
        let bottom_far = bottom_track(BOTTOM_TRACKS.len() - 1).0;

        // SUBSTRATE RING
        let mut wires = Vec::new();
        let mut sides = vec![Rect { y1: ring_y0 + width, ..row }, Rect { y0: ring_y1 - width, ..row }];
        let mut edges: Vec<i64> = placed.iter().map(|(_, placement, terminals, _)| placement.rect(&terminals.ring).x0).collect();
        edges.push(row.x1 - width);
        for edge in edges {
            sides.push(Rect { x0: edge, y0: ring_y0 + width, x1: edge + width, y1: ring_y1 - width });
        }
        for side in &sides {
            wires.push(Wire { net: SUBSTRATE.to_string(), layer: technology::METAL1, rect: *side });
            for contact in contacts(side) {
                wires.push(Wire { net: SUBSTRATE.to_string(), layer: technology::CONT, rect: contact });
            }
        }

        // DEVICES
        // Toward the emitter strap the Metal2 over the collector and base strips keeps only V1.c's enclosure: the
        // full 0.05 um would bring it within Mn.e of the strap on one emitter.
        let gap = technology::dbu(COLUMN_GAP_UM) / 2;
        let (wide, narrow) = (technology::dbu(technology::VIA_ENCLOSURE_UM), technology::dbu(technology::VIA_MIN_ENCLOSURE_UM));
        let mut columns: Vec<(String, Rect)> = Vec::new();
        for (_, placement, terminals, role) in &placed {
            let Terminals { collector, base, emitter, fingers, ring, .. } = terminals;
            let mut local = Vec::new();
            match role {
                Role::Dummy => {
                    for finger in fingers {
                        local.push((SUBSTRATE.to_string(), technology::METAL1, Rect { y0: base.y1, y1: finger.y0, ..*finger }));
                    }
                    local.push((SUBSTRATE.to_string(), technology::METAL1, Rect { y0: ring.y0 + width, y1: base.y0, ..*base }));
                    local.push((SUBSTRATE.to_string(), technology::METAL1, Rect { y0: collector.y1, y1: ring.y1 - width, ..*collector }));
                }
                Role::Device(index) => {
                    let net = |terminal: &str| format!("{terminal}{}", index + 1);
                    let middle = snap((emitter.x0 + emitter.x1) / 2);

                    let collector_vias = vias(collector, (wide, narrow));
                    let collector_bottom = collector_vias.iter().map(|via| via.y0).min().ok_or_else(|| format!("{}: no Via1 fits the collector strip", self.name))?;
                    let collector_column = Rect { x0: collector.x0, y0: collector_bottom - narrow, x1: collector.x1, y1: top_far };

                    let base_area = Rect { x0: emitter.x0, x1: middle - gap, ..*base };
                    let base_vias = vias(&base_area, (wide, narrow));
                    let base_top = base_vias.iter().map(|via| via.y1).max().ok_or_else(|| format!("{}: no Via1 fits the base strip", self.name))?;
                    let base_column = Rect { x0: emitter.x0, y0: bottom_far, x1: middle - gap, y1: base_top + narrow };

                    let emitter_column = Rect { x0: middle + gap, y0: bottom_far, x1: emitter.x1, y1: emitter.y1 };

                    for via in collector_vias {
                        local.push((net("C"), technology::VIA1, via));
                    }
                    for via in base_vias {
                        local.push((net("B"), technology::VIA1, via));
                    }
                    for (terminal, column) in [("C", collector_column), ("B", base_column), ("E", emitter_column)] {
                        local.push((net(terminal), technology::METAL2, column));
                        columns.push((net(terminal), placement.rect(&column)));
                    }
                }
            }
            for (net, layer, rect) in local {
                wires.push(Wire { net, layer, rect: placement.rect(&rect) });
            }
        }

        // TRACKS AND VIA2
        // Every track spans every column, and every column runs to the far edge of its channel, so the two nets of
        // a terminal carry the same metal.
        let span = columns.iter().map(|(_, column)| *column).reduce(|a, b| a.union(&b)).ok_or_else(|| format!("{}: no device in the row", self.name))?;
        let tracks = TOP_TRACKS.iter().enumerate().map(|(index, net)| (*net, top_track(index)));
        let tracks = tracks.chain(BOTTOM_TRACKS.iter().enumerate().map(|(index, net)| (*net, bottom_track(index))));
        for (net, (y0, y1)) in tracks {
            let track = Rect { x0: span.x0, y0, x1: span.x1, y1 };
            wires.push(Wire { net: net.to_string(), layer: technology::METAL3, rect: track });
            for (_, column) in columns.iter().filter(|(owner, _)| owner == net) {
                let crossing = vias(&intersection(column, &track), (wide, wide));
                if crossing.is_empty() {
                    return Err(format!("{}: no Via2 fits where {net} meets its track", self.name));
                }
                wires.extend(crossing.into_iter().map(|via| Wire { net: net.to_string(), layer: technology::VIA2, rect: via }));
            }
        }
        Ok((placed.into_iter().map(|(device, placement, _, _)| (device, placement)).collect(), wires))
    }

    pub fn drawing(&self, unit: &DeviceCell, dummy: &DeviceCell) -> Result<Drawing, String> {
        let (placed, wires) = self.plan(unit, dummy)?;
        let mut drawing = Drawing::new(&self.name);

        // DEVICES
        // The kit's DRC deck finds an npn13G2 by the PCell's texts on TEXT (63/0) and its emitter by the Metal2 pin
        // shape under the text E, so both are kept; they name no net of this cell.
        for (device, placement) in &placed {
            drawing.place(device, *placement);
            for (layer, text, point) in device.texts.iter().filter(|(layer, _, _)| *layer == technology::TEXT) {
                drawing.label(*layer, text, placement.point(*point));
            }
            for polygon in &device.polygons {
                let metal = match polygon.layer {
                    technology::METAL1 => technology::LEF_METAL1,
                    technology::METAL2 => technology::LEF_METAL2,
                    _ => continue,
                };
                drawing.obstructions.push((metal, placement.rect(&polygon.bounds())));
            }
        }

        // WIRES
        for wire in &wires {
            drawing.rect(wire.layer, wire.rect);
        }

        // PORTS
        let substrate = wires.iter().find(|wire| wire.net == SUBSTRATE && wire.layer == technology::METAL1).expect("the ring's bottom side comes first").rect;
        let mut ports = vec![(SUBSTRATE.to_string(), technology::LEF_METAL1, technology::METAL1_PIN, technology::METAL1_TEXT, substrate)];
        for wire in wires.iter().filter(|wire| wire.layer == technology::METAL3) {
            ports.push((wire.net.clone(), technology::LEF_METAL3, technology::METAL3_PIN, technology::METAL3_TEXT, wire.rect));
        }
        for (net, metal, pin, text, rect) in ports {
            drawing.rect(pin, rect);
            drawing.label(text, &net, rect.centre());
            drawing.pins.push(Pin { net, metal, rect });
        }
        for wire in &wires {
            let metal = match wire.layer {
                technology::METAL1 if wire.rect != substrate => technology::LEF_METAL1,
                technology::METAL2 => technology::LEF_METAL2,
                _ => continue,
            };
            drawing.obstructions.push((metal, wire.rect));
        }
        drawing.to_origin();
        Ok(drawing)
    }
}

impl Primitive for HbtPair {
    fn name(&self) -> &str {
        &self.name
    }

    fn validate(&self) -> Result<(), String> {
        let name = &self.name;
        primitives::check_name(name)?;
        if !(1..=MAX_EMITTERS).contains(&self.emitters) {
            return Err(format!("{name}: emitters = {} must be a count of npn13G2 emitters from 1 to {MAX_EMITTERS}", self.emitters));
        }
        if self.arrangement == Arrangement::CommonCentroid && self.emitters % 2 != 0 {
            return Err(format!("{name}: emitters = {} is odd, and common_centroid splits each device into two halves of emitters/2", self.emitters));
        }
        if !(0..=MAX_DUMMIES).contains(&self.dummies) {
            return Err(format!("{name}: dummies = {} must be from 0 to {MAX_DUMMIES} at each end", self.dummies));
        }
        Ok(())
    }

    fn devices(&self) -> Vec<Request> {
        let mut requests = vec![Request::new(&device_cell(self.unit_emitters()), "npn13G2", &[("Nx", self.unit_emitters().to_string())])];
        if self.dummies > 0 {
            requests.push(Request::new(&device_cell(DUMMY_EMITTERS), "npn13G2", &[("Nx", DUMMY_EMITTERS.to_string())]));
        }
        requests
    }

    fn draw(&self, devices: &Path) -> Result<Drawing, String> {
        let unit = DeviceCell::read(devices, &device_cell(self.unit_emitters()))?;
        let dummy = if self.dummies > 0 { DeviceCell::read(devices, &device_cell(DUMMY_EMITTERS))? } else { unit.clone() };
        self.drawing(&unit, &dummy)
    }

    fn schematic(&self, source: &str) -> String {
        let name = &self.name;
        let mut text = format!("* {name} schematic, written by spirelay from {source}\n.subckt {name} {}\n", PORTS.join(" "));
        text += &format!("XQ1 C1 B1 E1 SUB npn13G2 Nx={}\n", self.emitters);
        text += &format!("XQ2 C2 B2 E2 SUB npn13G2 Nx={}\n", self.emitters);
        for index in 0..2 * self.dummies {
            text += &format!("XD{} SUB SUB SUB SUB npn13G2 Nx={DUMMY_EMITTERS}\n", index + 1);
        }
        text + &format!(".ends {name}\n")
    }

    fn describe(&self) -> Vec<(String, String)> {
        let arrangement = match self.arrangement {
            Arrangement::Mirrored => "mirrored",
            Arrangement::CommonCentroid => "common_centroid",
        };
        vec![
            ("cell".to_string(), self.name.clone()),
            ("kind".to_string(), "hbt_pair".to_string()),
            ("devices".to_string(), format!("2 x npn13G2 Nx={}, {arrangement}", self.emitters)),
            ("dummies".to_string(), format!("{} a side", self.dummies)),
        ]
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::primitives::registry::Primitives;

    const PITCH: i64 = 1850;

    /// The terminal geometry of the kit's npn13G2 PCell at `emitters`, as probed with KLayout.
    fn npn(emitters: i64) -> DeviceCell {
        let stretch = PITCH * (emitters - 1);
        let centre = stretch / 2;
        let rect = |layer: Layer, x0: i64, y0: i64, x1: i64, y1: i64| Polygon { layer, points: vec![(x0, y0), (x1, y0), (x1, y1), (x0, y1)] };
        let (left, right) = (-3150, 3150 + stretch);
        let ring = vec![(left, -3130), (left, 3080), (-2650, 3080), (-2650, -2630), (right - 500, -2630), (right - 500, 3080), (left, 3080), (left, 3580), (right, 3580), (right, -3130)];
        let mut polygons = vec![
            Polygon { layer: technology::ACTIV, points: ring },
            rect(technology::METAL1, -975, -1260, 975 + stretch, -1020),
            rect(technology::METAL1, -925, 1020, 925 + stretch, 1460),
            rect(technology::METAL2, -925, -785, 925 + stretch, 770),
            rect(technology::METAL2_PIN, -745, -785, 745 + stretch, 770),
        ];
        for finger in 0..emitters {
            polygons.push(rect(technology::METAL1, -350 + finger * PITCH, -785, 350 + finger * PITCH, 770));
        }
        let texts = [("C", 1240), ("B", -1140), ("E", -7)].iter().map(|(name, y)| (technology::TEXT, name.to_string(), (centre, *y)));
        let texts = texts.chain([(technology::TEXT, "npn13G2".to_string(), (15, 2310))]).collect();
        DeviceCell { name: device_cell(emitters), polygons, texts }
    }

    fn pair(emitters: i64, arrangement: Arrangement, dummies: i64) -> HbtPair {
        HbtPair { name: "pair".to_string(), emitters, arrangement, dummies }
    }

    fn planned(cell: &HbtPair) -> Vec<Wire> {
        let (unit, dummy) = (npn(cell.unit_emitters()), npn(DUMMY_EMITTERS));
        cell.plan(&unit, &dummy).unwrap().1
    }

    fn touch(a: &Rect, b: &Rect) -> bool {
        a.x0 <= b.x1 && b.x0 <= a.x1 && a.y0 <= b.y1 && b.y0 <= a.y1
    }

    // LIMITS
    #[test]
    fn emitters_are_held_to_one_to_ten() {
        assert!(pair(0, Arrangement::Mirrored, 0).validate().unwrap_err().contains("emitters = 0"));
        assert!(pair(1, Arrangement::Mirrored, 0).validate().is_ok());
        assert!(pair(10, Arrangement::Mirrored, 0).validate().is_ok());
        assert!(pair(11, Arrangement::Mirrored, 0).validate().unwrap_err().contains("emitters = 11"));
    }

    #[test]
    fn common_centroid_refuses_an_odd_count() {
        assert!(pair(2, Arrangement::CommonCentroid, 0).validate().is_ok());
        assert!(pair(3, Arrangement::CommonCentroid, 0).validate().unwrap_err().contains("odd"));
        assert!(pair(9, Arrangement::CommonCentroid, 0).validate().unwrap_err().contains("emitters = 9"));
        assert!(pair(10, Arrangement::CommonCentroid, 0).validate().is_ok());
    }

    #[test]
    fn dummies_are_held_to_zero_to_two() {
        assert!(pair(4, Arrangement::Mirrored, -1).validate().unwrap_err().contains("dummies = -1"));
        assert!(pair(4, Arrangement::Mirrored, 0).validate().is_ok());
        assert!(pair(4, Arrangement::Mirrored, 2).validate().is_ok());
        assert!(pair(4, Arrangement::Mirrored, 3).validate().unwrap_err().contains("dummies = 3"));
    }

    #[test]
    fn bad_name_is_refused() {
        assert!(HbtPair { name: "9pair".to_string(), ..pair(1, Arrangement::Mirrored, 0) }.validate().unwrap_err().contains("9pair"));
    }

    // DESCRIPTION FILE
    const GOOD: &str = r#"
[[hbt_pair]]
name = "core"
emitters = 4
arrangement = "common_centroid"
dummies = 1
"#;

    #[test]
    fn description_reads_and_refuses_bad_keys() {
        let cells = Primitives::parse(GOOD, "good").unwrap();
        assert_eq!(cells.hbt_pair[0], HbtPair { name: "core".to_string(), emitters: 4, arrangement: Arrangement::CommonCentroid, dummies: 1 });
        assert!(Primitives::parse(&GOOD.replace("dummies = 1", "dummies = 1\nguard = 2"), "unknown").unwrap_err().contains("guard"));
        assert!(Primitives::parse(&GOOD.replace("dummies = 1\n", ""), "missing").unwrap_err().contains("dummies"));
        assert!(Primitives::parse(&GOOD.replace("common_centroid", "interleaved"), "arrangement").unwrap_err().contains("interleaved"));
        assert!(Primitives::parse(&GOOD.replace("emitters = 4", "emitters = 4.5"), "fraction").is_err());
        assert!(Primitives::parse(&GOOD.replace("emitters = 4", "emitters = 5"), "odd").unwrap_err().contains("odd"));
    }

    // SCHEMATIC AND DEVICES
    #[test]
    fn schematic_holds_two_devices_and_the_dummies() {
        let text = pair(4, Arrangement::CommonCentroid, 2).schematic("test");
        assert!(text.contains(".subckt pair C1 B1 E1 C2 B2 E2 SUB\n"), "{text}");
        assert!(text.contains("XQ1 C1 B1 E1 SUB npn13G2 Nx=4\n") && text.contains("XQ2 C2 B2 E2 SUB npn13G2 Nx=4\n"), "{text}");
        assert_eq!(text.matches("SUB SUB SUB SUB npn13G2 Nx=1").count(), 4);
        assert!(text.ends_with(".ends pair\n"));
        assert!(!pair(1, Arrangement::Mirrored, 0).schematic("test").contains("XD"));
    }

    #[test]
    fn common_centroid_asks_for_half_devices() {
        let cells: Vec<String> = pair(4, Arrangement::CommonCentroid, 1).devices().iter().map(Request::line).collect();
        assert_eq!(cells, ["npn13g2_nx2 npn13G2 Nx=2", "npn13g2_nx1 npn13G2 Nx=1"]);
        assert_eq!(pair(8, Arrangement::Mirrored, 0).devices().len(), 1);
    }

    // DRAWING
    #[test]
    fn every_port_is_labelled_once_and_the_cell_starts_at_the_origin() {
        for cell in [pair(1, Arrangement::Mirrored, 0), pair(4, Arrangement::CommonCentroid, 2), pair(10, Arrangement::Mirrored, 1)] {
            let drawing = cell.drawing(&npn(cell.unit_emitters()), &npn(DUMMY_EMITTERS)).unwrap();
            assert_eq!(drawing.bounding_box().map(|bounds| (bounds.x0, bounds.y0)), Some((0, 0)));
            for port in PORTS {
                let labels: Vec<_> = drawing.labels.iter().filter(|label| label.text == port && label.layer != technology::TEXT).collect();
                assert_eq!(labels.len(), 1, "{port}");
                let (pin_layer, metal) = if port == SUBSTRATE { (technology::METAL1_PIN, technology::METAL1) } else { (technology::METAL3_PIN, technology::METAL3) };
                assert!(drawing.on(pin_layer).any(|pin| contains(pin, (labels[0].x, labels[0].y))), "{port}");
                assert!(drawing.on(metal).any(|shape| contains(shape, (labels[0].x, labels[0].y))), "{port}");
            }
            assert_eq!(drawing.pins.len(), PORTS.len());
        }
    }

    #[test]
    fn both_devices_carry_the_same_metal() {
        for cell in [pair(1, Arrangement::Mirrored, 0), pair(4, Arrangement::CommonCentroid, 2), pair(10, Arrangement::Mirrored, 1)] {
            let wires = planned(&cell);
            for terminal in ["C", "B", "E"] {
                let sizes = |net: String| {
                    let mut found: Vec<(Layer, i64, i64)> = wires.iter().filter(|wire| wire.net == net).map(|wire| (wire.layer, wire.rect.width(), wire.rect.height())).collect();
                    found.sort();
                    found
                };
                let (first, second) = (sizes(format!("{terminal}1")), sizes(format!("{terminal}2")));
                assert!(!first.is_empty());
                assert_eq!(first, second, "{terminal} of {:?}", cell.arrangement);
            }
        }
    }

    #[test]
    fn the_halves_are_mirror_images() {
        for cell in [pair(2, Arrangement::Mirrored, 1), pair(6, Arrangement::CommonCentroid, 0)] {
            let wires = planned(&cell);
            let axis = wires.iter().map(|wire| wire.rect).reduce(|a, b| a.union(&b)).unwrap();
            let mirror = |rect: &Rect| Rect { x0: axis.x0 + axis.x1 - rect.x1, x1: axis.x0 + axis.x1 - rect.x0, ..*rect };
            for layer in [technology::METAL1, technology::CONT, technology::VIA1, technology::METAL2, technology::METAL3] {
                let mut drawn: Vec<(i64, i64, i64, i64)> = wires.iter().filter(|wire| wire.layer == layer).map(|wire| (wire.rect.x0, wire.rect.y0, wire.rect.x1, wire.rect.y1)).collect();
                let mut mirrored: Vec<(i64, i64, i64, i64)> = wires.iter().filter(|wire| wire.layer == layer).map(|wire| mirror(&wire.rect)).map(|rect| (rect.x0, rect.y0, rect.x1, rect.y1)).collect();
                drawn.sort();
                mirrored.sort();
                assert_eq!(drawn, mirrored, "{layer:?} of {:?}", cell.arrangement);
            }
        }
    }

    #[test]
    fn common_centroid_puts_the_first_device_at_both_ends() {
        let wires = planned(&pair(4, Arrangement::CommonCentroid, 0));
        let columns = |net: &str| -> Vec<i64> { wires.iter().filter(|wire| wire.net == net && wire.layer == technology::METAL2).map(|wire| wire.rect.x0).collect() };
        let (first, second) = (columns("C1"), columns("C2"));
        assert_eq!((first.len(), second.len()), (2, 2));
        assert!(first.iter().min() < second.iter().min() && first.iter().max() > second.iter().max(), "{first:?} {second:?}");
    }

    #[test]
    fn every_column_meets_its_track_through_vias() {
        let wires = planned(&pair(4, Arrangement::CommonCentroid, 1));
        for net in &PORTS[..6] {
            let track = wires.iter().find(|wire| wire.net == *net && wire.layer == technology::METAL3).unwrap().rect;
            for column in wires.iter().filter(|wire| wire.net == *net && wire.layer == technology::METAL2) {
                let landed = wires.iter().filter(|wire| wire.layer == technology::VIA2 && wire.net == *net).filter(|via| {
                    let inside = |outer: &Rect| outer.x0 < via.rect.x0 && via.rect.x1 < outer.x1 && outer.y0 < via.rect.y0 && via.rect.y1 < outer.y1;
                    inside(&track) && inside(&column.rect)
                });
                assert!(landed.count() > 0, "{net}");
            }
            let strangers = wires.iter().filter(|wire| wire.layer == technology::VIA2 && wire.net != *net).filter(|via| touch(&via.rect, &track)).count();
            assert_eq!(strangers, 0, "{net}");
        }
    }

    #[test]
    fn dummy_terminals_reach_the_substrate_ring() {
        let cell = pair(2, Arrangement::Mirrored, 2);
        let (unit, dummy) = (npn(2), npn(DUMMY_EMITTERS));
        let (placed, wires) = cell.plan(&unit, &dummy).unwrap();
        let terminals = Terminals::of(&dummy).unwrap();
        let dummies: Vec<Placement> = placed.iter().filter(|(device, _)| device.name == dummy.name).map(|(_, placement)| *placement).collect();
        let strips = |placement: &Placement| -> Vec<Rect> {
            [terminals.collector, terminals.base].iter().chain(terminals.fingers.iter()).map(|strip| placement.rect(strip)).collect()
        };
        let mut metal: Vec<Rect> = wires.iter().filter(|wire| wire.net == SUBSTRATE && wire.layer == technology::METAL1).map(|wire| wire.rect).collect();
        let ring = metal[0];
        metal.extend(dummies.iter().flat_map(strips));
        for placement in &dummies {
            for strip in strips(placement) {
                let mut reached = vec![strip];
                let mut grown = true;
                while grown {
                    grown = false;
                    for shape in &metal {
                        if !reached.contains(shape) && reached.iter().any(|done| touch(done, shape)) {
                            reached.push(*shape);
                            grown = true;
                        }
                    }
                }
                assert!(reached.contains(&ring), "{strip:?}");
            }
        }
        assert_eq!(dummies.len(), 4);
    }

    #[test]
    fn a_cell_without_terminal_texts_is_refused() {
        let mut bare = npn(1);
        bare.texts.clear();
        assert!(Terminals::of(&bare).unwrap_err().contains("no text C"));
    }
}
