use clap::{Parser, Subcommand};
use spirelay::bench;
use spirelay::description::Primitives;
use spirelay::{lef, spice, tfmsl};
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
    },
    /// Print the closed-form line values of every described cell
    Size { description: PathBuf },
    /// Write the inductor2 line model
    Model {
        #[arg(long)]
        out: PathBuf,
        #[arg(long, default_value_t = bench::LADDER_SECTIONS)]
        sections: usize,
        #[arg(long, default_value_t = 38.0)]
        frequency_ghz: f64,
    },
    /// Write the ladder bench for one described cell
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

fn build(description: &Path, out: &Path) -> Result<(), String> {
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
        write(&out.join("pex").join(format!("{name}.spice")), &line.extracted(&source))?;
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
    print!("{}", table(&rows));
    println!("built {count} cells into {}", out.display());
    Ok(())
}

fn main() -> ExitCode {
    let arguments = Arguments::parse();
    let result = match arguments.command {
        Action::Build { description, out } => build(&description, &out),
        Action::Size { description } => Primitives::read(&description).map(|primitives| {
            print!("{}", table(&primitives.tfmsl.iter().map(tfmsl::describe).collect::<Vec<_>>()));
        }),
        Action::Model { out, sections, frequency_ghz } => {
            if sections == 0 || !(frequency_ghz > 0.0 && frequency_ghz.is_finite()) {
                Err("the model needs at least one section and a positive frequency".to_string())
            } else {
                write(&out, &spice::model_file(sections, frequency_ghz * 1e9))
            }
        }
        Action::Bench { description, cell, out } => {
            Primitives::read(&description).and_then(|primitives| write(&out, &bench::tfmsl_deck(primitives.find(&cell)?, &description.display().to_string())))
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
    };
    match result {
        Ok(()) => ExitCode::SUCCESS,
        Err(error) => {
            eprintln!("spirelay: {error}");
            ExitCode::FAILURE
        }
    }
}
