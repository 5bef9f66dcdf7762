* Haztrip comparator

* input unit
.subckt haztrip_comparator_unit d g cs en vss
xinput d g s vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ long, so the channel charge formed at the clock edge stays small next to the integrated charge
xswitch s en cs vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ twice the unit width, never limits the unit current
.ends haztrip_comparator_unit

* partner of a code unit, three units as one device
.subckt haztrip_comparator_partner d g cs en vss
xinput d g s vss sky130_fd_pr__nfet_01v8_lvt w=3 l=2 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ three units keep the trip curve straight, equal partners bow it
xswitch s en cs vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 as=1.74 ad=1.74 ps=12.58 pd=12.58 $ scaled with the unit
.ends haztrip_comparator_partner

* base unit, 8.05 units as one device
.subckt haztrip_comparator_base d g cs en vss
xinput d g s vss sky130_fd_pr__nfet_01v8_lvt w=8.05 l=2 as=2.3345 ad=2.3345 ps=16.68 pd=16.68 $ 8.05 um puts the schematic step near 8.5 mV, so the drawn one lands near 10 mV
xswitch s en cs vss sky130_fd_pr__nfet_01v8 w=16.1 l=0.15 as=4.669 ad=4.669 ps=32.78 pd=32.78 $ always on, matches the delay of the code switches
.ends haztrip_comparator_base

* trim unit
.subckt haztrip_comparator_trim d g cs en vss
xinput d g s vss sky130_fd_pr__nfet_01v8_lvt w=0.95 l=2 as=0.2755 ad=0.2755 ps=2.48 pd=2.48 $ on the reference side, wide enough for 40 mV of span either side at slow
xswitch s en cs vss sky130_fd_pr__nfet_01v8 w=1.9 l=0.15 as=0.551 ad=0.551 ps=4.38 pd=4.38 $ scaled with the unit
.ends haztrip_comparator_trim

.subckt haztrip_comparator vstore vss veh clk code0 code1 code2 code3 trim0 trim1 trim2 trim3 trim4 trim5 outp outn

* Drive every switch line inside the block with a NAND of its bit and clk, so
* that every unit switch is on while clk is low. The falling common source
* kicks the switch gates at the clock edge, and a pull-up two thirds as wide as
* the switches on its line makes every line sag by the same fraction, whatever
* cell drives the pin. The series pull-downs are a third as wide as the
* switches, because an off line must fall before the tail pulls the common
* source down. Every PMOS but the always-on base pull-ups is 0.3 um long,
* because at 0.15 um the kit PMOS leaks about 24 nA per um at ff and 70 C.

* base lines, always on
xbase_sense_up sense_on vss vstore vstore sky130_fd_pr__pfet_01v8 w=136.2 l=0.15 as=39.5 ad=39.5 ps=273 pd=273 $ 392 um of switches, always on
xbase_ref_up ref_on vss vstore vstore sky130_fd_pr__pfet_01v8 w=81 l=0.15 as=23.49 ad=23.49 ps=162.6 pd=162.6 $ 233 um of switches, always on

* code bit 0
xcode0_in_up code0_n code0 vstore vstore sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ pin input, minimum
xcode0_in_down code0_n code0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xcode0_copy_up code0_p code0_n vstore vstore sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ copy of the pin for the partner line
xcode0_copy_down code0_p code0_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xcode0_sense_up code0_sense code0_n vstore vstore sky130_fd_pr__pfet_01v8 w=1.34 l=0.3 as=0.3886 ad=0.3886 ps=3.26 pd=3.26 $ 2 um of switches
xcode0_sense_clk_up code0_sense clk vstore vstore sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ holds the line on through precharge
xcode0_sense_clk_down code0_sense clk code0_sense_stack vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ two in series, so twice as wide
xcode0_sense_down code0_sense_stack code0_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xcode0_ref_up code0_ref code0_p vstore vstore sky130_fd_pr__pfet_01v8 w=4 l=0.3 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ 6 um of switches, on while the bit is low
xcode0_ref_clk_up code0_ref clk vstore vstore sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ holds the line on through precharge
xcode0_ref_clk_down code0_ref clk code0_ref_stack vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ two in series, so twice as wide
xcode0_ref_down code0_ref_stack code0_p vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58

