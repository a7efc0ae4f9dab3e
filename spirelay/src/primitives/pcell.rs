//! Device cells from the kit's SG13_dev PCells: the request list that pcells/devices.py reads, and the flat
//! GDS cells it writes, read back with gds21 and placed into a drawing.

use crate::technology::{self, Layer};
use crate::views::gds::{Drawing, Rect};
pub use crate::views::gds::{Orientation, Placement};
use gds21::{GdsElement, GdsLibrary};
use std::path::Path;

/// One device cell: a name, the PCell that draws it and the PCell's parameters as KLayout takes them.
#[derive(Debug, Clone, PartialEq, Eq, PartialOrd, Ord)]
pub struct Request {
    pub cell: String,
    pub pcell: String,
    pub params: Vec<(String, String)>,
}

impl Request {
    pub fn new(cell: &str, pcell: &str, params: &[(&str, String)]) -> Request {
        Request { cell: cell.to_string(), pcell: pcell.to_string(), params: params.iter().map(|(key, value)| (key.to_string(), value.clone())).collect() }
    }

    pub fn line(&self) -> String {
        let mut words = vec![self.cell.clone(), self.pcell.clone()];
        words.extend(self.params.iter().map(|(key, value)| format!("{key}={value}")));
        words.join(" ")
    }
}

/// A length as the PCells take it, in um (10u, 0.5u).
pub fn micro(value: f64) -> String {
    let text = format!("{value:.3}");
    format!("{}u", text.trim_end_matches('0').trim_end_matches('.'))
}

/// A length in a cell name: 0.13 becomes 0p13.
pub fn tag(value: f64) -> String {
    micro(value).trim_end_matches('u').replace('.', "p")
}

/// A square cap_cmim of the cmim PCell.
pub fn cmim(side_um: f64) -> Request {
    let side = micro(side_um);
    Request::new(&format!("cmim_w{0}_l{0}", tag(side_um)), "cmim", &[("w", side.clone()), ("l", side)])
}

/// A straight rppd (b = 0) of the rppd PCell.
pub fn rppd(width_um: f64, length_um: f64) -> Request {
    let cell = format!("rppd_w{}_l{}_b0", tag(width_um), tag(length_um));
    Request::new(&cell, "rppd", &[("w", micro(width_um)), ("l", micro(length_um)), ("b", "0".to_string())])
}

/// The list file of pcells/devices.py: each cell once, sorted; two requests of one name must agree.
pub fn list(requests: &[Request]) -> Result<String, String> {
    let mut sorted = requests.to_vec();
    sorted.sort();
    sorted.dedup();
    for pair in sorted.windows(2) {
        if pair[0].cell == pair[1].cell {
            return Err(format!("device cell {} is asked for with two parameter sets: {} and {}", pair[0].cell, pair[0].line(), pair[1].line()));
        }
    }
    Ok(sorted.iter().map(|request| request.line() + "\n").collect())
}

#[derive(Debug, Clone, PartialEq)]
pub struct Polygon {
    pub layer: Layer,
    pub points: Vec<(i64, i64)>,
}

impl Polygon {
    pub fn bounds(&self) -> Rect {
        let xs = self.points.iter().map(|point| point.0);
        let ys = self.points.iter().map(|point| point.1);
        Rect { x0: xs.clone().min().unwrap_or(0), y0: ys.clone().min().unwrap_or(0), x1: xs.max().unwrap_or(0), y1: ys.max().unwrap_or(0) }
    }
}

/// A flat device cell as pcells/devices.py wrote it.
#[derive(Debug, Clone, PartialEq)]
pub struct DeviceCell {
    pub name: String,
    pub polygons: Vec<Polygon>,
    pub texts: Vec<(Layer, String, (i64, i64))>,
}

impl DeviceCell {
    pub fn read(folder: &Path, name: &str) -> Result<DeviceCell, String> {
        let path = folder.join(format!("{name}.gds"));
        let library = GdsLibrary::load(&path).map_err(|error| format!("{}: {error:?}; run pcells/devices.py on the device list first", path.display()))?;
        let units = library.units.db_unit();
        if (units - 1e-9).abs() > 1e-15 {
            return Err(format!("{}: database unit {units} m, not 1 nm", path.display()));
        }
        let structure = library.structs.iter().find(|cell| cell.name == name).ok_or_else(|| format!("{}: no cell {name}", path.display()))?;
        let mut polygons = Vec::new();
        let mut texts = Vec::new();
        for element in &structure.elems {
            match element {
                GdsElement::GdsBoundary(boundary) => {
                    let mut points: Vec<(i64, i64)> = boundary.xy.iter().map(|point| (point.x as i64, point.y as i64)).collect();
                    if points.len() > 1 && points.first() == points.last() {
                        points.pop();
                    }
                    polygons.push(Polygon { layer: (boundary.layer, boundary.datatype), points });
                }
                GdsElement::GdsTextElem(text) => texts.push(((text.layer, text.texttype), text.string.clone(), (text.xy.x as i64, text.xy.y as i64))),
                other => return Err(format!("{}: cell {name} holds {other:?}; the device cells must be flat polygons and texts", path.display())),
            }
        }
        if polygons.is_empty() {
            return Err(format!("{}: cell {name} is empty", path.display()));
        }
        Ok(DeviceCell { name: name.to_string(), polygons, texts })
    }

