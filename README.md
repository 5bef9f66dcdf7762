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

The figures below come from the CI run on a clean clone of commit 5e8b601, which holds the revised comparator and the benches of this release, pinned to six cores with an empty HOME. Run `haztrip` is `signoff run signoff/haztrip.toml` and run `comparator` is `signoff run signoff/comparator.toml`, both as `make test` ran them there. Run `comparator` ended SIGNOFF PASS, and run `haztrip` ended SIGNOFF OPEN, with trip_error_once its only failing row, which is on the pending list. In run `haztrip` the comparator is simulated as extracted from its layout (wiring capacitance, parallel fingers merged by layout/extract.tcl), and the latch, Schmitt detector, level shifter and kit cells as schematics. Run `comparator` simulates Magic's own extraction of the comparator. Mismatch rows use 8 fixed-seed samples, and their figure is the worst sample. The resolution of each figure is given below the Benches table and in doc/ci_budget.rst.

| Row | Limit | tt | slow | fast | Run | Netlist | State |
| --- | --- | --- | --- | --- | --- | --- | --- |
| trip_step_min | 5 mV min | 9.34 | 7.37 | 10.16 | haztrip | extracted | met |
| trip_step_max | 15 mV max | 11.07 | 8.83 | 12.64 | haztrip | extracted | met |
| trip_error_trimmed | 20 mV max | 4.09 | 18.24 | 13.75 | haztrip | extracted | met |
| trip_error_once (the project's own row) | 20 mV max | | 24.37 | 27.59 | haztrip | extracted | missed, pending |
| trip_error_untrimmed (stretch) | 30 mV max | 16.14 | | | haztrip | extracted | met, gates nothing |
| trim_span_down | 40 mV min | 67.4 | 52.8 | 79.9 | haztrip | extracted | met |
| trim_span_up | 40 mV min | 77.0 | 63.0 | 96.1 | haztrip | extracted | met |
| trim_step | 5 mV max | 3.00 | 2.45 | 4.17 | haztrip | extracted | met |
| schmitt_trip_rise | 0.40 to 0.65 V | 0.523 | 0.525 | 0.535 | haztrip | schematic | met |
| schmitt_flag | 0 points | 0 | 0 | 0 | haztrip | schematic | met |
| decision_time | 1000 ns max, slow | | 4.31 | | haztrip | extracted | met |
| decision_time | 1000 ns max, slow | | 4.44 | | comparator | extracted (Magic's netlist) | met |
| supply_current | 60 nA max, tt | 19.6 | | | haztrip | comparator extracted | met |
| model_agreement | 4 mV max, tt | 1.37 | | | haztrip | model against the extracted comparator | met |
| function_typical | 0 codes, tt | 0 | | | haztrip | comparator extracted | met |
| function | 2 codes max | 0 | 1 | 1 | haztrip | comparator extracted | met |
| logic_bench | 0 checks | 0 | | | haztrip | RTL around the model, Icarus | met |
| logic_reset | 0 outputs | 0 | | | haztrip | RTL, Icarus | met |
| flow_routing | 0 violations | 0 | | | haztrip | routed search, sky130hd | met |
| flow_slack_slow, flow_slack_fast | 0 ns min | | 0.890 | 0.273 | haztrip | routed search, OpenSTA with parasitics | met |

Run `comparator` also found zero DRC errors, an LVS match, an area of 9,383 um2 and 2173 fF of wiring capacitance, and its planted layout fault was caught by lvs. The faults check of run `haztrip` caught all four of its planted faults: the thin Schmitt detector (schmitt_trip_rise), the bit-3 units drawn at partner width (trip_step_max 34.2 to 45.8 mV) and a bit-2 partner drawn with the base device (19.8 to 28.1 mV, both at every corner), and a search that stores the code below the one that tripped (logic_bench).

A part trimmed once is judged by the trimonce bench: the word is searched at code 8 at 27 C and 1.8 V, and the 16 trips are found at the corner's own supply and temperature. Over its 8 samples the error is 22.98 to 24.37 mV at slow (ss, 1.62 V, 0 C) and 23.31 to 27.59 mV at fast (ff, 1.98 V, 70 C), against 20 mV, while the same parts trimmed at their own corner stay within 18.24 mV (trip_error_trimmed). The mean step at 27 C and 1.8 V is 9.18 to 9.48 mV at ss and 9.66 to 9.98 mV at ff (step_mean_nominal_mv), and at the corner 7.83 to 8.23 mV and 11.18 to 11.64 mV (step_mean_corner_mv), so the supply and temperature part sets the error. With nominal devices the trim-once record gives the error at the four supply and temperature extremes of each process (doc/input_stage.rst): up to 24.48 mV at tt, 23.83 mV at ss and 25.90 mV at ff.

Trip points at trim word 32 (mV, run `haztrip`, trip bench, comparator extracted):

| Code | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 24.2 | 34.4 | 44.4 | 53.8 | 63.3 | 73.1 | 83.3 | 92.8 | 103.1 | 112.6 | 122.0 | 131.6 | 141.1 | 150.4 | 161.5 | 171.2 |
| slow | 25.2 | 33.6 | 42.4 | 50.2 | 58.3 | 65.7 | 74.5 | 82.9 | 90.9 | 99.0 | 107.1 | 114.9 | 123.1 | 131.2 | 139.8 | 148.1 |
| fast | 24.3 | 35.9 | 48.5 | 59.5 | 69.7 | 80.6 | 92.4 | 103.2 | 114.3 | 125.6 | 138.0 | 149.2 | 160.5 | 171.7 | 184.4 | 196.3 |

The mean step is 9.80 mV at typical, 8.19 mV at slow and 11.47 mV at fast (-16.4% and +17.0%), and the bow (largest distance from the line through codes 0 and 15) is 1.23, 0.75 and 1.92 mV (bow_mv of the trip bench). The trim search moves code 8 onto 100 mV, at word 33 at typical, 27 at slow and 37 at fast in the system bench, and at words 26 to 37 over the mismatch samples of the trim bench at the three corners.

Records outside CI, each with the run that made it: the single trim at the supply and temperature extremes (``make trim-once``, doc/input_stage.rst), the trip 1 ms against 1 us after a decision (doc/decision_rate.rst, up to 7.77 mV higher at code 15 at fast, revised comparator extracted), the store current at ff, 1.98 V and 70 C (39.8 nA, current bench at fast, development run, extracted), the drift of a part trimmed once, from the model characterised on the extracted comparator over supply and temperature at typical (doc/model_drift.rst, largest error 24.4 mV at 1.62 V and 0 C), the input-referred noise, an estimate from .noise (doc/noise.rst, about 117 uV at typical and 90 uV at slow, extracted), and the crossings of supply and temperature on the schematics (doc/crossings.rst, every row printed met, store current 15.4 to 36.6 nA). The drift, noise, crossings, pin-driver and hysteresis records were run on the working tree of commit 0204fb0.

### CI time

| Run | Cores | Wall time | CPU time (user) |
| --- | --- | --- | --- |
| CI of commit 70c1b78, clean clone, empty HOME | 8 | 1884 s (31.4 min) | 10,638 s (177 min) |
| CI of commit 38a3212, clean clone, empty HOME, `taskset -c 0,1` | 2 | 4967 s (82.8 min) | 9,666 s (161 min) |
| CI of commit 88ec587, clean clone, empty HOME | 8 | 2107 s (35.1 min) | 13,765 s (229 min) |
| CI of commit 5e8b601, clean clone, empty HOME, `taskset -c 2-7` | 6 | 2649 s (44.1 min) | 12,562 s (209 min) |
| CI of commit 5e8b601, clean clone, empty HOME, `taskset -c 0,1` | 2 | 5582 s (93.0 min) | 10,870 s (181 min) |
| CI of commit fa524b7, clean clone, empty HOME, machine otherwise idle | 8 | 1434 s (23.9 min) | 9,131 s (152 min) |
| CI of commit a93c263, clean clone, empty HOME, `taskset -c 0,1`, machine otherwise idle | 2 | 5581 s (93.0 min) | 10,972 s (183 min) |

The two runs of commit 5e8b601 ran side by side on the 8-core machine, each pinned to its own cores, so every core was busy for the first 44 minutes. Both ended with exit 0 and printed the same figures. The two-core run took 93.0 minutes, under the 120 minutes after which a CI run does not land but over the 90 minutes of the plan, and the six-core run took 44.1 minutes against the 30 minutes planned for eight cores, with its longest single run (trimrange at fast, 586 s) over the 5 minutes of the plan. Their 181 and 209 CPU minutes lie above the budget of 157, because a probe took 2.7 to 3.1 s on the loaded machine against the 1.6 s budgeted, so ci_time stays in signoff/pending. Commit fa524b7 changes only the documents, the pending list and the model's default parameters, and its CI on all eight cores of an otherwise idle machine gave the same figures in 23.9 minutes with 152 CPU minutes, within the budget of 157, with a trip-bench probe of 1.84 to 2.03 s and its longest run (trimrange at fast) 419 s. Commit a93c263 (records, the noise bench's window and the report's shared checks, no change to a CI bench) then ran pinned to two cores on an otherwise idle machine: exit 0, the same figures to the last digit, 5581 s (93.0 minutes) and 10,972 CPU seconds (183 minutes), with a trip-bench probe of 2.30 to 5.43 s of wall time. Two cores were busy for the whole run, so the wall time is the CPU time over two, and that CPU time is 1.2 times that of the eight-core run of the same benches; which part of it comes from running more simulations than cores has not been separated. The two-core CI therefore misses the plan's 90 minutes by 3 minutes on a quiet machine too, and ci_time stays in signoff/pending.

Every bench has a CPU budget, from its measured probe count and a probe time of 1.6 s, which is what a probe took in a two-core CI scaled to the shorter probe of this release (doc/ci_budget.rst gives the derivation). The table gives the budget and the time of each bench's runs in the six-core run of commit 5e8b601, from the times of their run folders' files. Those runs shared the machine with the two-core run, and a probe of the trip bench took 2.65 to 3.11 s there (transient_s), against about 1.4 s on a quiet machine, so their times lie well above the budget.

| Bench | Runs | Probes a run in that run | Budget, CPU min | Six-core run of 5e8b601, min |
| --- | --- | --- | --- | --- |
| trip | 3 | 81 | 5.9 | 11.6 |
| trimrange | 3 | 200 | 16.0 | 28.9 |
| trim | 24 (8 samples at three corners) | 50 to 72 | 42.9 | 57.8 |
| untrimmed | 8 (samples at tt) | 39 to 54 | 9.0 | 12.0 |
| trimonce | 16 (8 samples at slow and fast) | 72 to 86 | 35.0 | 49.5 |
| system | 3 | 14, then six whole-circuit transients | 12.5 | 22.9 |
| model | 1 (tt) | 99, then the timed and Schmitt decks | 3.9 | 6.7 |
| decision, run `haztrip` | 1 (slow) | 11, then settled and timed decks | 3.0 | 4.2 |
| decision, run `comparator` (Magic's netlist) | 1 (slow) | as above | 8.4 | 9.4 |
| schmitt, current, logic, flow | 3, 1, 1, 1 | | 2.3 | 2.2 |
| comparator faults (bit 3, bit 2 partner) | 3 trip runs each | about 100 | 16.0 | 31.1 |
| other faults, layout, DRC, LVS, unit tests | | | 2.4 | about 2 |
| all of CI | | | 157 | 209 (CPU of the whole run) |

Every open row, and every part of the specification that is not built yet, is listed with its figure and reason in signoff/pending. The design failures met so far, with their causes and fixes, are in the design notes under doc/, next to the table of the design review.
