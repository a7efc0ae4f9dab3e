//! MOS varactor bank of the VCO tank, with its series MIM and gate-bias rppd.

use crate::primitives::guard_ring::{GuardRing, RING_PORT};
use crate::primitives::pcell::{self, micro, tag, DeviceCell, Orientation, Placement, Request};
use crate::primitives::{self, Primitive};
use crate::technology::{self, Layer};
use crate::views::gds::{Drawing, Flow, InnerLead, Pin, Rect};
use crate::views::spice::si;
use serde::Deserialize;
use std::path::Path;

pub(crate) const GRID: i64 = 5;
pub(crate) const MAX_FINGERS: u32 = 256;
const FINGER_WIDTH_UM: (f64, f64) = (0.15, 10.0);
const FINGER_LENGTH_UM: (f64, f64) = (0.13, 1.0);
// Under 2.5 um the cmim PCell's top plate holds one TopVia1 and is 1.26 um wide, under TM1.a; 75 um is MIM.g.
const SERIES_CAP_UM: (f64, f64) = (2.5, 75.0);
const BIAS_WIDTH_UM: (f64, f64) = (technology::RPPD_MIN_WIDTH_UM, 10.0);
const BIAS_LENGTH_UM: (f64, f64) = (technology::RPPD_MIN_LENGTH_UM, 200.0);

// DRAWN SIZES
pub(crate) const TUNE_BAR_UM: f64 = 0.6;
pub(crate) const SPINE_UM: f64 = 1.2;
pub(crate) const SPINE_GAP_UM: f64 = 0.4;
pub(crate) const ROW_SPACE_UM: f64 = 0.3;
pub(crate) const RING_MARGIN_UM: f64 = 0.6;
pub(crate) const RING_WIDTH_UM: f64 = 1.0;
pub(crate) const CLEARANCE_UM: f64 = 1.0;
pub(crate) const PORT_UM: f64 = 1.2;

pub const PORTS: [&str; 4] = ["TANK", "VVAR", "VTUNE", RING_PORT];

#[derive(Debug, Clone, PartialEq, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct VaractorArray {
    pub name: String,
    pub fingers: u32,
    pub finger_width_um: f64,
    pub finger_length_um: f64,
    pub rows: u32,
    pub series_cap_um: f64,
    pub bias_width_um: f64,
    pub bias_length_um: f64,
}

/// One finger as the nmos PCell draws it: its Activ, its gate and the Metal1 of source and drain.
#[derive(Debug, Clone, Copy, PartialEq)]
pub(crate) struct Finger {
    pub(crate) activ: Rect,
    pub(crate) gate: Rect,
    pub(crate) source: Rect,
    pub(crate) drain: Rect,
}

impl Finger {
    /// The kit's PCell at these sizes; fingers under 0.3 um get wider Activ under their contacts.
    pub(crate) fn nominal(width_um: f64, length_um: f64) -> Finger {
        let (w, l) = (technology::dbu(width_um), technology::dbu(length_um));
        let rect = |x0, y0, x1, y1| Rect { x0, y0, x1, y1 };
        if w >= 300 {
            Finger { activ: rect(0, 0, l + 680, w), gate: rect(340, -180, 340 + l, w + 180), source: rect(70, 0, 230, w), drain: rect(l + 450, 0, l + 610, w) }
        } else {
            let edge = (300 - w) / 2;
            Finger {
                activ: rect(0, 0, l + 740, 300),
                gate: rect(370, edge - 180, 370 + l, 300 - edge + 180),
                source: rect(70, 20, 230, 280),
                drain: rect(l + 510, 20, l + 670, 280),
            }
        }
    }

    pub(crate) fn measure(device: &DeviceCell) -> Result<Finger, String> {
        let at = Placement { at: (0, 0), orientation: Orientation::R0 };
        let activ = device.shapes(technology::ACTIV, &at).into_iter().reduce(|a, b| a.union(&b));
        let gates = device.shapes(technology::GATPOLY, &at);
        let mut metals = device.shapes(technology::METAL1, &at);
        metals.sort_by_key(|rect| rect.x0);
        match (activ, gates.as_slice(), metals.as_slice()) {
            (Some(activ), [gate], [source, drain]) => Ok(Finger { activ, gate: *gate, source: *source, drain: *drain }),
            _ => Err(format!("{}: expected one Activ, one gate and two Metal1 strips of a single-finger nmos", device.name)),
        }
    }

    pub(crate) fn pitch(&self) -> i64 {
        self.drain.x0 - self.source.x0
    }

    pub(crate) fn gate_centre(&self) -> i64 {
        (self.gate.x0 + self.gate.x1) / 2
    }
}

/// One row of fingers in the frame of its first finger: the gate bar above the Activ, the tune bar below it.
#[derive(Debug, Clone, Copy, PartialEq)]
pub(crate) struct Row {
    pub(crate) finger: Finger,
    pub(crate) per_row: i64,
    pub(crate) poly_bar_y0: i64,
    pub(crate) tune_bar_y0: i64,
    pub(crate) tune_bar_y1: i64,
}

