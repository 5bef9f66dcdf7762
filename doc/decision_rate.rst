Decision rate
=============

The comparator's tail switch is off while the clock is low, so the common source and the sources of the off units float through the precharge. They charge up through the input units, ever more slowly, and the level they have reached at the next rising edge takes part in the decision. The trip therefore depends on the time since the last decision. In use the monitor decides at about 1 kHz, while every trip bench probes 1 us after a decision at the same headroom. This record measures the trip 1 ms after an above decision and the trip 1 us after an above decision, at codes 0, 8 and 15 and trim word 32, at the tt, slow and fast corners. The budget is that the two lie within 1 mV of each other (Haztrip architecture, Budgets).

How the trips are found
-----------------------

Every probe is a fresh transient from the operating point of the bench fixture: the comparator and output latch, V_EH through 10 kohm with 1 nF at the pin, V_STORE through 10 ohm with 100 nF, and the clock, code and trim pins through kit cells. Three 0.5 us clock pulses rise at 0.5 us, at 1.5 us and at 1.5 us plus the gap (1 us or 1 ms). The first two decisions are taken 50 mV above the probed headroom, so both are above, and the first one after the operating point is discarded. V_EH is then moved to the probed level between 1.55 and 1.96 us, while the clock is still high and the latch has decided. A plain step would leave the pin about 45 mV short at the third edge of the 1 us gap, because the pin's time constant is 10 us. The source therefore overshoots for 0.4 us by the amount that lands the RC on the new level, and the same move is used for both gaps, so the two trips differ only in the gap. The latch must still read above 0.1 us before the third edge, the headroom is read at the pins at that edge, and the decision is read 0.45 us after it. The time step is guided through every clock edge and for 200 ns after every falling edge, and is bounded at 0.5 us in between, as in the hysteresis record.

.. list-table:: Figures of the decisionrate bench (each in mV)
   :header-rows: 1

   * - Figure
     - Gap
     - Search
   * - trip_1us_codeN_mv
     - 1 us
     - window 1.5 mV either side of the quick trip (two decisions 1 us apart at one headroom, found to 0.2 mV), bisected to 0.05 mV
   * - trip_1ms_codeN_mv
     - 1 ms
     - window from 1 mV below to 9 mV above the 1 us trip, bisected to 0.05 mV
   * - rate_shift_codeN_mv
     -
     - the 1 ms trip less the 1 us trip
   * - rate_shift_max_mv
     -
     - the shift of largest magnitude

A window whose end is never confirmed is moved past that end and doubled, at most three times. Each search has a budget of probes (40 for a quick trip, 24 for a trip after a decision), and the bench fails when a budget runs out, a measure fails, the latch is undecided, or the decision before the probe did not leave the latch above.

Running the record
------------------

Run ``make decision-rate``. It draws and extracts the comparator, then runs ``signoff sim records/haztrip_records.toml decisionrate --corner C`` at tt, slow and fast, three simulations at a time, each in its own folder under build/records/decision-rate/. The comparator is simulated as extracted from its layout, and the latch and kit cells as schematics. ``tclsh records/report.tcl decisionrate FOLDER`` then prints one line for each corner and code and counts the codes whose shift exceeds 1 mV. The target fails when a run fails, or when a figure is missing, garbled or does not agree with the others. A code over the budget is marked but does not fail the target.

To try other codes, you can run the bench alone with DECISIONRATE_CODES set to rising codes (for example ``DECISIONRATE_CODES=4,12``). The report reads codes 0, 8 and 15 only.

Results
-------

A run named decision-rate.decisionrate is the run of the decisionrate bench at the corner named, made with the commands of ``make decision-rate`` (into build/dev/rate/records rather than build/records, and without drawing the layout again) from the working tree of commit 19183f1 with this record's bench, configuration entry and report command not yet committed. The comparator was simulated as extracted from its layout, and the latch and kit cells as schematics. All three runs ended and none failed. They ran side by side on the 8-core machine in 8 min 20 s of wall time (7 min 45 s to 8 min 19 s each). The tt and slow runs had been made once before, one at a time from commit ce4da55 with the same circuits, layout and bench, and gave the same figures to the last digit.

Every trip is found to 0.05 mV and printed to 1 uV, so a shift is good to about 0.1 mV. A scratch copy of the bench with the time step bounded at 0.1 us, run at code 15 at tt from the same tree (comparator extracted), found 185.304 mV 1 us and 192.058 mV 1 ms after an above decision, a shift of 6.754 mV, so the 0.5 us bound does not move that code's figures.

.. list-table:: Trips after an above decision (decision-rate.decisionrate, comparator extracted, trim word 32, mV of V_STORE - V_EH, each trip to 0.05 mV)
   :header-rows: 1

   * - Corner
     - Code
     - 1 us after
     - 1 ms after
     - Shift
     - Within 1 mV
   * - tt
     - 0
     - 34.782
     - 35.364
     - 0.582
     - yes
   * - tt
     - 8
     - 115.386
     - 117.101
     - 1.715
     - no
   * - tt
     - 15
     - 185.302
     - 192.056
     - 6.754
     - no
   * - slow
     - 0
     - 34.145
     - 34.688
     - 0.543
     - yes
   * - slow
     - 8
     - 103.026
     - 104.194
     - 1.168
     - no
   * - slow
     - 15
     - 161.586
     - 163.535
     - 1.949
     - no
   * - fast
     - 0
     - 35.918
     - 36.453
     - 0.535
     - yes
   * - fast
     - 8
     - 131.224
     - 134.179
     - 2.955
     - no
   * - fast
     - 15
     - 217.129
     - 223.480
     - 6.351
     - no

The quick trips that seed the searches (34.78, 115.49 and 185.31 mV at tt, 34.12, 103.11 and 161.65 mV at slow, 35.86, 131.15 and 217.14 mV at fast) lie within 0.2 mV of the trip bench's figures in run haztrip of the CI run of commit 70c1b78 (comparator extracted). The trip 1 us after an above decision lies within 0.11 mV of the quick trip, which is found to 0.2 mV, at every corner and code, so the headroom of the decision before a probe matters little when the gap is 1 us.

Verdict
-------

The circuit misses the 1 mV budget. Only code 0 meets it (0.54 to 0.58 mV). At code 8 the trip 1 ms after a decision lies 1.17 to 2.96 mV above the trip 1 us after one, and at code 15 1.95 to 6.75 mV above, so six of the nine codes are over budget. The largest shift is 6.754 mV, at code 15 at tt. The trip always rises with the gap, and by more at the higher codes, where more reference-side partners are off and their floating sources hold more charge. Every trip bench probes 1 us after a decision, so a monitor deciding at 1 kHz after an above decision trips up to 3 mV above their figures at code 8 and up to 7 mV above them at code 15.
