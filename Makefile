.PHONY: cosim logic flow

cosim: build/rotep_cosim.so

build/rotep_cosim.so: rtl/rotep_cosim.v rtl/rotep_ctrl.sv
	rm -rf build/cosim && mkdir -p build/cosim
	cd build/cosim && ngspice vlnggen ../../rtl/rotep_cosim.v ../../rtl/rotep_ctrl.sv
	test -f build/cosim/rotep_cosim.so
	cp build/cosim/rotep_cosim.so $@

logic:
	benches/logic.sh

flow:
	benches/flow.sh
