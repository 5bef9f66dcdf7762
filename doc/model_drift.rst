Model drift
===========

The real-number model (model/haztrip_model.sv) describes the comparator and its output latch by eight numbers, and the Schmitt detector with its level shifter by two. The trip of code c at trim word w, in mV of V_STORE − V_EH, is

.. math::

   \mathrm{trip}(c, w) = \mathrm{offset} + \sum_{i=0}^{3} b_i\,\mathrm{weight}_i + \mathrm{bow}\,\frac{P(c)}{70} - \mathrm{trim\_step}\,(w - 32)

where b_i are the bits of c and P(c) is the sum of 2^(i+j) over the pairs i < j of set bits, so P(15) = 70. P(c) is the cross term that the square of the code adds to a straight line, which is the second-order term of the logarithm of the width ratio of the two sides. At every rising clock edge the model compares V_STORE − V_EH with the trip, and above takes the answer decision_ns later and holds it until the next decision. The flag rises when V_EH passes schmitt_rise and falls when it drops below schmitt_fall, and eh_ok is the flag while ls_en is high and low otherwise. An unknown code or trim bit at a clock edge gives an unknown decision, and above is unknown until the first decision.

.. list-table:: Parameters
   :header-rows: 1

   * - Parameter
     - Measured as
   * - OFFSET_MV
     - trip of code 0 at trim word 32
   * - WEIGHT0_MV … WEIGHT3_MV
     - trip of code 1, 2, 4 or 8 less the trip of code 0, at word 32
   * - BOW_MV
     - trip of code 15 less the offset and the four weights
   * - TRIM_STEP_MV
     - code-8 trip at word 24 less that at word 40, divided by 16
   * - DECISION_NS
     - the slower of a rising and a falling decision, 5 mV past the code-8 trip, each after one 50 mV on the other side, from the clock pin to the latch output
   * - SCHMITT_RISE_V, SCHMITT_FALL_V
     - V_EH at which the flag crosses half of V_EH on a ramp of 0.1 V/ms, with the level shifter strobed

The trips are searched to 0.2 mV with the bench fixture, the clock through a kit buffer and the pins through their source impedances, so the model lands exactly on codes 0, 1, 2, 4, 8 and 15. The model bench (``signoff sim signoff/haztrip.toml model``) finds all 16 trips on transistors, runs the model in Icarus Verilog on its own parameters, finds the model's trips through its above output with clock edges, and prints the largest difference as trip_diff_max_mv. At tt the model's trips lie within 1.73 mV of the extracted comparator, at code 11, against the 4 mV of the specification's model agreement row, and its code-8 trips at words 24 and 40 both lie 0.44 mV under the transistors' (model bench at tt, comparator extracted). The defaults in the model file are the parameters of that run.

This record characterises the parameters on the extracted comparator at typical process over the supply and temperature grid (V_STORE of 1.62, 1.8 and 1.98 V, 0, 27 and 70 C). It then uses the model to trim a part once, at 1.8 V and 27 C, and to find how far every trip of that part lies from 20 + 10·code mV at every point of the grid.

Running the record
------------------

Run ``make drift``. It draws and extracts the comparator, then runs ``signoff sim records/haztrip_records.toml characterise --corner tt --at vdd=V --at temp=T`` at the nine points, three simulations at a time, each in its own folder under build/records/drift/. The characterise bench searches codes 0, 1, 2, 4, 8 and 15 at word 32 and code 8 at words 24 and 40, times the decisions and ramps the Schmitt detector, and prints the parameters as figures (model_offset_mv and so on). ``tclsh records/report.tcl drift FOLDER`` then reads them, chooses the trim word whose model trip of code 8 lies nearest 100 mV at 1.8 V and 27 C, and prints the parameters and the trip errors with that word at every point.

