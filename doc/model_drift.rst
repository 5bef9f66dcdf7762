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

The trips are searched to 0.2 mV with the bench fixture, the clock through a kit buffer and the pins through their source impedances, so the model lands exactly on codes 0, 1, 2, 4, 8 and 15. The model bench (``signoff sim signoff/haztrip.toml model``) finds all 16 trips on transistors, runs the model in Icarus Verilog on its own parameters, finds the model's trips through its above output with clock edges, and prints the largest difference as trip_diff_max_mv. At tt the model's trips lie within 1.37 mV of the extracted comparator, at code 11, against the 4 mV of the specification's model agreement row, and its code-8 trips at words 24 and 40 both lie 0.29 mV under the transistors' (model bench at tt, run haztrip of the CI of commit 5e8b601, comparator extracted). The defaults in the model file are the parameters of that run.

This record characterises the parameters on the extracted comparator at typical process over the supply and temperature grid (V_STORE of 1.62, 1.8 and 1.98 V, 0, 27 and 70 C). It then uses the model to trim a part once, at 1.8 V and 27 C, and to find how far every trip of that part lies from 20 + 10·code mV at every point of the grid.

Running the record
------------------

Run ``make drift``. It draws and extracts the comparator, then runs ``signoff sim records/haztrip_records.toml characterise --corner tt --at vdd=V --at temp=T`` at the nine points, three simulations at a time, each in its own folder under build/records/drift/. The characterise bench searches codes 0, 1, 2, 4, 8 and 15 at word 32 and code 8 at words 24 and 40, times the decisions and ramps the Schmitt detector, and prints the parameters as figures (model_offset_mv and so on). ``tclsh records/report.tcl drift FOLDER`` then reads them, chooses the trim word whose model trip of code 8 lies nearest 100 mV at 1.8 V and 27 C, and prints the parameters and the trip errors with that word at every point.

The target fails when a run fails or a figure is missing. A point with a code more than 20 mV from its ideal trip is marked, but it does not fail the target, because the specification's trimmed trip-error row trims at each corner. The nine runs took 12 min 8 s of wall time on the 8-core machine, shared with up to five other simulations (3.5 to 4.7 min each).

Results
-------

A run named drift.characterise is the run of the characterise bench at the point named, made with the commands of ``make drift`` from the working tree of commit 0204fb0, on the revised comparator (common source held at V_STORE through precharge, NAND2 line drivers, 0.3 um PMOS), with the comparator extracted from its layout and the latch, Schmitt detector, level shifter and kit cells as schematics. All nine runs ended, and none failed. Every figure in the tables below comes from those runs, and the trip errors come from the model with their parameters.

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
     - 23.70
     - 9.12, 18.33, 34.26, 67.61
     - -5.46
     - 1.922
     - 3.65
     - 0.5102, 0.4632
   * - 1.62 V, 27 C
     - 23.70
     - 9.31, 18.84, 36.90, 71.39
     - -4.00
     - 2.024
     - 3.74
     - 0.5235, 0.4851
   * - 1.62 V, 70 C
     - 24.17
     - 9.69, 19.84, 38.63, 76.72
     - -1.69
     - 2.325
     - 3.95
     - 0.5441, 0.5111
   * - 1.8 V, 0 C
     - 24.25
     - 9.60, 19.47, 38.12, 75.65
     - -3.43
     - 2.127
     - 2.88
     - 0.5102, 0.4633
   * - 1.8 V, 27 C
     - 24.24
     - 10.15, 20.23, 39.13, 78.82
     - -1.51
     - 2.311
     - 2.95
     - 0.5235, 0.4850
   * - 1.8 V, 70 C
     - 25.07
     - 10.58, 21.32, 41.43, 83.54
     - 0.79
     - 2.559
     - 3.20
     - 0.5440, 0.5111
   * - 1.98 V, 0 C
     - 25.11
     - 9.75, 20.11, 38.82, 78.26
     - 0.94
     - 2.218
     - 2.44
     - 0.5102, 0.4632
   * - 1.98 V, 27 C
     - 25.38
     - 10.17, 20.72, 40.33, 82.04
     - 1.70
     - 2.388
     - 2.47
     - 0.5236, 0.4850
   * - 1.98 V, 70 C
     - 25.96
     - 10.91, 22.09, 43.43, 87.98
     - 2.71
     - 2.653
     - 2.65
     - 0.5442, 0.5109

