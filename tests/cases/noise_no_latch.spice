* Haztrip comparator without its latch NMOS

.subckt haztrip_comparator vstore vss veh clk code0 code1 code2 code3 trim0 trim1 trim2 trim3 trim4 trim5 outp outn
xtail cs clk vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15
xlatch_pp outp outn vstore vstore sky130_fd_pr__pfet_01v8 w=16 l=0.3
xlatch_pn outn outp vstore vstore sky130_fd_pr__pfet_01v8 w=16 l=0.3
.ends haztrip_comparator
