CI time budget
==============

CI runs ``make test``, which signs off signoff/haztrip.toml and signoff/comparator.toml side by side. Almost all of its CPU goes into comparator probes. A probe is one fresh transient of the bench fixture (comparator, output latch, pin drivers and source impedances) from its operating point, with two decisions 1 us apart at one headroom, of which only the second is read. A trip is found by bisecting the headroom between probes, so the cost of a bench is its number of probes times the time of one probe. CI must land within 90 minutes on a two-core machine and should take about 60, which leaves about 170 CPU minutes for every bench together.

Cost of a probe
---------------

A probe now runs from the operating point to 40 ns after the second rising edge (1.14 us), with the step limited to 5 ns and guided every 0.5 ns for 8 ns after each rising edge. The decision is read 36 ns after the second edge. The table gives where the time points of a probe fall, from the probe-cost study on the revised schematic at tt (trips of codes 0, 8 and 15 found to 0.02 mV at word 32, run build/dev/ci/study_rev_tt).

.. list-table:: Time points of the last probe of each run, by phase
   :header-rows: 1

   * - Phase
     - Before (12 ns guide, stop at 1.2 us)
     - Now (8 ns guide, stop at 1.14 us)
   * - operating point to the first edge (0 to 100 ns)
     - 27
     - 27
   * - first edge and its guide (100 to 112 ns)
     - 125
     - 97
   * - clock high after the first decision (to 600 ns)
     - 104
     - 98
   * - falling edge and precharge (600 ns to 1.1 us)
     - 122
     - 122
   * - second edge and its guide (1.1 to 1.112 us)
     - 124
     - 95
   * - to the end of the run
     - 24
     - 7
   * - whole probe
     - 527
     - 446

Over all 39 probes of each run the mean fell from 525 to 444 time points.

The guides cost about five time points for every 0.5 ns corner, because ngspice cuts the step to a tenth of the gap after each breakpoint. The revised schematic decides within 3.5 ns at slow (decision bench, build/dev/ci/decision_slow_sch), so 8 ns of guide still covers the decision more than twice over. The run after the read only costs time steps, since the latch has long settled.

The step limit itself cannot be raised. Every larger limit moved a trip by more than 0.1 mV, and the precharge before the read decision is what needs the 5 ns steps. A guide that holds 5 ns through the precharge alone, with 50 ns elsewhere, moves no trip but takes 760 time points. A bound on the step through the precharge set by the truncation error of two capacitors driven in quadrature (a period of 25 ns) keeps every trip and takes 473 points, but each point costs more because ngspice rejects steps to meet it, so the probe got slower. The table gives each variant's shift from a run with a 1 ns limit (35.603, 99.162 and 156.621 mV), from build/dev/ci/study_sch, study_sch2, study_sch3 and study_sch4 on an earlier copy of the revised schematic.

.. list-table:: Trip shift of each variant against a 1 ns step limit (mV, schematic, tt)
   :header-rows: 1

   * - Variant
     - Time points
     - Code 0
     - Code 8
     - Code 15
   * - limit 5 ns (the base)
     - 528
     - -0.04
     - 0.00
     - +0.01
   * - limit 7.5 ns
     - 452
     - +0.85
     - 0.00
     - +0.01
   * - limit 10 ns
     - 415
     - +0.43
     - +0.02
     - +0.07
   * - limit 20 ns
     - 363
     - +1.27
     - +0.25
     - +0.31
   * - limit 50 ns
     - 337
     - +0.85
     - +0.91
     - +0.94
   * - limit 50 ns, 1 ns guide for 20 ns after the falling edge
     - 419
     - +0.29
     - +0.89
     - +0.32
   * - as above, and 5 ns corners for 50 ns before the second edge
     - 462
     - -0.03
     - +0.72
     - 0.00
   * - limit 50 ns, 5 ns corners through the precharge
     - 760
     -
     - -0.03
     -
   * - limit 50 ns, step bound through the precharge (25 ns period)
     - 473
     - -0.04
     - 0.00
     - 0.00
   * - limit 5 ns, stop 40 ns after the second edge
     - 516
     - -0.04
     - 0.00
     - +0.01

