# spirelay

spirelay is a Rust library of RF layout primitives for IHP SG13G2 and the millimetre-wave VCO built from them. One typed description of each primitive gives its SPICE subcircuit, its GDS and its LEF. The first primitive is the thin-film microstrip line (TFMSL): a TopMetal2 strip over a slotted Metal1 plane, drawn as a square one-turn loop or a straight strip inside the kit's IND marker, with a ptap ring and the no-fill layers. The device primitives (guard ring, HBT pair, varactor array, differential varactor pair, tail mirror, PMOS mirror, MIM bypass and rppd bias) place the kit's PCells and draw their own wiring. The VCO (`designs/vco38.toml`) has a schematic with its zin, op and tran benches, and a layout drawn from the same description through the primitives' writers, DRC clean and LVS matched (`doc/vco_layout.rst`). Each output reaches its pin through a 50 ohm port line, and both halves' varactors share one differential bank on the axis. `make pex` writes the VCO's extracted netlist `build/pex/vco.spice`: the schematic's devices with the leads that the layout counts, and klayout-pex's wiring capacitance between the schematic's nets. It carries no wire resistance yet.

## Set-up

On a fresh machine, from a clone:

```
make        # builds every layout and netlist from source and prints a table of them
make test   # passes the tests: Rust, own layout checks, the ladder bench and signoff
```

`make test` runs, in order: the Rust tests, the build, the own layout checks of the primitive sweep (`make check-layout`) and of the VCO block (`make check-vco-layout`, plane, carried leads, ring and rppd ties; `make check-vco-leads`, the RF leads), the Magic capacitance checks (`make check-capacitance` on the lines, `make vco-capacitance` on the VCO whole and without its lines), the tests of the own checks, the tests of the field solver (`make test-field`), the field solution of the line against the closed form (`make field`), the tests of the VCO benches' measurement scripts (`make test-benches`), the tests of the device table's generator (`make test-devices`), the tests of the extraction's writer and its own checks (`make test-pex`), the ladder bench on every cell (`make bench`), `signoff run signoff/primitives.toml` and `make signoff-vco`: the device decks (`make devices`), `signoff run signoff/vco_schematic.toml` (the VCO's rows at three corners on its schematic, with the faults planted in the description), the hand sizing held against that run, `make pex` (the extracted netlist, with the varactor finger check and the plain wire against its hand calculation), and `signoff run signoff/vco.toml` (the layout: DRC, LVS, LEF, pex on the extracted netlist and the two layout faults). It prints `signoff/pending` first. `make` writes everything under `build/`. `make views` copies the generated views that are committed (`models/inductor2.spice`, `benches/tfmsl.sp`, `benches/vco_*.sp`, `lef/`, `layout/vco_*.csv`) after a change to the generator.

## Tools

| tool | used for |
|---|---|
| cargo and rustc | the library and the `spirelay` command |
| ngspice | the ladder bench |
| KLayout with its Python module (`$PYTHON_EXE`, default `python3`) | the own layout check and its tests |
| scikit-fem with NumPy and SciPy, from the Python package registry, in `build/solver` (`make solver`, pinned in `extract/requirements.txt`) | the 2D field solution of the line's cross-section |
| klayout-pex, from the Python package registry, in `build/kpex` (`make kpex`, pinned in `extract/requirements-kpex.txt`) | the VCO's wiring capacitance (its 2.5D engine) |
| `signoff`, with Magic, Netgen and KLayout | the project's sign-off |
| the IHP SG13G2 kit under `$PDK_ROOT` | layers, DRC and LVS decks, device models |

