//! Bypass capacitor: cap_cmim units in parallel under one TopMetal1 plate, over one Metal5 plate.

use crate::primitives::pcell::{self, DeviceCell, Orientation, Placement, Request};
use crate::primitives::{self, Primitive};
use crate::technology;
use crate::views::gds::{Drawing, Pin, Rect};
use crate::views::spice::{self, Instance};
use serde::Deserialize;
use std::path::Path;

pub const PORTS: [&str; 2] = ["PLUS", "MINUS"];

const MIN_UNIT_UM: f64 = 5.0;
const MAX_UNIT_UM: f64 = 70.0; // under the PCell's 8 pF and Mim.g
const MAX_UNITS: usize = 256;
const UNIT_SPACE_UM: f64 = 2.0 * technology::MIM_METAL5_ENCLOSURE_UM; // the units' Metal5 plates meet
const PLATE_OVERHANG_UM: f64 = 0.3;
const PORT_STRIP_UM: f64 = 2.0;

// Kit's nominal cap_cmim: area and perimeter parts
const AREA_CAPACITANCE_F_UM2: f64 = 1.5e-15;
const PERIMETER_CAPACITANCE_F_UM: f64 = 40e-18;

#[derive(Debug, Clone, PartialEq, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct MimBypass {
    pub name: String,
    pub unit_um: f64,
    pub rows: usize,
    pub columns: usize,
}

impl MimBypass {
    pub fn units(&self) -> usize {
        self.rows * self.columns
    }

    /// Nominal capacitance from the kit's area and perimeter figures.
    pub fn capacitance(&self) -> f64 {
        let unit = AREA_CAPACITANCE_F_UM2 * self.unit_um * self.unit_um + PERIMETER_CAPACITANCE_F_UM * 4.0 * self.unit_um;
        unit * self.units() as f64
    }
}

impl Primitive for MimBypass {
    fn name(&self) -> &str {
        &self.name
    }

    fn validate(&self) -> Result<(), String> {
        let name = &self.name;
        primitives::check_name(name)?;
        let mut faults = Vec::new();
        let unit = self.unit_um;
        if !(unit.is_finite() && (MIN_UNIT_UM..=MAX_UNIT_UM).contains(&unit) && technology::on_grid(unit, technology::SIZE_GRID_UM)) {
            faults.push(format!("unit_um = {unit} must be a number of um from {MIN_UNIT_UM} to {MAX_UNIT_UM} on the {} um grid", technology::SIZE_GRID_UM));
        }
        if self.rows == 0 || self.columns == 0 || self.units() > MAX_UNITS {
            faults.push(format!("{} rows by {} columns must hold from 1 to {MAX_UNITS} units", self.rows, self.columns));
        }
        if faults.is_empty() {
            Ok(())
        } else {
            Err(format!("{name}: {}", faults.join("; ")))
        }
    }

    fn devices(&self) -> Vec<Request> {
        vec![pcell::cmim(self.unit_um)]
    }