At 1.8 V and 27 C the model puts code 8 at 100.75 mV with word 33, the word that the trim search of the system bench finds at typical (``make run`` on a fresh clone of commit 0204fb0, comparator extracted). With word 33 held, the trip errors are as follows (mV, model with the parameters of drift.characterise).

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
     - 1.8
     - 0.9
     - 0.1
     - -0.9
     - -4.0
     - -5.2
     - -6.3
     - -7.6
     - -10.6
     - -12.1
     - -13.5
     - -15.2
     - -18.8
     - -20.7
     - -22.4
     - -24.4
     - -24.4
   * - 1.62 V, 27 C
     - 1.7
     - 1.0
     - 0.5
     - -0.3
     - -1.4
     - -2.3
     - -3.0
     - -4.1
     - -6.9
     - -8.1
     - -9.0
     - -10.3
     - -11.9
     - -13.2
     - -14.4
     - -15.9
     - -15.9
   * - 1.62 V, 70 C
     - 1.8
     - 1.5
     - 1.7
     - 1.3
     - 0.5
     - 0.1
     - 0.1
     - -0.3
     - -1.4
     - -1.9
     - -2.0
     - -2.5
     - -3.6
     - -4.2
     - -4.3
     - -5.0
     - -5.0
   * - 1.8 V, 0 C
     - 2.1
     - 1.7
     - 1.6
     - 1.1
     - 0.2
     - -0.4
     - -0.7
     - -1.4
     - -2.2
     - -3.0
     - -3.5
     - -4.4
     - -5.7
     - -6.7
     - -7.4
     - -8.5
     - -8.5
   * - 1.8 V, 27 C
     - 1.9
     - 2.1
     - 2.2
     - 2.3
     - 1.1
     - 1.1
     - 1.1
     - 1.1
     - 0.8
     - 0.7
     - 0.6
     - 0.6
     - -0.8
     - -0.9
     - -1.1
     - -1.2
     - 2.3
   * - 1.8 V, 70 C
     - 2.5
     - 3.1
     - 3.8
     - 4.4
     - 3.9
     - 4.6
     - 5.4
     - 6.0
     - 6.1
     - 6.7
     - 7.6
     - 8.2
     - 7.8
     - 8.6
     - 9.4
     - 10.2
     - 10.2
   * - 1.98 V, 0 C
     - 2.9
     - 2.6
     - 3.0
     - 2.8
     - 1.7
     - 1.5
     - 1.9
     - 1.8
     - 1.2
     - 1.0
     - 1.5
     - 1.4
     - 0.4
     - 0.3
     - 0.8
     - 0.8
     - 3.0
   * - 1.98 V, 27 C
     - 3.0
     - 3.2
     - 3.7
     - 3.9
     - 3.3
     - 3.6
     - 4.2
     - 4.6
     - 5.0
     - 5.4
     - 6.2
     - 6.6
     - 6.1
     - 6.6
     - 7.5
     - 8.0
     - 8.0
   * - 1.98 V, 70 C
     - 3.3
     - 4.2
     - 5.4
     - 6.4
     - 6.7
     - 7.8
     - 9.1
     - 10.3
     - 11.3
     - 12.5
     - 14.0
     - 15.3
     - 16.0
     - 17.3
     - 19.0
     - 20.4
     - 20.4

The largest error is -24.4 mV, at code 15 at 1.62 V and 0 C, where codes 13 to 15 lie beyond 20 mV, and 20.4 mV at code 15 at 1.98 V and 70 C. The other seven points stay within 15.9 mV. The error grows with the code because the weights follow V_STORE and temperature (the span from code 0 to code 15 is 123.9 mV at 1.62 V and 0 C, 146.8 mV at 1.8 V and 27 C and 167.1 mV at 1.98 V and 70 C), which is the gain drift that the trim at one code cannot remove. The trim step moves from 1.92 to 2.65 mV a word, so the trim word itself would differ from point to point as well. The offset moves by only 2.3 mV over the grid, against 6.7 mV for the landed comparator; the cause of that change was not separated. The transistors agree: the trim-once record (doc/input_stage.rst, comparator extracted, nominal devices) finds 24.48 mV at tt, 1.62 V, 0 C and 20.22 mV at tt, 1.98 V, 70 C, both at word 33.

The Schmitt trips follow temperature alone (0.510, 0.524 and 0.544 V rising at 0, 27 and 70 C), because the detector runs from V_EH. The decision time stays between 2.44 and 3.95 ns.

Limits of the record
--------------------

Only typical process is characterised, without mismatch. The model lands on codes 0, 1, 2, 4, 8 and 15 at every point, and the other codes carry its own error on top of the errors above. That error is 1.37 mV at 1.8 V and 27 C (model bench at tt, run haztrip of the CI of commit 5e8b601). At the two ends of the grid it is 0.78 mV at 1.98 V and 70 C and 1.62 mV at 1.62 V and 0 C (trip_diff_max_mv of the model bench at tt with ``--at vdd=1.98 --at temp=70`` and ``--at vdd=1.62 --at temp=0``, development runs build/dev/xs/model_1.98_70 and build/dev/xs/model_1.62_0 on the working tree of commit 0204fb0, comparator extracted). The other six points were not checked against a full transistor curve. The bow moves from -5.5 mV at 1.62 V and 0 C to 2.7 mV at 1.98 V and 70 C, rising with both supply and temperature. The trim is modelled as linear in the word, and the dependence of the trip on the time since the last decision (doc/decision_rate.rst) is not modelled.
