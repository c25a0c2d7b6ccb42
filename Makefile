XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/netlist/%.spice)

.PHONY: all netlists clean

all: netlists build/rtl/loop_cosim.vvp build/layout/vco_core_merged.spice

netlists: $(NETLISTS)

# xschem needs a writable ~/.xschem, so it is made first for an empty HOME
build/netlist/%.spice: cells/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o build/netlist $< </dev/null
	@test -s $@

# layout
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

build/layout/vco_core.gds: layout/vco_core.tcl
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null
	@test -s $@

build/extracted/vco_core.spice: build/layout/vco_core.gds build/netlist/vco_core.spice signoff/vco_core.toml
	signoff extract -D merged= --out build/signoff/extract signoff/vco_core.toml vco_core

# the netlist that both configurations simulate
build/layout/vco_core_merged.spice: build/extracted/vco_core.spice layout/merge_fingers.py
	python3 layout/merge_fingers.py $< $@

# plot of the drawn core, committed
.PHONY: plots
plots: doc/vco_core_layout.png

doc/vco_core_layout.png: build/layout/vco_core.gds doc/plot_layout.py
	python3 doc/plot_layout.py $< $@ $(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp

clean:
	rm -rf build

.PHONY: test loop-typical ten-cycle loop-transistor

test: all
	python3 -m pytest -q

loop-typical: all
	signoff sim signoff/madrona.toml loop --corner tt

ten-cycle: all
	signoff sim signoff/madrona.toml ten_cycle --corner tt

# 80 cycles after the release, so that lock is judged over the last 0.5 us after 0.3 us of settling. The whole
# loop costs about 11 CPU seconds a simulated ns at tt, so the run takes about three hours of one core, and the
# bench's time-out of 300 minutes leaves room for the preset and placement runs before it
loop-transistor: all
	signoff sim signoff/madrona.toml loop_transistor --corner tt

# logic
RTL_SOURCES := $(wildcard rtl/*.sv)

.PHONY: rtl-test

build/rtl/loop_cosim.vvp: benches/loop_cosim.sv $(RTL_SOURCES)
	@mkdir -p build/rtl
	iverilog -g2012 -s loop_cosim -o $@ $^

rtl-test:
	python3 -m pytest -q tests/test_rtl.py

# the logic closed around the loop model, and its reset test
.PHONY: logic
logic:
	signoff sim signoff/madrona.toml logic --corner tt

# block benches at the crossings of the ranges, outside CI (CROSSINGS_ARGS="-j 1 --out DIR" for example)
.PHONY: crossings

crossings: all
	signoff sim $(CROSSINGS_ARGS) benches/crossings.toml vco vco_tune divider pfd_cp cancel_dac bias ota tdc tune_dac
