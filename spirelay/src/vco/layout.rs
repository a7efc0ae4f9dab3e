//! The VCO's top cell, drawn from its description through the primitives' own writers.

use crate::primitives::guard_ring::GuardRing;
use crate::primitives::hbt_pair::{Arrangement, HbtPair};
use crate::primitives::mim_bypass::MimBypass;
use crate::primitives::pcell::Request;
use crate::primitives::pmos_mirror::PmosMirror;
use crate::primitives::rppd_bias::RppdBias;
use crate::views::assembly::{Channels, Tap};
use crate::primitives::tail_mirror::TailMirror;
use crate::primitives::tfmsl::{draw_slits, Tfmsl};
use crate::primitives::varactor_pair::VaractorPair;
use crate::primitives::Primitive;
use crate::technology;
use crate::vco::Vco;
use crate::views::assembly::{self, CUTS, M1, M2, M3, M4, M5, METALS, TEXT_LAYERS, TM1, TM2};
use crate::views::gds::{Drawing, Flow, Orientation, Pin, Placement, Rect};
use serde::Deserialize;
use std::path::Path;

const VARACTOR_ROWS: u32 = 8; // a side: the array no taller than C_S, so that the Metal5 sheet feeds every gate bar
const PAIR_DUMMIES: i64 = 1;
const SOURCES: u32 = 6; // MP1, MP2, MP3, MP4, MP50, MP51
const MAX_SEGMENT_UM: f64 = 25.0;
const PAIR_GAP_UM: f64 = 2.0;
const COLUMNS_UM: [f64; 4] = [-19.0, -14.5, -10.0, -5.5];
const LIMITER_COLUMNS_UM: [(f64, f64); 2] = [(-7.45, -5.95), (-3.0, -1.2)]; // between the collector columns
const PLATE_INSET_UM: f64 = 5.2;         // the plates' top edges: the bank's outline 2 um under the L_B reach
const BASE_LEAD_END_UM: f64 = -51.0;
const BASE_LEAD_BOTTOM_UM: f64 = -2.0;   // clears the plate's TopMetal1 under the base reach
const EMITTER_LEAD_X_UM: f64 = -44.5;     // the climb lands two TopVia2 wide on the plate
const BASE_EMITTER_X_UM: f64 = -35.5;     // its top plate 2 um clear of the emitter stack
const LANE_WIDTH_UM: f64 = 3.0;
const LANE_SPACE_UM: f64 = 1.64;          // TM1.b
const FOOT_UM: f64 = 3.0;
const AXIS_FAN_UM: f64 = 10.0;             // under the lead ends of L_E
const BIAS_GAP_UM: f64 = 2.0;
const RING_CLEARANCE_UM: f64 = 8.0; // under the lower channel: the VCC feed, then the tune and ground pins
/// What the lead table gives as carrying a piece of a bias net that no tank current runs through.
pub const BIAS: &str = "bias";
const TAIL_TAP_INSET_UM: f64 = 25.0; // clear of the corner capacitors' stubs
const RING_TIE_UM: f64 = 6.0;  // up the pair's ring side from its lower edge
const ROW: [&str; 3] = ["LC1", "LC2", "LC3"]; // L_C1 nearest the collector tap: its lane costs the most output power
const VCC_CLEARANCE_UM: f64 = 2.7;         // over the L_B loops
const TUNE_BUS_UM: f64 = 3.0;              // Metal5, three TopVia1 rows deep at each top plate
const TUNE_TAB_UM: f64 = 3.0;
const TUNE_CLEARANCE_UM: f64 = 2.0;        // over the tail mirror

/// The layout section of a description: the spacings that place the cells and lines.
#[derive(Debug, Clone, PartialEq, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Floorplan {
    pub line_spacing_um: f64,  // plane around a loop, and between loops
    pub strap_width_um: f64,   // RF straps on TopMetal1
    pub ring_width_um: f64,    // the block's ptap ring
    pub pin_width_um: f64,     // pins on TopMetal2
    pub lead_limits_ph: std::collections::BTreeMap<String, f64>, // held by checks/vco_leads.py
    pub shared_lead_limits_ph: std::collections::BTreeMap<String, f64>, // the same, for a net of both halves
}

/// One piece of RF wiring outside an IND marker, as drawn.
#[derive(Debug, Clone, PartialEq)]
pub struct Lead {
    pub net: String,
    pub metal: usize,
    pub rect: Rect,
    pub line: Option<String>, // the line instance whose lead= carries it, if any
}

/// Where a lead was drawn: by the block, as a line's own lead, or inside a primitive cell.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Origin {
    Block,
    Pad, // crossed along its short side
    Line,
    Cell,
}

/// Typical thickness of each metal, um, from the kit's interconnect stack.
pub const METAL_THICKNESS_UM: [f64; 7] = [0.42, 0.49, 0.49, 0.49, 0.49, 2.0, 3.0];

/// Partial self-inductance of a piece far from its return, in pH: a uniform current sheet as long as the piece and
/// as wide as its width and thickness together, in closed form, so that a pad wider than it is long counts too.
/// Long and thin, it tends to Grover's rectangular bar ("Inductance Calculations"), 2e-7 l (ln(2l/(w+t)) + 1/2).
pub fn bar_inductance_ph(length_um: f64, width_um: f64, thickness_um: f64) -> f64 {
    let (a, b) = (length_um, width_um + thickness_um);
    // An empty or unreadable piece gives NaN, which the lead check refuses, rather than a quiet zero.
    if !(a > 0.0 && b > 0.0 && a.is_finite() && b.is_finite()) {
        return f64::NAN;
    }
    let r = a.hypot(b);
    let sheet = (a.powi(3) + b.powi(3) - (a * a + b * b) * r) / 6.0 + a * a * b * (b / a).asinh() / 2.0 + a * b * b * (a / b).asinh() / 2.0;
    0.4 * sheet / (b * b)
}

impl Lead {
    pub fn along_x(&self) -> bool {
        self.rect.width() >= self.rect.height()
    }

    pub fn length_um(&self) -> f64 {
        self.rect.width().max(self.rect.height()) as f64 / technology::DBU_PER_UM
    }

    pub fn width_um(&self) -> f64 {
        self.rect.width().min(self.rect.height()) as f64 / technology::DBU_PER_UM
    }
}

/// The drawn block with its RF leads and the TopMetal2 of its lines.
#[derive(Debug, Clone)]
pub struct Layout {
    pub drawing: Drawing,
    pub leads: Vec<(Lead, Origin)>,
    pub line_metal: Vec<Rect>,
    pub cells: Vec<(String, Rect)>, // every placed primitive, whose own metal is not the block's
    pub cell_metal: Drawing,        // that metal, as placed
}

impl Layout {
    /// The lead table: every RF lead outside an IND marker, its size, what carries it and its inductance.
    pub fn lead_table(&self, source: &str) -> String {
        let mut text = format!("# Generated by `spirelay build` from {source}; change the layout code or the description, never this file.\n");
        text.push_str("net,metal,x0_um,y0_um,x1_um,y1_um,width_um,length_um,origin,carried_by,inductance_ph\n");
        let um = |value: i64| value as f64 / technology::DBU_PER_UM;
        for (lead, origin) in &self.leads {
            let origin_name = match origin {
                Origin::Block => "block",
                Origin::Pad => "pad",
                Origin::Line => "line",
                Origin::Cell => "cell",
            };
            let (width, length) = if *origin == Origin::Pad { (lead.length_um(), lead.width_um()) } else { (lead.width_um(), lead.length_um()) };
            let inductance = bar_inductance_ph(length, width, METAL_THICKNESS_UM[lead.metal]);
            text.push_str(&format!(
                "{},{},{:.3},{:.3},{:.3},{:.3},{:.3},{:.3},{origin_name},{},{:.2}\n",
                lead.net,
                assembly::LEF_METALS[lead.metal],
                um(lead.rect.x0),
                um(lead.rect.y0),
                um(lead.rect.x1),
                um(lead.rect.y1),
                width,
                length,
                lead.line.as_deref().unwrap_or("-"),
                inductance
            ));
        }
        text
    }

    /// The outline of every placed primitive cell.
    pub fn cell_table(&self, source: &str) -> String {
        let mut text = format!("# Generated by `spirelay build` from {source}; change the layout code or the description, never this file.\n");
        text.push_str("cell,x0_um,y0_um,x1_um,y1_um\n");
        let um = |value: i64| value as f64 / technology::DBU_PER_UM;
        for (name, bounds) in &self.cells {
            text.push_str(&format!("{name},{:.3},{:.3},{:.3},{:.3}\n", um(bounds.x0), um(bounds.y0), um(bounds.x1), um(bounds.y1)));
        }
        text
    }

    /// The block without its lines: no loop or lead metal, marker, terminal or device label. Magic's count of
    /// this is the wiring capacitance that an extraction which leaves the lines to their model would hold.
    pub fn without_lines(&self, name: &str) -> Drawing {
        let mut drawing = self.drawing.clone();
        drawing.name = name.to_string();
        let line_layers = [technology::IND, technology::IND_PIN, technology::NO_RCX];
        drawing.shapes.retain(|(layer, rect)| {
            !line_layers.contains(layer) && !((*layer == technology::TOPMETAL2 || *layer == technology::TOPMETAL2_PIN) && self.line_metal.iter().any(|line| line.x0 <= rect.x0 && line.y0 <= rect.y0 && line.x1 >= rect.x1 && line.y1 >= rect.y1))
        });
        drawing.labels.retain(|label| label.layer != technology::IND_TEXT && label.text != "inductor2");
        drawing.pins.clear();
        drawing
    }
}

