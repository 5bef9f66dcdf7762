Design notes
============

Each entry below is a failure met while the first schematics were designed, with its cause and the fix that was kept. The figures come from ngspice runs of the schematics at the typical corner unless a corner is named. Runs that were made outside the benches (single-code trip searches and static sweeps with the clock held high) are described as such.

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
   The partner switches of a code bit were driven by minimum inverters, while the sense-side switches were driven through kit buffers. At the clock edge the common source pulls on the switch gates through their channels, and the weaker driver lets its gates sag for longer. Code bit 3, whose eight partners load one inverter, lost about 19% of its weight, and the trip fell from code 7 to code 8 (88.5 mV and 84.7 mV in a single-code trip search with a 30 um tail). The complement inverters are now sized like the output stage of the kit buffer or larger, which made the curve monotonic in the same search.

Remaining behaviour of the source-switched array
   In static sweeps with the clock held high the code steps are equal to within 0.5 mV, but the clocked decision still weights the code bits unevenly by a few millivolts and the first steps are larger than the last. The unit switches, their drivers and the off units all take part in the first nanosecond of the decision. A gate-switched array with no device in series with the units gave a straight static curve, but with a tail strong enough for a 10 mV step its clocked decisions were no longer monotonic, and with a weak tail the units run in weak inversion, where a 150 mV span needs a width ratio near 70 and the curve bends. The next revision of the comparator takes this up together with the overdrive-stabilised tail.

Attempts at the exact code at typical
   function_typical is still missed by one code (run haztrip.sim.system, schematic). Three arrays were tried, each with its trip curve found by single-code trip searches at typical:

   1. Native units with a wide tail. The drains took the channel charge of the units at the clock edge and the decision was not monotonic in the headroom.
   2. Low-threshold units with source switches, the array kept here, with tails of 17 to 34 um and complement drivers from minimum size to W = 4 um (NMOS) and 8 um (PMOS). The best curve is monotonic but its first steps are 11 to 17 mV and its last near 10 mV, so after the trim at code 8 the trips of code 0 and code 4 fall about 2 mV below the 10 mV and 55 mV scenarios.
   3. Gate-switched units with no device in series. The static curve was straight to within 1 mV, but with a tail strong enough for 10 mV steps the clocked decisions were no longer monotonic, and with a weak tail the step fell to 2 to 8 mV with a bending curve.

Mid-scale offset below target
   At trim word 32 the code-8 trip is 75 mV at typical and 70 mV at slow instead of 100 mV, so the trim search ends between words 0 and 16 and some slow samples reach word 0. From static sweeps with the clock held high, about 10 um more sense base would centre it, which has not been simulated clocked yet.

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

Trapezoidal ringing in supply currents
   The trapezoidal rule rang by about 1.5 uA in the detector current on the ramp, which swamps a current of a few nanoamperes. The schmitt and current benches use Gear integration.

Comparison in an ngspice let
   The character `>` inside an ngspice `let` is taken as output redirection, so the benches compare with `gt` and `lt`.
