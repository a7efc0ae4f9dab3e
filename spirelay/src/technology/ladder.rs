//! Second calculation of the ladder check by chain matrices, apart from ngspice.

use crate::technology::line::LineValues;
use std::f64::consts::PI;
use std::ops::{Add, Div, Mul, Sub};

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Complex {
    pub re: f64,
    pub im: f64,
}

impl Complex {
    pub fn new(re: f64, im: f64) -> Complex {
        Complex { re, im }
    }

    pub fn abs(self) -> f64 {
        self.re.hypot(self.im)
    }

    pub fn sqrt(self) -> Complex {
        let magnitude = self.abs().sqrt();
        let angle = self.im.atan2(self.re) / 2.0;
        Complex::new(magnitude * angle.cos(), magnitude * angle.sin())
    }

    pub fn exp(self) -> Complex {
        let scale = self.re.exp();
        Complex::new(scale * self.im.cos(), scale * self.im.sin())
    }
}

impl Add for Complex {
    type Output = Complex;
    fn add(self, other: Complex) -> Complex {
        Complex::new(self.re + other.re, self.im + other.im)
    }
}

impl Sub for Complex {
    type Output = Complex;
    fn sub(self, other: Complex) -> Complex {
        Complex::new(self.re - other.re, self.im - other.im)
    }
}

impl Mul for Complex {
    type Output = Complex;
    fn mul(self, other: Complex) -> Complex {
        Complex::new(self.re * other.re - self.im * other.im, self.re * other.im + self.im * other.re)
    }
}

impl Div for Complex {
    type Output = Complex;
    fn div(self, other: Complex) -> Complex {
        let norm = other.re * other.re + other.im * other.im;
        Complex::new((self.re * other.re + self.im * other.im) / norm, (self.im * other.re - self.re * other.im) / norm)
    }
}

fn real(value: f64) -> Complex {
    Complex::new(value, 0.0)
}

/// Chain matrix [[a, b], [c, d]].
#[derive(Debug, Clone, Copy)]
struct Chain([Complex; 4]);

impl Chain {
    fn times(&self, other: &Chain) -> Chain {
        let [a, b, c, d] = self.0;
        let [e, f, g, h] = other.0;
        Chain([a * e + b * g, a * f + b * h, c * e + d * g, c * f + d * h])
    }

    /// Input impedance with the far end shorted (load None) or loaded.
    fn input(&self, load: Option<f64>) -> Complex {
        let [a, b, c, d] = self.0;
        match load {
            None => b / d,
            Some(ohms) => (a * real(ohms) + b) / (c * real(ohms) + d),
        }
    }
}

/// Input impedance of the lossy line with its far end on `load` (a short where None), and the voltage
/// across the load per volt at the input.
pub fn line_into(values: &LineValues, length: f64, frequency: f64, load: Option<Complex>) -> (Complex, Complex) {
    let [a, b, c, d] = line_chain(values, length, frequency).0;
    match load {
        None => (b / d, real(0.0)),
        Some(load) => ((a * load + b) / (c * load + d), load / (a * load + b)),
    }
}

fn line_chain(values: &LineValues, length: f64, frequency: f64) -> Chain {
    let omega = 2.0 * PI * frequency;
    let series = Complex::new(values.resistance, omega * values.inductance);
    let shunt = Complex::new(0.0, omega * values.capacitance);
    let gamma = (series * shunt).sqrt() * real(length);
    let impedance = (series / shunt).sqrt();
    let grow = gamma.exp();
    let shrink = real(1.0) / grow;
    let cosh = (grow + shrink) / real(2.0);
    let sinh = (grow - shrink) / real(2.0);
    Chain([cosh, impedance * sinh, sinh / impedance, cosh])
}