/// The primitive cells that the VCO is built from, sized by its description.
pub struct Cells {
    pub core: HbtPair,
    pub buffer: HbtPair,
    pub limiter: HbtPair,
    pub bank: VaractorPair,
    pub base_emitter: MimBypass,
    pub collector_shunt: MimBypass,
    pub coupling: MimBypass,
    pub tail: TailMirror,
    pub sources: PmosMirror,
    pub ptat: HbtPair,     // QP1 and QPD, and QREF with QX
    pub wide: HbtPair,     // QP2 and a device tied to ground
    pub bypass: MimBypass,
    pub tune_bypass: MimBypass, // one a side
    pub resistors: Vec<(&'static str, &'static str, &'static str, RppdBias)>, // instance, A, B
}

impl Cells {
    pub fn of(vco: &Vco) -> Cells {
        let pair = |role: &str, emitters: usize| HbtPair { name: format!("{}_{role}", vco.name), emitters: emitters as i64, arrangement: Arrangement::Mirrored, dummies: PAIR_DUMMIES };
        let mim = |role: &str, side: f64| MimBypass { name: format!("{}_{role}", vco.name), unit_um: side, rows: 1, columns: 1 };
        let varactor = vco.varactor;
        let bias = vco.bias;
        Cells {
            core: pair("core", vco.transistors.core_emitters),
            buffer: pair("buffer", vco.transistors.buffer_emitters),
            limiter: pair("limiter", vco.transistors.limiter_emitters),
            bank: VaractorPair {
                name: format!("{}_bank", vco.name),
                fingers: varactor.fingers as u32,
                finger_width_um: varactor.finger_width_um,
                finger_length_um: varactor.finger_length_um,
                rows: VARACTOR_ROWS,
                series_cap_um: varactor.series_cap_um,
                bias_width_um: varactor.bias_width_um,
                bias_length_um: varactor.bias_length_um,
            },
            base_emitter: mim("base_emitter", vco.capacitors.base_emitter_um),
            collector_shunt: mim("collector_shunt", vco.capacitors.collector_shunt_um),
            coupling: mim("coupling", vco.capacitors.coupling_um),
            tail: TailMirror {
                name: format!("{}_tail", vco.name),
                ratio: bias.tail_copies as u32,
                width_um: bias.mirror_width_um,
                length_um: bias.mirror_length_um,
                fingers: bias.mirror_fingers as u32,
                degeneration_width_um: None,
                degeneration_length_um: None,
            },
            sources: PmosMirror {
                name: format!("{}_sources", vco.name),
                devices: SOURCES,
                width_um: bias.source_width_um,
                length_um: bias.source_length_um,
                fingers: bias.source_fingers as u32,
                dummies: 1,
            },
            ptat: HbtPair { name: format!("{}_ptat", vco.name), emitters: 1, arrangement: Arrangement::Mirrored, dummies: 0 },
            wide: HbtPair { name: format!("{}_wide", vco.name), emitters: vco.transistors.ptat_emitters as i64, arrangement: Arrangement::Mirrored, dummies: 0 },
            bypass: MimBypass { name: format!("{}_bypass", vco.name), unit_um: vco.capacitors.bypass_um, rows: 1, columns: vco.capacitors.bypass_units },
            tune_bypass: MimBypass { name: format!("{}_tune_bypass", vco.name), unit_um: vco.capacitors.tune_bypass_um, rows: vco.capacitors.tune_bypass_units / 2, columns: 1 },
            resistors: vco
                .resistors_by_instance()
                .into_iter()
                .map(|(instance, a, b, resistor)| {
                    let segments = if resistor.length_um > MAX_SEGMENT_UM { (resistor.length_um / MAX_SEGMENT_UM).ceil() as usize } else { 1 };
                    let segments = if segments > 1 && segments % 2 == 1 { segments + 1 } else { segments };
                    let cell = RppdBias { name: format!("{}_{}", vco.name, instance.to_lowercase()), width_um: resistor.width_um, length_um: resistor.length_um / segments as f64, segments };
                    (instance, a, b, cell)
                })
                .collect(),
        }
    }

    pub fn all(&self) -> Vec<&dyn Primitive> {
        let mut all: Vec<&dyn Primitive> = vec![&self.core, &self.buffer, &self.limiter, &self.bank, &self.base_emitter, &self.collector_shunt, &self.coupling, &self.tail];
        all.extend([&self.sources as &dyn Primitive, &self.ptat, &self.wide, &self.bypass, &self.tune_bypass]);
        all.extend(self.resistors.iter().map(|(_, _, _, cell)| cell as &dyn Primitive));
        all
    }

    pub fn validate(&self) -> Result<(), String> {
        let mut errors: Vec<String> = self.all().iter().filter_map(|cell| cell.validate().err()).collect();
        // A spine longer than C_S feeds its lowest rows along itself, a run that nothing in the lead table counts.
        if self.bank.spine_um() > self.bank.series_cap_um {
            errors.push(format!(
                "{}: {} rows a side make each gate spine {:.1} um long against C_S of {} um, so the rows beyond the plate would be fed along the spine; use fewer, longer rows",
                self.bank.name, self.bank.rows, self.bank.spine_um(), self.bank.series_cap_um
            ));
        }
        if errors.is_empty() {
            Ok(())
        } else {
            Err(errors.join("\n  "))
        }
    }

    pub fn devices(&self) -> Vec<Request> {
        self.all().iter().flat_map(|cell| cell.devices()).collect()
    }
}

// SIDES
// The P half is placed in its own coordinates, left of the axis; the N half is its mirror image.
#[derive(Debug, Clone, Copy)]
struct Side {
    mirrored: bool,
    lower: &'static str,
    upper: &'static str,
    pair: &'static str, // which device of a pair cell
}

const SIDES: [Side; 2] = [Side { mirrored: false, lower: "p", upper: "P", pair: "1" }, Side { mirrored: true, lower: "n", upper: "N", pair: "2" }];

impl Side {
    fn rect(&self, rect: Rect) -> Rect {
        if self.mirrored {
            Rect { x0: -rect.x1, x1: -rect.x0, ..rect }
        } else {
            rect
        }
    }

    fn drawing(&self, drawing: &Drawing) -> Drawing {
        if self.mirrored {
            drawing.transformed(Placement { at: (0, 0), orientation: Orientation::MirrorX })
        } else {
            drawing.clone()
        }
    }

    fn net(&self, base: &str) -> String {
        format!("{base}{}", self.lower)
    }

    fn port(&self, base: &str) -> String {
        format!("{base}{}", self.upper)
    }

    fn pin(&self, base: &str) -> String {
        format!("{base}{}", self.pair)
    }
}

fn um(value: f64) -> i64 {
    technology::dbu(value)
}

/// A box from its corners in um, P side.
fn rect(xa: f64, ya: f64, xb: f64, yb: f64) -> Rect {
    Rect::um(xa, ya, xb, yb)
}

fn overlap(a: &Rect, b: &Rect) -> Option<Rect> {
    let both = Rect { x0: a.x0.max(b.x0), y0: a.y0.max(b.y0), x1: a.x1.min(b.x1), y1: a.y1.min(b.y1) };
    (both.width() > 0 && both.height() > 0).then_some(both)
}

struct Block {
    drawing: Drawing,
    leads: Vec<Lead>,
    strips: Vec<(Rect, bool)>,
    others: Vec<(Lead, Origin)>, // line leads and the strips inside the pairs
    cells: Vec<(String, Rect)>,
    cell_metal: Drawing, // the placed cells' own geometry, apart from the block's
    pads: Vec<usize>, // indices into leads of pieces that the current crosses along their short side
}

impl Block {
    fn put(&mut self, cell: &Drawing, placement: Placement) -> Drawing {
        let placed = cell.transformed(placement);
        self.drawing.absorb(&placed);
        self.cell_metal.absorb(&placed);
        if let Some(bounds) = placed.bounding_box() {
            self.cells.push((placed.name.clone(), bounds));
        }
        placed
    }

    fn metal(&mut self, level: usize, area: Rect) {
        self.drawing.rect(METALS[level], area);
    }

    fn lead(&mut self, net: &str, level: usize, area: Rect, line: Option<&str>) {
        self.metal(level, area);
        self.leads.push(Lead { net: net.to_string(), metal: level, rect: area, line: line.map(str::to_string) });
    }

    fn stack(&mut self, area: Rect, from: usize, to: usize) -> Result<(), String> {
        assembly::stack(&mut self.drawing, area, from, to)
    }

    /// Cuts only, between `level` and the metal above, over `area`.
    fn cuts(&mut self, area: Rect, level: usize) -> Result<(), String> {
        let cuts = assembly::cut_array(&area, &CUTS[level]);
        if cuts.is_empty() {
            return Err(format!("no cut fits in {area:?} above {}", assembly::LEF_METALS[level]));
        }
        for cut in cuts {
            self.drawing.rect(CUTS[level].layer, cut);
        }
        Ok(())
    }

    fn label(&mut self, net: &str, level: usize, area: Rect) {
        self.drawing.label(TEXT_LAYERS[level], net, area.centre());
    }

    fn pin(&mut self, net: &str, area: Rect) {
        self.metal(TM2, area);
        self.drawing.rect(technology::TOPMETAL2_PIN, area);
        self.label(net, TM2, area);
        self.drawing.pins.push(Pin { net: net.to_string(), metal: assembly::LEF_METALS[TM2], rect: area });
    }
}

/// One half in the P frame: every box is given left of the axis and drawn mirrored for the N half.
struct Half<'a> {
    block: &'a mut Block,
    side: Side,
}

