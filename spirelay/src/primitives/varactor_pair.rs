//! Differential MOS varactor bank of the VCO tank: both halves' fingers in mirrored rows about shared tune bars,
//! each half with its series MIM and gate-bias rppd.

use crate::primitives::guard_ring::{GuardRing, RING_PORT};
use crate::primitives::pcell::{Orientation, Placement, Request};
use crate::primitives::varactor_array::{
    bias, bottom_plate, check_description, fill, latch_up, port_on, read_devices, requests, reach, series_cap, snap_down, snap_up, window, Finger, Row, CLEARANCE_UM, PORT_UM, RING_MARGIN_UM, RING_WIDTH_UM, ROW_SPACE_UM, SPINE_GAP_UM, SPINE_UM,
};
use crate::primitives::Primitive;
use crate::technology;
use crate::views::gds::{Drawing, Flow, InnerLead, Rect};
use crate::views::spice::si;
use serde::Deserialize;
use std::path::Path;

pub const PORTS: [&str; 5] = ["TANKP", "TANKN", "VVAR", "VTUNE", RING_PORT];

// Metal5 left free on the axis, wide enough for a block's 2 um via stack from Metal5 to TopMetal2 there: the top
// plates, 1.01 um inside their Metal5, keep TM1.b's 1.64 um from the stack's TopMetal1.
pub const AXIS_LANE_UM: f64 = 3.3;

#[derive(Debug, Clone, PartialEq, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct VaractorPair {
    pub name: String,
    pub fingers: u32, // a side
    pub finger_width_um: f64,
    pub finger_length_um: f64,
    pub rows: u32, // a side
    pub series_cap_um: f64,
    pub bias_width_um: f64,
    pub bias_length_um: f64,
}

/// Where the row pairs, bars, spines and the ring go. Each pair holds two rows about its tune bar, the lower the
/// upper's mirror image, so that every P strip meets the tune bar where its N strip does. Even pairs hold the P row
/// above the tune bar and odd pairs the N row, so that across each row space a gate bar faces a bar of its own side.
#[derive(Debug, Clone, Copy, PartialEq)]
struct Floorplan {
    row: Row,
    pairs: i64,
    pitch: i64,
    mirror_y: i64, // the lower row of pair 0 holds at mirror_y - y what the upper row holds at y
    axis_x2: i64,  // twice the array's centre line; the N side's furniture mirrors the P side's about it
    spine_p: Rect,
    stack_p: Rect,
    ring: GuardRing,
}

impl Floorplan {
    fn new(finger: Finger, per_row: i64, pairs: i64) -> Floorplan {
        let row = Row::new(finger, per_row);
        let mirror_y = row.tune_bar_y0 + row.tune_bar_y1;
        let pitch = snap_up(2 * row.poly_top() - mirror_y + technology::dbu(ROW_SPACE_UM));
        let last = row.x(per_row - 1);
        let axis_x2 = finger.activ.x0 + last + finger.activ.x1;

        // Gate spines: P on the left, N its mirror image on the right, each from the lowest gate bar of either side
        // to the highest
        let spine = technology::dbu(SPINE_UM);
        let x1 = finger.source.x0 - technology::dbu(SPINE_GAP_UM);
        let top = (pairs - 1) * pitch + row.gate_bar_top();
        let spine_p = Rect { x0: x1 - spine, y0: mirror_y - row.gate_bar_top(), x1, y1: top };
        let stack_p = Rect { y0: top - spine, ..spine_p };

        // The ring is the bank's only ptap tie, 0.6 um outside the fingers and spines. The farthest Activ from it lies
        // across the array's short side, so the middle rows are no farther out than the end rows: 10.44 um in the
        // VCO's bank of 8 rows of 32 one-micron fingers a side, against the 20 um of LU.b, which `latch_up` holds.
        let array = Rect { x0: finger.activ.x0, y0: mirror_y - row.poly_top(), x1: last + finger.activ.x1, y1: (pairs - 1) * pitch + row.poly_top() };
        let inner = array.union(&spine_p).union(&mirrored(spine_p, axis_x2)).grown(technology::dbu(RING_MARGIN_UM));
        Floorplan { row, pairs, pitch, mirror_y, axis_x2, spine_p, stack_p, ring: GuardRing { inner, width_um: RING_WIDTH_UM } }
    }

    /// The lower row's image of a box of the upper row of a pair.
    fn flip(&self, rect: Rect, pair: i64) -> Rect {
        let line = self.mirror_y + 2 * pair * self.pitch;
        Rect { y0: line - rect.y1, y1: line - rect.y0, ..rect }
    }

    fn spine_n(&self) -> Rect {
        mirrored(self.spine_p, self.axis_x2)
    }

