Crossings
=========

The monitor is judged at three corners: tt, slow (ss, 1.62 V, 0 C, res and cap high) and fast (ff, 1.98 V, 70 C, res and cap low). This record runs the shortest bench of each block once at the other crossings of supply and temperature, and at slow and fast with the passives swapped. None of these points is a corner of the specification and CI does not run them. The rows of signoff/haztrip.limits.toml are still printed against every point, as a guide to where a block would fall short.

Running the crossings
---------------------

Run ``make crossings``. It runs ``signoff sim records/crossings.toml BENCH --schematic`` for the trip, decision, schmitt and current benches at the six points below, three simulations at a time, each in its own folder under build/records/crossings/. It then prints every figure and row, and every failure, and it exits non-zero when a run failed or missed a row. records/crossings.toml includes signoff/haztrip.toml and adds the two corners with swapped passives. The other four points move supply and temperature at a corner of their process, with one ``--at`` for each (``--at vdd=1.62 --at temp=70``), because ``--at`` takes one name and a comma makes a sweep of it.

.. list-table:: Points
   :header-rows: 1

   * - Point
     - Process
     - V_STORE
     - Temperature
     - res and cap
     - signoff sim options
   * - ff-1.62V-70C
     - ff
     - 1.62 V
     - 70 C
     - low
     - ``--corner fast --at vdd=1.62 --at temp=70``
   * - ss-1.98V-0C
     - ss
     - 1.98 V
     - 0 C
     - high
     - ``--corner slow --at vdd=1.98 --at temp=0``
   * - ss-1.62V-70C
     - ss
     - 1.62 V
     - 70 C
     - high
     - ``--corner slow --at vdd=1.62 --at temp=70``
   * - ff-1.98V-0C
     - ff
     - 1.98 V
     - 0 C
     - low
     - ``--corner fast --at vdd=1.98 --at temp=0``
   * - slow_swapped
     - ss
     - 1.62 V
     - 0 C
     - low
     - ``--corner slow_swapped``
   * - fast_swapped
     - ff
     - 1.98 V
     - 70 C
     - high
     - ``--corner fast_swapped``

Results
-------

A run named crossings.BENCH is the run of that bench that ``make crossings`` makes at the point named, made with its commands on the working tree of commit 0204fb0. Every figure below comes from the schematics of the revised comparator (common source held at V_STORE through precharge, switch lines driven by NAND2s of bit and clk, base units of 8.05 um), the latch, the Schmitt detector, the level shifter and the kit cells. The drawn comparator is not simulated here.

.. list-table:: Figures of the crossings runs (schematic)
   :header-rows: 1

   * - Point
     - Steps, min and max (mV)
     - Bow (mV)
     - Code 0 and 15 trips (mV)
     - t_decide (ns)
     - Schmitt rise and fall (V)
     - Flag errors
     - I_VEH max (nA)
     - I_STORE average (nA)
   * - ff-1.62V-70C
     - 8.29, 10.29
     - 1.14
     - 20.8, 160.1
     - 2.73
     - 0.535, 0.513
     - 0
     - 29.0
     - 25.4
   * - ss-1.98V-0C
     - 7.95, 9.48
     - 2.15
     - 34.7, 163.8
     - 2.08
     - 0.525, 0.451
     - 0
     - 0.42
     - 19.8
   * - ss-1.62V-70C
     - 7.61, 8.83
     - 1.13
     - 30.1, 154.1
     - 3.27
     - 0.553, 0.513
     - 0
     - 6.40
     - 16.5
   * - ff-1.98V-0C
     - 7.42, 10.90
     - 2.79
     - 26.9, 166.5
     - 1.54
     - 0.502, 0.468
     - 0
     - 2.41
     - 20.3
   * - slow_swapped
     - 6.77, 7.46
     - 0.98
     - 32.4, 139.7
     - 3.14
     - 0.525, 0.451
     - 0
     - 0.40
     - 15.4
   * - fast_swapped
     - 10.05, 11.88
     - 1.38
     - 22.6, 185.1
     - 1.86
     - 0.535, 0.513
     - 0
     - 29.6
     - 36.6

The step, bow and trip columns come from crossings.trip, t_decide from crossings.decision, the Schmitt columns from crossings.schmitt and I_STORE from crossings.current. All 24 runs ended, and the comparator, latch, Schmitt detector and level shifter worked at every point. Every row printed against these points is met: trip_step_min, trip_step_max, decision_time, schmitt_trip_rise, schmitt_flag and supply_current (``tclsh records/report.tcl crossings build/records/crossings``: 24 runs, 0 rows missed or runs failed). The hysteresis check of the decision bench passed at all six, with the trip 70 us after an above decision 1.17 mV (slow_swapped) to 3.92 mV (ff-1.62V-70C) above the bench's own code-8 trip.

Store current
-------------

The average V_STORE current stays between 15.4 and 36.6 nA at all six points, under the 60 nA of supply_current, which applies at tt only. The landed comparator drew 485 nA at ff-1.62V-70C and 1039 nA at fast_swapped, a steady leakage of about 1 uA at ff and 70 C. It was the off-leakage of the 0.15 um PMOS that drove the switch lines, and the 0.3 um PMOS of the revised comparator removed it (doc/input_stage.rst). On the drawn comparator the current bench at fast (ff, 1.98 V, 70 C) reads 39.8 nA (development run build/dev/ax/current_fast, extracted).

The current bench writes its deck with corners of a step guide every 1 ns for 200 ns after each falling edge and every 0.5 ns for 12 ns after each rising edge. Without that guide, the first runs of the landed comparator read 6612 nA at fast and 13077 nA at ff-1.98V-0C, because the output latch sat at its metastable point, with above and its complement both at 0.91 V, for a whole precharge and drew 57 uA.

Other findings
--------------

The mean step, the code-0 to code-15 span over 15, is 7.15 mV at slow_swapped and 10.83 mV at fast_swapped, against 8.79 mV at typical (``signoff sim signoff/haztrip.toml trip --schematic --corner tt``, run build/dev/xs/trip_tt_sch). That is -18.6% and +23.3%, outside the +-15% step-drift budget, as at the slow and fast corners themselves (step_drift in signoff/pending). The bow reaches 2.79 mV at ff-1.98V-0C, under its 3 mV budget, where its steps also spread widest (7.42 to 10.90 mV). The drawn comparator's steps differ from the schematic's (design review, finding 21), so these figures are a guide to the drawn circuit and not its figures.