/// Series inductance and shunt capacitance of one section; with `match_frequency` the section holds the
/// line's phase at that frequency, as the model does.
fn section_values(values: &LineValues, length: f64, sections: usize, match_frequency: Option<f64>) -> (f64, f64) {
    let piece = length / sections as f64;
    let (inductance_scale, capacitance_scale) = match match_frequency {
        Some(matched) => {
            let theta = 2.0 * PI * matched * (values.inductance * values.capacitance).sqrt() * piece;
            (theta.sin() / theta, (theta / 2.0).tan() / (theta / 2.0))
        }
        None => (1.0, 1.0),
    };
    (values.inductance * piece * inductance_scale, values.capacitance * piece * capacitance_scale)
}

fn ladder_chain(values: &LineValues, length: f64, sections: usize, frequency: f64, match_frequency: Option<f64>) -> Chain {
    let omega = 2.0 * PI * frequency;
    let piece = length / sections as f64;
    let (inductance, capacitance) = section_values(values, length, sections, match_frequency);
    let series = Complex::new(values.resistance * piece, omega * inductance);
    let half_shunt = Complex::new(0.0, omega * capacitance / 2.0);
    let shunt = Chain([real(1.0), real(0.0), half_shunt, real(1.0)]);
    let arm = Chain([real(1.0), series, real(0.0), real(1.0)]);
    let section = shunt.times(&arm).times(&shunt);
    (1..sections).fold(section, |chain, _| chain.times(&section))
}

/// abs(Z_ladder / Z_line - 1) in percent at each point of the bench's grid, with the far end shorted (load None) or loaded.
pub fn ladder_error_curve(values: &LineValues, length: f64, sections: usize, stop: f64, points: usize, match_frequency: Option<f64>, load: Option<f64>) -> Vec<(f64, f64)> {
    (1..=points)
        .map(|point| {
            let frequency = stop * point as f64 / points as f64;
            let line = line_chain(values, length, frequency);
            let ladder = ladder_chain(values, length, sections, frequency, match_frequency);
            (frequency, (ladder.input(load) / line.input(load) - real(1.0)).abs() * 100.0)
        })
        .collect()
}

/// Largest error in percent, far end shorted and loaded with 50 ohm.
pub fn ladder_error_pct(values: &LineValues, length: f64, sections: usize, stop: f64, points: usize, match_frequency: Option<f64>) -> f64 {
    [None, Some(50.0)]
        .into_iter()
        .flat_map(|load| ladder_error_curve(values, length, sections, stop, points, match_frequency, load))
        .map(|(_, error)| error)
        .fold(0.0, f64::max)
}

/// abs(Z_in) in ohms with the far end shorted, of the line (sections None) or of a ladder.
pub fn shorted_input_curve(values: &LineValues, length: f64, sections: Option<usize>, stop: f64, points: usize, match_frequency: Option<f64>) -> Vec<(f64, f64)> {
    (1..=points)
        .map(|point| {
            let frequency = stop * point as f64 / points as f64;
            let chain = match sections {
                Some(sections) => ladder_chain(values, length, sections, frequency, match_frequency),
                None => line_chain(values, length, frequency),
            };
            (frequency, chain.input(None).abs())
        })
        .collect()
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Critical {
    Pole,
    Zero,
}

impl Critical {
    pub fn name(self) -> &'static str {
        match self {
            Critical::Pole => "pole",
            Critical::Zero => "zero",
        }
    }
}

/// The first pole or zero of the shorted ladder that the shorted line does not have.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Spurious {
    pub frequency: f64,    // Hz
    pub kind: Critical,
    pub order: usize,      // among the ladder's poles and zeros, from 1
    pub line_nearest: f64, // Hz, the line's nearest pole or zero, of the other kind
    pub cutoff: f64,       // Hz, 1/(pi sqrt(L C)) of one section
}

const SEARCH_PAST_CUTOFF: f64 = 1.25;
const STEPS_PER_QUARTER_WAVE: f64 = 200.0;
const REFINE_STEPS: usize = 80;

