* Haztrip level shifter
.subckt haztrip_level_shifter vstore vss in in_b en out

* enable inverter
xen_b_up en_b en vstore vstore sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ 0.25 um, since a 0.15 um PMOS leaks nanoamperes at ff and 70 C
xen_b_down en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum

* set branch, mirrored onto state
* The cut device opens once out is high. The mirror gate then falls to vss through the input
* device, so the mirror holds state high with no current flowing.
xset_input mirror in foot vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ low threshold for a 0.4 V input, long so its leakage stays far under the hold device
xset_foot foot en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ opens the branch while the mirror gate is reset
xset_cut top out vstore vstore sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ only carries the input current
xset_diode mirror mirror top vstore sky130_fd_pr__pfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ long for a steady mirror at tens of nanoamperes
xset_mirror state mirror vstore vstore sky130_fd_pr__pfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ full copy of the diode for a fast set

* clear branch, mirrored onto the set mirror gate
* The cut device sits below the diode, so once state is low the diode lets its gate float
* up and the release mirror turns off.
xclear_input release_low in_b vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ low threshold for a 0.4 V input, short for a fast clear since its leakage only reaches the release diode
xclear_cut release state_b release_low vstore sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ only carries the input current
xclear_diode release release vstore vstore sky130_fd_pr__pfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ same as the set diode
xclear_release mirror release vstore vstore sky130_fd_pr__pfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ full copy, lifts the set mirror gate quickly
xclear_pull state in_b vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ pulls state low once the set mirror is off

* reset and hold low
* The pull-down is an off device whose leakage outweighs that of the set mirror, so state
* stays low when both inputs are low.
xreset_state state en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum
xreset_mirror mirror en vstore vstore sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ short on purpose, its leakage outweighs the set input and keeps the mirror off with both inputs low
xhold_low state vss vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ short and wide, leaks over ten times the set mirror at every corner

* output buffers
xstate_b_up state_b state vstore vstore sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ twice the NMOS width, 0.25 um against leakage
xstate_b_down state_b state vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum
xout_up out state_b vstore vstore sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ drives a kit inverter input
xout_down out state_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ drives a kit inverter input

* estimated wire loads
cmirror_wire mirror vss 2f
ctop_wire top vss 1f
cfoot_wire foot vss 1f
crelease_wire release vss 2f
crelease_low_wire release_low vss 1f
cstate_wire state vss 2f
cstate_b_wire state_b vss 2f
cen_b_wire en_b vss 2f
cout_wire out vss 5f
.ends haztrip_level_shifter
