* Haztrip comparator
*
* StrongARM comparator whose offset is the headroom trip. Sense-side input
* units take V_EH on their gates and reference-side units V_STORE; each unit
* has its own source switch, so the code and trim words set the conducting
* widths. Code unit k adds one unit to the sense side and, through its partner
* of three units that conducts while the bit is low, takes three from the
* reference side: a code step is four units of difference, near 10 mV.

* Input unit: 1 um, L = 2 um, in series with its own source switch
* L = 2 um keeps the channel charge that forms at the clock edge small next to
* the integrated charge, and the switch at twice the width never limits the unit.
.subckt haztrip_comparator_unit d g cs en vss
xinput d g s vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
xswitch s en cs vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
.ends haztrip_comparator_unit

* Partner: three units drawn as one device, switch scaled alike
* Three times the code unit keeps the trip curve straight: with equal partners
* the clocked decision weighs the low bits more and the curve bows (design
* notes, comparator).
.subckt haztrip_comparator_partner d g cs en vss
xinput d g s vss sky130_fd_pr__nfet_01v8_lvt w=3 l=2 as=0.87 ad=0.87 ps=6.58 pd=6.58
xswitch s en cs vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 as=1.74 ad=1.74 ps=12.58 pd=12.58
.ends haztrip_comparator_partner

* Base unit: eight units drawn as one device, switch scaled alike
.subckt haztrip_comparator_base d g cs en vss
xinput d g s vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xswitch s en cs vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 as=4.64 ad=4.64 ps=32.58 pd=32.58
.ends haztrip_comparator_base

* Trim unit: 0.62 um on the reference side, about a sixth of a code step
.subckt haztrip_comparator_trim d g cs en vss
xinput d g s vss sky130_fd_pr__nfet_01v8_lvt w=0.62 l=2 as=0.1798 ad=0.1798 ps=1.82 pd=1.82
xswitch s en cs vss sky130_fd_pr__nfet_01v8 w=1.24 l=0.15 as=0.3596 ad=0.3596 ps=3.06 pd=3.06
.ends haztrip_comparator_trim

.subckt haztrip_comparator vstore vss veh clk code0 code1 code2 code3 trim0 trim1 trim2 trim3 trim4 trim5 outp outn

* Switch-line drivers, powered from V_STORE
* The falling common source kicks every switch gate through its overlap
* capacitance at the clock edge. Each line is driven from inside the block by
* a driver whose width is a third of the switch width on its line, so every
* line sags by the same fraction and the trips do not depend on the cells that
* drive the pins (design notes, comparator).
*
* base lines, held high: 390 um and 246 um of switches
xbase_sense_up sense_on vss vstore vstore sky130_fd_pr__pfet_01v8 w=130 l=0.15 as=37.7 ad=37.7 ps=260.6 pd=260.6
xbase_ref_up ref_on vss vstore vstore sky130_fd_pr__pfet_01v8 w=82 l=0.15 as=23.78 ad=23.78 ps=164.6 pd=164.6