    /// A pair's P gate bar to the P spine, its tune bar, and its N gate bar to the N spine.
    fn bars(&self, pair: i64) -> (Rect, Rect, Rect) {
        let dy = pair * self.pitch;
        let upper = self.row.contacts(dy);
        let lower = self.flip(upper, pair);
        let (p, n) = if pair % 2 == 0 { (upper, lower) } else { (lower, upper) };
        let gate_p = Rect { x0: self.spine_p.x0, ..p };
        let gate_n = Rect { x1: self.spine_n().x1, ..n };
        (gate_p, self.row.tune_bar(dy, self.row.strips_x1()), gate_n)
    }

    fn activ(&self) -> Rect {
        let finger = self.row.finger;
        let top = Rect { x1: self.row.x(self.row.per_row - 1) + finger.activ.x1, ..finger.activ }.moved(0, (self.pairs - 1) * self.pitch);
        top.union(&self.flip(finger.activ, 0))
    }
}

fn mirrored(rect: Rect, axis_x2: i64) -> Rect {
    Rect { x0: axis_x2 - rect.x1, x1: axis_x2 - rect.x0, ..rect }
}

/// The via windows on a spine, one a gate bar, `bars` from the lowest up. Two bars that face each other across a
/// row space are closer than one window, so their windows are pushed apart about the space between the bars, far
/// enough that the two via arrays stay separate arrays (V1.b1).
fn windows(spine: Rect, bars: &[Rect], space: i64) -> Vec<Rect> {
    let mut windows: Vec<Rect> = bars.iter().map(|bar| window(spine, *bar)).collect();
    for index in 1..windows.len() {
        let (below, above) = (windows[index - 1], windows[index]);
        if below.y1 + space <= above.y0 {
            continue;
        }
        let middle = (bars[index - 1].y1 + bars[index].y0) / 2;
        let half = space / 2;
        windows[index - 1] = Rect { y0: middle - half - below.height(), y1: middle - half, ..below };
        windows[index] = Rect { y0: middle + half, y1: middle + half + above.height(), ..above };
    }
    windows
}

impl VaractorPair {
    /// The length of each gate spine, um: C_S's bottom plate feeds it only as far as the plate reaches.
    pub fn spine_um(&self) -> f64 {
        let plan = self.floorplan(Finger::nominal(self.finger_width_um, self.finger_length_um));
        plan.spine_p.height() as f64 / technology::DBU_PER_UM
    }

    fn per_row(&self) -> u32 {
        self.fingers / self.rows.max(1)
    }

    fn sizes(&self) -> [f64; 5] {
        [self.finger_width_um, self.finger_length_um, self.series_cap_um, self.bias_width_um, self.bias_length_um]
    }

    fn floorplan(&self, finger: Finger) -> Floorplan {
        Floorplan::new(finger, self.per_row() as i64, self.rows as i64)
    }

    fn latch_up(&self, plan: &Floorplan) -> Result<(), String> {
        latch_up(&self.name, self.fingers, self.rows, reach(plan.activ(), plan.ring.inner))
    }
}

impl Primitive for VaractorPair {
    fn name(&self) -> &str {
        &self.name
    }

    fn validate(&self) -> Result<(), String> {
        check_description(&self.name, self.fingers, self.rows, self.sizes())?;
        self.latch_up(&self.floorplan(Finger::nominal(self.finger_width_um, self.finger_length_um)))
    }

    fn devices(&self) -> Vec<Request> {
        requests(self.sizes()).to_vec()
    }