* code bit 1
xcode1_in_up code1_n code1 vstore vstore sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ pin input, minimum
xcode1_in_down code1_n code1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xcode1_copy_up code1_p code1_n vstore vstore sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ copy of the pin for the partner line
xcode1_copy_down code1_p code1_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xcode1_sense_up code1_sense code1_n vstore vstore sky130_fd_pr__pfet_01v8 w=2.66 l=0.3 as=0.7714 ad=0.7714 ps=5.9 pd=5.9 $ 4 um of switches
xcode1_sense_clk_up code1_sense clk vstore vstore sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ holds the line on through precharge
xcode1_sense_clk_down code1_sense clk code1_sense_stack vss sky130_fd_pr__nfet_01v8 w=1.34 l=0.15 as=0.3886 ad=0.3886 ps=3.26 pd=3.26 $ two in series, so twice as wide
xcode1_sense_down code1_sense_stack code1_n vss vss sky130_fd_pr__nfet_01v8 w=1.34 l=0.15 as=0.3886 ad=0.3886 ps=3.26 pd=3.26
xcode1_ref_up code1_ref code1_p vstore vstore sky130_fd_pr__pfet_01v8 w=8 l=0.3 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ 12 um of switches, on while the bit is low
xcode1_ref_clk_up code1_ref clk vstore vstore sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ holds the line on through precharge
xcode1_ref_clk_down code1_ref clk code1_ref_stack vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ two in series, so twice as wide
xcode1_ref_down code1_ref_stack code1_p vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58

* code bit 2
xcode2_in_up code2_n code2 vstore vstore sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ pin input, minimum
xcode2_in_down code2_n code2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xcode2_copy_up code2_p code2_n vstore vstore sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ copy of the pin for the partner line
xcode2_copy_down code2_p code2_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xcode2_sense_up code2_sense code2_n vstore vstore sky130_fd_pr__pfet_01v8 w=5.34 l=0.3 as=1.5486 ad=1.5486 ps=11.26 pd=11.26 $ 8 um of switches
xcode2_sense_clk_up code2_sense clk vstore vstore sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ holds the line on through precharge
xcode2_sense_clk_down code2_sense clk code2_sense_stack vss sky130_fd_pr__nfet_01v8 w=2.66 l=0.15 as=0.7714 ad=0.7714 ps=5.9 pd=5.9 $ two in series, so twice as wide
xcode2_sense_down code2_sense_stack code2_n vss vss sky130_fd_pr__nfet_01v8 w=2.66 l=0.15 as=0.7714 ad=0.7714 ps=5.9 pd=5.9
xcode2_ref_up code2_ref code2_p vstore vstore sky130_fd_pr__pfet_01v8 w=16 l=0.3 as=4.64 ad=4.64 ps=32.58 pd=32.58 $ 24 um of switches, on while the bit is low
xcode2_ref_clk_up code2_ref clk vstore vstore sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ holds the line on through precharge
xcode2_ref_clk_down code2_ref clk code2_ref_stack vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ two in series, so twice as wide
xcode2_ref_down code2_ref_stack code2_p vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58

* code bit 3
xcode3_in_up code3_n code3 vstore vstore sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ pin input, minimum
xcode3_in_down code3_n code3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xcode3_copy_up code3_p code3_n vstore vstore sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ copy of the pin for the partner line
xcode3_copy_down code3_p code3_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xcode3_sense_up code3_sense code3_n vstore vstore sky130_fd_pr__pfet_01v8 w=10.66 l=0.3 as=3.0914 ad=3.0914 ps=21.9 pd=21.9 $ 16 um of switches
xcode3_sense_clk_up code3_sense clk vstore vstore sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ holds the line on through precharge
xcode3_sense_clk_down code3_sense clk code3_sense_stack vss sky130_fd_pr__nfet_01v8 w=5.34 l=0.15 as=1.549 ad=1.549 ps=11.26 pd=11.26 $ two in series, so twice as wide
xcode3_sense_down code3_sense_stack code3_n vss vss sky130_fd_pr__nfet_01v8 w=5.34 l=0.15 as=1.549 ad=1.549 ps=11.26 pd=11.26
xcode3_ref_up code3_ref code3_p vstore vstore sky130_fd_pr__pfet_01v8 w=32 l=0.3 as=9.28 ad=9.28 ps=64.58 pd=64.58 $ 48 um of switches, on while the bit is low
xcode3_ref_clk_up code3_ref clk vstore vstore sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ holds the line on through precharge
xcode3_ref_clk_down code3_ref clk code3_ref_stack vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 as=4.64 ad=4.64 ps=32.58 pd=32.58 $ two in series, so twice as wide
xcode3_ref_down code3_ref_stack code3_p vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 as=4.64 ad=4.64 ps=32.58 pd=32.58