/// Poles and zeros of an input impedance, taken as the peaks and dips of its magnitude on `points` steps
/// up to `stop` and refined by golden section between the neighbouring steps.
pub fn critical_frequencies(impedance: impl Fn(f64) -> Complex, stop: f64, points: usize) -> Vec<(f64, Critical)> {
    let magnitude = |frequency: f64| impedance(frequency).abs();
    let grid: Vec<(f64, f64)> = (1..=points).map(|point| stop * point as f64 / points as f64).map(|frequency| (frequency, magnitude(frequency))).collect();
    let mut found = Vec::new();
    for window in grid.windows(3) {
        let [(low, before), (_, here), (high, after)] = [window[0], window[1], window[2]];
        let kind = if here > before && here >= after {
            Critical::Pole
        } else if here < before && here <= after {
            Critical::Zero
        } else {
            continue;
        };
        let sign = if kind == Critical::Pole { -1.0 } else { 1.0 };
        found.push((golden_minimum(|frequency| sign * magnitude(frequency), low, high), kind));
    }
    found
}

fn golden_minimum(function: impl Fn(f64) -> f64, mut low: f64, mut high: f64) -> f64 {
    let ratio = (5f64.sqrt() - 1.0) / 2.0;
    for _ in 0..REFINE_STEPS {
        let left = high - ratio * (high - low);
        let right = low + ratio * (high - low);
        if function(left) < function(right) {
            high = right;
        } else {
            low = left;
        }
    }
    (low + high) / 2.0
}

/// The first of the ladder's poles and zeros whose nearest pole or zero of the line is of the other kind,
/// with its order from 1 and that nearest frequency.
pub fn first_spurious(ladder: &[(f64, Critical)], line: &[(f64, Critical)]) -> Option<(usize, f64, Critical, f64)> {
    ladder.iter().enumerate().find_map(|(index, &(frequency, kind))| {
        let &(nearest, nearest_kind) = line.iter().min_by(|a, b| (a.0 - frequency).abs().total_cmp(&(b.0 - frequency).abs()))?;
        (nearest_kind != kind).then_some((index + 1, frequency, kind, nearest))
    })
}

/// Searches the shorted ladder and the shorted line up to a quarter past the ladder's cut-off, where every
/// pole and zero of the ladder lies.
pub fn spurious_resonance(values: &LineValues, length: f64, sections: usize, match_frequency: Option<f64>) -> Result<Spurious, String> {
    if sections == 0 {
        return Err("a ladder needs at least one section".to_string());
    }
    if !(length.is_finite() && length > 0.0) {
        return Err(format!("line length {length:e} m is not positive"));
    }
    let finite = [values.inductance, values.capacitance, values.resistance].iter().all(|value| value.is_finite());
    if !finite || values.inductance <= 0.0 || values.capacitance <= 0.0 || values.resistance < 0.0 {
        return Err(format!("line values L' {:e}, C' {:e}, R' {:e} are not physical", values.inductance, values.capacitance, values.resistance));
    }
    let delay = (values.inductance * values.capacitance).sqrt() * length;
    if let Some(matched) = match_frequency {
        let theta = 2.0 * PI * matched * delay / sections as f64;
        if !(theta > 0.0 && theta < PI) {
            return Err(format!("sections can't be matched at {matched:e} Hz, where each is {theta:.3} rad long"));
        }
    }
    let (inductance, capacitance) = section_values(values, length, sections, match_frequency);
    let cutoff = 1.0 / (PI * (inductance * capacitance).sqrt());
    let stop = SEARCH_PAST_CUTOFF * cutoff;
    let quarter_wave = 1.0 / (4.0 * delay);
    let points = (stop / quarter_wave * STEPS_PER_QUARTER_WAVE).ceil() as usize;
    let ladder = critical_frequencies(|frequency| ladder_chain(values, length, sections, frequency, match_frequency).input(None), stop, points);
    let line = critical_frequencies(|frequency| line_chain(values, length, frequency).input(None), stop, points);
    if line.is_empty() {
        return Err(format!("the line shows no pole or zero up to {:.1} GHz", stop / 1e9));
    }
    let (order, frequency, kind, line_nearest) = first_spurious(&ladder, &line)
        .ok_or_else(|| format!("every pole and zero of the {sections}-section ladder up to {:.1} GHz is one of the line's", stop / 1e9))?;
    Ok(Spurious { frequency, kind, order, line_nearest, cutoff })
}