impl Row {
    pub(crate) fn new(finger: Finger, per_row: i64) -> Row {
        let endcap = technology::dbu(technology::METAL1_CONT_ENDCAP_UM);
        let enclosure = technology::dbu(technology::GATPOLY_CONT_ENCLOSURE_UM);

        // Gate bar above the Activ, its Metal1 clear of the source and drain strips
        let poly_bar_y0 = snap_up(
            (finger.activ.y1 + technology::dbu(technology::CONT_GATPOLY_ACTIV_SPACE_UM) - enclosure)
                .max(finger.source.y1 + technology::dbu(technology::METAL1_MIN_SPACE_UM) - (enclosure - endcap)),
        );
        let tune_bar_y1 = finger.gate.y0.min(finger.source.y0);
        Row { finger, per_row, poly_bar_y0, tune_bar_y0: tune_bar_y1 - technology::dbu(TUNE_BAR_UM), tune_bar_y1 }
    }

    pub(crate) fn x(&self, index: i64) -> i64 {
        index * self.finger.pitch()
    }

    /// The top of the gate bar's Metal1.
    pub(crate) fn gate_bar_top(&self) -> i64 {
        self.contacts(0).y1
    }

    /// The top of the poly bar.
    pub(crate) fn poly_top(&self) -> i64 {
        self.poly_bar_y0 + 2 * technology::dbu(technology::GATPOLY_CONT_ENCLOSURE_UM) + technology::dbu(technology::CONT_SIZE_UM)
    }

    /// The Metal1 over the gate contacts of the row at `dy`, from the first contact to the last.
    pub(crate) fn contacts(&self, dy: i64) -> Rect {
        let endcap = technology::dbu(technology::METAL1_CONT_ENDCAP_UM);
        let contact = technology::dbu(technology::CONT_SIZE_UM);
        let y0 = dy + self.poly_bar_y0 + technology::dbu(technology::GATPOLY_CONT_ENCLOSURE_UM);
        let centre = self.finger.gate_centre();
        Rect { x0: centre - contact / 2 - endcap, y0: y0 - endcap, x1: self.x(self.per_row - 1) + centre + contact / 2 + endcap, y1: y0 + contact + endcap }
    }

    pub(crate) fn tune_bar(&self, dy: i64, x1: i64) -> Rect {
        Rect { x0: self.finger.source.x0, y0: dy + self.tune_bar_y0, x1, y1: dy + self.tune_bar_y1 }
    }

    /// The right edge of the last source or drain strip.
    pub(crate) fn strips_x1(&self) -> i64 {
        self.x(self.per_row) + self.finger.source.x1
    }

    /// Gates to the poly bar, its contacts, and the source and drain strips down to the tune bar; the Metal1 bars
    /// are the caller's.
    pub(crate) fn draw(&self, drawing: &mut Drawing, dy: i64) {
        let finger = self.finger;
        let enclosure = technology::dbu(technology::GATPOLY_CONT_ENCLOSURE_UM);
        let half = technology::dbu(technology::CONT_SIZE_UM) / 2;
        let bar_y0 = dy + self.poly_bar_y0;
        let contact_y0 = bar_y0 + enclosure;
        let contact_y1 = contact_y0 + 2 * half;
        let first = finger.gate_centre();
        let last = self.x(self.per_row - 1) + finger.gate_centre();

        drawing.rect(technology::GATPOLY, Rect { x0: first - half - enclosure, y0: bar_y0, x1: last + half + enclosure, y1: contact_y1 + enclosure });
        for index in 0..self.per_row {
            let dx = self.x(index);
            let centre = dx + finger.gate_centre();
            drawing.rect(technology::GATPOLY, Rect { x0: dx + finger.gate.x0, y0: dy + finger.gate.y1.min(self.poly_bar_y0), x1: dx + finger.gate.x1, y1: bar_y0 });
            drawing.rect(technology::CONT, Rect { x0: centre - half, y0: contact_y0, x1: centre + half, y1: contact_y1 });
        }
        for index in 0..=self.per_row {
            let dx = self.x(index);
            drawing.rect(technology::METAL1, Rect { x0: dx + finger.source.x0, y0: dy + self.tune_bar_y1, x1: dx + finger.source.x1, y1: dy + finger.source.y0 });
        }
    }
}

/// Where the rows, bars, spines and the ring go, from one finger's geometry.
#[derive(Debug, Clone, Copy, PartialEq)]
struct Floorplan {
    row: Row,
    rows: i64,
    row_pitch: i64,
    gate_spine: Rect,
    tune_spine: Rect,
    gate_stack: Rect,
    ring: GuardRing,
}

impl Floorplan {
    fn new(finger: Finger, per_row: i64, rows: i64) -> Floorplan {
        let row = Row::new(finger, per_row);
        let last = row.x(per_row - 1);
        let row_pitch = snap_up(row.gate_bar_top() + technology::dbu(ROW_SPACE_UM) - row.tune_bar_y0);
        let top_row = (rows - 1) * row_pitch;

        // Spines: gate on the left, tune on the right, each with a via pad
        let spine = technology::dbu(SPINE_UM);
        let gap = technology::dbu(SPINE_GAP_UM);
        let gate_x1 = finger.source.x0 - gap;
        let gate_top = top_row + row.gate_bar_top();
        let gate_spine = Rect { x0: gate_x1 - spine, y0: row.contacts(0).y0.min(gate_top - spine), x1: gate_x1, y1: gate_top };
        let gate_stack = Rect { y0: gate_top - spine, ..gate_spine };
        let tune_x0 = last + finger.activ.x1 + gap;
        let tune_spine = Rect { x0: tune_x0, y0: row.tune_bar_y1 - spine, x1: tune_x0 + spine, y1: top_row + row.tune_bar_y1 };

        let array = Rect { x0: finger.activ.x0, y0: row.tune_bar_y0, x1: last + finger.activ.x1, y1: top_row + row.poly_top() };
        let inner = array.union(&gate_spine).union(&tune_spine).grown(technology::dbu(RING_MARGIN_UM));
        Floorplan { row, rows, row_pitch, gate_spine, tune_spine, gate_stack, ring: GuardRing { inner, width_um: RING_WIDTH_UM } }
    }