* trim bit 0
xtrim0_in_up trim0_n trim0 vstore vstore sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ pin input, minimum
xtrim0_in_down trim0_n trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xtrim0_line_up trim0_on trim0_n vstore vstore sky130_fd_pr__pfet_01v8 w=1.26 l=0.3 as=0.3654 ad=0.3654 ps=3.1 pd=3.1 $ 1.9 um of switches
xtrim0_line_clk_up trim0_on clk vstore vstore sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ holds the line on through precharge
xtrim0_line_clk_down trim0_on clk trim0_on_stack vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ two in series, so twice as wide
xtrim0_line_down trim0_on_stack trim0_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26

* trim bit 1
xtrim1_in_up trim1_n trim1 vstore vstore sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ pin input, minimum
xtrim1_in_down trim1_n trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xtrim1_line_up trim1_on trim1_n vstore vstore sky130_fd_pr__pfet_01v8 w=2.54 l=0.3 as=0.7366 ad=0.7366 ps=5.66 pd=5.66 $ 3.8 um of switches
xtrim1_line_clk_up trim1_on clk vstore vstore sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ holds the line on through precharge
xtrim1_line_clk_down trim1_on clk trim1_on_stack vss sky130_fd_pr__nfet_01v8 w=1.27 l=0.15 as=0.3683 ad=0.3683 ps=3.12 pd=3.12 $ two in series, so twice as wide
xtrim1_line_down trim1_on_stack trim1_n vss vss sky130_fd_pr__nfet_01v8 w=1.27 l=0.15 as=0.3683 ad=0.3683 ps=3.12 pd=3.12

* trim bit 2
xtrim2_in_up trim2_n trim2 vstore vstore sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ pin input, minimum
xtrim2_in_down trim2_n trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xtrim2_line_up trim2_on trim2_n vstore vstore sky130_fd_pr__pfet_01v8 w=5.06 l=0.3 as=1.4674 ad=1.4674 ps=10.7 pd=10.7 $ 7.6 um of switches
xtrim2_line_clk_up trim2_on clk vstore vstore sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ holds the line on through precharge
xtrim2_line_clk_down trim2_on clk trim2_on_stack vss sky130_fd_pr__nfet_01v8 w=2.53 l=0.15 as=0.7337 ad=0.7337 ps=5.64 pd=5.64 $ two in series, so twice as wide
xtrim2_line_down trim2_on_stack trim2_n vss vss sky130_fd_pr__nfet_01v8 w=2.53 l=0.15 as=0.7337 ad=0.7337 ps=5.64 pd=5.64

* trim bit 3
xtrim3_in_up trim3_n trim3 vstore vstore sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ pin input, minimum
xtrim3_in_down trim3_n trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xtrim3_line_up trim3_on trim3_n vstore vstore sky130_fd_pr__pfet_01v8 w=10.14 l=0.3 as=2.9406 ad=2.9406 ps=20.86 pd=20.86 $ 15.2 um of switches
xtrim3_line_clk_up trim3_on clk vstore vstore sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ holds the line on through precharge
xtrim3_line_clk_down trim3_on clk trim3_on_stack vss sky130_fd_pr__nfet_01v8 w=5.07 l=0.15 as=1.47 ad=1.47 ps=10.72 pd=10.72 $ two in series, so twice as wide
xtrim3_line_down trim3_on_stack trim3_n vss vss sky130_fd_pr__nfet_01v8 w=5.07 l=0.15 as=1.47 ad=1.47 ps=10.72 pd=10.72

