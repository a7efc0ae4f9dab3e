//! Closed ptap ring on Metal1 around a box.

use crate::primitives::pcell::Request;
use crate::primitives::{self, Primitive};
use crate::technology;
use crate::views::gds::{Drawing, Pin, Rect};
use crate::views::spice;
use serde::Deserialize;
use std::path::Path;

const GRID: i64 = 5;

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct GuardRing {
    pub inner: Rect,
    pub width_um: f64,
}

impl GuardRing {
    pub fn validate(&self) -> Result<(), String> {
        if !(self.width_um >= technology::RING_MIN_WIDTH_UM) {
            return Err(format!("guard ring width {} um is under the {} um that holds one contact row", self.width_um, technology::RING_MIN_WIDTH_UM));
        }
        if self.inner.width() <= 0 || self.inner.height() <= 0 {
            return Err("guard ring inner box is empty".to_string());
        }
        Ok(())
    }

    pub fn outer(&self) -> Rect {
        self.inner.grown(technology::dbu(self.width_um))
    }

    /// The four sides: bottom and top run the full outer width, left and right sit between them.
    pub fn sides(&self) -> [Rect; 4] {
        let (inner, outer) = (self.inner, self.outer());
        [
            Rect { y1: inner.y0, ..outer },
            Rect { y0: inner.y1, ..outer },
            Rect { x1: inner.x0, y0: inner.y0, y1: inner.y1, ..outer },
            Rect { x0: inner.x1, y0: inner.y0, y1: inner.y1, ..outer },
        ]
    }

    pub fn draw(&self, drawing: &mut Drawing) {
        // The left and right rows stop short of the corners, which the bottom and top rows already hold
        for (index, side) in self.sides().iter().enumerate() {
            let along_x = index < 2;
            tap_bar(drawing, *side, along_x, if along_x { 0 } else { technology::dbu(0.2) });
        }
    }
}

/// One straight ptap bar: Activ and Metal1 on `bar`, pSD around it and a contact row along it, the row kept
/// `margin` further in from both ends.
pub fn tap_bar(drawing: &mut Drawing, bar: Rect, along_x: bool, margin: i64) {
    drawing.rect(technology::ACTIV, bar);
    drawing.rect(technology::METAL1, bar);
    drawing.rect(technology::PSD, bar.grown(technology::dbu(technology::PSD_ACTIV_ENCLOSURE_UM)));
    let keep = technology::dbu(technology::ACTIV_CONT_ENCLOSURE_UM + technology::CONT_SIZE_UM / 2.0) + GRID + margin;
    let (start, end) = if along_x { (bar.x0 + keep, bar.x1 - keep) } else { (bar.y0 + keep, bar.y1 - keep) };
    let across = snap(if along_x { (bar.y0 + bar.y1) / 2 } else { (bar.x0 + bar.x1) / 2 });
    let pitch = technology::dbu(technology::CONT_PITCH_UM);
    let half = technology::dbu(technology::CONT_SIZE_UM / 2.0);
    let count = (end - start) / pitch + 1;
    for step in 0..count.max(0) {
        let along = snap(start + step * pitch);
        let (x, y) = if along_x { (along, across) } else { (across, along) };
        drawing.rect(technology::CONT, Rect { x0: x - half, y0: y - half, x1: x + half, y1: y + half });
    }
}

fn snap(value: i64) -> i64 {
    value.div_euclid(GRID) * GRID
}

pub const RING_PORT: &str = "SUB";
const MAX_INNER_UM: f64 = 1000.0;

/// The ring alone, as a cell of the primitive sweep.
#[derive(Debug, Clone, PartialEq, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct RingCell {
    pub name: String,
    pub inner_width_um: f64,
    pub inner_height_um: f64,
    pub width_um: f64,
}

impl RingCell {
    fn ring(&self) -> GuardRing {
        GuardRing { inner: Rect::um(0.0, 0.0, self.inner_width_um, self.inner_height_um), width_um: self.width_um }
    }
}

impl Primitive for RingCell {
    fn name(&self) -> &str {
        &self.name
    }

    fn validate(&self) -> Result<(), String> {
        let name = &self.name;
        primitives::check_name(name)?;
        for (field, value) in [("inner_width_um", self.inner_width_um), ("inner_height_um", self.inner_height_um)] {
            if !(value.is_finite() && value >= 2.0 * self.width_um.max(technology::RING_MIN_WIDTH_UM) && value <= MAX_INNER_UM) {
                return Err(format!("{name}: {field} = {value} must be a number of um from twice the ring width to {MAX_INNER_UM}"));
            }
        }
        self.ring().validate().map_err(|error| format!("{name}: {error}"))
    }

