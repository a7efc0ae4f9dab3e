//! Placing primitive drawings in a block and joining them with straps and via stacks.

use crate::technology::{self, Layer};
use crate::views::gds::{Drawing, Label, Orientation, Pin, Placement, Rect};

pub const METALS: [Layer; 7] = [technology::METAL1, technology::METAL2, technology::METAL3, technology::METAL4, technology::METAL5, technology::TOPMETAL1, technology::TOPMETAL2];
pub const LEF_METALS: [&str; 7] = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"];
pub const PIN_LAYERS: [Layer; 7] = [technology::METAL1_PIN, technology::METAL2_PIN, technology::METAL3_PIN, (50, 2), technology::METAL5_PIN, technology::TOPMETAL1_PIN, technology::TOPMETAL2_PIN];
pub const TEXT_LAYERS: [Layer; 7] = [technology::METAL1_TEXT, technology::METAL2_TEXT, technology::METAL3_TEXT, (50, 25), technology::METAL5_TEXT, technology::TOPMETAL1_TEXT, technology::TOPMETAL2_TEXT];
pub const M1: usize = 0;
pub const M2: usize = 1;
pub const M3: usize = 2;
pub const M4: usize = 3;
pub const M5: usize = 4;
pub const TM1: usize = 5;
pub const TM2: usize = 6;

/// Least width of each metal: M1.a, Mn.a, TM1.a, TM2.a.
pub const MIN_WIDTH_UM: [f64; 7] = [0.16, 0.2, 0.2, 0.2, 0.2, 1.64, 2.0];
/// Least space of each metal: M1.b, Mn.b, TM1.b, TM2.b.
pub const MIN_SPACE_UM: [f64; 7] = [0.18, 0.21, 0.21, 0.21, 0.21, 1.64, 2.0];

/// A via layer between a metal and the one above it.
#[derive(Debug, Clone, Copy)]
pub struct Cut {
    pub layer: Layer,
    pub size_um: f64,
    pub space_um: f64,     // the array space, V1.b1 to V4.b1, TV1.b, TV2.b
    pub enclosure_um: f64, // the larger of the two metals' enclosures, all round
}

pub const CUTS: [Cut; 6] = [
    Cut { layer: technology::VIA1, size_um: 0.19, space_um: 0.29, enclosure_um: 0.05 },
    Cut { layer: technology::VIA2, size_um: 0.19, space_um: 0.29, enclosure_um: 0.05 },
    Cut { layer: technology::VIA3, size_um: 0.19, space_um: 0.29, enclosure_um: 0.05 },
    Cut { layer: technology::VIA4, size_um: 0.19, space_um: 0.29, enclosure_um: 0.05 },
    Cut { layer: technology::TOPVIA1, size_um: 0.42, space_um: 0.42, enclosure_um: 0.42 }, // TV1.d
    Cut { layer: technology::TOPVIA2, size_um: 0.9, space_um: 1.06, enclosure_um: 0.5 },   // TV2.c, TV2.d
];

const GRID: i64 = 5;

pub fn metal(name: &str) -> Result<usize, String> {
    LEF_METALS.iter().position(|metal| *metal == name).ok_or_else(|| format!("no metal named {name}"))
}

fn snap_down(value: i64) -> i64 {
    value.div_euclid(GRID) * GRID
}

/// The cuts of one layer that fit in `area`, as a centred array on the 5 nm grid.
pub fn cut_array(area: &Rect, cut: &Cut) -> Vec<Rect> {
    let size = technology::dbu(cut.size_um);
    let pitch = size + technology::dbu(cut.space_um);
    let inner = area.grown(-technology::dbu(cut.enclosure_um));
    if inner.width() < size || inner.height() < size {
        return Vec::new();
    }
    let columns = (inner.width() - size) / pitch + 1;
    let rows = (inner.height() - size) / pitch + 1;
    let x0 = snap_down(inner.x0 + (inner.width() - (columns - 1) * pitch - size) / 2);
    let y0 = snap_down(inner.y0 + (inner.height() - (rows - 1) * pitch - size) / 2);
    let mut cuts = Vec::new();
    for column in 0..columns {
        for row in 0..rows {
            let (x, y) = (x0 + column * pitch, y0 + row * pitch);
            cuts.push(Rect { x0: x, y0: y, x1: x + size, y1: y + size });
        }
    }
    cuts
}

