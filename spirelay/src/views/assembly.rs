//! Placing primitive drawings in a block and joining them with straps and via stacks.

use crate::technology::{self, Layer};
use crate::views::gds::{Drawing, InnerLead, Label, Orientation, Pin, Placement, Rect};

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
/// Least area of each metal: M1.d, Mn.d, and none for the top metals.
pub const MIN_AREA_UM2: [f64; 7] = [0.09, 0.144, 0.144, 0.144, 0.144, 0.0, 0.0];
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
        moved.inner_leads = self.inner_leads.iter().map(|lead| InnerLead { rect: placement.rect(&lead.rect), ..lead.clone() }).collect();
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

/// A pin to join through a channel: its net, its metal, its box, and whether it reaches the channel above the
/// row of cells or the one below.
#[derive(Debug, Clone, PartialEq)]
pub struct Tap {
    pub net: String,
    pub metal: usize,
    pub area: Rect,
    pub up: bool,
}

/// Two routing channels, below and above a row of cells: Metal5 tracks along x, one a net, and Metal4 stubs
/// from every tap to its net's track. A net with taps in both channels is joined by a Metal4 link beyond the
/// row's right end.
#[derive(Debug, Clone, Copy)]
pub struct Channels {
    pub lower_top: i64,    // the first lower track lies just under this
    pub upper_bottom: i64, // the first upper track lies just over this
    pub links_x: i64,      // the first link, right of every stub
}

pub const TRACK_WIDTH_UM: f64 = 0.8;
pub const TRACK_PITCH_UM: f64 = 1.6;
pub const STUB_WIDTH_UM: f64 = 0.4;
pub const STUB_PITCH_UM: f64 = 1.0;

/// Where a routed net's track lies in each channel.
#[derive(Debug, Clone, PartialEq)]
pub struct Routed {
    pub net: String,
    pub lower: Option<Rect>,
    pub upper: Option<Rect>,
    pub pieces: Vec<(usize, Rect)>, // every metal drawn for the net, by level
}

