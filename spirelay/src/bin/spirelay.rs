use clap::{Parser, Subcommand};
use spirelay::bench::{self, judge};
use spirelay::primitives::registry::Primitives;
use spirelay::primitives::{pcell, tfmsl};
use spirelay::technology::ladder;
use spirelay::technology::line::{self, Stack};
use spirelay::vco::sizing::{self, DeviceTable};
use spirelay::vco::{layout, Vco};
use spirelay::views::{lef, magic, spice};
use std::path::{Path, PathBuf};
use std::process::ExitCode;

#[derive(Parser)]
#[command(name = "spirelay", version, about = "RF layout primitives for IHP SG13G2")]
struct Arguments {
    #[command(subcommand)]
    command: Action,
}

#[derive(Subcommand)]
enum Action {
    /// Write GDS, schematic, extracted netlist and LEF of every described cell
    Build {
        description: PathBuf,
        #[arg(long, default_value = "build")]
        out: PathBuf,
        /// Folder of the device cells that pcells/devices.py wrote
        #[arg(long, default_value = "build/pcells")]
        devices: PathBuf,
    },
    /// Write the list of device cells that the described primitives need, for pcells/devices.py
    Pcells {
        descriptions: Vec<PathBuf>,
        #[arg(long)]
        out: PathBuf,
    },
    /// Print the closed-form line values of every described cell, or the hand sizing of a VCO design
    Size {
        description: PathBuf,
        /// Measured device table, for a VCO design
        #[arg(long, default_value = "models/devices.toml")]
        devices: PathBuf,
        /// signoff's spec folder of a run of signoff/vco.toml, to hold the sizing against ngspice at tt
        #[arg(long)]
        against: Option<PathBuf>,
        /// Own expectations that fail and stay in as listed misses; a line `hand FIGURE` covers that comparison
        #[arg(long)]
        listed: Option<PathBuf>,
    },
    /// Print the closed-form per-length values of one strip width, as `name = value` lines
    Line {
        /// Strip width in um
        #[arg(long)]
        width: f64,
        /// Frequency of the skin-effect resistance in GHz
        #[arg(long, default_value_t = 38.0)]
        frequency: f64,
    },
    /// Write the inductor2 line model
    Model {
        #[arg(long)]
        out: PathBuf,
        #[arg(long, default_value_t = bench::LADDER_SECTIONS)]
        sections: usize,
    },
    /// Write the ladder bench for one described cell, or one VCO bench (zin, op or tran) of a design
    Bench {
        description: PathBuf,
        cell: String,
        #[arg(long)]
        out: PathBuf,
    },
    /// Run a plain ngspice deck with the given includes and print its figures
    Run {
        deck: PathBuf,
        #[arg(long = "include")]
        includes: Vec<PathBuf>,
        #[arg(long)]
        folder: PathBuf,
        #[arg(long = "expect")]
        expected: Vec<String>,
    },
    /// Hold a bench's figures to the limits file and to own expectations
    Judge {
        figures: PathBuf,
        #[arg(long)]
        limits: PathBuf,
        #[arg(long)]
        bench: String,
        #[arg(long = "expect")]
        expected: Vec<String>,
        /// Expectations that are known misses, one a line
        #[arg(long)]
        listed: Option<PathBuf>,
    },
    /// Magic's wiring capacitance of a block, whole and without its lines, and the share that signoff's pex asks
    Wiring {
        /// Magic's netlist of the whole block
        #[arg(long)]
        whole: PathBuf,
        /// Magic's netlist of the block without its lines
        #[arg(long)]
        without_lines: PathBuf,
    },
    /// Hold the line model's capacitance to at least what Magic extracted from each described cell
    Capacitance {
        description: PathBuf,
        /// Folder with CELL/CELL.magic.spice for every cell
        #[arg(long)]
        magic: PathBuf,
        /// Cells on which Magic's count must equal the strip's parallel-plate capacitance within 2 %
        #[arg(long = "plate")]
        plate: Vec<String>,
    },
    /// Ladder errors of one described cell by chain matrices, and their agreement with a bench run
    Ladder {
        description: PathBuf,
        cell: String,
        /// figures.txt of the ngspice run to compare with
        #[arg(long)]
        figures: Option<PathBuf>,
        /// Write the error curves as an SVG plot
        #[arg(long)]
        svg: Option<PathBuf>,
        /// Write the shorted input impedance of line and ladders, past the short ladder's first spurious resonance, as an SVG plot
        #[arg(long)]
        resonance: Option<PathBuf>,
    },
}

const AGREEMENT_POINTS: f64 = 0.1;
const RESONANCE_POINTS_PER_GHZ: f64 = 4.0;