    /// Each row's Metal1 gate bar and tune bar, where they meet their spines.
    fn bars(&self, row: i64) -> (Rect, Rect) {
        let dy = row * self.row_pitch;
        (Rect { x0: self.gate_spine.x0, ..self.row.contacts(dy) }, self.row.tune_bar(dy, self.tune_spine.x1))
    }

    fn activ(&self) -> Rect {
        let finger = self.row.finger;
        Rect { x1: self.row.x(self.row.per_row - 1) + finger.activ.x1, y1: (self.rows - 1) * self.row_pitch + finger.activ.y1, ..finger.activ }
    }

    fn draw_row(&self, drawing: &mut Drawing, row: i64) {
        self.row.draw(drawing, row * self.row_pitch);
        let (gate, tune) = self.bars(row);
        drawing.rect(technology::METAL1, gate);
        drawing.rect(technology::METAL1, tune);
    }
}

/// A spine's via window at a bar: the spine's width, centred on the bar, inside the spine.
pub(crate) fn window(spine: Rect, bar: Rect) -> Rect {
    let centre = (bar.y0 + bar.y1) / 2;
    let half = spine.width() / 2;
    Rect { y0: (centre - half).max(spine.y0), y1: (centre + half).min(spine.y1), ..spine }
}

/// The farthest any Activ inside a ring lies from the ring's Activ.
pub(crate) fn reach(activ: Rect, ring: Rect) -> i64 {
    let (cx, cy) = ring.centre();
    let x = cx.clamp(activ.x0, activ.x1);
    let y = cy.clamp(activ.y0, activ.y1);
    (x - ring.x0).min(ring.x1 - x).min(y - ring.y0).min(ring.y1 - y)
}

pub(crate) fn latch_up(name: &str, fingers: u32, rows: u32, reach: i64) -> Result<(), String> {
    if reach > technology::dbu(technology::LATCH_UP_REACH_UM) {
        return Err(format!(
            "{name}: {fingers} fingers in {rows} rows leave Activ {:.2} um from the ptap ring, over the {} um of LU.b; choose rows that make the array narrower in one direction",
            reach as f64 / technology::DBU_PER_UM,
            technology::LATCH_UP_REACH_UM
        ));
    }
    Ok(())
}

/// The checks that a bank's description shares with a differential pair's, `sizes` in the order finger width,
/// finger length, series cap, bias width, bias length.
pub(crate) fn check_description(name: &str, fingers: u32, rows: u32, sizes: [f64; 5]) -> Result<(), String> {
    primitives::check_name(name)?;
    if !(1..=MAX_FINGERS).contains(&fingers) {
        return Err(format!("{name}: fingers = {fingers} must be from 1 to {MAX_FINGERS}"));
    }
    if !(1..=fingers).contains(&rows) || fingers % rows != 0 {
        return Err(format!("{name}: rows = {rows} must divide the {fingers} fingers evenly"));
    }
    // The PCell draws a finger under 0.3 um without contacts when it is off the 10 nm grid.
    let fields = [
        ("finger_width_um", FINGER_WIDTH_UM, 0.01),
        ("finger_length_um", FINGER_LENGTH_UM, 0.01),
        ("series_cap_um", SERIES_CAP_UM, 0.005),
        ("bias_width_um", BIAS_WIDTH_UM, 0.005),
        ("bias_length_um", BIAS_LENGTH_UM, 0.005),
    ];
    for ((field, (low, high), grid), value) in fields.into_iter().zip(sizes) {
        if !(value.is_finite() && value >= low - 1e-9 && value <= high + 1e-9) {
            return Err(format!("{name}: {field} = {value} must be a number of um from {low} to {high}"));
        }
        if ((value / grid).round() * grid - value).abs() > 1e-9 {
            return Err(format!("{name}: {field} = {value} must be a multiple of {grid} um"));
        }
    }
    let series_cap = sizes[2];
    if series_cap * series_cap > technology::MIM_MAX_AREA_UM2 + 1e-9 {
        return Err(format!("{name}: series_cap_um = {series_cap} is over the {} um2 of one MIM (MIM.g)", technology::MIM_MAX_AREA_UM2));
    }
    Ok(())
}

/// The nmos finger, C_S and the gate resistor of a bank, `sizes` in the order of `check_description`.
pub(crate) fn requests(sizes: [f64; 5]) -> [Request; 3] {
    let [width, length, series_cap, bias_width, bias_length] = sizes;
    let cell = format!("varactor_nmos_w{}_l{}", tag(width), tag(length));
    let nmos = Request::new(&cell, "nmos", &[("w", micro(width)), ("l", micro(length)), ("ng", "1".to_string())]);
    [nmos, pcell::cmim(series_cap), pcell::rppd(bias_width, bias_length)]
}

/// Those device cells as pcells/devices.py wrote them.
pub(crate) fn read_devices(folder: &Path, sizes: [f64; 5]) -> Result<[DeviceCell; 3], String> {
    let [nmos, cmim, rppd] = requests(sizes);
    Ok([DeviceCell::read(folder, &nmos.cell)?.without_pins(), DeviceCell::read(folder, &cmim.cell)?.without_pins(), DeviceCell::read(folder, &rppd.cell)?.without_pins()])
}

