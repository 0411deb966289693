XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CELLS := bias mixer lo_input tia trim_dac comparator
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all netlists logic layouts test clean
all: netlists logic layouts

netlists: $(NETLISTS)

# xschem exits 1 without a netlist when $HOME/.xschem is missing
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1' \
	  --rcfile $(XSCHEMRC) -o $(CURDIR)/build/xschem -r $< > build/xschem/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "no subcircuit $* in $@"; exit 1; }

# drawn cells, each written by its Magic script as CELL.gds in build/layout
DRAWN := mixer
layouts: $(DRAWN:%=build/layout/%.gds)

.PHONY: layout-images
layout-images: layouts
	$${PYTHON_EXE:-python3} scripts/layout_png.py $(DRAWN)

build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< > $*.log 2>&1 < /dev/null
	@test -s $@ || { echo "no layout $@ (see build/layout/$*.log)"; exit 1; }

test: logic sar-test
	python3 -m pytest -q tests

clean:
	rm -rf build

# calibration logic
LOGIC_SOURCES := rtl/sar_ctrl_cosim.sv rtl/sar_ctrl.sv

logic: build/logic/sar_ctrl.vvp

build/logic/sar_ctrl.vvp: $(LOGIC_SOURCES)
	@mkdir -p build/logic
	iverilog -g2012 -s sar_ctrl_cosim -o $@ $(LOGIC_SOURCES)

.PHONY: sar-reset sar-test
sar-reset:
	bash scripts/sar_reset.sh

sar-test: rtl/sar_ctrl.sv tests/sar/sar_ctrl_tb.sv
	@mkdir -p build/logic
	iverilog -g2012 -o build/logic/sar_ctrl_tb.vvp tests/sar/sar_ctrl_tb.sv rtl/sar_ctrl.sv
	vvp -n build/logic/sar_ctrl_tb.vvp > build/logic/sar_ctrl_tb.log; status=$$?; \
	  cat build/logic/sar_ctrl_tb.log; test $$status -eq 0
	@tail -n 1 build/logic/sar_ctrl_tb.log | grep -Eq '^[0-9]+ passed, 0 failed$$'
	bash tests/sar/check_benches.sh
