# mast-quiet build, tests and sign-off

PYTHON ?= python3
CONFIG := signoff/mast_quiet.toml
RTL := rtl/sar_trim.sv rtl/sar_cosim.sv

.PHONY: all rtl test signoff typical clean

all: rtl

# co-simulation image for ngspice's d_cosim
rtl: build/rtl/sar_cosim.vvp

build/rtl/sar_cosim.vvp: $(RTL)
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $(RTL)

test:
	$(PYTHON) -m pytest -v tests

signoff: all
	signoff run $(CONFIG)

# whole regulator at the typical corner, with a plot of VOUT
typical: all
	signoff sim $(CONFIG) system --corner typical
	$(PYTHON) doc/plot_system.py build/signoff/mast_quiet.sim.system/spec/system/typical doc/system_typical.png

clean:
	rm -rf build