/// What `bias` drew left of the ring: the gate resistor's two ends, its strap to the gate stack, and the left
/// edge of the resistor's outline.
pub(crate) struct Bias {
    pub(crate) gate_pad: Rect,
    pub(crate) gate_strap: Rect,
    pub(crate) bias_end: Rect,
    pub(crate) x0: i64,
}

/// The gate resistor left of `ring_x0`, its upper end strapped on Metal2 to the gate stack.
pub(crate) fn bias(drawing: &mut Drawing, rppd: &DeviceCell, ring_x0: i64, stack: Rect) -> Result<Bias, String> {
    let clearance = technology::dbu(CLEARANCE_UM);

    // Outside the ring, so that the ring stays tight around the fingers for LU.b.
    let bounds = rppd.bounds();
    let mut ends = rppd.shapes(technology::METAL1, &Placement { at: (0, 0), orientation: Orientation::R0 });
    ends.sort_by_key(|rect| rect.y0);
    let [bottom, top] = ends.as_slice() else {
        return Err(format!("{}: expected the two Metal1 ends of a straight rppd", rppd.name));
    };
    let resistor_at = (ring_x0 - clearance - bounds.x1, stack.y0 - top.y0);
    drawing.place(rppd, Placement { at: resistor_at, orientation: Orientation::R0 });
    let gate_pad = Rect { x0: top.x0 + resistor_at.0, y0: stack.y0, x1: top.x1 + resistor_at.0, y1: stack.y1 };
    drawing.rect(technology::METAL1, gate_pad);
    fill(drawing, technology::VIA1, gate_pad);
    let gate_strap = Rect { x1: stack.x1, ..gate_pad };
    drawing.rect(technology::METAL2, gate_strap);
    Ok(Bias { gate_pad, gate_strap, bias_end: bottom.moved(resistor_at.0, resistor_at.1), x0: resistor_at.0 + bounds.x0 })
}

/// C_S's Metal5 bottom plate where the PCell draws it.
pub(crate) fn bottom_plate(cmim: &DeviceCell) -> Result<Rect, String> {
    let origin = Placement { at: (0, 0), orientation: Orientation::R0 };
    cmim.shapes(technology::METAL5, &origin).into_iter().reduce(|a, b| a.union(&b)).ok_or_else(|| format!("{}: no Metal5 plate", cmim.name))
}

/// C_S placed so that its Metal5 bottom plate ends at `plate_x1` on the right and at `plate_top` above: the bottom
/// plate and the TopMetal1 top plate.
pub(crate) fn series_cap(drawing: &mut Drawing, cmim: &DeviceCell, plate_x1: i64, plate_top: i64) -> Result<(Rect, Rect), String> {
    let plate = bottom_plate(cmim)?;
    let placement = Placement { at: (plate_x1 - plate.x1, plate_top - plate.y1), orientation: Orientation::R0 };
    drawing.place(cmim, placement);
    let top_plate = cmim.shapes(technology::TOPMETAL1, &placement).into_iter().reduce(|a, b| a.union(&b)).ok_or_else(|| format!("{}: no TopMetal1 plate", cmim.name))?;
    Ok((placement.rect(&plate), top_plate))
}

/// What `feed` drew left of the ring: the gate resistor, and C_S with the Metal5 sheet from its bottom plate to the
/// gate spine.
pub(crate) struct Feed {
    pub(crate) bias: Bias,
    pub(crate) plate: Rect,
    pub(crate) sheet: Rect,
    pub(crate) top_plate: Rect,
}

/// The gate resistor and C_S left of `ring_x0`, the plate's top at `plate_top`, feeding the gate spine and its stack.
pub(crate) fn feed(drawing: &mut Drawing, rppd: &DeviceCell, cmim: &DeviceCell, ring_x0: i64, plate_top: i64, stack: Rect, spine: Rect) -> Result<Feed, String> {
    let bias = bias(drawing, rppd, ring_x0, stack)?;
    let (plate, top_plate) = series_cap(drawing, cmim, bias.x0 - technology::dbu(CLEARANCE_UM), plate_top)?;

    // The bottom plate reaches the gate spine along its whole length.
    let margin = technology::dbu(0.3);
    let sheet = Rect { x0: plate.x1 - margin, y0: spine.y0.max(plate.y0), x1: stack.x1, y1: stack.y1 };
    drawing.rect(technology::METAL5, sheet);
    drawing.rect(technology::METAL5, spine);
    Ok(Feed { bias, plate, sheet, top_plate })
}

impl VaractorArray {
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

impl Primitive for VaractorArray {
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
        let spine = technology::dbu(SPINE_UM);
        let clearance = technology::dbu(CLEARANCE_UM);
        let port = technology::dbu(PORT_UM);

        // FINGERS
        for row in 0..plan.rows {
            for index in 0..plan.row.per_row {
                drawing.place(&nmos, Placement { at: (plan.row.x(index), row * plan.row_pitch), orientation: Orientation::R0 });
            }
            plan.draw_row(&mut drawing, row);
        }
        drawing.rect(technology::METAL1, plan.gate_spine);
        drawing.rect(technology::METAL1, plan.tune_spine);
        let stack = plan.gate_stack;
        let layers = [technology::VIA1, technology::METAL2, technology::VIA2, technology::METAL3, technology::VIA3, technology::METAL4, technology::VIA4, technology::METAL5];
        for layer in layers {
            fill(&mut drawing, layer, stack);
        }
        plan.ring.draw(&mut drawing);
        let outer = plan.ring.outer();