    fn devices(&self) -> Vec<Request> {
        Vec::new()
    }

    fn draw(&self, _devices: &Path) -> Result<Drawing, String> {
        let mut drawing = Drawing::new(&self.name);
        let ring = self.ring();
        ring.draw(&mut drawing);
        let port = ring.sides()[0];
        drawing.rect(technology::METAL1_PIN, port);
        drawing.label(technology::METAL1_TEXT, RING_PORT, port.centre());
        drawing.pins.push(Pin { net: RING_PORT.to_string(), metal: technology::LEF_METAL1, rect: port });
        for side in &ring.sides()[1..] {
            drawing.obstructions.push((technology::LEF_METAL1, *side));
        }
        drawing.to_origin();
        Ok(drawing)
    }

    fn schematic(&self, source: &str) -> String {
        spice::subcircuit(&format!("* {} schematic, written by spirelay from {source}; the ptap ring is a wire", self.name), &self.name, &[RING_PORT], &[])
    }

    fn describe(&self) -> Vec<(String, String)> {
        vec![
            ("cell".to_string(), self.name.clone()),
            ("kind".to_string(), "guard_ring".to_string()),
            ("size".to_string(), format!("{} x {} um inside, {} um wide", self.inner_width_um, self.inner_height_um, self.width_um)),
        ]
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn ring() -> GuardRing {
        GuardRing { inner: Rect::um(0.0, 0.0, 20.0, 10.0), width_um: 1.0 }
    }

    #[test]
    fn ring_sides_close_around_the_box() {
        let sides = ring().sides();
        let area: f64 = sides.iter().map(Rect::area_um2).sum();
        assert!((area - (22.0 * 12.0 - 200.0)).abs() < 1e-9, "{area}");
    }

    #[test]
    fn ring_under_one_contact_row_is_refused() {
        let narrow = GuardRing { width_um: 0.29, ..ring() };
        assert!(narrow.validate().unwrap_err().contains("0.29"));
        assert!(GuardRing { width_um: 0.3, ..ring() }.validate().is_ok());
        assert!(GuardRing { width_um: f64::NAN, ..ring() }.validate().is_err());
    }

    #[test]
    fn ring_cell_is_refused_outside_its_sizes() {
        let cell = RingCell { name: "ring".to_string(), inner_width_um: 20.0, inner_height_um: 10.0, width_um: 1.0 };
        assert!(cell.validate().is_ok());
        assert!(RingCell { inner_width_um: 1.99, ..cell.clone() }.validate().unwrap_err().contains("inner_width_um"));
        assert!(RingCell { inner_height_um: f64::NAN, ..cell.clone() }.validate().is_err());
        assert!(RingCell { width_um: 0.29, ..cell.clone() }.validate().unwrap_err().contains("0.29"));
        assert!(RingCell { name: "9ring".to_string(), ..cell }.validate().is_err());
    }

    #[test]
    fn ring_cell_draws_a_labelled_port() {
        let cell = RingCell { name: "ring".to_string(), inner_width_um: 20.0, inner_height_um: 10.0, width_um: 1.0 };
        let drawing = cell.draw(Path::new("unused")).unwrap();
        assert_eq!(drawing.labels.iter().filter(|label| label.text == RING_PORT).count(), 1);
        assert_eq!(drawing.bounding_box().map(|bounds| (bounds.x0, bounds.y0)), Some((0, 0)));
        assert!(cell.schematic("test").contains(".subckt ring SUB"));
    }

    #[test]
    fn contacts_stay_inside_the_activ() {
        let mut drawing = Drawing::new("ring");
        ring().draw(&mut drawing);
        let activ: Vec<Rect> = drawing.on(technology::ACTIV).copied().collect();
        let enclosure = technology::dbu(technology::ACTIV_CONT_ENCLOSURE_UM);
        for contact in drawing.on(technology::CONT) {
            assert!(activ.iter().any(|side| contact.x0 - side.x0 >= enclosure && side.x1 - contact.x1 >= enclosure
                && contact.y0 - side.y0 >= enclosure && side.y1 - contact.y1 >= enclosure), "{contact:?}");
        }
        assert!(drawing.on(technology::CONT).count() > 100);
    }
}
