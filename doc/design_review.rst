Design review
=============

The plan was reviewed before any circuit was designed, by working concrete cases through it and recomputing its budgets (findings 1 to 9). The first circuit was reviewed after it ran, from its netlists, its bench logs and short runs of its benches on copies of it (findings 10 to 17). Each finding below gives the failing case, its severity, what was done and the bench or test that now covers it. No limit of the specification was eased. Figures named haztrip.sim.BENCH come from ``signoff sim signoff/haztrip.toml BENCH`` on the schematics of this release, at the corner named. They were made before the seeded windows of the trip and trim-range searches were narrowed to their present widths, which moves a trip by 0.2 mV or less (run haztrip in the README has the figures of the committed benches).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 34 24

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - Step drift with the input overdrive. With standard input devices and a switched tail the step moves by about -27% at slow (ss, 1.62 V, 0 C) and +25% at fast (ff, 1.98 V, 70 C), so after a trim at code 8 code 0 keeps about 20 mV of error and the first step at fast exceeds 15 mV.
     - high
     - Native input units (nfet_03v3_nvt) were tried first and dropped, because their channel charge at the clock edge decided the comparison (see the design notes). The units are low-threshold (nfet_01v8_lvt, L = 2 um), each with its own source switch, and the tail is wide enough to pull the common source to about 0.5 V. The mean step over the 16 codes is 9.8 mV at typical, 8.2 mV at slow and 11.7 mV at fast (haztrip.sim.trip), so trip_step_min and trip_step_max are met at every corner, but the drift is outside the +-15% budget and stays open as finding 15.
     - trip bench prints every trip and both step extremes at every corner; trim and system benches
   * - 2
     - Bow of a binary code. Sized for 20 and 170 mV, code 8 lands 6 to 10 mV high, so a trim at code 8 drags code 0 to 11 to 14 mV and a 15 mV scenario returns code 1.
     - high
     - Every code unit has a reference-side partner that conducts while its bit is low. The partners are three units wide (finding 13).
     - trip bench (bow visible in the printed trips), system bench
   * - 3
     - No harvest looks like a small headroom. At V_EH = 0.3 V the search ended with result 0 and over 0, the same answer as 15 mV of headroom.
     - high
     - haztrip_search registers harvest, the eh_ok sampled at the start of a search, and holds it with the result until the next start. result and over mean something only while harvest is high.
     - system bench scenario at V_EH = 0.3 V
   * - 4
     - The decision bench had no edge to time. With the input 5 mV beyond the trip for two cycles the discarded first decision already set the latch, so the timed edge never came and a failed measure kept its old value.
     - high
     - Each timed decision follows one 50 mV on the other side, the clock stops for 70 us while the pin settles, the latch is checked to have moved across the timed edge, and every measure is checked. The slower direction is reported.
     - decision bench, and the measure tests of the bench library
   * - 5
     - Trim span short at the slow corner. A 5-bit trim of 3.5 mV steps reaches only 38 to 40 mV above mid-scale at slow.
     - medium
     - A 6-bit trim with word 32 as nominal and a step near 2 mV.
     - trimrange bench at every corner
   * - 6
     - One-sided trim residual. A successive approximation against exactly 100 mV stops on one side and leaves up to a whole step.
     - medium
     - The trim search brackets the target between two adjacent words, measures the trip at both and keeps the nearer.
     - trim bench; trim-lower-word, trim-upper-word and trim-rising tests
   * - 7
     - Level shifter undriven near V_EH = 0 V. Both flag and flag_b are low, so the shifter output floats and drifts by leakage at ff and 70 C.
     - medium
     - The shifter output has a defined low state in the V_STORE domain that does not rely on flag_b, set by ls_en and a weak pull-down.
     - schmitt bench, which starts at 0 V and strobes ls_en as the logic does
   * - 8
     - Unequal gate delay of switched units. A minimum gate switch on code unit 8 lags the tail edge, so code 8 loses about 14 mV and the 7 to 8 step shrinks to about 1 mV.
     - medium
     - The code and trim switches sit in the sources of the units with static gates, so no unit gate moves with the clock. Every switch is scaled with its unit, the base units have an identical switch that is always on, and every switch line is driven inside the comparator (finding 11). The 7 to 8 step is 9.7 mV at typical, 8.1 mV at slow and 11.7 mV at fast (haztrip.sim.trip).
     - trip bench (the 7 to 8 step at every corner)
   * - 9
     - CI time of the trip searches. About 9,100 CPU seconds of trip searches at 1 s a transient.
     - medium
     - Each search window is seeded from the neighbouring trip, the untrimmed trips have a bench of their own at typical only, one transient is timed by the trip bench (transient_s, 2.6 s at typical in haztrip.sim.trip) and the searches are sized from it.
     - wall time of the CI run, recorded in the README
   * - 10
     - Hysteresis from the output latch. The NAND set-reset latch loaded outp and outn differently in its two states, so the trip after an above decision was 7.7 mV lower than after a below decision at code 0 (review run). The two decisions of each trip probe then landed anywhere in a 7 mV band, and the steps of run haztrip were uneven.
     - high
     - Identical minimum inverters on outp and outn ahead of a NOR set-reset latch, so both outputs carry the same load in either state. Re-measured as the difference between the trip after a below decision and after an above decision, 70 us apart with the clock stopped: -0.024 mV at code 0, -0.025 mV at code 8 and -0.025 mV at code 15 at typical (runs of the bench fixture outside the benches, schematic). The make target that repeats this over codes and corners is not built yet.
     - trip bench (steps of 9.5 to 10.2 mV at typical, haztrip.sim.trip)
   * - 11
     - Unequal sag of the switch lines. The sense code and trim switches hung on the pins and the partners on inverters of one size, so lines with more switches sagged more at the clock edge and bit 3 lost weight. The trips followed the cells that drive the pins (review run with inv_1 in place of buf_2).
     - high
     - Every switch line is driven from V_STORE inside the comparator. The code and trim pins enter through minimum inverters, and each line driver is a third as wide as the switches on its line, so every line sags by the same fraction. The base lines are held on by PMOS sized the same way. The run with inv_1 on every pin is not built yet, so the claim that the trips no longer follow the pin drivers is not measured.
     - trip bench (the 7 to 8 step at every corner)
   * - 12
     - The decision bench timed the wrong code. Its timed deck left every pin low, so at slow the level meant to be 5 mV below the code-8 trip was above the code-0 trip and the bench stopped with "latch did not fall".
     - high
     - The timed deck sets code 8 and trim word 32, checks that the far-side decision has left the latch on the opposite rail both once it has latched and just before the timed edge, and guides the time step through every rising edge and through 200 ns of each precharge, where a long step had flipped the output latch (design notes). decision_time is 2.49 ns at slow (haztrip.sim.decision).
     - decision bench
   * - 13
     - Bow. With equal partners the weight of bit 0 fell from 15.1 mV at code 0 to 10.1 mV at code 14 at typical (run haztrip of the first circuit).
     - medium
     - Partners three units wide, the ratio chosen from the trip curves of variants with ratios of 2, 3 and 3.5 (design notes). The trips lie within 1.1 mV of the line through codes 0 and 15 at typical, 0.6 mV at slow and 1.1 mV at fast, computed from the 16 trips that haztrip.sim.trip prints. The trip bench does not print bow_mv yet.
     - trip bench
   * - 14
     - Step and mid-scale off centre, and a wide offset spread. The code-8 trip at word 32 was 75 mV at typical, so the trim words found with mismatch were 0 to 17 of 63, and across the untrimmed samples at typical the code-8 trip spread with a sigma near 9 mV.
     - medium
     - The sense and reference bases (195 um and 116 um) set the mean step to 9.8 mV and the code-8 trip at word 32 to 108.1 mV at typical, 99.8 mV at slow and 115.9 mV at fast (haztrip.sim.trip), so the trim words sit near the middle of the range at every corner. The latch pair is 2/0.3 um, four times the gate area of the first. The trim words found over the 8 samples are 33 to 43 at typical, 28 to 41 at slow and 35 to 44 at fast (haztrip.sim.trim). The untrimmed error over the same samples at typical is 2.4 to 26.5 mV (haztrip.sim.untrimmed), within the 30 mV of the stretch row. The sources of the remaining spread have not been separated yet.
     - trim and untrimmed benches
   * - 15
     - Gain drift beyond the budget. With findings 10, 11 and 13 fixed the mean step moved by -17% at slow and +19% at fast (review runs), so code 0 kept about 14 mV of error after the trim before mismatch.
     - medium
     - Not fixed yet. The mean step is 9.8 mV at typical, 8.2 mV at slow (-17%) and 11.7 mV at fast (+19%) (haztrip.sim.trip). An input stage whose overdrive does not follow V_STORE and the thresholds has not been tried. trip_error_trimmed is met, with 6.0 mV at typical, 16.6 mV at slow and 14.8 mV at fast over the 8 samples (haztrip.sim.trim), but without the margin of a 15 mV aim at slow.
     - trip and trim benches at every corner
   * - 16
     - Trim step at the bit-5 carry. 6.9 mV at typical and 9.1 mV at fast against a nominal 2 mV (run haztrip, trimrange).
     - medium
     - The trim lines are driven inside the comparator like the code lines (finding 11) and the trip probes no longer carry the latch hysteresis (finding 10). The largest trim step is 2.5 mV at typical, 2.8 mV at slow and 3.4 mV at fast (haztrip.sim.trimrange). The trim unit was widened from 0.62 um to 0.84 um so that the span reaches 40 mV either side at slow.
     - trimrange bench at every corner
   * - 17
     - A comment that was not true. The level shifter's clear input was commented as matching the set input, but it is 1/0.15 um against 2/0.5 um.
     - low
     - The comment now gives the reason for its size.
     - read in the netlist
