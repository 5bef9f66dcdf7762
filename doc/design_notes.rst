Design notes
============

Each entry below is a failure met while the schematics were designed, with its cause and the fix that was kept. The figures come from ngspice runs of the schematics at the typical corner unless a corner is named. Runs that were made outside the benches (single-code trip searches and static sweeps with the clock held high) are described as such. A run named haztrip.sim.BENCH is ``signoff sim signoff/haztrip.toml BENCH`` at the corner named, made on the circuits of the landed comparator before the seeded search windows were narrowed to their present widths (a change of 0.2 mV or less in a trip).

Comparator
----------

Native input units decided on charge, not on current
   With native units (nfet_03v3_nvt, L = 0.5 to 0.9 um) and a wide tail, the two drains rose about 130 mV above V_STORE at the clock edge and then collapsed within 2 ns. The common source floats up to about 1.4 V during precharge, so every unit forms its channel at the clock edge and draws that charge from its drain. The side with the larger gate area is pushed up more, which is the opposite sign to the current comparison, and the decision became non-monotonic in the headroom (a sweep at code 0 read below, above, above, below, below, above between 0 and 400 mV). The fix was thin-oxide low-threshold units (nfet_01v8_lvt) at L = 2 um, and 1.4 pF of MOS capacitance on each drain, so the integrated current outweighs the injected charge.

Source switches limited the unit current
   With a narrow tail the common source sat near 1 V, so a source switch with its gate at V_STORE had only about 0.8 V of gate drive and carried the unit current by itself. The trip then followed the width ratio of the switches, which does not depend on the headroom, and code 0 did not trip below 300 mV. Switches at twice the unit width and a tail wide enough to pull the common source to about 0.5 V fixed it.

Trim units limited by their switches at the slow corner
   Minimum trim switches (0.42 um) left a trim span of only +17 mV and -12 mV at the slow corner, against about +-50 mV at typical, in static sweeps with the clock held high. The switch of every trim unit is now twice the unit width, and the span became nearly the same at all three corners in the same sweeps.

Junction areas written in metres
   The first netlists gave the junction areas with a `u` suffix, but the kit models run with a geometry scale of 1 um, so the areas became about 1e-12 of their intended value. Areas and perimeters are now plain numbers in um squared and um.

Weak drive of the partner switches
   The partner switches of a code bit were driven by minimum inverters, while the sense-side switches were driven through kit buffers. At the clock edge the common source pulls on the switch gates through their channels, and the weaker driver lets its gates sag for longer. Code bit 3, whose eight partners load one inverter, lost about 19% of its weight, and the trip fell from code 7 to code 8 (88.5 mV and 84.7 mV in a single-code trip search with a 30 um tail). The complement inverters were then sized like the output stage of the kit buffer or larger, which made the curve monotonic in the same search. The second revision drives every switch line from inside the block (see the sagging switch lines below).

Uneven bit weights of the first array
   In static sweeps with the clock held high the code steps of the first array were equal to within 0.5 mV, but its clocked trips had first steps of 11 to 17 mV and last steps near 10 mV, so after the trim at code 8 the 10 mV and 55 mV scenarios returned one code too many (function_typical missed by one code). Three arrays were tried, each with its trip curve found by single-code trip searches at typical:

   1. Native units with a wide tail. The drains took the channel charge of the units at the clock edge and the decision was not monotonic in the headroom.
   2. Low-threshold units with source switches, with tails of 17 to 34 um and complement drivers from minimum size to W = 4 um (NMOS) and 8 um (PMOS). Monotonic, with the uneven steps above.
   3. Gate-switched units with no device in series. The static curve was straight to within 1 mV, but with a tail strong enough for 10 mV steps the clocked decisions were no longer monotonic, and with a weak tail the step fell to 2 to 8 mV with a bending curve.

   The review of the first circuit traced the uneven steps to three causes, each with its own entry below: hysteresis from the output latch, unequal sag of the switch lines, and the bow of equal partners. With all three fixed, array 2 is kept, and the steps are 9.5 to 10.2 mV at typical (haztrip.sim.trip, schematic).

Hysteresis from the output latch
   The NAND set-reset latch of the first circuit loaded outp and outn differently in its two states, so the comparator tripped several millivolts apart after an above and after a below decision, and the two decisions of every trip probe disagreed. Identical minimum inverters now sit on outp and outn ahead of a NOR set-reset latch, so both outputs carry the same load whatever the latch holds. The trip after a below decision minus the trip after an above decision, 70 us apart with the clock stopped, is -0.024 mV at code 0, -0.025 mV at code 8 and -0.025 mV at code 15 at typical (runs of the bench fixture outside the benches, schematic).

Switch lines that sagged unequally
   The falling common source pulls every switch gate down at the clock edge. With the sense lines on the pins and the partner lines on inverters of one size, lines with more switches sagged further and for longer, bit 3 lost weight, and the trips depended on the cells that drove the pins. Every line is now driven from V_STORE inside the comparator by an inverter a third as wide as the switches on its line (the base lines by PMOS of the same ratio, held on), so every line sags by the same fraction.

Bow from equal partners
   With partners as wide as their code units, the weight of bit 0 fell from 15.1 mV at code 0 to 10.1 mV at code 14 (run haztrip of the first circuit). Partner widths of 2, 3 and 3.5 units were compared by the trip curves of variants at typical, found outside the benches: steps grew from 9.7 to 11.9 mV over the codes with 2 units (a run made before the step guide below), stayed within 8.8 to 9.4 mV with 3 units, and rose slightly, from 10.5 to 11.1 mV, with 3.5 units. Three units are kept. A 2/0.3 um latch pair in place of 1/0.15 um raised the steps of the 3-unit variant to 10.1 to 10.7 mV without bending the curve, and was kept for its lower mismatch until the pair was resized again (see the offset spread below). The trips of this release lie within 1.14 mV of the line through codes 0 and 15 at typical, 1.63 mV at slow and 1.36 mV at fast (bow_mv, haztrip.sim.trip).

