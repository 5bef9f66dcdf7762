* Haztrip output latch

* NAND set-reset latch on the precharged comparator outputs
* Both outputs sit high through precharge, so the latch holds the last decision.
* outn falls when the headroom is above the trip (sets above), outp when it is
* below (clears it). Minimum devices: the outputs carry 3 fF of wire and a kit
* inverter input, and a decision at 1 kHz leaves microseconds to settle.
.subckt haztrip_latch vstore vss outp outn above

* set side
xset_pa above outn vstore vstore sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xset_pb above above_b vstore vstore sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xset_na above outn set_stack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xset_nb set_stack above_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* clear side
xclear_pa above_b outp vstore vstore sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xclear_pb above_b above vstore vstore sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xclear_na above_b outp clear_stack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xclear_nb clear_stack above vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* estimated wire loads, removed once the block is drawn
cwire_above above vss 3f
cwire_above_b above_b vss 1f
.ends haztrip_latch
