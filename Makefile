PYTHON ?= python3
CONFIG = signoff/frontend.toml
CONFIGS = $(sort $(wildcard signoff/*.toml))
CHECKED = $(filter-out %.limits.toml,$(CONFIGS))
# a whole-channel run takes more CPU time the more run beside it (design notes), so the
# sign-off runs at most three at a time
JOBS ?= $(shell n=$$(nproc); echo $$(( n < 3 ? n : 3 )))

.PHONY: all rtl layout layout-plot logic-bench check unit signoff demo clean crossings

all: rtl layout

rtl: build/rtl/sequencer.vvp build/rtl/sequencer_settled.vvp build/rtl/sequencer_divided.vvp

START_CYCLES = $(shell sed -n 's/.*parameter int START_CYCLES = \([0-9]*\).*/\1/p' rtl/sequencer.sv)
SETTLE_CYCLES = $(shell sed -n 's/.*parameter int SETTLE_CYCLES = \([0-9]*\).*/\1/p' rtl/sequencer.sv)

build/rtl/sequencer.vvp: rtl/sequencer.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $<

# the build that decks beginning settled from their operating point bind to
build/rtl/sequencer_settled.vvp: rtl/sequencer.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -Psequencer.START_CYCLES=2 -Psequencer.SETTLE_CYCLES=2 -o $@ $<

# the build that the start-up decks clock at 100 MHz / START_DIVIDE until the start-up ends
START_DIVIDE = 20

build/rtl/sequencer_divided.vvp: rtl/sequencer.sv Makefile
	mkdir -p build/rtl
	test $$(( $(START_CYCLES) % $(START_DIVIDE) + $(SETTLE_CYCLES) % $(START_DIVIDE) )) -eq 0
	iverilog -g2012 -Wall -Psequencer.START_CYCLES=$$(( $(START_CYCLES) / $(START_DIVIDE) )) \
		-Psequencer.SETTLE_CYCLES=$$(( $(SETTLE_CYCLES) / $(START_DIVIDE) )) -o $@ $<

build/rtl/sequencer_tb.vvp: rtl/sequencer.sv tb/sequencer_tb.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $^

MAGICRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

LAYOUTS = input_buffer buffer_bias

layout: $(LAYOUTS:%=build/layout/%.gds) $(LAYOUTS:%=build/layout/%_extracted.spice)

build/layout/%.gds: layout/%.tcl layout/devices.tcl layout/extblock.py
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) $<
	klayout -zz -r layout/extblock.py -rd source=build/layout/$*_magic.gds -rd gds=$@

build/layout/%_extracted.spice: build/layout/%.gds spice/%.spice layout/extract.tcl frontend/extraction.py
	rm -f build/layout/$*_hierarchy.spice
	CELL=$* magic -dnull -noconsole -rcfile $(MAGICRC) layout/extract.tcl > build/layout/$*_extract.log
	$(PYTHON) -m frontend.extraction $* build/layout/$*_hierarchy.spice spice/$*.spice $@

layout-plot: layout
	klayout -zz -r layout/plot.py -rd gds=build/layout/input_buffer.gds -rd png=doc/input_buffer_layout.png
	klayout -zz -r layout/plot.py -rd gds=build/layout/buffer_bias.gds -rd png=doc/buffer_bias_layout.png -rd height=300

logic-bench: build/rtl/sequencer_tb.vvp
	vvp -n $<

unit:
	$(PYTHON) -m pytest -q tests

signoff: rtl layout
	status=0; for config in $(CHECKED); do signoff run -j $(JOBS) $$config || status=1; done; exit $$status

check: unit signoff
	@echo "--- signoff/pending"
	@cat signoff/pending

demo: rtl
	signoff sim $(CONFIG) channel --corner tt

clean:
	rm -rf build

crossings: rtl layout
	$(PYTHON) tb/crossings.py
