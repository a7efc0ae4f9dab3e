SPIRELAY := target/release/spirelay
PYTHON_EXE ?= python3
SOLVER_PYTHON ?= build/solver/bin/python
KPEX := build/kpex/bin/kpex
KPEX_PYTHON ?= /root/.pyenv/versions/3.12.1/bin/python
CELLS := $(shell sed -n 's/^name = "\(.*\)"/\1/p' primitives/tfmsl.toml)
PRIMITIVES := $(filter-out primitives/tfmsl.toml,$(wildcard primitives/*.toml))
RING_CELLS := $(shell sed -n 's/^name = "\(.*\)"/\1/p' primitives/guard_ring.toml)
RPPD_CELLS := $(shell sed -n 's/^name = "\(.*\)"/\1/p' primitives/rppd_bias.toml)
BENCH_CELL := tfmsl_w5_a160
# The longest loop of the sweep, where the 5-section ladder resonates lowest
LONGEST_LOOP := tfmsl_w5_a200
DESIGN := designs/vco38.toml
VCO_BENCHES := zin op tran heat mc

.PHONY: all build views size bench field solver kpex pex test-pex check-layout check-vco-layout check-vco-leads check-capacitance vco-capacitance test-rust test-checks test-field test-benches test signoff signoff-vco pending clean

all: build size

$(SPIRELAY): Cargo.toml Cargo.lock spirelay/Cargo.toml $(shell find spirelay/src -name '*.rs')
	cargo build --release --locked

# VIEWS
# Everything is written under build/; `make views` copies the generated views that are committed.
# The kit's PCell library writes its modules to fixed names in the temporary folder and deletes them, so
# builds running side by side (signoff's faults) would race there; each build gets a folder of its own.
build: $(SPIRELAY)
	rm -rf build/gds build/spice build/pex build/lef build/pcells
	$(SPIRELAY) pcells $(PRIMITIVES) $(DESIGN) --out build/pcells/list.txt
	@if [ -s build/pcells/list.txt ]; then \
		echo "klayout: device cells of build/pcells/list.txt"; \
		mkdir -p build/pcells/tmp; \
		TMPDIR=$$PWD/build/pcells/tmp KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r pcells/devices.py \
			-rd list=build/pcells/list.txt -rd out=build/pcells > build/pcells/devices.log 2>&1 || \
			{ cat build/pcells/devices.log; exit 1; }; \
	fi
	$(SPIRELAY) build primitives/tfmsl.toml --out build
	@for description in $(PRIMITIVES); do $(SPIRELAY) build $$description --out build || exit 1; done
	$(SPIRELAY) model --out build/models/inductor2.spice
	$(SPIRELAY) bench primitives/tfmsl.toml $(BENCH_CELL) --out build/benches/tfmsl.sp
	$(SPIRELAY) ladder primitives/tfmsl.toml $(BENCH_CELL) --svg build/doc/tfmsl_ladder_error.svg
	$(SPIRELAY) ladder primitives/tfmsl.toml $(LONGEST_LOOP) --resonance build/doc/tfmsl_ladder_resonance.svg
	$(SPIRELAY) build $(DESIGN) --out build
	@for bench in $(VCO_BENCHES); do $(SPIRELAY) bench $(DESIGN) $$bench --out build/benches/vco_$$bench.sp || exit 1; done

views: build
	cp build/models/inductor2.spice models/inductor2.spice
	cp build/benches/tfmsl.sp benches/tfmsl.sp
	rm -f lef/*.lef
	cp build/lef/*.lef lef/
	cp build/doc/tfmsl_ladder_error.svg build/doc/tfmsl_ladder_resonance.svg doc/
	cp build/benches/vco_*.sp benches/
	mkdir -p layout
	cp build/layout/vco_leads.csv build/layout/vco_cells.csv layout/

# `make devices` first when the decks in benches/devices change
views-devices: devices
	cp build/models/devices.toml models/devices.toml

size: $(SPIRELAY)
	$(SPIRELAY) size primitives/tfmsl.toml
	$(SPIRELAY) size $(DESIGN)

# BENCH
# signoff can't simulate the inductor cells (see signoff/pending), so the same deck runs here on the same netlists.
# The committed deck measures the L_B-like line; every other cell of the sweep gets a deck of its own.
bench: build
	$(SPIRELAY) run benches/tfmsl.sp --include models/inductor2.spice --include build/pex/$(BENCH_CELL).spice \
		--folder build/bench/$(BENCH_CELL) --expect ladder_error_pct --expect ladder5_error_pct
	$(SPIRELAY) judge build/bench/$(BENCH_CELL)/figures.txt --limits signoff/primitives.limits.toml --bench tfmsl \
		--expect "ladder5_error_pct > 3" --listed tests/misses
	$(SPIRELAY) ladder primitives/tfmsl.toml $(BENCH_CELL) --figures build/bench/$(BENCH_CELL)/figures.txt
	@for cell in $(filter-out $(BENCH_CELL),$(CELLS)); do \
		echo "bench tfmsl on $$cell"; \
		$(SPIRELAY) bench primitives/tfmsl.toml $$cell --out build/benches/tfmsl_$$cell.sp && \
		$(SPIRELAY) run build/benches/tfmsl_$$cell.sp --include models/inductor2.spice --include build/pex/$$cell.spice \
			--folder build/bench/$$cell --expect ladder_error_pct --expect ladder5_error_pct > /dev/null && \
		$(SPIRELAY) judge build/bench/$$cell/figures.txt --limits signoff/primitives.limits.toml --bench tfmsl && \
		$(SPIRELAY) ladder primitives/tfmsl.toml $$cell --figures build/bench/$$cell/figures.txt || exit 1; \
	done

# OWN CHECKS
check-layout: build
	$(PYTHON_EXE) checks/tfmsl.py --gds build/gds --schematic build/spice --extracted build/pex $(CELLS)
	$(PYTHON_EXE) checks/guard_ring.py --gds build/gds $(RING_CELLS)
	$(PYTHON_EXE) checks/rppd_bias.py --gds build/gds $(RPPD_CELLS)

check-vco-layout: build
	$(PYTHON_EXE) checks/vco_layout.py --gds build/gds/vco.gds --cell vco \
		--cells build/layout/vco_cells.csv --leads build/layout/vco_leads.csv --listed tests/misses

# Lead inductance that no line's lead= carries is invisible to the post-layout simulation, so it is bounded here.
check-vco-leads: build
	$(PYTHON_EXE) checks/vco_leads.py --gds build/gds/vco.gds --cell vco --leads build/layout/vco_leads.csv \
		--cell-metal build/layout/vco_cells.gds --design $(DESIGN) --listed tests/misses

# Magic's capacitance stands in for signoff's pex item, which can't judge the inductor cells.
check-capacitance: build
	@for cell in $(CELLS); do \
		mkdir -p build/magic/$$cell; \
		(cd build/magic/$$cell && SPIRELAY_CELL=$$cell SPIRELAY_GDS=../../gds/$$cell.gds \
			magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
			../../../extract/magic_cap.tcl > magic.log 2>&1) || { echo "magic failed on $$cell"; exit 1; }; \
	done
	$(SPIRELAY) capacitance primitives/tfmsl.toml --magic build/magic --plate $(BENCH_CELL)

# The VCO's wiring capacitance by Magic, whole and without its lines: what signoff's pex counts, and what the
# project's extraction, which leaves the lines to their model, will hold.
vco-capacitance: build
	@for cell in vco vco_wiring; do \
		gds=$$PWD/build/gds/vco.gds; [ $$cell = vco ] || gds=$$PWD/build/magic/vco_wiring/vco_wiring.gds; \
		mkdir -p build/magic/$$cell; \
		(cd build/magic/$$cell && SPIRELAY_CELL=$$cell SPIRELAY_GDS=$$gds \
			magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
			../../../extract/magic_cap.tcl > magic.log 2>&1) || { echo "magic failed on $$cell"; exit 1; }; \
	done
	$(SPIRELAY) wiring --whole build/magic/vco/vco.magic.spice --without-lines build/magic/vco_wiring/vco_wiring.magic.spice

# FIELD SOLUTION
# The kit's typical stack, solved in 2D, against the closed form at the widths of the sweep.
solver: $(SOLVER_PYTHON)

$(SOLVER_PYTHON): extract/requirements.txt
	rm -rf build/solver
	python3 -m venv build/solver
	build/solver/bin/pip install --quiet --disable-pip-version-check -r extract/requirements.txt

field: $(SPIRELAY) $(SOLVER_PYTHON)
	$(SOLVER_PYTHON) extract/tfmsl_field.py --width 2 5 10 20

# EXTRACTION
# klayout-pex in a venv of its own, on the Python that it was tried with.
kpex: $(KPEX)

$(KPEX): extract/requirements-kpex.txt
	rm -rf build/kpex
	$(KPEX_PYTHON) -m venv build/kpex
	build/kpex/bin/pip install --quiet --disable-pip-version-check -r extract/requirements-kpex.txt

# kpex writes its capacitance table and then stops on the kit's inductor class, which its tech has no model for;
# that one stop is let through, and the writer refuses a missing table or one without capacitors.
# The device list comes from the kit's deck without simplification, which keeps each varactor finger a device.
pex: build $(KPEX)
	mkdir -p build/pex
	$(KPEX) extract --pdk ihp-sg13g2 --gds build/gds/vco.gds --schematic build/spice/vco.spice --cell vco \
		--2.5D --blackbox true --threads 1 --out-dir build/pex/kpex > build/pex/kpex.log 2>&1 || \
		grep -q "inductor ([0-9]* devices): no mapping" build/pex/kpex.log || { tail -20 build/pex/kpex.log; exit 1; }
	python3 $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py --layout=build/gds/vco.gds \
		--netlist=build/spice/vco.spice --topcell=vco --run_mode=flat --no_simplify --net_only --top_lvl_pins \
		--run_dir=build/pex/lvs > build/pex/lvs.log 2>&1 || { tail -20 build/pex/lvs.log; exit 1; }
	python3 checks/vco_fingers.py --layout build/pex/lvs/vco_extracted.cir --schematic build/spice/vco.spice
	python3 extract/vco_pex.py --schematic build/spice/vco.spice --table build/pex/kpex/vco__vco/vco_k25d_pex_netlist.csv \
		--leads build/layout/vco_leads.csv --out build/pex/vco.spice

test-pex:
	python3 -m unittest -v tests/test_kpex_wiring.py tests/test_vco_fingers.py tests/test_vco_pex.py

# The measurement scripts of the VCO benches, on generated and planted inputs
test-benches:
	python3 -m unittest -v tests/test_vco_zin_post.py tests/test_vco_tran_post.py tests/test_vco_mc_post.py tests/test_vco_zero.py tests/test_vco_lead_sensitivity.py tests/test_vco_matching_line.py

test-field: $(SOLVER_PYTHON)
	$(SOLVER_PYTHON) -m unittest -v tests/test_tfmsl_field.py

test-rust:
	cargo test --release --locked

test-checks: $(SPIRELAY)
	$(PYTHON_EXE) -m unittest -v tests/test_tfmsl_check.py tests/test_guard_ring_check.py tests/test_rppd_bias_check.py \
		tests/test_vco_layout_check.py tests/test_vco_leads_check.py

# DEVICES
# Each run has a folder of its own, because the decks include corner.inc from the working directory.
DEVICE_BENCHES := hbt varactor mim rppd nmos
DEVICE_CORNERS := tt slow_hot fast_cold

.PHONY: devices test-devices

devices:
	@test -n "$(PDK_ROOT)" || { echo "devices: PDK_ROOT is not set"; exit 1; }
	rm -rf build/devices build/models/devices.toml
	@for bench in $(DEVICE_BENCHES); do for corner in $(DEVICE_CORNERS); do \
		mkdir -p build/devices/$$bench/$$corner && \
		cp benches/devices/corners/$$corner.inc build/devices/$$bench/$$corner/corner.inc && \
		cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/devices/$$bench/$$corner/ || exit 1; \
	done; done
	@for bench in $(DEVICE_BENCHES); do for corner in $(DEVICE_CORNERS); do echo $$bench $$corner; done; done | \
		xargs -P 3 -n 2 sh -c 'cd build/devices/$$0/$$1 && \
			PDK_ROOT=$(PDK_ROOT) PDK=ihp-sg13g2 OMP_NUM_THREADS=1 ngspice -b ../../../../benches/devices/$$0.sp > ngspice.log 2>&1 || \
			{ echo "devices: ngspice failed on $$0 at $$1, see build/devices/$$0/$$1/ngspice.log"; exit 1; }'
	python3 extract/device_table.py build/devices --out build/models/devices.toml

test-devices:
	python3 -m unittest -v tests/test_device_table.py

# SIGN-OFF
pending:
	@echo "signoff/pending:"
	@cat signoff/pending

signoff: build
	signoff run signoff/primitives.toml

# The VCO: every row at three corners on its schematic, then the layout (DRC, LVS, LEF, its faults and the extracted netlist).
signoff-vco: build devices pex
	signoff run signoff/vco_schematic.toml
	python3 checks/vco_zero.py
	$(SPIRELAY) size $(DESIGN) --against build/signoff/vco-schematic/spec --listed tests/misses
	signoff run signoff/vco.toml

test: pending test-rust build check-layout check-vco-layout check-vco-leads check-capacitance vco-capacitance test-checks test-field field test-benches test-devices test-pex bench signoff signoff-vco

clean:
	rm -rf build