        // SPINE STRAPS
        // Metal2 to Metal4 over the gate spine and Metal2 over the tune spine, joined to them at every row, so that
        // the series capacitor feeds each row's gate bar straight down and the tune current leaves on both metals.
        let space = technology::dbu(technology::VIA_SPACE_UM);
        let clear_of = |window: &Rect, other: &Rect| window.y1 + space <= other.y0 || other.y1 + space <= window.y0;
        for layer in [technology::METAL2, technology::METAL3, technology::METAL4] {
            drawing.rect(layer, plan.gate_spine);
        }
        drawing.rect(technology::METAL2, plan.tune_spine);
        let tune_via = Rect { y1: plan.tune_spine.y0 + spine, ..plan.tune_spine };
        for row in 0..plan.rows {
            let (gate_bar, tune_bar) = plan.bars(row);
            let gate_window = window(plan.gate_spine, gate_bar);
            if clear_of(&gate_window, &stack) {
                for layer in [technology::VIA1, technology::VIA2, technology::VIA3, technology::VIA4] {
                    fill(&mut drawing, layer, gate_window);
                }
            }
            let tune_window = window(plan.tune_spine, tune_bar);
            if clear_of(&tune_window, &tune_via) {
                fill(&mut drawing, technology::VIA1, tune_window);
            }
            drawing.inner_leads.push(InnerLead { node: "G".to_string(), metal: technology::LEF_METAL1, rect: gate_bar, flow: Flow::Collected });
            drawing.inner_leads.push(InnerLead { node: "VTUNE".to_string(), metal: technology::LEF_METAL1, rect: tune_bar, flow: Flow::Collected });
        }
        for metal in [technology::LEF_METAL1, technology::LEF_METAL2] {
            drawing.inner_leads.push(InnerLead { node: "VTUNE".to_string(), metal, rect: plan.tune_spine, flow: Flow::Collected });
        }

        // TUNE PORT
        fill(&mut drawing, technology::VIA1, tune_via);
        let tune_pin = Rect { y0: outer.y0 - clearance - port, y1: outer.y0 - clearance, ..tune_via };
        let tune_strap = Rect { y0: tune_pin.y1, ..tune_via };
        drawing.rect(technology::METAL2, tune_strap);
        drawing.rect(technology::METAL2, tune_pin);
        port_on(&mut drawing, "VTUNE", technology::METAL2_PIN, technology::METAL2_TEXT, technology::LEF_METAL2, tune_pin);

        // BIAS AND SERIES CAPACITOR
        let feed = feed(&mut drawing, &rppd, &cmim, outer.x0, stack.y1, stack, plan.gate_spine)?;
        let bias_pin = Rect { y0: feed.bias.bias_end.y1 - port, ..feed.bias.bias_end };
        drawing.rect(technology::METAL1, bias_pin);
        port_on(&mut drawing, "VVAR", technology::METAL1_PIN, technology::METAL1_TEXT, technology::LEF_METAL1, bias_pin);
        drawing.inner_leads.push(InnerLead { node: "G".to_string(), metal: technology::LEF_METAL5, rect: Rect { x0: feed.plate.x1, ..feed.sheet }, flow: Flow::Across });
        port_on(&mut drawing, "TANK", technology::TOPMETAL1_PIN, technology::TOPMETAL1_TEXT, technology::LEF_TOPMETAL1, feed.top_plate);

        // SUBSTRATE PORT
        let sides = plan.ring.sides();
        port_on(&mut drawing, RING_PORT, technology::METAL1_PIN, technology::METAL1_TEXT, technology::LEF_METAL1, sides[1]);

        // OBSTRUCTIONS
        for side in [sides[0], sides[2], sides[3]] {
            drawing.obstructions.push((technology::LEF_METAL1, side));
        }
        drawing.obstructions.push((technology::LEF_METAL1, plan.ring.inner));
        drawing.obstructions.push((technology::LEF_METAL1, feed.bias.gate_pad));
        drawing.obstructions.push((technology::LEF_METAL2, feed.bias.gate_strap));
        drawing.obstructions.push((technology::LEF_METAL2, tune_strap));
        drawing.obstructions.push((technology::LEF_METAL2, plan.gate_spine));
        drawing.obstructions.push((technology::LEF_METAL2, plan.tune_spine));
        drawing.obstructions.push((technology::LEF_METAL3, plan.gate_spine));
        drawing.obstructions.push((technology::LEF_METAL4, plan.gate_spine));
        drawing.obstructions.push((technology::LEF_METAL5, feed.plate.union(&feed.sheet).union(&plan.gate_spine)));

        drawing.to_origin();
        Ok(drawing)
    }

    fn schematic(&self, source: &str) -> String {
        let mut text = format!("* {} schematic, written by spirelay from {source}\n.subckt {} {}\n", self.name, self.name, PORTS.join(" "));
        let (w, l) = (si(self.finger_width_um * 1e-6), si(self.finger_length_um * 1e-6));
        for finger in 1..=self.fingers {
            text.push_str(&format!("XM{finger} VTUNE G VTUNE {RING_PORT} sg13_lv_nmos w={w} l={l} ng=1\n"));
        }
        let side = si(self.series_cap_um * 1e-6);
        text.push_str(&format!("XCS TANK G cap_cmim w={side} l={side}\n"));
        text.push_str(&format!("XRG G VVAR {RING_PORT} rppd w={} l={} b=0\n", si(self.bias_width_um * 1e-6), si(self.bias_length_um * 1e-6)));
        text.push_str(&format!(".ends {}\n", self.name));
        text
    }