fn wiring_sums(whole: &Path, without_lines: &Path) -> Result<(), String> {
    let read = |path: &Path| -> Result<f64, String> {
        let text = std::fs::read_to_string(path).map_err(|error| format!("{}: {error}", path.display()))?;
        magic::capacitance(&text, &path.display().to_string())
    };
    let (all, wiring) = (read(whole)?, read(without_lines)?);
    let share = magic::wiring_share(all, wiring)?;
    println!("Magic's wiring capacitance: {:.0} fF whole ({}), {:.0} fF without the lines ({})", all * 1e15, whole.display(), wiring * 1e15, without_lines.display());
    println!(
        "without the lines: {:.1} % of the whole, {} the {:.0} % that signoff's pex asks of the project's extraction",
        share * 100.0,
        if share >= magic::PEX_SHARE { "over" } else { "under" },
        magic::PEX_SHARE * 100.0
    );
    Ok(())
}

fn compare_capacitance(description: &Path, folder: &Path, plate: &[String]) -> Result<(), String> {
    let primitives = Primitives::read(description)?;
    for cell in plate {
        primitives.find(cell)?;
    }
    let stack = Stack::sg13g2();
    let (mut passed, mut failed) = (0, 0);
    let mut report = |ok: bool, text: String| {
        println!("{}  {text}", if ok { "PASS" } else { "FAIL" });
        if ok {
            passed += 1;
        } else {
            failed += 1;
        }
    };
    for line in &primitives.tfmsl {
        let path = folder.join(&line.name).join(format!("{}.magic.spice", line.name));
        let model = line.model_line();
        let held = model.values.capacitance * model.length;
        let found = std::fs::read_to_string(&path)
            .map_err(|error| format!("{}: {error}", path.display()))
            .and_then(|text| magic::capacitance(&text, &path.display().to_string()));
        let found = match found {
            Ok(found) => found,
            Err(error) => {
                report(false, format!("{}/capacitance  {error}", line.name));
                continue;
            }
        };
        report(magic::holds(held, found), format!("{}/capacitance  model {:.2} fF, Magic {:.2} fF", line.name, held * 1e15, found * 1e15));
        if plate.contains(&line.name) {
            let area = line.strip_area_um2() * 1e-12;
            let expected = magic::plate_capacitance(area, &stack);
            let ok = magic::within(found, expected, magic::PLATE_LIMIT_PCT)?;
            report(
                ok,
                format!("{}/plate  Magic {:.2} fF, {:.0} um2 of strip over {} um of oxide {:.2} fF ({:+.2} %, limit {} %)",
                    line.name, found * 1e15, area * 1e12, stack.height * 1e6, expected * 1e15, (found / expected - 1.0) * 100.0, magic::PLATE_LIMIT_PCT),
            );
        }
    }
    println!("{passed} passed, {failed} failed");
    if failed > 0 {
        Err(format!("{failed} capacitance items fail or could not be read"))
    } else {
        Ok(())
    }
}

fn line_values(width: f64, frequency: f64) -> Result<(), String> {
    if !(width.is_finite() && width > 0.0) {
        return Err(format!("width must be a positive number of um, not {width}"));
    }
    if !(frequency.is_finite() && frequency > 0.0) {
        return Err(format!("frequency must be a positive number of GHz, not {frequency}"));
    }
    let stack = Stack::sg13g2();
    let values = line::line_values(width * 1e-6, frequency * 1e9, &stack);
    let (air_widening, _) = line::thickness_widths(width * 1e-6, &stack);
    let air = line::air_impedance((width * 1e-6 + air_widening) / stack.height);
    println!("z0_ohm = {:.6}", values.impedance);
    println!("eps_eff = {:.6}", values.permittivity);
    println!("l_nh_m = {:.6}", values.inductance * 1e9);
    println!("c_pf_m = {:.6}", values.capacitance * 1e12);
    println!("r_ohm_m = {:.6}", values.resistance);
    println!("z0_air_ohm = {air:.6}");
    println!("eps_uncovered = {:.6}", line::uncovered_permittivity(width * 1e-6, &stack));
    Ok(())
}

fn read_figures(path: &Path) -> Result<Vec<(String, f64)>, String> {
    let text = std::fs::read_to_string(path).map_err(|error| format!("{}: {error}", path.display()))?;
    let found = bench::figures(&text, &[])?;
    if found.is_empty() {
        return Err(format!("{}: no figure", path.display()));
    }
    Ok(found)
}

