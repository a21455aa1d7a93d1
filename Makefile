CODE ?= 1
VDD ?= 1.08
CONFIG = signoff/lempf.toml
CELLS = gm_gyr gm_term rcomp bias
XSCHEMRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
SIM = signoff sim $(CONFIG)

.PHONY: all deps netlists logic sim corners mc wake noise test check clean layout

all: netlists logic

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

build/syn/lempf_ctrl.spice: rtl/lempf_ctrl.sv syn/lempf_ctrl.ys syn/synth.sh
	syn/synth.sh

# design runs, one corner each; each leaves its table in build/signoff/lempf.sim.BENCH/spec
sim: deps all
	$(SIM) ac1 --corner tt --at code=$(CODE)
	$(SIM) thd --corner tt --at code=$(CODE)
	$(SIM) noise --corner tt --at code=$(CODE)

corners: all
	for corner in slow fast; do \
	  for bench in ac1 thd noise; do $(SIM) $$bench --corner $$corner --at code=$(CODE) || exit 1; done; \
	done

mc: all
	$(SIM) mc --corner slow --at vdd=$(VDD)

wake: all
	$(SIM) wake --corner tt

# signoff runs only the benches that a row uses, and no row reads the noise bench
noise: all
	for corner in tt slow fast; do \
	  $(SIM) noise --corner $$corner | tee build/noise.$$corner.log; \
	  grep -q 'noise_uv=' build/noise.$$corner.log || exit 1; \
	done

# Magic exits 0 even when the script fails, so the GDS is removed first and must come back.
# The extraction runs without the merged netlist, which it is about to replace.
layout: build/xschem/gm_gyr.spice
	@mkdir -p build/layout
	rm -f build/layout/gm_gyr.gds
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/gm_gyr.tcl < /dev/null
	test -s build/layout/gm_gyr.gds
	signoff extract signoff/gm_gyr.toml gm_gyr -D merged=
	python3 layout/merge.py build/extracted/gm_gyr.spice build/layout/gm_gyr.merged.spice

test: deps
	python3 -m pytest -q tests

check: all test noise layout
	signoff run $(CONFIG)
	signoff run signoff/gm_gyr.toml

clean:
	rm -rf build
