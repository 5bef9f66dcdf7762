Haztrip headroom monitor
========================

Haztrip tells your power manager how far the harvester node V_EH sits below the store V_STORE. It returns the headroom V_STORE − V_EH as a 4-bit code whose sixteen trip points are placed 10 mV apart, from 20 mV at code 0 to 170 mV at code 15, so that the power manager can hand over from boost to direct charging before the harvester overtakes the store. The monitor uses no reference voltage and no resistive divider. A clocked comparator compares V_EH with V_STORE directly, and its offset, and so its trip point, is set by binary-sized input units that the code moves onto the sense side. The trip therefore follows V_STORE by construction. A 6-bit trim word on pins removes the residual offset at one code, and a Schmitt detector powered from V_EH tells whether there is any harvest at all.

The monitor is built on SKY130 (sky130A devices and sky130_fd_sc_hd cells). Every figure in this datasheet names the run that made it and says whether it comes from the schematic, the extracted layout or the model. The runs are named in `Runs`_ at the end. Every record was run on the revised comparator; a figure of the landed comparator, the one before commit 5e8b601, is named as such.

Block diagram
-------------

.. code-block:: text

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

Every block but the Schmitt detector runs from V_STORE. The Schmitt detector runs from V_EH, so looking for harvest costs the store nothing.

.. list-table:: Blocks
   :header-rows: 1
   :widths: 18 82

   * - Block
     - Topology
   * - Comparator (haztrip_comparator)
     - StrongARM latch with NMOS inputs, whose offset is programmed by binary-sized input units. The units are low-threshold devices (nfet_01v8_lvt, W = 1 um, L = 2 um), each behind its own source switch. The sense side (gates on V_EH) holds a 196.2 um base (24 base units of 8.05 um and three units) and code units of 1, 2, 4 and 8. The reference side (gates on V_STORE) holds a 116.7 um base (14 base units and four units), a partner three units wide for every code unit, which conducts while its bit is low, and binary trim units (0.95 um) of 1 to 32. Every code and trim switch line is driven inside the block by a NAND of its bit and clk, sized with the switches on its line, so that every unit is on while clk is low, and a PMOS holds the common source at V_STORE through precharge. Every PMOS but the always-on base pull-ups is 0.3 um long, which keeps the leakage low when hot. The comparator is drawn in a common-centroid array with dummies and a substrate ring.
   * - Output latch (haztrip_latch)
     - Identical inverters on both precharged comparator outputs, then a NOR set-reset latch, so that the comparator sees the same load in either state and the decision holds through precharge.
   * - Schmitt detector (haztrip_schmitt)
     - Threshold-voltage referenced detector (a thick-oxide NMOS against a native load, with a flag-switched boost load for hysteresis), followed by a six-transistor Schmitt inverter and two inverters, all powered from V_EH.
   * - Level shifter (haztrip_level_shifter)
     - Current-mirror level shifter of the wide-range kind, enabled by ls_en. It cuts its own branch once switched, and holds a low output while disabled or while both inputs are low.
   * - Search logic (haztrip_search)
     - Synthesisable SystemVerilog: a counter and a small state machine that step the code up from 0 until the comparator flips. Placed and routed with the stock OpenROAD flow on sky130hd.

Pins
----

.. list-table:: Analog top (haztrip)
   :header-rows: 1
   :widths: 14 12 74

   * - Pin
     - Direction
     - Function
   * - vstore, vss
     - supply
     - store, 1.62 to 1.98 V, and ground
   * - veh
     - input
     - harvester node, sensed by the comparator and the supply of the Schmitt detector
   * - clk
     - input
     - comparator clock. The comparator decides on the rising edge and precharges while clk is low.
   * - code0 … code3
     - input
     - trip code, from haztrip_search
   * - trim0 … trim5
     - input
     - trim word, 32 nominal. A larger word lowers every trip.
   * - ls_en
     - input
     - level-shifter enable, from haztrip_search
   * - above
     - output
     - 1 when V_STORE − V_EH is above the trip of the code decided last. It holds from one decision to the next.
   * - eh_ok
     - output
     - level-shifted Schmitt flag, low while ls_en is low