    fn draw(&self, devices: &Path) -> Result<Drawing, String> {
        let [nmos, cmim, rppd] = read_devices(devices, self.sizes())?;
        let plan = self.floorplan(Finger::measure(&nmos)?);
        self.latch_up(&plan)?;
        let mut drawing = Drawing::new(&self.name);
        let clearance = technology::dbu(CLEARANCE_UM);
        let port = technology::dbu(PORT_UM);
        let space = technology::dbu(technology::VIA_SPACE_UM);
        let (spine_p, spine_n, stack_p) = (plan.spine_p, plan.spine_n(), plan.stack_p);
        let stack_n = mirrored(stack_p, plan.axis_x2);
        let clear_of = |window: &Rect, stack: &Rect| window.y1 + space <= stack.y0 || stack.y1 + space <= window.y0;
        let axis = plan.axis_x2 / 2;
        let strap_half = technology::dbu(SPINE_UM) / 2;

        // FINGERS
        let mut tune_bars = Vec::new();
        let mut gate_bars: [Vec<Rect>; 2] = [Vec::new(), Vec::new()];
        for pair in 0..plan.pairs {
            let dy = pair * plan.pitch;
            let line = plan.mirror_y + 2 * dy;
            for index in 0..plan.row.per_row {
                drawing.place(&nmos, Placement { at: (plan.row.x(index), dy), orientation: Orientation::R0 });
                drawing.place(&nmos, Placement { at: (plan.row.x(index), line - dy), orientation: Orientation::MirrorY });
            }
            let mut row = Drawing::new("row");
            plan.row.draw(&mut row, dy);
            drawing.absorb(&row);
            drawing.absorb(&row.transformed(Placement { at: (0, line), orientation: Orientation::MirrorY }));

            let (gate_p, tune, gate_n) = plan.bars(pair);
            for (side, (bar, node)) in [(gate_p, "GP"), (gate_n, "GN")].into_iter().enumerate() {
                drawing.rect(technology::METAL1, bar);
                drawing.inner_leads.push(InnerLead { node: node.to_string(), metal: technology::LEF_METAL1, rect: bar, flow: Flow::Collected });
                gate_bars[side].push(bar);
            }
            drawing.rect(technology::METAL1, tune);
            drawing.inner_leads.push(InnerLead { node: "VTUNE".to_string(), metal: technology::LEF_METAL1, rect: tune, flow: Flow::Across });
            tune_bars.push(tune);
        }

        // GATE STACKS
        let [bars_p, bars_n] = gate_bars;
        for (mut bars, spine, stack) in [(bars_p, spine_p, stack_p), (bars_n, spine_n, stack_n)] {
            bars.sort_by_key(|bar| bar.y0);
            for window in windows(spine, &bars, space) {
                if clear_of(&window, &stack) {
                    for layer in [technology::VIA1, technology::VIA2, technology::VIA3, technology::VIA4] {
                        fill(&mut drawing, layer, window);
                    }
                }
            }
        }
        plan.ring.draw(&mut drawing);
        let outer = plan.ring.outer();

        // SPINES AND PLATES
        // The P side is drawn alone and mirrored for the N side. Metal2 to Metal4 over each spine, joined to it at
        // every gate bar, and C_S's bottom plate over it along its whole length, so that no bar's current runs
        // along the spine.
        let mut side = Drawing::new("side");
        side.rect(technology::METAL1, spine_p);
        for layer in [technology::METAL2, technology::METAL3, technology::METAL4] {
            side.rect(layer, spine_p);
        }
        for layer in [technology::VIA1, technology::VIA2, technology::VIA3, technology::VIA4] {
            fill(&mut side, layer, stack_p);
        }
        let bias = bias(&mut side, &rppd, outer.x0, stack_p)?;
        // The plate reaches over the ring and the array toward the axis, up to a Metal5 lane that the bank leaves
        // free there, so that the block can land on its top plate close to the axis. It always covers its spine: a
        // plate too narrow to reach the lane stops over the spine, and a spine inside the lane takes the plate with
        // it. Its top is level with the ring's, so that nothing of the cell stands above its plates.
        let lane_x0 = snap_down((plan.axis_x2 - technology::dbu(AXIS_LANE_UM)) / 2);
        let plate_x1 = lane_x0.max(spine_p.x1).min(spine_p.x0 + bottom_plate(&cmim)?.width());
        let (plate, top_plate) = series_cap(&mut side, &cmim, plate_x1, outer.y1)?;
        side.rect(technology::METAL5, spine_p);

        // BIAS FEED
        // From the resistor's lower end down past the ring on Metal3, and across under it to the other side's.
        let tune_pin = Rect { x0: axis - strap_half, y0: outer.y0 - clearance - port, x1: axis + strap_half, y1: outer.y0 - clearance };
        let strap_top = (tune_pin.y0 - clearance).min(bias.bias_end.y1);
        let bias_strap = Rect { x0: bias.bias_end.x0, y0: strap_top - port, x1: plan.axis_x2 - bias.bias_end.x0, y1: strap_top };
        let foot = Rect { y0: bias.bias_end.y1 - technology::dbu(0.6), ..bias.bias_end };
        fill(&mut side, technology::VIA1, bias.bias_end);
        side.rect(technology::METAL2, foot);
        fill(&mut side, technology::VIA2, bias.bias_end);
        let drop = Rect { y0: bias_strap.y0, ..bias.bias_end };
        side.rect(technology::METAL3, drop);
        drawing.absorb(&side);
        drawing.absorb(&side.transformed(Placement { at: (plan.axis_x2, 0), orientation: Orientation::MirrorX }));
        drawing.rect(technology::METAL3, bias_strap);
        let bias_pin = Rect { x0: axis - strap_half, x1: axis + strap_half, ..bias_strap };
        port_on(&mut drawing, "VVAR", technology::METAL3_PIN, technology::METAL3_TEXT, technology::LEF_METAL3, bias_pin);

        // TUNE STRAP
        // Not an inner lead: in the differential mode the P and N fingers' currents meet across each tune bar, so
        // the strap carries the tune voltage and the common-mode current only.
        let top_bar = tune_bars.last().copied().ok_or("no row pairs")?;
        let tune_strap = Rect { y0: tune_pin.y1, y1: top_bar.y1, ..tune_pin };
        drawing.rect(technology::METAL2, tune_strap);
        for bar in &tune_bars {
            fill(&mut drawing, technology::VIA1, Rect { y0: bar.y0, y1: bar.y1, ..tune_strap });
        }
        drawing.rect(technology::METAL2, tune_pin);
        port_on(&mut drawing, "VTUNE", technology::METAL2_PIN, technology::METAL2_TEXT, technology::LEF_METAL2, tune_pin);

        // PLATES
        port_on(&mut drawing, "TANKP", technology::TOPMETAL1_PIN, technology::TOPMETAL1_TEXT, technology::LEF_TOPMETAL1, top_plate);
        port_on(&mut drawing, "TANKN", technology::TOPMETAL1_PIN, technology::TOPMETAL1_TEXT, technology::LEF_TOPMETAL1, mirrored(top_plate, plan.axis_x2));

        // SUBSTRATE PORT
        // On the ring's lower side, which a block's ground spine up the axis meets.
        let sides = plan.ring.sides();
        port_on(&mut drawing, RING_PORT, technology::METAL1_PIN, technology::METAL1_TEXT, technology::LEF_METAL1, sides[0]);

        // OBSTRUCTIONS
        for side in [sides[1], sides[2], sides[3]] {
            drawing.obstructions.push((technology::LEF_METAL1, side));
        }
        drawing.obstructions.push((technology::LEF_METAL1, plan.ring.inner));
        drawing.obstructions.push((technology::LEF_METAL2, tune_strap));
        drawing.obstructions.push((technology::LEF_METAL3, Rect { x1: bias_pin.x0, ..bias_strap }));
        drawing.obstructions.push((technology::LEF_METAL3, Rect { x0: bias_pin.x1, ..bias_strap }));
        for (level, area) in [
            (technology::LEF_METAL1, bias.gate_pad),
            (technology::LEF_METAL1, bias.bias_end),
            (technology::LEF_METAL2, bias.gate_strap),
            (technology::LEF_METAL2, spine_p),
            (technology::LEF_METAL2, foot),
            (technology::LEF_METAL3, spine_p),
            (technology::LEF_METAL3, drop),
            (technology::LEF_METAL4, spine_p),
            (technology::LEF_METAL5, plate.union(&spine_p)),
        ] {
            drawing.obstructions.push((level, area));
            drawing.obstructions.push((level, mirrored(area, plan.axis_x2)));
        }

        drawing.to_origin();
        Ok(drawing)
    }

