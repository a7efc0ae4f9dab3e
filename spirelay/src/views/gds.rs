//! Rectangles and labels on kit layers, written as GDS.

use crate::technology::{self, Layer};
use gds21::{GdsBoundary, GdsElement, GdsLibrary, GdsPoint, GdsStruct, GdsTextElem, GdsUnits};
use std::path::Path;

/// Box in database units (1 nm).
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct Rect {
    pub x0: i64,
    pub y0: i64,
    pub x1: i64,
    pub y1: i64,
}

impl Rect {
    /// From corners in um, in any order.
    pub fn um(xa: f64, ya: f64, xb: f64, yb: f64) -> Rect {
        let (xa, ya, xb, yb) = (technology::dbu(xa), technology::dbu(ya), technology::dbu(xb), technology::dbu(yb));
        Rect { x0: xa.min(xb), y0: ya.min(yb), x1: xa.max(xb), y1: ya.max(yb) }
    }

    pub fn width(&self) -> i64 {
        self.x1 - self.x0
    }

    pub fn height(&self) -> i64 {
        self.y1 - self.y0
    }

    pub fn area_um2(&self) -> f64 {
        self.width() as f64 * self.height() as f64 / (technology::DBU_PER_UM * technology::DBU_PER_UM)
    }

    pub fn grown(&self, by: i64) -> Rect {
        Rect { x0: self.x0 - by, y0: self.y0 - by, x1: self.x1 + by, y1: self.y1 + by }
    }

    pub fn union(&self, other: &Rect) -> Rect {
        Rect { x0: self.x0.min(other.x0), y0: self.y0.min(other.y0), x1: self.x1.max(other.x1), y1: self.y1.max(other.y1) }
    }

    pub fn moved(&self, dx: i64, dy: i64) -> Rect {
        Rect { x0: self.x0 + dx, y0: self.y0 + dy, x1: self.x1 + dx, y1: self.y1 + dy }
    }

    pub fn centre(&self) -> (i64, i64) {
        ((self.x0 + self.x1) / 2, (self.y0 + self.y1) / 2)
    }
}

/// A placed device's orientation: as drawn, mirrored in x (about the y axis), in y, or turned counter-clockwise
/// by 90, 180 or 270 degrees.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Orientation {
    R0,
    MirrorX,
    MirrorY,
    R180,
    R90,
    R270,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct Placement {
    pub at: (i64, i64),
    pub orientation: Orientation,
}

impl Placement {
    pub fn point(&self, (x, y): (i64, i64)) -> (i64, i64) {
        let (x, y) = match self.orientation {
            Orientation::R0 => (x, y),
            Orientation::MirrorX => (-x, y),
            Orientation::MirrorY => (x, -y),
            Orientation::R180 => (-x, -y),
            Orientation::R90 => (-y, x),
            Orientation::R270 => (y, -x),
        };
        (x + self.at.0, y + self.at.1)
    }

    pub fn rect(&self, rect: &Rect) -> Rect {
        let (xa, ya) = self.point((rect.x0, rect.y0));
        let (xb, yb) = self.point((rect.x1, rect.y1));
        Rect { x0: xa.min(xb), y0: ya.min(yb), x1: xa.max(xb), y1: ya.max(yb) }
    }
}

#[derive(Debug, Clone, PartialEq)]
pub struct Label {
    pub layer: Layer,
    pub text: String,
    pub x: i64,
    pub y: i64,
}

/// Pin of the cell: its net, its metal and the box that carries the label.
#[derive(Debug, Clone, PartialEq)]
pub struct Pin {
    pub net: String,
    pub metal: &'static str,
    pub rect: Rect,
}

/// A piece of a cell's own metal that carries the tank current, so that a block can count its inductance: the
/// cell's port or node it belongs to, its metal, its box, and how its current runs.
#[derive(Debug, Clone, PartialEq)]
pub struct InnerLead {
    pub node: String,
    pub metal: &'static str,
    pub rect: Rect,
    pub flow: Flow,
}

#[derive(Debug, Clone, Copy, PartialEq)]
pub enum Flow {
    /// Collected (or fed) evenly along its length and carried out at one end.
    Collected,
    /// Crossed along its short side, the whole current.
    Across,
}

#[derive(Debug, Clone, Default, PartialEq)]
pub struct Drawing {
    pub name: String,
    pub shapes: Vec<(Layer, Rect)>,
    pub polygons: Vec<(Layer, Vec<(i64, i64)>)>, // device geometry, as the PCells drew it
    pub labels: Vec<Label>,
    pub pins: Vec<Pin>,
    pub obstructions: Vec<(&'static str, Rect)>,
    pub inner_leads: Vec<InnerLead>,
}

impl Drawing {
    pub fn new(name: &str) -> Drawing {
        Drawing { name: name.to_string(), ..Default::default() }
    }

    pub fn rect(&mut self, layer: Layer, rect: Rect) {
        if rect.width() > 0 && rect.height() > 0 {
            self.shapes.push((layer, rect));
        }
    }

    pub fn label(&mut self, layer: Layer, text: &str, at: (i64, i64)) {
        self.labels.push(Label { layer, text: text.to_string(), x: at.0, y: at.1 });
    }

