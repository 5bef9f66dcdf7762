Comparator input stage
======================

The comparator is a StrongARM latch with low-threshold NMOS input units (nfet_01v8_lvt, L = 2 um). Each unit has its own source-side switch, and every switched line is driven inside the block. The revised input stage changes the following against the landed comparator. The sizes in the table are those of spice/haztrip_comparator.spice. The sections on attempt 1 describe it before the driver PMOS were lengthened, with 8.39 um base units.

.. list-table:: Changes against the landed comparator
   :header-rows: 1

   * - Part
     - Landed
     - Revised
     - Reason
   * - Switched lines (4 code sense, 4 code reference, 6 trim)
     - inverter of the bit
     - NAND2 of the bit and clk, two PMOS in parallel, two NMOS in series with the clk NMOS next to the output
     - every unit is on while clk is low, so its source is tied to the common source through precharge
   * - Common source (cs)
     - floats while clk is low
     - held at V_STORE by xreset_cs (PMOS, 2/0.3 um) while clk is low
     - every decision starts from the same common-source level (the unit sources do not, see Decision rate)
   * - Tail
     - one 20/0.15 um NMOS
     - one 20/0.15 um NMOS
     - a two-device stack was tried, but the tail does not carry the hot leakage (see below)
   * - Base units
     - 8.91 um
     - 8.05 um, with the base pull-ups at about a third of their switches
     - restores the mean step that the precharged common source and the longer pull-ups lowered
   * - Driver and reset PMOS
     - 0.15 um long
     - 0.3 um long, the line and reset PMOS twice as wide, the pin inverters as before; the base pull-ups stay at 0.15 um
     - at 0.15 um the kit PMOS leaks about 24 nA per um at ff and 70 C, which set the hot store current (see Store current)
   * - Trim unit
     - 0.84 um
     - 0.95 um, with its line drivers in proportion
     - moves the code-8 trip at word 32 down towards 100 mV and keeps 40 mV of span at slow

The base lines stay always on. In each NAND the clk PMOS is 0.84/0.3 um, since the line has the whole precharge to rise. Each series NMOS is a third of the width of the switches on its line, because an off line must fall before the tail pulls the common source down. With half that width the steps at typical alternated between 7.2 and 10.4 mV (run ``E_trip_tt``), and with the full width they were even again (8.5 to 8.7 mV over codes 4 to 7, run ``runs/E1_tt_4567``). Run folders named here are under build/dev/stage/runs/, the development decks under build/dev/stage/, and every figure comes from the schematic with nominal devices unless a row says otherwise.

Hand estimate of the trip scale
-------------------------------

The trip follows S ln(W_sense/W_reference), where S is Id/gm of the input units during integration. A DC sweep of one base unit (kit model, Vds = 1 V, runs ``dc_*.sp``) gives S as a function of the gate-source voltage that is close to linear between 1.0 and 1.4 V:

.. math::

   S \approx 0.58\,(V_\mathrm{STORE} - V_\mathrm{cs} - V_0)

with V_0 = 0.49 V at tt and 27 C. V_0 falls by about 0.56 mV/K and moves by about +20 mV at ss and -20 mV at ff. Mobility cancels in S, so temperature enters only through V_0. In a probe at the code-8 trip at tt, the drains fall while cs passes 0.60 to 0.65 V, which puts S near 400 mV. A fit of the trips at codes 0, 8 and 15 to the width ratios gives 404 mV at tt.

The common source during integration is set by the tail against the pair, and both follow V_STORE. The estimate below takes V_cs in proportion to V_STORE (0.345 V_STORE), which is the milder of the two bounding cases. A V_cs held fixed at 0.62 V gives -31% at slow and +33% at fast instead.