impl Channels {
    /// Tracks in the order the nets first appear; returns them so that more wiring can land on them.
    pub fn route(&self, drawing: &mut Drawing, taps: &[Tap]) -> Result<Vec<Routed>, String> {
        let track = technology::dbu(TRACK_WIDTH_UM);
        let pitch = technology::dbu(TRACK_PITCH_UM);
        let stub = technology::dbu(STUB_WIDTH_UM);
        let stub_pitch = technology::dbu(STUB_PITCH_UM);

        // STUBS
        let mut nets: Vec<&str> = Vec::new();
        for tap in taps {
            if !nets.contains(&tap.net.as_str()) {
                nets.push(&tap.net);
            }
        }
        let lower: Vec<&str> = nets.iter().copied().filter(|net| taps.iter().any(|tap| tap.net == *net && !tap.up)).collect();
        let upper: Vec<&str> = nets.iter().copied().filter(|net| taps.iter().any(|tap| tap.net == *net && tap.up)).collect();
        let lower_y = |net: &str| lower.iter().position(|name| *name == net).map(|index| self.lower_top - pitch * (index as i64 + 1));
        let upper_y = |net: &str| upper.iter().position(|name| *name == net).map(|index| self.upper_bottom + pitch * index as i64 + (pitch - track));
        let both: Vec<&str> = nets.iter().copied().filter(|net| lower.contains(net) && upper.contains(net)).collect();
        let link_x = |net: &str| both.iter().position(|name| *name == net).map(|index| self.links_x + stub_pitch * index as i64);

        // A stub runs from its tap to its track; two that share any height must keep a stub pitch apart.
        let mut runs: Vec<(i64, &Tap, Rect, i64)> = Vec::new();
        for tap in taps {
            let x = tap.area.centre().0 / GRID * GRID;
            let track_y = if tap.up { upper_y(&tap.net) } else { lower_y(&tap.net) }.expect("every tap's net has a track");
            let column = Rect { x0: x - stub / 2, x1: x - stub / 2 + stub, y0: tap.area.y0, y1: tap.area.y1 };
            if tap.area.x0 > column.x0 || tap.area.x1 < column.x1 {
                return Err(format!("the tap of {} is narrower than a stub", tap.net));
            }
            if x + stub_pitch > self.links_x {
                return Err(format!("the tap of {} at {x} nm lies past the links at {} nm", tap.net, self.links_x));
            }
            let run = Rect { y0: column.y0.min(track_y), y1: column.y1.max(track_y + track), ..column };
            runs.push((x, tap, run, track_y));
        }
        for (index, (x, tap, run, _)) in runs.iter().enumerate() {
            for (other_x, other, other_run, _) in &runs[index + 1..] {
                let shared = run.y0.max(other_run.y0) < run.y1.min(other_run.y1);
                if shared && (x - other_x).abs() < stub_pitch {
                    return Err(format!("taps of {} at {:?} and {} at {:?} are {} nm apart, under the {} nm that two stubs need", tap.net, tap.area, other.net, other.area, (x - other_x).abs(), stub_pitch));
                }
            }
        }
        let mut spans: Vec<(String, bool, i64, i64)> = Vec::new();
        let mut pieces: Vec<(String, usize, Rect)> = Vec::new();
        for (x, tap, run, track_y) in &runs {
            // A tap above Metal4 climbs down through its whole box, which its top vias need.
            let pad = if tap.metal > M4 { tap.area } else { Rect { y0: tap.area.y0, y1: tap.area.y1, ..*run } };
            for (level, rect) in climb_pieces(drawing, pad, tap.metal, M4)? {
                pieces.push((tap.net.clone(), level, rect));
            }
            drawing.rect(METALS[M4], *run);
            pieces.push((tap.net.clone(), M4, *run));
            let landing = Rect { y0: *track_y, y1: track_y + track, ..*run };
            for cut in cut_array(&landing, &CUTS[M4]) {
                drawing.rect(CUTS[M4].layer, cut);
            }
            spans.push((tap.net.clone(), tap.up, *x, *x));
        }

        // LINKS
        for net in &both {
            let x = link_x(net).expect("linked net");
            let (low, high) = (lower_y(net).expect("lower track"), upper_y(net).expect("upper track"));
            let column = Rect { x0: x - stub / 2, x1: x - stub / 2 + stub, y0: low, y1: high + track };
            drawing.rect(METALS[M4], column);
            pieces.push((net.to_string(), M4, column));
            for y in [low, high] {
                for cut in cut_array(&Rect { y0: y, y1: y + track, ..column }, &CUTS[M4]) {
                    drawing.rect(CUTS[M4].layer, cut);
                }
            }
            spans.push((net.to_string(), false, x, x));
            spans.push((net.to_string(), true, x, x));
        }

        // TRACKS
        let mut routed = Vec::new();
        for net in &nets {
            let extent = |up: bool| {
                let xs: Vec<i64> = spans.iter().filter(|(name, side, _, _)| name == net && *side == up).map(|(_, _, x, _)| *x).collect();
                (xs.iter().min().copied(), xs.iter().max().copied())
            };
            let own = pieces.iter().filter(|(name, _, _)| name == net).map(|(_, level, rect)| (*level, *rect)).collect();
            let mut result = Routed { net: net.to_string(), lower: None, upper: None, pieces: own };
            for up in [false, true] {
                let y = if up { upper_y(net) } else { lower_y(net) };
                if let (Some(y), (Some(x0), Some(x1))) = (y, extent(up)) {
                    let area = Rect { x0: x0 - stub / 2 - GRID * 20, x1: x1 - stub / 2 + stub + GRID * 20, y0: y, y1: y + track };
                    drawing.rect(METALS[M5], area);
                    result.pieces.push((M5, area));
                    if up {
                        result.upper = Some(area);
                    } else {
                        result.lower = Some(area);
                    }
                }
            }
            routed.push(result);
        }
        Ok(routed)
    }
}

/// A pad for a metal between two cuts: the area, stretched along its longer side to the metal's least area.
fn landing(area: Rect, level: usize) -> Rect {
    let least = MIN_AREA_UM2[level] * 1.1 * technology::DBU_PER_UM * technology::DBU_PER_UM;
    if (area.width() * area.height()) as f64 >= least {
        return area;
    }
    if area.height() >= area.width() {
        let length = ((least / area.width() as f64) as i64 / GRID + 1) * GRID;
        let grow = (length - area.height() + GRID) / 2 / GRID * GRID + GRID;
        Rect { y0: area.y0 - grow, y1: area.y1 + grow, ..area }
    } else {
        let length = ((least / area.height() as f64) as i64 / GRID + 1) * GRID;
        let grow = (length - area.width() + GRID) / 2 / GRID * GRID + GRID;
        Rect { x0: area.x0 - grow, x1: area.x1 + grow, ..area }
    }
}