impl Half<'_> {
    fn net(&self, base: &str) -> String {
        self.side.net(base)
    }

    fn line_name(&self, prefix: &str) -> String {
        format!("X{prefix}{}", self.side.upper)
    }

    fn at(&self, area: Rect) -> Rect {
        self.side.rect(area)
    }

    fn metal(&mut self, level: usize, area: Rect) {
        let area = self.at(area);
        self.block.metal(level, area);
    }

    fn lead(&mut self, net: &str, level: usize, area: Rect, line: Option<&str>) {
        let area = self.at(area);
        self.block.lead(net, level, area, line);
    }

    fn stack(&mut self, area: Rect, from: usize, to: usize) -> Result<(), String> {
        let area = self.at(area);
        self.block.stack(area, from, to)
    }

    /// A stack on an RF net: every metal of it goes into the lead table as a pad.
    fn stack_lead(&mut self, net: &str, area: Rect, from: usize, to: usize) -> Result<(), String> {
        self.stack(area, from, to)?;
        for level in from.min(to)..=from.max(to) {
            self.block.pads.push(self.block.leads.len());
            self.block.leads.push(Lead { net: net.to_string(), metal: level, rect: self.at(area), line: None });
        }
        Ok(())
    }

    /// A pad on an RF net: metal that the current crosses along its short side.
    fn pad(&mut self, net: &str, level: usize, area: Rect) {
        self.block.pads.push(self.block.leads.len());
        self.lead(net, level, area, None);
    }

    /// Cuts where a P-frame box meets a box already in block coordinates.
    fn cuts_on(&mut self, area: Rect, target: Rect, level: usize) -> Result<(), String> {
        let meet = overlap(&self.at(area), &target).ok_or_else(|| format!("{area:?} misses {target:?}"))?;
        self.block.cuts(meet, level)
    }

    fn cuts(&mut self, area: Rect, level: usize) -> Result<(), String> {
        let area = self.at(area);
        self.block.cuts(area, level)
    }

    fn label(&mut self, net: &str, level: usize, area: Rect) {
        let area = self.at(area);
        self.block.label(net, level, area);
    }

    /// Places a cell in the P frame and returns it there.
    fn put(&mut self, cell: &Drawing, placement: Placement) -> Drawing {
        let placed = cell.transformed(placement);
        let drawn = self.side.drawing(&placed);
        self.block.drawing.absorb(&drawn);
        self.block.cell_metal.absorb(&drawn);
        if let Some(bounds) = drawn.bounding_box() {
            self.block.cells.push((format!("{}_{}", drawn.name, self.side.lower), bounds));
        }
        placed
    }

    fn line(&mut self, line: &Tfmsl, prefix: &str, nets: (&str, &str), steps: &[Orientation], at: (i64, i64)) -> Probe {
        let turned = turn(line, steps);
        let placed = turned.transformed(Placement { at, orientation: Orientation::R0 });
        let mut drawn = self.side.drawing(&placed);
        for label in drawn.labels.iter_mut().filter(|label| label.layer == technology::TEXT) {
            label.text = "inductor2".to_string();
        }
        self.block.drawing.absorb(&drawn);
        // A lead as long as it is wide runs away from the marker side it stands on.
        let marker = *drawn.on(technology::IND).next().expect("a line has its marker");
        for rect in drawn.on(technology::TOPMETAL2) {
            let beside = rect.x1 <= marker.x0 || rect.x0 >= marker.x1;
            let along_x = if rect.width() == rect.height() { beside } else { rect.width() > rect.height() };
            self.block.strips.push((*rect, along_x));
        }
        let probe = probe_of(&placed);
        let name = self.line_name(prefix);
        for (net, rect) in [(nets.0, probe.a), (nets.1, probe.b)] {
            let lead = Lead { net: net.to_string(), metal: TM2, rect: self.at(rect), line: Some(name.clone()) };
            self.block.others.push((lead, Origin::Line));
        }
        probe
    }
}

/// A pin of a bias cell: the net it carries, whether its stub goes up, and where along the pin the stub stands.
type BiasPin = (String, String, bool, Option<f64>);

/// The bias cells in a row, left to right, each with the nets of its pins.
/// The left edge of a 1 um column along a pin, nearest the preferred one, whose centre keeps 1.5 um from every
/// rising tap's centre.
fn free_column(taps: &[Tap], pin: Rect, preferred: i64) -> Option<i64> {
    let (low, high) = (pin.x0 + um(0.5), pin.x1 - um(1.5));
    let step = um(0.1);
    let free = |x0: i64| (low..=high).contains(&x0) && taps.iter().filter(|tap| tap.up).all(|tap| (tap.area.centre().0 - (x0 + um(0.5))).abs() >= um(1.5));
    let preferred = preferred.clamp(low, high.max(low));
    (0..).map(|index| index * step).take_while(|offset| preferred - offset >= low || preferred + offset <= high).flat_map(|offset| [preferred - offset, preferred + offset]).find(|x0| free(*x0))
}

fn bias_row(cells: &Cells, devices: &Path) -> Result<Vec<(Drawing, Vec<BiasPin>)>, String> {
    let pin = |name: &str, net: &str, up: bool, offset: Option<f64>| (name.to_string(), net.to_string(), up, offset);
    let pair = |c1: &str, b1: &str, e1: &str, c2: &str, b2: &str, e2: &str| {
        vec![
            pin("C1", c1, true, Some(1.0)),
            pin("C2", c2, true, Some(4.0)),
            pin("B1", b1, false, Some(0.6)),
            pin("B2", b2, false, Some(2.1)),
            pin("E1", e1, false, Some(3.6)),
            pin("E2", e2, false, Some(5.1)),
            pin("SUB", "GND", false, Some(0.6)),
        ]
    };
    let resistor = |name: &str| -> Result<(Drawing, Vec<BiasPin>), String> {
        let (_, a, b, cell) = cells.resistors.iter().find(|(instance, _, _, _)| *instance == name).ok_or_else(|| format!("no resistor {name}"))?;
        let up = cell.segments % 2 == 1;
        Ok((cell.draw(devices)?, vec![pin("A", a, false, None), pin("B", b, up, None), pin("SUB", "GND", false, Some(0.0))]))
    };
    let mut row = vec![
        resistor("RSU")?,
        (cells.ptat.draw(devices)?, pair("pb", "pb", "GND", "pg", "pg", "pd")),
        (cells.wide.draw(devices)?, pair("pd", "pb", "pe", "GND", "GND", "GND")),
        resistor("RP")?,
    ];
    let mut sources = vec![pin("G", "pg", false, Some(0.3)), pin("S", "VCC", false, Some(1.0)), pin("SUB", "GND", false, Some(1.0))];
    for (index, net) in ["pb", "pg", "eref", "bref", "vb2", "vb2"].iter().enumerate() {
        sources.push(pin(&format!("D{}", index + 1), net, true, Some(0.8)));
    }
    row.push((cells.sources.draw(devices)?, sources));
    row.push((cells.ptat.draw(devices)?, pair("bref", "bref", "nt", "VCC", "VCC", "m")));
    for name in ["RT", "RB2T", "RB2M", "RB2B", "RCMB", "RCMT", "RVVT", "RVVB", "RVVTU"] {
        row.push(resistor(name)?);
    }
    Ok(row)
}

/// A line's marker and lead boxes.
#[derive(Debug, Clone, Copy)]
struct Probe {
    marker: Rect,
    a: Rect,
    b: Rect,
}

fn turn(line: &Tfmsl, steps: &[Orientation]) -> Drawing {
    let (mut drawing, _, _) = line.draw_line();
    for step in steps {
        drawing = drawing.transformed(Placement { at: (0, 0), orientation: *step });
    }
    drawing
}

fn probe_of(drawing: &Drawing) -> Probe {
    let marker = *drawing.on(technology::IND).next().expect("a line has a marker");
    let pin = |net: &str| drawing.pins.iter().find(|pin| pin.net == net).expect("a line has both leads").rect;
    Probe { marker, a: pin("A"), b: pin("B") }
}

fn bounds_of(points: &[(i64, i64)]) -> Rect {
    let xs = points.iter().map(|point| point.0);
    let ys = points.iter().map(|point| point.1);
    Rect { x0: xs.clone().min().unwrap_or(0), y0: ys.clone().min().unwrap_or(0), x1: xs.max().unwrap_or(0), y1: ys.max().unwrap_or(0) }
}

fn pin_of(drawing: &Drawing, net: &str) -> Result<Rect, String> {
    drawing.pins.iter().find(|pin| pin.net == net).map(|pin| pin.rect).ok_or_else(|| format!("{}: no pin {net}", drawing.name))
}

/// The box between two boxes' facing edges along x, as tall as `span`.
fn between_x(left: &Rect, right: &Rect, span: &Rect) -> Rect {
    Rect { x0: left.x1.min(right.x0), x1: left.x1.max(right.x0), y0: span.y0, y1: span.y1 }
}