* code bits: a minimum input inverter gives the complement, a second one the
* copy; the sense line follows the pin, the partner line its complement.
* Sense lines carry 2, 4, 8 and 16 um of switches, partner lines 6, 12, 24 and 48 um.
* bit 0
xcode0_in_up code0_n code0 vstore vstore sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xcode0_in_down code0_n code0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xcode0_copy_up code0_p code0_n vstore vstore sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xcode0_copy_down code0_p code0_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xcode0_sense_up code0_sense code0_n vstore vstore sky130_fd_pr__pfet_01v8 w=0.67 l=0.15 as=0.1943 ad=0.1943 ps=1.92 pd=1.92
xcode0_sense_down code0_sense code0_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xcode0_ref_up code0_ref code0_p vstore vstore sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xcode0_ref_down code0_ref code0_p vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
* bit 1
xcode1_in_up code1_n code1 vstore vstore sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xcode1_in_down code1_n code1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xcode1_copy_up code1_p code1_n vstore vstore sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xcode1_copy_down code1_p code1_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xcode1_sense_up code1_sense code1_n vstore vstore sky130_fd_pr__pfet_01v8 w=1.33 l=0.15 as=0.3857 ad=0.3857 ps=3.24 pd=3.24
xcode1_sense_down code1_sense code1_n vss vss sky130_fd_pr__nfet_01v8 w=0.67 l=0.15 as=0.1943 ad=0.1943 ps=1.92 pd=1.92
xcode1_ref_up code1_ref code1_p vstore vstore sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
xcode1_ref_down code1_ref code1_p vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
* bit 2
xcode2_in_up code2_n code2 vstore vstore sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xcode2_in_down code2_n code2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xcode2_copy_up code2_p code2_n vstore vstore sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xcode2_copy_down code2_p code2_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xcode2_sense_up code2_sense code2_n vstore vstore sky130_fd_pr__pfet_01v8 w=2.67 l=0.15 as=0.7743 ad=0.7743 ps=5.92 pd=5.92
xcode2_sense_down code2_sense code2_n vss vss sky130_fd_pr__nfet_01v8 w=1.33 l=0.15 as=0.3857 ad=0.3857 ps=3.24 pd=3.24
xcode2_ref_up code2_ref code2_p vstore vstore sky130_fd_pr__pfet_01v8 w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58
xcode2_ref_down code2_ref code2_p vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
* bit 3
xcode3_in_up code3_n code3 vstore vstore sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xcode3_in_down code3_n code3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xcode3_copy_up code3_p code3_n vstore vstore sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xcode3_copy_down code3_p code3_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xcode3_sense_up code3_sense code3_n vstore vstore sky130_fd_pr__pfet_01v8 w=5.33 l=0.15 as=1.546 ad=1.546 ps=11.24 pd=11.24
xcode3_sense_down code3_sense code3_n vss vss sky130_fd_pr__nfet_01v8 w=2.67 l=0.15 as=0.7743 ad=0.7743 ps=5.92 pd=5.92
xcode3_ref_up code3_ref code3_p vstore vstore sky130_fd_pr__pfet_01v8 w=16 l=0.15 as=4.64 ad=4.64 ps=32.58 pd=32.58
xcode3_ref_down code3_ref code3_p vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58

* trim bits: a minimum input inverter, then a line driver; lines carry
* 1.24 um of switches a unit
* bit 0
xtrim0_in_up trim0_n trim0 vstore vstore sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xtrim0_in_down trim0_n trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xtrim0_line_up trim0_on trim0_n vstore vstore sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xtrim0_line_down trim0_on trim0_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* bit 1
xtrim1_in_up trim1_n trim1 vstore vstore sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xtrim1_in_down trim1_n trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xtrim1_line_up trim1_on trim1_n vstore vstore sky130_fd_pr__pfet_01v8 w=0.83 l=0.15 as=0.2407 ad=0.2407 ps=2.24 pd=2.24
xtrim1_line_down trim1_on trim1_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* bit 2
xtrim2_in_up trim2_n trim2 vstore vstore sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xtrim2_in_down trim2_n trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xtrim2_line_up trim2_on trim2_n vstore vstore sky130_fd_pr__pfet_01v8 w=1.65 l=0.15 as=0.4785 ad=0.4785 ps=3.88 pd=3.88
xtrim2_line_down trim2_on trim2_n vss vss sky130_fd_pr__nfet_01v8 w=0.82 l=0.15 as=0.2378 ad=0.2378 ps=2.22 pd=2.22
* bit 3
xtrim3_in_up trim3_n trim3 vstore vstore sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xtrim3_in_down trim3_n trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xtrim3_line_up trim3_on trim3_n vstore vstore sky130_fd_pr__pfet_01v8 w=3.31 l=0.15 as=0.9599 ad=0.9599 ps=7.2 pd=7.2
xtrim3_line_down trim3_on trim3_n vss vss sky130_fd_pr__nfet_01v8 w=1.66 l=0.15 as=0.4814 ad=0.4814 ps=3.9 pd=3.9
* bit 4
xtrim4_in_up trim4_n trim4 vstore vstore sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xtrim4_in_down trim4_n trim4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xtrim4_line_up trim4_on trim4_n vstore vstore sky130_fd_pr__pfet_01v8 w=6.61 l=0.15 as=1.917 ad=1.917 ps=13.8 pd=13.8
xtrim4_line_down trim4_on trim4_n vss vss sky130_fd_pr__nfet_01v8 w=3.31 l=0.15 as=0.9599 ad=0.9599 ps=7.2 pd=7.2
* bit 5
xtrim5_in_up trim5_n trim5 vstore vstore sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xtrim5_in_down trim5_n trim5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xtrim5_line_up trim5_on trim5_n vstore vstore sky130_fd_pr__pfet_01v8 w=13.23 l=0.15 as=3.837 ad=3.837 ps=27.04 pd=27.04
xtrim5_line_down trim5_on trim5_n vss vss sky130_fd_pr__nfet_01v8 w=6.62 l=0.15 as=1.92 ad=1.92 ps=13.82 pd=13.82