* trim bit 4
xtrim4_in_up trim4_n trim4 vstore vstore sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ pin input, minimum
xtrim4_in_down trim4_n trim4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xtrim4_line_up trim4_on trim4_n vstore vstore sky130_fd_pr__pfet_01v8 w=20.26 l=0.3 as=5.8754 ad=5.8754 ps=41.1 pd=41.1 $ 30.4 um of switches
xtrim4_line_clk_up trim4_on clk vstore vstore sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ holds the line on through precharge
xtrim4_line_clk_down trim4_on clk trim4_on_stack vss sky130_fd_pr__nfet_01v8 w=10.13 l=0.15 as=2.938 ad=2.938 ps=20.84 pd=20.84 $ two in series, so twice as wide
xtrim4_line_down trim4_on_stack trim4_n vss vss sky130_fd_pr__nfet_01v8 w=10.13 l=0.15 as=2.938 ad=2.938 ps=20.84 pd=20.84

* trim bit 5
xtrim5_in_up trim5_n trim5 vstore vstore sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ pin input, minimum
xtrim5_in_down trim5_n trim5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xtrim5_line_up trim5_on trim5_n vstore vstore sky130_fd_pr__pfet_01v8 w=40.54 l=0.3 as=11.7566 ad=11.7566 ps=81.66 pd=81.66 $ 60.8 um of switches
xtrim5_line_clk_up trim5_on clk vstore vstore sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ holds the line on through precharge
xtrim5_line_clk_down trim5_on clk trim5_on_stack vss sky130_fd_pr__nfet_01v8 w=20.27 l=0.15 as=5.878 ad=5.878 ps=41.12 pd=41.12 $ two in series, so twice as wide
xtrim5_line_down trim5_on_stack trim5_n vss vss sky130_fd_pr__nfet_01v8 w=20.27 l=0.15 as=5.878 ad=5.878 ps=41.12 pd=41.12

* Size the sense base at 196.2 um against the 116.7 um reference base. The total
* width sets the mean step of the drawn comparator near 10 mV, since its wiring
* raises the step of the bare devices by about a seventh, and the difference
* puts code 8 near 103 mV at trim word 32 at typical, inside the trim span.

* sense base, gates on V_EH
xsense_base0 ds veh cs sense_on vss haztrip_comparator_base
xsense_base1 ds veh cs sense_on vss haztrip_comparator_base
xsense_base2 ds veh cs sense_on vss haztrip_comparator_base
xsense_base3 ds veh cs sense_on vss haztrip_comparator_base
xsense_base4 ds veh cs sense_on vss haztrip_comparator_base
xsense_base5 ds veh cs sense_on vss haztrip_comparator_base
xsense_base6 ds veh cs sense_on vss haztrip_comparator_base
xsense_base7 ds veh cs sense_on vss haztrip_comparator_base
xsense_base8 ds veh cs sense_on vss haztrip_comparator_base
xsense_base9 ds veh cs sense_on vss haztrip_comparator_base
xsense_base10 ds veh cs sense_on vss haztrip_comparator_base
xsense_base11 ds veh cs sense_on vss haztrip_comparator_base
xsense_base12 ds veh cs sense_on vss haztrip_comparator_base
xsense_base13 ds veh cs sense_on vss haztrip_comparator_base
xsense_base14 ds veh cs sense_on vss haztrip_comparator_base
xsense_base15 ds veh cs sense_on vss haztrip_comparator_base
xsense_base16 ds veh cs sense_on vss haztrip_comparator_base
xsense_base17 ds veh cs sense_on vss haztrip_comparator_base
xsense_base18 ds veh cs sense_on vss haztrip_comparator_base
xsense_base19 ds veh cs sense_on vss haztrip_comparator_base
xsense_base20 ds veh cs sense_on vss haztrip_comparator_base
xsense_base21 ds veh cs sense_on vss haztrip_comparator_base
xsense_base22 ds veh cs sense_on vss haztrip_comparator_base
xsense_base23 ds veh cs sense_on vss haztrip_comparator_base
xsense_base_unit0 ds veh cs sense_on vss haztrip_comparator_unit
xsense_base_unit1 ds veh cs sense_on vss haztrip_comparator_unit
xsense_base_unit2 ds veh cs sense_on vss haztrip_comparator_unit