The 8 ns guide and the earlier stop were then checked together against the 12 ns guide on a later copy of the revised schematic and on the landed extraction, with the trips found to 0.02 mV.

.. list-table:: Trips with the probe used now against the one before (mV)
   :header-rows: 1

   * - Netlist and corner
     - Code 0
     - Code 8
     - Code 15
     - Time points
     - Run
   * - revised schematic, tt
     - 31.830 to 31.883
     - 99.792, unchanged
     - 162.309, unchanged
     - 525 to 444
     - build/dev/ci/study_rev_tt
   * - revised schematic, slow
     - 35.657, unchanged
     - 92.203, unchanged
     - 142.664, unchanged
     - 523 to 443
     - build/dev/ci/study_rev_slow
   * - revised schematic, fast
     - 27.167, unchanged
     - 111.665, unchanged
     - 187.832, unchanged
     - 526 to 446
     - build/dev/ci/study_rev_fast
   * - landed extraction, slow
     - 34.131, unchanged
     - 103.057, unchanged
     - 161.580, unchanged
     - 516 to 435
     - build/dev/ci/study_ext_slow

The comparator netlists of these runs are the revised schematic as copied to build/dev/ci/study/revised (haztrip_comparator.spice, md5 e755cafd04f4a0158ce8c9debf076760), an earlier state of it in the working tree (md5 5bd7aa1d2d996108eb09b6331da7b676), and the landed extraction copied to build/dev/ci/study/ext_base.spice (md5 23429c7fb043eff36f7609473a2947fd), which was simulated against the landed schematic of commit 1776cd1.

Coupling capacitors
-------------------

layout/extract.tcl keeps every coupling capacitor. Dropping the small ones does not pay. On the landed extraction at tt (2160 capacitors, 2765 fF), dropping the 1008 coupling capacitors under 0.1 fF (23 fF in all) moved the trips of codes 0, 8 and 15 by +0.64, +0.08 and +1.69 mV, and dropping the 1604 under 0.5 fF (157 fF) moved them by +0.35, +0.70 and +2.11 mV (trips to 0.02 mV, runs build/dev/ci/study_ext_base, study_ext_cth01 and study_ext_cth05). Neither saved a time point (515 to 517 a probe), and the probe time changed by 1% and 7%, within what the load on the machine moves it. No threshold was therefore shown to keep every trip within 0.1 mV. Note that a small edit of this netlist can move a trip by more than a millivolt, as the element order once did (layout/extract.tcl), so a threshold that saves time is unlikely to pass that test.

Resolution of each search
-------------------------

Each search resolves its figure to a fraction of the distance between the worst value so far and its limit. A trip found to a resolution r lies within r/2 of the trip, and a step between two trips within r. The worst values are those of the CI run of commit 70c1b78 (extracted), and for trip_error_once the drift record.

.. list-table:: Resolution of the searches
   :header-rows: 1

   * - Bench and search
     - Row and limit
     - Worst so far
     - Resolution
     - Error of the figure
   * - trip, the 16 trips
     - trip_step_min 5 mV, trip_step_max 15 mV
     - 7.32 and 13.41 mV
     - 0.2 mV
     - 0.2 mV on a step, an eighth of the 1.6 mV margin
   * - trimrange, the code-8 trip at 64 words
     - trim_step 5 mV, trim_span_down and trim_span_up 40 mV
     - 3.45, 50.7 and 56.3 mV
     - 0.4 mV
     - 0.4 mV on a step, a quarter of the 1.55 mV margin, and 0.4 mV on a span
   * - trim, system and trimonce, the two words that bracket 100 mV
     - the nearer word
     - trim step up to about 3.5 mV
     - 0.5 mV in a window 4 mV either side of 100 mV
     - a wrong word only where the two lie within 0.5 mV of each other, and then at most 0.5 mV more residual
   * - trim, the 16 trips at the word kept
     - trip_error_trimmed 20 mV
     - 15.51 mV
     - 0.8 mV (code 8 from the trim search, 0.5 mV)
     - 0.4 mV, under a tenth of the 4.5 mV margin
   * - untrimmed, the 16 trips at word 32
     - trip_error_untrimmed 30 mV (stretch)
     - 22.04 mV
     - 1.6 mV
     - 0.8 mV, a tenth of the 8 mV margin
   * - trimonce, codes 0, 8 and 15 at 27 C and 1.8 V, and the 16 trips at the corner
     - trip_error_once 20 mV
     - 23.9 mV (model)
     - 0.8 mV
     - 0.4 mV
   * - model, the 16 trips and the fitted codes
     - model_agreement 4 mV
     - 1.73 mV
     - 0.2 mV
     - 0.1 mV

