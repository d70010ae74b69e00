# licpoly build and sign-off

CORNER ?= tt
CONFIG = signoff/licpoly.toml
PYTHON = .venv/bin/python
SECTIONS = pole1 pole2 pole3
GDS = $(SECTIONS:%=build/gds/%.gds)
SECTION ?= pole1
KLAYOUT_PYTHON ?= $(PYTHON_EXE)
ROW_BENCHES = response noise im3 supply startup function stability tune tune_logic
CROSSED_CORNERS = ss_cold_high ss_hot_high ff_cold_low ff_hot_low ss_cold_fast_passives ss_hot_fast_passives \
	ff_cold_slow_passives ff_hot_slow_passives
CROSSED_BENCHES = bias_block capbank_block ota_block stability

# Add the benches whose rows hold at the typical corner alone
ifeq ($(CORNER),tt)
ROW_BENCHES += midcode model tune_boundary
endif

.PHONY: setup test signoff check typical ota capbank bias tune crossed layout layout-plot layout-check section datasheet rtl-test clean

# Create the Python environment
setup: $(PYTHON)

$(PYTHON):
	python3 -m venv .venv
	$(PYTHON) -m pip install --quiet --no-cache-dir numpy scipy matplotlib pytest

# Run the measurement and trim tests
test: $(PYTHON)
	$(PYTHON) -m pytest -q tests

# Run the whole sign-off on every configuration
# The first configuration streams its report. The others run beside it, because its
# last benches leave cores idle, and their reports follow when it ends. The target
# fails at the end if any run failed.
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
signoff: $(PYTHON) layout
	@mkdir -p build
	@status=0; \
	set -- $(CONFIGS); first=$$1; shift; \
	for config in "$$@"; do \
		name=$$(basename $$config .toml); \
		echo "signoff run $$config, report in build/signoff-$$name.log"; \
		( signoff run $$config > build/signoff-$$name.log 2>&1; echo $$? > build/signoff-$$name.status ) & \
	done; \
	echo "signoff run $$first"; \
	signoff run $$first || status=1; \
	wait; \
	for config in "$$@"; do \
		name=$$(basename $$config .toml); \
		echo "signoff run $$config:"; \
		cat build/signoff-$$name.log; \
		[ "$$(cat build/signoff-$$name.status)" = 0 ] || status=1; \
	done; \
	exit $$status

# Run the tests, then the sign-off, as CI does
check: test signoff

# Run every row bench at one corner and print the table of its rows
# The benches run side by side, so the target takes about as long as its slowest bench.
JOBS ?= $(shell nproc)
typical: $(PYTHON) $(GDS)
	@mkdir -p build
	@echo "running $(ROW_BENCHES) at $(CORNER) on $(JOBS) cores, log in build/typical.log"
	signoff sim $(CONFIG) $(ROW_BENCHES) --corner $(CORNER) --samples 0 -j $(JOBS) --out build/signoff/typical \
		> build/typical.log 2>&1 || { cat build/typical.log; exit 1; }
	@cat build/signoff/typical/spec/table.md

# Run the block benches at one corner
ota: $(PYTHON)
	signoff sim $(CONFIG) ota_block --corner $(CORNER)

capbank: $(PYTHON)
	signoff sim $(CONFIG) capbank_block --corner $(CORNER)

bias: $(PYTHON)
	signoff sim $(CONFIG) bias_block --corner $(CORNER)

# Run the whole tuning loop and the filter at its code at one corner
tune: $(PYTHON) $(GDS)
	signoff sim $(CONFIG) tune --corner $(CORNER)

# Run the tuning loop's logic bench in Icarus, outside signoff
rtl-test: $(PYTHON)
	$(PYTHON) benches/tune_logic.py --require-pass

# Run the block benches at the crossed corners, one after another
# Each run's summary lands in build/crossed/BENCH.CORNER.log and its whole ngspice log,
# with every figure, in BENCH.CORNER.run.log. Every run goes ahead, and the target fails
# at the end if any run failed.
crossed: $(PYTHON) $(GDS)
	@mkdir -p build/crossed
	@status=0; \
	for corner in $(CROSSED_CORNERS); do \
		for bench in $(CROSSED_BENCHES); do \
			echo "running $$bench at $$corner"; \
			signoff sim benches/crossed.toml $$bench --corner $$corner > build/crossed/$$bench.$$corner.log 2>&1 \
				|| { echo "  $$bench failed at $$corner"; tail -3 build/crossed/$$bench.$$corner.log; status=1; }; \
			cp build/signoff/crossed.sim.$$bench/spec/$$bench/$$corner/run.log build/crossed/$$bench.$$corner.run.log \
				|| { echo "  $$bench left no log at $$corner"; status=1; }; \
		done; \
	done; \
	exit $$status

# Draw the three sections and check them
# The layout target always draws, as the layout fault's build needs. Targets that
# simulate a section depend on its GDS, which is drawn when it is missing or older
# than the script or a schematic that the script reads.
KLAYOUT_CHECK = @test -n "$(KLAYOUT_PYTHON)" || { echo "set PYTHON_EXE to a Python with the klayout module"; exit 1; }

layout:
	$(KLAYOUT_CHECK)
	@for section in $(SECTIONS); do \
		echo "drawing $$section into build/gds/$$section.gds"; \
		$(KLAYOUT_PYTHON) layout/pole.py $$section build/gds/$$section.gds || exit 1; \
	done

build/gds/%.gds: layout/pole.py spice/%.sp spice/ota.sp spice/capbank.sp
	$(KLAYOUT_CHECK)
	@echo "drawing $* into $@"
	$(KLAYOUT_PYTHON) layout/pole.py $* $@

layout-plot: $(GDS)
	$(KLAYOUT_PYTHON) layout/plot_pole.py

layout-check: $(GDS)
	@status=0; \
	for section in $(SECTIONS); do \
		signoff run signoff/$$section.toml --only drc,lvs,pex || status=1; \
	done; \
	exit $$status

# Run the section bench on one extracted section at one corner
section: $(PYTHON) build/gds/$(SECTION).gds
	signoff sim signoff/$(SECTION).toml section --corner $(CORNER)

# Write doc/datasheet.md and its plots from the last sign-off runs
# It reads build/signoff/licpoly, each section's build/signoff/poleN and build/gds/poleN.areas, and the
# pictures of make layout-plot, and fails when a part is missing.
datasheet: $(PYTHON)
	$(PYTHON) -m licpoly.datasheet

clean:
	rm -rf build
