XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := vref_core vref_ota_p vref_ota_n vref_start vref_cap
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON ?= python3
RECORD_JOBS ?= 2

.PHONY: all netlists schematics whole check signoff rules test core-tc crossings startup-samples shunt clean

all: netlists whole

netlists: $(NETLISTS)

# xschem needs its own folder in HOME, and undo in memory when several start at once
build/netlist/%.spice: cells/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o build/netlist $<
	@test -s $@

# the typed-out schematics and symbols, after a change to a generator
schematics:
	for generator in cells/*_gen.py; do $(PYTHON) $$generator; done
	$(PYTHON) cells/symbols.py

whole: netlists
	signoff sim signoff/vref.toml whole --corner tt

core-tc: netlists
	for corner in tt ss_cold ff_hot; do signoff sim signoff/vref.toml core_tc --corner $$corner; done

# records too long for CI, each written to doc/ from its own runs in build/records
crossings: netlists
	$(PYTHON) tb/records.py crossings -j $(RECORD_JOBS)

startup-samples: netlists
	$(PYTHON) tb/records.py startup-samples -j $(RECORD_JOBS)

shunt: netlists
	$(PYTHON) tb/records.py shunt -j $(RECORD_JOBS)

check: netlists signoff rules test

signoff: netlists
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