/// Cuts and metal from `from` to `to` over `area`; the metals in between cover the area, or their least area.
pub fn climb(drawing: &mut Drawing, area: Rect, from: usize, to: usize) -> Result<(), String> {
    climb_pieces(drawing, area, from, to).map(|_| ())
}

/// As `climb`, giving back each metal it drew, by level.
pub fn climb_pieces(drawing: &mut Drawing, area: Rect, from: usize, to: usize) -> Result<Vec<(usize, Rect)>, String> {
    let (low, high) = (from.min(to), from.max(to));
    let mut pieces = vec![(low, area)];
    drawing.rect(METALS[low], area);
    for level in low..high {
        let cuts = cut_array(&area, &CUTS[level]);
        if cuts.is_empty() {
            return Err(format!("no cut between {} and {} fits in {area:?}", LEF_METALS[level], LEF_METALS[level + 1]));
        }
        for cut in cuts {
            drawing.rect(CUTS[level].layer, cut);
        }
        if level > low {
            let pad = landing(area, level);
            drawing.rect(METALS[level], pad);
            pieces.push((level, pad));
        }
    }
    drawing.rect(METALS[high], area);
    if high > low {
        pieces.push((high, area));
    }
    Ok(pieces)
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
    fn climb_pads_keep_the_least_area() {
        let mut drawing = Drawing::new("climb");
        climb(&mut drawing, Rect::um(0.0, 0.0, 0.4, 0.3), M1, M4).unwrap();
        for level in [M2, M3] {
            let pad = drawing.on(METALS[level]).next().unwrap();
            assert!(pad.area_um2() >= MIN_AREA_UM2[level], "{pad:?}");
        }
        assert_eq!(drawing.on(METALS[M1]).count(), 1);
        assert!(climb(&mut drawing, Rect::um(0.0, 0.0, 1.0, 1.0), TM1, M5).unwrap_err().contains("TopMetal1"));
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
        let placed = part.transformed(Placement { at: (10_000, 0), orientation: Orientation::R90 });
        assert_eq!(placed.pins[0].rect, Rect::um(9.0, 0.0, 10.0, 1.0));
        let mut block = Drawing::new("block");
        block.absorb(&placed);
        assert_eq!(block.labels.len(), 1);
        assert_eq!(block.labels[0].text, "LA");
        assert!(block.pins.is_empty());
    }

    fn tap(net: &str, x: f64, up: bool) -> Tap {
        Tap { net: net.to_string(), metal: M3, area: Rect::um(x - 0.5, 10.0, x + 0.5, 11.0), up }
    }

    #[test]
    fn channel_gives_each_net_one_track_and_links_nets_on_both_sides() {
        let channels = Channels { lower_top: technology::dbu(8.0), upper_bottom: technology::dbu(13.0), links_x: technology::dbu(20.0) };
        let mut drawing = Drawing::new("channel");
        let routed = channels.route(&mut drawing, &[tap("a", 1.0, false), tap("b", 3.0, false), tap("a", 5.0, true), tap("b", 7.0, false)]).unwrap();
        assert_eq!(routed.len(), 2);
        assert!(routed[0].lower.is_some() && routed[0].upper.is_some());
        assert!(routed[1].upper.is_none());
        assert_eq!(drawing.on(METALS[M5]).count(), 3);
        let link = drawing.on(METALS[M4]).filter(|rect| rect.x0 >= technology::dbu(19.0)).count();
        assert_eq!(link, 1, "one link for the net on both sides");
        let b = routed[1].lower.unwrap();
        assert!(b.x0 < technology::dbu(3.0) && b.x1 > technology::dbu(7.0));
    }

    #[test]
    fn channel_refuses_taps_too_close_for_two_stubs() {
        let channels = Channels { lower_top: technology::dbu(8.0), upper_bottom: technology::dbu(13.0), links_x: technology::dbu(20.0) };
        let mut drawing = Drawing::new("channel");
        let error = channels.route(&mut drawing, &[tap("a", 1.0, false), tap("b", 1.9, false)]).unwrap_err();
        assert!(error.contains("apart"), "{error}");
        assert!(channels.route(&mut drawing, &[tap("a", 1.0, false), tap("b", 2.0, false)]).is_ok());
        assert!(channels.route(&mut drawing, &[tap("a", 19.5, false)]).unwrap_err().contains("past the links"));
    }
}