    pub fn on(&self, layer: Layer) -> impl Iterator<Item = &Rect> {
        self.shapes.iter().filter(move |(on, _)| *on == layer).map(|(_, rect)| rect)
    }

    pub fn bounding_box(&self) -> Option<Rect> {
        let polygons = self.polygons.iter().map(|(_, points)| Rect {
            x0: points.iter().map(|point| point.0).min().unwrap_or(0),
            y0: points.iter().map(|point| point.1).min().unwrap_or(0),
            x1: points.iter().map(|point| point.0).max().unwrap_or(0),
            y1: points.iter().map(|point| point.1).max().unwrap_or(0),
        });
        self.shapes.iter().map(|(_, rect)| *rect).chain(polygons).reduce(|a, b| a.union(&b))
    }

    /// Moves everything so that the bounding box starts at the origin.
    pub fn to_origin(&mut self) {
        let Some(bounds) = self.bounding_box() else { return };
        let (dx, dy) = (-bounds.x0, -bounds.y0);
        for (_, rect) in self.shapes.iter_mut() {
            *rect = rect.moved(dx, dy);
        }
        for (_, points) in self.polygons.iter_mut() {
            for point in points.iter_mut() {
                *point = (point.0 + dx, point.1 + dy);
            }
        }
        for label in self.labels.iter_mut() {
            label.x += dx;
            label.y += dy;
        }
        for pin in self.pins.iter_mut() {
            pin.rect = pin.rect.moved(dx, dy);
        }
        for (_, rect) in self.obstructions.iter_mut() {
            *rect = rect.moved(dx, dy);
        }
        for lead in self.inner_leads.iter_mut() {
            lead.rect = lead.rect.moved(dx, dy);
        }
    }

    pub fn to_gds(&self) -> GdsLibrary {
        let mut cell = GdsStruct::new(self.name.clone());
        for (layer, rect) in &self.shapes {
            let corners = [(rect.x0, rect.y0), (rect.x1, rect.y0), (rect.x1, rect.y1), (rect.x0, rect.y1), (rect.x0, rect.y0)];
            cell.elems.push(GdsElement::GdsBoundary(GdsBoundary {
                layer: layer.0,
                datatype: layer.1,
                xy: corners.iter().map(|&(x, y)| GdsPoint::new(x as i32, y as i32)).collect(),
                ..Default::default()
            }));
        }
        for (layer, points) in &self.polygons {
            let mut corners: Vec<GdsPoint> = points.iter().map(|&(x, y)| GdsPoint::new(x as i32, y as i32)).collect();
            corners.push(corners[0].clone());
            cell.elems.push(GdsElement::GdsBoundary(GdsBoundary { layer: layer.0, datatype: layer.1, xy: corners, ..Default::default() }));
        }
        for label in &self.labels {
            cell.elems.push(GdsElement::GdsTextElem(GdsTextElem {
                string: label.text.clone(),
                layer: label.layer.0,
                texttype: label.layer.1,
                xy: GdsPoint::new(label.x as i32, label.y as i32),
                ..Default::default()
            }));
        }
        let mut library = GdsLibrary::new(self.name.clone());
        library.units = GdsUnits::new(1.0 / technology::DBU_PER_UM, 1e-6 / technology::DBU_PER_UM);
        library.structs.push(cell);
        library
    }

    pub fn write_gds(&self, path: &Path) -> Result<(), String> {
        self.to_gds().save(path).map_err(|error| format!("{}: {error:?}", path.display()))
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn rect_orders_its_corners() {
        assert_eq!(Rect::um(2.0, 3.0, 1.0, -1.0), Rect { x0: 1000, y0: -1000, x1: 2000, y1: 3000 });
    }

    #[test]
    fn empty_rects_are_not_drawn() {
        let mut drawing = Drawing::new("empty");
        drawing.rect(technology::METAL1, Rect::um(0.0, 0.0, 0.0, 5.0));
        assert!(drawing.shapes.is_empty());
    }

    #[test]
    fn origin_move_keeps_labels_on_their_shapes() {
        let mut drawing = Drawing::new("moved");
        drawing.rect(technology::METAL1, Rect::um(-5.0, -3.0, 5.0, 3.0));
        drawing.label(technology::METAL1_TEXT, "GND", (0, 0));
        drawing.to_origin();
        assert_eq!(drawing.bounding_box(), Some(Rect::um(0.0, 0.0, 10.0, 6.0)));
        assert_eq!((drawing.labels[0].x, drawing.labels[0].y), (5000, 3000));
    }

    #[test]
    fn gds_round_trip_keeps_shapes_and_texts() {
        let mut drawing = Drawing::new("round_trip");
        drawing.rect(technology::TOPMETAL2, Rect::um(0.0, 0.0, 10.0, 2.0));
        drawing.label(technology::TOPMETAL2_TEXT, "A", (1000, 1000));
        let bytes = {
            let mut buffer = Vec::new();
            drawing.to_gds().write(&mut buffer).unwrap();
            buffer
        };
        let back = GdsLibrary::from_bytes(bytes).unwrap();
        assert_eq!(back.structs.len(), 1);
        assert_eq!(back.structs[0].elems.len(), 2);
    }
}