    /// The cell less its pin shapes, so that only the primitive's own ports are pins. The npn13G2 keeps its own,
    /// because the kit's DRC deck finds the emitter by its Metal2 pin shape.
    pub fn without_pins(mut self) -> DeviceCell {
        self.polygons.retain(|polygon| polygon.layer.1 != technology::PIN_DATATYPE);
        self
    }

    pub fn bounds(&self) -> Rect {
        self.polygons.iter().map(Polygon::bounds).reduce(|a, b| a.union(&b)).expect("a device cell holds polygons")
    }

    /// The bounding boxes of the device's shapes on one layer, where they would land at `placement`.
    pub fn shapes(&self, layer: Layer, placement: &Placement) -> Vec<Rect> {
        self.polygons.iter().filter(|polygon| polygon.layer == layer).map(|polygon| placement.rect(&polygon.bounds())).collect()
    }
}

impl Drawing {
    /// Copies a device's polygons into the drawing; its own texts are left out, so only the cell's labels name nets.
    pub fn place(&mut self, device: &DeviceCell, placement: Placement) {
        for polygon in &device.polygons {
            let mut points: Vec<(i64, i64)> = polygon.points.iter().map(|point| placement.point(*point)).collect();
            // A mirror reverses the winding; GDS takes either, and this keeps the order as drawn.
            if matches!(placement.orientation, Orientation::MirrorX | Orientation::MirrorY) {
                points.reverse();
            }
            self.polygons.push((polygon.layer, points));
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn list_holds_each_cell_once_and_refuses_a_clash() {
        let one = Request::new("npn_nx4", "npn13G2", &[("Nx", "4".to_string())]);
        let two = Request::new("cmim_w10", "cmim", &[("w", "10u".to_string()), ("l", "10u".to_string())]);
        let text = list(&[one.clone(), two.clone(), one.clone()]).unwrap();
        assert_eq!(text, "cmim_w10 cmim w=10u l=10u\nnpn_nx4 npn13G2 Nx=4\n");
        let clash = Request::new("npn_nx4", "npn13G2", &[("Nx", "2".to_string())]);
        assert!(list(&[one, clash]).unwrap_err().contains("two parameter sets"));
    }

    #[test]
    fn lengths_read_as_parameters_and_names() {
        assert_eq!((micro(10.0), micro(0.5), micro(0.1 + 0.2)), ("10u".to_string(), "0.5u".to_string(), "0.3u".to_string()));
        assert_eq!((tag(10.0), tag(12.5)), ("10".to_string(), "12p5".to_string()));
        assert_eq!(rppd(0.5, 2.0).line(), "rppd_w0p5_l2_b0 rppd w=0.5u l=2u b=0");
        assert_eq!(cmim(10.0).line(), "cmim_w10_l10 cmim w=10u l=10u");
    }

    #[test]
    fn placements_move_and_mirror() {
        let rect = Rect { x0: 1, y0: 2, x1: 3, y1: 5 };
        let at = |orientation| Placement { at: (10, 20), orientation };
        assert_eq!(at(Orientation::R0).rect(&rect), Rect { x0: 11, y0: 22, x1: 13, y1: 25 });
        assert_eq!(at(Orientation::MirrorX).rect(&rect), Rect { x0: 7, y0: 22, x1: 9, y1: 25 });
        assert_eq!(at(Orientation::MirrorY).rect(&rect), Rect { x0: 11, y0: 15, x1: 13, y1: 18 });
        assert_eq!(at(Orientation::R180).rect(&rect), Rect { x0: 7, y0: 15, x1: 9, y1: 18 });
        assert_eq!(at(Orientation::R90).rect(&rect), Rect { x0: 5, y0: 21, x1: 8, y1: 23 });
        assert_eq!(at(Orientation::R270).rect(&rect), Rect { x0: 12, y0: 17, x1: 15, y1: 19 });
    }

    #[test]
    fn missing_device_cell_names_the_remedy() {
        let error = DeviceCell::read(Path::new("no/such/folder"), "npn_nx4").unwrap_err();
        assert!(error.contains("devices.py"), "{error}");
    }

    #[test]
    fn device_cell_round_trips_through_gds() {
        let mut drawing = Drawing::new("device");
        drawing.rect((8, 0), Rect::um(0.0, 0.0, 1.0, 2.0));
        drawing.rect((8, 2), Rect::um(0.0, 0.0, 1.0, 0.5));
        let folder = std::env::temp_dir().join(format!("spirelay_pcell_{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        drawing.write_gds(&folder.join("device.gds")).unwrap();
        let device = DeviceCell::read(&folder, "device").unwrap();
        assert_eq!(device.bounds(), Rect::um(0.0, 0.0, 1.0, 2.0));
        let mut placed = Drawing::new("top");
        placed.place(&device.clone().without_pins(), Placement { at: (5000, 0), orientation: Orientation::MirrorX });
        assert_eq!(placed.bounding_box(), Some(Rect::um(4.0, 0.0, 5.0, 2.0)));
        assert_eq!((device.polygons.len(), placed.polygons.len()), (2, 1));
        std::fs::remove_dir_all(&folder).unwrap();
    }
}
