XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CELLS := bias mixer lo_input tia trim_dac comparator
NETLISTS := $(CELLS:%=build/xschem/%.spice) $(CELLS:%=build/xschem/%_op.spice)

.PHONY: all setup netlists logic layouts channel crossed test clean
all: setup netlists logic layouts

# python packages of the measurement and plot scripts and tests
setup:
	@python3 -c 'import numpy, pytest, matplotlib' 2> /dev/null || \
	  python3 -m pip install -q --disable-pip-version-check numpy pytest matplotlib || \
	  python3 -m pip install -q --disable-pip-version-check --break-system-packages numpy pytest matplotlib

channel: all
	signoff sim signoff/antsubrx.toml channel --corner tt --samples 0

netlists: $(NETLISTS)

# xschem exits 1 without a netlist when $HOME/.xschem is missing
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1' \
	  --rcfile $(XSCHEMRC) -o $(CURDIR)/build/xschem -r $< > build/xschem/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "no subcircuit $* in $@"; exit 1; }

# drawn cells, each written by its Magic script as CELL.gds in build/layout
DRAWN := mixer tia lo_input bias trim_dac comparator
layouts: $(DRAWN:%=build/layout/%.gds) $(DRAWN:%=build/pex/%.spice)

# schematic copies of the cells under their own names, for benches that read device operating points
build/xschem/%_op.spice: build/xschem/%.spice
	sed -e 's/^\.subckt $* /.subckt $*_op /I' $< > $@

.PHONY: layout-images
layout-images: layouts
	$${PYTHON_EXE:-python3} scripts/layout_png.py $(DRAWN)

build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< > $*.log 2>&1 < /dev/null
	@test -s $@ || { echo "no layout $@ (see build/layout/$*.log)"; exit 1; }

# the drawn cells' netlists for simulation, fingers merged (scripts/extract.tcl)
build/pex/%.spice: build/layout/%.gds scripts/extract.tcl
	@mkdir -p build/pex
	cd build/pex && CELL=$* magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/scripts/extract.tcl > $*.log 2>&1 < /dev/null
	@grep -qE '^\.subckt $*( |$$)' $@ || { echo "no subcircuit $* in $@ (see build/pex/$*.log)"; exit 1; }

# crossings of the locked corners, outside CI; the table lands in build/crossed/spec
CROSSED_CORNERS := sf_cold,sf_hot,fs_cold,fs_hot,ss_high_cold,ss_high_hot,ff_low_cold,ff_low_hot,ss_cold_rc_low,ff_hot_rc_high,logic_low_cold,logic_low_hot,logic_high_cold,logic_high_hot
CROSSED_BENCHES := headroom stability tia_zin rfport dac comparator dac_settle gain powerdown common_mode
# the whole channel with vddd and vdda 0.36 V apart at the locked fast and slow corners
CROSSED_CHANNEL_CORNERS := ff_hot_logic_low,ss_cold_logic_high
crossed: all
	signoff sim benches/crossed.toml $(CROSSED_BENCHES) --corner $(CROSSED_CORNERS) --samples 0 -j $(or $(JOBS),4) --out build/crossed
	signoff sim benches/crossed.toml channel --corner $(CROSSED_CHANNEL_CORNERS) --samples 0 -j $(or $(JOBS),2) --out build/crossed_channel

test: setup netlists logic sar-test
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

# datasheet curves from a sign-off run folder, named by RUN
.PHONY: datasheet-plots
datasheet-plots: setup
	python3 scripts/datasheet_plots.py $(or $(RUN_FOLDER),build/signoff/antsubrx) doc --run "$(or $(RUN),$$(git rev-parse --short HEAD))"
