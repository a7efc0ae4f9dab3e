SPIRELAY := target/release/spirelay
PYTHON_EXE ?= python3
CELLS := $(shell sed -n 's/^name = "\(.*\)"/\1/p' primitives/tfmsl.toml)
BENCH_CELL := tfmsl_w5_a160

.PHONY: all build views size bench check-layout test-rust test-checks test signoff pending clean

all: build size

$(SPIRELAY): Cargo.toml Cargo.lock spirelay/Cargo.toml $(wildcard spirelay/src/*.rs spirelay/src/bin/*.rs)
	cargo build --release --locked

# VIEWS
# Everything is written under build/; `make views` copies the generated views that are committed.
build: $(SPIRELAY)
	$(SPIRELAY) build primitives/tfmsl.toml --out build
	$(SPIRELAY) model --out build/models/inductor2.spice
	$(SPIRELAY) bench primitives/tfmsl.toml $(BENCH_CELL) --out build/benches/tfmsl.sp
	$(SPIRELAY) ladder primitives/tfmsl.toml $(BENCH_CELL) --svg build/doc/tfmsl_ladder_error.svg

views: build
	cp build/models/inductor2.spice models/inductor2.spice
	cp build/benches/tfmsl.sp benches/tfmsl.sp
	cp build/lef/*.lef lef/
	cp build/doc/tfmsl_ladder_error.svg doc/

size: $(SPIRELAY)
	$(SPIRELAY) size primitives/tfmsl.toml

# BENCH
# signoff can't simulate the inductor cells (see signoff/pending), so the same deck runs here on the same netlists.
bench: build
	$(SPIRELAY) run benches/tfmsl.sp --include models/inductor2.spice --include build/pex/$(BENCH_CELL).spice \
		--folder build/bench/tfmsl --expect ladder_error_pct --expect ladder5_error_pct
	$(SPIRELAY) judge build/bench/tfmsl/figures.txt --limits signoff/primitives.limits.toml --bench tfmsl \
		--expect "ladder5_error_pct > 3" --listed tests/misses
	$(SPIRELAY) ladder primitives/tfmsl.toml $(BENCH_CELL) --figures build/bench/tfmsl/figures.txt

# OWN CHECKS
check-layout: build
	$(PYTHON_EXE) checks/tfmsl.py --gds build/gds --schematic build/spice --extracted build/pex $(CELLS)

test-rust:
	cargo test --release --locked

test-checks: $(SPIRELAY)
	$(PYTHON_EXE) -m unittest -v tests/test_tfmsl_check.py

# SIGN-OFF
pending:
	@echo "signoff/pending:"
	@cat signoff/pending

signoff: build
	signoff run signoff/primitives.toml

test: pending test-rust build check-layout test-checks bench signoff

clean:
	rm -rf build