/// Input impedance magnitudes on a log scale against frequency, with marked frequencies as dashed verticals.
pub fn svg_impedance_plot(title: &str, note: &str, curves: &[(String, Vec<(f64, f64)>)], marks: &[(String, f64)], stop: f64) -> String {
    let (width, height, left, right, top, bottom) = (720.0, 440.0, 70.0, 200.0, 40.0, 50.0);
    let magnitudes = curves.iter().flat_map(|(_, curve)| curve.iter().map(|(_, magnitude)| *magnitude)).filter(|magnitude| magnitude.is_finite() && *magnitude > 0.0);
    let (least, greatest) = magnitudes.fold((f64::INFINITY, 0.0_f64), |(least, greatest), magnitude| (least.min(magnitude), greatest.max(magnitude)));
    let low_decade = if least.is_finite() { (least.log10().floor() as i32).clamp(-3, 5) } else { 0 };
    let high_decade = if greatest > 0.0 { (greatest.log10().ceil() as i32).clamp(low_decade + 1, 6) } else { low_decade + 1 };
    let (low, high) = (10f64.powi(low_decade), 10f64.powi(high_decade));
    let x = |frequency: f64| left + (width - left - right) * frequency / stop;
    let y = |magnitude: f64| top + (height - top - bottom) * (high.log10() - magnitude.clamp(low, high).log10()) / (high.log10() - low.log10());
    let colours = ["#1f77b4", "#d62728", "#2ca02c", "#9467bd", "#8c564b"];
    let mut text = format!("<svg xmlns=\"http://www.w3.org/2000/svg\" width=\"{width}\" height=\"{height}\" font-family=\"sans-serif\" font-size=\"12\">\n");
    text += &format!("<desc>{note}</desc>\n");
    text += &format!("<rect width=\"{width}\" height=\"{height}\" fill=\"white\"/>\n<text x=\"{left}\" y=\"24\" font-size=\"14\">{title}</text>\n");
    for decade in low_decade..=high_decade {
        let level = 10f64.powi(decade);
        text += &format!("<line x1=\"{left}\" x2=\"{:.1}\" y1=\"{1:.1}\" y2=\"{1:.1}\" stroke=\"#dddddd\"/>\n", x(stop), y(level));
        text += &format!("<text x=\"{:.1}\" y=\"{:.1}\" text-anchor=\"end\">{level}</text>\n", left - 6.0, y(level) + 4.0);
    }
    let step = [5e9, 10e9, 20e9, 50e9, 100e9, 200e9].into_iter().find(|step| stop / step <= 8.0).unwrap_or(stop / 5.0);
    let mut tick = 0.0;
    while tick <= stop * 1.000_001 {
        text += &format!("<line x1=\"{0:.1}\" x2=\"{0:.1}\" y1=\"{top}\" y2=\"{1:.1}\" stroke=\"#dddddd\"/>\n", x(tick), height - bottom);
        text += &format!("<text x=\"{:.1}\" y=\"{:.1}\" text-anchor=\"middle\">{}</text>\n", x(tick), height - bottom + 16.0, tick / 1e9);
        tick += step;
    }
    text += &format!("<text x=\"{:.1}\" y=\"{:.1}\" text-anchor=\"middle\">frequency (GHz)</text>\n", x(stop / 2.0), height - 10.0);
    text += &format!("<text x=\"16\" y=\"{:.1}\" transform=\"rotate(-90 16 {0:.1})\" text-anchor=\"middle\">abs(Z_in), far end shorted (ohm)</text>\n", (top + height - bottom) / 2.0);
    for (index, (name, frequency)) in marks.iter().enumerate() {
        text += &format!("<line x1=\"{0:.1}\" x2=\"{0:.1}\" y1=\"{top}\" y2=\"{1:.1}\" stroke=\"black\" stroke-dasharray=\"6 4\"/>\n", x(*frequency), height - bottom);
        let (anchor, shift) = if x(*frequency) > x(stop / 2.0) { ("end", -4.0) } else { ("start", 4.0) };
        text += &format!("<text x=\"{:.1}\" y=\"{:.1}\" text-anchor=\"{anchor}\">{name}</text>\n", x(*frequency) + shift, top + 14.0 + 16.0 * index as f64);
    }
    for (index, (name, curve)) in curves.iter().enumerate() {
        let colour = colours[index % colours.len()];
        let points: Vec<String> = curve.iter().map(|(frequency, magnitude)| format!("{:.1},{:.1}", x(*frequency), y(*magnitude))).collect();
        text += &format!("<polyline fill=\"none\" stroke=\"{colour}\" stroke-width=\"1.5\" points=\"{}\"/>\n", points.join(" "));
        let key = top + 20.0 * index as f64 + 10.0;
        text += &format!("<line x1=\"{0:.1}\" x2=\"{1:.1}\" y1=\"{key:.1}\" y2=\"{key:.1}\" stroke=\"{colour}\" stroke-width=\"2\"/>\n", width - right + 10.0, width - right + 30.0);
        text += &format!("<text x=\"{:.1}\" y=\"{:.1}\">{name}</text>\n", width - right + 36.0, key + 4.0);
    }
    text += "</svg>\n";
    text
}