/// Metal on every level from `from` to `to` over `area`, joined by a full array of cuts at each step.
pub fn stack(drawing: &mut Drawing, area: Rect, from: usize, to: usize) -> Result<(), String> {
    let (low, high) = (from.min(to), from.max(to));
    for level in low..=high {
        let least = technology::dbu(MIN_WIDTH_UM[level]);
        if area.width() < least || area.height() < least {
            return Err(format!("via stack {area:?} is narrower than the {} um that {} needs", MIN_WIDTH_UM[level], LEF_METALS[level]));
        }
        drawing.rect(METALS[level], area);
    }
    for level in low..high {
        let cuts = cut_array(&area, &CUTS[level]);
        if cuts.is_empty() {
            return Err(format!("via stack {area:?} holds no cut between {} and {}", LEF_METALS[level], LEF_METALS[level + 1]));
        }
        for cut in cuts {
            drawing.rect(CUTS[level].layer, cut);
        }
    }
    Ok(())
}

/// A straight strap of metal between two points, `width` wide, along x or y.
pub fn strap(from: (i64, i64), to: (i64, i64), width: i64) -> Result<Rect, String> {
    let half = width / 2;
    if from.1 == to.1 {
        Ok(Rect { x0: from.0.min(to.0), y0: from.1 - half, x1: from.0.max(to.0), y1: from.1 - half + width })
    } else if from.0 == to.0 {
        Ok(Rect { x0: from.0 - half, y0: from.1.min(to.1), x1: from.0 - half + width, y1: from.1.max(to.1) })
    } else {
        Err(format!("strap from {from:?} to {to:?} is not straight"))
    }
}

impl Drawing {
    /// Every shape, polygon, label, pin and obstruction moved to `placement`.
    pub fn transformed(&self, placement: Placement) -> Drawing {
        let mirrored = matches!(placement.orientation, Orientation::MirrorX | Orientation::MirrorY);
        let mut moved = Drawing::new(&self.name);
        moved.shapes = self.shapes.iter().map(|(layer, rect)| (*layer, placement.rect(rect))).collect();
        moved.polygons = self
            .polygons
            .iter()
            .map(|(layer, points)| {
                let mut points: Vec<(i64, i64)> = points.iter().map(|point| placement.point(*point)).collect();
                if mirrored {
                    points.reverse();
                }
                (*layer, points)
            })
            .collect();
        moved.labels = self
            .labels
            .iter()
            .map(|label| {
                let (x, y) = placement.point((label.x, label.y));
                Label { x, y, ..label.clone() }
            })
            .collect();
        moved.pins = self.pins.iter().map(|pin| Pin { rect: placement.rect(&pin.rect), ..pin.clone() }).collect();
        moved.obstructions = self.obstructions.iter().map(|(metal, rect)| (*metal, placement.rect(rect))).collect();
        moved
    }

    /// Copies a placed part's geometry in. Only its device labels (the IND marker's terminals and the device
    /// name) come along, so that the block's own labels alone name nets.
    pub fn absorb(&mut self, part: &Drawing) {
        self.shapes.extend(part.shapes.iter().copied());
        self.polygons.extend(part.polygons.iter().cloned());
        self.labels.extend(part.labels.iter().filter(|label| label.layer == technology::IND_TEXT || label.layer == technology::TEXT).cloned());
    }
}

/// A primitive placed in a block: its geometry there and its pins by name.
#[derive(Debug, Clone)]
pub struct Placed {
    pub name: String,
    pub drawing: Drawing,
}