    fn schematic(&self, source: &str) -> String {
        let mut text = format!("* {} schematic, written by spirelay from {source}\n.subckt {} {}\n", self.name, self.name, PORTS.join(" "));
        let (w, l) = (si(self.finger_width_um * 1e-6), si(self.finger_length_um * 1e-6));
        for side in ["P", "N"] {
            for finger in 1..=self.fingers {
                text.push_str(&format!("XM{side}{finger} VTUNE G{side} VTUNE {RING_PORT} sg13_lv_nmos w={w} l={l} ng=1\n"));
            }
        }
        let cap = si(self.series_cap_um * 1e-6);
        let (bias_w, bias_l) = (si(self.bias_width_um * 1e-6), si(self.bias_length_um * 1e-6));
        for side in ["P", "N"] {
            text.push_str(&format!("XCS{side} TANK{side} G{side} cap_cmim w={cap} l={cap}\n"));
            text.push_str(&format!("XRG{side} G{side} VVAR {RING_PORT} rppd w={bias_w} l={bias_l} b=0\n"));
        }
        text.push_str(&format!(".ends {}\n", self.name));
        text
    }

    fn describe(&self) -> Vec<(String, String)> {
        vec![
            ("cell".to_string(), self.name.clone()),
            ("kind".to_string(), "varactor_pair".to_string()),
            ("fingers".to_string(), format!("2 x {} of {} x {} um in {} rows a side", self.fingers, self.finger_width_um, self.finger_length_um, self.rows)),
            ("series_cap".to_string(), format!("2 x {0} x {0} um", self.series_cap_um)),
            ("bias".to_string(), format!("2 x rppd {} x {} um", self.bias_width_um, self.bias_length_um)),
        ]
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::primitives::registry::Primitives;
    use crate::primitives::varactor_array::tests::stand_ins;

    fn pair() -> VaractorPair {
        VaractorPair {
            name: "pair".to_string(),
            fingers: 256,
            finger_width_um: 1.0,
            finger_length_um: 0.13,
            rows: 8,
            series_cap_um: 42.4,
            bias_width_um: 0.5,
            bias_length_um: 20.0,
        }
    }

    const GOOD: &str = r#"
[[varactor_pair]]
name = "pair"
fingers = 4
finger_width_um = 1.0
finger_length_um = 0.13
rows = 1
series_cap_um = 10.0
bias_width_um = 0.5
bias_length_um = 20.0
"#;

    fn drawn(cell: &VaractorPair, tag: &str) -> Drawing {
        let folder = std::env::temp_dir().join(format!("spirelay_varactor_pair_{tag}_{}", std::process::id()));
        stand_ins(&folder, cell.sizes());
        let drawing = cell.draw(&folder).unwrap();
        std::fs::remove_dir_all(&folder).unwrap();
        drawing
    }

    fn leads(drawing: &Drawing, node: &str, metal: &str, flow: Flow) -> Vec<Rect> {
        drawing.inner_leads.iter().filter(|lead| lead.node == node && lead.metal == metal && lead.flow == flow).map(|lead| lead.rect).collect()
    }

    /// A layer's rectangles, the placed devices' too.
    fn metal(drawing: &Drawing, layer: technology::Layer) -> Vec<Rect> {
        let devices = drawing.polygons.iter().filter(|(on, _)| *on == layer).map(|(_, points)| Rect {
            x0: points.iter().map(|point| point.0).min().unwrap(),
            y0: points.iter().map(|point| point.1).min().unwrap(),
            x1: points.iter().map(|point| point.0).max().unwrap(),
            y1: points.iter().map(|point| point.1).max().unwrap(),
        });
        drawing.on(layer).copied().chain(devices).collect()
    }

    struct Lane {
        plates: [Rect; 2], // Metal5 under TANKP and TANKN
        x0: i64,
        x1: i64,
    }

    /// Each side's Metal5 plate under its TANK pin, and the lane that the cell leaves free on its axis.
    fn plates_and_lane(drawing: &Drawing) -> Lane {
        let pin = |net: &str| drawing.pins.iter().find(|pin| pin.net == net).unwrap().rect;
        let plate = |net: &str| {
            let top = pin(net);
            metal(drawing, technology::METAL5).into_iter().filter(|rect| rect.x0 <= top.x0 && rect.x1 >= top.x1 && rect.y0 <= top.y0 && rect.y1 >= top.y1).max_by_key(|rect| rect.width()).unwrap()
        };
        let axis_x2 = pin("VTUNE").x0 + pin("VTUNE").x1;
        let half = technology::dbu(AXIS_LANE_UM) / 2;
        Lane { plates: [plate("TANKP"), plate("TANKN")], x0: snap_down(axis_x2 / 2 - half), x1: axis_x2 - snap_down(axis_x2 / 2 - half) }
    }

    fn touches(a: &Rect, b: &Rect) -> bool {
        a.x0 <= b.x1 && b.x0 <= a.x1 && a.y0 <= b.y1 && b.y0 <= a.y1
    }

    #[test]
    fn description_reads_and_refuses_missing_or_unknown_keys() {
        assert_eq!(Primitives::parse(GOOD, "good").unwrap().varactor_pair.len(), 1);
        let missing = GOOD.replace("series_cap_um = 10.0\n", "");
        assert!(Primitives::parse(&missing, "missing").unwrap_err().contains("series_cap_um"));
        let unknown = GOOD.replace("rows = 1\n", "rows = 1\nsides = 2\n");
        assert!(Primitives::parse(&unknown, "unknown").unwrap_err().contains("sides"));
        let text = GOOD.replace("fingers = 4", "fingers = \"four\"");
        assert!(Primitives::parse(&text, "text").is_err());
    }

    #[test]
    fn finger_count_and_rows_are_held() {
        assert!(pair().validate().is_ok());
        assert!(VaractorPair { fingers: 0, rows: 1, ..pair() }.validate().unwrap_err().contains("fingers = 0"));
        assert!(VaractorPair { fingers: 257, rows: 1, ..pair() }.validate().unwrap_err().contains("fingers = 257"));
        assert!(VaractorPair { fingers: 1, rows: 1, ..pair() }.validate().is_ok());
        assert!(VaractorPair { rows: 0, ..pair() }.validate().unwrap_err().contains("rows = 0"));
        assert!(VaractorPair { rows: 3, ..pair() }.validate().unwrap_err().contains("rows = 3"));
        assert!(VaractorPair { rows: 257, ..pair() }.validate().unwrap_err().contains("rows = 257"));
    }

    #[test]
    fn sizes_are_held_to_their_ranges_and_grid() {
        let cases: [(&str, fn(&mut VaractorPair, f64), f64, f64); 5] = [
            ("finger_width_um", |cell, value| cell.finger_width_um = value, 0.15, 10.0),
            ("finger_length_um", |cell, value| cell.finger_length_um = value, 0.13, 1.0),
            ("series_cap_um", |cell, value| cell.series_cap_um = value, 2.5, 75.0),
            ("bias_width_um", |cell, value| cell.bias_width_um = value, 0.5, 10.0),
            ("bias_length_um", |cell, value| cell.bias_length_um = value, 0.5, 200.0),
        ];
        for (field, set, low, high) in cases {
            for (value, good) in [(low, true), (high, true), (low - 0.01, false), (high + 0.01, false), (f64::NAN, false), (f64::INFINITY, false)] {
                let mut cell = VaractorPair { fingers: 4, rows: 2, ..pair() };
                set(&mut cell, value);
                let verdict = cell.validate();
                assert_eq!(verdict.is_ok(), good, "{field} = {value}: {verdict:?}");
                if !good {
                    assert!(verdict.unwrap_err().contains(field), "{field} = {value}");
                }
            }
        }
        assert!(VaractorPair { finger_length_um: 0.135, ..pair() }.validate().unwrap_err().contains("multiple"));
        assert!(VaractorPair { series_cap_um: 42.402, ..pair() }.validate().unwrap_err().contains("series_cap_um"));
    }

    #[test]
    fn arrays_too_wide_for_the_ring_are_refused() {
        // 64 fingers of 10 um in 4 rows: each row pair is 21 um high and 88 um long, so the middle lies past LU.b.
        let wide = VaractorPair { fingers: 256, rows: 4, finger_width_um: 10.0, finger_length_um: 1.0, ..pair() };
        assert!(wide.validate().unwrap_err().contains("LU.b"));
        assert!(VaractorPair { fingers: 256, rows: 1, ..pair() }.validate().is_ok());
    }

    #[test]
    fn schematic_has_one_instance_a_finger_on_each_side() {
        let text = VaractorPair { fingers: 128, rows: 8, series_cap_um: 30.0, ..pair() }.schematic("test");
        assert!(text.contains(".subckt pair TANKP TANKN VVAR VTUNE SUB\n"), "{text}");
        assert_eq!(text.matches(" VTUNE GP VTUNE SUB sg13_lv_nmos w=1u l=130n ng=1\n").count(), 128);
        assert_eq!(text.matches(" VTUNE GN VTUNE SUB sg13_lv_nmos w=1u l=130n ng=1\n").count(), 128);
        assert!(text.contains("XMP128 VTUNE GP") && text.contains("XMN128 VTUNE GN") && !text.contains("XMP129"));
        assert!(text.contains("XCSP TANKP GP cap_cmim w=30u l=30u\n") && text.contains("XCSN TANKN GN cap_cmim w=30u l=30u\n"));
        assert!(text.contains("XRGP GP VVAR SUB rppd w=500n l=20u b=0\n") && text.contains("XRGN GN VVAR SUB rppd w=500n l=20u b=0\n"));
        assert!(!text.contains(" m="));
    }

    #[test]
    fn drawing_labels_every_port_and_starts_at_the_origin() {
        let drawing = drawn(&VaractorPair { fingers: 8, rows: 2, series_cap_um: 10.0, ..pair() }, "ports");
        let ports = [("TANKP", technology::TOPMETAL1_TEXT), ("TANKN", technology::TOPMETAL1_TEXT), ("VVAR", technology::METAL3_TEXT), ("VTUNE", technology::METAL2_TEXT), ("SUB", technology::METAL1_TEXT)];
        for (port, text) in ports {
            let labels: Vec<_> = drawing.labels.iter().filter(|label| label.text == port).collect();
            assert_eq!(labels.len(), 1, "{port}");
            assert_eq!(labels[0].layer, text, "{port}");
            let pin = drawing.pins.iter().find(|pin| pin.net == port).unwrap();
            assert!(pin.rect.x0 <= labels[0].x && labels[0].x <= pin.rect.x1 && pin.rect.y0 <= labels[0].y && labels[0].y <= pin.rect.y1, "{port}");
        }
        assert_eq!(drawing.bounding_box().map(|bounds| (bounds.x0, bounds.y0)), Some((0, 0)));
        // Eight fingers a side and one poly bar a row.
        assert_eq!(drawing.polygons.iter().filter(|(layer, _)| *layer == technology::GATPOLY).count(), 16 + 2);
        // The plates and the two pins on the axis mirror about the cell's centre line.
        let outline = drawing.bounding_box().unwrap();
        let pin = |net: &str| drawing.pins.iter().find(|pin| pin.net == net).unwrap().rect;
        assert_eq!(pin("TANKP").x0 - outline.x0, outline.x1 - pin("TANKN").x1);
        assert_eq!(pin("VTUNE").centre().0 * 2, outline.x0 + outline.x1);
        assert_eq!(pin("VVAR").centre().0 * 2, outline.x0 + outline.x1);
        assert!(crate::views::lef::write(&drawing).is_ok());
    }

    #[test]
    fn every_p_strip_meets_the_tune_bar_where_its_n_strip_does() {
        let cell = VaractorPair { fingers: 16, rows: 2, series_cap_um: 10.0, ..pair() };
        let drawing = drawn(&cell, "strips");
        let bars = leads(&drawing, "VTUNE", technology::LEF_METAL1, Flow::Across);
        assert_eq!(bars.len(), 2);
        for bar in &bars {
            let metal: Vec<&Rect> = drawing.on(technology::METAL1).filter(|rect| rect.x0 >= bar.x0 && rect.x1 <= bar.x1).collect();
            let mut above: Vec<(i64, i64)> = metal.iter().filter(|rect| rect.y0 == bar.y1).map(|rect| (rect.x0, rect.x1)).collect();
            let mut below: Vec<(i64, i64)> = metal.iter().filter(|rect| rect.y1 == bar.y0).map(|rect| (rect.x0, rect.x1)).collect();
            above.sort();
            below.sort();
            assert_eq!(above.len(), 8 + 1, "{bar:?}");
            assert_eq!(above, below, "{bar:?}");
        }
    }

    #[test]
    fn every_gate_bar_meets_its_own_spine_and_the_plates_lie_over_theirs() {
        let cell = VaractorPair { fingers: 32, rows: 4, series_cap_um: 30.0, ..pair() };
        let drawing = drawn(&cell, "spines");
        let gate_p = leads(&drawing, "GP", technology::LEF_METAL1, Flow::Collected);
        let gate_n = leads(&drawing, "GN", technology::LEF_METAL1, Flow::Collected);
        assert_eq!((gate_p.len(), gate_n.len()), (4, 4));
        assert_eq!(drawing.inner_leads.len(), 4 + 4 + 4);

        // The spines are the Metal1 columns that every gate bar of one side meets.
        let spine_of = |bars: &[Rect]| *drawing.on(technology::METAL1).filter(|rect| rect.height() > rect.width() && bars.iter().all(|bar| touches(rect, bar))).max_by_key(|rect| rect.height()).unwrap();
        let (spine_p, spine_n) = (spine_of(&gate_p), spine_of(&gate_n));
        assert!(spine_p.x1 < spine_n.x0);
        let space = technology::dbu(technology::METAL1_MIN_SPACE_UM);
        for bar in &gate_p {
            assert!(bar.x0 == spine_p.x0 && bar.x1 + space <= spine_n.x0, "{bar:?}");
        }
        for bar in &gate_n {
            assert!(bar.x1 == spine_n.x1 && bar.x0 >= spine_p.x1 + space, "{bar:?}");
        }

        // Each gate bar has a full stack up to Metal5 on its own spine.
        let vias = |layer| drawing.on(layer).copied().collect::<Vec<Rect>>();
        let inside = |via: &Rect, area: &Rect| via.x0 >= area.x0 && via.x1 <= area.x1 && via.y0 >= area.y0 && via.y1 <= area.y1;
        for (bars, spine) in [(&gate_p, spine_p), (&gate_n, spine_n)] {
            for bar in bars.iter() {
                let near = Rect { y0: bar.y0 - 700, y1: bar.y1 + 700, ..spine };
                for layer in [technology::VIA1, technology::VIA2, technology::VIA3, technology::VIA4] {
                    assert!(vias(layer).iter().any(|via| inside(via, &near)), "no {layer:?} by the gate bar {bar:?}");
                }
            }
        }

        // Each plate's Metal5 lies over its side's spine and gate bars and ends at the lane on the axis.
        let lane = plates_and_lane(&drawing);
        for ((plate, bars), spine) in lane.plates.iter().zip([&gate_p, &gate_n]).zip([spine_p, spine_n]) {
            assert!(plate.x0 <= spine.x0 && plate.x1 >= spine.x1, "{plate:?} {spine:?}");
            assert!(bars.iter().all(|bar| bar.y0 >= plate.y0 && bar.y1 <= plate.y1), "{plate:?}");
        }
        assert_eq!((lane.plates[0].x1, lane.plates[1].x0), (lane.x0, lane.x1));
        assert!(metal(&drawing, technology::METAL5).iter().all(|rect| rect.x1 <= lane.x0 || rect.x0 >= lane.x1));
    }

    #[test]
    fn a_plate_that_cannot_end_at_the_lane_still_covers_its_spine() {
        // 32 fingers a row put each spine's outer edge 9.84 um from the axis, beyond the 3.7 um of a 2.5 um C_S's
        // Metal5 from the lane; 4 fingers a row put its inner edge 1.5 um from the axis, inside the lane.
        for (fingers, rows, series_cap_um, tag) in [(64, 2, 2.5, "narrow"), (16, 4, 30.0, "inside")] {
            let drawing = drawn(&VaractorPair { fingers, rows, series_cap_um, ..pair() }, tag);
            let lane = plates_and_lane(&drawing);
            let spines = ["GP", "GN"].map(|node| {
                let bars = leads(&drawing, node, technology::LEF_METAL1, Flow::Collected);
                *drawing.on(technology::METAL1).filter(|rect| rect.height() > rect.width() && bars.iter().all(|bar| touches(rect, bar))).max_by_key(|rect| rect.height()).unwrap()
            });
            let ([plate_p, plate_n], [spine_p, spine_n]) = (lane.plates, spines);
            if tag == "narrow" {
                assert_eq!(plate_p.width(), technology::dbu(3.7));
                assert_eq!((plate_p.x0, plate_n.x1), (spine_p.x0, spine_n.x1), "{tag}");
                assert!(plate_p.x1 < lane.x0 && plate_n.x0 > lane.x1, "{tag}");
            } else {
                assert!(spine_p.x1 > lane.x0, "{tag}: {spine_p:?}");
                assert_eq!((plate_p.x1, plate_n.x0), (spine_p.x1, spine_n.x0), "{tag}");
            }
        }
    }

    #[test]
    fn neighbouring_gate_bars_of_adjacent_pairs_belong_to_the_same_side() {
        for rows in [2, 3, 4, 8] {
            let drawing = drawn(&VaractorPair { fingers: 8 * rows, rows, series_cap_um: 30.0, ..pair() }, &format!("facing{rows}"));
            let mut bars: Vec<(Rect, &str)> = Vec::new();
            for node in ["GP", "GN"] {
                bars.extend(leads(&drawing, node, technology::LEF_METAL1, Flow::Collected).into_iter().map(|bar| (bar, node)));
            }
            let tunes = leads(&drawing, "VTUNE", technology::LEF_METAL1, Flow::Across);
            bars.sort_by_key(|(bar, _)| bar.y0);
            assert_eq!(bars.len(), 2 * rows as usize);
            let mut facing = 0;
            for couple in bars.windows(2) {
                let ((below, lower), (above, upper)) = (couple[0], couple[1]);
                let across_tune = tunes.iter().any(|tune| tune.y0 >= below.y1 && tune.y1 <= above.y0);
                if across_tune {
                    assert_ne!(lower, upper, "a pair's two bars {below:?} {above:?}");
                } else {
                    assert_eq!(lower, upper, "facing bars {below:?} {above:?}");
                    facing += 1;
                }
            }
            assert_eq!(facing, rows - 1, "{rows} rows");

            // The facing bars' via arrays stay apart by V1.b1, so no array on a spine is over three rows deep.
            let v1b1 = technology::dbu(0.29);
            for node in ["GP", "GN"] {
                let bars = leads(&drawing, node, technology::LEF_METAL1, Flow::Collected);
                let spine = *drawing.on(technology::METAL1).filter(|rect| rect.height() > rect.width() && bars.iter().all(|bar| touches(rect, bar))).max_by_key(|rect| rect.height()).unwrap();
                let mut rows_y: Vec<i64> = drawing.on(technology::VIA1).filter(|via| via.x0 >= spine.x0 && via.x1 <= spine.x1 && via.y0 >= spine.y0 && via.y1 <= spine.y1).map(|via| via.y0).collect();
                rows_y.sort();
                rows_y.dedup();
                let mut depth = 1;
                for pair in rows_y.windows(2) {
                    depth = if pair[1] - pair[0] - technology::dbu(technology::VIA_SIZE_UM) < v1b1 { depth + 1 } else { 1 };
                    assert!(depth <= 3, "{node}: {rows_y:?}");
                }
            }
        }
    }

    #[test]
    fn the_vco_bank_keeps_its_middle_rows_within_lu_b() {
        let bank = pair();
        let plan = bank.floorplan(Finger::nominal(bank.finger_width_um, bank.finger_length_um));
        let farthest = reach(plan.activ(), plan.ring.inner);
        assert_eq!(farthest, technology::dbu(10.44));
    }

    #[test]
    fn the_tune_strap_meets_every_tune_bar_and_no_gate_bar() {
        let drawing = drawn(&VaractorPair { fingers: 16, rows: 4, series_cap_um: 10.0, ..pair() }, "strap");
        let pin = drawing.pins.iter().find(|pin| pin.net == "VTUNE").unwrap().rect;
        let strap = *drawing.on(technology::METAL2).filter(|rect| rect.x0 == pin.x0 && rect.x1 == pin.x1).max_by_key(|rect| rect.height()).unwrap();
        let vias: Vec<Rect> = drawing.on(technology::VIA1).copied().filter(|via| via.x0 >= strap.x0 && via.x1 <= strap.x1).collect();
        for bar in leads(&drawing, "VTUNE", technology::LEF_METAL1, Flow::Across) {
            assert!(vias.iter().any(|via| via.y0 >= bar.y0 && via.y1 <= bar.y1), "{bar:?}");
        }
        for node in ["GP", "GN"] {
            for bar in leads(&drawing, node, technology::LEF_METAL1, Flow::Collected) {
                assert!(!vias.iter().any(|via| touches(via, &bar)), "{node} {bar:?}");
            }
        }
    }

    #[test]
    fn vias_keep_their_endcaps() {
        let drawing = drawn(&VaractorPair { fingers: 8, rows: 2, series_cap_um: 10.0, ..pair() }, "vias");
        let endcap = technology::dbu(technology::VIA_ENCLOSURE_UM);
        let within = |via: &Rect, metal: &Rect| via.x0 - metal.x0 >= endcap && metal.x1 - via.x1 >= endcap && via.y0 - metal.y0 >= endcap && metal.y1 - via.y1 >= endcap;
        let cuts = [(technology::VIA1, technology::METAL1, technology::METAL2), (technology::VIA2, technology::METAL2, technology::METAL3), (technology::VIA3, technology::METAL3, technology::METAL4), (technology::VIA4, technology::METAL4, technology::METAL5)];
        // The device cells' metal counts too: the resistor's ends take Via1.
        for (cut, below, above) in cuts {
            let vias: Vec<Rect> = drawing.on(cut).copied().collect();
            assert!(!vias.is_empty(), "{cut:?}");
            for via in vias {
                assert!(metal(&drawing, below).iter().any(|metal| within(&via, metal)), "{cut:?} {via:?} below");
                assert!(metal(&drawing, above).iter().any(|metal| within(&via, metal)), "{cut:?} {via:?} above");
            }
        }
    }
}
