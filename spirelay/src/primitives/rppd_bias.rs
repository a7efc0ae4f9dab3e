//! Bias resistor: rppd segments side by side, joined in series on Metal1, with a ptap bar for the substrate.

use crate::primitives::guard_ring;
use crate::primitives::pcell::{self, DeviceCell, Orientation, Placement, Request};
use crate::primitives::{self, Primitive};
use crate::technology;
use crate::views::gds::{Drawing, Pin, Rect};
use crate::views::spice::{self, Instance};
use serde::Deserialize;
use std::path::Path;

pub const PORTS: [&str; 3] = ["A", "B", "SUB"];

const MAX_WIDTH_UM: f64 = 10.0;
const MAX_LENGTH_UM: f64 = 200.0;
const MAX_SEGMENTS: usize = 64;
const SEGMENT_SPACE_UM: f64 = 1.0; // body to body
const TAP_WIDTH_UM: f64 = 0.5;
const TAP_SPACE_UM: f64 = 0.8; // from the PCell's outline, its SalBlock and EXTBlock

#[derive(Debug, Clone, PartialEq, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct RppdBias {
    pub name: String,
    pub width_um: f64,
    pub length_um: f64,
    pub segments: usize,
}

impl RppdBias {
    /// Drawn squares of the whole chain, contact heads left out.
    pub fn squares(&self) -> f64 {
        self.segments as f64 * self.length_um / self.width_um
    }
}

impl Primitive for RppdBias {
    fn name(&self) -> &str {
        &self.name
    }

    fn validate(&self) -> Result<(), String> {
        let name = &self.name;
        primitives::check_name(name)?;
        let mut faults = Vec::new();
        for (field, value, least, most) in
            [("width_um", self.width_um, technology::RPPD_MIN_WIDTH_UM, MAX_WIDTH_UM), ("length_um", self.length_um, technology::RPPD_MIN_LENGTH_UM, MAX_LENGTH_UM)]
        {
            if !(value.is_finite() && (least..=most).contains(&value) && technology::on_grid(value, technology::SIZE_GRID_UM)) {
                faults.push(format!("{field} = {value} must be a number of um from {least} to {most} on the {} um grid", technology::SIZE_GRID_UM));
            }
        }
        if !(1..=MAX_SEGMENTS).contains(&self.segments) {
            faults.push(format!("segments = {} must be from 1 to {MAX_SEGMENTS}", self.segments));
        }
        if faults.is_empty() {
            Ok(())
        } else {
            Err(format!("{name}: {}", faults.join("; ")))
        }
    }

    fn devices(&self) -> Vec<Request> {
        vec![pcell::rppd(self.width_um, self.length_um)]
    }

    fn draw(&self, devices: &Path) -> Result<Drawing, String> {
        let segment = DeviceCell::read(devices, &pcell::rppd(self.width_um, self.length_um).cell)?.without_pins();
        let origin = Placement { at: (0, 0), orientation: Orientation::R0 };
        let mut heads = segment.shapes(technology::METAL1, &origin);
        if heads.len() != 2 {
            return Err(format!("{}: the rppd PCell drew {} Metal1 shapes, not a head at each end", self.name, heads.len()));
        }
        heads.sort_by_key(|head| head.y0);
        let pitch = technology::dbu(self.width_um + SEGMENT_SPACE_UM);
        let head = |index: usize, upper: bool| heads[usize::from(upper)].moved(index as i64 * pitch, 0);

        // SEGMENTS
        let mut drawing = Drawing::new(&self.name);
        for index in 0..self.segments {
            drawing.place(&segment, Placement { at: (index as i64 * pitch, 0), orientation: Orientation::R0 });
        }

        // SERIES JOINS
        // The chain folds: the first join is at the top, the next at the bottom, and so on.
        for index in 1..self.segments {
            let upper = index % 2 == 1;
            let join = head(index - 1, upper).union(&head(index, upper));
            drawing.rect(technology::METAL1, join);
            drawing.obstructions.push((technology::LEF_METAL1, join));
        }

        // SUBSTRATE TIE
        let outline = segment.bounds();
        let tap_right = outline.x0 - technology::dbu(TAP_SPACE_UM);
        let tap = Rect { x0: tap_right - technology::dbu(TAP_WIDTH_UM), y0: outline.y0, x1: tap_right, y1: outline.y1 };
        guard_ring::tap_bar(&mut drawing, tap, false, 0);

        // PORTS
        let last = self.segments - 1;
        for (net, port) in [(PORTS[0], head(0, false)), (PORTS[1], head(last, self.segments % 2 == 1)), (PORTS[2], tap)] {
            drawing.rect(technology::METAL1_PIN, port);
            drawing.label(technology::METAL1_TEXT, net, port.centre());
            drawing.pins.push(Pin { net: net.to_string(), metal: technology::LEF_METAL1, rect: port });
        }
        drawing.to_origin();
        Ok(drawing)
    }

