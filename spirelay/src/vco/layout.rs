//! The VCO's top cell, drawn from its description through the primitives' own writers.

use crate::primitives::guard_ring::GuardRing;
use crate::primitives::hbt_pair::{Arrangement, HbtPair};
use crate::primitives::mim_bypass::MimBypass;
use crate::primitives::pcell::Request;
use crate::primitives::tail_mirror::TailMirror;
use crate::primitives::tfmsl::{draw_slits, Tfmsl};
use crate::primitives::varactor_array::VaractorArray;
use crate::primitives::Primitive;
use crate::technology::{self, Layer};
use crate::vco::Vco;
use crate::views::assembly::{self, CUTS, M1, M3, M4, M5, METALS, TEXT_LAYERS, TM1, TM2};
use crate::views::gds::{Drawing, Orientation, Pin, Placement, Rect};
use serde::Deserialize;
use std::path::Path;

const VARACTOR_ROWS: u32 = 16;
const PAIR_DUMMIES: i64 = 1;
const C1_GAP_UM: f64 = 8.0;
const LIMITER_GAP_UM: f64 = 6.0;
const COLUMNS_UM: [f64; 4] = [-19.0, -14.5, -10.0, -5.5];
const LIMITER_COLUMNS_UM: [f64; 2] = [-9.0, -5.5];
const PLATE_INSET_UM: f64 = 4.0;         // the bank plate's top right corner, below and beside the core
const BASE_LEAD_END_UM: f64 = -51.0;
const BASE_LEAD_BOTTOM_UM: f64 = -2.0;   // clears the plate's TopMetal1 under the base reach
const EMITTER_LEAD_X_UM: f64 = -47.5;
const LANE_WIDTH_UM: f64 = 3.0;
const LANE_SPACE_UM: f64 = 1.64;          // TM1.b
const FOOT_UM: f64 = 3.0;
const ROW: [&str; 3] = ["LC2", "LC3", "LC1"];

/// The layout section of a description: the spacings that place the cells and lines.
#[derive(Debug, Clone, Copy, PartialEq, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Floorplan {
    pub line_spacing_um: f64,  // plane around a loop, and between loops
    pub device_gap_um: f64,    // between cells of the device column
    pub strap_width_um: f64,   // RF straps on TopMetal1
    pub ring_width_um: f64,    // the block's ptap ring
    pub pin_width_um: f64,     // pins on TopMetal2
    pub output_pitch_um: f64,  // between the output pins on the top edge
}

/// One piece of RF wiring outside an IND marker, as drawn.
#[derive(Debug, Clone, PartialEq)]
pub struct Lead {
    pub net: String,
    pub metal: usize,
    pub rect: Rect,
    pub line: Option<String>, // the line instance whose lead= carries it, if any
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

/// The drawn block with its RF leads.
#[derive(Debug, Clone)]
pub struct Layout {
    pub drawing: Drawing,
    pub leads: Vec<Lead>,
}

/// The primitive cells that the VCO is built from, sized by its description.
pub struct Cells {
    pub core: HbtPair,
    pub buffer: HbtPair,
    pub limiter: HbtPair,
    pub bank: VaractorArray,
    pub base_emitter: MimBypass,
    pub collector_shunt: MimBypass,
    pub coupling: MimBypass,
    pub tail: TailMirror,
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
            bank: VaractorArray {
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
        }
    }

    pub fn all(&self) -> Vec<&dyn Primitive> {
        vec![&self.core, &self.buffer, &self.limiter, &self.bank, &self.base_emitter, &self.collector_shunt, &self.coupling, &self.tail]
    }

    pub fn validate(&self) -> Result<(), String> {
        let errors: Vec<String> = self.all().iter().filter_map(|cell| cell.validate().err()).collect();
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
}

impl Block {
    fn put(&mut self, cell: &Drawing, placement: Placement) -> Drawing {
        let placed = cell.transformed(placement);
        self.drawing.absorb(&placed);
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
        self.block.drawing.absorb(&self.side.drawing(&placed));
        placed
    }

