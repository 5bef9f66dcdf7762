Design review
=============

The plan was reviewed before any circuit was designed, by working concrete cases through it and recomputing its budgets. Each finding below gives the failing case, its severity, what was done and the bench or test that now covers it. No limit of the specification was eased.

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
     - Native input units (nfet_03v3_nvt) were tried first and dropped, because their channel charge at the clock edge decided the comparison (see the design notes). The units are low-threshold (nfet_01v8_lvt, L = 2 um), each with its own source switch, and the tail is wide enough to pull the common source to about 0.5 V. The mean step over the 16 codes is 11.0 mV at typical, 9.8 mV at slow and 12.4 mV at fast (run haztrip, schematic), within the +-15% budget, but trip_step_max is still missed at typical and fast.
     - trip bench prints every trip and both step extremes at every corner; trim and system benches
   * - 2
     - Bow of a binary code. Sized for 20 and 170 mV, code 8 lands 6 to 10 mV high, so a trim at code 8 drags code 0 to 11 to 14 mV and a 15 mV scenario returns code 1.
     - high
     - Every code unit has an equal reference-side partner that conducts while its bit is low, so the conducting width is constant. The lowest system scenario is 10 mV.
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
     - The code and trim switches sit in the sources of the units with static gates, so no unit gate moves with the clock. Every switch is scaled with its unit and the base units have an identical switch that is always on.
     - trip bench (the 7 to 8 step at every corner)
   * - 9
     - CI time of the trip searches. About 9,100 CPU seconds of trip searches at 1 s a transient.
     - medium
     - Each search window is seeded from the neighbouring trip, the untrimmed trips have a bench of their own at typical only, one transient is timed by the trip bench (transient_s) and the searches are sized from it.
     - wall time of the CI run, recorded in the README
