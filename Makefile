# mast-quiet build, tests and sign-off

CONFIG := signoff/mast_quiet.toml
RTL := rtl/sar_trim.sv rtl/sar_cosim.sv
VENV := build/venv
PYTHON := $(VENV)/bin/python

# Benches' post scripts call python3, so the venv goes first on PATH.
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export MPLCONFIGDIR ?= $(CURDIR)/build/mpl
export PIP_DISABLE_PIP_VERSION_CHECK := 1

.PHONY: all rtl venv test signoff typical clean flow

all: venv rtl layout extracted

# Python environment from the pinned requirements
venv: $(VENV)/.installed

# A fresh Debian machine lacks ensurepip until python3-venv is installed.
$(VENV)/.installed: requirements.txt
	/usr/bin/python3 -c 'import ensurepip' 2>/dev/null || \
		{ apt-get update -qq && DEBIAN_FRONTEND=noninteractive apt-get install -y -qq python3-venv; }
	/usr/bin/python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@

# co-simulation images for ngspice's d_cosim: the RTL, and the flow's synthesised netlist
PDK_ROOT ?= /opt/pdk
export FLOW_HOME ?= /opt/orfs/flow
CELL_MODELS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
SYNTH_WORK := build/flow_synth
SYNTH_NETLIST := $(SYNTH_WORK)/results/ihp-sg13g2/sar_trim/base/1_2_yosys.v

rtl: build/rtl/sar_cosim.vvp build/rtl/sar_cosim_gates.vvp

build/rtl/sar_cosim.vvp: $(RTL)
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $(RTL)