* sense base, 195 um, gates on V_EH: 24 base units and 3 units
* The total width sets the mean step near 10 mV, and the 195 um against the
* 123 um reference base puts code 8 near 100 mV at trim word 32 at typical,
* in the middle of the trim span.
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

* reference base, 123 um, gates on V_STORE: 15 base units and 3 units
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
xref_base14 dr vstore cs ref_on vss haztrip_comparator_base
xref_base_unit0 dr vstore cs ref_on vss haztrip_comparator_unit
xref_base_unit1 dr vstore cs ref_on vss haztrip_comparator_unit
xref_base_unit2 dr vstore cs ref_on vss haztrip_comparator_unit

* code units on the sense side, each with a partner on the reference side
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

* trim units on the reference side, binary 1 to 32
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

* drain-capacitance dummies, switched off
* The sense side holds 195 + 15 = 210 um of input devices and the reference
* side 123 + 45 + 39.06 = 207.06 um, so the reference side takes 2.94 um more.
xref_dummy dr vstore ref_dummy vss sky130_fd_pr__nfet_01v8_lvt w=2.94 l=2 as=0.8526 ad=0.8526 ps=6.46 pd=6.46
xref_dummy_switch ref_dummy vss cs vss sky130_fd_pr__nfet_01v8 w=5.88 l=0.15 as=1.705 ad=1.705 ps=12.34 pd=12.34

* tail
* Strong, so the common source falls fast and the input overdrive follows
* V_STORE more than the tail.
xtail cs clk vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 as=5.8 ad=5.8 ps=40.58 pd=40.58

* integration capacitors, MOS, 1.4 pF a side
* Each input array discharges its drain over about a nanosecond, so the
* decision follows the currents and not the charge injected at the clock edge.
xcap_ds0 vss ds vss vss sky130_fd_pr__nfet_01v8 w=7 l=6 as=2.03 ad=2.03 ps=14.58 pd=14.58
xcap_ds1 vss ds vss vss sky130_fd_pr__nfet_01v8 w=7 l=6 as=2.03 ad=2.03 ps=14.58 pd=14.58
xcap_ds2 vss ds vss vss sky130_fd_pr__nfet_01v8 w=7 l=6 as=2.03 ad=2.03 ps=14.58 pd=14.58
xcap_ds3 vss ds vss vss sky130_fd_pr__nfet_01v8 w=7 l=6 as=2.03 ad=2.03 ps=14.58 pd=14.58
xcap_dr0 vss dr vss vss sky130_fd_pr__nfet_01v8 w=7 l=6 as=2.03 ad=2.03 ps=14.58 pd=14.58
xcap_dr1 vss dr vss vss sky130_fd_pr__nfet_01v8 w=7 l=6 as=2.03 ad=2.03 ps=14.58 pd=14.58
xcap_dr2 vss dr vss vss sky130_fd_pr__nfet_01v8 w=7 l=6 as=2.03 ad=2.03 ps=14.58 pd=14.58
xcap_dr3 vss dr vss vss sky130_fd_pr__nfet_01v8 w=7 l=6 as=2.03 ad=2.03 ps=14.58 pd=14.58

* cross-coupled latch
* 2/0.3 rather than minimum: four times the gate area of a minimum pair for
* less threshold mismatch in the offset, and the longer channel lets the
* integration phase set the decision before the latch regenerates.
xlatch_np outp outn ds vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 as=0.58 ad=0.58 ps=4.58 pd=4.58
xlatch_nn outn outp dr vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 as=0.58 ad=0.58 ps=4.58 pd=4.58
xlatch_pp outp outn vstore vstore sky130_fd_pr__pfet_01v8 w=2 l=0.3 as=0.58 ad=0.58 ps=4.58 pd=4.58
xlatch_pn outn outp vstore vstore sky130_fd_pr__pfet_01v8 w=2 l=0.3 as=0.58 ad=0.58 ps=4.58 pd=4.58

* precharge while clk is low
xreset_outp outp clk vstore vstore sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xreset_outn outn clk vstore vstore sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xreset_ds ds clk vstore vstore sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xreset_dr dr clk vstore vstore sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* estimated wire loads, removed once the block is drawn
cwire_ds ds vss 10f
cwire_dr dr vss 10f
cwire_cs cs vss 10f
cwire_outp outp vss 3f
cwire_outn outn vss 3f
.ends haztrip_comparator