fn judge_figures(figures: &Path, limits: &Path, bench_name: &str, expected: &[String], listed: Option<&Path>) -> Result<(), String> {
    let found = read_figures(figures)?;
    let text = std::fs::read_to_string(limits).map_err(|error| format!("{}: {error}", limits.display()))?;
    let rows = judge::limits(&text, &limits.display().to_string())?;
    let known = match listed {
        Some(path) => judge::listed(&std::fs::read_to_string(path).map_err(|error| format!("{}: {error}", path.display()))?),
        None => Vec::new(),
    };
    let mut verdicts = judge::judge(&rows, bench_name, &found)?;
    for expression in expected {
        verdicts.push(judge::expect(expression, &found, &known)?);
    }
    for verdict in &verdicts {
        println!("{verdict}");
    }
    let failed = verdicts.iter().filter(|verdict| !verdict.passed && verdict.gates).count();
    let passed = verdicts.iter().filter(|verdict| verdict.passed).count();
    let missed = verdicts.len() - failed - passed;
    println!("{passed} passed, {failed} failed");
    if missed > 0 {
        println!("{missed} listed misses, which do not fail the run");
    }
    if failed > 0 {
        Err(format!("{failed} of {} figures of bench {bench_name} fail", verdicts.len()))
    } else {
        Ok(())
    }
}

fn ladder_errors(description: &Path, cell: &str, figures: Option<&Path>, svg: Option<&Path>, resonance: Option<&Path>) -> Result<(), String> {
    let primitives = Primitives::read(description)?;
    let line = primitives.find(cell)?;
    let model = line.model_line();
    let (values, length) = (model.values, model.length);
    let design = line.design_frequency_ghz * 1e9;
    let (stop, points) = model.frequency_grid(design);
    let matched = Some(model.match_frequency(design));
    let error = |sections, matched| ladder::ladder_error_pct(&values, length, sections, stop, points, matched);
    let ten = error(bench::LADDER_SECTIONS, matched);
    let five = error(bench::SHORT_LADDER_SECTIONS, matched);
    println!(
        "{cell}: {:.1} um, chain matrices over {points} points to {} GHz, sections matched at {:.2} GHz",
        length * 1e6,
        stop / 1e9,
        matched.unwrap_or(stop) / 1e9
    );
    println!("sections  plain_pct  matched_pct");
    println!("{:<8}  {:<9.3}  {:.3}", bench::LADDER_SECTIONS, error(bench::LADDER_SECTIONS, None), ten);
    println!("{:<8}  {:<9.3}  {:.3}", bench::SHORT_LADDER_SECTIONS, error(bench::SHORT_LADDER_SECTIONS, None), five);
    if let Some(path) = svg {
        let curve = |sections, matched, load| ladder::ladder_error_curve(&values, length, sections, stop, points, matched, load);
        let curves = vec![
            (format!("{} matched, shorted", bench::LADDER_SECTIONS), curve(bench::LADDER_SECTIONS, matched, None)),
            (format!("{} matched, 50 ohm", bench::LADDER_SECTIONS), curve(bench::LADDER_SECTIONS, matched, Some(50.0))),
            (format!("{} plain, shorted", bench::LADDER_SECTIONS), curve(bench::LADDER_SECTIONS, None, None)),
            (format!("{} matched, shorted", bench::SHORT_LADDER_SECTIONS), curve(bench::SHORT_LADDER_SECTIONS, matched, None)),
        ];
        let title = format!("{cell}: ladder against the lossy line, {:.0} um of {} um strip", length * 1e6, line.width_um);
        write(path, &ladder::svg_plot(&title, &curves, 3.0, stop))?;
    }

    // SPURIOUS RESONANCE
    println!("sections  spurious  ghz      order  line_nearest_ghz  over_2f  cutoff_ghz");
    let spurious = |sections| ladder::spurious_resonance(&values, length, sections, matched);
    let (long_ladder, short_ladder) = (spurious(bench::LADDER_SECTIONS)?, spurious(bench::SHORT_LADDER_SECTIONS)?);
    for (sections, found) in [(bench::LADDER_SECTIONS, &long_ladder), (bench::SHORT_LADDER_SECTIONS, &short_ladder)] {
        println!(
            "{sections:<8}  {:<8}  {:<7.1}  {:<5}  {:<16.1}  {:<7.2}  {:.1}",
            found.kind.name(),
            found.frequency / 1e9,
            found.order,
            found.line_nearest / 1e9,
            found.frequency / (2.0 * design),
            found.cutoff / 1e9
        );
    }
    if let Some(path) = resonance {
        let spurious = short_ladder;
        let step = 10e9;
        let plot_stop = (1.1 * spurious.frequency / step).ceil() * step;
        let plot_points = (plot_stop / 1e9 * RESONANCE_POINTS_PER_GHZ).round() as usize;
        let curve = |sections| ladder::shorted_input_curve(&values, length, sections, plot_stop, plot_points, matched);
        let curves = vec![
            ("lossy line".to_string(), curve(None)),
            (format!("{} sections", bench::LADDER_SECTIONS), curve(Some(bench::LADDER_SECTIONS))),
            (format!("{} sections", bench::SHORT_LADDER_SECTIONS), curve(Some(bench::SHORT_LADDER_SECTIONS))),
        ];
        let marks = vec![
            (format!("f_osc {} GHz", design / 1e9), design),
            (format!("2 f_osc {} GHz", 2.0 * design / 1e9), 2.0 * design),
            (format!("{}-section {} {:.0} GHz", bench::SHORT_LADDER_SECTIONS, spurious.kind.name(), spurious.frequency / 1e9), spurious.frequency),
        ];
        let title = format!("{cell}: shorted input impedance, {:.0} um of {} um strip", length * 1e6, line.width_um);
        let note = format!(
            "Generated by `spirelay ladder {} {cell} --resonance FILE` (make views); change spirelay/src/technology/ladder.rs and regenerate, never this file.",
            description.display()
        );
        write(path, &ladder::svg_impedance_plot(&title, &note, &curves, &marks, plot_stop))?;
    }
    let Some(path) = figures else { return Ok(()) };
    let found = read_figures(path)?;
    let mut apart = Vec::new();
    for (name, want) in [("ladder_error_pct", ten), ("ladder5_error_pct", five)] {
        let got = found.iter().find(|(have, _)| have == name).map(|(_, value)| *value).ok_or_else(|| format!("{}: no {name}", path.display()))?;
        let agrees = (got - want).abs() <= AGREEMENT_POINTS;
        println!("{}  {name}: ngspice {got:.3} %, chain matrices {want:.3} %", if agrees { "PASS " } else { "FAIL " });
        if !agrees {
            apart.push(name);
        }
    }
    if apart.is_empty() {
        Ok(())
    } else {
        Err(format!("ngspice and the chain matrices differ by more than {AGREEMENT_POINTS} points on {}", apart.join(", ")))
    }
}