Mid-scale offset and step off centre
   At trim word 32 the code-8 trip of the first circuit was 75 mV at typical and 70 mV at slow, so the trim search ended between words 0 and 16 and some slow samples reached word 0. A first revision with 180 um and 114 um bases put code 8 near 98 mV but had a mean step of 10.7 mV. After the trim at typical its code-12 trip sat at 142.8 mV, and the 145 mV scenario of the system bench returned code 12 (see the next entry). Bases of 195 um and 116 um set the mean step to 9.8 mV and code 8 to 108.1 mV at word 32 at typical, 99.8 mV at slow and 115.9 mV at fast (haztrip.sim.trip), which leaves the trim word near the middle of its range at every corner.

Kick of the sense gates on the V_EH source
   The sense gates draw charge from V_EH at every clock edge, and V_EH comes through 10 kohm with 1 nF. In a rerun of the system deck at fast with measures added, V_EH fell by 4.4 mV at the rising edge and rose by 3.8 mV at the falling edge. With the 10 us clock of the system bench the node has not settled by the next rising edge, so before each decision V_EH sits about 1.3 mV (typical, 145 mV scenario, first revision) to 1.4 mV (fast, 105 mV scenario) above its source, and the headroom that the comparator sees is that much smaller than the scenario's. The trip benches report the trip against the headroom at the pins, so the system scenarios lose this margin. It is left as it is. With the trips of haztrip.sim.trip moved by the trim to put code 8 at 100 mV, the trip nearest to a scenario at typical is that of code 3, about 3 mV under the 55 mV scenario, so the lift takes more than half of that margin.

Decisions that change with the saved vectors
   On the revision before this one, the 105 mV scenario of the system bench at fast returned code 8 in the bench and code 9 in reruns of the same deck that saved more vectors (pipe mode) or ran in batch mode. The headroom at the pins before the code-8 decision was 103.6 mV, 2.7 mV above the code-8 trip that the trim search had found. The code-8 trip also moves by about 1 mV with the code of the decision before it (104.9 mV after code 0 and 105.9 mV after code 15 at typical, runs of the bench fixture outside the benches), because the source node of a unit whose switch is off floats and keeps the voltage of the last decision. Neither figure explains a 2.7 mV margin. The output latch flipping under a long time step (see Benches) may be the cause, which has not been shown. On this revision the same scenario returns code 9 at fast (haztrip.sim.system).

Trim span short at slow
   Trim units of 0.62 um gave a span of 33.3 mV below and 36.9 mV above word 32 at slow, against 40 mV (haztrip.sim.trimrange on the revision before this one). Units of 0.84 um, with the reference base 7 um narrower to keep the mid-scale trip, give 47.3 mV and 55.3 mV at slow and a largest trim step of 3.4 mV at fast (haztrip.sim.trimrange).

Logic drivers without a ground in the system bench
   The kit buffers between the co-simulated search and the code pins had their ground on a node named vss that nothing else connected, so the code pins never fell and every search ended at code 0 or at code 15 (13 codes of error). The bench now ties those buffers to ground.

Comparator offset spread and gain drift
---------------------------------------

The runs named haztrip.sim.BENCH in this section were made on the schematic with the latch pair below, 8 um base units (before they were widened for the drawn comparator) and without the estimated wire loads, through the benches as they stand (first clock edge 100 ns after the operating point). The sources of the offset were separated on copies of the schematic that still carried the wire loads, with two scratch command benches on the same fixture, run through ``signoff sim`` from a configuration kept outside the project. The code-8 bench searches only the code-8 trip at trim word 32. The end-point bench searches the trips of codes 0, 8 and 15 at word 32 and gives the mean step as (trip(15) - trip(0)) / 15. Latch sizes are given as W/L in um, NMOS pair first. The former pair gave the same end-point trips at typical with the first clock edge 100 ns and 500 ns after the operating point, so copies run before and after that change of the fixture are compared directly.

Untrimmed offset set by the latch NMOS pair
   With the former 2/0.3 and 2/0.3 pair, the code-8 trip at word 32 spread from 101.1 to 121.5 mV over the 8 mismatch samples at typical, a sigma of 6.6 mV (code-8 bench, ``--samples 8`` at tt). The kit models mismatch as a threshold shift of each device divided by the square root of W L mult, and mult enters nothing else in the device. A copy with mult = 1e6 on one group of devices therefore loses that group's mismatch while every other device keeps its own draw, and the change of each sample gives that group's share.

   ====================  ==================  ==========  ==========================
   Mismatch removed on   Code-8 trip (mV)    Sigma (mV)  Largest change, one sample
   ====================  ==================  ==========  ==========================
   nothing               101.1 to 121.5      6.64
   latch NMOS pair       107.4 to 109.0      0.54        13.6 mV
   latch PMOS pair       101.3 to 121.6      6.69        0.20 mV
   source switches       101.5 to 121.3      6.50        0.90 mV
   precharge devices     first 5 samples                 0.25 mV
   ====================  ==================  ==========  ==========================

   An estimate by hand agrees. The kit gives nfet_01v8 a threshold sigma of 3.36 mV um divided by the square root of W L, and its small-geometry terms raise that to 6.2 mV at 2/0.3 um, or 8.8 mV between the two devices of the pair. The pair regenerates from the drains 0.8 to 1.2 ns after the clock edge, while the drains fall from 1.0 to 0.6 V onto a common source near 0.5 V and the input units leave saturation. Over that window the drain difference changes by only 2.3 mV per mV of headroom at 0.8 ns, 1.2 mV at 1.0 ns and 0.6 mV at 1.2 ns (ds - dr in one transient each at the code-8 trip and 5 mV either side, former pair without the wire loads, typical). A threshold difference of the pair therefore reaches the headroom divided by a gain of only 1 to 2, and the 6.6 mV seen against 8.8 mV means a gain of 1.3. The input units at code 8 and word 32 (203 um and 164 um of 2 um long low-threshold devices) are estimated to differ by 0.4 mV, and with the switches they make up the 0.54 mV that is left. The precharge devices (23 mV threshold sigma each at 0.42/0.15 um) only set the charge left on 1.4 pF drains at the clock edge, and the PMOS pair acts after the decision has formed.

