# Haztrip build and test

export PDK_ROOT ?= /opt/pdk
export PDK ?= sky130A
export FLOW_HOME ?= /opt/orfs/flow
export PYTHON_EXE ?= /opt/eda/bin/python3

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
RTL := rtl/haztrip_search.sv

.PHONY: all rtl test unit signoff run clean layout layout-plot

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

# Comparator layout from the device generators, its extraction with merged fingers, and its plot
MAGIC_RC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc

layout:
	mkdir -p build/layout
	rm -f build/layout/haztrip_comparator.gds build/layout/haztrip_comparator_extracted.spice
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/comparator.tcl > build/layout/comparator.log 2>&1 \
		|| { tail -20 build/layout/comparator.log; exit 1; }
	grep '^comparator:' build/layout/comparator.log
	test -s build/layout/haztrip_comparator.gds
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/extract.tcl < /dev/null > build/layout/extract.log 2>&1 \
		|| { tail -20 build/layout/extract.log; exit 1; }
	grep '^extract:' build/layout/extract.log
	test -s build/layout/haztrip_comparator_extracted.spice

layout-plot: layout
	$(PYTHON_EXE) layout/plot.py

# Every configuration, whole, side by side
# Run together, because the comparator's single bench would otherwise leave
# seven cores idle for about eight minutes. The logs are printed once both runs end.
SIGNOFF_LOGS := build/signoff_logs

signoff: layout
	@rm -rf $(SIGNOFF_LOGS); mkdir -p $(SIGNOFF_LOGS); \
	for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		echo "signoff: $$config started"; \
		( signoff run $$config > $(SIGNOFF_LOGS)/$$name.log 2>&1; echo $$? > $(SIGNOFF_LOGS)/$$name.status ) & \
	done; \
	wait; \
	status=0; \
	for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		echo "signoff: $$config"; \
		cat $(SIGNOFF_LOGS)/$$name.log; \
		code=$$(cat $(SIGNOFF_LOGS)/$$name.status 2>/dev/null || echo missing); \
		if [ "$$code" != 0 ]; then echo "signoff: $$config ended with status $$code"; status=1; fi; \
	done; \
	exit $$status

test: rtl unit signoff

# Whole circuit at typical, with the code found at each headroom
# The bench's own log is followed while it runs, because signoff sim prints
# only the figures once the bench has ended.
RUN := build/run

run: layout
	@rm -rf $(RUN); mkdir -p $(RUN); \
	echo "run: whole circuit at typical, trim search then six scenarios (about 5 minutes)"; \
	signoff sim signoff/haztrip.toml system --corner tt --out $(RUN)/sim > $(RUN)/sim.log 2>&1 & sim=$$!; \
	tail --pid=$$sim -n +1 -F $(RUN)/sim/spec/system/tt/command.log 2>/dev/null | grep --line-buffered -E '^(system|trim):'; \
	wait $$sim; status=$$?; \
	cat $(RUN)/sim.log; \
	exit $$status

# Search logic through the stock flow, then its routed timing at the slow and fast libraries
.PHONY: flow
flow:
	tclsh flow/run.tcl build/flow

# Record runs outside CI on the schematics, three simulations at a time
.PHONY: hysteresis pindrivers crossings
RECORDS := build/records

# Trip after an above and after a below decision, each 70 us after the other
hysteresis:
	printf '%s\n' \
		'tt-0 HYSTERESIS_CODES=0,1,2,3,4,5 -- records/haztrip_records.toml hysteresis --schematic --corner tt' \
		'tt-6 HYSTERESIS_CODES=6,7,8,9,10 -- records/haztrip_records.toml hysteresis --schematic --corner tt' \
		'tt-11 HYSTERESIS_CODES=11,12,13,14,15 -- records/haztrip_records.toml hysteresis --schematic --corner tt' \
		'slow HYSTERESIS_CODES=0,8,15 -- records/haztrip_records.toml hysteresis --schematic --corner slow' \
		'fast HYSTERESIS_CODES=0,8,15 -- records/haztrip_records.toml hysteresis --schematic --corner fast' \
		| bash records/sim.sh $(RECORDS)/hysteresis; status=$$?; \
	tclsh records/report.tcl hysteresis $(RECORDS)/hysteresis && exit $$status

# Trips of codes 0, 8 and 15 with inv_1 in place of buf_2 on every code and trim pin
pindrivers:
	for corner in tt slow fast; do \
		for driver in buf_2 inv_1; do \
			echo "$$corner-$$driver HAZTRIP_PIN_DRIVER=$$driver -- records/haztrip_records.toml codetrips --schematic --corner $$corner"; \
		done; \
	done | bash records/sim.sh $(RECORDS)/pindrivers; status=$$?; \
	tclsh records/report.tcl pindrivers $(RECORDS)/pindrivers && exit $$status

# Model parameters over supply and temperature at typical, and the trips of a part trimmed once
DRIFT_VDD := 1.62 1.8 1.98
DRIFT_TEMP := 0 27 70