`signoff` is the tool that the project needs for sign-off, and only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending` with its reason.

The crates come from the Rust package registry: gds21 0.2, lef21 3.0.0-pre.2 (with rust_decimal for its numbers), serde with toml, and clap. Each is the crate that the architecture names.

## Layout of the repository

| path | holds |
|---|---|
| `spirelay/src/technology/` | the kit's layers, stack and design rules, the closed-form line and the chain-matrix ladder |
| `spirelay/src/primitives/` | the `Primitive` trait, the registry that reads the TOML descriptions, the kit PCell requests and one file for each primitive |
| `spirelay/src/views/` | the GDS, LEF and SPICE writers, the placing of cells in a block with its via stacks and routing channels, and the reading of Magic's extracted capacitance |
| `spirelay/src/vco/` | the VCO description, its cell and bench decks, its layout and its hand sizing |
| `spirelay/src/bench/` | the ladder bench deck, the ngspice runner and the judge of bench figures |
| `primitives/tfmsl.toml` | the TFMSL sweep, one `[[tfmsl]]` a cell |
| `primitives/guard_ring.toml`, `hbt_pair.toml`, `varactor_array.toml`, `varactor_pair.toml`, `tail_mirror.toml`, `pmos_mirror.toml`, `mim_bypass.toml`, `rppd_bias.toml` | the other sweeps of the primitive sign-off; cells that hold devices place the kit's PCells, which `pcells/devices.py` writes to `build/pcells/` |
| `designs/vco38.toml` | the 38 GHz VCO: transistors, lines, varactor, capacitors, bias network, and the layout's spacings and lead limits |
| `layout/vco_leads.csv`, `layout/vco_cells.csv` | the VCO's RF leads and the outlines of its cells (generated by `spirelay build`) |
| `layout/picture.py` | the floorplan picture of a block from its GDS, for `klayout -zz` |
| `benches/devices/`, `extract/device_table.py`, `models/devices.toml` | decks that measure the kit's devices at three corners, the script that tabulates them, and the table (generated; `make views-devices` after a change) |
| `benches/vco_*.sp`, `benches/vco_*_post.py` | the VCO benches (generated) and the scripts that measure their runs |
| `benches/vco_lead_sensitivity.py` | the schematic's frequency and clamp shift from a series inductor on each RF path, the port power and both saturation figures at three corners with one path's inductor (`--tran CASE=L`), or with the leads that the layout counts (`--counted layout/vco_leads.csv`, and `--add CASE=L` for the uncounted ones) |
| `benches/vco_matching_line.py` | the schematic with a matching line L_M drawn between the core collector and the buffer emitter, tran, zin and op at three corners, and the rows that it misses |
| `models/inductor2.spice` | the line model that the kit's `inductor2` device maps to (generated) |
| `benches/tfmsl.sp` | the ladder bench (generated) |
| `checks/tfmsl.py` | own layout check: plane and slits under the line, closed guard ring, loop length against the model, leads, straight line |
| `checks/guard_ring.py`, `checks/rppd_bias.py` | own checks of the lone guard rings (closed ptap ring) and of the rppd cells' substrate tie, which signoff's LVS does not compare |
| `checks/vco_layout.py` | own check of the VCO block: the plane under every line, its own leads and the TopMetal2 pieces that its lead= carries, slits along the strips, the ptap ring around every cell, and every rppd's substrate tie reaching GND; a `carried LINE` line of `tests/misses` is a known miss |
| `checks/vco_leads.py` | own check of the VCO's RF leads: every row of `layout/vco_leads.csv` drawn, every piece of RF metal that is neither a cell's own (`build/layout/vco_cells.gds`, the placed cells alone) nor a line's recorded in it, and the lead inductance that no line's `lead=` carries held to `[vco.layout.lead_limits_ph]` (a net of one half) and `[vco.layout.shared_lead_limits_ph]` (VTUNE, both banks); rows carried by `bias` (VTUNE from the axis to its pin) are recorded and not counted |
| `checks/vco_zero.py` | the VCO's X1 + X2 zero against its transient frequency at tt, within 5 %, after `signoff run signoff/vco_schematic.toml` |
| `checks/vco_fingers.py` | own check that the kit's LVS netlist without simplification holds every varactor finger of XVP and XVN apart, with the schematic's count, width and length |
| `extract/magic_cap.tcl` | Magic extraction of a cell's capacitance, for the own capacitance check |
| `extract/tfmsl_field.py` | 2D field solution of the line's cross-section from the kit's typical stack, against the closed form |
| `extract/kpex_wiring.py` | klayout-pex's capacitance table on the schematic's nets (substrate to GND, the line ports' LA and LB labels dropped, refused when a MIM cap was counted as wiring), and its sum against half of Magic's count of the whole block |
| `extract/vco_pex.py` | the writer of `build/pex/vco.spice`: the schematic's subcircuit with each line's `lead=` from the lead table, one capacitor per net pair from klayout-pex's table, and one plain wire (OUT1P) held within a factor of 1.4 of a plate and fringe calculation from the kit's typical stack |
| `lef/` | LEF abstracts (generated) |
| `signoff/` | configuration (`vco.toml` the layout, `vco_schematic.toml` the schematic, `vco.common.toml` their benches and own rows), the locked limits and the pending list |
| `tests/` | Python tests of the own check, test inputs in `tests/cases/`, listed misses in `tests/misses`, deliberate test bugs in `tests/faults/` |
| `doc/` | design notes, design review, CI time table |

## The spirelay command

| command | does |
|---|---|
| `spirelay build primitives/tfmsl.toml --out build` | GDS, schematic, extracted netlist and LEF of each cell |
| `spirelay pcells primitives/*.toml --out FILE` | the device cells that the described primitives need, one line each, for `pcells/devices.py` |
| `spirelay size primitives/tfmsl.toml` | closed-form line values of each cell |
| `spirelay line --width 5` | closed-form per-length values of one strip width, as `name = value` lines |
| `spirelay model --out FILE` | the `inductor2` ladder model |
| `spirelay bench primitives/tfmsl.toml CELL --out FILE` | the ladder bench for one cell |
| `spirelay build designs/vco38.toml --out build` | the VCO's schematic `build/spice/vco.spice`, its layout `build/gds/vco.gds` with its LEF, lead table and cell outlines, and the block without its lines for Magic |
| `spirelay size designs/vco38.toml [--against DIR [--listed FILE]]` | the VCO's hand sizing from `models/devices.toml` at three corners, and six of its figures at tt against a signoff run; a `hand FIGURE` line of the listed file is a known miss |
| `spirelay bench designs/vco38.toml BENCH --out FILE` | one VCO bench: zin, op, tran, heat or mc |
| `spirelay run DECK --include FILE ... --folder DIR --expect NAME ...` | runs a plain ngspice deck with the given models and cells, one thread, and reads its figures |
| `spirelay judge FIGURES --limits FILE --bench NAME` | holds the figures to the limits file and to own expectations |
| `spirelay ladder primitives/tfmsl.toml CELL --figures FILE` | the ladder error by chain matrices, compared with a bench run, and the first spurious resonance of ten and five sections (`--svg` plots the error, `--resonance` the shorted input impedance) |
| `spirelay wiring --whole FILE --without-lines FILE` | Magic's wiring capacitance of a block whole and without its lines, and the share against the half that signoff's pex asks |
| `spirelay capacitance primitives/tfmsl.toml --magic DIR --plate CELL` | holds each cell's model capacitance to at least what Magic extracted, and Magic's count on CELL to the strip's plate capacitance within 2 % |

A description that fails validation writes nothing and names every fault it found.

## A line description

```toml
[[tfmsl]]
name = "tfmsl_w5_a160"
shape = "loop"              # or "straight" with length_um
width_um = 5.0
outer_width_um = 160.0      # pin side
outer_depth_um = 160.0      # must equal the pin side
gap_um = 5.0
lead_um = 20.0              # each lead, outside the marker
plane_margin_um = 40.0      # at least four oxide heights
design_frequency_ghz = 38.0
```

Every field is required, unknown keys are refused, and a loop must be square, because the kit's LVS deck reads the loop diameter from the pin side only. A line on which the 10-section model would miss the ladder row is refused too; draw it as loops in series. The design notes are in `doc/tfmsl.rst`, `doc/primitives.rst`, `doc/bias_primitives.rst` and `doc/vco.rst`, the review table in `doc/design_review.rst`, and the CI time table in `doc/ci_time.rst`.