.. list-table:: Search logic (haztrip_search)
   :header-rows: 1
   :widths: 18 12 70

   * - Port
     - Direction
     - Function
   * - clk, rst_n
     - input
     - the comparator clock, and an asynchronous reset, active low
   * - start
     - input
     - a rising start begins a search. It is ignored while busy.
   * - force, code_in[3:0]
     - input
     - force drives code_in to the comparator and ends any search
   * - above, eh_ok
     - input
     - from the analog top
   * - code[3:0], ls_en
     - output
     - to the analog top
   * - harvest
     - output
     - eh_ok as sampled at the start of a search, held with the result until the next start, low after reset
   * - result[3:0]
     - output
     - the first code whose trip exceeds the headroom
   * - valid, over
     - output
     - result ready, and headroom above the code-15 trip. result and over mean something only while harvest is high.
   * - busy
     - output
     - search running

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range
   * - V_STORE
     - 1.62 to 1.98 V
   * - V_EH
     - 0 V to V_STORE. Above its trip, the Schmitt flag stays valid up to V_EH = V_STORE.
   * - Temperature
     - 0 to 70 C
   * - Clock
     - periods of 1 us (trip benches), 10 us (system bench) and 1 ms (current bench) are simulated. The high time must exceed the decision time, and the code must settle in the low time. The low time must be at least 200 ns, because at slow the comparator's drains take about 150 ns to settle within 10 mV of V_STORE after clk falls (design review, finding 46). The comparator draws its current only at the edges. The trips are measured with decisions 1 us apart, and 1 ms after a decision they sit higher (see `Known limits`_).
   * - Source impedance at veh
     - the benches drive veh through 10 kOhm with 1 nF at the pin, and vstore through 10 Ohm with 100 nF
   * - Pin drivers
     - clk, code and trim are driven by sky130_fd_sc_hd cells powered from V_STORE. The benches drive clk through a sky130_fd_sc_hd__buf_2, and no other clk driver was simulated (see `Known limits`_). A buf_2 or an inv_1 on the code and trim pins moved a trip by 0.06 mV or less (pin-driver record in the design notes, revised comparator, schematic).

Operation
---------

haztrip_search runs on the comparator clock. The comparator decides on the rising edge, and the search samples above and moves the code on the falling edge, so that the code is steady through precharge and the next decision. The sequence of one search is:

1. On the first falling edge that sees start high, the search sets code 0, raises ls_en and busy, and clears valid, result, over and harvest.
2. ls_en stays high for two cycles, so that the level shifter can pass the Schmitt flag. The decisions taken in this window are never read.
3. On the second falling edge ls_en falls and harvest takes eh_ok. If eh_ok was low, the search ends at once with valid high and harvest low (a dark cell, two cycles from the start).
4. On every following falling edge the search reads the decision of the code it set. While above is high it steps the code up by one. At the first code that reads below, result takes that code and valid rises. If code 15 still reads above, result is 15 and over rises.

A search that ends at code r takes r + 3 cycles from the falling edge that saw start, and one that ends over takes 18. At 1 kHz the longest search therefore takes 18 ms. The answer holds until the next start. A rising force at any time ends a search and passes code_in to the comparator, which lets a tester step the codes by hand. An asynchronous reset clears every output.

.. list-table:: Expected code
   :header-rows: 1

   * - Headroom V_STORE − V_EH
     - result
     - over
   * - below the code-0 trip (20 mV nominal)
     - 0
     - 0
   * - between the trips of codes k − 1 and k
     - k
     - 0
   * - above the code-15 trip (170 mV nominal)
     - 15
     - 1

Trimming at test
----------------

Each part is trimmed once, at one code, with the trim word on its pins. The trim units sit on the reference side, so a larger word lowers every trip, by about 2.3 mV a word at typical. The benches trim as follows, and you can do the same at test:

1. Hold V_STORE at its test level, set force high with code_in = 8, and apply V_EH = V_STORE − 100 mV.
2. Search the word by successive approximation over the 64 words on the answer of above at that headroom, until two adjacent words bracket the 100 mV target. If every word answers alike, the target lies beyond the trim span and the search ends at word 0 or 63.
3. Find the code-8 trip at each of the two words, by stepping the headroom, and keep the word whose trip lies nearer 100 mV. This halves the residual against stopping on one side.

The specification's trimmed rows are judged with the word searched at each corner and mismatch sample, as a part trimmed at its own operating point would be. A part trimmed once and then used over the whole supply and temperature range drifts further, and the single-trim row judges that case. The trimonce bench searches the word at code 8 at 27 C and 1.8 V on the corner's process, holds it, and finds the 16 trips at the corner's own supply and temperature in the same simulation, for 8 mismatch samples at slow (1.62 V, 0 C) and fast (1.98 V, 70 C). The worst errors are 24.37 mV at slow and 27.59 mV at fast (run haztrip, trimonce bench, comparator extracted), against the 20 mV limit, so a trim at one condition does not hold the 20 mV error over the whole range today. The row is not met and is listed as pending.

The trim-once record runs the same bench with nominal devices at the four extremes of supply and temperature on each process:

.. list-table:: Single-trim error with nominal devices, trimmed at 27 C and 1.8 V (trim-once record, comparator extracted)
   :header-rows: 1

   * - Process
     - 1.62 V, 0 C (mV)
     - 1.62 V, 70 C (mV)
     - 1.98 V, 0 C (mV)
     - 1.98 V, 70 C (mV)
     - Word
     - Mean step at 27 C, 1.8 V (mV)
   * - tt
     - 24.5
     - 5.0
     - 3.3
     - 20.2
     - 33
     - 9.77
   * - ss
     - 23.8
     - 10.4
     - 5.0
     - 18.8
     - 33
     - 9.43
   * - ff
     - 19.1
     - 2.5
     - 6.0
     - 25.9
     - 32
     - 9.89

The mean step at 27 C and 1.8 V lies within -3.4% and +1.3% of typical, so the trim takes out the process, and the error comes from the step's change with supply and temperature. Against its value at 27 C and 1.8 V, the step moves by -12% to -15% at 1.62 V and 0 C and by +14% to +15% at 1.98 V and 70 C, where supply and temperature pull the same way, and by 4% or less where they pull apart. See `Known limits`_.

Electrical characteristics
--------------------------

The table gives every row of the specification with its limit and its figure at the three corners of the specification: tt (tt, 1.8 V, 27 C), slow (ss, 1.62 V, 0 C, passives high) and fast (ff, 1.98 V, 70 C, passives low). Every figure comes from run haztrip (see `Runs`_), with the comparator extracted from its layout and the latch, Schmitt detector, level shifter and kit cells as schematics, unless the row says otherwise. A row with mismatch gives the worst of its 8 fixed-seed samples. Trips are found by successive approximation to 0.2 mV on the trip bench, 0.4 mV over the trim words, 0.8 mV on the trimmed and single-trim curves and 1.6 mV on the untrimmed curves. Every row is met except the single-trim row, which is listed as pending, so run haztrip ended SIGNOFF OPEN.