    fn describe(&self) -> Vec<(String, String)> {
        vec![
            ("cell".to_string(), self.name.clone()),
            ("kind".to_string(), "varactor_array".to_string()),
            ("fingers".to_string(), format!("{} of {} x {} um in {} rows", self.fingers, self.finger_width_um, self.finger_length_um, self.rows)),
            ("series_cap".to_string(), format!("{0} x {0} um", self.series_cap_um)),
            ("bias".to_string(), format!("rppd {} x {} um", self.bias_width_um, self.bias_length_um)),
        ]
    }
}

/// Vias of one layer across a pad, at most three rows deep, kept an endcap inside it.
pub(crate) fn fill(drawing: &mut Drawing, layer: Layer, pad: Rect) {
    if !matches!(layer, technology::VIA1 | technology::VIA2 | technology::VIA3 | technology::VIA4) {
        drawing.rect(layer, pad);
        return;
    }
    let size = technology::dbu(technology::VIA_SIZE_UM);
    let pitch = size + technology::dbu(technology::VIA_SPACE_UM);
    let endcap = technology::dbu(technology::VIA_ENCLOSURE_UM);
    let count = |span: i64| (span - 2 * endcap + pitch - size) / pitch;
    let columns = count(pad.width());
    let rows = count(pad.height()).min(technology::VIA_ARRAY_MAX_ROWS);
    let offset = |span: i64, count: i64| (span - (count * pitch - pitch + size)) / 2;
    let (x0, y0) = (pad.x0 + snap_down(offset(pad.width(), columns)), pad.y0 + snap_down(offset(pad.height(), rows)));
    for column in 0..columns {
        for row in 0..rows {
            let (x, y) = (x0 + column * pitch, y0 + row * pitch);
            drawing.rect(layer, Rect { x0: x, y0: y, x1: x + size, y1: y + size });
        }
    }
}

pub(crate) fn port_on(drawing: &mut Drawing, net: &str, pin: Layer, text: Layer, metal: &'static str, rect: Rect) {
    drawing.rect(pin, rect);
    drawing.label(text, net, rect.centre());
    drawing.pins.push(Pin { net: net.to_string(), metal, rect });
}

pub(crate) fn snap_up(value: i64) -> i64 {
    -(-value).div_euclid(GRID) * GRID
}

pub(crate) fn snap_down(value: i64) -> i64 {
    value.div_euclid(GRID) * GRID
}

#[cfg(test)]
pub(crate) mod tests {
    use super::*;
    use crate::primitives::registry::Primitives;

    fn bank() -> VaractorArray {
        VaractorArray {
            name: "bank".to_string(),
            fingers: 128,
            finger_width_um: 1.0,
            finger_length_um: 0.13,
            rows: 8,
            series_cap_um: 30.0,
            bias_width_um: 0.5,
            bias_length_um: 20.0,
        }
    }

    const GOOD: &str = r#"
[[varactor_array]]
name = "bank"
fingers = 4
finger_width_um = 1.0
finger_length_um = 0.13
rows = 1
series_cap_um = 10.0
bias_width_um = 0.5
bias_length_um = 20.0
"#;

    #[test]
    fn description_reads_and_refuses_missing_or_unknown_keys() {
        assert_eq!(Primitives::parse(GOOD, "good").unwrap().varactor_array.len(), 1);
        let missing = GOOD.replace("rows = 1\n", "");
        assert!(Primitives::parse(&missing, "missing").unwrap_err().contains("rows"));
        let unknown = GOOD.replace("rows = 1\n", "rows = 1\ncolumns = 4\n");
        assert!(Primitives::parse(&unknown, "unknown").unwrap_err().contains("columns"));
        let negative = GOOD.replace("fingers = 4", "fingers = -4");
        assert!(Primitives::parse(&negative, "negative").is_err());
    }

    #[test]
    fn finger_count_is_held_to_its_range() {
        assert!(bank().validate().is_ok());
        let none = VaractorArray { fingers: 0, rows: 1, ..bank() };
        assert!(none.validate().unwrap_err().contains("fingers = 0"));
        assert!(VaractorArray { fingers: 1, rows: 1, ..bank() }.validate().is_ok());
        assert!(VaractorArray { fingers: 256, rows: 16, ..bank() }.validate().is_ok());
        assert!(VaractorArray { fingers: 257, rows: 1, ..bank() }.validate().unwrap_err().contains("fingers = 257"));
    }

    #[test]
    fn rows_must_divide_the_fingers() {
        assert!(VaractorArray { rows: 0, ..bank() }.validate().unwrap_err().contains("rows = 0"));
        assert!(VaractorArray { rows: 3, ..bank() }.validate().unwrap_err().contains("rows = 3"));
        assert!(VaractorArray { rows: 129, ..bank() }.validate().unwrap_err().contains("rows = 129"));
        assert!(VaractorArray { rows: 128, ..bank() }.validate().is_ok());
    }

