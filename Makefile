# dubhe-tank build, tests and sign-off

CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml signoff/scratch_%,$(CONFIGS))

.PHONY: all model layout extract netlist test main signoff crossings model-records flow clean

LAYOUTS := $(patsubst layout/%.tcl,build/layout/%.gds,$(wildcard layout/*.tcl))
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3

all: model layout extract netlist

# Counter model for d_cosim
model:
	$(MAKE) -C rtl all

# Drawn blocks: Magic runs each layout script in build/layout, then the resistor layers are added
layout: $(LAYOUTS)

build/layout/%.gds: layout/%.tcl tools/gds_layers.py
	@mkdir -p build/layout
	rm -f $@
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../$< > $*.magic.log 2>&1 < /dev/null \
		|| { tail -20 $*.magic.log; exit 1; }
	@test -s $@ || { echo "$<: Magic wrote no $@"; tail -20 build/layout/$*.magic.log; exit 1; }
	$(PYTHON_EXE) tools/gds_layers.py $@ || { rm -f $@; exit 1; }

# Drawn blocks: signoff's extraction, which keeps the schematic's RF mode, with identical parallel fingers
# merged into one instance each. A configuration names the merged netlist in its [vars] entry merged,
# and signoff extract refuses a missing file, so the entry is emptied while extracting.
MERGED := $(patsubst layout/%.tcl,build/extracted/%.merged.spice,$(filter-out layout/divider.tcl,$(wildcard layout/*.tcl)))

extract: $(MERGED)

build/extracted/%.merged.spice: build/layout/%.gds cells/%.spice signoff/%.toml tools/merge_parallel.py
	signoff extract -D merged= signoff/$*.toml $*
	python3 tools/merge_parallel.py build/extracted/$*.spice $@

# The macro with its divider cut after the front end, for the benches that judge the tank
netlist: build/netlist/dubhe_tank_front.spice

build/netlist/dubhe_tank_front.spice: netlist/dubhe_tank.spice cells/divider.spice tools/front_netlist.py
	python3 tools/front_netlist.py netlist/dubhe_tank.spice cells/divider.spice $@

# Measurement tests, the project's own layout rules, the isolated well's model sizes, counter lint and the
# d_cosim smoke run
test: model layout extract
	python3 tests/run_tests.py
	@for gds in $(LAYOUTS); do \
		echo "python3 tools/layout_rules.py $$gds"; \
		python3 tools/layout_rules.py $$gds || exit 1; \
	done
	python3 tools/well_box.py build/layout/osc_core.gds netlist/dubhe_tank.spice benches/core_za.sp
	$(MAKE) -C rtl lint
	ngspice -b tests/cases/cosim_smoke.sp

# Whole circuit at the typical corner: frequency, count and start-up
main: model
	signoff sim signoff/dubhe_tank.toml system --corner tt --samples 0

# Model records too long for CI: every code over the whole tuning range with the typical fit
model-records:
	python3 tools/model_records.py

# The counter's OpenROAD flow alone, as its bench runs it
flow:
	python3 tools/flow.py

# Every configuration, whole, as CI runs it
signoff: model layout extract netlist
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

# Corner crossings, once and outside CI: each block's shortest bench and the macro's AC bench
CROSSING_BENCHES := core_za varactor_cv bank_steps bias_currents buffer_swing deadtank divider_speed zin

crossings: model layout extract
	@mkdir -p build/crossings
	@for bench in $(CROSSING_BENCHES); do \
		echo "signoff sim crossings/crossings.toml $$bench --samples 0"; \
		signoff sim crossings/crossings.toml $$bench --samples 0 > build/crossings/$$bench.log 2>&1; \
		grep -E "^$$bench |^row " build/crossings/$$bench.log; \
	done

clean:
	$(MAKE) -C rtl clean
	rm -rf build