fn write(path: &Path, text: &str) -> Result<(), String> {
    if let Some(parent) = path.parent() {
        std::fs::create_dir_all(parent).map_err(|error| format!("{}: {error}", parent.display()))?;
    }
    std::fs::write(path, text).map_err(|error| format!("{}: {error}", path.display()))
}

fn table(rows: &[Vec<(String, String)>]) -> String {
    let Some(first) = rows.first() else { return String::new() };
    let heads: Vec<&str> = first.iter().map(|(key, _)| key.as_str()).collect();
    let widths: Vec<usize> = heads
        .iter()
        .enumerate()
        .map(|(column, head)| rows.iter().map(|row| row[column].1.len()).max().unwrap_or(0).max(head.len()))
        .collect();
    let line = |cells: Vec<&str>| cells.iter().zip(&widths).map(|(cell, width)| format!("{cell:<width$}")).collect::<Vec<_>>().join("  ").trim_end().to_string();
    let mut text = line(heads.clone()) + "\n";
    for row in rows {
        text += &(line(row.iter().map(|(_, value)| value.as_str()).collect()) + "\n");
    }
    text
}

/// A design file describes a VCO under [vco]; every other description is a primitive sweep.
fn is_vco(path: &Path) -> Result<bool, String> {
    let text = std::fs::read_to_string(path).map_err(|error| format!("{}: {error}", path.display()))?;
    let value: toml::Table = toml::from_str(&text).map_err(|error| format!("{}: {error}", path.display()))?;
    Ok(value.contains_key("vco"))
}

fn build_vco(description: &Path, out: &Path, devices: &Path) -> Result<(), String> {
    let vco = Vco::read(description)?;
    let source = description.display().to_string();
    let path = out.join("spice").join(format!("{}.spice", vco.name));
    write(&path, &vco.schematic(&source))?;
    for (line, prefix) in vco.lines() {
        let length = line.marked_length_um() + line.lead_length_um();
        println!("{prefix:<4} {:<5} um strip, {:>6.1} um loop side, {length:>6.1} um of line", line.width_um, line.outer_width_um.unwrap_or(0.0));
    }
    println!("wrote {}", path.display());

    let drawn = layout::draw(&vco, &vco.layout, devices)?;
    let gds = out.join("gds").join(format!("{}.gds", vco.name));
    std::fs::create_dir_all(gds.parent().unwrap()).map_err(|error| format!("{}: {error}", out.display()))?;
    drawn.drawing.write_gds(&gds)?;
    write(&out.join("layout").join(format!("{}_leads.csv", vco.name)), &drawn.lead_table(&source))?;
    write(&out.join("layout").join(format!("{}_cells.csv", vco.name)), &drawn.cell_table(&source))?;
    drawn.cell_metal.write_gds(&out.join("layout").join(format!("{}_cells.gds", vco.name)))?;
    write(&out.join("lef").join(format!("{}.lef", vco.name)), &lef::write(&drawn.drawing)?)?;
    let wiring = out.join("magic").join(format!("{}_wiring", vco.name));
    std::fs::create_dir_all(&wiring).map_err(|error| format!("{}: {error}", wiring.display()))?;
    drawn.without_lines(&format!("{}_wiring", vco.name)).write_gds(&wiring.join(format!("{}_wiring.gds", vco.name)))?;
    let bounds = drawn.drawing.bounding_box().ok_or("the VCO layout is empty")?;
    println!("wrote {}, {:.1} x {:.1} um, {} RF lead pieces", gds.display(), bounds.width() as f64 / 1e3, bounds.height() as f64 / 1e3, drawn.leads.len());
    Ok(())
}

