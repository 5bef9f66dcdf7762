* Haztrip comparator, two units of each side

.subckt haztrip_comparator_unit d g cs en vss
xinput d g s vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ long unit
xswitch s en cs vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
.ends haztrip_comparator_unit

.subckt haztrip_comparator vstore vss veh clk code0 code1 code2 code3 trim0 trim1 trim2 trim3 trim4 trim5 outp outn
xsense_base0 ds veh cs sense_on vss haztrip_comparator_unit
xref_base0 dr vstore cs ref_on vss haztrip_comparator_unit
xtail cs clk vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 as=5.8 ad=5.8 ps=40.58 pd=40.58 $ strong
xlatch_np outp outn ds vss sky130_fd_pr__nfet_01v8 w=8 l=0.3 as=2.32 ad=2.32 ps=16.58 pd=16.58
xlatch_nn outn outp dr vss sky130_fd_pr__nfet_01v8 w=8 l=0.3 as=2.32 ad=2.32 ps=16.58 pd=16.58
.ends haztrip_comparator