# synthesis alone, by the stock flow with the configuration of the flow bench
build/rtl/sar_trim_gates.v: rtl/sar_trim.sv flow/config.mk flow/constraint.sdc
	mkdir -p build/rtl
	rm -rf $(SYNTH_WORK)
	$(MAKE) -C $(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/flow/config.mk WORK_HOME=$(CURDIR)/$(SYNTH_WORK) \
		NUM_CORES=2 synth > build/rtl/sar_synth.log
	cp $(SYNTH_NETLIST) $@

# Icarus warns that it skips the models' edge-sensitive ifnone paths, which only carry delays.
build/rtl/sar_cosim_gates.vvp: rtl/sar_cosim.sv build/rtl/sar_trim_gates.v
	iverilog -g2012 -s sar_cosim -o $@ rtl/sar_cosim.sv build/rtl/sar_trim_gates.v \
		$(CELL_MODELS)/sg13g2_stdcell.v $(CELL_MODELS)/sg13g2_udp.v 2> build/rtl/sar_cosim_gates.log

test: venv
	$(PYTHON) -m pytest -v tests

signoff: all
	signoff run $(CONFIG)

# trim SAR through the stock OpenROAD flow, as the flow bench runs it
flow: venv
	$(PYTHON) flow/run_flow.py

# whole regulator at the typical corner, with a plot of VOUT
typical: all
	signoff sim $(CONFIG) system --corner typical
	$(PYTHON) doc/plot_system.py build/signoff/mast_quiet.sim.system/spec/system/typical doc/system_typical.png

clean:
	rm -rf build

# drawn blocks: layouts and the core's LVS schematic
.PHONY: layout

layout: build/gds/ldo_core.gds build/schematic/ldo_core.sp build/gds/divider.gds

build/gds/ldo_core.gds: layout/ldo_core.py layout/kit.py circuits/ldo_core.sp circuits/ota.sp \
		circuits/follower.sp circuits/pass_array.sp circuits/iloop_gi.sp
	$${PYTHON_EXE:-/opt/eda/bin/python3} layout/ldo_core.py

build/gds/divider.gds: layout/divider.py layout/kit.py circuits/divider_gen.py circuits/divider.sp
	$${PYTHON_EXE:-/opt/eda/bin/python3} layout/divider.py

build/schematic/ldo_core.sp: layout/core_netlist.py circuits/ldo_core.sp circuits/ota.sp \
		circuits/follower.sp circuits/pass_array.sp circuits/iloop_gi.sp
	python3 layout/core_netlist.py

# extracted blocks, the core with its parallel fingers merged, which the whole-regulator benches simulate
.PHONY: extracted

extracted: build/extracted/ldo_core_merged.spice build/extracted/divider.spice

build/extracted/ldo_core.spice: build/gds/ldo_core.gds build/schematic/ldo_core.sp signoff/ldo_core.toml
	signoff extract signoff/ldo_core.toml ldo_core

build/extracted/ldo_core_merged.spice: layout/merge_fingers.py build/extracted/ldo_core.spice
	python3 layout/merge_fingers.py

build/extracted/divider.spice: build/gds/divider.gds circuits/divider.sp signoff/blocks.toml
	signoff extract signoff/blocks.toml divider

# block benches at the crossings of the specification's ranges, outside CI
# The core's benches run at one condition, 20 mA in the 1.8 V range with 10 mOhm ESR.
CROSSINGS := slow_cold_high,fast_hot_low,ss_passives_bcs,ff_passives_wcs
CROSSING_CORE := psr loop load_step vfb_coupling
CROSSING_BLOCKS := leakage iq powerup startup vclamp_load level_shifter_tran comparator_decide \
	output_sink_dc supply_monitor_dc
.PHONY: crossings

crossings: all
	mkdir -p build/crossings
	status=0; \
	signoff sim crossings/crossings.toml $(CROSSING_CORE) --corner $(CROSSINGS) --at iload=0.02 \
		--at vrange=1.8 --at esr=0.01 -j $${JOBS:-8} --out build/crossings/core \
		> build/crossings/core.log || status=1; \
	signoff sim crossings/crossings.toml $(CROSSING_BLOCKS) --corner $(CROSSINGS) \
		-j $${JOBS:-8} --out build/crossings/blocks > build/crossings/blocks.log || status=1; \
	cat build/crossings/core.log build/crossings/blocks.log; exit $$status

# datasheet: noise and curve benches outside CI, then its plots
# The plots are drawn from whatever runs gave figures, and the target still fails if any run gave none.
# SIGNOFF_SPEC is the spec folder of a whole run of signoff/mast_quiet.toml, for the PSR, loop and trim curves.
SIGNOFF_SPEC ?= build/signoff/mast_quiet/spec
SHEET := build/datasheet
.PHONY: datasheet

datasheet: all
	mkdir -p $(SHEET)
	status=0; \
	signoff sim datasheet/datasheet.toml device_noise noise comparator_noise --corner typical,slow,fast \
		-j $${JOBS:-2} --out $(SHEET)/noise > $(SHEET)/noise.log || status=1; \
	signoff sim datasheet/datasheet.toml load_step --corner typical,fast -j $${JOBS:-2} \
		--out $(SHEET)/load_step > $(SHEET)/load_step.log || status=1; \
	signoff sim datasheet/datasheet.toml dropout --corner slow -j $${JOBS:-2} --out $(SHEET)/dropout \
		> $(SHEET)/dropout.log || status=1; \
	signoff sim datasheet/datasheet.toml limit_transient --corner typical,slow,fast -j $${JOBS:-2} \
		--out $(SHEET)/limit_transient > $(SHEET)/limit_transient.log || status=1; \
	cat $(SHEET)/noise.log $(SHEET)/load_step.log $(SHEET)/dropout.log $(SHEET)/limit_transient.log; \
	$(PYTHON) doc/plot_datasheet.py $(SIGNOFF_SPEC) $(SHEET) doc/datasheet || status=1; \
	exit $$status

# PSR from 10 Hz to 100 MHz at three corners, model beside the extracted core, outside CI
.PHONY: psr-curves

# A missed row still leaves both curves to plot, so the plot is drawn and the target then fails.
psr-curves: all
	rm -rf build/psr_curves
	status=0; \
	signoff sim $(CONFIG) model --corner typical,slow,fast -j $${JOBS:-2} --out build/psr_curves || status=1; \
	$(PYTHON) doc/plot_psr_curves.py build/psr_curves/spec/model doc/psr_curves.png || status=1; \
	exit $$status

# trim yield over 10,000 draws, spreads from sampled block runs, outside CI
DIVIDER_SAMPLES := 50
COMPARATOR_SAMPLES := 20
.PHONY: yield

yield: all
	rm -rf build/yield
	signoff sim yield/yield.toml divider_taps --corner typical --samples $(DIVIDER_SAMPLES) -j $${JOBS:-2} \
		--out build/yield/divider
	signoff sim yield/yield.toml comparator_offset --corner typical --samples $(COMPARATOR_SAMPLES) \
		-j $${JOBS:-2} --out build/yield/comparator
	$(PYTHON) yield/sweep.py build/yield/divider/spec/divider_taps $(DIVIDER_SAMPLES) \
		build/yield/comparator/spec/comparator_offset $(COMPARATOR_SAMPLES) doc/yield_errors.png doc/yield.md