.. list-table:: Specification rows
   :header-rows: 1
   :widths: 30 14 10 10 10 26

   * - Row
     - Limit
     - tt
     - slow
     - fast
     - Source
   * - Smallest trip step (mV), monotonic
     - 5 min
     - 9.34
     - 7.37
     - 10.16
     - trip bench, word 32
   * - Largest trip step (mV)
     - 15 max
     - 11.07
     - 8.83
     - 12.64
     - trip bench, word 32
   * - Trip error after trim (mV), 8 samples
     - 20 max
     - 4.09
     - 18.24
     - 13.75
     - trim bench, word searched at each corner and sample
   * - Trip error, trimmed once (mV), 8 samples
     - 20 max, slow and fast
     -
     - 24.37
     - 27.59
     - trimonce bench, word searched at code 8 at 27 C and 1.8 V. Not met, pending.
   * - Trip error untrimmed (mV), 8 samples (stretch)
     - 30 max, tt
     - 16.14
     -
     -
     - untrimmed bench, word 32
   * - Trip error untrimmed (mV), nominal devices
     - none
     - 4.41
     - 21.89
     - 26.32
     - trip bench, word 32, read against 20 + 10 code mV
   * - Trim span below word 32 (mV)
     - 40 min
     - 67.39
     - 52.78
     - 79.88
     - trimrange bench, code 8
   * - Trim span above word 32 (mV)
     - 40 min
     - 77.01
     - 62.95
     - 96.09
     - trimrange bench, code 8
   * - Largest trim step (mV)
     - 5 max
     - 3.00
     - 2.45
     - 4.17
     - trimrange bench, code 8
   * - Schmitt rising trip (V)
     - 0.40 to 0.65
     - 0.523
     - 0.525
     - 0.535
     - schmitt bench, schematic
   * - Level-shifted flag errors (points)
     - 0 max
     - 0
     - 0
     - 0
     - schmitt bench, schematic
   * - Decision time at 5 mV (ns)
     - 1000 max, slow
     -
     - 4.31
     -
     - decision bench (run comparator on Magic's own extraction: 4.44)
   * - V_STORE current at 1 kHz (nA)
     - 60 max, tt
     - 19.6
     -
     -
     - current bench, whole analog top
   * - Whole circuit, code error (codes)
     - 0 at tt, 2 max
     - 0
     - 1
     - 1
     - system bench, with the search in d_cosim
   * - Model against transistors (mV)
     - 4 max, tt
     - 1.37
     -
     -
     - model bench, model against the extracted comparator
   * - Logic bench failures
     - 0 max
     - 0
     -
     -
     - logic bench, Icarus, on no corner
   * - Unknown outputs after reset
     - 0 max
     - 0
     -
     -
     - logic bench, Icarus, on no corner
   * - Routing violations
     - 0 max
     - 0
     -
     -
     - flow bench, stock OpenROAD flow
   * - Setup and hold slack (ns), 5% derate
     - 0 min
     -
     - 0.89
     - 0.27
     - flow bench, OpenSTA at the slow and fast libraries

In the single-trim row, slow and fast stand for the supply and temperature of those corners (1.62 V and 0 C, 1.98 V and 70 C) on the ss and ff processes, after a trim at 27 C and 1.8 V on the same process. In the last row, slow and fast are the kit's ss 100 C 1.60 V and ff -40 C 1.95 V libraries, and the worst slack at both is hold. The worst setup slack is 37.4 ns at slow against the 100 ns clock.

Further figures from the same run:

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 24

   * - Quantity
     - tt
     - slow
     - fast
     - Source
   * - Mean step, code 0 to 15 (mV)
     - 9.80
     - 8.19
     - 11.47
     - trip bench, word 32
   * - Bow against the line through codes 0 and 15 (mV)
     - 1.23
     - 0.75
     - 1.92
     - trip bench
   * - Trim word found at code 8, nominal devices
     - 33
     - 27
     - 37
     - system bench
   * - Trim words found over the 8 samples
     - 32 to 38
     - 26 to 32
     - 36 to 42
     - trim bench
   * - Trim words found at 27 C and 1.8 V over the 8 samples
     -
     - 32 to 37
     - 31 to 36
     - trimonce bench
   * - Mean step at 27 C and 1.8 V over the 8 samples (mV)
     -
     - 9.18 to 9.48
     - 9.66 to 9.98
     - trimonce bench
   * - Mean step at the corner's supply and temperature over the 8 samples (mV)
     -
     - 7.83 to 8.23
     - 11.18 to 11.64
     - trimonce bench
   * - Schmitt falling trip (V)
     - 0.485
     - 0.451
     - 0.513
     - schmitt bench, schematic
   * - Schmitt detector current from V_EH at V_EH = V_STORE (nA)
     - 2.87
     - 0.40
     - 29.6
     - schmitt bench, schematic
   * - Decision time at 5 mV (ns)
     - 2.95
     -
     -
     - model bench

.. figure:: trip_curve.png

   The 16 trips at trim word 32 at the three corners, with the line 20 + 10 code mV and the band 20 mV either side of it (run haztrip, trip bench, comparator extracted). The band is the limit after the trim, which moves each curve about code 8.

.. figure:: trim_error.png

   The trip error of every code after the trim search, for each of the 8 mismatch samples at each corner (run haztrip, trim bench, comparator extracted). The error grows away from code 8 because the step follows the corner (see `Known limits`_).

.. figure:: trim_curve.png

   The code-8 trip against the trim word (run haztrip, trimrange bench, comparator extracted). Every step is under 4.2 mV, and each corner reaches 100 mV well inside the range, between words 27 and 38.

.. figure:: schmitt_transfer.png

   The Schmitt flag (V_EH domain) and eh_ok (V_STORE domain) at every ls_en strobe of the V_EH ramp from 0 V to V_STORE and back at typical (run haztrip, schmitt bench, schematic). Below about 0.3 V the detector's own supply is too low for a logic level, and the flag stays under 0.11 V, which the level shifter reads as low.

Supply current and area
-----------------------

The analog top (comparator, latch, Schmitt detector and level shifter) draws 19.6 nA on average from V_STORE at 1 kHz decisions, with ls_en strobed as the search does and a headroom of 95 mV, at typical and 27 C (run haztrip, current bench, comparator extracted). The Schmitt detector draws its current from V_EH, not from the store. At ff, 1.98 V and 70 C the same bench gives 39.8 nA (development run build/dev/ax/current_fast, comparator extracted). The specification's current row is set at typical and does not judge that figure, and CI does not run it.

The drawn comparator, with its arrays, drivers, tail, integration capacitors and latch pair, covers 9,383.4 um2 and carries 2173 fF of extracted wiring capacitance (run comparator). Zero DRC errors were found in the kit's KLayout deck and in Magic's rules, and its layout matches its schematic, with 382 devices and 16 ports (run comparator). The output latch, Schmitt detector and level shifter are not drawn yet. The placed and routed search logic covers 1174 um2 of cells in a 90 um by 90 um die (flow bench).

Noise
-----

The input-referred noise of the comparator at the code-8 trip is estimated at about 117 uV (1 sigma) at typical and 90 uV at slow, which spreads the trip by about 0.12 mV and 0.09 mV (1 sigma); a decision within about ±0.35 mV of the trip at typical (±0.27 mV at slow) is uncertain. These figures are an estimate from a .noise analysis of the integration phase held still, combined with the integration time measured from a transient, and not a periodic noise analysis, which ngspice does not have. They leave out the noise of the latch during regeneration, which may be of the same order. The method and its assumptions are in the noise record (noise record, comparator extracted). A decision 5 mV from the trip, as in the decision-time row, is about 43 sigma away at typical and 55 sigma at slow.

Model
-----

model/haztrip_model.sv is a real-number SystemVerilog model of the comparator with its output latch, and of the Schmitt detector behind the level shifter, for system simulation in Icarus Verilog or any simulator that takes real ports. Its ports are those of the analog top, with vstore and veh as real inputs in volts. The trip of code c at trim word w, in mV of V_STORE − V_EH, is

.. math::

   \mathrm{trip}(c, w) = \mathrm{offset} + \sum_{i=0}^{3} b_i\,\mathrm{weight}_i + \mathrm{bow}\,\frac{P(c)}{70} - \mathrm{trim\_step}\,(w - 32)

where b_i are the bits of c and P(c) is the sum of 2^(i+j) over the pairs i < j of set bits. At every rising clock edge the model compares V_STORE − V_EH with the trip, and above takes the answer DECISION_NS later and holds it. eh_ok follows V_EH against a rising and a falling Schmitt trip while ls_en is high, and is low otherwise. An unknown code or trim bit gives an unknown decision.

The parameters come from block simulations at one corner. The model bench takes them from the trips of codes 0, 1, 2, 4, 8 and 15 at word 32, the code-8 trips at words 24 and 40, the decision time and the Schmitt trips, runs the model in Icarus on them, and compares its 16 trips with the 16 transistor trips of the same run. For the revised comparator at typical it gives:

.. list-table:: Model parameters at typical (run haztrip, model bench, comparator extracted)
   :header-rows: 1

   * - Parameter
     - Value
   * - OFFSET_MV
     - 24.243
   * - WEIGHT0_MV … WEIGHT3_MV
     - 10.151, 20.162, 39.027, 78.815
   * - BOW_MV
     - -1.183
   * - TRIM_STEP_MV
     - 2.311
   * - DECISION_NS
     - 2.952
   * - SCHMITT_RISE_V, SCHMITT_FALL_V
     - 0.5235, 0.4850

The model's trips lie within 1.37 mV of the transistors' at every code (code 11 is the worst), against the 4 mV of the specification. They agree exactly at codes 0, 1, 2, 4, 8 and 15, because those codes set the parameters. The model's code-8 trips at words 24 and 40 lie 0.29 mV under the transistors' (run haztrip, model bench).

The defaults in model/haztrip_model.sv are the parameters above, and the logic bench runs haztrip_search around the model with them.

To model another corner, take the parameters from the model bench or the characterise bench of the drift record at that corner, and pass them as parameter overrides. The drift record (``make drift``) gives them over V_STORE of 1.62, 1.8 and 1.98 V and 0, 27 and 70 C at typical process (drift record, comparator extracted). With the word trimmed once at 1.8 V and 27 C, the model's largest trip error over that grid is 24.4 mV, at code 15 at 1.62 V and 0 C, close to the 24.48 mV that the trim-once record finds on the transistors there. The model holds no mismatch, no noise and no dependence on the time since the last decision.

Layout
------

.. figure:: comparator_layout.png

   The drawn comparator of commit 5e8b601 (``make layout-plot``, from the layout as drawn): the common-centroid array of sense, partner and trim units with dummies at the row ends, the switch-line drivers, the tail, the integration capacitors and the latch pair, inside a substrate ring.

layout/comparator.tcl draws the comparator in Magic from the kit's device generators. Every unit group is mirrored through the array centre, the trim units are spread across it, and the mirrored nets are wired alike, so outp and outn carry the same wiring capacitance to within 0.1 fF. Pins are labelled on metal in the top cell with the names of the schematic's ports.

Known limits
------------

Every row of the specification but the single-trim row is met at its three corners, with the trim searched at each one. The following limits of the design are known and open.

One trim over supply and temperature
   A part trimmed once at 27 C and 1.8 V, with its word then held, misses the 20 mV limit at the supply and temperature extremes. Over 8 mismatch samples the worst error is 24.37 mV at slow and 27.59 mV at fast (run haztrip, trimonce bench, comparator extracted). With nominal devices it reaches 24.5 mV at tt, 1.62 V and 0 C, and 25.9 mV at ff, 1.98 V and 70 C (trim-once record, comparator extracted). The trip scale follows V_STORE through the overdrive of the input pair, and no term of the input stage holds it flat without a reference generator (Comparator input stage, section What stays unmet). If you trim once at test, the 20 mV limit holds only over part of the supply and temperature range today.

Step drift over the corners
   The mean step is 8.19 mV at slow and 11.47 mV at fast against 9.80 mV at typical (-16.4% and +17.0%, run haztrip), outside the +-15% step-drift budget, because the overdrive of the input pair during integration follows V_STORE and the thresholds. After a trim at code 8, codes 0 and 15 keep most of that drift, which is the largest part of the trimmed error at slow and fast (18.2 and 13.8 mV, both at code 0).

Trip that depends on the time since the last decision
   The trips are measured with decisions 1 us apart. Through precharge the common source is held at V_STORE, but each unit source floats about a threshold below its gate and charges up slowly through its input device, because an NMOS switch with its gate at V_STORE cannot pass V_STORE. At 1 kHz, a trip found 1 ms after an above decision lies 1.13, 1.32 and 3.04 mV above the trip 1 us after one at codes 0, 8 and 15 at typical, 0.90, 4.25 and 4.92 mV at slow and 1.95, 6.21 and 7.77 mV at fast (decision-rate record, comparator extracted), against a budget of 1 mV. Add this shift to the trip error when the monitor decides at 1 kHz.

Clock driver
   The benches drive clk through a sky130_fd_sc_hd__buf_2 powered from V_STORE. The clk pin carries the clk inputs of the 14 line NANDs, the tail and five precharge PMOS, about 0.25 to 0.3 pF by hand, and at slow clk reaches 50% 0.93 ns and 90% 2.0 ns after the source edge (design review, finding 43). The trip may depend on the strength of the clk driver. No other driver was simulated, so the figures of this datasheet hold for a buf_2 only.

Area
   The comparator covers 9,383 um2 against the 4,000 um2 area budget.

Runs
----

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Run
     - What it is
   * - haztrip
     - ``signoff run signoff/haztrip.toml`` in the CI run of commit 5e8b601 on a clean clone, on six cores (SIGNOFF OPEN, with trip_error_once the only open row, listed as pending). The comparator is simulated as extracted from its layout, with wiring capacitance and parallel fingers merged by layout/extract.tcl. The latch, Schmitt detector, level shifter and kit cells are schematics. Mismatch rows use 8 fixed-seed samples.
   * - comparator
     - ``signoff run signoff/comparator.toml`` in the same CI run (SIGNOFF PASS): DRC, LVS, Magic's own extraction and the decision time on it.
   * - flow bench, logic bench
     - the flow and logic benches of run haztrip
   * - trim-once record
     - ``make trim-once`` job lines through records/sim.sh into build/records/trim-once, the trimonce bench with nominal devices at 1.62 and 1.98 V and 0 and 70 C on each process (Comparator input stage, section The stage that was kept, doc/input_stage.rst), comparator extracted
   * - decision-rate record
     - ``make decision-rate`` job lines through records/sim.sh into build/records/decision-rate on the working tree of commit 5e8b601 with the decision-rate bench (doc/decision_rate.rst), comparator extracted
   * - build/dev/ax/current_fast
     - a development run of the current bench of signoff/haztrip.toml at fast (ff, 1.98 V, 70 C), comparator extracted
   * - drift record
     - ``make drift`` job lines through records/sim.sh into build/records/drift on the working tree of commit 0204fb0 (doc/model_drift.rst), model characterised on the revised comparator extracted at typical process
   * - noise record
     - ``make noise`` job lines through records/sim.sh into build/records/noise on the working tree of commit 0204fb0, with the bench's sampled window widened to 8 ns (doc/noise.rst), revised comparator extracted
   * - hysteresis record, crossings record, pin-driver record
     - the job lines of ``make hysteresis``, ``make crossings`` and ``make pindrivers`` through records/sim.sh into build/records on the working tree of commit 0204fb0, on the schematics of the revised comparator (design notes, crossings record)

The trim-once, decision-rate, drift and noise records and build/dev/ax/current_fast simulate the same extracted comparator netlist as run haztrip. The landed comparator is the one before commit 5e8b601, unchanged since commit 70c1b78, with its common source floating through precharge, inverter line drivers and 0.15 um PMOS.

The tables behind the plots are in doc/datasheet, written by ``make datasheet DATASHEET_RUN=build/signoff/haztrip DATASHEET_LABEL="..."`` from run haztrip, and the plots are drawn from them by ``make datasheet``.