.. list-table:: Estimated S (mV)
   :header-rows: 1

   * - Point
     - V_STORE - V_cs (V)
     - V_0 (V)
     - S
     - Against tt, 27 C, 1.8 V
   * - tt, 27 C, 1.8 V
     - 1.18
     - 0.49
     - 400
     -
   * - tt, 0 C, 1.8 V
     - 1.18
     - 0.505
     - 391
     - -2%
   * - tt, 70 C, 1.8 V
     - 1.18
     - 0.466
     - 414
     - +4%
   * - tt, 27 C, 1.62 V
     - 1.06
     - 0.49
     - 331
     - -17%
   * - tt, 27 C, 1.98 V
     - 1.30
     - 0.49
     - 468
     - +17%
   * - slow (ss, 0 C, 1.62 V)
     - 1.06
     - 0.525
     - 311
     - -22%
   * - fast (ff, 70 C, 1.98 V)
     - 1.30
     - 0.446
     - 494
     - +23%

Supply is the dominant term. No term of this stage holds S flat. S would stop following V_STORE only if V_STORE - V_cs were set by something other than V_STORE, which is a reference of some kind (a fixed current, or a bias with a designed temperature coefficient), and the specification rules out a reference generator. The temperature term is small only because mobility cancels in S, and it does not offset the supply term. S stays well above the 90 mV needed at slow, so the trim span and trim step can be met, but g cannot come near the +-4% of the single-trim budget with this stage.

The stage measures close to the estimate. The mean step moves by -18% at slow and +23% at fast against typical (runs ``a1_trip_*``), against -17% and +21% for the landed schematic, so the precharged common source makes the drift slightly worse. The common source now starts each decision at V_STORE, and the integration happens while the tail pulls it down.

Attempt 1: precharged common source
-----------------------------------

Attempt 1 is the stage in spice/haztrip_comparator.spice before its PMOS were lengthened (8.39 um base units, 0.15 um PMOS). Its figures come from ``signoff sim build/dev/stage/stage.toml BENCH -D variant=a1 --corner C``, a configuration kept outside signoff/ that includes the locked limits and simulates the netlist copied into build/dev/stage/a1/. You can run any row again that way, with the same benches as signoff/haztrip.toml. The decision time at slow is met with a wide margin, and the decision bench found its trip 70 us after an above decision 2.2 mV above its quick trip (92.24 and 94.41 mV), inside its own 5 mV check.

.. list-table:: Locked rows of attempt 1 (schematic, nominal devices)
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
     - Limit
     - Run
   * - Step, min and max (mV)
     - 8.15, 9.34
     - 6.76, 7.64
     - 8.78, 13.43
     - 5 to 15
     - a1_trip_*
   * - Mean step (mV)
     - 8.69
     - 7.13
     - 10.68
     -
     - a1_trip_*
   * - Bow (mV)
     - 2.07
     - 0.55
     - 3.01
     - 3 (budget)
     - a1_trip_*
   * - Code-8 trip at word 32 (mV)
     - 99.73
     - 92.19
     - 112.45
     -
     - a1_trip_*
   * - Trim span down and up (mV)
     -
     - 46.1, 53.9
     - 76.4, 92.6
     - 40
     - a1_trimrange_*
   * - Trim step, largest (mV)
     -
     - 2.70
     - 4.35
     - 5
     - a1_trimrange_*
   * - Decision at 5 mV (ns)
     -
     - 3.18
     -
     - 1000
     - a1_decision_slow
   * - Store current at 1 kHz (nA)
     - 22.34
     -
     -
     - 60
     - a1_current_tt

Single trim
~~~~~~~~~~~

A part is trimmed once at code 8 against 100 mV at 27 C and 1.8 V of its process, and the 16 trips are then found with that word held at the four extremes of supply and temperature. The word comes from the trim bench run with ``--samples 0 --at vdd=1.8 --at temp=27`` at tt, slow and fast (runs ``a1st_trim_*``). The trips at the extremes come from a development bench that runs the trip curve at a fixed word, with ``--at vdd=V --at temp=T`` on the same process corner (runs ``a1st_word_*``). The slow and fast corners keep their high and low passives.

