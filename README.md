# Haztrip

Haztrip is a reference-free headroom monitor for an indoor-photovoltaic power manager on SKY130. It tells the power manager how far the harvester node V_EH sits below the store V_STORE, as a 4-bit code whose sixteen trip points are meant to lie 10 mV apart from 20 to 170 mV of V_STORE − V_EH. A clocked comparator compares V_EH with V_STORE directly. Its offset, and so its trip point, is set by binary-sized input units that the code moves onto the sense side, so the monitor needs no reference voltage and no divider, and the trip follows V_STORE by construction. A 6-bit trim word on pins removes the residual offset at one code.

This release holds transistor schematics of every block, the drawn comparator, the search logic with its self-checking bench and its placed and routed layout, a real-number model of the analog blocks, and the benches. Every transistor bench simulates the comparator as extracted from its layout and the other blocks as schematics. The datasheet in doc/datasheet.rst is the user guide for integration. Several rows of the plan are still open (see [Status](#status)).

## Block diagram

```
 V_EH ──┬──────────────────────────────┐
        │                              ▼ sense         outp/outn
        │     V_STORE ──────────► haztrip_comparator ───────────► haztrip_latch ──► above
        │                 ref      ▲      ▲      ▲
        │                   clk ───┘ code[3:0] trim[5:0] (pins)
        │                              ▲
        ▼ (supply and input)           │
  haztrip_schmitt ──flag/flag_b──► haztrip_level_shifter ──► eh_ok
   (V_EH domain)                  ▲ ls_en      (V_STORE domain)
                                  │
  haztrip_search (logic) ◄── above, eh_ok;  ──► code, ls_en, result, valid, over, harvest
```

Every block but the Schmitt detector runs from V_STORE. The Schmitt detector runs from V_EH, so checking for harvest costs the store nothing.

## Blocks

| Block | File | Topology |
| --- | --- | --- |
| Comparator | spice/haztrip_comparator.spice | StrongARM latch with NMOS inputs. Low-threshold input units (nfet_01v8_lvt, W = 1 um, L = 2 um), each with its own source switch. Sense side (gates on V_EH): a 196.2 um base and code units of 1, 2, 4 and 8. Reference side (gates on V_STORE): a 116.7 um base, a partner of three units for every code unit that conducts while its bit is low, and trim units (0.95 um) of 1 to 32. Every switch line is driven inside the block by a NAND of its bit and clk, so every switch is on through precharge, and a PMOS holds the common source at V_STORE while clk is low. Every PMOS but the always-on base pull-ups is 0.3 um long, so the block leaks little when hot. The latch pair is 8/0.3 um (NMOS) and 16/0.3 um (PMOS), and 1.4 pF of MOS capacitance on each drain sets the integration time. doc/input_stage.rst gives the reasons and the attempts that were not kept. |
| Output latch | spice/haztrip_latch.spice | identical inverters on both precharged outputs, then a NOR set-reset latch, so the comparator sees the same load in either state |
| Schmitt detector | spice/haztrip_schmitt.spice | threshold-voltage referenced detector (thick-oxide NMOS against a native load, with a flag-switched boost load for hysteresis) followed by a six-transistor Schmitt inverter and two inverters, all on V_EH |
| Level shifter | spice/haztrip_level_shifter.spice | current-mirror shifter enabled by ls_en, which cuts its own branch once switched and holds a low output when disabled or when both inputs are low |
| Comparator layout | layout/comparator.tcl | Magic script that places the kit's device generators in a common-centroid array (every unit group mirrored through the array centre, trim units spread across it, dummies at the row ends, a substrate ring) with the drivers, tail, capacitors and latch pair beside it, and wires it with its own stripes |
| Comparator extraction | layout/extract.tcl | Magic script that extracts the drawn comparator's wiring capacitance and merges each group of parallel fingers into one instance (`m` and `mult`, mean junctions), the netlist that signoff/haztrip.toml simulates |
| Top | spice/haztrip.spice | instances only |
| Search | rtl/haztrip_search.sv | counter and small state machine, synthesisable |
| Search layout | flow/run.tcl, flow/config.mk, flow/haztrip_search.sdc | the kit's stock OpenROAD flow on haztrip_search (sky130hd), 100 ns clock, repaired at the slow and fast libraries |
| Model | model/haztrip_model.sv | real-number model of the comparator with its output latch, and of the Schmitt flag behind the level shifter, for system simulation |

### Ports of the top

| Port | Direction | Function |
| --- | --- | --- |
| vstore, vss | supply | store (1.62 to 1.98 V) and ground |
| veh | in | harvester node, sensed and the supply of the Schmitt detector |
| clk | in | comparator clock; the decision is made on the rising edge |
| code0 … code3 | in | trip code from the search logic |
| trim0 … trim5 | in | trim word, 32 nominal; a larger word lowers the trip |
| ls_en | in | level-shifter enable from the search logic |
| above | out | 1 when V_STORE − V_EH is above the trip of the present code |
| eh_ok | out | level-shifted Schmitt flag, low while ls_en is low |

### Search logic

haztrip_search runs on the comparator clock. It samples above and moves the code on the falling edge, so the code is steady through precharge and the next decision.

| Port | Direction | Function |
| --- | --- | --- |
| clk, rst_n | in | clock, asynchronous reset |
| start | in | begins a search; ignored while busy |
| force, code_in[3:0] | in | force drives code_in to the comparator and ends any search |
| above, eh_ok | in | latched decision, level-shifted Schmitt flag |
| code[3:0] | out | to the comparator |
| ls_en | out | high for two cycles at the start of a search |
| harvest | out | eh_ok as sampled at the start, held with the result |
| result[3:0], valid, over | out | first code whose trip exceeds the headroom, result ready, headroom above the code-15 trip; they mean something only while harvest is high |
| busy | out | search running |

## Using it

You need the tools that the project checks with: ngspice, Icarus Verilog, Yosys (with read_slang), Magic, Netgen, KLayout, OpenROAD with OpenSTA and OpenROAD-flow-scripts (at `$FLOW_HOME`, default /opt/orfs/flow), Tcl, and `signoff`, the project's sign-off command. The datasheet plots need gnuplot (Debian's gnuplot-nox). The kit is taken from `$PDK_ROOT` (default /opt/pdk) with `PDK=sky130A`.

| Command | What it does |
| --- | --- |
| `make test` | builds the logic, runs the unit tests of the bench library and the logic, then `signoff run` on every configuration in signoff/, side by side, and prints each log when both have ended |
| `make layout` | draws the comparator into build/layout/haztrip_comparator.gds and extracts it, with parallel fingers merged, into build/layout/haztrip_comparator_extracted.spice (`make test` runs it first) |
| `make layout-plot` | draws doc/comparator_layout.png from that layout |
| `make run` | builds the layout, then runs the whole circuit with its search logic at the typical corner (the system bench), printing each scenario's headroom with the code returned and the code expected |
| `make flow` | places and routes the search logic with the kit's stock OpenROAD flow (sky130hd) into build/flow, then times the routed layout with OpenSTA at the slow and fast libraries with a 5% derate |
| `make datasheet` | draws the datasheet plots in doc/ from the tables in doc/datasheet; with `DATASHEET_RUN=build/signoff/haztrip DATASHEET_LABEL="..."` it first writes those tables again from a whole sign-off run (installs gnuplot-nox where it is missing and you are root) |
| `make hysteresis` | each trip 70 us after a decision above it and 70 us after one below it: 16 codes at typical, codes 0, 8 and 15 at slow and fast |
| `make pindrivers` | the trips of codes 0, 8 and 15 with inv_1 in place of buf_2 on every code and trim pin, at the three corners |
| `make drift` | the model's parameters on the extracted comparator at typical over V_STORE 1.62, 1.8 and 1.98 V and 0, 27 and 70 C, and the trip errors of a part trimmed once at 1.8 V and 27 C (doc/model_drift.rst) |
| `make noise` | the comparator's input-referred noise at the code-8 trip at tt and slow, an estimate from .noise and a timed transient (doc/noise.rst) |
| `make decision-rate` | the trips of codes 0, 8 and 15 1 us and 1 ms after an above decision, at the three corners, and the codes whose trips differ by more than 1 mV (doc/decision_rate.rst) |
| `make trim-once` | the 16 trips of a part trimmed once at 27 C and 1.8 V, at 1.62 and 1.98 V and 0 and 70 C of each process, with nominal devices, and a table of the error, the trim word and the mean step at 27 C and at each point (`TRIM_ONCE_OPTIONS=--schematic` simulates the comparator's schematic) |
| `make crossings` | the trip, decision, schmitt and current benches at the crossings of supply and temperature and with swapped passives |
| `signoff sim signoff/haztrip.toml BENCH --corner tt` | one bench at one corner while you work |

`make test` is the test command that CI runs (`.ci/run`). The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the pending list in signoff/pending, which CI prints before and after its run.

## Benches

| Bench | What it runs | Figures |
| --- | --- | --- |
| trip | comparator and latch, trim word 32, the 16 trips | step_min_mv, step_max_mv, bow_mv, trip_code0_mv … trip_code15_mv, transient_s |
| trimrange | the code-8 trip at all 64 trim words | span_down_mv, span_up_mv, step_max_mv, trip_word0_mv … trip_word63_mv |
| trim | trim word searched at code 8 (nearer of the two bracketing words, target 100 mV), then the 16 trips outwards from that word's code-8 trip, 8 mismatch samples | error_max_mv, trim_word, step_min_mv, step_max_mv, trip_code0_mv … trip_code15_mv, probes |
| untrimmed | the 16 trips at word 32, 8 mismatch samples at typical | error_max_mv, probes |
| trimonce | trim word searched at code 8 at 27 C and 1.8 V, then the 16 trips at the corner's own supply and temperature with that word, in one ngspice run, 8 mismatch samples at slow and fast | error_once_mv, trim_word, step_mean_nominal_mv, step_mean_corner_mv, trip_code0_mv … trip_code15_mv, probes |
| decision | code 8 at trim word 32, decisions 5 mV either side of the comparator's own trip, each after one 50 mV on the other side; fails if the hysteresis exceeds 5 mV | t_decide_ns |
| schmitt | Schmitt detector and level shifter, V_EH ramp 0 V to V_STORE and back, ls_en strobed, with the flag and eh_ok logged at every strobe | trip_rise_v, trip_fall_v, flag_errors, i_veh_max_na |
| current | the analog top at 1 kHz decisions, headroom 95 mV, with a step guide through every clock edge | i_store_avg_na |
| system | trim search, then the whole circuit with haztrip_search in d_cosim over six scenarios | code_error, trim_word |
| model | comparator and latch: the 16 trips at word 32, code 8 at words 24 and 40, and the decision times as the decision bench takes them; Schmitt detector and level shifter on a V_EH ramp; then the model in Icarus on the parameters taken from codes 0, 1, 2, 4, 8 and 15 of those runs, its 16 trips found through above | trip_diff_max_mv, model_offset_mv, model_weight0_mv … model_weight3_mv, model_bow_mv, model_trim_step_mv, model_decision_ns, model_schmitt_rise_v, model_schmitt_fall_v, model_trip_code0_mv … model_trip_code15_mv, transient_s |
| logic | haztrip_search around the model in Icarus: a self-checking bench of every code, over, a dark cell, force, start while busy, a falling flag and reset at many points, and a reset test with unknown and toggling inputs | failures, unknown_outputs |
| flow | the stock OpenROAD flow on haztrip_search, then OpenSTA on the routed layout at the slow and fast libraries with a 5% derate | route_violations, slack_slow_ns, slack_fast_ns |

Trips are found by successive approximation of the headroom, each window seeded from the neighbouring trip. Each search is resolved to a fraction of the margin of the row it serves (doc/ci_budget.rst). The trip bench and the model are resolved to 0.2 mV and the trim words to 0.4 mV. The two words that bracket the trim target are resolved to 0.5 mV, in a window 4 mV either side of it. The trimmed and single-trim curves are resolved to 0.8 mV (each trip within 0.4 mV) and the untrimmed curve to 1.6 mV (within 0.8 mV). Every step of a binary curve switches the units of one carry kind (how many low bits carry), and steps of one kind repeat along the curve, so each later window is centred on the step last seen for its kind and reaches 1.55 mV either side. The trim and trimonce benches search their curves outwards from a code-8 trip that they have already found. A window that misses is moved past its end and doubled in width. Every probe is a fresh transient from the operating point with two decisions 1 us apart, the first 100 ns after the operating point. Only the second decision is read, 36 ns after its edge and 4 ns before the run stops. Every bench deck carries a time-step guide, an open node whose corners fall every 0.5 ns after each rising clock edge (for 8 ns in the probes of the trip searches and for 12 ns in the other decks), so that the simulator never steps over the regenerating latch. The decks that hold the latch through a long precharge also guide every 1 ns for 200 ns after each falling edge. The single-trim bench moves V_STORE, the clock and pin levels and the temperature inside its ngspice run, and checks each of its transients for the temperature that ngspice reports and the V_STORE reached at the edge.

## Status

The figures below come from the CI run on a clean clone of commit 70c1b78, which holds the circuits, layout, model, logic, flow and benches of this release. Run `haztrip` is `signoff run signoff/haztrip.toml` and run `comparator` is `signoff run signoff/comparator.toml`, both as `make test` ran them there, and both ended SIGNOFF PASS. In run `haztrip` the comparator is simulated as extracted from its layout (wiring capacitance, parallel fingers merged by layout/extract.tcl), and the latch, Schmitt detector, level shifter and kit cells as schematics. Run `comparator` simulates Magic's own extraction of the comparator. Mismatch rows use 8 fixed-seed samples, and their figure is the worst sample. Trips are resolved to 0.2 mV, and over the trim words to 0.4 mV.

| Row | Limit | tt | slow | fast | Run | Netlist | State |
| --- | --- | --- | --- | --- | --- | --- | --- |
| trip_step_min | 5 mV min | 8.53 | 7.32 | 10.67 | haztrip | extracted | met |
| trip_step_max | 15 mV max | 11.31 | 9.67 | 13.41 | haztrip | extracted | met |
| trip_error_trimmed | 20 mV max | 3.56 | 13.20 | 15.51 | haztrip | extracted | met |
| trip_error_untrimmed (stretch) | 30 mV max | 22.04 | | | haztrip | extracted | met, gates nothing |
| trim_span_down | 40 mV min | 63.5 | 50.7 | 79.5 | haztrip | extracted | met |
| trim_span_up | 40 mV min | 71.7 | 56.3 | 94.0 | haztrip | extracted | met |
| trim_step | 5 mV max | 2.83 | 2.15 | 3.45 | haztrip | extracted | met |
| schmitt_trip_rise | 0.40 to 0.65 V | 0.523 | 0.525 | 0.535 | haztrip | schematic | met |
| schmitt_flag | 0 points | 0 | 0 | 0 | haztrip | schematic | met |
| decision_time | 1000 ns max, slow | | 3.17 | | haztrip | extracted | met |
| decision_time | 1000 ns max, slow | | 3.21 | | comparator | extracted (Magic's netlist) | met |
| supply_current | 60 nA max, tt | 27.6 | | | haztrip | comparator extracted | met |
| model_agreement | 4 mV max, tt | 1.73 | | | haztrip | model against the extracted comparator | met |
| function_typical | 0 codes, tt | 0 | | | haztrip | comparator extracted | met |
| function | 2 codes max | 0 | 1 | 1 | haztrip | comparator extracted | met |
| logic_bench | 0 checks | 0 | | | haztrip | RTL around the model, Icarus | met |
| logic_reset | 0 outputs | 0 | | | haztrip | RTL, Icarus | met |
| flow_routing | 0 violations | 0 | | | haztrip | routed search, sky130hd | met |
| flow_slack_slow, flow_slack_fast | 0 ns min | | 0.890 | 0.273 | haztrip | routed search, OpenSTA with parasitics | met |

Run `comparator` also found zero DRC errors, an LVS match, an area of 11,465 um2 and 2765 fF of wiring capacitance, and its planted layout fault was caught by lvs. The faults check of run `haztrip` caught all four of its planted faults: the thin Schmitt detector (schmitt_trip_rise), the bit-3 units drawn at partner width and a bit-2 partner drawn with the base device (both trip_step_max, at every corner), and a search that stores the code below the one that tripped (logic_bench, 32 failed checks). The flow slacks are hold slacks at the kit's ss 100 C 1.60 V and ff -40 C 1.95 V libraries, and the worst setup slack is 37.4 ns against the 100 ns clock.

Trip points at trim word 32 (mV, run `haztrip`, trip bench, comparator extracted):

| Code | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 34.8 | 46.1 | 55.5 | 66.5 | 75.9 | 86.7 | 95.7 | 106.3 | 115.3 | 125.9 | 134.5 | 144.5 | 154.0 | 164.2 | 174.1 | 185.3 |
| slow | 34.1 | 43.8 | 52.3 | 61.7 | 70.1 | 78.3 | 86.6 | 95.7 | 103.0 | 112.3 | 120.0 | 128.9 | 136.6 | 145.1 | 152.9 | 161.5 |
| fast | 35.9 | 49.0 | 59.7 | 72.6 | 83.3 | 96.2 | 106.8 | 120.2 | 131.2 | 143.8 | 155.2 | 167.6 | 178.8 | 192.1 | 204.0 | 217.2 |

The mean step is 10.04 mV at typical, 8.49 mV at slow and 12.09 mV at fast (-15.4% and +20.5%), and the bow (largest distance from the line through codes 0 and 15) is 1.69, 2.09 and 2.14 mV (bow_mv of the trip bench). The trim search moves code 8 onto 100 mV, at word 39 at typical, 34 at slow and 44 at fast in the system bench, and at words 37 to 42, 32 to 37 and 42 to 46 over the mismatch samples of the trim bench. The model's parameters and its agreement at each code are in the datasheet.

Records outside CI, each with the run that made it: the drift of a part trimmed once, from the model (doc/model_drift.rst, up to 23.9 mV at 1.98 V and 70 C at typical process), the trip 1 ms against 1 us after a decision (doc/decision_rate.rst, up to 6.75 mV higher at code 15, extracted), the input-referred noise, an estimate from .noise (doc/noise.rst, about 123 uV at typical), and the crossings (doc/crossings.rst).

### CI time

| Run | Cores | Wall time | CPU time (user) |
| --- | --- | --- | --- |
| CI of commit 70c1b78, clean clone, empty HOME | 8 | 1884 s (31.4 min) | 10,638 s (177 min) |
| CI of commit 38a3212, clean clone, empty HOME, `taskset -c 0,1` | 2 | 4967 s (82.8 min) | 9,666 s (161 min) |
| CI of commit 37b6989, clean clone, empty HOME, `taskset -c 2-7` | 6 | 2261 s (37.7 min) | 10,504 s (175 min) |
| CI of commit 88ec587, clean clone, empty HOME | 8 | 2107 s (35.1 min) | 13,765 s (229 min) |

Of the 1884 s, the specification rows of run `haztrip` took 1509 s and its four planted faults 360 s, with run `comparator` (about 510 s) alongside. One comparator transient of two 1 us clock periods took 2.1 to 2.4 s (transient_s of the trip bench at the three corners, with eight runs sharing the 8 cores), against 4.0 to 4.7 s in the CI run of commit b406036 on another machine of the same kind. The two-core run shared the machine with the six-core run on the other cores for its last 75 minutes, and with record simulations before that, so its time is that of a loaded machine. Between 38a3212 and 37b6989 only the documents, the records outside CI and two shared procedures of the benches changed, and the six-core run gave the same figures as the run of 70c1b78. The run of commit 88ec587, whose benches print the same figures as those of 70c1b78, took 3.0 to 3.3 s a transient against 2.1 to 2.4 s and 30% more CPU, so the same benches cost more or less from one run to the next on this machine. The two-core run is under the 90 minutes of the plan and over the 60 aimed for, and the eight-core run is over its 30 minutes, with its longest single run (trimrange at fast, 501 s) over the 5 minutes of the plan, so ci_time stays in signoff/pending.

The time of each bench's runs in that CI run, from the times of their run folders' files, is below. Each run is one ngspice or Icarus process, and the flow runs on up to two threads. The runs shared the 8 cores with each other, and at times more runs than cores were active, so the sum, about 12,900 s, lies above the 10,638 s of CPU that the whole run used.

| Bench | Runs | Time of its runs, s |
| --- | --- | --- |
| trim | 24 (8 samples at three corners) | 5994, longest 306 |
| untrimmed | 8 (samples at tt) | 1513 |
| trimrange | 3 | 1440, longest 501 |
| system | 3 | 1149, longest 400 |
| trip | 3 | 520 |
| decision | 1 (slow) | 238 |
| model | 1 (tt) | 361 |
| flow | 1 | 101 |
| current | 1 (tt) | 52 |
| schmitt | 3 | 27 |
| logic | 1 | under 1 |
| faults of run `haztrip` | trip at three corners for each comparator fault, schmitt at three corners, logic once | 491, 527, about 27, under 1 |
| decision in run `comparator` | 1 (slow) and its layout fault | about 460 and 39 |

Every open row, and every part of the specification that is not built yet, is listed with its figure and reason in signoff/pending. The design failures met so far, with their causes and fixes, are in the design notes under doc/, next to the table of the design review.