    #[test]
    fn sizes_are_held_to_their_ranges() {
        let cases: [(&str, fn(&mut VaractorArray, f64), f64, f64); 5] = [
            ("finger_width_um", |cell, value| cell.finger_width_um = value, 0.15, 10.0),
            ("finger_length_um", |cell, value| cell.finger_length_um = value, 0.13, 1.0),
            ("series_cap_um", |cell, value| cell.series_cap_um = value, 2.5, 75.0),
            ("bias_width_um", |cell, value| cell.bias_width_um = value, 0.5, 10.0),
            ("bias_length_um", |cell, value| cell.bias_length_um = value, 0.5, 200.0),
        ];
        for (field, set, low, high) in cases {
            for (value, good) in [(low, true), (high, true), (low - 0.01, false), (high + 0.01, false), (f64::NAN, false), (f64::INFINITY, false)] {
                let mut cell = VaractorArray { fingers: 4, rows: 4, ..bank() };
                set(&mut cell, value);
                let verdict = cell.validate();
                assert_eq!(verdict.is_ok(), good, "{field} = {value}: {verdict:?}");
                if !good {
                    assert!(verdict.unwrap_err().contains(field), "{field} = {value}");
                }
            }
        }
    }

    #[test]
    fn sizes_off_the_grid_are_refused() {
        assert!(VaractorArray { finger_width_um: 0.155, ..bank() }.validate().unwrap_err().contains("multiple"));
        assert!(VaractorArray { bias_length_um: 20.002, ..bank() }.validate().unwrap_err().contains("bias_length_um"));
    }

    #[test]
    fn arrays_too_wide_for_the_ring_are_refused() {
        let wide = VaractorArray { fingers: 256, rows: 4, finger_width_um: 10.0, finger_length_um: 1.0, ..bank() };
        assert!(wide.validate().unwrap_err().contains("LU.b"));
        assert!(VaractorArray { fingers: 256, rows: 1, ..bank() }.validate().is_ok());
    }

    #[test]
    fn schematic_has_one_instance_a_finger() {
        let text = bank().schematic("test");
        assert!(text.contains(".subckt bank TANK VVAR VTUNE SUB\n"), "{text}");
        assert_eq!(text.matches(" sg13_lv_nmos w=1u l=130n ng=1\n").count(), 128);
        assert!(text.contains("XM128 VTUNE G VTUNE SUB sg13_lv_nmos"));
        assert!(text.contains("XCS TANK G cap_cmim w=30u l=30u\n"));
        assert!(text.contains("XRG G VVAR SUB rppd w=500n l=20u b=0\n"));
        assert!(!text.contains(" m="));
    }

    #[test]
    fn nominal_finger_matches_the_probed_pcell() {
        let wide = Finger::nominal(1.0, 0.13);
        assert_eq!((wide.pitch(), wide.activ.x1, wide.gate.y1), (510, 810, 1180));
        let narrow = Finger::nominal(0.15, 1.0);
        assert_eq!((narrow.pitch(), narrow.activ.x1, narrow.gate.y0, narrow.gate.y1), (1440, 1740, -105, 405));
    }

    // DEVICE CELLS
    // Stand-ins with the layers and places of the kit's PCells, so that the drawing is tested without KLayout.
    fn device(folder: &Path, name: &str, shapes: &[(Layer, Rect)]) {
        let mut drawing = Drawing::new(name);
        for (layer, rect) in shapes {
            drawing.rect(*layer, *rect);
        }
        drawing.write_gds(&folder.join(format!("{name}.gds"))).unwrap();
    }

    fn devices(cell: &VaractorArray, folder: &Path) {
        stand_ins(folder, cell.sizes());
    }

    /// The nmos finger, C_S and the gate resistor, `sizes` in the order of `check_description`.
    pub(crate) fn stand_ins(folder: &Path, sizes: [f64; 5]) {
        let [finger_width, finger_length, series_cap, bias_width, bias_length] = sizes;
        let [nmos, cmim, rppd] = requests(sizes);
        std::fs::create_dir_all(folder).unwrap();
        let finger = Finger::nominal(finger_width, finger_length);
        device(folder, &nmos.cell, &[
            (technology::ACTIV, finger.activ),
            (technology::GATPOLY, finger.gate),
            (technology::METAL1, finger.source),
            (technology::METAL1, finger.drain),
            (technology::METAL1_PIN, finger.source),
        ]);
        let side = technology::dbu(series_cap);
        device(folder, &cmim.cell, &[
            (technology::METAL5, Rect { x0: -600, y0: -600, x1: side + 600, y1: side + 600 }),
            (technology::TOPMETAL1, Rect { x0: 500, y0: 500, x1: side - 500, y1: side - 500 }),
        ]);
        let (w, l) = (technology::dbu(bias_width), technology::dbu(bias_length));
        device(folder, &rppd.cell, &[
            (technology::GATPOLY, Rect { x0: 0, y0: -430, x1: w, y1: l + 430 }),
            (technology::METAL1, Rect { x0: 20, y0: -430, x1: w - 20, y1: -130 }),
            (technology::METAL1, Rect { x0: 20, y0: l + 130, x1: w - 20, y1: l + 430 }),
        ]);
    }