.. list-table:: Single-trim error of attempt 1 (schematic, nominal devices)
   :header-rows: 1

   * - Process
     - Point
     - Word
     - Largest error (mV)
     - Mean step (mV)
     - g
     - Code 0, 8 and 15 trips (mV)
   * - tt
     - 27 C, 1.8 V
     - 32
     - 11.64
     - 8.692
     - 1
     - 31.64, 99.87, 162.02
   * - tt
     - 0 C, 1.62 V
     - 32
     - 24.09
     - 7.639
     - 0.879
     - 31.33, 93.26, 145.91
   * - tt
     - 70 C, 1.62 V
     - 32
     - 9.38
     - 8.768
     - 1.009
     - 29.10, 99.12, 160.62
   * - tt
     - 0 C, 1.98 V
     - 32
     - 14.40
     - 8.938
     - 1.028
     - 34.40, 103.58, 168.48
   * - tt
     - 70 C, 1.98 V
     - 32
     - 18.64
     - 10.477
     - 1.205
     - 31.48, 112.88, 188.64
   * - ss
     - 27 C, 1.8 V
     - 33
     - 14.89
     - 8.248
     - 1
     - 34.89, 100.13, 158.60
   * - ss
     - 0 C, 1.62 V
     - 33
     - 28.90
     - 7.114
     - 0.863
     - 34.39, 90.57, 141.10
   * - ss
     - 70 C, 1.62 V
     - 33
     - 17.30
     - 8.107
     - 0.983
     - 31.10, 95.04, 152.70
   * - ss
     - 0 C, 1.98 V
     - 33
     - 18.06
     - 8.407
     - 1.019
     - 38.06, 104.00, 164.16
   * - ss
     - 70 C, 1.98 V
     - 33
     - 14.06
     - 9.728
     - 1.180
     - 34.06, 109.55, 179.98
   * - ff
     - 27 C, 1.8 V
     - 33
     - 6.00
     - 9.253
     - 1
     - 26.00, 99.08, 164.80
   * - ff
     - 0 C, 1.62 V
     - 33
     - 22.16
     - 8.018
     - 0.867
     - 27.57, 90.33, 147.84
   * - ff
     - 70 C, 1.62 V
     - 33
     - 10.08
     - 9.137
     - 0.987
     - 22.87, 95.05, 159.92
   * - ff
     - 0 C, 1.98 V
     - 33
     - 9.91
     - 9.554
     - 1.033
     - 29.91, 103.18, 173.22
   * - ff
     - 70 C, 1.98 V
     - 33
     - 14.52
     - 10.649
     - 1.151
     - 24.78, 107.95, 184.52

Here g is the code-0 to code-15 span at the point divided by the span at 27 C and 1.8 V of the same process. The largest error is 28.90 mV, at ss, 0 C and 1.62 V, and five of the twelve extremes exceed 20 mV or come within 2 mV of it. The schematic step is meant to be about a tenth below 10 mV, since the drawn comparator raises it, so the schematic errors carry up to 7.5 x 1.3 mV, about 10 mV, of step deficit at codes 0 and 15 that the drawn comparator should not have. The g factors do not depend on that, and they span 0.86 to 1.21, against the +-4% of the single-trim budget. At 27 C and 1.8 V the mean step is -5.1% at ss and +6.5% at ff against tt. The crossed extremes (1.62 V with 70 C, 1.98 V with 0 C) keep g within 2% to 3%, because temperature and supply then pull the overdrive in opposite directions.


Decision rate
~~~~~~~~~~~~~

The decisionrate bench finds each trip 1 us and 1 ms after an above decision, at trim word 32 (runs ``a1_rate_tt``, ``a1_rate_slow`` and ``a1_rate_fast``, schematic). The budget is 1 mV.

