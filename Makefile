PYTHON ?= python3
PYTHON_EXE ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: modules wake test unit signoff typical sim clean layout merged layout-png tuning windows spread crossed bandmap searches ripple flow cosim

# unit tests, then the whole sign-off on every configuration
test: unit signoff

# the Python modules that the benches, the layout and the plots import, where they are missing
modules:
	.ci/need_module $(PYTHON) numpy numpy
	.ci/need_module $(PYTHON) matplotlib matplotlib
	.ci/need_module $(PYTHON_EXE) klayout.db klayout

# the whole circuit from pd release at 4.5 GHz, tt, with the model's code; draws build/sweeps/wake.png
wake: modules merged
	python3 sweeps/run.py wake

unit: modules
	$(PYTHON) -m unittest discover -s tests -v

signoff: merged
	@status=0; for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || status=1; \
	done; exit $$status

# the whole circuit at typical, including its 4.5 GHz lock run
typical: merged
	signoff sim signoff/halver.toml lock --corner tt

# one bench at one corner: make sim BENCH=lockrange CORNER=ss_cold
BENCH ?= lock
CORNER ?= tt
sim: merged
	signoff sim signoff/halver.toml $(BENCH) --corner $(CORNER)

# the test logic through the OpenROAD flow, timed at the slow and fast corners
flow:
	$(PYTHON) benches/flow.py

# the drawn blocks; PYTHON_EXE must have the klayout module
layout:
	$(PYTHON_EXE) layout/ilfd_core.py build/gds/ilfd_core.gds
	$(PYTHON_EXE) layout/ilfd_support.py build/gds/ilfd_support.gds
	$(PYTHON_EXE) layout/inbuf.py build/gds/inbuf.gds
	$(PYTHON_EXE) layout/prescaler.py build/gds/prescaler.gds
	$(PYTHON_EXE) layout/bias.py build/gds/bias.gds
	$(PYTHON_EXE) layout/cml2cmos.py build/gds/cml2cmos.gds

# the drawn blocks' netlists that the benches simulate: Magic's extraction with its parallel fingers merged and
# the met4 over met3 terms of its MIMs taken out. A layout that fails LVS stops here with no netlist left, since
# signoff extract writes nothing then and a stale netlist would be simulated.
merged: layout
	rm -f build/merged/ilfd_core.spice build/merged/ilfd_support.spice build/merged/inbuf.spice build/merged/prescaler.spice \
		build/merged/bias.spice build/merged/cml2cmos.spice
	signoff extract -D core_netlist= signoff/ilfd_core.toml ilfd_core
	signoff extract -D support_netlist= signoff/ilfd_support.toml ilfd_support
	signoff extract -D inbuf_netlist= signoff/inbuf.toml inbuf
	signoff extract -D prescaler_netlist= signoff/prescaler.toml prescaler
	signoff extract -D bias_netlist= signoff/bias.toml bias
	signoff extract -D converter_netlist= signoff/cml2cmos.toml cml2cmos
	mkdir -p build/merged
	$(PYTHON) -m halver.merged --copies build/extracted/ilfd_core.spice build/merged/ilfd_core.spice
	$(PYTHON) -m halver.merged --copies build/extracted/ilfd_support.spice build/merged/ilfd_support.spice
	$(PYTHON) -m halver.merged --copies build/extracted/inbuf.spice build/merged/inbuf.spice
	$(PYTHON) -m halver.merged --copies build/extracted/prescaler.spice build/merged/prescaler.spice
	$(PYTHON) -m halver.merged --copies build/extracted/bias.spice build/merged/bias.spice
	$(PYTHON) -m halver.merged --copies build/extracted/cml2cmos.spice build/merged/cml2cmos.spice

layout-png:
	$(PYTHON_EXE) layout/ilfd_core.py build/gds/ilfd_core.gds --png doc/layout.png
	$(PYTHON_EXE) layout/ilfd_support.py build/gds/ilfd_support.gds --png doc/ilfd_support.png
	$(PYTHON_EXE) layout/inbuf.py build/gds/inbuf.gds --png doc/inbuf.png
	$(PYTHON_EXE) layout/prescaler.py build/gds/prescaler.gds --png doc/prescaler.png
	$(PYTHON_EXE) layout/bias.py build/gds/bias.gds --png doc/bias.png
	$(PYTHON_EXE) layout/cml2cmos.py build/gds/cml2cmos.gds --png doc/cml2cmos.png

# outside CI: every code's free-running frequency, schematic and extracted, at the three corners
tuning: merged
	python3 sweeps/run.py tuning

# outside CI: codes 0, 8 and 15 searched on the core's schematic at tt
windows: merged
	python3 sweeps/run.py windows

# outside CI: the bias currents over 100 mismatch samples at ss_cold
spread:
	python3 sweeps/run.py spread

# outside CI: each block's shortest bench at the crossed corners
crossed: merged
	python3 sweeps/run.py crossed

# outside CI: every code's window from the model at the three corners, against the band
bandmap: merged
	python3 sweeps/run.py bandmap

# outside CI: the output phase against 10 mV of supply ripple, tens of MHz to a few GHz, at ss_cold and ff_hot
ripple: merged
	python3 sweeps/run.py ripple

# outside CI: every code's window searched on transistors, beside the model's: make searches CORNER=tt
searches: merged
	python3 sweeps/run.py searches --corner $(CORNER)

# outside CI: the test logic in Verilator scanning every code of the whole macro at tt: make cosim F_IN=4.8, or TSTOP=700 (ns) for a short run that ends before the map
F_IN ?= 4.5
TSTOP ?=
cosim: merged build/cosim/halver_test_cosim.so
	COSIM_F_IN_GHZ=$(F_IN) COSIM_TSTOP_NS=$(TSTOP) signoff sim sweeps/halver_sweeps.toml cosim --corner tt --out build/sweeps/cosim

# vlnggen names its library after the first .v source, so with only .sv sources it writes .so
build/cosim/halver_test_cosim.so: rtl/halver_test_cosim.sv rtl/halver_test.sv
	rm -rf build/cosim/verilator && mkdir -p build/cosim/verilator
	printf 'set num_threads=1\n' > build/cosim/verilator/.spiceinit
	cd build/cosim/verilator && ngspice vlnggen -- --build-jobs 2 --top-module halver_test_cosim \
		../../../rtl/halver_test_cosim.sv ../../../rtl/halver_test.sv
	mv build/cosim/verilator/.so $@

clean:
	rm -rf build runs
