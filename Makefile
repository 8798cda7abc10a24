# The project's Python packages live in a virtual environment of their own, first on PATH, so
# that the command benches which signoff starts (python3 -m rotep...) find them too.
VENV := $(CURDIR)/build/venv
BASE_PYTHON ?= python3
export PATH := $(VENV)/bin:$(PATH)
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/rotep.toml
TEMP ?= 27
CODE ?= 18
TOLERANCE_CORNERS ?= tt,ss_cold,ss_hot,ff_hot
TOLERANCE_JOBS ?= 3

.PHONY: all cosim ports layout typ tolerance corners testmode mismatch dr9 dr4 model master dr3 dr7 dr10 datasheet logic flow test pytest signoff pending clean

all: cosim build/extracted/rotep_core_sim.spice

$(VENV)/ready: requirements.txt
	$(BASE_PYTHON) -m venv $(VENV)
	$(VENV)/bin/python -m pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

cosim: build/rotep_cosim.so build/controller_clock.txt

build/controller_clock.txt: rotep/clock.py rotep/readout.py $(VENV)/ready
	$(PYTHON) -m rotep.clock $@

build/rotep_cosim.so: rtl/rotep_cosim.v rtl/rotep_ctrl.sv
	rm -rf build/cosim && mkdir -p build/cosim
	cp rtl/rotep_cosim.v rtl/rotep_ctrl.sv build/cosim/
	cd build/cosim && ngspice vlnggen rotep_cosim.v rotep_ctrl.sv
	test -f build/cosim/rotep_cosim.so
	cp build/cosim/rotep_cosim.so $@

# the model_agreement row has no figure until the model exists, so signoff's verdict is left to
# make test here, and the target fails only when the conversion printed no phase
build/layout/rotep_core.gds: layout/rotep_core.py $(VENV)/ready
	$(PYTHON) layout/rotep_core.py $@

# the readout simulates the core from Magic's extraction with its fingers merged
build/extracted/rotep_core.spice: build/layout/rotep_core.gds spice/rotep_core.spice
	$(SIGNOFF) extract signoff/rotep_core.toml rotep_core

build/extracted/rotep_core_sim.spice: build/extracted/rotep_core.spice spice/rotep_core.spice layout/reduce.py
	$(PYTHON) layout/reduce.py build/extracted/rotep_core.spice spice/rotep_core.spice $@

# the picture is committed for the documents
layout: $(VENV)/ready
	$(PYTHON) layout/rotep_core.py build/layout/rotep_core.gds doc/rotep_core_layout.png

typ: cosim build/extracted/rotep_core_sim.spice
	@echo "simulating one conversion of the whole readout (2 x 64 windows, 1.57 ms) at tt and $(TEMP) degC with the"
	@echo "extracted core, the controller and the bench ETF; it takes about 16 to 22 CPU-minutes on a 2.0 GHz Xeon, and its"
	@echo "time depends on the machine (about half that on the faster one seen)"
	-$(SIGNOFF) sim $(CONFIG) conv --corner tt --at temp=$(TEMP) --samples 0 --out build/typ
	$(PYTHON) -m rotep.sweep build/typ conv phase_deg phase_error_deg

# reference runs at reltol 1e-5 take several times as long as the others
tolerance: cosim build/extracted/rotep_core_sim.spice
	$(SIGNOFF) sim benches/sweeps/tolerance.toml conv conv_reference testmode testmode_reference \
	  --corner $(TOLERANCE_CORNERS) -j $(TOLERANCE_JOBS) --out build/tolerance; status=$$?; \
	$(PYTHON) -m rotep.tolerance build/tolerance --corners $(TOLERANCE_CORNERS) && exit $$status

corners: cosim build/extracted/rotep_core_sim.spice
	$(SIGNOFF) sim $(CONFIG) conv

testmode: cosim build/extracted/rotep_core_sim.spice
	$(SIGNOFF) sim $(CONFIG) testmode --corner tt --at code=$(CODE)

mismatch: cosim build/extracted/rotep_core_sim.spice
	$(SIGNOFF) sim benches/sweeps/mismatch.toml conv --out build/mismatch; status=$$?; \
	$(PYTHON) -m rotep.sweep build/mismatch conv phase_error_deg outp_peak_v outn_peak_v && exit $$status