.PHONY: drift
drift: layout
	for vdd in $(DRIFT_VDD); do \
		for temp in $(DRIFT_TEMP); do \
			echo "$${vdd}V-$${temp}C -- records/haztrip_records.toml characterise --corner tt --at vdd=$$vdd --at temp=$$temp"; \
		done; \
	done | bash records/sim.sh $(RECORDS)/drift; status=$$?; \
	tclsh records/report.tcl drift $(RECORDS)/drift && exit $$status

# Trips of a part trimmed once at 27 C and 1.8 V, at the supply and temperature extremes of each process
# Nominal devices. TRIM_ONCE_OPTIONS=--schematic runs the comparator's schematic instead of its extraction.
TRIM_ONCE_OPTIONS ?=

.PHONY: trim-once
trim-once: layout
	for corner in tt slow fast; do \
		for vdd in 1.62 1.98; do \
			for temp in 0 70; do \
				echo "$$corner-$${vdd}V-$${temp}C -- records/haztrip_records.toml trimonce --corner $$corner --samples 0 --at vdd=$$vdd --at temp=$$temp $(TRIM_ONCE_OPTIONS)"; \
			done; \
		done; \
	done | bash records/sim.sh $(RECORDS)/trim-once; status=$$?; \
	tclsh records/report.tcl trimonce $(RECORDS)/trim-once && exit $$status

# Input-referred noise at the code-8 trip from .noise and a timed transient, at tt and slow
.PHONY: noise
noise: layout
	printf '%s\n' \
		'tt -- records/noise.toml noise --corner tt' \
		'slow -- records/noise.toml noise --corner slow' \
		| bash records/sim.sh $(RECORDS)/noise; status=$$?; \
	cat $(RECORDS)/noise/tt.log $(RECORDS)/noise/slow.log; exit $$status

# Trips 1 us and 1 ms after an above decision, codes 0, 8 and 15 at the three corners
.PHONY: decision-rate
decision-rate: layout
	for corner in tt slow fast; do \
		echo "$$corner -- records/haztrip_records.toml decisionrate --corner $$corner"; \
	done | bash records/sim.sh $(RECORDS)/decision-rate; status=$$?; \
	tclsh records/report.tcl decisionrate $(RECORDS)/decision-rate && exit $$status

# Shortest benches at the other crossings of supply and temperature, and with swapped passives
CROSSINGS := ff-1.62V-70C:fast:vdd=1.62:temp=70 ss-1.98V-0C:slow:vdd=1.98:temp=0 \
	ss-1.62V-70C:slow:vdd=1.62:temp=70 ff-1.98V-0C:fast:vdd=1.98:temp=0 \
	slow_swapped:slow_swapped fast_swapped:fast_swapped

# The longest benches go first, so that the three lanes end together.
crossings:
	for bench in trip decision schmitt current; do \
		for point in $(CROSSINGS); do \
			name=$${point%%:*}; rest=$${point#*:}; corner=$${rest%%:*}; at=; \
			case $$rest in *:*) at=" --at $$(echo $${rest#*:} | sed 's/:/ --at /')";; esac; \
			echo "$$name-$$bench -- records/crossings.toml $$bench --schematic --corner $$corner$$at"; \
		done; \
	done | bash records/sim.sh $(RECORDS)/crossings; status=$$?; \
	tclsh records/report.tcl crossings $(RECORDS)/crossings && exit $$status

# Datasheet tables from a whole sign-off run, and its plots
# With DATASHEET_RUN the tables in doc/datasheet are written again from that
# run's folder, named by DATASHEET_LABEL; without it the committed tables are drawn.
.PHONY: datasheet
DATASHEET_RUN ?=
DATASHEET_LABEL ?=

datasheet: layout-plot
	@if [ -n "$(DATASHEET_RUN)" ]; then \
		test -n "$(DATASHEET_LABEL)" || { echo "datasheet: name the run with DATASHEET_LABEL"; exit 1; }; \
		tclsh records/datasheet.tcl "$(DATASHEET_RUN)" "$(DATASHEET_LABEL)" doc/datasheet || exit 1; \
	fi
	@if ! command -v gnuplot > /dev/null; then \
		if [ "$$(id -u)" = 0 ]; then \
			echo "datasheet: installing gnuplot-nox"; \
			apt-get update -qq && DEBIAN_FRONTEND=noninteractive apt-get install -y -qq gnuplot-nox || exit 1; \
		else \
			echo "datasheet: gnuplot is missing; install Debian's gnuplot-nox"; exit 1; \
		fi; \
	fi
	label=$$(sed -n 's/^# Generated by records\/datasheet.tcl from \(.*\)\. Do not edit\.$$/\1/p' doc/datasheet/trips.dat); \
	test -n "$$label" || { echo "datasheet: doc/datasheet/trips.dat names no run"; exit 1; }; \
	gnuplot -e "data='doc/datasheet'; out='doc'; label='$$label'" records/datasheet.gp
	@echo "datasheet: plots written to doc/"

clean:
	rm -rf build spec