    fn draw(&self, devices: &Path) -> Result<Drawing, String> {
        let unit = DeviceCell::read(devices, &pcell::cmim(self.unit_um).cell)?.without_pins();
        let side = technology::dbu(self.unit_um);
        let origin = Placement { at: (0, 0), orientation: Orientation::R0 };
        let mim = unit.shapes(technology::MIM, &origin);
        if mim != [Rect { x0: 0, y0: 0, x1: side, y1: side }] {
            return Err(format!("{}: the cmim PCell drew MIM as {mim:?}, not one {} um square at the origin", self.name, self.unit_um));
        }

        // UNITS
        let mut drawing = Drawing::new(&self.name);
        let pitch = side + technology::dbu(UNIT_SPACE_UM);
        for row in 0..self.rows as i64 {
            for column in 0..self.columns as i64 {
                drawing.place(&unit, Placement { at: (column * pitch, row * pitch), orientation: Orientation::R0 });
            }
        }

        // PLATES
        // Each plate covers what the PCells drew on its layer, so its edge is straight and no notch is left.
        let array = Rect { x0: 0, y0: 0, x1: self.columns as i64 * pitch - (pitch - side), y1: self.rows as i64 * pitch - (pitch - side) };
        let spread = |layer| -> Rect {
            let drawn = unit.shapes(layer, &origin).iter().fold(Rect { x0: 0, y0: 0, x1: side, y1: side }, |all, shape| all.union(shape));
            Rect { x1: drawn.x1 + array.x1 - side, y1: drawn.y1 + array.y1 - side, ..drawn }
        };
        let top = array.grown(technology::dbu(PLATE_OVERHANG_UM)).union(&spread(technology::TOPMETAL1));
        let bottom = array.grown(technology::dbu(technology::MIM_METAL5_ENCLOSURE_UM)).union(&spread(technology::METAL5));
        let strip = technology::dbu(PORT_STRIP_UM);
        let plus = Rect { y0: top.y1, y1: top.y1 + strip, ..top };
        let minus = Rect { y0: bottom.y0 - strip, y1: bottom.y0, ..bottom };
        drawing.rect(technology::TOPMETAL1, top.union(&plus));
        drawing.rect(technology::METAL5, bottom.union(&minus));

        // PORTS
        for (net, pin_layer, text_layer, metal, port, plate) in [
            (PORTS[0], technology::TOPMETAL1_PIN, technology::TOPMETAL1_TEXT, technology::LEF_TOPMETAL1, plus, top),
            (PORTS[1], technology::METAL5_PIN, technology::METAL5_TEXT, technology::LEF_METAL5, minus, bottom),
        ] {
            drawing.rect(pin_layer, port);
            drawing.label(text_layer, net, port.centre());
            drawing.pins.push(Pin { net: net.to_string(), metal, rect: port });
            drawing.obstructions.push((metal, plate));
        }
        drawing.to_origin();
        Ok(drawing)
    }

    /// One instance a unit, top plate first.
    fn schematic(&self, source: &str) -> String {
        let side = self.unit_um * 1e-6;
        let units: Vec<Instance> = (1..=self.units())
            .map(|index| Instance {
                name: format!("XC{index}"),
                nodes: PORTS.iter().map(|port| port.to_string()).collect(),
                model: "cap_cmim".to_string(),
                parameters: vec![("w".to_string(), side), ("l".to_string(), side)],
            })
            .collect();
        spice::subcircuit(&format!("* {} schematic, written by spirelay from {source}", self.name), &self.name, &PORTS, &units)
    }