dr9: cosim build/extracted/rotep_core_sim.spice
	$(SIGNOFF) sim benches/sweeps/mismatch.toml conv --corner ss_cold --samples 2 --out build/dr9; status=$$?; \
	$(PYTHON) -m rotep.sweep build/dr9 conv phase_error_deg outp_peak_v outn_peak_v && exit $$status

dr4: cosim build/extracted/rotep_core_sim.spice
	$(SIGNOFF) sim benches/sweeps/dr4.toml conv --out build/dr4; status=$$?; \
	$(PYTHON) -m rotep.sweep build/dr4 conv phase_error_deg && exit $$status

# the model bench at tt: 10 mismatch samples for the readout error, and the nominal die at 125 degC
model: $(VENV)/ready
	$(SIGNOFF) sim $(CONFIG) model --corner tt

# One nominal run at tt makes block runs at -40, 27 and 125 degC. It fails while
# rotep/master_curve.csv is missing or stale, after it has written its parameters, so the curve's
# build goes on to the generator, which refuses a missing or garbled run.
master: $(VENV)/ready
	rm -rf build/master
	-$(SIGNOFF) sim $(CONFIG) model --corner tt --samples 0 --at temp=27 -j 1 --out build/master
	$(PYTHON) -m rotep.master build/master/spec/model/tt_temp_27.0/parameters.json

# the rows of dr3.toml print the figures and gate nothing, and review.py compares the two runs
dr3: $(VENV)/ready
	$(SIGNOFF) sim benches/sweeps/dr3.toml model --out build/dr3
	$(PYTHON) -m rotep.review dr3 build/dr3

dr7: $(VENV)/ready
	$(PYTHON) -m rotep.review dr7

dr10: $(VENV)/ready
	$(PYTHON) -m rotep.review dr10

# plots for the datasheet, from the last signoff run of signoff/rotep.toml and the model
datasheet: $(VENV)/ready
	$(PYTHON) -m rotep.datasheet build/signoff/rotep --out doc

logic: $(VENV)/ready
	benches/logic.sh

flow: $(VENV)/ready
	benches/flow.sh

# rewrites the port cells from the routed controller's netlist; the flow bench fails while they differ
ports: $(VENV)/ready
	-benches/flow.sh
	$(PYTHON) -m rotep.ports build/flow/results/sky130hd/rotep_ctrl/base/6_final.v --out benches/controller_ports.spice

test: cosim build/extracted/rotep_core_sim.spice pytest signoff pending

pytest: $(VENV)/ready
	$(PYTHON) -m pytest -q tests

signoff: cosim build/extracted/rotep_core_sim.spice
	set -e; for config in $$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); do \
	  $(SIGNOFF) run $$config; \
	done

pending:
	@echo "open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build

.PHONY: reduction cmrange

# The model bench on the reduced core and on Magic's full netlist, at tt and ss_hot. Each run
# gives its temperature, because the resolution row would otherwise move tt to 125 degC.
reduction: $(VENV)/ready build/extracted/rotep_core_sim.spice
	-$(SIGNOFF) sim $(CONFIG) model --corner tt --samples 0 --at temp=27 --out build/reduction/reduced_tt
	-$(SIGNOFF) sim benches/sweeps/full_extraction.toml model --corner tt --samples 0 --at temp=27 --out build/reduction/full_tt
	-$(SIGNOFF) sim $(CONFIG) model --corner ss_hot --samples 0 --at temp=125 --out build/reduction/reduced_ss_hot
	-$(SIGNOFF) sim benches/sweeps/full_extraction.toml model --corner ss_hot --samples 0 --at temp=125 --out build/reduction/full_ss_hot
	$(PYTHON) -m rotep.reduction build/reduction/reduced_tt build/reduction/full_tt \
	  build/reduction/reduced_ss_hot build/reduction/full_ss_hot

# 30 mismatch samples at tt and at ss_cold; the summary is printed even when a row misses
cmrange: cosim build/extracted/rotep_core_sim.spice
	$(SIGNOFF) sim benches/sweeps/cmrange.toml cmrange -j 3 --out build/cmrange; status=$$?; \
	$(PYTHON) -m rotep.cmrange --summary build/cmrange && exit $$status
