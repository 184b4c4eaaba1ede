# JORDS build, tests and benches

CELLS := head_n head_p keeper tail outdrv
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
NETLISTS := $(CELLS:%=build/xschem/%.spice)
PYTHON ?= python3
CONFIG := signoff/jords.toml

.PHONY: all build netlists layout layout-png noise main test sweep crossings margins rest-drawn signoff clean

all: main

build: netlists layout noise seq

netlists: $(NETLISTS)

# xschem writes nothing when HOME has no .xschem, and runs that start together
# need the undo buffer in memory.
build/xschem/%.spice: xschem/%.sch
	mkdir -p $(@D) $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) -n -s -q -x --tcl 'set top_is_subckt 1; set undo_type memory' -o $(@D) $<
	test -s $@

# leaf layouts, one Magic run for every drawn leaf
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS := build/layout/tail.gds build/layout/keeper.gds build/layout/head_n.gds build/layout/head_p.gds

layout: $(LAYOUTS)

$(LAYOUTS) &: layout/core.tcl
	mkdir -p build/layout
	rm -f $(LAYOUTS)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/core.tcl </dev/null
	for gds in $(LAYOUTS); do test -s $$gds; done

# pictures of the leaf layouts in doc/, through KLayout's Python module
KLAYOUT_PYTHON ?= $(PYTHON_EXE)

layout-png: $(LAYOUTS)
	$(KLAYOUT_PYTHON) tools/layout_png.py build/layout/tail.gds doc/layout_tail.png
	$(KLAYOUT_PYTHON) tools/layout_png.py build/layout/keeper.gds doc/layout_keeper.png
	$(KLAYOUT_PYTHON) tools/layout_png.py build/layout/head_n.gds doc/layout_head_n.png
	$(KLAYOUT_PYTHON) tools/layout_png.py build/layout/head_p.gds doc/layout_head_p.png

noise: build/noise/.stamp

build/noise/.stamp: tests/cases/noisegen.py
	$(PYTHON) tests/cases/noisegen.py set build/noise
	touch $@

include mk/seq.mk

main: build
	signoff sim $(CONFIG) main --corner tt

test: build seq-test
	$(PYTHON) -m pytest -q tests

# Co-sizing sweep at tt, outside CI: two decks a shunt length, three ngspice runs
# at a time. head_n's XMh1 gets its L from the parameter lshunt in a copy of the
# netlist in build/sweep, since the schematic fixes it, and the copy adds Nh1
# alone as nh1_probe for the decks' resistance probe.
SWEEP_DECKS := $(wildcard benches/sweep/nh1_l*.spice)
SWEEP_CELLS := head_p keeper tail outdrv
SWEEP_KIT := $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice

sweep: build
	rm -rf build/sweep
	mkdir -p build/sweep/noise
	git describe --always --dirty > build/sweep/source
	sed -E '/^XMh1 /s/ L=[^ ]+/ L={lshunt}/' build/xschem/head_n.spice > build/sweep/head_n.spice
	test "$$(grep -c '^XMh1 .* L={lshunt}' build/sweep/head_n.spice)" = 1
	awk 'BEGIN { print ".subckt nh1_probe PW VDD VSS" } /^XMh1 / { card = 1; print; next } \
	  card && /^\+/ { print; next } { card = 0 } END { print ".ends nh1_probe" }' \
	  build/sweep/head_n.spice >> build/sweep/head_n.spice.probe
	cat build/sweep/head_n.spice.probe >> build/sweep/head_n.spice
	test "$$(grep -c "^XMh1 .* L={lshunt}" build/sweep/head_n.spice)" = 2
	test -s $(SWEEP_KIT)
	{ echo '.lib $(SWEEP_KIT) tt'; echo '.include ../../build/sweep/head_n.spice'; \
	  for cell in $(SWEEP_CELLS); do echo ".include ../../build/xschem/$$cell.spice"; done; } > build/sweep/kit.spice
	printf 'set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n' > build/sweep/.spiceinit
	for kind in white lp; do \
	  $(PYTHON) tests/cases/noisegen.py write $$kind 1e-6 1 build/sweep/noise/$${kind}_pw.pwl --duration 200e-9 && \
	  $(PYTHON) tests/cases/noisegen.py write $$kind 1e-6 101 build/sweep/noise/$${kind}_nw.pwl --duration 200e-9 || exit 1; \
	done
	start=$$(date +%s); \
	printf '%s\n' $(SWEEP_DECKS) | xargs -P 3 -I DECK sh -c 'cd build/sweep && ngspice -b ../../DECK > $$(basename DECK .spice).log 2>&1'; \
	echo "sweep: ngspice took $$(( $$(date +%s) - start )) s"
	$(PYTHON) -c 'import matplotlib' 2>/dev/null || $(PYTHON) -m pip install --quiet matplotlib
	$(PYTHON) tools/sweep_plot.py --source "$$(cat build/sweep/source)" --csv doc/cosizing.csv --png doc/cosizing.png build/sweep/nh1_l*.log

