# Micora: simulation and sign-off

VENV := .venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all venv rtl sim test pytest signoff pending layout crossings model-records clean

all: test

venv: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -r requirements.txt
	touch $@

# micora_ctrl for ngspice's d_cosim under Icarus, with its inputs and outputs as one vector each
rtl: build/rtl/micora_ctrl_cosim.vvp

build/rtl/micora_ctrl_cosim.vvp: rtl/micora_ctrl_cosim.sv rtl/micora_ctrl.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ rtl/micora_ctrl_cosim.sv rtl/micora_ctrl.sv

# whole circuit at the typical corner
sim: venv layout rtl
	signoff sim signoff/micora.toml top --corner tt

# core layout, drawn by Magic into build/layout, and its C-only extraction with merged fingers
# (build/layout/micora_core.spice), which the benches of signoff/micora.toml simulate
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
layout:
	mkdir -p build/layout
	$(MAGIC) layout/micora_core.tcl </dev/null >build/layout/magic.log
	$(MAGIC) layout/extract.tcl </dev/null >build/layout/extract.log
	python3 layout/merge_fingers.py build/layout/micora_core_ext.spice cells/micora_core.spice build/layout/micora_core.spice

pytest: venv
	python3 -m pytest -q -p no:cacheprovider tests

signoff: venv layout rtl
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

# each block's shortest bench at the crossings of the specification's ranges, outside CI
CROSSINGS := ss_cold ff_hot_low_supply tt_passives_high tt_passives_low ss_cold_passives_low ff_hot_passives_high
CROSSING_BENCHES := bias cmfb noise im3 trim
crossings: venv layout
	@mkdir -p build/crossings
	@echo $(CROSSING_BENCHES) | tr ' ' '\n' | xargs -P 5 -I BENCH sh -c \
	  'for corner in $(CROSSINGS); do signoff sim bench/crossings/crossings.toml BENCH --corner $$corner \
	   > build/crossings/BENCH.$$corner.txt 2>&1; echo "BENCH at $$corner: exit $$?"; done'

# longer records on the Verilog-A model, outside CI, with the parameters and mismatch that a sign-off
# run's model and dies benches measured (RUN): IM3, compression and a long spectrum in transient, the
# response over the trim codes, and the trim over 1000 mismatched dies
RUN ?= build/signoff/micora
model-records: venv
	python3 bench/model_records.py $(RUN) build/model-records

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

test: pytest
	@status=0; $(MAKE) --no-print-directory signoff || status=1; $(MAKE) --no-print-directory pending; exit $$status

clean:
	rm -rf build
