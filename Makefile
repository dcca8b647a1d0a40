PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2

CELLS := $(basename $(notdir $(wildcard design/*.sch)))
NETLISTS := $(CELLS:%=build/netlist/%.spice)
LAYOUTS := $(patsubst layout/%.tcl,build/layout/%.gds,$(wildcard layout/*.tcl))
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3
KIT_CELLS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
CELL_VERILOG := $(addprefix $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/,sg13g2_stdcell.v sg13g2_udp.v)
LIBERTY := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlists logic layouts plots sim sim-transistor-logic trim-sweep test check clean

all: netlists logic layouts

netlists: $(NETLISTS)

# xschem exits 1 with no netlist where HOME has no .xschem
build/netlist/%.spice: design/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(@D) $<
	@test -s $@

logic: build/logic/correct_2.spice build/logic/correct_2.vvp build/logic/correct_2_pins.spice

layouts: $(LAYOUTS) build/extracted/sh_core_merged.spice

# magic writes no EXTBlock over rppd, which the kit's extraction needs to see the resistor
build/layout/%.gds: layout/%.tcl layout/lib/draw.tcl layout/extblock.py
	@mkdir -p $(@D)
	rm -f $@
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) ../../$< </dev/null >$*.log 2>&1
	@test -s $@
	$(PYTHON_EXE) layout/extblock.py $@

# magic extracts every finger as a device of its own, which doubled the time of the s/h benches
build/extracted/sh_core_merged.spice: build/layout/sh_core.gds build/netlist/sh_core.spice layout/lib/merge_fingers.tcl
	signoff extract signoff/sh_core.toml sh_core -D merged= --out build/signoff/sh_core.extract
	tclsh layout/lib/merge_fingers.tcl build/extracted/sh_core.spice $@

SCHEMATIC_PICTURES := doc/dac.png doc/mirror2x.png doc/sh_core.png doc/sh_bias.png doc/vi_out.png

plots: doc/dac_layout.png doc/sh_core_layout.png $(SCHEMATIC_PICTURES)

doc/%.png: design/%.sch design/picture.tcl
	@mkdir -p build/pictures $(HOME)/.xschem
	xschem -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set dark_colorscheme 0' \
		--command 'xschem zoom_full; xschem print svg $(CURDIR)/build/pictures/$*.svg; exit' $< >/dev/null
	tclsh design/picture.tcl build/pictures/$*.svg build/pictures/$*_inline.svg
	magick -density 150 build/pictures/$*_inline.svg -background white -flatten -resize 1400x -colors 64 $@

# the s/h core is tall, so its picture is drawn upright
doc/sh_core_layout.png: PLOT_SIZE := 560 1200

doc/%_layout.png: build/layout/%.gds layout/plot.py
	$(PYTHON_EXE) layout/plot.py $< $@ $(PLOT_SIZE)

build/logic/correct_%.v: logic/correct.sv logic/synth.tcl
	@mkdir -p $(@D)
	TMPDIR=/tmp STAGES=$* OUT=build/logic/correct_$* yosys -q -l build/logic/correct_$*.log -c logic/synth.tcl

build/logic/correct_%.spice: build/logic/correct_%.v logic/verilog2spice.tcl logic/pin_loads.tcl
	tclsh logic/verilog2spice.tcl $< $(KIT_CELLS) correct_$* $@

.SECONDARY: build/logic/correct_2.v

# icarus warns about every ifnone path of the kit models, so its output goes to a log
build/logic/correct_2.vvp: logic/correct_cosim.v build/logic/correct_2.v $(CELL_VERILOG)
	iverilog -o $@ -s correct_cosim $^ >build/logic/correct_2.vvp.log 2>&1 || { cat build/logic/correct_2.vvp.log; exit 1; }

# kit liberty per logic supply of the corners (vddd 1.08, 1.2 and 1.32 V)
build/logic/correct_%_pins.spice: build/logic/correct_%.spice logic/pin_loads.tcl
	tclsh logic/pin_loads.tcl $< $(KIT_CELLS) correct_$* $@ \
		1.08 $(LIBERTY)_slow_1p08V_125C.lib 1.2 $(LIBERTY)_typ_1p20V_25C.lib 1.32 $(LIBERTY)_fast_1p32V_m40C.lib

sim: all
	signoff sim signoff/gyron.toml adc --corner tt
	@cat build/signoff/gyron.sim.adc/spec/adc/tt/post.log

# the adc bench with the correction logic in transistors, too long for CI
sim-transistor-logic: all
	signoff sim signoff/gyron.toml adc --corner ss_cold --at transistor_logic=1
	@cat build/signoff/gyron.sim.adc/spec/adc/ss_cold_transistor_logic_1.0/post.log

# signoff sim exits 1 here, because the span run prints no figure for trim_best,
# so the target judges the post's own figures instead
trim-sweep: netlists
	-signoff sim signoff/gyron.toml trim --corner tt --at trim_span=1
	@cat build/signoff/gyron.sim.trim/spec/trim/tt_trim_span_1.0/post.log
	@grep -q '^law_deviation_pct = ' build/signoff/gyron.sim.trim/spec/trim/tt_trim_span_1.0/post.log

test:
	tclsh tests/all.tcl

# the configurations run side by side, because the drawn cells' checks are
# short and would otherwise wait for the whole circuit's benches
check: all test
	@mkdir -p build/check
	@for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		( signoff run $$config > build/check/$$name.log 2>&1; echo $$? > build/check/$$name.status ) & \
	done; \
	wait; \
	failed=0; \
	for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		echo "== signoff run $$config"; \
		cat build/check/$$name.log; \
		test "$$(cat build/check/$$name.status 2>/dev/null)" = 0 || failed=1; \
	done; \
	exit $$failed

clean:
	rm -rf build