.. list-table:: Trip 1 ms against 1 us after an above decision (mV, schematic)
   :header-rows: 1

   * - Corner
     - Code
     - 1 us after
     - 1 ms after
     - Shift
   * - tt
     - 0
     - 31.875
     - 31.442
     - -0.434
   * - tt
     - 8
     - 99.766
     - 105.387
     - 5.621
   * - tt
     - 15
     - 162.028
     - 166.087
     - 4.059
   * - slow
     - 0
     - 35.752
     - 35.904
     - 0.152
   * - slow
     - 8
     - 92.210
     - 93.261
     - 1.051
   * - slow
     - 15
     - 142.651
     - 147.647
     - 4.996
   * - fast
     - 0
     - 27.193
     - 28.751
     - 1.557
   * - fast
     - 8
     - 111.956
     - 112.810
     - 0.855
   * - fast
     - 15
     - 187.965
     - 191.202
     - 3.237

The precharged common source does not fix the decision rate. Only code 0 at tt and slow and code 8 at fast meet 1 mV, and the shift at code 8 at tt grew from 1.72 mV on the landed comparator (extracted) to 5.62 mV. The cause is in the units themselves. Once cs reaches V_STORE, every source switch has its gate, source and drain at V_STORE and does not conduct, so the source of every unit, on or off, is cut off from cs for the rest of the precharge. An NMOS switch with its gate at V_STORE can pass at most V_STORE less its threshold, while the input device lifts its own source to its gate voltage less a threshold and then creeps upwards in weak inversion. In an operating point with clk low at tt (code 8, word 32), cs sits at 1.800 V while the unit sources sit between 1.467 and 1.545 V, depending on the side and the unit. The landed stage at least kept the sources of the on units tied to a common source that floated below them. No level of cs can define the unit sources through these switches: a switch conducts only below V_STORE less about 0.75 V, and the input device stays off only above its gate less about 0.55 V. A fix needs a device that precharges each unit source, or switches moved to the drains, which leaves the topology contract.

Store current
~~~~~~~~~~~~~

The current bench at fast (ff, 1.98 V, 70 C) gives 638.9 nA for the whole analog top (run ``a1_current_fast``), against 1,038 nA for the landed circuit (crossings record), and against the 200 nA aim. The tail does not carry it. One 20/0.15 um tail leaks 27 pA with 1.98 V across it at ff and 70 C, and the stack of two 40 um devices 15 pA (DC operating point, ``leak.sp``), so the single device was kept and the two-device stack dropped.

An operating point of the comparator at ff, 1.98 V and 70 C (``opleak.sh``, code 8, word 32) draws about 0.1 uA with clk low and 1.11 uA with clk high. With clk high, the leakage flows through the PMOS of the line drivers whose line is low, that is every off line. The bit-3 reference driver alone carries 0.38 uA, the trim-4 driver 0.25 uA and the trim-3 driver 0.09 uA. The pfet_01v8 at L = 0.15 um leaks about 24 nA per um of width there (379 nA for 16 um), while the same device at L = 0.3 um leaks 4 pA (``pleak.sp``). With every PMOS of the comparator lengthened to 0.3 um except the always-on base pull-ups, the comparator draws 2 nA with clk low and 0.6 nA with clk high in the same operating point (``a1_l03.spice``). That change is now in the netlist, with the line and reset PMOS twice as wide to keep their drive. The current bench at fast then gives 37.0 nA with 8.39 um base units (run build/dev/gate/a1b_current_fast, schematic) and 39.8 nA with the final sizes and the comparator extracted (run build/dev/ax/current_fast), under the 200 nA aim.

Probe cost
~~~~~~~~~~

One probe of the trip fixture at tt (code 8, word 32, near its trip, 1.2 us with the step guide) takes 541 time points and 1.37 s for attempt 1, against 531 time points and 1.38 s for the landed schematic (runs ``tim_a1`` and ``tim_landed``). The clock edge is slower, because the clk pin now carries the clk devices of 14 NANDs as well as the tail. The bench's buf_2 raises clk to 1.4 V in about 0.3 ns on the landed comparator, in about 2 ns with the first-cut NANDs and the two-device tail, and in about 1 ns with the minimum clk PMOS and the single tail of attempt 1 (probes at tt, schematic). The mean probe of the trip bench took 1.43 to 1.55 s over the three corners (transient_s).

