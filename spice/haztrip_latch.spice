* Haztrip output latch

* Identical inverters on both precharged outputs, then a NOR set-reset latch
* The inverters give outp and outn the same load whichever state the latch
* holds, so the comparator has no hysteresis. Both inverter outputs sit low
* through precharge and the latch keeps the last decision. outn falls when the
* headroom is above the trip (sets above), outp when it is below (clears it).
.subckt haztrip_latch vstore vss outp outn above

* output buffers
xbuffer_p_up outp_b outp vstore vstore sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xbuffer_p_down outp_b outp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xbuffer_n_up outn_b outn vstore vstore sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xbuffer_n_down outn_b outn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* above, pulled low by a below decision
xabove_pa above_stack outp_b vstore vstore sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xabove_pb above above_b above_stack vstore sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xabove_na above outp_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xabove_nb above above_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* above_b, pulled low by an above decision
xabove_b_pa above_b_stack outn_b vstore vstore sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xabove_b_pb above_b above above_b_stack vstore sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xabove_b_na above_b outn_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xabove_b_nb above_b above vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* estimated wire loads, removed once the block is drawn
cwire_outp_b outp_b vss 1f
cwire_outn_b outn_b vss 1f
cwire_above above vss 3f
cwire_above_b above_b vss 1f
.ends haztrip_latch