* reference base, gates on V_STORE
xref_base0 dr vstore cs ref_on vss haztrip_comparator_base
xref_base1 dr vstore cs ref_on vss haztrip_comparator_base
xref_base2 dr vstore cs ref_on vss haztrip_comparator_base
xref_base3 dr vstore cs ref_on vss haztrip_comparator_base
xref_base4 dr vstore cs ref_on vss haztrip_comparator_base
xref_base5 dr vstore cs ref_on vss haztrip_comparator_base
xref_base6 dr vstore cs ref_on vss haztrip_comparator_base
xref_base7 dr vstore cs ref_on vss haztrip_comparator_base
xref_base8 dr vstore cs ref_on vss haztrip_comparator_base
xref_base9 dr vstore cs ref_on vss haztrip_comparator_base
xref_base10 dr vstore cs ref_on vss haztrip_comparator_base
xref_base11 dr vstore cs ref_on vss haztrip_comparator_base
xref_base12 dr vstore cs ref_on vss haztrip_comparator_base
xref_base13 dr vstore cs ref_on vss haztrip_comparator_base
xref_base_unit0 dr vstore cs ref_on vss haztrip_comparator_unit
xref_base_unit1 dr vstore cs ref_on vss haztrip_comparator_unit
xref_base_unit2 dr vstore cs ref_on vss haztrip_comparator_unit
xref_base_unit3 dr vstore cs ref_on vss haztrip_comparator_unit

* code units and their partners
xsense_code0_0 ds veh cs code0_sense vss haztrip_comparator_unit
xref_code0_0 dr vstore cs code0_ref vss haztrip_comparator_partner
xsense_code1_0 ds veh cs code1_sense vss haztrip_comparator_unit
xref_code1_0 dr vstore cs code1_ref vss haztrip_comparator_partner
xsense_code1_1 ds veh cs code1_sense vss haztrip_comparator_unit
xref_code1_1 dr vstore cs code1_ref vss haztrip_comparator_partner
xsense_code2_0 ds veh cs code2_sense vss haztrip_comparator_unit
xref_code2_0 dr vstore cs code2_ref vss haztrip_comparator_partner
xsense_code2_1 ds veh cs code2_sense vss haztrip_comparator_unit
xref_code2_1 dr vstore cs code2_ref vss haztrip_comparator_partner
xsense_code2_2 ds veh cs code2_sense vss haztrip_comparator_unit
xref_code2_2 dr vstore cs code2_ref vss haztrip_comparator_partner
xsense_code2_3 ds veh cs code2_sense vss haztrip_comparator_unit
xref_code2_3 dr vstore cs code2_ref vss haztrip_comparator_partner
xsense_code3_0 ds veh cs code3_sense vss haztrip_comparator_unit
xref_code3_0 dr vstore cs code3_ref vss haztrip_comparator_partner
xsense_code3_1 ds veh cs code3_sense vss haztrip_comparator_unit
xref_code3_1 dr vstore cs code3_ref vss haztrip_comparator_partner
xsense_code3_2 ds veh cs code3_sense vss haztrip_comparator_unit
xref_code3_2 dr vstore cs code3_ref vss haztrip_comparator_partner
xsense_code3_3 ds veh cs code3_sense vss haztrip_comparator_unit
xref_code3_3 dr vstore cs code3_ref vss haztrip_comparator_partner
xsense_code3_4 ds veh cs code3_sense vss haztrip_comparator_unit
xref_code3_4 dr vstore cs code3_ref vss haztrip_comparator_partner
xsense_code3_5 ds veh cs code3_sense vss haztrip_comparator_unit
xref_code3_5 dr vstore cs code3_ref vss haztrip_comparator_partner
xsense_code3_6 ds veh cs code3_sense vss haztrip_comparator_unit
xref_code3_6 dr vstore cs code3_ref vss haztrip_comparator_partner
xsense_code3_7 ds veh cs code3_sense vss haztrip_comparator_unit
xref_code3_7 dr vstore cs code3_ref vss haztrip_comparator_partner