The trim bench now searches the 16 trips outwards from the code-8 trip that the trim search has already found at the word it keeps, and trimonce does the same at the corner from its own code-8 trip there. Windows are seeded from the step last seen for each carry kind, as before.

Budget
------

The budget below is for CI on two cores. Probe counts come from runs of the benches on the revised schematic and, for the benches whose searches did not change, from the CI run of commit 88ec587 (clean clone, /tmp/ci/main/build/signoff). The trim bench took 56 probes with nominal devices at tt (build/dev/ci/trim_tt_sch) and 66 and 78 in two mismatch samples at fast (build/dev/ci/trim_fast_s2_sch), where steps of one carry kind differ by more than the 1.55 mV reach of a seeded window and each miss costs five probes more. The untrimmed bench took 42 probes at tt (build/dev/ci/untrimmed_tt_sch), and the twelve runs of the trim-once record took 72 to 96 (build/dev/ci/trim-once), all with nominal devices, so mismatch samples of those two benches may take some probes more.

.. list-table:: CPU of every bench on two cores
   :header-rows: 1

   * - Bench
     - Runs
     - Probes a run
     - Seconds a probe
     - CPU minutes
   * - trip
     - 3
     - 74
     - 1.6
     - 5.9
   * - trimrange
     - 3
     - 200
     - 1.6
     - 16.0
   * - trim
     - 24 (8 samples at tt, slow and fast)
     - 67
     - 1.6
     - 42.9
   * - untrimmed
     - 8 (samples at tt)
     - 42
     - 1.6
     - 9.0
   * - trimonce
     - 16 (8 samples at slow and fast)
     - 82
     - 1.6
     - 35.0
   * - system
     - 3
     - 14, then six whole-circuit transients
     - 1.6
     - 12.5
   * - model
     - 1 (tt)
     - 99, then the timed and Schmitt decks and Icarus
     - 1.6
     - 3.9
   * - decision, signoff/haztrip.toml
     - 1 (slow)
     - 11, then six settled probes and the timed deck
     - 1.6
     - 3.0
   * - decision, signoff/comparator.toml (Magic's netlist)
     - 1 (slow)
     - as above
     -
     - 8.4
   * - schmitt
     - 3
     - one ramp
     -
     - 0.3
   * - current
     - 1 (tt)
     - one 6 ms transient
     -
     - 0.5
   * - logic
     - 1
     - Icarus
     -
     - 0.0
   * - flow
     - 1
     - OpenROAD, up to two threads
     -
     - 1.5
   * - fault comparator_wide_bit3
     - 3 trip runs
     - 98
     - 1.6
     - 7.8
   * - fault comparator_wide_bit2_partner
     - 3 trip runs
     - 102
     - 1.6
     - 8.2
   * - fault schmitt_thin_detector
     - 3 schmitt runs
     - one ramp
     -
     - 0.3
   * - fault search_result_one_low
     - 1 logic run
     - Icarus
     -
     - 0.0
   * - fault layout_open_trim_source
     - layout and LVS
     -
     -
     - 0.6
   * - layout, extraction, DRC, LVS, logic build and unit tests
     - 1
     -
     -
     - 1.5
   * - all of CI
     -
     -
     -
     - 157

With both cores busy from start to end that is about 79 minutes, under the 90 minutes of the plan and over the 60 aimed for. The same estimate for the benches of commit 88ec587 (94 probes a trim run, 74 an untrimmed one, 1.85 s a probe) gives about 166 CPU minutes, and the two-core CI of commit 38a3212 measured 161. Run with the trip bench's 0.2 mV and the probe of 88ec587, trimonce alone would have taken about 60 CPU minutes.

How the budget was estimated
----------------------------

The seconds a probe are those of a two-core CI, taken from measured runs. The CI run of commit 88ec587 on eight cores spent 13,765 s of CPU, of which about 2,100 s went into work that is not probes (whole-circuit, settled and timed transients, the flow, the Schmitt and current decks), so its 4,460 probes took about 2.6 s each. The two-core CI of commit 38a3212, whose benches match those of 70c1b78, spent 0.91 of the CPU of the eight-core run of 70c1b78, and that run spent 0.77 of the CPU of the run of 88ec587. The probe of 88ec587 therefore takes about 1.85 s in a two-core CI. On this machine the same probe on the landed extraction took 1.43 s with two or three simulations running on its eight cores (load average under 3), so a two-core CI runs about 1.3 times slower than that. The probe now used takes 0.85 of the time points of the old one and measured 0.77 to 1.02 of its time in the study runs, with four to six simulations running, so it is taken at 0.85 of 1.85 s, or 1.6 s. Work that is not probes is taken at 0.70 of its time in the CI run of 88ec587, the ratio of a two-core CI to that run. With the old probe the revised schematic took 1.55 s and the landed extraction 1.43 s at the same load (build/dev/ci/study_sch and study_ext_base), and the trip bench with the new probe took 1.36 s a transient on the revised schematic at tt with three or four simulations running (build/dev/ci/trip_tt_sch_new). The budget holds for the revised circuit as long as its extraction costs no more than the landed one.

You can check a bench against its row of the budget from its log. The trim, untrimmed and trimonce benches print probes, and the trip and model benches print transient_s, the mean wall time of one probe.

Measured in CI
--------------

The clean-clone CI of commit 5e8b601, with the revised comparator and every bench of the table, ran once pinned to two cores and once pinned to the other six, side by side, with an empty HOME. Both ended with exit 0 and the same figures.

.. list-table:: CI of commit 5e8b601
   :header-rows: 1

   * - Cores
     - Wall time
     - CPU time (user)
     - Probe of the trip bench (transient_s)
   * - 2 (``taskset -c 0,1``)
     - 5582 s (93.0 min)
     - 10,870 s (181 min)
     - 3.56 to 3.92 s
   * - 6 (``taskset -c 2-7``)
     - 2649 s (44.1 min)
     - 12,562 s (209 min)
     - 2.65 to 3.11 s
   * - 8, machine otherwise idle (commit fa524b7, documents and model defaults only)
     - 1434 s (23.9 min)
     - 9,131 s (152 min)
     - 1.84 to 2.03 s
   * - 2 (``taskset -c 0,1``), machine otherwise idle (commit a93c263, records and report only)
     - 5581 s (93.0 min)
     - 10,972 s (183 min)
     - 2.30 to 5.43 s

Every core of the machine was busy while both ran, and a probe took about twice the 1.6 s of the budget, so both runs spent more CPU than the 157 minutes above. The two-core run is over the 90 minutes of the plan and under the 120 minutes after which CI does not land. On an otherwise idle machine the eight-core run of commit fa524b7 spent 152 CPU minutes, within the budget. The two-core run of commit a93c263, alone on the machine and with the same figures, spent 183 CPU minutes and took 93.0 minutes, with both cores busy throughout, so the budget's assumption that a two-core CI spends the CPU of an eight-core one does not hold: it spent 1.2 times as much. The plan's 90 minutes on two cores needs about 180 CPU minutes or less in a two-core run, and 60 minutes about 120; neither is met, and ci_time stays in signoff/pending. The cause of the extra CPU on two cores (more simulations than cores, or the memory and cache they share) was not separated.