    /// One instance a segment, in series from A to B, each with its substrate terminal on SUB.
    fn schematic(&self, source: &str) -> String {
        let node = |index: usize| match index {
            0 => PORTS[0].to_string(),
            _ if index == self.segments => PORTS[1].to_string(),
            _ => format!("n{index}"),
        };
        let segments: Vec<Instance> = (0..self.segments)
            .map(|index| Instance {
                name: format!("XR{}", index + 1),
                nodes: vec![node(index), node(index + 1), PORTS[2].to_string()],
                model: "rppd".to_string(),
                parameters: vec![("w".to_string(), self.width_um * 1e-6), ("l".to_string(), self.length_um * 1e-6), ("b".to_string(), 0.0)],
            })
            .collect();
        spice::subcircuit(&format!("* {} schematic, written by spirelay from {source}", self.name), &self.name, &PORTS, &segments)
    }

    fn describe(&self) -> Vec<(String, String)> {
        vec![
            ("cell".to_string(), self.name.clone()),
            ("kind".to_string(), "rppd_bias".to_string()),
            ("segments".to_string(), format!("{} of {} x {} um", self.segments, self.width_um, self.length_um)),
            ("squares".to_string(), format!("{:.1}", self.squares())),
        ]
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn bias(segments: usize) -> RppdBias {
        RppdBias { name: "bias".to_string(), width_um: 1.0, length_um: 10.0, segments }
    }

    /// A stand-in for the PCell's segment, with its body and heads where the kit draws them for 1 x 10 um.
    fn segment_folder(tag: &str) -> std::path::PathBuf {
        let folder = std::env::temp_dir().join(format!("spirelay_rppd_{tag}_{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        let mut segment = Drawing::new("rppd_w1_l10_b0");
        segment.rect((128, 0), Rect::um(0.0, 0.0, 1.0, 10.0));
        segment.rect((111, 0), Rect::um(-0.2, -0.61, 1.2, 10.61));
        segment.rect(technology::METAL1, Rect::um(0.02, -0.43, 0.98, -0.13));
        segment.rect(technology::METAL1, Rect::um(0.02, 10.13, 0.98, 10.43));
        segment.write_gds(&folder.join("rppd_w1_l10_b0.gds")).unwrap();
        folder
    }

    fn pin(drawing: &Drawing, net: &str) -> Rect {
        drawing.pins.iter().find(|pin| pin.net == net).unwrap().rect
    }

    #[test]
    fn bias_is_refused_outside_its_sizes() {
        assert!(bias(3).validate().is_ok());
        assert!(RppdBias { width_um: 0.4, ..bias(1) }.validate().unwrap_err().contains("width_um"));
        assert!(RppdBias { length_um: 10.005, ..bias(1) }.validate().unwrap_err().contains("length_um"));
        assert!(RppdBias { length_um: f64::INFINITY, ..bias(1) }.validate().is_err());
        assert!(bias(0).validate().unwrap_err().contains("segments"));
        assert!(bias(65).validate().unwrap_err().contains("segments"));
    }

    #[test]
    fn segments_keep_their_salblock_apart() {
        let overhang = 0.2; // the PCell's SalBlock past the body
        assert!(SEGMENT_SPACE_UM - 2.0 * overhang >= technology::SALBLOCK_SPACE_UM);
    }

    #[test]
    fn schematic_chains_the_segments_from_a_to_b() {
        let text = bias(3).schematic("test");
        assert!(text.contains(".subckt bias A B SUB\n"), "{text}");
        assert!(text.contains("XR1 A n1 SUB rppd w=1u l=10u b=0\n"), "{text}");
        assert!(text.contains("XR2 n1 n2 SUB rppd w=1u l=10u b=0\n"), "{text}");
        assert!(text.contains("XR3 n2 B SUB rppd w=1u l=10u b=0\n"), "{text}");
        assert!(bias(1).schematic("test").contains("XR1 A B SUB rppd"));
    }

    #[test]
    fn joins_alternate_and_b_ends_where_the_chain_does() {
        let folder = segment_folder("joins");
        let odd = bias(3).draw(&folder).unwrap();
        let even = bias(2).draw(&folder).unwrap();
        let single = bias(1).draw(&folder).unwrap();
        std::fs::remove_dir_all(&folder).unwrap();

        // Two joins for three segments, the first one at the top
        let joins: Vec<Rect> = odd.obstructions.iter().map(|(_, rect)| *rect).collect();
        assert_eq!(joins.len(), 2);
        assert!(joins[0].y0 > joins[1].y1);
        assert!(pin(&odd, "B").y0 > pin(&odd, "A").y1 && pin(&odd, "B").x0 > joins[1].x0);
        assert_eq!(pin(&even, "B").y0, pin(&even, "A").y0);
        assert!(pin(&single, "B").y0 > pin(&single, "A").y1 && pin(&single, "B").x0 == pin(&single, "A").x0);
        assert!(single.obstructions.is_empty());
    }

    #[test]
    fn tap_runs_beside_the_chain_with_its_own_port() {
        let folder = segment_folder("tap");
        let drawing = bias(2).draw(&folder).unwrap();
        std::fs::remove_dir_all(&folder).unwrap();
        let tap = pin(&drawing, "SUB");
        assert_eq!(drawing.bounding_box().map(|bounds| (bounds.x0, bounds.y0)), Some((0, 0)));
        assert!(tap.x1 <= pin(&drawing, "A").x0 - technology::dbu(TAP_SPACE_UM));
        assert!(drawing.on(technology::ACTIV).any(|activ| *activ == tap));
        assert!(drawing.on(technology::CONT).count() > 20);
        assert_eq!(drawing.labels.iter().map(|label| label.text.as_str()).collect::<Vec<_>>(), ["A", "B", "SUB"]);
    }
}