    fn describe(&self) -> Vec<(String, String)> {
        vec![
            ("cell".to_string(), self.name.clone()),
            ("kind".to_string(), "mim_bypass".to_string()),
            ("units".to_string(), format!("{} x {} of {} um", self.rows, self.columns, self.unit_um)),
            ("c_pf".to_string(), format!("{:.3}", self.capacitance() * 1e12)),
        ]
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn bypass() -> MimBypass {
        MimBypass { name: "mim".to_string(), unit_um: 10.0, rows: 2, columns: 3 }
    }

    /// A stand-in for the PCell's unit, with its layers where the kit draws them for 10 um.
    fn unit_folder(tag: &str) -> std::path::PathBuf {
        let folder = std::env::temp_dir().join(format!("spirelay_mim_{tag}_{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        let mut unit = Drawing::new("cmim_w10_l10");
        unit.rect(technology::MIM, Rect::um(0.0, 0.0, 10.0, 10.0));
        unit.rect(technology::METAL5, Rect::um(-0.6, -0.6, 10.6, 10.6));
        unit.rect(technology::TOPMETAL1, Rect::um(-0.04, -0.04, 10.04, 10.04));
        unit.rect((129, 0), Rect::um(0.38, 0.38, 0.8, 0.8));
        unit.write_gds(&folder.join("cmim_w10_l10.gds")).unwrap();
        folder
    }

    #[test]
    fn bypass_is_refused_outside_its_sizes() {
        assert!(bypass().validate().is_ok());
        assert!(MimBypass { unit_um: 4.0, ..bypass() }.validate().unwrap_err().contains("unit_um"));
        assert!(MimBypass { unit_um: 10.005, ..bypass() }.validate().unwrap_err().contains("grid"));
        assert!(MimBypass { unit_um: f64::NAN, ..bypass() }.validate().is_err());
        assert!(MimBypass { rows: 0, ..bypass() }.validate().unwrap_err().contains("rows"));
        assert!(MimBypass { rows: 17, columns: 16, ..bypass() }.validate().unwrap_err().contains("256"));
        assert!(MimBypass { name: "2mim".to_string(), ..bypass() }.validate().is_err());
    }

    #[test]
    fn spacing_and_strips_keep_the_rules() {
        assert!(UNIT_SPACE_UM >= technology::MIM_SPACE_UM);
        assert!(PORT_STRIP_UM >= technology::TOPMETAL1_MIN_WIDTH_UM);
        assert!(PLATE_OVERHANG_UM < technology::MIM_METAL5_ENCLOSURE_UM);
        assert!(MAX_UNIT_UM * MAX_UNIT_UM <= technology::MIM_MAX_AREA_UM2);
    }

    #[test]
    fn schematic_holds_one_instance_a_unit_top_plate_first() {
        let text = bypass().schematic("test");
        assert!(text.contains(".subckt mim PLUS MINUS\n"), "{text}");
        assert_eq!(text.matches("PLUS MINUS cap_cmim w=10u l=10u\n").count(), 6, "{text}");
        assert!(text.contains("XC6 ") && !text.contains(" m="), "{text}");
    }

    #[test]
    fn capacitance_is_the_kit_figure_of_a_unit_times_the_units() {
        assert!((bypass().capacitance() / 6.0 - 151.6e-15).abs() < 0.01e-15);
    }

    #[test]
    fn plates_cover_every_unit_with_a_port_beyond_each() {
        let folder = unit_folder("plates");
        let drawing = bypass().draw(&folder).unwrap();
        std::fs::remove_dir_all(&folder).unwrap();
        let top: Vec<Rect> = drawing.on(technology::TOPMETAL1).copied().collect();
        let bottom: Vec<Rect> = drawing.on(technology::METAL5).copied().collect();
        assert_eq!((top.len(), bottom.len()), (1, 1));
        let mims: Vec<&(technology::Layer, Vec<(i64, i64)>)> = drawing.polygons.iter().filter(|(layer, _)| *layer == technology::MIM).collect();
        assert_eq!(mims.len(), 6);
        for (_, points) in mims {
            for point in points {
                assert!(top[0].x0 < point.0 && point.0 < top[0].x1 && top[0].y0 < point.1 && point.1 < top[0].y1);
                assert!(bottom[0].x0 < point.0 && point.0 < bottom[0].x1 && bottom[0].y0 < point.1 && point.1 < bottom[0].y1);
            }
        }
        let plus = drawing.pins.iter().find(|pin| pin.net == "PLUS").unwrap().rect;
        let minus = drawing.pins.iter().find(|pin| pin.net == "MINUS").unwrap().rect;
        assert_eq!((plus.y1, minus.y0), (top[0].y1, bottom[0].y0));
        let units = drawing.polygons.iter().filter(|(layer, _)| *layer == technology::MIM).flat_map(|(_, points)| points.iter().map(|point| point.1));
        let (lowest, highest) = units.fold((i64::MAX, i64::MIN), |(low, high), y| (low.min(y), high.max(y)));
        assert!(plus.y0 > highest && minus.y1 < lowest);
        assert_eq!(drawing.labels.iter().map(|label| label.text.as_str()).collect::<Vec<_>>(), ["PLUS", "MINUS"]);
        assert_eq!(drawing.bounding_box().map(|bounds| (bounds.x0, bounds.y0)), Some((0, 0)));
    }

    #[test]
    fn unit_off_the_origin_is_refused() {
        let folder = std::env::temp_dir().join(format!("spirelay_mim_moved_{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        let mut unit = Drawing::new("cmim_w10_l10");
        unit.rect(technology::MIM, Rect::um(1.0, 0.0, 11.0, 10.0));
        unit.write_gds(&folder.join("cmim_w10_l10.gds")).unwrap();
        let verdict = bypass().draw(&folder);
        std::fs::remove_dir_all(&folder).unwrap();
        assert!(verdict.unwrap_err().contains("not one 10 um square"));
    }
}