fn row(cells: &[(&str, String)]) -> Vec<(String, String)> {
    cells.iter().map(|(key, value)| (key.to_string(), value.clone())).collect()
}

fn size_vco(description: &Path, devices: &Path, against: Option<&Path>, listed: Option<&Path>) -> Result<(), String> {
    let vco = Vco::read(description)?;
    let table_of_devices = DeviceTable::read(devices)?;
    let corners = sizing::size(&vco, &table_of_devices)?;
    let frequency = vco.design_frequency_ghz * 1e9;
    let lines = vco.lines();
    println!("Hand sizing of {} from {} and {}", vco.name, description.display(), devices.display());
    println!(
        "L_B {:.2} rad and L_E {:.2} rad at {} GHz\n",
        sizing::electrical_length_rad(&lines[0].0.model_line(), frequency),
        sizing::electrical_length_rad(&lines[1].0.model_line(), frequency),
        vco.design_frequency_ghz
    );

    println!("DC (the PMOS mirror of the PTAT current is taken as exact; the device table holds no PMOS)");
    let dc: Vec<_> = corners
        .iter()
        .map(|corner| {
            let point = corner.operating;
            row(&[
                ("corner", corner.corner.clone()),
                ("iref_ma", format!("{:.3}", point.reference_ma)),
                ("side_ma", format!("{:.2}", point.side_ma)),
                ("vb1_v", format!("{:.3}", point.vb1)),
                ("tank_v", format!("{:.3}", point.tank)),
                ("vb2_v", format!("{:.3}", point.vb2)),
                ("collector_v", format!("{:.3}", point.collector)),
                ("vce_core_v", format!("{:.3}", point.vce_core)),
                ("vce_buffer_v", format!("{:.3}", point.vce_buffer)),
                ("vce_ref_v", format!("{:.3}", point.vce_reference)),
                ("idd_ma", format!("{:.2}", point.idd_ma)),
                ("rise_k", format!("{:.1}", point.rise_k)),
            ])
        })
        .collect();
    print!("{}", table(&dc));

    println!(
        "\nSMALL AND LARGE SIGNAL (emitter fundamental {} times the side current; the limiter clamps the base at half its Vbe at that current on {} emitters)",
        sizing::EMITTER_FUNDAMENTAL, vco.transistors.limiter_emitters
    );
    let mut signal = Vec::new();
    for corner in &corners {
        for end in &corner.ends {
            let swing = end.swing;
            let number = |value: Option<f64>, digits: usize| value.map_or("-".to_string(), |value| format!("{value:.digits$}"));
            signal.push(row(&[
                ("corner", corner.corner.clone()),
                ("vtune", format!("{}", end.vtune)),
                ("zero_ghz", number(end.zero_ghz, 2)),
                ("r1_ohm", format!("{:.1}", end.r1_ohm)),
                ("r2_ohm", format!("{:.2}", end.r2_ohm)),
                ("startup", format!("{:.2}", end.startup_ratio)),
                ("cm_ratio", format!("{:.2}", end.common_ratio)),
                ("tank_v", number(swing.map(|swing| swing.tank_v), 2)),
                ("base_v", number(swing.map(|swing| swing.base_v), 2)),
                ("gate_v", number(swing.map(|swing| swing.gate_v), 2)),
                ("clamp_v", number(swing.map(|swing| swing.clamp_v), 2)),
                ("vox_peak_v", number(swing.map(|swing| swing.oxide_peak_v), 2)),
                ("core_vbc_v", number(end.core_vbc_peak_v, 3)),
                ("buffer_vbc_v", number(end.buffer_vbc_peak_v, 3)),
                ("limited_by", swing.map_or("-", |swing| if swing.limited { "limiter" } else { "current" }).to_string()),
            ]));
        }
    }
    print!("{}", table(&signal));

    println!("\nOUTPUT (the same fundamental through the buffer into L_C1, the collector shunt and both port branches; port power of the weaker branch)");
    let mut outputs = Vec::new();
    for corner in &corners {
        for end in &corner.ends {
            let Some(out) = end.output else { continue };
            outputs.push(row(&[
                ("corner", corner.corner.clone()),
                ("vtune", format!("{}", end.vtune)),
                ("core_collector_v", format!("{:.2}", out.core_collector_v)),
                ("buffer_collector_v", format!("{:.2}", out.buffer_collector_v)),
                ("buffer_headroom_v", format!("{:.2}", out.buffer_headroom_v)),
                ("port_dbm", format!("{:.1}", out.port_dbm)),
                ("cpi_ff", format!("{:.1}", corner.cpi_effective_ff)),
            ]));
        }
    }
    print!("{}", table(&outputs));

    println!("\nTUNING (at least 14 % at every corner before layout)");
    let mut short = 0;
    for corner in &corners {
        let tuning = corner.tuning_pct();
        let ok = tuning >= 14.0;
        short += usize::from(!ok);
        println!("{}  {}  {:.2} % around {:.2} GHz", if ok { "PASS" } else { "FAIL" }, corner.corner, tuning, corner.centre_ghz());
    }

    println!("\nVARACTOR BANK AT 38 GHZ ({} fingers, C_S {} um, gate at Vvar)", vco.varactor.fingers, vco.varactor.series_cap_um);
    let mut bank = Vec::new();
    for corner in sizing::CORNERS {
        let devices = &table_of_devices.corner[corner];
        let mut cells = vec![("corner", corner.to_string())];
        let series = sizing::mim_capacitance(vco.varactor.series_cap_um, devices.mim);
        for vtune in sizing::TUNE_ENDS {
            let gate = sizing::vvar(&vco, devices, vtune) - vtune;
            let (finger, q) = devices.varactor.at(vtune, gate)?;
            let bank_f = finger * 1e-15 * vco.varactor.fingers as f64;
            let with_series = bank_f * series / (bank_f + series);
            let end = if vtune == 0.0 { "vt0" } else { "vt2" };
            cells.push((if end == "vt0" { "vt0_bank_ff" } else { "vt2_bank_ff" }, format!("{:.1}", bank_f * 1e15)));
            cells.push((if end == "vt0" { "vt0_q" } else { "vt2_q" }, format!("{q:.1}")));
            cells.push((if end == "vt0" { "vt0_with_cs_ff" } else { "vt2_with_cs_ff" }, format!("{:.1}", with_series * 1e15)));
        }
        bank.push(row(&cells));
    }
    print!("{}", table(&bank));

    println!("\nPLANTED FAULTS");
    let mut faulted = Vec::new();
    let faults = sizing::faults(&vco)?;
    for fault in &faults {
        println!("{}: {}", fault.name, fault.note);
    }
    for fault in &faults {
        for corner in sizing::CORNERS {
            // A fault may take a device outside the measured table; that row says so instead of guessing.
            let cells = match sizing::size_corner(&fault.vco, &table_of_devices.corner[corner], corner) {
                Ok(sized) => [
                    format!("{:.2}", sized.centre_ghz()),
                    format!("{:.2}", sized.tuning_pct()),
                    format!("{:.2}", sized.ends.iter().map(|end| end.startup_ratio).fold(f64::INFINITY, f64::min)),
                    format!("{:.2}", sized.operating.side_ma),
                    String::new(),
                ],
                Err(error) => ["-".to_string(), "-".to_string(), "-".to_string(), "-".to_string(), error],
            };
            let [centre, tuning, startup, side, note] = cells;
            faulted.push(row(&[
                ("fault", fault.name.to_string()),
                ("corner", corner.to_string()),
                ("centre_ghz", centre),
                ("tuning_pct", tuning),
                ("startup_least", startup),
                ("side_ma", side),
                ("note", note),
            ]));
        }
    }
    print!("{}", table(&faulted));

    if let Some(folder) = against {
        println!();
        let known = match listed {
            Some(path) => judge::listed(&std::fs::read_to_string(path).map_err(|error| format!("{}: {error}", path.display()))?),
            None => Vec::new(),
        };
        compare_with_ngspice(&corners[0], folder, &known)?;
    }
    // The schematic's tran rows gate the tuning; this verdict is the hand model's own.
    if short > 0 {
        println!("\nthe hand sizing reaches 14 % of tuning at {} of 3 corners", 3 - short);
    }
    Ok(())
}

