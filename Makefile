# Ruspeak: build, simulate and check.
#   make layout  every drawn leaf and the macro: build/layout/NAME.gds (signoff/NAME.toml reads it)
#   make lef     the macro's abstract: build/lef/ruspeak_core.lef
#   make sim     the chain at tt: ac and prbs through `signoff sim`, their figures and plots
#   make check   what CI runs: build everything, pytest, then `signoff run` on each
#                configuration in signoff/ (only a last line SIGNOFF PASS is signed off)
#   make plots   the datasheet's curves: ac at the five corners, the model's PRBS15 eye at tt
#   make eyes    the model's noisy PRBS15 eyes at the five corners (too long for CI)
#   make rules   LU.b and wide-metal spacing margins of the macro (GDS=path, RULES_CELL=top);
#                make check runs it on build/layout/ruspeak_core.gds
SHELL  := /bin/bash
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all deps build gen-check test sim plots eyes check signoff pending rules layout layout-plot lef
all: build

include flow/ctrl.mk

deps:
	$(PYTHON) -m pip install --quiet -r requirements.txt

# generated sources, committed with their generators
benches/prbs7_src.inc: ruspeak/prbs.py
	$(PYTHON) -m ruspeak.prbs > $@.tmp && mv $@.tmp $@

# the behavioural stage, compiled for ngspice
build/model/ruspeak_stage.osdi: model/ruspeak_stage.va
	@mkdir -p build/model
	openvaf $< -o $@

build: cells/ctrl.spice benches/prbs7_src.inc build/model/ruspeak_stage.osdi

