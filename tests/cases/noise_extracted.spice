* Hand-written stand-in in the form of the extracted comparator netlist

.subckt haztrip_comparator vstore vss veh clk code0 code1 code2 code3 trim0 trim1
+ trim2 trim3 trim4 trim5 outp outn
X0 a_10_20# veh a_30_40# vss sky130_fd_pr__nfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=2
X1 a_10_20# sense_on a_50_60# vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X2 a_70_80# vstore a_90_99# vss sky130_fd_pr__nfet_01v8_lvt ad=0.87 pd=6.58 as=0.87 ps=6.58 w=3 l=2
X3 a_30_40# outn outp vss sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.3 m=2 mult=2
X4 outn outp a_90_99# vss sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.3 m=2 mult=2
X5 outn outp vstore vstore sky130_fd_pr__pfet_01v8 ad=1.5457 pd=11.24 as=1.5457 ps=11.24 w=5.33 l=0.3 m=3 mult=3
X6 vss clk a_50_60# vss sky130_fd_pr__nfet_01v8 ad=0.9657 pd=7.24 as=0.9657 ps=7.24 w=3.33 l=0.15 m=6 mult=6
X7 vss a_30_40# vss vss sky130_fd_pr__nfet_01v8 ad=2.03 pd=14.58 as=0 ps=0 w=7 l=6 m=4 mult=4
X8 vstore clk a_30_40# vstore sky130_fd_pr__pfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X9 sense_on vss vstore vstore sky130_fd_pr__pfet_01v8 ad=41.88 pd=289.4 as=41.88 ps=289.4 w=144.4 l=0.15
C0 a_30_40# vss 0.3739p
.ends

.subckt haztrip_latch vstore vss outp outn above
X0 above outp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
