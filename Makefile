# coquina build, tests and sign-off

PYTHON      ?= python3
PYTHON_EXE  ?= python3
NGSPICE_SRC ?= $(abspath $(dir $(shell readlink -f $(shell command -v ngspice)))/../share/ngspice/scripts/src)
COSIM       := build/cosim
RTL         := rtl/sar_cosim.sv rtl/sar.sv
MODEL       := build/model/coquina.vvp

.PHONY: all cosim model convert test signoff crossed layout layout_plot clean

all: cosim model layout

cosim: $(COSIM)/sar_cosim.so

# the same steps as ngspice's vlnggen script, which cannot name a .sv top
$(COSIM)/sar_cosim.so: $(RTL)
	rm -rf $(COSIM) && mkdir -p $(COSIM)
	verilator -Wall --Mdir $(COSIM)/obj --prefix Vlng --cc $(RTL)
	sed -n 's/^ *VL_IN\([0-9]*\)(&\(.*\);.*/VL_DATA(\1,\2/p' $(COSIM)/obj/Vlng.h > $(COSIM)/obj/inputs.h
	sed -n 's/^ *VL_OUT\([0-9]*\)(&\(.*\);.*/VL_DATA(\1,\2/p' $(COSIM)/obj/Vlng.h > $(COSIM)/obj/outputs.h
	: > $(COSIM)/obj/inouts.h
	$(PYTHON) scripts/check_cosim_ports.py $(COSIM)/obj/inputs.h $(COSIM)/obj/outputs.h
	verilator -Wall --Mdir $(COSIM)/obj --prefix Vlng --CFLAGS -I$(NGSPICE_SRC) --CFLAGS -fpic \
	    --cc --build --exe $(NGSPICE_SRC)/verilator_main.cpp $(NGSPICE_SRC)/verilator_shim.cpp $(RTL)
	g++ --shared $(COSIM)/obj/verilator_shim.o $(COSIM)/obj/verilated.o $(COSIM)/obj/verilated_threads.o \
	    $(COSIM)/obj/Vlng__ALL.a -pthread -lpthread -o $@

# real-number model in icarus
model: $(MODEL)

$(MODEL): model/coquina.sv model/bench.sv rtl/sar.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ model/coquina.sv model/bench.sv rtl/sar.sv

convert: cosim
	$(PYTHON) benches/convert.py

test: cosim model
	$(PYTHON) -m pytest -q tests

signoff: cosim
	signoff run signoff/coquina.toml

# block benches at the crossed corners, outside CI; hold runs on the drawn core through crossed/core.toml
CROSSINGS := ss_hot ff_cold ff_cold_high sf_cold sf_hot fs_cold fs_hot ff_rc_high ss_rc_low
BENCHES   ?= pga_loop opamp_cm pga_settle pga_thd phase dac_path dac_settle dac_error switch comparator strike_between
CORE_BENCHES ?= hold

# two ngspice runs at once at most, because the machine is shared
crossed:
	{ for bench in $(BENCHES); do for corner in $(CROSSINGS); do echo crossed/coquina.toml $$bench $$corner; done; done; \
	  for bench in $(CORE_BENCHES); do for corner in $(CROSSINGS); do echo crossed/core.toml $$bench $$corner; done; done; } | \
	    xargs -n 3 -P 2 scripts/crossed_run.sh
	$(PYTHON) scripts/crossed_table.py crossed/coquina.toml crossed/core.toml build/crossed/logs doc/crossed_corners.md

# klayout.db and klayout.lay come with the python in PYTHON_EXE
layout:
	$(PYTHON_EXE) layout/core.py build/layout/core.gds

layout_plot: layout
	$(PYTHON_EXE) layout/plot.py build/layout/core.gds doc/core_layout.png

clean:
	rm -rf build