The target fails when a run fails or a figure is missing. A point with a code more than 20 mV from its ideal trip is marked, but it does not fail the target, because the specification's trimmed trip-error row trims at each corner. The nine runs took 9 min 57 s of wall time on the 8-core machine, shared with other simulations (about 3 to 4 min for each).

Results
-------

A run named drift.characterise is the run of the characterise bench at the point named, made with the commands of ``make drift`` from the working tree of commit cea3a10, with the comparator extracted from its layout and the latch, Schmitt detector, level shifter and kit cells as schematics. All nine runs ended, and none failed. Every figure in the tables below comes from those runs, and the trip errors come from the model with their parameters.

.. list-table:: Parameters at typical process (drift.characterise, comparator extracted)
   :header-rows: 1

   * - Point
     - Offset (mV)
     - Weights 0 to 3 (mV)
     - Bow (mV)
     - Trim step (mV)
     - Decision (ns)
     - Schmitt rise and fall (V)
   * - 1.62 V, 0 C
     - 32.01
     - 10.23, 19.04, 37.65, 73.51
     - -4.89
     - 1.867
     - 2.83
     - 0.5102, 0.4632
   * - 1.62 V, 27 C
     - 32.60
     - 10.61, 19.66, 38.91, 75.66
     - -4.75
     - 1.949
     - 2.85
     - 0.5235, 0.4851
   * - 1.62 V, 70 C
     - 33.53
     - 11.18, 20.55, 40.56, 78.83
     - -3.97
     - 2.065
     - 3.13
     - 0.5441, 0.5111
   * - 1.8 V, 0 C
     - 34.19
     - 10.73, 19.98, 39.76, 78.31
     - -1.52
     - 2.059
     - 2.28
     - 0.5102, 0.4633
   * - 1.8 V, 27 C
     - 34.78
     - 11.31, 20.78, 41.09, 80.65
     - -3.31
     - 2.128
     - 2.31
     - 0.5235, 0.4850
   * - 1.8 V, 70 C
     - 35.72
     - 11.88, 21.56, 42.77, 84.13
     - -1.32
     - 2.252
     - 2.66
     - 0.5440, 0.5111
   * - 1.98 V, 0 C
     - 37.17
     - 11.93, 21.73, 43.04, 84.81
     - -1.86
     - 2.219
     - 1.97
     - 0.5102, 0.4632
   * - 1.98 V, 27 C
     - 37.78
     - 12.21, 22.17, 43.84, 86.77
     - 0.07
     - 2.354
     - 2.12
     - 0.5236, 0.4850
   * - 1.98 V, 70 C
     - 38.72
     - 12.40, 23.30, 47.22, 90.93
     - -0.72
     - 2.566
     - 2.32
     - 0.5442, 0.5109

At 1.8 V and 27 C the model puts code 8 at 100.54 mV with word 39, the word that the trim search of the system bench finds at typical. With word 39 held, the trip errors are as follows (mV, model with the parameters of drift.characterise).