fn log_figures(path: &Path) -> Result<Vec<(String, f64)>, String> {
    let text = std::fs::read_to_string(path).map_err(|error| format!("{}: {error}", path.display()))?;
    let mut found = Vec::new();
    for line in text.lines() {
        let words: Vec<&str> = line.split_whitespace().collect();
        if let [name, "=", value] = words.as_slice() {
            if let Ok(number) = value.parse::<f64>() {
                found.push((name.to_string(), number));
            }
        }
    }
    Ok(found)
}

/// The hand DC point and the hand zero at tt, Vtune 0, against the same run's op and zin.
fn compare_with_ngspice(tt: &sizing::CornerSizing, folder: &Path, known: &[String]) -> Result<(), String> {
    let op = log_figures(&folder.join("op").join("tt_vtune_0.0").join("run.log"))?;
    let zin = log_figures(&folder.join("zin").join("tt_vtune_0.0").join("post.log"))?;
    let tran = log_figures(&folder.join("tran").join("tt").join("post.log"))?;
    let find = |found: &[(String, f64)], name: &str, source: &str| {
        found.iter().find(|(have, _)| have == name).map(|(_, value)| *value).ok_or_else(|| format!("the {source} run printed no {name}"))
    };
    let end = &tt.ends[0];
    let greatest = |value: &dyn Fn(&sizing::TuneEnd) -> Option<f64>, pick: fn(f64, f64) -> f64, start: f64| {
        tt.ends.iter().map(value).try_fold(start, |best, value| value.map(|value| pick(best, value)))
    };
    let hand_oxide = greatest(&|end| end.swing.map(|swing| swing.oxide_peak_v), f64::max, f64::NEG_INFINITY).ok_or("the hand sizing has no swing at tt")?;
    let hand_dbm = greatest(&|end| end.output.map(|out| out.port_dbm), f64::min, f64::INFINITY).ok_or("the hand sizing has no output at tt")?;
    let hand_power = 1e-3 * 10f64.powf(hand_dbm / 10.0);
    let checks = [
        ("tank_v", tt.operating.tank, find(&op, "tank_v", "op")?, Some(10.0), None),
        ("idd_op_ma", tt.operating.idd_ma, find(&op, "idd_op_ma", "op")?, Some(15.0), None),
        ("f_zero_ghz", end.zero_ghz.unwrap_or(0.0), find(&zin, "f_zero_ghz", "zin")?, Some(10.0), None),
        ("startup_ratio", end.startup_ratio, find(&zin, "startup_ratio", "zin")?, None, Some(2.0)),
        ("vox_max_v", hand_oxide, find(&tran, "vox_max_v", "tran")?, Some(15.0), None),
        // Power in W, so that a factor of 2 is 3 dB; a voltage off by 2 reads 6 dB off and fails.
        ("pout_w", hand_power, 1e-3 * 10f64.powf(find(&tran, "pout_dbm", "tran")? / 10.0), None, Some(2.0)),
    ];
    let checks_count = checks.len();
    let mut failed = 0;
    let mut missed = 0;
    println!("AGAINST NGSPICE (tt, Vtune 0 V, {})", folder.display());
    for (name, hand, simulated, limit, factor) in checks {
        let ok = sizing::agrees(hand, simulated, limit, factor)?;
        let miss = !ok && known.contains(&format!("hand {name}"));
        failed += usize::from(!ok && !miss);
        missed += usize::from(miss);
        let bound = limit.map_or_else(|| format!("within a factor of {}", factor.unwrap_or(0.0)), |limit| format!("within {limit} %"));
        let verdict = if ok { "PASS" } else if miss { "MISS" } else { "FAIL" };
        println!("{verdict}  {name}  hand {hand:.4}, ngspice {simulated:.4} ({bound})");
    }
    // Printed beside the run and not held: the tran takes these over the steady window, the hand figure at the
    // assumed emitter fundamental, and the difference of two near-equal voltages magnifies either error.
    let hand_core_vbc = greatest(&|end| end.core_vbc_peak_v, f64::max, f64::NEG_INFINITY).ok_or("the hand sizing has no core Vbc at tt")?;
    let hand_buffer_vbc = greatest(&|end| end.buffer_vbc_peak_v, f64::max, f64::NEG_INFINITY).ok_or("the hand sizing has no buffer Vbc at tt")?;
    for (name, hand) in [("vbc_max_v", hand_core_vbc), ("buffer_vbc_max_v", hand_buffer_vbc)] {
        println!("INFO  {name}  hand {hand:.4}, ngspice {:.4} (not held)", find(&tran, name, "tran")?);
    }
    println!("{} passed, {failed} failed, {missed} listed misses, which do not fail the run", checks_count - failed - missed);
    if failed > 0 {
        Err(format!("{failed} hand figures disagree with ngspice"))
    } else {
        Ok(())
    }
}

