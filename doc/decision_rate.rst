Decision rate
=============

The comparator's tail switch is off while the clock is low. In the revised comparator a PMOS holds the common source at V_STORE through the precharge and every unit switch is on, but each unit source still floats a threshold below its gate, because an NMOS switch with its gate at V_STORE does not conduct once both its ends are near V_STORE. The unit sources charge up through the input units, ever more slowly, and the level they have reached at the next rising edge takes part in the decision, so the trip depends on the time since the last decision. In use the monitor decides at about 1 kHz, while every trip bench probes 1 us after a decision at the same headroom. This record measures the trip 1 ms after an above decision and the trip 1 us after an above decision, at codes 0, 8 and 15 and trim word 32, at the tt, slow and fast corners. The budget is that the two lie within 1 mV of each other (Haztrip architecture, Budgets).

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

A run named decision-rate.decisionrate is the run of the decisionrate bench at the corner named, made with the job lines of ``make decision-rate`` through records/sim.sh into build/records/decision-rate, on the working tree of commit 5e8b601 with the layout already drawn. The comparator was simulated as extracted from its layout, and the latch and kit cells as schematics. All three runs ended and none failed. They shared the machine with other development simulations.

Every trip is found to 0.05 mV and printed to 1 uV, so a shift is good to about 0.1 mV.

.. list-table:: Trips after an above decision (decision-rate.decisionrate, revised comparator extracted, trim word 32, mV of V_STORE - V_EH)
   :header-rows: 1

   * - Corner
     - Code
     - 1 us after
     - 1 ms after
     - Shift
     - Landed comparator
   * - tt
     - 0
     - 24.280
     - 25.409
     - 1.129
     - 0.582
   * - tt
     - 8
     - 102.995
     - 104.319
     - 1.324
     - 1.715
   * - tt
     - 15
     - 171.064
     - 174.107
     - 3.043
     - 6.754
   * - slow
     - 0
     - 25.253
     - 26.147
     - 0.895
     - 0.543
   * - slow
     - 8
     - 90.759
     - 95.013
     - 4.254
     - 1.168
   * - slow
     - 15
     - 147.995
     - 152.913
     - 4.918
     - 1.949
   * - fast
     - 0
     - 24.354
     - 26.303
     - 1.949
     - 0.535
   * - fast
     - 8
     - 114.391
     - 120.598
     - 6.207
     - 2.955
   * - fast
     - 15
     - 196.183
     - 203.953
     - 7.769
     - 6.351

The last column is the shift of the landed comparator (common source floating, inverter line drivers), from the same record made on the working tree of commit 19183f1, also extracted.

Verdict
-------

The revised comparator misses the 1 mV budget at eight of the nine codes. Only code 0 at slow meets it (0.90 mV). The largest shift is 7.77 mV, at code 15 at fast, against 6.75 mV at code 15 at tt for the landed comparator. Holding the common source at V_STORE lowered the shift at code 15 at tt and raised it at slow and fast, because the unit sources, not the common source, carry the charge that depends on the gap. Every trip bench probes 1 us after a decision, so a monitor deciding at 1 kHz after an above decision trips up to about 6 mV above their figures at code 8 and up to about 8 mV above them at code 15.

Two other topologies were simulated on copies of the schematic. With every switch moved from the source to the drain of its unit, the trip 70 us after a decision lay 0.56, 1.03 and 0.56 mV above the quick trip at codes 0, 8 and 15 at fast (design notes, trip that rises with the time since the last decision). With the units switched by their gates, so that every source sits on the precharged common source, the 1 ms trip lay within 0.23 mV of the 1 us trip at codes 0, 8 and 15 at tt (run build/dev/gate/g8_rate_tt, schematic), but the trip scale then followed the line drivers' strength and the part missed the single trim by more (doc/input_stage.rst). Neither was kept.