# Crossings: each block's shortest bench once at the corners between the signed
# off ones, outside CI. The configuration sits outside signoff/ so that CI never
# runs it, and every run is a single nominal sample.
CROSSINGS_CONFIG := benches/unit/crossings.toml
CROSSINGS := ss_cold_lowv ff_hot_lowv ss_low_rc ff_high_rc
CROSSING_BENCHES := outdrv_unit tail_unit keeper_unit strike_pw strike_nw

crossings: build
	@mkdir -p build/crossings; failed=""; \
	for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do \
	  log=build/crossings/$$bench.$$corner.log; start=$$(date +%s); \
	  signoff sim $(CROSSINGS_CONFIG) $$bench --corner $$corner --samples 0 > $$log 2>&1 || failed="$$failed $$bench@$$corner"; \
	  echo "$$bench at $$corner, $$(( $$(date +%s) - start )) s:"; cat $$log; \
	done; done; \
	if [ -n "$$failed" ]; then echo "crossings missed or not run:$$failed"; exit 1; fi; \
	echo "crossings: every bench met at every crossing"

# Margins, outside CI: at each corner on nominal devices, the least detected
# charge on each well and the first of the record levels 1.0 to 1.3 that sets
# FLAG, with both drawn heads extracted (benches/margins.toml, outside signoff/
# so that CI never runs it). The corners run side by side.
MARGINS_CONFIG := benches/margins.toml
MARGIN_CORNERS := tt ss_hot ss_cold ff_cold ff_hot

margins: build
	rm -rf build/margins
	mkdir -p build/margins
	git describe --always --dirty > build/margins/source
	printf '%s\n' $(MARGIN_CORNERS) | xargs -P 5 -I CORNER sh -c 'tools/margins.sh $(MARGINS_CONFIG) CORNER build/margins > build/margins/CORNER.txt'
	echo "corner qmin_pw_fc qmin_nw_fc white_level lp_level" > build/margins/table.txt
	for corner in $(MARGIN_CORNERS); do test -s build/margins/$$corner.txt; cat build/margins/$$corner.txt >> build/margins/table.txt; done
	@echo "margins of $$(cat build/margins/source):"; column -t build/margins/table.txt

# The rest rows on the drawn heads, outside CI: the rest bench at each corner
# with its row's samples on benches/margins.toml. signoff sim exits 1 on a
# missed row, so a corner counts as run when its row's line is printed with a
# figure.
REST_RUNS := tt:200:rest_lines ss_cold:200:rest_lines ff_hot:200:rest_lines \
  ss_hot:60:rest_lines_60 ff_cold:60:rest_lines_60

rest-drawn: build
	@mkdir -p build/rest-drawn; failed=""; \
	for run in $(REST_RUNS); do \
	  corner=$${run%%:*}; row=$${run##*:}; samples=$${run#*:}; samples=$${samples%%:*}; \
	  log=build/rest-drawn/$$corner.log; \
	  signoff sim $(MARGINS_CONFIG) rest --corner $$corner --samples $$samples \
	    --out build/rest-drawn/$$corner > $$log 2>&1; \
	  grep "^row $$row," $$log | grep -v 'not measured' || failed="$$failed $$corner"; \
	done; \
	if [ -n "$$failed" ]; then echo "rest-drawn did not run at:$$failed"; exit 1; fi

signoff: build
	signoff run $(CONFIG)

clean:
	rm -rf build