pub fn draw(vco: &Vco, floorplan: &Floorplan, devices: &Path) -> Result<Layout, String> {
    let cells = Cells::of(vco);
    cells.validate()?;
    let mut block = Block { drawing: Drawing::new(&vco.name), leads: Vec::new(), strips: Vec::new(), others: Vec::new(), cells: Vec::new(), cell_metal: Drawing::new(&format!("{}_cells", vco.name)), pads: Vec::new() };
    let spacing = um(floorplan.line_spacing_um);
    let strap = um(floorplan.strap_width_um);
    let lines = vco.lines();
    let line = |prefix: &str| lines.iter().find(|(_, name)| *name == prefix).map(|(line, _)| line.clone()).expect("described line");

    // CENTRE COLUMN
    // Limiter over the core, so that its base columns stay short; buffer over the limiter, its emitter reached by
    // the collector columns through the limiter. Each pair holds the P device on the left.
    let core_cell = cells.core.draw(devices)?;
    let buffer_cell = cells.buffer.draw(devices)?;
    let limiter_cell = cells.limiter.draw(devices)?;
    let core_box = core_cell.bounding_box().ok_or("empty core")?;
    let limiter_box = limiter_cell.bounding_box().ok_or("empty limiter")?;
    let core = block.put(&core_cell, Placement { at: (-core_box.width() / 2, 0), orientation: Orientation::R0 });
    let limiter = block.put(&limiter_cell, Placement { at: (-limiter_box.width() / 2, core_box.height() + um(PAIR_GAP_UM)), orientation: Orientation::R0 });
    let limiter_box = limiter.bounding_box().ok_or("empty limiter")?;
    let buffer = block.put(&buffer_cell, Placement { at: (-core_box.width() / 2, limiter_box.y1 + um(PAIR_GAP_UM)), orientation: Orientation::R0 });
    let buffer_box = buffer.bounding_box().ok_or("empty buffer")?;
    let mut strip_rows: Vec<(String, Rect, Rect)> = Vec::new();
    for (cell, strips) in [
        (&core, [("C1", "c1p"), ("C2", "c1n"), ("B1", "b1p"), ("B2", "b1n"), ("E1", "e1p"), ("E2", "e1n")]),
        (&buffer, [("E1", "c1p"), ("E2", "c1n"), ("C1", "c3p"), ("C2", "c3n"), ("", ""), ("", "")]),
        (&limiter, [("C1", "b1p"), ("B1", "b1p"), ("E2", "b1p"), ("C2", "b1n"), ("B2", "b1n"), ("E1", "b1n")]),
    ] {
        for (pin, net) in strips.iter().filter(|(pin, _)| !pin.is_empty()) {
            let rect = pin_of(cell, pin)?;
            let left = pin.ends_with('1');
            let active = if left { Rect { x1: 0, ..rect } } else { Rect { x0: 0, ..rect } };
            strip_rows.push((net.to_string(), rect, active));
        }
    }
    let bank_cell = cells.bank.draw(devices)?;
    let base_emitter_cell = cells.base_emitter.draw(devices)?;
    let shunt_cell = cells.collector_shunt.draw(devices)?;
    let coupling_cell = cells.coupling.draw(devices)?.transformed(Placement { at: (0, 0), orientation: Orientation::R270 });

    // Where the lines go, from the P half's probes; both halves use the same numbers.
    let base = line("LB");
    let emitter = line("LE");
    let base_turn = [Orientation::R90, Orientation::MirrorY];
    let base_probe = probe_of(&turn(&base, &base_turn));
    let base_at = (um(BASE_LEAD_END_UM) - base_probe.a.x1, um(BASE_LEAD_BOTTOM_UM) - base_probe.a.y0);
    let base_marker = base_probe.marker.moved(base_at.0, base_at.1);
    let tank_plate = pin_of(&bank_cell, "TANKP")?;
    let bank_at = (-pin_of(&bank_cell, "VTUNE")?.centre().0, um(-PLATE_INSET_UM) - tank_plate.y1);
    let bank_box = bank_cell.bounding_box().ok_or("empty bank")?.moved(bank_at.0, bank_at.1);
    let emitter_turn = [Orientation::R180];
    let emitter_probe = probe_of(&turn(&emitter, &emitter_turn));
    let emitter_end = bank_box.y0 - um(0.7) - um(2.0);
    let emitter_at = (um(EMITTER_LEAD_X_UM) - emitter_probe.a.x0, emitter_end - emitter_probe.a.y1);
    let emitter_marker = emitter_probe.marker.moved(emitter_at.0, emitter_at.1);
    // VCC runs across the block on TopMetal2 just over the L_B loops, under the collector lanes.
    let vcc_floor = base_marker.y1 + um(VCC_CLEARANCE_UM);
    let lanes_band = um(LANE_WIDTH_UM) * ROW.len() as i64 + um(LANE_SPACE_UM) * (ROW.len() as i64 - 1);
    let lowest_lead_end = vcc_floor + strap + um(2.0) + lanes_band + um(2.0);
    let row_bottom = (base_marker.y1 + spacing).max(buffer_box.y1 + um(4.0) + um(line("LC2").lead_um)).max(lowest_lead_end + um(line("LC2").lead_um));
    let row_lead_end = row_bottom - um(line("LC2").lead_um);
    let port_floor = row_bottom + um(line("LC2").outer_width_um.unwrap_or(0.0).max(line("LC3").outer_width_um.unwrap_or(0.0))) + spacing / 2;
    let plane_row = row_lead_end - um(2.0);
    let base_plane = Rect { x0: base_marker.x0 - spacing, y0: base_marker.y0 - spacing, x1: um(BASE_LEAD_END_UM) + um(2.0), y1: plane_row };

    // BANK
    // On the axis under the core pair, each half's plate under its emitter stack. The bank's own metal that carries
    // the tank current goes into the lead table: each gate side as its half's g1 net, the tune bars as VTUNE. Each
    // gate net is labelled on its first gate bar.
    let bank = block.put(&bank_cell, Placement { at: bank_at, orientation: Orientation::R0 });
    let mut labelled: Vec<&str> = Vec::new();
    for inner in &bank.inner_leads {
        let net = match inner.node.as_str() {
            "GP" => "g1p",
            "GN" => "g1n",
            "VTUNE" => "VTUNE",
            other => return Err(format!("the bank names an inner lead on {other}, which the block does not wire")),
        };
        let level = assembly::metal(inner.metal)?;
        let origin = match inner.flow {
            Flow::Collected => Origin::Cell,
            Flow::Across => Origin::Pad,
        };
        if net != "VTUNE" && !labelled.contains(&net) {
            block.label(net, level, inner.rect);
            labelled.push(net);
        }
        block.others.push((Lead { net: net.to_string(), metal: level, rect: inner.rect, line: None }, origin));
    }

    let mut row_extent = 0;
    let mut vb1f_strap = Rect { x0: 0, y0: 0, x1: 0, y1: 0 };
    let mut tail_joint = 0;
    let mut outputs: Vec<(String, String, Rect)> = Vec::new();
    let mut row_top = 0;
    let mut port_top = 0;
    let mut supply_pins = Vec::new();

    for side in SIDES {
        let mut half = Half { block: &mut block, side };
        let own = |placed: &Drawing, base: &str| pin_of(placed, &side.pin(base));
        let (b1, e1, c1, c3) = (half.net("b1"), half.net("e1"), half.net("c1"), half.net("c3"));

        // CORE TO BUFFER
        let core_c = own(&core, "C")?;
        let buffer_e = own(&buffer, "E")?;
        let c1_low = pin_of(&core, "C1")?.y0.min(pin_of(&core, "C2")?.y0);
        let c1_high = pin_of(&buffer, "E1")?.y1.max(pin_of(&buffer, "E2")?.y1);
        for x in COLUMNS_UM {
            let column = Rect { y0: c1_low, y1: c1_high, ..rect(x, 0.0, x + 2.0, 1.0) };
            half.lead(&c1, M4, column, None);
            half.label(&c1, M4, column);
            half.cuts_on(column, core_c, M3)?;
            half.cuts_on(column, buffer_e, M3)?;
        }

        // EMITTER
        // Columns down from the core emitter to a stack beside the bank's plate, clear of the plate's Metal5.
        let e1_stack = rect(-20.4, -2.3, -3.5, -0.2);
        let core_e = own(&core, "E")?;
        let core_e_p = side.rect(core_e);
        // Each piece goes into the lead table once: the columns above the stack (a column shorter than it is wide
        // is crossed), the stack, and the landing less what lies on the stack or on the plate itself. A plate that
        // ended short of the stack's inner end would leave the inner columns' current running along the landing,
        // so that part goes in along x.
        for x in COLUMNS_UM {
            let column = Rect { y0: e1_stack.y0, y1: core_e_p.y1, ..rect(x, 0.0, x + 2.0, 1.0) };
            half.metal(M4, column);
            let above = Rect { y0: e1_stack.y1, ..column };
            if above.height() < above.width() {
                half.pad(&e1, M4, above);
            } else {
                half.lead(&e1, M4, above, None);
            }
            half.cuts_on(column, core_e, M3)?;
        }
        half.stack_lead(&e1, e1_stack, M4, TM1)?;
        let e1_plate = rect(-20.4, -PLATE_INSET_UM - 2.0, -3.5, -0.2);
        half.metal(TM1, e1_plate);
        let plate_x1 = tank_plate.x1 + bank_at.0;
        let over_plate = Rect { x1: plate_x1.min(e1_plate.x1), y0: um(-PLATE_INSET_UM), y1: e1_stack.y0, ..e1_plate };
        half.pad(&e1, TM1, over_plate);
        if plate_x1 < e1_plate.x1 {
            half.lead(&e1, TM1, Rect { x0: plate_x1, y1: e1_stack.y0, ..e1_plate }, None);
        }
        half.label(&e1, TM1, e1_plate);

        // BASE
        let core_b = own(&core, "B")?;
        let core_b_p = side.rect(core_b);
        let centre = (core_b_p.y0 + core_b_p.y1) / 2;
        let b1_pad = Rect { y0: centre - um(1.8), y1: centre + um(1.8), ..rect(-20.4, 0.0, -16.8, 1.0) };
        half.cuts_on(b1_pad, core_b, M3)?;
        half.stack_lead(&b1, b1_pad, M4, TM1)?;
        let landing = Rect { y0: b1_pad.y0, ..rect(-29.4, 0.0, -16.8, 14.2) };
        half.pad(&b1, TM1, landing);
        half.label(&b1, TM1, landing);

        // LIMITER
        let targets = [own(&limiter, "C")?, own(&limiter, "B")?, pin_of(&limiter, if side.mirrored { "E1" } else { "E2" })?, core_b];
        let limiter_top = side.rect(targets[0]).y1;
        for (x0, x1) in LIMITER_COLUMNS_UM {
            let column = Rect { y0: core_b_p.y0, y1: limiter_top, ..rect(x0, 0.0, x1, 1.0) };
            half.lead(&b1, M5, column, None);
            for target in targets {
                let meet = overlap(&side.rect(column), &target).ok_or("limiter column misses a strip")?;
                half.block.cuts(meet, M3)?;
                half.block.pads.push(half.block.leads.len());
                half.block.lead(&b1, M4, meet, None);
                half.block.cuts(meet, M4)?;
            }
        }

        // BASE-EMITTER CAPACITOR
        let base_emitter = half.put(&base_emitter_cell, Placement { at: (um(BASE_EMITTER_X_UM), e1_stack.y0), orientation: Orientation::R0 });
        let minus = pin_of(&base_emitter, "MINUS")?;
        let plus = pin_of(&base_emitter, "PLUS")?;
        half.lead(&e1, M5, between_x(&minus, &e1_stack, &minus), None);
        half.pad(&b1, TM1, between_x(&plus, &landing, &plus));

        // BANK PLATE
        let plate = side.rect(pin_of(&bank, &side.port("TANK"))?);
        overlap(&e1_plate, &plate).ok_or("the emitter landing misses the bank's plate")?;

        // BASE LINE
        // Leads toward the axis, A above B; A lands on the base, B runs to the axis as vb1f.
        let probe = half.line(&base, "LB", (&b1, "vb1f"), &base_turn, base_at);
        let reach = Rect { x0: probe.a.x1 - um(4.0), x1: landing.x0, ..probe.a };
        let line_b = half.line_name("LB");
        half.lead(&b1, TM1, reach, Some(&line_b));
        half.cuts(overlap(&reach, &probe.a).ok_or("base line misses its reach")?, TM1)?;
        vb1f_strap = Rect { x0: probe.b.x1, x1: 0, ..probe.b };
        half.lead("vb1f", TM2, vb1f_strap, Some(&line_b));

        // EMITTER LINE
        // Under its plate, leads up, A on the right climbing to the plate's lower edge.
        let probe = half.line(&emitter, "LE", (&e1, "tail"), &emitter_turn, emitter_at);
        let line_e = half.line_name("LE");
        let climb = Rect { y0: probe.a.y1, y1: plate.y0 + um(2.5), ..probe.a };
        half.lead(&e1, TM2, climb, Some(&line_e));
        half.cuts(overlap(&climb, &plate).ok_or("emitter line misses the plate")?, TM1)?;
        let tail_strap = Rect { x0: probe.b.x0, x1: 0, y0: probe.b.y1 - strap, y1: probe.b.y1 };
        half.lead("tail", TM1, tail_strap, Some(&line_e));
        half.cuts(overlap(&tail_strap, &probe.b).ok_or("tail strap misses lead B")?, TM1)?;
        tail_joint = tail_strap.y1;

        // COLLECTOR TAP
        let buffer_c = own(&buffer, "C")?;
        let c_low = pin_of(&buffer, "C1")?.y0.min(pin_of(&buffer, "C2")?.y0);
        let c_high = pin_of(&buffer, "C1")?.y1.max(pin_of(&buffer, "C2")?.y1);
        let c3_pad = Rect { y0: c_low - um(0.9), y1: c_high + um(0.9), ..rect(-20.4, 0.0, -11.0, 1.0) };
        half.cuts_on(c3_pad, buffer_c, M3)?;
        half.stack_lead(&c3, c3_pad, M4, TM1)?;
        let c3_top = Rect { y0: c3_pad.y0, y1: c3_pad.y1, ..rect(-20.4, 0.0, -8.12, 1.0) };
        half.metal(TM1, c3_top);
        half.pad(&c3, TM1, Rect { x0: c3_pad.x1, ..c3_top });
        half.label(&c3, TM1, c3_top);

        // COLLECTOR SHUNT
        let shunt = half.put(&shunt_cell, Placement { at: (um(-31.5), buffer_box.y0 + um(1.0)), orientation: Orientation::R0 });
        let shunt_plus = pin_of(&shunt, "PLUS")?;
        half.pad(&c3, TM1, between_x(&shunt_plus, &c3_top, &shunt_plus));
        // Its bottom plate drops to Metal1 beside it and joins the buffer pair's ring.
        let shunt_minus = pin_of(&shunt, "MINUS")?;
        let foot = Rect { x0: shunt_minus.x0 - um(3.0), x1: shunt_minus.x0, ..shunt_minus };
        half.metal(M5, Rect { x1: shunt_minus.x1, ..foot });
        assembly::climb(&mut half.block.drawing, side.rect(foot), M1, M5)?;
        let ring_edge = side.rect(buffer_box).x0;
        let level = side.rect(buffer_box).y0 + um(RING_TIE_UM);
        half.metal(M1, Rect { y1: level + um(1.5), ..foot });
        half.metal(M1, Rect { x0: foot.x0, x1: ring_edge + um(0.5), y0: level, y1: level + um(1.5) });

        // OUTPUT ROW
        // Leads down toward the buffer; A on the inner side. Each A has a lane of its own from the collector tap.
        let mut x_right = -spacing / 2;
        let mut beside = 0; // what stands right of the next port line: a loop or the last output column
        for (index, prefix) in ROW.iter().enumerate() {
            let output = line(prefix);
            let turned = [Orientation::MirrorX];
            let shape = probe_of(&turn(&output, &turned));
            let at = (x_right - shape.marker.x1, row_bottom - shape.marker.y0);
            let far = match *prefix {
                "LC1" => "VCC".to_string(),
                "LC2" => half.net("o1"),
                _ => half.net("o2"),
            };
            let probe = half.line(&output, prefix, (&c3, &far), &turned, at);
            x_right = probe.marker.x0 - spacing;
            row_extent = row_extent.min(probe.marker.x0);
            row_top = row_top.max(probe.marker.y1);
            let name = half.line_name(prefix);

            let width = um(LANE_WIDTH_UM);
            let x0 = c3_top.x1 - width - (width + um(LANE_SPACE_UM)) * index as i64;
            let leg = row_lead_end - um(2.0) - width - (width + um(LANE_SPACE_UM)) * index as i64;
            let up = Rect { x0, x1: x0 + width, y0: c3_top.y1, y1: leg + width };
            let across = Rect { x0: probe.a.x0, x1: x0 + width, y0: leg, y1: leg + width };
            let rise = Rect { x0: probe.a.x0, x1: probe.a.x1, y0: leg, y1: probe.a.y0 + um(2.5) };
            for piece in [up, across, rise] {
                half.lead(&c3, TM1, piece, Some(&name));
            }
            half.cuts(overlap(&rise, &probe.a).ok_or("lane misses its line")?, TM1)?;

            if *prefix == "LC1" {
                beside = probe.marker.x0;
                // The supply end drops to the VCC strap, which joins the halves on the axis, where the two L_C1
                // currents meet, and reaches the pins at the block's sides.
                let drop = Rect { y0: vcc_floor, ..probe.b };
                half.lead("VCC", TM2, drop, Some(&name));
                half.lead("VCC", TM2, Rect { x0: probe.b.x1, x1: 0, y0: vcc_floor, y1: vcc_floor + strap }, Some(&name));
                supply_pins.push((side, Rect { y0: vcc_floor, y1: vcc_floor + strap, ..probe.b }));
                continue;
            }
            let branch = if *prefix == "LC2" { 1 } else { 2 };
            let (port, net, coupled) = (side.port(&format!("OUT{branch}")), half.net(&format!("o{branch}")), half.net(&format!("d{branch}")));
            let cap_box = coupling_cell.bounding_box().ok_or("empty coupling cap")?;
            let cap_at = (probe.b.x0 - um(3.0) - cap_box.x1, row_lead_end + um(2.0) - cap_box.y0);
            let cap = half.put(&coupling_cell, Placement { at: cap_at, orientation: Orientation::R0 });
            let cap_plus = pin_of(&cap, "PLUS")?;
            let cap_minus = pin_of(&cap, "MINUS")?;
            let bridge = Rect { x0: cap_plus.x0, x1: probe.b.x1, ..cap_plus };
            half.lead(&net, TM1, bridge, Some(&name));
            half.cuts(overlap(&bridge, &probe.b).ok_or("coupling cap misses lead B")?, TM1)?;
            half.label(&net, TM1, bridge);
            // Out of the capacitor on Metal5 first, so that the stack stays clear of its top plate.
            let foot = Rect { x0: cap_minus.x0 - um(FOOT_UM), x1: cap_minus.x0, y0: cap_minus.y0, y1: cap_minus.y0 + um(FOOT_UM) };
            half.lead(&coupled, M5, Rect { x0: foot.x0, ..cap_minus }, None);
            half.stack_lead(&coupled, foot, M5, TM2)?;

            // PORT LINE
            // Above the row, leads facing the column between the loops: A takes the run up from C_D, B goes on up
            // to the pin. Both runs are drawn at the line's width and carried by its lead=.
            let port_prefix = format!("LO{branch}");
            let port_line = line(&port_prefix);
            let port_name = half.line_name(&port_prefix);
            let width = um(port_line.width_um);
            let out_x = probe.marker.x0 - spacing / 2;
            let column = (out_x - width / 2, out_x + width / 2);
            let port_turn = [Orientation::R270, Orientation::MirrorY];
            let port_shape = probe_of(&turn(&port_line, &port_turn));
            let port_at = (column.0 - port_shape.a.x0, port_floor - port_shape.marker.y0);
            let port_probe = half.line(&port_line, &port_prefix, (&coupled, &port), &port_turn, port_at);
            if port_probe.marker.x1 + um(technology::TOPMETAL2_WIDE_SPACE_UM) > beside {
                return Err(format!("{port_prefix} of {} um side reaches within {} um of the loop or output column to its right (TM2.bR)", port_line.outer_width_um.unwrap_or(0.0), technology::TOPMETAL2_WIDE_SPACE_UM));
            }
            beside = column.0;
            port_top = port_top.max(port_probe.marker.y1);
            let run = Rect { x0: column.0, x1: foot.x1, y0: foot.y0, y1: foot.y0 + width };
            let rise = Rect { x0: column.0, x1: column.1, y0: run.y1, y1: port_probe.a.y0 };
            for (piece, along_x) in [(run, true), (rise, false)] {
                half.lead(&coupled, TM2, piece, Some(&port_name));
                half.block.strips.push((side.rect(piece), along_x));
            }
            half.label(&coupled, TM2, run);
            outputs.push((port.clone(), port_name, side.rect(Rect { x0: column.0, x1: column.1, y0: port_probe.b.y1, y1: port_probe.b.y1 + width })));
        }
    }

    // GROUND SPINE
    // Metal1 on the axis joins the rings of the three pairs and the bank's and the planes above and below. It stops
    // at the bank's ring, inside which the axis holds the varactors' bars.
    let centre_plane_top = emitter_end + um(2.0);
    let bank_tie = pin_of(&bank, "SUB")?;
    block.metal(M1, Rect { x0: -um(0.25), x1: um(0.25), y0: centre_plane_top - um(1.0), y1: bank_tie.y1 });
    block.metal(M1, Rect { x0: -um(0.25), x1: um(0.25), y0: bank_box.y1 - um(0.5), y1: plane_row + um(1.0) });

    // AXIS
    // Over the bank each bias net takes a metal that the bank leaves free on the axis; under it they fan out onto
    // Metal4.
    let fan_y = emitter_end - um(AXIS_FAN_UM);
    let buffer_b = [pin_of(&buffer, "B1")?, pin_of(&buffer, "B2")?];
    let vb2_pad = Rect { x0: -um(1.5), x1: um(1.5), y0: buffer_b[0].y0.min(buffer_b[1].y0) - um(0.3), y1: buffer_b[0].y1.max(buffer_b[1].y1) + um(0.3) };
    for strip in buffer_b {
        block.cuts(overlap(&vb2_pad, &strip).ok_or("vb2 pad misses the buffer base")?, M3)?;
    }
    block.metal(M4, vb2_pad);
    let spine = |layer: usize, top: i64| (layer, Rect { x0: -um(0.5), x1: um(0.5), y0: fan_y, y1: top });
    let vb1f_stack = Rect { x0: -um(1.0), x1: um(1.0), y0: vb1f_strap.y0 + um(2.0), y1: vb1f_strap.y1 - um(2.0) };
    block.stack(vb1f_stack, M5, TM2)?;
    let axis = [("vb2", spine(M4, vb2_pad.y0)), ("vb1f", spine(M5, vb1f_stack.y1)), ("vvar", spine(M3, pin_of(&bank, "VVAR")?.y1)), ("VTUNE", spine(1, pin_of(&bank, "VTUNE")?.y1))];
    // TAIL MIRROR
    // Turned over, so that its ground strip meets the plane above and its reference strip faces the bias row.
    let tail_cell = cells.tail.draw(devices)?.transformed(Placement { at: (0, 0), orientation: Orientation::R180 });
    let tail_box = tail_cell.bounding_box().ok_or("empty tail mirror")?;
    let emitter_floor = emitter_marker.y0 - spacing;
    let tail = block.put(&tail_cell, Placement { at: (-(tail_box.x0 + tail_box.x1) / 2, emitter_floor + um(0.5) - tail_box.y1), orientation: Orientation::R0 });
    let tail_out = pin_of(&tail, "OUT")?;
    let tail_ref = pin_of(&tail, "REF")?;
    let tail_drop = Rect { x0: -um(3.0), x1: um(3.0), y0: tail_out.y0, y1: tail_joint };
    block.metal(TM1, Rect { y0: tail_out.y1, ..tail_drop });
    assembly::climb(&mut block.drawing, Rect { y0: tail_out.y0, y1: tail_out.y1, ..tail_drop }, 1, TM1)?;
    block.label("tail", TM1, tail_drop);
    let tail_box = tail.bounding_box().ok_or("empty tail mirror")?;

    // BIAS ROW
    let mut taps: Vec<Tap> = Vec::new();

    let row = bias_row(&cells, devices)?;
    let upper_nets = 18;
    let upper_bottom = tail_box.y0 - um(1.0) - um(assembly::TRACK_PITCH_UM) * upper_nets;
    let bias_top = upper_bottom - um(1.0);
    let row_height = row.iter().map(|(cell, _)| cell.bounding_box().map(|b| b.height()).unwrap_or(0)).max().unwrap_or(0);
    let row_width: i64 = row.iter().map(|(cell, _)| cell.bounding_box().map(|b| b.width()).unwrap_or(0) + um(BIAS_GAP_UM)).sum();
    let row_bottom = bias_top - row_height;
    let mut x = -row_width / 2;
    for (cell, pins) in &row {
        let bounds = cell.bounding_box().ok_or("empty bias cell")?;
        let placed = block.put(cell, Placement { at: (x - bounds.x0, row_bottom - bounds.y0), orientation: Orientation::R0 });
        for (pin, net, up, offset) in pins {
            let area = pin_of(&placed, pin)?;
            let column = match offset {
                Some(offset) => Rect { x0: area.x0 + um(*offset), x1: area.x0 + um(*offset) + um(0.4), ..area },
                None => area,
            };
            // A tall pin takes its stub at the end that faces the channel.
            let column = match (column.height() > um(2.0), *up) {
                (false, _) => column,
                (true, true) => Rect { y0: column.y1 - um(0.6), ..column },
                (true, false) => Rect { y1: column.y0 + um(0.6), ..column },
            };
            let metal = assembly::metal(placed.pins.iter().find(|p| p.net == *pin).map(|p| p.metal).unwrap_or("Metal1"))?;
            taps.push(Tap { net: net.to_string(), metal, area: column, up: *up });
        }
        x += bounds.width() + um(BIAS_GAP_UM);
    }
    // The axis nets drop into the upper channel where no stub of the row rises.
    let rising: Vec<i64> = taps.iter().filter(|tap| tap.up).map(|tap| tap.area.centre().0).collect();
    // VTUNE's metal from the bank's tune strap to its pin carries the tune voltage and no tank current, since the
    // halves' currents meet across the bank's tune bars; it goes into the lead table carried by "bias".
    let mut bias_leads: Vec<(usize, Rect)> = Vec::new();
    let mut free = (4..=18).flat_map(|x| [um(x as f64), -um(x as f64)]).filter(|x| rising.iter().all(|other| (x - other).abs() >= um(1.5)));
    let mut chosen: Vec<i64> = Vec::new();
    for (net, (layer, run)) in axis {
        let x = free.by_ref().find(|x| chosen.iter().all(|other| (x - other).abs() >= um(2.0))).ok_or("no free column for the axis nets")?;
        chosen.push(x);
        let jog = Rect { x0: x.min(0) - um(0.5), x1: x.max(0) + um(0.5), y0: fan_y, y1: fan_y + um(1.0) };
        let turn = Rect { x0: x - um(0.5), x1: x + um(0.5), y0: fan_y, y1: fan_y + um(1.0) };
        let mut drawn = vec![(layer, run), (layer, jog)];
        for (level, area) in &drawn {
            block.metal(*level, *area);
        }
        if layer != M4 {
            drawn.extend(assembly::climb_pieces(&mut block.drawing, turn, layer, M4)?);
        }
        if net == "VTUNE" {
            bias_leads.extend(drawn);
        }
        taps.push(Tap { net: net.to_string(), metal: M4, area: Rect { x0: x - um(0.5), x1: x + um(0.5), y0: fan_y - um(1.0), y1: fan_y + um(1.0) }, up: true });
        block.label(net, layer, run);
    }
    let lower_nets = 16;
    let lower_top = row_bottom - um(1.0);
    let lower_floor = lower_top - um(assembly::TRACK_PITCH_UM) * lower_nets - um(1.0);

    // BYPASS
    // Each bias node's capacitor sits in a corner beside the emitter lines' plane, under the base line's; a tab off
    // its top plate takes a stub down to the upper channel, and its bottom plate is grounded to that plane.
    let bypass_cell = cells.bypass.draw(devices)?;
    let bypass_box = bypass_cell.bounding_box().ok_or("empty bypass")?;
    let emitter_plane_x0 = -emitter_marker.x0.abs().max(emitter_marker.x1.abs()) - spacing;
    let corner = [("bref", 0, false), ("tailc", 1, false), ("vb2", 0, true), ("vvar", 1, true)];
    for (node, index, mirrored) in corner {
        let side = SIDES[mirrored as usize];
        let at = (emitter_plane_x0 - um(2.0) - bypass_box.x1, base_plane.y0 - um(2.0) - bypass_box.y1 - (bypass_box.height() + um(2.0)) * index);
        let placed = bypass_cell.transformed(Placement { at, orientation: Orientation::R0 });
        let plus = pin_of(&placed, "PLUS")?;
        let minus = pin_of(&placed, "MINUS")?;
        let outline = placed.bounding_box().ok_or("empty bypass")?;
        let tab = Rect { x0: outline.x1 + um(0.8 + 4.0 * index as f64), x1: outline.x1 + um(3.8 + 4.0 * index as f64), ..plus };
        let drop = Rect { x0: outline.x1 - um(3.0), x1: outline.x1 + um(0.5), ..minus };
        let drawn = side.drawing(&placed);
        block.drawing.absorb(&drawn);
        block.cell_metal.absorb(&drawn);
        block.cells.push((format!("{}_{node}", bypass_cell.name), drawn.bounding_box().ok_or("empty bypass")?));
        block.metal(TM1, side.rect(Rect { x0: plus.x1 - um(1.0), ..tab }));
        taps.push(Tap { net: node.to_string(), metal: TM1, area: side.rect(tab), up: true });
        block.metal(M5, side.rect(drop));
        let foot = Rect { x0: outline.x1 - um(1.5), x1: outline.x1 + um(0.5), ..minus };
        assembly::climb(&mut block.drawing, side.rect(foot), M1, M5)?;
        block.metal(M1, side.rect(Rect { x0: foot.x0, x1: emitter_plane_x0 + um(1.0), ..minus }));
    }

    // TUNE BYPASS
    // Between the emitter lines, half the units either side of the tail drop and clear of it by TM1.b. A Metal5 bus
    // under the drop joins both top plates to VTUNE's spine, which goes on down the axis from the bank's tune strap.
    // Each bottom plate is grounded at its outer end, where no axis net's Metal4 column runs.
    let tune_cell = cells.tune_bypass.draw(devices)?;
    let tune_plate = tune_cell.on(technology::METAL5).copied().reduce(|a, b| a.union(&b)).ok_or("the tune bypass has no Metal5 plate")?;
    let tune_plus = pin_of(&tune_cell, "PLUS")?;
    let (bus_y0, bus_y1) = (fan_y - um(1.0) - um(TUNE_BUS_UM), fan_y - um(1.0));
    let plate_edge = tail_drop.x0 - um(assembly::MIN_SPACE_UM[TM1]) - um(0.1);
    let tune_placement = Placement { at: (plate_edge - tune_plus.x1, bus_y0 - um(0.5) - tune_plate.y1), orientation: Orientation::R0 };
    let tune_placed = tune_cell.transformed(tune_placement);
    let tune_box = tune_placed.bounding_box().ok_or("empty tune bypass")?;
    if tune_box.y0 < tail_box.y1 + um(TUNE_CLEARANCE_UM) {
        return Err(format!(
            "the tune bypass, {} units of {} um a side, reaches {:.2} um down into the {TUNE_CLEARANCE_UM} um over the tail mirror; give fewer units",
            cells.tune_bypass.rows,
            cells.tune_bypass.unit_um,
            (tail_box.y1 + um(TUNE_CLEARANCE_UM) - tune_box.y0) as f64 / technology::DBU_PER_UM
        ));
    }
    let plus = pin_of(&tune_placed, "PLUS")?;
    let minus = pin_of(&tune_placed, "MINUS")?;
    let tab = Rect { x0: plus.x1 - um(TUNE_TAB_UM), x1: plus.x1, y0: plus.y0, y1: bus_y1 };
    let bus = Rect { x0: tab.x0, y0: bus_y0, x1: -tab.x0, y1: bus_y1 };
    let foot = Rect { x0: minus.x0, x1: minus.x0 + um(1.5), ..minus };
    let column_space = um(assembly::MIN_SPACE_UM[M4]) + um(0.5);
    if let Some(column) = chosen.iter().find(|x| foot.x0 - column_space < -x.abs() && -x.abs() < foot.x1 + column_space) {
        return Err(format!("the tune bypass's ground foot meets the axis column at {:.1} um", *column as f64 / technology::DBU_PER_UM));
    }
    for side in SIDES {
        let drawn = side.drawing(&tune_placed);
        block.drawing.absorb(&drawn);
        block.cell_metal.absorb(&drawn);
        block.cells.push((format!("{}_{}", tune_cell.name, side.lower), drawn.bounding_box().ok_or("empty tune bypass")?));
        block.metal(TM1, side.rect(tab));
        block.cuts(side.rect(overlap(&bus, &tab).ok_or("the tune bypass's tab misses its bus")?), M5)?;
        assembly::climb(&mut block.drawing, side.rect(foot), M1, M5)?;
        bias_leads.push((TM1, side.rect(tab)));
    }
    block.metal(M5, bus);
    let tune_spine = Rect { x0: -um(0.5), x1: um(0.5), y0: bus.y0, y1: fan_y };
    block.metal(M2, tune_spine);
    let tune_stack = Rect { x0: -um(0.75), x1: um(0.75), ..bus };
    block.stack(tune_stack, M2, M5)?;
    bias_leads.extend([(M2, tune_spine), (M5, bus)]);
    bias_leads.extend((M2..=M5).map(|level| (level, tune_stack)));

    // SUPPLY AND TUNE
    // VCC comes down each side from the pin beside L_C1, then in under the lower channel to the row's end.
    let edge = row_extent - spacing;
    for (side, drop) in &supply_pins {
        let run = Rect { x0: edge + um(2.0), x1: drop.x1, y0: drop.y0, y1: drop.y0 + strap };
        let floor = lower_floor - um(5.0);
        let down = Rect { x0: edge + um(2.0), x1: edge + um(2.0) + strap, y0: floor, y1: run.y1 };
        let inward = Rect { x0: down.x0, x1: -row_width / 2 - um(4.0), y0: floor, y1: floor + um(3.0) };
        let tap = Rect { x0: inward.x1 - strap, ..inward };
        let (run, down, inward, tap) = (side.rect(run), side.rect(down), side.rect(inward), side.rect(tap));
        block.metal(TM2, run);
        block.metal(TM2, down);
        block.metal(TM2, inward);
        block.pin("VCC", Rect { x0: if side.mirrored { run.x1 - um(floorplan.pin_width_um) } else { run.x0 }, x1: if side.mirrored { run.x1 } else { run.x0 + um(floorplan.pin_width_um) }, ..run });
        taps.push(Tap { net: "VCC".to_string(), metal: TM2, area: tap, up: false });
    }
    let vtune_pin_x = 0;
    let ring_floor = lower_floor - um(RING_CLEARANCE_UM);
    let ring_width = um(floorplan.ring_width_um);
    let vtune_foot = Rect { x0: vtune_pin_x - um(1.5), x1: vtune_pin_x + um(1.5), y0: ring_floor, y1: ring_floor + um(3.0) };
    taps.push(Tap { net: "VTUNE".to_string(), metal: TM2, area: vtune_foot, up: false });
    let ground_foot = Rect { x0: um(20.0), x1: um(20.0) + um(floorplan.pin_width_um), y0: ring_floor - ring_width, y1: ring_floor };
    taps.push(Tap { net: "GND".to_string(), metal: M4, area: Rect { x1: ground_foot.x0 + um(1.0), ..ground_foot }, up: false });

    // The tail mirror's two taps go last, each at the free column nearest its usual place: the mirror's width
    // follows the tail copies, and the stubs of the row and the corners do not.
    let tail_taps = [("eref", M1, tail_ref, tail_ref.x0 + um(TAIL_TAP_INSET_UM)), ("tail", 1, tail_out, tail_out.x1 - um(TAIL_TAP_INSET_UM + 1.0))];
    // They keep the first tracks of the upper channel.
    for (index, (net, metal, pin, preferred)) in tail_taps.into_iter().enumerate() {
        let x0 = free_column(&taps, pin, preferred).ok_or_else(|| format!("no free column for the {net} tap along the tail mirror's pin {pin:?}"))?;
        taps.insert(index, Tap { net: net.to_string(), metal, area: Rect { x0, x1: x0 + um(1.0), ..pin }, up: true });
    }
    let links_x = taps.iter().map(|tap| tap.area.x1).max().unwrap_or(0) + um(2.0);
    let channels = Channels { lower_top, upper_bottom, links_x };
    let routed = channels.route(&mut block.drawing, &taps)?;
    bias_leads.extend(routed.iter().filter(|net| net.net == "VTUNE").flat_map(|net| net.pieces.iter().copied()));
    for net in &routed {
        if let Some(track) = net.lower.or(net.upper) {
            block.label(&net.net, M5, track);
        }
    }

    // RING AND PINS
    // The port lines' B leads climb to the top edge; the ring closes around everything drawn.
    let top_edge = row_top.max(port_top) + spacing;
    for (port, line_name, run) in &outputs {
        let climb = Rect { y1: top_edge + um(floorplan.ring_width_um), ..*run };
        block.lead(port, TM2, climb, Some(line_name));
        block.strips.push((climb, false));
    }
    let bounds = block.drawing.bounding_box().ok_or("empty block")?;
    let inner = Rect { y0: ring_floor, y1: top_edge, x0: bounds.x0.min(edge), x1: bounds.x1.max(-edge) };
    let ring = GuardRing { inner, width_um: floorplan.ring_width_um };
    ring.validate()?;
    ring.draw(&mut block.drawing);
    let outer = ring.outer();
    let pin = um(floorplan.pin_width_um);
    for (port, _, run) in &outputs {
        block.pin(port, Rect { y0: outer.y1 - pin, y1: outer.y1, ..*run });
    }
    let vtune_pin = Rect { y0: outer.y0, ..vtune_foot };
    block.pin("VTUNE", vtune_pin);
    bias_leads.push((TM2, vtune_pin));
    for (level, area) in bias_leads {
        block.leads.push(Lead { net: "VTUNE".to_string(), metal: level, rect: area, line: Some(BIAS.to_string()) });
    }
    assembly::climb(&mut block.drawing, ground_foot, M1, TM2)?;
    block.pin("GND", ground_foot);

    // PLANES
    let planes = [
        Rect { x0: row_extent - spacing, y0: plane_row, x1: -row_extent + spacing, y1: top_edge },
        base_plane,
        SIDES[1].rect(base_plane),
        Rect { x0: -emitter_marker.x0.abs().max(emitter_marker.x1.abs()) - spacing, y0: emitter_marker.y0 - spacing, x1: emitter_marker.x0.abs().max(emitter_marker.x1.abs()) + spacing, y1: base_plane.y0 },
        Rect { x0: base_plane.x1, y0: base_plane.y0, x1: -base_plane.x1, y1: emitter_end + um(2.0) },
    ];
    for plane in &planes {
        block.metal(M1, *plane);
        draw_slits(&mut block.drawing, plane, &block.strips);
    }
    // No slit under a capacitor (Slt.e1).
    let capacitors: Vec<Rect> = block.drawing.polygons.iter().filter(|(layer, _)| *layer == technology::MIM).map(|(_, points)| bounds_of(points).grown(um(1.0))).collect();
    block.drawing.shapes.retain(|(layer, shape)| *layer != technology::METAL1_SLIT || !capacitors.iter().any(|cap| overlap(cap, shape).is_some()));
    // That takes the plane's slits between the tune bypass halves too, so a column of slits runs up the axis there
    // (Slt.c), each kept a grid space from the slits that stay.
    let (slit_half_width, slit_half_length) = (um(technology::SLIT_WIDTH_UM) / 2, um(technology::SLIT_LENGTH_UM) / 2);
    let kept: Vec<Rect> = block.drawing.on(technology::METAL1_SLIT).map(|slit| slit.grown(um(technology::SLIT_PITCH_UM - technology::SLIT_LENGTH_UM))).collect();
    let mut centre = tune_box.y0 + slit_half_length;
    while centre + slit_half_length <= tune_box.y1 {
        let slit = Rect { x0: -slit_half_width, y0: centre - slit_half_length, x1: slit_half_width, y1: centre + slit_half_length };
        if !kept.iter().any(|other| overlap(other, &slit).is_some()) {
            block.drawing.rect(technology::METAL1_SLIT, slit);
        }
        centre += um(technology::SLIT_PITCH_UM);
    }
    let line_metal: Vec<Rect> = block.strips.iter().map(|(rect, _)| *rect).collect();
    // STRIPS IN THE PAIRS
    // A pair's strip collects its device's current along it; the block taps it at several points, so what is
    // left uncounted is the longest stretch that one tap feeds: a stretch at an end, or half of one between taps.
    for (net, strip, active) in strip_rows {
        let landed: Vec<i64> = block.leads.iter().filter(|lead| lead.net == net && lead.metal == M4 && overlap(&lead.rect, &strip).is_some()).map(|lead| lead.rect.centre().0).collect();
        let mut taps: Vec<i64> = landed.iter().copied().filter(|x| (active.x0..=active.x1).contains(x)).collect();
        if taps.is_empty() {
            // Tapped beyond its device only: the whole way from the device's far end to the nearest tap.
            let nearest = landed.iter().copied().min_by_key(|x| (active.x0 - x).max(x - active.x1).max(0)).ok_or_else(|| format!("no tap of the block lands on {net}'s strip {strip:?}"))?;
            let rect = Rect { x0: active.x0.min(nearest), x1: active.x1.max(nearest), ..active };
            block.others.push((Lead { net, metal: M3, rect, line: None }, Origin::Cell));
            continue;
        }
        taps.sort();
        let mut stretch = (taps[0] - active.x0, active.x0, taps[0]);
        for pair in taps.windows(2) {
            let half = (pair[1] - pair[0]) / 2;
            if half > stretch.0 {
                stretch = (half, pair[0], pair[0] + half);
            }
        }
        let last = *taps.last().expect("taps");
        if active.x1 - last > stretch.0 {
            stretch = (active.x1 - last, last, active.x1);
        }
        let rect = Rect { x0: stretch.1, x1: stretch.2.max(stretch.1 + 1), ..active };
        block.others.push((Lead { net, metal: M3, rect, line: None }, Origin::Cell));
    }

    // ABSTRACT
    // Every metal below the top one is obstructed over the whole block; on TopMetal2 each shape but the pins is.
    let outline = block.drawing.bounding_box().ok_or("empty block")?;
    for metal in &assembly::LEF_METALS[..TM2] {
        block.drawing.obstructions.push((metal, outline));
    }
    let pins: Vec<Rect> = block.drawing.pins.iter().map(|pin| pin.rect).collect();
    let top_metal: Vec<Rect> = block.drawing.on(METALS[TM2]).filter(|rect| !pins.contains(rect)).copied().collect();
    for rect in top_metal {
        block.drawing.obstructions.push((assembly::LEF_METALS[TM2], rect));
    }

    // The block starts at the origin, its axis at half its width.
    let (dx, dy) = (-outline.x0, -outline.y0);
    block.drawing.to_origin();
    let pads = block.pads.clone();
    let mut leads: Vec<(Lead, Origin)> = block.leads.into_iter().enumerate().map(|(index, lead)| (lead, if pads.contains(&index) { Origin::Pad } else { Origin::Block })).collect();
    leads.extend(block.others);
    for (lead, _) in leads.iter_mut() {
        lead.rect = lead.rect.moved(dx, dy);
    }
    let line_metal = line_metal.iter().map(|rect| rect.moved(dx, dy)).collect();
    let mut cells: Vec<(String, Rect)> = Vec::new();
    for (name, bounds) in block.cells {
        let repeats = cells.iter().filter(|(other, _)| other == &name || other.starts_with(&format!("{name}_"))).count();
        let name = if repeats == 0 { name } else { format!("{name}_{repeats}") };
        cells.push((name, bounds.moved(dx, dy)));
    }
    let cell_metal = block.cell_metal.transformed(Placement { at: (dx, dy), orientation: Orientation::R0 });
    Ok(Layout { drawing: block.drawing, leads, line_metal, cells, cell_metal })
}