    fn line(&mut self, line: &Tfmsl, prefix: &str, steps: &[Orientation], at: (i64, i64)) -> Probe {
        let turned = turn(line, steps);
        let placed = turned.transformed(Placement { at, orientation: Orientation::R0 });
        let mut drawn = self.side.drawing(&placed);
        for label in drawn.labels.iter_mut().filter(|label| label.layer == technology::TEXT) {
            label.text = "inductor2".to_string();
        }
        self.block.drawing.absorb(&drawn);
        for rect in drawn.on(technology::TOPMETAL2) {
            self.block.strips.push((*rect, rect.width() > rect.height()));
        }
        let _ = prefix;
        probe_of(&placed)
    }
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
    let mut block = Block { drawing: Drawing::new(&vco.name), leads: Vec::new(), strips: Vec::new() };
    let spacing = um(floorplan.line_spacing_um);
    let strap = um(floorplan.strap_width_um);
    let lines = vco.lines();
    let line = |prefix: &str| lines.iter().find(|(_, name)| *name == prefix).map(|(line, _)| line.clone()).expect("described line");

    // CENTRE COLUMN
    // Buffer over core, limiter over buffer; each pair holds the P device on the left.
    let core_cell = cells.core.draw(devices)?;
    let buffer_cell = cells.buffer.draw(devices)?;
    let limiter_cell = cells.limiter.draw(devices)?;
    let core_box = core_cell.bounding_box().ok_or("empty core")?;
    let limiter_box = limiter_cell.bounding_box().ok_or("empty limiter")?;
    let core = block.put(&core_cell, Placement { at: (-core_box.width() / 2, 0), orientation: Orientation::R0 });
    let buffer = block.put(&buffer_cell, Placement { at: (-core_box.width() / 2, core_box.height() + um(C1_GAP_UM)), orientation: Orientation::R0 });
    let buffer_box = buffer.bounding_box().ok_or("empty buffer")?;
    let limiter = block.put(&limiter_cell, Placement { at: (-limiter_box.width() / 2, buffer_box.y1 + um(LIMITER_GAP_UM)), orientation: Orientation::R0 });
    let limiter_box = limiter.bounding_box().ok_or("empty limiter")?;
    let bank_cell = cells.bank.draw(devices)?.transformed(Placement { at: (0, 0), orientation: Orientation::R270 });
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
    let tank_plate = pin_of(&bank_cell, "TANK")?;
    let bank_at = (um(-PLATE_INSET_UM) - tank_plate.x1, um(-PLATE_INSET_UM) - tank_plate.y1);
    let bank_box = bank_cell.bounding_box().ok_or("empty bank")?.moved(bank_at.0, bank_at.1);
    let emitter_turn = [Orientation::R180];
    let emitter_probe = probe_of(&turn(&emitter, &emitter_turn));
    let emitter_end = bank_box.y0 - um(0.7) - um(2.0);
    let emitter_at = (um(EMITTER_LEAD_X_UM) - emitter_probe.a.x0, emitter_end - emitter_probe.a.y1);
    let emitter_marker = emitter_probe.marker.moved(emitter_at.0, emitter_at.1);
    let row_bottom = (base_marker.y1 + spacing).max(limiter_box.y1 + um(4.0) + um(line("LC2").lead_um));
    let row_lead_end = row_bottom - um(line("LC2").lead_um);
    let plane_row = row_lead_end - um(2.0);
    let base_plane = Rect { x0: base_marker.x0 - spacing, y0: base_marker.y0 - spacing, x1: um(BASE_LEAD_END_UM) + um(2.0), y1: plane_row };

    let mut row_extent = 0;
    let mut row_top = 0;
    let mut supply_pins = Vec::new();
    let mut vtune_pins = Vec::new();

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
            half.cuts_on(column, core_c, M3)?;
            half.cuts_on(column, buffer_e, M3)?;
        }

