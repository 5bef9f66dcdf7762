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

A run named crossings.BENCH is the run of that bench that ``make crossings`` makes at the point named. Every figure below comes from the schematics, with the comparator's 8/0.3 um latch NMOS and 16/0.3 um latch PMOS and without its estimated wire loads, and with the trip probes that decide 0.1 us and 1.1 us after the operating point. They were made before the base units were widened from 8 um to 8.91 um for the drawn comparator, and before the benches simulated it extracted, so they show the schematic's behaviour at these points and not the figures of this release. Run ``make crossings`` again for those.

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
     - 9.80, 10.63
     - 1.16
     - 22.2, 175.2
     - 2.25
     - 0.535, 0.513
     - 0
     - 30.3
     - 484
   * - ss-1.98V-0C
     - 9.27, 10.55
     - 1.58
     - 38.1, 186.2
     - 1.78
     - 0.525, 0.451
     - 0
     - 0.42
     - 19.1
   * - ss-1.62V-70C
     - 7.57, 10.78
     - 2.20
     - 31.8, 170.9
     - 2.80
     - 0.553, 0.513
     - 0
     - 6.40
     - 21.0
   * - ff-1.98V-0C
     - 10.35, 11.94
     - 3.06
     - 31.0, 195.4
     - 1.41
     - 0.502, 0.468
     - 0
     - 2.41
     - 50.4
   * - slow_swapped
     - 7.27, 9.90
     - 1.63
     - 34.6, 158.7
     - 2.51
     - 0.525, 0.451
     - 0
     - 0.40
     - 14.8
   * - fast_swapped
     - 11.57, 12.83
     - 1.36
     - 24.6, 205.4
     - 1.73
     - 0.535, 0.513
     - 0
     - 29.6
     - 1038

The step, bow and trip columns come from crossings.trip, t_decide from crossings.decision, the Schmitt columns from crossings.schmitt and I_STORE from crossings.current, rerun with the step guide described below. All 24 runs ended, and the comparator, latch, Schmitt detector and level shifter worked at every point. The trip_step_min, trip_step_max, decision_time, schmitt_trip_rise and schmitt_flag rows are met at all six points. The hysteresis check of the decision bench passed at all six, with the trip after an above decision 0.4 mV (slow_swapped) to 2.4 mV (fast_swapped) above the bench's quick trip at code 8.

Rows missed
-----------

The average V_STORE current misses supply_current (60 nA) at the two points with the ff process at 70 C: 484 nA at ff-1.62V-70C and 1038 nA at fast_swapped (crossings.current, schematic). The fast corner itself reads 1038 nA as well (the same bench through a scratch configuration, schematic). The row applies at tt only, where it is met, so none of these is a failure against the specification. The draw is steady, between 1.02 and 1.06 uA in every half period at fast, so it is leakage. Which devices carry it has not been separated. The other points lie between 14.8 and 50.4 nA.

The first runs of the current bench read 6612 nA at fast and 13077 nA at ff-1.98V-0C. In those runs the output latch sat at its metastable point, with above and its complement both at 0.91 V, for a whole precharge, and drew 57 uA. The bench stepped through each falling clock edge with steps of up to 1 us, as the trip probes did before their step guide. It now writes its deck with corners of a step guide every 1 ns for 200 ns after each falling edge and every 0.5 ns for 12 ns after each rising edge, and the latch holds its state at every point. At tt the figure moved from 23.2 nA to 23.4 nA.

Other findings
--------------

The mean step, the code-0 to code-15 span over 15, is 8.27 mV at slow_swapped and 12.06 mV at fast_swapped, against 9.99 mV at typical (run haztrip_records.codetrips at tt with buf_2, schematic). That is -17% and +21%, outside the +-15% step-drift budget, as at the slow and fast corners themselves. The bow reaches 3.06 mV at ff-1.98V-0C, just over its 3 mV budget, and ss-1.62V-70C has the widest spread of steps (7.57 to 10.78 mV).