fn build(description: &Path, out: &Path, devices: &Path) -> Result<(), String> {
    if is_vco(description)? {
        return build_vco(description, out, devices);
    }
    let primitives = Primitives::read(description)?;
    let source = description.display().to_string();
    let mut rows = Vec::new();
    let count = primitives.tfmsl.len();
    for (index, line) in primitives.tfmsl.iter().enumerate() {
        let drawing = line.draw();
        let name = &line.name;
        let gds = out.join("gds").join(format!("{name}.gds"));
        std::fs::create_dir_all(gds.parent().unwrap()).map_err(|error| format!("{}: {error}", out.display()))?;
        drawing.write_gds(&gds)?;
        write(&out.join("spice").join(format!("{name}.spice")), &line.schematic(&source))?;
        write(&out.join("pex").join(format!("{name}.spice")), &line.extracted(&drawing)?)?;
        write(&out.join("lef").join(format!("{name}.lef")), &lef::write(&drawing)?)?;
        let bounds = drawing.bounding_box().expect("a drawn cell");
        eprintln!("[{}/{count}] {name}", index + 1);
        rows.push(vec![
            ("cell".to_string(), name.clone()),
            ("shape".to_string(), format!("{:?}", line.shape).to_lowercase()),
            ("w_um".to_string(), format!("{}", line.width_um)),
            ("length_um".to_string(), format!("{:.1}", line.marked_length_um() + line.lead_length_um())),
            ("size_um".to_string(), format!("{:.1} x {:.1}", bounds.width() as f64 / 1e3, bounds.height() as f64 / 1e3)),
            ("shapes".to_string(), format!("{}", drawing.shapes.len())),
        ]);
    }
    if !rows.is_empty() {
        print!("{}", table(&rows));
    }
    let cells = primitives.cells();
    let mut described = Vec::new();
    for (index, cell) in cells.iter().enumerate() {
        let drawing = cell.draw(devices)?;
        let name = cell.name();
        let gds = out.join("gds").join(format!("{name}.gds"));
        std::fs::create_dir_all(gds.parent().unwrap()).map_err(|error| format!("{}: {error}", out.display()))?;
        drawing.write_gds(&gds)?;
        write(&out.join("spice").join(format!("{name}.spice")), &cell.schematic(&source))?;
        write(&out.join("lef").join(format!("{name}.lef")), &lef::write(&drawing)?)?;
        let bounds = drawing.bounding_box().expect("a drawn cell");
        eprintln!("[{}/{}] {name}", index + 1, cells.len());
        let mut row = cell.describe();
        row.push(("size_um".to_string(), format!("{:.2} x {:.2}", bounds.width() as f64 / 1e3, bounds.height() as f64 / 1e3)));
        described.push(row);
    }
    if !described.is_empty() {
        print!("{}", table(&described));
    }
    println!("built {} cells into {}", count + cells.len(), out.display());
    Ok(())
}