        // EMITTER
        // Columns down from the core emitter to a stack beside the bank's plate, clear of the plate's Metal5.
        let e1_stack = rect(-20.4, -2.3, -3.5, -0.2);
        let core_e = own(&core, "E")?;
        let core_e_p = side.rect(core_e);
        for x in COLUMNS_UM {
            let column = Rect { y0: e1_stack.y0, y1: core_e_p.y1, ..rect(x, 0.0, x + 2.0, 1.0) };
            half.lead(&e1, M4, column, None);
            half.cuts_on(column, core_e, M3)?;
        }
        half.stack(e1_stack, M4, TM1)?;
        let e1_plate = rect(-20.4, -PLATE_INSET_UM - 2.0, -3.5, -0.2);
        half.lead(&e1, TM1, e1_plate, None);
        half.label(&e1, TM1, e1_plate);

        // BASE
        let core_b = own(&core, "B")?;
        let core_b_p = side.rect(core_b);
        let centre = (core_b_p.y0 + core_b_p.y1) / 2;
        let b1_pad = Rect { y0: centre - um(1.8), y1: centre + um(1.8), ..rect(-20.4, 0.0, -16.8, 1.0) };
        half.cuts_on(b1_pad, core_b, M3)?;
        half.metal(M4, b1_pad);
        half.stack(b1_pad, M4, TM1)?;
        let landing = Rect { y0: b1_pad.y0, ..rect(-29.4, 0.0, -16.8, 14.2) };
        half.lead(&b1, TM1, landing, None);
        half.label(&b1, TM1, landing);

        // LIMITER
        let targets = [own(&limiter, "C")?, own(&limiter, "B")?, pin_of(&limiter, if side.mirrored { "E1" } else { "E2" })?, core_b];
        let limiter_top = side.rect(targets[0]).y1;
        for x in LIMITER_COLUMNS_UM {
            let column = Rect { y0: core_b_p.y0, y1: limiter_top, ..rect(x, 0.0, x + 2.0, 1.0) };
            half.lead(&b1, M5, column, None);
            for target in targets {
                let meet = overlap(&side.rect(column), &target).ok_or("limiter column misses a strip")?;
                half.block.cuts(meet, M3)?;
                half.block.metal(M4, meet);
                half.block.cuts(meet, M4)?;
            }
        }

        // BASE-EMITTER CAPACITOR
        let base_emitter = half.put(&base_emitter_cell, Placement { at: (um(-45.0), e1_stack.y0), orientation: Orientation::R0 });
        let minus = pin_of(&base_emitter, "MINUS")?;
        let plus = pin_of(&base_emitter, "PLUS")?;
        half.lead(&e1, M5, between_x(&minus, &e1_stack, &minus), None);
        half.lead(&b1, TM1, between_x(&plus, &landing, &plus), None);

        // BANK
        // Turned so that the varactors sit under the plate, whose top right corner meets the emitter stack.
        let bank = half.put(&bank_cell, Placement { at: bank_at, orientation: Orientation::R0 });
        let plate = pin_of(&bank, "TANK")?;
        vtune_pins.push(side.rect(pin_of(&bank, "VTUNE")?));

        // BASE LINE
        // Leads toward the axis, A above B; A lands on the base, B runs to the axis as vb1f.
        let probe = half.line(&base, "LB", &base_turn, base_at);
        let reach = Rect { x0: probe.a.x1 - um(4.0), x1: landing.x0, ..probe.a };
        let line_b = half.line_name("LB");
        half.lead(&b1, TM1, reach, Some(&line_b));
        half.cuts(overlap(&reach, &probe.a).ok_or("base line misses its reach")?, TM1)?;
        half.lead("vb1f", TM2, Rect { x0: probe.b.x1, x1: 0, ..probe.b }, Some(&line_b));