Latch pair resized against the offset
   More gate area on the NMOS pair lowers its mismatch but raises the step, and a wider PMOS pair lowers the step again. The step must stay near 10 mV at typical, because after the trim at code 8 the code-0 error at slow and fast grows by 8 mV for every 1 mV that the mean step of codes 0 to 8 moves away from 10 mV. The copies with the wire loads gave these trips with nominal devices at typical (end-point bench):

   ==========  ==========  ================  ==============
   NMOS pair   PMOS pair   Code-8 trip (mV)  Mean step (mV)
   ==========  ==========  ================  ==============
   2/0.3       2/0.3       108.0             9.81
   4/0.6       2/0.3       129.4             11.69
   8/0.6       2/0.3       141.1             12.62
   8/0.3       2/0.3       121.9             10.99
   4/0.6       1/0.15      132.7             11.93
   8/0.3       1/0.15      125.8             11.32
   4/0.6       4/0.6       122.9             11.14
   4/0.6       8/0.6       120.9             10.99
   4/0.3       4/0.3       110.4             10.02
   6/0.3       6/0.3       111.5             10.11
   8/0.3       8/0.3       112.5             10.19
   6/0.3       12/0.3      109.2             9.92
   8/0.3       16/0.3      109.5             9.94
   ==========  ==========  ================  ==============

   The pair is now 8/0.3 (2.7 mV threshold sigma a device, 3.8 mV between the two) and 16/0.3. On the copy, the code-8 trip over the same 8 samples spread from 106.3 to 115.5 mV, a sigma of 3.0 mV against 6.6 mV, and the 4/0.3 and 4/0.3 pair gave 4.4 mV. The precharge devices and the switches keep their sizes. The figures of this release (schematic, 8 samples where named):

   ====================================  ==============  ==============  ==============
   Figure (run)                          tt              slow            fast
   ====================================  ==============  ==============  ==============
   steps (trip)                          9.71 to 10.43   7.27 to 9.90    11.57 to 12.83
   bow_mv (trip)                         1.14            1.63            1.36
   code-8 trip at word 32 (trip)         110.1           100.1           119.8
   mean step (trip)                      9.99            8.27            12.06
   error_max_mv (trim, 8 samples)        0.9 to 2.4      13.1 to 15.3    13.1 to 15.9
   trim_word (trim, 8 samples)           35 to 40        30 to 36        38 to 42
   step_min_mv (trim, 8 samples)         9.00 to 9.70    6.81 to 8.15    10.31 to 11.53
   step_max_mv (trim, 8 samples)         10.07 to 10.61  8.52 to 9.60    12.26 to 13.21
   error_max_mv (untrimmed, 8 samples)   8.7 to 18.1
   ====================================  ==============  ==============  ==============

   All values are in mV except the trim word. With the former pair the trimmed error was 6.0, 16.6 and 14.8 mV, the untrimmed error 2.4 to 26.5 mV and the trim words 28 to 44 (haztrip.sim.trim and haztrip.sim.untrimmed on that pair). The untrimmed error now comes mostly from the code-8 trip sitting 10 mV above 100 mV at word 32. The trim words found lie between 30 and 42, at least 21 words from either end of the range, and three sigma of the code-8 spread, about 9 mV, is a fifth of the 47.5 mV that the trim reaches below word 32 at slow (55.4 mV above it, largest trim step 2.85 mV, haztrip.sim.trimrange at slow). decision_time is 2.51 ns at slow (haztrip.sim.decision) and supply_current is 23.2 nA at typical (haztrip.sim.current).

   The 9.90 mV step at slow is the step from code 14 to code 15, and it follows the capacitance on the common source, not the latch. On copies with the former pair at slow (trip bench), the steps are 7.59 to 8.48 mV with all five wire loads, 7.87 to 9.53 mV with none, and 7.96 to 8.50 mV with the 10 fF on the common source alone. The drawn comparator's own capacitance on that node will set this step.

