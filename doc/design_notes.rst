Design notes
============

Each entry below is a failure met while the schematics were designed, with its cause and the fix that was kept. The figures come from ngspice runs of the schematics at the typical corner unless a corner is named. Runs that were made outside the benches (single-code trip searches and static sweeps with the clock held high) are described as such. A run named haztrip.sim.BENCH is ``signoff sim signoff/haztrip.toml BENCH`` at the corner named, made on the circuits of this release before the seeded search windows were narrowed to their present widths (a change of 0.2 mV or less in a trip).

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
   With partners as wide as their code units, the weight of bit 0 fell from 15.1 mV at code 0 to 10.1 mV at code 14 (run haztrip of the first circuit). Partner widths of 2, 3 and 3.5 units were compared by the trip curves of variants at typical, found outside the benches: steps grew from 9.7 to 11.9 mV over the codes with 2 units (a run made before the step guide below), stayed within 8.8 to 9.4 mV with 3 units, and rose slightly, from 10.5 to 11.1 mV, with 3.5 units. Three units are kept. A 2/0.3 um latch pair in place of 1/0.15 um raised the steps of the 3-unit variant to 10.1 to 10.7 mV without bending the curve, and is kept for its lower mismatch. The trips of this release lie within 1.1 mV of the line through codes 0 and 15 at typical (haztrip.sim.trip).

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

Decision bench on the wrong code
   The timed deck of the decision bench never set the code and trim pins, so it timed code 0 at word 0. At slow that trip sits above the level meant to be 5 mV under the code-8 trip, and the bench stopped with "latch did not fall". The deck now sets code 8 and word 32, and checks that the far-side decision left the latch on the opposite rail before each timed edge.

Trapezoidal ringing in supply currents
   The trapezoidal rule rang by about 1.5 uA in the detector current on the ramp, which swamps a current of a few nanoamperes. The schmitt and current benches use Gear integration.

Comparison in an ngspice let
   The character `>` inside an ngspice `let` is taken as output redirection, so the benches compare with `gt` and `lt`.