# the drawn leaves and the macro: Magic draws each from the kit's generators, then KLayout adds
# the resistor layers that Magic's GDS lacks
MAGICRC := $(CTRL_PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC   := magic -dnull -noconsole -rcfile $(MAGICRC)

LEAVES := gain_chain term_in out_driver offset_loop bias_tree

layout: $(LEAVES:%=build/layout/%.gds) build/layout/ruspeak_core.gds

build/layout/%.gds: layout/%.tcl layout/draw.tcl layout/rows.tcl layout/resistor_layers.py
	@mkdir -p build/layout
	$(MAGIC) $< < /dev/null > build/layout/$*.log 2>&1
	klayout -b -r layout/resistor_layers.py -rd gds=$@

build/layout/ruspeak_core.gds: $(LEAVES:%=build/layout/%.gds) $(wildcard cells/*.spice)

# the macro's abstract, every metal not in a pin hidden under an obstruction
lef: build/lef/ruspeak_core.lef

build/lef/ruspeak_core.lef: build/layout/ruspeak_core.gds layout/lef.tcl
	@mkdir -p build/lef
	$(MAGIC) layout/lef.tcl < /dev/null > build/lef/ruspeak_core.log 2>&1
	@[ -s $@ ] || { echo "lef: $@ was not written (build/lef/ruspeak_core.log)" >&2; exit 1; }

layout-plot: build/layout/ruspeak_core.gds
	klayout -zz -r layout/plot_layout.py -rd gds=$< -rd png=doc/plots/ruspeak_core_layout.png

# the committed generated files must be what their generators make now
gen-check:
	@mkdir -p build/gen
	$(PYTHON) -m ruspeak.prbs > build/gen/prbs7_src.inc
	diff -q build/gen/prbs7_src.inc benches/prbs7_src.inc
	$(MAKE) --no-print-directory -B cells/ctrl.spice CTRL_BUILD=build/gen/ctrl
	git diff --exit-code -- cells/ctrl.spice

# pytest: exit 5 (no tests collected) is a failure, like every other non-zero exit
test:
	$(PYTHON) -m pytest -q -p no:cacheprovider; rc=$$?; \
	  if [ $$rc -eq 5 ]; then echo "pytest collected no tests" >&2; exit 1; fi; exit $$rc

sim: build
	signoff sim signoff/ruspeak.toml ac --corner tt
	signoff sim signoff/ruspeak.toml prbs --corner tt
	@mkdir -p doc/plots
	$(PYTHON) -m ruspeak.post ac --dir build/signoff/ruspeak.sim.ac/spec/ac/tt --plot doc/plots/ac_tt.png > /dev/null
	$(PYTHON) -m ruspeak.post prbs --dir build/signoff/ruspeak.sim.prbs/spec/prbs/tt --plot doc/plots/eye_tt.png > /dev/null
	@echo "plots: doc/plots/ac_tt.png doc/plots/eye_tt.png"

# datasheet curves: each run is one bench at one corner, one after another
# `signoff sim` exits non-zero when a row is missed at that corner (chain_bw_target at ss_hot), so
# its status is not used here: the plot fails instead when a run left no data.
CORNERS := tt ss_hot ss_hot_lowr ss_cold ff_cold
plots: build layout
	@mkdir -p doc/plots
	@for c in $(CORNERS); do \
	  rm -rf build/plots/ac_$$c; \
	  signoff sim signoff/ruspeak.toml ac --corner $$c --out build/plots/ac_$$c > build/plots_ac_$$c.log; \
	done; true
	$(PYTHON) -m ruspeak.plots ac-corners doc/plots/ac_corners.png \
	  $(foreach c,$(CORNERS),$(c)=build/plots/ac_$(c)/spec/ac/$(c))
	rm -rf build/plots/eyes_tt
	-signoff sim signoff/ruspeak.toml eyes --corner tt --out build/plots/eyes_tt > build/plots_eyes_tt.log
	cp build/plots/eyes_tt/spec/eyes/tt/eye15.png doc/plots/eye_model_tt.png

# the model's noisy PRBS15 record at the five corners, too long for CI: each corner's figures,
# or its failure, go to build/eyes/CORNER.log
eyes: build layout
	@mkdir -p build/eyes
	@for c in $(CORNERS); do \
	  rm -rf build/eyes/$$c; \
	  if signoff sim signoff/ruspeak.toml eyes --corner $$c --out build/eyes/$$c > build/eyes/$$c.log 2>&1; \
	  then echo "eyes $$c: done"; else echo "eyes $$c: FAILED (build/eyes/$$c.log)"; fi; \
	  grep -E '^eyes ' build/eyes/$$c.log || true; \
	done

# own layout measurement: fails when it cannot measure or when any margin is negative
GDS        ?= build/layout/ruspeak_core.gds
RULES_CELL ?=
rules: $(if $(filter build/layout/ruspeak_core.gds,$(GDS)),layout)
	@[ -n "$(PYTHON_EXE)" ] || { echo "rules: PYTHON_EXE is not set (a Python with klayout.db)" >&2; exit 1; }
	$(PYTHON_EXE) layout/rules.py $(GDS) $(if $(RULES_CELL),--cell $(RULES_CELL)) --fail-on-violation

pending:
	@echo "== signoff/pending: what is not met or not built yet"; cat signoff/pending

# Every configuration runs at once: the leaves' and the macro's are short, ruspeak.toml is long.
# Each log gives its configuration's minutes; a run fails unless its last line is SIGNOFF PASS
# or SIGNOFF OPEN.
signoff: layout lef
	@[ -n "$(CONFIGS)" ] || { echo "no configuration in signoff/" >&2; exit 1; }
	@mkdir -p build/signoff-logs
	@for c in $(CONFIGS); do \
	  n=$$(basename $$c .toml); \
	  ( t0=$$(date +%s); signoff run $$c > build/signoff-logs/$$n.log 2>&1; \
	    echo $$? > build/signoff-logs/$$n.rc; t=$$(( $$(date +%s) - t0 )); \
	    echo "$$((t / 60)) min $$((t % 60)) s" > build/signoff-logs/$$n.time ) & \
	done; wait; \
	fail=0; \
	for c in $(CONFIGS); do \
	  n=$$(basename $$c .toml); \
	  echo "== signoff run $$c: $$(cat build/signoff-logs/$$n.time)"; \
	  cat build/signoff-logs/$$n.log; \
	  [ "$$(cat build/signoff-logs/$$n.rc)" = 0 ] || fail=1; \
	  tail -n 1 build/signoff-logs/$$n.log | grep -Eq '^SIGNOFF (PASS|OPEN)' || fail=1; \
	done; exit $$fail

check: build gen-check test ctrl-bench pending layout rules signoff