        // EMITTER LINE
        // Under the bank, leads up, A on the right climbing over the varactors to the plate's lower edge.
        let probe = half.line(&emitter, "LE", &emitter_turn, emitter_at);
        let line_e = half.line_name("LE");
        let climb = Rect { y0: probe.a.y1, y1: plate.y0 + um(2.5), ..probe.a };
        half.lead(&e1, TM2, climb, Some(&line_e));
        half.cuts(overlap(&climb, &plate).ok_or("emitter line misses the plate")?, TM1)?;
        let tail_strap = Rect { x0: probe.b.x0, x1: 0, y0: probe.b.y1 - strap, y1: probe.b.y1 };
        half.lead("tail", TM1, tail_strap, Some(&line_e));
        half.cuts(overlap(&tail_strap, &probe.b).ok_or("tail strap misses lead B")?, TM1)?;

        // COLLECTOR TAP
        let buffer_c = own(&buffer, "C")?;
        let c_low = pin_of(&buffer, "C1")?.y0.min(pin_of(&buffer, "C2")?.y0);
        let c_high = pin_of(&buffer, "C1")?.y1.max(pin_of(&buffer, "C2")?.y1);
        let c3_pad = Rect { y0: c_low - um(0.9), y1: c_high + um(0.9), ..rect(-20.4, 0.0, -11.0, 1.0) };
        half.cuts_on(c3_pad, buffer_c, M3)?;
        half.metal(M4, c3_pad);
        half.stack(c3_pad, M4, TM1)?;
        let c3_top = Rect { y0: c3_pad.y0, y1: c3_pad.y1, ..rect(-20.4, 0.0, -8.12, 1.0) };
        half.lead(&c3, TM1, c3_top, None);
        half.label(&c3, TM1, c3_top);

        // COLLECTOR SHUNT
        let shunt = half.put(&shunt_cell, Placement { at: (um(-31.5), buffer_box.y0 + um(1.0)), orientation: Orientation::R0 });
        let shunt_plus = pin_of(&shunt, "PLUS")?;
        half.lead(&c3, TM1, between_x(&shunt_plus, &c3_top, &shunt_plus), None);

        // OUTPUT ROW
        // Leads down toward the buffer; A on the inner side. Each A has a lane of its own from the collector tap.
        let mut x_right = -spacing / 2;
        for (index, prefix) in ROW.iter().enumerate() {
            let output = line(prefix);
            let turned = [Orientation::MirrorX];
            let shape = probe_of(&turn(&output, &turned));
            let at = (x_right - shape.marker.x1, row_bottom - shape.marker.y0);
            let probe = half.line(&output, prefix, &turned, at);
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
                // VCC leaves at the block's side, level with the lead's end.
                let drop = Rect { y0: probe.b.y0 - um(5.0), ..probe.b };
                half.lead("VCC", TM2, drop, Some(&name));
                supply_pins.push((side, Rect { x1: probe.b.x1, y0: drop.y0, y1: drop.y0 + um(floorplan.pin_width_um), ..drop }));
                continue;
            }
            let (port, net) = if *prefix == "LC2" { ("OUT1", "o1") } else { ("OUT2", "o2") };
            let (port, net) = (side.port(port), half.net(net));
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
            half.lead(&port, M5, Rect { x0: foot.x0, ..cap_minus }, None);
            half.stack(foot, M5, TM2)?;
            let out_x = probe.marker.x0 - spacing / 2;
            let run = Rect { x0: out_x - strap / 2, x1: foot.x1, y0: foot.y0, y1: foot.y0 + strap };
            half.lead(&port, TM2, run, None);
            let climb = Rect { x0: out_x - strap / 2, x1: out_x + strap / 2, y0: foot.y0, y1: 0 };
            half.block.leads.push(Lead { net: port.clone(), metal: TM2, rect: side.rect(climb), line: None });
            let _ = climb;
        }
    }
    let _ = (row_extent, row_top, supply_pins, vtune_pins, emitter_marker, base_plane);

    // PLANES
    let planes = [
        Rect { x0: row_extent - spacing, y0: plane_row, x1: -row_extent + spacing, y1: row_top + spacing },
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
    Ok(Layout { drawing: block.drawing, leads: block.leads })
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
}