Attempts 2 and 3
----------------

Both attempts change the tail alone, with the widths of attempt 1, and each was screened by the trips of codes 0 and 15 at word 32 at tt for 27 C and 1.8 V, 0 C and 1.62 V, and 70 C and 1.98 V (development bench of a few trips, schematic, nominal devices). The span from code 0 to code 15 at the cold and hot extremes is compared with the span at 27 C and 1.8 V.

.. list-table:: Screens of the tail (tt, schematic, nominal devices)
   :header-rows: 1

   * - Attempt
     - Tail
     - Span at 27 C, 1.8 V (mV)
     - g at 0 C, 1.62 V
     - g at 70 C, 1.98 V
     - Runs
   * - 1
     - 20/0.15 um
     - 130.38
     - 0.879
     - 1.205
     - a1st_trim_tt, a1st_word_tt_*
   * - 2
     - 8/0.15 um
     - 99.46
     - 0.877
     - 1.157
     - a2_tt, a2_ttlo, a2_tthi
   * - 3
     - 60/0.15 um
     - 164.35
     - 0.833
     - 1.204
     - a3_tt, a3_ttlo, a3_tthi

Attempt 2 starves the tail, so that the pair runs closer to a tail-limited current and the common source follows V_STORE more closely. In velocity saturation the tail current then grows about linearly with V_STORE, and S with its square root. It lowers S by about a quarter (404 to about 310 mV at tt), which the bases would have to give back, and it cuts the hot extreme from +20.5% to +15.7% while the cold one stays at -12%. Attempt 3 raises the overdrive with a tail three times as strong, so that V_STORE and threshold shifts are a smaller fraction of it. It makes both extremes worse (-16.7% and +20.4%), because the stronger tail pulls the common source lower and S then follows V_STORE more fully. Neither attempt was resized or run against the locked rows, and neither had its single-trim error measured at the twelve extremes. Neither screen comes near +-6%, and neither has its locked rows shown.

Attempt 4: units switched by their gates
----------------------------------------

Each code and trim unit was reduced to its input device, with its source on cs and its gate on a line driven to V_EH (sense units, through a PMOS whose source is the V_EH pin) or to V_STORE (partners and trim units), or to ground when off. cs is held at V_STORE through precharge, so no node of the input stage keeps a level from the last decision. The development configuration build/dev/gate/gate.toml simulates the variants in build/dev/gate/ (schematic, nominal devices).

.. list-table:: Units switched by their gates (schematic, nominal devices)
   :header-rows: 1

   * - Variant
     - Figure
     - Result
     - Run
   * - first cut, landed sizes
     - 1 ms against 1 us trip, codes 0, 8, 15, tt
     - -0.90, -0.98, -0.79 mV
     - g1_rate_tt
   * - resized (22 base units of 3.6 um, partners of one unit)
     - 1 ms against 1 us trip, codes 0, 8, 15, tt
     - 0.23, 0.23, 0.11 mV
     - g8_rate_tt
   * - resized
     - trip steps at tt, slow, fast (mV)
     - 8.59 to 9.04, 5.49 to 8.76, 7.83 to 12.56 (bow 9.7 mV at fast)
     - g8_trip_*
   * - resized
     - single-trim error at slow and fast
     - 39.9 and 23.8 mV
     - g8_once_slow, g8_once_fast
   * - resized, pull-ups twice as wide
     - code 8 at word 32 at ff, 27 C, 1.8 V
     - 114.4 mV with a bow of 17.7 mV, against 65.1 mV with the narrower pull-ups
     - g9_trip_ff27, g8_trip_ff27

The decision-rate budget is met at tt. The trip then depends on how fast the line drivers restore the gate lines that the falling cs kicks through the units' gate capacitance: halving the drive of the pull-ups moved the code-0 trip at tt from 32 to 66 mV (g7_trip_tt against g6_trip_tt). That dependence follows the PMOS through process, supply and temperature, so the single-trim error grew. The comparator was drawn in this form (4,845 um2, DRC and LVS clean), but the stage was not kept, because its behaviour at ff was not understood and the single trim was worse.