    #[test]
    fn drawing_labels_every_port_and_starts_at_the_origin() {
        let cell = VaractorArray { fingers: 8, rows: 2, ..bank() };
        let folder = std::env::temp_dir().join(format!("spirelay_varactor_{}", std::process::id()));
        devices(&cell, &folder);
        let drawing = cell.draw(&folder).unwrap();
        std::fs::remove_dir_all(&folder).unwrap();
        for (port, text) in [("TANK", technology::TOPMETAL1_TEXT), ("VVAR", technology::METAL1_TEXT), ("VTUNE", technology::METAL2_TEXT), ("SUB", technology::METAL1_TEXT)] {
            let labels: Vec<_> = drawing.labels.iter().filter(|label| label.text == port).collect();
            assert_eq!(labels.len(), 1, "{port}");
            assert_eq!(labels[0].layer, text, "{port}");
            let pin = drawing.pins.iter().find(|pin| pin.net == port).unwrap();
            assert!(pin.rect.x0 <= labels[0].x && labels[0].x <= pin.rect.x1 && pin.rect.y0 <= labels[0].y && labels[0].y <= pin.rect.y1, "{port}");
        }
        assert_eq!(drawing.bounding_box().map(|bounds| (bounds.x0, bounds.y0)), Some((0, 0)));
        assert!(drawing.polygons.iter().all(|(layer, _)| layer.1 != technology::PIN_DATATYPE));
        assert_eq!(drawing.polygons.iter().filter(|(layer, _)| *layer == technology::GATPOLY).count(), 9);
        assert!(crate::views::lef::write(&drawing).is_ok());
    }

    #[test]
    fn every_row_meets_both_spines_through_vias_and_the_plate_reaches_the_gate_spine() {
        let cell = VaractorArray { fingers: 16, rows: 4, ..bank() };
        let folder = std::env::temp_dir().join(format!("spirelay_varactor_spines_{}", std::process::id()));
        devices(&cell, &folder);
        let drawing = cell.draw(&folder).unwrap();
        std::fs::remove_dir_all(&folder).unwrap();
        let leads = |node: &str, metal: &str, flow: Flow| drawing.inner_leads.iter().filter(|lead| lead.node == node && lead.metal == metal && lead.flow == flow).map(|lead| lead.rect).collect::<Vec<_>>();
        let (gate_bars, tune_bars) = (leads("G", technology::LEF_METAL1, Flow::Collected), leads("VTUNE", technology::LEF_METAL1, Flow::Collected));
        let spines: Vec<Rect> = leads("VTUNE", technology::LEF_METAL2, Flow::Collected);
        let sheets = leads("G", technology::LEF_METAL5, Flow::Across);
        assert_eq!((gate_bars.len(), tune_bars.len() - spines.len(), spines.len(), sheets.len()), (4, 4, 1, 1));
        assert_eq!(drawing.inner_leads.len(), 4 + 4 + 2 + 1);
        let tune_spine = spines[0];
        let vias = |layer| drawing.on(layer).copied().collect::<Vec<Rect>>();
        let inside = |via: &Rect, area: &Rect| via.x0 >= area.x0 && via.x1 <= area.x1 && via.y0 >= area.y0 && via.y1 <= area.y1;
        // Each tune bar has Via1 on the spine within a row pitch of it; the spine's foot holds the lowest row's.
        for bar in &tune_bars {
            let near = Rect { x0: tune_spine.x0, x1: tune_spine.x1, y0: bar.y0 - 700, y1: bar.y1 + 700 };
            assert!(vias(technology::VIA1).iter().any(|via| inside(via, &near)), "no Via1 by the tune bar {bar:?}");
        }
        // Each gate bar has a full stack up to Metal5 beside it on the gate spine.
        let gate_spine = Rect { x0: gate_bars[0].x0, x1: gate_bars[0].x0 + technology::dbu(SPINE_UM), y0: i64::MIN, y1: i64::MAX };
        for bar in &gate_bars {
            let near = Rect { y0: bar.y0 - 700, y1: bar.y1 + 700, ..gate_spine };
            for layer in [technology::VIA1, technology::VIA2, technology::VIA3, technology::VIA4] {
                assert!(vias(layer).iter().any(|via| inside(via, &near)), "no {layer:?} by the gate bar {bar:?}");
            }
        }
        // The Metal5 sheet spans every gate bar and joins the plate to the spine.
        let sheet = sheets[0];
        assert!(gate_bars.iter().all(|bar| bar.y0 >= sheet.y0 && bar.y1 <= sheet.y1), "{sheet:?}");
        assert!(sheet.x1 >= gate_spine.x1 && sheet.width() < sheet.height());
        let plate = drawing.pins.iter().find(|pin| pin.net == "TANK").unwrap().rect;
        assert!(sheet.x0 > plate.x0 && sheet.x0 < plate.x1 + technology::dbu(1.5), "{sheet:?} {plate:?}");
        assert!(drawing.on(technology::METAL5).any(|metal| metal.x0 < sheet.x0 && metal.x1 >= gate_spine.x1 && metal.y0 <= sheet.y0 && metal.y1 >= sheet.y1));
    }

    #[test]
    fn vias_keep_their_endcap_and_three_rows() {
        let mut drawing = Drawing::new("vias");
        let pad = Rect::um(0.0, 0.0, 3.0, 1.2);
        fill(&mut drawing, technology::VIA1, pad);
        let vias: Vec<Rect> = drawing.on(technology::VIA1).copied().collect();
        assert_eq!(vias.len(), 7 * 3);
        let endcap = technology::dbu(technology::VIA_ENCLOSURE_UM);
        assert!(vias.iter().all(|via| via.x0 - pad.x0 >= endcap && pad.x1 - via.x1 >= endcap && via.y0 - pad.y0 >= endcap && pad.y1 - via.y1 >= endcap));
    }
}