#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn sides_mirror_about_the_axis() {
        let area = Rect::um(-20.0, 1.0, -10.0, 2.0);
        assert_eq!(SIDES[1].rect(area), Rect::um(10.0, 1.0, 20.0, 2.0));
        assert_eq!(SIDES[0].rect(area), area);
        assert_eq!((SIDES[0].net("b1"), SIDES[1].port("OUT1"), SIDES[1].pin("C")), ("b1p".to_string(), "OUT1N".to_string(), "C2".to_string()));
    }

    #[test]
    fn tail_taps_take_the_nearest_free_column() {
        let pin = Rect::um(0.0, 0.0, 20.0, 1.0);
        let tap = |x: f64, up: bool| Tap { net: "x".to_string(), metal: M1, area: Rect::um(x - 0.5, 2.0, x + 0.5, 3.0), up };
        // Free: the preferred place itself.
        assert_eq!(free_column(&[], pin, um(5.0)), Some(um(5.0)));
        // A rising tap 1.5 um from the column's centre leaves it free; 1.45 um takes it.
        assert_eq!(free_column(&[tap(7.0, true)], pin, um(5.0)), Some(um(5.0)));
        assert_eq!(free_column(&[tap(6.95, true)], pin, um(5.0)), Some(um(4.9)));
        // A tap right of the preferred place moves the column left, one left of it moves it right.
        assert_eq!(free_column(&[tap(5.5, true)], pin, um(5.0)), Some(um(3.5)));
        assert_eq!(free_column(&[tap(4.5, true)], pin, um(5.0)), Some(um(5.5)));
        // Blocked on both sides near by: the nearest column past both.
        assert_eq!(free_column(&[tap(5.5, true), tap(3.0, true)], pin, um(5.0)), Some(um(6.5)));
        // A falling tap does not share the channel.
        assert_eq!(free_column(&[tap(5.5, false)], pin, um(5.0)), Some(um(5.0)));
        // Past the pin's ends the preferred place is pulled in; a pin with no free column gives none.
        assert_eq!(free_column(&[], pin, um(30.0)), Some(um(18.5)));
        let short = Rect::um(0.0, 0.0, 2.0, 1.0);
        assert_eq!(free_column(&[tap(1.0, true)], short, um(0.5)), None);
    }

    // 100 um of 5 um strip, 2 um thick, by Grover's bar: 2e-7 * 100e-6 * (ln(200 / 7) + 0.5 + 0.2235 * 7 / 100) = 77.36 pH
    #[test]
    fn bar_inductance_matches_hand_calculation() {
        let value = bar_inductance_ph(100.0, 5.0, 2.0);
        assert!((value - 77.36).abs() < 0.005 * 77.36, "{value}");
        assert!(bar_inductance_ph(100.0, 10.0, 2.0) < value);
        // A pad wider than it is long still has inductance, and less than a square of its width.
        let pad = bar_inductance_ph(6.0, 5.0, 2.0);
        assert!(pad > 0.0 && pad < bar_inductance_ph(7.0, 5.0, 2.0), "{pad}");
        assert!(bar_inductance_ph(0.0, 5.0, 2.0).is_nan());
        assert!(bar_inductance_ph(f64::NAN, 5.0, 2.0).is_nan());
    }

    fn small_layout() -> Layout {
        let mut drawing = Drawing::new("block");
        let line = Rect::um(0.0, 0.0, 20.0, 5.0);
        drawing.rect(technology::TOPMETAL2, line);
        drawing.rect(technology::IND, line);
        drawing.rect(technology::TOPMETAL1, Rect::um(0.0, 10.0, 30.0, 13.0));
        drawing.label(technology::IND_TEXT, "LA", (1000, 1000));
        let strap = Lead { net: "b1p".to_string(), metal: TM1, rect: Rect::um(0.0, 10.0, 30.0, 13.0), line: Some("XLBP".to_string()) };
        let pad = Lead { net: "e1p".to_string(), metal: TM1, rect: Rect::um(0.0, 20.0, 20.0, 24.0), line: None };
        Layout { drawing, leads: vec![(strap, Origin::Block), (pad, Origin::Pad)], line_metal: vec![line], cells: vec![("vco_core".to_string(), Rect::um(-1.0, -1.0, 1.0, 1.0))], cell_metal: Drawing::new("block_cells") }
    }

    #[test]
    fn lead_table_gives_a_pad_its_short_side_as_length() {
        let table = small_layout().lead_table("test");
        let rows: Vec<&str> = table.lines().collect();
        assert!(rows[0].starts_with("# Generated by `spirelay build` from test"));
        assert_eq!(rows[1], "net,metal,x0_um,y0_um,x1_um,y1_um,width_um,length_um,origin,carried_by,inductance_ph");
        assert!(rows[2].starts_with("b1p,TopMetal1,0.000,10.000,30.000,13.000,3.000,30.000,block,XLBP,"), "{}", rows[2]);
        assert!(rows[3].starts_with("e1p,TopMetal1,0.000,20.000,20.000,24.000,20.000,4.000,pad,-,0.43"), "{}", rows[3]);
        assert_eq!(rows.len(), 4);
    }

    #[test]
    fn block_without_lines_keeps_the_wiring_only() {
        let layout = small_layout();
        let wiring = layout.without_lines("block_wiring");
        assert_eq!(wiring.name, "block_wiring");
        assert_eq!(wiring.on(technology::TOPMETAL2).count(), 0);
        assert_eq!(wiring.on(technology::IND).count(), 0);
        assert_eq!(wiring.on(technology::TOPMETAL1).count(), 1);
        assert!(wiring.labels.is_empty());
        assert!(layout.cell_table("test").contains("vco_core,-1.000,-1.000,1.000,1.000"));
    }

    #[test]
    fn a_bank_taller_than_its_plate_is_refused() {
        let vco = Vco::parse(include_str!("../../../designs/vco38.toml"), "vco38").unwrap();
        let mut cells = Cells::of(&vco);
        assert!(cells.bank.spine_um() <= cells.bank.series_cap_um, "{}", cells.bank.spine_um());
        cells.bank.rows = 16;
        let error = cells.validate().unwrap_err();
        assert!(error.contains("16 rows a side make each gate spine") && error.contains("against C_S of 42.4 um"), "{error}");
    }

    #[test]
    fn cells_follow_the_description() {
        let vco = Vco::parse(include_str!("../../../designs/vco38.toml"), "vco38").unwrap();
        let cells = Cells::of(&vco);
        cells.validate().unwrap();
        assert_eq!(cells.tail.ratio as usize, vco.bias.tail_copies);
        assert_eq!(cells.bank.fingers as usize, vco.varactor.fingers);
        assert_eq!(cells.resistors.len(), 11);
        let startup = cells.resistors.iter().find(|(name, _, _, _)| *name == "RSU").unwrap();
        assert!(startup.3.segments % 2 == 0 && (startup.3.length_um * startup.3.segments as f64 - vco.bias.startup.length_um).abs() < 1e-9);
        assert!(cells.devices().iter().any(|request| request.line().contains("pmosHV")));
    }
}