impl Placed {
    pub fn new(name: &str, cell: &Drawing, placement: Placement) -> Placed {
        Placed { name: name.to_string(), drawing: cell.transformed(placement) }
    }

    pub fn bounds(&self) -> Rect {
        self.drawing.bounding_box().expect("a placed cell holds shapes")
    }

    pub fn pin(&self, net: &str) -> Result<&Pin, String> {
        self.drawing.pins.iter().find(|pin| pin.net == net).ok_or_else(|| format!("{}: no pin {net}", self.name))
    }

    pub fn pin_rect(&self, net: &str) -> Result<Rect, String> {
        self.pin(net).map(|pin| pin.rect)
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn cut_arrays_keep_their_enclosure_and_grid() {
        let area = Rect::um(0.0, 0.0, 2.0, 1.0);
        let cuts = cut_array(&area, &CUTS[0]);
        assert_eq!(cuts.len(), 4 * 2);
        for cut in &cuts {
            assert!(cut.x0 >= 50 && cut.y0 >= 50 && cut.x1 <= 1950 && cut.y1 <= 950, "{cut:?}");
            assert_eq!((cut.x0 % GRID, cut.y0 % GRID, cut.width()), (0, 0, 190));
        }
        let top = cut_array(&Rect::um(0.0, 0.0, 1.89, 5.0), &CUTS[5]);
        assert!(top.is_empty(), "a TopVia2 needs 1.9 um with its enclosure");
        assert_eq!(cut_array(&Rect::um(0.0, 0.0, 1.9, 1.9), &CUTS[5]).len(), 1);
    }

    #[test]
    fn stack_refuses_an_area_too_narrow_for_its_top_metal() {
        let mut drawing = Drawing::new("stack");
        assert!(stack(&mut drawing, Rect::um(0.0, 0.0, 1.5, 3.0), M3, TM1).unwrap_err().contains("TopMetal1"));
        let mut drawing = Drawing::new("stack");
        stack(&mut drawing, Rect::um(0.0, 0.0, 3.0, 3.0), TM2, M3).unwrap();
        for level in M3..=TM2 {
            assert_eq!(drawing.on(METALS[level]).count(), 1);
        }
        for level in M3..TM2 {
            assert!(drawing.on(CUTS[level].layer).count() >= 1);
        }
        assert_eq!(drawing.on(METALS[M2]).count(), 0);
    }

    #[test]
    fn straps_run_straight_only() {
        assert_eq!(strap((0, 0), (1000, 0), 200).unwrap(), Rect { x0: 0, y0: -100, x1: 1000, y1: 100 });
        assert_eq!(strap((0, 1000), (0, 0), 300).unwrap(), Rect { x0: -150, y0: 0, x1: 150, y1: 1000 });
        assert!(strap((0, 0), (10, 10), 200).is_err());
    }

    #[test]
    fn absorbed_parts_keep_device_labels_only() {
        let mut part = Drawing::new("part");
        part.rect(technology::METAL1, Rect::um(0.0, 0.0, 1.0, 1.0));
        part.label(technology::METAL1_TEXT, "GND", (500, 500));
        part.label(technology::IND_TEXT, "LA", (500, 500));
        part.pins.push(Pin { net: "A".to_string(), metal: "Metal1", rect: Rect::um(0.0, 0.0, 1.0, 1.0) });
        let placed = Placed::new("x1", &part, Placement { at: (10_000, 0), orientation: Orientation::R90 });
        assert_eq!(placed.pin_rect("A").unwrap(), Rect::um(9.0, 0.0, 10.0, 1.0));
        assert!(placed.pin("B").is_err());
        let mut block = Drawing::new("block");
        block.absorb(&placed.drawing);
        assert_eq!(block.labels.len(), 1);
        assert_eq!(block.labels[0].text, "LA");
        assert!(block.pins.is_empty());
    }
}
