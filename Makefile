# Haztrip build and test

export PDK_ROOT ?= /opt/pdk
export PDK ?= sky130A
export FLOW_HOME ?= /opt/orfs/flow
export PYTHON_EXE ?= /opt/eda/bin/python3

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
RTL := rtl/haztrip_search.sv

.PHONY: all rtl test unit signoff run clean

all: rtl

# Compile and synthesise the search logic
rtl: build/rtl/haztrip_search.vvp build/rtl/haztrip_search_synth.v

build/rtl/haztrip_search.vvp: $(RTL)
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $(RTL)

build/rtl/haztrip_search_synth.v: $(RTL)
	mkdir -p build/rtl
	yosys -q -l build/rtl/synth.log -p "read_slang $(RTL); synth -top haztrip_search; check -assert; write_verilog -noattr $@"

# Unit tests of the bench library and the logic
unit: rtl
	tclsh tests/all.tcl

# Every configuration, whole
signoff:
	@for config in $(CONFIGS); do \
		echo "signoff: $$config"; \
		signoff run $$config || exit 1; \
	done

test: rtl unit signoff

# Whole circuit at typical, with the code found at each headroom
run:
	signoff sim signoff/haztrip.toml system --corner tt

clean:
	rm -rf build spec