The stage that was kept
-----------------------

Attempt 1 is kept with every PMOS of the block but the always-on base pull-ups lengthened to 0.3 um, the line and reset PMOS twice as wide, and 8.05 um base units. It leaves every locked row met on the development runs below (comparator extracted, nominal devices), draws 39.8 nA from V_STORE at fast against 1,038 nA for the landed circuit, and is drawn in 9,383 um2 against 11,465 um2. It does not fix the single trim or the decision rate.

.. list-table:: Kept stage, comparator extracted, nominal devices (runs under build/dev/ax/ and build/records/)
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
     - Run
   * - Step, min and max (mV)
     - 9.34, 11.07
     - 7.37, 8.83
     - 10.16, 12.64
     - trip_*
   * - Mean step (mV)
     - 9.80
     - 8.19
     - 11.47
     - trip_*
   * - Code 8 at word 32 (mV)
     - 103.1
     - 90.9
     - 114.3
     - trip_*
   * - Trimmed error (mV)
     -
     - 15.25
     -
     - trim_slow
   * - Whole circuit, code error
     - 0
     -
     -
     - system_tt
   * - Store current, 1 kHz (nA)
     -
     -
     - 39.8
     - current_fast
   * - Trip 1 ms after against 1 us after, largest (mV)
     - 3.04
     - 4.92
     - 7.77
     - records/decision-rate

The single-trim error of this stage, from the trim-once record (``make trim-once`` job lines through records/sim.sh into build/records/trim-once, nominal devices, comparator extracted):

.. list-table:: Single-trim error of the kept stage (mV, and the mean step against its value at 27 C and 1.8 V)
   :header-rows: 1

   * - Process
     - 1.62 V, 0 C
     - 1.62 V, 70 C
     - 1.98 V, 0 C
     - 1.98 V, 70 C
     - Word
     - Step at 27 C, 1.8 V (mV)
   * - tt
     - 24.48 (-15.4%)
     - 4.96 (-1.9%)
     - 3.25 (+0.4%)
     - 20.22 (+14.2%)
     - 33
     - 9.766
   * - ss
     - 23.83 (-13.5%)
     - 10.37 (-3.8%)
     - 5.01 (+3.4%)
     - 18.81 (+15.3%)
     - 33
     - 9.434
   * - ff
     - 19.05 (-12.0%)
     - 2.48 (-0.5%)
     - 5.98 (+3.9%)
     - 25.90 (+15.4%)
     - 32
     - 9.891

The process part is small (the step at 27 C and 1.8 V lies within -3.4% and +1.3% of typical), so the error is set by g, which spans -15% to +15% where supply and temperature pull the same way and stays within 4% where they pull apart. At the row's own corners the error is 23.83 mV at slow (ss, 1.62 V, 0 C) and 25.90 mV at fast (ff, 1.98 V, 70 C).

What stays unmet
----------------

- The single-trim error, 23.8 mV at slow and 25.9 mV at fast with nominal devices (trim-once record), against 20 mV. With the trim absorbing process, g alone sets it, and no term of this stage holds S flat without a reference generator. Four attempts are recorded above: the precharged common source (attempt 1), a weaker and a stronger tail (attempts 2 and 3) and units switched by their gates (attempt 4). trip_error_once stays in signoff/pending.
- The trip 1 ms after a decision, up to 7.77 mV above the 1 us trip (code 15 at fast), against 1 mV, because the unit sources are not defined through precharge (doc/decision_rate.rst). decision_history stays in signoff/pending.
- The step drift, -16.4% at slow and +17.0% at fast against the +-15% budget (step_drift in signoff/pending).
- The area, 9,383 um2 against the 4,000 um2 budget (comparator_area in signoff/pending).
