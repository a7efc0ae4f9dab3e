//! Closed ptap ring on Metal1 around a box.

use crate::layout::{Drawing, Rect};
use crate::tech;

const GRID: i64 = 5;

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct GuardRing {
    pub inner: Rect,
    pub width_um: f64,
}

impl GuardRing {
    pub fn validate(&self) -> Result<(), String> {
        if !(self.width_um >= tech::RING_MIN_WIDTH_UM) {
            return Err(format!("guard ring width {} um is under the {} um that holds one contact row", self.width_um, tech::RING_MIN_WIDTH_UM));
        }
        if self.inner.width() <= 0 || self.inner.height() <= 0 {
            return Err("guard ring inner box is empty".to_string());
        }
        Ok(())
    }

    pub fn outer(&self) -> Rect {
        self.inner.grown(tech::dbu(self.width_um))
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
        let implant = tech::dbu(tech::PSD_ACTIV_ENCLOSURE_UM);
        for side in self.sides() {
            drawing.rect(tech::ACTIV, side);
            drawing.rect(tech::METAL1, side);
            drawing.rect(tech::PSD, side.grown(implant));
        }
        for (index, side) in self.sides().iter().enumerate() {
            let along_x = index < 2;
            let keep = tech::dbu(tech::ACTIV_CONT_ENCLOSURE_UM + tech::CONT_SIZE_UM / 2.0) + GRID;
            let (start, end) = if along_x { (side.x0 + keep, side.x1 - keep) } else { (side.y0 + keep + tech::dbu(0.2), side.y1 - keep - tech::dbu(0.2)) };
            let across = if along_x { (side.y0 + side.y1) / 2 } else { (side.x0 + side.x1) / 2 };
            let pitch = tech::dbu(tech::CONT_PITCH_UM);
            let half = tech::dbu(tech::CONT_SIZE_UM / 2.0);
            let count = (end - start) / pitch + 1;
            for step in 0..count.max(0) {
                let along = snap(start + step * pitch);
                let centre = snap(across);
                let (x, y) = if along_x { (along, centre) } else { (centre, along) };
                drawing.rect(tech::CONT, Rect { x0: x - half, y0: y - half, x1: x + half, y1: y + half });
            }
        }
    }
}

fn snap(value: i64) -> i64 {
    value.div_euclid(GRID) * GRID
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
    fn contacts_stay_inside_the_activ() {
        let mut drawing = Drawing::new("ring");
        ring().draw(&mut drawing);
        let activ: Vec<Rect> = drawing.on(tech::ACTIV).copied().collect();
        let enclosure = tech::dbu(tech::ACTIV_CONT_ENCLOSURE_UM);
        for contact in drawing.on(tech::CONT) {
            assert!(activ.iter().any(|side| contact.x0 - side.x0 >= enclosure && side.x1 - contact.x1 >= enclosure
                && contact.y0 - side.y0 >= enclosure && side.y1 - contact.y1 >= enclosure), "{contact:?}");
        }
        assert!(drawing.on(tech::CONT).count() > 100);
    }
}
