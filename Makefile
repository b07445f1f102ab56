PYTHON ?= python3
CONFIG = signoff/frontend.toml
CONFIGS = $(sort $(wildcard signoff/*.toml))
CHECKED = $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all rtl logic-bench check unit signoff demo clean crossings

all: rtl

rtl: build/rtl/sequencer.vvp

build/rtl/sequencer.vvp: rtl/sequencer.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $<

build/rtl/sequencer_tb.vvp: rtl/sequencer.sv tb/sequencer_tb.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $^

logic-bench: build/rtl/sequencer_tb.vvp
	vvp -n $<

unit:
	$(PYTHON) -m pytest -q tests

signoff: rtl
	status=0; for config in $(CHECKED); do signoff run $$config || status=1; done; exit $$status

check: unit signoff
	@echo "--- signoff/pending"
	@cat signoff/pending

demo: rtl
	signoff sim $(CONFIG) channel --corner tt

clean:
	rm -rf build

crossings: rtl
	$(PYTHON) tb/crossings.py