* trim units, binary 1 to 32
xtrim0_0 dr vstore cs trim0_on vss haztrip_comparator_trim
xtrim1_0 dr vstore cs trim1_on vss haztrip_comparator_trim
xtrim1_1 dr vstore cs trim1_on vss haztrip_comparator_trim
xtrim2_0 dr vstore cs trim2_on vss haztrip_comparator_trim
xtrim2_1 dr vstore cs trim2_on vss haztrip_comparator_trim
xtrim2_2 dr vstore cs trim2_on vss haztrip_comparator_trim
xtrim2_3 dr vstore cs trim2_on vss haztrip_comparator_trim
xtrim3_0 dr vstore cs trim3_on vss haztrip_comparator_trim
xtrim3_1 dr vstore cs trim3_on vss haztrip_comparator_trim
xtrim3_2 dr vstore cs trim3_on vss haztrip_comparator_trim
xtrim3_3 dr vstore cs trim3_on vss haztrip_comparator_trim
xtrim3_4 dr vstore cs trim3_on vss haztrip_comparator_trim
xtrim3_5 dr vstore cs trim3_on vss haztrip_comparator_trim
xtrim3_6 dr vstore cs trim3_on vss haztrip_comparator_trim
xtrim3_7 dr vstore cs trim3_on vss haztrip_comparator_trim
xtrim4_0 dr vstore cs trim4_on vss haztrip_comparator_trim
xtrim4_1 dr vstore cs trim4_on vss haztrip_comparator_trim
xtrim4_2 dr vstore cs trim4_on vss haztrip_comparator_trim
xtrim4_3 dr vstore cs trim4_on vss haztrip_comparator_trim
xtrim4_4 dr vstore cs trim4_on vss haztrip_comparator_trim
xtrim4_5 dr vstore cs trim4_on vss haztrip_comparator_trim
xtrim4_6 dr vstore cs trim4_on vss haztrip_comparator_trim
xtrim4_7 dr vstore cs trim4_on vss haztrip_comparator_trim
xtrim4_8 dr vstore cs trim4_on vss haztrip_comparator_trim
xtrim4_9 dr vstore cs trim4_on vss haztrip_comparator_trim
xtrim4_10 dr vstore cs trim4_on vss haztrip_comparator_trim
xtrim4_11 dr vstore cs trim4_on vss haztrip_comparator_trim
xtrim4_12 dr vstore cs trim4_on vss haztrip_comparator_trim
xtrim4_13 dr vstore cs trim4_on vss haztrip_comparator_trim
xtrim4_14 dr vstore cs trim4_on vss haztrip_comparator_trim
xtrim4_15 dr vstore cs trim4_on vss haztrip_comparator_trim
xtrim5_0 dr vstore cs trim5_on vss haztrip_comparator_trim
xtrim5_1 dr vstore cs trim5_on vss haztrip_comparator_trim
xtrim5_2 dr vstore cs trim5_on vss haztrip_comparator_trim
xtrim5_3 dr vstore cs trim5_on vss haztrip_comparator_trim
xtrim5_4 dr vstore cs trim5_on vss haztrip_comparator_trim
xtrim5_5 dr vstore cs trim5_on vss haztrip_comparator_trim
xtrim5_6 dr vstore cs trim5_on vss haztrip_comparator_trim
xtrim5_7 dr vstore cs trim5_on vss haztrip_comparator_trim
xtrim5_8 dr vstore cs trim5_on vss haztrip_comparator_trim
xtrim5_9 dr vstore cs trim5_on vss haztrip_comparator_trim
xtrim5_10 dr vstore cs trim5_on vss haztrip_comparator_trim
xtrim5_11 dr vstore cs trim5_on vss haztrip_comparator_trim
xtrim5_12 dr vstore cs trim5_on vss haztrip_comparator_trim
xtrim5_13 dr vstore cs trim5_on vss haztrip_comparator_trim
xtrim5_14 dr vstore cs trim5_on vss haztrip_comparator_trim
xtrim5_15 dr vstore cs trim5_on vss haztrip_comparator_trim
xtrim5_16 dr vstore cs trim5_on vss haztrip_comparator_trim
xtrim5_17 dr vstore cs trim5_on vss haztrip_comparator_trim
xtrim5_18 dr vstore cs trim5_on vss haztrip_comparator_trim
xtrim5_19 dr vstore cs trim5_on vss haztrip_comparator_trim
xtrim5_20 dr vstore cs trim5_on vss haztrip_comparator_trim
xtrim5_21 dr vstore cs trim5_on vss haztrip_comparator_trim
xtrim5_22 dr vstore cs trim5_on vss haztrip_comparator_trim
xtrim5_23 dr vstore cs trim5_on vss haztrip_comparator_trim
xtrim5_24 dr vstore cs trim5_on vss haztrip_comparator_trim
xtrim5_25 dr vstore cs trim5_on vss haztrip_comparator_trim
xtrim5_26 dr vstore cs trim5_on vss haztrip_comparator_trim
xtrim5_27 dr vstore cs trim5_on vss haztrip_comparator_trim
xtrim5_28 dr vstore cs trim5_on vss haztrip_comparator_trim
xtrim5_29 dr vstore cs trim5_on vss haztrip_comparator_trim
xtrim5_30 dr vstore cs trim5_on vss haztrip_comparator_trim
xtrim5_31 dr vstore cs trim5_on vss haztrip_comparator_trim

