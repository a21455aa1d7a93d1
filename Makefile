CODE ?= 1
VDD ?= 1.08
CONFIG = signoff/lempf.toml
CELLS = gm_gyr gm_term rcomp bias
XSCHEMRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
SIM = signoff sim $(CONFIG)
MERGED = build/layout/gm_gyr.merged.spice

.PHONY: all deps netlists logic models sim corners crossings mc wake noise model flow datasheet test check clean layout

all: netlists logic models

# the measurement package that every bench's post step calls
deps:
	python3 -m pip install --quiet --no-cache-dir numpy scipy pytest

netlists: $(CELLS:%=build/xschem/%.spice)

# xschem comments out the top cell's .subckt line, its continuations and .ends, so they are restored for the top level
build/xschem/%.spice: cells/%.sch $(wildcard cells/*.sym cells/*_*.sch)
	@mkdir -p build/xschem build/home/.xschem
	HOME=$(CURDIR)/build/home xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; append XSCHEM_LIBRARY_PATH :$(CURDIR)/cells' \
	  -o $(CURDIR)/build/xschem -N $*.raw.spice $<
	sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*+ /+ /' -e 's/^\*\*\.ends/.ends/' build/xschem/$*.raw.spice > $@
	rm build/xschem/$*.raw.spice

logic: build/syn/lempf_ctrl.spice

# Verilog-A elements of the filter model, loaded by every simulation through [spice] osdi
MODELS = transconductor capacitor

models: $(MODELS:%=build/model/%.osdi)

build/model/%.osdi: model/%.va
	@mkdir -p build/model
	openvaf $< -o $@

build/syn/lempf_ctrl.spice: rtl/lempf_ctrl.sv syn/lempf_ctrl.ys syn/synth.sh
	syn/synth.sh

# design runs, one corner each; each leaves its table in build/signoff/lempf.sim.BENCH/spec.
# The filter benches simulate the extracted gm_gyr, so each target draws it first.
sim: deps all $(MERGED)
	$(SIM) ac1 --corner tt --at code=$(CODE)
	$(SIM) thd --corner tt --at code=$(CODE)
	$(SIM) noise --corner tt --at code=$(CODE)

# corner cases: each process with its own passives at both supply ends and both temperature ends,
# named CORNER-VDD-TEMP; every run has its own --out, because runs of one bench share a default folder
CASES = $(foreach corner,slow fast,$(foreach vdd,1.08 1.32,$(foreach temp,0 85,$(corner)-$(vdd)-$(temp))))
AC = $(if $(filter 5,$(CODE)),ac5,ac1)
CORNER_SET = build/corners/code$(CODE)
CORNER_RUNS = $(foreach case,$(CASES),$(foreach bench,$(AC) thd noise,$(CORNER_SET)/$(bench).$(case)))

# crossings: fast at low supply, slow at high supply, and the passives of the other process
# (slow_bcs and fast_wcs, which only the crossings configurations define); the filter at code 1,
# the block benches gyr, term and lines at codes 1 and 5
CROSSINGS = fast-1.08-85 slow-1.32-0 slow_bcs-1.08-0 fast_wcs-1.32-85
CROSSING_SET = build/corners/crossings
FILTER_CROSSING_RUNS = $(foreach case,$(CROSSINGS),$(foreach bench,ac1 thd term lines,$(CROSSING_SET)/$(bench).$(case)))
GYR_CROSSING_RUNS = $(foreach case,$(CROSSINGS),$(CROSSING_SET)/gyr.$(case))
CROSSING_RUNS = $(FILTER_CROSSING_RUNS) $(GYR_CROSSING_RUNS)
# every case runs (-k) and the page lists the failed ones, before the target fails on them
CORNERS_DOC = python3 benches/corners.py write doc/corners.rst --corners $(CORNER_SET) --crossings $(CROSSING_SET)

# one bench at one case, one ngspice thread; signoff sim exits 1 on a missed row as well,
# so a run counts as failed unless its summary line holds every figure
run_bench = $(firstword $(subst ., ,$(notdir $@)))
run_case = $(subst -, ,$(patsubst $(run_bench).%,%,$(notdir $@)))
case_run = status=0; signoff sim $(1) $(run_bench) --corner $(word 1,$(run_case)) --at vdd=$(word 2,$(run_case)) \
	  --at temp=$(word 3,$(run_case)) $(2) -j 1 --out $@ > $@.log 2>&1 || status=$$?; \
	python3 benches/corners.py check $@.log --status $$status

corners: deps all $(MERGED)
	rm -rf $(CORNER_SET)
	mkdir -p $(CORNER_SET)
	python3 benches/corners.py record $(CORNER_SET) --start --code $(CODE) \
	  --command 'make corners CODE=$(CODE)' --runs $(notdir $(CORNER_RUNS))
	status=0; $(MAKE) -k --no-print-directory $(CORNER_RUNS) || status=$$?; \
	python3 benches/corners.py record $(CORNER_SET) --end && $(CORNERS_DOC) && exit $$status

$(CORNER_RUNS):
	$(call case_run,$(CONFIG),--at code=$(CODE))

crossings: deps all $(MERGED)
	rm -rf $(CROSSING_SET)
	mkdir -p $(CROSSING_SET)
	python3 benches/corners.py record $(CROSSING_SET) --start --code 1 \
	  --command 'make crossings' --runs $(notdir $(CROSSING_RUNS))
	status=0; $(MAKE) -k --no-print-directory $(CROSSING_RUNS) || status=$$?; \
	python3 benches/corners.py record $(CROSSING_SET) --end && $(CORNERS_DOC) && exit $$status

$(FILTER_CROSSING_RUNS):
	$(call case_run,signoff/lempf_crossings.toml)

$(GYR_CROSSING_RUNS):
	$(call case_run,signoff/gm_gyr_crossings.toml)

.PHONY: $(CORNER_RUNS) $(CROSSING_RUNS)

mc: all $(MERGED)
	$(SIM) mc --corner slow --at vdd=$(VDD)

wake: all $(MERGED)
	$(SIM) wake --corner tt

# the model bench at the three sign-off corners, each run in its own folder, then the records
# that are too long for it (THD against level, noise spectrum), written to doc/model_records.csv
MODEL_SET = build/model/runs
MODEL_CORNERS = tt slow fast

model: deps all $(MERGED)
	rm -rf $(MODEL_SET)
	mkdir -p $(MODEL_SET)
	status=0; for corner in $(MODEL_CORNERS); do \
	  $(SIM) model --corner $$corner -j 1 --out $(MODEL_SET)/$$corner > $(MODEL_SET)/$$corner.log 2>&1 || status=1; \
	  grep '^row ' $(MODEL_SET)/$$corner.log; \
	  test -s $(MODEL_SET)/$$corner/spec/model/$$corner/parameters.csv || exit 1; \
	done; \
	python3 benches/model_records.py doc/model_records.csv --work $(MODEL_SET)/records \
	  --source "make model at commit $$(git rev-parse --short HEAD)" \
	  $(foreach corner,$(MODEL_CORNERS),--run $(corner)=$(MODEL_SET)/$(corner)) && exit $$status

# signoff runs only the benches that a row uses, and no row reads the noise bench
noise: all $(MERGED)
	for corner in tt slow fast; do \
	  $(SIM) noise --corner $$corner | tee build/noise.$$corner.log; \
	  grep -q 'noise_uv=' build/noise.$$corner.log || exit 1; \
	done

# Magic exits 0 even when the script fails, so the GDS is removed first and must come back.
# The extraction runs without the merged netlist, which it is about to replace.
$(MERGED): layout/gm_gyr.tcl layout/merge.py build/xschem/gm_gyr.spice
	@mkdir -p build/layout
	rm -f build/layout/gm_gyr.gds
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/gm_gyr.tcl < /dev/null
	test -s build/layout/gm_gyr.gds
	signoff extract signoff/gm_gyr.toml gm_gyr -D merged=
	python3 layout/merge.py build/extracted/gm_gyr.spice $@

# the filter with the drawn gyrator in place
layout: all $(MERGED)
	$(SIM) ac1 --corner tt -j 1
	$(SIM) thd --corner tt -j 1

# the control logic through the stock OpenROAD flow, in build/flow
flow:
	flow/run.sh

# doc/datasheet.rst and its plots from the last signoff run of both configurations,
# doc/corners.rst and the model records
datasheet: deps
	python3 -m pip install --quiet --no-cache-dir matplotlib
	python3 doc/datasheet.py

test: deps
	python3 -m pytest -q tests

check: all test $(MERGED) noise
	signoff run $(CONFIG)
	signoff run signoff/gm_gyr.toml

clean:
	rm -rf build
