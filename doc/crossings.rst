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

A run named crossings.BENCH is the run of that bench that ``make crossings`` makes at the point named. Every figure below comes from the schematics of the landed comparator, before its input stage was revised, and the record was not run again since (base units of 8.91 um, latch pair of 8/0.3 um NMOS and 16/0.3 um PMOS, no estimated wire loads), with the trip probes that decide 0.1 us and 1.1 us after the operating point and the trip windows centred on the step of their carry kind. The drawn comparator is not simulated here.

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
     - 8.89, 9.58
     - 0.94
     - 30.9, 168.0
     - 2.31
     - 0.535, 0.513
     - 0
     - 29.0
     - 485
   * - ss-1.98V-0C
     - 8.48, 9.30
     - 1.18
     - 46.5, 178.7
     - 1.83
     - 0.525, 0.451
     - 0
     - 0.42
     - 20.3
   * - ss-1.62V-70C
     - 7.68, 9.14
     - 1.29
     - 39.5, 164.3
     - 2.88
     - 0.553, 0.513
     - 0
     - 6.40
     - 22.0
   * - ff-1.98V-0C
     - 9.10, 11.42
     - 3.87
     - 39.3, 187.3
     - 1.46
     - 0.502, 0.468
     - 0
     - 2.41
     - 51.5
   * - slow_swapped
     - 7.14, 7.72
     - 0.97
     - 41.5, 152.1
     - 2.57
     - 0.525, 0.451
     - 0
     - 0.40
     - 15.6
   * - fast_swapped
     - 10.39, 11.53
     - 1.80
     - 35.3, 197.7
     - 1.82
     - 0.535, 0.513
     - 0
     - 29.6
     - 1039

The step, bow and trip columns come from crossings.trip, t_decide from crossings.decision, the Schmitt columns from crossings.schmitt and I_STORE from crossings.current, rerun with the step guide described below. All 24 runs ended, and the comparator, latch, Schmitt detector and level shifter worked at every point. The trip_step_min, trip_step_max, decision_time, schmitt_trip_rise and schmitt_flag rows are met at all six points. The hysteresis check of the decision bench passed at all six, with the trip after an above decision 0.8 mV below (slow_swapped) to 3.4 mV above (fast_swapped) the bench's quick trip at code 8.

Rows missed
-----------

The average V_STORE current misses supply_current (60 nA) at the two points with the ff process at 70 C: 485 nA at ff-1.62V-70C and 1039 nA at fast_swapped (crossings.current, schematic). The row applies at tt only, where it is met, so neither is a failure against the specification. The draw is steady, between 1.02 and 1.06 uA in every half period at fast, so it is leakage. Which devices carry it has not been separated. The other points lie between 15.6 and 51.5 nA.

The first runs of the current bench read 6612 nA at fast and 13077 nA at ff-1.98V-0C. In those runs the output latch sat at its metastable point, with above and its complement both at 0.91 V, for a whole precharge, and drew 57 uA. The bench stepped through each falling clock edge with steps of up to 1 us, as the trip probes did before their step guide. It now writes its deck with corners of a step guide every 1 ns for 200 ns after each falling edge and every 0.5 ns for 12 ns after each rising edge, and the latch holds its state at every point. At tt the figure moved from 23.2 nA to 23.4 nA.

Other findings
--------------

The mean step, the code-0 to code-15 span over 15, is 7.37 mV at slow_swapped and 10.83 mV at fast_swapped, against 8.91 mV at typical (``signoff sim signoff/haztrip.toml trip --schematic --corner tt``). That is -17% and +22%, outside the +-15% step-drift budget, as at the slow and fast corners themselves. The bow reaches 3.87 mV at ff-1.98V-0C, over its 3 mV budget, where its steps also spread widest (9.10 to 11.42 mV). The drawn comparator's steps are about a tenth larger than the schematic's (design review, finding 21), so these figures are a guide to the drawn circuit and not its figures.
