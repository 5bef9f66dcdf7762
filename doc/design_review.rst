Design review
=============

The plan was reviewed before any circuit was designed, by working concrete cases through it and recomputing its budgets (findings 1 to 9). The first circuit was reviewed after it ran, from its netlists, its bench logs and short runs of its benches on copies of it (findings 10 to 17). Findings 18 to 27 were met while the corners and mismatch were closed and the comparator was drawn. Findings 28 to 32 come from a review of the drawn comparator, by reading it and by short runs on copies of it, and findings 33 to 37 from a review of the plan to revise its input stage, by hand. The figures in their rows come from the project's own benches and records, not from the review runs, and a row says so where a figure was not measured again. Finding 38 was met by running the README's commands on a fresh clone. Findings 39 to 47 come from a review of the revised input stage by a reviewer who had no part in its design, by hand cases and short runs of decks of the review's own on the schematic with nominal devices (run folders under build/dev/review/). That review ended after the stage had been built, not before. Each finding below gives the failing case, its severity, what was done and the bench or test that now covers it. No limit of the specification was eased. Figures named haztrip.sim.BENCH come from ``signoff sim signoff/haztrip.toml BENCH`` on the schematics of this release, at the corner named. Figures named haztrip_records.BENCH and crossings.BENCH come from the record targets outside CI (design notes and the crossings record). Unless a row says extracted, its haztrip.sim figures come from the schematic with 8 um base units, made before the base units were widened to 8.91 um for the drawn comparator. Run haztrip in the README has the figures of this release, with the comparator extracted.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 34 24

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - Step drift with the input overdrive. With standard input devices and a switched tail the step moves by about -27% at slow (ss, 1.62 V, 0 C) and +25% at fast (ff, 1.98 V, 70 C), so after a trim at code 8 code 0 keeps about 20 mV of error and the first step at fast exceeds 15 mV.
     - high
     - Native input units (nfet_03v3_nvt) were tried first and dropped, because their channel charge at the clock edge decided the comparison (see the design notes). The units are low-threshold (nfet_01v8_lvt, L = 2 um), each with its own source switch, and the tail is wide enough to pull the common source to about 0.5 V. The mean step over the 16 codes is 9.8 mV at typical, 8.2 mV at slow and 11.7 mV at fast (haztrip.sim.trip), so trip_step_min and trip_step_max are met at every corner, but the drift is outside the +-15% budget and stays open as finding 15.
     - trip bench prints every trip and both step extremes at every corner; trim and system benches
   * - 2
     - Bow of a binary code. Sized for 20 and 170 mV, code 8 lands 6 to 10 mV high, so a trim at code 8 drags code 0 to 11 to 14 mV and a 15 mV scenario returns code 1.
     - high
     - Every code unit has a reference-side partner that conducts while its bit is low. The partners are three units wide (finding 13).
     - trip bench (bow visible in the printed trips), system bench
   * - 3
     - No harvest looks like a small headroom. At V_EH = 0.3 V the search ended with result 0 and over 0, the same answer as 15 mV of headroom.
     - high
     - haztrip_search registers harvest, the eh_ok sampled at the start of a search, and holds it with the result until the next start. result and over mean something only while harvest is high.
     - system bench scenario at V_EH = 0.3 V
   * - 4
     - The decision bench had no edge to time. With the input 5 mV beyond the trip for two cycles the discarded first decision already set the latch, so the timed edge never came and a failed measure kept its old value.
     - high
     - Each timed decision follows one 50 mV on the other side, the clock stops for 70 us while the pin settles, the latch is checked to have moved across the timed edge, and every measure is checked. The slower direction is reported.
     - decision bench, and the measure tests of the bench library
   * - 5
     - Trim span short at the slow corner. A 5-bit trim of 3.5 mV steps reaches only 38 to 40 mV above mid-scale at slow.
     - medium
     - A 6-bit trim with word 32 as nominal and a step near 2 mV.
     - trimrange bench at every corner
   * - 6
     - One-sided trim residual. A successive approximation against exactly 100 mV stops on one side and leaves up to a whole step.
     - medium
     - The trim search brackets the target between two adjacent words, measures the trip at both and keeps the nearer.
     - trim bench; trim-lower-word, trim-upper-word and trim-rising tests
   * - 7
     - Level shifter undriven near V_EH = 0 V. Both flag and flag_b are low, so the shifter output floats and drifts by leakage at ff and 70 C.
     - medium
     - The shifter output has a defined low state in the V_STORE domain that does not rely on flag_b, set by ls_en and a weak pull-down.
     - schmitt bench, which starts at 0 V and strobes ls_en as the logic does
   * - 8
     - Unequal gate delay of switched units. A minimum gate switch on code unit 8 lags the tail edge, so code 8 loses about 14 mV and the 7 to 8 step shrinks to about 1 mV.
     - medium
     - The code and trim switches sit in the sources of the units with static gates, so no unit gate moves with the clock. Every switch is scaled with its unit, the base units have an identical switch that is always on, and every switch line is driven inside the comparator (finding 11). The 7 to 8 step is 9.7 mV at typical, 8.1 mV at slow and 11.7 mV at fast (haztrip.sim.trip).
     - trip bench (the 7 to 8 step at every corner)
   * - 9
     - CI time of the trip searches. About 9,100 CPU seconds of trip searches at 1 s a transient.
     - medium
     - Each search window is seeded from the neighbouring trip, and after the second trip of a curve or a trim walk each window is centred on the last step and reaches 1.55 mV either side, so four probes reach 0.2 mV. Each probe decides 100 ns after its operating point and again one period later, and stops 100 ns after that, where it used to idle for 0.5 us on either side. A probe takes 522 time points instead of 685, and the trim-range walk at fast 264 probes instead of 325, with its figures within 0.13 mV of the former bench (trimrange at fast, and trip at tt within 0.2 mV of run haztrip of the former benches, schematic). The untrimmed trips have a bench of their own at typical only, and one transient is timed by the trip bench (transient_s).
     - wall time of the CI run, recorded in the README; search tests of the bench library
   * - 10
     - Hysteresis from the output latch. The NAND set-reset latch loaded outp and outn differently in its two states, so the trip after an above decision was 7.7 mV lower than after a below decision at code 0 (review run). The two decisions of each trip probe then landed anywhere in a 7 mV band, and the steps of run haztrip were uneven.
     - high
     - Identical minimum inverters on outp and outn ahead of a NOR set-reset latch, so both outputs carry the same load in either state. ``make hysteresis`` finds each trip 70 us after a decision 50 mV above it and 70 us after one 50 mV below it. All 16 codes at typical lie within -0.035 and +0.028 mV, and codes 0, 8 and 15 within -0.128 and +0.299 mV at slow and fast (haztrip_records.hysteresis, schematic), against the aim of 0.5 mV. The former 2/0.3 um latch pair gave 0.613 mV at code 0 at fast.
     - ``make hysteresis``; the decision bench fails when the hysteresis exceeds 5 mV (finding 18)
   * - 11
     - Unequal sag of the switch lines. The sense code and trim switches hung on the pins and the partners on inverters of one size, so lines with more switches sagged more at the clock edge and bit 3 lost weight. The trips followed the cells that drive the pins (review run with inv_1 in place of buf_2).
     - high
     - Every switch line is driven from V_STORE inside the comparator. The code and trim pins enter through minimum inverters, and each line driver is a third as wide as the switches on its line, so every line sags by the same fraction. The base lines are held on by PMOS sized the same way. With inv_1 in place of buf_2 on all ten pins, the trips of codes 0, 8 and 15 move by 0.128 mV at most over the three corners (haztrip_records.codetrips, schematic), against the 0.5 mV allowed.
     - ``make pindrivers``; trip bench
   * - 12
     - The decision bench timed the wrong code. Its timed deck left every pin low, so at slow the level meant to be 5 mV below the code-8 trip was above the code-0 trip and the bench stopped with "latch did not fall".
     - high
     - The timed deck sets code 8 and trim word 32, checks that the far-side decision has left the latch on the opposite rail both once it has latched and just before the timed edge, and guides the time step through every rising edge and through 200 ns of each precharge, where a long step had flipped the output latch (design notes). decision_time is 2.51 ns at slow on the schematic (haztrip.sim.decision) and 3.21 ns on the extracted comparator (``signoff run signoff/comparator.toml`` before CI, extracted).
     - decision bench, in both configurations
   * - 13
     - Bow. With equal partners the weight of bit 0 fell from 15.1 mV at code 0 to 10.1 mV at code 14 at typical (run haztrip of the first circuit).
     - medium
     - Partners three units wide, the ratio chosen from the trip curves of variants with ratios of 2, 3 and 3.5 (design notes). The trip bench prints bow_mv, the largest distance of the 16 trips from the line through codes 0 and 15: 1.14 mV at typical, 1.63 mV at slow and 1.36 mV at fast on the schematic (haztrip.sim.trip), against the 3 mV budget. At the crossings it reaches 3.06 mV at ff, 1.98 V and 0 C (crossings.trip).
     - trip bench (bow_mv at every corner); bow tests of the bench library
   * - 14
     - Step and mid-scale off centre, and a wide offset spread. The code-8 trip at word 32 was 75 mV at typical, so the trim words found with mismatch were 0 to 17 of 63, and across the untrimmed samples at typical the code-8 trip spread with a sigma near 9 mV.
     - medium
     - The sense and reference bases (195 um and 116 um) set the mean step near 10 mV and the code-8 trip at word 32 to 110.1 mV at typical, 100.1 mV at slow and 119.8 mV at fast (haztrip.sim.trip, schematic). The spread came from the latch NMOS pair: with its mismatch removed on a copy, the code-8 sigma over the 8 samples at typical fell from 6.6 mV to 0.54 mV, while the latch PMOS, the switches and the precharge devices each moved a sample by 0.9 mV at most (design notes). The pair is now 8/0.3 um with a 16/0.3 um PMOS pair, which halves the sigma to 3.0 mV with the step kept at 9.9 mV. The trim words found over the 8 samples are 35 to 40 at typical, 30 to 36 at slow and 38 to 42 at fast, and the untrimmed error at typical is 8.7 to 18.1 mV (haztrip.sim.trim and haztrip.sim.untrimmed, schematic).
     - trim bench (trim_word at every corner), untrimmed bench
   * - 15
     - Gain drift beyond the budget. With findings 10, 11 and 13 fixed the mean step moved by -17% at slow and +19% at fast (review runs), so code 0 kept about 14 mV of error after the trim before mismatch.
     - medium
     - Open. The step is the headroom that balances a 2.3% change of the side currents, which sets an input overdrive near 0.9 V, and that overdrive follows V_STORE (about 9% for a 10% change), temperature and process (about 5% each). The mean step is 10.0 mV at typical, 8.27 mV at slow (-17.3%) and 12.06 mV at fast (+20.6%) on the schematic (design notes). Larger latch pairs and switches of half or twice the width did not reduce it. trip_error_trimmed is met, at 0.9 to 2.4 mV at typical, 13.1 to 15.3 mV at slow and 13.1 to 15.9 mV at fast over the 8 samples (haztrip.sim.trim, schematic), short of the 15 mV aimed at. An input stage whose overdrive does not follow V_STORE and the thresholds, which changes the topology, has not been tried.
     - trip and trim benches at every corner
   * - 16
     - Trim step at the bit-5 carry. 6.9 mV at typical and 9.1 mV at fast against a nominal 2 mV (run haztrip, trimrange).
     - medium
     - The trim lines are driven inside the comparator like the code lines (finding 11) and the trip probes no longer carry the latch hysteresis (finding 10). trim_step is met at every corner, with the largest trim step 2.85 mV at slow on the schematic (haztrip.sim.trimrange) and the figures of run haztrip in the README. The trim unit was widened from 0.62 um to 0.84 um so that the span reaches 40 mV either side at slow.
     - trimrange bench at every corner
   * - 17
     - A comment that was not true. The level shifter's clear input was commented as matching the set input, but it is 1/0.15 um against 2/0.5 um.
     - low
     - The comment now gives the reason for its size.
     - read in the netlist
   * - 18
     - The decision bench was blind to hysteresis between its trips. Its own trip comes from probes whose first decision follows the operating point, so it can lie midway between the trips after either side, and the timed decisions passed with up to 10 mV of hysteresis. A copy of the schematic with 6 mV of hysteresis added at the input passed with 1.84 ns.
     - medium
     - The bench also finds the trip 70 us after an above decision and decides 5 mV either side of it, each 70 us after a below decision, and a wrong side ends it with an error. The 6 mV copy fails and a 4 mV copy passes. decision_time is unchanged by the check (design notes).
     - decision bench
   * - 19
     - Trip that rises with the time since the last decision. A trip found 70 us after a decision lies above the one found 1 us after, by 0.15, 1.23 and 2.73 mV at codes 0, 8 and 15 at typical and by -0.33, 2.30 and 5.44 mV at fast (haztrip_records.hysteresis, schematic). The trip, trim and system benches decide 1 us or 10 us apart, while the monitor decides at 1 kHz.
     - high
     - Open, and listed in signoff/pending. The common source and the sources of the units float while the clock is low, and recharge through the input units ever more slowly after each decision. 2 ns before the decision edge at code 15 at fast, the common source sits at 1.523 V 1 us after a decision and at 1.672 V 70 us after one, and the source of an off bit-3 partner at 1.578 V and 1.726 V (one quick and one settled probe at 205 mV, scratch bench on the hysteresis fixture, schematic). The difference grows with the number of reference partners that are off (24 units at code 8, 45 at code 15), which points at the charge that the sources of the off units give back to the drains during the decision. A fix needs a defined level on the common source and on the source of every off unit through the precharge, which adds devices to every switched unit and changes the topology. Switches moved to the drains of the units cut the difference at fast to 1.03 mV at most on a copy, but cut the step by a third, so the bases and the layout must be sized again (design notes). Until then the trips hold at the clock of the benches (1 us and 10 us between decisions), and you must trim at the clock you run.
     - hysteresis bench (quick and settled trips); open item in signoff/pending
   * - 20
     - Supply current bench stepping over the precharge. The current bench read 6612 nA at fast and 13077 nA at ff, 1.98 V and 0 C (crossings.current, schematic), because with steps of up to 1 us at each falling clock edge the output latch sat at its metastable point, both outputs at 0.91 V, for a whole precharge and drew 57 uA.
     - medium
     - The current bench is now a command bench that writes its deck with a step guide through every clock edge, and the latch holds its state. supply_current is 23.4 nA at typical (run of the guided bench, schematic). At ff and 70 C the landed comparator leaked about 1 uA (1038 nA at fast, 485 nA at ff, 1.62 V and 70 C, crossings record on its schematic), through the off-leakage of its 0.15 um line-driver PMOS. The revised comparator draws 39.8 nA at fast (current bench, development run build/dev/ax/current_fast, extracted), and the crossings record on its schematic reads 15.4 to 36.6 nA at all six crossings (doc/crossings.rst).
     - current bench; ``make crossings``
   * - 21
     - Extracted trip moved by the wiring. The first drawn comparator put the code-8 trip at word 32 about 20 mV above the schematic's at slow (120.5 mV against 100.1 mV, decision bench), because outp and outn carried 29.7 fF and 31.8 fF of wiring and ds and dr 293 fF and 348 fF. Its first clean drawing always decided one way, from 10 fF of unmatched coupling between ds and outn.
     - high
     - The latch outputs now run four stripe tracks from the drains, with vss guards beside their trunks, and every mirrored pair of nets is balanced in the drawing: outp and outn carry 32.23 fF and 32.31 fF, each pair of their couplings agrees within 0.15 fF, and ds and dr carry 373.9 fF and 374.0 fF, with 115.7 fF and 115.9 fF to the common source. That put the extracted code-8 trip 2.2 mV above the schematic's at slow and 4.0 mV above at typical. The coupling left between the outputs and the drains (about 9 fF) still raised the mean step by about a tenth, to 11.1 mV at typical and 13.4 mV at fast, where one step reached 15.3 mV against the 15 mV limit. Removing groups of wiring capacitors from the extracted netlist showed that this coupling sets the gain, and that the capacitance of the units' internal nodes makes odd steps larger than even ones. The base units were widened from 8 um to 8.91 um, with their switches and pull-ups in proportion, so that the extracted mean step is 10.04 mV at typical, 8.49 mV at slow and 12.08 mV at fast, with steps of 8.64 to 11.32, 7.37 to 9.67 and 10.70 to 13.45 mV (haztrip.sim.trip, extracted).
     - decision bench in signoff/comparator.toml, and every comparator bench of signoff/haztrip.toml, which simulates the extracted comparator
   * - 22
     - Comparator area over its budget. The drawn comparator covers 11,465 um2 against the plan's 4,000 um2, because about 40% of the array height is stripe tracks and substrate taps.
     - low
     - Not fixed. The budget is the plan's, not a limit of the specification. Sharing taps between flipped row pairs would save about 7%, and reaching the budget needs another wiring scheme for the array.
     - haztrip_comparator.area_um2 in run comparator
   * - 23
     - The slow 14-to-15 step follows the common-source capacitance. On copies with the former latch pair at slow, the steps are 7.59 to 8.48 mV with all five estimated wire loads, 7.87 to 9.53 mV with none, and 7.96 to 8.50 mV with only the 10 fF on the common source (trip bench, schematic).
     - low
     - The estimated wire loads are gone, and the drawn comparator's own capacitance on the common source sets this step in every bench. trip_step_max and trip_step_min are met with it (run haztrip in the README).
     - trip bench at slow, extracted
   * - 24
     - Decision bench overdrive at the crossings. Because of finding 19, the rising "5 mV" decision of the decision bench has 1.6 to 5.8 mV of overdrive against the trip 70 us after a decision at the crossings (crossings.decision, schematic).
     - low
     - Not changed. decision_time stays under 3 ns against 1000 ns at every point (crossings.decision), so the figure does not depend on it.
     - decision bench at the crossings
   * - 25
     - CI too slow with the comparator extracted. The CI run of commit b072612 took 80 minutes against about 30, because an extracted probe takes about 1.5 times as long as a schematic one and the trip windows, centred on the last step, missed on the drawn comparator's alternating steps (207 misses over the 35 curves of that run, each costing five or six probes).
     - medium
     - The benches simulate an extraction with parallel fingers merged (348 instances against Magic's 685), which halves the transient time with every trip within 0.2 mV of Magic's netlist (design notes). Windows are centred on the step last seen for their carry kind, which would have missed 2 steps over those curves, the trim-word walk resolves to 0.4 mV against the 5 mV trim-step limit, and each system scenario stops four cycles after its search should end. The trip bench at typical takes 75 probes instead of 113 with the same trips within 0.15 mV (haztrip.sim.trip, extracted). The wall time of the CI run is in the README.
     - search library tests (carry kind, alternating and growing steps); wall time printed by .ci/run
   * - 26
     - Planted bit-3 fault not caught once the benches simulated the drawn comparator. The fault patched only the schematic, which the benches no longer simulate, and with the slip drawn too the trip bench stopped with "no trip within 7 windows", because the step into code 8 (about 45 mV at fast) lay beyond six moves of a 3.1 mV window. A crash is no catch.
     - medium
     - The fault now draws and netlists the bit-3 sense units at partner width, so LVS matches and the extracted trip curve carries the slip. A missed window doubles in width at each move, and the faulted trip bench reports the wide step (trip at fast, faulted copy, extracted).
     - faults check of signoff/haztrip.toml (trip_step_max); search library test of a trip eight windows away
   * - 27
     - CI figures not repeatable. Two CI runs of the same circuit differed by up to 0.15 mV in the trips at word 32 and 0.4 mV in trim_step at fast, because Magic wrote the extracted netlist in another order each time.
     - low
     - layout/extract.tcl sorts and numbers the transistors and capacitors, so every extraction of one layout gives the same netlist (two runs of ``make layout`` compared byte for byte). The figures keep the uncertainty of their search resolution, 0.2 mV for a trip and 0.4 mV over the trim words. The sorted netlist made the CI run slower, 2615 s against 2010 s, which stays open in signoff/pending.
     - ``make layout`` in CI
   * - 38
     - The main job did not start from a fresh clone. ``make run`` stopped at once with "there is no file build/layout/haztrip_comparator_extracted.spice", because the run target did not build the layout that every bench simulates, and once the layout was built by hand it printed only the two figures after 4.5 minutes.
     - medium
     - The run target builds the layout first, and follows the system bench's own log while it runs, so that each scenario prints its headroom with the code returned and the code expected. The bench flushes every line as it prints it.
     - ``make run`` in a fresh clone with an empty HOME: exit 0 after 4 min 48 s on 8 shared cores, six scenario lines, code_error 0 (clone of commit 9a78f1e, comparator extracted)
   * - 28
     - A part trimmed once misses the limit at the supply extremes. The trim bench searches the word again at every corner, but a power manager sets it once at test while V_STORE moves from 1.62 to 1.98 V and the temperature from 0 to 70 C.
     - high
     - Not fixed. The trimonce bench now trims at code 8 at 27 C and 1.8 V and judges the 16 trips at the corner's own supply and temperature in the same run, with 8 samples at slow and fast (row trip_error_once). With nominal devices the revised comparator ends 23.83 mV off at slow and 25.90 mV at fast, and up to 24.48 mV at tt, 1.62 V, 0 C (trim-once record, extracted, doc/input_stage.rst). The process part is small (step at 27 C and 1.8 V within -3.4% and +1.3% of typical), and g spans -15% to +15%. Four attempts were recorded without reaching the limit, and trip_error_once stays in signoff/pending.
     - trimonce bench (trip_error_once, 8 samples at slow and fast); trim-once record (``make trim-once``)
   * - 29
     - The trip depends on the decision rate. The benches probe 1 us after a decision, and the monitor decides at about 1 kHz.
     - high
     - Not fixed. The revised comparator holds the common source at V_STORE through precharge, but the unit sources still float a threshold below their gates, because an NMOS switch with its gate at V_STORE cannot pass V_STORE. Re-measured on the revised comparator extracted, the trip 1 ms after an above decision lies 1.13, 1.32 and 3.04 mV (tt), 0.90, 4.25 and 4.92 mV (slow) and 1.95, 6.21 and 7.77 mV (fast) above the 1 us trip at codes 0, 8 and 15. Switches at the drains and units switched by their gates each came within about 1 mV at one corner on the schematic, and neither was kept (doc/decision_rate.rst, doc/input_stage.rst). decision_history stays in signoff/pending.
     - decision-rate record (``make decision-rate``, doc/decision_rate.rst); decision_history in signoff/pending
   * - 30
     - CI out of reach of a two-core machine. Adding the model, logic, flow and single-trim benches raises the CPU time of CI.
     - medium
     - Every bench has a CPU budget in doc/ci_budget.rst and the README, about 157 CPU minutes in all. A probe guides the step for 8 ns after each rising edge instead of 12 and stops 40 ns after the read edge, with 0.85 of the time points and the same trips to 0.06 mV. The trimmed and single-trim curves are resolved to 0.8 mV and the untrimmed one to 1.6 mV, each a tenth or less of its margin, and the trim words' bracketing trips to 0.5 mV in a 4 mV window. Dropping coupling capacitors below 0.1 or 0.5 fF moved trips by up to 2.1 mV and saved no time point, so the extraction keeps them all. The clean-clone CI of commit 5e8b601 pinned to two cores took 93.0 minutes (181 CPU minutes), side by side with a run pinned to the other six cores for its first 44 minutes, which is under the 120 minutes after which CI does not land but over the plan's 90. Run alone on an otherwise idle machine, the two-core CI of commit a93c263 took 93.0 minutes too (183 CPU minutes, the same figures), so ci_time stays in signoff/pending.
     - wall and CPU time of .ci/run pinned to two cores, in the README
   * - 31
     - About 1 uA from V_STORE when hot. At ff, 1.98 V and 70 C the monitor drew 1038 nA (crossings record, schematic), and the current row is judged at typical only.
     - medium
     - Fixed. The draw was the off-leakage of the 0.15 um long line-driver PMOS (about 24 nA per um at ff and 70 C), not the tail (27 pA). Every PMOS of the comparator but the always-on base pull-ups is now 0.3 um long, and the current bench at fast gives 39.8 nA with the revised comparator extracted (run build/dev/ax/current_fast), under the plan's 200 nA.
     - current bench at fast (development run); design notes, driver PMOS leak at ff and 70 C
   * - 32
     - No noise figure. No bench estimated the comparator's input-referred noise at the trip.
     - low
     - The noise record estimates it from .noise of the integration phase held still and the integration time of a transient: about 117 uV (1 sigma) at typical and 90 uV at slow at the code-8 trip of the revised comparator, extracted, which spreads the trip by about 0.12 and 0.09 mV (noise record on the working tree of commit 0204fb0; the landed comparator gave 123 and 98 uV). It is stated as an estimate in the datasheet.
     - noise record (``make noise``, doc/noise.rst)
   * - 33
     - Weak inversion cannot meet the trim and step rows. With S of about 34 mV a binary reference-side trim reaches at most 0.68 S, about 23 mV, of span.
     - high
     - Met. The revised stage stays in strong inversion, with S estimated at about 311 mV at slow from a DC sweep of one unit (doc/input_stage.rst, hand estimate), well above the 90 mV floor.
     - trimrange bench; hand estimate in doc/input_stage.rst
   * - 34
     - No named route gives a trip scale flat in temperature without a reference generator.
     - high
     - Confirmed by the hand estimate. S follows about 0.58 (V_STORE - V_cs - V_0), with V_0 falling by about 0.56 mV/K, so supply is the dominant term (+-17% at typical from 1.62 to 1.98 V) and temperature adds +4% at 70 C. No term of the stage holds S flat without a reference, which the specification rules out, and the single-trim row stays open (finding 28).
     - hand estimate in doc/input_stage.rst; trim-once record
   * - 35
     - A charge-limited single tail cannot regenerate, because the losing drain must still fall to a valid low through the same tail.
     - high
     - Respected. The revised comparator keeps one full 20 um tail. A weaker 8 um tail was only screened for its trip scale and was not kept (doc/input_stage.rst, attempts 2 and 3).
     - decision bench at slow
   * - 36
     - The gain budget left out the process step that a one-point trim keeps.
     - medium
     - The budget is written as a sum in the plan, and the trimonce bench prints the mean step at 27 C and 1.8 V and at the corner, so the two parts can be read apart. For the revised comparator extracted the step at 27 C and 1.8 V is 9.77 mV at tt, 9.43 mV at ss and 9.89 mV at ff (trim-once record), so the process part is small and g sets the error.
     - trimonce bench; trim-once record
   * - 37
     - The two-core CI budget did not add up, and the trim-word search kept word 0 or 63 without saying so when the target lay beyond the span.
     - medium
     - doc/ci_budget.rst gives every bench its CPU budget, trimonce included, from measured probe counts and probe times. The trim-word search marks a result whose target lies beyond the range, and the trim search prints a plain line when it ends at word 0 or 63.
     - search library tests (trim-out-of-reach, trim-out-of-reach-low, trim-within-reach); doc/ci_budget.rst
   * - 39
     - The revised stage's precharge does not define the unit sources. With clk low cs sits at V_STORE, but every unit source stays about a threshold below it (1.09 to 1.16 V at slow, 1.34 to 1.38 V at tt, about 1.63 V at fast), and from 500 ns to 1 ms of precharge the sources of each group creep up by 120 to 167 mV at tt, by a different amount per group.
     - high
     - Not fixed, and the stage was built before this review ended. The reviewer would precharge each line's sources through a PMOS, or switch the units by their gates with every source on cs. The second was drawn and simulated (doc/input_stage.rst, attempt 4) and met the rate budget at tt on the schematic, but its trip scale followed the line drivers and it was not kept. See finding 29.
     - review decks (long_tt, q_ttgear, q_slowfine); decision-rate record
   * - 40
     - A part trimmed once cannot stay within 20 mV with this stage. cs is 0.53, 0.61 and 0.69 V when ds crosses 1.2 V at slow, tt and fast, so S is about 330, 405 and 490 mV and moves about 0.95 of itself per volt of supply.
     - high
     - Not fixed. The reviewer sees no sizing of the stage that holds S flat without an overdrive that V_STORE does not set, which would be a bias generator, and suggests placing most of the code-8 trip in an offset that does not scale with S (not checked, and still about 16 mV at the extremes by hand). The row stays pending with the attempts of doc/input_stage.rst. See finding 28.
     - trimonce bench; trim-once record
   * - 41
     - The fixture's trapezoidal integration with a 5 ns step through the precharge pumps the small source nodes of off units above the supply (2.05 V at slow, 2.8 to 4.5 V at tt, 3.3 V at fast on the code-0 sense unit), while gear or a 0.2 ns step gives 1.09, 1.34 and 1.63 V. The code-8 trip at tt is 96.57 mV with the fixture, 97.19 mV with a 0.2 ns step and 97.84 mV with gear, and 108.77 against 108.05 mV at fast.
     - medium
     - Not fixed in this release. Every bench keeps the fixture's trapezoidal integration, so its trips carry an error of about 1 mV, which matters against the 1 mV rate budget and less against the trip rows. Removing the floating nodes (finding 39) removes the effect. Until then a trip or rate figure within about 1 mV of a limit must be checked with gear or a shorter step.
     - review runs bis_tt_trap, bis_tt_gear, bis_tt_fine, bis_fast_trap, bis_fast_gear (schematic); probe_integration in signoff/pending
   * - 42
     - The trim step at fast is close to its limit, 4.47 mV on the schematic at the word 3 to 4 carry, against the 5 mV limit and the 3 mV budget.
     - medium
     - Not changed. The drawn comparator gives 4.17 mV at fast (trimrange bench, development run build/dev/ax/trimrange_fast, extracted), and the CI figure is in the README. A narrower trim unit with a seventh bit, or less drift of S, would restore the budget.
     - trimrange bench
   * - 43
     - The clock now drives 14 NAND inputs besides the tail and five reset PMOS, about 0.25 to 0.3 pF by hand, so the trip may depend on whatever drives clk. At slow through buf_2, clk reaches 50% 0.93 ns and 90% 2.0 ns after the source edge.
     - medium
     - Not fixed and not simulated. The fix would buffer clk inside the block from V_STORE. The benches drive clk through buf_2 as before, and the datasheet names that driver.
     - hand case only
   * - 44
     - The design notes and netlist comments of the input stage did not match the netlist (sizes of xreset_cs, the clk PMOS and the base, the width of switches on the base lines, and the ratio of the line pull-ups), and most rows had not been run on this netlist.
     - low
     - Fixed in the text: doc/input_stage.rst and the netlist comments give the present sizes (pull-ups two thirds of their switches, base pull-ups about a third, 392 and 233 um of base switches). Every row was then run on this netlist in CI.
     - CI run in the README
   * - 45
     - The drains overshoot V_STORE at the clock edge, to 1.74, 1.94 and 2.13 V at slow, tt and fast, as the input channels form.
     - low
     - No change needed. It is brief and common to both drains, and within the overshoot that the kit's 1.8 V devices take at fast.
     - review decks q_*
   * - 46
     - At slow the drains take about 150 ns to settle within 10 mV of V_STORE after clk falls.
     - low
     - The datasheet states a minimum clk low time of 200 ns.
     - review deck p_slow
   * - 47
     - The area of the revised comparator, about 9,334 um2 in the layout log, misses the 4,000 um2 budget.
     - low
     - Recorded as a budget miss. The drawn comparator covers 9,383 um2 (haztrip_comparator.area_um2, run comparator), and comparator_area stays in signoff/pending.
     - run comparator