fn device_list(descriptions: &[PathBuf], out: &Path) -> Result<(), String> {
    let mut requests = Vec::new();
    for description in descriptions {
        if is_vco(description)? {
            requests.extend(layout::Cells::of(&Vco::read(description)?).devices());
        } else {
            requests.extend(Primitives::read(description)?.devices());
        }
    }
    let text = pcell::list(&requests)?;
    write(out, &text)?;
    println!("{} device cells listed in {}", text.lines().count(), out.display());
    Ok(())
}

fn main() -> ExitCode {
    let arguments = Arguments::parse();
    let result = match arguments.command {
        Action::Build { description, out, devices } => build(&description, &out, &devices),
        Action::Pcells { descriptions, out } => device_list(&descriptions, &out),
        Action::Size { description, devices, against, listed } => match is_vco(&description) {
            Ok(true) => size_vco(&description, &devices, against.as_deref(), listed.as_deref()),
            Ok(false) => Primitives::read(&description).map(|primitives| {
                print!("{}", table(&primitives.tfmsl.iter().map(tfmsl::describe).collect::<Vec<_>>()));
            }),
            Err(error) => Err(error),
        },
        Action::Model { out, sections } => {
            if sections == 0 {
                Err("the model needs at least one section".to_string())
            } else {
                write(&out, &spice::model_file(sections))
            }
        }
        Action::Bench { description, cell, out } => {
            let source = description.display().to_string();
            match is_vco(&description) {
                Ok(true) => Vco::read(&description).and_then(|vco| write(&out, &vco.deck(&cell, &source)?)),
                Ok(false) => Primitives::read(&description).and_then(|primitives| write(&out, &bench::tfmsl_deck(primitives.find(&cell)?, &source))),
                Err(error) => Err(error),
            }
        }
        Action::Run { deck, includes, folder, expected } => {
            let includes: Vec<&Path> = includes.iter().map(PathBuf::as_path).collect();
            let wanted: Vec<&str> = expected.iter().map(String::as_str).collect();
            bench::run(&deck, &includes, &folder, &wanted).and_then(|found| {
                let text: String = found.iter().map(|(name, value)| format!("{name} = {value}\n")).collect();
                print!("{text}");
                write(&folder.join("figures.txt"), &text)
            })
        }
        Action::Judge { figures, limits, bench, expected, listed } => judge_figures(&figures, &limits, &bench, &expected, listed.as_deref()),
        Action::Line { width, frequency } => line_values(width, frequency),
        Action::Capacitance { description, magic, plate } => compare_capacitance(&description, &magic, &plate),
        Action::Wiring { whole, without_lines } => wiring_sums(&whole, &without_lines),
        Action::Ladder { description, cell, figures, svg, resonance } => ladder_errors(&description, &cell, figures.as_deref(), svg.as_deref(), resonance.as_deref()),
    };
    match result {
        Ok(()) => ExitCode::SUCCESS,
        Err(error) => {
            eprintln!("spirelay: {error}");
            ExitCode::FAILURE
        }
    }
}