* drain-capacitance dummy, switched off
* It was sized when the sides held 213.92 um (reference) and 210 um (sense) of
* input devices. With the present units the sense side holds 215.1 um against
* 221.6 um of the reference side.
xsense_dummy ds veh sense_dummy vss sky130_fd_pr__nfet_01v8_lvt w=3.92 l=2 as=1.137 ad=1.137 ps=8.42 pd=8.42 $ kept from the first sizing
xsense_dummy_switch sense_dummy vss cs vss sky130_fd_pr__nfet_01v8 w=7.84 l=0.15 as=2.274 ad=2.274 ps=16.26 pd=16.26

* tail
xtail cs clk vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 as=5.8 ad=5.8 ps=40.58 pd=40.58 $ one device, since it leaks about 30 pA hot with the full V_STORE across it

* integration capacitors, 1.4 pF a side
xcap_ds0 vss ds vss vss sky130_fd_pr__nfet_01v8 w=7 l=6 as=2.03 ad=2.03 ps=14.58 pd=14.58 $ slows the drains, so the integrated currents outweigh the charge injected at the edge
xcap_ds1 vss ds vss vss sky130_fd_pr__nfet_01v8 w=7 l=6 as=2.03 ad=2.03 ps=14.58 pd=14.58
xcap_ds2 vss ds vss vss sky130_fd_pr__nfet_01v8 w=7 l=6 as=2.03 ad=2.03 ps=14.58 pd=14.58
xcap_ds3 vss ds vss vss sky130_fd_pr__nfet_01v8 w=7 l=6 as=2.03 ad=2.03 ps=14.58 pd=14.58
xcap_dr0 vss dr vss vss sky130_fd_pr__nfet_01v8 w=7 l=6 as=2.03 ad=2.03 ps=14.58 pd=14.58
xcap_dr1 vss dr vss vss sky130_fd_pr__nfet_01v8 w=7 l=6 as=2.03 ad=2.03 ps=14.58 pd=14.58
xcap_dr2 vss dr vss vss sky130_fd_pr__nfet_01v8 w=7 l=6 as=2.03 ad=2.03 ps=14.58 pd=14.58
xcap_dr3 vss dr vss vss sky130_fd_pr__nfet_01v8 w=7 l=6 as=2.03 ad=2.03 ps=14.58 pd=14.58

* cross-coupled latch
xlatch_np outp outn ds vss sky130_fd_pr__nfet_01v8 w=8 l=0.3 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ its threshold mismatch sets most of the untrimmed offset, so 2.4 um2 a side
xlatch_nn outn outp dr vss sky130_fd_pr__nfet_01v8 w=8 l=0.3 as=2.32 ad=2.32 ps=16.58 pd=16.58
xlatch_pp outp outn vstore vstore sky130_fd_pr__pfet_01v8 w=16 l=0.3 as=4.64 ad=4.64 ps=32.58 pd=32.58 $ twice the NMOS width, which brings the step back near that of a 2/0.3 pair
xlatch_pn outn outp vstore vstore sky130_fd_pr__pfet_01v8 w=16 l=0.3 as=4.64 ad=4.64 ps=32.58 pd=32.58

* precharge while clk is low
* The common source is held at V_STORE, but the sources of the units are not.
* Every switch has no gate drive once cs reaches V_STORE, so the unit sources
* float a threshold below their gates and still creep with the time since the
* last decision.
xreset_outp outp clk vstore vstore sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xreset_outn outn clk vstore vstore sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xreset_ds ds clk vstore vstore sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xreset_dr dr clk vstore vstore sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xreset_cs cs clk vstore vstore sky130_fd_pr__pfet_01v8 w=2 l=0.3 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ holds the common source at V_STORE through precharge

.ends haztrip_comparator
