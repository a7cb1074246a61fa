# Nipe: lane, blocks, model and tests
SIGNOFF ?= signoff
PYTHON_EXE ?= python3
CONFIG := signoff/nipe.toml
CORNER ?= tt
PYTHON ?= python3
BLOCK_BENCHES := frontend vga bias tap1 slicer pi clkbuf deser clkdiv retime pi_step
CROSSED := benches/crossed/crossed.toml
CROSSED_CORNERS := ss_cold_hv,ff_hot_lv,ss_cold_rc_low,ff_hot_rc_high
CROSSED_BENCHES := frontend vga bias tap1 slicer pi clkbuf deser clkdiv retime
JOBS ?= 3
CORE_JOBS ?= 1
LANE_JOBS ?= 8

.PHONY: setup lane blocks model modeltests logic synth plots test crossed layout layout-plot

setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

# the whole transistor lane at one corner, through signoff
lane: layout
	$(SIGNOFF) sim $(CONFIG) lane --corner $(CORNER)

# every block bench at one corner
blocks: layout
	@for bench in $(BLOCK_BENCHES); do \
	  echo "== $$bench $(CORNER)"; \
	  $(SIGNOFF) sim $(CONFIG) $$bench --corner $(CORNER) || exit 1; \
	done
	@echo "== tap1_loop on the drawn core, $(CORNER)"
	$(SIGNOFF) sim signoff/rx_dfe.toml tap1_loop --corner $(CORNER)

# each block's shortest bench at the crossed corners, outside CI; the summary is build/crossed/summary.txt
crossed: layout
	mkdir -p build
	$(SIGNOFF) sim $(CROSSED) $(CROSSED_BENCHES) --corner $(CROSSED_CORNERS) -j $(JOBS) --out build/crossed \
	  > build/crossed.log 2>&1; status=$$?; \
	  grep -E '^(row |[a-z0-9_]+ [a-z0-9_]+: )' build/crossed.log > build/crossed/summary.txt; \
	  cat build/crossed/summary.txt; exit $$status

# the model bench at one corner: block measurements, drift run and eye scan, through signoff
model: layout
	$(SIGNOFF) sim $(CONFIG) model --corner $(CORNER)

# the model's unit tests
modeltests:
	$(PYTHON) -m pytest -q tests/test_channel.py tests/test_model.py tests/test_drift.py tests/test_contour.py \
	  tests/test_modelbench.py

# the logic bench around the model, with its reset test
logic:
	$(SIGNOFF) sim $(CONFIG) logic

# the logic through Yosys for sky130hd, failing on a latch, an inferred memory or a warning
synth:
	$(PYTHON) logic/synth.py build/synth

plots:
	$(PYTHON) channel/plot_loss.py

# what CI runs
# Both configurations run at once, each into its own log, which is printed when both have ended.
# The core's configuration needs about 12 CPU minutes, so it takes one core beside the lane's eight and the
# machine runs nine jobs for its first quarter of an hour (doc/lane-cpu.md).
test: layout
	$(PYTHON) -m pytest -q
	mkdir -p build
	$(SIGNOFF) run signoff/rx_dfe.toml -j $(CORE_JOBS) > build/signoff-rx_dfe.log 2>&1 & core=$$!; \
	$(SIGNOFF) run $(CONFIG) -j $(LANE_JOBS) > build/signoff-nipe.log 2>&1; lane=$$?; \
	wait $$core; core=$$?; \
	echo "== signoff/rx_dfe.toml"; cat build/signoff-rx_dfe.log; \
	echo "== $(CONFIG)"; cat build/signoff-nipe.log; \
	test $$core -eq 0 && test $$lane -eq 0

# the drawn DFE core: GDS from the Magic script into build/gds (never committed)
layout: build/gds/rx_dfe.gds

# the script reads its device sizes from the core's schematics
build/gds/rx_dfe.gds: layout/rx_dfe.tcl blocks/rx_dfe.spice blocks/rx_slicer.spice
	mkdir -p build/gds
	cd build/gds && magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
	  ../../layout/rx_dfe.tcl rx_dfe.gds > magic.log 2>&1 || { tail -20 magic.log; exit 1; }
	test -s build/gds/rx_dfe.gds

# the layout's picture for the datasheet, from the GDS
layout-plot: build/gds/rx_dfe.gds
	$(PYTHON_EXE) layout/plot_layout.py build/gds/rx_dfe.gds doc/plots/rx_dfe_layout.png
