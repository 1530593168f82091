XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
export KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
CELLS := vref_core vref_ota_p vref_ota_n vref_start vref_cap
NETLISTS := $(CELLS:%=build/netlist/%.spice)
LAYOUTS := build/gds/vref_core.gds
MODELS := build/osdi/vref_model.osdi
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON ?= python3
RECORD_JOBS ?= 2

.PHONY: all netlists layouts models plot schematics whole check signoff rules test core-tc crossings startup-samples slow-ramp-samples shunt code-map trim-population datasheet-plots clean

all: netlists layouts models whole

netlists: $(NETLISTS)

# xschem needs its own folder in HOME, and undo in memory when several start at once
build/netlist/%.spice: cells/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o build/netlist $<
	@test -s $@

layouts: $(LAYOUTS)

models: $(MODELS)

build/osdi/%.osdi: model/%.va
	@mkdir -p build/osdi
	openvaf $< -o $@
	@test -s $@

# the core is drawn from the device sizes and string makeups of its schematic generator
build/gds/vref_core.gds: layout/vref_core.py cells/vref_core_gen.py cells/schematic.py
	@mkdir -p build/gds
	klayout -zz -r layout/vref_core.py
	@test -s $@

plot: doc/vref_core_layout.png

doc/vref_core_layout.png: build/gds/vref_core.gds layout/plot.py
	klayout -zz -r layout/plot.py

# the core's typed-out schematic and the symbols, after a change to their scripts
schematics:
	$(PYTHON) cells/vref_core_gen.py
	$(PYTHON) cells/symbols.py

whole: netlists layouts
	signoff sim signoff/vref.toml whole --corner tt

core-tc: netlists layouts
	for corner in tt ss_cold ff_hot; do signoff sim signoff/vref.toml core_tc --corner $$corner; done

check: netlists layouts models signoff rules test

# records too long for CI, each written to doc/ from its own runs in build/records
crossings: netlists layouts models
	$(PYTHON) tb/records.py crossings -j $(RECORD_JOBS)

startup-samples: netlists layouts
	$(PYTHON) tb/records.py startup-samples -j $(RECORD_JOBS)

slow-ramp-samples: netlists layouts
	$(PYTHON) tb/records.py slow-ramp-samples -j $(RECORD_JOBS)

shunt: netlists layouts
	$(PYTHON) tb/records.py shunt -j $(RECORD_JOBS)

# records made with the Verilog-A model
code-map: netlists layouts models
	$(PYTHON) tb/model_records.py code-map -j $(RECORD_JOBS)

trim-population: netlists layouts models
	$(PYTHON) tb/model_records.py trim-population -j $(RECORD_JOBS)

# the datasheet's plots into doc/ and its table rows on standard output, from the last sign-off run
datasheet-plots:
	$(PYTHON) doc/plots.py build/signoff/vref --core build/signoff/vref_core --out doc

signoff: netlists layouts models
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done
	cat signoff/pending

rules: build/gds/vref_core.gds
	$(PYTHON) layout/rules.py $<

test:
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