/// Error curves on a log scale against frequency, with the limit as a dashed line.
pub fn svg_plot(title: &str, curves: &[(String, Vec<(f64, f64)>)], limit: f64, stop: f64) -> String {
    let (width, height, left, right, top, bottom) = (720.0, 440.0, 70.0, 200.0, 40.0, 50.0);
    let (low, high) = (1e-3_f64, 100.0_f64);
    let x = |frequency: f64| left + (width - left - right) * frequency / stop;
    let y = |error: f64| top + (height - top - bottom) * (high.log10() - error.clamp(low, high).log10()) / (high.log10() - low.log10());
    let colours = ["#1f77b4", "#d62728", "#2ca02c", "#9467bd", "#8c564b"];
    let mut text = format!("<svg xmlns=\"http://www.w3.org/2000/svg\" width=\"{width}\" height=\"{height}\" font-family=\"sans-serif\" font-size=\"12\">\n");
    text += &format!("<rect width=\"{width}\" height=\"{height}\" fill=\"white\"/>\n<text x=\"{left}\" y=\"24\" font-size=\"14\">{title}</text>\n");
    for decade in -3..=2 {
        let level = 10f64.powi(decade);
        text += &format!("<line x1=\"{left}\" x2=\"{:.1}\" y1=\"{1:.1}\" y2=\"{1:.1}\" stroke=\"#dddddd\"/>\n", x(stop), y(level));
        text += &format!("<text x=\"{:.1}\" y=\"{:.1}\" text-anchor=\"end\">{level}</text>\n", left - 6.0, y(level) + 4.0);
    }
    let step = if stop > 50e9 { 10e9 } else { 5e9 };
    let mut tick = 0.0;
    while tick <= stop * 1.000_001 {
        text += &format!("<line x1=\"{0:.1}\" x2=\"{0:.1}\" y1=\"{top}\" y2=\"{1:.1}\" stroke=\"#dddddd\"/>\n", x(tick), height - bottom);
        text += &format!("<text x=\"{:.1}\" y=\"{:.1}\" text-anchor=\"middle\">{}</text>\n", x(tick), height - bottom + 16.0, tick / 1e9);
        tick += step;
    }
    text += &format!("<text x=\"{:.1}\" y=\"{:.1}\" text-anchor=\"middle\">frequency (GHz)</text>\n", x(stop / 2.0), height - 10.0);
    text += &format!("<text x=\"16\" y=\"{:.1}\" transform=\"rotate(-90 16 {0:.1})\" text-anchor=\"middle\">abs(Z_ladder / Z_line - 1) (%)</text>\n", (top + height - bottom) / 2.0);
    text += &format!("<line x1=\"{left}\" x2=\"{:.1}\" y1=\"{1:.1}\" y2=\"{1:.1}\" stroke=\"black\" stroke-dasharray=\"6 4\"/>\n", x(stop), y(limit));
    for (index, (name, curve)) in curves.iter().enumerate() {
        let colour = colours[index % colours.len()];
        let points: Vec<String> = curve.iter().map(|(frequency, error)| format!("{:.1},{:.1}", x(*frequency), y(*error))).collect();
        text += &format!("<polyline fill=\"none\" stroke=\"{colour}\" stroke-width=\"1.5\" points=\"{}\"/>\n", points.join(" "));
        let key = top + 20.0 * index as f64 + 10.0;
        text += &format!("<line x1=\"{0:.1}\" x2=\"{1:.1}\" y1=\"{key:.1}\" y2=\"{key:.1}\" stroke=\"{colour}\" stroke-width=\"2\"/>\n", width - right + 10.0, width - right + 30.0);
        text += &format!("<text x=\"{:.1}\" y=\"{:.1}\">{name}</text>\n", width - right + 36.0, key + 4.0);
    }
    let key = top + 20.0 * curves.len() as f64 + 10.0;
    text += &format!("<line x1=\"{0:.1}\" x2=\"{1:.1}\" y1=\"{key:.1}\" y2=\"{key:.1}\" stroke=\"black\" stroke-dasharray=\"6 4\"/>\n", width - right + 10.0, width - right + 30.0);
    text += &format!("<text x=\"{:.1}\" y=\"{:.1}\">limit {limit} %</text>\n</svg>\n", width - right + 36.0, key + 4.0);
    text
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::technology::line::{line_values, Stack};

    #[test]
    fn short_line_input_is_its_inductance() {
        let values = line_values(5e-6, 38e9, &Stack::sg13g2());
        let length = 50e-6;
        let impedance = line_chain(&values, length, 1e9).input(None);
        let want = 2.0 * PI * 1e9 * values.inductance * length;
        assert!((impedance.im / want - 1.0).abs() < 1e-3, "{impedance:?} against {want}");
    }

    #[test]
    fn ladder_converges_to_the_line() {
        let values = line_values(5e-6, 38e9, &Stack::sg13g2());
        let coarse = ladder_error_pct(&values, 655e-6, 5, 76e9, 152, None);
        let fine = ladder_error_pct(&values, 655e-6, 40, 76e9, 152, None);
        assert!(fine < coarse / 10.0, "{fine} against {coarse}");
    }

    #[test]
    fn matched_sections_keep_the_pole_of_the_shorted_line() {
        let values = line_values(5e-6, 38e9, &Stack::sg13g2());
        let length = 655e-6;
        let pole = 1.0 / (4.0 * length * (values.inductance * values.capacitance).sqrt());
        let plain = ladder_error_pct(&values, length, 10, 76e9, 760, None);
        let at_pole = ladder_error_pct(&values, length, 10, 76e9, 760, Some(pole));
        let at_stop = ladder_error_pct(&values, length, 10, 76e9, 760, Some(76e9));
        assert!(pole < 76e9, "pole at {pole:e} Hz");
        assert!(plain > 3.0 && at_pole < 1.0 && at_pole < at_stop, "plain {plain}, at the pole {at_pole}, at 76 GHz {at_stop}");
    }

    #[test]
    fn plot_holds_every_curve_and_the_limit() {
        let curves = vec![("a".to_string(), vec![(1e9, 0.5), (2e9, 5.0)]), ("b".to_string(), vec![(1e9, 0.0), (2e9, 1e3)])];
        let text = svg_plot("test", &curves, 3.0, 2e9);
        assert_eq!(text.matches("<polyline").count(), 2);
        assert!(text.contains("limit 3 %"));
        assert!(!text.contains("NaN") && !text.contains("inf"));
    }

    #[test]
    fn loaded_line_of_its_own_impedance_looks_like_its_impedance() {
        let values = line_values(5e-6, 38e9, &Stack::sg13g2());
        let lossless = LineValues { resistance: 0.0, ..values };
        let z0 = (lossless.inductance / lossless.capacitance).sqrt();
        let (input, transfer) = line_into(&lossless, 300e-6, 38e9, Some(real(z0)));
        assert!((input.re / z0 - 1.0).abs() < 1e-9 && input.im.abs() < 1e-6 * z0, "{input:?}");
        assert!((transfer.abs() - 1.0).abs() < 1e-9);
        let (shorted, _) = line_into(&values, 300e-6, 1e9, None);
        assert!(shorted.im > 0.0);
    }

    fn lossless() -> LineValues {
        LineValues { resistance: 0.0, ..line_values(5e-6, 38e9, &Stack::sg13g2()) }
    }

    #[test]
    fn identical_lossless_sections_resonate_in_closed_form() {
        let values = lossless();
        let length = 800e-6;
        for (sections, first) in [(5, 6), (10, 8)] {
            let count = sections as f64;
            let (inductance, capacitance) = (values.inductance * length / count, values.capacitance * length / count);
            let cutoff = 1.0 / (PI * (inductance * capacitance).sqrt());
            let quarter_wave = cutoff * PI / (4.0 * count);
            let closed = |order: usize| cutoff * (order as f64 * PI / (4.0 * count)).sin();

            // The shorted ladder's 2N - 1 poles and zeros, alternating from a pole, all below cut-off.
            let found = critical_frequencies(|frequency| ladder_chain(&values, length, sections, frequency, None).input(None), 1.25 * cutoff, 20_000);
            assert_eq!(found.len(), 2 * sections - 1, "{found:?}");
            for (index, (frequency, kind)) in found.iter().enumerate() {
                let want = if index % 2 == 0 { Critical::Pole } else { Critical::Zero };
                assert_eq!(*kind, want);
                assert!((frequency / closed(index + 1) - 1.0).abs() < 1e-9, "{frequency:e} against {:e}", closed(index + 1));
            }

            // The line has a critical frequency every quarter wave, so the first ladder one nearer the other kind
            // is the first that falls more than half a quarter wave below its own.
            let expected = (1..2 * sections).find(|&order| closed(order) / quarter_wave < order as f64 - 0.5).unwrap();
            assert_eq!(expected, first);
            let spurious = spurious_resonance(&values, length, sections, None).unwrap();
            assert_eq!(spurious.order, expected);
            assert_eq!(spurious.kind, if expected % 2 == 0 { Critical::Zero } else { Critical::Pole });
            assert!((spurious.frequency / closed(expected) - 1.0).abs() < 1e-9);
            assert!((spurious.cutoff / cutoff - 1.0).abs() < 1e-12);
            assert!((spurious.line_nearest / ((expected - 1) as f64 * quarter_wave) - 1.0).abs() < 1e-6, "{spurious:?}");
        }
    }

    #[test]
    fn ladder_critical_frequency_is_spurious_just_past_the_midpoint() {
        let line = [(4.0, Critical::Zero), (5.0, Critical::Pole)];
        let reversed = [line[1], line[0]];
        for line in [&line[..], &reversed[..]] {
            assert_eq!(first_spurious(&[(4.51, Critical::Pole)], line), None);
            assert_eq!(first_spurious(&[(4.49, Critical::Pole)], line), Some((1, 4.49, Critical::Pole, 4.0)));
            assert_eq!(first_spurious(&[(4.51, Critical::Zero)], line), Some((1, 4.51, Critical::Zero, 5.0)));
            assert_eq!(first_spurious(&[(4.0, Critical::Zero), (4.49, Critical::Pole), (4.3, Critical::Zero)], line), Some((2, 4.49, Critical::Pole, 4.0)));
        }
        assert_eq!(first_spurious(&[(4.49, Critical::Pole)], &[]), None);
    }

    #[test]
    fn matched_short_ladder_keeps_the_pole_and_resonates_below_cutoff() {
        let values = line_values(5e-6, 38e9, &Stack::sg13g2());
        let length = 815e-6;
        let pole = 1.0 / (4.0 * length * (values.inductance * values.capacitance).sqrt());
        let spurious = spurious_resonance(&values, length, 5, Some(pole)).unwrap();
        let found = critical_frequencies(|frequency| ladder_chain(&values, length, 5, frequency, Some(pole)).input(None), 1.25 * spurious.cutoff, 5_000);
        assert_eq!(found[0].1, Critical::Pole);
        assert!((found[0].0 / pole - 1.0).abs() < 5e-3, "{:e} against {pole:e}", found[0].0);
        assert!(spurious.frequency > 2.0 * 38e9 && spurious.frequency < spurious.cutoff, "{spurious:?}");
    }

    #[test]
    fn spurious_search_refuses_bad_input() {
        let values = line_values(5e-6, 38e9, &Stack::sg13g2());
        assert!(spurious_resonance(&values, 655e-6, 0, None).unwrap_err().contains("section"));
        for length in [-655e-6, 0.0, f64::NAN, f64::INFINITY] {
            assert!(spurious_resonance(&values, length, 5, None).unwrap_err().contains("length"), "{length}");
        }
        for bad in [
            LineValues { capacitance: -values.capacitance, ..values },
            LineValues { inductance: 0.0, ..values },
            LineValues { resistance: -1.0, ..values },
            LineValues { resistance: f64::NAN, ..values },
        ] {
            assert!(spurious_resonance(&bad, 655e-6, 5, None).unwrap_err().contains("not physical"));
        }
        assert!(spurious_resonance(&values, 655e-6, 5, Some(-1e9)).unwrap_err().contains("matched"));
        assert!(spurious_resonance(&values, 655e-6, 1, Some(1e12)).unwrap_err().contains("matched"));
    }

    #[test]
    fn single_section_has_no_spurious_resonance_and_fails() {
        let error = spurious_resonance(&lossless(), 655e-6, 1, None).unwrap_err();
        assert!(error.contains("one of the line's"), "{error}");
    }

    #[test]
    fn impedance_plot_holds_every_curve_mark_and_note() {
        let curves = vec![("line".to_string(), vec![(1e9, 2.0), (2e9, 3e3)]), ("ladder".to_string(), vec![(1e9, 0.0), (2e9, f64::INFINITY)])];
        let marks = vec![("f_osc 1 GHz".to_string(), 1e9), ("far 2 GHz".to_string(), 2e9)];
        let text = svg_impedance_plot("test", "Generated by test", &curves, &marks, 2e9);
        assert_eq!(text.matches("<polyline").count(), 2);
        assert_eq!(text.matches("stroke-dasharray").count(), 2);
        assert!(text.contains("<desc>Generated by test</desc>") && text.contains("f_osc 1 GHz") && text.contains("text-anchor=\"end\">far 2 GHz"));
        assert!(!text.contains("NaN") && !text.contains("inf"));
    }

    #[test]
    fn complex_division_undoes_multiplication() {
        let a = Complex::new(1.5, -2.0);
        let b = Complex::new(-0.25, 3.0);
        let back = a * b / b;
        assert!((back.re - a.re).abs() < 1e-12 && (back.im - a.im).abs() < 1e-12);
    }
}
