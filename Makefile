# teak-tally build and customer targets

SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CONFIG := signoff/teak_tally.toml
CELLS := bootstrap_switch comparator unit_driver bit_driver reset_switch wake_gate cdac_core
NETLISTS := $(CELLS:%=build/xschem/%.spice)

CORNER ?= tt
TEMP ?=
SEED ?= 1
corner_tt := typical
corner_typical := typical
corner_ss := slow_cold
corner_slow_cold := slow_cold
corner_ff := fast_hot
corner_fast_hot := fast_hot
corner_name = $(or $(corner_$(CORNER)),$(error unknown CORNER=$(CORNER), use tt, ss, ff, typical, slow_cold or fast_hot))
at_temp = $(if $(TEMP),--at temp=$(TEMP))

PYTHON_PACKAGES := numpy scipy matplotlib pytest

.PHONY: all setup build netlist layout extract picture logic logic-power rtl-bench rtl-reset check wake convert convert-gates signature power power-full powerdown cof offset-cm model datasheet signoff clean

all: build

# SET-UP
setup: build/setup.done

build/setup.done:
	@mkdir -p build $(HOME)/.xschem
	python3 -m pip install -q --disable-pip-version-check $(PYTHON_PACKAGES)
	@touch $@

build: setup netlist logic layout extract

# SCHEMATICS
netlist: $(NETLISTS)

xschem/cdac_core.sch: scripts/gen_cdac_core.py
	python3 scripts/gen_cdac_core.py xschem/cdac_core.sch

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem $<
	@grep -q '^\.subckt $* ' $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }

# LAYOUT
layout: build/layout/cdac_core.gds

build/layout/cdac_core.gds: layout/cdac_core.tcl
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > build/layout/cdac_core.log 2>&1 || { tail -20 build/layout/cdac_core.log; exit 1; }
	@grep 'cdac_core:' build/layout/cdac_core.log
	@test -s $@

# The whole-circuit benches simulate the extracted core with the couplings between driven
# lines reduced to what a conversion draws through them (scripts/lump_couplings.py).
# Magic's full netlist stays beside it for the reference runs.
extract: build/extracted/cdac_core_convert.spice

build/extracted/cdac_core.spice: build/layout/cdac_core.gds build/xschem/cdac_core.spice
	signoff extract signoff/cdac_core.toml cdac_core > build/layout/extract.log 2>&1 || { tail -20 build/layout/extract.log; exit 1; }

build/extracted/cdac_core_convert.spice: build/extracted/cdac_core.spice scripts/lump_couplings.py
	python3 scripts/lump_couplings.py $< $@

picture: build/layout/cdac_core.gds
	klayout -zz -r scripts/layout_png.py -rd gds=$< -rd png=doc/cdac_core.png

# LOGIC
logic: build/logic/tally_fsm.spice build/logic/tally_fsm_cosim.vvp build/logic/convert_gates.sp

build/logic/tally_fsm.json: rtl/tally_fsm.sv scripts/synth.tcl
	@mkdir -p build/logic
	TMPDIR=/tmp yosys -q -l build/logic/synth.log -c scripts/synth.tcl

build/logic/tally_fsm.spice: build/logic/tally_fsm.json scripts/gate_spice.py
	python3 scripts/gate_spice.py --json $< --out $@

build/logic/tally_fsm_cosim.vvp: rtl/tally_fsm.sv rtl/tally_fsm_cosim.sv
	@mkdir -p build/logic
	iverilog -g2012 -s tally_fsm_cosim -o $@ $^

# The convert deck with the synthesized logic in place of the RTL, written
# beside the netlist, so its includes are one folder deeper.
build/logic/convert_gates.sp: benches/convert.sp
	@mkdir -p build/logic
	sed -e '1s/$$/, synthesized logic on transistors/' \
	    -e 's#^\.include \.\./spice/tally_fsm_cosim\.spice#.include tally_fsm.spice#' \
	    -e 's#^\.include \.\./#.include ../../#' \
	    -e 's#^\.include lib/#.include ../../benches/lib/#' \
	    -e 's#^\.endc#rusage all\n.endc#' $< > $@
	@grep -q '^\.include tally_fsm\.spice' $@ || { echo "no logic include in $@"; rm -f $@; exit 1; }

# Liberty power of the synthesized logic over the power bench's conversions, by register group
KIT_VERILOG := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
logic-power: logic
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#0.01 -s tally_fsm_activity_tb -o build/logic/activity.vvp \
	    $(KIT_VERILOG)/primitives.v $(KIT_VERILOG)/sky130_fd_sc_hd.v build/logic/tally_fsm.v benches/logic/tally_fsm_activity_tb.sv
	cd build/logic && vvp -n activity.vvp | grep -v '\$$finish'
	LOGIC_DIR=build/logic sta -no_splash -exit scripts/logic_power.tcl | grep -E '^(wire_load_pf|Sequential|Combinational|Clock|Total) '
	python3 -m tally.logic_power build/logic/tally_fsm.v build/logic/power_instances.rpt

rtl-bench:
	sh scripts/rtl_test.sh tally_fsm_tb build/logic/rtl_bench

rtl-reset:
	sh scripts/rtl_test.sh tally_fsm_reset_tb build/logic/rtl_reset

# TESTS
check: setup
	python3 -m pytest -q

# CUSTOMER TARGETS
wake: build
	signoff sim $(CONFIG) wake --corner $(corner_name) $(at_temp)

convert: build
	signoff sim $(CONFIG) convert --corner $(corner_name) $(at_temp)

# Outside CI: about 7 GB and tens of CPU-minutes a corner
convert-gates: build
	signoff sim $(CONFIG) convert_gates --corner $(corner_name) $(at_temp) --out build/signoff/convert_gates_$(corner_name)

signature: build
	signoff sim $(CONFIG) signature --corner typical --samples 2 --seed $(SEED)

power: build
	signoff sim $(CONFIG) power --corner typical

# Outside CI: the power bench and the convert deck on Magic's full netlist of the core,
# against which the reduced netlist is held (about 7 GB and an hour of CPU)
power-full: build build/extracted/cdac_core_full.spice
	signoff sim $(CONFIG) power convert --corner typical -D core=full --out build/signoff/power_full

build/extracted/cdac_core_full.spice: build/extracted/cdac_core.spice
	cp $< $@

powerdown: build
	signoff sim $(CONFIG) powerdown --corner fast_hot

cof: build
	signoff sim $(CONFIG) cof_noise cof_offset --corner $(corner_name)

offset-cm: setup netlist
	python3 scripts/offset_cm.py $(if $(OUT),--out $(OUT))

model: build
	signoff sim $(CONFIG) model_adc --corner $(corner_name) --samples 20

datasheet:
	@echo "make datasheet: not built yet"; exit 1

signoff: build
	signoff run $(CONFIG)

clean:
	rm -rf build