.. list-table:: Trip error of a part trimmed once at 1.8 V and 27 C (model)
   :header-rows: 1
   :stub-columns: 1

   * - Code
     - 0
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
     - 8
     - 9
     - 10
     - 11
     - 12
     - 13
     - 14
     - 15
     - Largest
   * - 1.62 V, 0 C
     - -1.1
     - -0.8
     - -2.0
     - -1.9
     - -3.4
     - -3.5
     - -4.9
     - -5.1
     - -7.5
     - -7.9
     - -9.6
     - -10.1
     - -12.1
     - -12.7
     - -14.8
     - -15.5
     - -15.5
   * - 1.62 V, 27 C
     - -1.0
     - -0.4
     - -1.4
     - -0.9
     - -2.1
     - -1.8
     - -3.0
     - -2.8
     - -5.4
     - -5.3
     - -6.8
     - -6.9
     - -8.6
     - -8.9
     - -10.6
     - -11.0
     - -11.0
   * - 1.62 V, 70 C
     - -0.9
     - 0.3
     - -0.4
     - 0.7
     - -0.4
     - 0.6
     - -0.3
     - 0.6
     - -2.1
     - -1.4
     - -2.4
     - -1.8
     - -3.3
     - -2.8
     - -4.2
     - -3.8
     - -4.2
   * - 1.8 V, 0 C
     - -0.2
     - 0.5
     - -0.2
     - 0.4
     - -0.5
     - 0.2
     - -0.7
     - -0.1
     - -1.9
     - -1.4
     - -2.3
     - -1.8
     - -2.8
     - -2.4
     - -3.4
     - -3.0
     - -3.4
   * - 1.8 V, 27 C
     - -0.1
     - 1.2
     - 0.7
     - 1.9
     - 1.0
     - 2.1
     - 1.4
     - 2.4
     - 0.5
     - 1.5
     - 0.6
     - 1.4
     - 0.1
     - 0.9
     - -0.2
     - 0.4
     - 2.4
   * - 1.8 V, 70 C
     - 0.0
     - 1.8
     - 1.5
     - 3.4
     - 2.7
     - 4.5
     - 4.1
     - 5.9
     - 4.1
     - 5.8
     - 5.3
     - 7.0
     - 6.3
     - 7.9
     - 7.4
     - 9.0
     - 9.0
   * - 1.98 V, 0 C
     - 1.6
     - 3.6
     - 3.4
     - 5.2
     - 4.7
     - 6.5
     - 6.2
     - 8.0
     - 6.4
     - 8.2
     - 7.7
     - 9.4
     - 8.6
     - 10.2
     - 9.7
     - 11.3
     - 11.3
   * - 1.98 V, 27 C
     - 1.3
     - 3.5
     - 3.5
     - 5.7
     - 5.2
     - 7.4
     - 7.3
     - 9.6
     - 8.1
     - 10.3
     - 10.3
     - 12.5
     - 12.0
     - 14.2
     - 14.2
     - 16.4
     - 16.4
   * - 1.98 V, 70 C
     - 0.8
     - 3.2
     - 4.1
     - 6.4
     - 8.0
     - 10.3
     - 11.2
     - 13.5
     - 11.7
     - 14.0
     - 14.8
     - 17.1
     - 18.6
     - 20.9
     - 21.6
     - 23.9
     - 23.9

The largest error is 23.9 mV, at code 15 at 1.98 V and 70 C, and codes 13 to 15 lie beyond 20 mV at that point. The other eight points stay within 16.4 mV. The error grows with the code because the weights follow V_STORE and temperature (the span from code 0 to code 15 is 135.5 mV at 1.62 V and 0 C, 150.5 mV at 1.8 V and 27 C and 173.1 mV at 1.98 V and 70 C), which is the gain drift that the trim at one code cannot remove. The trim step moves from 1.87 to 2.57 mV a word, so the trim word itself would differ from point to point as well.

The Schmitt trips follow temperature alone (0.510, 0.524 and 0.544 V rising at 0, 27 and 70 C), because the detector runs from V_EH. The decision time stays between 1.97 and 3.13 ns.

Limits of the record
--------------------

Only typical process is characterised, without mismatch. The model lands on codes 0, 1, 2, 4, 8 and 15 at every point, and the other codes carry its own error on top of the errors above. That error is 1.73 mV at 1.8 V and 27 C (model bench at tt). At the two ends of the grid it is 2.15 mV at 1.98 V and 70 C and 0.67 mV at 1.62 V and 0 C (trip_diff_max_mv of the model bench at tt with ``--at vdd=1.98 --at temp=70`` and ``--at vdd=1.62 --at temp=0``, comparator extracted). The other seven points were not checked against a full transistor curve. The bow moves between -4.9 and 0.1 mV over the grid, with no order in temperature at 1.8 V. The trim is modelled as linear in the word, and the hysteresis of the decision history is not modelled.
