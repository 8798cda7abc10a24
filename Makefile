PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/rotep.toml
TEMP ?= 27
CODE ?= 18

.PHONY: all cosim typ corners testmode logic flow test pytest signoff pending clean

all: cosim

cosim: build/rotep_cosim.so

build/rotep_cosim.so: rtl/rotep_cosim.v rtl/rotep_ctrl.sv
	rm -rf build/cosim && mkdir -p build/cosim
	cp rtl/rotep_cosim.v rtl/rotep_ctrl.sv build/cosim/
	cd build/cosim && ngspice vlnggen rotep_cosim.v rotep_ctrl.sv
	test -f build/cosim/rotep_cosim.so
	cp build/cosim/rotep_cosim.so $@

typ: cosim
	$(SIGNOFF) sim $(CONFIG) conv --corner tt --at temp=$(TEMP)

corners: cosim
	$(SIGNOFF) sim $(CONFIG) conv

testmode: cosim
	$(SIGNOFF) sim $(CONFIG) testmode --corner tt --at code=$(CODE)

logic:
	benches/logic.sh

flow:
	benches/flow.sh

test: cosim pytest signoff pending

pytest:
	$(PYTHON) -m pytest -q tests

signoff: cosim
	set -e; for config in $$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); do \
	  $(SIGNOFF) run $$config; \
	done

pending:
	@echo "open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