Gain drift with the input overdrive
   Each code adds a 1 um unit to the sense side and removes a 3 um partner from the reference side. At code 8 and word 32, with 203 um against 164 um conducting, that moves the two side currents apart by about 2.3%, and the step is the headroom that takes this back, 0.023 I/gm of the sense units. A 10 mV step thus means I/gm near 0.43 V, which for a square-law device is an overdrive near 0.9 V. The code-8 trip itself agrees, since 110 mV of gate difference balances a width ratio of 203/164 only if the overdrive is near 1 V. The overdrive is V_STORE less the common source and the threshold, so the step follows the supply, the temperature and the process. One condition at a time from typical (end-point bench, this release's schematic, nominal devices):

   ===========================  ==============  ======
   Condition                    Mean step (mV)  Change
   ===========================  ==============  ======
   tt, 1.8 V, 27 C              10.00
   tt, 1.8 V, 0 C               9.52            -4.8%
   tt, 1.8 V, 70 C              10.73           +7.3%
   tt, 1.62 V, 27 C             9.02            -9.7%
   tt, 1.98 V, 27 C             10.84           +8.5%
   ss, 1.8 V, 27 C              9.51            -4.9%
   ff, 1.8 V, 27 C              10.49           +4.9%
   slow (ss, 1.62 V, 0 C)       8.27            -17.3%
   fast (ff, 1.98 V, 70 C)      12.06           +20.6%
   ===========================  ==============  ======

   The supply is the largest part. A 10% change of V_STORE moves the step by 9 to 10%, nearly in proportion. Temperature and process add about 5% each, and at the two corners all three move the same way, so they sum to -17% and +21% against the 15% budget. After the trim at code 8, the mean step of codes 0 to 8 (8.18 mV at slow and 11.90 mV at fast in haztrip.sim.trip) leaves code 0 with 14.6 mV and 15.2 mV of error before mismatch and the trim residual, which accounts for the 13.1 to 15.9 mV that the trim bench sees.

Drift against the latch and switch sizes
   Two changes that keep the topology were tried on copies against the drift, and neither reduced it (end-point bench at tt, slow and fast, nominal devices). The latch pair changes the step, but every pair larger than 2/0.3 and 2/0.3 drifts slightly more, so the pair of this release gives up about one point at each corner for its lower mismatch. Source switches of half or twice their width change the step by 7 to 8%. Twice the width drifts less at slow but more at fast, and half the width drifts more at both.

   ===================================  =========  =======  =========  ======  ======
   Copy                                 slow (mV)  tt (mV)  fast (mV)  slow    fast
   ===================================  =========  =======  =========  ======  ======
   2/0.3, 2/0.3, wire loads             8.17       9.81     11.66      -16.7%  +18.9%
   4/0.3, 4/0.3, wire loads             8.26       10.02    12.02      -17.6%  +20.0%
   8/0.3, 8/0.3, wire loads             8.36       10.19    12.33      -17.9%  +21.0%
   8/0.3, 16/0.3, wire loads            8.13       9.94     11.98      -18.1%  +20.5%
   8/0.3, 2/0.3, wire loads             9.06       10.99    13.32      -17.5%  +21.2%
   4/0.6, 2/0.3, wire loads             9.48       11.69    14.25      -18.9%  +21.9%
   2/0.3, 2/0.3                         8.38       9.99     11.98      -16.1%  +19.9%
   8/0.3, 16/0.3 (landed)               8.27       10.00    12.06      -17.3%  +20.6%
   8/0.3, 32/0.3                        8.25       9.96     12.02      -17.2%  +20.6%
   8/0.3, 16/0.3, switches half width   8.64       10.74    13.30      -19.5%  +23.9%
   8/0.3, 16/0.3, switches twice width  7.66       9.16     11.25      -16.4%  +22.8%
   ===================================  =========  =======  =========  ======  ======

   The drift stays open. It needs an input stage whose overdrive does not follow V_STORE and the thresholds, which is a change of topology.

Drawn comparator
----------------

One-sided decisions from unmatched wiring
   The first clean drawing passed DRC and LVS, but extracted it always decided the same way. 10 fF of coupling between ds and outn, from the order of the stripes, had nothing to match it on the other side. Mirrored stripe orders, mirrored trunk positions for ds, dr, outp, outn and clk with vss guard lines beside them, and flipped devices on the right-hand side fixed it.

Extracted trip 20 mV high
   The next drawing put the code-8 trip at word 32 at 120.5 mV at slow against 100.1 mV on the schematic (decision bench). Removing groups of wiring capacitors from the extracted netlist traced it to the latch outputs. outp and outn carried 29.2 fF and 32.4 fF, and each had 5 to 7 fF of coupling to the drains, which the decision moves by a volt. With the outputs four tracks from the drains, vss guards on both sides of each output trunk, a balancing stub on outp, and metal plates that bring ds up to dr (373.9 fF and 374.0 fF), the extracted trip sits 2.2 mV above the schematic's at slow and 4.0 mV above at typical.

Extracted step raised by the output coupling
   With the trip centred, the extracted mean step was still 11.1 mV at typical and 13.4 mV at fast, and the step into code 9 at fast was 15.3 mV against the 15 mV limit (haztrip.sim.trip, extracted). At fast, removing only the four couplings between the outputs and the drains brought the steps of codes 0 to 3 from 14.6, 12.0 and 14.1 mV to 13.1, 10.5 and 12.9 mV, and removing the capacitance of the units' internal nodes evened them out at 13.7, 13.5 and 13.3 mV; with no wiring at all they were 12.0, 12.0 and 11.8 mV (runs of the trip search on copies of the extracted netlist). The base units are now 8.91 um wide instead of 8 um, with their switches and pull-ups in proportion, which brings the extracted mean step to 10.04 mV at typical, 8.49 mV at slow and 12.08 mV at fast, with every step between 7.37 and 13.45 mV (haztrip.sim.trip, extracted). The odd steps stay about 1 to 2 mV larger than the even ones at typical and fast.

Extracted probes slowed by single fingers
   Magic's netlist of the drawn comparator holds 685 transistors, most of them single fingers of a wider device, and 70% of a probe's time went to loading them. ``make layout`` now also runs layout/extract.tcl, which extracts the same capacitance in Magic and merges each group of parallel fingers into one instance with ``m`` and the kit's ``mult``, 348 instances in all. Magic's merge gives a group its first finger's junctions, which put 3.9 um2 too much drain junction on ds and lowered every trip at typical by about 0.6 mV, so the script gives each instance the mean junction of its fingers. The kit's models scale mismatch with ``mult``, so a merged group draws the mismatch of its whole width (operating-point current spread of 19.2 uA for ``m=5 mult=5`` against 18.6 uA for five separate fingers, 200 copies each). The trip bench then takes 1.8 s a transient at typical against 4.0 s, with every trip within 0.06 mV of Magic's netlist at typical and 0.17 mV at slow (pairs of trip runs started together, extracted). signoff/haztrip.toml simulates the merged netlist, and signoff/comparator.toml keeps Magic's own for its decision bench.

Figures that moved between identical runs
   Two CI runs of the same circuit (commits b482dac and 81ddc76, which differ only in the Makefile, the README and one reason in signoff/pending) gave trips at trim word 32 that differed by up to 0.15 mV, trimmed errors by up to 0.18 mV, and trim_step at fast 3.44 mV against 3.83 mV. The two merged netlists held the same transistors and capacitors, but Magic wrote them in another order and under other names in each extraction, and ngspice's answer near a trip depends on that order at the level of the search resolution. layout/extract.tcl now sorts the transistors and capacitors and numbers them in that order, so two extractions of one layout give the same file. The remaining spread of about one resolution step is the resolution of the figures. The new order also hands the fixed-seed mismatch draws to other devices, so the mismatch figures of later runs are those of other samples (untrimmed error 22.0 mV at worst against 19.1 mV, CI run of commit b406036 against that of b482dac). It also made the transients slower under a full machine, 4.0 to 4.7 s against 3.1 to 3.3 s, and the CI run took 2615 s against 2010 s. An order that keeps the determinism and the speed has not been found yet.

Schmitt detector and level shifter
----------------------------------

Load current of a long PMOS
   A PMOS load with its gate at vss would need about 1 mm of length to stay near 30 nA at 1.98 V. A native device at zero gate-source voltage is the load instead.

Thin-oxide detector
   A 1.8 V NMOS against the native load tripped at 0.30 to 0.48 V, with the slow and fast corners moving in opposite directions. A thick-oxide detector (nfet_g5v0d10v5) tracks the thick-oxide native load and keeps the rising trip at 0.52 to 0.54 V. This slip is the planted circuit fault.

Model failure at one size
   nfet_01v8 at W = 0.42 um and L = 20 um fails its operating point at ss and 0 C even with every terminal at 0 V, so that size is not used.

Soft detector output
   Body effect on the native load spread the detector's transition, and the Schmitt inverter, which runs in weak inversion near 0.45 V, gave glitching intermediate levels. A second native load, switched off by the flag, adds positive feedback and makes the flag snap.

Weak PMOS at low supply and leaky PMOS at fast
   A regular PMOS passes only about 75 pA at 0.5 V at ss and 0 C, so the V_EH domain uses low-threshold PMOS. A pfet_01v8 at L = 0.15 um and W of 0.84 um or more leaks 15 to 20 nA at ff and 70 C, so those devices are 0.25 um long or longer.

Crowbar current near the trip
   The Schmitt inverter drew up to 59 nA from V_EH near the trip at the fast corner. Outer devices 1 um long brought the largest current to 29.6 nA.

Level shifter drift with both inputs low
   With both inputs low, the mirrored leakage of the set input beat the hold device, and the state node drifted to mid-rail, drawing 0.66 uA at typical and 15 uA at ff and 70 C. A longer set input, a wider hold device and a leaky reset PMOS hold it low. At ss and 0 C the operating point still puts that node near 0.49 V, a level set by the simulator's minimum conductance because every device leaks under 1 fA there. In the transient the node stays at nanovolts for the whole 2 ms enable window.

Benches
-------

Latch held at its metastable point by long time steps
   With the 5 to 20 ns largest steps of the trip probes and the system transient, the trapezoidal rule held the regenerating latch near its metastable point for hundreds of nanoseconds. One trip probe stopped with "undecided latch output 1.071 V at headroom 23.54 mV", and outp and outn sat at 0.85 V and 0.82 V for over 400 ns, where a run with 1 ns steps decided in about 2 ns. Every bench now adds a guide source, an open node whose corners fall every 0.5 ns for 12 ns after each rising clock edge, which bounds the step through every decision. It costs 20 to 50% more transient time, against about six times as much for a 0.5 ns step everywhere.

Output latch flipped during precharge by a long time step
   Once the decision bench timed code 8, it stopped at slow with "far-side decision before the fall at 289.0 us read low". After an above decision, both inputs of the NOR latch fall low while outp and outn are precharged, about 60 ns after the falling clock edge at slow, and the latch must hold. In one step of about 10 ns the Newton solve landed the latch in its other state, with no input asking for it. With corners of the step guide every 1 ns for 200 ns after each falling edge of the timed deck, the latch holds, and decision_time is 2.49 ns at slow (haztrip.sim.decision). The trip probes read the latch before their last precharge and the search logic samples it on the falling edge, so neither depends on the state held through precharge.

Output latch held metastable through the current bench's precharge
   The current bench read 6612 nA at fast. Over one precharge of its 1 kHz clock it drew 57 uA, with above and its complement both at 0.91 V, and over the others 1.02 to 1.06 uA. The deck stepped through each falling clock edge with steps of up to 1 us, and the Newton solve settled the NOR latch on its metastable point, where a step that long lets it stay. The bench now writes its deck with a step guide through every clock edge (every 1 ns for 200 ns after each falling edge, every 0.5 ns for 12 ns after each rising edge), and the latch holds. The fast corner then reads 1038 nA, all of it leakage at ff and 70 C, and typical 23.4 nA against 23.2 nA before (runs of the guided bench, schematic).

Decision bench on the wrong code
   The timed deck of the decision bench never set the code and trim pins, so it timed code 0 at word 0. At slow that trip sits above the level meant to be 5 mV under the code-8 trip, and the bench stopped with "latch did not fall". The deck now sets code 8 and word 32, and checks that the far-side decision left the latch on the opposite rail before each timed edge.

Trapezoidal ringing in supply currents
   The trapezoidal rule rang by about 1.5 uA in the detector current on the ramp, which swamps a current of a few nanoamperes. The schmitt and current benches use Gear integration.

Comparison in an ngspice let
   The character `>` inside an ngspice `let` is taken as output redirection, so the benches compare with `gt` and `lt`.

Decision bench blind to hysteresis between its trips
   The decision bench times a decision 5 mV above and one 5 mV below its own trip, each 70 us after a decision 50 mV on the other side. That trip comes from probes whose first decision follows the operating point, so with hysteresis it can lie anywhere between the trip after an above decision and the trip after a below one, and the timed decisions then pass with up to 10 mV of hysteresis. On a copy of the schematic with 6 mV of hysteresis added at the comparator input, set by the latched output and switched on after the first decision, the bench passed with 1.84 ns at typical. The bench now also finds the trip 70 us after an above decision to 0.5 mV and decides 5 mV either side of it, each 70 us after a below decision, and a decision on the wrong side ends the bench with an error. The 6 mV copy now fails, and one with 4 mV passes (1.88 ns). The check adds about 50 s at slow and leaves decision_time as it was, 2.51 ns at slow with and without it (``signoff sim signoff/haztrip.toml decision --schematic``, comparator with the 8/0.3 um latch pair).

Trip windows that missed on the drawn comparator's alternating steps
   Drawn, the odd steps of the trip curve run 1 to 2 mV larger than the even ones, from the capacitance of the units' internal nodes (design review, finding 21). Each window was centred on the last step, so it missed whenever the step alternated, and a miss costs five or six more probes. The trip bench at typical took 113 probes for 16 trips, and the CI run of commit b072612 took 80 minutes. Steps of one carry kind switch the same units, so the windows are now centred on the step last seen for their kind (the last carrying step for a kind not yet seen). Over the 35 curves of that CI run, 2 steps fall outside such a window, against 207 for the old rule. The trip bench at typical then takes 75 probes, with every trip within 0.15 mV of the old ones (``signoff sim signoff/haztrip.toml trip --corner tt``, extracted).

Trip window that could not reach a wide step
   The planted fault that draws bit 3 at partner width makes the step into code 8 about 45 mV at fast. A window that missed was moved by its own width six times, which reaches about 20 mV, so the trip bench stopped with "no trip within 7 windows" instead of reporting the step. A missed window now doubles in width at each move, so six moves reach about 200 mV, and the faulted bench reports the code-8 step (trip at fast, faulted copy, extracted).

Model, logic and flow
---------------------

A narrow code unit barely moved its bit
   The first planted fault meant to move a figure of the model drew the four sense-side units of code bit 2 with the 0.84 um trim device instead of the 1 um unit. The extracted trip curve at typical hardly moved: bit 2 weighed 39.8 mV against 41.1 mV, and trip_step_min was still 8.1 mV (trip at tt, faulted copy, extracted). A bit's weight is S times ln((W_sense + w)/W_sense) + ln(W_ref/(W_ref - 3w)), and with about 217 um on the sense side and about 200 um on the reference side at code 0 the partners that leave the reference side give about three quarters of it. The fault now draws one bit-2 partner with the 8.91 um base device, which puts 25.1 mV into the step from code 3 to code 4 and makes code 8 fall below code 7 (-6.8 mV) at typical (same bench and copy), so trip_step_max catches it. The same arithmetic tells you that the partners, not the sense units, set the code steps, so their matching matters most.

Model decisions unknown at every edge
   Icarus 13 returned 1 from $isunknown of a concatenation of known bits, such as {code, trim} inside the model, so the first model took every decision as unknown. The model now tests (^{code, trim}) === 1'bx. Icarus also refuses unpacked array parameters ("sorry: unpacked array parameters are not supported yet"), so the two trim words of the model testbench are separate parameters.

Schmitt flag of the model blind to V_EH at time zero
   The model's flag changed only on a change of veh, so a V_EH given only at its declaration was never seen and eh_ok stayed low for a lit cell (a two-line testbench with veh = 1.7 and ls_en high). The flag is now also evaluated once after time zero.

Icarus takes no output arguments in functions
   Icarus 13 stops on a function with an output argument ("Function arguments must be input ports"). The logic bench works out the expected code in a task.

No derate report in the installed OpenSTA
   OpenSTA 3.1.0 has no report_timing_derate, so the first timing script stopped with "invalid command name". The 5% derates are set in the search's SDC, where the flow's repair and the final timing both read them.

KLayout wrote to the root folder with an empty HOME
   With HOME empty, as in CI, the GDS merge of the flow's last stage created /.klayout. The flow script sets HOME to its own output folder when HOME is empty.

Revised input stage
-------------------

The figures in this part come from development runs of the benches on copies of the comparator schematic (``signoff sim`` with a configuration outside signoff/ that includes the locked limits), named by their run folders under build/dev/, unless a line says extracted.

A precharged common source leaves the unit sources floating
   Holding cs at V_STORE through precharge (xreset_cs), with every switch line turned on while clk is low, was meant to start every decision from the same state. It does not. Once cs reaches V_STORE every NMOS source switch has its gate, source and drain at V_STORE and conducts nothing, so each unit source floats a threshold below its gate and still creeps with the time since the last decision. In an operating point with clk low at tt, cs sits at 1.800 V and the unit sources between 1.467 and 1.545 V. The trip 1 ms after an above decision then lay up to 5.62 mV above the 1 us trip (code 8 at tt, stage/runs/a1_rate_tt), against 1.72 mV for the landed comparator. No level of cs can define these sources through NMOS switches. The change is kept for its other effects, and the rate dependence stays open.

Driver PMOS leak at ff and 70 C
   The store current at ff, 1.98 V and 70 C was 639 nA with the first revised netlist (stage/runs/a1_current_fast) and 1038 nA for the landed one, nearly all of it off-leakage of the 0.15 um long pfet_01v8 in the line drivers whose line is low while clk is high (about 24 nA per um; 379 nA for the 16 um bit-3 reference pull-up alone). The tail carries 27 pA, so a two-device tail was dropped. Every PMOS of the block but the always-on base pull-ups is now 0.3 um long, with the line and reset PMOS twice as wide to keep their drive, and the store current at fast is 37.0 nA on the schematic with 8.39 um base units (gate/a1b_current_fast) and 39.8 nA extracted with the final sizes (ax/current_fast). The longer pull-ups lowered the step by about 3%, which an 8.05 um base unit (8.39 before) gave back.

Gate-switched units trip with their line drivers
   Units switched by their gates, with every source on cs, leave no floating node, and the trip 1 ms after an above decision lay within 1 mV of the 1 us trip at codes 0, 8 and 15 at tt (-0.90, -0.98 and -0.79 mV, gate/g1_rate_tt). The trip then depends on how fast the line drivers restore the gate lines that the falling cs kicks. Halving the drive of the pull-ups moved the code-0 trip from 32 to 66 mV at tt (gate/g6_trip_tt against gate/g7_trip_tt), and at ff, 27 C and 1.8 V the code-8 trip at word 32 lay at 65 mV with one driver size and 114 mV with twice that size, with a bow of up to 17.7 mV (gate/g8_trip_ff27, gate/g9_trip_ff27). A part trimmed once then missed by 39.9 mV at slow and 23.8 mV at fast (gate/g8_once_slow, gate/g8_once_fast, nominal devices). The topology was drawn (4,845 um2) but not kept, because its corner behaviour was not understood in time.

Wiring on the unit's internal node bends the trip curve
   In the first redraw the extracted step rose from 9.3 mV on the schematic to 11.8 mV at the code 11 to 12 step, with a bow of 3.46 mV. Removing the wiring capacitance of every internal node (between an input device and its switch) from a copy of the extraction gave steps of 9.08 to 10.27 mV and a bow of 1.68 mV, while removing the code lines' coupling to the drains or the internal nodes' coupling to cs did not. Those nodes now get one via at the foot of their contacts instead of full-height metal, and single-finger units join input and switch with a short metal1 bar, which cut their wiring from about 1.05 to 0.58 fF per um of width (layout2/final_tt, extracted, bow 2.45 mV).

The precharge needs short time steps
   A probe cannot take a larger step limit than 5 ns. Every limit from 7.5 to 50 ns moved a trip by 0.25 to 1.3 mV, and the precharge before the read decision is the part that needs the short steps (doc/ci_budget.rst). The probe's time was cut instead by guiding the step for 8 ns after each rising edge, not 12, and stopping the run 40 ns after the read edge, which moved no trip by more than 0.06 mV at the three corners.

Records outside CI
------------------

These entries come from benches that CI does not run. ``make hysteresis`` and ``make pindrivers`` run them through records/haztrip_records.toml, and a run named haztrip_records.BENCH is ``signoff sim records/haztrip_records.toml BENCH --schematic`` at the corner named, as those targets make it. The hysteresis and pin-driver figures come from the schematics of the revised comparator, from the job lines of ``make hysteresis`` and ``make pindrivers`` on the working tree of commit 0204fb0. The figures of the last entry, on the trip that rises with the time since the last decision, come from the schematics with the comparator's 8/0.3 um latch NMOS and 16/0.3 um latch PMOS and without its estimated wire loads, before the base units were widened to 8.91 um for the drawn comparator, unless the revised comparator is named.

A 1 us probe cannot step V_EH through the pin
   The 10 kohm and 1 nF at veh have a 10 us time constant, so a plain step of the source 1 us before an edge leaves the pin about 45 mV short. The decision-rate bench moves the source while the clock is still high and the latch has decided, and drives it past the new level for 0.4 us by the amount that lands the pin on that level. Both of its gaps use the same move, and the headroom is read at the pins at the edge as in every bench.

Integer division in the noise arithmetic
   Tcl's expr divides integers as integers, so with integer test inputs the weights of the box integrator and the nearest-frequency pick of the noise bench came out wrong. The tests caught it, and every such division now starts from double().

Unnamed drains in the extraction
   Magic names the comparator's drain nets by their position (a_n12505_6446# and a_n11800_8826#), so the noise bench cannot find ds and dr by name. It finds them from the wiring of the latch NMOS, whose gate sits on one output and whose other terminal is the drain of its side.

Hysteresis
   The hysteresis bench finds each trip at trim word 32 twice, 70 us after a decision 50 mV above it and 70 us after one 50 mV below it, each to 0.05 mV. The hysteresis is the trip after a below decision minus the trip after an above one, so a comparator that favours its last answer gives a positive figure. The aim is under 0.5 mV, and every code meets it. On the revised comparator all 16 codes at typical lie within -0.066 and +0.059 mV, and the largest magnitude is 0.097 mV at code 0 at slow (haztrip_records.hysteresis, schematic). On the landed comparator the largest was 0.299 mV at code 8 at fast. The same bench read 6.997 mV at code 8 on a copy of the landed schematic with 7 mV of hysteresis added at the comparator input. On the 2/0.3 um latch pair it read 0.613 mV at code 0 at fast.

   .. list-table:: Trips at trim word 32 after an above and after a below decision (haztrip_records.hysteresis, revised comparator, schematic)
      :header-rows: 1

      * - Corner
        - Code
        - After above (mV)
        - After below (mV)
        - Hysteresis (mV)
      * - tt
        - 0, 8, 15
        - 28.517, 100.448, 164.972
        - 28.545, 100.476, 165.000
        - 0.028, 0.028, 0.028
      * - slow
        - 0, 8, 15
        - 33.015, 91.534, 142.406
        - 32.918, 91.562, 142.403
        - -0.097, 0.028, -0.003
      * - fast
        - 0, 8, 15
        - 23.424, 111.277, 188.620
        - 23.451, 111.305, 188.617
        - 0.028, 0.028, -0.003

Pin drivers
   The codetrips bench finds the trips of codes 0, 8 and 15 at trim word 32 to 0.05 mV, with the trip bench's probe. ``make pindrivers`` runs it with sky130_fd_sc_hd__buf_2 and with sky130_fd_sc_hd__inv_1 driving all ten code and trim pins (HAZTRIP_PIN_DRIVER=inv_1, whose sources are inverted so that every pin keeps its level). On the revised comparator no trip moves by 0.5 mV, and the largest move is 0.059 mV (haztrip_records.codetrips, the job lines of ``make pindrivers`` on the working tree of commit 0204fb0, schematic). On the landed comparator the largest move was 0.128 mV.

   .. list-table:: Trips with each pin driver (haztrip_records.codetrips, revised comparator, schematic)
      :header-rows: 1

      * - Corner
        - Code
        - buf_2 (mV)
        - inv_1 (mV)
        - Moved (mV)
      * - tt
        - 0, 8, 15
        - 27.886, 96.369, 159.717
        - 27.881, 96.328, 159.776
        - -0.005, -0.041, 0.059
      * - slow
        - 0, 8, 15
        - 32.386, 90.414, 139.727
        - 32.387, 90.378, 139.727
        - 0.001, -0.036, 0.000
      * - fast
        - 0, 8, 15
        - 22.586, 108.297, 185.011
        - 22.586, 108.297, 185.012
        - 0.000, 0.000, 0.001

Trip that rises with the time since the last decision
   A trip found 70 us after a decision lies above the trip found 1 us after one at the same headroom, and by more at the higher codes. At codes 0, 8 and 15 the difference was 0.15, 1.23 and 2.73 mV at typical, -0.13, 0.43 and 0.24 mV at slow, and -0.33, 2.30 and 5.44 mV at fast on the landed comparator (quick and settled trips of haztrip_records.hysteresis). On the revised comparator it is 0.62, 4.04 and 5.21 mV at typical, 0.62, 1.18 and 2.68 mV at slow and 0.85, 2.92 and 3.62 mV at fast (the same record on the working tree of commit 0204fb0, schematic); its 1 ms figures on the extraction are in doc/decision_rate.rst. The trip, trim and system benches decide 1 us or 10 us apart, while the monitor decides at 1 kHz. The decision bench times its decisions against the quick trip, so its rising decision had only 2.6 to 4.6 mV of overdrive at the crossings on the landed comparator, and has 1.1 to 3.8 mV on the revised one (the crossings record, schematic).

   2 ns before the decision edge at code 15 at fast, the common source sits at 1.523 V 1 us after a decision and at 1.672 V 70 us after one, the source of an on sense unit at 1.517 V and 1.665 V, and the source of an off bit-3 partner at 1.578 V and 1.726 V (one quick and one settled probe at 205 mV, a scratch bench on the hysteresis fixture, schematic). With the tail off, these nodes float through the precharge and charge up through the input units, ever more slowly, so their level at the next edge depends on the time since the last decision. The sources of off units give their charge back to the drains during the decision, and the difference grows with the number of partners that are off.

   One change was tried on a copy of the schematic: every switch moved from the source to the drain of its unit, so that the source of every unit stays on the common source and an off unit's floating node gives its charge to the common source, not to a drain. At fast the trip 70 us after a decision then lay 0.56, 1.03 and 0.56 mV above the quick trip at codes 0, 8 and 15, against -0.33, 2.30 and 5.44 mV (hysteresis bench at fast, codes 0, 8 and 15, schematic). The same copy had steps of 5.9 to 7.2 mV and a bow of 2.5 mV at typical, with code 8 at 75.6 mV at word 32 (trip bench at tt), because the switches no longer degenerate the units. The bases must be sized again for that circuit, and the layout wired again, so the change is not in this release.

   Measured 1 ms after an above decision against 1 us after one (decision-rate record, comparator extracted, trim word 32), the trip rises by 0.58, 1.72 and 6.75 mV at codes 0, 8 and 15 at typical, 0.54, 1.17 and 1.95 mV at slow and 0.54, 2.96 and 6.35 mV at fast, against the plan's 1 mV, so six of the nine codes miss it. These figures are those of the landed comparator. The revised input stage holds the common source at V_STORE through precharge but not the unit sources (see Revised input stage above), and its own figures, up to 7.77 mV at code 15 at fast, are in doc/decision_rate.rst.